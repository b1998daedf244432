* OUT and HOLD0 swapped
.subckt quench_frontend ANODE HOLD0 OUT HOLD1 IBIAS VDDH VDDL VSS
XMdet det_d ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10
XMoutn OUT ls_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends quench_frontend
