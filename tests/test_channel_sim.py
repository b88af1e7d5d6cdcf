"""The channel through the chain: `signoff channel` composes the published switch and OTA with its
rppd difference amplifier, lays it out (the blocks' own layouts placed, the resistor arrays drawn),
runs the layout gates, extracts it per RC variant, runs every per-corner row at the 135 corners on
the schematic and at the short set on both views, the four-slot rows at the short set and the
Monte Carlo on both views, checks each figure against an independent bench, and writes the report
and the datasheet. These tests read that run, and plant faults in copies."""

from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from odemux.cells.channel import benches
from odemux.cells.channel.cell import Channel
from odemux.cells.channel.flow import FLOW, PHASE_AGREEMENT_DEG, opened_loop
from odemux.cells.common import from_params, params_of
from odemux.cli import main
from odemux.flow import check_rows, dut_of
from odemux.signoff.magic import base_net, device_calls, lumped, spice_number
from odemux.sim.ngspice import run_deck
from odemux.spec import SIGNOFF_SET, check, current

from conftest import assert_published_current, signed_off

WORKERS = "4"  # the test run shares the machine with the other test files
PUBLISHED = current().root / "views" / "channel" / "odemux_channel.params.yaml"
PER_CORNER_ROWS = ["channel.gain_low", "channel.gain_high", "channel.phase_margin", "channel.off_level", "channel.supply_current"]
FOUR_SLOT_ROWS = ["channel.phase_error", "channel.switched_gain_error", "channel.crosstalk"]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return signed_off(tmp_path_factory.mktemp("channel"), "channel", WORKERS)


def cell_of(folder: Path) -> Channel:
    return from_params(Channel, yaml.safe_load((folder / "odemux_channel.params.yaml").read_text()), "params")


def test_every_row_met_where_the_issue_runs_it(run):
    report, _ = run
    full = {c.name for c in current().corner_set("full")}
    short = {c.name for c in current().corner_set(SIGNOFF_SET)}
    assert report["pass"] and not report["problems"] and not current().unmet
    for row in PER_CORNER_ROWS:
        for view, corners in (("schematic", full), ("extracted", short)):
            got = [r for r in report["rows"] if r["row"] == row and r["view"] == view]
            assert {r["corner"] for r in got} == corners and all(r["pass"] for r in got), (row, view)
    for row in FOUR_SLOT_ROWS:
        for view in ("schematic", "extracted"):
            got = [r for r in report["rows"] if r["row"] == row and r["view"] == view]
            assert {r["corner"] for r in got} == short and all(r["pass"] for r in got), (row, view)
    for view in ("schematic", "extracted"):
        (offset,) = [r for r in report["rows"] if r["row"] == "channel.offset_3sigma" and r["view"] == view]
        assert offset["corner"] == current().monte_carlo.corner.name and offset["pass"]
        assert offset["value"] == pytest.approx(3 * np.std(report["mc"][view]["offsets"], ddof=1), rel=1e-4)


def test_layout_gates_pass_and_the_report_holds_the_signoff_keys(run):
    report, folder = run
    assert report["drc"] == {"errors": 0, "by_rule": {}} and report["lvs"]["match"] and report["lvs"]["flat"] and report["lvs"]["as_parent"]
    engines = report["second_engines"]  # the OTA's 8 dummy fingers and the arrays' 4 dummy units tied off
    assert engines["magic_drc"]["errors"] == 0 and engines["netgen_lvs"] == {"match": True, "dropped": 12, "reasons": []}
    checks = report["layout_check"]
    assert set(checks) == {"pins, boundary, grid", "resistor units", "resistor chains", "interleave", "end dummies",
                           "OTA pair halves", "OTA common centroid", "OTA diagonal", "OTA dummies", "OTA guard ring"}
    assert all(c["pass"] for c in checks.values()), checks
    assert "DABABABABABD" in checks["interleave"]["detail"] and "DABD" in checks["interleave"]["detail"]
    assert set(report["extracted"]) == set(report["rc_pairing"].values()) == {"nominal", "hrhc", "lrlc"}
    assert (folder / report["files"]["lef"]).is_file() and report["size_um"]["area_um2"] > 0
    assert set(report) >= {"files", "drc", "lvs", "rows", "extracted", "layout_check", "mc", "phase", "resistor_ratio", "loop_opening",
                           "second_engines"}


def test_the_extracted_netlists_hold_every_device_drawing_mismatch(run):
    """Every kit device of each RC variant carries mm_ok=1; R2/R1 read from each is the design's 5
    (5 units over 1), and the loop opens at one rppd terminal on out."""
    report, folder = run
    for variant, path in report["extracted"].items():
        text = (folder / path).read_text()
        calls = [line for line in text.splitlines() if line.startswith("X")]
        assert calls and all(line.endswith("mm_ok=1") for line in calls), variant
        assert report["resistor_ratio"]["variants"][variant] == {"ratio": pytest.approx(5.0), "r2_units": 5, "r1_units": 1}
        opened = opened_loop(text, cell_of(folder))
        assert opened.count(" fb ") == 1 and opened.splitlines()[0].endswith(" fb")


def test_the_extracted_monte_carlo_draws_like_the_schematic(run):
    """The extracted view's offset sigma is not zero and within 40 % of the schematic's."""
    report, _ = run
    mc = report["mc"]
    assert mc["extracted"]["runs"] == mc["schematic"]["runs"] == current().monte_carlo.runs
    assert mc["extracted"]["sigma"] > 0 and abs(mc["extracted"]["sigma"] / mc["schematic"]["sigma"] - 1) < 0.4, mc


def test_the_lumped_variant_keeps_the_devices_and_the_capacitance(run):
    """The long transients' variant of each extraction: no resistor of the metal, every MOS's width
    kept (fingers joined), the capacitance between different nets kept, and the same gain at 1 kHz."""
    report, folder = run
    for variant, path in report["extracted"].items():
        full = (folder / path).read_text()
        reduced = lumped(full, "odemux_channel", "reduced")
        assert not [line for line in reduced.splitlines() if line.startswith("R")]
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            widths = [sum(spice_number(p["w"]) for _, p in device_calls(t, model)) for t in (full, reduced)]
            assert widths[0] == pytest.approx(widths[1], rel=1e-9) and len(device_calls(reduced, model)) < len(device_calls(full, model))
        between = sum(float(line.split()[3]) for line in full.splitlines()
                      if line.startswith("C") and base_net(line.split()[1]) != base_net(line.split()[2]))
        assert sum(float(line.split()[3]) for line in reduced.splitlines() if line.startswith("C")) == pytest.approx(between, rel=1e-5)
    lumped_checks = [x for x in report["crosschecks"] if "lumped variant" in x["at"]]
    assert len(lumped_checks) == 3 and all(x["agree"] and x["view"] == "extracted" for x in lumped_checks)


def test_report_has_the_keys_of_the_issue(run):
    report, folder = run
    assert set(report) >= {"top", "spice", "pins", "bias", "rows", "crosschecks", "mc", "phase", "operating_point"}
    assert report["top"] == "odemux_channel" and report["pins"] == ["inp", "inn", "en", "en_b", "vref", "out", "vdd", "vss", "ibias"]
    assert (folder / report["spice"]).read_text().startswith("* odemux_switch")
    assert report["operating_point"]["tone"] == 12.5e3 and report["operating_point"]["slot"] == pytest.approx(1e-6)
    assert set(report["phase"]) == {c.name for c in current().corner_set(SIGNOFF_SET)}
    for corner, table in report["phase"].items():
        assert [c["channel"] for c in table["channels"]] == [0, 1, 2, 3]
        for ch in table["channels"]:
            # hand analysis: no phase error, and each channel the gain times its share of the frame
            assert abs(ch["error"]) < PHASE_AGREEMENT_DEG
            assert ch["switched_gain"] == pytest.approx(report["sizing"]["hand"][corner]["switched_gain"], rel=0.01)


def test_the_blocks_are_the_published_ones(run):
    report, folder = run
    cell = cell_of(folder)
    root = current().root
    for name in ("switch", "ota"):
        published = yaml.safe_load((root / "views" / name / f"odemux_{name}.params.yaml").read_text())
        assert params_of(getattr(cell, name)) == published
    assert cell.r_fb.segments == 5 and cell.r_in.segments == 1 and cell.r_fb.l == cell.r_in.l and cell.r_fb.w == cell.r_in.w


def test_hand_analysis_against_simulation(run):
    """The sizing report's hand figures beside its own simulation, each band a little wider than
    the gap the hand model leaves (a few degrees and tenths of a mV where the figure is a margin
    or a small level)."""
    report, _ = run
    hand, sim = report["sizing"]["hand"], report["sizing"]["simulated"]
    assert set(hand) == set(sim) == {c.name for c in current().corner_set(SIGNOFF_SET)}
    for corner in hand:
        h, s = hand[corner], sim[corner]
        assert abs(s["channel.gain_low"] / h["channel.gain_low"] - 1) < 0.005
        assert abs(s["channel.phase_margin"] - h["channel.phase_margin"]) < 3
        assert abs(s["channel.supply_current"] / h["channel.supply_current"] - 1) < 0.01, corner  # seen -0.1 %
        assert abs(s["crossover"] / h["crossover"] - 1) < 0.12, corner  # seen -8.3 to -8.9 %
        assert abs(s["offset_sigma"] / h["offset_sigma"] - 1) < 0.25, corner  # 40 runs: a sample sigma spreads 11 % (1/sqrt(78))
        # one-sided: the off level's budget is built on the hand figure, which must not read low (seen -20 to -22 %)
        assert s["off_sigma"] / h["off_sigma"] - 1 < 0.1, corner
        # mV: the hand figure is the driver's Vgs term alone; the gaps seen are -0.5 to +0.1 mV against a 20 mV row
        assert abs(s["channel.off_level"] - h["channel.off_level"]) < 0.6, corner


def test_offset_against_the_otas_and_the_resistors(run):
    """The channel's input offset is the OTA's times the noise gain over the gain, (1 + G)/G = 1.2:
    the resistor term vanishes with the inputs at vref. Checked against the OTA's own hand sigma."""
    report, _ = run
    mc = report["mc"]["schematic"]
    tt = report["sizing"]["hand"][current().monte_carlo.corner.name]
    op = report["operating_point"]
    gain = op["r_fb"] / op["r_in"]
    ota_hand = float(re.search(r"OTA's hand sigma ([\d.]+) mV", report["sizing"]["report"])[1])
    assert tt["offset_sigma"] == pytest.approx((1 + gain) / gain * ota_hand, abs=0.002)
    assert abs(mc["sigma"] / tt["offset_sigma"] - 1) < 0.25
    assert len(mc["offsets"]) == mc["runs"] == current().monte_carlo.runs and len(set(mc["offsets"])) == mc["runs"]
    assert np.max(np.abs(np.array(mc["offsets"]) - np.array(mc["null_offsets"]))) < 0.02


def test_each_figure_agrees_with_an_independent_bench(run):
    report, _ = run
    assert all(x["agree"] for x in report["crosschecks"])
    short = {c.name for c in current().corner_set(SIGNOFF_SET)}
    kinds = {x["quantity"] for x in report["crosschecks"]}
    tolerances = {
        "gain": {"0.5%"}, "gain sense": {"2 deg"}, "phase_margin": {"2 deg"}, "loop crossover": {"3%"}, "psrr_pos": {"1 dB"},
        "psrr_neg": {"1 dB"}, "supply current": {"1%"}, "offset": {"0.01 mV", "0.02 mV"}, "off_level": {"0.05 mV"},
        "phase": {"0.5 deg"}, "phase_error": {"0.5 deg"}, "switched gain": {"0.5%"}, "amplitude balance": {"0.1 %"},
        "crosstalk": {"3 dB, or both below -80 dB (the transient's floor)"}, "offset sigma": {"2%"},
    }
    seen = {}
    for x in report["crosschecks"]:
        seen.setdefault(x["quantity"], set()).add(x["tolerance"])
    assert kinds == set(tolerances) and seen == tolerances
    gains = [x for x in report["crosschecks"] if x["quantity"] == "gain"]
    # per corner: the DC slope and R2/R1 read from the netlist; the extracted view also its lumped variant
    assert len([x for x in gains if x["view"] == "schematic"]) == 2 * 135 and len([x for x in gains if x["view"] == "extracted"]) == 3 * 3
    ratios = [x for x in gains if "R2/R1 read from the netlist" in x["at"]]
    assert len(ratios) == 135 + 3 and all(x["independent"] == pytest.approx(5.0) for x in ratios)
    for corner, view in ((c, v) for c in short for v in ("schematic", "extracted")):
        got = [x for x in report["crosschecks"] if x["corner"] == corner and x["view"] == view and x["quantity"] == "phase"]
        # channel k recovers antenna k: k phase steps ahead of channel 0
        assert sorted(round(x["bench"] / current().multiplex.phase_step) for x in got) == [1, 2, 3]
        assert all(x["bench"] == pytest.approx(current().multiplex.phase_step * round(x["bench"] / current().multiplex.phase_step),
                                               abs=PHASE_AGREEMENT_DEG) for x in got)


def test_monte_carlo_repeats_run_by_run_whatever_the_count(run, tmp_path):
    report, folder = run
    assert main(["mc", "channel", "--runs", "6", "--params", str(folder / "odemux_channel.params.yaml"),
                 "--build", str(tmp_path), "--workers", WORKERS]) == 0
    shorter = json.loads((tmp_path / "channel-mc" / "mc.json").read_text())
    assert shorter["mc"]["schematic"]["runs"] == 6 and shorter["mc"]["schematic"]["offsets"] == report["mc"]["schematic"]["offsets"][:6]


def test_half_length_r2_fails_the_gain_row(run, tmp_path):
    """The planted fault: R2 (and R4) at half length; the gain rows fail at every short corner."""
    _, folder = run
    params = yaml.safe_load((folder / "odemux_channel.params.yaml").read_text())
    params["r_fb"]["l"] = round(params["r_fb"]["l"] / 2 / 0.005) * 0.005  # on the kit's grid
    faulty = from_params(Channel, params, "fault")
    spec, kit = current(), current().kit()
    results = []
    for corner in spec.corner_set(SIGNOFF_SET):
        result = FLOW.measure(dut_of(FLOW, faulty), corner, kit, tmp_path / corner.name, signoff_set=False)
        results.append(dict(result, corner=corner.name, view="schematic"))
    checks, problems = check_rows(FLOW, spec, results, with_monte_carlo=False, with_signoff_set=False)
    gain = [c for c in checks if c.row == "channel.gain_low"]
    # R2 = 5 units at half length: G = R2/R1 = 2.5; Ron and the rppd heads move it well under 1 %
    assert len(gain) == 3 and all(not c.passed and c.value == pytest.approx(2.5, rel=0.01) for c in gain)
    assert all(any(p.startswith(f"channel.gain_low at {c.corner}") for p in problems) for c in gain)


def reversed_slot_order(deck: str, channels: int) -> str:
    """A copy of the four-slot deck whose enables turn channel c on in slot channels - 1 - c: each
    channel's two PULSE delays move by (channels - 1 - 2c) slots."""
    slot = current().multiplex.slot
    out = deck
    for c in range(channels):
        shift = (channels - 1 - 2 * c) * slot
        pattern = re.compile(rf"^(Venb?{c} \S+ 0 PULSE\(\S+ \S+ )(\S+)", re.M)
        assert len(pattern.findall(out)) == 2, c
        out = pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) + shift:.6g}", out)
    return out


def test_reversed_slot_order_fails_the_phase_row(run, tmp_path):
    """The damage: a copy of the four-slot deck turns the channels on in reverse (channel 3 first);
    each channel recovers another antenna, the progression changes sign and the phase row fails."""
    _, folder = run
    spec, kit = current(), current().kit()
    corner = spec.corner_set(SIGNOFF_SET)[0]
    mux = spec.multiplex
    dut = dut_of(FLOW, cell_of(folder))
    deck = reversed_slot_order(benches.four_slot_deck(dut, corner, kit), mux.channels)
    files = {benches.DUT_FILE: dut.netlist, benches.STIMULUS_FILE: benches.pwl_stimulus(mux, benches.operating(), tuple(range(mux.channels)))}
    four = benches.four_slot_columns(run_deck(deck, tmp_path / "reversed", kit, files).columns("four_slot"), mux.channels)
    rec = benches.recovered(four, mux)
    steps = np.diff(rec["phase"])
    assert np.allclose(benches.wrap(steps), -mux.phase_step, atol=0.5)
    error = float(np.max(np.abs(benches.phase_errors(rec["phase"], mux))))
    verdict = check(spec.rows["channel.phase_error"], error, corner.name, "schematic")
    # steps of -30 deg where +30 are due: errors -60 k deg, i.e. 0, -60, -120 and +-180
    assert not verdict.passed and error == pytest.approx(180, abs=1.5)


def test_the_reversed_deck_moves_only_the_enables():
    """The damage script itself: on the committed deck every enable pulse moves to the mirrored
    slot and nothing else changes."""
    mux = current().multiplex
    deck = (current().root / "tests" / "cases" / "channel" / current().corner_set(SIGNOFF_SET)[0].name / "four_slot.cir").read_text()
    damaged = reversed_slot_order(deck, mux.channels)
    changed = [(a, b) for a, b in zip(deck.splitlines(), damaged.splitlines()) if a != b]
    assert len(changed) == 2 * mux.channels and all(a.split()[0].startswith("Ven") for a, _ in changed)
    delay = {line.split()[0]: float(line.split()[5]) for _, line in changed}
    for c in range(mux.channels):
        assert delay[f"Ven{c}"] == pytest.approx((mux.channels - 1 - c) * mux.slot + mux.gap / 2 - benches.TSTEP / 2, rel=1e-6)


def test_params_file_rebuilds_the_characterised_cell(run):
    report, folder = run
    cell = cell_of(folder)
    assert params_of(cell) == report["params"] and cell.spice() == (folder / report["spice"]).read_text()
    assert dut_of(FLOW, cell).conditions == {"ibias": report["bias"]["amps"]}


def test_committed_datasheet_plot_and_views_are_current(run):
    """What a passing sign-off publishes is what the checkout holds: run `make signoff CELL=channel` and commit."""
    report, folder = run
    targets = assert_published_current(report, folder, {"plot_recovered", "plot_layout"})
    assert targets["plot_recovered"].name == "channel_recovered.png" and PUBLISHED == targets["params"]
    assert targets["plot_layout"].name == "channel_layout.png" and targets["lef"].name == "odemux_channel.lef"
    sheet = targets["datasheet"].read_text()
    for text in ("## Monte Carlo", "## Four-slot phase bench", "![recovered](channel_recovered.png)", "hand against simulation",
                 "135 corners of the full set", "## Layout", "![layout](channel_layout.png)", "R2/R1 read from each netlist",
                 "Loop gain: the loop is opened", "lumped variant", "- extracted: 40 runs"):
        assert text in sheet


def test_the_blocks_are_placed_as_signed_off(run, tmp_path):
    """The channel's switch and OTA cells hold exactly the shapes their own generators draw from the
    published sizes (the layouts signed off on their own): an XOR of every layer is empty, and each
    block is placed once."""
    import klayout.db as db

    report, folder = run
    channel = db.Layout()
    channel.read(str(folder / report["files"]["gds"]))
    cell = cell_of(folder)
    for block in (cell.switch, cell.ota):
        alone = db.Layout()
        alone.read(str(block.write_gds(tmp_path / f"{block.name}.gds")))
        placed = channel.cell(block.name)
        assert len([i for i in channel.cell(cell.name).each_inst() if i.cell_index == placed.cell_index()]) == 1
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            mine = channel.find_layer(info.layer, info.datatype)
            theirs = db.Region(alone.top_cell().begin_shapes_rec(index))
            ours = db.Region() if mine is None else db.Region(placed.begin_shapes_rec(mine))
            assert (theirs ^ ours).is_empty(), (block.name, info)
