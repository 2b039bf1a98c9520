* mirror_no_diode: the reference diode left out, so ref carries only gates
.subckt mirror ref out1 out2 out4 vss
XMO1 out1 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO2_1 out2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO2_2 out2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_1 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_2 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_3 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO4_4 out4 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends mirror
