"""ngspice runner: one run folder per run, one thread per ngspice, results read from RESULT lines.

Bench decks live in odemux/benches/<cell>/*.cir as templates with {{name}} fields; their control
scripts print `RESULT <name> <value>` lines (and may write columns with wrdata).
"""

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from odemux.errors import ParameterError, ToolFailedError
from odemux.kit import Corner, Kit, require_tool
from odemux.tools import run_tool, write_atomic

FIELD = re.compile(r"\{\{(\w+)\}\}")
RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.M)


def bench_template(cell: str, bench: str) -> str:
    return resources.files("odemux.benches").joinpath(cell, f"{bench}.cir").read_text()


def fill(template: str, values: dict[str, object]) -> str:
    """Replace every {{name}}; a field with no value is an error, so no deck runs half-filled."""
    missing = sorted({m for m in FIELD.findall(template) if m not in values})
    if missing:
        raise ParameterError(f"bench fields without a value: {missing}")
    return FIELD.sub(lambda m: _text(values[m.group(1)]), template)


def _text(value: object) -> str:
    """Floats without binary noise (1.85, not 1.8499999999999999)."""
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def corner_fields(corner: Corner) -> dict[str, object]:
    return {"mos": corner.mos, "res": corner.res, "cap": corner.cap, "vdd": corner.vdd, "temp": corner.temp}


def bench_header(corner: Corner, kit: Kit, dut_file: str, mismatch: bool = False) -> list[str]:
    """The first lines of a cell's bench: the corner's MOS, resistor and capacitor library sections
    (their mismatch sections for a Monte Carlo), the temperature, one thread, the DUT's file, and
    vdd and vss from true ground (AC 0, for PSRR runs to alter)."""
    sections = kit.mismatch_sections(corner) if mismatch else {"mos": corner.mos, "res": corner.res, "cap": corner.cap}
    return [
        f".lib cornerMOShv.lib {sections['mos']}",
        f".lib cornerRES.lib {sections['res']}",
        f".lib cornerCAP.lib {sections['cap']}",
        f".temp {corner.temp:g}",
        ".option num_threads=1",
        f".include {dut_file}",
        f"Vdd vdd 0 DC {corner.vdd:g} AC 0",
        "Vss vss 0 DC 0 AC 0",
    ]


@dataclass(frozen=True)
class Dut:
    """A device under test: netlist text that defines the subcircuit `cell`, and the conditions
    the cell sets for its benches (e.g. the bias current its design takes)."""

    cell: str
    netlist: str
    conditions: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class SimResult:
    values: dict[str, float]
    run_dir: Path

    def __getitem__(self, key: str) -> float:
        if key not in self.values:
            raise ToolFailedError(f"ngspice printed no RESULT {key!r}; see {self.run_dir / 'ngspice.log'}")
        return self.values[key]

    def columns(self, name: str):
        """Columns written by `wrdata <name>.dat ...` (x, y pairs per vector)."""
        import numpy as np

        return np.loadtxt(self.run_dir / f"{name}.dat", ndmin=2)


def run_deck(deck: str, run_dir: Path, kit: Kit, files: dict[str, str] | None = None) -> SimResult:
    """Run one deck in its own folder; `files` are written beside it (e.g. the DUT netlist)."""
    require_tool("ngspice")  # before the folder exists: a missing tool leaves nothing behind
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit.spiceinit, run_dir / ".spiceinit")
    for name, text in (files or {}).items():
        write_atomic(run_dir / name, text)
    write_atomic(run_dir / "bench.cir", deck)
    proc = run_tool(["ngspice", "-b", "bench.cir"], run_dir, kit, "ngspice.log", check=False)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*Error|no such vector|simulation\(s\) aborted", text, re.M | re.I):
        raise ToolFailedError(f"ngspice failed (exit {proc.returncode}); see {run_dir / 'ngspice.log'}")
    values = {k: float(v) for k, v in RESULT.findall(proc.stdout)}
    return SimResult(values, run_dir)
