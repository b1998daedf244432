* SPAD stand-in: ideal elements, for benches only
.subckt spad_standin CATHODE ANODE TRIG rs={{ rs | spice }} cj={{ cj | spice }} i_release={{ i_release | spice }} vbd={{ vbd | spice }}

* JUNCTION
cjunction CATHODE ANODE {cj}

* AVALANCHE PATH
vbreakdown CATHODE avl {vbd}
rseries avl sw {rs - {{ r_on | spice }}}
savalanche sw ANODE latch 0 spad_latch

* LATCH CONTROL
* The switch closes above 3 V and opens below 1 V. A photon lifts the control above 3 V while the
* path can carry more than i_release, and the control drops below 1 V when the avalanche current
* falls below i_release. With TRIG at 0 V the control never exceeds 2 V, so the switch cannot
* close by itself. The control stays linear in V(TRIG) because a steep function of TRIG lets a
* Newton iterate overshoot below 1 V and open the switch in the middle of an avalanche.
blatch latch 0 v = (1 + v(TRIG) / {{ (2 * v_trigger) | spice }}) * (1 + tanh((v(avl, ANODE) / {rs} - {i_release}) / ({{ release_width | spice }} * {i_release})))
.model spad_latch sw vt=2 vh=1 ron={{ r_on | spice }} roff={{ r_off | spice }}

.ends spad_standin
