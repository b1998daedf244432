# Detector

The detector is an AC-coupled thick NMOS whose gate `det_g` is held at a level set by a replica of itself. The anode step reaches `det_g` through a 16/4 PMOS capacitor, so the detector trips on the steep part of the anode rise, and its rest level follows the threshold over corner, temperature and supply ramp.

## Operating point

The row supplies a current into IBIAS (0.25 uA from one output of a thick PMOS mirror). Inside the pixel it flows through a stacked diode (`Mstack`, 4/2) into a replica of the detector (`Mref`, 16/0.5), so `vref` is the detector's gate voltage at 0.25 uA and IBIAS sits one stacked diode above it.

- A follower (`Mfollow`, 0.8/2, drain on VDDH) matched to the stacked diode drives `det_g`, and a sink (`Msink`, 3.2 um at the replica's length) matched to the replica pulls it down with a fifth of the reference current. The follower pulls `det_g` up hard from below, and the sink pulls it down with about 50 nA, so a photon's step is hardly restored away while it is being detected. The pair sets the level that `det_g` rests at against `vref`, and so the detector's armed current. It has twice the area of the pair for a tenth (0.42/2 and 1.6 um), so by the area rule of mismatch its spread is about 0.7 of that pair's.
- The coupling node follows ANODE while the pixel is armed and is grounded once `hitq` rises. `det_g` therefore returns to its rest level right after the detection, and the anode's hold and recharge never reach it. The ground switch is driven through a second inverter, so it turns on after the pass switch is off.
- The cascode between the detector and DET has its gate on VDDH and is never switched, because the enable that the first cell used rose too slowly through thick PMOS at VDDL = 1.62 V. Until the SG13G2 issue its gate sat on VDDL, which held `det_d` near the replica's drain level. On SG13G2 a gate at VDDL = 1.08 V left the cascode with about 0.1 V of overdrive at ss_hot (R14), and the extracted delay was 1.759 ns there (sign-off run at 8a0d7b2). With the gate on VDDH, `det_d` sits near VDDH less a threshold, the detector's drain-induced barrier lowering raises its armed current, and the SKY130 armed current went from 1.16 to 1.71 uA at ff_hot (sign-off runs at bd47480 and f6a38b2).
- No node of the detector floats, so the delay does not depend on how long the pixel was dark.

The sizing script prints the operating point at every corner. At ss_cold it gives 0.769 V for `vref`. The test `test_detector_rest_hand_figure_against_ngspice` runs the replica alone in ngspice and finds 0.792 V, and it fails when the two differ by more than 60 mV. On the extracted cell `det_g` rests between 9.1 mV below `vref` (ss_cold) and 3.0 mV above it (ff_hot) on SKY130, and 9.3 to 10.6 mV above it on SG13G2, 2 us after power-up at VEX = 1.0 V (scratch ngspice reads of the sign-off photon runs of this tree).

## Supply ramps

OUT may rise only through `Mok`, which is in series with the set side of the shifter. Its gate `hvok` is high once VDDH exceeds VDDL − Vtn + |Vtp|, which is about 60 % of the final VDDH at every corner, because the thresholds of the two device types move together. A photon early in a VDDH ramp with VDDL already up then gives no OUT edge. The cross-coupled pair's VDDL-side PMOS are unequal (0.42/0.25 against 0.42/0.5), so while VDDH is absent the pair settles with OUT low. Both sinks of the gate mirror the replica and draw a few nA.

The pixel arms as soon as its logic works, and a photon in the second half of a ramp may still be detected. A photon in a VDDL ramp that comes last gives an OUT pulse no higher than VDDL at that moment. The start-up bench puts its ramp photon at 40 % of the later ramp, and the README states that point.

With the cascode on VDDH the detector works before VDDL is up. A photon at 40 % of a late VDDL ramp was then detected while VDDL was below the core PMOS threshold, the core pair could not be reset, and OUT followed VDDL up to 0.54 of its final value at ss_cold (SKY130 sign-off run at 62d6813). A follower pair of thick NMOS (`Mlsu`, `Mlsu2`, gates on `det` and `rel`) now pulls `ls_a` to VDDL once the pixel is re-armed, whatever VDDL is. The start-up row then read 0.42 at ff_hot (run at f6a38b2). The follower pair moved OUT's fall earlier at ff_hot, and the halfway re-arm probe met the detection race there, so the release delay's capacitor went from 4/2 to 8/2.

## What we tried

All figures below are photon to OUT at VEX = 1.0 V with 50 fF on OUT. "Extracted" means the netlist of `signoff extract` on the generated layout, run in scratch decks beside the sign-off configuration, unless a sign-off run is named.

| Attempt | Result | What limited it |
|---|---|---|
| Restore device from `det_g` to `vref` with its gate on IBIAS | `det_g` 160 mV below `vref` 200 ns after power-up, 1.41 ns on the schematic at ss_cold | the pull-up came out of the 0.25 uA reference itself |
| Follower at L = 2 um against a stacked diode at 0.5 um | `det_g` 78 mV below `vref` at ss_cold | threshold differs with length, so the pair must share it |
| Stacked diode and follower at 0.5 um | 2.39 uA armed current at ff_hot (sign-off run, extracted) | the follower's drain-induced barrier lowering raised `det_g` by 71 mV |
| Cascode enable from a NOR on VDDL | 1.61 ns for the photon 1 ns after re-arming at ss_cold (sign-off run, extracted) | the enable rose over about 1 ns |
| Power-up without a supply gate | OUT at 1.04 VDDL for a photon at 40 % of the VDDH ramp with VDDL first, ss_cold | the pixel detects at VDDH = 1.2 V |
| Wider shifter set device (3 um) and output PMOS (6.5 um), narrower cascode (8 um) | 1.27 to 1.19 ns at ss_hot, extracted | each part of the chain gained a little |
| Pass switch 8 um and coupling capacitor 16/4 | 1.11 ns at ss_hot, extracted | |
| Detector 24/0.5 instead of 16/0.5 | no gain at ss_hot | its gate lowers the coupling ratio |

The pass switch of 8 um kicked the anode up by about 20 mV when it reconnected after the recharge, which crossed 0.02 VEX again at ff_cold and read as an 11.9 ns recharge. The recharge pulse therefore ends only after the pass switch is back on, which absorbs the kick. The hold-off work then narrowed the pass switch to 4 um with a dummy beside it (`doc/hold_notes.md`). At HOLD 11 the timer's slow input left `qb` 1.5 ns behind `hold_end` at ss_hot, which gave a 5.05 ns recharge. A small feedback PMOS on the timer node now sharpens the trip, and the recharge at ss_hot is 3.76 ns (`signoff sim` on the extracted cell).

## Count rate

The restore works one way (R17): each re-arm leaves `det_g` a few mV higher, the follower only pulls up, and the sink takes about 0.2 mV/ns away. The `rate` bench measures what that does to the delay. It fires one photon after the 2 us settling to learn the dead time, then a train of 12 photons, each 1 ns after the previous dead time ends, and then 16 photons at random times after re-arm (the dead time, the 1 ns gap and an exponential wait of 10 ns mean, fixed seed, rounded to 10 ps). Every photon time is a whole number of 10 ps, so the six digits that a time keeps as a string hold it exactly. Its rows are `rate_walk` (largest minus smallest delay over the train), `rate_spread` (rms delay of the random run), each at most 5 ps, and `rate_armed` (every photon meets OUT low and gives one edge), at every corner and at VEX = 1.0 and 3.3 V.

Figures of the sign-off runs of this tree (extracted, HOLD 00, the row mirror cascoded, `signoff run -j 2` on each kit):

| Kit | Corner | Walk, VEX 1.0 V, ps | Spread, VEX 1.0 V, ps rms | Walk, VEX 3.3 V, ps | Spread, VEX 3.3 V, ps rms |
|---|---|---|---|---|---|
| SKY130 | tt | 21.7 | 13.2 | 2.3 | 1.8 |
| SKY130 | ss_cold | 13.1 | 9.8 | 2.1 | 1.5 |
| SKY130 | ss_hot | 46.1 | 20.7 | 3.5 | 2.0 |
| SKY130 | ff_cold | 19.2 | 13.0 | 2.2 | 2.1 |
| SKY130 | ff_hot | 80.7 | 30.9 | 6.1 | 3.8 |
| SG13G2 | tt | 5.4 | 2.4 | 1.6 | 0.7 |
| SG13G2 | ss_cold | 7.7 | 2.0 | 2.3 | 0.8 |
| SG13G2 | ss_hot | 4.9 | 3.9 | 0.4 | 0.9 |
| SG13G2 | ff_cold | 9.5 | 2.3 | 2.9 | 0.9 |
| SG13G2 | ff_hot | 3.4 | 3.6 | 1.2 | 0.8 |

On SKY130 at VEX = 1.0 V the walk and the spread miss at every corner, worst at ff_hot, where `det_g − vref` climbs from 17 mV to 84 mV over the 12 photons of the train and the delay falls from 0.971 ns to 0.890 ns, still about 2 ps per photon at the end. The train is therefore not long enough to reach the final walk of this cell, which R17 found after about 120 photons; its length is to be chosen again from one measured run per kit once the restore works both ways. At VEX = 3.3 V the anode's larger step swamps the few mV on `det_g`, and the walk stays within a few ps, though the 6.1 ps at ff_hot on SKY130 misses too.

A restore in both directions is not built yet. A design study of one (a switch from `det_g` to a filtered copy of `vref` inside the recharge pulse, a weak hold device between restores, charge-cancelling dummies and a capacitor on `vref`) was still running on SKY130 when the bench landed and is not part of this tree. On SG13G2 the walk is smaller and misses at tt, ss_cold and ff_cold at VEX = 1.0 V (at most 9.5 ps), and the spread of the random run stays within 3.9 ps rms, inside its limit.

## Bench stepping

The benches now fire the first photon 2 us after power-up, once the restore has settled, and let the step grow outside the photon windows, to 1 ns in the runs quoted here (20 ns since the sign-off cost work, `doc/bench_cost.md`). Breakpoints every 50 ps from 0.1 ns before a photon to 4 ns after it, and every 0.5 ns to 100 ns, keep the step short there. In scratch runs of the photon deck on the schematic at ss_cold, VEX = 1.0 V, this gave 0.7782 ns from photon to OUT, against 0.7785 ns with a 20 ps maximum step everywhere and 0.7835 ns with the 50 ps step of the earlier benches. ngspice drops breakpoints closer than 5e-5 of the maximum step, so the 50 ps grid needs a maximum step below 1 us, and the dark bench takes 500 ns.

## Known weaknesses

- The delay at ss_hot, VEX = 1.0 V, is the worst case and has about 0.26 ns of margin (1.243 ns in the sign-off run at bd47480). Most of it is the detector's current against the capacitance of DET at high temperature.
- `det_g` rests 40 mV above `vref` at ss_hot and about 70 mV at ff_hot, which doubles the detector's armed current there.
- The IBIAS range of 0.2 to 0.3 uA was probed at ss_hot only (1.24 to 1.19 ns, scratch runs of the extracted cell of the detector issue, before the hold-off rework). The sign-off benches run at 0.25 uA.
- The level path `Mlevel` keeps DET low while the anode is above threshold during a recharge. At VEX = 1.0 V and ss_cold the anode plateau is barely above that threshold, so the level path does little there. A photon during the recharge is held by the switch until the pulse ends, and the re-arm bench checks that OUT stays high and that the next photon is on time.
- The switch's turn-off and the keeper leave the coupling node some mV away from where it was grounded, and `det_g` takes the sink's few hundred ns to return, so the delay depends a little on the time since the last re-arm. In the sign-off run at bd47480, at VEX = 1.0 V, a photon 0.1 ns after OUT falls, one three dead times later and one after 1 ms of dark took 1.226, 1.234 and 1.242 ns at ss_hot, 0.957, 0.954 and 0.976 ns at ff_hot, and 0.904, 0.910 and 0.912 ns at ss_cold. Intervals between 100 ns and 1 ms were not run.
