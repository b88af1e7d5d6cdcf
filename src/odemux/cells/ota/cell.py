"""MillerOta dataclass and its netlists.

First stage: a PMOS input pair (in_n on inn, in_p on inp) with its bulk on the common source, so
no body effect, into an NMOS current mirror (load). The PMOS pair keeps the OTA linear down to the
0.275 V input common mode of a channel whose switch is off, where an NMOS pair would be cut off.
Second stage: an NMOS common source (driver) with a PMOS current source (source). Miller
compensation: rz (rppd) in series with cc (cap_cmim) from the first stage's output x to out; the
cap's bottom plate, with the larger parasitic to substrate, sits on the low-impedance out.
Bias: a PMOS diode (bias) on the ibias pin mirrors the reference into the tail and the source;
the reference current flows OUT of the ibias pin into an external sink.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from odemux.cells.common import Cmim, Mos, Rppd, bind_kit, default_kit_name, is_real
from odemux.errors import ParameterError
from odemux.kit import Kit

PINS = ("inp", "inn", "out", "vdd", "vss", "ibias")
TOP = "odemux_ota"
BIAS_SENSE = "out of pin"  # the reference current leaves the ibias pin (the PMOS diode sources it)
# The reference current the bias pin accepts: below 1 uA junction leakage at 125 C (~nA per device)
# is no longer small against it; above 100 uA the reference alone would cost a tenth of the
# channel's 1 mA budget.
IBIAS_RANGE = (1e-6, 100e-6)

# Field -> (device polarity, role). The order is the netlist's, so Monte Carlo draws follow it.
MOS_FIELDS = {
    "pair": ("pmos", "input pair, each side"),
    "load": ("nmos", "first-stage mirror, each side"),
    "tail": ("pmos", "tail current source"),
    "driver": ("nmos", "second-stage common source"),
    "source": ("pmos", "second-stage current source"),
    "bias": ("pmos", "bias diode on the ibias pin"),
}
# What the layout asks of a finger count (every device has its sources on both outer edges).
FINGER_MULTIPLE = {
    "pair": (4, "each side splits into two cross-quad halves of an even finger count"),
    "load": (4, "the two sides' drains interleave as A B B A in one row"),
}
# A dummy at each end of the cross-quad's two rows, of 2 pair fingers, with every terminal on the
# pair's well (tail): it stays off, and the kit's LVS drops a device whose terminals are all on one
# net from the layout's netlist, so neither netlist lists the dummies.
DUMMY_FINGERS = 2


@dataclass(frozen=True)
class MillerOta:
    pair: Mos
    load: Mos
    tail: Mos
    driver: Mos
    source: Mos
    bias: Mos
    cc: Cmim
    rz: Rppd
    ibias: float  # A, the reference current, out of the ibias pin
    name: str = TOP
    kit_name: str = field(default_factory=default_kit_name)
    kit: Kit = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        bind_kit(self)

    def validate(self) -> None:
        """Every size against the kit: MOS minimums and the finger counts the layout needs
        (FINGER_MULTIPLE), the cmim's side and area, the rppd's width and length, and the bias
        current's range."""
        for name, (polarity, _) in MOS_FIELDS.items():
            mos = getattr(self, name)
            if not isinstance(mos, Mos):
                raise ParameterError(f"{name} = {mos!r}: must be a Mos(w, l, ng)")
            mos.check(name, self.kit.pmos_hv if polarity == "pmos" else self.kit.nmos_hv, *FINGER_MULTIPLE.get(name, ()))
        if not isinstance(self.cc, Cmim):
            raise ParameterError(f"cc = {self.cc!r}: must be a Cmim(w, l)")
        self.cc.check("cc", self.kit.cmim)
        if not isinstance(self.rz, Rppd):
            raise ParameterError(f"rz = {self.rz!r}: must be a Rppd(w, l)")
        self.rz.check("rz", self.kit.rppd)
        low, high = IBIAS_RANGE
        if not is_real(self.ibias) or not low <= self.ibias <= high:
            raise ParameterError(f"ibias = {self.ibias!r} A is outside the bias pin's range {low:g} to {high:g} A")
        object.__setattr__(self, "ibias", float(self.ibias))

    def mos_devices(self) -> list[tuple[str, str, str, str, str, Mos, str]]:
        """(instance, drain, gate, source, bulk, size, model) of every transistor."""
        n, p = self.kit.nmos_hv.model, self.kit.pmos_hv.model
        return [
            ("in_n", "mir", "inn", "tail", "tail", self.pair, p),
            ("in_p", "x", "inp", "tail", "tail", self.pair, p),
            ("load_d", "mir", "mir", "vss", "vss", self.load, n),
            ("load_o", "x", "mir", "vss", "vss", self.load, n),
            ("tail", "tail", "ibias", "vdd", "vdd", self.tail, p),
            ("driver", "out", "x", "vss", "vss", self.driver, n),
            ("source", "out", "ibias", "vdd", "vdd", self.source, p),
            ("bias", "ibias", "ibias", "vdd", "vdd", self.bias, p),
        ]

    def spice(self) -> str:
        """ngspice subcircuit; every device carries mm_ok=1 so Monte Carlo draws its mismatch."""
        lines = [f"* {self.name}: two-stage Miller OTA ({self.kit_name}); ibias: {self.ibias * 1e6:g} uA {BIAS_SENSE}",
                 f".subckt {self.name} {' '.join(PINS)}"]
        lines += [m.spice_card(i, d, g, s, b, model) for i, d, g, s, b, m, model in self.mos_devices()]
        lines += [self.rz.spice_card("rz", "x", "cz", "vss", self.kit.rppd.model),
                  self.cc.spice_card("cc", "cz", "out", self.kit.cmim.model),
                  f".ends {self.name}", ""]
        return "\n".join(lines)

    def cdl(self) -> str:
        """CDL for the kit's KLayout LVS: element cards, subckt name = layout top cell."""
        lines = [f"* {self.name} CDL for LVS", f".SUBCKT {self.name} {' '.join(PINS)}"]
        lines += [m.cdl_card(i, d, g, s, b, model) for i, d, g, s, b, m, model in self.mos_devices()]
        lines += [self.rz.cdl_card("rz", "x", "cz", "vss", self.kit.rppd.model),
                  self.cc.cdl_card("cc", "cz", "out", self.kit.cmim.model),
                  ".ENDS", ""]
        return "\n".join(lines)

    def write_gds(self, out: Path) -> Path:
        """GDS drawn with the kit's PCells (see layout_klayout.py), written atomically."""
        from odemux.cells.ota.layout import write_gds

        return write_gds(self, out)

    def write_lef(self, gds: Path, run_dir: Path) -> Path:
        """LEF abstract of this cell's GDS, written by Magic."""
        from odemux.cells.ota.flow import FLOW
        from odemux.signoff.magic import lef

        return lef(gds, self.name, run_dir, self.kit, FLOW.lef_pins)
