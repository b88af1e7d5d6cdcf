"""A second cell for the tests only: an rppd divider with no layout. It shows that the chain, the
command line and the report serve any cell that implements the CellFlow protocol."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from odemux.cells.base import FlowDefaults
from odemux.cells.common import check_cell_name, crosscheck, default_kit_name, is_real
from odemux.errors import ParameterError
from odemux.kit import Corner, Kit, get_kit
from odemux.sim.ngspice import Dut, corner_fields, fill, run_deck
from odemux.tools import write_atomic

PORTS = ("top", "mid", "bot")
DECK = """* divider ratio: DC operating point and 1 kHz AC, 1 V across
.lib cornerRES.lib {{res}}
.temp {{temp}}
.option num_threads=1
.option rshunt=1e12
.include dut.spice
V1 top 0 DC 1 AC 1
Xdut top mid 0 {{cell}}
.control
op
let dc_ratio = v(mid)
echo RESULT dc_ratio $&dc_ratio
ac lin 1 1k 1k
let ac_ratio = mag(v(mid))
echo RESULT ac_ratio $&ac_ratio
quit
.endc
.end
"""


@dataclass(frozen=True)
class Divider:
    l_top: float
    l_bot: float
    w: float = 1.0
    name: str = "toy_divider"
    kit_name: str = field(default_factory=default_kit_name)

    def __post_init__(self) -> None:
        check_cell_name(self.name)
        for name in ("l_top", "l_bot", "w"):
            value = getattr(self, name)
            if not is_real(value) or value < 0.5:
                raise ParameterError(f"{name} = {value!r}: must be a number of at least 0.5 um")
        get_kit(self.kit_name)

    def _cards(self, prefix: str) -> list[str]:
        return [f"{prefix}top top mid bot rppd w={self.w}u l={self.l_top}u b=0 m=1",
                f"{prefix}bot mid bot bot rppd w={self.w}u l={self.l_bot}u b=0 m=1"]

    def spice(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(PORTS)}", *self._cards("X"), f".ends {self.name}", ""])

    def cdl(self) -> str:
        return "\n".join([f".SUBCKT {self.name} {' '.join(PORTS)}", *self._cards("R"), ".ENDS", ""])


@dataclass
class DividerSizing:
    cell: Divider

    def report(self) -> str:
        return f"divider: l_top = {self.cell.l_top} um, l_bot = {self.cell.l_bot} um; hand ratio {self.ratio():.4f}\n"

    def ratio(self) -> float:
        return self.cell.l_bot / (self.cell.l_top + self.cell.l_bot)  # equal widths, end resistance ignored

    def hand_figures(self) -> dict[str, dict[str, float]]:
        from odemux.spec import current

        return {c.name: {"divider.ratio": self.ratio()} for c in current().corner_set("short")}

    def simulated_figures(self) -> dict[str, dict[str, float]]:
        return {}  # the toy's only check is the chain's own bench


class DividerFlow(FlowDefaults):
    name = "divider"
    cell_type = Divider
    ports = PORTS
    has_layout = False
    lef_pins: dict = {}
    crosscheck_note = "The DC ratio against the 1 kHz AC ratio."

    def size(self, run_root: Path, workers: int | None, given: Divider | None = None, **layout_feedback) -> DividerSizing:
        return DividerSizing(given or Divider(l_top=20.0, l_bot=20.0))

    def layout_feedback(self, gds: Path, cell: Divider, run_dir: Path, kit: Kit) -> dict:
        return {}

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, signoff_set: bool = True) -> dict:
        deck = fill(DECK, dict(corner_fields(corner), cell=dut.cell))
        result = run_deck(deck, run_dir, kit, {"dut.spice": dut.netlist})
        return {"rows": {"divider.ratio": result["dc_ratio"]},
                "crosschecks": [crosscheck("ratio", "V/V", "DC / 1 kHz", result["dc_ratio"], result["ac_ratio"], 1e-6)]}

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        return [write_atomic(folder / c.name / "ratio.cir", fill(DECK, dict(corner_fields(c), cell="toy_divider"))) for c in corners]


FLOW = DividerFlow()
