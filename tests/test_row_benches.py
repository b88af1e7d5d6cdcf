"""Each row pinned to its bench on a case whose right answer is known without the bench: made-up
devices under test of ideal elements (test equipment only) with figures solved by hand, planted
four-slot results, legs made unequal on purpose, and the Monte Carlo seed rule against a deck of
its own."""

from __future__ import annotations

import math

import numpy as np
import pytest
import yaml

from odemux.cells.channel import benches as channel_benches
from odemux.cells.channel.cell import TOP as CHANNEL
from odemux.cells.channel.flow import per_corner_rows, four_slot_rows
from odemux.cells.common import unity_gain_by_interpolation
from odemux.cells.ota import benches as ota_benches
from odemux.cells.ota.flow import row_benches as ota_row_benches
from odemux.cells.switch.flow import FLOW as SWITCH_FLOW
from odemux.sim.ngspice import Dut, run_deck
from odemux.spec import current

SPEC = current()
KIT = SPEC.kit()
TT = SPEC.corner("tt_typ_3.3V_27C")
VIEWS = SPEC.root / "views"

# ---- the OTA's rows on a one-pole amplifier whose supply couples through vdd only --------------

A0, POLE, K_VDD, K_VSS = 1000.0, 100.0, 0.01, 1e-5  # V/V, Hz, and the supplies' share of the output
R_OUT = 10.0  # ohm: an output resistance, so the probe's current injection has somewhere to go
BETA = ota_benches.operating()["load_res"] / (ota_benches.operating()["load_res"] + R_OUT)  # the load's share of the source
FAKE_OTA = f"""* a one-pole amplifier of ideal elements: A(f) = A0 / (1 + j f / POLE); its source follows
* A (inp - inn) plus K_VDD of vdd and K_VSS of vss, behind R_OUT; 1 pF inputs (a gate's, for the probe's
* current injection to split)
.subckt fake_ota inp inn out vdd vss ibias
Rbias vdd ibias 100k
Rsupply vdd vss 33k
Cinp inp 0 1p
Cinn inn 0 1p
Gin 0 x inp inn 1m
Rx x 0 {A0 / 1e-3:g}
Cx x 0 {1 / (2 * math.pi * (A0 / 1e-3) * POLE):.10g}
Bout src 0 V = v(x) + {K_VDD:g} * v(vdd) + {K_VSS:g} * v(vss)
Rout src out {R_OUT:g}
.ends fake_ota
"""


def _follower_psrr(k: float, f: float) -> float:
    """PSRR of the unity-gain follower: the supply's share k reaches out as BETA k / (1 + BETA A(f))."""
    a = A0 / (1 + 1j * f / POLE)
    return -20 * math.log10(abs(BETA * k / (1 + BETA * a)))


@pytest.fixture(scope="module")
def ota_rows(tmp_path_factory) -> dict[str, float]:
    dut = Dut("fake_ota", FAKE_OTA, {"ibias": 20e-6})
    return ota_row_benches(dut, TT, KIT, tmp_path_factory.mktemp("fake_ota"))[0]["rows"]


def test_psrr_rows_each_read_their_own_supply(ota_rows):
    """Only vdd couples (K_VSS is 60 dB smaller): PSRR+ is the low one, and each equals the hand figure."""
    pos, neg = _follower_psrr(K_VDD, ota_benches.PSRR_FREQ), _follower_psrr(K_VSS, ota_benches.PSRR_FREQ)
    assert ota_rows["ota.psrr_pos"] == pytest.approx(pos, abs=0.05) and ota_rows["ota.psrr_neg"] == pytest.approx(neg, abs=0.05)
    assert ota_rows["ota.psrr_neg"] - ota_rows["ota.psrr_pos"] == pytest.approx(60, abs=0.1)


def test_gain_bandwidth_and_margin_rows_of_a_one_pole_amplifier(ota_rows):
    """BETA A0 at 1 Hz; |BETA A| = 1 at POLE sqrt((BETA A0)^2 - 1); the follower's phase margin
    180 - atan(f/POLE) (the load capacitance's pole behind R_OUT lies near 1.6 GHz)."""
    f_unity = POLE * math.sqrt((BETA * A0) ** 2 - 1)
    assert ota_rows["ota.dc_gain"] == pytest.approx(20 * math.log10(BETA * A0 / abs(1 + 1j / POLE)), abs=0.01)
    assert ota_rows["ota.gbw"] == pytest.approx(f_unity / 1e6, rel=0.005)
    assert ota_rows["ota.phase_margin"] == pytest.approx(180 - math.degrees(math.atan(f_unity / POLE)), abs=0.2)


def test_second_crossing_method_on_a_known_two_pole_loop():
    """The cross-checks' own crossing finder against the solved loop, and against a doubled one."""
    a0, p1, p2 = 1000.0, 1e3, 20e6
    f = np.logspace(0, 9, 2000)
    gain = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmax(np.abs(a0 / ((1 + 1j * fine / p1) * (1 + 1j * fine / p2))) < 1)]
    pm_exact = 180 - math.degrees(math.atan(exact / p1) + math.atan(exact / p2))
    crossing, pm = unity_gain_by_interpolation(f, gain)
    assert crossing == pytest.approx(exact, rel=2e-3) and pm == pytest.approx(pm_exact, abs=0.1)
    doubled, _ = unity_gain_by_interpolation(f, 2 * gain)  # twice the gain crosses ~twice as high on a -20 dB/dec slope
    assert 1.8 < doubled / crossing < 2.2


# ---- the channel's off level keeps its size, whatever its sign -----------------------------------

OFF_BY = -0.002  # V: the made-up channel's output sits 2 mV below vref
FAKE_CHANNEL = f"""* a channel of ideal elements whose output sits {OFF_BY * 1e3:g} mV from vref
.subckt fake_channel inp inn en en_b vref out vdd vss ibias
Rbias vdd ibias 100k
Bout out 0 V = v(vref) + {OFF_BY:g}
.ends fake_channel
"""


def test_off_level_bench_keeps_the_sign_and_the_row_the_size(tmp_path):
    off = channel_benches.off_level(Dut("fake_channel", FAKE_CHANNEL, {"ibias": 20e-6}), TT, KIT, tmp_path)
    assert off == pytest.approx(OFF_BY, abs=1e-9)
    on = {"gain": 5.0, "supply_current": 3e-4}
    assert per_corner_rows(on, 80.0, off)["channel.off_level"] == pytest.approx(2.0, abs=1e-6)
    assert per_corner_rows(on, 80.0, -off)["channel.off_level"] == pytest.approx(2.0, abs=1e-6)


# ---- the four-slot rows are the worst channel ---------------------------------------------------

MUX = SPEC.multiplex
IDEAL = channel_benches.gain(channel_benches.operating()) * MUX.on_time / MUX.frame


def test_four_slot_rows_take_the_worst_channel():
    """Planted: phase errors 0, +0.3, -0.7, +0.2 deg; switched gains 1, 1.01, 0.97, 1.0 of the ideal;
    with antenna 1 talking, the others recover 1e-4, 3e-4 and 2e-4 of its tone."""
    talker = channel_benches.CROSSTALK_ANTENNA
    assert talker == 1
    phase = 12.0 + np.arange(MUX.channels) * MUX.phase_step + np.array([0.0, 0.3, -0.7, 0.2])
    amplitude = MUX.amplitude * IDEAL * np.array([1.0, 1.01, 0.97, 1.0])
    talk = np.array([1e-4, 1.0, 3e-4, 2e-4]) * 0.05
    rows = four_slot_rows(phase, amplitude, talk, MUX)
    assert rows["channel.phase_error"] == pytest.approx(0.7, abs=1e-9)
    assert rows["channel.switched_gain_error"] == pytest.approx(3.0, abs=1e-9)
    assert rows["channel.crosstalk"] == pytest.approx(20 * math.log10(3e-4), abs=1e-9)


# ---- the Monte Carlo draws run i with seed + i, however the runs are chunked ----------------------

def _published_dut(cell: str, top: str, with_loop: bool = False) -> Dut:
    params = yaml.safe_load(next((VIEWS / cell).glob("*.params.yaml")).read_text())
    ibias = params["ibias"] if cell == "ota" else yaml.safe_load(next((VIEWS / "ota").glob("*.params.yaml")).read_text())["ibias"]
    return Dut(top, (VIEWS / cell / f"{top}.spice").read_text(), {"ibias": ibias})


def _ota_single_run(dut: Dut, seed: int, run_dir) -> float:
    """One follower operating point drawn with `seed`, by a control script of this test's own."""
    op = ota_benches.operating()
    deck = "\n".join([ota_benches.setup(TT, KIT, dut.cell, dut.conditions, op, mismatch=True), f"Vin inp 0 DC {op['vcm']:g}",
                      "Vfb out inn DC 0", ".control", f"setseed {seed}", "reset", "op", f"let offset = v(out) - {op['vcm']:g}",
                      "echo RESULT offset $&offset", "quit", ".endc", ".end", ""])
    return run_deck(deck, run_dir, KIT, {ota_benches.DUT_FILE: dut.netlist})["offset"]


def test_ota_monte_carlo_run_i_draws_seed_plus_i(tmp_path):
    dut = _published_dut("ota", "odemux_ota")
    seed = SPEC.monte_carlo.seed
    chunk = ota_benches.monte_carlo_offsets(dut, TT, KIT, tmp_path / "chunk", "follower", 3, 2, seed)
    for k, run in enumerate((3, 4)):
        assert chunk[k] == pytest.approx(_ota_single_run(dut, seed + run, tmp_path / f"single_{run}"), abs=1e-12)
    assert abs(chunk[0] - chunk[1]) > 1e-6, "two runs drew the same sample"


def test_channel_monte_carlo_run_i_draws_seed_plus_i(tmp_path):
    dut = _published_dut("channel", CHANNEL)
    seed = SPEC.monte_carlo.seed
    chunk = channel_benches.monte_carlo_levels(dut, TT, KIT, tmp_path / "chunk", "mc_op", 2, 1, seed)["on"]
    op = channel_benches.operating()
    deck = "\n".join([channel_benches.setup(TT, KIT, op, mismatch=True), channel_benches.input_lines(op), f"Ven en 0 DC {TT.vdd:g}",
                      "Venb en_b 0 DC 0", channel_benches.dut_lines(dut.cell, dut.conditions, op), ".control", f"setseed {seed + 2}", "reset",
                      "op", f"let on = v(out) - {op['vref']:g}", "echo RESULT on $&on", "quit", ".endc", ".end", ""])
    single = run_deck(deck, tmp_path / "single", KIT, {channel_benches.DUT_FILE: dut.netlist})["on"]
    assert chunk[0] == pytest.approx(single, abs=1e-12)


# ---- Ron is the worse leg -------------------------------------------------------------------------

def test_ron_row_is_the_worse_leg_when_the_legs_differ(tmp_path):
    """The n leg's series device drawn at half the width: its Ron is about twice the p leg's, and
    the row is the n leg's largest over the input range."""
    from odemux.cells.switch.cell import SwitchPair
    from odemux.cells.common import Mos

    params = yaml.safe_load((VIEWS / "switch" / "odemux_switch.params.yaml").read_text())
    cell = SwitchPair(series=Mos(**params["series"]), shunt=Mos(**params["shunt"]))
    half = Mos(round(cell.series.w / 2, 4), cell.series.l, cell.series.ng)
    netlist = cell.spice().replace(f"Xseries_n outn en inn vss {cell.kit.nmos_hv.model} w={cell.series.w:.4f}u",
                                   f"Xseries_n outn en inn vss {cell.kit.nmos_hv.model} w={half.w:.4f}u")
    assert netlist != cell.spice()
    slow = SPEC.corner_set("short")[1]
    result = SWITCH_FLOW.measure(Dut(cell.name, netlist), slow, KIT, tmp_path)
    curve = np.array(result["curve"])
    ron_p, ron_n = curve[:, 1].max(), curve[:, 2].max()
    assert 1.8 < ron_n / ron_p < 2.2  # half the width, twice the resistance (less the contacts' share)
    assert result["rows"]["switch.ron"] == pytest.approx(ron_n, rel=1e-5)  # the RESULT line prints 6 digits
    assert all(x["agree"] for x in result["crosschecks"]), result["crosschecks"]


# ---- the switch's cross-checks see a planted gap just past their tolerance --------------------------

R_ON, ISO_DB = 100.0, 60.0  # the made-up switch: on-resistance, and AC isolation into the benches' 10 kOhm loads


def _fake_switch(ron_gap: float, iso_gap_db: float) -> str:
    """A switch of ideal elements whose 1 kHz AC Ron is `ron_gap` above its DC Ron (an inductor in
    series with R_ON), and whose off-state coupling in a transient is `iso_gap_db` stronger than
    at the AC operating point (a share that exists only for time > 0)."""
    from odemux.cells.switch.benches import VCM

    inductance = R_ON * math.sqrt((1 + ron_gap) ** 2 - 1) / (2 * math.pi * 1e3)
    g_ac = 10 ** (-ISO_DB / 20) / 10e3
    g_tran = g_ac * (10 ** (iso_gap_db / 20) - 1)
    legs = []
    for leg in ("p", "n"):
        legs += [f"L{leg} in{leg} mid{leg} {inductance:.9g}",
                 f"Bon{leg} mid{leg} out{leg} I = (v(mid{leg}) - v(out{leg})) * v(en) / {3.3 * R_ON:g}",
                 f"Bcouple{leg} 0 out{leg} I = ({g_ac:.9g} + {g_tran:.9g} * (time > 0 ? 1 : 0)) * (v(in{leg}) - {VCM:g})"]
    return "\n".join(["* a made-up switch of ideal elements", ".subckt fake_switch inp inn outp outn en en_b vss", *legs,
                      "Rgate en vss 1meg", "Rgate_b en_b vss 1meg", ".ends fake_switch", ""])


@pytest.mark.parametrize("ron_gap, iso_gap_db, agree", [
    (0.015, 0.4, {"ron": True, "isolation": True}),  # both inside: 1.5 % against 2 %, 0.4 dB against 0.5 dB
    (0.025, 0.4, {"ron": False, "isolation": True}),  # Ron's just past
    (0.015, 0.6, {"ron": True, "isolation": False}),  # isolation's just past
])
def test_switch_crosschecks_catch_a_gap_just_past_their_tolerance(ron_gap, iso_gap_db, agree, tmp_path):
    result = SWITCH_FLOW.measure(Dut("fake_switch", _fake_switch(ron_gap, iso_gap_db)), TT, KIT, tmp_path)
    assert result["rows"]["switch.ron"] == pytest.approx(R_ON, rel=1e-4)
    for quantity, expected in agree.items():
        records = [x for x in result["crosschecks"] if x["quantity"] == quantity]
        assert len(records) == (6 if quantity == "ron" else 2) and all(x["agree"] is expected for x in records), records
    iso = [x for x in result["crosschecks"] if x["quantity"] == "isolation"]
    assert all(x["bench"] == pytest.approx(ISO_DB, abs=0.01) and x["bench"] - x["independent"] == pytest.approx(iso_gap_db, abs=0.05)
               for x in iso), iso
