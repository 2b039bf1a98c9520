"""Placement step."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..primitives.geom import Drawing, LayoutError
from ..primitives.mos import draw_finger_row
from ..primitives.taps import draw_tap_strip, draw_tap_ring, ring_margins
from ..primitives.mim import draw_mim

MOS = ("nmos", "pmos", "pmos_lvt")
MOS_TEMPLATES = {f"{k}_row" for k in MOS}
RPOLY_SEGMENT_MAX_UM = 32.0        # longest strip of a long resistor; it folds into more


@dataclass
class Item:
    """One template instance: a device (or a part of one), a ring or a tap strip."""
    name: str
    template: str          # key of primitives.templates()
    params: dict
    drawing: Drawing       # at the template's origin
    nets: dict             # strap terminal -> net
    kind: str              # device, ring, tap
    px: int                # placement grid pitches, nm
    py: int
    m: int = 0             # placement grid position
    n: int = 0
    inside: list = field(default_factory=list)   # a ring's devices
    rel: tuple = (0, 0)    # a ring device's place in its ring

    @property
    def cols(self) -> int:
        return self.drawing.bbox[2] // self.px

    @property
    def rows(self) -> int:
        return self.drawing.bbox[3] // self.py

    def placed(self) -> Drawing:
        return self.drawing.moved(self.m * self.px, self.n * self.py)


@dataclass
class Row:
    items: list
    side: str              # n or p
    n: int = 0             # bottom, in rows of the placement grid
    height: int = 0        # in rows


@dataclass
class Band:
    index: int
    rows_n: list           # rows from the channel outward
    rows_p: list
    flipped: bool          # pmos rows below the channel
    strip_below: Item = None
    strip_above: Item = None
    channel_n: int = 0     # channel bottom row (even) and its height, in rows
    channel_rows: int = 0

    def rows(self):
        return self.rows_n + self.rows_p

    def items(self):
        out = [it for row in self.rows() for it in row.items]
        out += [d for it in out for d in it.inside]
        return out + [s for s in (self.strip_below, self.strip_above) if s is not None]


@dataclass
class Placement:
    cellname: str
    bands: list
    width: int = 0         # in placement pitches
    height: int = 0        # in rows
    ntap: bool = True      # ntap strips over upright bands

    def items(self):
        seen, out = set(), []
        for b in self.bands:
            for it in b.items():
                if id(it) not in seen:
                    seen.add(id(it))
                    out.append(it)
        return out


def _nm(v_um: float) -> int:
    return int(round(v_um * 1000))


def device_items(kit, dev, parts: int = 1, segments: int | None = None) -> list:
    """The templates of one netlist device: a finger row split into `parts` parallel rows (LVS
    merges parallel devices), a MIM, or a poly resistor folded into series strips."""
    if dev.kind in MOS:
        w, l, nf = _nm(dev.w), _nm(dev.l), int(dev.nf)
        if parts < 1 or nf % parts or w % parts:
            raise LayoutError(f"{dev.name}: {nf} fingers of W = {w} nm do not split into "
                              f"{parts} equal parts")
        out = []
        for k in range(parts):
            params = {"w": w // parts, "l": l, "nf": nf // parts}
            d = draw_finger_row(kit, dev.kind, params["w"], l, params["nf"])
            name = dev.name if parts == 1 else f"{dev.name}#{k + 1}"
            out.append(Item(name, f"{dev.kind}_row", params, d,
                            {"S": dev.pins["s"], "D": dev.pins["d"], "G": dev.pins["g"]}, "device",
                            kit.place_pitch_nm, kit.row_pitch_nm))
        return out
    if parts != 1:
        raise LayoutError(f"{dev.name}: a {dev.kind} does not split into parts")
    if dev.kind == "mim":
        params = {"w": _nm(dev.w), "l": _nm(dev.l)}
        d = draw_mim(kit, params["w"], params["l"])
        return [Item(dev.name, "mim", params, d, {"top": dev.pins["top"], "bot": dev.pins["bot"]},
                     "device", kit.place_pitch_nm, kit.row_pitch_nm)]
    if dev.kind == "rpoly":
        from ..primitives.rpoly import draw_rpoly, segments_for
        if segments is None:
            segments = segments_for(_nm(dev.l), _nm(RPOLY_SEGMENT_MAX_UM))
            # one strip has both ends in one m2 column; two put them side by side
            if segments == 1 and _nm(dev.l) % 10 == 0 and _nm(dev.l) // 2 >= kit.rpoly_min_l_nm:
                segments = 2
        params = {"w": _nm(dev.w), "l": _nm(dev.l), "segments": segments}
        d = draw_rpoly(kit, params["w"], params["l"], segments)
        return [Item(dev.name, "rpoly", params, d, {"a": dev.pins["a"], "b": dev.pins["b"]},
                     "device", kit.place_pitch_nm, kit.row_pitch_nm)]
    raise LayoutError(f"device {dev.name}: kind '{dev.kind}' has no template in this generator")


def _ring(kit, kind: str, rows: list, name: str, gnd: str, vdd: str) -> Item:
    """A tap ring around rows of devices (bottom up), each row abutting left to right."""
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    mx, my = ring_margins(kit)
    w = max(sum(it.drawing.bbox[2] for it in row) for row in rows)
    h = sum(max(it.drawing.bbox[3] for it in row) for row in rows)
    d = draw_tap_ring(kit, kind, w, h)
    assert d.bbox[2] % px == 0 and d.bbox[3] % py == 0, "ring box off the grid"
    y = my
    for row in rows:
        x = mx
        for it in row:
            it.rel = (x // px, y // py)
            x += it.drawing.bbox[2]
        y += max(it.drawing.bbox[3] for it in row)
    inside = [it for row in rows for it in row]
    return Item(name, "guard_ring", {"kind": kind, "w": w, "h": h}, d,
                {"B": gnd if kind == "ptap" else vdd}, "ring", px, py, inside=inside)


def _stack_group(kit, rows: list) -> Item:
    """Rows of devices stacked bottom up in one column, with no ring: a box of their own. A
    number in a row is a gap of that many placement pitches; a row of one number, a gap of
    that many rows."""
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    y, width = 0, 0
    for row in rows:
        if all(isinstance(it, int) for it in row):
            y += sum(row) * py
            continue
        x = 0
        for it in row:
            if isinstance(it, int):
                x += it * px
                continue
            it.rel = (x // px, y // py)
            x += it.drawing.bbox[2]
        width = max(width, x)
        y += max(it.drawing.bbox[3] for it in row if not isinstance(it, int))
    d = Drawing()
    d.bbox = (0, 0, width, y)
    inside = [it for row in rows for it in row if not isinstance(it, int)]
    return Item("stack_" + inside[0].name, "", {}, d, {}, "stack", px, py, inside=inside)


def place_rows(kit, cellname: str, by_name: dict, plan, gnd: str, vdd: str,
               ntap: bool = True) -> Placement:
    """Each row's items left to right, abutting on the placement grid; x only. Without ntap
    every strip is ptap."""
    px = kit.place_pitch_nm
    items_of = {}
    for dev in by_name.values():
        for it in device_items(kit, dev, plan.split.get(dev.name, 1), plan.segments.get(dev.name)):
            items_of[it.name] = it
    used = set()

    def take(name):
        if name not in items_of:
            raise LayoutError(f"{cellname}: floorplan names {name}, not in the netlist")
        if name in used:
            raise LayoutError(f"{cellname}: floorplan places {name} twice")
        used.add(name)
        return items_of[name]

    def row_of(entries, side):
        items = []
        for e in entries:
            if isinstance(e, tuple) and e[0] == "stack":
                items.append(_stack_group(kit, [[nm if isinstance(nm, int) else take(nm)
                                                 for nm in row] for row in e[1]]))
                continue
            if isinstance(e, tuple):
                if e[0] != "ring":
                    raise LayoutError(f"{cellname}: a floorplan group is a ring or a stack, "
                                      f"not '{e[0]}'")
                ring_rows = e[1] if e[1] and all(isinstance(x, list) for x in e[1]) else [e[1]]
                ring_rows = [[take(nm) for nm in row] for row in ring_rows]
                inside = [it for row in ring_rows for it in row]
                kinds = {by_name[i.name.split("#")[0]].kind for i in inside}
                ring_kind = "ptap" if kinds == {"nmos"} else "ntap" if kinds <= {"pmos", "pmos_lvt"} \
                    else None
                if ring_kind is None:
                    raise LayoutError(f"{cellname}: a ring holds devices of one well, not "
                                      f"{', '.join(sorted(kinds))}")
                items.append(_ring(kit, ring_kind, ring_rows, f"ring_{inside[0].name}", gnd, vdd))
            else:
                items.append(take(e))
        members = [d for it in items for d in (it.inside if it.kind == "stack" else [it])]
        for it in members:
            kind = by_name[it.name.split("#")[0]].kind if it.kind == "device" else \
                ("nmos" if it.params["kind"] == "ptap" else "pmos")
            if side == "n" and kind in ("pmos", "pmos_lvt"):
                raise LayoutError(f"{cellname}: {it.name} is a pmos in an nmos row")
            if side == "p" and kind in ("nmos", "rpoly"):
                raise LayoutError(f"{cellname}: {it.name} ({kind}) can't sit in the n-well of a "
                                  "pmos row")
        return Row(items, side)

    def rows_of(entries, side):
        if entries and all(isinstance(e, list) for e in entries):
            return [row_of(e, side) for e in entries]
        return [row_of(entries, side)] if entries else []

    bands = []
    for b, (n_entries, p_entries) in enumerate(plan.band_list()):
        bands.append(Band(b, rows_of(n_entries, "n"), rows_of(p_entries, "p"), flipped=b % 2 == 1))
    missing = sorted(set(items_of) - used)
    if missing:
        raise LayoutError(f"{cellname}: floorplan does not place {', '.join(missing)}")

    width = 4
    for band in bands:
        for row in band.rows():
            m = 0
            last = None
            for it in row.items:
                # a poly resistor's box keeps only 200 nm round its poly: one column more keeps
                # a finger row's diffusion and poly far enough
                if last is not None and ({last.template, it.template} & {"rpoly"}) \
                        and ({last.template, it.template} & MOS_TEMPLATES):
                    m += 1
                it.m = m
                for d in it.inside:
                    d.m = m + d.rel[0]
                m += it.cols
                last = it
            width = max(width, m)
    # room for one m2 route a strap, with the two strips' own, in every band
    for band in bands:
        straps = sum(len(it.nets) for row in band.rows() for it in row.items)
        straps += sum(len(d.nets) for row in band.rows() for it in row.items for d in it.inside)
        width = max(width, straps + 4)
    placement = Placement(cellname, bands, width, ntap=ntap)
    _strips(kit, placement, gnd, vdd)
    return placement


def _strips(kit, placement: Placement, gnd: str, vdd: str) -> None:
    """A ptap strip under the first band and one strip above each band, shared with the next:
    ntap over an upright band, ptap over a flipped one, or ptap only where the placement takes
    no ntap."""
    width_nm = placement.width * kit.place_pitch_nm
    below = _strip(kit, "ptap", width_nm, "ptap_0", gnd, vdd)
    for band in placement.bands:
        band.strip_below = below
        kind = "ptap" if band.flipped or not placement.ntap else "ntap"
        band.strip_above = _strip(kit, kind, width_nm, f"{kind}_{band.index + 1}", gnd, vdd)
        below = band.strip_above


def stack(kit, placement: Placement, channel_rows: dict) -> None:
    """The rows' y: strips, rows and channels bottom up, odd bands flipped so that neighbours
    share a strip. channel_rows[b] is band b's channel height in rows (even)."""
    n = 0
    for band in placement.bands:
        if band.index == 0:
            band.strip_below.n = n
            n += band.strip_below.rows
        inner, outer = (band.rows_p, band.rows_n) if band.flipped else (band.rows_n, band.rows_p)
        # a row with a poly resistor keeps a row of space from a tap strip (480 nm poly to tap)
        if inner and _has_rpoly(inner[-1]):
            n += 1
        for row in reversed(inner):
            n = _stack_row(row, n)
        if n % 2:
            n += 1
        band.channel_n, band.channel_rows = n, channel_rows[band.index]
        n += band.channel_rows
        for row in outer:
            n = _stack_row(row, n)
        if outer and _has_rpoly(outer[-1]):
            n += 1
        band.strip_above.n = n
        n += band.strip_above.rows
    placement.height = n


def _has_rpoly(row: Row) -> bool:
    return any(it.template == "rpoly" for it in row.items) or \
        any(d.template == "rpoly" for it in row.items for d in it.inside)


def _stack_row(row: Row, n: int) -> int:
    row.n = n
    row.height = max(it.rows for it in row.items)
    for it in row.items:
        it.n = n
        for d in it.inside:
            d.n = n + d.rel[1]
    return n + row.height


def _strip(kit, kind, width_nm, name, gnd, vdd) -> Item:
    d = draw_tap_strip(kit, kind, width_nm)
    return Item(name, f"{kind}_strip", {"length": width_nm}, d,
                {"B": gnd if kind == "ptap" else vdd}, "tap", kit.place_pitch_nm, kit.row_pitch_nm)


def to_design(kit, cellname: str, placement: Placement):
    """The laygo2 Design with every template instance placed on the placement grid."""
    import laygo2.object as lo
    from ..kits.grids import make_grids
    from ..primitives import templates
    tmpls = templates(kit)
    grid = make_grids(kit)["placement"]
    dsn = lo.Design(name=cellname, libname="betweenkitsgmc")
    for it in placement.items():
        if it.kind == "stack":
            continue
        tmpl, _ = tmpls[it.template]
        inst = tmpl.generate(name=it.name.replace(".", "_").replace("#", "_"), params=it.params)
        dsn.place(inst, grid=grid, mn=[it.m, it.n])
    return dsn


def nwells(kit, placement: Placement) -> list:
    """One n-well rectangle a band's pmos side: from the channel to the outer strip, full width.
    A placement with no ntap has none."""
    py = kit.row_pitch_nm
    w = placement.width * kit.place_pitch_nm
    out = []
    if not placement.ntap:
        return out
    for band in placement.bands:
        if band.flipped:
            lo_ = band.strip_below.n
            hi = band.channel_n
        else:
            lo_ = band.channel_n + band.channel_rows
            hi = band.strip_above.n + band.strip_above.rows
        out.append((0, lo_ * py, w, hi * py))
    return out


def fillers(kit, placement: Placement) -> list:
    """Implant and threshold marker over each device to the full height of its row, so that a
    shorter device leaves no slit under the spacing rules: (layer, x0, y0, x1, y1) in nm."""
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    layers = {"nmos_row": ("nsdm",), "pmos_row": ("psdm",), "pmos_lvt_row": ("psdm", "lvtn")}
    out = []

    def fill(items, n0, rows):
        for it in items:
            for layer in layers.get(it.template, ()):
                out.append((layer, it.m * px, n0 * py, (it.m + it.cols) * px, (n0 + rows) * py))

    for band in placement.bands:
        for row in band.rows():
            fill(row.items, row.n, row.height)
            for group in row.items:
                # rows inside a ring or a stack, by their bottom line
                lines = {}
                for d in group.inside:
                    lines.setdefault(d.n, []).append(d)
                for n0, members in lines.items():
                    fill(members, n0, max(d.rows for d in members))
    return out


def shares(kit, placement: Placement) -> dict:
    """Area of the devices, the channels and the rings and taps, um2."""
    py = kit.row_pitch_nm
    area = lambda it: it.drawing.bbox[2] * it.drawing.bbox[3] / 1e6
    dev = sum(area(it) for it in placement.items() if it.kind == "device")
    rings = sum(area(it) - sum(area(d) for d in it.inside) for it in placement.items()
                if it.kind in ("ring", "tap"))
    # a stack's empty corners are row slack, not devices
    chan = sum(b.channel_rows * py * placement.width * kit.place_pitch_nm / 1e6
               for b in placement.bands)
    return {"devices": dev, "routing channels": chan, "rings and taps": rings}
