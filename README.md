# tauquench

tauquench builds high-voltage SPAD pixel cells for time-correlated photon counting from one set of Python sources, for SKY130 and SG13G2. The central cell is `quench_frontend`, an active quench-and-recharge front end on the SPAD anode. An AC-coupled thick-oxide detector, held at the level of a replica biased from IBIAS, trips on the rising anode. A quench stack holds the SPAD below breakdown through a hold-off set by HOLD[1:0], with the anode keeper cut, and a recharge pulse pulls the anode back to VSS and ends once the detector is reconnected. A level shifter hands the photon edge to the core domain on OUT, and OUT falls only after the recharge switch is released.

The design is described in `doc/detector_notes.md`, `doc/hold_notes.md`, `doc/stress_notes.md` and the sizing script's printed hand calculation (`python -m tauquench.blocks.quench.sizing --kit sky130` or `--kit sg13g2`). Both kits share the topology and the script; the SG13G2 cell is sized at its rated lengths (0.6 um thick NMOS, 0.5 um thick PMOS) with fingers of at most 4 um. `doc/design_review.rst` lists the findings of the design review with what covers each.

## Ports

The pin list and its order are the same on both kits.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ANODE | inout | VDDH | SPAD anode; it reaches VEX − 60 mV, which can be above VDDH |
| OUT | output | VDDL | high from detection until the pixel can detect again; the rising edge marks the photon, and the dead time ends when it falls; at most 50 fF of load |
| HOLD0, HOLD1 | input | VDDH | static hold-off setting; 00 is the shortest. HOLD[1:0] add 0, 1, 3 and 7 capacitor units to the timing node, and the hold-off and the dead time grow less than in proportion: the dead time at tt, VEX = 1.0 V is 11.9, 18.3, 28.7 and 50.2 ns on SKY130 and 11.5, 16.8, 24.5 and 41.5 ns on SG13G2 (the results below) |
| IBIAS | input | VDDH | bias current of 0.25 uA into the pin, from one output of the row's thick PMOS mirror (the 1x4 row shares one reference); 0.2 to 0.3 uA was probed at ss_hot only, on the cell of the detector issue (scratch runs, `doc/detector_notes.md`) |
| VDDH | supply | | thick-oxide supply, 3.0 to 3.6 V on SKY130, 2.7 to 3.3 V on SG13G2 |
| VDDL | supply | | core supply, 1.62 to 1.98 V on SKY130, 1.08 to 1.32 V on SG13G2 |
| VSS | ground | | the only ground; it also ties the substrate |

## Set-up

```
make          # makes .venv if it is missing, builds every layout, netlist and bench, and signs off the default kit (KIT=sky130)
make test     # what CI runs: the same set-up and build, pytest, signoff run on every configuration, the pending list
```

Both commands create `.venv` and install the package with its test extras on first use. `.ci/run` checks the tools, runs `make env` and then `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation (sizing figures, benches, tests) |
| Magic 8.3 | layout from the generated Tcl, with the kit's device generators; extraction inside signoff |
| netgen | LVS inside signoff |
| KLayout | DRC inside signoff; the `klayout` Python module for the ring rule, the klayout.db back end and the test cases |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 | Jinja2, numpy, pytest and klayout, all installed from PyPI |

Every package that the plan names was served, so none was replaced. The kits are read where they lie under `$PDK_ROOT` (`/opt/pdk` by default).

## Flow

kit map (`tauquench/kits/`) → sizing script (`tauquench/blocks/quench/sizing.py`, prints its hand calculation and writes `build/KIT/sizes.json`) → schematic (`quench_frontend.spice.j2`) and benches (`tauquench/benches/`) → layout (`tauquench/layout/`, Magic Tcl, run in batch) → `signoff run signoff/KIT.toml`.

The layout follows `tauquench/blocks/quench/floorplan.toml`: net weights for the placer, each kit's rows of devices, kept from the placer's run (`python -m tauquench.layout ... --rows-out FILE` writes them), and the nets that no other wire may run beside (ANODE, IBIAS and `det_g`).

Open items of the specification and the parts not built yet are listed in `signoff/pending`, which CI prints.

`make pins` compares the `.subckt` pin lists of the two kits' front ends, name and order (`tauquench/rules/pins.py`), and `make test` runs it after the ring rule. The photon, hold, re-arm and start-up benches of both configurations also run the stress check (`tauquench/benches/stress.py`), which prints each device class's largest terminal voltage and the count of thick devices below the rated length.

### Primitives

The layout pieces that later cells place are generators in `tauquench/primitives/`, one family per file. Each is a function of its parameters that returns the devices for the netlist and either rows of unit fingers for the placer (which draws the double ring, tap strips and channels) or a drawing of its own around placed kit devices. The netlist comes from one Jinja2 template (`templates/primitive.spice.j2`), and the devices from the kit's Magic device generators.

| Primitive | File | Parameters | Signed-off instance |
|---|---|---|---|
| thick-oxide array with dummies | `arrays.py` | device type, W, L, fingers per device, device count, pattern (interdigitated or common centroid), dummies at each end | `hv_array`: 2 thick NMOS of 4 fingers, common centroid, one dummy at each end |
| cross-coupled pair | `pairs.py` | device type, W, L, fingers | `cross_pair`: thick NMOS, 2 fingers each, common centroid |
| current mirror | `mirrors.py` | device type, W, L, ratio, fingers per ratio step | `current_mirror`: thick PMOS, 2 : 4 fingers, interdigitated |
| well tie | `ties.py` | substrate or n-well, length, thick or core taps | `well_tie`: core NMOS over a substrate tie, core PMOS over an n-well tie |
| guard ring, single and double | `rings.py` | enclosed box, tap width, nets, thick or core taps | `guard_ring_single` (core NMOS in a p+ ring), `guard_ring_double` (thick NMOS, 0.5 um taps) |
| isolated p-well tub | `tubs.py` | enclosed box, tub and isolation nets | `iso_tub`: thick NMOS on the tub net, inside the double ring |

The instances' values per kit are in `tauquench/primitives/instances.toml`. `python -m tauquench.primitives --kit KIT --out build/KIT/primitives` writes each instance's `.spice` and `.gds` and prints the back end that ran. `signoff/sky130.toml` and `signoff/sg13g2.toml` list them as cells, so `signoff run` checks each one for DRC, LVS with device sizes and extraction. The front end and the primitives share one drawing of the rings and tap strips (`rings.draw`, `ties.strip`).

Magic is the normal back end on both kits. `tauquench/layout/klayout_db.py` writes the same shapes through the kit's GDS layer map for a machine where Magic cannot load the SG13G2 technology (`--backend klayout`). The tables `[klayout.*]` of each kit map follow Magic's GDS output: contact cuts, grown implants and the thick-oxide marker, labels. `tests/test_klayout_db.py` draws rings, ties, tap strips and the tub with both back ends on both kits and XORs every layer of the two GDS files, and no difference is left on any layer. The back end draws no kit devices, which come from the Magic generators, so the seven signed-off instances, which all hold devices, need Magic, and `--backend klayout` refuses them with that reason.

The array, mirror and pair keep every unit finger in one row with the same orientation, so matched devices see the same neighbours and the dummies at the ends take the row's edge. The pair is common centroid (A B B A), and its two cross connections each get one metal2 track of the same length with four drops and four vias. They lie on neighbouring tracks of one channel, so each drop of one connection is one track pitch longer than its twin in the other. A mirror image of two crossing wires in one channel cannot be drawn, so this is as close as the one-row pair comes; `tests/test_primitives.py` holds the equal tracks, drops and vias.

### Ring rule

`python -m tauquench.rules.ring --kit KIT FILE.gds ...` reads built GDS with KLayout and fails every thick-oxide gate that is not inside a closed p+ ring tied to VSS and a closed n+ ring in n-well tied to VDDH. It names the gap, the missing ring or the device, in um. `make rings` runs it on every built cell of both kits, and `make test` runs it in CI. The fault `ring_segment_deleted` deletes one side of every ring in the generator and is caught by it on both kits.

## Results

Figures from `signoff run signoff/sky130.toml -j 8` and `signoff run signoff/sg13g2.toml -j 8` on the extracted layouts (Magic extraction inside signoff, wiring capacitance only) of this tree, at the five locked corners of each kit and at VEX = 1.0, 2.0 and 3.3 V (0.4 V as well where a bench runs it). The recharge is read on both sides of VSS since the recharge repair (R21); brackets give the value of the run before it (the count-rate work, faec5ee), where it differs. That run read the recharge at the anode's last fall through +0.02·VEX, and its recharge figures are not comparable. The worst figure of each row is given with where it fell. DRC, LVS and extraction of `quench_frontend` and the seven primitives are clean on both kits, the pin lists of the two front ends agree, and every planted fault of both configurations is caught.

| Row | Limit | SKY130 | | SG13G2 | |
|---|---|---|---|---|---|
| delay | 1.5 ns | 1.304 ns (ss_hot, VEX 1.0) [1.186] | met | 1.372 ns (ss_hot, VEX 1.0) [1.269] | met |
| dead_time | 20 ns | 17.694 ns (ss_hot, VEX 1.0) [16.81] | met | 18.409 ns (ss_hot, VEX 1.0) [17.217] | met |
| recharge | 5 ns | 4.014 ns (ss_hot, VEX 3.3) [3.946] | met | 3.527 ns (ff_hot, VEX 1.0) [3.596] | met |
| static_current | 2 uA | 1.32336 uA (ff_hot, VEX 1.0) [1.52703] | met | 1.28694 uA (ff_cold, VEX 1.0) [1.09631] | met |
| delay_mismatch (own) | 1.5 ns, 40 samples | 1.339 ns (ss_hot, VEX 1.0, sample 33) [1.215] | met | 1.403 ns (ss_hot, VEX 1.0, sample 26) [1.293] | met |
| detect_mismatch (own) | detected | 1 (ss_cold, VEX 1.0, sample 1) | met | 1 (ss_cold, VEX 1.0, sample 1) | met |
| rate_walk (own) | 5 ps over the train | 91.9776 ps (ff_hot, VEX 1.0) [80.7164] | missed | 19.95 ps (ff_hot, VEX 1.0) [9.4827] | missed |
| rate_spread (own) | 5 ps rms | 26.0107 ps (ff_hot, VEX 1.0) [30.9207] | missed | 3.72685 ps (ss_hot, VEX 1.0) [3.85412] | met |
| rate_armed (own) | every photon armed | 1 (tt, VEX 1.0) | met | 1 (tt, VEX 1.0) | met |
| static_mismatch (own) | 2 uA, 40 samples | 1.50045 uA (ff_hot, VEX 1.0, sample 3) [1.85609] | met | 1.26569 uA (ff_hot, VEX 1.0, sample 24) [1.32068] | met |
| dark_delay (own) | 1.5 ns after 1 ms dark | 1.30359 ns (ss_hot, VEX 1.0) [1.18663] | met | 1.37164 ns (ss_hot, VEX 1.0) [1.26582] | met |
| startup_out_low (own) | 0.5 VDDL | 0.420261 (ff_hot, VEX 1.0) [0.420143] | met | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| startup_first_delay (own) | 1.5 ns | 1.30358 ns (ss_hot, VEX 1.0) [1.18662] | met | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| startup_next_delay (own) | 1.5 ns | 1.29693 ns (ss_hot, VEX 1.0) [1.17649] | met | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| startup_ready (own) | 50 us | 2.40515 us (ff_cold, VEX 1.0) [0] | met | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| hold_anode_droop (own) | 20 mV | 10.6109 mV (ss_cold, VEX 1.0) [11.4556] | met | 17.8056 mV (ss_cold, VEX 1.0) [5.7771] | met |
| hold_late_charge (own) | 0.05 | 1.69716e-08 (ss_hot, VEX 1.0) [0.0023823] | met | 1.23155e-08 (ff_hot, VEX 1.0) [0.00259799] | met |
| rearm_edges (own) | every probe right | 1 (tt, VEX 1.0) | met | 1 (tt, VEX 1.0) | met |
| rearm_gap_edges (own) | halfway probe right | 1 (tt, VEX 1.0) | met | 1 (tt, VEX 1.0) | met |
| rearm_delay (own) | 1.5 ns | 1.29874 ns (ss_hot, VEX 1.0) [1.17638] | met | 1.36938 ns (ss_hot, VEX 1.0) [1.27401] | met |
| second_photon (own) | edge seen | 1 (tt, VEX 1.0) | met | 1 (tt, VEX 1.0) | met |
| quench_holds (own) | 100 uA | 1.21179e-06 uA (ff_cold, VEX 1.0) [1.25636e-06] | met | 1.01917e-06 uA (ff_cold, VEX 1.0) [1.06917e-06] | met |
| break_before_make (own) | at least 0.05 ns | 0.485 ns (ff_cold, VEX 1.0) [0.431] | met | 0.504 ns (ff_cold, VEX 2.0) [0.443] | met |
| static_det_high (own) | at least 0.9 VDDH | 0.974653 (ss_hot, VEX 1.0) [0.968382] | met | 0.980018 (ss_hot, VEX 1.0) [0.979001] | met |
| stress_thick_photon (own) | kit's thick rating | 3.9043 V (ff_cold, VEX 1.0) [3.9489] | met | 3.582 V (ff_cold, VEX 1.0) [3.5464] | missed |
| stress_thick_hold (own) | kit's thick rating | 3.8792 V (ff_cold, VEX 1.0) [3.9369] | met | 3.5876 V (ff_cold, VEX 1.0) [3.5649] | missed |
| stress_thick_rearm (own) | kit's thick rating | 3.9048 V (ff_cold, VEX 1.0) [3.9507] | met | 3.595 V (ff_cold, VEX 3.3) [3.5763] | missed |
| stress_thick_startup (own) | kit's thick rating | 13.318 V (ss_cold, VEX 1.0) [9.3113] | missed | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| stress_core_photon (own) | kit's core rating | 2.3312 V (ff_cold, VEX 3.3) [2.2135] | missed | 1.6776 V (ff_cold, VEX 3.3) [1.5717] | missed |
| stress_core_hold (own) | kit's core rating | 2.3301 V (ff_cold, VEX 3.3) [2.2129] | missed | 1.6776 V (ff_cold, VEX 3.3) [1.5717] | missed |
| stress_core_rearm (own) | kit's core rating | 2.3301 V (ff_cold, VEX 3.3) [2.2129] | missed | 1.6846 V (ff_cold, VEX 3.3) [1.5726] | missed |
| stress_core_startup (own) | kit's core rating | 2.2238 V (tt, VEX 1.0) [2.1396] | missed | no value (2 of 5 start-up runs stop with a time-step error at the bench's rowgate) | error |
| stress_thick_length (own) | 0 short thick devices | 0 (tt, VEX 1.0) | met | 0 (tt, VEX 1.0) | met |
| area (stretch) | 400 um2 | 3597 um2 [3021] | missed | 4139 um2 [3609] | missed |

The armed current counts the pixel's own current from every pin, IBIAS included, and a quarter of the row's two reference branches of 0.25 uA each (the master and the cascode bias of its mirror). It fell on SKY130 from 1.53 uA (ff_cold) to 1.32 uA (ff_hot) when the restore's follower and sink were widened, with which `det_g` rests lower against `vref` (at ss_hot 6.6 mV below it, against 8 mV above it before, in scratch reads of the two runs' photon benches); the delay rose by 0.12 ns at ss_hot with it, and by about 0.1 ns on SG13G2 (the table above against its brackets; `doc/detector_notes.md`). The count-rate rows measure the delay's walk with the count rate, which the one-way restore of R17 causes; they miss on SKY130 at VEX = 1.0 V and the walk misses on SG13G2 too, and they stand in `signoff/pending` until a restore in both directions is built. The anode no longer sits 35 to 40 mV below VSS after a recharge, which had pulled `det_g` down at each re-arm; on SG13G2 a 200 fF capacitor on `vref` keeps the spread inside its limit. The stress rows hold each device to its kit's rating: 5.5 V thick and 1.98 V core on SKY130, 3.3 V and 1.32 V on SG13G2 (`doc/stress_notes.md`). The missed rows, the SG13G2 start-up rows that gave no value, and the jitter and shifter Monte Carlo rows, which have no bench yet, stand in `signoff/pending` with their figures. At VEX = 0.4 V (stretch rows) the delay reaches 5.3 ns at ff_hot on SG13G2. On SKY130 the photon at ff_hot is not detected at any hold setting (the delay was 7.3 ns there in the run before), and at ss_hot the recharge pulse does not end within the run at two settings, so OUT stays high; the VEX = 0.4 V rows give no value at those two corners. Neither was studied. The hold and re-arm benches and their limits are described in `doc/hold_notes.md`.

## Start-up

The cathode is biased throughout, and the supplies are ramped one after the other over 10 us and 1 ms in both orders. A photon arrives when the later supply is at 40 % of its final value, and it may not raise OUT above half the final VDDL. The stated ready time is 5 us: a photon 5 us after both supplies are inside their locked ranges, and another 20 ns later, must reach OUT within 1.5 ns. OUT can rise only once VDDH is above about 60 % of its final value (`doc/detector_notes.md`). `startup_ready` is the time after both supplies are in range until `hit` is low and `det_g` stays within 10 mV of its level at the first photon. In the run above it was 0 us in some ramps and 0.44 us to 2.41 us in others, against 0 in every case in the run before; the start-up bench's row reference currents now grow with their ramped supply, and whether that or the cell's changes moved it was not studied. On SG13G2 the start-up bench stops with a time-step error at the row mirror's gate in 2 of its 5 runs, and where it finishes, OUT rises to the full VDDL in the ramps with VDDL first, because the supply-good gate's threshold does not hold on that kit; both stand in `signoff/pending`.

## Primitives on both kits

Figures from `signoff run signoff/sky130.toml -j 2` and `signoff run signoff/sg13g2.toml -j 2` at 6b626f6. Every instance passed DRC (the kit's KLayout decks, and Magic's full rules on SKY130), LVS with device sizes, and extraction, and the ring rule (`make rings`) passed every built cell of both kits. The ring fault was caught on both configurations.

| Instance | SKY130 area | SG13G2 area | Thick gates checked by the ring rule |
|---|---|---|---|
| `hv_array` | 191.9 um2 | 278.0 um2 | 10 (8 active, 2 dummies) |
| `cross_pair` | 124.0 um2 | 175.9 um2 | 6 |
| `current_mirror` | 220.1 um2 | 343.2 um2 | 8 |
| `well_tie` | 17.8 um2 | 19.3 um2 | none (core devices) |
| `guard_ring_single` | 11.3 um2 | 10.7 um2 | none (core device) |
| `guard_ring_double` | 52.5 um2 | 74.1 um2 | 1 |
| `iso_tub` | 323.6 um2 | 236.0 um2 | 1 |

The SKY130 tub is larger because its deep n-well must stay 4.5 um from the outer ring's n-well (nwell.7), against 2.2 um for the SG13G2 buried layer (NBL.d). SG13G2 has no SPAD front end yet, so its specification rows stand in `signoff/pending`.

## CI time

Measured on one machine of 8 cores in one session: `signoff run -j 2` on each configuration, for 06bc869 and for this tree, all four runs side by side, while a design study ran beside them (load average about 9.5). A bench's time is the sum of its runs, read from the file times of its run folders (`python -m tauquench.benches.profile times build/signoff/KIT/spec`); spec and faults are the wall times that signoff prints. The load makes every figure about twice the 0d3eead table's, so only the ratios carry over; `doc/bench_cost.md` says where the time goes and what changed.

| Step | SKY130, 06bc869 | SKY130, now | SG13G2, 06bc869 | SG13G2, now |
|---|---|---|---|---|
| photon bench, 20 runs | 801 s | 475 s | 2366 s | 1272 s |
| mismatch bench, 40 runs | 319 s | 117 s | 652 s | 308 s |
| start-up bench, 5 runs | 335 s | 207 s | 665 s | 530 s |
| dark bench, 10 runs | 356 s | 58 s | 528 s | 194 s |
| static bench, 10 runs | 43 s | 22 s | 105 s | 32 s |
| hold bench, 15 runs | 261 s | 170 s | 769 s | 452 s |
| re-arm bench, 10 runs | 1084 s | 795 s | 2869 s | 1913 s |
| benches, sum of run times | 3199 s | 1844 s (58 %) | 7954 s | 4701 s (59 %) |
| spec, wall time at -j 2 | 1626 s | 972 s (60 %) | 4019 s | 2439 s (61 %) |
| faults, wall time at -j 2 | 556 s | 396 s (71 %) | 1284 s | 815 s (63 %) |

Both kits together, the benches that existed at 06bc869 now take 59 % of their run time (6545 s against 11153 s), and the faults 66 % of their wall time (1211 s against 1840 s). Both miss the target of half. The re-arm bench is the largest part left: its HOLD 11 runs (VEX = 3.3 V) keep every breakpoint, because their hold and re-arm fill the whole 100 ns window, and every probe still runs from zero. Running the probes and hold settings one after another in one transient would save a settling and a `reset` each, but the cell does not yet return to the same state between photons (`doc/bench_cost.md`), so that waits for the restore of R17 and the power-on design of R16.

Scaled by these ratios, the 0d3eead table's 48 minutes at two cores become about 30 minutes for the same steps (build, pytest, ring rule and pin check, about 1.5 minutes, unchanged). That is at the 30 minutes that leave room for a machine twice as slow, with nothing to spare for the benches still to come.

The count-rate work then added the `rate` bench (10 runs per kit), 40 static samples at ff_hot and 40 mismatch samples at ss_hot per kit, and the cascoded row mirror. In its own sign-off runs (`-j 2`, the two kits side by side with a design study, so about as loaded as the table above) they cost:

| Step | SKY130 | SG13G2 |
|---|---|---|
| rate bench, 10 runs of 29 photons | 286 s (28.6 s each) | 761 s (76.1 s each) |
| static bench, 50 runs (40 more) | 106 s | 128 s |
| mismatch bench, 80 runs (40 more) | 218 s | 479 s |
| spec, wall time at -j 2 | 1055 s | 2588 s |
| faults, wall time at -j 2 | 375 s | not run (the run was stopped after spec) |

Scaled to the 0d3eead machine as above, that brings the whole CI to about 36 minutes at two cores, 6 minutes over the 30, of which the rate bench takes about 4 minutes, 3 of them on SG13G2. The rate bench is already as short as its rows allow for this cell: a train of 12 photons does not reach the final walk (`doc/detector_notes.md`).
