* res_r2: R2 of H1, floating across node 2
.subckt res_r2 a b vss
XR2 a b rpoly w={w_r2} l={l_r2}
.ends res_r2
