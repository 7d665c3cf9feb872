"""The arc bench's time step against the same points at a sixteenth of it."""

import numpy as np
import pytest

from aldrift import cli, deck, kit, ngspice
from bench_inputs import bench_inputs

CELL = "sg13g2_nand3_1"
TOLERANCE = 0.001
FINER = 1 / 16
QUARTER = 1 / 4

# light and heavy loads, fast and slow ramps, fresh and shifted (slew ns, load pF, shift V)
POINTS = (
    (0.0186, 0.001, 0.0),
    (0.0186, 0.3, 0.06),
    (2.5074, 0.001, 0.0),
    (2.5074, 0.3, 0.0),
    (0.088, 0.091, 0.0),
    (0.3294, 0.0234, 0.1),
)

# buf_8 from an ideal edge to the slowest ramp, into no load, the middle of its index_2 and 2.4 pF.
# The shift of 20 mV lies inside the fitted box of all four devices.
BUF8 = "sg13g2_buf_8"
BUF8_POINTS = (
    (0.0, 0.0, 0.0),
    (0.0, 2.4, 0.02),
    (0.0186, 0.5184, 0.0),
    (0.0186, 2.4, 0.02),
    (0.3294, 0.0, 0.02),
    (0.3294, 0.5184, 0.0),
    (2.5074, 0.0, 0.0),
    (2.5074, 2.4, 0.02),
)
# Its output stage sits behind net1, so the ramp term sets the step only into no load from the
# middle and slow ramps, and only those edges run with the tight tolerance.
BUF8_TIGHT = (False, False, False, False, True, False, True, False)


# step rule
def test_fast_ramp_into_heavy_load_is_held_to_a_twelfth():
    # the first slice ran this case (nand3_1 A, 52.8 ps into 91 fF) at 33.7 ps steps
    ramp, _, step = deck.edge_timing(0.0528, 0.091, 3.7e3)
    assert ramp == pytest.approx(88e-12)
    assert step == pytest.approx(ramp / 12)


def test_fast_edge_into_heavy_load_follows_the_output_edge():
    # an ideal edge into 300 fF: the output edge's 200th, not the 0.5 ps floor
    ramp, _, step = deck.edge_timing(0.0, 0.3, 3.7e3)
    output_edge = deck.expected_edge(0.3, 3.7e3)
    assert step == pytest.approx(output_edge / deck.OUTPUT_CAP)
    assert step > 10 * deck.MIN_STEP
    # the fastest grid slew into the same load, where the twelfth would be 2.6 ps
    ramp, _, step = deck.edge_timing(0.0186, 0.3, 3.7e3)
    assert ramp / 12 < step == pytest.approx(output_edge / deck.OUTPUT_CAP)


def test_ideal_edge_ramp():
    ramp, _, step = deck.edge_timing(0.0, 0.0, 3.7e3)
    assert ramp == pytest.approx(deck.IDEAL_RAMP)
    assert step == pytest.approx(deck.MIN_STEP)
    assert deck.ramp_seconds(0.00015) == pytest.approx(0.25e-12)
    assert deck.ramp_seconds(0.0003) == pytest.approx(0.5e-12)
    assert deck.ramp_seconds(0.0186) == pytest.approx(31e-12)


def test_step_floor():
    _, _, step = deck.edge_timing(0.0006, 0.0, 3.7e3)
    assert step == pytest.approx(deck.MIN_STEP)


def test_step_ceiling():
    _, _, step = deck.edge_timing(2.5074, 2.4, 20e3)
    assert step == pytest.approx(deck.MAX_STEP)


def test_slow_ramp_into_light_load_follows_the_ramp():
    ramp, _, step = deck.edge_timing(2.5074, 0.001, 3.7e3)
    assert step == pytest.approx(ramp / 400)


# against a finer step
def step_errors(inputs, rows, folder):
    """Worst relative difference between the rule's step and a sixteenth of it, and where it lies."""
    subckt, cell, arcs, header, drives = inputs
    points = [deck.Point(0, slew, load, (shift,) * len(subckt.devices), "check") for slew, load, shift in rows]
    runs = {}
    for scale in (1.0, FINER):
        text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives, step_scale=scale)
        values, _, _ = ngspice.run(text, folder / f"run{scale:g}", len(points), 4, folder / "cache")
        assert all(value is not ngspice.FAILED for value in values), f"a point failed at step scale {scale:g}"
        runs[scale] = np.array(values)

    errors = np.abs(runs[1.0] - runs[FINER]) / np.abs(runs[FINER])
    worst = np.unravel_index(np.argmax(errors), errors.shape)
    return errors.max(), (
        f"point {rows[worst[0]]} value {worst[1]}: {runs[1.0][worst] * 1e12:.3f} ps against "
        f"{runs[FINER][worst] * 1e12:.3f} ps at a sixteenth of the step, {errors.max() * 100:.3f} %")


def test_values_hold_at_a_sixteenth_of_the_step(tmp_path):
    worst, where = step_errors(bench_inputs(CELL, tmp_path), POINTS, tmp_path)
    assert worst <= TOLERANCE, where


def test_buf8_values_hold_at_a_sixteenth_of_the_step(tmp_path):
    inputs = bench_inputs(BUF8, tmp_path)
    subckt, cell, arcs, header, drives = inputs
    assert deck.buffered_edges(subckt, arcs) == {(0, "rise"), (0, "fall")}
    for (slew, load, _), tight in zip(BUF8_POINTS, BUF8_TIGHT):
        for edge in ("rise", "fall"):
            assert deck.tight_tolerance(slew, load, drives[0].of(edge), True) == tight, (slew, load, edge)
    points = [deck.Point(0, slew, load, (shift,) * len(subckt.devices), "check") for slew, load, shift in BUF8_POINTS]
    text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives)
    assert text.count(deck.TIGHT_OPTIONS) == 2 * sum(BUF8_TIGHT)

    worst, where = step_errors(inputs, BUF8_POINTS, tmp_path)
    assert worst <= TOLERANCE, where


# behind an internal stage the output edge stays fast however slow the ramp
# every arc of mux2_1 and buf_8 is buffered, written here as None
BUFFERED = {"sg13g2_nand3_1": set(), "sg13g2_a22oi_1": set(), "sg13g2_o21ai_1": set(),
            "sg13g2_xnor2_1": {"A->Y:B1", "B->Y:A1"}, "sg13g2_mux2_1": None, "sg13g2_buf_8": None,
            "sg13g2_inv_1": set(), "sg13g2_nand2_1": set()}


@pytest.mark.parametrize("name", cli.CELLS)
def test_buffered_edges_follow_the_internal_stage(name):
    expected = BUFFERED[name]
    subckt, arcs = kit.read_subcircuit(name), kit.arcs_of(kit.read_cell(name))
    found = deck.buffered_edges(subckt, arcs)
    names = {arcs[number].name.split(":", 1)[1] for number, _ in found}
    assert names == (expected if expected is not None else {arc.name.split(":", 1)[1] for arc in arcs})
    # both edges of a buffered arc
    assert all((number, "rise") in found and (number, "fall") in found for number, _ in found)


@pytest.mark.parametrize("slew, load, buffered, tight", [
    (2.5074, 0.0, True, True),      # the ramp sets the step, behind an internal stage
    (2.5074, 0.0, False, False),    # the same edge in a single-stage arc
    (0.0186, 0.001, True, False),   # the output edge sets the step
])
def test_tight_tolerance_only_where_the_ramp_sets_the_step(slew, load, buffered, tight):
    assert deck.tight_tolerance(slew, load, 2.9e3, buffered) == tight


def test_tolerance_is_restored_after_a_tight_edge(tmp_path):
    # an xnor2_1 arc with no internal stage, alone and after a tight edge of the arc through net1
    subckt, cell, arcs, header, drives = bench_inputs("sg13g2_xnor2_1", tmp_path)
    names = [arc.name for arc in arcs]
    zero = (0.0,) * len(subckt.devices)
    tight = deck.Point(names.index("sg13g2_xnor2_1:A->Y:B1"), 2.5074, 0.0, zero, "check")
    plain = deck.Point(names.index("sg13g2_xnor2_1:A->Y:B0"), 2.5074, 0.0, zero, "check")
    text = deck.arc_bench(subckt, cell, arcs, [tight, plain], "tt", header, drives=drives)
    assert text.count(deck.TIGHT_OPTIONS) == 2 and text.count(deck.DEFAULT_OPTIONS) == 2
    after, _, _ = ngspice.run(text, tmp_path / "after", 2, 4, tmp_path / "cache")
    alone, _, _ = ngspice.run(deck.arc_bench(subckt, cell, arcs, [plain], "tt", header, drives=drives),
                              tmp_path / "alone", 1, 4, tmp_path / "cache")
    assert after[1] == alone[0]


def point_at_two_steps(cell_name, arc_name, slew, load, shift, scale, folder):
    """(values at the rule's step, values at scale times it) in s of one arc bench point."""
    subckt, cell, arcs, header, drives = bench_inputs(cell_name, folder)
    number = [arc.name for arc in arcs].index(f"{cell_name}:{arc_name}")
    points = [deck.Point(number, slew, load, (shift,) * len(subckt.devices), "check")]
    runs = []
    for step_scale in (1.0, scale):
        text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives, step_scale=step_scale)
        values, _, _ = ngspice.run(text, folder / f"run{step_scale:g}", 1, 4, folder / "cache")
        assert values[0] is not ngspice.FAILED
        runs.append(np.array(values[0]))
    return runs


# the worst case of the two-stage cells: a 2.5 ns ramp into no load. A quarter of the step keeps
# the test short and still shows the 12.5 % error of the ramp's step without the tight tolerance.
@pytest.mark.parametrize("cell_name, arc_name", [("sg13g2_mux2_1", "S->X:A01A10"), ("sg13g2_xnor2_1", "A->Y:B1")])
def test_buffered_values_hold_at_a_quarter_of_the_step(cell_name, arc_name, tmp_path):
    coarse, fine = point_at_two_steps(cell_name, arc_name, 2.5074, 0.0, 0.0, QUARTER, tmp_path)
    errors = np.abs(coarse - fine) / np.abs(fine)
    assert errors.max() <= TOLERANCE, (
        f"{arc_name}: {coarse * 1e12} ps against {fine * 1e12} ps at a quarter of the step")


# An ideal edge into the heaviest load behind an internal stage, where the output edge's 200th
# sets the step. A 100th missed a sixteenth of it by 0.142 % at the box's lowest shifts.
@pytest.mark.parametrize("shift", [0.0, -0.02])
def test_ideal_edge_into_heavy_load_behind_a_stage(shift, tmp_path):
    coarse, fine = point_at_two_steps("sg13g2_mux2_1", "S->X:A01A10", 0.0, 0.3, shift, FINER, tmp_path)
    errors = np.abs(coarse - fine) / np.abs(fine)
    assert errors.max() <= TOLERANCE, f"{coarse * 1e12} ps against {fine * 1e12} ps at a sixteenth of the step"
