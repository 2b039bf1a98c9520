"""Cell build."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import netlist as nl
from .cells.common import draw
from .export import export
from .kits import get_kit, KitError
from .primitives import library
from .primitives.geom import LayoutError

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CELLS = ("opamp", "gm_cell", "gm_core1", "gm_core2", "cap_c1", "cap_c2", "res_r1", "res_r2",
         "resonator_h1") + library.PRIMITIVES


def area_lines(info: dict) -> str:
    """The cell's area and the share of each part: devices, routing, rings and taps, the rest."""
    total = info["width_um"] * info["height_um"]
    shares = info["shares"]
    if not shares:
        raise LayoutError("the build info has no area shares")
    if sum(shares.values()) > total * 1.001:
        raise LayoutError(f"the area shares add up to {sum(shares.values()):.0f} um2, more than "
                          f"the cell's {total:.0f} um2")
    rest = total - sum(shares.values())
    parts = [f"{k} {v:.0f} um2 ({100 * v / total:.1f} %)" for k, v in shares.items()]
    parts.append(f"unused {rest:.0f} um2 ({100 * rest / total:.1f} %)")
    return f"area: {total:.0f} um2\nshares: " + "; ".join(parts) + "\n"


def build(kit_name: str, cell: str, out: Path = BUILD) -> dict:
    kit = get_kit(kit_name)
    if cell not in CELLS:
        raise LayoutError(f"no generator for cell '{cell}' (cells: {', '.join(CELLS)})")
    # a primitive at its reference size, a cell at the kit's sizing
    if cell in library.PRIMITIVES:
        net, params = library.bind(cell, kit)
        design, drawing, labels, info = library.module(cell).layout(kit, net, params)
    else:
        params = nl.sizing_params(kit.name) if nl.topology_params(cell) else {}
        net = nl.load(cell, kit, params)
        design, drawing, labels, info = draw(kit, net)
    spice = net.write(out / "netlist" / kit.name / f"{cell}.spice")
    gds = out / "gds" / kit.name / f"{cell}.gds"
    line = export(kit, design, cell, str(gds))
    rep = out / "reports" / kit.name / f"{cell}.txt"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(
        f"cell: {cell}\nkit: {kit.name}\n{line}\n"
        f"size: {info['width_um']:.2f} um x {info['height_um']:.2f} um\n"
        f"devices: {info['devices']} (dummies not counted)\n"
        + (f"channel tracks: {info['tracks']}; vertical routes: {info['stubs']}\n"
           if "tracks" in info else "")
        + area_lines(info)
        + "".join(f"{note}\n" for note in info.get("notes", []))
        + f"netlist: "
        f"{spice.relative_to(out.parent) if spice.is_relative_to(out.parent) else spice}\n")
    return {"gds": gds, "spice": spice, "report": rep, "exporter": line, **info}


def build_templates(kit_name: str, out: Path = BUILD) -> list:
    """Export each template of the kit alone (reference parameters); report the exporter of each."""
    import laygo2.object as lo
    from .primitives import templates
    kit = get_kit(kit_name)
    lines = []
    for name, (tmpl, ref) in templates(kit).items():
        dsn = lo.Design(name=name, libname="betweenkitsgmc")
        inst = tmpl.generate(name=name, params=ref)
        dsn.append(inst)
        gds = out / "gds" / kit.name / "templates" / f"{name}.gds"
        lines.append(f"{name} {ref}: {export(kit, dsn, name, str(gds))}")
    rep = out / "reports" / kit.name / "templates.txt"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.build")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell")
    ap.add_argument("--templates", action="store_true", help="export every template alone")
    a = ap.parse_args(argv)
    if a.templates:
        try:
            for line in build_templates(a.kit):
                print(line)
        except (KitError, LayoutError) as e:
            print(f"build: {e}", file=sys.stderr)
            return 1
        return 0
    if not a.cell:
        ap.error("--cell or --templates is needed")
    try:
        r = build(a.kit, a.cell)
    except (KitError, LayoutError, nl.NetlistError) as e:
        print(f"build: {e}", file=sys.stderr)
        return 1
    print(f"{a.cell} ({a.kit}): {r['width_um']:.2f} x {r['height_um']:.2f} um; {r['exporter']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
