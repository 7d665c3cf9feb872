"""The next row of the driver waveform against the nearest one, at the slews between rows."""

import numpy as np
import pytest

from aldrift import deck, ngspice, waveform
from bench_inputs import bench_inputs

LIMIT_PCT = 0.5
LOADS = (0.0049, 0.1296)


def single_row(table, number):
    return waveform.Table(table.corner, table.slews[number:number + 1], table.shares,
                          {edge: table.times[edge][number:number + 1] for edge in waveform.EDGES},
                          {edge: table.loads[edge][number:number + 1] for edge in waveform.EDGES}).check()


def delays(cell_name, rows, tmp_path):
    """cell_rise and cell_fall (ps) of the cell's first arc at the slew between each pair of rows."""
    subckt, cell, arcs, header, drives = bench_inputs(cell_name, tmp_path)
    table = waveform.table("tt")
    zero = (0.0,) * len(subckt.devices)
    points = [deck.Point(0, float((table.slews[number] + table.slews[number + 1]) / 2), load, zero, "check")
              for number in rows for load in LOADS]
    found = {}
    for side in (0, 1):
        driver = [single_row(table, number + side) for number in rows]
        values = []
        for number, own in zip(rows, driver):
            chosen = [point for point in points if point.slew == (table.slews[number] + table.slews[number + 1]) / 2]
            text = deck.arc_bench(subckt, cell, arcs, chosen, "tt", header, drives=drives, driver=own)
            result, _, _ = ngspice.run(text, tmp_path / f"rows{number}_{side}", len(chosen), 4, tmp_path / "cache")
            assert all(value is not ngspice.FAILED for value in result)
            values.extend(result)
        found[side] = np.array(values)[:, :2] * 1e12
    return points, found


@pytest.mark.parametrize("cell_name", ["sg13g2_nand3_1", "sg13g2_mux2_1"])
def test_next_row_moves_no_delay_by_half_a_percent(cell_name, tmp_path):
    rows = range(len(waveform.table("tt").slews) - 1)
    points, found = delays(cell_name, list(rows), tmp_path)
    change = np.abs(found[1] - found[0]) / np.abs(found[0]) * 100
    worst = np.unravel_index(np.argmax(change), change.shape)
    point = points[worst[0]]
    assert change.max() <= LIMIT_PCT, (
        f"{cell_name} at {point.slew:.4g} ns, {point.load * 1e3:.3g} fF: "
        f"{('cell_rise', 'cell_fall')[worst[1]]} {found[0][worst]:.3f} ps on the lower row, "
        f"{found[1][worst]:.3f} ps on the upper one ({change.max():.3f} %)")
