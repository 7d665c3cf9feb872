"""Every table entry of the committed and the built libraries lies inside its arc's box."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from aldrift import ageing, characterise, cli, kit, report, sampling
from aldrift.characterise import cell_grid
from design_runs import BUILD

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = {"committed": ROOT / "libraries", "built": BUILD / "lib"}
NAMES = ["tt", "tt_aged_1y", "tt_aged_3y", "tt_aged_10y"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read(source, name):
    path = FOLDERS[source] / name / f"aldrift_{name}.lib"
    assert path.is_file(), f"{source} library {path} is missing"
    return source, name, parse_liberty(path.read_text())


@pytest.fixture(scope="module", params=[(source, name) for source in FOLDERS for name in NAMES],
                ids=lambda param: "-".join(param))
def library(request):
    return read(*request.param)


@pytest.fixture(scope="module", params=NAMES)
def built(request):
    return read("built", request.param)


def cell_name(group):
    return str(group.args[0]).strip('"')


def entries(group):
    """(slew, load) of every entry of every timing table of a cell group."""
    found = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table_name in TABLES:
                table = timing.get_group(table_name)
                slews = np.asarray(table.get_array("index_1")).ravel()
                loads = np.asarray(table.get_array("index_2")).ravel()
                found.extend((float(slew), float(load)) for slew in slews for load in loads)
    return found


def test_every_cell_is_written_or_listed(library):
    source, name, parsed = library
    keys = report.pending_keys(ROOT / "signoff" / "pending")
    written = {cell_name(group) for group in parsed.get_groups("cell")}
    missing = [cell for cell in cli.CELLS if cell not in written and not report.listed(cell, name, keys)]
    assert not missing, f"{source} {name} library lacks {missing}, and signoff/pending does not list them"


def test_written_grid_inside_kit_box(library):
    _, _, parsed = library
    cells = parsed.get_groups("cell")
    assert cells
    for group in cells:
        name = cell_name(group)
        cell = kit.read_cell(name)
        subckt = kit.read_subcircuit(name)
        index_1, index_2 = cell_grid(cell, kit.arcs_of(cell))
        box = sampling.box_for(index_1, index_2, subckt.devices, [(-1.0, 1.0)] * len(subckt.devices))
        zero = (0.0,) * len(subckt.devices)
        points = entries(group)
        assert points, f"{name} has no timing tables"
        for slew, load in points:
            box.check(slew, load, zero)


def test_written_grid_and_state_inside_fitted_box(built):
    """The built library against the fitted box of every arc, at the shifts the library was written at."""
    _, name, parsed = built
    time = ageing.AGED_CORNERS[name][1] if name in ageing.AGED_CORNERS else 0.0
    for group in parsed.get_groups("cell"):
        cell = cell_name(group)
        result = characterise.load_result(cell, "tt", BUILD)
        state = result.aged[time] if time else (0.0,) * len(result.boxes[0].devices)
        points = entries(group)
        assert points, f"{cell} has no timing tables"
        for box in result.boxes:
            for slew, load in points:
                box.check(slew, load, state)


def test_buf8_reaches_its_last_load(library):
    source, name, parsed = library
    groups = [group for group in parsed.get_groups("cell") if cell_name(group) == "sg13g2_buf_8"]
    assert groups, f"{source} {name} library holds no sg13g2_buf_8"
    loads = {load for _, load in entries(groups[0])}
    assert max(loads) == pytest.approx(2.4, rel=1e-9)

    box = characterise.load_result("sg13g2_buf_8", "tt", BUILD).boxes[0]
    zero = (0.0,) * len(box.devices)
    box.check(2.5074, 2.4, zero)
    with pytest.raises(sampling.BoxError, match="load"):
        box.check(2.5074, 2.4 * (1 + 1e-9), zero)
