"""How an extracted channel is prepared for its benches, on netlists written here whose right
answer is known: the loop opened at R2's end (flow.opened_loop), the lumped variant of the long
transients (magic.lumped) and the choice of the netlist they run on (flow.transient_dut)."""

from __future__ import annotations

import pytest
import yaml

from odemux.cells.channel.flow import LUMPED_SUFFIX, opened_loop, transient_dut
from odemux.cells.common import from_params
from odemux.cells.channel.cell import Channel
from odemux.errors import ToolFailedError
from odemux.signoff.magic import lumped
from odemux.sim.ngspice import Dut
from odemux.spec import current

EXTRACTED = """* made-up extraction
.subckt odemux_channel inp inn en en_b vref out vdd vss ibias
X1 out.t18 a_1.t0 vss.t3 rppd l=77.115u w=2u mm_ok=1
X2 a_1.t1 amp.t0 vss.t4 rppd l=77.115u w=2u mm_ok=1
X3 out.t2 amp.t5 vdd vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=1u mm_ok=1
X4 vdd.t1 amp.t6 out.t3 vdd sg13_hv_pmos ad=2p pd=4u as=1p ps=2u w=4u l=1u mm_ok=1
R1 out.t18 out.n5 50.7
R2 out.t2 out.t3 1.5
C1 out.t18 vss 1e-15
C2 out.t2 vss 2e-15
C3 out.t2 out.t3 9e-15
.ends
"""


@pytest.fixture(scope="module")
def cell() -> Channel:
    return from_params(Channel, yaml.safe_load((current().root / "views" / "channel" / "odemux_channel.params.yaml").read_text()), "published")


def test_the_loop_opens_at_exactly_one_terminal(cell):
    """R2's one rppd terminal on out moves to the new pin fb; nothing else changes."""
    opened = opened_loop(EXTRACTED, cell).splitlines()
    assert opened[0] == ".subckt odemux_channel_loop inp inn en en_b vref out vdd vss ibias fb" and opened[-1] == ".ends odemux_channel_loop"
    assert "X1 fb a_1.t0 vss.t3 rppd l=77.115u w=2u mm_ok=1" in opened
    assert [line for line in opened if " fb " in f" {line} "][1:] == ["X1 fb a_1.t0 vss.t3 rppd l=77.115u w=2u mm_ok=1"]
    assert "R1 out.t18 out.n5 50.7" in opened and "X3 out.t2 amp.t5 vdd vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=1u mm_ok=1" in opened
    assert len(opened) == len(EXTRACTED.splitlines()) - 1  # the comment line is not copied


@pytest.mark.parametrize("old, new", [("X2 a_1.t1 amp.t0", "X2 a_1.t1 out.t7"), ("X1 out.t18 a_1.t0", "X1 a_9.t0 a_1.t0")],
                         ids=["two-on-out", "none-on-out"])
def test_a_netlist_with_other_than_one_r2_end_on_out_is_refused(cell, old, new):
    assert old in EXTRACTED
    with pytest.raises(ToolFailedError, match="rppd terminals on out"):
        opened_loop(EXTRACTED.replace(old, new), cell)


def test_the_lumped_variant_joins_pieces_fingers_and_capacitors():
    """X3 and X4 are two fingers of one device (X4 written the other way round): one call of their
    summed width, each finger's drain and source areas on the first finger's sides; the metal's
    resistors go, capacitors sum per pair of nets, and one between two pieces of out goes."""
    reduced = lumped(EXTRACTED, "odemux_channel", "odemux_channel_lumped").splitlines()
    assert reduced[0] == ".subckt odemux_channel_lumped inp inn en en_b vref out vdd vss ibias" and reduced[-1] == ".ends odemux_channel_lumped"
    assert not [line for line in reduced if line.startswith("R")]
    (mos,) = [line for line in reduced if "sg13_hv_pmos" in line]
    assert mos.split()[1:6] == ["out", "amp", "vdd", "vdd", "sg13_hv_pmos"]
    params = dict(w.split("=") for w in mos.split()[6:])
    assert params == {"w": "8e-06", "ad": "2e-12", "as": "3e-12", "pd": "4e-06", "ps": "6e-06", "l": "1u", "ng": "2", "mm_ok": "1"}
    assert "X1 out a_1 vss rppd l=77.115u w=2u mm_ok=1" in reduced
    assert [line for line in reduced if line.startswith("C")] == ["C0 out vss 3e-15"]


def test_a_resistor_between_two_nets_is_refused():
    with pytest.raises(ToolFailedError, match="joins two nets"):
        lumped(EXTRACTED.replace("R2 out.t2 out.t3 1.5", "R2 out.t2 vss 1.5"), "odemux_channel", "x")


def test_the_long_transients_run_on_the_lumped_variant_where_there_is_one():
    plain = Dut("odemux_channel", EXTRACTED, {"ibias": 2e-5})
    assert transient_dut(plain) is plain
    both = Dut("odemux_channel", EXTRACTED + lumped(EXTRACTED, "odemux_channel", "odemux_channel" + LUMPED_SUFFIX), {"ibias": 2e-5})
    assert transient_dut(both) == Dut("odemux_channel_lumped", both.netlist, both.conditions)
