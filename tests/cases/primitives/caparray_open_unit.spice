* caparray_open_unit: the unit of group 1 left off t1
.subckt caparray t1 t2 t4 t8 b
XC1_1 t1n b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2_1 t2 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2_2 t2 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4_1 t4 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4_2 t4 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4_3 t4 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC4_4 t4 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_1 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_2 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_3 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_4 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_5 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_6 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_7 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC8_8 t8 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends caparray
