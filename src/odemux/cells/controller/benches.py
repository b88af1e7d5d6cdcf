"""The controller's benches: one rotation timeline shared by every level (RTL and gate netlist in
iverilog, the transistor netlist in ngspice), the rows read from its samples, and the
transistor-level benches that stand beside the Liberty view (input capacitance, clock-to-output
delay and transition, the reset's recovery and removal).

The timeline, in periods T of one slot: clk rises at T/2, 3T/2, ...; rst_n is released at 5T/4,
between edges, so the edge at T/2 comes while reset holds and the edge at 3T/2 is the first to
move the ring. Samples: four while and just after reset (T/4, 3T/4, 11T/10, 7T/5), then two in
every slot of ROTATIONS full rotations (half a slot and 95 % of a slot after its edge).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from odemux.cells.controller.cell import RingCounter
from odemux.errors import ToolFailedError
from odemux.kit import Kit
from odemux.sim.ngspice import bench_template, fill, run_deck
from odemux.spec import DigitalCorner

ROTATIONS = 2
RESET_SAMPLES = (0.25, 0.75, 1.1, 1.4)  # x T: while rst_n is low, and after its release before the next edge
SLOT_SAMPLES = (0.5, 0.95)  # x T after each edge
RELEASE = 1.25  # x T
FIRST_EDGE = 0.5  # x T
EDGE_FRACTION_OF_SWING = 1 / 0.6  # a 20-80 % transition t is a full ramp of t / 0.6
TSTEP_PER_PERIOD = 5e-3  # the rotation bench's largest step: 5 ns in a 1 us slot (1 ns moved its delays by 2e-5)
SETTLE_AFTER_EDGE = 2e-9  # s: the reset bench reads the outputs this long after the edge (clk to sel: 0.8 ns at slow)
SEARCH_RESOLUTION = 5e-12  # s: the reset bench's bisection stops here
SEARCH_SPAN = (-1e-9, 1e-9)  # s: rst_n's lead on the edge, from well after it to well before it
RESET_TSTEP = 20e-12  # s: a lead next to the boundary gave the same outputs at 10 ps


@dataclass(frozen=True)
class Sample:
    time: float  # in periods
    slot: int  # the edge count since release: -1 during reset (slot 0 expected), else the slot index j
    expected: int  # the sel index expected high


def samples(channels: int) -> list[Sample]:
    """Every sampling instant of the rotation timeline, in periods, with the slot it belongs to."""
    out = [Sample(t, -1, 0) for t in RESET_SAMPLES]
    for j in range(ROTATIONS * channels):
        edge = FIRST_EDGE + 1 + j
        out += [Sample(edge + f, j, (j + 1) % channels) for f in SLOT_SAMPLES]
    return out


def stop_time(channels: int) -> float:
    """The timeline's end, in periods: one slot after the last edge."""
    return FIRST_EDGE + 1 + ROTATIONS * channels


def judge(channels: int, observed: list[tuple[int, ...]]) -> dict[str, float]:
    """The three rows from the sel bits observed at each of `samples(channels)` (one tuple of N bits
    each): samples not exactly one-hot; slots (read at their middle) whose high output is not the
    one after the previous slot's; samples in the reset phase that are not slot 0 alone."""
    points = samples(channels)
    if len(observed) != len(points):
        raise ToolFailedError(f"{len(observed)} samples read where the timeline has {len(points)}")
    hot = [sum(bits) == 1 for bits in observed]
    index = [bits.index(1) if ok else None for bits, ok in zip(observed, hot)]
    reset = [i for i, p in enumerate(points) if p.slot < 0]
    middles = [i for i, p in enumerate(points) if p.slot >= 0 and p.time - math.floor(p.time) == (FIRST_EDGE + SLOT_SAMPLES[0]) % 1]
    order = 0
    previous = index[reset[-1]]
    for i in middles:
        if index[i] is None or previous is None or index[i] != (previous + 1) % channels:
            order += 1
        previous = index[i]
    return {
        "controller.one_hot_misses": float(sum(not ok for ok in hot)),
        "controller.order_misses": float(order),
        "controller.reset_misses": float(sum(index[i] != 0 for i in reset)),
    }


# ---------------------------------------------------------------------------------------------
# Icarus Verilog
# ---------------------------------------------------------------------------------------------


def testbench(cell: RingCounter, period_ns: float) -> str:
    """The iverilog bench of the timeline: absolute sampling instants written as waits."""
    lines, now = [], 0.0
    for p in samples(cell.channels):
        t = p.time * period_ns
        lines.append(f'    #({t - now:.6f}) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);')
        now = t
    return fill(_verilog_template(), {
        "top": cell.name, "last": cell.channels - 1, "period": f"{period_ns:g}", "first_edge": f"{FIRST_EDGE * period_ns:g}",
        "high": f"{period_ns / 2:g}", "low": f"{period_ns / 2:g}", "release": f"{RELEASE * period_ns:g}", "samples": "\n".join(lines),
    })


def _verilog_template() -> str:
    from importlib import resources

    return resources.files("odemux.benches").joinpath("controller", "testbench.v").read_text()


def read_printed(text: str, channels: int) -> list[tuple[int, ...]]:
    """The sel bits of each SAMPLE line (sel[0] first); an x or z bit counts as low."""
    observed = []
    for line in text.splitlines():
        if line.startswith("SAMPLE"):
            bits = line.split()[3]
            if len(bits) != channels:
                raise ToolFailedError(f"sample line {line!r} holds {len(bits)} bits, not {channels}")
            observed.append(tuple(1 if b == "1" else 0 for b in reversed(bits)))
    return observed


# ---------------------------------------------------------------------------------------------
# Transistor level
# ---------------------------------------------------------------------------------------------


def _common(cell: RingCounter, corner: DigitalCorner, kit: Kit) -> dict[str, object]:
    return {"top": cell.name, "corner": corner.name, "mos": corner.mos, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
            "cells": str(kit.stdcell_file("spice")), "outputs": " ".join(f"sel_{k}" for k in range(cell.channels))}


@dataclass(frozen=True)
class Waves:
    """A transient's columns: time, clk, rst_n and each sel (columns 2 onwards)."""

    t: np.ndarray
    clk: np.ndarray
    rst_n: np.ndarray
    sel: np.ndarray  # [time, channel]
    probes: np.ndarray  # [time, probe]: nodes inside the DUT the bench was asked to save


def rotation_deck(cell: RingCounter, corner: DigitalCorner, kit: Kit, period: float, transition: float, load: float,
                  periods: float | None = None, tstep: float | None = None, probes: tuple[str, ...] = ()) -> str:
    """The timeline at transistor level (period, transition, load in s and F) as a deck that writes
    clk, rst_n, each sel and the DUT's internal nodes `probes` (the DUT in dut.spice)."""
    periods = stop_time(cell.channels) if periods is None else periods
    edge = transition * EDGE_FRACTION_OF_SWING
    return fill(bench_template("controller", "rotation"), {
        **_common(cell, corner, kit), "period": f"{period:.6g}", "edge": f"{edge:.6g}", "high": f"{period / 2 - edge:.6g}",
        "first_edge": f"{FIRST_EDGE * period:.6g}", "clk_start": f"{FIRST_EDGE * period - edge / 2:.6g}",
        "release": f"{RELEASE * period:.6g}", "release_start": f"{RELEASE * period - edge / 2:.6g}", "release_end": f"{RELEASE * period + edge / 2:.6g}",
        "load": f"{load:g}", "loads": "\n".join(f"Cload{k} sel_{k} 0 {load:g}" for k in range(cell.channels)),
        "vectors": " ".join(f"v(sel_{k})" for k in range(cell.channels)), "probes": " ".join(f"v(xdut.{p})" for p in probes),
        "tstep": f"{tstep or period * TSTEP_PER_PERIOD:.6g}", "tstop": f"{periods * period:.6g}",
    })


def rotation(cell: RingCounter, netlist: str, deck: str, kit: Kit, run_dir: Path) -> Waves:
    """Run a rotation deck on the DUT `netlist`: clk, rst_n, sel and the probes."""
    cols = run_deck(deck, run_dir, kit, {"dut.spice": netlist}).columns("rotation")
    sel = 5 + 2 * cell.channels
    return Waves(cols[:, 0], cols[:, 1], cols[:, 3], cols[:, 5:sel:2], cols[:, sel::2])


def sampled(waves: Waves, channels: int, period: float, vdd: float) -> list[tuple[int, ...]]:
    """The sel bits at each sampling instant: above VDD/2 is high."""
    return [tuple(int(np.interp(p.time * period, waves.t, waves.sel[:, k]) > vdd / 2) for k in range(channels)) for p in samples(channels)]


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """The times `v` crosses `level` upwards (rising) or downwards, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


@dataclass(frozen=True)
class Edge:
    """One output edge after a clock edge: its delay from clk at VDD/2 and its 20-80 % transition."""

    output: int
    rising: bool
    delay: float
    transition: float


def output_edges(waves: Waves, vdd: float, after: float) -> list[Edge]:
    """Every sel edge after time `after`, each timed from the last clk rise before it."""
    clk = crossings(waves.t, waves.clk, vdd / 2, True)
    edges = []
    for k in range(waves.sel.shape[1]):
        v = waves.sel[:, k]
        for rising in (True, False):
            mids = crossings(waves.t, v, vdd / 2, rising)
            lows, highs = crossings(waves.t, v, 0.2 * vdd, rising), crossings(waves.t, v, 0.8 * vdd, rising)
            for mid in mids[mids > after]:
                start = clk[clk < mid]
                low, high = lows[np.abs(lows - mid).argmin()], highs[np.abs(highs - mid).argmin()]
                if len(start):
                    edges.append(Edge(k, rising, float(mid - start[-1]), float(abs(high - low))))
    return edges


PIN_CAP_START, PIN_CAP_RAMP, PIN_CAP_SETTLE = 1e-9, 1e-9, 2e-9  # s


def pin_cap_deck(cell: RingCounter, corner: DigitalCorner, kit: Kit, pin: str) -> str:
    """`pin` ramped from 0 to VDD; the deck prints the charge its source delivers (the DUT in dut.spice)."""
    ramped = f"PWL(0 0 {PIN_CAP_START:g} 0 {PIN_CAP_START + PIN_CAP_RAMP:g} {corner.vdd:g})"
    return fill(bench_template("controller", "pin_cap"), {
        **_common(cell, corner, kit), "pin": pin, "ramp": f"{PIN_CAP_RAMP:g}", "settle": f"{PIN_CAP_SETTLE:g}",
        "clk_source": ramped if pin == "clk" else "DC 0", "rst_source": ramped if pin == "rst_n" else "DC 0",
        "source": {"clk": "Vclk", "rst_n": "Vrst"}[pin], "start": f"{PIN_CAP_START:g}", "tstep": "5p",
        "tstop": f"{PIN_CAP_START + PIN_CAP_RAMP + PIN_CAP_SETTLE:g}",
    })


def pin_capacitance(cell: RingCounter, netlist: str, corner: DigitalCorner, kit: Kit, pin: str, run_dir: Path) -> float:
    """The charge into `pin` over a 0 -> VDD ramp (and its settling) over VDD, in F."""
    charge = run_deck(pin_cap_deck(cell, corner, kit, pin), run_dir, kit, {"dut.spice": netlist})["charge"]
    return -charge / corner.vdd  # the source's current flows into its + node: charge delivered is negative


def reset_deck(cell: RingCounter, corner: DigitalCorner, kit: Kit, lead: float, transition: float) -> str:
    """rst_n released `lead` s before one clk edge; the deck prints each sel after the edge."""
    edge = transition * EDGE_FRACTION_OF_SWING
    clk_edge = 0.5e-9 + max(SEARCH_SPAN)
    measures = [f"meas tran s{k} find v(sel_{k}) at={clk_edge + SETTLE_AFTER_EDGE:g}\necho RESULT s{k} $&s{k}" for k in range(cell.channels)]
    return fill(bench_template("controller", "reset_edge"), {
        **_common(cell, corner, kit), "edge": f"{edge:g}", "lead": f"{lead:.6g}", "clk_edge": f"{clk_edge:g}", "settle": f"{SETTLE_AFTER_EDGE:g}",
        "clk_start": f"{clk_edge - edge / 2:.6g}", "clk_end": f"{clk_edge + edge / 2:.6g}",
        "rst_start": f"{clk_edge - lead - edge / 2:.6g}", "rst_end": f"{clk_edge - lead + edge / 2:.6g}",
        "measures": "\n".join(measures), "tstep": f"{RESET_TSTEP:g}", "tstop": f"{clk_edge + SETTLE_AFTER_EDGE:g}",
    })


def reset_outcome(cell: RingCounter, netlist: str, corner: DigitalCorner, kit: Kit, lead: float, transition: float, run_dir: Path) -> str:
    """'held' (slot 0 alone), 'moved' (another slot alone: the edge was taken, whichever way the
    ring turns) or 'neither', when rst_n rises `lead` s before clk."""
    result = run_deck(reset_deck(cell, corner, kit, lead, transition), run_dir, kit, {"dut.spice": netlist})
    bits = [int(result[f"s{k}"] > corner.vdd / 2) for k in range(cell.channels)]
    return "neither" if sum(bits) != 1 else "held" if bits[0] else "moved"


def reset_boundaries(cell: RingCounter, netlist: str, corner: DigitalCorner, kit: Kit, transition: float, run_dir: Path) -> dict[str, float]:
    """One bisection to SEARCH_RESOLUTION on whether the edge moves the ring: the least lead of
    rst_n on clk seen to move it ('moves_from') and the greatest seen to hold it ('holds_up_to', s).
    A lead that does neither counts as not moving, and holds nothing."""
    count = iter(range(1000))
    seen: dict[float, str] = {}

    def moved(lead: float) -> bool:
        seen[lead] = reset_outcome(cell, netlist, corner, kit, lead, transition, run_dir / f"lead_{next(count)}")
        return seen[lead] == "moved"

    lo, hi = SEARCH_SPAN
    if moved(lo) or not moved(hi) or seen[lo] != "held":
        raise ToolFailedError(f"reset bench at {corner.name}: rst_n {hi * 1e9:g} ns before clk must move the ring and "
                              f"{-lo * 1e9:g} ns after it must hold it; see {run_dir}")
    while hi - lo > SEARCH_RESOLUTION:
        mid = (lo + hi) / 2
        if moved(mid):
            hi = mid
        else:
            lo = mid
    return {"moves_from": hi, "holds_up_to": max(lead for lead, outcome in seen.items() if outcome == "held")}
