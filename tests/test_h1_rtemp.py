"""H1 with R1 and R2 over temperature."""
import pytest

from betweenkitsgmc import corners, sizing_h1

# Sign-off's corner decks leave res_xhigh_po flat over temperature (design review Q6). This run
# stands in: tune with R1 and R2 drawn longer or shorter by the factor that the kit's tc1 and
# tc2 give at the point's temperature, at the points where the reach and noise rows bind.
POINTS = ("ss_high/125/0.9", "ff_low/125/1.1", "ff_low/-40/0.9")
ROWS = ("fc_3mhz_reach", "fc_075mhz_reach", "q_3mhz", "noise_3mhz", "supply_current", "h1_gain")
SHOW = ("vc_tuned_v", "fc_vcmax_mhz", "fc_vcmin_mhz", "q_err_pct", "vn_in_uvrms", "idd_max_ua",
        "h1_gain_err_pct", "out_cm_vcmin_v", "out_cm_vcmax_v")


@pytest.mark.parametrize("point", POINTS)
def test_rows_hold_with_r_over_temperature(point, sizing_data, bind_h1, run_h1_bench, judge_rows,
                                           tmp_path):
    params = sizing_data["h1"]["design"]["params"]
    factor = sizing_h1.r_factor(sizing_data["h1"]["rpoly_tc"], corners.POINTS[point][1])
    print(f"r_factor = {factor:.5f}")
    # a strip's resistance follows its length; its ends (0.1 % of a 245 um strip) do not
    longer = {f"l_r{n}": round(params[f"l_r{n}"] * factor, 3) for n in (1, 2)}
    figures = run_h1_bench("tune", point, bind_h1(tmp_path, overrides=longer), tmp_path / "tune", SHOW)
    failed = judge_rows(figures, ROWS)
    assert not failed, f"with R1 and R2 at {factor:.4f} of their 27 C value, {point} fails {failed}"
