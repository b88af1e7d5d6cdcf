"""The whole switch sign-off chain, run once through the command line as `make signoff` runs it."""

import json
import subprocess
import sys

import pytest

from odemux import datasheet
from odemux.kit import get_kit
from odemux.spec import rows

VIEWS = ("schematic", "extracted")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    proc = subprocess.run(
        [sys.executable, "-m", "odemux", "--build", str(build), "--workers", "4", "signoff", "switch", "--no-datasheet"],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return json.loads((build / "switch" / "signoff.json").read_text())


def test_views_and_paths(report):
    top = report["top"]
    for key in ("gds", "cdl", "spice", "lef"):
        assert report[key].endswith((".gds", ".cdl", ".spice", ".lef")) and top in report[key]
    lef = open(report["lef"]).read()
    assert f"MACRO {top}" in lef and lef.count("  PIN ") + lef.count("\n  PIN") >= 7
    assert f".subckt {top} inp inn outp outn en en_b vss" in open(report["spice"]).read()


def test_drc_clean_and_lvs_match(report):
    assert report["drc"]["errors"] == 0, report["drc"]["by_rule"]
    assert report["lvs"]["match"] is True, report["lvs"]["reasons"]
    assert report["problems"] == [] and report["pass"] is True


def test_every_row_met_at_every_short_corner_and_view(report):
    corners = [c.name for c in get_kit().short_corners()]
    table = rows("switch")
    got = {(r["row"], r["corner"], r["view"]): r for r in report["rows"]}
    assert len(got) == len(report["rows"]) == len(table) * len(corners) * len(VIEWS)
    for name, row in table.items():
        for corner in corners:
            for view in VIEWS:
                r = got[(name, corner, view)]
                assert r["pass"] and r["limit"] == row.limit and row.passes(r["value"]), r


def test_extraction_is_paired_and_real(report):
    kit = get_kit()
    assert report["rc_pairing"] == {c.name: kit.rc_variant(c) or "nominal" for c in kit.short_corners()}
    assert set(report["extracted"]) == {"nominal", "hrhc", "lrlc"}
    for path in report["extracted"].values():
        text = open(path).read()
        assert any(line.upper().startswith("C") for line in text.splitlines()), "no parasitic capacitance extracted"
    # the extracted view carries parasitics the schematic has not: its figures differ
    by = {(r["row"], r["corner"], r["view"]): r["value"] for r in report["rows"]}
    assert any(abs(by[(r, c, "extracted")] - by[(r, c, "schematic")]) > 1e-3 for r, c, _ in by)


def test_crosschecks_agree(report):
    """DC Ron against 1 kHz AC Ron (2 %), AC isolation against a transient tone (0.5 dB): both
    catch a factor of 2 (6 dB) and a swapped sign."""
    assert report["crosschecks"]
    for x in report["crosschecks"]:
        if x["quantity"] == "ron":
            assert abs(x["independent"] / x["bench"] - 1) < 0.02, x
        else:
            assert abs(x["independent"] - x["bench"]) < 0.5, x


def test_row_figure_is_the_worst_case(report):
    """Ron's row is the largest over legs and input levels, isolation's the smallest over legs:
    checked against the independent benches, so a min taken for a max would show."""
    for r in report["rows"]:
        mine = [x["independent"] for x in report["crosschecks"]
                if x["corner"] == r["corner"] and x["view"] == r["view"] and x["quantity"] == r["row"].split(".")[1]]
        assert mine
        if r["row"] == "switch.ron":
            assert abs(max(mine) / r["value"] - 1) < 0.02 and min(mine) < 0.8 * r["value"]
        else:
            assert abs(min(mine) - r["value"]) < 0.5


def test_committed_datasheet_and_views_are_current(report):
    assert datasheet.render(report) == datasheet.path_for("switch").read_text(), "run `make signoff CELL=switch` and commit the datasheet"
    for key, committed in datasheet.view_paths("switch", report).items():
        assert committed.read_text() == open(report[key]).read(), f"{committed} is stale: run `make signoff CELL=switch`"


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
