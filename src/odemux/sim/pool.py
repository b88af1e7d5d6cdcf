"""Parallel workers for corner sweeps: one process, one run folder and one ngspice thread per job."""

from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from typing import Callable, Iterable, TypeVar

T = TypeVar("T")
R = TypeVar("R")


def default_workers() -> int:
    return max(1, os.cpu_count() or 1)


def parallel_map(func: Callable[[T], R], jobs: Iterable[T], workers: int | None = None) -> list[R]:
    """Results in job order. The worker count is a count, never a time limit."""
    jobs = list(jobs)
    workers = min(workers or default_workers(), len(jobs)) if jobs else 1
    if workers <= 1:
        return [func(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(func, jobs))
