* gm_cell_dc: Gm and operating point of gm_cell
.param vcm=0.9 vc=0.2

* DUT 1: outputs held at vcm, inputs at vcm +/- vd/2
vdd1 vdd1 0 {vdd}
* reference from vdd1, counted in idd_ua
ib1  vdd1 ibias1 1u
vvc  vc 0 {vc}
vvcm vcm 0 {vcm}
vd   dp 0 0 ac 0
ecmp inp vcm dp 0 0.5
ecmn inn vcm dp 0 -0.5
vop  outp 0 {vcm}
von  outn 0 {vcm}
xdut inp inn outp outn vc vcm ibias1 vdd1 0 gm_cell

* DUT 2: outputs free (loaded by the cell alone, CMFB active); 1 A AC test current into outp2 and out of outn2
vdd2 vdd2 0 {vdd}
ib2  vdd2 ibias2 1u
vvc2 vc2 0 {vc}
itp  0 outp2 0 ac 1
itn  outn2 0 0 ac 1
xdut2 vcm vcm outp2 outn2 vc2 vcm ibias2 vdd2 0 gm_cell

.control
set num_threads=1
* operating point, Vc = 0.2 V
op
let idd_ua = -i(vdd1)*1e6
let vc_op = v(vc)
set vcop = "$&vc_op"
let out_cm_v = (v(outp2)+v(outn2))/2
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"
* Gm at Vc = 0.2 V: slope of i_outp - i_outn over vd = -5 .. +5 mV
dc vd -5m 5m 5m
let idif = i(vop) - i(von)
let gm_vc200_uav = (idif[2] - idif[0])/10m*1e6
echo "gm_vc200_uav = $&gm_vc200_uav"
* Gm at Vc = 0.1 V
alter vvc dc = 0.1
dc vd -5m 5m 5m
let idif = i(vop) - i(von)
let gm_vc100_uav = (idif[2] - idif[0])/10m*1e6
echo "gm_vc100_uav = $&gm_vc100_uav"
alter vvc dc = $vcop
* AC: differential output resistance of DUT 2, v(outp2) - v(outn2) per 1 A at 1 Hz
ac lin 1 1 1
let zd = v(outp2)-v(outn2)
let rout_mohm = mag(zd)/1e6
echo "rout_mohm = $&rout_mohm"
* Gm at 3 MHz (magnitude and phase of (i_outp - i_outn)/vd), outputs held
alter itp acmag = 0
alter itn acmag = 0
alter vd acmag = 1
ac lin 1 3e6 3e6
let gac = (i(vop) - i(von))/v(dp)
let gm_3mhz_uav = mag(gac)*1e6
let gm_3mhz_ph_deg = ph(gac)*180/pi
echo "gm_3mhz_uav = $&gm_3mhz_uav"
echo "gm_3mhz_ph_deg = $&gm_3mhz_ph_deg"
.endc
.end
