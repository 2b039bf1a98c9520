* res_short: a resistor a hair under the kit's shortest body
.subckt res_short a b vss
XR1 a b rpoly w=0.69 l=0.495
.ends res_short
