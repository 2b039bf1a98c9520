* res_wide: a width that the kit has no poly resistor for
.subckt res_wide a b vss
XR1 a b rpoly w=0.7 l=20
.ends res_wide
