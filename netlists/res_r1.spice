* res_r1: R1 of H1, floating across node 1
.subckt res_r1 a b vss
XR1 a b rpoly w={w_r1} l={l_r1}
.ends res_r1
