"""The pending list: every unmet figure and every part not built yet, a row each.

A row is a key and a reason. Keys NAME:CHECK[:ITEM] belong to signoff; keys that start with
plan: are the project's own (plan:cell, plan:corner, plan:part, plan:fault, plan:review).
An accuracy gate may never stand on the list, so a row on signoff's arcs, reference or spec
check (every bench row of our own engines), or any key naming one of our accuracy gates, is
reported here and fails CI.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

OWN_KINDS = ("cell", "corner", "part", "fault", "review")
SIGNOFF_ACCURACY_CHECKS = ("arcs", "reference", "spec")
OWN_ACCURACY_GATES = ("gate",)
_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./+-]+){1,2}$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path: Path) -> list[Row]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"pending list {path} is missing") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        key = parts[0]
        if not _KEY.match(key):
            raise PendingError(f"{path}:{number}: {key!r} is not a key like NAME:CHECK or NAME:CHECK:ITEM")
        if key.startswith("plan:") and key.split(":")[1] not in OWN_KINDS + OWN_ACCURACY_GATES:
            raise PendingError(f"{path}:{number}: {key!r} is not one of plan:{', plan:'.join(OWN_KINDS)}")
        rows.append(Row(key, parts[1].strip(), number))
    keys = [row.key for row in rows]
    doubles = sorted({key for key in keys if keys.count(key) > 1})
    if doubles:
        raise PendingError(f"{path}: rows listed twice: {', '.join(doubles)}")
    return rows


def is_accuracy_gate(key: str) -> bool:
    """True where the key, read as a pattern, can stand for an accuracy gate."""
    first, check = key.split(":")[:2]
    gates = OWN_ACCURACY_GATES if first == "plan" else SIGNOFF_ACCURACY_CHECKS + OWN_ACCURACY_GATES
    return any(fnmatchcase(gate, check) for gate in gates)


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if is_accuracy_gate(row.key)]


def covers(rows: list[Row], key: str) -> bool:
    return any(fnmatchcase(key, row.key) for row in rows)
