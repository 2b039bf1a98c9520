* gm_core: group Gm and node conductance of the two merged cores
.param vcm={h1_vcm} vc={h1_vc_tt}

vdd vdd 0 {vdd}
vvc vc 0 {vc}
vvcm vcm 0 {vcm}

* core 1 with its outputs held at vcm; each group's gates at vcm +/- half its own source
ib1 vdd ib1 1u
v1 s1 0 0
v4 s4 0 0
vd1 sd1 0 0
e1p g1p vcm s1 0 0.5
e1n g1n vcm s1 0 -0.5
e4p g4p vcm s4 0 0.5
e4n g4n vcm s4 0 -0.5
ed1p gd1p vcm sd1 0 0.5
ed1n gd1n vcm sd1 0 -0.5
vo1p o1p 0 {vcm}
vo1n o1n 0 {vcm}
* Gm4 and Gd1 wired as in resonator_h1: Gm4 crossed, Gd1 crossed
xc1 g1p g1n g4n g4p gd1n gd1p o1p o1n vc vcm ib1 vdd 0 gm_core1

* core 2 the same way
ib2 vdd ib2 1u
v3 s3 0 0
v2 s2 0 0
vd2 sd2 0 0
e3p g3p vcm s3 0 0.5
e3n g3n vcm s3 0 -0.5
e2p g2p vcm s2 0 0.5
e2n g2n vcm s2 0 -0.5
ed2p gd2p vcm sd2 0 0.5
ed2n gd2n vcm sd2 0 -0.5
vo2p o2p 0 {vcm}
vo2n o2n 0 {vcm}
xc2 g3p g3n g2p g2n gd2n gd2p o2p o2n vc vcm ib2 vdd 0 gm_core2

* node conductance: each core alone with its Gd gates on its own outputs, a 1 A AC current in
ib3 vdd ib3 1u
xn1 vcm vcm vcm vcm n1n n1p n1p n1n vc vcm ib3 vdd 0 gm_core1
in1p 0 n1p 0 ac 0.5
in1n n1n 0 0 ac 0.5
ib4 vdd ib4 1u
xn2 vcm vcm vcm vcm n2n n2p n2p n2n vc vcm ib4 vdd 0 gm_core2
in2p 0 n2p 0 ac 0.5
in2n n2n 0 0 ac 0.5

* each core's own output conductance: every gate at vcm, the same current in
ib5 vdd ib5 1u
xw1 vcm vcm vcm vcm vcm vcm w1p w1n vc vcm ib5 vdd 0 gm_core1
iw1p 0 w1p 0 ac 0.5
iw1n w1n 0 0 ac 0.5
ib6 vdd ib6 1u
xw2 vcm vcm vcm vcm vcm vcm w2p w2n vc vcm ib6 vdd 0 gm_core2
iw2p 0 w2p 0 ac 0.5
iw2n w2n 0 0 ac 0.5

* Find operating points by source stepping: dynamic gmin stepping once settled H1 on a
* state with a booster's tail 0.8 V above vdd, held there by the model's gate current.
.option gminsteps=0

.control
set num_threads=1
op
* i_outp - i_outn: current the core drives into its held outputs (out of the holding sources),
* at the two ends of each sweep; every point of the extracted cores takes source stepping
dc v1 -5m 5m 10m
let i = i(vo1p) - i(vo1n)
let gm1_uav = (i[1] - i[0])/10m*1e6
echo "gm1_uav = $&gm1_uav"
dc v4 -5m 5m 10m
let i = i(vo1p) - i(vo1n)
let gm4_uav = (i[1] - i[0])/10m*1e6
echo "gm4_uav = $&gm4_uav"
dc vd1 -5m 5m 10m
let i = i(vo1p) - i(vo1n)
let gd1_uav = -(i[1] - i[0])/10m*1e6
echo "gd1_uav = $&gd1_uav"
dc v3 -5m 5m 10m
let i = i(vo2p) - i(vo2n)
let gm3_uav = (i[1] - i[0])/10m*1e6
echo "gm3_uav = $&gm3_uav"
dc v2 -5m 5m 10m
let i = i(vo2p) - i(vo2n)
let gm2_uav = (i[1] - i[0])/10m*1e6
echo "gm2_uav = $&gm2_uav"
dc vd2 -5m 5m 10m
let i = i(vo2p) - i(vo2n)
let gd2_uav = -(i[1] - i[0])/10m*1e6
echo "gd2_uav = $&gd2_uav"
* node conductance at 1 kHz: 1 A differential in, G = 1/(v(p) - v(n))
ac lin 1 1e3 1e3
let g1_us = 1/real(v(n1p) - v(n1n))*1e6
let g2_us = 1/real(v(n2p) - v(n2n))*1e6
echo "g1_us = $&g1_us"
echo "g2_us = $&g2_us"
let g1_own_us = 1/real(v(w1p) - v(w1n))*1e6
let g2_own_us = 1/real(v(w2p) - v(w2n))*1e6
let g1_own_pct = g1_own_us/g1_us*100
let g2_own_pct = g2_own_us/g2_us*100
echo "g1_own_us = $&g1_own_us"
echo "g2_own_us = $&g2_own_us"
echo "g1_own_pct = $&g1_own_pct"
echo "g2_own_pct = $&g2_own_pct"
.endc
.end
