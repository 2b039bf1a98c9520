"""Routing step."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.geom import LayoutError
from .place import Item, Placement


@dataclass
class Stub:
    """A vertical m2 route from one strap to its net's track in the band's channel."""
    net: str
    item: Item
    terminal: str
    k: int                 # m2 track index, x = k px + px / 2
    band: int

    def strap_line(self) -> int:
        """Row line of the strap's centre (y = line x row pitch)."""
        s = self.item.drawing.straps[self.terminal]
        return self.item.n + (s.y0 + s.y1) // 2 // self.item.py


@dataclass
class Routing:
    stubs: list = field(default_factory=list)
    risers: dict = field(default_factory=dict)     # net -> m2 track index of its m4 line
    tracks: dict = field(default_factory=dict)     # (band, net) -> track number in the channel
    spans: dict = field(default_factory=dict)      # (band, net) -> (k0, k1)
    channel_rows: dict = field(default_factory=dict)
    pad_below: dict = field(default_factory=dict)  # rows left clear under a channel's tracks
    escapes: set = field(default_factory=set)      # ports whose m4 line reaches the bottom edge


def _m2_x(kit, k: int) -> int:
    return k * kit.place_pitch_nm + kit.place_pitch_nm // 2


def _blocked(kit, item: Item, rects=None) -> set:
    """m2 tracks that a foreign vertical m2 may not take over this item's m2 shapes."""
    px = kit.place_pitch_nm
    m2w, m2s = kit.track["m2"]
    out = set()
    x_off = item.m * px
    for role, x0, y0, x1, y1 in (item.drawing.rects if rects is None else rects):
        if role != "m2":
            continue
        lo_k = (x_off + x0 - m2w // 2 - m2s - px // 2) // px
        hi_k = (x_off + x1 + m2w // 2 + m2s - px // 2) // px + 1
        for k in range(max(0, lo_k), hi_k + 1):
            x = _m2_x(kit, k)
            if x + m2w // 2 + m2s > x_off + x0 and x - m2w // 2 - m2s < x_off + x1:
                out.add(k)
    return out


def _depths(band) -> dict:
    """Each item's distance order from the channel, and whether the channel lies above it."""
    out = {}
    for side, rows in (("n", band.rows_n), ("p", band.rows_p)):
        up = (side == "n") != band.flipped          # the channel lies above this side
        for r, row in enumerate(rows):
            for it in row.items:
                out[id(it)] = (r, up)
                for d in it.inside:
                    frac = (it.rows - d.rel[1] - d.rows) if up else d.rel[1]
                    out[id(d)] = (r + frac / 1e4, up)
    for strip, up in ((band.strip_below, True), (band.strip_above, False)):
        if strip is not None:
            out[id(strip)] = (1e6, up)
    return out


def assign_stubs(kit, placement: Placement, ports: list) -> Routing:
    """An m2 track for every strap, unique within its band; straps with fewest choices first.
    A stub may not cross the m2 of an item nearer the channel, nor its own further m2."""
    r = kit.rules
    px = kit.place_pitch_nm
    m2w = kit.track["m2"][0]
    routing = Routing()
    for band in placement.bands:
        items = [it for it in band.items() if it.nets]
        # a strip shared by two bands is routed in the band below it
        items = [it for it in items if not (it.kind == "tap" and it is band.strip_below
                                            and band.index > 0)]
        depth = _depths(band)
        blocks = {id(it): _blocked(kit, it) for it in band.items()}
        wants = []
        for it in items:
            d_it, up = depth[id(it)]
            nearer = set()
            for other in band.items():
                if other is not it and depth[id(other)][0] < d_it:
                    nearer |= blocks[id(other)]
            for term, net in it.nets.items():
                s = it.drawing.straps[term]
                own = [rc for rc in it.drawing.rects if rc[0] == "m2"
                       and (rc[2] >= s.y1 if up else rc[4] <= s.y0)]
                barred = nearer | _blocked(kit, it, own)
                need = r["via.1a"] // 2 + r["via.5a"] if s.layer == "m1" else m2w // 2
                x0, x1 = it.m * px + s.x0 + need, it.m * px + s.x1 - need
                cands = [k for k in range(max(0, x0 // px - 1), x1 // px + 2)
                         if x0 <= _m2_x(kit, k) <= x1 and k not in barred]
                cx = (x0 + x1) // 2
                wants.append((it, term, net, sorted(cands, key=lambda k: abs(_m2_x(kit, k) - cx))))
        used = set()
        for it, term, net, cands in sorted(wants, key=lambda w: len(w[3])):
            free = [k for k in cands if k not in used]
            if not free:
                raise LayoutError(f"{placement.cellname}: net {net} has no free m2 track at "
                                  f"{it.name}.{term}")
            used.add(free[0])
            routing.stubs.append(Stub(net, it, term, free[0], band.index))
    nets = {s.net for s in routing.stubs}
    for net in ports:
        if net not in nets:
            raise LayoutError(f"{placement.cellname}: port {net} reaches no device")
    return routing


def assign_risers(kit, placement: Placement, routing: Routing, ports=(), escape: bool = False) -> None:
    """An m4 line for each net with stubs in more than one band, and with escape for every port
    from the cell's bottom edge up, each clear of every MIM in the bands that it crosses."""
    px = kit.place_pitch_nm
    m4w, m4s = kit.track["m4"]
    by_net = {}
    for s in routing.stubs:
        by_net.setdefault(s.net, set()).add(s.band)
    # keep off the whole outline of anything with m4 or a MIM plate in a band that the line
    # crosses: an m4 over a plate couples to it, and Magic's extraction counts it as m4 over m3
    mims = []
    for band in placement.bands:
        for it in band.items():
            if any(role in ("m4", "capm") for role, *_ in it.drawing.rects):
                mims.append((band.index, it.m * px, it.m * px + it.drawing.bbox[2]))
    taken = set()
    for net in sorted(by_net, key=lambda n: (-len(by_net[n]), n)):
        escaped = escape and net in ports
        if len(by_net[net]) < 2 and not escaped:
            continue
        low, high = (0 if escaped else min(by_net[net])), max(by_net[net])
        ks = [s.k for s in routing.stubs if s.net == net]
        centre = sum(ks) / len(ks)
        cands = sorted(range(0, placement.width, 2), key=lambda k: abs(k - centre))
        free = [k for k in cands if k not in taken and not any(
            low <= b <= high and a - m4w // 2 - m4s < _m2_x(kit, k) < c + m4w // 2 + m4s
            for b, a, c in mims)]
        if not free:
            raise LayoutError(f"{placement.cellname}: net {net} has no free m4 track")
        routing.risers[net] = free[0]
        if escaped:
            routing.escapes.add(net)
        taken.add(free[0])


def assign_tracks(kit, placement: Placement, routing: Routing, limit: int = 0) -> None:
    """Left-edge packing of each band's nets onto channel tracks: nets whose spans don't meet
    share a track."""
    m3w, m3s = kit.track["m3"]
    px = kit.place_pitch_nm
    # spans in m2 track indices; one track of m3 at least, for the rule on m3 area
    for band in placement.bands:
        spans = {}
        for s in routing.stubs:
            if s.band == band.index:
                spans.setdefault(s.net, []).append(s.k)
        for net, ks in spans.items():
            if net in routing.risers:
                ks.append(routing.risers[net])
            k0, k1 = min(ks), max(ks)
            if k1 == k0:
                k1 = k0 + 1 if k0 + 1 < placement.width else k0
                k0 = k1 - 1
            routing.spans[(band.index, net)] = (k0, k1)
        # a gap of one m3 end extension and space either side keeps two spans apart
        gap = (m3w + m3s) / px
        ends = []          # right end of each track
        for net in sorted(spans, key=lambda n: (routing.spans[(band.index, n)], n)):
            k0, k1 = routing.spans[(band.index, net)]
            for t, end in enumerate(ends):
                if k0 - end > gap:
                    ends[t] = k1
                    routing.tracks[(band.index, net)] = t
                    break
            else:
                if limit and len(ends) >= limit:
                    raise LayoutError(f"{placement.cellname}: net {net} has no track in the "
                                      f"channel of band {band.index} ({limit} tracks)")
                ends.append(k1)
                routing.tracks[(band.index, net)] = len(ends) - 1
        # keep the tracks clear of m3 (m3.2) and MIMs (capm.11) in the rows beside the channel
        inner = band.rows_p if band.flipped else band.rows_n
        outer = band.rows_n if band.flipped else band.rows_p
        pad_below = _pad(kit, inner[0].items if inner else [], below=True)
        pad_above = _pad(kit, outer[0].items if outer else [], below=False)
        routing.pad_below[band.index] = pad_below
        routing.channel_rows[band.index] = pad_below + 2 * max(1, len(ends)) + pad_above


def _pad(kit, items: list, below: bool) -> int:
    """Rows (even) between the channel's first track and a row whose m3 or capm comes near its
    edge on the channel's side."""
    r = kit.rules
    m3w = kit.track["m3"][0]
    need = 0
    for it in items:
        h = it.drawing.bbox[3]
        for role, x0, y0, x1, y1 in it.drawing.rects:
            space = {"m3": r["m3.2"], "capm": r["capm.11"]}.get(role)
            if space is None:
                continue
            # distance from the shape to the box edge that faces the channel
            edge = h - y1 if below else y0
            need = max(need, space - edge)
    if need <= 0:
        return 0
    # the first track's m3 starts half a row less half its width above the channel's edge
    first = kit.row_pitch_nm - m3w // 2
    rows = max(0, -(-(need - first) // kit.row_pitch_nm))
    return rows + rows % 2


def track_line(kit, band, routing: Routing, net: str) -> int:
    """Index of the net's track on the r23 grid (y = 2 t row pitch + row pitch)."""
    return (band.channel_n + routing.pad_below[band.index]) // 2 + routing.tracks[(band.index, net)]


def draw(kit, design, placement: Placement, routing: Routing, ports: list) -> list:
    """Every stub, track, riser and via through laygo2's route and via on the routing grids;
    return the port labels (net, metal, x, y)."""
    import laygo2.object as lo
    from ..kits.grids import make_grids
    grids = make_grids(kit)
    r12, r23, r34 = grids["r12"], grids["r23"], grids["r34"]
    bands = {b.index: b for b in placement.bands}
    for s in routing.stubs:
        t = track_line(kit, bands[s.band], routing, s.net)
        j = s.strap_line()
        design.route(grid=r12, mn=[[s.k, j], [s.k, 2 * t + 1]])
        if s.item.drawing.straps[s.terminal].layer == "m1":
            design.via(grid=r12, mn=[s.k, j])
        design.via(grid=r23, mn=[s.k, t])
    for (b, net), (k0, k1) in routing.spans.items():
        design.route(grid=r23, mn=[[k0, track_line(kit, bands[b], routing, net)],
                                   [k1, track_line(kit, bands[b], routing, net)]])
    for net, k in routing.risers.items():
        ts = sorted(track_line(kit, bands[b], routing, net)
                    for (b, n) in routing.spans if n == net)
        low = 0 if net in routing.escapes else ts[0]
        design.route(grid=r34, mn=[[k // 2, low], [k // 2, ts[-1]]])
        for t in ts:
            design.via(grid=r34, mn=[k // 2, t])
    labels = []
    py = kit.row_pitch_nm
    for net in ports:
        if net in routing.escapes:
            # on the m4 line, one row above the bottom edge
            x, y = _m2_x(kit, routing.risers[net]), py
            design.append(lo.Text(xy=[x, y], layer=["m4", "label"], text=net, name=f"label_{net}"))
            labels.append((net, "m4", x, y))
            continue
        stubs = sorted((s for s in routing.stubs if s.net == net), key=lambda s: (s.band, s.k))
        s = stubs[0]
        t = track_line(kit, bands[s.band], routing, net)
        x, y = _m2_x(kit, s.k), (2 * t + 1) * py
        design.append(lo.Text(xy=[x, y], layer=["m3", "label"], text=net, name=f"label_{net}"))
        labels.append((net, "m3", x, y))
    return labels
