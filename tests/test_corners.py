"""`make corners`: the full corner set on parallel workers, held against the spec."""

import json

from odemux.cli import main
from odemux.kit import get_kit


def test_full_corner_set_meets_spec(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "--workers", "4", "corners", "switch", "--set", "full"]) == 0
    report = json.loads((tmp_path / "switch" / "corners_full" / "corners.json").read_text())
    names = {c.name for c in get_kit().full_corners()}
    assert report["corners"] == len(names) == 135
    assert {r["corner"] for r in report["rows"]} == names
    assert all(r["pass"] for r in report["rows"])
    # one run folder per corner
    assert len(list((tmp_path / "switch" / "corners_full" / "runs" / "schematic").iterdir())) == 135
    assert "135 corners: PASS" in capsys.readouterr().out


def test_unknown_cell_is_a_clear_error(capsys):
    assert main(["corners", "opamp"]) == 2
    assert "CELL='opamp'" in capsys.readouterr().err
