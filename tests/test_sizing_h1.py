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


def test_fc_at_tuned_point():
    s, _ = sizing_h1.design_section(GM_AFTER_DS, 2.0)
    meas = {"tt": {"uncox": [200.0] * len(sizing_h1.VGS_GRID), "r_ohm_per_um": 300.0,
                   "c_f_per_um2": 2e-15}}
    r_ohm = tuple(2 / (sizing_h1.R_SHARE * g) for g in (s.g1, s.g2))

    # damping group and resistor add back to G at the tuned Vc
    fc = sizing_h1.fc_at(s, meas, "tt", 0.2, 0.9, r_ohm, 2.0, 0.2)
    assert fc == pytest.approx(3e6, rel=1e-9)
    assert sizing_h1.fc_at(s, meas, "tt", 0.1, 0.9, r_ohm, 2.0, 0.2) < 2e6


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

    # node 1: 2 (2 + 0.5) + 8/3 = 7.667 Cox um2; node 2: 2 (2 + 1) + 8/3 = 8.667 Cox um2
    c = sizing_h1.gate_cap(KIT, groups)
    assert c[1] == pytest.approx(7.6667 * KIT.cox_f_per_um2, rel=1e-4)
    assert c[2] == pytest.approx(8.6667 * KIT.cox_f_per_um2, rel=1e-4)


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
    ("xa1", "booster d1"), ("xa4", "booster d4"), ("xmt2", "booster d2"), ("xmt3", "booster d3"),
    ("xm9", "mirror"), ("xm10", "mirror"), ("xm13", "mirror"), ("xm14", "mirror"),
    ("xm17", "sink"), ("xm18", "sink"), ("xm29", "sink"), ("xm30", "sink"),
    ("xm19", "cmfb"), ("xm20", "cmfb"), ("xm28", "cmfb"), ("xcc1", "cmfb"), ("xcc2", "cmfb"),
    ("xm31", "bias"), ("xm33", "bias"),
])
def test_role(name, role):
    assert ledger_h1.role(name) == role


@pytest.mark.parametrize("name", ["xm11", "xm34", "xm5_gm1", "xm1_gx1", "xa5", "xr1", "xm1", "xcc3"])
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


def test_section_at_keeps_w0_and_q():
    sec = h1.Section(10e-6, 20e-6, 30e-6, -40e-6, 4e-6, 6e-6, 1e-12)
    moved = ledger_h1.section_at(sec, 1.1)
    assert moved.c == pytest.approx(1.1e-12)
    assert h1.w0_q(moved) == pytest.approx(h1.w0_q(sec), rel=1e-12)


# corner points

def test_points():
    for corner, temp, supply in corners.POINTS.values():
        assert corner in KIT.corner_models
        assert temp in (-40.0, 27.0, 125.0) and supply in (0.9, 1.0, 1.1)
    assert corners.point_vdd(KIT, "ss_hot") == 1.62
    assert corners.point_vdd(KIT, "ff_cold") == 1.98


def fake_kit(models):
    return dataclasses.replace(KIT, corner_models={
        "tt": [KIT.mismatch_off, f".include $PDK_ROOT/{models}"]})


def test_header(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    (tmp_path / "nokit" / "models.spice").write_text("* models\n")
    # trailing slash on PDK_ROOT
    monkeypatch.setenv("PDK_ROOT", str(tmp_path) + "/")
    kit = fake_kit("nokit/models.spice")

    assert corners.header(kit, "tt") == [KIT.mismatch_off, f".include {tmp_path}/nokit/models.spice",
                                         ".temp 27", ".param vdd=1.8"]
    assert corners.header(kit, "tt", mismatch=True)[0] == KIT.mismatch_on


def test_header_unknown_point():
    with pytest.raises(CornerError, match="nopoint"):
        corners.header(KIT, "nopoint")


def test_header_missing_model_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match="nokit/models.spice not found"):
        corners.header(fake_kit("nokit/models.spice"), "tt")


def test_header_corner_without_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match="ss_high"):
        corners.header(fake_kit("nokit/models.spice"), "ss_hot")


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.header(fake_kit("nokit/models.spice"), "tt")


def test_need():
    figs = {"idd_vc": 1e-4, "vth": 0.5, "r40": 1e4}
    assert corners.need(figs, ["vth", "idd_vc"], "devices") == [0.5, 1e-4]
    with pytest.raises(CornerError, match="'c400' was not printed"):
        corners.need(figs, ["vth", "c400"], "devices at tt")
