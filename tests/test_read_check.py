# OpenSTA reads the nets of tests/cases with the committed tt Liberty
import pytest

from conftest import ROOT
from ipora.cells import liberty
from ipora.nets.cases import read_manifest
from ipora.nets.spef import read_spef
from ipora.opensta import read_check

CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
# resistive, 11 sinks, and read in the middle of the list, so later files must not drop it
NET = "branching_tree_01"


def case_files():
    return [CASES / row["file"] for row in read_manifest(CASES / "nets.csv")]


@pytest.fixture(scope="module")
def every_net(tmp_path_factory):
    files = case_files()
    trees = [tree for path in files for tree in read_spef(path)]
    return trees, read_check.run(trees, files, LIBERTY, NET, tmp_path_factory.mktemp("every_net"))


def test_every_case_is_read_cleanly(every_net):
    trees, report = every_net
    assert len(trees) == len(case_files())
    assert report.net == NET


def test_total_is_wire_plus_sink_pins(every_net):
    trees, report = every_net
    tree = next(tree for tree in trees if tree.name == NET)
    library = liberty.read_library(LIBERTY)
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    d_pin_ff = float(library.one("cell", "sg13g2_dfrbpq_1").one("pin", "D").attributes["capacitance"]) * 1e3

    expected = tree.total_cap_ff + len(tree.sinks) * d_pin_ff
    assert len(tree.sinks) > 2 and len(tree.nodes) > len(tree.sinks) + 1
    for total in report.total_ff:
        assert total == pytest.approx(expected, abs=0.1)


def test_garbled_spef_fails(tmp_path):
    source = CASES / f"{NET}.spef"
    lines = source.read_text().splitlines()
    first = lines.index("*RES") + 1
    lines[first] = lines[first].rsplit(" ", 1)[0]
    garbled = tmp_path / "garbled.spef"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(read_check.ReadCheckError, match="garbled.spef"):
        read_check.run(read_spef(source), [garbled], LIBERTY, NET, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    source = CASES / f"{NET}.spef"
    with pytest.raises(read_check.ReadCheckError, match="absent.lib"):
        read_check.run(read_spef(source), [source], tmp_path / "absent.lib", NET, tmp_path / "run")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(read_check.shutil, "which", lambda name: None)
    source = CASES / f"{NET}.spef"
    with pytest.raises(read_check.ReadCheckError, match="not on PATH"):
        read_check.run(read_spef(source), [source], LIBERTY, NET, tmp_path / "run")


def test_report_without_total_fails():
    text = " capacitance 1fF\nNet n1\n Pin capacitance: 1.720430-1.720530\n Wire capacitance: 10.000000\n"
    with pytest.raises(read_check.ReadCheckError, match="no Total capacitance line"):
        read_check.parse_report(text, "n1")
