"""The spec table (spec/odemux.yaml) and the checker that holds measured figures against it."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from odemux.errors import ParameterError

REPO = Path(__file__).resolve().parents[2]
SPEC_FILE = REPO / "spec" / "odemux.yaml"
UNMET_FILE = REPO / "spec" / "unmet.yaml"
CHANGELOG = REPO / "CHANGELOG.md"

ROW_FIELDS = ("name", "cell", "kind", "direction", "limit", "unit", "conditions", "source", "reason")


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    kind: str
    direction: str
    limit: float
    unit: str
    conditions: str
    source: str
    reason: str
    original: float | None = None
    change: str | None = None

    def __post_init__(self) -> None:
        if self.kind not in ("binding", "stretch"):
            raise ParameterError(f"spec row {self.name}: kind {self.kind!r} is not binding or stretch")
        if self.direction not in ("<=", ">="):
            raise ParameterError(f"spec row {self.name}: direction {self.direction!r} is not <= or >=")
        if self.original is not None:
            self._check_change()

    def _check_change(self) -> None:
        if not self.change:
            raise ParameterError(f"spec row {self.name}: a changed limit needs its written reason in `change`")
        if self.unit == "dB":
            ok = abs(self.limit - self.original) <= 6.0
        elif self.unit == "deg":
            ok = abs(self.limit - self.original) <= 10.0
        else:
            ok = 0.5 <= self.limit / self.original <= 2.0
        if not ok:
            raise ParameterError(f"spec row {self.name}: limit moved from {self.original} to {self.limit}, more than a factor of 2 (6 dB, 10 deg)")

    def passes(self, value: float) -> bool:
        return value <= self.limit if self.direction == "<=" else value >= self.limit

    def margin(self, value: float) -> float:
        """Positive when met: how far the figure is inside the limit, in the row's unit."""
        return self.limit - value if self.direction == "<=" else value - self.limit

    def limit_text(self) -> str:
        text = f"{self.direction} {self.limit:g} {self.unit}"
        if self.original is not None:
            text += f" (originally {self.original:g} {self.unit}: {self.change})"
        return text


def load_spec(path: Path = SPEC_FILE) -> dict:
    return yaml.safe_load(path.read_text())


def rows(cell: str | None = None, path: Path = SPEC_FILE) -> dict[str, Row]:
    table = {}
    for raw in load_spec(path)["rows"]:
        missing = [f for f in ROW_FIELDS if f not in raw]
        if missing:
            raise ParameterError(f"spec row {raw.get('name', '?')}: missing fields {missing}")
        row = Row(**raw)
        if cell is None or row.cell == cell:
            table[row.name] = row
    return table


@dataclass(frozen=True)
class Check:
    row: str
    corner: str
    view: str
    value: float
    limit: float
    margin: float
    passed: bool

    def line(self, unit: str) -> str:
        verdict = "met" if self.passed else "MISSED"
        return f"{self.row:<20} {self.corner:<20} {self.view:<10} {self.value:10.3f} {unit:<4} limit {self.limit:g}  margin {self.margin:+.3f}  {verdict}"


def check(row: Row, value: float, corner: str, view: str) -> Check:
    return Check(row.name, corner, view, value, row.limit, row.margin(value), row.passes(value))


def unmet_entries(path: Path = UNMET_FILE) -> list[dict]:
    return yaml.safe_load(path.read_text()).get("unmet") or []


def released(changelog: Path = CHANGELOG) -> bool:
    """True once the CHANGELOG holds a release entry: from then on a binding miss always fails."""
    return changelog.exists() and re.search(r"^## \[?\d+\.\d+\.\d+", changelog.read_text(), re.M) is not None


def judge(checks: list[Check], table: dict[str, Row], unmet: list[dict], is_released: bool) -> list[str]:
    """Problems that fail the run: a miss not on the unmet list, a binding miss after release, a stale entry."""
    listed = {(e["row"], e.get("corner", "all")) for e in unmet}
    problems = []
    for c in checks:
        on_list = (c.row, c.corner) in listed or (c.row, "all") in listed
        if c.passed:
            continue
        if is_released and table[c.row].kind == "binding":
            problems.append(f"{c.row} at {c.corner} ({c.view}): binding miss after a release")
        elif not on_list:
            problems.append(f"{c.row} at {c.corner} ({c.view}): missed and not on the unmet list")
    missed = {(c.row, c.corner) for c in checks if not c.passed} | {(c.row, "all") for c in checks if not c.passed}
    for row, corner in listed:
        if any(c.row == row for c in checks) and (row, corner) not in missed:
            problems.append(f"unmet list entry {row} at {corner} is met now: remove it")
    return problems
