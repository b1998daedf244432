* extremes: the widest, narrowest and longest devices, copies, short core fingers drawn apart
.subckt extremes ANODE OUT HOLD0 VDDH VDDL VSS
XMwide det ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20
XMthin det HOLD0 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMlong ANODE VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1
XMbig det hold_end VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=3
XModd hold_end det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.6 nf=3
XMcopy hold_end det VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=2 m=2
XMcap VSS hold_end VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1
XMshort OUT det VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4
XMcorep OUT det VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMcorel OUT hold_end VDDL VDDL sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3
.ends
