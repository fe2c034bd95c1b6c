# The driver check against the kit's CDL, and the load rule and library messages of the net commands
import pytest

from conftest import ROOT
from ipora import cli, kit, pending

CDL = {name: [("Q", "O")] for name in kit.DRIVERS}


def rows(*keys):
    return [pending.Row(key, "reason", n) for n, key in enumerate(keys, 1)]


def test_all_drivers_present():
    assert cli.drivers_in_kit(CDL, rows(), ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"]) == ["sg13g2_dfrbp_2",
                                                                                    "sg13g2_dfrbpq_1"]


def test_missing_driver_is_dropped_and_printed(capsys):
    cdl = {k: v for k, v in CDL.items() if k != "sg13g2_dfrbp_2"}
    present = cli.drivers_in_kit(cdl, rows("plan:cell:sg13g2_dfrbp_2"), ["sg13g2_dfrbp_2", "sg13g2_dfrbpq_1"])
    assert present == ["sg13g2_dfrbpq_1"]
    assert "sg13g2_dfrbp_2 is not in the kit's CDL and is dropped" in capsys.readouterr().out


def test_missing_driver_outside_the_sample_must_be_listed():
    cdl = {k: v for k, v in CDL.items() if k != "sg13g2_slgcp_1"}
    with pytest.raises(pending.PendingError, match="plan:cell:sg13g2_slgcp_1"):
        cli.drivers_in_kit(cdl, rows("plan:cell:sg13g2_dlhq_1"), ["sg13g2_dfrbpq_1"])


def test_unknown_cell_in_the_sample_fails():
    with pytest.raises(kit.KitError, match="nokit_dff"):
        cli.drivers_in_kit(CDL, rows(), ["nokit_dff"])


# the load rule of the net commands

GCD = ROOT / "tests" / "fixtures" / "gcd" / "gcd.spef"
GENERATED = ROOT / "tests" / "cases" / "branching_tree_00.spef"
OURS = ROOT / "liberty" / "ipora_sg13g2_tt_1p20V_25C.lib"
DRIVER = ["--cell", "sg13g2_dfrbpq_1", "--pin", "Q", "--corner", "tt_1p20V_25C", "--slew", "0.0576"]
# _029_ of the gcd fixture, 9.5829456 fF of wire into four logic inputs
NET = "_029_"
WIRE_FF = 9.5829456
PINS_FF = {"_237_:A0": ("sg13g2_mux2_1/A0", 2.4480), "_176_:A": ("sg13g2_nor4_1/A", 2.6745),
           "_165_/_160_:B": ("sg13g2_xor2_1/B", 4.6075), "_193_:A1": ("sg13g2_mux2_1/A1", 2.4480)}
HAND_SUM_FF = 9.5829456 + 2.4480 + 2.6745 + 4.6075 + 2.4480


def command(name: str, spef, *extra) -> list[str]:
    arguments = {"moments": ["--corner", "tt_1p20V_25C"], "solve": DRIVER, "ceff": [*DRIVER, "--lib", str(OURS)],
                 "dcalc": [*DRIVER, "--lib", str(OURS), "--calculator", "dmp_ceff_elmore"]}[name]
    return [name, str(spef), *arguments, "--config", str(ROOT / "config" / "ci.toml"), *extra]


def load_block(out: str) -> list[str]:
    """The printed load table: its heading, one row per sink, the totals and the notes."""
    lines = out.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("sink loads of net "))
    end = start + 1
    while end < len(lines) and lines[end].startswith("  "):
        end += 1
    return lines[start:end]


def sink_rows(block: list[str]) -> dict[str, tuple[str, float]]:
    rows = {}
    for line in block:
        if line.startswith("  sink "):
            _, sink, *source, value = line.split()
            rows[sink] = (" ".join(source), float(value))
    return rows


@pytest.mark.ngspice
def test_solve_ceff_and_moments_load_a_gcd_net_alike(tmp_path, capsys):
    build = ["--net", NET, "--build", str(tmp_path)]
    blocks = {}
    for name in ("moments", "ceff", "solve"):
        assert cli.main(command(name, GCD, *build)) == 0
        out = capsys.readouterr().out
        blocks[name] = load_block(out)
        if name == "solve":
            solved = out
    assert blocks["moments"] == blocks["ceff"] == blocks["solve"]

    rows = sink_rows(blocks["solve"])
    assert list(rows) == list(PINS_FF)
    for sink, (source, value) in PINS_FF.items():
        assert rows[sink][0] == source
        assert rows[sink][1] == pytest.approx(value, abs=5e-5)

    # the total that solve takes its driver model at, against the wire and the printed pins
    total = [line for line in solved.splitlines() if line.startswith("the driver model is taken at")]
    assert len(total) == 1
    used_ff = float(total[0].split()[-2])
    assert used_ff == pytest.approx(HAND_SUM_FF, abs=0.01)
    assert used_ff == pytest.approx(WIRE_FF + sum(value for _, value in rows.values()), abs=0.01)
    # the kept values are measured once per cell pin for all three commands
    assert len(list((tmp_path / "pin_caps" / "tt_1p20V_25C").glob("*.json"))) == 4


def test_moments_and_ceff_load_a_generated_net_with_our_d_pin(capsys):
    blocks = []
    for name in ("moments", "ceff"):
        assert cli.main(command(name, GENERATED, "--lib", str(OURS))) == 0
        blocks.append(load_block(capsys.readouterr().out))
    assert blocks[0] == blocks[1]
    rows = sink_rows(blocks[0])
    assert len(rows) == 3 and set(rows.values()) == {("D pin of sg13g2_dfrbpq_1", 1.7204)}
    assert f"  D pin of sg13g2_dfrbpq_1: its capacitance in our Liberty {OURS}, as the driver bench loads the " \
           f"generated nets" in blocks[0]


@pytest.mark.parametrize("name", ["moments", "ceff"])
def test_sink_cap_ff_replaces_the_rule_and_says_so(name, capsys, tmp_path):
    assert cli.main(command(name, GCD, "--net", NET, "--sink-cap-ff", "1.5", "--build", str(tmp_path))) == 0
    block = load_block(capsys.readouterr().out)
    assert set(sink_rows(block).values()) == {("--sink-cap-ff", 1.5)}
    assert block[-1] == "  --sink-cap-ff 1.5 fF replaces the load rule at every sink"
    assert not (tmp_path / "pin_caps").exists()


@pytest.mark.parametrize("name", ["moments", "ceff", "solve"])
@pytest.mark.parametrize("value, says", [("-0.5", "--sink-cap-ff -0.5 fF must not be negative"),
                                         ("nan", "--sink-cap-ff nan is not a finite capacitance"),
                                         ("inf", "--sink-cap-ff inf is not a finite capacitance")])
def test_a_negative_or_non_finite_sink_cap_ff_fails(name, value, says, capsys, tmp_path):
    assert cli.main(command(name, GCD, "--net", NET, "--sink-cap-ff", value, "--build", str(tmp_path))) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "solve").exists()


def test_moments_without_a_corner_or_a_value_fails(capsys):
    assert cli.main(["moments", str(GCD), "--net", NET]) == 1
    assert "moments needs --corner" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["moments", "ceff", "solve", "dcalc"])
def test_a_made_up_cell_fails_with_its_name(name, capsys, tmp_path):
    text = GCD.read_text()
    assert text.count("*I *556:A I *D sg13g2_nor4_1") == 1
    copy = tmp_path / "gcd.spef"
    copy.write_text(text.replace("*I *556:A I *D sg13g2_nor4_1", "*I *556:A I *D sg13g2_madeup_7"))
    assert cli.main(command(name, copy, "--net", NET, "--build", str(tmp_path))) == 1
    assert "sink _176_:A is on cell sg13g2_madeup_7, which is not in the kit's standard-cell netlist" in \
        capsys.readouterr().err
    assert not (tmp_path / "pin_caps").exists()


# a newcomer before make run

@pytest.mark.parametrize("name", ["ceff", "dcalc", "moments", "solve"])
def test_no_written_library_names_make_run_and_lib(name, capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    arguments = command(name, GENERATED)
    if "--lib" in arguments:
        at = arguments.index("--lib")
        del arguments[at:at + 2]
    assert cli.main(arguments) == 1
    err = capsys.readouterr().err
    assert "build/lib/tt_1p20V_25C/*.lib matches no file" in err
    assert "make run" in err and "--lib FILE" in err
    assert not (tmp_path / "build" / "solve").exists()


@pytest.mark.parametrize("name", ["ceff", "dcalc", "moments", "solve"])
def test_a_missing_lib_file_fails_with_its_path(name, capsys, tmp_path):
    missing = tmp_path / "written" / "none.lib"
    assert cli.main(command(name, GENERATED, "--lib", str(missing))) == 1
    assert f"Liberty {missing} is missing" in capsys.readouterr().err


def test_moments_of_one_gcd_net_print_its_coupling_count(capsys):
    assert cli.main(["moments", str(GCD), "--net", "_029_", "--sink-cap-ff", "3.0"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == ("net _029_: sink pin capacitance 3 fF each, 41 coupling capacitors grounded "
                                   "(3.4784 fF)")
    assert "_165_/_160_:B" in out


def test_dcalc_on_one_gcd_net_binds_the_driver_to_our_library(capsys, tmp_path):
    assert cli.main(["dcalc", str(GCD), "--net", "_023_", *DRIVER, "--lib", str(OURS), "--calculator",
                     "dmp_ceff_elmore", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "timed with ipora_sg13g2_tt_1p20V_25C" in out
    assert "_165_/_117_:B sg13g2_xor2_1" in out
