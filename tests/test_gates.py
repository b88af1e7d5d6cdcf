"""Every gate just past its limit and on it, each side, on the value that gates: the sign-off's
DRC error count and LVS verdict, the layout check's grid (x and y) and pin-on-drawing, the OTA's
swing/THD cross-check and the datasheet's met column."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import edited_gds
from odemux import datasheet
from odemux.cells.ota.benches import THD_LIMIT_DBC
from odemux.cells.ota.flow import swing_thd_crosscheck
from odemux.cells.switch.cell import PINS, TOP
from odemux.cells.switch.flow import FLOW as SWITCH
from odemux.flow import corner_records, gate_problems, row_records, summary
from odemux.kit import tech
from damage import pin_box
from odemux.signoff.klayout import DrcResult, LvsResult, count_lyrdb
from odemux.signoff.layout_checks import check_grid, check_pins
from odemux.spec import check, current

CLEAN_LVS = LvsResult(True)


# ---- the sign-off's layout gates ----------------------------------------------------------------

@pytest.mark.parametrize("errors, by_rule, fails", [(0, {}, False), (1, {"M1.b": 1}, True), (7, {"M1.b": 3, "V1.b": 4}, True)])
def test_drc_gate_on_the_total_count(errors, by_rule, fails, tmp_path):
    problems = gate_problems([], DrcResult(errors, by_rule, tmp_path / "x.lyrdb", 0.0), CLEAN_LVS)
    assert problems == ([f"DRC: {errors} errors {by_rule}"] if fails else [])


@pytest.mark.parametrize("items", [0, 1, 2])
def test_drc_total_is_every_item_of_the_report(items, tmp_path):
    """The count behind the gate comes from the report's items: one item is one error."""
    import klayout.rdb as rdb

    report = rdb.ReportDatabase("drc")
    category = report.create_category("M1.b")
    cell = report.create_cell(TOP)
    for k in range(items):
        report.create_item(cell.rdb_id(), category.rdb_id()).add_value(kdb.DBox(0, k, 1, k + 1))
    path = tmp_path / "x_full.lyrdb"
    report.save(str(path))
    counts = count_lyrdb(path)
    assert sum(counts.values()) == items and counts == ({"M1.b": items} if items else {})


@pytest.mark.parametrize("lvs, fails", [(LvsResult(True), False), (LvsResult(False, ["device SERIES_P: MatchWithWarning"]), True)])
def test_lvs_gate_reads_the_verdict(lvs, fails, tmp_path):
    problems = gate_problems([], DrcResult(0, {}, tmp_path / "x.lyrdb", 0.0), lvs)
    assert problems == (["LVS: no match: ['device SERIES_P: MatchWithWarning']"] if fails else [])


def test_layout_check_problems_fail_the_gate(tmp_path):
    assert gate_problems(["pin 'inp': no label"], DrcResult(0, {}, tmp_path / "x", 0.0), CLEAN_LVS) == ["layout: pin 'inp': no label"]


# ---- the layout check's grid, in x and in y -------------------------------------------------------

@pytest.mark.parametrize("dx, dy, off", [(0, 0, False), (tech.GRID_NM, tech.GRID_NM, False), (1, 0, True), (0, 1, True),
                                         (tech.GRID_NM - 1, 0, True), (0, tech.GRID_NM - 1, True)],
                         ids=["on", "one_step", "x+1nm", "y+1nm", "x-1nm", "y-1nm"])
def test_grid_check_in_x_and_in_y(dx, dy, off):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("t")
    cell.shapes(layout.layer(*tech.LAYERS["Metal2"])).insert(kdb.Box(1000 + dx, 2000 + dy, 1500, 2500))
    problems = check_grid(layout, cell)
    assert bool(problems) is off, problems
    if off:
        assert f"10/0 at ({(1000 + dx) / 1000:.4f}, {(2000 + dy) / 1000:.4f}) um" in problems[0]


# ---- a pin shape off its drawing, by 5 nm and flush ---------------------------------------------

@pytest.mark.parametrize("past_nm", [0, 5, -5], ids=["flush", "5nm_past", "5nm_inside"])
def test_pin_shape_off_its_drawing(built, tmp_path, past_nm):
    """The inp .pin shape stretched to the left edge of the Metal drawing under it, then 5 nm past
    it: only past the edge is it a problem."""
    gds, _ = built
    layout = kdb.Layout()
    layout.read(str(gds))
    metal, pin = pin_box(layout, layout.top_cell(), "inp")
    drawing = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[metal]))).merged()
    left = drawing.interacting(kdb.Region(pin)).bbox().left

    def stretch(layout, top):
        shapes = top.shapes(layout.layer(*tech.LAYERS[f"{metal}.pin"]))
        for s in list(shapes.each()):
            if s.bbox() == pin:
                shapes.erase(s)
        shapes.insert(kdb.Box(left - past_nm, pin.bottom, pin.right, pin.top))

    changed = edited_gds(gds, tmp_path / "pin.gds", stretch)
    edited = kdb.Layout()
    edited.read(str(changed))
    problems = check_pins(edited, edited.top_cell(), PINS)
    if past_nm > 0:
        assert problems == [f"pin 'inp': {metal}.pin shape is not covered by {metal} drawing"]
    else:
        assert problems == []


# ---- the OTA's swing against its distortion --------------------------------------------------------

SWING_LIMIT = current().rows_for("ota")["ota.swing_pos"].limit


@pytest.mark.parametrize("positive, negative, thd, agree", [
    (SWING_LIMIT, SWING_LIMIT, THD_LIMIT_DBC - 0.1, True),  # both rows met, THD just inside
    (SWING_LIMIT, SWING_LIMIT, THD_LIMIT_DBC + 0.1, False),  # both rows met, THD just past: they disagree
    (SWING_LIMIT + 0.2, SWING_LIMIT, THD_LIMIT_DBC + 0.1, False),
    (SWING_LIMIT - 0.001, SWING_LIMIT, THD_LIMIT_DBC + 0.1, True),  # a swing row missed: the row fails, no THD claim
    (SWING_LIMIT, SWING_LIMIT - 0.001, THD_LIMIT_DBC + 0.1, True),
])
def test_swing_and_thd_crosscheck_just_past_each_side(positive, negative, thd, agree):
    x = swing_thd_crosscheck(positive, negative, thd)
    assert x["agree"] is agree and x["bench"] == min(positive, negative) and x["independent"] == thd


# ---- the datasheet's met column --------------------------------------------------------------------

def _report(ron_schematic: float, ron_extracted: float) -> dict:
    """A switch sign-off report with one corner, its Ron row on both views, and isolation met."""
    spec = current()
    corner = spec.corner_set("short")[0]
    table = spec.rows_for("switch")
    checks = [check(table["switch.ron"], ron_schematic, corner.name, "schematic"), check(table["switch.ron"], ron_extracted, corner.name, "extracted"),
              check(table["switch.isolation"], table["switch.isolation"].limit + 10, corner.name, "schematic"),
              check(table["switch.isolation"], table["switch.isolation"].limit + 10, corner.name, "extracted")]
    return {"cell": "switch", "top": TOP, "mode": "signoff", "kit": spec.kit_name, "corners": corner_records((corner,)),
            "rc_pairing": {corner.name: corner.rc}, "rows": row_records(checks), "summary": summary(checks, spec), "crosschecks": [],
            "crosscheck_note": "", "params": {}, "params_given": False, "sizing": {"report": ""}, "files": {}}


def _met_column(text: str, row: str) -> list[str]:
    """The last column of the row's lines in the two results tables (worst case, per corner)."""
    last = [line.rstrip(" |").rsplit("| ", 1)[1] for line in text.splitlines() if line.startswith(f"| {row} |")]
    return [cell for cell in last if cell in ("yes", "NO")]


RON_LIMIT = current().rows_for("switch")["switch.ron"].limit


@pytest.mark.parametrize("schematic, extracted, met", [
    (RON_LIMIT, RON_LIMIT, "yes"),  # on the limit, both views
    (RON_LIMIT - 1, RON_LIMIT + 0.01, "NO"),  # the extracted view just past: all views must meet it
    (RON_LIMIT + 0.01, RON_LIMIT - 1, "NO"),
])
def test_datasheet_met_column_needs_every_view(schematic, extracted, met):
    text = datasheet.render(_report(schematic, extracted), Path("."), SWITCH)
    worst, per_corner = _met_column(text, "switch.ron")
    assert per_corner == met and worst == met


# ---- the summary's figure per row is the least margin --------------------------------------------

def test_summary_takes_the_least_margin_of_each_row():
    """Ron (<= 100 ohm) at 80, 97 and 90: the worst is 97; isolation (>= 60 dB) at 75, 62 and 70: 62."""
    spec = current()
    table = spec.rows_for("switch")
    checks = [check(table["switch.ron"], v, c, "schematic") for v, c in ((80.0, "a"), (97.0, "b"), (90.0, "c"))]
    checks += [check(table["switch.isolation"], v, c, "extracted") for v, c in ((75.0, "a"), (62.0, "b"), (70.0, "c"))]
    worst = {s["row"]: (s["value"], s["corner"], s["margin"]) for s in summary(checks, spec)}
    assert worst == {"switch.ron": (97.0, "b", pytest.approx(3.0)), "switch.isolation": (62.0, "b", pytest.approx(2.0))}
