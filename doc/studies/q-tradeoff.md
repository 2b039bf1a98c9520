# Q trade-off

## Part one: how H1 is sized on SKY130

H1 is built from two merged cores, one a node (netlists/README.md). Its sizing is the code in
src/betweenkitsgmc/sizing_h1.py, run by `python -m betweenkitsgmc.sizing --kit sky130`, which
writes build/sizing/sky130.json. Every figure below is from that run on the sources of the
commit that holds this file. The tables at the end are printed from the JSON by
doc/studies/q_tradeoff_tables.py, and tests/test_docs.py fails when they differ.

The sizing works at all 27 points of the specification: tt, ss_high and ff_low, each at -40,
27 and 125 C and at 1.62, 1.8 and 1.98 V. A point is named corner/temperature/supply, the
supply as a fraction of 1.8 V (ff_low/125/1.1 is ff_low at 125 C and 1.98 V). At each point
one ngspice run measures un Cox and vdsat of a triode reference device, the vdsat of a mirror
device at the mirrors' current density and of a bias unit at each length, the MIM capacitance
per area and the poly resistance per length. The poly resistance does not move with
temperature in these runs (design review Q6), so the sizing also carries it over temperature
by the tc1 and tc2 of the kit's ngspice library (-11.8 % at 125 C, +11.1 % at -40 C against
27 C; tests/test_rpoly_temp.py holds them to a strip run under that library).

### Q and the damping

The damped denominator is sized for Q = 1.3 with equal conductance on both nodes. The damping
groups Gd1 and Gd2 carry 85 % of each node's conductance and R1 and R2 the other 15 % at the
tuned point at tt (design review D1). Node 1 is then rescaled by the thesis's dynamic-scaling
rule ("Design and validation of a Gm-C bandpass sigma-delta modulator dedicated to front-end
ultrasonic receivers", section 4.2.3.2), which here gives K = 1.48, so both nodes swing alike
while H1(s) is unchanged.

Q_sized is the Q of the dominant pole pair with each core's cascode degeneration 1 / (1 + x)
and its mirror pole, which acts on half of the output current. The degeneration is static and
common to the groups of a core, so it moves Q only through the resistors' share and the cores'
own output conductance, which it does not degenerate; the mirror pole adds its phase. Q_sized
is 1.273 against 1.30 of the damping alone.

### Vc, vcm and the window

At each point the triode devices must stay in their law at the trough of the swing: vdsat at
VGS = vcm - swing must exceed that point's tuned Vc by 50 mV, and at ss_high/125 C/1.62 V it
must also exceed vc_max (design review D5 and R5). At the peak of the swing the PMOS mirror's
output needs its vdsat plus 50 mV below the supply; the mirrors are low-threshold PMOS, and
their vdsat is measured on that device (part four). The sizing tries Vc for 3.0 MHz at tt from
0.22 V down in 10 mV steps and keeps the highest whose window holds with 30 mV on each side,
because a higher Vc lowers (Vov - Vc) / Vc, the factor that scales the triode noise. That is
0.15 V, with vcm at 1.01 V. This first pass estimates each point's tuned Vc with x by a hand
formula, x = n UT (Vov - Vc) / (Vov Vc - Vc^2 / 2). After the cores are run, the window is
judged again with the tuned Vc and vc_max that their tables give: the lower edge binds at
ss_high/125 C/1.98 V (0.967 V) and the upper at ff_low/125 C/1.62 V (1.058 V), 43 and 48 mV
from vcm. At ss_high/125 C/1.62 V with each group's gates swung by the node swing, every
group's chord Gm at vc_max lies above its 3.0 MHz need with C at its high corner (table below).

The same inequalities at zero swing, the narrowest over the 27 points, give the small-signal
window in which the tune bench judges its reach figures: 0.846 to 1.179 V. The sizing runs H1
at vc_min and vc_max at every point and refuses the design if vcm lies nearer an edge than the
largest output common-mode error found there (design review Q1). The largest is 25.4 mV, at
ff_low/125 C/1.98 V at vc_max, against 164 mV of room below vcm and 169 mV above.

### The cores over Vc, and the Vc range

The cores are run at every point over 26 values of Vc from 5 to 500 mV, with their gates and
outputs at vcm. Each run gives, at each Vc, each group's raw Gm (2 dI/dVgs of its devices on
d1 and d3, where the replica puts the drains), each core's x (the sum of the triode gds on d3
over XM7's gm + gmbs + gds), each core's own conductance and capacitance at its outputs at
3 MHz, the drains and the replica drain against Vc, and the nodes that bias devices sit on.
The model of H1 at a point and Vc takes each group's Gm as its raw Gm over 1 + x, each node's
conductance as its damping group plus 2/R plus the core's own, and C from the point's MIM.

vc_max is where the smallest fc over the nine ss_high points, with R both over temperature and
as simulated, is 3.0 MHz plus 5 %; vc_min is where the largest fc over the nine ff_low points
is 0.75 MHz less 10 %. vc_max binds at ss_high/125 C/1.98 V with R as simulated and vc_min at
ff_low/-40 C/1.62 V with R as simulated: 0.0247 to 0.282 V. At vc_min x is 1.42 at tt and 1.80
at ss_high/125 C, so Gm is 0.43 and 0.38 of the thesis's law there; at vc_max it is 0.94 to
0.97. x at each point's tuned Vc stays at or below 0.319, at ff_low/-40 C/1.98 V (the sizing
refuses above 0.35, design review Q4). The cores' own conductance is 11 and 14 % of their
damping groups' at tt's tuned Vc and 72 and 93 % at vc_min, where the cascodes give the least
gain; it holds fc up at vc_min, and the range takes it in.

### C, the mirrors and the currents

C is the impedance level: every Gm and C scaled by k leaves H1(s) unchanged and lowers the
triode, mirror and resistor noise as 1/sqrt(k), while the current grows with k. The sizing
tries k = 2.25, 2.375 and 2.5 with mirrors 1.5 or 2 times as wide as the window needs. Current
that does not flow in the signal drains is cut first: the replica draws a twelfth or a
fourteenth of a drain, the booster's tail is 4 uA, and each fixed sink (the CMFB's range) is
1.25 times what 4 sigma of the mismatch at the worst-corner drain current needs (design review
R3), 3 and 4 uA. Every bias-only current source runs at the lowest gm/I that its headroom
allows at 1.62 V: the units mirrored from the reference (the fixed sinks, the CMFB tails, the
booster bias) at the longest length that leaves 50 mV of vds, 8 um here (a1 of core 1 at
ss_high/-40 C/1.62 V), and the CMFB's own mirror into the output sinks at 20 um, the longest
that the models bin, since its sinks sit on the outputs. For each candidate the sizing writes
the current ledger at vc_max and the noise ledger at each ledger point's tuned Vc, from a
.noise run of both cores with their outputs held, referred to the input through the node
equations at that point. The rule: of the candidates whose noise and current ledgers both hold
within 90 % of their rows' limits, the largest least margin; where none does, the least
worst-point noise among those whose current does.

The worst noise sits at ff_low/125 C, where the tuned Vc is 0.19 V and Vov = vcm - Vt is
0.59 V, so each drain carries the most current for its Gm and the mirrors, the largest term,
the most noise; the worst current sits at ff_low/-40 C/1.98 V at vc_max. Every candidate holds
both rows within 90 %, and k = 2.375 with mirrors 1.5 times as wide has the largest least
margin: 47.8 uV (20.3 %) and 384 uA (23.1 %) by the ledgers. The sign-off run on the schematic
reads 48.6 uV and 381 uA at the same points, margins of 19.0 and 23.7 %. The wider mirrors cost
1.2 uV: they leave more vds at a1, but the bias length stays 8 um with either.

These margins are what the extraction, the layout's own capacitance and the loop's later
needs can draw on. An earlier sizing with standard-threshold mirrors left about 10 % on both
(part three).

<!-- tables: generated by doc/studies/q_tradeoff_tables.py; do not edit -->
### Device and passive figures at each corner and temperature

| corner/temp | un Cox at vcm (uA/V2) | Vt (V) | mirror vdsat (V) | MIM (fF/um2) | poly, 0.69 um strip, as simulated (ohm/um) | the same over temperature (ohm/um) |
|---|---|---|---|---|---|---|
| tt/27 | 209 | 0.548 | 0.308 | 2.030 | 3154 | 3154 |
| tt/-40 | 312 | 0.621 | 0.258 | 2.030 | 3154 | 3503 |
| tt/125 | 135 | 0.441 | 0.373 | 2.030 | 3154 | 2781 |
| ss_high/-40 | 282 | 0.643 | 0.243 | 2.285 | 3627 | 4029 |
| ss_high/27 | 190 | 0.571 | 0.293 | 2.285 | 3628 | 3628 |
| ss_high/125 | 122 | 0.465 | 0.358 | 2.285 | 3627 | 3198 |
| ff_low/-40 | 342 | 0.599 | 0.274 | 1.790 | 2681 | 2978 |
| ff_low/27 | 228 | 0.525 | 0.325 | 1.790 | 2681 | 2681 |
| ff_low/125 | 147 | 0.417 | 0.391 | 1.790 | 2681 | 2364 |

### Candidates

| k (C in pF) | mirror width over the window's need | noise, worst point (uV, row 60), margin | current at vc_max, worst point (uA, row 500), margin | both within 90 % |
|---|---|---|---|---|
| 2.25 | 1.5 | 49.0 (ff_low/125/1.1), 18.4 % | 366 (ff_low/-40/1.1), 26.9 % | yes |
| 2.25 | 2 | 50.6 (ff_low/125/1.1), 15.7 % | 370 (ff_low/-40/1.1), 26.0 % | yes |
| 2.375 | 1.5 | 47.8 (ff_low/125/1.1), 20.3 % | 384 (ff_low/-40/1.1), 23.1 % | yes |
| 2.375 | 2 | 49.0 (ff_low/125/1.1), 18.4 % | 387 (ff_low/-40/1.1), 22.7 % | yes |
| 2.5 | 1.5 | 46.5 (ff_low/125/1.1), 22.5 % | 402 (ff_low/-40/1.1), 19.5 % | yes |
| 2.5 | 2 | 47.5 (ff_low/125/1.1), 20.8 % | 403 (ff_low/-40/1.1), 19.4 % | yes |

Chosen: k = 2.375, mirrors 1.5 times as wide as the window needs.

### The chosen design

| quantity | value |
|---|---|
| Q of the damped denominator (eq. 4.15 with the damping) | 1.300 |
| Q_sized (x and mirror pole included) | 1.273 |
| dynamic scaling K of node 1 | 1.476 |
| peak swing a side at 3.0 MHz, 200 mVpp in (mV) | 121 |
| C (pF) | 2.375 |
| Vc the groups are sized at, at tt (V) | 0.15 |
| Vc for 3.0 MHz at tt by the model (V) | 0.1506 |
| vc_min (V) and where it binds | 0.0247 (ff_low/-40/0.9 (flat)) |
| vc_max (V) and where it binds | 0.282 (ss_high/125/1.1 (flat)) |
| vcm (V) | 1.01 |
| window, lower edge (V) and where | 0.967 (ss_high/125/1.1) |
| window, upper edge (V) and where | 1.058 (ff_low/125/0.9) |
| R1 = R2, floating (Mohm) | 0.774 |
| fc floor of the resistors, ff_low (MHz) | 0.262 |
| gate line: R (Mohm), C (pF), pole at tt and at its fastest (kHz) | 0.759, 1.27, 165, 250 (ff_low/125/0.9) |
| bias unit length (um), least vds and where | 8, 0.338 V (tcp of core 1 at ss_high/-40/0.9, Vc 0.124 V) |
| replica drain from Vc over the range, worst (mV) | 0.62 (ff_low/125/0.9, core 1) |
| core 1: x at tt's tuned Vc | 0.197 |
| core 1: own conductance (uS) and capacitance (fF) at its outputs | 1.60, 238 |
| core 1: mirror pole (MHz) | 48 |
| core 1: drain current at tt and worst (uA) | 18.5, 39.9 |
| core 1: replica share, fixed sink (uA) | 1/10, 3 |
| core 2: x at tt's tuned Vc | 0.196 |
| core 2: own conductance (uS) and capacitance (fF) at its outputs | 2.04, 244 |
| core 2: mirror pole (MHz) | 48 |
| core 2: drain current at tt and worst (uA) | 23.5, 50.6 |
| core 2: replica share, fixed sink (uA) | 1/12, 4 |

### The Gm law with x (design review Q4)

| point, Vc | Vc (V) | x, core 1 | x, core 2 | 1 / (1 + x), cores 1 and 2 | Gm over the thesis's 2 un Cox (W/L) Vc, cores 1 and 2 |
|---|---|---|---|---|---|
| tt/27/1, vc_min | 0.0247 | 1.419 | 1.423 | 0.413, 0.413 | 0.432, 0.437 |
| tt/27/1, the tuned Vc | 0.1506 | 0.197 | 0.196 | 0.835, 0.836 | 0.866, 0.879 |
| tt/27/1, vc_max | 0.2820 | 0.063 | 0.061 | 0.940, 0.942 | 0.944, 0.958 |
| ss_high/125/0.9, vc_min | 0.0247 | 1.796 | 1.805 | 0.358, 0.356 | 0.375, 0.379 |
| ss_high/125/0.9, the tuned Vc | 0.2659 | 0.106 | 0.104 | 0.904, 0.906 | 0.939, 0.959 |
| ss_high/125/0.9, vc_max | 0.2820 | 0.094 | 0.092 | 0.914, 0.916 | 0.946, 0.966 |

### Mismatch: CMFB range (design review R3) and the drains' offsets

| core | sigma at tt (uA) | range (uA) | 4 sigma at the worst current (uA) | holds | drain sigma, tuned Vc and vc_min (mV) | Gm sigma, tuned Vc and vc_min (%) |
|---|---|---|---|---|---|---|
| 1 | 0.282 | 3 | 2.57 | yes | 2.80, 1.85 | 1.85, 7.51 |
| 2 | 0.314 | 4 | 3.09 | yes | 2.56, 1.78 | 1.70, 7.24 |

### Chord Gm at ss_high/125 C/1.62 V and vc_max with the swing (design review R5)

| group | chord Gm (uA/V) | 3.0 MHz need, C high (uA/V) | holds |
|---|---|---|---|
| gm1 | 24.75 | 24.37 | yes |
| gm4 | 64.96 | 62.38 | yes |
| gd1 | 16.71 | 16.47 | yes |
| gm3 | 84.60 | 81.01 | yes |
| gm2 | 35.31 | 34.68 | yes |
| gd2 | 16.75 | 16.47 | yes |

### Ledgers at each point

| point | tuned Vc (V) | noise (uV, row 60) | current at the tuned Vc (uA) | current at vc_max (uA, row 500) | largest noise terms (uV) |
|---|---|---|---|---|---|
| tt/27/1 | 0.1506 | 37.2 | 223 | 303 | core2 mirror 18.7, core2 triode gm3 18.3, core2 triode gm2 12.0 |
| ss_high/125/0.9 | 0.2659 | 36.6 | 235 | 241 | core2 triode gm3 19.6, core2 mirror 18.1, core2 triode gm2 12.6 |
| ff_low/-40/1.1 | 0.0907 | 40.3 | 211 | 384 | core2 mirror 19.7, core2 triode gm3 18.0, core2 cascode 14.2 |
| ff_low/125/1.1 | 0.1888 | 47.8 | 242 | 300 | core2 mirror 24.4, core2 triode gm3 22.7, core2 triode gm2 15.4 |
| ff_low/-40/0.9 | 0.0894 | 39.9 | 206 | 380 | core2 mirror 19.4, core2 triode gm3 17.9, core2 cascode 14.2 |
| ff_low/125/0.9 | 0.1851 | 47.3 | 236 | 297 | core2 mirror 24.0, core2 triode gm3 22.6, core2 triode gm2 15.4 |

<!-- end of generated tables -->

## Part two: Q of H1 on its schematic

The bench tune (benches/tune.sp with benches/polefit.py) tunes H1 to 3.0 MHz at each of the 27
points of the specification, three corners at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V,
and fits the pole pair there. The table below is from `signoff run
signoff/modulator-sky130.toml` on the sources of the commit that holds this file, printed by
doc/studies/q_points_table.py from the run's spec/values.csv. Each cell is Q with its error
against Q_sized (1.273), the figure of the q_3mhz row (limit +/-20 %).

| corner | temp (C) | Q at 1.62 V (error) | Q at 1.8 V (error) | Q at 1.98 V (error) |
|---|---|---|---|---|
| tt | -40 | 1.262 (-0.8 %) | 1.281 (+0.7 %) | 1.287 (+1.2 %) |
| tt | 27 | 1.289 (+1.3 %) | 1.322 (+3.9 %) | 1.333 (+4.7 %) |
| tt | 125 | 1.279 (+0.5 %) | 1.342 (+5.5 %) | 1.363 (+7.1 %) |
| ss_high | -40 | 1.335 (+4.9 %) | 1.353 (+6.3 %) | 1.358 (+6.7 %) |
| ss_high | 27 | 1.367 (+7.4 %) | 1.397 (+9.7 %) | 1.406 (+10.5 %) |
| ss_high | 125 | 1.372 (+7.8 %) | 1.429 (+12.3 %) | 1.447 (+13.7 %) |
| ff_low | -40 | 1.178 (-7.4 %) | 1.199 (-5.8 %) | 1.206 (-5.3 %) |
| ff_low | 27 | 1.204 (-5.4 %) | 1.239 (-2.6 %) | 1.251 (-1.7 %) |
| ff_low | 125 | 1.180 (-7.3 %) | 1.249 (-1.8 %) | 1.272 (-0.1 %) |

Q stays within -7.4 % and +13.7 % of Q_sized. It is highest at ss_high/125 C and lowest at
ff_low, and at every corner it rises with the supply, by 1.8 to 7.2 points, most at 125 C. At
ss_high the resistors are 15 % high and C 12.5 % high, so R1 and R2 carry less of each node's
conductance than the 15 % they were sized for, and Q rises; ff_low moves the other way. The
spread uses about two thirds of what the row allows on the schematic. What the extraction adds
is measured with the layout.

What this Q costs the loop's SNR is left open. The loop model that would tell (the loop bench of
the architecture, with each node's conductance measured) is not written yet, and its row
loop_snr is not measured.

## Part three: the boosters out of the signal path

The figures of this part are from the sizing and sign-off run of the change that took the
boosters out, with standard-threshold mirrors and vcm = 1.08 V; part four gives what the
low-threshold mirrors changed.

The first sizing of H1 held each of the four triode drains of a core at Vc with a booster of
its own. Its sign-off run on the schematic read noise_3mhz at 83.8 uV at ff_low/-40 C/1.62 V
and over 60 uV at 18 of the 27 points. Its ledger said why: a booster's input noise moves its
drain, and the drain's groups turn it into a current through their gds, so it refers to the
input as v_op (Vov - Vc) / Vc, 4.3 at ff_low/-40 C where the tuned Vc was 0.091 V. The eight
boosters gave 60.9 of 79.4 uV there and 38.5 of 61.8 uV at tt, a term that does not fall with
the impedance level, and they drew about 100 of the 447 uA at the current's worst point.

Each core now holds its drains with one replica loop (netlists/README.md): a triode copy of a
drain at a twelfth or a fourteenth of its current, one cascode finger, and one booster whose
output reaches the four signal cascodes through a 759 kohm poly strip and a 25 x 25 um MIM. The
booster's noise then moves all four drains alike, and the ledger gives it no differential
share. What it costs is the cascodes' gain: a drain now moves with its groups' current, so each
group's Gm is degenerated by 1 / (1 + x). x is 1.2 at vc_min at tt and 1.5 at ss_high/125 C,
0.16 at tt's tuned Vc and 0.045 to 0.068 at vc_max, so Gm at vc_min is
0.46 and 0.41 of the thesis's law there. fc no longer falls in proportion to Vc at the bottom of
the range, so vc_min rises from 0.0175 to 0.0299 V, taken from all nine ff_low points with their
own x. At the top, the groups are sized for their raw Gm at tt's x of 0.16, and x at vc_max at
ss_high/125 C is 0.068, so the slowest point keeps more of its Gm than at tt and vc_max moves
only from 0.352 to 0.347 V. The cores' output is no longer boosted either: their own conductance
is 6.5 to 8 % of the damping at the tuned Vc and about half of it at vc_min, which holds fc up at
the bottom of the range and is in the model.

Q_sized carries x and the mirror pole and no booster lag: 1.321 against 1.52 before. The tune
bench read Q within 3 % of it at tt.

The candidates of part one were sized and ledgered with these cores. The current fell by about
90 uA at its worst point with the boosters gone, so the impedance level could rise from 2 to
2.375, and the noise fell from 79.4 to 53.7 uV by the ledger at its worst point, which moved
from ff_low/-40 C to ff_low/125 C. The sign-off run reads noise_3mhz at 54.5 uV and
supply_current at 444 uA at worst on the schematic, so both rows were met, with 9.2 and 11.3 %
of margin.

Three things were found while building it, none kept in the repository: a PMOS diode as the
replica's load, as first planned, collapsed the replica loop at -40 C and 1.62 V above Vc of
about 0.25 V, where fc at vc_max read 1.58 MHz at tt (the bench tune); a cascode of 1 um cut the
output-side drains' offset from Vc by about a third, for twice the gate area; and dynamic gmin
stepping found a false operating point of H1 at ff_low/27 C/1.98 V, so every deck now finds its
operating point by source stepping (design review, weaknesses found while sizing H1).

## Part four: low-threshold mirrors

The tune bench judges its reach figures only inside the small-signal common-mode window (part
one), and the sizing's check of H1's common mode at both ends of the range failed on the design
of part three. At vc_max at ff_low/-40 C/1.62 V the output common mode read 0.840 V, 240 mV
below vcm, and 0.973 and 1.008 V at tt and ss_high at -40 C/1.62 V. The standard PMOS diode of
each mirror has a threshold of 1.10 V there and needed a VSG of 1.345 V for its current, so a1
of core 2 sat at 0.275 V, the cascode XM5 had 10 mV of vds and d1 sagged to 0.265 V against
Vc = 0.347 V. d1 then carried less than d3, and once core 2's CMFB had turned its sinks off the
output common mode fell until the Gd2 and Gm4 groups, whose gates sit on the outputs, gave up
the difference. A wider mirror cannot fix this, because the threshold alone takes 1.1 V of the
1.62 V supply.

The mirrors XM9, XM10, XM13 and XM14 are now sky130_fd_pr__pfet_01v8_lvt. With the sizes of
part three a probe run (not kept) found the largest output common-mode error at either end of
the range, over the 27 points, 21.5 mV. At the same current density the low-threshold device's
vdsat is higher (0.308 V against 0.268 V at tt), so the window's upper edge fell by about 75 mV
and the sizing chose Vc = 0.15 V and vcm = 1.01 V at tt (part one). The lower vcm lowers every
triode device's Vov, so a drain carries less current for its Gm:

| figure | standard mirrors (part three) | low-threshold mirrors |
|---|---|---|
| vcm, Vc at tt (V) | 1.08, 0.18 | 1.01, 0.15 |
| Vc range (V) | 0.0299 to 0.347 | 0.0247 to 0.282 |
| Q_sized | 1.321 | 1.273 |
| x at tt's tuned Vc | 0.160 | 0.197 |
| noise ledger, worst (uV) | 53.7 | 47.8 |
| current ledger at vc_max, worst (uA) | 449 | 384 |
| noise_3mhz on the schematic, worst (uV) | 54.5 | 48.6 |
| supply_current on the schematic, worst (uA) | 444 | 381 |
| q_3mhz on the schematic (%) | -7.9 to +11.0 | -7.4 to +13.7 |
| largest output common-mode error at the range's ends (mV) | 240 | 25.4 |

The price is x: at the lower Vc the cascodes degenerate Gm more, so the cores' own conductance,
which x does not scale, takes a larger share of each node's (11 and 14 % at tt's tuned Vc,
and up to 17 and 21 % at ss_high in the stretch rows of the sign-off run, against the 15 %
aimed at). The layout of the cores must draw the low-threshold implant around the mirrors.

