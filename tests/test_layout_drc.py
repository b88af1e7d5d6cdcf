"""DRC on the switch layout: clean at other sizes; each rule 5 nm past its limit fails, on it passes."""

from __future__ import annotations

import pytest

import damage
from conftest import build_layout
from odemux.cells.common import Mos
from odemux.cells.switch import PINS, SwitchPair
from odemux.cells.switch.cell import TOP
from odemux.flow import gate_problems
from odemux.signoff.klayout import LvsResult
from odemux.spec import current
from odemux.signoff.klayout import drc, lvs
from odemux.signoff.layout_checks import check_layout

KIT = current().kit()


@pytest.mark.parametrize(
    "series, shunt",
    [(Mos(80.0, 0.45, 8), Mos(8.0, 0.45, 2)), (Mos(120.0, 0.5, 12), Mos(12.0, 0.45, 4))],
    ids=["80u_8u", "120u_12u"],
)
def test_other_sizes_drc_clean_and_lvs_match(series, shunt, tmp_path):
    cell = SwitchPair(series=series, shunt=shunt)
    gds, cdl = build_layout(cell, tmp_path / "cell")
    assert check_layout(gds, cell.name, PINS) == []
    result = lvs(gds, cdl, cell.name, tmp_path / "lvs", KIT)
    assert result.match, result.reasons
    result = drc(gds, cell.name, tmp_path / "drc", KIT)
    assert result.errors == 0, result.by_rule


@pytest.mark.parametrize(
    "fault, layer, size_um, rule",
    [
        (damage.metal_spacing, "Metal1", 0.175, "M1.b"),  # 5 nm under the spacing rule
        (damage.metal_spacing, "Metal1", 0.180, None),  # on the rule
        (damage.metal_width, "Metal1", 0.155, "M1.a"),  # 5 nm under the width rule
        (damage.metal_width, "Metal1", 0.160, None),
        (damage.metal_spacing, "Metal2", 0.205, "M2.b"),
        (damage.metal_spacing, "Metal2", 0.210, None),
    ],
    ids=["M1.b-5nm", "M1.b", "M1.a-5nm", "M1.a", "M2.b-5nm", "M2.b"],
)
def test_drc_just_past_and_on_the_rule(built, tmp_path, fault, layer, size_um, rule):
    gds, _ = built
    bad = fault(gds, tmp_path / "fault.gds", layer, size_um)
    assert check_layout(bad, TOP, PINS) == []
    result = drc(bad, TOP, tmp_path / "drc", KIT)
    if rule:  # the one planted box is one violation, and the total the gate reads counts it
        assert result.by_rule == {rule: 1} and result.errors == 1, (result.errors, result.by_rule)
        assert gate_problems([], result, LvsResult(True)) == [f"DRC: 1 errors {{'{rule}': 1}}"]
    else:
        assert result.errors == 0 and result.by_rule == {}, result.by_rule
        assert gate_problems([], result, LvsResult(True)) == []
