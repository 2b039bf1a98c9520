"""Node capacitance of H1, drawn against schematic."""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from . import corners as cn
from .kits import KitError, get_kit

ROOT = Path(__file__).resolve().parents[2]
FREQ_HZ = 3e6
NODES = {1: ("n1p", "n1n"), 2: ("outp", "outn")}
SUBCKT = re.compile(r"^(\.subckt\s+resonator_h1\s[^\n]*)$", re.IGNORECASE | re.MULTILINE)


class NodeCapError(RuntimeError):
    """A netlist or run that gives no node capacitance."""


def data_path(kit_name: str) -> Path:
    """The committed layout capacitance of a kit, which the sizing takes off the MIM halves."""
    return ROOT / "src" / "betweenkitsgmc" / "kits" / f"{kit_name}.layout_c.json"


def with_nodes(netlist: Path, out: Path) -> Path:
    """A copy of an H1 netlist whose subckt also brings node 1 (n1p, n1n) out as ports."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise NodeCapError(f"{netlist}: netlist not found")
    found = SUBCKT.findall(text)
    if len(found) != 1:
        raise NodeCapError(f"{netlist}: {len(found)} '.subckt resonator_h1' lines, one expected")
    if re.search(r"\.subckt\s+resonator_h1\s[^\n]*\bn1p\b", text, re.IGNORECASE):
        raise NodeCapError(f"{netlist}: n1p is a port already")
    body = SUBCKT.sub(lambda m: m.group(1) + " n1p n1n", text)
    body = re.sub(r"\bresonator_h1\b", "resonator_h1_nodes", body)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


def admittance(z: list) -> list:
    """The inverse of a 2 x 2 complex matrix [[z11, z12], [z21, z22]]."""
    (a, b), (c, d) = z
    det = a * d - b * c
    if det == 0:
        raise NodeCapError("the nodes' impedance matrix is singular")
    return [[d / det, -b / det], [-c / det, a / det]]


def side_capacitance(y_diff: complex, freq_hz: float = FREQ_HZ) -> float:
    """C a side of a node from its differential self-admittance: Y = (G + j w C) / 2."""
    return 2 * y_diff.imag / (2 * math.pi * freq_hz)


def measure(kit, h1_netlist: Path, params: Path, folder: Path, point: str = cn.TT,
            cache_dir: Path | None = None) -> dict:
    """C a side of each node (F) at 3 MHz and the tuned Vc: a differential AC current into one
    node, then the other, with the inputs at vcm; the diagonal of the inverted impedance matrix
    holds each node's own admittance, without the cores' coupling from node to node."""
    net = with_nodes(h1_netlist, Path(folder) / "resonator_h1_nodes.spice")
    body = ["vdd vdd 0 {vdd}", "ib vdd ib {h1_iref}", "vvc vc 0 {h1_vc_tt}", "vvcm vcm 0 {h1_vcm}",
            "xdut vcm vcm outp outn vc vcm ib vdd 0 n1p n1n resonator_h1_nodes",
            "i1 n1n n1p dc 0 ac 1", "i2 outn outp dc 0 ac 0", ".option rshunt=1e12"]
    ctrl = []
    for run, (on, off) in ((1, ("i1", "i2")), (2, ("i2", "i1"))):
        ctrl += [f"alter @{on}[acmag] = 1", f"alter @{off}[acmag] = 0", f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
        for node, (p, n) in NODES.items():
            ctrl += [f"let z{node}{run}_re = real(v({p}) - v({n}))",
                     f"let z{node}{run}_im = imag(v({p}) - v({n}))",
                     f'echo "z{node}{run}_re = $&z{node}{run}_re"',
                     f'echo "z{node}{run}_im = $&z{node}{run}_im"']
    figs = cn.run(kit, point, "node capacitance of H1", body, ctrl, includes=(params, net),
                  cache_dir=cache_dir)
    names = [f"z{i}{j}_{part}" for i in (1, 2) for j in (1, 2) for part in ("re", "im")]
    values = dict(zip(names, cn.need(figs, names, f"node capacitance of {h1_netlist}")))
    z = [[complex(values[f"z{i}{j}_re"], values[f"z{i}{j}_im"]) for j in (1, 2)] for i in (1, 2)]
    y = admittance(z)
    return {node: side_capacitance(y[node - 1][node - 1]) for node in NODES}


def layout_c(kit_name: str, schematic: Path, extracted: Path, params: Path, folder: Path,
             cache_dir: Path | None = None) -> dict:
    """What the layout adds to C a side of each node: extracted less schematic, in fF."""
    kit = get_kit(kit_name)
    drawn = measure(kit, extracted, params, Path(folder) / "extracted", cache_dir=cache_dir)
    sch = measure(kit, schematic, params, Path(folder) / "schematic", cache_dir=cache_dir)
    return {"node_fF": {str(n): round((drawn[n] - sch[n]) * 1e15, 1) for n in NODES},
            "extracted_fF": {str(n): round(drawn[n] * 1e15, 1) for n in NODES},
            "schematic_fF": {str(n): round(sch[n] * 1e15, 1) for n in NODES}}


def extract(kit_name: str) -> Path:
    """resonator_h1 extracted by the sign-off command from the built layout."""
    config = ROOT / "signoff" / f"modulator-{kit_name}.toml"
    if not config.is_file():
        raise NodeCapError(f"{config}: no sign-off configuration")
    p = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "resonator_h1"],
                       cwd=ROOT, capture_output=True, text=True)
    out = ROOT / "build" / "extracted" / "resonator_h1.spice"
    if p.returncode != 0 or not out.is_file():
        raise NodeCapError(f"signoff extract failed: {(p.stdout + p.stderr).strip()[-400:]}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.node_cap",
                                 description="Measure the node capacitance that H1's layout adds "
                                             "and write it for the sizing.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--print-only", action="store_true", help="print, write no file")
    a = ap.parse_args(argv)
    try:
        get_kit(a.kit)
        schematic = ROOT / "build" / "netlist" / a.kit / "resonator_h1.spice"
        params = ROOT / "build" / "sizing" / f"{a.kit}.param.sp"
        for path in (schematic, params):
            if not path.is_file():
                raise NodeCapError(f"{path}: not built (run make layouts first)")
        figures = layout_c(a.kit, schematic, extract(a.kit), params,
                           ROOT / "build" / "node_cap" / a.kit)
    except (KitError, NodeCapError, cn.CornerError) as e:
        print(f"node_cap: {e}", file=sys.stderr)
        return 1
    for n in NODES:
        print(f"node{n}_layout_ff = {figures['node_fF'][str(n)]}")
    if not a.print_only:
        record = {"about": "C a side that the layout adds to each node of H1, at 3 MHz and the "
                           "tuned Vc at tt, 27 C, nominal supply; written by python -m "
                           f"betweenkitsgmc.node_cap --kit {a.kit} from resonator_h1 extracted "
                           "by signoff extract, against its bound schematic", **figures}
        data_path(a.kit).write_text(json.dumps(record, indent=1) + "\n")
        print(f"wrote {data_path(a.kit).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
