import numpy as np
import pytest

from aldrift.liberty import LibertyError, bilinear, interpolation_misses, refine_grid
from aldrift.sampling import between

INDEX_1 = [0.1, 0.3, 0.9]
INDEX_2 = [0.01, 0.05, 0.2, 0.5]
TABLE = [
    [1.0, 3.0, 4.0, 6.0],
    [2.0, 5.0, 7.0, 8.0],
    [4.0, 6.0, 9.0, 12.0],
]


# off the grid
def test_first_interval():
    # u = (0.15 - 0.1) / 0.2 = 0.25, v = (0.02 - 0.01) / 0.04 = 0.25
    # 0.5625 * 1 + 0.1875 * 2 + 0.1875 * 3 + 0.0625 * 5 = 1.8125
    assert bilinear(INDEX_1, INDEX_2, TABLE, 0.15, 0.02) == pytest.approx(1.8125, rel=1e-12)


def test_last_interval():
    # u = (0.75 - 0.3) / 0.6 = 0.75, v = (0.35 - 0.2) / 0.3 = 0.5
    # 0.125 * 7 + 0.375 * 9 + 0.125 * 8 + 0.375 * 12 = 9.75
    assert bilinear(INDEX_1, INDEX_2, TABLE, 0.75, 0.35) == pytest.approx(9.75, rel=1e-12)


def test_mixed_intervals():
    # u = (0.2 - 0.1) / 0.2 = 0.5, v = (0.35 - 0.2) / 0.3 = 0.5
    # 0.25 * 4 + 0.25 * 7 + 0.25 * 6 + 0.25 * 8 = 6.25
    assert bilinear(INDEX_1, INDEX_2, TABLE, 0.2, 0.35) == pytest.approx(6.25, rel=1e-12)


# on the grid
def test_grid_values_returned():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(TABLE[i][j], rel=1e-12)


def test_shape_must_match_indices():
    with pytest.raises(LibertyError, match="shape"):
        bilinear(INDEX_1, INDEX_2, np.transpose(TABLE), 0.2, 0.1)
    with pytest.raises(LibertyError, match="shape"):
        bilinear(INDEX_1, INDEX_2[:-1], TABLE, 0.2, 0.1)


@pytest.mark.parametrize("x, y", [(0.099, 0.1), (0.91, 0.1), (0.2, 0.009), (0.2, 0.51)])
def test_outside_raises(x, y):
    with pytest.raises(LibertyError, match="outside"):
        bilinear(INDEX_1, INDEX_2, TABLE, x, y)


# grid refinement
def evaluator(function):
    def evaluate(slews, loads):
        x, y = np.meshgrid(slews, loads, indexing="ij")
        return np.stack([function(x, y), 2 * function(x, y) + 1])
    return evaluate


def midpoint_errors(index_1, index_2, function):
    table = function(*np.meshgrid(index_1, index_2, indexing="ij"))
    errors = []
    for x in np.concatenate([index_1, between(index_1)]):
        for y in np.concatenate([index_2, between(index_2)]):
            value = function(x, y)
            errors.append(abs(bilinear(index_1, index_2, table, x, y) - value) / abs(value))
    return np.array(errors)


def test_bilinear_function_needs_no_refinement():
    index_1 = np.array([0.0186, 0.0966, 0.174, 0.3294])
    index_2 = np.array([0.001, 0.0234, 0.039])

    refined_1, refined_2, met = refine_grid(index_1, index_2,
                                            evaluator(lambda x, y: 0.02 + 0.4 * x + 3.0 * y + 5.0 * x * y))
    assert met
    assert np.array_equal(refined_1, index_1)
    assert np.array_equal(refined_2, index_2)


def test_curved_function_is_refined():
    def function(x, y):
        return np.exp(3 * x) * (1 + y**2)

    index_1 = np.array([0.0, 0.2, 0.4])
    index_2 = np.array([0.0, 0.25, 0.5])
    assert midpoint_errors(index_1, index_2, function).max() > 0.005

    refined_1, refined_2, met = refine_grid(index_1, index_2, evaluator(function))
    assert met
    assert len(refined_1) > len(index_1)
    assert len(refined_2) > len(index_2)
    assert set(index_1) <= set(refined_1)
    assert set(index_2) <= set(refined_2)
    assert midpoint_errors(refined_1, refined_2, function).max() <= 0.005
    assert interpolation_misses(refined_1, refined_2, evaluator(function)) == ([], [])


def test_linear_axis_left_alone():
    index_1 = [0.0, 0.125, 0.25]
    index_2 = [0.0, 0.5, 1.0]

    refined_1, refined_2, met = refine_grid(index_1, index_2, evaluator(lambda x, y: np.exp(3 * x) * (2 + y)))
    assert met
    assert len(refined_1) > len(index_1)
    assert list(refined_2) == index_2
