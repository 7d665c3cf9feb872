"""Checks of the ring study, and a ring period by hand on made-up linear cells."""

import math
from pathlib import Path

import numpy as np
import pytest

from aldrift.studies import ring, ring_reference, gates
from aldrift.calculator import propagate_constants
from synthetic_cells import LinearModel, build_design, cell_timing, constraints


# ring frequency, 10 % of ngspice's
@pytest.mark.parametrize("value, passed", [(1.10e9, True), (0.90e9, True), (1.1001e9, False), (0.8999e9, False),
                                           (2.0e9, False)])
def test_frequency_check_bound(value, passed):
    check = gates.check_frequency(value, 1.0e9)
    assert check.passed is passed
    assert check.bound == pytest.approx(1e8)


@pytest.mark.parametrize("value, reference", [(0.0, 1e9), (1e9, 0.0), (math.nan, 1e9), (1e9, math.inf), (-1e9, 1e9)])
def test_frequency_check_refuses_garbled_values(value, reference):
    with pytest.raises(gates.StudyError):
        gates.check_frequency(value, reference)


# ring sigma relative to its mean, 10 % of the transistor-level Monte Carlo's
@pytest.mark.parametrize("sigma, passed", [(0.0, False), (2 * 0.0064, False), (0.0064 * 1.1001, False),
                                           (0.0064 * 0.8999, False), (0.0064 * 0.847, False),
                                           (0.0064 * 1.0999, True), (0.0064 * 0.9001, True), (0.0064, True)])
def test_ring_sigma_check_bound(sigma, passed):
    assert gates.check_ring_sigma(sigma, 0.0064).passed is passed


@pytest.mark.parametrize("check", [gates.check_ring_sigma, gates.check_drift_sigma])
@pytest.mark.parametrize("sigma, reference", [(0.0064, 0.0), (-1.0, 0.0064), (math.nan, 0.0064),
                                              (0.0064, math.nan)])
def test_sigma_checks_refuse_garbled_values(check, sigma, reference):
    with pytest.raises(gates.StudyError):
        check(sigma, reference)


# each chip's drift sigma, 30 % of the transistor-level one
@pytest.mark.parametrize("sigma, passed", [(0.0, False), (2 * 0.078, False), (0.078 * 1.3001, False),
                                           (0.078 * 0.6999, False), (0.078 * 1.2999, True), (0.078 * 0.7001, True)])
def test_drift_sigma_check_bound(sigma, passed):
    assert gates.check_drift_sigma(sigma, 0.078).passed is passed


def test_relative_sigma_and_chip_drift_by_hand():
    values = np.array([7.0e8, 7.2e8, 7.1e8])
    assert gates.Sample.relative(values) == pytest.approx(1e7 / 7.1e8)
    assert gates.Sample.drift(values, values * 0.99) == pytest.approx([-1.0, -1.0, -1.0])


def test_problems_name_every_failed_check():
    passed = gates.check_frequency(1e9, 1e9)
    failed = gates.check_frequency(1.2e9, 1e9)
    rows = [gates.FrequencyRow("fresh", 0.0, 1e9, 1e9, passed), gates.FrequencyRow("tt_aged_10y", 1.0, 1.2e9, 1e9, failed)]
    chips = gates.Sample([0, 1], np.ones(2), np.ones(2), np.ones(2), np.ones(2))
    entry = ring_reference.Entry(3.15576e8, 10, "a" * 64, 1430.0e-12)
    comparison = ring_reference.Comparison(Path("ring_reference.csv"), 200, [(0.0, 3)],
                                           [ring_reference.ChipCheck(entry, "a" * 64, 1430.02e-12)])
    sigma = gates.SigmaRow(1.0, 100, [], chips, gates.check_ring_sigma(0.0, 0.0064),
                             gates.check_drift_sigma(0.2, 0.078), 1.0, comparison)
    from types import SimpleNamespace

    from aldrift.studies import spread
    edge = SimpleNamespace(against_ngspice=spread.check_ngspice(0.7, 0.7), against_linear=spread.check_linear(1.4, 0.7))
    stage = SimpleNamespace(instance="s4", edges={"rise": edge})
    studies = gates.Studies(rows, sigma, stage, 1.0)
    problems = studies.problems
    assert len(problems) == 6
    assert problems[0].startswith("ring frequency at tt_aged_10y: +20.00 %")
    assert problems[1].startswith("ring sigma at ten years: 0.0000 % of the mean against ngspice's 0.6400 %")
    assert problems[2].startswith("ring drift sigma at ten years: 0.2000 % against ngspice's 0.0780 %")
    assert problems[3].startswith("1 of 200 ring chip decks differ from ring_reference.csv (the first is chip 3 at 0 s)")
    assert problems[4].startswith("ring chip 10 at 3.15576e+08 s ran at 1430.020 ps against 1430.000 ps")
    assert problems[5].startswith("spread s4 rise: sigma 1.4000 ps against the linearised 0.7000 ps")

    # a row of misses.csv for each, with the reference as measured and the calculator as predicted
    misses = studies.misses
    assert [(miss.arc, miss.target, miss.point) for miss in misses] == [
        ("ring", "frequency", "tt_aged_10y"), ("ring", "relative sigma", "1 s"), ("ring", "chip drift sigma", "1 s"),
        ("ring reference", "deck hash", ""), ("ring reference", "period", "chip 10 at 3.15576e+08 s"),
        ("spread s4", "cell_rise sigma", "against linearised")]
    assert all(miss.source == "studies" for miss in misses)
    assert (misses[0].measured, misses[0].predicted, misses[0].error, misses[0].limit) == pytest.approx(
        (1000.0, 1200.0, 200.0, 100.0))
    assert (misses[1].measured, misses[1].predicted, misses[1].limit) == pytest.approx((0.64, 0.0, 0.064))
    assert (misses[4].measured, misses[4].predicted, misses[4].error) == pytest.approx((1430.0, 1430.02, 0.02))
    assert (misses[5].measured, misses[5].predicted, misses[5].limit) == pytest.approx((0.7, 1.4, 0.21))


# a three-stage ring of linear inverters
def linear_ring(model):
    library = {"inv": cell_timing("inv", "!A", ["A"], {"A": model})}
    design = build_design("ring", {"tap": "output"}, [
        ("r0", "inv", {"A": "tap", "Y": "n0"}), ("r1", "inv", {"A": "n0", "Y": "n1"}),
        ("r2", "inv", {"A": "n1", "Y": "tap"})], library)
    _, pins = propagate_constants(design, constraints(), library)
    stages = ring.ring_stages(design, library, pins)
    return ring.Ring(design, constraints(), library, stages, {}, pins, None, None, "tt", None)


def test_ring_period_by_hand():
    # the settled slew solves s = 0.02 + 0.2·s, so s = 0.025 ns and every delay is 0.03 + 0.1·0.025
    subject = linear_ring(LinearModel(0.03, gain=0.1, slew_base=0.02, slew_gain=0.2))
    state, period = ring.at_shifts(subject, {name: () for name in subject.design.instances})
    assert [stage.instance for stage in subject.stages] == ["r0", "r1", "r2"]
    assert period == pytest.approx(3 * 2 * (0.03 + 0.1 * 0.025), abs=6 * 0.1 * 1e-5)
    assert ring.stage_delays(subject, state)[1] == pytest.approx((0.0325, 0.0325), abs=1e-6)
