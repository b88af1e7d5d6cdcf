"""The cells the command line and the flows know by name."""

from __future__ import annotations

import importlib
from types import ModuleType

from odemux.errors import ParameterError

CELL_FLOWS = {"switch": "odemux.cells.switch.flow"}


def cell_flow(name: str) -> ModuleType:
    if name not in CELL_FLOWS:
        raise ParameterError(f"CELL={name!r} is not one of {sorted(CELL_FLOWS)}")
    return importlib.import_module(CELL_FLOWS[name])
