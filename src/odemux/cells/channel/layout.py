"""Channel layout: `write_gds(cell, out)` places the switch's and the OTA's own layouts (drawn by
their generators from the channel's block sizes, as they are signed off) and draws the resistor
arrays and the wiring around them in KLayout.

The drawing itself is in `layout_klayout.py` (run inside KLayout); the floorplan is described there.
"""

from __future__ import annotations

import tempfile
from pathlib import Path

from odemux.cells.channel.cell import PINS, Channel
from odemux.errors import ParameterError
from odemux.layout.run import generate_gds
from odemux.signoff.layout_checks import check_layout

SCRIPT = Path(__file__).with_name("layout_klayout.py")
# Each resistor pair's array: A and B alternate between a dummy unit at each end; (amp end, far end) of each.
ARRAY_NETS = {"feedback": {"A": ("amp_n", "out"), "B": ("amp_p", "vref")},   # R2, R4
              "input": {"A": ("amp_n", "sw_p"), "B": ("amp_p", "sw_n")}}     # R1, R3


def interleaved(units: int) -> str:
    """One array's order: A B A B ... (units of each) between two dummies."""
    return "D" + "AB" * units + "D"


def layout_params(cell: Channel, switch_gds: Path, ota_gds: Path) -> dict:
    return {"name": cell.name, "unit": {"w": cell.r_in.w, "l": cell.r_in.l},
            "orders": {"feedback": interleaved(cell.r_fb.segments), "input": interleaved(cell.r_in.segments)},
            "nets": ARRAY_NETS, "switch_gds": str(switch_gds), "switch_name": cell.switch.name,
            "ota_gds": str(ota_gds), "ota_name": cell.ota.name}


def write_gds(cell: Channel, out: Path) -> Path:
    """Write the GDS of `cell` (top cell `cell.name`, the blocks as child cells) to `out`,
    atomically; returns `out`."""
    cell.validate()  # again: a frozen cell can still be altered with object.__setattr__
    if cell.r_in.unit != cell.r_fb.unit:
        raise ParameterError(f"r_in {cell.r_in.w} x {cell.r_in.l} um and r_fb {cell.r_fb.w} x {cell.r_fb.l} um: the layout draws "
                             "both resistors from one rppd unit, so their w and l must be equal")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=f".{out.name}.blocks.") as blocks:
        switch_gds = cell.switch.write_gds(Path(blocks) / f"{cell.switch.name}.gds")
        ota_gds = cell.ota.write_gds(Path(blocks) / f"{cell.ota.name}.gds")
        return generate_gds(SCRIPT, layout_params(cell, switch_gds, ota_gds), out, cell.name, cell.kit,
                            check=lambda gds, top: check_layout(gds, top, PINS))
