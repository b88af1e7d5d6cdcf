"""Build folders that never lose a result.

A run works in a fresh folder `<target>.running-<stamp>` beside its target (build/<cell> for a
sign-off). Only a run that completes and passes replaces the target; a failed or interrupted run
leaves the target as it was and keeps its own folder as `<target>.failed-<stamp>`. One run per
cell at a time: a lock file in the build folder, held with flock, so it dies with its process.
"""

from __future__ import annotations

import fcntl
import os
import shutil
from datetime import datetime
from pathlib import Path

from odemux.errors import RunBusyError, SetupError
from odemux.tools import file_mode


def writable_folder(path: Path, option: str) -> Path:
    """`path` as a folder that exists or can be made and can be written; checked without leaving
    anything behind. The error names `option`."""
    path = Path(path).expanduser().absolute()
    existing = next(p for p in (path, *path.parents) if p.exists())
    if not existing.is_dir():
        raise SetupError(f"{option} = {path}: {existing} is a file, not a folder; give a folder path")
    try:
        probe = existing / f".odemux-write-test-{os.getpid()}"
        probe.mkdir()
        probe.rmdir()
    except OSError as err:
        raise SetupError(f"{option} = {path}: cannot write in {existing} ({err.strerror}); give a folder you can write") from None
    return path


class CellLock:
    """Exclusive hold of one cell's builds in one build folder, for as long as this process lives."""

    def __init__(self, build_root: Path, cell: str):
        self.path = Path(build_root) / f".{cell}.lock"
        self.cell = cell
        self._fd: int | None = None

    def __enter__(self) -> "CellLock":
        self.path.parent.mkdir(parents=True, exist_ok=True)
        fd = os.open(self.path, os.O_RDWR | os.O_CREAT, file_mode())
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.read(fd, 64).decode(errors="replace").strip() or "?"
            os.close(fd)
            raise RunBusyError(
                f"another odemux run (pid {holder}) is working on cell {self.cell!r} in {self.path.parent}; "
                "wait for it to finish, or give this run another --build folder"
            ) from None
        os.ftruncate(fd, 0)
        os.write(fd, f"{os.getpid()}\n".encode())
        self._fd = fd
        return self

    def __exit__(self, *exc) -> None:
        if self._fd is not None:
            os.close(self._fd)  # closing the descriptor releases the lock
            self._fd = None


class BuildRun:
    """The fresh folder of one run (`work`); `commit()` puts it in place of `target`."""

    def __init__(self, target: Path):
        self.target = Path(target).absolute()
        self.stamp = datetime.now().strftime("%Y%m%d-%H%M%S-%f") + f"-{os.getpid()}"
        self.work = self.target.with_name(f"{self.target.name}.running-{self.stamp}")
        self.failed: Path | None = None
        self._committed = False

    def __enter__(self) -> "BuildRun":
        self.work.mkdir(parents=True)
        return self

    def commit(self) -> Path:
        """Replace the target by this run's folder (the old one is removed only once the new one is in place)."""
        old = self.target.with_name(f".{self.target.name}.old-{self.stamp}")
        if self.target.exists():
            os.rename(self.target, old)
        os.rename(self.work, self.target)
        self._committed = True
        shutil.rmtree(old, ignore_errors=True)
        return self.target

    def __exit__(self, *exc) -> None:
        if not self._committed and self.work.exists():
            self.failed = self.target.with_name(f"{self.target.name}.failed-{self.stamp}")
            os.rename(self.work, self.failed)
