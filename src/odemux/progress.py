"""Progress of long steps on stderr: the step, how many of how many are done, and the time so far.

Silent until `start` (the command line starts it); results never depend on it.
"""

from __future__ import annotations

import sys
import time

_label: str | None = None
_t0 = 0.0


def start(label: str) -> None:
    global _label, _t0
    _label, _t0 = label, time.monotonic()


def stop() -> None:
    global _label
    _label = None


def _say(text: str) -> None:
    if _label is not None:
        print(f"{_label} [{time.monotonic() - _t0:7.1f} s] {text}", file=sys.stderr, flush=True)


def step(index: int, total: int, name: str) -> None:
    """Step `index` (1-based) of `total` begins."""
    _say(f"step {index}/{total}: {name}")


def count(name: str, done: int, total: int) -> None:
    """`done` of `total` jobs of `name` are finished; about twenty lines for a long list."""
    if done == total or done == 1 or done % max(1, total // 20) == 0:
        _say(f"{name}: {done}/{total} done")
