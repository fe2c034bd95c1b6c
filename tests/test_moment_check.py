# The moment engine's figures in the driver bench
import pytest

from ipora.benches import moment_check, scoring


@pytest.mark.parametrize("reverse", [False, True])
def test_moment_figures_worst_and_median_in_either_order(reverse):
    rows = []
    for k, (reference, moment) in enumerate(((100.0, 110.0), (200.0, 190.0), (300.0, 390.0))):
        rows.append({"quantity": "delay"} | scoring.compare(reference * 1e-12, moment * 1e-12, "moment"))
    for reference, moment in ((50.0, 51.0), (80.0, 76.0)):
        rows.append({"quantity": "slew_20_80"} | scoring.compare(reference * 1e-12, moment * 1e-12, "moment"))
    found = moment_check.moment_figures(rows[::-1] if reverse else rows)
    assert found == pytest.approx({"moment_delay_error_pct_worst": 30.0, "moment_delay_error_pct_median": 10.0,
                                   "moment_slew_error_pct_worst": 5.0, "moment_slew_error_pct_median": 3.5})
