* ROW REFERENCE
* One output of the 1x4 row's wide-swing cascoded thick PMOS mirror feeds IBIAS. The plain mirror
* gave 0.307 uA at ff_hot, because its output sees another drain voltage than its master. The
* cascodes, each in its own well, hold both main devices at the same drain voltage, a few hundred
* mV below the supply, and their gate comes from a narrow diode on a second reference current, so
* the output stays in saturation up to about 2.5 V on IBIAS at VDDH = 3.0 V. The master branch and
* the cascode bias have a supply of their own, so that the static bench can count a quarter of it.
* The mirror's gate lines are decoupled to their supply, as a row line is.
Crowgate rowgate ROWREF_SUPPLY 1p
Crowcasc rowcasc ROWREF_SUPPLY 1p
{% if row_supply is defined -%}
* The start-up ramps drive the row's supply, and the two reference currents grow with it and reach
* their value with it, as from a reference on that supply, so that the ramps keep the pixel biased.
Vrowref ROWREF_SUPPLY 0 {{ row_supply }}
Vrowout ROWOUT_SUPPLY 0 {{ row_supply }}
Grefgate rowgate 0 ROWREF_SUPPLY 0 {{ '{' }}{{ ibias }}/vddh{{ '}' }}
Grefcasc rowcasc 0 ROWREF_SUPPLY 0 {{ '{' }}{{ ibias }}/vddh{{ '}' }}
{% else -%}
* The row's reference is up before the pixel's supplies ramp, so the mirror starts from its operating
* point; a mirror ramped with the pixel stopped ngspice with a time-step error at rowgate on SG13G2.
Vrowref ROWREF_SUPPLY 0 {vddh}
Vrowout ROWOUT_SUPPLY 0 {vddh}
Iref rowgate 0 {{ ibias }}
Irefcasc rowcasc 0 {{ ibias }}
{% endif -%}
Xrowbias rowcasc rowcasc ROWREF_SUPPLY ROWREF_SUPPLY {{ thick_pmos }} w={{ bias_w }} l={{ bias_l }} {{ fingers }}=1
Xrowmaster rowmaster rowgate ROWREF_SUPPLY ROWREF_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowmastercasc rowgate rowcasc rowmaster rowmaster {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowout rowmid rowgate ROWOUT_SUPPLY ROWOUT_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowoutcasc IBIAS rowcasc rowmid rowmid {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
