"""Magic behind a small interface: parasitic extraction to an ngspice subcircuit, and a LEF abstract.

Both steps run `magic -dnull -noconsole -rcfile <kit magicrc> script.tcl` in a work folder under
`run_dir`; the script sources magic_procs.tcl (beside this module) and prints `ODEMUX ...` lines
that are checked here, because Magic exits 0 whatever happens inside its script.

Extraction: the top cell is flattened (a PCell subcircuit would shadow the kit's model), then
extracted with style `ngspice(<variant>)` -- the RC variants of the kit's extract section
(Kit.rc_variants): 'nominal' (the plain `ngspice()` style), 'hrhc', 'lrlc', 'hrlc', 'lrhc' (high/low
metal R, high/low C). Capacitances are kept
down to 0 F (cthresh 0). With `resistance=True` (default) `extresist` splits each net into metal
and contact resistors, and the substrate C of each net is spread over its resistor network (see
fix_extresist_caps: Magic's own output moves coupling C about). extresist is known to crash
on cells with antenna diodes: pass `resistance=False` there for lumped C only. Devices come out as X calls of the kit's subcircuit
models (sg13_hv_nmos ... w= l= ad= pd= per finger), so the netlist runs with the kit's corner libs.
The netlist is written in one canonical order (canonical_order: Magic's own order changes from run
to run), with mm_ok=1 on every kit device. A poly resistor's own region (rppd) is a node of its
own in Magic's extraction that its X call leaves out, so its capacitors would float: they are moved
onto the resistor's ends (tie_resistor_bodies), and an extracted netlist with any node that only
capacitors touch is refused (floating_nodes). The netlist holds only the kit's device calls and
extracted R and C: no ideal element and no simulator option.
"""

from __future__ import annotations

import hashlib
import math
import re
import shutil
from collections import defaultdict
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from odemux.errors import ParameterError, ToolFailedError
from odemux.kit import Kit
from odemux.tools import require_file, run_tool, write_atomic

# LEF DIRECTION / USE words -> Magic's `port class` / `port use` words.
LEF_DIRECTIONS = {
    "INPUT": "input",
    "OUTPUT": "output",
    "INOUT": "bidirectional",
    "OUTPUT TRISTATE": "tristate",
    "FEEDTHRU": "feedthrough",
}
LEF_USES = {"SIGNAL": "signal", "ANALOG": "analog", "POWER": "power", "GROUND": "ground", "CLOCK": "clock"}

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# ---------------------------------------------------------------------------------------------
# Small parsers (public: tests and benches use them to check an extracted netlist or a LEF).
# ---------------------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """`0.34p` -> 3.4e-13, `1meg` -> 1e6 (SPICE scale suffixes; trailing unit letters ignored)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(m.group(1))
    return value * _SUFFIX[m.group(2).lower()] if m.group(2) else value


def logical_lines(netlist: str) -> list[str]:
    """Netlist lines with `+` continuations joined and comments dropped."""
    out: list[str] = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


_PIECE = re.compile(r"\.[tn]\d+$")


def base_net(node: str) -> str:
    """Net a node belongs to: extresist names the pieces of net `inp` as `inp.t0`, `inp.n3`, and
    those of an unlabelled net `a_12_34#` as `a_12_34.t0` (without the `#`)."""
    return _PIECE.sub("", node).rstrip("#")


def is_piece(node: str) -> bool:
    """Whether a node is one of extresist's pieces of a net rather than the net's own node."""
    return bool(_PIECE.search(node))


@dataclass(frozen=True)
class ExtractedMos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um, per X call (one finger as Magic writes it)
    l: float  # um


def extracted_devices(netlist: str, models: tuple[str, ...] = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")) -> list[ExtractedMos]:
    """MOS X calls of a netlist, terminals mapped back to their nets (extresist node pieces merged)."""
    found = []
    for line in logical_lines(netlist):
        words = line.split(";")[0].split("$")[0].split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in models:
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        mult = spice_number(params.get("m", "1")) * spice_number(params.get("nf", "1"))
        found.append(
            ExtractedMos(
                name=words[0],
                drain=base_net(words[1]),
                gate=base_net(words[2]),
                source=base_net(words[3]),
                bulk=base_net(words[4]),
                model=words[5],
                w=spice_number(params["w"]) * 1e6 * mult,
                l=spice_number(params["l"]) * 1e6,
            )
        )
    return found


@dataclass(frozen=True)
class MergedMos:
    """Fingers that share gate, bulk and the {drain, source} pair: one schematic device."""

    model: str
    gate: str
    bulk: str
    channel: frozenset[str]
    w_total: float
    lengths: tuple[float, ...]
    fingers: int


def merged_devices(netlist: str) -> list[MergedMos]:
    groups: dict[tuple, list[ExtractedMos]] = defaultdict(list)
    for dev in extracted_devices(netlist):
        groups[(dev.model, dev.gate, dev.bulk, frozenset((dev.drain, dev.source)))].append(dev)
    return [
        MergedMos(model, gate, bulk, channel, sum(d.w for d in devs), tuple(sorted({round(d.l, 6) for d in devs})), len(devs))
        for (model, gate, bulk, channel), devs in sorted(groups.items(), key=lambda kv: (kv[0][1], sorted(kv[0][3])))
    ]


@dataclass(frozen=True)
class Parasitics:
    c_total: float  # F, sum of every C element
    n_c: int
    r_total: float  # ohm, sum of every R element (a size figure, not a path resistance)
    n_r: int


def parasitics(netlist: str) -> Parasitics:
    c = r = 0.0
    nc = nr = 0
    for line in logical_lines(netlist):
        words = line.split("$")[0].split()
        if len(words) < 4:
            continue
        kind = words[0][0].upper()
        if kind == "C":
            c += spice_number(words[3])
            nc += 1
        elif kind == "R":
            r += spice_number(words[3])
            nr += 1
    return Parasitics(c, nc, r, nr)


def coupling(netlist: str, net_a: str, net_b: str) -> float:
    """Total capacitance (F) between two nets, extresist's node pieces included."""
    total = 0.0
    for line in logical_lines(netlist):
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0].upper() == "C" and {base_net(words[1]), base_net(words[2])} == {net_a, net_b}:
            total += spice_number(words[3])
    return total


def net_capacitance(netlist: str, net: str) -> float:
    """Total capacitance (F) of every C element on `net` (to anything, extresist's pieces included)."""
    total = 0.0
    for line in logical_lines(netlist):
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0].upper() == "C" and net in (base_net(words[1]), base_net(words[2])):
            total += spice_number(words[3])
    return total


def device_calls(netlist: str, model: str) -> list[tuple[list[str], dict[str, str]]]:
    """(nodes as nets, parameters) of every X call of `model` (e.g. the kit's cap_cmim)."""
    found = []
    for line in logical_lines(netlist):
        words = line.split()
        if words and words[0][0] in "Xx" and model in words:
            at = words.index(model)
            found.append(([base_net(w) for w in words[1:at]], dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)))
    return found


def subckt(netlist: str, top: str) -> tuple[tuple[str, ...], list[list[str]]]:
    """The ports of `.subckt top` and the words of each line up to its `.ends` (continuations
    joined, comments dropped)."""
    ports, body = None, []
    for line in logical_lines(netlist):
        words = line.split()
        if ports is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
                ports = tuple(w for w in words[2:] if "=" not in w)
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(words)
    raise ToolFailedError(f"no '.subckt {top}' (through its .ends) in the netlist")


def subckt_ports(netlist: str, top: str) -> tuple[str, ...]:
    return subckt(netlist, top)[0]


def reorder_ports(netlist: str, top: str, ports: tuple[str, ...]) -> str:
    """Rewrite the `.subckt top ...` header so its ports are exactly `ports`, in that order."""
    found = subckt_ports(netlist, top)
    missing = [p for p in ports if p not in found]
    extra = [p for p in found if p not in ports]
    if missing or extra:
        parts = []
        if missing:
            parts.append(f"port(s) {missing} missing (not a label in the layout, or not connected to anything)")
        if extra:
            parts.append(f"extra port(s) {extra} not in the requested ports")
        raise ToolFailedError(f"extracted subcircuit {top}: " + "; ".join(parts) + f"; Magic wrote ports {list(found)}")
    out: list[str] = []
    lines = netlist.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            i += 1
            while i < len(lines) and lines[i].lstrip().startswith("+"):
                i += 1
            out.append(f".subckt {top} {' '.join(ports)}")
            continue
        out.append(lines[i])
        i += 1
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class LefMacro:
    name: str
    size: tuple[float, float] | None
    pins: dict[str, tuple[str | None, str | None]]  # name -> (DIRECTION, USE)


def parse_lef(text: str) -> list[LefMacro]:
    macros = []
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            d = re.search(r"^\s*DIRECTION\s+([A-Z ]+?)\s*;", p.group(2), re.M)
            u = re.search(r"^\s*USE\s+(\S+)\s*;", p.group(2), re.M)
            pins[p.group(1)] = (d.group(1) if d else None, u.group(1) if u else None)
        macros.append(LefMacro(name, (float(size.group(1)), float(size.group(2))) if size else None, pins))
    return macros


def _cap_lines(netlist: str) -> list[tuple[int, str, str, str, float]]:
    """(line index, name, node a, node b, farads) of every C element of a flat netlist."""
    caps = []
    for i, raw in enumerate(netlist.splitlines()):
        words = raw.split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "Cc":
            caps.append((i, words[0], words[1], words[2], spice_number(words[3])))
    return caps


def fix_extresist_caps(rc_netlist: str, lumped_netlist: str, substrate: str) -> str:
    """Rebuild the capacitances of an extresist netlist from the lumped extraction.

    Magic 8.3's extresist moves capacitance about: it gives each resistor-network node a share of
    its net's coupling capacitance as a capacitor to the substrate (the `$ **FLOATING` lines), and
    for the nets it splits it either keeps the coupling capacitors too (seen on the switch: each
    coupling C counted three times) or drops them (seen on the OTA's unlabelled nets: 150 of its
    300 fF of coupling gone). Its capacitors are therefore used only as weights:
    - each net's substrate C from the lumped extraction is spread over the net's nodes in
      extresist's proportions (a node of the net's own name counts only what it holds above the
      lumped value);
    - each coupling C of the lumped extraction joins the two nets' anchors: the node of the net's
      own name, or, where extresist left none, its piece holding the most capacitance.
    Total C then equals the lumped extraction's.
    """
    # Sums with math.fsum: exact, so the order Magic wrote the capacitors in cannot show in a digit.
    grounds: dict[str, list[float]] = defaultdict(list)
    couplings: dict[tuple[str, str], list[float]] = defaultdict(list)
    own_node: dict[str, str] = {}
    lumped_caps = _cap_lines(lumped_netlist)
    lumped_total = math.fsum(c for *_, c in lumped_caps)
    for _, _, a, b, c in lumped_caps:
        na, nb = base_net(a), base_net(b)
        own_node.setdefault(na, a)
        own_node.setdefault(nb, b)
        if nb == substrate and na != substrate:
            grounds[na].append(c)
        elif na == substrate and nb != substrate:
            grounds[nb].append(c)
        elif na != nb:
            couplings[tuple(sorted((na, nb)))].append(c)
    lumped_ground = {net: math.fsum(cs) for net, cs in grounds.items()}
    lumped_coupling = {pair: math.fsum(cs) for pair, cs in couplings.items()}
    rc_caps = _cap_lines(rc_netlist)
    to_substrate: dict[str, dict[str, list[float]]] = defaultdict(lambda: defaultdict(list))  # net -> node -> C to substrate
    for _, _, a, b, c in rc_caps:
        for node, other in ((a, b), (b, a)):
            if base_net(other) == substrate and base_net(node) != substrate:
                to_substrate[base_net(node)][node].append(c)
    weight = {net: {node: math.fsum(cs) for node, cs in nodes.items()} for net, nodes in to_substrate.items()}
    tokens = set(rc_netlist.split())

    def anchor(net: str) -> str:
        node = own_node.get(net, net)
        if node in tokens or not weight.get(net):
            return node
        return max(weight[net].items(), key=lambda kv: (kv[1], kv[0]))[0]

    caps: list[tuple[str, str, float]] = []
    for net in sorted(lumped_ground):
        ground = lumped_ground[net]
        shares = {node: (c if is_piece(node) else c - ground) for node, c in weight.get(net, {}).items()}
        total = math.fsum(max(w, 0.0) for w in shares.values())
        if total <= 0.0:
            shares, total = {anchor(net): 1.0}, 1.0
        caps += [(node, substrate, ground * w / total) for node, w in sorted(shares.items()) if w > 0.0]
    caps += [(anchor(a), anchor(b), c) for (a, b), c in sorted(lumped_coupling.items())]
    drop = {i for i, *_ in rc_caps}
    lines = [line for i, line in enumerate(rc_netlist.splitlines()) if i not in drop]
    end = max((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), default=len(lines))
    new = [f"C{k} {a} {b} {c * 1e15:.6g}f" for k, (a, b, c) in enumerate(caps) if c > 0.0]
    fixed = "\n".join(lines[:end] + new + lines[end:]) + "\n"
    got = math.fsum(c for *_, c in _cap_lines(fixed))
    if abs(got - lumped_total) > 1e-3 * max(lumped_total, 1e-18):
        raise ToolFailedError(f"capacitance after the extresist fix is {got:.4g} F, the lumped extraction has {lumped_total:.4g} F")
    return fixed


# ---------------------------------------------------------------------------------------------
# Poly resistor bodies: the node Magic gives a resistor's own region
# ---------------------------------------------------------------------------------------------

_QUOTED = re.compile(r'"([^"]*)"')


@dataclass(frozen=True)
class ResistorBody:
    """One poly resistor of Magic's extraction: a `device rsubckt` record of the .ext file.

    Why the region floats: the kit's tech file extracts rppd (as rsil and rhigh) with
    `device rsubcircuit rppd pres *poly nwell,pwell,space/w error`. The resistor's own region
    (layer pres, the poly between the two heads) is in no rule of the tech file's `connect`
    section, so Magic makes it a node of its own, named from the device's corner (the OTA's
    `a_21780_1822#`), and the record carries it where a transistor's gate would be, after the
    substrate terminal. ext2spice writes the device as `X.. end0 end1 bulk rppd`: two ends and the
    substrate terminal (`vss`, as the CDL's third pin), never that region. The capacitances Magic
    extracts for the region (to the substrate under it, to the wires over and beside it) are then
    the only elements on its node, which has no DC path: ngspice's operating point stops on a
    singular matrix there, its gmin and source stepping fail too, and the transient ramp it then
    falls back on gives no operating point (on the OTA: the supply current 5 % low)."""

    model: str
    body: str  # the resistor region's own node
    ends: tuple[str, str]  # the X call's two terminal nodes
    bulk: str  # the X call's third node (the substrate terminal)


def resistor_bodies(ext_text: str) -> list[ResistorBody]:
    """The rsubckt devices of a .ext (or extresist's .res.ext) file, node names as written there:
    `device rsubckt <model> <box> [params] "<bulk>" "<body>" <len> <attrs> "<end0>" .. "<end1>" ..`."""
    found = []
    for line in ext_text.splitlines():
        words = line.split()
        if len(words) < 3 or words[:2] != ["device", "rsubckt"]:
            continue
        names = _QUOTED.findall(line)
        if len(names) != 4:
            raise ToolFailedError(f"a resistor record with {len(names)} nodes, not 4 (bulk, region, two ends): {line!r}")
        bulk, body, end0, end1 = names
        found.append(ResistorBody(words[2], body, (end0, end1), bulk))
    return found


@dataclass(frozen=True)
class BodyTie:
    netlist: str
    to_bulk: float  # F between a region and its bulk (or the substrate), left to the kit's model
    moved: float  # F of the regions' other capacitance, now on the resistors' ends
    shorted: float  # F of it that landed between an end and itself


def tie_resistor_bodies(netlist: str, bodies: list[ResistorBody], substrate: str) -> BodyTie:
    """Every capacitor on a resistor region's node (see ResistorBody) moved onto that resistor's
    ends, half on each: the region is the resistor itself, its potential running from one end to
    the other, and a half at each end is the lumped (pi) form of that.
    - A capacitor to the resistor's bulk net or to the substrate is dropped: the kit's
      rppd/rsil/rhigh models carry the region's area and perimeter capacitance to their bulk pin
      themselves (measured: 0.740 fF for a 1 x 4.065 um rppd, where Magic extracts 0.718 fF for the
      same region); kept, it would count twice.
    - A capacitor to another node becomes two of half its value, one from each end to that node
      (from one region to another: a quarter between each pair of ends).
    - A capacitor to one of its own ends: the half on that end would join the end to itself, holds
      no charge and goes; the other half joins the two ends.
    Nothing else changes; the capacitance before equals after + to_bulk + shorted (checked)."""
    regions: dict[str, ResistorBody] = {}
    for res in bodies:
        if res.body in regions:
            raise ToolFailedError(f"two resistors share the region node {res.body!r}")
        regions[res.body] = res
    calls = []
    for line in logical_lines(netlist):
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 4:
            calls.append((words[1], words[2], words[3:]))
    for res in bodies:
        if not any(res.model in rest and {a, b} == set(res.ends) for a, b, rest in calls):
            raise ToolFailedError(f"no {res.model} call between {res.ends[0]} and {res.ends[1]} for the resistor region {res.body}")
    to_bulk: list[float] = []
    moved: list[tuple[str, str, float]] = []
    shorted: list[float] = []
    kept: list[str] = []
    before = math.fsum(c for *_, c in _cap_lines(netlist))
    for raw in netlist.splitlines():
        words = raw.split("$")[0].split()
        if not (len(words) >= 4 and words[0][0] in "Cc" and (words[1] in regions or words[2] in regions)):
            kept.append(raw)
            continue
        a, b, c = words[1], words[2], spice_number(words[3])
        if (a in regions) != (b in regions):
            res, other = (regions[a], b) if a in regions else (regions[b], a)
            if base_net(other) in (base_net(res.bulk), substrate):
                to_bulk.append(c)
                continue
        sides = [[(end, 0.5) for end in regions[n].ends] if n in regions else [(n, 1.0)] for n in (a, b)]
        for na, wa in sides[0]:
            for nb, wb in sides[1]:
                if na == nb:
                    shorted.append(c * wa * wb)
                else:
                    moved.append((na, nb, c * wa * wb))
    end = max((i for i, line in enumerate(kept) if line.lower().startswith(".ends")), default=len(kept))
    new = [f"Cbody{k} {a} {b} {c * 1e15:.6g}f" for k, (a, b, c) in enumerate(moved) if c > 0.0]
    tied = "\n".join(kept[:end] + new + kept[end:]) + "\n"
    left = [node for _, _, a, b, _ in _cap_lines(tied) for node in (a, b) if node in regions]
    if left:
        raise ToolFailedError(f"capacitors still on the resistor region(s) {sorted(set(left))} after the tie")
    after = math.fsum(c for *_, c in _cap_lines(tied))
    dropped = math.fsum(to_bulk) + math.fsum(shorted)
    if abs(before - after - dropped) > 1e-6 * max(before, 1e-18):
        raise ToolFailedError(f"capacitance {before:.6g} F before the resistor tie, {after:.6g} + {dropped:.6g} F dropped after")
    return BodyTie(tied, math.fsum(to_bulk), math.fsum(c for *_, c in moved), math.fsum(shorted))


def floating_nodes(netlist: str, ports: tuple[str, ...] = ()) -> list[str]:
    """Nodes that only capacitors touch (`ports` aside: the bench drives them). Such a node has no
    DC path and the operating point fails on it (singular matrix)."""
    capacitive: set[str] = set()
    conductive: set[str] = set()
    for line in logical_lines(netlist):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            capacitive.update(words[1:3])
        elif kind == "X":  # nodes, then the subcircuit's name, then its parameters (name=value)
            at = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
            conductive.update(words[1:at])
        else:
            conductive.update(words[1:3])
    return sorted(capacitive - conductive - set(ports))


REFINE_ROUNDS_MAX = 100  # refinement rounds of canonical_order; each round splits a class or ends it
VALUE_DIGITS = 4  # significant digits of an extracted R or C: Magic's own sums move the sixth from run to run


def canonical_order(netlist: str) -> str:
    """The same circuit in the same text, whatever order Magic wrote it in.

    Magic walks hash tables keyed by memory addresses: from one run to the next (with another
    environment, on another machine) it writes the same elements in another order and numbers
    extresist's pieces of a net differently, and ngspice, which orders its equations as it reads
    them, then differs in the seventh digit. Here each piece is named from its place in the
    circuit (its net, then the elements around it and their other nodes, refined until the classes
    stop splitting; a piece still tied with another is set apart and the refinement goes on), and
    the elements of the subcircuit are sorted and renumbered. Nodes that are not pieces (ports,
    nets with their own name, the substrate) keep their names. R and C values keep VALUE_DIGITS
    significant digits (Magic's sums differ in the sixth), far finer than extraction is accurate."""
    lines = netlist.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends"))
    elements: list[tuple[str, tuple[str, ...], tuple[str, ...]]] = []  # (kind, nodes, model and parameters)
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        kind = words[0][0].upper()
        if kind == "X":  # nodes, then the subcircuit's name, then its parameters (name=value)
            at = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 1
            elements.append((kind, tuple(words[1:at]), tuple(words[at:])))
        elif kind in "RC" and len(words) >= 4:
            elements.append((kind, tuple(words[1:3]), (f"{spice_number(words[3]):.{VALUE_DIGITS}g}", *words[4:])))
        else:
            raise ToolFailedError(f"canonical_order: an element it cannot read: {line!r}")
    around: dict[str, list[tuple[int, int]]] = defaultdict(list)  # node -> (element, terminal)
    for e, (_, nodes, _) in enumerate(elements):
        for t, node in enumerate(nodes):
            around[node].append((e, t))
    pieces = sorted(node for node in around if is_piece(node))
    label = {node: node if not is_piece(node) else f"{base_net(node)}.{_PIECE.search(node).group(0)[1]}" for node in around}

    def refine() -> None:
        for _ in range(REFINE_ROUNDS_MAX):
            classes = len(set(label[p] for p in pieces))
            new = dict(label)
            for p in pieces:
                seen = []
                for e, t in around[p]:
                    kind, nodes, rest = elements[e]
                    others = [label[n] for n in nodes]
                    if kind in "RC":  # two-terminal: the terminals are interchangeable
                        others = sorted(others)
                        t = -1
                    seen.append((kind, rest, t, tuple(others)))
                new[p] = hashlib.sha1(repr((label[p], sorted(seen))).encode()).hexdigest()[:20]
            label.update(new)
            if len(set(label[p] for p in pieces)) == classes:
                return
        raise ToolFailedError(f"canonical_order: the node classes still split after {REFINE_ROUNDS_MAX} rounds")

    refine()
    while True:
        by_label: dict[str, list[str]] = defaultdict(list)
        for p in pieces:
            by_label[label[p]].append(p)
        tied = sorted(lab for lab, members in by_label.items() if len(members) > 1)
        if not tied:
            break
        label[by_label[tied[0]][0]] += "!"  # set one apart; its twins are interchangeable with it
        refine()
    names = {}
    for net_kind in sorted({(base_net(p), _PIECE.search(p).group(0)[1]) for p in pieces}):
        members = sorted((p for p in pieces if (base_net(p), _PIECE.search(p).group(0)[1]) == net_kind), key=lambda p: label[p])
        names.update({p: f"{net_kind[0]}.{net_kind[1]}{k}" for k, p in enumerate(members)})
    rows = []
    for kind, nodes, rest in elements:
        renamed = [names.get(n, n) for n in nodes]
        if kind in "RC":
            renamed = sorted(renamed)
        rows.append((kind, tuple(renamed), rest))
    order = {"X": 0, "R": 1, "C": 2}
    rows.sort(key=lambda r: (order[r[0]], r[1], r[2]))
    body = [f"{kind}{i} {' '.join(nodes)} {' '.join(rest)}" for i, (kind, nodes, rest) in enumerate(rows)]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"



def _femto(farads: float) -> str:
    return f"{farads * 1e15:.{VALUE_DIGITS}g} fF"


def _substrate_name(ext_file: Path) -> str:
    m = re.search(r'^substrate\s+"([^"]+)"', ext_file.read_text(), re.M)
    if not m:
        raise ToolFailedError(f"no substrate node in {ext_file}")
    return m.group(1)


# ---------------------------------------------------------------------------------------------
# Running Magic
# ---------------------------------------------------------------------------------------------


def _procs_path() -> Path:
    return Path(str(resources.files("odemux.signoff").joinpath("magic_procs.tcl")))


def _tcl(value: str, field: str) -> str:
    """A Tcl word in braces; values that would need escaping are refused, naming the field."""
    if any(ch in value for ch in "{}\\\n\r"):
        raise ParameterError(f"{field} = {value!r}: braces, backslashes and newlines are not allowed")
    return "{" + value + "}"


def _check_name(value: str, field: str) -> None:
    if not isinstance(value, str) or not _NAME.match(value):
        raise ParameterError(f"{field} = {value!r}: must be a plain identifier (letters, digits, _)")


def _run_magic(call: str, work: Path, kit: Kit, what: str) -> str:
    """Run one procedure of magic_procs.tcl in a fresh `work` folder; return Magic's output."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not kit.magicrc.is_file():
        raise ToolFailedError(f"the kit's Magic rc file {kit.magicrc} does not exist")
    script = f"source {_tcl(str(_procs_path()), 'magic_procs.tcl path')}\n{call}\nquit -noprompt\n"
    (work / "script.tcl").write_text(script)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "script.tcl"]
    proc = run_tool(cmd, work, kit, "magic.log", check=False)
    log = work / "magic.log"
    text = proc.stdout + proc.stderr
    errors = re.findall(r"^ODEMUX ERROR (.*)$", text, re.M)
    if errors:
        raise ToolFailedError(f"Magic {what}: {errors[0]}; see {log}")
    if f"ODEMUX DONE {what}" not in text:
        raise ToolFailedError(f"Magic {what} did not finish (exit {proc.returncode}); see {log}")
    return text


def extract(
    gds: Path,
    top: str,
    run_dir: Path,
    kit: Kit,
    variant: str,
    ports: tuple[str, ...],
    *,
    resistance: bool = True,
) -> Path:
    """Extract `top` of `gds` with parasitics; return an ngspice netlist `.subckt top <ports>`.

    The file is `run_dir/<top>_pex_<variant>.spice`; Magic works in a sibling folder
    `magic_extract_<variant>/` (log: magic.log there).
    """
    if variant not in kit.rc_variants:
        raise ParameterError(f"variant = {variant!r} is not one of the kit's RC variants {list(kit.rc_variants)}")
    style = "" if variant == "nominal" else variant  # Magic's plain ngspice() style
    _check_name(top, "top")
    ports = tuple(ports)
    if not ports:
        raise ParameterError("ports = (): at least one port is needed")
    for p in ports:
        _check_name(p, "ports")
    if len(set(ports)) != len(ports):
        raise ParameterError(f"ports = {ports}: a port is listed twice")
    gds_path = require_file(gds, "gds")
    run_dir = Path(run_dir).resolve()
    work = run_dir / f"magic_extract_{variant}"
    out = run_dir / f"{top}_pex_{variant}.spice"
    out.unlink(missing_ok=True)  # a failed run must not leave an older result looking current
    call = f"odemux_extract {_tcl(str(gds_path), 'gds')} {top} {_tcl(style, 'variant')} {{{' '.join(ports)}}} {int(resistance)}"
    text = _run_magic(call, work, kit, "extract")
    styles = re.findall(r'^The current style is "([^"]*)"', text, re.M)
    if not styles or styles[-1] != f"ngspice({style})":
        raise ToolFailedError(f"Magic did not select extraction style ngspice({style}); see {work / 'magic.log'}")
    raw = work / f"{top}.spice"
    if not raw.is_file():
        raise ToolFailedError(f"Magic wrote no netlist {raw}; see {work / 'magic.log'}")
    text_raw = raw.read_text()
    ext = work / f"{top}.ext"
    try:
        substrate = _substrate_name(ext)
        if resistance:
            lumped = work / f"{top}_lumped.spice"
            if not lumped.is_file():
                raise ToolFailedError(f"Magic wrote no lumped netlist {lumped}")
            text_raw = fix_extresist_caps(text_raw, lumped.read_text(), substrate)
        # The resistors with the node names of the netlist at hand: extresist's pieces are in its .res.ext.
        regions = resistor_bodies((work / f"{top}.res.ext" if resistance else ext).read_text())
        if sorted(r.body for r in regions) != sorted(r.body for r in resistor_bodies(ext.read_text())):
            raise ToolFailedError("the resistors of the .res.ext are not those of the .ext")
        tie = tie_resistor_bodies(text_raw, regions, substrate)
        body = reorder_ports(tie.netlist, top, ports)
        floating = floating_nodes(body, ports)
        if floating:
            raise ToolFailedError(f"node(s) {floating[:5]} of the extracted netlist only capacitors touch: no DC operating point")
    except (ToolFailedError, OSError) as err:
        raise ToolFailedError(f"{err}; see {work / 'magic.log'}") from None
    header = (
        f"* {top}: parasitic extraction by Magic, style ngspice({style}), flattened, cthresh 0, "
        f"{'extresist (metal/contact R, substrate C spread over the R network)' if resistance else 'lumped C, no R'}; "
        f"mm_ok=1 on every kit device, so a Monte Carlo draws its mismatch\n"
        f"* source: {gds_path}\n"
        f"* poly resistor regions (a node of their own in Magic, in no device call): {len(regions)}, their C moved onto\n"
        f"* the resistors' ends: {_femto(tie.to_bulk)} to the bulk left to the kit model, {_femto(tie.moved)} moved, "
        f"{_femto(tie.shorted)} on an end itself dropped\n"
    )
    models = (kit.nmos_hv.model, kit.pmos_hv.model, kit.rppd.model, kit.cmim.model)
    return write_atomic(out, header + with_mismatch(canonical_order(body), models))


def with_mismatch(netlist: str, models: tuple[str, ...]) -> str:
    """`mm_ok=1` added to every X call of one of `models`: the kit's subcircuits draw mismatch only
    for instances that carry it, and Magic does not write it."""
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(w in models for w in words) and not any(w.startswith("mm_ok=") for w in words):
            line += " mm_ok=1"
        out.append(line)
    return "\n".join(out) + "\n"


def lef(gds: Path, top: str, run_dir: Path, kit: Kit, pins: dict[str, tuple[str, str]]) -> Path:
    """Write `run_dir/<top>.lef`: SIZE from the prBoundary, one PIN per entry of `pins`.

    pins = {name: (DIRECTION, USE)}, e.g. {'inp': ('INOUT', 'SIGNAL'), 'vss': ('INOUT', 'GROUND')}.
    """
    _check_name(top, "top")
    if not pins:
        raise ParameterError("pins = {}: at least one pin is needed")
    words = []
    for name, spec in pins.items():
        _check_name(name, "pins")
        if not (isinstance(spec, tuple) and len(spec) == 2):
            raise ParameterError(f"pins[{name!r}] = {spec!r}: must be (direction, use)")
        direction, use = spec
        if direction not in LEF_DIRECTIONS:
            raise ParameterError(f"pins[{name!r}].direction = {direction!r} is not one of {list(LEF_DIRECTIONS)}")
        if use not in LEF_USES:
            raise ParameterError(f"pins[{name!r}].use = {use!r} is not one of {list(LEF_USES)}")
        words.append(f"{name} {LEF_DIRECTIONS[direction]} {LEF_USES[use]}")
    gds_path = require_file(gds, "gds")
    run_dir = Path(run_dir).resolve()
    work = run_dir / "magic_lef"
    raw = work / f"{top}.lef"
    out = run_dir / f"{top}.lef"
    out.unlink(missing_ok=True)
    call = f"odemux_lef {_tcl(str(gds_path), 'gds')} {top} {{{' '.join(words)}}} {_tcl(str(raw), 'run_dir')}"
    text = _run_magic(call, work, kit, "lef")
    log = work / "magic.log"
    bbox = re.search(r"^ODEMUX BOUNDARY (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if not raw.is_file():
        raise ToolFailedError(f"Magic wrote no LEF {raw}; see {log}")
    lef_text = raw.read_text()
    macros = [m for m in parse_lef(lef_text) if m.name == top]
    if not macros:
        raise ToolFailedError(f"LEF {raw} has no MACRO {top}; see {log}")
    macro = macros[0]
    want = (float(bbox.group(3)) - float(bbox.group(1)), float(bbox.group(4)) - float(bbox.group(2)))
    if macro.size is None or any(abs(a - b) > 1e-3 for a, b in zip(macro.size, want)):
        raise ToolFailedError(f"LEF SIZE {macro.size} is not the prBoundary size {want}; see {log}")
    for name, (direction, use) in pins.items():
        if macro.pins.get(name) != (direction, use):
            raise ToolFailedError(f"LEF PIN {name}: got (DIRECTION, USE) {macro.pins.get(name)}, want {(direction, use)}; see {log}")
    extra = sorted(set(macro.pins) - set(pins))
    if extra:
        raise ToolFailedError(f"LEF has PIN(s) {extra} that are not in pins (labels on a .pin layer?); see {log}")
    return write_atomic(out, lef_text)


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def lumped(netlist: str, top: str, name: str) -> str:
    """The subcircuit `top` of an extresist netlist reduced for long transients, as `.subckt name`:
    each net's pieces joined (its metal resistors dropped), its capacitors summed per pair of nets,
    and the parallel fingers of each MOS (one model, gate, bulk, drain/source pair and length) one
    call of their summed width and area with ng fingers. Passives and every other call keep their
    nodes' nets."""
    ports, body = subckt(netlist, top)
    caps: dict[tuple[str, str], float] = defaultdict(float)
    fingers: dict[tuple, list[dict[str, str]]] = defaultdict(list)
    others = []
    for words in body:
        kind = words[0][0].upper()
        if kind == "R":
            if base_net(words[1]) != base_net(words[2]):
                raise ToolFailedError(f"{words[0]} joins two nets ({words[1]}, {words[2]}): not a metal resistor of one net")
        elif kind == "C":
            a, b = sorted((base_net(words[1]), base_net(words[2])))
            if a != b:
                caps[(a, b)] += spice_number(words[3])
        elif kind == "X" and len(words) > 5 and words[5] in MOS_MODELS:
            d, g, s, b = (base_net(w) for w in words[1:5])
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            key = (words[5], g, b, tuple(sorted((d, s))), params["l"])
            if fingers[key] and fingers[key][0]["d"] != d:  # a finger the other way round: its areas by the first's sides
                params = dict(params, ad=params.get("as"), **{"as": params.get("ad")}, pd=params.get("ps"), ps=params.get("pd"))
                params = {k: v for k, v in params.items() if v is not None}
                d, s = s, d
            fingers[key].append(dict(params, d=d, s=s))
        else:
            at = next((i for i, w in enumerate(words) if "=" in w), len(words))
            nodes = [base_net(w) for w in words[1:at - 1]]
            others.append(" ".join([words[0], *nodes, *words[at - 1:]]))
    lines = [f".subckt {name} {' '.join(ports)}"]
    for k, ((model, g, b, _, l), group) in enumerate(sorted(fingers.items())):
        first = group[0]
        total = {p: sum(spice_number(f[p]) for f in group) for p in ("w", "ad", "as", "pd", "ps") if p in first}
        sizes = " ".join(f"{p}={v:.6g}" for p, v in total.items())
        lines.append(f"XM{k} {first['d']} {g} {first['s']} {b} {model} {sizes} l={l} ng={len(group)} mm_ok=1")
    lines += others
    lines += [f"C{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(caps.items()))]
    return "\n".join([*lines, f".ends {name}", ""])


MAGIC_DRC_STYLE = "drc(fast)"  # every rule of the kit's Magic deck but the variants of drc(full)
MAGIC_DRC_FULL = "drc(full)"


@dataclass(frozen=True)
class MagicDrc:
    style: str
    errors: int
    by_rule: dict[str, int]


def drc(gds: Path, top: str, run_dir: Path, kit: Kit, style: str = MAGIC_DRC_STYLE) -> MagicDrc:
    """Magic's DRC of the flattened `top` in the kit's DRC style `style`: its error count and rules."""
    _check_name(top, "top")
    work = Path(run_dir).resolve() / "magic_drc"
    text = _run_magic(f"odemux_drc {_tcl(str(require_file(gds, 'gds')), 'gds')} {top} {_tcl(style, 'style')}", work, kit, "drc")
    count = re.search(r"^ODEMUX DRC COUNT (\d+)\s*$", text, re.M)
    if count is None:
        raise ToolFailedError(f"Magic DRC printed no count; see {work / 'magic.log'}")
    rules = {why.strip(): int(n) for n, why in re.findall(r"^ODEMUX DRC WHY (\d+) (.*)$", text, re.M)}
    return MagicDrc(style, int(count.group(1)), rules)


def lvs_netlist(gds: Path, top: str, run_dir: Path, kit: Kit, ports: tuple[str, ...]) -> Path:
    """Magic's device netlist of the flattened `top` for a second LVS engine (no parasitics)."""
    _check_name(top, "top")
    for p in ports:
        _check_name(p, "ports")
    work = Path(run_dir).resolve() / "magic_lvs"
    out = work / f"{top}_lvs.spice"
    _run_magic(f"odemux_lvs_netlist {_tcl(str(require_file(gds, 'gds')), 'gds')} {top} {{{' '.join(ports)}}} {_tcl(str(out), 'out')}",
               work, kit, "lvs netlist")
    if not out.is_file():
        raise ToolFailedError(f"Magic wrote no LVS netlist {out}; see {work / 'magic.log'}")
    return out
