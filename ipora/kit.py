"""Locate the IHP SG13G2 kit files and read the facts that characterisation takes from them.

Each reader takes one kit format (CDL, Liberty header, LEF, SPICE, Verilog with its UDPs)
and returns plain values: pin directions, units and thresholds, macro sizes, transistors
and the sequential function of a cell. A missing file, a line that does not parse or a
missing key raises KitError naming the file and line, and no value is ever filled in.
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path


class KitError(Exception):
    """A kit file is missing or holds something that cannot be read."""


KIT_NAME = "ihp-sg13g2"
DRIVERS = ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1")

_SUPPLY = "VDD"
_GROUND = "VSS"

_LIBERTY_SECTIONS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def _error(path, message: str, line: int | None = None) -> KitError:
    where = f"{path}:{line}" if line is not None else f"{path}"
    return KitError(f"{where}: {message}")


def _read_lines(path) -> list[str]:
    try:
        return Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise _error(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise _error(path, f"cannot read file ({error})") from None


def _spice_lines(path, lines: list[str]) -> list[tuple[int, str]]:
    """Lines with '+' continuations joined, each with the number of its first line."""
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not joined:
                raise _error(path, "continuation line with nothing to continue", number)
            first, text = joined[-1]
            joined[-1] = (first, f"{text} {line[1:]}")
        else:
            joined.append((number, line))
    return joined


# paths

@dataclass(frozen=True)
class KitPaths:
    root: Path
    spice: Path
    cdl: Path
    lef: Path
    verilog: Path
    udp: Path
    lib_dir: Path
    typical_lib: Path
    models_dir: Path
    corner_mos_lib: Path
    spiceinit: Path
    itf: Path
    process_spec: Path

    def liberty(self, corner_name: str) -> Path:
        match = re.fullmatch(r"(tt|ss|ff)_(\d+p\d+V_m?\d+C)", corner_name)
        if match is None:
            raise KitError(f"corner {corner_name!r} is not named like tt_1p20V_25C")
        path = self.lib_dir / f"sg13g2_stdcell_{_LIBERTY_SECTIONS[match[1]]}_{match[2]}.lib"
        if not path.is_file():
            raise _error(path, f"the kit ships no Liberty for corner {corner_name}")
        return path


def kit_paths(kit: str = KIT_NAME, pdk_root: str | None = None) -> KitPaths:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise _error(root, f"kit {kit} not found under {pdk_root}")

    cells = root / "libs.ref" / "sg13g2_stdcell"
    ngspice = root / "libs.tech" / "ngspice"
    paths = KitPaths(
        root=root,
        spice=cells / "spice" / "sg13g2_stdcell.spice",
        cdl=cells / "cdl" / "sg13g2_stdcell.cdl",
        lef=cells / "lef" / "sg13g2_stdcell.lef",
        verilog=cells / "verilog" / "sg13g2_stdcell.v",
        udp=cells / "verilog" / "sg13g2_udp.v",
        lib_dir=cells / "lib",
        typical_lib=cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        models_dir=ngspice / "models",
        corner_mos_lib=ngspice / "models" / "cornerMOSlv.lib",
        spiceinit=ngspice / ".spiceinit",
        itf=root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf",
        process_spec=root / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf",
    )

    for field in fields(paths):
        path = getattr(paths, field.name)
        present = path.is_dir() if field.name.endswith(("_dir", "root")) else path.is_file()
        if not present:
            raise _error(path, f"{field.name} not found in kit {kit}")
    return paths


# cell list

def read_cdl(path) -> dict[str, list[tuple[str, str]]]:
    cells: dict[str, list[tuple[str, str]]] = {}
    name = None
    for number, text in _spice_lines(path, _read_lines(path)):
        words = text.split()
        if not words:
            continue
        keyword = words[0].upper()

        if keyword == ".SUBCKT":
            if name is not None:
                raise _error(path, f".SUBCKT inside .SUBCKT {name}", number)
            if len(words) < 2:
                raise _error(path, ".SUBCKT without a name", number)
            name, ports, start, directions = words[1], words[2:], number, {}
            if name in cells:
                raise _error(path, f".SUBCKT {name} is defined twice", number)

        elif keyword == "*.PININFO":
            if name is None:
                raise _error(path, "*.PININFO outside a .SUBCKT", number)
            for token in words[1:]:
                match = re.fullmatch(r"([^\s:]+):([A-Za-z])", token)
                if match is None:
                    raise _error(path, f"malformed *.PININFO token {token!r}", number)
                pin, direction = match.groups()
                if direction not in ("I", "O", "B"):
                    raise _error(path, f"unknown direction {direction!r} for pin {pin} of {name}", number)
                if pin not in ports:
                    raise _error(path, f"*.PININFO pin {pin} is not a port of {name}", number)
                if pin in directions:
                    raise _error(path, f"pin {pin} of {name} appears twice in *.PININFO", number)
                directions[pin] = direction

        elif keyword == ".ENDS":
            if name is None:
                raise _error(path, ".ENDS without .SUBCKT", number)
            if not directions:
                raise _error(path, f".SUBCKT {name} has no *.PININFO", start)
            unlisted = [port for port in ports if port not in directions]
            if unlisted:
                raise _error(path, f"ports {', '.join(unlisted)} of {name} have no *.PININFO", start)
            cells[name] = [(port, directions[port]) for port in ports]
            name = None

    if name is not None:
        raise _error(path, f".SUBCKT {name} has no .ENDS", start)
    return cells


def check_drivers(cdl: dict, names=DRIVERS) -> tuple[list[str], list[str]]:
    present = [name for name in names if name in cdl]
    missing = [name for name in names if name not in cdl]
    return present, missing


# Liberty header

_UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
_THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass(frozen=True)
class LibertyHeader:
    path: Path
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    delay_index_1: tuple[float, ...]
    delay_index_2: tuple[float, ...]


def _liberty_header_lines(path) -> list[str]:
    """Lines up to the first cell group, with comments blanked but line numbers kept."""
    lines = []
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                if re.match(r"\s*cell\s*\(", line):
                    break
                lines.append(line)
    except FileNotFoundError:
        raise _error(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise _error(path, f"cannot read file ({error})") from None
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment[0].count("\n"), "".join(lines), flags=re.S)
    return text.splitlines()


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")


def read_liberty_header(path, template="TIMING_DELAY_7x7ds1", variables=DELAY_VARIABLES) -> LibertyHeader:
    """The library header with the index of one two-dimensional template, whose two variables
    must be those given."""
    path = Path(path)
    library: dict[str, list[tuple[str, int]]] = {}
    table: dict[str, list[tuple[str, int]]] = {}
    groups: list[tuple[str, str]] = []
    seen_library = seen_template = False

    # statements of the library group and of the delay template
    for number, line in enumerate(_liberty_header_lines(path), 1):
        text = line.strip()
        if not text:
            continue
        group = re.fullmatch(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{', text)
        if group:
            if not groups and group[1] != "library":
                raise _error(path, f"no library group before the {group[1]} group", number)
            groups.append((group[1], group[2].strip()))
            seen_library |= len(groups) == 1
            seen_template |= len(groups) == 2 and groups[1] == ("lu_table_template", template)
            continue
        if text == "}":
            if not groups:
                raise _error(path, "unbalanced '}'", number)
            groups.pop()
            continue
        if not groups:
            raise _error(path, f"no library group before {text!r}", number)
        statement = re.fullmatch(r"(\w+)\s*(?::\s*(.*?)|\((.*)\))\s*;", text)
        if statement is None:
            raise _error(path, f"cannot read {text!r}", number)
        value = statement[2] if statement[2] is not None else statement[3]
        if len(groups) == 1:
            library.setdefault(statement[1], []).append((value.strip(), number))
        elif groups[1:] == [("lu_table_template", template)]:
            table.setdefault(statement[1], []).append((value.strip(), number))

    if not seen_library:
        raise _error(path, "no library group")
    if not seen_template:
        raise _error(path, f"no lu_table_template ({template}) in the library header")

    def entry(statements, key, where):
        found = statements.get(key, [])
        if not found:
            raise _error(path, f"{where} has no {key}")
        if len(found) > 1:
            raise _error(path, f"{key} is given twice in {where}", found[1][1])
        return found[0][0].strip('"'), found[0][1]

    def number(key):
        text, line = entry(library, key, "library header")
        try:
            return float(text)
        except ValueError:
            raise _error(path, f"{key} value {text!r} is not a number", line) from None

    def unit(key):
        text, line = entry(library, key, "library header")
        if not re.fullmatch(r"\d+(\.\d*)?[A-Za-z]+", text):
            raise _error(path, f"{key} value {text!r} is not a unit", line)
        return text

    def index(key):
        where = f"lu_table_template ({template})"
        text, line = entry(table, key, where)
        try:
            values = tuple(float(word) for word in text.split(","))
        except ValueError:
            raise _error(path, f"{key} of {where} is not a list of numbers", line) from None
        if any(b <= a for a, b in zip(values, values[1:])):
            raise _error(path, f"{key} of {where} is not increasing", line)
        return values

    # template axes
    for key, expected in zip(("variable_1", "variable_2"), variables):
        text, line = entry(table, key, f"lu_table_template ({template})")
        if text != expected:
            raise _error(path, f"{key} of {template} is {text}, expected {expected}", line)

    text, line = entry(library, "capacitive_load_unit", "library header")
    load = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*,\s*([A-Za-z]+)\s*", text)
    if load is None:
        raise _error(path, f"capacitive_load_unit value {text!r} does not parse", line)

    return LibertyHeader(
        path=path,
        time_unit=unit("time_unit"),
        voltage_unit=unit("voltage_unit"),
        current_unit=unit("current_unit"),
        leakage_power_unit=unit("leakage_power_unit"),
        pulling_resistance_unit=unit("pulling_resistance_unit"),
        capacitive_load_unit=(float(load[1]), load[2]),
        thresholds={key: number(key) for key in _THRESHOLD_KEYS},
        nom_process=number("nom_process"),
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        delay_index_1=index("index_1"),
        delay_index_2=index("index_2"),
    )


# LEF sizes

def read_lef_sizes(path) -> dict[str, tuple[float, float]]:
    sizes: dict[str, tuple[float, float]] = {}
    macro = None
    for number, line in enumerate(_read_lines(path), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        # a MACRO line inside PROPERTYDEFINITIONS carries a type and a ';'
        if words[0] == "MACRO" and len(words) == 2:
            if macro is not None:
                raise _error(path, f"MACRO {words[1]} inside MACRO {macro}", number)
            if words[1] in sizes:
                raise _error(path, f"MACRO {words[1]} is defined twice", number)
            macro, start = words[1], number
        elif words[0] == "END" and macro is not None and words[1:] == [macro]:
            if macro not in sizes:
                raise _error(path, f"MACRO {macro} has no SIZE", start)
            macro = None
        elif words[0] == "SIZE" and macro is not None:
            size = re.fullmatch(r"SIZE (\d+(?:\.\d*)?) BY (\d+(?:\.\d*)?) ;", " ".join(words))
            if size is None:
                raise _error(path, f"SIZE of {macro} is not 'SIZE w BY h ;'", number)
            sizes[macro] = (float(size[1]), float(size[2]))
    if macro is not None:
        raise _error(path, f"MACRO {macro} has no END", start)
    return sizes


def cell_area(sizes, cell) -> float:
    if cell not in sizes:
        raise KitError(f"no LEF macro for {cell}")
    width, height = sizes[cell]
    return width * height


# transistor netlists

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]


def _device(path, number: int, words: list[str]) -> Device:
    positional, settings = words[:6], words[6:]
    pairs = [setting.split("=", 1) for setting in settings]
    if (len(positional) < 6 or any("=" in word for word in positional)
            or any(len(pair) != 2 or not pair[0] or not pair[1] for pair in pairs)):
        raise _error(path, f"device line is not 'name d g s b model key=value ...': {words[0]}", number)
    return Device(*positional, params=dict(pairs))


def read_subckt(path, cell) -> tuple[list[str], list[Device]]:
    ports = None
    devices: list[Device] = []
    for number, text in _spice_lines(path, _read_lines(path)):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports, start = words[2:], number
            continue
        if keyword == ".ends":
            return ports, devices
        if keyword[0] not in ("x", "m"):
            raise _error(path, f"cannot read line in .subckt {cell}: {text.strip()!r}", number)
        devices.append(_device(path, number, words))

    if ports is None:
        raise _error(path, f"no .subckt {cell}")
    raise _error(path, f".subckt {cell} has no .ends", start)


def output_stage_input(devices, output) -> str:
    # Devices with their source on the output count too, so that a pass gate
    # written source-first is reported rather than passed over.
    stage = [device for device in devices if output in (device.drain, device.source)]
    nmos = [device for device in stage if "nmos" in device.model.lower()]
    pmos = [device for device in stage if "pmos" in device.model.lower()]
    if len(stage) == 2 and len(nmos) == 1 and len(pmos) == 1:
        pull_down, pull_up = nmos[0], pmos[0]
        if (pull_down.drain == output and pull_down.source == _GROUND
                and pull_up.drain == output and pull_up.source == _SUPPLY
                and pull_down.gate == pull_up.gate):
            return pull_down.gate
    found = "; ".join(f"{device.name} {device.model} d={device.drain} g={device.gate} s={device.source}"
                      for device in stage) or "no device"
    raise KitError(f"output {output} is not driven by one CMOS inverter, found {found}")


# Verilog function

@dataclass(frozen=True)
class CellFunction:
    kind: str
    state: tuple[str, str]
    clocked_on: str | None
    next_state: str | None
    enable: str | None
    data_in: str | None
    clear: str | None
    preset: str | None
    clear_preset_var1: str | None
    clear_preset_var2: str | None
    outputs: dict[str, str]
    inputs: tuple[str, ...]


_GATES = ("buf", "not", "and", "or", "nand", "nor", "xor")

# ihp_dff* capture d on the rising edge of clk, ihp_latch* pass d while clk is 1
_STATE_UDPS = {
    "ihp_dff": "ff", "ihp_dff_r": "ff", "ihp_dff_s": "ff", "ihp_dff_sr_0": "ff", "ihp_dff_sr_1": "ff",
    "ihp_latch": "latch", "ihp_latch_r": "latch", "ihp_latch_s": "latch",
}
_LOGIC_UDPS = ("ihp_mux2",)

# v is the timing-check notifier and xcr only steers simulation of clock edges from x
_UDP_ROLES = ("clk", "d", "r", "s")
_UDP_IGNORED = ("v", "xcr")


@dataclass(frozen=True)
class _Udp:
    name: str
    ports: tuple[str, ...]
    rows: tuple[tuple[tuple[str, ...], str | None, str], ...]


def _read_udp(path, name: str) -> _Udp:
    lines = _read_lines(path)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*primitive\s+{re.escape(name)}\s*\(", line)), None)
    if start is None:
        raise _error(path, f"no primitive {name}")
    header = re.match(r"\s*primitive\s+\w+\s*\(([^)]*)\)\s*;", lines[start])
    if header is None:
        raise _error(path, f"cannot read the port list of {name}", start + 1)
    ports = tuple(port.strip() for port in header[1].split(","))

    rows = []
    in_table = False
    for number in range(start + 1, len(lines)):
        text = lines[number].split("//")[0].strip()
        if text == "endprimitive":
            return _Udp(name, ports, tuple(rows))
        if text in ("table", "endtable"):
            in_table = text == "table"
            continue
        if not in_table or not text:
            continue
        parts = [part.strip() for part in text.rstrip(";").split(":")]
        entries = tuple(re.findall(r"\([01xX?bB]{2}\)|\S", parts[0]))
        if (not text.endswith(";") or len(parts) not in (2, 3)
                or len(entries) != len(ports) - 1 or len(parts[-1]) != 1):
            raise _error(path, f"cannot read table row of {name}: {text!r}", number + 1)
        rows.append((entries, parts[1] if len(parts) == 3 else None, parts[-1]))
    raise _error(path, f"primitive {name} has no endprimitive", start + 1)


def _forced_output(udp: _Udp, path, levels: dict[str, str]) -> str:
    """The output a level row of the table fixes for these inputs, whatever the other inputs and the state."""
    outputs = set()
    for entries, state, output in udp.rows:
        matches = all(
            entry == "?" or (port in levels and (entry == levels[port] or entry in "bB"))
            for port, entry in zip(udp.ports[1:], entries))
        if matches and state in (None, "?") and output in ("0", "1"):
            outputs.add(output)
    if len(outputs) != 1:
        wanted = ", ".join(f"{port}={level}" for port, level in levels.items())
        raise _error(path, f"{udp.name} has no single output for {wanted}")
    return outputs.pop()


def _is_atom(expression: str) -> bool:
    if re.fullmatch(r"!?\w+", expression):
        return True
    body = expression.removeprefix("!")
    if not body.startswith("("):
        return False
    depth = 0
    for i, character in enumerate(body):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return i == len(body) - 1
    return False


def _group(expression: str) -> str:
    return expression if _is_atom(expression) else f"({expression})"


def _negate(expression: str) -> str:
    if expression in ("IQ", "IQN"):
        return {"IQ": "IQN", "IQN": "IQ"}[expression]
    if expression in ("0", "1"):
        return {"0": "1", "1": "0"}[expression]
    if expression.startswith("!") and _is_atom(expression):
        inner = expression[1:]
        return inner[1:-1] if inner.startswith("(") else inner
    return "!" + _group(expression)


def _gate(primitive: str, operands: list[str]) -> str:
    if primitive == "buf":
        return operands[0]
    if primitive == "not":
        return _negate(operands[0])
    if primitive in ("and", "nand"):
        expression = "&".join(_group(operand) for operand in operands)
    elif primitive in ("or", "nor"):
        expression = "|".join(_group(operand) for operand in operands)
    else:
        expression = operands[0]
        for operand in operands[1:]:
            left = _group(f"{_group(expression)}&{_group(_negate(operand))}")
            right = _group(f"{_group(_negate(expression))}&{_group(operand)}")
            expression = f"{left}|{right}"
    return _negate(expression) if primitive in ("nand", "nor") else expression


def _logic_udp(udp: _Udp, operands: list[str]) -> str:
    """Sum of the table rows that give 1; rows with an x input only matter in simulation."""
    terms = []
    for entries, _, output in udp.rows:
        if output != "1" or any(entry in "xX" for entry in entries):
            continue
        literals = [operand if entry == "1" else _negate(operand)
                    for entry, operand in zip(entries, operands) if entry in ("0", "1")]
        terms.append("&".join(_group(literal) for literal in literals))
    return "|".join(_group(term) for term in terms)


def _module_statements(path, cell: str) -> list[tuple[int, str]]:
    lines = _read_lines(path)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*module\s+{re.escape(cell)}\s*\(", line)), None)
    if start is None:
        raise _error(path, f"no module {cell}")

    statements: list[tuple[int, str]] = []
    text, first, in_specify = "", start + 1, False
    for number in range(start, len(lines)):
        line = lines[number].split("//")[0].strip()
        if line == "endmodule":
            if text:
                raise _error(path, f"unterminated statement {text!r}", first)
            return statements
        if line in ("specify", "endspecify"):
            in_specify = line == "specify"
            continue
        if in_specify or not line:
            continue
        if not text:
            first = number + 1
        text = f"{text} {line}".strip()
        while ";" in text:
            statement, text = text.split(";", 1)
            statements.append((first, statement.strip()))
            text, first = text.strip(), number + 1
    raise _error(path, f"module {cell} has no endmodule", start + 1)


def read_verilog_function(verilog_path, udp_path, cell) -> CellFunction:
    ports: list[str] = []
    declared: dict[str, set[str]] = {"input": set(), "output": set()}
    drivers: dict[str, tuple[str, list[str], int]] = {}
    state = None

    # declarations and instances
    for number, statement in _module_statements(verilog_path, cell):
        header = re.fullmatch(r"module\s+\w+\s*\(([^)]*)\)", statement)
        declaration = re.fullmatch(r"(input|output|wire|reg)\s+([\w\s,]+)", statement)
        instance = re.fullmatch(r"(\w+)\s*(?:\w+\s*)?\(([^()]*)\)", statement)
        if header:
            ports = [port.strip() for port in header[1].split(",")]
        elif declaration:
            if declaration[1] in declared:
                declared[declaration[1]].update(name.strip() for name in declaration[2].split(","))
        elif instance:
            primitive = instance[1]
            nets = [net.strip() for net in instance[2].split(",")]
            if primitive not in _GATES and primitive not in _STATE_UDPS and primitive not in _LOGIC_UDPS:
                raise _error(verilog_path, f"unknown primitive {primitive} in {cell}", number)
            if len(nets) < 2 or (primitive in ("buf", "not") and len(nets) != 2):
                raise _error(verilog_path, f"{primitive} in {cell} has {len(nets)} terminals", number)
            if nets[0] in drivers:
                raise _error(verilog_path, f"{nets[0]} in {cell} has two drivers", number)
            drivers[nets[0]] = (primitive, nets[1:], number)
            if primitive in _STATE_UDPS:
                if state is not None:
                    raise _error(verilog_path, f"{cell} has more than one state element", number)
                state = nets[0]
        else:
            raise _error(verilog_path, f"cannot read statement {statement!r} in {cell}", number)

    inputs = tuple(port for port in ports if port in declared["input"])
    outputs = [port for port in ports if port in declared["output"]]
    if state is None:
        raise _error(verilog_path, f"{cell} has no flip-flop or latch primitive")

    udps: dict[str, _Udp] = {}

    def udp(primitive, operands, number):
        if primitive not in udps:
            udps[primitive] = _read_udp(udp_path, primitive)
        found = udps[primitive]
        if len(found.ports) - 1 != len(operands):
            raise _error(verilog_path, f"{primitive} in {cell} needs {len(found.ports) - 1} inputs", number)
        return found

    def resolve(net, trail=()):
        if net in inputs:
            return net
        if net.startswith("delayed_"):
            if net[len("delayed_"):] not in inputs:
                raise _error(verilog_path, f"{net} in {cell} stands for no input pin")
            return net[len("delayed_"):]
        if net in ("0", "1"):
            return net
        if net == state:
            return "IQ"
        if net not in drivers or net in trail:
            raise _error(verilog_path, f"cannot resolve {net} in {cell}")
        primitive, operands, number = drivers[net]
        expressions = [resolve(operand, trail + (net,)) for operand in operands]
        if primitive in _LOGIC_UDPS:
            return _logic_udp(udp(primitive, operands, number), expressions)
        return _gate(primitive, expressions)

    # state element
    primitive, nets, number = drivers[state]
    element = udp(primitive, nets, number)
    roles = {}
    for port, net in zip(element.ports[1:], nets):
        if port in _UDP_ROLES:
            roles[port] = net
        elif port not in _UDP_IGNORED:
            raise _error(udp_path, f"{primitive} has input {port} of unknown role")
    if "clk" not in roles or "d" not in roles:
        raise _error(udp_path, f"{primitive} has no clk or d input")

    # clear and preset as the UDP table defines them
    clear = preset = var1 = var2 = None
    quiet = {port: "0" for port in ("r", "s") if port in roles}
    if "r" in roles:
        if _forced_output(element, udp_path, {**quiet, "r": "1"}) != "0":
            raise _error(udp_path, f"r of {primitive} does not clear the state")
        clear = resolve(roles["r"])
    if "s" in roles:
        if _forced_output(element, udp_path, {**quiet, "s": "1"}) != "1":
            raise _error(udp_path, f"s of {primitive} does not set the state")
        preset = resolve(roles["s"])
    if clear is not None and preset is not None:
        # the models form IQN by inverting IQ, so IQN is the complement here too
        both = _forced_output(element, udp_path, {"r": "1", "s": "1"})
        var1, var2 = ("H", "L") if both == "1" else ("L", "H")

    functions = {pin: resolve(pin) for pin in outputs}
    kind = _STATE_UDPS[primitive]
    gated = any(set(re.findall(r"\w+", expression)) & set(inputs) for expression in functions.values())
    if kind == "latch" and gated:
        kind = "clock_gate"
    clocked = kind == "ff"
    return CellFunction(
        kind=kind,
        state=("IQ", "IQN"),
        clocked_on=resolve(roles["clk"]) if clocked else None,
        next_state=resolve(roles["d"]) if clocked else None,
        enable=None if clocked else resolve(roles["clk"]),
        data_in=None if clocked else resolve(roles["d"]),
        clear=clear,
        preset=preset,
        clear_preset_var1=var1,
        clear_preset_var2=var2,
        outputs=functions,
        inputs=inputs,
    )


# interconnect technology file

@dataclass(frozen=True)
class MetalLayer:
    name: str
    rpsq_ohm: float
    wmin_um: float

    @property
    def ohm_per_um(self) -> float:
        """Resistance of a wire of minimum width."""
        return self.rpsq_ohm / self.wmin_um


def read_itf_metals(path) -> dict[str, MetalLayer]:
    """RPSQ and WMIN of each conductor of the ITF, routing metals and others alike."""
    layers: dict[str, MetalLayer] = {}
    for number, line in enumerate(_read_lines(path), 1):
        text = line.split("$")[0].strip()
        if not re.match(r"CONDUCTOR\b", text):
            continue
        found = re.fullmatch(r"CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", text)
        if found is None:
            raise _error(path, f"cannot read conductor line {text!r}", number)
        fields_ = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[2]))
        values = {}
        for key in ("RPSQ", "WMIN"):
            if key not in fields_:
                raise _error(path, f"conductor {found[1]} has no {key}", number)
            try:
                values[key] = float(fields_[key])
            except ValueError:
                raise _error(path, f"{key} of {found[1]} is not a number: {fields_[key]!r}", number) from None
            if values[key] <= 0:
                raise _error(path, f"{key} of {found[1]} must be positive", number)
        if found[1] in layers:
            raise _error(path, f"conductor {found[1]} is given twice", number)
        layers[found[1]] = MetalLayer(found[1], values["RPSQ"], values["WMIN"])
    if not layers:
        raise _error(path, "no CONDUCTOR line")
    return layers


# metal temperature coefficients of the process specification

METAL_TC1_SECTION = "2.13 Resistances, Line Width Deltas, Temperature Coefficients"
METAL_TC1_NAMES = {"TC1RSMET1": "Metal1", "TC1RSMET2": "Metal2", "TC1RSMET3": "Metal3", "TC1RSMET4": "Metal4",
                   "TC1RSMET5": "Metal5", "TC1RSTM1": "TopMetal1", "TC1RSTM2": "TopMetal2"}
PDFTOTEXT_TIMEOUT_S = 60


@dataclass(frozen=True)
class MetalTc1:
    layer: str
    name: str
    ppm_per_k: float
    page: int

    @property
    def per_k(self) -> float:
        return self.ppm_per_k * 1e-6


def process_spec_text(path) -> str:
    """The specification as pdftotext -layout gives it, pages parted by form feeds."""
    if not Path(path).is_file():
        raise _error(path, "file not found")
    try:
        done = subprocess.run(["pdftotext", "-layout", str(path), "-"], stdin=subprocess.DEVNULL,
                              capture_output=True, timeout=PDFTOTEXT_TIMEOUT_S)
    except FileNotFoundError:
        raise _error(path, "pdftotext is not installed (Debian's poppler-utils)") from None
    except subprocess.TimeoutExpired:
        raise _error(path, f"pdftotext did not end within {PDFTOTEXT_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise _error(path, f"pdftotext failed: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout.decode("utf-8", errors="replace")


def parse_metal_tc1(text: str, source="process specification") -> dict[str, MetalTc1]:
    """TC1 of every metal layer from the section on resistances and temperature coefficients,
    with the page (counted by form feeds) that each value stands on."""
    lines = text.split("\n")
    heading = re.compile(r"\s*" + re.escape(METAL_TC1_SECTION) + r"\s*$")
    starts = [k for k, line in enumerate(lines) if heading.fullmatch(line.replace("\f", ""))]
    if len(starts) != 1:
        raise _error(source, f"section {METAL_TC1_SECTION!r} found {len(starts)} times, not once "
                             f"(a line of the contents ends in dots and a page number)")
    first = starts[0]
    end = next((k for k in range(first + 1, len(lines)) if re.match(r"\s*2\.14\s", lines[k].replace("\f", ""))),
               None)
    if end is None:
        raise _error(source, "section 2.13 has no end: section 2.14 not found", first + 1)
    page_of_first = text[:sum(len(line) + 1 for line in lines[:first])].count("\f") + 1

    found: dict[str, MetalTc1] = {}
    page = page_of_first
    for k in range(first, end):
        line = lines[k]
        page += line.count("\f")
        for match in re.finditer(r"\bTC1RS\w*", line):
            name = match[0]
            if name not in METAL_TC1_NAMES:
                raise _error(source, f"unknown metal coefficient {name}", k + 1)
            value = re.match(r"\s+ppm/K\s+(-?\d+(?:\.\d+)?)(?:\s|$)", line[match.end():])
            if value is None:
                raise _error(source, f"cannot read the value of {name}: {line.strip()!r} is not "
                                     f"'{name} ppm/K value'", k + 1)
            layer = METAL_TC1_NAMES[name]
            if layer in found:
                raise _error(source, f"{name} is given twice", k + 1)
            found[layer] = MetalTc1(layer, name, float(value[1]), page)
    missing = [layer for layer in METAL_TC1_NAMES.values() if layer not in found]
    if missing:
        raise _error(source, f"section 2.13 gives no TC1 for {', '.join(missing)}", first + 1)
    return {layer: found[layer] for layer in METAL_TC1_NAMES.values()}


def read_metal_tc1(path) -> dict[str, MetalTc1]:
    return parse_metal_tc1(process_spec_text(path), path)


# routing layers of a technology LEF

FLOW_TECH_LEF = Path("platforms") / KIT_NAME / "lef" / "sg13g2_tech.lef"
ROUTING_DIRECTIONS = ("HORIZONTAL", "VERTICAL")
_LEF_TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    width_um: float
    rpersq_ohm: float
    line: int

    @property
    def ohm_per_um(self) -> float:
        """Resistance of a wire of the layer's default width."""
        return self.rpersq_ohm / self.width_um


def flow_tech_lef(flow_home: str | None = None) -> Path:
    """The technology LEF of the kit in the OpenROAD flow under FLOW_HOME."""
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise KitError("FLOW_HOME is not set, so the flow's technology LEF cannot be found")
    return Path(flow_home) / FLOW_TECH_LEF


def _lef_statements(path) -> list[tuple[int, list[str], bool]]:
    """Statements with the line each begins on and whether a ';' ends them. A statement ends at
    ';', except a LAYER head and an END line, which stand alone when no statement is open."""
    statements: list[tuple[int, list[str], bool]] = []
    open_words: list[str] = []
    start = 0
    for number, line in enumerate(_read_lines(path), 1):
        words = []
        for token in _LEF_TOKEN.findall(line):
            if token.startswith("#"):
                break
            words.append(token)
        if not words:
            continue
        if not open_words and ";" not in words and (words[0] == "END" or (words[0] == "LAYER" and len(words) == 2)):
            statements.append((number, words, False))
            continue
        if open_words and words[0] == "END" and ";" not in words:
            raise _error(path, f"statement {' '.join(open_words[:3])} ... has no ';' before this END", number)
        for word in words:
            if not open_words:
                start = number
            if word == ";":
                statements.append((start, open_words, True))
                open_words = []
            else:
                open_words.append(word)
    if open_words:
        raise _error(path, f"statement {' '.join(open_words[:3])} ... has no ';'", start)
    return statements


def _lef_number(path, layer: str, key: str, text: str, number: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise _error(path, f"{key} of layer {layer} is not a number: {text!r}", number) from None
    if not 0 < value < float("inf"):
        raise _error(path, f"{key} of layer {layer} must be positive and finite, not {text}", number)
    return value


def read_lef_routing(path) -> dict[str, RoutingLayer]:
    """DIRECTION, WIDTH (um) and RESISTANCE RPERSQ (ohm) of every ROUTING layer of a LEF."""
    layers: dict[str, RoutingLayer] = {}
    seen: set[str] = set()
    layer, body, start = None, [], 0
    for number, words, closed in _lef_statements(path):
        head = not closed and words[0] == "LAYER"
        if head and layer is None:
            layer, body, start = words[1], [], number
            if layer in seen:
                raise _error(path, f"LAYER {layer} is defined twice", number)
            seen.add(layer)
            continue
        if layer is None:
            continue
        if head:
            raise _error(path, f"LAYER {words[1]} inside LAYER {layer}, which has no END", number)
        if not closed:
            if words[1:] != [layer]:
                raise _error(path, f"{' '.join(words)} inside LAYER {layer}", number)
            found = _routing_layer(path, layer, start, body)
            if found is not None:
                layers[layer] = found
            layer = None
            continue
        body.append((number, words))
    if layer is not None:
        raise _error(path, f"LAYER {layer} has no END", start)
    if not layers:
        raise _error(path, "no LAYER of TYPE ROUTING")
    return layers


def _routing_layer(path, layer: str, start: int, body: list[tuple[int, list[str]]]) -> RoutingLayer | None:
    """The layer's fields if its TYPE is ROUTING, else None; each field once, in its own form."""
    fields_: dict[str, tuple[int, list[str]]] = {}
    for number, words in body:
        if words[0] in ("TYPE", "DIRECTION", "WIDTH", "RESISTANCE"):
            if words[0] in fields_:
                raise _error(path, f"{words[0]} of layer {layer} is given twice (first at line "
                                   f"{fields_[words[0]][0]})", number)
            fields_[words[0]] = (number, words)
    if "TYPE" not in fields_:
        raise _error(path, f"layer {layer} has no TYPE", start)
    number, words = fields_["TYPE"]
    if len(words) != 2:
        raise _error(path, f"TYPE of layer {layer} is not 'TYPE name ;'", number)
    if words[1] != "ROUTING":
        return None

    # the form of each field first, since a lost ';' joins a field to the next
    values = {}
    for key, (number, words) in fields_.items():
        if key == "DIRECTION":
            if len(words) != 2 or words[1] not in ROUTING_DIRECTIONS:
                raise _error(path, f"DIRECTION of layer {layer} is {' '.join(words[1:])!r}, not "
                                   f"{' or '.join(ROUTING_DIRECTIONS)}", number)
            values[key] = words[1]
        elif key == "WIDTH":
            if len(words) != 2:
                raise _error(path, f"WIDTH of layer {layer} is not 'WIDTH value ;'", number)
            values[key] = _lef_number(path, layer, "WIDTH", words[1], number)
        elif key == "RESISTANCE":
            if len(words) != 3 or words[1] != "RPERSQ":
                raise _error(path, f"RESISTANCE of layer {layer} is not 'RESISTANCE RPERSQ value ;'", number)
            values[key] = _lef_number(path, layer, "RESISTANCE RPERSQ", words[2], number)
    for key in ("DIRECTION", "WIDTH", "RESISTANCE"):
        if key not in values:
            raise _error(path, f"routing layer {layer} has no {key}", start)
    return RoutingLayer(layer, values["DIRECTION"], values["WIDTH"], values["RESISTANCE"], start)
