"""Netgen as a second LVS engine beside the kit's KLayout deck.

`lvs(layout_netlist, cdl, top, run_dir, kit)` compares Magic's device netlist of a layout
(magic.lvs_netlist) with the CDL through the kit's Netgen setup. Two things are made alike first,
as the KLayout deck has them: the CDL's element cards (M, R, C) become calls of the kit's
subcircuits, as Magic writes them; and a layout device whose every terminal sits on one net (an
end dummy tied off, which KLayout drops and no CDL lists) is left out, counted in `dropped`.
Netgen exits 0 whatever it found: the verdict is read from its report (a unique match, and no
property errors).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from odemux.errors import ToolFailedError
from odemux.kit import Kit
from odemux.signoff.magic import base_net, logical_lines
from odemux.tools import require_file, run_tool, write_atomic

MATCH = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


@dataclass(frozen=True)
class NetgenLvs:
    match: bool
    dropped: int  # layout devices with every terminal on one net
    reasons: list[str]


def schematic_of_cdl(cdl: str) -> str:
    """The CDL with each M, R and C card a call of the kit subcircuit it names (an X card)."""
    return "\n".join("X" + line if line[:1].upper() in "MRC" else line for line in cdl.splitlines()) + "\n"


def without_tied_devices(netlist: str, models: tuple[str, ...]) -> tuple[str, int]:
    """The netlist without the calls of `models` whose terminals all sit on one net, and how many."""
    kept, dropped = [], 0
    for line in logical_lines(netlist):
        words = line.split()
        at = next((i for i, w in enumerate(words) if w in models), None)
        if words[0][0] in "Xx" and at is not None and len({base_net(w) for w in words[1:at]}) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def lvs(layout_netlist: Path, cdl: Path, top: str, run_dir: Path, kit: Kit) -> NetgenLvs:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    models = (kit.nmos_hv.model, kit.pmos_hv.model, kit.rppd.model, kit.cmim.model)
    layout, dropped = without_tied_devices(require_file(layout_netlist, "layout netlist").read_text(), models)
    write_atomic(run_dir / "layout.spice", layout)
    write_atomic(run_dir / "schematic.spice", schematic_of_cdl(require_file(cdl, "cdl").read_text()))
    report = run_dir / "netgen.out"
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"layout.spice {top}", f"schematic.spice {top}", str(kit.netgen_setup), report.name]
    run_tool(cmd, run_dir, kit, "netgen.log", check=False)
    if not report.is_file():
        raise ToolFailedError(f"Netgen wrote no report; see {run_dir / 'netgen.log'}")
    text = report.read_text()
    match = MATCH in text and PROPERTY_ERRORS not in text
    reasons = [] if match else [line.strip() for line in text.splitlines()
                                if "Mismatch" in line or "do not match" in line or "Property errors" in line][:8]
    return NetgenLvs(match, dropped, reasons)
