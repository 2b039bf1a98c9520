* gm_core2: merged triode-input Gm core
.subckt gm_core2 gm3p gm3n gm2p gm2n gd2p gd2n outp outn vc vcm ibias vdd vss
* group GM3: i_outp - i_outn = GM3 (v_gm3p - v_gm3n)
XM1_GM3 d1  gm3p  vss vss nmos w={w_gm3} l={l_gm3} nf={nf_gm3}
XM2_GM3 d2  gm3n  vss vss nmos w={w_gm3} l={l_gm3} nf={nf_gm3}
XM3_GM3 d3  gm3n  vss vss nmos w={w_gm3} l={l_gm3} nf={nf_gm3}
XM4_GM3 d4  gm3p  vss vss nmos w={w_gm3} l={l_gm3} nf={nf_gm3}
* group GM2: i_outp - i_outn = GM2 (v_gm2p - v_gm2n)
XM1_GM2 d1  gm2p  vss vss nmos w={w_gm2} l={l_gm2} nf={nf_gm2}
XM2_GM2 d2  gm2n  vss vss nmos w={w_gm2} l={l_gm2} nf={nf_gm2}
XM3_GM2 d3  gm2n  vss vss nmos w={w_gm2} l={l_gm2} nf={nf_gm2}
XM4_GM2 d4  gm2p  vss vss nmos w={w_gm2} l={l_gm2} nf={nf_gm2}
* group GD2: i_outp - i_outn = GD2 (v_gd2p - v_gd2n)
XM1_GD2 d1  gd2p  vss vss nmos w={w_gd2} l={l_gd2} nf={nf_gd2}
XM2_GD2 d2  gd2n  vss vss nmos w={w_gd2} l={l_gd2} nf={nf_gd2}
XM3_GD2 d3  gd2n  vss vss nmos w={w_gd2} l={l_gd2} nf={nf_gd2}
XM4_GD2 d4  gd2p  vss vss nmos w={w_gd2} l={l_gd2} nf={nf_gd2}
* cascodes on one gate line, set by the replica loop below
XM5  a1   gc   d1   vss  nmos w={w_casc2} l=0.5 nf={nf_casc2}
XM6  a2   gc   d2   vss  nmos w={w_casc2} l=0.5 nf={nf_casc2}
XM7  outp gc   d3   vss  nmos w={w_casc2} l=0.5 nf={nf_casc2}
XM8  outn gc   d4   vss  nmos w={w_casc2} l=0.5 nf={nf_casc2}
* replica loop: a triode copy of one drain's groups with its gate at vcm and one cascode finger,
* at the signal path's current density; XA1 holds the replica drain dr at vc. The replica's load
* is an nmos follower from vdd: a PMOS diode left the replica cascode no vds above Vc = 0.25 V at
* 1.62 V and -40 C, and the booster then lifted d3 and d4 by 0.5 V.
XMR1 dr   vcm  vss  vss  nmos w={w_rep2} l={l_rep2} nf=1
XMR2 ar   gb   dr   vss  nmos w={w_rcasc2} l=0.5 nf=1
XMR3 vdd  vdd  ar   vss  nmos w=1 l=1 nf=1
XA1  vc   dr   gb   t1   vbp  vdd  vss  booster
XMT1 t1   vbp  vdd  vdd  pmos w={w_btail2} l=2 nf={nf_btail2}
* gate line low-pass: the booster's noise reaches the signal cascodes filtered, as common mode
XRG  gb   gc   rpoly w=0.69 l={l_rg2}
XCG  gc   vss  mim w={w_cg2} l={w_cg2}
* simple PMOS mirrors, low-threshold: d1 to outp, d2 to outn. A standard PMOS diode needs
* 1.35 V at -40 C and 1.62 V, which left the cascodes no room above vc_max.
XM9  a1   a1   vdd  vdd  pmos_lvt w={w_mir2} l={l_mir2} nf={nf_mir2}
XM10 outp a1   vdd  vdd  pmos_lvt w={w_mir2} l={l_mir2} nf={nf_mir2}
XM13 a2   a2   vdd  vdd  pmos_lvt w={w_mir2} l={l_mir2} nf={nf_mir2}
XM14 outn a2   vdd  vdd  pmos_lvt w={w_mir2} l={l_mir2} nf={nf_mir2}
* fixed sinks on the mirror inputs; the CMFB sinks take their copy back at the outputs
XM17 a1   ibias vss vss  nmos w={w_fix2} l={l_bias2} nf={nf_fix2}
XM18 a2   ibias vss vss  nmos w={w_fix2} l={l_bias2} nf={nf_fix2}
* differential-difference CMFB
XM19 cs   outp  tcp  vss  nmos w=4 l=1 nf=2
XM20 cr   vcm   tcp  vss  nmos w=4 l=1 nf=2
XM21 cs   outn  tcn  vss  nmos w=4 l=1 nf=2
XM22 cr   vcm   tcn  vss  nmos w=4 l=1 nf=2
XM23 tcp  ibias vss  vss  nmos w=0.5 l={l_bias2} nf=1
XM24 tcn  ibias vss  vss  nmos w=0.5 l={l_bias2} nf=1
XM25 cs   cs    vdd  vdd  pmos w=2 l=2 nf=2
XM26 cr   cr    vdd  vdd  pmos w=2 l=2 nf=2
XM27 vcmfb cs   vdd  vdd  pmos w=2 l=2 nf=2
XM28 vcmfb vcmfb vss vss  nmos w=0.5 l={l_cmfb2} nf=1
XM29 outp vcmfb vss  vss  nmos w={w_fix2} l={l_cmfb2} nf={nf_fix2}
XM30 outn vcmfb vss  vss  nmos w={w_fix2} l={l_cmfb2} nf={nf_fix2}
* Miller caps of the CMFB loop: without them the output common mode oscillates near 2.5 MHz
XCC1 outp vcmfb mim w=10 l=10
XCC2 outn vcmfb mim w=10 l=10
* bias: reference diode and the boosters' vbp
XM31 ibias ibias vss vss  nmos w=1 l={l_bias2} nf=2
XM32 vbp  ibias vss  vss  nmos w=0.5 l={l_bias2} nf=1
XM33 vbp  vbp   vdd  vdd  pmos w=2 l=2 nf=2
.ends gm_core2
