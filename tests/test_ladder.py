# The RC ladder of a net's driving-point admittance, its ramp response and the order rule
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from conftest import ROOT
from ipora.nets import ceff
from ipora.nets.rc import RCTree
from ipora.nets.spef import read_spef
from test_ceff import DRIVER_OHM, linear_lookups, lumped

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def uniform(r_ohm: float, c_ff: float, sections: int, name: str = "line") -> RCTree:
    """A uniform line of C/2-R-C/2 sections with its sink at the far end."""
    nodes = ["drv:Q"] + [f"{name}:{k}" for k in range(1, sections)] + ["s0:D"]
    caps = [c_ff / sections] * (sections + 1)
    caps[0] = caps[-1] = c_ff / sections / 2
    return RCTree(name, "drv:Q", nodes, [-1] + list(range(sections)), [0.0] + [r_ohm / sections] * sections, caps,
                  {"s0:D": sections})


def chain(name: str, r_ohm: list[float], c_ff: list[float]) -> RCTree:
    """Resistors in series from the driver, each followed by its node's capacitance."""
    nodes = ["drv:Q"] + [f"{name}:{k}" for k in range(1, len(r_ohm))] + ["s0:D"]
    return RCTree(name, "drv:Q", nodes, list(range(-1, len(r_ohm))), [0.0, *r_ohm], c_ff, {"s0:D": len(r_ohm)})


def driver(slope_ohm: float):
    """Linear delay and transition lookups whose delay slope is slope_ohm."""
    _, transition = linear_lookups()

    def delay(load_ff):
        return 10e-12 + slope_ohm * load_ff * 1e-15

    delay.least_ff, delay.most_ff = transition.least_ff, transition.most_ff
    return delay, transition


def ladder_as_tree(ladder: ceff.Ladder) -> RCTree:
    return chain("again", list(ladder.r_ohm), list(ladder.c_ff))


# the ladder

def test_pi_of_a_uniform_line_by_hand():
    # C1 = C / 6, R = 12 R / 25, C2 = 5 C / 6 of the line's own R and C
    pi = ceff.pi_model(uniform(1000.0, 600.0, 200), driver_ohm=100.0)
    assert pi.c1_ff == pytest.approx(600.0 / 6, rel=5e-3)
    assert pi.r_ohm == pytest.approx(12 * 1000.0 / 25, rel=5e-3)
    assert pi.c2_ff == pytest.approx(5 * 600.0 / 6, rel=5e-3)
    # and the one-section ladder is that pi
    one = ceff.pade_ladder(ceff.admittance_series(uniform(1000.0, 600.0, 200), None, 3), 1, "line")
    assert one.c_ff == pytest.approx((pi.c1_ff, pi.c2_ff), rel=1e-9) and one.r_ohm == pytest.approx((pi.r_ohm,), rel=1e-9)


def test_two_section_ladder_reduced_again_gives_its_own_elements():
    tree = chain("ladder", [300.0, 700.0], [20.0, 50.0, 80.0])
    found = ceff.pade_ladder(ceff.admittance_series(tree, None, 5), 2, tree.name)
    assert found.c_ff == pytest.approx((20.0, 50.0, 80.0), rel=1e-6)
    assert found.r_ohm == pytest.approx((300.0, 700.0), rel=1e-6)


def test_series_by_path_tracing_against_the_admittance_recursion():
    # Y / (1 + R Y) of each subtree behind its resistor, leaves to the driver, as power series
    tree = read_spef(CASES / "branching_tree_03.spef")[0]
    extra = {pin: 1.72 for pin in tree.sinks}
    caps = list(tree.c_ff)
    for pin, node in tree.sinks.items():
        caps[node] += extra[pin]
    count = 7
    series = [np.zeros(count + 1) for _ in caps]
    for k, c in enumerate(caps):
        series[k][1] = c
    for k in range(len(caps) - 1, 0, -1):
        y = series[k]
        # 1 / (1 + R Y) as a series, times Y
        inverse = np.zeros(count + 1)
        inverse[0] = 1.0
        for j in range(1, count + 1):
            inverse[j] = -tree.r_ohm[k] * sum(y[i] * inverse[j - i] for i in range(1, j + 1))
        behind = np.array([sum(y[i] * inverse[j - i] for i in range(1, j + 1)) for j in range(count + 1)])
        series[tree.parent[k]] += behind
    found = ceff.admittance_series(tree, extra, count)
    assert found == pytest.approx(list(series[0][1:]), rel=1e-9)


def test_two_section_ladder_of_resistive_line_04_reproduces_five_moments():
    tree = read_spef(CASES / "resistive_line_04.spef")[0]
    extra = {pin: 1.72 for pin in tree.sinks}
    y = ceff.admittance_series(tree, extra, 5)
    ladder = ceff.pade_ladder(y, 2, tree.name)
    assert ceff.admittance_series(ladder_as_tree(ladder), None, 5) == pytest.approx(y, rel=1e-9)
    # the near capacitor shrinks from the pi's
    assert ladder.c_ff[0] == pytest.approx(94.57, abs=0.01)
    assert ceff.pi_model(tree, extra, driver_ohm=DRIVER_OHM).c1_ff == pytest.approx(228.01, abs=0.01)


@pytest.mark.parametrize("sections", [3, 4])
def test_higher_ladders_of_resistive_line_04_reproduce_their_moments(sections):
    tree = read_spef(CASES / "resistive_line_04.spef")[0]
    y = ceff.admittance_series(tree, None, 2 * sections + 1)
    ladder = ceff.pade_ladder(y, sections, tree.name)
    assert ceff.admittance_series(ladder_as_tree(ladder), None, 2 * sections + 1) == pytest.approx(y, rel=1e-7)


def test_a_negative_element_fails_and_names_the_net():
    # y3 too small for y2: C2 = y2^2 / y3 exceeds y1, so C1 is negative
    with pytest.raises(ceff.CeffError, match=r"net bad_net: the 1-section ladder has C1 = -1 fF"):
        ceff.pade_ladder([1.0, -1.0, 0.5], 1, "bad_net")
    # y2 of the wrong sign is no RC load
    with pytest.raises(ceff.CeffError, match="net bad_net: y1 = 1 and y2 = 1"):
        ceff.pade_ladder([1.0, 1.0, 0.5], 1, "bad_net")
    with pytest.raises(ceff.CeffError, match="net bad_net: a ladder of 2 sections needs 5 moments, not 3"):
        ceff.pade_ladder([1.0, -1.0, 2.0], 2, "bad_net")
    with pytest.raises(ceff.CeffError, match="bad_net: admittance moment y3 is nan"):
        ceff.pade_ladder([1.0, -1.0, float("nan")], 1, "bad_net")


@pytest.mark.parametrize("fields, says", [
    (((10.0, 20.0), (), (1.0,)), "needs 1 capacitors"),
    (((-1.0, 20.0), (100.0,), (1.0,)), "ladder C1 is -1"),
    (((1.0, 0.0), (100.0,), (1.0,)), "ladder C2 is 0"),
    (((1.0, 20.0), (0.0,), (1.0,)), "ladder R1 is 0"),
    (((1.0, 20.0), (float("inf"),), (1.0,)), "ladder R1 is inf"),
    (((0.0,), (), (1.0,)), "without capacitance"),
])
def test_ladder_refuses_garbled_elements(fields, says):
    with pytest.raises(ceff.CeffError, match=says):
        ceff.Ladder(*fields)


# the net's own order

def test_zero_farad_via_node_has_one_pole_fewer():
    with_via = chain("via", [200.0, 300.0], [5.0, 0.0, 40.0])
    without = chain("plain", [200.0, 300.0], [5.0, 10.0, 40.0])
    assert ceff.net_order(with_via) == 1 and ceff.net_order(without) == 2
    # a pin on the via's node makes it a pole again
    assert ceff.net_order(RCTree("pinned", "drv:Q", ["drv:Q", "via:1", "s0:D", "s1:D"], [-1, 0, 1, 1],
                                 [0.0, 200.0, 300.0, 0.0], [5.0, 0.0, 40.0, 0.0], {"s0:D": 2, "s1:D": 3}),
                          {"s1:D": 1.72}) == 2
    assert ceff.ladder_orders(with_via)[1:3] == (1, "the net's own order (1)")


def test_zero_ohm_edges_merge_their_nodes():
    tree = RCTree("merged", "drv:Q", ["drv:Q", "a", "b", "s0:D"], [-1, 0, 1, 2], [0.0, 100.0, 0.0, 200.0],
                  [1.0, 10.0, 10.0, 20.0], {"s0:D": 3})
    assert ceff.net_order(tree) == 2


def test_hankel_pivot_just_either_side_of_its_floor(monkeypatch):
    tree = chain("pc", [300.0, 700.0], [20.0, 50.0, 80.0])
    y = ceff.admittance_series(tree, None, 9)
    tau = -y[1] / y[0]
    scaled = [(-1) ** k * y[k] / (y[0] * tau ** k) for k in range(9)]
    second = ceff.hankel_pivots(scaled, 2)[1]
    assert second > 0
    monkeypatch.setattr(ceff, "HANKEL_FLOOR", second * (1 + 1e-9))
    assert ceff.ladder_orders(tree)[1] == 1
    monkeypatch.setattr(ceff, "HANKEL_FLOOR", second * (1 - 1e-9))
    assert ceff.ladder_orders(tree)[1] == 2


def test_hankel_pivots_of_a_net_past_its_order_vanish():
    # a single RC has one pole, so its two-section Hankel matrix is singular
    tree = read_spef(CASES / "single_rc_01.spef")[0]
    y = ceff.admittance_series(tree, {pin: 1.72 for pin in tree.sinks}, 5)
    tau = -y[1] / y[0]
    pivots = ceff.hankel_pivots([(-1) ** k * y[k] / (y[0] * tau ** k) for k in range(5)], 2)
    assert pivots[0] == pytest.approx(1.0) and abs(pivots[1]) < 1e-10


# the ramp response of a ladder

def ladder_by_ode(ladder: ceff.Ladder, rd_ohm: float, t_end: float):
    """Node voltages under a unit ramp through rd, by integration; C1 must be positive."""
    c, r = np.array(ladder.c_ff), list(ladder.r_ohm)

    def rates(t, v):
        current = np.zeros(len(c))
        current[0] += (t - v[0]) / rd_ohm
        for k, rk in enumerate(r):
            flow = (v[k] - v[k + 1]) / rk
            current[k] -= flow
            current[k + 1] += flow
        return current / c

    return solve_ivp(rates, (0.0, t_end), np.zeros(len(c)), method="Radau", rtol=1e-10, atol=1e-12,
                     dense_output=True)


@pytest.mark.parametrize("rd_ohm", [50.0, 760.0, 5000.0])
def test_three_section_ladder_response_against_the_ode(rd_ohm):
    ladder = ceff.Ladder((56.0, 233.1, 382.9, 687.6), (522.9, 1067.7, 1619.5), (1.0,))
    response = ceff.LadderResponse(ladder, rd_ohm)
    solved = ladder_by_ode(ladder, rd_ohm, 4e6)
    for t in (1e3, 3e4, 5e5, 4e6):
        exact = solved.sol(t)
        assert response.near(t) == pytest.approx(exact[0], rel=1e-6, abs=1e-6 * t)
        assert response.far(t) == pytest.approx(exact[-1], rel=1e-6, abs=1e-6 * t)
        assert response.charge(t) == pytest.approx(float(np.dot(ladder.c_ff, exact)), rel=1e-6)


def test_ladder_without_a_near_capacitor_puts_r1_in_series():
    # C1 = 0 is the limit of a tiny C1, whose node then follows the divider of rd and R1
    ladder = ceff.Ladder((0.0, 100.0, 50.0), (400.0, 600.0), (1.0,))
    tiny = ceff.Ladder((1e-6, 100.0, 50.0), (400.0, 600.0), (1.0,))
    for t in (1e3, 1e4, 1e5):
        assert ceff.LadderResponse(ladder, 300.0).near(t) == pytest.approx(ceff.LadderResponse(tiny, 300.0).near(t),
                                                                           rel=1e-5)
        assert ceff.LadderResponse(ladder, 300.0).charge(t) == pytest.approx(
            ceff.LadderResponse(tiny, 300.0).charge(t), rel=1e-5)


def test_ladder_behind_no_resistance_follows_the_ramp():
    ladder = ceff.Ladder((10.0, 100.0), (400.0,), (1.0,))
    response = ceff.LadderResponse(ladder, 0.0)
    # the far node is a single RC of 400 ohm and 100 fF behind the ramp
    for t in (1e3, 4e4, 2e5):
        assert response.near(t) == t
        assert response.far(t) == pytest.approx(t - 4e4 * (1 - math.exp(-t / 4e4)), rel=1e-9)


# the order rule

def test_net_that_settles_at_four_sections_passes():
    delay, transition = driver(2000.0)
    found = ceff.ladder_ceff(uniform(10e3, 800.0, 100), {}, delay, transition, VDD, 2000.0)
    assert found.sections == 4 and len(found.pin_t50_s) == 4
    assert abs(found.pin_t50_s[3] / found.pin_t50_s[2] - 1) <= ceff.LADDER_MOVE
    assert abs(found.pin_t50_s[2] / found.pin_t50_s[1] - 1) > ceff.LADDER_MOVE


def test_net_that_would_need_a_fifth_section_fails_and_names_it():
    delay, transition = driver(2000.0)
    with pytest.raises(ceff.CeffError, match=r"net long_line: the pin's 50 percent time still moves 1\.\d+ percent "
                                             r"from 3 to 4 sections"):
        ceff.ladder_ceff(uniform(20e3, 800.0, 100, "long_line"), {}, delay, transition, VDD, 2000.0)


def test_lumped_net_stays_lumped():
    delay, transition = driver(50.0)
    found = ceff.ladder_ceff(lumped(40.0), {"s0:D": 1.5}, delay, transition, VDD, 50.0)
    assert found.sections == 0 and found.result.ceff_ff == 41.5 and found.stopped == "a lumped net"


def test_single_rc_stays_one_section_behind_a_strong_driver():
    tree = read_spef(CASES / "single_rc_01.spef")[0]
    delay, transition = driver(50.0)
    found = ceff.ladder_ceff(tree, {pin: 1.72 for pin in tree.sinks}, delay, transition, VDD, 50.0)
    assert found.sections == 1 and found.stopped == "the net's own order (1)"


def test_two_section_chain_stops_at_two_behind_a_strong_driver():
    # two poles far apart, which the pi cannot follow
    tree = chain("pc2", [2000.0, 8000.0], [5.0, 500.0, 500.0])
    delay, transition = driver(200.0)
    found = ceff.ladder_ceff(tree, {}, delay, transition, VDD, 200.0)
    # the second section moved the pin by more than the rule allows, and the net has no third
    assert abs(found.pin_t50_s[1] / found.pin_t50_s[0] - 1) > 0.5
    assert found.sections == 2 and found.stopped == "the net's own order (2)"
    assert found.ladder.c_ff == pytest.approx((5.0, 500.0, 500.0), rel=1e-6)
    assert found.ladder.r_ohm == pytest.approx((2000.0, 8000.0), rel=1e-6)


def test_growth_just_either_side_of_the_move_limit(monkeypatch):
    delay, transition = driver(2000.0)
    tree = uniform(5e3, 800.0, 100)
    times = ceff.ladder_ceff(tree, {}, delay, transition, VDD, 2000.0).pin_t50_s
    moved = abs(times[1] / times[0] - 1)
    monkeypatch.setattr(ceff, "LADDER_MOVE", moved * (1 + 1e-6))
    assert ceff.ladder_ceff(tree, {}, delay, transition, VDD, 2000.0).sections == 2
    monkeypatch.setattr(ceff, "LADDER_MOVE", moved * (1 - 1e-6))
    assert ceff.ladder_ceff(tree, {}, delay, transition, VDD, 2000.0).sections == 3


def test_ceff_on_the_ladder_stays_between_c1_and_ctotal():
    tree = read_spef(CASES / "resistive_line_04.spef")[0]
    extra = {pin: 1.72 for pin in tree.sinks}
    delay, transition = driver(760.0)
    found = ceff.ladder_ceff(tree, extra, delay, transition, VDD, 760.0)
    assert found.sections >= 2
    assert found.ladder.c1_ff < found.result.ceff_ff < found.ladder.total_ff
