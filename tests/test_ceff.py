# Pi model and RC ladder from admittance moments, their ramp response, and the Ceff loop against the ODE and ngspice
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass

import mpmath
import numpy as np
import pytest
import sympy
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from conftest import ROOT, patched_module, reference_files
from ipora import cli
from ipora.benches import bench_points, ceff_check, reference_decks
from ipora.cells import arcs, characterize, liberty
from ipora.cells.arcs import Measured
from ipora.cells.table import Table, TableError
from ipora.drivers.driver import cut_stage
from ipora.nets import ceff, moments, spef
from ipora.nets.rc import RCTree
from ipora.nets.spef import read_spef
from test_moments import random_tree

CASES = ROOT / "tests" / "cases"
VDD = 1.2
DELAY_KEY = ("Q", "CLK", "rising_edge", "cell_rise")
TRANSITION_KEY = ("Q", "CLK", "rising_edge", "rise_transition")
# the linear tables' delay slope
DRIVER_OHM = 2000.0


def line(r_ohm: float, near_ff: float, far_ff: float) -> RCTree:
    return RCTree("line", "drv:Q", ["drv:Q", "s0:D"], [-1, 0], [0.0, r_ohm], [near_ff, far_ff], {"s0:D": 1})


def lumped(total_ff: float) -> RCTree:
    return RCTree("lumped", "drv:Q", ["drv:Q", "s0:D", "s1:D"], [-1, 0, 0], [0.0, 0.0, 0.0],
                  [total_ff, 0.0, 0.0], {"s0:D": 1, "s1:D": 2})


def pi_of(tree: RCTree, extra: dict | None = None, driver_ohm: float = DRIVER_OHM) -> ceff.PiModel:
    return ceff.pi_model(tree, extra, driver_ohm=driver_ohm)


def linear_tables() -> dict:
    """A 2 kOhm driver: delay 20 ps + 2 ns/pF and transition 10 ps + 3 ns/pF, from 1 fF to 1.5 pF."""
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1, 0.5, 1.5)
    delay = np.array([[0.02 + 0.1 * s + 2.0 * l for l in loads] for s in slews])
    transition = np.array([[0.01 + 0.2 * s + 3.0 * l for l in loads] for s in slews])
    return {DELAY_KEY: Table(slews, loads, delay), TRANSITION_KEY: Table(slews, loads, transition)}


def linear_lookups(slew_ns: float = 0.05):
    return ceff.table_lookups(linear_tables(), (DELAY_KEY, TRANSITION_KEY), slew_ns)


# pi model

def test_single_rc_is_its_own_pi():
    pi = pi_of(line(1000.0, 0.0, 80.0))
    assert abs(pi.c1_ff) <= 1e-9 * 80.0
    assert pi.r_ohm == pytest.approx(1000.0, rel=1e-9)
    assert pi.c2_ff == pytest.approx(80.0, rel=1e-9)


def test_lumped_net_is_its_total_capacitance():
    pi = pi_of(lumped(42.7), {"s0:D": 1.5})
    assert (pi.c1_ff, pi.r_ohm, pi.c2_ff) == (44.2, 0.0, 0.0)
    assert (pi.y2, pi.y3) == (0.0, 0.0)


def test_committed_lumped_net():
    tree = read_spef(CASES / "lumped_00.spef")[0]
    pi = pi_of(tree)
    assert (pi.c1_ff, pi.r_ohm, pi.c2_ff) == (tree.total_cap_ff, 0.0, 0.0)


# With 2 kOhm, line(r, 10, 30) is lumped while 900 r <= 1e-6 * 40 * (2000 * 40), up to 3.556 milliohm
LUMPED_BOUND_OHM = 1e-6 * 40.0 * (DRIVER_OHM * 40.0) / 900.0


@pytest.mark.parametrize("r_ohm", [0.999 * LUMPED_BOUND_OHM, 1e-3, 1e-200])
def test_tiny_resistance_is_lumped(r_ohm):
    # 1e-200 ohm makes y3 underflow to zero
    pi = pi_of(line(r_ohm, 10.0, 30.0))
    assert (pi.c1_ff, pi.r_ohm, pi.c2_ff) == (40.0, 0.0, 0.0)


def test_resistance_just_above_the_lumped_bound_is_a_pi():
    pi = pi_of(line(1.001 * LUMPED_BOUND_OHM, 10.0, 30.0))
    assert pi.r_ohm > 0 and pi.c2_ff > 0
    pi = pi_of(line(0.1, 0.0, 30.0))
    assert pi.r_ohm == pytest.approx(0.1, rel=1e-9) and pi.c2_ff == pytest.approx(30.0, rel=1e-9)


def test_lumped_bound_follows_the_driver():
    # a stronger driver notices less wire
    r_ohm = 0.8 * LUMPED_BOUND_OHM
    assert pi_of(line(r_ohm, 10.0, 30.0)).r_ohm == 0.0
    assert pi_of(line(r_ohm, 10.0, 30.0), driver_ohm=DRIVER_OHM / 2).r_ohm > 0


@pytest.mark.parametrize("driver_ohm", [0.0, -2000.0, float("nan"), float("inf")])
def test_pi_refuses_a_garbled_driver_resistance(driver_ohm):
    with pytest.raises(ceff.CeffError, match="driver output resistance"):
        pi_of(line(100.0, 10.0, 30.0), driver_ohm=driver_ohm)


def test_output_resistance_is_the_least_slope_of_the_edges():
    steep, _ = linear_lookups()
    shallow = lambda load_ff: (1e-11 + 1500.0 * load_ff * 1e-15)
    for order in ((steep, shallow), (shallow, steep)):
        assert ceff.output_resistance(order, 100.0, "n") == pytest.approx(1500.0, rel=1e-9)
    with pytest.raises(ceff.CeffError, match="no delay table"):
        ceff.output_resistance([], 100.0, "n")
    with pytest.raises(ceff.CeffError, match="is flat at 100 fF"):
        ceff.output_resistance([steep, lambda load_ff: 1e-9], 100.0, "n")
    with pytest.raises(ceff.CeffError, match="delay slope at 100 fF is -1"):
        ceff.output_resistance([steep, lambda load_ff: 1e-9 - load_ff * 1e-15], 100.0, "n")


def test_two_section_ladder_by_hand_and_by_sympy():
    r1, ca, r2, cb = 100.0, 10.0, 200.0, 20.0
    tree = RCTree("ladder", "drv:Q", ["drv:Q", "n:1", "s0:D"], [-1, 0, 1], [0.0, r1, r2], [0.0, ca, cb],
                  {"s0:D": 2})
    pi = pi_of(tree)

    # far node: Y = cb s, through R2: Y / (1 + R2 Y) = cb s - R2 cb^2 s^2 + R2^2 cb^3 s^3
    # middle node adds ca s: y = (ca + cb, -R2 cb^2, R2^2 cb^3) = (30, -80000, 3.2e8)
    # through R1: y1 = 30, y2 = -80000 - R1 30^2 = -170000,
    # y3 = 3.2e8 - 2 R1 30 (-80000) + R1^2 30^3 = 3.2e8 + 4.8e8 + 2.7e8 = 1.07e9
    assert pi.y1 == pytest.approx(30.0, rel=1e-12)
    assert pi.y2 == pytest.approx(-170000.0, rel=1e-12)
    assert pi.y3 == pytest.approx(1.07e9, rel=1e-12)
    assert pi.c2_ff == pytest.approx(170000.0 ** 2 / 1.07e9, rel=1e-12)
    assert pi.c1_ff == pytest.approx(30.0 - 170000.0 ** 2 / 1.07e9, rel=1e-12)
    assert pi.r_ohm == pytest.approx(1.07e9 ** 2 / 170000.0 ** 3, rel=1e-12)

    s = sympy.symbols("s")
    R1, CA, R2, CB = (sympy.Integer(int(x)) for x in (r1, ca, r2, cb))
    admittance = 1 / (R1 + 1 / (s * CA + 1 / (R2 + 1 / (s * CB))))
    series = sympy.series(admittance, s, 0, 4).removeO()
    exact = [series.coeff(s, k) for k in (1, 2, 3)]
    assert exact == [30, -170000, 1070000000]


def test_random_tree_moments_against_node_moments():
    tree = random_tree(21, 25)
    extra = {pin: 1.72 for pin in tree.sinks}
    pi = pi_of(tree, extra)
    m1, m2 = moments.node_moments(tree, extra)
    caps = np.array(tree.c_ff)
    for pin, node in tree.sinks.items():
        caps[node] += extra[pin]

    # Y(s) = s sum C_k H_k(s) with H_k = 1 - m1_k s + m2_k s^2 - ...
    assert pi.y1 == pytest.approx(tree.total_cap_ff + 1.72 * len(tree.sinks), rel=1e-12)
    assert pi.y2 == pytest.approx(-math.fsum(caps * m1), rel=1e-9)
    assert pi.y3 == pytest.approx(math.fsum(caps * m2), rel=1e-9)
    assert pi.c1_ff > 0 and pi.c2_ff > 0 and pi.r_ohm > 0


def test_pi_refuses_a_net_without_capacitance():
    with pytest.raises(ceff.CeffError, match="no capacitance"):
        pi_of(line(100.0, 0.0, 0.0))


@pytest.mark.parametrize("extra", [{"s0:D": -1.0}, {"s0:D": float("nan")}, {"nowhere:D": 1.0}])
def test_pi_refuses_garbled_pin_capacitance(extra):
    with pytest.raises(ceff.CeffError, match="pin capacitance|no sink"):
        pi_of(line(100.0, 1.0, 10.0), extra)


def test_pi_refuses_a_capacitance_made_negative_after_reading():
    tree = line(100.0, 1.0, 10.0)
    tree.c_ff[1] = -5.0
    with pytest.raises(ceff.CeffError, match="capacitance at node s0:D is -5"):
        pi_of(tree)


@pytest.mark.parametrize("fields", [(-1.0, 100.0, 11.0, 10.0, -1e4, 1e6), (1.0, 100.0, 11.0, 10.0, -1e4, 1e6),
                                    (1.0, float("nan"), 9.0, 10.0, -1e4, 1e6)])
def test_pi_model_refuses_garbled_values(fields):
    with pytest.raises(ceff.CeffError):
        ceff.PiModel(*fields)


# the driver into the pi

def ramp_charge_share(pi: ceff.PiModel, ramp_fs: float) -> float:
    """Charge of the pi at the midpoint of a ramp with no resistance, over that of a lumped Ctotal."""
    far = ceff.LadderResponse(pi, 0.0).far(ramp_fs / 2) / ramp_fs
    return (0.5 * pi.c1_ff + pi.c2_ff * far) / (0.5 * pi.total_ff)


def test_ramp_without_resistance_against_the_branch_ode():
    pi = pi_of(line(1500.0, 15.0, 35.0))
    tau = pi.tau_fs
    ramp, t50 = 1e5, 5e4

    def far(t, v):
        return [(VDD * t / ramp - v[0]) / tau]

    solved = solve_ivp(far, (0.0, t50), [0.0], method="DOP853", rtol=1e-12, atol=1e-15)
    numeric = pi.c1_ff * VDD * t50 / ramp + pi.c2_ff * solved.y[0, -1]
    assert ramp_charge_share(pi, ramp) * pi.total_ff * VDD / 2 == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("x", [5e-4, 2e-3])
def test_far_share_either_side_of_the_series_bound(x):
    pi = pi_of(line(1000.0, 0.0, 10.0))
    t = x * pi.tau_fs
    found = ceff.LadderResponse(pi, 0.0).far(t) / t
    mpmath.mp.dps = 40
    exact = (mpmath.mpf(x) + mpmath.expm1(-mpmath.mpf(x))) / mpmath.mpf(x)
    assert found == pytest.approx(float(exact), rel=1e-12)


# the Ceff loop

def test_ceff_of_a_lumped_net_is_ctotal():
    delay, slew = linear_lookups()
    pi = pi_of(lumped(42.7), {"s1:D": 2.0})
    found = ceff.effective_capacitance(pi, delay, slew, VDD, "lumped")
    assert found.ceff_ff == 44.7 and found.iterations == 1
    assert found.delay_s == pytest.approx((0.02 + 0.1 * 0.05 + 2.0 * 0.0447) * 1e-9, rel=1e-12)
    assert found.slew_s == pytest.approx((0.01 + 0.2 * 0.05 + 3.0 * 0.0447) * 1e-9, rel=1e-12)


def test_ceff_of_a_milliohm_line_is_ctotal():
    delay, slew = linear_lookups()
    found = ceff.effective_capacitance(pi_of(line(1e-3, 10.0, 30.0)), delay, slew, VDD, "line")
    assert found.ceff_ff == 40.0 and found.iterations == 1


def test_ceff_just_past_the_lumped_bound_is_below_ctotal():
    delay, slew = linear_lookups()
    pi = pi_of(line(1.01 * LUMPED_BOUND_OHM, 10.0, 30.0))
    found = ceff.effective_capacitance(pi, delay, slew, VDD, "line")
    assert pi.c1_ff < found.ceff_ff < pi.total_ff


def pi_by_ode(pi: ceff.PiModel, source: ceff.Thevenin, t_end: float):
    """Near and far voltages of the pi behind the source, integrated by scipy."""
    def drive(t):
        return min(max((t - source.t0_fs) / source.dt_fs, 0.0), 1.0)

    def rates(t, v):
        through = (v[0] - v[1]) / pi.r_ohm
        return [((drive(t) - v[0]) / source.rd_ohm - through) / pi.c1_ff, through / pi.c2_ff]

    start = min(source.t0_fs, 0.0)
    return solve_ivp(rates, (start, t_end), [0.0, 0.0], method="LSODA", rtol=1e-10, atol=1e-13, dense_output=True,
                     max_step=source.dt_fs / 50)


def test_ceff_of_a_resistive_line_is_its_settled_charge_ratio():
    # R C2 = 80 ps against a driver of about 2 kOhm and a ramp near 200 ps
    delay, slew = linear_lookups()
    pi = pi_of(line(2000.0, 10.0, 40.0))
    found = ceff.effective_capacitance(pi, delay, slew, VDD, "line")
    assert pi.c1_ff < found.ceff_ff < 0.9 * pi.total_ff
    assert found.rd_ohm == pytest.approx(2000.0, rel=1e-9)
    assert found.slew_s == slew(found.ceff_ff) and found.delay_s == delay(found.ceff_ff)

    t50 = delay(found.ceff_ff) * 1e15
    source = ceff.fit_thevenin(t50, t50 - 0.5 * slew(found.ceff_ff) * 1e15, found.ceff_ff, 2000.0, 0.2, "line")
    solved = pi_by_ode(pi, source, source.t0_fs + 20 * source.dt_fs)
    half = brentq(lambda t: solved.sol(t)[0] - 0.5, source.t0_fs + 1.0, source.t0_fs + 20 * source.dt_fs)
    near, far = solved.sol(half)
    again = (pi.c1_ff * near + pi.c2_ff * far) / 0.5
    assert again == pytest.approx(found.ceff_ff, rel=2e-3)


@pytest.mark.parametrize("near_ff, r_ohm, far_ff, rd_ohm", [(10.0, 2000.0, 40.0, 1500.0), (40.0, 500.0, 10.0, 3000.0),
                                                          (0.0, 800.0, 50.0, 1000.0)])
def test_pi_ramp_response_against_the_ode(near_ff, r_ohm, far_ff, rd_ohm):
    pi = ceff.PiModel(near_ff, r_ohm, far_ff, near_ff + far_ff, -r_ohm * far_ff ** 2, r_ohm ** 2 * far_ff ** 3)
    source = ceff.Thevenin(1000.0, 50000.0, rd_ohm)
    response = ceff.LadderResponse(pi, rd_ohm)
    if near_ff == 0:
        # no capacitor at the driver: the near end divides the source against the far end
        for t in (20000.0, 51000.0, 90000.0):
            far = source.saturated(response.far, t)
            tau = (rd_ohm + r_ohm) * far_ff
            x = t - source.t0_fs
            ramp = lambda u: u - tau * (1 - math.exp(-u / tau)) if u > 0 else 0.0
            assert far == pytest.approx((ramp(x) - ramp(x - source.dt_fs)) / source.dt_fs, rel=1e-9)
        return
    solved = pi_by_ode(pi, source, 150000.0)
    for t in (5000.0, 30000.0, 51000.0, 80000.0, 150000.0):
        near, far = solved.sol(t)
        assert source.saturated(response.near, t) == pytest.approx(near, rel=1e-5, abs=1e-7)
        assert source.saturated(response.far, t) == pytest.approx(far, rel=1e-5, abs=1e-7)


def test_thevenin_fit_crosses_where_the_table_says():
    source = ceff.fit_thevenin(300000.0, 200000.0, 100.0, 1500.0, 0.2, "fit")
    tau = 1500.0 * 100.0

    def wave(t):
        x = t - source.t0_fs
        ramp = lambda u: u - tau * (1 - math.exp(-u / tau)) if u > 0 else 0.0
        return (ramp(x) - ramp(x - source.dt_fs)) / source.dt_fs

    assert wave(200000.0) == pytest.approx(0.2, abs=1e-9)
    assert wave(300000.0) == pytest.approx(0.5, abs=1e-9)


def test_thevenin_fit_without_resistance_is_the_plain_ramp():
    source = ceff.fit_thevenin(300000.0, 200000.0, 100.0, 0.0, 0.2, "fit")
    assert source.dt_fs == pytest.approx(100000.0 / 0.3, rel=1e-9)
    assert source.t0_fs == pytest.approx(300000.0 - source.dt_fs / 2, rel=1e-9)


@pytest.mark.parametrize("rd_ohm, fits", [(0.99 * 1e5 / (100.0 * math.log(1.6)), True),
                                          (1.01 * 1e5 / (100.0 * math.log(1.6)), False)])
def test_thevenin_fit_refuses_a_resistance_slower_than_the_table(rd_ohm, fits):
    # a step behind rd takes rd C ln 1.6 from 20 to 50 percent
    if fits:
        ceff.fit_thevenin(300000.0, 200000.0, 100.0, rd_ohm, 0.2, "fit")
    else:
        with pytest.raises(ceff.CeffError, match="fit: a driver resistance of .* is slower"):
            ceff.fit_thevenin(300000.0, 200000.0, 100.0, rd_ohm, 0.2, "fit")


def test_thevenin_fit_refuses_crossings_out_of_order():
    with pytest.raises(ceff.CeffError, match="at or after its 50 percent point"):
        ceff.fit_thevenin(200000.0, 200000.0, 100.0, 1000.0, 0.2, "fit")


def test_table_slope_is_the_driver_resistance():
    delay, _ = linear_lookups()
    # 2 ns/pF is 2 kOhm, inside the table and against its top end
    assert ceff.table_slope_ohm(delay, 300.0, "slope") == pytest.approx(2000.0, rel=1e-9)
    assert ceff.table_slope_ohm(delay, 1500.0, "slope") == pytest.approx(2000.0, rel=1e-9)
    assert ceff.table_slope_ohm(delay, 1.0, "slope") == pytest.approx(2000.0, rel=1e-9)


def test_table_slope_follows_each_interval_of_the_table():
    # 1, 2, 3 and 4 kOhm in the four load intervals, twice as steep at the slowest slew
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1, 0.5, 1.5)
    base = np.concatenate([[0.0], np.cumsum(np.diff(loads) * np.array([1.0, 2.0, 3.0, 4.0]))])
    values = np.array([[0.02 + 0.1 * s + (2.0 if s == 1.0 else 1.0) * b for b in base] for s in slews])
    delay = ceff.TableLookup(Table(slews, loads, values), 0.55)
    # off the grid in slew, halfway between the two slowest rows
    assert ceff.table_slope_ohm(delay, 50.0, "slope") == pytest.approx(2000.0 * 1.5, rel=1e-9)
    assert ceff.table_slope_ohm(delay, 700.0, "slope") == pytest.approx(4000.0 * 1.5, rel=1e-9)
    assert ceff.table_slope_ohm(delay, 1500.0, "slope") == pytest.approx(4000.0 * 1.5, rel=1e-9)
    # on a grid load the difference straddles two intervals
    assert ceff.table_slope_ohm(delay, 100.0, "slope") == pytest.approx(2500.0 * 1.5, rel=1e-9)


def test_table_slope_needs_room_in_the_table():
    delay, _ = linear_lookups()
    delay.least_ff = delay.most_ff = 100.0
    with pytest.raises(ceff.CeffError, match="no room in the table"):
        ceff.table_slope_ohm(delay, 100.0, "slope")


@pytest.mark.parametrize("order", [(3000.0, 1000.0, 300.0), (300.0, 1000.0, 3000.0)])
def test_ceff_grows_toward_ctotal_as_r_shrinks(order):
    delay, slew = linear_lookups()
    found = {r: ceff.effective_capacitance(pi_of(line(r, 10.0, 40.0)), delay, slew, VDD, "line").ceff_ff
             for r in order}
    assert found[3000.0] < found[1000.0] < found[300.0] < 50.0


def planned_lookups(pi: ceff.PiModel, moves: list[float]):
    """Lookups under which the loop moves Ceff from Ctotal to 60 fF, then by each share in moves.
    The delay is flat, so the driver has no resistance and is the plain ramp."""
    planned = [pi.total_ff, 60.0]
    for share in moves:
        planned.append(planned[-1] * (1 - share))

    def ramp_for(target):
        return brentq(lambda ramp: ramp_charge_share(pi, ramp) * pi.total_ff - target,
                      1.0, 1e9, xtol=1e-9, rtol=1e-15)

    # the slew looked up at one planned Ceff gives the next
    loads = planned[:-1]
    slews = [0.6 * ramp_for(target) * 1e-15 for target in planned[1:]]

    def slew(load_ff):
        return float(np.interp(load_ff, loads[::-1], slews[::-1]))

    return (lambda load_ff: 1e-10), slew


def test_ceff_settling_on_the_last_allowed_iteration_passes():
    pi = pi_of(line(1000.0, 20.0, 80.0))
    delay, slew = planned_lookups(pi, [0.002] * 18 + [0.0005])
    found = ceff.effective_capacitance(pi, delay, slew, VDD, "slow_net")
    assert found.iterations == 20


def test_ceff_needing_one_more_iteration_fails_with_the_net():
    pi = pi_of(line(1000.0, 20.0, 80.0))
    delay, slew = planned_lookups(pi, [0.002] * 19 + [0.0005])
    with pytest.raises(ceff.CeffError, match="net slow_net: Ceff has not settled after 20 iterations"):
        ceff.effective_capacitance(pi, delay, slew, VDD, "slow_net")


def test_load_outside_the_table_propagates():
    delay, slew = linear_lookups()
    pi = pi_of(lumped(1600.0))
    with pytest.raises(TableError, match="outside"):
        ceff.effective_capacitance(pi, delay, slew, VDD, "huge")


def test_slew_outside_the_table_propagates():
    delay, slew = linear_lookups(slew_ns=2.0)
    with pytest.raises(TableError, match="index_1"):
        ceff.effective_capacitance(pi_of(lumped(40.0)), delay, slew, VDD, "lumped")


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_ceff_refuses_a_bad_vdd(vdd):
    delay, slew = linear_lookups()
    with pytest.raises(ceff.CeffError, match="VDD"):
        ceff.effective_capacitance(pi_of(line(1000.0, 10.0, 40.0)), delay, slew, vdd, "line")


@pytest.mark.parametrize("value", [float("nan"), -1e-10, 0.0])
def test_ceff_refuses_a_garbled_transition(value):
    delay, _ = linear_lookups()
    with pytest.raises(ceff.CeffError, match="net line: driver transition"):
        ceff.effective_capacitance(pi_of(line(1000.0, 10.0, 40.0)), delay, lambda load: value, VDD, "line")


# Liberty lookups

def test_table_lookups_convert_units():
    delay, slew = linear_lookups(0.1)
    assert delay(23.4) == pytest.approx((0.02 + 0.01 + 2.0 * 0.0234) * 1e-9, rel=1e-12)
    assert slew(23.4) == pytest.approx((0.01 + 0.02 + 3.0 * 0.0234) * 1e-9, rel=1e-12)


def test_table_lookups_refuse_a_missing_table_or_bad_slew():
    with pytest.raises(ceff.CeffError, match="no table Q/CLK/rising_edge/cell_fall"):
        ceff.table_lookups(linear_tables(), (("Q", "CLK", "rising_edge", "cell_fall"), TRANSITION_KEY), 0.05)
    with pytest.raises(ceff.CeffError, match="input slew"):
        ceff.table_lookups(linear_tables(), (DELAY_KEY, TRANSITION_KEY), float("nan"))


def test_written_liberty_on_the_development_line():
    tables = liberty.read_tables(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib")["sg13g2_dfrbpq_1"]
    keys = characterize.table_keys(Measured("Q", True, "CLK", "rising_edge", "positive_unate"))
    delay, slew = ceff.table_lookups(tables, keys, 0.0576)
    for name, resistive in (("lumped_00", False), ("resistive_line_00", True)):
        tree = read_spef(CASES / f"{name}.spef")[0]
        pi = pi_of(tree, {pin: 1.72 for pin in tree.sinks})
        found = ceff.effective_capacitance(pi, delay, slew, VDD, name)
        if resistive:
            assert pi.c1_ff < found.ceff_ff < pi.total_ff
            assert found.delay_s < delay(pi.total_ff)
        else:
            assert found.ceff_ff == pi.total_ff and found.iterations == 1


# the command

def run_ceff(capsys, *extra):
    from ipora import cli
    code = cli.main(["ceff", str(ROOT / "tests" / "cases" / "resistive_line_01.spef"), "--cell", "sg13g2_dfrbpq_1",
                     "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576",
                     "--lib", str(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"), *extra])
    return code, capsys.readouterr()


def test_command_prints_the_pi_and_both_edges(capsys):
    code, out = run_ceff(capsys, "--sink-cap-ff", "1.7")
    assert code == 0
    lines = out.out.splitlines()
    assert lines[1].startswith("Ctotal ") and " C1 " in lines[1] and " C2 " in lines[1]
    rows = {line.split()[0]: line.split() for line in lines[3:5]}
    assert set(rows) == {"rise", "fall"}
    for row in rows.values():
        assert 0 < float(row[2]) < 1


@pytest.mark.parametrize("extra, says", [(("--sink-cap-ff", "-1"), "must not be negative"),
                                         (("--pin", "NOPIN"), "does not move NOPIN")])
def test_command_refuses_bad_input(capsys, extra, says):
    code, out = run_ceff(capsys, *extra)
    assert code == 1 and says in out.err


def test_command_refuses_a_missing_liberty_and_a_garbled_spef(capsys, tmp_path):
    code, out = run_ceff(capsys, "--lib", str(tmp_path / "none.lib"))
    assert code == 1 and "none.lib is missing" in out.err
    from ipora import cli
    garbled = tmp_path / "garbled.spef"
    garbled.write_text((CASES / "resistive_line_01.spef").read_text().replace("*END", "*EN", 1))
    code = cli.main(["ceff", str(garbled), "--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C",
                     "--slew", "0.0576", "--lib", str(ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib")])
    err = capsys.readouterr().err
    assert code == 1 and "garbled.spef" in err


GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
DRIVER = ["--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576"]


def test_ceff_of_one_gcd_net(capsys):
    assert cli.main(["ceff", str(GCD), "--net", "net72", *DRIVER, "--lib", str(LIB), "--sink-cap-ff", "3.0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("net net72: ") and "coupling capacitors grounded" in lines[0]


# the deliberate bugs of the Ceff loop and the pi model

def patched_ceff(tmp_path, monkeypatch, name: str):
    return patched_module(ROOT / "tests" / "faults" / f"{name}.patch", "nets/ceff", tmp_path, monkeypatch)


def test_ceff_at_ctotal_patch_looks_the_delay_up_at_ctotal(tmp_path, monkeypatch):
    bad = patched_ceff(tmp_path, monkeypatch, "ceff_at_ctotal")
    delay, slew = linear_lookups()
    pi = bad.pi_model(line(2000.0, 10.0, 40.0), driver_ohm=DRIVER_OHM)
    found = bad.effective_capacitance(pi, delay, slew, VDD, "line")
    assert found.ceff_ff == pi.total_ff and found.delay_s == delay(pi.total_ff)
    assert ceff.effective_capacitance(pi_of(line(2000.0, 10.0, 40.0)), delay, slew, VDD, "line").ceff_ff < 45.0


def test_pi_swapped_patch_trades_the_near_and_far_capacitance(tmp_path, monkeypatch):
    bad = patched_ceff(tmp_path, monkeypatch, "pi_swapped")
    tree = line(2000.0, 10.0, 40.0)
    good, swapped = pi_of(tree), bad.pi_model(tree, driver_ohm=DRIVER_OHM)
    assert (swapped.c1_ff, swapped.r_ohm, swapped.c2_ff) == (good.c2_ff, good.r_ohm, good.c1_ff)


def test_faults_name_gating_rows_of_the_fault_bench():
    data = tomllib.loads((ROOT / "signoff" / "ipora.toml").read_text())
    specs = {entry["name"]: entry for entry in data["spec"]}
    for name, row, figure in (("ceff_at_ctotal", "solver_fault_dfrbpq_1_q_ceff_delay", "ceff_delay_ratio"),
                              ("pi_swapped", "solver_fault_dfrbpq_1_q_pi_delay", "pi_delay_ratio")):
        fault = next(entry for entry in data["fault"] if entry["name"] == name)
        assert fault["patch"] == f"tests/faults/{name}.patch" and fault["fails"] == f"spec:{row}"
        assert specs[row]["figure"] == f"solver_fault_dfrbpq_1_q.{figure}" and specs[row]["max"] == 1
        assert not specs[row].get("stretch")


# the RC ladder of the driving-point admittance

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


# the pin's 50 percent time behind a linear ramp source, in ngspice and in our closed form

NET = "resistive_line_04"
SOURCE_OHM = 760.0
RAMP_PS = 50.0
PIN_FF = 1.72
STEP_PS = 0.5


def deck(tree, pin_ff: float, stop_ps: float) -> str:
    """A unit ramp of RAMP_PS through SOURCE_OHM into the tree, with pin_ff at each sink."""
    load, _ = bench_points.net_lines(tree, "pin", pin_ff, "w")
    return "\n".join([
        f"ramp through {SOURCE_OHM:g} ohm into {tree.name}",
        f"vsource src 0 pwl(0 0 {RAMP_PS:g}p 1)",
        f"rsource src pin {SOURCE_OHM!r}",
        load,
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran {STEP_PS:g}p {stop_ps:g}p 0 {STEP_PS:g}p",
        ".meas tran t50 when v(pin)=0.5 rise=1",
        ".end",
    ]) + "\n"


def simulated_t50_ps(tree, pin_ff: float, folder) -> float:
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(tree, pin_ff, 40000.0))
    done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    log = (folder / "run.log").read_text()
    assert done.returncode == 0, log[-2000:]
    found = re.search(r"^t50\s*=\s*(\S+)", log, re.M)
    assert found, f"no t50 in {folder / 'run.log'}"
    return float(found.group(1)) * 1e12


def source_tables():
    """Delay and 20 to 80 percent transition of the same source into lumped loads, from 1 fF to 1.5 pF,
    so that the loop's driver is fitted to that source."""
    source = ceff.Thevenin(0.0, RAMP_PS * 1e3, SOURCE_OHM)
    loads_ff = (1.0, 10.0, 50.0, 100.0, 200.0, 300.0, 450.0, 600.0, 800.0, 1000.0, 1250.0, 1500.0)
    delay, transition = [], []
    for c in loads_ff:
        wave = lambda t: source.saturated(lambda x: ceff._unit_ramp_rc(x, SOURCE_OHM * c), t)
        t20, t50, t80 = (ceff._crossing(wave, level, 0.0, 1e7, "lumped") for level in (0.2, 0.5, 0.8))
        delay.append((t50 - RAMP_PS * 1e3 / 2) * 1e-6)
        transition.append((t80 - t20) * 1e-6)
    slews, loads_pf = (0.01, 0.1), tuple(c * 1e-3 for c in loads_ff)
    tables = {("delay",): Table(slews, loads_pf, np.array([delay, delay])),
              ("transition",): Table(slews, loads_pf, np.array([transition, transition]))}
    return ceff.table_lookups(tables, (("delay",), ("transition",)), 0.05)


def closed_form_t50_ps(ladder: ceff.Ladder) -> float:
    source = ceff.Thevenin(0.0, RAMP_PS * 1e3, SOURCE_OHM)
    response = ceff.LadderResponse(ladder, SOURCE_OHM)
    return ceff._crossing(lambda t: source.saturated(response.near, t), 0.5, 0.0, 1e6, NET) * 1e-3


@pytest.mark.ngspice
def test_pi_misses_and_the_chosen_ladder_holds_behind_760_ohm(tmp_path):
    tree = read_spef(ROOT / "tests" / "cases" / f"{NET}.spef")[0]
    extra = {pin: PIN_FF for pin in tree.sinks}
    delay, transition = source_tables()
    driver_ohm = ceff.driver_resistance(tree, extra, [delay])
    chosen = ceff.ladder_ceff(tree, extra, delay, transition, VDD, driver_ohm)
    pi = ceff.pi_model(tree, extra, driver_ohm=driver_ohm)
    assert chosen.sections == 3

    full = simulated_t50_ps(tree, PIN_FF, tmp_path / "net") - RAMP_PS / 2
    found = {}
    for name, ladder in (("pi", pi.ladder), ("ladder", chosen.ladder)):
        # the reduced loads hold the pin capacitance already
        spice_ps = simulated_t50_ps(ceff_check.ladder_tree(ladder, NET, name), 0.0, tmp_path / name) - RAMP_PS / 2
        ours_ps = closed_form_t50_ps(ladder) - RAMP_PS / 2
        # our closed form against ngspice on the same ladder
        assert ours_ps == pytest.approx(spice_ps, rel=5e-3), name
        found[name] = spice_ps

    # from the source's 50 percent point: the pi misses the full net, the ladder holds
    assert found["pi"] / full - 1 > 0.30
    assert found["ladder"] == pytest.approx(full, rel=0.05)


# Ceff of one resistive line against the lumped load that gives ngspice the same driver delay

CELL, PIN, CORNER = "sg13g2_dfrbpq_1", "Q", "tt_1p20V_25C"
BISECTED_NET = "resistive_line_00"
SLEW_NS = 0.0576
LIB = ROOT / "liberty" / f"ipora_sg13g2_{CORNER}.lib"
# Ctotal lies 11 percent above the bisected load on this line
CEFF_TOLERANCE = 0.05
BRACKET_SHARE = 0.01
MOST_RUNS = 10


@dataclass(frozen=True)
class Bisection:
    """The load at the middle of the last bracket, the bracket, and every load tried with its delay."""

    load_ff: float
    bracket_ff: tuple[float, float]
    delays_s: dict[float, float]

    @property
    def runs(self) -> int:
        return len(self.delays_s)


def bisect_load(delay_at, target_s: float, ends_ff: tuple[float, float], width_ff: float,
                most_runs: int = MOST_RUNS) -> Bisection:
    """The load whose delay is target_s, halving the bracket between the two ends until it is
    within width_ff or most_runs loads have been tried, the two ends included. The delay may rise
    or fall with the load, and the ends may come in either order."""
    a, b = ends_ff
    delays = {a: delay_at(a), b: delay_at(b)}
    if not min(delays[a], delays[b]) <= target_s <= max(delays[a], delays[b]):
        raise AssertionError(f"target delay {target_s * 1e12:.2f} ps is not bracketed by {delays[a] * 1e12:.2f} ps "
                             f"at {a:.2f} fF and {delays[b] * 1e12:.2f} ps at {b:.2f} fF")

    while abs(b - a) > width_ff and len(delays) < most_runs:
        middle = 0.5 * (a + b)
        delays[middle] = delay_at(middle)
        if (delays[middle] - target_s) * (delays[a] - target_s) > 0:
            a = middle
        else:
            b = middle
    return Bisection(0.5 * (a + b), (a, b), delays)


# the bisection on made-up delays

def linear_delay(increasing: bool):
    def delay_at(load_ff):
        return (100.0 + (3.0 if increasing else -3.0) * load_ff) * 1e-12
    return delay_at


@pytest.mark.parametrize("increasing", [True, False])
@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
def test_bisection_finds_the_load_of_the_target_delay(ends, increasing):
    delay_at = linear_delay(increasing)
    target = delay_at(171.3)
    found = bisect_load(delay_at, target, ends, 3.0)
    assert abs(found.bracket_ff[1] - found.bracket_ff[0]) <= 3.0
    assert min(found.bracket_ff) <= 171.3 <= max(found.bracket_ff)
    assert found.load_ff == pytest.approx(171.3, abs=1.5)
    assert found.runs == 2 + 7


@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
def test_bisection_stops_at_its_run_limit(ends):
    found = bisect_load(linear_delay(True), linear_delay(True)(171.3), ends, 1e-6, most_runs=5)
    assert found.runs == 5
    assert min(found.bracket_ff) <= 171.3 <= max(found.bracket_ff)
    assert abs(found.bracket_ff[1] - found.bracket_ff[0]) == pytest.approx(250.0 / 8)


@pytest.mark.parametrize("ends", [(50.0, 300.0), (300.0, 50.0)])
@pytest.mark.parametrize("target_ps", [99.0, 1001.0])
def test_bisection_outside_the_bracket_fails(ends, target_ps):
    with pytest.raises(AssertionError, match=rf"target delay {target_ps:.2f} ps is not bracketed by"):
        bisect_load(linear_delay(True), target_ps * 1e-12, ends, 3.0)


# Ceff against ngspice

def rise_delays(bench, stage, points, header, netlist, ports, sink_ff) -> list[float]:
    """Clock-to-Q of the rising edge at the driver pin, one ngspice run per point, all at once."""
    references = [reference_decks.reference_job(bench, stage, point, header, netlist, ports, sink_ff)
                  for point in points]
    results = bench.run([reference.job for reference in references], 2)
    return [reference_decks.reference_edges(reference, values, bench.vdd)["rise"]["pin"].t50
            for reference, values in zip(references, results)]


def lumped_point(load_ff: float) -> bench_points.Point:
    return bench_points.Point(f"lumped_{load_ff:.4f}fF", SLEW_NS, load_ff * 1e-3)


@pytest.mark.ngspice
def test_ceff_against_the_lumped_load_of_equal_delay(make_bench, kit_facts, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"

    # our Ceff
    sink_ff = bench_points.sink_capacitance_ff(LIB)
    tables = liberty.read_tables(LIB)[CELL]
    edges = [ceff.table_lookups(tables, characterize.table_keys(arcs.Measured(PIN, rise, "CLK", "rising_edge",
                                                                             "positive_unate")), SLEW_NS)
             for rise in (True, False)]
    delay, slew = edges[0]
    tree = spef.read_spef(ROOT / "tests" / "cases" / f"{BISECTED_NET}.spef")[0]
    pi = ceff.driven_pi(tree, {pin: sink_ff for pin in tree.sinks}, [lookup for lookup, _ in edges])
    found = ceff.effective_capacitance(pi, delay, slew, VDD, BISECTED_NET)

    # the cell and its corner models for ngspice
    paths = kit_facts["paths"]
    bench = make_bench(cell=CELL, corner=CORNER)
    header, netlist = reference_files(paths, bench, tmp_path)
    ports = reference_decks.checked_ports(bench, netlist)
    stage = cut_stage(paths.spice, CELL, PIN)

    # the full tree and the two ends of the bracket in one batch
    ends = (pi.c1_ff, pi.total_ff)
    points = [bench_points.Point(BISECTED_NET, SLEW_NS, pi.total_ff * 1e-3, tree)] + [lumped_point(c) for c in ends]
    tree_s, *end_delays = rise_delays(bench, stage, points, header, netlist, ports, sink_ff)
    known = dict(zip(ends, end_delays))

    def delay_at(load_ff):
        if load_ff in known:
            return known[load_ff]
        return rise_delays(bench, stage, [lumped_point(load_ff)], header, netlist, ports, sink_ff)[0]

    # bisection on the rising edge
    bisected = bisect_load(delay_at, tree_s, ends, BRACKET_SHARE * pi.total_ff)
    tried = ", ".join(f"{c:.1f} fF {d * 1e12:.1f} ps" for c, d in bisected.delays_s.items())
    figures = (f"Ceff {found.ceff_ff:.1f} fF, bisected {bisected.load_ff:.1f} fF, Ctotal {pi.total_ff:.1f} fF, "
               f"C1 {pi.c1_ff:.1f} fF, tree delay {tree_s * 1e12:.1f} ps, lumped {tried}, "
               f"{bench.counts['runs']} runs")

    assert bisected.runs <= MOST_RUNS and bench.counts["runs"] == 1 + bisected.runs, figures
    assert found.ceff_ff == pytest.approx(bisected.load_ff, rel=CEFF_TOLERANCE), figures
    # Ctotal itself must miss the same bound, or the check above could not tell Ceff from Ctotal
    assert abs(pi.total_ff - bisected.load_ff) > CEFF_TOLERANCE * bisected.load_ff, figures
