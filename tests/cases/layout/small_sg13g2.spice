* small_sg13g2: thick NMOS pair on a thick tail, two-finger thick PMOS load, core inverter
.subckt small_sg13g2 INP INN BIAS OUT VDDH VDDL VSS
XMn1 mid INP tail VSS sg13_hv_nmos w=2u l=0.6u ng=2
XMn2 other INN tail VSS sg13_hv_nmos w=2u l=0.6u ng=2
XMtail tail BIAS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMp1 mid other VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=2
XMp2 other other VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=2
XMn3 OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp3 OUT mid VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
.ends
