"""MillerOta layout: `write_gds(cell, out)` draws the cell with the kit's PCells in KLayout.

The drawing itself is in `layout_klayout.py` (run inside KLayout); the floorplan is described there.
"""

from __future__ import annotations

from pathlib import Path

from odemux.cells.ota.cell import DUMMY_FINGERS, PINS, MillerOta
from odemux.layout.run import generate_gds
from odemux.signoff.layout_checks import check_layout

SCRIPT = Path(__file__).with_name("layout_klayout.py")


def layout_params(cell: MillerOta) -> dict:
    def mos(m):
        return {"w": round(m.w, 4), "l": round(m.l, 4), "ng": m.ng}

    sizes = {name: mos(getattr(cell, name)) for name in ("pair", "load", "tail", "driver", "source", "bias")}
    return {"name": cell.name, **sizes, "cc": {"w": cell.cc.w, "l": cell.cc.l}, "rz": {"w": cell.rz.w, "l": cell.rz.l},
            "dummy_fingers": DUMMY_FINGERS}


def write_gds(cell: MillerOta, out: Path) -> Path:
    """Write the GDS of `cell` (top cell `cell.name`) to `out`, atomically; returns `out`."""
    cell.validate()  # again: a frozen cell can still be altered with object.__setattr__
    return generate_gds(SCRIPT, layout_params(cell), Path(out), cell.name, cell.kit,
                        check=lambda gds, top: check_layout(gds, top, PINS))
