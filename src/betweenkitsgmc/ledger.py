"""gm_cell current and noise ledgers."""
from __future__ import annotations

from dataclasses import dataclass, field
import math

K_B = 1.380649e-23
Q_E = 1.602176634e-19


@dataclass(frozen=True)
class KitConstants:
    """Hand-model constants of one kit and corner (SI units, sizes in um)."""

    un_cox_triode: float  # A/V^2, triode device at the design's VGS and VDS = Vc
    vt_input: float  # V, threshold of the triode input device
    n: dict  # EKV slope factor by kind
    kprime: dict  # A/V^2, EKV k' by kind
    gamma: dict  # kind -> ((gm/Id, gamma), ...) for interpolation
    gamma_triode: float  # over the long-channel triode formula
    kf: dict  # V^2 um^2 by kind
    cap_mim_f_per_um2: float


# Fitted from single-device ngspice runs of nfet_01v8 and pfet_01v8 at tt, 27 C, 3 MHz at this
# cell's currents and sizes, not from the cell's own .noise run. gamma is the model's thermal
# noise over 4kT gm (BSIM4 tnoimod = 1 reads about three times the long-channel 2/3 on the
# nmos); kf is S_vg W L f in V2 um2.
KIT_SKY130_TT = KitConstants(
    un_cox_triode=217e-6,
    vt_input=0.565,
    n={"nmos": 1.24, "pmos": 1.89},
    kprime={"nmos": 303.6e-6, "pmos": 193.6e-6},
    gamma={"nmos": ((6.8, 2.09), (11.0, 2.16), (18.7, 1.71)), "pmos": ((6.7, 1.00), (17.1, 0.69))},
    gamma_triode=1.95,
    kf={"nmos": 4.0e-9, "pmos": 1.8e-10},
    cap_mim_f_per_um2=2.0e-15,
)


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def gm_ekv(id_a: float, w: float, l: float, kind: str, temp_c: float, kit: KitConstants) -> float:
    """Saturated-device transconductance from current and W/L (EKV interpolation)."""
    ut = thermal_voltage(temp_c)
    n = kit.n[kind]
    ic = id_a / (2 * n * kit.kprime[kind] * (w / l) * ut**2)
    return id_a / (n * ut) * 2 / (1 + math.sqrt(1 + 4 * ic))


def gamma_of(kind: str, gm_over_id: float, kit: KitConstants) -> float:
    pts = kit.gamma[kind]
    if gm_over_id <= pts[0][0]:
        return pts[0][1]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if gm_over_id <= x1:
            return y0 + (y1 - y0) * (gm_over_id - x0) / (x1 - x0)
    return pts[-1][1]


@dataclass
class Device:
    """One device of the ledger: name as in the netlist, kind, W and L in um, current in A, role."""

    name: str
    kind: str
    w: float
    l: float
    id_a: float
    role: str  # input, mirror, sink, cascode, mirror_cascode, op_pair, op_load, op_stage2, cm, bias
    from_vdd: bool = False  # its current is drawn from vdd (counted in the supply current)
    count: int = 1  # identical instances (the four opamps)


@dataclass
class Design:
    """Sizes and bias of one gm_cell (defaults: netlists/gm_cell.spice and opamp.spice as sized)."""

    vc: float = 0.2
    vcm: float = 0.9
    iref: float = 1e-6
    w_in: float = 0.74
    l_in: float = 2.0
    i_fixed: float = 0.25e-6  # fixed sinks XM17, XM18 (and CMFB sinks XM29, XM30 at balance)
    i_unit: float = 0.5e-6  # nmos bias unit w=0.5 l=8 from the 1 uA diode XM31
    op_tail: float = 1.5e-6
    op_stage2: float = 1.0e-6
    cc_side_um: float = 9.0
    sizes: dict = field(default_factory=lambda: {
        "XM9": (1.5, 1.0), "XM11": (4.0, 0.5), "XM5": (4.0, 0.5), "XM17": (0.5, 16.0),
        "XM29": (0.5, 16.0), "op.XM1": (8.0, 1.0), "op.XM3": (1.0, 4.0), "op.XM6": (4.0, 1.0),
        "op.XM7": (4.0, 2.0),
    })


def triode_point(d: Design, kit: KitConstants) -> dict:
    """Current, gm, output conductance and noise conductance of one triode input device at Vds = Vc."""
    beta = kit.un_cox_triode * d.w_in / d.l_in
    vov = d.vcm - kit.vt_input
    icm = beta * (vov * d.vc - d.vc**2 / 2)
    g0 = beta * d.vc  # dI/dVgs: half the cell's Gm
    gds = beta * (vov - d.vc)
    e = min(d.vc / vov, 1.0)
    gd0 = beta * vov
    # 4kT/Ron as Vc -> 0, 4kT (2/3) g_d0 at the edge of saturation
    g_noise = gd0 * (1 - e + e**2 / 3) / (1 - e / 2)
    return {"icm": icm, "g0": g0, "gds": gds, "g_noise": g_noise, "vov": vov}


def devices(d: Design, kit: KitConstants = KIT_SKY130_TT) -> list[Device]:
    """Every device of one gm_cell with its current (hand bias, A)."""
    tp = triode_point(d, kit)
    icm = tp["icm"]
    s = d.sizes
    imir = icm + d.i_fixed
    out = []
    for n_ in ("XM1", "XM2", "XM3", "XM4"):
        out.append(Device(n_, "nmos", d.w_in, d.l_in, icm, "input"))
    for n_, i in (("XM5", imir - d.i_fixed), ("XM6", imir - d.i_fixed), ("XM7", icm), ("XM8", icm)):
        out.append(Device(n_, "nmos", *s["XM5"], i, "cascode"))
    for n_ in ("XM9", "XM10", "XM13", "XM14"):
        out.append(Device(n_, "pmos", *s["XM9"], imir, "mirror", from_vdd=True))
    for n_ in ("XM11", "XM12", "XM15", "XM16"):
        out.append(Device(n_, "pmos", *s["XM11"], imir, "mirror_cascode"))
    for n_ in ("XM17", "XM18", "XM29", "XM30"):
        out.append(Device(n_, "nmos", *s["XM17"], d.i_fixed, "sink"))
    # CMFB (common mode only) and bias
    cm = [("XM19", "nmos", 4, 1, d.i_unit / 2, False), ("XM20", "nmos", 4, 1, d.i_unit / 2, False),
          ("XM21", "nmos", 4, 1, d.i_unit / 2, False), ("XM22", "nmos", 4, 1, d.i_unit / 2, False),
          ("XM23", "nmos", 0.5, 8, d.i_unit, False), ("XM24", "nmos", 0.5, 8, d.i_unit, False),
          ("XM25", "pmos", 2, 2, d.i_unit, True), ("XM26", "pmos", 2, 2, d.i_unit, True),
          ("XM27", "pmos", 2, 2, d.i_unit, True), ("XM28", "nmos", 0.5, 8, d.i_unit, False)]
    for n_, k, w, l, i, vdd in cm:
        out.append(Device(n_, k, w, l, i, "cm", from_vdd=vdd))
    bias = [("XM31", "nmos", 1, 8, d.iref, False), ("XM32", "nmos", 0.5, 8, d.i_unit, False),
            ("XM33", "pmos", 2, 2, d.i_unit, True), ("XM34", "nmos", 0.5, 8, d.i_unit, False),
            ("XM35", "pmos", 0.42, 9, d.i_unit, True)]
    for n_, k, w, l, i, vdd in bias:
        out.append(Device(n_, k, w, l, i, "bias", from_vdd=vdd))
    # the four opamps, one entry a device with count = 4
    out += [
        Device("XA.XM1", "pmos", *s["op.XM1"], d.op_tail / 2, "op_pair", count=4),
        Device("XA.XM2", "pmos", *s["op.XM1"], d.op_tail / 2, "op_pair", count=4),
        Device("XA.XM3", "nmos", *s["op.XM3"], d.op_tail / 2, "op_load", count=4),
        Device("XA.XM4", "nmos", *s["op.XM3"], d.op_tail / 2, "op_load", count=4),
        Device("XA.XM5", "pmos", 6, 2, d.op_tail, "cm", from_vdd=True, count=4),
        Device("XA.XM6", "nmos", *s["op.XM6"], d.op_stage2, "op_stage2", count=4),
        Device("XA.XM7", "pmos", *s["op.XM7"], d.op_stage2, "op_stage2", from_vdd=True, count=4),
    ]
    return out


def current_ledger(d: Design, kit: KitConstants = KIT_SKY130_TT) -> dict:
    """Supply current from vdd (the reference current included, as the bench draws it from vdd), A."""
    devs = devices(d, kit)
    rows = {x.name: x.id_a * x.count for x in devs}
    idd = sum(x.id_a * x.count for x in devs if x.from_vdd) + d.iref
    return {"devices": rows, "idd_a": idd}


def noise_ledger(d: Design, temp_c: float = 27.0, f_hz: float = 3e6,
                 kit: KitConstants = KIT_SKY130_TT) -> dict:
    """Input-referred noise density of each device (V/sqrt(Hz), differential input) and the total.
    Each noise current reaches i_outp - i_outn through its role's factor t and is referred to
    the input through Gm = 2 un Cox (W/L) Vc."""
    kt4 = 4 * K_B * (temp_c + 273.15)
    tp = triode_point(d, kit)
    gm_cell = 2 * tp["g0"]
    devs = devices(d, kit)
    by = {x.name: x for x in devs}

    def sat_noise(x: Device) -> tuple[float, float]:
        g = gm_ekv(x.id_a, x.w, x.l, x.kind, temp_c, kit)
        gam = gamma_of(x.kind, g / x.id_a, kit)
        return kt4 * gam * g + g**2 * kit.kf[x.kind] / (x.w * x.l * f_hz), g

    # opamp: transconductance of the pair, first-stage gain at f (Miller), input-referred voltages
    op_pair = by["XA.XM1"]
    gm1 = gm_ekv(op_pair.id_a, op_pair.w, op_pair.l, "pmos", temp_c, kit)
    cc = kit.cap_mim_f_per_um2 * d.cc_side_um**2
    a1 = gm1 / (2 * math.pi * f_hz * cc)
    gm6 = gm_ekv(by["XA.XM6"].id_a, by["XA.XM6"].w, by["XA.XM6"].l, "nmos", temp_c, kit)
    # cascode degeneration: loop gain of the regulated cascode at f (opamp as an integrator, gm1/Cc)
    a_op = gm1 / (2 * math.pi * f_hz * cc)
    casc = by["XM5"]
    gmc = gm_ekv(casc.id_a, casc.w, casc.l, "nmos", temp_c, kit)
    mir = by["XM9"]
    gds_mir = mir.id_a * 0.14  # lambda of the L = 1 um pfet, about 0.14 /V from the calibration run
    gm_mc = gm_ekv(by["XM11"].id_a, by["XM11"].w, by["XM11"].l, "pmos", temp_c, kit)

    rows = {}
    for x in devs:
        if x.role == "input":
            i2 = kt4 * kit.gamma_triode * tp["g_noise"] + tp["g0"] ** 2 * kit.kf["nmos"] / (x.w * x.l * f_hz)
            t = 1.0
        elif x.role in ("mirror", "sink"):
            i2, _ = sat_noise(x)
            t = 1.0
        elif x.role == "cascode":
            i2, _ = sat_noise(x)
            t = tp["gds"] / (gmc * math.hypot(1.0, a_op))
        elif x.role == "mirror_cascode":
            i2, _ = sat_noise(x)
            t = gds_mir / gm_mc
        elif x.role in ("op_pair", "op_load"):
            i2, _ = sat_noise(x)
            t = tp["gds"] / gm1  # noise current -> opamp input voltage -> triode drain -> output
        elif x.role == "op_stage2":
            i2, _ = sat_noise(x)
            t = tp["gds"] / (gm6 * a1)
        else:  # common-mode only (CMFB sense, tails, bias): cancels in i_outp - i_outn
            i2, t = 0.0, 0.0
        v2 = i2 * t**2 / gm_cell**2 * x.count
        rows[x.name] = {"current_a": x.id_a * x.count, "vn_v_rthz": math.sqrt(v2), "role": x.role}
    total = math.sqrt(sum(r["vn_v_rthz"] ** 2 for r in rows.values()))
    return {"devices": rows, "total_v_rthz": total, "gm_a_per_v": gm_cell}


if __name__ == "__main__":
    dsg = Design()
    nl = noise_ledger(dsg)
    cl = current_ledger(dsg)
    print(f"gm_uav = {nl['gm_a_per_v'] * 1e6:.2f}")
    print(f"idd_ua = {cl['idd_a'] * 1e6:.2f}")
    for name, r in sorted(nl["devices"].items(), key=lambda kv: -kv[1]["vn_v_rthz"]):
        print(f"{name:8s} {r['role']:15s} {r['current_a'] * 1e6:7.3f} uA  {r['vn_v_rthz'] * 1e9:7.2f} nV/rtHz")
    print(f"vn_in_3mhz_nvrthz = {nl['total_v_rthz'] * 1e9:.2f}")
