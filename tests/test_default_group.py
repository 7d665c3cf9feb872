"""A timing group without `when` holds the slowest side state of each table on its own."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from aldrift.holdout import limit_ps
from aldrift.liberty import LibertyError, bilinear, slowest_tables
from aldrift.surrogate import TARGETS
from liberty_groups import default_group
from lone_deck import run_edge

LIBRARY = Path(__file__).resolve().parents[1] / "libraries" / "tt" / "aldrift_tt.lib"


def state(cell_fall, fall_transition):
    """A 2 x 2 table set of one side state, every entry different."""
    tables = np.zeros((2, 2, len(TARGETS)))
    tables[..., TARGETS.index("cell_rise")] = [[0.010, 0.020], [0.030, 0.040]]
    tables[..., TARGETS.index("rise_transition")] = [[0.011, 0.021], [0.031, 0.041]]
    tables[..., TARGETS.index("cell_fall")] = cell_fall
    tables[..., TARGETS.index("fall_transition")] = fall_transition
    return tables


# slowest delay and slowest slew in different states
SLOW_DELAY = state([[0.050, 0.060], [0.070, 0.080]], [[0.030, 0.040], [0.050, 0.060]])
SLOW_SLEW = state([[0.045, 0.055], [0.065, 0.075]], [[0.037, 0.049], [0.061, 0.073]])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_table_takes_its_own_slowest_state(order):
    states = [SLOW_DELAY, SLOW_SLEW]
    tables = slowest_tables(np.stack([states[i] for i in order]))

    assert np.array_equal(tables["cell_fall"], SLOW_DELAY[..., TARGETS.index("cell_fall")])
    assert np.array_equal(tables["fall_transition"], SLOW_SLEW[..., TARGETS.index("fall_transition")])
    assert np.array_equal(tables["cell_rise"], SLOW_DELAY[..., TARGETS.index("cell_rise")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_states_crossing_inside_a_table(order):
    first = state([[0.050, 0.090], [0.070, 0.080]], [[0.030, 0.040], [0.050, 0.060]])
    second = state([[0.060, 0.055], [0.065, 0.085]], [[0.030, 0.040], [0.050, 0.060]])
    states = [first, second]
    tables = slowest_tables(np.stack([states[i] for i in order]))
    assert np.array_equal(tables["cell_fall"], [[0.060, 0.090], [0.070, 0.085]])


@pytest.mark.parametrize("shape", [(0, 2, 2, 4), (2, 2, 2, 3), (2, 2, 4)])
def test_garbled_stack_is_refused(shape):
    with pytest.raises(LibertyError, match="stack"):
        slowest_tables(np.zeros(shape))


# the failing case of the first slice: a22oi_1 A2 fall_transition at a light load
SLEW = 0.02186
LOAD = 0.00125
A2_STATES = ({"A1": 1, "B1": 0, "B2": 0}, {"A1": 1, "B1": 0, "B2": 1}, {"A1": 1, "B1": 1, "B2": 0})


def test_committed_default_fall_transition_against_slowest_state(tmp_path):
    assert LIBRARY.is_file(), f"committed library {LIBRARY.name} is missing"
    timing = default_group(parse_liberty(LIBRARY.read_text()), "sg13g2_a22oi_1", "A2")
    table = timing.get_group("fall_transition")
    written = bilinear(np.asarray(table.get_array("index_1")).ravel(), np.asarray(table.get_array("index_2")).ravel(),
                       table.get_array("values"), SLEW, LOAD) * 1e3

    slews = [run_edge("sg13g2_a22oi_1", "A2", side, "rise", "fall", SLEW, LOAD, tmp_path / f"s{number}")["slew"] * 1e12
             for number, side in enumerate(A2_STATES)]
    slowest = max(slews)
    assert abs(written - slowest) <= limit_ps(slowest), (
        f"A2 default fall_transition {written:.2f} ps, slowest state {slowest:.2f} ps (states {slews})")


def groups_by_when(library, cell, related_pin):
    """The timing groups of one related pin, keyed by their `when` (None for the default group)."""
    found = {}
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == related_pin:
                    when = timing["when"]
                    found[None if when is None else str(when).strip('"')] = timing
    return found


# each `when` group of these pins allows one side state, of one sense
@pytest.mark.parametrize("cell, related_pin, positive, negative", [
    ("sg13g2_xnor2_1", "A", "B", "!B"),
    ("sg13g2_xnor2_1", "B", "A", "!A"),
    ("sg13g2_mux2_1", "S", "(!A0 * A1)", "(A0 * !A1)"),
])
def test_committed_non_unate_group_is_the_slower_sense(cell, related_pin, positive, negative):
    assert LIBRARY.is_file(), f"committed library {LIBRARY.name} is missing"
    groups = groups_by_when(parse_liberty(LIBRARY.read_text()), cell, related_pin)
    assert str(groups[None]["timing_sense"]) == "non_unate"
    assert str(groups[positive]["timing_sense"]) == "positive_unate"
    assert str(groups[negative]["timing_sense"]) == "negative_unate"
    for name in TARGETS:
        both = np.asarray(groups[None].get_group(name).get_array("values"), dtype=float)
        first = np.asarray(groups[positive].get_group(name).get_array("values"), dtype=float)
        second = np.asarray(groups[negative].get_group(name).get_array("values"), dtype=float)
        assert np.array_equal(both, np.maximum(first, second)), f"{cell} {related_pin} {name}"
        # the senses differ, so a group written from one of them alone would fail
        assert not np.array_equal(first, second), f"{cell} {related_pin} {name}: both senses equal"
