"""The kit's laygo2 grids against its rule values (SKY130)."""
import copy

import numpy as np
import pytest

from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.kits.grids import ROUTING, check, make_grids, pitch
from betweenkitsgmc.primitives.vias import via_pad

KIT = get_kit("sky130")
WIDTH = {"m1": "m1.1", "m2": "m2.1", "m3": "m3.1", "m4": "m4.1"}
SPACE = {"m1": "m1.2", "m2": "m2.2", "m3": "m3.2", "m4": "m4.2"}


def coord(axis, k):
    return int(np.asarray(axis[k]).ravel()[0])


@pytest.mark.parametrize("metal", ["m1", "m2", "m3", "m4"])
def test_track_pitch_holds_width_and_space(metal):
    w, s = KIT.track[metal]
    assert w >= KIT.rule(WIDTH[metal])
    assert s >= KIT.rule(SPACE[metal])
    assert pitch(KIT, metal) >= KIT.rule(WIDTH[metal]) + KIT.rule(SPACE[metal])


@pytest.mark.parametrize("name,vm,hm,via", ROUTING)
def test_routing_grid_pitch_and_via_pads_inside_rails(name, vm, hm, via):
    g = make_grids(KIT)[name]
    # m2 on every placement column, m4 on every other; m3 tracks on every other row line, and
    # r12's lines are the rows' strap lines, where no horizontal m1 is routed
    vp = pitch(KIT, vm) if vm == "m2" else 2 * KIT.place_pitch_nm
    hp = KIT.row_pitch_nm if hm == "m1" else pitch(KIT, hm)
    assert vp >= pitch(KIT, vm) and hp in (KIT.row_pitch_nm, pitch(KIT, hm))
    assert coord(g.vgrid, 1) - coord(g.vgrid, 0) == vp
    assert coord(g.hgrid, 1) - coord(g.hgrid, 0) == hp
    assert coord(g.vgrid, 0) == KIT.place_pitch_nm // 2
    size, lower, upper = via_pad(KIT, via)
    lower_metal, upper_metal = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[via]
    # A via pad across its track is no wider than the track: neighbours keep their spacing.
    assert lower <= KIT.track[lower_metal][0]
    assert upper <= KIT.track[upper_metal][0]


def test_placement_pitch_is_contacted_poly_pitch_and_m2_pitch():
    r = KIT.rules
    g = make_grids(KIT)["placement"]
    cpp = r["poly.1a"] + 2 * r["licon.11"] + r["licon.1"]
    assert coord(g.vgrid, 1) - coord(g.vgrid, 0) == cpp == 430
    assert pitch(KIT, "m2") == cpp
    assert 2 * (coord(g.hgrid, 1) - coord(g.hgrid, 0)) == pitch(KIT, "m3")


def test_m3_tracks_fall_on_strap_lines_and_m4_on_m2_lines():
    grids = make_grids(KIT)
    lines = {coord(grids["r12"].hgrid, k) for k in range(0, 40)}
    assert {coord(grids["r23"].hgrid, k) for k in range(0, 20)} <= lines
    m2 = {coord(grids["r23"].vgrid, k) for k in range(0, 40)}
    assert {coord(grids["r34"].vgrid, k) for k in range(0, 20)} <= m2


def test_check_fails_when_m4_does_not_fit_every_other_m2_line():
    k = copy.deepcopy(KIT)
    k.track["m4"] = (600, 300)          # 900 nm pitch, over two m2 pitches (860 nm)
    assert any("m4 pitch" in b for b in check(k))


def test_check_passes_on_the_kit():
    assert check(KIT) == []


@pytest.mark.parametrize("metal,field,value,rule", [
    ("m2", 1, 130, "m2.2"),      # space 10 nm under m2.2 (140 nm)
    ("m3", 0, 290, "m3.1"),      # width 10 nm under m3.1 (300 nm)
    ("m1", 0, 255, "via1 pad"),  # 5 nm narrower than a via1 pad (260 nm)
])
def test_check_fails_just_past_a_limit(metal, field, value, rule):
    k = copy.deepcopy(KIT)
    t = list(k.track[metal])
    t[field] = value
    k.track[metal] = tuple(t)
    bad = check(k)
    assert any(rule in b for b in bad), bad


def test_check_fails_on_a_wrong_placement_pitch():
    k = copy.deepcopy(KIT)
    k.place_pitch_nm = 420
    assert any("contacted poly pitch" in b for b in check(k))


def test_unknown_kit_fails_with_its_name():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_unknown_rule_fails():
    with pytest.raises(KitError, match="no rule 'poly.99'"):
        KIT.rule("poly.99")
