* SPAD stand-in: ideal elements, for benches only
.subckt spad_standin CATHODE ANODE TRIG rs={{ rs | spice }} cj={{ cj | spice }} i_release={{ i_release | spice }} vbd={{ vbd | spice }}

* JUNCTION
cjunction CATHODE ANODE {cj}

* AVALANCHE PATH
vbreakdown CATHODE avl {vbd}
rseries avl sw {rs - {{ r_on | spice }}}
savalanche sw ANODE latch 0 spad_latch

* LATCH CONTROL
* The switch closes above 3 V and opens below 1 V. A photon adds 4 V to the control while the path
* has more than Rs*i_release of excess bias. The avalanche current itself holds the control at 3 V,
* inside the band, while it stays above i_release. With the switch open no current flows, so the
* control rests near 0 V, well outside the band: ngspice's switch was seen to close from inside
* its band without a photon when the control rested there. The photon term stays linear in V(TRIG),
* because a steep function of TRIG let a Newton iterate overshoot and open the switch in the middle
* of an avalanche.
blatch latch 0 v = 2 * v(TRIG) / {{ v_trigger | spice }} * (1 + tanh((v(avl, ANODE) / {rs} - {i_release}) / ({{ release_width | spice }} * {i_release}))) / 2 + 1.5 * (1 + tanh((i(vbreakdown) - {i_release}) / ({{ release_width | spice }} * {i_release})))
.model spad_latch sw vt=2 vh=1 ron={{ r_on | spice }} roff={{ r_off | spice }}

.ends spad_standin
