* hd3: resonator H1 tuned to 3.0 MHz, third harmonic of a 200 mVpp sine
vdd vdd 0 {vdd}
ib vdd ib {h1_iref}
vvc vc 0 {h1_vc_tt}
vvcm vcm 0 {h1_vcm}
vd dp 0 dc 0 ac 1 sin(0 0.1 3meg)
ep inp vcm dp 0 0.5
en inn vcm dp 0 -0.5
xdut inp inn outp outn vc vcm ib vdd 0 resonator_h1

* sizing values, read back by the control block
vqs qsized 0 {h1_q_sized}
vvmin vcmin 0 {h1_vc_min}
vvmax vcmax 0 {h1_vc_max}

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

* 4 periods to settle (about 10 time constants 2 Q / w0), 5 saved at 64 points a period, the
* step at most half a point
echo "f_in_hz = 3e6"
tran 5.208333333n 3u 1.333333333u 2.604166667n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
wrdata tran.txt vout vcm_out
.endc
.end
