"""Common-centroid mirror array."""
from __future__ import annotations

import re

from ..cells.common import flat_devices
from ..cells.engine import Floorplan, build_cell
from . import library
from .geom import LayoutError

REFERENCE = {"w": 2.0, "l": 1.0}
GROUPS = ("XMR", "XMO1", "XMO2", "XMO4")      # reference diode, then the outputs


def topology(w, l) -> dict:
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"mirror: {name} = {value!r} is not a positive length in um")
    return {"w": w, "l": l}


def units_of(devices) -> dict:
    """Group -> its unit instances, in netlist order."""
    out = {g: [] for g in GROUPS}
    for dev in devices:
        group = re.sub(r"_\d+$", "", dev.name)
        if group not in out:
            raise LayoutError(f"mirror: {dev.name} belongs to no group ({', '.join(GROUPS)})")
        if dev.nf != 1:
            raise LayoutError(f"mirror: {dev.name} has nf={dev.nf}; each unit is one finger")
        out[group].append(dev.name)
    return out


def arrangement(units) -> list:
    """Two rows of group indices, point-symmetric about the array's centre: each group's
    units pair off across the centre, the largest group outermost, and groups with an odd
    count share a pair."""
    if sum(units) % 2:
        raise LayoutError(f"mirror: the units add up to {sum(units)}; the two rows of a common "
                          "centroid need an even count")
    columns = sum(units) // 2
    pairs = []
    for c in range((columns + 1) // 2):
        if 2 * c + 1 == columns:
            pairs.append(((c, 0), (c, 1)))
        else:
            pairs += [((c, 0), (columns - 1 - c, 1)), ((c, 1), (columns - 1 - c, 0))]
    order = sorted(range(len(units)), key=lambda k: -units[k])
    whole = [k for k in order for _ in range(units[k] // 2)]
    odd = [k for k in order if units[k] % 2]
    grid = [[None] * columns for _ in range(2)]
    for k, (p, q) in zip(whole, pairs):
        grid[p[1]][p[0]] = grid[q[1]][q[0]] = k
    for (j, k), (p, q) in zip(zip(odd[::2], odd[1::2]), pairs[len(whole):]):
        grid[p[1]][p[0]], grid[q[1]][q[0]] = j, k
    return grid


def layout(kit, net, params):
    devices = flat_devices(net)
    members = units_of(devices)
    grid = arrangement([len(members[g]) for g in GROUPS])
    queue = {k: list(members[g]) for k, g in enumerate(GROUPS)}
    rows = [[queue[k].pop(0) for k in row] for row in grid]
    plan = Floorplan(bands=[([("ring", rows)], [])])
    design, drawing, labels, info = build_cell(kit, net.top, net.top_cell.ports, devices, plan)
    letters = {k: g[2:] for k, g in enumerate(GROUPS)}
    info["notes"].append("units, top row first: " + " / ".join(
        " ".join(letters[k] for k in row) for row in reversed(grid)))
    return design, drawing, labels, info


def make(kit, **params):
    return library.make("mirror", kit, params)
