"""The pending list reader and its accuracy-gate check."""

import re
from pathlib import Path

import pytest

from ipora.pending import PendingError, Row, accuracy_rows, covers, read

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def rows_of(*keys):
    return [Row(key, "not built yet", n) for n, key in enumerate(keys, 1)]


# reading

def test_comments_and_blank_lines_skipped(tmp_path):
    path = write(tmp_path, "# pending rows\n\nplan:cell:sg13g2_dlhq_1  not characterised yet\n"
                           "   # indented note\n"
                           "ipora:liberty:sg13g2_dlhq_1/tt_1p20V_25C/present   cell not in the sample\n")
    rows = read(path)
    assert [(r.key, r.reason, r.line) for r in rows] == [
        ("plan:cell:sg13g2_dlhq_1", "not characterised yet", 3),
        ("ipora:liberty:sg13g2_dlhq_1/tt_1p20V_25C/present", "cell not in the sample", 5),
    ]


def test_row_without_reason_raises(tmp_path):
    path = write(tmp_path, "# pending rows\nplan:cell:sg13g2_dlhq_1\n")
    with pytest.raises(PendingError, match=re.escape(f"{path}:2:")):
        read(path)


@pytest.mark.parametrize("key", ["sg13g2_dlhq_1", "a:b:c:d", "ipora:liberty:a:b", "ipora:arcs:x,y"])
def test_malformed_key_raises(tmp_path, key):
    path = write(tmp_path, f"{key}  some reason\n")
    with pytest.raises(PendingError, match=re.escape(f"{path}:1:")):
        read(path)


def test_unknown_plan_kind_raises(tmp_path):
    path = write(tmp_path, "plan:nokind:sg13g2_dlhq_1  some reason\n")
    with pytest.raises(PendingError, match="plan:nokind"):
        read(path)


def test_duplicated_key_raises(tmp_path):
    path = write(tmp_path, "plan:cell:sg13g2_dlhq_1  one\nplan:cell:sg13g2_dlhq_1  two\n")
    with pytest.raises(PendingError, match="twice"):
        read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read(tmp_path / "pending")


# accuracy gates

@pytest.mark.parametrize("key", ["ipora:arcs:x", "ipora:reference", "plan:gate:net-delay", "ipora:spec:playback_delay",
                                 "ipora:spec"])
def test_accuracy_gate_reported(key):
    assert [row.key for row in accuracy_rows(rows_of(key))] == [key]


@pytest.mark.parametrize("key", [
    "ipora:liberty:sg13g2_dlhq_1/tt_1p20V_25C/present", "plan:cell:sg13g2_dlhq_1", "plan:part:transient-solver",
])
def test_other_rows_pass(key):
    assert accuracy_rows(rows_of(key)) == []


def test_wildcard_over_gate_reported(tmp_path):
    rows = read(write(tmp_path, "ipora:*  sample not run yet\n"))
    assert covers(rows, "ipora:arcs:sg13g2_dfrbpq_1")
    assert accuracy_rows(rows) == rows


def test_committed_list_has_no_gate():
    rows = read(ROOT / "signoff" / "pending")
    assert rows
    assert accuracy_rows(rows) == []


# cover

def test_wildcard_covers_key():
    rows = rows_of("plan:cell:sg13g2_dl*")
    assert covers(rows, "plan:cell:sg13g2_dlhq_1")
    assert not covers(rows, "plan:cell:sg13g2_dfrbpq_1")
    assert not covers(rows, "plan:corner:sg13g2_dlhq_1")


def test_every_listed_miss_of_the_tests_stands_in_the_pending_list():
    from conftest import ROOT

    rows = read(ROOT / "signoff" / "pending")
    keys = set()
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        keys |= set(re.findall(r"listed miss (plan:[a-z]+:[A-Za-z0-9_.-]+)", path.read_text()))
    assert keys, "no test names a listed miss"
    assert [key for key in sorted(keys) if not covers(rows, key)] == []
