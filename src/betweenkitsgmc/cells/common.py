"""Flat device list."""
from __future__ import annotations

import importlib

from ..primitives.geom import LayoutError
from .engine import Device, Floorplan, build_cell


def draw(kit, netlist):
    """(design, drawing, labels, info) of the netlist's top cell, by the cell's own generator:
    its layout(), or its floorplan() through the row-and-channel engine."""
    gen = importlib.import_module(f"betweenkitsgmc.cells.{netlist.top}")
    if hasattr(gen, "layout"):
        return gen.layout(kit, netlist)
    devices, plan = gen.floorplan(netlist)
    return build_cell(kit, netlist.top, netlist.top_cell.ports, devices, plan)


def flat_devices(netlist, cell: str | None = None, prefix: str = "", netmap: dict | None = None):
    """Every device of the cell, sub-cells expanded; inner nets become 'XA1.net'."""
    c = netlist.cells[cell or netlist.top]
    netmap = netmap or {p: p for p in c.ports}
    out = []

    def net(n):
        return netmap.get(n, f"{prefix}{n}")

    for inst in c.instances.values():
        if inst.kind == "cell":
            sub = netlist.cells[inst.model]
            m = {port: net(n) for port, n in inst.pins.items()}
            out += flat_devices(netlist, sub.name, f"{prefix}{inst.name}.", m)
        else:
            out.append(Device(f"{prefix}{inst.name}", inst.kind,
                              {p: net(n) for p, n in inst.pins.items()},
                              inst.w, inst.l, inst.nf or 1))
    return out


def default_plan(devices, rings=(), bands=1) -> Floorplan:
    """nmos and resistors in the nmos row, pmos in the pmos row, MIMs in their row, each in netlist
    order; `rings` groups come first. A device of any other kind has no row here and fails."""
    rows = {"nmos": "n", "rpoly": "n", "pmos": "p", "pmos_lvt": "p", "mim": "c"}
    unplaced = sorted({f"{d.name} ({d.kind})" for d in devices if d.kind not in rows})
    if unplaced:
        raise LayoutError("no row of this floorplan takes " + ", ".join(unplaced))
    ringed = {n for g in rings for n in g}
    nmos = [("ring", list(g)) for g in rings]
    nmos += [d.name for d in devices if rows[d.kind] == "n" and d.name not in ringed]
    pmos = [d.name for d in devices if rows[d.kind] == "p" and d.name not in ringed]
    mim = [d.name for d in devices if rows[d.kind] == "c"]
    return Floorplan(nmos=nmos, pmos=pmos, mim=mim, bands=bands)
