# tauquench

tauquench builds high-voltage SPAD pixel cells for time-correlated photon counting from one set of Python sources, for SKY130 and (next) SG13G2. The central cell is `quench_frontend`, an active quench-and-recharge front end on the SPAD anode. A thick-oxide detector trips on the rising anode, a quench stack holds the SPAD below breakdown through a hold-off set by HOLD[1:0], a self-timed recharge pulse pulls the anode back to VSS, and a level shifter hands the photon edge to the core domain on OUT.

The design is described in `doc/detector_notes.md` and in the sizing script's printed hand calculation (`python -m tauquench.blocks.quench.sizing --kit sky130`).

## Ports

The pin list and its order are the same on both kits.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ANODE | inout | VDDH | SPAD anode; it reaches VEX − 60 mV, which can be above VDDH |
| OUT | output | VDDL | high from detection until re-armed; the rising edge marks the photon; at most 50 fF of load |
| HOLD0, HOLD1 | input | VDDH | static hold-off setting; 00 is the shortest, and the settings are in the ratio 1 : 2 : 4 : 8 |
| VDDH | supply | | thick-oxide supply, 3.0 to 3.6 V on SKY130 |
| VDDL | supply | | core supply, 1.62 to 1.98 V on SKY130 |
| VSS | ground | | the only ground; it also ties the substrate |

## Set-up

```
make          # builds every layout, netlist and bench, and signs off the default kit (KIT=sky130)
make test     # what CI runs: build, pytest, signoff run on every configuration, the pending list
```

`.ci/run` creates a venv, installs the package with its test extras and runs `make test`.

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

Figures from `signoff run signoff/sky130.toml -j 2` on the extracted layout (Magic extraction inside signoff, wiring capacitance only), at the five locked corners and at VEX = 1.0, 2.0 and 3.3 V. The run is the one recorded in the CI time table below. DRC, LVS and extraction of `quench_frontend` are clean.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| delay | 1.5 ns | 1.85 ns | ss_cold, VEX = 1.0 V, second photon | missed at ss_cold and ss_hot (8 of 38 values), pending |
| dead_time | 20 ns | 18.1 ns | ss_hot, VEX = 1.0 V | met |
| recharge | 5 ns | 4.56 ns | ss_hot, VEX = 1.0 V | met |
| static_current | 2 uA | 1.67 uA | ff_hot, VEX = 1.0 V | met |
| delay_mismatch (own) | 1.5 ns, 40 samples | 1.58 ns | ss_cold, VEX = 1.0 V | missed, pending |
| second_photon (own) | edge seen | seen in every run | | met |
| quench_holds (own) | 100 uA | 1.3 pA | ff_cold | met |
| break_before_make (own) | 0.05 ns | 0.48 ns (least) | ff_cold, VEX = 3.3 V | met |
| static_det_high (own) | 0.9 VDDH | 0.94 VDDH (least) | ss_hot | met |
| area (stretch) | 400 um2 | 3023 um2 | | missed |

The first photon at ss_cold, VEX = 1.0 V, takes 1.53 ns. The jitter and shifter Monte Carlo rows have no bench yet and stay pending.

## CI time

Measured on this machine with `signoff run -j 2`, so that the figures hold on a two-core CI machine.

| Step | Time |
|---|---|
| venv and package install | measured in the CI log (`ci: environment ready in N s`) |
| `make build` (sizing, schematic, benches, layout) | 30 s |
| pytest | 55 s |
| signoff: drc, lvs, pex | 15 s |
| signoff: photon bench, 20 runs of about 31 s | 310 s |
| signoff: mismatch bench, 40 runs of about 5 s | 107 s |
| signoff: static bench, 10 runs of about 3.5 s | 18 s |
| signoff, whole | 7 min 21 s |
| total | about 10 min |
