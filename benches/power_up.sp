* power_up: resonator H1 from a cold start, vdd and the reference ramped from 0 in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
ib vdd ib pwl(0 0 10u {h1_iref})
vvc vc 0 {h1_vc_min}
vvcm vcm 0 {h1_vcm}
xdut vcm vcm outp outn vc vcm ib vdd 0 resonator_h1

.control
set num_threads=1

* Run at vc_min: the replica loops cross lowest there, and the drains' static offsets from Vc
* are least, so a 2 mV band around Vc itself is meaningful.
tran 20n 60u 0 20n
linearize v(vc) v(vcm) v(xdut.xcore1.d1) v(xdut.xcore1.d2) v(xdut.xcore1.d3) v(xdut.xcore1.d4) v(xdut.xcore2.d1) v(xdut.xcore2.d2) v(xdut.xcore2.d3) v(xdut.xcore2.d4) v(outp) v(outn) v(xdut.n1p) v(xdut.n1n)
let e1 = abs(v(xdut.xcore1.d1) - v(vc))
let e1 = e1 + (abs(v(xdut.xcore1.d2) - v(vc)) - e1)*(abs(v(xdut.xcore1.d2) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore1.d3) - v(vc)) - e1)*(abs(v(xdut.xcore1.d3) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore1.d4) - v(vc)) - e1)*(abs(v(xdut.xcore1.d4) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore2.d1) - v(vc)) - e1)*(abs(v(xdut.xcore2.d1) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore2.d2) - v(vc)) - e1)*(abs(v(xdut.xcore2.d2) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore2.d3) - v(vc)) - e1)*(abs(v(xdut.xcore2.d3) - v(vc)) gt e1)
let e1 = e1 + (abs(v(xdut.xcore2.d4) - v(vc)) - e1)*(abs(v(xdut.xcore2.d4) - v(vc)) gt e1)
* the last time any drain lies more than 2 mV from vc, from the start of the ramp
let late = time*(e1 gt 2m)
let drain_settle_vcmin_us = vecmax(late)*1e6
let last = length(time) - 1
let drain_err_vcmin_mv = e1[last]*1e3
let out_cm_end_v = (v(outp)[last] + v(outn)[last])/2
let node1_cm_end_v = (v(xdut.n1p)[last] + v(xdut.n1n)[last])/2
let out_cm_end_err_mv = (out_cm_end_v - v(vcm)[last])*1e3
let t_end_us = time[last]*1e6
echo "drain_settle_vcmin_us = $&drain_settle_vcmin_us"
echo "drain_err_vcmin_mv = $&drain_err_vcmin_mv"
echo "out_cm_end_v = $&out_cm_end_v"
echo "node1_cm_end_v = $&node1_cm_end_v"
echo "out_cm_end_err_mv = $&out_cm_end_err_mv"
echo "t_end_us = $&t_end_us"
.endc
.end
