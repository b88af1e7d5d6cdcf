"""Netgen's netlists made alike (signoff/netgen.py) and the sign-off's verdict on the second
engines (flow.second_engines), each on a case whose answer is known without them."""

from __future__ import annotations

from pathlib import Path

import pytest

from odemux import flow
from odemux.signoff import magic, netgen
from odemux.spec import current

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")


def test_devices_with_every_terminal_on_one_net_are_left_out():
    netlist = """.subckt cell a b vss tail
X0 tail tail tail.t3 tail sg13_hv_pmos w=1u l=1u
X1 a b vss vss sg13_hv_nmos w=1u l=1u
X2 vss.t1 vss vss.n2 rppd w=2u l=77u
X3 a vss vss rppd w=2u l=77u
.ends
"""
    kept, dropped = netgen.without_tied_devices(netlist, MODELS)
    assert dropped == 2 and "X0 " not in kept and "X2 " not in kept and "X1 " in kept and "X3 " in kept


def test_the_cdls_element_cards_become_subcircuit_calls():
    cdl = "* a comment\n.SUBCKT cell a b vss\nM1 a b vss vss sg13_hv_nmos w=1u l=1u\nRr a b vss rppd w=2u l=7u\nCc a b cap_cmim w=5u l=5u\n.ENDS\n"
    lines = netgen.schematic_of_cdl(cdl).splitlines()
    assert lines == ["* a comment", ".SUBCKT cell a b vss", "XM1 a b vss vss sg13_hv_nmos w=1u l=1u", "XRr a b vss rppd w=2u l=7u",
                     "XCc a b cap_cmim w=5u l=5u", ".ENDS"]


@pytest.mark.parametrize("drc_errors, netgen_match, problems", [(0, True, 0), (1, True, 1), (0, False, 1), (2, False, 2)])
def test_the_second_engines_must_both_agree(monkeypatch, tmp_path, drc_errors, netgen_match, problems):
    """One Magic DRC error, or a Netgen mismatch, where the kit's deck passed: each is a problem of its own."""
    monkeypatch.setattr(magic, "drc", lambda gds, top, out, kit, style=magic.MAGIC_DRC_STYLE:
                        magic.MagicDrc(style, drc_errors if style == magic.MAGIC_DRC_STYLE else 5, {"M1.b": drc_errors} if drc_errors else {}))
    monkeypatch.setattr(magic, "lvs_netlist", lambda gds, top, out, kit, ports: Path("x.spice"))
    monkeypatch.setattr(netgen, "lvs", lambda layout, cdl, top, out, kit: netgen.NetgenLvs(netgen_match, 3, [] if netgen_match else ["Mismatch"]))
    report, found = flow.second_engines(Path("c.gds"), Path("c.cdl"), "c", ("a",), tmp_path, current().kit())
    assert len(found) == problems
    assert report["second_engines"]["magic_drc"]["errors"] == drc_errors and report["second_engines"]["magic_drc_full"]["errors"] == 5
    assert report["second_engines"]["netgen_lvs"] == {"match": netgen_match, "dropped": 3, "reasons": [] if netgen_match else ["Mismatch"]}
