"""The controller through `odemux signoff controller`: RTL and SDC from the spec, the OpenROAD flow,
the layout gates, OpenSTA, the routed netlist in iverilog, the transistor netlist in ngspice at the
three digital corners, the Liberty views against those benches, and the channel's four-slot bench
driven by the controller. These tests read that run, plant errors in copies of its Liberty, and
plant faults in copies of its GDS and CDL, each caught by `odemux verify controller`: a flip-flop
removed from the CDL, a key cell mis-sized, one transistor of a master cell just past (and just
inside) the LVS deck's tolerance, two ports swapped in the .SUBCKT line, a net opened and a net
shorted in the GDS, and a spacing cut just under its rule. The pristine copy passes."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import damage
from odemux.cells.controller import liberty_check
from odemux.cells.controller.cell import RingCounter
from odemux.signoff.klayout import KLAYOUT_RELATIVE_TOLERANCE
from odemux.spec import current

from conftest import signed_off

WORKERS = "4"
SAMPLE_ROWS = ("controller.one_hot_misses", "controller.order_misses", "controller.reset_misses")
CORNERS = ("typ", "slow", "fast")
VIEWS = current().root / "views" / "controller"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return signed_off(tmp_path_factory.mktemp("controller"), "controller", WORKERS)


def rows_of(report: dict, row: str) -> dict[tuple[str, str], dict]:
    return {(r["corner"], r["view"]): r for r in report["rows"] if r["row"] == row}


def test_every_row_met_at_every_level(run):
    report, _ = run
    assert report["pass"] and not report["problems"]
    for row in SAMPLE_ROWS:
        got = rows_of(report, row)
        assert set(got) == {("ideal", "rtl"), ("ideal", "gate"), *((c, "transistor") for c in CORNERS)}, row
        assert all(r["value"] == 0 and r["pass"] for r in got.values()), row
    for row in ("controller.setup_slack", "controller.hold_slack"):
        got = rows_of(report, row)
        assert set(got) == {("slow", "routed"), ("fast", "routed")} and all(r["value"] > 0 for r in got.values()), row
    got = rows_of(report, "controller.clk_to_out")
    assert set(got) == {(c, "transistor") for c in CORNERS} and all(0 < r["value"] < 5 for r in got.values())
    for row in ("channel.phase_error", "channel.switched_gain_error"):
        (only,) = rows_of(report, row).values()
        assert only["view"] == "driven by the controller" and only["pass"]


def test_the_layout_gates_pass_on_the_routed_block(run):
    report, folder = run
    assert report["drc"] == {"errors": 0, "by_rule": {}}
    assert report["lvs"]["match"] and report["lvs"]["flat"] and report["lvs"]["as_parent"]
    assert report["layout_check"]["pins, boundary, grid"]["pass"]
    assert report["size_um"] == {"width": 130.0, "height": 130.0, "area_um2": 16900.0}
    cdl = (folder / report["files"]["cdl"]).read_text()
    assert cdl.startswith('.INCLUDE "') and str(current().kit().stdcell_file("cdl")) in cdl.splitlines()[0]
    assert report["cells"]["sg13g2_dfrbpq_1"] == 4


def test_each_level_agrees_with_the_one_before(run):
    """The gate and transistor netlists sample exactly what the RTL does; OpenSTA's clock-to-output
    arrival agrees with the transistor bench's delay at each corner."""
    report, _ = run
    same = [x for x in report["crosschecks"] if x["quantity"] == "samples differing"]
    assert len(same) == 4 and all(x["bench"] == 0 and x["agree"] for x in same)
    for corner in CORNERS:
        t = report["transistor"][corner]
        assert t["clk_to_out_ns"] == pytest.approx(t["sta_arrival_ns"], rel=liberty_check.ARC_TOLERANCE)
    slow, fast = report["transistor"]["slow"]["clk_to_out_ns"], report["transistor"]["fast"]["clk_to_out_ns"]
    assert slow > 1.5 * fast  # the slow corner is the slow one


# ---------------------------------------------------------------------------------------------
# The Liberty views against simulation, and planted errors
# ---------------------------------------------------------------------------------------------


def view_text(folder: Path, report: dict, corner: str) -> str:
    return (folder / report["files"][f"liberty_{corner}"]).read_text()


def disagreements(text: str, report: dict, corner: str) -> list[str]:
    return [x["quantity"] for x in liberty_check.compare(text, report["top"], report["liberty_sims"][corner]) if not x["agree"]]


def scaled(text: str, pin: str, what: str, factor: float) -> str:
    """`text` with one entry of `pin` multiplied by `factor`: its capacitance, or the values of the
    first table of that kind (cell_rise, rise_transition, rise_constraint of a timing type...)."""
    start = text.index(f'pin("{pin}")')
    if what == "capacitance":
        m = re.compile(r"capacitance : ([0-9.]+);").search(text, start)
    else:
        head = text.index(what, start)
        m = re.compile(r'values\("([^"]+)"\)').search(text, head)
    numbers = ",".join(f"{float(v) * factor:.5f}" for v in m.group(1).split(","))
    return text[:m.start(1)] + numbers + text[m.end(1):]


def swapped_senses(text: str, pin: str) -> str:
    """`text` with the rise and fall tables of `pin`'s clock arc exchanged (delay and transition)."""
    start = text.index(f'pin("{pin}")')
    end = text.index('pin("', start + 5) if 'pin("' in text[start + 5:] else len(text)
    body = text[start:end]
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        body = body.replace(a, "@@").replace(b, a).replace("@@", b)
    return text[:start] + body + text[end:]


@pytest.mark.parametrize("corner", CORNERS)
def test_each_view_agrees_with_its_own_benches(run, corner):
    report, folder = run
    assert disagreements(view_text(folder, report, corner), report, corner) == []
    kinds = {re.sub(r" (sel\[\d\]|clk|rst_n).*$", "", x["quantity"]) for x in report["liberty"][CORNERS.index(corner)]["checks"]}
    assert kinds == {"capacitance", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "min_clock_tree_path cell_rise",
                     "min_clock_tree_path cell_fall", "max_clock_tree_path cell_rise", "max_clock_tree_path cell_fall",
                     "recovery_rising", "removal_rising"}


PLANTED_FACTORS = [
    ("clk", "capacitance"), ("rst_n", "capacitance"), ("sel[2]", "cell_rise"), ("sel[2]", "cell_fall"), ("sel[0]", "rise_transition"),
    ("sel[0]", "fall_transition"), ("rst_n", "recovery_rising"), ("rst_n", "removal_rising"),
    ("clk", "min_clock_tree_path"), ("clk", "max_clock_tree_path"),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin, what", PLANTED_FACTORS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_an_entry_at_a_factor_of_two_fails(run, corner, pin, what, factor):
    report, folder = run
    text = view_text(folder, report, corner)
    assert disagreements(scaled(text, pin, what, factor), report, corner) != []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["sel[0]", "sel[3]"])
def test_an_arc_with_rise_and_fall_exchanged_fails(run, corner, pin):
    report, folder = run
    assert any(pin in q for q in disagreements(swapped_senses(view_text(folder, report, corner), pin), report, corner))


@pytest.mark.parametrize("corner, other", [("slow", "fast"), ("fast", "slow"), ("slow", "typ"), ("typ", "fast")])
def test_another_corners_view_in_a_corners_place_fails(run, corner, other):
    """min for max: the fast corner's figures where the slow corner's belong, and the reverse."""
    report, folder = run
    assert disagreements(view_text(folder, report, other), report, corner) != []


def test_recovery_and_removal_exchanged_fail(run):
    report, folder = run
    text = view_text(folder, report, "slow")
    swapped = text.replace("timing_type : recovery_rising", "@@").replace("timing_type : removal_rising", "timing_type : recovery_rising")
    swapped = swapped.replace("@@", "timing_type : removal_rising")
    assert {"recovery_rising rst_n", "removal_rising rst_n (negated)"} <= set(disagreements(swapped, report, "slow"))


# ---------------------------------------------------------------------------------------------
# What a passing sign-off publishes
# ---------------------------------------------------------------------------------------------


def test_the_committed_views_are_what_the_signoff_writes(run):
    """views/controller/ and the datasheet hold what a passing `make signoff CELL=controller` writes."""
    from odemux import datasheet

    report, folder = run
    targets = datasheet.targets(report)
    assert set(targets) == {"datasheet", "plot_rotation", "verilog", "netlist", "sdc", "cdl", "lef", "params",
                            "liberty_typ", "liberty_slow", "liberty_fast"}
    for key, committed in targets.items():
        source = folder / ("datasheet.md" if key == "datasheet" else report["files"][key])
        assert committed.read_bytes() == source.read_bytes(), f"{committed} is stale: run `make signoff CELL=controller` and commit"
    sheet = targets["datasheet"].read_text()
    for text in ("## Timing (OpenSTA", "## Liberty views against transistor-level simulation", "## The channel driven by the controller",
                 "![rotation](controller_rotation.png)", "Not run on the controller: Magic's DRC"):
        assert text in sheet


# ---------------------------------------------------------------------------------------------
# Each tolerance just past and just inside, one entry among many
# ---------------------------------------------------------------------------------------------


def set_entry(text: str, pin: str, what: str, value: float) -> str:
    """`text` with one entry of `pin` set to `value`: its capacitance, or every value of the first
    table of kind `what` after the pin's head (a one-point table: the clock tree, the constraints)."""
    start = text.index(f'pin("{pin}")')
    if what == "capacitance":
        m = re.compile(r"capacitance : ([0-9.]+);").search(text, start)
        return text[:m.start(1)] + f"{value:.9f}" + text[m.end(1):]
    head = text.index(what, start)
    m = re.compile(r'values\("([^"]+)"\)').search(text, head)
    values = m.group(1).split(",")
    values[-1] = f"{value:.9f}"
    return text[:m.start(1)] + ",".join(values) + text[m.end(1):]


EDGE = 1e-4  # relative: how far past or inside a tolerance the planted entry sits


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("pin, what, tolerance", [("clk", "capacitance", liberty_check.PIN_CAP_TOLERANCE),
                                                  ("sel[1]", "cell_fall", liberty_check.ARC_TOLERANCE),
                                                  ("sel[3]", "rise_transition", liberty_check.ARC_TOLERANCE)])
def test_one_entry_just_past_its_tolerance_fails_and_just_inside_passes(run, side, pin, what, tolerance):
    report, folder = run
    sims = report["liberty_sims"]["slow"]
    if what == "capacitance":
        simulated = sims["pin_cap"][pin]
    else:
        sense = "rise" if "rise" in what else "fall"
        simulated = sims["arcs"][pin][sense][0 if what.startswith("cell") else 1]
    text = view_text(folder, report, "slow")
    # the tolerance is relative to the view's entry: |simulated / entry - 1| = t at entry = simulated / (1 - side t)
    past = set_entry(text, pin, what, simulated / (1 - side * tolerance * (1 + EDGE)))
    inside = set_entry(text, pin, what, simulated / (1 - side * tolerance * (1 - EDGE)))
    assert disagreements(past, report, "slow") == [f"{what} {pin}"]
    assert disagreements(inside, report, "slow") == []


@pytest.mark.parametrize("kind, sense", [("min_clock_tree_path", "rise"), ("max_clock_tree_path", "fall")])
@pytest.mark.parametrize("side", [+1, -1])
def test_the_clock_tree_just_past_its_tolerance_fails(run, kind, sense, side):
    report, folder = run
    least, greatest = report["liberty_sims"]["typ"]["clock_tree"][sense]
    simulated = least if kind.startswith("min") else greatest
    text = view_text(folder, report, "typ")
    start = text.index(f"timing_type : {kind}")
    head = text.index(f"cell_{sense}", start)
    tol = liberty_check.CLOCK_TREE_TOLERANCE

    def planted(value):
        m = re.compile(r'values\("([^"]+)"\)').search(text, head)
        return text[:m.start(1)] + f"{value:.9f}" + text[m.end(1):]

    assert disagreements(planted(simulated / (1 - side * tol * (1 + EDGE))), report, "typ") == [f"{kind} cell_{sense}"]
    assert disagreements(planted(simulated / (1 - side * tol * (1 - EDGE))), report, "typ") == []


@pytest.mark.parametrize("corner", CORNERS)
def test_recovery_and_removal_just_past_each_end_of_their_window(run, corner):
    """Recovery: from RESET_COVER_NS under the boundary to its reach over it; removal (negated):
    from its reach under the boundary to RESET_COVER_NS over it."""
    report, folder = run
    sims = report["liberty_sims"][corner]["reset"]
    text = view_text(folder, report, corner)
    cover, eps = liberty_check.RESET_COVER_NS, 1e-5
    for kind, boundary, quantity, sign in (("recovery_rising", sims["moves_from"], "recovery_rising rst_n", 1),
                                          ("removal_rising", sims["holds_up_to"], "removal_rising rst_n (negated)", -1)):
        reach = liberty_check.RESET_REACH_NS + liberty_check.RESET_REACH_SHARE * abs(boundary)
        low, high = (boundary - cover, boundary + reach) if sign > 0 else (boundary - reach, boundary + cover)
        for value, agree in ((low - eps, False), (low + eps, True), (high - eps, True), (high + eps, False)):
            planted = set_entry(text, "rst_n", kind, sign * value)
            assert (quantity not in disagreements(planted, report, corner)) == agree, (kind, value)


# ---------------------------------------------------------------------------------------------
# The slack rows just past each side, through OpenSTA on the routed block
# ---------------------------------------------------------------------------------------------


@pytest.mark.parametrize("which, corner", [("setup", "slow"), ("hold", "fast")])
def test_a_constraint_just_past_the_slack_fails_and_just_inside_passes(run, tmp_path, which, corner):
    """The SDC copy tightened by the measured slack plus or minus 5 ps: the output delay (setup), the
    hold uncertainty (hold). OpenSTA then reads a slack of -5 ps (the row fails) or +5 ps (met)."""
    from odemux.digital import sta
    from odemux.spec import check

    report, folder = run
    top, files = report["top"], report["files"]
    slack = report["sta"][corner][f"{which}_slack"]
    text = (folder / files["sdc"]).read_text()
    outputs = tuple(f"sel[{k}]" for k in range(4))
    liberty = current().kit().stdcell_file("lib", current().digital.corners[corner].liberty)
    row = current().rows[f"controller.{which}_slack"]
    for shift, met in ((slack - 0.005, True), (slack + 0.005, False)):
        if which == "setup":
            delay = float(re.search(r"set_output_delay (\S+)", text).group(1))
            edited = text.replace(f"set_output_delay {delay:g}", f"set_output_delay {delay + shift:.6f}")
        else:
            edited = text + f"set_clock_uncertainty -hold {current().digital.clock_uncertainty + shift:.6f} [get_clocks clk]\n"
        sdc = tmp_path / f"{which}_{met}.sdc"
        sdc.write_text(edited)
        timing = sta.run(top, folder / files["netlist"], folder / files["spef"], sdc, liberty, outputs, f"m_{met}", tmp_path / f"sta_{met}",
                         current().kit())
        value = timing.setup_slack if which == "setup" else timing.hold_slack
        assert value == pytest.approx(0.005 if met else -0.005, abs=0.0015)
        assert check(row, value, corner, "routed").passed == met


# ---------------------------------------------------------------------------------------------
# Faults in copies of the routed block, through `odemux verify controller`
# ---------------------------------------------------------------------------------------------

TOP = RingCounter().name
MASTER = "sg13g2_dfrbpq_1"
MASTER_CARD = "MN11"  # a transistor of the flip-flop master: w=420.00n


@pytest.fixture(scope="module")
def routed(run) -> tuple[Path, Path]:
    """The signed-off block's GDS and CDL."""
    report, folder = run
    return folder / report["files"]["gds"], folder / report["files"]["cdl"]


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
