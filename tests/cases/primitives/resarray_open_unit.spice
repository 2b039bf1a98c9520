* resarray_open_unit: the strip of R1 left off b1
.subckt resarray a1 b1 a2 b2 a4 b4 vss
XR1_1 a1 b1n vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_1 a2 m2_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_2 m2_1 b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_1 a4 m4_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_2 m4_1 m4_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_3 m4_2 m4_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_4 m4_3 b4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
.ends resarray
