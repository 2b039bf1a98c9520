"""Implant enclosure check."""
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from betweenkitsgmc import build
from betweenkitsgmc.checks import implants
from betweenkitsgmc.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")


def write(path, shapes, cell="probe"):
    """A GDS of one cell holding boxes (nm) by kit layer role."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for role, boxes in shapes.items():
        index = layout.layer(*KIT.layers[role])
        for box in boxes:
            top.shapes(index).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def check(gds, capsys, cell="probe", kit="sky130"):
    """Run the command line in this process: (exit code, FAIL lines, whole output)."""
    code = implants.main(["--kit", kit, "--cell", cell, "--gds", str(gds)])
    out = capsys.readouterr().out
    print(out)
    return code, [line for line in out.splitlines() if line.startswith("FAIL")], out


def grown(box, left, bottom, right, top):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


DIFF = (1000, 1000, 3000, 1600)
TAP = (3000, 1000, 3410, 1600)          # butts DIFF on its right edge


# ---------------------------------------------------------------------------- drawn cases


@pytest.mark.parametrize("left, passes", [(125, True), (120, False)])
def test_n_diffusion_enclosed_just_short_of_the_rule_fails(tmp_path, capsys, left, passes):
    gds = write(tmp_path / "n.gds", {"diff": [DIFF], "nsdm": [grown(DIFF, left, 125, 125, 125)]})
    code, fails, _ = check(gds, capsys)
    assert (code == 0) == passes
    if not passes:
        assert len(fails) == 1 and fails[0].startswith("FAIL probe nsd.5a: 1 places")
        # hand: the left edge at x = 1.000 um, nsdm from 0.880 um
        assert "least 0.120 um" in fails[0] and "(0.940, 1.300) 0.120 um" in fails[0]


def test_a_ptap_under_the_rule_fails_as_psd(tmp_path, capsys):
    tap = (1000, 1000, 1410, 5000)
    gds = write(tmp_path / "ptap.gds", {"tap": [tap], "psdm": [grown(tap, 125, 125, 125, 115)]})
    code, fails, _ = check(gds, capsys)
    assert code == 1 and len(fails) == 1
    assert fails[0].startswith("FAIL probe psd.5a: 1 places") and "least 0.115 um" in fails[0]


def test_a_butting_edge_needs_no_enclosure(tmp_path, capsys):
    shapes = {"diff": [DIFF], "tap": [TAP],
              "nsdm": [grown(DIFF, 125, 125, 0, 125)], "psdm": [grown(TAP, 0, 125, 125, 125)]}
    code, fails, out = check(write(tmp_path / "butting.gds", shapes), capsys)
    assert code == 0 and not fails
    assert "nsdm encloses its 1 n" in out and "psdm encloses its 1 p" in out


def test_a_butting_pair_short_on_its_far_edge_fails_on_that_implant_alone(tmp_path, capsys):
    shapes = {"diff": [DIFF], "tap": [TAP],
              "nsdm": [grown(DIFF, 125, 125, 0, 125)], "psdm": [grown(TAP, 0, 125, 120, 125)]}
    code, fails, _ = check(write(tmp_path / "butting_short.gds", shapes), capsys)
    assert code == 1 and len(fails) == 1 and fails[0].startswith("FAIL probe psd.5a")
    assert "least 0.120 um" in fails[0]


def test_diffusion_past_its_implant_reads_zero(tmp_path, capsys):
    implant = (DIFF[0] - 125, DIFF[1] - 125, 2000, DIFF[3] + 125)
    gds = write(tmp_path / "past.gds", {"diff": [DIFF], "nsdm": [implant]})
    code, fails, _ = check(gds, capsys)
    assert code == 1 and "least 0.000 um" in fails[0]


@pytest.mark.parametrize("first, second", [(110, 120), (120, 110)])
def test_the_least_enclosure_is_reported_in_either_order(tmp_path, capsys, first, second):
    a, b = (1000, 1000, 2000, 1500), (5000, 1000, 6000, 1500)
    shapes = {"diff": [a, b], "nsdm": [grown(a, first, 125, 125, 125),
                                      grown(b, second, 125, 125, 125)]}
    code, fails, _ = check(write(tmp_path / "two.gds", shapes), capsys)
    assert code == 1 and fails[0].startswith("FAIL probe nsd.5a: 2 places")
    assert "least 0.110 um" in fails[0]


def test_diffusion_with_no_implant_fails(tmp_path, capsys):
    code, fails, _ = check(write(tmp_path / "bare.gds", {"diff": [DIFF]}), capsys)
    assert code == 1 and any("with no implant" in line for line in fails)


def test_a_cell_with_no_diffusion_or_tap_has_nothing_to_check(tmp_path, capsys):
    code, fails, out = check(write(tmp_path / "mim.gds", {"m3": [(0, 0, 8000, 8000)]}), capsys)
    assert code == 0 and not fails and "no diffusion or tap" in out


# ----------------------------------------------------------------------------- bad input


def test_a_missing_gds_fails(tmp_path, capsys):
    code, fails, _ = check(tmp_path / "none.gds", capsys)
    assert code == 1 and "no GDS" in fails[0]


def test_a_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    code, fails, _ = check(garbled, capsys)
    assert code == 1 and "cannot read" in fails[0]


def test_a_gds_without_the_cell_fails(tmp_path, capsys):
    gds = write(tmp_path / "other.gds", {"diff": [DIFF]}, cell="other")
    code, fails, _ = check(gds, capsys)
    assert code == 1 and "no top cell probe" in fails[0]


def test_an_empty_cell_fails(tmp_path, capsys):
    code, fails, _ = check(write(tmp_path / "empty.gds", {}), capsys)
    assert code == 1 and "holds no shape" in fails[0]


def test_an_unknown_kit_fails(tmp_path, capsys):
    gds = write(tmp_path / "n.gds", {"diff": [DIFF], "nsdm": [grown(DIFF, 125, 125, 125, 125)]})
    code, fails, _ = check(gds, capsys, kit="nokit")
    assert code == 1 and "unknown kit 'nokit'" in fails[0]


# ----------------------------------------------------------------------------- built cells


@pytest.fixture(scope="module")
def guardring(tmp_path_factory):
    out = tmp_path_factory.mktemp("implants_guardring")
    print("\nbuilding guardring")
    return build.build("sky130", "guardring", out=out)["gds"]


def test_the_guard_ring_passes(guardring, capsys):
    code, fails, out = check(guardring, capsys, cell="guardring")
    assert code == 0 and not fails and "psdm encloses its 1 p" in out


def test_a_ring_bar_10_nm_wider_inside_fails_on_both_sides(guardring, tmp_path, capsys):
    # the ring's horizontal bars grown 10 nm into the opening, as a 410 nm bar was drawn
    layout = kdb.Layout()
    layout.read(str(guardring))
    top = layout.top_cell()
    index = layout.layer(*KIT.layers["tap"])
    tap = kdb.Region(top.shapes(index)).merged()
    opening = kdb.Polygon(list(next(iter(tap.each())).each_point_hole(0))).bbox()
    top.shapes(index).insert(kdb.Box(opening.left, opening.bottom, opening.right,
                                     opening.bottom + 10))
    top.shapes(index).insert(kdb.Box(opening.left, opening.top - 10, opening.right, opening.top))
    layout.write(str(tmp_path / "guardring.gds"))
    code, fails, _ = check(tmp_path / "guardring.gds", capsys, cell="guardring")
    assert code == 1 and len(fails) == 1
    assert fails[0].startswith("FAIL guardring psd.5a: 2 places") and "least 0.115 um" in fails[0]


def test_the_command_line_passes_the_guard_ring(guardring):
    result = subprocess.run([sys.executable, "-m", "betweenkitsgmc.checks.implants", "--kit",
                             "sky130", "--cell", "guardring", "--gds", str(guardring)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "FAIL" not in result.stdout
