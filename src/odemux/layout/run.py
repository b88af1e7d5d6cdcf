"""Python side of layout generation: run a KLayout generator script, check its GDS, publish it.

The script runs as `klayout -zz -r <script> -rd params=<json> -rd out=<tmp gds> -rd pypath=<src>`
with the kit's environment (KLAYOUT_PATH points at the kit so the SG13_dev PCells load). The GDS is
written into a private temporary folder beside `out` and renamed onto `out` only after it passed
the checks, so a failure never leaves a partial or stale result under `out`.
"""

from __future__ import annotations

import json
import os
import shutil
import tempfile
from pathlib import Path
from typing import Callable, Iterable

import odemux
from odemux.errors import ToolFailedError
from odemux.kit import Kit
from odemux.tools import run_tool

SRC_DIR = Path(odemux.__file__).resolve().parents[1]

# stderr lines that mean a PCell or script raised even when KLayout exited 0
_ERROR_MARKERS = ("Traceback (most recent call last)", "odemux-layout-error", "ERROR:")


def generate_gds(
    script: Path,
    params: dict,
    out: Path,
    top: str,
    kit: Kit,
    check: Callable[[Path, str], Iterable[str]] | None = None,
) -> Path:
    """Run `script` in KLayout and move its GDS to `out`; `check(gds, top)` returns problems."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(dir=out.parent, prefix=f".{out.name}."))
    try:
        params_file = work / "params.json"
        params_file.write_text(json.dumps(params, indent=1))
        tmp_gds = work / out.name
        cmd = [
            "klayout", "-zz", "-r", str(script),
            "-rd", f"params={params_file}",
            "-rd", f"out={tmp_gds}",
            "-rd", f"pypath={SRC_DIR}",
        ]
        proc = run_tool(cmd, work, kit, "klayout.txt", check=False)
        text = proc.stdout + proc.stderr
        if proc.returncode != 0 or any(m in text for m in _ERROR_MARKERS) or not tmp_gds.is_file():
            tail = "\n".join(text.strip().splitlines()[-12:])
            raise ToolFailedError(
                f"klayout generator {script.name} for {top!r} failed (exit {proc.returncode}, "
                f"GDS {'written' if tmp_gds.is_file() else 'not written'}):\n{tail}"
            )
        _check_top(tmp_gds, top)
        if check is not None:
            problems = list(check(tmp_gds, top))
            if problems:
                raise ToolFailedError(f"generated layout of {top!r} fails its checks: " + "; ".join(problems))
        os.replace(tmp_gds, out)
        return out
    finally:
        shutil.rmtree(work, ignore_errors=True)


def _check_top(gds: Path, top: str) -> None:
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    tops = [c.name for c in layout.top_cells()]
    if tops != [top]:
        raise ToolFailedError(f"{gds.name}: top cells {tops}, expected exactly [{top!r}]")
    if layout.top_cell().bbox().empty():
        raise ToolFailedError(f"{gds.name}: top cell {top!r} is empty")
