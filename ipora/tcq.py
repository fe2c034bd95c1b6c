"""Clock-to-Q against temperature at each supply of a process section.

For each cell we run its clock arc (the latch's enable, the clock gate's clock) in ngspice at a
fixed point, 96.6 ps of clock slew into 23.4 fF, at five temperatures and each supply, in every
side state, and keep the slowest state as our tables do. The same delays read from our written
tables at the characterised corners are held to 5 percent or 2 ps of these runs.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from . import characterize, driver, joblist, liberty
from .corners import Corner, parse
from .table import ARC_PCT, ARC_PS

TEMPERATURES_C = (-40.0, 0.0, 25.0, 85.0, 125.0)
SUPPLIES_V = (1.20, 1.08, 0.90)
SLEW_NS = 0.0966
LOAD_PF = 0.0234


class TcqError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    output: str
    edge: str
    related: str
    vdd: float
    temp: float
    tcq_ps: float


def measure(bench: characterize.Bench) -> list[Point]:
    """The slowest side state's clock-to-output delay of every output edge at the fixed point."""
    arc = driver.clock_arc(bench.cell)
    run = characterize.ArcRun(bench, arc)
    rows = run.measure_states([(SLEW_NS, LOAD_PF)], arc.states)
    slowest = characterize.slowest_rows(rows)
    found = []
    for key, value in slowest.items():
        out, related, _, kind = key
        if not kind.startswith("cell_"):
            continue
        found.append(Point(bench.cell.name, out, kind.removeprefix("cell_"), related, bench.corner.vdd,
                           bench.corner.temp, value * 1e3))
    if not found:
        raise TcqError(f"{bench.cell.name} at {bench.corner.name}: the clock arc gave no delay")
    return found


def sweep(views: Sequence[characterize.CellView], process: str, header, settings, paths, run_root: Path,
          supplies: Sequence[float] = SUPPLIES_V, temperatures: Sequence[float] = TEMPERATURES_C) -> list[Point]:
    """Every cell at every supply and temperature, side by side on the one pool of runs."""
    tasks = [(view, Corner(process, vdd, temp)) for view in views for vdd in supplies for temp in temperatures]

    def work(task):
        view, corner = task
        return measure(characterize.Bench(view, corner, header, settings, paths, run_root))

    return [point for found in joblist.run_list(tasks, work) for point in found]


def complete(points: Iterable[Point], supplies: Sequence[float] = SUPPLIES_V,
             temperatures: Sequence[float] = TEMPERATURES_C) -> dict:
    """Per (cell, output, edge), tcq in ps by supply and temperature; a missing point fails."""
    found: dict = {}
    for point in points:
        key = (point.cell, point.output, point.edge)
        where = (round(point.vdd, 6), round(point.temp, 6))
        if where in found.setdefault(key, {}):
            raise TcqError(f"{' '.join(key)} is given twice at {point.vdd:g} V and {point.temp:g} C")
        found[key][where] = point.tcq_ps
    for key, values in found.items():
        missing = [(vdd, temp) for vdd in supplies for temp in temperatures
                   if (round(vdd, 6), round(temp, 6)) not in values]
        if missing:
            raise TcqError(f"{' '.join(key)} has no run at {missing[0][0]:g} V and {missing[0][1]:g} C")
    if not found:
        raise TcqError("no clock-to-Q point")
    return found


def library_corner(path: Path) -> Corner:
    """The corner of a written library from its name, which its header must state: nom_voltage,
    nom_temperature and the default operating conditions' voltage and temperature."""
    library = liberty.read_library(path)
    name = library.args[0] if library.args else ""
    if not name.startswith("ipora_sg13g2_"):
        raise TcqError(f"{path}: library {name!r} is not one of ours")
    corner = parse(name.removeprefix("ipora_sg13g2_"))
    try:
        conditions = library.one("operating_conditions", corner.name).attributes
        stated = {"nom_voltage": library.attributes["nom_voltage"], "nom_temperature": library.attributes["nom_temperature"],
                  "voltage": conditions["voltage"], "temperature": conditions["temperature"]}
    except (KeyError, liberty.LibertyError) as error:
        raise TcqError(f"{path}: the header does not state the supply and temperature of {corner.name} ({error})") from None
    for key, value in stated.items():
        want = corner.vdd if "voltage" in key else corner.temp
        try:
            same = abs(float(value) - want) < 1e-9
        except ValueError:
            same = False
        if not same:
            raise TcqError(f"{path}: {key} is {value}, not {want:g} of {corner.name}")
    return corner


def table_checks(points: Iterable[Point], libraries: Mapping[str, Path]) -> list[dict]:
    """Each point at a corner with a written library against the library's table at the same
    point, and the error allowed there, 5 percent or 2 ps."""
    rows = []
    for point in points:
        name = Corner("tt", point.vdd, point.temp).name
        if name not in libraries:
            continue
        tables = liberty.cell_tables(libraries[name], point.cell)
        key = next((key for key in tables if key[0] == point.output and key[1] == point.related
                    and key[3] == f"cell_{point.edge}"), None)
        if key is None:
            raise TcqError(f"{libraries[name]} has no cell_{point.edge} table of {point.cell} {point.output}")
        table_ps = tables[key].lookup(SLEW_NS, LOAD_PF) * 1e3
        allowed = max(ARC_PCT / 100 * point.tcq_ps, ARC_PS)
        rows.append({"cell": point.cell, "output": point.output, "edge": point.edge, "corner": name,
                     "run_ps": point.tcq_ps, "table_ps": table_ps, "error_ps": table_ps - point.tcq_ps,
                     "ratio": abs(table_ps - point.tcq_ps) / allowed})
    return rows


def text(found: Mapping, checks: Sequence[Mapping], run: str, supplies: Sequence[float] = SUPPLIES_V,
         temperatures: Sequence[float] = TEMPERATURES_C) -> str:
    lines = ["# Clock-to-Q against temperature", "",
             f"Generated by `ipora tcq`; do not edit. Run: {run}.", "",
             f"Each cell's clock arc (a latch's enable) in ngspice at {SLEW_NS * 1e3:g} ps of clock slew into "
             f"{LOAD_PF * 1e3:g} fF, slowest side state, at the typical section; delays in ps.", "",
             "| cell | output | edge | supply, V | " + " | ".join(f"{t:g} C" for t in temperatures)
             + " | 125 C over -40 C |",
             "|---|---|---|---|" + "---|" * len(temperatures) + "---|"]
    for (cell, output, edge), values in sorted(found.items()):
        for vdd in supplies:
            row = [values[(round(vdd, 6), round(t, 6))] for t in temperatures]
            ratio = values[(round(vdd, 6), 125.0)] / values[(round(vdd, 6), -40.0)]
            lines.append(f"| {cell} | {output} | {edge} | {vdd:.2f} | " + " | ".join(f"{v:.1f}" for v in row)
                         + f" | {ratio:.3f} |")
    lines += ["", "## Our tables against these runs", "",
              "The delay of our written table at the same point, against the run; the ratio is the error over "
              "5 percent or 2 ps.", "",
              "| cell | output | edge | corner | run, ps | table, ps | error, ps | ratio |", "|---|---|---|---|---|---|---|---|"]
    for row in sorted(checks, key=lambda row: (row["cell"], row["output"], row["edge"], row["corner"])):
        lines.append(f"| {row['cell']} | {row['output']} | {row['edge']} | {row['corner']} | {row['run_ps']:.1f} "
                     f"| {row['table_ps']:.1f} | {row['error_ps']:+.2f} | {row['ratio']:.3f} |")
    return "\n".join(lines) + "\n"


def plots(found: Mapping, folder: Path, supplies: Sequence[float] = SUPPLIES_V,
          temperatures: Sequence[float] = TEMPERATURES_C) -> list[Path]:
    """One PNG per cell: a panel per output edge, a curve per supply."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sorted({cell for cell, _, _ in found}):
        keys = sorted(key for key in found if key[0] == cell)
        figure, axes = pyplot.subplots(1, len(keys), figsize=(4 * len(keys), 3.5), squeeze=False)
        for panel, key in zip(axes[0], keys):
            for vdd in supplies:
                values = [found[key][(round(vdd, 6), round(t, 6))] for t in temperatures]
                if not all(math.isfinite(v) for v in values):
                    raise TcqError(f"{' '.join(key)} has a delay that is not finite at {vdd:g} V")
                panel.plot(temperatures, values, marker="o", label=f"{vdd:.2f} V")
            panel.set_title(f"{key[1]} {key[2]}")
            panel.set_xlabel("temperature, C")
            panel.set_ylabel("clock to output, ps")
            panel.legend(fontsize=8)
        figure.suptitle(cell)
        figure.tight_layout()
        path = folder / f"tcq_{cell}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written
