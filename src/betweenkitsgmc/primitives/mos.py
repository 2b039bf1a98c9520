"""MOS finger rows."""
from __future__ import annotations

from .geom import Drawing, LayoutError, Strap, snap_up

DUMMY_L_MAX_NM = 2000      # longest dummy finger, nm


def _contacts_along(length: int, size: int, space: int, margin: int) -> list:
    """Offsets of square contacts centred in a run of `length`, keeping `margin` at each end."""
    n = max(1, (length - 2 * margin + space) // (size + space))
    span = n * size + (n - 1) * space
    if span + 2 * margin > length:
        raise LayoutError(f"no room for one contact in {length} nm")
    start = (length - span) // 2
    return [start + i * (size + space) for i in range(n)]


KINDS = ("nmos", "pmos", "pmos_lvt")


def _on_row(kit, y_centre: int) -> int:
    """The first strap line of the row grid at or above y_centre."""
    return snap_up(y_centre, kit.row_pitch_nm)


def draw_finger_row(kit, kind: str, w_nm: int, l_nm: int, nf: int) -> Drawing:
    """A finger row of total width w_nm (nm), length l_nm, nf fingers, dummies at both ends.
    The box starts at (0, 0) and spans whole grid pitches; each strap is centred on a row line."""
    r = kit.rules
    if kind not in KINDS:
        raise LayoutError(f"finger row kind must be one of {', '.join(KINDS)}, not '{kind}'")
    lvt = kind == "pmos_lvt"
    if lvt:
        kind = "pmos"
    if nf < 1:
        raise LayoutError(f"finger count must be at least 1, not {nf}")
    if w_nm % nf:
        raise LayoutError(f"W = {w_nm} nm does not split into {nf} equal fingers on the grid")
    wf = w_nm // nf
    if wf < kit.min_finger_w_nm:
        raise LayoutError(f"finger width {wf} nm is under the kit's minimum {kit.min_finger_w_nm} nm")
    if l_nm < r["poly.1a"]:
        raise LayoutError(f"L = {l_nm} nm is under poly.1a ({r['poly.1a']} nm)")
    lic, ct = r["licon.1"], r["ct.1"]
    # Dummy fingers are as long as the device's up to DUMMY_L_MAX_NM; past that, a shorter
    # dummy keeps the end finger's poly neighbour at the same spacing for far less area.
    ld = min(l_nm, DUMMY_L_MAX_NM)
    d = Drawing()
    sd = "nsdm" if kind == "nmos" else "psdm"

    # x of columns k = -1 .. nf+1 (licon left edges) and of poly stripes j = 0 .. nf+1.
    ext = r["licon.5c"]
    lens = [ld] + [l_nm] * nf + [ld]                  # poly stripes, left to right
    col_x, poly_x = [], []
    x = ext
    for ln in lens:
        col_x.append(x)
        poly_x.append(x + lic + r["licon.11"])
        x += lic + 2 * r["licon.11"] + ln
    col_x.append(x)
    diff_w = col_x[-1] + lic + ext
    assert poly_x[0] - lic - ext >= 0 and poly_x[0] - 0 >= r["poly.7"], "poly.7 at the row ends"

    # y: S strap, then diffusion, then D strap, then gate, each strap on a row track
    strap_h = r["via.1a"] + 2 * r["via.4a"]           # 260: holds a via1 with via.4a all round
    y_s0 = _on_row(kit, strap_h // 2 + r["m1.2"] // 2) - strap_h // 2
    y_s1 = y_s0 + strap_h
    y_d0 = y_s1 + r["m1.2"] + r["m1.5"] - r["licon.5a"] + 20   # diffusion bottom
    pw = max(ld, lic + 2 * r["licon.8a"])           # poly pad of a dummy tie
    if pw > ld:
        # A pad wider than the finger: keep poly.2 to the next finger's endcap below it.
        pad_top = (y_s0 + y_s1) // 2 + (lic + 1) // 2 + r["licon.8a"]
        y_d0 = max(y_d0, pad_top + r["poly.2"] + r["poly.8"])
    # Poly licon of a dummy tie to diffusion: licon.14, and licon.9 + psdm.5a for p-diffusion.
    lic_top = (y_s0 + y_s1) // 2 + (lic + 1) // 2
    y_d0 = max(y_d0, lic_top + (r["licon.9"] if kind == "pmos" else r["licon.14"]) + 10)
    y_d1 = y_d0 + wf
    cts = _contacts_along(wf, lic, max(r["licon.2"], r["ct.2"]), r["licon.5a"])
    c_lo = y_d0 + cts[0]
    c_hi = y_d0 + cts[-1] + lic
    # m1 columns: mcon stack with m1.4 sideways and m1.5 at the ends.
    m1_lo, m1_hi = c_lo - r["m1.5"], c_hi + r["m1.5"]
    y_dstrap0 = _on_row(kit, max(m1_hi + r["m1.2"], y_d1 + r["licon.9"] + 20) + strap_h // 2) \
        - strap_h // 2
    y_dstrap1 = y_dstrap0 + strap_h
    odd = nf % 2 == 1
    # A right dummy tied to the D strap (odd nf) needs its poly pad clear of the gate bar.
    gate_lift = (r["poly.2"] + 2 * r["licon.8a"]) if odd else 0
    y_g0 = _on_row(kit, y_dstrap1 + r["m1.2"] + gate_lift + strap_h // 2) - strap_h // 2
    y_g1 = y_g0 + strap_h
    gc = (y_g0 + y_g1) // 2                          # gate contact row centre
    bar0, bar1 = gc - lic // 2 - r["licon.8a"], gc + (lic + 1) // 2 + r["licon.8a"]
    assert bar0 - y_d1 >= r["licon.14"], "licon.14 gate contact to diffusion"

    # Diffusion and implant.
    d.add("diff", 0, y_d0, diff_w, y_d1)
    # Poly stripes: real fingers run up to the gate bar, dummies stop at the endcap.
    for j, px in enumerate(poly_x):
        real = 1 <= j <= nf
        top = bar1 if real else y_d1 + r["poly.8"]
        bot = y_d0 - r["poly.8"]
        d.add("poly", px, bot, px + lens[j], top)
    # Gate bar over the real fingers, one poly licon above each finger.
    d.add("poly", poly_x[1], bar0, poly_x[nf] + l_nm, bar1)
    gate_x = []
    for j in range(1, nf + 1):
        cx = poly_x[j] + l_nm // 2
        gate_x.append(cx)
        d.add("licon", cx - lic // 2, gc - lic // 2, cx - lic // 2 + lic, gc - lic // 2 + lic)
        d.add("mcon", cx - ct // 2, gc - ct // 2, cx - ct // 2 + ct, gc - ct // 2 + ct)
    li_pad_w = max(lic + 2 * r["li.5"], -(-r["li.6"] // r["li.1"]) + 20)
    d.add("li", min(gate_x) - li_pad_w // 2, gc - r["li.1"] // 2 - 0,
          max(gate_x) + li_pad_w // 2, gc - r["li.1"] // 2 + max(r["li.1"], lic))
    npc_m = r["licon.15"]
    d.add("npc", min(gate_x) - lic // 2 - npc_m, gc - lic // 2 - npc_m,
          max(gate_x) + lic // 2 + npc_m, gc + (lic + 1) // 2 + npc_m)
    assert (gc - lic // 2 - npc_m) - y_d1 >= r["npc.4"], "npc.4"

    # Source/drain columns: k = -1 and nf+1 are the outer dummy columns.
    def net_of(k):
        if k == -1:
            return "S"
        if k == nf + 1:
            return "S" if nf % 2 == 0 else "D"
        return "S" if k % 2 == 0 else "D"

    for i, k in enumerate(range(-1, nf + 2)):
        cx = col_x[i]
        net = net_of(k)
        for c in cts:
            y = y_d0 + c
            d.add("licon", cx, y, cx + lic, y + lic)
            d.add("mcon", cx, y, cx + ct, y + ct)
        d.add("li", cx, c_lo - r["li.5"], cx + lic, c_hi + r["li.5"])
        mx0, mx1 = cx - r["m1.4"], cx + lic + r["m1.4"]
        if net == "S":
            d.add("m1", mx0, y_s0, mx1, m1_hi)
        else:
            d.add("m1", mx0, m1_lo, mx1, y_dstrap1)

    # Dummy gates tied to their column's strap through a poly licon pad. The dummy is then off
    # with every terminal on one net, so LVS drops it.
    def dummy_tie(px, strap_y0, strap_y1):
        cx = px + ld // 2
        cy = (strap_y0 + strap_y1) // 2
        d.add("poly", cx - pw // 2, cy - lic // 2 - r["licon.8a"], cx - pw // 2 + pw,
              cy + (lic + 1) // 2 + r["licon.8a"])
        d.add("licon", cx - lic // 2, cy - lic // 2, cx - lic // 2 + lic, cy - lic // 2 + lic)
        d.add("li", cx - li_pad_w // 2, cy - lic // 2, cx + li_pad_w // 2, cy - lic // 2 + lic)
        d.add("mcon", cx - ct // 2, cy - ct // 2, cx - ct // 2 + ct, cy - ct // 2 + ct)
        d.add("npc", cx - lic // 2 - npc_m, cy - lic // 2 - npc_m, cx + lic // 2 + npc_m,
              cy + (lic + 1) // 2 + npc_m)
        return cy

    # Left dummy: its stripe runs down to the S strap.
    px = poly_x[0]
    d.add("poly", px, (y_s0 + y_s1) // 2, px + ld, y_d0)
    dummy_tie(px, y_s0, y_s1)
    px = poly_x[nf + 1]
    if not odd:
        d.add("poly", px, (y_s0 + y_s1) // 2, px + ld, y_d0)
        dummy_tie(px, y_s0, y_s1)
    else:
        d.add("poly", px, y_d1, px + ld, (y_dstrap0 + y_dstrap1) // 2)
        dummy_tie(px, y_dstrap0, y_dstrap1)
    # licon.14 for the dummy tie pads: the S-strap pads sit below the diffusion.
    assert y_d0 - ((y_s0 + y_s1) // 2 + (lic + 1) // 2) >= r["licon.14"], "licon.14 dummy tie"

    # Straps (m1) across the row.
    d.add("m1", 0, y_s0, diff_w, y_s1)
    d.add("m1", 0, y_dstrap0, diff_w, y_dstrap1)
    d.add("m1", min(0, min(gate_x) - strap_h), y_g0, max(diff_w, max(gate_x) + strap_h), y_g1)
    d.straps = {
        "S": Strap("S", "m1", 0, y_s0, diff_w, y_s1),
        "D": Strap("D", "m1", 0, y_dstrap0, diff_w, y_dstrap1),
        "G": Strap("G", "m1", 0, y_g0, diff_w, y_g1),
    }

    # Implant, well and threshold marker fill the template's box, so that rows abut and merge;
    # the box's margins keep diff-to-diff spacing across a side.
    mx = (r["difftap.3"] + 1) // 2
    if kind == "pmos":
        mx = max(mx, r["difftap.8"])
    pitch = kit.place_pitch_nm
    x_lo = -mx
    width = snap_up(diff_w + 2 * mx, pitch)
    x_hi = x_lo + width
    y_lo = min(y_s0, y_d0 - r["poly.8"]) - r["m1.2"] // 2
    y_hi = max(y_g1, bar1, y_d1 + r["nsd.5"]) + r["m1.2"] // 2
    assert y_lo >= 0 and y_d0 - r["nsd.5"] >= 0, "row bottom margin"
    height = snap_up(y_hi, kit.row_pitch_nm)
    d.add(sd, x_lo, 0, x_hi, height)
    if kind == "pmos":
        d.add("nwell", x_lo, 0, x_hi, height)
    if lvt:
        d.add("lvtn", x_lo, 0, x_hi, height)
    d.bbox = (x_lo, 0, x_hi, height)
    return d.moved(-x_lo, 0)
