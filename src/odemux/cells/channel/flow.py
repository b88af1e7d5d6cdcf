"""What the chain needs to know about the Channel (the CellFlow of cells/base.py): the blocks and
resistors, the benches behind each spec row, the independent benches that check them, the
Monte Carlo, the four-slot phase bench and its datasheet section and plot."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from odemux.cells.base import FlowDefaults
from odemux.cells.channel import benches
from odemux.cells.channel.cell import PINS, TOP, Channel
from odemux.cells.channel.sizing import ChannelSizing, size_channel
from odemux.cells.common import crosscheck, unity_gain_by_interpolation
from odemux.cells.ota.cell import BIAS_SENSE
from odemux.errors import ToolFailedError
from odemux.signoff.magic import base_net, lumped, subckt
from odemux.signoff.resistor_arrays import gain_ratio
from odemux.kit import Corner, Kit
from odemux.sim.ngspice import Dut
from odemux.spec import current

OFFSET_ROW = "channel.offset_3sigma"
FOUR_SLOT_ROWS = ("channel.phase_error", "channel.switched_gain_error", "channel.crosstalk")
PSRR_POS, PSRR_NEG = "PSRR+ at 1 kHz (dB)", "PSRR- at 1 kHz (dB)"
CROSSOVER = "loop crossover (MHz)"
BALANCE = "four-slot amplitude balance, max/min - 1 (%)"
# Agreement of the independent benches: each catches a factor of 2 and a swapped sign.
GAIN_AGREEMENT = 0.005  # AC against the DC slope
PHASE_AGREEMENT_DEG = 0.5  # four-slot: least squares of the filtered outputs against the DFT of the raw ones
AMPLITUDE_AGREEMENT = 0.005
CROSSTALK_AGREEMENT_DB = 3.0
LUMPED_SUFFIX = "_lumped"  # an extracted view's variant for the long transients (extracted_bench_netlist)
# Below this (dB), far under the crosstalk limit, both ways read the transient's numerical floor.
CROSSTALK_FLOOR_DB = -80.0
PLOT_POINTS = 200  # per channel and period of the tone, in the report's curve


class ChannelFlow(FlowDefaults):
    name = "channel"
    cell_type = Channel
    ports = PINS
    has_layout = True
    lef_pins = {**{pin: ("INPUT", "ANALOG") for pin in ("inp", "inn", "vref")}, **{pin: ("INPUT", "SIGNAL") for pin in ("en", "en_b")},
                "out": ("OUTPUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "ibias": ("INOUT", "ANALOG")}
    characterise_sets = ("full",)  # every per-corner row at every corner; the four-slot rows at the short set
    signoff_set_rows = FOUR_SLOT_ROWS
    crosscheck_note = (
        "Each figure against another bench: the closed-loop gain from AC at 1 kHz against the slope of the DC transfer\n"
        "(and its sense: 180 deg at 1 kHz against a falling transfer); phase margin and crossover from the probe against a\n"
        "choke-broken loop; PSRR of the closed loop against |1 + T| over the open-loop supply gain; the supply current of\n"
        "the operating point against the DC transfer's at zero input; the offset of the operating point against the DC\n"
        "transfer's null (per corner, and per Monte Carlo run); the off level of the operating point against the mean of a\n"
        "transient with the antenna tone on the inputs; the four-slot phases and amplitudes from a least-squares fit of the\n"
        "filtered outputs against the DFT of the raw outputs over the same whole periods."
    )

    def size(self, run_root: Path, workers: int | None, given: Channel | None = None, **layout_feedback) -> ChannelSizing:
        return size_channel(run_root, workers=workers, given=given)

    def layout_feedback(self, gds: Path, cell: Channel, run_dir: Path, kit: Kit) -> dict:
        return {}

    def bench_conditions(self, cell: Channel) -> dict[str, float]:
        return {"ibias": cell.ota.ibias}

    def bench_netlist(self, cell: Channel) -> str:
        """The channel and its loop-gain variant (the probe's break inside the difference amplifier)."""
        return cell.spice() + cell.loop_spice()

    def extracted_bench_netlist(self, cell: Channel, netlist: str) -> str:
        """An extracted channel, its loop-gain variant opened as the schematic's is (opened_loop),
        and its lumped variant for the long transients (magic.lumped: the metal's resistance
        dropped, parallel fingers joined; the full extraction runs the other benches)."""
        return netlist + opened_loop(netlist, cell) + lumped(netlist, cell.name, cell.name + LUMPED_SUFFIX)

    def layout_checks(self, gds: Path, top: str, cell: Channel | None = None) -> dict[str, dict]:
        """The resistor arrays read back from the GDS (units, chains, interleave, end dummies;
        signoff/resistor_arrays.py), and the OTA's cross-quad and guard ring on its placed cell."""
        from odemux.cells.channel.sizing import published_cell
        from odemux.cells.ota.flow import FLOW as OTA_FLOW
        from odemux.signoff.resistor_arrays import array_checks

        cell = cell or published_cell("channel")
        counts = (cell.r_in.segments, cell.r_in.segments, cell.r_fb.segments, cell.r_fb.segments)
        checks = array_checks(gds, top, counts, (cell.r_in.w, cell.r_in.l))
        ota = OTA_FLOW.layout_checks(gds, cell.ota.name, cell.ota)
        return {**checks, **{f"OTA {name}": c for name, c in ota.items()}}

    def extraction_report(self, cell: Channel, netlists: dict[str, str], run_dir: Path, kit: Kit) -> dict:
        """R2/R1 read from each extracted netlist beside the design's, and how the loop is opened."""
        return {"resistor_ratio": {"design": cell.r_fb.segments / cell.r_in.segments,
                                   "variants": {v: gain_ratio(text, cell.name, kit.rppd.model, PINS, "out") for v, text in netlists.items()}},
                "loop_opening": LOOP_OPENING}

    def report_extras(self, cell: Channel) -> dict:
        spec = current()
        mux = spec.multiplex
        return {
            "bias": {"pin": "ibias", "amps": cell.ota.ibias, "sense": BIAS_SENSE},
            "vcm": benches.operating()["vcm"],
            "operating_point": {
                **{k: getattr(mux, k) for k in ("channels", "band", "channel_rate", "gap", "tone", "amplitude", "phase_step")},
                "slot": mux.slot, "on_time": mux.on_time, "multiplex_rate": mux.channels * mux.channel_rate,
                **benches.operating(),
            },
        }

    def measure(self, dut: Dut, corner: Corner, kit: Kit, run_dir: Path, signoff_set: bool = True) -> dict:
        """Every per-corner row, the supply and loop figures and the benches that check them; at
        the sign-off set also the four-slot bench's rows."""
        on = benches.on_state(dut, corner, kit, run_dir / "on_ac")
        probe = benches.loop_gain(dut, corner, kit, run_dir / "probe")
        off = benches.off_level(dut, corner, kit, run_dir / "off_dc")
        crossover, pm = probe.crossing()
        rows = per_corner_rows(on, pm, off)
        figures = {PSRR_POS: on["psrr_pos"], PSRR_NEG: on["psrr_neg"], CROSSOVER: crossover / 1e6}
        result = {"rows": rows, "figures": figures, "crosschecks": self._crosschecks(dut, corner, kit, run_dir, on, off, crossover, pm)}
        if signoff_set:
            self._four_slot(dut, corner, kit, run_dir, result)
        return result

    @staticmethod
    def _crosschecks(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, on: dict, off: float, crossover: float, pm: float) -> list[dict]:
        op = benches.operating()
        g = benches.gain(op)
        tf = benches.dc_transfer(dut, corner, kit, run_dir / "dc_tf")
        loop, psrr = benches.open_loop(dut, corner, kit, run_dir / "loop_ol")
        tran = transient_dut(dut)
        off_tran = benches.off_transient(dut, corner, kit, run_dir / "off_tran")
        crossover_ol, pm_ol = unity_gain_by_interpolation(loop.freq, loop.gain)
        ratio = gain_ratio(dut.netlist, dut.cell, kit.rppd.model, PINS, "out")
        reduced = []
        if tran is not dut:  # the lumped variant against the full extraction, where both run
            on_lumped = benches.on_state(tran, corner, kit, run_dir / "on_ac_lumped")
            reduced = [crosscheck("gain", "V/V", "AC 1 kHz: the lumped variant of the long transients / the full extraction",
                                  on_lumped["gain"], on["gain"], GAIN_AGREEMENT, relative=True)]
        return reduced + [
            crosscheck("gain", "V/V", "AC 1 kHz / DC slope", on["gain"], abs(tf["slope"]), GAIN_AGREEMENT, relative=True),
            crosscheck("gain", "V/V", f"AC 1 kHz / R2/R1 read from the netlist ({ratio['r2_units']} units over {ratio['r1_units']})",
                       on["gain"], ratio["ratio"], GAIN_AGREEMENT, relative=True),
            crosscheck("gain sense", "deg", "AC phase at 1 kHz / DC slope (180 when falling)", abs(on["gain_phase"]),
                       180.0 if tf["slope"] < 0 else 0.0, 2.0),
            crosscheck("phase_margin", "deg", "probe / choke-broken loop, interpolated apart", pm, pm_ol, 2.0),
            crosscheck("loop crossover", "MHz", "probe / choke-broken loop, interpolated apart", crossover / 1e6, crossover_ol / 1e6, 0.03,
                       relative=True),
            crosscheck("psrr_pos", "dB", "closed loop / |1 + T| over the open-loop supply gain", on["psrr_pos"], psrr["psrr_pos"], 1.0),
            crosscheck("psrr_neg", "dB", "closed loop / |1 + T| over the open-loop supply gain", on["psrr_neg"], psrr["psrr_neg"], 1.0),
            crosscheck("supply current", "mA", "operating point / DC transfer at zero input", on["supply_current"] * 1e3,
                       tf["supply_current"] * 1e3, 0.01, relative=True),
            crosscheck("offset", "mV", "operating point (v(out) - vref) / -G / DC transfer's null", (on["v_out"] - op["vref"]) / -g * 1e3,
                       tf["offset"] * 1e3, 0.01),
            crosscheck("off_level", "mV", f"operating point / transient mean, the tone on the inputs leaking {off_tran['leak_db']:.0f} dB",
                       off * 1e3, off_tran["off_level"] * 1e3, 0.05),
        ]

    @staticmethod
    def _four_slot(dut: Dut, corner: Corner, kit: Kit, run_dir: Path, result: dict) -> None:
        """The four-slot rows: phase error, switched gain and crosstalk, with the per-channel table."""
        mux = current().multiplex
        tran = transient_dut(dut)
        run = benches.run_four_slot(tran, corner, kit, run_dir / "four_slot")
        rec = benches.recovered(run, mux)
        errors = benches.phase_errors(rec["phase"], mux)
        ideal = ideal_switched_gain(mux)
        talk = benches.run_four_slot(tran, corner, kit, run_dir / "crosstalk", tones_on=(benches.CROSSTALK_ANTENNA,))
        rec_talk = benches.recovered(talk, mux)
        result["rows"].update(four_slot_rows(rec["phase"], rec["amplitude"], rec_talk["amplitude"], mux))
        result["figures"][BALANCE] = float((rec["amplitude"].max() / rec["amplitude"].min() - 1) * 100)
        result["phase"] = [{"channel": c, "phase": float(rec["phase"][c]), "error": float(errors[c]), "amplitude": float(rec["amplitude"][c]),
                            "switched_gain": float(rec["amplitude"][c] / mux.amplitude)} for c in range(mux.channels)]
        result["phase_ideal_switched_gain"] = ideal
        result["four_slot_netlist"] = "lumped variant" if tran is not dut else "as given"
        last = benches.window(run.t, mux.tone, 1)
        step = max(1, len(last) // PLOT_POINTS)
        result["four_slot_curve"] = {"t": (run.t[last][::step] - run.t[last][0]).tolist(),
                                     "filtered": (run.filtered[last][::step] / abs(benches.filter_response(mux, mux.tone))).T.round(6).tolist()}
        errors_dft = benches.phase_errors(rec["phase_dft"], mux)
        checks = [crosscheck("phase", "deg", f"channel {c} - channel 0: filtered least squares / raw DFT", float(rec["phase"][c] - rec["phase"][0]),
                             float(rec["phase_dft"][c] - rec["phase_dft"][0]), PHASE_AGREEMENT_DEG) for c in range(1, mux.channels)]
        checks.append(crosscheck("phase_error", "deg", "row: filtered least squares / raw DFT", result["rows"]["channel.phase_error"],
                                 float(np.max(np.abs(errors_dft))), PHASE_AGREEMENT_DEG))
        checks += [crosscheck("switched gain", "V/V", f"channel {c}: filtered least squares / raw DFT", float(rec["amplitude"][c] / mux.amplitude),
                              float(rec["amplitude_dft"][c] / mux.amplitude), AMPLITUDE_AGREEMENT, relative=True) for c in range(mux.channels)]
        balance_dft = float((rec["amplitude_dft"].max() / rec["amplitude_dft"].min() - 1) * 100)
        checks.append(crosscheck("amplitude balance", "%", "filtered least squares / raw DFT", result["figures"][BALANCE], balance_dft, 0.1))
        checks.append(crosstalk_crosscheck(result["rows"]["channel.crosstalk"], crosstalk_db(rec_talk["amplitude_dft"], benches.CROSSTALK_ANTENNA)))
        result["crosschecks"] += checks

    # ---- Monte Carlo ---------------------------------------------------------------------
    monte_carlo_rows = (OFFSET_ROW,)

    def monte_carlo(self, dut: Dut, corner: Corner, kit: Kit, run_root: Path, runs: int, seed: int, workers: int | None) -> dict:
        """Input-referred offsets of `runs` runs two ways (operating point, DC transfer null), and
        the off level's spread: the row is 3 sigma of the operating point's offsets."""
        mc = benches.monte_carlo_figures(dut, corner, kit, run_root, runs, seed, workers)
        on, null = np.array(mc["offsets"]), np.array(mc["null_offsets"])
        worst = int(np.argmax(np.abs(on - null)))
        return {
            "rows": {OFFSET_ROW: 3 * mc["sigma"]},
            "mc": {"corner": corner.name, **{k: v for k, v in mc.items() if not k.startswith("off_")}},
            "crosschecks": [
                crosscheck("offset sigma", "mV", f"{runs} runs: operating point / DC transfer null", mc["sigma"], float(np.std(null, ddof=1)), 0.02,
                           relative=True),
                crosscheck("offset", "mV", f"run {worst} (largest gap): operating point / DC transfer null", float(on[worst]), float(null[worst]), 0.02),
            ],
        }

    def plots(self, results: list[dict], folder: Path) -> dict[str, str]:
        from odemux.cells.channel.plots import recovered_png

        from odemux.plots import layout_png

        curves = [r for r in results if "four_slot_curve" in r and r["view"] == "schematic"]
        pictures = {"recovered": recovered_png(curves[0]["four_slot_curve"], curves[0]["corner"], current().multiplex,
                                               folder / "channel_recovered.png").name} if curves else {}
        for gds in sorted(folder.glob("*.gds")):  # a sign-off's layout (the run's one GDS)
            pictures["layout"] = layout_png(gds, gds.stem, folder / "channel_layout.png", f"{gds.stem}: the layout, flattened").name
        return pictures

    def report_results(self, results: list[dict]) -> dict:
        """The four-slot table per corner: each channel's fitted phase, error and amplitude."""
        return {"phase": {r["corner"]: {"channels": r["phase"], "ideal_switched_gain": r["phase_ideal_switched_gain"]}
                          for r in results if "phase" in r and r["view"] == "schematic"}}

    def datasheet_lines(self, report: dict) -> list[str]:
        return self._layout_lines(report) + self._four_slot_lines(report)

    @staticmethod
    def _layout_lines(report: dict) -> list[str]:
        """The layout: floorplan, resistor arrays and OTA checks as read back from the GDS, the
        extracted R2/R1, how the loop is opened and what the long transients run on."""
        if "layout_check" not in report:
            return []
        from odemux.datasheet import layout_heading

        lines = layout_heading(report, "The switch and the OTA are their own signed-off layouts placed as child cells. The switch sits on top "
                               "(inp, inn, en, en_b and ibias leave the top edge), the resistor arrays under it, the OTA to their right (out "
                               "leaves the bottom edge). vdd, vref and vss are Metal3 rails across the whole width, so channels placed side by "
                               "side share them by abutment.")
        lines += ["- Resistors: one unbent rppd unit of "
                 f"{report['params']['r_in']['w']:g} um x {report['params']['r_in']['l']:g} um throughout; R1 and R3 in one array, R2 and R4 "
                 "in another, A B alternating, a dummy unit (both heads on vss) at each end of each array.",
                 "- Checks of the GDS (read back from the shapes and their connectivity, not the generator's intent):", ""]
        lines += [f"  - {name}: {'pass' if c['pass'] else 'FAIL'} ({c['detail']})" for name, c in report["layout_check"].items()]
        ratio = report.get("resistor_ratio")
        if ratio:
            lines += ["", f"R2/R1 read from each netlist (the units' squares, l / w), beside the design's {ratio['design']:g}: "
                      + "; ".join(f"{v}: {r['ratio']:.4f} ({r['r2_units']} units over {r['r1_units']})" for v, r in ratio["variants"].items())
                      + ". The cross-checks below set it against the AC gain, per corner and view."]
        if "loop_opening" in report:
            lines += ["", f"Loop gain: {report['loop_opening']}."]
        lines += ["", "The four-slot transients of the extracted view run on its lumped variant (each net's metal "
                  "resistance dropped, its capacitance kept and summed per pair of nets, parallel fingers joined into one call): "
                  "the full extraction takes several minutes per transient with four channels. Every other bench (the off-state "
                  "transient too), and the Monte Carlo, runs on the full extraction; the lumped variant's AC gain is checked against the full one's per corner."]
        return lines

    @staticmethod
    def _four_slot_lines(report: dict) -> list[str]:
        mux = current().multiplex
        lines = ["", "## Four-slot phase bench", "",
                 f"{mux.channels} channels share the multiplexed input; slot {mux.slot * 1e6:g} us, gap {mux.gap * 1e9:g} ns, tone {mux.tone / 1e3:g} kHz,"
                 f" {mux.amplitude:g} V differential per antenna, antenna k at k x {mux.phase_step:g} deg. Phases are fitted over"
                 f" {benches.FIT_PERIODS} whole periods after {benches.SETTLE_PERIODS} of start-up; the channel's inversion is removed.", "",
                 "| corner | channel | phase (deg) | error (deg) | amplitude (V) | switched gain (V/V) | hand: gain x on-time / frame "
                 "| ideal: 5 x on-time / frame |",
                 "|---|---|---|---|---|---|---|---|"]
        hand = report["sizing"]["hand"]
        for corner, table in report.get("phase", {}).items():
            for ch in table["channels"]:
                lines.append(f"| {corner} | {ch['channel']} | {ch['phase']:.3f} | {ch['error']:+.4f} | {ch['amplitude']:.5f} | "
                             f"{ch['switched_gain']:.4f} | {hand[corner]['switched_gain']:.4f} | {table['ideal_switched_gain']:.4f} |")
        return lines

    def write_cases(self, folder: Path, corners: tuple[Corner, ...]) -> list[Path]:
        """The decks name the DUT's subcircuit and its bias current only (its netlist is dut.spice):
        the published OTA's current."""
        from odemux.cells.channel.sizing import published_cell

        dut = Dut(TOP, "", {"ibias": published_cell("ota").ibias})
        return benches.write_cases(folder, dut, corners, current().kit())


def transient_dut(dut: Dut) -> Dut:
    """What the long transients run on: an extracted view's lumped variant where the netlist has
    one, else the DUT itself (a schematic)."""
    lumped_name = dut.cell + LUMPED_SUFFIX
    has = any(line.split()[:2] == [".subckt", lumped_name] for line in dut.netlist.splitlines())
    return Dut(lumped_name, dut.netlist, dut.conditions) if has else dut


def per_corner_rows(on: dict[str, float], pm: float, off: float) -> dict[str, float]:
    """The per-corner rows from the benches' figures: the closed-loop gain (both gain rows), the
    phase margin, the off level as a distance from vref whatever its sign (mV), the current (mA)."""
    return {
        "channel.gain_low": on["gain"],
        "channel.gain_high": on["gain"],
        "channel.phase_margin": pm,
        "channel.off_level": abs(off) * 1e3,
        "channel.supply_current": on["supply_current"] * 1e3,
    }


def ideal_switched_gain(mux) -> float:
    """What a perfect channel recovers of each antenna: the gain times its share of the frame."""
    return benches.gain(benches.operating()) * mux.on_time / mux.frame


def crosstalk_db(amplitude: np.ndarray, talker: int) -> float:
    """The largest tone any other channel recovers, relative to the talking antenna's own (dB)."""
    others = np.delete(np.asarray(amplitude), talker)
    return float(20 * np.log10(others.max() / amplitude[talker]))


def four_slot_rows(phase: np.ndarray, amplitude: np.ndarray, talk_amplitude: np.ndarray, mux) -> dict[str, float]:
    """The four-slot rows, each the worst channel: the largest phase error, the largest switched-gain
    error against the ideal (%), and the crosstalk with only antenna CROSSTALK_ANTENNA's tone on."""
    errors = benches.phase_errors(phase, mux)
    ratio = np.asarray(amplitude) / mux.amplitude / ideal_switched_gain(mux)
    return {
        "channel.phase_error": float(np.max(np.abs(errors))),
        "channel.switched_gain_error": float(np.max(np.abs(ratio - 1)) * 100),
        "channel.crosstalk": crosstalk_db(talk_amplitude, benches.CROSSTALK_ANTENNA),
    }


def crosstalk_crosscheck(fit_db: float, dft_db: float) -> dict:
    """Crosstalk two ways; far below its limit both read the transient's numerical floor, where
    only the verdict matters."""
    return {"quantity": "crosstalk", "unit": "dB", "at": "filtered least squares / raw DFT", "bench": fit_db, "independent": dft_db,
            "tolerance": f"{CROSSTALK_AGREEMENT_DB:g} dB, or both below {CROSSTALK_FLOOR_DB:g} dB (the transient's floor)",
            "agree": bool(abs(fit_db - dft_db) <= CROSSTALK_AGREEMENT_DB or max(fit_db, dft_db) < CROSSTALK_FLOOR_DB)}


LOOP_OPENING = ("the loop is opened in the netlist at R2's output end: in the extracted netlist, the one rppd terminal on net out "
                "(R2's last unit) moves to a new pin fb, the schematic's loop variant does the same; the probe (a 0 V source and a 0 A "
                "current source) then sits between out and fb. Checked a second way: a choke-broken loop on the same opening (fb follows out "
                "through 1e12 H at DC and is driven through 1 F at AC) gives the crossover and phase margin again")


def opened_loop(netlist: str, cell: Channel) -> str:
    """The loop-gain variant of an extracted channel: its subcircuit renamed cell.loop_name with pin
    fb added, and the one rppd terminal on net out moved to fb (the probe goes between out and fb)."""
    rppd = cell.kit.rppd.model
    ports, body = subckt(netlist, cell.name)
    lines, moved = [" ".join([".subckt", cell.loop_name, *ports, "fb"])], 0
    for words in body:
        if words[0][0] in "Xx" and rppd in words:
            for k in range(1, min(words.index(rppd), 3)):
                if base_net(words[k]) == "out":
                    words = [*words[:k], "fb", *words[k + 1:]]
                    moved += 1
        lines.append(" ".join(words))
    lines.append(f".ends {cell.loop_name}")
    if moved != 1:
        raise ToolFailedError(f"the extracted {cell.name} has {moved} rppd terminals on out; the loop opens at exactly one (R2's end)")
    return "\n".join(lines) + "\n"


FLOW = ChannelFlow()
