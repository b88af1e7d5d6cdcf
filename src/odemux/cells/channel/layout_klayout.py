"""KLayout-side generator of the Channel layout (run by `klayout -zz -r` from layout.py).

Floorplan (y up; the switch and the resistor arrays on the left, the OTA on the right):

    inp inn en en_b                        ibias          <- pins on the top edge
    [ switch (its signed-off GDS cell) ]
    sw_p track, vref rail (Metal3, full width), out pick-up, top jumpers
    [D A B A B ... D] [D A B D]   |gap|   (the OTA's column, empty above it)
     feedback array   input array
    vdd rail (Metal3, full width) crossing the arrays over the OTA's vdd edge
    bottom jumpers, amp_p and amp_n tracks (Metal2) straight into the OTA's inputs
                                  [ OTA (its signed-off GDS cell) ]
    vss rail (Metal3, full width)
                                          out                  <- pin on the bottom edge

Each array is one row of the same unbent rppd unit; `order` strings name each position: D a dummy
(both heads on vss), A and B the two resistors of the array. A chain's first unit has its amp end
at the bottom; segments alternate up and down, so an odd chain ends at the top. Jumpers between a
chain's units run on Metal2 tracks of their own above and below the heads (Metal1 stubs from the
heads), so any order wires correctly. Layers by use: Metal1 stubs and dummy straps, Metal2
tracks and pins, Metal3 the full-width rails that abutting channels share, Metal4 the long
vertical lines (en, en_b, ibias up, the switch's vss down), Metal5 out from R2's far end to the OTA's.
"""

import sys

if "pypath" in globals() and pypath not in sys.path:  # noqa: F821 - set by `klayout -rd pypath=...`
    sys.path.insert(0, pypath)  # noqa: F821

import klayout.db as db  # noqa: E402

from odemux.layout.prims import Canvas, LayoutError, copy_flat, nm, pcell_variant, pin, pr_boundary, stack, um_str, via_fill  # noqa: E402
from odemux.signoff.layout_checks import pin_box  # noqa: E402

UNIT_GAP = 1000       # rppd bounding box to the next one's within an array (their SalBlock edges)
ARRAY_GAP = 2600      # between the two arrays
OTA_GAP = 6000        # input array to the OTA: the ibias and out verticals run here
STUB = 500            # Metal1 stubs from the heads; Metal2 jumper tracks are as tall
TRACK_PITCH = 1000
AMP_TRACK = 400       # amp_p / amp_n tracks: as tall as the OTA's input pins they run into
RAIL = 2000           # Metal3 rails: 2 um carry the channel's supply current (under 0.3 mA) many times over
VERT = 1000           # Metal4 / Metal5 vertical lines
PAD = 800             # via stacks of the pick-ups
EDGE = 1000           # rails and pins to the cell's edges
STITCH, STITCH_PITCH = 1000, 3000  # via columns joining a block's supply edge to its rail


def pin_of(cell: db.Cell, layout: db.Layout, name: str) -> db.Box:
    """The .pin box under the label `name` in a placed block's own cell (block coordinates)."""
    found = pin_box(layout, cell, name)
    if found is None:
        raise LayoutError(f"block {cell.name} has no pin {name!r}")
    return found[1]


def read_block(cv: Canvas, gds: str, name: str) -> db.Cell:
    """Read a block's signed-off GDS into the layout; returns its top cell `name` (not yet placed)."""
    before = {c.cell_index() for c in cv.layout.each_cell()}
    cv.layout.read(gds)
    cell = next((c for c in cv.layout.each_cell() if c.cell_index() not in before and c.name == name), None)
    if cell is None:
        raise LayoutError(f"{gds} holds no cell {name!r}")
    return cell


def place(cv: Canvas, cell: db.Cell, dx: int, dy: int) -> db.Trans:
    """One instance of a block, moved by (dx, dy) on the grid."""
    if dx % 5 or dy % 5:
        raise LayoutError(f"{cell.name} placed off the grid at ({dx}, {dy})")
    trans = db.Trans(dx, dy)
    cv.cell.insert(db.CellInstArray(cell.cell_index(), trans))
    return trans


def stitch(cv: Canvas, via: str, box: db.Box) -> None:
    """Vias joining two metals over a long overlap: columns STITCH wide at STITCH_PITCH (the kit
    wants a wider via space inside arrays of more than 3 x 3, so no column holds more than 2 vias
    across); both metals drawn over the whole box."""
    x = box.left
    while x + STITCH <= box.right:
        via_fill(cv, via, db.Box(x, box.bottom, x + STITCH, box.top))
        x += STITCH_PITCH


def chains_of(order: str) -> dict[str, list[int]]:
    """Positions of each resistor's units, left to right."""
    return {k: [i for i, c in enumerate(order) if c == k] for k in "AB"}


def build(p: dict) -> Canvas:
    cv = Canvas.new(p["name"])
    w, l = nm(p["unit"]["w"]), nm(p["unit"]["l"])
    unit, _ = pcell_variant(cv, "rppd", {"w": um_str(w), "l": um_str(l), "b": 0}, ("Metal1", "GatPoly", "PolyRes"))
    unit_bb = cv.layout.cell(unit).bbox()
    heads = sorted((s.bbox() for s in cv.layout.cell(unit).shapes(cv.li("Metal1")).each()), key=lambda b: b.bottom)
    if len(heads) != 2:
        raise LayoutError(f"the rppd unit has {len(heads)} Metal1 heads, not 2")
    low_head, high_head = heads[0], heads[-1]
    pitch = unit_bb.width() + UNIT_GAP
    orders = {"feedback": p["orders"]["feedback"], "input": p["orders"]["input"]}
    nets = p["nets"]  # array -> {'A': [amp end, far end], 'B': [...]}

    # ---- unit positions: x of each unit's PCell origin, the arrays left to right -------------
    x0 = {"feedback": 0}
    x0["input"] = len(orders["feedback"]) * pitch - UNIT_GAP + ARRAY_GAP
    centre = {}
    for array, order in orders.items():
        for i, _ in enumerate(order):
            ox = x0[array] + i * pitch
            copy_flat(cv, unit, ox, 0)
            centre[(array, i)] = ox + (low_head.left + low_head.right) // 2
    cv.layout.delete_cell(unit)
    arrays_right = x0["input"] + (len(orders["input"]) - 1) * pitch + unit_bb.right

    # ---- the OTA: its inp pin's centre on the amp_p track below the arrays ----------------------
    amp_p_y = low_head.bottom - STUB - 2 * TRACK_PITCH - 300  # centre of the amp_p track
    ota_left = arrays_right + OTA_GAP
    ota_cell = read_block(cv, p["ota_gds"], p["ota_name"])
    inp = pin_of(ota_cell, cv.layout, "inp")
    ota_t = place(cv, ota_cell, ota_left - ota_cell.bbox().left, amp_p_y - inp.center().y)
    ota_pin = {n: pin_of(ota_cell, cv.layout, n).transformed(ota_t) for n in ("inp", "inn", "out", "vdd", "vss", "ibias")}
    ota_bb = ota_cell.bbox().transformed(ota_t)
    amp_n_y = ota_pin["inn"].center().y
    if ota_pin["inp"].height() != AMP_TRACK or ota_pin["inn"].height() != AMP_TRACK:
        raise LayoutError(f"the OTA's input pins are not {AMP_TRACK} nm tall")

    # ---- rails --------------------------------------------------------------------------------
    left = -EDGE + min(0, unit_bb.left)
    right = ota_bb.right
    top_jumpers = [high_head.top + STUB // 2 + 250 + k * TRACK_PITCH for k in range(2)]  # centres (A, B)
    bottom_jumpers = [low_head.bottom - STUB // 2 - 250 - k * TRACK_PITCH for k in range(2)]
    out_pick_y = top_jumpers[-1] + TRACK_PITCH + PAD // 2  # centre of the out pick-up's stack
    vref_rail = (out_pick_y + PAD // 2 + 600, out_pick_y + PAD // 2 + 600 + RAIL)
    sw_p_y = vref_rail[1] + 550 + STUB // 2  # centre of the sw_p track
    vdd_rail = (ota_bb.top + 1200, ota_bb.top + 1200 + RAIL)
    vss_rail = (ota_bb.bottom - 2600 - RAIL, ota_bb.bottom - 2600)
    out_pick_low = (ota_bb.bottom - 1800, ota_bb.bottom - 1000)  # the out stack below the OTA
    for (lo, hi) in (vdd_rail, vref_rail, vss_rail):
        cv.box("Metal3", left, lo, right, hi)

    # ---- the switch above the arrays ----------------------------------------------------------
    sw_cell = read_block(cv, p["switch_gds"], p["switch_name"])
    sw_t = place(cv, sw_cell, -sw_cell.bbox().left, sw_p_y + STUB // 2 + 1500 - sw_cell.bbox().bottom)
    sw_pin = {n: pin_of(sw_cell, cv.layout, n).transformed(sw_t) for n in ("inp", "inn", "outp", "outn", "en", "en_b", "vss")}
    sw_bb = sw_cell.bbox().transformed(sw_t)
    top = sw_bb.top + 2 * EDGE

    def unit_at(array: str, i: int) -> tuple[int, db.Box, db.Box]:
        """(centre x, low head, high head) of a unit, in cell coordinates."""
        ox = x0[array] + i * pitch
        return centre[(array, i)], low_head.moved(ox, 0), high_head.moved(ox, 0)

    def stub_to(cx: int, head: db.Box, y: int) -> None:
        """A Metal1 stub from a head to the track centred on y, with a Via1 there."""
        h = STUB // 2
        cv.box("Metal1", cx - h, min(head.bottom, y - h), cx + h, max(head.top, y + h))
        via_fill(cv, "Via1", db.Box(cx - h, y - h, cx + h, y + h))

    def track(x_a: int, x_b: int, y: int) -> db.Box:
        """A Metal2 jumper track from x_a to x_b, centred on y."""
        return cv.box("Metal2", min(x_a, x_b) - STUB // 2, y - STUB // 2, max(x_a, x_b) + STUB // 2, y + STUB // 2)

    # ---- resistor chains: jumpers, ends --------------------------------------------------------
    far_end = {}
    for array, order in orders.items():
        for k, positions in chains_of(order).items():
            if len(positions) % 2 == 0:
                raise LayoutError(f"{array} array, resistor {k}: {len(positions)} units; the far end must be at the top (odd count)")
            amp_net = nets[array][k][0]
            cx, lo_head, _ = unit_at(array, positions[0])
            stub_to(cx, lo_head, amp_p_y if amp_net == "amp_p" else amp_n_y)
            side = 0 if k == "A" else 1
            for s in range(len(positions) - 1):
                (xa, la, ha), (xb, lb, hb) = unit_at(array, positions[s]), unit_at(array, positions[s + 1])
                y = top_jumpers[side] if s % 2 == 0 else bottom_jumpers[side]
                stub_to(xa, ha if s % 2 == 0 else la, y)
                stub_to(xb, hb if s % 2 == 0 else lb, y)
                track(xa, xb, y)
            far_end[nets[array][k][1]] = unit_at(array, positions[-1])
        for i in (i for i, c in enumerate(order) if c == "D"):
            # a dummy: a Metal1 strap over it from head to head and down onto the vss rail
            cx, lo_head, hi_head = unit_at(array, i)
            cv.box("Metal1", lo_head.left, vss_rail[0], lo_head.right, hi_head.top)
            stack(cv, db.Box(cx - STITCH // 2, vss_rail[0], cx + STITCH // 2, vss_rail[1]), "Metal1", "Metal3")
    amp_tracks = {"amp_p": amp_p_y, "amp_n": amp_n_y}
    for net, y in amp_tracks.items():
        firsts = [unit_at(a, chains_of(orders[a])[k][0])[0] for a in orders for k in "AB" if nets[a][k][0] == net]
        cv.box("Metal2", min(firsts) - STUB // 2, y - AMP_TRACK // 2, ota_pin["inp" if net == "amp_p" else "inn"].right, y + AMP_TRACK // 2)

    # ---- far ends: sw_p and sw_n from the switch, vref onto its rail, out on Metal5 ---------------
    cx, _, head = far_end["sw_p"]
    drop_x = sw_pin["outp"].right - 4000
    stub_to(cx, head, sw_p_y)
    track(drop_x, cx, sw_p_y)
    cv.box("Metal2", drop_x - STUB // 2, sw_p_y - STUB // 2, drop_x + STUB // 2, sw_pin["outp"].top)
    cx, _, head = far_end["sw_n"]
    if not sw_pin["outn"].left + STUB < cx < sw_pin["outn"].right - STUB:
        raise LayoutError("the input array's sw_n unit is not under the switch's outn pin")
    cv.box("Metal2", cx - STUB // 2, head.bottom, cx + STUB // 2, sw_pin["outn"].top)
    via_fill(cv, "Via1", db.Box(cx - STUB // 2, head.bottom, cx + STUB // 2, head.top))
    cx, _, head = far_end["vref"]
    cv.box("Metal1", cx - PAD // 2, head.bottom, cx + PAD // 2, vref_rail[1])
    stack(cv, db.Box(cx - PAD // 2, vref_rail[0], cx + PAD // 2, vref_rail[1]), "Metal1", "Metal3")
    cx, _, head = far_end["out"]
    out_x = ota_left - OTA_GAP // 2 + VERT  # the Metal5 vertical in the gap
    cv.box("Metal1", cx - PAD // 2, head.bottom, cx + PAD // 2, out_pick_y + PAD // 2)
    stack(cv, db.Box(cx - PAD // 2, out_pick_y - PAD // 2, cx + PAD // 2, out_pick_y + PAD // 2), "Metal1", "Metal5")
    cv.box("Metal5", cx - PAD // 2, out_pick_y - PAD // 2, out_x + VERT // 2, out_pick_y + PAD // 2)
    cv.box("Metal5", out_x - VERT // 2, out_pick_low[0], out_x + VERT // 2, out_pick_y + PAD // 2)
    out_pin = ota_pin["out"]
    cv.box("Metal5", out_x - VERT // 2, out_pick_low[0], out_pin.right, out_pick_low[1])
    stack(cv, db.Box(out_pin.left, out_pick_low[0], out_pin.right, out_pick_low[1]), "Metal2", "Metal5")
    bottom = vss_rail[0] - EDGE
    cv.box("Metal2", out_pin.left, bottom, out_pin.right, out_pin.top)

    # ---- supplies: the OTA's vdd and vss edges onto their rails, the switch's vss down ----------
    for name, rail in (("vdd", vdd_rail), ("vss", vss_rail)):
        band = ota_pin[name]
        lo, hi = (band.bottom, rail[1]) if name == "vdd" else (rail[0], band.top)
        cv.box("Metal2", band.left, lo, band.right, hi)
        stitch(cv, "Via2", db.Box(band.left, rail[0], band.right, rail[1]))
    vss = sw_pin["vss"]
    vx = vss.right - 1200  # a Metal4 drop from the right part of the switch's vss pin
    stack(cv, db.Box(vx - VERT // 2, vss.bottom, vx + VERT // 2, vss.top), "Metal2", "Metal4")
    cv.box("Metal4", vx - VERT // 2, vss_rail[0], vx + VERT // 2, vss.top)
    via_fill(cv, "Via3", db.Box(vx - VERT // 2, vss_rail[0], vx + VERT // 2, vss_rail[1]))

    # ---- controls and bias up to the top edge on Metal4 ---------------------------------------
    ups = {}
    en = sw_pin["en"]
    ups["en"] = db.Box(en.left, en.bottom, en.left + 560, en.top)
    en_b = sw_pin["en_b"]
    ups["en_b"] = db.Box(en_b.left, en_b.bottom, en_b.left + 580, en_b.top)
    ib = ota_pin["ibias"]
    ib_x = ota_left - OTA_GAP + 2 * VERT
    cv.box("Metal2", ib_x - VERT // 2, ib.bottom, ib.right, ib.top)
    ups["ibias"] = db.Box(ib_x - VERT // 2, ib.bottom, ib_x + VERT // 2, ib.top)
    for name, box in ups.items():
        if name != "ibias":
            cv.box("Metal1", box.left, box.bottom, box.right, box.top)
        stack(cv, box, "Metal1" if name != "ibias" else "Metal2", "Metal4")
        cv.box("Metal4", box.left, box.bottom, box.right, top)
        pin(cv, "Metal4", db.Box(box.left, top - EDGE, box.right, top), name)

    # ---- pins --------------------------------------------------------------------------------
    for name in ("inp", "inn"):
        b = sw_pin[name]
        cx = (b.left + b.right) // 2 // 5 * 5
        cv.box("Metal2", cx - 1000, b.bottom, cx + 1000, top)
        pin(cv, "Metal2", db.Box(cx - 1000, top - EDGE, cx + 1000, top), name)
    pin(cv, "Metal2", db.Box(out_pin.left, bottom, out_pin.right, bottom + EDGE), "out")
    for name, (lo, hi) in (("vdd", vdd_rail), ("vref", vref_rail), ("vss", vss_rail)):
        pin(cv, "Metal3", db.Box(left, lo, right, hi), name)
    pr_boundary(cv)
    return cv


if "params" in globals() and "out" in globals():
    from odemux.layout.prims import run_generator  # noqa: E402

    run_generator(build, params, out)  # noqa: F821 - set by `klayout -rd params=... -rd out=...`
