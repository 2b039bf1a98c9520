# Topology netlists (kit-neutral)

One file a cell, `CELL.spice`, holding one `.subckt CELL ports...` and its `.ends`. These files are
the single source of connectivity: `betweenkitsgmc.netlist` binds them to a kit, and the layout
generators place and route from the bound netlist.

Device lines use generic kinds, always as `X` instances:

    XM1  d g s b  nmos  w=2.0 l=1.0 nf=2     * W is the total width in um, L in um, nf fingers
    XM5  d g s b  pmos  w={w_mir} l=4 nf=4   * {name}: a size from the sizing parameters of the kit
    XM9  d g s b  pmos_lvt w=4 l=2 nf=2      * low-threshold PMOS
    XC1  top bot  mim   w=10 l=10            * MIM capacitor, top plate first, sides in um
    XR1  a b      rpoly w=0.35 l=20          * poly resistor, body width and length in um
    XA1  inp inn out vbn vdd vss opamp       * a cell of this folder, by its subckt name

Rules:
- W is the total channel width of all fingers; W / nf is the finger width and must be at least
  the kit's minimum. nf defaults to 1.
- A size is a number in um or `{name}` (a sizing parameter). Other parameters are refused.
- No V, I, B or E source and no ideal R or C: every element is one of the kinds above.
- A kit maps each kind to its device. pmos_lvt is sky130_fd_pr__pfet_01v8_lvt on SKY130; the
  SG13G2 kit is not written yet and will need its own map for it.
- Comments start with `*`. Continuation lines start with `+`.
- Dummies are not written here: the finger-row templates draw them, tied off, and LVS drops them.

## gm_cell

gm_cell is the triode-input transconductor of "Design and validation of a Gm-C bandpass
sigma-delta modulator dedicated to front-end ultrasonic receivers", section 4.2.4.1, Fig. 4.9.
Four nmos input devices run in triode, and regulated cascodes hold their drains at vc, so the
transconductance is set by Vc:

    Gm = (i_outp - i_outn) / (v_inp - v_inn) = 2 un Cox (W/L) Vc

Here i_out is the current the cell drives into the output node.

| Port | Kind | Meaning |
|------|------|---------|
| inp, inn | input | Differential input, on the gates of the triode devices (XM1 and XM4 on inp, XM2 and XM3 on inn) |
| outp, outn | output | Differential output current |
| vc | input, gates only | Tuning voltage, the level at which the opamps XA1 to XA4 hold the triode drains |
| vcm | input, gates only | Output common-mode reference, designed for 0.9 V |
| ibias | bias current | Takes a 1 uA reference current flowing into the pin, into the nmos diode XM31 |
| vdd | supply | Positive supply |
| vss | supply | Ground and nmos bulk |

You must source the reference from outside the cell, for example from a PMOS mirror output or
a current source from vdd. Every bias of the cell is mirrored from it.

Cascoded PMOS mirrors (low-voltage cascode) copy branch M1 (inp) to outp and branch M2 (inn) to
outn. Each output takes the mirrored current minus a direct branch, M3 (inn) at outp and M4
(inp) at outn, so the common-mode current i_CM cancels. The fixed sinks XM17 and XM18 add a
current on the mirror inputs that the mirrors carry to the outputs, where the CMFB sinks XM29
and XM30 take it back. The current of XM29 and XM30 is what the CMFB adjusts.

The CMFB is differential-difference. The sense devices XM19 (gate outp) and XM21 (gate outn)
are compared with the references XM20 and XM22 (gate vcm) on the tails XM23 and XM24. The sense
current in the diode XM25 is mirrored by XM27 into the diode XM28 (vcmfb), which drives the
output sinks. When the output common mode rises, the sense current rises, the sinks draw more
and the common mode falls back to vcm.

| Bias device | Size | Current | Use |
|-------------|------|---------|-----|
| XM31 | nmos w=1 l=8 nf=2 | 1 uA | Reference diode on ibias |
| XM23, XM24 | nmos unit w=0.5 l=8 | 0.5 uA each | CMFB tails |
| XM32 | nmos unit w=0.5 l=8 | 0.5 uA | Opamp bias vbp, into the PMOS diode XM33 |
| XM34 | nmos unit w=0.5 l=8 | 0.5 uA | Cascode bias vbpc, into the PMOS diode XM35 |
| XM17, XM18 | nmos w=0.5 l=16 | about 0.25 uA each | Fixed sinks on the mirror inputs |

At tt, 27 C, 1.8 V, Vc 0.2 V and vcm 0.9 V the cell draws about 29 uA, including the 1 uA
reference.

## opamp

opamp is the two-stage Miller opamp of the regulated cascodes in gm_cell, after the same thesis,
section 4.2.4.1, Fig. 4.11. In gm_cell each of XA1 to XA4 compares one triode drain with vc and
drives the gate of its cascode.

| Port | Kind | Meaning |
|------|------|---------|
| inp | input | Non-inverting input (vc in gm_cell) |
| inn | input | Inverting input (a triode drain in gm_cell) |
| out | output | Drives the cascode gate |
| vbp | bias voltage | Gate of a PMOS diode that gm_cell feeds, 0.5 uA a unit PMOS of w=2 l=2 nf=2 |
| vdd | supply | Positive supply |
| vss | supply | Ground |

out rises when inp rises, because the first-stage output x is the drain of the inp device.

| Stage | Devices | Current |
|-------|---------|---------|
| First | PMOS input pair XM1, XM2 with the nmos mirror load XM3, XM4, tail XM5 of 3 units | 1.5 uA |
| Second | nmos common source XM6 with the PMOS current-source load XM7 of 2 units | 1 uA |

The opamp draws 2.5 uA. The input pair is PMOS because the inputs sit near Vc = 0.05..0.35 V.

The compensation is a Miller capacitor XC1 (top plate on z, bottom plate on out) with a
lead-compensation (nulling) nmos XM8 in series between x and z, gate at vdd. It is sized for a
phase margin of at least 50 deg of the regulated-cascode loop in gm_cell on the extracted
layout at tt, ss 125 C 1.62 V and ff -40 C 1.98 V. Over those corners the on-resistance of XM8
spreads about 4x and 1/gm of XM6 about 2x. The second-stage current and the length of XM8 trade
these two spreads, and the comments above XM6 and XM8 in opamp.spice give the figures.

## booster

booster is the two-stage Miller amplifier of the replica loop in gm_core1 and gm_core2. In a
core, XA1 compares the replica's triode drain dr with vc and drives the gate of the replica
cascode, so that dr stays at Vc whatever current the replica draws. The same output, filtered,
sets the gate line of the four signal cascodes. It is the opamp of gm_cell with a wider input
pair, a tail placed in the core and a poly nulling resistor. The instance names follow opamp,
whose tail XM5 is here the core's XMT1.

| Port | Kind | Meaning |
|------|------|---------|
| inp | input | Non-inverting input (vc in the cores) |
| inn | input | Inverting input (the replica drain dr) |
| out | output | Drives the replica cascode's gate gb and, through the gate line's RC, the signal cascodes |
| tail | bias current | Common source of the input pair, fed from vdd by the core's tail device XMT1 |
| vbp | bias voltage | Gate of the core's PMOS diode XM33, 0.25 uA a PMOS finger of w=1 l=2 |
| vdd | supply | Positive supply |
| vss | supply | Ground |

out rises when inp rises, because the first-stage output x is the drain of the inp device.

| Stage | Devices | Current |
|-------|---------|---------|
| First | PMOS input pair XM1, XM2 (w=48 l=1 nf=8 each) with the nmos mirror load XM3 (diode) and XM4, w=3 l=6 each | 4 uA, the tail current |
| Tail | XMT1 of the core, pmos w=16 l=2 nf=16 as sized | 4 uA |
| Second | nmos common source XM6 (w=4 l=1 nf=2) with the PMOS load XM7 (w=16 l=2 nf=16) on vbp | 4 uA |
| Compensation | Miller MIM XC1 (w=l=15, top plate on z, bottom plate on out) with the poly nulling resistor XR8 (w=0.69 l=7) from x to z | None |

A booster draws 8 uA with its 4 uA tail. Its noise no longer reaches the signal differentially
(see gm_core1 and gm_core2 below), so the tail is set for the loop's speed, not for noise. The
input pair is PMOS because the inputs sit near Vc (0.025 to 0.282 V as sized). The nmos loads
are long for a low gm and wide enough to keep the input pair saturated with vc at vc_min and
125 C. The nulling element is a poly resistor because its value moves by only about +/-15 %
over the corners, where the on-resistance of the nmos nulling device in opamp spreads about 4x.

## gm_core1 and gm_core2

gm_core1 and gm_core2 are the merged multi-input transconductors of H1 (the thesis's "Gm1-4"
and "Gm2-3" cores). Each core drives one node of the resonator and holds three triode groups.
Core 1 holds Gm1, Gm4 and the damping group Gd1, and core 2 holds Gm3, Gm2 and Gd2. A group is
four nmos devices in triode, wired as the input devices of gm_cell (XM1_k and XM4_k on gate
gkp, XM2_k and XM3_k on gkn), and all three groups of a core share the four drains d1 to d4.
Cascodes XM5 to XM8 on one gate line gc hold these drains near Vc, and the core adds its groups:

    i_outp - i_outn = sum over k of Gm_k (v_gkp - v_gkn),   Gm_k = 2 un Cox (W/L)_k Vc / (1 + x)

Here i_out is the current the core drives into the output node, k runs over the core's three
groups and x is the sum of the triode devices' gds on a drain over the cascode's source
transconductance gm + gmbs + gds. The cascode's gate is held, not regulated, so a drain moves
with the current of its groups and every group of the drain is degenerated alike. The Vds^2
term of the triode current is common to a drain and cancels differentially.

The gate line is set by a replica loop. The replica triode device XMR1 (gate at vcm) copies
the groups of one drain at a tenth (core 1) or a twelfth (core 2) of their current, its
cascode XMR2 is one finger of XM5, and the booster XA1 holds the replica drain dr at vc through
XMR2's gate gb. Because XMR1 and XMR2 run at the current density of a signal drain and its
cascode, the signal cascodes' gates at the same voltage put d1 to d4 at Vc too. gb reaches
the gate line gc through the low-pass XRG and XCG (a poly strip and a MIM to vss), so the
booster's noise and the strip's own reach the four signal cascodes filtered, and alike, as
common mode that the crossed drains and the CMFB reject. The replica's load XMR3 is an nmos
follower from vdd. A PMOS diode at the mirrors' current density was tried first: at 1.62 V
and -40 C it left XMR2 no vds above Vc = 0.25 V, the booster's output went to vdd and lifted
d3 and d4 by 0.5 V, and fc at vc_max read 1.58 MHz at tt/-40 C/1.62 V (a run of the bench
tune, not kept). With the follower the replica holds dr within 0.62 mV of Vc over the whole
Vc range at every corner, temperature and supply of the sizing.

Simple low-threshold PMOS mirrors copy d1 (through XM5 into the diode XM9) to outp with XM10,
and d2 (through XM6 into the diode XM13) to outn with XM14. The direct branches d3 (XM7) and d4
(XM8) draw from outp and outn, so the common-mode current cancels as in gm_cell. The fixed sinks
XM17 and XM18 add a current on the mirror inputs a1 and a2, which the mirrors carry to the
outputs. There the CMFB sinks XM29 and XM30 take it back. The CMFB (XM19 to XM30) is the same
differential-difference CMFB as in gm_cell. XM29 and XM30 are sized like the fixed sinks, so
with the sense branch balanced at 0.5 uA they take back exactly the fixed current, and the
CMFB can move them from zero to twice that current. The fixed-sink current is therefore the
one-sided range of the CMFB.

The instance names follow gm_cell. The cores have no XM11, XM12, XM15 and XM16 (the mirror
cascodes of gm_cell) and no XM34 and XM35 (their bias).

| Port of gm_core1 | Kind | Meaning | In resonator_h1 |
|------------------|------|---------|-----------------|
| gm1p, gm1n | input | Gates of group Gm1 | inp, inn (the input) |
| gm4p, gm4n | input | Gates of group Gm4 | outn, outp (node 2, crossed) |
| gd1p, gd1n | input | Gates of group Gd1 | n1n, n1p (node 1, crossed) |
| outp, outn | output | Differential output current | n1p, n1n (node 1) |
| vc | input, gates only | Tuning voltage, the level at which XA1 holds the replica drain | vc |
| vcm | input, gates only | Output common-mode reference, and the replica's gate | vcm |
| ibias | bias current | Takes a 1 uA reference current flowing into the pin, into the nmos diode XM31 | ibias, shared with core 2 |
| vdd | supply | Positive supply | vdd |
| vss | supply | Ground and nmos bulk | vss |

| Port of gm_core2 | Kind | Meaning | In resonator_h1 |
|------------------|------|---------|-----------------|
| gm3p, gm3n | input | Gates of group Gm3 | inp, inn (the input) |
| gm2p, gm2n | input | Gates of group Gm2 | n1p, n1n (node 1) |
| gd2p, gd2n | input | Gates of group Gd2 | outn, outp (node 2, crossed) |
| outp, outn | output | Differential output current | outp, outn (node 2) |
| vc, vcm, ibias, vdd, vss | | As in gm_core1 | As in gm_core1 |

The crossed gates set the signs. Core 1 drives -Gm4 v2 into node 1, so Gm4 comes out negative
as eq. 4.15 of the thesis needs. Each damping group has its gates crossed on the node it drives,
so it feeds back -Gd v and loads that node like a conductance Gd.

The group sizes below are from the sizing of the present sources, written to
build/sizing/sky130.json by `python -m betweenkitsgmc.sizing --kit sky130`. Every group device
has nf=1. Each group is sized for its Gm at tt with Vc = 0.15 V, so its raw Gm 2 un Cox (W/L) Vc
is the target times 1 + x, with a first estimate of x (0.17) made before the cores are run. The
runs of the cores then put x at 0.197 (core 1) and 0.196 (core 2), and the model of the sizing
tunes tt to 3.0 MHz at Vc = 0.151 V.

| Group | Core | W (um) | L (um) | Gm at tt (uA/V) |
|-------|------|--------|--------|-----------------|
| Gm1 | 1 | 0.5 | 1.26 | 21.6 |
| Gm4 | 1 | 1.04 | 1.09 | -55.4 (55.4 in the group, negative by the crossing) |
| Gd1 | 1 | 0.5 | 1.84 | 14.6 |
| Gm3 | 2 | 1.35 | 1.12 | 72.0 |
| Gm2 | 2 | 0.58 | 1.05 | 30.8 |
| Gd2 | 2 | 0.5 | 1.84 | 14.6 |

Every bias of a core is mirrored from its 1 uA reference, through bias units of w=0.5 and a
length that the sizing sets (l_bias, 8 um as sized): the longest whose vdsat leaves 50 mV below
the vds of every bias device at the 1.62 V points, for the lowest gm/I and so the least noise
of the sinks. The least of those vds is 0.338 V, on the CMFB tail node tcp of core 1 at
ss_high/-40 C/1.62 V. The CMFB's own mirror, the diode XM28 into the output sinks XM29 and
XM30, has a length of its own (l_cmfb, 20 um as sized), since its sinks sit on the outputs and
have room to the swing's trough (0.89 V). The models bin nfet_01v8 up to l = 20 um.

| Device | Core 1 | Core 2 | Use |
|--------|--------|--------|-----|
| XM31 | nmos w=1 l=l_bias nf=2, 1 uA | The same | Reference diode on ibias |
| XM23, XM24 | nmos w=0.5 l=l_bias, 0.5 uA each | The same | CMFB tails |
| XM32, XM33 | nmos w=0.5 l=l_bias into pmos w=2 l=2 nf=2, 0.5 uA | The same | Booster bias vbp |
| XMT1 | pmos w=16 l=2 nf=16, 4 uA | The same | Booster tail |
| XM17, XM18 | nmos w=3 l=l_bias nf=6, 3 uA each | nmos w=4 l=l_bias nf=8, 4 uA each | Fixed sinks on the mirror inputs |
| XM28 | nmos w=0.5 l=l_cmfb, 0.5 uA at balance | The same | Diode of the CMFB's sinks, vcmfb |
| XM29, XM30 | As XM17 with l=l_cmfb, 3 uA each at balance | As XM17 with l=l_cmfb, 4 uA each at balance | CMFB sinks, range +/-3 uA (core 1) and +/-4 uA (core 2) |
| XM5 to XM8 | nmos w=38 l=0.5 nf=10 | nmos w=48 l=0.5 nf=12 | Signal cascodes on gc, 2 um a uA of the tt drain current |
| XMR1 | nmos w=0.5 l=3.24 | nmos w=0.5 l=3.06 | Replica triode device, gate at vcm |
| XMR2 | nmos w=3.8 l=0.5, one finger of XM5 | nmos w=4 l=0.5 | Replica cascode |
| XMR3 | nmos w=1 l=1 | The same | Replica load, a follower from vdd |
| XRG | rpoly w=0.69 l=240.7 (759 kohm) | The same | Gate line resistor |
| XCG | mim w=l=25 (1.27 pF) | The same | Gate line capacitor to vss |
| XM9, XM10, XM13, XM14 | pmos_lvt w=20.7 l=2 nf=12 | pmos_lvt w=26.4 l=2 nf=14 | Simple mirrors, 1.5 times as wide as the output's saturation in the window needs |

The gate line's pole sits at 165 kHz at tt and at most 250 kHz at ff_low/125 C/1.62 V, where
its R C is least, with R over temperature. The replica's XMR1 has the summed W/L of its drain's
groups over the replica share, corrected once by a run of the devices at tt so that its current
is that share of theirs.

The sizing checks each CMFB range against four standard deviations of the common-mode current
that mismatch leaves at the outputs (20 mismatch samples at tt and the tuned Vc, scaled to the
worst-case drain current), and sets it to 1.25 times that need. The check of the sized cores
reads a need of 2.57 uA in core 1 and 3.09 uA in core 2, within their ranges of 3 and 4 uA. By
the sizing's triode law, one drain carries 18.5 uA in core 1 and 23.5 uA in core 2 at tt with
Vc = 0.15 V, and 39.9 uA and 50.6 uA at ff_low, -40 C, 1.98 V near vc_max. Each mirror carries
that current plus the fixed sink.

The mirrors are low-threshold devices (pmos_lvt, sky130_fd_pr__pfet_01v8_lvt on SKY130)
because a standard pmos diode takes too much of a 1.62 V supply at -40 C. The tune bench judges
the reach rows only where H1's output common mode lies inside the small-signal common-mode
window, so the common mode must stay near vcm at both ends of the Vc range. With pfet_01v8
mirrors, the sizing's check of H1 at vc_min and vc_max at all 27 points found the output common
mode 240 mV below vcm at vc_max at ff_low/-40 C/1.62 V (0.840 V against 1.08 V), 107 mV below
at tt/-40 C/1.62 V and 72 mV below at ss_high/-40 C/1.62 V. An operating point at the first of
these read the mirror diode's |Vth| at 1.10 V and its vsg at 1.345 V. The node a1 of core 2
then sat at 0.275 V, which left the cascode XM5 10 mV of vds, d1 sagged to 0.265 V against
Vc = 0.347 V, and the CMFB sinks of core 2 were cut off. With the same sizes and pmos_lvt
mirrors, a probe run put the largest common-mode error at either end of the range, over the 27
points, at 21.5 mV.

At the mirrors' current density the low-threshold device has the larger vdsat (0.308 V at
tt/27 C, against 0.268 V for pfet_01v8), which lowers the upper edge of the sizing's
common-mode window with the signal swing to 1.058 V (ff_low/125 C/1.62 V). vcm must sit at
least 30 mV below that edge, so the sizing settles on vcm = 1.01 V and groups sized at
Vc = 0.15 V at tt, the largest Vc on its 10 mV step that still fits. The sizing then checks
the small-signal window on the sized H1. At zero swing the window spans 0.846 to 1.179 V, and
the largest output common-mode error is 25.4 mV (ff_low/125 C/1.98 V at vc_max), well inside
the 164 mV and 169 mV that vcm leaves to the lower and upper edges. On the schematic the
sign-off run reads fc at vc_max at 3.14 MHz at worst (ss_high/125 C/1.98 V, row fc_3mhz_reach)
and fc at vc_min at 0.686 MHz (ff_low/-40 C/1.62 V, row fc_075mhz_reach).

The mirrors are simple, not cascoded as in gm_cell, because the netlists are kit-neutral and
the same topology must fit SG13G2 at 1.08 V and 125 C. A probe run on SG13G2 found that the
cascoded mirrors lost up to 128 mV of saturation margin at the output cascodes, while simple
mirrors kept every device at least 23 mV in saturation at all three corners (betweenkitsgmc:
architecture, section 7). One CMFB serves the whole core because every group drives the same
two outputs through the same cascodes and mirrors, so a core has one output common mode to
hold. Its range must cover the mismatch of the summed drain current, which is why the fixed
sinks scale with the core's current.

XCC1 and XCC2 (mim w=l=10, about 0.2 pF each, top plate on the output) are Miller capacitors
from outp and outn to vcmfb. Without them the common-mode loop of H1 oscillates near 2.5 MHz
with a swing of about 1 V, which no AC run shows: the outputs carry little capacitance to
ground, because C is floating across each node, and the vcmfb pole falls inside the loop's
bandwidth. With them a common-mode kick settles within 1 us at all five sizing points of the
first sizing. For the differential signal vcmfb is quiet, so each capacitor adds its value to C
of one side; the sizing measures each core's capacitance at its outputs (244 fF a side in core
2, the CMFB's capacitors among it) and takes it off the MIM halves.

## resonator_h1

resonator_h1 is the Gm-C resonator H1 of the thesis, section 4.2.3.3, Fig. 4.6 and eq. 4.15.
It is built from the two merged cores, one a node, with a poly resistor and a MIM capacitor
across each node. Node 1 is the internal pair n1p, n1n and node 2 is the output outp, outn.
With vin, v1 and v2 the differential voltages of the input and the nodes, and C the capacitance
of one side of a node,

    s C v1 = Gm1 vin + Gm4 v2 - G1 v1        G1 = 2/R1 + Gd1 + g1
    s C v2 = Gm3 vin + Gm2 v1 - G2 v2        G2 = 2/R2 + Gd2 + g2

with Gm4 negative and g1, g2 the cores' own output conductance. Their denominator,
s^2 + (G1 + G2) s / C + (G1 G2 - Gm2 Gm4) / C^2, is that of eq. 4.15 with the damping groups
added to the node conductances. Node 1 is rescaled by the thesis's dynamic-scaling rule
(section 4.2.3.2), with Gm1 and Gm4 divided by K and Gm2 multiplied by K, so that both nodes
swing alike while H1(s) is unchanged. The sizing sets K = 1.48.

| Port | Kind | Meaning |
|------|------|---------|
| inp, inn | input | Differential input, on the gates of Gm1 (core 1) and Gm3 (core 2) |
| outp, outn | output | Node 2, the differential output voltage |
| vc | input, gates only | Tuning voltage of every group of both cores |
| vcm | input, gates only | Common-mode reference of both nodes |
| ibias | bias current | Takes a 2 uA reference current flowing into the pin |
| vdd | supply | Positive supply |
| vss | supply | Ground and nmos bulk |

| Instance | Cell or kind | Connection |
|----------|--------------|------------|
| XCORE1 | gm_core1 | Drives node 1 (n1p, n1n). Gm1 from the input, Gm4 from node 2 (crossed), Gd1 from node 1 (crossed) |
| XCORE2 | gm_core2 | Drives node 2 (outp, outn). Gm3 from the input, Gm2 from node 1, Gd2 from node 2 (crossed) |
| XR1 | res_r1 (rpoly w=0.69 l={l_r1}) | Floating across node 1, a on n1p, b on n1n |
| XR2 | res_r2 (rpoly w=0.69 l={l_r2}) | Floating across node 2, a on outp, b on outn |
| XC1 | cap_c1 (two halves of two mim units of side {w_cu1}) | Across node 1, a on n1p, b on n1n |
| XC2 | cap_c2 (two halves of two mim units of side {w_cu2}) | Across node 2, a on outp, b on outn |

The MIM halves are crossed so that each side of a node carries one bottom plate and the
bottom-plate parasitic loads both sides alike.

The floating elements map onto eq. 4.15 as follows. A floating resistor R across a node adds
2/R to the node's conductance. A floating capacitor Cf across a node adds 2 Cf to the node's C.
The two MIM halves of a node are in parallel, so each half is a quarter of C less the gate
capacitance Cg of the groups whose gates sit on the node (two devices of Gm2 and Gd1 on node 1,
of Gm4 and Gd2 on node 2), the capacitance that the driving core carries at its outputs and
the capacitance that the layout adds to the node (wiring and junctions, Clayout, from the last
extraction): (C - Cg - Ccore - Clayout) / 4.

You must source one 2 uA reference into ibias. The pin is the ibias net of both cores, so the
two reference diodes XM31 split it, 1 uA each, and every bias of both cores is mirrored from
it. The split relies on the matching of the two diodes.

The sized values below are from the sizing of the present sources, written by `python -m
betweenkitsgmc.sizing --kit sky130` to build/sizing/sky130.json (h1["design"]). The same
command writes the .param include build/sizing/sky130.param.sp, whose names are given for the
benches.

| Quantity | Value | Bench parameter |
|----------|-------|-----------------|
| C a side of each node (impedance level k = 2.375) | 2.375 pF | h1_c_pf |
| MIM half, node 1 and node 2 | 476 and 460 fF (units of side 10.83 and 10.64 um, two a half), with Cg 25 and 34 fF, the cores' 238 and 244 fF and the layout's 206 and 258 fF | |
| R1, R2 | 774 kohm each (w=0.69 l=245.5 um), 2/R = 2.58 uS of G1 = G2 = 17.2 uS | |
| vcm | 1.01 V | h1_vcm |
| Small-signal common-mode window at zero swing | 0.846 to 1.179 V | h1_win_lo, h1_win_hi |
| Vc range | 0.0247 to 0.282 V | h1_vc_min, h1_vc_max |
| Vc tuned for 3.0 MHz at tt, by the sizing's model | 0.151 V | h1_vc_tt |
| Q_sized | 1.273 | h1_q_sized |
| Gain at the tuned point, tt | 7.42 dB | h1_gain_sized_db |

Within the Vc range, by the sizing's model, every one of the 27 points can be tuned from
0.75 to 3.0 MHz. Q_sized includes each core's x and mirror pole; the damping alone gives 1.30.

The sizing also writes a current ledger and a noise ledger (h1["ledgers"]), from schematic runs
of both cores with their outputs held at vcm, at six points. They put the supply current of H1
at 303 uA at tt at vc_max and at 384 uA at worst (ff_low, -40 C, 1.98 V at vc_max), a margin of
23.1 % on the 500 uA of the supply_current row. The input-referred noise from 2.9 to 3.1 MHz is
37.2 uV rms at tt and 47.8 uV rms at worst (ff_low, 125 C, 1.98 V), a margin of 20.3 % on the
60 uV of the noise_3mhz row. The sign-off run on the schematic reads 381 uA and 48.6 uV at the
same worst points.

## cap_c1, cap_c2, res_r1 and res_r2

These are H1's passive arrays as cells of their own. cap_c1 and cap_c2 are the capacitor
across node 1 and node 2: half A (top plates on a) and half B (top plates on b), each of two
unit MIMs of side w_cu1 or w_cu2, which the sizing sets to the node's MIM side w_c1 or w_c2
over the square root of 2. The layout puts them in a D A B B A D row, so that both halves share
one centroid, with a dummy unit at each end. res_r1 and res_r2 are R1 and R2, each one
res_xhigh_po of w_r1 by l_r1 (or w_r2 by l_r2) that the layout draws as strips in series
(LVS merges them), with a dummy strip at each end, in a ptap ring on vss.

| Port | Meaning |
|---|---|
| a, b | The two ends (the node's two nets in H1) |
| vss | Substrate of the resistor and its ring (res_r1 and res_r2 only) |

resonator_h1 instances these four cells, and its layout places their own layouts.

Every cell here but booster is laid out (booster is drawn inside each core, flattened).
`make netlists` binds the cells that have no layout to the kit, taking the `{name}` sizes from
build/sizing/sky130.json, and `make layouts` binds the others as it builds them, or you can bind
one cell with `python -m betweenkitsgmc.netlist --kit sky130 --cell resonator_h1`.

## The primitives: ccpair, mirror, caparray, resarray and guardring

These are the topologies of the layout primitives (src/betweenkitsgmc/primitives). Their sizes
are `{name}` parameters that each primitive's `make(kit, **params)` fills in, from its
reference values when you give none.

| Cell | Ports | Devices |
|---|---|---|
| ccpair | da db ga gb s vss | XMA (da, ga) and XMB (db, gb), nmos w={w} l={l} nf={nf}, sources joined on s |
| mirror | ref out1 out2 out4 vss | the diode XMR on ref, and XMO1, XMO2_1 and XMO2_2, XMO4_1 to XMO4_4 on out1, out2 and out4: eight units of nmos w={w} l={l} |
| caparray | t1 t2 t4 t8 b | 15 MIM units of side {side}: XC1_1 on t1, XC2_1 and XC2_2 on t2, XC4_1 to XC4_4 on t4, XC8_1 to XC8_8 on t8, every bottom plate on b |
| resarray | a1 b1 a2 b2 a4 b4 vss | unit strips rpoly w={w} l={l}: XR1_1 from a1 to b1, XR2_1 and XR2_2 in series from a2 to b2, XR4_1 to XR4_4 in series from a4 to b4 |
| guardring | ring | none: the layout is a tap ring, which LVS counts as wire |

Each unit of the mirror is an instance of its own because the kit's nfet scales its corner
threshold shift with an instance's total width. An output bound as one device of nf=4 would
carry a different shift from the one-finger reference at ss and ff.

## Ring declarations

CELL.rings beside a topology lists the guard rings and dummies that the cell's layout must
have. `python -m betweenkitsgmc.checks.rings --kit KIT --cell CELL` checks them on
build/gds/KIT/CELL.gds. The file is source data, and no generator writes or reads it.

    ring NAME ptap|ntap NET DEVICE...     a closed tap loop tied to NET, the innermost loop around
                                          the devices, holding nothing but them and their dummies
    dummies NAME [count N] DEVICE...      a dummy finger at both ends of every finger row of the
                                          devices; for a MIM or resistor array, dummy units of the
                                          same size on each side, or at least N around it with count
    + DEVICE...                           more devices of the line above

Devices are named as in the bound netlist, with sub-cells flattened (XCORE1.XM1_GM1). gm_cell,
resonator_h1 and the five primitives have declarations.
