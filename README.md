# betweenkitsgmc

A Python library of analog layout primitives, placed as laygo2 templates on grids that the
project defines for SkyWater SKY130 (and, in later work, IHP SG13G2), proved by the Gm-C
resonator H1 of a fourth-order bandpass sigma-delta modulator for a handheld ultrasound
receiver and the StrongARM quantizer beside it. One design description makes each kit's
layout. The circuits follow "Design and validation of a Gm-C bandpass sigma-delta modulator
dedicated to front-end ultrasonic receivers" (the thesis).

## Two commands

    make          # every netlist and layout of every kit, then `signoff run` for every configuration
    make test     # the tests

Both set up build/venv (Python 3.11, `pip install -e .[test]`) on a fresh machine. CI runs
`bash .ci/run`: `make test`, then `make`, then prints signoff/pending.

## Tools the project needs

- `signoff`, the machine's sign-off command. It is the project's sign-off: DRC (the kit's KLayout
  deck and Magic's full rules), LVS (Magic and netgen), extraction and the specification's rows on
  the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. Its DRC does
  not report the implant enclosure rules nsd.5a and psd.5a, which the project's implant check
  covers (see Implant check).
- ngspice, Magic, netgen and KLayout on PATH; `.ci/run` installs Debian's packages where one is missing.
- `PDK_ROOT` with sky130A (default /opt/pdk).
- Python packages (pyproject.toml): laygo2 0.6.9, klayout, gdstk, numpy, scipy, spicelib, and
  pytest and docutils for the tests. laygo2 imports yaml without declaring it and exports GDS
  through gdspy, so pyyaml and gdspy are listed too. Every package named here is served by
  PyPI; none was replaced.

## How a cell is made

    netlists/CELL.spice            kit-neutral topology (nmos, pmos, pmos_lvt, mim, rpoly; um)
      -> betweenkitsgmc.netlist     binds the kit's devices and sizes: build/netlist/KIT/CELL.spice
      -> betweenkitsgmc.cells.CELL  the cell's floorplan (bands, rows, rings, split devices), or
                                    an array cell's own layout()
      -> cells/place.py             places every template with laygo2's Design.place
      -> cells/route.py             routes every net with Design.route and Design.via
      -> betweenkitsgmc.export      build/gds/KIT/CELL.gds, and build/reports/KIT/CELL.txt
      -> signoff run signoff/modulator-KIT.toml

    python -m betweenkitsgmc.build --kit sky130 --cell resonator_h1     # the whole block

    python -m betweenkitsgmc.build --kit sky130 --cell gm_core1    # one cell
    python -m betweenkitsgmc.build --kit sky130 --templates         # each template alone
    python -m betweenkitsgmc.sizing --kit sky130                    # build/sizing/sky130.json
    python -m betweenkitsgmc.netlist --kit sky130 --cell opamp      # the bound netlist only

The grids come first. Placement columns are one contacted poly pitch wide (430 nm on SKY130),
which is also the m2 pitch, and placement rows are half an m3 pitch high (320 nm). Every
template starts at its lower left corner, spans whole columns and rows, and centres each
terminal's m1 strap on a row line. m3 channel tracks lie on every other row line and m4 on
every other m2 line, so a vertical m2 route meets a strap and a track in vias that
laygo2's route and via place on the routing grids.

A floorplan lists bands from the bottom. Each band holds nmos rows, a routing channel and pmos
rows, and every other band is flipped, so that two bands share the tap strip between them and
their pmos rows share one n-well. Rows are listed from the channel outward. An entry of a row
is a device, a part of a split device (`XM29#2`: the floorplan's `split` draws a wide finger row
as equal parallel parts, which LVS merges), a guard ring around rows of devices, or a stack of
rows with no ring. The engine works in four steps that can be read alone:

1. place.place_rows lays each row out left to right, the templates abutting.
2. route.assign_stubs gives each strap its own m2 column in the band, nearest the strap's
   middle, never across the m2 of an item nearer the channel; assign_risers gives each net
   that spans bands an m4 line clear of every MIM.
3. route.assign_tracks packs each band's nets onto channel tracks by the left-edge rule, so
   that nets whose spans don't meet share a track, and keeps the tracks capm.11 and m3.2
   clear of the rows beside the channel.
4. place.stack sets every row's height and the channels', then the Design is made: the
   templates placed, the n-wells and the implant over each row drawn as rectangles (laygo2 has
   no well object), and every stub, track, riser and via routed.

With `escape` set in a floorplan, as the cores set it, every port gets an m4 line from its
track down to one row above the cell's bottom edge and is labelled there, so that a block above
the cell reaches it from below. An m4 line keeps clear of each MIM outline in the bands that
it crosses. A strap with no free column, or a net with no track when the floorplan caps the
tracks, stops the build with the net's name. The build report gives the cell's area and the share taken by
devices, routing channels and rings and taps; the rest is row slack.

## The block H1

cells/resonator_h1.py lays out resonator_h1 from its netlist. It draws each instance's cell by
that cell's own generator, wraps the drawing as a laygo2 template and places it with
Design.place: the two cores side by side above one channel, and under them a row of R1, C1, C2
and R2, each core over its own node's resistor and capacitor. A second channel runs under that
row. A ptap ring on vss surrounds the whole block, and each core keeps its own ring around its
triode groups and replica, as each resistor keeps its ring.

Both channels carry m3 tracks packed by the left-edge rule. The cores' ports come down into the
upper channel on their m4 escapes, each capacitor's bus is reached by an m4 line with via3,
each resistor's end by its own m2, and each resistor ring and the block ring by an m2 with via1
onto the ring's bottom bar. A net with pins in both channels (n1p, outp and vss) crosses the
passive row on an m4 alley in a gap between two cells. The ports of resonator_h1 are labelled
on their tracks in the upper channel. An instance that the floorplan has no place for, or a
place with no instance, stops the build with the instance's name.

The build report prints the block's area and each part against the architecture's budget: each
core 16,000 um2, the rest (C, R, the rings, the routing and the slack) 18,000 um2, and the block
50,000 um2.

| part | size (um) | area (um2) |
|---|---|---|
| XCORE1 (gm_core1) | 76.11 x 116.16 | 8,841 |
| XCORE2 (gm_core2) | 86.00 x 121.92 | 10,485 |
| XC1, XC2 (cap_c1, cap_c2) | 74.82 x 16.00 | 1,197 each |
| XR1, XR2 (res_r1, res_r2) | 24.51 x 23.68 | 580 each |
| resonator_h1 | 209.84 x 160.00 | 33,574 |

The sizes are those of the build reports of this tree, and the block's area is the sign-off
figure resonator_h1.area_um2.

### Layout capacitance

The layout adds capacitance to both nodes: wiring in the cores and in the channels, the
drains' junctions and the MIMs' own wiring. The first extraction of H1 read C a side 8 % high on
node 1 and 11 % high on node 2, and fc at vc_max fell to 2.85 MHz at ss_high/125 C, under the
reach row. `python -m betweenkitsgmc.node_cap --kit sky130` therefore measures, on H1
extracted by `signoff extract` and on its bound schematic, each node's C a side at 3 MHz at the
tuned Vc at tt (a differential AC current into each node in turn; the diagonal of the inverted
2 x 2 impedance matrix leaves out the cores' coupling from node to node), and writes the
difference to src/betweenkitsgmc/kits/sky130.layout_c.json. The sizing takes it off the MIM
halves with the cores' own capacitance. The record is committed with its generator. After a
change of the layout, run the generator, then the sizing and the build again, and repeat until
the figures stand (twice was enough here: 206.2 and 257.5 fF, then 206.1 and 257.5 fF).
tests/test_node_cap.py fails when a fresh extraction differs from the record by more than 10 fF
a side, and reads back capacitors of known value added to the schematic within 2 fF.

Note that the schematic alone now has that much less C, so its fc reads about 4 % high: the
schematic sims read fc at vc_min 0.760 MHz at ff_low/-40 C/1.62 V, over the 0.75 MHz row,
while the extracted H1 that the row judges reads 0.690 MHz.

## Primitives

Five layout primitives can be called on their own. Each is a function `make(kit, **params)`
that returns a laygo2 Design, with its topology in netlists/NAME.spice and its reference
instance signed off by `signoff run signoff/primitives-sky130.toml`. A parameter that a
primitive does not take, or a value it cannot draw, fails with a LayoutError that names it.

    from betweenkitsgmc.primitives import ccpair, mirror, caparray, resarray, guardring
    design = ccpair.make("sky130", w=8.0, l=1.0, nf=4)

`python -m betweenkitsgmc.build --kit sky130 --cell ccpair` writes the reference instance's
GDS, bound netlist and build report, and `make pictures` renders each primitive with KLayout
into build/pictures/sky130/NAME.png (not committed).

| primitive | parameters (reference) | ports | layout |
|---|---|---|---|
| ccpair | w total of each device, l, nf a multiple of 4 (8, 1, 4) | da db ga gb s vss | XMA and XMB as single-finger units in an ABBA row over a BAAB row, a dummy finger at each end of every unit, in a ptap ring |
| mirror | unit w, l (2, 1) | ref out1 out2 out4 vss | a reference diode and outputs of 1, 2 and 4 units, each unit an instance of its own, in two point-symmetric rows in a ptap ring |
| caparray | unit side (8) | t1 t2 t4 t8 b | groups of 1, 2, 4 and 8 MIM units in three rows of seven around the unit of one, a dummy unit at each row end |
| resarray | strip w, l (0.69, 7) | a1 b1 a2 b2 a4 b4 vss | resistors of 1, 2 and 4 strips in series in the order D 4 2 4 1 4 2 4 D, in a ptap ring |
| guardring | kind ptap or ntap, opening w and h (ptap, 10, 10) | ring | a closed tap ring with its m1, an n-well under an ntap ring |

The mirror's units are separate instances in its topology because the kit's nfet scales its
corner threshold shift with an instance's total width. With the outputs first bound as one
device each (w=4 nf=2 and w=8 nf=4), `signoff sim signoff/primitives-sky130.toml mirrorratio
--schematic` read a ratio error of 1.4 % at ss_high and 2.1 % at ff_low, against 0 at tt. With
the units apart it reads under 1e-10 % at all three.

### ccpair

![ccpair on SKY130](build/pictures/sky130/ccpair.png)

### mirror

![mirror on SKY130](build/pictures/sky130/mirror.png)

### caparray

![caparray on SKY130](build/pictures/sky130/caparray.png)

### resarray

![resarray on SKY130](build/pictures/sky130/resarray.png)

### guardring

![guardring on SKY130](build/pictures/sky130/guardring.png)

### Ratios after extraction

Each primitive's bench runs on its extracted netlist at tt, ss_high (1.62 V, 125 C) and ff_low
(1.98 V, -40 C). mirror and resarray are extracted with parasitics = "rc", so that the
wiring's resistance enters their ratios. With "c" the units keep their drawn sizes and both
ratios come out exact, however the array is wired.

| bench | figure | method | limit |
|---|---|---|---|
| pairmatch.sp | dcap_pct | each drain's capacitance by AC at 1 MHz, gates and drains at vdd/2, the other nets at AC ground; the difference in percent of the mean | 1 % |
| mirrorratio.sp | err_pct | 10 uA a unit into ref, each output held at v(ref) by a VCVS and a 0 V ammeter; the worst abs(Iout / (n Iref) - 1) | 1 % |
| capratio.sp | err_pct | AC on b, each top plate at AC ground through its own ammeter; the worst abs(C_k / (k C_1) - 1) | 1 % |
| resratio.sp | err_pct | vdd/4 across every strip, each resistor centred on vdd/2; the worst abs(R_k / (k R_1) - 1) | 1 % |

The clean-clone CI run of the change that added the primitives (`signoff run
signoff/primitives-sky130.toml`, SIGNOFF OPEN on the guard ring's LVS alone) read:

| row | worst | where | range over the corners | cell area (um2) |
|---|---|---|---|---|
| pair_match | 0.555 % | ff_low | 0.493 to 0.555 % | 330 |
| mirror_ratio | 0.079 % | ff_low | 0.054 to 0.079 % | 317 |
| cap_ratio | 0.327 % | ff_low | 0.250 to 0.327 % | 3,033 |
| res_ratio | 0.095 % | ff_low | 0.071 to 0.095 % | 218 |

The guard ring's area is 146 um2. The sign-off run of the change that draws 0.39 um tap bars
and closes each ring's li read every figure of this table again, and Magic's resistance
extraction ran on mirror and resarray (864 and 160 wire resistors, against 599 and 158 with the
ring's li open at the corners).

tests/test_primitive_benches.py holds each figure to a hand calculation on the schematic: a
known capacitance on one drain, three units in out2 (+50 %, where a swapped ratio reads
-33 %), a unit moved from group 8 to group 4 (+25 % and -12.5 %), three strips in R2
(+50 %), C_1 against the model's area capacitance and R_1 against the sheet resistance.

The guard ring has no device, and signoff's LVS refuses a schematic without one, so its LVS
stays open in signoff/pending with the ring check standing in.

### Ring check

`python -m betweenkitsgmc.checks.rings --kit sky130 --cell CELL` reads build/gds/KIT/CELL.gds
and the cell's declaration netlists/CELL.rings, which lists each ring that a group of devices
must have of its own and the devices whose rows or arrays must carry dummies. The declarations
are source data that no generator writes, so a generator that loses a ring cannot lose its
declaration too. Each declared ring must be a closed tap loop, tied to its net, the innermost
loop around its devices, and it must hold nothing else but their dummies. Two declared rings
never share a loop, so an outer block ring cannot stand in for an inner one. `make rings` runs
the check on every cell that has a declaration, and a failure names the cell and the ring.

### Implant check

On SKY130, nsdm and psdm must enclose the diffusion and tap that they cover by 0.125 um (nsd.5a
and psd.5a). The enclosure is measured straight out from each edge, except an edge where
diffusion butts tap and the other implant takes over. signoff's DRC does not report these two
rules, so `python -m betweenkitsgmc.checks.implants --kit sky130 --cell CELL` checks them on
build/gds/KIT/CELL.gds, and `make implants` runs it on every cell before the sign-off. A
failure names the cell and the rule, with the least enclosure found and where it lies. A
diffusion or tap under no implant fails too, and a cell with neither (a MIM array) has nothing
to check.

A tap strip is two rows high (0.64 um) and its implant stops at the strip's box, where the next
row's implant starts. Its bar is therefore 0.39 um wide, which keeps 0.125 um of implant on both
sides, and the licons keep licon.7 (0.12 um) along the bar. A ring's sides have the same bar,
and its li is closed round the ring like its m1. The planted fault implant_short draws the bar
0.41 um wide again, and the check must then fail on gm_cell.

## Export

Export: laygo2's own GDS export is tried on every template and cell. laygo2 0.6.9 writes the
nm coordinates as um (its scale argument is unused) and drops Text labels, so the file kept is
the one written through klayout.db, and each build report says so and why.

## What exists

| kit | cell | schematic | layout | DRC, LVS, extraction |
|---|---|---|---|---|
| sky130 | opamp (two stages, Miller) | netlists/opamp.spice | yes | signoff run signoff/modulator-sky130.toml |
| sky130 | gm_cell (triode input, regulated cascodes, CMFB) | netlists/gm_cell.spice | yes | the same |
| sky130 | gm_core1, gm_core2 (the merged Gm cores of H1, each with a replica loop and booster that set its cascodes' gate line) | netlists/ | yes (8,841 and 10,485 um2) | the same; the cores' group Gm and node conductance (bench gmcore) and their replica loops (bench replicaloop) on the extracted netlists |
| sky130 | cap_c1, cap_c2 (each node's capacitor: two halves of two MIM units in a D A B B A D row) | netlists/ | yes | the same |
| sky130 | res_r1, res_r2 (R1 and R2: poly strips in series in a ptap ring, a dummy strip at each end) | netlists/ | yes | the same |
| sky130 | resonator_h1 (the two cores, C1, C2, R1 and R2 in a block ring) | netlists/resonator_h1.spice | yes (33,574 um2) | the same; every binding row and the project's gain row judged on the extracted netlist (benches tune and hd3), its power-up (bench powerup), and the planted CMFB fault (two [[fault]] entries) |
| sky130 | ccpair, mirror, caparray, resarray, guardring (the primitives, each at its reference size) | netlists/ | yes | signoff run signoff/primitives-sky130.toml; the four ratio rows on the extracted netlists; guardring's LVS open (no device), the ring check standing in |
| sky130 | quantizer | not yet | not yet | open in signoff/pending |

Sizing (`python -m betweenkitsgmc.sizing --kit sky130`) writes build/sizing/KIT.json with the
quantities below, and KIT.param.sp beside it, the `.param` include of the benches (h1_vcm,
h1_vc_tt, h1_vc_min, h1_vc_max, h1_q_sized, h1_c_pf, h1_iref, h1_gain_sized_db for the gain
at the tuned point that the h1_gain row compares against, h1_win_lo and h1_win_hi for the edges
of the small-signal common-mode window, and each group's Gm target). On SKY130 un Cox of nfet_01v8 reads 220 uA/V2 at VGS 0.9 V and VDS 0.2 V (the BSIM gm of a
W = L = 1 um device). Eight printed entries of Table 5.3 lie outside their rounding of the
exact scaling; each is the thesis's row above halved and rounded again (tests/test_sizing.py
names them). H1's part looks at all 27 points of the specification (three corners, -40, 27
and 125 C, 1.62, 1.8 and 1.98 V), runs about 340 ngspice decks the first time, two at once
(set SIZING_JOBS for more), in about 9 minutes, and keeps their figures in build/sizing/runs/.

| quantity | unit | from |
|---|---|---|
| Gm of Table 4.1 and Table 5.3 | uA/V | Table 4.1 after dynamic scaling at Vc 200 mV, fs 51.2 MHz, C 1 pF; every Gm scales with Vc and fs |
| un Cox | uA/V2 | dId/dVGS / ((W/L) VDS) of a W = L = 1 um nmos at VGS = vcm, VDS = Vc, tt |
| W, L of Gm1 to Gm4 | um | W/L = abs(Gm) / (2 un Cox Vc), L at least 1 um |
| w0, BW and Q of H1 without damping (sizing.h1_w0, h1_bw, h1_q) | rad/s, SI inputs | eq. 4.15's denominator: w0 = sqrt(1/(R1 R2) - Gm2 Gm4) / C, BW = (1/R1 + 1/R2) / C, Q = w0 / BW |
| h1: the chosen design (sizes in params) | | sizing_h1.py: damping for Q 1.3, dynamic scaling, the common-mode window and vcm, the cores run over Vc at every point (x, each group's raw Gm, each core's own conductance and capacitance, the drains), the MIM halves less the gates, the cores' and the layout's capacitance (layout_cap_fF), the Vc range with the poly resistance over temperature, the fc floor, the bias length, each core's CMFB range and drain offsets under mismatch, Q_sized with x and the mirror pole |
| h1: candidates, ledgers, checks | uA, uV | each impedance level and mirror width tried; the current ledger at vc_max and the noise ledger at each point's tuned Vc, device by device; the mismatch and chord-Gm checks |

doc/studies/q-tradeoff.md explains each choice and prints the tables of the JSON.

The cascodes of the cores are not regulated: one replica loop a core sets their gate line
(netlists/README.md). Each group's Gm is therefore degenerated, Gm = 2 un Cox (W/L) Vc /
(1 + x), with x the drain's sum of gds over the cascode's source transconductance, and the
sizing takes x from runs of the cores at every point. The table gives x and the ratio of Gm to
the thesis's law 2 un Cox (W/L) Vc at three Vc values, from the sizing of this commit; the
thesis's law takes un Cox of the reference device, so the ratio also holds how un Cox moves
with the drain voltage. tests/test_h1_sim.py holds the law with x to the bench gmcore within
5 % at all six.

| point | Vc (V) | x, core 1 and 2 | Gm over the thesis's law, core 1 and 2 |
|---|---|---|---|
| tt/27 C/1.8 V, vc_min | 0.0247 | 1.42, 1.42 | 0.432, 0.437 |
| tt/27 C/1.8 V, tuned | 0.151 | 0.197, 0.196 | 0.866, 0.879 |
| tt/27 C/1.8 V, vc_max | 0.282 | 0.063, 0.061 | 0.944, 0.958 |
| ss_high/125 C/1.62 V, vc_min | 0.0247 | 1.80, 1.81 | 0.375, 0.379 |
| ss_high/125 C/1.62 V, tuned | 0.266 | 0.106, 0.104 | 0.939, 0.959 |
| ss_high/125 C/1.62 V, vc_max | 0.282 | 0.094, 0.092 | 0.946, 0.966 |

H1's noise ledger takes each device's noise from a .noise run of both cores with their outputs
held at vcm, at each ledger point's tuned Vc, and refers it to the input through the node
equations with the point's Gm and node conductances. The roles below name how a device's
noise reaches i_outp - i_outn; the run gives the transfer, and the role says what to expect.

| role | devices | transfer to i_outp - i_outn |
|---|---|---|
| triode | XM1_k to XM4_k of each group | 1 / (1 + x), as the signal |
| cascode | XM5 to XM8 | x / (1 + x): the gate is held and the source sees the drain's gds |
| mirror, sink | XM9, XM10, XM13, XM14; XM17, XM18, XM29, XM30 | 1 |
| replica, booster, gate line | XMR1 to XMR3; XA1, XMT1; XRG, XCG | common mode: zero in the nominal run, under mismatch the drains' mismatch share (the Gm sigma of the mismatch check, about 1.7 %) |
| cmfb, bias | XM19 to XM28, XCC1, XCC2; XM31 to XM33 | common mode, zero |
| R1, R2 | the resistors across the nodes | 4 x 4kT/R into their node (the floating resistor counts twice in the node's differential current) |

Note that the kit's combined library gives the res_xhigh_po body no noise in ngspice 45 (only
the heads appear in a .noise run), so the sign-off runs leave R1 and R2's thermal noise out;
the ledger counts it (R2 2.6 uV at ff_low/125 C, 0.1 uV of the total in quadrature).

The ledger of one gm_cell (sizing.py, from ledger.py) is written by hand formulas instead:

| role | noise current | transfer to i_outp - i_outn |
|---|---|---|
| triode input | 4kT gamma_tri g_d0 (1 - e + e^2/3) / (1 - e/2) + flicker, g_d0 = un Cox (W/L) Vov, e = Vc / Vov | 1 |
| mirror, sink | 4kT gamma gm + gm^2 Kf / (W L f), gm by the EKV interpolation | 1 |
| cascode | as a mirror | g_ds,tri / (gm_casc abs(1 + jA)), A the opamp's gain at f |
| mirror cascode | as a mirror | g_ds of the mirror over gm of its cascode |
| opamp input pair and load | as a mirror | g_ds,tri / gm of the input pair |
| opamp second stage | as a mirror | g_ds,tri / (gm6 A1), A1 the first stage's gain at f |
| CMFB, tails, bias | none | 0 (common mode only) |

## Benches

The decks in benches/ run under signoff, which supplies the models, temperature, `{vdd}` and
cells, or alone through `betweenkitsgmc.benchrun`, which prepends the same (`run_bench` also
sets `$ROOT` and runs the deck's post script as signoff does). The gm_cell decks
place gm_cell as xdut with a 1 uA reference into ibias from the DUT's own supply, at Vc 0.2 V
and vcm 0.9 V. The core and resonator decks take Vc, vcm, the Vc range, Q_sized and the
reference current from the sizing's `.param` include, which signoff includes through [spice]
of signoff/modulator-sky130.toml. Every deck prints
`name = number` lines. The decks of the cores and of H1, and every run of the sizing, find their
operating point by source stepping (`.option gminsteps=0`): dynamic gmin stepping once settled H1
on a false state, with a booster's tail above vdd, at ff_low/27 C/1.98 V. tune.sp and hd3.sp also
skip the first direct iteration (`.option noopiter`). In mismatch sample 8 of the extracted H1
that iteration drove a poly resistor body to 7e162 V, ngspice printed an error on the body's
power, and signoff voided the run, although source stepping then found the same operating point.

| deck | signoff bench | figures | method |
|---|---|---|---|
| gm_cell_dc.sp | gmcell | idd_ua, out_cm_v, gm_vc200_uav, gm_vc100_uav, rout_mohm, gm_3mhz_uav, gm_3mhz_ph_deg | Gm from the slope of i_outp - i_outn over vd = -5 to +5 mV with the outputs held at vcm; output common mode and output resistance with the outputs free; ports only, so it runs on the extracted netlist |
| gm_cell_noise.sp | gmnoise | vn_in_3mhz_nvrthz, gm_3mhz_uav, vn_in_band_uvrms | outputs held at vcm, noise referred to v_inp - v_inn, band 2.9 to 3.1 MHz over 201 points, integrated by trapezoid |
| gm_core.sp | gmcore | gm1_uav, gm4_uav, gd1_uav, gm3_uav, gm2_uav, gd2_uav, g1_us, g2_us, g1_own_us, g2_own_us, g1_own_pct, g2_own_pct | both cores alone at Vc = h1_vc_tt and vcm = h1_vcm; each group's Gm from the slope of i_outp - i_outn over its gates' vd = -5 to +5 mV with the outputs held, signed as wired in resonator_h1 (Gm4 negative, Gd as a conductance); each node's conductance from a 1 A differential current at 1 kHz with the Gd gates on the outputs, and the core's own with every gate at vcm |
| replica_loop.sp | replicaloop | loop_pm1_vcmin_deg, loop_pm1_vcmax_deg, loop_ugf1_vcmin_mhz, loop_ugf1_vcmax_mhz and the same for core 2; core1_dr_vcmin_mv, core1_d1_vcmin_mv to core1_d4_vcmin_mv and the same for core 2 | both cores at vc_min, then at vc_max, outputs held at vcm; the replica and signal drains against vc at vc_min; AC source on vc, the loop gain v(dr) / (v(vc) - v(dr)), since vc reaches dr only through the booster and the replica cascode; rows at -40, 27 and 125 C |
| power_up.sp | powerup | drain_settle_vcmin_us, drain_err_vcmin_mv, out_cm_end_err_mv; out_cm_end_v, node1_cm_end_v | H1 at vc_min with vdd and the reference ramped from 0 in 10 us, 60 us of transient; the last time any of the eight signal drains lies more than 2 mV from vc, and both nodes' common mode at the end |
| tune.sp | tune | fc_vcmax_mhz, fc_vcmin_mhz, q_err_pct, h1_gain_err_pct, vn_in_uvrms, idd_max_ua; h1_gain_db, out_cm_v, out_cm_vcmin_v, out_cm_vcmax_v, cm_in_window_vcmin, cm_in_window_vcmax, vc_tuned_v, fc_tuned_mhz, q_tuned and the rest for the datasheet | H1 with vin from a differential source; Vc tuned to 3.0 MHz (see below); at the tuned point the response, .noise over 2.9 to 3.1 MHz (21 points, integrated by trapezoid: ngspice's own integral read nan at ff_low/27 C/1.62 V, where a bias diode's share came out below zero) and the supply current; the response, current and output common mode at vc_min and vc_max; the largest current of three points inside the Vc range, both ends and the tuned point. Post script benches/polefit.py |
| hd3.sp | hd3 | hd3_dbc; hd2_dbc, fund_vpk, out_swing_vpp, out_cm_mean_v, out_cm_pp_mv for the datasheet | tuned as tune.sp, then a 200 mVpp differential sine at 3.0 MHz, 4 periods to settle and 5 saved at 64 points a period (step at most half of that). Post script benches/spectrum.py: an FFT of the saved periods with no window |
| gm_cell_loop.sp | gmloop | vd3_mv, vc_err_mv, va1_v, vbpc_v, opamp_gain_db, opamp_ugf_mhz, loop_gain_db, loop_ugf_mhz, loop_pm_deg, loop_hf_margin_db | AC source on vc, probed in branch 3 by the schematic names of the inner nets; loop_hf_margin_db is how far below 0 dB the loop gain stays from twice its crossover to 1 GHz |

The decks took a shorter form when H1 was laid out, so that CI, which runs tune and hd3 at 27
points on the extracted H1 and again under each CMFB fault, ends within 60 minutes (the CI
time ledger, seventh set). hd3.sp let 20 periods settle and saved 10 at a quarter-point step.
On the extracted H1 the present form reads HD3 0.18 dB lower than that at tt/27 C/1.8 V and
0.02 dB lower at ff_low/125 C/1.62 V, the worst point, in about a third of the time (runs of
the change that laid H1 out, not kept). The Q of the pole pair (about 1.3) lets the response
settle with a time constant 2 Q / w0 of 0.14 us, so 4 periods are 10 of them. tune.sp swept Vc
over 17 points for the largest current, and gm_core.sp takes each slope from two points where
it took three: each operating point of the extracted cores needs source stepping, about 1.5 s
in H1 and 8 s in gmcore.

The pole pair, not the peak of abs(H), gives fc and Q. benches/polefit.py fits (a1 s + a0) /
(s^2 + b1 s + b0) to the complex response over 0.5 to 2 times the peak, then over 0.5 to 2
times the fitted fc until the window stays, and reads fc = sqrt(b0) / 2 pi and Q = sqrt(b0) /
b1. The Vc search runs inside the deck: each step `alter`s the Vc source, sweeps, writes the
response and calls polefit.py through ngspice's `shell`, which leaves the next Vc in a rawfile
that the deck loads. The first step takes fc in proportion to Vc, and secant steps follow, at
most 8 sweeps, until fc is within 0.02 % of 3.0 MHz. A step that finds no pole pair ends the
search. A search that ends untuned leaves the step whose fc lies nearest 3.0 MHz, and the deck
goes on there: the fitted fc can move by 0.2 % between Vc steps of tens of uV, where the fit's
window shifts by one point, and the schematic's search at ss_high/27 C/1.8 V once ended 0.12 %
off after passing a step 0.087 % off.

h1_gain_db is abs(H1) at the fitted fc, abs(a1 j w0 + a0) / (b1 w0), and h1_gain_err_pct
compares it with h1_gain_sized_db of the `.param` include, the sizing's abs(H1) at tt with the
cores' x and mirror poles. q_err_pct, h1_gain_err_pct, vn_in_uvrms and hd3_dbc are printed under
these names only where fc is within 0.1 % of 3.0 MHz and Vc lies inside (vc_min, vc_max).
Otherwise they are printed as q_err_untuned_pct, h1_gain_err_untuned_pct, vn_in_untuned_uvrms
and hd3_untuned_dbc, which no row reads, so the rows fail.

The reach figures count only where H1 is in its small-signal operating range. fc_vcmax_mhz
and fc_vcmin_mhz are printed only where the output common mode at that end of the range lies
inside the window h1_win_lo to h1_win_hi of the include, edges included. The sizing writes the
window as its common-mode inequalities at zero swing, the narrowest over the 27 points, and
refuses a vcm that lies nearer an edge than the largest output common-mode error that it
measures on H1 at vc_min and vc_max at every point. Outside the window, or where nothing
resonates at vc_max, fc_vcmax_mhz reads 0; fc_vcmin_mhz, an upper limit, is then not printed,
and the fit goes under fc_vcmax_out_of_window_mhz or fc_vcmin_out_of_window_mhz. A dead output
prints no harmonic. The post scripts exit non-zero only for a missing or garbled file or
figure, or a record that does not hold a whole number of periods.

signoff's corner decks leave R1 and R2 at their 27 C value at every temperature (the kit's
combined library applies no tc to res_xhigh_po in ngspice 45), so tests/test_h1_rtemp.py runs
tune with R1 and R2 drawn longer or shorter by their tc at ss_high/125 C/1.62 V,
ff_low/125 C/1.98 V and ff_low/-40 C/1.62 V and judges every row that tune prints there, once
on the schematic and once on H1 extracted by `signoff extract`, whose strips of R1 and R2 (the
poly resistors on the paths from n1p to n1n and from outp to outn) it draws longer or shorter;
signoff/pending holds this as the 'tool:' row project:rpoly_temperature.

The planted fault of the specification is two [[fault]] entries of
signoff/modulator-sky130.toml, cmfb_sense_cut_fc and cmfb_sense_cut_hd3. Each applies
tests/faults/cmfb_sense_cut.patch (both sense gates of gm_core2's CMFB on vss), binds and lays
out resonator_h1 again from the patched topology with the copy's own sources (PYTHONPATH=src,
since the venv's editable install points at the checkout that made it), and must fail
fc_3mhz_reach and hd3_3mhz respectively.

`make datasheets` writes doc/datasheets/sky130/resonator_h1.md from the last sign-off run and
two schematic sims (`signoff sim ... tune --schematic` and `... hd3 --schematic`), with the plot
of abs(H1) in build/datasheets/. Run it after `make`.

signoff/pending lists everything that is not met or not built yet. doc/design_review.rst maps
each design-review finding to the test or run that handles it; doc/ci-time.md is the measured
time ledger, and doc/studies/ holds the studies.

## Folders

    netlists/     topology SPICE, one file a cell (format: netlists/README.md)
    src/betweenkitsgmc/
      kits/       __init__.py (get_kit, the kit registry), base.py (Kit), sky130.py (layers,
                  rules, grids), grids.py (laygo2 grids)
                  sky130.layout_c.json (the node capacitance that H1's layout adds, a
                  generated record)
      primitives/ mos.py (finger rows), taps.py (strips, rings), vias.py, mim.py, geom.py;
                  ccpair.py, mirror.py, caparray.py, resarray.py, guardring.py (the
                  primitives) and library.py (their make, bind and draw)
      checks/     rings.py (the ring check), implants.py (the implant check)
      cells/      engine.py with place.py and route.py (the row-and-channel generator), one
                  module a cell, resonator_h1.py (the block), common.py (draw: any cell by
                  its own generator)
      views/      datasheet.py (the datasheet generator), picture.py (a PNG of a layout)
      devices.py (device lines) sizing.py netlist.py export.py build.py benchrun.py ledger.py
      h1.py (H1 algebra) sizing_h1.py (H1's sizing) ledger_h1.py (H1's ledgers)
      corners.py (the sizing's corner points and ngspice runs) node_cap.py (H1's node
      capacitance, drawn against schematic)
    benches/      ngspice decks that print `name = number`, and the post scripts polefit.py and
                  spectrum.py
    signoff/      NAME.toml (the project's part), NAME.limits.toml (locked copies), pending
    doc/          design_review.rst, ci-time.md, studies/, datasheets/KIT/
    tests/        test_*.py; cases/ (inputs the project writes, such as the behavioural H1
                  ideal_h1.spice that the bench tests run); fixtures/; faults/ (planted bugs)
