"""Row-and-channel generator: places a cell's devices by their netlist names and routes its nets.

Floorplan, from the bottom: a ptap strip, the nmos row (devices and ringed groups), the routing
channel, the pmos row, an ntap strip, the MIM row. Every device terminal has an m1 (or m2)
strap; each strap gets its own vertical m2 track, unique across the cell, running to the
channel, where each net has one horizontal m3 track. The generator of a cell chooses only the
floorplan (row order, ringed groups); connectivity comes from the bound netlist. A multi-pin
net with no track stops the build with the net's name.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..primitives.geom import Drawing, LayoutError, Strap, as_template, snap_up
from ..primitives.mos import draw_finger_row
from ..primitives.taps import draw_tap_strip, draw_tap_ring
from ..primitives.mim import draw_mim
from ..primitives.vias import add_via


@dataclass
class Device:
    name: str          # flattened instance name, as in the netlist (XA1.XM3 for a sub-cell's)
    kind: str          # nmos, pmos, mim
    pins: dict         # terminal (d g s b / top bot) -> net
    w: float           # um
    l: float           # um
    nf: int = 1


@dataclass
class Floorplan:
    nmos: list                     # names or ("ring", [names]) in order, left to right
    pmos: list
    mim: list = field(default_factory=list)
    track_order: list = field(default_factory=list)   # nets first in the channel, bottom up


@dataclass
class Placed:
    name: str
    drawing: Drawing       # already moved to its place
    nets: dict             # strap terminal -> net
    template: object = None
    xy: tuple = (0, 0)
    params: dict = None


def _nm(v_um: float) -> int:
    return int(round(v_um * 1000))


def _draw_device(kit, dev: Device) -> tuple:
    if dev.kind in ("nmos", "pmos"):
        params = {"kind": dev.kind, "w": _nm(dev.w), "l": _nm(dev.l), "nf": int(dev.nf)}
        d = draw_finger_row(kit, dev.kind, params["w"], params["l"], params["nf"])
        nets = {"S": dev.pins["s"], "D": dev.pins["d"], "G": dev.pins["g"]}
        return d, nets, params
    if dev.kind == "mim":
        params = {"kind": "mim", "w": _nm(dev.w), "l": _nm(dev.l)}
        d = draw_mim(kit, params["w"], params["l"])
        return d, {"top": dev.pins["top"], "bot": dev.pins["bot"]}, params
    raise LayoutError(f"device {dev.name}: kind '{dev.kind}' has no template in this generator")


def build_cell(kit, cellname: str, ports: list, devices: list, plan: Floorplan,
               vdd_net: str = "vdd"):
    """Return (laygo2 Design, Drawing of the whole cell, info dict)."""
    r = kit.rules
    pitch = kit.place_pitch_nm
    gnd = kit.ground
    by_name = {d.name: d for d in devices}
    listed = []
    for item in plan.nmos + plan.pmos + plan.mim:
        listed += item[1] if isinstance(item, tuple) else [item]
    missing = sorted(set(by_name) - set(listed))
    unknown = sorted(set(listed) - set(by_name))
    if missing:
        raise LayoutError(f"{cellname}: floorplan does not place {', '.join(missing)}")
    if unknown:
        raise LayoutError(f"{cellname}: floorplan names {', '.join(unknown)}, not in the netlist")
    for dev in devices:
        if dev.kind == "nmos" and dev.pins["b"] != gnd:
            raise LayoutError(f"{cellname}: {dev.name} body on {dev.pins['b']}, not {gnd}")
        if dev.kind == "pmos" and dev.pins["b"] != vdd_net:
            raise LayoutError(f"{cellname}: {dev.name} body on {dev.pins['b']}, not {vdd_net}")

    placed: list = []
    gap = snap_up(r["difftap.3"] + 300, pitch)
    ring_clear = 400               # opening margin inside a ring, keeps implants apart

    def place_row(items, y0):
        x = 0
        top = y0
        row = []
        for item in items:
            if isinstance(item, tuple):
                names = item[1]
                ds = [_draw_device(kit, by_name[n]) for n in names]
                inner_w = sum(d.bbox[2] - d.bbox[0] for d, _, _ in ds) + 2 * ring_clear \
                    + (len(ds) - 1) * gap
                inner_h = max(d.bbox[3] - d.bbox[1] for d, _, _ in ds) + 2 * ring_clear
                ring = draw_tap_ring(kit, "ptap" if by_name[names[0]].kind == "nmos" else "ntap",
                                     inner_w, inner_h)
                rx = x - ring.bbox[0]
                ry = y0 - ring.bbox[1]
                rx = snap_up(rx, pitch)
                rp = ring.moved(rx, ry)
                row.append(Placed(f"ring_{names[0]}", rp, {"B": gnd}, xy=(rx, ry),
                                  params={"kind": "ptap_ring", "w": inner_w, "h": inner_h}))
                ix = rx + ring_clear
                for (d, nets, params), n in zip(ds, names):
                    ix = snap_up(ix, pitch)
                    dd = d.moved(ix - d.bbox[0], ry + ring_clear - d.bbox[1])
                    row.append(Placed(n, dd, nets, xy=(ix - d.bbox[0], ry + ring_clear - d.bbox[1]),
                                      params=params))
                    ix += d.bbox[2] - d.bbox[0] + gap
                x = snap_up(rp.bbox[2] + gap, pitch)
                top = max(top, rp.bbox[3])
            else:
                d, nets, params = _draw_device(kit, by_name[item])
                xx = snap_up(x, pitch)
                dd = d.moved(xx - d.bbox[0], y0 - d.bbox[1])
                row.append(Placed(item, dd, nets, xy=(xx - d.bbox[0], y0 - d.bbox[1]), params=params))
                x = snap_up(dd.bbox[2] + gap, pitch)
                top = max(top, dd.bbox[3])
        return row, x, top

    # ptap strip, nmos row.
    probe = draw_tap_strip(kit, "ptap", 1000)
    y_n = probe.bbox[3] + 600
    nrow, nx, ntop = place_row(plan.nmos, y_n)
    # pmos row and MIM row widths decide the strips' length.
    prow_tmp, px, _ = place_row(plan.pmos, 0)
    mrow_tmp, mx, _ = place_row(plan.mim, 0)
    width = max(nx, px, mx, 4 * pitch)
    ptap = draw_tap_strip(kit, "ptap", width - 2 * pitch)
    placed.append(Placed("ptap_bottom", ptap.moved(pitch, 0), {"B": gnd}, xy=(pitch, 0),
                         params={"kind": "ptap", "length": width - 2 * pitch}))
    placed += nrow

    # Nets and their straps.
    allp = list(placed)
    nets: dict = {}

    # Channel: one m3 track per net; order given first, then by name.
    m3w, m3s = kit.track["m3"]
    m3p = m3w + m3s
    # Count nets: every strap's net, and every port.
    prow, _, _ = place_row(plan.pmos, 0)
    mrow, _, _ = place_row(plan.mim, 0)
    all_nets = set()
    for p in nrow + prow + mrow + placed[:1]:
        all_nets.update(p.nets.values())
    all_nets.add(vdd_net)
    all_nets.update(ports)
    order = [n for n in plan.track_order if n in all_nets]
    order += sorted(all_nets - set(order))
    y_c0 = snap_up(ntop + 800, kit.row_pitch_nm)
    track_y = {n: y_c0 + m3p // 2 + i * m3p for i, n in enumerate(order)}
    y_c1 = y_c0 + len(order) * m3p
    y_p = y_c1 + 800
    prow, _, ptop = place_row(plan.pmos, y_p)
    ntap = draw_tap_strip(kit, "ntap", width - 2 * pitch)
    y_nt = ptop + 400
    placed += prow
    ntap_p = ntap.moved(pitch, y_nt)
    placed.append(Placed("ntap_top", ntap_p, {"B": vdd_net}, xy=(pitch, y_nt),
                         params={"kind": "ntap", "length": width - 2 * pitch}))
    y_m = ntap_p.bbox[3] + 800
    mrow, _, mtop = place_row(plan.mim, y_m)
    placed += mrow

    cell = Drawing()
    for p in placed:
        cell.extend(p.drawing)
    # One nwell over the pmos row and the ntap strip.
    if prow:
        wells = [rc for rc in cell.rects if rc[0] == "nwell"]
        cell.add("nwell", min(w[1] for w in wells), min(w[2] for w in wells),
                 max(w[3] for w in wells), max(w[4] for w in wells))

    # Route: a vertical m2 track for each strap.
    m2w, m2s = kit.track["m2"]
    used_x = set()
    stubs = []     # (net, x, y_strap, strap_layer, placed name)
    for p in placed:
        for term, net in p.nets.items():
            s = p.drawing.straps[term]
            cx = (s.x0 + s.x1) // 2
            need = r["via.1a"] // 2 + r["via.5a"] if s.layer == "m1" else m2w // 2
            cands = []
            k0 = (s.x0 + need) // pitch
            k1 = (s.x1 - need) // pitch + 1
            for k in range(max(0, k0 - 1), k1 + 1):
                x = k * pitch + pitch // 2
                if x - need >= s.x0 and x + need <= s.x1 and x not in used_x:
                    cands.append(x)
            if not cands:
                raise LayoutError(f"{cellname}: net {net} has no free m2 track at {p.name}.{term}")
            x = min(cands, key=lambda v: abs(v - cx))
            used_x.add(x)
            stubs.append((net, x, (s.y0 + s.y1) // 2, s.layer, p.name))

    per_net = {}
    for net, x, y, layer, pname in stubs:
        per_net.setdefault(net, []).append((x, y, layer, pname))
    for net in ports:
        if net not in per_net:
            raise LayoutError(f"{cellname}: port {net} reaches no device")
    for net, pins in per_net.items():
        if net not in track_y:
            raise LayoutError(f"{cellname}: net {net} has no track in the channel")
        ty = track_y[net]
        for x, y, layer, pname in pins:
            ext = r["via2.1a"] // 2 + r["via2.4a"]
            lo, hi = min(y, ty), max(y, ty)
            cell.add("m2", x - m2w // 2, lo - ext, x + m2w - m2w // 2, hi + ext)
            if layer == "m1":
                add_via(kit, cell, "via1", x, y)
            add_via(kit, cell, "via2", x, ty)
        xs = [x for x, *_ in pins]
        e = m3w // 2 + 100
        x0, x1 = min(xs) - e, max(xs) + e
        if (x1 - x0) * m3w < r["m3.6"] if "m3.6" in r else 0:
            x1 = x0 + -(-r["m3.6"] // m3w) + 10
        cell.add("m3", x0, ty - m3w // 2, x1, ty + m3w - m3w // 2)
        if net in ports:
            x0 = min(xs) - m3w // 2
            cell.add("m3_pin", x0, ty - m3w // 2, x0 + m3w, ty + m3w - m3w // 2)
    labels = []
    for net in ports:
        xs = [x for x, *_ in per_net[net]]
        labels.append((net, "m3", min(xs), track_y[net]))

    height = snap_up(max(mtop if mrow else ntap_p.bbox[3], ntap_p.bbox[3]) + 400, kit.row_pitch_nm)
    cell.bbox = (0, 0, width, height)
    info = {"width_um": width / 1000, "height_um": height / 1000,
            "devices": len(devices), "tracks": len(order), "stubs": len(stubs)}
    design = _to_laygo2(kit, cellname, placed, cell, labels)
    return design, cell, labels, info


def _to_laygo2(kit, cellname, placed, cell, labels):
    """The cell as a laygo2 Design: one template instance per placed item, routes as Rects."""
    import laygo2.object as lo
    dsn = lo.Design(name=cellname, libname="betweenkitsgmc")
    placed_rects = set()
    for p in placed:
        rects = p.drawing.rects
        frozen = Drawing(rects=[(ro, x0 - p.drawing.bbox[0], y0 - p.drawing.bbox[1],
                                 x1 - p.drawing.bbox[0], y1 - p.drawing.bbox[1])
                                for ro, x0, y0, x1, y1 in rects],
                         straps={}, bbox=(0, 0, p.drawing.bbox[2] - p.drawing.bbox[0],
                                          p.drawing.bbox[3] - p.drawing.bbox[1]))
        tmpl = as_template(f"{cellname}_{p.name}", lambda params, f=frozen: f)
        inst = tmpl.generate(name=p.name.replace(".", "_"), params={})
        inst.xy = np.array([p.drawing.bbox[0], p.drawing.bbox[1]])
        dsn.append(inst)
        placed_rects.update(rects)
    i = 0
    for ro, x0, y0, x1, y1 in cell.rects:
        if (ro, x0, y0, x1, y1) in placed_rects:
            continue
        layer = [ro, "drawing"]
        if ro.endswith("_pin"):
            layer = [ro[:-4], "pin"]
        dsn.append(lo.Rect(xy=[[x0, y0], [x1, y1]], layer=layer, name=f"route{i}"))
        i += 1
    for net, metal, x, y in labels:
        dsn.append(lo.Text(xy=[x, y], layer=[metal, "label"], text=net, name=f"label_{net}"))
    return dsn
