* mirror_garbled: mirror cut off inside its third device, its .ends kept
.subckt mirror ref out1 out2 out4 vss
XMR ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO1 out1 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMO2_1 out2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=
.ends mirror
