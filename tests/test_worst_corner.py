# The worst-corner report: slowest and fastest corner, ties, corners left out, bad inputs
import re
import tomllib

import pytest

from conftest import ROOT
from ipora import cli, pending
from ipora.cells import liberty
from ipora.cells.table import Table
from ipora.corners import parse
from ipora.reports import worst_corner

CELL = "sg13g2_dfrbpq_1"
KEY = ("Q", "CLK", "rising_edge", "cell_rise")
SLEWS, LOADS = (0.0186, 0.0966, 0.174), (0.001, 0.0234, 0.039)


def flat(value):
    """A table that gives the value everywhere."""
    return Table(SLEWS, LOADS, [[value] * 3] * 3)


def library_text(corner: str, cells: dict) -> str:
    """A written library at the corner holding the given cells' timing tables."""
    found = parse(corner)
    lines = [f"library (ipora_sg13g2_{corner}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1,pf);",
             f"  nom_temperature : {found.temp:g};", f"  nom_voltage : {found.vdd:g};",
             f"  operating_conditions ({corner}) {{", f"    temperature : {found.temp:g};",
             f"    voltage : {found.vdd:g};", "  }"]
    for cell, tables in cells.items():
        lines += [f"  cell ({cell}) {{"]
        for output in sorted({key[0] for key in tables}):
            lines += [f"    pin ({output}) {{", "      direction : output;"]
            for related, timing_type in sorted({key[1:3] for key in tables if key[0] == output}):
                lines += ["      timing () {", f'        related_pin : "{related}";',
                          f"        timing_type : {timing_type};"]
                for key, table in tables.items():
                    if key[:3] == (output, related, timing_type):
                        lines += liberty._table(key[3], table, "        ")
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    return "\n".join(lines + ["}"]) + "\n"


def write(folder, corner, cells):
    path = folder / corner / f"ipora_sg13g2_{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner, cells))
    return path


def rows_of(folder, values: dict, pending_rows=(), configured=None):
    """The report over the libraries written, whose corners are all configured unless told."""
    for corner, value in values.items():
        write(folder, corner, {CELL: {KEY: flat(value)}})
    found = worst_corner.libraries([str(folder / "*" / "*.lib")])
    return worst_corner.report(found, list(pending_rows), sorted(found) if configured is None else configured)


def sweep_config(folder, corners, name="sweep.toml"):
    path = folder / name
    path.write_text("corners = [" + ", ".join(f'"{corner}"' for corner in corners) + "]\n")
    return path


def row(key, number=1):
    return pending.Row(key, "a reason", number)


@pytest.mark.parametrize("order", [("ss_1p08V_125C", "tt_1p20V_25C", "ff_1p32V_m40C"),
                                   ("ff_1p32V_m40C", "tt_1p20V_25C", "ss_1p08V_125C")])
def test_slowest_and_fastest_in_both_orders(tmp_path, order):
    values = {"ss_1p08V_125C": 412.0, "tt_1p20V_25C": 300.0, "ff_1p32V_m40C": 215.0}
    assert worst_corner.extremes({corner: values[corner] for corner in order}) == (
        ["ss_1p08V_125C"], 412.0, ["ff_1p32V_m40C"], 215.0)
    del values["tt_1p20V_25C"]
    found = rows_of(tmp_path, {corner: values[corner] / 1e3 for corner in order if corner in values})
    assert len(found) == 1
    assert (found[0]["slowest"], found[0]["slowest_ps"]) == ("ss_1p08V_125C", 412.0)
    assert (found[0]["fastest"], found[0]["fastest_ps"]) == ("ff_1p32V_m40C", 215.0)
    assert found[0]["included"] == 2 and found[0]["not_included"] == []


@pytest.mark.parametrize("order", [(0.300001, 0.299999), (0.299999, 0.300001)])
def test_a_tie_names_every_corner(tmp_path, order):
    # both print 300.00 ps
    found = rows_of(tmp_path, {"tt_1p20V_25C": order[0], "tt_1p08V_25C": order[1], "ff_1p32V_m40C": 0.2})
    assert found[0]["slowest"] == "tt_1p08V_25C = tt_1p20V_25C" and found[0]["slowest_ps"] == 300.0
    assert found[0]["fastest"] == "ff_1p32V_m40C"


def test_a_pending_corner_is_named_and_never_dropped(tmp_path):
    # the slowest library is still pending, and another pending corner has no library yet
    found = rows_of(tmp_path, {"ss_1p08V_125C": 0.5, "tt_1p20V_25C": 0.3, "ff_1p32V_m40C": 0.2},
                    [row("plan:corner:ss_1p08V_125C"), row("plan:corner:ss_0p90V_m40C", 2)])
    assert found[0]["slowest"] == "tt_1p20V_25C" and found[0]["included"] == 2
    assert [(item.corner, item.reason) for item in found[0]["not_included"]] == [
        ("ss_0p90V_m40C", "pending plan:corner:ss_0p90V_m40C"), ("ss_1p08V_125C", "pending plan:corner:ss_1p08V_125C")]
    report = worst_corner.text(found, "a named run")
    assert "not included: ss_0p90V_m40C (pending plan:corner:ss_0p90V_m40C); ss_1p08V_125C" in report
    assert "ss_0p90V_m40C (pending plan:corner:ss_0p90V_m40C)" in worst_corner.csv_text(found, "a named run")


def test_a_cell_left_out_of_a_corner_is_named(tmp_path):
    write(tmp_path, "ss_1p08V_125C", {"sg13g2_dlhq_1": {KEY: flat(0.5)}})
    found = rows_of(tmp_path, {"tt_1p20V_25C": 0.3, "ff_1p32V_m40C": 0.2},
                    [row("ipora-sweep:liberty:sg13g2_dfrbpq_1/tt_1p20V_25C/present")])
    ours = [entry for entry in found if entry["cell"] == CELL][0]
    assert ours["slowest"] == ours["fastest"] == "ff_1p32V_m40C"
    assert [(item.corner, item.reason.split(" ")[0]) for item in ours["not_included"]] == [
        ("ss_1p08V_125C", "not"), ("tt_1p20V_25C", "pending")]


def test_every_corner_left_out_fails(tmp_path):
    with pytest.raises(worst_corner.WorstCornerError, match="no corner is included"):
        rows_of(tmp_path, {"tt_1p20V_25C": 0.3}, [row("plan:corner:tt_*")])


def test_the_delay_at_the_reference_point_is_a_bilinear_lookup(tmp_path):
    # 96.6 ps and 23.4 fF lie off this grid in both axes, in its last interval
    slews, loads = (0.02, 0.05, 0.12), (0.001, 0.01, 0.03)
    values = [[0.10, 0.12, 0.15], [0.13, 0.16, 0.21], [0.17, 0.23, 0.33]]
    write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: Table(slews, loads, values)}})
    found = worst_corner.report(worst_corner.libraries([str(tmp_path / "*" / "*.lib")]), [], ["tt_1p20V_25C"])
    u, v = (0.0966 - 0.05) / (0.12 - 0.05), (0.0234 - 0.01) / (0.03 - 0.01)
    hand = 0.16 * (1 - u) * (1 - v) + 0.23 * u * (1 - v) + 0.21 * (1 - u) * v + 0.33 * u * v
    assert found[0]["slowest_ps"] == round(hand * 1e3, 2) == 262.4


def test_both_files_say_how_they_were_made(tmp_path):
    found = rows_of(tmp_path, {"tt_1p20V_25C": 0.3})
    for content in (worst_corner.text(found, "make run of the working tree"),
                    worst_corner.csv_text(found, "make run of the working tree")):
        assert content.startswith("# Generated by ipora report worst-corner; do not edit. "
                                  "Run: make run of the working tree.")
    with pytest.raises(worst_corner.WorstCornerError, match="name the run"):
        worst_corner.text(found, " ")


@pytest.mark.parametrize("garble, says", [(lambda text: text.replace('"0.3, 0.3, 0.3"', '"0.3, 0.3 0.3"', 1),
                                           r"\.lib:16: cell_rise holds a value that is not a number"),
                                          (lambda text: text[: len(text) // 2], "file ends inside a statement")])
def test_a_garbled_library_fails(tmp_path, garble, says):
    path = write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: flat(0.3)}})
    path.write_text(garble(path.read_text()))
    with pytest.raises(liberty.LibertyError, match=says):
        worst_corner.report(worst_corner.libraries([str(tmp_path / "*" / "*.lib")]), [], ["tt_1p20V_25C"])


def test_a_pattern_that_matches_nothing_fails(tmp_path):
    with pytest.raises(worst_corner.WorstCornerError, match="matches no written library"):
        worst_corner.libraries([str(tmp_path / "*.lib")])


def test_a_garbled_pending_file_fails(tmp_path, capsys):
    write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: flat(0.3)}})
    listed = tmp_path / "pending"
    listed.write_text("plan:corner:ss_0p90V_m40C\n")
    status = cli.main(["report", "worst-corner", "--libs", str(tmp_path / "*" / "*.lib"), "--pending", str(listed),
                       "--configs", str(sweep_config(tmp_path, ["tt_1p20V_25C", "ss_0p90V_m40C"])),
                       "--out", str(tmp_path / "out"), "--run", "a run"])
    assert status == 1 and "has no reason" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_the_command_writes_both_files(tmp_path):
    write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: flat(0.3)}})
    listed = tmp_path / "pending"
    listed.write_text("plan:corner:ss_0p90V_m40C  not characterised yet\n")
    status = cli.main(["report", "worst-corner", "--libs", str(tmp_path / "*" / "*.lib"), "--pending", str(listed),
                       "--configs", str(sweep_config(tmp_path, ["tt_1p20V_25C", "ss_0p90V_m40C"])),
                       "--out", str(tmp_path / "out"), "--run", "a run"])
    assert status == 0
    lines = (tmp_path / "out" / "worst_corner.csv").read_text().splitlines()
    assert lines[1].startswith("cell,output,related_pin") and len(lines) == 3
    assert "ss_0p90V_m40C (pending plan:corner:ss_0p90V_m40C)" in lines[2]


# configured corners

def test_a_configured_corner_without_a_library_is_named(tmp_path):
    # the slowest configured corner has no library, so the pick among the rest must say so
    configured = ["ss_1p08V_125C", "tt_1p20V_25C", "ff_1p32V_m40C"]
    found = rows_of(tmp_path, {"tt_1p20V_25C": 0.3, "ff_1p32V_m40C": 0.2}, configured=configured)
    assert found[0]["slowest"] == "tt_1p20V_25C" and found[0]["included"] == 2
    assert [(item.corner, item.reason) for item in found[0]["not_included"]] == [("ss_1p08V_125C", "no library given")]
    report = worst_corner.text(found, "a named run")
    header = report.splitlines()[0]
    assert header.endswith("No library was given for the configured corner ss_1p08V_125C, so the slowest and "
                           "fastest are picked among the rest.")
    assert f"{CELL}: 2 of 3 corners included; not included: ss_1p08V_125C (no library given)" in report
    table = worst_corner.csv_text(found, "a named run").splitlines()
    assert table[0].endswith("corner ss_1p08V_125C, so the slowest and fastest are picked among the rest.")
    assert table[2].endswith(",ss_1p08V_125C (no library given)")


def test_every_configured_corner_given_says_none(tmp_path):
    configured = ["ss_1p08V_125C", "tt_1p20V_25C", "ff_1p32V_m40C"]
    found = rows_of(tmp_path, {"ss_1p08V_125C": 0.4, "tt_1p20V_25C": 0.3, "ff_1p32V_m40C": 0.2},
                    configured=configured)
    assert found[0]["not_included"] == [] and found[0]["included"] == 3
    report = worst_corner.text(found, "a named run")
    assert report.splitlines()[0].endswith("A library was given for every configured corner.")
    assert f"{CELL}: 3 of 3 corners included; not included: none" in report
    assert worst_corner.csv_text(found, "a named run").splitlines()[2].endswith(",3,none")


def test_the_sweep_configurations_name_the_typical_section_left_out(tmp_path, monkeypatch, capsys):
    # the run of the review: the six kit corners and the slow and fast sections, no typical section
    def corners(name):
        return tomllib.loads((ROOT / "config" / name).read_text())["corners"]

    given = corners("sweep.toml") + corners("sweep_ss.toml") + corners("sweep_ff.toml")
    for corner in given:
        write(tmp_path, corner, {CELL: {KEY: flat(0.3)}})
    listed = tmp_path / "pending"
    listed.write_text("")
    monkeypatch.chdir(ROOT)
    status = cli.main(["report", "worst-corner", "--libs", str(tmp_path / "*" / "*.lib"), "--pending", str(listed),
                       "--out", str(tmp_path / "out"), "--run", "a run"])
    assert status == 0 and f"{len(given)} libraries of {len(given) + 8} configured corners" in capsys.readouterr().out
    report = (tmp_path / "out" / "worst_corner.txt").read_text()
    typical = sorted(corners("sweep_tt.toml"))
    assert len(typical) == 8
    assert report.splitlines()[0].endswith(f"No library was given for the 8 configured corners {', '.join(typical)}, "
                                           f"so the slowest and fastest are picked among the rest.")
    assert "not included: " + "; ".join(f"{corner} (no library given)" for corner in typical) in report


def test_a_library_of_a_corner_no_configuration_lists_fails(tmp_path):
    path = write(tmp_path, "ff_1p32V_m40C", {CELL: {KEY: flat(0.2)}})
    write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: flat(0.3)}})
    found = worst_corner.libraries([str(tmp_path / "*" / "*.lib")])
    with pytest.raises(worst_corner.WorstCornerError, match=re.escape(f"{path}: ff_1p32V_m40C is a corner of no")):
        worst_corner.report(found, [], worst_corner.configured_corners([sweep_config(tmp_path, ["tt_1p20V_25C"])]))


def test_a_library_that_is_not_ours_fails_with_its_path(tmp_path, capsys):
    path = write(tmp_path, "tt_1p20V_25C", {CELL: {KEY: flat(0.3)}})
    path.write_text(path.read_text().replace("library (ipora_sg13g2_tt_1p20V_25C)",
                                             "library (sg13g2_stdcell_typ_1p20V_25C)", 1))
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: library 'sg13g2_stdcell_typ_1p20V_25C' is not")):
        worst_corner.libraries([str(path)])
    status = cli.main(["report", "worst-corner", "--libs", str(path), "--pending", str(ROOT / "signoff" / "pending"),
                       "--configs", str(sweep_config(tmp_path, ["tt_1p20V_25C"])),
                       "--out", str(tmp_path / "out"), "--run", "a run"])
    assert status == 1 and f"ipora: {path}: library" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, says", [("", "has no list of corners"), ("corners = []\n", "has no list of corners"),
                                        ('corners = ["tt_1p20V"]\n', "tt_1p20V"),
                                        ("corners = [\n", "sweep.toml: ")])
def test_a_configuration_without_good_corners_fails(tmp_path, text, says):
    path = tmp_path / "sweep.toml"
    path.write_text(text)
    with pytest.raises(worst_corner.WorstCornerError, match=re.escape(says)):
        worst_corner.configured_corners([path])


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(worst_corner.WorstCornerError, match="sweep_tt.toml: No such file"):
        worst_corner.configured_corners([sweep_config(tmp_path, ["tt_1p20V_25C"]), tmp_path / "sweep_tt.toml"])


def test_the_four_sweep_configurations_are_the_default():
    assert worst_corner.CONFIGS == ("config/sweep.toml", "config/sweep_tt.toml", "config/sweep_ss.toml",
                                    "config/sweep_ff.toml")
    assert len(worst_corner.configured_corners([ROOT / path for path in worst_corner.CONFIGS])) == 31


# pending keys of two parts

def test_a_pending_key_of_two_parts_has_no_item():
    assert worst_corner._parts(row("ipora:liberty")) == ("ipora", "liberty", "")
    assert worst_corner.pending_row([row("ipora:liberty")], CELL, "tt_1p20V_25C") is None
    assert worst_corner.pending_corners([row("ipora:liberty"), row("plan:corner", 2)]) == []
