"""Running external tools: one place that checks the tool exists, logs its output and writes atomically."""

from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path

from odemux.errors import ToolFailedError
from odemux.kit import Kit, require_tool


def run_tool(
    cmd: list[str], cwd: Path, kit: Kit, log_name: str, check: bool = True, env: dict[str, str] | None = None
) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` with the kit's environment (plus `env` overrides); keep stdout+stderr in cwd/log_name."""
    require_tool(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = kit.env()
    full_env.update(env or {})
    proc = subprocess.run(cmd, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (cwd / log_name).write_text(proc.stdout + proc.stderr)
    if check and proc.returncode != 0:
        raise ToolFailedError(f"{Path(cmd[0]).name} exited {proc.returncode}; see {cwd / log_name}")
    return proc


def write_atomic(path: Path, text: str) -> Path:
    """Write text so that a reader never sees a half-written file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as handle:
        handle.write(text)
    os.replace(tmp, path)
    return path
