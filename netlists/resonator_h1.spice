* resonator_h1: Gm-C resonator H1
.subckt resonator_h1 inp inn outp outn vc vcm ibias vdd vss
* core 1 on node 1 (n1p, n1n): Gm1 from the input, Gm4 from node 2 (crossed), Gd1 from node 1 (crossed)
XCORE1 inp inn outn outp n1n n1p n1p n1n vc vcm ibias vdd vss gm_core1
* core 2 on node 2 (outp, outn): Gm3 from the input, Gm2 from node 1, Gd2 from node 2 (crossed)
XCORE2 inp inn n1p n1n outn outp outp outn vc vcm ibias vdd vss gm_core2
* R1 across node 1, R2 across node 2: poly strips in a ptap ring
XR1 n1p n1n vss res_r1
XR2 outp outn vss res_r2
* C at each node: two MIM halves, crossed so that each side sees one bottom plate
XC1 n1p n1n cap_c1
XC2 outp outn cap_c2
.ends resonator_h1
