"""KLayout-side generator of the SwitchPair layout (run by `klayout -zz -r` from layout.py).

Floorplan (one row, mirror-symmetric about the shared vss diffusion in the middle):

      ptap row (vss) ........................................................
      [inp M2]            [ vss M2 bar ]                       [inn M2]
      series_p  | gap |  shunt_p  ||  shunt_n  | gap |  series_n      (nmosHV, fingers vertical)
      [outp M2 bar ............. ]   [ ............. outn M2 bar]
      series gate bar     [ en_b M1 bar (shunt gates) ]      series gate bar
      [ en M1 line ............................................................ ]
      ptap row (vss) ........................................................

All gates are strapped below their active (GatPoly bar + contacts + Metal1 bar). Drain strips
(odd) go to the lower Metal2 bar of their leg, source strips (even, both outer ones) to the upper
bar of their device; shunt_p and shunt_n share their middle vss diffusion. A Metal2 spine on the
symmetry axis ties the vss bar to both substrate-tie rows.
"""

import sys

if "pypath" in globals() and pypath not in sys.path:  # noqa: F821 - set by `klayout -rd pypath=...`
    sys.path.insert(0, pypath)  # noqa: F821

from odemux.kit import tech  # noqa: E402
from odemux.layout.prims import (  # noqa: E402
    Canvas,
    LayoutError,
    drop_variants,
    mos_variant,
    nm,
    pin,
    place_mos,
    pr_boundary,
    ptap_row,
    snap_down,
    strap_gates,
    strap_strips,
    via1_column,
)

BAR_MIN = tech.PAD_W      # Metal2 strap bar height range (nm)
BAR_MAX = 800
BAR_SPACE = 300           # between a leg's drain bar and a source bar (>= M2.e 0.24 um)
M1_GAP = 300              # Metal1 line to line in the gate/en stack (> M1.b 0.18 um)
TAP_H = 300


def strap_rows(finger_w: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """(drain bar, source bar) y ranges over a device whose active spans 0..finger_w: the drain bar
    on the bottom of the active, the source bar on its top (above it when the finger is short)."""
    bw = max(BAR_MIN, min(BAR_MAX, snap_down((finger_w - BAR_SPACE) // 2)))
    top = max(finger_w, 2 * bw + BAR_SPACE)
    return (0, bw), (top - bw, top)


def build(p: dict) -> Canvas:
    cv = Canvas.new(p["name"])
    ser, sh = p["series"], p["shunt"]
    gap = nm(p["dev_gap_um"])
    v_ser = mos_variant(cv, "nmosHV", nm(ser["w"]), nm(ser["l"]), int(ser["ng"]))
    v_sh = mos_variant(cv, "nmosHV", nm(sh["w"]), nm(sh["l"]), int(sh["ng"]))

    # ---- devices: series_p | shunt_p || shunt_n | series_n (shunts share the middle strip)
    ser_p = place_mos(cv, v_ser, 0, 0)
    sh_p = place_mos(cv, v_sh, ser_p.active.right + gap, 0)
    shift = sh_p.strips[-1].left - sh_p.strips[0].left
    sh_n = place_mos(cv, v_sh, sh_p.active.left + shift, 0)
    ser_n = place_mos(cv, v_ser, sh_n.active.right + gap, 0)
    if sh_n.strips[0] != sh_p.strips[-1]:
        raise LayoutError("shunt devices do not share their middle source strip")
    mid = sh_p.strips[-1].left + sh_p.strips[-1].width() // 2
    if ser_p.active.left + ser_n.active.right != 2 * mid:
        raise LayoutError("floorplan is not symmetric about the middle strip")

    # ---- source/drain straps on Metal2
    (d0, d_ser), s_ser = strap_rows(ser_p.finger_w)
    (_, d_sh), s_sh = strap_rows(sh_p.finger_w)
    d_top = min(d_ser, d_sh)
    outp = strap_strips(cv, ser_p.drains + sh_p.drains, d0, d_top)
    outn = strap_strips(cv, sh_n.drains + ser_n.drains, d0, d_top)
    inp = strap_strips(cv, ser_p.sources, *s_ser)
    inn = strap_strips(cv, ser_n.sources, *s_ser)
    vss = strap_strips(cv, sh_p.sources + sh_n.sources[1:], *s_sh)

    # ---- gates: all strapped below; shunt bars joined (en_b); series bars dropped to the en line
    polys, bars = zip(*(strap_gates(cv, d, "below") for d in (ser_p, sh_p, sh_n, ser_n)))
    g_sp, g_hp, g_hn, g_sn = bars
    en_b = cv.box("Metal1", g_hp.left, g_hp.bottom, g_hn.right, g_hp.top)
    en_top = g_sp.bottom - M1_GAP
    en = cv.box("Metal1", g_sp.left, en_top - 300, g_sn.right, en_top)
    for g in (g_sp, g_sn):
        cv.box("Metal1", g.left, en.bottom, g.right, g.top)

    # ---- one ThickGateOx over all devices and their gate straps
    devs = (ser_p, sh_p, sh_n, ser_n)
    tgo = cv.box(
        "ThickGateOx",
        min(d.tgo.left for d in devs),
        min(min(d.tgo.bottom for d in devs), min(pb.bottom for pb in polys) - 100),
        max(d.tgo.right for d in devs),
        max(d.tgo.top for d in devs),
    )

    # ---- substrate-tie rows above and below, joined to vss by a Metal2 spine on the axis
    m1_top = cv.region("Metal1").bbox().top
    y_bot = min(en.bottom - M1_GAP, tgo.bottom - tech.TGO_B - 30) - TAP_H
    y_top = max(tgo.top + tech.TGO_B + 30, m1_top + M1_GAP)
    tap_b = ptap_row(cv, tgo.left, tgo.right, y_bot, TAP_H)
    tap_t = ptap_row(cv, tgo.left, tgo.right, y_top, TAP_H)
    half = tech.PAD_W // 2
    cv.box("Metal2", mid - half, tap_b.bottom, mid + half, tap_t.top)
    via1_column(cv, mid, tap_b.bottom, tap_b.top)
    via1_column(cv, mid, tap_t.bottom, tap_t.top)
    if (tap_t.bottom - tap_b.top) // 2 > tech.LU_B:
        raise LayoutError(f"substrate ties are more than {tech.LU_B} nm from part of a device (LU.b)")

    # ---- pins
    for name, box in (("inp", inp), ("inn", inn), ("outp", outp), ("outn", outn), ("vss", vss)):
        pin(cv, "Metal2", box, name)
    pin(cv, "Metal1", en, "en")
    pin(cv, "Metal1", en_b, "en_b")

    drop_variants(cv, [v_ser, v_sh])
    pr_boundary(cv)
    return cv


if "params" in globals() and "out" in globals():
    from odemux.layout.prims import run_generator  # noqa: E402

    run_generator(build, params, out)  # noqa: F821 - set by `klayout -rd params=... -rd out=...`
