# The wire-temperature figures of the driver bench
import pytest

from ipora.benches import scoring, wire_check

WIRE_ROWS = [{"net": "a", "ratio": 0.2, "error_pct": 1.0, "error_ps": 0.5, "reference_ps": 80.0},
             {"net": "b", "ratio": 0.7, "error_pct": -2.5, "error_ps": -1.4, "reference_ps": 56.0},
             {"net": "b", "ratio": 0.4, "error_pct": 3.0, "error_ps": 0.6, "reference_ps": 20.0}]
WIRE_SHIFTS = [{"shift_ps": 3.0}, {"shift_ps": -4.5}, {"shift_ps": 4.0}]


@pytest.mark.parametrize("order", [1, -1])
def test_wire_t_figures_take_the_worst_in_both_orders(order):
    found = wire_check.wire_t_figures({"rows": WIRE_ROWS[::order], "shifts": WIRE_SHIFTS[::order],
                                         "held": {"gcd_net72": ["held"]}})
    # the 3 percent row has a 20 ps reference, below the 40 ps from which percent is judged
    assert found == {"solver_wire_t_delay_ratio": 0.7, "solver_wire_t_delay_error_pct": 2.5,
                     "solver_wire_t_delay_error_ps": 1.4, "wire_t_delay_shift_ps": -4.5,
                     "wire_t_nets": 2, "wire_t_nets_held": 1}


def test_wire_t_figures_of_nothing_fail():
    with pytest.raises(scoring.DriverBenchError, match="nothing to judge"):
        wire_check.wire_t_figures({"rows": [], "shifts": [], "held": {"gcd_net72": ["held"]}})
    with pytest.raises(scoring.DriverBenchError, match="reaches 40 ps"):
        wire_check.wire_t_figures({"rows": WIRE_ROWS[2:], "shifts": WIRE_SHIFTS, "held": {}})
