"""A routed gate netlist (the flow's Verilog) read as cells and nets; its nets' capacitance from the
flow's SPEF; and the same netlist written as an ngspice subcircuit of the kit's cell netlists."""

from __future__ import annotations

import re
from dataclasses import dataclass

from odemux.errors import ParameterError

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.M | re.I)
KEYWORDS = ("module", "input", "output", "wire", "inout", "assign", "endmodule")


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str]  # cell pin -> net


def instances(verilog: str) -> list[Instance]:
    """Every cell instance of a flat gate netlist (named connections, as the flow writes them)."""
    found = []
    for cell, name, body in INSTANCE.findall(verilog):
        if cell in KEYWORDS:
            continue
        pins = {pin: net.strip() for pin, net in CONNECTION.findall(body)}
        found.append(Instance(cell, name, pins))
    if not found:
        raise ParameterError("the gate netlist holds no cell instances")
    return found


def net_capacitance(spef: str) -> dict[str, float]:
    """Each net's total capacitance (F) from a SPEF's *D_NET lines, by net name."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", spef, re.M)
    scale = float(units.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[units.group(2).upper()] if units else 1e-12
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", spef.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef, re.M):
        name = names.get(ref.lstrip("*"), ref)
        caps[name.replace("\\", "")] = float(total) * scale
    return caps


def cell_pins(spice_library: str) -> dict[str, list[str]]:
    """Each subcircuit's pins in order, from the kit's cell netlist."""
    return {name: pins.split() for name, pins in SUBCKT.findall(spice_library)}


def spice_name(net: str) -> str:
    """A Verilog net as an ngspice node: sel[0] -> sel_0; a name that does not start with a letter
    gets an n in front (_0_ -> n_0_: a bare 0 would be ground)."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("\\", "").replace("[", "_").replace("]", ""))
    return name if name[:1].isalpha() else f"n{name}"


def subcircuit(top: str, ports: tuple[str, ...], verilog: str, library: dict[str, list[str]], caps: dict[str, float],
               power: tuple[str, str] = ("VDD", "VSS")) -> str:
    """The gate netlist as `.subckt top ports...`: one X call per cell in the kit netlist's pin
    order (power pins on `power`), and each net's SPEF capacitance as a capacitor to VSS."""
    cells = instances(verilog)
    nodes: dict[str, str] = {}

    def node(net: str) -> str:
        name = spice_name(net)
        if nodes.setdefault(name, net) != net:
            raise ParameterError(f"nets {nodes[name]!r} and {net!r} both become node {name!r}")
        return name

    lines = [f"* {top}: the routed gate netlist on the kit's cell netlists, with the flow's net capacitances",
             f".subckt {top} {' '.join(node(p) for p in ports)}"]
    for i, inst in enumerate(cells):
        if inst.cell not in library:
            raise ParameterError(f"cell {inst.cell!r} (instance {inst.name}) is not in the kit's cell netlist")
        nets = []
        for pin in library[inst.cell]:
            if pin in power:
                nets.append(pin)
            elif pin in inst.pins and inst.pins[pin]:
                nets.append(node(inst.pins[pin]))
            else:
                raise ParameterError(f"instance {inst.name} ({inst.cell}): pin {pin} is not connected")
        lines.append(f"X{i} {' '.join(nets)} {inst.cell}  $ {inst.name}")
    for net, farads in sorted(caps.items()):
        name = spice_name(net)
        if name in nodes and farads > 0:
            lines.append(f"Cnet_{name} {name} {power[1]} {farads:.6g}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines)
