"""The controller through `odemux signoff controller`: RTL and SDC from the spec, the OpenROAD flow,
the layout gates, OpenSTA, the routed netlist in iverilog, the transistor netlist in ngspice at the
three digital corners, the Liberty views against those benches, and the channel's four-slot bench
driven by the controller. These tests read that run and plant errors in copies of its Liberty."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from odemux.cells.controller import liberty_check
from odemux.cli import main
from odemux.spec import current

WORKERS = "4"
SAMPLE_ROWS = ("controller.one_hot_misses", "controller.order_misses", "controller.reset_misses")
CORNERS = ("typ", "slow", "fast")
VIEWS = current().root / "views" / "controller"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    build = tmp_path_factory.mktemp("controller")
    code = main(["signoff", "controller", "--build", str(build), "--workers", WORKERS, "--no-publish"])
    folder = build / "controller"
    report = json.loads((folder / "signoff.json").read_text())
    assert code == 0, report["problems"]
    return report, folder


def rows_of(report: dict, row: str) -> dict[tuple[str, str], dict]:
    return {(r["corner"], r["view"]): r for r in report["rows"] if r["row"] == row}


def test_every_row_met_at_every_level(run):
    report, _ = run
    assert report["pass"] and not report["problems"]
    for row in SAMPLE_ROWS:
        got = rows_of(report, row)
        assert set(got) == {("ideal", "rtl"), ("ideal", "gate"), *((c, "transistor") for c in CORNERS)}, row
        assert all(r["value"] == 0 and r["pass"] for r in got.values()), row
    for row in ("controller.setup_slack", "controller.hold_slack"):
        got = rows_of(report, row)
        assert set(got) == {("slow", "routed"), ("fast", "routed")} and all(r["value"] > 0 for r in got.values()), row
    got = rows_of(report, "controller.clk_to_out")
    assert set(got) == {(c, "transistor") for c in CORNERS} and all(0 < r["value"] < 5 for r in got.values())
    for row in ("channel.phase_error", "channel.switched_gain_error"):
        (only,) = rows_of(report, row).values()
        assert only["view"] == "driven by the controller" and only["pass"]


def test_the_layout_gates_pass_on_the_routed_block(run):
    report, folder = run
    assert report["drc"] == {"errors": 0, "by_rule": {}}
    assert report["lvs"]["match"] and report["lvs"]["flat"] and report["lvs"]["as_parent"]
    assert report["layout_check"]["pins, boundary, grid"]["pass"]
    assert report["size_um"] == {"width": 130.0, "height": 130.0, "area_um2": 16900.0}
    cdl = (folder / report["files"]["cdl"]).read_text()
    assert cdl.startswith('.INCLUDE "') and str(current().kit().stdcell_file("cdl")) in cdl.splitlines()[0]
    assert report["cells"]["sg13g2_dfrbpq_1"] == 4


def test_each_level_agrees_with_the_one_before(run):
    """The gate and transistor netlists sample exactly what the RTL does; OpenSTA's clock-to-output
    arrival agrees with the transistor bench's delay at each corner."""
    report, _ = run
    same = [x for x in report["crosschecks"] if x["quantity"] == "samples differing"]
    assert len(same) == 4 and all(x["bench"] == 0 and x["agree"] for x in same)
    for corner in CORNERS:
        t = report["transistor"][corner]
        assert t["clk_to_out_ns"] == pytest.approx(t["sta_arrival_ns"], rel=liberty_check.ARC_TOLERANCE)
    slow, fast = report["transistor"]["slow"]["clk_to_out_ns"], report["transistor"]["fast"]["clk_to_out_ns"]
    assert slow > 1.5 * fast  # the slow corner is the slow one


# ---------------------------------------------------------------------------------------------
# The Liberty views against simulation, and planted errors
# ---------------------------------------------------------------------------------------------


def view_text(folder: Path, report: dict, corner: str) -> str:
    return (folder / report["files"][f"liberty_{corner}"]).read_text()


def disagreements(text: str, report: dict, corner: str) -> list[str]:
    return [x["quantity"] for x in liberty_check.compare(text, report["top"], report["liberty_sims"][corner]) if not x["agree"]]


def scaled(text: str, pin: str, what: str, factor: float) -> str:
    """`text` with one entry of `pin` multiplied by `factor`: its capacitance, or the values of the
    first table of that kind (cell_rise, rise_transition, rise_constraint of a timing type...)."""
    start = text.index(f'pin("{pin}")')
    if what == "capacitance":
        m = re.compile(r"capacitance : ([0-9.]+);").search(text, start)
    else:
        head = text.index(what, start)
        m = re.compile(r'values\("([^"]+)"\)').search(text, head)
    numbers = ",".join(f"{float(v) * factor:.5f}" for v in m.group(1).split(","))
    return text[:m.start(1)] + numbers + text[m.end(1):]


def swapped_senses(text: str, pin: str) -> str:
    """`text` with the rise and fall tables of `pin`'s clock arc exchanged (delay and transition)."""
    start = text.index(f'pin("{pin}")')
    end = text.index('pin("', start + 5) if 'pin("' in text[start + 5:] else len(text)
    body = text[start:end]
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        body = body.replace(a, "@@").replace(b, a).replace("@@", b)
    return text[:start] + body + text[end:]


@pytest.mark.parametrize("corner", CORNERS)
def test_each_view_agrees_with_its_own_benches(run, corner):
    report, folder = run
    assert disagreements(view_text(folder, report, corner), report, corner) == []
    kinds = {re.sub(r" (sel\[\d\]|clk|rst_n).*$", "", x["quantity"]) for x in report["liberty"][CORNERS.index(corner)]["checks"]}
    assert kinds == {"capacitance", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "min_clock_tree_path cell_rise",
                     "min_clock_tree_path cell_fall", "max_clock_tree_path cell_rise", "max_clock_tree_path cell_fall",
                     "recovery_rising", "removal_rising"}


PLANTED_FACTORS = [
    ("clk", "capacitance"), ("rst_n", "capacitance"), ("sel[2]", "cell_rise"), ("sel[2]", "cell_fall"), ("sel[0]", "rise_transition"),
    ("sel[0]", "fall_transition"), ("rst_n", "recovery_rising"), ("rst_n", "removal_rising"),
    ("clk", "min_clock_tree_path"), ("clk", "max_clock_tree_path"),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin, what", PLANTED_FACTORS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_an_entry_at_a_factor_of_two_fails(run, corner, pin, what, factor):
    report, folder = run
    text = view_text(folder, report, corner)
    assert disagreements(scaled(text, pin, what, factor), report, corner) != []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["sel[0]", "sel[3]"])
def test_an_arc_with_rise_and_fall_exchanged_fails(run, corner, pin):
    report, folder = run
    assert any(pin in q for q in disagreements(swapped_senses(view_text(folder, report, corner), pin), report, corner))


@pytest.mark.parametrize("corner, other", [("slow", "fast"), ("fast", "slow"), ("slow", "typ"), ("typ", "fast")])
def test_another_corners_view_in_a_corners_place_fails(run, corner, other):
    """min for max: the fast corner's figures where the slow corner's belong, and the reverse."""
    report, folder = run
    assert disagreements(view_text(folder, report, other), report, corner) != []


def test_recovery_and_removal_exchanged_fail(run):
    report, folder = run
    text = view_text(folder, report, "slow")
    swapped = text.replace("timing_type : recovery_rising", "@@").replace("timing_type : removal_rising", "timing_type : recovery_rising")
    swapped = swapped.replace("@@", "timing_type : removal_rising")
    assert {"recovery_rising rst_n", "removal_rising rst_n (negated)"} <= set(disagreements(swapped, report, "slow"))


# ---------------------------------------------------------------------------------------------
# What a passing sign-off publishes
# ---------------------------------------------------------------------------------------------


def test_the_committed_views_are_what_the_signoff_writes(run):
    """views/controller/ and the datasheet hold what a passing `make signoff CELL=controller` writes."""
    from odemux import datasheet

    report, folder = run
    targets = datasheet.targets(report)
    assert set(targets) == {"datasheet", "plot_rotation", "verilog", "netlist", "sdc", "cdl", "lef", "params",
                            "liberty_typ", "liberty_slow", "liberty_fast"}
    for key, committed in targets.items():
        source = folder / ("datasheet.md" if key == "datasheet" else report["files"][key])
        assert committed.read_bytes() == source.read_bytes(), f"{committed} is stale: run `make signoff CELL=controller` and commit"
    sheet = targets["datasheet"].read_text()
    for text in ("## Timing (OpenSTA", "## Liberty views against transistor-level simulation", "## The channel driven by the controller",
                 "![rotation](controller_rotation.png)", "Not run on the controller: Magic's DRC"):
        assert text in sheet
