"""Quick structural checks of a finished GDS (no DRC deck needed).

`check_layout(gds, top, pins)` returns a list of problems; an empty list means it passes:
- the top cell exists;
- every pin name is a label on a metal's text datatype (25) placed over a `.pin` shape
  (datatype 2) of the same metal, and that `.pin` shape lies on the metal's drawing shapes;
- a prBoundary (189/4) exists and encloses every other shape;
- every shape vertex and label position is on the 5 nm grid.
"""

from __future__ import annotations

from pathlib import Path
from typing import Iterable

import klayout.db as db

from odemux.kit import tech
from odemux.tools import require_file

MAX_LISTED = 5


def _layout(gds: Path) -> db.Layout:
    gds = require_file(gds, "gds")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def _region(layout: db.Layout, cell: db.Cell, layer: int, datatype: int) -> db.Region:
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _own_texts(layout: db.Layout, cell: db.Cell, layer: int, datatype: int) -> list[db.Text]:
    """The labels of `cell` itself: a pin of a cell is labelled in it, not only in a child."""
    index = layout.find_layer(layer, datatype)
    return [] if index is None else [s.text for s in cell.shapes(index).each() if s.is_text()]


def check_pins(layout: db.Layout, cell: db.Cell, pins: Iterable[str]) -> list[str]:
    problems = []
    for name in pins:
        found_label = False
        ok = False
        for metal, number in tech.PIN_METALS.items():
            labels = [t for t in _own_texts(layout, cell, number, tech.LABEL_DATATYPE) if t.string == name]
            if not labels:
                continue
            found_label = True
            pin_shapes = _region(layout, cell, number, tech.PIN_DATATYPE)
            drawing = _region(layout, cell, number, 0)
            for t in labels:
                p = db.Point(t.x, t.y)
                hit = pin_shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                if hit.is_empty():
                    continue
                if not (hit - drawing).is_empty():
                    problems.append(f"pin {name!r}: {metal}.pin shape is not covered by {metal} drawing")
                ok = True
        if not found_label:
            problems.append(f"pin {name!r}: no label on a metal text layer (datatype {tech.LABEL_DATATYPE})")
        elif not ok:
            problems.append(f"pin {name!r}: label is not over a .pin shape (datatype {tech.PIN_DATATYPE}) of its metal")
    return problems


def pin_box(layout: db.Layout, cell: db.Cell, label: str) -> tuple[str, db.Box] | None:
    """(metal, box of the .pin shape under the label `label`) in `cell` itself; None if none."""
    for metal, number in tech.PIN_METALS.items():
        texts = layout.find_layer(number, tech.LABEL_DATATYPE)
        pins = layout.find_layer(number, tech.PIN_DATATYPE)
        if texts is None or pins is None:
            continue
        for shape in cell.shapes(texts).each():
            if shape.is_text() and shape.text.string == label:
                p = db.Point(shape.text.x, shape.text.y)
                for pshape in cell.shapes(pins).each():
                    if pshape.bbox().contains(p):
                        return metal, pshape.bbox()
    return None


def check_boundary(layout: db.Layout, cell: db.Cell) -> list[str]:
    layer, datatype = tech.LAYERS["prBoundary"]
    boundary = _region(layout, cell, layer, datatype)
    if boundary.is_empty():
        return [f"no prBoundary ({layer}/{datatype}) in {cell.name}"]
    everything = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != (layer, datatype):
            everything += db.Region(cell.begin_shapes_rec(index))
    outside = everything - boundary
    if not outside.is_empty():
        bb = outside.bbox()
        return [f"shapes outside the prBoundary ({layer}/{datatype}) of {cell.name}, within {bb.to_dtype(layout.dbu)} um"]
    return []


def check_grid(layout: db.Layout, cell: db.Cell, grid_um: float = tech.GRID_NM * tech.DBU_UM) -> list[str]:
    grid = round(grid_um / layout.dbu)
    bad: list[str] = []
    count = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape, trans = it.shape(), it.trans()
            if shape.is_text():
                points = [shape.text.transformed(trans).trans.disp]
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                poly = shape.polygon.transformed(trans)
                points = list(poly.each_point_hull())
                for h in range(poly.holes()):
                    points += list(poly.each_point_hole(h))
            else:
                points = []
            off = [p for p in points if p.x % grid or p.y % grid]
            if off:
                count += 1
                if len(bad) < MAX_LISTED:
                    p = off[0]
                    bad.append(f"{info.layer}/{info.datatype} at ({p.x * layout.dbu:.4f}, {p.y * layout.dbu:.4f}) um")
            it.next()
    if count:
        return [f"{count} shape(s) off the {grid_um * 1000:g} nm grid: " + ", ".join(bad)]
    return []


def check_layout(gds: Path, top: str, pins: Iterable[str]) -> list[str]:
    """Problems found in `gds` (top cell `top`); an empty list means the layout passes."""
    layout = _layout(gds)
    if not layout.has_cell(top):
        return [f"top cell {top!r} not found in {Path(gds).name}"]
    cell = layout.cell(top)
    return check_pins(layout, cell, pins) + check_boundary(layout, cell) + check_grid(layout, cell)


def boundary_size(gds: Path, top: str) -> tuple[float, float]:
    """(width, height) in um of the prBoundary of `top` (a layout that passed check_layout)."""
    layout = _layout(gds)
    box = _region(layout, layout.cell(top), *tech.LAYERS["prBoundary"]).bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu
