# Area of H1's cells on SKY130

H1 must fit in 50,000 um2 (the area row, resonator_h1.area_um2, the sign-off figure of the
extracted layout). The architecture gives each of the two merged Gm cores at most 16,000 um2
and leaves the rest to the capacitor and resistor arrays, the guard rings and the routing
between them. Both cores are now laid out at 8,890 and 10,485 um2, and H1 projects to about
28,000 um2.

Every figure below is from the sign-off run `signoff run signoff/modulator-sky130.toml` of the
commit that adds this study, on the development machine (2026-12-22), unless it names another
run. An area is the sign-off figure CELL.area_um2. The shares are from the cell's build report
(build/reports/sky130/CELL.txt), which counts the template boxes of the devices, the routing
channels, and the rings and tap strips; the rest is row slack.

## Before and after

The first generator is the one of the parent commit, run again here on the same sizing
(`python -m betweenkitsgmc.build` in a worktree of that commit, then `signoff run --only
drc,lvs` on its GDS). Its shares were counted from its template boxes and its channel tracks.

| cell | first generator | now | change |
|---|---|---|---|
| opamp | 54.18 x 31.36 um, 1,631 um2 | 50.74 x 26.56 um, 1,351 um2 | -17 % |
| gm_cell | 95.89 x 170.24 um, 16,231 um2 | 90.73 x 124.80 um, 11,329 um2 | -30 % |
| gm_core1 | not laid out (no template for rpoly or pmos_lvt) | 76.11 x 116.80 um, 8,890 um2 | |
| gm_core2 | not laid out | 86.00 x 121.92 um, 10,485 um2 | |
| cap_c1, cap_c2 | not laid out | 77.40 x 16.64 um, 1,247 um2 each | |
| res_r1, res_r2 | not laid out | 24.51 x 23.68 um, 580 um2 each | |

cap_c1's sign-off figure (1,247 um2) is 3 % under its 77.40 x 16.64 um box (1,288 um2); why
the sign-off counts less than the box was not looked into.

| cell | devices | routing channels | rings and taps | row slack |
|---|---|---|---|---|
| gm_cell, first generator | 2,549 um2 (16 %) | 5,155 um2 (32 %), 84 tracks | not counted | the rest |
| gm_cell, now | 2,812 um2 (25 %) | 2,903 um2 (26 %), 50 tracks | 533 um2 (5 %) | 5,075 um2 (45 %) |
| gm_core1 | 5,126 um2 (58 %) | 1,851 um2 (21 %), 38 tracks | 415 um2 (5 %) | 1,498 um2 (17 %) |
| gm_core2 | 5,629 um2 (54 %) | 1,981 um2 (19 %), 36 tracks | 462 um2 (4 %) | 2,413 um2 (23 %) |

The devices' share of gm_cell grew although its devices did not change, because every
template now spans whole rows of 320 nm and each strap sits on a row line (the finger rows are
up to 0.6 um taller). What was won lies elsewhere:

- Channels hold fewer tracks. A track was one net a band; nets whose spans don't meet now
  share one (the left-edge rule), so gm_cell's 84 tracks became 50.
- Neighbouring bands share their tap strip and their n-well, because every other band is
  flipped.
- Wide finger rows are drawn as parallel parts (the floorplan's split), so that no single
  device sets the cell's width. In the cores the CMFB's output sinks (l = 20 um) and the fixed
  sinks (l = 8 um) are two to four parts each, paired in rows.
- Rows may be stacked on each side of a channel, as long as every diffusion stays within
  15 um of a tap (Magic's LU.2 and LU.3).

gm_cell's slack is still 45 %: its floorplan keeps the first one's seven bands (each opamp
beside its cascode), and most bands hold one short nmos row and one short pmos row. It is the
single-input cell of the Gm law's bench and is not part of H1.

## The cores

Each core is four bands, from the bottom:

1. The cascodes with the replica cascode (XMR2, one cascode finger, in the same row and
   orientation as the four it copies) and the CMFB pair, over the triode groups and the
   replica triode device (XMR1, in the row of the d1 and d2 devices) in a ptap ring of their
   own; above the channel, the four low-threshold mirrors as eight parts in two
   common-centroid rows (XM9 XM10 XM10 XM9, and XM13 XM14 XM14 XM13).
2. Flipped: the booster's input pair, the CMFB loads and the bias PMOS, and the booster's
   output stage, under the channel; the booster's nmos loads and the bias nmos above it.
3. The long sinks (XM29 and XM30 as three or four parts, XM17 and XM18 as two or four), and
   the booster's tail above the channel.
4. Flipped: the MIMs and poly strips by the channel (the gate line's 25 x 25 um MIM and its
   0.69 x 240.7 um strip in ten segments, the booster's Miller MIM and its nulling strip, and
   the CMFB's two 10 x 10 um MIMs stacked), then the rest of the sinks by the ptap.

Core 2 is 10 um wider than core 1 because its mirrors carry more current (14 fingers against
12, split in two parts of 7, 21.5 um each) and its cascodes are 12 fingers against 10.

## Projected H1

| part | area |
|---|---|
| core 1, core 2 | 8,890 + 10,485 um2 |
| the capacitor arrays cap_c1 and cap_c2 (D A B B A D rows of 11.4 um units) | 2 x 1,247 um2 |
| the resistor arrays res_r1 and res_r2 (15 strips each in a ptap ring) | 2 x 580 um2 |
| the parts placed as a block: cores side by side (162.1 x 121.9 um), the four arrays in two rows under them (162.1 x 40.3 um) | 26,300 um2 bounding box |
| a routing channel between the cores and the arrays (ten m3 tracks) and the ring around the block | about 1,900 um2 |
| projected H1 | about 28,000 um2, against 50,000 um2 |

The projection adds up the parts' boxes in the arrangement of the table above; it is not a
layout. It leaves 22,000 um2 for what the whole block will add: the inputs routed to both
cores, the two nodes' nets crossed between them, and any spacing that the block's DRC asks for.
Architecture section 14 and design review Q5 proposed putting the gate line's MIM over core
devices; it was not needed, so it was not done.

## The block as laid out

H1 is now laid out whole (cells/resonator_h1.py) at 209.84 x 160.00 um, 33,574 um2 by the
sign-off figure resonator_h1.area_um2, about 5,600 um2 above the projection. The passive row
(R1, C1, C2 and R2 side by side, with gaps for the m4 alleys) is 210 um wide, wider than the
two cores together, so the block takes its width from it and 24 % of the box is unused.
Two channels run under the cores and under the passive row, because each array brings one
port out at its top and one at its bottom. The build report gives each part against its
budget:

| part | area | budget |
|---|---|---|
| core 1 (gm_core1, with its ports' m4 escapes) | 8,841 um2 | 16,000 um2 |
| core 2 (gm_core2) | 10,485 um2 | 16,000 um2 |
| the rest: C1, C2, R1, R2, the block ring, both channels and the slack | 14,248 um2 | 18,000 um2 |
| the block | 33,574 um2 | 50,000 um2 |

The resistors could stand one above the other beside core 2 to narrow the row, at the cost of
a vertical channel for their ports; that was not tried, since the block is inside its budget.

## What was tried

- The first plan of the cores took one band for the long sinks, with XM29 and XM30 in two
  parts of 66 um: the cell came out 132 x 122 um (16,105 um2). Three parts a sink, each paired
  with a fixed sink's part in one row, brought the width to the mirrors' 76 um.
- Stacking the CMFB's two MIMs in one column put the upper one's pads over the lower one's, so
  its routes had no free m2 column; the upper one now sits four columns to the right and one row
  up (capm.11 between the lower plate and the upper landing).
- A single-segment poly strip has both ends in one m2 column, so the generator folds a short
  resistor once (the booster's 7 um nulling strip is two segments) and both ends face the
  channel.
