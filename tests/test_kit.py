"""Kit facts: nokit, and corners built only from what the kit has."""

import pytest

from odemux.errors import UnknownCornerError, UnknownKitError
from odemux.kit import get_kit
from odemux.spec import current

KIT = current().kit()


def test_unknown_kit_is_nokit():
    with pytest.raises(UnknownKitError, match="nokit: kit 'nokit' is not supported"):
        get_kit("nokit")


def test_unset_pdk_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(UnknownKitError, match="PDK_ROOT is not set"):
        get_kit(KIT.name)


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(UnknownKitError, match=f"not installed under PDK_ROOT={tmp_path}"):
        get_kit(KIT.name)


GOOD = dict(mos="mos_tt", backend="typ", res="res_typ", cap="cap_typ", rc="nominal", vdd=3.3, temp=27)


@pytest.mark.parametrize(
    "field, value",
    [("mos", "mos_xx"), ("res", "res_hot"), ("cap", "cap_big"), ("rc", "hchc"), ("vdd", 3.61), ("vdd", 2.99), ("temp", 125.5), ("temp", -41),
     ("vdd", True), ("temp", "27")],
    ids=["mos", "res", "cap", "rc", "vdd_above", "vdd_below", "temp_above", "temp_below", "vdd_bool", "temp_text"],
)
def test_unknown_corner_field_is_named(field, value):
    with pytest.raises(UnknownCornerError, match=f"'{field}'"):
        KIT.corner(**dict(GOOD, **{field: value}))


def test_corner_at_the_range_edges_and_its_name():
    corner = KIT.corner(**dict(GOOD, vdd=3.6, temp=-40))
    assert corner.name == "tt_typ_3.6V_-40C" and (corner.vdd, corner.temp) == (3.6, -40.0)
    assert KIT.corner(**dict(GOOD, rc="hrhc", vdd=3.0, temp=125)).rc == "hrhc"
