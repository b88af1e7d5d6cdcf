"""Planted layout faults through the sign-off a user runs: `odemux signoff switch --plant-fault KIND`.

Each fault ends with exit 1 and names its gate (DRC with the rule, LVS with the reason), the other
gates still pass, and the last good build and everything published are left as they were."""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from odemux.cells.base import FAULT_KINDS
from odemux.cells.switch.flow import FLOW
from odemux.signoff.faults import SPACING_CUT_NM, SPACING_RULES_NM
from odemux.spec import current

# kind -> (the gate's line on stdout, the gates that must still pass)
EXPECTED = {
    "short": ("FAIL: LVS: no match:", "DRC 0 errors, LVS NO MATCH, layout checks passed"),
    "open": ("FAIL: LVS: no match:", "DRC 0 errors, LVS NO MATCH, layout checks passed"),
    "spacing": ("FAIL: DRC: 1 errors {'M1.b': 1}", "DRC 1 errors, LVS match, layout checks passed"),
    "missized": ("FAIL: LVS: no match:", "DRC 0 errors, LVS NO MATCH, layout checks passed"),
}
PUBLISHED = ("docs/datasheets/switch.md", "views/switch/odemux_switch.cdl", "views/switch/odemux_switch.spice",
             "views/switch/odemux_switch.lef", "views/switch/odemux_switch.params.yaml")


def _published() -> dict[str, bytes]:
    root = current().root
    return {name: (root / name).read_bytes() for name in PUBLISHED}


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, tuple[subprocess.CompletedProcess, Path, bytes]]:
    """Every fault at once (one worker each), each in a build folder holding a last good build.
    Run without --no-publish: a faulted run must publish nothing on its own."""
    before = _published()
    started = {}
    for kind in FAULT_KINDS:
        build = tmp_path_factory.mktemp(f"build_{kind}")
        good = build / "switch" / "signoff.json"
        good.parent.mkdir()
        good.write_text('{"pass": true, "mode": "signoff"}\n')
        cmd = [sys.executable, "-m", "odemux", "signoff", "switch", "--plant-fault", kind, "--build", str(build), "--workers", "1"]
        started[kind] = (subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True),
                         build, good.read_bytes())
    done = {}
    for kind, (proc, build, good) in started.items():
        out, err = proc.communicate()
        done[kind] = (subprocess.CompletedProcess(proc.args, proc.returncode, out, err), build, good)
    assert _published() == before, "a run with a planted fault changed what the checkout publishes"
    return done


def test_every_kind_is_planted():
    assert set(EXPECTED) == set(FAULT_KINDS)


@pytest.mark.parametrize("kind", FAULT_KINDS)
def test_fault_fails_signoff_at_its_gate(runs, kind):
    proc, build, good = runs[kind]
    assert proc.returncode == 1, proc.stdout + proc.stderr
    gate, others = EXPECTED[kind]
    assert gate in proc.stdout and others in proc.stdout, proc.stdout
    assert f"planted fault {kind}:" in proc.stdout
    assert "stopped after the layout gates" in proc.stdout
    # the last good build is untouched; the faulted run is kept beside it and was never committed
    assert (build / "switch" / "signoff.json").read_bytes() == good
    (failed,) = build.glob(f"switch-fault-{kind}.failed-*")
    assert not (build / f"switch-fault-{kind}").exists()
    report = json.loads((failed / "signoff.json").read_text())
    assert report["pass"] is False and report["planted_fault"]["kind"] == kind and report["rows"] == []


def test_lvs_names_the_broken_device_or_net(runs):
    """The LVS reasons point at what was broken: the bridged and opened net, the mis-sized devices."""
    reasons = {kind: json.loads(next(runs[kind][1].glob(f"switch-fault-{kind}.failed-*/signoff.json")).read_text())["lvs"]["reasons"]
               for kind in ("short", "open", "missized")}
    short_a, short_b = FLOW.fault_sites.short
    assert any(f"layout={short_a},{short_b} " in r or f"layout={short_b},{short_a} " in r for r in reasons["short"]), reasons["short"]
    assert any(f"schematic={FLOW.fault_sites.open.upper()}: Mismatch" in r for r in reasons["open"]), reasons["open"]
    assert any("schematic=SERIES_P: Mismatch" in r for r in reasons["missized"]), reasons["missized"]
    assert not any("SHUNT" in r and "layout=(none)" in r for r in reasons["missized"]), "only the series devices were mis-sized"


def test_spacing_fault_sits_just_under_the_rule(runs):
    """The box is 5 nm under M1.b; on the rule (0 nm under) the same kit DRC passes (test_layout_drc)."""
    report = json.loads(next(runs["spacing"][1].glob("switch-fault-spacing.failed-*/signoff.json")).read_text())
    assert f"{SPACING_RULES_NM['Metal1'] - SPACING_CUT_NM} nm" in report["planted_fault"]["what"]
    assert report["drc"] == {"errors": 1, "by_rule": {"M1.b": 1}} and report["lvs"]["match"] is True


def test_fault_on_a_cell_without_layout_is_bad_input(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "ota", "--plant-fault", "short", "--build", str(tmp_path)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "has no layout yet" in proc.stderr
    proc = subprocess.run([sys.executable, "-m", "odemux", "signoff", "switch", "--plant-fault", "melt", "--build", str(tmp_path)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 2 and "--plant-fault" in proc.stderr and "short" in proc.stderr
    assert list(tmp_path.iterdir()) == []
