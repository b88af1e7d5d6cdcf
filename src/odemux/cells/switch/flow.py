"""What the chain needs to know about the SwitchPair (the CellFlow of cells/base.py): sizing,
layout feedback, pins, and the benches behind each spec row and each independent cross-check."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from odemux.cells.base import FlowDefaults
from odemux.cells.common import crosscheck
from odemux.cells.switch import benches
from odemux.cells.switch.cell import PINS, TOP, SwitchPair
from odemux.cells.switch.sizing import SwitchSizing, size_switch
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut

# How closely the independent benches must agree: both catch a factor of 2 (6 dB) and a swapped sign.
RON_AGREEMENT = 0.02  # DC Ron against small-signal AC Ron
ISO_AGREEMENT_DB = 0.5  # AC isolation against the transient tone's


class SwitchFlow(FlowDefaults):
    name = "switch"
    cell_type = SwitchPair
    ports = PINS
    has_layout = True
    lef_pins = {
        "inp": ("INPUT", "SIGNAL"),
        "inn": ("INPUT", "SIGNAL"),
        "outp": ("OUTPUT", "SIGNAL"),
        "outn": ("OUTPUT", "SIGNAL"),
        "en": ("INPUT", "SIGNAL"),
        "en_b": ("INPUT", "SIGNAL"),
        "vss": ("INOUT", "GROUND"),
    }
    crosscheck_note = (
        "Each figure above against another bench: DC Ron against small-signal AC Ron at 1 kHz; AC isolation against\n"
        "the fitted amplitude of a transient tone."
    )

    def size(self, run_root: Path, workers: int | None, given: SwitchPair | None = None, **layout_feedback) -> SwitchSizing:
        return size_switch(run_root, workers=workers, given=given, **layout_feedback)

    def layout_feedback(self, gds: Path, cell: SwitchPair, run_dir: Path, kit: Kit) -> dict:
        """What the first layout tells the sizing: the input-to-output coupling of the worse leg,
        at the worst of the RC variants the spec's short corners pair (high C, for this kit)."""
        from odemux.signoff.magic import coupling, extract
        from odemux.spec import SIGNOFF_SET, current

        c_io = 0.0
        for variant in sorted({c.rc for c in current().corner_set(SIGNOFF_SET)}):
            netlist = extract(gds, cell.name, run_dir, kit, variant, PINS, resistance=False).read_text()
            c_io = max(c_io, coupling(netlist, "inp", "outp"), coupling(netlist, "inn", "outn"))
        return {"c_io": c_io}

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, signoff_set: bool = True) -> dict:
        """Every spec row of the cell, plus the independent benches that check them."""
        ron_max, curve = benches.ron_dc(dut, corner, kit, run_dir / "ron_dc")
        iso = benches.isolation_ac(dut, corner, kit, run_dir / "iso_ac")
        iso_tran = benches.isolation_tran(dut, corner, kit, run_dir / "iso_tran")
        cross = []
        for vin in (benches.VCM - benches.SWING, benches.VCM, benches.VCM + benches.SWING):
            ac_p, ac_n = benches.ron_ac(dut, corner, kit, run_dir / f"ron_ac_{vin:.2f}", vin)
            for leg, col, ac in (("p", 1, ac_p), ("n", 2, ac_n)):
                dc = float(np.interp(vin, curve[:, 0], curve[:, col]))
                cross.append(crosscheck("ron", "ohm", f"leg {leg}, vin={vin:.2f} V: DC / AC 1 kHz", dc, ac, RON_AGREEMENT, relative=True))
        for leg in ("p", "n"):
            cross.append(crosscheck("isolation", "dB", f"leg {leg}, {benches.ISO_FREQ / 1e6:g} MHz: AC / transient tone", iso[leg],
                                    float(iso_tran[leg]), ISO_AGREEMENT_DB))
        return {
            "rows": {"switch.ron": ron_max, "switch.isolation": iso["worst"]},
            "curve": curve.tolist(),
            "crosschecks": cross,
        }

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        return benches.write_cases(folder, TOP, corners)


FLOW = SwitchFlow()
