# Corner crossings on SKY130

The specification's corners push the process and the passives the same way: ss with high R
and C, ff with low R and C. The kit also allows the process and the passives to move apart, and
H1 depends on both, the Gm on the process and fc on C and, at vc_min, on R1 and R2. This study
tunes H1 at the two crossings that push them apart, ss with low R and C and ff with high R and
C, at each of the nine combinations of -40, 27 and 125 C with 1.62, 1.8 and 1.98 V.

## How it was run

    python doc/studies/crossings_sky130.py

The script runs the bench tune (benches/tune.sp with its post script benches/polefit.py) through
`betweenkitsgmc.benchrun.run_bench`, which builds each deck as sign-off does, on
build/netlist/sky130/resonator_h1.spice and build/sizing/sky130.param.sp as `make` left them
for the commit that holds this file. The models are the kit's combined library, with
corners/ss.spice or corners/ff.spice and rescap/res_low__cap_low.spice or
rescap/res_high__cap_high.spice. It ran once, outside CI, in 3 min 4 s on this machine, and it
is not part of CI. The figures below are its output, on the schematic.

## Results

| crossing | temp (C) | vdd (V) | Vc tuned (V) | fc at vc_max (MHz) | fc at vc_min (MHz) | Q error (%) | noise (uV) | current, largest (uA) | out_cm_v (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_low | -40 | 1.62 | 0.1113 | 7.486 | 0.6221 | -3.506 | 65.03 | 341.9 | 1.075 |
| ss_low | -40 | 1.8 | 0.1111 | 8.398 | 0.6188 | -2.8 | 65.12 | 357.2 | 1.078 |
| ss_low | -40 | 1.98 | 0.111 | 8.419 | 0.6163 | -2.436 | 65.02 | 359.3 | 1.079 |
| ss_low | 27 | 1.62 | 0.1637 | 5.962 | 0.5205 | -3.22 | 64.94 | 331.3 | 1.076 |
| ss_low | 27 | 1.8 | 0.1636 | 6.093 | 0.5131 | -2.159 | 65 | 334.1 | 1.078 |
| ss_low | 27 | 1.98 | 0.1636 | 6.101 | 0.5107 | -1.671 | 64.97 | 335.7 | 1.079 |
| ss_low | 125 | 1.62 | 0.2547 | 4.063 | 0.5513 | -3.904 | 65.7 | 306.8 | 1.077 |
| ss_low | 125 | 1.8 | 0.2549 | 4.063 | 0.533 | -2.305 | 65.83 | 308.6 | 1.079 |
| ss_low | 125 | 1.98 | 0.2549 | 4.065 | 0.5206 | -1.621 | 65.89 | 309.8 | 1.08 |
| ff_high | -40 | 1.62 | 0.1214 | 7.062 | 0.5034 | 2.335 | 62.41 | 419.7 | 1.074 |
| ff_high | -40 | 1.8 | 0.1212 | 8.11 | 0.5018 | 3.288 | 62.45 | 444.3 | 1.077 |
| ff_high | -40 | 1.98 | 0.1211 | 8.127 | 0.5008 | 3.749 | 62.34 | 446.7 | 1.078 |
| ff_high | 27 | 1.62 | 0.1781 | 5.512 | 0.3802 | 3.121 | 61.28 | 399.9 | 1.075 |
| ff_high | 27 | 1.8 | 0.178 | 5.736 | 0.3778 | 4.517 | 61.32 | 403 | 1.077 |
| ff_high | 27 | 1.98 | 0.178 | 5.742 | 0.3765 | 5.14 | 61.29 | 404.8 | 1.079 |
| ff_high | 125 | 1.62 | 0.2773 | 3.767 | 0.3064 | 2.364 | 60.79 | 358.8 | 1.076 |
| ff_high | 125 | 1.8 | 0.2775 | 3.766 | 0.3009 | 4.466 | 60.93 | 361 | 1.078 |
| ff_high | 125 | 1.98 | 0.2775 | 3.767 | 0.2992 | 5.346 | 61 | 362.4 | 1.079 |

Every run tuned to 3.0 MHz inside the Vc range, since each printed q_err_pct under its row
name. Against the rows of the specification:

| row | limit | worst at the crossings | where |
|---|---|---|---|
| fc_3mhz_reach | at least 3.0 MHz | 3.77 MHz | ff_high, 125 C |
| fc_075mhz_reach | at most 0.75 MHz | 0.622 MHz | ss_low, -40 C, 1.62 V |
| q_3mhz | -20 to +20 % | -3.9 and +5.3 % | ss_low, 125 C, 1.62 V and ff_high, 125 C, 1.98 V |
| noise_3mhz | at most 60 uV | 65.9 uV (every run over 60 uV) | ss_low, 125 C, 1.98 V |
| supply_current | at most 500 uA | 447 uA | ff_high, -40 C, 1.98 V |

H1 keeps working at both crossings, and every row but noise_3mhz holds there with about the
margins of the specification's own corners. The slowest reach, fc at vc_max, stays at
ss_high/125 C/1.62 V (3.14 MHz in the sign-off run), because low C at ss_low raises fc. The
fastest fc at vc_min stays at ff_low/-40 C/1.62 V (0.700 MHz), because high C at ff_high lowers
it.

noise_3mhz misses at every crossing, from 60.8 to 65.9 uV. With low C (ss_low) the noise rises
to about 65 uV from the 49 to 51 uV of ss_high, since every noise current is referred through a
Gm that is tuned down with C. This is the same row that misses at tt and ff_low, and it stays
open in signoff/pending with the crossings named there. No crossing case was added as a row of
the project's own configuration, because no row other than noise missed. HD3 was not run at the
crossings.
