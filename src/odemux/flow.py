"""The chain every cell goes through, knowing cells only through their CellFlow (cells/base.py).

characterise: size -> netlists -> benches at the spec's short corners (and at any other corner set
the cell asks for) -> its Monte Carlo, if it has one -> spec check -> report.
signoff adds, for a cell with a layout: layout checks -> DRC -> LVS -> extraction per RC variant
-> the benches again on every extracted view -> LEF. Given a GDS (a designer's own layout), the
sign-off takes its sizes as given, runs the layout gates on that GDS first and only then the
sizing's analysis, the extraction and the rest; verify runs the layout gates alone.
Each run writes into the folder it is given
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
from odemux.tools import require_file, write_atomic

MODES = ("characterise", "signoff")


def _measure(job: tuple[str, Kit, Corner, Dut, Path, bool]) -> dict:
    cell_name, kit, corner, dut, run_dir, signoff_set = job
    return cell_flow(cell_name).measure(dut, corner, kit, run_dir, signoff_set=signoff_set)


def measure_corners(flow: CellFlow, kit: Kit, jobs: list[tuple[Corner, str, Dut]], run_root: Path, workers: int | None,
                    signoff_set: bool = True) -> list[dict]:
    """Run the cell's benches for each (corner, view, dut), one run folder per job; outside the
    sign-off set without the cell's signoff_set_rows."""
    work = [(flow.name, kit, c, dut, run_root / view / c.name, signoff_set) for c, view, dut in jobs]
    results = parallel_map(_measure, work, workers, "benches")
    for (c, view, _), result in zip(jobs, results):
        result.update(corner=c.name, view=view)
    return results


def check_rows(flow: CellFlow, spec: Spec, results: list[dict], with_monte_carlo: bool = True,
               with_signoff_set: bool = True) -> tuple[list[Check], list[str]]:
    """Every measured figure against its row; a row with no bench, or a bench with no row, is a
    miss too. Without the Monte Carlo (`corners`), its rows are not expected; nor the rows kept to
    the sign-off set on another set."""
    table = spec.rows_for(flow.name)
    skipped = (() if with_monte_carlo else flow.monte_carlo_rows) + (() if with_signoff_set else flow.signoff_set_rows)
    table = {name: row for name, row in table.items() if name not in skipped}
    measured = {name for r in results for name in r["rows"]}
    problems = [f"{name}: the spec row has no bench in cell {flow.name!r}" for name in sorted(set(table) - measured)]
    problems += [f"{name}: measured by cell {flow.name!r} but not a row of {spec.file}" for name in sorted(measured - set(table))]
    if problems:
        return [], problems
    checks = [check(table[name], value, r["corner"], r["view"]) for r in results for name, value in r["rows"].items()]
    return checks, judge(checks, table, spec.unmet, spec.released)


def crosscheck_records(results: list[dict]) -> tuple[list[dict], list[str]]:
    """Every independent check with its corner and view, and a problem for each that disagrees."""
    records = [dict(x, corner=r["corner"], view=r["view"]) for r in results for x in r["crosschecks"]]
    problems = [f"cross-check {x['quantity']} at {x['corner']} ({x['view']}, {x['at']}): {x['bench']:.4g} against {x['independent']:.4g} "
                f"{x['unit']}, outside {x['tolerance']}" for x in records if not x["agree"]]
    return records, problems


def figure_records(results: list[dict]) -> list[dict]:
    """Reported figures that are not rows (e.g. the supply current), per corner and view."""
    return [{"name": name, "value": value, "corner": r["corner"], "view": r["view"]} for r in results for name, value in r.get("figures", {}).items()]


def dut_of(flow: CellFlow, cell: Cell, netlist: str | None = None) -> Dut:
    """The cell for its benches: its own netlist, or an extracted `netlist` (with its variants)."""
    text = flow.bench_netlist(cell) if netlist is None else flow.extracted_bench_netlist(cell, netlist)
    return Dut(cell.name, text, flow.bench_conditions(cell))


def monte_carlo(flow: CellFlow, cell: Cell, kit: Kit, spec: Spec, run_root: Path, workers: int | None, runs: int | None = None,
                netlist: str | None = None, view: str = "schematic") -> dict:
    """The cell's Monte Carlo at the spec's corner and seed, as a result like a corner's, with its
    statistics under 'mc'; on `netlist` (an extracted view) instead of the cell's own when given."""
    mc = spec.monte_carlo
    result = flow.monte_carlo(dut_of(flow, cell, netlist), mc.corner, kit, run_root, runs or mc.runs, mc.seed, workers)
    return dict(result, corner=mc.corner.name, view=view)


def layout_checks(flow: CellFlow, gds: Path, top: str, cell: Cell | None = None) -> dict[str, dict]:
    """Every check of the cell `top` of a GDS that is not DRC or LVS: the pins, prBoundary and grid
    of every cell, then the cell's own (e.g. its matching) for the sized `cell` (None: the
    published one): {check: {'pass': bool, 'detail': str}}."""
    generic = signoff.check_layout(gds, top, flow.ports)
    return {"pins, boundary, grid": {"pass": not generic, "detail": "; ".join(generic) or "clean"}, **flow.layout_checks(gds, top, cell)}


def size_and_draw(flow: CellFlow, out: Path, kit: Kit, workers: int | None, given: Cell | None = None) -> tuple[Sizing, Path | None]:
    """Hand-analysis sizing, drawn when the cell has a layout. Designed sizes: the first layout's
    parasitics correct the sizing once, and the cell is redrawn if its sizes moved. Given sizes:
    drawn once and analysed with what their layout tells, never re-sized."""
    if given is not None:
        gds = given.write_gds(out / f"{given.name}.gds") if flow.has_layout else None
        return analyse_given(flow, given, gds, out, kit, workers), gds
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


def analyse_given(flow: CellFlow, cell: Cell, gds: Path | None, out: Path, kit: Kit, workers: int | None) -> Sizing:
    """The hand analysis of given sizes, with what their layout `gds` (if any) tells; never re-sized."""
    feedback = flow.layout_feedback(gds, cell, out / "layout_feedback", kit) if gds else {}
    return flow.size(out / "sizing", workers, given=cell, **feedback)


def steps(flow: CellFlow, mode: str, given_gds: bool = False) -> list[str]:
    """The run's step names; with a given GDS the layout gates come before the sizing's analysis
    (which extracts the layout), so a broken layout stops at its gates."""
    layout = mode == "signoff" and flow.has_layout
    gates = ["layout checks", "DRC", "LVS", SECOND_ENGINES] if layout else []
    head = ["netlists", *gates, "sizing"] if given_gds else ["sizing", "netlists", *gates]
    return [*head, *(["extraction"] if layout else []), "benches",
            *(f"{name} set" for name in flow.characterise_sets), *(["Monte Carlo"] if flow.monte_carlo_rows else []),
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


def gate_problems(layout_problems: list[str], drc: signoff.DrcResult, lvs: signoff.LvsResult | signoff.SignoffLvs) -> list[str]:
    """What the layout gates say: each layout-check problem, DRC's total error count with its
    rules, and LVS's reasons; empty when the layout passes all three."""
    problems = [f"layout: {p}" for p in layout_problems]
    if drc.errors:
        problems.append(f"DRC: {drc.errors} errors {drc.by_rule}")
    if not lvs.match:
        problems.append(f"LVS: no match: {lvs.reasons}")
    return problems


def layout_gates(flow: CellFlow, gds: Path, cdl: Path, top: str, out: Path, kit: Kit, step=lambda name: None,
                 cell: Cell | None = None) -> tuple[dict, list[str]]:
    """The layout gates on `gds`: the layout checks (for the sized `cell`; None: the published
    one), the kit's DRC and LVS against `cdl` (flat, and as a parent sees the cell); (report keys,
    problems). `step(name)` announces each gate."""
    step("layout checks")
    layout_check = layout_checks(flow, gds, top, cell)
    layout_problems = [f"{name}: {c['detail']}" for name, c in layout_check.items() if not c["pass"]]
    step("DRC")
    drc = signoff.drc(gds, top, out / "drc", kit)
    step("LVS")
    lvs = signoff.signoff_lvs(gds, cdl, top, flow.ports, out / "lvs", kit)
    report = {"layout": {"problems": layout_problems}, "layout_check": layout_check,
              "drc": {"errors": drc.errors, "by_rule": drc.by_rule},
              "lvs": {"match": lvs.match, "flat": lvs.flat.match, "as_parent": lvs.parent.match, "reasons": lvs.reasons,
                      "port_order": PORT_ORDER_NOTE}}
    return report, gate_problems(layout_problems, drc, lvs)


SECOND_ENGINES = "Magic DRC, Netgen LVS"


def second_engines(gds: Path, cdl: Path, top: str, ports: tuple[str, ...], out: Path, kit: Kit) -> tuple[dict, list[str]]:
    """Magic's DRC and Netgen's LVS on a layout the kit's KLayout DRC and LVS passed: both must
    agree (Magic's drc(fast) style finds nothing, Netgen matches). Magic's drc(full) style is run
    too and reported rule by rule. (report keys, problems)."""
    from odemux.signoff import magic, netgen

    fast = magic.drc(gds, top, out / "magic_drc", kit)
    full = magic.drc(gds, top, out / "magic_drc_full", kit, magic.MAGIC_DRC_FULL)
    second = netgen.lvs(magic.lvs_netlist(gds, top, out / "netgen", kit, ports), cdl, top, out / "netgen", kit)
    report = {"second_engines": {"magic_drc": {"style": fast.style, "errors": fast.errors, "by_rule": fast.by_rule},
                                 "magic_drc_full": {"style": full.style, "errors": full.errors, "by_rule": full.by_rule},
                                 "netgen_lvs": {"match": second.match, "dropped": second.dropped, "reasons": second.reasons}}}
    problems = [f"Magic DRC ({fast.style}): {fast.errors} errors {fast.by_rule}, where the kit's KLayout DRC found none"] if fast.errors else []
    if not second.match:
        problems.append(f"Netgen LVS: no match, where the kit's KLayout LVS matched: {second.reasons}")
    return report, problems


PORT_ORDER_NOTE = ("compared twice: the flat top cell against its CDL (pins pair by name), and the cell as its parent sees it, "
                   "one instance in a wrapper cell against the CDL plus one X call in the declared port order (a swapped "
                   ".SUBCKT header then joins the wrong nets); in both, every paired port net must carry the same name")


def top_of(flow: CellFlow) -> str:
    """The cell's subcircuit and layout top cell: its dataclass's default name."""
    return flow.cell_type.__dataclass_fields__["name"].default


def given_layout(flow: CellFlow, gds: Path, cdl: Path | None, top: str) -> tuple[Path, Path | None]:
    """A designer's GDS (and CDL) checked before anything runs: both readable, the GDS holding the
    cell `top`, the CDL (when given) defining it; bad input raises ParameterError naming the option."""
    import klayout.db as db

    gds = require_file(gds, "--gds")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ParameterError(f"--gds {gds}: not a layout KLayout reads ({str(err).splitlines()[0]})") from None
    if not layout.has_cell(top):
        raise ParameterError(f"--gds {gds}: no cell {top!r} (its top cells: {[c.name for c in layout.top_cells()]})")
    if cdl is not None:
        cdl = require_file(cdl, "--cdl")
        try:
            heads = [line.split() for line in cdl.read_text().splitlines() if line.strip().upper().startswith(".SUBCKT")]
        except UnicodeDecodeError:
            raise ParameterError(f"--cdl {cdl}: not a text file (not UTF-8)") from None
        if not any(len(h) > 1 and h[1] == top for h in heads):
            raise ParameterError(f"--cdl {cdl}: no '.SUBCKT {top} ...' line (the cell's top)")
    return gds, cdl


def verify_layout(cell_name: str, gds: Path, cdl: Path, out: Path) -> dict:
    """The layout gates alone on a given GDS against a CDL, into the fresh folder `out`; returns
    the report (also out/verify.json). Nothing is published."""
    flow = cell_flow(cell_name)
    kit = current().kit()
    top = top_of(flow)
    names = ["layout checks", "DRC", "LVS", "report"]
    gates, problems = layout_gates(flow, gds, cdl, top, out, kit, lambda name: progress.step(names.index(name) + 1, len(names), name))
    progress.step(len(names), len(names), "report")
    report = {"cell": cell_name, "mode": "verify", "top": top, "kit": kit.name, "gds": str(gds), "cdl": str(cdl),
              **gates, "problems": problems, "pass": not problems}
    write_atomic(out / "verify.json", json.dumps(report, indent=2) + "\n")
    return report


def _stopped(cell_name: str, mode: str, cell: Cell, kit: Kit, corners: tuple[Corner, ...], files: dict, layout_report: dict,
             problems: list[str], out: Path) -> dict:
    """The report of a sign-off that stopped at its layout gates: no extraction, benches or LEF."""
    report = {"cell": cell_name, "mode": mode, "top": cell.name, "kit": kit.name, "params": params_of(cell), "files": files,
              "corners": corner_records(corners), **layout_report, "rows": [], "summary": [],
              "problems": [*problems, "stopped after the layout gates: no extraction, benches, spec check or LEF on a failing layout"],
              "pass": False}
    write_atomic(out / f"{mode}.json", json.dumps(report, indent=2) + "\n")
    return report


def run_cell(cell_name: str, mode: str, out: Path, workers: int | None = None, given: Cell | None = None,
             gds: Path | None = None, cdl: Path | None = None) -> dict:
    """characterise or signoff one cell into the fresh folder `out`; returns the report (also
    written to out/<mode>.json, with the datasheet as out/datasheet.md). `gds` (sign-off of a cell
    with a layout, with `given` sizes) signs off that layout instead of a drawn one, against
    `cdl` when given (else the cell's own CDL); its gates run before the sizing's analysis."""
    from odemux import datasheet

    if mode not in MODES:
        raise ParameterError(f"mode = {mode!r} is not one of {list(MODES)}")
    flow = cell_flow(cell_name)
    if gds is not None and not (mode == "signoff" and flow.has_layout and given is not None):
        raise ParameterError("--gds: only the sign-off of a cell with a layout, at given sizes, takes a layout of its own")
    spec = current()
    kit = spec.kit()
    corners = spec.corner_set(SIGNOFF_SET)
    names = steps(flow, mode, given_gds=gds is not None)
    layout = "DRC" in names

    def step(name: str) -> None:
        progress.step(names.index(name) + 1, len(names), name)

    sizing, source = None, {}
    if gds is None:
        step("sizing")
        sizing, gds = size_and_draw(flow, out, kit, workers, given)
        cell = sizing.cell
    else:
        cell = given
        source = {"layout_given": {"gds": str(gds), "cdl": str(cdl) if cdl is not None else "the cell's own"}}
        gds = write_atomic(out / f"{cell.name}.gds", gds.read_bytes())
    step("netlists")
    files = {
        "spice": write_atomic(out / f"{cell.name}.spice", cell.spice()).name,
        "cdl": write_atomic(out / f"{cell.name}.cdl", cdl.read_text() if cdl is not None else cell.cdl()).name,
        "params": write_atomic(out / f"{cell.name}.params.yaml", params_yaml(cell)).name,
    }
    problems: list[str] = []
    layout_report: dict = {}
    jobs = [(c, "schematic", dut_of(flow, cell)) for c in corners]
    if layout:
        files["gds"] = gds.name
        layout_report.update(source)
        gates, problems = layout_gates(flow, gds, out / files["cdl"], cell.name, out, kit, step, cell)
        layout_report.update(gates)
        if not problems:
            step(SECOND_ENGINES)
            engines, problems = second_engines(gds, out / files["cdl"], cell.name, flow.ports, out, kit)
            layout_report.update(engines)
        if problems:  # nothing downstream of a layout that fails its gates means anything
            return _stopped(cell_name, mode, cell, kit, corners, files, layout_report, problems, out)
    if sizing is None:
        step("sizing")
        sizing = analyse_given(flow, cell, gds, out, kit, workers)
    write_atomic(out / "sizing.txt", sizing.report())
    if layout:
        width, height = signoff.boundary_size(gds, cell.name)
        layout_report["size_um"] = {"width": round(width, 3), "height": round(height, 3), "area_um2": round(width * height, 1)}
        step("extraction")
        variants = sorted({c.rc for c in corners})
        extracted = {v: signoff.extract(gds, cell.name, out / f"extract_{v}", kit, v, flow.ports) for v in variants}
        files["extracted"] = {v: str(p.relative_to(out)) for v, p in extracted.items()}
        netlists = {v: p.read_text() for v, p in extracted.items()}
        layout_report.update({"extracted": files["extracted"], **flow.extraction_report(cell, netlists, out / "extraction_report", kit)})
        jobs += [(c, "extracted", dut_of(flow, cell, netlists[c.rc])) for c in corners]
    step("benches")
    results = measure_corners(flow, kit, jobs, out / "runs", workers)
    files.update({f"plot_{name}": path for name, path in flow.plots(results, out).items()})
    all_results = list(results)
    for set_name in flow.characterise_sets:
        step(f"{set_name} set")
        done = {c.name for c in corners}
        more = [(c, "schematic", dut_of(flow, cell)) for c in spec.corner_set(set_name) if c.name not in done]
        all_results += measure_corners(flow, kit, more, out / f"runs_{set_name}", workers, signoff_set=False)
    mc_report = {}
    if flow.monte_carlo_rows:
        step("Monte Carlo")
        mc_netlists = {"schematic": None}
        if layout:  # the extracted view too, at the RC variant the Monte Carlo's corner pairs
            mc_netlists["extracted"] = netlists[spec.monte_carlo.corner.rc]
        mc_report = {"mc": {}}
        for view, netlist in mc_netlists.items():
            mc_result = monte_carlo(flow, cell, kit, spec, out / f"monte_carlo_{view}", workers, netlist=netlist, view=view)
            all_results.append(mc_result)
            mc_report["mc"][view] = mc_result["mc"]
    checks, row_problems = check_rows(flow, spec, all_results)
    crosschecks, crosscheck_problems = crosscheck_records(all_results)
    problems += row_problems + crosscheck_problems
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
        "spice": files["spice"],
        "cdl": files["cdl"],
        "pins": list(flow.ports),
        **flow.report_extras(cell),
        "params": params_of(cell),
        "params_given": given is not None,
        "corners": corner_records(corners),
        "corner_sets": {SIGNOFF_SET: len(corners), **{name: len(spec.corner_set(name)) for name in flow.characterise_sets}},
        "rc_pairing": {c.name: c.rc for c in corners},
        "files": files,
        "sizing": {"hand": sizing.hand_figures(), "simulated": sizing.simulated_figures(), "report": sizing.report()},
        **layout_report,
        "rows": row_records(checks),
        "summary": summary(checks, spec),
        **mc_report,
        **flow.report_results(all_results),
        "figures": figure_records(all_results),
        "crosschecks": crosschecks,
        "crosscheck_note": flow.crosscheck_note,
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / f"{mode}.json", json.dumps(report, indent=2) + "\n")
    write_atomic(out / "datasheet.md", datasheet.render(report, out, flow))
    return report


def _given_or_sized(flow: CellFlow, out: Path, kit: Kit, workers: int | None, given: Cell | None, work: str) -> tuple[Cell, list[str]]:
    """The cell to run `work` on: the given sizes, or sized here (a step of its own); and the
    run's step names, with `work` announced."""
    names = ["sizing", work, "report"] if given is None else [work, "report"]
    if given is None:
        progress.step(1, len(names), "sizing")
    cell = given or size_and_draw(flow, out, kit, workers)[0].cell
    progress.step(names.index(work) + 1, len(names), work)
    return cell, names


def run_corners(cell_name: str, corner_set: str, out: Path, workers: int | None = None, given: Cell | None = None) -> dict:
    """Schematic benches over a corner set of the spec, on parallel workers, into the fresh folder `out`."""
    flow = cell_flow(cell_name)
    spec = current()
    kit = spec.kit()
    corners = spec.corner_set(corner_set)
    cell, names = _given_or_sized(flow, out, kit, workers, given, "benches")
    signoff_set = corner_set == SIGNOFF_SET
    results = measure_corners(flow, kit, [(c, "schematic", dut_of(flow, cell)) for c in corners], out / "runs", workers, signoff_set)
    progress.step(len(names), len(names), "report")
    checks, problems = check_rows(flow, spec, results, with_monte_carlo=False, with_signoff_set=signoff_set)
    crosschecks, crosscheck_problems = crosscheck_records(results)
    problems += crosscheck_problems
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
        "figures": figure_records(results),
        "crosschecks": crosschecks,
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / "corners.json", json.dumps(report, indent=2) + "\n")
    return report


def run_monte_carlo(cell_name: str, out: Path, runs: int | None = None, workers: int | None = None, given: Cell | None = None) -> dict:
    """The cell's Monte Carlo alone (the spec's corner and seed; `runs` overrides the spec's count:
    the first runs repeat the spec's exactly) into the fresh folder `out`; its rows judged."""
    flow = cell_flow(cell_name)
    if not flow.monte_carlo_rows:
        raise ParameterError(f"cell {cell_name!r} has no Monte Carlo rows")
    spec = current()
    kit = spec.kit()
    cell, names = _given_or_sized(flow, out, kit, workers, given, "Monte Carlo")
    result = monte_carlo(flow, cell, kit, spec, out / "monte_carlo", workers, runs)
    progress.step(len(names), len(names), "report")
    table = {name: spec.rows_for(flow.name)[name] for name in flow.monte_carlo_rows}
    checks = [check(table[name], value, result["corner"], result["view"]) for name, value in result["rows"].items()]
    crosschecks, problems = crosscheck_records([result])
    problems += judge(checks, table, spec.unmet, spec.released)
    report = {
        "cell": cell_name,
        "mode": "mc",
        "top": cell.name,
        "spec": str(spec.file),
        "corners": corner_records((spec.monte_carlo.corner,)),
        "params": params_of(cell),
        "params_given": given is not None,
        "mc": {"schematic": result["mc"]},
        "rows": row_records(checks),
        "summary": summary(checks, spec),
        "crosschecks": crosschecks,
        "problems": problems,
        "pass": not problems,
    }
    write_atomic(out / "mc.json", json.dumps(report, indent=2) + "\n")
    return report
