* gm_cell: triode-input transconductor with regulated cascodes (thesis, section 4.2.4.1, Fig. 4.9)
* Law: Gm = (i_outp - i_outn) / (v_inp - v_inn) = 2 un Cox (W/L) Vc, i_out the current driven into the output node.
* Bias: ibias takes a reference current of 1 uA flowing into the pin (sourced from outside, e.g. a PMOS
* mirror output or a source from vdd) into the nmos diode XM31; every bias of the cell is mirrored from it:
* nmos unit w=0.5 l=8 = 0.5 uA (XM23, XM24, XM32, XM34), w=0.5 l=16 = about 0.25 uA (XM17, XM18).
* vc and vcm reach gates only. Output common mode: vcm, designed for 0.9 V.
* Current at tt, 27 C, 1.8 V, Vc 0.2 V, vcm 0.9 V: about 29 uA including the 1 uA reference.
.subckt gm_cell inp inn outp outn vc vcm ibias vdd vss
* input devices in triode, drains held at vc; M1, M4 on inp and M2, M3 on inn
XM1  d1   inp   vss  vss  nmos w=0.74 l=2 nf=1
XM2  d2   inn   vss  vss  nmos w=0.74 l=2 nf=1
XM3  d3   inn   vss  vss  nmos w=0.74 l=2 nf=1
XM4  d4   inp   vss  vss  nmos w=0.74 l=2 nf=1
* regulated cascodes: XA1..XA4 compare each triode drain with vc and drive M5..M8
XM5  a1   g5    d1   vss  nmos w=4 l=0.5 nf=2
XM6  a2   g6    d2   vss  nmos w=4 l=0.5 nf=2
XM7  outp g7    d3   vss  nmos w=4 l=0.5 nf=2
XM8  outn g8    d4   vss  nmos w=4 l=0.5 nf=2
XA1  vc   d1    g5   vbp  vdd  vss  opamp
XA2  vc   d2    g6   vbp  vdd  vss  opamp
XA3  vc   d3    g7   vbp  vdd  vss  opamp
XA4  vc   d4    g8   vbp  vdd  vss  opamp
* cascoded PMOS mirrors (low-voltage cascode): branch M1 (inp) to outp, branch M2 (inn) to outn;
* the outputs take the mirrored current minus the direct branches M3 (inn) and M4 (inp): i_CM cancels
XM9  p1   a1    vdd  vdd  pmos w=1.5 l=1 nf=2
XM10 p2   a1    vdd  vdd  pmos w=1.5 l=1 nf=2
XM11 a1   vbpc  p1   vdd  pmos w=4 l=0.5 nf=2
XM12 outp vbpc  p2   vdd  pmos w=4 l=0.5 nf=2
XM13 p3   a2    vdd  vdd  pmos w=1.5 l=1 nf=2
XM14 p4   a2    vdd  vdd  pmos w=1.5 l=1 nf=2
XM15 a2   vbpc  p3   vdd  pmos w=4 l=0.5 nf=2
XM16 outn vbpc  p4   vdd  pmos w=4 l=0.5 nf=2
* fixed sinks (about 0.25 uA) on the mirror inputs: the mirrors carry this extra current to the outputs,
* where the CMFB sinks XM29, XM30 take it back (their current is what the CMFB adjusts)
XM17 a1   ibias vss  vss  nmos w=0.5 l=16 nf=1
XM18 a2   ibias vss  vss  nmos w=0.5 l=16 nf=1
* CMFB, differential-difference: sense devices XM19 (gate outp) and XM21 (gate outn), references XM20, XM22
* (gate vcm), tails XM23, XM24; the sense current (XM25 diode) is mirrored by XM27 into the diode XM28 (vcmfb),
* which drives the output sinks XM29, XM30: output CM up -> more sense current -> more sink -> CM down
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
