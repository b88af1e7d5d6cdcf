"""Sign-off steps behind one small interface: DRC and LVS with the kit's KLayout decks (LVS flat and
as a parent sees the cell), layout checks, and extraction and LEF with Magic."""

from odemux.signoff.klayout import DrcResult, LvsResult, SignoffLvs, drc, lvs, signoff_lvs
from odemux.signoff.layout_checks import boundary_size, check_layout
from odemux.signoff.magic import extract, lef

__all__ = ["DrcResult", "LvsResult", "SignoffLvs", "boundary_size", "check_layout", "drc", "extract", "lef", "lvs", "signoff_lvs"]
