"""Netlist mutants of H1 against the gain row."""
from pathlib import Path

import pytest

from betweenkitsgmc import corners

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
POINTS = (corners.TT, corners.SS_HOT, corners.FF_COLD)
# every row of H1 met on the schematic that the tune bench prints (hd3 is not run here)
ROWS = ("fc_3mhz_reach", "fc_075mhz_reach", "q_3mhz", "noise_3mhz", "supply_current", "h1_gain")
SHOW = ("vc_tuned_v", "fc_tuned_mhz", "q_err_pct", "h1_gain_db", "h1_gain_err_pct",
        "fc_vcmax_mhz", "fc_vcmin_mhz", "vn_in_uvrms", "idd_max_ua")


def gm3_long(params):
    return {"l_gm3_mutant": 2 * params["l_gm3"]}


# each mutant: its patch and the parameters that it takes
MUTANTS = {"gm1_gate_swapped": lambda params: {}, "gm3_long": gm3_long}
MISS_GAIN = pytest.mark.xfail(strict=True, reason="listed miss: abs(H1) at the tuned fc moves less "
                              "than 20 % under this mutant")
MISS_ROWS = pytest.mark.xfail(strict=True, reason="listed miss: every row that tune judges holds "
                              "under this mutant")


@pytest.fixture(scope="module")
def runs(apply_patch, bind_h1, run_h1_bench, sizing_data, tmp_path_factory):
    """tune at each point on each mutant, run once for both tests."""
    out = {}

    def get(name):
        if name not in out:
            work = tmp_path_factory.mktemp(name)
            netlists = apply_patch(FAULTS / f"{name}.patch", work)
            extra = MUTANTS[name](sizing_data["h1"]["design"]["params"])
            includes = bind_h1(work, netlists, extra)
            out[name] = {point: run_h1_bench("tune", point, includes, work / point.replace("/", "_"), SHOW)
                         for point in POINTS}
        return out[name]
    return get


def failed_rows(name, runs, judge_rows, rows):
    failed = {point: judge_rows(runs(name)[point], rows) for point in POINTS}
    for point, names in failed.items():
        print(f"{name} at {point} fails: {', '.join(names) or 'nothing'}")
    return failed


@pytest.mark.parametrize("name", [pytest.param("gm1_gate_swapped", marks=MISS_GAIN),
                                  pytest.param("gm3_long", marks=MISS_GAIN)])
def test_gain_row_catches_the_mutant(name, runs, judge_rows):
    failed = failed_rows(name, runs, judge_rows, ["h1_gain"])
    assert any(failed.values()), f"{name}: h1_gain holds at {', '.join(POINTS)}"


@pytest.mark.parametrize("name", [pytest.param("gm1_gate_swapped", marks=MISS_ROWS), "gm3_long"])
def test_rows_catch_the_mutant(name, runs, judge_rows):
    failed = failed_rows(name, runs, judge_rows, ROWS)
    assert any(failed.values()), f"{name}: every row of {', '.join(ROWS)} holds at {', '.join(POINTS)}"
