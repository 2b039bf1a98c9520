"""H1 sizing against simulation."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from betweenkitsgmc import corners, h1, sizing
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.ledger_h1 import NOISE_SPAN, leaf_totals
from betweenkitsgmc.netlist import load

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
F0 = 3.0e6
BAND = (2.9e6, 3.1e6)
FIT_SPAN = (1.5e6, 6.0e6)
FIT_POINTS = 46
CELL_VC, CELL_VCM = 0.2, 0.9          # gm_cell's design point


@pytest.fixture(scope="module")
def sizing_data(tmp_path_factory):
    path = sizing.SIZING_DIR / "sky130.json"
    if not path.is_file():
        # Size into a temporary folder, as test_sizing does. Without the run cache this takes
        # minutes, and test_sizing then finds its runs cached.
        print("\nno build/sizing/sky130.json: sizing sky130 first")
        path = sizing.write("sky130", tmp_path_factory.mktemp("sizing") / "sky130.json",
                            cache_dir=sizing.SIZING_DIR)
    data = json.loads(path.read_text())
    assert data.get("h1"), f"{path} holds no H1 design"
    return data


@pytest.fixture(scope="module")
def design(sizing_data):
    return sizing_data["h1"]["design"]


@pytest.fixture(scope="module")
def bench_params(sizing_data):
    return dict(line.split()[1].split("=") for line in sizing.param_lines(sizing_data))


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    # a fresh run cache, so that every run simulates
    return tmp_path_factory.mktemp("h1_sim")


@pytest.fixture(scope="module")
def resonator(design, work):
    return load("resonator_h1", KIT, design["params"]).write(work / "resonator_h1.spice")


def resonator_body(design, bench_params, vc):
    return ["vdd vdd 0 {vdd}",
            f"ib vdd ib {bench_params['h1_iref']}",
            f"vvc vc 0 {vc}",
            f"vvcm vcm 0 {design['vcm_V']}",
            "vd dp 0 0 ac 1",
            "ep inp vcm dp 0 0.5",
            "en inn vcm dp 0 -0.5",
            "x1 inp inn outp outn vc vcm ib vdd 0 resonator_h1",
            # Shunt every node with 1e12 ohm, because without it the noise integral of the
            # symmetric bias devices reads nan.
            ".option rshunt=1e12"]


def run(point, title, body, control, includes, work):
    print(f"\nrunning {title} at {point}")
    return corners.run(KIT, point, title, body, control, includes=includes, cache_dir=work / "runs")


def report(name, value):
    print(f"{name} = {value:.6g}")


def off_by(value, reference):
    return abs(value / reference - 1)


# ---------------------------------------------------------------------------- biquad fit


def fit_biquad(freq_hz, response, f_norm=F0, rounds=6):
    """fc (Hz) and Q of (a1 s + a0) / (s^2 + b1 s + b0) fitted to a complex response."""
    s = 1j * np.asarray(freq_hz, dtype=float) / f_norm
    h = np.asarray(response, dtype=complex)
    weight = np.ones(len(s))
    for _ in range(rounds):
        rows = np.column_stack([s, np.ones_like(s), -s * h, -h]) * weight[:, None]
        target = s * s * h * weight
        a1, a0, b1, b0 = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                         np.concatenate([target.real, target.imag]),
                                         rcond=None)[0]
        # Reweight by the last denominator (Sanathanan-Koerner), so that the fit converges on
        # the error of H itself and not of H times the denominator.
        weight = 1 / np.abs(s * s + b1 * s + b0)
    assert b0 > 0 and b1 > 0, f"the fit found no stable pole pair (b1 = {b1:g}, b0 = {b0:g})"
    return math.sqrt(b0) * f_norm, math.sqrt(b0) / b1


def test_fit_recovers_a_known_biquad():
    fc, q = 2.8e6, 1.43
    w0 = 2 * math.pi * fc
    freq = np.linspace(*FIT_SPAN, FIT_POINTS)
    s = 2j * math.pi * freq
    response = (0.7 * w0 * s + 0.3 * w0 * w0) / (s * s + w0 / q * s + w0 * w0)
    fc_fit, q_fit = fit_biquad(freq, response)
    report("synthetic_fc_mhz", fc / 1e6)
    report("synthetic_fc_fit_mhz", fc_fit / 1e6)
    report("synthetic_q", q)
    report("synthetic_q_fit", q_fit)
    assert fc_fit == pytest.approx(fc, rel=1e-6), f"fit fc {fc_fit:.1f} Hz, true {fc:.1f} Hz"
    assert q_fit == pytest.approx(q, rel=1e-6), f"fit Q {q_fit:.5f}, true {q}"


def test_fit_follows_the_pole_not_the_peak():
    # equal damping on both nodes and a numerator led by Gm1 Gm2: low-pass around a low Q
    c, gm2, gm4 = 2e-12, 26e-6, -46.7e-6
    g = h1.damping_for_q(gm2, gm4, 1.0)
    section = h1.Section(18e-6, gm2, 1e-6, gm4, g, g, c)
    w0, _ = h1.w0_q(section)
    section = section.scaled(2 * math.pi * F0 / w0)
    w0, q = h1.w0_q(section)
    fc = w0 / (2 * math.pi)

    # find the |H| peak on a fine grid, then fit the coarse sweep
    fine = np.linspace(0.5e6, FIT_SPAN[1], 5501)
    peak = fine[np.argmax([abs(h1.h1_response(section, 2 * math.pi * f)) for f in fine])]
    freq = np.linspace(*FIT_SPAN, FIT_POINTS)
    fc_fit, q_fit = fit_biquad(freq, [h1.h1_response(section, 2 * math.pi * f) for f in freq])
    report("lowpass_peak_mhz", peak / 1e6)
    report("lowpass_fc_mhz", fc / 1e6)
    report("lowpass_fc_fit_mhz", fc_fit / 1e6)
    report("lowpass_q", q)
    report("lowpass_q_fit", q_fit)
    assert peak < 0.8 * fc, f"|H| peaks at {peak / 1e6:.3f} MHz, not well below fc {fc / 1e6:.3f} MHz"
    assert fc_fit == pytest.approx(fc, rel=1e-4), \
        f"fit fc {fc_fit / 1e6:.4f} MHz, pole {fc / 1e6:.4f} MHz, |H| peak {peak / 1e6:.4f} MHz"
    assert q_fit == pytest.approx(q, rel=1e-4), f"fit Q {q_fit:.5f}, pole pair Q {q:.5f}"


# ------------------------------------------------------------------------------ Gm cores


def test_merged_core_gm3_matches_gm_cell(design, work):
    # bind gm_core2 with Gm3 at gm_cell's input size
    cell = load("gm_cell", KIT)
    xm1 = cell.cells["gm_cell"].instances["XM1"]
    params = dict(design["params"], w_gm3=xm1.w, l_gm3=xm1.l, nf_gm3=xm1.nf)
    core_path = load("gm_core2", KIT, params).write(work / "gm_core2_cell_size.spice")
    cell_path = cell.write(work / "gm_cell.spice")

    # drive Gm3 of the core and the cell's inputs from one source, outputs held at vcm
    body = ["vdd vdd 0 {vdd}", f"vvc vc 0 {CELL_VC}", f"vvcm vcm 0 {CELL_VCM}",
            "vd dp 0 0", "ep gp vcm dp 0 0.5", "en gn vcm dp 0 -0.5",
            "ib1 vdd ib1 1u", f"vop1 op1 0 {CELL_VCM}", f"von1 on1 0 {CELL_VCM}",
            "xcore gp gn vcm vcm vcm vcm op1 on1 vc vcm ib1 vdd 0 gm_core2",
            "ib2 vdd ib2 1u", f"vop2 op2 0 {CELL_VCM}", f"von2 on2 0 {CELL_VCM}",
            "xcell gp gn op2 on2 vc vcm ib2 vdd 0 gm_cell"]
    control = ["dc vd -5m 5m 5m",
               "let i = i(vop1) - i(von1)", "let g = (i[2] - i[0])/10m*1e6",
               "echo \"gm3_core_uav = $&g\"",
               "let i = i(vop2) - i(von2)", "let g = (i[2] - i[0])/10m*1e6",
               "echo \"gm_cell_uav = $&g\""]
    figs = run("tt", f"gm_core2 Gm3 at w={xm1.w:g} l={xm1.l:g} against gm_cell", body, control,
               (core_path, cell_path), work)
    core, single = corners.need(figs, ["gm3_core_uav", "gm_cell_uav"], "Gm3 against gm_cell")
    report("gm3_core2_vc200_uav", core)
    report("gm_cell_vc200_uav", single)
    assert core > 0 and single > 0, f"a Gm has the wrong sign: core {core:.3f}, gm_cell {single:.3f} uA/V"
    assert off_by(core, single) < 0.05, \
        f"gm_core2's Gm3 {core:.3f} uA/V is {off_by(core, single):.1%} off gm_cell's {single:.3f} uA/V"


def test_core_bench_signs_and_targets(design, sizing_data, resonator, work):
    # run the bench as written, with the sizing's .param lines ahead of it
    lines = (ROOT / "benches" / "gm_core.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    body = sizing.param_lines(sizing_data) + lines[1:start]
    figs = run("tt", "benches/gm_core.sp", body, lines[start + 1:end], (resonator,), work)

    # compare each signed figure with the sizing's, Gm4 negative as wired in H1
    gm = design["gm_uA_V"]
    groups = design["groups"]
    expected = {"gm1_uav": gm["Gm1"], "gm4_uav": gm["Gm4"], "gm3_uav": gm["Gm3"],
                "gm2_uav": gm["Gm2"], "gd1_uav": groups["gd1"]["gm_target_uA_V"],
                "gd2_uav": groups["gd2"]["gm_target_uA_V"],
                "g1_us": groups["gd1"]["gm_target_uA_V"], "g2_us": groups["gd2"]["gm_target_uA_V"]}
    got = dict(zip(expected, corners.need(figs, list(expected), "benches/gm_core.sp")))
    for name, value in got.items():
        report(f"{name}_bench", value)
        report(f"{name}_sizing", expected[name])

    assert got["gm4_uav"] < 0, f"gm4 = {got['gm4_uav']:.3f} uA/V: Gm4 must be negative in H1"
    for name in ("gm1_uav", "gm3_uav", "gm2_uav", "gd1_uav", "gd2_uav"):
        assert got[name] > 0, f"{name} = {got[name]:.3f} uA/V: must be positive"
    for name in ("g1_us", "g2_us"):
        assert got[name] > 0, f"{name} = {got[name]:.3f} uS: the damping group must load its node"
    wrong = {n: f"{v:.3f} against {expected[n]:.3f}" for n, v in got.items()
             if off_by(v, expected[n]) > 0.10}
    assert not wrong, f"bench figures more than 10 % off the sizing: {wrong}"


# -------------------------------------------------------------------------------- noise


def core_noise(figs, prefix, span):
    """Noise density (V2/Hz) of each core's devices by ledger name, from the per-device totals."""
    out = {1: {}, 2: {}}
    for name, total in leaf_totals(figs, prefix).items():
        path = name.split(".")
        if len(path) < 5 or path[1] != "x1" or path[2] not in ("xcore1", "xcore2"):
            continue
        core = int(path[2][-1])
        device = f"core{core}." + ".".join(path[3:-1])
        assert math.isfinite(total), f"{prefix}.{name} reads {total}"
        out[core][device] = total * total / span
    return out


def test_noise_referral_per_core(design, bench_params, resonator, sizing_data, work):
    vc = design["vc_tt_V"]
    span = NOISE_SPAN[1] - NOISE_SPAN[0]
    control = [f"ac lin 1 {F0:g} {F0:g}", "let gain = mag(v(outp,outn)/v(dp))",
               "echo \"gain_3mhz = $&gain\"",
               f"noise v(outp,outn) vd lin 3 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1",
               "setplot noise2", "print all"]
    figs = run("tt", f"resonator_h1 noise at Vc {vc:g} V", resonator_body(design, bench_params, vc),
               control, (resonator,), work)
    gain = corners.need(figs, ["gain_3mhz"], "resonator_h1 noise")[0]
    # refer each core's devices by ngspice's inoise, and by onoise over the gain as a check
    report("gain_3mhz", gain)
    referred = core_noise(figs, "inoise_total", span)
    at_output = core_noise(figs, "onoise_total", span)

    # compare the sums of squares over each core's devices
    ledger = sizing_data["h1"]["ledgers"]["tt"]["noise_devices_nV_rtHz"]
    for core in (1, 2):
        rows = {k: v * v for k, v in ledger.items() if k.startswith(f"core{core}.")}
        assert set(rows) == set(referred[core]), \
            f"core {core}: devices differ, {sorted(set(rows) ^ set(referred[core]))}"
        expected = sum(rows.values())
        got = sum(referred[core].values()) * 1e18
        via_gain = sum(at_output[core].values()) * 1e18 / gain ** 2
        report(f"core{core}_vn2_sim_nv2_hz", got)
        report(f"core{core}_vn2_onoise_over_gain_nv2_hz", via_gain)
        report(f"core{core}_vn2_ledger_nv2_hz", expected)
        report(f"core{core}_vn_sim_nv_rthz", math.sqrt(got))
        report(f"core{core}_vn_ledger_nv_rthz", math.sqrt(expected))
        assert off_by(via_gain, got) < 0.02, \
            f"core {core}: onoise / gain^2 gives {via_gain:.1f} nV2/Hz, inoise {got:.1f} nV2/Hz"
        assert off_by(got, expected) < 0.10, \
            f"core {core}: simulated {got:.1f} nV2/Hz is {off_by(got, expected):.1%} off the " \
            f"ledger's {expected:.1f} nV2/Hz"


def test_r1_band_noise_at_ff_cold(design, bench_params, resonator, sizing_data, work):
    ledgers = sizing_data["h1"]["ledgers"]
    ranked = sorted(ledgers, key=lambda p: -ledgers[p]["vn_in_uVrms"])
    for rank, point in enumerate(ranked, 1):
        report(f"ledger_rank{rank}_{point}_vc_v", ledgers[point]["vc_V"])
        report(f"ledger_rank{rank}_{point}_vn_uvrms", ledgers[point]["vn_in_uVrms"])

    # run at the ledger's tuned Vc, not a searched one
    vc = ledgers["ff_cold"]["vc_V"]
    control = [f"noise v(outp,outn) vd lin 21 {BAND[0]:g} {BAND[1]:g} 1", "setplot noise2",
               "let vn = inoise_total*1e6", "echo \"vn_band_uvrms = $&vn\""]
    figs = run("ff_cold", f"resonator_h1 band noise at Vc {vc:.4f} V",
               resonator_body(design, bench_params, vc), control, (resonator,), work)
    got = corners.need(figs, ["vn_band_uvrms"], "resonator_h1 band noise")[0]
    expected = ledgers["ff_cold"]["vn_in_uVrms"]
    report("ff_cold_vc_v", vc)
    report("ff_cold_vn_band_sim_uvrms", got)
    report("ff_cold_vn_band_ledger_uvrms", expected)
    assert math.isfinite(got), f"the band noise reads {got}"
    assert off_by(got, expected) < 0.15, \
        f"ff_cold: simulated {got:.2f} uVrms is {off_by(got, expected):.1%} off the ledger's " \
        f"{expected:.2f} uVrms"


# ----------------------------------------------------------------------------- Q and fc


def test_r2_q_and_fc_from_ac_fit(design, bench_params, resonator, work):
    for core, row in design["cores"].items():
        report(f"core{core}_x", row["x"])

    # print every point of v(outp,outn)/vin, then fit
    vc = design["vc_tt_V"]
    control = [f"ac lin {FIT_POINTS} {FIT_SPAN[0]:g} {FIT_SPAN[1]:g}",
               "let h = v(outp,outn)/v(dp)"]
    for i in range(FIT_POINTS):
        control += [f"let f = real(frequency[{i}])", f"let re = real(h[{i}])",
                    f"let im = imag(h[{i}])", f"echo \"f{i} = $&f\"", f"echo \"re{i} = $&re\"",
                    f"echo \"im{i} = $&im\""]
    figs = run("tt", f"resonator_h1 response at Vc {vc:g} V",
               resonator_body(design, bench_params, vc), control, (resonator,), work)
    names = [f"{k}{i}" for i in range(FIT_POINTS) for k in ("f", "re", "im")]
    corners.need(figs, names, "resonator_h1 response")
    freq = [figs[f"f{i}"] for i in range(FIT_POINTS)]
    response = [complex(figs[f"re{i}"], figs[f"im{i}"]) for i in range(FIT_POINTS)]
    fc, q = fit_biquad(freq, response)

    report("q_fit", q)
    report("q_sized", design["q_sized"])
    report("fc_fit_mhz", fc / 1e6)
    report("fc_target_mhz", F0 / 1e6)
    assert off_by(q, design["q_sized"]) < 0.08, \
        f"Q {q:.4f} from the ac fit is {off_by(q, design['q_sized']):.1%} off q_sized " \
        f"{design['q_sized']:.4f}"
    assert off_by(fc, F0) < 0.03, f"fc {fc / 1e6:.4f} MHz is {off_by(fc, F0):.1%} off 3.0 MHz"
