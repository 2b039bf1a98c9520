"""Poly resistor array."""
from __future__ import annotations

import numpy as np

from ..kits.grids import make_grids
from ..primitives.geom import GRID_NM, Drawing, LayoutError, snap_up
from ..primitives.rpoly import draw_rpoly
from ..primitives.taps import draw_tap_ring, ring_margins

SEGMENTS_MAX = 200


def split_length(l_nm: int, segments: int) -> list:
    """Segment lengths on the grid that add up to l_nm exactly; they differ by one grid step
    at most, the longer ones first."""
    steps, extra = divmod(l_nm // GRID_NM, segments)
    return [(steps + (1 if k < extra else 0)) * GRID_NM for k in range(segments)]


def _edges(d: Drawing, role: str, mx: int, my: int) -> tuple:
    """Inner edges of a ring's shapes of one role around the opening at (mx, my):
    (left x1, bottom y1, right x0, top y0)."""
    rects = [r for r in d.rects if r[0] == role]
    x0, y0, x1, y1 = d.bbox
    left = max((r[3] for r in rects if r[3] <= mx), default=x0)
    bottom = max((r[4] for r in rects if r[4] <= my), default=y0)
    right = min((r[1] for r in rects if r[1] >= x1 - mx), default=x1)
    top = min((r[2] for r in rects if r[2] >= y1 - my), default=y1)
    return left, bottom, right, top


def _extent(d: Drawing, role: str) -> tuple:
    rects = [r for r in d.rects if r[0] == role]
    return (min(r[1] for r in rects), min(r[2] for r in rects),
            max(r[3] for r in rects), max(r[4] for r in rects))


def frame(kit, unit: Drawing) -> tuple:
    """(left, bottom, right, top) distance in nm from the cell's box to the strip array: the ring
    and the clearance inside it, whole grid pitches, with poly.9 from tap to poly, nsd.2 between
    the ring's implant and the strips' own, and m1.2 and li.3 between their metals."""
    r = kit.rules
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    mx, my = ring_margins(kit)
    probe = draw_tap_ring(kit, "ptap", 10 * px, 10 * py)
    needs = [("tap", "poly", r["poly.9"]), ("psdm", "psdm", r["nsd.2"]),
             ("m1", "m1", r["m1.2"]), ("li", "li", r["li.3"])]
    ux0, uy0, ux1, uy1 = unit.bbox
    width, height = probe.bbox[2], probe.bbox[3]
    clear_x = clear_y = 0
    for ring_role, unit_role, space in needs:
        left, bottom, right, top = _edges(probe, ring_role, mx, my)
        ex0, ey0, ex1, ey1 = _extent(unit, unit_role)
        inset_x = min(ex0 - ux0, ux1 - ex1)
        inset_y = min(ey0 - uy0, uy1 - ey1)
        ring_x = min(mx - left, right - (width - mx))
        ring_y = min(my - bottom, top - (height - my))
        clear_x = max(clear_x, space - inset_x - ring_x)
        clear_y = max(clear_y, space - inset_y - ring_y)
    cx, cy = snap_up(max(clear_x, 0), px), snap_up(max(clear_y, 0), py)
    return mx + cx, my + cy, mx + cx, my + cy


def cell_size(kit, w_nm: int, l_nm: int, segments: int) -> tuple:
    """(width, height) in nm of the array cell for a resistor in `segments` strips."""
    unit = draw_rpoly(kit, w_nm, max(split_length(l_nm, segments)), 1)
    left, bottom, right, top = frame(kit, unit)
    return (left + right + (segments + 2) * unit.bbox[2], bottom + top + unit.bbox[3])


def choose_segments(kit, w_nm: int, l_nm: int) -> int:
    """The segment count whose cell is nearest to a square: the smallest bounding square, then
    the smallest area, then an even count (both ports on the bottom side)."""
    best = None
    for n in range(1, SEGMENTS_MAX + 1):
        if min(split_length(l_nm, n)) < kit.rpoly_min_l_nm:
            break
        w, h = cell_size(kit, w_nm, l_nm, n)
        key = (max(w, h), w * h, n % 2)
        if best is None or key < best[0]:
            best = (key, n)
    if best is None:
        raise LayoutError(f"rpoly length {l_nm} nm is under the kit's shortest body "
                          f"({kit.rpoly_min_l_nm} nm)")
    return best[1]


def _lines_near(g, target: int) -> list:
    """Lines of a laygo2 OneDimGrid around target, nm."""
    period = int(g.range[1] - g.range[0])
    return [e + k * period for e in (int(v) for v in g.elements)
            for k in range((target - e) // period - 1, (target - e) // period + 3)]


def _nearest_line(g, target: int, tie: int) -> int:
    """Index of the line nearest to target; a tie goes the way of the sign of tie."""
    return int(g.phy2abs(min(_lines_near(g, target), key=lambda v: (abs(v - target), -tie * v))))


def _first_line(g, target: int, way: int) -> int:
    """Index of the first line at or past target, upward (way 1) or downward (way -1)."""
    past = [v for v in _lines_near(g, target) if (v - target) * way >= 0]
    return int(g.phy2abs(min(past, key=lambda v: abs(v - target))))


def _resistor(cellname: str, net, kit):
    cell = net.top_cell
    devices = list(cell.instances.values())
    if len(devices) != 1 or devices[0].kind != "rpoly":
        kinds = ", ".join(f"{d.name} ({d.kind})" for d in devices) or "nothing"
        raise LayoutError(f"{cellname}: a resistor array holds one rpoly, not {kinds}")
    dev = devices[0]
    for pin in ("a", "b"):
        if dev.pins[pin] not in cell.ports:
            raise LayoutError(f"{cellname}: {dev.name}.{pin} is on {dev.pins[pin]}, not a port")
    if dev.pins["a"] == dev.pins["b"]:
        raise LayoutError(f"{cellname}: {dev.name} has both ends on {dev.pins['a']}")
    if kit.ground not in cell.ports:
        raise LayoutError(f"{cellname}: no port {kit.ground} for the substrate ring")
    return cell, dev


def layout(kit, net, segments: int | None = None):
    """The cell of one rpoly of the netlist: strips in series with a dummy at each end, in a
    ptap ring on the ground net. Returns (design, drawing, labels, info)."""
    import laygo2.object as lo
    from ..export import drawing_of
    from ..primitives import templates

    cellname = net.top
    cell, dev = _resistor(cellname, net, kit)
    notes = []
    w_nm = int(round(dev.w * 1000))
    l_exact = dev.l * 1000
    l_nm = int(round(l_exact / GRID_NM)) * GRID_NM
    if abs(l_nm - l_exact) > 1e-6:
        notes.append(f"{dev.name}: l {l_exact:.1f} nm is drawn as {l_nm} nm, on the {GRID_NM} nm grid")
    if segments is None:
        segments = choose_segments(kit, w_nm, l_nm)
    elif not isinstance(segments, int) or segments < 1:
        raise LayoutError(f"{cellname}: segment count must be a whole number of at least 1, "
                          f"not {segments!r}")
    lengths = split_length(l_nm, segments)
    if lengths[-1] < kit.rpoly_min_l_nm:
        raise LayoutError(f"{cellname}: {segments} segments of {dev.name} are {lengths[-1]} nm "
                          f"long, under the kit's shortest body ({kit.rpoly_min_l_nm} nm)")

    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    grids = make_grids(kit)
    place, r12 = grids["placement"], grids["r12"]
    tmpls = templates(kit)
    unit_t, _ = tmpls["rpoly"]
    ring_t, _ = tmpls["guard_ring"]

    # size the strips, with a dummy at each end as long as the longest segment
    units = [lengths[0]] + lengths + [lengths[0]]
    drawings = {n: draw_rpoly(kit, w_nm, n, 1) for n in set(units)}
    unit_w = drawings[lengths[0]].bbox[2]
    unit_h = max(d.bbox[3] for d in drawings.values())
    left, bottom, right, top = frame(kit, drawings[lengths[0]])
    mx, my = ring_margins(kit)
    inner_w = left + right - 2 * mx + len(units) * unit_w
    inner_h = bottom + top - 2 * my + unit_h
    width, height = inner_w + 2 * mx, inner_h + 2 * my

    # place the ring and the strips on the placement grid
    dsn = lo.Design(name=cellname, libname="betweenkitsgmc")
    ring_p = {"kind": "ptap", "w": inner_w, "h": inner_h}
    ring = ring_t.generate(name="ring", params=ring_p)
    dsn.place(ring, place, [0, 0])
    insts = []
    for k, length in enumerate(units):
        name = "dummy_l" if k == 0 else "dummy_r" if k == len(units) - 1 else f"{dev.name}_{k}"
        inst = unit_t.generate(name=name, params={"w": w_nm, "l": length, "segments": 1})
        dsn.place(inst, place, [(left + k * unit_w) // px, bottom // py])
        insts.append(inst)

    def strap_mn(k, end):
        s = drawings[units[k]].straps[end]
        xy = np.asarray(insts[k].xy) + [(s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2]
        return r12.mn(xy)

    # join the strips in series, alternating top and bottom
    # A strip one grid step longer may take the next strap line, so each join runs on the line
    # of its left strip and lands on the right strip's head bar, which spans several lines.
    for k in range(1, segments):
        end = "b" if k % 2 == 1 else "a"
        m, n = strap_mn(k, end)
        m_next, _ = strap_mn(k + 1, end)
        dsn.route(r12, [[m, n], [m_next, n]])

    # tie both ends of each dummy to the ring's side in m1
    ring_d = draw_tap_ring(kit, "ptap", inner_w, inner_h)
    sides = sorted((r for r in ring_d.rects if r[0] == "m1"), key=lambda r: r[4] - r[2])[-2:]
    side_x = sorted((r[1] + r[3]) // 2 for r in sides)
    for k, x_side in ((0, side_x[0]), (len(units) - 1, side_x[1])):
        m_side = _nearest_line(r12.vgrid, x_side, 1 if k == 0 else -1)
        for end in ("a", "b"):
            m, n = strap_mn(k, end)
            dsn.route(r12, [[m_side, n], [m, n]])

    # bring a and b out on m2 to the box edge
    labels = []
    last_end = "a" if segments % 2 == 0 else "b"
    reach = int(r12.vextension[0])
    edge_bottom = _first_line(r12.hgrid, reach, 1)
    edge_top = _first_line(r12.hgrid, height - reach, -1)
    for port, k, end in (("a", 1, "a"), ("b", segments, last_end)):
        m, n = strap_mn(k, end)
        edge = edge_bottom if end == "a" else edge_top
        dsn.via(r12, [m, n])
        dsn.route(r12, [[m, n], [m, edge]])
        x, y = (int(v) for v in r12[[m, edge]])
        labels.append((dev.pins[port], "m2", x, y))
    ring_strap = ring_d.straps["B"]
    labels.append((kit.ground, "m1", (ring_strap.x0 + ring_strap.x1) // 2,
                   (ring_strap.y0 + ring_strap.y1) // 2))
    for net_name, metal, x, y in labels:
        dsn.append(lo.Text(xy=[x, y], layer=[metal, "label"], text=net_name,
                           name=f"label_{net_name}"))

    drawing = drawing_of(dsn, (0, 0, width, height))

    info = {
        "width_um": width / 1000, "height_um": height / 1000, "devices": 1,
        "segments": segments, "segment_nm": lengths, "l_nm": l_nm, "w_nm": w_nm,
        "shares": _shares(kit, drawing, insts, drawings, units, ring_d, mx, my),
        "notes": notes + [
            f"{dev.name}: {segments} strips of {lengths[-1]} to {lengths[0]} nm in series "
            f"({sum(lengths)} nm), a dummy strip at each end tied to {kit.ground}; the devices' "
            "share holds the dummies"],
    }
    return dsn, drawing, labels, info


def _shares(kit, drawing, insts, drawings, units, ring_d, mx, my) -> dict:
    """Area shares in um2: the strips (dummies too), the ring's sides, and the route metal
    that lies outside both."""
    import klayout.db as kdb
    strips = kdb.Region([kdb.Box(int(i.xy[0]), int(i.xy[1]), int(i.xy[0]) + drawings[n].bbox[2],
                                 int(i.xy[1]) + drawings[n].bbox[3]) for i, n in zip(insts, units)])
    b = ring_d.bbox
    ring = kdb.Region(kdb.Box(*b)) - kdb.Region(kdb.Box(mx, my, b[2] - mx, b[3] - my))
    metal = kdb.Region([kdb.Box(*r[1:]) for r in drawing.rects if r[0] in ("m1", "m2")]).merged()
    routing = metal - strips.merged() - ring
    um2 = 1e-6
    return {"devices": strips.merged().area() * um2, "routing": routing.area() * um2,
            "rings and taps": ring.area() * um2}
