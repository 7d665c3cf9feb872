"""Each output edge of the arc bench starts from its own DC operating point, as a lone deck does."""

import pytest

from aldrift import deck, ngspice
from bench_inputs import bench_inputs
from lone_deck import run_edge

CELL = "sg13g2_a22oi_1"
SLEW = 0.18067
LOAD = 0.00135
TOLERANCE = 0.001


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    subckt, cell, arcs, header, drives = bench_inputs(CELL, folder)
    states = [number for number, arc in enumerate(arcs) if arc.pin == "A1"]
    zero = (0.0,) * len(subckt.devices)
    points = [deck.Point(number, SLEW, LOAD, zero, "check") for number in states]
    text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives)
    values, _, _ = ngspice.run(text, folder / "run", len(points), 4, folder / "cache")
    return [(arcs[number], value) for number, value in zip(states, values)], folder


@pytest.mark.parametrize("state", range(3))
def test_a1_state_against_lone_deck(bench, state):
    measured, folder = bench
    arc, values = measured[state]
    assert values is not ngspice.FAILED, f"{arc.name}: the bench point failed"

    # a22oi_1 inverts, so the output rises on a falling A1
    rise = run_edge(CELL, "A1", arc.side_map(), "fall", "rise", SLEW, LOAD, folder / f"lone{state}")
    fall = run_edge(CELL, "A1", arc.side_map(), "rise", "fall", SLEW, LOAD, folder / f"lone{state}")
    pairs = (("cell_rise", values[0], rise["delay"]), ("cell_fall", values[1], fall["delay"]),
             ("rise_transition", values[2], rise["slew"]), ("fall_transition", values[3], fall["slew"]))
    for name, ours, reference in pairs:
        error = abs(ours - reference) / abs(reference)
        assert error <= TOLERANCE, (f"{arc.name} {name}: bench {ours * 1e12:.3f} ps, "
                                    f"lone deck {reference * 1e12:.3f} ps, error {error * 100:.3f} %")
