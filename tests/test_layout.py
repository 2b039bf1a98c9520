"""Templates, the row-and-channel generator, export and the build report (SKY130, no simulator)."""
import klayout.db as kdb
import pytest

from betweenkitsgmc import build
from betweenkitsgmc.cells.engine import Device, Floorplan, build_cell
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.primitives.geom import LayoutError
from betweenkitsgmc.primitives.mos import draw_finger_row
from betweenkitsgmc.primitives.taps import draw_tap_ring

KIT = get_kit("sky130")


def count(d, role):
    return sum(1 for r in d.rects if r[0] == role)


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_finger_row_has_a_dummy_at_each_end(nf):
    d = draw_finger_row(KIT, "nmos", 420 * nf, 500, nf)
    polys = [r for r in d.rects if r[0] == "poly"]
    # Distinct stripe x positions over the diffusion: nf fingers plus two dummies.
    diff = [r for r in d.rects if r[0] == "diff"][0]
    stripes = {(r[1], r[3]) for r in polys if r[2] <= diff[2] and r[4] >= diff[4] and r[3] - r[1] == 500}
    assert len(stripes) == nf + 2
    assert set(d.straps) == {"S", "D", "G"}
    assert d.bbox[2] % KIT.place_pitch_nm == 0


@pytest.mark.parametrize("w,l,nf,msg", [
    (1000, 500, 3, "does not split"),        # 1000 nm over 3 fingers is off the grid
    (800, 500, 2, "under the kit's minimum"),  # 400 nm fingers, 20 nm under 420 nm
    (1000, 140, 1, "poly.1a"),               # L 10 nm under poly.1a
    (1000, 500, 0, "at least 1"),
])
def test_finger_row_refuses_bad_sizes(w, l, nf, msg):
    with pytest.raises(LayoutError, match=msg):
        draw_finger_row(KIT, "nmos", w, l, nf)


def test_finger_row_refuses_unknown_kind():
    with pytest.raises(LayoutError, match="nmos or pmos"):
        draw_finger_row(KIT, "nfet", 1000, 500, 2)


def test_tap_ring_is_closed_and_refuses_a_tiny_opening():
    d = draw_tap_ring(KIT, "ptap", 3000, 2000)
    reg = kdb.Region([kdb.Box(*r[1:]) for r in d.rects if r[0] == "tap"]).merged()
    assert reg.count() == 1 and reg.holes() is not None
    hull = kdb.Region(reg.bbox())
    assert (hull - reg).count() == 1          # one hole: the ring is a closed loop
    with pytest.raises(LayoutError, match="difftap.3"):
        draw_tap_ring(KIT, "ptap", 260, 2000)


def _two_devices():
    return [Device("XM1", "nmos", {"d": "a", "g": "b", "s": "vss", "b": "vss"}, 1.0, 0.5, 2),
            Device("XM2", "pmos", {"d": "a", "g": "c", "s": "vdd", "b": "vdd"}, 1.0, 0.5, 2)]


def test_a_net_without_a_track_stops_the_build_with_its_name():
    plan = Floorplan(nmos=["XM1"], pmos=["XM2"], tracks=4)
    with pytest.raises(LayoutError, match="net vss has no track"):
        build_cell(KIT, "t", ["a", "b", "c", "vdd", "vss"], _two_devices(), plan)


def test_floorplan_must_place_every_device_and_only_those():
    with pytest.raises(LayoutError, match="does not place XM2"):
        build_cell(KIT, "t", ["a"], _two_devices(), Floorplan(nmos=["XM1"], pmos=[]))
    with pytest.raises(LayoutError, match="names XM9"):
        build_cell(KIT, "t", ["a"], _two_devices(), Floorplan(nmos=["XM1", "XM9"], pmos=["XM2"]))


def test_a_body_off_the_rails_is_refused():
    devs = _two_devices()
    devs[0].pins["b"] = "a"
    with pytest.raises(LayoutError, match="XM1 body on a"):
        build_cell(KIT, "t", ["a"], devs, Floorplan(nmos=["XM1"], pmos=["XM2"]))


def test_cell_labels_every_port_on_metal(tmp_path):
    r = build.build("sky130", "opamp", out=tmp_path)
    ly = kdb.Layout()
    ly.read(str(r["gds"]))
    top = ly.top_cell()
    texts = {t.string for li in ly.layer_indexes() for t in kdb.Texts(top.begin_shapes_rec(li))}
    assert texts == {"inp", "inn", "out", "vbp", "vdd", "vss"}
    rep = r["report"].read_text()
    assert "exporter: klayout.db" in rep and "laygo2" in rep


def test_gm_cell_input_devices_sit_in_a_ring_of_their_own():
    from betweenkitsgmc import netlist as nl
    from betweenkitsgmc.cells import gm_cell
    devices, plan = gm_cell.floorplan(nl.load("gm_cell", KIT))
    items = [it for n_items, _ in plan.bands for it in n_items] if isinstance(plan.bands, list) \
        else plan.nmos
    rings = [it for it in items if isinstance(it, tuple)]
    assert rings == [("ring", ["XM1", "XM2", "XM3", "XM4"])]


def test_unknown_cell_is_refused():
    with pytest.raises(LayoutError, match="no generator for cell 'nocell'"):
        build.build("sky130", "nocell")


def test_long_device_has_shorter_dummies():
    from betweenkitsgmc.primitives.mos import DUMMY_L_MAX_NM
    d = draw_finger_row(KIT, "nmos", 500, 8000, 1)
    diff = [r for r in d.rects if r[0] == "diff"][0]
    widths = sorted(r[3] - r[1] for r in d.rects
                    if r[0] == "poly" and r[2] <= diff[2] and r[4] >= diff[4])
    assert widths == [DUMMY_L_MAX_NM, DUMMY_L_MAX_NM, 8000]


def test_explicit_bands_keep_their_devices_together():
    devs = _two_devices() + [Device("XM3", "nmos", {"d": "c", "g": "b", "s": "vss", "b": "vss"},
                                    1.0, 0.5, 2)]
    plan = Floorplan(nmos=[], pmos=[], bands=[(["XM1"], ["XM2"]), (["XM3"], [])])
    design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "c", "vdd", "vss"], devs, plan)
    assert info["bands"] == 2 and info["m4_lines"] >= 3   # b, c, vss and vdd span both bands
