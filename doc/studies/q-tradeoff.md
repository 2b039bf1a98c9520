# Q trade-off

## Part one: how H1 is sized on SKY130

H1 is built from two merged cores, one a node (netlists/README.md). Its sizing is the code in
src/betweenkitsgmc/sizing_h1.py, run by `python -m betweenkitsgmc.sizing --kit sky130`, which
writes build/sizing/sky130.json. Every figure below is from that run on the sources of the
commit that holds this file. The tables at the end are printed from the JSON by
doc/studies/q_tradeoff_tables.py, and tests/test_docs.py fails when they differ.

The sizing works at five points of the specification's corners: tt at 27 C and 1.8 V, ss_high
at 125 C and at -40 C (1.62 V), and ff_low at -40 C and at 125 C (1.98 V). At each point one
ngspice run measures un Cox and vdsat of a triode reference device, the vdsat of a mirror
device at the mirrors' current density, the MIM capacitance per area and the poly resistance
per length. Note that the poly resistance does not move with temperature in these runs, only
with the res corner.

### Q and the damping

The damped denominator is sized for Q = 1.3 with equal conductance on both nodes. The damping
groups Gd1 and Gd2 carry 85 % of each node's conductance and R1 and R2 the other 15 % at the
tuned point at tt (design review D1). Node 1 is then rescaled by the thesis's dynamic-scaling
rule ("Design and validation of a Gm-C bandpass sigma-delta modulator dedicated to front-end
ultrasonic receivers", section 4.2.3.2), which here gives K = 1.48, so both nodes swing alike
while H1(s) is unchanged.

Q_sized is the Q of the dominant pole pair with each core's regulated-cascode lag and mirror
pole included (design review R2). The lag of a core is (s + wu) / (s (1 + x) + wu) with x the
sum of the triode gds over the cascode's gm and wu the booster's unity-gain frequency, and the
mirror's pole acts on half of the output current. Both come from hand formulas on the nominal
sizes. They raise Q from 1.30 to 1.52. The cascodes are widened with each core's current to
2 um a uA, which brings x to 0.187. This is above the 0.15 that the review aimed at. In weak
inversion x cannot fall below about n UT (Vov - Vc) / (Vov Vc - Vc^2 / 2), 0.16 at the tuned
point at tt, so a wider cascode gains little. The Q budget carries the lag instead.

A lower Q swings the nodes less and widens the common-mode window. A probe run of the same
sizing with Q = 1.1 (not kept in the repository) moved the swing from 121 to 102 mV a side and
let the sizing raise Vc at tt from 0.17 to 0.19 V and vcm from 1.08 to 1.12 V. The worst-point
noise stayed at 77 uV and the current at vc_max rose to between 467 and 564 uA over the
candidates, so Q = 1.3 is kept. What Q costs the loop's SNR is left open until the loop model
exists.

### Vc, vcm and the window

At each point the triode devices must stay in their law at the trough of the swing: vdsat at
VGS = vcm - swing must exceed that point's tuned Vc by 50 mV, and at ss_high/125 C it must
also exceed vc_max (design review D5 and R5). At the peak of the swing the PMOS mirror's output
needs its vdsat plus 50 mV below the supply at 1.62 V. The sizing tries Vc for 3.0 MHz at tt
from 0.22 V down in 10 mV steps and keeps the highest whose window holds with 30 mV on each
side, because a higher Vc lowers (Vov - Vc) / Vc, the factor that scales the triode and booster
noise. That is 0.17 V, with vcm at 1.08 V. Both edges that bind sit at ss_high/125 C. A run at
that point with each group's gates swung by the node swing gives every group's chord Gm at
vc_max above its 3.0 MHz need with C at its high corner (table below).

The allowed Vc range follows from the same model: vc_max gives 3.0 MHz plus 5 % at the slowest
point and vc_min gives 0.75 MHz less 10 % at the fastest, with the resistors' own conductance
at each point. The floor that the resistors alone hold, 1/(2 pi C sqrt(R1 R2)), is 0.23 MHz at
ff_low/125 C, below the 0.375 MHz that design review D2 asks for.

### C and the booster current

C is the impedance level: every Gm and C scaled by k leaves H1(s) unchanged and lowers the
triode, mirror and resistor noise as 1/sqrt(k), while the current grows with k. The boosters'
noise does not fall with k (design review R1), so their tail current is a sizing variable of
its own. The sizing tries k = 2, 2.25 and 2.5 with booster tails of 4 or 8 uA in core 1 and
8 uA in core 2. For each it sizes H1, sets each core's fixed sink (the CMFB's range) to 1.5
times what 4 sigma of the mismatch at the worst-corner drain current needs (design review R3),
and writes the current ledger at vc_max and the noise ledger at each point's own tuned Vc. The
noise ledger takes every device's noise current from a .noise run of each core with its outputs
held, and refers it to the input through the thesis's node equations. The rule is to keep the
candidates whose worst current is within 90 % of the 500 uA row and to take the least
worst-point noise among them.

No candidate holds the noise row. At its worst point, ff_low at -40 C, the tuned Vc is 0.091 V
and (Vov - Vc) / Vc reaches about 4.3, so the booster noise of core 2, which adds on the shared
drains, is the largest term. More booster current lowers it (8 uA tails give 6 uV less than
4 uA at the same k), and a larger k lowers the rest, but each step costs current at vc_max at
the same point, where the triode current is largest. The chosen design has 79.4 uV at
ff_low/-40 C and 61.8 uV at tt against the 60 uV row, and 448 uA against the 500 uA row. The
mirrors are drawn twice as wide as the window needs, for the headroom of their diodes at
ff_low/-40 C/1.62 V (netlists/README.md), which adds about 2 uV to the noise ledger at tt.

Other booster designs were tried in probe runs while this sizing was written, none kept in the
repository. The two-stage opamp of gm_cell as the booster (1.5 uA tail) gave 105 uV at tt at
k = 1.3. Nmos loads of w=2 l=16 in the booster lowered the noise by up to 8 uV but let the first
stage collapse at vc_min at 125 C, so the loads are w=3 l=6. Booster tails of 12 uA in core 2
needed wider loads, which gave back the gain, and reached 501 uA.

<!-- tables: generated by doc/studies/q_tradeoff_tables.py; do not edit -->
### Device and passive figures at each point

| point | un Cox at vcm (uA/V2) | Vt (V) | mirror vdsat (V) | MIM (fF/um2) | poly, 0.69 um strip (ohm/um) |
|---|---|---|---|---|---|
| tt | 206 | 0.548 | 0.268 | 2.030 | 3154 |
| ss_hot | 118 | 0.465 | 0.314 | 2.285 | 3627 |
| ss_cold | 280 | 0.643 | 0.235 | 2.285 | 3627 |
| ff_cold | 338 | 0.599 | 0.231 | 1.790 | 2681 |
| ff_hot | 144 | 0.417 | 0.309 | 1.790 | 2681 |

### Candidates

| k (C in pF) | booster tails, core 1 and 2 (uA) | noise, worst point (uV) | current at vc_max, worst point (uA) | current within 450 uA |
|---|---|---|---|---|
| 2 | 4, 8 | 84.9 (ff_cold) | 432 (ff_cold) | yes |
| 2 | 8, 8 | 79.4 (ff_cold) | 448 (ff_cold) | yes |
| 2.25 | 4, 8 | 82.5 (ff_cold) | 471 (ff_cold) | no |
| 2.25 | 8, 8 | 76.8 (ff_cold) | 487 (ff_cold) | no |
| 2.5 | 4, 8 | 80.7 (ff_cold) | 508 (ff_cold) | no |
| 2.5 | 8, 8 | 75.0 (ff_cold) | 524 (ff_cold) | no |

Chosen: k = 2, booster tails 8 and 8 uA.

### The chosen design

| quantity | value |
|---|---|
| Q of the damped denominator, before the lag | 1.300 |
| Q_sized (cascode lag and mirror pole included) | 1.522 |
| dynamic scaling K of node 1 | 1.476 |
| peak swing a side at 3.0 MHz, 200 mVpp in (mV) | 121 |
| C (pF) | 2 |
| Vc for 3.0 MHz at tt (V) | 0.17 |
| vc_min, vc_max (V) | 0.0175, 0.3523 |
| vcm (V) | 1.08 |
| window, lower edge (V) | 1.046 |
| window, upper edge (V) and where | 1.134 (ss_hot) |
| R1 = R2, floating (Mohm) | 0.920 |
| fc floor at ff_hot (MHz) | 0.231 |
| core 1: x = sum gds / gm of the cascode | 0.187 |
| core 1: booster unity gain, mirror pole (MHz) | 25, 41 |
| core 1: drain current at tt and worst (uA) | 16.8, 38.9 |
| core 2: x = sum gds / gm of the cascode | 0.187 |
| core 2: booster unity gain, mirror pole (MHz) | 25, 40 |
| core 2: drain current at tt and worst (uA) | 21.2, 49.2 |

### CMFB range (design review R3)

| core | sigma at tt (uA) | range (uA) | 4 sigma at the worst current (uA) | holds |
|---|---|---|---|---|
| 1 | 0.447 | 5 | 4.41 | yes |
| 2 | 0.538 | 6 | 5.26 | yes |

### Chord Gm at ss_hot and vc_max with the swing (design review R5)

| group | chord Gm (uA/V) | 3.0 MHz need, C high (uA/V) | holds |
|---|---|---|---|
| gm1 | 21.06 | 20.52 | yes |
| gm4 | 54.69 | 52.53 | yes |
| gd1 | 14.35 | 13.87 | yes |
| gm3 | 71.88 | 68.22 | yes |
| gm2 | 30.10 | 29.20 | yes |
| gd2 | 14.35 | 13.87 | yes |

### Ledgers at each point

| point | tuned Vc (V) | noise (uV, row 60) | current at the tuned Vc (uA) | current at vc_max (uA, row 500) | largest noise terms (uV) |
|---|---|---|---|---|---|
| tt | 0.1700 | 61.8 | 290 | 368 | core2 mirror 26.8, core2 triode gm3 22.6, core2 booster d3 17.3 |
| ss_hot | 0.3335 | 51.0 | 304 | 308 | core2 mirror 25.9, core2 triode gm3 24.2, core2 sink 15.3 |
| ss_cold | 0.1405 | 49.7 | 275 | 330 | core2 mirror 21.8, core2 triode gm3 19.3, core2 booster d3 13.4 |
| ff_cold | 0.0913 | 79.4 | 270 | 448 | core2 mirror 27.9, core2 booster d3 27.1, core2 booster d4 27.1 |
| ff_hot | 0.2148 | 76.5 | 303 | 363 | core2 mirror 33.5, core2 triode gm3 27.0, core2 booster d3 21.4 |

<!-- end of generated tables -->

## Part two: Q of H1 on its schematic

The bench tune (benches/tune.sp with benches/polefit.py) tunes H1 to 3.0 MHz at each of the 27
points of the specification, three corners at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V,
and fits the pole pair there. The table below is from `signoff run
signoff/modulator-sky130.toml --only spec` on the sources of the commit that holds this file,
printed by doc/studies/q_points_table.py from the run's spec/values.csv. Each cell is Q with its
error against Q_sized, the figure of the q_3mhz row (limit +/-20 %).

| corner | temp (C) | Q at 1.62 V (error) | Q at 1.8 V (error) | Q at 1.98 V (error) |
|---|---|---|---|---|
| tt | -40 | 1.523 (+0.1 %) | 1.535 (+0.9 %) | 1.542 (+1.3 %) |
| tt | 27 | 1.532 (+0.6 %) | 1.550 (+1.9 %) | 1.559 (+2.4 %) |
| tt | 125 | 1.521 (-0.1 %) | 1.549 (+1.8 %) | 1.561 (+2.6 %) |
| ss_high | -40 | 1.569 (+3.1 %) | 1.580 (+3.8 %) | 1.586 (+4.2 %) |
| ss_high | 27 | 1.568 (+3.0 %) | 1.585 (+4.1 %) | 1.593 (+4.7 %) |
| ss_high | 125 | 1.550 (+1.9 %) | 1.575 (+3.5 %) | 1.586 (+4.2 %) |
| ff_low | -40 | 1.459 (-4.1 %) | 1.472 (-3.3 %) | 1.478 (-2.9 %) |
| ff_low | 27 | 1.474 (-3.2 %) | 1.493 (-1.9 %) | 1.501 (-1.4 %) |
| ff_low | 125 | 1.469 (-3.5 %) | 1.498 (-1.6 %) | 1.510 (-0.8 %) |

Q stays within -4.1 % and +4.7 % of Q_sized. It is highest at ss_high and lowest at
ff_low/-40 C, and at every corner it rises with the supply by 1 to 3 %. The causes were not
separated. The spread uses about a quarter of what the row allows on the schematic, and what
the extraction adds is measured with the layout.

What this Q costs the loop's SNR is left open. The loop model that would tell (the loop bench of
the architecture, with each node's conductance measured) is not written yet, and its row
loop_snr is not measured.
