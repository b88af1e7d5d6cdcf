"""The spec (spec/odemux.yaml), the unmet list (spec/unmet.yaml) and the ledger (spec/ledger.yaml,
read by odemux.ledger): loaded, validated against the kit they name and against each other, and
the checker that holds measured figures against the rows.

The files are found from the checkout the command runs in: the nearest folder at or above the
working directory that holds spec/odemux.yaml. `using(FILE)` (the command line's --spec) picks
another spec file; its unmet list and ledger are the unmet.yaml and ledger.yaml beside it. Nothing is
read from wherever the package happens to be installed. Every error names the file, the row (or
entry) and the field.
"""

from __future__ import annotations

import math
import os
import re
from contextlib import contextmanager
from dataclasses import dataclass
from itertools import product
from pathlib import Path
from typing import TYPE_CHECKING, Iterator

import yaml

from odemux.errors import ParameterError, SpecError, UnknownCornerError
from odemux.kit import KITS, Corner, Kit, get_kit

if TYPE_CHECKING:
    from odemux.ledger import Brief

SPEC_PATH = Path("spec") / "odemux.yaml"  # inside a checkout
UNMET_NAME = "unmet.yaml"  # beside the spec file
LEDGER_NAME = "ledger.yaml"  # beside the spec file: the ledger (odemux.ledger)
TOP_KEYS = ("kit", "backend", "corners", "monte_carlo", "multiplex", "digital", "operating", "rows")
MONTE_CARLO_KEYS = ("corner", "runs", "seed")
MULTIPLEX_KEYS = ("channels", "band", "channel_rate", "gap", "tone", "amplitude", "phase_step")
DIGITAL_KEYS = ("corners", "synthesis", "sta", "clock_uncertainty", "input_delay", "output_delay", "derate",
                "input_transition", "output_load", "die", "hold_margin")
DIGITAL_CORNER_KEYS = ("liberty", "mos", "vdd", "temp")
DERATE_KEYS = ("early", "late")
DIE_KEYS = ("width", "height", "core_margin")
BACKEND_KEYS = ("res", "cap", "rc")
CORNER_KEYS = ("mos", "backend", "vdd", "temp")
ROW_FIELDS = ("name", "cell", "kind", "direction", "limit", "unit", "conditions", "source", "reason")
UNMET_FIELDS = ("row", "corner", "reason")
OUT_OF_REACH_FIELDS = ("attempts", "analysis")  # an unmet row shown out of reach carries both
ATTEMPT_FIELDS = ("commit", "tried", "figure")
OUT_OF_REACH_ATTEMPTS = 3  # recorded attempts, each with its commit, before a row may stand at a release
RELEASE_HEADING = re.compile(r"^#+\s*\[?v?(\d+\.\d+\.\d+)", re.M)  # a version section of CHANGELOG.md
KINDS = ("binding", "stretch")
DIRECTIONS = ("<=", ">=")
# Sizing and sign-off run the `short` set; `odemux corners` runs `full` unless told otherwise.
SIGNOFF_SET = "short"
REQUIRED_SETS = (SIGNOFF_SET, "full")


def is_number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Row:
    """A figure the product is held to. Its limit never changes: the specification's rows are held to the
    specification's own figures (spec/ledger.yaml), ours to the figure they were first committed with."""

    name: str
    cell: str
    kind: str
    direction: str
    limit: float
    unit: str
    conditions: str
    source: str
    reason: str

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ParameterError(f"spec row {self.name}: kind {self.kind!r} is not one of {list(KINDS)}")
        if self.direction not in DIRECTIONS:
            raise ParameterError(f"spec row {self.name}: direction {self.direction!r} is not one of {list(DIRECTIONS)}")
        if not is_number(self.limit):
            raise ParameterError(f"spec row {self.name}: field 'limit' = {self.limit!r} is not a finite number")

    def passes(self, value: float) -> bool:
        return value <= self.limit if self.direction == "<=" else value >= self.limit

    def margin(self, value: float) -> float:
        """Positive when met: how far the figure is inside the limit, in the row's unit."""
        return self.limit - value if self.direction == "<=" else value - self.limit

    def limit_text(self) -> str:
        return f"{self.direction} {self.limit:g} {self.unit}"


@dataclass(frozen=True)
class Attempt:
    """One recorded try at an unmet row: the commit that holds it, what was tried, the figure reached."""

    commit: str
    tried: str
    figure: float


@dataclass(frozen=True)
class UnmetEntry:
    row: str
    corner: str  # a corner name, or "all"
    reason: str
    attempts: tuple[Attempt, ...] = ()
    analysis: str | None = None

    @property
    def out_of_reach(self) -> bool:
        """Shown out of reach by analysis and the recorded attempts: the only entry that may stand at a release."""
        return len(self.attempts) >= OUT_OF_REACH_ATTEMPTS and bool(self.analysis)


@dataclass(frozen=True)
class MonteCarlo:
    """Mismatch runs at one corner; run i draws with seed + i, so a longer run repeats the first
    runs exactly and parallel chunks equal one sequential run."""

    corner: Corner
    runs: int
    seed: int


@dataclass(frozen=True)
class Multiplex:
    """The demultiplexer's operating point: N channels share one input in turn, slot k of each
    frame belonging to channel k; antenna k carries the test tone at phase k x phase_step."""

    channels: int
    band: float  # Hz per antenna
    channel_rate: float  # Hz: frames per second
    gap: float  # s between slots
    tone: float  # Hz
    amplitude: float  # V differential
    phase_step: float  # deg

    @property
    def frame(self) -> float:
        return 1 / self.channel_rate

    @property
    def slot(self) -> float:
        return self.frame / self.channels

    @property
    def on_time(self) -> float:
        """Each channel's switch is on for its slot less the gap."""
        return self.slot - self.gap

    @property
    def frames_per_tone(self) -> int:
        return round(self.channel_rate / self.tone)


@dataclass(frozen=True)
class DigitalCorner:
    """A corner of the 1.2 V core: the kit's standard-cell liberty and the cornerMOSlv section,
    supply and temperature of the transistor-level benches that stand beside it."""

    name: str
    liberty: str
    mos: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Digital:
    """The controller's core and its timing constraints (ns, pF); the clock period is one slot."""

    corners: dict[str, DigitalCorner]
    synthesis: str
    sta: tuple[str, ...]
    clock_uncertainty: float
    input_delay: float  # % of the period
    output_delay: float  # % of the period
    derate_early: float
    derate_late: float
    input_transition: float
    output_load: float
    die_width: float  # um
    die_height: float
    core_margin: float
    hold_margin: float  # ns: the slack the flow repairs hold to at the synthesis corner


@dataclass(frozen=True)
class Spec:
    file: Path
    unmet_file: Path
    root: Path | None  # the checkout: docs/, views/ and CHANGELOG.md; None outside one
    kit_name: str
    backends: dict[str, dict[str, str]]
    corner_sets: dict[str, tuple[Corner, ...]]
    monte_carlo: MonteCarlo
    multiplex: Multiplex
    digital: Digital
    operating: dict[str, dict[str, float]]  # cell -> the bench conditions every bench of it uses
    rows: dict[str, Row]
    unmet: tuple[UnmetEntry, ...]
    brief: Brief  # the ledger (spec/ledger.yaml beside the spec file)

    def kit(self) -> Kit:
        return get_kit(self.kit_name)

    def rows_for(self, cell: str) -> dict[str, Row]:
        return {name: row for name, row in self.rows.items() if row.cell == cell}

    def operating_for(self, cell: str, keys: tuple[str, ...]) -> dict[str, float]:
        """The operating conditions of `cell`, which must hold exactly `keys`."""
        where = f"{self.file}: operating.{cell}"
        if cell not in self.operating:
            raise SpecError(f"{where}: missing; cell {cell!r} needs its bench conditions {list(keys)}")
        return _mapping(self.operating[cell], where, keys)

    def corner_set(self, name: str) -> tuple[Corner, ...]:
        if name not in self.corner_sets:
            raise UnknownCornerError(f"corner set {name!r} is not one of {sorted(self.corner_sets)} in {self.file}")
        return self.corner_sets[name]

    def corner(self, name: str) -> Corner:
        for corners in self.corner_sets.values():
            for corner in corners:
                if corner.name == name:
                    return corner
        raise UnknownCornerError(f"corner {name!r} is in none of the corner sets {sorted(self.corner_sets)} of {self.file}")

    @property
    def released(self) -> bool:
        return self.root is not None and released(self.root / "CHANGELOG.md")


# ---------------------------------------------------------------------------------------------
# Finding and loading
# ---------------------------------------------------------------------------------------------

_chosen_file: Path | None = None
_cache: dict[tuple, Spec] = {}


def checkout_root(cwd: Path | None = None) -> Path | None:
    """The nearest folder at or above `cwd` that holds spec/odemux.yaml."""
    here = Path(cwd or os.getcwd()).resolve()
    return next((d for d in (here, *here.parents) if (d / SPEC_PATH).is_file()), None)


def locate(spec_file: Path | None = None, cwd: Path | None = None) -> tuple[Path, Path, Path | None]:
    """(spec file, unmet file, checkout root) for a run in `cwd`."""
    root = checkout_root(cwd)
    if spec_file is None:
        if root is None:
            raise SpecError(f"no {SPEC_PATH} in {Path(cwd or os.getcwd()).resolve()} or any folder above it: "
                            "run odemux inside an odemux checkout, or pass --spec FILE")
        spec_file = root / SPEC_PATH
    spec_file = Path(spec_file).expanduser().resolve()
    return spec_file, spec_file.with_name(UNMET_NAME), root


@contextmanager
def using(spec_file: Path | None) -> Iterator[Spec]:
    """Within the block, `spec_file` (None: the checkout's) is the spec of this process (and of the
    workers it forks); it is validated on entry."""
    global _chosen_file
    previous = _chosen_file
    spec = load(*locate(spec_file))
    _chosen_file = spec.file
    try:
        yield spec
    finally:
        _chosen_file = previous


def current() -> Spec:
    return load(*locate(_chosen_file))


def load(spec_file: Path, unmet_file: Path, root: Path | None = None) -> Spec:
    """The validated spec, with the ledger beside it; cached until one of the three files changes."""
    brief_file = spec_file.with_name(LEDGER_NAME)
    key = (spec_file, _stamp(spec_file), unmet_file, _stamp(unmet_file), brief_file, _stamp(brief_file), root)
    if key not in _cache:
        _cache[key] = _parse(spec_file, unmet_file, root)
    return _cache[key]


def _stamp(path: Path) -> tuple[int, int] | None:
    try:
        st = path.stat()
    except OSError:
        return None
    return st.st_mtime_ns, st.st_size


def _read_yaml(path: Path, what: str) -> object:
    if not path.is_file():
        raise SpecError(f"{path}: the {what} does not exist (it belongs in the checkout's spec/ folder)")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as err:
        mark = getattr(err, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        raise SpecError(f"{path}: the {what} is not valid YAML{where}: {getattr(err, 'problem', err)}") from None


def _mapping(value: object, where: str, keys: tuple[str, ...], optional: tuple[str, ...] = ()) -> dict:
    """`value` as a mapping with exactly `keys` (plus any of `optional`), else an error naming the field."""
    if not isinstance(value, dict):
        raise SpecError(f"{where}: must be a mapping with fields {list(keys)}, got {type(value).__name__}")
    missing = [k for k in keys if k not in value]
    if missing:
        raise SpecError(f"{where}: missing field(s) {missing}")
    unknown = sorted(str(k) for k in value if k not in keys and k not in optional)
    if unknown:
        raise SpecError(f"{where}: unknown field(s) {unknown} (known: {list(keys + optional)})")
    return value


def _text(value: object, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: must be a non-empty text, got {value!r}")
    return value


def _list(value: object, where: str) -> list:
    if not isinstance(value, list) or not value:
        raise SpecError(f"{where}: must be a non-empty list, got {value!r}")
    return value


def _parse(spec_file: Path, unmet_file: Path, root: Path | None) -> Spec:
    from odemux.ledger import load_brief

    data = _mapping(_read_yaml(spec_file, "spec file"), str(spec_file), TOP_KEYS)
    kit_name = _text(data["kit"], f"{spec_file}: field 'kit'")
    if kit_name not in KITS:
        raise SpecError(f"{spec_file}: field 'kit' = {kit_name!r}: nokit, not a kit this library supports ({sorted(KITS)})")
    kit = get_kit(kit_name)  # PDK_ROOT unset or the kit not installed: an error that names them
    backends = _backends(data["backend"], f"{spec_file}: backend", kit)
    corner_sets = _corner_sets(data["corners"], f"{spec_file}: corners", kit, backends)
    monte_carlo = _monte_carlo(data["monte_carlo"], f"{spec_file}: monte_carlo", kit, backends)
    multiplex = _multiplex(data["multiplex"], f"{spec_file}: multiplex")
    digital = _digital(data["digital"], f"{spec_file}: digital", kit)
    operating = _operating(data["operating"], f"{spec_file}: operating")
    rows = _rows(data["rows"], spec_file)
    unmet = _unmet(unmet_file, rows, {c.name for cs in corner_sets.values() for c in cs} | set(digital.corners))
    brief = load_brief(spec_file.with_name(LEDGER_NAME), rows, spec_file)
    return Spec(spec_file, unmet_file, root, kit_name, backends, corner_sets, monte_carlo, multiplex, digital, operating, rows, unmet, brief)


def _monte_carlo(raw: object, where: str, kit: Kit, backends: dict[str, dict[str, str]]) -> MonteCarlo:
    entry = _mapping(raw, where, MONTE_CARLO_KEYS)
    corner = _corner(_mapping(entry["corner"], f"{where}.corner", CORNER_KEYS), f"{where}.corner", kit, backends)
    for field, low in (("runs", 2), ("seed", 0)):
        value = entry[field]
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            raise SpecError(f"{where}: field '{field}' = {value!r} must be a whole number >= {low}")
    return MonteCarlo(corner, entry["runs"], entry["seed"])


def _multiplex(raw: object, where: str) -> Multiplex:
    entry = _mapping(raw, where, MULTIPLEX_KEYS)
    for name in MULTIPLEX_KEYS:
        if not is_number(entry[name]) or entry[name] <= 0:
            raise SpecError(f"{where}: field '{name}' = {entry[name]!r} is not a positive number")
    channels = entry["channels"]
    if isinstance(channels, float) or channels < 2:
        raise SpecError(f"{where}: field 'channels' = {channels!r} must be a whole number >= 2")
    mux = Multiplex(**{k: (channels if k == "channels" else float(entry[k])) for k in MULTIPLEX_KEYS})
    if mux.channel_rate < mux.band * mux.channels:
        raise SpecError(f"{where}: channel_rate {mux.channel_rate:.10g} Hz is below band x channels = {mux.band * mux.channels:.10g} Hz")
    if not mux.tone < mux.band:
        raise SpecError(f"{where}: tone {mux.tone:g} Hz must lie inside the band {mux.band:g} Hz")
    if abs(mux.channel_rate / mux.tone - mux.frames_per_tone) > 1e-9 * mux.frames_per_tone:
        raise SpecError(f"{where}: channel_rate / tone = {mux.channel_rate / mux.tone:g} must be a whole number of frames per tone period")
    if not mux.gap < mux.slot / 2:
        raise SpecError(f"{where}: gap {mux.gap:g} s must be under half a slot ({mux.slot / 2:g} s)")
    return mux


def _number(value: object, where: str, low: float, high: float = math.inf) -> float:
    if not is_number(value) or not low <= value <= high:
        raise SpecError(f"{where} = {value!r} must be a number from {low:g} to {high:g}")
    return float(value)


def _digital(raw: object, where: str, kit: Kit) -> Digital:
    entry = _mapping(raw, where, DIGITAL_KEYS)
    if not isinstance(entry["corners"], dict) or not entry["corners"]:
        raise SpecError(f"{where}.corners: must map corner names to {{{', '.join(DIGITAL_CORNER_KEYS)}}}")
    corners = {}
    for name, value in entry["corners"].items():
        here = f"{where}.corners.{name}"
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9]*", name):
            raise SpecError(f"{here}: a digital corner name is lower-case letters and digits")
        c = _mapping(value, here, DIGITAL_CORNER_KEYS)
        if not isinstance(c["liberty"], str) or not kit.stdcell_file("lib", c["liberty"]).is_file():
            raise SpecError(f"{here}: field 'liberty' = {c['liberty']!r}: no {kit.stdcell_file('lib', str(c['liberty']))} in kit {kit.name}")
        if c["mos"] not in kit.lv_mos_corners:
            raise SpecError(f"{here}: field 'mos' = {c['mos']!r} is not one of {list(kit.lv_mos_corners)} of {kit.lv_mos_lib}")
        vdd = _number(c["vdd"], f"{here}: field 'vdd'", *kit.lv_supply_range)
        temp = _number(c["temp"], f"{here}: field 'temp'", *kit.temp_range)
        corners[name] = DigitalCorner(name, c["liberty"], c["mos"], vdd, temp)
    if entry["synthesis"] not in corners:
        raise SpecError(f"{where}: field 'synthesis' = {entry['synthesis']!r} is not one of the corners {sorted(corners)}")
    sta = _list(entry["sta"], f"{where}: field 'sta'")
    unknown = [c for c in sta if c not in corners]
    if unknown or len(set(sta)) != len(sta):
        raise SpecError(f"{where}: field 'sta' = {sta!r} must name each of the corners {sorted(corners)} at most once")
    derate = _mapping(entry["derate"], f"{where}.derate", DERATE_KEYS)
    die = _mapping(entry["die"], f"{where}.die", DIE_KEYS)
    width, height = (_number(die[k], f"{where}.die: field '{k}'", 1.0, 10000.0) for k in ("width", "height"))
    margin = _number(die["core_margin"], f"{where}.die: field 'core_margin'", 0.0, min(width, height) / 2)
    if min(width, height) - 2 * margin <= 0:
        raise SpecError(f"{where}.die: core_margin {margin:g} um leaves no core in a {width:g} x {height:g} um die")
    return Digital(
        corners, entry["synthesis"], tuple(sta),
        clock_uncertainty=_number(entry["clock_uncertainty"], f"{where}: field 'clock_uncertainty'", 0.0),
        input_delay=_number(entry["input_delay"], f"{where}: field 'input_delay' (% of the period)", 0.0, 100.0),
        output_delay=_number(entry["output_delay"], f"{where}: field 'output_delay' (% of the period)", 0.0, 100.0),
        derate_early=_number(derate["early"], f"{where}.derate: field 'early'", 0.5, 1.0),
        derate_late=_number(derate["late"], f"{where}.derate: field 'late'", 1.0, 2.0),
        input_transition=_number(entry["input_transition"], f"{where}: field 'input_transition'", 0.0),
        output_load=_number(entry["output_load"], f"{where}: field 'output_load'", 0.0),
        die_width=width, die_height=height, core_margin=margin,
        hold_margin=_number(entry["hold_margin"], f"{where}: field 'hold_margin'", 0.0, 10.0),
    )


def _operating(raw: object, where: str) -> dict[str, dict[str, float]]:
    from odemux.cells.registry import CELL_FLOWS

    if not isinstance(raw, dict):
        raise SpecError(f"{where}: must map cell names to their bench conditions")
    operating = {}
    for cell, values in raw.items():
        here = f"{where}.{cell}"
        if cell not in CELL_FLOWS:
            raise SpecError(f"{here}: {cell!r} is not one of the cells {sorted(CELL_FLOWS)}")
        if not isinstance(values, dict) or not values:
            raise SpecError(f"{here}: must map condition names to numbers")
        for name, value in values.items():
            if not is_number(value) or value <= 0:
                raise SpecError(f"{here}: field '{name}' = {value!r} is not a positive number")
        operating[cell] = {str(k): float(v) for k, v in values.items()}
    return operating


def _backends(raw: object, where: str, kit: Kit) -> dict[str, dict[str, str]]:
    if not isinstance(raw, dict) or not raw:
        raise SpecError(f"{where}: must map back-end corner names to {{res, cap, rc}}")
    backends = {}
    for name, value in raw.items():
        here = f"{where}.{name}"
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9]*", name):
            raise SpecError(f"{here}: a back-end corner name is lower-case letters and digits (it is part of corner names)")
        entry = _mapping(value, here, BACKEND_KEYS)
        for field, allowed in (("res", kit.res_corners), ("cap", kit.cap_corners), ("rc", kit.rc_variants)):
            if entry[field] not in allowed:
                raise SpecError(f"{here}: field '{field}' = {entry[field]!r} is not one of {list(allowed)} of kit {kit.name}")
        backends[name] = {k: entry[k] for k in BACKEND_KEYS}
    return backends


def _corner_sets(raw: object, where: str, kit: Kit, backends: dict[str, dict[str, str]]) -> dict[str, tuple[Corner, ...]]:
    if not isinstance(raw, dict):
        raise SpecError(f"{where}: must map corner-set names to a list of corners or to lists to combine")
    missing = [s for s in REQUIRED_SETS if s not in raw]
    if missing:
        raise SpecError(f"{where}: missing corner set(s) {missing}")
    sets = {}
    for set_name, value in raw.items():
        here = f"{where}.{set_name}"
        if isinstance(value, dict):  # every combination of the listed values
            entry = _mapping(value, here, CORNER_KEYS)
            lists = [_list(entry[k], f"{here}: field '{k}'") for k in CORNER_KEYS]
            points = [(f"{here}: {dict(zip(CORNER_KEYS, p))}", dict(zip(CORNER_KEYS, p))) for p in product(*lists)]
        else:
            points = [(f"{here}[{i}]", _mapping(p, f"{here}[{i}]", CORNER_KEYS)) for i, p in enumerate(_list(value, here))]
        corners = [_corner(point, at, kit, backends) for at, point in points]
        names = [c.name for c in corners]
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise SpecError(f"{here}: corner(s) {twice} listed twice")
        sets[str(set_name)] = tuple(corners)
    return sets


def _corner(point: dict, where: str, kit: Kit, backends: dict[str, dict[str, str]]) -> Corner:
    backend = point["backend"]
    if backend not in backends:
        raise SpecError(f"{where}: field 'backend' = {backend!r} is not one of the spec's back-end corners {sorted(backends)}")
    for field in ("vdd", "temp"):
        if not is_number(point[field]):
            raise SpecError(f"{where}: field '{field}' = {point[field]!r} is not a number")
    try:
        return kit.corner(point["mos"], backend, **backends[backend], vdd=point["vdd"], temp=point["temp"])
    except UnknownCornerError as err:
        raise SpecError(f"{where}: {err}") from None


def _rows(raw: object, spec_file: Path) -> dict[str, Row]:
    from odemux.cells.registry import CELL_FLOWS

    table = {}
    for i, value in enumerate(_list(raw, f"{spec_file}: rows")):
        name = value.get("name", f"#{i}") if isinstance(value, dict) else f"#{i}"
        here = f"{spec_file}: row {name}"
        entry = _mapping(value, here, ROW_FIELDS)
        for field in ("name", "cell", "unit", "conditions", "source", "reason"):
            _text(entry[field], f"{here}: field '{field}'")
        if entry["cell"] not in CELL_FLOWS:
            raise SpecError(f"{here}: field 'cell' = {entry['cell']!r} is not one of the cells {sorted(CELL_FLOWS)}")
        if name in table:
            raise SpecError(f"{here}: the row name is used twice")
        try:
            table[name] = Row(**entry)
        except ParameterError as err:
            raise SpecError(f"{spec_file}: {err}") from None
    return table


def _unmet(unmet_file: Path, rows: dict[str, Row], corners: set[str]) -> tuple[UnmetEntry, ...]:
    data = _mapping(_read_yaml(unmet_file, "unmet list"), str(unmet_file), ("unmet",))
    raw = data["unmet"] or []
    if not isinstance(raw, list):
        raise SpecError(f"{unmet_file}: field 'unmet' must be a list of entries {{row, corner, reason}} (plus attempts and analysis)")
    entries = []
    for i, value in enumerate(raw):
        here = f"{unmet_file}: entry {i}"
        entry = _mapping(value, here, UNMET_FIELDS, OUT_OF_REACH_FIELDS)
        if entry["row"] not in rows:
            raise SpecError(f"{here}: field 'row' = {entry['row']!r} is not a row of the spec")
        if entry["corner"] != "all" and entry["corner"] not in corners:
            raise SpecError(f"{here}: field 'corner' = {entry['corner']!r} is not 'all' nor a corner of any corner set")
        attempts, analysis = _out_of_reach(entry, here)
        entries.append(UnmetEntry(entry["row"], entry["corner"], _text(entry["reason"], f"{here}: field 'reason'"), attempts, analysis))
    return tuple(entries)


def _out_of_reach(entry: dict, where: str) -> tuple[tuple[Attempt, ...], str | None]:
    """The recorded attempts and the analysis of a row shown out of reach; both, or neither."""
    if not any(k in entry for k in OUT_OF_REACH_FIELDS):
        return (), None
    if not all(k in entry for k in OUT_OF_REACH_FIELDS):
        raise SpecError(f"{where}: a row shown out of reach carries both {list(OUT_OF_REACH_FIELDS)}")
    raw = entry["attempts"]
    if not isinstance(raw, list) or len(raw) < OUT_OF_REACH_ATTEMPTS:
        got = len(raw) if isinstance(raw, list) else raw
        raise SpecError(f"{where}: field 'attempts' holds {got!r}: a row is out of reach only after {OUT_OF_REACH_ATTEMPTS} recorded attempts")
    attempts = []
    for i, value in enumerate(raw):
        here = f"{where}: attempts[{i}]"
        a = _mapping(value, here, ATTEMPT_FIELDS)
        commit = str(a["commit"])
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            raise SpecError(f"{here}: field 'commit' = {a['commit']!r} is not a commit id (7 to 40 hex digits)")
        if not is_number(a["figure"]):
            raise SpecError(f"{here}: field 'figure' = {a['figure']!r} is not a finite number (the figure the attempt reached)")
        attempts.append(Attempt(commit, _text(a["tried"], f"{here}: field 'tried'"), float(a["figure"])))
    return tuple(attempts), _text(entry["analysis"], f"{where}: field 'analysis'")


# ---------------------------------------------------------------------------------------------
# Shortcuts on the current spec
# ---------------------------------------------------------------------------------------------


def rows(cell: str | None = None) -> dict[str, Row]:
    spec = current()
    return dict(spec.rows) if cell is None else spec.rows_for(cell)


def released(changelog: Path) -> bool:
    """True once the CHANGELOG holds a version section: from then on a binding miss fails unless shown out of reach."""
    return changelog.exists() and RELEASE_HEADING.search(changelog.read_text()) is not None


# ---------------------------------------------------------------------------------------------
# Checking figures
# ---------------------------------------------------------------------------------------------


@dataclass(frozen=True)
class Check:
    row: str
    corner: str
    view: str
    value: float
    limit: float
    margin: float
    passed: bool


def check(row: Row, value: float, corner: str, view: str) -> Check:
    return Check(row.name, corner, view, value, row.limit, row.margin(value), row.passes(value))


def judge(checks: list[Check], table: dict[str, Row], unmet: tuple[UnmetEntry, ...], is_released: bool) -> list[str]:
    """Problems that fail the run: a miss not on the unmet list, released or not; after a release,
    a binding miss listed but not shown out of reach; a stale entry."""
    listed = {(e.row, e.corner): e for e in unmet}
    problems = []
    for c in checks:
        if c.passed:
            continue
        entry = listed.get((c.row, c.corner)) or listed.get((c.row, "all"))
        if entry is None:
            problems.append(f"{c.row} at {c.corner} ({c.view}): missed and not on the unmet list")
        elif is_released and table[c.row].kind == "binding" and not entry.out_of_reach:
            problems.append(f"{c.row} at {c.corner} ({c.view}): binding miss after a release, not shown out of reach")
    missed = {(c.row, c.corner) for c in checks if not c.passed} | {(c.row, "all") for c in checks if not c.passed}
    for row, corner in sorted(listed):
        if any(c.row == row and corner in ("all", c.corner) for c in checks) and (row, corner) not in missed:
            problems.append(f"unmet list entry {row} at {corner} is met now: remove it")
    return problems


def worst_by_row(checks: list[Check]) -> dict[str, Check]:
    """The check with the least margin of each row: the figure that matters."""
    worst: dict[str, Check] = {}
    for c in checks:
        if c.row not in worst or c.margin < worst[c.row].margin:
            worst[c.row] = c
    return worst
