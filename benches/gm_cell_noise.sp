* gm_cell_noise: input-referred noise of one gm_cell, density at 3 MHz and integrated 2.9 to 3.1 MHz
* Instantiates gm_cell by name, supply from the parameter vdd; models, temperature and cells come from
* signoff or from the standalone run script. Outputs held at vcm by sources; the differential output
* current i(vop) - i(von) becomes the voltage v(no) = 1 V per uA through two bench CCVS; vd is the
* differential input (inp = vcm + vd/2, inn = vcm - vd/2), so inoise is referred to v_inp - v_inn.
.param vcm=1.0 vc=0.2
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
* density at 3 MHz
noise v(no) vd lin 3 2.999e6 3.001e6
setplot noise1
let vn_in_3mhz_nvrthz = inoise_spectrum[1]*1e9
let gm_3mhz_uav = onoise_spectrum[1]/inoise_spectrum[1]
echo "vn_in_3mhz_nvrthz = $&vn_in_3mhz_nvrthz"
echo "gm_3mhz_uav = $&gm_3mhz_uav"
* integrated 2.9 to 3.1 MHz, V rms
noise v(no) vd lin 201 2.9e6 3.1e6
setplot noise4
let vn_in_band_uvrms = inoise_total*1e6
echo "vn_in_band_uvrms = $&vn_in_band_uvrms"
.endc
.end
