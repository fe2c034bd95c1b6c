"""The supply at which clock-to-Q stops changing with temperature, per cell, section and output edge.

At the reference point of ipora/tcq.py the test is d(V) = tcq(125 C) - tcq(-40 C). A coarse scan
must find exactly one bracket where d changes sign, and 8 steps of bisection on each edge narrow
it to a last bracket whose middle is the crossover. The bisection is made again from the same
bracket with reltol tightened ten times and the largest step halved, and the resolution is the
larger of the last bracket and the shift between the two crossovers.
"""

from __future__ import annotations

import json
import math
import sys
import textwrap
import threading
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import Future
from dataclasses import dataclass, field
from pathlib import Path

from ipora.cells import characterize
from ipora.corners import Corner, PROCESSES
from ipora.drivers import driver
from ipora.run import joblist
from ipora.studies import tcq

SCAN_V = (0.80, 0.90, 1.08, 1.20, 1.32)
STEPS = 8
HOT_C, COLD_C = 125.0, -40.0
EDGES = ("rise", "fall")
TIGHT_RELTOL_SCALE = 0.1
TIGHT_STEP_SCALE = 0.5


class CrossoverError(tcq.TcqError):
    pass


def positive(d: float) -> bool:
    """The sign test. A d of exactly 0 counts as positive, so a zero at a scan point closes the
    bracket below it and the bisection ends on that supply to within its last bracket."""
    return d >= 0


# bisection on the supply

@dataclass(frozen=True)
class Bisection:
    # (supply, d) at each midpoint, in the order they were run
    steps: tuple[tuple[float, float], ...]
    low: float
    high: float
    d_low: float
    d_high: float

    @property
    def crossover(self) -> float:
        return 0.5 * (self.low + self.high)

    @property
    def width(self) -> float:
        return self.high - self.low


def bisect(d: Callable[[float], float], low: float, high: float, d_low: float, d_high: float,
           where: str, steps: int = STEPS) -> Bisection:
    if not low < high:
        raise CrossoverError(f"{where}: the bracket {low:g} to {high:g} V is empty")
    if positive(d_low) == positive(d_high):
        raise CrossoverError(f"{where}: d is {d_low:+.3f} ps at {low:.4f} V and {d_high:+.3f} ps at {high:.4f} V, "
                             f"so it does not change sign over the bracket")
    found = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = d(middle)
        if not math.isfinite(value):
            raise CrossoverError(f"{where}: d at {middle:.4f} V is {value}")
        found.append((middle, value))
        if positive(value) == positive(d_low):
            low, d_low = middle, value
        else:
            high, d_high = middle, value
    return Bisection(tuple(found), low, high, d_low, d_high)


def bracket(scan: Sequence[tuple[float, float]], where: str) -> int:
    """The index k of the one scan interval, from scan[k] to scan[k + 1], over which d changes sign."""
    if len(scan) < 2 or any(b[0] <= a[0] for a, b in zip(scan, scan[1:])):
        raise CrossoverError(f"{where}: the scan supplies {[v for v, _ in scan]} do not rise")
    for vdd, value in scan:
        if not math.isfinite(value):
            raise CrossoverError(f"{where}: d at {vdd:.2f} V is {value}")
    changes = [k for k in range(len(scan) - 1) if positive(scan[k][1]) != positive(scan[k + 1][1])]
    if len(changes) == 1:
        return changes[0]
    listed = ", ".join(f"{vdd:.2f} V {value:+.3f} ps ({'+' if positive(value) else '-'})" for vdd, value in scan)
    between = "".join(f", between {scan[k][0]:.2f} and {scan[k + 1][0]:.2f} V" for k in changes)
    raise CrossoverError(f"{where}: d = tcq({HOT_C:g} C) - tcq({COLD_C:g} C) changes sign {len(changes)} times over "
                         f"the scan, not once{between}; d at {listed}, 0 counting as positive")


def resolution(width_v: float, shift_v: float) -> float:
    return max(width_v, abs(shift_v))


# clock-to-Q runs, each made once

@dataclass(frozen=True)
class Measured:
    tcq_ps: dict
    runs: int
    cpu_s: float
    # runs that ngspice stopped on a time step too small and that were made again finer
    finer: int


@dataclass(frozen=True)
class Steps:
    reltol: float
    max_step_ps: float
    finer_step_ps: float
    print_step_ps: float


class Runs:
    """Clock-to-Q of each cell's clock arc at a section, supply and temperature, under the
    configuration's settings or the tight ones. Each is run once however many edges ask for it,
    and each supply has a folder of its own, since a corner name keeps only two decimals."""

    def __init__(self, views: Mapping[str, characterize.CellView], header, settings, paths, run_root: Path):
        self.views, self.header, self.settings, self.paths = dict(views), header, settings, paths
        self.run_root = Path(run_root)
        self.made: dict[tuple, Future] = {}
        self.lock = threading.Lock()

    def bench(self, cell: str, process: str, vdd: float, temp: float, tight: bool) -> characterize.Bench:
        root = self.run_root / ("tight" if tight else "normal") / f"{vdd:.6f}V"
        return characterize.Bench(self.views[cell], Corner(process, vdd, temp), self.header, self.settings,
                                  self.paths, root, step_scale=TIGHT_STEP_SCALE if tight else 1.0,
                                  reltol_scale=TIGHT_RELTOL_SCALE if tight else 1.0)

    def steps(self, tight: bool) -> Steps:
        """What the runs take as reltol and steps, read from a bench as its decks are written."""
        bench = self.bench(next(iter(self.views)), "tt", 1.2, 25.0, tight)
        return Steps(self.settings.reltol * bench.reltol_scale, bench.step_ps, characterize.FINER_STEP * bench.step_ps,
                     min(self.settings.print_step_ps, bench.step_ps))

    def tcq(self, cell: str, process: str, vdd: float, temp: float, tight: bool) -> Measured:
        key = (cell, process, round(vdd, 9), temp, tight)
        with self.lock:
            future = self.made.get(key)
            mine = future is None
            if mine:
                future = self.made[key] = Future()
        if mine:
            try:
                future.set_result(self.measure(cell, process, vdd, temp, tight))
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def measure(self, cell: str, process: str, vdd: float, temp: float, tight: bool) -> Measured:
        bench = self.bench(cell, process, vdd, temp, tight)
        found = {(point.output, point.edge): point.tcq_ps for point in tcq.measure(bench)}
        return Measured(found, bench.counts["runs"], bench.counts["cpu_s"], finer_runs(bench))

    def d(self, cell: str, process: str, vdd: float, tight: bool) -> dict:
        """d in ps per (output, edge) at one supply, the two temperatures side by side."""
        hot, cold = joblist.run_list([HOT_C, COLD_C], lambda temp: self.tcq(cell, process, vdd, temp, tight))
        if hot.tcq_ps.keys() != cold.tcq_ps.keys():
            raise CrossoverError(f"{cell} {process} at {vdd:.4f} V: the two temperatures measured different edges")
        return {key: hot.tcq_ps[key] - cold.tcq_ps[key] for key in hot.tcq_ps}

    def cost(self, cell: str, process: str, supplies=None) -> dict:
        """Runs, core-seconds and finer runs at the given (supply, tight) pairs, or at all made so far."""
        wanted = None if supplies is None else {(round(vdd, 9), tight) for vdd, tight in supplies}
        total = {"runs": 0, "cpu_s": 0.0, "finer": 0}
        with self.lock:
            made = list(self.made.items())
        for (name, section, vdd, _, tight), future in made:
            if name != cell or section != process or (wanted is not None and (vdd, tight) not in wanted):
                continue
            if not future.done() or future.exception() is not None:
                continue
            found = future.result()
            total["runs"] += found.runs
            total["cpu_s"] += found.cpu_s
            total["finer"] += found.finer
        return total


def finer_runs(bench: characterize.Bench) -> int:
    """Runs of the bench whose record says that ngspice made them again at the finer step."""
    count = 0
    for path in (bench.run_root / bench.corner.name / bench.cell.name).rglob("done.json"):
        if json.loads(path.read_text()).get("finer_step"):
            count += 1
    return count


# one edge's search

@dataclass(frozen=True)
class Search:
    cell: str
    process: str
    output: str
    edge: str
    scan: tuple[tuple[float, float], ...]
    normal: Bisection
    tight: Bisection
    cost: dict = field(default_factory=dict)

    @property
    def shift(self) -> float:
        return self.tight.crossover - self.normal.crossover

    @property
    def resolution(self) -> float:
        return resolution(self.normal.width, self.shift)


def search(runs: Runs, cell: str, process: str, output: str, edge: str) -> Search:
    where = f"{cell} {process} {output} {edge}"

    def d_at(vdd: float, tight: bool = False) -> float:
        found = runs.d(cell, process, vdd, tight)
        if (output, edge) not in found:
            raise CrossoverError(f"{where}: the clock arc gave no {output} {edge} at {vdd:.4f} V")
        return found[(output, edge)]

    # coarse scan
    scan = tuple(zip(SCAN_V, joblist.run_list(SCAN_V, d_at)))
    k = bracket(scan, where)
    (low, d_low), (high, d_high) = scan[k], scan[k + 1]

    # bisection under the configuration's settings, then under the tight ones
    normal = bisect(d_at, low, high, d_low, d_high, where)
    tight_low, tight_high = joblist.run_list([low, high], lambda vdd: d_at(vdd, True))
    if positive(tight_low) == positive(tight_high):
        steps = runs.steps(True)
        raise CrossoverError(f"{where}: with reltol {steps.reltol:.3g} and a largest step of {steps.max_step_ps:g} ps, "
                             f"d is {tight_low:+.3f} ps at {low:.2f} V and {tight_high:+.3f} ps at {high:.2f} V, so it "
                             f"does not change sign over the bracket of the scan")
    tight = bisect(lambda vdd: d_at(vdd, True), low, high, tight_low, tight_high, f"{where} under the tight settings")

    used = [(vdd, False) for vdd in SCAN_V] + [(vdd, False) for vdd, _ in normal.steps]
    used += [(low, True), (high, True)] + [(vdd, True) for vdd, _ in tight.steps]
    return Search(cell, process, output, edge, scan, normal, tight, runs.cost(cell, process, used))


# the plan and the job list

def clock_outputs(view: characterize.CellView) -> list[str]:
    """The outputs that the cell's clock arc moves both ways, in the arc's order."""
    arc = driver.clock_arc(view)
    moved: dict[str, set] = {}
    for step in arc.sequence(arc.states[0]).steps:
        for measured in step.measured:
            moved.setdefault(measured.out, set()).add("rise" if measured.rise else "fall")
    return [out for out, edges in moved.items() if edges == set(EDGES)]


def plan(views: Mapping[str, characterize.CellView], cells: Sequence[str], sections: Sequence[str],
         outputs: Sequence[str] | None, edges: Sequence[str]) -> list[tuple[str, str, str, str]]:
    """(cell, section, output, edge) of every search; an empty, doubled or unknown entry fails."""
    lists = {"cells": cells, "sections": sections, "edges": edges}
    if outputs is not None:
        lists["outputs"] = outputs
    for name, given in lists.items():
        if not given:
            raise CrossoverError(f"the list of {name} is empty")
        doubles = sorted({entry for entry in given if list(given).count(entry) > 1})
        if doubles:
            raise CrossoverError(f"{name} lists {', '.join(doubles)} twice")
    unknown = [cell for cell in cells if cell not in views]
    if unknown:
        raise CrossoverError(f"{', '.join(unknown)} is not one of the cells {', '.join(views)}")
    for name, given, known in (("sections", sections, PROCESSES), ("edges", edges, EDGES)):
        wrong = [entry for entry in given if entry not in known]
        if wrong:
            raise CrossoverError(f"{', '.join(wrong)} is not one of the {name} {', '.join(known)}")
    moved = {cell: clock_outputs(views[cell]) for cell in cells}
    if outputs is not None:
        wrong = [out for out in outputs if not any(out in found for found in moved.values())]
        if wrong:
            raise CrossoverError(f"{', '.join(wrong)} is not an output of the clock arc of {', '.join(cells)}")
    tasks = []
    for cell in cells:
        chosen = [out for out in moved[cell] if outputs is None or out in outputs]
        if not chosen:
            raise CrossoverError(f"{cell}: none of the outputs {', '.join(outputs)} is on its clock arc "
                                 f"({', '.join(moved[cell])})")
        tasks += [(cell, process, out, edge) for process in sections for out in chosen for edge in edges]
    return tasks


def searches(runs: Runs, tasks: Sequence[tuple[str, str, str, str]]) -> tuple[list[Search], list[CrossoverError]]:
    """Every search side by side on the one job list, and the error of each search that failed,
    printed as it ends."""

    def work(task):
        try:
            return search(runs, *task)
        except CrossoverError as error:
            return error

    def done(task, result, left):
        words = ("failed" if isinstance(result, CrossoverError)
                 else f"{result.normal.crossover:.4f} V, resolution {result.resolution * 1e3:.2f} mV")
        print(f"ipora: crossover of {' '.join(task)}: {words}; {left} searches left", file=sys.stderr, flush=True)

    results = joblist.run_list(tasks, work, done)
    failed = [result for result in results if isinstance(result, CrossoverError)]
    for error in failed:
        print(f"ipora: {error}", file=sys.stderr)
    return [result for result in results if not isinstance(result, CrossoverError)], failed


# the report and the plots

def text(found: Sequence[Search], runs: Runs, run: str, config: str,
         failed: Sequence[CrossoverError] = ()) -> str:
    normal, tight = runs.steps(False), runs.steps(True)
    lines = ["# Temperature-inversion crossover", "",
             f"Generated by `ipora crossover`; do not edit. Run: {run}.", "",
             f"We look for the supply at which clock-to-Q at {HOT_C:g} C equals clock-to-Q at {COLD_C:g} C, with each "
             f"cell's clock arc in ngspice at {tcq.SLEW_NS * 1e3:g} ps of clock slew into {tcq.LOAD_PF * 1e3:g} fF and "
             f"the slowest side state, and d = tcq({HOT_C:g} C) - tcq({COLD_C:g} C). A scan at "
             f"{', '.join(f'{v:.2f}' for v in SCAN_V[:-1])} and {SCAN_V[-1]:.2f} V must find exactly one interval where "
             f"d changes sign, where a d of exactly 0 counts as positive, and {STEPS} steps of bisection on each edge "
             f"narrow it. The crossover is the middle of the last bracket.", "",
             f"The runs take the settings of {config}: reltol {normal.reltol:.3g}, a largest step of "
             f"{normal.max_step_ps:g} ps ({normal.finer_step_ps:g} ps for a run that ngspice stopped on a time step "
             f"too small and that was made again) and a print step of {normal.print_step_ps:g} ps. The same bisection "
             f"is made again from the same bracket with reltol {tight.reltol:.3g} and a largest step of "
             f"{tight.max_step_ps:g} ps ({tight.finer_step_ps:g} ps when made again), so that both the step control's "
             f"tolerance and its largest step are tightened. The print step stays {tight.print_step_ps:g} ps, since it "
             f"sets little beyond the first step. The resolution is the larger of the last bracket and the shift of the "
             f"crossover under the tight settings.", "",
             "| cell | section | output | edge | crossover, V | last bracket, mV | tight-settings shift, mV "
             "| resolution, mV | d at the bracket ends, ps | runs |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.cell} | {item.process} | {item.output} | {item.edge} | {item.normal.crossover:.4f} "
                     f"| {item.normal.width * 1e3:.2f} | {item.shift * 1e3:+.2f} | {item.resolution * 1e3:.2f} "
                     f"| {item.normal.d_low:+.3f} / {item.normal.d_high:+.3f} | {item.cost.get('runs', 0)} |")
    if failed:
        lines += ["", "## Searches that failed", "",
                  f"{len(failed)} searches found no crossover that the rule accepts, so they have no row above and "
                  f"the command failed.", ""]
        lines += [f"- {error}" for error in failed]
    lines += ["", "A row's runs are the ngspice runs behind its figures. Edges of one cell and section share the "
              "runs of the scan and of any supply that both of them reached, so the runs of a cell and section "
              "below count each run once. A run reused from an earlier invocation adds no core-seconds.", "",
              "| cell | section | runs | core-seconds | made again finer |", "|---|---|---|---|---|"]
    for cell, process in dict.fromkeys((item.cell, item.process) for item in found):
        cost = runs.cost(cell, process)
        lines.append(f"| {cell} | {process} | {cost['runs']} | {cost['cpu_s']:.1f} | {cost['finer']} |")
    return "\n".join(lines) + "\n"


def plots(found: Sequence[Search], folder: Path, run: str) -> list[Path]:
    """One PNG per cell, named with the run: a panel per output edge, a curve of d against supply
    per section with its scan and bisection points."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in dict.fromkeys(item.cell for item in found):
        mine = [item for item in found if item.cell == cell]
        panels = list(dict.fromkeys((item.output, item.edge) for item in mine))
        figure, axes = pyplot.subplots(1, len(panels), figsize=(4.5 * len(panels), 3.8), squeeze=False)
        for panel, (output, edge) in zip(axes[0], panels):
            for item in (item for item in mine if (item.output, item.edge) == (output, edge)):
                points = sorted(item.scan + item.normal.steps)
                line, = panel.plot([v for v, _ in points], [d for _, d in points], label=item.process)
                colour = line.get_color()
                panel.plot([v for v, _ in item.scan], [d for _, d in item.scan], "o", color=colour)
                panel.plot([v for v, _ in item.normal.steps], [d for _, d in item.normal.steps], "x", color=colour)
                panel.axvline(item.normal.crossover, color=colour, linestyle=":")
            panel.axhline(0.0, color="black", linewidth=0.5)
            panel.set_title(f"{output} {edge}")
            panel.set_xlabel("supply, V")
            panel.set_ylabel(f"tcq({HOT_C:g} C) - tcq({COLD_C:g} C), ps")
            panel.legend(fontsize=8, title="o scan, x bisection", title_fontsize=8)
        figure.suptitle("\n".join(textwrap.wrap(f"{cell}, run: {run}", 40 * len(panels))), fontsize=9)
        figure.tight_layout()
        path = folder / f"crossover_{cell}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written
