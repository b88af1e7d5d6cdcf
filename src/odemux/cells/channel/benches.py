"""The Channel benches (decks in odemux/benches/channel) and what each one measures.

Every deck starts from setup(): the corner's library sections, the DUT file, vdd and vss from
true ground and the vref source. dut_lines() places one channel with its bias sink (the OTA's
current, from the Dut's conditions) and its load, 10 kOhm || 10 pF to vref. The multiplexed input
is the common mode plus half the differential signal on inp and its mirror on inn. The spec's
`operating.channel` and `multiplex` hold the values.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from odemux.cells.channel.cell import LOOP_PINS, PINS
from odemux.cells.ota.benches import Loop
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut, bench_header, bench_template, fill, run_deck
from odemux.sim.pool import parallel_map
from odemux.spec import Multiplex, current
from odemux.tools import write_atomic

OPERATING_KEYS = ("vcm", "vref", "load_res", "load_cap", "r_in", "r_fb")
DUT_FILE = "dut.spice"
STIMULUS_FILE = "stimulus.inc"
LOOP_SUFFIX = "_loop"  # the loop variant's subcircuit: <cell>_loop with pin fb (Channel.loop_spice)
AC_FREQ = 1e3  # Hz: closed-loop gain and PSRR
AC_SWEEP = {"points_per_decade": 50, "f_start": 10, "f_stop": 1e9}
TF_HALF = 0.05  # V of Vdp either side (vd = +-0.1 V, out +-0.5 V): inside the swing at every corner
MC_HALF = 0.005  # V of Vdp: the two points of the Monte Carlo null, wider than any offset
MC_CHUNK = 5  # runs per ngspice process; run i always draws with seed + i, whatever the chunking
# The four-slot bench
SETTLE_PERIODS, FIT_PERIODS = 1, 2  # tone periods: start-up, then the fit window
TSTEP = 5e-9  # s: the output grid; the enables' edges are TSTEP long
RAMP = 10e-9  # s: the multiplexed input moves to the next antenna in the middle of the gap
PWL_STEP = 0.25e-6  # s between stimulus points inside a slot (the tone moves 1.1 deg per step)
FILTER_R = 10e3  # ohm: the bench filter's resistors; C follows from the corner frequency
FILTER_POLES = 2
OFF_TRAN_STEP = 20e-9
CROSSTALK_ANTENNA = 1  # the crosstalk run's only tone


def operating() -> dict[str, float]:
    return current().operating_for("channel", OPERATING_KEYS)


def gain(op: dict[str, float]) -> float:
    """The design's closed-loop gain magnitude R2/R1."""
    return op["r_fb"] / op["r_in"]


def setup(corner: Corner, kit: Kit, op: dict[str, float], mismatch: bool = False) -> str:
    """Every channel bench's first lines: the corner, the operating point found by gmin stepping
    from the start (noopiter: the OTA's reason, cells/ota/benches.setup; the extracted channel's
    Monte Carlo found the pinched Rz point by the direct iteration in one run of five), and vref."""
    return "\n".join([*bench_header(corner, kit, DUT_FILE, mismatch), ".option noopiter", f"Vref vref 0 DC {op['vref']:g}"])


def dut_lines(cell: str, conditions: dict[str, float], op: dict[str, float], suffix: str = "", loop: bool = False,
              nets: dict[str, str] | None = None) -> str:
    """One channel with its bias sink and load; `suffix` names a copy, `nets` re-wires its pins."""
    pins = LOOP_PINS if loop else PINS
    wired = {p: p for p in pins} | {"ibias": f"ibias{suffix}", "out": f"out{suffix}"} | (nets or {})
    out = wired["out"]
    return "\n".join([
        f"Ibias{suffix} {wired['ibias']} 0 DC {conditions['ibias']:.6g}",
        f"RL{suffix} {out} vref {op['load_res']:g}",
        f"CL{suffix} {out} vref {op['load_cap']:g}",
        f"Xdut{suffix} {' '.join(wired[p] for p in pins)} {cell + LOOP_SUFFIX if loop else cell}",
    ])


def input_lines(op: dict[str, float], ac: float = 0.0) -> str:
    """inp = vcm + Vdp and inn = vcm - Vdp: vd = 2 Vdp; `ac` volts of differential AC."""
    return "\n".join([f"Vcm cm 0 DC {op['vcm']:g}", f"Vdp inp cm DC 0 AC {ac / 2:g}", "Edn inn cm inp cm -1"])


# What each per-corner deck runs with besides the set-up: (loop variant?, input AC, stimulus fields).
def stimuli(op: dict[str, float], mux: Multiplex) -> dict[str, tuple[bool, float, dict[str, object]]]:
    return {
        "on_ac": (False, 1.0, {"freq": AC_FREQ}),
        "dc_tf": (False, 0.0, {"half_start": -TF_HALF, "half_stop": TF_HALF, "half_step": 0.0005}),
        "probe": (True, 0.0, dict(AC_SWEEP)),
        "loop_ol": (True, 0.0, {**AC_SWEEP, "freq": AC_FREQ}),
        "off_dc": (False, 0.0, {}),
        "off_tran": (False, 0.0, {"amplitude": mux.amplitude, "half_amp": mux.amplitude / 2, "tone": mux.tone,
                                  "tstep": OFF_TRAN_STEP, "tstop": (SETTLE_PERIODS + FIT_PERIODS) / mux.tone}),
    }


def deck(bench: str, dut: Dut, corner: Corner, kit: Kit, mismatch: bool = False, **fields) -> str:
    op, mux = operating(), current().multiplex
    loop, ac, stimulus = stimuli(op, mux).get(bench, (False, 0.0, {}))
    values = {"setup": setup(corner, kit, op, mismatch), "inputs": input_lines(op, ac),
              "dut": dut_lines(dut.cell, dut.conditions, op, loop=loop), "vdd": corner.vdd, **op, **stimulus}
    values.update(fields)
    return fill(bench_template("channel", bench), values)


def _run(bench: str, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, **fields):
    return run_deck(deck(bench, dut, corner, kit, **fields), run_dir, kit, {DUT_FILE: dut.netlist})


def _complex(result, name: str) -> tuple[np.ndarray, np.ndarray]:
    cols = result.columns(name)
    return cols[:, 0], cols[:, 1] + 1j * cols[:, 2]


def on_state(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """Supply current (A), output level, closed-loop gain at 1 kHz (V/V and phase, deg), PSRR+/- (dB)."""
    r = _run("on_ac", dut, corner, kit, run_dir)
    return {k: r[k] for k in ("supply_current", "v_out", "gain", "gain_phase", "psrr_pos", "psrr_neg")}


def dc_transfer(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """The DC transfer's slope at zero input (V/V, signed), the input offset (V: the differential
    input that would null the output, -vd where out crosses vref) and the supply current there."""
    op = operating()
    cols = _run("dc_tf", dut, corner, kit, run_dir).columns("dc_tf")
    vd, vout, idd = 2 * cols[:, 0], cols[:, 1], cols[:, 3]
    mid = int(np.argmin(np.abs(vd)))
    rising = np.argsort(vout)
    return {"slope": float(np.gradient(vout, vd)[mid]), "offset": -float(np.interp(op["vref"], vout[rising], vd[rising])),
            "supply_current": float(idd[mid])}


def loop_gain(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> Loop:
    """Middlebrook's double injection inside the difference amplifier: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    result = _run("probe", dut, corner, kit, run_dir)
    freq, tv = _complex(result, "probe_v")
    _, ti = _complex(result, "probe_i")
    return Loop(freq, (tv * ti - 1) / (tv + ti + 2))


def open_loop(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> tuple[Loop, dict[str, float]]:
    """The choke-broken loop T(f), and at 1 kHz: T and the open-loop supply gains. The closed-loop
    PSRR follows as |1 + T| / |supply gain|."""
    result = _run("loop_ol", dut, corner, kit, run_dir)
    t_1k = complex(result["t_re"], result["t_im"])
    psrr = {f"psrr_{side}": float(20 * np.log10(abs(1 + t_1k) / result[f"supply_{side}"])) for side in ("pos", "neg")}
    return Loop(*_complex(result, "loop_ol")), psrr


def off_level(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> float:
    """The off level (V, signed: v(out) - vref) with the switch held off."""
    return _run("off_dc", dut, corner, kit, run_dir)["off_level"]


def off_transient(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """The switch held off under the antenna tone: mean of out - vref over whole tone periods after
    the start-up (V), and the tone that leaks to out over the tone in (dB)."""
    mux = current().multiplex
    cols = _run("off_tran", dut, corner, kit, run_dir).columns("off_tran")
    fit = fit_tone(cols[:, 0], cols[:, 1:2], mux.tone, FIT_PERIODS)
    return {"off_level": float(fit.mean[0]) - operating()["vref"], "leak_db": float(20 * np.log10(fit.amplitude[0] / mux.amplitude))}


# ---------------------------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------------------------

MC_DECKS = ("mc_op", "mc_tf")


def mc_deck(bench: str, dut: Dut, corner: Corner, kit: Kit, first: int, runs: int, seed: int) -> str:
    return deck(bench, dut, corner, kit, mismatch=True, first=first, runs=runs, seed=seed, half=MC_HALF)


def monte_carlo_levels(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, bench: str, first: int, runs: int, seed: int) -> dict[str, np.ndarray]:
    """mc_op: {'on', 'off'}: v(out) - vref (V) per run; mc_tf: {'null'}: the nulling vd (V) per run."""
    result = run_deck(mc_deck(bench, dut, corner, kit, first, runs, seed), run_dir, kit, {DUT_FILE: dut.netlist})
    keys = ("on", "off") if bench == "mc_op" else ("null",)
    return {key: np.array([result[f"{key}_{k}"] for k in range(runs)]) for key in keys}


def _mc_chunk(job) -> dict[str, np.ndarray]:
    dut, corner, kit, run_dir, bench, first, count, seed = job
    return monte_carlo_levels(dut, corner, kit, run_dir, bench, first, count, seed)


def monte_carlo_figures(dut: Dut, corner: Corner, kit: Kit, run_root: Path, runs: int, seed: int, workers: int | None) -> dict:
    """Input-referred offsets (mV) per run from the operating point, (v(out) - vref) / -G, and from
    the DC transfer's null; the off level (mV) per run; their statistics."""
    g = gain(operating())
    chunks = [(first, min(MC_CHUNK, runs - first)) for first in range(0, runs, MC_CHUNK)]
    jobs = [(dut, corner, kit, run_root / f"{bench}_{first:04d}", bench, first, count, seed) for bench in MC_DECKS for first, count in chunks]
    parts = parallel_map(_mc_chunk, jobs, workers, "Monte Carlo")
    joined = {key: np.concatenate([p[key] for p in parts if key in p]) for key in ("on", "off", "null")}
    offsets = joined["on"] / -g * 1e3
    null = -joined["null"] * 1e3
    off = joined["off"] * 1e3
    sigma = float(np.std(offsets, ddof=1))
    return {"runs": runs, "seed": seed, "mean": float(np.mean(offsets)), "sigma": sigma, "three_sigma": 3 * sigma, "unit": "mV",
            "offsets": offsets.round(5).tolist(), "null_offsets": null.round(5).tolist(),
            "off_mean": float(np.mean(off)), "off_sigma": float(np.std(off, ddof=1)), "off_levels": off.round(5).tolist()}


# ---------------------------------------------------------------------------------------------
# The four-slot bench
# ---------------------------------------------------------------------------------------------


def pwl_stimulus(mux: Multiplex, op: dict[str, float], tones_on: tuple[int, ...]) -> str:
    """The multiplexed input as two PWL sources (mux_p, mux_n around the common mode): during
    slot k of every frame it holds antenna k's tone, amplitude * sin(2 pi f t + k phase_step),
    or zero when antenna k is not in `tones_on`; it moves to the next antenna over RAMP in the
    middle of the gap."""
    tstop = (SETTLE_PERIODS + FIT_PERIODS) / mux.tone
    slots = round(tstop / mux.slot)
    inside = int(round(mux.slot / PWL_STEP))
    points: list[tuple[float, float]] = []
    for s in range(slots):
        k = s % mux.channels
        start = s * mux.slot
        times = [start + RAMP / 2, *(start + j * PWL_STEP for j in range(1, inside)), start + mux.slot - RAMP / 2]
        for t in times:
            value = mux.amplitude * math.sin(2 * math.pi * mux.tone * t + math.radians(k * mux.phase_step)) if k in tones_on else 0.0
            points.append((t, value))
    points.insert(0, (0.0, points[0][1]))
    lines = [f"* multiplexed input: antennas {list(tones_on)} carry the tone; {slots} slots of {mux.slot * 1e6:g} us"]
    for name, sign in (("mux_p", 1), ("mux_n", -1)):
        words = [f"{t * 1e6:.4f}u {op['vcm'] + sign * v / 2:.7f}" for t, v in points]
        lines.append(f"V{name} {name} 0 PWL(")
        lines += ["+ " + " ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def filter_capacitance(mux: Multiplex) -> float:
    return 1 / (2 * math.pi * FILTER_R * mux.band)


def filter_response(mux: Multiplex, f: float) -> complex:
    """The bench filter's response: FILTER_POLES real poles at the band edge."""
    return 1 / (1 + 1j * f / mux.band) ** FILTER_POLES


def driven_enables(c: int, on: tuple[float, float], vdd: float, mux: Multiplex, tstop: float) -> list[str]:
    """Channel c's enables held high over the interval `on` (s from each frame's start, the end
    may pass the frame and wrap into the next) of every frame up to `tstop`: PWL sources."""
    rise, fall = on
    points = [(0.0, 0.0)]
    for frame in range(-1, int(tstop / mux.frame) + 1):
        t0 = frame * mux.frame
        for t, v in ((t0 + rise - TSTEP / 2, 0.0), (t0 + rise + TSTEP / 2, 1.0), (t0 + fall - TSTEP / 2, 1.0), (t0 + fall + TSTEP / 2, 0.0)):
            if points[-1][0] < t <= tstop:
                points.append((t, v))
            elif t <= 0:
                points[0] = (0.0, v)
    lines = []
    for name, level in ((f"en{c}", lambda v: v * vdd), (f"en_b{c}", lambda v: (1 - v) * vdd)):
        words = [f"{t:.9g} {level(v):g}" for t, v in points]
        lines += [f"V{name.replace('_', '')} {name} 0 PWL(", *("+ " + " ".join(words[i:i + 8]) for i in range(0, len(words), 8)), "+ )"]
    return lines


def channel_lines(dut: Dut, corner: Corner, op: dict[str, float], mux: Multiplex, drives: list[tuple[float, float]] | None = None) -> str:
    """Every channel with its enables, load and filter. Channel c is on in slot c; or, given
    `drives`, over drives[c] (rise, fall in s from each frame's start) of every frame."""
    edge = TSTEP
    width = mux.on_time - edge  # the pulse's width at half height is the on-time
    cap = filter_capacitance(mux)
    tstop = (SETTLE_PERIODS + FIT_PERIODS) / mux.tone
    lines = []
    for c in range(mux.channels):
        delay = c * mux.slot + mux.gap / 2 - edge / 2
        pulse = f"{delay:.6g} {edge:g} {edge:g} {width:.6g} {mux.frame:.6g}"
        enables = [f"Ven{c} en{c} 0 PULSE(0 {corner.vdd:g} {pulse})", f"Venb{c} en_b{c} 0 PULSE({corner.vdd:g} 0 {pulse})"]
        lines += [
            f"* channel {c}: on in slot {c}" if drives is None else f"* channel {c}: driven over {drives[c][0] * 1e6:.4f} to {drives[c][1] * 1e6:.4f} us of every frame",
            *(enables if drives is None else driven_enables(c, drives[c], corner.vdd, mux, tstop)),
            dut_lines(dut.cell, dut.conditions, op, suffix=str(c), nets={"inp": "mux_p", "inn": "mux_n", "en": f"en{c}", "en_b": f"en_b{c}"}),
        ]
        node, ref = f"out{c}", "vref"
        for p in range(FILTER_POLES):  # each pole buffered, so the poles do not load each other
            cap_node = f"flt{c}" if p == FILTER_POLES - 1 else f"flt{c}_{p}"
            lines += [f"Eflt{c}_{p} flt{c}_{p}b 0 {node} {ref} 1", f"Rflt{c}_{p} flt{c}_{p}b {cap_node} {FILTER_R:g}",
                      f"Cflt{c}_{p} {cap_node} 0 {cap:.6g}"]
            node, ref = cap_node, "0"
    return "\n".join(lines)


def four_slot_deck(dut: Dut, corner: Corner, kit: Kit, drives: list[tuple[float, float]] | None = None) -> str:
    op, mux = operating(), current().multiplex
    vectors = " ".join([*(f"v(out{c})" for c in range(mux.channels)), *(f"v(flt{c})" for c in range(mux.channels))])
    return fill(bench_template("channel", "four_slot"), {
        "setup": setup(corner, kit, op), "channels": mux.channels, "gap": f"{mux.gap:g}", "filter_corner": f"{mux.band:g}",
        "channel_lines": channel_lines(dut, corner, op, mux, drives), "vectors": vectors,
        "tstep": f"{TSTEP:g}", "tstop": f"{(SETTLE_PERIODS + FIT_PERIODS) / mux.tone:.6g}",
    })


@dataclass(frozen=True)
class ToneFit:
    """Per column: mean, amplitude and phase (deg, of a sine) at the tone."""

    mean: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray


def window(t: np.ndarray, tone: float, periods: int) -> np.ndarray:
    """The last `periods` whole tone periods of a uniform grid (one end point dropped)."""
    per = int(round(periods / tone / (t[1] - t[0])))
    return np.arange(len(t) - per, len(t))


def fit_tone(t: np.ndarray, y: np.ndarray, tone: float, periods: int) -> ToneFit:
    """Least squares of mean + a sin + b cos at the tone over the last whole periods."""
    keep = window(t, tone, periods)
    w = 2 * np.pi * tone * t[keep]
    basis = np.column_stack([np.ones(len(keep)), np.sin(w), np.cos(w)])
    coef, *_ = np.linalg.lstsq(basis, y[keep], rcond=None)
    return ToneFit(coef[0], np.hypot(coef[1], coef[2]), np.degrees(np.arctan2(coef[2], coef[1])))


def dft_tone(t: np.ndarray, y: np.ndarray, tone: float, periods: int) -> ToneFit:
    """The discrete Fourier transform's bin at the tone over the same whole periods."""
    keep = window(t, tone, periods)
    phasor = np.exp(-2j * np.pi * tone * t[keep])
    bins = 2 * (phasor @ y[keep]) / len(keep)
    return ToneFit(y[keep].mean(axis=0), np.abs(bins), np.degrees(np.angle(bins)) + 90)


def wrap(deg: np.ndarray) -> np.ndarray:
    return (np.asarray(deg) + 180) % 360 - 180


@dataclass(frozen=True)
class FourSlot:
    """The four-slot bench's outputs: time, raw outputs and filtered outputs (columns per channel)."""

    t: np.ndarray
    raw: np.ndarray
    filtered: np.ndarray


def run_four_slot(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, tones_on: tuple[int, ...] | None = None,
                  drives: list[tuple[float, float]] | None = None) -> FourSlot:
    """The four-slot bench; `drives` (per channel, the interval it is on in each frame) replaces
    the ideal slot-by-slot enables, e.g. by a controller's outputs."""
    op, mux = operating(), current().multiplex
    tones_on = tuple(range(mux.channels)) if tones_on is None else tones_on
    files = {DUT_FILE: dut.netlist, STIMULUS_FILE: pwl_stimulus(mux, op, tones_on)}
    return four_slot_columns(run_deck(four_slot_deck(dut, corner, kit, drives), run_dir, kit, files).columns("four_slot"), mux.channels)


def four_slot_columns(cols: np.ndarray, channels: int) -> FourSlot:
    """The four-slot deck's written columns (time, then out and flt of each channel, each a pair
    of columns) as a FourSlot."""
    return FourSlot(cols[:, 0], cols[:, 1:2 * channels:2], cols[:, 2 * channels + 1::2])


def recovered(run: FourSlot, mux: Multiplex) -> dict[str, np.ndarray]:
    """Per channel, from the filtered outputs (least squares, the filter's own response divided
    out) and, independently, from the raw outputs (DFT): amplitude (V) and phase (deg, the
    channel's inversion removed)."""
    h = filter_response(mux, mux.tone)
    fit = fit_tone(run.t, run.filtered, mux.tone, FIT_PERIODS)
    dft = dft_tone(run.t, run.raw, mux.tone, FIT_PERIODS)
    return {"amplitude": fit.amplitude / abs(h), "phase": wrap(fit.phase - np.degrees(np.angle(h)) - 180),
            "amplitude_dft": dft.amplitude, "phase_dft": wrap(dft.phase - 180)}


def phase_errors(phase: np.ndarray, mux: Multiplex) -> np.ndarray:
    """(phase of channel k - phase of channel 0) - k x phase_step, per channel (deg)."""
    return wrap(phase - phase[0] - np.arange(len(phase)) * mux.phase_step)


def write_cases(folder: Path, dut: Dut, corners: tuple[Corner, ...], kit: Kit) -> list[Path]:
    """The generated stimuli as they run (DUT in dut.spice): every per-corner deck and the
    four-slot deck at `corners`, both Monte Carlo decks at the spec's Monte Carlo corner, and
    the two PWL stimuli of the four-slot bench (all antennas, and antenna 1 alone)."""
    spec = current()
    op, mux = operating(), spec.multiplex
    written = []
    for corner in corners:
        for bench in stimuli(op, mux):
            written.append(write_atomic(folder / corner.name / f"{bench}.cir", deck(bench, dut, corner, kit)))
        written.append(write_atomic(folder / corner.name / "four_slot.cir", four_slot_deck(dut, corner, kit)))
    mc = spec.monte_carlo
    for bench in MC_DECKS:
        written.append(write_atomic(folder / mc.corner.name / f"{bench}.cir", mc_deck(bench, dut, mc.corner, kit, 0, mc.runs, mc.seed)))
    for name, tones in stimulus_sets(mux).items():
        written.append(write_atomic(folder / f"{name}.inc", pwl_stimulus(mux, op, tones)))
    return written


def stimulus_sets(mux: Multiplex) -> dict[str, tuple[int, ...]]:
    """The four-slot bench's two stimuli: every antenna's tone (phase), antenna 1's alone (crosstalk)."""
    return {"stimulus_phase": tuple(range(mux.channels)), "stimulus_crosstalk": (CROSSTALK_ANTENNA,)}

