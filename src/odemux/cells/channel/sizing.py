"""Sizing of the Channel by hand analysis: the blocks as published, the resistors designed here.

Choices, and why:
- The switch and the OTA are the published (characterised or signed-off) blocks: views/<cell>/
  holds their params. The channel re-sizes neither; it analyses them in its own loop.
- R1 and R2 are chains of one rppd unit (R2 = r_fb / r_in units, R1 one unit), so the gain
  R2/R1 holds over the sheet, head and temperature corners; each unit is unbent (b=0). Its length
  comes from the rppd sheet and head resistance measured at the unit's width (cells/devices.py).
- The unit's width is set by matching: with the switch off the OTA's inputs sit at vref R1/(R1+R2)
  and the ratio mismatch of R2/R1 against R4/R3 moves the output by vref G/(1+G) (b - a), where
  a, b are the two ratios' relative errors, sigma(b - a) = sigma_u sqrt(2 (1 + 1/n)) for n units
  in R2. Together with the OTA's offset times the noise gain 1 + G, the off level's 3 sigma is
  held to OFF_SPREAD_FRACTION of its limit; sigma_u ~ 1/width at a fixed resistance.

Hand analysis at each short corner (OTA hand model of cells/ota/sizing.py, switch triode model):
  gain = R2 / (R1 + Ron) / (1 + 1/(A0 beta)), beta = (R1 + Ron) / (R1 + Ron + R2);
  loop gain T(f) = A(f) beta / (1 + j 2 pi f Cin (R1 + Ron) || R2), Cin the pair's gate;
  input offset sigma = (1 + G)/G sigma_OTA (the resistor term vanishes with the inputs at vref);
  off level: the driver's current falls by (vref - v_off)/R2 when the inputs drop to v_off, its
  Vgs by dVgs, which the first stage supplies: (1 + G) dVgs / A1(off);
  switched gain = gain x on-time / frame; phase error 0 (the channels are one circuit, and the
  slot's position moves only the sampling's harmonics, not the tone).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from odemux.cells.channel import benches
from odemux.cells.channel.cell import Channel
from odemux.cells.base import FiguresByRow
from odemux.cells.common import RppdChain, from_params
from odemux.cells.devices import Passives, passives, rppd_mismatch
from odemux.cells.ota.cell import MillerOta
from odemux.cells.ota.sizing import CornerData, Hand, characterise_corner, hand, pair_point
from odemux.cells.switch.cell import SwitchPair
from odemux.cells.switch.sizing import Triode, characterize
from odemux.errors import ParameterError, SpecError
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut
from odemux.sim.pool import parallel_map
from odemux.spec import SIGNOFF_SET, current

OFF_SPREAD_FRACTION = 0.9  # the off level's 3 sigma over mismatch, against its limit
REF_W = 1.0  # um: the unit width at which the rppd mismatch is measured
WIDTH_STEP = 0.5  # um: unit widths come in these steps
SYMBOLS = ("gain", "phase_margin", "crossover", "offset_sigma", "off_level", "off_sigma", "current")  # in the table
UNITS = {"gain": "V/V", "phase_margin": "deg", "crossover": "MHz", "offset_sigma": "mV", "off_level": "mV", "off_sigma": "mV",
         "current": "mA", "switched_gain": "V/V"}
RELATIVE = ("crossover", "offset_sigma", "off_sigma", "current")  # gaps shown in %
ROW_OF = {"gain": "channel.gain_low", "phase_margin": "channel.phase_margin", "off_level": "channel.off_level",
          "current": "channel.supply_current"}
PUBLISHED = {"switch": SwitchPair, "ota": MillerOta, "channel": Channel}


def published_cell(name: str) -> SwitchPair | MillerOta | Channel:
    """The cell as published in views/<name>/ (its params file), validated like any cell."""
    root = current().root
    if root is None:
        raise SpecError(f"the published {name} is read from views/{name}/: run inside an odemux checkout, or pass --params")
    files = sorted((root / "views" / name).glob("*.params.yaml"))
    if len(files) != 1:
        raise SpecError(f"views/{name}/ must hold exactly one params file (the published {name}); found {[f.name for f in files]}")
    return from_params(PUBLISHED[name], yaml.safe_load(files[0].read_text()), str(files[0]))


@dataclass
class CornerInputs:
    """What the characterisation benches measured at one corner for the channel's hand analysis."""

    corner: Corner
    ota: CornerData
    series: Triode  # the series switch at the common mode
    unit: Passives  # rppd at the unit width


@dataclass
class ChannelHand:
    corner: Corner
    r1: float
    r2: float
    ron: float
    ota: Hand
    c_in: float
    figures: dict[str, float]


def _loop_crossing(ota: Hand, beta: float, c_in: float, r_node: float) -> tuple[float, float]:
    """(0 dB crossing in Hz, phase margin in deg) of T(f) = A(f) beta / (1 + j 2 pi f Cin R), by bisection on log f."""
    def t(f: float) -> complex:
        return complex(ota.gain(f)) * beta / (1 + 2j * math.pi * f * c_in * r_node)

    lo, hi = 3.0, 9.0
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(t(10**mid)) > 1 else (lo, mid)
    fu = 10**lo
    return fu, 180 + math.degrees(np.angle(t(fu)))


def channel_hand(cell: Channel, data: CornerInputs, op: dict[str, float], sigma_unit: float) -> ChannelHand:
    """The channel's hand figures at one corner; `sigma_unit` is one rppd unit's relative mismatch."""
    mux = current().multiplex
    g = benches.gain(op)
    r1 = cell.r_in.segments * data.unit.rppd_ohms(cell.r_in.l)
    r2 = cell.r_fb.segments * data.unit.rppd_ohms(cell.r_fb.l)
    ron = data.series.ron(cell.switch.series)
    ota = hand(cell.ota, data.ota, op)
    a0 = ota.a1 * ota.a2
    beta = (r1 + ron) / (r1 + ron + r2)
    closed = r2 / (r1 + ron) / (1 + 1 / (a0 * beta))
    c_in = ota.points["pair"].cgg
    fu, pm = _loop_crossing(ota, beta, c_in, (r1 + ron) * r2 / (r1 + ron + r2))
    sigma_ota = ota.figures["offset_sigma"]  # mV
    # Off state: the inputs drop to vref R1/(R1+R2); R2 then draws its current from out.
    off_cm = op["vref"] * r1 / (r1 + r2)
    pts = ota.points
    i_on = pts["source"].ids
    i_off = i_on - (op["vref"] - off_cm) / r2
    d_vgs = data.ota.nmos_driver.vgs_for(i_off, op["vref"], cell.ota.driver.w) - data.ota.nmos_driver.vgs_for(i_on, op["vref"], cell.ota.driver.w)
    pair_off, _ = pair_point(data.ota, cell.ota, pts["tail"].ids / 2, off_cm, pts["load"].vgs)
    a1_off = pair_off.gm / (pair_off.gds + pts["load"].gds)
    figures = {
        "gain": closed,
        "phase_margin": pm,
        "crossover": fu / 1e6,
        "offset_sigma": (1 + g) / g * sigma_ota,
        "off_level": (1 + g) * abs(d_vgs) / a1_off * 1e3,
        "current": ota.figures["current"] / 1e3,
        "switched_gain": closed * mux.on_time / mux.frame,
        "off_sigma": off_sigma(sigma_ota, sigma_unit, cell.r_fb.segments, op),
    }
    return ChannelHand(data.corner, r1, r2, ron, ota, c_in, figures)


def off_sigma(sigma_ota_mv: float, sigma_unit: float, segments: int, op: dict[str, float]) -> float:
    """The off level's sigma over mismatch (mV): the OTA's offset times the noise gain, and the
    resistor ratios' mismatch times vref G/(1+G)."""
    g = benches.gain(op)
    ratio = sigma_unit * math.sqrt(2 * (1 + 1 / segments))
    return math.hypot((1 + g) * sigma_ota_mv, op["vref"] * g / (1 + g) * ratio * 1e3)


def _characterise(job: tuple[Kit, Corner, Channel | None, float, Path]) -> CornerInputs:
    kit, corner, cell, unit_w, root = job
    ota = characterise_corner((kit, corner, root / "ota"))
    series = cell.switch.series
    return CornerInputs(corner, ota, characterize(kit, corner, benches.operating()["vcm"], series.l, root / "switch"),
                        passives(kit, corner, unit_w, root / "rppd_unit"))


def _simulate(job: tuple[Kit, Corner, Channel, Path]) -> dict[str, float]:
    """The sizing's own check, read straight from the per-corner benches behind each hand figure
    (not from the chain's measure, which this check must stay independent of), and a Monte Carlo
    at this corner."""
    kit, corner, cell, root = job
    dut = Dut(cell.name, cell.spice() + cell.loop_spice(), {"ibias": cell.ota.ibias})
    on = benches.on_state(dut, corner, kit, root / "on_ac")
    crossover, phase_margin = benches.loop_gain(dut, corner, kit, root / "probe").crossing()
    off = benches.off_level(dut, corner, kit, root / "off_dc")
    spec = current()
    mc = benches.monte_carlo_figures(dut, corner, kit, root / "mc", spec.monte_carlo.runs, spec.monte_carlo.seed, workers=1)
    return {"gain": on["gain"], "phase_margin": phase_margin, "crossover": crossover / 1e6, "offset_sigma": mc["sigma"],
            "off_level": abs(off) * 1e3, "off_sigma": mc["off_sigma"], "current": on["supply_current"] * 1e3}


@dataclass
class ChannelSizing(FiguresByRow):
    row_of = ROW_OF  # not a field: the spec rows among the figures
    cell: Channel
    hands: list[ChannelHand]
    sigma_unit: dict[str, float]  # corner -> relative sigma of one unit at the chosen size
    simulated: dict[str, dict[str, float]] = field(default_factory=dict)
    given: bool = False
    notes: list[str] = field(default_factory=list)

    def report(self) -> str:
        c = self.cell
        lines = [
            f"Channel sizing ({c.kit_name})" + ("   (given sizes, analysed as they are)" if self.given else ""),
            f"  switch: published {c.switch.name}, series W = {c.switch.series.w:g} um L = {c.switch.series.l:g} um,"
            f" shunt W = {c.switch.shunt.w:g} um",
            f"  OTA: published {c.ota.name}, ibias {c.ota.ibias * 1e6:g} uA",
            f"  R1 = R3: {c.r_in.segments} x rppd {c.r_in.w:g} x {c.r_in.l:g} um; R2 = R4: {c.r_fb.segments} x rppd {c.r_fb.w:g} x {c.r_fb.l:g} um (b=0)",
        ]
        lines += [f"  {note}" for note in self.notes]
        for h in self.hands:
            lines.append(f"  {h.corner.name}: R1 {h.r1:.0f} ohm, R2 {h.r2:.0f} ohm, Ron {h.ron:.1f} ohm, A0 {20 * math.log10(h.ota.a1 * h.ota.a2):.1f} dB,"
                         f" Cin {h.c_in * 1e15:.0f} fF, unit sigma {self.sigma_unit.get(h.corner.name, math.nan) * 100:.3f} %")
        lines += ["", "  hand against simulation at the short corners (gap: sim - hand, or sim/hand - 1 in %)",
                  f"  {'figure':<14} {'unit':<4} " + " ".join(f"{h.corner.name:>30}" for h in self.hands)]
        for sym in SYMBOLS:
            cells = []
            for h in self.hands:
                hv = h.figures.get(sym, math.nan)
                sv = self.simulated.get(h.corner.name, {}).get(sym, math.nan)
                rel = sym in RELATIVE
                gap = (sv / hv - 1) * 100 if rel else sv - hv
                cells.append(f"{hv:8.3f} / {sv:8.3f} ({gap:+6.1f}{'%' if rel else ''})")
            lines.append(f"  {sym:<14} {UNITS[sym]:<4} " + " ".join(f"{x:>30}" for x in cells))
        lines += [
            "  (off_level: the hand term is the driver's Vgs shift alone, an upper estimate; the simulated level also holds",
            "   the pair's and the mirror's own systematic terms, of either sign, and so sits below it. The switched gain's hand",
            "   value, gain x on-time / frame, stands beside the four-slot bench in the datasheet's four-slot table.)",
        ]
        return "\n".join(lines) + "\n"


def _unit(kit: Kit, data: Passives, ohms: float) -> RppdChain:
    length = math.ceil(round(data.rppd_length(ohms) / kit.rppd.grid, 6)) * kit.rppd.grid
    return RppdChain(data.rppd_w, round(length, 4), 1)


def size_channel(run_root: Path, workers: int | None = None, given: Channel | None = None) -> ChannelSizing:
    spec = current()
    kit = spec.kit()
    op = benches.operating()
    corners = spec.corner_set(SIGNOFF_SET)
    segments = op["r_fb"] / op["r_in"]
    if abs(segments - round(segments)) > 1e-9:
        raise SpecError(f"{spec.file}: operating.channel r_fb / r_in = {segments:g} must be a whole number (R2 is built of R1's units)")
    segments = int(round(segments))
    notes: list[str] = []
    if given is None:
        switch, ota = published_cell("switch"), published_cell("ota")
        # The unit's width from matching: measure a reference unit, then scale sigma as 1/width.
        ref_data = passives(kit, corners[0], REF_W, run_root / "rppd_ref")
        ref = _unit(kit, ref_data, op["r_in"])
        sigma_ref = rppd_mismatch(kit, corners[0], ref.w, ref.l, run_root / "rppd_ref_mismatch")
        ota_data = characterise_corner((kit, corners[0], run_root / "ota_typ"))
        sigma_ota = hand(ota, ota_data, op).figures["offset_sigma"]
        budget = OFF_SPREAD_FRACTION * spec.rows["channel.off_level"].limit / 3
        g = benches.gain(op)
        room = budget**2 - ((1 + g) * sigma_ota) ** 2
        if room <= 0:
            raise ParameterError(f"the OTA's offset alone ({(1 + g) * sigma_ota:.2f} mV sigma at the output) leaves no room in the off level's budget")
        sigma_target = math.sqrt(room) / (op["vref"] * g / (1 + g) * math.sqrt(2 * (1 + 1 / segments)) * 1e3)
        width = max(REF_W, math.ceil(round(REF_W * sigma_ref / sigma_target / WIDTH_STEP, 6)) * WIDTH_STEP)
        unit_data = passives(kit, corners[0], width, run_root / "rppd_unit")
        unit = _unit(kit, unit_data, op["r_in"])
        cell = Channel(switch, ota, RppdChain(unit.w, unit.l, 1), RppdChain(unit.w, unit.l, segments), kit_name=kit.name)
        notes = [f"design: unit of {op['r_in'] / 1e3:g} kOhm; at {REF_W:g} um wide ({ref.l:g} um) one unit's sigma is {sigma_ref * 100:.3f} %;"
                 f" the off level's 3 sigma at {OFF_SPREAD_FRACTION:.0%} of {spec.rows['channel.off_level'].limit:g} mV with the OTA's hand sigma"
                 f" {sigma_ota:.3f} mV needs {sigma_target * 100:.3f} % -> {width:g} um wide, {unit.l:g} um long"]
    else:
        cell = given
    folders = [run_root / c.name for c in corners]
    data = parallel_map(_characterise, [(kit, c, cell, cell.r_in.w, f) for c, f in zip(corners, folders)], workers,
                        "sizing: device characterisation")
    sigma_unit = {c.name: rppd_mismatch(kit, c, cell.r_in.w, cell.r_in.l, f / "rppd_mismatch") for c, f in zip(corners, folders)}
    hands = [channel_hand(cell, d, op, sigma_unit[d.corner.name]) for d in data]
    sizing = ChannelSizing(cell, hands, sigma_unit, given=given is not None, notes=notes)
    sims = parallel_map(_simulate, [(kit, c, cell, f / "check") for c, f in zip(corners, folders)], workers, "sizing: hand against simulation")
    sizing.simulated = {c.name: s for c, s in zip(corners, sims)}
    return sizing
