"""RingCounter: the controller's RTL and its timing constraints, both written from data.

One flip-flop per channel, one of them high: on each rising clk the high bit moves from sel[k]
to sel[k+1] (and from sel[N-1] back to sel[0]), so channel k is on during slot k of every frame.
An active-low rst_n loads slot 0. The clock period is one slot of the spec's multiplex point.
"""

from __future__ import annotations

import numbers
from dataclasses import dataclass, field

from odemux.cells.common import check_cell_name, default_kit_name
from odemux.errors import ParameterError
from odemux.kit import Kit, get_kit
from odemux.spec import Digital, Multiplex

TOP = "odemux_controller"
# More flip-flops than the die the spec gives can hold; the ring grows one flop per channel.
CHANNELS_MAX = 64
POWER_PINS = ("VDD", "VSS")


@dataclass(frozen=True)
class RingCounter:
    channels: int = field(default_factory=lambda: _spec_channels())
    name: str = TOP
    kit_name: str = field(default_factory=default_kit_name)
    kit: Kit = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        check_cell_name(self.name)
        if isinstance(self.channels, bool) or not isinstance(self.channels, numbers.Integral) or not 2 <= self.channels <= CHANNELS_MAX:
            raise ParameterError(f"channels = {self.channels!r}: must be a whole number of channels from 2 to {CHANNELS_MAX}")
        object.__setattr__(self, "channels", int(self.channels))
        object.__setattr__(self, "kit", get_kit(self.kit_name))

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(f"sel[{k}]" for k in range(self.channels))

    @property
    def ports(self) -> tuple[str, ...]:
        """The subcircuit's pins in the order the flow's CDL writes them."""
        return ("clk", "rst_n", *self.outputs, *POWER_PINS)

    def verilog(self) -> str:
        n = self.channels
        return "\n".join([
            f"// {self.name}: one-hot ring counter of {n} slots; sel[k] is high during slot k.",
            "// rst_n (active low) loads slot 0; each rising clk moves the high bit to the next slot.",
            f"module {self.name} (",
            "  input  wire clk,",
            "  input  wire rst_n,",
            f"  output wire [{n - 1}:0] sel",
            ");",
            f"  reg [{n - 1}:0] slot;",
            "  always @(posedge clk or negedge rst_n)",
            f"    if (!rst_n) slot <= {n}'d1;",
            f"    else        slot <= {{slot[{n - 2}:0], slot[{n - 1}]}};",
            "  assign sel = slot;",
            "endmodule",
            "",
        ])


def _spec_channels() -> int:
    from odemux.spec import current

    return current().multiplex.channels


def period_ns(mux: Multiplex, channels: int) -> float:
    """One slot: each of `channels` channels takes one slot of every frame (1 / channel_rate)."""
    return 1e9 / (mux.channel_rate * channels)


def sdc(cell: RingCounter, digital: Digital, mux: Multiplex) -> str:
    """The SDC, every number from the spec: the period is one slot, the I/O delays are its shares."""
    period = period_ns(mux, cell.channels)
    outputs = "{sel[*]}"
    return "\n".join([
        f"# {cell.name}: constraints written from the spec's `digital` and `multiplex` (times in ns, loads in pF)",
        f"current_design {cell.name}",
        f"create_clock -name clk -period {period:.6g} [get_ports clk]",
        f"set_clock_uncertainty {digital.clock_uncertainty:.6g} [get_clocks clk]",
        f"set_input_transition {digital.input_transition:.6g} [get_ports {{clk rst_n}}]",
        f"set_input_delay {period * digital.input_delay / 100:.6g} -clock clk [get_ports rst_n]",
        f"set_output_delay {period * digital.output_delay / 100:.6g} -clock clk [get_ports {outputs}]",
        f"set_load {digital.output_load:.6g} [get_ports {outputs}]",
        f"set_timing_derate -early {digital.derate_early:.6g}",
        f"set_timing_derate -late {digital.derate_late:.6g}",
        "",
    ])
