* large: 52 thick and 6 core devices with random sizes, for the layout generator
.subckt large ANODE OUT HOLD0 HOLD1 VDDH VDDL VSS
XM0 rch_b cb1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.51 l=10 nf=7
XM1 tmr_b cb2 det VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.66 l=2 nf=1
XM2 rch ANODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.93 l=2 nf=1
XM3 rch sh_b hold0_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.44 l=10 nf=2
XM4 set_x hold_end det_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.48 l=0.5 nf=8
XM5 VSS det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XM6 qb det set_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 nf=1
XM7 sh_b set_b en_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.01 l=2 nf=1
XM8 cb4 det_g set_b VDDH sky130_fd_pr__pfet_g5v0d10v5 w=11.65 l=4 nf=5
XM9 det_d hit det_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.73 l=0.6 nf=1
XM10 tmr_b set_x hit VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.96 l=0.6 nf=1
XM11 HOLD0 tmr_b ANODE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.64 l=2 nf=1
XM12 cb2 hold0_b det_d VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.09 l=0.5 nf=1
XM13 tmr qb_y en_x VDDH sky130_fd_pr__pfet_g5v0d10v5 w=56.78 l=0.5 nf=17
XM14 qb_y set_x HOLD0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.4 l=0.5 nf=8
XM15 hit det_h HOLD0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.51 l=1 nf=3
XM16 rch_b det hold_end VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.76 l=4 nf=1
XM17 cb1 hit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16.56 l=0.5 nf=8
XM18 VSS rch_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1
XM19 det hit qb VSS sky130_fd_pr__nfet_g5v0d10v5 w=16.3 l=0.6 nf=5
XM20 hold_end hold1_b ANODE VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.6 nf=1
XM21 det_d en_x set_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=15.66 l=1 nf=3
XM22 det_d set_b hold_end VSS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=10 nf=5
XM23 tmr qb_y cb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.84 l=0.5 nf=2
XM24 det_g det_d HOLD0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.5 nf=1
XM25 det_h qb qb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.51 l=0.5 nf=1
XM26 HOLD0 qb sh_b VDDH sky130_fd_pr__pfet_g5v0d10v5 w=5.27 l=0.5 nf=1
XM27 hold_end hold_end cb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.65 l=10 nf=1
XM28 det_h det_g sh_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.4 l=2 nf=2
XM29 det_h qb_x qb VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15.32 l=0.6 nf=4
XM30 set_b cb4 det_h VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=4 nf=1
XM31 cb2 tmr cb2 cb2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
XM32 cb4 cb1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.17 l=10 nf=1
XM33 hold1_b qb_y qb_y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.45 l=0.5 nf=1
XM34 cb4 det_d set_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=11.4 l=2 nf=2
XM35 hold0_b sh_b qb_x VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.65 l=0.5 nf=1
XM36 sh_a det_d cb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.08 l=0.6 nf=7
XM37 ANODE hold1_b ANODE ANODE sky130_fd_pr__pfet_g5v0d10v5 w=1.13 l=0.6 nf=1
XM38 qb qb_y tmr VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 nf=1
XM39 cb2 hold_end qmid VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7.3 l=4 nf=5
XM40 hold0_b hold1_b HOLD0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.82 l=0.6 nf=1
XM41 det_d HOLD1 sw4_x VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.6 nf=1
XM42 det ANODE hold1_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.68 l=1 nf=1
XM43 set_b rch_b rch VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.66 l=0.5 nf=1
XM44 VSS HOLD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XM45 sh_b det_h det_d VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.59 l=2 nf=1
XM46 rch hit sh_b VDDH sky130_fd_pr__pfet_g5v0d10v5 w=14.28 l=2 nf=2
XM47 set_x hold_end en VSS sky130_fd_pr__nfet_g5v0d10v5 w=11.6 l=0.5 nf=5
XM48 hit sh_b hold0_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 nf=1
XM49 cb2 qmid det VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.59 l=0.5 nf=1
XM50 qb_y HOLD1 det_h VDDH sky130_fd_pr__pfet_g5v0d10v5 w=63.24 l=0.5 nf=12
XM51 rch HOLD1 qmid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.92 l=0.5 nf=1
XMc0 sh_b OUT VSS VSS sky130_fd_pr__nfet_01v8 w=4.19 l=0.15 nf=1
XMc1 OUT sh_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.45 l=0.3 nf=1
XMc2 sh_a sh_a VSS VSS sky130_fd_pr__nfet_01v8 w=14.08 l=0.15 nf=2
XMc3 OUT det_h VDDL VDDL sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 nf=1
XMc4 sh_a sh_a VSS VSS sky130_fd_pr__nfet_01v8 w=4.26 l=0.15 nf=3
XMc5 OUT sh_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.76 l=0.5 nf=2
.ends
