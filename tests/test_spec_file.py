"""spec/odemux.yaml and spec/unmet.yaml: the one source of the kit, the back-end pairing and the
corner sets, validated on load with errors that name the file, the row and the field; an edit to
the file changes what runs."""

from __future__ import annotations

import copy
import json

import pytest
import yaml

from odemux import spec
from odemux.cli import main
from odemux.errors import SpecError

from conftest import write_spec_folder as write_spec

CHECKOUT_SPEC = spec.current().file
PARAMS = spec.current().root / "views" / "switch" / "odemux_switch.params.yaml"
RAW = yaml.safe_load(CHECKOUT_SPEC.read_text())


def edited(change) -> dict:
    data = copy.deepcopy(RAW)
    change(data)
    return data


def row(data: dict, name: str) -> dict:
    return next(r for r in data["rows"] if r["name"] == name)


def test_the_code_reads_corners_pairing_and_kit_from_the_file():
    s = spec.current()
    assert s.kit_name == RAW["kit"] and s.kit().name == RAW["kit"]
    assert s.backends == RAW["backend"]
    short = s.corner_set("short")
    assert [(c.mos, c.backend, c.vdd, c.temp) for c in short] == [(c["mos"], c["backend"], c["vdd"], c["temp"]) for c in RAW["corners"]["short"]]
    for c in short:
        assert (c.res, c.cap, c.rc) == tuple(RAW["backend"][c.backend][k] for k in ("res", "cap", "rc"))
    full = RAW["corners"]["full"]
    assert len(s.corner_set("full")) == len(full["mos"]) * len(full["backend"]) * len(full["vdd"]) * len(full["temp"]) == 135


def test_the_pairing_is_the_one_the_issue_asks_for():
    """typ/typ/nominal, wcs/wcs/hrhc, bcs/bcs/lrlc: resistor corner, capacitor corner, Magic RC variant."""
    assert {name: (b["res"], b["cap"], b["rc"]) for name, b in spec.current().backends.items()} == {
        "typ": ("res_typ", "cap_typ", "nominal"), "wcs": ("res_wcs", "cap_wcs", "hrhc"), "bcs": ("res_bcs", "cap_bcs", "lrlc")}


def test_limits_in_code_are_the_files():
    table = spec.rows()
    assert set(table) == {raw["name"] for raw in RAW["rows"]}
    for raw in RAW["rows"]:
        r = table[raw["name"]]
        assert (r.kind, r.direction, r.limit, r.unit) == (raw["kind"], raw["direction"], raw["limit"], raw["unit"])


def test_editing_a_corner_changes_what_runs(tmp_path, capsys):
    """A one-corner full set and a moved short corner, in a spec given with --spec."""
    def change(data):
        data["corners"]["full"] = {"mos": ["mos_sf"], "backend": ["wcs"], "vdd": [3.0], "temp": [125]}
        data["corners"]["short"][0]["temp"] = 85

    path = write_spec(tmp_path / "spec", edited(change))
    build = tmp_path / "build"
    assert main(["corners", "switch", "--spec", str(path), "--params", str(PARAMS), "--build", str(build), "--workers", "1"]) == 0
    report = json.loads((build / "switch-corners-full" / "corners.json").read_text())
    assert [c["name"] for c in report["corners"]] == ["sf_wcs_3.0V_125C"] and {r["corner"] for r in report["rows"]} == {"sf_wcs_3.0V_125C"}
    assert [p.name for p in (build / "switch-corners-full" / "runs" / "schematic").iterdir()] == ["sf_wcs_3.0V_125C"]
    assert main(["cases", "switch", "--spec", str(path), "--folder", str(tmp_path / "cases")]) == 0
    assert sorted(p.name for p in (tmp_path / "cases" / "switch").iterdir()) == ["ff_bcs_3.6V_-40C", "ss_wcs_3.0V_125C", "tt_typ_3.3V_85C"]
    assert ".temp 85" in (tmp_path / "cases" / "switch" / "tt_typ_3.3V_85C" / "ron_dc.cir").read_text()
    capsys.readouterr()


# Each broken file: the error names the file, the row (or entry, or section) and the field.
BROKEN = [
    ("broken_yaml", "rows: [\n  - name: x\n", r"odemux\.yaml: the spec file is not valid YAML at line \d+"),
    ("not_a_mapping", "- just a list\n", r"odemux\.yaml: must be a mapping with fields \['kit', 'backend', 'corners', 'monte_carlo', 'multiplex', 'digital', 'operating', 'rows'\]"),
    ("unknown_top_field", edited(lambda d: d.update(rc_pairing={})), r"odemux\.yaml: unknown field\(s\) \['rc_pairing'\]"),
    ("missing_top_field", edited(lambda d: d.pop("backend")), r"odemux\.yaml: missing field\(s\) \['backend'\]"),
    ("nokit", edited(lambda d: d.update(kit="nokit")), r"odemux\.yaml: field 'kit' = 'nokit': nokit"),
    ("row_missing_field", edited(lambda d: row(d, "switch.ron").pop("unit")), r"odemux\.yaml: row switch\.ron: missing field\(s\) \['unit'\]"),
    ("row_unknown_field", edited(lambda d: row(d, "switch.ron").update(limt=3)), r"row switch\.ron: unknown field\(s\) \['limt'\]"),
    ("limit_not_a_number", edited(lambda d: row(d, "switch.ron").update(limit="100 ohm")), r"row switch\.ron: field 'limit' = '100 ohm' is not a finite number"),
    ("limit_boolean", edited(lambda d: row(d, "switch.isolation").update(limit=True)), r"row switch\.isolation: field 'limit' = True is not a finite number"),
    ("unknown_kind", edited(lambda d: row(d, "switch.ron").update(kind="nice")), r"row switch\.ron: kind 'nice' is not one of \['binding', 'stretch'\]"),
    ("unknown_direction", edited(lambda d: row(d, "switch.ron").update(direction="<")), r"row switch\.ron: direction '<' is not one of \['<=', '>='\]"),
    ("unknown_cell", edited(lambda d: row(d, "switch.ron").update(cell="opamp")), r"row switch\.ron: field 'cell' = 'opamp' is not one of the cells \['channel', 'controller', 'ota', 'switch'\]"),
    ("empty_reason", edited(lambda d: row(d, "switch.ron").update(reason="")), r"row switch\.ron: field 'reason': must be a non-empty text"),
    ("row_twice", edited(lambda d: d["rows"].append(dict(row(d, "switch.ron")))), r"row switch\.ron: the row name is used twice"),
    ("limit_change_is_gone", edited(lambda d: row(d, "switch.ron").update(limit=201, original=100, change="why")),
     r"row switch\.ron: unknown field\(s\) \['change', 'original'\]"),
    ("backend_unknown_res", edited(lambda d: d["backend"]["wcs"].update(res="res_hot")), r"backend\.wcs: field 'res' = 'res_hot' is not one of"),
    ("backend_unknown_rc", edited(lambda d: d["backend"]["bcs"].update(rc="lrlclc")), r"backend\.bcs: field 'rc' = 'lrlclc' is not one of"),
    ("corner_unknown_backend", edited(lambda d: d["corners"]["short"][1].update(backend="slow")), r"corners\.short\[1\]: field 'backend' = 'slow' is not one of"),
    ("corner_unknown_mos", edited(lambda d: d["corners"]["short"][0].update(mos="mos_xx")), r"corners\.short\[0\]: corner field 'mos' = 'mos_xx' is not one of"),
    ("corner_supply_outside_kit", edited(lambda d: d["corners"]["full"]["vdd"].append(5.0)), r"corners\.full: .*corner field 'vdd' = 5\.0 is outside"),
    ("corner_temp_not_a_number", edited(lambda d: d["corners"]["short"][2].update(temp="cold")), r"corners\.short\[2\]: field 'temp' = 'cold' is not a number"),
    ("corner_twice", edited(lambda d: d["corners"]["short"].append(dict(d["corners"]["short"][0]))), r"corners\.short: corner\(s\) \['tt_typ_3\.3V_27C'\] listed twice"),
    ("short_set_missing", edited(lambda d: d["corners"].pop("short")), r"corners: missing corner set\(s\) \['short'\]"),
    ("mc_runs_one", edited(lambda d: d["monte_carlo"].update(runs=1)), r"monte_carlo: field 'runs' = 1 must be a whole number >= 2"),
    ("mc_seed_text", edited(lambda d: d["monte_carlo"].update(seed="fixed")), r"monte_carlo: field 'seed' = 'fixed' must be a whole number >= 0"),
    ("mc_unknown_corner", edited(lambda d: d["monte_carlo"]["corner"].update(mos="mos_tt_mismatch")), r"monte_carlo\.corner: corner field 'mos' = 'mos_tt_mismatch' is not one of"),
    ("mc_missing_field", edited(lambda d: d["monte_carlo"].pop("seed")), r"monte_carlo: missing field\(s\) \['seed'\]"),
    ("multiplex_missing_field", edited(lambda d: d["multiplex"].pop("gap")), r"multiplex: missing field\(s\) \['gap'\]"),
    ("operating_unknown_cell", edited(lambda d: d["operating"].update(opamp={"vcm": 1.0})), r"operating\.opamp: 'opamp' is not one of the cells"),
    ("operating_not_a_number", edited(lambda d: d["operating"]["ota"].update(vcm="mid")), r"operating\.ota: field 'vcm' = 'mid' is not a positive number"),
    ("operating_negative_load", edited(lambda d: d["operating"]["ota"].update(load_res=-1)), r"operating\.ota: field 'load_res' = -1 is not a positive number"),
]


@pytest.mark.parametrize("data, message", [b[1:] for b in BROKEN], ids=[b[0] for b in BROKEN])
def test_broken_spec_is_a_clear_error(tmp_path, data, message):
    path = write_spec(tmp_path / "spec", data)
    with pytest.raises(SpecError, match=message) as err:
        spec.load(path, path.with_name("unmet.yaml"))
    assert str(path) in str(err.value)


ATTEMPT = "{commit: 2ed43a4, tried: wider series switch, figure: 101.5}"
UNMET = [
    ("unknown_row", "unmet:\n  - {row: switch.gain, corner: all, reason: later}\n", r"entry 0: field 'row' = 'switch\.gain' is not a row of the spec"),
    ("unknown_corner", "unmet:\n  - {row: switch.ron, corner: tt_typ_3.3V_85C, reason: later}\n",
     r"entry 0: field 'corner' = 'tt_typ_3\.3V_85C' is not 'all' nor a corner of any corner set"),
    ("missing_reason", "unmet:\n  - {row: switch.ron, corner: all}\n", r"entry 0: missing field\(s\) \['reason'\]"),
    ("not_a_list", "unmet: switch.ron\n", r"field 'unmet' must be a list of entries"),
    ("broken_yaml", "unmet: [\n", r"the unmet list is not valid YAML"),
    ("two_attempts", "unmet:\n  - {row: switch.ron, corner: all, reason: r, analysis: a, attempts: [" + ", ".join([ATTEMPT] * 2) + "]}\n",
     r"entry 0: field 'attempts' holds 2: a row is out of reach only after 3 recorded attempts"),
    ("attempts_without_analysis", "unmet:\n  - {row: switch.ron, corner: all, reason: r, attempts: [" + ", ".join([ATTEMPT] * 3) + "]}\n",
     r"entry 0: a row shown out of reach carries both \['attempts', 'analysis'\]"),
    ("attempt_commit_not_an_id", "unmet:\n  - {row: switch.ron, corner: all, reason: r, analysis: a, attempts: ["
     + ", ".join([ATTEMPT] * 2 + [ATTEMPT.replace("2ed43a4", "HEAD~1")]) + "]}\n", r"attempts\[2\]: field 'commit' = 'HEAD~1' is not a commit id"),
    ("attempt_figure_not_a_number", "unmet:\n  - {row: switch.ron, corner: all, reason: r, analysis: a, attempts: ["
     + ", ".join([ATTEMPT] * 2 + [ATTEMPT.replace("101.5", "high")]) + "]}\n", r"attempts\[2\]: field 'figure' = 'high' is not a finite number"),
]


@pytest.mark.parametrize("text, message", [u[1:] for u in UNMET], ids=[u[0] for u in UNMET])
def test_broken_unmet_list_is_a_clear_error(tmp_path, text, message):
    path = write_spec(tmp_path / "spec", RAW, unmet=text)
    with pytest.raises(SpecError, match=message) as err:
        spec.load(path, path.with_name("unmet.yaml"))
    assert "unmet.yaml" in str(err.value)


def test_a_valid_unmet_entry_loads(tmp_path):
    path = write_spec(tmp_path / "spec", RAW, unmet="unmet:\n  - {row: switch.ron, corner: ss_wcs_3.0V_125C, reason: resizing}\n")
    (entry,) = spec.load(path, path.with_name("unmet.yaml")).unmet
    assert (entry.row, entry.corner, entry.reason) == ("switch.ron", "ss_wcs_3.0V_125C", "resizing") and not entry.out_of_reach


def test_three_attempts_and_an_analysis_show_a_row_out_of_reach(tmp_path):
    text = "unmet:\n  - {row: switch.ron, corner: all, reason: r, analysis: a, attempts: [" + ", ".join([ATTEMPT] * 3) + "]}\n"
    path = write_spec(tmp_path / "spec", RAW, unmet=text)
    (entry,) = spec.load(path, path.with_name("unmet.yaml")).unmet
    assert entry.out_of_reach and [a.figure for a in entry.attempts] == [101.5] * 3 and entry.analysis == "a"


def test_the_spec_comes_from_the_working_checkout(tmp_path, monkeypatch, capsys):
    """Outside a checkout there is no spec (wherever the package is installed); inside another
    checkout, that checkout's spec is read."""
    monkeypatch.chdir(tmp_path)
    assert main(["spec"]) == 2
    assert "no spec/odemux.yaml in" in capsys.readouterr().err
    other = tmp_path / "other_checkout"
    write_spec(other / "spec", edited(lambda d: row(d, "switch.ron").update(limit=90)))
    (other / "docs").mkdir()
    monkeypatch.chdir(other / "docs")
    assert main(["spec"]) == 0
    out = capsys.readouterr().out
    assert str(other / "spec" / "odemux.yaml") in out and "<= 90 ohm" in out
