"""One job list for a characterisation: every cell and corner at once over one pool of runs.

Each task (a cell at a corner) runs its own steps in a thread of its own, and every ngspice run
of every task takes a slot of the one pool in ipora.spice, so that no core waits while the last
runs of one cell finish. Results come back in the order of the tasks; the first failure is
raised once every task has ended.
"""

from __future__ import annotations

import threading
from collections.abc import Callable, Sequence
from concurrent.futures import ThreadPoolExecutor
from typing import TypeVar

Task = TypeVar("Task")
Result = TypeVar("Result")


class JobListError(RuntimeError):
    pass


def run_list(tasks: Sequence[Task], work: Callable[[Task], Result],
             done: Callable[[Task, Result, int], None] | None = None) -> list[Result]:
    """work(task) for every task side by side; done(task, result, left) is called as each ends."""
    if not tasks:
        raise JobListError("the job list is empty")
    lock = threading.Lock()
    left = [len(tasks)]

    def one(task):
        result = work(task)
        with lock:
            left[0] -= 1
            if done is not None:
                done(task, result, left[0])
        return result

    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [pool.submit(one, task) for task in tasks]
        results, errors = [], []
        for task, future in zip(tasks, futures):
            try:
                results.append(future.result())
            except Exception as error:
                errors.append((task, error))
                results.append(None)
    if errors:
        task, error = errors[0]
        raise JobListError(f"{len(errors)} of {len(tasks)} tasks failed; first, {task}: {error}") from error
    return results
