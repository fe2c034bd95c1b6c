# The driver bench's worst point and its allowed error
import pytest

from ipora.benches import scoring


@pytest.mark.parametrize("entries", [
    [("near", 0.4), ("far", 1.3), ("pin", 0.9)],
    [("pin", 0.9), ("far", 1.3), ("near", 0.4)],
])
def test_worst_point_in_both_orders(entries):
    assert scoring.worst(entries) == ("far", 1.3)


def test_worst_point_tie_goes_to_the_first():
    assert scoring.worst([("a", 2.0), ("b", 2.0)]) == ("a", 2.0)
    assert scoring.worst([("b", 2.0), ("a", 2.0)]) == ("b", 2.0)


@pytest.mark.parametrize("entries, message", [([], "no point"), ([("a", 1.0), ("b", float("nan"))], "b has no finite")])
def test_worst_point_of_nothing_or_nan_fails(entries, message):
    with pytest.raises(scoring.DriverBenchError, match=message):
        scoring.worst(entries)


def test_allowed_error_is_5_percent_or_2_ps():
    slow = scoring.compare(300e-12, 309e-12)
    assert slow["allowed_ps"] == pytest.approx(15.0)
    assert slow["ratio"] == pytest.approx(0.6)
    assert slow["error_pct"] == pytest.approx(3.0)
    fast = scoring.compare(20e-12, 19e-12)
    assert fast["allowed_ps"] == pytest.approx(2.0)
    assert fast["error_ps"] == pytest.approx(-1.0)
    assert fast["ratio"] == pytest.approx(0.5)
