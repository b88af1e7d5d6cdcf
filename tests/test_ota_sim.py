"""The OTA through the chain: `signoff ota` sizes it, draws and checks its layout (DRC, LVS, its own
cross-quad and guard-ring check), extracts it, runs every row at the 135 corners of the full set
and on the extracted view at the short set, the Monte Carlo on both views, checks each figure
against an independent bench, and writes the report and the datasheet. These tests read that run,
and plant the quarter-Cc fault (a second sign-off, run beside it)."""

from __future__ import annotations

import json
import math
import subprocess
import sys

import numpy as np
import pytest
import yaml

from odemux.cells.common import from_params, params_of
from odemux.cells.ota import benches
from odemux.cells.ota.cell import MillerOta
from odemux.cells.ota.flow import FLOW, OFF_INPUT, OFF_OUTPUT, SINGLE_COUNT_SHARE, SUPPLY_CURRENT
from odemux.cli import main
from odemux.flow import dut_of
from odemux.signoff import magic
from odemux.spec import current

from conftest import assert_published_current, signed_off

WORKERS = "4"  # the test run shares the machine with the other test files
PUBLISHED = current().root / "views" / "ota" / "odemux_ota.params.yaml"
PER_CORNER_ROWS = ["ota.dc_gain", "ota.gbw", "ota.phase_margin", "ota.swing_pos", "ota.swing_neg", "ota.off_gain", "ota.psrr_pos", "ota.psrr_neg"]


def quarter_cc(params: dict) -> dict:
    """The planted fault: Cc at a quarter of its area (each side halved, on the kit's grid)."""
    return dict(params, cc={k: round(v / 2 / 0.005) * 0.005 for k, v in params["cc"].items()})


@pytest.fixture(scope="module")
def quarter_run(tmp_path_factory):
    """`odemux signoff ota --params <the published sizes with a quarter Cc>`, started before the
    good sign-off and read after it."""
    folder = tmp_path_factory.mktemp("ota_quarter_cc")
    path = folder / "quarter_cc.yaml"
    path.write_text(yaml.safe_dump(quarter_cc(yaml.safe_load(PUBLISHED.read_text()))))
    cmd = [sys.executable, "-m", "odemux", "signoff", "ota", "--params", str(path), "--build", str(folder / "build"), "--workers", "2", "--no-publish"]
    return subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True), folder


@pytest.fixture(scope="module")
def run(tmp_path_factory, quarter_run):
    return signed_off(tmp_path_factory.mktemp("ota"), "ota", WORKERS)


def test_every_row_met_at_every_corner_and_in_the_monte_carlo(run):
    report, _ = run
    full = {c.name for c in current().corner_set("full")}
    assert len(full) == 135 and report["pass"] and not report["problems"]
    short = {c.name for c in current().corner_set("short")}
    for row in PER_CORNER_ROWS:
        got = [r for r in report["rows"] if r["row"] == row]
        assert {r["corner"] for r in got if r["view"] == "schematic"} == full, row
        assert sorted(r["corner"] for r in got if r["view"] == "extracted") == sorted(short), row
        assert all(r["pass"] for r in got)
    (offset,) = [r for r in report["rows"] if r["row"] == "ota.offset_3sigma" and r["view"] == "schematic"]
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
    currents = [f for f in report["figures"] if f["name"] == SUPPLY_CURRENT and f["view"] == "schematic"]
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
        assert len(values) == 135 + 3 and all(abs(v - level) < tolerance for v in values), name


def test_hand_analysis_against_simulation(run):
    """The sizing's hand figures against the chain's simulations at the short corners, each band a
    little wider than the gap the hand model leaves (seen: GBW -5 to -6 %, DC gain +0.3 dB, PM -1.4
    to -3.2 deg, off gain +1.0 dB, swing 0.00 V, current -0.1 %); the offset sigma within 40 %: a
    40-run sample sigma has a relative spread of 1/sqrt(2 x 39) = 11 %."""
    report, _ = run
    sim = {(r["row"], r["corner"]): r["value"] for r in report["rows"] if r["view"] == "schematic"}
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
    assert len([x for x in per_corner if x["view"] == "schematic"]) == 135 and len([x for x in per_corner if x["view"] == "extracted"]) == 3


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
    path = tmp_path / "quarter_cc.yaml"
    path.write_text(yaml.safe_dump(quarter_cc(yaml.safe_load((folder / "odemux_ota.params.yaml").read_text()))))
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
    """What a passing sign-off publishes is what the checkout holds: run `make signoff CELL=ota` and commit."""
    report, folder = run
    targets = assert_published_current(report, folder, {"plot_bode"})
    assert targets["plot_bode"].name == "ota_bode.png" and PUBLISHED == targets["params"] and targets["lef"].name == "odemux_ota.lef"
    sheet = targets["datasheet"].read_text()
    for text in ("## Monte Carlo", "![bode](ota_bode.png)", "hand against simulation", "out of pin", "135 corners of the full set",
                 "## Layout", "A B / B A", "A B B A A B B A", "- extracted: 40 runs", "## Pins and abstract"):
        assert text in sheet


# ---- the layout, its gates and the extracted view --------------------------------------------------


def test_layout_gates_pass_and_the_report_holds_the_signoff_keys(run):
    report, folder = run
    assert report["drc"] == {"errors": 0, "by_rule": {}} and report["lvs"]["match"] is True and report["lvs"]["reasons"] == []
    assert set(report) >= {"top", "cdl", "spice", "pins", "bias", "rows", "extracted", "layout_check", "mc", "files"}
    # the second engines agree (Magic's fast style, Netgen with the pair's 8 tied-off dummy fingers left out); Magic's full
    # style flags only the Miller cap's top plate with its Slt.c and MIM.e variants (the datasheet says why)
    engines = report["second_engines"]
    assert engines["magic_drc"]["errors"] == 0 and engines["netgen_lvs"] == {"match": True, "dropped": 8, "reasons": []}
    assert {rule[-7:] for rule in engines["magic_drc_full"]["by_rule"]} == {"(Slt.c)", "(MIM.e)"}
    assert report["files"]["gds"] == "odemux_ota.gds" and (folder / report["files"]["lef"]).is_file()
    lef_size = magic.parse_lef((folder / report["files"]["lef"]).read_text())[0].size  # Magic's reading of the boundary
    assert (report["size_um"]["width"], report["size_um"]["height"]) == pytest.approx(lef_size, abs=1e-3)
    checks = report["layout_check"]
    assert list(checks) == ["pins, boundary, grid", "pair halves", "common centroid", "diagonal", "dummies", "guard ring"]
    assert all(c["pass"] for c in checks.values()), checks
    assert "0 nm apart" in checks["common centroid"]["detail"] and "A B / B A" in checks["diagonal"]["detail"]
    lef = magic.parse_lef((folder / report["files"]["lef"]).read_text())[0]
    assert set(lef.pins) == set(report["pins"]) and lef.pins["vdd"] == ("INOUT", "POWER") and lef.pins["vss"] == ("INOUT", "GROUND")


def test_extraction_is_paired_and_every_device_draws_mismatch(run):
    report, folder = run
    assert set(report["extracted"]) == set(report["rc_pairing"].values()) == {"nominal", "hrhc", "lrlc"}
    texts = {v: (folder / p).read_text() for v, p in report["extracted"].items()}
    for variant, text in texts.items():
        cards = [line for line in text.splitlines() if line.startswith("X")]
        assert cards and all("mm_ok=1" in line for line in cards), variant
        assert ".option" not in text.lower() and magic.floating_nodes(text, tuple(report["pins"])) == [], variant  # no ideal shunt, none needed
    size = {v: magic.parasitics(t) for v, t in texts.items()}
    assert size["lrlc"].c_total < size["nominal"].c_total < size["hrhc"].c_total
    assert size["lrlc"].r_total < size["nominal"].r_total < size["hrhc"].r_total


def test_extracted_monte_carlo_draws_like_the_schematic(run):
    """The 40 runs again on the extracted view (every finger its own instance): not zero, and within
    40 % of the schematic's sigma (a 40-run sigma spreads by 11 %)."""
    report, _ = run
    schematic, extracted = report["mc"]["schematic"], report["mc"]["extracted"]
    assert (extracted["runs"], extracted["seed"]) == (schematic["runs"], schematic["seed"])
    assert extracted["sigma"] > 0 and len(set(extracted["offsets"])) == extracted["runs"]
    assert abs(extracted["sigma"] / schematic["sigma"] - 1) < 0.40
    (row,) = [r for r in report["rows"] if r["row"] == "ota.offset_3sigma" and r["view"] == "extracted"]
    assert row["pass"] and row["value"] == pytest.approx(3 * extracted["sigma"])


def test_mm_ok_decides_whether_the_extracted_view_draws(run, tmp_path):
    """The extraction writes mm_ok=1 on every device: with mm_ok=0 the same 5 runs of the extracted
    netlist all give one offset. (Measured: this kit's mismatch sections default mm_ok to 1, so a
    card without it draws too; the explicit 1 keeps the draw whatever a kit's default.)"""
    report, folder = run
    text = (folder / report["extracted"]["nominal"]).read_text()
    cell = from_params(MillerOta, yaml.safe_load((folder / "odemux_ota.params.yaml").read_text()), "params")
    mc, kit = current().monte_carlo, current().kit()
    off = benches.monte_carlo_offsets(dut_of(FLOW, cell, text.replace(" mm_ok=1", " mm_ok=0")), mc.corner, kit, tmp_path / "off", "follower", 0, 5, mc.seed)
    on = benches.monte_carlo_offsets(dut_of(FLOW, cell, text), mc.corner, kit, tmp_path / "on", "follower", 0, 5, mc.seed)
    assert np.ptp(off) == 0.0 and np.ptp(on) > 1e-4  # V
    assert np.allclose(on * 1e3, report["mc"]["extracted"]["offsets"][:5], atol=1e-4)


def test_the_miller_cap_extracts_once(run):
    """The cap_cmim card keeps the drawn size and only fF sit between its plates (a doubly counted
    MIM would add about its own value there); the card against the kit's 1.5 fF/um^2 (kit notes)."""
    report, folder = run
    cap, drawn = report["miller_cap"], report["params"]["cc"]
    assert cap["card_pf"] == pytest.approx(1.5e-3 * drawn["w"] * drawn["l"], rel=0.05)
    for variant, m in cap["variants"].items():
        assert (m["w"], m["l"]) == (drawn["w"], drawn["l"]), variant
        assert 0 < m["plates_ff"] < SINGLE_COUNT_SHARE * cap["card_pf"] * 1e3, variant
    assert "no double count" in (folder / "datasheet.md").read_text()


def test_quarter_miller_cap_fails_phase_margin_on_the_extracted_view(run, quarter_run):
    """The planted fault through the sign-off a user runs: the layout passes its gates, and the PM
    row fails on the extracted view at every short corner."""
    proc, folder = quarter_run
    out, _ = proc.communicate()
    assert proc.returncode == 1, out
    report = json.loads(next((folder / "build").glob("ota.failed-*/signoff.json")).read_text())
    assert report["drc"]["errors"] == 0 and report["lvs"]["match"] and report["params"]["cc"]["w"] == pytest.approx(run[0]["params"]["cc"]["w"] / 2, abs=0.005)
    pm = [r for r in report["rows"] if r["row"] == "ota.phase_margin" and r["view"] == "extracted"]
    assert len(pm) == 3 and not any(r["pass"] for r in pm)
    assert "FAIL: ota.phase_margin" in out or "MISSED" in out
