"""Guard ring and dummy check."""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from betweenkitsgmc import build
from betweenkitsgmc.checks import rings
from betweenkitsgmc.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rings"
KIT = get_kit("sky130")


def check(cell, gds, schematic, declarations, capsys):
    """Run the check's command line in this process: (exit code, FAIL lines, whole output)."""
    code = rings.main(["--kit", "sky130", "--cell", cell, "--gds", str(gds),
                       "--schematic", str(schematic), "--rings", str(declarations)])
    out = capsys.readouterr().out
    print(out)
    return code, [line for line in out.splitlines() if line.startswith("FAIL")], out


# ------------------------------------------------------------------------------ GDS editing


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, role):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.layer(role)))).merged()


def put(layout, top, role, shapes):
    index = layout.layer(*KIT.layer(role))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def closed_rings(layout, top):
    """The ptap pieces with a hole, smallest first."""
    ptap = (region(layout, top, "tap") & region(layout, top, "psdm")).merged()
    return sorted((p for p in ptap.each() if p.holes()), key=lambda p: p.bbox().area())


def opening(ring):
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def edited(source, target, edit):
    layout, top = read(source)
    edit(layout, top)
    layout.write(str(target))
    return target


# ----------------------------------------------------------------------------- built cells


@pytest.fixture(scope="module")
def gm_cell(tmp_path_factory):
    """gm_cell built once: (GDS, schematic, declarations)."""
    out = tmp_path_factory.mktemp("rings_gm_cell")
    print("\nbuilding gm_cell")
    result = build.build("sky130", "gm_cell", out=out)
    return result["gds"], result["spice"], ROOT / "netlists" / "gm_cell.rings"


@pytest.fixture(scope="module")
def resonator(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings_resonator_h1")
    print("\nbuilding resonator_h1")
    result = build.build("sky130", "resonator_h1", out=out)
    return result["gds"], result["spice"], ROOT / "netlists" / "resonator_h1.rings"


@pytest.fixture(scope="module")
def res_r1(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings_res_r1")
    print("\nbuilding res_r1")
    result = build.build("sky130", "res_r1", out=out)
    return result["gds"], result["spice"], CASES / "res_r1.rings"


def test_clean_gm_cell_passes(gm_cell, capsys):
    code, fails, out = check("gm_cell", *gm_cell, capsys)
    assert code == 0 and not fails
    assert "ring input_pair: ptap loop" in out and "on vss holds XM1 XM2 XM3 XM4" in out
    assert "dummies input_pair: 4 finger rows" in out


def test_the_command_line_passes_a_clean_gm_cell(gm_cell):
    gds, schematic, declarations = gm_cell
    done = subprocess.run([sys.executable, "-m", "betweenkitsgmc.checks.rings", "--kit", "sky130",
                           "--cell", "gm_cell", "--gds", str(gds), "--schematic", str(schematic),
                           "--rings", str(declarations)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "FAIL" not in done.stdout


def test_resonator_passes_with_each_inner_ring_on_its_own_loop(resonator, capsys):
    code, fails, out = check("resonator_h1", *resonator, capsys)
    assert code == 0 and not fails
    found = [line for line in out.splitlines() if line.startswith("ring ")]
    assert len(found) == 4
    # four distinct loops, none of them the block ring
    boxes = {line.split(" at ")[1].split(" on ")[0] for line in found}
    assert len(boxes) == 4
    layout, top = read(resonator[0])
    block = rings.where(closed_rings(layout, top)[-1].bbox())
    assert block not in boxes


def test_resonator_with_only_the_block_ring_fails_naming_each_ring(resonator, tmp_path, capsys):
    gds, schematic, declarations = resonator

    def strip_inner(layout, top):
        inner = closed_rings(layout, top)[:-1]
        assert len(inner) == 4
        put(layout, top, "tap", region(layout, top, "tap") - kdb.Region(inner))

    code, fails, _ = check("resonator_h1", edited(gds, tmp_path / "block_only.gds", strip_inner),
                           schematic, declarations, capsys)
    assert code == 1
    for name in ("core1_triode", "core2_triode", "r1", "r2"):
        line = next((f for f in fails if f.startswith(f"FAIL resonator_h1 ring {name}: ")), None)
        assert line, f"ring {name} is not named"
        assert "holds other devices: " in line


def test_gm_cell_without_the_input_ring_fails(gm_cell, tmp_path, capsys):
    gds, schematic, declarations = gm_cell

    def strip(layout, top):
        put(layout, top, "tap", region(layout, top, "tap") - kdb.Region(closed_rings(layout, top)))

    code, fails, _ = check("gm_cell", edited(gds, tmp_path / "no_ring.gds", strip), schematic,
                           declarations, capsys)
    assert code == 1
    assert fails == ["FAIL gm_cell ring input_pair: no closed ptap loop encloses XM1 XM2 XM3 XM4"]


def cut_across(layout, top, ring):
    """Cut a gap across the left side of a ring on every drawn layer; labels stay."""
    box, hole = ring.bbox(), opening(ring)
    gap = kdb.Region(kdb.Box(box.left - 100, hole.center().y - 300, hole.left,
                             hole.center().y + 300))
    labels = {layout.layer(*spec) for role, spec in KIT.layers.items() if role.endswith("_label")}
    for index in set(layout.layer_indexes()) - labels:
        shapes = kdb.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes - gap)


def test_an_open_input_ring_fails(gm_cell, tmp_path, capsys):
    gds, schematic, declarations = gm_cell
    cut = lambda layout, top: cut_across(layout, top, closed_rings(layout, top)[0])
    code, fails, _ = check("gm_cell", edited(gds, tmp_path / "open.gds", cut), schematic,
                           declarations, capsys)
    assert code == 1
    assert len(fails) == 1 and fails[0].startswith("FAIL gm_cell ring input_pair: open: ")


def test_an_open_core_ring_inside_the_block_ring_fails_as_open(resonator, tmp_path, capsys):
    gds, schematic, declarations = resonator

    def cut_core(layout, top):
        # the cores' rings are the two wide inner loops, core 1's on the left
        cores = sorted((p for p in closed_rings(layout, top)[:-1] if p.bbox().width() > 40000),
                       key=lambda p: p.bbox().left)
        cut_across(layout, top, cores[0])

    code, fails, _ = check("resonator_h1", edited(gds, tmp_path / "open_core.gds", cut_core),
                           schematic, declarations, capsys)
    assert code == 1
    assert len(fails) == 1 and fails[0].startswith("FAIL resonator_h1 ring core1_triode: open: ")


def test_an_untied_input_ring_fails(gm_cell, tmp_path, capsys):
    gds, schematic, declarations = gm_cell

    def drop_contacts(layout, top):
        contacts = region(layout, top, "licon")
        put(layout, top, "licon",
            contacts - contacts.interacting(kdb.Region(closed_rings(layout, top)[0])))

    code, fails, _ = check("gm_cell", edited(gds, tmp_path / "untied.gds", drop_contacts),
                           schematic, declarations, capsys)
    assert code == 1
    assert len(fails) == 1
    assert fails[0].startswith("FAIL gm_cell ring input_pair: the innermost ptap loop at ")
    assert "is untied: its net carries no label, not vss" in fails[0]


@pytest.mark.parametrize("end,side", [(0, "left"), (-1, "right")])
def test_a_missing_dummy_finger_fails_naming_its_side(gm_cell, tmp_path, capsys, end, side):
    gds, schematic, declarations = gm_cell

    def drop_dummy(layout, top):
        hole = opening(closed_rings(layout, top)[0])
        gates = (region(layout, top, "poly") & region(layout, top, "diff")) & kdb.Region(hole)
        row = min(p.bbox().bottom for p in gates.each())
        fingers = sorted((p for p in gates.each() if p.bbox().bottom == row),
                         key=lambda p: p.bbox().left)
        poly = region(layout, top, "poly")
        put(layout, top, "poly", poly - poly.interacting(kdb.Region(fingers[end])))

    code, fails, _ = check("gm_cell", edited(gds, tmp_path / f"no_dummy_{side}.gds", drop_dummy),
                           schematic, declarations, capsys)
    assert code == 1
    assert len(fails) == 1
    assert fails[0].startswith("FAIL gm_cell dummies input_pair: XM")
    assert f"no dummy finger at the {side} end of its row" in fails[0]


def test_two_rings_declared_in_one_loop_both_fail(gm_cell, capsys):
    gds, schematic, _ = gm_cell
    code, fails, _ = check("gm_cell", gds, schematic, CASES / "split_pair.rings", capsys)
    assert code == 1
    assert [f.split(":")[0] for f in fails] == ["FAIL gm_cell ring left_pair",
                                                 "FAIL gm_cell ring right_pair"]
    assert all("holds other devices: 2 nmos W 0.74 L 2" in f for f in fails)


# Sizes are matched within 2 nm: a declared W 2 nm off still fits, 3 nm off does not.
@pytest.mark.parametrize("width,passes", [("0.742", True), ("0.743", False)])
def test_a_declared_width_just_past_the_tolerance_fails(gm_cell, tmp_path, capsys, width, passes):
    gds, schematic, declarations = gm_cell
    text = schematic.read_text()
    old = "XM1 d1 inp vss vss sky130_fd_pr__nfet_01v8 w=0.74 "
    assert old in text
    changed = tmp_path / "gm_cell.spice"
    changed.write_text(text.replace(old, old.replace("w=0.74", f"w={width}")))
    code, fails, _ = check("gm_cell", gds, changed, declarations, capsys)
    assert (code == 0) == passes
    if not passes:
        assert fails[0] == "FAIL gm_cell ring input_pair: no device of the layout fits XM1 " \
                           "(nmos W 0.743 L 2 nf 1)"


def test_res_r1_passes_with_a_dummy_strip_at_each_end(res_r1, capsys):
    code, fails, out = check("res_r1", *res_r1, capsys)
    assert code == 0 and not fails
    assert "holds XR1 and 2 dummies" in out


# A resistor's strips must add up to its length within 5 nm.
@pytest.mark.parametrize("length,passes", [("245.485", True), ("245.486", False),
                                           ("245.475", True), ("245.474", False)])
def test_a_resistor_length_just_past_the_tolerance_fails(res_r1, tmp_path, capsys, length, passes):
    gds, schematic, declarations = res_r1
    text = schematic.read_text()
    assert "l=245.48\n" in text
    changed = tmp_path / "res_r1.spice"
    changed.write_text(text.replace("l=245.48\n", f"l={length}\n"))
    code, fails, _ = check("res_r1", gds, changed, declarations, capsys)
    assert (code == 0) == passes
    if not passes:
        assert fails[0].startswith("FAIL res_r1 ring r1: ")


@pytest.mark.parametrize("end,side", [(0, "left"), (-1, "right")])
def test_a_missing_dummy_strip_fails_naming_its_side(res_r1, tmp_path, capsys, end, side):
    gds, schematic, declarations = res_r1

    def drop_strip(layout, top):
        bodies = sorted((region(layout, top, "poly") & region(layout, top, "polyres")).each(),
                        key=lambda p: p.bbox().left)
        poly = region(layout, top, "poly")
        put(layout, top, "poly", poly - poly.interacting(kdb.Region(bodies[end])))

    code, fails, _ = check("res_r1", edited(gds, tmp_path / "no_strip.gds", drop_strip),
                           schematic, declarations, capsys)
    assert code == 1 and len(fails) == 1
    assert fails[0].startswith(f"FAIL res_r1 dummies r1: XR1: no dummy strip at the {side} end")


# ----------------------------------------------------------------------- synthetic layouts


def add(layout, top, role, *boxes):
    index = layout.layer(*KIT.layer(role))
    for box in boxes:
        top.shapes(index).insert(kdb.Box(*box))


def label(layout, top, metal, text, x, y):
    top.shapes(layout.layer(*KIT.layer(f"{metal}_label"))).insert(kdb.Text(text, x, y))


def mim_array(path, right_gap=3000, top_gap=3000, dummies=("left", "right", "bottom", "top")):
    """Two 5 um MIM units 3 um apart on t and b, and dummy units with both plates tied: one
    left, one right (right_gap from the array), two below and two above (top_gap from it)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim_array")

    def unit(x, y):
        add(layout, top, "capm", (x, y, x + 5000, y + 5000))
        add(layout, top, "m3", (x - 140, y - 140, x + 5140, y + 5140))
        add(layout, top, "via3", (x + 2400, y + 2400, x + 2600, y + 2600))

    def dummy(x, y):
        unit(x, y)
        # tie the top plate to the bottom one through an m3 tongue off the plate
        add(layout, top, "m3", (x - 1000, y + 2000, x - 140, y + 3000))
        add(layout, top, "via3", (x - 700, y + 2400, x - 500, y + 2600))
        add(layout, top, "m4", (x - 800, y + 2300, x + 2700, y + 2700))

    unit(0, 0)
    unit(8000, 0)
    add(layout, top, "m4", (2300, 2300, 10700, 2700))
    add(layout, top, "m3", (5000, 1000, 8000, 1400))
    label(layout, top, "m4", "t", 6500, 2500)
    label(layout, top, "m3", "b", 6500, 1200)
    places = {"left": [(-8000, 0)], "right": [(13000 + right_gap, 0)],
              "bottom": [(0, -8000), (8000, -8000)],
              "top": [(0, 5000 + top_gap), (8000, 5000 + top_gap)]}
    for side in dummies:
        for x, y in places[side]:
            dummy(x, y)
    layout.write(str(path))
    return path


def test_a_mim_array_with_a_dummy_on_each_side_passes(tmp_path, capsys):
    code, fails, out = check("mim_array", mim_array(tmp_path / "mim.gds"),
                             CASES / "mim_array.spice", CASES / "mim_array.rings", capsys)
    assert code == 0 and not fails
    assert "2 MIM units of XC1 XC2, a dummy unit on each side" in out


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_mim_array_missing_one_side_fails_naming_it(tmp_path, capsys, side):
    sides = [s for s in ("left", "right", "bottom", "top") if s != side]
    code, fails, _ = check("mim_array", mim_array(tmp_path / "mim.gds", dummies=sides),
                           CASES / "mim_array.spice", CASES / "mim_array.rings", capsys)
    assert code == 1
    assert len(fails) == 1
    assert fails[0].startswith(f"FAIL mim_array dummies caps: XC1 XC2: no dummy unit on the "
                               f"{side} side")


# A dummy adjoins when its gap is no wider than the array's own (3 um here) plus 2 nm.
@pytest.mark.parametrize("gap,passes", [(3000, True), (3005, False)])
def test_a_mim_dummy_just_past_the_array_gap_fails(tmp_path, capsys, gap, passes):
    code, fails, _ = check("mim_array", mim_array(tmp_path / "mim.gds", right_gap=gap),
                           CASES / "mim_array.spice", CASES / "mim_array.rings", capsys)
    assert (code == 0) == passes
    if not passes:
        assert fails[0].startswith("FAIL mim_array dummies caps: XC1 XC2: no dummy unit on the "
                                   "right side")


# Across the row the units have no neighbours, so a dummy may be one unit's side (5 um) away.
@pytest.mark.parametrize("gap,passes", [(5000, True), (5005, False)])
def test_a_mim_dummy_just_past_one_unit_away_fails(tmp_path, capsys, gap, passes):
    code, fails, _ = check("mim_array", mim_array(tmp_path / "mim.gds", top_gap=gap),
                           CASES / "mim_array.spice", CASES / "mim_array.rings", capsys)
    assert (code == 0) == passes
    if not passes:
        assert fails[0].startswith("FAIL mim_array dummies caps: XC1 XC2: no dummy unit on the "
                                   "top side")


def strips(*lefts, width=690):
    return [rings.Unit("rpoly", kdb.Box(x, 0, x + width, 10000), width, 10000, (1, 2), 1)
            for x in lefts]


def test_the_widest_gap_of_a_row_is_taken_in_either_order():
    assert rings._widest_gap(strips(0, 3690, 8380), 0) == 4000 + rings.SIZE_TOLERANCE_NM
    assert rings._widest_gap(strips(0, 4690, 8380), 0) == 4000 + rings.SIZE_TOLERANCE_NM


def test_a_lone_narrow_unit_may_have_its_dummy_2_um_away():
    assert rings._widest_gap(strips(0), 0) == 2000 + rings.SIZE_TOLERANCE_NM
    assert rings._widest_gap(strips(0, width=2850), 0) == 2850 + rings.SIZE_TOLERANCE_NM


@pytest.mark.parametrize("declarations,passes", [("mim_array_count6.rings", True),
                                                 ("mim_array_count7.rings", False)])
def test_a_mim_dummy_count_one_short_fails(tmp_path, capsys, declarations, passes):
    code, fails, _ = check("mim_array", mim_array(tmp_path / "mim.gds"),
                           CASES / "mim_array.spice", CASES / declarations, capsys)
    assert (code == 0) == passes
    if not passes:
        assert fails == ["FAIL mim_array dummies caps: XC1 XC2: 6 dummy mim units adjoin the "
                         "array at (0.00, 0.00; 13.00, 5.00) um, 7 are declared"]


def guard(path, rings=((0, 10000, True),), device=False):
    """Square ptap rings (outer corner, side, contacted) round an empty opening, each with its
    m1 on the net 'ring' when contacted; with device, an nmos finger in the middle."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("guard")
    for corner, side, contacted in rings:
        a, b = corner, corner + side
        bars = [(a, a, b, a + 410), (a, b - 410, b, b), (a, a, a + 410, b), (b - 410, a, b, b)]
        add(layout, top, "tap", *bars)
        add(layout, top, "psdm", (a - 125, a - 125, b + 125, b + 125))
        add(layout, top, "m1", *bars)
        if contacted:
            for x in range(a + 600, b - 600, 1000):
                add(layout, top, "licon", (x, a + 120, x + 170, a + 290))
                add(layout, top, "li", (x - 80, a + 120, x + 250, a + 290))
                add(layout, top, "mcon", (x, a + 120, x + 170, a + 290))
        label(layout, top, "m1", "ring", (a + b) // 2, a + 200)
    # the implant is only on the rings, so cut it back to them
    psdm = kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.layer("psdm"))))
    tap = kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.layer("tap"))))
    put(layout, top, "psdm", psdm.merged() & tap.sized(125))
    if device:
        add(layout, top, "diff", (4000, 4800, 6000, 5300))
        add(layout, top, "poly", (4900, 4600, 5100, 5500))
        add(layout, top, "nsdm", (3800, 4600, 6200, 5500))
    layout.write(str(path))
    return path


def test_an_empty_guard_ring_passes(tmp_path, capsys):
    code, fails, out = check("guard", guard(tmp_path / "guard.gds"), CASES / "guard.spice",
                             CASES / "guard.rings", capsys)
    assert code == 0 and not fails
    assert "on ring holds nothing and 0 dummies" in out


def test_a_guard_ring_with_a_device_inside_fails(tmp_path, capsys):
    code, fails, _ = check("guard", guard(tmp_path / "guard.gds", device=True),
                           CASES / "guard.spice", CASES / "guard.rings", capsys)
    assert code == 1
    assert fails == ["FAIL guard ring guard: the innermost ptap loop at (0.00, 0.00; 10.00, "
                     "10.00) um holds other devices: 1 nmos W 0.5 L 0.2"]


def test_one_loop_takes_one_declared_ring(tmp_path, capsys):
    code, fails, _ = check("guard", guard(tmp_path / "guard.gds"), CASES / "guard.spice",
                           CASES / "guard_twice.rings", capsys)
    assert code == 1
    assert fails == ["FAIL guard ring again: the innermost ptap loop at (0.00, 0.00; 10.00, "
                     "10.00) um is ring guard's already"]


# Nested rings: the inner one is judged whichever of the two is tied.
@pytest.mark.parametrize("outer_tied,inner_tied", [(True, False), (False, True)])
def test_the_outer_ring_never_stands_in_for_the_inner(tmp_path, capsys, outer_tied, inner_tied):
    path = guard(tmp_path / "nested.gds", rings=((0, 20000, outer_tied), (5000, 10000, inner_tied)))
    code, fails, out = check("guard", path, CASES / "guard.spice", CASES / "guard.rings", capsys)
    assert (code == 0) == inner_tied
    if inner_tied:
        assert "ptap loop at (5.00, 5.00; 15.00, 15.00) um on ring" in out
    else:
        assert fails == ["FAIL guard ring guard: the innermost ptap loop at (5.00, 5.00; 15.00, "
                         "15.00) um is untied: its net carries no label, not ring"]


# ---------------------------------------------------------------------------- input faults


def test_a_missing_gds_fails(gm_cell, tmp_path, capsys):
    _, schematic, declarations = gm_cell
    code, fails, _ = check("gm_cell", tmp_path / "none.gds", schematic, declarations, capsys)
    assert code == 1 and fails == [f"FAIL gm_cell: no GDS {tmp_path / 'none.gds'}"]


def test_a_garbled_gds_fails(gm_cell, tmp_path, capsys):
    gds, schematic, declarations = gm_cell
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:3000])
    code, fails, _ = check("gm_cell", garbled, schematic, declarations, capsys)
    assert code == 1 and len(fails) == 1
    assert fails[0].startswith(f"FAIL gm_cell: cannot read {garbled}")


def test_a_gds_without_its_tap_layer_fails(gm_cell, tmp_path, capsys):
    gds, schematic, declarations = gm_cell
    path = edited(gds, tmp_path / "no_tap.gds",
                  lambda layout, top: top.shapes(layout.layer(*KIT.layer("tap"))).clear())
    code, fails, _ = check("gm_cell", path, schematic, declarations, capsys)
    assert code == 1
    assert fails == [f"FAIL gm_cell: {path} has no shapes on tap 65/44 (ring input_pair)"]


@pytest.mark.parametrize("case,says", [
    ("missing.rings", "no declaration file"),
    ("garbled.rings", "garbled.rings:2: ring input_pair is a ptap or ntap ring, not 'vss'"),
    ("unknown_keyword.rings", "unknown_keyword.rings:2: a line starts with 'ring' or 'dummies', "
                              "not 'guard'"),
    ("unknown_device.rings", "unknown_device.rings:2: no device XM99 in"),
    ("no_declaration.rings", "declares no ring and no dummies"),
    ("not_a_port.rings", "ring input_pair's net d1 is not a port of gm_cell"),
])
def test_a_bad_declaration_fails(gm_cell, capsys, case, says):
    gds, schematic, _ = gm_cell
    code, fails, _ = check("gm_cell", gds, schematic, CASES / case, capsys)
    assert code == 1 and len(fails) == 1
    assert fails[0].startswith("FAIL gm_cell: ") and says in fails[0]


def test_a_count_on_finger_rows_fails(gm_cell, capsys):
    gds, schematic, _ = gm_cell
    code, fails, _ = check("gm_cell", gds, schematic, CASES / "mos_count.rings", capsys)
    assert code == 1
    assert fails == ["FAIL gm_cell dummies input_pair: 'count' is for MIM and resistor arrays, "
                     "and XM1 is a nmos"]


@pytest.mark.parametrize("case,says", [("missing.spice", "no schematic"),
                                       ("garbled.spice", ".subckt gm_cell has no .ends")])
def test_a_bad_schematic_fails(gm_cell, capsys, case, says):
    gds, _, declarations = gm_cell
    code, fails, _ = check("gm_cell", gds, CASES / case, declarations, capsys)
    assert code == 1 and len(fails) == 1 and says in fails[0]


def test_an_unknown_kit_fails(gm_cell, capsys):
    gds, schematic, declarations = gm_cell
    code = rings.main(["--kit", "nokit", "--cell", "gm_cell", "--gds", str(gds),
                       "--schematic", str(schematic), "--rings", str(declarations)])
    out = capsys.readouterr().out
    print(out)
    assert code == 1 and "FAIL gm_cell: unknown kit 'nokit'" in out


def test_a_crash_fails(gm_cell, capsys, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("broken on purpose")

    monkeypatch.setattr(rings.Layout, "_devices", broken)
    code, fails, _ = check("gm_cell", *gm_cell, capsys)
    assert code == 2
    assert fails == ["FAIL gm_cell: the check stopped on an internal error (traceback above)"]


# ------------------------------------------------------------------------------ the fault


@pytest.mark.parametrize("name, source", [("ring_deleted", "gm_cell.py"),
                                          ("ring_deleted_core", "gm_core.py")])
def test_the_ring_patches_still_apply(tmp_path, name, source):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    head = patch.read_text().splitlines()[:5]
    assert any("deliberate test bug" in line.lower() for line in head)
    target = tmp_path / "src" / "betweenkitsgmc" / "cells"
    target.mkdir(parents=True)
    shutil.copy(ROOT / "src" / "betweenkitsgmc" / "cells" / source, target)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, f"{patch.name} no longer applies: {done.stdout} {done.stderr}"
