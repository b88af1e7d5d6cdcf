"""The table behind `make mutations` stays applicable, behavioural and complete, and its runner
tells a caught bug from a surviving one (the full run is on demand, outside CI)."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import mutations

ROOT = Path(__file__).resolve().parents[1]
# The classes the mutation audit planted (the list), each with at least one entry.
AUDIT_CLASSES = {
    "drc_total_forced_to_zero", "lvs_mismatch_ignored", "psrr_rows_swapped", "ota_monte_carlo_seed_plus_one", "phase_row_best_channel",
    "off_level_loses_abs", "crosstalk_smallest_other", "swing_thd_always_agrees", "grid_check_x_only", "pin_on_drawing_dropped",
    "datasheet_met_any", "limit_history_allowance", "switch_crosscheck_tolerances_x100", "ron_from_one_leg", "gbw_doubled_in_crossing_finder",
}


def test_every_audit_class_is_planted():
    assert AUDIT_CLASSES <= {m["id"] for m in mutations.load()}


@pytest.mark.parametrize("mutation", mutations.load(), ids=lambda m: m["id"])
def test_each_bug_applies_once_to_a_copy(mutation, tmp_path):
    (tmp_path / mutation["file"]).parent.mkdir(parents=True)
    (tmp_path / mutation["file"]).write_text((ROOT / mutation["file"]).read_text())
    mutations.apply(mutation, tmp_path)
    changed = (tmp_path / mutation["file"]).read_text()
    assert changed != (ROOT / mutation["file"]).read_text() and mutation["new"] in changed


def test_each_named_test_is_collected():
    tests = sorted({t for m in mutations.load() for t in m["tests"]})
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *tests],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    collected = {line.split("[")[0] for line in proc.stdout.splitlines() if "::" in line}
    assert set(tests) <= collected


@pytest.mark.parametrize("change, message", [
    (lambda m: m.update(tests=["tests/test_signoff.py::test_committed_datasheet_and_views_are_current"]), "compare with committed files"),
    (lambda m: m.update(tests=[]), "at least one test"),
    (lambda m: m.pop("why"), "exactly the fields"),
])
def test_a_bad_table_entry_is_refused(change, message, tmp_path):
    data = yaml.safe_load(mutations.TABLE.read_text())
    change(data["mutations"][0])
    table = tmp_path / "mutations.yaml"
    table.write_text(yaml.safe_dump(data))
    with pytest.raises(mutations.TableError, match=message):
        mutations.load(table)


def test_old_text_missing_or_twice_is_refused(tmp_path):
    (tmp_path / "f.py").write_text("a = 1\na = 1\n")
    for old, count in (("b = 2", 0), ("a = 1", 2)):
        with pytest.raises(mutations.TableError, match=f"occurs {count} times"):
            mutations.apply({"id": "x", "file": "f.py", "old": old, "new": "c"}, tmp_path)


def test_the_runner_tells_caught_from_survived(tmp_path, capsys):
    """Two bugs through the runner a user runs: a <= row judged as >= (its test catches it), and a
    changed comment (nothing can catch it): exit 1, one caught, one survived."""
    table = tmp_path / "mutations.yaml"
    table.write_text(yaml.safe_dump({"mutations": [
        {"id": "direction", "why": "a <= row judged as >=", "file": "src/odemux/spec.py",
         "old": 'return value <= self.limit if self.direction == "<="', "new": 'return value >= self.limit if self.direction == "<="',
         "tests": ["tests/test_spec.py::test_rows_just_past_and_inside"]},
        {"id": "comment", "why": "a comment changed", "file": "src/odemux/spec.py", "old": "# Sizing and sign-off run the `short` set",
         "new": "# Sizing and sign-off run the short set", "tests": ["tests/test_spec.py::test_rows_just_past_and_inside"]},
    ]}))
    assert mutations.main(["--jobs", "2"], table=table) == 1
    out = capsys.readouterr().out
    assert "caught   direction: a <= row judged as >=: caught by tests/test_spec.py::test_rows_just_past_and_inside" in out
    assert "SURVIVED comment: a comment changed: survived" in out
    assert "1 of 2 planted bugs caught by a behavioural test; not caught: comment" in out
