"""The controller's chain: RTL and SDC written from the spec, simulated in iverilog; synthesis,
place and route by the OpenROAD flow scripts; the layout checks, the kit's DRC and LVS (flat and as
a parent sees the block); OpenSTA at every digital corner (slack rows at the spec's STA corners)
with the timing model each writes; the routed netlist in iverilog; the transistor netlist in
ngspice at every digital corner; the Liberty views held against those benches; and, for the
spec's own channel count, the channel's four-slot bench driven by the controller's transistor
outputs. Every level is held to the same rows and against the level before it.
"""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from odemux import progress, signoff
from odemux.cells.common import crosscheck, params_of, params_yaml
from odemux.cells.controller import benches, liberty_check
from odemux.cells.controller.cell import RingCounter, period_ns, sdc
from odemux.digital import iverilog, netlist, orfs, sta
from odemux.errors import ParameterError
from odemux.kit import Kit
from odemux.sim.pool import parallel_map
from odemux.spec import DigitalCorner, Spec, check, current, judge
from odemux.tools import write_atomic

RTL_VIEW, GATE_VIEW, TRANSISTOR_VIEW = "rtl", "gate", "transistor"
IDEAL = "ideal"  # the corner name of the zero-delay levels (RTL and the gate netlist in iverilog)
STA_AGREEMENT = 0.1  # relative: OpenSTA's clock-to-output arrival against the rotation bench's
ARCS_PERIOD = 10e-9  # s: the arcs bench's clock, fast enough to be short and slow enough to settle at the largest load
STEPS = ("RTL", "synthesis, place and route", "layout checks", "DRC", "LVS", "STA", "gate-level simulation",
         "transistor-level benches", "Liberty against simulation", "channel driven by the controller", "report")
VIEW_KEYS = ("verilog", "netlist", "sdc", "cdl", "lef", "params", "liberty_typ", "liberty_slow", "liberty_fast")


class ControllerFlow:
    name = "controller"
    cell_type = RingCounter
    kind = "digital"
    has_layout = True
    characterise_sets: tuple[str, ...] = ()
    monte_carlo_rows: tuple[str, ...] = ()
    signoff_set_rows: tuple[str, ...] = ()
    crosscheck_note = (
        "Each level against the next: the gate netlist's and the transistor netlist's samples equal the RTL's; OpenSTA's "
        "clock-to-output arrival against the transistor rotation bench's delay per corner; and every entry type of the "
        "Liberty views against its own transistor-level bench (liberty_check.py)."
    )

    @property
    def ports(self) -> tuple[str, ...]:
        return RingCounter().ports

    @property
    def lef_pins(self) -> dict[str, tuple[str, str]]:
        cell = RingCounter()
        return {"clk": ("INPUT", "CLOCK"), "rst_n": ("INPUT", "SIGNAL"), **{o: ("OUTPUT", "SIGNAL") for o in cell.outputs},
                "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

    def layout_checks(self, gds: Path, top: str, cell=None) -> dict[str, dict]:
        return {}

    def signoff(self, out: Path, workers: int | None, given: RingCounter | None = None) -> dict:
        return run(out, workers, given)

    def write_cases(self, folder: Path, corners=None) -> list[Path]:
        """The generated stimuli of the spec's controller: the iverilog bench, and at each digital
        corner the transistor-level decks (DUT in dut.spice; the arcs deck probes the clock leaves
        of the published routed netlist) and the reset bench at both ends of its search."""
        spec = current()
        cell = RingCounter()
        kit = spec.kit()
        period = period_ns(spec.multiplex, cell.channels)
        routed = spec.root / "views" / self.name / f"{cell.name}.routed.v" if spec.root else None
        if routed is None or not routed.is_file():
            raise ParameterError(f"the controller's cases probe its published routed netlist: sign it off first ({routed})")
        leaves = _clock_leaves(routed.read_text())
        written = [write_atomic(folder / "testbench.v", benches.testbench(cell, period))]
        for corner in spec.digital.corners.values():
            for kind, text in decks(cell, corner, kit, spec.digital, period * 1e-9, leaves).items():
                written.append(write_atomic(folder / corner.name / f"{kind}.cir", text))
            for end, lead in zip(("after", "before"), benches.SEARCH_SPAN):
                written.append(write_atomic(folder / corner.name / f"reset_{end}.cir",
                                            benches.reset_deck(cell, corner, kit, lead, spec.digital.input_transition * 1e-9)))
        return written


FLOW = ControllerFlow()


def step(name: str) -> None:
    progress.step(STEPS.index(name) + 1, len(STEPS), name)


def run(out: Path, workers: int | None, given: RingCounter | None = None) -> dict:
    """The controller's sign-off into the fresh folder `out`; returns the report (also out/signoff.json)."""
    spec = current()
    kit = spec.kit()
    digital = spec.digital
    cell = given or RingCounter()
    period = period_ns(spec.multiplex, cell.channels)
    files: dict[str, str] = {}
    step("RTL")
    rtl = write_atomic(out / f"{cell.name}.v", cell.verilog())
    constraints = write_atomic(out / f"{cell.name}.sdc", sdc(cell, digital, spec.multiplex))
    files.update(verilog=rtl.name, sdc=constraints.name, params=write_atomic(out / f"{cell.name}.params.yaml", params_yaml(cell)).name)
    tb = write_atomic(out / "rtl" / "testbench.v", benches.testbench(cell, period))
    rtl_samples = benches.read_printed(iverilog.simulate([rtl, tb], "odemux_tb", out / "rtl", kit), cell.channels)
    results = [_result(IDEAL, RTL_VIEW, benches.judge(cell.channels, rtl_samples))]

    step("synthesis, place and route")
    die = (digital.die_width, digital.die_height, digital.core_margin)
    built = orfs.implement(cell.name, rtl, constraints, kit, die, digital.corners[digital.synthesis].liberty, digital.hold_margin, out / "flow")
    for key, source, name in (("netlist", built.netlist, f"{cell.name}.routed.v"), ("gds", built.gds, f"{cell.name}.gds"),
                              ("spef", built.spef, f"{cell.name}.spef")):
        files[key] = write_atomic(out / name, source.read_bytes()).name
    cdl, lef = orfs.write_views(built.odb, cell.name, kit, out)
    files.update(cdl=cdl.name, lef=lef.name)
    gds = out / files["gds"]

    gates, problems = _layout_gates(cell, gds, cdl, out, kit)
    report = {"cell": FLOW.name, "mode": "signoff", "top": cell.name, "kit": kit.name, "spec": str(spec.file), "pins": list(cell.ports),
              "params": params_of(cell), "params_given": given is not None, "period_ns": period, "files": files, **gates}
    if problems:
        return _finish(report, out, spec, [], [], problems + ["stopped after the layout gates: no timing, simulation or views on a failing layout"])

    step("STA")
    routed = out / files["netlist"]
    timing = {}
    for corner in digital.corners.values():
        t = sta.run(cell.name, routed, out / files["spef"], constraints, kit.stdcell_file("lib", corner.liberty), cell.outputs,
                    f"{cell.name}__{corner.name}", out / "sta" / corner.name, kit)
        timing[corner.name] = t
        files[f"liberty_{corner.name}"] = write_atomic(out / t.model.name, t.model.read_bytes()).name
        if corner.name in digital.sta:
            results.append(_result(corner.name, "routed", {"controller.setup_slack": t.setup_slack, "controller.hold_slack": t.hold_slack}))

    step("gate-level simulation")
    models = iverilog.stdcell_models(kit, out / "gate" / "models")
    gate_tb = write_atomic(out / "gate" / "testbench.v", benches.testbench(cell, period))
    gate_samples = benches.read_printed(iverilog.simulate([*models, routed, gate_tb], "odemux_tb", out / "gate", kit), cell.channels)
    gate_result = _result(IDEAL, GATE_VIEW, benches.judge(cell.channels, gate_samples))
    gate_result["crosschecks"].append(_same_samples("gate netlist / RTL", gate_samples, rtl_samples))
    results.append(gate_result)

    step("transistor-level benches")
    dut = netlist.subcircuit(cell.name, cell.ports, routed.read_text(), netlist.cell_pins(kit.stdcell_file("spice").read_text()),
                             netlist.net_capacitance((out / files["spef"]).read_text()))
    files["transistor"] = write_atomic(out / f"{cell.name}.transistor.spice", dut).name
    sims = transistor_benches(cell, dut, digital, kit, period * 1e-9, _clock_leaves(routed.read_text()), out / "transistor", workers)
    transistor = {}
    for corner in digital.corners.values():
        s = sims[corner.name]
        rows = dict(benches.judge(cell.channels, s["samples"]), **{"controller.clk_to_out": s["clk_to_out"] / period * 100})
        result = _result(corner.name, TRANSISTOR_VIEW, rows)
        result["crosschecks"].append(_same_samples("transistor netlist / RTL", s["samples"], rtl_samples))
        arrival = max(timing[corner.name].clk_to_out.values())
        result["crosschecks"].append(crosscheck("clk_to_out", "ns", "rotation bench / OpenSTA arrival, latest output", s["clk_to_out"],
                                                arrival, STA_AGREEMENT, relative=True))
        results.append(result)
        transistor[corner.name] = {"clk_to_out_ns": s["clk_to_out"], "sta_arrival_ns": arrival}

    step("Liberty against simulation")
    liberty_records = []
    for corner in digital.corners.values():
        records = liberty_check.compare((out / files[f"liberty_{corner.name}"]).read_text(), cell.name, sims[corner.name]["liberty"])
        liberty_records.append({"corner": corner.name, "checks": records})
        results.append({"corner": corner.name, "view": "liberty", "rows": {}, "crosschecks": records})

    step("channel driven by the controller")
    driven = _channel_driven(cell, spec, sims[digital.synthesis]["frame"], period * 1e-9, out / "channel_driven", kit)
    extra_checks = driven.pop("checks", [])

    step("report")
    files["plot_rotation"] = _rotation_png(sims[digital.synthesis]["waves"], cell, digital.corners[digital.synthesis], out / "controller_rotation.png").name
    report.update(transistor=transistor, sta={c: {"setup_slack": t.setup_slack, "hold_slack": t.hold_slack, "clk_to_out": t.clk_to_out}
                                                for c, t in timing.items()},
                  liberty=liberty_records, liberty_sims={c: sims[c]["liberty"] for c in digital.corners}, channel_driven=driven, cells=_cell_count(routed.read_text()))
    return _finish(report, out, spec, results, extra_checks, [])


def _layout_gates(cell: RingCounter, gds: Path, cdl: Path, out: Path, kit: Kit) -> tuple[dict, list[str]]:
    from odemux.flow import PORT_ORDER_NOTE, gate_problems

    step("layout checks")
    generic = signoff.check_layout(gds, cell.name, cell.ports)
    step("DRC")
    drc = signoff.drc(gds, cell.name, out / "drc", kit)
    step("LVS")
    lvs = signoff.signoff_lvs(gds, cdl, cell.name, cell.ports, out / "lvs", kit)
    width, height = signoff.boundary_size(gds, cell.name) if not generic else (0.0, 0.0)
    gates = {"layout": {"problems": generic}, "layout_check": {"pins, boundary, grid": {"pass": not generic, "detail": "; ".join(generic) or "clean"}},
             "drc": {"errors": drc.errors, "by_rule": drc.by_rule},
             "lvs": {"match": lvs.match, "flat": lvs.flat.match, "as_parent": lvs.parent.match, "reasons": lvs.reasons, "port_order": PORT_ORDER_NOTE},
             "size_um": {"width": round(width, 3), "height": round(height, 3), "area_um2": round(width * height, 1)}}
    return gates, gate_problems(generic, drc, lvs)


def _result(corner: str, view: str, rows: dict[str, float]) -> dict:
    return {"corner": corner, "view": view, "rows": rows, "crosschecks": []}


def _same_samples(at: str, samples: list[tuple[int, ...]], reference: list[tuple[int, ...]]) -> dict:
    differ = sum(a != b for a, b in zip(samples, reference)) + abs(len(samples) - len(reference))
    return crosscheck("samples differing", "count", at, float(differ), 0.0, 0.0)


def _clock_leaves(verilog: str) -> tuple[str, ...]:
    """The nets on the flip-flops' clock pins, as the transistor netlist names them."""
    return tuple(sorted({netlist.spice_name(i.pins["CLK"]) for i in netlist.instances(verilog) if "CLK" in i.pins}))


def _cell_count(verilog: str) -> dict[str, int]:
    counts: dict[str, int] = {}
    for inst in netlist.instances(verilog):
        counts[inst.cell] = counts.get(inst.cell, 0) + 1
    return dict(sorted(counts.items()))


# ---------------------------------------------------------------------------------------------
# Transistor level: every bench at every digital corner, on parallel workers
# ---------------------------------------------------------------------------------------------

BENCHES = ("rotation", "arcs", "cap_clk", "cap_rst_n", "reset")


def decks(cell: RingCounter, corner: DigitalCorner, kit: Kit, digital, period: float, leaves: tuple[str, ...]) -> dict[str, str]:
    """The transistor-level decks of one corner that do not depend on a search: the rotation, the
    arcs (at the timing model's largest load, the clock tree's leaves probed), the pin capacitances."""
    transition = digital.input_transition * 1e-9
    return {
        "rotation": benches.rotation_deck(cell, corner, kit, period, transition, digital.output_load * 1e-12),
        "arcs": benches.rotation_deck(cell, corner, kit, ARCS_PERIOD, transition, ARCS_LOAD_PF * 1e-12,
                                      periods=benches.FIRST_EDGE + 1.5 + cell.channels, tstep=ARCS_TSTEP, probes=leaves),
        **{f"cap_{pin}": benches.pin_cap_deck(cell, corner, kit, pin) for pin in ("clk", "rst_n")},
    }


def _bench(job) -> object:
    kind, cell, dut, corner, kit, digital, period, leaves, run_dir = job
    if kind in ("rotation", "arcs"):
        return benches.rotation(cell, dut, decks(cell, corner, kit, digital, period, leaves)[kind], kit, run_dir)
    if kind.startswith("cap_"):
        return benches.pin_capacitance(cell, dut, corner, kit, kind.removeprefix("cap_"), run_dir)
    return benches.reset_boundaries(cell, dut, corner, kit, digital.input_transition * 1e-9, run_dir)


# The arcs bench's load: the last index of the timing model's load tables (OpenSTA's writer uses
# these seven points), so the view's figure is read at a table point, not interpolated.
ARCS_LOAD_PF = 0.3
ARCS_TSTEP = 20e-12  # s: its delays within 0.3 % of a 10 ps step's (50 ps moved them by up to 1.7 %)


def transistor_benches(cell: RingCounter, dut: str, digital, kit: Kit, period: float, leaves: tuple[str, ...], folder: Path,
                       workers: int | None) -> dict[str, dict]:
    """Per digital corner: the rotation's samples and latest clock-to-output delay (s -> ns), its
    waves and one frame's output edges; and the figures the Liberty check needs (ns, pF)."""
    jobs = [(kind, cell, dut, c, kit, digital, period, leaves, folder / c.name / kind) for c in digital.corners.values() for kind in BENCHES]
    done = dict(zip(((j[3].name, j[0]) for j in jobs), parallel_map(_bench, jobs, workers, "transistor benches")))
    out = {}
    for c in digital.corners.values():
        waves, arcs = done[c.name, "rotation"], done[c.name, "arcs"]
        edges = benches.output_edges(waves, c.vdd, benches.RELEASE * period)
        out[c.name] = {
            "waves": waves, "samples": benches.sampled(waves, cell.channels, period, c.vdd),
            "clk_to_out": max(e.delay for e in edges) * 1e9 if edges else float("inf"),
            "frame": _frame(waves, cell.channels, period, c.vdd),
            "liberty": {
                "pin_cap": {"clk": done[c.name, "cap_clk"] * 1e12, "rst_n": done[c.name, "cap_rst_n"] * 1e12},
                "load": ARCS_LOAD_PF, "arcs": _arcs(arcs, cell, c.vdd), "clock_tree": _clock_tree(arcs, c.vdd),
                "reset": {side: lead * 1e9 for side, lead in done[c.name, "reset"].items()},
            },
        }
    return out


def _arcs(waves: benches.Waves, cell: RingCounter, vdd: float) -> dict[str, dict[str, tuple[float, float]]]:
    """Per output, the latest rise and fall (delay, transition) in ns after reset: an output's
    greatest, as the view's table holds the latest arrival."""
    edges = benches.output_edges(waves, vdd, benches.RELEASE * ARCS_PERIOD)
    out = {}
    for k, name in enumerate(cell.outputs):
        arcs = {}
        for sense in ("rise", "fall"):
            mine = [e for e in edges if e.output == k and e.rising == (sense == "rise")]
            if not mine:
                raise ParameterError(f"arcs bench: output {name} has no {sense} edge after reset")
            worst = max(mine, key=lambda e: e.delay)
            arcs[sense] = (worst.delay * 1e9, worst.transition * 1e9)
        out[name] = arcs
    return out


def _clock_tree(waves: benches.Waves, vdd: float) -> dict[str, tuple[float, float]]:
    """The least and greatest delay (ns) from clk to the flip-flops' clock pins, rising and falling."""
    out = {}
    for sense, rising in (("rise", True), ("fall", False)):
        start = benches.crossings(waves.t, waves.clk, vdd / 2, rising)
        delays = []
        for k in range(waves.probes.shape[1]):
            leaf = benches.crossings(waves.t, waves.probes[:, k], vdd / 2, rising)
            delays += [float(t - start[start < t][-1]) for t in leaf if (start < t).any()]
        out[sense] = (min(delays) * 1e9, max(delays) * 1e9)
    return out


def _frame(waves: benches.Waves, channels: int, period: float, vdd: float) -> list[tuple[float, float]]:
    """Per output, (rise, fall) at VDD/2 within the last full frame of the rotation, in s from the
    frame's start (the clock edge that begins it): what the channel bench repeats."""
    start = (benches.FIRST_EDGE + (benches.ROTATIONS - 1) * channels) * period  # the edge that puts sel[0] high again
    frame = []
    for k in range(channels):
        v = waves.sel[:, k]
        rises = benches.crossings(waves.t, v, vdd / 2, True)
        falls = benches.crossings(waves.t, v, vdd / 2, False)
        rise = rises[rises >= start - period / 2]
        fall = falls[falls > (rise[0] if len(rise) else start)]
        if not len(rise) or not len(fall):
            frame.append((float("nan"), float("nan")))
            continue
        frame.append((float(rise[0] - start), float(fall[0] - start)))
    return frame


# ---------------------------------------------------------------------------------------------
# The channel's four-slot bench driven by the controller
# ---------------------------------------------------------------------------------------------


def _channel_driven(cell: RingCounter, spec: Spec, frame: list[tuple[float, float]], period: float, folder: Path, kit: Kit) -> dict:
    """The published channel's four-slot bench at its typical corner with each channel's enables
    taken from the controller's transistor outputs in one frame, repeated every frame: ideal level
    shifting and non-overlap as test equipment (a channel turns on half the spec's gap after its
    output rises through VDD/2, and off half the gap before it falls); its phase and switched-gain rows."""
    mux = spec.multiplex
    if cell.channels != mux.channels:
        return {"run": False, "reason": f"the channel's bench runs the spec's multiplex point of {mux.channels} channels; "
                                        f"this controller walks {cell.channels} (the eight-channel option's bench is on the one list)"}
    from odemux.cells.channel import benches as channel_benches
    from odemux.cells.channel.flow import FLOW as CHANNEL, four_slot_rows
    from odemux.cells.common import from_params
    from odemux.flow import dut_of

    params = (spec.root / "views" / "channel" / f"{CHANNEL.cell_type.__dataclass_fields__['name'].default}.params.yaml") if spec.root else None
    if params is None or not params.is_file():
        raise ParameterError("the channel driven by the controller needs the published channel (views/channel/*.params.yaml): sign it off first")
    import yaml

    channel = from_params(CHANNEL.cell_type, yaml.safe_load(params.read_text()), str(params))
    corner = spec.corner_set("short")[0]
    if not all(np.isfinite(edge) for on in frame for edge in on):
        raise ParameterError(f"the controller's outputs do not each rise and fall once in a frame ({frame}): nothing to drive the channels with")
    drives = [(rise + mux.gap / 2, fall - mux.gap / 2) for rise, fall in frame]  # the non-overlap drives' gap, ideal
    run = channel_benches.run_four_slot(dut_of(CHANNEL, channel), corner, kit, folder, drives=drives)
    rec = channel_benches.recovered(run, mux)
    rows = four_slot_rows(rec["phase"], rec["amplitude"], rec["amplitude"], mux)
    table = spec.rows_for("channel")
    checks = [check(table[name], rows[name], corner.name, "driven by the controller") for name in ("channel.phase_error", "channel.switched_gain_error")]
    return {"run": True, "corner": corner.name, "frame_us": [[r * 1e6, f * 1e6] for r, f in frame],
            "phase": [float(p) for p in rec["phase"]], "rows": {c.row: c.value for c in checks}, "checks": checks}


# ---------------------------------------------------------------------------------------------
# Report, datasheet and views
# ---------------------------------------------------------------------------------------------


def _finish(report: dict, out: Path, spec: Spec, results: list[dict], extra_checks: list, problems: list[str]) -> dict:
    from odemux.flow import check_rows, crosscheck_records, row_records, summary

    if results:
        checks, row_problems = check_rows(FLOW, spec, results)
        checks += extra_checks
        row_problems += judge(extra_checks, spec.rows, spec.unmet, spec.released)
        crosschecks, crosscheck_problems = crosscheck_records(results)
        problems = problems + row_problems + crosscheck_problems
    else:
        checks, crosschecks = [], []
    corners = [{"name": c.name, "liberty": c.liberty, "mos": c.mos, "vdd": c.vdd, "temp": c.temp} for c in spec.digital.corners.values()]
    report.update(corners=corners, rows=row_records(checks), summary=summary(checks, spec), crosschecks=crosschecks,
                  crosscheck_note=FLOW.crosscheck_note, view_keys=[k for k in VIEW_KEYS if k in report["files"]],
                  problems=problems, **{"pass": not problems})
    write_atomic(out / "signoff.json", json.dumps(report, indent=2) + "\n")
    from odemux.cells.controller.datasheet import render

    write_atomic(out / "datasheet.md", render(report, spec))
    return report


def _rotation_png(waves: benches.Waves, cell: RingCounter, corner: DigitalCorner, out: Path) -> Path:
    from odemux.plots import pyplot, save_png

    plt = pyplot()
    rows = 2 + cell.channels
    fig, axes = plt.subplots(rows, 1, figsize=(8.0, 0.55 * rows + 1.2), dpi=110, sharex=True)
    traces = [("clk", waves.clk), ("rst_n", waves.rst_n), *((name, waves.sel[:, k]) for k, name in enumerate(cell.outputs))]
    for ax, (name, v) in zip(axes, traces):
        ax.plot(waves.t * 1e6, v, lw=0.8)
        ax.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_yticks([])
        ax.set_ylim(-0.1 * corner.vdd, 1.1 * corner.vdd)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"{cell.name}: reset and two rotations, transistor level at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)", fontsize=9)
    return save_png(fig, out)

