* gm_cell: triode-input transconductor with regulated cascodes (thesis, section 4.2.4.1, Fig. 4.9)
* Law: Gm = (i_outp - i_outn) / (v_inp - v_inn) = 2 un Cox (W/L) Vc, i_out the current driven into the output node.
* Bias: ibias takes a reference current of 1 uA flowing into the pin (sourced from outside, e.g. from vdd)
* into the nmos diode XM31; every bias of the cell is mirrored from it.
* vc and vcm reach gates only.
.subckt gm_cell inp inn outp outn vc vcm ibias vdd vss
* input devices in triode, drains held at vc; M1, M4 on inp and M2, M3 on inn
XM1  d1   inp   vss  vss  nmos w=1.5 l=4 nf=2
XM2  d2   inn   vss  vss  nmos w=1.5 l=4 nf=2
XM3  d3   inn   vss  vss  nmos w=1.5 l=4 nf=2
XM4  d4   inp   vss  vss  nmos w=1.5 l=4 nf=2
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
XM9  p1   a1    vdd  vdd  pmos w=5 l=2 nf=2
XM10 p2   a1    vdd  vdd  pmos w=5 l=2 nf=2
XM11 a1   vbpc  p1   vdd  pmos w=4 l=0.5 nf=2
XM12 outp vbpc  p2   vdd  pmos w=4 l=0.5 nf=2
XM13 p3   a2    vdd  vdd  pmos w=5 l=2 nf=2
XM14 p4   a2    vdd  vdd  pmos w=5 l=2 nf=2
XM15 a2   vbpc  p3   vdd  pmos w=4 l=0.5 nf=2
XM16 outn vbpc  p4   vdd  pmos w=4 l=0.5 nf=2
* fixed sinks on the mirror inputs: the mirrors carry this extra current to the outputs,
* where the CMFB sinks XM29, XM30 take it back
XM17 a1   ibias vss  vss  nmos w=1 l=4 nf=2
XM18 a2   ibias vss  vss  nmos w=1 l=4 nf=2
* CMFB, differential-difference: sense devices XM19 (gate outp) and XM21 (gate outn), references XM20, XM22 (gate vcm)
XM19 cs   outp  tcp  vss  nmos w=2 l=1 nf=2
XM20 cr   vcm   tcp  vss  nmos w=2 l=1 nf=2
XM21 cs   outn  tcn  vss  nmos w=2 l=1 nf=2
XM22 cr   vcm   tcn  vss  nmos w=2 l=1 nf=2
XM23 tcp  ibias vss  vss  nmos w=1 l=4 nf=2
XM24 tcn  ibias vss  vss  nmos w=1 l=4 nf=2
XM25 cs   cs    vdd  vdd  pmos w=2 l=2 nf=2
XM26 cr   cr    vdd  vdd  pmos w=2 l=2 nf=2
XM27 vcmfb cs   vdd  vdd  pmos w=2 l=2 nf=2
XM28 vcmfb vcmfb vss vss  nmos w=1 l=4 nf=2
XM29 outp vcmfb vss  vss  nmos w=1 l=4 nf=2
XM30 outn vcmfb vss  vss  nmos w=1 l=4 nf=2
* bias: reference diode, opamp bias vbp, PMOS cascode bias vbpc
XM31 ibias ibias vss vss  nmos w=2 l=4 nf=4
XM32 vbp  ibias vss  vss  nmos w=1 l=4 nf=2
XM33 vbp  vbp   vdd  vdd  pmos w=2 l=2 nf=2
XM34 vbpc ibias vss  vss  nmos w=1 l=4 nf=2
XM35 vbpc vbpc  vdd  vdd  pmos w=0.5 l=8 nf=1
.ends gm_cell
