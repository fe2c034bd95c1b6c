"""Bilinear tables, the arc bound, midpoint choice and predicted checks."""

import math

import numpy as np
import pytest

from ipora.cells.table import Table, TableError, line_checks, midpoints, predicted_checks, shared_checks, within_bound

# f = x1**2 + x1*x2 + x2 + 1 on a 3x4 grid
INDEX_1 = (0.0, 1.0, 3.0)
INDEX_2 = (0.0, 2.0, 4.0, 8.0)
VALUES = [
    [1.0, 3.0, 5.0, 9.0],
    [2.0, 6.0, 10.0, 18.0],
    [10.0, 18.0, 26.0, 42.0],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, np.array(VALUES))


# lookup

def test_grid_points_return_stored_values(table):
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert table.lookup(x1, x2) == VALUES[i][j]


def test_first_interval_both_axes(table):
    # u = 0.5, v = 0.25
    expected = 1 * 0.5 * 0.75 + 2 * 0.5 * 0.75 + 3 * 0.5 * 0.25 + 6 * 0.5 * 0.25
    assert table.lookup(0.5, 0.5) == pytest.approx(expected)


def test_last_interval_both_axes(table):
    # u = 0.75, v = 0.75
    expected = 10 * 0.25 * 0.25 + 26 * 0.75 * 0.25 + 18 * 0.25 * 0.75 + 42 * 0.75 * 0.75
    assert table.lookup(2.5, 7.0) == pytest.approx(expected)


def test_first_slew_last_load(table):
    # u = 0.25, v = 0.25
    expected = 5 * 0.75 * 0.75 + 10 * 0.25 * 0.75 + 9 * 0.75 * 0.25 + 18 * 0.25 * 0.25
    assert table.lookup(0.25, 5.0) == pytest.approx(expected)


def test_last_slew_first_load(table):
    # u = 0.5, v = 0.5
    expected = (2 + 10 + 6 + 18) / 4
    assert table.lookup(2.0, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("x1, x2", [
    (3.0 + 1e-6, 1.0), (-1e-6, 1.0), (1.0, 8.0 + 1e-6), (1.0, -1e-6),
    (math.nan, 1.0), (1.0, math.nan),
])
def test_query_off_the_table_raises(table, x1, x2):
    with pytest.raises(TableError):
        table.lookup(x1, x2)


# construction

@pytest.mark.parametrize("index_1, index_2, values", [
    ((0.0, 1.0, 1.0), INDEX_2, VALUES),
    ((0.0, 3.0, 1.0), INDEX_2, VALUES),
    (INDEX_1, (0.0, 2.0, 4.0), VALUES),
    (INDEX_1, INDEX_2, [row[:] for row in VALUES[:2]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [10.0, math.nan, 26.0, 42.0]]),
    ((1.0,), INDEX_2, [VALUES[0]]),
    ((0.0, math.nan, 3.0), INDEX_2, VALUES),
])
def test_bad_table_raises(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, np.array(values))


# arc bound

@pytest.mark.parametrize("table_ns, passes", [
    (0.2099, True), (0.2101, False), (0.1901, True), (0.1899, False),
])
def test_five_percent_on_large_value(table_ns, passes):
    assert within_bound(table_ns, 0.200) is passes
    assert within_bound(-table_ns, -0.200) is passes


@pytest.mark.parametrize("table_ns, passes", [
    (0.0119, True), (0.0121, False), (0.0081, True), (0.0079, False),
])
def test_two_ps_on_small_value(table_ns, passes):
    assert within_bound(table_ns, 0.010) is passes
    assert within_bound(-table_ns, -0.010) is passes


# midpoints

BENT_2 = (0.0, 4.0, 5.0, 6.0)


def bent_table(line):
    values = np.array([[x1 + v for v in line] for x1 in (0.0, 1.0, 2.0)])
    return Table((0.0, 1.0, 2.0), (0.0, 1.0, 2.0, 3.0), values)


def test_bend_at_low_end():
    found = midpoints(bent_table(BENT_2), 2)
    assert [(m.axis, m.k, m.other) for m in found] == [(2, 0, 0), (2, 0, 1)]
    assert found[0].score == pytest.approx(1.5)
    assert found[0].point(bent_table(BENT_2)) == (0.0, 0.5)


def test_bend_at_high_end():
    found = midpoints(bent_table(BENT_2[::-1]), 2)
    assert [(m.axis, m.k, m.other) for m in found] == [(2, 1, 0), (2, 1, 1)]
    assert found[0].score == pytest.approx(1.5)


def test_bent_intervals_lead():
    low = midpoints(bent_table(BENT_2), 6)
    high = midpoints(bent_table(BENT_2[::-1]), 6)
    assert {m.k for m in low} == {0, 1}
    assert {m.k for m in high} == {1, 2}
    assert all(m.axis == 2 and m.score > 0 for m in low + high)


@pytest.mark.parametrize("weight_1, weight_2, axis", [(1.0, 2.0, 2), (2.0, 1.0, 1)])
def test_stronger_axis_leads(weight_1, weight_2, axis):
    values = np.array([[weight_1 * a + weight_2 * b for b in BENT_2] for a in BENT_2])
    table = Table((0.0, 1.0, 2.0, 3.0), (0.0, 1.0, 2.0, 3.0), values)
    top = midpoints(table, 1)[0]
    assert (top.axis, top.k, top.score) == (axis, 0, pytest.approx(3.0))
    assert top.point(table) == {1: (0.5, 0.0), 2: (0.0, 0.5)}[axis]


def test_zero_count_gives_nothing(table):
    assert midpoints(table, 0) == []


def test_negative_count_raises(table):
    with pytest.raises(TableError):
        midpoints(table, -1)


# predicted checks

def grid_table(index_1, index_2, f):
    return Table(index_1, index_2, np.array([[f(a, b) for b in index_2] for a in index_1]))


def points(checks):
    return {c.point for c in checks}


def test_bilinear_table_selects_nothing():
    table = grid_table((0.0, 0.5, 2.0, 3.0), (0.0, 1.0, 4.0), lambda a, b: 3.0 + 2.0 * a - 0.7 * b + 1.3 * a * b)
    assert len(set(table.values.flat)) == table.values.size
    assert predicted_checks(table) == []


def test_slew_bend_selects_its_midpoints_and_cells():
    # flat up to slew 2, then quadratic; bilinear along load
    table = grid_table((0.0, 1.0, 2.0, 3.0, 4.0), (0.0, 1.0, 3.0),
                       lambda a, b: max(a - 2.0, 0.0) ** 2 + 0.5 * b + 0.1 * a * b)
    found = predicted_checks(table)
    bent = (1.5, 2.5, 3.5)
    on_loads = {(a, b) for a in bent for b in (0.0, 1.0, 3.0)}
    centres = {(a, b) for a in bent for b in (0.5, 2.0)}
    assert points(found) == on_loads | centres
    assert all(c.new_slew == c.point[0] for c in found)
    # the load axis is straight, so no check adds a load, not even at a cell centre
    assert all(c.new_load is None for c in found)
    assert [c.ratio for c in found] == sorted((c.ratio for c in found), reverse=True)


def test_centre_adds_each_axis_that_bends():
    both = predicted_checks(grid_table((0.0, 1.0, 2.0), (0.0, 1.0, 2.0), lambda a, b: 0.01 * (a * a + b * b)))
    centre = next(c for c in both if c.point == (0.5, 0.5))
    assert (centre.new_slew, centre.new_load) == (0.5, 0.5)
    one = predicted_checks(grid_table((0.0, 1.0, 2.0), (0.0, 1.0, 2.0), lambda a, b: 0.01 * (a * a + 0.1 * b * b)))
    centre = next(c for c in one if c.point == (0.5, 0.5))
    assert (centre.new_slew, centre.new_load) == (0.5, None)


@pytest.mark.parametrize("level, allowed", [(1.0, 0.05), (0.01, 0.002)])
@pytest.mark.parametrize("factor, selected", [(1.01, True), (0.99, False)])
def test_share_threshold(level, allowed, factor, selected):
    # f = level + a (x^2 - x) interpolates to level on [0, 1] and predicts a / 4 there
    a = 4.0 * factor * 0.25 * allowed
    table = grid_table((0.0, 1.0, 2.0), (0.0, 1.0), lambda x, _: level + a * (x * x - x))
    found = {c.point: c for c in predicted_checks(table, share=0.25)}
    assert ((0.5, 0.0) in found) is selected
    assert ((0.5, 0.5) in found) is selected
    if selected:
        assert found[(0.5, 0.0)].predicted_ns == pytest.approx(a / 4.0)
        assert found[(0.5, 0.0)].allowed_ns == pytest.approx(allowed)


def test_kink_selects_its_cell_centre():
    # a side state takes over as the slowest across the cell of 18.6-96.6 ps and 23.4-80.4 fF
    slews = (0.0186, 0.0966, 0.252, 0.564)
    loads = (0.0234, 0.0804, 0.194, 0.42)

    def delay(s, l):
        base = 0.02 + 0.3 * s + 1.5 * l
        return max(base, base + 0.6 * (s - 0.0576) + 0.5 * (l - 0.0519))

    table = grid_table(slews, loads, delay)
    centre = (0.5 * (slews[0] + slews[1]), 0.5 * (loads[0] + loads[1]))
    assert not within_bound(table.lookup(*centre), delay(*centre))
    check = next(c for c in predicted_checks(table) if c.point == centre)
    assert (check.new_slew, check.new_load) == centre


def two_arc_tables():
    index_1, index_2 = (0.0, 1.0, 2.0, 3.0), (0.0, 1.0, 2.0)
    slew_bend = grid_table(index_1, index_2, lambda a, b: 1.0 + max(a - 1.0, 0.0) ** 2 + b)
    load_bend = grid_table(index_1, index_2, lambda a, b: 1.0 + a + max(b - 1.0, 0.0) ** 2)
    return {("rise", "delay"): slew_bend, ("rise", "transition"): load_bend}


def test_shared_checks_merge_tables():
    tables = two_arc_tables()
    shared = shared_checks(tables)
    separate = {key: points(predicted_checks(t)) for key, t in tables.items()}
    assert len(shared) == len(points(shared)) == len(set.union(*separate.values()))
    for entry in shared:
        assert entry.tables == {key for key, found in separate.items() if entry.point in found}
        slew, load = entry.point
        assert entry.new_slew == (slew if slew % 1.0 else None)
        assert entry.new_load == (load if load % 1.0 else None)
    assert any(len(entry.tables) == 2 for entry in shared)
    assert [c.ratio for c in shared] == sorted((c.ratio for c in shared), reverse=True)


def test_shared_checks_ignore_table_order():
    tables = two_arc_tables()
    assert shared_checks(tables) == shared_checks(dict(reversed(tables.items())))


def test_shared_checks_need_one_index():
    tables = two_arc_tables()
    tables["other"] = grid_table((0.0, 1.0, 2.5, 3.0), (0.0, 1.0, 2.0), lambda a, b: a + b)
    with pytest.raises(TableError):
        shared_checks(tables)


@pytest.mark.parametrize("share", [-0.01, 1.01, math.nan])
def test_share_out_of_range_raises(table, share):
    with pytest.raises(TableError):
        predicted_checks(table, share=share)
    with pytest.raises(TableError):
        shared_checks({"delay": table}, share=share)


def test_bend_rule_selects_the_point_that_the_first_sweep_missed():
    # Q_N rise of sg13g2_sdfbbp_1 at ss_1p08V_125C in its slowest side state, in ns, from ngspice
    # runs with the 0.3 ns set-up gap of the first sweep; signoff missed at the cell centre
    from ipora.cells.table import shared_checks

    table = Table((0.0186, 0.0966, 0.174), (0.039, 0.0648),
                  [[0.58040, 0.69288], [0.53534, 0.64732], [0.56418, 0.67613]])
    assert table.lookup(0.0576, 0.0519) == pytest.approx(0.614, abs=0.0005)
    points = {check.point for check in shared_checks({"Q_N/cell_rise": table}, 0.25)}
    assert (0.0576, 0.0519) in points
    assert (0.0576, 0.039) in points and (0.0576, 0.0648) in points


def test_shared_check_keeps_each_tables_own_axes():
    from ipora.cells.table import shared_checks

    slews, loads = (0.0, 1.0, 2.0), (0.0, 1.0, 2.0)
    load_only = grid_table(slews, loads, lambda a, b: 0.01 * b * b + 0.1)
    both = grid_table(slews, loads, lambda a, b: 0.01 * (a * a + b * b) + 0.1)
    for order in (("load_only", "both"), ("both", "load_only")):
        tables = {name: {"load_only": load_only, "both": both}[name] for name in order}
        centre = next(c for c in shared_checks(tables) if c.point == (0.5, 0.5))
        assert centre.adds("load_only") == (None, 0.5)
        assert centre.adds("both") == (0.5, 0.5)


# one-dimensional checks, as on a pulse width

def test_line_checks_select_the_bent_interval():
    index = (0.0186, 0.51636, 1.263, 2.5074)
    # a kink at the second point, straight beyond it
    values = np.array([0.1, 0.86, 2.105, 4.179])
    found = line_checks(index, values, 0.25)
    assert found[0] == pytest.approx(0.5 * (index[0] + index[1]))
    straight = line_checks(index, 0.1 + 1.6 * np.array(index), 0.25)
    assert straight == []


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.nan, 2.0, 3.0]], ids=["short", "not_finite"])
def test_line_checks_of_a_garbled_line_fail(values):
    with pytest.raises(TableError):
        line_checks((0.0186, 0.51636, 1.263, 2.5074), values)


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_line_checks_share_just_outside_fails(share):
    with pytest.raises(TableError):
        line_checks((0.0186, 0.51636, 1.263), [0.1, 0.2, 0.5], share)
