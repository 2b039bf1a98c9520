* resonator_h1 bound to sky130, its ports only
.subckt resonator_h1 inp inn outp outn vc vcm ibias vdd vss
.ends resonator_h1
