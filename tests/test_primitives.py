"""The pair, the mirror and the guard ring as library calls (SKY130, no simulator)."""
import klayout.db as kdb
import laygo2.object as lo
import pytest

from betweenkitsgmc import build
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.primitives import ccpair, guardring, library, mirror
from betweenkitsgmc.primitives.geom import LayoutError

KIT = get_kit("sky130")


def labels(cell, tmp_path):
    """Port labels of the built GDS: text -> layer."""
    r = build.build("sky130", cell, out=tmp_path)
    ly = kdb.Layout()
    ly.read(str(r["gds"]))
    top = ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            out[s.text.string] = (info.layer, info.datatype)
    return r, out


def gates(drawing, length_nm):
    """Gate fingers of one length: poly over diffusion, counted by overlap."""
    poly = kdb.Region([kdb.Box(*r[1:]) for r in drawing.rects if r[0] == "poly"]).merged()
    diff = kdb.Region([kdb.Box(*r[1:]) for r in drawing.rects if r[0] == "diff"]).merged()
    return [g for g in (poly & diff).each() if g.bbox().width() == length_nm]


def test_each_call_returns_a_laygo2_design():
    for module in (ccpair, mirror, guardring):
        print(f"make {module.__name__}")
        assert isinstance(module.make(KIT), lo.Design)
    assert isinstance(ccpair.make("sky130", w=4.0, nf=8), lo.Design)


def test_ccpair_reference_sizes_and_pins(tmp_path):
    r, found = labels("ccpair", tmp_path)
    print(f"ccpair: {r['width_um']} x {r['height_um']} um, labels {sorted(found)}")
    assert set(found) == {"da", "db", "ga", "gb", "s", "vss"}
    assert all(layer in (68, 69, 70, 71) and datatype == 5 for layer, datatype in found.values())
    netlist = r["spice"].read_text()
    assert "XMA da ga s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4" in netlist
    assert "XMB db gb s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4" in netlist


def test_ccpair_rows_are_abba_over_baab():
    _, drawing, _, info = library.draw("ccpair", KIT)
    # 8 real fingers and 16 dummies, all 1 um long
    assert len(gates(drawing, 1000)) == 24
    design = ccpair.make(KIT)
    place = {name: obj.xy for name, obj in design.items() if name.startswith("XM")}
    rows = {}
    for name, (x, y) in place.items():
        rows.setdefault(y, []).append((x, name[2]))
    pattern = ["".join(letter for _, letter in sorted(row)) for _, row in sorted(rows.items())]
    print(f"ccpair rows, bottom up: {pattern}")
    assert pattern == ["ABBA", "BAAB"]


@pytest.mark.parametrize("params,message", [
    ({"nf": 3}, "multiple of 4"),
    ({"nf": 6}, "multiple of 4"),
    ({"nf": 4.5}, "whole number"),
    ({"w": 0}, "positive"),
    ({"l": "long"}, "positive"),
    ({"fingers": 4}, "no parameter fingers"),
])
def test_ccpair_refuses_bad_parameters(params, message):
    with pytest.raises(LayoutError, match=message):
        ccpair.make(KIT, **params)


def test_mirror_reference_sizes_and_pins(tmp_path):
    r, found = labels("mirror", tmp_path)
    print(f"mirror: {r['width_um']} x {r['height_um']} um, labels {sorted(found)}")
    assert set(found) == {"ref", "out1", "out2", "out4", "vss"}
    netlist = r["spice"].read_text()
    for name, out in (("XMR", "ref"), ("XMO1", "out1"), ("XMO2_2", "out2"), ("XMO4_4", "out4")):
        assert f"{name} {out} ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1" in netlist
    assert netlist.count("sky130_fd_pr__nfet_01v8") == 8


@pytest.mark.parametrize("units", [(1, 1, 2, 4), (1, 3, 2, 4), (2, 2, 2, 2), (1, 1, 1, 1)])
def test_mirror_units_share_the_centre(units):
    grid = mirror.arrangement(units)
    columns = len(grid[0])
    centre = ((columns - 1) / 2, 0.5)
    for k, n in enumerate(units):
        spots = [(c, r) for r, row in enumerate(grid) for c, v in enumerate(row) if v == k]
        assert len(spots) == n
        x = sum(c for c, _ in spots) / n
        print(f"units {units}: device {k} centroid x {x:.2f} of {centre[0]:.2f}")
        if n % 2 == 0:
            assert x == centre[0] and sum(r for _, r in spots) / n == centre[1]
        else:
            assert abs(x - centre[0]) <= 0.5


def test_mirror_draws_every_unit_with_its_dummies():
    _, drawing, _, info = library.draw("mirror", KIT)
    assert len(gates(drawing, 1000)) == 8 + 16
    assert any(note.startswith("units, top row first: O4 R O2 O4 / O4 O2 O1 O4")
               for note in info["notes"])


@pytest.mark.parametrize("params,message", [
    ({"w": -2}, "positive length"),
    ({"l": "1"}, "positive length"),
    ({"w": 0.4}, "minimum 0.42"),
    ({"units": (1, 1, 2, 4)}, "no parameter units"),
])
def test_mirror_refuses_bad_parameters(params, message):
    with pytest.raises((LayoutError, ValueError), match=message):
        mirror.make(KIT, **params)


def test_mirror_refuses_an_odd_unit_count():
    with pytest.raises(LayoutError, match="add up to 9"):
        mirror.arrangement((1, 2, 2, 4))


def test_guardring_reference_and_ntap(tmp_path):
    r, found = labels("guardring", tmp_path)
    print(f"guardring: {r['width_um']} x {r['height_um']} um, labels {sorted(found)}")
    assert set(found) == {"ring"}
    _, drawing, _, _ = library.draw("guardring", KIT, {"kind": "ntap", "w": 4.0, "h": 3.0})
    tap = kdb.Region([kdb.Box(*r[1:]) for r in drawing.rects if r[0] == "tap"]).merged()
    well = kdb.Region([kdb.Box(*r[1:]) for r in drawing.rects if r[0] == "nwell"]).merged()
    assert tap.count() == 1 and (kdb.Region(tap.bbox()) - tap).count() == 1
    assert (tap - well).is_empty()
    inner = guardring.opening(KIT, 4.0, 3.0)
    assert inner[0] >= 4000 and inner[1] >= 3000


@pytest.mark.parametrize("params,message", [
    ({"kind": "nwell"}, "ptap .* or ntap"),
    ({"w": 0.0}, "positive length"),
    ({"h": None}, "positive length"),
])
def test_guardring_refuses_bad_parameters(params, message):
    with pytest.raises(LayoutError, match=message):
        guardring.make(KIT, **params)


def test_library_refuses_unknown_names():
    with pytest.raises(LayoutError, match="no primitive 'pair'"):
        library.make("pair", KIT)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        ccpair.make("nokit")
