import math
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from aldrift.holdout import (HoldoutError, aged_mask, check_cell, limit_ps, read_points, state_mask,
                             worst_error)


@pytest.mark.parametrize("measured, expected", [
    (100.0, 5.0),
    (200.0, 10.0),
    (10.0, 2.0),
    (40.0, 2.0),
    (1.0, 2.0),
])
def test_limit_is_five_percent_or_two_ps(measured, expected):
    assert limit_ps(measured) == pytest.approx(expected, rel=1e-12)


# percentage limit
def test_just_past_five_percent_fails():
    worst = worst_error("arc", "cell_rise", [0], [200.0], [210.2])
    assert worst.limit_ps == pytest.approx(10.0)
    assert not worst.passed


def test_just_inside_five_percent_passes():
    worst = worst_error("arc", "cell_rise", [0], [200.0], [209.8])
    assert worst.passed
    assert worst.error_pct == pytest.approx(4.9, rel=1e-9)


# floor limit
def test_just_past_two_ps_fails():
    worst = worst_error("arc", "cell_fall", [0], [20.0], [22.1])
    assert worst.limit_ps == pytest.approx(2.0)
    assert not worst.passed


def test_just_inside_two_ps_passes():
    assert worst_error("arc", "cell_fall", [0], [20.0], [21.9]).passed


# worst point
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_found_in_either_order(order):
    points = [7, 3]
    measured = [100.0, 100.0]
    predicted = [101.0, 104.0]
    worst = worst_error("arc", "cell_rise", [points[i] for i in order],
                        [measured[i] for i in order], [predicted[i] for i in order])
    assert worst.point == 3
    assert worst.error_ps == pytest.approx(4.0)
    assert worst.predicted_ps == 104.0


def test_worst_is_by_share_of_limit():
    # 3 ps on 20 ps uses 150 % of its 2 ps floor, 4 ps on 200 ps only 40 % of its 10 ps
    worst = worst_error("arc", "rise_transition", [11, 12], [200.0, 20.0], [204.0, 23.0])
    assert worst.point == 12
    assert worst.error_ps == pytest.approx(3.0)
    assert not worst.passed


# bad input
@pytest.mark.parametrize("measured, predicted", [
    ([], []),
    ([100.0, 120.0], [100.0]),
    ([100.0, math.nan], [100.0, 120.0]),
    ([100.0, 120.0], [math.nan, 120.0]),
])
def test_worst_error_rejects_bad_input(measured, predicted):
    with pytest.raises(HoldoutError, match="A1->Y"):
        worst_error("A1->Y", "cell_rise", list(range(len(measured))), measured, predicted)


# A slow ramp into no load gives a negative delay inside the box (o21ai_1 A2 with A1=0, B1=1 at
# 2020 ps and 0.28 fF falls at -24.9 ps), which is scored against its magnitude.
@pytest.mark.parametrize("measured, predicted, passed", [
    (-24.9, -26.8, True),    # 1.9 ps on the 2 ps floor
    (-24.9, -27.0, False),   # 2.1 ps
    (-60.0, -62.9, True),    # 2.9 ps on 5 % of 60 ps
    (-60.0, -63.1, False),
    (0.0, 1.9, True),
])
def test_negative_delay_scored_against_its_magnitude(measured, predicted, passed):
    worst = worst_error("o21ai:A2->Y:A10B11", "cell_fall", [0, 1], [100.0, measured], [100.0, predicted])
    assert worst.point == 1
    assert worst.passed is passed


# point files
COLUMNS = ["arc", "kind", "slew", "load", "status",
           "cell_rise", "cell_fall", "rise_transition", "fall_transition", "dvth_XN0"]


def good_frame():
    return pd.DataFrame({
        "arc": ["nand2:A->Y:B1", "nand2:A->Y:B1"],
        "kind": ["train", "holdout"],
        "slew": [0.0186, 0.174],
        "load": [0.001, 0.039],
        "status": ["ok", "ok"],
        "cell_rise": [0.021, 0.064],
        "cell_fall": [0.018, 0.055],
        "rise_transition": [0.025, 0.110],
        "fall_transition": [0.017, 0.081],
        "dvth_XN0": [0.0, 0.06],
    }, columns=COLUMNS)


def test_good_file_reads(tmp_path):
    path = tmp_path / "points.csv"
    good_frame().to_csv(path, index=False)

    frame = read_points(path)
    assert list(frame.columns) == COLUMNS
    assert len(frame) == 2
    assert frame.cell_rise.iloc[1] == pytest.approx(0.064)


def test_missing_file(tmp_path):
    with pytest.raises(HoldoutError, match="missing"):
        read_points(tmp_path / "absent.csv")


def test_empty_file(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("")
    with pytest.raises(HoldoutError, match="points.csv"):
        read_points(path)


def test_header_only_file(tmp_path):
    path = tmp_path / "points.csv"
    good_frame().iloc[:0].to_csv(path, index=False)
    with pytest.raises(HoldoutError, match="points.csv"):
        read_points(path)


def test_missing_column(tmp_path):
    path = tmp_path / "points.csv"
    good_frame().drop(columns="fall_transition").to_csv(path, index=False)
    with pytest.raises(HoldoutError, match="lacks columns.*fall_transition"):
        read_points(path)


@pytest.mark.parametrize("column", ["cell_rise", "slew", "dvth_XN0"])
def test_non_numeric_value(tmp_path, column):
    path = tmp_path / "points.csv"
    frame = good_frame()
    frame[column] = frame[column].astype(object)
    frame.loc[1, column] = "abc"
    frame.to_csv(path, index=False)
    with pytest.raises(HoldoutError, match=f"column {column} is not numeric"):
        read_points(path)


# aged subsets of the hold-out points
class Constant:
    """A surrogate that predicts 0.050 ns for every target."""

    def predict(self, rows):
        return np.full((len(rows), 4), 0.050)


def shifted_frame():
    # hold-out points: one fresh, one at an aged state, one at another shift
    return pd.DataFrame({
        "arc": ["n:A->Y:B1"] * 4,
        "kind": ["train", "holdout", "holdout", "holdout"],
        "slew": [0.0186, 0.174, 0.174, 0.174],
        "load": [0.001, 0.039, 0.039, 0.039],
        "status": ["ok"] * 4,
        "cell_rise": [0.05, 0.0501, 0.0520, 0.0540],
        "cell_fall": [0.05] * 4,
        "rise_transition": [0.05] * 4,
        "fall_transition": [0.05] * 4,
        "dvth_XN0": [0.0, 0.0, 0.010, 0.020],
        "dvth_XP0": [0.0, 0.0, 0.011, -0.020],
    })


def cell_result():
    return SimpleNamespace(arcs=[SimpleNamespace(name="n:A->Y:B1")], surrogates=[Constant()])


def test_aged_mask_keeps_points_with_a_shift():
    frame = shifted_frame()
    rows = check_cell(cell_result(), frame, aged_mask(frame))
    rise = next(row for row in rows if row.target == "cell_rise")
    assert rise.point == 3 and rise.error_ps == pytest.approx(4.0)


@pytest.mark.parametrize("states, point, error_ps", [([(0.010, 0.011)], 2, 2.0), ([(0.020, -0.020)], 3, 4.0),
                                                      ([(0.020, -0.020), (0.010, 0.011)], 3, 4.0),
                                                      ([(0.010, 0.011), (0.020, -0.020)], 3, 4.0)])
def test_state_mask_keeps_exact_states(states, point, error_ps):
    frame = shifted_frame()
    rows = check_cell(cell_result(), frame, state_mask(frame, states))
    rise = next(row for row in rows if row.target == "cell_rise")
    assert rise.point == point and rise.error_ps == pytest.approx(error_ps)


def test_mask_that_leaves_no_point_fails():
    frame = shifted_frame()
    with pytest.raises(HoldoutError, match="no hold-out points"):
        check_cell(cell_result(), frame, state_mask(frame, [(0.010, 0.0110001)]))
