* the same pins over continuation lines, after another cell and with parameters
.subckt inverter A Y VDD VSS
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.SUBCKT quench_frontend ANODE OUT
* hold setting
+ HOLD0 HOLD1   $ static
+ IBIAS VDDH VDDL VSS params: hold = 1 vex=2.0
XMdet det_d ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10
XMoutn OUT ls_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends
