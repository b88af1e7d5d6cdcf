"""Command line: odemux {signoff,corners,size,netlist,spec,unmet} ..."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from odemux.errors import OdemuxError


def _print_rows(report: dict) -> None:
    from odemux.spec import rows

    table = rows(report["cell"])
    for r in report["rows"]:
        verdict = "met" if r["pass"] else "MISSED"
        unit = table[r["row"]].unit
        print(f"  {r['row']:<18} {r['corner']:<20} {r.get('view', 'schematic'):<10} {r['value']:9.2f} {unit:<4} limit {r['limit']:g}  margin {r['margin']:+.2f}  {verdict}")


def cmd_signoff(args) -> int:
    from odemux import datasheet
    from odemux.flow import run_signoff
    from odemux.tools import write_atomic

    report = run_signoff(args.cell, Path(args.build), args.workers, args.kit)
    print(f"{report['top']}: DRC {report['drc']['errors']} errors, LVS {'match' if report['lvs']['match'] else 'NO MATCH'}")
    _print_rows(report)
    if args.datasheet:
        print(f"datasheet: {write_atomic(datasheet.path_for(args.cell), datasheet.render(report))}")
        for view in datasheet.publish_views(report):
            print(f"view: {view}")
    for problem in report["problems"]:
        print(f"FAIL: {problem}")
    print(f"signoff {'PASS' if report['pass'] else 'FAIL'}: {Path(args.build) / args.cell / 'signoff.json'}")
    return 0 if report["pass"] else 1


def cmd_corners(args) -> int:
    from odemux.flow import run_corners

    report = run_corners(args.cell, args.set, Path(args.build), args.workers, args.kit)
    _print_rows(report)
    for problem in report["problems"]:
        print(f"FAIL: {problem}")
    print(f"{report['corners']} corners: {'PASS' if report['pass'] else 'FAIL'}")
    return 0 if report["pass"] else 1


def _final_sizing(args):
    """The sizing sign-off uses: hand analysis corrected once by the cell's own layout."""
    from odemux.flow import size_and_draw
    from odemux.kit import get_kit

    return size_and_draw(args.cell, Path(args.build) / args.cell / "size", get_kit(args.kit), args.workers)[0]


def cmd_size(args) -> int:
    print(_final_sizing(args).report(), end="")
    return 0


def cmd_netlist(args) -> int:
    cell = _final_sizing(args).cell
    print(cell.cdl() if args.format == "cdl" else cell.spice(), end="")
    return 0


def cmd_cases(args) -> int:
    from odemux.cells.registry import cell_flow

    written = cell_flow(args.cell).write_cases(Path(args.folder) / args.cell)
    print(f"{len(written)} bench decks written under {Path(args.folder) / args.cell}")
    return 0


def cmd_spec(args) -> int:
    from odemux.spec import rows

    for row in rows().values():
        print(f"{row.name:<18} {row.kind:<8} {row.limit_text():<24} {row.source}: {row.reason}")
    return 0


def cmd_unmet(args) -> int:
    from odemux.spec import unmet_entries

    entries = unmet_entries()
    print(f"unmet list: {len(entries)} figure(s) not yet met")
    for e in entries:
        print(f"  {e['row']} at {e.get('corner', 'all')}: {e['reason']}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="odemux", description=__doc__)
    parser.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice workers (default: cores)")
    sub = parser.add_subparsers(dest="command", required=True)
    cell_commands = [
        ("signoff", cmd_signoff, "the whole chain for one cell; non-zero exit on any miss",
         [("--no-datasheet", dict(dest="datasheet", action="store_false", help="do not rewrite docs/datasheets/<cell>.md and views/<cell>/"))]),
        ("corners", cmd_corners, "schematic benches over a corner set", [("--set", dict(default="full", choices=["short", "full"]))]),
        ("size", cmd_size, "print the sizing report", []),
        ("netlist", cmd_netlist, "print the sized cell's netlist", [("--format", dict(default="spice", choices=["spice", "cdl"]))]),
        ("cases", cmd_cases, "write the generated stimuli (bench decks at the short corners)", [("--folder", dict(default="tests/cases"))]),
    ]
    for name, func, help_text, options in cell_commands:
        p = sub.add_parser(name, help=help_text)
        p.add_argument("cell")
        for flag, kwargs in options:
            p.add_argument(flag, **kwargs)
        p.set_defaults(func=func)
    sub.add_parser("spec", help="print the spec table").set_defaults(func=cmd_spec)
    sub.add_parser("unmet", help="print the unmet list").set_defaults(func=cmd_unmet)
    args = parser.parse_args(argv)
    try:
        from odemux.kit import get_kit

        get_kit(args.kit)
        return args.func(args)
    except OdemuxError as exc:
        print(f"odemux: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
