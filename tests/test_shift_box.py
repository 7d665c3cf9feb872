"""The shift box from the ageing file, and the Monte Carlo draws of CI inside it."""

import math
from pathlib import Path

import numpy as np
import pytest

from aldrift import ageing, cli, kit

CASES = Path(__file__).resolve().parent / "cases"
MODEL = ageing.read_ageing(CASES / "ageing.toml")
PROFILE = ageing.read_profile(CASES / "library_profile.toml")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.mark.parametrize("defects, eta, sigma", [(0.5, 2e-3, 1e-3), (50.0, 0.3e-3, 10e-3)])
def test_tail_against_monte_carlo(defects, eta, sigma):
    rng = np.random.default_rng(5)
    count, tail = 400000, 1e-3
    draws = ageing.defect_shifts(rng, defects, eta, count) + rng.normal(0.0, sigma, count)
    edge = ageing.upper_quantile(defects, eta, sigma, tail)
    above = int((draws > edge).sum())
    # binomial count of 400 with a standard deviation of 20
    assert abs(above - tail * count) <= 4 * math.sqrt(tail * count), f"{above} draws above the edge"


def test_lower_edge_is_the_gaussian_quantile(build):
    xn0 = next(device for device in kit.read_subcircuit("sg13g2_nand3_1").devices if device.name == "XN0")
    [(low, _)] = ageing.shift_box(MODEL, [xn0], PROFILE.supply, max(PROFILE.times), "tt", build)
    # 1e-6 quantile of a unit normal is -4.7534; sigma_VT of XN0 is 14.8187 mV
    assert low * 1e3 == pytest.approx(-4.7534 * 14.8187, rel=1e-4)


def test_box_widens_with_time(build):
    devices = kit.read_subcircuit("sg13g2_nand3_1").devices
    short = ageing.shift_box(MODEL, devices, PROFILE.supply, 1e3, "tt", build)
    long = ageing.shift_box(MODEL, devices, PROFILE.supply, max(PROFILE.times), "tt", build)
    for (low_short, high_short), (low_long, high_long) in zip(short, long):
        assert low_short == low_long
        assert high_long > high_short


# the box takes about 0.8 s a device, so each cell's box serves all three probabilities
@pytest.mark.parametrize("cell", cli.CELLS)
def test_ci_draws_inside_box(cell, build):
    subckt = kit.read_subcircuit(cell)
    box = ageing.shift_box(MODEL, subckt.devices, PROFILE.supply, max(PROFILE.times), "tt", build)
    names = [device.name for device in subckt.devices]
    for probability in (0.0, 0.5, 1.0):
        pins = {pin.name: probability for pin in kit.read_cell(cell).inputs}
        for time in PROFILE.times:
            stresses = ageing.cell_stress(MODEL, subckt, pins, time, PROFILE.supply, "tt", build)
            draws = ageing.draw_shifts(stresses, PROFILE.samples, PROFILE.seed)
            assert draws.shape == (PROFILE.samples, len(names))
            ageing.check_draws(draws, names, box)


@pytest.mark.parametrize("edge", [0, 1])
def test_draw_just_past_edge_names_device(edge, build):
    subckt = kit.read_subcircuit("sg13g2_a22oi_1")
    box = ageing.shift_box(MODEL, subckt.devices, PROFILE.supply, max(PROFILE.times), "tt", build)
    names = [device.name for device in subckt.devices]
    draw = np.zeros(len(names))
    draw[5] = box[5][edge] * (1 + 1e-6)
    with pytest.raises(ageing.AgeingError, match=f"device {names[5]}"):
        ageing.check_draws(draw, names, box)
    draw[5] = box[5][edge] * (1 - 1e-6)
    ageing.check_draws(draw, names, box)


def test_no_defects_gives_the_gaussian_quantile():
    # 1 - 1e-6 quantile of a unit normal is 4.7534
    assert ageing.upper_quantile(0.0, 1e-3, 10e-3) * 1e3 == pytest.approx(47.534, rel=1e-4)


def test_failed_threshold_sweep_is_an_error(build, monkeypatch):
    xn0 = next(device for device in kit.read_subcircuit("sg13g2_nand3_1").devices if device.name == "XN0")
    monkeypatch.setattr(ageing.ngspice, "run", lambda *args: ([ageing.ngspice.FAILED], 0.0, False))
    with pytest.raises(ageing.AgeingError, match="XN0.*no crossing"):
        ageing.threshold(xn0, "tt", build)
