"""The slowest input edge into no load, where delays can be negative, against the fitted surrogate."""

import pytest

from aldrift import characterise, deck, holdout, ngspice
from aldrift.surrogate import TARGETS
from bench_inputs import bench_inputs
from design_runs import BUILD

SLEW = 2.5074
LOAD = 0.0


def miss(reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


def slow_point(cell_name, arc_name, shifts, target, folder):
    """One target of one arc at the slowest edge into no load (ps): ngspice, then the build's surrogate."""
    subckt, cell, arcs, header, drives = bench_inputs(cell_name, folder)
    names = [device.name for device in subckt.devices]
    assert set(shifts) <= set(names), f"{cell_name} has no device {sorted(set(shifts) - set(names))}"
    number = [arc.name for arc in arcs].index(f"{cell_name}:{arc_name}")
    dvth = tuple(shifts.get(name, 0.0) for name in names)
    text = deck.arc_bench(subckt, cell, arcs, [deck.Point(number, SLEW, LOAD, dvth, "check")], "tt", header,
                          drives=drives)
    values, _, _ = ngspice.run(text, folder / "run", 1, 4, folder / "cache")
    assert values[0] is not ngspice.FAILED, f"{cell_name} {arc_name}: the run failed"

    result = characterise.load_result(cell_name, "tt", BUILD)
    assert result.arcs[number].name == arcs[number].name
    assert tuple(result.boxes[number].devices) == tuple(names)
    column = TARGETS.index(target)
    predicted = result.surrogates[number].predict([[SLEW, LOAD, *dvth]])[0][column] * 1e3
    return values[0][column] * 1e12, predicted


def scored(cell_name, arc_name, target, measured, predicted):
    worst = holdout.worst_error(f"{cell_name}:{arc_name}", target, [0], [measured], [predicted])
    return worst, (f"{target} {measured:.2f} ps, surrogate {predicted:.2f} ps, "
                   f"{worst.error_ps:.2f} ps against a limit of {worst.limit_ps:.2f} ps")


# A straight ramp gave inv_1 about -156 ps of cell_rise at this point. Our driver waveform does
# not, so the negative delays below come from shifts that move the inverter's switching point.
NEGATIVE = [
    pytest.param("sg13g2_inv_1", "A->Y:none", {}, "cell_rise", marks=miss(
        "fresh inv_1 cell_rise is +68.65 ps on our driver waveform, surrogate 68.65 ps, so it is not negative")),
    pytest.param("sg13g2_inv_1", "A->Y:none", {"XN0": 0.060, "XP0": -0.050}, "cell_rise"),
    pytest.param("sg13g2_inv_1", "A->Y:none", {"XN0": -0.060, "XP0": 0.060}, "cell_fall", marks=miss(
        "inv_1 cell_fall -76.40 ps, surrogate -80.29 ps, 3.89 ps against a limit of 3.82 ps")),
    pytest.param("sg13g2_nand2_1", "A->Y:B1", {"XP1": 0.060, "XP0": 0.060, "XN1": -0.060, "XN0": -0.060},
                 "cell_fall", marks=miss(
        "nand2_1 A cell_fall -14.58 ps, surrogate -25.29 ps, 10.71 ps against a limit of 2 ps")),
]


@pytest.mark.parametrize("cell_name, arc_name, shifts, target", NEGATIVE)
def test_negative_delay_meets_the_surrogate(cell_name, arc_name, shifts, target, tmp_path):
    measured, predicted = slow_point(cell_name, arc_name, shifts, target, tmp_path)
    worst, figures = scored(cell_name, arc_name, target, measured, predicted)
    assert measured < 0 and worst.passed, figures


# Every device near the edge of its shift range at once. The hold-out's hypercube seldom lands
# there, and these points were found by probing the corners of the box at 85 % of each range.
FACE = [
    pytest.param("sg13g2_buf_8", "A->X:none", {"XN0": -0.035, "XN1": -0.021, "XP1": 0.030, "XP0": -0.028},
                 "rise_transition"),
    pytest.param("sg13g2_nand3_1", "C->Y:A1B1",
                 {"XP0": 0.060, "XP1": 0.060, "XP2": 0.060, "XN1": 0.060, "XN2": -0.060, "XN0": -0.060},
                 "cell_fall", marks=miss(
        "nand3_1 C cell_fall 51.24 ps, surrogate 41.66 ps, 9.58 ps against a limit of 2.56 ps")),
    pytest.param("sg13g2_o21ai_1", "A1->Y:A20B11",
                 {"XP0": 0.055, "XP1": 0.055, "XP2": -0.045, "XN0": -0.055, "XN2": -0.055, "XN1": 0.055},
                 "cell_fall", marks=miss(
        "o21ai_1 A1 cell_fall 25.07 ps, surrogate 15.83 ps, 9.24 ps against a limit of 2 ps")),
    pytest.param("sg13g2_xnor2_1", "B->Y:A0",
                 {"XP4": 0.060, "XP3": 0.060, "XP2": 0.060, "XP1": -0.055, "XP0": -0.055,
                  "XN3": 0.060, "XN1": -0.060, "XN0": 0.060, "XN4": -0.055, "XN2": -0.055},
                 "cell_fall", marks=miss(
        "xnor2_1 B cell_fall 1.68 ps, surrogate -10.75 ps, 12.43 ps against a limit of 2 ps")),
    pytest.param("sg13g2_mux2_1", "A1->X:A01S1",
                 {"XP1": 0.060, "XP5": -0.045, "XP4": 0.060, "XP0": 0.065, "XP3": 0.060, "XP2": -0.050,
                  "XN4": 0.060, "XN2": 0.060, "XN5": 0.060, "XN0": -0.065, "XN3": -0.055, "XN1": 0.060},
                 "cell_rise", marks=miss(
        "mux2_1 A1 cell_rise 110.40 ps, surrogate 102.69 ps, 7.71 ps against a limit of 5.52 ps")),
    pytest.param("sg13g2_a22oi_1", "B2->Y:A11A20B11",
                 {"XN1": -0.060, "XN0": -0.060, "XN3": 0.060, "XN2": -0.060,
                  "XP1": 0.060, "XP3": 0.060, "XP2": 0.060, "XP0": 0.060},
                 "cell_fall", marks=miss(
        "a22oi_1 B2 cell_fall 16.41 ps, surrogate 2.25 ps, 14.16 ps against a limit of 2 ps")),
]


@pytest.mark.parametrize("cell_name, arc_name, shifts, target", FACE)
def test_shift_corner_meets_the_surrogate(cell_name, arc_name, shifts, target, tmp_path):
    measured, predicted = slow_point(cell_name, arc_name, shifts, target, tmp_path)
    worst, figures = scored(cell_name, arc_name, target, measured, predicted)
    assert worst.passed, figures
