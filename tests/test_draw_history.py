"""Monte Carlo histories: the law of each time, chips that never recover, and a time-zero part per chip."""

import math

import numpy as np
import pytest

from aldrift import ageing
from aldrift.ageing import AgeingError, DeviceStress

TIMES = (0.0, 1e5, 3.15576e8)


def stresses(defects_last=(2.0, 50.0, 0.0), exponent=0.16, sigma=0.004):
    """Three devices whose N_T grows as t^n up to the latest time, one of them never stressed."""
    table = {}
    for time in TIMES:
        share = (time / TIMES[-1]) ** exponent
        table[time] = [DeviceStress(f"X{index}", "pmos", 0.5, count * share, 0.0003 * (index + 1), sigma)
                       for index, count in enumerate(defects_last)]
    return table


def test_each_time_keeps_the_law_of_its_defect_count():
    samples = 20000
    table = stresses()
    draws = ageing.draw_history(table, samples, 4242)
    for time in TIMES[1:]:
        part = draws[time] - draws[0.0]
        for column, stress in enumerate(table[time]):
            count, eta = stress.defects, stress.eta
            mean_error = math.sqrt(2 * count * eta ** 2 / samples)
            assert abs(part[:, column].mean() - count * eta) <= 4 * mean_error + 1e-15
            variance_error = math.sqrt((24 * count * eta ** 4 + 8 * count ** 2 * eta ** 4) / samples)
            assert abs(part[:, column].var() - 2 * count * eta ** 2) <= 4 * variance_error + 1e-15


def test_a_chip_never_recovers_and_keeps_its_time_zero_part():
    draws = ageing.draw_history(stresses(), 500, 7)
    assert np.all(draws[TIMES[1]] >= draws[0.0]) and np.all(draws[TIMES[2]] >= draws[TIMES[1]])
    assert np.all(draws[TIMES[2]][:, 2] == draws[0.0][:, 2])
    assert draws[0.0].std(axis=0) == pytest.approx([0.004] * 3, rel=0.1)


def test_time_zero_part_does_not_depend_on_the_times_asked():
    table = stresses()
    every = ageing.draw_history(table, 50, 11)
    fewer = ageing.draw_history({0.0: table[0.0], TIMES[1]: table[TIMES[1]]}, 50, 11)
    assert np.array_equal(every[0.0], fewer[0.0])


def test_seed_repeats_and_another_differs():
    table = stresses()
    first = ageing.draw_history(table, 50, 11)
    again = ageing.draw_history(table, 50, 11)
    other = ageing.draw_history(table, 50, 12)
    for time in TIMES:
        assert np.array_equal(first[time], again[time])
        assert not np.any(first[time] == other[time])


def test_other_devices_at_another_time_are_refused():
    table = stresses()
    table[TIMES[1]] = table[TIMES[1]][:2]
    with pytest.raises(AgeingError, match="holds other devices"):
        ageing.draw_history(table, 10, 1)


def test_fewer_defects_later_is_refused():
    table = stresses()
    table[TIMES[1]] = [DeviceStress(stress.name, stress.kind, stress.fraction, stress.defects * 2 + 1, stress.eta,
                                    stress.sigma) for stress in table[TIMES[1]]]
    with pytest.raises(AgeingError, match="fewer defects at 3.15576e\\+08 s than at 100000 s"):
        ageing.draw_history(table, 10, 1)


def test_no_time_is_refused():
    with pytest.raises(AgeingError, match="no stress time"):
        ageing.draw_history({}, 10, 1)
