"""The whole switch sign-off chain, run once through the command line as `make signoff` runs it."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from odemux import datasheet
from odemux.cells.switch.flow import FLOW
from odemux.signoff.magic import parasitics, parse_lef
from odemux.spec import current, rows

VIEWS = ("schematic", "extracted")


@pytest.fixture(scope="module")
def run(tmp_path_factory) -> tuple[dict, Path]:
    build = tmp_path_factory.mktemp("build")
    proc = subprocess.run(
        [sys.executable, "-m", "odemux", "signoff", "switch", "--build", str(build), "--workers", "4", "--no-publish"],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    folder = build / "switch"
    assert f"signoff PASS: {folder / 'signoff.json'}" in proc.stdout
    return json.loads((folder / "signoff.json").read_text()), folder


@pytest.fixture(scope="module")
def report(run) -> dict:
    return run[0]


def test_views_and_paths(run):
    report, folder = run
    top = report["top"]
    files = report["files"]
    for key, ending in (("gds", ".gds"), ("cdl", ".cdl"), ("spice", ".spice"), ("lef", ".lef"), ("params", ".params.yaml")):
        assert files[key].endswith(ending) and top in files[key] and (folder / files[key]).is_file()
    (macro,) = parse_lef((folder / files["lef"]).read_text())
    assert macro.name == top and macro.pins == FLOW.lef_pins
    assert f".subckt {top} inp inn outp outn en en_b vss" in (folder / files["spice"]).read_text()
    assert sorted(p.name for p in folder.parent.iterdir() if not p.name.startswith(".")) == ["switch"], "no running or failed folder left"


def test_drc_clean_and_lvs_match(report):
    assert report["drc"]["errors"] == 0, report["drc"]["by_rule"]
    assert report["lvs"]["match"] is True, report["lvs"]["reasons"]
    # the second engines agree: Magic's DRC finds nothing in either style, Netgen matches with nothing left out
    engines = report["second_engines"]
    assert engines["magic_drc"]["errors"] == engines["magic_drc_full"]["errors"] == 0
    assert engines["netgen_lvs"] == {"match": True, "dropped": 0, "reasons": []}
    assert report["problems"] == [] and report["pass"] is True


def test_every_row_met_at_every_short_corner_and_view(report):
    corners = [c.name for c in current().corner_set("short")]
    table = rows("switch")
    got = {(r["row"], r["corner"], r["view"]): r for r in report["rows"]}
    assert len(got) == len(report["rows"]) == len(table) * len(corners) * len(VIEWS)
    for name, row in table.items():
        for corner in corners:
            for view in VIEWS:
                r = got[(name, corner, view)]
                assert r["pass"] and r["limit"] == row.limit and row.passes(r["value"]), r


def test_extraction_is_paired_and_real(report, run):
    short = current().corner_set("short")
    assert report["rc_pairing"] == {c.name: c.rc for c in short} == {
        "tt_typ_3.3V_27C": "nominal", "ss_wcs_3.0V_125C": "hrhc", "ff_bcs_3.6V_-40C": "lrlc"}
    assert [(c["res"], c["cap"]) for c in report["corners"]] == [("res_typ", "cap_typ"), ("res_wcs", "cap_wcs"), ("res_bcs", "cap_bcs")]
    folder = run[1]
    assert set(report["files"]["extracted"]) == {"nominal", "hrhc", "lrlc"}
    for path in report["files"]["extracted"].values():
        assert parasitics((folder / path).read_text()).n_c > 0, "no parasitic capacitance extracted"
    # the extracted view carries the wiring's resistance and coupling the schematic has not: at every
    # corner Ron rises and isolation falls
    by = {(r["row"], r["corner"], r["view"]): r["value"] for r in report["rows"]}
    for c in short:
        assert by[("switch.ron", c.name, "extracted")] > by[("switch.ron", c.name, "schematic")]
        assert by[("switch.isolation", c.name, "extracted")] < by[("switch.isolation", c.name, "schematic")]


def test_crosschecks_agree(report):
    """DC Ron against 1 kHz AC Ron (2 %), AC isolation against a transient tone (0.5 dB): both
    catch a factor of 2 (6 dB) and a swapped sign."""
    records = report["crosschecks"]
    # 3 corners x 2 views x (Ron at 3 input levels x 2 legs + isolation of 2 legs)
    assert len(records) == 48 and all(x["agree"] for x in records)
    assert {(x["quantity"], x["tolerance"]) for x in records} == {("ron", "2%"), ("isolation", "0.5 dB")}


def test_row_figure_is_the_worst_case(report):
    """Ron's row is the largest over legs and input levels, isolation's the smallest over legs:
    checked against the independent benches, so a min taken for a max would show."""
    for r in report["rows"]:
        mine = [x["independent"] for x in report["crosschecks"]
                if x["corner"] == r["corner"] and x["view"] == r["view"] and x["quantity"] == r["row"].split(".")[1]]
        assert mine
        if r["row"] == "switch.ron":
            assert abs(max(mine) / r["value"] - 1) < 0.02 and min(mine) < 0.8 * r["value"]
        else:  # the row is the worse of the two legs' AC isolations, which differ once extracted
            legs = [x["bench"] for x in report["crosschecks"]
                    if x["corner"] == r["corner"] and x["view"] == r["view"] and x["quantity"] == "isolation"]
            assert len(legs) == 2 and r["value"] == pytest.approx(min(legs), abs=1e-3)
            assert r["view"] == "schematic" or max(legs) - min(legs) > 0.1


def test_committed_datasheet_and_views_are_current(run):
    """What a passing sign-off publishes is what the checkout holds: run `make signoff CELL=switch` and commit."""
    report, folder = run
    sources = {"datasheet": folder / "datasheet.md", **{k: folder / report["files"][k] for k in datasheet.VIEW_KEYS}}
    targets = datasheet.targets(report)
    assert set(targets) == set(sources) and targets["datasheet"] == current().root / "docs" / "datasheets" / "switch.md"
    for key, committed in targets.items():
        assert committed.read_text() == sources[key].read_text(), f"{committed} is stale: run `make signoff CELL=switch`"


def test_summary_is_the_least_margin_of_each_row(report):
    """The summary's figure per row is the worst over corners and views (a max taken for a min would show)."""
    table = rows("switch")
    assert [s["row"] for s in report["summary"]] == list(table)
    for s in report["summary"]:
        mine = [r for r in report["rows"] if r["row"] == s["row"]]
        worst = min(mine, key=lambda r: r["margin"])
        assert (s["value"], s["corner"], s["view"]) == (worst["value"], worst["corner"], worst["view"])
        values = [r["value"] for r in mine]
        assert s["value"] == (max(values) if table[s["row"]].direction == "<=" else min(values))


def test_hand_analysis_predicts_the_benches(report):
    """Ron by hand against the schematic (3 %); isolation by hand, with the layout's extracted
    input-to-output coupling, against the extracted view (3 dB)."""
    hand = report["sizing"]["hand"]
    for r in report["rows"]:
        predicted = hand[r["corner"]][r["row"]]
        if r["row"] == "switch.ron" and r["view"] == "schematic":
            assert abs(predicted / r["value"] - 1) < 0.03, r
        if r["row"] == "switch.isolation" and r["view"] == "extracted":
            assert abs(predicted - r["value"]) < 3.0, r
