"""LVS on the switch layout: shorts, opens, device-size and label damage on copies must fail."""

from __future__ import annotations

import re

import klayout.db as kdb
import pytest

import damage
from conftest import drop_label, edited_gds
from odemux.cells.switch import PINS
from odemux.cells.switch.cell import TOP
from odemux.spec import current
from odemux.kit import tech
from odemux.signoff.klayout import lvs
from odemux.signoff.layout_checks import check_layout
from odemux.tools import write_atomic

KIT = current().kit()


def test_short_fails_lvs(built, tmp_path):
    gds, cdl = built
    bad = damage.short_nets(gds, tmp_path / "short.gds", "outp", "vss")
    assert check_layout(bad, TOP, PINS) == []  # still a well-formed cell: only the netlist is wrong
    result = lvs(bad, cdl, TOP, tmp_path / "lvs", KIT)
    # the two nets became one in the layout: LVS names the merged net
    assert not result.match and any("net layout=outp,vss " in r or "net layout=vss,outp " in r for r in result.reasons), result.reasons


def test_open_fails_lvs(built, tmp_path):
    gds, cdl = built
    bad = damage.open_net(gds, tmp_path / "open.gds", "outp")
    layout = kdb.Layout()
    layout.read(str(bad))
    vias = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS["Via1"])))
    layout0 = kdb.Layout()
    layout0.read(str(gds))
    vias0 = kdb.Region(layout0.top_cell().begin_shapes_rec(layout0.layer(*tech.LAYERS["Via1"])))
    assert 0 < vias0.count() - vias.count() <= 4  # one strip's via column, nothing else
    result = lvs(bad, cdl, TOP, tmp_path / "lvs", KIT)
    assert not result.match and any("schematic=OUTP: Mismatch" in r for r in result.reasons), result.reasons


@pytest.mark.parametrize("dw_um", [+0.005, -0.005], ids=["w+5nm", "w-5nm"])
def test_cdl_width_change_fails_lvs(built, tmp_path, dw_um):
    gds, cdl = built
    text = cdl.read_text()
    changed = re.sub(
        r"^(Mseries_p .* w=)([0-9.]+)u",
        lambda m: f"{m.group(1)}{float(m.group(2)) + dw_um:.4f}u",
        text,
        count=1,
        flags=re.M,
    )
    assert changed != text
    bad = write_atomic(tmp_path / "changed.cdl", changed)
    result = lvs(gds, bad, TOP, tmp_path / "lvs", KIT)
    assert not result.match
    # the size difference shows as a device pair matched with a warning, which counts as a failure
    assert any("SERIES_P: MatchWithWarning" in r for r in result.reasons), result.reasons


def test_missing_pin_label_fails_lvs(built, tmp_path):
    """The deck's cross-reference still pairs everything as Match here; only its log says mismatch."""
    gds, cdl = built
    bad = edited_gds(gds, tmp_path / "nolabel.gds", drop_label("en_b"))
    result = lvs(bad, cdl, TOP, tmp_path / "lvs", KIT)
    assert not result.match
    assert any("Congratulations" in r for r in result.reasons), result.reasons
