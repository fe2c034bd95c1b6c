"""OpenSTA reading the kit's whole Liberty of a corner and then ours, and the routed gcd timed with both.

OpenSTA 3.1.0 links an instance to the first library that holds its cell and compares that cell with
the same cell of every later library, printing warning 1110 for a port and 1111 for a timing group
that the later cell lacks, each once for the min and once for the max analysis point. The whole-kit
check returns every warning and error line of such a run, and the gcd check reports the worst setup
and hold slack at the D pins of our flip-flops. Every line of either run must parse, and a missing
file, a crash, a hang or a bad exit fails the run instead of giving a result.
"""

from __future__ import annotations

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ipora import kit

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "whole_kit.tcl"
GCD_SCRIPT = ROOT / "sta" / "gcd_checks.tcl"
GCD = ROOT / "tests" / "fixtures" / "gcd"
GCD_TOP = "gcd"
HANG_GUARD_S = 120
KIT_CORNERS = ("ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C", "ff_1p65V_m40C", "tt_1p50V_25C", "ss_1p35V_125C")
TYPICAL = "tt_1p20V_25C"
FLIP_FLOPS = ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1")
DATA_PIN = "D"

_NAME = r"(\S+)"
_N = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_PORT = re.compile(rf"^Warning 1110: cell {_NAME}/{_NAME} port {_NAME} not found in cell {_NAME}/{_NAME}\.$")
_GROUP = re.compile(rf"^Warning 1111: cell {_NAME}/{_NAME} {_NAME} -> {_NAME} timing group (\S.*?) "
                    rf"not found in cell {_NAME}/{_NAME}\.$")
_OTHER = re.compile(r"^(Warning|Error)(?: (\d+))?: (.+)$")
_LIBERTY_NAME = re.compile(r"^\s*library\s*\(\s*\"?([^\")\s]+)\"?\s*\)", re.MULTILINE)
_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
# whole_kit.tcl
_WK_LIBRARY = re.compile(rf"^whole_kit library ([12]) {_NAME}$")
_WK_SHARED = re.compile(rf"^whole_kit shared {_NAME}$")
_WK_END = re.compile(r"^whole_kit end$")
# gcd_checks.tcl and report_checks -format end
_GC_LIBRARY = re.compile(rf"^gcd_checks library ([12]) {_NAME}$")
_GC_ENDPOINT = re.compile(rf"^gcd_checks endpoint {_NAME} {_NAME}$")
_GC_REPORT = re.compile(r"^gcd_checks report (setup|hold)$")
_GC_END = re.compile(r"^gcd_checks end$")
_UNIT = re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) (\S+)$")
_GROUP_HEADING = re.compile(rf"^(max_delay/setup|min_delay/hold) group {_NAME}$")
_COLUMNS_1 = re.compile(r"^\s+Required\s+Actual$")
_COLUMNS_2 = re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$")
_RULE = re.compile(r"^-+$")
_ROW = re.compile(rf"^{_NAME} \({_NAME}\)\s+{_N}\s+{_N}\s+{_N} \((MET|VIOLATED)\)$")
_NO_PATHS = re.compile(r"^No paths found\.$")
_CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}


class WholeKitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flag:
    """One warning or error line of OpenSTA. For 1110 and 1111, holder is the library whose cell has
    the port or timing group and lacking the library whose cell of the same name does not."""

    line: str
    level: str
    code: int | None
    cell: str | None = None
    holder: str | None = None
    lacking: str | None = None
    port: str | None = None
    from_pin: str | None = None
    to_pin: str | None = None
    role: str | None = None

    @property
    def kind(self) -> str:
        if self.code == 1110:
            return "port"
        if self.code == 1111:
            return self.role
        return "error" if self.level == "Error" else "other warning"


@dataclass
class WholeKitResult:
    kit_library: str
    library: str
    shared_cells: list[str]
    flags: list[Flag]

    @property
    def clean(self) -> bool:
        return not self.flags

    def distinct(self) -> list[Flag]:
        return list(dict.fromkeys(self.flags))

    def kinds(self) -> Counter:
        """Distinct flags by kind."""
        return Counter(flag.kind for flag in self.distinct())


@dataclass
class GcdResult:
    """Slacks in ns by endpoint pin, for each check; an endpoint with no check has no entry."""

    libraries: list[str]
    endpoints: dict[str, str]
    slack_ns: dict[str, dict[str, float]]
    flags: list[Flag] = field(default_factory=list)

    def worst(self, check: str) -> tuple[str, float]:
        slacks = self.slack_ns[check]
        if not slacks:
            raise WholeKitError(f"no {check} check at any endpoint")
        endpoint = min(slacks, key=lambda pin: (slacks[pin], pin))
        return endpoint, slacks[endpoint]

    def unchecked(self, check: str) -> list[str]:
        return [pin for pin in self.endpoints if pin not in self.slack_ns[check]]


# parsing

def flag(line: str) -> Flag | None:
    """The warning or error of one line, or None for any other line."""
    if match := _PORT.match(line):
        if match[2] != match[5]:
            raise WholeKitError(f"warning 1110 compares two different cells: {line}")
        return Flag(line, "Warning", 1110, cell=match[2], holder=match[1], lacking=match[4], port=match[3])
    if match := _GROUP.match(line):
        if match[2] != match[7]:
            raise WholeKitError(f"warning 1111 compares two different cells: {line}")
        return Flag(line, "Warning", 1111, cell=match[2], holder=match[1], lacking=match[6], from_pin=match[3],
                    to_pin=match[4], role=match[5])
    if match := _OTHER.match(line):
        code = int(match[2]) if match[2] else None
        if code in (1110, 1111):
            raise WholeKitError(f"warning {code} is not in the form OpenSTA 3.1.0 prints: {line!r}")
        return Flag(line, match[1], code)
    return None


def liberty_name(path: Path) -> str:
    """The name of a Liberty file's library group."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WholeKitError(f"cannot read Liberty file {path} ({error})") from None
    match = _LIBERTY_NAME.search(_COMMENT.sub("", text))
    if match is None:
        raise WholeKitError(f"{path} holds no library group")
    return match[1]


def _judge_exit(output: str, returncode: int, where: str):
    if returncode < 0:
        raise WholeKitError(f"OpenSTA was stopped by signal {-returncode}{where}")
    if returncode != 0:
        flagged = [line.strip() for line in output.splitlines() if flag(line.strip())]
        said = f": {'; '.join(flagged[:5])}" if flagged else " without a warning or an error line"
        raise WholeKitError(f"OpenSTA exited with {returncode}{where}{said}")


def _libraries(found: list[tuple[int, str]], expected: Sequence[str], script: str) -> list[str]:
    numbers = [number for number, _ in found]
    if numbers != list(range(1, len(expected) + 1)):
        raise WholeKitError(f"{script} named libraries {numbers}, not 1 to {len(expected)} in turn")
    names = [name for _, name in found]
    if names != list(expected):
        raise WholeKitError(f"OpenSTA read libraries {', '.join(names)}, not {', '.join(expected)}")
    return names


def parse_whole_kit(output: str, returncode: int = 0, expected: Sequence[str] | None = None,
                    where: str = "") -> WholeKitResult:
    """The warnings and errors of one run of sta/whole_kit.tcl; a line of any other form fails."""
    place = f" in {where}" if where else ""
    _judge_exit(output, returncode, place)
    libraries, shared, flags, ended = [], [], [], False
    for number, line in enumerate(output.splitlines(), 1):
        line = line.rstrip()
        if ended and line.strip():
            raise WholeKitError(f"line {number}{place} follows the end line: {line!r}")
        if not line.strip():
            continue
        if match := _WK_LIBRARY.match(line):
            libraries.append((int(match[1]), match[2]))
        elif match := _WK_SHARED.match(line):
            shared.append(match[1])
        elif _WK_END.match(line):
            ended = True
        elif found := flag(line):
            flags.append(found)
        else:
            raise WholeKitError(f"line {number}{place} is not understood: {line!r}")
    if not ended:
        raise WholeKitError(f"the output{place} stops before sta/whole_kit.tcl's end line")
    if expected is None:
        expected = [name for _, name in libraries]
    if len(expected) != 2:
        raise WholeKitError(f"the whole-kit check reads two libraries, not {len(expected)}")
    names = _libraries(libraries, expected, "sta/whole_kit.tcl")
    return WholeKitResult(names[0], names[1], shared, flags)


def parse_gcd(output: str, returncode: int = 0, expected: Sequence[str] | None = None,
              where: str = "") -> GcdResult:
    """The slacks of one run of sta/gcd_checks.tcl; a line of any other form fails."""
    place = f" in {where}" if where else ""
    _judge_exit(output, returncode, place)
    libraries, endpoints, units, flags = [], {}, {}, []
    slack_ns: dict[str, dict[str, float]] = {"setup": {}, "hold": {}}
    check, state, ended, seen = None, "free", False, []

    for number, line in enumerate(output.splitlines(), 1):
        line = line.rstrip()
        at = f"line {number}{place}"
        if ended and line.strip():
            raise WholeKitError(f"{at} follows the end line: {line!r}")
        if not line.strip():
            if state == "heading":
                state = "columns"
            elif state == "rows":
                state = "report"
            continue

        # the rows of report_checks -format end
        if state == "columns":
            if not _COLUMNS_1.match(line):
                raise WholeKitError(f"{at} is not the first column heading: {line!r}")
            state = "columns_2"
            continue
        if state == "columns_2":
            if not _COLUMNS_2.match(line):
                raise WholeKitError(f"{at} is not the second column heading: {line!r}")
            state = "rule"
            continue
        if state == "rule":
            if not _RULE.match(line):
                raise WholeKitError(f"{at} is not the rule under the headings: {line!r}")
            state = "rows"
            continue
        if state == "rows":
            match = _ROW.match(line)
            if match is None:
                raise WholeKitError(f"{at} is not an endpoint row: {line!r}")
            pin, cell, required, actual, slack, verdict = match.groups()
            if pin not in endpoints or endpoints[pin] != cell:
                raise WholeKitError(f"{at} reports {pin} ({cell}), which is not one of the endpoints")
            if pin in slack_ns[check]:
                raise WholeKitError(f"{at} reports the {check} of {pin} twice")
            value = float(slack)
            expect = float(required) - float(actual) if check == "setup" else float(actual) - float(required)
            if abs(value - expect) > 2e-6 or (abs(value) > 1e-6 and (verdict == "MET") != (value > 0)):
                raise WholeKitError(f"{at}: slack {slack} ({verdict}) does not follow from required {required} "
                                    f"and actual {actual}")
            slack_ns[check][pin] = value
            continue

        if match := _GC_LIBRARY.match(line):
            libraries.append((int(match[1]), match[2]))
        elif match := _UNIT.match(line):
            units[match[1]] = match[2]
        elif match := _GC_ENDPOINT.match(line):
            if match[1] in endpoints:
                raise WholeKitError(f"{at} names endpoint {match[1]} twice")
            endpoints[match[1]] = match[2]
        elif match := _GC_REPORT.match(line):
            check, state = match[1], "report"
            seen.append(check)
        elif match := _GROUP_HEADING.match(line):
            if state != "report" or match[1] != _CHECKS[check]:
                raise WholeKitError(f"{at}: a {match[1]} group where the {check} report was expected")
            state = "heading"
        elif state == "report" and _NO_PATHS.match(line):
            pass
        elif _GC_END.match(line):
            ended = True
        elif found := flag(line):
            flags.append(found)
        else:
            raise WholeKitError(f"{at} is not understood: {line!r}")

    if not ended:
        raise WholeKitError(f"the output{place} stops before sta/gcd_checks.tcl's end line")
    if seen != ["setup", "hold"]:
        raise WholeKitError(f"the output{place} holds the reports {seen}, not setup and then hold")
    if units.get("time") != "1ns":
        raise WholeKitError(f"the output{place} states the time unit {units.get('time')}, not 1ns")
    if not endpoints:
        raise WholeKitError(f"the output{place} names no endpoint")
    if expected is None:
        expected = [name for _, name in libraries]
    if len(expected) not in (1, 2):
        raise WholeKitError(f"the gcd check reads one or two libraries, not {len(expected)}")
    names = _libraries(libraries, expected, "sta/gcd_checks.tcl")
    return GcdResult(names, endpoints, slack_ns, flags)


# running OpenSTA

def _run(script: Path, env: Mapping[str, str], folder: Path, log: str, timeout_s: float) -> tuple[str, int]:
    if shutil.which("sta") is None:
        raise WholeKitError("OpenSTA (sta) is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                              env={**os.environ, **env}, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise WholeKitError(f"OpenSTA hung past {timeout_s:g} s in {folder} and was stopped") from None
    output = done.stdout.decode(errors="replace")
    (folder / log).write_text(output)
    return output, done.returncode


def _existing(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise WholeKitError(f"{what} {path} is missing")
    return path


def run(kit_liberty: Path, liberty: Path, folder: Path, timeout_s: float = HANG_GUARD_S) -> WholeKitResult:
    """Let OpenSTA read kit_liberty and then liberty in folder, and return its warnings and errors."""
    kit_liberty = _existing(kit_liberty, "the kit's Liberty file")
    liberty = _existing(liberty, "Liberty file")
    expected = [liberty_name(kit_liberty), liberty_name(liberty)]
    output, returncode = _run(SCRIPT, {"IPORA_KIT_LIBERTY": str(kit_liberty), "IPORA_LIBERTY": str(liberty)},
                              folder, "whole_kit.log", timeout_s)
    return parse_whole_kit(output, returncode, expected, str(folder))


def run_gcd(kit_liberty: Path, folder: Path, liberty: Path | None = None, design: Path = GCD,
            cells: Sequence[str] = FLIP_FLOPS, pin: str = DATA_PIN, timeout_s: float = HANG_GUARD_S) -> GcdResult:
    """Time the routed gcd of design (gcd.v, gcd.sdc, gcd.spef) with kit_liberty, then liberty if given,
    and return the setup and hold slack at pin of every instance of cells."""
    kit_liberty = _existing(kit_liberty, "the kit's Liberty file")
    expected = [liberty_name(kit_liberty)]
    if liberty is not None:
        liberty = _existing(liberty, "Liberty file")
        expected.append(liberty_name(liberty))
    files = {name: _existing(Path(design) / f"gcd.{name.lower()}", "gcd file") for name in ("V", "SDC", "SPEF")}
    env = {"IPORA_KIT_LIBERTY": str(kit_liberty), "IPORA_LIBERTY": str(liberty) if liberty else "none",
           "IPORA_VERILOG": str(files["V"]), "IPORA_TOP": GCD_TOP, "IPORA_SDC": str(files["SDC"]),
           "IPORA_SPEF": str(files["SPEF"]), "IPORA_CELLS": " ".join(cells), "IPORA_PIN": pin}
    output, returncode = _run(GCD_SCRIPT, env, folder, "gcd_checks.log", timeout_s)
    return parse_gcd(output, returncode, expected, str(folder))


def corner_library(pattern: str, corner: str) -> Path:
    """The one file that pattern, with {corner} filled in, matches."""
    try:
        filled = pattern.format(corner=corner)
    except (KeyError, IndexError, ValueError) as error:
        raise WholeKitError(f"--libs {pattern!r} must name the corner as {{corner}} and nothing else ({error})") \
            from None
    matches = sorted(glob.glob(filled))
    if len(matches) != 1:
        found = f": {', '.join(matches)}" if matches else ""
        raise WholeKitError(f"{filled} matches {len(matches)} files, not one{found}")
    return Path(matches[0])


# command

def _summary(result: WholeKitResult) -> str:
    if result.clean:
        return "clean"
    kinds = ", ".join(f"{kind} {count}" for kind, count in result.kinds().items())
    return f"{len(result.flags)} lines, {len(result.distinct())} distinct ({kinds})"


def check_main(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipora.opensta.whole_kit",
                                     description="Read the kit's whole Liberty and then ours at each corner; "
                                                 "fail on any warning or error of OpenSTA.")
    parser.add_argument("--libs", required=True, help="our Liberty of a corner, as a pattern with {corner}")
    parser.add_argument("--corners", nargs="+", default=list(KIT_CORNERS), choices=KIT_CORNERS)
    parser.add_argument("--build", default="build/whole_kit", help="folder of the runs' logs")
    args = parser.parse_args(argv)

    paths = kit.kit_paths()
    failed = 0
    for corner in args.corners:
        try:
            library = corner_library(args.libs, corner)
            result = run(paths.liberty(corner), library, Path(args.build) / corner)
        except (WholeKitError, kit.KitError) as error:
            print(f"{corner}: failed: {error}")
            failed += 1
            continue
        print(f"{corner}: {result.kit_library} then {result.library} ({library}): {_summary(result)}")
        counts = Counter(result.flags)
        for found in result.distinct():
            times = f"  (printed {counts[found]} times)" if counts[found] > 1 else ""
            print(f"  {found.line}{times}")
        failed += not result.clean
    if failed:
        print(f"whole-kit check: {failed} of {len(args.corners)} corners fail")
        return 1
    print(f"whole-kit check: clean at {len(args.corners)} corners")
    return 0


def _gcd_lines(label: str, result: GcdResult) -> list[str]:
    lines = [f"{label}: {', '.join(result.libraries)}, {len(result.endpoints)} endpoints"]
    for check in ("setup", "hold"):
        endpoint, slack = result.worst(check)
        lines.append(f"  {check} worst slack {slack:.6f} ns at {endpoint}")
        missing = result.unchecked(check)
        if missing:
            lines.append(f"  {check} not checked at {len(missing)} endpoints: {', '.join(missing)}")
    if result.flags:
        counts = Counter(flag.kind for flag in dict.fromkeys(result.flags))
        lines.append(f"  warnings: {len(result.flags)} lines, {len(dict.fromkeys(result.flags))} distinct "
                     f"({', '.join(f'{kind} {count}' for kind, count in counts.items())})")
    else:
        lines.append("  warnings: none")
    return lines


def gcd_main(argv: Sequence[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m ipora.opensta.whole_kit gcd",
                                     description="Worst setup and hold slack at our flip-flops' D in the routed "
                                                 "gcd, with the kit's typical Liberty alone and with ours after it.")
    parser.add_argument("--lib", help="our Liberty of tt_1p20V_25C, read after the kit's")
    parser.add_argument("--build", default="build/whole_kit/gcd", help="folder of the runs' logs")
    args = parser.parse_args(argv)

    kit_liberty = kit.kit_paths().liberty(TYPICAL)
    runs = [("kit alone", None, "kit")]
    if args.lib:
        runs.append(("kit then ours", Path(args.lib), "kit_then_ours"))
    status = 0
    for label, liberty, folder in runs:
        try:
            result = run_gcd(kit_liberty, Path(args.build) / folder, liberty)
            lines = _gcd_lines(label, result)
            if result.unchecked("setup") or result.unchecked("hold"):
                status = 1
        except WholeKitError as error:
            lines = [f"{label}: failed: {error}"]
            status = 1
        print("\n".join(lines))
    return status


def main(argv: Sequence[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["gcd"]:
            return gcd_main(argv[1:])
        return check_main(argv)
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
