* replica_loop: the replica loops of both cores and their drains at vc_min and vc_max
vdd vdd 0 {vdd}
vvc vc 0 {h1_vc_min} ac 1
vvcm vcm 0 {h1_vcm}
vop1 o1p 0 {h1_vcm}
von1 o1n 0 {h1_vcm}
vop2 o2p 0 {h1_vcm}
von2 o2n 0 {h1_vcm}
ib1 vdd ib1 1u
ib2 vdd ib2 1u
xc1 vcm vcm vcm vcm vcm vcm o1p o1n vc vcm ib1 vdd 0 gm_core1
xc2 vcm vcm vcm vcm vcm vcm o2p o2n vc vcm ib2 vdd 0 gm_core2

* the Vc range, read back by the control block
vvmin vcmin 0 {h1_vc_min}
vvmax vcmax 0 {h1_vc_max}

* Find operating points by source stepping: dynamic gmin stepping once settled H1 on a
* state with a booster's tail 0.8 V above vdd, held there by the model's gate current.
.option gminsteps=0

.control
set num_threads=1
op
let vc_min_v = v(vcmin)
let vc_max_v = v(vcmax)
echo "vc_min_v = $&vc_min_v"
echo "vc_max_v = $&vc_max_v"
set vc_max = "$&vc_max_v"

* the replica drain dr and the four signal drains against vc, mV
let core1_dr_vcmin_mv = (v(xc1.dr) - v(vc))*1e3
let core1_d1_vcmin_mv = (v(xc1.d1) - v(vc))*1e3
let core1_d2_vcmin_mv = (v(xc1.d2) - v(vc))*1e3
let core1_d3_vcmin_mv = (v(xc1.d3) - v(vc))*1e3
let core1_d4_vcmin_mv = (v(xc1.d4) - v(vc))*1e3
let core2_dr_vcmin_mv = (v(xc2.dr) - v(vc))*1e3
let core2_d1_vcmin_mv = (v(xc2.d1) - v(vc))*1e3
let core2_d2_vcmin_mv = (v(xc2.d2) - v(vc))*1e3
let core2_d3_vcmin_mv = (v(xc2.d3) - v(vc))*1e3
let core2_d4_vcmin_mv = (v(xc2.d4) - v(vc))*1e3
echo "core1_dr_vcmin_mv = $&core1_dr_vcmin_mv"
echo "core1_d1_vcmin_mv = $&core1_d1_vcmin_mv"
echo "core1_d2_vcmin_mv = $&core1_d2_vcmin_mv"
echo "core1_d3_vcmin_mv = $&core1_d3_vcmin_mv"
echo "core1_d4_vcmin_mv = $&core1_d4_vcmin_mv"
echo "core2_dr_vcmin_mv = $&core2_dr_vcmin_mv"
echo "core2_d1_vcmin_mv = $&core2_d1_vcmin_mv"
echo "core2_d2_vcmin_mv = $&core2_d2_vcmin_mv"
echo "core2_d3_vcmin_mv = $&core2_d3_vcmin_mv"
echo "core2_d4_vcmin_mv = $&core2_d4_vcmin_mv"

* the loop gain: vc reaches dr only through the booster and the replica cascode XMR2
ac dec 40 1k 1g
let t1 = v(xc1.dr)/(v(vc)-v(xc1.dr))
let t2 = v(xc2.dr)/(v(vc)-v(xc2.dr))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi
meas ac ugf1 when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac ugf2 when t2db=0
meas ac ph2 find t2ph when t2db=0
let loop_pm1_vcmin_deg = 180 + ph1
let loop_pm2_vcmin_deg = 180 + ph2
let loop_ugf1_vcmin_mhz = ugf1/1e6
let loop_ugf2_vcmin_mhz = ugf2/1e6
echo "loop_pm1_vcmin_deg = $&loop_pm1_vcmin_deg"
echo "loop_pm2_vcmin_deg = $&loop_pm2_vcmin_deg"
echo "loop_ugf1_vcmin_mhz = $&loop_ugf1_vcmin_mhz"
echo "loop_ugf2_vcmin_mhz = $&loop_ugf2_vcmin_mhz"

* the same at vc_max
alter vvc dc = $vc_max
op
let core1_dr_vcmax_mv = (v(xc1.dr) - v(vc))*1e3
let core2_dr_vcmax_mv = (v(xc2.dr) - v(vc))*1e3
echo "core1_dr_vcmax_mv = $&core1_dr_vcmax_mv"
echo "core2_dr_vcmax_mv = $&core2_dr_vcmax_mv"
ac dec 40 1k 1g
let t1 = v(xc1.dr)/(v(vc)-v(xc1.dr))
let t2 = v(xc2.dr)/(v(vc)-v(xc2.dr))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi
meas ac ugf1 when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac ugf2 when t2db=0
meas ac ph2 find t2ph when t2db=0
let loop_pm1_vcmax_deg = 180 + ph1
let loop_pm2_vcmax_deg = 180 + ph2
let loop_ugf1_vcmax_mhz = ugf1/1e6
let loop_ugf2_vcmax_mhz = ugf2/1e6
echo "loop_pm1_vcmax_deg = $&loop_pm1_vcmax_deg"
echo "loop_pm2_vcmax_deg = $&loop_pm2_vcmax_deg"
echo "loop_ugf1_vcmax_mhz = $&loop_ugf1_vcmax_mhz"
echo "loop_ugf2_vcmax_mhz = $&loop_ugf2_vcmax_mhz"
.endc
.end
