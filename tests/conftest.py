"""Shared fixtures: the signed-off switch cell and its layout, built once per test module."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from odemux.cells.switch import SwitchPair
from odemux.cells.switch.layout import write_gds
from odemux.cells.registry import cell_flow
from odemux.flow import size_and_draw
from odemux.spec import current
from odemux.kit import tech
from odemux.tools import write_atomic


def build_layout(cell: SwitchPair, folder: Path) -> tuple[Path, Path]:
    """GDS and CDL of `cell` in `folder`."""
    gds = write_gds(cell, folder / f"{cell.name}.gds")
    cdl = write_atomic(folder / f"{cell.name}.cdl", cell.cdl())
    return gds, cdl


@pytest.fixture(scope="module")
def main_cell(tmp_path_factory) -> SwitchPair:
    """The product: sized by hand analysis and corrected once by its own layout's extraction."""
    return size_and_draw(cell_flow("switch"), tmp_path_factory.mktemp("main"), current().kit(), workers=2)[0].cell


@pytest.fixture(scope="module")
def built(main_cell, tmp_path_factory) -> tuple[Path, Path]:
    return build_layout(main_cell, tmp_path_factory.mktemp("switch_layout"))


def edited_gds(gds: Path, out: Path, edit) -> Path:
    layout = kdb.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cell())
    layout.write(str(out))
    return out


def drop_label(name: str):
    def edit(layout, top):
        shapes = top.shapes(layout.layer(8, tech.LABEL_DATATYPE))
        keep = [s.text for s in shapes.each() if s.is_text() and s.text.string != name]
        assert len(keep) == shapes.size() - 1
        shapes.clear()
        for t in keep:
            shapes.insert(t)

    return edit


CHECKOUT_BRIEF = current().brief.file  # read before a test leaves the checkout


def write_spec_folder(folder: Path, data: dict | str, unmet: str = "unmet: []\n") -> Path:
    """A spec file of our own in `folder` (a mapping is dumped as YAML), with its unmet list and the
    checkout's ledger beside it, as --spec reads them; returns the spec file."""
    import shutil

    import yaml

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "odemux.yaml"
    path.write_text(data if isinstance(data, str) else yaml.safe_dump(data, sort_keys=False))
    (folder / "unmet.yaml").write_text(unmet)
    shutil.copy(CHECKOUT_BRIEF, folder / "ledger.yaml")
    return path


def assert_published_current(report: dict, folder: Path, plots: set[str]) -> dict[str, Path]:
    """What a passing run of the report's cell publishes is what the checkout holds (datasheet, the
    plots named, spice, CDL, params, and the LEF of a laid-out cell); returns the targets."""
    from odemux import datasheet

    targets = datasheet.targets(report)
    assert set(targets) == {"datasheet", "spice", "cdl", "params", *plots, *(["lef"] if "lef" in report["files"] else [])}
    assert targets["datasheet"] == current().root / "docs" / "datasheets" / f"{report['cell']}.md"
    sources = {"datasheet": folder / "datasheet.md", **{k: folder / report["files"][k] for k in targets if k != "datasheet"}}
    for key, committed in targets.items():
        assert committed.read_bytes() == sources[key].read_bytes(), f"{committed} is stale: run `make {report['mode']} CELL={report['cell']}` and commit"
    for key in plots:
        assert targets[key].parent == targets["datasheet"].parent and targets[key].stat().st_size < 100_000
    return targets


def signed_off(build: Path, cell: str, workers: str, *options: str) -> tuple[dict, Path]:
    """`odemux signoff CELL` into `build` (nothing published), which must pass: (report, folder)."""
    import json

    from odemux.cli import main

    code = main(["signoff", cell, "--build", str(build), "--workers", workers, "--no-publish", *options])
    folder = build / cell
    report = json.loads((folder / "signoff.json").read_text())
    assert code == 0, report["problems"]
    return report, folder
