"""SwitchPair layout: `write_gds(cell, out)` draws the cell with the kit's nmosHV PCells in KLayout.

The drawing itself is in `layout_klayout.py` (run inside KLayout); the floorplan is described there.
"""

from __future__ import annotations

from pathlib import Path

from odemux.cells.switch.cell import PINS, SwitchPair
from odemux.layout.run import generate_gds
from odemux.signoff.layout_checks import check_layout

SCRIPT = Path(__file__).with_name("layout_klayout.py")
DEV_GAP_UM = 0.6  # active to active between a series device and its shunt


def layout_params(cell: SwitchPair) -> dict:
    def mos(m):
        return {"w": round(m.w, 4), "l": round(m.l, 4), "ng": m.ng}

    return {"name": cell.name, "series": mos(cell.series), "shunt": mos(cell.shunt), "dev_gap_um": DEV_GAP_UM}


def write_gds(cell: SwitchPair, out: Path) -> Path:
    """Write the GDS of `cell` (top cell `cell.name`) to `out`, atomically; returns `out`."""
    cell.validate()  # again: a frozen cell can still be altered with object.__setattr__
    return generate_gds(
        SCRIPT,
        layout_params(cell),
        Path(out),
        cell.name,
        cell.kit,
        check=lambda gds, top: check_layout(gds, top, PINS),
    )
