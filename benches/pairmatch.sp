* pairmatch: drain capacitance of the two sides of ccpair
.param vmid={vdd/2}

* side A driven, gates and the other drain at vdd/2 and AC ground, s on ground
vda da1 0 dc {vmid} ac 1
vdb1 db1 0 {vmid}
vg1 g1 0 {vmid}
xa da1 db1 g1 g1 0 0 ccpair

* side B driven
vda2 da2 0 {vmid}
vdb db2 0 dc {vmid} ac 1
vg2 g2 0 {vmid}
xb da2 db2 g2 g2 0 0 ccpair

.control
set num_threads=1
* capacitance from the current into each driven drain at 1 MHz
ac lin 1 1e6 1e6
let ca_ff = -imag(i(vda))/(2*pi*1e6)*1e15
let cb_ff = -imag(i(vdb))/(2*pi*1e6)*1e15
echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
* mismatch only where both drains carry capacitance
if ca_ff > 0 & cb_ff > 0
  let dcap_pct = 100*abs(ca_ff - cb_ff)/((ca_ff + cb_ff)/2)
  echo "dcap_pct = $&dcap_pct"
end
.endc
.end
