* netlist_ideal_r: an ideal R inside a cell (refused)
.subckt netlist_ideal_r a b
R1 a b 10k
.ends netlist_ideal_r
