# The pin's 50 percent time behind a linear ramp source, in ngspice and in our closed form
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from ipora.benches import bench_points, ceff_check
from ipora.cells.table import Table
from ipora.nets import ceff
from ipora.nets.spef import read_spef

pytestmark = pytest.mark.ngspice

NET = "resistive_line_04"
SOURCE_OHM = 760.0
RAMP_PS = 50.0
PIN_FF = 1.72
VDD = 1.2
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
