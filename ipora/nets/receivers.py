"""The logic cells on the sink pins of routed nets.

Each sink's cell and pin come from the SPEF's *D entry. The side inputs of the cell are held at
the first levels, in the order of logic.assignments over the other inputs sorted by name, under
which the pin switches the output in the kit's Liberty function. The ngspice reference drives the
kit's transistor netlist of the cell, and our engines use the pin's capacitance from our own
charge deck at the corner, taken with the output switching as it does in the reference.
"""

from __future__ import annotations

import math
import re
from bisect import bisect_right
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass, replace
from pathlib import Path

from ipora import kit
from ipora.cells import characterize, liberty, logic
from ipora.nets.rc import RCTree
from ipora.run import spice

SUPPLIES = ("VDD", "VSS")
# the kit's supplies as the reference decks name them
SUPPLY_NODES = {"VDD": "vdd", "VSS": "vss"}
DELIMITER = ":"
ROUTED_SAMPLE_SIZE = 4
# the receiver's input swing is measured in this many bands of equal voltage, at each of these
# 20 to 80 percent input slews, because the output's Miller charge moves along the swing with slew
BANDS = 10
BAND_SLEWS_NS = (0.01, 0.05, 0.1, 0.2, 0.4)
# The charge deck drives the pin as a net does: a ramp of this share of the slew into NET_FF
# through the resistance that gives the slew, and it waits this many time constants after it.
RAMP_SHARE = 0.1
NET_FF = 20.0
NET_SETTLE_TAUS = 10
ROUTED_RULE = (f"the {ROUTED_SAMPLE_SIZE} nets of the file driven by the given cell and pin whose every sink is an "
               f"input pin of a cell, largest *D_NET total capacitance first, ties by name")
_NAME = re.compile(r"[^a-z0-9]+")


class ReceiverError(ValueError):
    pass


@dataclass(frozen=True)
class Receiver:
    """A cell on a sink pin: the pin on the net, its output, its side inputs held at 0 or 1 and
    the ports of its .subckt line in the kit's netlist."""

    cell: str
    pin: str
    output: str
    levels: tuple[tuple[str, int], ...]
    ports: tuple[str, ...]

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.pin}"


def split_pin(name: str) -> tuple[str, str]:
    instance, separator, pin = name.rpartition(DELIMITER)
    if not separator or not instance or not pin:
        raise ReceiverError(f"{name} is not INSTANCE{DELIMITER}PIN")
    return instance, pin


def cell_functions(lib_path: Path, cells: Iterable[str]) -> dict[str, dict]:
    """Per cell, its input pins and the function of each output, from a Liberty file."""
    library = liberty.read_library(lib_path)
    found = {}
    for cell in sorted(set(cells)):
        try:
            group = library.one("cell", cell)
        except liberty.LibertyError:
            raise ReceiverError(f"{lib_path} holds no cell {cell}") from None
        inputs, outputs = [], {}
        for pin in group.find("pin"):
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs.append(pin.args[0])
            elif direction == "output":
                if "function" not in pin.attributes:
                    raise ReceiverError(f"{lib_path}: output {pin.args[0]} of {cell} has no function")
                outputs[pin.args[0]] = pin.attributes["function"]
        if not outputs:
            raise ReceiverError(f"{lib_path}: {cell} has no output with a function")
        found[cell] = {"inputs": inputs, "outputs": outputs}
    return found


def sensitizing_levels(cell: str, pin: str, inputs: list[str], outputs: Mapping[str, str]) -> tuple[str, dict]:
    """The first output, in the Liberty's order, that the pin can switch, and the first levels of
    the other inputs under which it does."""
    if pin not in inputs:
        raise ReceiverError(f"{pin} is not an input of {cell} (inputs {', '.join(inputs)})")
    others = sorted(name for name in inputs if name != pin)
    for output, expression in outputs.items():
        for levels in logic.assignments(others):
            if logic.evaluate(expression, levels | {pin: 0}) != logic.evaluate(expression, levels | {pin: 1}):
                return output, levels
    raise ReceiverError(f"no levels of {', '.join(others) or 'the other inputs'} let {cell} {pin} switch an output")


def receiver(cell: str, pin: str, functions: Mapping[str, dict], subckt: str) -> Receiver:
    if cell not in functions:
        raise ReceiverError(f"no function for receiver {cell}")
    output, levels = sensitizing_levels(cell, pin, functions[cell]["inputs"], functions[cell]["outputs"])
    ports = spice.subckt_ports(subckt, cell)
    needed = set(functions[cell]["inputs"]) | set(functions[cell]["outputs"]) | set(SUPPLIES)
    if set(ports) != needed:
        raise ReceiverError(f"{cell}: .subckt ports {' '.join(ports)} are not the Liberty pins and supplies "
                            f"{' '.join(sorted(needed))}")
    return Receiver(cell, pin, output, tuple(sorted(levels.items())), ports)


def tree_receivers(tree: RCTree, functions: Mapping[str, dict], subckts: Mapping[str, str]) -> dict[str, Receiver]:
    """The receiver of every sink of a net, from the cells that its SPEF names."""
    cells = tree.cells
    found = {}
    for sink in tree.sinks:
        if sink not in cells:
            raise ReceiverError(f"net {tree.name}: sink {sink} has no *D cell")
        _, pin = split_pin(sink)
        found[sink] = receiver(cells[sink], pin, functions, subckts[cells[sink]])
    return found


def instance_lines(found: Receiver, node: str, name: str) -> str:
    """The receiver as an instance: its pin on node, its side inputs on the rails and its output
    on a node of its own, which nothing else loads."""
    levels = dict(found.levels)
    nodes = []
    for port in found.ports:
        if port == found.pin:
            nodes.append(node)
        elif port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port in levels:
            nodes.append("vdd" if levels[port] else "vss")
        else:
            nodes.append(f"{name}_{port.lower()}")
    return f"x{name} {' '.join(nodes)} {found.cell}"


# the routed sample

def routed_sample(trees: Iterable[RCTree], cell: str, pin: str, size: int = ROUTED_SAMPLE_SIZE) -> list[RCTree]:
    """The nets driven by cell's pin whose sinks are all cell pins, largest total capacitance
    first and ties by name; the first size of them."""
    chosen = []
    for tree in trees:
        cells = tree.cells
        if cells.get(tree.driver) != cell or DELIMITER not in tree.driver or split_pin(tree.driver)[1] != pin:
            continue
        if all(sink in cells and DELIMITER in sink for sink in tree.sinks):
            chosen.append(tree)
    chosen.sort(key=lambda tree: (-tree.total_cap_ff, tree.name))
    if len(chosen) < size:
        raise ReceiverError(f"only {len(chosen)} nets are driven by {cell} {pin} into cell pins alone, "
                            f"{size} are needed")
    return chosen[:size]


# the capacitance deck

def capacitance_job(bench: characterize.Bench, found: Receiver, subckt: str,
                    cdl_ports: list[tuple[str, str]], slew_ns: float | None = None) -> spice.Job:
    """The charge deck of the receiver's pin: a rising and a falling edge reach the pin through a
    resistance into NET_FF, as a driver reaches a sink, with the side inputs at their levels and
    the output on the least load of the delay index. The charge into the pin is read where the pin
    passes each tenth of the swing, so the tail of the Miller charge, which flows while the
    output finishes switching, falls in the bands where the pin then is."""
    folder = f"receiver_cap/{_NAME.sub('_', found.key.lower())}"
    if slew_ns is not None:
        folder += f"_s{slew_ns * 1e3:g}ps"
    slew_ns = bench.settings.capacitance_slew_ns if slew_ns is None else slew_ns
    view = characterize.CellView(found.cell, list(cdl_ports), None, 0.0, subckt, {})
    trial = replace(bench, cell=view)
    load = bench.header.delay_index_2[0]
    # a fast ramp into a time constant whose 20 to 80 percent time is the slew asked for
    ramp = trial.ramp(RAMP_SHARE * slew_ns)
    net_ohm = slew_ns * 1e-9 / math.log(4) / (NET_FF * 1e-15)
    vdd = bench.vdd
    waves = characterize.Waves(vdd)
    levels = dict(found.levels)
    for name in view.inputs:
        if name != found.pin:
            waves.start(name, levels.get(name, 0))
    rise_at = characterize.SETUP_GAP_S
    settle = trial.settle(slew_ns, load) + NET_SETTLE_TAUS * net_ohm * NET_FF * 1e-15
    fall_at = rise_at + ramp + settle
    stop = fall_at + ramp + settle
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in ((0.0, 0.0), (rise_at, 0.0), (rise_at + ramp, vdd),
                                                    (fall_at, vdd), (fall_at + ramp, 0.0)))

    out, pin = found.output.lower(), found.pin.lower()
    ends = {"rise": (rise_at - 0.05e-9, fall_at - 0.01e-9), "fall": (fall_at - 0.01e-9, stop)}
    measures = {"out_after_rise": f".meas tran out_after_rise find v({out}) at={ends['rise'][1]:.6e}",
                "out_after_fall": f".meas tran out_after_fall find v({out}) at={ends['fall'][1]:.6e}"}
    for edge in ("rise", "fall"):
        first, last = ends[edge]
        measures[f"{edge}_q0"] = f".meas tran {edge}_q0 find v(charge) at={first:.6e}"
        measures[f"{edge}_q{BANDS}"] = f".meas tran {edge}_q{BANDS} find v(charge) at={last:.6e}"
        for k in range(1, BANDS):
            level = (k / BANDS if edge == "rise" else 1 - k / BANDS) * vdd
            measures[f"{edge}_q{k}"] = (f".meas tran {edge}_q{k} find v(charge) when v({pin})={level:.9g} "
                                        f"td={first:.6e} {edge}=1")
        for share in (0.2, 0.8):
            name = f"{edge}_t{round(share * 100)}"
            measures[name] = f".meas tran {name} when v({pin})={share * vdd:.9g} td={first:.6e} {edge}=1"
    extra = {"ramp": pwl, "pin": pin, "r_net": f"{net_ohm:.6g}", "c_net": f"{NET_FF * 1e-15:.6e}"}
    return trial.job(folder, waves, [], load, stop + characterize.CHARGE_TAIL_S, template="receiver_cap.sp",
                     extra=extra, measures=measures)


def judge_capacitance(found: Receiver, values: Mapping[str, float], vdd: float, folder) -> dict:
    """Charge over swing in pF on each edge, over each half of the swing (rise_capacitance_1 up to
    the pin's 50 percent point, rise_capacitance_2 after it, and so for the fall), over each tenth
    of it in the order of travel (rise_bands, fall_bands), and the pin's own 20 to 80 percent slew
    in ns (rise_slew, fall_slew), once the output is seen to switch each way."""
    swing = abs(values["out_after_rise"] - values["out_after_fall"]) / vdd
    if swing < 1 - 2 * characterize.SETTLED_FRACTION:
        raise ReceiverError(f"{folder}: {found.cell} {found.output} did not switch with {found.pin} "
                            f"({values['out_after_rise']:.4g} V and {values['out_after_fall']:.4g} V)")
    found_caps, bands = {}, {}
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        # the integrator reads 1 V for 1 fC
        charges = [sign * (values[f"{edge}_q{k + 1}"] - values[f"{edge}_q{k}"]) * 1e-15 for k in range(BANDS)]
        half = BANDS // 2
        found_caps[f"{edge}_capacitance"] = sum(charges) / vdd * 1e12
        found_caps[f"{edge}_capacitance_1"] = sum(charges[:half]) / (0.5 * vdd) * 1e12
        found_caps[f"{edge}_capacitance_2"] = sum(charges[half:]) / (0.5 * vdd) * 1e12
        found_caps[f"{edge}_slew"] = abs(values[f"{edge}_t80"] - values[f"{edge}_t20"]) * 1e9
        measured = [charge / (vdd / BANDS) * 1e12 for charge in charges]
        found_caps[f"{edge}_bands_merged"] = sum(1 for value in measured if value <= 0)
        bands[f"{edge}_bands"] = pooled(measured)
    bad = {name: value for name, value in found_caps.items() if not value > 0 and not name.endswith("_merged")}
    bad |= {f"{name}[{k}]": value for name, values_ in bands.items() for k, value in enumerate(values_)
            if not math.isfinite(value)}
    if bad:
        raise ReceiverError(f"{folder}: charge over swing of {found.pin} is not positive ({bad} pF)")
    found_caps["capacitance"] = 0.5 * (found_caps["rise_capacitance"] + found_caps["fall_capacitance"])
    return found_caps | bands


def pooled(values: Sequence[float]) -> list[float]:
    """The bands with each one at or below zero averaged with the bands before it, as few as make
    their mean positive, so that the charge of the swing is kept. An xor2 B pin returns charge near
    the top of a rising swing while its output switches, and the solver's nodes cannot hold a
    capacitance below zero."""
    groups: list[list[float]] = []
    for value in values:
        groups.append([value])
        while sum(groups[-1]) <= 0 and len(groups) > 1:
            last = groups.pop()
            groups[-1] += last
    if sum(groups[0]) <= 0:
        raise ReceiverError(f"the bands {[round(value, 6) for value in values]} hold no positive charge")
    return [sum(group) / len(group) for group in groups for _ in group]


def capacitances(bench: characterize.Bench, found: Iterable[Receiver], subckts: Mapping[str, str],
                 cdl: Mapping[str, list[tuple[str, str]]]) -> dict[str, dict]:
    """Per receiver key (cell/pin), its capacitances at the settings' capacitance slew, and under
    "by_slew" per edge the bands against the pin's own 20 to 80 percent slew (ns), one row for each
    ramp of BAND_SLEWS_NS, from one batch of charge decks."""
    unique = {item.key: item for item in found}
    for item in unique.values():
        if item.cell not in cdl:
            raise ReceiverError(f"receiver {item.cell} is not in the kit's CDL")
    slews = [None, *BAND_SLEWS_NS]
    tasks = [(key, item, slew) for key, item in unique.items() for slew in slews]
    jobs = []
    for key, item, slew in tasks:
        jobs.append(capacitance_job(bench, item, subckts[item.cell], cdl[item.cell], slew))
    results = bench.run(jobs, 2)
    found_caps = {}
    for (key, item, slew), values, job in zip(tasks, results, jobs):
        judged = judge_capacitance(item, values, bench.vdd, job.folder)
        if slew is None:
            found_caps.setdefault(key, {}).update(judged)
        else:
            by_slew = found_caps.setdefault(key, {}).setdefault("by_slew", {"rise": [], "fall": []})
            for edge in ("rise", "fall"):
                by_slew[edge].append((judged[f"{edge}_slew"], judged[f"{edge}_bands"]))
    for found in found_caps.values():
        for edge, rows in found["by_slew"].items():
            rows.sort()
    return found_caps


def bands_at(by_slew: Sequence[tuple[float, Sequence[float]]], slew_ns: float) -> list[float]:
    """The bands at a 20 to 80 percent input slew, linear in slew between the two nearest measured
    slews; a slew outside them fails."""
    slews = [slew for slew, _ in by_slew]
    if len(slews) < 2 or any(b <= a for a, b in zip(slews, slews[1:])):
        raise ReceiverError(f"bands need at least two increasing slews, have {slews}")
    if not slews[0] <= slew_ns <= slews[-1]:
        raise ReceiverError(f"input slew {slew_ns * 1e3:.1f} ps is outside the measured {slews[0] * 1e3:g} to "
                            f"{slews[-1] * 1e3:g} ps of the receiver's bands")
    k = min(max(bisect_right(slews, slew_ns) - 1, 0), len(slews) - 2)
    u = (slew_ns - slews[k]) / (slews[k + 1] - slews[k])
    low, high = by_slew[k][1], by_slew[k + 1][1]
    if len(low) != len(high):
        raise ReceiverError(f"bands of {len(low)} and {len(high)} values cannot be interpolated")
    return [(1 - u) * a + u * b for a, b in zip(low, high)]


def kit_receivers(trees: Iterable[RCTree], lib_path: Path, paths: kit.KitPaths) -> tuple[dict, dict[str, str]]:
    """Per net the receivers of its sinks, and the kit's .subckt text of every receiver cell."""
    trees = list(trees)
    cells = {tree.cells.get(sink) for tree in trees for sink in tree.sinks} - {None}
    functions = cell_functions(lib_path, cells)
    subckts = {cell: spice.subckt_text(paths.spice, cell) for cell in sorted(cells)}
    return {tree.name: tree_receivers(tree, functions, subckts) for tree in trees}, subckts


# the kit's Liberty for OpenSTA

def _group_end(text: str, start: int) -> int:
    """The index after the brace that closes the group whose opening brace is at start; strings and
    comments are skipped."""
    depth, i = 0, start
    while i < len(text):
        if text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                break
            i = end + 2
            continue
        c = text[i]
        if c == '"':
            end = text.find('"', i + 1)
            if end < 0:
                break
            i = end + 1
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise ReceiverError(f"a group opened at character {start} is not closed")


_CELL_GROUP = re.compile(r"\bcell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*\{")


def library_subset(source: Path, cells: Iterable[str], target: Path) -> Path:
    """A copy of a Liberty file that keeps its header and templates and, of its cells, only the
    given ones. OpenSTA 3.1.0 warns when two libraries hold the same cell, so the routed nets'
    receivers come from such a copy of the kit's Liberty, beside our own Liberty of the driver."""
    try:
        text = Path(source).read_text()
    except (FileNotFoundError, OSError, UnicodeDecodeError) as error:
        raise ReceiverError(f"cannot read Liberty {source} ({error})") from None
    wanted, kept, parts, position = set(cells), set(), [], 0
    for found in _CELL_GROUP.finditer(text):
        if found.start() < position:
            continue
        end = _group_end(text, found.end() - 1)
        if found[1] not in wanted:
            parts.append(text[position:found.start()])
            position = end
        else:
            kept.add(found[1])
    parts.append(text[position:])
    if kept != wanted:
        raise ReceiverError(f"{source} holds no cell {', '.join(sorted(wanted - kept))}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("".join(parts))
    return Path(target)
