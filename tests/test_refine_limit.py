import numpy as np
import pytest

from aldrift import liberty


def kinked(axis, kinks):
    """Tables piecewise linear along one axis with corners at kinks, flat along the other.

    Bilinear interpolation is exact once every kink is a grid point, so the
    refined size is known before the run.
    """
    def function(values):
        return 1.0 + sum(np.abs(values - kink) for kink in kinks)

    def evaluate(slews, loads):
        x, y = np.meshgrid(slews, loads, indexing="ij")
        table = function(x if axis == 0 else y)
        return np.stack([table, 2 * table + 1])
    return evaluate


FLAT = [0.0, 1.0]


def grids(axis, index):
    return (index, FLAT) if axis == 0 else (FLAT, index)


@pytest.fixture
def limit(monkeypatch):
    monkeypatch.setattr(liberty, "MAX_INDEX", 5)
    return 5


# exactly at the limit
@pytest.mark.parametrize("axis", [0, 1])
def test_refinement_reaching_limit_is_met(limit, axis):
    index = [0.0, 1.0, 2.0]
    refined_1, refined_2, met = liberty.refine_grid(*grids(axis, index), kinked(axis, [0.5, 1.5]))

    assert met
    refined, flat = (refined_1, refined_2) if axis == 0 else (refined_2, refined_1)
    assert len(refined) == limit
    assert list(refined) == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert list(flat) == FLAT


# one point past the limit
@pytest.mark.parametrize("axis", [0, 1])
def test_refinement_past_limit_is_not_met(limit, axis):
    index = [0.0, 1.0, 2.0, 3.0]
    refined_1, refined_2, met = liberty.refine_grid(*grids(axis, index), kinked(axis, [0.5, 1.5]))

    # the grid stops before the step that would pass the limit
    assert not met
    refined = refined_1 if axis == 0 else refined_2
    assert list(refined) == index
