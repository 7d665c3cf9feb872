"""Propagation rules of the calculator on made-up cells whose delays are linear in slew."""

from types import SimpleNamespace

import pytest

from aldrift import calculator, kit, sdf
from aldrift.calculator import CalculatorError, calculate, net_probabilities, propagate_constants
from synthetic_cells import LinearModel, build_design, cell_timing, constraints

BOTH = ("rise", "fall")


def edges(rise, fall=None):
    return {"rise": rise, "fall": rise if fall is None else fall}


def nand2(slew_gain_a=0.5, slew_gain_b=0.5):
    return cell_timing("nand2", "!(A*B)", ["A", "B"], {
        "A": LinearModel(0.05, gain=0.1, slew_base=0.02, slew_gain=slew_gain_a),
        "B": LinearModel(0.05, gain=0.1, slew_base=0.02, slew_gain=slew_gain_b)})


def zero_shifts(design):
    return {name: () for name in design.instances}


# merged slew: the next stage takes the slower slew even when it arrives first
def merge_design():
    library = {"nand2": nand2()}
    design = build_design("merge", {"a": "input", "b": "input", "y": "output"}, [
        ("u1", "nand2", {"A": "a", "B": "b", "Y": "n1"}),
        ("u2", "nand2", {"A": "n1", "B": "1'b1", "Y": "y"})], library)
    return design, library


@pytest.mark.parametrize("slow, fast", [("a", "b"), ("b", "a")])
def test_earlier_slow_slew_is_carried(slow, fast):
    design, library = merge_design()
    # the slow input arrives first, the fast one 0.3 ns later
    sdc = constraints(input_delays={slow: edges(0.0), fast: edges(0.3)},
                      input_transitions={slow: edges(0.5), fast: edges(0.02)})
    state = calculate(design, sdc, library, zero_shifts(design))

    assert state.arrivals["n1"]["rise"] == pytest.approx(0.3 + 0.05 + 0.1 * 0.02)
    assert state.slews["n1"]["rise"] == pytest.approx(0.02 + 0.5 * 0.5)
    # u2 A's delay at the slow slew, not at the slew of the later arrival
    delay, _ = state.delays[("u2", 0)]["fall"]
    assert delay == pytest.approx(0.05 + 0.1 * 0.27)


@pytest.mark.parametrize("slow, fast", [("a", "b"), ("b", "a")])
def test_later_slow_slew_is_carried(slow, fast):
    design, library = merge_design()
    sdc = constraints(input_delays={slow: edges(0.3), fast: edges(0.0)},
                      input_transitions={slow: edges(0.5), fast: edges(0.02)})
    state = calculate(design, sdc, library, zero_shifts(design))

    assert state.arrivals["n1"]["fall"] == pytest.approx(0.3 + 0.05 + 0.1 * 0.5)
    assert state.slews["n1"]["fall"] == pytest.approx(0.27)


# a non-unate arc keeps both senses
def xnor_design():
    library = {"xnor2": cell_timing("xnor2", "!(A^B)", ["A", "B"], {
        "A:B0": LinearModel(0.2), "A:B1": LinearModel(0.1), "B": LinearModel(0.05)})}
    design = build_design("xnor", {"a": "input", "b": "input", "y": "output"},
                          [("u1", "xnor2", {"A": "a", "B": "b", "Y": "y"})], library)
    return design, library


@pytest.mark.parametrize("rise_at, fall_at, rise, fall", [(0.4, 0.1, 0.5, 0.6), (0.1, 0.4, 0.6, 0.5)])
def test_non_unate_takes_latest_over_senses(rise_at, fall_at, rise, fall):
    design, library = xnor_design()
    sdc = constraints(input_delays={"a": edges(rise_at, fall_at), "b": edges(-1.0)})
    state = calculate(design, sdc, library, zero_shifts(design))
    # Y rises from A rising with B high (0.1 ns) or from A falling with B low (0.2 ns)
    assert state.arrivals["y"]["rise"] == pytest.approx(rise)
    assert state.arrivals["y"]["fall"] == pytest.approx(fall)


# a constant fixes the side state
def aoi_library():
    return {"aoi22": cell_timing("aoi22", "!((A1*A2)+(B1*B2))", ["A1", "A2", "B1", "B2"], {
        "A1:A21B10B20": LinearModel(0.10), "A1:A21B10B21": LinearModel(0.30), "A1:A21B11B20": LinearModel(0.20),
        "A2": LinearModel(0.05), "B1": LinearModel(0.05), "B2": LinearModel(0.05)})}


@pytest.mark.parametrize("b1, b2, expected", [("1'b0", "1'b0", 0.10), ("1'b1", "1'b0", 0.20), ("1'b0", "c", 0.30)])
def test_tied_pin_fixes_side_state(b1, b2, expected):
    library = aoi_library()
    design = build_design("aoi", {"a": "input", "c": "input", "y": "output"},
                          [("u1", "aoi22", {"A1": "a", "A2": "1'b1", "B1": b1, "B2": b2, "Y": "y"})], library)
    state = calculate(design, constraints(), library, zero_shifts(design))
    assert state.arrivals["y"]["fall"] == pytest.approx(expected)
    tied = [index for index, arc in enumerate(library["aoi22"].arcs) if arc.pin in ("A2", "B1")]
    assert not any(state.enabled[("u1", index)] for index in tied)


def test_case_analysis_fixes_side_state():
    library = aoi_library()
    design = build_design("aoi", {"a": "input", "c": "input", "d": "input", "y": "output"},
                          [("u1", "aoi22", {"A1": "a", "A2": "1'b1", "B1": "d", "B2": "c", "Y": "y"})], library)
    free = calculate(design, constraints(), library, zero_shifts(design))
    held = calculate(design, constraints(cases={"c": 0}), library, zero_shifts(design))
    assert free.arrivals["y"]["fall"] == pytest.approx(0.30)
    assert held.arrivals["y"]["fall"] == pytest.approx(0.20)


def test_constant_goes_through_logic():
    library = {"nand2": nand2()}
    design = build_design("chain", {"a": "input", "y": "output"}, [
        ("u1", "nand2", {"A": "a", "B": "1'b0", "Y": "n1"}),
        ("u2", "nand2", {"A": "n1", "B": "a", "Y": "y"})], library)
    constants, pins = propagate_constants(design, constraints(), library)
    assert constants["n1"] == 1
    assert pins[("u2", "A")] == 1
    assert "y" not in constants


@pytest.mark.parametrize("driver, load", [("u1", "u2"), ("u2", "u1")])
def test_constant_reaches_a_load_named_before_its_driver(driver, load):
    library = {"nand2": nand2()}
    design = build_design("chain", {"a": "input", "y": "output"}, [
        (driver, "nand2", {"A": "a", "B": "1'b0", "Y": "n1"}),
        (load, "nand2", {"A": "n1", "B": "1'b1", "Y": "y"})], library)
    constants, pins = propagate_constants(design, constraints(), library)
    assert constants.get("n1") == 1
    assert pins.get((load, "A")) == 1
    # y = !(1·1)
    assert constants.get("y") == 0


# probabilities
def probability_design():
    library = {"nand2": nand2()}
    design = build_design("prob", {"a": "input", "b": "input", "y": "output"}, [
        ("u1", "nand2", {"A": "a", "B": "1'b1", "Y": "n1"}),
        ("u2", "nand2", {"A": "n1", "B": "b", "Y": "y"})], library)
    return design, library


def profile(nets, default=None):
    return SimpleNamespace(nets=nets, default=default)


@pytest.mark.parametrize("listed", [0.0, 0.3, 1.0])
def test_tie_wins_over_profile(listed):
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(), library)
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2, "1'b1": listed}), library)
    assert result["1'b1"] == 1


def test_case_analysis_wins_over_profile():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(cases={"b": 0}), library)
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.7}), library)
    assert result["b"] == 0
    assert result["y"] == 1


def test_driven_net_follows_logic():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(), library)
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2}), library)
    assert result["n1"] == pytest.approx(0.1)
    assert result["y"] == pytest.approx(1 - 0.1 * 0.2)


def test_profile_entry_wins_over_logic():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(), library)
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2, "n1": 0.6}), library)
    assert result["n1"] == 0.6


def test_case_on_input_pin_reaches_driven_net():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(cases={"u2/B": 1}), library)
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2}), library)
    # y = !(n1·1) with p(n1) = 0.1
    assert result["y"] == pytest.approx(0.9)


def test_case_on_output_pin_holds_net():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(cases={"u1/Y": 1}), library)
    assert constants["n1"] == 1
    assert pins[("u2", "A")] == 1
    result = net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2}), library)
    assert result["n1"] == 1
    assert result["y"] == pytest.approx(1 - 0.2)


def test_unknown_profile_net_refused():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(), library)
    with pytest.raises(CalculatorError, match="does not have: q_unused"):
        net_probabilities(design, constants, pins, profile({"a": 0.9, "b": 0.2, "q_unused": 0.5}), library)


def test_missing_probability_names_net():
    design, library = probability_design()
    constants, pins = propagate_constants(design, constraints(), library)
    with pytest.raises(CalculatorError, match="net b has no signal probability"):
        net_probabilities(design, constants, pins, profile({"a": 0.9}), library)


# loops
def ring(model):
    library = {"inv": cell_timing("inv", "!A", ["A"], {"A": model})}
    design = build_design("ring", {"tap": "output"}, [
        ("r0", "inv", {"A": "tap", "Y": "n0"}), ("r1", "inv", {"A": "n0", "Y": "n1"}),
        ("r2", "inv", {"A": "n1", "Y": "tap"})], library)
    return design, library


def test_loop_settles_and_counts_rounds():
    design, library = ring(LinearModel(0.03, gain=0.1, slew_base=0.02, slew_gain=0.2))
    state = calculate(design, constraints(), library, zero_shifts(design))
    # the fixed point of s = 0.02 + 0.2·s
    assert state.slews["n0"]["rise"] == pytest.approx(0.025, abs=calculator.SETTLE_NS)
    (nets, rounds), = state.rounds.items()
    assert nets == ("n0", "n1", "tap")
    assert 2 <= rounds < 10
    assert state.arrivals["n1"] == {"rise": None, "fall": None}


def test_loop_that_does_not_settle_names_nets():
    design, library = ring(LinearModel(0.03, slew_base=0.02, slew_gain=1.0))
    with pytest.raises(CalculatorError, match="n0, n1, tap did not settle within 100 rounds"):
        calculate(design, constraints(), library, zero_shifts(design))


def test_round_count_is_a_limit():
    design, library = ring(LinearModel(0.03, gain=0.1, slew_base=0.02, slew_gain=0.2))
    state = calculate(design, constraints(), library, zero_shifts(design))
    taken = next(iter(state.rounds.values()))
    calculate(design, constraints(), library, zero_shifts(design), max_rounds=taken)
    with pytest.raises(CalculatorError, match="did not settle"):
        calculate(design, constraints(), library, zero_shifts(design), max_rounds=taken - 1)


# SDF entries
def a1_entries(b2):
    """The plain and COND entries of A1 of an aoi22 with A2 tied high, B1 free and B2 as given."""
    library = aoi_library()
    group = kit.TimingGroup("A1", "negative_unate", "combinational", "(A2 * B1)", "A2 == 1'b1 && B1 == 1'b1",
                            None, None, None, {})
    library["aoi22"].cell.pins["Y"].timing.append(group)
    design = build_design("aoi", {"a": "input", "b": "input", "c": "input", "y": "output"},
                          [("u1", "aoi22", {"A1": "a", "A2": "1'b1", "B1": "b", "B2": b2, "Y": "y"})], library)
    state = calculate(design, constraints(), library, zero_shifts(design))
    entries = sdf.instance_paths(design.instances["u1"], library["aoi22"], state)
    return [entry for entry in entries if entry[1] == "A1"]


def test_impossible_condition_takes_plain_value():
    plain, cond = a1_entries("1'b1")
    # with B2 tied high only B1 low lets A1 through, so the condition B1 high cannot occur
    assert plain[0] is None and plain[3]["fall"] == pytest.approx(0.30)
    assert cond[0] == "A2 == 1'b1 && B1 == 1'b1" and cond[3]["fall"] == pytest.approx(0.30)


def test_condition_takes_its_own_state():
    plain, cond = a1_entries("c")
    assert plain[3]["fall"] == pytest.approx(0.30)
    assert cond[3]["fall"] == pytest.approx(0.20)


# SDF entries of a pin whose enabled states have both senses
def xnor_delays(positive, negative):
    """Arcs of a made-up xnor2 and per-arc delays {edge: (delay, slew)} for its A states."""
    arcs = xnor_design()[1]["xnor2"].arcs
    first = {arc.sense: index for index, arc in enumerate(arcs) if arc.pin == "A"}
    delays = {first["positive_unate"]: {edge: (value, 0.02) for edge, value in positive.items()},
              first["negative_unate"]: {edge: (value, 0.02) for edge, value in negative.items()}}
    return arcs, delays, first


@pytest.mark.parametrize("positive, negative", [
    ({"rise": 0.11, "fall": 0.13}, {"rise": 0.21, "fall": 0.23}),
    ({"rise": 0.21, "fall": 0.23}, {"rise": 0.11, "fall": 0.13}),
])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_both_senses_give_an_entry_per_input_edge(positive, negative, order):
    arcs, delays, first = xnor_delays(positive, negative)
    states = [first["positive_unate"], first["negative_unate"]]
    entries = sdf._by_input_edge(delays, arcs, [states[i] for i in order])
    # a rising A gives a rising Y through the positive state and a falling Y through the negative one
    assert entries == [("posedge", {"rise": positive["rise"], "fall": negative["fall"]}),
                       ("negedge", {"rise": negative["rise"], "fall": positive["fall"]})]


def test_one_sense_gives_a_plain_entry():
    arcs, delays, first = xnor_delays({"rise": 0.11, "fall": 0.13}, {"rise": 0.21, "fall": 0.23})
    assert sdf._by_input_edge(delays, arcs, [first["positive_unate"]]) == [(None, {"rise": 0.11, "fall": 0.13})]


def test_free_xnor_writes_edge_entries():
    design, library = xnor_design()
    state = calculate(design, constraints(), library, zero_shifts(design))
    text = sdf.sdf_text(design, library, state, "tt")
    assert "(IOPATH (posedge A) Y (100.000) (200.000))" in text
    assert "(IOPATH (negedge A) Y (200.000) (100.000))" in text
    assert "(IOPATH A Y " not in text

    # with B held, A has one sense and one plain entry
    held = calculate(design, constraints(cases={"b": 1}), library, zero_shifts(design))
    text = sdf.sdf_text(design, library, held, "tt")
    assert "(IOPATH A Y (100.000) (100.000))" in text and "posedge A" not in text
