"""The tests' judge of the sign-off rows."""
import pytest


@pytest.mark.parametrize("value, fails", [(20.0, False), (20.01, True), (-20.0, False),
                                          (-20.01, True), (None, True)])
def test_gain_row_at_its_limits(judge_rows, value, fails):
    figures = {} if value is None else {"h1_gain_err_pct": value}
    assert judge_rows(figures, ["h1_gain"]) == (["h1_gain"] if fails else [])


@pytest.mark.parametrize("fc, fails", [(3.0, False), (2.999, True), (0.0, True)])
def test_reach_row_at_its_lower_limit(judge_rows, fc, fails):
    assert judge_rows({"fc_vcmax_mhz": fc}, ["fc_3mhz_reach"]) == (["fc_3mhz_reach"] if fails else [])


def test_each_failed_row_is_named_in_order(judge_rows):
    figures = {"fc_vcmax_mhz": 2.0, "fc_vcmin_mhz": 0.7, "idd_max_ua": 501}
    assert judge_rows(figures, ["supply_current", "fc_075mhz_reach", "fc_3mhz_reach"]) == \
        ["supply_current", "fc_3mhz_reach"]
    assert judge_rows(figures, ["fc_3mhz_reach", "supply_current"]) == \
        ["fc_3mhz_reach", "supply_current"]


def test_unknown_row_fails(judge_rows):
    with pytest.raises(KeyError):
        judge_rows({}, ["no_such_row"])
