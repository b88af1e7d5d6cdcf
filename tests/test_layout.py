"""SwitchPair layout: the generated cell, its layout checks and parameter errors."""

from __future__ import annotations

import klayout.db as kdb
import pytest
import yaml

from conftest import drop_label, edited_gds
from odemux.cells.common import Mos, params_of
from odemux.cells.switch import PINS, SwitchPair
from odemux.cells.switch.cell import TOP
from odemux.cells.switch.layout import write_gds
from odemux.errors import ParameterError, ToolFailedError
from odemux.spec import current
from odemux.kit import tech
from odemux.layout.run import generate_gds
from odemux.signoff.klayout import drc, lvs
from odemux.signoff.layout_checks import check_layout

KIT = current().kit()


def test_main_is_the_signed_off_product(main_cell):
    published = yaml.safe_load((current().root / "views" / "switch" / "odemux_switch.params.yaml").read_text())
    assert params_of(main_cell) == published


# ---- the generated cell -------------------------------------------------------------------------


def test_drc_clean(built, tmp_path):
    gds, _ = built
    result = drc(gds, TOP, tmp_path, KIT)
    assert result.report.is_file()
    assert result.errors == 0 and result.by_rule == {}, result.by_rule


def test_lvs_match(built, tmp_path):
    gds, cdl = built
    result = lvs(gds, cdl, TOP, tmp_path, KIT)
    assert result.match, result.reasons
    assert result.reasons == [] and result.lvsdb.is_file()


def test_one_flat_top_cell_with_four_devices_and_all_pins(built, main_cell):
    gds, _ = built
    layout = kdb.Layout()
    layout.read(str(gds))
    assert [c.name for c in layout.top_cells()] == [TOP] and layout.cells() == 1
    top = layout.top_cell()
    gates = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["GatPoly"]))) & kdb.Region(
        top.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))
    )
    assert gates.merged().count() == 2 * main_cell.series.ng + 2 * main_cell.shunt.ng
    assert check_layout(gds, TOP, PINS) == []


def test_layout_is_mirror_symmetric_between_the_legs(built):
    gds, _ = built
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bb = top.bbox()
    mirror = kdb.Trans(kdb.Trans.M90, bb.left + bb.right, 0)  # x -> (left + right) - x
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "ThickGateOx"):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        assert not region.is_empty(), name
        assert (region ^ region.transformed(mirror)).is_empty(), name


# ---- layout checks: each one has a failing case ------------------------------------------------


def test_check_finds_missing_label(built, tmp_path):
    gds, _ = built
    problems = check_layout(edited_gds(gds, tmp_path / "nolabel.gds", drop_label("en_b")), TOP, PINS)
    assert len(problems) == 1 and "'en_b'" in problems[0] and "no label" in problems[0]


def test_check_finds_label_off_its_pin_shape(built, tmp_path):
    gds, _ = built

    def move_label(layout, top):
        shapes = top.shapes(layout.layer(10, tech.LABEL_DATATYPE))
        texts = [s.text for s in shapes.each() if s.is_text()]
        shapes.clear()
        for t in texts:
            shapes.insert(t.moved(0, 50_000) if t.string == "inp" else t)

    problems = check_layout(edited_gds(gds, tmp_path / "offpin.gds", move_label), TOP, PINS)
    assert len(problems) == 1 and "'inp'" in problems[0] and ".pin shape" in problems[0]


def test_check_finds_missing_boundary(built, tmp_path):
    gds, _ = built

    def drop_boundary(layout, top):
        top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).clear()

    problems = check_layout(edited_gds(gds, tmp_path / "nobound.gds", drop_boundary), TOP, PINS)
    assert len(problems) == 1 and "no prBoundary" in problems[0]


def test_check_finds_shape_outside_boundary(built, tmp_path):
    gds, _ = built

    def outside(layout, top):
        bb = top.bbox()
        top.shapes(layout.layer(*tech.LAYERS["Metal2"])).insert(kdb.Box(bb.right + 1000, 0, bb.right + 1500, 500))

    problems = check_layout(edited_gds(gds, tmp_path / "outside.gds", outside), TOP, PINS)
    assert len(problems) == 1 and "outside the prBoundary" in problems[0]


def test_check_finds_off_grid_shape(built, tmp_path):
    gds, _ = built

    def off_grid(layout, top):
        top.shapes(layout.layer(*tech.LAYERS["Metal2"])).insert(kdb.Box(1001, 2000, 1501, 2500))

    problems = check_layout(edited_gds(gds, tmp_path / "offgrid.gds", off_grid), TOP, PINS)
    assert len(problems) == 1 and "off the 5 nm grid" in problems[0] and "10/0 at (1.0010, 2.0000)" in problems[0]


def test_check_finds_missing_top_cell(built):
    gds, _ = built
    assert check_layout(gds, "not_the_top", PINS) == ["top cell 'not_the_top' not found in odemux_switch.gds"]


# ---- bad input: a clear error and no file ------------------------------------------------------


@pytest.mark.parametrize(
    "series, shunt, message",
    [
        (Mos(160.0, 0.45, 15), Mos(20.0, 0.45, 4), r"series\.ng = 15: .*even"),
        (Mos(160.0, 0.45, 16), Mos(20.0, 0.45, 3), r"shunt\.ng = 3: .*even"),
        (Mos(160.0, 0.45, 16), Mos(1.0, 0.45, 4), r"shunt\.w = 1\.0 um gives 0\.25 um per finger, below the kit minimum 0\.3"),
        (Mos(160.0, 0.40, 16), Mos(20.0, 0.45, 4), r"series\.l = 0\.4 um is below the kit minimum 0\.45"),
    ],
    ids=["odd_series", "odd_shunt", "narrow_shunt", "short_series"],
)
def test_bad_sizes_raise_before_any_file(tmp_path, series, shunt, message):
    out = tmp_path / "bad.gds"
    with pytest.raises(ParameterError, match=message):
        write_gds(SwitchPair(series=series, shunt=shunt), out)
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_write_gds_checks_sizes_itself(tmp_path):
    """write_gds re-checks (a cell altered after construction), the layout's own limit included."""
    out = tmp_path / "bad.gds"
    cell = SwitchPair(series=Mos(160.0, 0.45, 16), shunt=Mos(20.0, 0.45, 4))
    object.__setattr__(cell, "series", Mos(160.0, 0.45, 15))
    with pytest.raises(ParameterError, match=r"series\.ng = 15"):
        write_gds(cell, out)
    object.__setattr__(cell, "series", Mos(64.0, 0.45, 2))  # 32 um fingers: kit-legal, too tall for the layout
    with pytest.raises(ParameterError, match=r"series\.w = 64\.0 um gives 32 um per finger, above the layout's maximum 30\.0 um"):
        write_gds(cell, out)
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_generator_failure_leaves_no_file(tmp_path):
    """A script error (as when a PCell raises) is a ToolFailedError naming the cause; nothing is left."""
    script = tmp_path / "gen.py"
    script.write_text(
        "import sys\n"
        "sys.path.insert(0, pypath)\n"
        "from odemux.layout.prims import Canvas, mos_variant, run_generator\n"
        "def build(p):\n"
        "    cv = Canvas.new(p['name'])\n"
        "    mos_variant(cv, 'nmosHV', 10000, 450, 2, library='NoSuchLib')\n"
        "    return cv\n"
        "run_generator(build, params, out)\n"
    )
    out_dir = tmp_path / "out"
    with pytest.raises(ToolFailedError, match=r"NoSuchLib\.nmosHV.*not found"):
        generate_gds(script, {"name": "x"}, out_dir / "x.gds", "x", KIT)
    assert list(out_dir.iterdir()) == []


def test_signoff_runners_report_a_wrong_top_cell(built, tmp_path):
    gds, cdl = built
    with pytest.raises(ToolFailedError, match=r"DRC of 'not_the_top' gave no single \*_full\.lyrdb"):
        drc(gds, "not_the_top", tmp_path / "drc", KIT)
    result = lvs(gds, cdl, "not_the_top", tmp_path / "lvs", KIT)
    assert not result.match and any("no lvsdb" in r for r in result.reasons), result.reasons


def test_cell_writes_its_gds_and_lef(main_cell, tmp_path):
    from odemux.signoff.magic import parse_lef

    gds = main_cell.write_gds(tmp_path / "cell.gds")
    assert check_layout(gds, TOP, PINS) == []
    (macro,) = parse_lef(main_cell.write_lef(gds, tmp_path / "lef").read_text())
    assert macro.name == TOP and set(macro.pins) == set(PINS)
    assert macro.pins["vss"] == ("INOUT", "GROUND") and macro.pins["outp"] == ("OUTPUT", "SIGNAL")
