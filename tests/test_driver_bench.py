# The driver bench's run budget and its fault bench
import tomllib
from pathlib import Path

import pytest

from ipora.benches import driver_bench, scoring, signoff_rows
from test_signoff_rows import specs_by_bench

ROOT = Path(__file__).resolve().parents[1]
TOML = ROOT / "signoff" / "ipora.toml"


def test_run_budget_counts_what_the_points_need():
    # 1 current table, 2 pilots, 7 slews by 4 loads, 7 points with a reference and two playbacks,
    # 20 nets each into the tree, into its pi and into a ladder per edge
    assert driver_bench.runs_budget(2, 7, 20) == 1 + 2 + 28 + 21 + 80 == 132
    assert driver_bench.runs_budget(3, 7, 20) == 133
    # and with another output, the Ceff reference of each net with that output loaded
    assert driver_bench.runs_budget(2, 7, 20, 1) == 132 + 20
    assert driver_bench.runs_budget(2, 7, 20, 2) == 132 + 20
    assert driver_bench.FAULT_RUNS_BUDGET == 14
    # four routed nets as four more sample nets, and nine receiver pins at the settings' slew and five more
    assert driver_bench.runs_budget(2, 7, 20, 0, 4, 9) == 132 + 16 + 54 == 202
    # and a reference of each net with its wires at the corner's temperature
    assert driver_bench.runs_budget(2, 7, 20, 0, 4, 9, 18) == 220
    for bad in ((0, 7, 20), (2, 7, 0), (2, 7.0, 20), (True, 7, 20), (2, 7, 20, -1), (2, 7, 20, True),
                (2, 7, 20, 0, -1), (2, 7, 20, 0, 4, 1.5), (2, 7, 20, 0, 4, 9, -1)):
        with pytest.raises(scoring.DriverBenchError, match="run budget"):
            driver_bench.runs_budget(*bad)


def test_fault_bench_budget_row_matches_its_count():
    rows = specs_by_bench(TOML.read_text())["solver_fault_dfrbpq_1_q"]
    assert rows["solver_fault_dfrbpq_1_q_runs"]["max"] == driver_bench.FAULT_RUNS_BUDGET


# the fault bench and its deliberate bug

def test_fault_bench_gates_and_names_its_net_delay_row():
    data = tomllib.loads(TOML.read_text())
    fault = next(entry for entry in data["fault"] if entry["name"] == "sinks_swapped")
    assert fault["patch"] == "tests/faults/sinks_swapped.patch"
    row = fault["fails"].removeprefix("spec:")
    spec = next(entry for entry in data["spec"] if entry["name"] == row)
    assert spec["figure"] == "solver_fault_dfrbpq_1_q.solver_net_delay_ratio" and spec["max"] == 1
    bench = next(entry for entry in data["bench"] if entry["name"] == "solver_fault_dfrbpq_1_q")
    assert bench["command"].endswith("--nets fault")

    # outside the generated block, so the generator leaves it alone
    text = TOML.read_text()
    block = text[text.index(signoff_rows.BEGIN_MARK):text.index(signoff_rows.END_MARK)]
    assert "solver_fault" not in block and "sinks_swapped" not in block
