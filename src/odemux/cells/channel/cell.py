"""Channel dataclass and its netlists.

One demultiplexer channel: the SwitchPair passes the multiplexed input to the MillerOta, wired as
a difference amplifier with rppd resistors. R1 runs from the switch's outp to the OTA's inverting
input and R2 from the output back to it; R3 runs from outn to the non-inverting input and R4 from
there to vref. R3 = R1 and R4 = R2, so out = vref - (R2/R1) (v(outp) - v(outn)).
Both resistors are chains of one unrolled rppd unit (R2 = five units where R1 is one), so their
ratio holds over the sheet, head and temperature corners. With the switch off its shunts hold
outp and outn at vss, the OTA's inputs fall to vref R1/(R1 + R2) and the output stays at vref.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from odemux.cells.common import RppdChain, bind_kit, default_kit_name
from odemux.cells.ota.cell import PINS as OTA_PINS
from odemux.cells.ota.cell import MillerOta
from odemux.cells.switch.cell import PINS as SWITCH_PINS
from odemux.cells.switch.cell import SwitchPair
from odemux.errors import ParameterError
from odemux.kit import Kit

PINS = ("inp", "inn", "en", "en_b", "vref", "out", "vdd", "vss", "ibias")
TOP = "odemux_channel"
# The loop-gain bench opens the loop between out and R2's output end: the netlist variant
# <name>_loop has R2 end on an extra pin `fb` (the probe sits between out and fb).
LOOP_PINS = (*PINS, "fb")


@dataclass(frozen=True)
class Channel:
    switch: SwitchPair
    ota: MillerOta
    r_in: RppdChain  # R1 = R3
    r_fb: RppdChain  # R2 = R4
    name: str = TOP
    kit_name: str = field(default_factory=default_kit_name)
    kit: Kit = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        bind_kit(self)

    def validate(self) -> None:
        """Each block as its own dataclass checked it, on this channel's kit; the resistor chains
        against the kit's rppd; names that cannot clash in one netlist."""
        for name, kind in (("switch", SwitchPair), ("ota", MillerOta)):
            block = getattr(self, name)
            if not isinstance(block, kind):
                raise ParameterError(f"{name} = {block!r}: must be a {kind.__name__}")
            if block.kit_name != self.kit_name:
                raise ParameterError(f"{name}.kit_name = {block.kit_name!r}: the channel is on kit {self.kit_name!r}")
        names = [self.name, self.switch.name, self.ota.name, self.loop_name]
        if len(set(names)) != len(names):
            raise ParameterError(f"name = {self.name!r}: the channel, its switch {self.switch.name!r} and its OTA {self.ota.name!r} need distinct names")
        for name in ("r_in", "r_fb"):
            chain = getattr(self, name)
            if not isinstance(chain, RppdChain):
                raise ParameterError(f"{name} = {chain!r}: must be a RppdChain(w, l, segments)")
            chain.check(name, self.kit.rppd)

    @property
    def loop_name(self) -> str:
        return f"{self.name}_loop"

    def _body(self, fb: str, cards: str) -> list[str]:
        """The channel's instances; R2's output end on net `fb` (out, or the loop variant's pin)."""
        rppd = self.kit.rppd.model
        chains = getattr(RppdChain, cards)
        sw = dict(zip(SWITCH_PINS, ("inp", "inn", "sw_p", "sw_n", "en", "en_b", "vss")))
        ota = dict(zip(OTA_PINS, ("amp_p", "amp_n", "out", "vdd", "vss", "ibias")))
        return [
            f"Xswitch {' '.join(sw[p] for p in SWITCH_PINS)} {self.switch.name}",
            *chains(self.r_in, "r1", "sw_p", "amp_n", "vss", rppd),
            *chains(self.r_fb, "r2", fb, "amp_n", "vss", rppd),
            *chains(self.r_in, "r3", "sw_n", "amp_p", "vss", rppd),
            *chains(self.r_fb, "r4", "vref", "amp_p", "vss", rppd),
            f"Xota {' '.join(ota[p] for p in OTA_PINS)} {self.ota.name}",
        ]

    def spice(self) -> str:
        """ngspice: the switch's and the OTA's subcircuits, then the channel's; every device carries mm_ok=1."""
        lines = [self.switch.spice().rstrip(), self.ota.spice().rstrip(),
                 f"* {self.name}: demultiplexer channel ({self.kit_name}), gain -R2/R1",
                 f".subckt {self.name} {' '.join(PINS)}", *self._body("out", "spice_cards"), f".ends {self.name}", ""]
        return "\n".join(lines)

    def loop_spice(self) -> str:
        """The loop-gain variant of the channel's own subcircuit (name loop_name, pins LOOP_PINS):
        R2's output end on pin fb. It uses the block subcircuits spice() defines."""
        lines = [f"* {self.loop_name}: {self.name} with its loop opened between out and R2 (pin fb), for the loop-gain bench",
                 f".subckt {self.loop_name} {' '.join(LOOP_PINS)}", *self._body("fb", "spice_cards"), f".ends {self.loop_name}", ""]
        return "\n".join(lines)

    def cdl(self) -> str:
        """CDL for the kit's KLayout LVS: the blocks' subcircuits, then the channel (rppd as R cards)."""
        lines = [self.switch.cdl().rstrip(), self.ota.cdl().rstrip(), f"* {self.name} CDL for LVS",
                 f".SUBCKT {self.name} {' '.join(PINS)}", *self._body("out", "cdl_cards"), ".ENDS", ""]
        return "\n".join(lines)

    def write_gds(self, out: Path) -> Path:
        """The channel's GDS: the blocks' own layouts placed, the resistor arrays and wiring drawn."""
        from odemux.cells.channel.layout import write_gds

        return write_gds(self, out)
