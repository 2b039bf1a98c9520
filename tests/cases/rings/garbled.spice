* gm_cell with an unfinished subckt
.subckt gm_cell inp inn outp outn vc vcm ibias vdd vss
XM1 d1 inp vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=2 nf=1
