"""Planted layout faults through the sign-off a user runs: `odemux signoff CELL --plant-fault KIND`,
for every cell with a layout: the generic kinds, and those the cell's own generator draws.

Each fault ends with exit 1 and names its gate (DRC with the rule, LVS with the reason, the layout
check with the check), the other gates show what they saw, and the last good build and everything
published are left as they were."""

from __future__ import annotations

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from odemux.cells.base import DRAWN_FAULTS, FAULT_KINDS
from odemux.cells.ota.layout_klayout import FAULT_VARIANTS
from odemux.cells.registry import CELL_FLOWS, cell_flow
from odemux.signoff.faults import SPACING_CUT_NM, SPACING_RULE_NAMES, SPACING_RULES_NM
from odemux.spec import current

LAID_OUT = [name for name in sorted(CELL_FLOWS) if cell_flow(name).has_layout]
PLANTED = [(cell, kind) for cell in LAID_OUT for kind in FAULT_KINDS + cell_flow(cell).fault_sites.drawn]
LVS_MISS = ("FAIL: LVS: no match:", "DRC 0 errors, LVS NO MATCH, layout checks passed")
# The drawn faults: the gate line, and the summary line with what DRC and LVS saw of the same layout.
DRAWN_EXPECTED = {
    "cross_quad_swap": ("FAIL: layout: diagonal: ", "DRC 0 errors, LVS NO MATCH, layout checks FAILED"),
    "side_by_side": ("FAIL: layout: diagonal: ", "DRC 0 errors, LVS match, layout checks FAILED"),
    "ring_gap": ("FAIL: layout: guard ring: ring open", "DRC 0 errors, LVS match, layout checks FAILED"),
}
PARALLEL_RUNS = max(2, (os.cpu_count() or 2) // 2)  # each run starts KLayout and ngspice one at a time


def expected(cell: str, kind: str) -> tuple[str, str]:
    """(the gate's line on stdout, the summary line that shows what the other gates saw)."""
    if kind == "spacing":
        rule = SPACING_RULE_NAMES[cell_flow(cell).fault_sites.spacing_layer]
        return f"FAIL: DRC: 1 errors {{'{rule}': 1}}", "DRC 1 errors, LVS match, layout checks passed"
    return DRAWN_EXPECTED.get(kind, LVS_MISS)


def _published(cell: str) -> dict[str, bytes]:
    root = current().root
    files = [root / "docs" / "datasheets" / f"{cell}.md", *sorted((root / "views" / cell).iterdir())]
    return {str(f): f.read_bytes() for f in files}


def _report(build: Path, cell: str, kind: str) -> dict:
    (failed,) = build.glob(f"{cell}-fault-{kind}.failed-*")
    return json.loads((failed / "signoff.json").read_text())


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[tuple[str, str], tuple[subprocess.CompletedProcess, Path, bytes]]:
    """Every fault of every laid-out cell (one worker each, PARALLEL_RUNS at a time), each in a
    build folder holding a last good build. Run without --no-publish: a faulted run must publish
    nothing on its own."""
    before = {cell: _published(cell) for cell in LAID_OUT}

    def run(key: tuple[str, str]) -> tuple[subprocess.CompletedProcess, Path, bytes]:
        cell, kind = key
        build = tmp_path_factory.mktemp(f"build_{cell}_{kind}")
        good = build / cell / "signoff.json"
        good.parent.mkdir()
        good.write_text('{"pass": true, "mode": "signoff"}\n')
        cmd = [sys.executable, "-m", "odemux", "signoff", cell, "--plant-fault", kind, "--build", str(build), "--workers", "1"]
        return subprocess.run(cmd, capture_output=True, stdin=subprocess.DEVNULL, text=True), build, good.read_bytes()

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        done = dict(zip(PLANTED, pool.map(run, PLANTED)))
    assert {cell: _published(cell) for cell in LAID_OUT} == before, "a run with a planted fault changed what the checkout publishes"
    return done


def test_the_switch_and_the_ota_are_laid_out_and_every_kind_is_planted():
    assert {"switch", "ota"} <= set(LAID_OUT) and FAULT_KINDS == ("short", "open", "spacing", "missized")
    assert cell_flow("ota").fault_sites.drawn == tuple(DRAWN_FAULTS) == tuple(DRAWN_EXPECTED) == FAULT_VARIANTS  # what its generator draws


@pytest.mark.parametrize("cell, kind", PLANTED)
def test_fault_fails_signoff_at_its_gate(runs, cell, kind):
    proc, build, good = runs[(cell, kind)]
    assert proc.returncode == 1, proc.stdout + proc.stderr
    gate, others = expected(cell, kind)
    assert gate in proc.stdout and others in proc.stdout, proc.stdout
    assert f"planted fault {kind}:" in proc.stdout and "stopped after the layout gates" in proc.stdout
    # the last good build is untouched; the faulted run is kept beside it and was never committed
    assert (build / cell / "signoff.json").read_bytes() == good
    assert not (build / f"{cell}-fault-{kind}").exists()
    report = _report(build, cell, kind)
    assert report["pass"] is False and report["planted_fault"]["kind"] == kind and report["rows"] == []


@pytest.mark.parametrize("cell", LAID_OUT)
def test_lvs_names_the_broken_net_or_device(runs, cell):
    """The LVS reasons point at what was broken: the bridged and the opened net, the mis-sized devices."""
    sites = cell_flow(cell).fault_sites
    reasons = {kind: _report(runs[(cell, kind)][1], cell, kind)["lvs"]["reasons"] for kind in ("short", "open", "missized")}
    a, b = sites.short
    assert any(f"layout={a},{b} " in r or f"layout={b},{a} " in r for r in reasons["short"]), reasons["short"]
    assert any(f"schematic={sites.open.upper()}: Mismatch" in r for r in reasons["open"]), reasons["open"]
    assert any(" device " in r and ": Mismatch" in r for r in reasons["missized"]), reasons["missized"]


def test_the_switch_missizing_hits_only_its_series_devices(runs):
    reasons = _report(runs[("switch", "missized")][1], "switch", "missized")["lvs"]["reasons"]
    assert any("schematic=SERIES_P: Mismatch" in r for r in reasons) and any("schematic=SERIES_N: Mismatch" in r for r in reasons)
    assert not any("layout=(none) schematic=SHUNT" in r for r in reasons), reasons


@pytest.mark.parametrize("cell", LAID_OUT)
def test_spacing_fault_sits_just_under_the_rule(runs, cell):
    """The box is 5 nm under the spacing rule; on the rule the same kit DRC passes (test_layout_drc)."""
    layer = cell_flow(cell).fault_sites.spacing_layer
    report = _report(runs[(cell, "spacing")][1], cell, "spacing")
    assert f"{SPACING_RULES_NM[layer] - SPACING_CUT_NM} nm" in report["planted_fault"]["what"]
    assert report["drc"] == {"errors": 1, "by_rule": {SPACING_RULE_NAMES[layer]: 1}} and report["lvs"]["match"] is True


def test_the_guard_ring_gap_is_seen_by_the_layout_check_alone(runs):
    """What DRC and LVS alone would have said of the open ring: nothing. Only the generator's own check sees it."""
    report = _report(runs[("ota", "ring_gap")][1], "ota", "ring_gap")
    assert report["drc"]["errors"] == 0 and report["lvs"]["match"] is True
    assert [name for name, c in report["layout_check"].items() if not c["pass"]] == ["guard ring"]


def test_the_swapped_cross_quad_fails_lvs_and_the_side_by_side_pair_only_the_check(runs):
    swapped = _report(runs[("ota", "cross_quad_swap")][1], "ota", "cross_quad_swap")
    assert swapped["lvs"]["match"] is False and any("schematic=INN: Mismatch" in r for r in swapped["lvs"]["reasons"])
    side = _report(runs[("ota", "side_by_side")][1], "ota", "side_by_side")
    assert side["lvs"]["match"] is True and side["drc"]["errors"] == 0
    assert {name for name, c in side["layout_check"].items() if not c["pass"]} == {"common centroid", "diagonal"}


def test_a_drawn_fault_the_cell_does_not_draw_is_bad_input(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "switch", "--plant-fault", "ring_gap", "--build", str(tmp_path)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "fault = 'ring_gap'" in proc.stderr and "'short', 'open', 'spacing', 'missized'" in proc.stderr
    assert list(tmp_path.iterdir()) == []  # refused before anything ran


def test_fault_on_a_cell_without_layout_or_of_no_kind_is_bad_input(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "channel", "--plant-fault", "short", "--build", str(tmp_path)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "has no layout yet" in proc.stderr
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "switch", "--plant-fault", "melt", "--build", str(tmp_path)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "--plant-fault" in proc.stderr and "short" in proc.stderr
    assert list(tmp_path.iterdir()) == []
