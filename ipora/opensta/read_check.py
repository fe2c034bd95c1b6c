"""OpenSTA read check of SPEF nets against one Liberty.

The nets are wrapped in a Verilog module of sg13g2_dfrbpq_1 instances, one driving each net from
its Q and one per sink on its D, and OpenSTA reads the Liberty, the wrapper and every SPEF file
with sta/read_check.tcl in a run folder. A run passes only when OpenSTA exits cleanly, prints no
line with a warning or an error and reports the chosen net, whose capacitances are returned in fF.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ipora.nets.rc import RCTree

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "read_check.tcl"
CELL = "sg13g2_dfrbpq_1"
TOP = "read_check"
HANG_GUARD_S = 120
# the node delimiter that our SPEF writer declares
DELIMITER = ":"
CAP_UNITS_FF = {"fF": 1.0, "pF": 1e3}

_IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_FLAGGED = re.compile(r"warning|error", re.IGNORECASE)
_CAP_UNIT = re.compile(r"^\s*capacitance\s+1(fF|pF)\s*$")
_NUMBER = r"(\d+(?:\.\d*)?)"
_CAPACITANCE = re.compile(rf"^\s*(Pin|Wire|Total) capacitance:\s*{_NUMBER}(?:-{_NUMBER})?\s*$")


class ReadCheckError(RuntimeError):
    pass


@dataclass
class NetCapacitance:
    """Each value is OpenSTA's (low, high) pair, which differ by the pins' rise and fall capacitance."""

    net: str
    pin_ff: tuple[float, float]
    wire_ff: tuple[float, float]
    total_ff: tuple[float, float]


def _instance(pin: str, net: str, cell_pin: str) -> str:
    instance, separator, name = pin.rpartition(DELIMITER)
    if not separator or name != cell_pin or not _IDENTIFIER.match(instance):
        raise ReadCheckError(f"net {net}: pin {pin} is not an instance's {cell_pin} pin")
    return instance


def verilog_text(trees: list[RCTree], top: str = TOP) -> str:
    """The wrapper module: each net driven by its own flip-flop's Q and loading every sink's D."""
    ports = ["clk", "reset_b"] + [f"{tree.name}_d" for tree in trees]
    lines = [f"module {top} ({', '.join(ports)});", f"  input {', '.join(ports)};"]
    names = set(ports)
    for tree in trees:
        driver = _instance(tree.driver, tree.name, "Q")
        sinks = [_instance(pin, tree.name, "D") for pin in tree.sinks]
        for name in [tree.name, driver] + sinks:
            if not _IDENTIFIER.match(name):
                raise ReadCheckError(f"net {tree.name}: {name} is not a plain Verilog identifier")
            if name in names:
                raise ReadCheckError(f"net {tree.name}: name {name} is used twice in the wrapper")
            names.add(name)

        lines.append(f"  wire {tree.name};")
        lines.append(f"  {CELL} {driver} (.CLK(clk), .D({tree.name}_d), .RESET_B(reset_b), .Q({tree.name}));")
        lines += [f"  {CELL} {sink} (.CLK(clk), .D({tree.name}), .RESET_B(reset_b), .Q());" for sink in sinks]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run(trees: list[RCTree], spef_files: list[Path], liberty: Path, report_net: str, folder: Path,
        timeout_s: float = HANG_GUARD_S) -> NetCapacitance:
    """Let OpenSTA read the SPEF files of the trees in folder and return the report of one net."""
    if shutil.which("sta") is None:
        raise ReadCheckError("OpenSTA (sta) is not on PATH")
    if not trees or not spef_files:
        raise ReadCheckError("the read check needs at least one net and one SPEF file")

    # run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{TOP}.v"
    verilog.write_text(verilog_text(trees))
    spef_list = folder / "spef.list"
    spef_list.write_text("".join(f"{Path(path).resolve()}\n" for path in spef_files))
    env = dict(os.environ)
    env.update({"IPORA_LIBERTY": str(Path(liberty).resolve()), "IPORA_VERILOG": str(verilog), "IPORA_TOP": TOP,
                "IPORA_SPEF_LIST": str(spef_list), "IPORA_REPORT_NET": report_net})

    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ReadCheckError(f"OpenSTA hung past {timeout_s:g} s in {folder} and was stopped") from None
    output = done.stdout.decode(errors="replace")
    (folder / "read_check.log").write_text(output)
    return judge(output, done.returncode, report_net, folder)


def judge(output: str, returncode: int, report_net: str, folder: Path) -> NetCapacitance:
    flagged = [line.strip() for line in output.splitlines() if _FLAGGED.search(line)]
    if flagged:
        raise ReadCheckError(f"OpenSTA (exit {returncode}) in {folder}: {'; '.join(flagged[:5])}")
    if returncode != 0:
        raise ReadCheckError(f"OpenSTA exited with {returncode} in {folder} without a warning or an error line")
    return parse_report(output, report_net)


def parse_report(output: str, report_net: str) -> NetCapacitance:
    """The capacitances of report_net in fF, from the unit of report_units and the report_net section."""
    lines = output.splitlines()
    units = [_CAP_UNIT.match(line)[1] for line in lines if _CAP_UNIT.match(line)]
    if len(units) != 1:
        raise ReadCheckError(f"the output gives {len(units)} capacitance units, not one")
    scale = CAP_UNITS_FF[units[0]]

    heading = f"Net {report_net}"
    if heading not in [line.strip() for line in lines]:
        raise ReadCheckError(f"the output has no report_net section for net {report_net}")
    start = [line.strip() for line in lines].index(heading)
    found: dict[str, tuple[float, float]] = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        match = _CAPACITANCE.match(line)
        if match:
            low = float(match[2]) * scale
            high = float(match[3]) * scale if match[3] else low
            found[match[1]] = (low, high)
    missing = [kind for kind in ("Pin", "Wire", "Total") if kind not in found]
    if missing:
        raise ReadCheckError(f"the report of net {report_net} has no "
                             f"{', '.join(f'{kind} capacitance' for kind in missing)} line")
    return NetCapacitance(report_net, found["Pin"], found["Wire"], found["Total"])
