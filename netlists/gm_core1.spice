* gm_core1: merged triode-input Gm core
.subckt gm_core1 gm1p gm1n gm4p gm4n gd1p gd1n outp outn vc vcm ibias vdd vss
* group GM1: i_outp - i_outn = GM1 (v_gm1p - v_gm1n)
XM1_GM1 d1  gm1p  vss vss nmos w={w_gm1} l={l_gm1} nf={nf_gm1}
XM2_GM1 d2  gm1n  vss vss nmos w={w_gm1} l={l_gm1} nf={nf_gm1}
XM3_GM1 d3  gm1n  vss vss nmos w={w_gm1} l={l_gm1} nf={nf_gm1}
XM4_GM1 d4  gm1p  vss vss nmos w={w_gm1} l={l_gm1} nf={nf_gm1}
* group GM4: i_outp - i_outn = GM4 (v_gm4p - v_gm4n)
XM1_GM4 d1  gm4p  vss vss nmos w={w_gm4} l={l_gm4} nf={nf_gm4}
XM2_GM4 d2  gm4n  vss vss nmos w={w_gm4} l={l_gm4} nf={nf_gm4}
XM3_GM4 d3  gm4n  vss vss nmos w={w_gm4} l={l_gm4} nf={nf_gm4}
XM4_GM4 d4  gm4p  vss vss nmos w={w_gm4} l={l_gm4} nf={nf_gm4}
* group GD1: i_outp - i_outn = GD1 (v_gd1p - v_gd1n)
XM1_GD1 d1  gd1p  vss vss nmos w={w_gd1} l={l_gd1} nf={nf_gd1}
XM2_GD1 d2  gd1n  vss vss nmos w={w_gd1} l={l_gd1} nf={nf_gd1}
XM3_GD1 d3  gd1n  vss vss nmos w={w_gd1} l={l_gd1} nf={nf_gd1}
XM4_GD1 d4  gd1p  vss vss nmos w={w_gd1} l={l_gd1} nf={nf_gd1}
* cascodes on one gate line, set by the replica loop below
XM5  a1   gc   d1   vss  nmos w={w_casc1} l=0.5 nf={nf_casc1}
XM6  a2   gc   d2   vss  nmos w={w_casc1} l=0.5 nf={nf_casc1}
XM7  outp gc   d3   vss  nmos w={w_casc1} l=0.5 nf={nf_casc1}
XM8  outn gc   d4   vss  nmos w={w_casc1} l=0.5 nf={nf_casc1}
* replica loop: a triode copy of one drain's groups with its gate at vcm and one cascode finger,
* at the signal path's current density; XA1 holds the replica drain dr at vc. The replica's load
* is an nmos follower from vdd: a PMOS diode left the replica cascode no vds above Vc = 0.25 V at
* 1.62 V and -40 C, and the booster then lifted d3 and d4 by 0.5 V.
XMR1 dr   vcm  vss  vss  nmos w={w_rep1} l={l_rep1} nf=1
XMR2 ar   gb   dr   vss  nmos w={w_rcasc1} l=0.5 nf=1
XMR3 vdd  vdd  ar   vss  nmos w=1 l=1 nf=1
XA1  vc   dr   gb   t1   vbp  vdd  vss  booster
XMT1 t1   vbp  vdd  vdd  pmos w={w_btail1} l=2 nf={nf_btail1}
* gate line low-pass: the booster's noise reaches the signal cascodes filtered, as common mode
XRG  gb   gc   rpoly w=0.69 l={l_rg1}
XCG  gc   vss  mim w={w_cg1} l={w_cg1}
* simple PMOS mirrors, low-threshold: d1 to outp, d2 to outn. A standard PMOS diode needs
* 1.35 V at -40 C and 1.62 V, which left the cascodes no room above vc_max.
XM9  a1   a1   vdd  vdd  pmos_lvt w={w_mir1} l={l_mir1} nf={nf_mir1}
XM10 outp a1   vdd  vdd  pmos_lvt w={w_mir1} l={l_mir1} nf={nf_mir1}
XM13 a2   a2   vdd  vdd  pmos_lvt w={w_mir1} l={l_mir1} nf={nf_mir1}
XM14 outn a2   vdd  vdd  pmos_lvt w={w_mir1} l={l_mir1} nf={nf_mir1}
* fixed sinks on the mirror inputs; the CMFB sinks take their copy back at the outputs
XM17 a1   ibias vss vss  nmos w={w_fix1} l={l_bias1} nf={nf_fix1}
XM18 a2   ibias vss vss  nmos w={w_fix1} l={l_bias1} nf={nf_fix1}
* differential-difference CMFB
XM19 cs   outp  tcp  vss  nmos w=4 l=1 nf=2
XM20 cr   vcm   tcp  vss  nmos w=4 l=1 nf=2
XM21 cs   outn  tcn  vss  nmos w=4 l=1 nf=2
XM22 cr   vcm   tcn  vss  nmos w=4 l=1 nf=2
XM23 tcp  ibias vss  vss  nmos w=0.5 l={l_bias1} nf=1
XM24 tcn  ibias vss  vss  nmos w=0.5 l={l_bias1} nf=1
XM25 cs   cs    vdd  vdd  pmos w=2 l=2 nf=2
XM26 cr   cr    vdd  vdd  pmos w=2 l=2 nf=2
XM27 vcmfb cs   vdd  vdd  pmos w=2 l=2 nf=2
XM28 vcmfb vcmfb vss vss  nmos w=0.5 l={l_cmfb1} nf=1
XM29 outp vcmfb vss  vss  nmos w={w_fix1} l={l_cmfb1} nf={nf_fix1}
XM30 outn vcmfb vss  vss  nmos w={w_fix1} l={l_cmfb1} nf={nf_fix1}
* Miller caps of the CMFB loop: without them the output common mode oscillates near 2.5 MHz
XCC1 outp vcmfb mim w=10 l=10
XCC2 outn vcmfb mim w=10 l=10
* bias: reference diode and the boosters' vbp
XM31 ibias ibias vss vss  nmos w=1 l={l_bias1} nf=2
XM32 vbp  ibias vss  vss  nmos w=0.5 l={l_bias1} nf=1
XM33 vbp  vbp   vdd  vdd  pmos w=2 l=2 nf=2
.ends gm_core1
