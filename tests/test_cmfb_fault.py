"""CMFB sense fault of H1 on the schematic."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from betweenkitsgmc import benchrun, corners, sizing
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.netlist import load

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "cmfb_sense_cut.patch"
KIT = get_kit("sky130")
# each corner at its own temperature and supply
POINTS = (corners.TT, corners.SS_HOT, corners.FF_COLD)


def limits():
    path = ROOT / "signoff" / "modulator-sky130.limits.toml"
    return {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}


@pytest.fixture(scope="module")
def design(sizing_data):
    return sizing_data["h1"]


@pytest.fixture(scope="module")
def faulty(sizing_data, design, tmp_path_factory):
    """resonator_h1 bound from a copy of netlists/ with the patch applied, and the sizing's
    .param lines."""
    work = tmp_path_factory.mktemp("cmfb_fault")
    params = work / "sky130.param.sp"
    params.write_text("* sizing parameters\n" + "\n".join(sizing.param_lines(sizing_data)) + "\n")
    shutil.copytree(ROOT / "netlists", work / "netlists")
    head = PATCH.read_text().splitlines()[:10]
    assert any("deliberate test bug" in line.lower() for line in head), \
        f"{PATCH} must say in its first lines that it is a deliberate test bug"
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=work,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, f"the patch does not apply: {done.stdout} {done.stderr}"
    text = (work / "netlists" / "gm_core2.spice").read_text()
    for device in ("XM19", "XM21"):
        line = next(row for row in text.splitlines() if row.startswith(device + " "))
        assert line.split()[2] == "vss", f"the patch leaves {device}'s gate on {line.split()[2]}"
    path = load("resonator_h1", KIT, design["design"]["params"],
                netlist_dir=work / "netlists").write(work / "resonator_h1.spice")
    return work, path, params


@pytest.fixture(scope="module")
def runs(faulty, bench_posts):
    """tune and hd3 at each corner on the faulty H1; a voided run raises here."""
    work, path, params = faulty
    out = {}
    for point in POINTS:
        for bench in ("tune", "hd3"):
            print(f"\nrunning {bench} at {point} with the CMFB sense cut")
            out[bench, point] = benchrun.run_bench(
                ROOT / "benches" / f"{bench}.sp", corners.header(KIT, point),
                [path, params], work / f"{bench}_{point.replace('/', '_')}",
                post=bench_posts[bench])
            for name in ("out_cm_v", "fc_vcmax_mhz", "fc_search_mhz", "vc_tuned_v", "tuned",
                         "hd3_dbc", "hd3_untuned_dbc", "idd_max_ua"):
                if name in out[bench, point]:
                    print(f"{bench}_{point}_{name} = {out[bench, point][name]:.6g}")
    return out


def test_output_common_mode_leaves_its_window_toward_vdd(design, runs):
    high = design["design"]["window"]["hi"]
    print(f"window_hi_v = {high:.4f}")
    for point in POINTS:
        cm = runs["tune", point]["out_cm_v"]
        assert cm > high, f"{point}: out_cm_v {cm:.3f} V is inside the window (up to {high:.3f} V)"


def test_hd3_row_fails_under_the_fault(runs):
    row = limits()["hd3_3mhz"]
    failed = [point for point in POINTS
              if runs["hd3", point].get("hd3_dbc", float("inf")) > row["max"]]
    print("hd3_3mhz fails at", failed)
    assert failed, "hd3_3mhz holds at every corner with the CMFB sense cut"


@pytest.mark.xfail(strict=True, reason="listed miss: with the CMFB sense cut, fc at vc_max stays "
                   "above 3.0 MHz at all three corners")
def test_fc_reach_row_fails_under_the_fault(runs):
    row = limits()["fc_3mhz_reach"]
    failed = [point for point in POINTS if runs["tune", point]["fc_vcmax_mhz"] < row["min"]]
    print("fc_3mhz_reach fails at", failed)
    assert failed, "fc_3mhz_reach holds at every corner with the CMFB sense cut"
