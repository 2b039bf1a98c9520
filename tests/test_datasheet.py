"""Datasheet generator."""
import json
import shutil
from pathlib import Path

import pytest

from betweenkitsgmc.views import datasheet
from betweenkitsgmc.views.datasheet import DatasheetError, Point, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = "build/signoff/modulator-sky130"
POINT = f"{RUN}/spec/tune/tt_temp_27_vdd_1.8"

# The case keeps its files flat, since git ignores every build/ folder and every .log file.
PLACES = {
    "modulator-sky130.toml": "signoff/modulator-sky130.toml",
    "modulator-sky130.limits.toml": "signoff/modulator-sky130.limits.toml",
    "report.json": f"{RUN}/report.json",
    "signoff_table.md": f"{RUN}/spec/table.md",
    "signoff_values.csv": f"{RUN}/spec/values.csv",
    "ac_vcmin.txt": f"{POINT}/ac_vcmin.txt",
    "ac_tuned.txt": f"{POINT}/ac_tuned.txt",
    "ac_vcmax.txt": f"{POINT}/ac_vcmax.txt",
    "tune_run.txt": f"{POINT}/run.log",
    "sim_tune_table.md": f"{RUN}.sim.tune/spec/table.md",
    "sim_tune_values.csv": f"{RUN}.sim.tune/spec/values.csv",
    "sim_hd3_table.md": f"{RUN}.sim.hd3/spec/table.md",
    "sim_hd3_values.csv": f"{RUN}.sim.hd3/spec/values.csv",
    "sizing.json": "build/sizing/sky130.json",
    "sizing.param.sp": "build/sizing/sky130.param.sp",
    "build_report.txt": "build/reports/sky130/resonator_h1.txt",
    "resonator_h1.spice": "build/netlist/sky130/resonator_h1.spice",
    "README.md": "netlists/README.md",
}

# worst before and after extraction, and the sign-off status, of each binding row of the case
EXPECTED = {
    "fc_3mhz_reach": ("3.4388 MHz at ss_high, 125 C, 1.98 V", "3.1288 MHz at ss_high, 125 C, 1.98 V", "pass"),
    "fc_075mhz_reach": ("0.76046 MHz at ff_low, -40 C, 1.62 V (outside the limit)",
                        "0.69016 MHz at ff_low, -40 C, 1.62 V", "pass"),
    "q_3mhz": ("not measured", "18.531 % at ss_high, 125 C, 1.98 V", "pass"),
    "hd3_3mhz_mismatch": ("-67.982 dBc at tt sample 2", "not measured", "error"),
    "area": ("does not apply, a layout figure", "33574 um2 at the bounding box of resonator_h1", "pass"),
    "h1_gain": ("4.5477 % at tt, 125 C, 1.8 V", "-17.5 % at ff_low, 125 C, 1.62 V", "pass"),
}

MAX_ROW = Row("hd3_3mhz", "hd3", "dBc", "third harmonic", None, -50)
MIN_ROW = Row("fc_3mhz_reach", "tune", "MHz", "reach", 3, None)
BOTH_ROW = Row("q_3mhz", "tune", "%", "Q error", -20, 20)


@pytest.fixture
def tree(tmp_path):
    """A project tree in tmp_path holding the case's files at their places."""
    for name, place in PLACES.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)
    return tmp_path


def generate(tree):
    print(f"generating the datasheet of resonator_h1 in {tree}")
    return datasheet.generate("sky130", "resonator_h1", root=tree, repo=ROOT)


def spec_lines(md: Path) -> dict:
    lines = {}
    for line in md.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 5 and cells[0] in EXPECTED | {"gm_cell_idd": None}:
            lines[cells[0]] = cells
    return lines


def failure(tree) -> str:
    with pytest.raises(DatasheetError) as err:
        generate(tree)
    print(f"error: {err.value}")
    assert not (tree / "doc").exists(), "a failed run wrote the datasheet"
    return str(err.value)


def test_case_gives_the_worst_values_and_places(tree):
    md, _ = generate(tree)
    text = md.read_text()
    head = text.splitlines()[:3]
    print("\n".join(head))
    assert any("generated" in line and "python -m betweenkitsgmc.views.datasheet --kit sky130 "
               "--cell resonator_h1" in line for line in head)

    lines = spec_lines(md)
    assert "gm_cell_idd" not in lines, "a stretch row is in the specification table"
    for name, (before, after, status) in EXPECTED.items():
        print(f"{name}: {' | '.join(lines[name][2:])}")
        assert lines[name][2:] == [before, after, status]
    assert "hd3_3mhz_mismatch: 1 of 10 runs gave no value" in text
    assert "all 1 of them match this tree" in text


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
@pytest.mark.parametrize("row, points, expected", [
    (MAX_ROW, [Point("ff_low", -61.6), Point("tt", -69.7)], "ff_low"),
    (MIN_ROW, [Point("ss_high", 3.13), Point("ff_low", 10.5)], "ss_high"),
    (BOTH_ROW, [Point("ss_high", 18.5), Point("ff_low", -4.7)], "ss_high"),
    (BOTH_ROW, [Point("ff_low", -17.5), Point("ss_high", 15.8)], "ff_low"),
    (BOTH_ROW, [Point("ss_high", 23.0), Point("ff_low", -19.5)], "ss_high"),
], ids=["max", "min", "both near max", "both near min", "both outside"])
def test_worst_rule(row, points, expected, reverse):
    points = points[::-1] if reverse else points
    picked = datasheet.worst(points, row)
    print(f"{row.name} ({row.limit}) of {[p.value for p in points]}: {picked.value} at {picked.where}")
    assert picked.where == expected


@pytest.mark.parametrize("name", ["report.json", "sim_tune_values.csv", "sizing.json", "ac_tuned.txt",
                                  "build_report.txt"])
def test_missing_file_is_named(tree, name):
    (tree / PLACES[name]).unlink()
    print(f"removed {PLACES[name]}")
    assert PLACES[name] in failure(tree)


def test_garbled_values_line_is_named(tree):
    values = tree / PLACES["signoff_values.csv"]
    with values.open("a") as f:
        f.write("q_3mhz,tt temp=-40 vdd=1.8,seven,%,layout\n")
    print(f"appended a line whose value is 'seven' to {PLACES['signoff_values.csv']}")
    text = failure(tree)
    assert PLACES["signoff_values.csv"] in text and "line 16" in text


def test_report_without_spec_check_is_named(tree):
    path = tree / PLACES["report.json"]
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    print("removed the spec check from report.json")
    text = failure(tree)
    assert PLACES["report.json"] in text and "spec check" in text


def test_sizing_without_vc_min_is_named(tree):
    path = tree / PLACES["sizing.json"]
    sizing = json.loads(path.read_text())
    del sizing["h1"]["design"]["vc_min_V"]
    path.write_text(json.dumps(sizing))
    print("removed h1.design.vc_min_V from the sizing JSON")
    text = failure(tree)
    assert PLACES["sizing.json"] in text and "vc_min_V" in text


def test_unknown_kit_fails(tree):
    print("generating for kit nokit")
    with pytest.raises(DatasheetError, match="nokit"):
        datasheet.generate("nokit", "resonator_h1", root=tree, repo=ROOT)


def test_plot_is_a_png_that_the_datasheet_links(tree):
    md, png = generate(tree)
    head = png.read_bytes()[:8]
    print(f"{png.name} begins with {head!r}")
    assert head == b"\x89PNG\r\n\x1a\n"
    link = "../../../build/datasheets/sky130/resonator_h1_response.png"
    assert f"]({link})" in md.read_text()
    assert (md.parent / link).resolve() == png.resolve()
