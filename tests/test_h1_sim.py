"""H1 sizing against simulation."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from betweenkitsgmc import benchrun, corners, h1
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.ledger import KIT_SKY130_TT, gm_ekv
from betweenkitsgmc.ledger_h1 import NOISE_SPAN, leaf_totals
from betweenkitsgmc.netlist import load
from betweenkitsgmc.sizing_h1 import GROUPS, Model, lagged_q

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import polefit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
F0 = 3.0e6
BAND = (2.9e6, 3.1e6)
CELL_VC, CELL_VCM = 0.2, 0.9          # gm_cell's design point
TRI = {1: ("gm1", "gm4", "gd1"), 2: ("gm3", "gm2", "gd2")}


@pytest.fixture(scope="module")
def design(sizing_data):
    return sizing_data["h1"]["design"]


@pytest.fixture(scope="module")
def model(design):
    return Model.from_design(design)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    # a fresh run cache, so that every run simulates
    return tmp_path_factory.mktemp("h1_sim")


@pytest.fixture(scope="module")
def bound(bind_h1, work):
    return bind_h1(work)


@pytest.fixture(scope="module")
def resonator(bound):
    return bound[0]


@pytest.fixture(scope="module")
def params(bound):
    return bound[1]


def resonator_body(design, vc):
    return ["vdd vdd 0 {vdd}",
            "ib vdd ib 2u",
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


def test_merged_core_group_is_its_devices_over_1_plus_x(design, work):
    # gm_core2's Gm3 at gm_cell's input size, at gm_cell's design point: the group's Gm is the
    # transconductance of its devices (2 gm of one, each pair swung by half the input) over
    # 1 + x, x and gm read from the same operating point; gm_cell beside it for the record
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
    c = corners.inner(KIT, "xcore.xm7", "nmos")
    gds = " + ".join(f"@{corners.inner(KIT, f'xcore.xm3_{g}', 'nmos')}[gds]" for g in TRI[2])
    device = corners.inner(KIT, "xcore.xm1_gm3", "nmos")
    control = ["op", f"let x = ({gds})/(@{c}[gm] + @{c}[gmbs] + @{c}[gds])", "echo \"x = $&x\"",
               f"let g = 2*@{device}[gm]*1e6", "echo \"gm3_devices_uav = $&g\"",
               "dc vd -5m 5m 5m",
               "let i = i(vop1) - i(von1)", "let g = (i[2] - i[0])/10m*1e6",
               "echo \"gm3_core_uav = $&g\"",
               "let i = i(vop2) - i(von2)", "let g = (i[2] - i[0])/10m*1e6",
               "echo \"gm_cell_uav = $&g\""]
    figs = run(corners.TT, f"gm_core2 Gm3 at w={xm1.w:g} l={xm1.l:g} against its devices", body,
               control, (core_path, cell_path), work)
    core, devices, single, x = corners.need(figs, ["gm3_core_uav", "gm3_devices_uav", "gm_cell_uav", "x"],
                                            "Gm3 against its devices")
    report("gm3_core2_vc200_uav", core)
    report("gm3_devices_over_1_plus_x_uav", devices / (1 + x))
    report("gm_cell_vc200_uav", single)
    report("x_core2_vc200", x)
    assert core > 0 and single > 0, f"a Gm has the wrong sign: core {core:.3f}, gm_cell {single:.3f} uA/V"
    assert off_by(core, devices / (1 + x)) < 0.03, \
        f"gm_core2's Gm3 {core:.3f} uA/V is {off_by(core, devices / (1 + x)):.1%} off its devices' " \
        f"{devices:.3f} uA/V over 1 + x = {1 + x:.3f}"
    # without the division by 1 + x the same comparison misses by x
    assert off_by(core, devices) > 0.5 * x


def core_bench(point, vc, params, resonator, work):
    """benches/gm_core.sp at a point with Vc set (the bench's own .param line changed)."""
    lines = (ROOT / "benches" / "gm_core.sp").read_text().splitlines()
    line = next(i for i, text in enumerate(lines) if text.startswith(".param vcm="))
    lines[line] = f".param vcm={{h1_vcm}} vc={vc:.6g}"
    deck = work / f"gm_core_vc{vc:.4f}.sp"
    deck.write_text("\n".join(lines) + "\n")
    print(f"\nrunning benches/gm_core.sp at {point}, Vc {vc:.4f} V")
    return benchrun.run_bench(deck, corners.header(KIT, point), [resonator, params],
                              work / f"gm_core_{point.replace('/', '_')}_{vc:.4f}")


def test_core_bench_signs_and_targets(design, params, resonator, work):
    figs = core_bench(corners.TT, design["vc_tt_V"], params, resonator, work)

    # each signed figure against the sizing's, Gm4 negative as wired in H1, and each node's
    # conductance as its damping group plus the core's own
    gm, groups, cores = design["gm_uA_V"], design["groups"], design["cores"]
    expected = {"gm1_uav": gm["Gm1"], "gm4_uav": gm["Gm4"], "gm3_uav": gm["Gm3"],
                "gm2_uav": gm["Gm2"], "gd1_uav": groups["gd1"]["gm_target_uA_V"],
                "gd2_uav": groups["gd2"]["gm_target_uA_V"],
                "g1_us": groups["gd1"]["gm_target_uA_V"] + cores["1"]["gown_tt_uS"],
                "g2_us": groups["gd2"]["gm_target_uA_V"] + cores["2"]["gown_tt_uS"]}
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

    # each core's own conductance: the bench at 1 kHz with the outputs free, the sizing's tables
    # at 3 MHz with them held
    for n in (1, 2):
        own = corners.need(figs, [f"g{n}_own_us"], "benches/gm_core.sp")[0]
        report(f"g{n}_own_bench_us", own)
        report(f"g{n}_own_sizing_us", cores[str(n)]["gown_tt_uS"])
        assert off_by(own, cores[str(n)]["gown_tt_uS"]) < 0.15


@pytest.mark.parametrize("point", [corners.TT, corners.SS_HOT])
@pytest.mark.parametrize("where", ["vc_min", "the tuned Vc", "vc_max"])
def test_gm_law_with_x_against_the_core_bench(design, params, resonator, work, point, where):
    # design review Q4: x from the sizing's tables, the Gm from a core bench run
    law = design["law"][f"{point} at {where}"]
    figs = core_bench(point, law["vc_V"], params, resonator, work)
    report("vc_v", law["vc_V"])
    report("x_core1", law["x1"])
    report("x_core2", law["x2"])
    report("law_over_thesis_core1", law["ratio1"])
    report("law_over_thesis_core2", law["ratio2"])
    wrong = {}
    for g, (_, core) in GROUPS.items():
        got = abs(corners.need(figs, [f"{g}_uav"], "benches/gm_core.sp")[0])
        want = law[f"{g}_uA_V"]
        report(f"{g}_bench_uav", got)
        report(f"{g}_law_uav", want)
        report(f"{g}_thesis_uav", want / law[f"ratio{core}"])
        if off_by(got, want) > 0.05:
            wrong[g] = f"{got:.3f} against {want:.3f} ({off_by(got, want):.1%})"
    # the thesis's law without x is off by more than the tolerance wherever x exceeds 0.06
    assert not wrong, f"Gm law with x more than 5 % off the bench at {point}, {where}: {wrong}"


@pytest.mark.parametrize("point", ["ff_low/-40/1.1", "ff_low/125/1.1", "ff_low/125/0.9"])
def test_drains_at_vc_min(design, params, resonator, work, point, run_h1_bench):
    # design review Q2: the replica and the four signal drains of each core against Vc at vc_min
    figs = run_h1_bench("replica_loop", point, [resonator, params], work / f"replica_loop_{point.replace('/', '_')}")
    vc = figs["vc_min_v"]
    report("vc_min_v", vc)
    for core in (1, 2):
        for drain in ("dr", "d1", "d2", "d3", "d4"):
            report(f"core{core}_{drain}_vcmin_mv", figs[f"core{core}_{drain}_vcmin_mv"])
        assert abs(figs[f"core{core}_dr_vcmin_mv"]) < 1.0, "the replica drain is not held at Vc"
        mean = sum(figs[f"core{core}_d{i}_vcmin_mv"] for i in range(1, 5)) / 4
        report(f"core{core}_gm_error_vcmin_pct", mean / (vc * 1e3) * 100)
        for i in range(1, 5):
            assert abs(figs[f"core{core}_d{i}_vcmin_mv"]) < 2.0, \
                f"core {core}: d{i} lies {figs[f'core{core}_d{i}_vcmin_mv']:.2f} mV from Vc"
    # the sizing's tables, a run of its own, put the drains at the same place within 0.3 mV
    table = design["tables"][point]
    for core in (1, 2):
        for drain in ("dr", "d1", "d3"):
            sized = np.interp(math.log(vc), np.log(table["vc"]), table[f"{drain}{core}"]) * 1e3
            assert figs[f"core{core}_{drain}_vcmin_mv"] == pytest.approx(sized, abs=0.3)


def test_replica_loop_crossover_by_hand(design, params, resonator, work, sizing_data, run_h1_bench):
    # the loop crosses near gm of one booster input device over its Miller capacitance, times
    # the replica cascode's gain from gate to source, gm / (gm + gmbs + gds + the drain's gds),
    # that is 1 / (n (1 + x)) with n the nmos slope factor
    figs = run_h1_bench("replica_loop", corners.TT, [resonator, params], work / "replica_loop_tt")
    mim = sizing_data["h1"]["measured"][corners.TT]["mim_fF_per_um2"] * 1e-15
    cc = mim * 15 * 15
    gm1 = gm_ekv(design["cores"]["1"]["booster_tail_uA"] * 1e-6 / 2, 48.0, 1.0, "pmos", 27.0,
                 KIT_SKY130_TT)
    for where in ("vcmax", "vcmin"):
        vc = design["vc_max_V"] if where == "vcmax" else design["vc_min_V"]
        table = design["tables"][corners.TT]
        for core in (1, 2):
            x = np.interp(math.log(vc), np.log(table["vc"]), table[f"x{core}"])
            hand = gm1 / (2 * math.pi * cc * KIT_SKY130_TT.n["nmos"] * (1 + x)) / 1e6
            got = figs[f"loop_ugf{core}_{where}_mhz"]
            report(f"core{core}_ugf_{where}_bench_mhz", got)
            report(f"core{core}_ugf_{where}_hand_mhz", hand)
            assert got == pytest.approx(hand, rel=0.3)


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


def test_noise_referral_per_core(design, resonator, sizing_data, work):
    vc = sizing_data["h1"]["ledgers"][corners.TT]["vc_V"]
    span = NOISE_SPAN[1] - NOISE_SPAN[0]
    control = [f"ac lin 1 {F0:g} {F0:g}", "let gain = mag(v(outp,outn)/v(dp))",
               "echo \"gain_3mhz = $&gain\"",
               f"noise v(outp,outn) vd lin 3 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1",
               "setplot noise2", "print all"]
    figs = run(corners.TT, f"resonator_h1 noise at Vc {vc:g} V", resonator_body(design, vc),
               control, (resonator,), work)
    gain = corners.need(figs, ["gain_3mhz"], "resonator_h1 noise")[0]
    # refer each core's devices by ngspice's inoise, and by onoise over the gain as a check
    report("gain_3mhz", gain)
    referred = core_noise(figs, "inoise_total", span)
    at_output = core_noise(figs, "onoise_total", span)

    # compare the sums of squares over each core's devices
    ledger = sizing_data["h1"]["ledgers"][corners.TT]["noise_devices_nV_rtHz"]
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
        assert off_by(via_gain, got) < 0.02, \
            f"core {core}: onoise / gain^2 gives {via_gain:.1f} nV2/Hz, inoise {got:.1f} nV2/Hz"
        assert off_by(got, expected) < 0.15, \
            f"core {core}: simulated {got:.1f} nV2/Hz is {off_by(got, expected):.1%} off the " \
            f"ledger's {expected:.1f} nV2/Hz"


@pytest.mark.parametrize("point", ["ff_low/125/0.9", "ff_low/-40/0.9"])
def test_noise_ledger_against_h1(design, resonator, sizing_data, work, point):
    # the ledger at the point's tuned Vc against a .noise run of H1 there, 2.9 to 3.1 MHz
    ledgers = sizing_data["h1"]["ledgers"]
    led = ledgers[point]
    vc = led["vc_V"]
    control = [f"noise v(outp,outn) vd lin 21 {BAND[0]:g} {BAND[1]:g}", "setplot previous",
               "let s2 = inoise_spectrum*inoise_spectrum",
               "let vn = sqrt((mean(s2)*length(s2) - (s2[0] + s2[20])/2)*10k)*1e6",
               "echo \"vn_band_uvrms = $&vn\""]
    figs = run(point, f"resonator_h1 band noise at Vc {vc:.4f} V", resonator_body(design, vc),
               control, (resonator,), work)
    got = corners.need(figs, ["vn_band_uvrms"], "resonator_h1 band noise")[0]
    report("vc_v", vc)
    report("vn_band_sim_uvrms", got)
    report("vn_band_ledger_uvrms", led["vn_in_uVrms"])
    for rank, (term, value) in enumerate(list(led["noise_by_role_uVrms"].items())[:3], 1):
        print(f"largest term {rank}: {term}, {value:.1f} uV")
    assert math.isfinite(got), f"the band noise reads {got}"
    assert off_by(got, led["vn_in_uVrms"]) < 0.15, \
        f"{point}: simulated {got:.2f} uVrms is {off_by(got, led['vn_in_uVrms']):.1%} off the " \
        f"ledger's {led['vn_in_uVrms']:.2f} uVrms"


# ----------------------------------------------------------------------------- Q and fc


def ac_response(design, vc, point, resonator, work):
    """Frequency and complex response v(outp,outn)/vin of H1 at one Vc, 40 points a decade."""
    count = 40 * 2 + 1
    control = ["ac dec 40 5e5 5e7", "let h = v(outp,outn)/v(dp)"]
    for i in range(count):
        control += [f"let f = real(frequency[{i}])", f"let re = real(h[{i}])",
                    f"let im = imag(h[{i}])", f"echo \"f{i} = $&f\"", f"echo \"re{i} = $&re\"",
                    f"echo \"im{i} = $&im\""]
    figs = run(point, f"resonator_h1 response at Vc {vc:.4f} V", resonator_body(design, vc),
               control, (resonator,), work)
    corners.need(figs, [f"{k}{i}" for i in range(count) for k in ("f", "re", "im")], "H1 response")
    return (np.array([figs[f"f{i}"] for i in range(count)]),
            np.array([complex(figs[f"re{i}"], figs[f"im{i}"]) for i in range(count)]))


@pytest.fixture(scope="module")
def tune_tt(params, resonator, work, run_h1_bench):
    return run_h1_bench("tune", corners.TT, [resonator, params], work / "tune_tt")


def test_q_sized_against_the_tune_bench_at_tt(design, tune_tt):
    figs = tune_tt
    for name in ("vc_tuned_v", "fc_tuned_mhz", "q_tuned", "q_sized", "q_err_pct"):
        report(name, figs[name])
    report("vc_tt_sizing_v", design["vc_tt_V"])
    assert figs["q_sized"] == pytest.approx(design["q_sized"], rel=1e-3)
    assert off_by(figs["q_tuned"], design["q_sized"]) < 0.05, \
        f"Q {figs['q_tuned']:.4f} of the tune bench is {off_by(figs['q_tuned'], design['q_sized']):.1%} " \
        f"off q_sized {design['q_sized']:.4f}"
    # the model's tuned Vc against the bench's
    assert off_by(figs["vc_tuned_v"], design["vc_tt_V"]) < 0.05


@pytest.mark.parametrize("where", ["vc_max", "vc_min"])
def test_both_reach_figures_printed_where_each_binds(design, params, resonator, work, run_h1_bench,
                                                     where):
    # design review Q1: the healthy H1 at ss_high/125 C/1.62 V, where fc at vc_max is lowest,
    # and at the point where the sizing finds fc at vc_min highest
    point = corners.SS_HOT if where == "vc_max" else design["vc_range"]["vc_min_binds"].split()[0]
    figs = run_h1_bench("tune", point, [resonator, params], work / f"tune_{point.replace('/', '_')}")
    for name in ("out_cm_vcmin_v", "out_cm_vcmax_v", "win_lo_v", "win_hi_v", "fc_vcmax_mhz",
                 "fc_vcmin_mhz"):
        report(name, figs.get(name, float("nan")))
    assert figs["cm_in_window_vcmin"] == 1 and figs["cm_in_window_vcmax"] == 1
    assert figs["fc_vcmax_mhz"] > 0 and "fc_vcmin_mhz" in figs


def test_gain_against_eq_4_15_numerator_at_tt(design, model, tune_tt):
    # abs(H1) at w0 is Q |N(j w0)| / (w0 C)^2, since the denominator of eq. 4.15 is
    # j w0 C (G1 + G2) = j (w0 C)^2 / Q there: N = Gm3 (j w0 C + G1) + Gm1 Gm2 with every Gm
    # by the law with x at the bench's tuned Vc, w0 and Q from the bench's fit
    s = model.whole(corners.TT, tune_tt["vc_tuned_v"])
    w0 = 2 * math.pi * tune_tt["fc_tuned_mhz"] * 1e6
    num = s.gm3 * (1j * w0 * s.c + s.g1) + s.gm1 * s.gm2
    hand = tune_tt["q_tuned"] * abs(num) / (w0 * s.c) ** 2
    bench_gain = 10 ** (tune_tt["h1_gain_db"] / 20)
    report("gain_hand", hand)
    report("gain_bench", bench_gain)
    report("gain_sized", 10 ** (design["gain_sized_dB"] / 20))
    assert off_by(bench_gain, hand) < 0.10, "the bench's gain is off eq. 4.15's numerator"
    assert tune_tt["h1_gain_err_pct"] == pytest.approx(
        100 * (bench_gain / 10 ** (design["gain_sized_dB"] / 20) - 1), abs=0.01)


@pytest.mark.parametrize("share", [1.0, 0.5])
def test_polefit_against_eq_4_15(design, model, resonator, work, share):
    # eq. 4.15 with each node's conductance, every Gm by the law with x at Vc; Q also with each
    # core's mirror pole, as Q_sized is lagged (the poles raise Q by about 10 % here)
    vc = share * design["vc_tt_V"]
    w0, q = h1.w0_q(model.whole(corners.TT, vc))
    cores = {int(n): core for n, core in design["cores"].items()}
    _, q_lagged, _ = lagged_q(KIT, model, cores, design["params"], vc)
    fit = polefit.fit_response(*ac_response(design, vc, corners.TT, resonator, work))
    report("vc_v", vc)
    report("fc_eq_4_15_mhz", w0 / 2 / math.pi / 1e6)
    report("fc_fit_mhz", fit["fc"] / 1e6)
    report("q_eq_4_15", q)
    report("q_eq_4_15_lagged", q_lagged)
    report("q_fit", fit["q"])
    assert off_by(fit["fc"], w0 / 2 / math.pi) < 0.05, "the fit's fc is off eq. 4.15"
    assert off_by(fit["q"], q_lagged) < 0.05, "the fit's Q is off eq. 4.15 with the mirror poles"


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


def test_polefit_against_a_ringdown_at_tt(design, resonator, work):
    # The pole pair from a second simulation: H1's step response in time. ngspice's .pz gives up
    # on this circuit (iteration limit), so the ringing stands in.
    vc = design["vc_tt_V"]
    fit = polefit.fit_response(*ac_response(design, vc, corners.TT, resonator, work))
    body = resonator_body(design, vc)
    body = [line.replace("vd dp 0 0 ac 1", "vd dp 0 pulse(0 1m 100n 1n 1n 10u 20u)") for line in body]
    step, start, stop = 2e-9, 150e-9, 1.5e-6
    count = int(round((stop - start) / step))
    control = [f"tran {step:g} {stop:g} 0 {step:g}", "linearize v(outp) v(outn)",
               "let y = v(outp) - v(outn)"]
    first = int(round(start / step))
    for i in range(count):
        control += [f"let y{i} = y[{first + i}]", f"echo \"y{i} = $&y{i}\""]
    figs = run(corners.TT, f"resonator_h1 step response at Vc {vc:g} V", body, control, (resonator,),
               work)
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


def test_cascode_noise_role_by_hand(design, model, sizing_data):
    # A signal cascode's channel noise reaches the output through x / (1 + x): its gate is held
    # and its source sees the drain's sum of gds against its own gm + gmbs. The ledger's four
    # cascodes of core 2 at tt, referred back to a current, against 4kT gamma gm of each
    from betweenkitsgmc.ledger import K_B, gamma_of

    led = sizing_data["h1"]["ledgers"][corners.TT]
    vc = led["vc_V"]
    x = model.x(corners.TT, vc)[2]
    _, to_input = h1.noise_referral(model.whole(corners.TT, vc, "flat"), 2 * math.pi * F0)
    rows = [v for k, v in led["noise_devices_nV_rtHz"].items()
            if k.split(".")[0] == "core2" and k.split(".")[1] in ("xm5", "xm6", "xm7", "xm8")]
    assert len(rows) == 4, f"the ledger holds {len(rows)} cascode rows of core 2"
    sim = sum((v * 1e-9 / to_input) ** 2 for v in rows)

    i_d = design["cores"]["2"]["i_drain_tt_uA"] * 1e-6
    w = design["params"]["w_casc2"]
    gm = gm_ekv(i_d, w, 0.5, "nmos", 27.0, KIT_SKY130_TT)
    gamma = gamma_of("nmos", gm / i_d, KIT_SKY130_TT)
    hand = 4 * 4 * K_B * 300.15 * gamma * gm * (x / (1 + x)) ** 2
    report("x_core2_tt", x)
    report("cascodes_core2_sim_pa_rthz", math.sqrt(sim) * 1e12)
    report("cascodes_core2_hand_pa_rthz", math.sqrt(hand) * 1e12)
    # within 25 % in current: a factor of 2 in the noise current, either way, falls outside,
    # and a transfer of 1 / (1 + x) in place of x / (1 + x) reads 6 times off
    assert math.sqrt(sim / hand) == pytest.approx(1.0, abs=0.25)
