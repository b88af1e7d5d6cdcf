"""SwitchPair dataclass: validation against the kit, and its two netlists."""

import dataclasses

import pytest

from odemux.cells.common import Mos
from odemux.cells.switch import PINS, SwitchPair
from odemux.errors import ParameterError, UnknownKitError

GOOD = dict(series=Mos(40.0, 0.45, 4), shunt=Mos(4.0, 0.45, 2))


@pytest.mark.parametrize(
    "field, series, shunt, message",
    [
        ("series.l", Mos(40.0, 0.44, 4), GOOD["shunt"], "below the kit minimum 0.45"),
        ("shunt.w", GOOD["series"], Mos(0.58, 0.45, 2), "below the kit minimum 0.3"),
        ("series.ng", Mos(40.0, 0.45, 5), GOOD["shunt"], "even finger count"),
        ("shunt.ng", GOOD["series"], Mos(4.0, 0.45, 0), "positive integer"),
        ("series.w/ng", Mos(40.002, 0.45, 4), GOOD["shunt"], "grid"),
        ("shunt.w", GOOD["series"], Mos(-4.0, 0.45, 2), "below the kit minimum"),
    ],
)
def test_bad_sizes_name_field_and_limit(field, series, shunt, message):
    with pytest.raises(ParameterError) as err:
        SwitchPair(series=series, shunt=shunt)
    assert field in str(err.value) and message in str(err.value)


def test_just_inside_limits_pass():
    SwitchPair(series=Mos(0.6, 0.45, 2), shunt=Mos(0.6, 0.45, 2))


def test_unknown_kit():
    with pytest.raises(UnknownKitError, match="nokit"):
        SwitchPair(**GOOD, kit_name="nokit")


def test_frozen():
    cell = SwitchPair(**GOOD)
    with pytest.raises(dataclasses.FrozenInstanceError):
        cell.name = "other"


def test_spice_netlist():
    text = SwitchPair(**GOOD).spice()
    assert f".subckt odemux_switch {' '.join(PINS)}" in text
    cards = [line for line in text.splitlines() if line.startswith("X")]
    assert len(cards) == 4 and all("mm_ok=1" in c and "sg13_hv_nmos" in c for c in cards)
    assert "Xseries_p outp en inp vss sg13_hv_nmos w=40.0000u l=0.4500u ng=4" in text
    assert "Xshunt_n outn en_b vss vss sg13_hv_nmos w=4.0000u" in text
    no_shunt = SwitchPair(**GOOD).spice(with_shunts=False)
    assert "shunt" not in no_shunt.replace("with shunts", "")


def test_cdl_netlist():
    text = SwitchPair(**GOOD).cdl()
    assert f".SUBCKT odemux_switch {' '.join(PINS)}" in text
    cards = [line for line in text.splitlines() if line.startswith("M")]
    assert cards == [
        "Mseries_p outp en inp vss sg13_hv_nmos w=40.0000u l=0.4500u ng=4 m=1",
        "Mseries_n outn en inn vss sg13_hv_nmos w=40.0000u l=0.4500u ng=4 m=1",
        "Mshunt_p outp en_b vss vss sg13_hv_nmos w=4.0000u l=0.4500u ng=2 m=1",
        "Mshunt_n outn en_b vss vss sg13_hv_nmos w=4.0000u l=0.4500u ng=2 m=1",
    ]
