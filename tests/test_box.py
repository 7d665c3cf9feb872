from types import SimpleNamespace

import numpy as np
import pytest

from aldrift.sampling import AGED_HOLDOUT_COUNT, TRAINING_KINDS, BoxError, arc_points, between, box_for

INDEX_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
INDEX_2 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
DEVICES = [SimpleNamespace(name=name) for name in ("XP0", "XP1", "XN0", "XN1")]
# unequal ranges, so that a range given to the wrong device shows
RANGES = [(-0.030, 0.140), (-0.031, 0.141), (-0.036, 0.060), (-0.037, 0.061)]
AGED = [(0.010, 0.011, 0.002, 0.003), (0.020, 0.021, 0.004, 0.005)]


def make_box():
    return box_for(INDEX_1, INDEX_2, DEVICES, RANGES)


def test_box_ranges():
    box = make_box()
    assert box.slew == (0.0, 2.5074)
    assert box.load == (0.0, 0.3)
    assert box.devices == ("XP0", "XP1", "XN0", "XN1")
    assert box.dvth == tuple(RANGES)
    assert box.dimensions == 6


def test_corners_and_inside_accepted():
    box = make_box()
    lows = tuple(low for low, _ in RANGES)
    highs = tuple(high for _, high in RANGES)
    for slew in box.slew:
        for load in box.load:
            for shifts in (lows, highs):
                box.check(slew, load, shifts)
    box.check(0.2, 0.05, (0.0, 0.01, -0.02, 0.05))


@pytest.mark.parametrize("ranges", [RANGES[:3], [(0.0, 0.1)] + RANGES[1:], [(-0.01, 0.0)] + RANGES[1:]])
def test_bad_ranges_refused(ranges):
    with pytest.raises(BoxError):
        box_for(INDEX_1, INDEX_2, DEVICES, ranges)


# just outside
def test_shift_above_top_names_device():
    box = make_box()
    shifts = (0.0, 0.0, RANGES[2][1] + 1e-6, 0.0)
    with pytest.raises(BoxError, match="XN0"):
        box.check(0.2, 0.05, shifts)


def test_shift_below_bottom_names_device():
    box = make_box()
    shifts = (0.0, RANGES[1][0] - 1e-6, 0.0, 0.0)
    with pytest.raises(BoxError, match="XP1"):
        box.check(0.2, 0.05, shifts)


def test_ideal_edge_and_bare_output_inside():
    make_box().check(0.0, 0.0, (0.0,) * 4)


def test_slew_below_range():
    box = make_box()
    with pytest.raises(BoxError, match="slew"):
        box.check(-1e-9, 0.05, (0.0,) * 4)


def test_load_below_range():
    box = make_box()
    with pytest.raises(BoxError, match="load"):
        box.check(0.2, -1e-9, (0.0,) * 4)


def test_load_above_range():
    box = make_box()
    with pytest.raises(BoxError, match="load"):
        box.check(0.2, INDEX_2[-1] * (1 + 1e-9), (0.0,) * 4)


@pytest.mark.parametrize("count", [0, 3, 5])
def test_wrong_shift_count(count):
    with pytest.raises(BoxError, match="shifts"):
        make_box().check(0.2, 0.05, (0.0,) * count)


# unit cube mapping
def test_scale_round_trip():
    box = make_box()
    generator = np.random.default_rng(7)
    unit = generator.random((200, box.dimensions))
    rows = box.unscale(unit)

    assert np.allclose(box.scale(rows), unit, rtol=0, atol=1e-12)
    assert np.allclose(box.unscale(box.scale(rows)), rows, rtol=1e-12, atol=0)
    assert np.allclose(box.scale([[box.slew[0], box.load[1], *(low for low, _ in RANGES)]]),
                       [[0, 1, 0, 0, 0, 0]], rtol=0, atol=1e-12)


def test_shifted_log_axes_by_hand():
    # log(slew + 5 ps) and log(load + 1 fF): the kit's first index lies at these fractions
    unit = make_box().scale([[0.0186, 0.001, 0.0, 0.0, 0.0, 0.0]])[0]
    assert unit[0] == pytest.approx(np.log(23.6 / 5) / np.log(2512.4 / 5), rel=1e-12)
    assert unit[1] == pytest.approx(np.log(2) / np.log(301), rel=1e-12)


# sample points
def point_key(point):
    return (point.slew, point.load, point.dvth)


def test_points_inside_box():
    box = make_box()
    points = arc_points(2, box, INDEX_1, INDEX_2)
    assert {point.kind for point in points} == {"grid", "edge", "seed", "valid", "holdout"}
    for point in points:
        assert point.arc == 2
        box.check(point.slew, point.load, point.dvth)


def test_below_grid_edges_trained_at_zero_shift():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2)
    trained = {point_key(point) for point in points if point.kind == "edge"}
    zero = (0.0,) * 4
    for slew in (0.0, *INDEX_1):
        assert (slew, 0.0, zero) in trained
    for load in INDEX_2:
        assert (0.0, load, zero) in trained


def test_hypercube_reaches_below_grid():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2)
    drawn = [point for point in points if point.kind == "holdout" and any(point.dvth)]
    assert any(point.slew < INDEX_1[0] for point in drawn)
    assert any(point.load < INDEX_2[0] for point in drawn)


def test_grid_is_index_product_at_zero_shift():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2)
    grid = [point for point in points if point.kind == "grid"]
    expected = [(slew, load, (0.0,) * 4) for slew in INDEX_1 for load in INDEX_2]
    assert sorted(point_key(point) for point in grid) == sorted(expected)


def test_holdout_reaches_last_interval():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2)
    held = [point for point in points if point.kind == "holdout"]
    assert any(INDEX_1[-2] < point.slew < INDEX_1[-1] and INDEX_2[-2] < point.load < INDEX_2[-1]
               for point in held)

    # the far corner midpoint itself, at zero shift
    corner = (between(INDEX_1)[-1], between(INDEX_2)[-1], (0.0,) * 4)
    assert corner in {point_key(point) for point in held}


def test_holdout_differs_from_training():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2)
    training = {point_key(point) for point in points if point.kind in TRAINING_KINDS}
    held = [point_key(point) for point in points if point.kind == "holdout"]
    assert held
    assert not training.intersection(held)


# aged states
def test_aged_states_train_on_the_grid():
    points = arc_points(0, make_box(), INDEX_1, INDEX_2, aged=AGED)
    for number, state in enumerate(AGED):
        trained = {(point.slew, point.load) for point in points if point.kind == "corner" and point.dvth == state}
        corners = {(slew, load) for slew in (INDEX_1[0], INDEX_1[-1]) for load in (INDEX_2[0], INDEX_2[-1])}
        assert corners <= trained
        if number == len(AGED) - 1:
            # the last aged state holds the whole kit grid
            assert trained == {(slew, load) for slew in INDEX_1 for load in INDEX_2}
        else:
            # the others every other grid line, the last line always included
            rows = sorted({*INDEX_1[::2], INDEX_1[-1]})
            columns = sorted({*INDEX_2[::2], INDEX_2[-1]})
            assert trained == {(slew, load) for slew in rows for load in columns}


def test_aged_states_held_out_off_the_corners():
    box = make_box()
    points = arc_points(0, box, INDEX_1, INDEX_2, aged=AGED)
    training = {point_key(point) for point in points if point.kind in TRAINING_KINDS}
    for state in AGED:
        held = [point for point in points if point.kind == "holdout" and point.dvth == state]
        assert len(held) == AGED_HOLDOUT_COUNT
        assert not training.intersection(point_key(point) for point in held)
        for point in held:
            box.check(point.slew, point.load, point.dvth)


def test_aged_state_outside_box_refused():
    state = (0.0, 0.0, RANGES[2][1] * 1.01, 0.0)
    with pytest.raises(BoxError, match="XN0"):
        arc_points(0, make_box(), INDEX_1, INDEX_2, aged=[state])


def test_unit_edges_come_back_inside_the_box():
    box = make_box()
    corner = box.unscale(np.ones((1, box.dimensions)))[0]
    box.check(corner[0], corner[1], corner[2:])
    assert tuple(corner[2:]) == tuple(high for _, high in box.dvth)
    low = box.unscale(np.zeros((1, box.dimensions)))[0]
    assert tuple(low[2:]) == tuple(value for value, _ in box.dvth)
