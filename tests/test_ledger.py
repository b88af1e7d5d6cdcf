"""The ledger (spec/ledger.yaml) and the one list `odemux unmet` prints: the brief's rows held to the
brief's own figures, every evidence test collected and every evidence file tracked, no row of ours
changed since it was first committed, no release while the list holds an entry; and the code's
constants against the spec file. Each gate with its case just past the limit, through the command."""

from __future__ import annotations

import copy
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from odemux import spec as spec_module
from odemux.cells.registry import CELL_FLOWS, cell_flow
from odemux.cli import main
from odemux.errors import SpecError
from odemux.flow import check_rows
from odemux.spec import current

from conftest import write_spec_folder

SPEC = current()
RAW = yaml.safe_load(SPEC.file.read_text())
BRIEF = yaml.safe_load(SPEC.brief.file.read_text())
TINY_TEST = "tests/test_tiny.py::test_one"
SHOWN = "docs/shown.md"


def raw_row(data: dict, name: str) -> dict:
    return next(r for r in data["rows"] if r["name"] == name)


def entry(brief: dict, entry_id: str) -> dict:
    return next(e for e in brief["entries"] if e["id"] == entry_id)


def unmet_cli(argv: list[str], capsys) -> tuple[int, str, str]:
    code = main(["unmet", *argv])
    out, err = capsys.readouterr()
    return code, out, err


# ---- the list ---------------------------------------------------------------------------------


def test_the_checkout_ledger_is_honest(capsys):
    """What CI runs: the list of the checkout, every unbuilt entry on it and no built one, counted on
    its last line; the ledger check passes."""
    code, out, err = unmet_cli(["--check"], capsys)
    assert code == 0, err
    assert "ledger check passed" in err
    unbuilt = SPEC.brief.unbuilt()
    assert unbuilt, "the brief is not all built yet: the list cannot be empty"
    assert out.splitlines()[-1] == f"{len(unbuilt) + len(SPEC.unmet)} entries on the list"
    listed = set(re.findall(r"^    (\S+)  ", out, re.M))
    assert listed == {e.id for e in unbuilt}
    for group in SPEC.brief.groups.values():
        assert group in out


def test_the_list_is_empty_only_when_every_entry_is_built_and_met(tmp_path, capsys):
    built = copy.deepcopy(BRIEF)
    for e in built["entries"]:
        e["evidence"] = {"tests": ["tests/test_ledger.py::test_the_checkout_ledger_is_honest"]}
    path = write_spec_folder(tmp_path / "all", SPEC.file.read_text())
    path.with_name("ledger.yaml").write_text(yaml.safe_dump(built, sort_keys=False))
    code, out, _ = unmet_cli(["--spec", str(path)], capsys)
    assert code == 0 and out.splitlines()[-1] == "0 entries on the list" and "figures not yet met: none" in out
    # one figure not met
    path.with_name("unmet.yaml").write_text("unmet:\n  - {row: ota.gbw, corner: all, reason: layout parasitics}\n")
    code, out, _ = unmet_cli(["--spec", str(path)], capsys)
    assert out.splitlines()[-1] == "1 entry on the list" and "  ota.gbw at all: layout parasitics" in out
    # one entry not built
    path.with_name("unmet.yaml").write_text("unmet: []\n")
    del entry(built, "option.lv_build")["evidence"]
    path.with_name("ledger.yaml").write_text(yaml.safe_dump(built, sort_keys=False))
    code, out, _ = unmet_cli(["--spec", str(path)], capsys)
    assert out.splitlines()[-1] == "1 entry on the list" and re.search(r"^    option\.lv_build  a 1\.2 V build", out, re.M)


def test_a_row_out_of_reach_is_printed_with_its_best_figure(tmp_path, capsys):
    attempts = ", ".join(f"{{commit: 2ed43a4, tried: try {i}, figure: {f}}}" for i, f in enumerate((4.6, 4.9, 4.7)))
    unmet = f"unmet:\n  - {{row: ota.gbw, corner: all, reason: r, analysis: the pole, attempts: [{attempts}]}}\n"
    path = write_spec_folder(tmp_path, SPEC.file.read_text(), unmet)
    _, out, _ = unmet_cli(["--spec", str(path)], capsys)
    # ota.gbw is ">=": the best is the largest figure (min for max would print 4.6)
    assert "out of reach after 3 attempts; best figure 4.9 MHz (2ed43a4: try 1); analysis: the pole" in out


# ---- the brief's rows: a limit never changes ---------------------------------------------------

EASED = [
    ("ota_dc_gain_eased", "ota.dc_gain", dict(limit=54.99), r"field 'limit' = 54\.99, not 55"),
    ("ota_dc_gain_raised", "ota.dc_gain", dict(limit=55.01), r"field 'limit' = 55\.01, not 55"),
    ("ota_gbw_eased", "ota.gbw", dict(limit=4.99), r"field 'limit' = 4\.99, not 5"),
    ("ota_pm_eased", "ota.phase_margin", dict(limit=54.99), r"field 'limit' = 54\.99, not 55"),
    ("ota_offset_eased", "ota.offset_3sigma", dict(limit=6.01), r"field 'limit' = 6\.01, not 6"),
    ("channel_offset_eased", "channel.offset_3sigma", dict(limit=6.01), r"field 'limit' = 6\.01, not 6"),
    ("gain_low_3.01_percent", "channel.gain_low", dict(limit=4.8495), r"field 'limit' = 4\.8495, not 4\.85"),
    ("gain_high_3.01_percent", "channel.gain_high", dict(limit=5.1505), r"field 'limit' = 5\.1505, not 5\.15"),
    ("phase_eased", "channel.phase_error", dict(limit=5.01), r"field 'limit' = 5\.01, not 5"),
    ("crosstalk_eased", "channel.crosstalk", dict(limit=-39.99), r"field 'limit' = -39\.99, not -40"),
    ("supply_eased", "channel.supply_current", dict(limit=1.01), r"field 'limit' = 1\.01, not 1"),
    ("gbw_direction_flipped", "ota.gbw", dict(direction="<="), r"field 'direction' = '<='"),
    ("gain_low_direction_flipped", "channel.gain_low", dict(direction="<="), r"field 'limit' = 4\.85, not 5\.15"),
    ("pm_made_stretch", "ota.phase_margin", dict(kind="stretch"), r"field 'kind' = 'stretch', not 'binding'"),
    ("gbw_unit_changed", "ota.gbw", dict(unit="kHz"), r"field 'unit' = 'kHz', not 'MHz'"),
]


@pytest.mark.parametrize("name, change, message", [c[1:] for c in EASED], ids=[c[0] for c in EASED])
def test_a_brief_row_off_the_briefs_figure_does_not_load(tmp_path, capsys, name, change, message):
    data = copy.deepcopy(RAW)
    raw_row(data, name).update(change)
    path = write_spec_folder(tmp_path, data)
    code, out, err = unmet_cli(["--spec", str(path)], capsys)
    assert code == 2 and out == "", err
    assert re.search(rf"odemux\.yaml: .*row {re.escape(name)}|entry row\.", err) and re.search(message, err), err
    assert "a limit never changes" in err or "every side" in err
    assert "Traceback" not in err


def test_the_briefs_own_figures_load(tmp_path, capsys):
    """Just inside: the figures as the brief writes them (4.85 = 5 x 0.97 in floating point too)."""
    path = write_spec_folder(tmp_path, copy.deepcopy(RAW))
    assert unmet_cli(["--spec", str(path)], capsys)[0] == 0
    for name, limit in (("channel.gain_low", 5 * (1 - 3 / 100)), ("channel.gain_high", 5 * (1 + 3 / 100))):
        assert abs(SPEC.rows[name].limit - limit) < 1e-12


def test_a_row_sourced_from_the_brief_must_be_in_the_brief(tmp_path):
    data = copy.deepcopy(RAW)
    data["rows"].append(dict(raw_row(data, "ota.gbw"), name="ota.slew_rate", unit="V/us"))
    path = write_spec_folder(tmp_path, data)
    with pytest.raises(SpecError, match=r"row ota\.slew_rate: its source is the specification, but no row entry of .*ledger\.yaml names it"):
        spec_module.load(path, path.with_name("unmet.yaml"))


def _brief_edit(change):
    data = copy.deepcopy(BRIEF)
    change(data)
    return data


BROKEN_BRIEF = [
    ("unknown_group", lambda d: entry(d, "r3.controller").update(group="release4"), r"entry r3\.controller: field 'group' = 'release4' is not one of"),
    ("id_twice", lambda d: d["entries"].append(dict(entry(d, "r3.controller"))), r"entry r3\.controller: the id is used twice"),
    ("test_not_a_node_id", lambda d: entry(d, "fault.r2_half").update(evidence={"tests": ["tests/test_channel_sim.py"]}),
     r"entry fault\.r2_half: evidence: test 'tests/test_channel_sim\.py' is not a pytest node id"),
    ("file_outside_checkout", lambda d: entry(d, "r1.psrr")["evidence"].update(files=["../shared/kit-notes.md"]),
     r"entry r1\.psrr: evidence: file '\.\./shared/kit-notes\.md' must be a path inside the checkout"),
    ("files_without_a_test", lambda d: entry(d, "r3.controller").update(evidence={"files": ["README.md"]}),
     r"entry r3\.controller: evidence: files without a test"),
    ("row_without_figure", lambda d: entry(d, "row.ota_gbw").pop("figure"), r"entry row\.ota_gbw: an entry of group 'rows', and only such an entry, has a 'figure'"),
    ("figure_off_the_rows", lambda d: entry(d, "r3.controller").update(figure={"direction": ">=", "value": 1, "unit": "x", "kind": "binding"}, spec_rows=["ota.gbw"]),
     r"entry r3\.controller: an entry of group 'rows', and only such an entry"),
    ("unknown_spec_row", lambda d: entry(d, "row.ota_gbw").update(spec_rows=["ota.gbw_typo"]), r"entry row\.ota_gbw: spec row 'ota\.gbw_typo' is not a row of"),
    ("within_without_percent", lambda d: entry(d, "row.closed_loop_gain")["figure"].pop("percent"), r"direction 'within', and only it, takes 'percent'"),
    ("within_one_side", lambda d: entry(d, "row.closed_loop_gain").update(spec_rows=["channel.gain_low"]), r"must hold every side of 5 V/V within 3 %"),
    ("tests_not_a_list", lambda d: entry(d, "fault.r2_half").update(evidence={"tests": "tests/test_channel_sim.py::test_half_length_r2_fails_the_gain_row"}),
     r"entry fault\.r2_half: evidence: field 'tests' must be a list"),
    ("unknown_field", lambda d: entry(d, "r3.controller").update(owner="me"), r"entry r3\.controller: unknown field\(s\) \['owner'\]"),
    ("no_rows_group", lambda d: d["groups"].pop("rows"), r"field 'groups' must map group ids to titles and hold 'rows'"),
]


@pytest.mark.parametrize("change, message", [b[1:] for b in BROKEN_BRIEF], ids=[b[0] for b in BROKEN_BRIEF])
def test_a_broken_brief_is_a_clear_error(tmp_path, change, message):
    path = write_spec_folder(tmp_path, SPEC.file.read_text())
    path.with_name("ledger.yaml").write_text(yaml.safe_dump(_brief_edit(change), sort_keys=False))
    with pytest.raises(SpecError, match=message) as err:
        spec_module.load(path, path.with_name("unmet.yaml"))
    assert "ledger.yaml" in str(err.value)


def test_a_missing_brief_is_a_clear_error(tmp_path, capsys):
    path = write_spec_folder(tmp_path, SPEC.file.read_text())
    path.with_name("ledger.yaml").unlink()
    code, _, err = unmet_cli(["--spec", str(path)], capsys)
    assert code == 2 and "ledger.yaml: the ledger does not exist" in err


# ---- the ledger check on a checkout of our own --------------------------------------------------


def git(root: Path, *args: str) -> str:
    return subprocess.run(["git", "-C", str(root), "-c", "user.name=odemux tests", "-c", "user.email=tests@odemux.invalid", *args],
                          check=True, capture_output=True, text=True).stdout


def tiny_brief(all_built: bool = False) -> dict:
    """The brief with every built entry's evidence pointing at the tiny checkout's one test and file."""
    data = copy.deepcopy(BRIEF)
    for e in data["entries"]:
        if "evidence" in e or all_built:
            e["evidence"] = {"tests": [TINY_TEST], "files": [SHOWN]}
    return data


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A git checkout of our own: the spec and its unmet list, a brief whose evidence is one test
    and one file, a CHANGELOG without a release; everything committed."""

    def make(brief: dict | None = None, unmet: str = "unmet: []\n") -> Path:
        root = tmp_path / "checkout"
        write_spec_folder(root / "spec", SPEC.file.read_text(), unmet)
        (root / "spec" / "ledger.yaml").write_text(yaml.safe_dump(brief or tiny_brief(), sort_keys=False))
        (root / "tests").mkdir()
        (root / "tests" / "test_tiny.py").write_text("def test_one():\n    assert 1 + 1 == 2\n")
        (root / "docs").mkdir()
        (root / SHOWN).write_text("shown\n")
        (root / "CHANGELOG.md").write_text("# Changelog\n\n## Unreleased\n- work\n")
        git(root, "init", "-q")
        git(root, "add", "-A")
        git(root, "commit", "-q", "-m", "start")
        monkeypatch.chdir(root)
        return root

    return make


def edit_yaml(path: Path, change) -> None:
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def edit_brief(root: Path, entry_id: str, **evidence) -> None:
    edit_yaml(root / "spec" / "ledger.yaml", lambda d: entry(d, entry_id)["evidence"].update(evidence))


def edit_our_row(root: Path, name: str, commit: bool = False, **change) -> None:
    edit_yaml(root / "spec" / "odemux.yaml", lambda d: raw_row(d, name).update(change))
    if commit:
        git(root, "commit", "-q", "-am", "ease it")


def add_release(root: Path) -> None:
    (root / "CHANGELOG.md").write_text("# Changelog\n\n## [0.2.0] - 2026-12-17\n- release\n")


PLANTED = [
    ("clean", lambda root: None, None),
    ("test_made_up", lambda root: edit_brief(root, "row.ota_gbw", tests=[TINY_TEST + "_made_up"]),
     r"entry row\.ota_gbw: test tests/test_tiny\.py::test_one_made_up is not collected by pytest"),
    ("test_file_missing", lambda root: edit_brief(root, "row.ota_gbw", tests=["tests/test_gone.py::test_one"]),
     r"entry row\.ota_gbw: test tests/test_gone\.py::test_one: no such file in the checkout"),
    ("test_file_does_not_collect", lambda root: (root / "tests" / "test_tiny.py").write_text("def test_one(:\n"),
     r"pytest could not collect every evidence file"),
    ("file_missing", lambda root: edit_brief(root, "r1.psrr", files=["docs/gone.md"]), r"entry r1\.psrr: file docs/gone\.md does not exist"),
    ("file_untracked", lambda root: ((root / "docs" / "new.md").write_text("x\n"), edit_brief(root, "r1.psrr", files=["docs/new.md"])),
     r"entry r1\.psrr: file docs/new\.md is not tracked by git"),
    ("release_section", add_release, r"release CHANGELOG\.md section 0\.2\.0 stands while the list holds \d+ entries"),
    ("release_tag", lambda root: git(root, "tag", "v0.2.0"), r"release tag v0\.2\.0 stands while the list holds"),
    ("a_tag_that_is_no_version", lambda root: git(root, "tag", "milestone-1"), None),
    ("our_limit_eased", lambda root: edit_our_row(root, "switch.ron", limit=100.01),
     r"row switch\.ron \(first committed in \w+\): field 'limit' = 100\.01, first committed as 100: a limit never changes"),
    ("our_limit_tightened", lambda root: edit_our_row(root, "switch.ron", limit=99.99), r"row switch\.ron .*field 'limit' = 99\.99"),
    ("our_limit_eased_and_committed", lambda root: edit_our_row(root, "switch.isolation", commit=True, limit=59.99),
     r"row switch\.isolation .*field 'limit' = 59\.99, first committed as 60"),
    ("our_direction_flipped", lambda root: edit_our_row(root, "channel.off_level", direction=">="), r"row channel\.off_level .*field 'direction' = '>='"),
    ("our_row_made_stretch", lambda root: edit_our_row(root, "ota.off_gain", kind="stretch"), r"row ota\.off_gain .*field 'kind' = 'stretch'"),
    ("our_row_gone", lambda root: edit_yaml(root / "spec" / "odemux.yaml", lambda d: d["rows"].remove(raw_row(d, "switch.isolation"))),
     r"row switch\.isolation \(first committed in \w+\) is gone"),
]


@pytest.mark.parametrize("plant, message", [p[1:] for p in PLANTED], ids=[p[0] for p in PLANTED])
def test_the_ledger_check_catches_each_planted_fault(checkout, capsys, plant, message):
    root = checkout()
    plant(root)
    code, out, err = unmet_cli(["--check"], capsys)
    if message is None:
        assert code == 0 and "ledger check passed" in err, err
    else:
        assert code == 1 and re.search(message, err), err
        assert "ledger check FAILED" in err
    assert out.splitlines()[-1].endswith("entries on the list")  # the list is printed either way


def out_of_reach(commit: str, count: int = 3) -> str:
    attempts = ", ".join(f"{{commit: {commit}, tried: try {i}, figure: 4.{i}}}" for i in range(count))
    return f"unmet:\n  - {{row: ota.gbw, corner: all, reason: r, analysis: the pole, attempts: [{attempts}]}}\n"


def test_a_release_while_the_list_holds_an_entry_fails(checkout, capsys):
    """A release stands only beside an empty list, or one that holds rows shown out of reach."""
    root = checkout(tiny_brief(all_built=True))
    add_release(root)
    code, out, err = unmet_cli(["--check"], capsys)
    assert code == 0 and out.splitlines()[-1] == "0 entries on the list", err
    head = git(root, "rev-parse", "HEAD").strip()
    (root / "spec" / "unmet.yaml").write_text(out_of_reach(head))
    code, out, err = unmet_cli(["--check"], capsys)
    assert code == 0 and out.splitlines()[-1] == "1 entry on the list", err
    # just past: the same row without its attempts and analysis
    (root / "spec" / "unmet.yaml").write_text("unmet:\n  - {row: ota.gbw, corner: all, reason: r}\n")
    code, _, err = unmet_cli(["--check"], capsys)
    assert code == 1 and "release CHANGELOG.md section 0.2.0 stands while the list holds 1 entries" in err
    # an attempt whose commit is not in the history
    (root / "spec" / "unmet.yaml").write_text(out_of_reach("abcdef1"))
    code, _, err = unmet_cli(["--check"], capsys)
    assert code == 1 and "ota.gbw at all: attempt commit abcdef1 is not in this checkout's history" in err
    # two attempts are not three: the unmet list does not load
    (root / "spec" / "unmet.yaml").write_text(out_of_reach(head, count=2))
    assert unmet_cli(["--check"], capsys)[0] == 2


def test_the_ledger_check_needs_a_git_checkout(tmp_path, monkeypatch, capsys):
    root = tmp_path / "no_git"
    write_spec_folder(root / "spec", SPEC.file.read_text())
    monkeypatch.chdir(root)
    code, _, err = unmet_cli(["--check"], capsys)
    assert code == 2 and "needs" in err and "to be a git checkout" in err


# ---- the code's constants against the spec file -------------------------------------------------


def just_past(limit: float, direction: str) -> float:
    step = 1e-6 * max(1.0, abs(limit))
    return limit + step if direction == "<=" else limit - step


@pytest.mark.parametrize("cell", sorted(CELL_FLOWS))
def test_the_judge_applies_the_files_limits(cell):
    """Every row of the cell at the file's limit is met; each row just past it is the one miss, and
    the judge names it (a limit or direction typed into code would show)."""
    flow = cell_flow(cell)
    rows = {r["name"]: r for r in RAW["rows"] if r["cell"] == cell}
    assert rows
    at_limit = {name: float(r["limit"]) for name, r in rows.items()}
    corner = SPEC.corner_set("short")[0].name
    checks, problems = check_rows(flow, SPEC, [{"rows": at_limit, "corner": corner, "view": "schematic"}])
    assert problems == [] and len(checks) == len(rows) and all(c.passed for c in checks)
    for name, r in rows.items():
        values = dict(at_limit, **{name: just_past(r["limit"], r["direction"])})
        checks, problems = check_rows(flow, SPEC, [{"rows": values, "corner": corner, "view": "schematic"}])
        assert [c.row for c in checks if not c.passed] == [name]
        assert problems == [f"{name} at {corner} (schematic): missed and not on the unmet list"]


def corner_name(point: dict) -> str:
    """A corner's name from the file's fields, written out here on purpose (not the kit's code)."""
    return f"{point['mos'].removeprefix('mos_')}_{point['backend']}_{float(point['vdd']):.1f}V_{point['temp']:g}C"


def deck_sections(text: str) -> dict[str, str]:
    return dict(re.findall(r"^\.lib corner(MOShv|RES|CAP)\.lib (\S+)$", text, re.M))


ANALOG = [cell for cell in sorted(CELL_FLOWS) if getattr(cell_flow(cell), "kind", "analog") == "analog"]


def test_the_decks_use_the_files_backend_pairing(tmp_path):
    """Each generated deck of an analog cell at a short corner loads the resistor and capacitor
    sections the file pairs with the corner's back end (their mismatch sections in a Monte Carlo
    deck), and each short corner extracts with the file's Magic RC variant; an edited pairing
    changes the decks. (The controller's decks run the digital corners: test_controller_cell.py.)"""
    def sections_by_corner(data: dict, folder: Path) -> dict[str, dict[str, str]]:
        expected = {}
        for point in data["corners"]["short"]:
            backend = data["backend"][point["backend"]]
            expected[corner_name(point)] = {"MOShv": point["mos"], "RES": backend["res"], "CAP": backend["cap"]}
        for cell in ANALOG:
            for deck in sorted((folder / cell).rglob("*.cir")):
                found = deck_sections(deck.read_text())
                want = expected[deck.parent.name]
                if deck.stem.startswith("mc_"):
                    want = {k: f"{v}_mismatch" for k, v in want.items()}
                assert found == {k: v for k, v in want.items() if k in found} and "MOShv" in found, deck
        return expected

    for cell in ANALOG:
        cell_flow(cell).write_cases(tmp_path / "file" / cell, SPEC.corner_set("short"))
    sections_by_corner(RAW, tmp_path / "file")
    assert any("RES" in deck_sections(p.read_text()) for p in (tmp_path / "file").rglob("*.cir"))
    for c in SPEC.corner_set("short"):
        assert c.rc == RAW["backend"][c.backend]["rc"]
    # the slow back end paired with the fast resistor corner: the decks follow the file
    edited = copy.deepcopy(RAW)
    edited["backend"]["wcs"]["res"] = "res_bcs"
    with spec_module.using(write_spec_folder(tmp_path / "edited_spec", edited)) as spec:
        for cell in ANALOG:
            cell_flow(cell).write_cases(tmp_path / "edited" / cell, spec.corner_set("short"))
    sections_by_corner(edited, tmp_path / "edited")
    assert deck_sections((tmp_path / "edited" / "ota" / "ss_wcs_3.0V_125C" / "ol_ac.cir").read_text())["RES"] == "res_bcs"


def test_the_code_runs_the_specs_monte_carlo(tmp_path):
    """The Monte Carlo decks run at the file's corner, with its runs and seed (run i draws seed + i);
    an edited Monte Carlo section moves them."""
    def check(data: dict, folder: Path) -> None:
        mc = data["monte_carlo"]
        decks = [p for cell in ("ota", "channel") for p in (folder / cell).rglob("mc_*.cir")]
        assert len(decks) == 4
        for deck in decks:
            text = deck.read_text()
            assert deck.parent.name == corner_name(mc["corner"]), deck
            assert f"while run < {mc['runs']}" in text and re.search(rf"let seed = {mc['seed']} \+ 0 \+ run", text), deck

    for cell in ("ota", "channel"):
        cell_flow(cell).write_cases(tmp_path / "file" / cell, SPEC.corner_set("short"))
    check(RAW, tmp_path / "file")
    assert (SPEC.monte_carlo.runs, SPEC.monte_carlo.seed) == (RAW["monte_carlo"]["runs"], RAW["monte_carlo"]["seed"]) == (40, 1216)
    edited = copy.deepcopy(RAW)
    edited["monte_carlo"].update(runs=7, seed=99, corner={"mos": "mos_ss", "backend": "wcs", "vdd": 3.0, "temp": 125})
    with spec_module.using(write_spec_folder(tmp_path / "edited_spec", edited)) as spec:
        for cell in ("ota", "channel"):
            cell_flow(cell).write_cases(tmp_path / "edited" / cell, spec.corner_set("short"))
    check(edited, tmp_path / "edited")


def test_the_multiplex_point_holds_fs_at_least_b_times_n(tmp_path):
    """The brief's N = 4 and fs >= B x N, from the file; a channel rate just under B x N does not load."""
    mux = RAW["multiplex"]
    assert mux["channels"] == SPEC.multiplex.channels == 4
    assert mux["channel_rate"] >= mux["band"] * mux["channels"]
    assert (SPEC.multiplex.channel_rate, SPEC.multiplex.band) == (mux["channel_rate"], mux["band"])
    edited = copy.deepcopy(RAW)
    edited["multiplex"]["channel_rate"] = mux["band"] * mux["channels"] * (1 - 1e-6)
    path = write_spec_folder(tmp_path, edited)
    with pytest.raises(SpecError, match=r"channel_rate 199999\.8 Hz is below band x channels = 200000 Hz"):
        spec_module.load(path, path.with_name("unmet.yaml"))
