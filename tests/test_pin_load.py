"""Input pin loads: the Liberty capacitance for free side inputs, the allowed states' charge for constant ones."""

import pytest

from aldrift import calculator
from aldrift.calculator import CalculatorError, net_loads, pin_load, propagate_constants
from aldrift.design import Instance
from aldrift.sdc import Constraints
from synthetic_cells import LinearModel, build_design, cell_timing

# made-up charges over swing of a nand3 A pin, every state its own value (pF)
STATES = (({"B": 0, "C": 0}, 0.0021, 0.0023), ({"B": 0, "C": 1}, 0.0022, 0.0024),
          ({"B": 1, "C": 0}, 0.0025, 0.0026), ({"B": 1, "C": 1}, 0.0037, 0.0038))
LIBERTY = (0.00262, 0.00278)


def nand3():
    timing = cell_timing("nand3", "!(A&B&C)", ["A", "B", "C"], {"A": LinearModel(0.05), "B": LinearModel(0.05),
                                                                "C": LinearModel(0.05)})
    timing.capacitance = {"A": LIBERTY, "B": (0.002, 0.002), "C": (0.002, 0.002)}
    timing.pin_states = {"A": STATES,
                         "B": tuple(({"A": a, "C": c}, 0.002, 0.002) for a in (0, 1) for c in (0, 1)),
                         "C": tuple(({"A": a, "B": b}, 0.002, 0.002) for a in (0, 1) for b in (0, 1))}
    return timing


def load_of_a(constants):
    library = {"nand3": nand3()}
    pins = {"A": "a", "Y": "y"}
    pins.update({pin: ("1'b1" if level else "1'b0") if level is not None else pin.lower()
                 for pin, level in constants.items()})
    ports = {"a": "input", "y": "output", **{pin.lower(): "input" for pin, level in constants.items() if level is None}}
    design = build_design("one", ports, [("u1", "nand3", pins)], library)
    constraints = Constraints()
    _, pin_constants = propagate_constants(design, constraints, library)
    return net_loads(design, constraints, library, pin_constants)["a"]


def test_free_side_inputs_take_the_liberty_capacitance():
    assert load_of_a({"B": None, "C": None}) == {"rise": LIBERTY[0], "fall": LIBERTY[1]}


def test_both_sides_tied_take_their_one_state():
    assert load_of_a({"B": 1, "C": 1}) == {"rise": 0.0037, "fall": 0.0038}
    assert load_of_a({"B": 0, "C": 0}) == {"rise": 0.0021, "fall": 0.0023}


@pytest.mark.parametrize("tied, free, expected", [("B", "C", (0.0031, 0.0032)), ("C", "B", (0.00295, 0.0031))])
def test_one_side_tied_takes_the_mean_of_the_states_it_allows(tied, free, expected):
    loads = load_of_a({tied: 1, free: None})
    assert (loads["rise"], loads["fall"]) == pytest.approx(expected, rel=1e-12)


def test_no_state_fits_is_an_error():
    timing = nand3()
    timing.pin_states = {**timing.pin_states, "A": STATES[:3]}
    instance = Instance("u1", "nand3", {"A": "a", "B": "1'b1", "C": "1'b1", "Y": "y"},
                                                 {"A": "input", "B": "input", "C": "input", "Y": "output"})
    with pytest.raises(CalculatorError, match="u1 pin A: no characterised side state fits"):
        pin_load(timing, instance, "A", {("u1", "B"): 1, ("u1", "C"): 1})


def test_a_cell_known_from_liberty_alone_takes_its_capacitance():
    timing = nand3()
    timing.pin_states = {}
    instance = Instance("u1", "nand3", {}, {})
    assert pin_load(timing, instance, "A", {("u1", "B"): 1, ("u1", "C"): 1}) == LIBERTY


def test_model_without_charges_per_state_is_refused(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from aldrift import characterise

    monkeypatch.setattr(calculator, "fresh_capacitance", lambda path: {"sg13g2_nand3_1": {"A": LIBERTY}})
    monkeypatch.setattr(characterise, "load_result",
                        lambda name, corner, build: SimpleNamespace(arcs=[], surrogates=[], pin_states={}))
    with pytest.raises(CalculatorError, match="no charge per side state of \\['A'\\]; rebuild"):
        calculator.load_library(["sg13g2_nand3_1"], "tt", tmp_path)
