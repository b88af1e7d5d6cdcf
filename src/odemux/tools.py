"""Running external tools: one place that checks the tool exists, logs its output and writes atomically."""

from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path

from odemux.errors import InputFileError, ToolFailedError
from odemux.kit import Kit, require_tool


def run_tool(cmd: list[str], cwd: Path, kit: Kit, log_name: str, check: bool = True) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` with the kit's environment; keep stdout+stderr in cwd/log_name.

    Each run gets a private TMPDIR: KLayout's start-up loads the kit's PCell library, which writes
    and deletes fixed-name files in the temp folder, so parallel runs sharing /tmp race and lose it.
    """
    require_tool(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="odemux_tmp_") as private_tmp:
        env = dict(kit.env(), TMPDIR=private_tmp)
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (cwd / log_name).write_text(proc.stdout + proc.stderr)
    if check and proc.returncode != 0:
        raise ToolFailedError(f"{Path(cmd[0]).name} exited {proc.returncode}; see {cwd / log_name}")
    return proc


def require_file(path: Path, field: str) -> Path:
    """The absolute path of an input file, or an error naming the field."""
    resolved = Path(path).expanduser().resolve()
    if not resolved.is_file():
        raise InputFileError(f"{field} = {str(path)!r}: no such file")
    return resolved


def write_atomic(path: Path, text: str) -> Path:
    """Write text so that a reader never sees a half-written file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as handle:
        handle.write(text)
    os.replace(tmp, path)
    return path
