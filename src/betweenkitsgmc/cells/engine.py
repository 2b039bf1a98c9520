"""Row-and-channel generator."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..primitives.geom import Drawing, LayoutError, snap_up
from ..primitives.mos import draw_finger_row
from ..primitives.taps import draw_tap_strip, draw_tap_ring
from ..primitives.mim import draw_mim
from ..primitives.vias import add_via
from ..kits.grids import make_grids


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
    bands: object = 1              # row pairs stacked (a count split by width, or a list of
                                   # (nmos items, pmos items) a band); nets spanning bands rise on m4
    tracks: int = 0                # m3 tracks a channel holds (0: as many as its nets need)


@dataclass
class Placed:
    name: str
    drawing: Drawing       # already moved to its place
    nets: dict             # strap terminal -> net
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
    grids = make_grids(kit)

    def on(grid, axis, k):
        """Coordinate of track k of a laygo2 grid's axis ('x' or 'y'), nm."""
        g = grids[grid].vgrid if axis == "x" else grids[grid].hgrid
        return int(np.asarray(g[k]).ravel()[0])

    by_name = {d.name: d for d in devices}
    listed = []
    if isinstance(plan.bands, list):
        plan.nmos = [it for n_items, _ in plan.bands for it in n_items]
        plan.pmos = [it for _, p_items in plan.bands for it in p_items]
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
                rkind = "ptap" if by_name[names[0]].kind == "nmos" else "ntap"
                ring = draw_tap_ring(kit, rkind, inner_w, inner_h)
                rx = x - ring.bbox[0]
                ry = y0 - ring.bbox[1]
                rx = snap_up(rx, pitch)
                rp = ring.moved(rx, ry)
                row.append(Placed(f"ring_{names[0]}", rp, {"B": gnd if rkind == "ptap" else vdd_net},
                                  xy=(rx, ry), params={"kind": f"{rkind}_ring", "w": inner_w,
                                                       "h": inner_h}))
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

    def split(items, nb):
        """Consecutive chunks of items, about equal in width."""
        ws = []
        for it in items:
            _, xw, _ = place_row([it], 0)
            ws.append(xw)
        total = sum(ws)
        chunks, cur, acc = [], [], 0
        for it, w_ in zip(items, ws):
            if cur and acc + w_ / 2 > total * (len(chunks) + 1) / nb and len(chunks) < nb - 1:
                chunks.append(cur)
                cur = []
            cur.append(it)
            acc += w_
        chunks.append(cur)
        while len(chunks) < nb:
            chunks.append([])
        return chunks

    if isinstance(plan.bands, list):
        nb = len(plan.bands)
        nchunks = [list(n_items) for n_items, _ in plan.bands]
        pchunks = [list(p_items) for _, p_items in plan.bands]
    else:
        nb = max(1, plan.bands)
        nchunks = split(plan.nmos, nb)
        pchunks = split(plan.pmos, nb)
    widths = [place_row(c, 0)[1] for c in nchunks + pchunks + [plan.mim]]
    width = max(widths + [4 * pitch])
    m3w, m3s = kit.track["m3"]
    m3p = m3w + m3s
    probe = draw_tap_strip(kit, "ptap", 1000)
    bands = []          # per band: list of Placed, track_y dict
    y = 0
    for b in range(nb):
        band = []
        ptap = draw_tap_strip(kit, "ptap", width - 2 * pitch)
        band.append(Placed(f"ptap_{b}", ptap.moved(pitch, y), {"B": gnd}, xy=(pitch, y),
                           params={"kind": "ptap", "length": width - 2 * pitch}))
        y_n = y + probe.bbox[3] + 600
        nrow, _, ntop = place_row(nchunks[b], y_n)
        band += nrow
        prow0, _, _ = place_row(pchunks[b], 0)
        mrow0 = place_row(plan.mim, 0)[0] if b == nb - 1 else []
        band_nets = {vdd_net, gnd}
        for p in band + prow0 + mrow0:
            band_nets.update(p.nets.values())
        order = [n for n in plan.track_order if n in band_nets]
        order += sorted(band_nets - set(order))
        if plan.tracks and len(order) > plan.tracks:
            left = order[plan.tracks:]
            raise LayoutError(f"{cellname}: net {left[0]} has no track in the channel of band {b} "
                              f"({plan.tracks} tracks for {len(order)} nets; also without one: "
                              f"{', '.join(left[1:]) or 'none'})")
        y_c0 = snap_up(max(ntop, y_n) + 800, kit.row_pitch_nm)
        k0 = y_c0 // m3p
        track_y = {n: on("r23", "y", k0 + i) for i, n in enumerate(order)}
        y_p = y_c0 + len(order) * m3p + 800
        prow, _, ptop = place_row(pchunks[b], y_p)
        band += prow
        ntap = draw_tap_strip(kit, "ntap", width - 2 * pitch)
        y_nt = max(ptop, y_p) + 400
        ntap_p = ntap.moved(pitch, y_nt)
        band.append(Placed(f"ntap_{b}", ntap_p, {"B": vdd_net}, xy=(pitch, y_nt),
                           params={"kind": "ntap", "length": width - 2 * pitch}))
        y = ntap_p.bbox[3] + 800
        bands.append((band, track_y, prow))
    mrow, _, mtop = place_row(plan.mim, y)
    bands[-1][0].extend(mrow)
    placed = [p for band, _, _ in bands for p in band]

    cell = Drawing()
    for p in placed:
        cell.extend(p.drawing)
    # One nwell over each band's pmos row and ntap strip.
    for band, _, prow in bands:
        wells = [rc for p in band for rc in p.drawing.rects if rc[0] == "nwell"]
        if wells:
            cell.add("nwell", min(w[1] for w in wells), min(w[2] for w in wells),
                     max(w[3] for w in wells), max(w[4] for w in wells))

    # Route: a vertical m2 track for each strap, unique within its band.
    m2w, m2s = kit.track["m2"]
    stubs = []     # (net, x, y_strap, strap_layer, placed name, band)
    for b, (band, track_y, _) in enumerate(bands):
        used_x = set()
        wants = []
        for p in band:
            for term, net in p.nets.items():
                s = p.drawing.straps[term]
                need = r["via.1a"] // 2 + r["via.5a"] if s.layer == "m1" else m2w // 2
                cands = [on("r23", "x", k)
                         for k in range(max(0, s.x0 // pitch - 1), s.x1 // pitch + 2)]
                cands = [x for x in cands if x - need >= s.x0 and x + need <= s.x1]
                cx = (s.x0 + s.x1) // 2
                wants.append((p, term, net, s, sorted(cands, key=lambda v: abs(v - cx))))
        # Straps with the fewest tracks choose first.
        for p, term, net, s, cands in sorted(wants, key=lambda w: len(w[4])):
            free = [x for x in cands if x not in used_x]
            if not free:
                raise LayoutError(f"{cellname}: net {net} has no free m2 track at {p.name}.{term}")
            x = free[0]
            used_x.add(x)
            stubs.append((net, x, (s.y0 + s.y1) // 2, s.layer, p.name, b))

    per_net = {}
    for net, x, y_, layer, pname, b in stubs:
        per_net.setdefault(net, {}).setdefault(b, []).append((x, y_, layer, pname))
    for net in ports:
        if net not in per_net:
            raise LayoutError(f"{cellname}: port {net} reaches no device")
    # Nets in more than one band: a vertical m4 line through their bands' tracks.
    m4w, m4s = kit.track["m4"]
    m4p = m4w + m4s
    m4_x = {}
    used4 = set()
    mim_x = [(p.drawing.bbox[0], p.drawing.bbox[2]) for p in placed
             if p.params and p.params.get("kind") == "mim"]
    for net in sorted(per_net, key=lambda n: -len(per_net[n])):
        if len(per_net[net]) < 2:
            continue
        xs = [x for pins in per_net[net].values() for x, *_ in pins]
        cx = sum(xs) // len(xs)
        cands = sorted((on("r34", "x", k) for k in range(1, width // m4p - 1)),
                       key=lambda v: abs(v - cx))
        # An m4 riser keeps clear of every MIM (its top plate is m4).
        free = [x for x in cands if x not in used4
                and not any(a - m4p <= x <= b + m4p for a, b in mim_x)]
        if not free:
            raise LayoutError(f"{cellname}: net {net} has no free m4 track")
        m4_x[net] = free[0]
        used4.add(free[0])
    labels = []
    for net, by_band in per_net.items():
        ys = []
        for b, pins in by_band.items():
            track_y = bands[b][1]
            if net not in track_y:
                raise LayoutError(f"{cellname}: net {net} has no track in the channel of band {b}")
            ty = track_y[net]
            ys.append(ty)
            for x, y_, layer, pname in pins:
                ext = r["via2.1a"] // 2 + r["via2.4a"]
                lo_, hi_ = min(y_, ty), max(y_, ty)
                cell.add("m2", x - m2w // 2, lo_ - ext, x + m2w - m2w // 2, hi_ + ext)
                if layer == "m1":
                    add_via(kit, cell, "via1", x, y_)
                add_via(kit, cell, "via2", x, ty)
            xs = [x for x, *_ in pins]
            if net in m4_x:
                xs.append(m4_x[net])
                add_via(kit, cell, "via3", m4_x[net], ty)
            e = m3w // 2 + 100
            x0, x1 = min(xs) - e, max(xs) + e
            if (x1 - x0) * m3w < r["m3.6"]:
                x1 = x0 + -(-r["m3.6"] // m3w) + 10
            cell.add("m3", x0, ty - m3w // 2, x1, ty + m3w - m3w // 2)
            if net in ports and not any(l_[0] == net for l_ in labels):
                px = min(x for x, *_ in pins)
                cell.add("m3_pin", px - m3w // 2, ty - m3w // 2, px + m3w - m3w // 2,
                         ty + m3w - m3w // 2)
                labels.append((net, "m3", px, ty))
        if net in m4_x:
            x = m4_x[net]
            cell.add("m4", x - m4w // 2, min(ys) - m4w // 2 - 40, x + m4w - m4w // 2,
                     max(ys) + m4w // 2 + 40)
    top_y = mtop if mrow else max(p.drawing.bbox[3] for p in placed)
    order_count = sum(len(t) for _, t, _ in bands)

    height = snap_up(max(top_y, max(p.drawing.bbox[3] for p in placed)) + 400, kit.row_pitch_nm)
    cell.bbox = (0, 0, width, height)
    info = {"width_um": width / 1000, "height_um": height / 1000,
            "devices": len(devices), "tracks": order_count, "stubs": len(stubs),
            "bands": nb, "m4_lines": len(m4_x)}
    design = _to_laygo2(kit, cellname, placed, cell, labels)
    return design, cell, labels, info


def _template_of(kind: str) -> str:
    return {"nmos": "nmos_row", "pmos": "pmos_row", "mim": "mim", "ptap": "ptap_strip",
            "ntap": "ntap_strip", "ptap_ring": "guard_ring", "ntap_ring": "guard_ring"}[kind]


def _to_laygo2(kit, cellname, placed, cell, labels):
    """The cell as a laygo2 Design: a template instance per placed item (by its netlist name),
    routes as Rects, port labels as Texts."""
    import laygo2.object as lo
    from ..primitives import templates
    tmpls = templates(kit)
    dsn = lo.Design(name=cellname, libname="betweenkitsgmc")
    placed_rects = set()
    for p in placed:
        params = dict(p.params)
        kind = params.pop("kind")
        if kind in ("nmos", "pmos"):
            params = {"w": params["w"], "l": params["l"], "nf": params["nf"]}
        elif kind.endswith("_ring"):
            params = {"kind": kind[:-5], "w": params["w"], "h": params["h"]}
        tmpl, _ = tmpls[_template_of(kind)]
        inst = tmpl.generate(name=p.name.replace(".", "_"), params=params)
        inst.xy = np.array(p.xy)
        dsn.append(inst)
        placed_rects.update(p.drawing.rects)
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
