"""The Channel dataclass, its netlists, its spec rows and the four-slot bench's arithmetic, without
the chain: every part checked with an error naming the field and the limit, kit devices only,
every new limit just past and just inside on each side, the fit and the DFT on known tones."""

from __future__ import annotations

import dataclasses
import math
import re

import numpy as np
import pytest
import yaml

from odemux.cells.channel import benches
from odemux.cells.channel.cell import LOOP_PINS, PINS, Channel
from odemux.cells.channel.flow import FLOW
from odemux.cells.common import RppdChain, from_params
from odemux.cells.ota.cell import MillerOta
from odemux.cells.switch.cell import SwitchPair
from odemux.errors import ParameterError, SpecError, UnknownKitError
from odemux.flow import check_rows
from odemux.spec import current

from conftest import write_spec_folder

VIEWS = current().root / "views"


def block(name: str, cls: type):
    return from_params(cls, yaml.safe_load((VIEWS / name / f"odemux_{name}.params.yaml").read_text()), name)


SWITCH, OTA = block("switch", SwitchPair), block("ota", MillerOta)


def good(**change) -> Channel:
    parts = dict(switch=SWITCH, ota=OTA, r_in=RppdChain(2.0, 77.115, 1), r_fb=RppdChain(2.0, 77.115, 5))
    parts.update(change)
    return Channel(**parts)


CASES = [
    ("switch_not_a_switch", dict(switch=OTA), r"switch = .*: must be a SwitchPair"),
    ("ota_not_an_ota", dict(ota=SWITCH), r"ota = .*: must be a MillerOta"),
    ("r_in_not_a_chain", dict(r_in=10e3), r"r_in = 10000\.0: must be a RppdChain\(w, l, segments\)"),
    ("r_fb_width_under_minimum", dict(r_fb=RppdChain(0.495, 77.115, 5)), r"r_fb\.w = 0\.495 um is below the kit minimum 0\.5 um for rppd"),
    ("r_in_length_under_minimum", dict(r_in=RppdChain(2.0, 0.495, 1)), r"r_in\.l = 0\.495 um is below the kit minimum 0\.5 um for rppd"),
    ("r_fb_off_grid", dict(r_fb=RppdChain(2.0, 77.1151, 5)), r"r_fb\.l = 77\.1151 um is off the kit's 5 nm grid"),
    ("r_fb_no_segments", dict(r_fb=RppdChain(2.0, 77.115, 0)), r"r_fb\.segments = 0: a chain needs at least 1 segment"),
    ("name_clash", dict(name="odemux_ota"), r"name = 'odemux_ota': the channel, its switch 'odemux_switch' and its OTA 'odemux_ota' need distinct names"),
    ("name_not_identifier", dict(name="odemux channel"), r"name = 'odemux channel': a cell name must be a plain identifier"),
]


@pytest.mark.parametrize("change, message", [c[1:] for c in CASES], ids=[c[0] for c in CASES])
def test_bad_part_names_field_and_limit(change, message):
    with pytest.raises(ParameterError, match=message):
        good(**change)


@pytest.mark.parametrize("make, message", [
    (lambda: RppdChain(2.0, 77.115, 2.5), r"RppdChain\.segments = 2\.5: must be a whole number"),
    (lambda: RppdChain(2.0, 77.115, True), r"RppdChain\.segments = True: must be a whole number"),
    (lambda: RppdChain("2u", 77.115, 1), r"RppdChain\.w = '2u': must be a finite number of micrometres"),
])
def test_chain_fields_are_typed(make, message):
    with pytest.raises(ParameterError, match=message):
        make()


def test_limits_just_inside_pass():
    good(r_in=RppdChain(0.5, 0.5, 1), r_fb=RppdChain(0.5, 0.5, 1))


def test_unknown_kit_is_nokit():
    with pytest.raises(UnknownKitError, match="nokit"):
        good(kit_name="nokit")


def test_a_block_on_another_kit_is_refused():
    other = dataclasses.replace(SWITCH)
    object.__setattr__(other, "kit_name", "nokit")
    with pytest.raises(ParameterError, match=r"switch\.kit_name = 'nokit': the channel is on kit 'ihp-sg13g2'"):
        good(switch=other)


def test_netlist_is_the_difference_amplifier_of_kit_devices():
    cell = good()
    spice = cell.spice()
    assert f".subckt odemux_channel {' '.join(PINS)}\n" in spice
    assert PINS == ("inp", "inn", "en", "en_b", "vref", "out", "vdd", "vss", "ibias")
    assert "Xswitch inp inn sw_p sw_n en en_b vss odemux_switch" in spice
    assert "Xota amp_p amp_n out vdd vss ibias odemux_ota" in spice
    resistors = re.findall(r"^X(r\d_\d) (\S+) (\S+) vss rppd w=2\.0000u l=77\.1150u b=0 m=1 mm_ok=1$", spice, re.M)
    assert len(resistors) == 12
    # R1: outp to the inverting input; R2: out to it through 5 units; R3: outn to the other input; R4: from vref
    ends = {}
    for name, a, b in resistors:
        ends.setdefault(name.split("_")[0], []).append((a, b))
    assert ends["r1"] == [("sw_p", "amp_n")] and ends["r3"] == [("sw_n", "amp_p")]
    assert ends["r2"][0][0] == "out" and ends["r2"][-1][1] == "amp_n" and len(ends["r2"]) == 5
    assert ends["r4"][0][0] == "vref" and ends["r4"][-1][1] == "amp_p" and len(ends["r4"]) == 5
    for line in spice.splitlines():
        if line.startswith("X") and not line.startswith(("Xswitch", "Xota")):
            assert re.search(r" (sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim) ", line) and "mm_ok=1" in line, line
    cdl = cell.cdl()
    assert ".SUBCKT odemux_channel inp inn en en_b vref out vdd vss ibias" in cdl and "mm_ok" not in cdl
    assert len(re.findall(r"^Rr\d_\d \S+ \S+ vss rppd w=2\.0000u l=77\.1150u b=0 m=1$", cdl, re.M)) == 12


def test_loop_variant_opens_only_the_feedback_path():
    cell = good()
    loop = cell.loop_spice()
    assert f".subckt odemux_channel_loop {' '.join(LOOP_PINS)}\n" in loop and LOOP_PINS[-1] == "fb"
    assert "Xr2_0 fb r2_1 vss rppd" in loop and "Xr2_0 out r2_1" not in loop
    assert loop.replace("fb r2_1", "out r2_1").split(".subckt")[1].split("\n", 1)[1] == cell.spice().split(".subckt odemux_channel ")[1].split("\n", 1)[1].replace(
        ".ends odemux_channel", ".ends odemux_channel_loop")
    assert FLOW.bench_netlist(cell) == cell.spice() + loop


def test_bias_and_operating_point_are_stated():
    cell = good()
    extras = FLOW.report_extras(cell)
    assert extras["bias"] == {"pin": "ibias", "amps": 20e-6, "sense": "out of pin"} and FLOW.bench_conditions(cell) == {"ibias": 20e-6}
    point = extras["operating_point"]
    assert (point["channels"], point["band"], point["channel_rate"], point["gap"], point["tone"], point["amplitude"], point["phase_step"]) == (
        4, 50e3, 250e3, 50e-9, 12.5e3, 0.15, 30.0)
    assert math.isclose(point["slot"], 1e-6) and math.isclose(point["multiplex_rate"], 1e6) and math.isclose(point["on_time"], 0.95e-6)
    assert (point["r_in"], point["r_fb"], point["vref"]) == (10e3, 50e3, 1.65)


@pytest.mark.parametrize("change, message", [
    (dict(channel_rate=1.9e5), r"channel_rate 190000 Hz is below band x channels = 200000 Hz"),
    (dict(tone=5e4), r"tone 50000 Hz must lie inside the band 50000 Hz"),
    (dict(tone=1.3e4), r"channel_rate / tone = 19\.2308 must be a whole number of frames per tone period"),
    (dict(gap=0.5e-6), r"gap 5e-07 s must be under half a slot \(5e-07 s\)"),
    (dict(channels=4.0), r"field 'channels' = 4\.0 must be a whole number >= 2"),
    (dict(amplitude=-0.15), r"field 'amplitude' = -0\.15 is not a positive number"),
])
def test_bad_multiplex_point_is_a_spec_error(change, message, tmp_path):
    from odemux.spec import load, locate

    spec_file, _, _ = locate()
    data = yaml.safe_load(spec_file.read_text())
    data["multiplex"].update(change)
    path = write_spec_folder(tmp_path, data)
    with pytest.raises(SpecError, match=message):
        load(path, tmp_path / "unmet.yaml")


def test_multiplex_point_just_inside_its_limits(tmp_path):
    """channel_rate exactly band x channels, and a gap just under half a slot, are accepted."""
    from odemux.spec import load, locate

    spec_file, _, _ = locate()
    data = yaml.safe_load(spec_file.read_text())
    data["multiplex"].update(channel_rate=2.0e5, gap=0.6249e-6)
    mux = load(write_spec_folder(tmp_path, data), tmp_path / "unmet.yaml").multiplex
    assert mux.frames_per_tone == 16 and math.isclose(mux.slot, 1.25e-6)


# Every channel row just past its limit fails and just inside passes, on each side.
JUST_PAST = {
    "channel.gain_low": (4.849, 4.851),
    "channel.gain_high": (5.151, 5.149),
    "channel.phase_error": (5.01, 4.99),
    "channel.switched_gain_error": (3.01, 2.99),
    "channel.off_level": (20.01, 19.99),
    "channel.phase_margin": (54.9, 55.1),
    "channel.offset_3sigma": (6.01, 5.99),
    "channel.crosstalk": (-39.9, -40.1),
    "channel.supply_current": (1.001, 0.999),
}


@pytest.mark.parametrize("row", sorted(JUST_PAST))
def test_just_past_each_limit(row):
    table = current().rows_for("channel")
    fail, ok = JUST_PAST[row]
    assert not table[row].passes(fail) and table[row].passes(ok)


def test_the_rows_are_the_issues():
    table = current().rows_for("channel")
    assert set(table) == set(JUST_PAST)
    got = {name: (r.kind, r.direction, r.limit, r.unit) for name, r in table.items()}
    assert got == {
        "channel.gain_low": ("binding", ">=", 4.85, "V/V"), "channel.gain_high": ("binding", "<=", 5.15, "V/V"),
        "channel.phase_error": ("binding", "<=", 5, "deg"), "channel.switched_gain_error": ("binding", "<=", 3, "%"),
        "channel.off_level": ("binding", "<=", 20, "mV"), "channel.phase_margin": ("binding", ">=", 55, "deg"),
        "channel.offset_3sigma": ("binding", "<=", 6, "mV"), "channel.crosstalk": ("stretch", "<=", -40, "dB"),
        "channel.supply_current": ("stretch", "<=", 1, "mA")}
    assert FLOW.signoff_set_rows == ("channel.phase_error", "channel.switched_gain_error", "channel.crosstalk")
    assert FLOW.monte_carlo_rows == ("channel.offset_3sigma",)


def test_four_slot_rows_are_expected_at_the_sign_off_set_only():
    """On another set the four-slot rows are not expected; at the short set a missing one is a miss."""
    per_corner = {"channel.gain_low": 5.0, "channel.gain_high": 5.0, "channel.phase_margin": 80.0, "channel.off_level": 1.0,
                  "channel.supply_current": 0.3}
    results = [{"rows": per_corner, "corner": "tt_typ_3.3V_27C", "view": "schematic"}]
    checks, problems = check_rows(FLOW, current(), results, with_monte_carlo=False, with_signoff_set=False)
    assert not problems and len(checks) == 5
    _, problems = check_rows(FLOW, current(), results, with_monte_carlo=False)
    assert sorted(problems) == [f"{row}: the spec row has no bench in cell 'channel'" for row in sorted(FLOW.signoff_set_rows)]


# ---- the four-slot bench's arithmetic on known signals ----

MUX = current().multiplex


def tone_grid(periods: int = 3, step: float = 5e-9) -> np.ndarray:
    return np.arange(0, periods / MUX.tone + step / 2, step)


def test_fit_and_dft_recover_a_known_tone_over_whole_periods():
    t = tone_grid()
    y = 0.2 + 0.3 * np.sin(2 * np.pi * MUX.tone * t + np.radians(40)) + 0.05 * np.sin(2 * np.pi * 250e3 * t)
    for way in (benches.fit_tone, benches.dft_tone):
        got = way(t, y[:, None], MUX.tone, 2)
        assert abs(got.amplitude[0] - 0.3) < 1e-6 and abs(got.phase[0] - 40) < 1e-4 and abs(got.mean[0] - 0.2) < 1e-6


def test_phase_errors_see_the_progression_and_its_sign():
    right = np.array([10.0, 40.0, 70.0, 100.0])
    assert np.allclose(benches.phase_errors(right, MUX), 0)
    reversed_order = np.array([100.0, 70.0, 40.0, 10.0])
    assert np.allclose(np.abs(benches.phase_errors(reversed_order, MUX)), [0, 60, 120, 180])
    assert np.allclose(benches.phase_errors(right + [0, 5.01, 0, 0], MUX), [0, 5.01, 0, 0])


def test_stimulus_holds_each_antenna_in_its_slot():
    op = benches.operating()
    text = benches.pwl_stimulus(MUX, op, (0, 1, 2, 3))
    words = re.findall(r"([\d.]+)u ([\d.]+)", text.split("Vmux_n")[0])
    points = [(float(t) * 1e-6, float(v)) for t, v in words]
    assert len(points) > 200
    for t, v in points[1:200]:
        slot = int(t / MUX.slot)
        k = slot % MUX.channels
        expected = op["vcm"] + MUX.amplitude / 2 * math.sin(2 * math.pi * MUX.tone * t + math.radians(k * MUX.phase_step))
        assert abs(v - expected) < 1e-6, (t, v, expected)
    alone = benches.pwl_stimulus(MUX, op, (1,))
    values = {round(float(v), 7) for t, v in re.findall(r"([\d.]+)u ([\d.]+)", alone.split("Vmux_n")[0]) if int(float(t) * 1e-6 / MUX.slot) % 4 != 1}
    assert values == {op["vcm"]}


def test_enables_turn_each_channel_on_for_its_slot_less_the_gap():
    from odemux.sim.ngspice import Dut

    corner = current().corner("tt_typ_3.3V_27C")
    lines = benches.channel_lines(Dut("odemux_channel", "", {"ibias": 20e-6}), corner, benches.operating(), MUX)
    pulses = re.findall(r"^Ven(\d) en\d 0 PULSE\(0 3\.3 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", lines, re.M)
    assert len(pulses) == 4
    for c, delay, rise, fall, width, period in pulses:
        half_on = float(delay) + float(rise) / 2
        half_off = half_on + float(width) + float(rise) / 2 + float(fall) / 2
        assert abs(half_on - (int(c) * MUX.slot + MUX.gap / 2)) < 1e-12
        assert abs(half_off - half_on - MUX.on_time) < 1e-12 and float(period) == pytest.approx(MUX.frame)
    assert "Venb0 en_b0 0 PULSE(3.3 0 " in lines
    assert abs(benches.filter_response(MUX, MUX.band)) == pytest.approx(0.5)


@pytest.mark.parametrize("fit_db, dft_db, agree", [
    (-150.0, -120.0, True), (-79.0, -83.1, False), (-79.0, -81.9, True), (-45.0, -48.1, False), (-45.0, -47.9, True), (-81.0, -80.1, True),
])
def test_crosstalk_check_reads_the_floor_far_below_the_limit(fit_db, dft_db, agree):
    """3 dB apart just past and just inside; both below -80 dB agree whatever the gap."""
    from odemux.cells.channel.flow import crosstalk_crosscheck

    assert crosstalk_crosscheck(fit_db, dft_db)["agree"] is agree
