import numpy as np
import pytest

from aldrift import characterise, sampling
from aldrift.characterise import CharacterisationError, stop_reason, validation_share

INDEX_1 = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074])
INDEX_2 = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])


def make_box():
    return sampling.Box((0.0, 2.5074), (0.0, 0.3), ("XP0", "XN0"), ((-0.05, 0.07), (-0.06, 0.07)))


# stopping rule
@pytest.mark.parametrize("worst, count, expected", [
    (0.5, 200, "met"),
    (0.5001, 200, None),
    (0.49, 390, "met"),
    (0.9, 350, None),       # 350 + 50 reaches the cap of 400 exactly
    (0.9, 351, "cap"),
    (1.7, 380, "cap"),
])
def test_stop_reason(worst, count, expected):
    assert stop_reason(worst, count, 50, stop_share=0.5, cap=400) == expected


@pytest.mark.parametrize("worst", [float("nan"), float("inf"), -0.1])
def test_stop_reason_refuses_a_garbled_score(worst):
    with pytest.raises(CharacterisationError):
        stop_reason(worst, 200, 50)


class Flat:
    """A surrogate that predicts given values in ns."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)

    def predict(self, rows):
        return self.values


def test_validation_share_by_point_and_target():
    measured = [[0.100, 0.200, 0.030, 0.040], [1.000, 1.000, 1.000, 1.000]]
    # point 0: 3 ps on a 5 ps limit in cell_rise; point 1: 60 ps on 50 ps in fall_transition
    predicted = [[0.103, 0.200, 0.030, 0.040], [1.000, 1.000, 1.000, 1.060]]
    shares = validation_share(Flat(predicted), [[0, 0, 0, 0]] * 2, measured)
    assert shares == pytest.approx([0.6, 1.2])
    # the same errors in the other order
    shares = validation_share(Flat(predicted[::-1]), [[0, 0, 0, 0]] * 2, measured[::-1])
    assert shares == pytest.approx([1.2, 0.6])


def test_validation_share_of_a_negative_delay():
    # -24.9 ps against -26.8 ps uses 1.9 of the 2 ps floor
    shares = validation_share(Flat([[-0.0268, 0.1, 0.1, 0.1]]), [[0, 0, 0, 0]], [[-0.0249, 0.1, 0.1, 0.1]])
    assert shares == pytest.approx([0.95])


# validation and near points
def test_validation_seed_differs_by_round_and_arc():
    box = make_box()
    slow = sampling.slow_box(box, INDEX_1, INDEX_2)
    first = sampling.validation_points(0, box, 1, 0, slow)
    assert len(first) == sampling.VALID_COUNT
    assert {point.kind for point in first} == {"valid"} and {point.round for point in first} == {1}
    assert sampling.validation_points(0, box, 1, 0, slow) == first
    keys = {(point.slew, point.load, point.dvth) for point in first}
    for other in (sampling.validation_points(0, box, 2, 0, slow), sampling.validation_points(1, box, 1, 1, slow)):
        assert not keys & {(point.slew, point.load, point.dvth) for point in other}


def test_part_of_validation_in_the_slow_box():
    box = make_box()
    slow = sampling.slow_box(box, INDEX_1, INDEX_2)
    points = sampling.validation_points(0, box, 1, 0, slow)
    inside = [point for point in points if point.slew >= INDEX_1[-3] and point.load <= INDEX_2[1]]
    assert len(inside) >= sampling.VALID_SLOW_COUNT
    for point in points:
        box.check(point.slew, point.load, point.dvth)


def test_near_points_stay_in_the_box_around_their_centres():
    box = make_box()
    centres = np.array([[2.5074, 0.0, 0.07, -0.06], [0.1, 0.02, 0.0, 0.0]])
    points = sampling.near_points(3, box, centres, 2, 3)
    assert len(points) == len(centres) * sampling.NEAR_EACH
    assert {point.kind for point in points} == {"near"} and {point.arc for point in points} == {3}
    for point in points:
        box.check(point.slew, point.load, point.dvth)
    unit = box.scale([[point.slew, point.load, *point.dvth] for point in points])
    centre_unit = box.scale(centres)
    for number, row in enumerate(unit):
        assert np.max(np.abs(row - centre_unit[number // sampling.NEAR_EACH])) < 6 * sampling.NEAR_SPREAD


def test_capped_arc_over_its_limit_is_a_miss():
    # an arc that stops at the cap over its limit stands in CellResult.capped and leaves its cell out
    from aldrift import report

    result = characterise.CellResult("cell", "tt", [], [], [], None, {}, 0.0, False, capped={"cell:A->Y:B1": 1.3})
    reason = report.cell_misses(result, [], [])
    assert "cell:A->Y:B1 reached the cap" in reason and "1.30" in reason
    assert report.cell_misses(characterise.CellResult("cell", "tt", [], [], [], None, {}, 0.0, False), [], []) is None


# drift pairs in validation
class Linear:
    """A surrogate whose four values are a + b times the first shift, in ns."""

    def __init__(self, slope):
        self.slope = slope

    def predict(self, rows):
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        return np.column_stack([0.1 + self.slope * rows[:, 2]] * 4)


def pair_frame(aged_ns, fresh_ns, link=0, shift=0.01):
    import pandas as pd

    return pd.DataFrame({
        "link": [link, link], "slew": [0.1, 0.1], "load": [0.01, 0.01],
        "dvth_XP0": [shift, 0.0], "dvth_XN0": [0.0, 0.0],
        **{target: [aged_ns, fresh_ns] for target in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
    })


COLUMNS = ["slew", "load", "dvth_XP0", "dvth_XN0"]


@pytest.mark.parametrize("slope, share", [
    (0.0, 1.0 / 0.3 * 1.0),     # no modelled drift against 1 ps: the floor bound is 0.3 ps
    (0.2, 1.0 / 0.3 * 1.0),     # 2 ps against 1 ps
    (0.1, 0.0),
    (0.13, 0.3 / 0.3),          # just at the floor
])
def test_drift_share_of_a_pair(slope, share):
    # ngspice drifted 1 ps (0.101 ns against 0.100 ns) at a 10 mV shift
    shares, aged = characterise.drift_shares(Linear(slope), pair_frame(0.101, 0.100), COLUMNS)
    assert shares == pytest.approx([share], abs=1e-9)
    assert aged[0][2] == 0.01


def test_drift_shares_in_both_orders():
    import pandas as pd

    first = pair_frame(0.101, 0.100, link=0)
    second = pair_frame(0.1015, 0.100, link=1)
    frame = pd.concat([first, second], ignore_index=True)
    shares, _ = characterise.drift_shares(Linear(0.1), frame, COLUMNS)
    backwards, _ = characterise.drift_shares(Linear(0.1), frame.iloc[::-1], COLUMNS)
    assert sorted(shares) == pytest.approx(sorted(backwards))
    # 0.5 ps off a 1.5 ps drift, whose bound is a quarter of it
    assert max(shares) == pytest.approx(0.5 / 0.375)


def test_pair_without_a_twin_fails():
    frame = pair_frame(0.101, 0.100).iloc[:1]
    with pytest.raises(CharacterisationError, match="pair 0"):
        characterise.drift_shares(Linear(0.1), frame, COLUMNS)


def test_pair_of_two_aged_points_fails():
    frame = pair_frame(0.101, 0.100)
    frame.loc[1, "dvth_XP0"] = 0.01
    with pytest.raises(CharacterisationError, match="2 shifted"):
        characterise.drift_shares(Linear(0.1), frame, COLUMNS)


def test_validation_pairs_at_every_aged_state():
    box = make_box()
    states = [(0.01, 0.001), (0.02, 0.002)]
    points = sampling.validation_points(0, box, 3, 0, None, states)
    linked = [point for point in points if point.link >= 0]
    assert len(linked) == 2 * sampling.VALID_PAIRS * len(states)
    for link in {point.link for point in linked}:
        aged, twin = [point for point in linked if point.link == link]
        assert aged.dvth in states and twin.dvth == (0.0, 0.0)
        assert (aged.slew, aged.load) == (twin.slew, twin.load)


def test_near_pairs_keep_their_state_and_twin():
    box = make_box()
    points = sampling.near_pairs(0, box, 2.5074, 0.0, (0.01, 0.001), 2, 0)
    assert len(points) == 2 * sampling.NEAR_EACH
    for aged, twin in zip(points[::2], points[1::2]):
        assert aged.dvth == (0.01, 0.001) and twin.dvth == (0.0, 0.0)
        assert (aged.slew, aged.load) == (twin.slew, twin.load)
        box.check(aged.slew, aged.load, aged.dvth)
