"""The SwitchPair benches (decks in odemux/benches/switch) and what each one measures.

The device under test is a Dut whose netlist defines the subcircuit with the SwitchPair pins:
the schematic from SwitchPair.spice() or a Magic extraction with the same port order.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut, bench_template, corner_fields, fill, run_deck
from odemux.tools import write_atomic

VCM = 1.65  # the mixer output's common mode and the amplifier's reference
SWING = 0.2  # input range around VCM for the on-resistance
ISO_FREQ = 10e6
TONE_AMP = 0.1  # transient tone amplitude, small enough to stay linear


# The fields each bench runs with besides the corner: its stimulus.
STIMULI = {
    "ron_dc": {"vcm_lo": VCM - SWING, "vcm_hi": VCM + SWING, "vcm_step": 0.05},
    "ron_ac": {"vin": VCM},
    "iso_ac": {"freq": f"{ISO_FREQ:g}"},
    "iso_tran": {"freq": f"{ISO_FREQ:g}", "amp": TONE_AMP, "tstep": f"{0.01 / ISO_FREQ:g}", "tstop": f"{12 / ISO_FREQ:g}"},
}
DUT_FILE = "dut.spice"


def deck(bench: str, cell: str, corner: Corner, **overrides) -> str:
    """The filled ngspice deck of `bench` for subcircuit `cell` at `corner`."""
    values = dict(corner_fields(corner), dut=DUT_FILE, cell=cell, vcm=VCM, **STIMULI[bench])
    values.update(overrides)
    return fill(bench_template("switch", bench), values)


def _run(bench: str, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, **overrides):
    return run_deck(deck(bench, dut.cell, corner, **overrides), run_dir, kit, {DUT_FILE: dut.netlist})


def ron_dc(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> tuple[float, np.ndarray]:
    """Worst on-resistance of both legs over VCM +- SWING, and the curve (vin, ron_p, ron_n)."""
    result = _run("ron_dc", dut, corner, kit, run_dir)
    cols = result.columns("ron_dc")
    curve = np.column_stack([cols[:, 0], cols[:, 1], cols[:, 3]])
    return result["ron_max"], curve


def ron_ac(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, vin: float) -> tuple[float, float]:
    """Small-signal on-resistance of each leg at 1 kHz with the input held at `vin`."""
    result = _run("ron_ac", dut, corner, kit, run_dir, vin=vin)
    return result["ron_p"], result["ron_n"]


def isolation_ac(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """Off-isolation in dB at ISO_FREQ: `worst` (the row's figure) and each leg's own feedthrough."""
    result = _run("iso_ac", dut, corner, kit, run_dir)
    return {"worst": result["iso_db"], "p": result["iso_p_db"], "n": result["iso_n_db"]}


def isolation_tran(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict[str, float]:
    """Each leg's isolation from a transient tone: least-squares fit of the output's ISO_FREQ
    component over the last half of the run (the start-up transient has died by then)."""
    cols = _run("iso_tran", dut, corner, kit, run_dir).columns("iso_tran")
    t = cols[:, 0]
    keep = t >= t[-1] / 2
    basis = np.column_stack([np.sin(2 * np.pi * ISO_FREQ * t[keep]), np.cos(2 * np.pi * ISO_FREQ * t[keep]), np.ones(keep.sum())])
    out = {}
    for leg, col in (("p", 1), ("n", 3)):
        coef, *_ = np.linalg.lstsq(basis, cols[keep, col], rcond=None)
        out[leg] = float(-20 * np.log10(np.hypot(coef[0], coef[1]) / TONE_AMP))
    return out


def write_cases(folder: Path, cell: str, corners: tuple[Corner, ...]) -> list[Path]:
    """The generated stimuli: every bench deck at every corner, as it runs (DUT in dut.spice)."""
    written = []
    for corner in corners:
        for bench in STIMULI:
            written.append(write_atomic(folder / corner.name / f"{bench}.cir", deck(bench, cell, corner)))
    return written
