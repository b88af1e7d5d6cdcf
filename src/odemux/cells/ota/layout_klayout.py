"""KLayout-side generator of the MillerOta layout (run by `klayout -zz -r` from layout.py).

Floorplan (y up; three bands on the left, the Miller cap on the right):

    ntap row (vdd) ...........................................
    [bias][tail][source .....................]   PMOS band (vdd well), gates strapped below (ibias)
    ---- 1.8 um: wells of different nets ----                                  +-----------+
    ntap ring (tail) around the input pair:                                     |           |
        D [B inp] [A inn] D      row 2, gates strapped below                    |  Cc cmim  |
        rails (Metal2): inn, mir, x, inp                             Rz        |  (M5: out, |
        D [A inn] [B inp] D      row 1, gates strapped above                    |  TM1: cz)  |
    ---------------------------------------                                     +-----------+
    [load: drains A B B A A B B A ...][driver]   NMOS band, gates strapped above
    ptap row (vss) ...........................................

The pair is a cross-quad: each input's two halves sit on a diagonal, each row ends in a dummy whose
every terminal is on the well (tail). Both rows' gate bars face the rail channel between them:
gates drop to their rail on Metal1, drains on Metal3. The mirror load is one row whose drain strips
alternate A B B A (A = the diode side, mir), so both sides share a centroid. Vertical Metal3 trunks
right of the ring carry mir and x down to the NMOS band and out from the PMOS source to the driver
and the cap's bottom plate (Metal5); Rz joins x to the cap's top plate (TopMetal1) by a via stack.
"""

import sys

if "pypath" in globals() and pypath not in sys.path:  # noqa: F821 - set by `klayout -rd pypath=...`
    sys.path.insert(0, pypath)  # noqa: F821

import klayout.db as db  # noqa: E402

from odemux.kit import tech  # noqa: E402
from odemux.layout.prims import (  # noqa: E402
    Canvas,
    LayoutError,
    copy_flat,
    drop_variants,
    line,
    mos_variant,
    nm,
    ntap_ring,
    ntap_row,
    pcell_variant,
    pin,
    place_mos,
    pr_boundary,
    ptap_row,
    snap_down,
    stack,
    strap_gates,
    strap_strips,
    um_str,
    via_fill,
)

GAP = 1000          # active to active within a row
BAR = 1200          # Metal2 strap bar height over an active
RAIL_W, RAIL_SPACE = 400, 300
STUB_W = 300        # Metal1 gate drops and Metal3 drain drops in the rail channel
TRUNK_W = 600       # Metal3 trunks between the bands
PAD = 620           # side of a via pad (meets the Metal2-5 minimum area)
RING_GAP = 1000     # pair active to the ring's inner edge
RING_W = 400
TAP_H = 300
BAND_GAP = 3000     # between the pair's well and the NMOS band's gate bars
TRUNK_PITCH = 1500


def mos_nm(p: dict, field: str) -> tuple[int, int, int]:
    """(w, l, ng) of one MOS field of the parameters, in nm."""
    m = p[field]
    return nm(m["w"]), nm(m["l"]), int(m["ng"])


def pad_at(cx: int, cy: int, size: int = PAD) -> db.Box:
    """A square via pad centred on (cx, cy)."""
    h = size // 2
    return db.Box(cx - h, cy - h, cx + h, cy + h)


def on_rail(cx: int, rail: tuple[int, int]) -> db.Box:
    """A via pad on a rail: the rail's height, so it keeps the rail's space to its neighbours."""
    return db.Box(cx - PAD // 2, rail[0], cx + PAD // 2, rail[1])


def bar_to(cv: Canvas, bar: db.Box, x: int, metal: str = "Metal2") -> db.Box:
    """Extend a horizontal bar to reach x (with a pad's half width past it)."""
    h = PAD // 2
    return cv.box(metal, min(bar.left, x - h), bar.bottom, max(bar.right, x + h), bar.top)


def tie_dummy(cv: Canvas, dev, gate_bar: db.Box) -> None:
    """A dummy's gate bar joined on Metal1 to its two outer strips (gate = source = drain = well)."""
    s0, s1 = dev.strips[0], dev.strips[-1]
    cv.box("Metal1", s0.left, gate_bar.bottom, s1.right, gate_bar.top)
    for s in (s0, s1):
        if gate_bar.bottom >= s.top:
            cv.box("Metal1", s.left, s.top, s.right, gate_bar.top)
        else:
            cv.box("Metal1", s.left, gate_bar.bottom, s.right, s.bottom)


def build(p: dict) -> Canvas:
    cv = Canvas.new(p["name"])

    # ---- the input pair: two rows of D [half] [half] D --------------------------------------
    pw, pl, png = mos_nm(p, "pair")
    half = mos_variant(cv, "pmosHV", pw // 2, pl, png // 2)
    dummy = mos_variant(cv, "pmosHV", half.finger_w * p["dummy_fingers"], pl, p["dummy_fingers"])
    fw = half.finger_w
    rows_nets = [("inn", "inp"), ("inp", "inn")]  # gate nets of the halves, row 1 then row 2: A B / B A
    drain_of = {"inn": "mir", "inp": "x"}
    # Channel between the rows: row 1's gate bar (above it), four rails, row 2's gate bar (below it).
    rail_names = ("inn", "mir", "x", "inp")
    rail_y0 = fw + 250 + 300 + 400
    rails_top = rail_y0 + len(rail_names) * RAIL_W + (len(rail_names) - 1) * RAIL_SPACE
    y2 = rails_top + 400 + 300 + 250
    rows = []
    for r, y in enumerate((0, y2)):
        x = 0
        devs = []
        for kind in ("dummy", 0, 1, "dummy"):
            v = dummy if kind == "dummy" else half
            d = place_mos(cv, v, x, y)
            devs.append((None if kind == "dummy" else rows_nets[r][kind], d))
            x = d.active.right + GAP
        rows.append(devs)
    pair_right = rows[0][-1][1].active.right
    rail = {}
    for i, name in enumerate(rail_names):
        yb = rail_y0 + i * (RAIL_W + RAIL_SPACE)
        rail[name] = (yb, yb + RAIL_W)

    ring = db.Box(-RING_GAP - RING_W, -RING_GAP - RING_W - 400, pair_right + RING_GAP + RING_W, y2 + fw + RING_GAP + RING_W + 400)
    stubs = {name: [] for name in rail_names}  # x positions of the drops onto each rail
    for r, devs in enumerate(rows):
        y = 0 if r == 0 else y2
        side = "above" if r == 0 else "below"
        src_y = (y, y + BAR) if r == 0 else (y + fw - BAR, y + fw)
        drn_y = (y + fw - BAR, y + fw) if r == 0 else (y, y + BAR)
        src_strips = []
        for net, d in devs:
            _, gb = strap_gates(cv, d, side)
            if net is None:
                tie_dummy(cv, d, gb)
                src_strips += d.strips
                continue
            src_strips += d.sources
            drain = strap_strips(cv, d.drains, *drn_y)
            w = d.active.width()
            # row 1 drops at 1/3 and 1/4 of the half, row 2 at 2/3 and 3/4: no two drops meet
            gx = snap_down(d.active.left + w * (1 if r == 0 else 2) // 3)
            dx = snap_down(d.active.left + w * (1 if r == 0 else 3) // 4)
            ry = rail[net]
            cv.box("Metal1", gx - STUB_W // 2, min(gb.bottom, ry[0]), gx + STUB_W // 2, max(gb.top, ry[1]))
            via_fill(cv, "Via1", db.Box(gx - STUB_W // 2, ry[0], gx + STUB_W // 2, ry[1]))
            stubs[net].append(gx)
            dy = rail[drain_of[net]]
            dcy = (drain.bottom + drain.top) // 2
            stack(cv, pad_at(dx, dcy), "Metal2", "Metal3")
            stack(cv, on_rail(dx, dy), "Metal2", "Metal3")
            line(cv, "Metal3", dx, dcy, dx, (dy[0] + dy[1]) // 2, STUB_W)
            stubs[drain_of[net]].append(dx)
        src = strap_strips(cv, src_strips, *src_y)
        # the source bar runs onto the ring's left and right sides: the well, the sources and the
        # dummies are one net (tail)
        cv.box("Metal2", ring.left, src.bottom, ring.right, src.top)
        for x0 in (ring.left, ring.right - RING_W):
            via_fill(cv, "Via1", db.Box(x0, src.bottom, x0 + RING_W, src.top))

    # ---- ring, one well and one thick-oxide region around the pair ---------------------------
    ntap_ring(cv, ring, RING_W)
    well = ring.enlarged(tech.NW_E1, tech.NW_E1)
    cv.put("NWell", well)
    cv.put("ThickGateOx", well)

    # ---- PMOS band above: bias, tail, source in one vdd well ---------------------------------
    bw, bl, bng = mos_nm(p, "bias")
    tw, tl, tng = mos_nm(p, "tail")
    sw, sl, sng = mos_nm(p, "source")
    v_bias = mos_variant(cv, "pmosHV", bw, bl, bng)
    v_tail = mos_variant(cv, "pmosHV", tw, tl, tng)
    v_src = mos_variant(cv, "pmosHV", sw, sl, sng)
    py = well.top + tech.NW_B1 + 1000
    x = ring.left
    pdevs = []
    for v in (v_bias, v_tail, v_src):
        d = place_mos(cv, v, x, py)
        pdevs.append(d)
        x = d.active.right + GAP
    bias, tail, source = pdevs
    pfw = bias.finger_w
    gate_bars = [strap_gates(cv, d, "below")[1] for d in pdevs]
    # one Metal1 bar joins the three gate bars (ibias) and runs on left to the pin
    ibias_bar = cv.box("Metal1", ring.left - 2000, gate_bars[0].bottom, gate_bars[-1].right, gate_bars[0].top)
    d_bias = strap_strips(cv, bias.drains, py, py + BAR)
    d_tail = strap_strips(cv, tail.drains, py, py + BAR)
    d_src = strap_strips(cv, source.drains, py, py + BAR)
    vdd_bar = strap_strips(cv, bias.sources + tail.sources + source.sources, py + pfw - BAR, py + pfw)
    # ibias: the bias diode's drain down onto the gate bar
    bx = (d_bias.left + d_bias.right) // 2
    cv.box("Metal2", bx - PAD // 2, ibias_bar.bottom, bx + PAD // 2, d_bias.top)
    via_fill(cv, "Via1", db.Box(bx - PAD // 2, ibias_bar.bottom, bx + PAD // 2, ibias_bar.top))
    # tail: the tail device's drain down onto the ring's top side
    tx = (d_tail.left + d_tail.right) // 2
    cv.box("Metal2", tx - PAD // 2, ring.top - RING_W, tx + PAD // 2, d_tail.top)
    via_fill(cv, "Via1", db.Box(tx - PAD // 2, ring.top - RING_W, tx + PAD // 2, ring.top))
    # vdd: the source bar up onto an ntap row above the band
    ptgo_top = max(d.tgo.top for d in pdevs)
    ntap_y = ptgo_top + 400
    band_right = source.active.right
    ntap = ntap_row(cv, ring.left, band_right, ntap_y, TAP_H)
    cv.box("Metal2", ring.left, vdd_bar.bottom, band_right, ntap.top)
    via_fill(cv, "Via1", db.Box(ring.left, ntap.bottom, band_right, ntap.top))
    pwell = db.Box(ring.left - tech.NW_E1, ibias_bar.bottom - 400, band_right + tech.NW_E1, ntap.top + tech.NW_E1)
    if pwell.bottom - well.top < tech.NW_B1:
        raise LayoutError(f"the PMOS band's well is {pwell.bottom - well.top} nm from the pair's, under {tech.NW_B1} nm")
    cv.put("NWell", pwell)
    cv.put("ThickGateOx", pwell)

    # ---- NMOS band below: load (drains A B B A ...), driver ---------------------------------
    lw, ll, lng = mos_nm(p, "load")
    dw, dl, dng = mos_nm(p, "driver")
    v_load = mos_variant(cv, "nmosHV", 2 * lw, ll, 2 * lng)
    v_drv = mos_variant(cv, "nmosHV", dw, dl, dng)
    ntop = well.bottom - BAND_GAP - 550
    load = place_mos(cv, v_load, ring.left, ntop - v_load.finger_w)
    drv = place_mos(cv, v_drv, load.active.right + GAP, ntop - v_drv.finger_w)
    pattern = "ABBA" * (len(load.drains) // 4)
    a_drains = [s for s, k in zip(load.drains, pattern) if k == "A"]
    b_drains = [s for s, k in zip(load.drains, pattern) if k == "B"]
    lb = load.active.bottom
    lfw = load.finger_w
    third = snap_down((lfw - 3 * 1500) // 2)
    l_vss = strap_strips(cv, load.sources, lb, lb + 1500)
    l_x = strap_strips(cv, b_drains, lb + 1500 + third, lb + 3000 + third)
    l_mir = strap_strips(cv, a_drains, lb + lfw - 1500, lb + lfw)
    _, l_gate = strap_gates(cv, load, "above")
    # the mirror's gate bar joins its diode side (mir) on Metal2 above the active
    cv.box("Metal2", l_gate.left, l_mir.bottom, l_gate.right, l_gate.top)
    via_fill(cv, "Via1", l_gate)
    db_ = drv.active.bottom
    d_vss = strap_strips(cv, drv.sources, db_, db_ + 1500)
    d_out = strap_strips(cv, drv.drains, db_ + drv.finger_w - 1500, db_ + drv.finger_w)
    _, d_gate = strap_gates(cv, drv, "above")
    ntgo = cv.box("ThickGateOx", load.tgo.left, min(load.tgo.bottom, drv.tgo.bottom), drv.tgo.right, d_gate.top + 400)
    ptap_y = ntgo.bottom - tech.TGO_B - 30 - TAP_H
    ptap = ptap_row(cv, ring.left, drv.active.right, ptap_y, TAP_H)
    for bar in (l_vss, d_vss):
        cv.box("Metal2", bar.left, ptap.bottom, bar.right, bar.top)
    via_fill(cv, "Via1", db.Box(ring.left, ptap.bottom, drv.active.right, ptap.top))

    # ---- trunks right of the ring: mir and x down to the NMOS band, out from PMOS to driver ---
    x_mir = ring.right + 2000
    x_x1 = x_mir + TRUNK_PITCH
    x_x2 = max(x_x1 + TRUNK_PITCH, d_gate.left + 2000)
    x_out = max(x_x2, drv.active.right) + 2 * TRUNK_PITCH
    if x_out > d_src.right - PAD:
        raise LayoutError(f"the out trunk at {x_out} nm is past the source's drain bar (right end {d_src.right} nm)")
    for name, xr in (("mir", x_mir), ("x", x_x2)):
        rb = rail[name]
        cv.box("Metal2", min(stubs[name]) - STUB_W, rb[0], xr + PAD // 2, rb[1])
    for name in ("inn", "inp"):
        rb = rail[name]
        cv.box("Metal2", ring.left - 2000, rb[0], max(stubs[name]) + STUB_W, rb[1])

    def mid(box: db.Box) -> int:
        return (box.bottom + box.top) // 2

    def trunk(xc: int, top: db.Box, bottom: db.Box, low: str = "Metal2") -> tuple[int, int]:
        """A Metal3 trunk at xc from a pad on `top` (Metal2) down to a pad on `bottom` (`low`)."""
        stack(cv, db.Box(xc - PAD // 2, top.bottom, xc + PAD // 2, top.top), "Metal2", "Metal3")
        # on a bar thinner than a pad, the pad grows upwards, away from the device under the bar
        landing = db.Box(xc - PAD // 2, bottom.bottom, xc + PAD // 2, bottom.bottom + max(PAD, bottom.height()))
        stack(cv, landing, low, "Metal3")
        line(cv, "Metal3", xc, mid(top), xc, mid(landing), TRUNK_W)
        return mid(top), mid(landing)

    rail_box = {name: db.Box(0, lo, 1, hi) for name, (lo, hi) in rail.items()}
    trunk(x_mir, rail_box["mir"], bar_to(cv, l_mir, x_mir))
    trunk(x_x1, rail_box["x"], bar_to(cv, l_x, x_x1))
    trunk(x_x2, rail_box["x"], d_gate, low="Metal1")  # the driver's gate bar up to the x rail
    out_top, out_bottom = trunk(x_out, d_src, bar_to(cv, d_out, x_out))

    # ---- Rz (rppd) and Cc (cmim) ----------------------------------------------------------
    rw, rl = nm(p["rz"]["w"]), nm(p["rz"]["l"])
    rz_cell, rz_boxes = pcell_variant(cv, "rppd", {"w": um_str(rw), "l": um_str(rl), "b": 0}, ("Metal1", "GatPoly"))
    rz_pads = sorted(Canvas(cv.layout, cv.layout.cell(rz_cell)).region("Metal1").each(), key=lambda q: q.bbox().bottom)
    low_pad, high_pad = rz_pads[0].bbox(), rz_pads[-1].bbox()
    x_rz = x_out + 2 * TRUNK_PITCH
    rdx = snap_down(x_rz - (low_pad.left + low_pad.right) // 2)
    rdy = snap_down(rail["x"][0] - 1500 - low_pad.top)
    copy_flat(cv, rz_cell, rdx, rdy)
    low = low_pad.moved(rdx, rdy)
    high = high_pad.moved(rdx, rdy)
    # x: the rail on to Rz's lower pad
    rx = (low.left + low.right) // 2
    cv.box("Metal2", x_x2 - PAD // 2, rail["x"][0], rx + PAD // 2, rail["x"][1])
    cv.box("Metal2", rx - PAD // 2, low.bottom, rx + PAD // 2, rail["x"][1])
    via_fill(cv, "Via1", db.Box(low.left, low.bottom, low.right, low.top))

    cw, cl = nm(p["cc"]["w"]), nm(p["cc"]["l"])
    cc_cell, cc_boxes = pcell_variant(cv, "cmim", {"w": um_str(cw), "l": um_str(cl)}, ("MIM", "Metal5", "TopMetal1"))
    cells_right = max(band_right, drv.active.right, high.right) + 3000
    top_y = pwell.top
    bottom_y = ptap.bottom
    cdx = snap_down(cells_right - cc_boxes["Metal5"].left)
    cdy = snap_down((top_y + bottom_y) // 2 - (cc_boxes["MIM"].bottom + cc_boxes["MIM"].top) // 2)
    copy_flat(cv, cc_cell, cdx, cdy)
    m5 = cc_boxes["Metal5"].moved(cdx, cdy)
    tm1 = cc_boxes["TopMetal1"].moved(cdx, cdy)
    # cz: Rz's upper pad up to TopMetal1 and across onto the cap's top plate
    hx, hy = (high.left + high.right) // 2, (high.bottom + high.top) // 2
    stack(cv, db.Box(high.left, high.bottom - 160, high.right, high.top + 160), "Metal1", "Metal5")
    cv.box("TopVia1", hx - 210, hy - 210, hx + 210, hy + 210)
    cv.box("TopMetal1", hx - tech.TM1_A // 2, hy - tech.TM1_A // 2, tm1.left + 1000, hy + tech.TM1_A // 2)
    # out: the trunk up to Metal5 and across onto the cap's bottom plate, below the cz strap
    if not (tm1.bottom + tech.TM1_A < hy < tm1.top - tech.TM1_A):
        raise LayoutError("Rz's upper pad is outside the cap's top plate's height")
    oy = snap_down(hy - tech.TM1_A // 2 - 2000)
    if not (out_bottom + PAD < oy < out_top - PAD):
        raise LayoutError("the cap's bottom-plate tap is outside the out trunk's span")
    stack(cv, pad_at(x_out, oy), "Metal3", "Metal5")
    cv.box("Metal5", x_out - PAD // 2, oy - PAD // 2, m5.left + 1000, oy + PAD // 2)

    # out leaves at the bottom edge: the trunk on down past the substrate ties
    out_pad = pad_at(x_out, ptap.bottom - 1500)
    stack(cv, out_pad, "Metal2", "Metal3")
    line(cv, "Metal3", x_out, out_bottom, x_out, mid(out_pad), TRUNK_W)

    # ---- pins at the cell's edge -------------------------------------------------------------
    # ibias's pin sits on one via column (the open fault removes it); the pad reaches past the
    # bar's end, so the cell's leftmost Metal1 edge is the pad's alone
    ibias_pad = db.Box(ibias_bar.left - 100, ibias_bar.bottom - 160, ibias_bar.left + 420, ibias_bar.top + 160)
    stack(cv, ibias_pad, "Metal1", "Metal2")
    drop_variants(cv, [half, dummy, v_bias, v_tail, v_src, v_load, v_drv])
    for index in sorted((rz_cell, cc_cell), reverse=True):
        cv.layout.delete_cell(index)
    core = cv.bbox()
    for name in ("inn", "inp"):
        rb = rail[name]
        pin(cv, "Metal2", db.Box(core.left, rb[0], ring.left - 1000, rb[1]), name)
    pin(cv, "Metal2", db.Box(core.left, ibias_pad.bottom, ibias_pad.right, ibias_pad.top), "ibias")
    pin(cv, "Metal2", db.Box(ring.left, ntap.bottom, band_right, core.top), "vdd")
    pin(cv, "Metal2", db.Box(ring.left, core.bottom, drv.active.right, ptap.top), "vss")
    pin(cv, "Metal2", db.Box(out_pad.left, core.bottom, out_pad.right, out_pad.top), "out")
    pr_boundary(cv)
    return cv


if "params" in globals() and "out" in globals():
    from odemux.layout.prims import run_generator  # noqa: E402

    run_generator(build, params, out)  # noqa: F821 - set by `klayout -rd params=... -rd out=...`
