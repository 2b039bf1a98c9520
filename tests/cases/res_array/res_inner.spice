* res_inner: one end on an inner net, which a resistor array refuses
.subckt res_inner a vss
XR1 a m rpoly w=0.69 l=20
.ends res_inner
