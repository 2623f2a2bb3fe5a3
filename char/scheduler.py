"""The one scheduler of a characterisation run: every task of every cell and corner.

    results = run_all(tasks, deps=..., weight=..., log=...)

tasks: {key: fn}; fn(done) is called with a dict {dependency key: its result} and returns
the task's result.  Each task drives at most one ngspice process at a time (a batch run or a
session of runs), so the number of ngspice runs in flight is the number of workers: cores(),
the cores this process may use read at run time (os.sched_getaffinity; os.cpu_count where
that is missing).  IDOM_JOBS, a positive count, may lower it, never raise it.

A task starts when its dependencies are done; of the ready tasks, the one with the longest
remaining chain of expected cost (its weight plus the heaviest chain of tasks that wait on
it) starts first, so the long chains start early.  The first failing task fails the run:
no new task starts, the running ones are waited for, and the failure is raised with the
task's key (SchedulerError, the original error chained).  Each task's start and end (wall
clock, s from the start of the run) are recorded in the returned Run.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import threading
import time
from dataclasses import dataclass, field
from typing import Any, Callable, Hashable


class SchedulerError(RuntimeError):
    pass


def cores() -> int:
    """Workers of a run: the cores this process may use, read now; IDOM_JOBS may lower it."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:  # not Linux
        n = os.cpu_count() or 1
    lim = os.environ.get("IDOM_JOBS")
    if lim is not None and lim.strip() != "":
        try:
            k = int(lim)
        except ValueError:
            raise SchedulerError(f"IDOM_JOBS={lim!r} is not a count") from None
        if k < 1:
            raise SchedulerError(f"IDOM_JOBS={lim!r} is not a positive count")
        n = min(n, k)
    return max(1, n)


@dataclass
class Run:
    results: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)   # key -> s after the run started
    end: dict = field(default_factory=dict)
    workers: int = 0
    wall: float = 0.0
    deps: dict = field(default_factory=dict)

    def duration(self, key) -> float:
        return self.end[key] - self.start[key]

    def critical_path(self) -> tuple[float, list]:
        """The chain of dependent tasks with the largest sum of measured durations."""
        best: dict = {}
        order = sorted(self.end, key=lambda k: self.end[k])
        for k in order:
            prev = max((best[d] for d in self.deps.get(k, ()) if d in best),
                       key=lambda x: x[0], default=(0.0, []))
            best[k] = (prev[0] + self.duration(k), prev[1] + [k])
        if not best:
            return 0.0, []
        return max(best.values(), key=lambda x: x[0])


def _levels(keys, deps, weight) -> dict:
    """Expected cost of the heaviest chain that starts at each task (a cycle is an error)."""
    users: dict = {k: [] for k in keys}
    count = {k: len(deps.get(k, ())) for k in keys}
    for k in keys:
        for d in deps.get(k, ()):
            users[d].append(k)
    order = [k for k in keys if count[k] == 0]
    i = 0
    while i < len(order):
        for u in users[order[i]]:
            count[u] -= 1
            if count[u] == 0:
                order.append(u)
        i += 1
    if len(order) != len(keys):
        stuck = next(k for k in keys if count[k] > 0)
        raise SchedulerError(f"dependency cycle through task {stuck!r}")
    level: dict = {}
    for k in reversed(order):
        level[k] = weight(k) + max((level[u] for u in users[k]), default=0.0)
    return level


def run_all(tasks: dict[Hashable, Callable[[dict], Any]], deps: dict | None = None,
            weight: Callable[[Hashable], float] | None = None, workers: int | None = None,
            log: Callable[[str], None] | None = None) -> dict:
    """Run every task; return {key: result} (see the module text).  run_detail() returns
    the Run with the times."""
    return run_detail(tasks, deps, weight, workers, log).results


def run_detail(tasks, deps=None, weight=None, workers=None, log=None) -> Run:
    deps = {k: tuple(v) for k, v in (deps or {}).items()}
    for k, ds in deps.items():
        if k not in tasks:
            raise SchedulerError(f"dependencies given for an unknown task {k!r}")
        for d in ds:
            if d not in tasks:
                raise SchedulerError(f"task {k!r} waits on an unknown task {d!r}")
    weight = weight or (lambda k: 1.0)
    level = _levels(list(tasks), deps, weight)
    n = workers if workers is not None else cores()
    if n < 1:
        raise SchedulerError(f"{n} workers")
    run = Run(workers=n, deps=deps)
    waiting = {k: set(deps.get(k, ())) for k in tasks}
    ready = [k for k, w in waiting.items() if not w]
    users: dict = {k: [] for k in tasks}
    for k, ds in deps.items():
        for d in ds:
            users[d].append(k)
    lock = threading.Lock()
    t0 = time.monotonic()
    failure = None

    def call(k):
        with lock:
            run.start[k] = time.monotonic() - t0
            args = {d: run.results[d] for d in deps.get(k, ())}
        try:
            return tasks[k](args)
        finally:
            with lock:
                run.end[k] = time.monotonic() - t0

    running: dict = {}
    with cf.ThreadPoolExecutor(max_workers=n) as ex:
        while ready or running:
            if failure is None:
                ready.sort(key=lambda k: level[k])
                while ready and len(running) < n:
                    k = ready.pop()
                    running[ex.submit(call, k)] = k
            if not running:
                break
            done, _ = cf.wait(list(running), return_when=cf.FIRST_COMPLETED)
            for f in done:
                k = running.pop(f)
                e = f.exception()
                if e is not None:
                    if failure is None:
                        failure = (k, e)
                    continue
                run.results[k] = f.result()
                if log:
                    log(f"{run.end[k]:8.1f} s  {run.duration(k):6.2f} s  {k}")
                for u in users[k]:
                    waiting[u].discard(k)
                    if not waiting[u]:
                        ready.append(u)
            if failure is not None:
                ready = []
    run.wall = time.monotonic() - t0
    if failure is not None:
        k, e = failure
        raise SchedulerError(f"task {k!r} failed: {type(e).__name__}: {e}") from e
    missing = [k for k in tasks if k not in run.results]
    if missing:
        raise SchedulerError(f"{len(missing)} tasks never ran, e.g. {missing[0]!r}")
    return run
