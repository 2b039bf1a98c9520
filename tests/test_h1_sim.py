"""H1 sizing against simulation."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from betweenkitsgmc import corners, h1, sizing
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.ledger_h1 import NOISE_SPAN, leaf_totals
from betweenkitsgmc.netlist import load

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import polefit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
F0 = 3.0e6
BAND = (2.9e6, 3.1e6)
CELL_VC, CELL_VCM = 0.2, 0.9          # gm_cell's design point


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


def ac_response(design, bench_params, vc, point, resonator, work):
    """Frequency and complex response v(outp,outn)/vin of H1 at one Vc, 40 points a decade."""
    count = 40 * 2 + 1
    control = ["ac dec 40 5e5 5e7", "let h = v(outp,outn)/v(dp)"]
    for i in range(count):
        control += [f"let f = real(frequency[{i}])", f"let re = real(h[{i}])",
                    f"let im = imag(h[{i}])", f"echo \"f{i} = $&f\"", f"echo \"re{i} = $&re\"",
                    f"echo \"im{i} = $&im\""]
    figs = run(point, f"resonator_h1 response at Vc {vc:.4f} V",
               resonator_body(design, bench_params, vc), control, (resonator,), work)
    corners.need(figs, [f"{k}{i}" for i in range(count) for k in ("f", "re", "im")], "H1 response")
    return (np.array([figs[f"f{i}"] for i in range(count)]),
            np.array([complex(figs[f"re{i}"], figs[f"im{i}"]) for i in range(count)]))


def test_r2_q_and_fc_from_ac_fit(design, bench_params, resonator, work):
    for core, row in design["cores"].items():
        report(f"core{core}_x", row["x"])
    vc = design["vc_tt_V"]
    fit = polefit.fit_response(*ac_response(design, bench_params, vc, "tt", resonator, work))
    report("q_fit", fit["q"])
    report("q_sized", design["q_sized"])
    report("fc_fit_mhz", fit["fc"] / 1e6)
    report("fit_residual_pct", 100 * fit["residual"])
    assert off_by(fit["q"], design["q_sized"]) < 0.08, \
        f"Q {fit['q']:.4f} from the ac fit is {off_by(fit['q'], design['q_sized']):.1%} off " \
        f"q_sized {design['q_sized']:.4f}"
    assert off_by(fit["fc"], F0) < 0.03, f"fc {fit['fc'] / 1e6:.4f} MHz is {off_by(fit['fc'], F0):.1%} off 3.0 MHz"


def formula_section(design, vc):
    """H1 of eq. 4.15 at Vc: every Gm and damping group in proportion to Vc from the
    sizing's targets at tt, R1 and R2 fixed."""
    gm, groups, r = design["gm_uA_V"], design["groups"], design["r_ohm"]
    k = vc / design["vc_tt_V"] * 1e-6
    return h1.Section(gm["Gm1"] * k, gm["Gm2"] * k, gm["Gm3"] * k, gm["Gm4"] * k,
                      groups["gd1"]["gm_target_uA_V"] * k + 2 / r["R1"],
                      groups["gd2"]["gm_target_uA_V"] * k + 2 / r["R2"], design["c_pF"] * 1e-12)


@pytest.mark.parametrize("share", [1.0, 0.5])
def test_polefit_against_eq_4_15(design, bench_params, resonator, work, share):
    vc = share * design["vc_tt_V"]
    w0, q = h1.w0_q(formula_section(design, vc))
    fit = polefit.fit_response(*ac_response(design, bench_params, vc, "tt", resonator, work))
    report("vc_v", vc)
    report("fc_eq_4_15_mhz", w0 / 2 / math.pi / 1e6)
    report("fc_fit_mhz", fit["fc"] / 1e6)
    report("q_eq_4_15", q)
    report("q_fit", fit["q"])
    assert off_by(fit["fc"], w0 / 2 / math.pi) < 0.05, "the fit's fc is off eq. 4.15"
    # The cascode and mirror lags raise Q by about a sixth (R2), which eq. 4.15 leaves out.
    assert off_by(fit["q"], q) < 0.25, "the fit's Q is off eq. 4.15"


def ringdown(time, values):
    """sigma and wd (1/s) of C + e^(-sigma t) (A cos wd t + B sin wd t) fitted to a step response."""
    from scipy.optimize import least_squares

    # fit in units of 3.0 MHz radians and of the largest value
    w_ref = 2 * math.pi * F0
    phase = np.asarray(time) * w_ref
    y = np.asarray(values) / np.max(np.abs(values))

    def misfit(params):
        sigma, wd = params
        decay = np.exp(-sigma * phase)
        basis = np.column_stack([np.ones_like(phase), decay * np.cos(wd * phase),
                                 decay * np.sin(wd * phase)])
        coef = np.linalg.lstsq(basis, y, rcond=None)[0]
        return basis @ coef - y

    found = least_squares(misfit, (0.3, 1.0), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    return found.x[0] * w_ref, found.x[1] * w_ref


def test_polefit_against_a_ringdown_at_tt(design, bench_params, resonator, work):
    # The pole pair from a second simulation: H1's step response in time. ngspice's .pz gives up
    # on this circuit (iteration limit), so the ringing stands in.
    vc = design["vc_tt_V"]
    fit = polefit.fit_response(*ac_response(design, bench_params, vc, "tt", resonator, work))
    body = resonator_body(design, bench_params, vc)
    body = [line.replace("vd dp 0 0 ac 1", "vd dp 0 pulse(0 1m 100n 1n 1n 10u 20u)") for line in body]
    step, start, stop = 2e-9, 150e-9, 1.5e-6
    count = int(round((stop - start) / step))
    control = [f"tran {step:g} {stop:g} 0 {step:g}", "linearize v(outp) v(outn)",
               "let y = v(outp) - v(outn)"]
    first = int(round(start / step))
    for i in range(count):
        control += [f"let y{i} = y[{first + i}]", f"echo \"y{i} = $&y{i}\""]
    figs = run("tt", f"resonator_h1 step response at Vc {vc:g} V", body, control, (resonator,), work)
    values = np.array(corners.need(figs, [f"y{i}" for i in range(count)], "H1 step response"))
    time = np.arange(count) * step
    sigma, wd = ringdown(time, values)
    w0 = math.hypot(sigma, wd)
    report("fc_ring_mhz", w0 / 2 / math.pi / 1e6)
    report("fc_fit_mhz", fit["fc"] / 1e6)
    report("q_ring", w0 / 2 / sigma)
    report("q_fit", fit["q"])
    assert off_by(fit["fc"], w0 / 2 / math.pi) < 0.02, "the fit's fc is off the ringing's"
    assert off_by(fit["q"], w0 / 2 / sigma) < 0.08, "the fit's Q is off the ringing's"
