"""The defect-centric model per device, checked by hand at one point each, and its sampler."""

import math
from pathlib import Path

import numpy as np
import pytest

from aldrift import ageing, cli, kit

CASES = Path(__file__).resolve().parent / "cases"
MODEL = ageing.read_ageing(CASES / "ageing.toml")
SUPPLY = 1.2


def device(cell, name):
    return next(device for device in kit.read_subcircuit(cell).devices if device.name == name)


# N_T and the time exponent
def test_defect_count_by_hand():
    # nand3_1 XP0: w = 1.12 um, l = 0.13 um, area 0.1456 um2, gate always low (p = 0)
    # N_T = 5.08 * (1.2 - 0.45)^3 * (1 * 1e8)^0.16 * 0.1456 / 0.1
    #     = 5.08 * 0.421875 * 19.0546 * 1.456 = 59.458
    stress = ageing.device_stress(MODEL, device("sg13g2_nand3_1", "XP0"), 0.0, 1e8, SUPPLY, 0.45)
    assert stress.fraction == 1.0
    assert math.isclose(stress.defects, 59.458, rel_tol=1e-4), f"N_T at 1e8 s is {stress.defects:.6g}, expected 59.458"


def test_shift_grows_with_time_as_the_power_law():
    xp0 = device("sg13g2_nand3_1", "XP0")
    one = ageing.device_stress(MODEL, xp0, 0.5, 1e6, SUPPLY, 0.45).mean
    hundred = ageing.device_stress(MODEL, xp0, 0.5, 1e8, SUPPLY, 0.45).mean
    assert math.isclose(hundred / one, 100 ** 0.16, rel_tol=1e-12), f"N_T at 1e8 s over 1e6 s is {hundred / one:.6g}"


# duty factor
def test_stressed_fractions_at_probability_point_nine():
    assert ageing.stressed_fraction("pmos", 0.9) == pytest.approx(0.1, abs=1e-15), "stressed fraction of the PMOS"
    assert ageing.stressed_fraction("nmos", 0.9) == pytest.approx(0.9, abs=1e-15), "stressed fraction of the NMOS"


def test_defect_counts_of_both_types_on_a_net_at_point_nine():
    # nand3_1 input A at p = 0.9 drives XP0 (PMOS, under stress 10 % of the time) and XN0 (NMOS, 90 %)
    # XP0: 5.08 * 0.75^3 * (0.1 * 1e8)^0.16 * 1.456 = 5.08 * 0.421875 * 13.1826 * 1.456 = 41.135
    # XN0: 0.508 * (1.2 - 0.46)^3 * (0.9 * 1e8)^0.16 * 0.962 = 0.508 * 0.405224 * 18.7361 * 0.962 = 3.7103
    pmos = ageing.device_stress(MODEL, device("sg13g2_nand3_1", "XP0"), 0.9, 1e8, SUPPLY, 0.45)
    nmos = ageing.device_stress(MODEL, device("sg13g2_nand3_1", "XN0"), 0.9, 1e8, SUPPLY, 0.46)
    assert math.isclose(pmos.defects, 41.135, rel_tol=1e-4), f"stressed fraction {pmos.fraction:g}: PMOS N_T {pmos.defects:.6g}, expected 41.135"
    assert math.isclose(nmos.defects, 3.7103, rel_tol=1e-4), f"stressed fraction {nmos.fraction:g}: NMOS N_T {nmos.defects:.6g}, expected 3.7103"


def test_internal_net_follows_the_logic():
    # buf_8: net1 is the inverse of A, so its output stage sees 1 - p
    probabilities = ageing.gate_probabilities(kit.read_subcircuit("sg13g2_buf_8"), {"A": 0.9})
    assert probabilities["A"] == 0.9
    assert probabilities["net1"] == pytest.approx(0.1, abs=1e-12)


def test_two_stage_internal_nets_by_hand():
    # xnor2_1 net1 is the NAND of A and B: 1 - 0.9 * 0.2 = 0.82
    xnor = ageing.gate_probabilities(kit.read_subcircuit("sg13g2_xnor2_1"), {"A": 0.9, "B": 0.2})
    assert xnor["net1"] == pytest.approx(0.82, abs=1e-12)

    # mux2_1 Sb is the inverse of S, and net6 is the inverse of X = !S*A0 + S*A1:
    # p(X) = 0.7 * 0.9 + 0.3 * 0.2 = 0.69, so p(net6) = 0.31
    mux = ageing.gate_probabilities(kit.read_subcircuit("sg13g2_mux2_1"), {"A0": 0.9, "A1": 0.2, "S": 0.3})
    assert mux["Sb"] == pytest.approx(0.7, abs=1e-12)
    assert mux["net6"] == pytest.approx(0.31, abs=1e-12)


# Pelgrom area term
def test_sigma_vt_single_finger_by_hand():
    # 6.5 mV um / sqrt(2 * 0.74 um * 0.13 um) = 6.5 / 0.438634 = 14.8187 mV
    stress = ageing.device_stress(MODEL, device("sg13g2_nand3_1", "XN0"), 0.5, 1e8, SUPPLY, 0.46)
    assert math.isclose(stress.sigma * 1e3, 14.8187, rel_tol=1e-4), f"sigma_VT {stress.sigma * 1e3:.6g} mV, expected 14.8187"


def test_buf8_output_device_by_hand():
    # XN1: w = 5.92 um is the total over ng = 8 fingers, so the area is 5.92 * 0.13 = 0.7696 um2
    # sigma_VT = 6.5 / sqrt(2 * 0.7696) = 5.2392 mV
    # N_T (gate always high) = 0.508 * 0.74^3 * (1e8)^0.16 * 7.696 = 30.187, eta = 0.3 * 0.1 / 0.7696 = 0.038981 mV
    # mean shift = 30.187 * 0.038981 = 1.1767 mV
    xn1 = device("sg13g2_buf_8", "XN1")
    assert xn1.fingers == 8
    stress = ageing.device_stress(MODEL, xn1, 1.0, 1e8, SUPPLY, 0.46)
    assert math.isclose(stress.sigma * 1e3, 5.2392, rel_tol=1e-4), f"sigma_VT {stress.sigma * 1e3:.6g} mV, expected 5.2392"
    assert math.isclose(stress.defects, 30.187, rel_tol=1e-4), f"N_T {stress.defects:.6g}, expected 30.187"
    assert math.isclose(stress.eta * 1e3, 0.038981, rel_tol=1e-4)
    assert math.isclose(stress.mean * 1e3, 1.1767, rel_tol=1e-4), f"mean shift {stress.mean * 1e3:.6g} mV, expected 1.1767"


# zero stress time
@pytest.mark.parametrize("cell", cli.CELLS)
def test_zero_time_gives_no_shift_and_no_defects(cell, tmp_path):
    subckt = kit.read_subcircuit(cell)
    pins = {pin.name: 0.5 for pin in kit.read_cell(cell).inputs}
    stresses = ageing.cell_stress(MODEL, subckt, pins, 0.0, SUPPLY, "tt", tmp_path)
    assert all(stress.defects == 0.0 for stress in stresses)
    assert ageing.mean_shifts(stresses) == (0.0,) * len(subckt.devices)
    assert ageing.library_shifts(MODEL, SUPPLY, subckt, 0.0, "tt", tmp_path) == (0.0,) * len(subckt.devices)


def test_no_defects_draw_no_shift():
    assert np.all(ageing.defect_shifts(np.random.default_rng(1), 0.0, 1e-3, 1000) == 0.0)


# sampler moments
@pytest.mark.parametrize("defects", [0.1, 2.0, 50.0])
def test_defect_part_mean_and_variance(defects):
    eta, count = 1e-3, 20000
    draws = ageing.defect_shifts(np.random.default_rng(11), defects, eta, count)
    mean, variance = draws.mean(), draws.var(ddof=1)
    mean_error = math.sqrt(2 * defects * eta ** 2 / count)
    # the variance's standard error from the fourth cumulant of the compound Poisson sum
    variance_error = math.sqrt((24 * defects * eta ** 4 + 8 * defects ** 2 * eta ** 4) / count)
    assert abs(mean - defects * eta) <= 4 * mean_error
    assert abs(variance - 2 * defects * eta ** 2) <= 4 * variance_error


def test_draws_repeat_with_the_seed():
    stresses = [ageing.DeviceStress("XA", "pmos", 1.0, 20.0, 1e-3, 5e-3), ageing.DeviceStress("XB", "nmos", 1.0, 2.0, 2e-3, 6e-3)]
    first = ageing.draw_shifts(stresses, 100, 4242)
    assert np.array_equal(first, ageing.draw_shifts(stresses, 100, 4242))
    assert not np.array_equal(first, ageing.draw_shifts(stresses, 100, 4243))
