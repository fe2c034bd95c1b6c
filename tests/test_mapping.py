# The Yosys mapping check on a hand-written library of the five cells
import shutil
import subprocess
from pathlib import Path

import pytest

from ipora import cli
from ipora.cells import mapping

FIXTURE = Path(__file__).parent / "fixtures" / "mapping_five_cells.lib"


@pytest.fixture
def yosys():
    # a missing yosys fails these tests rather than skipping them
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")


def without_cell(tmp_path, cell):
    text = FIXTURE.read_text()
    start = text.index(f"  cell ({cell})")
    end = text.find("  cell (", start + 1)
    if end < 0:
        end = text.rindex("}")
    path = tmp_path / f"without_{cell}.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_bank_maps_onto_the_five_cells(yosys, tmp_path):
    counts = mapping.map_library(FIXTURE, tmp_path / "yosys")
    assert counts == {"sg13g2_dfrbpq_1": 6, "sg13g2_dlhq_1": 1, "sg13g2_slgcp_1": 1}
    assert (tmp_path / "yosys" / FIXTURE.stem / "mapped.v").exists()


def test_library_without_the_latch_names_the_register(yosys, tmp_path):
    library = without_cell(tmp_path, "sg13g2_dlhq_1")
    with pytest.raises(mapping.MappingError, match=r"register hold_q \(\$_DLATCH_P_\) is left unmapped") as error:
        mapping.map_library(library, tmp_path / "yosys")
    assert str(library) in str(error.value)


def test_library_without_the_clock_gate_fails(yosys, tmp_path):
    library = without_cell(tmp_path, "sg13g2_slgcp_1")
    with pytest.raises(mapping.MappingError, match="no cell sg13g2_slgcp_1"):
        mapping.map_library(library, tmp_path / "yosys")


def test_missing_library_fails(yosys, tmp_path):
    with pytest.raises(mapping.MappingError, match="library file is missing"):
        mapping.map_library(tmp_path / "nokit.lib", tmp_path / "yosys")


def test_garbled_library_fails(yosys, tmp_path):
    library = tmp_path / "garbled.lib"
    text = FIXTURE.read_text()
    library.write_text(text[: len(text) // 2])
    with pytest.raises(mapping.MappingError, match="yosys exited with 1 .*[Ss]yntax error"):
        mapping.map_library(library, tmp_path / "yosys")


def test_negative_edge_flop_fails(yosys, tmp_path):
    design = tmp_path / "falling.v"
    design.write_text("module falling (input wire clk, input wire d, output reg q);\n"
                      "    always @(negedge clk) q <= d;\nendmodule\n")
    with pytest.raises(mapping.MappingError, match=r"\$_NOT_ .*CLK of sg13g2_dfrbpq_1 q"):
        mapping.map_library(FIXTURE, tmp_path / "yosys", design, "falling")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None)
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_library(FIXTURE, tmp_path / "yosys")


def test_hung_yosys_fails(yosys, tmp_path, monkeypatch):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(mapping.subprocess, "run", hang)
    with pytest.raises(mapping.MappingError, match="hung past 300 s"):
        mapping.map_library(FIXTURE, tmp_path / "yosys")


def test_map_command_prints_counts_and_fails_on_a_bad_library(yosys, tmp_path, capsys):
    code = cli.main(["map", "--build", str(tmp_path), str(FIXTURE), str(tmp_path / "nokit.lib")])
    out, err = capsys.readouterr()
    assert code == 1
    assert "6 sg13g2_dfrbpq_1, 1 sg13g2_dlhq_1, 1 sg13g2_slgcp_1" in out
    assert err.startswith("ipora: ") and "library file is missing" in err
