"""The generator's own layout check of a cross-quad input pair and its n-well guard ring, read
from a finished GDS (what was drawn, not what the generator meant to draw).

- `pair_devices(gds, top, inputs)`: the HV PMOS devices of the pair array, recognised from the
  shapes: gate fingers are GatPoly & Activ & pSD & NWell & ThickGateOx; fingers on one merged Activ
  shape whose gates are on one net form one device; nets come from a flat connectivity extraction
  (diffusion, GatPoly, Cont, Metal1-5 and Via1-4) named by the labels on the metals' text datatype.
- `check_cross_quad(devices, inputs, tolerance_nm)`: halves, common centroid, A B / B A placement
  and the row-end dummies.
- `check_guard_ring(gds, top, devices)`: one closed ntap ring whose hole holds the whole array.
- `layout_checks(gds, top, inputs, tolerance_nm)`: all of them; a missing top cell or pair gives
  failing entries, a missing or unreadable file a ParameterError naming `gds`.

Every result is {check name: {"pass": bool, "detail": str}}; details give coordinates in um.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import klayout.db as db

from odemux.errors import InputFileError, ParameterError
from odemux.kit import tech
from odemux.tools import require_file

# Label layers of the upper metals (text datatype of their drawing layer).
METAL4_TEXT = (tech.LAYERS["Metal4"][0], tech.LABEL_DATATYPE)
METAL5_TEXT = (tech.LAYERS["Metal5"][0], tech.LABEL_DATATYPE)

# The conducting stack from the first contact up, bottom to top: (name, drawing layer, label layer or None).
METAL_STACK = (
    ("Cont", tech.LAYERS["Cont"], None),
    ("Metal1", tech.LAYERS["Metal1"], tech.LAYERS["Metal1.text"]),
    ("Via1", tech.LAYERS["Via1"], None),
    ("Metal2", tech.LAYERS["Metal2"], tech.LAYERS["Metal2.text"]),
    ("Via2", tech.LAYERS["Via2"], None),
    ("Metal3", tech.LAYERS["Metal3"], tech.LAYERS["Metal3.text"]),
    ("Via3", tech.LAYERS["Via3"], None),
    ("Metal4", tech.LAYERS["Metal4"], METAL4_TEXT),
    ("Via4", tech.LAYERS["Via4"], None),
    ("Metal5", tech.LAYERS["Metal5"], METAL5_TEXT),
)

CHECK_NAMES = ("pair halves", "common centroid", "diagonal", "dummies")
RING_CHECK = "guard ring"
CLOSE_GAP_NM = 1000     # gaps in a side of an open ring up to twice this are located and named
EPS_NM = 1e-6           # floating-point slack on the centroid tolerance
MAX_LISTED = 6          # devices or places named in one detail


@dataclass(frozen=True)
class PairDevice:
    """One recognised HV PMOS device: the merged fingers of one half, or a dummy."""

    gate: str                                  # gate net: its label, or '$N' for an unlabelled net
    source_drain: frozenset[str]               # nets of its source/drain diffusions
    centroid: tuple[float, float]              # nm, area-weighted centroid of its gate region
    box: tuple[int, int, int, int]             # nm, bbox of its gate region (x0, y0, x1, y1)
    fingers: int
    is_dummy: bool                             # gate net equals every S/D net
    finger_w_nm: int = 0                       # width of each finger (0 when the fingers differ)
    finger_l_nm: int = 0                       # length of each finger (0 when the fingers differ)
    width_nm: int = 0                          # total W: the sum of the finger widths
    area_nm2: int = 0                          # gate area
    active_box: tuple[int, int, int, int] | None = None  # nm, bbox of its Activ shape
    gate_names: frozenset[str] = field(default_factory=frozenset)  # every label on the gate net
    gate_net_id: int = -1                      # the extracted gate net (two nets may carry one label)


# ---------------------------------------------------------------------------------------------
# reading the layout


def _um(value_nm: float) -> str:
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _nm(value_nm: float) -> str:
    text = f"{value_nm:.2f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _pt(x: float, y: float) -> str:
    return f"({_um(x)}, {_um(y)}) um"


def _box_um(b: tuple[int, int, int, int]) -> str:
    return f"({_um(b[0])}, {_um(b[1])})-({_um(b[2])}, {_um(b[3])}) um"


def _listed(items: list[str]) -> str:
    shown = ", ".join(items[:MAX_LISTED])
    return shown + (f" and {len(items) - MAX_LISTED} more" if len(items) > MAX_LISTED else "")


def _inputs(inputs: Iterable[str]) -> tuple[str, ...]:
    names = tuple(inputs)
    if len(names) != 2 or len(set(names)) != 2 or not all(isinstance(n, str) and n for n in names):
        raise ParameterError(f"inputs = {names!r}: give the two gate net names of the pair")
    return names


def _tolerance(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or math.isinf(value):
        raise ParameterError(f"tolerance_nm = {value!r}: give a distance of 0 nm or more")
    return float(value)


def _as_tuple(b: db.Box) -> tuple[int, int, int, int]:
    return (b.left, b.bottom, b.right, b.top)


def _read(gds: Path) -> db.Layout:
    try:
        path = require_file(gds, "gds")
    except InputFileError as exc:
        raise ParameterError(f"gds = {str(gds)!r}: no such file") from exc
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise ParameterError(f"gds = {str(gds)!r}: not a readable layout ({str(exc).splitlines()[0]})") from exc
    return layout


class _Shapes:
    """Flat merged regions and label texts of one top cell."""

    def __init__(self, layout: db.Layout, top: str):
        if not layout.has_cell(top):
            raise ParameterError(f"top = {top!r}: no such cell in the layout")
        self.layout = layout
        self.cell = layout.cell(top)
        self.scale = layout.dbu / tech.DBU_UM   # database units -> nm

    def _flat(self, kind, ld: tuple[int, int]):
        """Every shape of layer `ld` under the top cell as a `kind` (Region or Texts), in nm."""
        index = self.layout.find_layer(*ld)
        if index is None:
            return kind()
        flat = kind(self.cell.begin_shapes_rec(index))
        return flat.transformed(db.ICplxTrans(self.scale)) if self.scale != 1 else flat

    def region(self, ld: tuple[int, int]) -> db.Region:
        return self._flat(db.Region, ld).merged()

    def texts(self, ld: tuple[int, int]) -> db.Texts:
        return self._flat(db.Texts, ld)


def _shapes(gds: Path, top: str) -> _Shapes:
    return _Shapes(_read(gds), top)


# ---------------------------------------------------------------------------------------------
# recognising devices


def _inside_point(poly: db.Polygon) -> db.Point:
    """A point strictly inside `poly` (the vertex mean of one of its convex pieces)."""
    if poly.is_box():
        b = poly.bbox()
        return b.center()
    piece = max(poly.decompose_convex(), key=lambda p: p.area())
    pts = list(piece.each_point_hull())
    return db.Point(round(sum(p.x for p in pts) / len(pts)), round(sum(p.y for p in pts) / len(pts)))


def _centroid(poly: db.Polygon) -> tuple[float, float, float]:
    """(area, cx, cy) of a polygon with holes (shoelace over hull and holes)."""
    def ring(points: list[db.Point]) -> tuple[float, float, float]:
        a = cx = cy = 0.0
        n = len(points)
        for i in range(n):
            p, q = points[i], points[(i + 1) % n]
            cross = p.x * q.y - q.x * p.y
            a += cross
            cx += (p.x + q.x) * cross
            cy += (p.y + q.y) * cross
        return a / 2, cx / 6, cy / 6

    area, mx, my = ring(list(poly.each_point_hull()))
    sign = 1 if area >= 0 else -1
    area, mx, my = abs(area), sign * mx, sign * my
    for h in range(poly.holes()):
        ha, hx, hy = ring(list(poly.each_point_hole(h)))
        hs = 1 if ha >= 0 else -1
        area -= abs(ha)
        mx -= hs * hx
        my -= hs * hy
    if area <= 0:
        c = poly.bbox().center()
        return 0.0, float(c.x), float(c.y)
    return area, mx / area, my / area


def _net_label(net) -> tuple[str, frozenset[str], int]:
    """(name, the label names it carries, net id): an unlabelled net is named '$<id>'."""
    if net is None:
        return "", frozenset(), -1
    name = net.name or ""
    if name:
        names = frozenset(n.strip() for n in name.split(",") if n.strip())
        return name, names, net.cluster_id
    return net.expanded_name(), frozenset(), net.cluster_id


@dataclass
class _Finger:
    poly: db.Polygon
    box: db.Box
    active: int
    gate: str
    gate_names: frozenset[str]
    gate_id: int
    sd: set[str]
    w: int
    l: int
    area: float
    cx: float
    cy: float


def _extract(shapes: _Shapes) -> list[PairDevice]:
    """Every HV PMOS device (grouped fingers) of the cell."""
    L = tech.LAYERS
    activ = shapes.region(L["Activ"])
    poly = shapes.region(L["GatPoly"])
    gates = (poly & activ & shapes.region(L["pSD"]) & shapes.region(L["NWell"]) & shapes.region(L["ThickGateOx"])).merged()
    if gates.is_empty():
        return []
    diff = (activ - poly).merged()

    l2n = db.LayoutToNetlist(shapes.cell.name, tech.DBU_UM)
    l2n.register(diff, "diff")
    l2n.register(poly, "poly")
    conductors = []
    for name, ld, text in METAL_STACK:
        region = shapes.region(ld)
        l2n.register(region, name)
        conductors.append(region)
        if text is not None:
            labels = shapes.texts(text)
            l2n.register(labels, f"{name}.text")
            l2n.connect(region, labels)
    l2n.connect(diff)
    l2n.connect(poly)
    for region in conductors:
        l2n.connect(region)
    cont = conductors[0]
    l2n.connect(diff, cont)
    l2n.connect(poly, cont)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    actives = list(activ.each())
    active_boxes = [a.bbox() for a in actives]
    sd_pieces = list(diff.interacting(gates.sized(1)).each())
    sd_nets = [_net_label(l2n.probe_net(diff, _inside_point(p)))[0] for p in sd_pieces]
    sd_boxes = [p.bbox() for p in sd_pieces]

    fingers: list[_Finger] = []
    for g in gates.each():
        gb = g.bbox()
        centre = _inside_point(g)
        owner = next(
            (i for i, (a, ab) in enumerate(zip(actives, active_boxes)) if ab.contains(centre) and a.inside(centre)), -1
        )
        gate, names, gate_id = _net_label(l2n.probe_net(poly, centre))
        nets: set[str] = set()
        vertical = horizontal = 0
        probe = db.Region(g).sized(1)
        for piece, pb, net in zip(sd_pieces, sd_boxes, sd_nets):
            if not pb.touches(gb):
                continue
            touch = pb & gb
            if touch.empty() or (touch.width() == 0 and touch.height() == 0):
                continue
            if not piece.is_box() and db.Region(piece).interacting(probe).is_empty():
                continue
            nets.add(net)
            if touch.width() == 0:
                vertical += touch.height()
            else:
                horizontal += touch.width()
        # S/D beside the finger on the left/right: the channel runs in x, width along y.
        if vertical >= horizontal:
            w, l = gb.height(), gb.width()
        else:
            w, l = gb.width(), gb.height()
        area, cx, cy = _centroid(g)
        fingers.append(_Finger(g, gb, owner, gate, names, gate_id, nets, w, l, area, cx, cy))

    groups: dict[tuple[int, int], list[_Finger]] = {}
    for f in fingers:
        groups.setdefault((f.active, f.gate_id), []).append(f)
    devices = []
    for (owner, gate_id), members in groups.items():
        gate = members[0].gate
        area = sum(f.area for f in members)
        cx = sum(f.area * f.cx for f in members) / area
        cy = sum(f.area * f.cy for f in members) / area
        box = db.Box()
        for f in members:
            box += f.box
        sd = set().union(*(f.sd for f in members))
        ws = {f.w for f in members}
        ls = {f.l for f in members}
        devices.append(PairDevice(
            gate=gate,
            source_drain=frozenset(sd),
            centroid=(cx, cy),
            box=_as_tuple(box),
            fingers=len(members),
            is_dummy=bool(sd) and sd == {gate},
            finger_w_nm=ws.pop() if len(ws) == 1 else 0,
            finger_l_nm=ls.pop() if len(ls) == 1 else 0,
            width_nm=sum(f.w for f in members),
            area_nm2=round(area),
            active_box=_as_tuple(active_boxes[owner]) if owner >= 0 else None,
            gate_names=members[0].gate_names,
            gate_net_id=gate_id,
        ))
    devices.sort(key=lambda d: (-d.centroid[1], d.centroid[0]))
    return devices


def _y_overlap(a: tuple[int, int, int, int], b: tuple[int, int, int, int]) -> bool:
    return a[1] < b[3] and b[1] < a[3]


def _select_pair(shapes: _Shapes, devices: list[PairDevice], inputs: tuple[str, ...]) -> list[PairDevice]:
    wanted = set(inputs)
    halves = [d for d in devices if d.gate_names & wanted]
    if not halves:
        return []
    wells = list(shapes.region(tech.LAYERS["NWell"]).each())

    def well_of(d: PairDevice) -> int:
        p = db.Point(round(d.centroid[0]), round(d.centroid[1]))
        return next((i for i, w in enumerate(wells) if w.inside(p)), -1)

    pair_wells = {well_of(d) for d in halves}
    dummies = [
        d for d in devices
        if d.is_dummy and d not in halves and well_of(d) in pair_wells and any(_y_overlap(d.box, h.box) for h in halves)
    ]
    return [d for d in devices if d in halves or d in dummies]


def pair_devices(gds: Path, top: str, inputs: Iterable[str] = ("inp", "inn")) -> list[PairDevice]:
    """The HV PMOS devices of the pair array in `gds`: those whose gate net carries one of `inputs`,
    and the dummies in the same rows (y bands) and well. Ordered top row first, left to right."""
    inputs = _inputs(inputs)
    shapes = _shapes(gds, top)
    return _select_pair(shapes, _extract(shapes), inputs)


# ---------------------------------------------------------------------------------------------
# the cross-quad


def _result(ok: bool, detail: str) -> dict:
    return {"pass": bool(ok), "detail": detail}


def _rows(halves: list[PairDevice]) -> list[tuple[int, int, list[PairDevice]]]:
    """Pair halves grouped in rows by overlapping y ranges: [(y0, y1, devices)], top row first."""
    rows: list[tuple[int, int, list[PairDevice]]] = []
    for d in sorted(halves, key=lambda d: d.box[1]):
        if rows and d.box[1] < rows[-1][1]:
            y0, y1, members = rows[-1]
            rows[-1] = (y0, max(y1, d.box[3]), members + [d])
        else:
            rows.append((d.box[1], d.box[3], [d]))
    return rows[::-1]


def _row_name(index: int, y0: int, y1: int) -> str:
    return f"row {index + 1} (y {_um(y0)}..{_um(y1)} um)"


def _who(d: PairDevice) -> str:
    kind = "dummy" if d.is_dummy else f"{d.gate} half"
    return f"{kind} at {_pt(*d.centroid)}"


def _halves_by_input(devices: list[PairDevice], inputs: tuple[str, ...]) -> dict[str, list[PairDevice]]:
    return {name: [d for d in devices if not d.is_dummy and d.gate_names == {name}] for name in inputs}


def _sizes(d: PairDevice) -> str:
    return (f"{d.gate} half at {_pt(*d.centroid)}: W {_um(d.width_nm)} um, L {_um(d.finger_l_nm)} um, "
            f"{d.fingers} fingers, gate area {d.area_nm2 / 1e6:.4g} um^2")


def _check_halves(devices, inputs, by_input) -> dict:
    problems = []
    for d in devices:
        if len(d.gate_names & set(inputs)) > 1:
            problems.append(f"the gate net of the device at {_pt(*d.centroid)} carries the labels {d.gate} (inputs shorted)")
    for name, halves in by_input.items():
        if len(halves) != 2:
            where = _listed([_pt(*d.centroid) for d in halves]) or "none"
            problems.append(f"{name}: {len(halves)} device(s) (expected 2 halves): {where}")
        elif len({d.gate_net_id for d in halves}) > 1:
            problems.append(f"{name}: its halves at {_listed([_pt(*d.centroid) for d in halves])} are on separate nets "
                            f"that each carry the label {name} (the gates are not connected)")
    every = [d for name in inputs for d in by_input[name]]
    sizes = "; ".join(_sizes(d) for d in every[:2 * len(inputs)])
    if len({d.area_nm2 for d in every}) > 1 or len({d.width_nm for d in every}) > 1:
        problems.append(f"gate areas (W) differ between halves: {sizes}")
    elif len({d.finger_l_nm for d in every}) > 1 or any(d.finger_l_nm == 0 for d in every):
        problems.append(f"finger lengths differ between or within halves: {sizes}")
    if problems:
        return _result(False, "; ".join(problems))
    return _result(True, f"each input has 2 equal halves: {sizes}")


def _input_centroid(halves: list[PairDevice]) -> tuple[float, float]:
    total = sum(d.area_nm2 for d in halves)
    return (sum(d.area_nm2 * d.centroid[0] for d in halves) / total,
            sum(d.area_nm2 * d.centroid[1] for d in halves) / total)


def _check_centroid(inputs, by_input, tolerance_nm) -> dict:
    if any(len(by_input[name]) != 2 for name in inputs):
        counts = ", ".join(f"{name} {len(by_input[name])}" for name in inputs)
        return _result(False, f"needs 2 halves of each input to compare centroids (found {counts})")
    a, b = inputs
    ca, cb = _input_centroid(by_input[a]), _input_centroid(by_input[b])
    distance = math.hypot(ca[0] - cb[0], ca[1] - cb[1])
    ok = distance <= tolerance_nm + EPS_NM
    verdict = "within" if ok else "more than"
    return _result(ok, f"centroid of {a} at {_pt(*ca)}, of {b} at {_pt(*cb)}: {_nm(distance)} nm apart, "
                       f"{verdict} the {tolerance_nm:g} nm tolerance")


def _check_diagonal(inputs, by_input) -> dict:
    halves = [d for name in inputs for d in by_input[name]]
    if not halves:
        return _result(False, f"no half of {', '.join(inputs)} found")
    rows = _rows(halves)
    listing = "; ".join(
        f"{_row_name(i, y0, y1)}: " + " ".join(d.gate for d in sorted(m, key=lambda d: d.centroid[0]))
        for i, (y0, y1, m) in enumerate(rows[:MAX_LISTED])
    )
    if len(rows) != 2:
        return _result(False, f"{len(rows)} row(s) of pair halves, expected 2: {listing}")
    problems = []
    place: dict[str, list[int]] = {name: [] for name in inputs}
    for r, (_, _, members) in enumerate(rows):
        ordered = sorted(members, key=lambda d: d.centroid[0])
        if sorted(d.gate for d in ordered) != sorted(inputs):
            problems.append(f"row {r + 1} holds {', '.join(d.gate for d in ordered)}: each row must hold one half of each input")
            continue
        for c, d in enumerate(ordered):
            place[d.gate].append(c)
    if not problems:
        for name in inputs:
            c0, c1 = place[name]
            if c0 == c1:
                problems.append(f"{name}'s halves are both in column {c0 + 1} (not diagonal)")
    if problems:
        return _result(False, "; ".join(problems) + f" [{listing}]")
    return _result(True, f"A B / B A: {listing}")


def _check_dummies(devices, inputs, by_input) -> dict:
    halves = [d for name in inputs for d in by_input[name]]
    if not halves:
        return _result(False, f"no half of {', '.join(inputs)} found, so no rows to check")
    rows = _rows(halves)
    half_ls = sorted({d.finger_l_nm for d in halves})
    half_ws = sorted({d.finger_w_nm for d in halves})
    pair_size = f"W {'/'.join(_um(w) for w in half_ws)} um, L {'/'.join(_um(v) for v in half_ls)} um"
    problems = []
    counted = 0
    for r, (y0, y1, members) in enumerate(rows):
        row_name = _row_name(r, y0, y1)
        dummies = [d for d in devices if d.is_dummy and d.box[1] < y1 and y0 < d.box[3]]
        counted += len(dummies)
        ordered = sorted(members + dummies, key=lambda d: d.centroid[0])
        for side, end in (("left", ordered[0]), ("right", ordered[-1])):
            if not end.is_dummy:
                problems.append(f"{row_name}: no dummy at the {side} end ({_who(end)} is the end device)")
        xs = [d.centroid[0] for d in members]
        for d in dummies:
            if min(xs) < d.centroid[0] < max(xs):
                problems.append(f"{row_name}: {_who(d)} sits between pair halves")
            if d.finger_l_nm not in half_ls or d.finger_w_nm not in half_ws or 0 in (d.finger_l_nm, d.finger_w_nm):
                problems.append(f"{row_name}: {_who(d)} has fingers W {_um(d.finger_w_nm)} um, L {_um(d.finger_l_nm)} um; "
                                f"the pair's are {pair_size}")
    if problems:
        return _result(False, "; ".join(problems[:2 * MAX_LISTED]))
    return _result(True, f"{len(rows)} row(s), a dummy at both ends of each ({counted} dummies), fingers {pair_size}")


def check_cross_quad(devices: list[PairDevice], inputs: Iterable[str] = ("inp", "inn"), tolerance_nm: float = 5.0) -> dict[str, dict]:
    """{check: {"pass", "detail"}} for "pair halves", "common centroid", "diagonal" and "dummies"."""
    inputs = _inputs(inputs)
    _tolerance(tolerance_nm)
    by_input = _halves_by_input(devices, inputs)
    return {
        "pair halves": _check_halves(devices, inputs, by_input),
        "common centroid": _check_centroid(inputs, by_input, tolerance_nm),
        "diagonal": _check_diagonal(inputs, by_input),
        "dummies": _check_dummies(devices, inputs, by_input),
    }


# ---------------------------------------------------------------------------------------------
# the guard ring


def _hole(poly: db.Polygon, index: int) -> db.Polygon:
    return db.Polygon(list(poly.each_point_hole(index)))


def _ring_result(shapes: _Shapes, devices: list[PairDevice]) -> dict:
    if not devices:
        return _result(False, "no pair device found, so no ring to check")
    L = tech.LAYERS
    ntap = (
        (shapes.region(L["Activ"]) & shapes.region(L["NWell"])) - shapes.region(L["pSD"]) - shapes.region(L["GatPoly"])
    ).merged()
    boxes = [d.active_box or d.box for d in devices]
    pair = db.Box()
    for b in boxes:
        pair += db.Box(*b)
    pair_text = _box_um(_as_tuple(pair))
    polys = [p for p in ntap.each() if p.bbox().overlaps(pair)]

    def inside(b: tuple[int, int, int, int], hole: db.Polygon) -> bool:
        return (db.Region(db.Box(*b)) - db.Region(hole)).is_empty()

    rings = [p for p in polys if p.holes() > 0]
    if rings:
        def score(p: db.Polygon) -> int:
            return max(sum(inside(b, _hole(p, h)) for b in boxes) for h in range(p.holes()))

        ring = max(rings, key=score)
        outer = _box_um(_as_tuple(ring.bbox()))
        if ring.holes() != 1:
            holes = ", ".join(_box_um(_as_tuple(_hole(ring, h).bbox())) for h in range(ring.holes()))
            return _result(False, f"the ntap ring {outer} has {ring.holes()} holes (expected one): {holes}")
        hole = _hole(ring, 0)
        outside = [(d, b) for d, b in zip(devices, boxes) if not inside(b, hole)]
        if outside:
            listed = "; ".join(f"{_who(d)} (Activ {_box_um(b)})" for d, b in outside[:MAX_LISTED])
            if len(outside) > MAX_LISTED:
                listed += f"; and {len(outside) - MAX_LISTED} more"
            return _result(False, f"pair not inside the hole {_box_um(_as_tuple(hole.bbox()))} of the ntap ring {outer}: {listed}")
        return _result(True, f"one closed ntap ring {outer}, hole {_box_um(_as_tuple(hole.bbox()))}, holds all "
                             f"{len(devices)} pair devices ({pair_text})")
    if not polys:
        return _result(False, f"no ntap around the pair (pair devices within {pair_text})")
    # Open: close small gaps to find where the ring breaks.
    pieces = db.Region()
    for p in polys:
        pieces.insert(p)
    closed = pieces.sized(CLOSE_GAP_NM).sized(-CLOSE_GAP_NM).merged()
    holed = db.Region([p for p in closed.each() if p.holes()])
    extent = _box_um(_as_tuple(pieces.bbox()))
    if holed.is_empty():
        return _result(False, f"ring open: the ntap around the pair ({extent}, {len(polys)} piece(s)) encloses no hole, "
                              f"and its gap was not located (wider than {_um(2 * CLOSE_GAP_NM)} um, or at a corner); "
                              f"pair devices within {pair_text}")
    gaps = list((holed - pieces).merged().each())
    where = ", ".join(f"{_box_um(_as_tuple(g.bbox()))} ({_um(_gap_size(g, pieces))} um)" for g in gaps[:MAX_LISTED])
    return _result(False, f"ring open: the ntap around the pair ({extent}) has {len(gaps)} gap(s) at {where}")


def _gap_size(gap: db.Polygon, ring: db.Region) -> int:
    """The length of a gap along the ring: its height where the ring's ends meet it from above
    and below (a gap in a vertical side), else its width."""
    b = gap.bbox()
    above = db.Region(db.Box(b.left, b.top, b.right, b.top + 1))
    return b.height() if not (ring & above).is_empty() else b.width()


def check_guard_ring(gds: Path, top: str, devices: list[PairDevice]) -> dict[str, dict]:
    """{"guard ring": {"pass", "detail"}}: one closed ntap ring whose single hole holds every device."""
    return {RING_CHECK: _ring_result(_shapes(gds, top), devices)}


# ---------------------------------------------------------------------------------------------


def layout_checks(gds: Path, top: str, inputs: Iterable[str] = ("inp", "inn"), tolerance_nm: float = 5.0) -> dict[str, dict]:
    """Every pair and ring check of `gds`; a missing top cell or an absent pair fails them all."""
    inputs = _inputs(inputs)
    _tolerance(tolerance_nm)
    layout = _read(gds)
    names = CHECK_NAMES + (RING_CHECK,)
    if not layout.has_cell(top):
        return {name: _result(False, f"top cell {top!r} not in {Path(gds).name}") for name in names}
    shapes = _Shapes(layout, top)
    devices = _select_pair(shapes, _extract(shapes), inputs)
    if not any(d.gate_names & set(inputs) for d in devices):
        detail = f"no HV PMOS gate (GatPoly on Activ under pSD, NWell, ThickGateOx) on the nets {', '.join(inputs)} in {top}"
        return {name: _result(False, detail) for name in names}
    result = check_cross_quad(devices, inputs, tolerance_nm)
    result[RING_CHECK] = _ring_result(shapes, devices)
    return result
