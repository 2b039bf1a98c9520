"""laygo2 grids of a kit."""
from __future__ import annotations

import numpy as np

from ..primitives.geom import Drawing, as_template
from ..primitives.vias import add_via

# (grid name, vertical metal, horizontal metal, via between them)
ROUTING = (("r12", "m2", "m1", "via1"), ("r23", "m2", "m3", "via2"), ("r34", "m4", "m3", "via3"))


def pitch(kit, metal: str) -> int:
    w, s = kit.track[metal]
    return w + s


def via_template(kit, via: str):
    def draw(params):
        d = Drawing()
        add_via(kit, d, via, 0, 0)
        d.bbox = d.extent()
        return d
    return as_template(f"{kit.name}_{via}", draw)


def make_grids(kit) -> dict:
    from laygo2.object.grid import CircularMapping as CM
    from laygo2.object.grid import CircularMappingArray as CMA
    from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

    out = {}
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    out["placement"] = PlacementGrid(
        name=f"{kit.name}_placement",
        vgrid=OneDimGrid(name="px", scope=[0, px], elements=[0]),
        hgrid=OneDimGrid(name="py", scope=[0, py], elements=[0]))
    for name, vm, hm, via in ROUTING:
        # m1 straps sit on the row grid and m3 tracks on every other row line, so a vertical m2
        # route meets both in a via; m4 takes every other m2 line, so that an m3 track reaches it
        vp = pitch(kit, vm) if vm == "m2" else 2 * px
        gv = OneDimGrid(name=f"{name}_x", scope=[0, vp], elements=[px // 2])
        if hm == "m1":
            gh = OneDimGrid(name=f"{name}_y", scope=[0, py], elements=[0])
        else:
            gh = OneDimGrid(name=f"{name}_y", scope=[0, 2 * py], elements=[py])
        tvia = via_template(kit, via)
        out[name] = RoutingGrid(
            name=f"{kit.name}_{name}", vgrid=gv, hgrid=gh,
            vwidth=CM([kit.track[vm][0]]), hwidth=CM([kit.track[hm][0]]),
            vextension=CM([kit.track[vm][0] // 2]), hextension=CM([kit.track[hm][0] // 2]),
            vlayer=CM([[vm, "drawing"]], dtype=object), hlayer=CM([[hm, "drawing"]], dtype=object),
            pin_vlayer=CM([[vm, "pin"]], dtype=object), pin_hlayer=CM([[hm, "pin"]], dtype=object),
            viamap=CMA(elements=np.array([[tvia]], dtype=object), dtype=object),
            primary_grid="horizontal", xcolor=CM([None], dtype=object),
            ycolor=CM([None], dtype=object),
            vextension0=CM([kit.track[vm][0] // 2]), hextension0=CM([kit.track[hm][0] // 2]))
    return out


_WIDTH = {"m1": "m1.1", "m2": "m2.1", "m3": "m3.1", "m4": "m4.1"}
_SPACE = {"m1": "m1.2", "m2": "m2.2", "m3": "m3.2", "m4": "m4.2"}
_VIA_METALS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}


def check(kit) -> list:
    """What of the kit's grids breaks its rules, one line each (empty when all hold)."""
    from ..primitives.vias import via_pad
    r = kit.rules
    bad = []
    for metal, (w, s) in kit.track.items():
        if w < r[_WIDTH[metal]]:
            bad.append(f"{metal} track width {w} nm < {_WIDTH[metal]} {r[_WIDTH[metal]]} nm")
        if s < r[_SPACE[metal]]:
            bad.append(f"{metal} track space {s} nm < {_SPACE[metal]} {r[_SPACE[metal]]} nm")
    for via, (lo, hi) in _VIA_METALS.items():
        size, plo, phi = via_pad(kit, via)
        if plo > kit.track[lo][0]:
            bad.append(f"{via} pad on {lo} ({plo} nm) is wider than its track ({kit.track[lo][0]} nm)")
        if phi > kit.track[hi][0]:
            bad.append(f"{via} pad on {hi} ({phi} nm) is wider than its track ({kit.track[hi][0]} nm)")
    cpp = r["poly.1a"] + 2 * r["licon.11"] + r["licon.1"]
    if kit.place_pitch_nm != cpp:
        bad.append(f"placement x pitch {kit.place_pitch_nm} nm is not the contacted poly pitch {cpp} nm")
    if kit.place_pitch_nm != pitch(kit, "m2"):
        bad.append(f"placement x pitch {kit.place_pitch_nm} nm is not the m2 pitch {pitch(kit, 'm2')} nm")
    if 2 * kit.row_pitch_nm != pitch(kit, "m3"):
        bad.append(f"placement y pitch {kit.row_pitch_nm} nm is not half the m3 pitch "
                   f"{pitch(kit, 'm3')} nm")
    if 2 * kit.place_pitch_nm < pitch(kit, "m4"):
        bad.append(f"two m2 pitches ({2 * kit.place_pitch_nm} nm) are under the m4 pitch "
                   f"{pitch(kit, 'm4')} nm")
    return bad
