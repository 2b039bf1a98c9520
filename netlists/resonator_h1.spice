* resonator_h1: Gm-C resonator H1
.subckt resonator_h1 inp inn outp outn vc vcm ibias vdd vss
* core 1 on node 1 (n1p, n1n): Gm1 from the input, Gm4 from node 2 (crossed), Gd1 from node 1 (crossed)
XCORE1 inp inn outn outp n1n n1p n1p n1n vc vcm ibias vdd vss gm_core1
* core 2 on node 2 (outp, outn): Gm3 from the input, Gm2 from node 1, Gd2 from node 2 (crossed)
XCORE2 inp inn n1p n1n outn outp outp outn vc vcm ibias vdd vss gm_core2
* R1 across node 1, R2 across node 2
XR1 n1p n1n rpoly w={w_r1} l={l_r1}
XR2 outp outn rpoly w={w_r2} l={l_r2}
* C at each node: two MIM halves, crossed so that each side sees one bottom plate
XC1A n1p  n1n  mim w={w_c1} l={w_c1}
XC1B n1n  n1p  mim w={w_c1} l={w_c1}
XC2A outp outn mim w={w_c2} l={w_c2}
XC2B outn outp mim w={w_c2} l={w_c2}
.ends resonator_h1
