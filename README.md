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
