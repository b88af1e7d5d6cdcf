"""What the chain needs to know about the MillerOta (the CellFlow of cells/base.py): sizing, pins,
bias, the benches behind each spec row, the independent benches that check them, the Monte Carlo
and the Bode plot of the datasheet."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from odemux.cells.base import FlowDefaults
from odemux.cells.common import crosscheck, unity_gain_by_interpolation
from odemux.cells.ota import benches
from odemux.cells.ota.cell import BIAS_SENSE, DUMMY_FINGERS, PINS, TOP, MillerOta
from odemux.cells.ota.sizing import IBIAS, RZ_W, OtaSizing, size_ota
from odemux.errors import ToolFailedError
from odemux.kit import Corner, Kit
from odemux.signoff import magic
from odemux.sim.ngspice import Dut
from odemux.sim.pool import parallel_map
from odemux.spec import SIGNOFF_SET

MC_CHUNK = 5  # runs per ngspice process; run i always draws with seed + i, whatever the chunking
CENTROID_TOLERANCE_NM = 5.0  # the cross-quad's two inputs' centroids coincide within this (the layout grid)
OFFSET_ROW = "ota.offset_3sigma"
SUPPLY_CURRENT = "supply current (uA, reference included)"
OFF_INPUT, OFF_OUTPUT = "off state: inn (V)", "off state: out (V)"  # linear operation there holds out at vref
# Capacitance between the Miller cap's plates beyond its card, as a share of the card, under which
# the extraction counted the MIM once (a double count puts about the card's own value there).
SINGLE_COUNT_SHARE = 0.01


def row_benches(dut: Dut, corner: Corner, kit: Kit, run_dir: Path) -> tuple[dict, tuple]:
    """The benches behind the per-corner rows: ({'rows', 'figures', 'crosschecks': []}, and the
    open-loop, probe, swing, PSRR and off-state results the cross-checks read)."""
    ol = benches.open_loop(dut, corner, kit, run_dir / "ol_ac")
    probe = benches.loop_gain(dut, corner, kit, run_dir / "probe")
    swing = benches.swing(dut, corner, kit, run_dir / "swing_dc")
    off = benches.off_gain(dut, corner, kit, run_dir / "off_ac")
    ps = benches.psrr(dut, corner, kit, run_dir / "psrr")
    gbw, _ = ol.crossing()
    _, pm = probe.crossing()
    rows = {
        "ota.dc_gain": ol.dc_gain_db,
        "ota.gbw": gbw / 1e6,
        "ota.phase_margin": pm,
        "ota.swing_pos": swing.positive,
        "ota.swing_neg": swing.negative,
        "ota.off_gain": off["gain_db"],
        "ota.psrr_pos": ps["psrr_pos"],
        "ota.psrr_neg": ps["psrr_neg"],
    }
    figures = {SUPPLY_CURRENT: ps["supply_current"] * 1e6, OFF_INPUT: off["v_inn"], OFF_OUTPUT: off["v_out"]}
    return {"rows": rows, "figures": figures, "crosschecks": []}, (ol, probe, swing, ps, off)


class OtaFlow(FlowDefaults):
    name = "ota"
    cell_type = MillerOta
    ports = PINS
    has_layout = True
    lef_pins = {
        "inp": ("INPUT", "ANALOG"),
        "inn": ("INPUT", "ANALOG"),
        "out": ("OUTPUT", "ANALOG"),
        "ibias": ("INOUT", "ANALOG"),
        "vdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
    }
    characterise_sets = ("full",)  # its benches are cheap: every row at every corner of the full set
    crosscheck_note = (
        "Each figure against another bench: DC gain from AC at 1 Hz against the slope of the open-loop DC transfer; GBW\n"
        "and phase margin from the open-loop AC against the probe's loop gain; phase margin against the second-order\n"
        "estimate from the overshoot of a 10 mV step in unity-gain feedback; the offset of the follower against the\n"
        "zero crossing of the open-loop transfer (per corner, and per Monte Carlo run); the off-state gain from AC against\n"
        "the slope of a DC transfer at the same operating point; PSRR of the follower against the ratio of open-loop\n"
        "gains; the supply current of the follower against the difference amplifier's at zero input; the swing rows\n"
        "against the distortion of a 1 kHz, 1.0 V output sine (below -40 dBc where both swing rows are met)."
    )

    def size(self, run_root: Path, workers: int | None, given: MillerOta | None = None, **layout_feedback) -> OtaSizing:
        return size_ota(run_root, workers=workers, given=given)

    def layout_feedback(self, gds: Path, cell: MillerOta, run_dir: Path, kit: Kit) -> dict:
        return {}

    def layout_checks(self, gds: Path, top: str, cell: MillerOta | None = None) -> dict[str, dict]:
        """The input pair read back from the GDS: cross-quad (halves, common centroid, diagonal,
        dummies) and the guard ring (signoff/matching.py)."""
        from odemux.signoff.matching import layout_checks

        return layout_checks(gds, top, inputs=("inp", "inn"), tolerance_nm=CENTROID_TOLERANCE_NM)

    def bench_conditions(self, cell: MillerOta) -> dict[str, float]:
        return {"ibias": cell.ibias}

    def report_extras(self, cell: MillerOta) -> dict:
        return {"bias": {"pin": "ibias", "amps": cell.ibias, "sense": BIAS_SENSE}, "vcm": benches.operating()["vcm"]}

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, signoff_set: bool = True) -> dict:
        """Every per-corner spec row of the cell, the supply current, and the independent
        benches that check them."""
        result, (ol, probe, swing, ps, off) = row_benches(dut, corner, kit, run_dir)
        rows, pm = result["rows"], result["rows"]["ota.phase_margin"]
        tf = benches.dc_transfer(dut, corner, kit, run_dir / "dc_tf")
        off_dc = benches.off_gain_dc(dut, corner, kit, run_dir / "off_dc", off)
        ps_ol = benches.psrr_open_loop(dut, corner, kit, run_dir / "psrr_ol")
        step = benches.step_response(dut, corner, kit, run_dir / "step")
        thd = benches.thd(dut, corner, kit, run_dir / "thd")
        op = benches.operating()
        crossover_probe, _ = unity_gain_by_interpolation(probe.freq, probe.gain)
        _, pm_ol = unity_gain_by_interpolation(ol.freq, ol.gain)
        result["crosschecks"] = [
            crosscheck("dc_gain", "dB", "AC 1 Hz / DC slope", rows["ota.dc_gain"], tf["gain_db"], 1.0),
            crosscheck("gbw", "MHz", "open loop / probe, interpolated apart", rows["ota.gbw"], crossover_probe / 1e6, 0.03, relative=True),
            crosscheck("phase_margin", "deg", "probe / open loop, interpolated apart", pm, pm_ol, 2.0),
            crosscheck("phase_margin", "deg", f"probe / {benches.STEP * 1e3:g} mV step overshoot {step['overshoot']:.2%}", pm, step["pm_estimate"], 8.0),
            crosscheck("offset", "mV", "follower / open-loop crossing", (ps["v_out"] - op["vcm"]) * 1e3, tf["offset"] * 1e3, 0.02),
            crosscheck("off_gain", "dB", "AC 1 Hz / DC slope, both with R2 loading out", off["gain_db"], off_dc, 1.0),
            crosscheck("psrr_pos", "dB", "follower / open-loop gains", ps["psrr_pos"], ps_ol["psrr_pos"], 1.0),
            crosscheck("psrr_neg", "dB", "follower / open-loop gains", ps["psrr_neg"], ps_ol["psrr_neg"], 1.0),
            crosscheck("supply current", "uA", "follower / difference amplifier at zero input", ps["supply_current"] * 1e6,
                       swing.supply_current * 1e6, 0.01, relative=True),
            swing_thd_crosscheck(swing.positive, swing.negative, thd),
        ]
        f = ol.freq
        keep = np.unique(np.round(np.linspace(0, len(f) - 1, 120)).astype(int))
        result["bode"] = [[float(f[k]), float(20 * np.log10(abs(ol.gain[k]))), float(ol.phase_deg[k])] for k in keep]
        return result

    # ---- Monte Carlo ---------------------------------------------------------------------
    monte_carlo_rows = (OFFSET_ROW,)

    def monte_carlo(self, dut: Dut, corner: Corner, kit: Kit, run_root: Path, runs: int, seed: int, workers: int | None) -> dict:
        """Offsets of `runs` Monte Carlo runs two ways (follower error, open-loop crossing): the
        row is 3 sigma of the follower's; the two ways must agree run by run."""
        chunks = [(first, min(MC_CHUNK, runs - first)) for first in range(0, runs, MC_CHUNK)]
        jobs = [(dut, corner, kit, run_root / f"{way}_{first:04d}", way, first, count, seed)
                for way in benches.MC_WAYS for first, count in chunks]
        parts = parallel_map(_mc_chunk, jobs, workers, "Monte Carlo")
        ways = {way: np.concatenate([p for (_, _, _, _, w, *_), p in zip(jobs, parts) if w == way]) * 1e3 for way in benches.MC_WAYS}
        follower, open_loop = ways["follower"], ways["open_loop"]
        sigma = float(np.std(follower, ddof=1))
        worst = int(np.argmax(np.abs(follower - open_loop)))
        return {
            "rows": {OFFSET_ROW: 3 * sigma},
            "mc": {"runs": runs, "seed": seed, "corner": corner.name, "mean": float(np.mean(follower)), "sigma": sigma,
                   "three_sigma": 3 * sigma, "unit": "mV", "offsets": follower.round(5).tolist(), "open_loop": open_loop.round(5).tolist()},
            "crosschecks": [
                crosscheck("offset sigma", "mV", f"{runs} runs: follower / open-loop crossing", sigma, float(np.std(open_loop, ddof=1)), 0.02, relative=True),
                crosscheck("offset", "mV", f"run {worst} (largest gap): follower / open-loop crossing", float(follower[worst]), float(open_loop[worst]), 0.02),
            ],
        }

    def extraction_report(self, cell: MillerOta, netlists: dict[str, str], run_dir: Path, kit: Kit) -> dict:
        """The capacitance extracted around Cc and Rz, per RC variant, beside the card's own value
        at the typical corner (the kit notes warn of a doubly counted cmim in some kit versions:
        it would show as about the card's value between the plates)."""
        from odemux.cells.devices import passives
        from odemux.spec import current

        typical = current().corner_set(SIGNOFF_SET)[0]
        card = passives(kit, typical, RZ_W, run_dir / "passives").cmim_farads(cell.cc.w, cell.cc.l)
        return {"miller_cap": {"card_pf": card * 1e12, "corner": typical.name,
                               "variants": {variant: miller_cap_parasitics(text, cell) for variant, text in netlists.items()}}}

    def datasheet_lines(self, report: dict) -> list[str]:
        """The layout: floorplan, the cross-quad and guard ring as read back from the GDS, and the
        extracted capacitance around the Miller cap."""
        if "layout_check" not in report:
            return []
        from odemux.datasheet import layout_heading

        lines = layout_heading(report, "Three bands and the Miller cap: the PMOS bias family (bias diode, tail, second-stage source) in a vdd well "
                               "under an ntap row; the input pair in its own well (tail) inside a closed ntap guard ring; the NMOS band "
                               "(mirror load, driver) over a substrate-tie row; Rz and Cc on the right. Vertical Metal3 trunks carry mir, x "
                               "and out between the bands; Rz reaches Cc's top plate (TopMetal1) through a via stack, out its bottom "
                               "plate (Metal5).")
        lines += [f"- Input pair: a 2 x 2 cross-quad, each input split into two halves of {pair_half_text(report)}, placed A B / B A "
                 f"(A: inn, B: inp) with a {DUMMY_FINGERS}-finger dummy at both ends of each row (every terminal on tail). "
                 "Both rows' gate bars face the rail channel between them; gates drop to their rails on Metal1, drains on Metal3.",
                 "- Mirror load: one row whose drain strips alternate A B B A A B B A (A: the diode side, mir; B: x), "
                 "interdigitated with a common centroid; one gate bar, on mir.",
                 "- Checks of the GDS (read back from the shapes, not the generator's intent):", ""]
        lines += [f"  - {name}: {'pass' if c['pass'] else 'FAIL'} ({c['detail']})" for name, c in report["layout_check"].items()]
        lines += ["", "Extracted capacitance around the Miller cap (Magic, per RC variant): the cap_cmim card against the drawn "
                  "cmim, the parasitic between its plates (a doubly counted MIM would put about its own value there), and each "
                  "node's total to everything else.", "",
                  "| RC variant | card w x l (um) | drawn w x l (um) | between the plates (fF) | cz total (fF) | out total (fF) | x total (fF) |",
                  "|---|---|---|---|---|---|---|"]
        drawn = f"{report['params']['cc']['w']:g} x {report['params']['cc']['l']:g}"
        cap = report.get("miller_cap")
        if cap:
            for variant, m in cap["variants"].items():
                lines.append(f"| {variant} | {m['w']:g} x {m['l']:g} | {drawn} | {m['plates_ff']:.2f} | {m['cz_ff']:.1f} | {m['out_ff']:.1f} | {m['x_ff']:.1f} |")
            worst = max(m["plates_ff"] for m in cap["variants"].values())
            same = all((m["w"], m["l"]) == (report["params"]["cc"]["w"], report["params"]["cc"]["l"]) for m in cap["variants"].values())
            lines += ["", f"Found: the card {'keeps' if same else 'does NOT keep'} the drawn size, and at most {worst:.2f} fF sits between "
                      f"the plates, {worst / (cap['card_pf'] * 1e3):.2%} of the card's {cap['card_pf']:.3f} pF at {cap['corner']}: "
                      + ("no double count, so the extracted phase margin can be trusted as far as Cc goes."
                         if worst < SINGLE_COUNT_SHARE * cap["card_pf"] * 1e3 and same
                         else "a double count or a changed cap: the extracted phase margin is suspect.")]
        return lines

    def plots(self, results: list[dict], folder: Path) -> dict[str, str]:
        from odemux.cells.ota.plots import bode_png

        curves = {r["corner"]: r["bode"] for r in results if "bode" in r and r["view"] == "schematic"}
        return {"bode": bode_png(curves, folder / "ota_bode.png").name} if curves else {}

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        from odemux.spec import current

        return benches.write_cases(folder, TOP, {"ibias": IBIAS}, corners, current().kit())


def pair_half_text(report: dict) -> str:
    """One cross-quad half of the report's input pair, in words."""
    pair = report["params"]["pair"]
    return f"W {pair['w'] / 2:g} um, L {pair['l']:g} um, {pair['ng'] // 2} fingers"


def miller_cap_parasitics(netlist: str, cell: MillerOta) -> dict[str, float]:
    """The Miller cap's card in an extracted netlist and the capacitance around it: between its
    plates (cz, out), and the totals on cz, out and x (Rz's other end), in fF."""
    kit = cell.kit
    caps = magic.device_calls(netlist, kit.cmim.model)
    resistors = magic.device_calls(netlist, kit.rppd.model)
    if len(caps) != 1 or len(resistors) != 1:
        raise ToolFailedError(f"the extracted OTA has {len(caps)} {kit.cmim.model} and {len(resistors)} {kit.rppd.model}; expected one each")
    (top, bottom), params = caps[0][0][:2], caps[0][1]
    x = next(n for n in resistors[0][0][:2] if n != top)
    return {"w": round(magic.spice_number(params["w"]) * 1e6, 4), "l": round(magic.spice_number(params["l"]) * 1e6, 4),
            "plates_ff": magic.coupling(netlist, top, bottom) * 1e15, "cz_ff": magic.net_capacitance(netlist, top) * 1e15,
            "out_ff": magic.net_capacitance(netlist, bottom) * 1e15, "x_ff": magic.net_capacitance(netlist, x) * 1e15}


def swing_thd_crosscheck(positive: float, negative: float, thd_dbc: float) -> dict:
    """The swing rows against distortion: where both swing rows are met (their spec limits), a
    THD_OUT_AMP sine at the output must stay below THD_LIMIT_DBC; where one is missed the row
    itself fails, and the THD is reported without a verdict of its own."""
    from odemux.spec import current

    table = current().rows_for("ota")
    met = table["ota.swing_pos"].passes(positive) and table["ota.swing_neg"].passes(negative)
    return {"quantity": "swing", "unit": "V / dBc", "at": f"worse swing / THD of a {benches.THD_OUT_AMP:g} V sine at 1 kHz",
            "bench": min(positive, negative), "independent": thd_dbc,
            "tolerance": f"THD < {benches.THD_LIMIT_DBC:g} dBc where the swing rows are met",
            "agree": bool(thd_dbc < benches.THD_LIMIT_DBC) if met else True}


def _mc_chunk(job) -> np.ndarray:
    dut, corner, kit, run_dir, way, first, count, seed = job
    return benches.monte_carlo_offsets(dut, corner, kit, run_dir, way, first, count, seed)


FLOW = OtaFlow()
