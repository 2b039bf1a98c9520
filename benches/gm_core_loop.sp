* gm_core_loop: regulated-cascode loops of the merged cores at vc_max
vdd vdd 0 {vdd}
vvc vc 0 {h1_vc_max} ac 1
vvcm vcm 0 {h1_vcm}
vop1 o1p 0 {h1_vcm}
von1 o1n 0 {h1_vcm}
vop2 o2p 0 {h1_vcm}
von2 o2n 0 {h1_vcm}
ib1 vdd ib1 1u
ib2 vdd ib2 1u
xc1 vcm vcm vcm vcm vcm vcm o1p o1n vc vcm ib1 vdd 0 gm_core1
xc2 vcm vcm vcm vcm vcm vcm o2p o2n vc vcm ib2 vdd 0 gm_core2

.control
set num_threads=1
op
let vc_err1_mv = (v(vc) - v(xc1.d3))*1e3
let vc_err2_mv = (v(vc) - v(xc2.d3))*1e3
echo "vc_err1_mv = $&vc_err1_mv"
echo "vc_err2_mv = $&vc_err2_mv"
ac dec 20 1 1g
* branch 3 of each core: vc reaches d3 only through the booster and the cascode XM7
let t1 = v(xc1.d3)/(v(vc)-v(xc1.d3))
let t2 = v(xc2.d3)/(v(vc)-v(xc2.d3))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi
meas ac ugf1_hz when t1db=0
meas ac ph1_deg find t1ph when t1db=0
meas ac ugf2_hz when t2db=0
meas ac ph2_deg find t2ph when t2db=0
let loop_pm1_deg = 180 + ph1_deg
let loop_pm2_deg = 180 + ph2_deg
let loop_ugf1_mhz = ugf1_hz/1e6
let loop_ugf2_mhz = ugf2_hz/1e6
echo "loop_pm1_deg = $&loop_pm1_deg"
echo "loop_pm2_deg = $&loop_pm2_deg"
echo "loop_ugf1_mhz = $&loop_ugf1_mhz"
echo "loop_ugf2_mhz = $&loop_ugf2_mhz"
* margin below 0 dB from twice the crossover to 1 GHz
let f1 = 2*ugf1_hz
let f2 = 2*ugf2_hz
meas ac hf1_db max t1db from=$&f1 to=1e9
meas ac hf2_db max t2db from=$&f2 to=1e9
let loop_hf_margin1_db = -hf1_db
let loop_hf_margin2_db = -hf2_db
echo "loop_hf_margin1_db = $&loop_hf_margin1_db"
echo "loop_hf_margin2_db = $&loop_hf_margin2_db"
.endc
.end
