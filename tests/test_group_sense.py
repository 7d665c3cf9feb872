"""The kit's timing_sense of each group against the senses of the side states it allows."""

import dataclasses
from types import SimpleNamespace

import pytest

from aldrift import kit, liberty

from aldrift.cli import CELLS


def groups_of(cell):
    return liberty.timing_groups(SimpleNamespace(arcs=kit.arcs_of(cell)), cell)


@pytest.mark.parametrize("cell_name", CELLS)
def test_kit_senses_match(cell_name):
    assert groups_of(kit.read_cell(cell_name))


def test_xnor2_default_group_takes_both_senses():
    cell = kit.read_cell("sg13g2_xnor2_1")
    arcs = kit.arcs_of(cell)
    for _, group, numbers in groups_of(cell):
        states = sorted(arcs[n].name.rsplit(":", 1)[1] for n in numbers)
        if group.when is None:
            assert group.timing_sense == "non_unate"
            assert states == (["B0", "B1"] if group.related_pin == "A" else ["A0", "A1"])
        else:
            assert len(states) == 1


def test_mux2_select_groups():
    cell = kit.read_cell("sg13g2_mux2_1")
    arcs = kit.arcs_of(cell)
    senses = {(group.related_pin, group.when): (group.timing_sense, sorted(arcs[n].sense for n in numbers))
              for _, group, numbers in groups_of(cell)}
    assert senses[("S", "(!A0 * A1)")] == ("positive_unate", ["positive_unate"])
    assert senses[("S", "(A0 * !A1)")] == ("negative_unate", ["negative_unate"])
    assert senses[("S", None)] == ("non_unate", ["negative_unate", "positive_unate"])
    assert senses[("A0", None)] == ("positive_unate", ["positive_unate", "positive_unate"])


def with_sense(cell, related_pin, when, sense):
    output = cell.outputs[0]
    timing = [dataclasses.replace(group, timing_sense=sense)
              if (group.related_pin, group.when) == (related_pin, when) else group for group in output.timing]
    pins = {**cell.pins, output.name: dataclasses.replace(output, timing=timing)}
    return dataclasses.replace(cell, pins=pins)


@pytest.mark.parametrize("when, sense", [
    ("B", "negative_unate"),       # positive state written as negative
    ("!B", "positive_unate"),      # negative state written as positive
    (None, "positive_unate"),      # both senses written as one
    ("B", "non_unate"),            # one sense written as both
])
def test_swapped_sense_fails(when, sense):
    cell = with_sense(kit.read_cell("sg13g2_xnor2_1"), "A", when, sense)
    with pytest.raises(liberty.LibertyError, match="timing_sense"):
        groups_of(cell)


def test_states_sense_in_both_orders():
    arcs = kit.arcs_of(kit.read_cell("sg13g2_xnor2_1"))
    positive = next(arc for arc in arcs if arc.sense == "positive_unate")
    negative = next(arc for arc in arcs if arc.sense == "negative_unate")
    assert liberty.states_sense([positive, negative]) == "non_unate"
    assert liberty.states_sense([negative, positive]) == "non_unate"
    assert liberty.states_sense([negative, negative]) == "negative_unate"


@pytest.mark.parametrize("senses", [[], ["non_unate"], ["positive_unate", "garbled"]])
def test_states_sense_refuses_garbled(senses):
    arcs = [kit.Arc("cell", "A", "Y", (), sense) for sense in senses]
    with pytest.raises(liberty.LibertyError, match="no timing_sense"):
        liberty.states_sense(arcs)
