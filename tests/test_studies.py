"""Checks of the ring study, and a ring period by hand on made-up linear cells."""

import math

import pytest

from aldrift import ring, studies
from aldrift.calculator import propagate_constants
from synthetic_cells import LinearModel, build_design, cell_timing, constraints


# ring frequency, 10 % of ngspice's
@pytest.mark.parametrize("value, passed", [(1.10e9, True), (0.90e9, True), (1.1001e9, False), (0.8999e9, False),
                                           (2.0e9, False)])
def test_frequency_check_bound(value, passed):
    check = studies.check_frequency(value, 1.0e9)
    assert check.passed is passed
    assert check.bound == pytest.approx(1e8)


@pytest.mark.parametrize("value, reference", [(0.0, 1e9), (1e9, 0.0), (math.nan, 1e9), (1e9, math.inf), (-1e9, 1e9)])
def test_frequency_check_refuses_garbled_values(value, reference):
    with pytest.raises(studies.StudyError):
        studies.check_frequency(value, reference)


# ring sigma, 30 % of the transistor-level Monte Carlo's
@pytest.mark.parametrize("sigma, passed", [(0.0, False), (2 * 4.8e6, False), (4.8e6 * 1.3001, False),
                                           (4.8e6 * 0.6999, False), (4.8e6 * 1.2999, True), (4.8e6 * 0.7001, True),
                                           (4.8e6, True)])
def test_ring_sigma_check_bound(sigma, passed):
    assert studies.check_ring_sigma(sigma, 4.8e6).passed is passed


@pytest.mark.parametrize("sigma, reference", [(4.8e6, 0.0), (-1.0, 4.8e6), (math.nan, 4.8e6), (4.8e6, math.nan)])
def test_ring_sigma_check_refuses_garbled_values(sigma, reference):
    with pytest.raises(studies.StudyError):
        studies.check_ring_sigma(sigma, reference)


def test_problems_name_every_failed_check():
    passed = studies.check_frequency(1e9, 1e9)
    failed = studies.check_frequency(1.2e9, 1e9)
    rows = [studies.FrequencyRow("fresh", 0.0, 1e9, 1e9, passed), studies.FrequencyRow("tt_aged_10y", 1.0, 1.2e9, 1e9, failed)]
    sigma = studies.SigmaRow(1.0, 100, list(range(100)), [], 1e9, 0.0, 1e9, 4.8e6, studies.check_ring_sigma(0.0, 4.8e6),
                             1.0, 100.0, 50.0, 2)
    from types import SimpleNamespace

    from aldrift import spread
    edge = SimpleNamespace(against_ngspice=spread.check_ngspice(0.7, 0.7), against_linear=spread.check_linear(1.4, 0.7))
    stage = SimpleNamespace(instance="s4", edges={"rise": edge})
    problems = studies.Studies(rows, sigma, stage, 1.0).problems
    assert len(problems) == 3
    assert problems[0].startswith("ring frequency at tt_aged_10y: +20.00 %")
    assert problems[1].startswith("ring sigma at ten years: 0.0000 MHz")
    assert problems[2].startswith("spread s4 rise: sigma 1.4000 ps against the linearised 0.7000 ps")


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
