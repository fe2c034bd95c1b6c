"""Deck rendering, run folders and the ngspice runner.

Every ngspice run gets its own folder under build/runs holding the rendered deck, a copy
of the kit's .spiceinit with one thread, the cell's subcircuit and the log. Results are the
.meas values parsed from the log; an ngspice error, a failed measure or a missing value
raises SpiceError naming the folder, so a failed run never yields a number. A run that parsed
leaves its measures in done.json with the hash of its deck, its files and what its deck
includes, and a later run of the same content reuses them; any other folder is run afresh.
"""

from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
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
    """Fill a deck template from ipora/run/decks; a missing value is an error."""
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


def subckt_ports(text: str, cell: str) -> tuple[str, ...]:
    """The ports of a .subckt block's first line and its continuation lines, parameters left out."""
    lines = text.splitlines()
    words = lines[0].split() if lines else []
    if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
        raise SpiceError(f"the netlist block of {cell} does not start with its .subckt line")
    ports = words[2:]
    for more in lines[1:]:
        if not more.startswith("+"):
            break
        ports += more[1:].split()
    return tuple(port for port in ports if "=" not in port)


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


DONE = "done.json"
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def content_hash(job: Job, spiceinit: str) -> str:
    """The hash of what decides a run: its deck, its files, the .spiceinit and every file that the
    deck includes by an absolute path. A missing include gives no hash, so the run is made."""
    digest = hashlib.sha256()
    for name, text in [("deck.sp", job.deck), (".spiceinit", spiceinit), *sorted(job.files.items())]:
        digest.update(f"{name}\0{text}\0".encode())
    for path in _INCLUDE.findall(job.deck):
        if Path(path).is_absolute():
            try:
                digest.update(f"{path}\0".encode() + Path(path).read_bytes())
            except OSError:
                return ""
    for name in job.measures:
        digest.update(f"{name}\0".encode())
    return digest.hexdigest()


def finished(job: Job, key: str) -> dict[str, float] | None:
    """The measures of a folder that finished this very run, or None."""
    try:
        found = json.loads((job.folder / DONE).read_text())
    except (OSError, ValueError):
        return None
    if not key or not isinstance(found, dict) or found.get("hash") != key:
        return None
    values = found.get("measures")
    if not isinstance(values, dict) or set(values) != set(job.measures):
        return None
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values.values()):
        return None
    return {name: float(value) for name, value in values.items()}


def record(job: Job, key: str, values: dict[str, float], finer: bool) -> None:
    """Write done.json once the measures parsed; written beside and renamed, so a run stopped
    while writing leaves no record."""
    if not key:
        return
    scratch = job.folder / f"{DONE}.partial"
    scratch.write_text(json.dumps({"hash": key, "measures": values, "finer_step": finer}, indent=1) + "\n")
    scratch.replace(job.folder / DONE)


def run(job: Job, spiceinit: str, pdk_root: Path) -> dict[str, float]:
    """Run one deck in its own folder and return its measures, or reuse those of a folder that
    finished the same run."""
    _CPU.seconds = 0.0
    key = content_hash(job, spiceinit)
    reused = finished(job, key)
    if reused is not None:
        with _SLOTS_LOCK:
            PROGRESS["reused"] += 1
        return reused
    values, finer = _run(job, spiceinit, pdk_root)
    record(job, key, values, finer)
    return values


_CPU = threading.local()
POLL_S = 0.005


def run_cpu_s() -> float:
    """The ngspice CPU seconds of the last run made on this thread, 0 for a reused one."""
    return getattr(_CPU, "seconds", 0.0)


def _ngspice(folder: Path, pdk_root: Path) -> tuple[int, str]:
    """ngspice in batch mode in folder: its exit code and its console output. Its own CPU time is
    read from its wait status, since other runs of the same process share the children's total."""
    with open(folder / "console.txt", "wb") as console:
        process = subprocess.Popen(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                                   env=environment(pdk_root), stdin=subprocess.DEVNULL, stdout=console,
                                   stderr=subprocess.STDOUT)
        deadline = time.monotonic() + HANG_GUARD_S
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise SpiceError(f"{folder}: ngspice hung past {HANG_GUARD_S} s and was stopped")
            time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    _CPU.seconds = getattr(_CPU, "seconds", 0.0) + usage.ru_utime + usage.ru_stime
    return process.returncode, (folder / "console.txt").read_text(errors="replace")


def _run(job: Job, spiceinit: str, pdk_root: Path) -> tuple[dict[str, float], bool]:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    prepare(job, spiceinit)
    returncode, console = _ngspice(job.folder, pdk_root)
    log_path = job.folder / "run.log"
    if not log_path.exists():
        raise SpiceError(f"{job.folder}: ngspice wrote no log (exit {returncode})")
    log = log_path.read_text(errors="replace") + console
    if returncode != 0:
        if job.finer is not None and _TIMESTEP_TOO_SMALL.search(log):
            return _run(job.finer, spiceinit, pdk_root)[0], True
        raise SpiceError(f"{job.folder}: ngspice exited with {returncode}")
    return parse_measures(log, job.measures, job.folder), False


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


# One job list: every caller's runs take a slot of one pool of IPORA_JOBS, so that cells
# characterised side by side share the cores.
_SLOTS: list = []
_SLOTS_LOCK = threading.Lock()
PROGRESS = {"done": 0, "reused": 0, "queued": 0}


def _slots() -> threading.BoundedSemaphore:
    with _SLOTS_LOCK:
        if not _SLOTS:
            _SLOTS.append(threading.BoundedSemaphore(workers()))
        return _SLOTS[0]


def _run_in_slot(job: Job, spiceinit: str, pdk_root: Path) -> tuple[dict[str, float], float]:
    with _slots():
        try:
            return run(job, spiceinit, pdk_root), run_cpu_s()
        finally:
            with _SLOTS_LOCK:
                PROGRESS["done"] += 1
                PROGRESS["queued"] -= 1


def run_all(jobs: list[Job], spiceinit: str, pdk_root: Path, cpu: dict | None = None) -> list[dict[str, float]]:
    """Run jobs in the slots of the one pool; the first failure is raised after all have ended.
    The ngspice CPU seconds of the runs are added to cpu["s"] where cpu is given."""
    with _SLOTS_LOCK:
        PROGRESS["queued"] += len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), workers()))) as pool:
        futures = [pool.submit(_run_in_slot, job, spiceinit, pdk_root) for job in jobs]
        results, errors, seconds = [], [], 0.0
        for future in futures:
            try:
                values, used = future.result()
                results.append(values)
                seconds += used
            except SpiceError as error:
                errors.append(error)
                results.append(None)
    if cpu is not None:
        cpu["s"] = cpu.get("s", 0.0) + seconds
    if errors:
        raise SpiceError(f"{len(errors)} of {len(jobs)} runs failed; first: {errors[0]}")
    return results
