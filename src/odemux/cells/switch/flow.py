"""What the sign-off chain needs to know about the SwitchPair: sizing, layout, pins, and the
benches behind each spec row and each independent cross-check."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from odemux.cells.switch import benches
from odemux.cells.switch.cell import PINS, TOP, SwitchPair
from odemux.cells.switch.sizing import SwitchSizing, size_switch
from odemux.kit import Corner, Kit, get_kit
from odemux.sim.ngspice import Dut

NAME = "switch"
LEF_PINS = {
    "inp": ("INPUT", "SIGNAL"),
    "inn": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"),
    "outn": ("OUTPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "en_b": ("INPUT", "SIGNAL"),
    "vss": ("INOUT", "GROUND"),
}
PORTS = PINS


def size(run_root: Path, workers: int | None = None, **layout_feedback) -> SwitchSizing:
    return size_switch(run_root, workers=workers, **layout_feedback)


def layout_feedback(gds: Path, cell: SwitchPair, run_dir: Path, kit: Kit) -> dict:
    """What the first layout tells the sizing: the input-to-output coupling of each leg, taken
    from the high-C extraction (the worst case for isolation)."""
    from odemux.signoff.magic import coupling, extract

    netlist = extract(gds, cell.name, run_dir, kit, "hrhc", PORTS, resistance=False).read_text()
    return {"c_io": max(coupling(netlist, "inp", "outp"), coupling(netlist, "inn", "outn"))}


def write_gds(cell: SwitchPair, out: Path) -> Path:
    return cell.write_gds(out)


def measure(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> dict:
    """Every spec row of the cell, plus the independent benches that check them."""
    ron_max, curve = benches.ron_dc(dut, corner, kit, run_dir / "ron_dc")
    iso = benches.isolation_ac(dut, corner, kit, run_dir / "iso_ac")
    iso_tran = benches.isolation_tran(dut, corner, kit, run_dir / "iso_tran")
    cross = []
    for vin in (benches.VCM - benches.SWING, benches.VCM, benches.VCM + benches.SWING):
        ac_p, ac_n = benches.ron_ac(dut, corner, kit, run_dir / f"ron_ac_{vin:.2f}", vin)
        for leg, col, ac in (("p", 1, ac_p), ("n", 2, ac_n)):
            dc = float(np.interp(vin, curve[:, 0], curve[:, col]))
            cross.append({"quantity": "ron", "unit": "ohm", "leg": leg, "at": f"vin={vin:.2f} V", "bench": dc, "independent": ac})
    for leg in ("p", "n"):
        cross.append({"quantity": "isolation", "unit": "dB", "leg": leg, "at": f"{benches.ISO_FREQ / 1e6:g} MHz", "bench": iso[leg], "independent": float(iso_tran[leg])})
    return {
        "rows": {"switch.ron": ron_max, "switch.isolation": iso["worst"]},
        "curve": curve.tolist(),
        "crosschecks": cross,
    }


def write_cases(folder: Path) -> list[Path]:
    """Generated stimuli: the bench decks at the short corner set."""
    return benches.write_cases(folder, TOP, get_kit().short_corners())
