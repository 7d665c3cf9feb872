"""Every table entry of the committed library lies inside its arc's fitted box."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from aldrift import kit, sampling
from aldrift.characterise import cell_grid

LIBRARIES = Path(__file__).resolve().parents[1] / "libraries"
NAMES = ["tt", "tt_aged_1y", "tt_aged_3y", "tt_aged_10y"]


@pytest.fixture(scope="module", params=NAMES)
def library(request):
    path = LIBRARIES / request.param / f"aldrift_{request.param}.lib"
    assert path.is_file(), f"committed library {path.name} is missing"
    return parse_liberty(path.read_text())


def test_written_grid_inside_box(library):
    """Slew and load of every entry; the shifts of an aged state are checked against the box
    where its training points are drawn."""
    cells = library.get_groups("cell")
    assert cells
    for group in cells:
        name = str(group.args[0]).strip('"')
        cell = kit.read_cell(name)
        subckt = kit.read_subcircuit(name)
        index_1, index_2 = cell_grid(cell, kit.arcs_of(cell))
        box = sampling.box_for(index_1, index_2, subckt.devices, [(-1.0, 1.0)] * len(subckt.devices))
        zero = (0.0,) * len(subckt.devices)
        tables = 0
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = timing.get_group(table_name)
                    slews = np.asarray(table.get_array("index_1")).ravel()
                    loads = np.asarray(table.get_array("index_2")).ravel()
                    for slew in slews:
                        for load in loads:
                            box.check(slew, load, zero)
                    tables += 1
        assert tables > 0, f"{name} has no timing tables"
