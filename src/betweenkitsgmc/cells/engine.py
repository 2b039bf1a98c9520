"""Row-and-channel generator."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.geom import Drawing, LayoutError
from . import place, route


@dataclass
class Device:
    name: str          # flattened instance name, as in the netlist (XA1.XM3 for a sub-cell's)
    kind: str          # nmos, pmos, pmos_lvt, mim, rpoly
    pins: dict         # terminal (d g s b / top bot / a b) -> net
    w: float           # um
    l: float           # um
    nf: int = 1


@dataclass
class Floorplan:
    nmos: list = field(default_factory=list)   # one band's rows: names or ("ring", [names])
    pmos: list = field(default_factory=list)
    mim: list = field(default_factory=list)    # a row of their own in the last band, by the channel
    bands: object = 1              # a count (nmos and pmos split by width), or a list of
                                   # (nmos rows, pmos rows) a band, each a row or a list of rows
                                   # from the channel outward; odd bands are flipped
    tracks: int = 0                # m3 tracks a channel holds (0: as many as its nets need)
    split: dict = field(default_factory=dict)      # device -> parallel parts, named NAME#k
    segments: dict = field(default_factory=dict)   # resistor -> series strips
    escape: bool = False           # every port leaves at the bottom edge on an m4 line

    def band_list(self) -> list:
        if isinstance(self.bands, list):
            out = [(list(n), list(p)) for n, p in self.bands]
        else:
            nb = max(1, self.bands)
            out = list(zip(_chunks(self.nmos, nb), _chunks(self.pmos, nb)))
        if self.mim:
            # MIMs nearest the channel, so that the pmos row keeps its ntap within latch-up reach
            n, p = out[-1]
            rows = p if p and all(isinstance(r, list) for r in p) else ([p] if p else [])
            out[-1] = (n, [list(self.mim)] + rows)
        return out


def _chunks(items: list, nb: int) -> list:
    size = -(-len(items) // nb) if items else 0
    return [items[i * size:(i + 1) * size] for i in range(nb)]


def build_cell(kit, cellname: str, ports: list, devices: list, plan: Floorplan,
               vdd_net: str = "vdd"):
    """Return (laygo2 Design, Drawing of the whole cell, port labels, info dict)."""
    gnd = kit.ground
    by_name = {d.name: d for d in devices}
    for dev in devices:
        if dev.kind == "nmos" and dev.pins["b"] != gnd:
            raise LayoutError(f"{cellname}: {dev.name} body on {dev.pins['b']}, not {gnd}")
        if dev.kind in ("pmos", "pmos_lvt") and dev.pins["b"] != vdd_net:
            raise LayoutError(f"{cellname}: {dev.name} body on {dev.pins['b']}, not {vdd_net}")

    # place in x, route in x, then stack the rows and channels in y
    # a cell with no pmos and no supply port takes no n-well, so its strips are ptap
    ntap = vdd_net in ports or any(d.kind in ("pmos", "pmos_lvt") for d in devices)
    placement = place.place_rows(kit, cellname, by_name, plan, gnd, vdd_net, ntap)
    routing = route.assign_stubs(kit, placement, ports)
    route.assign_risers(kit, placement, routing, ports, plan.escape)
    route.assign_tracks(kit, placement, routing, plan.tracks)
    place.stack(kit, placement, routing.channel_rows)

    # the laygo2 Design: placed templates, wells, routes and vias
    import laygo2.object as lo
    design = place.to_design(kit, cellname, placement)
    for i, (x0, y0, x1, y1) in enumerate(place.nwells(kit, placement)):
        design.append(lo.Rect(xy=[[x0, y0], [x1, y1]], layer=["nwell", "drawing"], name=f"nwell{i}"))
    for i, (layer, x0, y0, x1, y1) in enumerate(place.fillers(kit, placement)):
        design.append(lo.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=f"fill{i}"))
    labels = route.draw(kit, design, placement, routing, ports)

    from ..export import flatten
    cell = Drawing()
    rects, _ = flatten(design)
    for role, purpose, x0, y0, x1, y1 in rects:
        cell.add(role if purpose == "drawing" else f"{role}_{purpose}", x0, y0, x1, y1)
    width = placement.width * kit.place_pitch_nm
    height = placement.height * kit.row_pitch_nm
    cell.bbox = (0, 0, width, height)
    info = {"width_um": width / 1000, "height_um": height / 1000,
            "devices": len(devices), "tracks": sum(len({t for (b, _), t in routing.tracks.items()
                                                         if b == band.index})
                                                    for band in placement.bands),
            "stubs": len(routing.stubs), "bands": len(placement.bands),
            "m4_lines": len(routing.risers), "shares": place.shares(kit, placement),
            "notes": ["placed: every device, ring and strip by laygo2's Design.place on the "
                      "placement grid; routed: every wire and via by Design.route and Design.via",
                      "drawn: the n-well over each band's pmos side and the implant (and lvtn) "
                      "over each row's devices, as Rects in the Design, since laygo2 has no well "
                      "or fill object"]}
    return design, cell, labels, info
