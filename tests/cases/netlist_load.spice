* netlist_load: pmos loads, a sub-cell of netlist_pair
.subckt netlist_load outp outn vdd vss
XM5 outp outp vdd vdd pmos w={w_load} l=4 nf=4
XM6 outn outp vdd vdd pmos w={w_load} l=4 nf=4
.ends netlist_load
