"""The typed interface between a cell and the chain (flow.py, the command line, signoff.json).

A cell package provides a CellFlow; the chain knows cells only through it, so it names no cell
and no cell's fields. Sizes travel as the cell dataclass's params (cells.common.params_of).
"""

from __future__ import annotations

from pathlib import Path
from typing import Protocol, runtime_checkable

from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut


class Cell(Protocol):
    """A sized cell: a frozen, validated dataclass. A cell whose flow has_layout also has
    write_gds(out: Path) -> Path."""

    name: str  # the subcircuit and layout top cell
    kit_name: str

    def spice(self) -> str: ...

    def cdl(self) -> str: ...


class Sizing(Protocol):
    """The outcome of hand analysis: the cell, and the report that sets hand beside simulation."""

    cell: Cell

    def report(self) -> str: ...

    def hand_figures(self) -> dict[str, dict[str, float]]:
        """{corner name: {row name: hand-analysis value}}."""
        ...


@runtime_checkable
class CellFlow(Protocol):
    name: str  # the cell's name in the spec and on the command line
    cell_type: type  # the dataclass; a params file holds its init fields
    ports: tuple[str, ...]  # subcircuit port order of every netlist view
    has_layout: bool  # sign-off adds layout, DRC, LVS, extraction and LEF
    lef_pins: dict[str, tuple[str, str]]  # pin -> (LEF DIRECTION, USE); empty without a layout
    crosscheck_note: str  # what the independent benches are, for the datasheet

    def size(self, run_root: Path, workers: int | None, given: Cell | None = None, **layout_feedback) -> Sizing:
        """Hand analysis: design the sizes, or (given) analyse exactly those sizes without re-sizing."""
        ...

    def layout_feedback(self, gds: Path, cell: Cell, run_dir: Path, kit: Kit) -> dict:
        """What the first layout tells the sizing (keyword arguments of size); {} when nothing."""
        ...

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict:
        """{'rows': {row: value}, 'crosschecks': [...]} for one corner and view."""
        ...

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        """The generated stimuli: every bench deck at `corners`."""
        ...
