"""Generated stimuli: the committed decks in tests/cases/ are what the benches run, and they
carry the conditions the spec rows name."""

import re
from pathlib import Path

import pytest

from odemux.cells.registry import cell_flow
from odemux.spec import current

CASES = Path(__file__).parent / "cases" / "switch"
CORNERS = [c.name for c in current().corner_set("short")]


@pytest.mark.parametrize("cell, count", [("switch", 3 * 4), ("ota", 3 * 10 + 2), ("channel", 3 * 7 + 2 + 2), ("controller", 1 + 3 * 6)])
def test_committed_cases_are_current(cell, count, tmp_path):
    """Every deck at the short corners (the OTA and the channel add both Monte Carlo decks at the
    spec's corner, the channel the four-slot bench's two PWL stimuli); the controller's iverilog
    bench and its six decks at each digital corner."""
    folder = Path(__file__).parent / "cases" / cell
    written = cell_flow(cell).write_cases(tmp_path, current().corner_set("short"))
    assert len(written) == count
    for path in written:
        committed = folder / path.relative_to(tmp_path)
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run `make cases CELL={cell}`"
    committed = [p for pattern in ("*.cir", "*.inc", "*.v") for p in folder.rglob(pattern)]
    assert sorted(p.relative_to(folder) for p in committed) == sorted(p.relative_to(tmp_path) for p in written)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_deck_runs_one_thread_at_its_corner(corner):
    c = current().corner(corner)
    decks = sorted((CASES / corner).glob("*.cir"))
    assert len(decks) == 4  # ron_dc, ron_ac, iso_ac, iso_tran
    for deck in decks:
        text = deck.read_text()
        assert ".option num_threads=1" in text
        assert f".lib cornerMOShv.lib {c.mos}" in text and f".temp {c.temp:g}" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_isolation_stimulus_matches_spec_conditions(corner):
    vdd = current().corner(corner).vdd
    text = (CASES / corner / "iso_ac.cir").read_text()
    assert re.search(r"^Ven\s+en_drv\s+0\s+DC 0$", text, re.M)
    assert re.search(rf"^Venb\s+enb_drv\s+0\s+DC {vdd:g}$", text, re.M)
    assert "Rgen en_drv en 2k" in text and "Rgenb enb_drv en_b 2k" in text
    assert len(re.findall(r"^R\w+ \w+_out[pn] ref 10k$", text, re.M)) == 4
    assert re.search(r"^Vref\s+ref\s+0\s+DC 1.65$", text, re.M)
    # one input leg driven per switch copy, single-ended
    assert len(re.findall(r"AC 1$", text, re.M)) == 2
    assert re.search(r"^Va_p a_inp .*AC 1$", text, re.M) and re.search(r"^Vb_n b_inn .*AC 1$", text, re.M)
    assert "ac lin 1 1e+07 1e+07" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_ron_stimulus_matches_spec_conditions(corner):
    vdd = current().corner(corner).vdd
    text = (CASES / corner / "ron_dc.cir").read_text()
    assert re.search(rf"^Ven\s+en\s+0\s+DC {vdd:g}$", text, re.M) and re.search(r"^Venb\s+en_b\s+0\s+DC 0$", text, re.M)
    assert "dc Vcm 1.45 1.85 0.05" in text


OTA_CASES = Path(__file__).parent / "cases" / "ota"


def assert_bench_header(deck: Path, c) -> str:
    """A cell bench's header: the corner's three library sections (their mismatch sections in a
    Monte Carlo deck), its temperature, one thread, supplies from true ground. Returns the text."""
    text = deck.read_text()
    assert ".option num_threads=1" in text and f".temp {c.temp:g}" in text
    mismatch = "_mismatch" if deck.stem.startswith("mc_") else ""
    for lib, section in (("MOShv", c.mos), ("RES", c.res), ("CAP", c.cap)):
        assert f".lib corner{lib}.lib {section}{mismatch}\n" in text, deck.name
    for line in (f"Vdd vdd 0 DC {c.vdd:g} AC 0", "Vss vss 0 DC 0 AC 0"):
        assert f"\n{line}\n" in text, (deck.name, line)
    return text


@pytest.mark.parametrize("corner", CORNERS)
def test_ota_decks_carry_the_operating_conditions(corner):
    """Load 10k || 10p to a fixed 1.65 V at every supply, sources and bias sink to true ground,
    the corner's three library sections, one thread."""
    c = current().corner(corner)
    decks = sorted((OTA_CASES / corner).glob("*.cir"))
    assert len(decks) == 10 + 2 * (corner == current().monte_carlo.corner.name)  # the benches, and both Monte Carlo ways
    for deck in decks:
        text = assert_bench_header(deck, c)
        for line in ("Ibias ibias 0 DC 2e-05", "Vref ref 0 DC 1.65", "RL out ref 10000", "CL out ref 1e-11", "Xdut inp inn out vdd vss ibias odemux_ota"):
            assert f"\n{line}\n" in text, (deck.name, line)
    offstate = (OTA_CASES / corner / "off_ac.cir").read_text()
    assert "R1 inn 0 10000" in offstate and "R3 drive inp 10000" in offstate and "R4 inp ref 50000" in offstate
    mc = current().monte_carlo
    if corner == mc.corner.name:
        for name in ("mc_follower", "mc_open_loop"):
            text = (OTA_CASES / corner / f"{name}.cir").read_text()
            assert f"while run < {mc.runs}" in text and f"let seed = {mc.seed} + 0 + run" in text


CHANNEL_CASES = Path(__file__).parent / "cases" / "channel"


@pytest.mark.parametrize("corner", CORNERS)
def test_channel_decks_carry_the_operating_conditions(corner):
    """The corner's library sections, one thread, supplies from true ground, vref 1.65 V, the
    bias sink and the load 10k || 10p to vref on every channel; the switch on or off as named."""
    c = current().corner(corner)
    decks = sorted((CHANNEL_CASES / corner).glob("*.cir"))
    assert len(decks) == 7 + 2 * (corner == current().monte_carlo.corner.name)  # six benches, the four-slot, two Monte Carlo decks
    for deck in decks:
        text = assert_bench_header(deck, c)
        assert "\nVref vref 0 DC 1.65\n" in text, deck.name
        loads = re.findall(r"^RL(\d?) (out\d?) vref 10000$", text, re.M)
        assert loads and len(loads) == len(re.findall(r"^CL\d? out\d? vref 1e-11$", text, re.M)) == len(re.findall(r"^Ibias\d? ibias\d? 0 DC 2e-05$", text, re.M))
        if deck.stem in ("off_dc", "off_tran"):
            assert "\nVen en 0 DC 0\n" in text and f"\nVenb en_b 0 DC {c.vdd:g}\n" in text
        elif deck.stem != "four_slot":
            assert f"\nVen en 0 DC {c.vdd:g}\n" in text and "\nVenb en_b 0 DC 0\n" in text
    four = (CHANNEL_CASES / corner / "four_slot.cir").read_text()
    assert len(re.findall(r"^Xdut\d mux_p mux_n en\d en_b\d vref out\d vdd vss ibias\d odemux_channel$", four, re.M)) == 4
    assert ".include stimulus.inc" in four and "tran 5e-09 0.00024" in four
    probe = (CHANNEL_CASES / corner / "probe.cir").read_text()
    assert "Xdut inp inn en en_b vref out vdd vss ibias fb odemux_channel_loop" in probe and "Vprb out fb DC 0 AC 1" in probe


def test_channel_stimuli_are_the_spec_tone():
    mux = current().multiplex
    text = (CHANNEL_CASES / "stimulus_phase.inc").read_text()
    assert text.startswith("* multiplexed input: antennas [0, 1, 2, 3] carry the tone; 240 slots of 1 us")
    alone = (CHANNEL_CASES / "stimulus_crosstalk.inc").read_text()
    assert alone.startswith("* multiplexed input: antennas [1] carry the tone")
    assert mux.frames_per_tone == 20
