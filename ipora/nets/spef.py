"""RC trees and their SPEF form.

A net is a tree rooted at its driver pin, with a resistor on the edge from each node to its
parent and a grounded capacitor at each node, in ohm and fF at the reference temperature. The
reader takes SPEF as our generator and the OpenROAD flow write it, name map, ports, *D cells and
coupling capacitors included; a coupling capacitor is grounded at its full value on this net's
node and counted. The whole file is parsed first, and anything the reader does not take raises
with the file and line; a net is built into a tree only when it is asked for, or all of them.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ipora.nets.rc import RCTree, SpefError, TOTAL_CAP_TOLERANCE

T_UNITS = {"NS": 1e3, "PS": 1.0}
C_UNITS = {"PF": 1e3, "FF": 1.0}
R_UNITS = {"KOHM": 1e3, "OHM": 1.0}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

NAMES_LISTED = 5

_HEADER_STRINGS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
_HEADER_WORDS = ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")
_UNIT_WORDS = ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
_SECTIONS = ("*NAME_MAP", "*PORTS", "*PHYSICAL_PORTS", "*POWER_NETS", "*GROUND_NETS")
_NET_WORDS = ("*D_NET", "*CONN", "*CAP", "*RES", "*END", "*I", "*P", "*N")
_ATTRIBUTES = ("*C", "*L", "*S", "*D", "*V")
_UNSUPPORTED = ("*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS", "*R_NET", "*R_PNET", "*D_PNET", "*INDUC", "*RC")
_KNOWN = _HEADER_STRINGS + _HEADER_WORDS + _UNIT_WORDS + _SECTIONS + _NET_WORDS + _ATTRIBUTES
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_QUOTED = re.compile(r'"(?:[^"\\]|\\.)*"')
_ESCAPE = re.compile(r"\\(.)")
_MAPPED = re.compile(r"^\*(\d+)(.*)$")
_PLAIN = re.compile(r"[A-Za-z0-9_]")
_BUS_BIT = re.compile(r"\[[0-9]+\]$")


def _value(x: float) -> str:
    return f"{x:.6g}"


def _escaped(name: str) -> str:
    """A name with a backslash before each character other than a letter, digit or _, except the
    hierarchy divider / and a bus bit [N] at the end of a level (a guess: the reader removes the
    escapes, so a[0] as a bus bit and a\\[0\\] as a name of its own both come back as a[0])."""
    levels = []
    for level in name.split("/"):
        bit = _BUS_BIT.search(level)
        body, tail = (level[:bit.start()], bit.group()) if bit else (level, "")
        levels.append("".join(c if _PLAIN.fullmatch(c) else "\\" + c for c in body) + tail)
    return "/".join(levels)


def _escaped_node(name: str) -> str:
    """A pin or internal node: the last : is the delimiter."""
    stem, sep, tail = name.rpartition(":")
    return f"{_escaped(stem)}:{_escaped(tail)}" if sep else _escaped(name)


def spef_text(trees: list[RCTree], design: str, program: str) -> str:
    """A SPEF file of the trees in 1 PS, 1 FF and 1 OHM.

    A pin with a cell gets *D cell; a pin without the : delimiter is taken for a port (*P)."""
    comments = [line for tree in trees for line in tree.comments]
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "IPORA"',
             f'*PROGRAM "{program}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    lines += [f"// {line}" for line in comments]

    def connection(tree: RCTree, pin: str, drives: bool) -> str:
        cell = f" *D {tree.cells[pin]}" if pin in tree.cells else ""
        if ":" not in pin:
            return f"*P {_escaped(pin)} {'I' if drives else 'O'}{cell}"
        return f"*I {_escaped_node(pin)} {'O' if drives else 'I'}{cell}"

    for tree in trees:
        lines += ["", f"*D_NET {_escaped(tree.name)} {_value(tree.total_cap_ff)}", "*CONN",
                  connection(tree, tree.driver, True)]
        lines += [connection(tree, pin, False) for pin in tree.sinks]
        lines.append("*CAP")
        caps = [(node, c) for node, c in zip(tree.nodes, tree.c_ff) if c > 0]
        lines += [f"{n} {_escaped_node(node)} {_value(c)}" for n, (node, c) in enumerate(caps, 1)]
        if len(tree.nodes) > 1:
            lines.append("*RES")
            lines += [f"{k} {_escaped_node(tree.nodes[tree.parent[k]])} {_escaped_node(tree.nodes[k])} "
                      f"{_value(tree.r_ohm[k])}" for k in range(1, len(tree.nodes))]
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
    comments: list[str]
    conns: list[tuple[str, str, str, int]] = field(default_factory=list)   # name, *I or *P, direction, line
    pins: dict[str, int] = field(default_factory=dict)
    cells: dict[str, str] = field(default_factory=dict)
    caps: dict[str, float] = field(default_factory=dict)
    res: list[tuple[str, str, float, int]] = field(default_factory=list)
    first_seen: dict[str, int] = field(default_factory=dict)
    coordinates: dict[str, tuple[float, float, int]] = field(default_factory=dict)   # x, y, line
    section: str = ""
    coupling_count: int = 0
    coupling_ff: float = 0.0


@dataclass
class _File:
    path: Path
    delimiter: str
    nets: dict[str, _Net]


@dataclass
class _Reader:
    """What one pass over a SPEF file has read so far, and the line at hand."""

    path: Path
    units: dict[str, float] = field(default_factory=dict)
    delimiter: str = ":"
    divider: str = "/"
    seen: set[str] = field(default_factory=set)
    comments: list[str] = field(default_factory=list)    # // lines for the next *D_NET
    name_map: dict[int, str] = field(default_factory=dict)
    ports: dict[str, str] | None = None
    nets: dict[str, _Net] = field(default_factory=dict)
    net: _Net | None = None
    section: str = ""                   # the top-level section whose entries follow
    line_number: int = 0
    line: str = ""
    words: list[str] = field(default_factory=list)
    keyword: str = ""

    def fail(self, message: str, line_number: int | None = None) -> SpefError:
        return SpefError(f"{self.path}:{self.line_number if line_number is None else line_number}: {message}")

    def number(self, word: str) -> float:
        if not _NUMBER.match(word):
            raise self.fail(f"{word!r} is not a number")
        return float(word)


def _is_keyword(word: str) -> bool:
    return len(word) > 1 and word[0] == "*" and (word[1].isalpha() or word[1] == "_")


def _unescape(name: str) -> str:
    return _ESCAPE.sub(r"\1", name)


def _strip_comment(line: str) -> str:
    """The line up to a // that is neither quoted nor escaped."""
    quoted, k = False, 0
    while k < len(line):
        if line[k] == "\\":
            k += 2
            continue
        if line[k] == '"':
            quoted = not quoted
        elif not quoted and line.startswith("//", k):
            return line[:k]
        k += 1
    return line


def _listed(names: list[str]) -> str:
    shown = ", ".join(names[:NAMES_LISTED])
    return shown + (f" and {len(names) - NAMES_LISTED} more" if len(names) > NAMES_LISTED else "")


def _parse(path) -> _File:
    """Every line of a SPEF file read and checked; the nets are kept for building."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpefError(f"SPEF file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot read ({error})") from None

    reader = _Reader(path)
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("//"):
            reader.comments.append(line[2:].strip())
            continue
        line = _strip_comment(line).strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].upper() if _is_keyword(words[0]) else ""
        reader.line_number, reader.line, reader.words, reader.keyword = line_number, line, words, keyword

        if keyword in _UNSUPPORTED:
            raise reader.fail(f"{words[0]} is not supported by this reader")
        if keyword and keyword not in _KNOWN:
            raise reader.fail(f"unknown keyword {words[0]}")
        if reader.net is not None:
            _net_line(reader)
        else:
            _top_line(reader)

    if reader.net is not None:
        raise reader.fail(f"net {reader.net.name} has no *END", reader.net.line)
    if not reader.nets:
        raise SpefError(f"{path}: no *D_NET")
    return _File(path, reader.delimiter, reader.nets)


# names and attributes

def _par_value(reader: _Reader, word: str) -> None:
    """A number or a triplet min:typ:max, read for its form only."""
    for part in (word.split(":") if word.count(":") == 2 else [word]):
        reader.number(part)


def _expand(reader: _Reader, word: str) -> str:
    """A name as written, *N and *N:suffix through the name map, escapes removed."""
    found = _MAPPED.match(word)
    if found:
        index, rest = int(found.group(1)), found.group(2)
        if rest and rest[0] not in (reader.delimiter, reader.divider):
            raise reader.fail(f"cannot read name {word!r}")
        if index not in reader.name_map:
            where = "the *NAME_MAP" if "*NAME_MAP" in reader.seen else "a *NAME_MAP, which the file does not have"
            raise reader.fail(f"name *{index} of {word} is not in {where}")
        word = reader.name_map[index] + rest
    elif word.startswith("*"):
        raise reader.fail(f"cannot read name {word!r}")
    return _unescape(word)


def _attributes(reader: _Reader, words: list[str], what: str):
    """The *C, *L, *S and *D of a connection or port, checked for their fields; the cell and
    the *C coordinates, each or None."""
    counts = {"*C": (2,), "*L": (1,), "*S": (2, 4), "*D": (1,)}
    found: dict[str, list[str]] = {}
    k = 0
    while k < len(words):
        key = words[k].upper()
        if key not in counts:
            raise reader.fail(f"cannot read {words[k]!r} in {what}: attributes are *C, *L, *S and *D")
        if key in found:
            raise reader.fail(f"{words[k]} is given twice in {what}")
        end = k + 1
        while end < len(words) and not _is_keyword(words[end]):
            end += 1
        values = words[k + 1:end]
        if len(values) not in counts[key]:
            wanted = " or ".join(str(n) for n in counts[key])
            raise reader.fail(f"{words[k]} takes {wanted} values in {what}, not {len(values)}")
        for value in values if key == "*C" else []:
            reader.number(value)
        for value in values if key in ("*L", "*S") else []:
            _par_value(reader, value)
        found[key] = values
        k = end

    cell = _expand(reader, found["*D"][0]) if "*D" in found else None
    place = tuple(float(value) for value in found["*C"]) if "*C" in found else None
    return cell, place


# header and top-level sections

def _top_line(reader: _Reader) -> None:
    """A line outside any *D_NET: the header, a section keyword or an entry of the section."""
    keyword, section = reader.keyword, reader.section
    if keyword in _HEADER_STRINGS + _HEADER_WORDS + _UNIT_WORDS:
        _header(reader)
    elif keyword in _SECTIONS:
        _section(reader)
    elif keyword == "*D_NET":
        _d_net(reader)
    elif keyword:
        raise reader.fail(f"{reader.words[0]} outside a *D_NET")
    elif section == "*NAME_MAP":
        _name_map_entry(reader)
    elif section in ("*PORTS", "*PHYSICAL_PORTS"):
        _port(reader)
    elif section in ("*POWER_NETS", "*GROUND_NETS"):
        _supply_nets(reader)
    else:
        raise reader.fail(f"cannot read {reader.line!r} outside a *D_NET")


def _header(reader: _Reader) -> None:
    keyword, words = reader.keyword, reader.words
    if reader.section or reader.nets:
        raise reader.fail(f"{words[0]} after the header")
    if keyword in reader.seen:
        raise reader.fail(f"{words[0]} is given twice")
    reader.seen.add(keyword)

    if keyword in _HEADER_STRINGS:
        strings = reader.line[len(words[0]):].strip()
        count = len(_QUOTED.findall(strings))
        if _QUOTED.sub("", strings).strip() or count == 0 or (count > 1 and keyword != "*DESIGN_FLOW"):
            wanted = "quoted strings" if keyword == "*DESIGN_FLOW" else "one quoted string"
            raise reader.fail(f"{words[0]} takes {wanted}")
    elif keyword in ("*DIVIDER", "*DELIMITER"):
        if len(words) != 2 or len(words[1]) != 1:
            raise reader.fail(f"{words[0]} takes one character")
        if keyword == "*DELIMITER":
            reader.delimiter = words[1]
        else:
            reader.divider = words[1]
    elif keyword == "*BUS_DELIMITER":
        if len(words) not in (2, 3) or len("".join(words[1:])) not in (1, 2):
            raise reader.fail("*BUS_DELIMITER takes one or two characters")
    else:
        _unit(reader)


def _unit(reader: _Reader) -> None:
    keyword, words = reader.keyword, reader.words
    table = {"*T_UNIT": T_UNITS, "*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS, "*L_UNIT": L_UNITS}[keyword]
    if len(words) != 3 or words[2].upper() not in table:
        raise reader.fail(f"unit {' '.join(words[1:])!r} of {words[0]} is not supported "
                          f"(one of {', '.join(table)})")
    reader.units[keyword] = reader.number(words[1]) * table[words[2].upper()]
    if reader.units[keyword] <= 0:
        raise reader.fail(f"{words[0]} must be positive")


def _section(reader: _Reader) -> None:
    """*NAME_MAP, *PORTS, *PHYSICAL_PORTS, *POWER_NETS or *GROUND_NETS, whose entries follow."""
    keyword, words = reader.keyword, reader.words
    if keyword in reader.seen:
        raise reader.fail(f"{words[0]} is given twice")
    if reader.nets:
        raise reader.fail(f"{words[0]} after the first *D_NET")
    reader.seen.add(keyword)
    reader.section = keyword
    if keyword in ("*PORTS", "*PHYSICAL_PORTS") and reader.ports is None:
        reader.ports = {}

    # only the supply nets may start on the keyword's line
    if len(words) > 1 and keyword not in ("*POWER_NETS", "*GROUND_NETS"):
        raise reader.fail(f"{words[0]} takes its entries on the lines that follow")
    for word in words[1:]:
        _expand(reader, word)


def _name_map_entry(reader: _Reader) -> None:
    words = reader.words
    found = _MAPPED.match(words[0])
    if len(words) != 2 or not found or found.group(2) or words[1].startswith("*"):
        raise reader.fail(f"cannot read name map entry {reader.line!r}")
    index = int(found.group(1))
    if index in reader.name_map:
        raise reader.fail(f"name *{index} is mapped twice")
    reader.name_map[index] = words[1]


def _port(reader: _Reader) -> None:
    words = reader.words
    if len(words) < 2:
        raise reader.fail(f"cannot read port {reader.line!r}")
    name, direction = _expand(reader, words[0]), words[1].upper()
    if direction not in ("I", "O", "B"):
        raise reader.fail(f"direction {words[1]!r} of port {name} is not I, O or B")
    if name in reader.ports:
        raise reader.fail(f"port {name} is given twice")
    _attributes(reader, words[2:], f"port {name}")
    reader.ports[name] = direction


def _supply_nets(reader: _Reader) -> None:
    for word in reader.words:
        _expand(reader, word)


# one *D_NET

def _d_net(reader: _Reader) -> None:
    """The *D_NET line, which opens the net."""
    words = reader.words
    reader.section = "*D_NET"
    missing = [unit for unit in ("*T_UNIT", "*C_UNIT", "*R_UNIT") if unit not in reader.units]
    if missing:
        raise reader.fail(f"*D_NET before {', '.join(missing)}")
    if len(words) == 5 and words[3].upper() == "*V":
        reader.number(words[4])
    elif len(words) != 3:
        raise reader.fail("*D_NET takes a net name and its total capacitance")

    name = _expand(reader, words[1])
    if name in reader.nets:
        raise reader.fail(f"net {name} is given twice (first at line {reader.nets[name].line})")
    total = reader.number(words[2]) * reader.units["*C_UNIT"]
    reader.net = _Net(name, reader.line_number, total, reader.comments)
    reader.comments = []


def _net_line(reader: _Reader) -> None:
    """A line of the open net: *CONN, *CAP, *RES, *END or an entry of the net's section."""
    net, keyword, words = reader.net, reader.keyword, reader.words
    if keyword in ("*CONN", "*CAP", "*RES"):
        _net_section(reader)
        return
    if keyword == "*END":
        if len(words) != 1:
            raise reader.fail("*END takes nothing")
        reader.nets[net.name] = net
        reader.net = None
        return

    # keywords that do not belong here
    if keyword == "*D_NET":
        raise reader.fail(f"net {net.name} of line {net.line} has no *END before this *D_NET")
    if keyword in _HEADER_STRINGS + _HEADER_WORDS + _UNIT_WORDS + _SECTIONS:
        raise reader.fail(f"{words[0]} inside net {net.name} of line {net.line}, which has no *END")
    if keyword and (keyword not in ("*I", "*P", "*N") or net.section != "*CONN"):
        raise reader.fail(f"{words[0]} out of place in net {net.name}")

    if keyword == "*N":
        _internal_node(reader)
    elif net.section == "*CONN":
        _connection(reader)
    elif net.section == "*CAP":
        _capacitor(reader)
    elif net.section == "*RES":
        _resistor(reader)
    else:
        raise reader.fail(f"cannot read {reader.line!r} before *CONN")


def _net_section(reader: _Reader) -> None:
    """*CONN, *CAP or *RES, each once and in that order, *CONN first."""
    net, keyword, words = reader.net, reader.keyword, reader.words
    order = ("", "*CONN", "*CAP", "*RES")
    if len(words) != 1 or order.index(keyword) <= order.index(net.section):
        raise reader.fail(f"{words[0]} out of place in net {net.name}")
    if keyword != "*CONN" and net.section == "":
        raise reader.fail(f"net {net.name} has no *CONN section")
    net.section = keyword


def _node(reader: _Reader, word: str) -> str:
    name = _expand(reader, word)
    if not _belongs(name, reader.net, reader.delimiter):
        raise reader.fail(f"node {name} is neither a connected pin nor an internal node "
                          f"{reader.net.name}{reader.delimiter}N")
    return name


def _place(reader: _Reader, name: str, place: tuple[float, float]) -> None:
    coordinates = reader.net.coordinates
    if name in coordinates:
        raise reader.fail(f"coordinates of {name} are given twice (first at line {coordinates[name][2]})")
    coordinates[name] = (*place, reader.line_number)


def _connection(reader: _Reader) -> None:
    """An *I pin or *P port of *CONN with its direction and attributes."""
    net, keyword, words, line_number = reader.net, reader.keyword, reader.words, reader.line_number
    if not keyword or len(words) < 3:
        raise reader.fail(f"cannot read connection {reader.line!r}")
    name, direction = _expand(reader, words[1]), words[2].upper()
    if direction not in ("I", "O", "B"):
        raise reader.fail(f"direction {words[2]!r} of {name} is not I, O or B")
    cell, place = _attributes(reader, words[3:], f"connection {name}")

    # a port must agree with *PORTS when the file has one
    ports = reader.ports
    if keyword == "*P" and ports is not None:
        if name not in ports:
            raise reader.fail(f"*P {name} is not a port of the *PORTS section")
        if ports[name] != direction:
            raise reader.fail(f"*P {name} is {direction} but its port is {ports[name]}")
    if name in net.pins:
        raise reader.fail(f"pin {name} is connected twice")

    net.pins[name] = line_number
    net.first_seen[name] = line_number
    net.conns.append((name, keyword, direction, line_number))
    if cell is not None:
        net.cells[name] = cell
    if place is not None:
        _place(reader, name, place)


def _internal_node(reader: _Reader) -> None:
    """An *N entry of *CONN: an internal node and its *C x y."""
    net, words = reader.net, reader.words
    if len(words) != 5 or words[2].upper() != "*C":
        raise reader.fail(f"cannot read internal node {reader.line!r}: *N takes a node and *C x y")
    name = _expand(reader, words[1])
    if not _internal(name, net, reader.delimiter):
        raise reader.fail(f"{name} is not an internal node {net.name}{reader.delimiter}N")
    _place(reader, name, (reader.number(words[3]), reader.number(words[4])))


def _capacitor(reader: _Reader) -> None:
    """A *CAP entry, grounded or coupling; a coupling one counts in full on this net's side."""
    net, words = reader.net, reader.words
    if len(words) not in (3, 4):
        raise reader.fail(f"cannot read capacitor {reader.line!r}: a *CAP line has 3 fields "
                          f"(grounded) or 4 (coupling), not {len(words)}")
    if not words[0].isdigit():
        raise reader.fail(f"cannot read capacitor {reader.line!r}: {words[0]!r} is not its number")
    value = reader.number(words[-1])
    if value < 0:
        raise reader.fail(f"capacitance {value} is negative")
    value *= reader.units["*C_UNIT"]

    if len(words) == 3:
        here = _node(reader, words[1])
    else:
        a, b = _expand(reader, words[1]), _expand(reader, words[2])
        in_a, in_b = _belongs(a, net, reader.delimiter), _belongs(b, net, reader.delimiter)
        if in_a == in_b:
            which = "both" if in_a else "neither of"
            raise reader.fail(f"coupling capacitor {words[0]}: {which} {a} and {b} "
                              f"{'are nodes' if in_a else 'is a node'} of net {net.name}")
        here = a if in_a else b
        net.coupling_count += 1
        net.coupling_ff += value
    net.first_seen.setdefault(here, reader.line_number)
    net.caps[here] = net.caps.get(here, 0.0) + value


def _resistor(reader: _Reader) -> None:
    net, words, line_number = reader.net, reader.words, reader.line_number
    if len(words) != 4 or not words[0].isdigit():
        raise reader.fail(f"cannot read resistor {reader.line!r}")
    a, b = _node(reader, words[1]), _node(reader, words[2])
    value = reader.number(words[3])
    if value < 0:
        raise reader.fail(f"resistance {value} is negative")
    if a == b:
        raise reader.fail(f"resistor {words[0]} connects {a} to itself")

    net.first_seen.setdefault(a, line_number)
    net.first_seen.setdefault(b, line_number)
    net.res.append((a, b, value * reader.units["*R_UNIT"], line_number))


def _internal(name: str, net: _Net, delimiter: str) -> bool:
    stem = net.name + delimiter
    return name.startswith(stem) and re.fullmatch(r"[0-9]+", name[len(stem):]) is not None


def _belongs(name: str, net: _Net, delimiter: str) -> bool:
    """A node of the net is a connected pin, or the net's own name with a delimiter and a number."""
    return name in net.pins or _internal(name, net, delimiter)


def _named(parsed: _File, name: str) -> _Net:
    wanted = _unescape(name)
    if wanted not in parsed.nets:
        raise SpefError(f"{parsed.path}: no net {wanted} in the file; it has {_listed(list(parsed.nets))}")
    return parsed.nets[wanted]


def read_spef(path, net: str | None = None) -> list[RCTree]:
    """Every *D_NET of a SPEF file as a tree, or with net the one tree of that name.

    The whole file is parsed either way; anything the reader does not take raises with its line."""
    parsed = _parse(path)
    if net is not None:
        return [_build(_named(parsed, net), parsed.path, parsed.delimiter)]
    return [_build(one, parsed.path, parsed.delimiter) for one in parsed.nets.values()]


def pick_net(path, name: str | None = None) -> RCTree:
    """The net of that name; without a name the only net of the file, and several are an error."""
    parsed = _parse(path)
    if name is not None:
        return _build(_named(parsed, name), parsed.path, parsed.delimiter)
    if len(parsed.nets) > 1:
        raise SpefError(f"{parsed.path} holds {len(parsed.nets)} nets ({_listed(list(parsed.nets))}); "
                        f"give --net NAME to choose one")
    return _build(next(iter(parsed.nets.values())), parsed.path, parsed.delimiter)


def _build(net: _Net, path, delimiter: str) -> RCTree:
    def fail(number, message):
        return SpefError(f"{path}:{number}: {message}")

    driver, driver_line, sinks = None, 0, []
    for name, kind, direction, line in net.conns:
        if direction == "B":
            raise fail(line, f"bidirectional pin {name} of net {net.name} is not supported")
        if (direction == "O") if kind == "*I" else (direction == "I"):
            if driver is not None:
                raise fail(line, f"net {net.name} has a second driver {name} (first {driver} at line {driver_line})")
            driver, driver_line = name, line
        else:
            sinks.append(name)
    if driver is None:
        raise fail(net.line, f"net {net.name} has no driver")
    if not sinks:
        raise fail(net.line, f"net {net.name} has no sink")
    total = math.fsum(net.caps.values())
    if abs(total - net.total) > TOTAL_CAP_TOLERANCE * max(1.0, total):
        coupling = f", {net.coupling_ff:g} fF of them coupling" if net.coupling_count else ""
        raise fail(net.line, f"net {net.name} states {net.total:g} fF in all but its capacitors add up to "
                             f"{total:g} fF{coupling}")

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

    nodes, parent, r_ohm = [driver], [-1], [0.0]
    position = {driver: 0}
    frontier = [driver]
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
        raise fail(line, f"node {node} of net {net.name} has no resistive path to the driver {driver}")
    c_ff = [net.caps.get(node, 0.0) for node in nodes]
    # an *N node that no capacitor or resistor names is not in the tree, and its place is dropped
    coordinates = {node: (x, y) for node, (x, y, _) in net.coordinates.items() if node in position}
    return RCTree(net.name, driver, nodes, parent, r_ohm, c_ff, {pin: position[pin] for pin in sinks},
                  list(net.comments), dict(net.cells), net.coupling_count, net.coupling_ff, coordinates)


def _find(parent_of: dict[str, str], node: str) -> str:
    while node in parent_of:
        node = parent_of[node]
    return node
