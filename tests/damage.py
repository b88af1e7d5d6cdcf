"""Damage scripts: a test applies one to a COPY of a finished GDS (KLayout Python, the standalone
`klayout.db` module) and then runs the command a user runs on that copy (`odemux verify`, or
`odemux signoff --gds`) to show a gate catching it. Nothing here is part of the product.

- `short_nets(gds, out, a, b)`: a metal bridge between the pin shapes labelled `a` and `b`.
- `open_net(gds, out, net)`: remove the Via1 column of one strip under the pin shape of `net`,
  so one device terminal floats away from its pin.
- `metal_spacing(gds, out, layer, space_um)`: a small metal box at exactly `space_um` from the
  outermost shape of `layer`, where it meets nothing else (the prBoundary is grown to cover it).
- `metal_width(gds, out, layer, width_um)`: a lone metal line `width_um` wide beside the cell.
- `metal_sheet(gds, out, layer)`: one sheet of `layer` over the whole cell (every pin on it shorted).
- `ring_gap(gds, out)`: one contact pitch cut out of the top side of the cell's closed tap ring.
- `open_site(gds, top, pins)`: the pin whose Metal2 pin shape sits over the fewest Via1 columns
  (where open_net takes the most off a pin), found from the GDS.
- `unit_with_head(gds, top, net, high)`: the drawn rppd unit whose high (or low) head is on `net`
  (read back by the product's resistor-array check); `bridge` adds one metal box (a short where
  it joins two nets) and `cut` clears one box of a metal (an open where it crosses a wire).

Each writes `out` atomically and leaves `gds` as it was.
"""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db

from odemux.errors import ParameterError
from odemux.kit import tech
from odemux.signoff import layout_checks
from odemux.tools import require_file

BRIDGE_W_NM = 300
SPACING_CUT_NM = 5  # a spacing damage sits this far under its rule
SPACING_RULES_NM = {"Metal1": tech.M1_B, "Metal2": tech.M2_B}
SPACING_RULE_NAMES = {"Metal1": "M1.b", "Metal2": "M2.b"}  # the kit deck's names for them


def _load(gds: Path, top: str | None) -> tuple[db.Layout, db.Cell]:
    gds = require_file(gds, "gds")
    layout = db.Layout(True)
    layout.read(str(gds))
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ParameterError(f"top: {gds.name} has {len(tops)} top cells; name the one to change")
        return layout, tops[0]
    if not layout.has_cell(top):
        raise ParameterError(f"top = {top!r}: no such cell in {gds.name}")
    return layout, layout.cell(top)


def _save(layout: db.Layout, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".gds")
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return out


def _layer(layout: db.Layout, name: str) -> int:
    if name not in tech.LAYERS:
        raise ParameterError(f"layer = {name!r}: not one of {sorted(tech.LAYERS)}")
    return layout.layer(*tech.LAYERS[name])


def pin_box(layout: db.Layout, cell: db.Cell, label: str) -> tuple[str, db.Box]:
    """(metal, box of the .pin shape under the label `label`), the product's own lookup."""
    found = layout_checks.pin_box(layout, cell, label)
    if found is None:
        raise ParameterError(f"net label {label!r}: no pin label over a .pin shape in {cell.name}")
    return found


def short_nets(gds: Path, out: Path, net_a_label: str, net_b_label: str, top: str | None = None) -> Path:
    """Bridge the pin shapes of two nets with the metal they are on (both must share a metal)."""
    layout, cell = _load(gds, top)
    metal_a, a = pin_box(layout, cell, net_a_label)
    metal_b, b = pin_box(layout, cell, net_b_label)
    if metal_a != metal_b:
        raise ParameterError(f"short_nets: {net_a_label!r} is on {metal_a} but {net_b_label!r} on {metal_b}")
    w = BRIDGE_W_NM
    x_lo, x_hi = max(a.left, b.left), min(a.right, b.right)
    y_lo, y_hi = max(a.bottom, b.bottom), min(a.top, b.top)
    if x_hi - x_lo >= w:  # one vertical bar at the middle of the common x range
        xm = ((x_lo + x_hi) // 2) // tech.GRID_NM * tech.GRID_NM
        bridge = [db.Box(xm - w // 2, min(a.top, b.top) - w, xm + w // 2, max(a.bottom, b.bottom) + w)]
    elif y_hi - y_lo >= w:  # one horizontal bar
        ym = ((y_lo + y_hi) // 2) // tech.GRID_NM * tech.GRID_NM
        bridge = [db.Box(min(a.right, b.right) - w, ym - w // 2, max(a.left, b.left) + w, ym + w // 2)]
    else:  # an L: along a's centre line to b's column, then to b
        ax, ay = a.center().x // 10 * 10, a.center().y // 10 * 10
        bx, by = b.center().x // 10 * 10, b.center().y // 10 * 10
        bridge = [
            db.Box(min(ax, bx) - w // 2, ay - w // 2, max(ax, bx) + w // 2, ay + w // 2),
            db.Box(bx - w // 2, min(ay, by) - w // 2, bx + w // 2, max(ay, by) + w // 2),
        ]
    shapes = cell.shapes(_layer(layout, metal_a))
    for box in bridge:
        shapes.insert(box)
    return _save(layout, out)


def open_net(gds: Path, out: Path, net_label: str, strip: int = 0, top: str | None = None) -> Path:
    """Remove the Via1 column at the `strip`-th via position (left to right) under the pin shape of
    `net_label` (a Metal2 strap bar), so that source/drain strip floats away from the pin."""
    layout, cell = _load(gds, top)
    metal, bar = pin_box(layout, cell, net_label)
    if metal != "Metal2":
        raise ParameterError(f"open_net: {net_label!r} is on {metal}; only Metal2 strap bars are supported")
    via_layer = _layer(layout, "Via1")
    vias = [s for s in cell.shapes(via_layer).each() if bar.contains(s.bbox().center())]
    columns = sorted({s.bbox().center().x for s in vias})
    if not columns:
        raise ParameterError(f"open_net: no Via1 under the {net_label!r} pin shape in {cell.name}")
    if not -len(columns) <= strip < len(columns):
        raise ParameterError(f"strip = {strip}: the {net_label!r} bar has {len(columns)} via columns")
    x = columns[strip]
    shapes = cell.shapes(via_layer)
    keep = [s.polygon for s in shapes.each() if not (bar.contains(s.bbox().center()) and s.bbox().center().x == x)]
    shapes.clear()
    for poly in keep:
        shapes.insert(poly)
    return _save(layout, out)


def metal_spacing(
    gds: Path, out: Path, layer: str = "Metal1", space_um: float = 0.18, side: str = "left", top: str | None = None
) -> Path:
    """Add a box on `layer` exactly `space_um` beyond the outermost shape of that layer (on `side`),
    facing the middle of its outer edge. The box is 0.4 x min(0.4, edge) um: wide enough for the
    width/area rules and short enough to stay below the wide-line spacing rules' parallel run."""
    return _box_beside(gds, out, layer, _nm(space_um, "space_um"), 400, side, top)


def metal_width(gds: Path, out: Path, layer: str = "Metal1", width_um: float = 0.16, top: str | None = None) -> Path:
    """Add a lone line of `width_um` on `layer`, 1 um left of the layer's outermost shape and
    1.2 um long (so the area rule holds and only the width rule can speak)."""
    return _box_beside(gds, out, layer, 1000, _nm(width_um, "width_um"), "left", top, length=1200)


def _nm(value_um: float, field: str) -> int:
    value = round(value_um * 1000)
    if value <= 0 or abs(value - value_um * 1000) > 1e-6 or value % tech.GRID_NM:
        raise ParameterError(f"{field} = {value_um}: must be a positive multiple of {tech.GRID_NM} nm")
    return value


def _box_beside(gds: Path, out: Path, layer: str, space: int, width: int, side: str, top: str | None, length: int = 400) -> Path:
    """A box `width` (x) by up to `length` (y) at `space` from the outermost shape of `layer`."""
    if side not in ("left", "right"):
        raise ParameterError(f"side = {side!r}: not 'left' or 'right'")
    layout, cell = _load(gds, top)
    li = _layer(layout, layer)
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    if region.is_empty():
        raise ParameterError(f"layer = {layer!r}: {cell.name} has no such shapes")
    bb = region.bbox()
    edge_x = bb.left if side == "left" else bb.right
    # the outer edge segments of the outermost polygon(s)
    edges = [e for e in region.edges().each() if e.p1.x == e.p2.x == edge_x]
    edge = max(edges, key=lambda e: abs(e.p2.y - e.p1.y))
    y0, y1 = sorted((edge.p1.y, edge.p2.y))
    h = length if length > 400 else min(length, y1 - y0)
    if h < 300:
        raise ParameterError(f"layer = {layer!r}: outer edge of {y1 - y0} nm is too short for a test box")
    yb = ((y0 + y1) // 2 - h // 2) // tech.GRID_NM * tech.GRID_NM
    if side == "left":
        box = db.Box(edge_x - space - width, yb, edge_x - space, yb + h)
    else:
        box = db.Box(edge_x + space, yb, edge_x + space + width, yb + h)
    cell.shapes(li).insert(box)
    _grow_boundary(layout, cell, box)
    return _save(layout, out)


def _grow_boundary(layout: db.Layout, cell: db.Cell, box: db.Box) -> None:
    index = layout.find_layer(*tech.LAYERS["prBoundary"])
    if index is None:
        return
    shapes = cell.shapes(index)
    boxes = [s.bbox() for s in shapes.each()]
    if not boxes:
        return
    grown = boxes[0]
    for b in boxes[1:]:
        grown += b
    shapes.clear()
    shapes.insert(grown + box)


def metal_sheet(gds: Path, out: Path, layer: str = "Metal1", top: str | None = None) -> Path:
    """One box of `layer` over the cell's whole prBoundary: every pin on that metal is shorted."""
    layout, cell = _load(gds, top)
    index = layout.find_layer(*tech.LAYERS["prBoundary"])
    if index is None or cell.shapes(index).is_empty():
        raise ParameterError(f"{cell.name}: no prBoundary to cover")
    box = db.Region(cell.shapes(index)).bbox()
    cell.shapes(_layer(layout, layer)).insert(box)
    return _save(layout, out)


def ring_gap(gds: Path, out: Path, top: str | None = None) -> Path:
    """Cut one contact pitch out of the middle of the top side of the cell's one closed Activ ring
    (the tap ring: an Activ polygon with a hole), on Activ, Cont and Metal1, clear of the strap
    that joins it: the cut is centred on the ring's middle contact and as wide as the contact
    pitch, so its edges fall half a contact space either side of that contact."""
    layout, cell = _load(gds, top)
    activ = db.Region(cell.begin_shapes_rec(_layer(layout, "Activ"))).merged()
    rings = [p for p in activ.each() if p.holes() > 0]
    if len(rings) != 1:
        raise ParameterError(f"{cell.name}: {len(rings)} closed Activ rings; ring_gap cuts exactly one")
    ring = rings[0].bbox()
    hole_top = max(pt.y for pt in rings[0].each_point_hole(0))
    side = db.Region(db.Box(ring.left, hole_top, ring.right, ring.top))
    contacts = sorted((c.bbox() for c in db.Region(cell.begin_shapes_rec(_layer(layout, "Cont"))).interacting(side).each()),
                      key=lambda b: b.left)
    if not contacts:
        raise ParameterError(f"{cell.name}: no contacts on the ring's top side")
    middle = contacts[len(contacts) // 2]
    half_space = (tech.TAP_CNT_PITCH - middle.width()) // 2
    cut = db.Region(db.Box(middle.left - half_space, hole_top, middle.right + half_space, ring.top))
    for name in ("Activ", "Cont", "Metal1"):
        shapes = cell.shapes(_layer(layout, name))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    return _save(layout, out)


def open_site(gds: Path, top: str, pins: tuple[str, ...]) -> str:
    """Of `pins`, the one whose Metal2 pin shape sits over the fewest Via1 columns (at least one;
    the first in `pins` order on a tie): there cutting one column takes the most off the pin."""
    layout, cell = _load(gds, top)
    vias = [s.bbox().center() for s in cell.shapes(_layer(layout, "Via1")).each()]
    columns = {}
    for name in pins:
        metal, bar = pin_box(layout, cell, name)
        count = len({v.x for v in vias if bar.contains(v)}) if metal == "Metal2" else 0
        if count:
            columns[name] = count
    if not columns:
        raise ParameterError(f"{cell.name}: no pin of {list(pins)} sits over a Via1")
    return min(columns, key=lambda name: (columns[name], pins.index(name)))


# ---- resistor arrays (found from the GDS: resistor_arrays.units_of names each unit's head nets) ----


def unit_with_head(gds: Path, top: str, net: str, high: bool):
    """The one drawn rppd unit of `top` whose high (or low) head is on net `net`."""
    from odemux.signoff.resistor_arrays import units_of

    found = [u for u in units_of(gds, top) if u.heads[1 if high else 0] == net]
    if len(found) != 1:
        raise ParameterError(f"{top}: {len(found)} units with a {'high' if high else 'low'} head on {net!r}; expected one")
    return found[0]


def pin_shape(gds: Path, top: str, label: str) -> db.Box:
    """The .pin shape under the label `label` of the cell `top` of a GDS."""
    return pin_box(*_load(gds, top), label)[1]


def bridge(gds: Path, out: Path, layer: str, box: db.Box, top: str | None = None) -> Path:
    """One box of `layer` added to the top cell (a short where it joins two nets)."""
    layout, cell = _load(gds, top)
    cell.shapes(_layer(layout, layer)).insert(box)
    return _save(layout, out)


def cut(gds: Path, out: Path, layer: str, box: db.Box, top: str | None = None) -> Path:
    """`box` cleared of the top cell's own `layer` shapes (an open where it crosses a wire)."""
    layout, cell = _load(gds, top)
    index = _layer(layout, layer)
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    if kept.area() == db.Region(cell.shapes(index)).area():
        raise ParameterError(f"cut: no {layer} of {cell.name} inside {box}")
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    return _save(layout, out)
