"""Yosys mapping check of the written libraries.

Each library gets its own run folder under build/yosys holding the rendered script, the log and the
netlists before and after dfflibmap. Every register of the check design must come out as one of the
library's cells and no other cell may be left; otherwise MappingError names the library and the
register or cell at fault, so a library that cannot be mapped never passes.
"""

from __future__ import annotations

import json
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "yosys" / "map.ys"
DESIGN = ROOT / "yosys" / "bank.v"
TOP = "bank"
HANG_GUARD_S = 300

_REGISTER = re.compile(
    r"^\$(_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_\w*|"
    r"dff|dffe|adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|aldff|aldffe|dlatch|adlatch|dlatchsr|sr|ff)$"
)
_LEGALIZE = re.compile(r"^ERROR: FF \S+ \(type (\S+)\) cannot be legalized")
_INSTANCE = re.compile(r"^ERROR: Module `\\?(\S+)' referenced in module .* is not part of the design")
# Yosys splits script arguments at blanks and takes # and ; as its own syntax
_UNSAFE = re.compile(r'[\s#;"]')


class MappingError(RuntimeError):
    pass


def render(library: Path, folder: Path, design: Path = DESIGN, top: str = TOP) -> str:
    """The Yosys script for one library, with every path absolute."""
    values = {"liberty": library, "design": design, "top": top, "before": folder / "before.json",
              "netlist": folder / "mapped.v", "mapped": folder / "mapped.json"}
    for key in ("liberty", "design", "before"):
        if _UNSAFE.search(str(values[key])):
            raise MappingError(f"{library}: path {values[key]} holds a character a Yosys script cannot take")
    try:
        return Template(SCRIPT.read_text()).substitute({key: str(value) for key, value in values.items()})
    except FileNotFoundError:
        raise MappingError(f"{library}: script template {SCRIPT} is missing") from None
    except KeyError as missing:
        raise MappingError(f"{library}: script template {SCRIPT} needs a value for {missing}") from None


def map_library(library, run_root=Path("build/yosys"), design: Path = DESIGN, top: str = TOP) -> dict[str, int]:
    """Map the design onto one library and return its cell counts."""
    library = Path(library).resolve()
    if shutil.which("yosys") is None:
        raise MappingError(f"{library}: yosys is not on PATH")
    if not library.is_file():
        raise MappingError(f"{library}: library file is missing")
    if not Path(design).is_file():
        raise MappingError(f"{library}: design {design} is missing")

    # run folder
    folder = (Path(run_root) / library.stem).resolve()
    script = render(library, folder, Path(design).resolve(), top)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "map.ys").write_text(script)

    try:
        done = subprocess.run(["yosys", "-q", "-l", "map.log", "-s", "map.ys"], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{library}: yosys hung past {HANG_GUARD_S} s in {folder} and was stopped") from None
    log_path = folder / "map.log"
    if not log_path.exists():
        raise MappingError(f"{library}: yosys wrote no log in {folder} (exit {done.returncode})")
    log = log_path.read_text(errors="replace") + done.stdout.decode(errors="replace")
    return check(library, folder, log, done.returncode, top)


def check(library: Path, folder: Path, log: str, returncode: int, top: str) -> dict[str, int]:
    """Judge one run from its log and netlists; the most specific reason is reported."""
    errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR:")]
    before = _module(folder / "before.json", top, library)
    mapped = _module(folder / "mapped.json", top, library)

    if mapped is not None:
        counts = check_mapped(library, before, mapped)
    elif before is not None and errors and _LEGALIZE.match(errors[0]):
        kind = _LEGALIZE.match(errors[0])[1]
        names = [label for label, found in registers(before).items() if found == kind]
        raise MappingError(f"{library}: register {', '.join(names) or 'of the design'} ({kind}) is left unmapped: "
                           f"the library has no cell for it ({errors[0]})")
    else:
        counts = None

    if errors and _INSTANCE.match(errors[0]):
        raise MappingError(f"{library}: the library has no cell {_INSTANCE.match(errors[0])[1]}, "
                           f"which the design instantiates")
    if returncode != 0:
        reason = errors[0] if errors else "no ERROR line in the log"
        raise MappingError(f"{library}: yosys exited with {returncode} in {folder}: {reason}")
    if errors:
        raise MappingError(f"{library}: the yosys log in {folder} has an error: {errors[0]}")
    if before is None:
        raise MappingError(f"{library}: yosys wrote no netlist before mapping in {folder}")
    if counts is None:
        raise MappingError(f"{library}: yosys wrote no mapped netlist in {folder}")
    return counts


def check_mapped(library: Path, before, mapped) -> dict[str, int]:
    cells = mapped["cells"]
    ours = mapped["library"]
    labels = _labels(mapped)

    # cells outside the library
    for name, cell in cells.items():
        kind = cell["type"]
        if kind in ours:
            continue
        if _REGISTER.match(kind):
            raise MappingError(f"{library}: register {_output(cell, labels) or name} ({kind}) is left unmapped")
        fed = _fed(cell, cells, ours, labels)
        where = f", which feeds {fed}" if fed else ""
        raise MappingError(f"{library}: {kind} cell {name} is not a cell of the library{where}")

    counts = Counter(cell["type"] for cell in cells.values())
    if before is None:
        return dict(sorted(counts.items()))

    # every register of the design as one of our cells
    driven = {label for cell in cells.values() for label in _outputs(cell, labels)}
    wanted = registers(before)
    for label, kind in wanted.items():
        if label not in driven:
            raise MappingError(f"{library}: register {label} ({kind}) is left unmapped")
    instances = Counter(cell["type"] for cell in before["cells"].values() if cell["type"] in ours)
    added = sum(counts[kind] - instances[kind] for kind in counts)
    if added != len(wanted):
        raise MappingError(f"{library}: the design has {len(wanted)} registers but mapping gave {added} cells")
    return dict(sorted(counts.items()))


def registers(module) -> dict[str, str]:
    """Register label (its Q net) to internal cell type, for a netlist before mapping."""
    labels = _labels(module)
    found = {}
    for name, cell in module["cells"].items():
        if _REGISTER.match(cell["type"]):
            found[_output(cell, labels) or name] = cell["type"]
    return found


def _module(path: Path, top: str, library: Path):
    if not path.exists():
        return None
    try:
        netlist = json.loads(path.read_text())
        module = netlist["modules"][top]
    except (ValueError, KeyError):
        raise MappingError(f"{library}: {path} holds no module {top}") from None
    module["library"] = {name for name, other in netlist["modules"].items()
                         if name != top and "blackbox" in other.get("attributes", {})}
    module.setdefault("cells", {})
    return module


def _labels(module) -> dict:
    """Bit to net name, public names first, with the bit index for a bus."""
    labels = {}
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}[{index + offset}]"
            labels.setdefault(bit, label.lstrip("\\"))
    return labels


def _outputs(cell, labels) -> list[str]:
    directions = cell.get("port_directions", {})
    return [labels.get(bit, str(bit)) for port, bits in cell["connections"].items()
            if directions.get(port) == "output" or (not directions and port == "Q") for bit in bits]


def _output(cell, labels) -> str | None:
    found = _outputs(cell, labels)
    return ", ".join(found) if found else None


def _fed(cell, cells, ours, labels) -> str:
    """The library cells whose inputs take this cell's output, as pin of register."""
    directions = cell.get("port_directions", {})
    bits = {bit for port, wires in cell["connections"].items() if directions.get(port) == "output" for bit in wires}
    fed = []
    for other in cells.values():
        if other["type"] not in ours:
            continue
        for port, wires in other["connections"].items():
            if other.get("port_directions", {}).get(port) == "input" and bits & set(wires):
                fed.append(f"{port} of {other['type']} {_output(other, labels)}")
    return "; ".join(fed)
