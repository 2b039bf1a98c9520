"""Poly resistance over temperature."""
import os

import pytest

from betweenkitsgmc import benchrun, sizing_h1
from betweenkitsgmc.kits import get_kit

KIT = get_kit("sky130")
TEMPS = (27, -40, 125)


def strip_run(tmp_path, lib_lines, name):
    """A 0.69 x 40 um res_xhigh_po strip with 0.1 V across it at each of TEMPS: R (ohm) by temp."""
    work = tmp_path / name
    work.mkdir()
    benchrun.write_spiceinit(KIT, work)
    ctrl = []
    for i, temp in enumerate(TEMPS):
        ctrl += [f"option temp={temp}", "op", "let r = 0.1/i(vb)", f"echo \"r{i} = $&r\""]
    deck = ["* strip of res_xhigh_po over temperature"] + lib_lines + [
        "xr ra rb 0 sky130_fd_pr__res_xhigh_po w=0.69 l=40", "va ra 0 0.1", "vb rb 0 0",
        ".control"] + ctrl + [".endc", ".end"]
    (work / "strip.sp").write_text("\n".join(deck) + "\n")
    print(f"running the strip under {lib_lines[-1]}")
    rc, log = benchrun.ngspice(work, "strip.sp")
    (work / "strip.log").write_text(log)
    figs = benchrun.parse_figures(log)
    assert rc == 0 and all(f"r{i}" in figs for i in range(len(TEMPS))), log[-2000:]
    return {temp: abs(figs[f"r{i}"]) for i, temp in enumerate(TEMPS)}


def test_sizing_r_over_temperature_against_the_kit_ngspice_library(tmp_path):
    # The sizing's R(T) / R(27 C) from tc1 and tc2, against a strip run under the kit's
    # libs.tech/ngspice library, which applies them
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/sky130.lib.spice")
    r = strip_run(tmp_path, [f".lib {lib} tt"], "ngspice_lib")
    tc = sizing_h1.rpoly_tc(KIT)
    for temp in (-40, 125):
        sim, sized = r[temp] / r[27], sizing_h1.r_factor(tc, temp)
        print(f"r_{temp}c_over_27c_sim = {sim:.5f}")
        print(f"r_{temp}c_over_27c_sizing = {sized:.5f}")
        # the strip's ends (about 0.7 % of it) carry no tc; a tc1 off by half moves R by 7 %
        assert sim == pytest.approx(sized, abs=0.003)


def test_combined_library_leaves_the_poly_flat(tmp_path):
    # What the sign-off runs simulate (design review Q6): the combined library's strip does not
    # move with temperature in ngspice 45
    lines = [line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
             for line in KIT.corner_models["tt"]]
    r = strip_run(tmp_path, lines, "combined_lib")
    for temp in (-40, 125):
        print(f"r_{temp}c_over_27c_combined = {r[temp] / r[27]:.5f}")
        assert r[temp] / r[27] == pytest.approx(1.0, abs=0.002)
