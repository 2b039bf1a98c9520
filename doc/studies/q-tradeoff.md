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
is 1.321 against 1.30 of the damping alone.

### Vc, vcm and the window

At each point the triode devices must stay in their law at the trough of the swing: vdsat at
VGS = vcm - swing must exceed that point's tuned Vc by 50 mV, and at ss_high/125 C/1.62 V it
must also exceed vc_max (design review D5 and R5). At the peak of the swing the PMOS mirror's
output needs its vdsat plus 50 mV below the supply. The sizing tries Vc for 3.0 MHz at tt from
0.22 V down in 10 mV steps and keeps the highest whose window holds with 30 mV on each side,
because a higher Vc lowers (Vov - Vc) / Vc, the factor that scales the triode noise. That is
0.18 V, with vcm at 1.08 V. This first pass estimates each point's tuned Vc with x by a hand
formula, x = n UT (Vov - Vc) / (Vov Vc - Vc^2 / 2). After the cores are run, the window is
judged again with the tuned Vc and vc_max that their tables give: the lower edge binds at
ss_high/125 C/1.98 V (1.044 V) and the upper at ss_high/125 C/1.62 V (1.134 V), 36 and 54 mV
from vcm. At ss_high/125 C/1.62 V with each group's gates swung by the node swing, every
group's chord Gm at vc_max lies above its 3.0 MHz need with C at its high corner (table below).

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
ff_low/-40 C/1.62 V with R as simulated: 0.0299 to 0.347 V. At vc_min x is 1.2 at tt and 1.5 at
ss_high/125 C, so Gm is 0.46 and 0.41 of the thesis's law there; at vc_max it is 0.96 and 0.94.
x at each point's tuned Vc stays at or below 0.265 (the sizing refuses above 0.35, design
review Q4). The cores' own conductance is 6.5 to 8 % of their damping groups' at tt's tuned Vc and
44 to 53 % at vc_min, where the cascodes give the least gain; it holds fc up at vc_min, and the
range takes it in.

### C, the mirrors and the currents

C is the impedance level: every Gm and C scaled by k leaves H1(s) unchanged and lowers the
triode, mirror and resistor noise as 1/sqrt(k), while the current grows with k. The sizing
tries k = 2.25, 2.375 and 2.5 with mirrors 1.5 or 2 times as wide as the window needs. Current
that does not flow in the signal drains is cut first: the replica draws a twelfth or a
fourteenth of a drain, the booster's tail is 4 uA, and each fixed sink (the CMFB's range) is
1.25 times what 4 sigma of the mismatch at the worst-corner drain current needs (design review
R3), 5.5 and 5 uA. Every bias-only current source runs at the lowest gm/I that its headroom
allows at 1.62 V: the units mirrored from the reference (the fixed sinks, the CMFB tails, the
booster bias) at the longest length that leaves 50 mV of vds, 8 um here (a1 of core 1 at
ss_high/-40 C/1.62 V), and the CMFB's own mirror into the output sinks at 20 um, the longest
that the models bin, since its sinks sit on the outputs. For each candidate the sizing writes
the current ledger at vc_max and the noise ledger at each ledger point's tuned Vc, from a
.noise run of both cores with their outputs held, referred to the input through the node
equations at that point. The rule: of the candidates whose noise and current ledgers both hold
within 90 % of their rows' limits, the largest least margin; where none does, the least
worst-point noise among those whose current does.

The worst noise sits at ff_low/125 C, where the tuned Vc is 0.23 V and Vov = vcm - Vt is
0.66 V, so each drain carries the most current for its Gm and the mirrors, the largest term,
the most noise; the worst current sits at ff_low/-40 C/1.98 V at vc_max. k = 2.375 with mirrors
1.5 times as wide is chosen, the only candidate that holds both: 53.7 uV (10.5 %) and 449 uA
(10.2 %) by the ledgers. The sign-off run on the schematic reads 54.5 uV and 444 uA at the
same points (part two), margins of 9.2 and 11.3 %, so the noise row is 0.5 uV short of the
10 % aimed at. The wider mirrors cost 0.9 uV: they leave more vds at a1, but the bias length
stays 8 um with either.

The next lever is a vcm that follows the input devices' threshold. Scaled on the ledger at
ff_low/125 C/1.98 V, with vcm lowered by the 131 mV that Vt falls there against tt (the triode
terms by Vov, 0.80, and the mirror currents by Vov - Vc/2, 0.76, their noise power by that or
its square root), the noise would read 48.5 to 49.9 uV instead of 53.7. The threshold rises at
-40 C, though (0.599 V at ff_low against 0.548 V at tt), and the same rule would raise the
triode current at ff_low/-40 C/1.98 V at vc_max by about 17 %, past the current row, so the vcm
would have to follow the threshold's process spread and its fall with temperature only above 27
C. The coarse-tuning bank of the later release would narrow the tuned Vc's spread instead.

<!-- tables: generated by doc/studies/q_tradeoff_tables.py; do not edit -->
### Device and passive figures at each corner and temperature

| corner/temp | un Cox at vcm (uA/V2) | Vt (V) | mirror vdsat (V) | MIM (fF/um2) | poly, 0.69 um strip, as simulated (ohm/um) | the same over temperature (ohm/um) |
|---|---|---|---|---|---|---|
| tt/27 | 206 | 0.548 | 0.268 | 2.030 | 3154 | 3154 |
| tt/-40 | 309 | 0.621 | 0.233 | 2.030 | 3154 | 3503 |
| tt/125 | 131 | 0.441 | 0.311 | 2.030 | 3154 | 2781 |
| ss_high/-40 | 280 | 0.643 | 0.235 | 2.285 | 3627 | 4029 |
| ss_high/27 | 187 | 0.571 | 0.270 | 2.285 | 3628 | 3628 |
| ss_high/125 | 118 | 0.465 | 0.314 | 2.285 | 3627 | 3198 |
| ff_low/-40 | 338 | 0.599 | 0.231 | 1.790 | 2681 | 2978 |
| ff_low/27 | 224 | 0.525 | 0.265 | 1.790 | 2681 | 2681 |
| ff_low/125 | 144 | 0.417 | 0.309 | 1.790 | 2681 | 2364 |

### Candidates

| k (C in pF) | mirror width over the window's need | noise, worst point (uV, row 60), margin | current at vc_max, worst point (uA, row 500), margin | both within 90 % |
|---|---|---|---|---|
| 2.25 | 1.5 | 55.1 (ff_low/125/1.1), 8.2 % | 428 (ff_low/-40/1.1), 14.3 % | no |
| 2.25 | 2 | 56.0 (ff_low/125/1.1), 6.6 % | 429 (ff_low/-40/1.1), 14.3 % | no |
| 2.375 | 1.5 | 53.7 (ff_low/125/1.1), 10.5 % | 449 (ff_low/-40/1.1), 10.2 % | yes |
| 2.375 | 2 | 54.6 (ff_low/125/1.1), 9.1 % | 449 (ff_low/-40/1.1), 10.1 % | no |
| 2.5 | 1.5 | 52.9 (ff_low/125/1.1), 11.8 % | 469 (ff_low/-40/1.1), 6.2 % | no |
| 2.5 | 2 | 53.5 (ff_low/125/1.1), 10.8 % | 467 (ff_low/-40/1.1), 6.5 % | no |

Chosen: k = 2.375, mirrors 1.5 times as wide as the window needs.

### The chosen design

| quantity | value |
|---|---|
| Q of the damped denominator (eq. 4.15 with the damping) | 1.300 |
| Q_sized (x and mirror pole included) | 1.321 |
| dynamic scaling K of node 1 | 1.476 |
| peak swing a side at 3.0 MHz, 200 mVpp in (mV) | 121 |
| C (pF) | 2.375 |
| Vc the groups are sized at, at tt (V) | 0.18 |
| Vc for 3.0 MHz at tt by the model (V) | 0.1821 |
| vc_min (V) and where it binds | 0.0299 (ff_low/-40/0.9 (flat)) |
| vc_max (V) and where it binds | 0.3473 (ss_high/125/1.1 (flat)) |
| vcm (V) | 1.08 |
| window, lower edge (V) and where | 1.044 (ss_high/125/1.1) |
| window, upper edge (V) and where | 1.134 (ss_high/125/0.9) |
| R1 = R2, floating (Mohm) | 0.774 |
| fc floor of the resistors, ff_low (MHz) | 0.262 |
| gate line: R (Mohm), C (pF), pole at tt and at its fastest (kHz) | 0.759, 1.27, 165, 250 (ff_low/125/0.9) |
| bias unit length (um), least vds and where | 8, 0.304 V (a1 of core 1 at ss_high/-40/0.9, Vc 0.148 V) |
| replica drain from Vc over the range, worst (mV) | 0.62 (ff_low/125/0.9, core 2) |
| core 1: x at tt's tuned Vc | 0.160 |
| core 1: own conductance (uS) and capacitance (fF) at its outputs | 0.95, 246 |
| core 1: mirror pole (MHz) | 48 |
| core 1: drain current at tt and worst (uA) | 21.3, 47.2 |
| core 1: replica share, fixed sink (uA) | 1/12, 5.5 |
| core 2: x at tt's tuned Vc | 0.160 |
| core 2: own conductance (uS) and capacitance (fF) at its outputs | 1.16, 251 |
| core 2: mirror pole (MHz) | 49 |
| core 2: drain current at tt and worst (uA) | 26.9, 59.5 |
| core 2: replica share, fixed sink (uA) | 1/14, 5 |

### The Gm law with x (design review Q4)

| point, Vc | Vc (V) | x, core 1 | x, core 2 | 1 / (1 + x), cores 1 and 2 | Gm over the thesis's 2 un Cox (W/L) Vc, cores 1 and 2 |
|---|---|---|---|---|---|
| tt/27/1, vc_min | 0.0299 | 1.160 | 1.163 | 0.463, 0.462 | 0.468, 0.473 |
| tt/27/1, the tuned Vc | 0.1821 | 0.160 | 0.160 | 0.862, 0.862 | 0.878, 0.889 |
| tt/27/1, vc_max | 0.3473 | 0.045 | 0.044 | 0.957, 0.957 | 0.946, 0.956 |
| ss_high/125/0.9, vc_min | 0.0299 | 1.458 | 1.465 | 0.407, 0.406 | 0.417, 0.422 |
| ss_high/125/0.9, the tuned Vc | 0.3294 | 0.076 | 0.077 | 0.929, 0.929 | 0.951, 0.964 |
| ss_high/125/0.9, vc_max | 0.3473 | 0.067 | 0.068 | 0.937, 0.936 | 0.956, 0.969 |

### Mismatch: CMFB range (design review R3) and the drains' offsets

| core | sigma at tt (uA) | range (uA) | 4 sigma at the worst current (uA) | holds | drain sigma, tuned Vc and vc_min (mV) | Gm sigma, tuned Vc and vc_min (%) |
|---|---|---|---|---|---|---|
| 1 | 0.453 | 5.5 | 4.87 | yes | 3.22, 2.00 | 1.60, 6.52 |
| 2 | 0.369 | 5 | 4.26 | yes | 3.51, 2.24 | 1.75, 7.32 |

### Chord Gm at ss_high/125 C/1.62 V and vc_max with the swing (design review R5)

| group | chord Gm (uA/V) | 3.0 MHz need, C high (uA/V) | holds |
|---|---|---|---|
| gm1 | 24.83 | 24.37 | yes |
| gm4 | 65.31 | 62.38 | yes |
| gd1 | 16.85 | 16.47 | yes |
| gm3 | 84.89 | 81.01 | yes |
| gm2 | 35.09 | 34.68 | yes |
| gd2 | 16.82 | 16.47 | yes |

### Ledgers at each point

| point | tuned Vc (V) | noise (uV, row 60) | current at the tuned Vc (uA) | current at vc_max (uA, row 500) | largest noise terms (uV) |
|---|---|---|---|---|---|
| tt/27/1 | 0.1821 | 41.9 | 259 | 351 | core2 mirror 23.5, core2 triode gm3 19.3, core1 mirror 13.5 |
| ss_high/125/0.9 | 0.3294 | 40.8 | 269 | 275 | core2 mirror 22.1, core2 triode gm3 21.0, core2 triode gm2 13.0 |
| ff_low/-40/1.1 | 0.1087 | 45.7 | 246 | 449 | core2 mirror 25.5, core2 triode gm3 19.0, core1 mirror 14.6 |
| ff_low/125/1.1 | 0.2277 | 53.7 | 272 | 337 | core2 mirror 30.9, core2 triode gm3 23.7, core1 mirror 17.9 |
| ff_low/-40/0.9 | 0.1077 | 45.2 | 242 | 402 | core2 mirror 25.2, core2 triode gm3 18.9, core1 mirror 14.3 |
| ff_low/125/0.9 | 0.2257 | 53.2 | 268 | 334 | core2 mirror 30.6, core2 triode gm3 23.6, core1 mirror 17.6 |

<!-- end of generated tables -->

## Part two: Q of H1 on its schematic

The bench tune (benches/tune.sp with benches/polefit.py) tunes H1 to 3.0 MHz at each of the 27
points of the specification, three corners at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V,
and fits the pole pair there. The table below is from `signoff run
signoff/modulator-sky130.toml` on the sources of the commit that holds this file, printed by
doc/studies/q_points_table.py from the run's spec/values.csv. Each cell is Q with its error
against Q_sized (1.321), the figure of the q_3mhz row (limit +/-20 %).

| corner | temp (C) | Q at 1.62 V (error) | Q at 1.8 V (error) | Q at 1.98 V (error) |
|---|---|---|---|---|
| tt | -40 | 1.300 (-1.6 %) | 1.311 (-0.7 %) | 1.318 (-0.2 %) |
| tt | 27 | 1.334 (+1.0 %) | 1.352 (+2.4 %) | 1.361 (+3.0 %) |
| tt | 125 | 1.354 (+2.5 %) | 1.382 (+4.6 %) | 1.393 (+5.5 %) |
| ss_high | -40 | 1.372 (+3.9 %) | 1.383 (+4.7 %) | 1.389 (+5.2 %) |
| ss_high | 27 | 1.404 (+6.3 %) | 1.421 (+7.6 %) | 1.429 (+8.2 %) |
| ss_high | 125 | 1.428 (+8.1 %) | 1.455 (+10.1 %) | 1.466 (+11.0 %) |
| ff_low | -40 | 1.217 (-7.9 %) | 1.227 (-7.1 %) | 1.233 (-6.6 %) |
| ff_low | 27 | 1.254 (-5.1 %) | 1.271 (-3.8 %) | 1.279 (-3.2 %) |
| ff_low | 125 | 1.271 (-3.8 %) | 1.297 (-1.8 %) | 1.308 (-0.9 %) |

Q stays within -7.9 % and +11.0 % of Q_sized. It is highest at ss_high/125 C and lowest at
ff_low/-40 C, and at every corner it rises with the supply by 1 to 3 %. At ss_high the
resistors are 15 % high and C 12.5 % high, so R1 and R2 carry less of each node's conductance
than the 15 % they were sized for, and Q rises; ff_low moves the other way. The spread is wider
than the -4.1 to +4.7 % of the per-drain boosters, whose lag raised Q most where it was lowest,
and uses about half of what the row allows on the schematic. What the extraction adds is
measured with the layout.

What this Q costs the loop's SNR is left open. The loop model that would tell (the loop bench of
the architecture, with each node's conductance measured) is not written yet, and its row
loop_snr is not measured.

## Part three: the boosters out of the signal path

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
0.16 at tt's tuned Vc and 0.045 to 0.068 at vc_max (part one's law table), so Gm at vc_min is
0.46 and 0.41 of the thesis's law there. fc no longer falls in proportion to Vc at the bottom of
the range, so vc_min rises from 0.0175 to 0.0299 V, taken from all nine ff_low points with their
own x. At the top, the groups are sized for their raw Gm at tt's x of 0.16, and x at vc_max at
ss_high/125 C is 0.068, so the slowest point keeps more of its Gm than at tt and vc_max moves
only from 0.352 to 0.347 V. The cores' output is no longer boosted either: their own conductance
is 6.5 to 8 % of the damping at the tuned Vc and about half of it at vc_min, which holds fc up at
the bottom of the range and is in the model.

Q_sized carries x and the mirror pole and no booster lag: 1.321 against 1.52 before. The tune
bench reads Q within 3 % of it at tt (part two).

The candidates of part one were sized and ledgered with these cores. The current fell by about
90 uA at its worst point with the boosters gone, so the impedance level could rise from 2 to
2.375, and the noise fell from 79.4 to 53.7 uV by the ledger at its worst point, which moved
from ff_low/-40 C to ff_low/125 C. The sign-off run reads noise_3mhz at 54.5 uV and
supply_current at 444 uA at worst on the schematic, so both rows are met, with 9.2 and 11.3 %
of margin; part one names the next lever for the noise.

Three things were found while building it, none kept in the repository: a PMOS diode as the
replica's load, as first planned, collapsed the replica loop at -40 C and 1.62 V above Vc of
about 0.25 V, where fc at vc_max read 1.58 MHz at tt (the bench tune); a cascode of 1 um cut the
output-side drains' offset from Vc by about a third, for twice the gate area; and dynamic gmin
stepping found a false operating point of H1 at ff_low/27 C/1.98 V, so every deck now finds its
operating point by source stepping (design review, weaknesses found while sizing H1).
