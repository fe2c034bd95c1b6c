# One job list: cells and corners side by side over one pool of runs
import os

import pytest

from ipora.run import joblist, spice

LOGGING = """
name=$(head -1 deck.sp | cut -c3-)
echo "start $name" >> "$LOG"
sleep 0.05
echo "end $name" >> "$LOG"
value=$(echo "$name" | cksum | cut -d' ' -f1)
echo "x_delay = $value" > run.log
exit 0
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + LOGGING)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("LOG", str(tmp_path / "order.log"))
    monkeypatch.setenv("IPORA_JOBS", "2")
    monkeypatch.setattr(spice, "_SLOTS", [])
    return tmp_path


TASKS = [("tt_1p20V_25C", "sg13g2_dfrbpq_1"), ("tt_1p20V_25C", "sg13g2_dlhq_1"),
         ("ss_1p08V_125C", "sg13g2_dfrbpq_1"), ("ss_1p08V_125C", "sg13g2_dlhq_1")]


def work(root):
    def one(task):
        corner, cell = task
        found = []
        # two stages, as a pilot comes before the grid
        for stage in ("pilot", "grid"):
            jobs = [spice.Job(root / "runs" / corner / cell / f"{stage}{k}", f"* {cell} {corner} {stage}{k}\n.end\n",
                              ("x_delay",)) for k in range(3)]
            found += [values["x_delay"] for values in spice.run_all(jobs, "", root)]
        return found
    return one


def test_side_by_side_gives_the_results_of_one_by_one_with_the_runs_interleaved(fake):
    one_by_one = [work(fake / "alone")(task) for task in TASKS]
    (fake / "order.log").unlink()
    ended = []
    together = joblist.run_list(TASKS, work(fake / "together"), lambda task, result, left: ended.append(left))
    assert together == one_by_one
    assert sorted(ended) == [0, 1, 2, 3]
    order = [line.split(" ", 1) for line in (fake / "order.log").read_text().splitlines()]
    first = [name for event, name in order if event == "start"]
    # another task's run starts before the first task's last run ends
    last_end = max(k for k, (event, name) in enumerate(order) if event == "end" and name.startswith("sg13g2_dfrbpq_1 tt"))
    assert any(not name.startswith("sg13g2_dfrbpq_1 tt") for event, name in order[:last_end] if event == "start")
    assert len(first) == 24


def test_a_failed_task_fails_the_list_after_the_others_end(fake):
    def work_or_fail(task):
        if task == TASKS[1]:
            raise spice.SpiceError("planted failure")
        return work(fake)(task)

    with pytest.raises(joblist.JobListError, match="1 of 4 tasks failed.*planted failure"):
        joblist.run_list(TASKS, work_or_fail)
    assert len([line for line in (fake / "order.log").read_text().splitlines() if line.startswith("end")]) == 18


def test_an_empty_list_fails():
    with pytest.raises(joblist.JobListError, match="empty"):
        joblist.run_list([], lambda task: task)


def test_the_pool_never_runs_more_than_its_slots(fake):
    joblist.run_list(TASKS, work(fake))
    running, most = 0, 0
    for line in (fake / "order.log").read_text().splitlines():
        running += 1 if line.startswith("start") else -1
        most = max(most, running)
    assert most == 2
