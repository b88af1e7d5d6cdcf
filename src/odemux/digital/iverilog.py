"""Icarus Verilog runs: the RTL, and a routed gate netlist with the kit's standard-cell models.

The kit's cell models do not parse in iverilog ("ifnone with an edge-sensitive path is not
supported", a known kit problem). A simulation-only copy with each `ifnone` condition and the
path it guards removed is made in the run's build folder (never committed: it is kit material);
the removed paths carry zero delay, as the rest of the specify blocks do.
"""

from __future__ import annotations

import re
from pathlib import Path

from odemux.errors import ToolFailedError
from odemux.kit import Kit
from odemux.tools import run_tool, write_atomic

IFNONE = re.compile(r"^\s*ifnone\s*\n[^\n]*\n", re.M)


def stdcell_models(kit: Kit, folder: Path) -> list[Path]:
    """The kit's cell models as iverilog reads them: the cells without their ifnone paths, and the
    primitives they use, copied into `folder`."""
    cells = kit.stdcell_file("verilog")
    text, removed = IFNONE.subn("", cells.read_text())
    if removed == 0:
        raise ToolFailedError(f"{cells}: no ifnone paths found; the kit's models changed, check this copy's reason")
    primitives = cells.with_name("sg13g2_udp.v")
    return [write_atomic(folder / cells.name, text), write_atomic(folder / primitives.name, primitives.read_text())]


def simulate(sources: list[Path], top: str, folder: Path, kit: Kit) -> str:
    """Compile `sources` with `top` as the root module and run it; its printed lines."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "sim.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(binary.absolute()), *(str(s.absolute()) for s in sources)],
             folder, kit, "iverilog.log")
    proc = run_tool(["vvp", "-n", str(binary.absolute())], folder, kit, "vvp.log")
    return proc.stdout
