* ccpair_garbled: ccpair cut off inside its second device, with no .ends
.subckt ccpair da db ga gb s vss
XMA da ga s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
XMB db gb s
