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
