"""Checks and netlist cards shared by every cell."""

from __future__ import annotations

from dataclasses import dataclass

from odemux.errors import ParameterError
from odemux.kit import DeviceLimits


def on_grid(value_um: float, grid_um: float) -> bool:
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


@dataclass(frozen=True)
class Mos:
    """One multi-finger MOS device: total width w, length l (um), ng fingers."""

    w: float
    l: float
    ng: int

    @property
    def w_finger(self) -> float:
        return self.w / self.ng

    def check(self, field: str, limits: DeviceLimits, even_fingers: bool) -> None:
        """Raise ParameterError naming `field` and the limit it breaks."""
        if not isinstance(self.ng, int) or self.ng < 1:
            raise ParameterError(f"{field}.ng = {self.ng!r}: finger count must be a positive integer")
        if even_fingers and self.ng % 2:
            raise ParameterError(f"{field}.ng = {self.ng}: the layout needs an even finger count (sources on both outer edges)")
        if not self.l > 0 or self.l < limits.l_min:
            raise ParameterError(f"{field}.l = {self.l} um is below the kit minimum {limits.l_min} um for {limits.model}")
        if not self.w > 0 or self.w_finger < limits.w_min_finger:
            raise ParameterError(
                f"{field}.w = {self.w} um gives {self.w_finger:.4g} um per finger, below the kit minimum "
                f"{limits.w_min_finger} um for {limits.model}"
            )
        for name, value in (("l", self.l), ("w/ng", self.w_finger)):
            if not on_grid(value, limits.grid):
                raise ParameterError(f"{field}.{name} = {value:.6g} um is off the kit's {limits.grid * 1000:g} nm grid")

    def spice_card(self, name: str, d: str, g: str, s: str, b: str, model: str) -> str:
        """ngspice instance (the kit's MOS models are subcircuits); mm_ok=1 lets mismatch draw."""
        return f"X{name} {d} {g} {s} {b} {model} w={self.w:.4f}u l={self.l:.4f}u ng={self.ng} m=1 mm_ok=1"

    def cdl_card(self, name: str, d: str, g: str, s: str, b: str, model: str) -> str:
        """CDL element card for the kit's LVS (ng is not compared; W is the total width)."""
        return f"M{name} {d} {g} {s} {b} {model} w={self.w:.4f}u l={self.l:.4f}u ng={self.ng} m=1"
