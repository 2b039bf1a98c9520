"""Implant enclosure check."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..kits import KitError, get_kit
from . import InputError, outcome

ROOT = Path(__file__).resolve().parents[3]
# rule name, implant, what it encloses
RULES = (("nsd.5a", "nsdm", "n"), ("psd.5a", "psdm", "p"))
SHOWN = 3


@dataclass
class Place:
    x: float               # dbu, midway between the shape's edge and the implant's
    y: float
    enclosure: int         # dbu, straight out from the shape's edge


def midway(edge: kdb.Edge, part: kdb.Polygon, depth: int) -> tuple:
    """The point depth / 2 out from the edge, opposite the middle of the short part."""
    c = part.bbox().center()
    dx, dy = edge.dx(), edge.dy()
    length = (dx * dx + dy * dy) ** 0.5
    t = ((c.x - edge.p1.x) * dx + (c.y - edge.p1.y) * dy) / (length * length)
    fx, fy = edge.p1.x + t * dx, edge.p1.y + t * dy
    nx, ny = c.x - fx, c.y - fy
    norm = (nx * nx + ny * ny) ** 0.5 or 1.0
    return fx + nx / norm * depth / 2, fy + ny / norm * depth / 2


def read_top(path: Path, cell: str) -> tuple:
    """The layout and its top cell CELL, flattened."""
    if not path.is_file():
        raise InputError(f"no GDS {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as e:
        raise InputError(f"cannot read {path}: {str(e).splitlines()[0]}") from None
    tops = [c for c in layout.top_cells() if c.name == cell]
    if not tops:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise InputError(f"{path} has no top cell {cell} (its top cells: {names})")
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, kit, role: str) -> kdb.Region:
    if role not in kit.layers:
        raise InputError(f"kit {kit.name} has no layer {role}")
    index = layout.find_layer(*kit.layers[role])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.shapes(index)).merged()


def short_places(diff: kdb.Region, tap: kdb.Region, implant: kdb.Region,
                 enclosure: int) -> list:
    """Places where the implant encloses the diffusion or tap that it overlaps by less than
    enclosure, measured straight out from each edge that does not butt the other layer."""
    places = []
    for own, other in ((diff, tap), (tap, diff)):
        typed = own.overlapping(implant)
        # drop the butting edges, where the other implant takes over
        edges = typed.edges().outside_part(other.sized(1))
        short = (edges.extended_out(enclosure) - implant).merged()
        for piece in short.each():
            piece_region = kdb.Region(piece)
            least = None
            for edge in edges.interacting(piece_region.sized(enclosure)).each():
                band = kdb.Edges([edge]).extended_out(enclosure) & piece_region
                for part in band.each():
                    depth = min(edge.distance_abs(p) for p in part.each_point_hull())
                    if least is None or depth < least[0]:
                        least = (depth, edge, part)
            if least is None:
                raise RuntimeError(f"no edge found for the short place at {piece.bbox()}")
            depth, edge, part = least
            places.append(Place(*midway(edge, part, depth), depth))
    return sorted(places, key=lambda p: (p.enclosure, p.x, p.y))


def at(layout, place: Place) -> str:
    return f"({place.x * layout.dbu:.3f}, {place.y * layout.dbu:.3f}) " \
           f"{place.enclosure * layout.dbu:.3f} um"


def run(kit_name: str, cell: str, gds: Path) -> int:
    try:
        kit = get_kit(kit_name)
    except KitError as e:
        raise InputError(str(e)) from None
    if "nsd.5" not in kit.rules:
        raise InputError(f"kit {kit.name} has no implant enclosure rule nsd.5")
    layout, top = read_top(gds, cell)
    if top.bbox().empty():
        raise InputError(f"{gds} holds no shape in {cell}")
    diff, tap = region(layout, top, kit, "diff"), region(layout, top, kit, "tap")
    if diff.is_empty() and tap.is_empty():
        print(f"{cell}: no diffusion or tap, so no implant enclosure to check")
        return 0
    limit_um = kit.rules["nsd.5"] / 1000
    enclosure = round(limit_um / layout.dbu)
    print(f"{cell}: implant enclosure of diffusion and tap, {limit_um:g} um straight out "
          "from each edge but a butting one")

    # fail diffusion or tap under no implant
    implants = region(layout, top, kit, "nsdm") + region(layout, top, kit, "psdm")
    bare = (diff + tap).merged().not_overlapping(implants)
    failed = False
    if not bare.is_empty():
        failed = True
        shown = ", ".join(f"({b.bbox().center().x * layout.dbu:.3f}, "
                          f"{b.bbox().center().y * layout.dbu:.3f})"
                          for b in list(bare.each())[:SHOWN])
        print(f"FAIL {cell}: {bare.count()} diffusion or tap shapes with no implant, at {shown}")

    for rule, role, kind in RULES:
        implant = region(layout, top, kit, role)
        typed = diff.overlapping(implant).count() + tap.overlapping(implant).count()
        places = short_places(diff, tap, implant, enclosure)
        if not places:
            print(f"{cell} {rule}: {role} encloses its {typed} {kind} diffusion and tap shapes "
                  f"by {limit_um:g} um or more")
            continue
        failed = True
        shown = ", ".join(at(layout, p) for p in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"FAIL {cell} {rule}: {len(places)} places where {role} encloses {kind} diffusion "
              f"or tap by less than {limit_um:g} um, least "
              f"{places[0].enclosure * layout.dbu:.3f} um, at {shown}{more}")
    return 1 if failed else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.checks.implants",
                                 description="Check that nsdm and psdm enclose every diffusion "
                                             "and tap shape by the kit's nsd.5a and psd.5a.")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path, help="default build/gds/KIT/CELL.gds")
    a = ap.parse_args(argv)
    gds = a.gds or ROOT / "build" / "gds" / a.kit / f"{a.cell}.gds"
    return outcome(a.cell, lambda: run(a.kit, a.cell, gds))


if __name__ == "__main__":
    sys.exit(main())
