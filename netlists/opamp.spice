* opamp: two-stage Miller opamp of the Gm cell's regulated cascodes (thesis, section 4.2.4.1, Fig. 4.11)
* First stage: PMOS input pair (inputs sit near Vc = 0.05..0.35 V), nmos mirror load.
* Second stage: nmos common source with a PMOS current-source load.
* Compensation: Miller capacitor XC1 with a lead-compensation (nulling) nmos XM8 in series, gate at vdd.
* Polarity: out rises when inp rises (first-stage output x is the drain of the inp device).
* Bias: vbp, the gate of a PMOS diode that the gm_cell feeds (0.5 uA a unit PMOS of w=2 l=2 nf=2).
* Current: tail 3 units, second stage 1 unit.
.subckt opamp inp inn out vbp vdd vss
XM1  x    inp  tail vdd  pmos w=8 l=1 nf=4
XM2  y    inn  tail vdd  pmos w=8 l=1 nf=4
XM3  y    y    vss  vss  nmos w=1 l=4 nf=2
XM4  x    y    vss  vss  nmos w=1 l=4 nf=2
XM5  tail vbp  vdd  vdd  pmos w=6 l=2 nf=6
XM6  out  x    vss  vss  nmos w=4 l=1 nf=2
XM7  out  vbp  vdd  vdd  pmos w=2 l=2 nf=2
XM8  z    vdd  x    vss  nmos w=0.5 l=8 nf=1
XC1  z    out  mim  w=8 l=8
.ends opamp
