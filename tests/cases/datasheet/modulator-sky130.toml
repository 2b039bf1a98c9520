# Datasheet test configuration: five locked rows, the project's gain row and one stretch row.
include = "signoff/modulator-sky130.limits.toml"

[library]
cells = ["resonator_h1"]
layout = "build/gds/sky130/{cell}.gds"
schematic = "build/netlist/sky130/{cell}.spice"

[[bench]]
name = "tune"
deck = "benches/tune.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"

[[spec]]
name = "h1_gain"
cell = "resonator_h1"
figure = "tune.h1_gain_err_pct"
min = -20
max = 20
unit = "%"
about = "abs(H1) at the tuned fc, against the sizing's value at tt"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "gm_cell_idd"
cell = "gm_cell"
figure = "gmcell.idd_ua"
max = 40
unit = "uA"
stretch = true
about = "supply current of one gm_cell"
