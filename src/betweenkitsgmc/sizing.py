"""Sizing from the thesis's equations."""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import sizing_h1
from .corners import TT
from .kits import Kit, KitError, get_kit
# The device-by-device current and input-referred noise ledgers of one Gm cell (design review D6).
from .ledger import Design as GmCellDesign, current_ledger, noise_ledger  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
SIZING_DIR = ROOT / "build" / "sizing"


class SizingError(RuntimeError):
    """A sizing step that cannot run or gives no answer (ngspice, PDK_ROOT, the radicand of w0)."""


# ------------------------------------------------------------------------- thesis tables

# Table 4.1 (section 4.2.3.2): Gm in uA/V, before and after dynamic scaling (DS).
# Operating point of the table: Vc = 200 mV, fs = 51.2 MHz, fc = 3 MHz, C1..C4 = 1 pF.
TABLE_4_1 = {
    "Gm1": (4.147, 14.300),
    "Gm2": (51.200, 9.338),
    "Gm3": (51.200, 32.201),
    "Gm4": (-6.677, -36.608),
    "Gm5": (13.515, 12.791),
    "Gm6": (11.992, 17.519),
    "Gm7": (11.992, 16.580),
    "Gm8": (-30.744, -21.045),
}
GM_BEFORE_DS = {k: v[0] for k, v in TABLE_4_1.items()}
GM_AFTER_DS = {k: v[1] for k, v in TABLE_4_1.items()}
VC0 = 0.200          # V, Vc of Table 4.1
FS0 = 51.2e6         # Hz
FC0 = 3.0e6          # Hz
C0 = 1e-12           # F, C1 = C2 = C3 = C4

# Table 5.3 (chapter 5): fc = 3 MHz halved four times, fs and Vc halved with it.
TABLE_5_3_STEPS = 5


def scaled_gm(vc: float, gm0: dict | None = None) -> dict:
    """Gm (uA/V) at control voltage vc (V), from the after-DS column: Gm is proportional to Vc."""
    gm0 = GM_AFTER_DS if gm0 is None else gm0
    return {k: v * vc / VC0 for k, v in gm0.items()}


def table_5_3(steps: int = TABLE_5_3_STEPS) -> list:
    """Table 5.3 recomputed: row i has fc, fs and Vc divided by 2**i and every Gm with them.
    Gm scales with Vc (eq. 4.25) and must scale with fs to keep the loop filter's coefficients;
    the thesis moves both by the same factor, and this checks that they agree."""
    rows = []
    for i in range(steps):
        k = 0.5 ** i
        vc, fs, fc = VC0 * k, FS0 * k, FC0 * k
        if not math.isclose(vc / VC0, fs / FS0):
            raise SizingError(f"row {i}: Vc and fs scale differently")
        rows.append({"fc_MHz": fc / 1e6, "fs_MHz": fs / 1e6, "vc_mV": vc * 1e3,
                     "gm_uA_V": scaled_gm(vc)})
    return rows


# ------------------------------------------------------------------------------------- H1


def _inv(r: float) -> float:
    return 0.0 if math.isinf(r) else 1.0 / r


def h1_w0(gm2: float, gm4: float, c: float, r1: float = math.inf, r2: float = math.inf) -> float:
    """Centre frequency of H1 in rad/s: sqrt(1/(R1 R2) - Gm2 Gm4) / C (eq. 4.15's denominator).
    Gm in S (Gm4 is negative in Table 4.1), R in ohm (math.inf for no resistor), C in F.
    Note that eq. 4.16 as printed drops the 1/C; the units restore it."""
    rad = _inv(r1) * _inv(r2) - gm2 * gm4
    if not rad > 0:
        raise SizingError(f"H1 does not resonate: 1/(R1 R2) - Gm2 Gm4 = {rad:g} S2 is not positive")
    return math.sqrt(rad) / c


def h1_bw(c: float, r1: float = math.inf, r2: float = math.inf) -> float:
    """Bandwidth of H1 in rad/s: (1/R1 + 1/R2) / C (eq. 4.18)."""
    return (_inv(r1) + _inv(r2)) / c


def h1_q(gm2: float, gm4: float, c: float, r1: float = math.inf, r2: float = math.inf) -> float:
    """Q of H1: w0 / BW (eq. 4.17); math.inf with neither resistor."""
    bw = h1_bw(c, r1, r2)
    w0 = h1_w0(gm2, gm4, c, r1, r2)
    return math.inf if bw == 0 else w0 / bw


# ------------------------------------------------------------------------------------ W/L


def w_over_l(gm_uA_V: float, uncox_uA_V2: float, vc: float) -> float:
    """W/L = |Gm| / (2 un Cox Vc) (eq. 4.25); the sign of Gm is the cell's wiring, not its size."""
    return abs(gm_uA_V) / (2.0 * uncox_uA_V2 * vc)


def gm_of(wl: float, uncox_uA_V2: float, vc: float) -> float:
    """Gm in uA/V of a triode Gm cell: 2 un Cox (W/L) Vc (eq. 4.25)."""
    return 2.0 * uncox_uA_V2 * wl * vc


def _snap(x: float, grid: float, how=round) -> float:
    return round(how(round(x / grid, 9)) * grid, 6)


def choose_wl(wl: float, w_min: float, l_min: float = 1.0, grid: float = 0.01) -> tuple:
    """A W and L (um) for the ratio wl. The rule: L is at least l_min; W is the larger of w_min
    and wl * l_min, snapped up to the grid; then L = W / wl, snapped to the nearest grid point
    and not below l_min. The ratio error after snapping is at most half a grid step in L."""
    w = _snap(max(w_min, wl * l_min), grid, math.ceil)
    l = max(l_min, _snap(w / wl, grid))
    return w, l


# ------------------------------------------------------------------------- un Cox by ngspice


def triode_did_dvgs(kit: Kit, sizes: list, vgs: float, vds: float, point: str = TT,
                    cache_dir: Path | str | None = None) -> dict:
    """dId/dVGS (A/V) of the kit's nmos at each (W, L) in um, source and body at 0, drain at vds,
    by one ngspice run at a sizing point (corners.POINTS); cached by the deck's text."""
    if point not in sizing_h1.POINTS:
        raise SizingError(f"kit {kit.name} has no sizing point '{point}' "
                          f"(the points are {', '.join(sizing_h1.POINTS)})")
    info = {}
    devices = {i: (float(w), float(l)) for i, (w, l) in enumerate(sizes)}
    try:
        got = sizing_h1.device_check(kit, devices, vgs, vds, point, cache_dir, info)
    except (sizing_h1.CornerError, KitError) as e:
        raise SizingError(f"un Cox cannot be measured: {e}") from e
    return {"did_dvgs": [got[i]["gm"] / 2 for i in devices], "cached": info["cached"]}


# The reference device of the un Cox run: W = L = 1 um, long enough that L is not short.
UNCOX_W = 1.0
UNCOX_L = 1.0


def measure_uncox(kit: Kit | str, vc: float = VC0, point: str = TT,
                  cache_dir: Path | str | None = None) -> dict:
    """un Cox (uA/V2) of the kit's nmos: dId/dVGS / ((W/L) VDS) of a W = L = 1 um device at
    VGS = kit.vcm and VDS = vc."""
    kit = get_kit(kit) if isinstance(kit, str) else kit
    r = triode_did_dvgs(kit, [(UNCOX_W, UNCOX_L)], kit.vcm, vc, point, cache_dir)
    g = r["did_dvgs"][0]
    return {"uncox_uA_V2": g / ((UNCOX_W / UNCOX_L) * vc) * 1e6, "did_dvgs_uA_V": g * 1e6,
            "w_um": UNCOX_W, "l_um": UNCOX_L, "vgs_V": kit.vcm, "vds_V": vc, "point": point,
            "cached": r["cached"]}


# ------------------------------------------------------------------------------ the table


SIZED = ("Gm1", "Gm2", "Gm3", "Gm4")       # H1's cells


def wl_table(kit: Kit, uncox_uA_V2: float, vc: float = VC0, l_min: float = 1.0,
             grid: float = 0.01) -> dict:
    """W/L, W, L and the Gm they give, for Gm1..Gm4 of the after-DS column at vc."""
    w_min = kit.min_width.get("nmos", 0.0)
    out = {}
    for name in SIZED:
        gm = GM_AFTER_DS[name] * vc / VC0
        wl = w_over_l(gm, uncox_uA_V2, vc)
        w, l = choose_wl(wl, w_min, l_min, grid)
        out[name] = {"gm_uA_V": gm, "w_over_l": wl, "w_um": w, "l_um": l,
                     "gm_result_uA_V": math.copysign(gm_of(w / l, uncox_uA_V2, vc), gm)}
    return out


def build(kit_name: str, cache_dir: Path | str | None = None, check: bool = True,
          with_h1: bool = True) -> dict:
    """The kit's sizing: un Cox, the W/L table of Table 4.1 at 200 mV (with an ngspice check of
    each chosen device when check is set: Gm_sim = 2 dId/dVGS at VDS = Vc), Table 5.3, and H1
    sized with its ledgers (sizing_h1), whose sizes are the netlist parameters."""
    kit = get_kit(kit_name)
    u = measure_uncox(kit, VC0, TT, cache_dir)
    table = wl_table(kit, u["uncox_uA_V2"], VC0)
    if check:
        sizes = [(t["w_um"], t["l_um"]) for t in table.values()]
        sim = triode_did_dvgs(kit, sizes, kit.vcm, VC0, TT, cache_dir)["did_dvgs"]
        for t, g in zip(table.values(), sim):
            t["gm_sim_uA_V"] = math.copysign(2 * g * 1e6, t["gm_uA_V"])
    u = {k: v for k, v in u.items() if k != "cached"}
    h1 = sizing_h1.size(kit, GM_AFTER_DS, SIZING_DIR / f"h1_{kit.name}") if with_h1 else None
    return {
        "kit": kit.name,
        "generated_by": "python -m betweenkitsgmc.sizing",
        "vc_V": VC0, "fs_MHz": FS0 / 1e6, "fc_MHz": FC0 / 1e6, "c_pF": C0 * 1e12,
        "uncox": u,
        "table_4_1_uA_V": {k: {"before_ds": v[0], "after_ds": v[1]} for k, v in TABLE_4_1.items()},
        "wl": table,
        "wl_rule": "L >= 1 um; W = max(kit min width, W/L * 1 um) snapped up to 0.01 um; "
                   "L = W / (W/L) snapped to 0.01 um",
        "table_5_3": table_5_3(),
        "h1": h1,
        "params": h1["design"]["params"] if h1 else {},
        "gm_cell_ledger": _gm_cell_ledgers() if kit.name == "sky130" else None,
    }


def _gm_cell_ledgers() -> dict:
    """The ledgers of one gm_cell at tt, 27 C, Vc = 200 mV, 3 MHz (hand formulas, ledger.py)."""
    d = GmCellDesign()
    cur = current_ledger(d)
    noi = noise_ledger(d, temp_c=27.0, f_hz=3e6)
    return {
        "point": "tt, 27 C, Vc = 0.2 V, vcm = 0.9 V, 3 MHz",
        "idd_uA": cur["idd_a"] * 1e6,
        "vn_in_nV_rtHz": noi["total_v_rthz"] * 1e9,
        "devices": {n: {"role": r["role"], "current_uA": r["current_a"] * 1e6,
                        "vn_in_nV_rtHz": r["vn_v_rthz"] * 1e9}
                    for n, r in noi["devices"].items()},
    }


def param_lines(data: dict) -> list:
    """The .param include of the benches: H1's operating point and targets, named h1_*."""
    if not data.get("h1"):
        return []
    d = data["h1"]["design"]
    vals = {"h1_vcm": d["vcm_V"], "h1_vc_tt": d["vc_tt_V"], "h1_vc_min": d["vc_min_V"],
            "h1_vc_max": d["vc_max_V"], "h1_q_sized": round(float(d["q_sized"]), 4),
            "h1_c_pf": d["c_pF"], "h1_iref": 2e-6,
            "h1_gain_sized_db": round(float(d["gain_sized_dB"]), 4)}
    # the small-signal window that the reach figures are judged in
    win = d["window"]["small_signal"]
    for name in ("lo", "hi"):
        vals[f"h1_win_{name}"] = round(win[name], 4)
    for g, t in d["groups"].items():
        vals[f"h1_{g}_uav"] = round(t["gm_target_uA_V"], 4)
    return [f".param {k}={v:g}" for k, v in vals.items()]


def write(kit_name: str, out: Path | str | None = None, cache_dir: Path | str | None = None,
          with_h1: bool = True) -> Path:
    """build/sizing/KIT.json and, beside it, KIT.param.sp: the .param include of the benches."""
    data = build(kit_name, cache_dir, with_h1=with_h1)
    out = Path(out) if out else SIZING_DIR / f"{kit_name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, default=float) + "\n")
    inc = out.with_name(f"{kit_name}.param.sp")
    inc.write_text("\n".join([f"* {kit_name} sizing parameters for the benches "
                              "(generated by python -m betweenkitsgmc.sizing)"]
                             + param_lines(data)) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.sizing")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--out", help="output JSON (default build/sizing/KIT.json)")
    a = ap.parse_args(argv)
    try:
        out = write(a.kit, a.out)
    except (SizingError, KitError, sizing_h1.SizingH1Error, sizing_h1.h1.H1Error,
            sizing_h1.CornerError, sizing_h1.LedgerError) as e:
        print(f"sizing: error: {e}", file=sys.stderr)
        return 1
    d = json.loads(Path(out).read_text())
    print(f"sizing = {out}")
    print(f"uncox_uA_V2 = {d['uncox']['uncox_uA_V2']:.2f}")
    for name, t in d["wl"].items():
        sim = f" gm_sim = {t['gm_sim_uA_V']:.3f}" if "gm_sim_uA_V" in t else ""
        print(f"{name}: gm = {t['gm_uA_V']:.3f} w_over_l = {t['w_over_l']:.4f} "
              f"w = {t['w_um']:.2f} l = {t['l_um']:.2f} gm_result = {t['gm_result_uA_V']:.3f}{sim}")
    if d.get("h1"):
        h, dz = d["h1"], d["h1"]["design"]
        for key, val in (("h1_k", h["chosen"]["k"]), ("h1_c_pf", dz["c_pF"]),
                         ("h1_vcm_v", dz["vcm_V"]), ("h1_vc_tt_v", dz["vc_tt_V"]),
                         ("h1_vc_min_v", dz["vc_min_V"]), ("h1_vc_max_v", dz["vc_max_V"]),
                         ("h1_q_sized", dz["q_sized"])):
            print(f"{key} = {val:g}")
        for point, r in h["ledgers"].items():
            print(f"ledger_{point}_vn_uvrms = {r['vn_in_uVrms']:.1f}")
            print(f"ledger_{point}_idd_ua = {r['idd_vcmax_uA']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
