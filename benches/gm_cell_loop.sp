* gm_cell_loop: regulated-cascode loop of gm_cell
.param vcm=0.9 vc=0.2
vdd1 vdd1 0 {vdd}
ib1  vdd1 ibias1 1u
vvc  vc 0 {vc} ac 1
vvcm vcm 0 {vcm}
vip  inp 0 {vcm}
vin  inn 0 {vcm}
vop  outp 0 {vcm}
von  outn 0 {vcm}
xdut inp inn outp outn vc vcm ibias1 vdd1 0 gm_cell

.control
set num_threads=1
* Probe inner nets of xdut by their schematic names, which the netlist under test must keep.
op
let vd3_mv = v(xdut.d3)*1e3
let vc_err_mv = (v(vc) - v(xdut.d3))*1e3
let va1_v = v(xdut.a1)
let vbpc_v = v(xdut.vbpc)
echo "vd3_mv = $&vd3_mv"
echo "vc_err_mv = $&vc_err_mv"
echo "va1_v = $&va1_v"
echo "vbpc_v = $&vbpc_v"
ac dec 20 1 1g
* Probe branch 3, where vop holds the drain of XM7 at vcm and the only path from vc to d3 runs
* through the opamp, the gate of XM7 and its source d3. Branch 1 is not used because vc also
* moves the triode current there, and the mirror node a1 with it.
* opamp gain A = v(g7)/(v(vc) - v(d3)), loop gain T = v(d3)/(v(vc) - v(d3))
let av = v(xdut.g7)/(v(vc)-v(xdut.d3))
let tl = v(xdut.d3)/(v(vc)-v(xdut.d3))
let avdb = db(av)
let tldb = db(tl)
let tlph = cph(tl)*180/pi
let opamp_gain_db = avdb[0]
let loop_gain_db = tldb[0]
meas ac loop_ugf_hz when tldb=0
meas ac loop_ph_deg find tlph when tldb=0
meas ac opamp_ugf_hz when avdb=0
let loop_ugf_mhz = loop_ugf_hz/1e6
let opamp_ugf_mhz = opamp_ugf_hz/1e6
let loop_pm_deg = 180 + loop_ph_deg
echo "opamp_gain_db = $&opamp_gain_db"
echo "opamp_ugf_mhz = $&opamp_ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
* Margin above the crossover: how far below 0 dB the loop gain stays from twice the crossover
* up to 1 GHz. A plateau near 0 dB there lets a small spread of the nulling device move the
* crossover up to where the phase is gone.
let f_lo = 2*loop_ugf_hz
meas ac loop_hf_peak_db max tldb from=$&f_lo to=1e9
let loop_hf_margin_db = -loop_hf_peak_db
echo "loop_hf_margin_db = $&loop_hf_margin_db"
.endc
.end
