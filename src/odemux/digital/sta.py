"""OpenSTA on a routed block at one liberty corner: the worst setup and hold slack (recovery and
removal included), the largest clock-to-output arrival, and the block's timing model (Liberty).

The model writer labels the checks of an asynchronous input setup_rising / hold_rising; for an
input that reaches only flip-flops' asynchronous pins they are recovery and removal checks, and
the written Liberty says so (`relabel_async`).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from odemux.errors import ToolFailedError
from odemux.kit import Kit
from odemux.tools import run_tool, write_atomic

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ARRIVAL = re.compile(r"^ARRIVAL (\S+) (\S+) (\S+)\s*$", re.M)


@dataclass(frozen=True)
class Timing:
    setup_slack: float  # ns, the worst of setup and recovery
    hold_slack: float  # ns, the worst of hold and removal
    clk_to_out: dict[str, float]  # output -> latest arrival (ns) after the clock edge, rise or fall
    report: Path
    model: Path


def run(top: str, netlist: Path, spef: Path, sdc: Path, liberty: Path, outputs: tuple[str, ...], model_name: str,
        out: Path, kit: Kit) -> Timing:
    out.mkdir(parents=True, exist_ok=True)
    model = out / f"{model_name}.lib"
    report = out / "timing.rpt"
    lines = [
        "set sta_recovery_removal_checks_enabled 1",
        f"read_liberty {liberty}",
        f"read_verilog {netlist.absolute()}",
        f"link_design {top}",
        f"read_sdc {sdc.absolute()}",
        f"read_spef {spef.absolute()}",
        "set_propagated_clock [all_clocks]",  # routed: the clock tree's own delays, not an ideal clock
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        f"report_checks -path_delay min_max -group_path_count 20 -format full_clock_expanded > {report.absolute()}",
    ]
    for name in outputs:  # the output delay removed: the arrival alone, clock edge to output
        lines.append(f'set path [lindex [find_timing_paths -to [get_ports {{{name}}}] -path_delay max] 0]')
        lines.append(f'puts "ARRIVAL {name} [get_property [lindex [get_property $path points] end] arrival] ok"')
    lines += [f"write_timing_model -library_name {model_name} {model.absolute()}", "exit", ""]
    script = write_atomic(out / "sta.tcl", "\n".join(lines))
    proc = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script.absolute())], out, kit, "sta.log", check=False)
    text = proc.stdout + proc.stderr
    slacks = dict(SLACK.findall(text))
    found = {name: float(value) for name, value, _ in ARRIVAL.findall(text)}
    if proc.returncode != 0 or set(slacks) != {"max", "min"} or set(found) != set(outputs) or not model.is_file():
        raise ToolFailedError(f"OpenSTA exited {proc.returncode} without every slack, arrival and the timing model; see {out / 'sta.log'}")
    relabel_async(model, "rst_n")
    return Timing(float(slacks["max"]), float(slacks["min"]), found, report, model)


def relabel_async(model: Path, pin: str) -> None:
    """In the Liberty `model`, the checks of the asynchronous input `pin` become recovery_rising
    and removal_rising (they were written setup_rising and hold_rising)."""
    text = model.read_text()
    head = re.search(r'pin\("' + re.escape(pin) + r'"\)\s*\{', text)
    if head is None:
        raise ToolFailedError(f"timing model {model.name}: no pin {pin!r}")
    end = _group_end(text, head.end() - 1)
    body = text[head.end():end]
    if "setup_rising" not in body or "hold_rising" not in body:
        raise ToolFailedError(f"timing model {model.name}: pin {pin!r} has no setup_rising and hold_rising checks to relabel")
    body = body.replace("timing_type : setup_rising", "timing_type : recovery_rising").replace("timing_type : hold_rising", "timing_type : removal_rising")
    write_atomic(model, text[:head.end()] + body + text[end:])


def _group_end(text: str, brace: int) -> int:
    """The index of the brace that closes the one at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i
    raise ToolFailedError("timing model: unbalanced braces")
