"""Resonator H1 block."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kits.grids import make_grids
from ..netlist import Netlist
from ..primitives.geom import Drawing, LayoutError, Strap, as_template, snap_up
from ..primitives.taps import draw_tap_ring, ring_margins
from . import route
from .common import draw

# floorplan: the cores side by side over the channel, each over its node's R and C
CORES = ("XCORE1", "XCORE2")
PASSIVES = (("XR1", "XC1"), ("XC2", "XR2"))
# area budget of the architecture, um2: the rest holds C, R, the rings and the routing
BUDGET_UM2 = {"XCORE1": 16000, "XCORE2": 16000, "rest": 18000}

GAP_PITCHES = 4          # placement pitches between cells, and inside the block ring
INSET_PITCHES = 4


@dataclass
class Pin:
    """Where a vertical route from a channel's track ends: at a cell's port or a ring's bar."""
    net: str
    k: int                 # m2 column, x = k px + px / 2 (m4 columns are the even ones)
    layer: str             # m2 or m4
    owner: str             # the instance, or "ring" for the block ring
    y: int                 # nm within the owner, the end away from the channel
    via: str = ""          # via at that end onto the port's metal


@dataclass
class Channel:
    name: str
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)     # net -> track number
    spans: dict = field(default_factory=dict)      # net -> (k0, k1)
    pad_below: int = 0                              # rows, even
    pad_above: int = 0
    n: int = 0                                      # bottom row, even

    def rows(self) -> int:
        return self.pad_below + 2 * max(1, len(set(self.tracks.values()))) + self.pad_above

    def line(self, net: str) -> int:
        """The net's track on the r23 and r34 grids (y = 2 line py + py)."""
        return (self.n + self.pad_below) // 2 + self.tracks[net]


class _Box:
    def __init__(self, drawing):
        self.drawing = drawing


def _cells(net):
    """Instance -> (cell name, pin -> net) of H1's top cell; each must be a cell of the floorplan."""
    top = net.top_cell
    placed = set(CORES) | {name for pair in PASSIVES for name in pair}
    out = {}
    for inst in top.instances.values():
        if inst.kind != "cell":
            raise LayoutError(f"{net.top}: {inst.name} is a {inst.kind}; the block places cells only")
        if inst.name not in placed:
            raise LayoutError(f"{net.top}: the floorplan has no place for {inst.name} ({inst.model})")
        out[inst.name] = (inst.model, dict(inst.pins))
    missing = sorted(placed - set(out))
    if missing:
        raise LayoutError(f"{net.top}: the floorplan places {', '.join(missing)}, not in the netlist")
    return out


def _sub_layouts(kit, net, cells) -> dict:
    """Each sub-cell drawn once by its own generator: name -> (drawing, labels, info)."""
    out = {}
    for model, _ in cells.values():
        if model not in out:
            _, drawing, labels, info = draw(kit, Netlist(net.kit, model, net.cells))
            out[model] = (drawing, labels, info)
    return out


def _template(kit, model, drawing, labels):
    """The sub-cell as a laygo2 template: its shapes, and a pin at each port label."""
    d = Drawing(rects=list(drawing.rects), bbox=drawing.bbox)
    half = kit.track["m2"][0] // 2
    d.straps = {port: Strap(port, metal, x - half, y - half, x + half, y + half)
                for port, metal, x, y in labels}
    return as_template(f"{kit.name}_{model}", lambda params: d)


def _free(used: set, want: int, allowed, step: int = 1) -> int:
    """The allowed column nearest to want that no other route of the same layer takes."""
    cands = sorted((k for k in allowed if k % step == 0 and k not in used), key=lambda k: abs(k - want))
    if not cands:
        raise LayoutError("resonator_h1: no free column for a route")
    return cands[0]


def _pack(kit, channel: Channel, extra: dict) -> None:
    """Left-edge packing of the channel's nets onto tracks; extra adds columns (alleys)."""
    cols = {}
    for p in channel.pins:
        cols.setdefault(p.net, []).append(p.k)
    for net, ks in extra.items():
        cols.setdefault(net, []).extend(ks)
    gap = sum(kit.track["m3"]) / kit.place_pitch_nm
    ends = []
    for net in sorted(cols, key=lambda n: (min(cols[n]), max(cols[n]), n)):
        k0, k1 = min(cols[net]), max(cols[net])
        if k1 == k0:
            k1 = k0 + 1
        channel.spans[net] = (k0, k1)
        for t, end in enumerate(ends):
            if k0 - end > gap:
                ends[t] = k1
                channel.tracks[net] = t
                break
        else:
            ends.append(k1)
            channel.tracks[net] = len(ends) - 1


def layout(kit, net):
    import laygo2.object as lo
    from ..export import drawing_of

    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    cells = _cells(net)
    subs = _sub_layouts(kit, net, cells)
    size = {name: subs[model][0].bbox[2:] for name, (model, _) in cells.items()}
    mx, my = ring_margins(kit)
    inset = INSET_PITCHES * px
    gap = GAP_PITCHES * px

    def even(v: int, pitch: int) -> int:
        return snap_up(v, 2 * pitch)

    # x: the passive row left to right, each core centred over its node's pair
    x = {}
    left = even(mx + inset, px)
    cursor = left
    for pair in PASSIVES:
        for name in pair:
            x[name] = even(cursor, px)
            cursor = x[name] + size[name][0] + gap
    for core, pair in zip(CORES, PASSIVES):
        lo_x, hi_x = x[pair[0]], x[pair[1]] + size[pair[1]][0]
        x[core] = even(max(left, (lo_x + hi_x - size[core][0]) // 2), px)
    if x[CORES[1]] < x[CORES[0]] + size[CORES[0]][0] + gap:
        x[CORES[1]] = even(x[CORES[0]] + size[CORES[0]][0] + gap, px)
    inner_right = max(x[n] + size[n][0] for n in x) + inset
    width = snap_up(inner_right + mx, 2 * px)
    passives = [name for pair in PASSIVES for name in pair]
    gaps = []
    for a, b in zip(passives, passives[1:]):
        gaps.append((x[a] + size[a][0], x[b]))

    # pins of each channel: A under the cores, B under the passive row
    m2w = kit.track["m2"][0]
    chan = {"A": Channel("A"), "B": Channel("B")}
    used = {("A", "m2"): set(), ("A", "m4"): set(), ("B", "m2"): set(), ("B", "m4"): set()}

    def add(ch, pin):
        chan[ch].pins.append(pin)
        used[(ch, pin.layer)].add(pin.k)

    for name, (model, pins) in cells.items():
        drawing, labels, _ = subs[model]
        h = drawing.bbox[3]
        k0 = x[name] // px
        for port, metal, lx, ly in labels:
            h1_net = pins[port]
            if name in CORES:
                if metal != "m4" or ly > h // 2:
                    raise LayoutError(f"{net.top}: {name}.{port} does not leave at the bottom edge on m4")
                add("A", Pin(h1_net, k0 + (lx - px // 2) // px, "m4", name, ly))
            elif metal == "m3":
                # a capacitor's bus: an m4 from the channel, via3 onto the bus
                side = "B" if ly < h // 2 else "A"
                bus = _bar_at(drawing, "m3", lx, ly)
                span = range(k0 + (bus.x0 + m2w) // px, k0 + (bus.x1 - m2w) // px)
                k = _free(used[(side, "m4")], k0 + (lx - px // 2) // px, span, 2)
                add(side, Pin(h1_net, k, "m4", name, ly, "via3"))
            elif metal == "m2":
                # a resistor's end: its m2 runs on into the channel
                side = "B" if ly < h // 2 else "A"
                add(side, Pin(h1_net, k0 + (lx - px // 2) // px, "m2", name, ly))
            elif metal == "m1":
                # a ring's bar: an m2 up from channel B with via1 onto the bar
                bar = _bar_at(drawing, "m1", lx, ly)
                span = range(k0 + (bar.x0 + m2w) // px, k0 + (bar.x1 - m2w) // px)
                taken = used[("B", "m2")] | {k + d for k in used[("B", "m2")] for d in (-1, 1)}
                k = _free(taken, k0 + (bar.x0 + bar.x1) // 2 // px, span)
                add("B", Pin(h1_net, k, "m2", name, (bar.y0 + bar.y1) // 2, "via1"))
            else:
                raise LayoutError(f"{net.top}: {name}.{port} is labelled on {metal}, which no route takes")

    # the block ring's bottom bar joins vss in channel B
    ring_d = draw_tap_ring(kit, "ptap", width - 2 * mx, 1000 * py)
    bar = ring_d.straps["B"]
    b_vss = [p.k for p in chan["B"].pins if p.net == kit.ground]
    taken = used[("B", "m2")] | {k + d for k in used[("B", "m2")] for d in (-1, 1)}
    want = sum(b_vss) // len(b_vss) if b_vss else width // 2 // px
    k = _free(taken, want, range((bar.x0 + m2w) // px, (bar.x1 - m2w) // px))
    add("B", Pin(kit.ground, k, "m2", "ring", (bar.y0 + bar.y1) // 2, "via1"))

    # an alley in a gap of the passive row for each net in both channels
    alleys = {}
    both = sorted({p.net for p in chan["A"].pins} & {p.net for p in chan["B"].pins})
    m4_all = used[("A", "m4")] | used[("B", "m4")]
    for n in both:
        ks = [p.k for p in chan["B"].pins if p.net == n]
        want = sum(ks) // len(ks)
        cols = [k for a, b in gaps for k in range(a // px + 1, b // px - 1)]
        k = _free(m4_all, want, cols, 2)
        alleys[n] = k
        m4_all.add(k)
    for ch in chan.values():
        _pack(kit, ch, {n: [k] for n, k in alleys.items()})
    missing = [p for p in net.top_cell.ports if p not in chan["A"].tracks]
    if missing:
        raise LayoutError(f"{net.top}: port {', '.join(missing)} reaches no cell")

    # y: ring, channel B, the passive row, channel A, the cores
    ch_a, ch_b = chan["A"], chan["B"]
    ch_b.pad_above = route._pad(kit, [_Box(subs[cells[n][0]][0]) for n in passives], below=False)
    ch_a.pad_below = route._pad(kit, [_Box(subs[cells[n][0]][0]) for n in passives], below=True)
    ch_a.pad_above = route._pad(kit, [_Box(subs[cells[n][0]][0]) for n in CORES], below=False)
    y = {}
    ch_b.n = snap_up(my + inset, 2 * py) // py
    row_p = snap_up((ch_b.n + ch_b.rows()) * py, 2 * py)
    for name in passives:
        y[name] = row_p
    ch_a.n = snap_up(row_p + max(size[n][1] for n in passives), 2 * py) // py
    row_c = snap_up((ch_a.n + ch_a.rows()) * py, 2 * py)
    for name in CORES:
        y[name] = row_c
    height = snap_up(row_c + max(size[n][1] for n in CORES) + inset + my, 2 * py)
    ring_d = draw_tap_ring(kit, "ptap", width - 2 * mx, height - 2 * my)

    # place the ring and the cells on the placement grid
    grids = make_grids(kit)
    place, r12, r23, r34 = grids["placement"], grids["r12"], grids["r23"], grids["r34"]
    from ..primitives import templates
    ring_t, _ = templates(kit)["guard_ring"]
    dsn = lo.Design(name=net.top, libname="betweenkitsgmc")
    dsn.place(ring_t.generate(name="block_ring", params={"kind": "ptap", "w": width - 2 * mx,
                                                         "h": height - 2 * my}), place, [0, 0])
    made = {}
    for name, (model, _) in cells.items():
        if model not in made:
            made[model] = _template(kit, model, *subs[model][:2])
        dsn.place(made[model].generate(name=name, params={}), place, [x[name] // px, y[name] // py])

    # the verticals from each pin to its track, the tracks, the alleys
    for ch in chan.values():
        for p in ch.pins:
            y_pin = p.y + (0 if p.owner == "ring" else y[p.owner])
            t = ch.line(p.net)
            if p.layer == "m2":
                dsn.route(grid=r12, mn=[[p.k, y_pin // py], [p.k, 2 * t + 1]])
                if p.via == "via1":
                    dsn.via(grid=r12, mn=[p.k, y_pin // py])
                dsn.via(grid=r23, mn=[p.k, t])
            else:
                if p.k % 2 or (y_pin - py) % (2 * py):
                    raise LayoutError(f"{net.top}: the m4 route of {p.net} at column {p.k} is off the grid")
                dsn.route(grid=r34, mn=[[p.k // 2, (y_pin - py) // (2 * py)], [p.k // 2, t]])
                if p.via == "via3":
                    dsn.via(grid=r34, mn=[p.k // 2, (y_pin - py) // (2 * py)])
                dsn.via(grid=r34, mn=[p.k // 2, t])
        for n, (k0, k1) in ch.spans.items():
            dsn.route(grid=r23, mn=[[k0, ch.line(n)], [k1, ch.line(n)]])
    for n, k in alleys.items():
        lines = sorted((ch_b.line(n), ch_a.line(n)))
        dsn.route(grid=r34, mn=[[k // 2, lines[0]], [k // 2, lines[1]]])
        for t in lines:
            dsn.via(grid=r34, mn=[k // 2, t])

    # label the ports on their tracks in channel A
    labels = []
    for port in net.top_cell.ports:
        k0, _ = ch_a.spans[port]
        lx, ly = k0 * px + px // 2, (2 * ch_a.line(port) + 1) * py
        dsn.append(lo.Text(xy=[lx, ly], layer=["m3", "label"], text=port, name=f"label_{port}"))
        labels.append((port, "m3", lx, ly))

    drawing = drawing_of(dsn, (0, 0, width, height))
    return dsn, drawing, labels, _info(kit, net, cells, subs, size, width, height, chan, alleys)


def _bar_at(drawing, metal: str, x: int, y: int) -> Strap:
    """The longest horizontal bar of metal under the label at (x, y): a bus or a ring's side."""
    bars = [r for r in drawing.rects if r[0] == metal and r[1] <= x <= r[3] and r[2] <= y <= r[4]
            and r[3] - r[1] > r[4] - r[2]]
    if not bars:
        raise LayoutError(f"no horizontal {metal} bar under the label at ({x}, {y})")
    r = max(bars, key=lambda r: r[3] - r[1])
    return Strap("", metal, *r[1:])


def _info(kit, net, cells, subs, size, width, height, chan, alleys) -> dict:
    um2 = lambda w, h: w * h / 1e6
    parts = {}
    for name, (model, _) in cells.items():
        parts[name] = um2(*size[name])
    total = um2(width, height)
    mx, my = ring_margins(kit)
    ring = total - um2(width - 2 * mx, height - 2 * my)
    py = kit.row_pitch_nm
    channels = sum(um2(width - 2 * mx, ch.rows() * py) for ch in chan.values())
    shares = {"cores": parts["XCORE1"] + parts["XCORE2"],
              "capacitors": sum(parts[n] for n in parts if cells[n][0].startswith("cap")),
              "resistors": sum(parts[n] for n in parts if cells[n][0].startswith("res")),
              "routing channels": channels, "block ring": ring}
    rest = total - parts["XCORE1"] - parts["XCORE2"]
    budget = [f"{name} ({cells[name][0]}) {parts[name]:.0f} um2 of {BUDGET_UM2[name]} um2"
              for name in ("XCORE1", "XCORE2")]
    budget.append(f"the rest (C, R, rings, routing and slack) {rest:.0f} um2 of {BUDGET_UM2['rest']} um2")
    budget.append(f"the block {total:.0f} um2 of {sum(BUDGET_UM2.values())} um2")
    notes = ["budget: " + "; ".join(budget)]
    notes += [f"{name}: {cells[name][0]}, {size[name][0] / 1000:.2f} x {size[name][1] / 1000:.2f} um, "
              f"{parts[name]:.0f} um2" for name in cells]
    notes.append("placed: each cell as a laygo2 template and the block ring by Design.place on the "
                 "placement grid; routed: two channels of m3 tracks, m4 from the cores and "
                 f"capacitors, m2 from the resistors and rings, and an m4 alley for {', '.join(alleys)}")
    devices = sum(subs[m][2]["devices"] for m, _ in cells.values())
    return {"width_um": width / 1000, "height_um": height / 1000, "devices": devices,
            "shares": shares, "notes": notes, "parts_um2": parts,
            "channel_tracks": {n: len(set(ch.tracks.values())) for n, ch in chan.items()}}
