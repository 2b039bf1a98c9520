* gm_cell: triode-input transconductor
.subckt gm_cell inp inn outp outn vc vcm ibias vdd vss
* triode input devices
XM1  d1   inp   vss  vss  nmos w=0.74 l=2 nf=1
XM2  d2   inn   vss  vss  nmos w=0.74 l=2 nf=1
XM3  d3   inn   vss  vss  nmos w=0.74 l=2 nf=1
XM4  d4   inp   vss  vss  nmos w=0.74 l=2 nf=1
* regulated cascodes
XM5  a1   g5    d1   vss  nmos w=4 l=0.5 nf=2
XM6  a2   g6    d2   vss  nmos w=4 l=0.5 nf=2
XM7  outp g7    d3   vss  nmos w=4 l=0.5 nf=2
XM8  outn g8    d4   vss  nmos w=4 l=0.5 nf=2
XA1  vc   d1    g5   vbp  vdd  vss  opamp
XA2  vc   d2    g6   vbp  vdd  vss  opamp
XA3  vc   d3    g7   vbp  vdd  vss  opamp
XA4  vc   d4    g8   vbp  vdd  vss  opamp
* low-voltage cascode PMOS mirrors
XM9  p1   a1    vdd  vdd  pmos w=1.5 l=1 nf=2
XM10 p2   a1    vdd  vdd  pmos w=1.5 l=1 nf=2
XM11 a1   vbpc  p1   vdd  pmos w=4 l=0.5 nf=2
XM12 outp vbpc  p2   vdd  pmos w=4 l=0.5 nf=2
XM13 p3   a2    vdd  vdd  pmos w=1.5 l=1 nf=2
XM14 p4   a2    vdd  vdd  pmos w=1.5 l=1 nf=2
XM15 a2   vbpc  p3   vdd  pmos w=4 l=0.5 nf=2
XM16 outn vbpc  p4   vdd  pmos w=4 l=0.5 nf=2
* fixed sinks on the mirror inputs
XM17 a1   ibias vss  vss  nmos w=0.5 l=16 nf=1
XM18 a2   ibias vss  vss  nmos w=0.5 l=16 nf=1
* differential-difference CMFB
XM19 cs   outp  tcp  vss  nmos w=4 l=1 nf=2
XM20 cr   vcm   tcp  vss  nmos w=4 l=1 nf=2
XM21 cs   outn  tcn  vss  nmos w=4 l=1 nf=2
XM22 cr   vcm   tcn  vss  nmos w=4 l=1 nf=2
XM23 tcp  ibias vss  vss  nmos w=0.5 l=8 nf=1
XM24 tcn  ibias vss  vss  nmos w=0.5 l=8 nf=1
XM25 cs   cs    vdd  vdd  pmos w=2 l=2 nf=2
XM26 cr   cr    vdd  vdd  pmos w=2 l=2 nf=2
XM27 vcmfb cs   vdd  vdd  pmos w=2 l=2 nf=2
XM28 vcmfb vcmfb vss vss  nmos w=0.5 l=8 nf=1
XM29 outp vcmfb vss  vss  nmos w=0.5 l=16 nf=1
XM30 outn vcmfb vss  vss  nmos w=0.5 l=16 nf=1
* bias: reference diode, opamp bias vbp, PMOS cascode bias vbpc
XM31 ibias ibias vss vss  nmos w=1 l=8 nf=2
XM32 vbp  ibias vss  vss  nmos w=0.5 l=8 nf=1
XM33 vbp  vbp   vdd  vdd  pmos w=2 l=2 nf=2
XM34 vbpc ibias vss  vss  nmos w=0.5 l=8 nf=1
XM35 vbpc vbpc  vdd  vdd  pmos w=0.42 l=9 nf=1
.ends gm_cell
