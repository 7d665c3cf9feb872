import math
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from aldrift.studies import ring as ring_study
from aldrift.studies.spread import (Condition, SpreadError, check_draws, check_linear, check_ngspice, linear_sigma,
                            sample_sigma, sampling_error, spread_points, study)

ROOT = Path(__file__).resolve().parents[1]
TEN_YEARS = 3.15576e8


@lru_cache(maxsize=None)
def ring():
    case = ring_study.RING_CASE
    return ring_study.read_ring(case["verilog"], case["sdc"], case["profile"], ROOT / "tests" / "cases" / "ageing.toml",
                                "tt", ROOT / "build", top=case["top"])


# against ngspice, 1 ps floor
@pytest.mark.parametrize("sigma, reference, passed", [(1.71, 0.7, False), (1.69, 0.7, True), (1.99, 3.0, False),
                                                      (2.01, 3.0, True), (0.0, 3.0, False), (6.0, 3.0, False)])
def test_ngspice_floor(sigma, reference, passed):
    check = check_ngspice(sigma, reference)
    assert check.bound == pytest.approx(1.0)
    assert check.passed is passed


# against ngspice, 10 %
@pytest.mark.parametrize("sigma, passed", [(22.01, False), (21.99, True), (17.99, False), (18.01, True),
                                           (0.0, False), (40.0, False)])
def test_ngspice_ten_percent(sigma, passed):
    check = check_ngspice(sigma, 20.0)
    assert check.bound == pytest.approx(2.0)
    assert check.passed is passed
    assert (check.margin >= 0) is passed


def test_zero_and_double_pass_the_floor_but_not_the_linear_check():
    for sigma in (0.0, 1.4):
        assert check_ngspice(sigma, 0.7).passed
        assert not check_linear(sigma, 0.7).passed


# against the linearised sigma
@pytest.mark.parametrize("sigma, passed", [(0.911, False), (0.909, True), (0.489, False), (0.491, True),
                                           (0.0, False), (1.4, False)])
def test_linear_thirty_percent(sigma, passed):
    check = check_linear(sigma, 0.7)
    assert check.bound == pytest.approx(0.21)
    assert check.passed is passed


@pytest.mark.parametrize("check", [check_ngspice, check_linear])
@pytest.mark.parametrize("sigma, reference", [(math.nan, 1.0), (1.0, math.nan), (-0.1, 1.0), (1.0, math.inf)])
def test_garbled_sigma_fails(check, sigma, reference):
    with pytest.raises(SpreadError):
        check(sigma, reference)


def test_zero_linear_sigma_fails():
    with pytest.raises(SpreadError):
        check_linear(0.5, 0.0)


# statistics
def test_linear_sigma_by_hand():
    # sqrt(0.05² · 100 + 0.02² · 225 + 0) = sqrt(0.25 + 0.09)
    assert linear_sigma([0.05, -0.02, 0.0], [100.0, 225.0, 400.0]) == pytest.approx(math.sqrt(0.34), rel=1e-12)


@pytest.mark.parametrize("slopes, variances", [([0.1, 0.2], [1.0]), ([], []), ([0.1, math.nan], [1.0, 1.0]),
                                               ([0.1, 0.2], [1.0, -1.0])])
def test_garbled_linear_inputs_fail(slopes, variances):
    with pytest.raises(SpreadError):
        linear_sigma(slopes, variances)


def test_sample_sigma_uses_ddof_one():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert sampling_error(100) == pytest.approx(0.0711, abs=1e-4)
    for values in ([1.0], [1.0, math.nan]):
        with pytest.raises(SpreadError):
            sample_sigma(values)


@pytest.mark.parametrize("draws", [np.zeros((4, 5)), np.array([[0.01] * 6, [math.nan] + [0.01] * 5]),
                                   np.zeros((0, 6)), np.zeros(6)])
def test_garbled_draws_fail(draws):
    with pytest.raises(SpreadError):
        check_draws(draws, 6)


def test_points_per_edge():
    conditions = {"rise": Condition("rise", 0.048, 0.0029), "fall": Condition("fall", 0.043, 0.0030)}
    mean = np.array([0.01, 0.0, 0.002])
    draws = np.array([[0.02, 0.01, 0.0], [0.0, -0.01, 0.004]])
    sigmas = np.array([0.011, 0.012, 0.013])
    points, layout = spread_points(0, conditions, mean, draws, sigmas)
    assert len(points) == 2 * (1 + 2 + 6)
    for edge, condition in conditions.items():
        centre, first, pairs = layout[edge]
        assert {points[i].slew for i in range(centre, pairs + 6)} == {condition.slew}
        assert points[centre].dvth == pytest.approx(mean)
        assert points[first + 1].dvth == pytest.approx(draws[1])
        assert points[pairs + 2].dvth == pytest.approx([0.01, 0.012, 0.002])
        assert points[pairs + 3].dvth == pytest.approx([0.01, -0.012, 0.002])


# the real stage at a small sample count
def test_stage_on_ngspice(tmp_path):
    draws = ring_study.draws(ring(), TEN_YEARS, samples=12)
    draws["s4"] = draws["s4"].copy()
    draws["s4"][3, 0] = 0.2
    result = study(ring(), "s4", TEN_YEARS, "tt", tmp_path, sample_draws=draws)
    assert result.missed_samples == [3]
    assert result.held == [0, 1, 2, *range(4, 12)]
    for edge in result.edges.values():
        assert len(edge.ngspice) == len(edge.surrogate) == 11
        assert abs(edge.centre[0] - edge.centre[1]) < 1.0
        assert edge.against_ngspice.passed and edge.against_linear.passed


@pytest.mark.parametrize("change", ["nan", "devices", "empty", "corner", "instance", "time"])
def test_garbled_study_inputs_fail(tmp_path, change):
    draws = ring_study.draws(ring(), TEN_YEARS, samples=4)
    instance, corner, time = "s4", "tt", TEN_YEARS
    if change == "nan":
        draws["s4"] = draws["s4"].copy()
        draws["s4"][1, 2] = math.nan
    elif change == "devices":
        draws["s4"] = draws["s4"][:, :5]
    elif change == "empty":
        draws["s4"] = draws["s4"][:0]
    elif change == "corner":
        corner = "nokit"
    elif change == "instance":
        instance = "s99"
    else:
        time = 2.0e8
    with pytest.raises(SpreadError):
        study(ring(), instance, time, corner, tmp_path, sample_draws=draws)
    assert not (tmp_path / "runs").exists()
