"""Check first, then work: everything a run needs is checked before it creates or removes
anything, and every miss is reported at once, naming the variable, tool or file and what to do.
(The spec, the unmet list, PDK_ROOT and the kit are checked when the spec is loaded.)"""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

from odemux.build import writable_folder
from odemux.errors import OdemuxError, SetupError
from odemux.kit import Kit, python_exe


def _kit_file(path: Path, what: str) -> str | None:
    return None if path.is_file() else f"the kit's {what} {path} is missing: reinstall the kit under PDK_ROOT"


def problems(kit: Kit, tools: tuple[str, ...], needs_python_exe: bool, folders: dict[str, Path]) -> list[str]:
    found = []
    for tool in tools:
        if shutil.which(tool) is None:
            found.append(f"tool '{tool}' is not on PATH: install it (see README) or add its folder to PATH")
    if "ngspice" in tools:
        found.append(_kit_file(kit.spiceinit, "ngspice .spiceinit"))
    if "magic" in tools:
        found.append(_kit_file(kit.magicrc, "Magic rc file"))
    if "netgen" in tools:
        found.append(_kit_file(kit.netgen_setup, "Netgen setup"))
    if "klayout" in tools:
        try:
            import klayout.db  # noqa: F401 - layout checks and the LVS parent view run in this process
        except ImportError:
            found.append(f"the klayout Python module is not importable by {sys.executable}: run scripts/setup.sh")
    if needs_python_exe:
        found += [_kit_file(kit.drc_script, "DRC runner"), _kit_file(kit.lvs_script, "LVS runner")]
        try:
            exe = python_exe()
        except OdemuxError as err:
            found.append(str(err))
        else:
            probe = subprocess.run([exe, "-c", "import klayout.db"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
            if probe.returncode != 0:
                found.append(f"PYTHON_EXE = {exe!r} cannot import the klayout module (exit {probe.returncode}): point PYTHON_EXE "
                             "at the Python that has it (on these machines /opt/eda/bin/python3)")
    for option, folder in folders.items():
        try:
            writable_folder(folder, option)
        except SetupError as err:
            found.append(str(err))
    return [p for p in found if p]


def check(kit: Kit, tools: tuple[str, ...], needs_python_exe: bool, folders: dict[str, Path]) -> None:
    found = problems(kit, tools, needs_python_exe, folders)
    if found:
        raise SetupError("the run cannot start; nothing was created or removed:\n  - " + "\n  - ".join(found))
