"""H1 with R1 and R2 over temperature."""
import pytest

from betweenkitsgmc import corners, sizing, sizing_h1
from betweenkitsgmc.extracted import ExtractedError, chain, scale_lengths, scale_r1_r2
from betweenkitsgmc.kits import get_kit

# Sign-off's corner decks leave res_xhigh_po flat over temperature (design review Q6). This run
# stands in: tune with R1 and R2 drawn longer or shorter by the factor that the kit's tc1 and
# tc2 give at the point's temperature, at the points where the reach and noise rows bind, on the
# schematic and on the netlist extracted from the layout.
POINTS = ("ss_high/125/0.9", "ff_low/125/1.1", "ff_low/-40/0.9")
ROWS = ("fc_3mhz_reach", "fc_075mhz_reach", "q_3mhz", "noise_3mhz", "supply_current", "h1_gain")
SHOW = ("vc_tuned_v", "fc_vcmax_mhz", "fc_vcmin_mhz", "q_err_pct", "vn_in_uvrms", "idd_max_ua",
        "h1_gain_err_pct", "out_cm_vcmin_v", "out_cm_vcmax_v")
KIT = get_kit("sky130")
RPOLY = KIT.device("rpoly")


def test_the_chain_finder_scales_the_strips_of_one_resistor_only():
    text = "\n".join([
        f"X1 n1p m1 vss {RPOLY}_0p69 l=10", f"X2 m1 n1n vss {RPOLY}_0p69 l=10",
        f"X3 vss vss vss {RPOLY}_0p69 l=10", f"X4 gb gc vss {RPOLY}_0p69 l=20",
        f"X5 outp m2 vss {RPOLY}_0p69 l=10", f"X6 m2 outn vss {RPOLY}_0p69 l=10"])
    assert chain(text, "n1p", "n1n", RPOLY) == {"X1", "X2"}
    assert chain(text, "outn", "outp", RPOLY) == {"X5", "X6"}
    scaled = scale_lengths(text, {"X1", "X2"}, 0.5, RPOLY)
    assert "X1 n1p m1 vss" in scaled and scaled.count("l=5") == 2 and scaled.count("l=10") == 3
    with pytest.raises(ExtractedError, match="path from n1p to outp"):
        chain(text, "n1p", "outp", RPOLY)


def _judge_at(point, netlist_includes, sizing_data, run_h1_bench, judge_rows, folder):
    factor = sizing_h1.r_factor(sizing_data["h1"]["rpoly_tc"], corners.POINTS[point][1])
    print(f"r_factor = {factor:.5f}")
    figures = run_h1_bench("tune", point, netlist_includes, folder, SHOW)
    failed = judge_rows(figures, ROWS)
    assert not failed, f"with R1 and R2 at {factor:.4f} of their 27 C value, {point} fails {failed}"


@pytest.mark.parametrize("point", POINTS)
def test_rows_hold_with_r_over_temperature(point, sizing_data, bind_h1, run_h1_bench, judge_rows,
                                           tmp_path):
    params = sizing_data["h1"]["design"]["params"]
    factor = sizing_h1.r_factor(sizing_data["h1"]["rpoly_tc"], corners.POINTS[point][1])
    # a strip's resistance follows its length; its ends (0.1 % of a 245 um strip) do not
    longer = {f"l_r{n}": round(params[f"l_r{n}"] * factor, 3) for n in (1, 2)}
    _judge_at(point, bind_h1(tmp_path, overrides=longer), sizing_data, run_h1_bench, judge_rows,
              tmp_path / "tune")


@pytest.mark.parametrize("point", POINTS)
def test_rows_hold_with_r_over_temperature_after_extraction(point, sizing_data, extracted_h1,
                                                            run_h1_bench, judge_rows, tmp_path):
    factor = sizing_h1.r_factor(sizing_data["h1"]["rpoly_tc"], corners.POINTS[point][1])
    text, strips = scale_r1_r2(extracted_h1.read_text(), factor, KIT)
    print(f"{strips} strips of R1 and R2 scaled")
    net = tmp_path / "resonator_h1.spice"
    net.write_text(text)
    inc = tmp_path / "sky130.param.sp"
    inc.write_text("* sizing parameters\n" + "\n".join(sizing.param_lines(sizing_data)) + "\n")
    _judge_at(point, (net, inc), sizing_data, run_h1_bench, judge_rows, tmp_path / "tune")
