"""`make corners`: the full corner set on parallel workers, held against the spec."""

import json

from odemux.cli import main
from odemux.spec import current


def test_full_corner_set_meets_spec(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "--workers", "4", "corners", "switch", "--set", "full"]) == 0
    report = json.loads((tmp_path / "switch-corners-full" / "corners.json").read_text())
    names = {c.name for c in current().corner_set("full")}
    assert len(report["corners"]) == len(names) == 135 and {c["name"] for c in report["corners"]} == names
    assert {r["corner"] for r in report["rows"]} == names
    assert all(r["pass"] for r in report["rows"])
    # one run folder per corner
    assert len(list((tmp_path / "switch-corners-full" / "runs" / "schematic").iterdir())) == 135
    out = capsys.readouterr().out
    # the summary: one line per row with its worst corner, not a line per corner and row
    assert "worst case per row over 135 corners" in out and f"corners PASS: {tmp_path / 'switch-corners-full' / 'corners.json'}" in out
    assert sum(line.strip().startswith("switch.") for line in out.splitlines()) == 2


def test_unknown_cell_is_a_clear_error(capsys):
    assert main(["corners", "opamp"]) == 2
    assert "argument CELL: invalid choice: 'opamp'" in capsys.readouterr().err
