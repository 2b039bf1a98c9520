* resarray_garbled: resarray cut off inside R2, its .ends kept
.subckt resarray a1 b1 a2 b2 a4 b4 vss
XR1_1 a1 b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_1 a2 m2_1 vss sky130_fd_pr__res_xh
.ends resarray
