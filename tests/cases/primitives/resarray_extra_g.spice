* resarray_extra_g: the bound resarray with a plain conductance across each resistor
.subckt resarray a1 b1 a2 b2 a4 b4 vss
XR1_1 a1 b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_1 a2 m2_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR2_2 m2_1 b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_1 a4 m4_1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_2 m4_1 m4_2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_3 m4_2 m4_3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
XR4_4 m4_3 b4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
Gx1 a1 b1 a1 b1 {fx_g1}
Gx2 a2 b2 a2 b2 {fx_g2}
Gx4 a4 b4 a4 b4 {fx_g4}
.ends resarray
