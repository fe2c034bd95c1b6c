# Moments of RC trees against a transient run of the same network in ngspice
import re
import shutil
import subprocess

import pytest

from ipora.nets.moments import sink_moments
from ipora.nets.rc import RCTree
from ipora.run import spice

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
