# Corner crossings on SKY130

H1 depends on both the process and the passives. Gm follows the process, fc follows C, and at
vc_min it also follows R1 and R2. The specification's corners push the process and the passives
the same way (ss with high R and C, ff with low R and C), but the kit also allows them to move
apart. This study tunes H1 at the two crossings that push them apart, ss with low R and C
(ss_low) and ff with high R and C (ff_high), at each of the nine combinations of -40, 27 and
125 C with 1.62, 1.8 and 1.98 V.

Sign-off's corner decks use the kit's combined library, and under ngspice 45 its res_xhigh_po
does not follow temperature because the tc1 and tc2 of the model card are not applied. The study
therefore draws R1 and R2 longer or shorter at each temperature by the factor R(T) / R(27 C) =
1 + tc1 dT + tc2 dT^2, with tc1 = -1.47e-3 /K and tc2 = 2.7e-6 /K^2 from the kit's ngspice library
(sky130_fd_pr__res_xhigh_po__base), as the sizing carries them. A strip's resistance follows its
length, and its ends are about 0.1 % of a 245 um strip, so scaling l_r1 and l_r2 scales R1 and
R2.

| temp (C) | R(T) / R(27 C) | l_r1, l_r2 (um) |
|---|---|---|
| -40 | 1.1106 | 272.633 |
| 27 | 1.0000 | 245.48 |
| 125 | 0.8819 | 216.482 |

Only R1 and R2 are scaled. The other poly resistors of H1 (RG and R8) stay as drawn and flat
over temperature, as in sign-off.

## How to run it

From the root of the checkout, with build/sizing/sky130.json and build/sizing/sky130.param.sp
in place:

    taskset -c 4,5 build/venv/bin/python doc/studies/crossings_sky130.py
    taskset -c 4,5 build/venv/bin/python doc/studies/crossings_sky130.py --flat-r

The first command scales R1 and R2 with temperature, and `--flat-r` keeps them as sized. Each
run binds its own resonator_h1 from the sizing's parameters with l_r1 and l_r2 set, writes it
into its folder under build/studies/crossings/scaled_r/ (or flat_r/), and runs the tune
testbench (benches/tune.sp with its post script benches/polefit.py) through
`betweenkitsgmc.benchrun.run_bench`, which builds the deck as sign-off does. The sizing's .param
include is copied once into the same folder. The models are the kit's combined library with
corners/ss.spice and rescap/res_low__cap_low.spice for ss_low, or corners/ff.spice and
rescap/res_high__cap_high.spice for ff_high. The script runs two decks at a time, each ngspice
on one thread, reports each run as it finishes and prints the table at the end. A run that
fails keeps its row, with the error in place of the figures.

Both forms were run once, outside CI, on commit d83b8fc with the working-tree changes of the
reach window, the gain row and the low-threshold mirrors. On this machine the R-scaled run took
59 s and the flat-R run 60 s of wall time, pinned to two cores while other simulations used the
rest. The study is not part of CI. Every figure below is from these two runs, on the schematic.

## Results with R1 and R2 over temperature

| crossing | temp (C) | vdd (V) | Vc tuned (V) | fc at vc_max (MHz) | fc at vc_min (MHz) | Q error (%) | noise (uV) | current, largest (uA) | gain error (%) | out CM, tuned (V) | out CM at vc_max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low | -40 | 1.62 | 0.1018 | 8.697 | 0.5916 | -1.568 | 36.07 | 276.2 | -1.35 | 1 | 0.9989 |
| ss_low | -40 | 1.8 | 0.1024 | 8.78 | 0.5831 | -0.3468 | 36.36 | 282.7 | 0.2847 | 1.009 | 1.007 |
| ss_low | -40 | 1.98 | 0.103 | 8.837 | 0.577 | 0.04119 | 36.61 | 288 | 0.9603 | 1.015 | 1.014 |
| ss_low | 27 | 1.62 | 0.1428 | 6.286 | 0.4762 | -0.7265 | 39.27 | 257.9 | -2.012 | 1.005 | 1.002 |
| ss_low | 27 | 1.8 | 0.1438 | 6.281 | 0.468 | 1.267 | 39.53 | 262.9 | 0.4743 | 1.013 | 1.011 |
| ss_low | 27 | 1.98 | 0.1444 | 6.277 | 0.4649 | 1.926 | 39.73 | 266.9 | 1.447 | 1.019 | 1.017 |
| ss_low | 125 | 1.62 | 0.2111 | 4.127 | 0.4914 | -2.291 | 44.16 | 234.1 | -5.765 | 1.012 | 1.008 |
| ss_low | 125 | 1.8 | 0.2133 | 4.085 | 0.4788 | 1.345 | 44.36 | 238 | -1.375 | 1.02 | 1.018 |
| ss_low | 125 | 1.98 | 0.2147 | 4.064 | 0.473 | 2.542 | 44.52 | 241.1 | 0.2762 | 1.026 | 1.025 |
| ff_high | -40 | 1.62 | 0.1112 | 8.284 | 0.485 | 1.005 | 33.42 | 364.3 | -2.764 | 0.9994 | 0.9963 |
| ff_high | -40 | 1.8 | 0.1122 | 8.306 | 0.4752 | 2.964 | 33.7 | 373.9 | -0.3495 | 1.01 | 1.007 |
| ff_high | -40 | 1.98 | 0.113 | 8.317 | 0.4686 | 3.573 | 33.92 | 381.3 | 0.5957 | 1.018 | 1.015 |
| ff_high | 27 | 1.62 | 0.1564 | 5.773 | 0.3597 | 2.03 | 36.09 | 327.9 | -3.136 | 1.005 | 1 |
| ff_high | 27 | 1.8 | 0.1579 | 5.741 | 0.3515 | 5.344 | 36.35 | 335.2 | 0.6648 | 1.015 | 1.012 |
| ff_high | 27 | 1.98 | 0.1588 | 5.722 | 0.347 | 6.388 | 36.55 | 340.6 | 2.043 | 1.023 | 1.021 |
| ff_high | 125 | 1.62 | 0.2326 | 3.717 | 0.2992 | -1.723 | 40.28 | 289.2 | -8.497 | 1.017 | 1.011 |
| ff_high | 125 | 1.8 | 0.2361 | 3.662 | 0.2895 | 4.581 | 40.51 | 295.2 | -1.437 | 1.028 | 1.025 |
| ff_high | 125 | 1.98 | 0.2379 | 3.632 | 0.2861 | 6.617 | 40.69 | 299.5 | 1.065 | 1.036 | 1.035 |

Every run tuned to 3.0 MHz inside the Vc range, since each printed q_err_pct and
h1_gain_err_pct under their row names and none printed q_err_untuned_pct. The output common mode
lay inside its small-signal window (0.846 to 1.179 V in the sizing) at both vc_min and vc_max in
every run, so both reach figures count everywhere.

## Results with R1 and R2 as sized

At 27 C the flat-R run is the R-scaled run, and it printed the same figures. At -40 and 125 C
it differs as follows. The supply current and the output common mode agree with the R-scaled
run to within 0.1 uA and 0.1 mV and are left out.

| crossing | temp (C) | vdd (V) | Vc tuned (V) | fc at vc_max (MHz) | fc at vc_min (MHz) | Q error (%) | noise (uV) | gain error (%) |
|---|---|---|---|---|---|---|---|---|
| ss_low | -40 | 1.62 | 0.1014 | 8.71 | 0.6119 | -3.132 | 36.13 | -3.058 |
| ss_low | -40 | 1.8 | 0.1021 | 8.794 | 0.603 | -1.956 | 36.42 | -1.471 |
| ss_low | -40 | 1.98 | 0.1026 | 8.85 | 0.5973 | -1.585 | 36.67 | -0.8169 |
| ss_low | 125 | 1.62 | 0.2122 | 4.111 | 0.426 | -0.1435 | 44.07 | -3.49 |
| ss_low | 125 | 1.8 | 0.2145 | 4.069 | 0.4151 | 3.686 | 44.28 | 1.097 |
| ss_low | 125 | 1.98 | 0.2157 | 4.049 | 0.4114 | 4.945 | 44.44 | 2.814 |
| ff_high | -40 | 1.62 | 0.111 | 8.293 | 0.4955 | 0.04543 | 33.46 | -3.757 |
| ff_high | -40 | 1.8 | 0.112 | 8.315 | 0.4857 | 1.961 | 33.73 | -1.386 |
| ff_high | -40 | 1.98 | 0.1127 | 8.326 | 0.4789 | 2.556 | 33.95 | -0.4571 |
| ff_high | 125 | 1.62 | 0.2333 | 3.707 | 0.2764 | -0.4899 | 40.23 | -7.245 |
| ff_high | 125 | 1.8 | 0.2368 | 3.651 | 0.2673 | 6.008 | 40.48 | -0.001445 |
| ff_high | 125 | 1.98 | 0.2386 | 3.622 | 0.264 | 8.111 | 40.66 | 2.567 |

Every flat-R run also tuned, with the output common mode inside its window at vc_min and vc_max.

## Worst values against the rows

A point is named crossing/temperature/supply.

| row | limit | worst, R scaled | where | worst, R flat | where |
|---|---|---|---|---|---|
| fc_3mhz_reach | at least 3.0 MHz | 3.632 MHz | ff_high/125/1.98 | 3.622 MHz | ff_high/125/1.98 |
| fc_075mhz_reach | at most 0.75 MHz | 0.5916 MHz | ss_low/-40/1.62 | 0.6119 MHz | ss_low/-40/1.62 |
| q_3mhz, low end | at least -20 % | -2.291 % | ss_low/125/1.62 | -3.132 % | ss_low/-40/1.62 |
| q_3mhz, high end | at most +20 % | +6.617 % | ff_high/125/1.98 | +8.111 % | ff_high/125/1.98 |
| noise_3mhz | at most 60 uV | 44.52 uV | ss_low/125/1.98 | 44.44 uV | ss_low/125/1.98 |
| supply_current | at most 500 uA | 381.3 uA | ff_high/-40/1.98 | 381.3 uA | ff_high/-40/1.98 |
| h1_gain, low end | at least -20 % | -8.497 % | ff_high/125/1.62 | -7.245 % | ff_high/125/1.62 |
| h1_gain, high end | at most +20 % | +2.043 % | ff_high/27/1.98 | +2.814 % | ss_low/125/1.98 |

No run voided, and no row misses at either crossing in either form.

## What it shows

H1 tunes at both crossings over the whole temperature and supply range, and every locked row
and the gain row hold with margin. The slowest reach at vc_max is ff_high at 125 C and 1.98 V
(3.63 MHz against the 3.0 MHz limit), and the highest fc at vc_min is ss_low at -40 C and
1.62 V (0.59 MHz against 0.75 MHz). The input noise stays between 33 and 45 uV, well under
60 uV, and the largest supply current is 381 uA.

Scaling R1 and R2 moves mainly the figures that the resistors set. fc at vc_min falls by 2 to
3 % at -40 C and rises by 8 % (ff_high) to 15 % (ss_low) at 125 C. The Q error moves by +1.0 to
+1.6 points at -40 C and by -1.2 to -2.4 points at 125 C, and the gain error by +1.0 to +1.8
and -1.3 to -2.5 points. fc at vc_max changes by less than 0.5 %, the noise by less than 0.1 uV
and the supply current by at most 0.1 uA. Note that the resistors raise fc at vc_min only at
125 C and lower it at -40 C, where it is highest, so the flat-R run is the more pessimistic one
for fc_075mhz_reach and for the high end of q_3mhz. R scaling makes two worst values worse. The
noise rises by 0.08 uV, and the low end of the gain row at ff_high/125/1.62 falls from -7.2 to
-8.5 %, which still leaves more than 11 points to the -20 % limit. HD3 was not run at the
crossings.

## Results on the extracted H1

The same two forms were run once more on the layout of H1, outside CI, on 22 December 2026
(Tue Dec 22 19:13 to 19:24 UTC) on 460d72a with uncommitted changes. The netlist is the one that
`signoff extract` wrote to build/extracted/resonator_h1.spice from the built layout, and the
.param include is build/sizing/sky130.param.sp as before. From the root of the checkout:

    signoff extract signoff/modulator-sky130.toml resonator_h1
    taskset -c 6,7 build/venv/bin/python doc/studies/crossings_sky130.py --extracted
    taskset -c 6,7 build/venv/bin/python doc/studies/crossings_sky130.py --extracted --flat-r

With `--extracted` the script reads the extracted netlist once and writes a copy of it into
each run's folder under build/studies/crossings/extracted_scaled_r/ (or extracted_flat_r/).
For the R-scaled form, `betweenkitsgmc.extracted.scale_r1_r2` draws each of the 15 strips of R1
(n1p to n1n) and of R2 (outp to outn) longer or shorter by the factor of the first table, and
the script reports the 30 strips it scaled. The flat-R form copies the netlist unchanged. Each
run took 17 to 57 s, the -40 C runs the longest, and each form took about 5 min of wall time on
the two pinned cores with two ngspice runs at a time.

Note that the sizing of this tree takes the layout's own node capacitance (206 fF a side on node
1 and 258 fF on node 2, from src/betweenkitsgmc/kits/sky130.layout_c.json) off the MIM halves,
so its schematic carries less C than the extracted H1 and reaches the sized C only with the
layout added. The extracted netlist carries this sizing's MIM units (10.83 um on node 1 and 10.64 um
on node 2). The schematic tables above came from the sizing of the earlier tree (d83b8fc with
its working-tree changes), before that change, when the MIM halves alone carried the node's
share of C. The comparison below is therefore between two ways of reaching the same C, and it
also carries any other difference between the two sizings. The schematic was not re-run with
this tree's sizing.

### Extracted, with R1 and R2 over temperature

| crossing | temp (C) | vdd (V) | Vc tuned (V) | fc at vc_max (MHz) | fc at vc_min (MHz) | Q error (%) | noise (uV) | current, largest (uA) | gain error (%) | out CM, tuned (V) | out CM at vc_max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low | -40 | 1.62 | 0.1041 | 8.498 | 0.5719 | 1.974 | 35.66 | 278.5 | 1.054 | 0.9991 | 0.9975 |
| ss_low | -40 | 1.8 | 0.1047 | 8.581 | 0.5637 | 3.235 | 35.95 | 285.1 | 2.738 | 1.007 | 1.006 |
| ss_low | -40 | 1.98 | 0.1052 | 8.638 | 0.5581 | 3.627 | 36.2 | 290.6 | 3.431 | 1.014 | 1.013 |
| ss_low | 27 | 1.62 | 0.1458 | 6.146 | 0.4675 | 3.254 | 38.85 | 261.8 | 0.6553 | 1.004 | 1.001 |
| ss_low | 27 | 1.8 | 0.1468 | 6.143 | 0.4611 | 5.343 | 39.12 | 266.9 | 3.24 | 1.011 | 1.009 |
| ss_low | 27 | 1.98 | 0.1474 | 6.142 | 0.4563 | 6.025 | 39.33 | 271.1 | 4.249 | 1.018 | 1.016 |
| ss_low | 125 | 1.62 | 0.2153 | 4.039 | 0.5124 | 2.037 | 43.75 | 239.1 | -2.968 | 1.01 | 1.006 |
| ss_low | 125 | 1.8 | 0.2175 | 4.001 | 0.4987 | 5.881 | 43.96 | 243.3 | 1.61 | 1.018 | 1.016 |
| ss_low | 125 | 1.98 | 0.2187 | 3.981 | 0.4975 | 7.127 | 44.13 | 246.4 | 3.316 | 1.024 | 1.023 |
| ff_high | -40 | 1.62 | 0.1103 | 8.309 | 0.4965 | 3.604 | 33.54 | 372.2 | -0.9856 | 1.001 | 0.9977 |
| ff_high | -40 | 1.8 | 0.1113 | 8.333 | 0.4862 | 5.698 | 33.83 | 382.3 | 1.591 | 1.011 | 1.009 |
| ff_high | -40 | 1.98 | 0.1121 | 8.347 | 0.4791 | 6.336 | 34.05 | 390.2 | 2.591 | 1.02 | 1.017 |
| ff_high | 27 | 1.62 | 0.1555 | 5.794 | 0.367 | 4.935 | 36.21 | 336.9 | -1.19 | 1.007 | 1.002 |
| ff_high | 27 | 1.8 | 0.157 | 5.76 | 0.3585 | 8.511 | 36.48 | 344.7 | 2.889 | 1.017 | 1.014 |
| ff_high | 27 | 1.98 | 0.1579 | 5.742 | 0.3537 | 9.628 | 36.68 | 350.6 | 4.363 | 1.025 | 1.022 |
| ff_high | 125 | 1.62 | 0.2316 | 3.732 | 0.3065 | 1.156 | 40.41 | 298.6 | -6.708 | 1.019 | 1.013 |
| ff_high | 125 | 1.8 | 0.2352 | 3.676 | 0.296 | 8.01 | 40.65 | 305.3 | 0.9121 | 1.03 | 1.027 |
| ff_high | 125 | 1.98 | 0.2371 | 3.644 | 0.2924 | 10.21 | 40.83 | 309.8 | 3.608 | 1.038 | 1.038 |

Every run tuned to 3.0 MHz inside the Vc range (none printed q_err_untuned_pct), and the output
common mode lay inside its small-signal window at vc_min and vc_max in every run.

### Extracted, with R1 and R2 as sized

At 27 C the flat-R run printed the same figures as the R-scaled run. The supply current and the
output common mode printed the same at -40 and 125 C as well and are left out.

| crossing | temp (C) | vdd (V) | Vc tuned (V) | fc at vc_max (MHz) | fc at vc_min (MHz) | Q error (%) | noise (uV) | gain error (%) |
|---|---|---|---|---|---|---|---|---|
| ss_low | -40 | 1.62 | 0.1037 | 8.509 | 0.5925 | 0.3326 | 35.71 | -0.7196 |
| ss_low | -40 | 1.8 | 0.1044 | 8.592 | 0.5843 | 1.545 | 36.01 | 0.911 |
| ss_low | -40 | 1.98 | 0.1049 | 8.649 | 0.5788 | 1.923 | 36.25 | 1.587 |
| ss_low | 125 | 1.62 | 0.2164 | 4.024 | 0.4372 | 4.337 | 43.66 | -0.5665 |
| ss_low | 125 | 1.8 | 0.2185 | 3.985 | 0.4258 | 8.383 | 43.89 | 4.213 |
| ss_low | 125 | 1.98 | 0.2197 | 3.966 | 0.4221 | 9.698 | 44.06 | 5.996 |
| ff_high | -40 | 1.62 | 0.1101 | 8.316 | 0.5067 | 2.603 | 33.57 | -2.017 |
| ff_high | -40 | 1.8 | 0.1111 | 8.341 | 0.4966 | 4.648 | 33.85 | 0.5106 |
| ff_high | -40 | 1.98 | 0.1119 | 8.354 | 0.4895 | 5.272 | 34.08 | 1.493 |
| ff_high | 125 | 1.62 | 0.2323 | 3.721 | 0.2826 | 2.455 | 40.37 | -5.396 |
| ff_high | 125 | 1.8 | 0.2356 | 3.667 | 0.2728 | 9.504 | 40.63 | 2.405 |
| ff_high | 125 | 1.98 | 0.2377 | 3.635 | 0.2689 | 11.8 | 40.8 | 5.198 |

Every flat-R run also tuned, with the output common mode inside its window at vc_min and vc_max.

### Worst values on the extracted H1

| row | limit | worst, R scaled | where | worst, R flat | where |
|---|---|---|---|---|---|
| fc_3mhz_reach | at least 3.0 MHz | 3.644 MHz | ff_high/125/1.98 | 3.635 MHz | ff_high/125/1.98 |
| fc_075mhz_reach | at most 0.75 MHz | 0.5719 MHz | ss_low/-40/1.62 | 0.5925 MHz | ss_low/-40/1.62 |
| q_3mhz, low end | at least -20 % | +1.156 % | ff_high/125/1.62 | +0.3326 % | ss_low/-40/1.62 |
| q_3mhz, high end | at most +20 % | +10.21 % | ff_high/125/1.98 | +11.8 % | ff_high/125/1.98 |
| noise_3mhz | at most 60 uV | 44.13 uV | ss_low/125/1.98 | 44.06 uV | ss_low/125/1.98 |
| supply_current | at most 500 uA | 390.2 uA | ff_high/-40/1.98 | 390.2 uA | ff_high/-40/1.98 |
| h1_gain, low end | at least -20 % | -6.708 % | ff_high/125/1.62 | -5.396 % | ff_high/125/1.62 |
| h1_gain, high end | at most +20 % | +4.363 % | ff_high/27/1.98 | +5.996 % | ss_low/125/1.98 |

No run voided, and no row misses at either crossing in either form.

### Against the schematic

The table gives the change of each figure from the schematic table with R1 and R2 over
temperature to the extracted one, point by point. The flat-R tables differ from each other in
the same way, within 0.2 points for the Q and gain errors, except that fc at vc_min at ss_low
and 125 C rises by 2.6 % instead of 4.2 to 5.2 %.

| figure | ss_low | ff_high |
|---|---|---|
| Vc tuned | +2.2 to +4.2 mV (+1.9 to +2.3 %) | -0.8 to -1.0 mV (-0.3 to -0.8 %) |
| fc at vc_max | -2.0 to -2.3 % | +0.3 to +0.4 % |
| fc at vc_min | -3.3 % at -40 C, -1.5 to -1.9 % at 27 C, +4.2 to +5.2 % at 125 C | +1.9 to +2.4 % |
| Q error | +3.5 to +4.6 points | +2.6 to +3.6 points |
| noise | -0.39 to -0.42 uV | +0.12 to +0.14 uV |
| current, largest | +2.3 to +5.3 uA (+0.8 to +2.2 %) | +7.9 to +10.3 uA (+2.2 to +3.4 %) |
| gain error | +2.4 to +3.0 points | +1.8 to +2.5 points |
| out CM | within 3 mV | within 3 mV |

The largest moves are in the Q and gain errors, which rise at every point, so the Q error is no
longer negative anywhere and its high end grows from +6.6 to +10.2 % (R scaled) and from +8.1 to
+11.8 % (R flat), both at ff_high/125/1.98. This leaves about 8 points to the +20 % limit. The
low end of the gain row improves from -8.5 to -6.7 % (R flat from -7.2 to -5.4 %) at
ff_high/125/1.62, and its high end grows from +2.0 to +4.4 % (R flat from +2.8 to +6.0 %). fc at
vc_max falls by about 2 % at ss_low and rises by less than 0.5 % at ff_high, so the slowest
reach, ff_high/125/1.98, moves from 3.63 to 3.64 MHz. The highest fc at vc_min, ss_low/-40/1.62,
falls from 0.59 to 0.57 MHz (R flat from 0.61 to 0.59 MHz). Part of the difference between the
crossings can come from the layout's wiring capacitance, which does not follow the kit's cap_low
and cap_high corners as the MIM area it replaced does. The largest supply current rises from
381.3 to 390.2 uA. Parasitic capacitance does not set the DC current. The tune bench of this
tree takes the current at vc_max into the largest; its earlier 17-point sweep dropped that last
point to rounding, and at tt/27 C/1.8 V the operating point at vc_max read 304 uA against the
sweep's 297 uA, a rise of the same size. The
noise moves by less than 0.5 uV.

Scaling R1 and R2 acts on the extracted H1 as on the schematic. fc at vc_min falls by 2.0 to
3.6 % at -40 C and rises by 8.5 to 17.9 % at 125 C, the Q error moves by +1.0 to +1.7 points at
-40 C and by -1.3 to -2.6 points at 125 C, and the gain error by +1.0 to +1.8 and -1.3 to -2.7
points.
