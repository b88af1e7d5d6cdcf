"""Running tools: a missing tool is a clear error that names it and leaves no half-written result
behind; an interrupt never leaves a tool running."""

import os
import signal
import subprocess

import pytest

from odemux.cells.common import Mos
from odemux.cells.switch import PINS, SwitchPair
from odemux.cells.switch.layout import write_gds
from odemux.errors import ToolMissingError
from odemux.spec import current
from odemux.sim.ngspice import run_deck
from odemux.signoff.magic import extract
from odemux.tools import write_atomic

CELL = SwitchPair(series=Mos(40.0, 0.45, 4), shunt=Mos(4.0, 0.45, 2))


@pytest.fixture
def no_tools(tmp_path, monkeypatch):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def test_missing_ngspice(no_tools, tmp_path):
    with pytest.raises(ToolMissingError, match="'ngspice'"):
        run_deck("* nothing\n.end\n", tmp_path / "run", current().kit())
    assert not (tmp_path / "run").exists()


def test_missing_klayout(no_tools, tmp_path):
    out = tmp_path / "gds" / "cell.gds"
    with pytest.raises(ToolMissingError, match="'klayout'"):
        write_gds(CELL, out)
    assert list(out.parent.iterdir()) == []


def test_missing_magic(no_tools, tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    with pytest.raises(ToolMissingError, match="'magic'"):
        extract(gds, CELL.name, tmp_path / "ext", current().kit(), "nominal", PINS)
    assert not list((tmp_path / "ext").glob("*.spice"))


def test_write_atomic_leaves_only_the_file(tmp_path):
    write_atomic(tmp_path / "a" / "x.txt", "one")
    write_atomic(tmp_path / "a" / "x.txt", "two")
    assert [p.name for p in (tmp_path / "a").iterdir()] == ["x.txt"] and (tmp_path / "a" / "x.txt").read_text() == "two"


def test_missing_input_file_names_the_field(tmp_path):
    from odemux.errors import InputFileError
    import damage
    from odemux.signoff import check_layout, drc, lvs

    missing = tmp_path / "nothing_here.gds"
    calls = [
        lambda: drc(missing, "top", tmp_path / "drc", current().kit()),
        lambda: lvs(missing, missing, "top", tmp_path / "lvs", current().kit()),
        lambda: check_layout(missing, "top", PINS),
        lambda: damage.short_nets(missing, tmp_path / "out.gds", "inp", "vss"),
    ]
    for call in calls:
        with pytest.raises(InputFileError, match="gds = .*nothing_here.gds"):
            call()
    assert not (tmp_path / "out.gds").exists()


def test_an_interrupt_while_a_tool_starts_still_stops_the_tool(tmp_path, monkeypatch):
    """SIGINT arriving inside Popen (the tool started, its handle not yet returned): the interrupt
    goes on once the handle exists, and the tool's whole group is killed, not orphaned."""
    from odemux import tools

    started = []

    def popen_then_interrupt(*args, **kwargs):
        proc = real_popen(*args, **kwargs)
        started.append(proc)
        os.kill(os.getpid(), signal.SIGINT)  # lands before Popen hands the process back
        return proc

    real_popen = subprocess.Popen
    monkeypatch.setattr(tools.subprocess, "Popen", popen_then_interrupt)
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)  # as in the command line, whatever the test runner set
    try:
        with pytest.raises(KeyboardInterrupt):
            tools.run_tool(["sleep", "30"], tmp_path, current().kit(), "sleep.log")
        assert signal.getsignal(signal.SIGINT) is signal.default_int_handler  # the handler is back
    finally:
        signal.signal(signal.SIGINT, previous)
    (proc,) = started
    assert proc.returncode == -signal.SIGKILL  # killed and reaped by run_tool
