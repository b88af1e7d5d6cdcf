"""Kit facts: nokit, corner sets, the RC pairing, all held against the spec file."""

import pytest

from odemux.errors import UnknownCornerError, UnknownKitError
from odemux.kit import get_kit
from odemux.spec import load_spec


def test_unknown_kit_is_nokit():
    with pytest.raises(UnknownKitError, match="nokit"):
        get_kit("sky130A")


def test_cli_reports_nokit(capsys):
    from odemux.cli import main

    assert main(["--kit", "gf180mcuD", "unmet"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_short_corners_match_spec():
    kit = get_kit()
    spec = load_spec()["corners"]["short"]
    assert [(c.mos, c.res, c.cap, c.vdd, c.temp) for c in kit.short_corners()] == [
        (s["mos"], s["res"], s["cap"], s["vdd"], s["temp"]) for s in spec
    ]


def test_full_corners_match_spec():
    kit = get_kit()
    spec = load_spec()["corners"]["full"]
    assert list(kit.mos_corners) == spec["mos"]
    assert list(kit.res_corners) == spec["res"]
    assert list(kit.supplies) == spec["vdd"]
    assert list(kit.temperatures) == spec["temp"]
    full = kit.full_corners()
    assert len(full) == 5 * 3 * 3 * 3 == len({c.name for c in full})


def test_rc_pairing_matches_spec():
    kit = get_kit()
    assert kit.rc_variant_by_res == load_spec()["rc_pairing"]
    slow, fast = kit.short_corners()[1], kit.short_corners()[2]
    assert (slow.mos, slow.vdd, slow.temp, kit.rc_variant(slow)) == ("mos_ss", 3.0, 125, "hrhc")
    assert (fast.mos, fast.vdd, fast.temp, kit.rc_variant(fast)) == ("mos_ff", 3.6, -40, "lrlc")
    assert kit.rc_variant(kit.short_corners()[0]) == ""


@pytest.mark.parametrize(
    "field, kwargs",
    [
        ("mos", dict(mos="mos_xx", res="res_typ", vdd=3.3, temp=27)),
        ("res", dict(mos="mos_tt", res="res_hot", vdd=3.3, temp=27)),
        ("vdd", dict(mos="mos_tt", res="res_typ", vdd=5.0, temp=27)),
        ("temp", dict(mos="mos_tt", res="res_typ", vdd=3.3, temp=85)),
    ],
)
def test_unknown_corner_names_field(field, kwargs):
    with pytest.raises(UnknownCornerError, match=f"'{field}'"):
        get_kit().corner(**kwargs)


def test_unknown_corner_set_and_name():
    kit = get_kit()
    with pytest.raises(UnknownCornerError, match="corner set"):
        kit.corner_set("huge")
    with pytest.raises(UnknownCornerError, match="not a corner"):
        kit.corner_by_name("tt_typ_3.3V_85C")
    assert kit.corner_by_name("ss_wcs_3.0V_125C") == kit.short_corners()[1]
