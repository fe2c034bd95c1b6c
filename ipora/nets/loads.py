"""The capacitance that a net command puts on each sink of a net, and where it came from.

A sink with a *D entry gets its cell pin's capacitance from our charge deck at the command's corner,
measured once per cell, pin and corner and kept as JSON under the build folder; a sink without one
is the D pin of sg13g2_dfrbpq_1 at its capacitance in our written Liberty, which is how the driver
bench loads the generated nets. A value given with --sink-cap-ff replaces the rule at every sink.
"""

from __future__ import annotations

import json
import math
import re
import sys
from collections.abc import Callable, Iterable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

from ipora import kit
from ipora.cells import characterize, liberty
from ipora.corners import Corner
from ipora.nets import receivers
from ipora.nets.rc import RCTree
from ipora.run import spice

SINK_CELL, SINK_PIN = "sg13g2_dfrbpq_1", "D"
D_PIN = f"D pin of {SINK_CELL}"
OVERRIDE = "--sink-cap-ff"
FOLDER = "pin_caps"
METHOD = ("charge over swing up to the pin's 50 percent point, the mean of its rising and falling edge, "
          "from our charge deck with the output switching (receivers.capacitance_job)")
RECORD_KEYS = {"cell": str, "pin": str, "corner": str, "slew_ns": float, "method": str, "capacitance_ff": float,
               "rise_capacitance_1_ff": float, "fall_capacitance_1_ff": float, "rise_capacitance_ff": float,
               "fall_capacitance_ff": float, "output": str, "levels": dict, "deck_hash": str, "run_folder": str}
# a kept value is checked against the two halves it was made from to this share
RECORD_TOLERANCE = 1e-9
_HASH = re.compile(r"^[0-9a-f]{64}$")


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class SinkLoad:
    """The capacitance added at one sink, in fF, and its source: CELL/PIN, D_PIN or OVERRIDE."""

    sink: str
    source: str
    capacitance_ff: float


@dataclass
class NetLoads:
    """The sinks' loads of one net, with a line for each source on where its values came from."""

    net: str
    wire_ff: float
    sinks: dict[str, SinkLoad]
    notes: list[str] = field(default_factory=list)

    @property
    def extra(self) -> dict[str, float]:
        return {sink: load.capacitance_ff for sink, load in self.sinks.items()}

    @property
    def pins_ff(self) -> float:
        return math.fsum(load.capacitance_ff for load in self.sinks.values())

    @property
    def total_ff(self) -> float:
        return self.wire_ff + self.pins_ff


# the value given on the command line

def checked_override(value: float) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise LoadError(f"{OVERRIDE} {value} is not a finite capacitance in fF")
    if value < 0:
        raise LoadError(f"{OVERRIDE} {value:g} fF must not be negative")
    return float(value)


def override(tree: RCTree, value: float) -> NetLoads:
    value = checked_override(value)
    return NetLoads(tree.name, tree.total_cap_ff, {sink: SinkLoad(sink, OVERRIDE, value) for sink in tree.sinks},
                    [f"{OVERRIDE} {value:g} fF replaces the load rule at every sink"])


# our written Liberty

def our_library(given: str | Path | None, corner: Corner) -> Path:
    """The written Liberty of the corner: the file given, or the one library under build/lib/CORNER.
    Neither there fails with what to run; a library of another corner fails."""
    if given is not None:
        path = Path(given)
        if not path.is_file():
            raise LoadError(f"Liberty {path} is missing")
    else:
        pattern = f"build/lib/{corner.name}/*.lib"
        found = sorted(Path().glob(pattern))
        if not found:
            raise LoadError(f"no library of ours at {corner.name}: {pattern} matches no file. Run `make run`, "
                            f"which characterises the corners of config/ci.toml into build/lib, or give --lib FILE "
                            f"with a library that we wrote, such as one of `make sweep` under build/sweep/lib")
        if len(found) > 1:
            raise LoadError(f"{pattern} matches {len(found)} files ({', '.join(str(p) for p in found)}); "
                            f"give --lib FILE to name one")
        path = found[0]
    try:
        stated = liberty.library_corner(path)
    except liberty.LibertyError as error:
        raise LoadError(f"{path} is not a library that we wrote: {error}") from None
    if stated.name != corner.name:
        raise LoadError(f"{path} is our library of {stated.name}, not of {corner.name}")
    return path


def liberty_pin_ff(lib_path: Path, cell: str, pin: str) -> float:
    """The capacitance attribute of a cell's pin in a Liberty file, in fF."""
    try:
        library = liberty.read_library(lib_path)
    except liberty.LibertyError as error:
        raise LoadError(str(error)) from None
    unit = library.complex.get("capacitive_load_unit")
    scale = {"pf": 1e3, "ff": 1.0}
    if not unit or len(unit[0]) != 2 or unit[0][1].lower() not in scale:
        raise LoadError(f"{lib_path}: capacitive_load_unit {unit} is not in pf or ff")
    try:
        group = library.one("cell", cell).one("pin", pin)
        value = float(group.attributes["capacitance"]) * float(unit[0][0]) * scale[unit[0][1].lower()]
    except liberty.LibertyError as error:
        raise LoadError(f"{lib_path}: {error}") from None
    except (KeyError, ValueError):
        raise LoadError(f"{lib_path}: pin {pin} of {cell} has no capacitance") from None
    if not math.isfinite(value) or value <= 0:
        raise LoadError(f"{lib_path}: pin {pin} of {cell} has capacitance {value}")
    return value


# the charge deck's value, kept per cell, pin and corner

def deck_pin_ff(found_caps: Mapping[str, float]) -> float:
    """Our engines' capacitance of a receiver pin in fF from its charge deck figures in pF."""
    return 0.5e3 * (found_caps["rise_capacitance_1"] + found_caps["fall_capacitance_1"])


def record_path(build: Path, corner: Corner, cell: str, pin: str) -> Path:
    return Path(build) / FOLDER / corner.name / f"{cell}_{pin}.json"


def read_record(path: Path, cell: str, pin: str, corner: Corner) -> dict:
    """A kept capacitance, every field checked; a missing, garbled or foreign file fails."""
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LoadError(f"kept capacitance {path} is missing") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise LoadError(f"kept capacitance {path} cannot be read ({error}); remove it to measure again") from None
    if not isinstance(found, dict) or set(found) != set(RECORD_KEYS):
        keys = sorted(found) if isinstance(found, dict) else type(found).__name__
        raise LoadError(f"kept capacitance {path} holds {keys}, not the fields {sorted(RECORD_KEYS)}; "
                        f"remove it to measure again")
    for key, kind in RECORD_KEYS.items():
        value = found[key]
        good = isinstance(value, kind) and not isinstance(value, bool)
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
        if not good:
            raise LoadError(f"kept capacitance {path}: {key} is {value!r}; remove it to measure again")
    wanted = {"cell": cell, "pin": pin, "corner": corner.name, "method": METHOD}
    for key, value in wanted.items():
        if found[key] != value:
            raise LoadError(f"kept capacitance {path}: {key} is {found[key]!r}, not {value!r}; remove it to "
                            f"measure again")
    if not _HASH.match(found["deck_hash"]):
        raise LoadError(f"kept capacitance {path}: deck_hash {found['deck_hash']!r} is not a deck's hash")
    halves = 0.5 * (found["rise_capacitance_1_ff"] + found["fall_capacitance_1_ff"])
    if abs(found["capacitance_ff"] - halves) > RECORD_TOLERANCE * halves:
        raise LoadError(f"kept capacitance {path}: capacitance_ff {found['capacitance_ff']} is not the mean "
                        f"{halves} of its two edges; remove it to measure again")
    return found


def write_record(path: Path, record: Mapping) -> None:
    """Written beside and renamed, so that a command stopped while writing leaves no record."""
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".partial")
    scratch.write_text(json.dumps(record, indent=1) + "\n")
    scratch.replace(path)


@dataclass(frozen=True)
class _Deck:
    cell: str
    pin: str
    found: receivers.Receiver
    job: spice.Job
    key: str
    path: Path


def kit_inputs(tree: RCTree, cdl: Mapping[str, list[tuple[str, str]]], paths: kit.KitPaths) -> dict[str, tuple]:
    """Per sink with a *D entry, its cell and pin; a cell that the kit's netlist lacks or a pin that is
    not one of its inputs fails with its name."""
    found = {}
    for sink in tree.sinks:
        if sink not in tree.cells:
            continue
        cell = tree.cells[sink]
        if cell not in cdl:
            raise LoadError(f"net {tree.name}: sink {sink} is on cell {cell}, which is not in the kit's "
                            f"standard-cell netlist {paths.cdl}")
        _, pin = receivers.split_pin(sink)
        if (pin, "I") not in cdl[cell]:
            inputs = [name for name, direction in cdl[cell] if direction == "I"]
            raise LoadError(f"net {tree.name}: sink {sink}: {pin} is not an input of {cell} "
                            f"(inputs {', '.join(inputs)})")
        found[sink] = (cell, pin)
    return found


def pin_capacitances(pairs: Iterable[tuple[str, str]], corner: Corner, settings: characterize.Settings,
                     build: Path, paths: kit.KitPaths | None = None) -> dict[tuple[str, str], dict]:
    """Per (cell, pin), its kept record at the corner. A record whose deck is the one that the kit and
    settings give now is reused; any other is measured, the decks in one batch, and kept."""
    paths = paths or kit.kit_paths()
    pairs = sorted(set(pairs))
    if not pairs:
        return {}
    cdl = kit.read_cdl(paths.cdl)
    missing = sorted({cell for cell, _ in pairs if cell not in cdl})
    if missing:
        raise LoadError(f"{', '.join(missing)} is not in the kit's standard-cell netlist {paths.cdl}")
    cells = sorted({cell for cell, _ in pairs})
    functions = receivers.cell_functions(paths.typical_lib, cells)
    subckts = {cell: spice.subckt_text(paths.spice, cell) for cell in cells}
    header = kit.read_liberty_header(paths.typical_lib)
    spiceinit = spice.spiceinit_text(paths.spiceinit)

    # capacitance_job puts each receiver's own view on the bench, so one bench serves every pin
    first = pairs[0][0]
    view = characterize.CellView(first, list(cdl[first]), None, 0.0, subckts[first], {})
    bench = characterize.Bench(view, corner, header, settings, paths, Path(build) / FOLDER / "runs")

    decks, found = [], {}
    for cell, pin in pairs:
        item = receivers.receiver(cell, pin, functions, subckts[cell])
        job = receivers.capacitance_job(bench, item, subckts[cell], cdl[cell])
        path = record_path(build, corner, cell, pin)
        deck = _Deck(cell, pin, item, job, spice.content_hash(job, spiceinit), path)
        if path.exists():
            kept = read_record(path, cell, pin, corner)
            if kept["deck_hash"] == deck.key:
                found[(cell, pin)] = kept
                continue
            print(f"ipora: {path} was measured with another deck than the kit and settings give now; "
                  f"measuring {cell} {pin} again", file=sys.stderr)
        decks.append(deck)

    if decks:
        print(f"ipora: measuring {len(decks)} pin capacitances at {corner.name} in our charge deck "
              f"({', '.join(f'{deck.cell}/{deck.pin}' for deck in decks)})", file=sys.stderr)
        results = bench.run([deck.job for deck in decks], 2)
        for deck, values in zip(decks, results):
            caps = receivers.judge_capacitance(deck.found, values, bench.vdd, deck.job.folder)
            record = {"cell": deck.cell, "pin": deck.pin, "corner": corner.name,
                      "slew_ns": settings.capacitance_slew_ns, "method": METHOD,
                      "capacitance_ff": deck_pin_ff(caps),
                      "rise_capacitance_1_ff": caps["rise_capacitance_1"] * 1e3,
                      "fall_capacitance_1_ff": caps["fall_capacitance_1"] * 1e3,
                      "rise_capacitance_ff": caps["rise_capacitance"] * 1e3,
                      "fall_capacitance_ff": caps["fall_capacitance"] * 1e3,
                      "output": deck.found.output, "levels": dict(deck.found.levels), "deck_hash": deck.key,
                      "run_folder": str(deck.job.folder)}
            write_record(deck.path, record)
            found[(deck.cell, deck.pin)] = read_record(deck.path, deck.cell, deck.pin, corner)
    return found


# the rule

def rule(tree: RCTree, corner: Corner, settings: characterize.Settings, build: Path,
         library: Callable[[], Path], paths: kit.KitPaths | None = None) -> NetLoads:
    """The sinks' loads of a net by the rule. library gives our written Liberty of the corner, and is
    asked only where a sink has no *D entry."""
    paths = paths or kit.kit_paths()
    cells = kit_inputs(tree, kit.read_cdl(paths.cdl), paths)
    kept = pin_capacitances(cells.values(), corner, settings, build, paths)
    sinks, notes = {}, []
    if cells:
        notes.append(f"cell pins from our charge deck at {corner.name} with a {settings.capacitance_slew_ns * 1e3:g} ps "
                     f"input slew, kept in {Path(build) / FOLDER / corner.name}: {METHOD}")
    plain = [sink for sink in tree.sinks if sink not in cells]
    if plain:
        lib_path = library()
        d_pin_ff = liberty_pin_ff(lib_path, SINK_CELL, SINK_PIN)
        notes.append(f"{D_PIN}: its capacitance in our Liberty {lib_path}, as the driver bench loads the generated "
                     f"nets")
    for sink in tree.sinks:
        if sink in cells:
            cell, pin = cells[sink]
            sinks[sink] = SinkLoad(sink, f"{cell}/{pin}", kept[(cell, pin)]["capacitance_ff"])
        else:
            sinks[sink] = SinkLoad(sink, D_PIN, d_pin_ff)
    return NetLoads(tree.name, tree.total_cap_ff, sinks, notes)


# printing

def lines(loads: NetLoads) -> list[str]:
    """The table that every net command prints: one row per sink with its source and value, the
    totals, and where the values came from."""
    width = max(len("sink"), *(len(sink) for sink in loads.sinks))
    source_width = max(len("source"), *(len(load.source) for load in loads.sinks.values()))
    found = [f"sink loads of net {loads.net}", f"  {'':<4} {'sink':<{width}}  {'source':<{source_width}}  "
                                               f"{'pin_cap_ff':>10}"]
    for load in loads.sinks.values():
        found.append(f"  sink {load.sink:<{width}}  {load.source:<{source_width}}  {load.capacitance_ff:>10.4f}")
    found.append(f"  wire {loads.wire_ff:.4f} fF + pins {loads.pins_ff:.4f} fF = total {loads.total_ff:.4f} fF")
    found += [f"  {note}" for note in loads.notes]
    return found


def beside_lines(loads: NetLoads, theirs: Mapping[str, tuple[float, str]]) -> list[str]:
    """OpenSTA's capacitance of each sink and its library, beside the rule's value and source, and the
    difference, OpenSTA's minus ours, in fF."""
    missing = sorted(set(loads.sinks) - set(theirs))
    if missing:
        raise LoadError(f"net {loads.net}: OpenSTA gives no capacitance of {', '.join(missing)}")
    width = max(len("sink"), *(len(sink) for sink in loads.sinks))
    library_width = max(len("library"), *(len(library) for _, library in theirs.values()))
    source_width = max(len("our_source"), *(len(load.source) for load in loads.sinks.values()))
    found = [f"sink loads of net {loads.net} in OpenSTA, beside our load rule",
             f"  {'':<4} {'sink':<{width}}  {'opensta_ff':>10}  {'library':<{library_width}}  {'ours_ff':>10}  "
             f"{'our_source':<{source_width}}  {'diff_ff':>8}"]
    for sink, load in loads.sinks.items():
        value, library = theirs[sink]
        found.append(f"  sink {sink:<{width}}  {value:>10.4f}  {library:<{library_width}}  "
                     f"{load.capacitance_ff:>10.4f}  {load.source:<{source_width}}  "
                     f"{value - load.capacitance_ff:>+8.4f}")
    pins = math.fsum(value for value, _ in (theirs[sink] for sink in loads.sinks))
    found.append(f"  pins {pins:.4f} fF in OpenSTA, {loads.pins_ff:.4f} fF by our rule, difference "
                 f"{pins - loads.pins_ff:+.4f} fF")
    found += [f"  {note}" for note in loads.notes]
    return found
