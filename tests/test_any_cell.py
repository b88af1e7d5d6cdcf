"""The chain serves every cell: it names no cell and no cell's fields, knows a cell only through the
CellFlow protocol, and characterises a second (test-only) cell without a layout from end to end."""

from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest
import yaml

import odemux
from odemux import spec
from odemux.cells.base import CellFlow, DigitalFlow
from odemux.cells.registry import CELL_FLOWS, cell_flow
from odemux.cli import main

from conftest import write_spec_folder

CHAIN = ("flow.py", "cli.py", "datasheet.py", "build.py", "preflight.py", "progress.py", "sim/pool.py")
CELL_WORDS = re.compile(r"\b(switch|SwitchPair|series|shunt|ron|isolation|odemux_switch)\b", re.I)


def test_every_registered_cell_implements_the_protocol():
    for name in CELL_FLOWS:
        flow = cell_flow(name)
        assert isinstance(flow, DigitalFlow if getattr(flow, "kind", "analog") == "digital" else CellFlow) and flow.name == name
        assert set(flow.lef_pins) <= set(flow.ports) and (not flow.has_layout or set(flow.lef_pins) == set(flow.ports))


@pytest.mark.parametrize("module", CHAIN)
def test_the_chain_names_no_cell(module):
    text = (Path(odemux.__file__).parent / module).read_text()
    assert not CELL_WORDS.findall(text), CELL_WORDS.findall(text)


DIVIDER_ROW = {"name": "divider.ratio", "cell": "divider", "kind": "binding", "direction": ">=", "limit": 0.45, "unit": "V/V",
               "conditions": "1 V DC across the divider", "source": "tests", "reason": "the chain must serve a second cell"}


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A checkout whose spec has a row for the divider, with the divider registered."""
    monkeypatch.setitem(CELL_FLOWS, "divider", "toy_cell")

    def make(limit: float) -> Path:
        root = tmp_path / f"checkout_{limit}"
        data = yaml.safe_load(spec.current().file.read_text())
        data["rows"].append(dict(copy.deepcopy(DIVIDER_ROW), limit=limit))
        write_spec_folder(root / "spec", data)
        monkeypatch.chdir(root)
        return root

    return make


def test_a_cell_without_layout_is_characterised_and_published(checkout, capsys):
    root = checkout(0.45)
    assert main(["characterise", "divider", "--workers", "2"]) == 0
    out = capsys.readouterr().out
    report = json.loads((root / "build" / "divider" / "characterise.json").read_text())
    assert report["pass"] and report["params"] == {"l_top": 20.0, "l_bot": 20.0, "w": 1.0, "name": "toy_divider", "kit_name": spec.current().kit_name}
    assert {r["view"] for r in report["rows"]} == {"schematic"} and len(report["rows"]) == 3
    for r in report["rows"]:  # equal rppd segments: one half, whatever the resistor corner
        assert abs(r["value"] - 0.5) < 1e-3
    # one DC / AC ratio check per corner of the short set, each agreeing
    assert len(report["crosschecks"]) == 3 and {x["quantity"] for x in report["crosschecks"]} == {"ratio"}
    assert all(x["agree"] for x in report["crosschecks"])
    published = sorted(str(p.relative_to(root)) for p in (root / "docs").rglob("*.md")) + sorted(
        str(p.relative_to(root)) for p in (root / "views").rglob("*") if p.is_file())
    assert published == ["docs/datasheets/divider.md", "views/divider/toy_divider.cdl", "views/divider/toy_divider.params.yaml",
                         "views/divider/toy_divider.spice"]
    sheet = (root / "docs" / "datasheets" / "divider.md").read_text()
    assert "Schematic level only" in sheet and "divider.ratio" in sheet and "published: " in out


def test_a_cell_without_layout_has_no_signoff(checkout, capsys):
    checkout(0.45)
    assert main(["signoff", "divider"]) == 2
    assert "has no layout yet: `odemux characterise divider`" in capsys.readouterr().err


def test_a_miss_of_the_second_cell_fails_and_publishes_nothing(checkout, capsys):
    root = checkout(0.55)
    assert main(["characterise", "divider", "--workers", "1", "--params", str(_params(root))]) == 1
    out = capsys.readouterr().out
    assert "divider.ratio" in out and "MISSED" in out and not (root / "docs").exists() and not (root / "views").exists()
    assert len(list((root / "build").glob("divider.failed-*"))) == 1


def _params(root: Path) -> Path:
    path = root / "divider.yaml"
    path.write_text("l_top: 20.0\nl_bot: 20.0\n")
    return path


def test_a_spec_row_without_a_bench_and_a_bench_without_a_row_both_fail():
    from odemux.flow import check_rows

    flow, s = cell_flow("switch"), spec.current()
    both = {"switch.ron": 50.0, "switch.isolation": 80.0}
    checks, problems = check_rows(flow, s, [{"rows": both, "corner": "tt_typ_3.3V_27C", "view": "schematic"}])
    assert problems == [] and len(checks) == 2 and all(c.passed for c in checks)
    _, problems = check_rows(flow, s, [{"rows": {"switch.ron": 50.0}, "corner": "tt_typ_3.3V_27C", "view": "schematic"}])
    assert problems == ["switch.isolation: the spec row has no bench in cell 'switch'"]
    _, problems = check_rows(flow, s, [{"rows": dict(both, **{"switch.gain": 5.0}), "corner": "tt_typ_3.3V_27C", "view": "schematic"}])
    assert problems == [f"switch.gain: measured by cell 'switch' but not a row of {s.file}"]
