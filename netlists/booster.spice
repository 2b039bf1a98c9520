* booster: regulated-cascode amplifier of the merged cores
.subckt booster inp inn out tail vbp vdd vss
* PMOS input pair near weak inversion; the core sets its tail current
XM1  x    inp  tail vdd  pmos w=48 l=1 nf=8
XM2  y    inn  tail vdd  pmos w=48 l=1 nf=8
* nmos loads: long for low gm, wide enough to keep the pair saturated at vc_min at 125 C
XM3  y    y    vss  vss  nmos w=3 l=6 nf=1
XM4  x    y    vss  vss  nmos w=3 l=6 nf=1
* second stage, 4 uA
XM6  out  x    vss  vss  nmos w=4 l=1 nf=2
XM7  out  vbp  vdd  vdd  pmos w=16 l=2 nf=16
* Miller capacitor; a poly nulling resistor spreads less over the corners than a MOS one
XR8  z    x    rpoly w=0.69 l=7
XC1  z    out  mim w=15 l=15
.ends booster
