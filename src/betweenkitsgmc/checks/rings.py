"""Guard ring and dummy check."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..kits import KitError, get_kit
from ..netlist import PINS
from . import NAME as _NAME, InputError, outcome

ROOT = Path(__file__).resolve().parents[3]
MOS = ("nmos", "pmos", "pmos_lvt")
SIZE_TOLERANCE_NM = 2
# Resistor lengths are drawn on the 5 nm grid, so each declared resistor may differ by a step.
RPOLY_TOLERANCE_NM = 5
# An array unit with no neighbour of its own along an axis may have its dummy this far away.
LONE_GAP_NM = 2000
METALS = ("li", "m1", "m2", "m3", "m4")


def um(v: float) -> str:
    return f"{v / 1000:g}"


def where(box: kdb.Box) -> str:
    return f"({box.left / 1000:.2f}, {box.bottom / 1000:.2f}; {box.right / 1000:.2f}, " \
           f"{box.top / 1000:.2f}) um"


# ----------------------------------------------------------------------------- declarations


@dataclass
class Ring:
    name: str
    kind: str              # ptap or ntap
    net: str
    devices: list
    line: int


@dataclass
class DummySet:
    name: str
    devices: list
    count: int | None      # adjoining dummy units of a MIM or resistor array, or None
    line: int


def _read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise InputError(f"no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {path}: {e}") from None


def read_declarations(path: Path) -> tuple:
    """(rings, dummy sets) of a .rings file."""
    text = _read_text(path, "declaration file")
    # join continuation lines (+ first) to their declaration
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if words and words[0].startswith("+"):
            if not statements:
                raise InputError(f"{path}:{number}: a continuation with no declaration before it")
            statements[-1][1].extend(([words[0][1:]] if words[0][1:] else []) + words[1:])
        elif words:
            statements.append((number, words))

    rings, sets = [], []
    for number, words in statements:
        raw = " ".join(words)
        at = f"{path}:{number}"
        if words[0] == "ring":
            if len(words) < 4:
                raise InputError(f"{at}: a ring is 'ring NAME ptap|ntap NET DEVICE...', not "
                                 f"'{raw.strip()}'")
            name, kind, net, devices = words[1], words[2], words[3], words[4:]
            if kind not in ("ptap", "ntap"):
                raise InputError(f"{at}: ring {name} is a ptap or ntap ring, not '{kind}'")
            if not _NAME.match(net):
                raise InputError(f"{at}: ring {name}: '{net}' is not a net name")
            entry = Ring(name, kind, net, devices, number)
            same = [r for r in rings if r.name == name]
        elif words[0] == "dummies":
            rest = words[2:]
            count = None
            if rest and rest[0] == "count":
                if len(rest) < 2 or not rest[1].isdigit() or int(rest[1]) < 1:
                    raise InputError(f"{at}: 'count' takes a whole number of at least 1, not "
                                     f"'{' '.join(rest[1:2])}'")
                count, rest = int(rest[1]), rest[2:]
            if len(words) < 2 or not rest:
                raise InputError(f"{at}: dummies are 'dummies NAME [count N] DEVICE...', not "
                                 f"'{raw.strip()}'")
            entry = DummySet(words[1], rest, count, number)
            same = [s for s in sets if s.name == entry.name]
        else:
            raise InputError(f"{at}: a line starts with 'ring' or 'dummies', not '{words[0]}'")
        if not _NAME.match(entry.name):
            raise InputError(f"{at}: '{entry.name}' is not a name")
        if same:
            raise InputError(f"{at}: {words[0]} {entry.name} is declared twice")
        bad = [d for d in entry.devices if not _NAME.match(d)]
        if bad:
            raise InputError(f"{at}: '{bad[0]}' is not a device name")
        twice = sorted({d for d in entry.devices if entry.devices.count(d) > 1})
        if twice:
            raise InputError(f"{at}: {', '.join(twice)} named twice")
        (rings if isinstance(entry, Ring) else sets).append(entry)
    if not rings and not sets:
        raise InputError(f"{path} declares no ring and no dummies")
    return rings, sets


# ------------------------------------------------------------------------------- schematic


@dataclass
class Part:
    name: str              # flattened, XCORE1.XM1_GM1
    kind: str              # nmos, pmos, pmos_lvt, mim, rpoly
    pins: dict             # terminal -> flattened net
    w: int                 # nm: total W, plate side or body width
    l: int                 # nm
    nf: int = 1


def _length(value: str, unit: str, at: str) -> int:
    """A w or l of the bound netlist in nm."""
    try:
        if value.endswith("u"):
            return int(round(float(value[:-1]) * 1000))
        return int(round(float(value) * (1000 if unit == "um" else 1e9)))
    except ValueError:
        raise InputError(f"{at}: '{value}' is not a length") from None


def read_schematic(path: Path, cell: str, kit) -> tuple:
    """(ports, name -> Part) of the cell in the bound netlist, sub-cells flattened."""
    text = _read_text(path, "schematic")

    # gather the statements of each subckt
    kinds = {device: kind for kind, device in kit.devices.items()}
    cells, current = {}, None
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise InputError(f"{path}:{number}: a continuation with nothing before it")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    for number, words in statements:
        at = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise InputError(f"{at}: .subckt inside {current}")
            if len(words) < 2:
                raise InputError(f"{at}: .subckt without a name")
            current = words[1]
            cells[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise InputError(f"{at}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif head.startswith("x"):
            if current is None:
                raise InputError(f"{at}: {words[0]} outside a .subckt")
            cells[current][1].append((at, words))
        else:
            raise InputError(f"{at}: '{words[0]}' is not an X instance")
    if current is not None:
        raise InputError(f"{path}: .subckt {current} has no .ends")
    if cell not in cells:
        raise InputError(f"{path} has no .subckt {cell}")

    # flatten from the cell down
    parts = {}

    def flatten(name, prefix, netmap, stack):
        for at, words in cells[name][1]:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if not nodes:
                raise InputError(f"{at}: {words[0]} has no model")
            model = nodes.pop()
            inst = prefix + words[0]
            nets = [netmap.get(n, prefix + n) for n in nodes]
            if model in cells:
                ports = cells[model][0]
                if model in stack:
                    raise InputError(f"{at}: {model} instances itself")
                if len(nets) != len(ports):
                    raise InputError(f"{at}: {words[0]} gives {len(nets)} nets to {model}'s "
                                     f"{len(ports)} ports")
                flatten(model, inst + ".", dict(zip(ports, nets)), stack + [model])
            elif model in kinds:
                kind = kinds[model]
                pins = PINS[kind] + tuple(kit.tie_pins.get(kind, ()))
                if len(nets) != len(pins):
                    raise InputError(f"{at}: {words[0]} has {len(nets)} nets, a {model} "
                                     f"{len(pins)}")
                missing = [k for k in ("w", "l") if k not in params]
                if missing:
                    raise InputError(f"{at}: {words[0]} has no {' or '.join(missing)}")
                try:
                    nf = int(params.get("nf", "1"))
                except ValueError:
                    raise InputError(f"{at}: nf={params['nf']} is not a finger count") from None
                w, l = (_length(params[k], kit.length_unit, at) for k in ("w", "l"))
                if w <= 0 or l <= 0 or nf < 1:
                    raise InputError(f"{at}: {words[0]} has w={params['w']} l={params['l']} "
                                     f"nf={nf}")
                parts[inst] = Part(inst, kind, dict(zip(pins, nets)), w, l, nf)
            else:
                raise InputError(f"{at}: model {model} is neither a subckt of the file nor a "
                                 f"device of kit {kit.name}")

    ports = cells[cell][0]
    flatten(cell, "", {p: p for p in ports}, [cell])
    return ports, parts


# ---------------------------------------------------------------------------------- layout


@dataclass
class Unit:
    """One device of the layout: a MOS finger, a MIM plate or a poly resistor strip."""
    kind: str
    box: kdb.Box
    w: int                 # finger W, plate side in x, or body width
    l: int                 # finger L, plate side in y, or body length
    nets: tuple            # (gate, sd, sd), (top, bottom) or (head, head)
    along: int = 0         # 0: the finger's row or the strip's body runs in x, 1: in y
    row: int = -1          # a finger's diffusion strip

    @property
    def dummy(self) -> bool:
        return len(set(self.nets)) == 1

    @property
    def centre(self) -> kdb.Point:
        return self.box.center()

    def size(self) -> str:
        if self.kind == "mim":
            return f"mim {um(self.w)} x {um(self.l)}"
        return f"{self.kind} W {um(self.w)} L {um(self.l)}"


@dataclass
class Loop:
    """One opening of a tap piece: the hole of a closed ring."""
    kind: str
    piece: int             # index of the tap piece
    hole: kdb.Polygon
    box: kdb.Box           # of the piece
    net: int
    units: list = field(default_factory=list)


class Layout:
    """A flat GDS read into devices, tap loops and label-named nets."""

    def __init__(self, kit, path: Path, cell: str, needed: dict):
        self.layout = kdb.Layout()
        if not path.is_file():
            raise InputError(f"no GDS {path}")
        try:
            self.layout.read(str(path))
        except Exception as e:
            raise InputError(f"cannot read {path}: {str(e).splitlines()[0]}") from None
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise InputError(f"{path} has a database unit of {self.layout.dbu} um; the check "
                             "reads 0.001 um (1 nm)")
        tops = list(self.layout.top_cells())
        named = [c for c in tops if c.name == cell]
        if not tops:
            raise InputError(f"{path} holds no cell")
        if not named and len(tops) != 1:
            raise InputError(f"{path} has no top cell {cell} (it has "
                             f"{', '.join(c.name for c in tops)})")
        self.top = named[0] if named else tops[0]
        self.top.flatten(True)
        self.path = path

        # look up every layer, failing on the ones the declarations need
        self.index = {}
        missing = []
        for role, (layer, datatype) in kit.layers.items():
            found = self.layout.find_layer(layer, datatype)
            if found is None or self.top.shapes(found).is_empty():
                if role in needed:
                    missing.append(f"{role} {layer}/{datatype} ({needed[role]})")
                found = self.layout.layer(layer, datatype)
            self.index[role] = found
        if missing:
            raise InputError(f"{path} has no shapes on {', '.join(missing)}")

        self._connect(kit)
        self._label()
        self._devices()
        self._loops()

    def flat(self, role: str) -> kdb.Region:
        return kdb.Region(self.top.begin_shapes_rec(self.index[role])).merged()

    def _connect(self, kit):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        deep = {role: l2n.make_polygon_layer(self.index[role], role)
                for role in ("diff", "tap", "poly", "licon", "li", "mcon", "m1", "via1", "m2",
                             "via2", "m3", "via3", "m4", "capm", "polyres")}

        # derive source/drain, resistor heads and the two kinds of via3
        derived = {"sd": deep["diff"] - deep["poly"], "heads": deep["poly"] - deep["polyres"],
                   "via3_plate": deep["via3"] & deep["capm"],
                   "via3_m3": deep["via3"] - deep["capm"]}
        for name, region in derived.items():
            l2n.register(region, name)
        deep.update(derived)
        stack = [("sd", "licon"), ("tap", "licon"), ("heads", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"),
                 ("via2", "m3"), ("m3", "via3_m3"), ("via3_m3", "m4"), ("capm", "via3_plate"),
                 ("via3_plate", "m4")]
        for a, b in stack:
            l2n.connect(deep[a])
            l2n.connect(deep[b])
            l2n.connect(deep[a], deep[b])
        l2n.extract_netlist()
        self.l2n, self.deep = l2n, deep
        self._floating = 0

    def probe(self, role: str, x: int, y: int):
        """The net id at a point of a connected layer, or None where it has no shape."""
        net = self.l2n.probe_net(self.deep[role], kdb.Point(x, y))
        return None if net is None else net.cluster_id

    def net_at(self, role: str, x: int, y: int) -> int:
        """As probe, but a point off the layer gets a net of its own."""
        net = self.probe(role, x, y)
        return self.fresh() if net is None else net

    def fresh(self) -> int:
        self._floating -= 1
        return self._floating

    def _label(self):
        self.labels = {}
        self.loose = []
        for metal in METALS:
            role = f"{metal}_label"
            if role not in self.index:
                continue
            for shape in self.top.shapes(self.index[role]).each():
                if not shape.is_text():
                    continue
                text = shape.text
                spot = text.trans.disp
                net = self.probe(metal, spot.x, spot.y)
                if net is None:
                    self.loose.append(f"{text.string} ({metal})")
                else:
                    self.labels.setdefault(net, set()).add(text.string)
        self.names = set().union(*self.labels.values()) if self.labels else set()

    def _devices(self):
        self.units = []
        diff, poly = self.flat("diff"), self.flat("poly")
        gates = (poly & diff).merged()

        # classify the gates by implant and threshold marker
        nsdm, psdm, lvtn = self.flat("nsdm"), self.flat("psdm"), self.flat("lvtn")
        boxes = lambda region: {p.bbox() for p in region.each()}
        is_n, is_p, is_lvt = boxes(gates.inside(nsdm)), boxes(gates.inside(psdm)), \
            boxes(gates.inside(lvtn))
        strips = [(p.bbox(), p) for p in diff.each()]

        for gate in gates.each():
            box = gate.bbox()
            kind = "nmos" if box in is_n else "pmos" if box in is_p else "mos"
            if box in is_lvt:
                kind += "_lvt"
            c = box.center()
            row = next((i for i, (b, p) in enumerate(strips)
                        if b.contains(c) and p.inside(c)), -1)
            strip = strips[row][1] if row >= 0 else None
            sides_x = [(box.left - 1, c.y), (box.right + 1, c.y)]
            sides_y = [(c.x, box.bottom - 1), (c.x, box.top + 1)]
            in_x = strip is not None and all(strip.inside(kdb.Point(*s)) for s in sides_x)
            in_y = strip is not None and all(strip.inside(kdb.Point(*s)) for s in sides_y)
            along = 1 if in_y and not in_x else 0
            sides = sides_y if along else sides_x
            gate_net = self.net_at("heads", c.x, c.y)
            nets = (gate_net,) + tuple(self.net_at("sd", *s) for s in sides)
            w, l = (box.width(), box.height()) if along else (box.height(), box.width())
            self.units.append(Unit(kind, box, w, l, nets, along, row))

        # MIM plates: capm on top, the m3 under it at the bottom
        for plate in self.flat("capm").each():
            box = plate.bbox()
            c = box.center()
            self.units.append(Unit("mim", box, box.width(), box.height(),
                                   (self.net_at("capm", c.x, c.y), self.net_at("m3", c.x, c.y))))

        # resistor bodies: poly under the polyres marker, a head at each end
        bodies = (poly & self.flat("polyres")).merged()
        for body in bodies.each():
            box = body.bbox()
            c = box.center()
            ends_y = [(c.x, box.bottom - 1), (c.x, box.top + 1)]
            ends_x = [(box.left - 1, c.y), (box.right + 1, c.y)]
            along = 1 if all(self.probe("heads", *e) is not None for e in ends_y) else 0
            ends = ends_y if along else ends_x
            w, l = (box.width(), box.height()) if along else (box.height(), box.width())
            self.units.append(Unit("rpoly", box, w, l, tuple(self.net_at("heads", *e)
                                                              for e in ends), along))

    def _loops(self):
        """Closed tap loops (each hole of a tap piece) and open tap pieces, by implant."""
        tap = self.flat("tap")
        self.loops, self.pieces = [], []
        for kind, implant in (("ptap", "psdm"), ("ntap", "nsdm")):
            for piece in (tap & self.flat(implant)).merged().each():
                self.pieces.append((kind, piece))
                if not piece.holes():
                    continue
                net = None
                for part in piece.decompose_convex():
                    c = part.bbox().center()
                    if piece.inside(c):
                        net = self.net_at("tap", c.x, c.y)
                        break
                for i in range(piece.holes()):
                    hole = kdb.Polygon(list(piece.each_point_hole(i)))
                    held = [u for u in self.units if hole.inside(u.centre)]
                    self.loops.append(Loop(kind, len(self.pieces) - 1, hole, piece.bbox(),
                                           net if net is not None else self.fresh(), held))

    def names_of(self, net: int) -> set:
        return self.labels.get(net, set())


# -------------------------------------------------------------------------------- matching


@dataclass
class Need:
    """One finger or plate that a declared device puts in the layout."""
    part: str
    kind: str
    w: int
    l: int
    nets: tuple            # (gate, drain, source) or (top, bottom)


def needs_of(parts: list) -> list:
    out = []
    for p in parts:
        if p.kind in MOS:
            finger = int(round(p.w / p.nf))
            out += [Need(p.name, p.kind, finger, p.l, (p.pins["g"], p.pins["d"], p.pins["s"]))
                    for _ in range(p.nf)]
        elif p.kind == "mim":
            out.append(Need(p.name, "mim", p.w, p.l, (p.pins["top"], p.pins["bot"])))
    return out


def describe(part: Part) -> str:
    if part.kind in MOS:
        return f"{part.kind} W {um(part.w)} L {um(part.l)} nf {part.nf}"
    if part.kind == "mim":
        return f"mim {um(part.w)} x {um(part.l)}"
    return f"rpoly W {um(part.w)} L {um(part.l)}"


class Matcher:
    """Fits declared devices to layout units by kind, size and the nets of labelled ports."""

    def __init__(self, layout: Layout, ports: list):
        self.layout = layout
        self.ports = set(ports) & layout.names

    def same_net(self, net: str, unit_net: int) -> bool:
        """A labelled port must sit on a net of its label; any other net on no port's label."""
        found = self.layout.names_of(unit_net) & self.ports
        return net in found if net in self.ports else not found

    def fits(self, need: Need, unit: Unit) -> bool:
        if need.kind != unit.kind:
            return False
        close = lambda a, b: abs(a - b) <= SIZE_TOLERANCE_NM
        if need.kind == "mim":
            if not ((close(need.w, unit.w) and close(need.l, unit.l))
                    or (close(need.w, unit.l) and close(need.l, unit.w))):
                return False
            return all(self.same_net(n, u) for n, u in zip(need.nets, unit.nets))
        if not (close(need.w, unit.w) and close(need.l, unit.l)):
            return False
        gate, drain, source = need.nets
        if not self.same_net(gate, unit.nets[0]):
            return False
        a, b = unit.nets[1:]
        return (self.same_net(drain, a) and self.same_net(source, b)) or \
            (self.same_net(drain, b) and self.same_net(source, a))

    def match(self, needs: list, units: list) -> dict:
        """A largest one-to-one fit: need index -> unit index."""
        options = [[j for j, u in enumerate(units) if self.fits(n, u)] for n in needs]
        owner = {}

        def augment(i, seen):
            for j in options[i]:
                if j in seen:
                    continue
                seen.add(j)
                if j not in owner or augment(owner[j], seen):
                    owner[j] = i
                    return True
            return False

        for i in sorted(range(len(needs)), key=lambda i: len(options[i])):
            augment(i, set())
        return {i: j for j, i in owner.items()}

    def assess(self, parts: list, units: list) -> tuple:
        """(missing, others) of declared parts among units: the parts that no unit holds, and
        the other devices, a size at a time."""
        real = [u for u in units if not u.dummy]
        needs = needs_of(parts)
        pool = [u for u in real if u.kind != "rpoly"]
        found = self.match(needs, pool)
        missing = sorted({n.part for i, n in enumerate(needs) if i not in found})
        used = {id(pool[j]) for j in found.values()}
        groups = {}
        for u in pool:
            if id(u) not in used:
                groups[u.size()] = groups.get(u.size(), 0) + 1
        others = [f"{n} {size}" for size, n in sorted(groups.items())]

        # resistors: summed body length and the labelled ends, one width at a time
        resistors = [p for p in parts if p.kind == "rpoly"]
        strips = [u for u in real if u.kind == "rpoly"]
        widths = sorted({p.w for p in resistors} | {u.w for u in strips})
        for w in widths:
            mine = [p for p in resistors if abs(p.w - w) <= SIZE_TOLERANCE_NM]
            theirs = [u for u in strips if abs(u.w - w) <= SIZE_TOLERANCE_NM]
            want = sum(p.l for p in mine)
            have = sum(u.l for u in theirs)
            slack = RPOLY_TOLERANCE_NM * max(1, len(mine))
            ends = {n for p in mine for n in (p.pins["a"], p.pins["b"]) if n in self.ports}
            heads = set().union(set(), *(self.layout.names_of(n) for u in theirs for n in u.nets))
            if mine and (have < want - slack or not ends <= heads):
                missing += [p.name for p in mine]
            elif have > want + slack:
                others.append(f"rpoly strips W {um(w)} adding up to {um(have)} um where "
                              f"{um(want)} um is declared")
        return missing, others


# ---------------------------------------------------------------------------------- checks


@dataclass
class Found:
    loop: Loop
    devices: list


class Check:
    def __init__(self, cell: str, layout: Layout, ports: list, parts: dict):
        self.cell = cell
        self.layout = layout
        self.parts = parts
        self.matcher = Matcher(layout, ports)
        self.failures = []
        self.found = {}            # ring name -> Found
        self.taken = {}            # id(loop) -> ring name

    def fail(self, what: str, reason: str):
        line = f"FAIL {self.cell} {what}: {reason}"
        self.failures.append(line)
        print(line)

    def ring(self, ring: Ring):
        lay = self.layout
        parts = [self.parts[d] for d in ring.devices]
        what = f"ring {ring.name}"

        # find the closed loops of the ring's kind whose opening holds every declared device
        holding = []
        for loop in (lp for lp in lay.loops if lp.kind == ring.kind):
            missing, others = self.matcher.assess(parts, loop.units)
            if not missing:
                holding.append((loop, others))

        def inside(outer: Loop, piece: int) -> bool:
            return outer.hole.inside(next(lay.pieces[piece][1].each_point_hull()))

        inner = [h for h in holding if not any(o is not h and o[0].piece != h[0].piece
                                               and inside(h[0], o[0].piece) for o in holding)]

        # an open piece of tap round the devices, inside the innermost loop, is an open ring
        opened = []
        for k, (kind, piece) in enumerate(lay.pieces):
            if kind != ring.kind or piece.holes() or not parts:
                continue
            box = piece.bbox()
            units = [u for u in lay.units if box.contains(u.centre)]
            if self.matcher.assess(parts, units)[0]:
                continue
            if inner and not all(inside(h[0], k) for h in inner):
                continue
            if any(h[0].box.inside(box) for h in holding):
                continue
            opened.append(box)
        if opened:
            box = min(opened, key=lambda b: b.area())
            self.fail(what, f"open: the {ring.kind} piece at {where(box)} round "
                            f"{self.listing(ring.devices)} has no hole")
            return
        if not inner:
            missing = self.matcher.assess(parts, lay.units)[0]
            if missing:
                self.fail(what, "no device of the layout fits " + ", ".join(
                    f"{m} ({describe(self.parts[m])})" for m in missing))
            elif parts:
                self.fail(what, f"no closed {ring.kind} loop encloses "
                                f"{self.listing(ring.devices)}")
            else:
                self.fail(what, f"the layout has no closed {ring.kind} loop")
            return

        # judge the innermost loops; an empty declaration may have several
        judged = []
        for loop, others in inner:
            reasons = []
            labels = lay.names_of(loop.net)
            if ring.net not in labels:
                if ring.net not in lay.names:
                    reasons.append(f"is untied: the GDS has no label {ring.net}")
                else:
                    reasons.append(f"is untied: its net carries "
                                   f"{', '.join(sorted(labels)) or 'no label'}, not {ring.net}")
            if others:
                reasons.append(f"holds other devices: {', '.join(others[:6])}"
                               + (f" and {len(others) - 6} more sizes" if len(others) > 6 else ""))
            if id(loop) in self.taken:
                reasons.append(f"is ring {self.taken[id(loop)]}'s already")
            judged.append((len(reasons), loop, reasons))
        judged.sort(key=lambda j: (j[0], j[1].hole.area()))
        _, loop, reasons = judged[0]
        if reasons:
            self.fail(what, f"the innermost {ring.kind} loop at {where(loop.box)} "
                            + "; ".join(reasons))
            return
        self.taken[id(loop)] = ring.name
        self.found[ring.name] = Found(loop, ring.devices)
        dummies = sum(1 for u in loop.units if u.dummy)
        print(f"ring {ring.name}: {ring.kind} loop at {where(loop.box)} on {ring.net} holds "
              f"{self.listing(ring.devices) or 'nothing'} and {dummies} dummies")

    def listing(self, names: list) -> str:
        return " ".join(names) if len(names) <= 8 else f"{len(names)} devices ({names[0]} ...)"

    def dummies(self, dset: DummySet):
        what = f"dummies {dset.name}"
        parts = [self.parts[d] for d in dset.devices]
        mos = [p for p in parts if p.kind in MOS]
        arrays = {k: [p for p in parts if p.kind == k] for k in ("mim", "rpoly")}
        if dset.count is not None and mos:
            self.fail(what, f"'count' is for MIM and resistor arrays, and {mos[0].name} is a "
                            f"{mos[0].kind}")
            return

        # look inside the ring that holds them all, else over the whole layout
        scope = None
        for found in self.found.values():
            if set(dset.devices) <= set(found.devices):
                scope = found.loop.units
                break
        if scope is None and arrays["rpoly"]:
            self.fail(what, f"{arrays['rpoly'][0].name} is in no ring found above, and outside "
                            "its ring its strips cannot be told from other strips")
            return
        scope = self.layout.units if scope is None else scope
        reports = []
        before = len(self.failures)
        if mos:
            reports.append(self._rows(what, mos, scope))
        for kind, members in arrays.items():
            if members:
                reports.append(self._array(what, kind, members, scope, dset.count))
        if len(self.failures) == before:
            print(f"{what}: " + "; ".join(r for r in reports if r))

    def _rows(self, what: str, parts: list, scope: list) -> str:
        """Every finger row holding a finger of the parts ends in a dummy finger both ways."""
        needs = needs_of(parts)
        pool = [u for u in scope if u.kind in MOS and not u.dummy]
        found = self.matcher.match(needs, pool)
        named = {id(pool[j]): needs[i].part for i, j in found.items()}
        lost = sorted({n.part for i, n in enumerate(needs) if i not in found})
        if lost:
            self.fail(what, "no finger of " + ", ".join(
                f"{n} ({describe(self.parts[n])})" for n in lost) + " in the layout")
            return ""

        # check the row of every finger that fits, so that a twin elsewhere is not missed
        fitting = {}
        for u in pool:
            fit = [n.part for n in needs if self.matcher.fits(n, u)]
            if fit:
                fitting[id(u)] = named.get(id(u), fit[0])
        rows = {u.row for u in scope if id(u) in fitting}
        if -1 in rows:
            self.fail(what, "a finger of " + ", ".join(sorted(
                {fitting[id(u)] for u in scope if id(u) in fitting and u.row < 0}))
                + " lies on no diffusion strip")
            return ""
        count = 0
        for row in sorted(rows):
            fingers = sorted((u for u in self.layout.units if u.row == row),
                             key=lambda u: (u.centre.y, u.centre.x) if u.along else
                             (u.centre.x, u.centre.y))
            mine = [u for u in fingers if id(u) in fitting]
            for end, side in ((fingers[0], ("left", "bottom")), (fingers[-1], ("right", "top"))):
                if end.dummy:
                    continue
                nearest = mine[0] if end is fingers[0] else mine[-1]
                owner = fitting.get(id(end)) or fitting[id(nearest)]
                self.fail(what, f"{owner}: no dummy finger at the {side[end.along]} end of its "
                                f"row at {where(end.box)}")
            count += 1
        return f"{count} finger rows of {self.listing(sorted({p.name for p in parts}))}, " \
               f"a dummy finger at both ends of each"

    def _array(self, what: str, kind: str, parts: list, scope: list, count) -> str:
        """Dummy units of the array's size beside it: one on each side (a strip row's two ends
        for resistors), or at least count of them all round."""
        if kind == "mim":
            needs = needs_of(parts)
            array = [u for u in scope if u.kind == "mim" and not u.dummy
                     and any(self.matcher.fits(n, u) for n in needs)]
            found = self.matcher.match(needs, array)
            lost = sorted({n.part for i, n in enumerate(needs) if i not in found})
        else:
            widths = {p.w for p in parts}
            array = [u for u in scope if u.kind == "rpoly" and not u.dummy
                     and any(abs(u.w - w) <= SIZE_TOLERANCE_NM for w in widths)]
            lost = [] if array else [p.name for p in parts]
        if lost:
            self.fail(what, "no unit of " + ", ".join(
                f"{n} ({describe(self.parts[n])})" for n in lost) + " in the layout")
            return ""
        same = lambda a, b: (abs(a.w - b.w) <= SIZE_TOLERANCE_NM and
                             (kind == "rpoly" or abs(a.l - b.l) <= SIZE_TOLERANCE_NM)) or \
            (kind == "mim" and abs(a.w - b.l) <= SIZE_TOLERANCE_NM
             and abs(a.l - b.w) <= SIZE_TOLERANCE_NM)
        spares = [u for u in self.layout.units if u.kind == kind and u.dummy
                  and any(same(u, a) for a in array)]
        spare_ids = {id(u) for u in spares}
        gap = [_widest_gap(array, axis) for axis in (0, 1)]
        box = kdb.Box()
        for u in array:
            box += u.box
        names = self.listing(sorted(p.name for p in parts))

        if count is not None:
            near = [u for u in spares if _distance(u.box, box, 0) <= gap[0]
                    and _distance(u.box, box, 1) <= gap[1]]
            if len(near) < count:
                self.fail(what, f"{names}: {len(near)} dummy {kind} units adjoin the array at "
                                f"{where(box)}, {count} are declared")
                return ""
            return f"{len(near)} dummy {kind} units round {names} (at least {count})"

        if kind == "rpoly":
            # each band of strips ends in a dummy strip of the same width both ways
            along = array[0].along
            axis = 1 - along
            bands = []
            for u in sorted(array, key=lambda u: _span(u.box, along)[0]):
                if bands and _overlap(_span(bands[-1][0].box, along), _span(u.box, along)):
                    bands[-1].append(u)
                else:
                    bands.append([u])
            for band in bands:
                band.sort(key=lambda u: _span(u.box, axis)[0])
                members = {id(u) for u in band}
                lo = min(_span(u.box, axis)[0] for u in band)
                hi = max(_span(u.box, axis)[1] for u in band)
                for way, side in ((-1, ("left", "bottom")), (1, ("right", "top"))):
                    edge = lo if way < 0 else hi
                    beside = [u for u in self.layout.units if u.kind == "rpoly"
                              and id(u) not in members and _overlap(_span(u.box, along),
                                                             _span(band[0].box, along))
                              and (_span(u.box, axis)[1] <= edge if way < 0
                                   else _span(u.box, axis)[0] >= edge)]
                    near = min(beside, key=lambda u: abs(_span(u.box, axis)[1 if way < 0 else 0]
                                                         - edge), default=None)
                    ok = near is not None and id(near) in spare_ids and \
                        abs(_span(near.box, axis)[1 if way < 0 else 0] - edge) <= gap[axis]
                    if not ok:
                        owner = band[0 if way < 0 else -1]
                        self.fail(what, f"{names}: no dummy strip at the {side[axis]} end of "
                                        f"the strip row at {where(owner.box)}")
            return f"{len(bands)} strip rows of {names}, a dummy strip at both ends of each"

        # MIM: a dummy unit on each side of the array
        for axis, sides in ((0, ("left", "right")), (1, ("bottom", "top"))):
            lo, hi = _span(box, axis)
            for way, side in zip((-1, 1), sides):
                beside = [u for u in spares
                          if _overlap(_span(u.box, 1 - axis), _span(box, 1 - axis))
                          and (0 <= (lo - _span(u.box, axis)[1] if way < 0
                                     else _span(u.box, axis)[0] - hi) <= gap[axis])]
                if not beside:
                    self.fail(what, f"{names}: no dummy unit on the {side} side of the array at "
                                    f"{where(box)}")
        return f"{len(array)} MIM units of {names}, a dummy unit on each side"


def _span(box: kdb.Box, axis: int) -> tuple:
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def _overlap(a: tuple, b: tuple) -> bool:
    return a[0] < b[1] and b[0] < a[1]


def _distance(a: kdb.Box, b: kdb.Box, axis: int) -> int:
    (a0, a1), (b0, b1) = _span(a, axis), _span(b, axis)
    return max(0, b0 - a1, a0 - b1)


def _widest_gap(units: list, axis: int) -> int:
    """The widest space between neighbouring units along an axis, or LONE_GAP_NM or a unit's
    own extent where no two are neighbours."""
    widest = None
    for u in units:
        ahead = [_span(v.box, axis)[0] - _span(u.box, axis)[1] for v in units
                 if v is not u and _overlap(_span(u.box, 1 - axis), _span(v.box, 1 - axis))
                 and _span(v.box, axis)[0] >= _span(u.box, axis)[1]]
        if ahead:
            widest = max(widest or 0, min(ahead))
    if widest is None:
        widest = max(LONE_GAP_NM, max(_span(u.box, axis)[1] - _span(u.box, axis)[0]
                                      for u in units))
    return widest + SIZE_TOLERANCE_NM


# ------------------------------------------------------------------------------------- run


def needed_layers(rings: list, sets: list, parts: dict) -> dict:
    """Layer role -> why the declarations need it."""
    need = {}
    for ring in rings:
        for role in ("tap", "psdm" if ring.kind == "ptap" else "nsdm", "licon", "li", "mcon", "m1"):
            need.setdefault(role, f"ring {ring.name}")
    for name in {d for r in rings for d in r.devices} | {d for s in sets for d in s.devices}:
        kind = parts[name].kind
        roles = {"nmos": ("diff", "poly", "nsdm"), "pmos": ("diff", "poly", "psdm"),
                 "pmos_lvt": ("diff", "poly", "psdm", "lvtn"), "mim": ("capm", "m3", "via3", "m4"),
                 "rpoly": ("poly", "polyres")}[kind]
        for role in roles:
            need.setdefault(role, f"{kind} {name}")
    return need


def run(kit_name: str, cell: str, gds: Path, rings_path: Path, schematic: Path) -> int:
    print(f"checking the rings and dummies of {cell} on {kit_name}")
    try:
        kit = get_kit(kit_name)
    except KitError as e:
        raise InputError(str(e)) from None
    rings, sets = read_declarations(rings_path)
    print(f"declarations: {rings_path}: {len(rings)} rings, {len(sets)} dummy sets")
    ports, parts = read_schematic(schematic, cell, kit)
    print(f"schematic: {schematic}: {len(parts)} devices, ports {' '.join(ports)}")

    # every declared name must be a device of the schematic, every ring net a port
    for entry in rings + sets:
        unknown = [d for d in entry.devices if d not in parts]
        if unknown:
            raise InputError(f"{rings_path}:{entry.line}: no device {', '.join(unknown)} in "
                             f"{schematic} (names are flattened, as XA1.XM3)")
    for ring in rings:
        if ring.net not in ports:
            raise InputError(f"{rings_path}:{ring.line}: ring {ring.name}'s net {ring.net} is "
                             f"not a port of {cell}")

    layout = Layout(kit, gds, cell, needed_layers(rings, sets, parts))
    kinds = {}
    for u in layout.units:
        kinds[u.kind] = kinds.get(u.kind, 0) + 1
    print(f"layout: {gds}: cell {layout.top.name}, "
          + ", ".join(f"{n} {k}" for k, n in sorted(kinds.items()))
          + f" ({sum(u.dummy for u in layout.units)} dummies), {len(layout.pieces)} tap pieces, "
          f"{len(layout.loops)} closed loops, labels {' '.join(sorted(layout.names)) or 'none'}")
    if layout.loose:
        print(f"labels on no shape: {', '.join(layout.loose)}")

    check = Check(cell, layout, ports, parts)
    for ring in rings:
        check.ring(ring)
    for dset in sets:
        check.dummies(dset)
    if check.failures:
        print(f"{cell}: {len(check.failures)} failures")
        return 1
    print(f"{cell}: {len(rings)} rings and {len(sets)} dummy sets found")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.checks.rings",
                                 description="Check that every declared guard ring and dummy "
                                             "is in the cell's GDS.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path, help="default build/gds/KIT/CELL.gds")
    ap.add_argument("--rings", type=Path, help="default netlists/CELL.rings")
    ap.add_argument("--schematic", type=Path, help="default build/netlist/KIT/CELL.spice")
    a = ap.parse_args(argv)
    gds = a.gds or ROOT / "build" / "gds" / a.kit / f"{a.cell}.gds"
    rings = a.rings or ROOT / "netlists" / f"{a.cell}.rings"
    schematic = a.schematic or ROOT / "build" / "netlist" / a.kit / f"{a.cell}.spice"
    return outcome(a.cell, lambda: run(a.kit, a.cell, gds, rings, schematic))


if __name__ == "__main__":
    sys.exit(main())
