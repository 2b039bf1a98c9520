"""Poly resistor array."""
from __future__ import annotations

import math

from . import library
from .geom import GRID_NM, LayoutError, snap_up

REFERENCE = {"w": 0.69, "l": 7.0}

RATIOS = (1, 2, 4)
ORDER = (4, 2, 4, 1, 4, 2, 4)     # resistor of each strip between the dummies, left to right
SLOTS = {k: [i for i, r in enumerate(ORDER) if r == k] for k in RATIOS}


def topology(**params) -> dict:
    unknown = sorted(set(params) - set(REFERENCE))
    if unknown:
        raise LayoutError(f"resarray: no parameter {', '.join(unknown)} (it takes w, l)")
    sizes = {}
    for name in REFERENCE:
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not value > 0:
            raise LayoutError(f"resarray: {name} = {value!r} is not a positive length in um")
        nm = value * 1000
        if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
            raise LayoutError(f"resarray: {name} = {value!r} um is off the {GRID_NM} nm grid")
        sizes[name] = round(nm / GRID_NM) * GRID_NM / 1000
    return sizes


def _kit_sizes(kit, params) -> tuple:
    w_nm = int(round(params["w"] * 1000))
    l_nm = int(round(params["l"] * 1000))
    if w_nm not in kit.rpoly_widths_nm:
        widths = ", ".join(f"{v / 1000:g}" for v in kit.rpoly_widths_nm)
        raise LayoutError(f"resarray: w = {params['w']!r} um is no width of the {kit.name} poly "
                          f"resistor ({widths} um)")
    if l_nm < kit.rpoly_min_l_nm:
        raise LayoutError(f"resarray: l = {params['l']!r} um is under the {kit.name} poly "
                          f"resistor's shortest body ({kit.rpoly_min_l_nm / 1000:g} um)")
    return w_nm, l_nm


def _chains(net, kit) -> dict:
    """Ratio -> [(device, end facing the a port)] from port a{k} to port b{k}."""
    cell = net.top_cell
    ports = [f"{end}{k}" for k in RATIOS for end in "ab"] + [kit.ground]
    if sorted(cell.ports) != sorted(ports):
        raise LayoutError(f"resarray: ports {' '.join(cell.ports)}, expected {' '.join(ports)}")
    devices = dict(cell.instances)
    odd = [f"{d.name} ({d.kind})" for d in devices.values() if d.kind != "rpoly"]
    if odd:
        raise LayoutError(f"resarray: the array holds poly resistors only, not {', '.join(odd)}")
    chains = {}
    for k in RATIOS:
        node, chain = f"a{k}", []
        while node != f"b{k}":
            step = [(d, end) for d in devices.values() for end in "ab" if d.pins[end] == node]
            if len(step) != 1:
                found = ", ".join(d.name for d, _ in step) or "no resistor"
                raise LayoutError(f"resarray: net {node} on the way from a{k} to b{k} meets "
                                  f"{found}, not exactly one")
            device, end = step[0]
            del devices[device.name]
            chain.append((device, end))
            node = device.pins["b" if end == "a" else "a"]
        if len(chain) != k:
            raise LayoutError(f"resarray: a{k} to b{k} runs through {len(chain)} strips, not {k}")
        chains[k] = chain
    if devices:
        raise LayoutError(f"resarray: {', '.join(devices)} is on none of the resistors")
    return chains


def _joins() -> list:
    """(side, left slot, right slot, level) of each join; the shortest joins of a side take the
    line nearest the heads."""
    joins = []
    for k in RATIOS:
        for j in range(k - 1):
            joins.append(("top" if j % 2 == 0 else "bottom", SLOTS[k][j], SLOTS[k][j + 1]))
    levels, placed = [], {"top": [], "bottom": []}
    for side, x0, x1 in sorted(joins, key=lambda j: j[2] - j[1]):
        level = 0
        while any(l == level and not (x1 < a or b < x0) for a, b, l in placed[side]):
            level += 1
        placed[side].append((x0, x1, level))
        levels.append((side, x0, x1, level))
    return levels


def _lines(kit, head_edge: int, room: int, levels: int, way: int) -> tuple:
    """(rows to add, y of each line) for `levels` m1 lines past a head's m1 edge, upward (way 1)
    or downward (way -1), each clear of the head, of the next line and of the ring by m1.2.
    Heights are from the strip's bottom; room is the distance from the head's m1 edge to the
    ring's m1 before any row is added."""
    if not levels:
        return 0, []
    py = kit.row_pitch_nm
    half, space = kit.track["m1"][0] // 2, kit.rules["m1.2"]
    step = snap_up(2 * half + space, py)
    if way > 0:
        first = snap_up(head_edge + space + half, py)
    else:
        first = -snap_up(-(head_edge - space - half), py)
    lines = [first + way * level * step for level in range(levels)]
    need = abs(lines[-1] - head_edge) + half + space
    return snap_up(max(need - room, 0), py) // py, lines


def layout(kit, net, params):
    import laygo2.object as lo
    from ..cells.res_array import _first_line, _nearest_line, _shares, frame
    from ..export import drawing_of
    from ..kits.grids import make_grids
    from . import templates
    from .rpoly import draw_rpoly
    from .taps import draw_tap_ring, ring_margins

    cellname = net.top
    w_nm, l_nm = _kit_sizes(kit, params)
    chains = _chains(net, kit)
    joins = _joins()

    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    grids = make_grids(kit)
    place, r12 = grids["placement"], grids["r12"]
    tmpls = templates(kit)
    unit_t, _ = tmpls["rpoly"]
    ring_t, _ = tmpls["guard_ring"]

    # measure the strip's heads and the ring's m1 against the frame
    unit = draw_rpoly(kit, w_nm, l_nm, 1)
    unit_w, unit_h = unit.bbox[2], unit.bbox[3]
    left, bottom, right, top = frame(kit, unit)
    mx, my = ring_margins(kit)
    heads = sorted((r for r in unit.rects if r[0] == "m1"), key=lambda r: r[4] - r[2])[-2:]
    head_low, head_high = min(r[2] for r in heads), max(r[4] for r in heads)
    probe = draw_tap_ring(kit, "ptap", 10 * px, 10 * py)
    bars = [r for r in probe.rects if r[0] == "m1" and r[3] - r[1] > r[4] - r[2]]
    ring_low = min(r[4] for r in bars)
    ring_high = probe.bbox[3] - max(r[2] for r in bars)

    # add rows above and below the strips for the join lines
    count = {side: 1 + max((j[3] for j in joins if j[0] == side), default=-1)
             for side in ("top", "bottom")}
    rows_t, lines_t = _lines(kit, head_high, unit_h + top - ring_high - head_high, count["top"], 1)
    rows_b, lines_b = _lines(kit, head_low, bottom + head_low - ring_low, count["bottom"], -1)
    y_strip = bottom + rows_b * py
    strips = len(ORDER) + 2
    inner_w = left + right - 2 * mx + strips * unit_w
    inner_h = bottom + top - 2 * my + unit_h + (rows_b + rows_t) * py
    width, height = inner_w + 2 * mx, inner_h + 2 * my

    # place the ring and the strips on the placement grid
    dsn = lo.Design(name=cellname, libname="betweenkitsgmc")
    ring_p = {"kind": "ptap", "w": inner_w, "h": inner_h}
    dsn.place(ring_t.generate(name="ring", params=ring_p), place, [0, 0])
    names = ["dummy_l"] + [None] * len(ORDER) + ["dummy_r"]
    for k, chain in chains.items():
        for slot, (device, _) in zip(SLOTS[k], chain):
            names[slot + 1] = device.name
    insts = []
    for k, name in enumerate(names):
        inst = unit_t.generate(name=name, params={"w": w_nm, "l": l_nm, "segments": 1})
        dsn.place(inst, place, [(left + k * unit_w) // px, y_strip // py])
        insts.append(inst)

    def head(k, end):
        s = unit.straps[end]
        return r12.mn([int(insts[k].xy[0]) + (s.x0 + s.x1) // 2,
                       int(insts[k].xy[1]) + (s.y0 + s.y1) // 2])

    # join the strips of each resistor on m1 lines clear of the heads they pass
    # Each head climbs to its own line on m2 and takes a via there only, so a line touches
    # no head but the two it joins.
    for side, slot0, slot1, level in joins:
        end = "b" if side == "top" else "a"
        y = y_strip + (lines_t if side == "top" else lines_b)[level]
        n_line = int(r12.hgrid.phy2abs(y))
        for slot in (slot0, slot1):
            m, n = head(slot + 1, end)
            dsn.via(r12, [m, n])
            dsn.route(r12, [[m, n], [m, n_line]])
            dsn.via(r12, [m, n_line])
        dsn.route(r12, [[head(slot0 + 1, end)[0], n_line], [head(slot1 + 1, end)[0], n_line]])

    # tie both ends of each dummy to the ring's side in m1
    ring_d = draw_tap_ring(kit, "ptap", inner_w, inner_h)
    sides = sorted((r for r in ring_d.rects if r[0] == "m1"), key=lambda r: r[4] - r[2])[-2:]
    side_x = sorted((r[1] + r[3]) // 2 for r in sides)
    for k, x_side in ((0, side_x[0]), (strips - 1, side_x[1])):
        m_side = _nearest_line(r12.vgrid, x_side, 1 if k == 0 else -1)
        for end in ("a", "b"):
            m, n = head(k, end)
            dsn.route(r12, [[m_side, n], [m, n]])

    # bring each port out on m2 to the box edge
    reach = int(r12.vextension[0])
    edge = {"a": _first_line(r12.hgrid, reach, 1), "b": _first_line(r12.hgrid, height - reach, -1)}
    labels = []
    for k in RATIOS:
        (first, facing), (last, last_facing) = chains[k][0], chains[k][-1]
        ports = ((first.pins[facing], SLOTS[k][0], "a"),
                 (last.pins["b" if last_facing == "a" else "a"], SLOTS[k][-1],
                  "b" if k % 2 else "a"))
        for port, slot, end in ports:
            m, n = head(slot + 1, end)
            dsn.via(r12, [m, n])
            dsn.route(r12, [[m, n], [m, edge[end]]])
            x, y = (int(v) for v in r12[[m, edge[end]]])
            labels.append((port, "m2", x, y))
    strap = ring_d.straps["B"]
    labels.append((kit.ground, "m1", (strap.x0 + strap.x1) // 2, (strap.y0 + strap.y1) // 2))
    for net_name, metal, x, y in labels:
        dsn.append(lo.Text(xy=[x, y], layer=[metal, "label"], text=net_name,
                           name=f"label_{net_name}"))

    drawing = drawing_of(dsn, (0, 0, width, height))

    order = " ".join(["D", *(str(r) for r in ORDER), "D"])
    info = {
        "width_um": width / 1000, "height_um": height / 1000,
        "devices": sum(len(c) for c in chains.values()), "strips": strips, "order": order,
        "w_nm": w_nm, "l_nm": l_nm,
        "shares": _shares(kit, drawing, insts, {l_nm: unit}, [l_nm] * strips, ring_d, mx, my),
        "notes": [
            f"{cellname}: strips of {w_nm} x {l_nm} nm in the order {order}, a dummy at each end "
            f"tied to {kit.ground}; the devices' share holds the dummies",
            f"{cellname}: joins on m1 lines, {count['top']} above the heads and "
            f"{count['bottom']} below"],
    }
    return dsn, drawing, labels, info


def make(kit, **params):
    return library.make("resarray", kit, params)
