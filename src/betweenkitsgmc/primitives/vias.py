"""Via stacks."""
from __future__ import annotations

from .geom import Drawing, LayoutError

# (via role, lower metal, upper metal, via size rule, lower enclosure rule, upper enclosure rule)
_STACK = [
    ("via1", "m1", "m2", "via.1a", "via.4a", "m2.4"),
    ("via2", "m2", "m3", "via2.1a", "via2.4", "m3.4"),
    ("via3", "m3", "m4", "via3.1", "via3.4", "m4.3"),
]
_METALS = ["m1", "m2", "m3", "m4"]


def via_pad(kit, via: str) -> tuple:
    """(via size, pad size on the lower metal, pad size on the upper metal), nm."""
    r = kit.rules
    for v, lo, hi, sz, elo, ehi in _STACK:
        if v == via:
            s = r[sz]
            return s, s + 2 * r[elo], s + 2 * r[ehi]
    raise LayoutError(f"no via '{via}'")


# Preferred direction of each metal: its via pads take the end enclosure along it.
DIRECTION = {"m1": "x", "m2": "y", "m3": "x", "m4": "y"}


def add_via(kit, d: Drawing, via: str, cx: int, cy: int):
    """One via centred at (cx, cy), pads on both metals, end enclosure along each metal's direction."""
    r = kit.rules
    ends = {"via1": ("via.5a", "m2.5"), "via2": ("via2.4a", "via2.4a"), "via3": ("via3.5", "m4.3")}
    for v, lo, hi, sz, elo, ehi in _STACK:
        if v != via:
            continue
        s = r[sz]
        h = s // 2
        d.add(v, cx - h, cy - h, cx - h + s, cy - h + s)
        for metal, e_rule, end_rule in ((lo, elo, ends[v][0]), (hi, ehi, ends[v][1])):
            e, ee = r[e_rule], max(r[e_rule], r[end_rule])
            ex, ey = (e, ee) if DIRECTION[metal] == "y" else (ee, e)
            d.add(metal, cx - h - ex, cy - h - ey, cx - h + s + ex, cy - h + s + ey)
        return
    raise LayoutError(f"no via '{via}'")


def draw_via_stack(kit, bottom: str, top: str) -> Drawing:
    """A via stack centred at (0, 0) from metal `bottom` to metal `top` (m1..m4)."""
    if bottom not in _METALS or top not in _METALS or _METALS.index(bottom) >= _METALS.index(top):
        raise LayoutError(f"a via stack goes up from one of {_METALS} to a higher one, "
                          f"not {bottom} to {top}")
    d = Drawing()
    for v, lo, hi, *_ in _STACK:
        if _METALS.index(lo) >= _METALS.index(bottom) and _METALS.index(hi) <= _METALS.index(top):
            add_via(kit, d, v, 0, 0)
    d.bbox = d.extent()
    return d
