"""The spec table and its checker: each row just past and just inside its limit, the unmet list rules."""

import pytest
import yaml

from odemux.errors import ParameterError
from odemux.spec import Attempt, Row, UnmetEntry, check, current, judge, released, rows

TABLE = rows("switch")


@pytest.mark.parametrize(
    "row, value, passed",
    [
        ("switch.ron", 100.5, False),  # just past the limit
        ("switch.ron", 99.5, True),  # just inside
        ("switch.ron", 100.0, True),  # on the limit is met
        ("switch.isolation", 59.9, False),
        ("switch.isolation", 60.1, True),
        ("switch.isolation", 60.0, True),
    ],
)
def test_rows_just_past_and_inside(row, value, passed):
    result = check(TABLE[row], value, "tt_typ_3.3V_27C", "schematic")
    assert result.passed is passed
    assert (result.margin >= 0) is passed
    assert abs(abs(result.margin) - abs(value - TABLE[row].limit)) < 1e-12


def test_spec_rows_have_issue_values():
    ron, iso = TABLE["switch.ron"], TABLE["switch.isolation"]
    assert (ron.kind, ron.direction, ron.limit, ron.unit) == ("binding", "<=", 100, "ohm")
    assert (iso.kind, iso.direction, iso.limit, iso.unit) == ("binding", ">=", 60, "dB")
    for row in TABLE.values():
        assert row.source and row.reason and row.conditions


def _row(**kw):
    base = dict(name="x", cell="c", kind="binding", direction="<=", limit=10.0, unit="ohm", conditions="c", source="s", reason="r")
    base.update(kw)
    return Row(**base)


def test_a_row_has_no_way_to_change_its_limit():
    """The limit-change allowance is gone: a row has one limit, printed as it is."""
    assert _row(limit=20.0).limit_text() == "<= 20 ohm"
    with pytest.raises(TypeError):
        _row(limit=20.0, original=10.0, change="why")
    with pytest.raises(ParameterError, match="kind"):
        _row(kind="nice")
    with pytest.raises(ParameterError, match="direction"):
        _row(direction="<")


def test_unmet_list_rules():
    miss = check(TABLE["switch.ron"], 150.0, "ss_wcs_3.0V_125C", "schematic")
    met = check(TABLE["switch.ron"], 50.0, "ss_wcs_3.0V_125C", "schematic")
    listed = (UnmetEntry("switch.ron", "ss_wcs_3.0V_125C", "test"),)
    assert judge([miss], TABLE, (), False) == ["switch.ron at ss_wcs_3.0V_125C (schematic): missed and not on the unmet list"]
    assert judge([miss], TABLE, listed, False) == []
    assert "binding miss after a release, not shown out of reach" in judge([miss], TABLE, listed, True)[0]
    # the only listed miss that may stand at a release: three recorded attempts and an analysis
    attempts = tuple(Attempt("2ed43a4", "wider", 101.0 + i) for i in range(3))
    out_of_reach = (UnmetEntry("switch.ron", "all", "test", attempts, "why"),)
    assert judge([miss], TABLE, out_of_reach, True) == []
    two = (UnmetEntry("switch.ron", "all", "test", attempts[:2], "why"),)
    assert "not shown out of reach" in judge([miss], TABLE, two, True)[0]
    # released or not, a miss that is not listed fails
    assert "missed and not on the unmet list" in judge([miss], TABLE, (), True)[0]
    assert "met now" in judge([met], TABLE, listed, False)[0]
    assert judge([met], TABLE, (), True) == []
    # an entry for a corner this run did not check is neither used nor stale
    other = check(TABLE["switch.ron"], 50.0, "tt_typ_3.3V_27C", "schematic")
    assert judge([other], TABLE, listed, False) == []


def test_release_detection(tmp_path):
    log = tmp_path / "CHANGELOG.md"
    log.write_text("# Changelog\n\n## Unreleased\n- work\n")
    assert not released(log)
    log.write_text("# Changelog\n\n## Unreleased\n### Milestone 1, not a release (cut as 0.1.0, withdrawn)\n")
    assert not released(log)
    for heading in ("## [0.1.0] - 2026-12-16", "## 0.2.0", "## v1.0.0", "### [0.1.1]"):
        log.write_text(f"# Changelog\n\n{heading}\n- release\n")
        assert released(log), heading


def test_spec_file_is_one_table():
    spec = current()
    assert spec.file == current().root / "spec" / "odemux.yaml" and spec.unmet_file.name == "unmet.yaml"
    # the table in file order, each row once (a row given twice is refused on load: test_spec_file)
    assert list(spec.rows) == [r["name"] for r in yaml.safe_load(spec.file.read_text())["rows"]]
