* only NMOS, VDDH ties nothing but the n+ ring
.subckt nmos_only A Y VDDH VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=2
.ends
