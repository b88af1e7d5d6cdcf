"""Running external tools: one place that checks the tool exists, logs its output, and never
leaves a tool running when the run is interrupted; and writing files atomically."""

from __future__ import annotations

import os
import signal
import subprocess
import tempfile
import threading
from pathlib import Path

from odemux.errors import InputFileError, ToolFailedError
from odemux.kit import Kit, require_tool


def run_tool(cmd: list[str], cwd: Path, kit: Kit, log_name: str, check: bool = True) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` with the kit's environment; keep stdout+stderr in cwd/log_name.

    Each run gets a private TMPDIR: KLayout's start-up loads the kit's PCell library, which writes
    and deletes fixed-name files in the temp folder, so parallel runs sharing /tmp race and lose it.
    The tool runs in a process group of its own (the kit's DRC runner starts KLayout as a child):
    if this process is interrupted, the whole group is killed before the interrupt goes on.
    """
    require_tool(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="odemux_tmp_") as private_tmp:
        env = dict(kit.env(), TMPDIR=private_tmp)
        # Popen returns only once the tool has started; an interrupt landing inside it would leave
        # the tool running with no handle to stop it, so interrupts wait until the handle exists.
        held: list[int] = []
        previous = _hold_interrupts(held)
        try:
            proc = subprocess.Popen(
                cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                text=True, start_new_session=True,
            )
        finally:
            _release_interrupts(previous)
        try:
            for signum in held:
                signal.raise_signal(signum)
            stdout, stderr = proc.communicate()
        except BaseException:
            _kill_group(proc)
            raise
    (cwd / log_name).write_text(stdout + stderr)
    if check and proc.returncode != 0:
        raise ToolFailedError(f"{Path(cmd[0]).name} exited {proc.returncode}; see {cwd / log_name}")
    return subprocess.CompletedProcess(cmd, proc.returncode, stdout, stderr)


INTERRUPTS = (signal.SIGINT, signal.SIGTERM)


def _hold_interrupts(held: list[int]) -> dict:
    """Record SIGINT and SIGTERM in `held` instead of acting on them (main thread only, where
    handlers live); returns the handlers to put back."""
    if threading.current_thread() is not threading.main_thread():
        return {}
    return {signum: signal.signal(signum, lambda number, frame: held.append(number)) for signum in INTERRUPTS}


def _release_interrupts(previous: dict) -> None:
    for signum, handler in previous.items():
        signal.signal(signum, handler)


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


def require_file(path: Path, field: str) -> Path:
    """The absolute path of an input file, or an error naming the field."""
    resolved = Path(path).expanduser().resolve()
    if not resolved.is_file():
        raise InputFileError(f"{field} = {str(path)!r}: no such file")
    return resolved


def file_mode() -> int:
    """What open() would give a new file here: 0666 less the umask (0644 under the usual 022)."""
    umask = os.umask(0)
    os.umask(umask)
    return 0o666 & ~umask


def write_atomic(path: Path, text: str | bytes) -> Path:
    """Write text (or bytes) so that a reader never sees a half-written file; ordinary permissions."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        os.fchmod(fd, file_mode())  # mkstemp makes 0600 files
        with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as handle:
            handle.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path
