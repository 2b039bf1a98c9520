* gm_cell_noise: input-referred noise of gm_cell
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
* two bench CCVS turn i(vop) - i(von) into v(no) at 1 V per uA
hp   no nm vop 1e6
hn   nm 0  von -1e6

.control
set num_threads=1
noise v(no) vd lin 201 2.9e6 3.1e6
setplot noise1
let vn_in_3mhz_nvrthz = inoise_spectrum[100]*1e9
let gm_3mhz_uav = onoise_spectrum[100]/inoise_spectrum[100]
* Integrate the band by trapezoid from inoise_spectrum, because ngspice's own inoise_total
* reads nan on this cell. The bias devices of the symmetric schematic give exactly zero to the
* differential output.
let s2 = inoise_spectrum*inoise_spectrum
let np = length(s2)
let vn2 = (mean(s2)*np - (s2[0] + s2[np-1])/2) * (3.1e6 - 2.9e6)/(np - 1)
let vn_in_band_uvrms = sqrt(vn2)*1e6
echo "vn_in_3mhz_nvrthz = $&vn_in_3mhz_nvrthz"
echo "gm_3mhz_uav = $&gm_3mhz_uav"
echo "vn_in_band_uvrms = $&vn_in_band_uvrms"
.endc
.end
