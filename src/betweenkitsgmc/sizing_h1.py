"""Sizing of the resonator H1."""
from __future__ import annotations

import math
import statistics
import tomllib
from pathlib import Path

from . import corners as cn
from . import h1
from .corners import CornerError, POINTS
from .kits import Kit
from .ledger import KIT_SKY130_TT, gm_ekv
from .ledger_h1 import LedgerError, bind, ledgers

ROOT = Path(__file__).resolve().parents[2]

F0 = 3.0e6                 # Hz, the tuned point of the rows
F_LOW = 0.75e6             # Hz, the bottom of the tuning range

# Design choices (the Q study records why).
Q_TARGET = 1.3             # Q of the damped denominator before the cascode lag
R_SHARE = 0.15             # share of each node's conductance in R1 or R2 at the 3 MHz point
VC_REF = 0.16              # V, drain voltage of the window's reference device
VC_TT_CANDIDATES = tuple(round(0.14 + 0.01 * i, 2) for i in range(9))   # Vc for 3.0 MHz at tt
VC_MAX_MARGIN = 1.05       # fc at vc_max at the slowest point is 3.0 MHz times this, by the model
VC_MIN_MARGIN = 0.90       # fc at vc_min at the fastest point is 0.75 MHz times this, by the model
TRIODE_MARGIN = 0.05       # V, vdsat at the swing's trough above Vc
PMOS_MARGIN = 0.05         # V, the mirror output's vsd above its vdsat at the swing's peak
L_MIR = 2.0                # um, the PMOS mirrors' length
MIRROR_UM_PER_UA = 0.64    # um of mirror width a uA at L_MIR, for the output's vsd in the window
# The mirrors are drawn twice as wide. At 0.64 um a uA the diode's VSG at ff_low/-40 C/1.62 V
# left the mirror-side cascode no VDS near vc_max, and fc fell there.
MIRROR_DRAWN = 2.0
VCM_MARGIN = 0.03          # V, vcm above the window's lower edge
W_GROUP = 0.5              # um, least width of a triode device
L_GROUP = 1.0              # um, least length of a triode device
K_CANDIDATES = (2.0, 2.25, 2.5)     # impedance level: C = k pF, every Gm times k
IB_CANDIDATES = ((4.0, 8.0), (8.0, 8.0))    # uA, booster tails (core 1, core 2)
MARGIN = 0.9               # a ledger holds with margin at 90 % of its row's limit
BOOSTER_PAIR_W = 48.0      # um, each input device of a booster (netlists/booster.spice)
FIX_SHARE = 0.06           # fixed sink (and CMFB range) as a share of the worst drain current
MISMATCH_SAMPLES = 20
BOOSTER_CC_UM = 15.0       # side of the booster's Miller MIM (netlists/booster.spice)
CMFB_CC_UM = 10.0          # side of each CMFB Miller MIM, XCC1 and XCC2 of the cores
INPUT_VPP = 0.2            # V, differential input of the hd3 row


class SizingH1Error(RuntimeError):
    """A sizing step of H1 that cannot give an answer."""


def limits(kit: Kit) -> dict:
    """supply_current and noise_3mhz limits of the locked specification."""
    path = ROOT / "signoff" / f"modulator-{kit.name}.limits.toml"
    if not path.is_file():
        raise SizingH1Error(f"{path}: the specification's limits are missing")
    try:
        rows = {r["name"]: r for r in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise SizingH1Error(f"{path}: cannot read its rows: {e}") from None
    out = {}
    for key, row in (("idd_max_ua", "supply_current"), ("vn_max_uv", "noise_3mhz")):
        if row not in rows or "max" not in rows[row]:
            raise SizingH1Error(f"{path}: row {row} has no max")
        try:
            out[key] = float(rows[row]["max"])
        except (TypeError, ValueError):
            raise SizingH1Error(f"{path}: row {row}: max {rows[row]['max']!r} is not a number") from None
    return out


# ------------------------------------------------------------------ device measurements

REF_W, REF_L = W_GROUP, 2.0      # reference triode device of the window
VGS_GRID = [round(0.70 + 0.02 * i, 2) for i in range(31)]      # 0.70 .. 1.30 V


def measure_point(kit: Kit, point: str, mirror_ua: float = 12.5) -> dict:
    """At one point: the triode reference device's dI/dVgs at VDS = VC_REF and its vdsat over
    VGS_GRID; the vdsat of a PMOS mirror device at the mirrors' current density; MIM
    capacitance per um2 and the poly resistance per um of a 0.69 um strip."""
    nm, pm = kit.device("nmos"), kit.device("pmos")
    tn = cn.inner(kit, "xtri", "nmos")
    tp = cn.inner(kit, "xmir", "pmos")
    body = [f"xtri d g 0 0 {nm} w={REF_W} l={REF_L}", "vg g 0 1.0", f"vd d 0 {VC_REF}",
            f"xmir m m vdd vdd {pm} w={MIRROR_UM_PER_UA * mirror_ua:g} l={L_MIR} nf=2", "vdd vdd 0 {vdd}", f"im m 0 {mirror_ua}u",
            f"xcap ct 0 {kit.device('mim')} w=20 l=20", "vct ct 0 0 ac 1",
            f"xres ra rb 0 {kit.device('rpoly')} w=0.69 l=40", "vra ra 0 0.1", "vrb rb 0 0"]
    ctrl = ["op", f"let vdsat_p = @{tp}[vdsat]", "echo \"vdsat_p = $&vdsat_p\"",
            f"let vth = @{tn}[vth]", "echo \"vth = $&vth\"",
            "let r40 = 0.1/i(vrb)", "echo \"r40 = $&r40\""]
    for i, v in enumerate(VGS_GRID):
        ctrl += [f"alter vg dc = {v}", "op", f"let g{i} = @{tn}[gm]", f"let s{i} = @{tn}[vdsat]",
                 f"echo \"gm{i} = $&g{i}\"", f"echo \"vdsat{i} = $&s{i}\""]
    ctrl += ["ac lin 1 1e6 1e6", "let c400 = mag(i(vct))/(2*pi*1e6)", "echo \"c400 = $&c400\""]
    figs = cn.run(kit, point, "sizing: devices and passives at a point", body, ctrl)
    gm = cn.need(figs, [f"gm{i}" for i in range(len(VGS_GRID))], f"devices at {point}")
    vd = cn.need(figs, [f"vdsat{i}" for i in range(len(VGS_GRID))], f"devices at {point}")
    c400, r40, vdp, vth = cn.need(figs, ["c400", "r40", "vdsat_p", "vth"], f"passives at {point}")
    return {"uncox": [g / ((REF_W / REF_L) * VC_REF) * 1e6 for g in gm], "vdsat": vd,
            "c_f_per_um2": c400 / 400.0, "r_ohm_per_um": abs(r40) / 40.0,
            "vdsat_p": abs(vdp), "vth": vth}


def interp(xs: list, ys: list, x: float) -> float:
    if not xs[0] <= x <= xs[-1]:
        raise SizingH1Error(f"{x:.3f} V lies outside the measured {xs[0]}..{xs[-1]} V")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def device_check(kit: Kit, devices: dict, vgs: float, vds: float, point: str = "tt",
                 cache_dir: Path | str | None = None, info: dict | None = None) -> dict:
    """2 dI/dVGS (the group's Gm for four such devices) and gds of each (W, L) at a point."""
    nm = kit.device("nmos")
    body, ctrl = [f"vg g 0 {vgs}", f"vd d 0 {vds}"], ["op"]
    for i, (name, (w, l)) in enumerate(devices.items()):
        body.append(f"x{i} d g 0 0 {nm} w={w} l={l}")
        t = cn.inner(kit, f"x{i}", "nmos")
        ctrl += [f"let g{i} = 2*@{t}[gm]", f"let o{i} = @{t}[gds]",
                 f"echo \"gm{i} = $&g{i}\"", f"echo \"gds{i} = $&o{i}\""]
    figs = cn.run(kit, point, "sizing: triode devices", body, ctrl, cache_dir=cache_dir, info=info)
    out = {}
    for i, name in enumerate(devices):
        g, o = cn.need(figs, [f"gm{i}", f"gds{i}"], "triode devices")
        out[name] = {"gm": g, "gds": o}
    return out


# ---------------------------------------------------------------------------- the section


def design_section(table: dict, k: float) -> tuple:
    """Gm1..Gm4 (S) of Table 4.1 after DS at the impedance level k, the equal damping for
    Q_TARGET, all scaled so that w0 is 3.0 MHz, then node 1 rescaled (dynamic scaling).
    Returns (Section at the tuned point, K of the scaling)."""
    c = k * 1e-12
    gm = {n: table[n] * 1e-6 * k for n in ("Gm1", "Gm2", "Gm3", "Gm4")}
    g = h1.damping_for_q(gm["Gm2"], gm["Gm4"], Q_TARGET)
    s = h1.Section(gm["Gm1"], gm["Gm2"], gm["Gm3"], gm["Gm4"], g, g, c)
    w0, _ = h1.w0_q(s)
    s = s.scaled(2 * math.pi * F0 / w0)
    return h1.dynamic_scaling(s, 2 * math.pi * F0)


def swing_per_side(s: h1.Section) -> float:
    """Peak single-ended swing of the larger node at F0 for INPUT_VPP differential in."""
    a1, a2 = h1.node_gains(s, 2 * math.pi * F0)
    return max(a1, a2) * INPUT_VPP / 4


def choose_vcm(kit: Kit, meas: dict, cfac: dict, swing: float, vc_tt: float) -> dict:
    """The window inequality of every point (design review D5, R5), and vcm chosen in it:
    the lowest vcm whose lower edges all hold, plus VCM_MARGIN, on a 10 mV step."""
    vgs = VGS_GRID

    def tuned_vc(point, vcm):
        u_tt = interp(vgs, meas["tt"]["uncox"], vcm)
        return vc_tt * u_tt / interp(vgs, meas[point]["uncox"], vcm) * cfac[point]

    def lows_at(vcm):
        """Slack of each lower edge at vcm (V): vdsat at the trough over what it must exceed."""
        sl = {}
        for p in POINTS:
            sl[p] = interp(vgs, meas[p]["vdsat"], vcm - swing) - (tuned_vc(p, vcm) + TRIODE_MARGIN)
        vc_max = VC_MAX_MARGIN * tuned_vc("ss_hot", vcm)
        sl["ss_hot at vc_max"] = interp(vgs, meas["ss_hot"]["vdsat"], vcm - swing) - vc_max
        return sl, vc_max

    lows = {}
    names = list(POINTS) + ["ss_hot at vc_max"]
    for name in names:
        v = round(vgs[0] + swing + 0.01, 3)
        while v <= vgs[-1] and lows_at(v)[0][name] < 0:
            v = round(v + 0.005, 3)
        if v > vgs[-1]:
            raise SizingH1Error(f"no vcm up to {vgs[-1]} V keeps the triode devices in their law "
                                f"at {name} with a {swing * 1e3:.0f} mV swing")
        lows[name] = v
    vdd_min = 0.9 * kit.vdd
    highs = {p: vdd_min - swing - meas[p]["vdsat_p"] - PMOS_MARGIN for p in POINTS}
    lo_v, hi_v, lo_name, hi_name = h1.window(lows, highs)
    vcm = math.ceil(round((lo_v + VCM_MARGIN) / 0.01, 6)) * 0.01
    vcm = round(vcm, 2)
    if vcm > hi_v - VCM_MARGIN:
        raise SizingH1Error(f"vcm {vcm:.2f} V leaves less than {VCM_MARGIN * 1e3:.0f} mV below "
                            f"the window's upper edge {hi_v:.3f} V ({hi_name})")
    slack, vc_max = lows_at(vcm)
    return {"vcm": vcm, "lo": lo_v, "hi": hi_v, "hi_edge": hi_name, "swing_v": swing,
            "vc_max_need": vc_max, "tuned_vc": {p: tuned_vc(p, vcm) for p in POINTS},
            "slack_v": slack}


# -------------------------------------------------------------------------- the devices

GROUPS = {"gm1": ("Gm1", 1), "gm4": ("Gm4", 1), "gd1": ("Gd1", 1),
          "gm3": ("Gm3", 2), "gm2": ("Gm2", 2), "gd2": ("Gd2", 2)}


def group_targets(s: h1.Section) -> dict:
    """|Gm| (S) of each triode group at the tuned point: the four Gm and each node's damping group,
    which carries (1 - R_SHARE) of the node's conductance."""
    return {"gm1": s.gm1, "gm2": s.gm2, "gm3": s.gm3, "gm4": abs(s.gm4),
            "gd1": (1 - R_SHARE) * s.g1, "gd2": (1 - R_SHARE) * s.g2}


def size_groups(kit: Kit, targets: dict, uncox: float, vcm: float, vc_tt: float) -> dict:
    """W/L = Gm / (2 un Cox Vc): W the larger of W_GROUP and W/L times L_GROUP, L = W / (W/L);
    then L corrected once by an ngspice run of each device (Gm_sim = 2 dI/dVGS at VDS = Vc),
    and checked again."""
    sizes = {}
    for g, gm in targets.items():
        wl = gm / (2 * uncox * 1e-6 * vc_tt)
        w = max(W_GROUP, math.ceil(wl * L_GROUP * 100) / 100)
        sizes[g] = (w, round(w / wl, 2))
    first = device_check(kit, sizes, vcm, vc_tt)
    for g in sizes:
        w, l = sizes[g]
        sizes[g] = (w, round(l * first[g]["gm"] / targets[g], 2))
    check = device_check(kit, sizes, vcm, vc_tt)
    out = {}
    for g, (w, l) in sizes.items():
        out[g] = {"w_um": w, "l_um": l, "gm_target_uA_V": targets[g] * 1e6,
                  "gm_sim_uA_V": check[g]["gm"] * 1e6, "gds_uS": check[g]["gds"] * 1e6}
    return out


def drain_current(kit: Kit, groups: dict, uncox: float, vcm: float, vt: float, vc: float) -> dict:
    """Hand estimate of each core's current per triode drain at vc (A):
    sum over its groups of un Cox (W/L) ((Vgs - Vt) Vc - Vc^2 / 2)."""
    out = {1: 0.0, 2: 0.0}
    for g, d in groups.items():
        beta = uncox * 1e-6 * d["w_um"] / d["l_um"]
        out[GROUPS[g][1]] += beta * ((vcm - vt) * vc - vc ** 2 / 2)
    return out


def gate_cap(kit: Kit, groups: dict) -> dict:
    """Gate capacitance (F) that each node's side carries: two devices of each group whose gates
    sit on the node (node 1: Gm2, Gd1; node 2: Gm4, Gd2) and one CMFB sense device (w=4 l=1,
    two thirds of Cox W L in saturation)."""
    cox = kit.cox_f_per_um2
    sense = 2 / 3 * cox * 4 * 1
    on = {1: ("gm2", "gd1"), 2: ("gm4", "gd2")}
    return {n: sum(2 * cox * groups[g]["w_um"] * groups[g]["l_um"] for g in gs) + sense
            for n, gs in on.items()}


def cascode_x(i_drain: float, groups: dict, core: int, w_casc: float) -> float:
    """x = sum of the triode gds on one drain over the cascode's gm (EKV, tt) (design review R2)."""
    gds = sum(d["gds_uS"] * 1e-6 for g, d in groups.items() if GROUPS[g][1] == core)
    gm_c = gm_ekv(i_drain, w_casc, 0.5, "nmos", 27.0, KIT_SKY130_TT)
    return gds / gm_c


def mirror_wp(kit: Kit, i_mir: float, w: float, l: float) -> float:
    """The PMOS mirror's pole (rad/s): gm of one device (EKV, tt) over the gate capacitance of
    both, 2/3 Cox W L each and a fifth more for overlap and junctions."""
    c = 2 * 1.2 * (2 / 3) * kit.cox_f_per_um2 * w * l
    return gm_ekv(i_mir, w, l, "pmos", 27.0, KIT_SKY130_TT) / c


def booster_wu(ib_ua: float, w_pair: float, c_cc: float) -> float:
    """The booster's unity-gain frequency (rad/s): gm of one input device (EKV, tt) over Cc."""
    return gm_ekv(ib_ua * 1e-6 / 2, w_pair, 1.0, "pmos", 27.0, KIT_SKY130_TT) / c_cc


# --------------------------------------------------------------------- one candidate


def _even(n: int) -> int:
    return max(2, n + (n % 2))


def fc_at(s_tt: h1.Section, meas: dict, point: str, vc: float, vcm: float, r_ohm: tuple,
          k: float, vc_tt: float) -> float:
    """fc (Hz) of the model at a point and Vc: every group's Gm scaled by Vc and the point's
    un Cox, the resistors' 2/R at the point's sheet resistance, C at the point's MIM."""
    u = interp(VGS_GRID, meas[point]["uncox"], vcm) / interp(VGS_GRID, meas["tt"]["uncox"], vcm)
    a = vc / vc_tt * u
    rf = meas[point]["r_ohm_per_um"] / meas["tt"]["r_ohm_per_um"]
    gr1, gr2 = 2 / (r_ohm[0] * rf), 2 / (r_ohm[1] * rf)
    c = k * 1e-12 * meas[point]["c_f_per_um2"] / meas["tt"]["c_f_per_um2"]
    s = h1.Section(s_tt.gm1 * a, s_tt.gm2 * a, s_tt.gm3 * a, s_tt.gm4 * a,
                   (1 - R_SHARE) * s_tt.g1 * a + gr1, (1 - R_SHARE) * s_tt.g2 * a + gr2, c)
    return h1.w0_q(s)[0] / (2 * math.pi)


def solve_vc(f_target: float, fn, lo: float = 0.002, hi: float = 0.6) -> float:
    """Vc where fn(Vc) = f_target, by bisection (fc rises with Vc)."""
    if fn(lo) > f_target:
        raise SizingH1Error(f"fc is {fn(lo) / 1e6:.3f} MHz already at Vc = {lo} V, above "
                            f"{f_target / 1e6:.3f} MHz: the resistors hold w0 up")
    if fn(hi) < f_target:
        raise SizingH1Error(f"fc stays below {f_target / 1e6:.3f} MHz up to Vc = {hi} V")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fn(mid) < f_target else (lo, mid)
    return (lo + hi) / 2


def mirror_width(i_ua: float) -> float:
    """Drawn width (um) of a PMOS mirror device that carries i_ua at L_MIR."""
    return max(1.0, round(MIRROR_DRAWN * MIRROR_UM_PER_UA * i_ua, 1))


def size_candidate(kit: Kit, table: dict, meas: dict, k: float, ib_ua: tuple) -> dict:
    """Every size of H1 at impedance level k and booster tail currents ib_ua (core 1, core 2)."""
    s_tt, kds = design_section(table, k)
    swing = swing_per_side(s_tt)
    cfac = {p: meas[p]["c_f_per_um2"] / meas["tt"]["c_f_per_um2"] for p in POINTS}
    # the largest Vc at tt whose window holds with margin: the lowest (Vov - Vc) / Vc
    win, tried = None, []
    for vc_tt in sorted(VC_TT_CANDIDATES, reverse=True):
        try:
            win = choose_vcm(kit, meas, cfac, swing, vc_tt)
            break
        except (SizingH1Error, h1.H1Error) as e:
            tried.append(f"{vc_tt} V: {e}")
    if win is None:
        raise SizingH1Error("no Vc at tt gives a common-mode window: " + "; ".join(tried))
    vcm = win["vcm"]
    uncox = interp(VGS_GRID, meas["tt"]["uncox"], vcm)
    groups = size_groups(kit, group_targets(s_tt), uncox, vcm, vc_tt)
    i_d = drain_current(kit, groups, uncox, vcm, meas["tt"]["vth"], vc_tt)
    # worst drain current: ff_cold at vc_max, by the same law
    u_ff = interp(VGS_GRID, meas["ff_cold"]["uncox"], vcm)
    vt_ff = meas["ff_cold"]["vth"]
    vc_hi = win["vc_max_need"]
    law = lambda u, vt, vc: u * ((vcm - vt) * vc - vc * vc / 2)
    worst = {n: i * law(u_ff, vt_ff, vc_hi) / law(uncox, meas["tt"]["vth"], vc_tt)
             for n, i in i_d.items()}
    p = {}
    for g, d in groups.items():
        p[f"w_{g}"], p[f"l_{g}"], p[f"nf_{g}"] = d["w_um"], d["l_um"], 1
    core = {}
    for n in (1, 2):
        i_fix = max(0.5e-6, FIX_SHARE * worst[n])
        w_fix = math.ceil(i_fix * 1e6 * 2) / 2              # 1 um of width a uA, 0.5 um fingers
        w_casc = max(4.0, 2.0 * math.ceil(i_d[n] * 1e6))  # 2 um a uA: weak inversion, small x
        i_mir = i_d[n] + w_fix * 1e-6
        w_mir = mirror_width(i_mir * 1e6)
        p[f"w_fix{n}"], p[f"nf_fix{n}"] = w_fix, int(round(w_fix / 0.5))
        p[f"w_casc{n}"], p[f"nf_casc{n}"] = w_casc, _even(math.ceil(w_casc / 4))
        p[f"w_mir{n}"], p[f"l_mir{n}"], p[f"nf_mir{n}"] = w_mir, L_MIR, _even(math.ceil(w_mir / 2))
        core[n] = {"i_drain_tt_uA": i_d[n] * 1e6, "i_drain_worst_uA": worst[n] * 1e6,
                   "i_fix_uA": w_fix, "x": cascode_x(i_d[n], groups, n, w_casc)}
        # booster tails in 0.25 uA fingers of w=1 l=2
        ib = ib_ua[n - 1]
        p[f"w_btail{n}"], p[f"nf_btail{n}"] = ib / 0.25, int(round(ib / 0.25))
        c_cc = meas["tt"]["c_f_per_um2"] * BOOSTER_CC_UM ** 2
        core[n]["ib_uA"] = ib
        core[n]["booster_wu_MHz"] = booster_wu(ib, BOOSTER_PAIR_W, c_cc) / (2 * math.pi * 1e6)
    # R1, R2: the floating resistor's conductance counts twice in the node's
    r_ohm = tuple(2 / (R_SHARE * g) for g in (s_tt.g1, s_tt.g2))
    per_um = meas["tt"]["r_ohm_per_um"]
    for n, r in zip((1, 2), r_ohm):
        p[f"w_r{n}"], p[f"l_r{n}"] = 0.69, round(r / per_um, 2)
    # C: four MIM halves a node, less the gates and the CMFB Miller cap that the node carries
    cg = gate_cap(kit, groups)
    c_cmfb = meas["tt"]["c_f_per_um2"] * CMFB_CC_UM ** 2
    c_mim = {}
    for n in (1, 2):
        c_mim[n] = (s_tt.c - cg[n] - c_cmfb) / 4
        if c_mim[n] <= 0:
            raise SizingH1Error(f"node {n}'s gates and CMFB cap carry "
                                f"{(cg[n] + c_cmfb) * 1e15:.0f} fF, more than C")
        p[f"w_c{n}"] = round(math.sqrt(c_mim[n] / meas["tt"]["c_f_per_um2"]), 2)
    # the allowed Vc range, by the model over every point
    fmax = lambda vc: min(fc_at(s_tt, meas, q, vc, vcm, r_ohm, k, vc_tt) for q in POINTS)
    fmin = lambda vc: max(fc_at(s_tt, meas, q, vc, vcm, r_ohm, k, vc_tt) for q in POINTS)
    vc_max = max(win["vc_max_need"], solve_vc(F0 * VC_MAX_MARGIN, fmax))
    vc_min = solve_vc(F_LOW * VC_MIN_MARGIN, fmin)
    # the floor of D2 at ff_hot
    rf = meas["ff_hot"]["r_ohm_per_um"] / per_um
    c_hot = s_tt.c * cfac["ff_hot"]
    floor = h1.fc_floor_hz(r_ohm[0] * rf / 2, r_ohm[1] * rf / 2, c_hot)
    if floor > 0.375e6:
        raise SizingH1Error(f"the resistors floor fc at {floor / 1e6:.3f} MHz at ff_hot, "
                            "above 0.375 MHz (design review D2)")
    # Q_sized: the dominant pair with each core's cascode lag (design review R2)
    w0_l, q_sized = lagged_q(kit, s_tt, core, p)
    w0_n, q_n = h1.w0_q(s_tt)
    return {
        "k": k, "ib_uA": ib_ua, "c_pF": s_tt.c * 1e12, "vcm_V": vcm, "vc_tt_V": vc_tt,
        "window": win, "vc_tt_refused": tried,
        "ds_K": kds, "swing_mV": swing * 1e3,
        "gm_uA_V": {"Gm1": s_tt.gm1 * 1e6, "Gm2": s_tt.gm2 * 1e6, "Gm3": s_tt.gm3 * 1e6,
                    "Gm4": s_tt.gm4 * 1e6, "G1": s_tt.g1 * 1e6, "G2": s_tt.g2 * 1e6},
        "groups": groups, "cores": core,
        "r_ohm": {"R1": r_ohm[0], "R2": r_ohm[1]}, "gate_cap_fF": {n: v * 1e15 for n, v in cg.items()},
        "c_mim_fF": {n: v * 1e15 for n, v in c_mim.items()},
        "vc_min_V": round(vc_min, 4), "vc_max_V": round(vc_max, 4),
        "fc_floor_ff_hot_MHz": floor / 1e6,
        "q_unlagged": q_n, "q_sized": q_sized, "w0_lagged_MHz": w0_l / (2 * math.pi * 1e6),
        "tuned_vc_V": win["tuned_vc"],
        "group_need_ss_hot_uA_V": {g: t * 1e6 * cfac["ss_hot"] for g, t in group_targets(s_tt).items()},
        "params": p,
    }


# ------------------------------------------------------------------ checks of a design


def cmfb_check(kit: Kit, cand: dict, nets: dict) -> dict:
    """Each core's CMFB range (its fixed sink) against 4 sigma of the common-mode current that
    mismatch leaves at the held outputs, at tt and the tuned Vc, scaled to the worst-corner
    drain current (design review R3). MISMATCH_SAMPLES samples a core, fixed seed."""
    out = {}
    for n in (1, 2):
        body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {cand['vc_tt_V']}", f"vvcm vcm 0 {cand['vcm_V']}",
                "ib vdd ib 1u", f"vop op 0 {cand['vcm_V']}", f"von on 0 {cand['vcm_V']}",
                f"x1 vcm vcm vcm vcm vcm vcm op on vc vcm ib vdd 0 gm_core{n}"]
        ctrl = []
        for i in range(MISMATCH_SAMPLES):        # seeds 1, 2, ...: each reset draws a sample
            ctrl += [f"setseed {i + 1}", "reset", "op", "let icm = (i(vop) + i(von))/2",
                     f"echo \"icm{i} = $&icm\""]
        figs = cn.run(kit, "tt", f"sizing: gm_core{n} common-mode current under mismatch", body,
                      ctrl, includes=(nets[n],), mismatch=True)
        icm = cn.need(figs, [f"icm{i}" for i in range(MISMATCH_SAMPLES)], f"gm_core{n} mismatch")
        core = cand["cores"][n]
        sigma = statistics.stdev(icm)
        mean = statistics.fmean(icm)
        scale = core["i_drain_worst_uA"] / core["i_drain_tt_uA"]
        # the mean offset counts too, so the range must cover 4 sigma plus the mean
        _, need = h1.cmfb_range_ok(0.0, core["i_drain_worst_uA"] * 1e-6,
                                   sigma * scale / (core["i_drain_worst_uA"] * 1e-6))
        need += abs(mean) * scale
        out[n] = {"sigma_tt_uA": sigma * 1e6, "mean_tt_uA": mean * 1e6, "range_uA": core["i_fix_uA"],
                  "need_worst_uA": need * 1e6, "holds": core["i_fix_uA"] * 1e-6 >= need}
    return out


def chord_check(kit: Kit, cand: dict, nets: dict, swing: float) -> dict:
    """Each group's chord Gm at ss_hot and vc_max with its gates swung +/- the node swing,
    against the Gm that 3.0 MHz needs there with C at its high corner (design review R5)."""
    out = {}
    for n, groups in ((1, ("gm1", "gm4", "gd1")), (2, ("gm3", "gm2", "gd2"))):
        for i, g in enumerate(groups):
            gates = ["vcm"] * 6
            gates[2 * i], gates[2 * i + 1] = "gp", "gn"
            body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {cand['vc_max_V']}", f"vvcm vcm 0 {cand['vcm_V']}",
                    "ib vdd ib 1u", "vd sd 0 0", "ep gp vcm sd 0 0.5", "en gn vcm sd 0 -0.5",
                    f"vop op 0 {cand['vcm_V']}", f"von on 0 {cand['vcm_V']}",
                    f"x1 {' '.join(gates)} op on vc vcm ib vdd 0 gm_core{n}"]
            ctrl = [f"dc vd {-2 * swing:.5f} {2 * swing:.5f} {2 * swing:.5f}",
                    "let i = i(vop) - i(von)", f"let g = (i[2] - i[0])/{4 * swing:.5f}",
                    "echo \"chord = $&g\""]
            figs = cn.run(kit, "ss_hot", f"sizing: chord Gm of {g} at vc_max", body, ctrl,
                          includes=(nets[n],))
            chord = abs(cn.need(figs, ["chord"], f"chord Gm of {g}")[0])
            need = cand["group_need_ss_hot_uA_V"][g] * 1e-6
            out[g] = {"chord_uA_V": chord * 1e6, "need_uA_V": need * 1e6, "holds": chord >= need}
    return out


def lagged_q(kit: Kit, s_tt: h1.Section, core: dict, p: dict) -> tuple:
    """w0 and Q_sized of the dominant pair with each core's cascode lag and mirror pole (R2),
    from the nominal sizes; each core's mirror pole is written into core."""
    for n in (1, 2):
        i_mir = (core[n]["i_drain_tt_uA"] + core[n]["i_fix_uA"]) * 1e-6
        core[n]["mirror_wp_MHz"] = mirror_wp(kit, i_mir, p[f"w_mir{n}"], L_MIR) / (2e6 * math.pi)
    lags = [(core[n]["x"], core[n]["booster_wu_MHz"] * 2e6 * math.pi,
             core[n]["mirror_wp_MHz"] * 2e6 * math.pi) for n in (1, 2)]
    return h1.w0_q_lagged(s_tt, lags[0], lags[1])


def set_fixed_sink(cand: dict, n: int, i_fix_ua: float) -> None:
    """Core n's fixed sinks (and so its CMFB range) at i_fix_ua, with the mirror that carries it."""
    p, core = cand["params"], cand["cores"][n]
    w_fix = math.ceil(i_fix_ua * 2) / 2
    p[f"w_fix{n}"], p[f"nf_fix{n}"] = w_fix, int(round(w_fix / 0.5))
    w_mir = mirror_width(core["i_drain_tt_uA"] + w_fix)
    p[f"w_mir{n}"], p[f"nf_mir{n}"] = w_mir, _even(math.ceil(w_mir / 2))
    core["i_fix_uA"] = w_fix


def settle_cmfb(kit: Kit, cand: dict, folder: Path) -> dict:
    """Each core's fixed sink raised to 1.5 times what the CMFB check needs, where it needs more
    than FIX_SHARE gives; the check run again on the result."""
    first = cmfb_check(kit, cand, bind(kit, cand["params"], folder / "cmfb"))
    for n, r in first.items():
        if r["need_worst_uA"] * 1.5 > cand["cores"][n]["i_fix_uA"]:
            set_fixed_sink(cand, n, r["need_worst_uA"] * 1.5)
    return cmfb_check(kit, cand, bind(kit, cand["params"], folder / "cmfb"))


# ---------------------------------------------------------------------- the whole sizing


def worst(led: dict, key: str) -> tuple:
    p = max(led, key=lambda q: led[q][key])
    return p, led[p][key]


def size(kit: Kit, table: dict, folder: Path) -> dict:
    """H1 sized at every candidate (impedance level, booster currents); the choice: of those
    whose current ledger holds with margin at its worst point, the least worst-point noise.
    Then the chosen design's CMFB range and chord-Gm checks."""
    lim = limits(kit)
    meas = {p: measure_point(kit, p) for p in POINTS}
    cfac = {p: meas[p]["c_f_per_um2"] / meas["tt"]["c_f_per_um2"] for p in POINTS}
    cands = []
    for k in K_CANDIDATES:
        for ib in IB_CANDIDATES:
            entry = {"k": k, "ib_uA": list(ib)}
            try:
                c = size_candidate(kit, table, meas, k, ib)
                here = folder / f"k{k:g}_ib{ib[0]:g}_{ib[1]:g}"
                c["cmfb"] = settle_cmfb(kit, c, here)
                s_tt, _ = design_section(table, k)
                w0_l, c["q_sized"] = lagged_q(kit, s_tt, c["cores"], c["params"])
                c["w0_lagged_MHz"] = w0_l / (2 * math.pi * 1e6)
                led = ledgers(kit, c, s_tt, cfac, here)
            except (SizingH1Error, h1.H1Error, CornerError, LedgerError) as e:
                entry["error"] = str(e)
                cands.append(entry)
                continue
            for p, r in led.items():
                if not math.isfinite(r["vn_in_uVrms"]) or not math.isfinite(r["idd_vcmax_uA"]):
                    entry["error"] = f"the ledger at {p} is not a number"
            if "error" in entry:
                cands.append(entry)
                continue
            np_, vn = worst(led, "vn_in_uVrms")
            ip, idd = worst(led, "idd_vcmax_uA")
            entry.update({"noise_worst": [np_, vn], "current_worst": [ip, idd],
                          "noise_holds": vn <= MARGIN * lim["vn_max_uv"],
                          "current_holds": idd <= MARGIN * lim["idd_max_ua"],
                          "design": c, "ledgers": led})
            cands.append(entry)
    good = [c for c in cands if "error" not in c]
    if not good:
        raise SizingH1Error("no candidate could be sized: "
                            + "; ".join(f"k {c['k']}, ib {c['ib_uA']}: {c['error']}" for c in cands))
    within = [c for c in good if c["current_holds"]]
    pool = within or good
    best = min(pool, key=lambda c: (c["noise_worst"][1], c["current_worst"][1]))
    if not within:
        best = min(good, key=lambda c: c["current_worst"][1])
    design = best["design"]
    nets = bind(kit, design["params"], folder / "chosen")
    checks = {"cmfb": design.pop("cmfb"),
              "chord_ss_hot_vc_max": chord_check(kit, design, nets, design["swing_mV"] / 1e3)}
    return {
        "limits": lim, "measured": {p: {"uncox_at_vcm_uA_V2": interp(VGS_GRID, m["uncox"], design["vcm_V"]),
                                       "vth_V": m["vth"], "vdsat_p_V": m["vdsat_p"],
                                       "mim_fF_per_um2": m["c_f_per_um2"] * 1e15,
                                       "rpoly_ohm_per_um": m["r_ohm_per_um"]} for p, m in meas.items()},
        "candidates": [{k: v for k, v in c.items() if k not in ("design", "ledgers")} for c in cands],
        "chosen": {"k": best["k"], "ib_uA": best["ib_uA"],
                   "rule": "of the candidates whose worst-point current ledger is within "
                           f"{MARGIN:.0%} of the row's limit, the least worst-point noise"
                           + ("" if within else "; none was, so the least current")},
        "design": design, "ledgers": best["ledgers"], "checks": checks,
    }
