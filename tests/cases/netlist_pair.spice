* netlist_pair: a small topology for the binder test (a load cell, a pair, a MIM and a poly resistor)
.subckt netlist_pair inp inn outp outn vbn vdd vss
XM1 outp inp tail vss nmos w=2.0 l=1.0 nf=2
XM2 outn inn tail vss nmos w={w_in}
+ l={l_in} nf=2
XM3 tail vbn vss vss nmos w=4 l=2     * README-style trailing comment
XC1 outp outn mim w=10 l=10
XR1 outp outn rpoly w=0.35 l=20
XL1 outp outn vdd vss netlist_load
.ends netlist_pair
