"""KLayout sign-off with the kit's own decks: full DRC and LVS.

- `drc(gds, top, run_dir, kit)` runs `run_drc.py --mp=1 --no_density` and counts the items of its
  `*_full.lyrdb` per rule. The deck exits 1 when it finds violations; that is a result, not a failure.
- `lvs(gds, cdl, top, run_dir, kit)` runs `run_lvs.py --run_mode=deep`. The deck exits 0 even on a
  mismatch or a crash, so a match needs all of: the log line "Congratulations! Netlists match.", the
  .lvsdb present, and every cross-reference pair (circuits, nets, devices, pins, subcircuits) with
  status Match. MatchWithWarning (a device parameter difference such as W) counts as a failure.
"""

from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from odemux.errors import ToolFailedError
from odemux.kit import Kit, python_exe
from odemux.tools import require_file, run_tool

LVS_PASS = "Congratulations! Netlists match."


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
        f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--mp=1", "--no_density",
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


def lvsdb_mismatches(lvsdb: Path) -> list[str]:
    """Every cross-reference pair in the .lvsdb whose status is not Match, as readable lines."""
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
            reasons += lvsdb_mismatches(lvsdb)
        except Exception as exc:  # noqa: BLE001 - an unreadable lvsdb is a failed LVS, with the reason
            reasons.append(f"lvsdb {lvsdb.name} unreadable: {exc}")
    return LvsResult(not reasons, reasons, lvsdb if lvsdb.is_file() else None, log if log.is_file() else None, seconds)
