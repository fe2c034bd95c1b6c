"""Deck rendering, run folders and the ngspice runner.

Every ngspice run gets its own folder under build/runs holding the rendered deck, a copy
of the kit's .spiceinit with one thread, the cell's subcircuit and the log. Results are the
.meas values parsed from the log; an ngspice error, a failed measure or a missing value
raises SpiceError naming the folder, so a failed run never yields a number.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"
HANG_GUARD_S = 900

_MEAS_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
_FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=?\s*failed", re.IGNORECASE)
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|"
    r"no such vector|could not find|can't find|unknown (model|subckt|parameter)|"
    r"measure .*failed|simulation interrupted",
    re.IGNORECASE,
)


_TIMESTEP_TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Job:
    """One ngspice run: a deck, the measures it must give, and its folder."""

    folder: Path
    deck: str
    measures: tuple[str, ...]
    files: dict[str, str] = field(default_factory=dict)
    # the same deck at a finer print step, run once if ngspice stops on a time step too small
    finer: "Job | None" = None


def render(template: str, **values) -> str:
    """Fill a deck template from ipora/decks; a missing value is an error."""
    path = DECKS / template
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceError(f"deck template {path} is missing") from None
    try:
        deck = Template(text).substitute(**{k: _spice_value(v) for k, v in values.items()})
    except KeyError as missing:
        raise SpiceError(f"deck template {template} needs a value for {missing}") from None
    if not deck.startswith("*"):
        raise SpiceError(f"deck template {template} must begin with its title line")
    return deck


def _spice_value(value) -> str:
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def subckt_text(spice_path: Path, cell: str) -> str:
    """The cell's .subckt block from the kit netlist, lines unchanged."""
    lines, inside = [], False
    try:
        text = Path(spice_path).read_text()
    except FileNotFoundError:
        raise SpiceError(f"kit netlist {spice_path} is missing") from None
    for line in text.splitlines(keepends=True):
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "".join(lines)
    if inside:
        raise SpiceError(f"{spice_path}: subcircuit {cell} has no .ends")
    raise SpiceError(f"{spice_path}: no subcircuit {cell}")


def spiceinit_text(kit_spiceinit: Path) -> str:
    """The kit's .spiceinit with one thread per ngspice process."""
    return kit_spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n"


def prepare(job: Job, spiceinit: str) -> Path:
    """Write the run folder: deck, .spiceinit and any extra files."""
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    (job.folder / ".spiceinit").write_text(spiceinit)
    (job.folder / "deck.sp").write_text(job.deck)
    for name, text in job.files.items():
        (job.folder / name).write_text(text)
    return job.folder


def environment(pdk_root: Path) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(job: Job, spiceinit: str, pdk_root: Path) -> dict[str, float]:
    """Run one deck in its own folder and return its measures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    prepare(job, spiceinit)
    try:
        done = subprocess.run(
            ["ngspice", "-b", "-o", "run.log", "deck.sp"],
            cwd=job.folder,
            env=environment(pdk_root),
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=HANG_GUARD_S,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{job.folder}: ngspice hung past {HANG_GUARD_S} s and was stopped") from None
    log_path = job.folder / "run.log"
    if not log_path.exists():
        raise SpiceError(f"{job.folder}: ngspice wrote no log (exit {done.returncode})")
    log = log_path.read_text(errors="replace") + done.stdout.decode(errors="replace")
    if done.returncode != 0:
        if job.finer is not None and _TIMESTEP_TOO_SMALL.search(log):
            return run(job.finer, spiceinit, pdk_root)
        raise SpiceError(f"{job.folder}: ngspice exited with {done.returncode}")
    return parse_measures(log, job.measures, job.folder)


def parse_measures(log: str, expected, folder) -> dict[str, float]:
    """The .meas values of a log; every expected one must be there and numeric."""
    values: dict[str, float] = {}
    for number, line in enumerate(log.splitlines(), 1):
        failed = _FAILED.match(line)
        if failed:
            raise SpiceError(f"{folder}: measure {failed.group(1)} failed (log line {number})")
        if _ERROR.search(line):
            raise SpiceError(f"{folder}: ngspice error at log line {number}: {line.strip()}")
        found = _MEAS_LINE.match(line)
        if found and found.group(1) in expected:
            name = found.group(1)
            if name in values:
                raise SpiceError(f"{folder}: measure {name} printed twice (log line {number})")
            try:
                values[name] = float(found.group(2))
            except ValueError:
                raise SpiceError(f"{folder}: measure {name} is not a number (log line {number})") from None
    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{folder}: no value for {', '.join(missing)} in the log")
    return values


def workers() -> int:
    value = os.environ.get("IPORA_JOBS")
    if value is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(value)
    except ValueError:
        raise SpiceError(f"IPORA_JOBS={value!r} is not a whole number") from None
    if count < 1:
        raise SpiceError(f"IPORA_JOBS={count} must be at least 1")
    return count


def run_all(jobs: list[Job], spiceinit: str, pdk_root: Path) -> list[dict[str, float]]:
    """Run jobs on one worker per core; the first failure is raised after all have ended."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run, job, spiceinit, pdk_root) for job in jobs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except SpiceError as error:
                errors.append(error)
                results.append(None)
    if errors:
        raise SpiceError(f"{len(errors)} of {len(jobs)} runs failed; first: {errors[0]}")
    return results
