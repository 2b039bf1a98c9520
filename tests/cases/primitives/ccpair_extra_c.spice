* ccpair_extra_c: the bound ccpair with a plain capacitor from each drain to vss
.subckt ccpair da db ga gb s vss
XMA da ga s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
XMB db gb s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
Cxa da vss {fx_cda}
Cxb db vss {fx_cdb}
.ends ccpair
