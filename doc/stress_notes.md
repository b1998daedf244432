# Device voltage stress

signoff does not judge the voltage across a device, so the project does. For every device of `quench_frontend` we take the largest |Vgs|, |Vgd| and |Vds| over every run of the photon, hold, re-arm and start-up benches, at every corner, on the extracted netlist, and hold the worst device of each class to the kit map's `[ratings]`. The same check counts the thick devices that are shorter than the kit map's `l_min_rated`.

## How it is measured

- When the decks are rendered, `tauquench/benches/stress.py` reads the schematic netlist and lists every pair of different nets across which some device has Vgs, Vgd or Vds (149 pairs on SKY130). A port is read at the bench node it is tied to, so HOLD0 and HOLD1 are ground in the start-up bench, and an inner net is read as `xdut.NET`, which is how signoff names the extracted nets.
- The deck lists the pairs once in `stress_pairs.txt` in its run folder. After each `tran` it writes every probe of those pairs (47 vectors on SKY130) to a binary raw file, `stress_waves_RUN.raw`, and names that file in the list. A photon run writes about 1 MB per `tran`. The write touches no vector that the bench measures.
- The bench's `post` script (`.venv/bin/python -m tauquench.benches.stress`) takes the highest and the lowest difference of every pair over all time points, and the last time of the largest magnitude, from those files with numpy, and reads them with the cell netlist that signoff puts in the run folder. Until the sign-off cost work the deck did this in an interpreted ngspice loop, which took about 0.4 s per `tran` on SKY130 and 1.4 s on SG13G2 (`doc/bench_cost.md`). On the SKY130 photon run at tt, VEX = 1.0 V (base sign-off folder at 06bc869) the two ways gave the same figures and worst devices; the loop printed six digits, so its time of the worst core device read 2013.080 ns against 2013.082 ns. The extracted devices keep their own numbers and their own drain and source, and each is looked up by its three terminal pairs. ngspice keeps variable values in lower case, so nets are compared in lower case.
- For the worst device of each class the script prints the extracted device, the schematic device with the same model, gate and channel nets, the terminal pair, the run and the time, for example `X10 (XMlspb) ... |Vds| 2.1171 V between drain VDDL and source ls_b, run hold11 at 2000.450 ns`. `stress_report.txt` in the run folder lists every device, nearest its rating first.
- A run that cannot be read fails. A missing pairs list, a line that cannot be read, a missing or unreadable raw file, a file without a probe of some pair, a value that is not finite, a device pair that the deck did not list, a netlist without the cell or without kit devices, a model that is not in the kit map and a length that cannot be read all make the script print no figure and exit with 1, and signoff then voids that run.

## Figures and rows

| Figure | Meaning | Rows in `signoff/sky130.toml` |
|---|---|---|
| `stress_thick_v` | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any thick device, V | `stress_thick_photon`, `_hold`, `_rearm`, `_startup`, at most the thick rating |
| `stress_core_v` | the same for the core devices, V | `stress_core_photon`, `_hold`, `_rearm`, `_startup`, at most the core rating |
| `stress_short_thick` | thick devices below `l_min_rated` in the extracted netlist | `stress_thick_length` (photon bench), at most 0 |

Each row runs at the VEX points that its bench already runs, so the stress figures cost no extra runs. The test `test_stress_rows_hold_the_kit_map_ratings` holds every row's maximum equal to the kit map's rating, on both configurations.

| Kit | Class | Maximum | Rated from | Source in the kit map |
|---|---|---|---|---|
| SKY130 | thick | 5.5 V | L = 0.5 um | g5v0d10v5 device details |
| SKY130 | core | 1.98 V | | maximum VDDL of the locked corners |
| SG13G2 | thick | 3.3 V | L = 0.6 um (NMOS), 0.5 um (PMOS) | `cornerMOShv.lib` header, process specification 2.4 and 2.5 |
| SG13G2 | core | 1.32 V | | maximum VDDL of the locked corners |

## Transients above a continuous rating

On SG13G2 VDDH at the ff corners equals the 3.3 V maximum of the thick devices, so any overshoot at a thick device's terminals is above it. We looked for what the kit allows for a brief excursion.

- *SG13G2 Process Specification*, Rev. 1.2, section 2.4 (HV-NMOS) and section 2.5 (HV-PMOS), state VGS ≤ 3.3 V (Maximum) at 27 °C for LG ≥ 0.6 um and LG ≥ 0.5 um.
- The model header of the High Voltage (hv) MOS Transistors section in `libs.tech/ngspice/models/cornerMOShv.lib` (SG13G2_dev Spice model file, PSP 103.6) states a maximum drain-source voltage of 3.3 V.
- Neither document, nor the *SG13G2 Layout Rules* (Rev. 0.4), says anything about transients, pulse width, duty cycle or time spent above the maximum. The process specification gives the gate maximum at 27 °C only.

The kit states nothing about transients, so every time point of every run is judged against the continuous maximum, at every corner and temperature. There is no allowance for how long a voltage stays above it, and one time point above the maximum fails the row. SKY130 is judged the same way.

## Second reading

We compared the worst core figure of one run with a direct ngspice probe. The probe is a copy of the photon deck at ff_hot, VEX = 3.3 V, that runs only the HOLD 00 pass and measures the node voltages with `meas` instead of the stress sweep of that time. It must run beside the `.spiceinit` that signoff writes (`ngbehavior=hsa`), because without it the same deck moves by about 0.5 mV. The device is `Mlspb` (X15 in the extracted cell, drain VDDL, gate `ls_a`, source `ls_b`).

| Pair | `stress_pairs.txt`, run hold00 | ngspice `meas` |
|---|---|---|
| \|Vgd\|, `ls_a` to VDDL | 2.31065 V at 2010.07 ns | 2.310653 V at 2010.069 ns (`ls_a` at −0.3307 V, VDDL 1.980 V) |
| \|Vgs\|, `ls_a` to `ls_b` | 2.29428 V | 2.294279 V |
| \|Vds\|, VDDL to `ls_b` | 2.05453 V | 2.054533 V |

The two agree to 0.01 mV. A factor of 2 would show at once, and so would a swapped terminal, because the three pairs of this device differ by 16 mV and more. The test `test_ports_are_read_where_the_bench_ties_them` adds a hand figure: a device with its gate on VDDH and its source on VSS reads exactly the 3.3 V supply through the photon deck.

## SKY130 results

Worst figures over the VEX points of each bench and corner, from `signoff sim signoff/sky130.toml BENCH --corner C -j 2` at 62d6813, the cell before the shifter's follower pair and the 8/2 release capacitor. The device is the schematic name with the extracted one in brackets, and the pair is named in the extracted device's orientation, which may swap drain and source against the schematic.

| Bench | Corner | Thick | Where | Core | Where |
|---|---|---|---|---|---|
| photon | tt | 3.5750 V | `Msetn1` (X52) Vds, VEX 1.0, hold01 | 2.1404 V | `Mlspb` (X15) Vgd, VEX 3.3, hold01 |
| photon | ss_cold | 3.3030 V | `Mrln1` (X46) Vds, VEX 1.0, hold00 | 1.9218 V | `Mlspb` Vgd, VEX 1.0, hold01 |
| photon | ss_hot | 3.3001 V | `Mrch` (X55) Vgs, VEX 3.3, hold00 | 1.9237 V | `Mlspb` Vgs, VEX 3.3, hold00 at power-up |
| photon | ff_cold | 3.9016 V | `Msetn1` Vds, VEX 1.0, hold01 | 2.3427 V | `Mlspb` Vgs, VEX 2.0, hold01 |
| photon | ff_hot | 3.8245 V | `Msetn1` Vds, VEX 3.3, hold11 | 2.3106 V | `Mlspb` Vgd, VEX 3.3, hold00 |
| hold | tt | 3.5750 V | `Msetn1` Vds, VEX 1.0, first | 2.1304 V | `Mlspb` Vgs, VEX 3.3, late |
| hold | ss_cold | 3.2934 V | `Msetn1` Vds, VEX 1.0, first | 1.9136 V | `Mlspb` Vgd, VEX 2.0, first |
| hold | ss_hot | 3.2859 V | `Mrch` Vgs, VEX 3.3, late | 1.9237 V | `Mlspb` Vgs, VEX 3.3, first at power-up |
| hold | ff_cold | 3.9016 V | `Msetn1` Vds, VEX 1.0, first | 2.3389 V | `Mlspb` Vgd, VEX 3.3, late |
| hold | ff_hot | 3.8245 V | `Msetn1` Vds, VEX 3.3, first | 2.3056 V | `Mlspb` Vgd, VEX 2.0, first |
| rearm | tt | 3.5759 V | `Msetn1` Vds, VEX 1.0, probe6 | 2.2500 V | `Mlspb` Vgs, VEX 3.3, probe5 |
| rearm | ss_cold | 3.3045 V | `Mrln1` Vds, VEX 1.0, first at power-up | 2.0499 V | `Mlspb` Vgs, VEX 3.3, probe5 |
| rearm | ss_hot | 3.3201 V | `Mkeepsw` (X54) Vds, VEX 3.3, probe2 | 2.0938 V | `Mlspb` Vgs, VEX 3.3, probe5 |
| rearm | ff_cold | 4.0319 V | `Mqbn2` (X61) Vds, VEX 3.3, first at power-up | 2.4318 V | `Mlspb` Vgs, VEX 3.3, probe5 |
| rearm | ff_hot | 3.8297 V | `Mgndn` (X44) Vgd, VEX 3.3, probe5 | 2.4448 V | `Mlspb` Vgs, VEX 3.3, probe5 |
| startup | tt | 8.7235 V | `Mqbn2` Vds, 1 ms ramps, VDDH first | 2.1297 V | `Mlspb` Vgs, 10 us ramps, VDDH first |
| startup | ss_cold | 3.3600 V | `Mokp` (X47) Vgd, 1 ms ramps, VDDH first | 1.9046 V | `Mlspb` Vgs, 1 ms ramps, VDDL first |
| startup | ss_hot | 3.2331 V | `Msetn1` Vds, 10 us ramps, VDDH first | 1.9093 V | `Mlspb` Vgs, 1 ms ramps, VDDH first |
| startup | ff_cold | 5.1732 V | `Mqbn2` Vds, 1 ms ramps, VDDL first | 2.4499 V | `Mlspb` Vds, 1 ms ramps, VDDL first |
| startup | ff_hot | 8.0757 V | `Msetn1` Vgd, 1 ms ramps, VDDH first | 2.3079 V | `Mlspb` Vgs, 10 us ramps, VDDH first |

No thick device is below its rated length. The core rows are missed at tt, ff_cold and ff_hot on every bench, and at every corner on the re-arm bench, by up to 0.47 V. At the end of a hold `hit` falls while `rel` is still low, so `Mlsl` turns off and nothing holds `ls_a`. The gate-drain capacitance of `Mlsl` takes it to −0.33 V (ff_hot, VEX = 3.3 V), and it stays below −0.1 V for about 2 ns, until `rel` rises, `ls_b` is pulled down and `Mlspa` pulls `ls_a` up. `Mlspb` and `Moutp` then see VDDL + 0.33 V from gate to source. A run with Gear integration gives −0.325 V, so this is the circuit and not the integration. The re-arm bench is worst because its photon at the end of the recharge pulse also lifts `ls_b` 0.24 V above VDDL while `ls_a` is still below VSS, which puts 2.44 V between the gate of `Mlspb` and `ls_b` at ff_hot. The shifter is not changed in this work.

The thick figures are VDDH plus up to 0.43 V at switching edges (`set_x` and `rch` in the recharge set and latch, `pass_en`, `qb_x` at power-up), well inside 5.5 V, except in the start-up runs with 1 ms ramps. There the bench steps up to 500 ns with trapezoidal integration while the cell toggles at a VDDH of about 1 V, and stack nodes that nothing holds jump to several volts in one step and then ring with alternating sign. In a rerun of the tt ramp `qb_x` jumps from 0.14 V to 8.95 V in one 80 ns step at 295 us, while VDDH is 0.97 V. The same runs with `.options method=gear` give 2.27 V for `qb_x` at tt and 3.57 V instead of 8.08 V for `hold_end` to `set_x` at ff_hot, and a 10 ns maximum step gives 2.28 V at tt. The start-up thick row is therefore missed at tt and ff_hot by the bench's integration, not by the cell. A finer step or Gear integration in the 1 ms runs would remove it, but it would also move the start-up bench's own figures, so we have left the bench as it is.

## Sign-off runs at f6a38b2

Both configurations list the check on the photon, hold, re-arm and start-up benches. The worst figures of `signoff run` at f6a38b2 (extracted, every corner) are below, with the device that the post script named.

| Kit | Row | Worst | Where |
|---|---|---|---|
| SKY130 | `stress_thick_photon`, `_hold`, `_rearm` | 3.9502 V, met | `Msetn1` Vds and neighbours at switching edges, ff_cold |
| SKY130 | `stress_thick_startup` | 10.1505 V, missed | `Msetn2` Vds, 1 ms ramps with VDDH first, ff_hot, the integration artefact above |
| SKY130 | `stress_core_*` | 2.2135 V, missed | `Mlspb` Vds (VDDL to `ls_b`), ff_cold, VEX 3.3 V |
| SKY130 | `stress_thick_length` | 0, met | |
| SG13G2 | `stress_thick_photon`, `_hold`, `_rearm` | 3.5737 V, missed | `Mrln1` Vds (`rch` to `rl_x`), re-arm probe, ff_cold, VEX 3.3 V |
| SG13G2 | `stress_core_*` | 1.5726 V, missed | `Mlspa` Vgd (`ls_b` to VDDL), re-arm probe, ff_hot, VEX 3.3 V |
| SG13G2 | `stress_*_startup` | no value | the start-up bench does not converge at tt, ss_cold and ff_hot |

The follower pair holds `ls_a` at VDDL once the pixel is re-armed, which lowered the SKY130 core figure from 2.45 V to 2.21 V, but `ls_a` and `ls_b` still leave the core supply around the end of a hold. On SG13G2 the thick figures are switching edges that overshoot a 3.3 V VDDH at ff, so the supply itself leaves no room for them. Each miss stands in `signoff/pending` with its figure.

## What the check leaves out

- Body terminals. Vgb, Vdb and Vsb are not judged, which matters for devices in the isolated tub.
- Peaks between time points. The extremes are those of the points that ngspice keeps, and the benches' own step limits decide how finely an edge is sampled.
- Hierarchical cells. The script reads flat cells and fails on an instance of a subcircuit that is not a kit device.
- The static, dark and mismatch benches, which are not swept.
