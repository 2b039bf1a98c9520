"""Resonator H1 sizing helpers."""
import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from betweenkitsgmc import corners, h1, ledger_h1, sizing_h1
from betweenkitsgmc.corners import CornerError
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.ledger_h1 import LedgerError
from betweenkitsgmc.sizing import GM_AFTER_DS
from betweenkitsgmc.sizing_h1 import SizingH1Error

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
W0 = 2 * math.pi * 3e6


def solved_gains(s, w):
    """|v1|, |v2| of the node equations for a unit input."""
    sc = 1j * w * s.c
    a = np.array([[sc + s.g1, -s.gm4], [-s.gm2, sc + s.g2]])
    return np.abs(np.linalg.solve(a, np.array([s.gm1, s.gm3], dtype=complex)))


# interpolation and bisection

def test_interp():
    xs, ys = [0.7, 0.8, 0.9], [1.0, 3.0, 2.0]
    assert sizing_h1.interp(xs, ys, 0.75) == pytest.approx(2.0)
    assert sizing_h1.interp(xs, ys, 0.85) == pytest.approx(2.5)
    assert sizing_h1.interp(xs, ys, 0.8) == pytest.approx(3.0)
    assert sizing_h1.interp(xs, ys, 0.7) == pytest.approx(1.0)
    assert sizing_h1.interp(xs, ys, 0.9) == pytest.approx(2.0)


@pytest.mark.parametrize("x", [0.69, 0.91])
def test_interp_outside_fails(x):
    with pytest.raises(SizingH1Error, match="outside"):
        sizing_h1.interp([0.7, 0.8, 0.9], [1.0, 3.0, 2.0], x)


def test_solve_vc():
    assert sizing_h1.solve_vc(3e6, lambda vc: 10e6 * vc) == pytest.approx(0.3, abs=1e-9)

    # 1 MHz + 20 MHz/V2 Vc^2 = 3 MHz at Vc = sqrt(0.1)
    assert sizing_h1.solve_vc(3e6, lambda vc: 1e6 + 20e6 * vc * vc) == pytest.approx(
        math.sqrt(0.1), abs=1e-9)


def test_solve_vc_target_below_range_fails():
    # 20 kHz at the lowest Vc
    with pytest.raises(SizingH1Error, match="already"):
        sizing_h1.solve_vc(1e3, lambda vc: 10e6 * vc)


def test_solve_vc_target_above_range_fails():
    # 6 MHz at the highest Vc
    with pytest.raises(SizingH1Error, match="stays below"):
        sizing_h1.solve_vc(7e6, lambda vc: 10e6 * vc)


# the section

@pytest.mark.parametrize("k", sizing_h1.K_CANDIDATES)
def test_design_section(k):
    s, scale_k = sizing_h1.design_section(GM_AFTER_DS, k)
    assert scale_k > 0
    assert s.c == pytest.approx(k * 1e-12)

    # undo the dynamic scaling
    before = h1.Section(s.gm1 * scale_k, s.gm2 / scale_k, s.gm3, s.gm4 * scale_k, s.g1, s.g2, s.c)
    w0, q = h1.w0_q(before)
    assert w0 == pytest.approx(W0, rel=1e-9)
    assert q == pytest.approx(sizing_h1.Q_TARGET, rel=1e-9)
    assert h1.w0_q(s) == pytest.approx((w0, q), rel=1e-9)

    # sqrt(9.338 * 36.608) = 18.489 uS, w0 before = 18.489 * 2.6 / 2.4 uS / 1 pF = 20.030e6 rad/s
    # scale = 18.850e6 / 20.030e6 = 0.94107; G = 18.489 / 2.4 * 0.94107 = 7.2498 uS per k
    scale = W0 * 1e-12 / (math.sqrt(9.338 * 36.608) * 1e-6 * 2.6 / 2.4)
    assert s.gm3 == pytest.approx(32.201e-6 * k * scale, rel=1e-9)
    assert s.g1 == s.g2 == pytest.approx(7.2498e-6 * k, rel=1e-4)
    assert s.gm1 * s.gm2 == pytest.approx(14.300 * 9.338 * (k * 1e-6 * scale) ** 2, rel=1e-9)

    a1, a2 = h1.node_gains(s, W0)
    assert a1 == pytest.approx(a2, rel=1e-9)


def test_swing_per_side():
    sec = h1.Section(10e-6, 20e-6, 30e-6, -40e-6, 4e-6, 6e-6, 1e-12)
    halved = dataclasses.replace(sec, gm1=5e-6, gm2=40e-6, gm4=-20e-6)

    # node 1 is the larger at 3 MHz, then halved below node 2
    a_sec, a_halved = solved_gains(sec, W0), solved_gains(halved, W0)
    assert a_sec[0] > a_sec[1] and a_halved[1] > a_halved[0]

    # 200 mVpp differential is 50 mV peak a side at unit gain
    assert sizing_h1.swing_per_side(sec) == pytest.approx(a_sec[0] * 0.05, rel=1e-12)
    assert sizing_h1.swing_per_side(halved) == pytest.approx(a_halved[1] * 0.05, rel=1e-12)


def test_group_targets():
    sec = h1.Section(10e-6, 20e-6, 30e-6, -40e-6, 4e-6, 6e-6, 1e-12)
    t = sizing_h1.group_targets(sec)
    assert t == pytest.approx({"gm1": 10e-6, "gm2": 20e-6, "gm3": 30e-6, "gm4": 40e-6,
                               "gd1": 3.4e-6, "gd2": 5.1e-6})


def flat_model(x=0.0, gown=0.0, points=None):
    """The model of the k = 2 section sized at 0.2 V with every point at tt's values unless
    points says otherwise: each group's raw Gm in proportion to Vc, x and the own conductance
    the same at every Vc."""
    s, _ = sizing_h1.design_section(GM_AFTER_DS, 2.0)
    r_ohm = tuple(2 / (sizing_h1.R_SHARE * g) for g in (s.g1, s.g2))
    grid = list(sizing_h1.VC_GRID)
    target = sizing_h1.group_targets(s)
    base = {"uncox": 200.0, "cfac": 1.0, "r_t": 1.0, "r_flat": 1.0}
    pts = {q: dict(base, **(points or {}).get(q, {})) for q in corners.POINTS}
    tables = {}
    for q in corners.POINTS:
        u = pts[q]["uncox"] / 200.0
        table = {"vc": grid}
        for n in (1, 2):
            table[f"x{n}"] = [x] * len(grid)
            table[f"gown{n}"] = [gown] * len(grid)
        for g, v in target.items():
            table[f"raw_{g}"] = [v * (1 + x) * u * vc / 0.2 for vc in grid]
        tables[q] = table
    return sizing_h1.Model(s.c, pts, tables, r_ohm), r_ohm


def test_model_at_the_sized_point():
    model, _ = flat_model()

    # damping group and resistor add back to G at the sized Vc
    assert model.fc(corners.TT, 0.2) == pytest.approx(3e6, rel=1e-9)
    assert model.fc(corners.TT, 0.1) < 2e6
    assert model.tuned(corners.TT) == pytest.approx(0.2, rel=1e-6)


def test_model_degenerates_gm_by_x():
    model, _ = flat_model(x=0.25)
    s, _ = sizing_h1.design_section(GM_AFTER_DS, 2.0)
    target = sizing_h1.group_targets(s)
    assert model.fc(corners.TT, 0.2) == pytest.approx(3e6, rel=1e-9)
    assert model.gm(corners.TT, 0.1) == pytest.approx({g: v / 2 for g, v in target.items()}, rel=1e-9)

    # x = 1 at 0.1 V and 0.25 at 0.2 V: 1.25 / 2 of half the target is 0.3125 of it
    grid = list(sizing_h1.VC_GRID)
    for n in (1, 2):
        model.tables[corners.TT][f"x{n}"] = [1.0 if v <= 0.1 else 0.25 for v in grid]
    assert model.gm(corners.TT, 0.1)["gm3"] == pytest.approx(0.3125 * target["gm3"], rel=1e-9)


def test_model_own_conductance_and_resistors():
    # 1 uS of own conductance a node adds to 2/R, unlagged; R 20 % low adds a quarter of 2/R
    model, r_ohm = flat_model(gown=1e-6, points={"ss_high/125/0.9": {"r_t": 0.8}})
    core, extra = model.section(corners.TT, 0.2)
    assert extra == pytest.approx((2 / r_ohm[0] + 1e-6, 2 / r_ohm[1] + 1e-6), rel=1e-12)
    _, hot = model.section("ss_high/125/0.9", 0.2)
    _, flat = model.section("ss_high/125/0.9", 0.2, "flat")
    assert hot[0] == pytest.approx(2 / (0.8 * r_ohm[0]) + 1e-6, rel=1e-12)
    assert flat[0] == pytest.approx(extra[0], rel=1e-12)


@pytest.mark.parametrize("slow, fast", [("ss_high/125/0.9", "ff_low/-40/1.1"),
                                        ("ss_high/-40/0.9", "ff_low/125/0.9")])
def test_vc_range_binds_at_the_extreme_points(slow, fast):
    # one ss_high point 30 % slow and one ff_low point 30 % fast, each in turn
    model, _ = flat_model(points={slow: {"uncox": 140.0}, fast: {"uncox": 260.0}})
    rng = sizing_h1.vc_range(model)
    assert rng["vc_max_binds"].startswith(slow)
    assert rng["vc_min_binds"].startswith(fast)
    assert model.fc(slow, rng["vc_max"]) == pytest.approx(3e6 * sizing_h1.VC_MAX_MARGIN, rel=1e-6)
    assert model.fc(fast, rng["vc_min"]) == pytest.approx(0.75e6 * sizing_h1.VC_MIN_MARGIN, rel=1e-6)


def test_vc_range_takes_the_worse_resistor_model():
    # R over temperature 40 % low at one point raises fc there: vc_min binds on it
    model, _ = flat_model(points={"ff_low/125/1.1": {"r_t": 0.6}})
    assert sizing_h1.vc_range(model)["vc_min_binds"] == "ff_low/125/1.1 (t)"


def test_drain_current_by_hand():
    groups = {"gm1": {"w_um": 1.0, "l_um": 2.0}, "gm3": {"w_um": 2.0, "l_um": 1.0}}

    # (0.9 - 0.5) 0.2 - 0.2^2 / 2 = 0.06 V2; 200 uA/V2 * 0.5 * 0.06 = 6 uA, * 2 * 0.06 = 24 uA
    i = sizing_h1.drain_current(KIT, groups, 200.0, 0.9, 0.5, 0.2)
    assert i[1] == pytest.approx(6e-6, rel=1e-12)
    assert i[2] == pytest.approx(24e-6, rel=1e-12)


def test_gate_cap_by_hand():
    groups = {"gm1": {"w_um": 9.0, "l_um": 9.0}, "gm2": {"w_um": 1.0, "l_um": 2.0},
              "gd1": {"w_um": 0.5, "l_um": 1.0}, "gm3": {"w_um": 9.0, "l_um": 9.0},
              "gm4": {"w_um": 2.0, "l_um": 1.0}, "gd2": {"w_um": 1.0, "l_um": 1.0}}

    # node 1: 2 (2 + 0.5) = 5 Cox um2; node 2: 2 (2 + 1) = 6 Cox um2; the core's own outputs
    # (the CMFB's sense gates among them) are measured with the core, not counted here
    c = sizing_h1.gate_cap(KIT, groups)
    assert c[1] == pytest.approx(5 * KIT.cox_f_per_um2, rel=1e-12)
    assert c[2] == pytest.approx(6 * KIT.cox_f_per_um2, rel=1e-12)


# limits of the locked specification

def test_limits():
    assert sizing_h1.limits(KIT) == {"idd_max_ua": 500.0, "vn_max_uv": 60.0}


def test_limits_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing_h1, "ROOT", tmp_path)
    with pytest.raises(SizingH1Error, match="missing"):
        sizing_h1.limits(KIT)


def garble(tmp_path, monkeypatch, old, new):
    """The locked limits copied under tmp_path with one edit, ROOT moved there."""
    src = ROOT / "signoff" / "modulator-sky130.limits.toml"
    (tmp_path / "signoff").mkdir()
    dst = tmp_path / "signoff" / src.name
    shutil.copy(src, dst)
    text = dst.read_text()
    assert old in text
    dst.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(sizing_h1, "ROOT", tmp_path)
    return dst


def test_limits_missing_row(monkeypatch, tmp_path):
    garble(tmp_path, monkeypatch, 'name = "noise_3mhz"', 'name = "noise_3mhz_old"')
    with pytest.raises(SizingH1Error, match="row noise_3mhz has no max"):
        sizing_h1.limits(KIT)


def test_limits_row_without_max(monkeypatch, tmp_path):
    garble(tmp_path, monkeypatch, "max = 60\n", "")
    with pytest.raises(SizingH1Error, match="noise_3mhz"):
        sizing_h1.limits(KIT)


def test_limits_broken_toml(monkeypatch, tmp_path):
    path = garble(tmp_path, monkeypatch, 'name = "noise_3mhz"', 'name = "noise_3mhz')
    with pytest.raises(SizingH1Error, match=re.escape(str(path))):
        sizing_h1.limits(KIT)


def test_limits_max_not_a_number(monkeypatch, tmp_path):
    path = garble(tmp_path, monkeypatch, "max = 500\n", 'max = "five hundred"\n')
    with pytest.raises(SizingH1Error, match=re.escape(str(path))):
        sizing_h1.limits(KIT)


# ledger roles and noise names

@pytest.mark.parametrize("name, role", [
    ("xm1_gm1", "triode gm1"), ("xm4_gm4", "triode gm4"), ("xm2_gd1", "triode gd1"),
    ("xm3_gm3", "triode gm3"), ("xm1_gm2", "triode gm2"), ("xm4_gd2", "triode gd2"),
    ("xm5", "cascode"), ("xm8", "cascode"),
    ("xmr1", "replica"), ("xmr2", "replica"), ("xmr3", "replica"),
    ("xa1", "booster"), ("xmt1", "booster"), ("xrg", "gate line"), ("xcg", "gate line"),
    ("xm9", "mirror"), ("xm10", "mirror"), ("xm13", "mirror"), ("xm14", "mirror"),
    ("xm17", "sink"), ("xm18", "sink"), ("xm29", "sink"), ("xm30", "sink"),
    ("xm19", "cmfb"), ("xm20", "cmfb"), ("xm28", "cmfb"), ("xcc1", "cmfb"), ("xcc2", "cmfb"),
    ("xm31", "bias"), ("xm33", "bias"),
])
def test_role(name, role):
    assert ledger_h1.role(name) == role


@pytest.mark.parametrize("name", ["xm11", "xm34", "xm5_gm1", "xm1_gx1", "xa2", "xmt2", "xmr4", "xr1",
                                  "xm1", "xcc3"])
def test_role_unknown_fails(name):
    with pytest.raises(LedgerError, match=name):
        ledger_h1.role(name)


@pytest.mark.parametrize("core", [1, 2])
def test_every_core_device_has_role(core):
    text = (ROOT / "netlists" / f"gm_core{core}.spice").read_text()
    names = re.findall(r"^(x\S+)", text, flags=re.I | re.M)
    assert len(names) > 40
    for name in names:
        ledger_h1.role(name.lower())


def test_leaf_totals():
    figs = {
        "onoise_total": 1.0,
        "onoise_total.m.x1.xm1.mn": 4.0,
        "onoise_total.m.x1.xm1.mn.id": 3.0,
        "onoise_total.m.x1.xm1.mn.1overf": 1.0,
        "onoise_total.m.x1.xm10.mn": 2.0,
        "onoise_total.r.x1.xr1": 0.5,
        "onoise_total.m.x1.xm9.mp.id": 0.25,
        "onoise_spectrum.m.x1.xm1.mn": 9.0,
        "onoise_totalx.m.x1.xm1.mn": 9.0,
    }
    assert ledger_h1.leaf_totals(figs, "onoise_total") == {
        "m.x1.xm1.mn": 4.0, "m.x1.xm10.mn": 2.0, "r.x1.xr1": 0.5, "m.x1.xm9.mp.id": 0.25}


# corner points

def test_points():
    # every corner at every temperature and supply of the rows, each once
    assert len(corners.POINTS) == 27
    assert len(set(corners.POINTS.values())) == 27
    for name, (corner, temp, supply) in corners.POINTS.items():
        assert corner in KIT.corner_models
        assert temp in (-40.0, 27.0, 125.0) and supply in (0.9, 1.0, 1.1)
        assert name == corners.point_name(corner, temp, supply)
    assert corners.point_vdd(KIT, corners.SS_HOT) == 1.62
    assert corners.point_vdd(KIT, corners.FF_COLD) == 1.98
    assert len(corners.SS_ALL) == len(corners.FF_ALL) == 9
    assert set(corners.LEDGER_POINTS) <= set(corners.POINTS)


def fake_kit(models):
    return dataclasses.replace(KIT, corner_models={
        "tt": [KIT.mismatch_off, f".include $PDK_ROOT/{models}"]})


def test_header(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    (tmp_path / "nokit" / "models.spice").write_text("* models\n")
    # trailing slash on PDK_ROOT
    monkeypatch.setenv("PDK_ROOT", str(tmp_path) + "/")
    kit = fake_kit("nokit/models.spice")

    assert corners.header(kit, "tt/27/1") == [KIT.mismatch_off,
                                              f".include {tmp_path}/nokit/models.spice",
                                              ".temp 27", ".param vdd=1.8", ".option gminsteps=0"]
    assert corners.header(kit, "tt/-40/0.9")[-3:-1] == [".temp -40", ".param vdd=1.62"]
    assert corners.header(kit, corners.TT, mismatch=True)[0] == KIT.mismatch_on


def test_header_unknown_point():
    with pytest.raises(CornerError, match="nopoint"):
        corners.header(KIT, "nopoint")


def test_header_missing_model_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match="nokit/models.spice not found"):
        corners.header(fake_kit("nokit/models.spice"), corners.TT)


def test_header_corner_without_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match="ss_high"):
        corners.header(fake_kit("nokit/models.spice"), corners.SS_HOT)


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.header(fake_kit("nokit/models.spice"), corners.TT)


def test_need():
    figs = {"idd_vc": 1e-4, "vth": 0.5, "r40": 1e4}
    assert corners.need(figs, ["vth", "idd_vc"], "devices") == [0.5, 1e-4]
    with pytest.raises(CornerError, match="'c400' was not printed"):
        corners.need(figs, ["vth", "c400"], "devices at tt")


# poly resistance over temperature

def tc_kit(monkeypatch, tmp_path, text):
    """The kit with its poly model replaced by text under a PDK_ROOT of tmp_path."""
    (tmp_path / "nokit").mkdir(exist_ok=True)
    if text is not None:
        (tmp_path / "nokit" / "res.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return dataclasses.replace(KIT, rpoly_tc_model="nokit/res.spice")


def test_rpoly_tc_read(monkeypatch, tmp_path):
    kit = tc_kit(monkeypatch, tmp_path, ".subckt r a b\n+ rsheet = 2000\nr1 a b r = 1\n"
                                        "+ tc1 = -1.47e-3\n+ tc2 = 2.7e-6\n*+tnom = 30.0\n.ends\n")
    tc = sizing_h1.rpoly_tc(kit)
    assert (tc["tc1"], tc["tc2"], tc["tnom_C"]) == (-1.47e-3, 2.7e-6, 27.0)


def test_rpoly_tc_of_the_kit_by_hand():
    # the kit's ngspice library: -11.8 % at 125 C and +11.1 % at -40 C against 27 C
    # 1 - 1.47e-3 * 98 + 2.7e-6 * 98^2 = 0.88187; 1 + 1.47e-3 * 67 + 2.7e-6 * 67^2 = 1.11061
    tc = sizing_h1.rpoly_tc(KIT)
    assert sizing_h1.r_factor(tc, 125.0) == pytest.approx(0.88187, abs=1e-5)
    assert sizing_h1.r_factor(tc, -40.0) == pytest.approx(1.11061, abs=1e-5)
    assert sizing_h1.r_factor(tc, 27.0) == 1.0


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("+ tc1 = -1.47e-3\n", "not both found"),
    ("+ tc1 = -1.47e-3\n+ tc1 = -1.5e-3\n+ tc2 = 2.7e-6\n", "tc1 is given twice"),
    ("+ tc1 = minus one\n+ tc2 = 2.7e-6\n", "not both found"),
])
def test_rpoly_tc_refuses(monkeypatch, tmp_path, text, says):
    kit = tc_kit(monkeypatch, tmp_path, text)
    with pytest.raises(SizingH1Error, match=says):
        sizing_h1.rpoly_tc(kit)


# hand formulas

def test_x_hand_by_hand():
    # n UT (Vov - Vc) / (Vov Vc - Vc^2 / 2) = 1.24 * 25.865 mV * 0.4 / 0.045 = 0.28509
    assert sizing_h1.x_hand(0.5, 27.0, 0.1) == pytest.approx(0.28509, rel=1e-4)
    assert sizing_h1.x_hand(0.3, 27.0, 0.3) == math.inf


def test_interp_log():
    # halfway between 0.01 and 0.1 in log is 0.0316
    assert sizing_h1.interp_log([0.01, 0.1, 1.0], [0.0, 1.0, 2.0], math.sqrt(0.001)) == pytest.approx(0.5)
    with pytest.raises(SizingH1Error, match="outside"):
        sizing_h1.interp_log([0.01, 0.1, 1.0], [0.0, 1.0, 2.0], 0.005)


def test_resistor_noise_by_hand():
    # 16 k T / R at 27 C, 1 Mohm: 16 * 1.380649e-23 * 300.15 / 1e6 = 6.6304e-26 A2/Hz
    assert ledger_h1.resistor_noise(1e6, 27.0) == pytest.approx(6.6304e-26, rel=1e-4)


# bias length and replica hold

def bias_case(room):
    """Tables whose nodes sit at room (V) at every Vc, and units whose vdsat grows with L."""
    grid = [0.01, 1.0]
    tables, meas = {}, {}
    for q in ("ss_high/125/0.9", "ff_low/-40/0.9"):
        t = {"vc": grid}
        for n in (1, 2):
            for node in ("a1", "tcp", "vbp"):
                t[f"{node}{n}"] = [room.get((q, n, node), 0.9)] * 2
        tables[q] = t
        meas[q] = {"unit_vdsat": dict(zip(sizing_h1.L_BIAS_CANDIDATES, (0.20, 0.25, 0.30, 0.35)))}
    return meas, tables, {q: 0.2 for q in tables}


@pytest.mark.parametrize("vdsat, past, length", [(0.25, 0.0, 12.0), (0.25, -1e-4, 8.0),
                                                (0.35, 0.0, 20.0), (0.35, -1e-4, 16.0)])
def test_bias_length_at_its_edges(vdsat, past, length):
    # L = 12 has vdsat 0.25 V and needs 0.30 V with the 50 mV margin, L = 20 0.40 V
    vds = vdsat + sizing_h1.BIAS_MARGIN + past
    meas, tables, vcs = bias_case({("ff_low/-40/0.9", 2, "a1"): vds})
    chosen, room = sizing_h1.bias_length(meas, tables, vcs)
    assert chosen == length
    assert room["least_vds_V"] == pytest.approx(vds) and "a1 of core 2 at ff_low/-40/0.9" in room["where"]


@pytest.mark.parametrize("first, second", [(0.31, 0.36), (0.36, 0.31)])
def test_bias_length_takes_the_least_room(first, second):
    meas, tables, vcs = bias_case({("ss_high/125/0.9", 1, "tcp"): first,
                                   ("ff_low/-40/0.9", 1, "vbp"): second})
    chosen, room = sizing_h1.bias_length(meas, tables, vcs)
    assert chosen == 12.0 and room["least_vds_V"] == pytest.approx(0.31)


def test_bias_length_without_room_fails():
    meas, tables, vcs = bias_case({("ss_high/125/0.9", 2, "vbp"): 0.2})
    with pytest.raises(SizingH1Error, match="vbp of core 2 at ss_high/125/0.9"):
        sizing_h1.bias_length(meas, tables, vcs)


@pytest.mark.parametrize("one, two", [(1.5e-3, -2.5e-3), (-2.5e-3, 1.5e-3)])
def test_replica_hold_takes_the_largest(one, two):
    grid = [0.01, 0.1, 0.5]
    tables = {"a": {"vc": grid, "dr1": [0.0, one, 0.0], "dr2": [0.0, 0.0, 0.0]},
              "b": {"vc": grid, "dr1": [0.0, 0.0, 0.0], "dr2": [0.0, two, 0.0]}}
    worst = sizing_h1.replica_hold(tables, 0.02, 0.3)
    assert worst["error_mV"] == pytest.approx(2.5)
    assert (worst["point"], worst["core"]) == (("b", 2) if abs(two) > abs(one) else ("a", 1))
    assert worst["vc_V"] == pytest.approx(0.1)


def test_replica_hold_ends_are_interpolated():
    # the error of 4 mV lies past vc_max; at vc_max = 0.3 V the log interpolation gives
    # 4 mV * ln(3) / ln(5) = 2.73 mV
    grid = [0.01, 0.1, 0.5]
    tables = {"a": {"vc": grid, "dr1": [0.0, 0.0, 4e-3], "dr2": [0.0, 0.0, 0.0]}}
    assert sizing_h1.replica_hold(tables, 0.02, 0.3)["error_mV"] == pytest.approx(
        4 * math.log(3) / math.log(5), rel=1e-9)


def test_table_at_log_log_and_log():
    # a figure in proportion to Vc comes out exact between grid points; one with a zero in it
    # is read in log Vc: halfway in log between 0.01 and 0.1 is 0.0316, halfway between 0 and 2
    table = {"vc": [0.01, 0.1, 1.0], "gm": [1e-6, 1e-5, 1e-4], "dr": [0.0, 2e-3, 0.0]}
    assert sizing_h1.table_at(table, "gm", 0.05) == pytest.approx(5e-6, rel=1e-12)
    assert sizing_h1.table_at(table, "dr", math.sqrt(0.001)) == pytest.approx(1e-3, rel=1e-12)
    with pytest.raises(SizingH1Error, match="outside"):
        sizing_h1.table_at(table, "gm", 2.0)


@pytest.mark.parametrize("x, fails", [(sizing_h1.X_MAX, False), (sizing_h1.X_MAX + 1e-4, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_check_x_at_its_limit(x, fails, order):
    # the largest x of either point, whichever comes first
    x_tuned = dict(list({"tt/27/1": {1: 0.1, 2: 0.2}, "ff_low/-40/1.1": {1: x, 2: 0.3}}.items())[::order])
    tuned = {"tt/27/1": 0.18, "ff_low/-40/1.1": 0.11}
    if fails:
        with pytest.raises(SizingH1Error, match="ff_low/-40/1.1"):
            sizing_h1.check_x(x_tuned, tuned)
    else:
        sizing_h1.check_x(x_tuned, tuned)


@pytest.mark.parametrize("error, fails", [(sizing_h1.REPLICA_HOLD * 1e3, False),
                                          (sizing_h1.REPLICA_HOLD * 1e3 + 0.01, True)])
def test_check_hold_at_its_limit(error, fails):
    hold = {"error_mV": error, "point": "tt/-40/0.9", "core": 2, "vc_V": 0.34}
    if fails:
        with pytest.raises(SizingH1Error, match="core 2 lies 2.01 mV"):
            sizing_h1.check_hold(hold)
    else:
        sizing_h1.check_hold(hold)


@pytest.mark.parametrize("vcm, length", [(0.35 + sizing_h1.BIAS_MARGIN + 0.1, 20.0),
                                         (0.35 + sizing_h1.BIAS_MARGIN + 0.1 - 1e-4, 16.0)])
def test_cmfb_sink_length_at_its_edge(vcm, length):
    # the outputs' trough is vcm - 0.1 V of swing; L = 20 has vdsat 0.35 V
    meas, _, _ = bias_case({})
    chosen, room = sizing_h1.cmfb_sink_length(meas, vcm, 0.1, list(meas))
    assert chosen == length
    assert room["least_vds_V"] == pytest.approx(vcm - 0.1)


def test_cmfb_sink_length_without_room_fails():
    meas, _, _ = bias_case({})
    with pytest.raises(SizingH1Error, match="outputs' trough"):
        sizing_h1.cmfb_sink_length(meas, 0.3, 0.1, list(meas))


# the small-signal window: vcm 1.08 V, edges 0.92 and 1.25 V, so 160 mV of room below and 170 mV
# above; vcm must sit inside by the largest common-mode error, of either sign and either end
WIN = {"lo": 0.92, "lo_at": "ss_high/125/1.1", "hi": 1.25, "hi_at": "ss_high/125/0.9"}
# and one whose upper edge is the nearer: 180 mV below, 170 mV above
WIN_HI = {**WIN, "lo": 0.90}


def cm_case(small, large, end="vcmax", order=1):
    """Two points' common mode; the second point's error at end is large (V, signed)."""
    pts = [("tt/27/1", {"out_cm_vcmin": 1.08 + small, "out_cm_vcmax": 1.08 - small}),
           ("ff_low/-40/0.9", {"out_cm_vcmin": 1.08, "out_cm_vcmax": 1.08})]
    pts[1][1][f"out_cm_{end}"] = 1.08 + large
    return dict(pts[::order])


@pytest.mark.parametrize("win, large, fails, edge", [
    (WIN, -0.160, False, ""), (WIN, -0.1601, True, "lo"), (WIN, 0.1601, True, "lo"),
    (WIN_HI, 0.170, False, ""), (WIN_HI, 0.1701, True, "hi"), (WIN_HI, -0.1701, True, "hi")])
@pytest.mark.parametrize("end", ["vcmin", "vcmax"])
@pytest.mark.parametrize("order", [1, -1])
def test_check_window_at_each_edge(win, large, fails, edge, end, order):
    cm = cm_case(0.01, large, end, order)
    if fails:
        with pytest.raises(SizingH1Error, match=rf"ff_low/-40/0.9 at {end}\) to the small-signal window's {edge} \("):
            sizing_h1.check_window(win, cm, 1.08)
    else:
        out = sizing_h1.check_window(win, cm, 1.08)
        assert out["cm_error_at"] == f"ff_low/-40/0.9 at {end}"
        assert out["cm_error_max_mV"] == pytest.approx(abs(large) * 1e3)
        assert out["room_mV"] == pytest.approx({"lo": 1e3 * (1.08 - win["lo"]), "hi": 170.0})


def test_check_window_takes_the_largest_error_of_either_sign():
    # -50 mV at one point outweighs +40 mV at the other, in both orders
    for order in (1, -1):
        out = sizing_h1.check_window(WIN, cm_case(0.04, -0.05, order=order), 1.08)
        assert out["cm_error_max_mV"] == pytest.approx(50.0)


def test_check_window_without_figures_fails():
    with pytest.raises(SizingH1Error, match="no common-mode figures"):
        sizing_h1.check_window(WIN, {}, 1.08)
    with pytest.raises(KeyError):
        sizing_h1.check_window(WIN, {"tt/27/1": {"out_cm_vcmin": 1.08}}, 1.08)


def test_small_signal_window_is_the_sizing_window_at_zero_swing():
    # vdsat = vgs - 0.6 V at every point: the lowest vcm reaches each need + 0.6 V
    meas = {p: {"vdsat": [v - 0.6 for v in sizing_h1.VGS_GRID], "vdsat_p": 0.2} for p in corners.POINTS}
    tuned = {p: 0.1 for p in corners.POINTS}
    tuned["ff_low/27/1"] = 0.2
    win = sizing_h1.small_signal_window(KIT, meas, tuned, 0.3)
    # tuned 0.2 V plus the triode margin, against vc_max 0.3 V at ss_high/125 C
    assert win["lo"] == pytest.approx(max(0.2 + sizing_h1.TRIODE_MARGIN, 0.3) + 0.6, abs=1.5e-3)
    assert win["lo_at"] == f"{corners.SS_HOT} at vc_max"
    assert win["hi"] == pytest.approx(1.62 - 0.2 - sizing_h1.PMOS_MARGIN)
    assert win["hi_at"].endswith("/0.9")
