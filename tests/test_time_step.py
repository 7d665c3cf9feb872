"""The arc bench's time step against the same points at a sixteenth of it."""

import numpy as np
import pytest

from aldrift import deck, ngspice
from bench_inputs import bench_inputs

CELL = "sg13g2_nand3_1"
TOLERANCE = 0.001
FINER = 1 / 16

# light and heavy loads, fast and slow ramps, fresh and shifted (slew ns, load pF, shift V)
POINTS = (
    (0.0186, 0.001, 0.0),
    (0.0186, 0.3, 0.06),
    (2.5074, 0.001, 0.0),
    (2.5074, 0.3, 0.0),
    (0.088, 0.091, 0.0),
    (0.3294, 0.0234, 0.1),
)


# step rule
def test_fast_ramp_into_heavy_load_is_held_to_a_twelfth():
    # the first slice ran this case (nand3_1 A, 52.8 ps into 91 fF) at 33.7 ps steps
    ramp, _, step = deck.edge_timing(0.0528, 0.091, 3.7e3)
    assert ramp == pytest.approx(88e-12)
    assert step == pytest.approx(ramp / 12)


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
def test_values_hold_at_a_sixteenth_of_the_step(tmp_path):
    subckt, cell, arcs, header, drives = bench_inputs(CELL, tmp_path)
    points = [deck.Point(0, slew, load, (shift,) * len(subckt.devices), "check") for slew, load, shift in POINTS]

    runs = {}
    for scale in (1.0, FINER):
        text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives, step_scale=scale)
        values, _, _ = ngspice.run(text, tmp_path / f"run{scale:g}", len(points), 4, tmp_path / "cache")
        assert all(value is not ngspice.FAILED for value in values), f"a point failed at step scale {scale:g}"
        runs[scale] = np.array(values)

    errors = np.abs(runs[1.0] - runs[FINER]) / np.abs(runs[FINER])
    worst = np.unravel_index(np.argmax(errors), errors.shape)
    assert errors.max() <= TOLERANCE, (
        f"point {POINTS[worst[0]]} value {worst[1]}: {runs[1.0][worst] * 1e12:.3f} ps against "
        f"{runs[FINER][worst] * 1e12:.3f} ps at a sixteenth of the step, {errors.max() * 100:.3f} %")
