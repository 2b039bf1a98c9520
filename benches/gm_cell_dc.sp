* gm_cell_dc: Gm at Vc 0.1 and 0.2 V, output common mode, output resistance, supply current, opamp loop figures
* Instantiates the cell gm_cell by name and takes the supply from the parameter vdd; models, temperature
* and the cells come from signoff, or from the standalone run script that prepends them.
* Reference current: 1 uA into the ibias pin from the DUT's own vdd source (counted in idd_ua).
* Outputs of xdut are held at vcm by sources; i_out is the current the cell drives into them.
.param vcm=1.0 vc=0.2

* DUT 1: outputs held at vcm, inputs at vcm +/- vd/2, vc carries the AC probe of the opamp loops
vdd1 vdd1 0 {vdd}
ib1  vdd1 ibias1 1u
vvc  vc 0 {vc} ac 1
vvcm vcm 0 {vcm}
vd   dp 0 0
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
let out_cm_v = (v(outp2)+v(outn2))/2
let out_dm_mv = (v(outp2)-v(outn2))*1e3
let vd1_mv = v(xdut.d1)*1e3
let va1_v = v(xdut.a1)
let vbpc_v = v(xdut.vbpc)
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"
echo "out_dm_mv = $&out_dm_mv"
echo "vd1_mv = $&vd1_mv"
echo "va1_v = $&va1_v"
echo "vbpc_v = $&vbpc_v"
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
alter vvc dc = 0.2
* AC at Vc = 0.2 V: vc drives the opamps' inp only, so in branch 1
*   opamp gain A = v(g5) / (v(vc) - v(d1)), loop gain T = v(d1) / (v(vc) - v(d1))
* and the differential output resistance of DUT 2 is v(outp2) - v(outn2) per 1 A
ac dec 20 1 1g
let av = v(xdut.g5)/(v(vc)-v(xdut.d1))
let tl = v(xdut.d1)/(v(vc)-v(xdut.d1))
let avdb = db(av)
let tldb = db(tl)
let tlph = cph(tl)*180/pi
let zd = v(outp2)-v(outn2)
let opamp_gain_db = avdb[0]
let loop_gain_db = tldb[0]
let rout_mohm = mag(zd[0])/1e6
meas ac loop_ugf_hz when tldb=0
let loop_ugf_mhz = loop_ugf_hz/1e6
meas ac loop_ph_deg find tlph when tldb=0
let loop_pm_deg = 180 + loop_ph_deg
meas ac opamp_ugf_hz when avdb=0
echo "opamp_gain_db = $&opamp_gain_db"
echo "loop_gain_db = $&loop_gain_db"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
echo "rout_mohm = $&rout_mohm"
.endc
.end
