"""The cells the command line and the chain know by name: cell -> the module holding its FLOW."""

from __future__ import annotations

import importlib

from odemux.errors import ParameterError

CELL_FLOWS = {"switch": "odemux.cells.switch.flow", "ota": "odemux.cells.ota.flow", "channel": "odemux.cells.channel.flow",
              "controller": "odemux.cells.controller.flow"}


def cell_flow(name: str):
    """The CellFlow (cells/base.py) of cell `name`."""
    if name not in CELL_FLOWS:
        raise ParameterError(f"CELL={name!r} is not one of {sorted(CELL_FLOWS)}")
    return importlib.import_module(CELL_FLOWS[name]).FLOW
