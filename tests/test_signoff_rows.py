# The driver benches of signoff/ipora.toml, as the generator writes them
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from ipora import pending
from ipora.benches import ceff_check, driver_bench, scoring, signoff_rows
from ipora.cells.characterize import load_settings
from test_characterize import variant

ROOT = Path(__file__).resolve().parents[1]
CI = ROOT / "config" / "ci.toml"
TOML = ROOT / "signoff" / "ipora.toml"


# each kept model's cell has two arcs (the clock gate one); the kit's delay index has seven slews; 20
# sample nets at tt; sg13g2_dfrbpq_1 Q also runs four routed gcd nets and six charge decks of each of
# nine receiver pins; 18 of the sample nets have wires, each with a reference at the corner's temperature
BUDGETS = {"sg13g2_dfrbpq_1/Q": 220, "sg13g2_dfrbp_2/Q": 170, "sg13g2_dfrbp_2/Q_N": 170,
           "sg13g2_dlhq_1/Q/GATE": 150, "sg13g2_dlhq_1/Q/D": 150, "sg13g2_slgcp_1/GCLK": 149}
OTHERS = {"sg13g2_dfrbpq_1/Q": 0, "sg13g2_dfrbp_2/Q": 1, "sg13g2_dfrbp_2/Q_N": 1, "sg13g2_dlhq_1/Q/GATE": 0,
          "sg13g2_dlhq_1/Q/D": 0, "sg13g2_slgcp_1/GCLK": 0}
SHARES = {"ceff_over_ctotal": 1, "ceff_over_ctotal_resistive": 0.999}


def generated(settings, rows, text):
    return signoff_rows.with_benches(text, signoff_rows.benches_text(settings, rows, BUDGETS, OTHERS))


def test_model_without_a_budget_fails():
    settings = load_settings(CI)
    with pytest.raises(scoring.DriverBenchError, match="has no run budget"):
        signoff_rows.benches_text(settings, [], {})


def test_committed_configuration_holds_the_generated_benches():
    settings = load_settings(CI)
    rows = pending.read(ROOT / "signoff" / "pending")
    assert generated(settings, rows, TOML.read_text()) == TOML.read_text()


def specs_by_bench(text):
    data = tomllib.loads(text)
    found = {}
    for spec in data["spec"]:
        found.setdefault(spec["figure"].split(".")[0], {})[spec["name"]] = spec
    return {bench["name"]: found.get(bench["name"], {}) for bench in data["bench"]}


GATING_SUFFIXES = ("delay", "slew", "solver_delay", "solver_net_delay", "solver_slew", "solver_wire_t_delay")
GATING_FIGURES = {"delay_ratio", "slew_ratio", "solver_delay_ratio", "solver_net_delay_ratio", "solver_slew_ratio",
                  "solver_wire_t_delay_ratio"}
CEFF_FIGURES = {"ceff_delay_ratio", "ladder_delay_ratio"}


def expected_gating(bench, listed):
    """The rows of a kept bench that gate: the fixed ones, and each Ceff or ladder ratio not listed as a miss."""
    ceff = {f"{bench}_{figure}": 1 for figure in CEFF_FIGURES
            if not pending.covers(listed, f"plan:part:miss-{bench}_{figure}")}
    budget = {"driver_dfrbpq_1_q": 220, "driver_dfrbp_2_q": 170, "driver_dfrbp_2_q_n": 170, "driver_dlhq_1_q_gate": 150,
              "driver_dlhq_1_q_d": 150, "driver_slgcp_1_gclk": 149}[bench]
    return ({f"{bench}_{suffix}": 1 for suffix in GATING_SUFFIXES} | {f"{bench}_runs": budget}
            | {f"{bench}_{figure}": bound for figure, bound in SHARES.items()} | ceff)


def test_committed_benches_gate_every_kept_model():
    # the corner-ratio benches are held by tests/test_corner_ratios.py, the constraint bench by
    # tests/test_constraint_check.py
    specs = {name: rows for name, rows in specs_by_bench(TOML.read_text()).items()
             if not name.startswith(("ratios_", "constraints_"))}
    listed = pending.read(ROOT / "signoff" / "pending")
    assert set(specs) == {"driver_dfrbpq_1_q", "driver_dfrbp_2_q", "driver_dfrbp_2_q_n", "driver_dlhq_1_q_gate",
                          "solver_fault_dfrbpq_1_q"}
    del specs["solver_fault_dfrbpq_1_q"]
    for bench, rows in specs.items():
        gating = {name: row["max"] for name, row in rows.items() if not row.get("stretch")}
        assert gating == expected_gating(bench, listed)
        figures = {rows[name]["figure"].split(".")[1] for name in gating}
        assert GATING_FIGURES | {"runs"} | set(SHARES) <= figures <= GATING_FIGURES | {"runs"} | set(SHARES) | CEFF_FIGURES
        stretched = {row["figure"].split(".")[1] for row in rows.values() if row.get("stretch")}
        offsets = set(ceff_check.OFFSET_FIGURES) if bench.startswith("driver_dfrbp_2") else set()
        assert stretched == set(driver_bench.BENCH_FIGURES) - figures | offsets
        assert {"pi_delay_ratio", "pi_slew_ratio"} <= stretched


def test_a_listed_miss_turns_only_its_row_to_stretch(tmp_path):
    settings = load_settings(CI)
    listed = tmp_path / "pending"
    listed.write_text("plan:part:miss-driver_dfrbp_2_q_ladder_delay_ratio  6.0 percent on resistive_line_04 fall\n")
    rows = pending.read(listed)
    text = generated(settings, rows, TOML.read_text())
    specs = specs_by_bench(text)
    missed = specs["driver_dfrbp_2_q"]["driver_dfrbp_2_q_ladder_delay_ratio"]
    assert missed["stretch"] is True and "max" not in missed
    assert "# listed as a miss in signoff/pending (plan:part:miss-driver_dfrbp_2_q_ladder_delay_ratio)" in text
    for bench in ("driver_dfrbpq_1_q", "driver_dfrbp_2_q", "driver_dfrbp_2_q_n", "driver_dlhq_1_q_gate"):
        gating = {name: row["max"] for name, row in specs[bench].items() if not row.get("stretch")}
        assert gating == expected_gating(bench, rows)
    assert "driver_dfrbp_2_q_ladder_delay_ratio" not in expected_gating("driver_dfrbp_2_q", rows)
    assert "driver_dfrbp_2_q_n_ladder_delay_ratio" in expected_gating("driver_dfrbp_2_q_n", rows)


@pytest.mark.parametrize("key", ["plan:part:driver-model-sg13g2_dfrbp_2-Q_N", "plan:part:driver-sg13g2_dfrbp_2-Q_N"])
def test_left_out_model_keeps_only_stretch_rows(tmp_path, key):
    settings = load_settings(variant(tmp_path, "driver_models_left_out = []",
                                     'driver_models_left_out = ["sg13g2_dfrbp_2/Q_N"]'))
    listed = tmp_path / "pending"
    listed.write_text(f"{key}  delay ratio 1.3 at ss_1p08V_125C\n")
    rows = pending.read(listed)
    specs = specs_by_bench(generated(settings, rows, TOML.read_text()))

    left = specs["driver_dfrbp_2_q_n"]
    assert len(left) == len(driver_bench.BENCH_FIGURES) + len(ceff_check.OFFSET_FIGURES)
    assert all(row.get("stretch") is True and "max" not in row for row in left.values())
    for kept in ("driver_dfrbpq_1_q", "driver_dfrbp_2_q"):
        gating = {name: row["max"] for name, row in specs[kept].items() if not row.get("stretch")}
        assert gating == expected_gating(kept, rows)


def test_left_out_model_needs_its_pending_row(tmp_path):
    settings = load_settings(variant(tmp_path, "driver_models_left_out = []",
                                     'driver_models_left_out = ["sg13g2_dfrbp_2/Q_N"]'))
    listed = tmp_path / "pending"
    listed.write_text("plan:part:driver-model-sg13g2_dfrbp_2-Q  another output\n")
    with pytest.raises(scoring.DriverBenchError, match="plan:part:driver-model-sg13g2_dfrbp_2-Q_N"):
        signoff_rows.benches_text(settings, pending.read(listed), BUDGETS)


def test_benches_go_between_the_marks():
    block = signoff_rows.BEGIN_MARK + "\nnew\n" + signoff_rows.END_MARK + "\n"
    text = "a = 1\n\n" + signoff_rows.BEGIN_MARK + "\nold\n" + signoff_rows.END_MARK + "\n\n[[fault]]\n"
    assert signoff_rows.with_benches(text, block) == "a = 1\n\n" + block + "\n[[fault]]\n"
    assert signoff_rows.with_benches("a = 1\n", block) == "a = 1\n\n" + block
    for broken in (text + signoff_rows.END_MARK + "\n", "a = 1\n" + signoff_rows.BEGIN_MARK + "\n"):
        with pytest.raises(scoring.DriverBenchError, match="must each stand once"):
            signoff_rows.with_benches(broken, block)


def test_bench_names():
    assert signoff_rows.bench_name("sg13g2_dfrbpq_1/Q") == "driver_dfrbpq_1_q"
    assert signoff_rows.bench_name("sg13g2_dfrbp_2/Q_N") == "driver_dfrbp_2_q_n"


NEW_BENCHES = [
    ("sg13g2_dlhq_1/Q/GATE", "driver_dlhq_1_q_gate",
     "build/venv/bin/python -m ipora.cli bench driver --cell sg13g2_dlhq_1 --pin Q --arc GATE"),
    ("sg13g2_dlhq_1/Q/D", "driver_dlhq_1_q_d",
     "build/venv/bin/python -m ipora.cli bench driver --cell sg13g2_dlhq_1 --pin Q --arc D"),
    ("sg13g2_slgcp_1/GCLK", "driver_slgcp_1_gclk",
     "build/venv/bin/python -m ipora.cli bench driver --cell sg13g2_slgcp_1 --pin GCLK"),
]


@pytest.mark.parametrize("model, name, command", NEW_BENCHES)
def test_bench_name_and_command_of_each_arc(model, name, command):
    assert signoff_rows.bench_name(model) == name
    assert signoff_rows.bench_command(model) == command
    options = "--config config/sweep.toml --lib 'build/sweep/{corner}/*.lib'"
    assert signoff_rows.bench_command(model, options) == f"{command} {options}"


def test_benches_of_the_sweep_models_in_order():
    settings = replace(load_settings(CI.parent / "sweep.toml"), driver_models_left_out=())
    budgets = {model: 100 for model in settings.driver_models}
    block = signoff_rows.benches_text(settings, [], budgets, options="--config config/other.toml")
    benches = tomllib.loads(block)["bench"]
    assert [bench["name"] for bench in benches] == [
        "driver_dfrbpq_1_q", "driver_dfrbp_2_q", "driver_dfrbp_2_q_n", "driver_sdfbbp_1_q", "driver_sdfbbp_1_q_n",
        "driver_dlhq_1_q_gate", "driver_dlhq_1_q_d", "driver_slgcp_1_gclk"]
    assert [bench["cell"] for bench in benches] == [
        "sg13g2_dfrbpq_1", "sg13g2_dfrbp_2", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
        "sg13g2_dlhq_1", "sg13g2_slgcp_1"]
    assert benches[5]["command"].endswith("--cell sg13g2_dlhq_1 --pin Q --arc GATE --config config/other.toml")
    assert benches[6]["command"].endswith("--cell sg13g2_dlhq_1 --pin Q --arc D --config config/other.toml")
    assert benches[7]["command"].endswith("--cell sg13g2_slgcp_1 --pin GCLK --config config/other.toml")


def test_each_arc_of_the_latch_has_its_own_pending_rows():
    assert signoff_rows.pending_keys("sg13g2_dlhq_1/Q/GATE") == ("plan:part:driver-model-sg13g2_dlhq_1-Q-GATE",
                                                               "plan:part:driver-sg13g2_dlhq_1-Q-GATE")
    assert signoff_rows.pending_keys("sg13g2_dlhq_1/Q/D")[0] == "plan:part:driver-model-sg13g2_dlhq_1-Q-D"
    assert signoff_rows.pending_keys("sg13g2_dfrbp_2/Q_N")[0] == "plan:part:driver-model-sg13g2_dfrbp_2-Q_N"
