# Resumable runs: a finished run folder is reused, and nothing else is
import json
import os

import pytest

from ipora.run import spice

COUNTING = """
echo run >> ../calls
echo 'x_delay = 1.5e-10' > run.log
exit 0
"""


def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def calls(tmp_path) -> int:
    path = tmp_path / "runs" / "calls"
    return len(path.read_text().splitlines()) if path.exists() else 0


def job(tmp_path, deck="* one run\n.end\n", **options):
    return spice.Job(tmp_path / "runs" / "a", deck, ("x_delay",), **options)


def test_a_finished_run_is_reused(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    assert spice.run(job(tmp_path), "", tmp_path) == {"x_delay": 1.5e-10}
    assert spice.run(job(tmp_path), "", tmp_path) == {"x_delay": 1.5e-10}
    assert calls(tmp_path) == 1


def test_a_deck_changed_by_one_character_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    spice.run(job(tmp_path), "", tmp_path)
    spice.run(job(tmp_path, "* one run!\n.end\n"), "", tmp_path)
    assert calls(tmp_path) == 2


def test_a_changed_file_or_spiceinit_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    spice.run(job(tmp_path, files={"cell.sp": "a"}), "", tmp_path)
    spice.run(job(tmp_path, files={"cell.sp": "b"}), "", tmp_path)
    spice.run(job(tmp_path, files={"cell.sp": "b"}), "set num_threads=1\n", tmp_path)
    assert calls(tmp_path) == 3


def test_a_changed_include_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    deck = f"* one run\n.include {header}\n.end\n"
    spice.run(job(tmp_path, deck), "", tmp_path)
    spice.run(job(tmp_path, deck), "", tmp_path)
    header.write_text(".temp 125\n")
    spice.run(job(tmp_path, deck), "", tmp_path)
    assert calls(tmp_path) == 2


def test_a_missing_include_is_never_reused(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    deck = f"* one run\n.include {tmp_path / 'gone.spice'}\n.end\n"
    spice.run(job(tmp_path, deck), "", tmp_path)
    spice.run(job(tmp_path, deck), "", tmp_path)
    assert calls(tmp_path) == 2


def test_a_run_whose_log_holds_an_ngspice_error_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo run >> ../calls\necho 'Error: unknown subckt' > run.log\nexit 0\n")
    with pytest.raises(spice.SpiceError, match="ngspice error"):
        spice.run(job(tmp_path), "", tmp_path)
    assert not (tmp_path / "runs" / "a" / spice.DONE).exists()
    fake_ngspice_again(tmp_path, monkeypatch)
    assert spice.run(job(tmp_path), "", tmp_path) == {"x_delay": 1.5e-10}
    assert calls(tmp_path) == 2


def fake_ngspice_again(tmp_path, monkeypatch):
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n" + COUNTING)


def test_a_record_cut_short_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    spice.run(job(tmp_path), "", tmp_path)
    done = tmp_path / "runs" / "a" / spice.DONE
    done.write_text(done.read_text()[:40])
    spice.run(job(tmp_path), "", tmp_path)
    assert calls(tmp_path) == 2


def test_a_record_of_other_measures_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    spice.run(job(tmp_path), "", tmp_path)
    done = tmp_path / "runs" / "a" / spice.DONE
    record = json.loads(done.read_text())
    record["measures"] = {"x_delay": "1.5e-10"}
    done.write_text(json.dumps(record))
    spice.run(job(tmp_path), "", tmp_path)
    assert calls(tmp_path) == 2


def test_a_run_stopped_halfway_runs_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COUNTING)
    folder = tmp_path / "runs" / "a"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* one run\n.end\n")
    (folder / "run.log").write_text("x_delay = 1.5e-10\n")
    spice.run(job(tmp_path), "", tmp_path)
    assert calls(tmp_path) == 1
