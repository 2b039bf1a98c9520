"""Current and noise ledgers of H1."""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import corners as cn
from . import h1
from .kits import Kit
from .ledger import K_B
from .netlist import load

NOISE_SPAN = (2.99e6, 3.01e6)      # Hz, the span whose integral gives each device's density
F0 = 3.0e6
BAND_HZ = 2.0e5                    # the noise row's band, 2.9 to 3.1 MHz

# Core-level instance names of netlists/gm_core*.spice by role; a booster is named by its drain.
ROLES = [
    (re.compile(r"^xm[1-4]_(g[md]\d)$"), "triode {0}"),
    (re.compile(r"^xm[5-8]$"), "cascode"),
    (re.compile(r"^xmr[1-3]$"), "replica"),
    (re.compile(r"^(xa1|xmt1)$"), "booster"),
    (re.compile(r"^(xrg|xcg)$"), "gate line"),
    (re.compile(r"^xm(9|10|13|14)$"), "mirror"),
    (re.compile(r"^xm(17|18|29|30)$"), "sink"),
    (re.compile(r"^xm(19|2[0-8])$"), "cmfb"),
    (re.compile(r"^xcc[12]$"), "cmfb"),
    (re.compile(r"^xm3[1-3]$"), "bias"),
]
# Devices that draw from vdd: (path under the core, kind).
FROM_VDD = ([(f"xm{n}", "pmos_lvt") for n in (9, 10, 13, 14)]
            + [(f"xm{n}", "pmos") for n in (25, 26, 27, 33)]
            + [("xmr3", "nmos"), ("xmt1", "pmos"), ("xa1.xm7", "pmos")])


class LedgerError(RuntimeError):
    """A ledger that cannot be written: a run that printed too little, a device with no role."""


def role(core_inst: str) -> str:
    for pat, name in ROLES:
        m = pat.match(core_inst)
        if m:
            return name.format(*m.groups())
    raise LedgerError(f"device {core_inst} of a core has no role in the ledger")


def bind(kit: Kit, params: dict, folder: Path) -> dict:
    """Both cores bound to the kit with these sizes, one file each."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for n in (1, 2):
        path = folder / f"gm_core{n}.spice"
        load(f"gm_core{n}", kit, params).write(path)
        out[n] = path
    return out


def leaf_totals(figs: dict, prefix: str) -> dict:
    """Each device's total from ngspice's per-device noise names (prefix.DEVICE, whose parts are
    prefix.DEVICE.SOURCE): the names with no other name as a dotted prefix."""
    keys = {k[len(prefix) + 1:]: v for k, v in figs.items() if k.startswith(prefix + ".")}
    out = {}
    for k, v in keys.items():
        parts = k.split(".")
        if any(".".join(parts[:i]) in keys for i in range(1, len(parts))):
            continue
        out[k] = v
    return out


def cores_run(kit: Kit, point: str, netlists: dict, vcm: float, vc: float, vc_max: float) -> dict:
    """Both cores in one deck, each with its outputs held at vcm and its first group driven: the
    supply current of each at vc and at vc_max, each vdd device's current at vc_max, and each
    device's share of the core's differential output noise current density at 3 MHz (A2/Hz)
    at vc. Core n is instance xn with its own reference source."""
    body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {vc}", f"vvcm vcm 0 {vcm}",
            "vd sd 0 0 ac 1", "ep gp vcm sd 0 0.5", "en gn vcm sd 0 -0.5",
            # a 1e12 ohm shunt a node: without it the bias devices' noise reads nan at 125 C
            ".option rshunt=1e12"]
    for n in (1, 2):
        body += [f"vdd{n} vdd{n} 0 {{vdd}}", f"ib{n} vdd{n} ib{n} 1u",
                 f"vop{n} op{n} 0 {vcm}", f"von{n} on{n} 0 {vcm}",
                 f"x{n} gp gn vcm vcm vcm vcm op{n} on{n} vc vcm ib{n} vdd{n} 0 gm_core{n}",
                 f"hp{n} no{n} nm{n} vop{n} 1e6", f"hn{n} nm{n} 0 von{n} -1e6"]
    span = NOISE_SPAN[1] - NOISE_SPAN[0]
    ctrl = ["op"] + [line for n in (1, 2) for line in
                     (f"let idd = -i(vdd{n})", f"echo \"idd{n}_vc = $&idd\"")]
    for n, plots in ((1, ("noise1", "noise2")), (2, ("noise3", "noise4"))):
        ctrl += [f"noise v(no{n}) vd lin 3 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1",
                 f"setplot {plots[0]}",
                 # the spectrum by trapezoid: a second sum for the devices' integrals
                 "let s2 = onoise_spectrum*onoise_spectrum",
                 f"let trap = (s2[0]/2 + s2[1] + s2[2]/2)*{span / 2:g}",
                 f"echo \"onoise{n}_trap_v2 = $&trap\"", f"setplot {plots[1]}",
                 f"echo \"section: core {n} noise\"", "print all", "setplot op1"]
    ctrl += [f"alter vvc dc = {vc_max}", "op"]
    for n in (1, 2):
        ctrl += [f"let idd = -i(vdd{n})", f"echo \"idd{n}_vcmax = $&idd\""]
        for path, kind in FROM_VDD:
            dev = cn.inner(kit, f"x{n}.{path}", kind)
            ctrl += [f"let id = abs(@{dev}[id])", f"echo \"id{n}_{cn.safe(path)} = $&id\""]
    figs = cn.run(kit, point, f"ledger: both cores at Vc {vc:.4f} V", body, ctrl,
                  includes=(netlists[1], netlists[2]), sections=True)
    out = {}
    for n in (1, 2):
        where = f"gm_core{n} at {point}"
        idd_vc, idd_max = cn.need(figs["all"], [f"idd{n}_vc", f"idd{n}_vcmax"], where)
        noise, unread = {}, []
        for k, v in leaf_totals(figs[f"core {n} noise"], "onoise_total").items():
            parts = k.split(".")
            if len(parts) < 4 or parts[1] not in ("x1", "x2"):
                raise LedgerError(f"cannot read the noise name onoise_total.{k}")
            if parts[1] != f"x{n}":
                continue
            dev = ".".join(parts[2:-1])
            if math.isfinite(v):
                noise[dev] = (v / 1e6) ** 2 / span
            else:
                unread.append(dev)
        if not noise:
            raise LedgerError(f"{where}: no device noise printed")
        # ngspice's integral reads nan for a device whose contribution is exactly zero (a bias
        # device of the symmetric core); such a device is counted as zero only where the devices
        # read add up to the trapezoid of the spectrum within 2 %
        trap = cn.need(figs["all"], [f"onoise{n}_trap_v2"], where)[0]
        summed = sum(noise.values()) * span * 1e12
        if not (math.isfinite(trap) and trap > 0 and abs(summed - trap) <= 0.02 * trap):
            raise LedgerError(f"{where}: the devices' noise ({summed:.4g} V2) does not add up "
                              f"to the spectrum's ({trap:.4g} V2); unread: {unread}")
        for dev in unread:
            noise[dev] = 0.0
        vdd_devs = {path: figs["all"][f"id{n}_{cn.safe(path)}"] for path, _ in FROM_VDD
                    if f"id{n}_{cn.safe(path)}" in figs["all"]}
        if len(vdd_devs) != len(FROM_VDD):
            raise LedgerError(f"{where}: a vdd device's current was not printed")
        out[n] = {"idd_vc_a": idd_vc, "idd_vcmax_a": idd_max, "vdd_devices_a": vdd_devs,
                  "noise_a2_hz": noise, "noise_unread": unread}
    return out


def resistor_noise(r_ohm: float, temp_c: float) -> float:
    """Noise current density (A2/Hz) of a floating resistor across a node, in the node
    equations' differential current: its current i leaves one side and enters the other, so
    it counts twice, 4 x 4kT/R."""
    return 16 * K_B * (temp_c + 273.15) / r_ohm


def ledgers(kit: Kit, cand: dict, sections: dict, tuned: dict, folder: Path, resistors: dict,
            iref_a: float = 2e-6) -> dict:
    """Current ledger (at vc_max) and input-referred noise ledger (at each point's tuned Vc) of
    H1, device by device, at each point of tuned (point -> tuned Vc). Each point's noise refers
    to the input through its section there (sections: point -> h1.Section, G the node's whole
    conductance), with R1 and R2 at their values there (resistors: point -> (R1, R2) in ohm);
    H1's reference current is iref_a."""
    nets = bind(kit, cand["params"], folder)
    w = 2 * math.pi * F0
    points = list(tuned)
    done = cn.map_jobs(lambda q: cores_run(kit, q, nets, cand["vcm_V"], tuned[q], cand["vc_max_V"]),
                       points)
    out = {}
    for point, runs in zip(points, done):
        r1, r2 = h1.noise_referral(sections[point], w)
        rows, by_role = {}, {}
        for n, ref in ((1, r1), (2, r2)):
            for dev, s_i in runs[n]["noise_a2_hz"].items():
                v2 = ref * ref * s_i
                name = f"core{n}.{dev}"
                rows[name] = v2
                key = f"core{n} {role(dev.split('.')[0])}"
                by_role[key] = by_role.get(key, 0.0) + v2
        for n, ref, r in ((1, r1, resistors[point][0]), (2, r2, resistors[point][1])):
            v2 = ref * ref * resistor_noise(r, cn.POINTS[point][1])
            rows[f"R{n}"] = v2
            by_role[f"R{n}"] = v2
        total = math.sqrt(sum(rows.values()))
        # each core's ib source counts its 1 uA reference; H1 takes iref_a in all
        idd = {n: runs[n]["idd_vcmax_a"] for n in (1, 2)}
        cur_rows = {f"core{n}.{p}": i for n in (1, 2) for p, i in runs[n]["vdd_devices_a"].items()}
        idd_h1 = idd[1] + idd[2] - 2e-6 + iref_a
        out[point] = {
            "vc_V": tuned[point],
            "vn_in_nV_rtHz": total * 1e9,
            "vn_in_uVrms": total * math.sqrt(BAND_HZ) * 1e6,
            "noise_by_role_uVrms": {k: math.sqrt(v * BAND_HZ) * 1e6
                                    for k, v in sorted(by_role.items(), key=lambda kv: -kv[1])},
            "noise_devices_nV_rtHz": {k: math.sqrt(v) * 1e9 for k, v in rows.items()},
            "idd_vcmax_uA": idd_h1 * 1e6,
            "idd_tuned_uA": (runs[1]["idd_vc_a"] + runs[2]["idd_vc_a"] - 2e-6 + iref_a) * 1e6,
            "current_devices_uA": {k: v * 1e6 for k, v in cur_rows.items()},
            "current_other_uA": (idd_h1 - sum(cur_rows.values())) * 1e6,
        }
    return out
