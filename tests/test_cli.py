"""Command line: exit codes 0 / 1 / 2, the summary, options on either side of the command."""

import json
from pathlib import Path

import pytest

import odemux.flow
from odemux.cells.registry import CELL_FLOWS
from odemux.cli import main

from conftest import write_spec_folder


def _report(passed: bool, mode: str = "signoff") -> dict:
    row = {"row": "switch.ron", "corner": "tt_typ_3.3V_27C", "view": "extracted", "value": 80.0 if passed else 100.5,
           "limit": 100, "margin": 20.0 if passed else -0.5, "pass": passed}
    return {
        "cell": "switch", "mode": mode, "top": "odemux_switch", "corners": [{"name": f"c{i}"} for i in range(3)],
        "drc": {"errors": 0 if passed else 1}, "lvs": {"match": True}, "layout": {"problems": []},
        "rows": [row],
        "summary": [dict(row, unit="ohm", direction="<=")],
        "problems": [] if passed else ["DRC: 1 errors {'M1.b': 1}", "switch.ron at tt_typ_3.3V_27C (extracted): missed and not on the unmet list"],
        "pass": passed,
    }


def _fake_run(passed: bool):
    def run_cell(cell, mode, folder, workers, given, gds=None, cdl=None):
        (folder / f"{mode}.json").write_text(json.dumps(_report(passed, mode)))
        return _report(passed, mode)

    return run_cell


@pytest.mark.parametrize("passed, code", [(True, 0), (False, 1)], ids=["met", "miss"])
def test_signoff_exit_codes_and_summary(monkeypatch, tmp_path, capsys, passed, code):
    monkeypatch.setattr(odemux.flow, "run_cell", _fake_run(passed))
    assert main(["signoff", "switch", "--build", str(tmp_path), "--no-publish"]) == code
    out = capsys.readouterr().out
    assert ("signoff PASS" in out) is passed and ("FAIL: DRC: 1 errors" in out) is not passed
    assert ("100.50 ohm" in out and "MISSED" in out) is not passed
    kept = [p.name for p in tmp_path.iterdir() if not p.name.startswith(".")]
    assert kept == (["switch"] if passed else [next(n for n in kept if n.startswith("switch.failed-"))])


def test_options_before_or_after_the_command(monkeypatch, tmp_path, capsys):
    seen = []
    monkeypatch.setattr(odemux.flow, "run_cell", lambda cell, mode, folder, workers, given, gds=None, cdl=None: seen.append(workers) or _report(True))
    assert main(["--workers", "3", "signoff", "switch", "--build", str(tmp_path / "a"), "--no-publish"]) == 0
    assert main(["--build", str(tmp_path / "b"), "signoff", "--workers", "5", "switch", "--no-publish"]) == 0
    assert main(["--workers", "2", "signoff", "switch", "--workers", "6", "--build", str(tmp_path / "c"), "--no-publish"]) == 0
    assert seen == [3, 5, 6]
    assert (tmp_path / "a" / "switch").is_dir() and (tmp_path / "b" / "switch").is_dir()


def test_corners_exit_code_on_a_miss(monkeypatch, tmp_path, capsys):
    report = dict(_report(False), set="full", corners=[{"name": f"c{i}"} for i in range(135)], mode="corners")
    monkeypatch.setattr(odemux.flow, "run_corners", lambda *a: report)
    assert main(["corners", "switch", "--build", str(tmp_path), "--params", "views/switch/odemux_switch.params.yaml"]) == 1
    out = capsys.readouterr().out
    assert "worst case per row over 135 corners" in out and "corners FAIL" in out


def test_version_and_help(capsys):
    assert main(["--version"]) == 0
    assert capsys.readouterr().out.startswith("odemux 0.")
    assert main(["signoff", "--help"]) == 0
    out = capsys.readouterr().out
    for text in ("{channel,controller,ota,switch}", "--params FILE", "exit codes:", "0    done", "1    a miss", "2    bad input"):
        assert text in out


def test_unmet_list_printout(tmp_path, capsys):
    """The one list: the unmet figure first, then the ledger's unbuilt entries; the last line counts both."""
    from odemux.spec import current

    spec = write_spec_folder(tmp_path, current().file.read_text(),
                             unmet="unmet:\n  - {row: switch.isolation, corner: all, reason: shunt too small}\n")
    assert main(["unmet", "--spec", str(spec)]) == 0
    out = capsys.readouterr().out
    unbuilt = current().brief.unbuilt()
    assert "figures not yet met: 1" in out and "  switch.isolation at all: shunt too small" in out
    assert out.splitlines()[-1] == f"{len(unbuilt) + 1} entries on the list"


def _make(*args: str):
    import subprocess

    from odemux.spec import current

    return subprocess.run(["make", "-s", "-C", str(current().root), *args], capture_output=True, text=True, stdin=subprocess.DEVNULL)


def _one_corner_spec(tmp_path, ron_limit: float):
    import yaml

    from odemux.spec import current

    data = yaml.safe_load(current().file.read_text())
    data["corners"]["full"] = {"mos": ["mos_tt"], "backend": ["typ"], "vdd": [3.3], "temp": [27]}
    next(r for r in data["rows"] if r["name"] == "switch.ron")["limit"] = ron_limit
    return write_spec_folder(tmp_path / f"spec_{ron_limit:g}", data)


@pytest.mark.parametrize("ron_limit, code", [(100, 0), (10, 1)], ids=["met", "miss"])
def test_make_keeps_the_exit_code_in_its_message(tmp_path, ron_limit, code):
    """A miss is 'odemux exit 1' through make, a bad input 'odemux exit 2' (make itself exits 2 for both)."""
    from odemux.spec import current

    params = current().root / "views" / "switch" / "odemux_switch.params.yaml"
    proc = _make("corners", "CELL=switch", f"SPEC={_one_corner_spec(tmp_path, ron_limit)}", f"PARAMS={params}", "WORKERS=1",
                 f"BUILD={tmp_path / 'build'}")
    assert proc.returncode == (0 if code == 0 else 2), proc.stdout + proc.stderr
    assert ("odemux exit 1" in proc.stderr) is (code == 1) and "odemux exit 2" not in proc.stderr
    assert f"corners {'PASS' if code == 0 else 'FAIL'}" in proc.stdout


def test_make_reports_bad_input_as_exit_2(tmp_path):
    proc = _make("unmet", f"SPEC={tmp_path / 'none.yaml'}")
    assert proc.returncode == 2 and "odemux exit 2" in proc.stderr and "the spec file does not exist" in proc.stderr


def test_size_writes_the_params_that_sign_off_the_same_cell(tmp_path, capsys):
    """`size --write-params` writes the sized cell's params: the ones the last sign-off published."""
    from odemux.spec import current

    out = tmp_path / "my_switch.yaml"
    assert main(["size", "switch", "--write-params", str(out), "--build", str(tmp_path / "build"), "--workers", "3"]) == 0
    assert out.read_text() == (current().root / "views" / "switch" / "odemux_switch.params.yaml").read_text()
    assert f"params: {out}" in capsys.readouterr().out


def _gds_with_top(path: Path, top: str) -> Path:
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("argv, message", [
    (["verify", "divider", "--gds", "{gds}"], "cell 'divider' has no layout yet"),
    (["verify", "switch", "--gds", "{missing}"], "--gds"),
    (["verify", "switch", "--gds", "{other}"], "no cell 'odemux_switch'"),
    (["verify", "switch", "--gds", "{gds}", "--cdl", "{nosubckt}"], "no '.SUBCKT odemux_switch ...' line"),
    (["verify", "switch", "--gds", "{gds}", "--cdl", "{binary}"], "--cdl"),
    (["verify", "switch", "--gds", "{text}"], "not a layout KLayout reads"),
    (["signoff", "switch", "--cdl", "{nosubckt}"], "--cdl: goes with --gds"),
    (["signoff", "divider", "--gds", "{gds}"], "has no layout yet"),
    (["signoff", "switch", "--gds", "{other}"], "no cell 'odemux_switch'"),
], ids=["no-layout", "missing-gds", "wrong-top", "cdl-without-subckt", "cdl-binary", "gds-not-a-layout", "cdl-alone",
        "signoff-no-layout", "signoff-wrong-top"])
def test_a_given_layout_is_checked_before_anything_runs(tmp_path, capsys, monkeypatch, argv, message):
    """Bad input to verify and signoff --gds: exit 2, one line naming the option, nothing created
    (the toy divider of tests/toy_cell.py is the cell without a layout)."""
    monkeypatch.setitem(CELL_FLOWS, "divider", "toy_cell")
    files = {"gds": _gds_with_top(tmp_path / "good.gds", "odemux_switch"), "other": _gds_with_top(tmp_path / "other.gds", "something"),
             "missing": tmp_path / "missing.gds", "nosubckt": tmp_path / "x.cdl", "binary": tmp_path / "b.cdl", "text": tmp_path / "t.gds"}
    files["nosubckt"].write_text(".SUBCKT other a b\n.ENDS\n")
    files["binary"].write_bytes(b"\xff\xfe\x00.SUBCKT")
    files["text"].write_text("not a layout\n")
    build = tmp_path / "build"
    assert main([a.format(**files) for a in argv] + ["--build", str(build)]) == 2
    err = capsys.readouterr().err
    assert message in err and "Traceback" not in err, err
    assert not build.exists()
