"""The MillerOta benches (decks in odemux/benches/ota) and what each one measures.

Every deck starts with the same set-up (setup()): the corner's library sections, the DUT as a
subcircuit with the OTA pins, vdd and vss sources from true ground, the bias current drawn out of
the ibias pin into true ground (the cell's own value, from the Dut's conditions), and the load
10 kOhm || 10 pF returned to the fixed reference. The spec's `operating.ota` holds those values.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut, bench_header, bench_template, fill, run_deck
from odemux.spec import current
from odemux.tools import write_atomic

OPERATING_KEYS = ("vcm", "vref", "load_res", "load_cap", "r_in", "r_fb")
DUT_FILE = "dut.spice"
AC_SWEEP = {"points_per_decade": 50, "f_start": 1, "f_stop": 1e9}
SWING_TOLERANCE = 0.03  # the incremental gain may move 3 % from its mid value (the rows' definition)
PSRR_FREQ = 1e3
STEP = 0.01  # V: small enough to stay linear (slew-free) at every corner
THD_FREQ, THD_OUT_AMP, THD_HARMONICS = 1e3, 1.0, 5
THD_LIMIT_DBC = -40.0
MC_SWEEP_HALF = 0.03  # V either side of the common mode: wider than any offset of the Monte Carlo
BISECTIONS = 16  # halvings of an open-loop search for the crossing: 2 x 30 mV / 2^16 = 0.9 uV, far inside the 0.02 mV offset agreement
SLOPE_HALF = 5e-6  # V either side of the crossing for the open-loop slope: out moves about 70 mV at 80 dB


def operating() -> dict[str, float]:
    return current().operating_for("ota", OPERATING_KEYS)


def off_state_cm(op: dict[str, float]) -> float:
    """The OTA inputs with the switch off: vref through R4 over R3 to ground (and out through R2 over R1)."""
    return op["vref"] * op["r_in"] / (op["r_in"] + op["r_fb"])


def bisection(level: float, slope: bool = False) -> str:
    """Control lines that find the step `crossing` of the source Vin (in series with the deck's
    base level, from -MC_SWEEP_HALF to +MC_SWEEP_HALF) at which v(out) crosses `level`, rising:
    BISECTIONS halvings, one operating point each (found by gmin stepping: see setup). With
    `slope`, also `slope`, dv(out)/dVin between operating points SLOPE_HALF either side of it.
    Vin steps from 0 V, not from the base, because `$&` writes a value with six digits: 1.65001 V
    would hide the microvolts. Every vector is made before the first operating point, so none
    lives in a plot that is destroyed."""
    lines = [f"let lo = {-MC_SWEEP_HALF:g}", f"let hi = {MC_SWEEP_HALF:g}", "let mid = 0", "let crossing = 0", "let halving = 0",
             "let out_lo = 0", "let out_hi = 0", "let slope = 0",
             f"while halving < {BISECTIONS}",
             "  let mid = (lo + hi) / 2", "  alter Vin dc = $&mid", "  op",
             f"  if v(out) < {level:.9g}", "    let lo = mid", "  else", "    let hi = mid", "  end",
             "  destroy", "  let halving = halving + 1", "end",
             "let crossing = (lo + hi) / 2"]
    if slope:
        for side, sign in (("lo", "-"), ("hi", "+")):
            lines += [f"let mid = crossing {sign} {SLOPE_HALF:g}", "alter Vin dc = $&mid", "op", f"let out_{side} = v(out)", "destroy"]
        lines.append(f"let slope = (out_hi - out_lo) / {2 * SLOPE_HALF:g}")
    return "\n".join(lines)


# What each deck runs with besides the set-up: its stimulus.
def stimuli(op: dict[str, float]) -> dict[str, dict[str, object]]:
    gain = op["r_fb"] / op["r_in"]
    return {
        "ol_ac": dict(AC_SWEEP),
        "probe": dict(AC_SWEEP),
        "swing_dc": {"half_start": -0.25, "half_stop": 0.25, "half_step": 0.001},
        "off_ac": {},
        # at the off state's nominal levels (out at vref); the bench runs at the levels off_ac.cir measured
        "off_dc": {"v_inn": off_state_cm(op), "v_inp": off_state_cm(op),
                   "bisection": bisection(op["vref"], slope=True)},
        "psrr": {"freq": PSRR_FREQ},
        "psrr_ol": {"freq": PSRR_FREQ},
        "dc_tf": {"bisection": bisection(op["vref"], slope=True)},
        "step": {"step": STEP, "step_top": op["vcm"] + STEP, "tstep": "0.5n", "tstop": "1.5u"},
        "thd": {"freq": THD_FREQ, "out_amp": THD_OUT_AMP, "half_amp": THD_OUT_AMP / gain / 2, "tstep": "2u", "tstop": "4m"},
    }


def setup(corner: Corner, kit: Kit, cell: str, conditions: dict[str, float], op: dict[str, float], mismatch: bool = False) -> str:
    """Every OTA bench's first lines: the corner, the operating point found by gmin stepping from
    the start (noopiter), the bias, the load and the DUT.

    Why noopiter: the rppd model (r3_cmc) pinches off when its ends sit far from its body, so Rz
    with an end thousands of volts away carries no current, and that point solves the circuit too
    (the Miller node has no other DC path). ngspice's first, direct Newton iteration from all nodes
    at 0 V found it on the OTA's extracted view (ff_bcs, -40 C, low RC: the Miller node at
    -8e15 V, 2 A from vdd) and took it as converged; gmin stepping starts from a well-conditioned
    circuit and finds the real operating point, the same one wherever the direct iteration
    converges. A DC sweep starts each point with a direct iteration whatever the option (and one
    of the extracted open-loop sweeps found the pinched point there), so the open-loop benches
    find their crossing by operating points (bisection)."""
    return "\n".join([
        *bench_header(corner, kit, DUT_FILE, mismatch),
        ".option noopiter",
        f"Ibias ibias 0 DC {conditions['ibias']:.6g}",
        f"Vref ref 0 DC {op['vref']:g}",
        f"RL out ref {op['load_res']:g}",
        f"CL out ref {op['load_cap']:g}",
        f"Xdut inp inn out vdd vss ibias {cell}",
    ])


def deck(bench: str, cell: str, conditions: dict[str, float], corner: Corner, kit: Kit, mismatch: bool = False, **fields) -> str:
    op = operating()
    values = {"setup": setup(corner, kit, cell, conditions, op, mismatch), **op}
    values.update(stimuli(op).get(bench, {}))
    values.update(fields)
    return fill(bench_template("ota", bench), values)


def _run(bench: str, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, mismatch: bool = False, **fields):
    return run_deck(deck(bench, dut.cell, dut.conditions, corner, kit, mismatch, **fields), run_dir, kit, {DUT_FILE: dut.netlist})


def _complex(result, name: str) -> tuple[np.ndarray, np.ndarray]:
    cols = result.columns(name)
    return cols[:, 0], cols[:, 1] + 1j * cols[:, 2]


@dataclass(frozen=True)
class Loop:
    """A gain against frequency: low-frequency gain, 0 dB crossing and the phase margin there."""

    freq: np.ndarray
    gain: np.ndarray  # complex

    @property
    def dc_gain_db(self) -> float:
        return float(20 * np.log10(abs(self.gain[0])))

    @property
    def phase_deg(self) -> np.ndarray:
        return np.degrees(np.unwrap(np.angle(self.gain)))

    def crossing(self) -> tuple[float, float]:
        """(frequency of the first 0 dB crossing, 180 deg + phase there), interpolated in log f."""
        mag_db = 20 * np.log10(np.abs(self.gain))
        below = np.nonzero(mag_db < 0)[0]
        if not len(below) or below[0] == 0:
            raise ValueError("the gain never crosses 0 dB inside the sweep")
        k = below[0]
        t = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
        logf = np.log10(self.freq[k - 1]) + t * (np.log10(self.freq[k]) - np.log10(self.freq[k - 1]))
        phase = self.phase_deg[k - 1] + t * (self.phase_deg[k] - self.phase_deg[k - 1])
        return float(10**logf), float(180 + phase)


def open_loop(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> Loop:
    return Loop(*_complex(_run("ol_ac", dut, corner, kit, run_dir), "ol_ac"))


def loop_gain(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> Loop:
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    result = _run("probe", dut, corner, kit, run_dir)
    freq, tv = _complex(result, "probe_v")
    _, ti = _complex(result, "probe_i")
    return Loop(freq, (tv * ti - 1) / (tv + ti + 2))


@dataclass(frozen=True)
class Swing:
    positive: float  # V above vref
    negative: float  # V below vref
    vout: np.ndarray
    gain: np.ndarray  # incremental gain d vout / d vd along the sweep
    supply_current: float  # A at zero input, where no current flows in the load or the resistors


def swing(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> Swing:
    """The output range around vref, contiguous through zero input, over which the incremental
    gain stays within SWING_TOLERANCE of its value at zero input. A sweep edge caps the figure."""
    cols = _run("swing_dc", dut, corner, kit, run_dir).columns("swing_dc")
    return swing_from_sweep(2 * cols[:, 0], cols[:, 1], cols[:, 3], operating()["vref"])


def swing_from_sweep(vd: np.ndarray, vout: np.ndarray, supply: np.ndarray, vref: float) -> Swing:
    """The swing of a transfer vout(vd): the output range, contiguous through vd = 0, where the
    incremental gain stays within SWING_TOLERANCE of its value at vd = 0."""
    gain = np.gradient(vout, vd)
    mid = int(np.argmin(np.abs(vd)))
    inside = np.abs(gain / gain[mid] - 1) <= SWING_TOLERANCE
    lo = hi = mid
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < len(vd) - 1 and inside[hi + 1]:
        hi += 1
    span = vout[lo:hi + 1]
    return Swing(float(span.max() - vref), float(vref - span.min()), vout, gain, float(supply[mid]))


def off_gain(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    result = _run("off_ac", dut, corner, kit, run_dir)
    return {k: result[k] for k in ("gain_db", "v_out", "v_inp", "v_inn")}


def off_gain_dc(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, off: dict[str, float]) -> float:
    """The off-state gain (dB) from the slope of the DC transfer where out crosses its off-state
    level, around the off state's operating point `off`."""
    result = _run("off_dc", dut, corner, kit, run_dir, v_inn=off["v_inn"], v_inp=off["v_inp"],
                  bisection=bisection(off["v_out"], slope=True))
    return float(20 * np.log10(abs(result["slope"])))


def psrr(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    result = _run("psrr", dut, corner, kit, run_dir)
    return {k: result[k] for k in ("psrr_pos", "psrr_neg", "supply_current", "v_out")}


def psrr_open_loop(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    result = _run("psrr_ol", dut, corner, kit, run_dir)
    return {k: result[k] for k in ("psrr_pos", "psrr_neg")}


def dc_transfer(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """Open-loop DC transfer: the offset (follower sense: vcm minus the input where out crosses
    vref) and the slope there in dB."""
    result = _run("dc_tf", dut, corner, kit, run_dir)
    return {"offset": result["offset"], "gain_db": float(20 * np.log10(abs(result["slope"])))}


def phase_margin_from_overshoot(overshoot: float) -> float:
    """Second-order estimate: damping from the overshoot, then the phase margin of a two-pole
    loop with that damping. No overshoot means damping of at least 1: returns 76.35 deg, the
    margin at critical damping (a lower bound)."""
    if overshoot <= 0:
        zeta = 1.0
    else:
        ln = math.log(overshoot)
        zeta = -ln / math.sqrt(math.pi**2 + ln**2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def step_response(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    cols = _run("step", dut, corner, kit, run_dir).columns("step")
    t, vout = cols[:, 0], cols[:, 1]
    start = float(np.mean(vout[t < 90e-9]))
    final = float(vout[-1])
    overshoot = float((vout[t > 100e-9].max() - final) / (final - start))
    return {"overshoot": overshoot, "pm_estimate": phase_margin_from_overshoot(overshoot)}


def thd(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> float:
    """Total harmonic distortion (dBc, harmonics 2 to THD_HARMONICS) of the 1 V output sine,
    fitted by least squares over the last two periods."""
    cols = _run("thd", dut, corner, kit, run_dir).columns("thd")
    t, vout = cols[:, 0], cols[:, 1]
    keep = t >= t[-1] - 2 / THD_FREQ
    w = 2 * np.pi * THD_FREQ * t[keep]
    basis = [np.ones(keep.sum())]
    for h in range(1, THD_HARMONICS + 1):
        basis += [np.sin(h * w), np.cos(h * w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(basis), vout[keep], rcond=None)
    amp = np.hypot(coef[1::2], coef[2::2])
    return float(20 * np.log10(np.sqrt(np.sum(amp[1:] ** 2)) / amp[0]))


MC_WAYS = {"follower": "mc_follower", "open_loop": "mc_open_loop"}


def mc_deck(way: str, cell: str, conditions: dict[str, float], corner: Corner, kit: Kit, first: int, runs: int, seed: int) -> str:
    """The Monte Carlo deck of `way` for runs first .. first+runs-1; run i draws with seed + i."""
    return deck(MC_WAYS[way], cell, conditions, corner, kit, mismatch=True, first=first, runs=runs, seed=seed,
                bisection=bisection(operating()["vref"]))


def monte_carlo_offsets(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, way: str, first: int, runs: int, seed: int) -> np.ndarray:
    """Offsets (V, follower sense) of Monte Carlo runs first .. first+runs-1."""
    text = mc_deck(way, dut.cell, dut.conditions, corner, kit, first, runs, seed)
    result = run_deck(text, run_dir, kit, {DUT_FILE: dut.netlist})
    return np.array([result[f"offset_{k}"] for k in range(runs)])


def write_cases(folder: Path, cell: str, conditions: dict[str, float], corners: tuple[Corner, ...], kit: Kit) -> list[Path]:
    """The generated stimuli, as they run (DUT in dut.spice): every per-corner deck at `corners`,
    and both Monte Carlo decks at the spec's Monte Carlo corner with its runs and seed."""
    written = []
    for corner in corners:
        for bench in stimuli(operating()):
            written.append(write_atomic(folder / corner.name / f"{bench}.cir", deck(bench, cell, conditions, corner, kit)))
    mc = current().monte_carlo
    for way, bench in MC_WAYS.items():
        text = mc_deck(way, cell, conditions, mc.corner, kit, 0, mc.runs, mc.seed)
        written.append(write_atomic(folder / mc.corner.name / f"{bench}.cir", text))
    return written
