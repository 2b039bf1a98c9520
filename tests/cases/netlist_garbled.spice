* netlist_garbled: line 4 has a word that is not key=value
.subckt netlist_garbled a b vss
XM1 a b vss vss nmos w=1 l=1
XM2 a b vss vss nmos w=1 l= 1 junk
.ends netlist_garbled
