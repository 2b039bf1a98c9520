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
    with pytest.raises(LayoutError, match="one of nmos, pmos, pmos_lvt"):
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
    ports = ["a", "b", "c", "vdd", "vss"]
    *_, info = build_cell(KIT, "t", ports, _two_devices(), Floorplan(nmos=["XM1"], pmos=["XM2"]))
    need = info["tracks"]
    assert 1 < need < 5                 # five nets, some sharing a track
    build_cell(KIT, "t", ports, _two_devices(), Floorplan(nmos=["XM1"], pmos=["XM2"], tracks=need))
    with pytest.raises(LayoutError, match=r"net \w+ has no track in the channel of band 0"):
        build_cell(KIT, "t", ports, _two_devices(),
                   Floorplan(nmos=["XM1"], pmos=["XM2"], tracks=need - 1))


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


# the grid-aligned templates and the placement and routing steps

def _on_lines(d):
    """Every strap centred on a row line, the box whole pitches from (0, 0)."""
    px, py = KIT.place_pitch_nm, KIT.row_pitch_nm
    assert d.bbox[:2] == (0, 0) and d.bbox[2] % px == 0 and d.bbox[3] % py == 0
    return all((s.y0 + s.y1) % (2 * py) == 0 for s in d.straps.values())


@pytest.mark.parametrize("kind,w,l,nf", [("nmos", 500, 20000, 1), ("pmos", 2000, 500, 2),
                                         ("pmos_lvt", 20700, 2000, 12), ("nmos", 3800, 500, 1)])
def test_finger_row_straps_sit_on_row_lines(kind, w, l, nf):
    assert _on_lines(draw_finger_row(KIT, kind, w, l, nf))


def test_strips_and_rings_sit_on_row_lines():
    from betweenkitsgmc.primitives.taps import draw_tap_strip
    assert _on_lines(draw_tap_strip(KIT, "ptap", 8600))
    assert _on_lines(draw_tap_strip(KIT, "ntap", 8600))
    assert _on_lines(draw_tap_ring(KIT, "ptap", 8600, 3200))


def test_low_threshold_row_marks_its_gates_with_margin():
    d = draw_finger_row(KIT, "pmos_lvt", 4000, 1000, 2)
    lvtn = [r for r in d.rects if r[0] == "lvtn"]
    diff = [r for r in d.rects if r[0] == "diff"][0]
    assert len(lvtn) == 1
    e = KIT.rules["lvtn.4b"]
    _, x0, y0, x1, y1 = lvtn[0]
    assert x0 <= diff[1] - e and y0 <= diff[2] - e and x1 >= diff[3] + e and y1 >= diff[4] + e
    assert not any(r[0] == "lvtn" for r in draw_finger_row(KIT, "pmos", 4000, 1000, 2).rects)


def _dev(name, kind, d, g, s, w=1.0, l=0.5, nf=2):
    body = "vss" if kind == "nmos" else "vdd"
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": body}, w, l, nf)


def test_a_split_device_becomes_equal_parallel_parts():
    from betweenkitsgmc.cells import place
    dev = _dev("XM1", "nmos", "a", "b", "vss", w=4.0, l=1.0, nf=4)
    parts = place.device_items(KIT, dev, parts=2)
    assert [p.name for p in parts] == ["XM1#1", "XM1#2"]
    assert all(p.params == {"w": 2000, "l": 1000, "nf": 2} and p.nets["D"] == "a" for p in parts)
    with pytest.raises(LayoutError, match="XM1: 4 fingers .* do not split into 3"):
        place.device_items(KIT, dev, parts=3)


def test_flipped_bands_share_their_strips_and_parts_are_placed():
    devs = [_dev("XM1", "nmos", "a", "b", "vss", w=4.0, nf=4), _dev("XM2", "pmos", "a", "c", "vdd"),
            _dev("XM3", "nmos", "c", "b", "vss"), _dev("XM4", "pmos", "c", "a", "vdd")]
    plan = Floorplan(bands=[(["XM1#1", "XM1#2"], ["XM2"]), (["XM3"], ["XM4"])], split={"XM1": 2})
    design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "c", "vdd", "vss"], devs, plan)
    names = [n for n in design]
    assert sum(n.startswith(("ptap_", "ntap_")) for n in names) == 3
    assert {"XM1_1", "XM1_2"} <= set(names)
    assert info["bands"] == 2 and info["m4_lines"] >= 3


def test_nets_with_apart_spans_share_a_track_in_either_order():
    from betweenkitsgmc.cells import place, route
    for order in (["XM1", "XM9", "XM2"], ["XM2", "XM9", "XM1"]):
        devs = [_dev("XM1", "nmos", "a", "a", "vss"), _dev("XM2", "nmos", "b", "b", "vss"),
                _dev("XM9", "nmos", "vss", "vss", "vss", w=20.0, l=4.0, nf=4)]
        by = {d.name: d for d in devs}
        pl = place.place_rows(KIT, "t", by, Floorplan(nmos=order), "vss", "vdd")
        ro = route.assign_stubs(KIT, pl, [])
        route.assign_risers(KIT, pl, ro)
        route.assign_tracks(KIT, pl, ro)
        # a and b sit at the two ends, the long device between them
        assert ro.tracks[(0, "a")] == ro.tracks[(0, "b")]


def test_rows_fill_their_implant_to_the_row_height():
    devs = [_dev("XM1", "nmos", "a", "b", "vss", w=0.5, l=20.0, nf=1),
            _dev("XM2", "nmos", "a", "b", "vss", w=3.8, l=0.5, nf=1)]
    plan = Floorplan(nmos=[["XM1", "XM2"]])
    design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "vss", "vdd"], devs, plan)
    tall = draw_finger_row(KIT, "nmos", 3800, 500, 1).bbox[3]
    strip = KIT.row_pitch_nm * 2
    row = kdb.Region(kdb.Box(0, strip, int(info["width_um"] * 1000), strip + tall))
    nsdm = kdb.Region([kdb.Box(*r[1:]) for r in cell.rects if r[0] == "nsdm"]).merged() & row
    # one implant box over the row: the shorter device left no notch
    assert nsdm.count() == 1 and nsdm.is_box()


def test_stacked_and_ringed_rows_keep_their_places():
    devs = [_dev(f"XM{i}", "nmos", "a", "b", "vss") for i in range(1, 5)]
    plan = Floorplan(nmos=[("ring", [["XM1", "XM2"], ["XM3"]]), ("stack", [["XM4"], [2]])])
    design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "vss", "vdd"], devs, plan)
    xy = {n: tuple(int(v) for v in design[n].xy) for n in ("XM1", "XM2", "XM3", "XM4")}
    assert xy["XM1"][1] == xy["XM2"][1] < xy["XM3"][1]      # two rows in the ring
    assert xy["XM2"][0] > xy["XM1"][0] == xy["XM3"][0]
    with pytest.raises(LayoutError, match="a ring or a stack, not 'box'"):
        build_cell(KIT, "t", ["a"], devs, Floorplan(nmos=[("box", ["XM1"]), "XM2", "XM3", "XM4"]))


def test_design_places_on_the_grid_and_routes_on_tracks():
    import laygo2.object as lo
    design, cell, labels, info = build_cell(
        KIT, "t", ["a", "b", "c", "vdd", "vss"], _two_devices(), Floorplan(nmos=["XM1"], pmos=["XM2"]))
    px, py = KIT.place_pitch_nm, KIT.row_pitch_nm
    routes = 0
    for name, obj in design.items():
        if isinstance(obj, lo.VirtualInstance) and not name.startswith("NoName"):
            x, y = (int(v) for v in obj.xy)
            assert x % px == 0 and y % py == 0 or (x - px // 2) % px == 0, name
        if isinstance(obj, lo.Rect) and obj.layer[0] in ("m2", "m3", "m4"):
            routes += 1
            (x0, y0), (x1, y1) = obj.xy
            if x0 == x1:
                assert (x0 - px // 2) % px == 0            # vertical m2 or m4 on an m2 line
            else:
                assert (y0 - py) % (2 * py) == 0            # m3 on a track
    assert routes >= info["stubs"]


def test_export_draws_a_route_at_its_full_width(tmp_path):
    import laygo2.object as lo
    from betweenkitsgmc.export import flatten
    from betweenkitsgmc.kits.grids import make_grids
    dsn = lo.Design(name="t", libname="x")
    dsn.route(grid=make_grids(KIT)["r23"], mn=[[2, 1], [2, 5]])
    (role, purpose, x0, y0, x1, y1), = flatten(dsn)[0]
    assert role == "m2" and x1 - x0 == KIT.track["m2"][0] and y1 - y0 == 4 * 640 + KIT.track["m2"][0]


def test_area_shares_match_a_hand_count():
    from betweenkitsgmc.primitives.taps import draw_tap_strip
    dev = _dev("XM1", "nmos", "a", "b", "vss", w=2.0, l=0.5, nf=2)
    design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "vss"], [dev], Floorplan(nmos=["XM1"]))
    d = draw_finger_row(KIT, "nmos", 2000, 500, 2)
    width = info["width_um"]
    assert info["shares"]["devices"] == pytest.approx(d.bbox[2] * d.bbox[3] / 1e6)
    strips = 2 * width * draw_tap_strip(KIT, "ptap", 1000).bbox[3] / 1e3
    assert info["shares"]["rings and taps"] == pytest.approx(strips)
    assert sum(info["shares"].values()) <= info["width_um"] * info["height_um"]


def test_area_lines_refuse_missing_or_excess_shares():
    line = build.area_lines({"width_um": 10, "height_um": 10, "shares": {"devices": 60, "routing": 30}})
    assert "area: 100 um2" in line and "devices 60 um2 (60.0 %)" in line and "unused 10 um2" in line
    with pytest.raises(LayoutError, match="101 um2, more than the cell's 100 um2"):
        build.area_lines({"width_um": 10, "height_um": 10, "shares": {"devices": 60, "routing": 41}})
    with pytest.raises(LayoutError, match="no area shares"):
        build.area_lines({"width_um": 10, "height_um": 10, "shares": {}})
    with pytest.raises(KeyError):
        build.area_lines({"width_um": 10, "height_um": 10})


def test_a_poly_resistor_keeps_a_column_from_a_finger_row_and_a_row_from_a_strip():
    devs = [_dev("XM1", "nmos", "a", "b", "vss"),
            Device("XR1", "rpoly", {"a": "a", "b": "c"}, 0.69, 7.0)]
    for order in (["XM1", "XR1"], ["XR1", "XM1"]):
        design, cell, labels, info = build_cell(KIT, "t", ["a", "b", "c", "vss", "vdd"], devs,
                                                Floorplan(nmos=order))
        x = {n: int(design[n].xy[0]) for n in ("XM1", "XR1")}
        first, second = order
        width = draw_finger_row(KIT, "nmos", 1000, 500, 2).bbox[2] if first == "XM1" else None
        if width is None:
            from betweenkitsgmc.primitives.rpoly import draw_rpoly
            width = draw_rpoly(KIT, 690, 7000, 2).bbox[2]     # a short one is folded once
        assert x[second] - x[first] == width + KIT.place_pitch_nm
        # the resistor's row is the only row, next to the ptap strip: one row of space below it
        assert int(design["XR1"].xy[1]) == 3 * KIT.row_pitch_nm


def test_a_cell_without_pmos_or_supply_port_takes_no_n_well():
    devices = [Device("XM1", "nmos", {"d": "a", "g": "b", "s": "vss", "b": "vss"}, 1.0, 0.5, 2)]
    plan = Floorplan(bands=[([("ring", ["XM1"])], [])])
    _, nmos_only, _, _ = build_cell(KIT, "t", ["a", "b", "vss"], devices, plan)
    _, with_port, _, _ = build_cell(KIT, "t", ["a", "b", "vdd", "vss"], devices, plan)
    print("n-well shapes without and with a vdd port:", count(nmos_only, "nwell"),
          count(with_port, "nwell"))
    assert count(nmos_only, "nwell") == 0
    assert count(with_port, "nwell") > 0
