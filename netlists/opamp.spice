* opamp: two-stage Miller opamp
.subckt opamp inp inn out vbp vdd vss
XM1  x    inp  tail vdd  pmos w=8 l=1 nf=4
XM2  y    inn  tail vdd  pmos w=8 l=1 nf=4
XM3  y    y    vss  vss  nmos w=1 l=4 nf=2
XM4  x    y    vss  vss  nmos w=1 l=4 nf=2
XM5  tail vbp  vdd  vdd  pmos w=6 l=2 nf=6
* Run the second stage at 1 uA to keep 1/gm6 below the on-resistance of the nulling device.
* That resistance falls to 1/gm6 at ff -40 C and its zero leaves. The second pole also sits higher.
XM6  out  x    vss  vss  nmos w=4 l=1 nf=2
XM7  out  vbp  vdd  vdd  pmos w=4 l=2 nf=4
* Keep the nulling device at l=5 as a compromise. At ss 125 C its zero falls below the crossover
* and the loop gain flattens near -3 dB above it. With l=6 the crossover jumps from 8 to 17 MHz
* at ss 125 C, and l=8 with 1 uA jumps to 27 MHz with 21 deg.
XM8  z    vdd  x    vss  nmos w=0.5 l=5 nf=1
XC1  z    out  mim  w=9 l=9
.ends opamp
