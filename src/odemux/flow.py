"""The chain every cell goes through: size -> netlists -> GDS -> layout checks -> DRC -> LVS ->
extraction per RC variant -> benches on schematic and extracted views -> spec check -> LEF ->
signoff.json and datasheet. Any miss makes the run fail."""

from __future__ import annotations

import json
import shutil
from dataclasses import asdict
from pathlib import Path

from odemux import signoff
from odemux.cells.registry import cell_flow
from odemux.kit import Corner, Kit, get_kit
from odemux.sim.ngspice import Dut
from odemux.sim.pool import parallel_map
from odemux.spec import Check, check, judge, released, rows, unmet_entries
from odemux.tools import write_atomic


def _measure(job: tuple[str, Kit, Corner, str, Dut, Path]) -> dict:
    cell_name, kit, corner, view, dut, run_dir = job
    return cell_flow(cell_name).measure(dut, corner, kit, run_dir)


def measure_corners(cell_name: str, kit: Kit, jobs: list[tuple[Corner, str, Dut]], run_root: Path, workers: int | None) -> list[dict]:
    """Run the cell's benches for each (corner, view, dut), one run folder per job."""
    work = [(cell_name, kit, c, view, dut, run_root / view / c.name) for c, view, dut in jobs]
    results = parallel_map(_measure, work, workers)
    for (c, view, _), result in zip(jobs, results):
        result.update(corner=c.name, view=view)
    return results


def check_rows(cell_name: str, results: list[dict]) -> tuple[list[Check], list[str]]:
    table = rows(cell_name)
    checks = [check(table[name], value, r["corner"], r["view"]) for r in results for name, value in r["rows"].items()]
    return checks, judge(checks, table, unmet_entries(), released())


def size_and_draw(cell_name: str, out: Path, kit: Kit, workers: int | None):
    """Size from hand analysis, draw, let the layout's parasitics correct the sizing once, and
    redraw if the sizes moved. Returns the final sizing and its GDS."""
    flow = cell_flow(cell_name)
    sizing = flow.size(out / "sizing", workers)
    gds = flow.write_gds(sizing.cell, out / f"{sizing.cell.name}.gds")
    resized = flow.size(out / "sizing_post_layout", workers, **flow.layout_feedback(gds, sizing.cell, out / "layout_feedback", kit))
    if resized.cell != sizing.cell:
        gds = flow.write_gds(resized.cell, gds)
    return resized, gds


def run_signoff(cell_name: str, build_root: Path, workers: int | None = None, kit_name: str = "ihp-sg13g2") -> dict:
    flow = cell_flow(cell_name)
    kit = get_kit(kit_name)
    out = build_root / cell_name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    sizing, gds = size_and_draw(cell_name, out, kit, workers)
    cell = sizing.cell
    write_atomic(out / "sizing.txt", sizing.report())
    spice = write_atomic(out / f"{cell.name}.spice", cell.spice())
    cdl = write_atomic(out / f"{cell.name}.cdl", cell.cdl())

    problems = [f"layout: {p}" for p in signoff.check_layout(gds, cell.name, flow.PORTS)]
    drc = signoff.drc(gds, cell.name, out / "drc", kit)
    if drc.errors:
        problems.append(f"DRC: {drc.errors} errors {drc.by_rule}")
    lvs = signoff.lvs(gds, cdl, cell.name, out / "lvs", kit)
    if not lvs.match:
        problems.append(f"LVS: no match: {lvs.reasons}")

    corners = kit.short_corners()
    variants = sorted({kit.rc_variant(c) for c in corners})
    extracted = {v: signoff.extract(gds, cell.name, out / f"extract_{v or 'nominal'}", kit, v, flow.PORTS) for v in variants}
    jobs = [(c, "schematic", Dut(cell.name, cell.spice())) for c in corners]
    jobs += [(c, "extracted", Dut(cell.name, extracted[kit.rc_variant(c)].read_text())) for c in corners]
    results = measure_corners(cell_name, kit, jobs, out / "runs", workers)
    checks, row_problems = check_rows(cell_name, results)
    problems += row_problems
    lef = signoff.lef(gds, cell.name, out / "lef", kit, flow.LEF_PINS)

    report = {
        "cell": cell_name,
        "top": cell.name,
        "kit": kit.name,
        "gds": str(gds),
        "cdl": str(cdl),
        "spice": str(spice),
        "lef": str(lef),
        "extracted": {v or "nominal": str(p) for v, p in extracted.items()},
        "rc_pairing": {c.name: kit.rc_variant(c) or "nominal" for c in corners},
        "sizing": {"series": asdict(cell.series), "shunt": asdict(cell.shunt), "hand": sizing.hand_figures(), "report": sizing.report()},
        "drc": {"errors": drc.errors, "by_rule": drc.by_rule},
        "lvs": {"match": lvs.match, "reasons": list(lvs.reasons)},
        "rows": [
            {"row": c.row, "corner": c.corner, "view": c.view, "value": c.value, "limit": c.limit, "margin": c.margin, "pass": c.passed}
            for c in checks
        ],
        "crosschecks": [dict(x, corner=r["corner"], view=r["view"]) for r in results for x in r["crosschecks"]],
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / "signoff.json", json.dumps(report, indent=2) + "\n")
    return report


def run_corners(cell_name: str, corner_set: str, build_root: Path, workers: int | None = None, kit_name: str = "ihp-sg13g2") -> dict:
    """Schematic benches over a corner set (`full`: 5 MOS x 3 RES x 3 V x 3 T) on parallel workers."""
    flow = cell_flow(cell_name)
    kit = get_kit(kit_name)
    corners = kit.corner_set(corner_set)
    out = build_root / cell_name / f"corners_{corner_set}"
    if out.exists():
        shutil.rmtree(out)
    cell = size_and_draw(cell_name, out, kit, workers)[0].cell
    results = measure_corners(cell_name, kit, [(c, "schematic", Dut(cell.name, cell.spice())) for c in corners], out / "runs", workers)
    checks, problems = check_rows(cell_name, results)
    report = {
        "cell": cell_name,
        "set": corner_set,
        "corners": len(corners),
        "rows": [{"row": c.row, "corner": c.corner, "value": c.value, "limit": c.limit, "margin": c.margin, "pass": c.passed} for c in checks],
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / "corners.json", json.dumps(report, indent=2) + "\n")
    return report
