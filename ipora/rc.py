"""RC trees and their SPEF form.

A net is a tree rooted at its driver pin, with a resistor on the edge from each node to its
parent and a grounded capacitor at each node. Values are kept in SPEF's units (ohm and fF) at
the reference temperature. The reader takes the subset of IEEE 1481 SPEF that our generator
writes and that OpenSTA reads: name maps, coupling capacitors, inductance and reduced nets are
refused with the file and line, and so are loops, floating nodes and nets without one driver.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

T_UNITS = {"NS": 1e3, "PS": 1.0}
C_UNITS = {"PF": 1e3, "FF": 1.0}
R_UNITS = {"KOHM": 1e3, "OHM": 1.0}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
TOTAL_CAP_TOLERANCE = 1e-5

_HEADER_STRINGS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
_HEADER_WORDS = ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
_UNSUPPORTED = ("*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*PORTS", "*PHYSICAL_PORTS", "*DEFINE",
                "*PDEFINE", "*VARIATION_PARAMETERS", "*R_NET", "*R_PNET", "*D_PNET", "*INDUC", "*RC")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpefError(ValueError):
    pass


@dataclass
class RCTree:
    """One net: nodes in order from the driver, each after its parent."""

    name: str
    driver: str
    nodes: list[str]
    parent: list[int]
    r_ohm: list[float]
    c_ff: list[float]
    sinks: dict[str, int]
    comments: list[str] = field(default_factory=list)

    def __post_init__(self):
        count = len(self.nodes)
        if not (len(self.parent) == len(self.r_ohm) == len(self.c_ff) == count) or count == 0:
            raise SpefError(f"net {self.name}: nodes, parents, resistors and capacitors differ in number")
        if self.nodes[0] != self.driver or self.parent[0] != -1:
            raise SpefError(f"net {self.name}: the first node must be the driver {self.driver}")
        if len(set(self.nodes)) != count:
            raise SpefError(f"net {self.name}: a node name is used twice")
        for k in range(1, count):
            if not 0 <= self.parent[k] < k:
                raise SpefError(f"net {self.name}: node {self.nodes[k]} comes before its parent")
        for k in range(count):
            for kind, value in (("resistance", self.r_ohm[k]), ("capacitance", self.c_ff[k])):
                if not math.isfinite(value) or value < 0:
                    raise SpefError(f"net {self.name}: {kind} {value} at node {self.nodes[k]} is not a finite value >= 0")
        if not self.sinks:
            raise SpefError(f"net {self.name} has no sink")
        for pin, node in self.sinks.items():
            if not 0 < node < count:
                raise SpefError(f"net {self.name}: sink {pin} is not a node of the tree")

    @property
    def total_cap_ff(self) -> float:
        return math.fsum(self.c_ff)

    @property
    def total_res_ohm(self) -> float:
        return math.fsum(self.r_ohm)

    def children(self) -> list[list[int]]:
        found = [[] for _ in self.nodes]
        for k in range(1, len(self.nodes)):
            found[self.parent[k]].append(k)
        return found

    def path(self, node: int) -> list[int]:
        """Nodes from the driver to node, both included."""
        found = [node]
        while self.parent[found[-1]] != -1:
            found.append(self.parent[found[-1]])
        return found[::-1]

    def scaled(self, factor: float) -> "RCTree":
        """The same tree with every resistance multiplied by factor."""
        return RCTree(self.name, self.driver, list(self.nodes), list(self.parent),
                      [r * factor for r in self.r_ohm], list(self.c_ff), dict(self.sinks), list(self.comments))


# writing

def _value(x: float) -> str:
    return f"{x:.6g}"


def spef_text(trees: list[RCTree], design: str, program: str) -> str:
    """A SPEF file of the trees in 1 PS, 1 FF and 1 OHM."""
    comments = [line for tree in trees for line in tree.comments]
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "IPORA"',
             f'*PROGRAM "{program}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    lines += [f"// {line}" for line in comments]
    for tree in trees:
        lines += ["", f"*D_NET {tree.name} {_value(tree.total_cap_ff)}", "*CONN", f"*I {tree.driver} O"]
        lines += [f"*I {pin} I" for pin in tree.sinks]
        lines.append("*CAP")
        caps = [(node, c) for node, c in zip(tree.nodes, tree.c_ff) if c > 0]
        lines += [f"{n} {node} {_value(c)}" for n, (node, c) in enumerate(caps, 1)]
        if len(tree.nodes) > 1:
            lines.append("*RES")
            lines += [f"{k} {tree.nodes[tree.parent[k]]} {tree.nodes[k]} {_value(tree.r_ohm[k])}"
                      for k in range(1, len(tree.nodes))]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(path: Path, trees: list[RCTree], design: str, program: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spef_text(trees, design, program))
    return path


# reading

@dataclass
class _Net:
    name: str
    line: int
    total: float
    driver: str | None = None
    driver_line: int = 0
    sinks: list[str] = field(default_factory=list)
    caps: dict[str, float] = field(default_factory=dict)
    res: list[tuple[str, str, float, int]] = field(default_factory=list)
    first_seen: dict[str, int] = field(default_factory=dict)
    section: str = ""


def read_spef(path) -> list[RCTree]:
    """Every *D_NET of a SPEF file as a tree; anything the reader does not take raises with its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpefError(f"SPEF file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot read ({error})") from None

    def fail(number, message):
        return SpefError(f"{path}:{number}: {message}")

    units: dict[str, float] = {}
    delimiter = ":"
    seen: set[str] = set()
    comments: list[str] = []
    trees: list[RCTree] = []
    net: _Net | None = None

    def number(word, line):
        if not _NUMBER.match(word):
            raise fail(line, f"{word!r} is not a number")
        return float(word)

    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("//"):
            comments.append(line[2:].strip())
            continue
        line = line.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].upper()

        if keyword in _UNSUPPORTED:
            raise fail(line_number, f"{words[0]} is not supported by this reader")
        if net is None:
            if keyword in _HEADER_STRINGS + _HEADER_WORDS:
                if keyword in seen:
                    raise fail(line_number, f"{words[0]} is given twice")
                seen.add(keyword)
                if keyword == "*DELIMITER":
                    if len(words) != 2 or len(words[1]) != 1:
                        raise fail(line_number, "*DELIMITER takes one character")
                    delimiter = words[1]
                continue
            if keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                table = {"*T_UNIT": T_UNITS, "*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS, "*L_UNIT": L_UNITS}[keyword]
                if len(words) != 3 or words[2].upper() not in table:
                    raise fail(line_number, f"unit {' '.join(words[1:])!r} of {words[0]} is not supported "
                                            f"(one of {', '.join(table)})")
                units[keyword] = number(words[1], line_number) * table[words[2].upper()]
                if units[keyword] <= 0:
                    raise fail(line_number, f"{words[0]} must be positive")
                continue
            if keyword == "*D_NET":
                missing = [unit for unit in ("*T_UNIT", "*C_UNIT", "*R_UNIT") if unit not in units]
                if missing:
                    raise fail(line_number, f"*D_NET before {', '.join(missing)}")
                if len(words) != 3:
                    raise fail(line_number, "*D_NET takes a net name and its total capacitance")
                if any(tree.name == words[1] for tree in trees):
                    raise fail(line_number, f"net {words[1]} is given twice")
                net = _Net(words[1], line_number, number(words[2], line_number) * units["*C_UNIT"])
                continue
            raise fail(line_number, f"cannot read {line!r} outside a *D_NET")

        if keyword in ("*CONN", "*CAP", "*RES"):
            order = ("", "*CONN", "*CAP", "*RES")
            if len(words) != 1 or order.index(keyword) <= order.index(net.section):
                raise fail(line_number, f"{words[0]} out of place in net {net.name}")
            if keyword == "*CAP" and net.section != "*CONN":
                raise fail(line_number, f"net {net.name} has no *CONN section")
            net.section = keyword
            continue
        if keyword == "*END":
            if len(words) != 1:
                raise fail(line_number, "*END takes nothing")
            trees.append(_build(net, path, comments, delimiter))
            comments = []
            net = None
            continue

        if net.section == "*CONN":
            if keyword not in ("*I", "*P") or len(words) < 3:
                raise fail(line_number, f"cannot read connection {line!r}")
            name, direction = words[1], words[2].upper()
            if direction not in ("I", "O", "B"):
                raise fail(line_number, f"direction {words[2]!r} of {name} is not I, O or B")
            if direction == "B":
                raise fail(line_number, f"bidirectional pin {name} is not supported")
            if len(words) > 3 and words[3].upper() not in ("*C", "*L", "*S", "*D"):
                raise fail(line_number, f"cannot read connection {line!r}")
            drives = (direction == "O") if keyword == "*I" else (direction == "I")
            if name in net.first_seen:
                raise fail(line_number, f"pin {name} is connected twice")
            net.first_seen[name] = line_number
            if drives:
                if net.driver is not None:
                    raise fail(line_number, f"net {net.name} has a second driver {name} (first {net.driver})")
                net.driver, net.driver_line = name, line_number
            else:
                net.sinks.append(name)
        elif net.section == "*CAP":
            if len(words) == 4:
                raise fail(line_number, f"coupling capacitance {words[1]} is not supported by this reader")
            if len(words) != 3:
                raise fail(line_number, f"cannot read capacitor {line!r}")
            node, value = _node(words[1], net, delimiter, fail, line_number), number(words[2], line_number)
            if value < 0:
                raise fail(line_number, f"capacitance {value} is negative")
            net.first_seen.setdefault(node, line_number)
            net.caps[node] = net.caps.get(node, 0.0) + value * units["*C_UNIT"]
        elif net.section == "*RES":
            if len(words) != 4:
                raise fail(line_number, f"cannot read resistor {line!r}")
            a = _node(words[1], net, delimiter, fail, line_number)
            b = _node(words[2], net, delimiter, fail, line_number)
            value = number(words[3], line_number)
            if value < 0:
                raise fail(line_number, f"resistance {value} is negative")
            if a == b:
                raise fail(line_number, f"resistor {words[0]} connects {a} to itself")
            net.first_seen.setdefault(a, line_number)
            net.first_seen.setdefault(b, line_number)
            net.res.append((a, b, value * units["*R_UNIT"], line_number))
        else:
            raise fail(line_number, f"cannot read {line!r} before *CONN")

    if net is not None:
        raise fail(net.line, f"net {net.name} has no *END")
    if not trees:
        raise SpefError(f"{path}: no *D_NET")
    return trees


def _node(word: str, net: _Net, delimiter: str, fail, line: int) -> str:
    """A node is a connected pin, or the net's own name with a delimiter and a number."""
    if word in net.first_seen and word in ([net.driver] + net.sinks):
        return word
    stem, sep, suffix = word.rpartition(delimiter)
    if sep and stem == net.name and suffix.isdigit():
        return word
    raise fail(line, f"node {word} is neither a connected pin nor an internal node {net.name}{delimiter}N")


def _build(net: _Net, path, comments: list[str], delimiter: str) -> RCTree:
    def fail(number, message):
        return SpefError(f"{path}:{number}: {message}")

    if net.driver is None:
        raise fail(net.line, f"net {net.name} has no driver")
    if not net.sinks:
        raise fail(net.line, f"net {net.name} has no sink")
    total = math.fsum(net.caps.values())
    if abs(total - net.total) > TOTAL_CAP_TOLERANCE * max(1.0, total):
        raise fail(net.line, f"net {net.name} states {net.total:g} fF in all but its capacitors add up to {total:g} fF")

    # union of resistors into a tree grown from the driver
    neighbours: dict[str, list[tuple[str, float, int]]] = {}
    parent_of: dict[str, str] = {}
    for a, b, value, line in net.res:
        root_a, root_b = _find(parent_of, a), _find(parent_of, b)
        if root_a == root_b:
            raise fail(line, f"resistor {a} - {b} closes a loop in net {net.name}")
        parent_of[root_a] = root_b
        neighbours.setdefault(a, []).append((b, value, line))
        neighbours.setdefault(b, []).append((a, value, line))

    nodes, parent, r_ohm = [net.driver], [-1], [0.0]
    position = {net.driver: 0}
    frontier = [net.driver]
    while frontier:
        here = frontier.pop(0)
        for there, value, _ in neighbours.get(here, []):
            if there in position:
                continue
            position[there] = len(nodes)
            nodes.append(there)
            parent.append(position[here])
            r_ohm.append(value)
            frontier.append(there)
    floating = sorted((line, node) for node, line in net.first_seen.items() if node not in position)
    if floating:
        line, node = floating[0]
        raise fail(line, f"node {node} of net {net.name} has no resistive path to the driver {net.driver}")
    c_ff = [net.caps.get(node, 0.0) for node in nodes]
    return RCTree(net.name, net.driver, nodes, parent, r_ohm, c_ff,
                  {pin: position[pin] for pin in net.sinks}, list(comments))


def _find(parent_of: dict[str, str], node: str) -> str:
    while node in parent_of:
        node = parent_of[node]
    return node
