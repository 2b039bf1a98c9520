"""Resonator benches and their post scripts."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from betweenkitsgmc import benchrun, corners, h1
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.sizing import TABLE_4_1

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import polefit  # noqa: E402
import spectrum  # noqa: E402

KIT = get_kit("sky130")
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def report(name, value):
    print(f"{name} = {value:.6g}")


def sweep(section, start=2e4, stop=4e7, per_decade=100):
    freq = np.logspace(math.log10(start), math.log10(stop),
                       int(per_decade * math.log10(stop / start)) + 1)
    return freq, np.array([h1.h1_response(section, 2 * math.pi * f) for f in freq])


def write_ac(path, freq, response):
    lines = [" frequency hr hi"] + [f" {f:.10e} {h.real:.10e} {h.imag:.10e}"
                                    for f, h in zip(freq, response)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------- pole fit


def test_fit_recovers_a_known_biquad():
    fc, q = 2.8e6, 1.43
    w0 = 2 * math.pi * fc
    freq = np.linspace(1.5e6, 6e6, 46)
    s = 2j * math.pi * freq
    response = (0.7 * w0 * s + 0.3 * w0 * w0) / (s * s + w0 / q * s + w0 * w0)
    fit = polefit.fit_biquad(freq, response)
    report("synthetic_fc_fit_mhz", fit["fc"] / 1e6)
    report("synthetic_q_fit", fit["q"])
    assert fit["fc"] == pytest.approx(fc, rel=1e-6)
    assert fit["q"] == pytest.approx(q, rel=1e-6)
    assert fit["residual"] < 1e-6


def test_gain_at_the_pole_against_eq_4_15():
    # two sections whose numerators differ in both terms, in both orders: |H1| at w0 by eq. 4.15
    for section in (h1.Section(18e-6, 26e-6, 60e-6, -46.7e-6, 12e-6, 12e-6, 2e-12),
                    h1.Section(60e-6, 26e-6, 18e-6, -46.7e-6, 12e-6, 12e-6, 2e-12)):
        w0, _ = h1.w0_q(section)
        fit = polefit.fit_response(*sweep(section))
        report("gain_fit", polefit.gain_at_pole(fit))
        assert polefit.gain_at_pole(fit) == pytest.approx(abs(h1.h1_response(section, w0)), rel=1e-4)


@pytest.mark.parametrize("cm, expected", [(0.8501, True), (0.8499, False), (0.9999, True),
                                          (1.0001, False), (0.85, True), (1.0, True)])
def test_in_window_edges(cm, expected):
    assert polefit.in_window(cm, 0.85, 1.0) is expected


def test_fit_follows_the_pole_where_the_peak_sits_below_it():
    # design review D2: R1 = R2 = 212 kohm, every Gm at 0.25 x Table 4.1 (Gm4 negative), C = 1 pF
    gm = {name: 0.25 * after * 1e-6 for name, (_, after) in TABLE_4_1.items()}
    g = 1 / 212e3
    section = h1.Section(gm["Gm1"], gm["Gm2"], gm["Gm3"], gm["Gm4"], g, g, 1e-12)
    w0, q = h1.w0_q(section)
    freq, response = sweep(section)
    fit = polefit.fit_response(freq, response)
    report("d2_pole_mhz", w0 / 2 / math.pi / 1e6)
    report("d2_peak_mhz", fit["peak"] / 1e6)
    report("d2_fit_mhz", fit["fc"] / 1e6)
    assert w0 / 2 / math.pi == pytest.approx(1.051e6, rel=2e-3), "the case is not D2's"
    assert fit["peak"] == pytest.approx(0.731e6, rel=1e-2), "the case is not D2's"
    assert fit["fc"] == pytest.approx(w0 / 2 / math.pi, rel=1e-4)
    assert fit["q"] == pytest.approx(q, rel=1e-4)


def test_fit_refuses_a_response_without_a_pole_pair():
    freq = np.logspace(5, 7, 50)
    with pytest.raises(polefit.FitError):
        polefit.fit_response(freq, np.zeros(50, dtype=complex))
    # a right-half-plane pair
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 1e6
    with pytest.raises(polefit.FitError, match="no stable pole pair"):
        polefit.fit_biquad(freq, w0 * s / (s * s - 0.5 * w0 * s + w0 * w0))


@pytest.mark.parametrize("fc, vc, expected", [
    (3.0e6 * 1.00099, 0.2, True), (3.0e6 * 0.99901, 0.2, True),
    (3.0e6 * 1.00101, 0.2, False), (3.0e6 * 0.99899, 0.2, False),
    (3.0e6, 0.0401, True), (3.0e6, 0.04, False), (3.0e6, 0.2499, True), (3.0e6, 0.25, False)])
def test_tuned_only_within_01_percent_and_inside_the_range(fc, vc, expected):
    assert polefit.tuned(fc, vc, 0.04, 0.25) is expected


def test_search_steps():
    # proportional first, secant after, clamped to the bounds
    assert polefit.next_vc([(0.1, 2.0e6)], 0.01, 1.0) == pytest.approx(0.15)
    assert polefit.next_vc([(0.1, 2.0e6), (0.15, 2.5e6)], 0.01, 1.0) == pytest.approx(0.2)
    assert polefit.next_vc([(0.1, 2.5e6), (0.15, 2.0e6)], 0.01, 1.0) == pytest.approx(0.05)
    assert polefit.next_vc([(0.1, 0.5e6)], 0.01, 0.4) == 0.4
    assert polefit.next_vc([(0.1, 30e6)], 0.02, 0.4) == 0.02


def _biquad_ac(path, fc, q=1.3):
    w0 = 2 * math.pi * fc
    freq = np.logspace(5.5, 7.5, 201)
    s = 2j * math.pi * freq
    write_ac(path, freq, w0 * s / (s * s + w0 / q * s + w0 * w0))


def _raw_values(path):
    lines = Path(path).read_text().splitlines()
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    values = [float(v) for v in " ".join(lines[lines.index("Values:") + 1:]).split()[1:]]
    return dict(zip(names, values))


@pytest.mark.parametrize("earlier", [[[0.1659, 2.9974e6], [0.1660, 3.0050e6]],
                                     [[0.1660, 3.0050e6], [0.1659, 2.9974e6]]])
def test_a_search_that_ends_untuned_leaves_the_step_nearest_3mhz(earlier, tmp_path):
    # seven steps taken, the eighth lands 0.12 % high: the step of 0.087 % is left, in either order
    steps = [[0.15, 2.68e6], [0.1685, 3.052e6], [0.1661, 3.0058e6], [0.1658, 2.9947e6],
             [0.1662, 3.0065e6]] + earlier
    state = {"vc_min": 0.0247, "vc_max": 0.282, "steps": steps, "next": 0.16598}
    (tmp_path / "search.json").write_text(json.dumps(state))
    _biquad_ac(tmp_path / "search.txt", 3.0037e6)
    polefit.search_step(tmp_path, ["search.txt", "0.16598"])
    raw = _raw_values(tmp_path / "search.raw")
    report("search_left_vc", raw["vc_tried"])
    assert raw["searching"] == 0 and raw["steps"] == 8
    assert raw["vc_tried"] == pytest.approx(0.1659) and raw["fc_tried"] == pytest.approx(2.9974e6)


def test_a_search_that_meets_3mhz_leaves_its_last_step(tmp_path):
    state = {"vc_min": 0.0247, "vc_max": 0.282, "steps": [[0.15, 2.9e6]], "next": 0.1552}
    (tmp_path / "search.json").write_text(json.dumps(state))
    _biquad_ac(tmp_path / "search.txt", 3.0001e6)
    polefit.search_step(tmp_path, ["search.txt", "0.1552"])
    raw = _raw_values(tmp_path / "search.raw")
    assert raw["searching"] == 0 and raw["vc_tried"] == pytest.approx(0.1552)


def test_search_and_post_refuse_garbled_files(tmp_path):
    (tmp_path / "search.json").write_text('{"vc_min": 0.04, "vc_max": 0.25, "steps": [], "next": 0.1}\n')
    (tmp_path / "search.txt").write_text(" frequency hr hi\n 1e6 0.1 nonumber\n")
    with pytest.raises(polefit.BenchFileError):
        polefit.search_step(tmp_path, ["search.txt", "0.1"])
    (tmp_path / "search.txt").write_text(" frequency vout\n" + " 1e6 0.1\n" * 10)
    with pytest.raises(polefit.BenchFileError, match="header"):
        polefit.search_step(tmp_path, ["search.txt", "0.1"])
    with pytest.raises(polefit.BenchFileError, match="no such file"):
        polefit.tune_figures(tmp_path)

    # missing run folder files: the script exits non-zero
    for script in ("polefit.py", "spectrum.py"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(tmp_path)],
                              capture_output=True, text=True)
        print(script, "exit", done.returncode, done.stderr.strip())
        assert done.returncode != 0


def run_log(folder, **figures):
    Path(folder, "run.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


# what the tune bench prints besides the range and the tuned Vc: the sized gain, the output
# common mode at both ends and the small-signal window
WINDOW = {"gain_sized_db": 0.0, "out_cm_vcmin_v": 1.08, "out_cm_vcmax_v": 1.07,
          "win_lo_v": 0.92, "win_hi_v": 1.25}


def test_tune_figures_follow_the_tuned_rule(tmp_path):
    section = h1.Section(18e-6, 26e-6, 60e-6, -46.7e-6, 12e-6, 12e-6, 2e-12)
    w0, q = h1.w0_q(section)
    fc = w0 / 2 / math.pi
    for name, scale in (("vcmin", 0.2), ("tuned", 1.0), ("vcmax", 2.0)):
        write_ac(tmp_path / f"ac_{name}.txt", *sweep(section.scaled(scale)))
    run_log(tmp_path, vc_min_v=0.04, vc_max_v=0.4, vc_tuned_v=0.2, q_sized=q / 1.1,
            vn_band_uvrms=55.0, **WINDOW)
    out = polefit.tune_figures(tmp_path)
    report("fc_tuned_mhz", out["fc_tuned_mhz"])
    assert out["fc_vcmax_mhz"] == pytest.approx(2 * fc / 1e6, rel=1e-4)
    assert out["fc_vcmin_mhz"] == pytest.approx(0.2 * fc / 1e6, rel=1e-4)
    # fc is 2.7 MHz, not tuned: the tuned-only figures go under datasheet names
    assert "q_err_pct" not in out and "vn_in_uvrms" not in out
    assert out["q_err_untuned_pct"] == pytest.approx(10, abs=1e-3)

    # scaled to 3.0 MHz it is tuned
    tuned = section.scaled(3e6 / fc)
    write_ac(tmp_path / "ac_tuned.txt", *sweep(tuned))
    out = polefit.tune_figures(tmp_path)
    assert out["q_err_pct"] == pytest.approx(10, abs=1e-3)
    assert out["vn_in_uvrms"] == 55.0
    gain = abs(h1.h1_response(tuned, h1.w0_q(tuned)[0]))
    assert out["h1_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert out["h1_gain_err_pct"] == pytest.approx(100 * (gain - 1), rel=1e-3)

    # each end outside the window on its own: its reach is not judged, the other's is
    for name, cm in (("vcmin", 0.9), ("vcmax", 1.3)):
        run_log(tmp_path, vc_min_v=0.04, vc_max_v=0.4, vc_tuned_v=0.2, q_sized=q / 1.1,
                **{**WINDOW, f"out_cm_{name}_v": cm})
        out = polefit.tune_figures(tmp_path)
        assert out[f"cm_in_window_{name}"] == 0
        assert out[f"fc_{name}_out_of_window_mhz"] > 0
        if name == "vcmin":
            assert "fc_vcmin_mhz" not in out and out["fc_vcmax_mhz"] > 3
        else:
            assert out["fc_vcmax_mhz"] == 0 and out["fc_vcmin_mhz"] > 0
    run_log(tmp_path, vc_min_v=0.04, vc_max_v=0.4, vc_tuned_v=0.2, q_sized=q / 1.1, **WINDOW)

    # nothing resonates at either end: the lower-limit row reads 0, the upper-limit row nothing
    for name in ("vcmin", "vcmax"):
        write_ac(tmp_path / f"ac_{name}.txt", np.logspace(5, 7, 50), np.zeros(50))
    out = polefit.tune_figures(tmp_path)
    assert out["fc_vcmax_mhz"] == 0
    assert "fc_vcmin_mhz" not in out


@pytest.mark.parametrize("missing", sorted(WINDOW))
def test_tune_figures_refuse_a_log_without_the_window_or_the_sized_gain(tmp_path, missing):
    section = h1.Section(18e-6, 26e-6, 60e-6, -46.7e-6, 12e-6, 12e-6, 2e-12)
    for name in ("vcmin", "tuned", "vcmax"):
        write_ac(tmp_path / f"ac_{name}.txt", *sweep(section))
    figures = {k: v for k, v in WINDOW.items() if k != missing}
    run_log(tmp_path, vc_min_v=0.04, vc_max_v=0.4, vc_tuned_v=0.2, q_sized=1.4, **figures)
    with pytest.raises(polefit.BenchFileError, match=missing):
        polefit.tune_figures(tmp_path)
    # a garbled value or one that is not a number: the same
    for garbled in ("0.9)", "nan"):
        run_log(tmp_path, vc_min_v=0.04, vc_max_v=0.4, vc_tuned_v=0.2, q_sized=1.4,
                **{**WINDOW, missing: garbled})
        with pytest.raises(polefit.BenchFileError, match=missing):
            polefit.tune_figures(tmp_path)


# ------------------------------------------------------------------------------ spectrum


def tone(periods=10, points=64, amplitudes=(0.2, 0.0, 0.0), close=True, f_in=3e6):
    count = periods * points + (1 if close else 0)
    time = np.arange(count) / (points * f_in)
    values = sum(a * np.sin(2 * math.pi * (k + 1) * f_in * time + 0.3 * k)
                 for k, a in enumerate(amplitudes))
    return time, values


@pytest.mark.parametrize("hd2_db", [-40.0, -70.0])
def test_spectrum_reads_a_known_third_harmonic(hd2_db):
    fund = 0.2
    time, values = tone(amplitudes=(fund, fund * 10 ** (hd2_db / 20), fund * 10 ** (-50 / 20)))
    record, periods = spectrum.coherent_record(time, values, 3e6)
    amp = spectrum.harmonics(record, periods)
    hd3 = spectrum.dbc(amp[3], amp[1])
    hd2 = spectrum.dbc(amp[2], amp[1])
    report("hd3_dbc", hd3)
    report("hd2_dbc", hd2)
    assert periods == 10 and len(record) == 640
    assert hd3 == pytest.approx(-50, abs=0.5)
    assert hd2 == pytest.approx(hd2_db, abs=0.5)


def test_spectrum_takes_an_open_record_too():
    time, values = tone(close=False, amplitudes=(0.1, 0, 0.001))
    record, periods = spectrum.coherent_record(time, values, 3e6)
    assert periods == 10 and len(record) == 640
    amp = spectrum.harmonics(record, periods)
    assert spectrum.dbc(amp[3], amp[1]) == pytest.approx(-40, abs=0.01)


def test_spectrum_refuses_a_record_that_is_not_coherent():
    time, values = tone()
    with pytest.raises(spectrum.BenchFileError, match="not coherent"):
        spectrum.coherent_record(time[:-20], values[:-20], 3e6)
    with pytest.raises(spectrum.BenchFileError, match="not coherent"):
        spectrum.coherent_record(time, values, 3.1e6)
    with pytest.raises(spectrum.BenchFileError, match="fewer than 4"):
        spectrum.coherent_record(*tone(periods=3), 3e6)
    uneven = time.copy()
    uneven[5] += 1e-10
    with pytest.raises(spectrum.BenchFileError, match="evenly"):
        spectrum.coherent_record(uneven, values, 3e6)


def write_tran(folder, time, vout, vcm=1.08):
    lines = [" time vout vcm_out"] + [f" {t:.10e} {v:.10e} {vcm:.10e}" for t, v in zip(time, vout)]
    Path(folder, "tran.txt").write_text("\n".join(lines) + "\n")


def test_hd3_figures_tuned_untuned_and_dead(tmp_path):
    time, values = tone(amplitudes=(0.2, 0.0, 0.002))
    write_tran(tmp_path, time, values)
    run_log(tmp_path, f_in_hz=3e6, vc_tuned_v=0.2, fc_search_mhz=3.001, vc_min_v=0.04, vc_max_v=0.25)
    out = spectrum.hd3_figures(tmp_path)
    assert out["hd3_dbc"] == pytest.approx(-40, abs=0.01)
    run_log(tmp_path, f_in_hz=3e6, vc_tuned_v=0.2, fc_search_mhz=3.004, vc_min_v=0.04, vc_max_v=0.25)
    out = spectrum.hd3_figures(tmp_path)
    assert "hd3_dbc" not in out and out["hd3_untuned_dbc"] == pytest.approx(-40, abs=0.01)
    # a dead output prints no harmonic
    write_tran(tmp_path, time, 0 * values)
    out = spectrum.hd3_figures(tmp_path)
    assert not any(name.startswith("hd") for name in out)
    assert out["out_cm_mean_v"] == pytest.approx(1.08)


# ------------------------------------------------------------- benches on an ideal H1


def decks_tuning(name):
    lines = (ROOT / "benches" / name).read_text().splitlines()
    start = lines.index("* operating point at the sizing's Vc")
    end = lines.index('echo "vc_tuned_v = $&vc_tuned_v"')
    return lines[start:end + 1]


def test_decks_share_their_tuning():
    assert decks_tuning("tune.sp") == decks_tuning("hd3.sp")


def run_ideal(bench, posts, tmp_path, *params):
    extra = tmp_path / "extra.param.sp"
    extra.write_text("* parameters of this case\n" + "\n".join(params) + "\n")
    print(f"\nrunning {bench} on the ideal H1 with {' '.join(params) or 'its defaults'}")
    figures = benchrun.run_bench(ROOT / "benches" / f"{bench}.sp", corners.header(KIT, corners.TT),
                                 [CASES / "ideal_h1.spice", CASES / "ideal_h1.param.sp", extra],
                                 tmp_path / bench, post=posts[bench])
    for name in sorted(figures):
        report(name, figures[name])
    return figures


def test_tune_on_an_ideal_h1_against_its_formulas(tmp_path, bench_posts):
    out = run_ideal("tune", bench_posts, tmp_path)
    # fc = 3.0 MHz x Vc / 0.2 V, Q = 1.5 against q_sized 1.4, two 50 kohm input resistors
    noise = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 50e3 * 0.2e6) * 1e6
    report("vn_formula_uvrms", noise)
    assert out["vc_tuned_v"] == pytest.approx(0.2, rel=1e-3)
    assert out["search_steps"] <= 5
    assert out["fc_vcmax_mhz"] == pytest.approx(3.75, rel=1e-4)
    assert out["fc_vcmin_mhz"] == pytest.approx(0.6, rel=1e-4)
    assert out["q_err_pct"] == pytest.approx(100 * (1.5 / 1.4 - 1), abs=0.01)
    assert out["vn_in_uvrms"] == pytest.approx(noise, rel=0.01)
    # |H1| at 3.0 MHz by eq. 4.15, 1.29017, against the sized 1.29017 / 1.1
    assert out["h1_gain_db"] == pytest.approx(20 * math.log10(1.29017), abs=0.01)
    assert out["h1_gain_err_pct"] == pytest.approx(10, abs=0.1)
    # 2 uA reference, 100 uA and 200 uA/V x Vc: greatest at vc_max
    assert out["idd_max_ua"] == pytest.approx(2 + 100 + 200 * 0.25, rel=1e-4)


def test_tune_gain_error_below_the_sized_gain(tmp_path, bench_posts):
    # sized at 1.29017 / 0.9: the gain reads 10 % low
    out = run_ideal("tune", bench_posts, tmp_path, ".param h1_gain_sized_db=3.1280")
    assert out["h1_gain_err_pct"] == pytest.approx(-10, abs=0.1)


# the output common mode vcm + fx_cm + fx_cmv Vc against the window 0.85 to 1.00 V, with
# vc_min 0.04 V and vc_max 0.25 V: (case, fx_cm, fx_cmv, reach judged at vc_min, at vc_max)
WINDOW_CASES = [
    ("inside the lower edge", -0.049, 0.0, True, True),
    ("past the lower edge", -0.051, 0.0, False, False),
    ("inside the upper edge", 0.099, 0.0, True, True),
    ("past the upper edge", 0.101, 0.0, False, False),
    ("past the upper edge at vc_max only", 0.0, 0.404, True, False),
    ("past the lower edge at vc_min only", -0.0607143, 0.242857, False, True),
]


@pytest.mark.parametrize("case, cm, cmv, at_min, at_max", WINDOW_CASES, ids=[c[0] for c in WINDOW_CASES])
def test_tune_reach_only_in_the_window(tmp_path, bench_posts, case, cm, cmv, at_min, at_max):
    out = run_ideal("tune", bench_posts, tmp_path, f".param fx_cm={cm} fx_cmv={cmv}")
    for end, vc in (("vcmin", 0.04), ("vcmax", 0.25)):
        report(f"out_cm_{end}_expected_v", 0.9 + cm + cmv * vc)
        assert out[f"out_cm_{end}_v"] == pytest.approx(0.9 + cm + cmv * vc, abs=1e-5)
    if at_min:
        assert out["fc_vcmin_mhz"] == pytest.approx(0.6, rel=1e-4)
    else:
        assert "fc_vcmin_mhz" not in out
        assert out["fc_vcmin_out_of_window_mhz"] == pytest.approx(0.6, rel=1e-4)
    assert out["fc_vcmax_mhz"] == (pytest.approx(3.75, rel=1e-4) if at_max else 0)
    # the tuned figures do not depend on the window
    assert "q_err_pct" in out and "h1_gain_err_pct" in out


def test_tune_takes_the_greatest_current_where_it_falls_with_vc(tmp_path, bench_posts):
    out = run_ideal("tune", bench_posts, tmp_path, ".param fx_slope=-200u")
    assert out["idd_max_ua"] == pytest.approx(2 + 100 - 200 * 0.04, rel=1e-4)


def test_tune_out_of_range_prints_no_tuned_row(tmp_path, bench_posts):
    # half the Gm: 3.0 MHz needs Vc = 0.4 V, past vc_max
    out = run_ideal("tune", bench_posts, tmp_path, ".param fx_k=0.5")
    assert out["fc_vcmax_mhz"] == pytest.approx(1.875, rel=1e-4)
    assert "q_err_pct" not in out and "vn_in_uvrms" not in out
    assert "q_err_untuned_pct" in out and "vn_in_untuned_uvrms" in out


def test_tune_on_a_dead_h1_still_measures(tmp_path, bench_posts):
    out = run_ideal("tune", bench_posts, tmp_path, ".param fx_k=0")
    assert out["fc_vcmax_mhz"] == 0
    for name in ("fc_vcmin_mhz", "q_err_pct", "vn_in_uvrms"):
        assert name not in out, f"{name} printed for a dead H1"
    assert out["idd_max_ua"] == pytest.approx(152, rel=1e-4)


def test_hd3_on_an_ideal_h1_against_its_formula(tmp_path, bench_posts):
    out = run_ideal("hd3", bench_posts, tmp_path, ".param fx_a3=1")
    # x = v - v^3 ahead of Gm1 and Gm3: its third harmonic through H1 at 9 MHz
    section = h1.Section(2e-5, 3.5543e-5, 2e-5, -3.5543e-5, 1.25664e-5, 1.25664e-5, 2e-12)
    w, amp = 2 * math.pi * 3e6, 0.1
    fund = abs(h1.h1_response(section, w)) * amp * (1 - 0.75 * amp * amp)
    third = abs(h1.h1_response(section, 3 * w)) * amp ** 3 / 4
    expected = 20 * math.log10(third / fund)
    report("hd3_formula_dbc", expected)
    assert out["fund_vpk"] == pytest.approx(fund, rel=1e-3)
    assert out["hd3_dbc"] == pytest.approx(expected, abs=0.5)


def test_hd3_out_of_range_prints_no_tuned_row(tmp_path, bench_posts):
    out = run_ideal("hd3", bench_posts, tmp_path, ".param fx_k=0.5 fx_a3=1")
    assert "hd3_dbc" not in out and "hd3_untuned_dbc" in out


# ------------------------------------------------------------------ power-up bench


def run_settle(tmp_path, dmv, dcm=0):
    extra = tmp_path / "extra.param.sp"
    extra.write_text(f"* parameters of this case\n.param h1_vcm=0.9 h1_vc_min=0.03 h1_iref=2e-6 "
                     f"fx_dmv={dmv} fx_dcm={dcm}\n")
    print(f"\nrunning power_up on the settling H1 with d4 of core 2 {dmv} mV off")
    figures = benchrun.run_bench(ROOT / "benches" / "power_up.sp", corners.header(KIT, corners.TT),
                                 [CASES / "settle_h1.spice", extra], tmp_path / f"power_up_{dmv}")
    for name in sorted(figures):
        report(name, figures[name])
    return figures


def test_power_up_settling_against_its_time_constant(tmp_path):
    # each drain steps to vc = 30 mV at the ramp's end, 10 us, and follows it through 1 us:
    # within 2 mV after 10 us + 1 us x ln(30 / 2) = 12.708 us
    out = run_settle(tmp_path, 0)
    assert out["drain_settle_vcmin_us"] == pytest.approx(10 + math.log(30 / 2), abs=0.03)
    assert out["drain_err_vcmin_mv"] < 0.01
    assert out["out_cm_end_v"] == pytest.approx(0.9, abs=1e-6)
    assert out["node1_cm_end_v"] == pytest.approx(0.9, abs=1e-6)
    assert out["out_cm_end_err_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("dcm", [25.0, -35.0])
def test_power_up_output_common_mode_error_and_its_sign(tmp_path, dcm):
    # the outputs held dcm mV from vcm, node 1 at vcm
    out = run_settle(tmp_path, 0, dcm)
    assert out["out_cm_end_err_mv"] == pytest.approx(dcm, abs=1e-3)
    assert out["out_cm_end_v"] == pytest.approx(0.9 + dcm / 1e3, abs=1e-6)
    assert out["node1_cm_end_v"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("dmv, settles", [(1.95, True), (2.05, False)])
def test_power_up_drain_just_inside_and_past_2_mv(tmp_path, dmv, settles):
    # one drain ending 1.95 mV above vc passes within 2 mV on its way and stays, so the other
    # drains set the time as before; 2.05 mV above it never stays, and the figure is the end of
    # the run
    out = run_settle(tmp_path, dmv)
    assert out["drain_err_vcmin_mv"] == pytest.approx(dmv, abs=0.01)
    if settles:
        assert out["drain_settle_vcmin_us"] == pytest.approx(10 + math.log(30 / 2), abs=0.03)
    else:
        assert out["drain_settle_vcmin_us"] == pytest.approx(out["t_end_us"], abs=0.05)
