"""SwitchPair: one channel's differential input switch with complementary-driven shunts."""

from odemux.cells.switch.cell import PINS, SwitchPair

__all__ = ["PINS", "SwitchPair"]
