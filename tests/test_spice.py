# Running ngspice: measures, deck templates, subcircuits, workers, reuse of finished runs and the finer step
import json
import os

import pytest

from ipora.run import spice
from ipora.run.spice import SpiceError, parse_measures, render, subckt_text, workers

FOLDER = "build/runs/tt_1p20V_25C/sg13g2_dfrbpq_1/CLK-clk/s18.00ps_l5.00fF"
EXPECTED = ("e1_q_start", "tcq_r", "e1_q_slew")

HEAD = """
Circuit: * sg13g2_dfrbpq_1 CLK-clk/s18.00ps_l5.00fF at tt_1p20V_25C

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
q                                  3.05423e-06

Reference value :  0.00000e+00
No. of Data Rows : 2231

  Measurements for Transient Analysis

"""
START = "e1_q_start          =  3.054230e-06 at=  1.000000e-09\n"
TCQ = "tcq_r               =  1.465043e-10 targ=  2.162004e-09 trig=  2.015500e-09\n"
SLEW = "e1_q_slew           =  4.210000e-11 targ=  2.190111e-09 trig=  2.147911e-09\n"
TAIL = "\nTotal analysis time (seconds) = 0.412\n"


def log(*lines):
    return HEAD + "".join(lines) + TAIL


# measures

def test_values_parsed():
    values = parse_measures(log(START, TCQ, SLEW), EXPECTED, FOLDER)
    assert values == {"e1_q_start": 3.05423e-06, "tcq_r": 1.465043e-10, "e1_q_slew": 4.21e-11}


def test_unexpected_measure_ignored():
    extra = "e2_q_delay          =  1.5e-10 targ=  5.1e-09 trig=  4.95e-09\n"
    assert parse_measures(log(START, TCQ, extra), ("tcq_r",), FOLDER) == {"tcq_r": 1.465043e-10}


def test_missing_measure_names_folder():
    with pytest.raises(SpiceError, match=f"{FOLDER}.*e1_q_slew"):
        parse_measures(log(START, TCQ), EXPECTED, FOLDER)


@pytest.mark.parametrize("line", [
    "tcq_r               =  failed\n",
    "tcq_r = failed\n",
    "measure tcq_r failed!\n",
])
def test_failed_measure_raises(line):
    with pytest.raises(SpiceError, match=FOLDER):
        parse_measures(log(START, line, SLEW), EXPECTED, FOLDER)


def test_error_line_raises():
    error = "Error: measure  tcq_r  (TRIG) : out of interval\n"
    with pytest.raises(SpiceError, match="ngspice error"):
        parse_measures(log(START, error, TCQ, SLEW), EXPECTED, FOLDER)


def test_timestep_too_small_raises():
    error = "doAnalyses: TRAN:  Timestep too small; time = 1.10337e-09, timestep = 1.25e-22: trouble with node \"x1.n5\"\n"
    with pytest.raises(SpiceError, match=FOLDER):
        parse_measures(HEAD + error + TAIL, EXPECTED, FOLDER)


def test_measure_printed_twice_raises():
    with pytest.raises(SpiceError, match="twice"):
        parse_measures(log(START, TCQ, TCQ, SLEW), EXPECTED, FOLDER)


def test_empty_log_raises():
    with pytest.raises(SpiceError, match=FOLDER):
        parse_measures("", EXPECTED, FOLDER)


# deck templates

ARC_VALUES = dict(
    title="sg13g2_dfrbpq_1 CLK-clk/s18.00ps_l5.00fF at tt_1p20V_25C", section="mos_tt", temp=25.0,
    options="method=trap reltol=0.0001 chgtol=1e-17 trtol=1 autostop", vdd=1.2, sources="vclk clk 0 pwl(0 0 1e-09 0 1.03e-09 1.2)",
    nodes="clk d reset_b q vdd vss", cell="sg13g2_dfrbpq_1", loads="cload_q q 0 5.000000e-15",
    step="1p", max_step="20p", stop="4.000000e-09", measures=".meas tran tcq_r find v(q) at=2e-09",
)


def test_arc_deck_renders():
    deck = render("arc.sp", **ARC_VALUES)
    assert deck.startswith("* sg13g2_dfrbpq_1 CLK-clk")
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "$" not in deck


def test_unknown_template_raises():
    with pytest.raises(SpiceError, match="nodeck.sp"):
        render("nodeck.sp", **ARC_VALUES)


def test_missing_value_raises():
    values = {k: v for k, v in ARC_VALUES.items() if k != "loads"}
    with pytest.raises(SpiceError, match="loads"):
        render("arc.sp", **values)


# subcircuits

NETLIST = """* tiny netlist
.SUBCKT sg13g2_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS sg13g2_inv_1

.subckt sg13g2_buf_1 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u
+ l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""
BUF = """.subckt sg13g2_buf_1 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u
+ l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def test_block_returned_unchanged(tmp_path):
    path = tmp_path / "cells.spi"
    path.write_text(NETLIST)
    assert subckt_text(path, "sg13g2_buf_1") == BUF
    assert subckt_text(path, "sg13g2_inv_1").splitlines()[-1] == ".ENDS sg13g2_inv_1"


def test_absent_cell_raises(tmp_path):
    path = tmp_path / "cells.spi"
    path.write_text(NETLIST)
    with pytest.raises(SpiceError, match="no subcircuit sg13g2_buf_2"):
        subckt_text(path, "sg13g2_buf_2")


def test_block_without_ends_raises(tmp_path):
    path = tmp_path / "cells.spi"
    path.write_text(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(SpiceError, match="no .ends"):
        subckt_text(path, "sg13g2_buf_1")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        subckt_text(tmp_path / "absent.spi", "sg13g2_buf_1")


# worker count

def test_jobs_from_environment(monkeypatch):
    monkeypatch.setenv("IPORA_JOBS", "3")
    assert workers() == 3


@pytest.mark.parametrize("value", ["x", "0", "-2", "1.5"])
def test_bad_jobs_raise(monkeypatch, value):
    monkeypatch.setenv("IPORA_JOBS", value)
    with pytest.raises(SpiceError, match="IPORA_JOBS"):
        workers()


# a finished run folder is reused, and nothing else is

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


# a run stopped on a time step too small is made once more at a finer step

STOPS_UNLESS_FINER = """
if grep -q 'finer' deck.sp; then echo 'x_delay = 1.5e-10' > run.log; exit 0; fi
echo 'doAnalyses: TRAN:  Timestep too small; time = 3.8e-08, timestep = 5e-24' > run.log; exit 1
"""


def test_time_step_too_small_runs_the_finer_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STOPS_UNLESS_FINER)
    finer = spice.Job(tmp_path / "run" / "finer_step", "* finer\n.end\n", ("x_delay",))
    job = spice.Job(tmp_path / "run", "* first\n.end\n", ("x_delay",), finer=finer)
    assert spice.run(job, "", tmp_path) == {"x_delay": 1.5e-10}
    without = spice.Job(tmp_path / "alone", "* first\n.end\n", ("x_delay",))
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(without, "", tmp_path)


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt' > run.log; exit 1\n")
    finer = spice.Job(tmp_path / "run" / "finer_step", "* finer\n.end\n", ("x_delay",))
    job = spice.Job(tmp_path / "run", "* first\n.end\n", ("x_delay",), finer=finer)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(job, "", tmp_path)
    assert not finer.folder.exists()
