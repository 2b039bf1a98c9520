"""Resonator H1 algebra."""
import cmath
import math

import numpy as np
import pytest

from betweenkitsgmc import h1
from betweenkitsgmc.h1 import H1Error, Section

# Gm1..Gm4, G1, G2 in uS, C = 1 pF
SEC = Section(10e-6, 20e-6, 30e-6, -40e-6, 4e-6, 6e-6, 1e-12)
FREQS_HZ = (0.3e6, 1e6, 3e6, 4.57e6, 10e6)


def nodes(s, w, i1, i2):
    """v1, v2 of the two node equations, solved directly."""
    sc = 1j * w * s.c
    a = np.array([[sc + s.g1, -s.gm4], [-s.gm2, sc + s.g2]])
    return np.linalg.solve(a, np.array([i1, i2], dtype=complex))


def thesis_h1(s, w):
    """Eq. 4.15 as polynomials in s."""
    num = [s.gm3 / s.c, (s.gm1 * s.gm2 + s.gm3 * s.g1) / s.c ** 2]
    den = [1.0, (s.g1 + s.g2) / s.c, (s.g1 * s.g2 - s.gm2 * s.gm4) / s.c ** 2]
    return np.polyval(num, 1j * w) / np.polyval(den, 1j * w)


# pole pair

def test_w0_q_by_hand():
    # G1 G2 - Gm2 Gm4 = 24 + 800 = 824 uS2, so w0 = sqrt(824) uS / 1 pF = 28.705e6 rad/s
    # Q = w0 C / (G1 + G2) = 28.705e6 * 1e-12 / 10e-6 = 2.8705
    w0, q = h1.w0_q(SEC)
    assert w0 == pytest.approx(math.sqrt(824) * 1e6, rel=1e-12)
    assert q == pytest.approx(math.sqrt(824) / 10, rel=1e-12)

    # poles of the denominator written out
    den = [1.0, (4e-6 + 6e-6) / 1e-12, (24e-12 + 800e-12) / 1e-24]
    p = max(np.roots(den), key=lambda r: r.imag)
    assert abs(p) == pytest.approx(w0, rel=1e-9)
    assert abs(p) / (-2 * p.real) == pytest.approx(q, rel=1e-9)


def test_w0_q_without_resonance_fails():
    with pytest.raises(H1Error, match="does not resonate"):
        h1.w0_q(Section(10e-6, 20e-6, 30e-6, 40e-6, 4e-6, 6e-6, 1e-12))


@pytest.mark.parametrize("q", [0.6, 1.3, 5.0])
def test_damping_for_q_round_trip(q):
    g = h1.damping_for_q(20e-6, -40e-6, q)
    assert h1.w0_q(Section(10e-6, 20e-6, 30e-6, -40e-6, g, g, 1e-12))[1] == pytest.approx(q, rel=1e-12)


def test_damping_for_q_by_hand():
    # Q = 1.3: G = sqrt(800 uS2 / (4 * 1.69 - 1)) = sqrt(800 / 5.76) uS = 11.785 uS
    assert h1.damping_for_q(20e-6, -40e-6, 1.3) == pytest.approx(11.785e-6, rel=1e-4)


@pytest.mark.parametrize("q", [0.5, 0.4])
def test_damping_for_q_below_half_fails(q):
    with pytest.raises(H1Error, match="Q > 0.5"):
        h1.damping_for_q(20e-6, -40e-6, q)


@pytest.mark.parametrize("gm4", [40e-6, 0.0])
def test_damping_for_q_positive_gm4_fails(gm4):
    with pytest.raises(H1Error, match="Gm4 must be negative"):
        h1.damping_for_q(20e-6, gm4, 1.3)


# cascode and mirror lags

def test_core_lag_matches_cascode_lag():
    w, x, wu = 2e7, 0.05, 1e8
    n, d = h1.core_lag(x, wu)
    assert n(1j * w) / d(1j * w) == pytest.approx(h1.cascode_lag(w, x, wu), rel=1e-12)

    # mirror alone at w = wp: (j + 2) / (2 (j + 1)) = 0.75 - 0.25j
    n, d = h1.core_lag(0.0, 1e8, wp=w)
    assert n(1j * w) / d(1j * w) == pytest.approx(0.75 - 0.25j, rel=1e-12)


@pytest.mark.parametrize("x, wu", [(0.0, 1e8), (0.3, 1e15)])
def test_w0_q_lagged_without_lag(x, wu):
    w0, q = h1.w0_q(SEC)
    w0_l, q_l = h1.w0_q_lagged(SEC, (x, wu), (x, wu))
    assert w0_l == pytest.approx(w0, rel=1e-6)
    assert q_l == pytest.approx(q, rel=1e-6)


def test_w0_q_lagged_raises_q():
    w0, q = h1.w0_q(SEC)
    x, wu = 0.02, 5 * w0

    # phase lag of (s + wu) / (s (1 + x) + wu) at w0
    phi = cmath.phase(1j * w0 * (1 + x) + wu) - cmath.phase(1j * w0 + wu)
    expected = 1 / (1 - 2 * q * phi)

    w0_l, q_l = h1.w0_q_lagged(SEC, (x, wu), (x, wu))
    assert q_l > q
    assert (q_l / q - 1) / (expected - 1) == pytest.approx(1.0, abs=0.2)
    assert w0_l == pytest.approx(w0, rel=0.01)


# node gains and dynamic scaling

@pytest.mark.parametrize("f", FREQS_HZ)
def test_node_gains_direct_solve(f):
    w = 2 * math.pi * f
    v1, v2 = nodes(SEC, w, SEC.gm1, SEC.gm3)
    a1, a2 = h1.node_gains(SEC, w)
    assert a1 == pytest.approx(abs(v1), rel=1e-12)
    assert a2 == pytest.approx(abs(v2), rel=1e-12)
    assert h1.h1_response(SEC, w) == pytest.approx(v2, rel=1e-12)
    assert h1.h1_response(SEC, w) == pytest.approx(thesis_h1(SEC, w), rel=1e-12)


def test_dynamic_scaling():
    w = 2 * math.pi * 3e6
    a1, a2 = h1.node_gains(SEC, w)
    scaled, k = h1.dynamic_scaling(SEC, w)
    assert k == pytest.approx(a1 / a2, rel=1e-12)

    # H1 unchanged
    for f in FREQS_HZ:
        wf = 2 * math.pi * f
        assert h1.h1_response(scaled, wf) == pytest.approx(h1.h1_response(SEC, wf), rel=1e-12)

    # equal swing at the scaling frequency
    b1, b2 = h1.node_gains(scaled, w)
    assert b1 == pytest.approx(b2, rel=1e-12)
    assert b2 == pytest.approx(a2, rel=1e-12)
    assert (scaled.gm3, scaled.g1, scaled.g2, scaled.c) == (SEC.gm3, SEC.g1, SEC.g2, SEC.c)


# noise

@pytest.mark.parametrize("f", FREQS_HZ)
def test_noise_referral_numeric(f):
    w = 2 * math.pi * f
    r1, r2 = h1.noise_referral(SEC, w)

    # a unit current into one node, output over H1
    out1 = nodes(SEC, w, 1.0, 0.0)[1] / thesis_h1(SEC, w)
    out2 = nodes(SEC, w, 0.0, 1.0)[1] / thesis_h1(SEC, w)
    assert r1 == pytest.approx(abs(out1), rel=1e-12)
    assert r2 == pytest.approx(abs(out2), rel=1e-12)

    i1, i2 = 4e-24, 9e-24
    assert h1.input_noise(SEC, w, i1, i2) == pytest.approx(
        math.sqrt(abs(out1) ** 2 * i1 + abs(out2) ** 2 * i2), rel=1e-12)


# floor, window, CMFB range

def test_fc_floor_by_hand():
    # sqrt(50k * 200k) = 100 kohm: 1 / (2 pi * 2 pF * 100 kohm) = 795.77 kHz
    assert h1.fc_floor_hz(50e3, 200e3, 2e-12) == pytest.approx(795.775e3, rel=1e-6)
    w0, _ = h1.w0_q(Section(0.0, 0.0, 0.0, 0.0, 1 / 50e3, 1 / 200e3, 2e-12))
    assert h1.fc_floor_hz(50e3, 200e3, 2e-12) == pytest.approx(w0 / (2 * math.pi), rel=1e-12)


def test_window_just_inside():
    assert h1.window({"ss_hot": 0.599}, {"ff_cold": 0.600}) == (0.599, 0.600, "ss_hot", "ff_cold")
    assert h1.window({"ss_hot": 0.600}, {"ff_cold": 0.600})[:2] == (0.600, 0.600)


def test_window_just_past_names_both_edges():
    with pytest.raises(H1Error, match="empty") as e:
        h1.window({"ss_hot at vc_max": 0.601}, {"ff_cold": 0.600})
    assert "ss_hot at vc_max" in str(e.value) and "0.601" in str(e.value)
    assert "ff_cold" in str(e.value) and "0.600" in str(e.value)


@pytest.mark.parametrize("order", [1, -1])
def test_window_picks_tightest_edges(order):
    lows = dict(sorted({"tt": 0.62, "ss_hot": 0.71, "ff_cold": 0.55}.items(),
                       key=lambda kv: order * kv[1]))
    highs = dict(sorted({"tt": 1.05, "ss_cold": 0.93, "ff_hot": 0.98}.items(),
                        key=lambda kv: order * kv[1]))
    assert h1.window(lows, highs) == (0.71, 0.93, "ss_hot", "ss_cold")


@pytest.mark.parametrize("lows, highs", [({}, {"tt": 1.0}), ({"tt": 0.5}, {}), ({}, {})])
def test_window_empty_dicts_fail(lows, highs):
    with pytest.raises(H1Error, match="at least one"):
        h1.window(lows, highs)


def test_cmfb_range_edge():
    # 4 sigma of 2 % of 50 uA = 4 uA
    ok, need = h1.cmfb_range_ok(4.001e-6, 50e-6, 0.02)
    assert ok and need == pytest.approx(4e-6, rel=1e-12)
    assert not h1.cmfb_range_ok(3.999e-6, 50e-6, 0.02)[0]

    # 3 sigma: 3 uA
    assert h1.cmfb_range_ok(3.001e-6, 50e-6, 0.02, n_sigma=3.0)[0]
    assert not h1.cmfb_range_ok(2.999e-6, 50e-6, 0.02, n_sigma=3.0)[0]
