"""Damage a test does to a COPY of a laid-out cell's files, caught by the command a user runs.

Each laid-out cell is drawn from its published sizes (the sign-off's own layout) and compared with
its published CDL. Every case damages a copy -- the GDS (tests/damage.py), the CDL (a text edit),
or the generator's source (a patch on a scratch copy, where only the generator can draw the
fault) -- and runs `odemux verify CELL --gds COPY [--cdl COPY]`, or `odemux signoff CELL --gds
COPY`; it must end with exit 1 naming its gate, while the unchanged copies pass. The sites are
found from the GDS and the pins (tests/damage.py), never from a table of the product. Nothing is
published: views/ and the datasheets are compared before and after.
"""

from __future__ import annotations

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

import damage
import odemux
from odemux.cells.common import Mos
from odemux.cells.registry import CELL_FLOWS, cell_flow
from odemux.cli import load_params
from odemux.flow import top_of
from odemux.signoff.klayout import LVS_TOLERANCES
from odemux.spec import current

ROOT = current().root
# The analog cells with a layout (the controller's faults: test_controller_signoff.py).
LAID_OUT = [name for name in sorted(CELL_FLOWS) if cell_flow(name).has_layout and getattr(cell_flow(name), "kind", "analog") == "analog"]
GRID_UM = 0.005  # one step of the layout grid
MISSIZE_PER_FINGER_UM = 0.1  # a mis-sized copy draws its first device this much narrower per finger
# Runs at once: each runs one tool at a time, and this file's runs outlast the suite's others.
PARALLEL_RUNS = max(1, len(os.sched_getaffinity(0)))
# Patches to a scratch copy of the generator's source: the faults only a generator draws.
# (file under src/odemux, text that must occur exactly once, its replacement)
OTA_GENERATOR = "cells/ota/layout_klayout.py"
CHANNEL_LAYOUT = "cells/channel/layout.py"
CHANNEL_GENERATOR = "cells/channel/layout_klayout.py"
R2_HALF = """            if (array, kind) == ("feedback", "A"):
                half, _ = pcell_variant(cv, "rppd", {"w": um_str(w), "l": um_str(l // 10 * 5), "b": 0}, ("Metal1",))
                copy_flat(cv, half, ox, 0)
                head = max((s.bbox() for s in cv.layout.cell(half).shapes(cv.li("Metal1")).each()), key=lambda b: b.top)
                cv.box("Metal1", ox + head.left, head.bottom, ox + head.right, high_head.top)
                cv.layout.delete_cell(half)
            else:
                copy_flat(cv, unit, ox, 0)
"""
SWAP = '{"inn": "inp", "inp": "inn"}'
SOURCE_PATCHES = {
    # the channel's arrays drawn A A A A A B B B B B between their dummies, wired right
    "no_interleave": [(CHANNEL_LAYOUT, 'return "D" + "AB" * units + "D"', 'return "D" + "A" * units + "B" * units + "D"')],
    # R2's five units drawn at half length, each top head joined up on Metal1 to where a whole unit's head sits
    "r2_half_length": [(CHANNEL_GENERATOR, "for i, _ in enumerate(order):", "for i, kind in enumerate(order):"),
                       (CHANNEL_GENERATOR, "            copy_flat(cv, unit, ox, 0)\n", R2_HALF)],
    # row 2's halves exchange their gate wiring: each input's two halves share a column
    "cross_quad_swap": [(OTA_GENERATOR, "ry = rail[net]", f"ry = rail[net if r == 0 else {SWAP}[net]]"),
                        (OTA_GENERATOR, "stubs[net].append(gx)", f"stubs[net if r == 0 else {SWAP}[net]].append(gx)")],
    # each input's halves side by side in one row (A A / B B), wired right
    "side_by_side": [(OTA_GENERATOR, 'rows_nets = [("inn", "inp"), ("inp", "inn")]', 'rows_nets = [("inn", "inn"), ("inp", "inp")]')],
}


def _top(cell: str) -> str:
    return top_of(cell_flow(cell))


def published_params(cell: str) -> Path:
    return ROOT / "views" / cell / f"{_top(cell)}.params.yaml"


def published_cell(cell: str):
    return load_params(cell_flow(cell), published_params(cell))


def pins_of_kind(cell: str, direction: str, use: str | None = None) -> list[str]:
    flow = cell_flow(cell)
    return [p for p in flow.ports if flow.lef_pins[p][0] == direction and (use is None or flow.lef_pins[p][1] == use)]


def first_mos_field(cell: str) -> str:
    obj = published_cell(cell)
    return next(f.name for f in dataclasses.fields(obj) if isinstance(getattr(obj, f.name), Mos))


def narrower(cell: str):
    """The published cell with its first device MISSIZE_PER_FINGER_UM narrower per finger."""
    obj = published_cell(cell)
    name = first_mos_field(cell)
    m = getattr(obj, name)
    return dataclasses.replace(obj, **{name: Mos(round(m.w - m.ng * MISSIZE_PER_FINGER_UM, 4), m.l, m.ng)})


def scratch_source(folder: Path, patches: list[tuple[str, str, str]]) -> Path:
    """A copy of the odemux package under `folder` with `patches` applied; returns the folder to
    put first on the Python path."""
    package = Path(odemux.__file__).parent
    shutil.copytree(package, folder / "odemux", ignore=shutil.ignore_patterns("__pycache__"))
    for file, old, new in patches:
        path = folder / "odemux" / file
        text = path.read_text()
        assert text.count(old) == 1, f"the patch's text {old!r} must occur exactly once in {file}"
        path.write_text(text.replace(old, new))
    return folder


def draw_with_patched_source(cell: str, kind: str, folder: Path) -> Path:
    """The published cell drawn by a scratch copy of the generator with the patches of `kind`."""
    src = scratch_source(folder / "src", SOURCE_PATCHES[kind])
    out = folder / f"{_top(cell)}.gds"
    script = ("from pathlib import Path\nfrom odemux.cli import load_params\nfrom odemux.cells.registry import cell_flow\n"
              f"load_params(cell_flow({cell!r}), Path({str(published_params(cell))!r})).write_gds(Path({str(out)!r}))\n")
    env = dict(os.environ, PYTHONPATH=str(src))
    proc = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0 and out.is_file(), proc.stderr
    return out


def cdl_edit(text: str, card: str, field: str, change) -> str:
    """`text` with `field` of the first element card starting with `card` (M, R, C) changed by
    `change(value_um) -> str`."""
    pattern = re.compile(rf"^({card}\S* .*? {field}=)([0-9.]+)u", re.M)
    m = pattern.search(text)
    assert m, (card, field)
    return text[:m.start(2)] + change(float(m.group(2))) + text[m.end(2):]


def header_swap(text: str, top: str, a: str, b: str) -> str:
    head = re.search(rf"^\.SUBCKT {top} (.*)$", text, re.M)
    ports = head.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:head.start(1)] + " ".join(ports) + text[head.end(1):]


def card_name(text: str, card: str) -> str:
    """The element name (without its card letter, upper case as LVS prints it) of the first `card` line."""
    return re.search(rf"^{card}(\S+) ", text, re.M).group(1).upper()


# ---- the cases -------------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Case:
    cell: str
    name: str
    command: str = "verify"  # or "signoff" (signoff --gds)
    passes: bool = False


def cases_of(cell: str) -> list[Case]:
    names = ["good", "spacing", "w_grid", "l_grid", "w_inside_tolerance", "w_past_tolerance", "swap_inputs", "swap_output_supply"]
    if cell == "channel":
        names += ["short_out_vref", "open_r1", "rppd_l_grid", "cmim_w_grid", "no_interleave", "r2_half_length"]
    else:
        names += ["short", "open", "missized"]
    if cell == "ota":
        names += ["rppd_l_grid", "cmim_w_grid", "ring_gap", "cross_quad_swap", "side_by_side"]
    passing = {"good", "w_inside_tolerance"}
    given = [Case(cell, "metal1_sheet", "signoff")] + ([Case(cell, "good_signoff", "signoff", passes=True)] if cell == "switch" else [])
    return [Case(cell, n, passes=n in passing) for n in names] + given


CASES = sorted((c for cell in LAID_OUT for c in cases_of(cell)), key=lambda c: c.command != "signoff")  # the longest first


def prepare(case: Case, folder: Path, gds: Path, cdl: Path) -> tuple[Path, Path]:
    """The (GDS, CDL) copies of `case`: one of them damaged, or neither."""
    cell, top = case.cell, _top(case.cell)
    text = cdl.read_text()
    folder.mkdir(parents=True)
    out_gds, out_cdl = folder / f"{top}.gds", folder / f"{top}.cdl"
    out_cdl.write_text(text)
    shutil.copy(gds, out_gds)
    flow = cell_flow(cell)
    mos_tolerance = LVS_TOLERANCES[(re.search(r"^M\S* \S+ \S+ \S+ \S+ (\S+)", text, re.M).group(1), "w")]
    edits = {
        "w_grid": lambda t: cdl_edit(t, "M", "w", lambda v: f"{v + GRID_UM:.4f}"),
        "l_grid": lambda t: cdl_edit(t, "M", "l", lambda v: f"{v + GRID_UM:.4f}"),
        "w_inside_tolerance": lambda t: cdl_edit(t, "M", "w", lambda v: f"{v * (1 + 0.9 * mos_tolerance):.10f}"),
        "w_past_tolerance": lambda t: cdl_edit(t, "M", "w", lambda v: f"{v * (1 + 1.1 * mos_tolerance):.10f}"),
        "rppd_l_grid": lambda t: cdl_edit(t, "R", "l", lambda v: f"{v + GRID_UM:.4f}"),
        "cmim_w_grid": lambda t: cdl_edit(t, "C", "w", lambda v: f"{v + GRID_UM:.4f}"),
        "swap_inputs": lambda t: header_swap(t, top, *pins_of_kind(cell, "INPUT")[:2]),
        "swap_output_supply": lambda t: header_swap(t, top, pins_of_kind(cell, "OUTPUT")[0], pins_of_kind(cell, "INOUT", "GROUND")[0]),
    }
    if case.name in edits:
        out_cdl.write_text(edits[case.name](text))
        assert out_cdl.read_text() != text
    elif case.name == "short":
        damage.short_nets(gds, out_gds, pins_of_kind(cell, "OUTPUT")[0], pins_of_kind(cell, "INOUT", "GROUND")[0], top=top)
    elif case.name == "open":
        damage.open_net(gds, out_gds, damage.open_site(gds, top, flow.ports), top=top)
    elif case.name == "spacing":
        damage.metal_spacing(gds, out_gds, "Metal1", (damage.SPACING_RULES_NM["Metal1"] - damage.SPACING_CUT_NM) / 1000, top=top)
    elif case.name == "missized":
        narrower(cell).write_gds(out_gds)
    elif case.name == "short_out_vref":
        # R2's far unit: a Metal3 bar from its out pick-up up onto the vref rail just above it
        unit = damage.unit_with_head(gds, top, "out", high=True)
        rail = damage.pin_shape(gds, top, "vref")
        cx = (unit.box[0] + unit.box[2]) // 2
        damage.bridge(gds, out_gds, "Metal3", db.Box(cx - 150, rail.bottom - 1000, cx + 150, rail.bottom + 150), top=top)
    elif case.name == "open_r1":
        # R1 (the unit on the switch's outp): its Metal1 stub cut just above its high head
        unit = damage.unit_with_head(gds, top, "outp", high=True)
        damage.cut(gds, out_gds, "Metal1", db.Box(unit.box[0] - 500, unit.box[3] + 500, unit.box[2] + 500, unit.box[3] + 700), top=top)
    elif case.name == "metal1_sheet":
        damage.metal_sheet(gds, out_gds, "Metal1", top=top)
    elif case.name == "ring_gap":
        damage.ring_gap(gds, out_gds, top=top)
    elif case.name in SOURCE_PATCHES:
        shutil.copy(draw_with_patched_source(cell, case.name, folder / "patched"), out_gds)
    else:
        assert case.name in ("good", "good_signoff"), case.name
    return out_gds, out_cdl


def _published() -> dict[str, bytes]:
    files = [*sorted((ROOT / "docs" / "datasheets").iterdir()), *(f for cell in LAID_OUT for f in sorted((ROOT / "views" / cell).iterdir()))]
    return {str(f): f.read_bytes() for f in files}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> dict[str, tuple[Path, Path]]:
    """(GDS, CDL) of each laid-out cell: drawn from its published sizes, and its published CDL."""
    out = {}
    for cell in LAID_OUT:
        folder = tmp_path_factory.mktemp(f"drawn_{cell}")
        out[cell] = (published_cell(cell).write_gds(folder / f"{_top(cell)}.gds"), ROOT / "views" / cell / f"{_top(cell)}.cdl")
    return out


@pytest.fixture(scope="module")
def runs(drawn, tmp_path_factory) -> dict[tuple[str, str], tuple[subprocess.CompletedProcess, Path, Path, Path]]:
    """Every case: its copies made, then the user's command on them, each in a build folder of its own."""
    before = _published()

    def run(case: Case):
        folder = tmp_path_factory.mktemp(f"{case.cell}_{case.name}")
        gds, cdl = prepare(case, folder / "copy", *drawn[case.cell])
        build = folder / "build"
        cmd = [sys.executable, "-m", "odemux", case.command, case.cell, "--gds", str(gds), "--build", str(build), "--workers", "1"]
        if not case.name.startswith("good"):  # "good": the published CDL by default (verify) or the cell's own (signoff)
            cmd += ["--cdl", str(cdl)]
        proc = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
        return proc, build, gds, cdl

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        done = dict(zip([(c.cell, c.name) for c in CASES], pool.map(run, CASES)))
    assert _published() == before, "a run on a damaged copy changed what the checkout publishes"
    return done


def target_of(cell: str, command: str) -> str:
    """The build folder a run lands in: build/<cell>-verify, or build/<cell>-gds for signoff --gds."""
    return f"{cell}-{'verify' if command == 'verify' else 'gds'}"


def report_of(build: Path, cell: str, command: str) -> dict:
    target = target_of(cell, command)
    (folder,) = [p for p in build.iterdir() if p.name == target or p.name.startswith(f"{target}.failed-")]
    return json.loads((folder / ("verify.json" if command == "verify" else "signoff.json")).read_text())


def lvs_reasons(runs, cell: str, name: str) -> list[str]:
    proc, build, _, _ = runs[(cell, name)]
    return report_of(build, cell, "verify")["lvs"]["reasons"]


@pytest.mark.parametrize("case", CASES, ids=[f"{c.cell}-{c.name}" for c in CASES])
def test_exit_code_and_where_the_run_lands(runs, case):
    """A damaged copy ends with exit 1 and its run kept as .failed-<stamp>; an unchanged copy (or a
    change inside the LVS tolerance) passes with exit 0 and lands in build/<cell>-verify."""
    proc, build, _, _ = runs[(case.cell, case.name)]
    assert proc.returncode == (0 if case.passes else 1), proc.stdout + proc.stderr
    target = target_of(case.cell, case.command)
    landed = [p.name for p in build.iterdir() if not p.name.startswith(".")]
    assert landed == ([target] if case.passes else [n for n in landed if n.startswith(f"{target}.failed-")]) and len(landed) == 1, landed


# The gate line each damage must print, and the line that shows what the other gates saw.
LVS_ONLY = "DRC 0 errors, LVS NO MATCH"
EXPECTED = {
    "short": ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed"),
    "open": ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed"),
    "missized": ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed"),
    "spacing": ("FAIL: DRC: 1 errors {'M1.b': 1}", "DRC 1 errors, LVS match", "layout checks passed"),
    "ring_gap": ("FAIL: layout: guard ring: ring open", "DRC 0 errors, LVS match", "layout checks FAILED"),
    "short_out_vref": ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed"),
    "open_r1": ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed"),
    "r2_half_length": ("FAIL: LVS: no match:", LVS_ONLY, "FAIL: layout: resistor units:"),
    "no_interleave": ("FAIL: layout: interleave: ", "DRC 0 errors, LVS match", "layout checks FAILED"),
    "cross_quad_swap": ("FAIL: layout: diagonal: ", LVS_ONLY, "layout checks FAILED"),
    "side_by_side": ("FAIL: layout: diagonal: ", "DRC 0 errors, LVS match", "layout checks FAILED"),
    **{name: ("FAIL: LVS: no match:", LVS_ONLY, "layout checks passed")
       for name in ("w_grid", "l_grid", "w_past_tolerance", "rppd_l_grid", "cmim_w_grid")},
    **{name: ("FAIL: LVS: no match:", f"{LVS_ONLY} (flat: match; as its parent sees it: NO MATCH)", "layout checks passed")
       for name in ("swap_inputs", "swap_output_supply")},
}


@pytest.mark.parametrize("case", [c for c in CASES if c.name in EXPECTED], ids=[f"{c.cell}-{c.name}" for c in CASES if c.name in EXPECTED])
def test_each_damage_is_named_at_its_gate(runs, case):
    proc = runs[(case.cell, case.name)][0]
    for line in EXPECTED[case.name]:
        assert line in proc.stdout, proc.stdout


@pytest.mark.parametrize("cell", LAID_OUT)
def test_the_unchanged_copies_pass_every_gate(runs, cell):
    """The GDS copy against the published CDL (verify's default), and against a CDL copy whose one
    width moved by 0.9 of the LVS tolerance (given with --cdl)."""
    for name in ("good", "w_inside_tolerance"):
        proc, build, _, _ = runs[(cell, name)]
        report = report_of(build, cell, "verify")
        assert report["pass"] and report["drc"]["errors"] == 0 and report["lvs"]["match"] and not report["layout"]["problems"], report
        assert f"verify PASS: {cell}" in proc.stdout


@pytest.mark.parametrize("cell", [c for c in LAID_OUT if c != "channel"])
def test_lvs_names_what_was_broken(runs, drawn, cell):
    """The bridged pins as one net, the opened pin, the mis-sized and the re-sized devices by name."""
    top, text = _top(cell), drawn[cell][1].read_text()
    out, ground = pins_of_kind(cell, "OUTPUT")[0], pins_of_kind(cell, "INOUT", "GROUND")[0]
    short = lvs_reasons(runs, cell, "short")
    assert any(f"layout={out},{ground} " in r or f"layout={ground},{out} " in r for r in short), short
    opened = damage.open_site(drawn[cell][0], top, cell_flow(cell).ports).upper()
    assert any(f"schematic={opened}" in r for r in lvs_reasons(runs, cell, "open")), lvs_reasons(runs, cell, "open")
    missized = card_name(text, "M")
    assert any("device layout=" in r and f"schematic={missized}: " in r for r in lvs_reasons(runs, cell, "missized"))
    for name, card in (("w_grid", "M"), ("l_grid", "M"), ("w_past_tolerance", "M"),
                       *((("rppd_l_grid", "R"), ("cmim_w_grid", "C")) if cell == "ota" else ())):
        device = card_name(text, card)
        reasons = lvs_reasons(runs, cell, name)
        assert any(f"schematic={device}: MatchWithWarning" in r for r in reasons), (name, reasons)
        assert not any("names differ" in r for r in reasons), (name, reasons)  # a size, not a port, problem


@pytest.mark.parametrize("cell", LAID_OUT)
def test_a_swapped_header_fails_only_as_the_parent_sees_it(runs, cell):
    """Flat, the swapped pins pair by name and match; as a parent instantiates the cell by position,
    the strict port mode fails and the paired nets' names differ, both named in the reasons."""
    for name, pair in (("swap_inputs", pins_of_kind(cell, "INPUT")[:2]),
                       ("swap_output_supply", (pins_of_kind(cell, "OUTPUT")[0], pins_of_kind(cell, "INOUT", "GROUND")[0]))):
        reasons = lvs_reasons(runs, cell, name)
        assert reasons and all(r.startswith("as its parent sees it: ") for r in reasons), (name, reasons)
        a, b = pair
        assert any(f"net layout={a} schematic={b.upper()}: names differ" in r for r in reasons), (name, reasons)
        assert any(f"net layout={b} schematic={a.upper()}: names differ" in r for r in reasons), (name, reasons)


@pytest.mark.parametrize("cell", LAID_OUT)
def test_lvs_tolerance_is_the_data_s(runs, drawn, cell):
    """The tolerance written in LVS_TOLERANCES (measured: 1e-6 relative): a width 0.9 of it above the
    drawn one passes, 1.1 of it fails. (The sign-off's one LVS engine is the kit's KLayout deck.)"""
    model = re.search(r"^M\S* \S+ \S+ \S+ \S+ (\S+)", drawn[cell][1].read_text(), re.M).group(1)
    assert LVS_TOLERANCES[(model, "w")] == 1e-6
    assert runs[(cell, "w_inside_tolerance")][0].returncode == 0 and runs[(cell, "w_past_tolerance")][0].returncode == 1


@pytest.mark.parametrize("cell", LAID_OUT)
def test_a_metal_sheet_over_the_cell_ends_signoff_at_lvs(runs, cell):
    """Every pin shorted: the sign-off of that layout stops at its gates (before the sizing's
    extraction) with exit 1 naming LVS, not with a tool error."""
    proc, build, _, _ = runs[(cell, "metal1_sheet")]
    assert proc.returncode == 1 and "FAIL: LVS: no match:" in proc.stdout and "stopped after the layout gates" in proc.stdout, proc.stdout + proc.stderr
    report = report_of(build, cell, "signoff")
    assert report["lvs"]["match"] is False and report["rows"] == [] and "layout_given" in report


def test_signoff_of_a_given_layout_runs_the_whole_chain_and_publishes_nothing(runs):
    """The switch's own layout through `signoff --gds`: gates, then the sizing's analysis on that
    layout, extraction per RC variant, every row on both views; a pass that stays in build/switch-gds."""
    proc, build, gds, _ = runs[("switch", "good_signoff")]
    report = report_of(build, "switch", "signoff")
    assert report["pass"] and report["layout_given"] == {"gds": str(gds), "cdl": "the cell's own"}
    assert {r["view"] for r in report["rows"]} == {"schematic", "extracted"} and all(r["pass"] for r in report["rows"])
    assert set(report["extracted"]) == set(report["rc_pairing"].values()) and report["params_given"] is True
    assert "published:" not in proc.stdout and "signoff PASS" in proc.stdout


def test_the_guard_ring_gap_is_seen_by_the_layout_check_alone(runs):
    """What DRC and LVS alone would have said of the open ring: nothing. Only the cell's own check sees it."""
    report = report_of(runs[("ota", "ring_gap")][1], "ota", "verify")
    assert report["drc"]["errors"] == 0 and report["lvs"]["match"] is True
    assert [name for name, c in report["layout_check"].items() if not c["pass"]] == ["guard ring"]


def test_the_swapped_cross_quad_fails_lvs_and_the_side_by_side_pair_only_the_check(runs):
    swapped = report_of(runs[("ota", "cross_quad_swap")][1], "ota", "verify")
    assert swapped["lvs"]["match"] is False and any("schematic=INN: Mismatch" in r for r in swapped["lvs"]["reasons"])
    side = report_of(runs[("ota", "side_by_side")][1], "ota", "verify")
    assert side["lvs"]["match"] is True and side["drc"]["errors"] == 0
    assert {name for name, c in side["layout_check"].items() if not c["pass"]} == {"common centroid", "diagonal"}


def test_the_spacing_damage_sits_just_under_the_rule(runs):
    """The box is 5 nm under M1.b; on the rule the same kit DRC passes (test_layout_drc)."""
    for cell in LAID_OUT:
        report = report_of(runs[(cell, "spacing")][1], cell, "verify")
        assert report["drc"] == {"errors": 1, "by_rule": {"M1.b": 1}} and report["lvs"]["match"] is True


def test_a_patch_that_no_longer_applies_is_refused(tmp_path):
    """The source patches name text that must occur exactly once: a generator rewritten under them
    fails here rather than drawing the unchanged cell and calling it damaged."""
    with pytest.raises(AssertionError, match="exactly once"):
        scratch_source(tmp_path, [(OTA_GENERATOR, "no such text in the generator", "x")])


def test_r2_at_half_length_fails_lvs_and_with_lvs_set_aside_the_extracted_gain(runs, tmp_path):
    """The channel's R2 drawn at half length (a patched scratch copy of its generator): DRC passes,
    LVS fails on the resistor network; extracted as it is (LVS set aside), R2/R1 read from the
    netlist says 2.5 and the gain rows fail at the difference amplifier's gain with R4 left whole."""
    from odemux.cells.channel.flow import FLOW
    from odemux.flow import check_rows, dut_of
    from odemux.signoff import extract
    from odemux.signoff.resistor_arrays import gain_ratio
    from odemux.spec import SIGNOFF_SET

    proc, build, gds, _ = runs[("channel", "r2_half_length")]
    reasons = report_of(build, "channel", "verify")["lvs"]["reasons"]
    assert any(" device " in r and "schematic=R" in r for r in reasons), reasons
    spec, kit, top = current(), current().kit(), _top("channel")
    corner = spec.corner_set(SIGNOFF_SET)[0]
    netlist = extract(gds, top, tmp_path / "extract", kit, corner.rc, cell_flow("channel").ports).read_text()
    assert gain_ratio(netlist, top, kit.rppd.model, cell_flow("channel").ports, "out")["ratio"] == pytest.approx(2.5, rel=1e-3)
    result = FLOW.measure(dut_of(FLOW, published_cell("channel"), netlist), corner, kit, tmp_path / "benches", signoff_set=False)
    checks, problems = check_rows(FLOW, spec, [dict(result, corner=corner.name, view="extracted")], with_monte_carlo=False, with_signoff_set=False)
    (gain,) = [c for c in checks if c.row == "channel.gain_low"]
    # R2 halved, R4 whole: the differential gain of the difference amplifier, inputs at +-vd/2, is
    # (R2/R1 + (1 + R2/R1) R4/(R3 + R4)) / 2 = (2.5 + 3.5 x 5/6) / 2 = 2.71
    r21, r43 = 2.5, 5.0
    assert not gain.passed and gain.value == pytest.approx((r21 + (1 + r21) * r43 / (1 + r43)) / 2, rel=0.02)
    assert any(p.startswith("channel.gain_low") for p in problems)


def test_the_channel_damage_is_named_where_it_was_done(runs):
    """The bridge joins out and vref; the cut opens R1 (the switch's outp no longer reaches it); the
    re-placed arrays keep LVS and fail only the interleave."""
    short = lvs_reasons(runs, "channel", "short_out_vref")
    assert any("out,vref" in r or "vref,out" in r for r in short), short
    opened = lvs_reasons(runs, "channel", "open_r1")
    assert opened and any("RR1_0" in r or "SW_P" in r for r in opened), opened
    grouped = report_of(runs[("channel", "no_interleave")][1], "channel", "verify")
    assert grouped["lvs"]["match"] and grouped["drc"]["errors"] == 0
    assert [name for name, c in grouped["layout_check"].items() if not c["pass"]] == ["interleave"]
    assert "DAAAAABBBBBD" in grouped["layout_check"]["interleave"]["detail"]


@pytest.mark.parametrize("cell", LAID_OUT)
def test_the_second_engines_agree_with_the_kit_deck_on_each_copy(runs, drawn, cell, tmp_path):
    """Magic's DRC and Netgen's LVS, which the sign-off runs after the kit's KLayout deck: on the
    unchanged copy both pass; the spacing cut 5 nm under M1.b is Magic's DRC error too, and the
    bridged pins are Netgen's mismatch too."""
    from odemux.signoff import magic, netgen

    kit, top, ports = current().kit(), _top(cell), cell_flow(cell).ports
    good, cdl = drawn[cell]
    short = "short_out_vref" if cell == "channel" else "short"
    assert magic.drc(good, top, tmp_path / "good", kit).errors == 0
    assert netgen.lvs(magic.lvs_netlist(good, top, tmp_path / "good", kit, ports), cdl, top, tmp_path / "good_ng", kit).match
    spaced = magic.drc(runs[(cell, "spacing")][2], top, tmp_path / "spacing", kit)
    assert spaced.errors >= 1 and any("(M1.b)" in rule for rule in spaced.by_rule), spaced
    bridged = netgen.lvs(magic.lvs_netlist(runs[(cell, short)][2], top, tmp_path / "short", kit, ports), cdl, top, tmp_path / "short_ng", kit)
    assert not bridged.match and bridged.reasons, bridged
