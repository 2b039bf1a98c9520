* resratio: resistance of each resarray resistor against its unit count

* Every strip takes vdd/4, because the body's resistance moves with the voltage across it.
* Each resistor is centred on vdd/2, so that the mean bias of its strips to the substrate,
* which moves the body too, is the same in all three.
.param vunit={vdd/4} vmid={vdd/2}

va1 a1 0 {vmid + vunit/2}
vb1 b1 0 {vmid - vunit/2}
va2 a2 0 {vmid + vunit}
vb2 b2 0 {vmid - vunit}
va4 a4 0 {vmid + 2*vunit}
vb4 b4 0 {vmid - 2*vunit}
xdut a1 b1 a2 b2 a4 b4 0 resarray

.control
set num_threads=1
op
* resistance from the current out of each a source
let r1_kohm = (v(a1) - v(b1))/(-i(va1))/1e3
let r2_kohm = (v(a2) - v(b2))/(-i(va2))/1e3
let r4_kohm = (v(a4) - v(b4))/(-i(va4))/1e3
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r4_kohm = $&r4_kohm"
* ratio errors only against a unit that carries current
if r1_kohm > 0
  let err2_pct = 100*(r2_kohm/(2*r1_kohm) - 1)
  let err4_pct = 100*(r4_kohm/(4*r1_kohm) - 1)
  let err_pct = abs(err2_pct)
  if abs(err4_pct) > err_pct
    let err_pct = abs(err4_pct)
  end
  echo "err2_pct = $&err2_pct"
  echo "err4_pct = $&err4_pct"
  echo "err_pct = $&err_pct"
end
.endc
.end
