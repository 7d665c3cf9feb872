"""The output's last crossing is measured, past the bump that a fast edge couples onto it."""

import pytest

from aldrift import deck, holdout, ngspice
from bench_inputs import bench_inputs
from lone_deck import run_edge

CELL = "sg13g2_xnor2_1"
ARC = "sg13g2_xnor2_1:B->Y:A1"
# an ideal edge, the fastest driver row scaled to last 0.25 ps as in the arc bench
IDEAL_SLEW = 0.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The arc bench at an ideal edge into no load, both output edges, zero shift."""
    folder = tmp_path_factory.mktemp("bench")
    subckt, cell, arcs, header, drives = bench_inputs(CELL, folder)
    number = [arc.name for arc in arcs].index(ARC)
    point = deck.Point(number, 0.0, 0.0, (0.0,) * len(subckt.devices), "check")
    text = deck.arc_bench(subckt, cell, arcs, [point], "tt", header, drives=drives)
    values, _, _ = ngspice.run(text, folder / "run", 1, 4, folder / "cache")
    assert values[0] is not ngspice.FAILED
    return dict(zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), values[0]))


# B with A high reaches Y through net1, and B's own devices couple its edge straight onto Y
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bump_ahead_of_the_edge(edge, bench, tmp_path):
    first = run_edge(CELL, "B", {"A": 1}, edge, edge, IDEAL_SLEW, 0.0, tmp_path / "first", needs=("slew",),
                     crossing="1")["slew"] * 1e12
    last = run_edge(CELL, "B", {"A": 1}, edge, edge, IDEAL_SLEW, 0.0, tmp_path / "last", needs=("slew",))["slew"] * 1e12
    measured = bench[f"{edge}_transition"] * 1e12

    # the bump crosses the first threshold early, so the first crossing would stretch the slew
    assert first > 2 * last, f"{edge}: first crossing {first:.2f} ps, last {last:.2f} ps"
    assert abs(measured - last) <= holdout.limit_ps(last), (
        f"{edge}_transition: bench {measured:.2f} ps, lone deck {last:.2f} ps")
