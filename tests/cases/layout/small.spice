* small: thick inverter, four-finger thick NMOS, thick PMOS, MOS capacitor, core inverter
.subckt small IN OUT HOLD VDDH VDDL VSS
XMn1 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMp1 mid IN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2
XMn2 hold_end mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=4
XMp2 hold_end HOLD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1
XMcap VSS hold_end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XMn3 OUT hold_end VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMp3 OUT hold_end VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
.ends
