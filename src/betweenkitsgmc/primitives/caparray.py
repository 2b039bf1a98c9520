"""Binary-weighted MIM array."""
from __future__ import annotations

import math

from . import library
from .geom import GRID_NM, LayoutError, as_template
from .mim import draw_mim

REFERENCE = {"side": 8.0}
GROUPS = (1, 2, 4, 8)

# Group of each unit, bottom row first, inside a dummy column at each end. The unit of one
# sits at the centre and every other group pairs off about it, so every centroid is the centre.
PLAN = ((8, 8, 4, 8, 8),
        (4, 2, 1, 2, 4),
        (8, 8, 4, 8, 8))

# Buses of the top plates by line, counted down from the bottom row and up from the middle
# row. A drop from the middle row then always ends short of the drop from the top row that
# shares its track.
LOW_BUSES = (8, 4)
MID_BUSES = (1, 2, 4, 8)
JOINED = (8, 4)         # groups in both channels, joined left of the array, t8 innermost


def topology(side) -> dict:
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) \
            or not side > 0:
        raise LayoutError(f"caparray: side = {side!r} is not a positive length in um")
    return {"side": float(side)}


def groups(net) -> tuple:
    """(bottom net, {unit count: (top net, [instances])}) of the array's netlist."""
    cell = net.top_cell
    for inst in cell.instances.values():
        if inst.kind != "mim":
            raise LayoutError(f"{cell.name}: {inst.name} is a {inst.kind}; an array holds MIMs only")
    bottoms = {inst.pins["bot"] for inst in cell.instances.values()}
    if len(bottoms) != 1:
        raise LayoutError(f"{cell.name}: the bottom plates lie on {', '.join(sorted(bottoms))}; "
                          "the array joins them all on one net")
    bottom = bottoms.pop()
    by_top = {}
    for inst in cell.instances.values():
        by_top.setdefault(inst.pins["top"], []).append(inst)
    found = {len(insts): (top, insts) for top, insts in by_top.items()}
    if sorted(len(insts) for insts in by_top.values()) != list(GROUPS):
        raise LayoutError(f"{cell.name}: groups of "
                          f"{', '.join(f'{len(v)} on {k}' for k, v in by_top.items())}; the array "
                          f"takes groups of {', '.join(map(str, GROUPS))} units")
    sizes = {(inst.w, inst.l) for insts in by_top.values() for inst in insts}
    if len(sizes) != 1:
        raise LayoutError(f"{cell.name}: the units differ in size ({sorted(sizes)})")
    return bottom, found


def side_nm(kit, side: float) -> int:
    value = round(side * 1000)
    if abs(side * 1000 - value) > 1e-6 or value % GRID_NM:
        raise LayoutError(f"caparray: side = {side:g} um is off the {GRID_NM} nm grid")
    if value < kit.rule("capm.1"):
        raise LayoutError(f"caparray: side = {side:g} um is under capm.1 "
                          f"({kit.rule('capm.1') / 1000:g} um)")
    return value


def layout(kit, net, params):
    import laygo2.object as lo
    from ..cells.cap_array import _mn
    from ..export import drawing_of
    from ..kits.grids import make_grids

    bottom, found = groups(net)
    side = side_nm(kit, params["side"])
    inst = found[1][1][0]
    if (round(inst.w * 1000), round(inst.l * 1000)) != (side, side):
        raise LayoutError(f"{net.top}: the units are {inst.w:g} x {inst.l:g} um, not side = "
                          f"{params['side']:g} um")
    grids = make_grids(kit)
    place, route = grids["placement"], grids["r23"]
    unit = draw_mim(kit, side, side, centred=True)
    template = as_template(f"{kit.name}_mim_unit",
                           lambda p: draw_mim(kit, p["w"], p["l"], centred=True))
    width, height = unit.bbox[2], unit.bbox[3]
    line, half = sum(kit.track["m3"]), sum(kit.track["m3"]) // 2
    pitch = kit.place_pitch_nm
    m2_half = kit.track["m2"][0] // 2
    top_strap, bot_strap = unit.straps["top"], unit.straps["bot"]
    top_dx = top_strap.x0 + m2_half
    bot_dx = bot_strap.x0 + m2_half
    tie_dx = bot_strap.x1 - m2_half
    columns = len(PLAN[0]) + 2

    # Stack the channels and rows from the bottom up. The channel of b is as tall as the middle
    # one, although it holds one bus, because the rows must lie evenly about the centre unit.
    x0 = 5 * pitch
    gap = len(MID_BUSES) * line
    y_rows = [len(LOW_BUSES) * line]
    y_rows.append(y_rows[0] + height + gap)
    y_rows.append(y_rows[1] + height + gap)
    cell_w = x0 + columns * width
    cell_h = y_rows[2] + height + line
    bus_y = {("low", k): y_rows[0] - half - i * line for i, k in enumerate(LOW_BUSES)}
    bus_y.update({("mid", k): y_rows[1] + height + half + i * line for i, k in enumerate(MID_BUSES)})
    b_y = (y_rows[0] + height + half + line, y_rows[2] + height + half)
    rows = [(y_rows[0], False, "low", b_y[0]), (y_rows[1], True, "mid", b_y[0]),
            (y_rows[2], False, "mid", b_y[1])]

    def strap_y(row, strap):
        y, mirrored = rows[row][0], rows[row][1]
        mid = (strap.y0 + strap.y1) // 2
        return y + height - mid if mirrored else y + mid

    # place the units, a dummy at each end of every row
    design = lo.Design(name=net.top, libname="betweenkitsgmc")
    queues = {k: list(insts) for k, (_, insts) in found.items()}
    cells = []
    for r, plan in enumerate(PLAN):
        y, mirrored = rows[r][0], rows[r][1]
        for c, group in enumerate((None, *plan, None)):
            if group is None:
                name = f"DUMMY_{'L' if c == 0 else 'R'}{r}"
            else:
                name = queues[group].pop(0).name
            x = x0 + c * width
            origin = (x, y + height) if mirrored else (x, y)
            item = template.generate(name=name, transform="MX" if mirrored else "R0",
                                     params={"w": side, "l": side})
            design.place(item, grid=place, mn=_mn(place, origin))
            cells.append((r, c, x, group))

    def wire(points, vias=None):
        design.route(grid=route, mn=[_mn(route, p) for p in points], via_tag=vias)

    # drop the top straps onto their group's bus and the bottom straps onto b
    reach = {}
    b_reach = {y: [] for y in b_y}
    for r, c, x, group in cells:
        y_bot = strap_y(r, bot_strap)
        wire([(x + bot_dx, y_bot), (x + bot_dx, rows[r][3])], [False, True])
        b_reach[rows[r][3]].append(x + bot_dx)
        if group is None:
            continue
        key = (rows[r][2], group)
        wire([(x + top_dx, strap_y(r, top_strap)), (x + top_dx, bus_y[key])], [False, True])
        reach.setdefault(key, []).append(x + top_dx)

    # Tie each dummy's top strap to its bottom strap with m2 under its own plate, so LVS finds
    # it shorted. The right column carries one line through the middle rows and the channel
    # between them, which joins the two b buses.
    jog = []
    for r, c, x, group in cells:
        if group is not None:
            continue
        y_top, y_bot = strap_y(r, top_strap), strap_y(r, bot_strap)
        jog.append((x, y_top))
        if c == columns - 1 and r in (1, 2):
            if r == 1:
                wire([(x + tie_dx, y_bot), (x + tie_dx, strap_y(2, bot_strap))])
            continue
        wire([(x + tie_dx, y_bot), (x + tie_dx, y_top)])
    y_half = (top_strap.y1 - top_strap.y0) // 2
    for i, (x, y) in enumerate(jog):
        design.append(lo.Rect(xy=[[x + tie_dx, y - y_half], [x + top_strap.x0, y + y_half]],
                              layer=["m2", "drawing"], name=f"tie_{i}"))

    # join the two buses of t8 and of t4 with m2 left of the array
    for i, group in enumerate(JOINED):
        x = x0 - pitch // 2 - (2 * i + 1) * pitch
        wire([(x, bus_y[("low", group)]), (x, bus_y[("mid", group)])], [True, True])
        for channel in ("low", "mid"):
            reach[(channel, group)].append(x)

    # Run each bus between its ends. A lone drop gets a track either side to meet m3.6.
    for (channel, group), xs in reach.items():
        left, right = min(xs), max(xs)
        if left == right:
            left, right = left - pitch, right + pitch
        reach[(channel, group)] = (left, right)
        wire([(left, bus_y[(channel, group)]), (right, bus_y[(channel, group)])])
    for y, xs in b_reach.items():
        wire([(min(xs), y), (max(xs), y)])

    # label every port once on m3, t4 and t8 on the middle channel
    labels = []
    ports = [(found[k][0], ("mid", k)) for k in GROUPS] + [(bottom, None)]
    for port, key in ports:
        if key is None:
            y, (left, right) = b_y[0], (min(b_reach[b_y[0]]), max(b_reach[b_y[0]]))
        else:
            y, (left, right) = bus_y[key], reach[key]
        x = pitch * ((left + right) // (2 * pitch)) + pitch // 2
        design.append(lo.Text(xy=[x, y], layer=["m3", "label"], text=port, name=f"label_{port}"))
        labels.append((port, "m3", x, y))

    drawing = drawing_of(design, (0, 0, cell_w, cell_h))

    units = sum(GROUPS)
    dummies = len(PLAN) * 2
    um2 = 1e-6
    rows_text = " / ".join(" ".join(["D", *map(str, plan), "D"]) for plan in reversed(PLAN))
    info = {
        "width_um": cell_w / 1000, "height_um": cell_h / 1000, "devices": units,
        "shares": {"devices": units * width * height * um2,
                   "dummies": dummies * width * height * um2,
                   "routing": (cell_w * cell_h - (units + dummies) * width * height) * um2},
        "notes": [f"{len(PLAN)} rows of {columns} units of {side / 1000:g} x {side / 1000:g} um, "
                  f"each in {width / 1000:g} x {height / 1000:g} um, top row first: {rows_text}",
                  "the unit of one sits at the centre and every group's centroid with it",
                  f"{dummies} dummies, one at each end of every row, both plates on {bottom}",
                  f"the channel of {bottom} between the lower rows is {gap / 1000:g} um tall "
                  "like the middle one, so the rows lie evenly about the centre",
                  f"{found[8][0]} and {found[4][0]} run below the bottom row and between the upper "
                  "rows, joined on m2 left of the array; the two buses of "
                  f"{bottom} join through the right dummy column"],
    }
    return design, drawing, labels, info


def make(kit, **params):
    return library.make("caparray", kit, params)
