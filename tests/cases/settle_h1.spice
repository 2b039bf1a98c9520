* settle_h1: a behavioural H1 for testing the power-up bench
* Drains step to vc as vdd ends its ramp and follow it through 1 us; dmv offsets one (mV).
.subckt settle_core vc vdd vss dmv=0
bd1 x1 vss v = v(vc)*u(v(vdd) - 0.99999*{vdd})
bd4 x4 vss v = v(vc)*u(v(vdd) - 0.99999*{vdd})
vd4 x4o x4 {dmv*1m}
rd1 x1 d1 1k
rd2 x1 d2 1k
rd3 x1 d3 1k
rd4 x4o d4 1k
cd1 d1 vss 1n
cd2 d2 vss 1n
cd3 d3 vss 1n
cd4 d4 vss 1n
.ends settle_core
* node 1 at vcm and the outputs at vcm + fx_dcm (mV) through 10 kohm a side; core 2's d4 off
* by fx_dmv
.subckt resonator_h1 inp inn outp outn vc vcm ibias vdd vss
xcore1 vc vdd vss settle_core
xcore2 vc vdd vss settle_core dmv={fx_dmv}
vdcm vcmo vcm {fx_dcm*1m}
rop outp vcmo 10k
ron outn vcmo 10k
r1p n1p vcm 10k
r1n n1n vcm 10k
rb ibias vss 10k
.ends resonator_h1
