# Elmore delay and second moment: the worked example, sympy sums on random trees, the near and far pick
import math

import numpy as np
import pytest
import sympy

from conftest import ROOT
from ipora.nets import moments
from ipora.nets.rc import RCTree
from ipora.nets.spef import read_spef

CASES = ROOT / "tests" / "cases"


def test_worked_example_far_and_near_sink():
    tree = read_spef(CASES / "elmore_example.spef")[0]
    found = moments.sink_moments(tree)
    near, far = moments.near_and_far({pin: m.m1_fs for pin, m in found.items()})
    assert found[far].m1_fs == 190.0, f"Elmore delay of the far sink is {found[far].m1_fs} fF*ohm, not 190"
    assert found[near].m1_fs == 150.0, f"Elmore delay of the near sink is {found[near].m1_fs} fF*ohm, not 150"
    assert (near, far) == ("elmore_example_s0:D", "elmore_example_s1:D")


def test_worked_example_second_moment_by_hand():
    tree = read_spef(CASES / "elmore_example.spef")[0]
    found = moments.sink_moments(tree)
    # m2(near) = R1 (C1 m1(near) + C2 m1(far)); m2(far) = m2(near) + R2 C2 m1(far)
    near = 15 * (6 * 150 + 4 * 190)
    assert found["elmore_example_s0:D"].m2_fs2 == near
    assert found["elmore_example_s1:D"].m2_fs2 == near + 10 * 4 * 190


def random_tree(seed: int, count: int) -> RCTree:
    rng = np.random.default_rng(seed)
    parent = [-1] + [int(rng.integers(k)) for k in range(1, count)]
    r = [0.0] + [float(rng.uniform(1, 500)) for _ in range(1, count)]
    c = [float(rng.uniform(0, 50)) for _ in range(count)]
    nodes = ["drv:Q"] + [f"n:{k}" for k in range(1, count)]
    leaves = [k for k in range(1, count) if k not in parent]
    for n, k in enumerate(leaves):
        nodes[k] = f"s{n}:D"
    return RCTree("n", "drv:Q", nodes, parent, r, c, {nodes[k]: k for k in leaves})


def sympy_moments(tree: RCTree, extra: dict):
    """The same sums term by term in exact rationals: over each path resistor, its downstream capacitors."""
    count = len(tree.nodes)
    R = [sympy.Rational(x) for x in tree.r_ohm]
    C = [sympy.Rational(x) for x in tree.c_ff]
    for pin, value in extra.items():
        C[tree.sinks[pin]] += sympy.Rational(value)
    below = [{k} for k in range(count)]
    for k in range(count - 1, 0, -1):
        below[tree.parent[k]] |= below[k]
    m1 = [sum((R[e] * sum((C[j] for j in below[e]), sympy.Integer(0)) for e in tree.path(k)[1:]), sympy.Integer(0))
          for k in range(count)]
    m2 = [sum((R[e] * sum((C[j] * m1[j] for j in below[e]), sympy.Integer(0)) for e in tree.path(k)[1:]),
              sympy.Integer(0)) for k in range(count)]
    return m1, m2


@pytest.mark.parametrize("seed,count", [(11, 6), (12, 17), (13, 40)])
def test_random_trees_match_sympy(seed, count):
    tree = random_tree(seed, count)
    extra = {pin: 1.72 for pin in tree.sinks}
    m1, m2 = moments.node_moments(tree, extra)
    exact1, exact2 = sympy_moments(tree, extra)
    for k in range(1, count):
        assert m1[k] == pytest.approx(float(exact1[k]), rel=1e-9)
        assert m2[k] == pytest.approx(float(exact2[k]), rel=1e-9)


def test_committed_cases_match_sympy():
    for path in sorted(CASES.glob("branching_tree_0[0-2].spef")):
        tree = read_spef(path)[0]
        m1, m2 = moments.node_moments(tree)
        exact1, exact2 = sympy_moments(tree, {})
        for k in range(1, len(tree.nodes)):
            assert m1[k] == pytest.approx(float(exact1[k]), rel=1e-9), path.name
            assert m2[k] == pytest.approx(float(exact2[k]), rel=1e-9), path.name


def test_single_pole_slew_is_its_10_to_90_time():
    tree = RCTree("n", "drv:Q", ["drv:Q", "s0:D"], [-1, 0], [0.0, 1000.0], [0.0, 100.0], {"s0:D": 1})
    sink = moments.sink_moments(tree)["s0:D"]
    tau = 1000.0 * 100.0
    assert sink.m1_fs == tau and sink.m2_fs2 == tau ** 2
    assert sink.step_slew_fs() == pytest.approx(math.log(9) * tau, rel=1e-12)
    assert sink.step_slew_fs(0.2, 0.8) == pytest.approx(math.log(4) * tau, rel=1e-12)


def test_pin_capacitance_adds_at_the_sink():
    tree = read_spef(CASES / "elmore_example.spef")[0]
    found = moments.sink_moments(tree, {"elmore_example_s1:D": 2.0})
    assert found["elmore_example_s1:D"].m1_fs == 15 * 12 + 10 * 6
    assert found["elmore_example_s0:D"].m1_fs == 15 * 12


def test_unknown_sink_or_negative_pin_cap_fails():
    tree = read_spef(CASES / "elmore_example.spef")[0]
    with pytest.raises(moments.MomentError, match="no sink"):
        moments.sink_moments(tree, {"nowhere:D": 1.0})
    with pytest.raises(moments.MomentError, match="pin capacitance"):
        moments.sink_moments(tree, {"elmore_example_s0:D": -1.0})


@pytest.mark.parametrize("low,high", [(0.0, 0.9), (0.9, 0.1), (0.1, 1.0)])
def test_bad_slew_thresholds_fail(low, high):
    with pytest.raises(moments.MomentError):
        moments.slew_factor(low, high)


def test_negative_variance_fails():
    sink = moments.SinkMoments("s0:D", "s0:D", 100.0, 4000.0)
    with pytest.raises(moments.MomentError, match="negative"):
        sink.sigma_fs


# near and far

def test_near_and_far_in_both_orders():
    assert moments.near_and_far({"a": 1.0, "b": 2.0}) == ("a", "b")
    assert moments.near_and_far({"b": 2.0, "a": 1.0}) == ("a", "b")
    assert moments.near_and_far({"a": 3.0, "b": 1.0, "c": 2.0}) == ("b", "a")
    assert moments.near_and_far({"c": 2.0, "b": 1.0, "a": 3.0}) == ("b", "a")


def test_near_and_far_of_one_sink_and_of_ties():
    assert moments.near_and_far({"a": 1.0}) == ("a", "a")
    assert moments.near_and_far({"a": 1.0, "b": 1.0}) == ("a", "a")


@pytest.mark.parametrize("delays", [{}, {"a": float("nan")}, {"a": 1.0, "b": float("inf")}])
def test_near_and_far_refuses_empty_or_non_finite(delays):
    with pytest.raises(moments.MomentError):
        moments.near_and_far(delays)
