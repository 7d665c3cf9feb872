import itertools

import pytest

from aldrift import kit
from aldrift.kit import KitError


# missing kit and cells
def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_dir("nokit")


def test_unknown_subcircuit():
    with pytest.raises(KitError, match="sg13g2_nokit_1"):
        kit.read_subcircuit("sg13g2_nokit_1")


def test_unknown_cell():
    with pytest.raises(KitError, match="sg13g2_nokit_1"):
        kit.read_cell("sg13g2_nokit_1")


# transistor netlists
def test_nand3_devices():
    devices = kit.read_subcircuit("sg13g2_nand3_1").devices
    assert len(devices) == 6
    assert sorted(device.kind for device in devices) == ["nmos"] * 3 + ["pmos"] * 3
    assert sorted(device.gate for device in devices) == ["A", "A", "B", "B", "C", "C"]


def test_buf8_output_nmos():
    devices = {device.name: device for device in kit.read_subcircuit("sg13g2_buf_8").devices}
    device = devices["XN1"]
    assert device.kind == "nmos"
    assert device.width == pytest.approx(5.92e-6, rel=1e-12)
    assert device.length == pytest.approx(0.13e-6, rel=1e-12)
    assert device.fingers == 8

    # w is the total width over all fingers, so ng must not multiply the area
    assert device.gate_area == pytest.approx(5.92e-6 * 0.13e-6, rel=1e-12)


# boolean expressions
def vectors(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def test_nand3_function():
    for values in vectors("ABC"):
        expected = 0 if values["A"] and values["B"] and values["C"] else 1
        assert kit.evaluate("!(A*B*C)", values) == expected


def test_a22oi_function():
    for values in vectors(["A1", "A2", "B1", "B2"]):
        high = (values["A1"] and values["A2"]) or (values["B1"] and values["B2"])
        assert kit.evaluate("!((A1*A2)+(B1*B2))", values) == (0 if high else 1)


def test_when_condition():
    for values in vectors(["A2", "B1"]):
        assert kit.evaluate("(A2 * B1)", values) == (values["A2"] & values["B1"])


def test_unknown_pin():
    with pytest.raises(KitError, match="unknown pin 'D'"):
        kit.evaluate("!(A*D)", {"A": 1, "B": 0})


def test_extra_closing_parenthesis():
    with pytest.raises(KitError):
        kit.evaluate("(A*B))", {"A": 1, "B": 1})


@pytest.mark.parametrize("expression", ["(A*B", "!((A*B)+C"])
def test_missing_closing_parenthesis(expression):
    with pytest.raises(KitError):
        kit.evaluate(expression, {"A": 1, "B": 1, "C": 0})


# arcs and side states
def test_nand3_arcs():
    arcs = kit.arcs_of(kit.read_cell("sg13g2_nand3_1"))
    assert len(arcs) == 3
    assert sorted(arc.pin for arc in arcs) == ["A", "B", "C"]
    assert all(arc.sense == "negative_unate" for arc in arcs)
    assert all(arc.output == "Y" for arc in arcs)


def test_a22oi_arcs_and_when():
    arcs = kit.arcs_of(kit.read_cell("sg13g2_a22oi_1"))
    assert len(arcs) == 12

    a1 = [arc for arc in arcs if arc.pin == "A1"]
    assert len(a1) == 3
    allowed = kit.states_allowed(a1, "(A2 * B1)")
    assert [arc.side_map() for arc in allowed] == [{"A2": 1, "B1": 1, "B2": 0}]
    assert kit.states_allowed(a1, None) == a1


# SPICE numbers
@pytest.mark.parametrize("text, value", [
    ("740.00n", 7.4e-7),
    ("1.12u", 1.12e-6),
    ("5.92u", 5.92e-6),
    ("3.808e-13", 3.808e-13),
    ("130.00n", 1.3e-7),
    ("8", 8.0),
])
def test_spice_number(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_rejects_text():
    with pytest.raises(KitError, match="abc"):
        kit.spice_number("abc")


def test_spice_number_rejects_bare_point():
    with pytest.raises(KitError):
        kit.spice_number(".")


# timing types
@pytest.mark.parametrize("name, groups", [("sg13g2_nand3_1", 3), ("sg13g2_a22oi_1", 10)])
def test_slice_timing_is_combinational(name, groups):
    # the tt kit Liberty writes timing_type : combinational in every group of both cells
    timing = [group for pin in kit.read_cell(name).pins.values() for group in pin.timing]
    assert len(timing) == groups
    assert all(group.timing_type == "combinational" for group in timing)


def test_timing_type_kept_from_kit():
    # flop and latch constraint groups have no cell_rise for read_cell, so take a three-state buffer
    cell = kit.read_cell("sg13g2_ebufn_2")
    types = {(group.related_pin, group.timing_type) for group in cell.pins["Z"].timing}
    assert types == {("A", "combinational"), ("TE_B", "three_state_disable"), ("TE_B", "three_state_enable")}
