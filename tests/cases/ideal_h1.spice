* ideal_h1: a behavioural H1 for testing the benches
* Every Gm and damping is k V(vc), so fc is 3.0 MHz x Vc / 0.2 V and Q is 1.5 at every Vc.
* Each node's common mode is held at vcm + fx_cm + fx_cmv Vc.
.subckt resonator_h1 inp inn outp outn vc vcm ibias vdd vss
.param c=2p gm1k={fx_k*2e-5/0.2} gm3k={fx_k*2e-5/0.2}
+ gm2k={fx_k*3.5543e-5/0.2} gm4k={-fx_k*3.5543e-5/0.2} gdk={fx_k*1.25664e-5/0.2}
* input resistors, whose noise is the input-referred noise
rip inp ip {fx_rin}
rin inn in {fx_rin}
bx xd 0 v = v(ip,in) - {fx_a3}*v(ip,in)^3
* node 1 and node 2, each side loaded by c
b1p 0 n1p i = 0.5*v(vc)*({gm1k}*v(xd) + {gm4k}*v(outp,outn) - {gdk}*v(n1p,n1n)) - 1e-4*((v(n1p)+v(n1n))/2 - v(vcm) - {fx_cm} - {fx_cmv}*v(vc))
b1n 0 n1n i = -0.5*v(vc)*({gm1k}*v(xd) + {gm4k}*v(outp,outn) - {gdk}*v(n1p,n1n)) - 1e-4*((v(n1p)+v(n1n))/2 - v(vcm) - {fx_cm} - {fx_cmv}*v(vc))
b2p 0 outp i = 0.5*v(vc)*({gm3k}*v(xd) + {gm2k}*v(n1p,n1n) - {gdk}*v(outp,outn)) - 1e-4*((v(outp)+v(outn))/2 - v(vcm) - {fx_cm} - {fx_cmv}*v(vc))
b2n 0 outn i = -0.5*v(vc)*({gm3k}*v(xd) + {gm2k}*v(n1p,n1n) - {gdk}*v(outp,outn)) - 1e-4*((v(outp)+v(outn))/2 - v(vcm) - {fx_cm} - {fx_cmv}*v(vc))
c1p n1p 0 {c}
c1n n1n 0 {c}
c2p outp 0 {c}
c2n outn 0 {c}
* supply current: fx_i0 + fx_slope Vc, and the reference through rb
bdd vdd vss i = {fx_i0} + {fx_slope}*v(vc)
rb ibias vss 10k
.ends resonator_h1
