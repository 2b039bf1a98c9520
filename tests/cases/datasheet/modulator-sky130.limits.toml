# Datasheet test limits: a min row, a max row, a two-sided row, a mismatch row and the area.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "fc_3mhz_reach"
cell = "resonator_h1"
figure = "tune.fc_vcmax_mhz"
min = 3.0
unit = "MHz"
about = "centre frequency at the top of the allowed Vc range"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "fc_075mhz_reach"
cell = "resonator_h1"
figure = "tune.fc_vcmin_mhz"
max = 0.75
unit = "MHz"
about = "centre frequency at the bottom of the allowed Vc range"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "q_3mhz"
cell = "resonator_h1"
figure = "tune.q_err_pct"
min = -20
max = 20
unit = "%"
about = "Q with fc tuned to 3.0 MHz, against Q_sized"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.8, 1.98]}

[[spec]]
name = "hd3_3mhz_mismatch"
cell = "resonator_h1"
figure = "hd3.hd3_dbc"
max = -50
unit = "dBc"
samples = 10
about = "third harmonic in each of 10 mismatch samples at the typical corner"

[[spec]]
name = "area"
figure = "resonator_h1.area_um2"
max = 50000
unit = "um2"
about = "bounding box of the whole H1 layout"
