"""The driver waveform groups of the written Liberty against the pin they were measured on."""

import re

import numpy as np
import pytest

from aldrift import liberty, ngspice, waveform
from design_runs import BUILD

LIBERTY = BUILD / "lib" / "tt" / "aldrift_tt.lib"
VDD = 1.2
SLEW = 0.174
MARKS = (0.2, 0.5, 0.8)


def measured_pin(edge, slew, load, folder):
    """Times (ns) at which the driver chain's pin passes 20, 50 and 80 % of VDD, from its start."""
    text = waveform.bench("tt", [(edge, slew, load)], record=True)
    values, _, _ = ngspice.run(text, folder, 1, 1, folder / "cache")
    assert values[0] is not ngspice.FAILED
    time, volts = waveform.read_record(folder / "driver_0.data")
    share = np.clip(volts / VDD if edge == "rise" else 1 - volts / VDD, 0, 1)
    middle = int(np.argmax(share >= 0.5))
    start = np.flatnonzero(share[:middle] <= waveform.TAIL)[-1]
    fractions = MARKS if edge == "rise" else tuple(1 - level for level in MARKS)
    crossings = [np.interp(level, np.maximum.accumulate(share[start:]), time[start:]) for level in fractions]
    return (np.array(crossings) - time[start]) * 1e9


@pytest.mark.parametrize("edge", waveform.EDGES)
def test_rows_match_the_measured_pin(edge, tmp_path):
    groups = liberty.check_driver_waveforms(LIBERTY)
    slews, shares, times = groups[liberty.driver_name(edge)]
    row = int(np.argmin(np.abs(slews - SLEW)))
    load = waveform.table("tt").loads[edge][row]
    # read back as a voltage: V = VDD·share rising, VDD·(1 − share) falling
    volts = VDD * shares if edge == "rise" else VDD * (1 - shares)
    order = np.argsort(volts)
    read_back = np.interp([level * VDD for level in MARKS], volts[order], times[row][order])
    pin = measured_pin(edge, slews[row], load, tmp_path)
    span = abs(np.interp(0.8, shares, times[row]) - np.interp(0.2, shares, times[row]))
    assert span == pytest.approx(slews[row], rel=1e-3)
    assert np.max(np.abs(read_back - pin)) <= 0.01 * span, (
        f"{edge} row at {slews[row]} ns: {read_back} ns read back, {pin} ns measured at 20, 50 and 80 %")


def damaged(tmp_path, change):
    path = tmp_path / "damaged.lib"
    path.write_text(change(LIBERTY.read_text()))
    return path


def test_row_with_falling_times_fails(tmp_path):
    def reverse(text):
        group = re.search(r"normalized_driver_waveform \(aldrift_driver_fall\).*?values \( \\\n\s*\"([^\"]+)\"", text, re.S)
        row = group.group(1)
        return text.replace(row, ", ".join(reversed(row.split(", "))), 1)
    with pytest.raises(liberty.LibertyError, match="do not rise"):
        liberty.check_driver_waveforms(damaged(tmp_path, reverse))


def test_pin_naming_a_missing_group_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not hold"):
        liberty.check_driver_waveforms(damaged(tmp_path, lambda text: text.replace(
            'driver_waveform_fall : "aldrift_fall"', 'driver_waveform_fall : "aldrift_none"', 1)))


def test_pin_naming_no_group_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="names no driver_waveform_rise"):
        liberty.check_driver_waveforms(damaged(tmp_path, lambda text: text.replace(
            '      driver_waveform_rise : "aldrift_rise";\n', "", 1)))


def test_every_input_pin_names_both_groups():
    text = LIBERTY.read_text()
    inputs = len(re.findall(r'direction : "input"', text))
    assert inputs > 0
    assert text.count('driver_waveform_rise : "aldrift_rise"') == inputs
    assert text.count('driver_waveform_fall : "aldrift_fall"') == inputs
