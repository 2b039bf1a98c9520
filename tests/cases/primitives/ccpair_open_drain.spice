* ccpair_open_drain: both drains of the pair left off their ports
.subckt ccpair da db ga gb s vss
XMA dan ga s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
XMB dbn gb s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
.ends ccpair
