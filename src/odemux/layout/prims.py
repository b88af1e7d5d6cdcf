"""Drawing primitives for SG13G2 analog cells.

Runs inside KLayout (`klayout -zz -r script`, where the kit's SG13_dev PCell library is loaded) and,
for everything but PCell placement, with the standalone `klayout.db` module too.

All coordinates are integer nanometres (database unit 1 nm); every box drawn is checked to lie on
the 5 nm grid, so an off-grid coordinate fails at the line that made it, not in DRC.
"""

from __future__ import annotations

import json
import sys
import traceback
from dataclasses import dataclass, field

import klayout.db as db

from odemux.kit import tech


class LayoutError(RuntimeError):
    """A drawing step could not be done as asked (bad PCell output, off-grid shape, bad size)."""


# ---------------------------------------------------------------------------------------------
# grid helpers
def snap_down(value: int, grid: int = tech.GRID_NM) -> int:
    return (value // grid) * grid


def snap_up(value: int, grid: int = tech.GRID_NM) -> int:
    return -((-value) // grid) * grid


def nm(value_um: float) -> int:
    """Micrometres to integer nanometres; refuses values that are not whole nanometres."""
    n = round(value_um * 1000)
    if abs(n - value_um * 1000) > 1e-6:
        raise LayoutError(f"{value_um} um is not a whole number of nanometres")
    return n


def um_str(value_nm: int) -> str:
    """PCell size string ('10u', '0.45u') from nanometres."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


# ---------------------------------------------------------------------------------------------
# canvas: one cell plus layer lookup and checked drawing
class Canvas:
    """A cell to draw in. `box`/`label` take layer names from `tech.LAYERS`."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    @classmethod
    def new(cls, name: str, technology: str = "sg13g2") -> "Canvas":
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
        layout.technology_name = technology
        return cls(layout, layout.create_cell(name))

    def li(self, name: str) -> int:
        if name not in tech.LAYERS:
            raise LayoutError(f"unknown layer name {name!r}")
        layer, datatype = tech.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        coords = (x0, y0, x1, y1)
        for c in coords:
            if not isinstance(c, int) or not tech.is_on_grid(c):
                raise LayoutError(f"{name} box {coords} has a coordinate off the {tech.GRID_NM} nm grid")
        b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if b.width() <= 0 or b.height() <= 0:
            raise LayoutError(f"{name} box {coords} is empty")
        self.cell.shapes(self.li(name)).insert(b)
        return b

    def put(self, name: str, b: db.Box) -> db.Box:
        return self.box(name, b.left, b.bottom, b.right, b.top)

    def label(self, name: str, text: str, x: int, y: int) -> None:
        if not (tech.is_on_grid(x) and tech.is_on_grid(y)):
            raise LayoutError(f"label {text!r} at ({x}, {y}) is off the grid")
        self.cell.shapes(self.li(name)).insert(db.Text(text, db.Trans(x, y)))

    def region(self, name: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.li(name)))

    def bbox(self) -> db.Box:
        return self.cell.bbox()


# ---------------------------------------------------------------------------------------------
# MOS devices from the kit's PCells
@dataclass
class MosGeom:
    """Where a placed MOS PCell put its parts (nm). Strips are the S/D Metal1 strips, left to right;
    with an even finger count the even strips (both outer ones included) are the sources."""

    active: db.Box
    gates: list[db.Box]
    strips: list[db.Box]
    tgo: db.Box
    cell_index: int = -1
    params: dict = field(default_factory=dict)

    def moved(self, dx: int, dy: int) -> "MosGeom":
        t = db.Trans(dx, dy)
        return MosGeom(
            active=self.active.transformed(t),
            gates=[g.transformed(t) for g in self.gates],
            strips=[s.transformed(t) for s in self.strips],
            tgo=self.tgo.transformed(t),
            cell_index=self.cell_index,
            params=self.params,
        )

    @property
    def sources(self) -> list[db.Box]:
        return self.strips[0::2]

    @property
    def drains(self) -> list[db.Box]:
        return self.strips[1::2]

    @property
    def width(self) -> int:
        return self.active.width()

    @property
    def finger_w(self) -> int:
        return self.active.height()


def _boxes(region: db.Region) -> list[db.Box]:
    return sorted((p.bbox() for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def mos_variant(canvas: Canvas, pcell: str, w_nm: int, l_nm: int, ng: int, library: str = "SG13_dev") -> MosGeom:
    """Make the PCell variant (not placed) and read back its geometry; fail loudly if the PCell did
    not draw what was asked (a PCell exception only prints to stderr and leaves a short cell)."""
    what = f"PCell {library}.{pcell}(w={um_str(w_nm)}, l={um_str(l_nm)}, ng={ng})"
    params = {"w": um_str(w_nm), "l": um_str(l_nm), "ng": ng}
    cell = canvas.layout.create_cell(pcell, library, params)
    if cell is None:
        raise LayoutError(
            f"{what}: library or PCell not found; run inside KLayout with KLAYOUT_PATH set to the kit's "
            f"klayout folder and the layout technology 'sg13g2'"
        )
    sub = Canvas(canvas.layout, cell)
    active = _boxes(sub.region("Activ"))
    gates = [g for g in _boxes(sub.region("GatPoly"))]
    strips = _boxes(sub.region("Metal1"))
    conts = sub.region("Cont").count()
    tgo = _boxes(sub.region("ThickGateOx"))
    wf = w_nm // ng
    problems = []
    if len(active) != 1:
        problems.append(f"{len(active)} Activ shapes (expected 1)")
    elif active[0].height() != wf:
        problems.append(f"finger width {active[0].height()} nm (expected {wf} nm)")
    if len(gates) != ng:
        problems.append(f"{len(gates)} gate fingers (expected {ng})")
    elif any(g.width() != l_nm for g in gates):
        problems.append(f"gate lengths {[g.width() for g in gates]} nm (expected {l_nm} nm)")
    if len(strips) != ng + 1:
        problems.append(f"{len(strips)} Metal1 strips (expected {ng + 1})")
    if conts < ng + 1:
        problems.append(f"{conts} contacts (expected at least {ng + 1})")
    if len(tgo) != 1:
        problems.append(f"{len(tgo)} ThickGateOx shapes (expected 1)")
    if problems:
        raise LayoutError(f"{what} is incomplete: {', '.join(problems)}; the PCell probably raised (see stderr)")
    return MosGeom(active[0], gates, strips, tgo[0], cell.cell_index(), params)


# Not copied from a PCell: its own pin marks (the cell draws its pins) and its name texts (they sit
# at the device centre, which is off the grid for some sizes).
_DROP = {tech.LAYERS["Metal1.pin"], tech.LAYERS["GatPoly.pin"], tech.LAYERS["TEXT"]}


def copy_flat(canvas: Canvas, cell_index: int, dx: int, dy: int) -> None:
    """Copy a (PCell variant) cell's shapes into the canvas, moved by (dx, dy), without its pin
    marks and texts."""
    if not (tech.is_on_grid(dx) and tech.is_on_grid(dy)):
        raise LayoutError(f"copy offset ({dx}, {dy}) is off the grid")
    src = canvas.layout.cell(cell_index)
    t = db.Trans(dx, dy)
    for li in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(li)
        if (info.layer, info.datatype) in _DROP:
            continue
        target = canvas.cell.shapes(li)
        for shape in src.shapes(li).each():
            if not shape.is_text():
                target.insert(shape, t)


def place_mos(canvas: Canvas, variant: MosGeom, x: int, y: int) -> MosGeom:
    """Copy the variant's shapes (flat, without its pin marks and texts) with the active's lower-left
    corner at (x, y); returns the geometry in cell coordinates."""
    if not (tech.is_on_grid(x) and tech.is_on_grid(y)):
        raise LayoutError(f"device origin ({x}, {y}) is off the grid")
    dx, dy = x - variant.active.left, y - variant.active.bottom
    copy_flat(canvas, variant.cell_index, dx, dy)
    return variant.moved(dx, dy)


def pcell_variant(canvas: Canvas, pcell: str, params: dict, must_have: tuple[str, ...], library: str = "SG13_dev") -> tuple[int, dict[str, db.Box]]:
    """Make a PCell variant (not placed); returns its cell index and the bounding box of each layer
    in `must_have`, failing loudly when one is empty (the PCell raised)."""
    cell = canvas.layout.create_cell(pcell, library, params)
    if cell is None:
        raise LayoutError(f"PCell {library}.{pcell} not found; run inside KLayout with the kit's KLAYOUT_PATH")
    sub = Canvas(canvas.layout, cell)
    boxes = {name: sub.region(name).bbox() for name in must_have}
    empty = [name for name, b in boxes.items() if b.empty()]
    if empty:
        raise LayoutError(f"PCell {library}.{pcell}({params}) drew no {empty}; the PCell probably raised (see stderr)")
    return cell.cell_index(), boxes


def drop_variants(canvas: Canvas, variants: list[MosGeom]) -> None:
    """Delete the (copied) PCell variant cells so the GDS holds one flat top cell."""
    for index in sorted({v.cell_index for v in variants}, reverse=True):
        canvas.layout.delete_cell(index)


# ---------------------------------------------------------------------------------------------
# straps
def via1_column(canvas: Canvas, cx: int, y0: int, y1: int) -> int:
    """As many Via1 as fit (with Metal1/Metal2 endcaps) in a column centred on cx within [y0, y1]."""
    pitch = tech.V1_A + tech.V1_B
    room = (y1 - y0) - 2 * max(tech.V1_C1, tech.M2_C1)
    if room < tech.V1_A:
        raise LayoutError(f"via column {y0}..{y1} nm is too short for one Via1")
    n = (room - tech.V1_A) // pitch + 1
    span = n * tech.V1_A + (n - 1) * tech.V1_B
    yb = y0 + snap_down((y1 - y0 - span) // 2)
    half = tech.V1_A // 2
    if not tech.is_on_grid(cx - half):
        raise LayoutError(f"via column centre {cx} nm puts Via1 off the grid")
    for i in range(n):
        y = yb + i * pitch
        canvas.box("Via1", cx - half, y, cx + half, y + tech.V1_A)
    return n


def strap_strips(canvas: Canvas, strips: list[db.Box], y0: int, y1: int) -> db.Box:
    """Join source/drain Metal1 strips to one horizontal Metal2 bar spanning [y0, y1]: a Metal1 pad
    and a Via1 column on each strip (the strip is extended if it does not reach the bar).
    Returns the bar."""
    if y1 - y0 < tech.PAD_W:
        raise LayoutError(f"strap bar {y0}..{y1} nm is thinner than {tech.PAD_W} nm")
    if not strips:
        raise LayoutError("strap_strips got no strips")
    half = tech.PAD_W // 2
    left = right = None
    for s in strips:
        cx = s.left + s.width() // 2
        if s.top < y1:
            canvas.box("Metal1", s.left, s.bottom, s.right, y1)
        if s.bottom > y0:
            canvas.box("Metal1", s.left, y0, s.right, s.top)
        canvas.box("Metal1", cx - half, y0, cx + half, y1)
        via1_column(canvas, cx, y0, y1)
        left = cx - half if left is None else min(left, cx - half)
        right = cx + half if right is None else max(right, cx + half)
    return canvas.box("Metal2", left, y0, right, y1)


def via_fill(canvas: Canvas, via: str, box: db.Box) -> int:
    """As many vias of `via` (Via1-Via4: one size and space) as fit in `box` with a 50 nm endcap of
    both metals on every side; draws both metals over the box. Returns the via count."""
    if via not in tech.VIAS:
        raise LayoutError(f"{via!r} is not one of {tech.VIAS}")
    below = tech.METALS[tech.VIAS.index(via)]
    above = tech.METALS[tech.VIAS.index(via) + 1]
    pitch = tech.V1_A + tech.V1_B
    counts = []
    for span in (box.width(), box.height()):
        room = span - 2 * tech.V1_C1
        if room < tech.V1_A:
            raise LayoutError(f"{via} box {box} is too small for one via")
        counts.append((room - tech.V1_A) // pitch + 1)
    nx, ny = counts
    x0 = box.left + snap_down((box.width() - (nx * pitch - tech.V1_B)) // 2)
    y0 = box.bottom + snap_down((box.height() - (ny * pitch - tech.V1_B)) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            canvas.box(via, x, y, x + tech.V1_A, y + tech.V1_A)
    canvas.put(below, box)
    canvas.put(above, box)
    return nx * ny


def stack(canvas: Canvas, box: db.Box, low: str, high: str) -> None:
    """Vias from metal `low` up to metal `high` filling `box` (each metal drawn over it); the box
    must meet the upper metals' minimum area."""
    lo, hi = tech.METALS.index(low), tech.METALS.index(high)
    if hi <= lo:
        raise LayoutError(f"stack from {low} to {high}: {high} is not above {low}")
    if hi >= 2 and box.width() * box.height() < tech.MN_D:
        raise LayoutError(f"stack box {box} is under the {tech.MN_D} nm^2 metal area")
    for via in tech.VIAS[lo:hi]:
        via_fill(canvas, via, box)


def line(canvas: Canvas, metal: str, x0: int, y0: int, x1: int, y1: int, width: int) -> db.Box:
    """A horizontal or vertical wire of `width` centred on the segment (x0, y0)-(x1, y1), with
    half a width past each end."""
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"{metal} line ({x0}, {y0})-({x1}, {y1}) is neither horizontal nor vertical")
    half = width // 2
    if 2 * half != width or not tech.is_on_grid(half):
        raise LayoutError(f"{metal} line width {width} nm does not split into two halves on the grid")
    return canvas.box(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def strap_gates(canvas: Canvas, dev: MosGeom, side: str, gap: int = 250, bar_h: int = 300) -> tuple[db.Box, db.Box]:
    """Join the gate fingers with a GatPoly bar off the active (below or above) and a row of
    contacts to a Metal1 bar. `gap`: active edge to the Metal1 bar. Returns (poly bar, Metal1 bar)."""
    if side not in ("below", "above"):
        raise LayoutError(f"gate strap side {side!r} is not 'below' or 'above'")
    x0, x1 = dev.gates[0].left, dev.gates[-1].right
    if side == "below":
        m1 = (x0, dev.active.bottom - gap - bar_h, x1, dev.active.bottom - gap)
        poly = (x0, m1[1], x1, min(g.bottom for g in dev.gates))
    else:
        m1 = (x0, dev.active.top + gap, x1, dev.active.top + gap + bar_h)
        poly = (x0, max(g.top for g in dev.gates), x1, m1[3])
    cy = (m1[1] + m1[3]) // 2
    c0, c1 = cy - tech.CNT_A // 2, cy + tech.CNT_A // 2
    to_active = dev.active.bottom - c1 if side == "below" else c0 - dev.active.top
    if to_active < tech.CNT_E:
        raise LayoutError(f"gate contacts {to_active} nm from the active, below {tech.CNT_E} nm")
    if min(c0 - m1[1], m1[3] - c1) < tech.CNT_D:
        raise LayoutError(f"gate bar {bar_h} nm is too thin to enclose a contact")
    contact_row(canvas, x0 + tech.CNT_D, x1 - tech.CNT_D, c0)
    return canvas.box("GatPoly", *poly), canvas.box("Metal1", *m1)


def _centred_starts(lo: int, hi: int, pitch: int, what: str) -> list[int]:
    """Start coordinates of as many contacts as fit, centred, at `pitch` within [lo, hi]."""
    if hi - lo < tech.CNT_A:
        raise LayoutError(f"{what} {lo}..{hi} nm is too short for one contact")
    n = (hi - lo - tech.CNT_A) // pitch + 1
    first = lo + snap_down((hi - lo - ((n - 1) * pitch + tech.CNT_A)) // 2)
    return [first + i * pitch for i in range(n)]


def contact_row(canvas: Canvas, x0: int, x1: int, y0: int, pitch: int | None = None) -> int:
    """A centred row of contacts within [x0, x1], bottom edge at y0."""
    xs = _centred_starts(x0, x1, pitch or (tech.CNT_A + tech.CNT_B), "contact row")
    for x in xs:
        canvas.box("Cont", x, y0, x + tech.CNT_A, y0 + tech.CNT_A)
    return len(xs)


def ptap_row(canvas: Canvas, x0: int, x1: int, y0: int, h: int = 300, psd_enc: int = 100) -> db.Box:
    """Substrate tie row: P+ Activ (pSD around it), a contact row and Metal1 over it. No `sub!`
    text, so LVS sees it as a plain connection of the substrate to the Metal1 net it touches.
    Returns the Metal1 box."""
    canvas.box("pSD", x0 - psd_enc, y0 - psd_enc, x1 + psd_enc, y0 + h + psd_enc)
    return ntap_row(canvas, x0, x1, y0, h)


def ntap_row(canvas: Canvas, x0: int, x1: int, y0: int, h: int = 300) -> db.Box:
    """Well tie row (inside an NWell the caller draws): N+ Activ (no pSD), a contact row and
    Metal1 over it, without the PCell's `well` text (a plain connection). Returns the Metal1 box."""
    if h < tech.CNT_A + 2 * tech.CNT_C:
        raise LayoutError(f"tap row height {h} nm is below {tech.CNT_A + 2 * tech.CNT_C} nm")
    canvas.box("Activ", x0, y0, x1, y0 + h)
    contact_row(canvas, x0 + tech.CNT_C, x1 - tech.CNT_C, snap_down(y0 + (h - tech.CNT_A) // 2), pitch=tech.TAP_CNT_PITCH)
    return canvas.box("Metal1", x0, y0, x1, y0 + h)


def ntap_ring(canvas: Canvas, outer: db.Box, width: int = 400) -> list[db.Box]:
    """A closed N+ tap ring inside `outer`: Activ (no pSD), contact rows on every side and Metal1
    over it; no PCell texts, so LVS sees a plain connection of the well to the ring's Metal1 net.
    The caller draws the NWell around it. Returns the Metal1 sides (bottom, top, left, right)."""
    if width < tech.CNT_A + 2 * tech.CNT_C:
        raise LayoutError(f"tap ring width {width} nm is below {tech.CNT_A + 2 * tech.CNT_C} nm")
    l, b, r, t = outer.left, outer.bottom, outer.right, outer.top
    sides = [db.Box(l, b, r, b + width), db.Box(l, t - width, r, t), db.Box(l, b + width, l + width, t - width), db.Box(r - width, b + width, r, t - width)]
    pitch = tech.TAP_CNT_PITCH
    c_off = snap_down((width - tech.CNT_A) // 2)
    for box in sides:
        canvas.put("Activ", box)
        canvas.put("Metal1", box)
    # Rows along the full bottom and top; the left and right columns stop a contact pitch short of
    # them, so no two contacts meet at a corner closer than the contact space.
    for y in (b + c_off, t - width + c_off):
        contact_row(canvas, l + tech.CNT_C, r - tech.CNT_C, y, pitch=pitch)
    for x in (l + c_off, r - width + c_off):
        contact_column(canvas, x, b + width + pitch - tech.CNT_A, t - width - pitch + tech.CNT_A, pitch)
    return sides


def contact_column(canvas: Canvas, x0: int, y0: int, y1: int, pitch: int) -> int:
    """A centred column of contacts within [y0, y1], left edge at x0."""
    ys = _centred_starts(y0, y1, pitch, "contact column")
    for y in ys:
        canvas.box("Cont", x0, y, x0 + tech.CNT_A, y + tech.CNT_A)
    return len(ys)


# ---------------------------------------------------------------------------------------------
# pins and boundary
def pin(canvas: Canvas, metal: str, b: db.Box, name: str) -> None:
    """A pin: drawing shape, `.pin` shape (datatype 2) and a label (datatype 25) at its centre."""
    if metal not in tech.PIN_METALS:
        raise LayoutError(f"pin {name!r}: metal {metal!r} is not one of {sorted(tech.PIN_METALS)}")
    canvas.put(metal, b)
    canvas.put(f"{metal}.pin", b)
    canvas.label(f"{metal}.text", name, snap_down(b.left + b.width() // 2), snap_down(b.bottom + b.height() // 2))


def pr_boundary(canvas: Canvas, margin: int = 0) -> db.Box:
    """prBoundary (189/4) around everything drawn, on the grid."""
    bb = canvas.bbox()
    if bb.empty():
        raise LayoutError("cannot draw a prBoundary around an empty cell")
    return canvas.box(
        "prBoundary",
        snap_down(bb.left - margin),
        snap_down(bb.bottom - margin),
        snap_up(bb.right + margin),
        snap_up(bb.top + margin),
    )


# ---------------------------------------------------------------------------------------------
# generator entry point (KLayout side)
def run_generator(build, params_path: str, out_path: str) -> None:
    """Read the JSON parameters, build the cell with `build(params) -> Canvas`, write the GDS.
    Any error prints one 'odemux-layout-error:' line and exits 3, so the caller fails loudly."""
    try:
        with open(params_path) as handle:
            params = json.load(handle)
        canvas = build(params)
        tops = [c.name for c in canvas.layout.top_cells()]
        if tops != [canvas.cell.name]:
            raise LayoutError(f"layout has top cells {tops}, expected only {canvas.cell.name!r}")
        canvas.layout.write(out_path)
    except Exception as exc:  # noqa: BLE001 - reported to the calling process
        traceback.print_exc()
        sys.stderr.write(f"odemux-layout-error: {exc}\n")
        sys.stderr.flush()
        sys.exit(3)
