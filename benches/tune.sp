* tune: resonator H1 tuned to 3.0 MHz, its reach, Q, gain, noise and supply current
vdd vdd 0 {vdd}
ib vdd ib {h1_iref}
vvc vc 0 {h1_vc_tt}
vvcm vcm 0 {h1_vcm}
vd dp 0 0 ac 1
ep inp vcm dp 0 0.5
en inn vcm dp 0 -0.5
xdut inp inn outp outn vc vcm ib vdd 0 resonator_h1

* sizing values, read back by the control block
vqs qsized 0 {h1_q_sized}
vvmin vcmin 0 {h1_vc_min}
vvmax vcmax 0 {h1_vc_max}
vgs gsized 0 {h1_gain_sized_db}
* the small-signal common-mode window, in which the reach figures count
vwl winlo 0 {h1_win_lo}
vwh winhi 0 {h1_win_hi}

* Shunt every node with 1e12 ohm: without it the noise of the symmetric bias devices reads nan.
.option rshunt=1e12

* Find operating points by source stepping: dynamic gmin stepping once settled H1 on a
* state with a booster's tail 0.8 V above vdd, held there by the model's gate current.
* Skip the first direct iteration too: in a mismatch sample of the extracted H1 it took a
* poly resistor body to 1e162 V, and ngspice's error on the body's power voids the run.
.option gminsteps=0
.option noopiter

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* operating point at the sizing's Vc
op
let out_cm_v = (v(outp) + v(outn))/2
let node1_cm_v = (v(xdut.n1p) + v(xdut.n1n))/2
let vc_start = v(vc)
let vc_min_v = v(vcmin)
let vc_max_v = v(vcmax)
let q_sized = v(qsized)
echo "out_cm_v = $&out_cm_v"
echo "node1_cm_v = $&node1_cm_v"
echo "vc_min_v = $&vc_min_v"
echo "vc_max_v = $&vc_max_v"
echo "q_sized = $&q_sized"
set vc_min = "$&vc_min_v"
set vc_max = "$&vc_max_v"

* tune Vc by secant steps on the fitted fc
shell $ROOT/build/venv/bin/python $ROOT/benches/polefit.py search start $&vc_start $&vc_min_v $&vc_max_v
load search.raw
set vc_try = "$&vc_next"
repeat 8
  alter vvc dc = $vc_try
  ac dec 100 20k 40meg
  let hr = real(v(outp,outn))
  let hi = imag(v(outp,outn))
  wrdata search.txt hr hi
  shell $ROOT/build/venv/bin/python $ROOT/benches/polefit.py search search.txt $vc_try
  load search.raw
  set vc_tried = "$&vc_tried"
  set vc_try = "$&vc_next"
  if searching = 0
    break
  end
end
let fc_search_mhz = fc_tried/1e6
let search_steps = steps
echo "fc_search_mhz = $&fc_search_mhz"
echo "search_steps = $&search_steps"
alter vvc dc = $vc_tried
let vc_tuned_v = $vc_tried
echo "vc_tuned_v = $&vc_tuned_v"

* response, noise and current at the tuned point
ac dec 100 20k 40meg
let hr = real(v(outp,outn))
let hi = imag(v(outp,outn))
wrdata ac_tuned.txt hr hi
noise v(outp,outn) vd lin 21 2.9meg 3.1meg
* Integrate the spectrum by trapezoid: ngspice's own integral reads nan where one device's share
* comes out zero or a rounding below it (the bias diodes of the symmetric cores).
setplot previous
let s2 = inoise_spectrum*inoise_spectrum
let vn_band_uvrms = sqrt((mean(s2)*length(s2) - (s2[0] + s2[length(s2) - 1])/2)*10k)*1e6
echo "vn_band_uvrms = $&vn_band_uvrms"
op
let idd_tuned_ua = -i(vdd)*1e6
let out_cm_tuned_v = (v(outp) + v(outn))/2
echo "idd_tuned_ua = $&idd_tuned_ua"
echo "out_cm_tuned_v = $&out_cm_tuned_v"
set idd_tuned = "$&idd_tuned_ua"
let gain_sized_db = v(gsized)
let win_lo_v = v(winlo)
let win_hi_v = v(winhi)
echo "gain_sized_db = $&gain_sized_db"
echo "win_lo_v = $&win_lo_v"
echo "win_hi_v = $&win_hi_v"

* response, current and output common mode at both ends of the Vc range
alter vvc dc = $vc_min
op
let idd_vcmin_ua = -i(vdd)*1e6
let out_cm_vcmin_v = (v(outp) + v(outn))/2
echo "idd_vcmin_ua = $&idd_vcmin_ua"
set idd_vcmin = "$&idd_vcmin_ua"
echo "out_cm_vcmin_v = $&out_cm_vcmin_v"
ac dec 100 20k 40meg
let hr = real(v(outp,outn))
let hi = imag(v(outp,outn))
wrdata ac_vcmin.txt hr hi
alter vvc dc = $vc_max
op
let idd_vcmax_ua = -i(vdd)*1e6
let out_cm_vcmax_v = (v(outp) + v(outn))/2
echo "idd_vcmax_ua = $&idd_vcmax_ua"
set idd_vcmax = "$&idd_vcmax_ua"
echo "out_cm_vcmax_v = $&out_cm_vcmax_v"
ac dec 100 20k 40meg
let hr = real(v(outp,outn))
let hi = imag(v(outp,outn))
wrdata ac_vcmax.txt hr hi

* largest current over the Vc range: three points inside it, both ends and the tuned point;
* the kit's models define max(), so vecmax is used. The sweep stops half a step short of
* vc_max, which the operating point above has taken.
let vc_step = ($vc_max - $vc_min)/4
let vc_first = $vc_min + vc_step
let vc_stop = $vc_max - vc_step/2
dc vvc $&vc_first $&vc_stop $&vc_step
let idd_max_ua = vecmax(-i(vdd))*1e6
if idd_max_ua < $idd_tuned
  let idd_max_ua = $idd_tuned
end
if idd_max_ua < $idd_vcmin
  let idd_max_ua = $idd_vcmin
end
if idd_max_ua < $idd_vcmax
  let idd_max_ua = $idd_vcmax
end
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
