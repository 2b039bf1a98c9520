"""Poly resistor strips and the arrays of R1 and R2 (SKY130, no simulator)."""
import importlib
from pathlib import Path

import klayout.db as kdb
import pytest

from betweenkitsgmc import build
from betweenkitsgmc import netlist as nl
from betweenkitsgmc.cells import res_array
from betweenkitsgmc.export import export
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.kits.grids import make_grids
from betweenkitsgmc.primitives import templates
from betweenkitsgmc.primitives.geom import LayoutError
from betweenkitsgmc.primitives.rpoly import body_lengths, draw_rpoly, segments_for

KIT = get_kit("sky130")
CASES = Path(__file__).resolve().parent / "cases" / "res_array"


def _on_lines(v, g):
    period = int(g.range[1] - g.range[0])
    return any((v - int(e)) % period == 0 for e in g.elements)


def check_straps(d):
    """Each strap is m1 on a strap line and holds an m2 track with the via1's end enclosure."""
    r12 = make_grids(KIT)["r12"]
    reach = KIT.rules["via.1a"] // 2 + KIT.rules["via.5a"]
    for name, s in d.straps.items():
        assert s.layer == "m1", name
        assert _on_lines((s.y0 + s.y1) // 2, r12.hgrid), f"strap {name} off the m1 lines"
        tracks = [x for x in range(s.x0 + reach, s.x1 - reach + 1) if _on_lines(x, r12.vgrid)]
        assert tracks, f"strap {name} holds no whole m2 track"


@pytest.mark.parametrize("w", KIT.rpoly_widths_nm)
def test_a_strip_of_each_width_fits_the_grid(w):
    d = draw_rpoly(KIT, w, 7000)
    print(f"w {w} nm: box {d.bbox}")
    assert body_lengths(d) == [7000]
    assert d.bbox[2] % KIT.place_pitch_nm == 0 and d.bbox[3] % KIT.row_pitch_nm == 0
    assert set(d.straps) == {"a", "b"}
    check_straps(d)
    extent = d.extent()
    assert extent[0] >= 0 and extent[1] >= 0 and extent[2] <= d.bbox[2] and extent[3] <= d.bbox[3]


@pytest.mark.parametrize("segments", [1, 2, 3, 8])
def test_segments_add_up_to_the_length(segments):
    d = draw_rpoly(KIT, 690, 240000, segments)
    lengths = body_lengths(d)
    print(f"{segments} segments: {lengths}")
    assert len(lengths) == segments and sum(lengths) == 240000
    assert len({x for role, x, *_ in d.rects if role == "polyres"}) == segments
    check_straps(d)
    # b ends at the bottom after an even count, at the top after an odd one
    assert (d.straps["b"].y0 > d.bbox[3] // 2) == (segments % 2 == 1)


def test_the_template_draws_the_reference_strip():
    tmpl, ref = templates(KIT)["rpoly"]
    inst = tmpl.generate(name="XR8", params=ref)
    assert ref == {"w": 690, "l": 7000, "segments": 1}
    assert set(inst.pins) == {"a", "b"}
    assert list(tmpl.bbox(params=ref)[1]) == list(draw_rpoly(KIT, 690, 7000).bbox[2:])


@pytest.mark.parametrize("w,l,segments,msg", [
    (700, 7000, 1, "rpoly width 700 nm"),             # 10 nm over the 690 nm device
    (690, 7001, 1, "5 nm grid"),                      # 1 nm off the grid
    (690, 240010, 4, "4 equal segments"),            # 60002.5 nm a segment
    (690, 495, 1, "shortest body"),                   # 5 nm under 500 nm
    (690, 7000, 0, "at least 1"),
    (690, 7000, 1.0, "whole number"),
    (690, "7000", 1, "number of nm"),
])
def test_bad_strips_are_refused(w, l, segments, msg):
    with pytest.raises(LayoutError, match=msg):
        draw_rpoly(KIT, w, l, segments)


def test_the_shortest_body_is_drawn():
    assert body_lengths(draw_rpoly(KIT, 690, 500)) == [500]


def test_segments_for_splits_on_the_grid():
    assert segments_for(240700, 32000) == 10          # 8 segments would be 30087.5 nm
    assert segments_for(245480, 32000) == 8
    with pytest.raises(LayoutError, match="grid"):
        segments_for(240702, 32000)


@pytest.mark.parametrize("l_nm,segments", [(245480, 15), (245485, 14), (7000, 1)])
def test_split_length_is_exact(l_nm, segments):
    parts = res_array.split_length(l_nm, segments)
    assert sum(parts) == l_nm and max(parts) - min(parts) <= 5 and all(p % 5 == 0 for p in parts)


def _gds(path, cell):
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    bodies = [(s.bbox().left, s.bbox().height()) for s in top.shapes(ly.layer(66, 13)).each()]
    texts = {}
    for layer in (68, 69):
        for s in top.shapes(ly.layer(layer, 5)).each():
            texts[s.text.string] = layer
    return sorted(bodies), texts, top.bbox()


@pytest.mark.parametrize("cell", ["res_r1", "res_r2"])
def test_the_cells_build(cell, sizing_data, tmp_path):
    params = sizing_data["params"]
    index = cell[-1]
    l_nm = int(round(params[f"l_r{index}"] * 1000 / 5)) * 5
    net = nl.load(cell, KIT, params)
    gen = importlib.import_module(f"betweenkitsgmc.cells.{cell}")
    design, drawing, labels, info = gen.layout(KIT, net)
    gds = tmp_path / f"{cell}.gds"
    print(cell, export(KIT, design, cell, str(gds)))
    print(f"{cell}: {info['width_um']} x {info['height_um']} um, {info['segments']} segments, "
          f"shares {info['shares']}")

    bodies, texts, box = _gds(gds, cell)
    active = [h for _, h in bodies[1:-1]]
    assert len(bodies) == info["segments"] + 2, "a dummy strip at each end"
    assert sum(active) == l_nm
    assert sum(body_lengths(drawing)) == l_nm + 2 * max(active)
    assert bodies[0][1] == bodies[-1][1] == max(active)
    assert texts == {"a": 69, "b": 69, "vss": 68}
    assert set(texts) == set(net.top_cell.ports)
    assert [t[0] for t in labels] == ["a", "b", "vss"]

    width, height = info["width_um"], info["height_um"]
    assert max(width, height) / min(width, height) < 1.2, "near square"
    assert width * height < 1000
    assert box.right <= width * 1000 and box.top <= height * 1000
    assert sum(info["shares"].values()) <= width * height
    assert info["devices"] == 1


def test_the_segment_count_is_the_smallest_square():
    n = res_array.choose_segments(KIT, 690, 245480)
    side = max(res_array.cell_size(KIT, 690, 245480, n))
    for other in (n - 2, n - 1, n + 1, n + 2):
        assert max(res_array.cell_size(KIT, 690, 245480, other)) >= side


@pytest.mark.parametrize("cell,msg", [
    ("res_two", "holds one rpoly, not XR1 .rpoly., XR2"),
    ("res_inner", "XR1.b is on m, not a port"),
    ("res_short", "shortest body"),
    ("res_wide", "rpoly width 700 nm"),
])
def test_bad_arrays_are_refused(cell, msg):
    net = nl.load(cell, KIT, netlist_dir=CASES)
    with pytest.raises(LayoutError, match=msg):
        res_array.layout(KIT, net)


def test_an_array_refuses_a_bad_segment_count(sizing_data):
    net = nl.load("res_r1", KIT, sizing_data["params"])
    with pytest.raises(LayoutError, match="at least 1"):
        res_array.layout(KIT, net, segments=0)


def test_a_kit_named_nokit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build.build("nokit", "res_r1")
    with pytest.raises(nl.NetlistError, match="unknown kit 'nokit'"):
        nl.load("res_r1", "nokit", {"w_r1": 0.69, "l_r1": 245.48})
