* resarray_r2_3strips: the bound resarray with three strips in R2 in place of two
.subckt resarray a1 b1 a2 b2 a4 b4 vss
XR1_1 a1 b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_1 a2 m2_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_2 m2_1 m2_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_3 m2_2 b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_1 a4 m4_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_2 m4_1 m4_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_3 m4_2 m4_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_4 m4_3 b4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
.ends resarray
