"""Merged Gm core floorplan."""
from __future__ import annotations

from . import place
from .common import flat_devices
from .engine import Floorplan

GROUPS = {1: ("GM1", "GM4", "GD1"), 2: ("GM3", "GM2", "GD2")}


def _parts(dev, most: int) -> int:
    """The fewest equal parts of a finger row with at most `most` fingers each."""
    nf = int(dev.nf)
    for k in range(1, nf + 1):
        if nf % k == 0 and nf // k <= most:
            return k
    return nf


def floorplan(netlist, n: int):
    devices = flat_devices(netlist)
    by_name = {d.name: d for d in devices}
    missing = [f"XM{i}_{g}" for g in GROUPS[n] for i in range(1, 5) if f"XM{i}_{g}" not in by_name]
    if missing:
        raise ValueError(f"gm_core{n}: the netlist has no triode device {', '.join(missing)}")

    # split wide finger rows into parallel parts that fit the cell's width
    split = {name: _parts(by_name[name], most) for name, most in (
        ("XM9", 7), ("XM10", 7), ("XM13", 7), ("XM14", 7),
        ("XM17", 4), ("XM18", 4), ("XM29", 2), ("XM30", 2),
        ("XA1.XM7", 4), ("XMT1", 4))}

    def parts(name):
        k = split[name]
        return [name] if k == 1 else [f"{name}#{i + 1}" for i in range(k)]

    def interleave(a, b):
        """A and B parts in a common-centroid row: A1 B1 ... B2 A2."""
        pa, pb = parts(a), parts(b)
        half = len(pa) // 2
        return pa[:half] + pb + pa[half:]

    # triode groups and the replica in one ring, d1/d2 devices below, d3/d4 above
    triode_low = [f"XM{i}_{g}" for g in GROUPS[n] for i in (1, 2)] + ["XMR1"]
    triode_high = [f"XM{i}_{g}" for g in GROUPS[n] for i in (3, 4)]
    cascodes = ["XM5", "XM6", "XMR2", "XM7", "XM8"]
    cmfb_pair = ["XM19", "XM20", "XM21", "XM22"]
    xm29, xm30 = parts("XM29"), parts("XM30")
    xm17, xm18 = parts("XM17"), parts("XM18")
    # rows of one long sink part each; the shorter sinks go, in turn, to the emptiest row
    width = {it.name: it.drawing.bbox[2]
             for name in ("XM29", "XM30", "XM17", "XM18", "XM28", "XM23", "XM24", "XM9")
             for it in place.device_items(netlist.kit, by_name[name], split.get(name, 1))}
    longest = max(width[x] for x in xm29 + xm30) + max(width[x] for x in xm17 + xm18)
    most = max(4 * width[parts("XM9")[0]], longest)
    sinks = [[name] for name in xm29 + xm30]
    for name in xm17 + xm18 + ["XM28", "XM23", "XM24"]:
        row = min(sinks, key=lambda r: sum(width[x] for x in r))
        if sum(width[x] for x in row) + width[name] > most:
            row = []
            sinks.append(row)
        row.append(name)
    half = (len(sinks) + 1) // 2
    bands = [
        # signal path: cascodes over the triode ring, mirrors in common centroid
        ([cascodes + cmfb_pair, [("ring", [triode_low, triode_high])]],
         [interleave("XM9", "XM10"), interleave("XM13", "XM14")]),
        # booster and CMFB loads, flipped: pmos below the channel
        ([["XA1.XM3", "XA1.XM4", "XA1.XM6", "XMR3", "XM32", "XM31"]],
         [["XA1.XM1", "XA1.XM2", "XM25", "XM26", "XM27", "XM33"], parts("XA1.XM7")]),
        # long sinks and the booster's tail
        (sinks[:half], [parts("XMT1")]),
        # capacitors and resistors by the channel, the rest of the sinks by the ptap; the
        # upper Miller capacitor sits four pitches right and a row up, so that its pads' routes
        # clear the lower one and its pad keeps capm.11 to the lower plate
        ([["XCG", "XRG", "XA1.XC1", ("stack", [["XCC1"], [1], [4, "XCC2"]]), "XA1.XR8"]] + sinks[half:],
         []),
    ]
    return devices, Floorplan(bands=bands, split=split, escape=True)
