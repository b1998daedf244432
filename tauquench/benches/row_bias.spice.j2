* ROW REFERENCE
* One output of the 1x4 row's wide-swing cascoded thick PMOS mirror feeds IBIAS. The plain mirror
* gave 0.307 uA at ff_hot, because its output sees another drain voltage than its master. The
* cascodes, each in its own well, hold both main devices at the same drain voltage, a few hundred
* mV below the supply, and their gate comes from a narrow diode on a second reference current, so
* the output stays in saturation up to about 2.5 V on IBIAS at VDDH = 3.0 V. The master branch and
* the cascode bias have a supply of their own, so that the static bench can count a quarter of it.
Vrowref ROWREF_SUPPLY 0 {{ row_supply }}
Vrowout ROWOUT_SUPPLY 0 {{ row_supply }}
Iref rowgate 0 {{ ibias }}
Irefcasc rowcasc 0 {{ ibias }}
Xrowbias rowcasc rowcasc ROWREF_SUPPLY ROWREF_SUPPLY {{ thick_pmos }} w={{ bias_w }} l={{ bias_l }} {{ fingers }}=1
Xrowmaster rowmaster rowgate ROWREF_SUPPLY ROWREF_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowmastercasc rowgate rowcasc rowmaster rowmaster {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowout rowmid rowgate ROWOUT_SUPPLY ROWOUT_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowoutcasc IBIAS rowcasc rowmid rowmid {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
