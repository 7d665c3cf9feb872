"""xnor2_1 IOPATHs of each sense in the two-stage design against lone ngspice decks."""

import pytest

from aldrift import deck, holdout, sdf
from design_runs import TEN_YEARS, aged_netlist, run
from lone_deck import run_edge
from test_sdf_timing import iopath

CELL = "sg13g2_xnor2_1"


def against_ngspice(instance, pin, side, sense, folder):
    """Per output edge: SDF delay, ngspice in the instance's own sense, ngspice in the other sense (ps)."""
    result = run("two_stage")
    state = result.states[TEN_YEARS]
    design = result.design
    written = dict(zip(("rise", "fall"), iopath(sdf.sdf_text(design, result.library, state, "tt"), instance, pin)))
    net_in, net_out = design.instances[instance].pins[pin], design.instances[instance].pins["Y"]
    netlist = aged_netlist("two_stage", instance, folder)
    other_side = {name: 1 - level for name, level in side.items()}
    other_sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
    rows = {}
    for edge in ("rise", "fall"):
        load = state.loads[net_out][edge]
        simulated = []
        for state_side, state_sense, label in ((side, sense, "own"), (other_side, other_sense, "other")):
            input_edge = deck.input_edge(state_sense, edge)
            slew = state.slews[net_in][input_edge]
            simulated.append(run_edge(CELL, pin, state_side, input_edge, edge, slew, load, folder / edge / label,
                                      needs=("delay",), netlist=netlist)["delay"] * 1e12)
        rows[edge] = (written[edge], *simulated, load)
    return rows


@pytest.mark.parametrize("instance, side, sense", [
    ("u1", {"B": 1}, "positive_unate"),
    ("u2", {"B": 0}, "negative_unate"),
], ids=["positive", "negative"])
def test_iopath_of_each_sense(instance, side, sense, tmp_path):
    result = run("two_stage")
    assert {result.design.instances[instance].pins["B"]: side["B"]}.items() <= result.states[TEN_YEARS].constants.items()

    rows = against_ngspice(instance, "A", side, sense, tmp_path)
    for edge, (written, own, other, load) in rows.items():
        limit = holdout.limit_ps(own)
        assert abs(written - own) <= limit, (
            f"{instance} A->Y {edge}: SDF {written:.3f} ps, ngspice {own:.3f} ps at {load * 1e3:.3f} fF, "
            f"limit {limit:.3f} ps")
    # the other sense must miss on some edge, or an IOPATH of the swapped sense would pass
    apart = {edge: abs(other - own) - holdout.limit_ps(own) for edge, (_, own, other, _) in rows.items()}
    assert max(apart.values()) > 0, f"{instance}: the two senses agree within the limit on both edges {rows}"


def test_free_xnor2_takes_the_later_pairing():
    # u3 has A and B free, so each output edge is the latest over both senses of both pins
    result = run("two_stage")
    state = result.states[TEN_YEARS]
    instance = result.design.instances["u3"]
    arcs = result.library[CELL].arcs
    for edge in ("rise", "fall"):
        candidates = []
        for index, arc in enumerate(arcs):
            arrival = state.arrivals[instance.pins[arc.pin]][deck.input_edge(arc.sense, edge)]
            candidates.append(arrival + state.delays[("u3", index)][edge][0])
        assert state.arrivals[instance.pins["Y"]][edge] == pytest.approx(max(candidates), abs=1e-12)
        # the senses of A give different arrivals, so picking one of them would show
        a_pairings = [value for value, arc in zip(candidates, arcs) if arc.pin == "A"]
        assert abs(a_pairings[0] - a_pairings[1]) > 1e-3
