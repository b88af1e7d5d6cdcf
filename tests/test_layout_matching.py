"""The layout check of a cross-quad input pair and its n-well guard ring (signoff.matching), on
small synthetic layouts drawn here: each check passes on the right array and fails just past its
limit with a detail that names the problem."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from odemux.errors import ParameterError
from odemux.kit import tech
from odemux.signoff.matching import PairDevice, check_cross_quad, check_guard_ring, layout_checks, pair_devices

TOP = "pair_test"

# Drawing sizes (nm).
L = 1000          # finger length
FW = 4000         # finger width
SD = 460          # source/drain column between fingers
NG = 4            # fingers of a pair half
NG_DUMMY = 2
GAP = 1200        # Activ to Activ between devices of a row
ROW_PITCH = FW + 3000
CNT, CNT_PITCH = 160, 340
RING_W, RING_MARGIN = 400, 600
BAR_Y0, BAR_Y1 = 400, 740   # poly/Metal1 gate bar above the Activ top
V1, V2 = 190, 190
STUB_W, LINE_W = 300, 400
LAYER = {
    **{name: tech.LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "pSD", "Via1", "NWell", "ThickGateOx")},
    "Via2": (29, 0), "Metal3": (30, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}


class Canvas:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(b)
        return b

    def region(self, layer: str, region: kdb.Region) -> None:
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(region)

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(kdb.Text(text, x, y))

    def cut(self, layer: str, x: int, y: int) -> None:
        h = CNT // 2
        self.box(layer, x - h, y - h, x + h, y + h)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def mos_width(ng: int) -> int:
    return ng * L + (ng + 1) * SD


def draw_mos(c: Canvas, x0: int, y0: int, ng: int, *, pmos: bool = True, hv: bool = True, tied: bool = False) -> dict:
    """A multi-finger MOS: one Activ, ng vertical GatPoly fingers joined by a poly bar above the
    Activ with contacts and a Metal1 gate bar, Metal1 strips with contacts on every S/D column.
    `tied`: the strips run up into the gate bar (a dummy: gate, source and drain on one net)."""
    x1 = x0 + mos_width(ng)
    c.box("Activ", x0, y0, x1, y0 + FW)
    fingers = [x0 + SD + i * (L + SD) for i in range(ng)]
    for fx in fingers:
        c.box("GatPoly", fx, y0 - 180, fx + L, y0 + FW + BAR_Y1)
        c.cut("Cont", fx + L // 2, y0 + FW + (BAR_Y0 + BAR_Y1) // 2)
    c.box("GatPoly", fingers[0], y0 + FW + BAR_Y0, fingers[-1] + L, y0 + FW + BAR_Y1)
    bar = c.box("Metal1", fingers[0], y0 + FW + BAR_Y0, fingers[-1] + L, y0 + FW + BAR_Y1)
    for i in range(ng + 1):
        cx = x0 + SD // 2 + i * (L + SD)
        top = y0 + FW + BAR_Y1 if tied else y0 + FW - 70
        c.box("Metal1", cx - 130, y0 + 70, cx + 130, top)
        y = y0 + 120
        while y + CNT <= y0 + FW - 120:
            c.cut("Cont", cx, y + CNT // 2)
            y += CNT_PITCH
    if tied:
        c.box("Metal1", x0 + SD // 2 - 130, y0 + FW + BAR_Y0, x1 - SD // 2 + 130, y0 + FW + BAR_Y1)
    if pmos:
        c.box("pSD", x0 - 300, y0 - 300, x1 + 300, y0 + FW + 300)
    if hv:
        c.box("ThickGateOx", x0 - 400, y0 - 400, x1 + 400, y0 + FW + 400)
    return {"x0": x0, "x1": x1, "bar": bar, "fingers": fingers}


def draw_array(
    path: Path,
    rows=(("inn", "inp"), ("inp", "inn")),
    *,
    shift: dict | None = None,
    ng: dict | None = None,
    drop_dummy: tuple[int, str] | None = None,
    ring: str = "closed",
    right_dummies_outside: bool = False,
    split_gate: tuple[int, int] | None = None,
    short_inputs: bool = False,
    extras: bool = True,
) -> Path:
    """The pair array: rows[0] is the top row, each row `dummy half half dummy`; half (r, c) gets
    its gate on net rows[r][c] through a Metal2 stub to a Metal3 line of that net above the ring.
    shift moves half (r, c) by dx nm; ng sets its finger count; drop_dummy leaves out one row end's
    dummy; ring is "closed", "gap" (one contact pitch cut out of its left side) or "none";
    right_dummies_outside puts the right dummies of both rows beyond the ring's right side;
    split_gate leaves out the Via2 of half (r, c) and labels its stub with its net's name instead;
    short_inputs joins the two Metal3 lines."""
    shift, ng = shift or {}, ng or {}
    c = Canvas()
    halves, boxes = [], []
    out_dx = 3000 if right_dummies_outside else 0
    for r, nets in enumerate(rows):
        y0 = (len(rows) - 1 - r) * ROW_PITCH
        x = 0
        if drop_dummy != (r, "left"):
            boxes.append(draw_mos(c, x, y0, NG_DUMMY, tied=True))
        x += mos_width(NG_DUMMY) + GAP
        for col, net in enumerate(nets):
            dev = draw_mos(c, x + shift.get((r, col), 0), y0, ng.get((r, col), NG))
            halves.append((r, col, net, dev))
            boxes.append(dev)
            x += mos_width(NG) + GAP
        if drop_dummy != (r, "right"):
            dummy = draw_mos(c, x + out_dx, y0, NG_DUMMY, tied=True)
            if not out_dx:
                boxes.append(dummy)
    # The ring: around the array, inside one NWell.
    ax0, ax1 = min(b["x0"] for b in boxes) - 400, max(b["x1"] for b in boxes) + 400
    ay0, ay1 = -400, (len(rows) - 1) * ROW_PITCH + FW + BAR_Y1
    inner = kdb.Box(ax0 - RING_MARGIN, ay0 - RING_MARGIN, ax1 + RING_MARGIN, ay1 + RING_MARGIN)
    outer = inner.enlarged(RING_W, RING_W)
    gap = kdb.Box(outer.left, inner.center().y - CNT_PITCH // 2, inner.left, inner.center().y + CNT_PITCH // 2)
    if ring != "none":
        band = kdb.Region(outer) - kdb.Region(inner)
        if ring == "gap":
            band -= kdb.Region(gap)
        c.region("Activ", band)
        c.region("Metal1", band)
        mid = RING_W // 2
        for side in ("bottom", "top", "left", "right"):
            if side in ("bottom", "top"):
                y = outer.bottom + mid if side == "bottom" else outer.top - mid
                spots = [(x, y) for x in range(outer.left + mid, outer.right - mid + 1, CNT_PITCH)]
            else:
                x = outer.left + mid if side == "left" else outer.right - mid
                spots = [(x, y) for y in range(outer.bottom + mid + CNT_PITCH, outer.top - mid - CNT_PITCH + 1, CNT_PITCH)]
            for x, y in spots:
                if not (ring == "gap" and gap.enlarged(CNT // 2, CNT // 2).contains(kdb.Point(x, y))):
                    c.cut("Cont", x, y)
    extent = outer.dup()
    if right_dummies_outside:
        extent.right += 3 * mos_width(NG_DUMMY)
    c.box("NWell", extent.left - 1000, extent.bottom - 1000, extent.right + 1000, extent.top + 1000)
    # Gate nets: Metal2 stubs from each half's gate bar up to a Metal3 line of its net.
    line_y = {"inp": outer.top + 1500, "inn": outer.top + 2700}
    lx0, lx1 = outer.left - 3000, extent.right + 1000
    for net, y in line_y.items():
        c.box("Metal3", lx0, y - LINE_W // 2, lx1, y + LINE_W // 2)
    if short_inputs:
        c.box("Metal3", lx1 - LINE_W, line_y["inp"], lx1, line_y["inn"])
    for r, col, net, dev in halves:
        sx = dev["fingers"][min(2 * r, len(dev["fingers"]) - 1)] + L // 2
        bar = dev["bar"]
        by = bar.center().y
        c.box("Via1", sx - V1 // 2, by - V1 // 2, sx + V1 // 2, by + V1 // 2)
        c.box("Metal2", sx - STUB_W // 2, by - STUB_W // 2, sx + STUB_W // 2, line_y[net] + STUB_W // 2)
        if split_gate == (r, col):
            c.label("Metal2.text", net, sx, by)
        else:
            c.box("Via2", sx - V2 // 2, line_y[net] - V2 // 2, sx + V2 // 2, line_y[net] + V2 // 2)
    # Labels: inp on Metal3 and on a Metal2 tab; inn on a Metal1 pad reached through Via2/Via1.
    c.label("Metal3.text", "inp", lx0 + 200, line_y["inp"])
    tab = lx1 - 400
    c.box("Via2", tab - V2 // 2, line_y["inp"] - V2 // 2, tab + V2 // 2, line_y["inp"] + V2 // 2)
    c.box("Metal2", tab - 200, line_y["inp"] - 200, tab + 200, line_y["inp"] + 200)
    c.label("Metal2.text", "inp", tab, line_y["inp"])
    pad = lx0 + 400
    y = line_y["inn"]
    c.box("Via2", pad - V2 // 2, y - V2 // 2, pad + V2 // 2, y + V2 // 2)
    c.box("Metal2", pad - 200, y - 200, pad + 200, y + 200)
    c.box("Via1", pad - V1 // 2, y - V1 // 2, pad + V1 // 2, y + V1 // 2)
    c.box("Metal1", pad - 200, y - 200, pad + 200, y + 200)
    c.label("Metal1.text", "inn", pad, y)
    if extras:
        # An HV NMOS below the well whose gate is labelled inp, and a tied PMOS in another well in
        # the top row's band: neither is part of the pair.
        nmos = draw_mos(c, 0, extent.bottom - 1000 - 6000, 2, pmos=False)
        c.label("Metal1.text", "inp", nmos["bar"].center().x, nmos["bar"].center().y)
        ox = extent.right + 1000 + 3000
        other = draw_mos(c, ox, ROW_PITCH, NG_DUMMY, tied=True)
        c.box("NWell", other["x0"] - 1000, ROW_PITCH - 1000, other["x1"] + 1000, ROW_PITCH + FW + 1500)
    return c.write(path)


def by_gate(devices: list[PairDevice]) -> dict[str, list[PairDevice]]:
    out: dict[str, list[PairDevice]] = {}
    for d in devices:
        out.setdefault("dummy" if d.is_dummy else d.gate, []).append(d)
    return out


# ---- the right array ------------------------------------------------------------------------------


def test_right_cross_quad_passes_every_check(tmp_path):
    gds = draw_array(tmp_path / "good.gds")
    devices = pair_devices(gds, TOP)
    groups = by_gate(devices)
    assert sorted(groups) == ["dummy", "inn", "inp"]
    assert [len(groups[k]) for k in ("inn", "inp", "dummy")] == [2, 2, 4]
    for d in groups["inn"] + groups["inp"]:
        assert d.fingers == NG and d.finger_w_nm == FW and d.finger_l_nm == L and d.width_nm == NG * FW
        assert not d.is_dummy and d.gate not in d.source_drain and len(d.source_drain) == NG + 1
    for d in groups["dummy"]:
        assert d.fingers == NG_DUMMY and d.source_drain == {d.gate} and d.gate.startswith("$")
    # Top row first, left to right: dummy A B dummy / dummy B A dummy (A = inn).
    assert ["dummy" if d.is_dummy else d.gate for d in devices] == [
        "dummy", "inn", "inp", "dummy", "dummy", "inp", "inn", "dummy"]
    # The HV NMOS whose gate is labelled inp and the tied PMOS in another well are not picked up.
    def shape(ds):
        return [(d.gate_names, d.box, d.is_dummy, d.fingers) for d in ds]

    assert shape(pair_devices(draw_array(tmp_path / "bare.gds", extras=False), TOP)) == shape(devices)
    results = layout_checks(gds, TOP)
    assert set(results) == {"pair halves", "common centroid", "diagonal", "dummies", "guard ring"}
    for name, result in results.items():
        assert result["pass"], (name, result["detail"])
    assert "0 nm apart" in results["common centroid"]["detail"]
    assert "A B / B A" in results["diagonal"]["detail"]
    assert "closed ntap ring" in results["guard ring"]["detail"]


def test_functions_compose_like_layout_checks(tmp_path):
    gds = draw_array(tmp_path / "good.gds")
    devices = pair_devices(gds, TOP)
    merged = {**check_cross_quad(devices), **check_guard_ring(gds, TOP, devices)}
    assert merged == layout_checks(gds, TOP)


# ---- pair halves ----------------------------------------------------------------------------------


def test_a_half_with_one_finger_less_fails_pair_halves(tmp_path):
    gds = draw_array(tmp_path / "short_half.gds", ng={(1, 0): NG - 1})
    result = layout_checks(gds, TOP)["pair halves"]
    assert not result["pass"]
    assert "gate areas (W) differ" in result["detail"] and "W 12 um" in result["detail"] and "W 16 um" in result["detail"]


def test_halves_on_two_nets_with_one_label_fail_pair_halves(tmp_path):
    # The bottom row's inp half loses its Via2 to the inp line; a label inp on its own stub names
    # the now separate net the same.
    gds = draw_array(tmp_path / "split.gds", split_gate=(1, 0))
    devices = pair_devices(gds, TOP)
    assert len([d for d in devices if d.gate == "inp"]) == 2
    result = layout_checks(gds, TOP)["pair halves"]
    assert not result["pass"]
    assert "inp: its halves at" in result["detail"] and "are on separate nets" in result["detail"]


def test_shorted_inputs_fail_pair_halves(tmp_path):
    gds = draw_array(tmp_path / "short.gds", short_inputs=True)
    devices = pair_devices(gds, TOP)
    assert {d.gate for d in devices if not d.is_dummy} == {"inn,inp"}
    result = layout_checks(gds, TOP)["pair halves"]
    assert not result["pass"]
    assert "carries the labels inn,inp (inputs shorted)" in result["detail"]
    assert "inp: 0 device(s) (expected 2 halves)" in result["detail"]


# ---- common centroid ------------------------------------------------------------------------------


@pytest.mark.parametrize("dx, offset, passes", [(10, 5, True), (20, 10, False)])
def test_common_centroid_tolerance(tmp_path, dx, offset, passes):
    gds = draw_array(tmp_path / f"shift{dx}.gds", shift={(0, 0): dx})
    results = layout_checks(gds, TOP, tolerance_nm=5.0)
    result = results["common centroid"]
    assert result["pass"] is passes, result["detail"]
    assert f"{offset} nm apart" in result["detail"]
    assert ("within" if passes else "more than") + " the 5 nm tolerance" in result["detail"]
    assert results["diagonal"]["pass"] and results["dummies"]["pass"]


# ---- diagonal -------------------------------------------------------------------------------------


def test_side_by_side_rows_fail_diagonal(tmp_path):
    gds = draw_array(tmp_path / "side.gds", rows=(("inn", "inn"), ("inp", "inp")))
    results = layout_checks(gds, TOP)
    assert results["pair halves"]["pass"], results["pair halves"]["detail"]
    result = results["diagonal"]
    assert not result["pass"]
    assert "row 1 holds inn, inn: each row must hold one half of each input" in result["detail"]
    assert "row 2 holds inp, inp" in result["detail"]


def test_swapped_gates_of_two_halves_fail_diagonal(tmp_path):
    # Row 2's two halves exchange their gate wiring: A B / A B, each input's halves in one column.
    gds = draw_array(tmp_path / "swapped.gds", rows=(("inn", "inp"), ("inn", "inp")))
    results = layout_checks(gds, TOP)
    result = results["diagonal"]
    assert not result["pass"]
    assert "inn's halves are both in column 1 (not diagonal)" in result["detail"]
    assert "inp's halves are both in column 2 (not diagonal)" in result["detail"]
    assert not results["common centroid"]["pass"]


# ---- dummies --------------------------------------------------------------------------------------


def test_missing_dummy_fails_dummies(tmp_path):
    gds = draw_array(tmp_path / "no_dummy.gds", drop_dummy=(1, "right"))
    results = layout_checks(gds, TOP)
    result = results["dummies"]
    assert not result["pass"]
    assert "no dummy at the right end (inn half at" in result["detail"]
    assert "row 2 (y 0..4 um)" in result["detail"]
    assert results["diagonal"]["pass"] and results["common centroid"]["pass"]


# ---- guard ring -----------------------------------------------------------------------------------


def test_ring_with_one_contact_pitch_gap_fails(tmp_path):
    gds = draw_array(tmp_path / "gap.gds", ring="gap")
    result = layout_checks(gds, TOP)["guard ring"]
    assert not result["pass"]
    assert result["detail"].startswith("ring open")
    assert "1 gap(s)" in result["detail"] and "(0.34 um)" in result["detail"]


def test_device_outside_the_ring_fails(tmp_path):
    gds = draw_array(tmp_path / "outside.gds", right_dummies_outside=True)
    results = layout_checks(gds, TOP)
    assert results["dummies"]["pass"], results["dummies"]["detail"]
    result = results["guard ring"]
    assert not result["pass"]
    assert "pair not inside the hole" in result["detail"]
    assert result["detail"].count("dummy at") == 2


def test_no_ring_fails(tmp_path):
    gds = draw_array(tmp_path / "no_ring.gds", ring="none")
    result = layout_checks(gds, TOP)["guard ring"]
    assert not result["pass"] and result["detail"].startswith("no ntap around the pair")


# ---- inputs ---------------------------------------------------------------------------------------


def test_missing_gds_raises_parameter_error(tmp_path):
    with pytest.raises(ParameterError, match="gds = .*no such file"):
        layout_checks(tmp_path / "absent.gds", TOP)
    (tmp_path / "junk.gds").write_text("not a layout")
    with pytest.raises(ParameterError, match="gds = .*not a readable layout"):
        pair_devices(tmp_path / "junk.gds", TOP)


def test_bad_inputs_or_tolerance_raise_parameter_error(tmp_path):
    gds = draw_array(tmp_path / "good.gds")
    with pytest.raises(ParameterError, match="inputs = "):
        layout_checks(gds, TOP, inputs=("inp", "inp"))
    with pytest.raises(ParameterError, match="tolerance_nm = -1"):
        check_cross_quad(pair_devices(gds, TOP), tolerance_nm=-1)


def test_missing_top_cell_or_pair_gives_failing_entries(tmp_path):
    gds = draw_array(tmp_path / "good.gds")
    results = layout_checks(gds, "elsewhere")
    assert len(results) == 5 and all(not r["pass"] and "top cell 'elsewhere'" in r["detail"] for r in results.values())
    results = layout_checks(gds, TOP, inputs=("vip", "vin"))
    assert all(not r["pass"] and "no HV PMOS gate" in r["detail"] for r in results.values())


# ---- through the command a user runs: odemux check-layout ota --gds FILE -------------------------


def with_ota_pins(gds: Path) -> Path:
    """The array as a cell the OTA's pin check accepts: a .pin shape under the inp and inn labels,
    the other four pins as Metal2 pads, and a prBoundary around everything."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    for metal in ("Metal1", "Metal2"):
        texts = layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        for shape in (top.shapes(texts).each() if texts is not None else ()):
            if shape.text.string in ("inp", "inn"):
                p = shape.text
                top.shapes(layout.layer(*tech.LAYERS[f"{metal}.pin"])).insert(kdb.Box(p.x - 50, p.y - 50, p.x + 50, p.y + 50))
    bb = top.bbox()
    for i, name in enumerate(("out", "vdd", "vss", "ibias")):
        pad = kdb.Box(bb.left + i * 1000, bb.bottom - 1000, bb.left + i * 1000 + 400, bb.bottom - 600)
        for layer in ("Metal2", "Metal2.pin"):
            top.shapes(layout.layer(*tech.LAYERS[layer])).insert(pad)
        top.shapes(layout.layer(*tech.LAYERS["Metal2.text"])).insert(kdb.Text(name, pad.center().x, pad.center().y))
    top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(top.bbox())
    layout.write(str(gds))
    return gds


def check_layout_cli(gds: Path, capsys) -> tuple[int, str]:
    from odemux.cli import main

    code = main(["check-layout", "ota", "--gds", str(gds), "--top", TOP])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("dx, code", [(10, 0), (20, 1)])
def test_check_layout_command_on_and_just_past_the_centroid_tolerance(tmp_path, capsys, dx, code):
    """The OTA's own tolerance (5 nm): a centroid offset on it exits 0, 5 nm over it exits 1."""
    got, out = check_layout_cli(with_ota_pins(draw_array(tmp_path / "shift.gds", shift={(0, 0): dx})), capsys)
    assert got == code, out
    assert "pass  pins, boundary, grid: clean" in out
    assert ("pass" if code == 0 else "FAIL") + f"  common centroid: centroid of inp" in out and f"{dx // 2} nm apart" in out


@pytest.mark.parametrize("ring, code", [("closed", 0), ("gap", 1)])
def test_check_layout_command_on_a_closed_ring_and_a_ring_gap(tmp_path, capsys, ring, code):
    got, out = check_layout_cli(with_ota_pins(draw_array(tmp_path / "ring.gds", ring=ring)), capsys)
    assert got == code, out
    assert ("pass  guard ring: one closed ntap ring" if code == 0 else "FAIL  guard ring: ring open") in out


def test_check_layout_command_on_bad_input_exits_2(tmp_path, capsys, monkeypatch):
    from odemux.cells.registry import CELL_FLOWS
    from odemux.cli import main

    monkeypatch.setitem(CELL_FLOWS, "divider", "toy_cell")  # tests/toy_cell.py: a cell without a layout

    assert main(["check-layout", "ota", "--gds", str(tmp_path / "missing.gds")]) == 2
    assert "--gds" in capsys.readouterr().err
    assert main(["check-layout", "divider", "--gds", str(tmp_path / "missing.gds")]) == 2
    assert "has no layout yet" in capsys.readouterr().err
