"""Kit binding of topology netlists."""
from __future__ import annotations

import argparse
import json
import logging
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from spicelib import SpiceEditor
from spicelib.editor.primitives import Primitive
from spicelib.editor.spice_components import SpiceComponent
from spicelib.editor.spice_subcircuit import SpiceCircuit

from .devices import Instance, device_line
from .kits import Kit, KitError, get_kit

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "netlists"
BUILD = ROOT / "build"

# Generic kinds and their pins, in the order of a device line.
PINS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "pmos_lvt": ("d", "g", "s", "b"),
    "mim": ("top", "bot"),
    "rpoly": ("a", "b"),
}
# Size parameters each kind takes; nf only for transistors.
SIZES = {"nmos": ("w", "l", "nf"), "pmos": ("w", "l", "nf"), "pmos_lvt": ("w", "l", "nf"),
         "mim": ("w", "l"), "rpoly": ("w", "l")}
ALL_SIZES = ("w", "l", "nf")

SOURCES = set("VIBEFGH")        # independent and controlled sources
IDEAL = {"R": "resistor", "C": "capacitor", "L": "inductor"}

_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_PARAM = re.compile(r"^\{\s*([A-Za-z_]\w*)\s*\}$")
_NET = re.compile(r"^[A-Za-z0-9_.#:<>\[\]/+-]+$")
_NAME = re.compile(r"^[A-Za-z_]\w*$")


class NetlistError(ValueError):
    """A topology that cannot be bound: the message names the file and line where there is one."""


def _where(path, line=None) -> str:
    return f"{path}:{line}" if line else f"{path}"


# --------------------------------------------------------------------------------- model


@dataclass
class Cell:
    name: str
    ports: list
    instances: dict           # instance name -> Instance, in file order
    nets: dict                # net -> [(instance name, pin), ...]; every port is a key
    file: Path
    line: int | None = None


@dataclass
class Netlist:
    """A cell bound to a kit, with every sub-cell it uses."""
    kit: Kit
    top: str
    cells: dict               # cell name -> Cell, sub-cells first, top last

    @property
    def top_cell(self) -> Cell:
        return self.cells[self.top]

    def text(self) -> str:
        out = [f"* {self.top} bound to {self.kit.name} by betweenkitsgmc.netlist (generated, do not edit)",
               f"* w, l in {self.kit.length_unit}; w is the total width of all fingers",
               f"* cells: {', '.join(self.cells)}", ""]
        for cell in self.cells.values():
            out.append(f".subckt {cell.name} {' '.join(cell.ports)}")
            for inst in cell.instances.values():
                out.append(device_line(inst, self.kit))
            out.append(f".ends {cell.name}")
            out.append("")
        return "\n".join(out)

    def write(self, path: Path | str | None = None) -> Path:
        path = Path(path) if path else BUILD / "netlist" / self.kit.name / f"{self.top}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path


# --------------------------------------------------------------------------- topology read


@dataclass
class _RawInstance:
    name: str
    nodes: list
    ref: str                  # kind or sub-cell name, as written
    params: dict              # key -> raw string
    line: int | None


@dataclass
class _Topology:
    name: str
    ports: list
    instances: list
    file: Path
    line: int | None


def _scan_lines(path: Path, text: str) -> list:
    """Own line reader, only for what spicelib does not give: line numbers, a check of each
    statement's first character, and the .subckt/.ends balance (spicelib raises an IndexError
    or reads on when .ends is missing). Returns [(line number, statement's first line), ...]."""
    starts = []
    depth, open_line = 0, None
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s[0] in "*;#":
            continue
        if s[0] == "+":
            if not starts:
                raise NetlistError(f"{_where(path, n)}: a continuation line '+' with no line before it")
            continue
        if not (s[0].isalpha() or s[0] == "."):
            raise NetlistError(f"{_where(path, n)}: cannot read the line: {s!r}")
        word = s.split()[0].lower()
        if word == ".subckt":
            if depth:
                raise NetlistError(f"{_where(path, n)}: .subckt inside .subckt (one cell a file, "
                                   f"the .subckt of line {open_line} has no .ends before it)")
            depth, open_line = 1, n
        elif word == ".ends":
            if not depth:
                raise NetlistError(f"{_where(path, n)}: .ends with no .subckt")
            depth = 0
        starts.append((n, s))
    if depth:
        raise NetlistError(f"{_where(path, open_line)}: .subckt has no .ends (missing .ends)")
    return starts


class _LineFinder:
    """Finds the line number of each statement that spicelib returns, in file order."""

    def __init__(self, starts):
        self.starts, self.i = starts, 0

    def find(self, text: str) -> int | None:
        t = " ".join(text.split())
        for j in range(self.i, len(self.starts)):
            first = " ".join(self.starts[j][1].split())
            if t.startswith(first) or first.startswith(t):
                self.i = j + 1
                return self.starts[j][0]
        return None


def _strip_comment(text: str) -> str:
    # Inline comments: '$' and ';' (ngspice), and ' * ' as netlists/README.md writes them.
    return re.split(r"\s[;$*]", " " + text, maxsplit=1)[0].strip()


def _split_statement(path, line, text):
    """Strict reading of an X line: name, nodes, kind or sub-cell, key=value words.
    spicelib's own parameter reader is lenient (it drops a stray word, reads 'l=' as nothing and
    reads an inline '*' comment as parameters), so the words are checked here."""
    body = re.sub(r"\s*=\s*", "=", _strip_comment(text))
    words = body.split()
    first_kv = next((i for i, w in enumerate(words) if "=" in w), len(words))
    head, tail = words[:first_kv], words[first_kv:]
    if len(head) < 2:
        raise NetlistError(f"{_where(path, line)}: cannot read the line: {text.strip()!r}")
    name, nodes, ref = head[0], head[1:-1], head[-1]
    params = {}
    for w in tail:
        k, eq, v = w.partition("=")
        if not eq or not _NAME.match(k) or not v:
            raise NetlistError(f"{_where(path, line)}: cannot read '{w}' in {text.strip()!r} "
                               "(expected key=value)")
        if k.lower() in params:
            raise NetlistError(f"{_where(path, line)}: parameter '{k}' given twice")
        params[k.lower()] = v
    for n in nodes:
        if not _NET.match(n):
            raise NetlistError(f"{_where(path, line)}: cannot read net '{n}' in {text.strip()!r}")
    if not _NAME.match(ref):
        raise NetlistError(f"{_where(path, line)}: cannot read kind or sub-cell '{ref}' "
                           f"in {text.strip()!r}")
    return name, nodes, ref, params


def read_topology(path: Path | str) -> _Topology:
    """Read one topology file with spicelib; the .subckt, its ports and its X instances."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: cannot read the file: {e}") from e
    finder = _LineFinder(_scan_lines(path, text))

    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        # include_file: a topology file has .ends but no .end; the balance is checked above.
        editor = SpiceEditor(path, encoding="utf-8", include_file=True)
    except Exception as e:  # spicelib raises SyntaxError and others with no line number
        raise NetlistError(f"{path}: spicelib cannot read the file: {e}") from e

    subckts = []
    for item in editor.netlist:
        if isinstance(item, SpiceCircuit):
            subckts.append(item)
            continue
        if isinstance(item, str):           # comment or blank line
            continue
        obj = item.obj if isinstance(item, Primitive) else str(item)
        line = finder.find(obj)
        word = obj.split()[0].lower() if obj.split() else ""
        if word == ".end":
            continue
        raise NetlistError(f"{_where(path, line)}: '{obj.strip()}' outside .subckt "
                           "(a topology file holds one .subckt and comments)")
    if len(subckts) != 1:
        raise NetlistError(f"{path}: {len(subckts)} .subckt found, one expected")
    sub = subckts[0]

    header = sub.netlist[0].obj
    line0 = finder.find(header)
    hw = _strip_comment(header).split()
    if len(hw) < 2 or not _NAME.match(hw[1]):
        raise NetlistError(f"{_where(path, line0)}: cannot read the .subckt line {header.strip()!r}")
    name, ports = hw[1], hw[2:]
    for p in ports:
        if "=" in p or not _NET.match(p):
            raise NetlistError(f"{_where(path, line0)}: cannot read port '{p}' (no parameters "
                               "on a topology .subckt)")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{_where(path, line0)}: a port is listed twice in {header.strip()!r}")

    instances = []
    for item in sub.netlist[1:]:
        if isinstance(item, str):
            continue
        if isinstance(item, SpiceCircuit):
            raise NetlistError(f"{path}: .subckt {item.name()} inside .subckt {name}")
        obj = item.obj
        line = finder.find(obj)
        word = obj.split()[0]
        if word.lower() == ".ends":
            break
        if isinstance(item, Primitive) and not isinstance(item, SpiceComponent):
            raise NetlistError(f"{_where(path, line)}: '{word}' in a cell: only X instances are "
                               "allowed (no directives)")
        prefix = word[0].upper()
        if prefix in SOURCES:
            raise NetlistError(f"{_where(path, line)}: {word} is a source ({prefix}): no V, I, B "
                               "or E source (nor F, G, H) inside a cell")
        if prefix in IDEAL:
            raise NetlistError(f"{_where(path, line)}: {word} is an ideal {IDEAL[prefix]}: no "
                               "ideal R, C or L inside a cell; use an X instance of rpoly or mim")
        if prefix != "X":
            raise NetlistError(f"{_where(path, line)}: {word}: every element is an X instance of "
                               f"{', '.join(PINS)} or a sub-cell")
        iname, nodes, ref, params = _split_statement(path, line, obj)
        # Cross-check with spicelib's own reading of the line.
        try:
            s_ports = [str(getattr(p, "name", p)) for p in item.ports]
            s_value = item.attributes.get("value")
        except Exception as e:
            raise NetlistError(f"{_where(path, line)}: spicelib cannot read {obj.strip()!r}: {e}") from e
        if s_ports != nodes or (s_value or "").lower() != ref.lower():
            raise NetlistError(f"{_where(path, line)}: cannot read the line {obj.strip()!r}")
        if any(i.name.upper() == iname.upper() for i in instances):
            raise NetlistError(f"{_where(path, line)}: instance {iname} appears twice in {name}")
        instances.append(_RawInstance(iname, nodes, ref, params, line))
    return _Topology(name, ports, instances, path, line0)


# --------------------------------------------------------------------------------- binding


def _find_cell_file(name: str, folder: Path) -> Path | None:
    """netlists/NAME.spice, else any *.spice in the folder whose .subckt is NAME."""
    direct = folder / f"{name}.spice"
    if direct.is_file():
        return direct
    rx = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    for f in sorted(folder.glob("*.spice")):
        try:
            m = rx.search(f.read_text(encoding="utf-8", errors="replace"))
        except OSError:
            continue
        if m and m.group(1).lower() == name.lower():
            return f
    return None


def _size(path, line, inst, key, raw, params, used):
    m = _PARAM.match(raw)
    if m:
        pname = m.group(1)
        if pname not in params:
            raise NetlistError(f"{_where(path, line)}: {inst}: unknown parameter {{{pname}}} "
                               f"(the sizing parameters have: {', '.join(sorted(params)) or 'none'})")
        used.add(pname)
        try:
            v = float(params[pname])
        except (TypeError, ValueError):
            raise NetlistError(f"{_where(path, line)}: {inst}: parameter {{{pname}}} = "
                               f"{params[pname]!r} is not a number") from None
    elif _NUMBER.match(raw):
        v = float(raw)
    else:
        raise NetlistError(f"{_where(path, line)}: {inst}: {key}={raw}: a size is a number in um "
                           "or {name} (no unit suffix, no expression)")
    if not v > 0:
        raise NetlistError(f"{_where(path, line)}: {inst}: {key}={raw} gives {v:g}: a size must be "
                           "positive")
    if key == "nf":
        if v != int(v):
            raise NetlistError(f"{_where(path, line)}: {inst}: nf={raw} gives {v:g}: nf is a whole number")
        return int(v)
    return v


def _bind_device(topo, raw, kit, params, used) -> Instance:
    path, line, kind = topo.file, raw.line, raw.ref.lower()
    pins = PINS[kind]
    if len(raw.nodes) != len(pins):
        raise NetlistError(f"{_where(path, line)}: {raw.name}: {kind} takes {len(pins)} pins "
                           f"({' '.join(pins)}), {len(raw.nodes)} given")
    for k in raw.params:
        if k not in SIZES[kind]:
            allowed = ", ".join(SIZES[kind])
            raise NetlistError(f"{_where(path, line)}: {raw.name}: parameter '{k}' is not one of "
                               f"{allowed} (for {kind})")
    for k in ("w", "l"):
        if k not in raw.params:
            raise NetlistError(f"{_where(path, line)}: {raw.name}: {kind} needs {k}")
    try:
        model = kit.device(kind)
    except KitError as e:
        raise NetlistError(f"{_where(path, line)}: {raw.name}: {e}") from e
    w = _size(path, line, raw.name, "w", raw.params["w"], params, used)
    l = _size(path, line, raw.name, "l", raw.params["l"], params, used)
    nf = None
    if "nf" in SIZES[kind]:
        nf = _size(path, line, raw.name, "nf", raw.params.get("nf", "1"), params, used)
    wmin = kit.min_width.get(kind)
    if wmin is not None and w / (nf or 1) < wmin - 1e-9:
        raise NetlistError(f"{_where(path, line)}: {raw.name}: W/nf = {w / (nf or 1):g} um is below "
                           f"the {kit.name} minimum {wmin:g} um for {kind}")
    ties = {p: kit.ground for p in kit.tie_pins.get(kind, ())}
    return Instance(raw.name, kind, model, dict(zip(pins, raw.nodes)), w, l, nf, ties, line)


def load(cell: str, kit: Kit | str, params: dict | None = None,
         netlist_dir: Path | str | None = None) -> Netlist:
    """Bind netlist_dir/CELL.spice (default netlists/) and its sub-cells to the kit."""
    if isinstance(kit, str):
        try:
            kit = get_kit(kit)
        except KitError as e:
            raise NetlistError(str(e)) from e
    params = dict(params or {})
    folder = Path(netlist_dir) if netlist_dir else NETLISTS
    cells: dict = {}
    used: set = set()

    def visit(name: str, stack: list, path: Path | None, where: str):
        if path is None:
            raise NetlistError(f"{where}: unknown device kind or sub-cell '{name}' (kinds: "
                               f"{', '.join(PINS)}; no {folder / (name + '.spice')} and no "
                               f".subckt {name} in {folder})")
        topo = read_topology(path)
        if topo.name.lower() != name.lower():
            raise NetlistError(f"{_where(path, topo.line)}: .subckt {topo.name}, expected {name}")
        key = topo.name.lower()
        if key in [s.lower() for s in stack]:
            raise NetlistError(f"{_where(path, topo.line)}: {topo.name} uses itself "
                               f"({' -> '.join(stack + [topo.name])})")
        instances = {}
        for raw in topo.instances:
            if raw.ref.lower() in PINS:
                inst = _bind_device(topo, raw, kit, params, used)
            else:
                sub_where = _where(path, raw.line)
                existing = next((c for c in cells.values() if c.name.lower() == raw.ref.lower()), None)
                sub_path = None if existing else _find_cell_file(raw.ref, folder)
                if existing is None and sub_path is None:
                    visit(raw.ref, stack, None, f"{sub_where}: {raw.name}")   # raises: unknown
                if raw.params:
                    raise NetlistError(f"{sub_where}: {raw.name}: a sub-cell instance takes no "
                                       f"parameters ({', '.join(raw.params)} given)")
                if existing is None:
                    existing = visit(raw.ref, stack + [topo.name], sub_path, sub_where)
                if len(raw.nodes) != len(existing.ports):
                    raise NetlistError(f"{sub_where}: {raw.name}: sub-cell {existing.name} has "
                                       f"{len(existing.ports)} ports ({' '.join(existing.ports)}), "
                                       f"{len(raw.nodes)} given")
                inst = Instance(raw.name, "cell", existing.name,
                                dict(zip(existing.ports, raw.nodes)), line=raw.line)
            instances[inst.name] = inst
        nets = {p: [] for p in topo.ports}
        for inst in instances.values():
            for pin, net in inst.pins.items():
                nets.setdefault(net, []).append((inst.name, pin))
        for inst in instances.values():
            if inst.ties and kit.ground not in nets:
                raise NetlistError(f"{_where(path, inst.line)}: {inst.name}: {kit.name} "
                                   f"{inst.model} ties pin {', '.join(inst.ties)} to "
                                   f"'{kit.ground}', which is no net of {topo.name}")
        c = Cell(topo.name, topo.ports, instances, nets, path, topo.line)
        cells[c.name] = c
        return c

    top_path = folder / f"{cell}.spice"
    if not top_path.is_file():
        raise NetlistError(f"{top_path}: file not found (cell {cell})")
    top = visit(cell, [], top_path, str(top_path))
    return Netlist(kit, top.name, cells)


def topology_params(cell: str, netlist_dir: Path | str | None = None) -> set:
    """The {name} parameters that CELL and its sub-cells use (no kit needed)."""
    folder = Path(netlist_dir) if netlist_dir else NETLISTS
    seen, names = set(), set()

    def visit(name, path):
        if path is None or name.lower() in seen:
            return
        seen.add(name.lower())
        for raw in read_topology(path).instances:
            for v in raw.params.values():
                m = _PARAM.match(v)
                if m:
                    names.add(m.group(1))
            if raw.ref.lower() not in PINS:
                visit(raw.ref, _find_cell_file(raw.ref, folder))

    p = folder / f"{cell}.spice"
    if not p.is_file():
        raise NetlistError(f"{p}: file not found (cell {cell})")
    visit(cell, p)
    return names


# ------------------------------------------------------------------------------ command line


def _load_params(kit_name: str, cell: str, params_file: str | None, netlist_dir) -> dict:
    if params_file:
        p = Path(params_file)
        if not p.is_file():
            raise NetlistError(f"{p}: file not found (parameters)")
        data = json.loads(p.read_text())
        return data.get("params", data)
    if not topology_params(cell, netlist_dir):
        return {}
    return sizing_params(kit_name)


def sizing_params(kit_name: str) -> dict:
    """The sizing parameters of a kit, from build/sizing/KIT.json (python -m betweenkitsgmc.sizing)."""
    path = BUILD / "sizing" / f"{kit_name}.json"
    if not path.is_file():
        raise NetlistError(f"{path}: no sizing yet (run python -m betweenkitsgmc.sizing --kit {kit_name})")
    try:
        data = json.loads(path.read_text())
        return dict(data["params"])
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise NetlistError(f"{path}: cannot read its params: {e}") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.netlist",
                                 description="Bind netlists/CELL.spice to a kit.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", help="output file (default build/netlist/KIT/CELL.spice)")
    ap.add_argument("--params", help="JSON of sizing parameters (default: the kit's sizing)")
    ap.add_argument("--netlists", help="topology folder (default netlists/)")
    a = ap.parse_args(argv)
    try:
        get_kit(a.kit)
        params = _load_params(a.kit, a.cell, a.params, a.netlists)
        nl = load(a.cell, a.kit, params, a.netlists)
        out = nl.write(a.out)
    except (NetlistError, KitError) as e:
        print(f"netlist: error: {e}", file=sys.stderr)
        return 1
    n = sum(len(c.instances) for c in nl.cells.values())
    print(f"netlist = {out}")
    print(f"cells = {len(nl.cells)}")
    print(f"instances = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
