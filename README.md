# tauquench

tauquench builds high-voltage SPAD pixel cells for time-correlated photon counting from one set of Python sources, for SKY130 and (next) SG13G2. The central cell is `quench_frontend`, an active quench-and-recharge front end on the SPAD anode. An AC-coupled thick-oxide detector, held at the level of a replica biased from IBIAS, trips on the rising anode. A quench stack holds the SPAD below breakdown through a hold-off set by HOLD[1:0], with the anode keeper cut, and a recharge pulse pulls the anode back to VSS and ends once the detector is reconnected. A level shifter hands the photon edge to the core domain on OUT, and OUT falls only after the recharge switch is released.

The design is described in `doc/detector_notes.md`, `doc/hold_notes.md` and the sizing script's printed hand calculation (`python -m tauquench.blocks.quench.sizing --kit sky130`). `doc/design_review.rst` lists the findings of the design review with what covers each.

## Ports

The pin list and its order are the same on both kits.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ANODE | inout | VDDH | SPAD anode; it reaches VEX − 60 mV, which can be above VDDH |
| OUT | output | VDDL | high from detection until the pixel can detect again; the rising edge marks the photon, and the dead time ends when it falls; at most 50 fF of load |
| HOLD0, HOLD1 | input | VDDH | static hold-off setting; 00 is the shortest, and the settings are in the ratio 1 : 2 : 4 : 8 |
| IBIAS | input | VDDH | bias current of 0.25 uA into the pin, from one output of the row's thick PMOS mirror (the 1x4 row shares one reference); 0.2 to 0.3 uA was probed at ss_hot only |
| VDDH | supply | | thick-oxide supply, 3.0 to 3.6 V on SKY130 |
| VDDL | supply | | core supply, 1.62 to 1.98 V on SKY130 |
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
| KLayout | DRC inside signoff; the `klayout` Python module |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 | Jinja2, numpy, pytest and klayout, all installed from PyPI |

Every package that the plan names was served, so none was replaced. The kits are read where they lie under `$PDK_ROOT` (`/opt/pdk` by default).

## Flow

kit map (`tauquench/kits/`) → sizing script (`tauquench/blocks/quench/sizing.py`, prints its hand calculation and writes `build/KIT/sizes.json`) → schematic (`quench_frontend.spice.j2`) and benches (`tauquench/benches/`) → layout (`tauquench/layout/`, Magic Tcl, run in batch) → `signoff run signoff/KIT.toml`.

Open items of the specification and the parts not built yet are listed in `signoff/pending`, which CI prints.

## Results on SKY130

Figures from `signoff run signoff/sky130.toml -j 2` on the extracted layout (Magic extraction inside signoff, wiring capacitance only) at commit df95800 with the start-up rows dropped from `signoff/pending` afterwards, at the five locked corners and at VEX = 1.0, 2.0 and 3.3 V. The run is the one in the CI time table below. The `.ci/run` of e66ef4e on a clean clone (`signoff run -j 8`) gave the same figures, since the design did not change after df95800. DRC, LVS and extraction of `quench_frontend` are clean.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| delay | 1.5 ns | 1.22 ns | ss_hot, VEX = 1.0 V | met |
| dead_time | 20 ns | 16.8 ns | ss_hot, VEX = 1.0 V | met |
| recharge | 5 ns | 4.15 ns | ff_hot, VEX = 1.0 V | met |
| static_current | 2 uA | 1.16 uA | ff_hot | met |
| delay_mismatch (own) | 1.5 ns, 40 samples | 0.92 ns | ss_cold, VEX = 1.0 V | met |
| detect_mismatch (own) | detected | every sample | ss_cold, VEX = 1.0 V | met |
| dark_delay (own) | 1.5 ns after 1 ms dark | 1.21 ns | ss_hot, VEX = 1.0 V | met |
| startup_out_low (own) | 0.5 VDDL | 0.45 VDDL | ss_hot, VDDH first, 10 us ramps | met |
| startup_first_delay (own) | 1.5 ns | 1.21 ns | ss_hot | met |
| startup_next_delay (own) | 1.5 ns | 1.22 ns | ss_hot | met |
| startup_ready (own) | 50 us | 0 us | every corner | met |
| second_photon (own) | edge seen | seen in every run | | met |
| quench_holds (own) | 100 uA | 1.3 pA | ff_cold | met |
| break_before_make (own) | 0.05 ns | 0.36 ns (least) | ff_cold, VEX = 2.0 V | met |
| static_det_high (own) | 0.9 VDDH | 0.98 VDDH (least) | ff_hot | met |
| area (stretch) | 400 um2 | 3116 um2 | | missed |

The armed current counts the pixel's own current from every pin, IBIAS included, and a quarter of the row reference's 0.25 uA. The jitter and shifter Monte Carlo rows have no bench yet and stay pending. At VEX = 0.4 V (stretch rows) the delay reaches 10.5 ns at ss_hot.

## Start-up

The cathode is biased throughout, and the supplies are ramped one after the other over 10 us and 1 ms in both orders. A photon arrives when the later supply is at 40 % of its final value, and it may not raise OUT above half the final VDDL. The stated ready time is 5 us: a photon 5 us after both supplies are inside their locked ranges, and another 20 ns later, must reach OUT within 1.5 ns. OUT can rise only once VDDH is above about 60 % of its final value (`doc/detector_notes.md`). `startup_ready` is the time after both supplies are in range until `hit` is low and `det_g` stays within 10 mV of its level at the first photon. It was 0 in every case of the run above, because the pixel had settled before the supplies entered their ranges, so this figure does not show how short a ramp the pixel can follow.

## CI time

Measured on this machine with `signoff run -j 2`, so that the figures hold on a two-core CI machine. A bench's time is the sum of its runs.

| Step | Time |
|---|---|
| venv and package install | measured in the CI log (`ci: environment ready in N s`) |
| `make build` (sizing, schematic, benches, layout) | 30 s |
| pytest | 35 s |
| signoff: drc, lvs, pex | 15 s |
| signoff: photon bench, 20 runs of about 12.7 s | 254 s |
| signoff: mismatch bench, 40 runs of about 2.2 s | 88 s |
| signoff: start-up bench, 5 runs of about 16.9 s | 85 s |
| signoff: dark bench, 10 runs of about 7.6 s | 76 s |
| signoff: static bench, 10 runs of about 2.0 s | 20 s |
| signoff, whole | 4 min 37 s |
| total | about 6 min |
