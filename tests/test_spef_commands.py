# The net commands on the routed gcd fixture: one net by name, and an error without one
import pytest

from conftest import ROOT
from ipora import cli
from ipora.nets import spef

GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
LIB = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
DRIVER = ["--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576"]


def test_moments_of_one_gcd_net_print_its_coupling_count(capsys):
    assert cli.main(["moments", str(GCD), "--net", "_029_", "--sink-cap-ff", "3.0"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == ("net _029_: sink pin capacitance 3 fF each, 41 coupling capacitors grounded "
                                   "(3.4784 fF)")
    assert "_165_/_160_:B" in out


@pytest.mark.parametrize("command", [["moments"], ["ceff", *DRIVER, "--lib", str(LIB)], ["dcalc", *DRIVER]])
def test_several_nets_without_a_name_fail_and_list_some(command, capsys):
    assert cli.main([command[0], str(GCD), *command[1:]]) != 0
    err = capsys.readouterr().err
    assert "holds 430 nets" in err and "give --net NAME" in err and "and 425 more" in err


def test_a_name_that_is_not_in_the_file_fails(capsys):
    assert cli.main(["moments", str(GCD), "--net", "nonet"]) != 0
    assert "no net nonet in the file" in capsys.readouterr().err


def test_ceff_of_one_gcd_net(capsys):
    assert cli.main(["ceff", str(GCD), "--net", "net72", *DRIVER, "--lib", str(LIB), "--sink-cap-ff", "3.0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("net net72: ") and "coupling capacitors grounded" in lines[0]


@pytest.mark.ngspice
def test_solve_runs_on_one_gcd_net(capsys, tmp_path):
    assert cli.main(["solve", str(GCD), "--net", "_003_", *DRIVER, "--sink-cap-ff", "3.0",
                     "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("net _003_: sg13g2_dfrbpq_1 Q at tt_1p20V_25C")
    assert sum(1 for line in out.splitlines() if line.startswith(("_174_:D", "_296_:A0", "_291_:A1", "_165_/_198_:B"))) == 4


def test_dcalc_on_one_gcd_net_binds_the_driver_to_our_library(capsys, tmp_path):
    assert cli.main(["dcalc", str(GCD), "--net", "_023_", *DRIVER, "--lib", str(LIB), "--calculator",
                     "dmp_ceff_elmore", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "timed with ipora_sg13g2_tt_1p20V_25C" in out
    assert "_165_/_117_:B sg13g2_xor2_1" in out


def test_spef_of_one_gcd_net_holds_every_resistor_at_nominal(capsys, tmp_path):
    assert cli.main(["spef", str(GCD), "--net", "net72", "--corner", "ss_1p08V_125C", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("net net72: 412.107 ohm at 300 K, 412.107 ohm at 125 C, ratio 1; "
                               "12 of 12 resistors held at nominal")
    held = [line for line in lines if line.startswith("  net72: resistor ")]
    assert len(held) == 12 and all("held at nominal: no coordinates for " in line for line in held)
    written = spef.read_spef(tmp_path / "gcd_ss_1p08V_125C.spef")
    assert [tree.name for tree in written] == ["net72"]
    assert written[0].r_ohm == spef.pick_net(GCD, "net72").r_ohm
