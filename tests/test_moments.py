# Elmore delay, second moment and step slew against closed forms, sympy and ngspice
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
import sympy

from conftest import ROOT
from ipora.nets import moments
from ipora.nets.moments import sink_moments
from ipora.nets.rc import RCTree
from ipora.nets.spef import read_spef
from ipora.run import spice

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


def test_zero_pin_capacitance_is_no_extra():
    tree = read_spef(CASES / "elmore_example.spef")[0]
    m1, m2 = moments.node_moments(tree, {"elmore_example_s0:D": 0.0, "elmore_example_s1:D": 0.0})
    bare1, bare2 = moments.node_moments(tree)
    assert m1.tolist() == bare1.tolist() and m2.tolist() == bare2.tolist()


@pytest.mark.parametrize("low,high", [(0.0, 0.9), (0.9, 0.1), (0.1, 1.0)])
def test_bad_slew_thresholds_fail(low, high):
    with pytest.raises(moments.MomentError):
        moments.slew_factor(low, high)


def test_negative_variance_fails():
    sink = moments.SinkMoments("s0:D", "s0:D", 100.0, 4000.0)
    with pytest.raises(moments.MomentError, match="negative"):
        sink.sigma_fs


# the printed table

def test_table_prints_the_step_slew_of_a_single_rc_in_ps():
    r_ohm, c_ff = 500.0, 200.0
    tree = RCTree("n", "drv:Q", ["drv:Q", "s0:D"], [-1, 0], [0.0, r_ohm], [0.0, c_ff], {"s0:D": 1})
    lines = moments.table(tree)
    heads, values = lines[1].split(), lines[2].split()
    printed = dict(zip(heads, values))
    m1_ps = r_ohm * c_ff * 1e-3
    m2_ps2 = m1_ps ** 2
    hand_ps = math.log(9) * math.sqrt(2 * m2_ps2 - m1_ps ** 2)
    assert printed["sink"] == "s0:D" and float(printed["elmore_ps"]) == pytest.approx(m1_ps, rel=1e-4)
    assert float(printed["m2_ps2"]) == pytest.approx(m2_ps2, rel=1e-4)
    assert float(printed["slew_10_90_ps"]) == pytest.approx(hand_ps, rel=1e-4)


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


# against a transient run of the same network in ngspice

SINK = "load:A"
START_PS = 10.0
RISE_PS = 1.0
SETTLE_DELAYS = 15
STEPS_PER_DELAY = 1000
MEASURES = ("area", "t_low", "t_high", "settled")


def single_rc():
    return RCTree("n_single", "drv:Y", ["drv:Y", SINK], [-1, 0], [0.0, 500.0], [0.0, 200.0], {SINK: 1})


def pi_chain(sections=10, r_ohm=2000.0, c_ff=400.0):
    nodes = ["drv:Y"] + [f"n_chain:{k}" for k in range(1, sections)] + [SINK]
    caps = [c_ff / sections] * (sections + 1)
    caps[0] = caps[-1] = c_ff / sections / 2
    return RCTree("n_chain", "drv:Y", nodes, [-1] + list(range(sections)),
                  [0.0] + [r_ohm / sections] * sections, caps, {SINK: sections})


NETS = {"single_rc": single_rc, "pi_chain": pi_chain}


def deck(tree, sink, stop_ps, step_ps):
    # the index keeps two names apart that differ only in their punctuation
    names = [f"n{k}_{re.sub(r'[^A-Za-z0-9_]', '_', node)}" for k, node in enumerate(tree.nodes)]
    root, out = names[0], names[tree.sinks[sink]]
    lines = [f"moments of net {tree.name} at sink {sink}",
             f"vdrive {root} 0 pwl(0 0 {START_PS:g}p 0 {START_PS + RISE_PS:g}p 1)"]
    lines += [f"r{k} {names[tree.parent[k]]} {names[k]} {tree.r_ohm[k]:.9g}" for k in range(1, len(names))]
    lines += [f"c{k} {names[k]} 0 {c:.9g}f" for k, c in enumerate(tree.c_ff) if c > 0]
    lines += [".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
              f".tran {step_ps:.9g}p {stop_ps:.9g}p 0 {step_ps:.9g}p",
              f".meas tran area integ par('v({root})-v({out})') from=0 to={stop_ps:.9g}p",
              f".meas tran t_low when v({out})=0.1 rise=1",
              f".meas tran t_high when v({out})=0.9 rise=1",
              f".meas tran settled find v({out}) at={stop_ps:.9g}p",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(tree, sink, folder):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    moments = sink_moments(tree)[sink]
    elmore_ps = moments.m1_fs * 1e-3
    stop_ps = START_PS + SETTLE_DELAYS * elmore_ps
    (folder / "deck.sp").write_text(deck(tree, sink, stop_ps, elmore_ps / STEPS_PER_DELAY))
    done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log_path = folder / "run.log"
    log = log_path.read_text() if log_path.exists() else ""
    assert done.returncode == 0, f"ngspice exited with {done.returncode} in {folder}: {done.stderr[-2000:]}"
    values = spice.parse_measures(log, MEASURES, folder)

    # a find at the stop time fails unless the run got there, and the sink must have settled
    # there for the area to be whole
    assert values["settled"] == pytest.approx(1.0, abs=1e-4), \
        f"{folder}: sink at {values['settled']:.6g} V at the stop time {stop_ps:.6g} ps"
    return moments, values


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runs = {}

    def get(net):
        if net not in runs:
            runs[net] = simulate(NETS[net](), SINK, tmp_path_factory.mktemp(net))
        return runs[net]

    return get


def elmore_and_area_ps(moments, values):
    return moments.m1_fs * 1e-3, values["area"] * 1e12


def within(estimate, reference, bound):
    return abs(estimate - reference) <= bound * abs(reference)


@pytest.mark.ngspice
@pytest.mark.parametrize("net", NETS)
def test_elmore_is_the_area_between_input_and_sink(measured, net):
    elmore_ps, area_ps = elmore_and_area_ps(*measured(net))
    assert within(elmore_ps, area_ps, 0.01), f"{net}: Elmore {elmore_ps:.4f} ps, ngspice area {area_ps:.4f} ps"


@pytest.mark.ngspice
@pytest.mark.parametrize("net, bound", [("single_rc", 0.02), ("pi_chain", 0.08)])
def test_step_slew_against_the_10_to_90_time(measured, net, bound):
    moments, values = measured(net)
    estimate_ps = moments.step_slew_fs() * 1e-3
    slew_ps = (values["t_high"] - values["t_low"]) * 1e12
    assert within(estimate_ps, slew_ps, bound), \
        f"{net}: slew estimate {estimate_ps:.4f} ps, ngspice 10-90 {slew_ps:.4f} ps"


@pytest.mark.ngspice
@pytest.mark.parametrize("net", NETS)
def test_doubled_elmore_is_caught(measured, net):
    elmore_ps, area_ps = elmore_and_area_ps(*measured(net))
    assert not within(2 * elmore_ps, area_ps, 0.01), \
        f"{net}: twice Elmore {2 * elmore_ps:.4f} ps passes against ngspice area {area_ps:.4f} ps"
