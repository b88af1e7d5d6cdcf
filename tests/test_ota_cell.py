"""The MillerOta dataclass, its netlists and its spec rows, without simulation: every size checked
against the kit with an error naming the field and the limit, kit devices only (mm_ok=1 on each),
and every new limit just past and just inside, each side."""

from __future__ import annotations

import dataclasses
import re

import pytest

import numpy as np

from odemux.cells.common import Cmim, Mos, Rppd, crosscheck
from odemux.cells.ota import benches
from odemux.cells.ota.cell import PINS, MillerOta
from odemux.cells.ota.flow import FLOW
from odemux.cells.registry import CELL_FLOWS
from odemux.cli import main
from odemux.errors import ParameterError, SpecError, UnknownKitError
from odemux.spec import current

PUBLISHED = current().root / "views" / "ota" / "odemux_ota.params.yaml"


def good(**change) -> MillerOta:
    sizes = dict(pair=Mos(130.08, 2.0, 16), load=Mos(53.48, 4.0, 8), tail=Mos(75.05, 1.0, 10), driver=Mos(228.84, 1.0, 24),
                 source=Mos(510.34, 1.0, 68), bias=Mos(45.03, 1.0, 6), cc=Cmim(44.725, 44.725), rz=Rppd(1.0, 2.62), ibias=20e-6)
    sizes.update(change)
    return MillerOta(**sizes)


CASES = [
    ("pair_length_under_pmos_minimum", dict(pair=Mos(130.08, 0.395, 16)), r"pair\.l = 0\.395 um is below the kit minimum 0\.4 um for sg13_hv_pmos"),
    ("load_length_under_nmos_minimum", dict(load=Mos(53.48, 0.445, 8)), r"load\.l = 0\.445 um is below the kit minimum 0\.45 um for sg13_hv_nmos"),
    ("pair_odd_fingers", dict(pair=Mos(130.0, 2.0, 13)), r"pair\.ng = 13: the layout needs a finger count that is a multiple of 4"),
    # just past the layout's finger multiples: even, but not halves of an even count / not A B B A
    ("pair_fingers_not_quartered", dict(pair=Mos(130.06, 2.0, 14)),
     r"pair\.ng = 14: the layout needs a finger count that is a multiple of 4 \(each side splits into two cross-quad halves"),
    ("load_fingers_not_quartered", dict(load=Mos(53.46, 4.0, 6)),
     r"load\.ng = 6: the layout needs a finger count that is a multiple of 4 \(the two sides' drains interleave as A B B A"),
    ("driver_odd_fingers", dict(driver=Mos(228.85, 1.0, 23)), r"driver\.ng = 23: the layout needs an even finger count \(sources on both outer edges\)"),
    ("driver_finger_under_minimum", dict(driver=Mos(0.58, 1.0, 2)), r"driver\.w = 0\.58 um gives 0\.29 um per finger, below the kit minimum 0\.3"),
    ("source_off_grid", dict(source=Mos(510.002, 1.0, 2)), r"source\.w/ng = 255\.001 um is off the kit's 5 nm grid"),
    ("bias_not_mos", dict(bias=(45.0, 1.0, 6)), r"bias = \(45\.0, 1\.0, 6\): must be a Mos"),
    ("cc_side_under_minimum", dict(cc=Cmim(1.135, 40.0)), r"cc\.w = 1\.135 um is below the kit's minimum side 1\.14 um for cap_cmim"),
    ("cc_area_over_maximum", dict(cc=Cmim(75.0, 75.005)), r"cc: area 5625\.38 um\^2 is above the kit's maximum 5625 um\^2 for cap_cmim"),
    ("cc_off_grid", dict(cc=Cmim(44.7251, 44.725)), r"cc\.w = 44\.7251 um is off the kit's 5 nm grid"),
    ("cc_not_cmim", dict(cc=2e-12), r"cc = 2e-12: must be a Cmim\(w, l\)"),
    ("rz_width_under_minimum", dict(rz=Rppd(0.495, 2.62)), r"rz\.w = 0\.495 um is below the kit minimum 0\.5 um for rppd"),
    ("rz_length_under_minimum", dict(rz=Rppd(1.0, 0.495)), r"rz\.l = 0\.495 um is below the kit minimum 0\.5 um for rppd"),
    ("rz_not_rppd", dict(rz=740.0), r"rz = 740\.0: must be a Rppd\(w, l\)"),
    ("ibias_too_small", dict(ibias=0.99e-6), r"ibias = 9\.9e-07 A is outside the bias pin's range 1e-06 to 0\.0001 A"),
    ("ibias_too_large", dict(ibias=100.1e-6), r"ibias = 0\.0001001 A is outside the bias pin's range"),
    ("ibias_text", dict(ibias="20u"), r"ibias = '20u' A is outside the bias pin's range"),
    ("name_not_identifier", dict(name="odemux ota"), r"name = 'odemux ota': a cell name must be a plain identifier"),
]


@pytest.mark.parametrize("change, message", [c[1:] for c in CASES], ids=[c[0] for c in CASES])
def test_bad_size_names_field_and_limit(change, message):
    with pytest.raises(ParameterError, match=message):
        good(**change)


@pytest.mark.parametrize("make, message", [
    (lambda: Cmim(float("nan"), 40.0), r"Cmim\.w = nan: must be a finite number of micrometres"),
    (lambda: Rppd(1.0, "2u"), r"Rppd\.l = '2u': must be a finite number of micrometres"),
])
def test_passive_sizes_are_numbers(make, message):
    with pytest.raises(ParameterError, match=message):
        make()


def test_limits_just_inside_pass():
    good(pair=Mos(140.0, 0.4, 16), load=Mos(54.0, 0.45, 4), driver=Mos(228.84, 1.0, 2), cc=Cmim(1.14, 40.0), rz=Rppd(0.5, 0.5), ibias=1e-6)
    good(cc=Cmim(75.0, 75.0), ibias=100e-6)


def test_unknown_kit_is_nokit():
    with pytest.raises(UnknownKitError, match="nokit"):
        good(kit_name="nokit")


def test_netlist_has_kit_devices_only_with_mismatch_enabled():
    cell = good()
    spice = cell.spice()
    assert re.search(rf"^\.subckt odemux_ota {' '.join(PINS)}$", spice, re.M) and PINS == ("inp", "inn", "out", "vdd", "vss", "ibias")
    cards = [line for line in spice.splitlines() if line and not line.startswith(("*", "."))]
    assert len(cards) == 10 and all(line.startswith("X") and line.endswith("mm_ok=1") for line in cards)
    assert sum("sg13_hv_pmos" in line for line in cards) == 5 and sum("sg13_hv_nmos" in line for line in cards) == 3
    assert any(" rppd " in line and "b=0" in line for line in cards) and any(" cap_cmim " in line for line in cards)
    # the pair's bulk is its own source (its n-well), every other bulk on a rail
    assert "Xin_n mir inn tail tail sg13_hv_pmos" in spice and "Xin_p x inp tail tail sg13_hv_pmos" in spice
    cdl = cell.cdl()
    assert cdl.count("\nM") == 8 and "\nRrz x cz vss rppd w=1.0000u l=2.6200u b=0 m=1" in cdl and "\nCcc cz out cap_cmim" in cdl
    assert "mm_ok" not in cdl


def test_bias_and_conditions_are_stated():
    cell = good()
    assert FLOW.report_extras(cell)["bias"] == {"pin": "ibias", "amps": 20e-6, "sense": "out of pin"}
    assert FLOW.bench_conditions(cell) == {"ibias": 20e-6}
    assert current().operating_for("ota", ("vcm", "vref", "load_res", "load_cap", "r_in", "r_fb")) == {
        "vcm": 1.65, "vref": 1.65, "load_res": 10e3, "load_cap": 10e-12, "r_in": 10e3, "r_fb": 50e3}


def test_missing_operating_condition_is_a_spec_error():
    spec = current()
    broken = dataclasses.replace(spec, operating={"ota": {"vcm": 1.65}})
    with pytest.raises(SpecError, match=r"operating\.ota: missing field\(s\) \['vref', 'load_res'"):
        broken.operating_for("ota", ("vcm", "vref", "load_res"))


# Every OTA row just past its limit fails and just inside passes, on each side the issue names.
JUST_PAST = {
    "ota.dc_gain": (54.9, 55.1),
    "ota.gbw": (4.99, 5.01),
    "ota.phase_margin": (54.9, 55.1),
    "ota.offset_3sigma": (6.01, 5.99),
    "ota.swing_pos": (0.99, 1.01),
    "ota.swing_neg": (0.99, 1.01),
    "ota.off_gain": (39.9, 40.1),
    "ota.psrr_pos": (59.9, 60.1),
    "ota.psrr_neg": (59.9, 60.1),
}


@pytest.mark.parametrize("row", sorted(JUST_PAST))
def test_just_past_each_limit(row):
    table = current().rows_for("ota")
    fail, ok = JUST_PAST[row]
    assert not table[row].passes(fail) and table[row].passes(ok)


def test_the_rows_are_the_issues():
    table = current().rows_for("ota")
    assert set(table) == set(JUST_PAST)
    got = {name: (r.kind, r.direction, r.limit, r.unit) for name, r in table.items()}
    assert got == {
        "ota.dc_gain": ("binding", ">=", 55, "dB"), "ota.gbw": ("binding", ">=", 5, "MHz"),
        "ota.phase_margin": ("binding", ">=", 55, "deg"), "ota.offset_3sigma": ("binding", "<=", 6, "mV"),
        "ota.swing_pos": ("binding", ">=", 1.0, "V"), "ota.swing_neg": ("binding", ">=", 1.0, "V"),
        "ota.off_gain": ("binding", ">=", 40, "dB"), "ota.psrr_pos": ("stretch", ">=", 60, "dB"),
        "ota.psrr_neg": ("stretch", ">=", 60, "dB")}
    mc = current().monte_carlo
    assert (mc.runs, mc.corner.name) == (40, "tt_typ_3.3V_27C")


@pytest.mark.parametrize("argv, message", [
    (["signoff", "divider"], "cell 'divider' has no layout yet: `odemux characterise divider` is its sign-off at schematic level"),
    (["mc", "switch"], "cell 'switch' has no Monte Carlo rows"),
    (["mc", "ota", "--runs", "1"], "--runs: must be a whole number of Monte Carlo runs >= 2, got '1'"),
    (["mc", "ota", "--runs", "forty"], "--runs: must be a whole number of Monte Carlo runs >= 2, got 'forty'"),
])
def test_bad_command_line(argv, message, tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(CELL_FLOWS, "divider", "toy_cell")  # tests/toy_cell.py: a cell without a layout
    assert main([*argv, "--build", str(tmp_path / "build")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# ---- the measurement functions on known curves: the sense, the definition's limit, each side ----


def test_loop_crossing_of_a_known_two_pole_loop():
    """T(s) = A0 / ((1 + s/p1)(1 + s/p2)): its 0 dB crossing and phase margin solved by hand."""
    a0, p1, p2 = 1000.0, 1e3, 20e6
    f = np.logspace(0, 9, 2000)
    loop = benches.Loop(f, a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)))
    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmax(np.abs(a0 / ((1 + 1j * fine / p1) * (1 + 1j * fine / p2))) < 1)]
    pm_exact = 180 - np.degrees(np.arctan(exact / p1) + np.arctan(exact / p2))
    crossing, pm = loop.crossing()
    assert abs(crossing / exact - 1) < 2e-3 and abs(pm - pm_exact) < 0.1
    assert abs(loop.dc_gain_db - 60) < 1e-3


def test_phase_margin_from_overshoot_follows_the_second_order_table():
    # damping 0.5: 16.3 % overshoot, 51.8 deg; damping 0.7: 4.6 %, 65.2 deg (the textbook pairs)
    assert abs(benches.phase_margin_from_overshoot(0.163) - 51.8) < 0.3
    assert abs(benches.phase_margin_from_overshoot(0.046) - 65.2) < 0.3
    assert benches.phase_margin_from_overshoot(0.0) == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("drop, inside", [(0.029, True), (0.031, False)])
def test_swing_edge_is_three_percent_of_gain(drop, inside):
    """A transfer of gain -5 that steps down by `drop` beyond vout = 2.9 V: just inside 3 % the
    swing runs to the sweep's edge, just past it stops at 2.9 V. The low side is the mirror image."""
    vd = np.linspace(-0.4, 0.4, 801)
    knee = np.clip(vd, -0.25, 0.25)
    vout = 1.65 - 5 * knee - 5 * (1 - drop) * (vd - knee)
    swing = benches.swing_from_sweep(vd, vout, np.zeros_like(vd), 1.65)
    if inside:  # to the sweep's edge, vd = -+0.4 V: 5 x 0.25 + 5 (1 - drop) x 0.15 either side
        edge = 5 * 0.25 + 5 * (1 - drop) * 0.15
        assert swing.positive == pytest.approx(edge, abs=1e-9) and swing.negative == pytest.approx(edge, abs=1e-9)
    else:
        assert abs(swing.positive - 1.25) < 0.011 and abs(swing.negative - 1.25) < 0.011


@pytest.mark.parametrize("independent, relative, tolerance, agree", [
    (10.299, True, 0.03, True), (10.301, True, 0.03, False), (9.701, True, 0.03, True), (9.699, True, 0.03, False),
    (10.99, False, 1.0, True), (11.01, False, 1.0, False), (9.01, False, 1.0, True), (8.99, False, 1.0, False),
])
def test_crosscheck_gate_just_past_each_side(independent, relative, tolerance, agree):
    """Against a bench figure of 10: a relative tolerance is a share of it (3 % is 0.3), an absolute one is in its unit."""
    assert crosscheck("x", "u", "here", 10.0, independent, tolerance, relative)["agree"] is agree


def test_a_disagreeing_crosscheck_fails_the_run():
    from odemux.flow import crosscheck_records

    results = [{"corner": "c", "view": "schematic", "crosschecks": [crosscheck("gbw", "MHz", "open loop / probe", 10.0, 10.5, 0.03, relative=True)]}]
    records, problems = crosscheck_records(results)
    assert records[0]["corner"] == "c" and len(problems) == 1 and "cross-check gbw at c" in problems[0]


@pytest.mark.parametrize("runs", [2, 6])
def test_two_runs_are_enough_for_the_monte_carlo_command(runs, tmp_path):
    """The --runs limit just inside: 2 runs run (1 was refused above); 6 runs leave a chunk of one
    run, which the decks index like any other."""
    import json

    assert main(["mc", "ota", "--runs", str(runs), "--params", str(PUBLISHED), "--build", str(tmp_path), "--workers", "2"]) == 0
    assert len(json.loads((tmp_path / "ota-mc" / "mc.json").read_text())["mc"]["schematic"]["offsets"]) == runs
