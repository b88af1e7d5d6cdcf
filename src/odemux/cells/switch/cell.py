"""SwitchPair dataclass and its netlists.

Two series sg13_hv_nmos (gates on `en`) pass inp/inn to outp/outn; a shunt sg13_hv_nmos on each
output leg (gate on `en_b`) pulls the off leg to vss so coupling through the series switch's
capacitances lands on a low impedance.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from odemux.cells.common import Mos, bind_kit, default_kit_name
from odemux.errors import ParameterError
from odemux.kit import Kit

PINS = ("inp", "inn", "outp", "outn", "en", "en_b", "vss")
TOP = "odemux_switch"
# The layout's limit on top of the kit's: substrate ties run above and below the device row only,
# so a finger must stay short enough that all of its active is within 20 um of a tie (LU.b).
W_FINGER_MAX_UM = 30.0


@dataclass(frozen=True)
class SwitchPair:
    series: Mos
    shunt: Mos
    name: str = TOP
    kit_name: str = field(default_factory=default_kit_name)
    kit: Kit = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        bind_kit(self)

    def validate(self) -> None:
        """Every size against the kit and the layout; the layout re-checks before drawing."""
        for field_name in ("series", "shunt"):
            mos = getattr(self, field_name)
            if not isinstance(mos, Mos):
                raise ParameterError(f"{field_name} = {mos!r}: must be a Mos(w, l, ng)")
            mos.check(field_name, self.kit.nmos_hv, w_finger_max=W_FINGER_MAX_UM)

    # Device list: (instance, drain, gate, source, bulk, device). Both netlists come from it.
    def devices(self) -> list[tuple[str, str, str, str, str, Mos]]:
        return [
            ("series_p", "outp", "en", "inp", "vss", self.series),
            ("series_n", "outn", "en", "inn", "vss", self.series),
            ("shunt_p", "outp", "en_b", "vss", "vss", self.shunt),
            ("shunt_n", "outn", "en_b", "vss", "vss", self.shunt),
        ]

    def spice(self, with_shunts: bool = True) -> str:
        """ngspice subcircuit; without the shunts it shows what isolation the shunts add."""
        model = self.kit.nmos_hv.model
        devices = [dev for dev in self.devices() if with_shunts or not dev[0].startswith("shunt")]
        lines = [f"* {self.name}: differential series switch with shunts ({self.kit_name})", f".subckt {self.name} {' '.join(PINS)}"]
        lines += [m.spice_card(n, d, g, s, b, model) for n, d, g, s, b, m in devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def cdl(self) -> str:
        """CDL for the kit's KLayout LVS: element cards, subckt name = layout top cell."""
        model = self.kit.nmos_hv.model
        lines = [f"* {self.name} CDL for LVS", f".SUBCKT {self.name} {' '.join(PINS)}"]
        lines += [m.cdl_card(n, d, g, s, b, model) for n, d, g, s, b, m in self.devices()]
        lines += [".ENDS", ""]
        return "\n".join(lines)

    def write_gds(self, out: Path) -> Path:
        """GDS drawn with the kit's PCells (see layout.py); written atomically."""
        from odemux.cells.switch.layout import write_gds

        return write_gds(self, out)

    def write_lef(self, gds: Path, run_dir: Path) -> Path:
        """LEF abstract of this cell's GDS, written by Magic."""
        from odemux.cells.switch.flow import FLOW
        from odemux.signoff.magic import lef

        return lef(gds, self.name, run_dir, self.kit, FLOW.lef_pins)
