"""A library written at zero stress time equals the fresh library exactly."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np

from aldrift import ageing, cli, kit, report
from aldrift.liberty import write_library

CASES = Path(__file__).resolve().parent / "cases"
MODEL = ageing.read_ageing(CASES / "ageing.toml")
PROFILE = ageing.read_profile(CASES / "library_profile.toml")


class Stub:
    """Delay and slew that rise with slew, load and every device's shift, each at its own rate."""

    def __init__(self, devices, rate):
        self.weights = np.linspace(0.5, 1.5, devices) * rate

    def predict(self, rows):
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        base = 0.02 + 0.3 * rows[:, 0] + 4.0 * rows[:, 1]
        scale = 1 + rows[:, 2:] @ self.weights
        return np.column_stack([base * scale, 1.1 * base * scale, 0.9 * base * scale, 1.2 * base * scale])


def fitted(cell_name):
    cell = kit.read_cell(cell_name)
    devices = kit.read_subcircuit(cell_name).devices
    arcs = kit.arcs_of(cell)
    result = SimpleNamespace(arcs=arcs, surrogates=[Stub(len(devices), 2.0 + number) for number in range(len(arcs))],
                             capacitance={pin.name: (0.002, 0.0021) for pin in cell.inputs})
    return cell, result


def text_at(shifts, tmp_path, name):
    pairs = [fitted(cell) for cell in cli.CELLS]
    entries, left_out = report.library_entries(pairs, shifts)
    assert not left_out
    return write_library(tmp_path / f"{name}.lib", "aldrift_check", "tt", entries, generator="test").read_text()


def test_zero_stress_time_writes_the_fresh_library(tmp_path):
    cells = cli.CELLS
    zero = {cell: (0.0,) * len(kit.read_subcircuit(cell).devices) for cell in cells}
    aged_zero = {cell: ageing.library_shifts(MODEL, PROFILE.supply, kit.read_subcircuit(cell), 0.0, "tt", tmp_path)
                 for cell in cells}
    ten_years = {cell: ageing.library_shifts(MODEL, PROFILE.supply, kit.read_subcircuit(cell), max(PROFILE.times),
                                             "tt", tmp_path) for cell in cells}

    fresh = text_at(zero, tmp_path, "fresh")
    assert text_at(aged_zero, tmp_path, "zero") == fresh
    # the stub does age, so the comparison can fail
    assert text_at(ten_years, tmp_path, "ten") != fresh

