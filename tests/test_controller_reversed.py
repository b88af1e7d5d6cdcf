"""The slot order reversed (0 -> 3 -> 2 -> 1) in the generated RTL: a scratch copy of the cell's
generator with its rotation turned the other way, signed off by `odemux signoff controller` as a
user runs it. The order row fails at RTL, gate and transistor level (and nothing else does there),
and the channel's four-slot bench driven by the reversed controller fails the phase row."""

from __future__ import annotations

import json
import os
import subprocess
import sys

import pytest

from odemux.spec import current

from test_damage import scratch_source

GENERATOR = "cells/controller/cell.py"
ROTATION = 'f"    else        slot <= {{slot[{n - 2}:0], slot[{n - 1}]}};",'
REVERSED = 'f"    else        slot <= {{slot[0], slot[{n - 1}:1]}};",'
WORKERS = "4"


@pytest.fixture(scope="module")
def reversed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reversed")
    src = scratch_source(folder / "src", [(GENERATOR, ROTATION, REVERSED)])
    build = folder / "build"
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "controller", "--no-publish", "--build", str(build), "--workers", WORKERS],
                          cwd=current().root, env=dict(os.environ, PYTHONPATH=str(src)), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (failed,) = build.glob("controller.failed-*")
    return proc, json.loads((failed / "signoff.json").read_text()), failed


def test_the_signoff_of_the_reversed_rtl_fails(reversed_run):
    proc, report, folder = reversed_run
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "slot <= {slot[0], slot[3:1]};" in (folder / report["files"]["verilog"]).read_text()


def test_the_order_row_fails_at_every_level_and_only_it(reversed_run):
    proc, report, _ = reversed_run
    levels = {("ideal", "rtl"), ("ideal", "gate"), ("typ", "transistor"), ("slow", "transistor"), ("fast", "transistor")}
    order = {(r["corner"], r["view"]): r for r in report["rows"] if r["row"] == "controller.order_misses"}
    assert set(order) == levels and all(r["value"] == 8 and not r["pass"] for r in order.values())
    others = [r for r in report["rows"] if r["row"].startswith("controller.") and r["row"] != "controller.order_misses"]
    assert others and all(r["pass"] for r in others)
    assert report["lvs"]["match"] and report["drc"]["errors"] == 0


def test_the_channel_driven_by_the_reversed_controller_fails_the_phase_row(reversed_run):
    """Channel k is on in slot (4 - k) mod 4: channels 1, 2, 3 recover antennas 3, 2, 1 (90, 60 and
    30 deg after channel 0), errors of +60, 0 and -60 deg against k x 30."""
    proc, report, _ = reversed_run
    (phase,) = [r for r in report["rows"] if r["row"] == "channel.phase_error"]
    assert phase["view"] == "driven by the controller" and not phase["pass"] and phase["value"] == pytest.approx(60, abs=1)
    recovered = report["channel_driven"]["phase"]
    assert [round((p - recovered[0]) % 360) for p in recovered] == [0, 90, 60, 30]
    assert "FAIL: channel.phase_error at tt_typ_3.3V_27C (driven by the controller): missed" in proc.stdout
