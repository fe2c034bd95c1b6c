# OpenSTA reading the kit's whole Liberty and then ours, and the routed gcd timed with both
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from ipora import kit
from ipora.nets.receivers import library_subset
from ipora.opensta import whole_kit

FIXTURES = ROOT / "tests" / "fixtures" / "whole_kit"
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
SWEEP_LIBS = ROOT / "build" / "sweep" / "lib" / "{corner}" / "*.lib"
CELL = "sg13g2_dfrbpq_1"
COPY = "kit_copy"
# what OpenSTA 3.1.0 reports on the committed tt library, where sg13g2_dfrbpq_1 alone carries setup and hold
TODAY_GROUPS = {
    "sg13g2_dfrbp_2": {("CLK", "CLK", "width"), ("CLK", "D", "hold"), ("CLK", "D", "setup"),
                       ("CLK", "RESET_B", "recovery"), ("CLK", "RESET_B", "removal"),
                       ("RESET_B", "RESET_B", "width")},
    "sg13g2_dfrbpq_1": {("CLK", "CLK", "width"), ("CLK", "RESET_B", "recovery"), ("CLK", "RESET_B", "removal"),
                        ("RESET_B", "RESET_B", "width")},
    "sg13g2_dlhq_1": {("GATE", "D", "hold"), ("GATE", "D", "setup"), ("GATE", "GATE", "width")},
    "sg13g2_slgcp_1": {("CLK", "CLK", "width"), ("CLK", "GATE", "hold"), ("CLK", "GATE", "setup"),
                       ("CLK", "SCE", "hold"), ("CLK", "SCE", "setup")},
}


def kit_typical() -> Path:
    return kit.kit_paths().liberty("tt_1p20V_25C")


def _group_span(text: str, anchor: str) -> tuple[int, int]:
    """The start and end of the timing group holding anchor."""
    start = text.rindex("timing () {", 0, text.index(anchor))
    depth = 0
    for k in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if text[k] == "}" and depth == 0:
            return start, k + 1
    raise AssertionError(f"the timing group of {anchor} does not close")


def kit_copy(folder: Path, setup: str = "keep") -> Path:
    """The kit's typical sg13g2_dfrbpq_1 alone in a library named kit_copy, its D setup group kept,
    dropped, or with every value 0.5 ns larger (setup="keep", "drop" or "shift")."""
    subset = library_subset(kit_typical(), [CELL], folder / "subset.lib")
    text = subset.read_text()
    named = re.sub(r"library \(\s*\"?sg13g2_stdcell_typ_1p20V_25C\"?\s*\)", f"library ({COPY})", text, count=1)
    assert named != text
    start, end = _group_span(named, "timing_type : setup_rising;")
    group = named[start:end]
    if setup == "drop":
        group = ""
    elif setup == "shift":
        def shifted(block):
            return "values (" + re.sub(r"-?\d+(?:\.\d*)?(?:e-?\d+)?", lambda m: f"{float(m[0]) + 0.5:.6g}",
                                       block[1]) + ");"
        group, count = re.subn(r"values \((.*?)\);", shifted, group, flags=re.DOTALL)
        assert count == 2
    path = folder / f"{COPY}_{setup}.lib"
    path.write_text(named[:start] + group + named[end:])
    return path


# the parser on recorded output

def test_clean_log_parses_with_no_warning():
    result = whole_kit.parse_whole_kit((FIXTURES / "clean.log").read_text())
    assert result.clean
    assert (result.kit_library, result.library) == ("sg13g2_stdcell_typ_1p20V_25C", COPY)
    assert result.shared_cells == [CELL]


def test_log_with_one_warning_names_it():
    result = whole_kit.parse_whole_kit((FIXTURES / "one_warning.log").read_text(),
                                       expected=["sg13g2_stdcell_typ_1p20V_25C", COPY])
    assert not result.clean
    assert len(result.flags) == 2
    [flag] = result.distinct()
    assert (flag.code, flag.cell, flag.from_pin, flag.to_pin, flag.role) == (1111, CELL, "CLK", "D", "setup")
    assert (flag.holder, flag.lacking) == ("sg13g2_stdcell_typ_1p20V_25C", COPY)
    assert result.kinds() == {"setup": 1}


@pytest.mark.parametrize("line, garbled", [("timing group setup not found", "timing group setup not foudn"),
                                           ("whole_kit library 2", "whole_kit libary 2")])
def test_garbled_line_fails(line, garbled):
    text = (FIXTURES / "one_warning.log").read_text().replace(line, garbled, 1)
    with pytest.raises(whole_kit.WholeKitError, match=garbled):
        whole_kit.parse_whole_kit(text)


def test_output_without_the_end_line_fails():
    text = (FIXTURES / "clean.log").read_text().replace("whole_kit end\n", "")
    with pytest.raises(whole_kit.WholeKitError, match="end line"):
        whole_kit.parse_whole_kit(text)


def test_libraries_read_in_another_order_fail():
    with pytest.raises(whole_kit.WholeKitError, match="not kit_copy, sg13g2_stdcell_typ_1p20V_25C"):
        whole_kit.parse_whole_kit((FIXTURES / "clean.log").read_text(),
                                  expected=[COPY, "sg13g2_stdcell_typ_1p20V_25C"])


def test_other_warning_and_error_lines_are_returned():
    lines = (FIXTURES / "clean.log").read_text().splitlines()
    lines[1:1] = ["Warning 1212: x.lib line 7, unknown attribute.", "Error: something went wrong."]
    result = whole_kit.parse_whole_kit("\n".join(lines))
    assert [(flag.level, flag.code, flag.kind) for flag in result.flags] == [
        ("Warning", 1212, "other warning"), ("Error", None, "error")]


@pytest.mark.parametrize("returncode, says", [(-11, "signal 11"), (1, "exited with 1")])
def test_crash_or_bad_exit_fails(returncode, says):
    with pytest.raises(whole_kit.WholeKitError, match=says):
        whole_kit.parse_whole_kit((FIXTURES / "clean.log").read_text(), returncode)


# OpenSTA runs

def test_missing_library_fails(tmp_path):
    with pytest.raises(whole_kit.WholeKitError, match="absent.lib is missing"):
        whole_kit.run(kit_typical(), tmp_path / "absent.lib", tmp_path / "run")


def test_script_reports_a_missing_library(tmp_path):
    env = {"IPORA_KIT_LIBERTY": str(kit_typical()), "IPORA_LIBERTY": str(tmp_path / "absent.lib")}
    output, returncode = whole_kit._run(whole_kit.SCRIPT, env, tmp_path, "whole_kit.log", whole_kit.HANG_GUARD_S)
    with pytest.raises(whole_kit.WholeKitError, match="absent.lib is missing"):
        whole_kit.parse_whole_kit(output, returncode)


def test_hang_fails(tmp_path):
    with pytest.raises(whole_kit.WholeKitError, match="hung past"):
        whole_kit.run(kit_typical(), OURS, tmp_path, timeout_s=0.01)


def test_committed_library_after_the_kit_warns_today(tmp_path):
    """The committed tt library carries setup and hold for sg13g2_dfrbpq_1 alone, so OpenSTA names every
    other group that the kit has on the four cells, and no port."""
    result = whole_kit.run(kit_typical(), OURS, tmp_path)
    assert (result.kit_library, result.library) == ("sg13g2_stdcell_typ_1p20V_25C", "ipora_sg13g2_tt_1p20V_25C")
    groups = {}
    for flag in result.distinct():
        if flag.code == 1111:
            assert (flag.holder, flag.lacking) == (result.kit_library, result.library)
            groups.setdefault(flag.cell, set()).add((flag.from_pin, flag.to_pin, flag.role))
    assert groups == TODAY_GROUPS
    assert not [flag for flag in result.distinct() if flag.code != 1111]
    assert len(result.flags) == 2 * len(result.distinct())


def test_command_lists_the_warnings_and_fails(tmp_path):
    pattern = str(ROOT / "liberty" / "ipora_sg13g2_{corner}.lib")
    done = subprocess.run([sys.executable, "-m", "ipora.opensta.whole_kit", "--libs", pattern, "--corners",
                           "tt_1p20V_25C", "--build", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=whole_kit.HANG_GUARD_S)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "timing group setup not found in cell ipora_sg13g2_tt_1p20V_25C/sg13g2_dfrbp_2." in done.stdout
    # the CI sample's one cell with constraints draws none for its setup and hold
    assert "sg13g2_dfrbpq_1 CLK -> D" not in done.stdout
    assert done.stdout.splitlines()[-1] == "whole-kit check: 1 of 1 corners fail"


def test_command_fails_on_a_corner_without_a_library(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ipora.opensta.whole_kit", "--libs",
                           str(tmp_path / "{corner}" / "*.lib"), "--corners", "ff_1p65V_m40C",
                           "--build", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True,
                          timeout=whole_kit.HANG_GUARD_S)
    assert done.returncode == 1
    assert "ff_1p65V_m40C: failed:" in done.stdout and "matches 0 files" in done.stdout


# the routed gcd

@pytest.fixture(scope="module")
def gcd_kit_alone(tmp_path_factory):
    return whole_kit.run_gcd(kit_typical(), tmp_path_factory.mktemp("gcd_kit"))


def test_gcd_checks_every_flip_flop(gcd_kit_alone):
    assert len(gcd_kit_alone.endpoints) == 35
    assert set(gcd_kit_alone.endpoints.values()) == {CELL}
    for check in ("setup", "hold"):
        assert gcd_kit_alone.unchecked(check) == []
    assert gcd_kit_alone.flags == []


def test_gcd_command_with_the_kit_alone(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ipora.opensta.whole_kit", "gcd", "--build", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=whole_kit.HANG_GUARD_S)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for check in ("setup", "hold"):
        match = re.search(rf"^  {check} worst slack (-?\d+\.\d+) ns at (\S+/D)$", done.stdout, re.MULTILINE)
        assert match, done.stdout
        found[check] = (float(match[1]), match[2])
    assert found["setup"][1] == "dpath.b_reg.out[0]$_DFFE_PP_/D"
    assert found["hold"][1] == "ctrl.state.out[1]$_DFF_P_/D"
    assert all(-10 < slack < 10 for slack, _ in found.values())
    assert "  warnings: none" in done.stdout
    assert "kit then ours" not in done.stdout


def test_gcd_garbled_row_fails(tmp_path):
    whole_kit.run_gcd(kit_typical(), tmp_path)
    text = (tmp_path / "gcd_checks.log").read_text()
    assert whole_kit.parse_gcd(text).worst("setup")[1] > 0
    row = next(line for line in text.splitlines() if line.endswith("(MET)"))
    with pytest.raises(whole_kit.WholeKitError, match="not an endpoint row"):
        whole_kit.parse_gcd(text.replace(row, row.replace("(MET)", "(MTE)"), 1))


def test_gcd_endpoint_missing_from_a_report_is_unchecked(tmp_path):
    whole_kit.run_gcd(kit_typical(), tmp_path)
    text = (tmp_path / "gcd_checks.log").read_text()
    hold = text.index("gcd_checks report hold")
    row = next(line for line in text[hold:].splitlines() if line.endswith("(MET)"))
    result = whole_kit.parse_gcd(text[:hold] + text[hold:].replace(row + "\n", "", 1))
    assert result.unchecked("hold") == [row.split()[0]]
    assert result.unchecked("setup") == []


def test_later_library_lacking_setup_leaves_the_kits_setup_in_use(gcd_kit_alone, tmp_path):
    """OpenSTA 3.1.0 links each instance to the kit's cell and looks up each of its arcs in the later
    library's cell; a check arc missing there keeps the kit's own table, so the endpoint stays checked."""
    result = whole_kit.run_gcd(kit_typical(), tmp_path, kit_copy(tmp_path, "drop"))
    assert {(flag.cell, flag.role) for flag in result.flags} == {(CELL, "setup")}
    assert result.unchecked("setup") == []
    assert result.slack_ns == gcd_kit_alone.slack_ns


def test_later_library_setup_is_used(gcd_kit_alone, tmp_path):
    result = whole_kit.run_gcd(kit_typical(), tmp_path, kit_copy(tmp_path, "shift"))
    assert result.flags == []
    for pin, slack in gcd_kit_alone.slack_ns["setup"].items():
        assert result.slack_ns["setup"][pin] == pytest.approx(slack - 0.5, abs=2e-6)
    assert result.slack_ns["hold"] == gcd_kit_alone.slack_ns["hold"]


# make sweep

# The groups of sg13g2_sdfbbp_1 that our library does not carry yet: the kit's second clock arc
# of each output, under when SCE, and the non-sequential setup and hold of SET_B against RESET_B.
# signoff/pending lists them under plan:part:opensta-whole-kit-library.
SCAN_FLOP_GAPS = {("sg13g2_sdfbbp_1", "CLK", "Q", "Reg Clk to Q"), ("sg13g2_sdfbbp_1", "CLK", "Q_N", "Reg Clk to Q"),
                  ("sg13g2_sdfbbp_1", "RESET_B", "SET_B", "non-sequential setup"),
                  ("sg13g2_sdfbbp_1", "RESET_B", "SET_B", "non-sequential hold")}


def sweep_flags(corner, folder) -> set:
    library = whole_kit.corner_library(str(SWEEP_LIBS), corner)
    result = whole_kit.run(kit.kit_paths().liberty(corner), library, folder)
    return {(flag.cell, flag.from_pin, flag.to_pin, flag.role) if flag.code == 1111 else flag.line
            for flag in result.distinct()}


@pytest.mark.sweep
@pytest.mark.parametrize("corner", whole_kit.KIT_CORNERS)
def test_sweep_library_reads_after_the_kit_with_no_warning_but_the_scan_flops_gaps(corner, tmp_path):
    assert sweep_flags(corner, tmp_path) <= SCAN_FLOP_GAPS


@pytest.mark.sweep
@pytest.mark.xfail(strict=True, reason="plan:part:opensta-whole-kit-library: sg13g2_sdfbbp_1 lacks the kit's "
                                       "when SCE clock arcs and the non-sequential groups of SET_B")
@pytest.mark.parametrize("corner", whole_kit.KIT_CORNERS)
def test_sweep_library_reads_cleanly_after_the_kit(corner, tmp_path):
    assert sweep_flags(corner, tmp_path) == set()
