# Pi model from admittance moments, the ramp charge, and the Ceff loop
import math
import tomllib

import mpmath
import numpy as np
import pytest
import sympy
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from conftest import ROOT, patched_module
from ipora.cells import characterize, liberty
from ipora.cells.arcs import Measured
from ipora.cells.table import Table, TableError
from ipora.nets import ceff, moments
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
