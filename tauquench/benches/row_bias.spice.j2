* ROW REFERENCE
* One output of the 1x4 row's thick PMOS mirror feeds IBIAS. The master branch has a supply of its
* own, so that the static bench can count a quarter of it.
Vrowref ROWREF_SUPPLY 0 {{ row_supply }}
Vrowout ROWOUT_SUPPLY 0 {{ row_supply }}
Iref rowgate 0 {{ ibias }}
Xrowmaster rowgate rowgate ROWREF_SUPPLY ROWREF_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
Xrowout IBIAS rowgate ROWOUT_SUPPLY ROWOUT_SUPPLY {{ thick_pmos }} w={{ mirror_w }} l={{ mirror_l }} {{ fingers }}=1
