"""Device parameters for hand analysis, measured by characterisation benches (benches/kit/):

- MosTable: ids, gm, gds, cgg, cgdol, cjd and vth of one HV MOS per micrometre of width over a
  grid of |Vgs| and |Vds| (source and bulk together). Hand analysis reads a device at its current
  density and its Vds: the gm/Id way of sizing, on the kit's own model.
- threshold mismatch A_VT (mV um) of a device from a small Monte Carlo of two equal devices.
- rppd sheet (ohm per um of length at one width) and head resistance, and the mismatch of one
  rppd unit from a small Monte Carlo of two equal units; cmim area and perimeter density.
Every number here comes from a simulation of the kit's models at the corner asked for.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from odemux.cells.common import Mos
from odemux.errors import ParameterError
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import bench_template, corner_fields, fill, run_deck

QUANTITIES = ("ids", "gm", "gds", "cgg", "cgdol", "cjd", "vth")
CHAR_W, CHAR_NG = 10.0, 2  # um: the characterisation device (two fingers share a drain, like the cells)
VGS_STOP, VGS_STEP = 2.0, 0.01
VDS_START, VDS_STOP, VDS_STEP = 0.05, 3.6, 0.05  # up to the highest supply
MISMATCH_RUNS = 100  # enough for sigma within about 15 % (1/sqrt(2 N) at 2 sigma)
MISMATCH_SEED = 4242


@dataclass(frozen=True)
class DevicePoint:
    """One device at its operating point (absolute values; a PMOS reads like an NMOS)."""

    vgs: float
    vds: float
    ids: float
    gm: float
    gds: float
    cgg: float
    cgdol: float
    cjd: float
    vth: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.ids

    @property
    def c_drain(self) -> float:
        """Capacitance the drain adds to its node: junction and gate-drain overlap."""
        return self.cjd + self.cgdol


@dataclass(frozen=True)
class MosTable:
    """Per-um values over the (|Vds| row, |Vgs| column) grid of one device type, L and corner."""

    model: str
    l: float
    corner: str
    vgs: np.ndarray  # (n_vgs,)
    vds: np.ndarray  # (n_vds,)
    per_um: dict[str, np.ndarray]  # quantity -> (n_vds, n_vgs); vth is not per um

    def _rows(self, vds: float) -> tuple[int, int, float]:
        if not self.vds[0] <= vds <= self.vds[-1]:
            raise ParameterError(f"|Vds| = {vds:.3f} V is outside the {self.model} table ({self.vds[0]:g} to {self.vds[-1]:g} V)")
        j = int(min(np.searchsorted(self.vds, vds, side="right") - 1, len(self.vds) - 2))
        return j, j + 1, (vds - self.vds[j]) / (self.vds[j + 1] - self.vds[j])

    def _row(self, quantity: str, vds: float) -> np.ndarray:
        j0, j1, t = self._rows(vds)
        return (1 - t) * self.per_um[quantity][j0] + t * self.per_um[quantity][j1]

    def point(self, vgs: float, vds: float, w: float) -> DevicePoint:
        """Device of width w (um) at |Vgs|, |Vds|."""
        values = {q: float(np.interp(vgs, self.vgs, self._row(q, vds))) for q in QUANTITIES}
        scaled = {q: v * (1.0 if q == "vth" else w) for q, v in values.items()}
        return DevicePoint(vgs=vgs, vds=vds, **scaled)

    def vgs_for(self, ids: float, vds: float, w: float) -> float:
        """|Vgs| that carries `ids` in width w at |Vds| (Id rises monotonically with Vgs)."""
        density = self._row("ids", vds)
        target = ids / w
        if not density[1] < target < density[-1]:
            raise ParameterError(f"{self.model} L={self.l}: {target * 1e6:.4g} uA/um is outside the table at |Vds| = {vds:.2f} V")
        return float(np.interp(math.log(target), np.log(np.maximum(density, 1e-30)), self.vgs))

    def at_current(self, ids: float, vds: float, w: float) -> DevicePoint:
        return self.point(self.vgs_for(ids, vds, w), vds, w)

    def density_for_gm_id(self, gm_id: float, vds: float) -> float:
        """Current per um (A/um) at which the device has this gm/Id (gm/Id falls as Vgs rises)."""
        ids, gm = self._row("ids", vds), self._row("gm", vds)
        on = ids > 1e-13
        ratio = gm[on] / ids[on]
        if not ratio.min() < gm_id < ratio.max():
            raise ParameterError(f"{self.model} L={self.l}: gm/Id = {gm_id} is outside its range {ratio.min():.1f} to {ratio.max():.1f} 1/V")
        order = np.argsort(ratio)
        return float(math.exp(np.interp(gm_id, ratio[order], np.log(ids[on][order]))))


def mos_table(kit: Kit, corner: Corner, polarity: str, l: float, run_dir: Path) -> MosTable:
    """Characterise one device type and length at `corner`."""
    limits = kit.pmos_hv if polarity == "pmos" else kit.nmos_hv
    sign = -1 if polarity == "pmos" else 1
    deck = fill(bench_template("kit", "mos_op"), dict(
        corner_fields(corner), model=limits.model, w=CHAR_W, l=l, ng=CHAR_NG,
        vgs_stop=sign * VGS_STOP, vgs_step=sign * VGS_STEP,
        vds_start=sign * VDS_START, vds_stop=sign * VDS_STOP, vds_step=sign * VDS_STEP,
    ))
    result = run_deck(deck, run_dir, kit)
    cols = result.columns("mos_op")
    n_vgs = int(round(VGS_STOP / VGS_STEP)) + 1
    n_vds = int(round((VDS_STOP - VDS_START) / VDS_STEP)) + 1
    if cols.shape[0] != n_vgs * n_vds:
        raise ParameterError(f"{run_dir}: expected {n_vgs * n_vds} points in mos_op.dat, read {cols.shape[0]}")
    per_um = {}
    for k, q in enumerate(QUANTITIES):
        values = np.abs(cols[:, 2 * k + 1]).reshape(n_vds, n_vgs)
        per_um[q] = values if q == "vth" else values / CHAR_W
    vgs = np.abs(cols[:n_vgs, 0])
    vds = VDS_START + VDS_STEP * np.arange(n_vds)
    return MosTable(limits.model, l, corner.name, vgs, vds, per_um)


def threshold_mismatch(kit: Kit, corner: Corner, polarity: str, mos: Mos, current: float, run_dir: Path) -> float:
    """A_VT in V um: sigma of the gate-voltage difference of two equal devices times sqrt(W L)."""
    limits = kit.pmos_hv if polarity == "pmos" else kit.nmos_hv
    sign = -1 if polarity == "pmos" else 1
    deck = fill(bench_template("kit", "mos_mismatch"), dict(
        corner_fields(corner), mos=kit.mismatch_sections(corner)["mos"], model=limits.model,
        w=mos.w, l=mos.l, ng=mos.ng, current=sign * current, runs=MISMATCH_RUNS, seed=MISMATCH_SEED,
    ))
    return run_deck(deck, run_dir, kit)["sigma"] * math.sqrt(mos.w * mos.l)


@dataclass(frozen=True)
class Passives:
    """rppd at one width and cmim densities at one corner."""

    corner: str
    rppd_w: float  # um
    rppd_per_um: float  # ohm per um of length at width rppd_w
    rppd_heads: float  # ohm, both heads together
    cmim_area: float  # F/um^2
    cmim_perimeter: float  # F/um

    def rppd_length(self, ohms: float) -> float:
        return (ohms - self.rppd_heads) / self.rppd_per_um

    def rppd_ohms(self, l: float) -> float:
        return self.rppd_heads + self.rppd_per_um * l

    def cmim_farads(self, w: float, l: float) -> float:
        return self.cmim_area * w * l + self.cmim_perimeter * 2 * (w + l)


RPPD_LENGTHS = (10.0, 40.0)  # um
CMIM_SIDES = (10.0, 40.0)  # um


def passives(kit: Kit, corner: Corner, rppd_w: float, run_dir: Path) -> Passives:
    (l1, l2), (s1, s2) = RPPD_LENGTHS, CMIM_SIDES
    deck = fill(bench_template("kit", "passives"), dict(corner_fields(corner), rw=rppd_w, rl1=l1, rl2=l2, cs1=s1, cs2=s2))
    r = run_deck(deck, run_dir, kit)
    per_um = (r["r_long"] - r["r_short"]) / (l2 - l1)
    # C = a s^2 + 4 p s for the two squares: two equations in area density a and perimeter density p.
    a, p = np.linalg.solve([[s1 * s1, 4 * s1], [s2 * s2, 4 * s2]], [r["c_small"], r["c_large"]])
    return Passives(corner.name, rppd_w, per_um, r["r_short"] - per_um * l1, float(a), float(p))


def rppd_mismatch(kit: Kit, corner: Corner, w: float, l: float, run_dir: Path) -> float:
    """Relative sigma of one rppd unit w x l (a fraction) from MISMATCH_RUNS runs of two equal units."""
    deck = fill(bench_template("kit", "rppd_mismatch"), dict(
        corner_fields(corner), res=kit.mismatch_sections(corner)["res"], w=w, l=l, runs=MISMATCH_RUNS, seed=MISMATCH_SEED,
    ))
    return run_deck(deck, run_dir, kit)["sigma_unit"]
