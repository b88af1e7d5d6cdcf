"""Faults planted in copies of the routed controller, each caught by `odemux verify controller`:
a flip-flop removed from the CDL, a key cell mis-sized in the CDL, one transistor of a master cell
just past (and just inside) the LVS deck's tolerance, two ports swapped in the .SUBCKT line, a net
opened and a net shorted in the GDS, and a spacing cut just under its rule. The pristine copy passes."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import damage
from odemux.cells.controller.cell import RingCounter
from odemux.digital import orfs
from odemux.signoff.klayout import KLAYOUT_RELATIVE_TOLERANCE
from odemux.spec import current

TOP = RingCounter().name
MASTER = "sg13g2_dfrbpq_1"
MASTER_CARD = "MN11"  # a transistor of the flip-flop master: w=420.00n


@pytest.fixture(scope="module")
def routed(tmp_path_factory) -> tuple[Path, Path]:
    """The controller as the flow builds it from the spec: (GDS, CDL)."""
    from odemux.cells.controller.cell import sdc

    spec = current()
    folder = tmp_path_factory.mktemp("controller_routed")
    cell = RingCounter()
    rtl = folder / f"{TOP}.v"
    rtl.write_text(cell.verilog())
    constraints = folder / f"{TOP}.sdc"
    constraints.write_text(sdc(cell, spec.digital, spec.multiplex))
    d = spec.digital
    built = orfs.implement(TOP, rtl, constraints, spec.kit(), (d.die_width, d.die_height, d.core_margin),
                           d.corners[d.synthesis].liberty, d.hold_margin, folder / "flow")
    cdl, _ = orfs.write_views(built.odb, TOP, spec.kit(), folder)
    return built.gds, cdl


def verify(gds: Path, cdl: Path, build: Path) -> subprocess.CompletedProcess:
    """`odemux verify controller` as a user runs it, in a fresh build folder."""
    return subprocess.run([sys.executable, "-m", "odemux", "verify", "controller", "--gds", str(gds), "--cdl", str(cdl), "--build", str(build)],
                          cwd=current().root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def masters_copy(folder: Path, change: float | None) -> Path:
    """A copy of the kit's cell CDL with MASTER_CARD of MASTER's width scaled by (1 + change)."""
    text = current().kit().stdcell_file("cdl").read_text()
    start = text.index(f".SUBCKT {MASTER} ")
    m = re.compile(rf"^{MASTER_CARD} .* w=([0-9.]+)n", re.M).search(text, start)
    if change is not None:
        text = text[:m.start(1)] + f"{float(m.group(1)) * (1 + change):.6f}" + text[m.end(1):]
    out = folder / "masters.cdl"
    out.write_text(text)
    return out


def cdl_with(cdl: Path, folder: Path, edit, masters: Path | None = None) -> Path:
    text = cdl.read_text()
    if masters is not None:
        text = re.sub(r'^\.INCLUDE "[^"]+"', f'.INCLUDE "{masters}"', text, count=1, flags=re.M)
    out = folder / f"{TOP}.cdl"
    out.write_text(edit(text))
    return out


def cards(text: str) -> list[tuple[int, int]]:
    """(start, end) of each element card with its + continuation lines."""
    spans = [m.start() for m in re.finditer(r"^X", text, re.M)]
    ends = [re.compile(r"^(?!\+)", re.M).search(text, s + 1).start() for s in spans]
    return list(zip(spans, ends))


def without_a_flip_flop(text: str) -> str:
    start, end = next((s, e) for s, e in cards(text) if MASTER in text[s:e])
    return text[:start] + text[end:]


def one_cell_missized(text: str) -> str:
    start, end = next((s, e) for s, e in cards(text) if "sg13g2_buf_1" in text[s:e])
    return text[:start] + text[start:end].replace("sg13g2_buf_1", "sg13g2_buf_2") + text[end:]


def ports_swapped(text: str) -> str:
    head = re.search(rf"^\.SUBCKT {TOP} (.*)$", text, re.M)
    ports = head.group(1).split()
    i, j = ports.index("sel[0]"), ports.index("sel[1]")
    ports[i], ports[j] = ports[j], ports[i]
    return text[:head.start(1)] + " ".join(ports) + text[head.end(1):]


def opened_at_pin(gds: Path, out: Path, label: str) -> Path:
    """The routed wire cut where it leaves the pin `label`: Metal3 cleared over a 0.5 um band just
    inside the pin shape, across the wire."""
    box = damage.pin_shape(gds, TOP, label)
    layout = db.Layout()
    layout.read(str(gds))
    die = layout.cell(TOP).bbox()
    band = 500
    if box.left <= die.left or box.right >= die.right:  # a pin on a left or right edge: the wire runs in x
        x = box.right if box.left <= die.left else box.left - band
        cut = db.Box(x, box.bottom - band, x + band, box.top + band)
    else:
        y = box.top if box.bottom <= die.bottom else box.bottom - band
        cut = db.Box(box.left - band, y, box.right + band, y + band)
    return damage.cut(gds, out, "Metal3", cut, top=TOP)


CDL_FAULTS = {"flip_flop_removed": without_a_flip_flop, "key_cell_missized": one_cell_missized, "ports_swapped": ports_swapped}


def test_the_pristine_copy_passes_with_a_master_just_inside_the_tolerance(routed, tmp_path):
    gds, cdl = routed
    masters = masters_copy(tmp_path, 0.5 * KLAYOUT_RELATIVE_TOLERANCE)
    proc = verify(gds, cdl_with(cdl, tmp_path, lambda t: t, masters), tmp_path / "build")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "DRC 0 errors, LVS match (flat: match; as its parent sees it: match)" in proc.stdout


def test_a_master_transistor_just_past_the_tolerance_fails_lvs_alone(routed, tmp_path):
    gds, cdl = routed
    masters = masters_copy(tmp_path, 2 * KLAYOUT_RELATIVE_TOLERANCE)
    proc = verify(gds, cdl_with(cdl, tmp_path, lambda t: t, masters), tmp_path / "build")
    assert proc.returncode == 1 and "FAIL: LVS: no match:" in proc.stdout and "FAIL: DRC" not in proc.stdout, proc.stdout


@pytest.mark.parametrize("fault", sorted(CDL_FAULTS))
def test_a_cdl_fault_fails_lvs_alone(routed, tmp_path, fault):
    gds, cdl = routed
    proc = verify(gds, cdl_with(cdl, tmp_path, CDL_FAULTS[fault]), tmp_path / "build")
    assert proc.returncode == 1 and "FAIL: LVS: no match:" in proc.stdout and "FAIL: DRC" not in proc.stdout, proc.stdout
    if fault == "ports_swapped":  # a flat top cell pairs its pins by name: only the parent's view sees the swap
        assert "flat: match; as its parent sees it: NO MATCH" in proc.stdout


def test_a_net_opened_in_the_gds_fails_lvs(routed, tmp_path):
    gds, cdl = routed
    out = opened_at_pin(gds, tmp_path / f"{TOP}.gds", "sel[1]")
    proc = verify(out, cdl, tmp_path / "build")
    assert proc.returncode == 1 and "FAIL: LVS: no match:" in proc.stdout, proc.stdout


def test_two_nets_shorted_in_the_gds_fail_lvs(routed, tmp_path):
    gds, cdl = routed
    out = damage.short_nets(gds, tmp_path / f"{TOP}.gds", "sel[2]", "sel[3]", top=TOP)
    proc = verify(out, cdl, tmp_path / "build")
    assert proc.returncode == 1 and "FAIL: LVS: no match:" in proc.stdout, proc.stdout


def test_a_spacing_cut_just_under_its_rule_fails_drc_alone(routed, tmp_path):
    gds, cdl = routed
    space = (damage.SPACING_RULES_NM["Metal1"] - damage.SPACING_CUT_NM) / 1000
    out = damage.metal_spacing(gds, tmp_path / f"{TOP}.gds", "Metal1", space_um=space, top=TOP)
    proc = verify(out, cdl, tmp_path / "build")
    assert proc.returncode == 1 and "FAIL: DRC: 1 errors {'M1.b': 1}" in proc.stdout and "FAIL: LVS" not in proc.stdout, proc.stdout
