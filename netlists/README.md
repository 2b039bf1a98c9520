# Topology netlists (kit-neutral)

One file a cell, `CELL.spice`, holding one `.subckt CELL ports...` and its `.ends`. These files are
the single source of connectivity: `betweenkitsgmc.netlist` binds them to a kit, and the layout
generators place and route from the bound netlist.

Device lines use generic kinds, always as `X` instances:

    XM1  d g s b  nmos  w=2.0 l=1.0 nf=2     * W is the total width in um, L in um, nf fingers
    XM5  d g s b  pmos  w={w_mir} l=4 nf=4   * {name}: a size from the sizing parameters of the kit
    XC1  top bot  mim   w=10 l=10            * MIM capacitor, top plate first, sides in um
    XR1  a b      rpoly w=0.35 l=20          * poly resistor, body width and length in um
    XA1  inp inn out vbn vdd vss opamp       * a cell of this folder, by its subckt name

Rules:
- W is the total channel width of all fingers; W / nf is the finger width and must be at least
  the kit's minimum. nf defaults to 1.
- A size is a number in um or `{name}` (a sizing parameter). Other parameters are refused.
- No V, I, B or E source and no ideal R or C: every element is one of the kinds above.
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
