# Files that the tests and the sign-off read must be tracked by git
import subprocess

import pytest

from conftest import ROOT

READ = [
    "config/ci.toml",
    "signoff/pending",
    "signoff/ipora.toml",
    "signoff/ipora.limits.toml",
    "config/sweep.toml",
    "signoff/sweep.toml",
    "config/sweep_tt.toml",
    "signoff/sweep_tt.toml",
    "config/sweep_ss.toml",
    "signoff/sweep_ss.toml",
    "config/sweep_ff.toml",
    "signoff/sweep_ff.toml",
    "signoff/ci_sweep.toml",
    "liberty/ipora_sg13g2_tt_0p90V_m40C.lib",
    "liberty/ipora_sg13g2_ff_1p32V_m40C.lib",
    "liberty/ipora_sg13g2_tt_1p20V_25C.lib",
    "liberty/ipora_sg13g2_ss_1p08V_125C.lib",
    "yosys/map.ys",
    "yosys/bank.v",
    "sta/reset_edges.tcl",
    "sta/read_check.tcl",
    "sta/dcalc.tcl",
    "sta/whole_kit.tcl",
    "sta/gcd_checks.tcl",
    "sta/reset_edges.v",
    "ipora/run/decks/arc.sp",
    "ipora/run/decks/constraint_trial.sp",
    "ipora/run/decks/pin_cap.sp",
    "ipora/run/decks/receiver_cap.sp",
    "ipora/run/decks/driver_dc.sp",
    "ipora/run/decks/driver_record.sp",
    "ipora/run/decks/driver_reference.sp",
    "ipora/run/decks/driver_playback.sp",
    "tests/cases/nets.csv",
    "tests/faults/sinks_swapped.patch",
    "tests/faults/ceff_at_ctotal.patch",
    "tests/faults/pi_swapped.patch",
    "tests/faults/wire_tc1_sign.patch",
    "tests/faults/wire_tc1_reader_sign.patch",
    "tests/fixtures/gcd/gcd.spef",
    "tests/fixtures/gcd/gcd.v",
    "tests/fixtures/gcd/gcd.sdc",
    "tests/fixtures/dcalc/single_rc_00_dmp_ceff_elmore.log",
]


def tracked() -> set[str]:
    done = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"git ls-files failed: {done.stderr.strip()}")
    return set(done.stdout.splitlines())


def test_files_read_are_tracked():
    files = tracked()
    missing = [path for path in READ if path not in files]
    assert not missing, f"read by the tests or signoff but not tracked: {missing}"


def test_cases_and_fixtures_are_tracked():
    files = tracked()
    for folder in ("tests/cases", "tests/fixtures"):
        on_disk = [p.relative_to(ROOT).as_posix() for p in (ROOT / folder).rglob("*") if p.is_file()]
        untracked = [path for path in on_disk if path not in files]
        assert not untracked, f"untracked files under {folder}: {untracked}"
