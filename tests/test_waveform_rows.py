"""At the slews that signoff simulates between grid points, the next row of the driver waveform
against the one that the bench takes."""

import numpy as np
import pytest

from aldrift import deck, kit, ngspice, waveform
from bench_inputs import bench_inputs

LIMIT_PCT = 0.5
LOADS = (0.0049, 0.1296)


def single_row(table, number):
    return waveform.Table(table.corner, table.slews[number:number + 1], table.shares,
                          {edge: table.times[edge][number:number + 1] for edge in waveform.EDGES},
                          {edge: table.loads[edge][number:number + 1] for edge in waveform.EDGES}).check()


def between_points(cell):
    index_1 = cell.outputs[0].timing[0].index_1
    return (index_1[:-1] + index_1[1:]) / 2


def delays(cell_name, tmp_path):
    """cell_rise and cell_fall (ps) of the first arc at each between-point, on the row the bench
    takes and on the rows on either side of it."""
    subckt, cell, arcs, header, drives = bench_inputs(cell_name, tmp_path)
    table = waveform.table("tt")
    zero = (0.0,) * len(subckt.devices)
    found = []
    for slew in between_points(cell):
        row = table.row(slew)
        assert table.slews[row] == pytest.approx(slew), f"no row at the between-point {slew} ns"
        points = [deck.Point(0, float(slew), load, zero, "check") for load in LOADS]
        values = {}
        for number in (row - 1, row, row + 1):
            text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives,
                                  driver=single_row(table, number))
            result, _, _ = ngspice.run(text, tmp_path / f"row{number}", len(points), 4, tmp_path / "cache")
            assert all(value is not ngspice.FAILED for value in result)
            values[number] = np.array(result)[:, :2] * 1e12
        found.append((slew, row, values))
    return found


@pytest.mark.parametrize("cell_name", ["sg13g2_nand3_1", "sg13g2_mux2_1"])
def test_next_row_moves_no_delay_by_half_a_percent(cell_name, tmp_path):
    worst = (0.0, "")
    for slew, row, values in delays(cell_name, tmp_path):
        for other in (row - 1, row + 1):
            change = np.abs(values[other] - values[row]) / np.abs(values[row]) * 100
            place = np.unravel_index(np.argmax(change), change.shape)
            if change.max() > worst[0]:
                worst = (change.max(), f"{cell_name} at {slew:.5g} ns, {LOADS[place[0]] * 1e3:.3g} fF, "
                                       f"{('cell_rise', 'cell_fall')[place[1]]}: {values[row][place]:.3f} ps, "
                                       f"{values[other][place]:.3f} ps on the row at {waveform.table('tt').slews[other]:.5g} ns")
    assert worst[0] <= LIMIT_PCT, f"{worst[1]} ({worst[0]:.3f} %)"
