"""odemux: size, characterise and sign off the cells of the SMILE baseband demultiplexer.

Runs inside an odemux checkout: the spec (spec/odemux.yaml) and the unmet list (spec/unmet.yaml)
are found from the working folder, or given with --spec. Options go before or after the command.
"""

from __future__ import annotations

import argparse
import signal
import sys
from importlib.metadata import PackageNotFoundError, version
from pathlib import Path

import yaml

from odemux import progress
from odemux.cells.registry import CELL_FLOWS, cell_flow
from odemux.errors import OdemuxError, ParameterError

EXIT_MET, EXIT_MISS, EXIT_ERROR, EXIT_INTERRUPTED = 0, 1, 2, 130

EPILOG = """exit codes:
  0    done: every row met, DRC clean, LVS match, layout checks passed
  1    a miss: a spec row not on the unmet list, DRC, LVS or a layout check; the run's folder is
       kept as <target>.failed-<stamp>, the previous result, views/ and the datasheet are untouched;
       for `unmet --check`, a ledger that is not honest
  2    bad input or a tool error (argument, params file, spec, kit, tool, folder, a busy cell)
  130  interrupted (Ctrl-C or SIGTERM): tools stopped, the partial folder kept as .failed-<stamp>
make keeps the code in its message ("odemux exit N"); make itself exits 2 on any failed recipe.
"""


def _version() -> str:
    try:
        return version("odemux")
    except PackageNotFoundError:
        return "unknown (not installed)"


def _whole_number(what: str, minimum: int):
    """An argparse type: a whole number of `what`, at least `minimum`."""

    def parse(text: str) -> int:
        try:
            value = int(text)
        except ValueError:
            value = minimum - 1
        if value < minimum or str(value) != text.strip():
            raise argparse.ArgumentTypeError(f"must be a whole number of {what} >= {minimum}, got {text!r}")
        return value

    return parse


_workers = _whole_number("workers", 1)
_runs = _whole_number("Monte Carlo runs", 2)


def _common(parser: argparse.ArgumentParser, top: bool) -> None:
    """The options every command takes, before or after its name; a value given after wins."""
    default = (lambda value: value) if top else (lambda value: argparse.SUPPRESS)
    parser.add_argument("--spec", type=Path, metavar="FILE", default=default(None),
                        help="spec file (default: spec/odemux.yaml of the checkout around the working folder); "
                             "its unmet list is unmet.yaml beside it")
    parser.add_argument("--build", type=Path, metavar="DIR", default=default(None),
                        help="build folder (default: build/ of the checkout)")
    parser.add_argument("--workers", type=_workers, metavar="N", default=default(None),
                        help="parallel ngspice workers, a whole number >= 1 (default: the number of cores)")


def _corner_set_help() -> str:
    from odemux import spec

    try:
        sets = sorted(spec.load(*spec.locate()).corner_sets)
    except OdemuxError:
        sets = list(spec.REQUIRED_SETS)
    return f"corner set of the spec, one of {{{','.join(sets)}}} (default: full)"


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="odemux", description=__doc__, epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--version", action="version", version=f"odemux {_version()}")
    _common(parser, top=True)
    sub = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    cells = sorted(CELL_FLOWS)
    cell_help = f"the cell, one of {{{','.join(cells)}}}"
    params_help = "sign off exactly these sizes (a YAML file of the cell's dataclass fields, as `size --write-params` writes it)"

    def command(name: str, func, help_text: str, cell: bool = True) -> argparse.ArgumentParser:
        p = sub.add_parser(name, help=help_text, description=help_text, epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
        _common(p, top=False)
        if cell:
            p.add_argument("cell", choices=cells, metavar="CELL", help=cell_help)
        p.set_defaults(func=func)
        return p

    p = command("signoff", cmd_run, "the whole chain for one cell: sizing, netlists, layout, DRC, LVS, extraction, benches, spec, LEF, datasheet")
    p.add_argument("--params", type=Path, metavar="FILE", help=params_help)
    p.add_argument("--no-publish", dest="publish", action="store_false", help="do not write views/<cell>/ and docs/datasheets/<cell>.md")
    p.add_argument("--gds", type=Path, metavar="FILE",
                   help="sign off this layout (a designer's own GDS, its top cell the cell's name) instead of drawing one: its sizes "
                        "come from --params, else from the published views/<cell>/<top>.params.yaml; the layout gates run before "
                        "anything else; the run builds into build/<cell>-gds and never publishes")
    p.add_argument("--cdl", type=Path, metavar="FILE", help="with --gds: the CDL that LVS compares with (default: the cell's own, from its sizes)")
    p = command("verify", cmd_verify, "the layout gates alone on a given GDS: the cell's layout checks, the kit's DRC, and its LVS "
                "against the cell's published CDL (or --cdl), flat and as a parent sees the cell; builds into build/<cell>-verify, "
                "publishes nothing; exit 0 clean, 1 on a miss, 2 on bad input")
    p.add_argument("--gds", type=Path, required=True, metavar="FILE", help="the GDS to verify (its top cell: the cell's own name)")
    p.add_argument("--cdl", type=Path, metavar="FILE", help="the CDL to compare with (default: the published views/<cell>/<top>.cdl)")
    p = command("check-layout", cmd_check_layout, "the layout checks of a cell on any GDS: pins, prBoundary, grid and the "
                "cell's own (the OTA's cross-quad and guard ring); exit 0 clean, 1 on a miss, 2 on bad input")
    p.add_argument("--gds", type=Path, required=True, metavar="FILE", help="the GDS to check (its top cell: the cell's name)")
    p.add_argument("--top", metavar="NAME", help="the top cell to check (default: the cell's own name, e.g. odemux_ota)")
    p = command("characterise", cmd_run, "the schematic part for one cell: sizing, netlists, benches at the short corners, spec, datasheet")
    p.add_argument("--params", type=Path, metavar="FILE", help=params_help)
    p.add_argument("--no-publish", dest="publish", action="store_false", help="do not publish (only a cell without a layout publishes here)")
    p = command("corners", cmd_corners, "schematic benches over a corner set of the spec, on parallel workers")
    p.add_argument("--set", default="full", metavar="NAME", help=_corner_set_help())
    p.add_argument("--params", type=Path, metavar="FILE", help="run these sizes instead of sizing the cell")
    p = command("mc", cmd_mc, "the cell's Monte Carlo alone at the spec's corner and seed (run i draws with seed + i)")
    p.add_argument("--runs", type=_runs, metavar="N", help="number of runs (default: the spec's); the first runs repeat the spec's exactly")
    p.add_argument("--params", type=Path, metavar="FILE", help="run these sizes instead of sizing the cell")
    p = command("size", cmd_size, "size the cell by hand analysis and print the sizing report")
    p.add_argument("--params", type=Path, metavar="FILE", help="analyse these sizes instead of choosing them")
    p.add_argument("--write-params", type=Path, metavar="FILE", help="also write the sized cell's params (the format --params reads)")
    p = command("netlist", cmd_netlist, "print the sized cell's netlist")
    p.add_argument("--format", default="spice", choices=["spice", "cdl"], help="spice (ngspice subcircuit) or cdl (for LVS); default spice")
    p.add_argument("--params", type=Path, metavar="FILE", help="these sizes instead of sizing the cell")
    p = command("cases", cmd_cases, "write the generated stimuli: every bench deck at the short corners")
    p.add_argument("--folder", type=Path, default=Path("tests/cases"), metavar="DIR", help="where (default tests/cases); decks go to DIR/<cell>/")
    command("spec", cmd_spec, "print the spec table", cell=False)
    p = command("unmet", cmd_unmet, "print the one list: every figure not yet met (spec/unmet.yaml) and every deliverable of the "
                "specification not yet built (the ledger, spec/ledger.yaml); its last line counts them", cell=False)
    p.add_argument("--check", action="store_true",
                   help="also check the ledger is honest: every evidence test is collected by pytest, every evidence file is "
                        "tracked, no row changed since first committed, no release while the list holds an entry (exit 1 on a miss)")
    return parser


# ---------------------------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------------------------


def load_params(flow, path: Path):
    """The cell of a params file: its dataclass's fields, validated like any cell."""
    from odemux.cells.common import from_params
    from odemux.tools import require_file

    path = require_file(path, "--params")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as err:
        raise ParameterError(f"--params {path}: not valid YAML: {getattr(err, 'problem', err)}") from None
    return from_params(flow.cell_type, data, f"--params {path}")


def _build_root(args) -> Path:
    from odemux.spec import current

    if args.build is not None:
        return args.build
    root = current().root
    return (root / "build") if root else Path("build")


DIGITAL_TOOLS = ("iverilog", "vvp", "yosys", "openroad", "sta", "make", "klayout", "ngspice")


def _tools(flow, command: str, given) -> tuple[tuple[str, ...], bool]:
    """(tools, needs $PYTHON_EXE) of a command on a cell."""
    if command == "verify":
        return ("klayout",), True
    if _digital(flow):
        return DIGITAL_TOOLS, True
    draws = flow.has_layout and not (command == "corners" and given is not None)
    signs_off = command == "signoff" and flow.has_layout
    tools = ("ngspice", *(("klayout", "magic") if draws else ()), *(("netgen",) if signs_off else ()))
    return tools, signs_off


def _run_in_build(args, target: str, work) -> int:
    """Check, lock the cell, run `work(folder, given)` in a fresh folder, keep it only if it passes."""
    from odemux import datasheet, preflight
    from odemux.build import BuildRun, CellLock
    from odemux.spec import current

    flow = cell_flow(args.cell)
    given = load_params(flow, args.params) if getattr(args, "params", None) else None
    build_root = _build_root(args)
    tools, needs_python = _tools(flow, args.command, given)
    folders = {"--build": build_root}
    if getattr(args, "publish", False) and datasheet.publishes(flow, args.command):
        folders.update(datasheet.folders(flow.name))
    preflight.check(current().kit(), tools, needs_python, folders)
    progress.start(f"odemux {args.command} {args.cell}")
    run = BuildRun(build_root / target)
    try:
        with CellLock(build_root, flow.name), run:
            report = work(flow, run.work, given)
            if report.get("pass", True):
                run.commit()
    except BaseException:
        if run.failed is not None:
            print(f"odemux: this run's partial folder is kept as {run.failed}", file=sys.stderr)
        raise
    folder = run.target if run.failed is None else run.failed
    return _finish(args, flow, report, folder)


def _finish(args, flow, report: dict, folder: Path) -> int:
    from odemux import datasheet

    if "summary" not in report:
        return EXIT_MET
    _print_summary(report)
    if report["pass"] and getattr(args, "publish", False) and datasheet.publishes(flow, args.command):
        for path in datasheet.publish(report, folder):
            print(f"published: {path}")
    verdict = "PASS" if report["pass"] else "FAIL"
    print(f"{args.command} {verdict}: {folder / (report['mode'] + '.json')}")
    if not report["pass"]:
        print(f"(the previous {folder.name.split('.failed-')[0]} and anything published were left as they were)")
    return EXIT_MET if report["pass"] else EXIT_MISS


def _print_summary(report: dict) -> None:
    corners = max(len(report["corners"]), len({r["corner"] for r in report["rows"]}))
    views = report.get("mc", {})
    print(f"{report['top']} ({report['cell']}), {report['mode']}: worst case per row over {corners} corners"
          + "".join(f"; Monte Carlo {mc['runs']} runs ({view})" for view, mc in views.items()))
    if "layout_given" in report:
        print(f"  layout given: {report['layout_given']['gds']} (CDL: {report['layout_given']['cdl']})")
    print(f"  {'row':<28} {'worst':>12}  {'corner':<20} {'view':<10} {'limit':>10}  {'margin':>10}")
    for s in report["summary"]:
        verdict = "met" if s["pass"] else "MISSED"
        print(f"  {s['row']:<28} {s['value']:>8.2f} {s['unit']:<3}  {s['corner']:<20} {s['view']:<10} "
              f"{s['direction']} {s['limit']:<7g}  {s['margin']:>+10.2f}  {verdict}")
    if "drc" in report:
        print(f"  DRC {report['drc']['errors']} errors, LVS {'match' if report['lvs']['match'] else 'NO MATCH'}, "
              f"layout checks {'passed' if not report['layout']['problems'] else 'FAILED'}")
    for problem in report["problems"]:
        print(f"FAIL: {problem}")


# ---------------------------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------------------------


def _digital(flow) -> bool:
    return getattr(flow, "kind", "analog") == "digital"


def _analog_only(flow, command: str) -> None:
    """A digital cell's whole chain is its sign-off (and verify); other commands are the analog chain's."""
    if _digital(flow):
        raise ParameterError(f"cell {flow.name!r} is digital: `odemux signoff {flow.name}` runs its whole chain (RTL, synthesis, place "
                             f"and route, DRC, LVS, timing, simulation at three levels) and `odemux verify {flow.name}` its layout "
                             f"gates; `{command}` is a command of the analog cells")


def cmd_run(args) -> int:
    from odemux.datasheet import publishes
    from odemux.flow import given_layout, run_cell, top_of

    flow = cell_flow(args.cell)
    if _digital(flow):
        if args.command != "signoff" or getattr(args, "gds", None) is not None or getattr(args, "cdl", None) is not None:
            _analog_only(flow, args.command + (" --gds/--cdl" if args.command == "signoff" else ""))
        from odemux.digital.orfs import flow_home

        flow_home()  # the flow scripts are found before anything is created
        return _run_in_build(args, args.cell, lambda flow, folder, given: flow.signoff(folder, args.workers, given))
    if args.command == "signoff" and not flow.has_layout:
        raise ParameterError(f"cell {args.cell!r} has no layout yet: `odemux characterise {args.cell}` is its sign-off at schematic level")
    # The cell's highest level (sign-off once it has a layout, else characterise) builds build/<cell>;
    # a sign-off of a given layout builds beside it and publishes nothing.
    target = args.cell if publishes(flow, args.command) else f"{args.cell}-characterise"
    gds = getattr(args, "gds", None)
    cdl = getattr(args, "cdl", None)
    if cdl is not None and gds is None:
        raise ParameterError("--cdl: goes with --gds (the drawn layout is compared with the cell's own CDL)")
    if gds is not None:
        if not flow.has_layout:
            raise ParameterError(f"--gds: cell {args.cell!r} has no layout yet")
        gds, cdl = given_layout(flow, gds, cdl, top_of(flow))
        args.params = args.params or _published(flow, "params.yaml", "--params")
        target, args.publish = f"{args.cell}-gds", False
    return _run_in_build(args, target, lambda flow, folder, given: run_cell(flow.name, args.command, folder, args.workers, given, gds, cdl))


def _published(flow, suffix: str, option: str) -> Path:
    """views/<cell>/<top>.<suffix> of the checkout: what the last sign-off published."""
    from odemux.flow import top_of
    from odemux.spec import current

    root = current().root
    path = (root / "views" / flow.name / f"{top_of(flow)}.{suffix}") if root else None
    if path is None or not path.is_file():
        raise ParameterError(f"{option}: cell {flow.name!r} has no published {top_of(flow)}.{suffix} in views/{flow.name}/; give {option} FILE")
    return path


def cmd_verify(args) -> int:
    from odemux.flow import given_layout, top_of, verify_layout

    flow = cell_flow(args.cell)
    if not flow.has_layout:
        raise ParameterError(f"cell {args.cell!r} has no layout yet: nothing to verify a GDS against")
    gds, cdl = given_layout(flow, args.gds, args.cdl or _published(flow, "cdl", "--cdl"), top_of(flow))
    reports = {}

    def work(flow, folder, given):
        reports["verify"] = verify_layout(flow.name, gds, cdl, folder)
        return reports["verify"]

    _run_in_build(args, f"{args.cell}-verify", work)
    report = reports["verify"]
    checks = report["layout_check"]
    print(f"{report['top']} ({report['cell']}), verify: {gds} against {cdl}")
    print(f"  layout checks {'passed' if not report['layout']['problems'] else 'FAILED'} ({', '.join(checks)})")
    lvs = report["lvs"]
    print(f"  DRC {report['drc']['errors']} errors, LVS {'match' if lvs['match'] else 'NO MATCH'} "
          f"(flat: {'match' if lvs['flat'] else 'NO MATCH'}; as its parent sees it: {'match' if lvs['as_parent'] else 'NO MATCH'})")
    for problem in report["problems"]:
        print(f"FAIL: {problem}")
    print(f"verify {'PASS' if report['pass'] else 'FAIL'}: {args.cell} {gds}")
    return EXIT_MET if report["pass"] else EXIT_MISS


def cmd_check_layout(args) -> int:
    from odemux.flow import layout_checks, top_of
    from odemux.tools import require_file

    flow = cell_flow(args.cell)
    if not flow.has_layout:
        raise ParameterError(f"cell {args.cell!r} has no layout yet: nothing to check a GDS against")
    gds = require_file(args.gds, "--gds")
    top = args.top or top_of(flow)
    checks = layout_checks(flow, gds, top)
    for name, result in checks.items():
        print(f"  {'pass' if result['pass'] else 'FAIL'}  {name}: {result['detail']}")
    missed = [name for name, result in checks.items() if not result["pass"]]
    print(f"check-layout {args.cell} {gds}: " + (f"FAIL ({', '.join(missed)})" if missed else "PASS"))
    return EXIT_MISS if missed else EXIT_MET


def cmd_corners(args) -> int:
    from odemux.flow import run_corners
    from odemux.spec import current

    _analog_only(cell_flow(args.cell), "corners")
    current().corner_set(args.set)  # an unknown set is bad input, before anything runs
    return _run_in_build(args, f"{args.cell}-corners-{args.set}", lambda flow, folder, given: run_corners(flow.name, args.set, folder, args.workers, given))


def cmd_mc(args) -> int:
    from odemux.flow import run_monte_carlo

    _analog_only(cell_flow(args.cell), "mc")
    if not cell_flow(args.cell).monte_carlo_rows:
        raise ParameterError(f"cell {args.cell!r} has no Monte Carlo rows")
    return _run_in_build(args, f"{args.cell}-mc", lambda flow, folder, given: run_monte_carlo(flow.name, folder, args.runs, args.workers, given))


def _sized(args, folder: Path, flow, given):
    from odemux.flow import size_and_draw
    from odemux.spec import current

    return size_and_draw(flow, folder, current().kit(), args.workers, given)[0]


def cmd_size(args) -> int:
    from odemux.build import writable_folder
    from odemux.cells.common import params_yaml
    from odemux.tools import write_atomic

    _analog_only(cell_flow(args.cell), "size")
    out = args.write_params
    if out is not None:
        if out.is_dir():
            raise ParameterError(f"--write-params = {out}: is a folder; give a file name")
        writable_folder(out.parent, "--write-params folder")
    sizing = {}

    def work(flow, folder, given):
        sizing["result"] = _sized(args, folder, flow, given)
        write_atomic(folder / "sizing.txt", sizing["result"].report())
        return {}

    code = _run_in_build(args, f"{args.cell}-size", work)
    print(sizing["result"].report(), end="")
    if out is not None:
        print(f"params: {write_atomic(out, params_yaml(sizing['result'].cell))}")
    return code


def cmd_netlist(args) -> int:
    _analog_only(cell_flow(args.cell), "netlist")
    cells = {}

    def work(flow, folder, given):
        cells["cell"] = given or _sized(args, folder, flow, None).cell
        return {}

    code = _run_in_build(args, f"{args.cell}-size", work)
    print(cells["cell"].cdl() if args.format == "cdl" else cells["cell"].spice(), end="")
    return code


def cmd_cases(args) -> int:
    from odemux.build import writable_folder
    from odemux.spec import SIGNOFF_SET, current

    folder = writable_folder(args.folder, "--folder") / args.cell
    written = cell_flow(args.cell).write_cases(folder, current().corner_set(SIGNOFF_SET))
    print(f"{len(written)} bench decks written under {folder}")
    return EXIT_MET


def cmd_spec(args) -> int:
    from odemux.spec import current

    spec = current()
    print(f"{spec.file}: kit {spec.kit_name}; corner sets " + ", ".join(f"{k} ({len(v)})" for k, v in spec.corner_sets.items()))
    for row in spec.rows.values():
        print(f"{row.name:<28} {row.kind:<8} {row.limit_text():<24} {row.source}: {row.reason}")
    return EXIT_MET


def cmd_unmet(args) -> int:
    from odemux import ledger
    from odemux.spec import current

    spec = current()
    problems = ledger.audit(spec) if args.check else []
    print("\n".join(ledger.render(spec)))
    if args.check:
        for problem in problems:
            print(f"FAIL: {problem}", file=sys.stderr)
        print(f"ledger check {'FAILED' if problems else 'passed'}: evidence, limits and releases", file=sys.stderr)
    return EXIT_MISS if problems else EXIT_MET


def _interrupt(signum, frame) -> None:
    raise KeyboardInterrupt(f"signal {signum}")


def main(argv: list[str] | None = None) -> int:
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
    except SystemExit as exc:  # --help, --version and argparse's own errors (exit 2)
        return int(exc.code or 0)
    previous = signal.signal(signal.SIGTERM, _interrupt)
    try:
        from odemux import spec

        with spec.using(args.spec):
            return args.func(args)
    except OdemuxError as exc:
        print(f"odemux: error: {exc}", file=sys.stderr)
        return EXIT_ERROR
    except KeyboardInterrupt:
        print("odemux: interrupted: every tool stopped; the previous result was left as it was", file=sys.stderr)
        return EXIT_INTERRUPTED
    finally:
        progress.stop()
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
