"""Sizing of the resonator H1."""
from __future__ import annotations

import json
import math
import re
import statistics
import tomllib
from pathlib import Path

from . import corners as cn
from . import h1
from .corners import CornerError, POINTS
from .kits import Kit, KitError
from .ledger import KIT_SKY130_TT, gm_ekv, thermal_voltage
from .ledger_h1 import LedgerError, bind, ledgers
from .netlist import load

ROOT = Path(__file__).resolve().parents[2]

F0 = 3.0e6                 # Hz, the tuned point of the rows
F_LOW = 0.75e6             # Hz, the bottom of the tuning range

# Design choices (the Q study records why).
Q_TARGET = 1.3             # Q of the damped denominator before the mirror pole
R_SHARE = 0.15             # share of each node's conductance in R1 or R2 at the 3 MHz point
VC_REF = 0.16              # V, drain voltage of the window's reference device
VC_TT_CANDIDATES = tuple(round(0.14 + 0.01 * i, 2) for i in range(9))   # Vc for 3.0 MHz at tt
VC_MAX_MARGIN = 1.05       # fc at vc_max at the slowest point is 3.0 MHz times this, by the model
VC_MIN_MARGIN = 0.90       # fc at vc_min at the fastest point is 0.75 MHz times this, by the model
TRIODE_MARGIN = 0.05       # V, vdsat at the swing's trough above Vc
PMOS_MARGIN = 0.05         # V, the mirror output's vsd above its vdsat at the swing's peak
L_MIR = 2.0                # um, the PMOS mirrors' length
MIRROR_KIND = "pmos_lvt"   # the mirrors' device: a standard PMOS diode needs 1.35 V at -40 C
MIRROR_UM_PER_UA = 0.64    # um of mirror width a uA at L_MIR, for the output's vsd in the window
VCM_MARGIN = 0.03          # V, vcm above the window's lower edge
W_GROUP = 0.5              # um, least width of a triode device
L_GROUP = 1.0              # um, least length of a triode device
# Candidates: impedance level k (C = k pF, every Gm times k) and how many times wider than the
# window needs the mirrors are drawn (wider: more headroom for the diode, more noise).
K_CANDIDATES = (2.25, 2.375, 2.5)
MIRROR_DRAWN_CANDIDATES = (1.5, 2.0)
MARGIN = 0.9               # a ledger holds with margin at 90 % of its row's limit
FIX_SHARE = 0.06           # fixed sink (and CMFB range) as a share of the worst drain current
CMFB_RANGE_OVER_NEED = 1.25  # the CMFB range over 4 sigma of the mismatch at the worst current
MISMATCH_SAMPLES = 20
INPUT_VPP = 0.2            # V, differential input of the hd3 row
X_MAX = 0.35               # the cascode's x at every point's tuned Vc
REPLICA_HOLD = 0.002       # V, the replica drain from Vc over the Vc range at every point
REPLICA_FINGERS_MIN = 8    # the replica is one cascode finger: an eighth of a drain or less
BOOSTER_TAIL_UA = 4.0      # the replica loop's booster tail
CASC_UM_PER_UA = 2.0       # cascode width a uA of tt drain current: weak inversion
CG_UM = 25.0               # side of the gate line's MIM
RC_POLE_HZ = 250e3         # the gate line's pole at the fastest point (at most 300 kHz)
L_BIAS_CANDIDATES = (8.0, 12.0, 16.0, 20.0)      # um, length of every bias unit (the models bin to 20)
BIAS_MARGIN = 0.05         # V, a bias device's vds above its vdsat at the 1.62 V points
UNIT_UA = 0.5              # uA, the current of one bias unit finger, w = 0.5 um
# Vc of the cores' operating-point tables (V)
VC_GRID = (0.005, 0.0075, 0.01, 0.0125, 0.015, 0.0175, 0.02, 0.025, 0.03, 0.035, 0.04, 0.05,
           0.06, 0.08, 0.1, 0.12, 0.15, 0.18, 0.22, 0.26, 0.3, 0.34, 0.38, 0.42, 0.46, 0.5)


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


# ------------------------------------------------------------------ poly over temperature

_TC = re.compile(r"^\+?\s*(tc1|tc2)\s*=\s*([-+0-9.eE]+)\s*$")


def rpoly_tc(kit: Kit) -> dict:
    """tc1 and tc2 of the poly resistor's body in the kit's ngspice library (tnom 27 C, ngspice's
    default); the combined library's copy is not applied by ngspice 45 (design review Q6)."""
    try:
        path = Path(kit.pdk_path(kit.rpoly_tc_model))
    except KitError as e:
        raise SizingH1Error(str(e)) from e
    if not path.is_file():
        raise SizingH1Error(f"{path}: the poly resistor's model is missing")
    found = {}
    for line in path.read_text().splitlines():
        m = _TC.match(line)
        if m:
            if m.group(1) in found:
                raise SizingH1Error(f"{path}: {m.group(1)} is given twice")
            found[m.group(1)] = float(m.group(2))
    if set(found) != {"tc1", "tc2"}:
        raise SizingH1Error(f"{path}: tc1 and tc2 not both found (read {sorted(found)})")
    return {"tc1": found["tc1"], "tc2": found["tc2"], "tnom_C": 27.0, "model": str(path)}


def r_factor(tc: dict, temp: float) -> float:
    """R(T) / R(tnom) = 1 + tc1 dT + tc2 dT^2."""
    dt = temp - tc["tnom_C"]
    return 1.0 + tc["tc1"] * dt + tc["tc2"] * dt * dt


# ------------------------------------------------------------------ device measurements

REF_W, REF_L = W_GROUP, 2.0      # reference triode device of the window
VGS_GRID = [round(0.70 + 0.02 * i, 2) for i in range(31)]      # 0.70 .. 1.30 V


def measure_point(kit: Kit, point: str, mirror_ua: float = 12.5, tc: dict | None = None) -> dict:
    """At one point: the triode reference device's dI/dVgs at VDS = VC_REF and its vdsat over
    VGS_GRID; the vdsat of a PMOS mirror device at the mirrors' current density; the vdsat of a
    bias unit at each length of L_BIAS_CANDIDATES; MIM capacitance per um2 and the poly
    resistance per um of a 0.69 um strip, as simulated and, with tc, over temperature."""
    nm, pm = kit.device("nmos"), kit.device(MIRROR_KIND)
    tn = cn.inner(kit, "xtri", "nmos")
    tp = cn.inner(kit, "xmir", MIRROR_KIND)
    body = [f"xtri d g 0 0 {nm} w={REF_W} l={REF_L}", "vg g 0 1.0", f"vd d 0 {VC_REF}",
            f"xmir m m vdd vdd {pm} w={MIRROR_UM_PER_UA * mirror_ua:g} l={L_MIR} nf=2", "vdd vdd 0 {vdd}", f"im m 0 {mirror_ua}u",
            f"xcap ct 0 {kit.device('mim')} w=20 l=20", "vct ct 0 0 ac 1",
            f"xres ra rb 0 {kit.device('rpoly')} w=0.69 l=40", "vra ra 0 0.1", "vrb rb 0 0"]
    for i, length in enumerate(L_BIAS_CANDIDATES):
        body += [f"xu{i} u{i} u{i} 0 0 {nm} w=0.5 l={length:g}", f"iu{i} 0 u{i} {UNIT_UA}u"]
    ctrl = ["op", f"let vdsat_p = @{tp}[vdsat]", "echo \"vdsat_p = $&vdsat_p\"",
            f"let vth = @{tn}[vth]", "echo \"vth = $&vth\"",
            "let r40 = 0.1/i(vrb)", "echo \"r40 = $&r40\""]
    for i in range(len(L_BIAS_CANDIDATES)):
        ctrl += [f"let s = @{cn.inner(kit, f'xu{i}', 'nmos')}[vdsat]", f"echo \"unit_vdsat{i} = $&s\""]
    for i, v in enumerate(VGS_GRID):
        ctrl += [f"alter vg dc = {v}", "op", f"let g{i} = @{tn}[gm]", f"let s{i} = @{tn}[vdsat]",
                 f"echo \"gm{i} = $&g{i}\"", f"echo \"vdsat{i} = $&s{i}\""]
    ctrl += ["ac lin 1 1e6 1e6", "let c400 = mag(i(vct))/(2*pi*1e6)", "echo \"c400 = $&c400\""]
    figs = cn.run(kit, point, "sizing: devices and passives at a point", body, ctrl)
    gm = cn.need(figs, [f"gm{i}" for i in range(len(VGS_GRID))], f"devices at {point}")
    vd = cn.need(figs, [f"vdsat{i}" for i in range(len(VGS_GRID))], f"devices at {point}")
    units = cn.need(figs, [f"unit_vdsat{i}" for i in range(len(L_BIAS_CANDIDATES))], f"bias units at {point}")
    c400, r40, vdp, vth = cn.need(figs, ["c400", "r40", "vdsat_p", "vth"], f"passives at {point}")
    r_flat = abs(r40) / 40.0
    rf = r_factor(tc, POINTS[point][1]) if tc else 1.0
    return {"uncox": [g / ((REF_W / REF_L) * VC_REF) * 1e6 for g in gm], "vdsat": vd,
            "c_f_per_um2": c400 / 400.0, "r_ohm_per_um": r_flat * rf, "r_flat_ohm_per_um": r_flat,
            "vdsat_p": abs(vdp), "vth": vth,
            "unit_vdsat": dict(zip(L_BIAS_CANDIDATES, units))}


def interp(xs: list, ys: list, x: float) -> float:
    if not xs[0] <= x <= xs[-1]:
        raise SizingH1Error(f"{x:.4f} V lies outside the measured {xs[0]}..{xs[-1]} V")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def interp_log(xs: list, ys: list, x: float) -> float:
    """interp in log x (xs positive)."""
    if not xs[0] <= x <= xs[-1]:
        raise SizingH1Error(f"Vc {x:.4f} V lies outside the tables' {xs[0]}..{xs[-1]} V")
    return interp([math.log(v) for v in xs], ys, math.log(x))


def device_check(kit: Kit, devices: dict, vgs: float, vds: float, point: str = cn.TT,
                 cache_dir: Path | str | None = None, info: dict | None = None) -> dict:
    """2 dI/dVGS (the group's Gm for four such devices), gds and drain current of each (W, L)
    at a point."""
    nm = kit.device("nmos")
    body, ctrl = [f"vg g 0 {vgs}", f"vd d 0 {vds}"], ["op"]
    for i, (name, (w, l)) in enumerate(devices.items()):
        body.append(f"x{i} d g 0 0 {nm} w={w} l={l}")
        t = cn.inner(kit, f"x{i}", "nmos")
        ctrl += [f"let g{i} = 2*@{t}[gm]", f"let o{i} = @{t}[gds]", f"let c{i} = @{t}[id]",
                 f"echo \"gm{i} = $&g{i}\"", f"echo \"gds{i} = $&o{i}\"", f"echo \"id{i} = $&c{i}\""]
    figs = cn.run(kit, point, "sizing: triode devices", body, ctrl, cache_dir=cache_dir, info=info)
    out = {}
    for i, name in enumerate(devices):
        g, o, c = cn.need(figs, [f"gm{i}", f"gds{i}", f"id{i}"], "triode devices")
        out[name] = {"gm": g, "gds": o, "id": c}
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


def x_hand(vov: float, temp: float, vc: float) -> float:
    """x of a weak-inversion cascode over a triode drain at Vc: n UT (Vov - Vc) / (Vov Vc -
    Vc^2 / 2), the drain's gds over I / (n UT); a first estimate before the cores are run."""
    if vov <= vc:
        return math.inf
    n = KIT_SKY130_TT.n["nmos"]
    return n * thermal_voltage(temp) * (vov - vc) / (vov * vc - vc * vc / 2)


def degenerated(vc: float, x: float) -> float:
    return vc / (1 + x)


def choose_vcm(kit: Kit, meas: dict, cfac: dict, swing: float, vc_tt: float) -> dict:
    """The window inequality at every point (design review D5, R5), and vcm chosen in it: the
    lowest vcm whose lower edges all hold, plus VCM_MARGIN, on a 10 mV step. Each point's tuned
    Vc keeps Vc / (1 + x) in proportion to 1 / un Cox, with x by x_hand (the cores are run
    afterwards, and window_check judges the design with their x)."""
    vgs = VGS_GRID

    def tuned_vc(point, vcm):
        u_tt = interp(vgs, meas[cn.TT]["uncox"], vcm)
        want = degenerated(vc_tt, x_hand(vcm - meas[cn.TT]["vth"], 27.0, vc_tt)) \
            * u_tt / interp(vgs, meas[point]["uncox"], vcm) * cfac[point]
        vov, temp = vcm - meas[point]["vth"], POINTS[point][1]
        lo, hi = 1e-3, vov
        if degenerated(hi * 0.999, x_hand(vov, temp, hi * 0.999)) < want:
            return math.inf
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if degenerated(mid, x_hand(vov, temp, mid)) < want else (lo, mid)
        return (lo + hi) / 2

    def lows_at(vcm):
        """Slack of each lower edge at vcm (V): vdsat at the trough over what it must exceed."""
        sl = {}
        for p in POINTS:
            sl[p] = interp(vgs, meas[p]["vdsat"], vcm - swing) - (tuned_vc(p, vcm) + TRIODE_MARGIN)
        vc_max = VC_MAX_MARGIN * tuned_vc(cn.SS_HOT, vcm)
        sl[f"{cn.SS_HOT} at vc_max"] = interp(vgs, meas[cn.SS_HOT]["vdsat"], vcm - swing) - vc_max
        return sl, vc_max

    lows = {}
    names = list(POINTS) + [f"{cn.SS_HOT} at vc_max"]
    for name in names:
        v = round(vgs[0] + swing + 0.01, 3)
        while v <= vgs[-1] and lows_at(v)[0][name] < 0:
            v = round(v + 0.005, 3)
        if v > vgs[-1]:
            raise SizingH1Error(f"no vcm up to {vgs[-1]} V keeps the triode devices in their law "
                                f"at {name} with a {swing * 1e3:.0f} mV swing")
        lows[name] = v
    highs = window_highs(kit, meas, swing)
    lo_v, hi_v, lo_name, hi_name = h1.window(lows, highs)
    vcm = math.ceil(round((lo_v + VCM_MARGIN) / 0.01, 6)) * 0.01
    vcm = round(vcm, 2)
    if vcm > hi_v - VCM_MARGIN:
        raise SizingH1Error(f"vcm {vcm:.2f} V leaves less than {VCM_MARGIN * 1e3:.0f} mV below "
                            f"the window's upper edge {hi_v:.3f} V ({hi_name})")
    slack, vc_max = lows_at(vcm)
    return {"vcm": vcm, "lo": lo_v, "lo_edge": lo_name, "hi": hi_v, "hi_edge": hi_name,
            "swing_v": swing, "vc_max_hand": vc_max,
            "tuned_hand": {p: tuned_vc(p, vcm) for p in POINTS}}


def lowest_vcm(meas: dict, point: str, swing: float, need: float) -> float:
    """The lowest vcm (V, 1 mV steps) whose trough, vcm - swing, keeps the triode devices'
    vdsat at point at least need."""
    v = VGS_GRID[0] + swing
    while interp(VGS_GRID, meas[point]["vdsat"], v - swing) < need:
        v += 0.001
        if v > VGS_GRID[-1]:
            raise SizingH1Error(f"no vcm keeps the triode devices in their law at {point}")
    return v


def window_edges(kit: Kit, meas: dict, swing: float, tuned: dict, vc_max: float) -> tuple:
    """The window's lower and upper edges (V) with the given tuned Vc at each point and vc_max:
    the lowest vcm whose trough keeps vdsat above each, and the highest whose peak keeps the
    mirror output saturated."""
    lows = {p: lowest_vcm(meas, p, swing, tuned[p] + TRIODE_MARGIN) for p in tuned}
    lows[f"{cn.SS_HOT} at vc_max"] = lowest_vcm(meas, cn.SS_HOT, swing, vc_max)
    return lows, window_highs(kit, meas, swing)


def small_signal_window(kit: Kit, meas: dict, tuned: dict, vc_max: float) -> dict:
    """The sizing's window inequalities at zero swing (design review Q1): the narrowest edges
    over every point, each point at its tuned Vc and ss_high/125 C also at vc_max. The tune
    bench prints the reach figures only where the output common mode lies inside them."""
    lows, highs = window_edges(kit, meas, 0.0, tuned, vc_max)
    lo_at, hi_at = max(lows, key=lows.get), min(highs, key=highs.get)
    return {"lo": lows[lo_at], "lo_at": lo_at, "hi": highs[hi_at], "hi_at": hi_at}


def cm_errors(kit: Kit, h1_net: Path, vcm: float, vc_min: float, vc_max: float) -> dict:
    """H1's output and node 1 common mode (V) at vc_min and vc_max at every point, from an
    operating point as the tune bench takes it (inputs at vcm, a 2 uA reference)."""
    body = ["vdd vdd 0 {vdd}", "ib vdd ib 2u", f"vvc vc 0 {vc_min}", f"vvcm vcm 0 {vcm}",
            "x1 vcm vcm outp outn vc vcm ib vdd 0 resonator_h1", ".option rshunt=1e12"]
    ctrl = []
    for end, vc in (("vcmin", vc_min), ("vcmax", vc_max)):
        ctrl += [f"alter vvc dc = {vc}", "op",
                 f"let out_cm_{end} = (v(outp) + v(outn))/2",
                 f"let n1_cm_{end} = (v(x1.n1p) + v(x1.n1n))/2",
                 f'echo "out_cm_{end} = $&out_cm_{end}"', f'echo "n1_cm_{end} = $&n1_cm_{end}"']
    names = [f"{k}_{end}" for end in ("vcmin", "vcmax") for k in ("out_cm", "n1_cm")]

    def one(point):
        figs = cn.run(kit, point, "sizing: H1's common mode at both ends of the Vc range", body,
                      ctrl, includes=(h1_net,))
        return dict(zip(names, cn.need(figs, names, f"H1's common mode at {point}")))
    return dict(zip(POINTS, cn.map_jobs(one, list(POINTS))))


def check_window(win: dict, cm: dict, vcm: float) -> dict:
    """vcm inside the small-signal window by at least the largest output common-mode error at
    either end of the Vc range (design review Q1); the figures of the check."""
    errs = {f"{p} at {end}": cm[p][f"out_cm_{end}"] - vcm for p in cm for end in ("vcmin", "vcmax")}
    if not errs:
        raise SizingH1Error("no common-mode figures to judge the window with")
    at = max(errs, key=lambda q: abs(errs[q]))
    err = abs(errs[at])
    room = {"lo": vcm - win["lo"], "hi": win["hi"] - vcm}
    short = [f"{edge} ({win[edge]:.3f} V, {win[edge + '_at']})"
             for edge, r in room.items() if r < err]
    if short:
        raise SizingH1Error(f"vcm {vcm:.3f} V is nearer than the largest output common-mode error "
                            f"{err * 1e3:.1f} mV ({at}) to the small-signal window's "
                            + ", ".join(short))
    return {"cm_error_max_mV": err * 1e3, "cm_error_at": at,
            "room_mV": {k: v * 1e3 for k, v in room.items()}}


def window_highs(kit: Kit, meas: dict, swing: float) -> dict:
    """Each point's upper window edge (V): the mirror output's vdsat and margin below the supply
    at the swing's peak."""
    return {p: cn.point_vdd(kit, p) - swing - meas[p]["vdsat_p"] - PMOS_MARGIN for p in POINTS}


# -------------------------------------------------------------------------- the devices

GROUPS = {"gm1": ("Gm1", 1), "gm4": ("Gm4", 1), "gd1": ("Gd1", 1),
          "gm3": ("Gm3", 2), "gm2": ("Gm2", 2), "gd2": ("Gd2", 2)}


def group_targets(s: h1.Section) -> dict:
    """|Gm| (S) of each triode group at the tuned point: the four Gm and each node's damping group,
    which carries (1 - R_SHARE) of the node's conductance."""
    return {"gm1": s.gm1, "gm2": s.gm2, "gm3": s.gm3, "gm4": abs(s.gm4),
            "gd1": (1 - R_SHARE) * s.g1, "gd2": (1 - R_SHARE) * s.g2}


def size_groups(kit: Kit, targets: dict, uncox: float, vcm: float, vc_tt: float,
                x_tt: float = 0.0) -> dict:
    """W/L = Gm (1 + x) / (2 un Cox Vc): W the larger of W_GROUP and W/L times L_GROUP, L = W /
    (W/L); then L corrected once by an ngspice run of each device (its raw Gm, 2 dI/dVGS at VDS
    = Vc, against Gm (1 + x)), and checked again."""
    sizes, raw = {}, {g: gm * (1 + x_tt) for g, gm in targets.items()}
    for g, gm in raw.items():
        wl = gm / (2 * uncox * 1e-6 * vc_tt)
        w = max(W_GROUP, math.ceil(wl * L_GROUP * 100) / 100)
        sizes[g] = (w, round(w / wl, 2))
    first = device_check(kit, sizes, vcm, vc_tt)
    for g in sizes:
        w, l = sizes[g]
        sizes[g] = (w, round(l * first[g]["gm"] / raw[g], 2))
    check = device_check(kit, sizes, vcm, vc_tt)
    out = {}
    for g, (w, l) in sizes.items():
        out[g] = {"w_um": w, "l_um": l, "gm_target_uA_V": targets[g] * 1e6,
                  "gm_raw_uA_V": raw[g] * 1e6, "gm_sim_uA_V": check[g]["gm"] * 1e6,
                  "gds_uS": check[g]["gds"] * 1e6, "id_uA": check[g]["id"] * 1e6}
    return out


def size_replica(kit: Kit, groups: dict, core: int, share: int, vcm: float, vc: float) -> tuple:
    """The replica triode device (W_GROUP wide) of core's drain at 1/share of its current:
    W/L = sum of the groups' W/L / share, then L corrected by a run of every device at VDS = vc
    so that the currents keep the ratio."""
    mine = {g: d for g, d in groups.items() if GROUPS[g][1] == core}
    wl = sum(d["w_um"] / d["l_um"] for d in mine.values()) / share
    length = round(W_GROUP / wl, 2)
    devs = {g: (d["w_um"], d["l_um"]) for g, d in mine.items()}
    devs["replica"] = (W_GROUP, length)
    got = device_check(kit, devs, vcm, vc)
    want = sum(got[g]["id"] for g in mine) / share
    length = round(length * got["replica"]["id"] / want, 2)
    return W_GROUP, length


def drain_current(kit: Kit, groups: dict, uncox: float, vcm: float, vt: float, vc: float) -> dict:
    """Hand estimate of each core's current per triode drain at vc (A):
    sum over its groups of un Cox (W/L) ((Vgs - Vt) Vc - Vc^2 / 2)."""
    out = {1: 0.0, 2: 0.0}
    for g, d in groups.items():
        beta = uncox * 1e-6 * d["w_um"] / d["l_um"]
        out[GROUPS[g][1]] += beta * ((vcm - vt) * vc - vc ** 2 / 2)
    return out


def gate_cap(kit: Kit, groups: dict) -> dict:
    """Gate capacitance (F) that each node's side carries from the groups of the other core and
    its own damping group: two devices of each group whose gates sit on the node (node 1: Gm2,
    Gd1; node 2: Gm4, Gd2), 2/3 Cox W L each in triode's channel share."""
    cox = kit.cox_f_per_um2
    on = {1: ("gm2", "gd1"), 2: ("gm4", "gd2")}
    return {n: sum(2 * cox * groups[g]["w_um"] * groups[g]["l_um"] for g in gs)
            for n, gs in on.items()}


def mirror_wp(kit: Kit, i_mir: float, w: float, l: float) -> float:
    """The PMOS mirror's pole (rad/s): gm of one device (EKV, tt) over the gate capacitance of
    both, 2/3 Cox W L each and a fifth more for overlap and junctions."""
    c = 2 * 1.2 * (2 / 3) * kit.cox_f_per_um2 * w * l
    return gm_ekv(i_mir, w, l, "pmos", 27.0, KIT_SKY130_TT) / c


def _even(n: int) -> int:
    return max(2, n + (n % 2))


def on_finger_grid(w: float, nf: int) -> float:
    """w (um) raised to the nearest width whose nf equal fingers lie on the 5 nm grid."""
    return round(math.ceil(round(w * 200 / nf, 6)) * nf / 200, 4)


def mirror_width(i_ua: float, drawn: float) -> float:
    """Drawn width (um) of a PMOS mirror device that carries i_ua at L_MIR."""
    return max(1.0, round(drawn * MIRROR_UM_PER_UA * i_ua, 1))


# ------------------------------------------------------------------ the cores' tables


def core_tables(kit: Kit, nets: dict, vcm: float, points: list) -> dict:
    """Both cores at each point with their gates and outputs at vcm, over VC_GRID: each group's
    raw Gm (A/V, 2 dI/dVgs of one device, the mean of those on d1 and d3), each core's x
    (the sum of the triode gds on d3 over XM7's source transconductance gm + gmbs + gds), its
    differential own conductance and capacitance at the outputs at F0 (A/V and F, as the core
    law counts Gd and the node equations C), the drains and the replica drain against vc (V),
    the bias nodes a1, tcp and vbp (V) and its supply current (A)."""
    body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {VC_GRID[0]}", f"vvcm vcm 0 {vcm}", "vdo do 0 0 ac 1"]
    for n in (1, 2):
        body += [f"vdd{n} vdd{n} 0 {{vdd}}", f"ib{n} vdd{n} ib{n} 1u",
                 f"eop{n} hp{n} vcm do 0 0.5", f"eon{n} hn{n} vcm do 0 -0.5",
                 f"vop{n} hp{n} op{n} 0", f"von{n} hn{n} on{n} 0",
                 f"x{n} vcm vcm vcm vcm vcm vcm op{n} on{n} vc vcm ib{n} vdd{n} 0 gm_core{n}"]
    tri = {1: ("gm1", "gm4", "gd1"), 2: ("gm3", "gm2", "gd2")}
    ctrl = []
    for i, vc in enumerate(VC_GRID):
        ctrl += [f"alter vvc dc = {vc}", "alter vdo dc = 0", "op"]
        for n in (1, 2):
            c = cn.inner(kit, f"x{n}.xm7", "nmos")
            gds = " + ".join(f"@{cn.inner(kit, f'x{n}.xm3_{g}', 'nmos')}[gds]" for g in tri[n])
            ctrl += [f"let x = ({gds})/(@{c}[gm] + @{c}[gmbs] + @{c}[gds])",
                     f"echo \"x{n}_{i} = $&x\"", f"let idd = -i(vdd{n})",
                     f"echo \"idd{n}_{i} = $&idd\""]
            # each group's raw Gm, 2 dI/dVgs of a device, from one on d1 and one on d3
            for g in tri[n]:
                pair = " + ".join(f"@{cn.inner(kit, f'x{n}.xm{d}_{g}', 'nmos')}[gm]" for d in (1, 3))
                ctrl += [f"let r = {pair}", f"echo \"raw_{g}_{i} = $&r\""]
            for node in ("d1", "d2", "d3", "d4", "dr"):
                ctrl += [f"let v = v(x{n}.{node}) - v(vc)", f"echo \"{node}{n}_{i} = $&v\""]
            for node in ("a1", "tcp", "vbp"):
                ctrl += [f"let v = v(x{n}.{node})", f"echo \"{node}{n}_{i} = $&v\""]
        # the held outputs' differential admittance: current into the core over v(outp, outn)
        ctrl += [f"ac lin 1 {F0:g} {F0:g}"]
        for n in (1, 2):
            ctrl += [f"let y = i(vop{n}) - i(von{n})", f"let g = real(y)", f"let c = imag(y)/(2*pi*{F0:g})",
                     f"echo \"gown{n}_{i} = $&g\"", f"echo \"cown{n}_{i} = $&c\""]
    calls = [{"kit": kit, "point": p, "title": "sizing: the cores over Vc", "body": body,
              "control": ctrl, "includes": (nets[1], nets[2])} for p in points]
    out = {}
    for point, figs in zip(points, cn.run_all(calls)):
        t = {"vc": list(VC_GRID)}
        for n in (1, 2):
            for key in ("x", "gown", "cown", "idd", "d1", "d2", "d3", "d4", "dr", "a1", "tcp", "vbp"):
                t[f"{key}{n}"] = cn.need(figs, [f"{key}{n}_{i}" for i in range(len(VC_GRID))],
                                         f"the cores at {point}")
            for g in tri[n]:
                t[f"raw_{g}"] = cn.need(figs, [f"raw_{g}_{i}" for i in range(len(VC_GRID))],
                                        f"the cores at {point}")
        out[point] = t
    return out


def table_at(table: dict, key: str, vc: float) -> float:
    """A table's figure at vc: interpolated in log-log where it is positive throughout (a Gm in
    proportion to Vc, an x in inverse proportion, come out exact), else in log Vc."""
    ys = table[key]
    if min(ys) > 0:
        return math.exp(interp_log(table["vc"], [math.log(y) for y in ys], vc))
    return interp_log(table["vc"], ys, vc)


# ------------------------------------------------------------------------- the model


class Model:
    """H1 at any point and Vc: each group's Gm = 2 un Cox (W/L) Vd / (1 + x), its raw Gm
    2 un Cox (W/L) Vd and x and each core's own conductance from the cores' tables at the point
    (Vd the drains as the replica holds them), C (F at tt) from the point's MIM, and the
    resistors at the point's sheet resistance over temperature (rmodel "t") or as the sign-off
    runs simulate it (rmodel "flat"). points holds, at each point, C, R(T) and simulated R over
    their tt values and un Cox at vcm (uA/V2) of the reference device."""

    def __init__(self, c: float, points: dict, tables: dict, r_ohm: tuple):
        self.c, self.points, self.tables, self.r_ohm = c, points, tables, r_ohm

    @classmethod
    def from_design(cls, design: dict) -> "Model":
        """The model of a sizing's design (its JSON's h1["design"])."""
        return cls(design["c_pF"] * 1e-12, design["model_points"], design["tables"],
                   (design["r_ohm"]["R1"], design["r_ohm"]["R2"]))

    def uncox(self, point: str) -> float:
        return self.points[point]["uncox"]

    def x(self, point: str, vc: float) -> dict:
        return {n: table_at(self.tables[point], f"x{n}", vc) for n in (1, 2)}

    def raw(self, point: str, vc: float) -> dict:
        """Each group's raw Gm (A/V), before the cascode degenerates it."""
        return {g: table_at(self.tables[point], f"raw_{g}", vc) for g in GROUPS}

    def gm(self, point: str, vc: float) -> dict:
        """Each group's Gm (A/V) at (point, vc)."""
        x = self.x(point, vc)
        return {g: r / (1 + x[GROUPS[g][1]]) for g, r in self.raw(point, vc).items()}

    def section(self, point: str, vc: float, rmodel: str = "t") -> tuple:
        """(Section with G1, G2 of the damping groups only, each node's resistor and own
        conductance 2/R + g)."""
        gm = self.gm(point, vc)
        here = self.points[point]
        rf = here["r_t"] if rmodel == "t" else here["r_flat"]
        t = self.tables[point]
        extra = tuple(2 / (r * rf) + table_at(t, f"gown{n}", vc)
                      for n, r in zip((1, 2), self.r_ohm))
        core = h1.Section(gm["gm1"], gm["gm2"], gm["gm3"], -gm["gm4"], gm["gd1"], gm["gd2"],
                          self.c * here["cfac"])
        return core, extra

    def whole(self, point: str, vc: float, rmodel: str = "t") -> h1.Section:
        """The section with each node's whole conductance."""
        core, extra = self.section(point, vc, rmodel)
        return h1.Section(core.gm1, core.gm2, core.gm3, core.gm4, core.g1 + extra[0],
                          core.g2 + extra[1], core.c)

    def fc(self, point: str, vc: float, rmodel: str = "t") -> float:
        return h1.w0_q(self.whole(point, vc, rmodel))[0] / (2 * math.pi)

    def tuned(self, point: str) -> float:
        return solve_vc(F0, lambda vc: self.fc(point, vc), VC_GRID[0], VC_GRID[-1])


def model_points(meas: dict, vcm: float) -> dict:
    """What Model needs of each point's measurements."""
    tt = meas[cn.TT]
    return {q: {"uncox": interp(VGS_GRID, m["uncox"], vcm),
                "cfac": m["c_f_per_um2"] / tt["c_f_per_um2"],
                "r_t": m["r_ohm_per_um"] / tt["r_flat_ohm_per_um"],
                "r_flat": m["r_flat_ohm_per_um"] / tt["r_flat_ohm_per_um"]} for q, m in meas.items()}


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


def vc_range(model: Model) -> dict:
    """vc_max from the smallest fc over every ss_high point, vc_min from the largest over every
    ff_low point, each point with its own x, un Cox, C and R, the resistors both over
    temperature and as simulated (design review Q2, Q6); the binding point of each."""
    def worst(points, pick):
        def fn(vc):
            return pick(model.fc(p, vc, r) for p in points for r in ("t", "flat"))
        return fn
    vc_max = solve_vc(F0 * VC_MAX_MARGIN, worst(cn.SS_ALL, min), VC_GRID[0], VC_GRID[-1])
    vc_min = solve_vc(F_LOW * VC_MIN_MARGIN, worst(cn.FF_ALL, max), VC_GRID[0], VC_GRID[-1])
    at_max = {f"{p} ({r})": model.fc(p, vc_max, r) / 1e6 for p in cn.SS_ALL for r in ("t", "flat")}
    at_min = {f"{p} ({r})": model.fc(p, vc_min, r) / 1e6 for p in cn.FF_ALL for r in ("t", "flat")}
    return {"vc_min": vc_min, "vc_max": vc_max,
            "vc_max_binds": min(at_max, key=at_max.get), "vc_min_binds": max(at_min, key=at_min.get),
            "fc_at_vc_max_MHz": at_max, "fc_at_vc_min_MHz": at_min}


def law_table(model: Model, groups: dict, points: tuple, vcs: dict, tuned: dict) -> dict:
    """Each core's Gm law with x against the thesis's 2 un Cox (W/L) Vc, at each point at the
    Vc of vcs and at the point's own tuned Vc: the ratio 1 / (1 + x), each group's Gm by the
    law (uA/V) and each core's mean ratio of it to the thesis's law."""
    out = {}
    for point in points:
        here = dict(vcs)
        here["the tuned Vc"] = tuned[point]
        for name, vc in sorted(here.items(), key=lambda kv: kv[1]):
            x = model.x(point, vc)
            gm = model.gm(point, vc)
            row = {"vc_V": vc, "x1": x[1], "x2": x[2],
                   "ratio1": 1 / (1 + x[1]), "ratio2": 1 / (1 + x[2])}
            row.update({f"{g}_uA_V": v * 1e6 for g, v in gm.items()})
            # against 2 un Cox (W/L) Vc with the reference device's un Cox at the point
            for n in (1, 2):
                mine = [g for g in GROUPS if GROUPS[g][1] == n]
                row[f"over_thesis{n}"] = statistics.fmean(
                    gm[g] / (2 * model.uncox(point) * 1e-6 * groups[g]["w_um"] / groups[g]["l_um"] * vc)
                    for g in mine)
            out[f"{point} at {name}"] = row
    return out


# --------------------------------------------------------------------- one candidate


def check_x(x_tuned: dict, tuned: dict) -> None:
    """Fails where x at a point's tuned Vc exceeds X_MAX (design review Q4), naming the worst."""
    q = max(x_tuned, key=lambda q: max(x_tuned[q].values()))
    x = max(x_tuned[q].values())
    if x > X_MAX:
        raise SizingH1Error(f"x reaches {x:.3f} at {q}'s tuned Vc ({tuned[q]:.4f} V), above "
                            f"{X_MAX} (design review Q4)")


def check_hold(hold: dict) -> None:
    """Fails where the replica drain lies more than REPLICA_HOLD from Vc."""
    if hold["error_mV"] > REPLICA_HOLD * 1e3:
        raise SizingH1Error(f"the replica drain of core {hold['core']} lies {hold['error_mV']:.2f} mV "
                            f"from Vc = {hold['vc_V']:.3f} V at {hold['point']}")


def replica_hold(tables: dict, vc_min: float, vc_max: float) -> dict:
    """The largest distance of a replica drain from Vc at the tables' Vc from vc_min to vc_max
    (both ends interpolated) over every point, and where."""
    worst = {"error_mV": -1.0}
    for point, t in tables.items():
        vcs = [vc_min] + [v for v in t["vc"] if vc_min < v < vc_max] + [vc_max]
        for n in (1, 2):
            for vc in vcs:
                err = abs(table_at(t, f"dr{n}", vc)) * 1e3
                if err > worst["error_mV"]:
                    worst = {"error_mV": err, "point": point, "core": n, "vc_V": vc}
    return worst


def longest_unit(meas: dict, rooms) -> float | None:
    """The longest bias unit whose vdsat leaves BIAS_MARGIN below every (point, vds) of rooms,
    or None."""
    rooms = list(rooms)
    chosen = None
    for length in L_BIAS_CANDIDATES:
        if all(meas[p]["unit_vdsat"][length] + BIAS_MARGIN <= v for p, v in rooms):
            chosen = length
    return chosen


def bias_length(meas: dict, tables: dict, vcs: dict) -> tuple:
    """The longest bias unit whose vdsat leaves BIAS_MARGIN below the least vds of a bias device
    at each point of vcs (point -> Vc): the fixed sinks on a1, the CMFB tails on tcp and the
    booster bias on vbp. The longest has the lowest gm/I, so the least noise."""
    room = {}
    for p, vc in vcs.items():
        t = tables[p]
        for n in (1, 2):
            for node in ("a1", "tcp", "vbp"):
                room[f"{node} of core {n} at {p}, Vc {vc:.3f} V"] = (p, table_at(t, f"{node}{n}", vc))
    least = min(room, key=lambda r: room[r][1])
    chosen = longest_unit(meas, room.values())
    if chosen is None:
        raise SizingH1Error(f"no bias length leaves {BIAS_MARGIN * 1e3:.0f} mV at {least} "
                            f"({room[least][1]:.3f} V)")
    return chosen, {"least_vds_V": room[least][1], "where": least,
                    "unit_vdsat_V": meas[room[least][0]]["unit_vdsat"][chosen]}


def cmfb_sink_length(meas: dict, vcm: float, swing: float, points: list) -> tuple:
    """The longest unit for the CMFB's own mirror (XM28 into the output sinks XM29 and XM30),
    whose vdsat leaves BIAS_MARGIN below the outputs at the swing's trough, vcm - swing, at each
    of points. It is a mirror of its own, so its length need not follow the reference's."""
    room = vcm - swing
    chosen = longest_unit(meas, [(p, room) for p in points])
    if chosen is None:
        raise SizingH1Error(f"no length leaves the CMFB sinks {BIAS_MARGIN * 1e3:.0f} mV below "
                            f"the outputs' trough ({room:.3f} V)")
    worst = max(points, key=lambda p: meas[p]["unit_vdsat"][chosen])
    return chosen, {"least_vds_V": room, "unit_vdsat_V": meas[worst]["unit_vdsat"][chosen],
                    "where": worst}


def size_candidate(kit: Kit, table: dict, meas: dict, k: float, drawn: float, folder: Path) -> dict:
    """Every size of H1 at impedance level k with the mirrors drawn drawn times wider than the
    window needs, the cores run over Vc at every point, and the Vc range from them."""
    s_tt, kds = design_section(table, k)
    swing = swing_per_side(s_tt)
    cfac = {p: meas[p]["c_f_per_um2"] / meas[cn.TT]["c_f_per_um2"] for p in POINTS}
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
    uncox = interp(VGS_GRID, meas[cn.TT]["uncox"], vcm)
    x_tt = x_hand(vcm - meas[cn.TT]["vth"], 27.0, vc_tt)
    groups = size_groups(kit, group_targets(s_tt), uncox, vcm, vc_tt, x_tt)
    i_d = {n: sum(d["id_uA"] for g, d in groups.items() if GROUPS[g][1] == n) * 1e-6 for n in (1, 2)}
    # worst drain current: ff_low/-40 C at the window's vc_max, by the triode law
    u_ff = interp(VGS_GRID, meas[cn.FF_COLD]["uncox"], vcm)
    vt_ff = meas[cn.FF_COLD]["vth"]
    vc_hi = win["vc_max_hand"]
    law = lambda u, vt, vc: u * ((vcm - vt) * vc - vc * vc / 2)
    worst_i = {n: i * law(u_ff, vt_ff, vc_hi) / law(uncox, meas[cn.TT]["vth"], vc_tt)
               for n, i in i_d.items()}
    p = {}
    for g, d in groups.items():
        p[f"w_{g}"], p[f"l_{g}"], p[f"nf_{g}"] = d["w_um"], d["l_um"], 1
    core = {}
    for n in (1, 2):
        i_fix = max(UNIT_UA * 1e-6, FIX_SHARE * worst_i[n])
        w_fix = math.ceil(i_fix * 1e6 * 2) / 2              # 1 um of width a uA, 0.5 um fingers
        w_casc = max(4.0, CASC_UM_PER_UA * math.ceil(i_d[n] * 1e6))
        nf_casc = max(REPLICA_FINGERS_MIN, _even(math.ceil(w_casc / 4)))
        i_mir = i_d[n] + w_fix * 1e-6
        w_mir = mirror_width(i_mir * 1e6, drawn)
        p[f"w_fix{n}"], p[f"nf_fix{n}"] = w_fix, int(round(w_fix / 0.5))
        w_casc = on_finger_grid(w_casc, nf_casc)
        p[f"w_casc{n}"], p[f"nf_casc{n}"] = w_casc, nf_casc
        nf_mir = _even(math.ceil(w_mir / 2))
        p[f"w_mir{n}"], p[f"l_mir{n}"], p[f"nf_mir{n}"] = on_finger_grid(w_mir, nf_mir), L_MIR, nf_mir
        # replica: one cascode finger and its triode copy, at the drain's current density
        p[f"w_rcasc{n}"] = round(w_casc / nf_casc, 3)
        p[f"w_rep{n}"], p[f"l_rep{n}"] = size_replica(kit, groups, n, nf_casc, vcm, vc_tt)
        p[f"w_btail{n}"], p[f"nf_btail{n}"] = BOOSTER_TAIL_UA / 0.25, int(round(BOOSTER_TAIL_UA / 0.25))
        p[f"l_bias{n}"] = p[f"l_cmfb{n}"] = L_BIAS_CANDIDATES[0]
        core[n] = {"i_drain_tt_uA": i_d[n] * 1e6, "i_drain_worst_uA": worst_i[n] * 1e6,
                   "i_fix_uA": w_fix, "replica_share": 1 / nf_casc,
                   "i_replica_tt_uA": i_d[n] * 1e6 / nf_casc, "booster_tail_uA": BOOSTER_TAIL_UA}
    # R1, R2: the floating resistor's conductance counts twice in the node's
    r_ohm = tuple(2 / (R_SHARE * g) for g in (s_tt.g1, s_tt.g2))
    per_um = meas[cn.TT]["r_flat_ohm_per_um"]
    for n, r in zip((1, 2), r_ohm):
        p[f"w_r{n}"], p[f"l_r{n}"] = 0.69, round(r / per_um, 2)
    # the gate line's RC: pole at RC_POLE_HZ where R C is least
    c_cg = {q: meas[q]["c_f_per_um2"] * CG_UM ** 2 for q in POINTS}
    r_least = {q: min(meas[q]["r_ohm_per_um"], meas[q]["r_flat_ohm_per_um"]) / per_um for q in POINTS}
    fastest = min(POINTS, key=lambda q: c_cg[q] * r_least[q])
    r_cg = 1 / (2 * math.pi * RC_POLE_HZ * c_cg[fastest] * r_least[fastest])
    for n in (1, 2):
        p[f"l_rg{n}"], p[f"w_cg{n}"] = round(r_cg / per_um, 1), CG_UM
    # the floor of D2 at every ff_low point, the resistors at their lowest
    floor = max(h1.fc_floor_hz(r_ohm[0] * r_least[q] / 2, r_ohm[1] * r_least[q] / 2,
                               s_tt.c * cfac[q]) for q in cn.FF_ALL)
    if floor > 0.375e6:
        raise SizingH1Error(f"the resistors floor fc at {floor / 1e6:.3f} MHz at ff_low, "
                            "above 0.375 MHz (design review D2)")
    rc = {"r_ohm": r_cg, "c_F": c_cg[cn.TT], "fastest": fastest,
          "pole_tt_kHz": 1 / (2 * math.pi * r_cg * c_cg[cn.TT]) / 1e3,
          "pole_max_kHz": 1 / (2 * math.pi * r_cg * r_least[fastest] * c_cg[fastest]) / 1e3}
    p["w_cu1"] = p["w_cu2"] = 10.0        # set from the cores' own capacitance below
    # the bias length from the cores' headroom at the low-supply points, each at its tuned Vc
    # and the slowest also at vc_max
    low = [q for q, (_, _, s) in POINTS.items() if s == min(v[2] for v in POINTS.values())]
    first = core_tables(kit, bind(kit, p, folder / "first"), vcm, low)
    at = {q: win["tuned_hand"][q] for q in low}
    at[cn.SS_HOT] = vc_hi
    l_bias, bias_room = bias_length(meas, first, at)
    l_cmfb, cmfb_room = cmfb_sink_length(meas, vcm, swing, low)
    for n in (1, 2):
        p[f"l_bias{n}"], p[f"l_cmfb{n}"] = l_bias, l_cmfb
    # each CMFB's range from the common-mode current that mismatch leaves at the sized Vc
    cmfb = mismatch_check(kit, bind(kit, p, folder / "mismatch"), vcm, {"tuned": vc_tt}, core)
    for n, r in cmfb.items():
        set_fixed_sink(p, core[n], n, max(UNIT_UA, r["need_worst_uA"] * CMFB_RANGE_OVER_NEED), drawn)
    # the cores over Vc at every point
    nets = bind(kit, p, folder / "cores")
    tables = core_tables(kit, nets, vcm, list(POINTS))
    # C: four MIM halves a node, less the group gates on the node, the capacitance at the
    # outputs of the core that drives it (the CMFB's Miller caps and sense gates among it) and
    # what the layout adds (wiring, junctions), as the last extraction of H1 measured it
    cg = gate_cap(kit, groups)
    c_own = {n: table_at(tables[cn.TT], f"cown{n}", vc_tt) for n in (1, 2)}
    drawn = layout_cap(kit.name)
    c_mim, half_side = {}, {}
    for n in (1, 2):
        c_mim[n] = (s_tt.c - cg[n] - c_own[n] - drawn["node_F"][n]) / 4
        if c_mim[n] <= 0:
            raise SizingH1Error(f"node {n}'s gates, core and layout carry "
                                f"{(cg[n] + c_own[n] + drawn['node_F'][n]) * 1e15:.0f} fF, "
                                "more than C")
        half_side[n] = round(math.sqrt(c_mim[n] / meas[cn.TT]["c_f_per_um2"]), 2)
        # the unit of the node's capacitor array: each half drawn as two units
        p[f"w_cu{n}"] = round(half_side[n] / math.sqrt(2), 2)
    # the model with the cores' x and own conductance
    model = Model(s_tt.c, model_points(meas, vcm), tables, r_ohm)
    tuned = {q: model.tuned(q) for q in POINTS}
    rng = vc_range(model)
    vc_min, vc_max = rng["vc_min"], rng["vc_max"]
    x_tuned = {q: model.x(q, tuned[q]) for q in POINTS}
    check_x(x_tuned, tuned)
    hold = replica_hold(tables, vc_min, vc_max)
    check_hold(hold)
    lows, highs = window_edges(kit, meas, swing, tuned, vc_max)
    lo_name, hi_name = max(lows, key=lows.get), min(highs, key=highs.get)
    window = {"vcm": vcm, "lo": lows[lo_name], "lo_edge": lo_name, "hi": highs[hi_name],
              "hi_edge": hi_name, "swing_v": swing, "vc_max_hand": win["vc_max_hand"],
              "slack_lo_mV": (vcm - lows[lo_name]) * 1e3, "slack_hi_mV": (highs[hi_name] - vcm) * 1e3,
              "lows": lows, "highs": highs}
    if vcm < lows[lo_name] or vcm > highs[hi_name]:
        raise SizingH1Error(f"vcm {vcm:.2f} V lies outside the window {lows[lo_name]:.3f} "
                            f"({lo_name}) to {highs[hi_name]:.3f} V ({hi_name}) with the cores' x")
    vc_design = tuned[cn.TT]
    for n in (1, 2):
        core[n]["x_tt"] = model.x(cn.TT, vc_design)[n]
        core[n]["gown_tt_uS"] = table_at(tables[cn.TT], f"gown{n}", vc_design) * 1e6
    own_share = {f"{q} at {name}": {n: table_at(tables[q], f"gown{n}", vc)
                                    / (model.section(q, vc)[0].g1 if n == 1 else model.section(q, vc)[0].g2)
                                    for n in (1, 2)}
                 for q, name, vc in ((cn.TT, "the tuned Vc", vc_design), (cn.TT, "vc_min", vc_min),
                                     (cn.FF_COLD, "vc_min", vc_min))}
    mismatch = mismatch_check(kit, nets, vcm, {"tuned": vc_design, "vc_min": vc_min}, core)
    w0_l, q_sized, gain = lagged_q(kit, model, core, p, vc_design)
    w0_n, q_n = h1.w0_q(s_tt)
    vcs = {"vc_min": vc_min, "vc_max": vc_max}
    return {
        "k": k, "mirror_drawn": drawn, "c_pF": s_tt.c * 1e12, "vcm_V": vcm,
        "vc_sized_V": vc_tt, "vc_tt_V": round(vc_design, 4), "window": window,
        "vc_tt_refused": tried, "ds_K": kds, "swing_mV": swing * 1e3,
        "gm_uA_V": {"Gm1": s_tt.gm1 * 1e6, "Gm2": s_tt.gm2 * 1e6, "Gm3": s_tt.gm3 * 1e6,
                    "Gm4": s_tt.gm4 * 1e6, "G1": s_tt.g1 * 1e6, "G2": s_tt.g2 * 1e6},
        "groups": groups, "cores": core, "bias": {"l_um": l_bias, **bias_room},
        "cmfb_sinks": {"l_um": l_cmfb, **cmfb_room},
        "r_ohm": {"R1": r_ohm[0], "R2": r_ohm[1]}, "gate_line": rc,
        "gate_cap_fF": {n: v * 1e15 for n, v in cg.items()},
        "core_cap_fF": {n: v * 1e15 for n, v in c_own.items()},
        "layout_cap_fF": {n: v * 1e15 for n, v in drawn["node_F"].items()},
        "layout_cap_from": drawn["from"],
        "c_mim_fF": {n: v * 1e15 for n, v in c_mim.items()},
        "mim_half_side_um": half_side,
        "vc_min_V": round(vc_min, 4), "vc_max_V": round(vc_max, 4), "vc_range": rng,
        "fc_floor_MHz": floor / 1e6,
        "q_unlagged": q_n, "q_sized": q_sized, "w0_lagged_MHz": w0_l / (2 * math.pi * 1e6),
        "gain_sized_dB": 20 * math.log10(gain),
        "tuned_vc_V": tuned, "x_tuned": x_tuned, "own_share": own_share, "replica_hold": hold,
        "law": law_table(model, groups, (cn.TT, cn.SS_HOT), vcs, tuned),
        "group_need_ss_hot_uA_V": {g: t * 1e6 * cfac[cn.SS_HOT] for g, t in group_targets(s_tt).items()},
        "mismatch": mismatch, "params": p,
        "model_points": model.points, "tables": tables,
        "_model": model,
    }


def layout_cap(kit_name: str) -> dict:
    """What the layout adds to C a side of each node (F), from the kit's committed record of the
    last extraction (betweenkitsgmc.node_cap); zero, and said so, for a kit with no layout yet."""
    from .node_cap import data_path
    path = data_path(kit_name)
    if not path.is_file():
        return {"node_F": {1: 0.0, 2: 0.0}, "from": f"none: {path.name} does not exist"}
    try:
        record = json.loads(path.read_text())
        node = {n: float(record["node_fF"][str(n)]) * 1e-15 for n in (1, 2)}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
        raise SizingH1Error(f"{path}: no node_fF for nodes 1 and 2 ({e})") from None
    for n, c in node.items():
        if not 0 <= c < 1e-12:
            raise SizingH1Error(f"{path}: node {n} adds {c * 1e15:g} fF, outside 0 to 1000 fF")
    return {"node_F": node, "from": path.name}


def lagged_q(kit: Kit, model: Model, core: dict, p: dict, vc: float) -> tuple:
    """w0, Q_sized and |H1| at w0 (the gain at the tuned point) at tt and vc: the groups'
    complex Gm with each core's x and mirror pole, the resistors and the own conductance
    unlagged; each core's mirror pole is written into core."""
    for n in (1, 2):
        i_mir = (core[n]["i_drain_tt_uA"] + core[n]["i_fix_uA"]) * 1e-6
        core[n]["mirror_wp_MHz"] = mirror_wp(kit, i_mir, p[f"w_mir{n}"], L_MIR) / (2e6 * math.pi)
    s, extra = model.section(cn.TT, vc)
    x = model.x(cn.TT, vc)
    raw = h1.Section(s.gm1 * (1 + x[1]), s.gm2 * (1 + x[2]), s.gm3 * (1 + x[2]), s.gm4 * (1 + x[1]),
                     s.g1 * (1 + x[1]), s.g2 * (1 + x[2]), s.c)
    lags = [(x[n], core[n]["mirror_wp_MHz"] * 2e6 * math.pi) for n in (1, 2)]
    w0, q = h1.w0_q_lagged(raw, lags[0], lags[1], extra[0], extra[1])
    gain = abs(h1.h1_response_lagged(raw, w0, lags[0], lags[1], extra[0], extra[1]))
    return w0, q, gain


# ------------------------------------------------------------------ checks of a design


def mismatch_check(kit: Kit, nets: dict, vcm: float, vcs: dict, cores: dict) -> dict:
    """Under MISMATCH_SAMPLES samples at tt (fixed seeds), each core with its outputs held at vcm:
    the common-mode current left at the outputs at vcs["tuned"], against the CMFB range scaled
    to the worst-corner drain current (design review R3), and at each Vc of vcs the drains'
    offsets from Vc as a Gm error (the mean of the four drains' offsets over Vc)."""
    body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {vcs['tuned']}", f"vvcm vcm 0 {vcm}"]
    for n in (1, 2):
        body += [f"ib{n} vdd ib{n} 1u", f"vop{n} op{n} 0 {vcm}", f"von{n} on{n} 0 {vcm}",
                 f"x{n} vcm vcm vcm vcm vcm vcm op{n} on{n} vc vcm ib{n} vdd 0 gm_core{n}"]
    ctrl = []
    for i in range(MISMATCH_SAMPLES):        # seeds 1, 2, ...: each reset draws a sample
        ctrl += [f"setseed {i + 1}", "reset"]
        for name, vc in vcs.items():
            ctrl += [f"alter vvc dc = {vc}", "op"]
            for n in (1, 2):
                if name == "tuned":
                    ctrl += [f"let icm = (i(vop{n}) + i(von{n}))/2", f"echo \"icm{n}_{i} = $&icm\""]
                for d in ("d1", "d2", "d3", "d4"):
                    ctrl += [f"let v = v(x{n}.{d}) - v(vc)", f"echo \"{name}_{d}{n}_{i} = $&v\""]
    figs = cn.run(kit, cn.TT, "sizing: the cores under mismatch", body, ctrl,
                  includes=(nets[1], nets[2]), mismatch=True)
    out = {}
    for n in (1, 2):
        icm = cn.need(figs, [f"icm{n}_{i}" for i in range(MISMATCH_SAMPLES)], f"gm_core{n} mismatch")
        core = cores[n]
        sigma, mean = statistics.stdev(icm), statistics.fmean(icm)
        scale = core["i_drain_worst_uA"] / core["i_drain_tt_uA"]
        # the mean offset counts too, so the range must cover 4 sigma plus the mean
        _, need = h1.cmfb_range_ok(0.0, core["i_drain_worst_uA"] * 1e-6,
                                   sigma * scale / (core["i_drain_worst_uA"] * 1e-6))
        need += abs(mean) * scale
        row = {"sigma_tt_uA": sigma * 1e6, "mean_tt_uA": mean * 1e6, "range_uA": core["i_fix_uA"],
               "need_worst_uA": need * 1e6, "holds": core["i_fix_uA"] * 1e-6 >= need}
        for name, vc in vcs.items():
            offsets = {d: cn.need(figs, [f"{name}_{d}{n}_{i}" for i in range(MISMATCH_SAMPLES)],
                                  f"gm_core{n} drains") for d in ("d1", "d2", "d3", "d4")}
            each = [v for d in offsets for v in offsets[d]]
            mean_gm = [sum(offsets[d][i] for d in offsets) / 4 / vc for i in range(MISMATCH_SAMPLES)]
            row[f"vc_{name}_V"] = vc
            row[f"drain_mean_{name}_mV"] = statistics.fmean(each) * 1e3
            row[f"drain_sigma_{name}_mV"] = statistics.stdev(each) * 1e3
            row[f"gm_sigma_{name}_pct"] = statistics.stdev(mean_gm) * 100
            row[f"gm_mean_{name}_pct"] = statistics.fmean(mean_gm) * 100
        out[n] = row
    return out


def chord_check(kit: Kit, cand: dict, nets: dict, swing: float) -> dict:
    """Each group's chord Gm at ss_high/125 C/1.62 V and vc_max with its gates swung +/- the node
    swing, against the Gm that 3.0 MHz needs there with C at its high corner (design review R5)."""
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
            figs = cn.run(kit, cn.SS_HOT, f"sizing: chord Gm of {g} at vc_max", body, ctrl,
                          includes=(nets[n],))
            chord = abs(cn.need(figs, ["chord"], f"chord Gm of {g}")[0])
            # the need at ss_high/125 C's vc_max, as the model degenerates it there
            need = cand["group_need_ss_hot_uA_V"][g] * 1e-6
            out[g] = {"chord_uA_V": chord * 1e6, "need_uA_V": need * 1e6, "holds": chord >= need}
    return out


def set_fixed_sink(p: dict, core: dict, n: int, i_fix_ua: float, drawn: float) -> None:
    """Core n's fixed sinks (and so its CMFB range) at i_fix_ua, with the mirrors that carry it."""
    w_fix = math.ceil(i_fix_ua * 2) / 2
    p[f"w_fix{n}"], p[f"nf_fix{n}"] = w_fix, int(round(w_fix / 0.5))
    i_mir = core["i_drain_tt_uA"] + w_fix
    w_mir = mirror_width(i_mir, drawn)
    nf_mir = _even(math.ceil(w_mir / 2))
    p[f"w_mir{n}"], p[f"nf_mir{n}"] = on_finger_grid(w_mir, nf_mir), nf_mir
    core["i_fix_uA"] = w_fix


# ---------------------------------------------------------------------- the whole sizing


def resistors(cand: dict, meas: dict) -> dict:
    """R1 and R2 (ohm) at each point, the lower of their value over temperature and as
    simulated."""
    tt = meas[cn.TT]["r_flat_ohm_per_um"]
    return {q: tuple(cand["r_ohm"][r] * min(m["r_ohm_per_um"], m["r_flat_ohm_per_um"]) / tt
                     for r in ("R1", "R2")) for q, m in meas.items()}


def worst(led: dict, key: str) -> tuple:
    p = max(led, key=lambda q: led[q][key])
    return p, led[p][key]


def size(kit: Kit, table: dict, folder: Path) -> dict:
    """H1 sized at every candidate (impedance level, mirror width); the choice: of those whose
    noise and current ledgers both hold with margin at their worst points, the largest least
    margin; where none holds both, the least worst-point noise of those whose current holds.
    Then the chosen design's chord-Gm check."""
    lim = limits(kit)
    tc = rpoly_tc(kit)
    points = list(POINTS)
    meas = dict(zip(points, cn.map_jobs(lambda q: measure_point(kit, q, tc=tc), points)))
    cands = []
    for k in K_CANDIDATES:
        for drawn in MIRROR_DRAWN_CANDIDATES:
            entry = {"k": k, "mirror_drawn": drawn}
            here = folder / f"k{k:g}_m{drawn:g}"
            try:
                c = size_candidate(kit, table, meas, k, drawn, here)
                model = c.pop("_model")
                tuned = {q: c["tuned_vc_V"][q] for q in cn.LEDGER_POINTS}
                sections = {q: model.whole(q, vc, "flat") for q, vc in tuned.items()}
                led = ledgers(kit, c, sections, tuned, here, resistors(c, meas))
            except (SizingH1Error, h1.H1Error, CornerError, LedgerError) as e:
                entry["error"] = str(e)
                cands.append(entry)
                continue
            for q, r in led.items():
                if not math.isfinite(r["vn_in_uVrms"]) or not math.isfinite(r["idd_vcmax_uA"]):
                    entry["error"] = f"the ledger at {q} is not a number"
            if "error" in entry:
                cands.append(entry)
                continue
            np_, vn = worst(led, "vn_in_uVrms")
            ip, idd = worst(led, "idd_vcmax_uA")
            entry.update({"noise_worst": [np_, vn], "current_worst": [ip, idd],
                          "noise_margin_pct": 100 * (1 - vn / lim["vn_max_uv"]),
                          "current_margin_pct": 100 * (1 - idd / lim["idd_max_ua"]),
                          "noise_holds": vn <= MARGIN * lim["vn_max_uv"],
                          "current_holds": idd <= MARGIN * lim["idd_max_ua"],
                          "design": c, "ledgers": led})
            cands.append(entry)
    good = [c for c in cands if "error" not in c]
    if not good:
        raise SizingH1Error("no candidate could be sized: "
                            + "; ".join(f"k {c['k']}, mirrors {c['mirror_drawn']}: {c['error']}"
                                        for c in cands))
    both = [c for c in good if c["noise_holds"] and c["current_holds"]]
    within = [c for c in good if c["current_holds"]]
    if both:
        best = max(both, key=lambda c: min(c["noise_margin_pct"], c["current_margin_pct"]))
        rule = ("of the candidates whose noise and current ledgers both hold within "
                f"{MARGIN:.0%} of their rows' limits at their worst points, the largest least margin")
    elif within:
        best = min(within, key=lambda c: c["noise_worst"][1])
        rule = (f"no candidate held both rows within {MARGIN:.0%}; of those whose current did, "
                "the least worst-point noise")
    else:
        best = min(good, key=lambda c: c["current_worst"][1])
        rule = f"no candidate held the current within {MARGIN:.0%}; the least current"
    design = best["design"]
    nets = bind(kit, design["params"], folder / "chosen")
    checks = {"mismatch": design.pop("mismatch"),
              "chord_ss_hot_vc_max": chord_check(kit, design, nets, design["swing_mV"] / 1e3)}
    # the small-signal window that the tune bench judges its reach in, and H1's common mode
    win = small_signal_window(kit, meas, design["tuned_vc_V"], design["vc_max_V"])
    h1_net = load("resonator_h1", kit, design["params"]).write(folder / "chosen" / "resonator_h1.spice")
    cm = cm_errors(kit, h1_net, design["vcm_V"], design["vc_min_V"], design["vc_max_V"])
    design["window"]["small_signal"] = {**win, **check_window(win, cm, design["vcm_V"]),
                                        "common_mode_V": cm}
    return {
        "limits": lim, "rpoly_tc": tc,
        "measured": {q: {"uncox_at_vcm_uA_V2": interp(VGS_GRID, m["uncox"], design["vcm_V"]),
                         "vth_V": m["vth"], "vdsat_p_V": m["vdsat_p"],
                         "mim_fF_per_um2": m["c_f_per_um2"] * 1e15,
                         "rpoly_ohm_per_um": m["r_ohm_per_um"],
                         "rpoly_flat_ohm_per_um": m["r_flat_ohm_per_um"],
                         "bias_unit_vdsat_V": m["unit_vdsat"]} for q, m in meas.items()},
        "candidates": [{k: v for k, v in c.items() if k not in ("design", "ledgers")} for c in cands],
        "chosen": {"k": best["k"], "mirror_drawn": best["mirror_drawn"], "rule": rule},
        "design": design, "ledgers": best["ledgers"], "checks": checks,
    }
