"""The conducting stacks of every switching stage, found from the kit netlist."""

import pytest

from aldrift import kit


def arc_named(cell_name, name):
    arcs = {arc.name: arc for arc in kit.arcs_of(kit.read_cell(cell_name))}
    return kit.read_subcircuit(cell_name), arcs[f"{cell_name}:{name}"]


def names(devices):
    return sorted(device.name for device in devices)


# xnor2_1 with B high: A reaches Y through net1
def test_xnor2_arc_through_net1():
    subckt, arc = arc_named("sg13g2_xnor2_1", "A->Y:B1")
    assert arc.sense == "positive_unate"

    assert kit.switching_stages(subckt, arc, "rise") == [("net1", 0), ("Y", 1)]
    assert names(kit.conducting_devices(subckt, arc, "rise")) == ["XN0", "XN1", "XP4"]

    assert kit.switching_stages(subckt, arc, "fall") == [("net1", 1), ("Y", 0)]
    assert names(kit.conducting_devices(subckt, arc, "fall")) == ["XN3", "XN4", "XP0"]


# xnor2_1 with B low: A reaches Y directly and net1 holds
def test_xnor2_direct_arc():
    subckt, arc = arc_named("sg13g2_xnor2_1", "A->Y:B0")
    assert arc.sense == "negative_unate"

    assert kit.switching_stages(subckt, arc, "fall") == [("Y", 0)]
    assert names(kit.conducting_devices(subckt, arc, "fall")) == ["XN2", "XN3"]

    # net1's own pull-up conducts too, but reaches Y only through VDD, so it is not on the stack
    assert kit.switching_stages(subckt, arc, "rise") == [("Y", 1)]
    assert names(kit.conducting_devices(subckt, arc, "rise")) == ["XP2", "XP3"]


# mux2_1 S with A0 high and A1 low: net6 rises only once Sb has fallen
def test_mux2_select_through_sb():
    subckt, arc = arc_named("sg13g2_mux2_1", "S->X:A01A10")
    assert arc.sense == "negative_unate"

    assert kit.switching_stages(subckt, arc, "fall") == [("Sb", 0), ("net6", 1), ("X", 0)]
    assert names(kit.conducting_devices(subckt, arc, "fall")) == ["XN0", "XN5", "XP3", "XP4"]


def test_single_stage_cell_unchanged():
    subckt, arc = arc_named("sg13g2_a22oi_1", "A1->Y:A21B10B20")
    assert names(kit.conducting_devices(subckt, arc, "rise")) == ["XP0", "XP1", "XP3"]
    assert names(kit.conducting_devices(subckt, arc, "fall")) == ["XN2", "XN3"]


def test_arc_of_the_wrong_sense_fails():
    subckt, arc = arc_named("sg13g2_xnor2_1", "A->Y:B1")
    wrong = kit.Arc(arc.cell, arc.pin, arc.output, arc.side, "negative_unate")
    with pytest.raises(kit.KitError, match="does not give a rise"):
        kit.switching_stages(subckt, wrong, "rise")


def test_floating_stage_net_fails():
    # net1 of xnor2_1 left with no pull-up and no pull-down after the edge
    subckt = kit.read_subcircuit("sg13g2_xnor2_1")
    kept = [device for device in subckt.devices if device.name not in ("XP0", "XP1")]
    broken = kit.Subcircuit(subckt.name, subckt.ports, kept, subckt.other_cards)
    arc = next(arc for arc in kit.arcs_of(kit.read_cell("sg13g2_xnor2_1")) if arc.name.endswith("A->Y:B1"))
    with pytest.raises(kit.KitError, match="net1 floats"):
        kit.switching_stages(broken, arc, "fall")
