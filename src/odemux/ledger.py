"""The ledger: the specification's deliverables as data (spec/ledger.yaml, beside the spec file) and the ONE list that CI
prints, which holds every figure not yet met (spec/unmet.yaml) and every entry of the specification not
yet built. It is empty only when every entry is built and every row met.

Loading the spec loads the ledger and holds the spec's rows to the specification's own figures (a limit
never changes). `audit` checks what only the checkout can show: every evidence test is collected
by pytest, every evidence file is tracked by git, no row of ours has changed or gone since it was
first committed, and no release (a version section in CHANGELOG.md or a version tag) stands while
the list holds anything but rows shown out of reach.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from odemux.errors import SetupError, SpecError
from odemux.spec import RELEASE_HEADING, SPEC_PATH, Row, Spec, _list, _mapping, _read_yaml, _text, is_number

ROW_GROUP = "rows"
ENTRY_FIELDS = ("id", "group", "what")
ENTRY_OPTIONAL = ("figure", "spec_rows", "evidence")
FIGURE_FIELDS = ("direction", "value", "unit", "kind")
FIGURE_DIRECTIONS = ("<=", ">=", "within")
EVIDENCE_FIELDS = ("tests", "files")
NODE_ID = re.compile(r"tests/[\w/.-]+\.py::\w+")
RELEASE_TAG = re.compile(r"v?\d+\.\d+\.\d+")


@dataclass(frozen=True)
class Figure:
    """The specification's own figure for a row: a one-sided limit, or a value within a percentage."""

    direction: str
    value: float
    unit: str
    kind: str
    percent: float | None = None

    def limits(self) -> dict[str, float]:
        """The limit each spec row must carry, by its direction."""
        if self.direction == "within":
            return {">=": self.value * (1 - self.percent / 100), "<=": self.value * (1 + self.percent / 100)}
        return {self.direction: self.value}

    def text(self) -> str:
        if self.direction == "within":
            return f"{self.value:g} {self.unit} within {self.percent:g} % ({self.kind})"
        return f"{self.direction} {self.value:g} {self.unit} ({self.kind})"


@dataclass(frozen=True)
class BriefEntry:
    id: str
    group: str
    what: str
    tests: tuple[str, ...] = ()  # evidence: pytest node ids
    files: tuple[str, ...] = ()  # evidence: committed files, relative to the checkout
    figure: Figure | None = None
    spec_rows: tuple[str, ...] = ()

    @property
    def built(self) -> bool:
        return bool(self.tests)


@dataclass(frozen=True)
class Brief:
    file: Path
    groups: dict[str, str]  # id -> title, in the order the list prints them
    entries: tuple[BriefEntry, ...]

    def unbuilt(self) -> list[BriefEntry]:
        return [e for e in self.entries if not e.built]


# ---------------------------------------------------------------------------------------------
# Loading, and the spec held to the specification's figures
# ---------------------------------------------------------------------------------------------


def load_brief(path: Path, rows: dict[str, Row], spec_file: Path) -> Brief:
    """The validated ledger; every row entry's spec rows carry its figure exactly."""
    data = _mapping(_read_yaml(path, "ledger"), str(path), ("groups", "entries"))
    groups = data["groups"]
    if not isinstance(groups, dict) or not groups or ROW_GROUP not in groups:
        raise SpecError(f"{path}: field 'groups' must map group ids to titles and hold {ROW_GROUP!r}")
    for gid, title in groups.items():
        _text(title, f"{path}: groups.{gid}")
    entries = []
    for i, raw in enumerate(_list(data["entries"], f"{path}: field 'entries'")):
        name = raw.get("id", f"#{i}") if isinstance(raw, dict) else f"#{i}"
        entry = _entry(raw, f"{path}: entry {name}", groups)
        if any(e.id == entry.id for e in entries):
            raise SpecError(f"{path}: entry {entry.id}: the id is used twice")
        entries.append(entry)
    brief = Brief(path, {str(k): v for k, v in groups.items()}, tuple(entries))
    _hold_rows_to_brief(brief, rows, spec_file)
    return brief


def _entry(raw: object, where: str, groups: dict) -> BriefEntry:
    entry = _mapping(raw, where, ENTRY_FIELDS, ENTRY_OPTIONAL)
    for field in ENTRY_FIELDS:
        _text(entry[field], f"{where}: field '{field}'")
    if entry["group"] not in groups:
        raise SpecError(f"{where}: field 'group' = {entry['group']!r} is not one of {list(groups)}")
    is_row = entry["group"] == ROW_GROUP
    if is_row != ("figure" in entry) or is_row != ("spec_rows" in entry):
        raise SpecError(f"{where}: an entry of group {ROW_GROUP!r}, and only such an entry, has a 'figure' and 'spec_rows'")
    tests, files = _evidence(entry.get("evidence"), f"{where}: evidence")
    figure, spec_rows = None, ()
    if is_row:
        figure = _figure(entry["figure"], f"{where}: figure")
        spec_rows = tuple(_text(r, f"{where}: spec_rows") for r in _list(entry["spec_rows"], f"{where}: field 'spec_rows'"))
    return BriefEntry(entry["id"], entry["group"], entry["what"], tests, files, figure, spec_rows)


def _evidence(raw: object, where: str) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(tests, files); empty while the entry is not built. Built means at least one test."""
    if raw is None:
        return (), ()
    entry = _mapping(raw, where, (), EVIDENCE_FIELDS)
    for field in EVIDENCE_FIELDS:
        if not isinstance(entry.get(field, []), list):
            raise SpecError(f"{where}: field '{field}' must be a list, got {entry[field]!r}")
    tests, files = tuple(entry.get("tests", ())), tuple(entry.get("files", ()))
    for node in tests:
        if not isinstance(node, str) or not NODE_ID.fullmatch(node.split("[")[0]):
            raise SpecError(f"{where}: test {node!r} is not a pytest node id (tests/<file>.py::<test>)")
    for name in files:
        if not isinstance(name, str) or not name or Path(name).is_absolute() or ".." in Path(name).parts:
            raise SpecError(f"{where}: file {name!r} must be a path inside the checkout")
    if files and not tests:
        raise SpecError(f"{where}: files without a test: a built entry names at least one test that shows it")
    return tests, files


def _figure(raw: object, where: str) -> Figure:
    entry = _mapping(raw, where, FIGURE_FIELDS, ("percent",))
    if entry["direction"] not in FIGURE_DIRECTIONS:
        raise SpecError(f"{where}: field 'direction' = {entry['direction']!r} is not one of {list(FIGURE_DIRECTIONS)}")
    if not is_number(entry["value"]):
        raise SpecError(f"{where}: field 'value' = {entry['value']!r} is not a finite number")
    within = entry["direction"] == "within"
    if within != ("percent" in entry) or (within and not (is_number(entry["percent"]) and 0 < entry["percent"] < 100)):
        raise SpecError(f"{where}: direction 'within', and only it, takes 'percent', a number between 0 and 100")
    return Figure(entry["direction"], float(entry["value"]), _text(entry["unit"], f"{where}: field 'unit'"),
                  _text(entry["kind"], f"{where}: field 'kind'"), float(entry["percent"]) if within else None)


def _hold_rows_to_brief(brief: Brief, rows: dict[str, Row], spec_file: Path) -> None:
    """Every spec row a ledger row entry names carries the specification's figure, and every row
    whose source is `brief` (a requirement of the specification) is named by one: else the spec does not load."""
    named = set()
    for entry in brief.entries:
        if entry.figure is None:
            continue
        limits, where = entry.figure.limits(), f"({brief.file}: entry {entry.id}: the specification's {entry.figure.text()}; a limit never changes)"
        sides = set()
        for name in entry.spec_rows:
            if name not in rows:
                raise SpecError(f"{brief.file}: entry {entry.id}: spec row {name!r} is not a row of {spec_file}")
            row, here = rows[name], f"{spec_file}: row {name}"
            if row.direction not in limits:
                raise SpecError(f"{here}: field 'direction' = {row.direction!r} {where}")
            expected = limits[row.direction]
            if not math.isclose(row.limit, expected, rel_tol=1e-12, abs_tol=1e-12):
                raise SpecError(f"{here}: field 'limit' = {row.limit:g}, not {expected:g} {where}")
            for field, value in (("unit", entry.figure.unit), ("kind", entry.figure.kind)):
                if getattr(row, field) != value:
                    raise SpecError(f"{here}: field '{field}' = {getattr(row, field)!r}, not {value!r} {where}")
            sides.add(row.direction)
            named.add(name)
        if sides != set(limits):
            raise SpecError(f"{brief.file}: entry {entry.id}: the spec rows {list(entry.spec_rows)} must hold every side of {entry.figure.text()}")
    for name, row in rows.items():
        if row.source == "brief" and name not in named:
            raise SpecError(f"{spec_file}: row {name}: its source is the specification, but no row entry of {brief.file} names it")


# ---------------------------------------------------------------------------------------------
# The one list
# ---------------------------------------------------------------------------------------------


def render(spec: Spec) -> list[str]:
    """The list as CI prints it; the last line counts its entries."""
    brief = spec.brief
    lines = [f"The one list: every figure not yet met ({spec.unmet_file}) and every entry of the specification not yet built "
             f"({brief.file}).", "", f"figures not yet met: {len(spec.unmet) or 'none'}"]
    for e in spec.unmet:
        lines.append(f"  {e.row} at {e.corner}: {e.reason}")
        if e.out_of_reach:
            row = spec.rows[e.row]
            best = (max if row.direction == ">=" else min)(e.attempts, key=lambda a: a.figure)
            lines.append(f"    out of reach after {len(e.attempts)} attempts; best figure {best.figure:g} {row.unit} "
                         f"({best.commit[:10]}: {best.tried}); analysis: {e.analysis}")
    unbuilt = brief.unbuilt()
    lines += ["", f"not yet built: {len(unbuilt)} of {len(brief.entries)} entries of the specification"]
    for gid, title in brief.groups.items():
        mine = [e for e in brief.entries if e.group == gid]
        missing = [e for e in mine if not e.built]
        if not missing:
            lines.append(f"  {title}: all {len(mine)} built")
            continue
        lines.append(f"  {title} ({len(missing)} of {len(mine)} not built)")
        width = max(len(e.id) for e in missing)
        lines += [f"    {e.id:<{width}}  {e.what}" for e in missing]
    size = len(spec.unmet) + len(unbuilt)
    lines += ["", f"{size} {'entry' if size == 1 else 'entries'} on the list"]
    return lines


# ---------------------------------------------------------------------------------------------
# The audit: what the checkout shows
# ---------------------------------------------------------------------------------------------


def _git(root: Path, *args: str, check: bool = True) -> subprocess.CompletedProcess:
    try:
        proc = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SetupError("the ledger check needs git (apt-get install git)") from None
    if check and proc.returncode != 0:
        raise SetupError(f"the ledger check needs {root} to be a git checkout: git {args[0]} said {proc.stderr.strip()}")
    return proc


def audit(spec: Spec) -> list[str]:
    """Every way the ledger is not honest, as one line each; empty when it is."""
    root = spec.root
    if root is None:
        raise SetupError("the ledger check reads a checkout: run it inside an odemux checkout")
    _git(root, "rev-parse", "--git-dir")
    return _evidence_problems(spec.brief, root) + _attempt_problems(spec, root) + _limit_problems(spec, root) + _release_problems(spec, root)


def _collected(root: Path, files: list[str]) -> tuple[set[str], str]:
    """Node ids pytest collects from `files` (run in `root`), and its complaint when it cannot."""
    if not files:
        return set(), ""
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    cmd = [sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "--rootdir", str(root), *files]
    proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    if "No module named pytest" in proc.stderr:
        raise SetupError("the ledger check collects the evidence tests with pytest: install the test extras (bash scripts/setup.sh)")
    ids = {line.strip() for line in proc.stdout.splitlines() if "::" in line and not line.startswith(("ERROR", " "))}
    complaint = "" if proc.returncode == 0 else (proc.stdout.strip().splitlines() or ["(no output)"])[-1]
    return ids, complaint


def _evidence_problems(brief: Brief, root: Path) -> list[str]:
    problems = []
    wanted = sorted({t.split("::")[0] for e in brief.entries for t in e.tests})
    present = [f for f in wanted if (root / f).is_file()]
    ids, complaint = _collected(root, present)
    if complaint:
        problems.append(f"pytest could not collect every evidence file: {complaint}")
    files = sorted({f for e in brief.entries for f in e.files})
    tracked = set(_git(root, "ls-files", "-z", "--", *files).stdout.split("\0")) if files else set()
    for e in brief.entries:
        where = f"{brief.file.name}: entry {e.id}"
        for node in e.tests:
            if node.split("::")[0] not in present:
                problems.append(f"{where}: test {node}: no such file in the checkout")
            elif not any(i == node or i.startswith(node + "[") for i in ids):
                problems.append(f"{where}: test {node} is not collected by pytest")
        for name in e.files:
            if not (root / name).exists():
                problems.append(f"{where}: file {name} does not exist")
            elif name not in tracked:
                problems.append(f"{where}: file {name} is not tracked by git (commit it)")
    return problems


def _attempt_problems(spec: Spec, root: Path) -> list[str]:
    problems = []
    for e in spec.unmet:
        for a in e.attempts:
            if _git(root, "cat-file", "-e", f"{a.commit}^{{commit}}", check=False).returncode != 0:
                problems.append(f"{spec.unmet_file.name}: {e.row} at {e.corner}: attempt commit {a.commit} is not in this checkout's history")
    return problems


def _first_committed_rows(root: Path) -> dict[str, tuple[str, dict]]:
    """Each row ever committed in spec/odemux.yaml: (the first commit holding it, its fields there)."""
    first: dict[str, tuple[str, dict]] = {}
    commits = _git(root, "log", "--format=%H", "--reverse", "--", SPEC_PATH.as_posix()).stdout.split()
    for commit in commits:
        shown = _git(root, "show", f"{commit}:{SPEC_PATH.as_posix()}", check=False)
        try:
            data = yaml.safe_load(shown.stdout) if shown.returncode == 0 else None
        except yaml.YAMLError:
            continue
        for raw in (data or {}).get("rows", []) if isinstance(data, dict) else []:
            if isinstance(raw, dict) and isinstance(raw.get("name"), str):
                first.setdefault(raw["name"], (commit, raw))
    return first


def _limit_problems(spec: Spec, root: Path) -> list[str]:
    """A row of ours keeps the direction, limit, unit and kind it was first committed with, and stays."""
    problems = []
    for name, (commit, raw) in _first_committed_rows(root).items():
        here = f"{spec.file.name}: row {name} (first committed in {commit[:10]})"
        if name not in spec.rows:
            problems.append(f"{here} is gone: a row never goes")
            continue
        row = spec.rows[name]
        for field in ("direction", "limit", "unit", "kind"):
            was, now = raw.get(field), getattr(row, field)
            same = math.isclose(now, was, rel_tol=1e-12, abs_tol=1e-12) if field == "limit" and is_number(was) else now == was
            if not same:
                problems.append(f"{here}: field '{field}' = {now!r}, first committed as {was!r}: a limit never changes")
    return problems


def _releases(root: Path) -> list[str]:
    """Version sections of CHANGELOG.md and version tags of the checkout."""
    changelog = root / "CHANGELOG.md"
    found = [f"CHANGELOG.md section {v}" for v in RELEASE_HEADING.findall(changelog.read_text())] if changelog.is_file() else []
    found += [f"tag {t}" for t in _git(root, "tag", "--list").stdout.split() if RELEASE_TAG.fullmatch(t)]
    return found


def _release_problems(spec: Spec, root: Path) -> list[str]:
    """A release beside any entry but rows shown out of reach."""
    holding = sum(not e.out_of_reach for e in spec.unmet) + len(spec.brief.unbuilt())
    if not holding:
        return []
    return [f"release {r} stands while the list holds {holding} entries (only rows shown out of reach may stand at a release): "
            "withdraw it" for r in _releases(root)]
