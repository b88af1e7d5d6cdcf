"""The controller's Liberty view held against transistor-level simulation, entry type by entry type.

Each entry the view carries is compared with its own bench at the same corner:
- input pin capacitance: the charge a 0 -> VDD ramp puts into the pin;
- clock-to-output delay and transition, rise and fall, per output, at the table's largest load:
  the arcs bench's edges at that load; each edge's (delay, transition) must also lie nearer the
  view's pair for its own sense than the opposite sense's, so an arc with rise and fall exchanged
  fails (the transitions differ by 25 % between senses; the delays alone by 11 %, about twice
  the bench's gap, so a swap of the delay tables alone is not sure to be caught);
- the clock tree's least and greatest insertion delay, rise and fall: the clock pin to the
  flip-flops' clock pins in the same bench, least and greatest over them;
- rst_n recovery and removal: the reset bench's bisection finds the lead of rst_n on clk where the
  edge stops holding the ring and starts moving it. The view's window, from removal's mirror up to
  recovery, must hold that boundary (within RESET_COVER_NS: the view's characterisation and
  this bench judge an edge by different criteria), and each side may lie at most
  RESET_REACH_NS plus RESET_REACH_SHARE of the boundary away from it on its safe side.
"""

from __future__ import annotations

from odemux.cells.common import crosscheck
from odemux.digital import liberty

# Relative tolerances. The view's figures come from the kit's tables, characterised with the
# library's own input waveforms; the benches drive linear ramps into the same cell netlists and
# models. Measured gaps: pin capacitance 4-6 %, falling clock-to-output delays 5-6 %, the clock
# tree's insertion delay 11-16 % (its buffers see the 0.1 ns input transition most). Each
# tolerance is under half of a factor of 2 and under the gap between corners.
PIN_CAP_TOLERANCE = 0.2
ARC_TOLERANCE = 0.1
CLOCK_TREE_TOLERANCE = 0.2
RESET_COVER_NS = 0.005  # the bisection's resolution
# The view's recovery and removal (the cells' own characterisation, another criterion than this
# bench's) lie 19-35 % of the boundary beyond it on the safe side (measured, every corner); a
# factor of 2 moves either by 50 % or more of it.
RESET_REACH_NS, RESET_REACH_SHARE = 0.0, 0.55


def compare(text: str, cell_name: str, sims: dict) -> list[dict]:
    """Crosscheck records of a Liberty text against the corner's simulated figures (ns, pF):
    sims = {"pin_cap": {pin: pF}, "load": pF, "arcs": {output: {"rise": (delay, transition), "fall": (...)}},
            "clock_tree": {"rise": (least, greatest), "fall": (least, greatest)}, "reset": {"moves_from": ns, "holds_up_to": ns}}."""
    pins = liberty.pins(liberty.parse(text), cell_name)
    checks = [crosscheck(f"capacitance {pin}", "pF", "Liberty / charge of a 0 to VDD ramp", float(pins[pin].value("capacitance")), value,
                         PIN_CAP_TOLERANCE, relative=True) for pin, value in sims["pin_cap"].items()]
    for output, edges in sims["arcs"].items():
        timing = liberty.arc(pins[output], "rising_edge", "clk")
        view = {sense: (_at_load(timing, f"cell_{sense}", sims["load"]), _at_load(timing, f"{sense}_transition", sims["load"]))
                for sense in ("rise", "fall")}
        for sense, other in (("rise", "fall"), ("fall", "rise")):
            simulated = edges[sense]
            nearer = _distance(simulated, view[sense]) < _distance(simulated, view[other])
            for column, table in enumerate((f"cell_{sense}", f"{sense}_transition")):
                record = crosscheck(f"{table} {output}", "ns", f"Liberty at {sims['load']:g} pF / arcs bench", view[sense][column],
                                    simulated[column], ARC_TOLERANCE, relative=True)
                record["agree"] = record["agree"] and nearer
                checks.append(record)
    for sense in ("rise", "fall"):
        least, greatest = sims["clock_tree"][sense]
        for kind, simulated in (("min_clock_tree_path", least), ("max_clock_tree_path", greatest)):
            value = liberty.table(liberty.arc(pins["clk"], kind), f"cell_{sense}")[1][0]
            checks.append(crosscheck(f"{kind} cell_{sense}", "ns", "Liberty / clk to the flip-flops' clock pins", value, simulated,
                                     CLOCK_TREE_TOLERANCE, relative=True))
    recovery = liberty.table(liberty.arc(pins["rst_n"], "recovery_rising", "clk"), "rise_constraint")[1][0]
    removal = liberty.table(liberty.arc(pins["rst_n"], "removal_rising", "clk"), "rise_constraint")[1][0]
    moves, holds = sims["reset"]["moves_from"], sims["reset"]["holds_up_to"]
    checks.append(_window("recovery_rising rst_n", recovery, moves, "least lead of rst_n on clk that moves the ring", above=True))
    checks.append(_window("removal_rising rst_n (negated)", -removal, holds, "greatest lead of rst_n on clk that holds the ring", above=False))
    return checks


def _distance(simulated: tuple[float, float], view: tuple[float, float]) -> float:
    """How far an edge's (delay, transition) lies from a view's pair: the sum of relative gaps."""
    return sum(abs(v / x - 1) for x, v in zip(simulated, view))


def _at_load(timing: liberty.Group, table: str, load: float) -> float:
    index, values = liberty.table(timing, table)
    if not index or abs(index[-1] - load) > 1e-9:
        raise ValueError(f"the arcs bench runs at {load} pF, not the table's last index {index[-1:]}")
    return values[-1]


def _window(quantity: str, value: float, boundary: float, at: str, above: bool) -> dict:
    """Recovery (above) sits at or over the boundary, removal's mirror at or under it, each within
    RESET_COVER_NS on the wrong side and its reach on the right one."""
    reach = RESET_REACH_NS + RESET_REACH_SHARE * abs(boundary)
    low, high = (boundary - RESET_COVER_NS, boundary + reach) if above else (boundary - reach, boundary + RESET_COVER_NS)
    record = crosscheck(quantity, "ns", f"Liberty / reset bench: {at}", value, boundary, reach)
    record.update(tolerance=f"{low:.4g} to {high:.4g} ns", agree=bool(low <= value <= high))
    return record
