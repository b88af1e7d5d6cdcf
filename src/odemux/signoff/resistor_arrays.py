"""The layout check of resistor arrays, read from a finished GDS (what was drawn, not what the
generator meant to draw), and the resistor chains of an extracted netlist.

A unit is one rppd body (PolyRes); its two heads are the GatPoly pieces beside the body, and their
nets come from a flat connectivity extraction (GatPoly heads, Cont, Metal1-5, Via1-4) named by the
labels on the metals' text datatype. A net is a terminal when it carries a label, a MOS gate or a
diffusion contact (or, in a netlist, a port or any device other than the resistors): a chain runs
from a terminal through nets that only two of its units touch, to a terminal. A dummy is a unit
whose two heads are on one net. An array is a row of units at one pitch: a gap wider than
ARRAY_BREAK times the row's least gap starts another array.

`array_checks(gds, top, chain_units)` gives {check: {'pass': bool, 'detail': str}}:
- "resistor units": every unit the cell's w x l, and as many units as the chains and dummies need;
- "resistor chains": the chains' unit counts are `chain_units` (e.g. 1, 1, 5, 5), each in one array;
- "interleave": in each array, two chains of equal count, their units alternating A B A B;
- "end dummies": each array starts and ends with a dummy and holds no other.
"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

import klayout.db as db

from odemux.errors import ParameterError
from odemux.kit import tech
from odemux.signoff import magic
from odemux.signoff.matching import METAL_STACK, _read, _result, _Shapes

CHECK_NAMES = ("resistor units", "resistor chains", "interleave", "end dummies")
ARRAY_BREAK = 2.0


@dataclass(frozen=True)
class Unit:
    """One rppd body: its PolyRes box (nm) and the nets of its low and high heads."""

    box: tuple[int, int, int, int]
    heads: tuple[str, str]

    @property
    def dummy(self) -> bool:
        return self.heads[0] == self.heads[1]

    @property
    def size(self) -> tuple[int, int]:
        """(w, l) in nm: the body across and along its current (along its longer side)."""
        x0, y0, x1, y1 = self.box
        return min(x1 - x0, y1 - y0), max(x1 - x0, y1 - y0)


def chains(edges: list[tuple[str, str]], terminals: set[str]) -> list[list[int]]:
    """Chains of two-terminal elements (edges between nets, indices into `edges`): each runs from
    a terminal net through nets that exactly two of the edges touch and that are not terminals.
    Elements with both ends on one net belong to none."""
    degree = Counter(n for a, b in edges if a != b for n in (a, b))
    inner = {n for n, d in degree.items() if d == 2 and n not in terminals}
    at: dict[str, list[int]] = {}
    for i, (a, b) in enumerate(edges):
        if a != b:
            at.setdefault(a, []).append(i)
            at.setdefault(b, []).append(i)
    seen: set[int] = set()
    found = []
    for start, (a, b) in enumerate(edges):
        if start in seen or a == b or (a in inner and b in inner):
            continue
        chain, net, i = [], a if a not in inner else b, start
        while True:
            chain.append(i)
            seen.add(i)
            a, b = edges[i]
            net = b if net == a else a
            if net not in inner:
                break
            i = next(j for j in at[net] if j != i)
        found.append(chain)
    # a loop of inner nets only (no terminal) is a chain too
    rest = [i for i, (a, b) in enumerate(edges) if i not in seen and a != b]
    while rest:
        loop, i, net = [], rest[0], edges[rest[0]][0]
        while i not in loop:
            loop.append(i)
            a, b = edges[i]
            net = b if net == a else a
            i = next(j for j in at[net] if j != i)
        seen.update(loop)
        found.append(loop)
        rest = [i for i in rest if i not in seen]
    return found


def units_of(gds: Path, top: str) -> list[Unit]:
    """Every rppd body of `top` (flattened) with its heads' nets."""
    shapes = _Shapes(_read(gds), top)
    L = tech.LAYERS
    body_index = shapes.layout.find_layer(*L["PolyRes"])
    # the cell's own resistors: a child block's (e.g. an OTA's Rz) belong to that block's checks
    body = db.Region() if body_index is None else db.Region(shapes.cell.shapes(body_index)).merged()
    poly_all = shapes.region(L["GatPoly"])
    activ = shapes.region(L["Activ"])
    cont = shapes.region(L["Cont"])
    poly = (poly_all - shapes.region(L["PolyRes"]) - activ).merged()  # heads and gate straps
    marks = (poly_all & activ).merged() + (cont & activ).merged()  # MOS gates and diffusion contacts
    l2n = db.LayoutToNetlist(top, tech.DBU_UM)
    l2n.register(poly, "poly")
    l2n.register(marks, "marks")
    regions = []
    for name, drawing, label in METAL_STACK:
        region = cont if name == "Cont" else shapes.region(drawing)
        l2n.register(region, name)
        regions.append((region, label))
    for layer in (poly, marks):
        l2n.connect(layer)
        l2n.connect(layer, cont)
    l2n.connect(marks, poly)
    for (region, label), (above, _) in zip(regions, regions[1:] + [(None, None)]):
        l2n.connect(region)
        if above is not None:
            l2n.connect(region, above)
        if label is not None:
            l2n.connect(region, shapes.texts(label))
    l2n.extract_netlist()
    net_name: dict[int, str] = {}

    def name_of(head: db.Box) -> str:
        net = l2n.probe_net(poly, head.center())
        if net is None:
            return "?"
        if net.cluster_id not in net_name:
            marked = not l2n.shapes_of_net(net, marks, True).is_empty()
            net_name[net.cluster_id] = net.name or f"${net.cluster_id}{'*' if marked else ''}"
        return net_name[net.cluster_id]

    found = []
    for piece in body.each():
        b = piece.bbox()
        vertical = b.height() >= b.width()
        ends = poly.interacting(db.Region(b.enlarged(1, 1)))
        parts = sorted((p.bbox() for p in ends.each()), key=lambda h: (h.bottom, h.left) if vertical else (h.left, h.bottom))
        if len(parts) != 2:
            found.append(Unit((b.left, b.bottom, b.right, b.top), ("?", "??")))
            continue
        found.append(Unit((b.left, b.bottom, b.right, b.top), (name_of(parts[0]), name_of(parts[1]))))
    return found


def is_terminal(net: str) -> bool:
    """A labelled net, or one that reaches a MOS gate or a diffusion contact (marked '*')."""
    return not net.startswith("$") or net.endswith("*")


def arrays_of(units: list[Unit]) -> list[list[int]]:
    """Rows of units (same bottom and top), split where a gap is over ARRAY_BREAK times the row's least."""
    rows: dict[tuple[int, int], list[int]] = {}
    for i, u in enumerate(units):
        rows.setdefault((u.box[1], u.box[3]), []).append(i)
    arrays = []
    for members in rows.values():
        members.sort(key=lambda i: units[i].box[0])
        gaps = [units[b].box[0] - units[a].box[2] for a, b in zip(members, members[1:])]
        least = min(gaps) if gaps else 0
        current = [members[0]]
        for i, gap in zip(members[1:], gaps):
            if gap > ARRAY_BREAK * least:
                arrays.append(current)
                current = []
            current.append(i)
        arrays.append(current)
    return sorted(arrays, key=lambda a: (units[a[0]].box[1], units[a[0]].box[0]))


def _um(nm: float) -> str:
    return f"{nm / 1000:g}"


def array_checks(gds: Path, top: str, chain_units: Iterable[int], unit_um: tuple[float, float]) -> dict[str, dict]:
    """The four checks of the module's docstring, every unit `unit_um` (w, l); a missing top cell
    or no unit fails them all."""
    want = sorted(int(n) for n in chain_units)
    if not want or min(want) < 1:
        raise ParameterError(f"chain_units = {want}: each chain needs at least one unit")
    layout = _read(gds)
    if not layout.has_cell(top):
        return {name: _result(False, f"top cell {top!r} not in {Path(gds).name}") for name in CHECK_NAMES}
    units = units_of(gds, top)
    if not units:
        return {name: _result(False, f"no rppd body (PolyRes) in {top}") for name in CHECK_NAMES}
    return judge_arrays(units, want, unit_um)


def judge_arrays(units: list[Unit], want: list[int], unit_um: tuple[float, float]) -> dict[str, dict]:
    """The four checks on units read from a layout: `want` the chains' unit counts, sorted."""
    result = {}
    sizes = Counter(u.size for u in units)
    dummies = [i for i, u in enumerate(units) if u.dummy]
    found = chains([u.heads for u in units], {u.heads[k] for u in units for k in (0, 1) if is_terminal(u.heads[k])})
    arrays = arrays_of(units)
    array_of = {i: a for a, members in enumerate(arrays) for i in members}
    need = sum(want) + 2 * len(arrays)
    size_text = ", ".join(f"{n} of {_um(w)} x {_um(l)} um" for (w, l), n in sizes.most_common())
    unit = (round(unit_um[0] * 1000), round(unit_um[1] * 1000))
    result["resistor units"] = _result(set(sizes) == {unit} and len(units) == need,
                                       f"{len(units)} units ({size_text}); the chains and two dummies per array need {need} "
                                       f"of {_um(unit[0])} x {_um(unit[1])} um")
    counts = sorted(len(c) for c in found)
    split = [c for c in found if len({array_of[i] for i in c}) > 1]
    result["resistor chains"] = _result(counts == want and not split,
                                        f"chains of {counts} units, expected {want}" + (f"; {len(split)} chain(s) spread over two arrays" if split else ""))
    chain_of = {i: k for k, c in enumerate(found) for i in c}
    interleave, ends = [], []
    ok_interleave = ok_ends = True
    for a, members in enumerate(arrays):
        inner = [i for i in members if not units[i].dummy]
        letters = {}
        pattern = "".join("D" if units[i].dummy else letters.setdefault(chain_of.get(i, -1), "ABCDEFGH"[len(letters) % 8]) for i in members)
        per_chain = Counter(chain_of.get(i, -1) for i in inner)
        alternating = all(chain_of.get(x) != chain_of.get(y) for x, y in zip(inner, inner[1:]))
        good = len(per_chain) == 2 and len(set(per_chain.values())) == 1 and alternating
        ok_interleave &= good
        interleave.append(f"array {a + 1} ({_um(units[members[0]].box[0])} um): {pattern}")
        inside = [i for i in members[1:-1] if units[i].dummy]
        good_ends = units[members[0]].dummy and units[members[-1]].dummy and not inside
        ok_ends &= good_ends
        ends.append(f"array {a + 1}: {'dummy' if units[members[0]].dummy else 'NO dummy'} first, "
                    f"{'dummy' if units[members[-1]].dummy else 'NO dummy'} last" + (f", {len(inside)} inside" if inside else ""))
    result["interleave"] = _result(ok_interleave, "; ".join(interleave) + " (A B alternate, equal counts)")
    result["end dummies"] = _result(ok_ends and len(dummies) == 2 * len(arrays), "; ".join(ends))
    return result


def netlist_chains(netlist: str, model: str, ports: Iterable[str]) -> list[list[tuple[str, str, float, float]]]:
    """The resistor chains of a netlist's device lines: each a list of (net, net, w, l) per unit of
    `model` (nets are base nets: Magic's pieces of one net joined), from one terminal to another;
    a terminal is a port or a net any other X call touches."""
    units = [(nodes[0], nodes[1], magic.spice_number(p["w"]), magic.spice_number(p["l"])) for nodes, p in magic.device_calls(netlist, model)]
    terminals = set(ports)
    for line in magic.logical_lines(netlist):
        words = line.split()
        if words and words[0][0] in "Xx" and model not in words:
            terminals.update(magic.base_net(w) for w in words[1:] if "=" not in w)
    found = chains([(a, b) for a, b, _, _ in units], terminals)
    return [[units[i] for i in c] for c in found]


def chain_ends(chain: list[tuple[str, str, float, float]]) -> set[str]:
    """The two end nets of a chain: the nets its units touch an odd number of times."""
    count = Counter(n for u in chain for n in u[:2])
    return {n for n, k in count.items() if k % 2}


def gain_ratio(netlist: str, top: str, model: str, ports: Iterable[str], out: str) -> dict:
    """R2/R1 of a difference amplifier read from the subcircuit `top` of a netlist: R2 is the
    chain that ends on `out`, R1 the other chain that ends on R2's other end; each resistance is
    its units' squares (l / w: the sheet, the heads left out). Also each chain's unit count."""
    found = netlist_chains("\n".join(" ".join(words) for words in magic.subckt(netlist, top)[1]), model, ports)
    r2 = [c for c in found if out in chain_ends(c)]
    if len(r2) != 1:
        raise ParameterError(f"{top}: {len(r2)} resistor chains end on {out!r}; expected one (R2)")
    inner = chain_ends(r2[0]) - {out}
    r1 = [c for c in found if c is not r2[0] and chain_ends(c) & inner]
    if len(r1) != 1:
        raise ParameterError(f"{top}: {len(r1)} resistor chains end on R2's other end {sorted(inner)}; expected one (R1)")
    squares = [sum(l / w for _, _, w, l in c) for c in (r2[0], r1[0])]
    return {"ratio": squares[0] / squares[1], "r2_units": len(r2[0]), "r1_units": len(r1[0])}
