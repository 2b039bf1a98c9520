"""The binary-weighted MIM array as a library call (SKY130, no simulator)."""
import math
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import pytest

import mim_trace

from betweenkitsgmc import build
from betweenkitsgmc import netlist as nl
from betweenkitsgmc.export import export
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.primitives import caparray, library
from betweenkitsgmc.primitives.geom import LayoutError

KIT = get_kit("sky130")
CASES = Path(__file__).resolve().parent / "cases" / "caparray_primitive"
PORTS = {"t1", "t2", "t4", "t8", "b"}
SIDES = [8.0, 5.0]


def trace(drawing, labels):
    """(plates, overlap) of the drawing. plates holds (top net, bottom net, x, y) of every capm,
    traced as Magic joins it: via3 on capm joins m4 to the top plate, via3 elsewhere joins m4 to
    m3. overlap(net, role, other net) is the area of the net's role shapes over the other net's
    m3, in nm2."""
    l2n, layer, plates = mim_trace.trace(drawing, labels)
    nets = {net.expanded_name(): net for net in l2n.netlist().top_circuit().each_net()}

    def overlap(net, role, other):
        shapes = l2n.shapes_of_net(nets[net], layer[role], True).merged()
        under = l2n.shapes_of_net(nets[other], layer["m3"], True).merged()
        return (shapes & under).area()

    return plates, overlap


def groups(plates):
    out = {}
    for top, bottom, x, y in plates:
        out.setdefault("dummy" if top == bottom else top, []).append((x, y))
    return out


def test_each_call_returns_a_laygo2_design():
    print("make caparray at the reference and at side 5 um")
    assert isinstance(caparray.make("sky130"), lo.Design)
    assert isinstance(caparray.make(KIT, side=5.0), lo.Design)


@pytest.mark.parametrize("side", SIDES)
def test_sizes_and_port_labels(side, tmp_path):
    design, drawing, labels, info = library.draw("caparray", KIT, {"side": side})
    area = info["width_um"] * info["height_um"]
    print(f"side {side} um: {info['width_um']:.2f} x {info['height_um']:.2f} um, {area:.0f} um2")
    caps = [r for r in drawing.rects if r[0] == "capm"]
    nm = round(side * 1000)
    assert {(r[3] - r[1], r[4] - r[2]) for r in caps} == {(nm, nm)}
    assert len(caps) == 21 and info["devices"] == 15
    assert drawing.bbox == (0, 0, round(info["width_um"] * 1000), round(info["height_um"] * 1000))
    x0, y0, x1, y1 = drawing.bbox
    assert all(x0 <= r[1] and y0 <= r[2] and r[3] <= x1 and r[4] <= y1 for r in drawing.rects)
    assert {"devices", "dummies", "routing"} <= set(info["shares"])
    assert sum(info["shares"].values()) <= area * 1.001

    # one label per port, each on its own m3
    assert sorted(net for net, *_ in labels) == sorted(PORTS)
    m3 = [r for r in drawing.rects if r[0] == "m3"]
    for net, metal, x, y in labels:
        assert metal == "m3", net
        assert any(r[1] <= x <= r[3] and r[2] <= y <= r[4] for r in m3), f"label {net} off m3"

    # the written GDS holds exactly those texts on the m3 label layer
    gds = tmp_path / "caparray.gds"
    export(KIT, design, "caparray", str(gds))
    ly = kdb.Layout()
    ly.read(str(gds))
    texts = []
    for li in ly.layer_indexes():
        info_li = ly.get_info(li)
        for shape in ly.top_cell().shapes(li).each(kdb.Shapes.STexts):
            texts.append((shape.text.string, (info_li.layer, info_li.datatype)))
    print(f"side {side} um: labels {sorted(texts)}")
    assert sorted(t for t, _ in texts) == sorted(PORTS)
    assert {layer for _, layer in texts} == {KIT.layer("m3_label")}


def test_reference_build_writes_the_netlist(tmp_path):
    r = build.build("sky130", "caparray", out=tmp_path)
    netlist = r["spice"].read_text()
    print(f"caparray: {r['width_um']} x {r['height_um']} um")
    assert ".subckt caparray t1 t2 t4 t8 b" in netlist
    assert "XC1_1 t1 b sky130_fd_pr__cap_mim_m3_1 w=8 l=8" in netlist
    assert netlist.count("sky130_fd_pr__cap_mim_m3_1 w=8 l=8") == 15


@pytest.mark.parametrize("side", SIDES)
def test_groups_and_dummies_read_back(side):
    _, drawing, labels, _ = library.draw("caparray", KIT, {"side": side})
    plates, _ = trace(drawing, labels)
    found = groups(plates)
    counts = {net: len(units) for net, units in found.items()}
    print(f"side {side} um: units per top net {counts}")
    assert counts == {"t1": 1, "t2": 2, "t4": 4, "t8": 8, "dummy": 6}
    assert {bottom for _, bottom, _, _ in plates} == {"b"}

    # dummies fill both end columns, one per row
    xs = sorted({x for _, _, x, _ in plates})
    rows = sorted({y for _, _, _, y in plates})
    assert sorted(found["dummy"]) == sorted((x, y) for x in (xs[0], xs[-1]) for y in rows)


@pytest.mark.parametrize("side", SIDES)
def test_every_group_is_centred_on_the_array(side):
    _, drawing, labels, _ = library.draw("caparray", KIT, {"side": side})
    plates, _ = trace(drawing, labels)
    found = groups(plates)
    centre = tuple(sum(p[i] for p in (q[2:] for q in plates)) / len(plates) for i in (0, 1))
    for net in ("t1", "t2", "t4", "t8"):
        units = found[net]
        centroid = tuple(sum(u[i] for u in units) / len(units) for i in (0, 1))
        print(f"side {side} um: {net} centroid {centroid}, array centre {centre}")
        assert centroid == pytest.approx(centre, abs=1)

    # a group in both outer rows has the same centroid in each
    rows = sorted({y for _, _, _, y in plates})
    for net in ("t4", "t8"):
        outer = [[x for x, y in found[net] if y == row] for row in (rows[0], rows[-1])]
        assert outer[0] and outer[1], net
        assert sum(outer[0]) / len(outer[0]) == pytest.approx(sum(outer[1]) / len(outer[1]), abs=1)


def test_no_top_plate_wire_runs_under_or_over_a_plate_but_its_own_spine():
    _, drawing, labels, _ = library.draw("caparray", KIT)
    _, overlap = trace(drawing, labels)
    spine = {}
    for net, units in (("t1", 1), ("t2", 2), ("t4", 4), ("t8", 8)):
        assert overlap(net, "m2", "b") == 0, f"{net} m2 runs under a bottom plate"
        spine[net] = overlap(net, "m4", "b") / units
    print(f"m4 over the bottom plates per unit, nm2: {spine}")
    assert len(set(spine.values())) == 1


@pytest.mark.parametrize("params,message", [
    ({"side": 0}, "side = 0 is not a positive length"),
    ({"side": -8.0}, "side = -8.0 is not a positive length"),
    ({"side": "x"}, "side = 'x' is not a positive length"),
    ({"side": None}, "side = None is not a positive length"),
    ({"side": True}, "side = True is not a positive length"),
    ({"side": math.nan}, "side = nan is not a positive length"),
    ({"side": 0.5}, "side = 0.5 um is under capm.1"),
    ({"side": 8.0021}, "side = 8.0021 um is off the 5 nm grid"),
    ({"w": 8.0}, "no parameter w"),
])
def test_bad_parameters_fail_by_name(params, message):
    print(f"make caparray with {params}")
    with pytest.raises(LayoutError, match=message):
        caparray.make(KIT, **params)


@pytest.mark.parametrize("case,message", [
    ("caparray_seven", "7 on t8; the array takes groups of 1, 2, 4, 8 units"),
    ("caparray_mixed", "the units differ in size"),
    ("caparray_split", "bottom plates lie on b, c"),
])
def test_a_netlist_it_cannot_lay_out_fails(case, message):
    net = nl.load(case, KIT, {"side": 8.0}, netlist_dir=CASES)
    with pytest.raises(LayoutError, match=message):
        caparray.layout(KIT, net, {"side": 8.0})


def test_a_kit_named_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        caparray.make("nokit")
