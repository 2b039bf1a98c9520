* mirrorratio: output currents of mirror against their unit counts
* 10 uA a unit keeps the devices in strong inversion (0.18 V of overdrive at tt), as a mirror is biased
.param iunit=10u

vdd vdd 0 {vdd}
iref vdd refin {iunit}
vref refin ref 0

* each output held at the reference's drain voltage, through a 0 V ammeter
e1 h1 0 ref 0 1
vo1 h1 out1 0
e2 h2 0 ref 0 1
vo2 h2 out2 0
e4 h4 0 ref 0 1
vo4 h4 out4 0
xdut ref out1 out2 out4 0 mirror

.control
set num_threads=1
op
* ratio errors only where the reference carries current and its drain lies within the supply
if i(vref) > 0 & v(ref) > 0 & v(ref) < v(vdd)
  let err1_pct = 100*(i(vo1)/(1*i(vref)) - 1)
  let err2_pct = 100*(i(vo2)/(2*i(vref)) - 1)
  let err4_pct = 100*(i(vo4)/(4*i(vref)) - 1)
  let err_pct = abs(err1_pct)
  if abs(err2_pct) > err_pct
    let err_pct = abs(err2_pct)
  end
  if abs(err4_pct) > err_pct
    let err_pct = abs(err4_pct)
  end
  echo "err1_pct = $&err1_pct"
  echo "err2_pct = $&err2_pct"
  echo "err4_pct = $&err4_pct"
  echo "err_pct = $&err_pct"
end
.endc
.end
