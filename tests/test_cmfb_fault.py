"""CMFB sense fault of H1 on the schematic."""
from pathlib import Path

import pytest

from betweenkitsgmc import corners

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "cmfb_sense_cut.patch"
# each corner at its own temperature and supply
POINTS = (corners.TT, corners.SS_HOT, corners.FF_COLD)
SHOW = ("out_cm_v", "out_cm_vcmax_v", "win_hi_v", "fc_vcmax_mhz", "fc_vcmax_out_of_window_mhz",
        "fc_search_mhz", "vc_tuned_v", "tuned", "hd3_dbc", "hd3_untuned_dbc", "idd_max_ua")


@pytest.fixture(scope="module")
def faulty(apply_patch, bind_h1, tmp_path_factory):
    """resonator_h1 bound from a copy of netlists/ with the patch applied, and the .param
    include."""
    work = tmp_path_factory.mktemp("cmfb_fault")
    netlists = apply_patch(PATCH, work)
    text = (netlists / "gm_core2.spice").read_text()
    for device in ("XM19", "XM21"):
        line = next(row for row in text.splitlines() if row.startswith(device + " "))
        assert line.split()[2] == "vss", f"the patch leaves {device}'s gate on {line.split()[2]}"
    return work, bind_h1(work, netlists)


@pytest.fixture(scope="module")
def runs(faulty, run_h1_bench):
    """tune and hd3 at each corner on the faulty H1; a voided run raises here."""
    work, includes = faulty
    return {(bench, point): run_h1_bench(bench, point, includes,
                                         work / f"{bench}_{point.replace('/', '_')}", SHOW)
            for point in POINTS for bench in ("tune", "hd3")}


def test_output_common_mode_leaves_its_window_toward_vdd(runs):
    for point in POINTS:
        figures = runs["tune", point]
        cm, high = figures["out_cm_vcmax_v"], figures["win_hi_v"]
        assert cm > high, f"{point}: out_cm at vc_max {cm:.3f} V is inside the window (up to {high:.3f} V)"
        assert figures["cm_in_window_vcmax"] == 0


def test_hd3_row_fails_under_the_fault(runs, judge_rows):
    failed = [point for point in POINTS if judge_rows(runs["hd3", point], ["hd3_3mhz"])]
    print("hd3_3mhz fails at", failed)
    assert failed, "hd3_3mhz holds at every corner with the CMFB sense cut"


def test_fc_reach_row_fails_under_the_fault(runs, judge_rows):
    failed = [point for point in POINTS if judge_rows(runs["tune", point], ["fc_3mhz_reach"])]
    print("fc_3mhz_reach fails at", failed)
    assert failed, "fc_3mhz_reach holds at every corner with the CMFB sense cut"
