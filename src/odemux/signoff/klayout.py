"""KLayout sign-off with the kit's own decks: full DRC and LVS.

- `drc(gds, top, run_dir, kit)` runs `run_drc.py --mp=1 --no_density --run_mode=flat` and counts the
  items of its `*_full.lyrdb` per rule. Flat runs the same rules on the flattened cell; on these
  blocks it is the faster mode (measured, one core: the controller 26 s against 62 s deep, the
  OTA 17 s against 25 s, the channel 22 s against 25 s, the switch 17 s against 18 s). The deck exits 1 when it finds violations; that is a result, not a failure.
- `lvs(gds, cdl, top, run_dir, kit)` runs `run_lvs.py --run_mode=deep`. The deck exits 0 even on a
  mismatch or a crash, so a match needs all of: the log line "Congratulations! Netlists match.", the
  .lvsdb present, every cross-reference pair (circuits, nets, devices, pins, subcircuits) with
  status Match, and every paired port net of the top circuit carrying the same name on both sides.
  MatchWithWarning (a device parameter difference such as W) counts as a failure.
- `lvs_as_parent(gds, cdl, top, ports, run_dir, kit)` compares the cell as a parent sees it: a
  flat top cell's pins pair by name, so two ports swapped in its `.SUBCKT` line still match. Here
  a wrapper cell holds one instance of `top` with its pins' shapes and labels copied up, and the
  schematic is the CDL plus one X call in the declared port order: a swapped header then connects
  the wrong nets, which the deck's strict port mode and the name check both see.
- `signoff_lvs(...)`: both comparisons (SignoffLvs); a match only when both match.

The tolerances the kit's deck applies are data (LVS_TOLERANCES): it sets none for MOS, rppd and
cmim, so KLayout compares their W, L, w and l to its built-in relative 1e-6 (measured on the switch:
0.9e-6 of W or L passes, 1.1e-6 fails, either sign).
"""

from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from odemux.errors import ParameterError, ToolFailedError
from odemux.kit import Kit, python_exe
from odemux.tools import require_file, run_tool

LVS_PASS = "Congratulations! Netlists match."
PARENT_SUFFIX = "_parent"  # the wrapper cell of lvs_as_parent: <top>_parent
PARENT_REASON = "as its parent sees it: "  # how SignoffLvs marks the parent view's reasons
KLAYOUT_RELATIVE_TOLERANCE = 1e-6  # the kit deck's compare of device sizes it sets no tolerance for (measured)
# Relative tolerance per (device model, parameter) of the kit's KLayout LVS (see the module docstring).
LVS_TOLERANCES = dict.fromkeys(
    [(model, size) for model in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim") for size in ("w", "l")], KLAYOUT_RELATIVE_TOLERANCE)


def _fresh_run_dir(run_dir: Path, patterns: tuple[str, ...]) -> Path:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in patterns:  # a stale report must never be read as this run's result
        for old in run_dir.glob(pattern):
            old.unlink()
    return run_dir


# ---------------------------------------------------------------------------------------------
@dataclass
class DrcResult:
    errors: int
    by_rule: dict[str, int]
    report: Path
    seconds: float

    @property
    def clean(self) -> bool:
        return self.errors == 0


def count_lyrdb(report: Path) -> dict[str, int]:
    """Items per rule (category name) in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("drc")
    db.load(str(report))
    counts: Counter[str] = Counter()
    for item in db.each_item():
        counts[db.category_by_id(item.category_id()).name()] += 1
    return dict(sorted(counts.items()))


def drc(gds: Path, top: str, run_dir: Path, kit: Kit) -> DrcResult:
    """Full kit DRC (no density) of `top` in `gds`; results and logs stay in `run_dir`."""
    gds = require_file(gds, "gds")
    run_dir = _fresh_run_dir(run_dir, ("*.lyrdb",))
    cmd = [
        python_exe(), str(kit.drc_script),
        f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--mp=1", "--no_density", "--run_mode=flat",
    ]
    t0 = time.monotonic()
    proc = run_tool(cmd, run_dir, kit, "odemux_drc.txt", check=False)
    seconds = time.monotonic() - t0
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if proc.returncode not in (0, 1) or len(reports) != 1:
        raise ToolFailedError(
            f"DRC of {top!r} gave no single *_full.lyrdb report (exit {proc.returncode}, found "
            f"{[r.name for r in reports]}); see {run_dir / 'odemux_drc.txt'}"
        )
    by_rule = count_lyrdb(reports[0])
    return DrcResult(sum(by_rule.values()), by_rule, reports[0], seconds)


# ---------------------------------------------------------------------------------------------
@dataclass
class LvsResult:
    match: bool
    reasons: list[str] = field(default_factory=list)
    lvsdb: Path | None = None
    log: Path | None = None
    seconds: float = 0.0


def lvsdb_mismatches(lvsdb: Path, top: str | None = None) -> list[str]:
    """Every cross-reference pair in the .lvsdb whose status is not Match, as readable lines, and
    every paired port net of the circuit `top` whose layout and schematic names differ (a pair
    that matched by topology alone, e.g. two symmetric legs' ports exchanged)."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return ["lvsdb holds no cross-reference (the comparison did not run)"]
    ok = db.NetlistCrossReference.Match
    out = []

    def name(obj) -> str:
        if obj is None:
            return "(none)"
        for attr in ("expanded_name", "name"):
            if hasattr(obj, attr):
                value = getattr(obj, attr)
                value = value() if callable(value) else value
                if value:
                    return str(value)
        return str(obj)

    circuits = list(xref.each_circuit_pair())
    if not circuits:
        out.append("lvsdb cross-reference has no circuit pairs")
    for cp in circuits:
        cname = f"{name(cp.first())}/{name(cp.second())}"
        if cp.status() != ok:
            out.append(f"circuit {cname}: {cp.status()}")
        if cp.first() is not None and cp.second() is not None:  # a pin the layout lacks pairs with nothing, even in a matching circuit
            drawn = {part.upper() for p in cp.first().each_pin() if p.name() for part in p.name().split("|")}  # "out|vss": shorted pins
            for pin in cp.second().each_pin():
                if pin.name() and pin.name().upper() not in drawn:
                    out.append(f"{cname} pin layout=(none) schematic={pin.name().upper()}: Mismatch (no such pin in the layout)")
        for kind, pairs in (
            ("net", xref.each_net_pair(cp)),
            ("device", xref.each_device_pair(cp)),
            ("pin", xref.each_pin_pair(cp)),
            ("subcircuit", xref.each_subcircuit_pair(cp)),
        ):
            for pair in pairs:
                if pair.status() != ok:
                    out.append(f"{cname} {kind} layout={name(pair.first())} schematic={name(pair.second())}: {pair.status()}")
        if top is not None and cp.first() is not None and cp.first().name == top:
            for pair in xref.each_net_pair(cp):
                a, b = pair.first(), pair.second()
                ported = a is not None and b is not None and (a.pin_count() or b.pin_count())
                if ported and a.name.upper() != b.name.upper():
                    out.append(f"{cname} net layout={a.name} schematic={b.name}: names differ")
    return out


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, kit: Kit) -> LvsResult:
    """Kit LVS of `top` in `gds` against the CDL netlist `cdl`; artefacts stay in `run_dir`."""
    gds = require_file(gds, "gds")
    cdl = require_file(cdl, "cdl")
    run_dir = _fresh_run_dir(run_dir, ("*.lvsdb", "*.log", "*_extracted.cir"))
    cmd = [
        python_exe(), str(kit.lvs_script),
        f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep",
    ]
    t0 = time.monotonic()
    proc = run_tool(cmd, run_dir, kit, "odemux_lvs.txt", check=False)
    seconds = time.monotonic() - t0
    base = gds.name.split(".")[0]
    lvsdb = run_dir / f"{base}.lvsdb"
    log = run_dir / f"{base}.log"
    text = proc.stdout + proc.stderr + (log.read_text(errors="replace") if log.is_file() else "")
    reasons = []
    if proc.returncode != 0:
        reasons.append(f"run_lvs.py exited {proc.returncode}")
    if LVS_PASS not in text:
        reasons.append(f"log lacks '{LVS_PASS}'")
    if not lvsdb.is_file():
        reasons.append(f"no lvsdb {lvsdb.name} written")
    else:
        try:
            reasons += lvsdb_mismatches(lvsdb, top)
        except Exception as exc:  # noqa: BLE001 - an unreadable lvsdb is a failed LVS, with the reason
            reasons.append(f"lvsdb {lvsdb.name} unreadable: {exc}")
    return LvsResult(not reasons, reasons, lvsdb if lvsdb.is_file() else None, log if log.is_file() else None, seconds)


def parent_view(gds: Path, cdl: Path, top: str, ports: tuple[str, ...], out_dir: Path) -> tuple[Path, Path, str]:
    """(GDS, CDL, top) of a wrapper cell that instantiates `top` once, as a parent does: the GDS
    with a new top cell `<top>_parent` holding the instance and a copy of each port's pin shape
    and label; the CDL with `.SUBCKT <top>_parent <ports>` and one X call in `ports` order."""
    import klayout.db as db

    from odemux.kit import tech
    from odemux.signoff.layout_checks import pin_box

    gds, cdl = require_file(gds, "gds"), require_file(cdl, "cdl")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise ParameterError(f"top = {top!r}: no such cell in {gds.name}")
    child = layout.cell(top)
    parent_name = top + PARENT_SUFFIX
    if layout.has_cell(parent_name):
        raise ParameterError(f"{gds.name} already holds a cell {parent_name!r}; the parent view needs that name")
    parent = layout.create_cell(parent_name)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    for port in ports:  # a port without a pin stays unconnected up here: LVS then names it
        found = pin_box(layout, child, port)
        if found is None:
            continue
        metal, box = found
        for datatype in (0, tech.PIN_DATATYPE):
            parent.shapes(layout.layer(tech.PIN_METALS[metal], datatype)).insert(box)
        parent.shapes(layout.layer(tech.PIN_METALS[metal], tech.LABEL_DATATYPE)).insert(db.Text(port, db.Trans(box.center())))
    out_dir.mkdir(parents=True, exist_ok=True)
    parent_gds = out_dir / f"{parent_name}.gds"
    layout.write(str(parent_gds))
    parent_cdl = out_dir / f"{parent_name}.cdl"
    parent_cdl.write_text(cdl.read_text().rstrip("\n") + "\n\n" + f"* {top} as its parent sees it: one instance, ports in the declared order\n"
                          f".SUBCKT {parent_name} {' '.join(ports)}\nX{top} {' '.join(ports)} {top}\n.ENDS\n")
    return parent_gds, parent_cdl, parent_name


def lvs_as_parent(gds: Path, cdl: Path, top: str, ports: tuple[str, ...], run_dir: Path, kit: Kit) -> LvsResult:
    """Kit LVS of `top` instantiated once in a wrapper (parent_view), ports in `ports` order."""
    run_dir = Path(run_dir)
    parent_gds, parent_cdl, parent_name = parent_view(gds, cdl, top, ports, run_dir / "view")
    return lvs(parent_gds, parent_cdl, parent_name, run_dir, kit)


@dataclass
class SignoffLvs:
    """The sign-off's LVS: the flat comparison and the parent view's; it matches only when both do,
    and its reasons are both's (the parent view's prefixed PARENT_REASON)."""

    flat: LvsResult
    parent: LvsResult

    @property
    def match(self) -> bool:
        return self.flat.match and self.parent.match

    @property
    def reasons(self) -> list[str]:
        return self.flat.reasons + [PARENT_REASON + r for r in self.parent.reasons]


def signoff_lvs(gds: Path, cdl: Path, top: str, ports: tuple[str, ...], run_dir: Path, kit: Kit) -> SignoffLvs:
    """The flat top cell against the CDL, and the cell as its parent sees it."""
    return SignoffLvs(lvs(gds, cdl, top, Path(run_dir) / "flat", kit), lvs_as_parent(gds, cdl, top, ports, Path(run_dir) / "parent", kit))
