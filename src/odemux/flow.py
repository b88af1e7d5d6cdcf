"""The chain every cell goes through, knowing cells only through their CellFlow (cells/base.py).

characterise: size -> netlists -> benches at the spec's short corners -> spec check -> report.
signoff adds, for a cell with a layout: layout checks -> DRC -> LVS -> extraction per RC variant
-> the benches again on every extracted view -> LEF. Each run writes into the folder it is given
(build.BuildRun decides whether that folder becomes the result); paths in its report are relative
to that folder. Any miss makes the report fail.
"""

from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

from odemux import progress, signoff
from odemux.cells.base import Cell, CellFlow, Sizing
from odemux.cells.common import params_of, params_yaml
from odemux.cells.registry import cell_flow
from odemux.errors import ParameterError
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut
from odemux.sim.pool import parallel_map
from odemux.spec import SIGNOFF_SET, Check, Spec, check, current, judge, worst_by_row
from odemux.tools import write_atomic

MODES = ("characterise", "signoff")


def _measure(job: tuple[str, Kit, Corner, Dut, Path]) -> dict:
    cell_name, kit, corner, dut, run_dir = job
    return cell_flow(cell_name).measure(dut, corner, kit, run_dir)


def measure_corners(flow: CellFlow, kit: Kit, jobs: list[tuple[Corner, str, Dut]], run_root: Path, workers: int | None) -> list[dict]:
    """Run the cell's benches for each (corner, view, dut), one run folder per job."""
    work = [(flow.name, kit, c, dut, run_root / view / c.name) for c, view, dut in jobs]
    results = parallel_map(_measure, work, workers, "benches")
    for (c, view, _), result in zip(jobs, results):
        result.update(corner=c.name, view=view)
    return results


def check_rows(flow: CellFlow, spec: Spec, results: list[dict]) -> tuple[list[Check], list[str]]:
    """Every measured figure against its row; a row with no bench, or a bench with no row, is a miss too."""
    table = spec.rows_for(flow.name)
    measured = {name for r in results for name in r["rows"]}
    problems = [f"{name}: the spec row has no bench in cell {flow.name!r}" for name in sorted(set(table) - measured)]
    problems += [f"{name}: measured by cell {flow.name!r} but not a row of {spec.file}" for name in sorted(measured - set(table))]
    if problems:
        return [], problems
    checks = [check(table[name], value, r["corner"], r["view"]) for r in results for name, value in r["rows"].items()]
    return checks, judge(checks, table, spec.unmet, spec.released)


def size_and_draw(flow: CellFlow, out: Path, kit: Kit, workers: int | None, given: Cell | None = None) -> tuple[Sizing, Path | None]:
    """Hand-analysis sizing, drawn when the cell has a layout. Designed sizes: the first layout's
    parasitics correct the sizing once, and the cell is redrawn if its sizes moved. Given sizes:
    drawn once and analysed with what their layout tells, never re-sized."""
    if given is not None:
        gds = given.write_gds(out / f"{given.name}.gds") if flow.has_layout else None
        feedback = flow.layout_feedback(gds, given, out / "layout_feedback", kit) if gds else {}
        return flow.size(out / "sizing", workers, given=given, **feedback), gds
    sizing = flow.size(out / "sizing", workers)
    if not flow.has_layout:
        return sizing, None
    gds = sizing.cell.write_gds(out / f"{sizing.cell.name}.gds")
    feedback = flow.layout_feedback(gds, sizing.cell, out / "layout_feedback", kit)
    if not feedback:
        return sizing, gds
    resized = flow.size(out / "sizing_post_layout", workers, **feedback)
    if resized.cell != sizing.cell:
        gds = resized.cell.write_gds(gds)
    return resized, gds


def steps(flow: CellFlow, mode: str) -> list[str]:
    layout = mode == "signoff" and flow.has_layout
    return ["sizing", "netlists", *(["layout checks", "DRC", "LVS", "extraction"] if layout else []), "benches",
            *(["LEF"] if layout else []), "report"]


def row_records(checks: list[Check]) -> list[dict]:
    return [{"row": c.row, "corner": c.corner, "view": c.view, "value": c.value, "limit": c.limit, "margin": c.margin, "pass": c.passed}
            for c in checks]


def corner_records(corners: tuple[Corner, ...]) -> list[dict]:
    return [dict(asdict(c), name=c.name) for c in corners]


def summary(checks: list[Check], spec: Spec) -> list[dict]:
    """Per row: the worst figure over every corner and view, where it is, and its margin."""
    return [
        {"row": name, "unit": spec.rows[name].unit, "direction": spec.rows[name].direction, "limit": c.limit,
         "value": c.value, "corner": c.corner, "view": c.view, "margin": c.margin, "pass": c.passed}
        for name, c in worst_by_row(checks).items()
    ]


def run_cell(cell_name: str, mode: str, out: Path, workers: int | None = None, given: Cell | None = None) -> dict:
    """characterise or signoff one cell into the fresh folder `out`; returns the report (also
    written to out/<mode>.json, with the datasheet as out/datasheet.md)."""
    from odemux import datasheet

    if mode not in MODES:
        raise ParameterError(f"mode = {mode!r} is not one of {list(MODES)}")
    flow = cell_flow(cell_name)
    spec = current()
    kit = spec.kit()
    corners = spec.corner_set(SIGNOFF_SET)
    names = steps(flow, mode)
    layout = "DRC" in names

    def step(name: str) -> None:
        progress.step(names.index(name) + 1, len(names), name)

    step("sizing")
    sizing, gds = size_and_draw(flow, out, kit, workers, given)
    cell = sizing.cell
    write_atomic(out / "sizing.txt", sizing.report())
    step("netlists")
    files = {
        "spice": write_atomic(out / f"{cell.name}.spice", cell.spice()).name,
        "cdl": write_atomic(out / f"{cell.name}.cdl", cell.cdl()).name,
        "params": write_atomic(out / f"{cell.name}.params.yaml", params_yaml(cell)).name,
    }
    problems: list[str] = []
    layout_report: dict = {}
    jobs = [(c, "schematic", Dut(cell.name, cell.spice())) for c in corners]
    if layout:
        files["gds"] = gds.name
        step("layout checks")
        layout_problems = signoff.check_layout(gds, cell.name, flow.ports)
        problems += [f"layout: {p}" for p in layout_problems]
        step("DRC")
        drc = signoff.drc(gds, cell.name, out / "drc", kit)
        if drc.errors:
            problems.append(f"DRC: {drc.errors} errors {drc.by_rule}")
        step("LVS")
        lvs = signoff.lvs(gds, out / files["cdl"], cell.name, out / "lvs", kit)
        if not lvs.match:
            problems.append(f"LVS: no match: {lvs.reasons}")
        step("extraction")
        variants = sorted({c.rc for c in corners})
        extracted = {v: signoff.extract(gds, cell.name, out / f"extract_{v}", kit, v, flow.ports) for v in variants}
        files["extracted"] = {v: str(p.relative_to(out)) for v, p in extracted.items()}
        jobs += [(c, "extracted", Dut(cell.name, extracted[c.rc].read_text())) for c in corners]
        layout_report = {"layout": {"problems": layout_problems}, "drc": {"errors": drc.errors, "by_rule": drc.by_rule},
                         "lvs": {"match": lvs.match, "reasons": list(lvs.reasons)}}
    step("benches")
    results = measure_corners(flow, kit, jobs, out / "runs", workers)
    checks, row_problems = check_rows(flow, spec, results)
    problems += row_problems
    if layout:
        step("LEF")
        files["lef"] = signoff.lef(gds, cell.name, out / "lef", kit, flow.lef_pins).relative_to(out).as_posix()
    step("report")
    report = {
        "cell": cell_name,
        "mode": mode,
        "top": cell.name,
        "kit": kit.name,
        "spec": str(spec.file),
        "params": params_of(cell),
        "params_given": given is not None,
        "corners": corner_records(corners),
        "rc_pairing": {c.name: c.rc for c in corners},
        "files": files,
        "sizing": {"hand": sizing.hand_figures(), "report": sizing.report()},
        **layout_report,
        "rows": row_records(checks),
        "summary": summary(checks, spec),
        "crosschecks": [dict(x, corner=r["corner"], view=r["view"]) for r in results for x in r["crosschecks"]],
        "crosscheck_note": flow.crosscheck_note,
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / f"{mode}.json", json.dumps(report, indent=2) + "\n")
    write_atomic(out / "datasheet.md", datasheet.render(report, out, flow))
    return report


def run_corners(cell_name: str, corner_set: str, out: Path, workers: int | None = None, given: Cell | None = None) -> dict:
    """Schematic benches over a corner set of the spec, on parallel workers, into the fresh folder `out`."""
    flow = cell_flow(cell_name)
    spec = current()
    kit = spec.kit()
    corners = spec.corner_set(corner_set)
    names = ["sizing", "benches", "report"] if given is None else ["benches", "report"]
    if given is None:
        progress.step(1, len(names), "sizing")
    cell = given or size_and_draw(flow, out, kit, workers)[0].cell
    progress.step(names.index("benches") + 1, len(names), "benches")
    results = measure_corners(flow, kit, [(c, "schematic", Dut(cell.name, cell.spice())) for c in corners], out / "runs", workers)
    progress.step(len(names), len(names), "report")
    checks, problems = check_rows(flow, spec, results)
    report = {
        "cell": cell_name,
        "mode": "corners",
        "top": cell.name,
        "spec": str(spec.file),
        "set": corner_set,
        "corners": corner_records(corners),
        "params": params_of(cell),
        "params_given": given is not None,
        "rows": row_records(checks),
        "summary": summary(checks, spec),
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / "corners.json", json.dumps(report, indent=2) + "\n")
    return report
