"""Sign-off steps behind one small interface: DRC and LVS with the kit's KLayout decks, layout
checks, and extraction and LEF with Magic. Planted faults for the gate tests are in faults.py."""

from odemux.signoff.klayout import DrcResult, LvsResult, drc, lvs
from odemux.signoff.layout_checks import boundary_size, check_layout
from odemux.signoff.magic import extract, lef

__all__ = ["DrcResult", "LvsResult", "boundary_size", "check_layout", "drc", "extract", "lef", "lvs"]
