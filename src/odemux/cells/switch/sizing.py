"""Sizing of the SwitchPair by hand analysis on measured device parameters.

Series switch: in triode with a small drop, rds = 1/(KP (W/L) (Vgs - Vth)). KP and Vth of
sg13_hv_nmos are measured by the characterisation bench (benches/kit/nmos_char.cir) at the
switch's own bias: source at the input level with the body at vss (so the body effect is in Vth)
and the gate at VDD. They are the slope and intercept of gds(Vgs) fitted +-0.1 V around the
operating Vgs, so the hand formula is the local linearisation at the point it predicts.
The worst input level is the top of the swing (least overdrive, most body effect); the series
width is set so hand Ron there meets the design target at the worst corner of the short set.

Shunt: off-state coupling from input to output is a current into the output node, Y * vin, since
the coupling impedance is far above R1. Without shunts the node is R1, so the simulated isolation
without shunts gives the device's own Y = 10^(-iso/20) / R1. The layout adds the capacitance
C_io between the input and output straps (interleaved source and drain fingers: about
proportional to W), taken from a Magic extraction of the first layout: Y += 2 pi f C_io. With the
shunt on, the node is R1 || Rsh, so R1 || Rsh = 10^(-target/20) / Y sets Rsh, and the shunt's
width follows from the same rds formula at Vgs = VDD, source at vss.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from odemux.cells.common import Mos
from odemux.cells.switch import benches
from odemux.cells.switch.cell import SwitchPair
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut, bench_template, corner_fields, fill, run_deck
from odemux.sim.pool import parallel_map
from odemux.spec import SIGNOFF_SET, current

# Size Ron for 80 % of its limit: near threshold at the slow corner Ron moves about 6 % per
# 10 mV of Vth, and the layout adds strap resistance.
RON_DESIGN_FRACTION = 0.8
# Isolation target 20 dB past its limit: layout coupling between the input and output straps
# adds to the device's own capacitance, and the shunt costs little in-band.
ISO_DESIGN_MARGIN_DB = 20.0
R1 = 10e3  # the difference amplifier's input resistor that loads each output
FINGER_W_MAX = 10.0  # um per finger: keeps a wide device a row of short fingers
FINGER_W_MIN = 2.0  # um per finger: the layout runs a source and a drain strap across every finger
CHAR_W = 10.0  # um, one finger of the characterisation device
FIT_HALF_WINDOW = 0.1  # V around the operating Vgs


@dataclass(frozen=True)
class Triode:
    """Measured triode parameters at one bias: gds = KP (W/L) (Vgs - Vth)."""

    kp: float  # A/V^2
    vth: float  # V
    vgs: float  # V, the operating gate-source voltage

    @property
    def vov(self) -> float:
        return self.vgs - self.vth

    def ron(self, mos: Mos) -> float:
        return 1.0 / (self.kp * (mos.w / mos.l) * self.vov)

    def width_for(self, ron: float, l: float) -> float:
        return l / (self.kp * self.vov * ron)


def characterize(kit: Kit, corner: Corner, vsource: float, l: float, run_dir: Path) -> Triode:
    vgs = corner.vdd - vsource
    deck = fill(
        bench_template("kit", "nmos_char"),
        dict(corner_fields(corner), w=CHAR_W, l=l, vsource=vsource, vg_start=vsource, vg_stop=corner.vdd + 0.3),
    )
    cols = run_deck(deck, run_dir, kit).columns("gds")
    vg_sweep, gds = cols[:, 0] - vsource, cols[:, 1]
    window = np.abs(vg_sweep - vgs) <= FIT_HALF_WINDOW + 1e-9
    slope, intercept = np.polyfit(vg_sweep[window], gds[window], 1)
    return Triode(kp=slope / (CHAR_W / l), vth=-intercept / slope, vgs=vgs)


def mos_for_width(width: float, l: float, kit: Kit) -> Mos:
    """Smallest even-finger device of at least `width`, fingers no wider than FINGER_W_MAX."""
    grid = kit.nmos_hv.grid
    ng = 2 * max(1, math.ceil(width / (2 * FINGER_W_MAX)))
    finger = max(kit.nmos_hv.w_min_finger, FINGER_W_MIN, math.ceil(round(width / ng / grid, 6)) * grid)
    return Mos(w=round(finger * ng, 4), l=l, ng=ng)


@dataclass
class CornerSizing:
    corner: Corner
    series_mid: Triode  # input at VCM
    series_top: Triode  # input at VCM + SWING
    shunt: Triode
    iso_no_shunt_db: float
    ron_sim_mid: float = math.nan
    ron_sim_top: float = math.nan
    iso_sim_db: float = math.nan


def coupling_admittance(iso_no_shunt_db: float, c_io: float) -> float:
    """|Y| (A/V) of the input-to-output coupling at the isolation frequency: device plus layout."""
    return 10 ** (-iso_no_shunt_db / 20) / R1 + 2 * math.pi * benches.ISO_FREQ * c_io


def shunt_resistance_for(iso_target_db: float, admittance: float) -> float:
    """Largest Rsh that keeps (R1 || Rsh) * Y at the target; inf when R1 alone is enough."""
    node = 10 ** (-iso_target_db / 20) / admittance
    return math.inf if node >= R1 else 1 / (1 / node - 1 / R1)


@dataclass
class SwitchSizing:
    cell: SwitchPair
    ron_target: float
    iso_target_db: float
    c_io: float  # F, layout coupling input to output per leg (0 before a layout exists)
    corners: list[CornerSizing] = field(default_factory=list)
    given: bool = False  # sizes taken as given (a params file) and analysed, not chosen

    def hand_iso_db(self, c: CornerSizing, with_layout: bool = True) -> float:
        """Hand isolation with the shunt: of the schematic, or with the layout's C_io added."""
        rsh = c.shunt.ron(self.cell.shunt)
        node = 1 / (1 / R1 + 1 / rsh)
        return -20 * math.log10(coupling_admittance(c.iso_no_shunt_db, self.c_io if with_layout else 0.0) * node)

    def hand_figures(self) -> dict[str, dict[str, float]]:
        """Hand-analysis value of each spec row per corner, for comparison with the benches."""
        return {
            c.corner.name: {"switch.ron": c.series_top.ron(self.cell.series), "switch.isolation": self.hand_iso_db(c)}
            for c in self.corners
        }

    def simulated_figures(self) -> dict[str, dict[str, float]]:
        """The sizing's simulation of the same figures: worse leg's Ron at the top input level, schematic isolation."""
        return {c.corner.name: {"switch.ron": c.ron_sim_top, "switch.isolation": c.iso_sim_db} for c in self.corners}

    def report(self) -> str:
        s, h = self.cell.series, self.cell.shunt
        lines = [
            f"SwitchPair sizing ({self.cell.kit_name})",
            f"  targets: Ron <= {self.ron_target:.1f} ohm, isolation >= {self.iso_target_db:.1f} dB at {benches.ISO_FREQ / 1e6:g} MHz",
            f"  series: W = {s.w:g} um, L = {s.l:g} um, ng = {s.ng}   shunt: W = {h.w:g} um, L = {h.l:g} um, ng = {h.ng}"
            + ("   (given sizes, analysed as they are)" if self.given else ""),
            f"  layout coupling input to output per leg (Magic extraction): C_io = {self.c_io * 1e15:.2f} fF",
            "",
            "  corner                 vin   KP uA/V2  Vth V   Vov V   Ron hand  Ron sim",
        ]
        for c in self.corners:
            for vin, tri, sim in ((benches.VCM, c.series_mid, c.ron_sim_mid), (benches.VCM + benches.SWING, c.series_top, c.ron_sim_top)):
                lines.append(
                    f"  {c.corner.name:<20} {vin:5.2f}  {tri.kp * 1e6:8.1f}  {tri.vth:6.3f}  {tri.vov:6.3f}  {tri.ron(s):8.2f}  {sim:7.2f}"
                )
        lines += [
            "",
            "  isolation in dB; the schematic has no C_io: compare 'hand +C_io' with the extracted results",
            "  corner                 Rsh hand  no shunt  hand sch  sim sch  hand +C_io",
        ]
        for c in self.corners:
            lines.append(
                f"  {c.corner.name:<20} {c.shunt.ron(h):9.1f}  {c.iso_no_shunt_db:8.2f}  {self.hand_iso_db(c, False):8.2f}"
                f"  {c.iso_sim_db:7.2f}  {self.hand_iso_db(c):10.2f}"
            )
        return "\n".join(lines) + "\n"


def _characterize_corner(job: tuple[Kit, Corner, float, Path]) -> CornerSizing:
    kit, corner, l, root = job
    return CornerSizing(
        corner=corner,
        series_mid=characterize(kit, corner, benches.VCM, l, root / "char_series_mid"),
        series_top=characterize(kit, corner, benches.VCM + benches.SWING, l, root / "char_series_top"),
        shunt=characterize(kit, corner, 0.0, l, root / "char_shunt"),
        iso_no_shunt_db=math.nan,
    )


def _iso_no_shunt(job: tuple[Kit, Corner, SwitchPair, Path]) -> float:
    kit, corner, cell, root = job
    return benches.isolation_ac(Dut(cell.name, cell.spice(with_shunts=False)), corner, kit, root / "iso_no_shunt")["worst"]


def _verify(job: tuple[Kit, Corner, SwitchPair, Path]) -> tuple[np.ndarray, float]:
    kit, corner, cell, root = job
    dut = Dut(cell.name, cell.spice())
    _, curve = benches.ron_dc(dut, corner, kit, root / "ron_dc")
    return curve, benches.isolation_ac(dut, corner, kit, root / "iso_ac")["worst"]


def size_switch(run_root: Path, workers: int | None = None, c_io: float = 0.0, given: SwitchPair | None = None) -> SwitchSizing:
    """Size the cell at the spec's short corners; `c_io` is the layout's input-to-output coupling
    once a layout exists. With `given`, analyse exactly those sizes instead of choosing them."""
    spec = current()
    kit = spec.kit()
    table = spec.rows_for("switch")
    ron_target = RON_DESIGN_FRACTION * table["switch.ron"].limit
    iso_target = table["switch.isolation"].limit + ISO_DESIGN_MARGIN_DB
    l = given.series.l if given else kit.nmos_hv.l_min  # shortest channel: least Ron and least C per siemens
    corners = spec.corner_set(SIGNOFF_SET)
    folders = [run_root / c.name for c in corners]

    sized = parallel_map(_characterize_corner, [(kit, c, l, f) for c, f in zip(corners, folders)], workers, "sizing: device characterisation")
    series = given.series if given else mos_for_width(max(c.series_top.width_for(ron_target, l) for c in sized), l, kit)

    # The shunt does not change the off-state coupling it is sized against; any legal one will do here.
    probe = SwitchPair(series=series, shunt=mos_for_width(0, l, kit), kit_name=kit.name)
    iso_open = parallel_map(_iso_no_shunt, [(kit, c, probe, f) for c, f in zip(corners, folders)], workers, "sizing: isolation without shunts")
    shunt_width = 0.0
    for c, iso in zip(sized, iso_open):
        c.iso_no_shunt_db = iso
        rsh = shunt_resistance_for(iso_target, coupling_admittance(iso, c_io))
        shunt_width = max(shunt_width, c.shunt.width_for(rsh, l) if math.isfinite(rsh) else 0.0)
    cell = given or SwitchPair(series=series, shunt=mos_for_width(shunt_width, l, kit), kit_name=kit.name)

    sizing = SwitchSizing(cell=cell, ron_target=ron_target, iso_target_db=iso_target, c_io=c_io, corners=sized, given=given is not None)
    checks = parallel_map(_verify, [(kit, c.corner, cell, f) for c, f in zip(sized, folders)], workers, "sizing: hand against simulation")
    for c, (curve, iso) in zip(sized, checks):
        ron_worst_leg = np.maximum(curve[:, 1], curve[:, 2])
        c.ron_sim_mid = float(np.interp(benches.VCM, curve[:, 0], ron_worst_leg))
        c.ron_sim_top = float(np.interp(benches.VCM + benches.SWING, curve[:, 0], ron_worst_leg))
        c.iso_sim_db = iso
    return sizing
