"""Bilinear tables, the arc bound and midpoint choice."""

import math

import numpy as np
import pytest

from ipora.table import Table, TableError, midpoints, within_bound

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
