* netlist_unknown_kind: XM1 names a kind that is neither a generic kind nor a sub-cell
.subckt netlist_unknown_kind a b
XM1 a b b b nfet w=1 l=1
.ends netlist_unknown_kind
