* mirror_leak: the bound mirror with a known current drawn from each output to vss
.subckt mirror ref out1 out2 out4 vss
XMR ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO1 out1 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO2_1 out2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO2_2 out2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_1 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_2 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_3 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_4 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
Ix1 out1 vss {fx_i1}
Ix2 out2 vss {fx_i2}
Ix4 out4 vss {fx_i4}
.ends mirror
