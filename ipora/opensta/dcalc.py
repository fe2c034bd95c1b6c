"""OpenSTA's delay calculators on one net, beside our own engines and ngspice.

We write a Verilog wrapper (the driver cell, and a receiver cell on every sink pin, under plain
names) and the net's SPEF into a run folder, and sta/dcalc.tcl reads them after the Liberty files
in the order given, reports the driver's clock arc with report_dcalc and prints the arrival and
slew of the driver pin and of every sink in lines of its own form. An unknown line, a warning or
an error of OpenSTA, a bad exit, a crash or a hang fails the run and never yields a figure.
OpenSTA 3.1.0 times a cell with the last library read that holds it, and every slew it gives here
is a 20 to 80 percent time, as our Liberty and the kit's declare.
"""

from __future__ import annotations

import functools
import math
import os
import re
import shutil
import subprocess
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ipora.cells import liberty
from ipora.nets.rc import RCTree
from ipora.nets.spef import spef_text

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "dcalc.tcl"
TOP = "dcalc"
HANG_GUARD_S = 120
# the node delimiter that our SPEF writer declares, and OpenSTA's hierarchy divider
DELIMITER = ":"
DIVIDER = "/"

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
NOT_YET = {
    "ccs_ceff": "needs CCS output current tables (output_current_rise/fall), which our Liberty does not carry; "
                "without them OpenSTA 3.1.0 stopped with a segmentation fault in report_dcalc on single_rc_00",
    "prima": "needs CCS output current tables (output_current_rise/fall), which our Liberty does not carry; "
             "without them OpenSTA 3.1.0 gave exactly the arrivals of dmp_ceff_elmore on single_rc_00",
}
TWO_POLE_FAULT = ("a known fault of OpenSTA 3.1.0, fixed upstream after it under the title "
                  "\"Fix zero wire delays with dmp_ceff_two_pole and read_spef -reduce\"")
# the thresholds in which the figures are stated
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}
EDGES = ("rise", "fall")
TABLE_TOLERANCE = 2e-6

_IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_FLAGGED = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
_SAME_CELL = re.compile(r"^Warning 111[01]: cell ")
_N = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_NAME = r"(\S+)"

# report_units
_UNIT = re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) (\S+)$")
# report_dcalc
_LIBRARY = re.compile(rf"^Library: {_NAME}$")
_CELL = re.compile(rf"^Cell: {_NAME}$")
_SENSE = re.compile(r"^Arc sense: .+$")
_TYPE = re.compile(r"^Arc type: .+$")
_ARC = re.compile(rf"^{_NAME} ([\^v]) -> {_NAME} ([\^v])$")
_PI = re.compile(rf"^Pi model C2={_N} Rpi={_N} C1={_N}, Ceff={_N}$")
_PVT = re.compile(rf"^P = {_N} V = {_N} T = {_N}$")
_AXIS_1 = re.compile(rf"^------- (\w+) = {_N}$")
_AXIS_2 = re.compile(rf"^\|\s+(\w+) = {_N}$")
_INDEX_2 = re.compile(rf"^\|\s+{_N}\s+{_N}$")
_RULE = re.compile(r"^v\s+-+$")
_ROW = re.compile(rf"^{_N} \|\s+{_N}\s+{_N}$")
_TABLE_VALUE = re.compile(rf"^Table value = {_N}$")
_SCALE = re.compile(rf"^PVT scale factor = {_N}$")
_RESULT = re.compile(rf"^(Delay|Slew) = {_N}$")
_WAVEFORM = re.compile(rf"^Driver waveform slew = {_N}$")
_DOTS = re.compile(r"^\.+$")
# our own lines
_OURS_CALCULATOR = re.compile(rf"^dcalc calculator {_NAME}$")
_OURS_LIBRARY = re.compile(rf"^dcalc library (\d+) {_NAME} (holds|lacks) {_NAME}$")
_OURS_DRIVER = re.compile(rf"^dcalc driver {_NAME} cell {_NAME} library {_NAME}$")
# an edge that OpenSTA did not reach prints as -inf or inf, and is judged after parsing
_VALUE = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|-?(?i:inf|nan))"
_OURS_PIN = re.compile(rf"^dcalc pin {_NAME} (rise|fall) arrival {_VALUE} slew {_VALUE}$")
_OURS_ARC = re.compile(rf"^dcalc arc {_NAME} {_NAME} rise {_VALUE} fall {_VALUE}$")
_OURS_LOAD = re.compile(rf"^dcalc load {_NAME} cell {_NAME} library {_NAME} capacitance {_N} low {_N} high {_N}$")
_OURS_END = re.compile(r"^dcalc end$")
# report_net
_NET = re.compile(rf"^Net {_NAME}$")
_CAPACITANCE = re.compile(rf"^ (Pin|Wire|Total) capacitance: {_N}(?:-{_N})?$")
_COUNT = re.compile(r"^ Number of (drivers|loads|pins): \d+$")
_PINS_HEADING = re.compile(r"^(Driver|Load|Other) pins$")
_NET_PIN = re.compile(rf"^ {_NAME} (input|output|bidirect|tristate|internal) \({_NAME}\)(?: {_N}(?:-{_N})?)?$")


class DcalcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Receiver:
    """The cell on a sink pin."""

    cell: str
    pin: str


@dataclass
class DcalcResult:
    """One calculator's figures for one net, in ps and fF.

    driver[edge] holds delay_ps and slew_ps, the clock arc's delay and the driver pin's slew in OpenSTA's
    timing graph, arrival_ps of the driver pin, launch_ps of the related pin's edge that launched it
    (arrival less delay), and report_delay_ps, report_slew_ps and ceff_ff as
    report_dcalc printed them (ceff_ff is None where the calculator prints no Ceff). pin_cap_ff[sink] is
    {"min": ..., "max": ..., "rise": ...}: the least and greatest capacitance of the pin over both
    edges, ranges included, and the pin's capacitance property, the greatest of its rising range,
    which is what report_net adds up into the net's greatest total. driver_library is the library whose tables OpenSTA timed the driver with.
    pin_library[sink] names the library whose cell gave OpenSTA that pin's capacitance.
    """

    calculator: str
    driver: dict
    sinks: dict
    pin_cap_ff: dict
    net_cap_ff: dict
    driver_library: str
    notes: list[str] = field(default_factory=list)
    pin_library: dict = field(default_factory=dict)


# Liberty facts

@dataclass(frozen=True)
class _Library:
    name: str
    path: Path
    pins: dict[str, dict[str, str]]
    clocks: dict[str, list[str]]
    attributes: dict[str, str]
    # the enable pin of each latch cell whose latch is open while that pin is high
    latch_enables: dict[str, str] = field(default_factory=dict)


@functools.lru_cache(maxsize=16)
def _library_cached(path: str, mtime_ns: int) -> _Library:
    group = liberty.read_library(Path(path))
    pins, clocks, enables = {}, {}, {}
    for cell in group.find("cell"):
        pins[cell.args[0]] = {pin.args[0]: pin.attributes.get("direction", "") for pin in cell.find("pin")}
        clocks[cell.args[0]] = [pin.args[0] for pin in cell.find("pin") if pin.attributes.get("clock") == "true"]
        for latch in cell.find("latch"):
            enable = latch.attributes.get("enable", "").strip('"')
            if enable in pins[cell.args[0]]:
                enables[cell.args[0]] = enable
    return _Library(group.args[0], Path(path), pins, clocks, dict(group.attributes), enables)


def _library(path: Path) -> _Library:
    path = Path(path).resolve()
    try:
        return _library_cached(str(path), path.stat().st_mtime_ns)
    except liberty.LibertyError as error:
        raise DcalcError(f"cannot read Liberty file {path}: {error}") from None


def _holding(libraries: list[_Library], cell: str) -> list[_Library]:
    found = [library for library in libraries if cell in library.pins]
    if not found:
        raise DcalcError(f"no Liberty file given holds cell {cell}")
    return found


# wrapper and SPEF

def _split(pin: str, net: str) -> tuple[str, str]:
    instance, separator, name = pin.rpartition(DELIMITER)
    if not separator or not _IDENTIFIER.match(instance) or not _IDENTIFIER.match(name):
        raise DcalcError(f"net {net}: pin {pin} is not an INSTANCE{DELIMITER}PIN of plain identifiers")
    return instance, name


def plain_names(tree: RCTree, driver_pin: str | None = None) -> tuple[RCTree, dict[str, str]]:
    """The tree with plain Verilog names (the driver drv on driver_pin, or on its own pin, sink
    instances r1 to rN in the tree's order, internal nodes numbered), and each new sink with its
    original name. Routed designs carry names such as _165_/_160_ or a.b[1]$x, and a bench drives
    one net from either output of a cell, so the wrapper repeats neither."""
    net = tree.name if _IDENTIFIER.match(tree.name) else "net"
    driver_pin = driver_pin or tree.driver.rpartition(DELIMITER)[2]
    if not _IDENTIFIER.match(driver_pin):
        raise DcalcError(f"net {tree.name}: driver pin {tree.driver} has no plain pin name")
    renamed = {tree.driver: f"drv{DELIMITER}{driver_pin}"}
    for k, sink in enumerate(tree.sinks, 1):
        pin = sink.rpartition(DELIMITER)[2]
        if DELIMITER not in sink or not _IDENTIFIER.match(pin):
            raise DcalcError(f"net {tree.name}: sink {sink} is not an INSTANCE{DELIMITER}PIN")
        renamed[sink] = f"r{k}{DELIMITER}{pin}"
    nodes = [renamed.get(node, f"{net}{DELIMITER}{k}") for k, node in enumerate(tree.nodes)]
    copy = RCTree(net, nodes[0], nodes, list(tree.parent), list(tree.r_ohm), list(tree.c_ff),
                  {renamed[sink]: node for sink, node in tree.sinks.items()})
    return copy, {renamed[sink]: sink for sink in tree.sinks}


def _copy_for_output(tree: RCTree, driver_instance: str, output: str) -> tuple[RCTree, dict[str, str]]:
    """The tree renamed to hang off the driver's other output, and each new sink with its original name."""
    net = f"{tree.name}_{output}"
    renamed, origin = {}, {}
    for pin in tree.sinks:
        instance, name = _split(pin, tree.name)
        renamed[pin] = f"{instance}_{output}{DELIMITER}{name}"
        origin[renamed[pin]] = pin
    driver = f"{driver_instance}{DELIMITER}{output}"

    def node_name(node: str) -> str:
        if node == tree.driver:
            return driver
        if node in renamed:
            return renamed[node]
        stem, _, suffix = node.rpartition(DELIMITER)
        if stem != tree.name:
            raise DcalcError(f"net {tree.name}: node {node} is neither a pin nor an internal node")
        return f"{net}{DELIMITER}{suffix}"

    copy = RCTree(net, driver, [node_name(node) for node in tree.nodes], list(tree.parent), list(tree.r_ohm),
                  list(tree.c_ff), {renamed[pin]: node for pin, node in tree.sinks.items()})
    return copy, origin


def verilog_text(trees: list[RCTree], driver_cell: str, outputs: dict[str, str | None],
                 cell_pins: Mapping[str, Mapping[str, str]], receivers: Mapping[str, Receiver]) -> str:
    """The wrapper module: the driver with its outputs on the nets given, and a receiver on every sink.

    Every other input pin of each instance gets its own top-level port, and unused outputs stay open."""
    driver_instance, _ = _split(trees[0].driver, trees[0].name)
    ports: list[str] = []
    instances: list[tuple[str, str, dict[str, str]]] = []
    names: set[str] = set()

    def claim(name: str):
        if not _IDENTIFIER.match(name):
            raise DcalcError(f"{name} is not a plain Verilog identifier")
        if name in names:
            raise DcalcError(f"name {name} is used twice in the wrapper")
        names.add(name)

    def connect(instance: str, cell: str, on_nets: dict[str, str]) -> dict[str, str]:
        connections = {}
        for pin, direction in cell_pins[cell].items():
            if pin in on_nets:
                connections[pin] = on_nets[pin]
            elif direction == "input":
                port = f"{instance}_{pin}"
                claim(port)
                ports.append(port)
                connections[pin] = port
            elif direction == "output":
                connections[pin] = ""
        return connections

    for tree in trees:
        claim(tree.name)
    claim(driver_instance)
    instances.append((driver_cell, driver_instance,
                      connect(driver_instance, driver_cell, {pin: net for pin, net in outputs.items() if net})))
    for tree in trees:
        for pin in tree.sinks:
            instance, name = _split(pin, tree.name)
            receiver = receivers[pin]
            claim(instance)
            instances.append((receiver.cell, instance, connect(instance, receiver.cell, {name: tree.name})))

    lines = [f"module {TOP} ({', '.join(ports)});", f"  input {', '.join(ports)};"]
    lines += [f"  wire {tree.name};" for tree in trees]
    for cell, instance, connections in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {cell} {instance} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# running OpenSTA

def run_script(env: Mapping[str, str], folder: Path, timeout_s: float = HANG_GUARD_S) -> tuple[str, int]:
    """Run sta/dcalc.tcl in folder with the IPORA_ variables of env; the output with its log and exit code."""
    if shutil.which("sta") is None:
        raise DcalcError("OpenSTA (sta) is not on PATH")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                              env={**os.environ, **env}, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise DcalcError(f"OpenSTA hung past {timeout_s:g} s in {folder} and was stopped") from None
    output = done.stdout.decode(errors="replace")
    (Path(folder) / "dcalc.log").write_text(output)
    return output, done.returncode


def judge(output: str, returncode: int, where: str = "") -> None:
    """Fail on any warning or error line of OpenSTA, a crash or a non-zero exit."""
    place = f" in {where}" if where else ""
    flagged = [line.strip() for line in output.splitlines() if _FLAGGED.match(line)]
    if flagged:
        more = f" (and {len(flagged) - 5} more)" if len(flagged) > 5 else ""
        hint = ""
        if any(_SAME_CELL.match(line) for line in flagged):
            hint = (" [OpenSTA compares each cell of a later library with the same cell of the first library "
                    "that holds it, and warns where their pins or timing groups differ]")
        raise DcalcError(f"OpenSTA (exit {returncode}){place}: {'; '.join(flagged[:5])}{more}{hint}")
    if returncode < 0:
        raise DcalcError(f"OpenSTA was stopped by signal {-returncode}{place}")
    if returncode != 0:
        raise DcalcError(f"OpenSTA exited with {returncode}{place} without a warning or an error line")


def run_dcalc(tree: RCTree, driver_cell: str, driver_pin: str, receivers: Mapping[str, Receiver],
              libraries: Sequence[Path], clock_slew_ns: float, calculator: str, folder: Path,
              other_outputs: Mapping[str, RCTree | None] | None = None,
              expect_library: str | None = None, timeout_s: float = HANG_GUARD_S,
              related_pin: str | None = None) -> DcalcResult:
    """OpenSTA's figures for tree driven by driver_cell's driver_pin, clocked with a ramp of clock_slew_ns.

    With related_pin the data input of a latch, the arc is the latch's data arc: its enable is held
    high by case analysis, and the ramp of clock_slew_ns is on the data input, with an input delay
    of zero against a clock of no source, so that every arrival is counted from the data edge."""
    if calculator in NOT_YET:
        raise DcalcError(f"delay calculator {calculator} is not run yet: it {NOT_YET[calculator]}")
    if calculator not in CALCULATORS:
        raise DcalcError(f"unknown delay calculator {calculator!r} (one of {', '.join(CALCULATORS)})")
    if not math.isfinite(clock_slew_ns) or clock_slew_ns <= 0:
        raise DcalcError(f"clock slew {clock_slew_ns} ns must be a positive number")
    if not libraries:
        raise DcalcError("no Liberty file given")
    for path in libraries:
        if not Path(path).is_file():
            raise DcalcError(f"Liberty file {path} is missing")
    missing = [sink for sink in tree.sinks if sink not in receivers]
    if missing:
        raise DcalcError(f"net {tree.name}: sink {missing[0]} has no receiver")
    tree, names = plain_names(tree, driver_pin)
    receivers = {plain: receivers[name] for plain, name in names.items() if name in receivers}
    other_outputs = {output: None if other is None else plain_names(other, output)[0]
                     for output, other in (other_outputs or {}).items()}

    # the cells as OpenSTA will link and time them
    read = [_library(path) for path in libraries]
    linked = _holding(read, driver_cell)[0]
    timed = _holding(read, driver_cell)[-1]
    _check_thresholds(timed)
    pins = linked.pins[driver_cell]
    if pins.get(driver_pin) != "output":
        raise DcalcError(f"{driver_pin} is not an output of {driver_cell} in {linked.path}")
    clocks = linked.clocks[driver_cell]
    if len(clocks) != 1:
        raise DcalcError(f"{driver_cell} has {len(clocks)} clock pins in {linked.path}, not one")
    from_pin, held = clocks[0], ""
    if related_pin is not None and related_pin != clocks[0]:
        if linked.latch_enables.get(driver_cell) != clocks[0]:
            raise DcalcError(f"{driver_cell} is no latch enabled by {clocks[0]} in {linked.path}, so only its "
                             f"clock arc is timed, not one from {related_pin}")
        if pins.get(related_pin) != "input":
            raise DcalcError(f"{related_pin} is not an input of {driver_cell} in {linked.path}")
        from_pin, held = related_pin, clocks[0]
    instance, pin = _split(tree.driver, tree.name)
    if pin != driver_pin:
        raise DcalcError(f"net {tree.name} is driven by {tree.driver}, not by a {driver_pin} pin")

    # the nets on the driver's outputs
    trees, outputs, sink_receivers = [tree], {driver_pin: tree.name}, {}
    for output, other in other_outputs.items():
        if output == driver_pin or pins.get(output) != "output":
            raise DcalcError(f"{output} is not another output of {driver_cell}")
        if other is None:
            continue
        copy, origin = _copy_for_output(other, instance, output)
        trees.append(copy)
        outputs[output] = copy.name
        sink_receivers.update(origin)
    every_receiver = {}
    for net in trees:
        for sink in net.sinks:
            original = sink_receivers.get(sink, sink)
            if original not in receivers:
                raise DcalcError(f"net {net.name}: sink {original} has no receiver")
            every_receiver[sink] = receivers[original]
    cell_pins = {driver_cell: pins}
    for sink, receiver in every_receiver.items():
        holder = _holding(read, receiver.cell)[0]
        if holder.pins[receiver.cell].get(receiver.pin) != "input":
            raise DcalcError(f"sink {sink}: {receiver.pin} is not an input of {receiver.cell} in {holder.path}")
        if sink.rpartition(DELIMITER)[2] != receiver.pin:
            raise DcalcError(f"sink {sink} is not the {receiver.pin} pin of its receiver {receiver.cell}")
        cell_pins[receiver.cell] = holder.pins[receiver.cell]

    # run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{TOP}.v"
    verilog.write_text(verilog_text(trees, driver_cell, outputs, cell_pins, every_receiver))
    spef = folder / f"{TOP}.spef"
    spef.write_text(spef_text(trees, TOP, "ipora dcalc"))
    liberty_list = folder / "liberty.list"
    liberty_list.write_text("".join(f"{Path(path).resolve()}\n" for path in libraries))
    env = {"IPORA_LIBERTY_LIST": str(liberty_list), "IPORA_VERILOG": str(verilog), "IPORA_TOP": TOP,
           "IPORA_SPEF": str(spef), "IPORA_NET": tree.name, "IPORA_DRIVER": instance,
           "IPORA_DRIVER_PIN": driver_pin, "IPORA_CLOCK_PIN": from_pin,
           "IPORA_CLOCK_PORT": f"{instance}_{from_pin}", "IPORA_CLOCK_SLEW_NS": f"{clock_slew_ns:.9g}",
           "IPORA_CALCULATOR": calculator, "IPORA_ENABLE_PORT": f"{instance}_{held}" if held else "none"}

    output, returncode = run_script(env, folder, timeout_s)
    judge(output, returncode, str(folder))
    found = _parse(output)
    result = _result(found, tree, expect_library)
    if result.driver_library != timed.name:
        raise DcalcError(f"OpenSTA lists the libraries so that {result.driver_library} times {driver_cell}, "
                         f"where their order gives {timed.name}")
    _check_tables(found, timed, driver_cell, from_pin, driver_pin)
    result.sinks = {names[sink]: values for sink, values in result.sinks.items()}
    result.pin_cap_ff = {names[sink]: values for sink, values in result.pin_cap_ff.items()}
    result.pin_library = {names[sink]: library for sink, library in result.pin_library.items()}
    return result


# parsing

@dataclass
class _Table:
    """The rows of a table around the point looked up: index_1 value and the values at the two index_2 points."""

    index_2: tuple[float, float] | None = None
    rows: list[tuple[float, float, float]] = field(default_factory=list)


@dataclass
class _Arc:
    cell: str
    from_pin: str
    to_pin: str
    to_edge: str
    ceff_pf: float | None = None
    tables: list[_Table] = field(default_factory=list)
    results: dict[str, float] = field(default_factory=dict)


@dataclass
class _Output:
    units: list[dict[str, str]] = field(default_factory=list)
    arcs: list[_Arc] = field(default_factory=list)
    calculator: str = ""
    libraries: list[tuple[str, bool]] = field(default_factory=list)
    driver: tuple[str, str, str] | None = None
    pins: dict[str, dict[str, tuple[float, float]]] = field(default_factory=dict)
    arc_pins: tuple[str, str] = ("", "")
    arc_delays: dict[str, float] = field(default_factory=dict)
    loads: dict[str, tuple[str, str, float, float, float]] = field(default_factory=dict)
    net: str = ""
    net_caps: dict[str, tuple[float, float]] = field(default_factory=dict)
    ended: bool = False


def _parse(text: str) -> _Output:
    """Every line of a good run, in order; a line that fits nothing raises with its number."""
    found = _Output()
    arc: _Arc | None = None
    table: _Table | None = None
    cell = ""
    section = ""

    for number, line in enumerate(text.splitlines(), 1):
        def fail(message: str):
            return DcalcError(f"output line {number}: {message}: {line.strip()!r}")

        if not line.strip():
            table = None
            continue
        unit = _UNIT.match(line)
        if unit and section in ("", "dcalc", "ours"):
            if unit[1] == "time":
                found.units.append({})
            if not found.units:
                raise fail("a unit before the time unit")
            found.units[-1][unit[1]] = unit[2]
            continue

        # report_dcalc
        if _LIBRARY.match(line) and not found.ended:
            section, cell, arc, table = "dcalc", "", None, None
            continue
        if section == "dcalc":
            if (match := _CELL.match(line)):
                cell = match[1]
                continue
            if _SENSE.match(line) or _TYPE.match(line) or _DOTS.match(line):
                continue
            if (match := _ARC.match(line)):
                arc = _Arc(cell, match[1], match[3], "rise" if match[4] == "^" else "fall")
                found.arcs.append(arc)
                table = None
                continue
        if section == "dcalc" and arc is not None:
            if _SCALE.match(line) or _PVT.match(line) or _TABLE_VALUE.match(line) or _WAVEFORM.match(line):
                continue
            if (match := _PI.match(line)):
                arc.ceff_pf = float(match[4])
                continue
            if _AXIS_1.match(line):
                table = _Table()
                arc.tables.append(table)
                continue
            if table is not None and _AXIS_2.match(line):
                continue
            if table is not None and (match := _INDEX_2.match(line)):
                table.index_2 = (float(match[1]), float(match[2]))
                continue
            if table is not None and _RULE.match(line):
                continue
            if table is not None and (match := _ROW.match(line)):
                table.rows.append((float(match[1]), float(match[2]), float(match[3])))
                continue
            if (match := _RESULT.match(line)):
                arc.results[match[1]] = float(match[2])
                continue

        # our own lines
        if line.startswith("dcalc "):
            if found.ended:
                raise fail("our line after dcalc end")
            section, arc, table = "ours", None, None
            if (match := _OURS_CALCULATOR.match(line)):
                found.calculator = match[1]
            elif (match := _OURS_LIBRARY.match(line)):
                if int(match[1]) != len(found.libraries) + 1:
                    raise fail("libraries out of order")
                found.libraries.append((match[2], match[3] == "holds"))
            elif (match := _OURS_DRIVER.match(line)):
                found.driver = (match[1], match[2], match[3])
            elif (match := _OURS_PIN.match(line)):
                edges = found.pins.setdefault(match[1], {})
                if match[2] in edges:
                    raise fail("a pin and edge given twice")
                edges[match[2]] = (float(match[3]), float(match[4]))
            elif (match := _OURS_ARC.match(line)):
                found.arc_pins = (match[1], match[2])
                found.arc_delays = {"rise": float(match[3]), "fall": float(match[4])}
            elif (match := _OURS_LOAD.match(line)):
                found.loads[match[1]] = (match[2], match[3], float(match[4]), float(match[5]), float(match[6]))
            elif _OURS_END.match(line):
                found.ended = True
            else:
                raise fail("not a line of sta/dcalc.tcl")
            continue

        # report_net
        if found.ended:
            if (match := _NET.match(line)):
                if found.net:
                    raise fail("a second report_net")
                found.net, section = match[1], "net"
                continue
            if section == "net":
                if (match := _CAPACITANCE.match(line)):
                    low = float(match[2])
                    found.net_caps[match[1].lower()] = (low, float(match[3]) if match[3] else low)
                    continue
                if _COUNT.match(line) or _PINS_HEADING.match(line) or _NET_PIN.match(line):
                    continue
        raise fail("OpenSTA printed a line that this parser does not know")
    return found


def _scaled(value: float) -> float:
    """ns to ps, or pF to fF, without the binary noise of the product."""
    return round(value * 1e3, 6)


def _expect(condition: bool, message: str):
    if not condition:
        raise DcalcError(message)


def _result(found: _Output, tree: RCTree, expect_library: str | None) -> DcalcResult:
    """The figures of a parsed run in ps and fF, with the wire delay rules applied."""
    _expect(found.ended, "the output has no dcalc end line, so the script stopped early")
    _expect(len(found.units) == 2, f"the output has {len(found.units)} report_units blocks, not two")
    _expect(found.units[0].get("time") == "1ns" and found.units[0].get("capacitance") == "1pF",
            f"report_dcalc ran in {found.units[0]}, not in 1ns and 1pF")
    _expect(found.units[1].get("time") == "1ps" and found.units[1].get("capacitance") == "1fF",
            f"our lines came in {found.units[1]}, not in 1ps and 1fF")
    calculator = found.calculator
    _expect(calculator in CALCULATORS, f"the output names calculator {calculator!r}")
    _expect(found.driver is not None, "the output names no driver")
    instance, cell, linked_library = found.driver
    driver_pin = tree.driver.replace(DELIMITER, DIVIDER)
    _expect(driver_pin.startswith(f"{instance}{DIVIDER}"),
            f"the output's driver {instance} does not drive {tree.driver}")

    # the library that times the driver, which need not be the one OpenSTA names
    holding = [name for name, holds in found.libraries if holds]
    _expect(bool(holding), f"no library read holds the driver cell {cell}")
    driver_library = holding[-1]
    notes = []
    if linked_library != driver_library:
        notes.append(f"OpenSTA names {linked_library} as the library of {instance} (the first read that holds "
                     f"{cell}) but times it with {driver_library} (the last)")
    if expect_library is not None and driver_library != expect_library:
        raise DcalcError(f"the driver {instance} ({cell}) is timed with library {driver_library}, not with "
                         f"{expect_library}; OpenSTA 3.1.0 times a cell with the last library read that holds it")

    # a sink without a finite figure keeps None and a note; the driver must have its figures
    unreached = [f"{pin} {edge}" for pin, edges in found.pins.items() for edge, values in edges.items()
                 if pin == driver_pin and not all(math.isfinite(value) for value in values)]
    unreached += [f"the driver arc {edge}" for edge, value in found.arc_delays.items() if not math.isfinite(value)]
    if unreached:
        raise DcalcError(f"{calculator} gives no finite arrival or slew at {', '.join(unreached)}")

    # driver arc from report_dcalc and the timing graph
    by_edge = {arc.to_edge: arc for arc in found.arcs}
    _expect(len(found.arcs) == 2 and set(by_edge) == set(EDGES),
            f"report_dcalc gave {len(found.arcs)} arcs, not one rise and one fall of {driver_pin}")
    _expect(driver_pin in found.pins and set(found.pins[driver_pin]) == set(EDGES),
            f"the output has no arrival and slew of the driver pin {driver_pin}")
    _expect(set(found.arc_delays) == set(EDGES), "the output has no graph delay of the driver arc")
    clock_pin, arc_pin = found.arc_pins
    _expect(arc_pin == driver_pin, f"the output gives the graph delay of an arc to {arc_pin}, not to {driver_pin}")
    names = (cell, clock_pin.rpartition(DIVIDER)[2], driver_pin.rpartition(DIVIDER)[2])
    driver = {}
    for edge in EDGES:
        arc = by_edge[edge]
        _expect((arc.cell, arc.from_pin, arc.to_pin) == names,
                f"report_dcalc's {edge} arc is {arc.cell} {arc.from_pin} to {arc.to_pin}, not {' '.join(names)}")
        _expect({"Delay", "Slew"} <= set(arc.results), f"report_dcalc's {edge} arc lacks its delay or slew")
        arrival, slew = found.pins[driver_pin][edge]
        # the related pin's edge that launched this one: a clock gate's falling output comes from the
        # clock's falling edge, half a period after the rising one
        driver[edge] = {"delay_ps": found.arc_delays[edge], "slew_ps": slew, "arrival_ps": arrival,
                        "launch_ps": arrival - found.arc_delays[edge],
                        "report_delay_ps": _scaled(arc.results["Delay"]),
                        "report_slew_ps": _scaled(arc.results["Slew"]),
                        "ceff_ff": None if arc.ceff_pf is None else _scaled(arc.ceff_pf)}

    # sinks
    expected = {sink.replace(DELIMITER, DIVIDER): sink for sink in tree.sinks}
    loads = set(found.loads)
    _expect(loads == set(expected), f"OpenSTA's loads of net {tree.name} are {sorted(loads)}, "
                                    f"the tree's sinks {sorted(expected)}")
    sinks, pin_cap, pin_library, zeros, missing = {}, {}, {}, [], []
    for pin, sink in expected.items():
        _expect(pin in found.pins and set(found.pins[pin]) == set(EDGES), f"the output has no arrival of sink {pin}")
        resistive = sum(tree.r_ohm[node] for node in tree.path(tree.sinks[sink])) > 0
        sinks[sink] = {}
        for edge in EDGES:
            arrival, slew = found.pins[pin][edge]
            if not (math.isfinite(arrival) and math.isfinite(slew)):
                missing.append(f"{sink} {edge} (arrival {arrival}, slew {slew})")
                sinks[sink][edge] = {"arrival_ps": None, "from_launch_ps": None, "wire_delay_ps": None,
                                     "slew_ps": None}
                continue
            wire = arrival - driver[edge]["arrival_ps"]
            if wire == 0.0 and resistive:
                zeros.append(f"{sink} {edge}")
            sinks[sink][edge] = {"arrival_ps": arrival, "from_launch_ps": arrival - driver[edge]["launch_ps"],
                                 "wire_delay_ps": round(wire, 6), "slew_ps": slew}
        _, library, rise, low, high = found.loads[pin]
        # the property comes with six decimals, the range with nine
        _expect(0 < low and low - 1e-6 <= rise <= high + 1e-6,
                f"the capacitance of {pin} ({rise} fF) is not within {low} to {high} fF")
        pin_cap[sink] = {"min": low, "max": high, "rise": rise}
        pin_library[sink] = library
    if zeros:
        known = f": {TWO_POLE_FAULT}" if calculator == "dmp_ceff_two_pole" else ""
        notes.append(f"{calculator} gives a wire delay of exactly zero on resistive net {tree.name} at "
                     f"{', '.join(zeros)}{known}; the zero is this calculator's figure")
    if missing:
        notes.append(f"{calculator} gives no finite figure at {', '.join(missing)}; these sinks have no figure "
                     f"of this calculator")

    # load seen on the net
    _expect(found.net == tree.name, f"the output reports net {found.net!r}, not {tree.name}")
    _expect(set(found.net_caps) == {"pin", "wire", "total"}, f"report_net of {tree.name} lacks a capacitance line")
    wire = found.net_caps["wire"]
    _expect(abs(wire[0] - tree.total_cap_ff) <= 1e-4 * max(1.0, tree.total_cap_ff),
            f"OpenSTA sees {wire[0]} fF of wire on {tree.name}, the SPEF holds {tree.total_cap_ff:.6g} fF")
    return DcalcResult(calculator, driver, sinks, pin_cap, dict(found.net_caps), driver_library, notes, pin_library)


def parse_output(text: str, tree: RCTree, expect_library: str | None = None, returncode: int = 0) -> DcalcResult:
    """The figures of one run's output for tree, judged and parsed as run_dcalc does."""
    judge(text, returncode)
    return _result(_parse(text), tree, expect_library)


# checks against the Liberty

def _check_thresholds(library: _Library):
    for name, value in THRESHOLDS.items():
        stated = library.attributes.get(name)
        try:
            matches = stated is not None and float(stated) == value
        except ValueError:
            matches = False
        if not matches:
            raise DcalcError(f"{library.path}: {name} is {stated}, but the figures are stated with it at {value:g}")


def _check_tables(found: _Output, library: _Library, cell: str, clock_pin: str, driver_pin: str):
    """The table rows that report_dcalc printed must be those of the library we say the driver is timed with."""
    try:
        tables = liberty.cell_tables(library.path, cell)
    except liberty.LibertyError as error:
        raise DcalcError(f"cannot read the tables of {cell}: {error}") from None
    for arc in found.arcs:
        quantities = (f"cell_{arc.to_edge}", f"{arc.to_edge}_transition")
        _expect(len(arc.tables) == 2, f"report_dcalc printed {len(arc.tables)} tables for the {arc.to_edge} arc")
        for printed, quantity in zip(arc.tables, quantities):
            candidates = [table for (pin, related, _, kind), table in tables.items()
                          if pin == driver_pin and related == clock_pin and kind == quantity]
            if not any(_rows_match(printed, table) for table in candidates):
                raise DcalcError(f"the {quantity} rows that OpenSTA printed for {cell} are not those of "
                                 f"{library.name} ({library.path})")


def _rows_match(printed: _Table, table) -> bool:
    if printed.index_2 is None or not printed.rows:
        return False

    def position(index, value):
        near = [k for k, x in enumerate(index) if abs(x - value) <= TABLE_TOLERANCE]
        return near[0] if near else None

    columns = [position(table.index_2, value) for value in printed.index_2]
    if None in columns:
        return False
    for index_1, *values in printed.rows:
        row = position(table.index_1, index_1)
        if row is None:
            return False
        if any(abs(table.values[row][column] - value) > TABLE_TOLERANCE for column, value in zip(columns, values)):
            return False
    return True
