"""Parallel workers for corner sweeps: one process, one run folder and one ngspice thread per job.

An interrupt or a failed job stops the pool at once: the workers are terminated (SIGTERM), and
each one kills the tool it was running (tools.run_tool) before it exits, so nothing is orphaned.
"""

from __future__ import annotations

import multiprocessing
import os
import signal
import sys
from typing import Callable, Iterable, TypeVar

from odemux import progress

T = TypeVar("T")
R = TypeVar("R")


def default_workers() -> int:
    """The cores this process may run on (its affinity: `taskset` or a container limits it), not the machine's."""
    return max(1, len(os.sched_getaffinity(0)))


def _stop_on_sigterm() -> None:
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(128 + signal.SIGTERM))
    signal.signal(signal.SIGINT, signal.SIG_IGN)  # the parent decides; it terminates us


class _Indexed:
    def __init__(self, func: Callable):
        self.func = func

    def __call__(self, item: tuple[int, object]) -> tuple[int, object]:
        index, job = item
        return index, self.func(job)


def parallel_map(func: Callable[[T], R], jobs: Iterable[T], workers: int | None = None, label: str = "jobs") -> list[R]:
    """Results in job order. The worker count is a count, never a time limit."""
    jobs = list(jobs)
    count = min(workers or default_workers(), len(jobs)) if jobs else 1
    results: list = [None] * len(jobs)
    if count <= 1:
        for i, job in enumerate(jobs):
            results[i] = func(job)
            progress.count(label, i + 1, len(jobs))
        return results
    pool = multiprocessing.get_context("fork").Pool(count, initializer=_stop_on_sigterm)
    try:
        for done, (index, result) in enumerate(pool.imap_unordered(_Indexed(func), enumerate(jobs)), start=1):
            results[index] = result
            progress.count(label, done, len(jobs))
    except BaseException:
        pool.terminate()
        pool.join()
        raise
    pool.close()
    pool.join()
    return results
