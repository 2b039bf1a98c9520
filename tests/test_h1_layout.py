"""H1 laid out whole: the cores' port escapes, the block's floorplan, rings and labels."""
import shutil

import klayout.db as kdb
import pytest

from betweenkitsgmc import build, netlist
from betweenkitsgmc.cells import resonator_h1, route
from betweenkitsgmc.cells.common import draw
from betweenkitsgmc.cells.engine import Device, Floorplan, build_cell
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.primitives.geom import LayoutError

KIT = get_kit("sky130")
PORTS = ["inp", "inn", "outp", "outn", "vc", "vcm", "ibias", "vdd", "vss"]


@pytest.fixture(scope="module")
def params(sizing_data):
    return sizing_data["h1"]["design"]["params"]


@pytest.fixture(scope="module")
def block(params, tmp_path_factory):
    """resonator_h1 built into a temporary build folder: (build result, report text)."""
    out = tmp_path_factory.mktemp("h1_block")
    print("\nbuilding resonator_h1")
    result = build.build("sky130", "resonator_h1", out=out)
    return result, result["report"].read_text()


@pytest.mark.parametrize("cell", ["gm_core1", "gm_core2"])
def test_every_port_of_a_core_leaves_at_its_bottom_edge_on_m4(cell, params):
    net = netlist.load(cell, KIT, params)
    design, drawing, labels, info = draw(KIT, net)
    px, py = KIT.place_pitch_nm, KIT.row_pitch_nm
    assert sorted(p for p, *_ in labels) == sorted(net.top_cell.ports)
    xs = set()
    for port, metal, x, y in labels:
        assert metal == "m4" and y == py, f"{cell}.{port} is labelled on {metal} at y = {y}"
        assert (x - px // 2) % (2 * px) == 0, f"{cell}.{port} is off the m4 columns"
        xs.add(x)
        m4 = [r for r in drawing.rects if r[0] == "m4" and r[1] <= x <= r[3] and r[2] <= y <= r[4]]
        assert m4, f"{cell}.{port}: no m4 under its label"
    assert len(xs) == len(labels), f"{cell}: two ports share an m4 line"


def _dev(name, kind, d, g, s, w=1.0, l=0.5, nf=2):
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": "vss" if kind == "nmos" else "vdd"}, w, l, nf)


def test_a_riser_keeps_off_a_mim_only_in_the_bands_it_crosses():
    from betweenkitsgmc.cells import place
    # a in band 0 only and escaped; c spans both bands; the MIM sits in band 1
    devs = [_dev("XM1", "nmos", "a", "c", "vss"), _dev("XM2", "nmos", "c", "c", "vss"),
            Device("XC1", "mim", {"top": "c", "bot": "vss"}, 10.0, 10.0)]
    plan = Floorplan(bands=[(["XM1"], []), (["XM2", "XC1"], [])], escape=True)
    by = {d.name: d for d in devs}
    pl = place.place_rows(KIT, "t", by, plan, "vss", "vdd")
    ro = route.assign_stubs(KIT, pl, ["a", "c"])
    route.assign_risers(KIT, pl, ro, ["a", "c"], escape=True)
    assert ro.escapes == {"a", "c"}
    mim = next(it for it in pl.items() if it.name == "XC1")
    px = KIT.place_pitch_nm
    lo, hi = mim.m * px, mim.m * px + mim.drawing.bbox[2]
    x_c = ro.risers["c"] * px + px // 2
    margin = KIT.track["m4"][0] // 2 + KIT.track["m4"][1]
    assert not lo - margin < x_c < hi + margin, "the riser of c runs over the MIM of its band"
    # without escape, a single-band net has no riser
    ro2 = route.assign_stubs(KIT, pl, ["a", "c"])
    route.assign_risers(KIT, pl, ro2, ["a", "c"])
    assert "a" not in ro2.risers and not ro2.escapes


def test_the_block_is_labelled_ringed_and_reported(block):
    result, report = block
    ly = kdb.Layout()
    ly.read(str(result["gds"]))
    top = ly.top_cell()
    assert top.name == "resonator_h1" and len(ly.top_cells()) == 1
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for shape in top.shapes(li).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert sorted(labels) == sorted(PORTS), f"top-cell labels: {sorted(labels)}"
    assert set(labels.values()) == {KIT.layer("m3_label")}
    # the outermost tap is one closed loop around everything else
    tap = kdb.Region(top.begin_shapes_rec(ly.find_layer(*KIT.layer("tap")))).merged()
    ring = max(tap.each(), key=lambda p: p.bbox().area())
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    inside = kdb.Region(top.begin_shapes_rec(ly.find_layer(*KIT.layer("diff"))))
    assert (inside - hole).is_empty(), "a device lies outside the block ring"
    for part in ("budget:", "XCORE1 (gm_core1)", "XCORE2 (gm_core2)", "the rest (C, R, rings",
                 "XR1: res_r1", "XC2: cap_c2", "area:"):
        assert part in report, f"the report has no '{part}'"


def test_the_inner_rings_of_both_cores_survive_in_the_block(block):
    result, _ = block
    ly = kdb.Layout()
    ly.read(str(result["gds"]))
    tap = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*KIT.layer("tap")))).merged()
    loops = [p for p in tap.each() if p.holes() >= 1]
    # the block ring, each core's triode ring and each resistor's ring
    assert len(loops) >= 5, f"{len(loops)} closed tap loops"


def _case(tmp_path, old, new):
    """netlists/ copied with one line of resonator_h1.spice changed."""
    folder = tmp_path / "netlists"
    shutil.copytree(netlist.NETLISTS, folder)
    path = folder / "resonator_h1.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("old,new,message", [
    ("XR2 outp outn vss res_r2\n", "XR2 outp outn vss res_r2\nXR3 outp outn vss res_r2\n",
     "no place for XR3"),
    ("XR2 outp outn vss res_r2\n", "", "places XR2, not in the netlist"),
    ("XC2 outp outn cap_c2\n", "XC2 outp outn cap_c2\nXC9 outp outn mim w=5 l=5\n",
     "XC9 is a mim; the block places cells only"),
])
def test_the_floorplan_refuses_a_netlist_it_has_no_place_for(old, new, message, params, tmp_path):
    net = netlist.load("resonator_h1", KIT, params, netlist_dir=_case(tmp_path, old, new))
    with pytest.raises(LayoutError, match=message):
        resonator_h1.layout(KIT, net)
