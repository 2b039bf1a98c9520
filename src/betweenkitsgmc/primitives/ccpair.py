"""Common-centroid pair."""
from __future__ import annotations

from ..cells.common import flat_devices
from ..cells.engine import Floorplan, build_cell
from . import library
from .geom import LayoutError

REFERENCE = {"w": 8.0, "l": 1.0, "nf": 4}


def _number(name: str, value, whole: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LayoutError(f"ccpair: {name} = {value!r} is not a positive number")
    if whole and value != int(value):
        raise LayoutError(f"ccpair: {name} = {value!r} is not a whole number")
    return value


def topology(w, l, nf) -> dict:
    _number("w", w)
    _number("l", l)
    nf = int(_number("nf", nf, whole=True))
    if nf % 4:
        raise LayoutError(f"ccpair: nf = {nf}: the ABBA and BAAB rows need a finger count that is "
                          "a multiple of 4")
    return {"w": w, "l": l, "nf": nf}


def layout(kit, net, params):
    devices = flat_devices(net)
    parts = params["nf"]
    split = {"XMA": parts, "XMB": parts}
    a = [f"XMA#{k + 1}" for k in range(parts)]
    b = [f"XMB#{k + 1}" for k in range(parts)]
    q = parts // 4
    # ABBA over BAAB, a letter being nf/4 single-finger parts
    row1 = a[:q] + b[:q] + b[q:2 * q] + a[q:2 * q]
    row2 = b[2 * q:3 * q] + a[2 * q:3 * q] + a[3 * q:] + b[3 * q:]
    plan = Floorplan(bands=[([("ring", [row1, row2])], [])], split=split)
    return build_cell(kit, net.top, net.top_cell.ports, devices, plan)


def make(kit, **params):
    return library.make("ccpair", kit, params)
