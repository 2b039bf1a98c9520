"""MIM units and the capacitor arrays of H1 (SKY130, no simulator)."""
import json
import math
from pathlib import Path

import klayout.db as kdb
import pytest

import mim_trace

from betweenkitsgmc import build
from betweenkitsgmc import netlist as nl
from betweenkitsgmc.cells import cap_array, cap_c1, cap_c2
from betweenkitsgmc.export import export
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.kits.grids import make_grids
from betweenkitsgmc.primitives.geom import LayoutError
from betweenkitsgmc.primitives.mim import draw_mim

KIT = get_kit("sky130")
CASES = Path(__file__).resolve().parent / "cases"
PARAMS = json.loads((CASES / "cap_units.json").read_text())["params"]
CELLS = {"cap_c1": (cap_c1, "w_cu1"), "cap_c2": (cap_c2, "w_cu2")}


def on_lines(v, g):
    period = int(g.range[1] - g.range[0])
    return any((v - int(e)) % period == 0 for e in g.elements)


def inside(drawing):
    x0, y0, x1, y1 = drawing.bbox
    return all(x0 <= r[1] and y0 <= r[2] and r[3] <= x1 and r[4] <= y1 for r in drawing.rects)


def array(cell):
    module, _ = CELLS[cell]
    return module.layout(KIT, nl.load(cell, KIT, PARAMS))


def plates(drawing, labels):
    """(top net, bottom net, x, y of the centre) of every capm, traced through the drawing:
    via3 on capm joins m4 to the top plate, via3 elsewhere joins m4 to m3."""
    l2n, layer, found = mim_trace.trace(drawing, labels)
    areas = {}
    for net in l2n.netlist().top_circuit().each_net():
        for role in ("m2", "m3", "m4"):
            region = l2n.shapes_of_net(net, layer[role], True)
            areas[(net.expanded_name(), role)] = region.merged().area()
    return found, areas


# unit

@pytest.mark.parametrize("side", [1000, 10000, 11360, 15000, 25000])
@pytest.mark.parametrize("centred", [False, True])
def test_unit_keeps_the_template_conventions(side, centred):
    d = draw_mim(KIT, side, side, centred=centred)
    r23 = make_grids(KIT)["r23"]
    x0, y0, x1, y1 = d.bbox
    assert (x0, y0) == (0, 0)
    assert x1 % KIT.place_pitch_nm == 0 and y1 % sum(KIT.track["m3"]) == 0
    assert inside(d)
    caps = [r for r in d.rects if r[0] == "capm"]
    assert [(r[3] - r[1], r[4] - r[2]) for r in caps] == [(side, side)]
    assert set(d.straps) == {"top", "bot"}
    half = KIT.track["m2"][0] // 2
    for name, s in d.straps.items():
        assert s.layer in ("m1", "m2"), name
        assert on_lines((s.y0 + s.y1) // 2, r23.hgrid), f"strap {name} off the strap lines"
        tracks = [x for x in range(s.x0 + half, s.x1 - half + 1) if on_lines(x, r23.vgrid)]
        assert tracks, f"strap {name} holds no whole m2 track"
    top, bot = d.straps["top"], d.straps["bot"]
    assert top.x0 > bot.x1 or bot.x0 > top.x1, "a vertical m2 from one strap would cross the other"
    if centred:
        cap = caps[0]
        assert abs(cap[2] - (y1 - cap[4])) <= 5


@pytest.mark.parametrize("w,l,msg", [
    (995, 5000, "under capm.1"),          # 5 nm under capm.1 (1000 nm)
    (5000, 995, "under capm.1"),
    ("11.4um", 5000, "length in nm"),
    (None, 5000, "length in nm"),
    (True, 5000, "length in nm"),
    (11400.5, 5000, "whole number"),
    (math.nan, 5000, "whole number"),
    (11402, 5000, "off the 5 nm"),
])
def test_unit_refuses_bad_sides(w, l, msg):
    with pytest.raises(LayoutError, match=msg):
        draw_mim(KIT, w, l)


def test_unit_at_capm_1_is_drawn():
    cap = next(r for r in draw_mim(KIT, 1000, 1000).rects if r[0] == "capm")
    assert (cap[3] - cap[1], cap[4] - cap[2]) == (1000, 1000)


# arrays

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_array_builds_with_its_sizes_and_ports(cell, tmp_path):
    design, drawing, labels, info = array(cell)
    side = round(PARAMS[CELLS[cell][1]] * 1000)
    caps = [r for r in drawing.rects if r[0] == "capm"]
    assert {(r[3] - r[1], r[4] - r[2]) for r in caps} == {(side, side)}
    assert info["devices"] == 4
    assert drawing.bbox == (0, 0, round(info["width_um"] * 1000), round(info["height_um"] * 1000))
    assert inside(drawing)
    area = info["width_um"] * info["height_um"]
    assert sum(info["shares"].values()) <= area * 1.001
    print(f"{cell}: {info['width_um']:.2f} x {info['height_um']:.2f} um, {area:.0f} um2")
    assert {(net, metal) for net, metal, _, _ in labels} == {("a", "m3"), ("b", "m3")}
    gds = tmp_path / f"{cell}.gds"
    export(KIT, design, cell, str(gds))
    ly = kdb.Layout()
    ly.read(str(gds))
    label_layer = ly.find_layer(*KIT.layer("m3_label"))
    texts = {t.string for t in kdb.Texts(ly.top_cell().begin_shapes_rec(label_layer))}
    assert texts == {"a", "b"}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_array_is_a_common_centroid_with_a_dummy_at_each_end(cell):
    _, drawing, labels, _ = array(cell)
    found, _ = plates(drawing, labels)
    half_a = [(x, y) for top, bot, x, y in found if (top, bot) == ("a", "b")]
    half_b = [(x, y) for top, bot, x, y in found if (top, bot) == ("b", "a")]
    dummies = [(x, top) for top, bot, x, y in found if top == bot]
    print(f"{cell}: plates {[(t, b) for t, b, _, _ in found]}")
    assert len(half_a) == len(half_b) == 2 and len(dummies) == 2
    assert len(found) == 6
    centroid = [tuple(sum(p[i] for p in half) / len(half) for i in (0, 1)) for half in (half_a, half_b)]
    assert centroid[0] == centroid[1]
    xs = sorted(x for _, _, x, _ in found)
    assert {x for x, _ in dummies} == {xs[0], xs[-1]}
    assert {top for _, top in dummies} == {"a", "b"}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_both_nets_carry_the_same_metal(cell):
    _, drawing, labels, _ = array(cell)
    _, areas = plates(drawing, labels)
    for role in ("m2", "m3", "m4"):
        assert areas[("a", role)] == areas[("b", role)], role


@pytest.mark.parametrize("case,msg", [
    ("cap_odd", "same even count"),
    ("cap_mixed", "differ in size"),
    ("cap_stray", "every unit lies across a and b"),
])
def test_array_refuses_a_netlist_it_cannot_balance(case, msg):
    net = nl.load(case, KIT, netlist_dir=CASES / "cap_array")
    with pytest.raises(LayoutError, match=msg):
        cap_array.layout(KIT, net)


def test_a_kit_named_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        build.build("nokit", "cap_c1")
