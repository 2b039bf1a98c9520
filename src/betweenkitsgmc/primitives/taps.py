"""Substrate and well taps."""
from __future__ import annotations

from .geom import Drawing, LayoutError, Strap


def tap_width(kit) -> int:
    """Width of a tap bar: a licon with licon.7 on both sides."""
    r = kit.rules
    return r["licon.1"] + 2 * r["licon.7"]          # 410 nm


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
    """A horizontal ptap or ntap strip, length_nm long, its strap 'B' on m1."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind must be ptap or ntap, not '{kind}'")
    r = kit.rules
    tw = tap_width(kit)
    d = Drawing()
    m = r["nsd.5"] + (r["difftap.10"] if kind == "ntap" else 0)
    x0, y0 = m, m
    _bar(kit, d, kind, x0, y0, x0 + length_nm, y0 + tw)
    _implant(kit, d, kind, x0, y0, x0 + length_nm, y0 + tw)
    cy = y0 + tw // 2
    h = (r["licon.1"] + 2 * r["m1.4"] + 60) // 2
    d.straps = {"B": Strap("B", "m1", x0, cy - h, x0 + length_nm, cy + h)}
    d.bbox = (0, 0, length_nm + 2 * m, tw + 2 * m)
    return d


def draw_tap_ring(kit, kind: str, inner_w: int, inner_h: int) -> Drawing:
    """A closed ptap or ntap ring whose inner opening is inner_w x inner_h (nm), opening at (0, 0).

    The ring's m1 is closed too; the strap 'B' is its bottom side.
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"ring kind must be ptap or ntap, not '{kind}'")
    r = kit.rules
    tw = tap_width(kit)
    if inner_w < r["difftap.3"] or inner_h < r["difftap.3"]:
        raise LayoutError(f"ring opening {inner_w} x {inner_h} nm is under difftap.3")
    d = Drawing()
    ox0, oy0, ox1, oy1 = -tw, -tw, inner_w + tw, inner_h + tw
    # Four bars; the vertical ones span between the horizontal ones, so the tap is one loop.
    _bar(kit, d, kind, ox0, oy0, ox1, 0)
    _bar(kit, d, kind, ox0, inner_h, ox1, oy1)
    _bar(kit, d, kind, ox0, 0, 0, inner_h)
    _bar(kit, d, kind, inner_w, 0, ox1, inner_h)
    h = (r["licon.1"] + 2 * r["m1.4"] + 60) // 2
    cy = oy0 + tw // 2
    # The side bars' m1 runs the full ring height, so the m1 loop has no notch at a corner.
    for xc in (ox0 + tw // 2, ox1 - tw // 2):
        d.add("m1", xc - h, oy0 + tw // 2 - h, xc + h, oy1 - tw // 2 + h)
    # Implant over the ring only (the devices inside keep their own implant).
    e = r["nsd.5"]
    imp = "psdm" if kind == "ptap" else "nsdm"
    d.add(imp, ox0 - e, oy0 - e, ox1 + e, e)            # bottom
    d.add(imp, ox0 - e, inner_h - e, ox1 + e, oy1 + e)   # top
    d.add(imp, ox0 - e, oy0 - e, e, oy1 + e)             # left
    d.add(imp, inner_w - e, oy0 - e, ox1 + e, oy1 + e)   # right
    if kind == "ntap":
        n = r["difftap.10"]
        d.add("nwell", ox0 - n, oy0 - n, ox1 + n, oy1 + n)
    d.straps = {"B": Strap("B", "m1", ox0, cy - h, ox1, cy + h)}
    m = e + (r["difftap.10"] if kind == "ntap" else 0)
    d.bbox = (ox0 - m, oy0 - m, ox1 + m, oy1 + m)
    return d
