# Sign-off cost

Every bench run starts from zero, ramps both supplies over 20 ns, lets the detector's restore settle for 2 us and then fires its photons. Most of the sign-off time goes into the ngspice transients of the photon, re-arm and hold benches, and the SG13G2 runs take about three to four times as long per time point as the SKY130 ones, because of the PSP models.

## How it is measured

`python -m tauquench.benches.profile runs --bench NAME --work DIR FOLDER...` copies a sign-off run folder (`build/signoff/KIT/spec/BENCH/POINT`), adds `rusage all` before and after every `tran` and writes each analysis's time points with TRIG, runs the deck with the sign-off `.spiceinit`, and prints per run:

| Column | Meaning |
|---|---|
| Load | from start to the first analysis: models, netlist, parsing |
| Between analyses | `alterparam` and `reset`, measures and the stress sweep, between and after the analyses |
| Analysis | ngspice's transient analysis time |
| Accepted, Rejected | time points of all analyses |
| Settle, Edge, Hold, Quiet points | accepted points before the first photon, from 0.1 ns before to 4 ns after a photon, from 4 to 100 ns after a photon, and the rest |

`python -m tauquench.benches.profile times build/signoff/KIT/spec` sums the run times of each bench from the file times of its run folders, as the README's time table does. `python -m tauquench.benches.profile compare --config signoff/KIT.toml BEFORE AFTER` compares every value that a row judges, run folder by run folder, counts those that moved by more than 1 ps (rows in ns or ps) or 0.1 %, and prints each row's worst value on both sides.

The time per point depends on what else runs on the machine, so the point counts are the figures to compare between profiles, and the time table in the README was measured with both trees side by side.

## Profiles

One run of each bench and kit, tt and VEX = 1.0 V (the first sample at ss_cold for the mismatch bench), as `python -m tauquench.benches.profile runs` printed them for the sign-off run folders of 06bc869 and of this tree, the point columns summed over the run's analyses. They ran five at a time beside two sign-off runs, so the seconds are about twice what a quiet machine gives; the points do not depend on that.

### Profile, SKY130, 06bc869

| Bench | Wall s | Load s | Between analyses s | Analysis s | Analyses | Accepted | Rejected | Settle | Edge | Hold | Quiet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| photon tt_vex_1.0 | 36.2 | 1.16 | 3.60 | 31.25 | 5 | 15616 | 165 | 10269 | 2378 | 2968 | 1 |
| static tt_vex_1.0 | 6.3 | 1.05 | 0.01 | 5.16 | 1 | 2071 | 26 | 2071 | 0 | 0 | 0 |
| mismatch ss_cold_vex_1.0_sample_1 | 7.7 | 1.35 | 0.02 | 6.21 | 1 | 2512 | 33 | 2050 | 397 | 65 | 0 |
| dark tt_vex_1.0 | 23.6 | 0.84 | 0.02 | 22.64 | 1 | 11813 | 47 | 97 | 770 | 939 | 10007 |
| startup tt_vex_1.0 | 62.4 | 1.65 | 4.06 | 56.48 | 4 | 21229 | 319 | 6246 | 4689 | 7572 | 2722 |
| hold tt_vex_1.0 | 20.8 | 1.39 | 1.17 | 18.16 | 2 | 8072 | 67 | 4110 | 1197 | 2764 | 1 |
| rearm tt_vex_1.0 | 106.7 | 1.45 | 10.02 | 94.76 | 11 | 44290 | 560 | 3080 | 13134 | 27775 | 301 |

### Profile, SKY130, now

| Bench | Wall s | Load s | Between analyses s | Analysis s | Analyses | Accepted | Rejected | Settle | Edge | Hold | Quiet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| photon tt_vex_1.0 | 16.9 | 1.18 | 1.08 | 14.44 | 5 | 6982 | 177 | 1636 | 2376 | 2969 | 1 |
| static tt_vex_1.0 | 1.9 | 1.11 | 0.01 | 0.76 | 1 | 186 | 24 | 186 | 0 | 0 | 0 |
| mismatch ss_cold_vex_1.0_sample_1 | 3.0 | 1.22 | 0.00 | 1.67 | 1 | 483 | 44 | 179 | 243 | 61 | 0 |
| dark tt_vex_1.0 | 6.6 | 0.80 | 0.01 | 5.75 | 1 | 2878 | 47 | 86 | 460 | 328 | 2004 |
| startup tt_vex_1.0 | 36.3 | 0.99 | 1.09 | 34.08 | 4 | 17495 | 318 | 6246 | 3446 | 5105 | 2698 |
| hold tt_vex_1.0 | 8.4 | 0.97 | 0.24 | 7.15 | 2 | 4167 | 69 | 658 | 737 | 2770 | 2 |
| rearm tt_vex_1.0 | 47.0 | 0.84 | 2.68 | 42.84 | 11 | 17248 | 589 | 3586 | 7626 | 6035 | 1 |

### Profile, SG13G2, 06bc869

| Bench | Wall s | Load s | Between analyses s | Analysis s | Analyses | Accepted | Rejected | Settle | Edge | Hold | Quiet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| photon tt_vex_1.0 | 100.4 | 1.73 | 7.10 | 91.13 | 5 | 15553 | 202 | 10301 | 2322 | 2928 | 2 |
| static tt_vex_1.0 | 12.5 | 0.97 | 0.03 | 11.42 | 1 | 2077 | 24 | 2077 | 0 | 0 | 0 |
| mismatch ss_cold_vex_1.0_sample_1 | 26.5 | 1.65 | 0.03 | 24.51 | 1 | 2512 | 41 | 2055 | 384 | 73 | 0 |
| dark tt_vex_1.0 | 65.1 | 1.44 | 0.03 | 63.51 | 1 | 11830 | 53 | 102 | 772 | 948 | 10008 |
| startup tt_vex_1.0 | 86.3 | 1.77 | 4.37 | 83.04 | 4 | 14253 | 174 | 3591 | 3512 | 5659 | 1491 |
| hold tt_vex_1.0 | 44.5 | 1.66 | 1.87 | 40.57 | 2 | 7647 | 72 | 4124 | 1206 | 2315 | 2 |
| rearm tt_vex_1.0 | 244.5 | 0.83 | 18.84 | 223.68 | 11 | 42825 | 557 | 3146 | 12560 | 26807 | 312 |

### Profile, SG13G2, now

| Bench | Wall s | Load s | Between analyses s | Analysis s | Analyses | Accepted | Rejected | Settle | Edge | Hold | Quiet |
|---|---|---|---|---|---|---|---|---|---|---|---|
| photon tt_vex_1.0 | 45.3 | 1.38 | 2.23 | 41.26 | 5 | 6885 | 167 | 1637 | 2322 | 2924 | 2 |
| static tt_vex_1.0 | 2.9 | 0.77 | 0.01 | 1.95 | 1 | 193 | 24 | 193 | 0 | 0 | 0 |
| mismatch ss_cold_vex_1.0_sample_1 | 6.0 | 0.81 | 0.01 | 5.08 | 1 | 479 | 42 | 179 | 229 | 71 | 0 |
| dark tt_vex_1.0 | 14.9 | 0.97 | 0.01 | 13.71 | 1 | 2894 | 50 | 90 | 464 | 337 | 2003 |
| startup tt_vex_1.0 | 68.3 | 1.26 | 1.41 | 68.87 | 4 | 11478 | 175 | 3591 | 2581 | 3835 | 1471 |
| hold tt_vex_1.0 | 20.9 | 0.91 | 0.55 | 19.30 | 2 | 3655 | 61 | 656 | 703 | 2294 | 2 |
| rearm tt_vex_1.0 | 114.0 | 1.31 | 5.04 | 106.54 | 11 | 17075 | 514 | 3586 | 7618 | 5870 | 1 |


## What the time went into

- **Settling at a 1 ns step.** The photon, mismatch and hold benches allowed at most 1 ns per step (10 ns in the re-arm bench, 5 ns in the static bench, 100 ns in the dark bench), so the 2 us before the first photon took about 2000 points in every transient, two thirds of a photon run's points. Nothing is measured there.
- **The stress sweep.** After each transient an interpreted ngspice loop over about 150 net pairs took 0.4 s on SKY130 and 1.4 s on SG13G2, a sixth of an SG13G2 photon run.
- **Windows that nothing reads.** Every photon carried breakpoints every 50 ps through 4 ns and every 0.5 ns through 100 ns. With HOLD 00 the cell has re-armed within about 30 ns, and at VEX of 1.0 V and more OUT rises within 1.5 ns, so in the re-arm, start-up, dark and mismatch benches much of that grid served no figure. Each probe of the re-arm bench also ran on through the late photon's whole hold-off.
- **Runs from zero.** Every setting of the photon bench and every probe of the re-arm bench is its own transient from t = 0, with its own `reset` (about 0.2 s on SKY130 and 0.4 s on SG13G2) and its own 2 us settling.

## What changed

| Change | Benches | Why no figure moves |
|---|---|---|
| Largest step 20 ns (photon, mismatch, hold, re-arm), 100 ns (static), 500 ns (dark) | all but start-up | the step is set by breakpoints wherever a figure is measured; 500 ns keeps the 50 ps grid above ngspice's breakpoint spacing limit of 5e-5 of the largest step |
| Breakpoints every 2 ns through the supply ramps and every 1 ns through the HOLD step | photon, hold, re-arm | long steps after the ramps let the undriven stack nodes `set_x` and `rl_x` jump, which the stress check reads (SKY130 photon, ss_cold, VEX 1.0 V: 3.4468 V at 20.381 ns with 20 ns steps, 3.3493 V with the grid, as at 06bc869) |
| Probes written to a binary raw file and swept by the post script with numpy | photon, hold, re-arm, start-up | the same extremes; the loop printed six digits |
| Fine grid to 2 ns, coarse grid to the HOLD 00 run's end (30.5 ns), the rest 1 s out with HOLD 00 | re-arm (HOLD 00 at VEX 1.0 V), start-up, dark, mismatch | OUT rises within 1.5 ns at VEX of 1.0 V and more; nothing later than the HOLD 00 dead time is measured but the edges of the next photon, which have their own grid |
| A re-arm probe's run ends 1 ns after its late photon's 10 ns window | re-arm | nothing later is measured |

The photon bench keeps its full windows, because it runs at VEX = 0.4 V, where OUT rises up to 7 ns after the photon.

## Figures against 06bc869

`python -m tauquench.benches.profile compare` over the sign-off runs of 06bc869 and of this tree, both made side by side (README, CI time), found on both kits:

- The delays at VEX of 1.0 V and more moved by at most one printed picosecond in the photon and mismatch benches, by at most 0.17 ps in the re-arm and start-up benches, and not at all in the dark bench. At VEX = 0.4 V, where OUT rises 1.8 to 7 ns after the photon, up to 6 ps: the second photon at ss_cold on SKY130 (1.776 ns to 1.782 ns) comes 1 ns after OUT falls, and OUT's fall moved with the end-of-hold figures below while the restore is still pulling `det_g` back (R17), and the 7 ns delays at ss_hot lie in the coarse grid.
- Every row's worst value in the README results table is within 1 ps or 0.1 % of 06bc869's, except the SG13G2 `stress_thick_rearm` (3.5737 V to 3.5779 V, 0.12 %), a peak on a fast edge like those below, and the stretch rows at VEX = 0.4 V (recharge 4.045 ns to 4.038 ns on SKY130 and 6.364 ns to 6.355 ns on SG13G2, end-of-hold figures).
- `t_bbm_ns`, `t_recharge_ns`, `t_release_ns` and the dead times moved by up to 24 ps at single points (SG13G2 recharge at ss_cold, VEX = 0.4 V), within the spread that these figures show at 06bc869's own steps (below).
- Single stress values moved by up to 0.1 V where they come from the power-up (below) or from a peak on a fast edge: SKY130 re-arm at ss_cold, VEX = 1.0 V, read 3.4468 V at 06bc869, an artefact of its 10 ns steps after the ramps, and 3.3494 V now, as the photon bench reads at both.
- The static bench's OUT levels are numerical zeros (below 1e-5 of VDDL, against a limit of 0.1) and moved by up to 1.5e-7 of VDDL. The SPAD current after the trip (about 1e-6 uA against 100 uA) moved by up to 1e-8 uA.

### Figures that move with any change of step

The times at the end of the hold (`t_bbm_ns`, `t_recharge_ns`, `t_release_ns` and the dead times) are read on fast edges that the coarse grid's 0.5 ns breakpoints leave to ngspice's own step control, so they move with changes that do not touch the circuit. At 06bc869's own steps, on the SKY130 photon run at ss_hot, VEX = 1.0 V, moving the photon by 1 fs moved `t_bbm_ns` by 7 ps, and a truncation tolerance of 6.9 instead of 7 moved `t_bbm_ns`, `t_recharge_ns` and the HOLD 01 dead time by up to 8 ps. At tt, VEX = 1.0 V, writing the grid's times as numbers instead of expressions (a change of the last bit) moved `t_bbm_ns` by 20 ps and the recharge and dead times by 17 ps. The delay did not move in any of these runs. We take 20 ps as the stated tolerance of these figures.

The stress figures of a run include the 20 ns supply ramp at its start. At ff_hot the cell latches itself at power-up in some step sequences and not in others (R16), and the core stress of the hold bench then reads 2.0866 V (1 ns steps), 2.0939 V (0.3 ns steps) or 2.0538 V (0.2 ns breakpoints). These values move with the step until the power-on design of R16 lands.

## Sequencing

Firing the photons of a bench one after another in one transient would save a `reset` and the 2 us settling per photon. It needs the cell to return to the same state between photons. We fired the photon bench's four hold settings in one transient, 3 us apart, with HOLD changed halfway between photons, on the extracted SKY130 cell at tt, VEX = 1.0 V: HOLD 01 and 10 gave the separate runs' figures to the printed picosecond, and HOLD 11 came 4 ps late. The cause is the supply-good gate: `okref` is kicked above VDDL by the supply ramp and pulled back by a nA sink (R16), so it is 2.16 V at 2 us and 1.19 V at 11 us, and the photon at 2 us sees another state than one at 11 us. With 1 us between photons, HOLD 01, 10 and 11 came 1 to 2 ps early, the restore's walk of R17. Sequencing therefore waits for the restore of R17 (issue 18) and the power-on design of R16 (issue 19).
