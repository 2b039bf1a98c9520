* res_two: two resistors, which a resistor array refuses
.subckt res_two a b vss
XR1 a m rpoly w=0.69 l=20
XR2 m b rpoly w=0.69 l=20
.ends res_two
