* gm_cell_noise: input-referred noise of one gm_cell, density at 3 MHz and integrated 2.9 to 3.1 MHz
* Instantiates gm_cell by name, supply from the parameter vdd; models, temperature and cells come from
* signoff or from the standalone run script. Outputs held at vcm by sources; the differential output
* current i(vop) - i(von) becomes the voltage v(no) = 1 V per uA through two bench CCVS; vd is the
* differential input (inp = vcm + vd/2, inn = vcm - vd/2), so inoise is referred to v_inp - v_inn.
* The band total is integrated here (trapezoid over 201 linear points, 1 kHz apart) from inoise_spectrum:
* ngspice's own inoise_total reads nan on this cell, because the bias devices of the symmetric
* schematic contribute exactly zero to the differential output.
.param vcm=0.9 vc=0.2
vdd1 vdd1 0 {vdd}
ib1  vdd1 ibias1 1u
vvc  vc 0 {vc}
vvcm vcm 0 {vcm}
vd   dp 0 0 ac 1
ecmp inp vcm dp 0 0.5
ecmn inn vcm dp 0 -0.5
vop  outp 0 {vcm}
von  outn 0 {vcm}
xdut inp inn outp outn vc vcm ibias1 vdd1 0 gm_cell
hp   no nm vop 1e6
hn   nm 0  von -1e6

.control
set num_threads=1
noise v(no) vd lin 201 2.9e6 3.1e6
setplot noise1
let vn_in_3mhz_nvrthz = inoise_spectrum[100]*1e9
let gm_3mhz_uav = onoise_spectrum[100]/inoise_spectrum[100]
let s2 = inoise_spectrum*inoise_spectrum
let np = length(s2)
let vn2 = (mean(s2)*np - (s2[0] + s2[np-1])/2) * (3.1e6 - 2.9e6)/(np - 1)
let vn_in_band_uvrms = sqrt(vn2)*1e6
echo "vn_in_3mhz_nvrthz = $&vn_in_3mhz_nvrthz"
echo "gm_3mhz_uav = $&gm_3mhz_uav"
echo "vn_in_band_uvrms = $&vn_in_band_uvrms"
.endc
.end
