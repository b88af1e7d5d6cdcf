"""The controller's cell, constraints and benches without the flow: the generated RTL in iverilog
(four and eight slots, and a copy with the slot order reversed), the SDC against the spec number by
number, the spec's digital corners against the kit's liberties, and the rows' reading of samples."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from odemux.cells.controller import benches
from odemux.cells.controller.cell import CHANNELS_MAX, RingCounter, period_ns, sdc
from odemux.cli import main
from odemux.digital import iverilog, liberty
from odemux.errors import ParameterError
from odemux.spec import current

from conftest import write_spec_folder

SAMPLE_ROWS = ("controller.one_hot_misses", "controller.order_misses", "controller.reset_misses")
REVERSED = "slot <= {slot[0], slot[{top}:1]};"


def rtl_rows(cell: RingCounter, verilog: str, folder: Path) -> dict[str, float]:
    rtl = folder / f"{cell.name}.v"
    rtl.write_text(verilog)
    tb = folder / "tb.v"
    tb.write_text(benches.testbench(cell, period_ns(current().multiplex, cell.channels)))
    return benches.judge(cell.channels, benches.read_printed(iverilog.simulate([rtl, tb], "odemux_tb", folder, current().kit()), cell.channels))


def reversed_copy(verilog: str, channels: int) -> str:
    """The generated RTL with the ring turned the other way: 0 -> N-1 -> ... -> 1."""
    line = re.search(r"slot <= \{slot\[\d+:0\], slot\[\d+\]\};", verilog)
    assert line is not None
    return verilog.replace(line.group(0), REVERSED.replace("{top}", str(channels - 1)))


@pytest.mark.parametrize("channels", [4, 8])
def test_the_rtl_walks_the_slots_in_order_after_reset(channels, tmp_path):
    cell = RingCounter(channels=channels)
    assert rtl_rows(cell, cell.verilog(), tmp_path) == {row: 0.0 for row in SAMPLE_ROWS}
    assert cell.ports == ("clk", "rst_n", *(f"sel[{k}]" for k in range(channels)), "VDD", "VSS")


@pytest.mark.parametrize("channels", [4, 8])
def test_the_slot_order_reversed_in_the_rtl_fails_the_order_row_alone(channels, tmp_path):
    """0 -> N-1 -> ... -> 1: still one-hot and reset to slot 0, every slot out of order."""
    cell = RingCounter(channels=channels)
    rows = rtl_rows(cell, reversed_copy(cell.verilog(), channels), tmp_path)
    assert rows == {"controller.one_hot_misses": 0.0, "controller.order_misses": 2.0 * channels, "controller.reset_misses": 0.0}


def test_the_channel_count_comes_from_the_spec_and_is_bounded():
    assert RingCounter().channels == current().multiplex.channels == 4
    RingCounter(channels=2), RingCounter(channels=CHANNELS_MAX)
    for bad in (1, CHANNELS_MAX + 1, 4.0, True, "4"):
        with pytest.raises(ParameterError, match="channels"):
            RingCounter(channels=bad)
    with pytest.raises(ParameterError, match="name"):
        RingCounter(name="odemux controller")


# ---------------------------------------------------------------------------------------------
# The rows read from samples
# ---------------------------------------------------------------------------------------------


def ideal_samples(channels: int, order=None) -> list[tuple[int, ...]]:
    order = order or (lambda j: (j + 1) % channels)
    return [tuple(int(k == (0 if p.slot < 0 else order(p.slot))) for k in range(channels)) for p in benches.samples(channels)]


def test_each_row_counts_only_its_own_misses():
    n = 4
    good = ideal_samples(n)
    assert benches.judge(n, good) == {row: 0.0 for row in SAMPLE_ROWS}
    two_hot = list(good)
    two_hot[6] = (1, 1, 0, 0)  # one sample, inside a slot
    got = benches.judge(n, two_hot)
    assert got["controller.one_hot_misses"] == 1 and got["controller.reset_misses"] == 0
    late_reset = list(good)
    late_reset[3] = (0, 1, 0, 0)  # the last sample before the first edge after release
    got = benches.judge(n, late_reset)
    assert got["controller.reset_misses"] == 1 and got["controller.one_hot_misses"] == 0
    skipped = ideal_samples(n, lambda j: (j + 1 + (j >= 3)) % n)  # one slot skipped from the fourth edge on
    assert benches.judge(n, skipped) == {"controller.one_hot_misses": 0.0, "controller.order_misses": 1.0, "controller.reset_misses": 0.0}


def test_the_timeline_samples_every_slot_twice_after_reset():
    points = benches.samples(4)
    assert len(points) == len(benches.RESET_SAMPLES) + 2 * benches.ROTATIONS * 4
    assert [p.expected for p in points if p.slot >= 0][::2] == [1, 2, 3, 0, 1, 2, 3, 0]
    assert max(p.time for p in points) < benches.stop_time(4)


# ---------------------------------------------------------------------------------------------
# The SDC against the spec, number by number
# ---------------------------------------------------------------------------------------------

SDC_NUMBER = r"(-?[0-9.]+(?:e-?\d+)?)"


def sdc_numbers(text: str) -> dict[str, float]:
    """Every number of the SDC by what it sets, read independently of the writer."""
    patterns = {
        "period": rf"create_clock -name clk -period {SDC_NUMBER} \[get_ports clk\]",
        "uncertainty": rf"set_clock_uncertainty {SDC_NUMBER} \[get_clocks clk\]",
        "input_transition": rf"set_input_transition {SDC_NUMBER} \[get_ports \{{clk rst_n\}}\]",
        "input_delay": rf"set_input_delay {SDC_NUMBER} -clock clk \[get_ports rst_n\]",
        "output_delay": rf"set_output_delay {SDC_NUMBER} -clock clk \[get_ports \{{sel\[\*\]\}}\]",
        "load": rf"set_load {SDC_NUMBER} \[get_ports \{{sel\[\*\]\}}\]",
        "derate_early": rf"set_timing_derate -early {SDC_NUMBER}",
        "derate_late": rf"set_timing_derate -late {SDC_NUMBER}",
    }
    found = {}
    for name, pattern in patterns.items():
        hits = re.findall(pattern, text)
        assert len(hits) == 1, f"{name}: {len(hits)} lines match"
        found[name] = float(hits[0])
    numbers = re.findall(r"(?<![\w\[])-?\d+\.?\d*(?:e-?\d+)?", re.sub(r"^#.*$", "", text, flags=re.M))
    assert len(numbers) == len(found), f"the SDC holds numbers nobody checks: {numbers}"
    return found


def sdc_mismatches(text: str, channels: int) -> list[str]:
    spec = current()
    d, mux = spec.digital, spec.multiplex
    period = 1e9 / (mux.channel_rate * channels)
    expected = {"period": period, "uncertainty": d.clock_uncertainty, "input_transition": d.input_transition,
                "input_delay": period * d.input_delay / 100, "output_delay": period * d.output_delay / 100, "load": d.output_load,
                "derate_early": d.derate_early, "derate_late": d.derate_late}
    got = sdc_numbers(text)
    return [f"{k}: {got[k]} against {v}" for k, v in expected.items() if abs(got[k] - v) > 1e-9 * max(1.0, abs(v))]


@pytest.mark.parametrize("channels", [4, 8])
def test_every_number_of_the_sdc_is_the_specs(channels):
    text = sdc(RingCounter(channels=channels), current().digital, current().multiplex)
    assert sdc_mismatches(text, channels) == []
    assert sdc_numbers(text)["period"] == {4: 1000.0, 8: 500.0}[channels]  # one slot: 1 / (channels x 250 kHz)
    assert sdc_numbers(text)["output_delay"] == pytest.approx(sdc_numbers(text)["period"] * 0.95)


@pytest.mark.parametrize("name", ["period", "uncertainty", "input_transition", "input_delay", "output_delay", "load", "derate_early", "derate_late"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_just_past_edit_of_each_sdc_number_fails(name, sign):
    text = sdc(RingCounter(), current().digital, current().multiplex)
    value = sdc_numbers(text)[name]
    edited_value = value * (1 + sign * 1e-6) if value else sign * 1e-6
    lines = text.splitlines()
    (index,) = [i for i, line in enumerate(lines) if not line.startswith("#") and _sets(line) == name]
    assert f" {value:.6g} " in lines[index] + " "
    lines[index] = (lines[index] + " ").replace(f" {value:.6g} ", f" {edited_value:.12g} ", 1).rstrip()
    assert sdc_numbers("\n".join(lines))[name] == pytest.approx(edited_value, rel=1e-12)
    assert sdc_mismatches("\n".join(lines), 4) != [] and sdc_mismatches(text, 4) == []


def _sets(line: str) -> str:
    for key, word in (("period", "create_clock"), ("uncertainty", "set_clock_uncertainty"), ("input_transition", "set_input_transition"),
                      ("input_delay", "set_input_delay"), ("output_delay", "set_output_delay"), ("load", "set_load"),
                      ("derate_early", "-early"), ("derate_late", "-late")):
        if word in line:
            return key
    return ""


def test_the_digital_corners_are_the_kits_liberties_at_their_own_supply_and_temperature():
    """Each corner's liberty says the supply and temperature the corner gives its transistor benches,
    and its MOS section is the liberty's process (typ -> mos_tt, slow -> mos_ss, fast -> mos_ff)."""
    kit = current().kit()
    for corner in current().digital.corners.values():
        head = kit.stdcell_file("lib", corner.liberty).read_text()[:20000]
        voltage = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", head).group(1))
        temperature = float(re.search(r"nom_temperature\s*:\s*(-?[0-9.]+)", head).group(1))
        assert (voltage, temperature) == (corner.vdd, corner.temp), corner
        process = corner.liberty.split("_")[2]
        assert corner.mos == {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}[process], corner
    assert current().digital.sta == ("slow", "fast") and current().digital.synthesis == "typ"


@pytest.mark.parametrize("field, value, ok", [
    ("vdd", 1.08, True), ("vdd", 1.0799, False), ("vdd", 1.65, True), ("vdd", 1.6501, False),
    ("temp", -40, True), ("temp", -40.01, False), ("liberty", "sg13g2_stdcell_nokit", False), ("mos", "mos_xx", False),
])
def test_a_digital_corner_just_past_the_kits_range_is_a_spec_error(tmp_path, field, value, ok):
    data = yaml.safe_load(current().file.read_text())
    data["digital"]["corners"]["slow"][field] = value
    code = main(["--spec", str(write_spec_folder(tmp_path, data)), "spec"])
    assert code == (0 if ok else 2)


def test_the_liberty_reader_takes_back_what_the_writer_wrote():
    text = (current().root / "views" / "controller" / "odemux_controller__slow.lib").read_text()
    pins = liberty.pins(liberty.parse(text), "odemux_controller")
    assert set(pins) == {"clk", "rst_n", "sel[0]", "sel[1]", "sel[2]", "sel[3]"}
    index, values = liberty.table(liberty.arc(pins["sel[2]"], "rising_edge", "clk"), "cell_rise")
    assert len(index) == len(values) == 7 and values == sorted(values)
    assert liberty.arc(pins["rst_n"], "recovery_rising", "clk") and liberty.arc(pins["rst_n"], "removal_rising", "clk")
    with pytest.raises(ParameterError):
        liberty.arc(pins["rst_n"], "setup_rising", "clk")


# ---------------------------------------------------------------------------------------------
# The greatest and least values the transistor benches report, on planted waves in both orders
# ---------------------------------------------------------------------------------------------


def ramp(t, start, rising, width=0.02e-9, vdd=1.2):
    x = np.clip((t - start) / width, 0, 1)
    return vdd * (x if rising else 1 - x)


def planted_waves(delays: list[float], probes: list[float], rising: list[bool]) -> benches.Waves:
    """clk rises at 1 ns; output k changes `delays[k]` after it (rising or not); probe k rises
    `probes[k]` after it and falls that long after clk falls at 3 ns."""
    t = np.linspace(0, 5e-9, 50001)
    clk = ramp(t, 1e-9, True) - ramp(t, 3e-9, True) + 0
    sel = np.column_stack([ramp(t, 1e-9 + d, r) for d, r in zip(delays, rising)])
    leaves = np.column_stack([ramp(t, 1e-9 + d, True) * (t < 3e-9 + d) + ramp(t, 3e-9 + d, False) * (t >= 3e-9 + d) for d in probes])
    return benches.Waves(t, clk, np.full_like(t, 1.2), sel, leaves)


@pytest.mark.parametrize("order", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_the_clock_to_output_is_the_latest_edge_in_either_order(order):
    edges = benches.output_edges(planted_waves(list(order), [0.1e-9], [True, False]), 1.2, 0.5e-9)
    assert max(e.delay for e in edges) == pytest.approx(0.5e-9, abs=2e-12)
    assert min(e.delay for e in edges) == pytest.approx(0.3e-9, abs=2e-12)


@pytest.mark.parametrize("order", [(0.2e-9, 0.35e-9), (0.35e-9, 0.2e-9)])
def test_the_clock_tree_reports_its_least_and_greatest_leaf_in_either_order(order):
    from odemux.cells.controller.flow import _clock_tree

    tree = _clock_tree(planted_waves([0.3e-9], list(order), [True]), 1.2)
    for sense in ("rise", "fall"):
        least, greatest = tree[sense]
        assert least == pytest.approx(0.2, abs=1e-3) and greatest == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("order", [(0.4e-9, 0.6e-9), (0.6e-9, 0.4e-9)])
def test_an_arc_takes_its_outputs_latest_edge_in_either_order(order):
    """Every output rises twice (after two clock edges), 0.4 and 0.6 ns late: each arc holds 0.6;
    an output that never moves is an error, not a zero."""
    from odemux.cells.controller.flow import ARCS_PERIOD, _arcs

    t = np.linspace(0, 60e-9, 600001)
    edges_at = [benches.RELEASE * ARCS_PERIOD + 5e-9, benches.RELEASE * ARCS_PERIOD + 25e-9]
    clk = sum(ramp(t, e, True) - ramp(t, e + 5e-9, True) for e in edges_at)
    sel = sum(ramp(t, e + late, True) - ramp(t, e + 8e-9, True) for e, late in zip(edges_at, order))
    steady = np.full_like(t, 1.2)
    arcs = _arcs(benches.Waves(t, clk, steady, np.column_stack([sel] * 4), np.zeros((len(t), 0))), RingCounter(), 1.2)
    assert all(arcs[f"sel[{k}]"]["rise"][0] == pytest.approx(0.6, abs=1e-3) for k in range(4))
    with pytest.raises(ParameterError, match=r"sel\[1\] has no rise edge"):
        _arcs(benches.Waves(t, clk, steady, np.column_stack([sel, 0 * sel, sel, sel]), np.zeros((len(t), 0))), RingCounter(), 1.2)


@pytest.mark.parametrize("command", [["characterise"], ["size"], ["netlist"], ["corners"], ["mc"], ["signoff", "--gds", "x.gds"]])
def test_the_analog_chains_commands_refuse_the_digital_cell_before_anything_runs(command, tmp_path, capsys):
    code = main([command[0], "controller", *command[1:], "--build", str(tmp_path / "build")])
    err = capsys.readouterr().err
    assert code == 2 and "cell 'controller' is digital: `odemux signoff controller` runs its whole chain" in err, err
    assert not (tmp_path / "build").exists()


def test_a_params_file_past_the_channel_bound_is_bad_input(tmp_path, capsys):
    params = tmp_path / "p.yaml"
    params.write_text(f"channels: {CHANNELS_MAX + 1}\n")
    assert main(["signoff", "controller", "--params", str(params), "--build", str(tmp_path / "build")]) == 2
    assert f"channels = {CHANNELS_MAX + 1}: must be a whole number of channels from 2 to {CHANNELS_MAX}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
