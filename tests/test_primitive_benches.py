"""Sign-off benches of the layout primitives."""
import re
from pathlib import Path

import pytest

from betweenkitsgmc import benchrun, corners
from betweenkitsgmc import netlist as nl
from betweenkitsgmc.kits import get_kit
from betweenkitsgmc.primitives import library

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
CASES = ROOT / "tests" / "cases" / "primitives"
COMBINED = Path(KIT.pdk_path("sky130A/libs.tech/combined"))

# reference sizes, as the build binds them
REFERENCE = {cell: library.module(cell).topology(**library.parameters(cell, {}))
             for cell in ("ccpair", "mirror", "caparray", "resarray")}
CELL = {"pairmatch": "ccpair", "mirrorratio": "mirror", "capratio": "caparray",
        "resratio": "resarray"}
IUNIT = 10e-6          # the unit current of mirrorratio.sp


def report(name, value):
    print(f"{name} = {value:.6g}")


def run(bench, netlist, folder, params=None):
    """The bench's figures at tt on one netlist, after a .param include of the case's values."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = []
    if params:
        extra = folder / "case.param.sp"
        extra.write_text("* parameters of this case\n"
                         + "".join(f".param {name}={value:.10g}\n" for name, value in params.items()))
        includes.append(extra)
    includes.append(netlist)
    print(f"\nrunning benches/{bench}.sp on {Path(netlist).name} at tt")
    figures = benchrun.run_bench(ROOT / "benches" / f"{bench}.sp", corners.header(KIT, corners.TT),
                                 includes, folder / bench)
    for name in sorted(figures):
        report(name, figures[name])
    return figures


def model_number(path, pattern):
    text = (COMBINED / path).read_text()
    found = re.search(pattern, text)
    assert found, f"{path}: no match for {pattern}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Each primitive bound to SKY130 at its reference size."""
    folder = tmp_path_factory.mktemp("schematic")
    return {cell: nl.load(cell, KIT, sizes).write(folder / f"{cell}.spice")
            for cell, sizes in REFERENCE.items()}


@pytest.fixture(scope="module")
def healthy(schematic, tmp_path_factory):
    """A function: the bench's figures on the bound schematic, run once."""
    folder = tmp_path_factory.mktemp("healthy")
    done = {}

    def figures(bench):
        if bench not in done:
            done[bench] = run(bench, schematic[CELL[bench]], folder)
        return done[bench]
    return figures


# ------------------------------------------------------------------------------ pairmatch


def test_pairmatch_schematic_matches(healthy):
    out = healthy("pairmatch")
    assert out["ca_ff"] > 0.5
    assert out["cb_ff"] == pytest.approx(out["ca_ff"], rel=1e-6)
    assert 0 <= out["dcap_pct"] < 1e-6


@pytest.mark.parametrize("side", ["a", "b"])
def test_pairmatch_against_a_known_capacitance_on_either_drain(tmp_path, healthy, side):
    # 1 fF more on one drain: dcap = 100 dC / (C + dC/2), whichever drain carries it
    c = healthy("pairmatch")["ca_ff"]
    added = 1.0
    expected = 100 * added / (c + added / 2)
    report("dcap_hand_pct", expected)
    params = {"fx_cda": added * 1e-15 if side == "a" else 0, "fx_cdb": added * 1e-15 if side == "b" else 0}
    out = run("pairmatch", CASES / "ccpair_extra_c.spice", tmp_path, params)
    assert out[f"c{side}_ff"] == pytest.approx(c + added, rel=1e-5)
    assert out["dcap_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("side, target", [("a", 1.05), ("b", 0.95)])
def test_pairmatch_just_past_and_inside_the_limit(tmp_path, healthy, side, target):
    c = healthy("pairmatch")["ca_ff"]
    added = target * c / (100 - target / 2)
    params = {"fx_cda": added * 1e-15 if side == "a" else 0, "fx_cdb": added * 1e-15 if side == "b" else 0}
    out = run("pairmatch", CASES / "ccpair_extra_c.spice", tmp_path, params)
    assert out["dcap_pct"] == pytest.approx(target, rel=1e-4)


def test_pairmatch_prints_no_mismatch_without_drain_capacitance(tmp_path):
    try:
        out = run("pairmatch", CASES / "ccpair_open_drain.spice", tmp_path)
    except benchrun.BenchError as e:
        print(f"refused: {e}")
        return
    assert "dcap_pct" not in out


# ---------------------------------------------------------------------------- mirrorratio


def test_mirrorratio_schematic_is_exact(healthy):
    # Every output sits at the reference's drain voltage and is made of the reference's own
    # finger, so only the fingers' edges can differ: within 1e-3 %.
    out = healthy("mirrorratio")
    for name in ("err1_pct", "err2_pct", "err4_pct"):
        assert abs(out[name]) < 1e-3, name
    assert 0 <= out["err_pct"] < 1e-3


def test_mirrorratio_three_units_for_two(tmp_path):
    # 3 units where the deck counts 2 reads +50 %; a swapped ratio would read -33 %
    out = run("mirrorratio", CASES / "mirror_out2_3units.spice", tmp_path)
    assert out["err2_pct"] == pytest.approx(50, abs=0.1)
    assert abs(out["err1_pct"]) < 1e-3 and abs(out["err4_pct"]) < 1e-3
    assert out["err_pct"] == pytest.approx(out["err2_pct"], rel=1e-6)


# a known current drawn from outputs, in percent of each output's own k Iref:
# (case, {k: percent}, worst error)
LEAKS = [
    ("err1 past the limit and worst", {1: 1.05, 4: 0.5}, 1.05),
    ("err4 past the limit and worst", {1: 0.5, 4: 1.05}, 1.05),
    ("err2 inside the limit and negative", {2: -0.95}, 0.95),
]


@pytest.mark.parametrize("case, percent, worst", LEAKS, ids=[c[0] for c in LEAKS])
def test_mirrorratio_against_known_output_currents(tmp_path, case, percent, worst):
    params = {f"fx_i{k}": percent.get(k, 0) / 100 * k * IUNIT for k in (1, 2, 4)}
    out = run("mirrorratio", CASES / "mirror_leak.spice", tmp_path, params)
    for k in (1, 2, 4):
        assert out[f"err{k}_pct"] == pytest.approx(percent.get(k, 0), abs=1e-3), k
    assert out["err_pct"] == pytest.approx(worst, abs=1e-3)


def test_mirrorratio_prints_no_ratio_without_its_reference_diode(tmp_path):
    # the reference current has no path, so ref leaves the supply
    try:
        out = run("mirrorratio", CASES / "mirror_no_diode.spice", tmp_path)
    except benchrun.BenchError as e:
        print(f"refused: {e}")
        return
    assert "err_pct" not in out


# ------------------------------------------------------------------------------- capratio


def mim_unit_ff(side):
    """One cap_mim_m3_1 at tt by the combined library's model, ca (w + dw) (l + dw), in which
    the growth dw of each side length stands in for a perimeter term."""
    model = (COMBINED / "continuous" / "models_capacitors.spice").read_text()
    assert "wc = {w+sw_cap_mim_dw*1e6}" in model and "carea = {sw_cap_mim_ca*wc*lc" in model
    ca = model_number("continuous/parameters_cap_nom.spice", r"sw_cap_mim_ca = \{([-0-9.eE]+)\+")
    dw = model_number("continuous/parameters_cap_nom.spice", r"sw_cap_mim_dw = \{([-0-9.eE]+)\+") * 1e6
    report("mim_ca_ff_per_um2", ca * 1e15)
    report("mim_dw_um", dw)
    return ca * (side + dw) ** 2 * 1e15


def test_capratio_unit_against_the_model(healthy):
    # 2 fF/um2 on 8.15 um x 8.15 um: 132.845 fF, of which the edge growth is 4.85 fF
    hand = mim_unit_ff(8)
    report("c1_hand_ff", hand)
    out = healthy("capratio")
    assert out["c1_ff"] == pytest.approx(hand, rel=1e-3)
    for k in (2, 4, 8):
        assert out[f"c{k}_ff"] == pytest.approx(k * hand, rel=1e-3)
        assert abs(out[f"err{k}_pct"]) < 1e-6
    assert 0 <= out["err_pct"] < 1e-6


def test_capratio_one_unit_moved_from_8_to_4(tmp_path):
    out = run("capratio", CASES / "caparray_moved_unit.spice", tmp_path)
    assert out["err2_pct"] == pytest.approx(0, abs=1e-4)
    assert out["err4_pct"] == pytest.approx(25, abs=1e-3)
    assert out["err8_pct"] == pytest.approx(-12.5, abs=1e-3)
    assert out["err_pct"] == pytest.approx(25, abs=1e-3)


# plain capacitance added across groups, in percent of each group's own k C1: (case, {k: percent})
ADDED_C = [
    ("err4 past the limit", {4: 1.05}),
    ("err8 inside the limit", {8: 0.95}),
    ("err2 worst over err8", {2: 1.05, 8: 0.5}),
    ("err8 worst over err2", {2: 0.5, 8: 1.05}),
    ("unit larger, every error negative", {1: 1.05}),
]


@pytest.mark.parametrize("case, percent", ADDED_C, ids=[c[0] for c in ADDED_C])
def test_capratio_against_known_added_capacitance(tmp_path, healthy, case, percent):
    base = healthy("capratio")
    added = {k: percent.get(k, 0) / 100 * k * base["c1_ff"] for k in (1, 2, 4, 8)}
    unit = base["c1_ff"] + added[1]
    expected = {k: 100 * ((base[f"c{k}_ff"] + added[k]) / (k * unit) - 1) for k in (2, 4, 8)}
    worst = max(abs(e) for e in expected.values())
    out = run("capratio", CASES / "caparray_extra_c.spice", tmp_path,
              {f"fx_c{k}": added[k] * 1e-15 for k in added})
    for k in (2, 4, 8):
        assert out[f"err{k}_pct"] == pytest.approx(expected[k], abs=2e-3), k
    assert out["err_pct"] == pytest.approx(worst, abs=2e-3)


def test_capratio_prints_no_ratio_without_a_unit(tmp_path):
    try:
        out = run("capratio", CASES / "caparray_open_unit.spice", tmp_path)
    except benchrun.BenchError as e:
        print(f"refused: {e}")
        return
    assert "err_pct" not in out


# ------------------------------------------------------------------------------- resratio


def xhigh_po_ohm(w, l):
    """One res_xhigh_po strip at tt by the combined library's model, at no bias: the body
    rs leff / weff and a head at each end."""
    model = (COMBINED / "continuous" / "models_resistors.spice").read_text()
    for term in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                 "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                 "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}"):
        assert term in model, f"the model no longer reads {term}"
    rs = model_number("continuous/parameters_res_nom.spice",
                      r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.eE]+)\+")
    head_scale = model_number("continuous/parameters_res_nom.spice", r"sw_poly_head_res = \{([-0-9.eE]+)\+")
    polycd = model_number("continuous/parameters_fet_tt.spice", r"sw_polycd = \{([-0-9.eE]+)\+")
    leff, weff = l - 0.0592, w - 0.056 + 2 * polycd
    body = rs * leff / weff
    head = 188.2 / (weff + 1.41) * head_scale
    report("xhigh_po_rs_ohm_per_sq", rs)
    report("xhigh_po_body_ohm", body)
    report("xhigh_po_head_ohm", head)
    return body + 2 * head


def test_resratio_unit_against_the_sheet_resistance(healthy):
    # 2000 ohm/sq over 6.941 um / 0.634 um and two 92.1 ohm heads: 22.079 kohm. The bench's
    # 0.45 V across the strip and its 0.675 V to the substrate take the body down by about
    # 0.07 %. ngspice applies none of the body's tc1 and tc2 (see kits/sky130.py), so 27 C
    # reads as the model's 25 C. Bound: 0.2 %.
    hand = xhigh_po_ohm(0.69, 7) / 1e3
    report("r1_hand_kohm", hand)
    out = healthy("resratio")
    assert out["r1_kohm"] == pytest.approx(hand, rel=2e-3)
    for k in (2, 4):
        assert out[f"r{k}_kohm"] == pytest.approx(k * out["r1_kohm"], rel=1e-5)
        assert abs(out[f"err{k}_pct"]) < 1e-3
    assert 0 <= out["err_pct"] < 1e-3


def test_resratio_three_strips_for_two(tmp_path):
    out = run("resratio", CASES / "resarray_r2_3strips.spice", tmp_path)
    assert out["err2_pct"] == pytest.approx(50, abs=0.1)
    assert abs(out["err4_pct"]) < 1e-3
    assert out["err_pct"] == pytest.approx(out["err2_pct"], rel=1e-6)


# plain conductance across resistors, set for an error of each own resistor against the
# healthy unit in percent: (case, {k: percent})
ADDED_G = [
    ("err2 past the limit", {2: -1.05}),
    ("err4 inside the limit", {4: -0.95}),
    ("err2 worst over err4", {2: -1.05, 4: -0.5}),
    ("err4 worst over err2", {2: -0.5, 4: -1.05}),
    ("unit lower, every error positive", {1: 1.05}),
]


@pytest.mark.parametrize("case, percent", ADDED_G, ids=[c[0] for c in ADDED_G])
def test_resratio_against_known_parallel_conductance(tmp_path, healthy, case, percent):
    base = healthy("resratio")
    ohm = {k: base[f"r{k}_kohm"] * 1e3 for k in (1, 2, 4)}
    # R' = R / (1 + g R): the unit's g lowers it by percent, the others' by -percent
    factor = {1: 1 / (1 + percent.get(1, 0) / 100)}
    factor.update({k: 1 + percent.get(k, 0) / 100 for k in (2, 4)})
    conductance = {k: (1 / factor[k] - 1) / ohm[k] for k in (1, 2, 4)}
    unit = ohm[1] * factor[1]
    expected = {k: 100 * (ohm[k] * factor[k] / (k * unit) - 1) for k in (2, 4)}
    worst = max(abs(e) for e in expected.values())
    out = run("resratio", CASES / "resarray_extra_g.spice", tmp_path,
              {f"fx_g{k}": conductance[k] for k in (1, 2, 4)})
    for k in (2, 4):
        assert out[f"err{k}_pct"] == pytest.approx(expected[k], abs=2e-3), k
    assert out["err_pct"] == pytest.approx(worst, abs=2e-3)


def test_resratio_fails_with_an_open_unit(tmp_path):
    try:
        out = run("resratio", CASES / "resarray_open_unit.spice", tmp_path)
    except benchrun.BenchError as e:
        print(f"refused: {e}")
        return
    # an open unit reads as a huge resistance: the unit ratio is then far off, never near 0
    assert out["err_pct"] >= 99


# ------------------------------------------------------------------ garbled and missing


@pytest.mark.parametrize("bench", list(CELL))
@pytest.mark.parametrize("case", ["empty", "garbled"])
def test_benches_refuse_a_garbled_or_missing_cell(tmp_path, bench, case):
    netlist = CASES / ("empty.spice" if case == "empty" else f"{CELL[bench]}_garbled.spice")
    with pytest.raises(benchrun.BenchError) as refused:
        run(bench, netlist, tmp_path)
    print(f"refused: {refused.value}")


def test_benches_refuse_a_netlist_that_is_not_there(tmp_path):
    with pytest.raises(benchrun.BenchError, match="not found"):
        run("capratio", tmp_path / "caparray.spice", tmp_path)
