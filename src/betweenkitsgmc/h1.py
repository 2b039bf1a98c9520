"""Resonator H1 algebra."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class H1Error(ValueError):
    """A resonator that cannot be sized: no resonance, an empty window, a broken floor."""


@dataclass
class Section:
    """H1 at one operating point, in SI units: each Gm and node conductance in S, C in F.
    gm4 is negative (node 2 back to node 1). g1 and g2 are the node conductances: the
    damping group, the resistor's 2/R and the core's output conductance."""
    gm1: float
    gm2: float
    gm3: float
    gm4: float
    g1: float
    g2: float
    c: float

    def scaled(self, k: float) -> "Section":
        """Every Gm and conductance times k, C unchanged (a change of Vc)."""
        return Section(self.gm1 * k, self.gm2 * k, self.gm3 * k, self.gm4 * k,
                       self.g1 * k, self.g2 * k, self.c)


# ----------------------------------------------------------------------- the pole pair


def w0_q(s: Section) -> tuple:
    """w0 (rad/s) and Q of s^2 + (G1 + G2)/C s + (G1 G2 - Gm2 Gm4)/C^2."""
    b0 = (s.g1 * s.g2 - s.gm2 * s.gm4) / s.c ** 2
    b1 = (s.g1 + s.g2) / s.c
    if not b0 > 0:
        raise H1Error(f"H1 does not resonate: G1 G2 - Gm2 Gm4 = {b0 * s.c ** 2:g} S2")
    w0 = math.sqrt(b0)
    return w0, (math.inf if b1 == 0 else w0 / b1)


def damping_for_q(gm2: float, gm4: float, q: float) -> float:
    """The node conductance G (the same on both nodes) that gives Q:
    Q = sqrt(G^2 - Gm2 Gm4) / (2 G), so G = sqrt(-Gm2 Gm4 / (4 Q^2 - 1))."""
    if not q > 0.5:
        raise H1Error(f"Q = {q:g}: equal damping on both nodes gives Q > 0.5 only")
    p = -gm2 * gm4
    if not p > 0:
        raise H1Error(f"-Gm2 Gm4 = {p:g} S2 is not positive: Gm4 must be negative")
    return math.sqrt(p / (4 * q * q - 1))


def core_lag(x: float, wp: float | None = None) -> tuple:
    """A core's lag as polynomials (numerator, denominator) in s: the cascode's static
    degeneration 1 / (1 + x), x = sum of the triode gds over the cascode's source transconductance,
    and with wp the mirror's pole on half of the output current, (s + 2 wp) / (2 (s + wp))."""
    n, d = np.poly1d([1.0]), np.poly1d([1.0 + x])
    if wp is not None:
        n, d = n * np.poly1d([1.0, 2 * wp]), d * np.poly1d([2.0, 2 * wp])
    return n, d


def w0_q_lagged(s: Section, lag1: tuple, lag2: tuple, r1: float = 0.0, r2: float = 0.0) -> tuple:
    """w0 and Q of the dominant pole pair with each core's groups lagged alike:
    (s C + G1 L1)(s C + G2 L2) - Gm2 L2 Gm4 L1 = 0, with Lk of core_lag(*lagk): lag1 of core 1
    (node 1), lag2 of core 2 (node 2). G1 and G2 here hold only what the core drives; a
    resistor's share goes in r1 and r2 (its 2/R, not lagged). Cleared of the lags' denominators
    it is a polynomial; the pair is its complex root nearest the origin."""
    n1, d1 = core_lag(*lag1)
    n2, d2 = core_lag(*lag2)
    sc = np.poly1d([s.c, 0.0])
    poly = ((sc + r1) * d1 + s.g1 * n1) * ((sc + r2) * d2 + s.g2 * n2) - s.gm2 * s.gm4 * n1 * n2
    roots = [r for r in poly.r if r.imag > 0]
    if not roots:
        raise H1Error("H1 with the cascode lags has no complex pole pair")
    p = min(roots, key=abs)
    w0 = abs(p)
    return w0, w0 / (-2 * p.real)


def h1_response_lagged(s: Section, w: float, lag1: tuple, lag2: tuple, r1: float = 0.0,
                       r2: float = 0.0) -> complex:
    """v2 / x of eq. 4.15 with each core's groups lagged as in w0_q_lagged: node 1
    (j w C + r1 + G1 L1) v1 = L1 (Gm1 x + Gm4 v2), node 2 (j w C + r2 + G2 L2) v2 =
    L2 (Gm3 x + Gm2 v1)."""
    sw = 1j * w
    lags = []
    for lag in (lag1, lag2):
        n, d = core_lag(*lag)
        lags.append(n(sw) / d(sw))
    l1, l2 = lags
    y1 = sw * s.c + r1 + s.g1 * l1
    y2 = sw * s.c + r2 + s.g2 * l2
    return (s.gm3 * l2 * y1 + s.gm1 * s.gm2 * l1 * l2) / (y1 * y2 - s.gm2 * s.gm4 * l1 * l2)


# ---------------------------------------------------------------------- swing and scaling


def node_gains(s: Section, w: float) -> tuple:
    """|v1 / x| and |v2 / x| at w: the differential gain from the input to node 1 and node 2."""
    sc = 1j * w * s.c
    den = (sc + s.g1) * (sc + s.g2) - s.gm2 * s.gm4
    v2 = (s.gm3 * (sc + s.g1) + s.gm1 * s.gm2) / den
    v1 = (s.gm1 + s.gm4 * v2) / (sc + s.g1)
    return abs(v1), abs(v2)


def dynamic_scaling(s: Section, w: float) -> tuple:
    """Node 1 rescaled to swing as node 2 does (the thesis, section 4.2.3.2): Gm1 and Gm4
    divided by K, Gm2 multiplied by K, K = |v1| / |v2| at w; H1(s) is unchanged."""
    a1, a2 = node_gains(s, w)
    k = a1 / a2
    return Section(s.gm1 / k, s.gm2 * k, s.gm3, s.gm4 / k, s.g1, s.g2, s.c), k


def h1_response(s: Section, w: float) -> complex:
    """v2 / x of eq. 4.15 with the node conductances."""
    sc = 1j * w * s.c
    return (s.gm3 * (sc + s.g1) + s.gm1 * s.gm2) / ((sc + s.g1) * (sc + s.g2) - s.gm2 * s.gm4)


# ---------------------------------------------------------------------------- noise


def noise_referral(s: Section, w: float) -> tuple:
    """|vn / i1| and |vn / i2| (ohm): how a noise current into node 1 and into node 2 refers to
    the input, vn = (Gm2 i1 + (jwC + G1) i2) / (Gm3 (jwC + G1) + Gm1 Gm2)."""
    sc = 1j * w * s.c
    den = s.gm3 * (sc + s.g1) + s.gm1 * s.gm2
    return abs(s.gm2 / den), abs((sc + s.g1) / den)


def input_noise(s: Section, w: float, i1_a2_hz: float, i2_a2_hz: float) -> float:
    """Input-referred noise density (V/rtHz) of uncorrelated differential noise currents with
    power densities i1 into node 1 and i2 into node 2 (A2/Hz)."""
    r1, r2 = noise_referral(s, w)
    return math.sqrt(r1 * r1 * i1_a2_hz + r2 * r2 * i2_a2_hz)


# ------------------------------------------------------------------------ floor, window


def fc_floor_hz(r1_ohm: float, r2_ohm: float, c: float) -> float:
    """The floor of fc that the resistors alone hold up: 1 / (2 pi C sqrt(R1 R2)), with R1 and
    R2 as the equation's resistances (the floating resistor's conductance counts twice)."""
    return 1.0 / (2 * math.pi * c * math.sqrt(r1_ohm * r2_ohm))


def window(lows: dict, highs: dict) -> tuple:
    """The common-mode window: vcm must lie at or above every lower edge and at or below every
    upper edge. lows and highs map a named edge to its voltage. Returns (lo, hi, lo's name,
    hi's name); an empty window fails naming both edges."""
    if not lows or not highs:
        raise H1Error("the common-mode window needs at least one lower and one upper edge")
    lo_name = max(lows, key=lows.get)
    hi_name = min(highs, key=highs.get)
    lo, hi = lows[lo_name], highs[hi_name]
    if lo > hi:
        raise H1Error(f"the common-mode window is empty: {lo_name} needs vcm >= {lo:.3f} V, "
                      f"{hi_name} allows vcm <= {hi:.3f} V")
    return lo, hi, lo_name, hi_name


def cmfb_range_ok(i_range_a: float, i_drain_a: float, sigma_rel: float, n_sigma: float = 4.0) -> tuple:
    """The CMFB's one-sided correction range against n_sigma of the mismatch between mirrored
    and direct currents, sigma_rel of the worst-corner drain current. (holds, needed in A)."""
    need = n_sigma * sigma_rel * i_drain_a
    return i_range_a >= need, need
