* netlist_no_ends: the .subckt has no .ends
.subckt netlist_no_ends a b
XM1 a b b b nmos w=1 l=1
