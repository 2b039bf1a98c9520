* mirror: nmos mirror array, a reference diode and outputs of 1, 2 and 4 units
* Each unit is an instance of its own, as the layout draws it: the kit's nfet scales its
* corner threshold shift with an instance's total width, so nf would set a ratio apart.
.subckt mirror ref out1 out2 out4 vss
XMR    ref  ref vss vss nmos w={w} l={l}
XMO1   out1 ref vss vss nmos w={w} l={l}
XMO2_1 out2 ref vss vss nmos w={w} l={l}
XMO2_2 out2 ref vss vss nmos w={w} l={l}
XMO4_1 out4 ref vss vss nmos w={w} l={l}
XMO4_2 out4 ref vss vss nmos w={w} l={l}
XMO4_3 out4 ref vss vss nmos w={w} l={l}
XMO4_4 out4 ref vss vss nmos w={w} l={l}
.ends mirror
