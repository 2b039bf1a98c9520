"""Poly resistor strips."""
from __future__ import annotations

from .geom import GRID_NM, Drawing, LayoutError, Strap, snap_up

_LINES = {}     # kit name -> (m1 strap lines, m2 tracks) of the r12 grid


def _grid_lines(kit) -> tuple:
    """((period, offsets) of the m1 strap lines, (period, offsets) of the m2 tracks), nm."""
    if kit.name not in _LINES:
        from ..kits.grids import make_grids
        r12 = make_grids(kit)["r12"]

        def lines(g):
            return int(g.range[1] - g.range[0]), [int(e) for e in g.elements]
        _LINES[kit.name] = (lines(r12.hgrid), lines(r12.vgrid))
    return _LINES[kit.name]


def _nearest(lines: tuple, target: int, lo: int, hi: int) -> int | None:
    """The line of (period, offsets) in [lo, hi] nearest to target, or None."""
    period, offsets = lines
    found = []
    for e in offsets:
        k = (lo - e) // period
        while e + k * period <= hi:
            if e + k * period >= lo:
                found.append(e + k * period)
            k += 1
    return min(found, key=lambda v: (abs(v - target), v)) if found else None


def _spread(length: int, size: int, space: int, margin: int) -> list:
    """Offsets of cuts of `size` centred in a run of `length`, `margin` kept at each end."""
    n = (length - 2 * margin + space) // (size + space)
    if n < 1:
        raise LayoutError(f"no room for one contact in {length} nm")
    span = n * size + (n - 1) * space
    start = (length - span) // 2
    return [start + i * (size + space) for i in range(n)]


def strip_pitch(kit, w_nm: int) -> tuple:
    """(x pitch of the strips, x of a strip's centre line within its pitch) for body width w_nm.
    The centre is an m2 track, and URPM covers the poly by rpm.3 inside the pitch."""
    r = kit.rules
    px = kit.place_pitch_nm
    _, tracks = _grid_lines(kit)
    half = w_nm // 2 + r["rpm.3"]
    xc = _nearest(tracks, half, half, half + tracks[0])
    return snap_up(xc + half, px), xc


def _check(kit, w_nm, l_nm, segments) -> int:
    widths = getattr(kit, "rpoly_widths_nm", ())
    if w_nm not in widths:
        raise LayoutError(f"rpoly width {w_nm} nm: kit {kit.name} has its poly resistor at "
                          f"{', '.join(str(v) for v in widths) or 'no'} nm only")
    if isinstance(l_nm, bool) or not isinstance(l_nm, (int, float)):
        raise LayoutError(f"rpoly length must be a number of nm, not {l_nm!r}")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise LayoutError(f"rpoly segment count must be a whole number of at least 1, not {segments!r}")
    if l_nm != int(l_nm) or int(l_nm) % (segments * GRID_NM):
        raise LayoutError(f"rpoly length {l_nm} nm does not split into {segments} equal segments "
                          f"on the {GRID_NM} nm grid")
    seg = int(l_nm) // segments
    if seg < kit.rpoly_min_l_nm:
        raise LayoutError(f"rpoly segment of {seg} nm is under the kit's shortest body "
                          f"({kit.rpoly_min_l_nm} nm)")
    return seg


def segments_for(l_nm: int, longest_nm: int) -> int:
    """The fewest segments, none longer than longest_nm, that split l_nm equally on the grid."""
    if l_nm % GRID_NM or l_nm <= 0 or longest_nm <= 0:
        raise LayoutError(f"rpoly length {l_nm} nm is not a positive length on the {GRID_NM} nm grid")
    n = -(-l_nm // longest_nm)
    while l_nm % (n * GRID_NM):
        n += 1
    return n


def draw_rpoly(kit, w_nm: int, l_nm: int, segments: int = 1) -> Drawing:
    """A poly resistor of body width w_nm and total body length l_nm, as `segments` vertical
    strips in series joined in m1. Straps 'a' (bottom of the first strip) and 'b' (the free end
    of the last). The box starts at (0, 0) and spans whole placement pitches."""
    seg = _check(kit, w_nm, l_nm, segments)
    r = kit.rules
    lines, _ = _grid_lines(kit)
    pitch, xc0 = strip_pitch(kit, w_nm)
    width = segments * pitch
    mcon = r["ct.1"]
    slot, slot_len = r["licon.1b"], r["licon.1c"]
    strap_h = r["via.1a"] + 2 * r["via.4a"]
    strap_half_w = r["via.1a"] // 2 + r["via.5a"]

    # stack the heads and the body in y
    # Magic reads l as the POLYRES length, so the marker runs exactly from slot edge to slot edge.
    head = slot_len + r["li.5"]
    y_poly0 = r["rpm.3"]
    y_body0 = y_poly0 + head
    y_body1 = y_body0 + seg
    y_poly1 = y_body1 + head
    height = snap_up(y_poly1 + r["rpm.3"], kit.row_pitch_nm)

    # size the heads; li reaches li.5 into the body, as the kit's contact region does
    heads = {"a": (y_poly0, y_body0 + r["li.5"]), "b": (y_body1 - r["li.5"], y_poly1)}
    slots = {"a": (y_poly0 + r["li.5"], y_body0), "b": (y_body1, y_poly1 - r["li.5"])}
    slot_x = _spread(w_nm, slot, r["xpc.slot_space"], r["li.5"])
    col_x = _spread(w_nm, mcon, r["ct.2"], r["m1.4"])
    m1_x0 = col_x[0] - r["m1.5"] - w_nm // 2
    m1_x1 = col_x[-1] + mcon + r["m1.5"] - w_nm // 2
    sx = max(strap_half_w, -m1_x0, m1_x1)

    d = Drawing()
    strap_y = {}
    for k in range(segments):
        xc = k * pitch + xc0
        x0, x1 = xc - w_nm // 2, xc - w_nm // 2 + w_nm

        # draw the body and its markers
        d.add("poly", x0, y_poly0, x1, y_poly1)
        d.add("polyres", x0, y_body0, x1, y_body1)
        d.add("npc", x0 - r["xpc.npc"], y_poly0 - r["xpc.npc"], x1 + r["xpc.npc"],
              y_poly1 + r["xpc.npc"])

        # contact each head up to its m1 strap
        for end, (h0, h1) in heads.items():
            s0, s1 = slots[end]
            for sx0 in slot_x:
                d.add("licon", x0 + sx0, s0, x0 + sx0 + slot, s1)
            d.add("li", x0, h0, x1, h1)
            rows = _spread(h1 - h0, mcon, r["ct.2"], r["m1.5"])
            for cx in col_x:
                for cy in rows:
                    d.add("mcon", x0 + cx, h0 + cy, x0 + cx + mcon, h0 + cy + mcon)
            b0, b1 = h0 + rows[0] - r["m1.5"], h0 + rows[-1] + mcon + r["m1.5"]
            d.add("m1", xc + m1_x0, b0, xc + m1_x1, b1)
            y = _nearest(lines, (b0 + b1) // 2, b0 + strap_h // 2, b1 - strap_h // 2)
            if y is None:
                raise LayoutError(f"rpoly head of {b1 - b0} nm holds no m1 strap line")
            d.add("m1", xc - sx, y - strap_h // 2, xc + sx, y + strap_h // 2)
            strap_y[k, end] = y

    # join the strips in m1, alternating top and bottom
    for k in range(segments - 1):
        end = "b" if k % 2 == 0 else "a"
        y = strap_y[k, end]
        d.add("m1", k * pitch + xc0, y - strap_h // 2, (k + 1) * pitch + xc0, y + strap_h // 2)

    # spread the implants over the box width, so that strips abut
    d.add("urpm", 0, y_poly0 - r["rpm.3"], width, y_poly1 + r["rpm.3"])
    d.add("psdm", 0, y_poly0 - r["xpc.psdm"], width, y_poly1 + r["xpc.psdm"])

    last = segments - 1
    end_b = "b" if segments % 2 else "a"
    xa, xb = xc0, last * pitch + xc0
    ya, yb = strap_y[0, "a"], strap_y[last, end_b]
    d.straps = {
        "a": Strap("a", "m1", xa - sx, ya - strap_h // 2, xa + sx, ya + strap_h // 2),
        "b": Strap("b", "m1", xb - sx, yb - strap_h // 2, xb + sx, yb + strap_h // 2),
    }
    d.bbox = (0, 0, width, height)
    return d


def body_lengths(d: Drawing) -> list:
    """The body length of each strip of a drawing (its POLYRES markers), nm."""
    return [y1 - y0 for role, x0, y0, x1, y1 in d.rects if role == "polyres"]
