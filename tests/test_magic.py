"""Magic extraction and LEF (odemux.signoff.magic) on a real SwitchPair layout, and the OTA's
extraction (its rppd) at the published sizes."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from odemux.cells.common import Mos, from_params
from odemux.cells.ota import benches as ota_benches
from odemux.cells.ota.cell import PINS as OTA_PINS
from odemux.cells.ota.cell import MillerOta
from odemux.cells.switch import PINS, SwitchPair
from odemux.cells.switch.flow import FLOW
from odemux.cells.switch.sizing import characterize
from odemux.errors import ParameterError, ToolFailedError
from odemux.spec import current
from odemux.signoff import magic
from odemux.sim.ngspice import run_deck

KIT = current().kit()
VARIANTS = ("nominal", "hrhc", "lrlc")


def _draw(tmp: Path) -> tuple[Path, SwitchPair]:
    from odemux.cells.switch.layout import write_gds

    cell = SwitchPair(series=Mos(160.0, 0.45, 16), shunt=Mos(20.0, 0.45, 4))
    return write_gds(cell, tmp / f"{cell.name}.gds"), cell


@pytest.fixture(scope="module")
def layout(tmp_path_factory) -> tuple[Path, SwitchPair]:
    return _draw(tmp_path_factory.mktemp("switch_gds"))


@pytest.fixture(scope="module")
def extracted(layout, tmp_path_factory) -> dict[str, str]:
    """RC variant -> extracted netlist with extresist; key 'lumped' -> nominal, C only."""
    gds, cell = layout
    run = tmp_path_factory.mktemp("pex")
    out = {v: magic.extract(gds, cell.name, run, KIT, v, PINS).read_text() for v in VARIANTS}
    out["lumped"] = magic.extract(gds, cell.name, run / "lumped", KIT, "nominal", PINS, resistance=False).read_text()
    return out


# ---- extraction -------------------------------------------------------------------------------


def test_subckt_has_the_given_ports_in_order(layout, extracted, tmp_path):
    gds, cell = layout
    for text in extracted.values():
        assert magic.subckt_ports(text, cell.name) == PINS
    # Another order is honoured too (the header is rewritten, not left as Magic wrote it).
    backwards = tuple(reversed(PINS))
    text = magic.extract(gds, cell.name, tmp_path, KIT, "nominal", backwards, resistance=False).read_text()
    assert magic.subckt_ports(text, cell.name) == backwards


def test_devices_keep_schematic_w_and_l(layout, extracted):
    _, cell = layout
    for variant, text in extracted.items():
        merged = magic.merged_devices(text)
        assert len(merged) == 4, (variant, merged)
        for name, d, g, s, b, mos in cell.devices():
            match = [m for m in merged if m.gate == g and m.bulk == b and m.channel == frozenset((d, s))]
            assert len(match) == 1, (variant, name, merged)
            m = match[0]
            assert m.model == KIT.nmos_hv.model
            assert m.w_total == pytest.approx(mos.w, rel=1e-6), (variant, name)
            assert m.lengths == (pytest.approx(mos.l, rel=1e-6),), (variant, name)
            assert m.fingers == mos.ng, (variant, name)


def test_rc_variants_change_the_parasitics(extracted):
    nom, hi, lo = (magic.parasitics(extracted[v]) for v in VARIANTS)
    assert nom.n_c > 10 and nom.n_r > 10  # capacitances and extresist's resistors are there
    assert hi.c_total > nom.c_total > lo.c_total
    assert hi.c_total > 1.05 * lo.c_total
    assert hi.r_total > nom.r_total > lo.r_total


def test_extresist_keeps_the_lumped_total_capacitance(extracted):
    lumped = magic.parasitics(extracted["lumped"])
    assert lumped.n_r == 0 and lumped.c_total > 0
    assert magic.parasitics(extracted["nominal"]).c_total == pytest.approx(lumped.c_total, rel=1e-3)
    assert "FLOATING" not in extracted["nominal"]


def _caps(netlist: str) -> dict[frozenset, float]:
    out: dict[frozenset, float] = {}
    for line in netlist.splitlines():
        if line.startswith("C"):
            words = line.split()
            key = frozenset(words[1:3])
            out[key] = out.get(key, 0.0) + magic.spice_number(words[3])
    return out


def test_fix_extresist_caps_spreads_ground_c_and_keeps_coupling():
    # Shape of Magic's output for one net `d` (coupled to `g`, substrate node `s`): extresist adds
    # the coupling C (60 aF) again as d.t0->s (40 aF) plus 20 aF on the main node's ground C.
    lumped = "C0 g d 0.06f\nC1 d s 0.12f\n"
    rc = "C0 g d 0.06f\nR0 d d.t0 5\nC1 d s 0.14f\nC4 d.t0 s 0.04f $ **FLOATING\n"
    caps = _caps(magic.fix_extresist_caps(rc, lumped, "s"))
    assert caps[frozenset(("g", "d"))] == pytest.approx(0.06e-15)  # the coupling, once
    assert caps[frozenset(("d", "s"))] + caps[frozenset(("d.t0", "s"))] == pytest.approx(0.12e-15)  # the lumped ground C, no more
    assert caps[frozenset(("d.t0", "s"))] == pytest.approx(0.12e-15 * 0.04 / 0.06)  # in extresist's proportions
    assert len(caps) == 3


def test_fix_extresist_caps_restores_coupling_extresist_dropped():
    # Shape of Magic's output for an unlabelled net `a_1#` split into pieces a_1.t0 and a_1.n0:
    # no node of its own name is left, and its coupling to `g` (90 aF) was dropped, its share put
    # on the pieces' ground C. The coupling comes back once, on its heavier piece.
    lumped = "C0 g a_1# 0.09f\nC1 a_1# s 0.30f\nC2 g s 0.05f\n"
    rc = "R0 a_1.t0 a_1.n0 3\nC1 a_1.t0 s 0.30f $ **FLOATING\nC2 a_1.n0 s 0.09f $ **FLOATING\nC3 g s 0.05f\n.ends\n"
    fixed = magic.fix_extresist_caps(rc, lumped, "s")
    caps = _caps(fixed)
    assert caps[frozenset(("g", "a_1.t0"))] == pytest.approx(0.09e-15)
    assert caps[frozenset(("a_1.t0", "s"))] == pytest.approx(0.30e-15 * 0.30 / 0.39)
    assert caps[frozenset(("a_1.n0", "s"))] == pytest.approx(0.30e-15 * 0.09 / 0.39)
    assert caps[frozenset(("g", "s"))] == pytest.approx(0.05e-15)
    assert fixed.rstrip().endswith(".ends") and "R0 a_1.t0 a_1.n0 3" in fixed


def test_extracted_netlist_runs_and_conducts_like_the_schematic(layout, extracted, tmp_path):
    _, cell = layout
    # Tight tolerances: the 10 uA drop is only ~0.25 mV.
    deck = f"""* Ron of both legs: en on, 10 uA pulled out of each output
.lib cornerMOShv.lib mos_tt
.option num_threads=1
.option reltol=1e-6 vntol=1e-10 abstol=1e-15
.include dut.spice
Vinp inp 0 DC 1.65
Vinn inn 0 DC 1.65
Ven en 0 DC 3.3
Venb en_b 0 DC 0
Ip outp 0 DC 10u
In outn 0 DC 10u
Xdut inp inn outp outn en en_b 0 {cell.name}
.control
op
let ronp = (v(inp) - v(outp)) / 10u
let ronn = (v(inn) - v(outn)) / 10u
echo RESULT ronp $&ronp
echo RESULT ronn $&ronn
quit
.endc
.end
"""
    sch = run_deck(deck, tmp_path / "sch", KIT, {"dut.spice": cell.spice()})
    lumped = run_deck(deck, tmp_path / "lumped", KIT, {"dut.spice": extracted["lumped"]})
    ron = {v: run_deck(deck, tmp_path / f"ext_{v}", KIT, {"dut.spice": extracted[v]}) for v in VARIANTS}
    # the hand law rds = 1/(KP (W/L) Vov) on the series device characterised at this bias
    hand = characterize(KIT, current().corner("tt_typ_3.3V_27C"), 1.65, cell.series.l, tmp_path / "char").ron(cell.series)
    for leg in ("ronp", "ronn"):
        assert sch[leg] == pytest.approx(hand, rel=0.03)
        # Same devices: without wiring resistance the extracted cell conducts like the schematic.
        assert lumped[leg] == pytest.approx(sch[leg], rel=1e-3)
        # Wiring only adds resistance, more in the high-R variant; it must not dominate the channel.
        assert sch[leg] < ron["lrlc"][leg] < ron["nominal"][leg] < ron["hrhc"][leg] < 1.5 * sch[leg], leg


def test_unknown_variant_names_the_field(layout, tmp_path):
    gds, cell = layout
    with pytest.raises(ParameterError, match=r"variant = 'typ' is not one of the kit's RC variants \['nominal', 'hrhc'"):
        magic.extract(gds, cell.name, tmp_path, KIT, "typ", PINS)


def test_wrong_gds_path_is_an_error(layout, tmp_path):
    _, cell = layout
    missing = tmp_path / "nothing_here.gds"
    with pytest.raises(FileNotFoundError, match="nothing_here.gds"):
        magic.extract(missing, cell.name, tmp_path, KIT, "nominal", PINS)
    with pytest.raises(FileNotFoundError, match="gds = "):
        magic.lef(missing, cell.name, tmp_path, KIT, FLOW.lef_pins)


def test_wrong_top_cell_is_an_error(layout, tmp_path):
    gds, _ = layout
    with pytest.raises(ToolFailedError, match=r"top cell 'not_a_cell' is not in .*magic.log"):
        magic.extract(gds, "not_a_cell", tmp_path, KIT, "nominal", PINS)


def test_missing_port_is_an_error(layout, tmp_path):
    gds, cell = layout
    with pytest.raises(ToolFailedError, match=r"no label 'vdd'.*magic.log"):
        magic.extract(gds, cell.name, tmp_path, KIT, "nominal", PINS + ("vdd",), resistance=False)
    # A port left out of the list is refused as well: the bench would wire the wrong nets.
    with pytest.raises(ToolFailedError, match=r"extra port\(s\) \['vss'\]"):
        magic.extract(gds, cell.name, tmp_path, KIT, "nominal", PINS[:-1], resistance=False)


def test_reorder_ports_handles_continuations():
    text = ".subckt top b a\n+ c\nX1 a b c c sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    out = magic.reorder_ports(text, "top", ("a", "b", "c"))
    assert out.splitlines()[0] == ".subckt top a b c"
    assert "+ c" not in out
    with pytest.raises(ToolFailedError, match=r"\['d'\] missing"):
        magic.reorder_ports(text, "top", ("a", "b", "c", "d"))


# ---- the OTA: its rppd's own region and the operating point ---------------------------------------

OTA_PARAMS = Path(__file__).resolve().parents[1] / "views" / "ota" / "odemux_ota.params.yaml"
KIT_DEVICES = {KIT.nmos_hv.model, KIT.pmos_hv.model, KIT.rppd.model, KIT.cmim.model}
TT = "tt_typ_3.3V_27C"


@pytest.fixture(scope="module")
def ota(tmp_path_factory) -> dict:
    """The OTA at its published sizes, drawn and extracted once (nominal, extresist)."""
    cell = from_params(MillerOta, yaml.safe_load(OTA_PARAMS.read_text()), "params")
    tmp = tmp_path_factory.mktemp("ota_pex")
    gds = cell.write_gds(tmp / f"{cell.name}.gds")
    path = magic.extract(gds, cell.name, tmp, KIT, "nominal", OTA_PINS)
    return {"cell": cell, "text": path.read_text(), "magic": tmp / "magic_extract_nominal"}


def _follower_op(cell: MillerOta, netlist: str, folder: Path) -> tuple[dict[str, float], str]:
    """The OTA's own unity-follower bench at vcm (its psrr deck: op first) at tt; values and log."""
    deck = ota_benches.deck("psrr", cell.name, {"ibias": cell.ibias}, current().corner(TT), KIT)
    result = run_deck(deck, folder, KIT, {ota_benches.DUT_FILE: netlist})
    return result.values, (result.run_dir / "ngspice.log").read_text()


def _op_failed(log: str) -> bool:
    """ngspice's signs of an operating point it did not solve: a singular matrix, or the transient
    ramp it falls back on when gmin and source stepping both fail (its answer is not the op)."""
    return "singular matrix" in log or "Transient op" in log or "stepping failed" in log


def test_ota_extraction_holds_only_kit_devices_and_parasitics(ota):
    """No simulator option (the old rshunt: an ideal 1 TOhm on every node) and no ideal element:
    kit device calls, extracted R and C, comments and the subcircuit lines."""
    kinds = {"X": 0, "R": 0, "C": 0}
    for line in ota["text"].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        assert "rshunt" not in line.lower(), line
        if words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        assert kind in kinds, line  # no V, I, E, F, G, H, B, S, W, L, no .option / .param / .include
        kinds[kind] += 1
        if kind == "X":
            model = next(w for w in reversed(words) if "=" not in w)
            assert model in KIT_DEVICES, line
    assert kinds["X"] > 0 and kinds["R"] > 10 and kinds["C"] > 10
    assert len(magic.device_calls(ota["text"], KIT.rppd.model)) == 1 and len(magic.device_calls(ota["text"], KIT.cmim.model)) == 1


def test_ota_rppd_body_is_the_substrate_and_no_node_floats(ota):
    """The rppd's third pin is vss (the substrate net, as in the CDL's `rz a b vss rppd`), tied by
    extresist's resistors; Magic's raw netlist has the resistor's own region as a node that only
    capacitors touch, and the extracted view has no such node left."""
    text, work = ota["text"], ota["magic"]
    ext = (work / "odemux_ota.ext").read_text()
    substrate = "vss"
    assert f'substrate "{substrate}"' in ext  # Magic's substrate node is vss (the ptaps)
    ((nodes, _),) = magic.device_calls(text, KIT.rppd.model)
    assert nodes[2] == substrate, nodes
    bulk_node = next(line.split()[3] for line in text.splitlines() if line.startswith("X") and " rppd " in line)
    assert any(line.startswith("R") and bulk_node in line.split()[1:3] for line in text.splitlines()), bulk_node
    assert magic.floating_nodes(text, OTA_PINS) == []
    # The cause, read back from Magic's own files: one rsubckt record, its region a node of its own
    # that floats in the raw netlist (0.72 fF to the substrate, couplings to out and both ends).
    (region,) = magic.resistor_bodies(ext)
    assert region.model == KIT.rppd.model and region.bulk == substrate
    raw = magic.reorder_ports((work / "odemux_ota_lumped.spice").read_text(), "odemux_ota", OTA_PINS)
    assert magic.floating_nodes(raw, OTA_PINS) == [region.body]
    assert magic.net_capacitance(raw, magic.base_net(region.body)) > 0.5e-15
    assert region.body not in text.split()
    # Its capacitance to the substrate is left to the kit's model (which carries 0.74 fF of its own).
    header = [line for line in text.splitlines() if line.startswith("*")]
    assert any("to the bulk left to the kit model" in line for line in header), header


def test_ota_extracted_follower_op_converges_without_rshunt(ota, tmp_path):
    """The extracted OTA as a unity follower at vcm, tt: the operating point solves (no singular
    matrix, no fallback), the output sits at vcm and the supply current is the schematic's (wiring
    R only). Magic's netlist with the rppd region left floating fails the same bench."""
    cell, vcm = ota["cell"], ota_benches.operating()["vcm"]
    ext, ext_log = _follower_op(cell, ota["text"], tmp_path / "extracted")
    sch, sch_log = _follower_op(cell, cell.spice(), tmp_path / "schematic")
    assert not _op_failed(sch_log) and not _op_failed(ext_log), [line for line in ext_log.splitlines() if "Warning" in line][:5]
    assert ext["v_out"] == pytest.approx(vcm, abs=2e-3)
    assert ext["v_out"] == pytest.approx(sch["v_out"], abs=0.2e-3)
    assert ext["supply_current"] == pytest.approx(sch["supply_current"], rel=0.01)
    raw = magic.reorder_ports((ota["magic"] / "odemux_ota_lumped.spice").read_text(), cell.name, OTA_PINS)
    _, raw_log = _follower_op(cell, raw, tmp_path / "floating")
    assert _op_failed(raw_log) and "singular matrix" in raw_log


def test_tie_resistor_bodies_moves_the_region_capacitance_onto_the_ends():
    # Magic's record and netlist for one rppd between a and b over vss, its region node r_1#:
    # 0.7 fF to the substrate, 0.2 fF to out, 0.1 fF to its own end a.
    ext = ('device rsubckt rppd 10 20 11 21 w=200 l=813 "vss" "r_1#" 0 0 "a" 200 17200,572 "b" 200 17200,572\n'
           'device msubckt sg13_hv_nmos 1 2 3 4 l=200 w=1907 "vss" "g" 400 0 "d" 1907 72466,1983 "vss" 1907 72466,1983\n')
    (region,) = magic.resistor_bodies(ext)
    assert region == magic.ResistorBody("rppd", "r_1#", ("a", "b"), "vss")
    netlist = (".subckt t a b out vss\nX0 a b vss rppd l=4u w=1u\nC0 r_1# vss 0.7f\nC1 out r_1# 0.2f\nC2 r_1# a 0.1f\n"
               "C3 a vss 1f\n.ends\n")
    assert magic.floating_nodes(netlist, ("a", "b", "out", "vss")) == ["r_1#"]
    tie = magic.tie_resistor_bodies(netlist, [region], "vss")
    caps = _caps(tie.netlist)
    assert caps == pytest.approx({frozenset(("a", "out")): 0.1e-15, frozenset(("b", "out")): 0.1e-15,
                                  frozenset(("a", "b")): 0.05e-15, frozenset(("a", "vss")): 1e-15})
    assert (tie.to_bulk, tie.moved, tie.shorted) == pytest.approx((0.7e-15, 0.25e-15, 0.05e-15))
    assert magic.floating_nodes(tie.netlist, ("a", "b", "out", "vss")) == []
    assert tie.netlist.rstrip().endswith(".ends") and "X0 a b vss rppd l=4u w=1u" in tie.netlist
    # A record whose resistor the netlist does not hold is an error, not a silent skip.
    with pytest.raises(ToolFailedError, match=r"no rppd call between a and c"):
        magic.tie_resistor_bodies(netlist, [magic.ResistorBody("rppd", "r_1#", ("a", "c"), "vss")], "vss")


# ---- LEF --------------------------------------------------------------------------------------


def _boundary_um(gds: Path, top: str) -> tuple[float, float]:
    ly = kdb.Layout()
    ly.read(str(gds))
    box = kdb.Region(ly.cell(top).begin_shapes_rec(ly.layer(189, 4))).bbox().to_dtype(ly.dbu)
    assert not box.empty()
    return box.width(), box.height()


def test_lef_has_size_and_pins(layout, tmp_path):
    gds, cell = layout
    path = magic.lef(gds, cell.name, tmp_path, KIT, FLOW.lef_pins)
    (macro,) = magic.parse_lef(path.read_text())
    assert macro.name == cell.name
    assert macro.size == pytest.approx(_boundary_um(gds, cell.name), abs=1e-3)
    assert macro.pins == FLOW.lef_pins
    assert len(macro.pins) == 7
    assert "END LIBRARY" in path.read_text()


def test_lef_bad_direction_names_the_pin(layout, tmp_path):
    gds, cell = layout
    with pytest.raises(ParameterError, match=r"pins\['en'\]\.direction = 'IN'"):
        magic.lef(gds, cell.name, tmp_path, KIT, dict(FLOW.lef_pins, en=("IN", "SIGNAL")))


def test_with_mismatch_marks_every_kit_device_once():
    netlist = ("X0 d g s b sg13_hv_nmos w=1u l=1u\nX1 a b sub rppd w=1u l=4u\nX2 t b cap_cmim w=5u l=5u mm_ok=1\n"
               "X3 a b other_sub\nC0 a b 1f\n")
    marked = magic.with_mismatch(netlist, ("sg13_hv_nmos", "rppd", "cap_cmim")).splitlines()
    assert marked[0].endswith(" mm_ok=1") and marked[1].endswith(" mm_ok=1")
    assert marked[2].count("mm_ok=") == 1 and "mm_ok" not in marked[3] + marked[4]


def test_canonical_order_gives_one_text_for_one_circuit():
    """Magic writes the same circuit in another order from run to run, numbering extresist's pieces
    differently: the canonical text is the same; a changed value is not."""
    one = (".subckt c a b vss\nX0 a.t0 g.t1 vss.t0 vss sg13_hv_nmos ad=1p w=1u l=1u\nX1 b.t0 g.t0 vss.t1 vss sg13_hv_nmos ad=1p w=1u l=1u\n"
           "R0 g.t0 g.n0 5.0\nR1 g.n0 g.t1 7.0\nR2 g g.n0 1.0\nC0 a.t0 vss 1.2345678f\nC1 g.n0 b.t0 0.5f\n.ends\n")
    other = (".subckt c a b vss\nR7 g.n9 g 1\nC3 b.t0 g.n9 0.5f\nX4 b.t0 g.t5 vss.t3 vss sg13_hv_nmos ad=1p w=1u l=1u\n"
             "R5 g.t2 g.n9 7.0\nC8 vss a.t0 1.2345671f\nX2 a.t0 g.t2 vss.t8 vss sg13_hv_nmos ad=1p w=1u l=1u\nR1 g.n9 g.t5 5\n.ends\n")
    assert magic.canonical_order(one) == magic.canonical_order(other)
    assert magic.canonical_order(one) != magic.canonical_order(one.replace("R0 g.t0 g.n0 5.0", "R0 g.t0 g.n0 5.1"))
    text = magic.canonical_order(one)
    assert text.startswith(".subckt c a b vss\nX0 ") and text.endswith(".ends\n") and "C5 a.t0 vss 1.235e-15" in text
