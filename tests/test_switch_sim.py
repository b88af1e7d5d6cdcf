"""Switch sizing and benches on the schematic: hand analysis against simulation, and the
quarter-width fault that the Ron row must catch."""

import pytest

from odemux.cells.switch import benches
from odemux.cells.switch.cell import SwitchPair
from odemux.cells.common import Mos
from odemux.cells.switch.sizing import ISO_DESIGN_MARGIN_DB, RON_DESIGN_FRACTION, mos_for_width, size_switch
from odemux.spec import current
from odemux.sim.ngspice import Dut
from odemux.spec import check, rows


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    return size_switch(tmp_path_factory.mktemp("sizing"), workers=3)


def test_hand_ron_tracks_simulation(sizing):
    """rds = 1/(KP (W/L) Vov) on the characterised KP and Vth is within 3 % of the DC bench."""
    for c in sizing.corners:
        for tri, sim in ((c.series_mid, c.ron_sim_mid), (c.series_top, c.ron_sim_top)):
            hand = tri.ron(sizing.cell.series)
            # one-sided: the sizing relies on hand >= sim, so its Ron errs on the safe side (seen: +0.6 to +1.8 %)
            assert 0 <= hand / sim - 1 < 0.03, (c.corner.name, hand, sim)


def test_sizing_targets_come_from_the_spec(sizing):
    table = rows("switch")
    assert sizing.ron_target == RON_DESIGN_FRACTION * table["switch.ron"].limit
    assert sizing.iso_target_db == table["switch.isolation"].limit + ISO_DESIGN_MARGIN_DB


def test_series_sized_at_worst_short_corner(sizing):
    worst = max(sizing.corners, key=lambda c: c.series_top.ron(sizing.cell.series))
    assert worst.corner.mos == "mos_ss"
    assert worst.series_top.ron(sizing.cell.series) <= sizing.ron_target
    # one grid step narrower per finger would miss the target: the size is the smallest that meets it
    s = sizing.cell.series
    assert worst.series_top.ron(Mos(s.w - s.ng * current().kit().nmos_hv.grid, s.l, s.ng)) > sizing.ron_target


def test_shunt_share_of_isolation(sizing):
    """Isolation without shunts sits near the limit; the shunt adds what the hand formula says (+-3 dB)."""
    for c in sizing.corners:
        assert c.iso_sim_db - c.iso_no_shunt_db > 15
        assert abs(sizing.hand_iso_db(c, with_layout=False) - c.iso_sim_db) < 3
    # before a layout (no layout coupling) the smallest legal shunt already beats the target by hand
    assert sizing.c_io == 0 and sizing.cell.shunt == mos_for_width(0, sizing.cell.shunt.l, current().kit())
    assert min(sizing.hand_iso_db(c, with_layout=False) for c in sizing.corners) > sizing.iso_target_db


def test_sizing_report_prints_hand_beside_sim(sizing):
    text = sizing.report()
    assert "Ron hand  Ron sim" in text and "hand sch  sim sch" in text
    assert text.count("ss_wcs_3.0V_125C") == 3


def test_quarter_width_series_switch_fails_ron(sizing, tmp_path):
    kit = current().kit()
    good = sizing.cell
    bad = SwitchPair(series=mos_for_width(good.series.w / 4, good.series.l, kit), shunt=good.shunt)
    slow = current().corner_set("short")[1]
    row = rows("switch")["switch.ron"]
    ron_good, _ = benches.ron_dc(Dut(good.name, good.spice()), slow, kit, tmp_path / "good")
    ron_bad, _ = benches.ron_dc(Dut(bad.name, bad.spice()), slow, kit, tmp_path / "bad")
    assert check(row, ron_good, slow.name, "schematic").passed
    assert not check(row, ron_bad, slow.name, "schematic").passed
    # Ron = L / (KP W Vov): same L and Vov, so the ratio is the width ratio (the contacts' share moves it < 2 %)
    assert ron_bad / ron_good == pytest.approx(good.series.w / bad.series.w, rel=0.02)


def test_unknown_bench_field_is_an_error():
    from odemux.errors import ParameterError
    from odemux.sim.ngspice import fill

    with pytest.raises(ParameterError, match="vdd"):
        fill("V1 a 0 DC {{vdd}}", {})
