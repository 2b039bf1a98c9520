* opamp: two-stage Miller opamp of the Gm cell's regulated cascodes (thesis, section 4.2.4.1, Fig. 4.11)
* First stage: PMOS input pair (inputs sit near Vc = 0.05..0.35 V), nmos mirror load.
* Second stage: nmos common source with a PMOS current-source load.
* Compensation: Miller capacitor XC1 (top plate on z, bottom plate on out) with a lead-compensation (nulling)
* nmos XM8 in series between x and z, gate at vdd.
* Polarity: out rises when inp rises (first-stage output x is the drain of the inp device).
* Bias: vbp, the gate of a PMOS diode that the gm_cell feeds (0.5 uA a unit PMOS of w=2 l=2 nf=2).
* Current: tail 3 units (1.5 uA), second stage 2 units (1 uA): 2.5 uA an opamp.
* Compensation sized for phase margin >= 50 deg of the regulated-cascode loop in gm_cell on the extracted
* layout at tt, ss 125 C 1.62 V and ff -40 C 1.98 V. The nulling nmos's on-resistance spreads about 4x over
* those corners, 1/gm of XM6 about 2x. At ff -40 C it falls to 1/gm6 and its zero leaves: the second stage
* runs 1 uA so 1/gm6 sits below it and the second pole sits higher. At ss 125 C the zero falls below the
* crossover and the loop gain flattens above it near -3 dB: l=5 is the compromise (l=6 lets the crossover
* jump from 8 to 17 MHz at ss 125 C; l=8 with 1 uA jumps to 27 MHz with 21 deg).
.subckt opamp inp inn out vbp vdd vss
XM1  x    inp  tail vdd  pmos w=8 l=1 nf=4
XM2  y    inn  tail vdd  pmos w=8 l=1 nf=4
XM3  y    y    vss  vss  nmos w=1 l=4 nf=2
XM4  x    y    vss  vss  nmos w=1 l=4 nf=2
XM5  tail vbp  vdd  vdd  pmos w=6 l=2 nf=6
XM6  out  x    vss  vss  nmos w=4 l=1 nf=2
XM7  out  vbp  vdd  vdd  pmos w=4 l=2 nf=4
XM8  z    vdd  x    vss  nmos w=0.5 l=5 nf=1
XC1  z    out  mim  w=9 l=9
.ends opamp
