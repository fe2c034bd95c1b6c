# Constraint tables against direct searches between grid points: points, lookup, errors and figures
from fractions import Fraction

import numpy as np
import pytest

from ipora.benches.constraint_check import bench_points, compare, error_row, figures, lookup
from ipora.cells.constraints import ConstraintError
from ipora.cells.table import TableError

# the kit's CONSTRAINT_4x4 slews, in ns
SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
KEY = ("D", "CLK", "setup_rising", "rise_constraint")


def test_points_lie_in_the_off_diagonal_end_cells():
    points = bench_points(SLEWS, SLEWS)
    assert points[0] == pytest.approx((0.26748, 1.8852))
    assert points[1] == pytest.approx((1.8852, 0.26748))
    assert points[2] == pytest.approx((0.0186 + 0.49776 / 3, 1.263 + 2 * 1.2444 / 3))
    assert points[3] == pytest.approx((1.263 + 2 * 1.2444 / 3, 0.0186 + 0.49776 / 3))


def test_third_points_are_never_a_refinement_midpoint():
    # refinement halves intervals, so it checks only dyadic fractions of a grid interval
    for share in (Fraction(1, 3), Fraction(2, 3)):
        assert all((share * 2 ** n).denominator != 1 for n in range(20))


def test_pulse_width_points():
    points = bench_points(SLEWS, None)
    assert [p[0] for p in points] == pytest.approx([0.26748, 1.8852, 0.0186 + 0.49776 / 3, 1.263 + 2 * 1.2444 / 3])


# a table whose four corners all differ, and its bilinear lookup written out
VALUES = np.array([[10.0, 20.0, 40.0, 80.0],
                   [15.0, 27.0, 51.0, 99.0],
                   [30.0, 44.0, 70.0, 121.0],
                   [60.0, 75.0, 103.0, 160.0]])


def by_hand(x1: float, x2: float) -> float:
    i = min(np.searchsorted(SLEWS, x1, side="right") - 1, 2)
    j = min(np.searchsorted(SLEWS, x2, side="right") - 1, 2)
    u = (x1 - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (x2 - SLEWS[j]) / (SLEWS[j + 1] - SLEWS[j])
    return ((1 - u) * (1 - v) * VALUES[i, j] + u * (1 - v) * VALUES[i + 1, j] + (1 - u) * v * VALUES[i, j + 1]
            + u * v * VALUES[i + 1, j + 1])


@pytest.mark.parametrize("point", [(0.3, 0.9), (2.0, 0.2), (0.1, 2.3), (2.4, 2.45)],
                         ids=["inner", "last_1", "last_2", "last_both"])
def test_lookup_off_the_grid(point):
    assert lookup(SLEWS, SLEWS, VALUES, point) == pytest.approx(by_hand(*point), rel=1e-12)


def test_lookup_reads_index_1_as_the_rows():
    # a transposed read would give 44 here instead of 51
    assert lookup(SLEWS, SLEWS, VALUES, (SLEWS[1], SLEWS[2])) == pytest.approx(51.0)


def test_lookup_in_the_last_interval_of_a_line():
    assert lookup(SLEWS, None, VALUES[0], (2.0,)) == pytest.approx(40 + 40 * (2.0 - 1.263) / (2.5074 - 1.263))


@pytest.mark.parametrize("point, index_2", [((3.0, 0.5), SLEWS), ((0.5, 0.01), SLEWS), ((2.6,), None)])
def test_lookup_outside_the_index_fails(point, index_2):
    values = VALUES if index_2 else VALUES[0]
    with pytest.raises((TableError, ConstraintError)):
        lookup(SLEWS, index_2, values, point)


def test_error_row_by_hand():
    # the first point: the table's 54.2 ps against a direct 64.9 ps
    row = error_row(KEY, (0.2675, 1.8852), 0.0542, 0.0649)
    assert row["error_ps"] == pytest.approx(-10.7)
    assert row["allowed_ps"] == pytest.approx(3.245)
    assert row["ratio"] == pytest.approx(10.7 / 3.245)
    assert row["error_pct"] == pytest.approx(100 * 10.7 / 64.9)


@pytest.mark.parametrize("table_ns, ratio", [(0.0021, 1.05), (0.0019, 0.95)], ids=["just_past", "just_inside"])
def test_the_2_ps_floor_near_zero(table_ns, ratio):
    assert error_row(KEY, (0.3, 0.3), table_ns, 0.0)["ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_last", "worst_first"])
def test_figures_take_the_worst_in_either_order(reverse):
    rows = [error_row(KEY, (0.3, 0.3), 0.0542, 0.0649), error_row(KEY, (2.0, 0.2), 0.4733, 0.4613)]
    found = figures(rows[::-1] if reverse else rows, 12)
    assert found["constraint_error_ratio"] == pytest.approx(10.7 / 3.245)
    assert found["constraint_error_ps"] == pytest.approx(12.0)
    assert found["constraint_error_pct"] == pytest.approx(100 * 10.7 / 64.9)
    assert (found["constraint_points"], found["runs"]) == (2, 12)


def test_no_row_has_no_figure():
    with pytest.raises(ConstraintError, match="no constraint table was judged"):
        figures([], 0)


def library(tmp_path, body: str):
    path = tmp_path / "lib.lib"
    path.write_text('library (x) {\n  time_unit : "1ns";\n' + body + "}\n")
    return path


def test_a_library_without_the_cells_constraints_fails(tmp_path):
    from types import SimpleNamespace
    bench = SimpleNamespace(cell=SimpleNamespace(name="sg13g2_dfrbpq_1"), corner=SimpleNamespace(name="tt_1p20V_25C"))
    path = library(tmp_path, "  cell (sg13g2_dfrbpq_1) {\n  }\n")
    with pytest.raises(ConstraintError, match="holds no constraint table of sg13g2_dfrbpq_1"):
        compare(bench, path, (SLEWS, SLEWS), None)


def test_a_garbled_library_fails(tmp_path):
    from types import SimpleNamespace
    from ipora.cells.liberty import LibertyError
    bench = SimpleNamespace(cell=SimpleNamespace(name="sg13g2_dfrbpq_1"), corner=SimpleNamespace(name="tt_1p20V_25C"))
    path = tmp_path / "lib.lib"
    path.write_text("library (x) {\n  cell (sg13g2_dfrbpq_1 {\n")
    with pytest.raises(LibertyError):
        compare(bench, path, (SLEWS, SLEWS), None)


def test_the_committed_bench_gates_at_tt():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "ipora.toml").read_text())
    bench = [b for b in config["bench"] if b["name"] == "constraints_dfrbpq_1"]
    assert len(bench) == 1 and bench[0]["command"].endswith("bench constraints --cell sg13g2_dfrbpq_1")
    rows = {row["name"]: row for row in config["spec"] if row["figure"].startswith("constraints_dfrbpq_1.")}
    gating = {name: row["max"] for name, row in rows.items() if not row.get("stretch")}
    assert gating == {"constraints_dfrbpq_1_error": 1}
    assert all(row["corners"] == ["tt_1p20V_25C"] for row in rows.values())
