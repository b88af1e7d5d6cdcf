"""The resistor arrays' layout check (signoff/resistor_arrays.py) on units whose right answer is
known without it: arrays built here from an order string, each chain's units wired in series from
a terminal to a terminal, a dummy with both heads on vss. Each limit of the check has its case
just past it (failing) beside the case on it (passing)."""

from __future__ import annotations

import pytest

from odemux.signoff.resistor_arrays import Unit, arrays_of, chain_ends, chains, gain_ratio, judge_arrays

PITCH, W, L = 3400, 2000, 77115
UNIT_UM = (W / 1000, L / 1000)
WANT = [1, 1, 5, 5]
GOOD = {"feedback": "DABABABABABD", "input": "DABD"}
# the terminals each array's chains run between (a name without '$' is a labelled net)
ENDS = {"feedback": {"A": ("amp_n", "out"), "B": ("amp_p", "vref")}, "input": {"A": ("amp_n", "outp"), "B": ("amp_p", "outn")}}


def drawn(orders: dict[str, str], x_gap: int = 4000, lengths: dict[tuple[str, int], int] | None = None) -> list[Unit]:
    """Units of the arrays of `orders`, left to right with x_gap between the arrays; `lengths`
    overrides the body length of (array, position)."""
    units, x, inner = [], 0, 0
    for array, order in orders.items():
        nets = {}
        for k in "AB":
            count = order.count(k)
            inner_nets = [f"${inner + i}" for i in range(count - 1)]
            inner += count
            a, b = ENDS[array][k]
            nets[k] = [a, *inner_nets, b]
        seen = {"A": 0, "B": 0}
        for i, c in enumerate(order):
            length = (lengths or {}).get((array, i), L)
            box = (x + i * PITCH, 0, x + i * PITCH + W, length)
            if c == "D":
                units.append(Unit(box, ("vss", "vss")))
            else:
                k = seen[c]
                units.append(Unit(box, (nets[c][k], nets[c][k + 1])))
                seen[c] += 1
        x += (len(order) - 1) * PITCH + W + x_gap
    return units


def failing(result: dict) -> set[str]:
    return {name for name, c in result.items() if not c["pass"]}


def test_the_drawn_arrangement_passes_every_check():
    result = judge_arrays(drawn(GOOD), WANT, UNIT_UM)
    assert failing(result) == set(), result
    assert "DABABABABABD" in result["interleave"]["detail"] and "DABD" in result["interleave"]["detail"]


@pytest.mark.parametrize("order", ["DABABABABBAD", "DBAABABABABD"])
def test_one_neighbouring_pair_out_of_turn_fails_the_interleave_alone(order):
    """Just past the alternation, at either end of the array: two units of one resistor side by side."""
    result = judge_arrays(drawn({"feedback": order, "input": GOOD["input"]}), WANT, UNIT_UM)
    assert failing(result) == {"interleave"}, result


def test_grouped_units_fail_the_interleave():
    result = judge_arrays(drawn({"feedback": "DAAAAABBBBBD", "input": GOOD["input"]}), WANT, UNIT_UM)
    assert failing(result) == {"interleave"}


@pytest.mark.parametrize("order", ["ABABABABABD", "DABABABABAB"])
def test_a_missing_end_dummy_fails_at_either_end(order):
    result = judge_arrays(drawn({"feedback": order, "input": GOOD["input"]}), WANT, UNIT_UM)
    assert {"end dummies", "resistor units"} <= failing(result) and "NO dummy" in result["end dummies"]["detail"]


def test_a_dummy_inside_an_array_fails():
    result = judge_arrays(drawn({"feedback": "DABABADBABABD", "input": GOOD["input"]}), WANT, UNIT_UM)
    assert "end dummies" in failing(result) and "1 inside" in result["end dummies"]["detail"]


@pytest.mark.parametrize("delta, fails", [(0, False), (5, True), (-5, True)])
def test_one_unit_a_grid_step_off_the_cells_unit_fails(delta, fails):
    """Every unit must be the cell's w x l: one unit 5 nm longer or shorter (one grid step) fails."""
    result = judge_arrays(drawn(GOOD, lengths={("feedback", 5): L + delta}), WANT, UNIT_UM)
    assert ("resistor units" in failing(result)) is fails, result


@pytest.mark.parametrize("input_order, fails", [("DABD", False), ("DABABD", True)])
def test_chain_counts_are_the_cells(input_order, fails):
    """R1 and R3 of two units each where the cell has one: the chains' counts and the unit count fail."""
    result = judge_arrays(drawn({"feedback": GOOD["feedback"], "input": input_order}), WANT, UNIT_UM)
    assert ({"resistor chains", "resistor units"} <= failing(result)) is fails and "interleave" not in failing(result)


def test_arrays_split_only_past_twice_the_least_gap():
    """Between arrays, a gap of exactly ARRAY_BREAK (2) times the in-array gap keeps one row; 5 nm more splits it."""
    in_gap = PITCH - W
    one = drawn(GOOD, x_gap=2 * in_gap)
    two = drawn(GOOD, x_gap=2 * in_gap + 5)
    assert len(arrays_of(one)) == 1 and len(arrays_of(two)) == 2


def test_chains_run_from_terminal_to_terminal_in_either_direction():
    """The same series chain listed forwards and backwards gives one chain of three."""
    edges = [("a", "$1"), ("$1", "$2"), ("$2", "b")]
    for order in (edges, edges[::-1]):
        (chain,) = chains(order, {"a", "b"})
        assert sorted(chain) == [0, 1, 2]
    # a terminal in the middle splits it; an element on one net belongs to no chain
    assert sorted(len(c) for c in chains(edges + [("x", "x")], {"a", "b", "$1"})) == [1, 2]


def test_chain_ends_are_the_nets_touched_an_odd_number_of_times():
    assert chain_ends([("a", "$1", 2, 77), ("$1", "b", 2, 77)]) == {"a", "b"}
    assert chain_ends([("$1", "b", 2, 77), ("a", "$1", 2, 77)]) == {"a", "b"}


NETLIST = """.subckt amp inp inn out vref
Xsw inp inn p n sw
{r1}
Xr2_0 out m1 0 rppd w=2u l={l2}u
Xr2_1 m1 an 0 rppd w=2u l=77.115u
Xr3 n ap 0 rppd w=2u l=77.115u
Xr4_0 vref q1 0 rppd w=2u l=77.115u
Xr4_1 q1 ap 0 rppd w=2u l=77.115u
Xota ap an out ota
.ends
"""


@pytest.mark.parametrize("l2, r1, ratio", [("77.115", "Xr1 p an 0 rppd w=2u l=77.115u", 2.0),
                                           ("38.5575", "Xr1 p an 0 rppd w=2u l=77.115u", 1.5),
                                           ("77.115", "Xr1 an p 0 rppd w=2u l=154.23u", 1.0)])
def test_gain_ratio_reads_r2_from_out_and_r1_from_r2s_other_end(l2, r1, ratio):
    """R2 is the chain ending on out, R1 the other chain on R2's inner end, whichever way round its
    card is written; a shorter R2 unit or a longer R1 moves the ratio by the squares."""
    found = gain_ratio(NETLIST.format(l2=l2, r1=r1), "amp", "rppd", ("inp", "inn", "out", "vref"), "out")
    assert found["ratio"] == pytest.approx(ratio) and found["r2_units"] == 2 and found["r1_units"] == 1
