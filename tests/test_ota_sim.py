"""The OTA through the chain: `characterise ota` sizes it, runs every row at the 135 corners of the
full set and the Monte Carlo, checks each figure against an independent bench, and writes the
report and the datasheet. These tests read that run, and plant the quarter-Cc fault."""

from __future__ import annotations

import json
import math

import numpy as np
import pytest
import yaml

from odemux.cells.common import from_params, params_of
from odemux.cells.ota.cell import MillerOta
from odemux.cells.ota.flow import FLOW, OFF_INPUT, OFF_OUTPUT, SUPPLY_CURRENT
from odemux.cli import main
from odemux.flow import dut_of
from odemux.spec import current

from conftest import assert_published_current

WORKERS = "4"  # the test run shares the machine with the other test files
PUBLISHED = current().root / "views" / "ota" / "odemux_ota.params.yaml"
PER_CORNER_ROWS = ["ota.dc_gain", "ota.gbw", "ota.phase_margin", "ota.swing_pos", "ota.swing_neg", "ota.off_gain", "ota.psrr_pos", "ota.psrr_neg"]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    build = tmp_path_factory.mktemp("ota")
    code = main(["characterise", "ota", "--build", str(build), "--workers", WORKERS, "--no-publish"])
    folder = build / "ota"
    report = json.loads((folder / "characterise.json").read_text())
    assert code == 0, report["problems"]
    return report, folder


def test_every_row_met_at_every_corner_and_in_the_monte_carlo(run):
    report, _ = run
    full = {c.name for c in current().corner_set("full")}
    assert len(full) == 135 and report["pass"] and not report["problems"]
    for row in PER_CORNER_ROWS:
        got = [r for r in report["rows"] if r["row"] == row]
        assert {r["corner"] for r in got} == full, row
        assert all(r["pass"] and r["view"] == "schematic" for r in got)
    (offset,) = [r for r in report["rows"] if r["row"] == "ota.offset_3sigma"]
    assert offset["corner"] == current().monte_carlo.corner.name and offset["pass"]
    assert math.isclose(offset["value"], report["mc"]["schematic"]["three_sigma"])
    assert not current().unmet


def test_report_has_what_the_channel_needs(run):
    report, folder = run
    assert report["top"] == "odemux_ota" and report["pins"] == ["inp", "inn", "out", "vdd", "vss", "ibias"]
    assert (folder / report["spice"]).read_text().startswith("* odemux_ota")
    assert report["bias"] == {"pin": "ibias", "amps": 20e-6, "sense": "out of pin"} and report["vcm"] == 1.65
    assert set(report["rows"][0]) >= {"row", "corner", "view", "value", "limit", "pass"}
    mc = report["mc"]["schematic"]
    assert (mc["runs"], mc["seed"]) == (current().monte_carlo.runs, current().monte_carlo.seed) and len(mc["offsets"]) == mc["runs"]
    assert math.isclose(mc["sigma"], np.std(mc["offsets"], ddof=1), rel_tol=1e-3)
    assert math.isclose(mc["mean"], np.mean(mc["offsets"]), abs_tol=1e-4)
    assert report["corner_sets"] == {"short": 3, "full": 135}
    currents = [f for f in report["figures"] if f["name"] == SUPPLY_CURRENT]
    # the reference's 20 uA mirrored into the tail and the second stage at equal lengths: 20 (1 + W_tail/W_bias + W_source/W_bias)
    p = report["params"]
    mirrored = 20 * (1 + p["tail"]["w"] / p["bias"]["w"] + p["source"]["w"] / p["bias"]["w"])
    assert len(currents) == 135 and all(f["value"] == pytest.approx(mirrored, rel=0.02) for f in currents)


def test_off_state_stays_linear_at_every_corner(run):
    """Switch off: the inputs at vref R1/(R1+R2) = 0.275 V and the output holding vref = 1.65 V
    (a prototype that left linear operation there railed its output to 15 mV)."""
    report, _ = run
    for name, level, tolerance in ((OFF_INPUT, 0.275, 0.005), (OFF_OUTPUT, 1.65, 0.005)):
        values = [f["value"] for f in report["figures"] if f["name"] == name]
        assert len(values) == 135 and all(abs(v - level) < tolerance for v in values), name


def test_hand_analysis_against_simulation(run):
    """The sizing's hand figures against the chain's simulations at the short corners, each band a
    little wider than the gap the hand model leaves (seen: GBW -5 to -6 %, DC gain +0.3 dB, PM -1.4
    to -3.2 deg, off gain +1.0 dB, swing 0.00 V, current -0.1 %); the offset sigma within 40 %: a
    40-run sample sigma has a relative spread of 1/sqrt(2 x 39) = 11 %."""
    report, _ = run
    sim = {(r["row"], r["corner"]): r["value"] for r in report["rows"]}
    hands = report["sizing"]["hand"]
    assert set(hands) == {c.name for c in current().corner_set("short")}
    for corner, hand in hands.items():
        assert abs(sim[("ota.gbw", corner)] / hand["ota.gbw"] - 1) < 0.10, corner
        assert abs(sim[("ota.dc_gain", corner)] - hand["ota.dc_gain"]) < 1, corner
        assert abs(sim[("ota.phase_margin", corner)] - hand["ota.phase_margin"]) < 5, corner
        assert abs(sim[("ota.off_gain", corner)] - hand["ota.off_gain"]) < 2, corner
        for row in ("ota.swing_pos", "ota.swing_neg"):
            assert abs(sim[(row, corner)] - hand[row]) < 0.05, (row, corner)
        current_sim = next(f["value"] for f in report["figures"] if f["name"] == SUPPLY_CURRENT and f["corner"] == corner)
        assert abs(current_sim / hand["current"] - 1) < 0.01, corner
    typical = hands[report["mc"]["schematic"]["corner"]]
    assert abs(report["mc"]["schematic"]["sigma"] / typical["offset_sigma"] - 1) < 0.40
    # the sizing's own Monte Carlo at each short corner, and its own bench figures beside the chain's
    own = report["sizing"]["simulated"]
    assert set(own) == set(hands)
    for corner, hand in hands.items():
        assert abs(own[corner]["offset_sigma"] / hand["offset_sigma"] - 1) < 0.40, corner
        assert own[corner]["ota.gbw"] == sim[("ota.gbw", corner)] and own[corner]["ota.phase_margin"] == sim[("ota.phase_margin", corner)]
    assert "hand against simulation at the short corners" in report["sizing"]["report"]


def test_each_figure_agrees_with_an_independent_bench(run):
    """Tolerances tight enough to catch a factor of 2 (6 dB), a swapped sense and min for max."""
    report, _ = run
    expected = {
        "dc_gain": "1 dB", "gbw": "3%", "phase_margin": {"2 deg", "8 deg"}, "offset": "0.02 mV", "offset sigma": "2%",
        "off_gain": "1 dB", "psrr_pos": "1 dB", "psrr_neg": "1 dB", "supply current": "1%",
        "swing": "THD < -40 dBc where the swing rows are met",
    }
    seen = {}
    for x in report["crosschecks"]:
        assert x["agree"], x
        seen.setdefault(x["quantity"], set()).add(x["tolerance"])
    assert seen == {k: v if isinstance(v, set) else {v} for k, v in expected.items()}
    per_corner = [x for x in report["crosschecks"] if x["quantity"] == "dc_gain"]
    assert len(per_corner) == 135


def test_monte_carlo_repeats_run_by_run_whatever_the_count(run, tmp_path):
    """`make mc CELL=ota RUNS=...` uses the same seed rule: its first runs are the spec's exactly."""
    report, folder = run
    assert main(["mc", "ota", "--runs", "43", "--params", str(folder / "odemux_ota.params.yaml"),
                 "--build", str(tmp_path), "--workers", WORKERS]) == 0
    longer = json.loads((tmp_path / "ota-mc" / "mc.json").read_text())
    assert longer["mc"]["schematic"]["runs"] == 43 and longer["mc"]["schematic"]["offsets"][:40] == report["mc"]["schematic"]["offsets"]
    assert longer["rows"][0]["row"] == "ota.offset_3sigma" and longer["pass"]


def test_monte_carlo_draws_mismatch(run, tmp_path):
    """The offsets spread (mm_ok=1 on every device) and the two ways see the same draws."""
    report, _ = run
    mc = report["mc"]["schematic"]
    assert len(mc["offsets"]) == mc["runs"] == current().monte_carlo.runs and len(set(mc["offsets"])) == mc["runs"]
    assert np.max(np.abs(np.array(mc["offsets"]) - np.array(mc["open_loop"]))) < 0.02


def test_quarter_miller_cap_fails_phase_margin(run, tmp_path):
    """The planted fault: Cc at a quarter of its area (each side halved) fails the PM row at the short set."""
    report, folder = run
    params = yaml.safe_load((folder / "odemux_ota.params.yaml").read_text())
    half = {k: round(v / 2 / 0.005) * 0.005 for k, v in params["cc"].items()}  # on the kit's grid
    params["cc"] = half
    path = tmp_path / "quarter_cc.yaml"
    path.write_text(yaml.safe_dump(params))
    assert main(["corners", "ota", "--set", "short", "--params", str(path), "--build", str(tmp_path / "build"), "--workers", WORKERS]) == 1
    faulty = json.loads(next((tmp_path / "build").glob("ota-corners-short.failed-*/corners.json")).read_text())
    pm = {r["corner"]: r for r in faulty["rows"] if r["row"] == "ota.phase_margin"}
    assert len(pm) == 3 and not any(r["pass"] for r in pm.values())
    # the step response's second-order estimate, an independent bench, sees the margin fall under the row too
    step = [x for x in faulty["crosschecks"] if x["quantity"] == "phase_margin" and x["tolerance"] == "8 deg"]
    limit = current().rows["ota.phase_margin"].limit
    assert len(step) == 3 and all(x["independent"] < limit for x in step)


def test_params_file_rebuilds_the_characterised_cell(run):
    """The params file written by the run rebuilds the same cell, with the bias its benches ran at."""
    report, folder = run
    cell = from_params(MillerOta, yaml.safe_load((folder / "odemux_ota.params.yaml").read_text()), "params")
    assert params_of(cell) == report["params"] and cell.spice() == (folder / report["spice"]).read_text()
    assert dut_of(FLOW, cell).conditions == {"ibias": report["bias"]["amps"]}


def test_committed_datasheet_plot_and_views_are_current(run):
    """What a passing characterise publishes is what the checkout holds: run `make characterise CELL=ota` and commit."""
    report, folder = run
    targets = assert_published_current(report, folder, {"plot_bode"})
    assert targets["plot_bode"].name == "ota_bode.png" and PUBLISHED == targets["params"]
    sheet = targets["datasheet"].read_text()
    for text in ("## Monte Carlo", "![bode](ota_bode.png)", "hand against simulation", "out of pin", "135 corners of the full set"):
        assert text in sheet
