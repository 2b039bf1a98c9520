* netlist_vsource: a V source inside a cell (refused)
.subckt netlist_vsource a b
XM1 a b b b nmos w=1 l=1
V1 a b 0.9
.ends netlist_vsource
