"""Gm law of gm_cell."""
import pytest

from betweenkitsgmc import benchrun
from betweenkitsgmc import netlist as nl

# un Cox of nfet_01v8 from the sizing's triode run: dId/dVGS = 43.6 uA/V at W = L = 1 um,
# VGS 0.9 V, VDS 0.2 V. With the input W/L of 0.74 / 2 = 0.37, the law gives
# Gm = 2 * 218e-6 * 0.37 * 0.2 = 32.3 uA/V at Vc = 200 mV (thesis, section 4.2.4.1, eq. 4.25).
UNCOX = 218e-6     # A/V2


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # run the signoff deck on the schematic at tt, 27 C (about 7 s of ngspice)
    work = tmp_path_factory.mktemp("gm_law")
    net = nl.load("gm_cell", "sky130")
    path = net.write(work / "gm_cell.spice")
    wl = {round(i.w / i.l, 6) for n, i in net.top_cell.instances.items() if n in ("XM1", "XM2", "XM3", "XM4")}
    assert len(wl) == 1, "the four input devices share one W/L"
    figs = benchrun.run("benches/gm_cell_dc.sp", [path], "sky130", workdir=work / "run")
    return figs, wl.pop()


@pytest.mark.parametrize("vc,name", [(0.2, "gm_vc200_uav"), (0.1, "gm_vc100_uav")])
def test_gm_follows_the_law_within_15_percent(figures, vc, name):
    figs, wl = figures
    law = 2 * UNCOX * wl * vc * 1e6          # uA/V
    assert figs[name] > 0, "a swapped sign fails here"
    assert abs(figs[name] / law - 1) < 0.15, f"{name} = {figs[name]:.2f} uA/V, law {law:.2f} uA/V"


def test_gm_doubles_from_vc_100_to_200_mv(figures):
    figs, _ = figures
    assert figs["gm_vc200_uav"] / figs["gm_vc100_uav"] == pytest.approx(2.0, rel=0.1)


def test_a_factor_of_two_would_fail(figures):
    figs, wl = figures
    law = 2 * UNCOX * wl * 0.2 * 1e6
    # The thesis's Gm counts the differential output current; half of it (one output alone)
    # or twice it lies outside the 15 % band.
    assert abs(figs["gm_vc200_uav"] / 2 / law - 1) > 0.15
    assert abs(figs["gm_vc200_uav"] * 2 / law - 1) > 0.15


def test_bench_output_without_figures_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* bench that prints no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho nothing\n.endc\n.end\n")
    with pytest.raises(benchrun.BenchError, match="no figure"):
        benchrun.run(deck, [], "sky130", workdir=tmp_path / "run")


def test_garbled_figure_fails():
    with pytest.raises(benchrun.BenchError, match="line 2"):
        benchrun.parse_figures("title\ngm_vc200_uav = nan-ish\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(benchrun.BenchError, match="no such deck"):
        benchrun.run(tmp_path / "nodeck.sp", [], "sky130")


def test_parse_sections():
    log = "a = 1\nsection: core 1 noise\nb = 2\nsection: core 2 noise\nb = 3\nc = 4\n"
    got = benchrun.parse_sections(log)
    assert got["all"] == {"a": 1.0, "b": 3.0, "c": 4.0}
    assert got["core 1 noise"] == {"b": 2.0}
    assert got["core 2 noise"] == {"b": 3.0, "c": 4.0}


def test_parse_sections_refuses_a_section_twice_or_a_garbled_line():
    with pytest.raises(benchrun.BenchError, match="section 'core 1 noise' is printed twice"):
        benchrun.parse_sections("section: core 1 noise\nb = 2\nsection: core 1 noise\n")
    with pytest.raises(benchrun.BenchError, match="line 2"):
        benchrun.parse_sections("section: core 1 noise\nb = two\n")
