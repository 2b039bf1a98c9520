* capratio: capacitance of each caparray group against its unit count

* 1 V AC on the bottom plates, each top plate at AC ground through its own ammeter
vb b 0 dc {vdd/2} ac 1
v1 t1 0 0
v2 t2 0 0
v4 t4 0 0
v8 t8 0 0
xdut t1 t2 t4 t8 b caparray

.control
set num_threads=1
ac lin 1 1e6 1e6
let c1_ff = imag(i(v1))/(2*pi*1e6)*1e15
let c2_ff = imag(i(v2))/(2*pi*1e6)*1e15
let c4_ff = imag(i(v4))/(2*pi*1e6)*1e15
let c8_ff = imag(i(v8))/(2*pi*1e6)*1e15
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c4_ff = $&c4_ff"
echo "c8_ff = $&c8_ff"
* ratio errors only against a unit that carries capacitance
if c1_ff > 0
  let err2_pct = 100*(c2_ff/(2*c1_ff) - 1)
  let err4_pct = 100*(c4_ff/(4*c1_ff) - 1)
  let err8_pct = 100*(c8_ff/(8*c1_ff) - 1)
  let err_pct = abs(err2_pct)
  if abs(err4_pct) > err_pct
    let err_pct = abs(err4_pct)
  end
  if abs(err8_pct) > err_pct
    let err_pct = abs(err8_pct)
  end
  echo "err2_pct = $&err2_pct"
  echo "err4_pct = $&err4_pct"
  echo "err8_pct = $&err8_pct"
  echo "err_pct = $&err_pct"
end
.endc
.end
