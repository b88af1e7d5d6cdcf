"""SwitchPair layout: `write_gds(cell, out)` draws the cell with the kit's nmosHV PCells in KLayout.

The drawing itself is in `layout_klayout.py` (run inside KLayout); the floorplan is described there.
"""

from __future__ import annotations

from pathlib import Path

from odemux.cells.switch.cell import PINS, SwitchPair
from odemux.errors import ParameterError
from odemux.layout.run import generate_gds
from odemux.signoff.layout_checks import check_layout

SCRIPT = Path(__file__).with_name("layout_klayout.py")

# Layout limits on top of the kit's: substrate ties run above and below the device row only, so a
# finger must stay short enough that every part of the active is within 20 um of a tie (LU.b).
W_FINGER_MAX_UM = 30.0
DEV_GAP_UM = 0.6  # active to active between a series device and its shunt


def check_layout_params(cell: SwitchPair) -> None:
    """Raise ParameterError (naming the field and the limit) before anything is drawn."""
    for field, mos in (("series", cell.series), ("shunt", cell.shunt)):
        mos.check(field, cell.kit.nmos_hv, even_fingers=True)
        if mos.w_finger > W_FINGER_MAX_UM + 1e-9:
            raise ParameterError(
                f"{field}.w = {mos.w} um gives {mos.w_finger:.4g} um per finger, above the switch layout's "
                f"maximum {W_FINGER_MAX_UM} um (substrate ties within 20 um, LU.b); use more fingers"
            )


def layout_params(cell: SwitchPair) -> dict:
    def mos(m):
        return {"w": round(m.w, 4), "l": round(m.l, 4), "ng": m.ng}

    return {"name": cell.name, "series": mos(cell.series), "shunt": mos(cell.shunt), "dev_gap_um": DEV_GAP_UM}


def write_gds(cell: SwitchPair, out: Path) -> Path:
    """Write the GDS of `cell` (top cell `cell.name`) to `out`, atomically; returns `out`."""
    check_layout_params(cell)
    return generate_gds(
        SCRIPT,
        layout_params(cell),
        Path(out),
        cell.name,
        cell.kit,
        check=lambda gds, top: check_layout(gds, top, PINS),
    )
