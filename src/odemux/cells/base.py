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

    def simulated_figures(self) -> dict[str, dict[str, float]]:
        """{corner name: {name: value}}: the sizing's own simulation of the same figures."""
        ...


class FiguresByRow:
    """hand_figures() and simulated_figures() of a sizing that keeps its figures under short
    symbols: `hands` (each with a corner and its figures) and `simulated` (corner -> figures);
    `row_of` gives the spec row of the symbols that are rows."""

    row_of: dict[str, str] = {}

    def hand_figures(self) -> dict[str, dict[str, float]]:
        return {h.corner.name: self._named(h.figures) for h in self.hands}

    def simulated_figures(self) -> dict[str, dict[str, float]]:
        return {corner: self._named(values) for corner, values in self.simulated.items()}

    def _named(self, figures: dict[str, float]) -> dict[str, float]:
        return {self.row_of.get(k, k): v for k, v in figures.items()}


@runtime_checkable
class CellFlow(Protocol):
    name: str  # the cell's name in the spec and on the command line
    cell_type: type  # the dataclass; a params file holds its init fields
    ports: tuple[str, ...]  # subcircuit port order of every netlist view
    has_layout: bool  # sign-off adds layout, DRC, LVS, extraction and LEF
    lef_pins: dict[str, tuple[str, str]]  # pin -> (LEF DIRECTION, USE); empty without a layout
    crosscheck_note: str  # what the independent benches are, for the datasheet
    characterise_sets: tuple[str, ...]  # corner sets run besides the short set (schematic), e.g. ("full",)
    monte_carlo_rows: tuple[str, ...]  # rows measured by monte_carlo(), not per corner; () for none
    signoff_set_rows: tuple[str, ...]  # rows measured at the sign-off (short) set only, e.g. a long transient

    def bench_netlist(self, cell: Cell) -> str:
        """What the benches include as the DUT's netlist: the cell's spice, and any variant its benches use."""
        ...

    def extracted_bench_netlist(self, cell: Cell, netlist: str) -> str:
        """What the benches include for an extracted view: the extracted subcircuit, and any variant its benches use."""
        ...

    def bench_conditions(self, cell: Cell) -> dict[str, float]:
        """What the sized cell sets for its benches (e.g. its bias current): the Dut's conditions."""
        ...

    def report_extras(self, cell: Cell) -> dict:
        """Keys the cell adds to its report (e.g. its bias pin and current)."""
        ...

    def monte_carlo(self, dut: Dut, corner: Corner, kit: Kit, run_root: Path, runs: int, seed: int, workers: int | None) -> dict:
        """{'rows': {row: value}, 'mc': {runs, seed, mean, sigma, ...}, 'crosschecks': [...]}; run i draws with seed + i."""
        ...

    def plots(self, results: list[dict], folder: Path) -> dict[str, str]:
        """Pictures for the datasheet drawn from the short set's results: {name: file in folder}."""
        ...

    def size(self, run_root: Path, workers: int | None, given: Cell | None = None, **layout_feedback) -> Sizing:
        """Hand analysis: design the sizes, or (given) analyse exactly those sizes without re-sizing."""
        ...

    def layout_feedback(self, gds: Path, cell: Cell, run_dir: Path, kit: Kit) -> dict:
        """What the first layout tells the sizing (keyword arguments of size); {} when nothing."""
        ...

    def layout_checks(self, gds: Path, top: str, cell: Cell | None = None) -> dict[str, dict]:
        """The cell's own checks of the cell `top` of a GDS (e.g. its matching) for the sized `cell`
        (None: the published one): {check: {'pass': bool, 'detail': str}}."""
        ...

    def extraction_report(self, cell: Cell, netlists: dict[str, str], run_dir: Path, kit: Kit) -> dict:
        """Keys the cell adds to its report from its extracted netlists (RC variant -> text)."""
        ...

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, signoff_set: bool = True) -> dict:
        """{'rows': {row: value}, 'crosschecks': [...]} for one corner and view; outside the
        sign-off set (signoff_set False) without the signoff_set_rows."""
        ...

    def report_results(self, results: list[dict]) -> dict:
        """Keys the cell adds to its report from its bench results (e.g. a per-channel table)."""
        ...

    def datasheet_lines(self, report: dict) -> list[str]:
        """The cell's own datasheet section (markdown lines) from its report."""
        ...

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        """The generated stimuli: every bench deck at `corners`."""
        ...


@runtime_checkable
class DigitalFlow(Protocol):
    """A cell whose whole chain is its own sign-off (the controller: RTL, the digital flow, timing,
    simulation at three levels); the command line knows it by `kind`."""

    name: str
    cell_type: type
    kind: str  # "digital"
    has_layout: bool
    ports: tuple[str, ...]
    lef_pins: dict[str, tuple[str, str]]

    def signoff(self, out: Path, workers: int | None, given: Cell | None = None) -> dict:
        """The sign-off into the fresh folder `out`: the report (also out/signoff.json, with the datasheet)."""
        ...

    def layout_checks(self, gds: Path, top: str, cell: Cell | None = None) -> dict[str, dict]:
        ...

    def write_cases(self, folder: Path, corners=None) -> list[Path]:
        ...


class FlowDefaults:
    """What a CellFlow has when the cell needs none of it: no extra corner sets, no Monte Carlo,
    no rows kept to the sign-off set, no layout checks of its own, no
    bench conditions, the plain netlist, no extra report keys or datasheet section, no plots."""

    characterise_sets: tuple[str, ...] = ()
    monte_carlo_rows: tuple[str, ...] = ()
    signoff_set_rows: tuple[str, ...] = ()

    def bench_netlist(self, cell: Cell) -> str:
        return cell.spice()

    def extracted_bench_netlist(self, cell: Cell, netlist: str) -> str:
        return netlist

    def layout_checks(self, gds: Path, top: str, cell: Cell | None = None) -> dict[str, dict]:
        return {}

    def extraction_report(self, cell: Cell, netlists: dict[str, str], run_dir: Path, kit: Kit) -> dict:
        return {}

    def report_results(self, results: list[dict]) -> dict:
        return {}

    def datasheet_lines(self, report: dict) -> list[str]:
        return []

    def bench_conditions(self, cell: Cell) -> dict[str, float]:
        return {}

    def report_extras(self, cell: Cell) -> dict:
        return {}

    def monte_carlo(self, dut: Dut, corner: Corner, kit: Kit, run_root: Path, runs: int, seed: int, workers: int | None) -> dict:
        raise NotImplementedError(f"cell {getattr(self, 'name', '?')!r} has no Monte Carlo rows")

    def plots(self, results: list[dict], folder: Path) -> dict[str, str]:
        return {}
