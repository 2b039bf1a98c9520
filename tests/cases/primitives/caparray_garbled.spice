* caparray_garbled: caparray cut off inside group 4, with no .ends
.subckt caparray t1 t2 t4 t8 b
XC1_1 t1 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2_1 t2 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2_2 t2 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4_1 t4 b sky130_fd_pr__cap_mim_
