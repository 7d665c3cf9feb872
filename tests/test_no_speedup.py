"""A positive shift on a device of the conducting stack never speeds up the arc in ngspice."""

import pytest

from aldrift import cli, deck, kit, ngspice
from bench_inputs import bench_inputs

SLEW = 0.0966
LOAD = 0.0234
SHIFT = 0.050
ALLOWED_PS = 0.1


def stack_points(subckt, arcs):
    """A fresh point per arc, then one per conducting device and output edge with that device shifted."""
    names = [device.name for device in subckt.devices]
    zero = (0.0,) * len(names)
    points, checks = [], []
    for number, arc in enumerate(arcs):
        fresh = len(points)
        points.append(deck.Point(number, SLEW, LOAD, zero, "check"))
        for edge, column in (("rise", 0), ("fall", 1)):
            for device in kit.conducting_devices(subckt, arc, edge):
                shifts = tuple(SHIFT if name == device.name else 0.0 for name in names)
                checks.append((arc.name, edge, device.name, column, fresh, len(points)))
                points.append(deck.Point(number, SLEW, LOAD, shifts, "check"))
    return points, checks


@pytest.mark.parametrize("cell_name", cli.CELLS)
def test_no_speedup_in_ngspice(cell_name, tmp_path):
    subckt, cell, arcs, header, drives = bench_inputs(cell_name, tmp_path)
    points, checks = stack_points(subckt, arcs)
    text = deck.arc_bench(subckt, cell, arcs, points, "tt", header, drives=drives)
    values, _, _ = ngspice.run(text, tmp_path / "run", len(points), 4, tmp_path / "cache")
    assert all(value is not ngspice.FAILED and value[0] > -0.5 and value[1] > -0.5 for value in values)

    assert checks
    for arc, edge, device, column, fresh, aged in checks:
        change_ps = (values[aged][column] - values[fresh][column]) * 1e12
        assert change_ps >= -ALLOWED_PS, f"{arc} {edge}: +50 mV on {device} sped the edge up by {-change_ps:.3f} ps"
