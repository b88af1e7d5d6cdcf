"""Nothing lost: a failing or interrupted run leaves the previous result, views/ and the datasheet
as they were; one run per cell at a time; ordinary file permissions; publishing only on a pass."""

from __future__ import annotations

import json
import os
import signal
import subprocess
import sys
import time
import uuid
from pathlib import Path

import pytest
import yaml

from odemux import datasheet, spec
from odemux.build import BuildRun, CellLock
from odemux.cli import main
from odemux.errors import RunBusyError, SetupError
from odemux.tools import file_mode

from conftest import write_spec_folder

CHECKOUT = spec.current().root
PARAMS = CHECKOUT / "views" / "switch" / "odemux_switch.params.yaml"
KEPT = "last good result\n"


def make_checkout(tmp: Path, edit_spec=None) -> Path:
    """A checkout of our own: the spec files (edited), a datasheet, views and a last good build."""
    root = tmp / "checkout"
    data = yaml.safe_load(spec.current().file.read_text())
    if edit_spec:
        edit_spec(data)
    write_spec_folder(root / "spec", data, spec.current().unmet_file.read_text())
    for kept in ("docs/datasheets/switch.md", "views/switch/odemux_switch.spice", "build/switch/signoff.json"):
        (root / kept).parent.mkdir(parents=True, exist_ok=True)
        (root / kept).write_text(KEPT)
    return root


def snapshot(root: Path) -> dict[str, str]:
    return {str(p.relative_to(root)): p.read_text() for p in (root / "docs").rglob("*") if p.is_file()} | {
        str(p.relative_to(root)): p.read_text() for p in (root / "views").rglob("*") if p.is_file()} | {
        "build/switch/signoff.json": (root / "build" / "switch" / "signoff.json").read_text()}


def _interrupts_as_a_terminal_sends_them() -> None:
    """In the child: SIGINT acted on, as in a shell's foreground job. A background job of a
    non-interactive shell (a CI script started with &) starts with SIGINT ignored, and Python then
    keeps ignoring it: the signal these tests send would be lost."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def odemux(args: list[str], cwd: Path, **popen) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-m", "odemux", *args], cwd=cwd, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=_interrupts_as_a_terminal_sends_them, **popen)


def tighten_isolation(data: dict) -> None:
    """A spec the signed-off switch misses: isolation 200 dB."""
    next(r for r in data["rows"] if r["name"] == "switch.isolation")["limit"] = 200


def test_a_failing_signoff_loses_nothing(tmp_path):
    """A complete sign-off that misses a row: exit 1, its folder kept as switch.failed-<stamp>;
    build/switch, views/ and the datasheet untouched; every file it wrote is 0644-like."""
    root = make_checkout(tmp_path, tighten_isolation)
    before = snapshot(root)
    mine = tmp_path / "my_switch.yaml"  # sizes of the user's own: a wider shunt
    mine.write_text(PARAMS.read_text().replace("w: 31.84", "w: 40.0"))
    proc = odemux(["signoff", "switch", "--params", str(mine), "--workers", "4"], cwd=root)
    out, err = proc.communicate()
    assert proc.returncode == 1, out + err
    assert snapshot(root) == before
    (failed,) = (root / "build").glob("switch.failed-*")
    assert not list((root / "build").glob("switch.running-*"))
    report = json.loads((failed / "signoff.json").read_text())
    assert report["pass"] is False and report["drc"]["errors"] == 0 and report["lvs"]["match"]
    assert report["params_given"] and report["params"] == yaml.safe_load(mine.read_text())  # exactly those sizes
    assert "shunt: W = 40 um" in report["sizing"]["report"] and "(given sizes, analysed as they are)" in report["sizing"]["report"]
    assert all("switch.isolation" in p for p in report["problems"]) and len(report["problems"]) == 6
    assert f"signoff FAIL: {failed / 'signoff.json'}" in out and "published:" not in out
    modes = {oct(p.stat().st_mode & 0o777) for p in failed.rglob("*") if p.is_file() and not p.is_symlink()}
    assert modes == {oct(file_mode())}, modes
    assert "step 8/10: benches" in err and "benches: 6/6 done" in err  # progress on stderr


def _tool_processes(mark: str) -> list[tuple[int, str]]:
    """Processes whose environment carries `mark`: the run, its workers and every tool they started."""
    found = []
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            if mark.encode() in Path(f"/proc/{pid}/environ").read_bytes():
                found.append((int(pid), Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode()))
        except OSError:
            continue
    return found


@pytest.mark.parametrize("during", ["run_drc.py", "bench.cir"], ids=["in_drc", "in_benches"])
def test_sigint_mid_signoff_stops_every_tool_and_keeps_the_last_result(tmp_path, during):
    """SIGINT while the kit's DRC (a Python runner with KLayout below it) or ngspice on pool
    workers is running: exit 130, no process of the run left, the last good build untouched."""
    root = make_checkout(tmp_path)
    before = snapshot(root)
    mark = f"ODEMUX_TEST_RUN={uuid.uuid4().hex}"
    env = dict(os.environ, ODEMUX_TEST_RUN=mark.split("=", 1)[1])
    proc = odemux(["signoff", "switch", "--params", str(PARAMS), "--workers", "2"], cwd=root, env=env)
    for _ in range(1200):  # polls of 0.1 s: long enough to reach the step on a loaded 2-core machine
        if any(during in cmd and pid != proc.pid for pid, cmd in _tool_processes(mark)):
            break
        if proc.poll() is not None:
            pytest.fail(f"the run ended before {during} ran: {proc.communicate()}")
        time.sleep(0.1)
    else:
        proc.kill()
        pytest.fail(f"{during} never started")
    proc.send_signal(signal.SIGINT)
    out, err = proc.communicate(timeout=120)
    assert proc.returncode == 130, out + err
    assert "odemux: interrupted" in err and "Traceback" not in err
    assert _tool_processes(mark) == [], "orphaned processes"
    assert snapshot(root) == before
    assert len(list((root / "build").glob("switch.failed-*"))) == 1
    assert not list((root / "build").glob("switch.running-*"))


def test_a_second_run_on_the_same_cell_is_refused_at_once(tmp_path, capsys):
    build = tmp_path / "build"
    with CellLock(build, "switch"):
        assert main(["signoff", "switch", "--build", str(build), "--params", str(PARAMS)]) == 2
        err = capsys.readouterr().err
        assert f"another odemux run (pid {os.getpid()}) is working on cell 'switch' in {build}" in err
        with pytest.raises(RunBusyError):
            CellLock(build, "switch").__enter__()
    assert sorted(p.name for p in build.iterdir()) == [".switch.lock"]
    with CellLock(build, "other_cell"):  # another cell is not held up
        pass


def test_the_lock_dies_with_its_process(tmp_path):
    build = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", (
        "import os, signal, sys; from pathlib import Path; from odemux.build import CellLock\n"
        f"CellLock(Path({str(build)!r}), 'switch').__enter__(); print('held', flush=True); sys.stdin.read()")],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    with pytest.raises(RunBusyError):
        CellLock(build, "switch").__enter__()
    holder.kill()
    holder.wait()
    with CellLock(build, "switch"):
        pass


def test_build_run_replaces_only_on_commit(tmp_path):
    target = tmp_path / "switch"
    target.mkdir()
    (target / "old.txt").write_text("old")
    with BuildRun(target) as run:
        (run.work / "new.txt").write_text("new")
    assert (target / "old.txt").read_text() == "old" and run.failed.name.startswith("switch.failed-")
    assert (run.failed / "new.txt").read_text() == "new"
    with pytest.raises(RuntimeError):
        with BuildRun(target) as run:
            raise RuntimeError("a tool broke")
    assert [p.name for p in target.iterdir()] == ["old.txt"] and run.failed.is_dir()
    with BuildRun(target) as run:
        (run.work / "new.txt").write_text("newer")
        run.commit()
    assert [p.name for p in target.iterdir()] == ["new.txt"] and run.failed is None
    assert sorted(p.name.split("-")[0] for p in tmp_path.iterdir()) == ["switch", "switch.failed", "switch.failed"]


def test_publish_only_a_passing_report(tmp_path, monkeypatch):
    root = make_checkout(tmp_path)
    monkeypatch.chdir(root)  # the checkout is found from the working folder
    run = tmp_path / "run"
    run.mkdir()
    for name in ("datasheet.md", "x.spice", "x.cdl", "lef/x.lef", "x.params.yaml"):
        (run / name).parent.mkdir(exist_ok=True)
        (run / name).write_text(f"new {name}\n")
    report = {"cell": "switch", "pass": True, "files": {"spice": "x.spice", "cdl": "x.cdl", "lef": "lef/x.lef", "params": "x.params.yaml"}}
    with spec.using(None):
        assert spec.current().root == root
        with pytest.raises(SetupError, match="a failing run publishes nothing"):
            datasheet.publish(dict(report, **{"pass": False}), run)
        assert snapshot(root)["docs/datasheets/switch.md"] == KEPT
        written = datasheet.publish(report, run)
    assert sorted(str(p.relative_to(root)) for p in written) == [
        "docs/datasheets/switch.md", "views/switch/x.cdl", "views/switch/x.lef", "views/switch/x.params.yaml", "views/switch/x.spice"]
    assert (root / "views" / "switch" / "x.lef").read_text() == "new lef/x.lef\n"
    assert {p.stat().st_mode & 0o777 for p in written} == {file_mode()}
