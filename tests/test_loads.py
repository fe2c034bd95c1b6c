# The load rule of the net commands: sources, the kept capacitances, our Liberty and the printed table
import json
import math
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from ipora.benches import bench_points
from ipora.cells import characterize
from ipora.corners import parse
from ipora.nets import loads, spef
from ipora.run import spice

GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
SLOW = ROOT / "liberty" / "ipora_sg13g2_ss_1p08V_125C.lib"
TT = parse("tt_1p20V_25C")
# _029_ of the gcd fixture: four logic-input sinks, three cells, four cell pins
NET = "_029_"
PAIRS = [("sg13g2_mux2_1", "A0"), ("sg13g2_mux2_1", "A1"), ("sg13g2_nor4_1", "A"), ("sg13g2_xor2_1", "B")]


def settings():
    return characterize.load_settings(ROOT / "config" / "ci.toml")


def gcd_net():
    return spef.pick_net(GCD, NET)


def generated_net():
    return spef.pick_net(ROOT / "tests" / "cases" / "branching_tree_00.spef")


def no_library():
    raise AssertionError("the rule asked for our Liberty on a net whose every sink has a *D entry")


def with_cell(tmp_path, name: str):
    """A copy of the gcd fixture in which _176_:A of _029_ sits on another cell."""
    text = GCD.read_text()
    entry = "*I *556:A I *D sg13g2_nor4_1"
    assert text.count(entry) == 1
    copy = tmp_path / "gcd_other_cell.spef"
    copy.write_text(text.replace(entry, f"*I *556:A I *D {name}"))
    return spef.pick_net(copy, NET)


def record(**changes):
    found = {"cell": "sg13g2_nor4_1", "pin": "A", "corner": TT.name, "slew_ns": 0.0966, "method": loads.METHOD,
             "capacitance_ff": 2.5, "rise_capacitance_1_ff": 2.4, "fall_capacitance_1_ff": 2.6,
             "rise_capacitance_ff": 3.1, "fall_capacitance_ff": 3.2, "output": "Y", "levels": {"B": 0},
             "deck_hash": "0" * 64, "run_folder": "runs/x"}
    return found | changes


# --sink-cap-ff

def test_the_override_loads_every_sink_and_says_so():
    found = loads.override(gcd_net(), 3.0)
    assert {load.source for load in found.sinks.values()} == {"--sink-cap-ff"}
    assert found.extra == {sink: 3.0 for sink in gcd_net().sinks}
    assert found.notes == ["--sink-cap-ff 3 fF replaces the load rule at every sink"]
    assert found.total_ff == pytest.approx(gcd_net().total_cap_ff + 12.0, abs=1e-12)


@pytest.mark.parametrize("value, says", [(-0.5, "must not be negative"), (math.nan, "not a finite"),
                                         (math.inf, "not a finite"), (-math.inf, "not a finite")])
def test_a_negative_or_non_finite_override_fails(value, says):
    with pytest.raises(loads.LoadError, match=says):
        loads.override(gcd_net(), value)


def test_a_zero_override_is_taken():
    assert loads.override(gcd_net(), 0.0).pins_ff == 0.0


# the printed table

def test_one_row_per_sink_with_its_source_and_four_decimals():
    tree = gcd_net()
    values = dict(zip(tree.sinks, (2.44800565, 2.67449, 4.60754, 2.44795648)))
    sources = dict(zip(tree.sinks, ("sg13g2_mux2_1/A0", "sg13g2_nor4_1/A", "sg13g2_xor2_1/B", "sg13g2_mux2_1/A1")))
    found = loads.NetLoads(NET, tree.total_cap_ff,
                           {sink: loads.SinkLoad(sink, sources[sink], values[sink]) for sink in tree.sinks},
                           ["a note"])
    lines = loads.lines(found)
    rows = [line.split() for line in lines if line.startswith("  sink ")]
    assert rows == [["sink", "_237_:A0", "sg13g2_mux2_1/A0", "2.4480"], ["sink", "_176_:A", "sg13g2_nor4_1/A", "2.6745"],
                    ["sink", "_165_/_160_:B", "sg13g2_xor2_1/B", "4.6075"],
                    ["sink", "_193_:A1", "sg13g2_mux2_1/A1", "2.4480"]]
    # 9.5829456 + 2.44800565 + 2.67449 + 4.60754 + 2.44795648
    assert "  wire 9.5829 fF + pins 12.1780 fF = total 21.7609 fF" in lines
    assert lines[-1] == "  a note"


def test_beside_opensta_the_difference_is_theirs_minus_ours():
    tree = generated_net()
    found = loads.override(tree, 2.0)
    theirs = {sink: (2.5 if n else 1.5, "lib_a") for n, sink in enumerate(tree.sinks)}
    rows = [line.split() for line in loads.beside_lines(found, theirs) if line.startswith("  sink ")]
    assert [row[-1] for row in rows] == ["-0.5000", "+0.5000", "+0.5000"]
    assert all(row[3] == "lib_a" and row[4] == "2.0000" for row in rows)


def test_beside_opensta_a_sink_without_its_value_fails():
    tree = generated_net()
    theirs = {sink: (1.7, "lib_a") for sink in list(tree.sinks)[1:]}
    with pytest.raises(loads.LoadError, match=list(tree.sinks)[0]):
        loads.beside_lines(loads.override(tree, 1.0), theirs)


# sinks without *D: the D pin from our Liberty, as the bench loads the generated nets

def test_a_generated_net_takes_the_benchs_d_pin_from_our_liberty(tmp_path):
    found = loads.rule(generated_net(), TT, settings(), tmp_path, lambda: OURS)
    bench_value = bench_points.sink_capacitance_ff(OURS)
    assert bench_value == pytest.approx(1.72043, rel=1e-6)
    assert {(load.source, load.capacitance_ff) for load in found.sinks.values()} == {
        ("D pin of sg13g2_dfrbpq_1", bench_value)}
    assert found.notes == [f"D pin of sg13g2_dfrbpq_1: its capacitance in our Liberty {OURS}, as the driver bench "
                           f"loads the generated nets"]
    assert not (tmp_path / "pin_caps").exists()


def test_a_d_pin_without_our_liberty_fails(tmp_path):
    def missing():
        raise loads.LoadError("no library of ours")

    with pytest.raises(loads.LoadError, match="no library of ours"):
        loads.rule(generated_net(), TT, settings(), tmp_path, missing)


def test_a_liberty_pin_without_capacitance_fails(tmp_path):
    text = OURS.read_text()
    cut = tmp_path / "cut.lib"
    start = text.index("pin (D)")
    body = text[start:text.index("}", start)]
    cut.write_text(text.replace(body, "\n".join(line for line in body.splitlines()
                                                if not line.strip().startswith("capacitance :"))))
    with pytest.raises(loads.LoadError, match="pin D of sg13g2_dfrbpq_1 has no capacitance"):
        loads.liberty_pin_ff(cut, "sg13g2_dfrbpq_1", "D")


# our written Liberty

def test_no_written_library_names_make_run_and_the_lib_option(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(loads.LoadError) as failed:
        loads.our_library(None, TT)
    message = str(failed.value)
    assert "build/lib/tt_1p20V_25C/*.lib matches no file" in message
    assert "make run" in message and "--lib FILE" in message and "build/sweep/lib" in message


def test_the_one_written_library_is_taken(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lib" / TT.name).mkdir(parents=True)
    shutil.copy(OURS, tmp_path / "build" / "lib" / TT.name / OURS.name)
    assert loads.our_library(None, TT).resolve() == (tmp_path / "build" / "lib" / TT.name / OURS.name).resolve()
    shutil.copy(OURS, tmp_path / "build" / "lib" / TT.name / "second.lib")
    with pytest.raises(loads.LoadError, match="matches 2 files"):
        loads.our_library(None, TT)


def test_a_missing_lib_file_fails_with_its_path(tmp_path):
    with pytest.raises(loads.LoadError, match=f"Liberty {tmp_path / 'none.lib'} is missing"):
        loads.our_library(tmp_path / "none.lib", TT)


def test_a_library_of_another_corner_fails():
    with pytest.raises(loads.LoadError, match="our library of ss_1p08V_125C, not of tt_1p20V_25C"):
        loads.our_library(SLOW, TT)


def test_the_kits_library_is_not_ours():
    from ipora import kit
    with pytest.raises(loads.LoadError, match="not a library that we wrote"):
        loads.our_library(kit.kit_paths().typical_lib, TT)


# sinks with *D: the kit's cells

def test_a_cell_outside_the_kit_fails_with_its_name(tmp_path):
    with pytest.raises(loads.LoadError, match="sink _176_:A is on cell sg13g2_madeup_7, which is not in the kit's "
                                              "standard-cell netlist"):
        loads.rule(with_cell(tmp_path, "sg13g2_madeup_7"), TT, settings(), tmp_path, no_library)


def test_a_pin_that_is_not_an_input_of_its_cell_fails(tmp_path):
    with pytest.raises(loads.LoadError, match="A is not an input of sg13g2_mux2_1"):
        loads.rule(with_cell(tmp_path, "sg13g2_mux2_1"), TT, settings(), tmp_path, no_library)


# kept capacitances

def test_a_kept_record_is_read_back(tmp_path):
    path = tmp_path / "sg13g2_nor4_1_A.json"
    path.write_text(json.dumps(record()))
    assert loads.read_record(path, "sg13g2_nor4_1", "A", TT)["capacitance_ff"] == 2.5


def test_a_missing_kept_record_fails(tmp_path):
    with pytest.raises(loads.LoadError, match="sg13g2_nor4_1_A.json is missing"):
        loads.read_record(tmp_path / "sg13g2_nor4_1_A.json", "sg13g2_nor4_1", "A", TT)


@pytest.mark.parametrize("text, says", [
    ('{"cell": "sg13g2_nor4_1", "pin": ', "cannot be read"),
    ("[2.5]", "holds list"),
    (json.dumps({key: value for key, value in record().items() if key != "slew_ns"}), "not the fields"),
    (json.dumps(record(capacitance_ff="2.5")), "capacitance_ff is '2.5'"),
    (json.dumps(record(capacitance_ff=-2.5)), "capacitance_ff is -2.5"),
    (json.dumps(record(capacitance_ff=0.0)), "capacitance_ff is 0.0"),
    (json.dumps(record(capacitance_ff=2.6)), "not the mean 2.5"),
    (json.dumps(record(rise_capacitance_1_ff=True)), "rise_capacitance_1_ff is True"),
    (json.dumps(record(pin="B")), "pin is 'B', not 'A'"),
    (json.dumps(record(corner="ss_1p08V_125C")), "corner is 'ss_1p08V_125C'"),
    (json.dumps(record(method="the Liberty's value")), "method is"),
    (json.dumps(record(deck_hash="abc")), "is not a deck's hash"),
])
def test_a_garbled_kept_record_fails(tmp_path, text, says):
    path = tmp_path / "sg13g2_nor4_1_A.json"
    path.write_text(text)
    with pytest.raises(loads.LoadError, match=says):
        loads.read_record(path, "sg13g2_nor4_1", "A", TT)


def test_a_garbled_kept_capacitance_fails_the_rule_and_is_not_measured_over(tmp_path):
    path = loads.record_path(tmp_path, TT, "sg13g2_nor4_1", "A")
    path.parent.mkdir(parents=True)
    path.write_text('{"capacitance_ff": 2.67')
    with pytest.raises(loads.LoadError, match="sg13g2_nor4_1_A.json cannot be read"):
        loads.rule(gcd_net(), TT, settings(), tmp_path, no_library)
    assert path.read_text() == '{"capacitance_ff": 2.67'


def test_a_missing_kept_capacitance_without_ngspice_fails_and_keeps_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        loads.rule(gcd_net(), TT, settings(), tmp_path, no_library)
    assert not list((tmp_path / "pin_caps").glob(f"{TT.name}/*.json"))


# the charge deck

@pytest.mark.ngspice
def test_each_cell_pin_is_measured_once_kept_and_reused(tmp_path, capsys):
    tree = gcd_net()
    first = loads.rule(tree, TT, settings(), tmp_path, no_library)
    assert "measuring 4 pin capacitances at tt_1p20V_25C" in capsys.readouterr().err
    paths = {pair: loads.record_path(tmp_path, TT, *pair) for pair in PAIRS}
    assert sorted(path.name for path in (tmp_path / "pin_caps" / TT.name).iterdir()) == sorted(
        path.name for path in paths.values())
    for (cell, pin), path in paths.items():
        kept = json.loads(path.read_text())
        assert kept["slew_ns"] == settings().capacitance_slew_ns and kept["method"] == loads.METHOD
        assert (kept["cell"], kept["pin"]) == (cell, pin)
        assert Path(kept["run_folder"]).is_relative_to(tmp_path / "pin_caps" / "runs")
    sources = {sink: load.source for sink, load in first.sinks.items()}
    assert sources == {"_237_:A0": "sg13g2_mux2_1/A0", "_176_:A": "sg13g2_nor4_1/A",
                       "_165_/_160_:B": "sg13g2_xor2_1/B", "_193_:A1": "sg13g2_mux2_1/A1"}
    # logic inputs of 2 to 6 fF, not 1.7 fF D pins
    assert all(2.0 < load.capacitance_ff < 6.0 for load in first.sinks.values())
    assert first.notes[0].startswith(f"cell pins from our charge deck at tt_1p20V_25C with a 96.6 ps input slew, "
                                     f"kept in {tmp_path / 'pin_caps' / TT.name}")

    # a second command reads the kept values and runs nothing
    stamps = {path: path.stat().st_mtime_ns for path in paths.values()}
    before = dict(spice.PROGRESS)
    again = loads.rule(tree, TT, settings(), tmp_path, no_library)
    assert again.sinks == first.sinks
    assert spice.PROGRESS == before and capsys.readouterr().err == ""
    assert {path: path.stat().st_mtime_ns for path in paths.values()} == stamps

    # a record of another deck is measured again, from the run folder that the current deck finished
    stale = paths[("sg13g2_nor4_1", "A")]
    stale.write_text(json.dumps(json.loads(stale.read_text()) | {"deck_hash": "f" * 64}))
    third = loads.rule(tree, TT, settings(), tmp_path, no_library)
    err = capsys.readouterr().err
    assert "was measured with another deck" in err and "measuring 1 pin capacitances" in err
    assert third.sinks == first.sinks
    assert json.loads(stale.read_text())["deck_hash"] != "f" * 64
