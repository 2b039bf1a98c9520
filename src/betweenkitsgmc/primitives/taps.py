"""Substrate and well taps."""
from __future__ import annotations

from .geom import Drawing, LayoutError, Strap


def tap_width(kit) -> int:
    """Width of a tap bar: two rows less the implant's nsd.5 enclosure on each side, so that
    a strip's implant can stop at its box. Along the bar its licons keep licon.7."""
    r = kit.rules
    return min(r["licon.1"] + 2 * r["licon.7"], 2 * kit.row_pitch_nm - 2 * r["nsd.5"])   # 390 nm


def _bar(kit, d: Drawing, kind: str, x0: int, y0: int, x1: int, y1: int, contacts: bool = True):
    """One straight tap bar with its contacts, horizontal when wider than tall."""
    r = kit.rules
    lic, ct = r["licon.1"], r["ct.1"]
    d.add("tap", x0, y0, x1, y1)
    if not contacts:
        return
    horiz = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horiz else (y1 - y0)
    pitch = lic + max(r["licon.2"], r["ct.2"])
    margin = r["licon.7"]
    n = max(1, (length - 2 * margin - lic) // pitch + 1)
    if length < 2 * margin + lic:
        raise LayoutError(f"tap bar of {length} nm is too short for one contact")
    span = (n - 1) * pitch + lic
    start = (length - span) // 2
    c0 = ((y0 + y1) // 2 - lic // 2) if horiz else ((x0 + x1) // 2 - lic // 2)
    for i in range(n):
        a = (x0 if horiz else y0) + start + i * pitch
        if horiz:
            d.add("licon", a, c0, a + lic, c0 + lic)
            d.add("mcon", a, c0, a + ct, c0 + ct)
        else:
            d.add("licon", c0, a, c0 + lic, a + lic)
            d.add("mcon", c0, a, c0 + ct, a + ct)
    mw = lic + 2 * r["m1.4"] + 60                     # m1 over the contacts, full length
    if horiz:
        d.add("li", x0 + start - r["li.5"], c0, x0 + start + span + r["li.5"], c0 + lic)
        d.add("m1", x0, c0 + lic // 2 - mw // 2, x1, c0 + lic // 2 - mw // 2 + mw)
    else:
        d.add("li", c0, y0 + start - r["li.5"], c0 + lic, y0 + start + span + r["li.5"])
        d.add("m1", c0 + lic // 2 - mw // 2, y0, c0 + lic // 2 - mw // 2 + mw, y1)


def _implant(kit, d: Drawing, kind: str, x0, y0, x1, y1):
    r = kit.rules
    e = r["nsd.5"]
    d.add("psdm" if kind == "ptap" else "nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
    if kind == "ntap":
        n = r["difftap.10"]
        d.add("nwell", x0 - n, y0 - n, x1 + n, y1 + n)


def draw_tap_strip(kit, kind: str, length_nm: int) -> Drawing:
    """A horizontal ptap or ntap strip in a box of length_nm by two rows, its strap 'B' on m1
    along the middle row line. The implant fills the box, so that it abuts the rows beside it,
    and encloses the tap by nsd.5."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind must be ptap or ntap, not '{kind}'")
    r = kit.rules
    tw = tap_width(kit)
    row = kit.row_pitch_nm
    height = 2 * row
    margin = kit.place_pitch_nm // 2
    if length_nm < 2 * margin + r["licon.1"] + 2 * r["licon.7"]:
        raise LayoutError(f"tap strip of {length_nm} nm is too short for one contact")
    d = Drawing()
    cy = row
    _bar(kit, d, kind, margin, cy - tw // 2, length_nm - margin, cy - tw // 2 + tw)
    d.add("psdm" if kind == "ptap" else "nsdm", 0, 0, length_nm, height)
    # the well passes the box edge where the tap is nearer to it than difftap.10
    if kind == "ntap":
        e = r["difftap.10"]
        d.add("nwell", 0, min(0, cy - tw // 2 - e), length_nm, max(height, cy - tw // 2 + tw + e))
    h = (r["licon.1"] + 2 * r["m1.4"] + 60) // 2
    d.straps = {"B": Strap("B", "m1", margin, cy - h, length_nm - margin, cy + h)}
    d.bbox = (0, 0, length_nm, height)
    return d


def ring_margins(kit) -> tuple:
    """(x, y) width of a ring's side in nm: two placement pitches across, three rows high, so
    that the bar keeps difftap.3 to a tap strip or ring abutting the box."""
    return 2 * kit.place_pitch_nm, 3 * kit.row_pitch_nm


def draw_tap_ring(kit, kind: str, inner_w: int, inner_h: int) -> Drawing:
    """A closed ptap or ntap ring around an opening of inner_w x inner_h (nm), box at (0, 0).

    The opening starts at ring_margins(); its sides are whole grid pitches when the opening's are.
    The ring's li and m1 are closed too; the strap 'B' is its bottom side, on a row line.
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"ring kind must be ptap or ntap, not '{kind}'")
    r = kit.rules
    tw = tap_width(kit)
    if inner_w < r["difftap.3"] or inner_h < r["difftap.3"]:
        raise LayoutError(f"ring opening {inner_w} x {inner_h} nm is under difftap.3")
    mx, my = ring_margins(kit)
    w, h = inner_w + 2 * mx, inner_h + 2 * my
    d = Drawing()
    # tap bars on the middle of each side; the side bars span between the others
    bx0, bx1 = mx // 2 - tw // 2, mx // 2 - tw // 2 + tw
    cy = 2 * kit.row_pitch_nm
    by0, by1 = cy - tw // 2, cy - tw // 2 + tw
    _bar(kit, d, kind, bx0, by0, w - bx0, by1)
    _bar(kit, d, kind, bx0, h - by1, w - bx0, h - by0)
    _bar(kit, d, kind, bx0, by1, bx1, h - by1)
    _bar(kit, d, kind, w - bx1, by1, w - bx0, h - by1)
    hm = (r["licon.1"] + 2 * r["m1.4"] + 60) // 2
    # side m1 runs the full height, so the m1 loop has no notch at a corner
    for xc in (mx // 2, w - mx // 2):
        d.add("m1", xc - hm, cy - hm, xc + hm, h - cy + hm)
    # close the li loop too, so that no li end of one side faces another's across a corner (li.3)
    hl = r["licon.1"] // 2
    for xc in (mx // 2, w - mx // 2):
        d.add("li", xc - hl, cy - hl, xc + hl, h - cy + hl)
    for yc in (cy, h - cy):
        d.add("li", mx // 2 - hl, yc - hl, w - mx // 2 + hl, yc + hl)
    imp = "psdm" if kind == "ptap" else "nsdm"
    d.add(imp, 0, 0, w, my)
    d.add(imp, 0, h - my, w, h)
    d.add(imp, 0, my, mx, h - my)
    d.add(imp, w - mx, my, w, h - my)
    if kind == "ntap":
        e = max(0, r["difftap.10"] - min(bx0, by0))
        d.add("nwell", -e, -e, w + e, h + e)
    d.straps = {"B": Strap("B", "m1", bx0, cy - hm, w - bx0, cy + hm)}
    d.bbox = (0, 0, w, h)
    return d
