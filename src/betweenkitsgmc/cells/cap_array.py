"""Common-centroid MIM array."""
from __future__ import annotations

import numpy as np

from ..export import drawing_of
from ..kits.grids import make_grids
from ..primitives.geom import LayoutError, as_template
from ..primitives.mim import draw_mim


def halves(net) -> tuple:
    """(a, b, half A, half B, w, l) of a two-port cell of MIM units. Half A has its top plates
    on the first port a and half B on the second port b, and each holds an even count."""
    cell = net.top_cell
    if len(cell.ports) != 2:
        raise LayoutError(f"{cell.name}: a capacitor array has two ports, not "
                          f"{len(cell.ports)} ({' '.join(cell.ports)})")
    a, b = cell.ports
    half_a, half_b = [], []
    for inst in cell.instances.values():
        if inst.kind != "mim":
            raise LayoutError(f"{cell.name}: {inst.name} is a {inst.kind}; an array holds MIMs only")
        plates = (inst.pins["top"], inst.pins["bot"])
        if plates == (a, b):
            half_a.append(inst)
        elif plates == (b, a):
            half_b.append(inst)
        else:
            raise LayoutError(f"{cell.name}: {inst.name} sits on {plates[0]}, {plates[1]}; every "
                              f"unit lies across {a} and {b}")
    if len(half_a) != len(half_b) or not half_a or len(half_a) % 2:
        raise LayoutError(f"{cell.name}: {len(half_a)} units top on {a} and {len(half_b)} top on "
                          f"{b}; a common centroid needs the same even count in each half")
    sizes = {(inst.w, inst.l) for inst in half_a + half_b}
    if len(sizes) != 1:
        raise LayoutError(f"{cell.name}: the units differ in size ({sorted(sizes)})")
    w, l = sizes.pop()
    return a, b, half_a, half_b, w, l


def _mn(grid, xy) -> np.ndarray:
    mn = grid.mn(np.asarray(xy))
    if any(v is None for v in mn) or not np.array_equal(grid[mn], np.asarray(xy)):
        raise LayoutError(f"point {tuple(int(v) for v in xy)} is off the grid {grid.name}")
    return np.asarray(mn, dtype=int)


def layout(kit, net):
    import laygo2.object as lo
    a, b, half_a, half_b, w_um, l_um = halves(net)
    w, l = int(round(w_um * 1000)), int(round(l_um * 1000))
    name = net.top
    grids = make_grids(kit)
    place, route = grids["placement"], grids["r23"]
    unit = draw_mim(kit, w, l, centred=True)
    template = as_template(f"{kit.name}_mim_unit", lambda params: draw_mim(kit, w, l, centred=True))
    width, height = unit.bbox[2], unit.bbox[3]
    line = sum(kit.track["m3"])

    # order the row as A B B A repeated, with one dummy at each end
    order = [("dummy", None)]
    queue = {"A": list(half_a), "B": list(half_b)}
    for half in "ABBA" * (len(half_a) // 2):
        order.append((half, queue[half].pop(0)))
    order.append(("dummy", None))

    # place half A and the left dummy as drawn, half B and the right dummy mirrored
    design = lo.Design(name=name, libname="betweenkitsgmc")
    y_row = line
    placed = []
    for i, (half, inst) in enumerate(order):
        mirrored = half == "B" or (half == "dummy" and i > 0)
        label = inst.name if inst else ("DUMMY_L" if i == 0 else "DUMMY_R")
        transform = "MX" if mirrored else "R0"
        origin = (i * width, y_row + height if mirrored else y_row)
        item = template.generate(name=label, transform=transform, params={"w": w, "l": l})
        design.place(item, grid=place, mn=_mn(place, origin))
        placed.append((half, label, origin, mirrored))

    # drop every strap onto its bus, a below the row and b above it
    bus = {a: line // 2, b: y_row + height + line // 2}
    drops = {a: [], b: []}
    for half, label, (x, y), mirrored in placed:
        for term, strap in unit.straps.items():
            xs = x + strap.x0 + kit.track["m2"][0] // 2
            ys = y - (strap.y0 + strap.y1) // 2 if mirrored else y + (strap.y0 + strap.y1) // 2
            if half == "dummy":
                target = a if label == "DUMMY_L" else b
            else:
                top, bot = (a, b) if half == "A" else (b, a)
                target = top if term == "top" else bot
            design.route(grid=route, mn=[_mn(route, (xs, ys)), _mn(route, (xs, bus[target]))],
                         via_tag=[False, True])
            drops[target].append(xs)
    for target, xs in drops.items():
        design.route(grid=route, mn=[_mn(route, (min(xs), bus[target])),
                                     _mn(route, (max(xs), bus[target]))])

    # label the ports mid-bus
    labels = []
    for target, xs in drops.items():
        x = kit.place_pitch_nm * ((min(xs) + max(xs)) // (2 * kit.place_pitch_nm)) \
            + kit.place_pitch_nm // 2
        design.append(lo.Text(xy=[x, bus[target]], layer=["m3", "label"], text=target,
                              name=f"label_{target}"))
        labels.append((target, "m3", x, bus[target]))

    cell_w, cell_h = len(order) * width, y_row + height + line
    drawing = drawing_of(design, (0, 0, cell_w, cell_h))

    units = len(half_a) + len(half_b)
    info = {
        "width_um": cell_w / 1000, "height_um": cell_h / 1000, "devices": units,
        "shares": {"devices": units * width * height / 1e6,
                   "dummies": 2 * width * height / 1e6,
                   "routing": (cell_h - height) * cell_w / 1e6,
                   "rings and taps": 0.0},
        "notes": [f"row {' '.join(h if h != 'dummy' else 'D' for h, *_ in placed)} of "
                  f"{w / 1000:g} x {l / 1000:g} um units, each in {width / 1000:g} x "
                  f"{height / 1000:g} um",
                  "half B and the right dummy are mirrored (MX), so every unit's strap reaches "
                  "its bus over the same length",
                  f"the left dummy is tied to {a} and the right one to {b}"],
    }
    return design, drawing, labels, info
