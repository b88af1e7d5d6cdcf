"""Sizing of the MillerOta by hand analysis on measured device parameters (cells/devices.py).

Choices, and why:
- PMOS input pair, bulk on its common source: the inputs must work from the channel's on-state
  common mode (1.65 V) down to its off state (0.275 V, both input resistors grounded). A PMOS
  pair stays saturated there while its drain (the mirror's Vgs) is below Vin + |Vth|; an NMOS
  pair would be cut off. Its own well removes the body effect, which keeps Vsg low at 1.65 V
  on a 3.0 V supply.
- NMOS mirror load at moderate inversion (gm/Id = LOAD_GM_ID) and long L: a low Vgs keeps the pair
  saturated in the off state; long L for first-stage gain and matching.
- Second stage: NMOS common source with a PMOS current source of I2 = SOURCE_OVER_PEAK times the
  peak load current at the design swing, so the driver never starves while the output sources
  that current. The driver runs at the load mirror's Vgs (no systematic offset): its current
  density is read from the table at that Vgs.
- PMOS bias family (bias diode, tail, source) on one finger width, so the ratios are finger counts.
- Miller: Cc = CC_OVER_C1 times the first-stage node capacitance (pole splitting holds), gm1 =
  2 pi GBW Cc with GBW designed at the slowest short corner; Rz = RZ_TIMES_GM6 / gm6 puts the
  zero in the left half plane at every corner, far enough out to leave a two-pole loop.
- Offset: pair and mirror areas from Pelgrom, sigma = A_VT / sqrt(WL), measured A_VT, each side
  taking an equal share of the design sigma.

Hand analysis at each short corner reads every device at its own current density and Vds:
  A1 = gm1 / (gds1 + gds3), A2 = gm6 / (gds6 + gds7 + 1/RL), GBW from the model's 0 dB crossing,
  p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)), zero 1 / (Cc (Rz - 1/gm6)), p3 = 1 / (Rz C1), the mirror
  pole gm3 / Cmir with its zero at twice it; offset sigma^2 = (A_p^2 / W1 L1) + (gm3/gm1)^2 (A_n^2 / W3 L3);
  swing where the output stage's current (I7 less the load current, or I2 plus it) leaves the
  loop gain too small for 3 % of gain; current Ibias + Itail + I2.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from odemux.cells.base import FiguresByRow
from odemux.cells.common import Cmim, Mos, Rppd
from odemux.cells.devices import DevicePoint, MosTable, Passives, mos_table, passives, threshold_mismatch
from odemux.cells.ota import benches
from odemux.cells.ota.cell import FINGER_MULTIPLE, MillerOta
from odemux.errors import ParameterError
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut
from odemux.sim.pool import parallel_map
from odemux.spec import SIGNOFF_SET, current

IBIAS = 20e-6  # A: the reference the bias pin takes
L_PMOS_BIAS = 1.0  # um: bias, tail and source; long enough for output resistance, short for area
PMOS_BIAS_GM_ID = 10.0  # 1/V: Vdsat near 0.2 V, inside the 0.35 V left above a 1.0 V swing at 3.0 V
L_PAIR, PAIR_GM_ID = 2.0, 12.0
L_LOAD, LOAD_GM_ID = 4.0, 10.0
L_DRIVER = 1.0  # um: the driver's gate is the first stage's node capacitance; keep it short
SWING_DESIGN_OVER_LIMIT = 1.25
SOURCE_OVER_PEAK = 1.5
GBW_DESIGN_OVER_LIMIT = 1.3  # at the slowest short corner
CC_OVER_C1 = 5.0
CC_STEP = 0.25e-12  # F
CC_MIN = 1e-12
RZ_TIMES_GM6 = 3.0
RZ_W = 1.0  # um
OFFSET_DESIGN_FRACTION = 0.6  # design 3 sigma at 60 % of the limit: the A_VT estimate is from 100 runs
FINGER_W_MAX = 10.0  # um
MISMATCH_REF_W = 10.0  # um: the A_VT reference device
SWING_SCAN_STEP = 0.005  # V: the hand swing is evaluated on this output grid
SYMBOLS = ("dc_gain", "gbw", "phase_margin", "offset_sigma", "swing_pos", "swing_neg", "off_gain", "current")
UNITS = {"dc_gain": "dB", "gbw": "MHz", "phase_margin": "deg", "offset_sigma": "mV", "swing_pos": "V", "swing_neg": "V",
         "off_gain": "dB", "current": "uA"}
# The sizing report's hand figures that are spec rows, by row name.
ROW_OF = {"dc_gain": "ota.dc_gain", "gbw": "ota.gbw", "phase_margin": "ota.phase_margin", "swing_pos": "ota.swing_pos",
          "swing_neg": "ota.swing_neg", "off_gain": "ota.off_gain"}


@dataclass
class CornerData:
    """What the characterisation benches measured at one corner."""

    corner: Corner
    pmos_bias: MosTable
    pmos_pair: MosTable
    nmos_load: MosTable
    nmos_driver: MosTable
    a_vt_pair: float  # V um
    a_vt_load: float
    passives: Passives


def characterise_corner(job: tuple[Kit, Corner, Path]) -> CornerData:
    kit, corner, root = job
    tables = {
        "pmos_bias": mos_table(kit, corner, "pmos", L_PMOS_BIAS, root / "pmos_bias"),
        "pmos_pair": mos_table(kit, corner, "pmos", L_PAIR, root / "pmos_pair"),
        "nmos_load": mos_table(kit, corner, "nmos", L_LOAD, root / "nmos_load"),
        "nmos_driver": mos_table(kit, corner, "nmos", L_DRIVER, root / "nmos_driver"),
    }
    ref = {}
    for key, polarity, l, table, gm_id in (("pair", "pmos", L_PAIR, "pmos_pair", PAIR_GM_ID), ("load", "nmos", L_LOAD, "nmos_load", LOAD_GM_ID)):
        vds = 1.0
        current_ref = tables[table].density_for_gm_id(gm_id, vds) * MISMATCH_REF_W
        ref[key] = threshold_mismatch(kit, corner, polarity, Mos(MISMATCH_REF_W, l, 2), current_ref, root / f"mismatch_{key}")
    return CornerData(corner, **tables, a_vt_pair=ref["pair"], a_vt_load=ref["load"], passives=passives(kit, corner, RZ_W, root / "passives"))


def _fingers(width: float, multiple: int, finger_max: float = FINGER_W_MAX) -> int:
    return multiple * max(1, math.ceil(width / (multiple * finger_max)))


def _mos(width: float, l: float, grid: float, w_min: float, multiple: int = 2) -> Mos:
    ng = _fingers(width, multiple)
    finger = max(w_min, math.ceil(round(width / ng / grid, 6)) * grid)
    return Mos(w=round(finger * ng, 4), l=l, ng=ng)


def _round_up(value: float, step: float) -> float:
    return math.ceil(round(value / step, 6)) * step


# ---------------------------------------------------------------------------------------------
# Hand analysis of given sizes at one corner
# ---------------------------------------------------------------------------------------------


@dataclass
class Hand:
    """The hand model of one sized OTA at one corner: operating point, small signal, figures."""

    corner: Corner
    points: dict[str, DevicePoint]
    currents: dict[str, float]  # A: bias, tail, source
    caps: dict[str, float]  # F: c1, c2, cmir, cc
    rz: float
    a1: float
    a2: float
    poles: dict[str, float]  # Hz, signed zeros
    figures: dict[str, float]  # in UNITS

    def gain(self, f: np.ndarray | float) -> np.ndarray:
        """The hand model's open-loop gain: two stages, Miller pole splitting, Rz's zero, p3 and the mirror doublet."""
        s = 1j * np.asarray(f)
        p = self.poles
        a0 = self.a1 * self.a2
        return a0 * (1 + s / p["zero"]) * (1 + s / (2 * p["mirror"])) / (
            (1 + s / p["p1"]) * (1 + s / p["p2"]) * (1 + s / p["p3"]) * (1 + s / p["mirror"]))


def pair_point(data: CornerData, cell: MillerOta, id1: float, vcm: float, vgs3: float) -> tuple[DevicePoint, float]:
    """The pair at its current with the gate at vcm and the drain at the mirror's Vgs: (point, source voltage)."""
    vsg = 0.8
    for _ in range(4):  # the pair's Vsd depends on its own Vsg: a few fixed-point steps settle it
        vsd = max(vcm + vsg - vgs3, data.pmos_pair.vds[0])
        vsg = data.pmos_pair.vgs_for(id1, vsd, cell.pair.w)
    return data.pmos_pair.point(vsg, max(vcm + vsg - vgs3, data.pmos_pair.vds[0]), cell.pair.w), vcm + vsg


def _diode(table: MosTable, ids: float, w: float) -> DevicePoint:
    vgs = 0.7
    for _ in range(4):
        vgs = table.vgs_for(ids, vgs, w)
    return table.point(vgs, vgs, w)


def _first_stage(data: CornerData, cell: MillerOta, vdd: float, vcm: float) -> tuple[dict[str, DevicePoint], float]:
    bias = _diode(data.pmos_bias, cell.ibias, cell.bias.w)
    vs = vcm + 0.8
    for _ in range(3):
        tail = data.pmos_bias.point(bias.vgs, max(vdd - vs, data.pmos_bias.vds[0]), cell.tail.w)
        load = _diode(data.nmos_load, tail.ids / 2, cell.load.w)
        pair, vs = pair_point(data, cell, tail.ids / 2, vcm, load.vgs)
    return {"bias": bias, "tail": tail, "load": load, "pair": pair}, tail.ids


def _swing(data: CornerData, cell: MillerOta, vdd: float, a1: float, bias: DevicePoint, op: dict[str, float]) -> tuple[float, float]:
    """Hand swing: scan the output; at each level the source's current (at its Vsd) less the load
    current is the driver's; the driver's gm and gds at that current and Vds give A; the edge is
    where the difference amplifier's incremental gain has moved 3 % from its mid value."""
    beta = op["r_in"] / (op["r_in"] + op["r_fb"])
    g_load = 1 / op["load_res"]

    def gain_at(v: float) -> float | None:
        inn = op["vcm"] + (v - op["vref"]) * op["r_in"] / (2 * (op["r_in"] + op["r_fb"]))
        i_load = (v - op["vref"]) * g_load + (v - inn) / op["r_fb"]
        source = data.pmos_bias.point(bias.vgs, max(vdd - v, data.pmos_bias.vds[0]), cell.source.w)
        i6 = source.ids - i_load
        if i6 <= 0:
            return None
        try:
            driver = data.nmos_driver.at_current(i6, max(v, data.nmos_driver.vds[0]), cell.driver.w)
        except ParameterError:  # the driver cannot carry it at that Vds
            return None
        return a1 * driver.gm / (driver.gds + source.gds + g_load + 1 / op["r_fb"])

    def incremental(a: float) -> float:  # d(out)/d(in) of the loop, relative: T/(1+T)
        t = a * beta
        return t / (1 + t)

    mid = incremental(gain_at(op["vref"]))
    edges = []
    for sign in (1, -1):
        v = op["vref"]
        while True:
            nxt = v + sign * SWING_SCAN_STEP
            if not 0.05 <= nxt <= vdd - 0.05:
                break
            a = gain_at(nxt)
            if a is None or abs(incremental(a) / mid - 1) > benches.SWING_TOLERANCE:
                break
            v = nxt
        edges.append(abs(v - op["vref"]))
    return edges[0], edges[1]


def hand(cell: MillerOta, data: CornerData, op: dict[str, float]) -> Hand:
    c = data.corner
    vdd, vcm, vref = c.vdd, op["vcm"], op["vref"]
    pts, itail = _first_stage(data, cell, vdd, vcm)
    source = data.pmos_bias.point(pts["bias"].vgs, vdd - vref, cell.source.w)
    driver = data.nmos_driver.at_current(source.ids, vref, cell.driver.w)
    pts.update(source=source, driver=driver)
    pair, load = pts["pair"], pts["load"]
    a1 = pair.gm / (pair.gds + load.gds)
    a2 = driver.gm / (driver.gds + source.gds + 1 / op["load_res"])
    cc = data.passives.cmim_farads(cell.cc.w, cell.cc.l)
    rz = data.passives.rppd_ohms(cell.rz.l)
    c1 = driver.cgg + pair.c_drain + load.c_drain
    c2 = op["load_cap"] + driver.c_drain + source.c_drain
    cmir = 2 * load.cgg + pair.c_drain + load.c_drain
    two_pi = 2 * math.pi
    gbw_first_order = pair.gm / (two_pi * cc)
    poles = {
        "p1": gbw_first_order / (a1 * a2),
        "p2": driver.gm * cc / (two_pi * (c1 * c2 + cc * (c1 + c2))),
        "zero": 1 / (two_pi * cc * (rz - 1 / driver.gm)),
        "p3": 1 / (two_pi * rz * c1),
        "mirror": load.gm / (two_pi * cmir),
    }
    model = Hand(c, pts, {"bias": pts["bias"].ids, "tail": itail, "source": source.ids}, {"c1": c1, "c2": c2, "cmir": cmir, "cc": cc},
                 rz, a1, a2, poles, {})
    # 0 dB crossing of the model: bisection on log f (solving the hand equation, not simulating)
    lo, hi = math.log10(gbw_first_order) - 1, math.log10(gbw_first_order) + 1
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(model.gain(10**mid)) > 1 else (lo, mid)
    fu = 10**lo
    phase = math.degrees(np.angle(model.gain(fu)))
    sigma_pair = data.a_vt_pair / math.sqrt(cell.pair.w * cell.pair.l)
    sigma_load = data.a_vt_load / math.sqrt(cell.load.w * cell.load.l)
    sigma = math.hypot(sigma_pair, load.gm / pair.gm * sigma_load)
    swing_pos, swing_neg = _swing(data, cell, vdd, a1, pts["bias"], op)
    model.figures = {
        "dc_gain": 20 * math.log10(a1 * a2),
        "gbw": fu / 1e6,
        "phase_margin": 180 + phase,
        "offset_sigma": sigma * 1e3,
        "swing_pos": swing_pos,
        "swing_neg": swing_neg,
        "off_gain": _off_gain(cell, data, pts, op),
        "current": (pts["bias"].ids + itail + source.ids) * 1e6,
    }
    return model


def _off_gain(cell: MillerOta, data: CornerData, pts: dict[str, DevicePoint], op: dict[str, float]) -> float:
    """Open-loop gain with the inputs at the off state's common mode: the pair's Vsd shrinks to
    (Vin + Vsg) - Vgs(mirror); out still holds vref, now also loaded by R2 (to the inputs' level),
    which takes its current from the driver's share."""
    off_cm = benches.off_state_cm(op)
    pair, _ = pair_point(data, cell, pts["tail"].ids / 2, off_cm, pts["load"].vgs)
    source = pts["source"]
    driver = data.nmos_driver.at_current(source.ids - (op["vref"] - off_cm) / op["r_fb"], op["vref"], cell.driver.w)
    a2 = driver.gm / (driver.gds + source.gds + 1 / op["load_res"] + 1 / op["r_fb"])
    return 20 * math.log10(pair.gm / (pair.gds + pts["load"].gds) * a2)


# ---------------------------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------------------------


def design(data: list[CornerData], kit: Kit, op: dict[str, float], limits: dict[str, float]) -> tuple[MillerOta, list[str]]:
    """Sizes from the typical corner's tables (the first of the short set), with GBW designed at
    the slowest short corner; one pass, no simulation of candidate sizes."""
    typ = data[0]
    pg, ng = kit.pmos_hv, kit.nmos_hv

    # Bias family: one finger width; the bias diode at PMOS_BIAS_GM_ID.
    j_bias = typ.pmos_bias.density_for_gm_id(PMOS_BIAS_GM_ID, 1.0)
    bias = _mos(IBIAS / j_bias, L_PMOS_BIAS, pg.grid, pg.w_min_finger)
    finger = bias.w_finger

    def family(current_a: float) -> Mos:
        ng_dev = 2 * max(1, math.ceil(round(bias.ng * current_a / IBIAS / 2, 6)))  # at least the current asked for
        return Mos(w=round(finger * ng_dev, 4), l=L_PMOS_BIAS, ng=ng_dev)

    # Second stage: I2 from the peak load current at the design swing.
    swing = SWING_DESIGN_OVER_LIMIT * max(limits["ota.swing_pos"], limits["ota.swing_neg"])
    i_peak = swing / op["load_res"] + swing / op["r_fb"]
    source = family(SOURCE_OVER_PEAK * i_peak)
    i2 = IBIAS * source.ng / bias.ng

    # Load mirror and pair: currents follow from gm1, which needs Cc, which needs C1 (the driver).
    # The load's Vgs (at LOAD_GM_ID) sets the driver's density; C1 is mostly the driver's gate.
    j_load = typ.nmos_load.density_for_gm_id(LOAD_GM_ID, 1.0)
    vgs_load = typ.nmos_load.vgs_for(j_load, 1.0, 1.0)
    j_driver = typ.nmos_driver.point(vgs_load, op["vref"], 1.0).ids
    driver = _mos(i2 / j_driver, L_DRIVER, ng.grid, ng.w_min_finger)
    c1_estimate = typ.nmos_driver.point(vgs_load, op["vref"], driver.w).cgg
    cc_farads = max(CC_MIN, _round_up(CC_OVER_C1 * c1_estimate, CC_STEP))
    side = _round_up(math.sqrt(cc_farads / typ.passives.cmim_area), kit.cmim.grid)  # a square, perimeter small
    cc = Cmim(side, side)

    # gm1 for the design GBW at the slowest corner: that corner's Cc and the pair's gm/Id there.
    gbw = GBW_DESIGN_OVER_LIMIT * limits["ota.gbw"] * 1e6
    j_pair = typ.pmos_pair.density_for_gm_id(PAIR_GM_ID, 1.0)
    id1 = 0.0
    for d in data:
        gm_id = d.pmos_pair.point(d.pmos_pair.vgs_for(j_pair, 1.0, 1.0), 1.0, 1.0).gm_id
        id1 = max(id1, 2 * math.pi * gbw * d.passives.cmim_farads(cc.w, cc.l) / gm_id)
    tail = family(2 * id1)
    id1 = IBIAS * tail.ng / bias.ng / 2

    # Offset: each of pair and mirror takes sigma / sqrt(2) of the design sigma.
    sigma_each = OFFSET_DESIGN_FRACTION * limits["ota.offset_3sigma"] * 1e-3 / 3 / math.sqrt(2)
    a_pair = max(d.a_vt_pair for d in data)
    a_load = max(d.a_vt_load for d in data)
    pair_w = max(id1 / j_pair, (a_pair / sigma_each) ** 2 / L_PAIR)
    gm_ratio = LOAD_GM_ID / PAIR_GM_ID
    load_w = max(id1 / j_load, (gm_ratio * a_load / sigma_each) ** 2 / L_LOAD)
    pair = _mos(pair_w, L_PAIR, pg.grid, pg.w_min_finger, FINGER_MULTIPLE["pair"][0])
    load = _mos(load_w, L_LOAD, ng.grid, ng.w_min_finger, FINGER_MULTIPLE["load"][0])

    # The driver at the load's actual Vgs (a wider load sits lower).
    vgs_load = typ.nmos_load.vgs_for(id1, 1.0, load.w)
    driver = _mos(i2 / typ.nmos_driver.point(vgs_load, op["vref"], 1.0).ids, L_DRIVER, ng.grid, ng.w_min_finger)

    # Rz from the driver's gm at the typical corner.
    gm6 = typ.nmos_driver.at_current(i2, op["vref"], driver.w).gm
    rz_l = _round_up(typ.passives.rppd_length(RZ_TIMES_GM6 / gm6), kit.rppd.grid)
    rz = Rppd(RZ_W, max(kit.rppd.l_min, rz_l))
    notes = [
        f"design: swing {swing:.2f} V needs {i_peak * 1e6:.0f} uA into 10k || R2, so I2 = {SOURCE_OVER_PEAK:g} x that = {i2 * 1e6:.0f} uA"
        f" ({source.ng} of the bias diode's {bias.ng} fingers)",
        f"        C1 ~ {c1_estimate * 1e15:.0f} fF, Cc = {CC_OVER_C1:g} x C1 = {cc_farads * 1e12:.2f} pF; GBW {gbw / 1e6:.2f} MHz at the slowest corner"
        f" -> Itail {2 * id1 * 1e6:.1f} uA; Rz = {RZ_TIMES_GM6:g} / gm6",
        f"        offset: 3 sigma designed to {OFFSET_DESIGN_FRACTION:.0%} of the limit, sigma {sigma_each * 1e3:.2f} mV each for pair and mirror"
        f" (A_VT {a_pair * 1e3:.2f} / {a_load * 1e3:.2f} mV um)",
    ]
    cell = MillerOta(pair=pair, load=load, tail=tail, driver=driver, source=source, bias=bias, cc=cc, rz=rz, ibias=IBIAS, kit_name=kit.name)
    return cell, notes


# ---------------------------------------------------------------------------------------------
# The sizing and its report
# ---------------------------------------------------------------------------------------------


@dataclass
class OtaSizing(FiguresByRow):
    row_of = ROW_OF  # not a field: the spec rows among the figures
    cell: MillerOta
    hands: list[Hand]
    simulated: dict[str, dict[str, float]] = field(default_factory=dict)  # corner -> symbol -> value
    a_vt: dict[str, tuple[float, float]] = field(default_factory=dict)  # corner -> (pair, load) mV um
    given: bool = False
    notes: list[str] = field(default_factory=list)  # how the design arrived at its sizes

    def report(self) -> str:
        c = self.cell
        lines = [
            f"MillerOta sizing ({c.kit_name})" + ("   (given sizes, analysed as they are)" if self.given else ""),
            "  PMOS input pair (bulk on its source) for the 0.275 V off-state common mode; NMOS mirror; NMOS common-source",
            "  second stage with a PMOS current source; Miller Cc with Rz in series; PMOS bias diode on ibias (current out of the pin).",
            f"  ibias = {c.ibias * 1e6:g} uA; Cc = {c.cc.w:g} x {c.cc.l:g} um; Rz = rppd {c.rz.w:g} x {c.rz.l:g} um",
        ]
        lines += [f"  {note}" for note in self.notes]
        for name in ("pair", "load", "tail", "driver", "source", "bias"):
            m = getattr(c, name)
            lines.append(f"  {name:<7} W = {m.w:8.3f} um  L = {m.l:g} um  ng = {m.ng}")
        for h in self.hands:
            p = h.points
            lines += [
                "",
                f"  {h.corner.name}: Itail {h.currents['tail'] * 1e6:.2f} uA, I2 {h.currents['source'] * 1e6:.1f} uA; "
                f"gm/Id pair {p['pair'].gm_id:.1f}, load {p['load'].gm_id:.1f}, driver {p['driver'].gm_id:.1f} 1/V; "
                f"Vgs load {p['load'].vgs:.3f} V, pair Vsd {p['pair'].vds:.3f} V",
                f"    A1 {20 * math.log10(h.a1):.1f} dB, A2 {20 * math.log10(h.a2):.1f} dB; Cc {h.caps['cc'] * 1e12:.3f} pF, "
                f"C1 {h.caps['c1'] * 1e15:.0f} fF, C2 {h.caps['c2'] * 1e12:.2f} pF, Rz {h.rz:.0f} ohm (1/gm6 {1 / p['driver'].gm:.0f} ohm)",
                "    poles/zeros (MHz): " + ", ".join(f"{k} {v / 1e6:.3g}" for k, v in h.poles.items())
                + (f"; A_VT pair {self.a_vt[h.corner.name][0]:.2f}, load {self.a_vt[h.corner.name][1]:.2f} mV um" if h.corner.name in self.a_vt else ""),
            ]
        lines += ["", "  hand against simulation at the short corners (gap: sim - hand, or sim/hand - 1 for GBW, offset, current)",
                  f"  {'figure':<14} {'unit':<4} " + " ".join(f"{h.corner.name:>30}" for h in self.hands)]
        for sym in SYMBOLS:
            cells = []
            for h in self.hands:
                hv = h.figures[sym]
                sv = self.simulated.get(h.corner.name, {}).get(sym, math.nan)
                gap = (sv / hv - 1) * 100 if sym in ("gbw", "offset_sigma", "current") else sv - hv
                unit = "%" if sym in ("gbw", "offset_sigma", "current") else ""
                cells.append(f"{hv:8.2f} / {sv:8.2f} ({gap:+6.1f}{unit})")
            lines.append(f"  {sym:<14} {UNITS[sym]:<4} " + " ".join(f"{x:>30}" for x in cells))
        return "\n".join(lines) + "\n"


def _simulate(job: tuple[Kit, Corner, MillerOta, Path]) -> dict[str, float]:
    """The sizing's own check, read straight from the benches behind each hand figure (not from
    the chain's measure, which this check must stay independent of), and a 40-run offset Monte Carlo."""
    kit, corner, cell, root = job
    dut = Dut(cell.name, cell.spice(), {"ibias": cell.ibias})
    ol = benches.open_loop(dut, corner, kit, root / "ol_ac")
    _, phase_margin = benches.loop_gain(dut, corner, kit, root / "probe").crossing()
    swing = benches.swing(dut, corner, kit, root / "swing_dc")
    off = benches.off_gain(dut, corner, kit, root / "off_ac")
    spec = current()
    offsets = benches.monte_carlo_offsets(dut, corner, kit, root / "mc", "follower", 0, spec.monte_carlo.runs, spec.monte_carlo.seed)
    return {"dc_gain": ol.dc_gain_db, "gbw": ol.crossing()[0] / 1e6, "phase_margin": phase_margin, "swing_pos": swing.positive,
            "swing_neg": swing.negative, "off_gain": off["gain_db"], "offset_sigma": float(np.std(offsets, ddof=1) * 1e3),
            "current": swing.supply_current * 1e6}


def size_ota(run_root: Path, workers: int | None = None, given: MillerOta | None = None) -> OtaSizing:
    spec = current()
    kit = spec.kit()
    op = benches.operating()
    corners = spec.corner_set(SIGNOFF_SET)
    folders = [run_root / c.name for c in corners]
    data = parallel_map(characterise_corner, [(kit, c, f) for c, f in zip(corners, folders)], workers, "sizing: device characterisation")
    limits = {name: row.limit for name, row in spec.rows_for("ota").items()}
    cell, notes = (given, []) if given else design(data, kit, op, limits)
    sizing = OtaSizing(cell, [hand(cell, d, op) for d in data], given=given is not None, notes=notes,
                       a_vt={d.corner.name: (d.a_vt_pair * 1e3, d.a_vt_load * 1e3) for d in data})
    sims = parallel_map(_simulate, [(kit, c, cell, f / "check") for c, f in zip(corners, folders)], workers, "sizing: hand against simulation")
    sizing.simulated = {c.name: s for c, s in zip(corners, sims)}
    return sizing
