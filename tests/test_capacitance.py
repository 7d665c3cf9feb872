"""Input capacitance points of the arc bench, against a lone deck's charge."""

import pytest

from aldrift import characterise, deck, kit, ngspice
from lone_deck import run_edge

CELL = "sg13g2_nand3_1"
TOLERANCE = 0.005


def test_capacitance_points_against_lone_deck(tmp_path):
    subckt = kit.read_subcircuit(CELL)
    cell = kit.read_cell(CELL)
    arcs = kit.arcs_of(cell)
    states = characterise.capacitance_states(cell)
    points = [deck.Point(0, 0.1, 0.01, (0.0,) * len(subckt.devices), "check")]
    text = deck.arc_bench(subckt, cell, arcs, points, "tt", kit.read_header("tt"),
                          drives=[deck.PROBE_DRIVE] * len(arcs), capacitance_pins=states)
    values, _, _ = ngspice.run(text, tmp_path / "run", len(points) + len(states), 4, tmp_path / "cache")
    assert all(value is not ngspice.FAILED for value in values)
    assert values[0][0] > 0 and values[0][1] > 0, "the timing point was overwritten"

    # every state of every pin in its own line; the lone deck repeats two of them
    charges = dict(zip(((pin, tuple(sorted(side.items()))) for pin, side in states), values[1:]))
    assert len(charges) == len(states) == 12
    for pin, side in (("A", {"B": 1, "C": 1}), ("C", {"A": 0, "B": 1})):
        ours = abs(charges[(pin, tuple(sorted(side.items())))][0])
        reference = abs(run_edge(CELL, pin, side, "rise", "fall", 0.1, 0.001, tmp_path / f"lone_{pin}",
                                      needs=("charge",))["charge"])
        assert ours == pytest.approx(reference, rel=TOLERANCE), (
            f"{pin} rising with {side}: bench {ours * 1e15:.4f} fC, lone deck {reference * 1e15:.4f} fC")
