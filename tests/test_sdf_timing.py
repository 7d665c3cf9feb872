"""SDF delays of the test design against lone ngspice decks of the same instances."""

import re

import pytest

from aldrift import ageing, calculator, deck, holdout, kit, sdf
from design_runs import BUILD, TEN_YEARS, aged_netlist, run
from lone_deck import run_edge

CELL = "sg13g2_nand3_1"
# an ideal edge is the fastest driver row scaled to last 0.25 ps, checked against 0.0625 ps
IDEAL_PS, FINER_PS = 0.25, 0.0625
# the 1 ps edge that the ideal edge first used
FIRST_IDEAL_PS = 1.0


def iopath(text, instance, pin, output="Y"):
    """(rise, fall) in ps of the plain IOPATH of one instance's pin pair."""
    cell = text[text.index(f"(INSTANCE {instance})"):]
    found = re.search(rf"^\s+\(IOPATH {pin} {output} \(([-\d.]+)\) \(([-\d.]+)\)\)$", cell, re.M)
    assert found, f"no plain IOPATH {pin} {output} for {instance}"
    return float(found.group(1)), float(found.group(2))


def against_ngspice(instance, pin, side, folder):
    """SDF delays at ten years against lone decks at the instance's slews, load and mean shifts."""
    result = run("demo")
    state = result.states[TEN_YEARS]
    design = result.design
    text = sdf.sdf_text(design, result.library, state, "tt")
    written = dict(zip(("rise", "fall"), iopath(text, instance, pin)))
    net_in, net_out = design.instances[instance].pins[pin], design.instances[instance].pins["Y"]
    netlist = aged_netlist("demo", instance, folder)
    rows = {}
    for edge in ("rise", "fall"):
        input_edge = deck.input_edge("negative_unate", edge)
        slew = state.slews[net_in][input_edge]
        load = state.loads[net_out][edge]
        simulated = run_edge(CELL, pin, side, input_edge, edge, slew, load, folder / edge, needs=("delay",),
                             netlist=netlist)["delay"] * 1e12
        rows[edge] = (written[edge], simulated, slew, load)
    return rows


def assert_within_limit(rows, label):
    for edge, (written, simulated, slew, load) in rows.items():
        limit = holdout.limit_ps(simulated)
        assert abs(written - simulated) <= limit, (
            f"{label} {edge}: SDF {written:.3f} ps, ngspice {simulated:.3f} ps at {slew * 1e3:.2f} ps slew and "
            f"{load * 1e3:.3f} fF, limit {limit:.3f} ps")
    # a swapped edge must fail, so the two edges differ by more than the limit here
    rise, fall = rows["rise"][1], rows["fall"][1]
    assert abs(rise - fall) > holdout.limit_ps(max(rise, fall)), f"{label}: rise and fall too close to tell apart"


def test_iopath_against_ngspice(tmp_path):
    # u4 A is on n1, whose three loads and fresh ideal-edge driver give it a real slew
    rows = against_ngspice("u4", "A", {"B": 1, "C": 1}, tmp_path)
    assert all(row[2] > 0.01 for row in rows.values())
    assert_within_limit(rows, "u4 A->Y")


def test_bare_output_against_ngspice(tmp_path):
    # w has no set_load and no fanout, so u10 drives 0 fF
    result = run("demo")
    assert result.states[TEN_YEARS].loads["w"] == {"rise": 0.0, "fall": 0.0}
    assert_within_limit(against_ngspice("u10", "A", {"B": 1, "C": 1}, tmp_path), "u10 A->Y")


def test_ideal_edge_against_ngspice(tmp_path):
    # a has no set_input_transition, so u1 A sees an ideal edge
    result = run("demo")
    assert result.states[TEN_YEARS].slews["a"] == {"rise": 0.0, "fall": 0.0}
    assert_within_limit(against_ngspice("u1", "A", {"B": 1, "C": 1}, tmp_path), "u1 A->Y")


def ramp_pair(coarse_ps, fine_ps, input_edge, output_edge, folder):
    side = {"B": 1, "C": 1}
    coarse = run_edge(CELL, "A", side, input_edge, output_edge, 0.0, 0.0066, folder / "coarse",
                      needs=("delay",), shortest_ps=coarse_ps)["delay"]
    fine = run_edge(CELL, "A", side, input_edge, output_edge, 0.0, 0.0066, folder / "fine",
                    needs=("delay",), shortest_ps=fine_ps)["delay"]
    return coarse * 1e12, fine * 1e12


@pytest.mark.parametrize("input_edge, output_edge", [("fall", "rise"), ("rise", "fall")])
def test_ideal_ramp_against_finer(input_edge, output_edge, tmp_path):
    assert deck.IDEAL_RAMP == pytest.approx(IDEAL_PS * 1e-12)
    coarse, fine = ramp_pair(IDEAL_PS, FINER_PS, input_edge, output_edge, tmp_path)
    assert abs(coarse - fine) <= 0.1, f"0.25 ps edge {coarse:.3f} ps, 0.0625 ps edge {fine:.3f} ps"


# Listed miss: the 1 ps ramp of the first plan was 0.26 ps slower than a 0.25 ps ramp on the rising
# output, which is why the ideal edge moved to 0.25 ps. The driver row scaled to 1 ps still misses.
@pytest.mark.xfail(strict=True, reason="a 1 ps ideal edge misses a 0.25 ps one on the rising output")
def test_first_ideal_ramp_against_finer(tmp_path):
    coarse, fine = ramp_pair(FIRST_IDEAL_PS, IDEAL_PS, "fall", "rise", tmp_path)
    assert abs(coarse - fine) <= 0.1, f"1 ps edge {coarse:.3f} ps, 0.25 ps edge {fine:.3f} ps"


def test_zero_stress_time_equals_fresh():
    result = run("demo")
    fresh = calculator.calculate(result.design, result.constraints, result.library,
                                 calculator.zero_shifts(result.design, result.library))
    aged_zero = sdf.sdf_text(result.design, result.library, result.states[0.0], "tt")
    assert aged_zero == sdf.sdf_text(result.design, result.library, fresh, "tt")
    # ten years do move the delays, so the comparison can fail
    assert sdf.sdf_text(result.design, result.library, result.states[TEN_YEARS], "tt") != aged_zero


def test_plain_iopath_before_cond():
    result = run("demo")
    text = sdf.sdf_text(result.design, result.library, result.states[TEN_YEARS], "tt")
    cell = text[text.index("(INSTANCE u2)"):text.index("(INSTANCE u3)")]
    plain = cell.index("(IOPATH A1 Y (")
    cond = cell.index("(COND A2 == 1'b1 && B1 == 1'b1 (IOPATH A1 Y (")
    assert plain < cond
    assert "(COND (A2 * B1)" not in text


# ageing of tied pins
def test_tied_net_probability():
    result = run("demo")
    assert result.probabilities["1'b1"] == 1
    assert result.probabilities["1'b0"] == 0
    # e is 0.3 in the profile and 1 by set_case_analysis
    assert result.probabilities["e"] == 1


def test_tied_nmos_defects_by_hand():
    # u1 C is tied high, so its NMOS XN2 (w 0.74 um, l 0.13 um) is under stress all the time
    result = run("demo")
    stress = next(device for device in result.stresses[TEN_YEARS]["u1"] if device.name == "XN2")
    device = next(device for device in kit.read_subcircuit(CELL).devices if device.name == "XN2")
    threshold = ageing.threshold(device, "tt", BUILD)
    by_hand = 0.508 * (1.2 - threshold) ** 3 * (1.0 * 3.15576e8) ** 0.16 * (0.74 * 0.13) / 0.1
    assert stress.fraction == 1
    assert stress.defects == pytest.approx(by_hand, rel=1e-9)
    pmos = next(device for device in result.stresses[TEN_YEARS]["u1"] if device.name == "XP2")
    assert pmos.fraction == 0 and pmos.defects == 0


def test_merge_in_design_carries_slow_slew():
    # u6 merges s (arrives first, 1 ns edge) with n5 (arrives later, fast edge)
    result = run("demo")
    state = result.states[TEN_YEARS]
    timing = result.library["sg13g2_a22oi_1"]
    for edge in ("rise", "fall"):
        input_edge = deck.input_edge("negative_unate", edge)
        by_pin = {}
        for index, arc in enumerate(timing.arcs):
            if state.enabled[("u6", index)]:
                delay, slew = state.delays[("u6", index)][edge]
                net = result.design.instances["u6"].pins[arc.pin]
                arrival = state.arrivals[net][input_edge] + delay
                best = by_pin.get(arc.pin, (float("-inf"), 0.0))
                by_pin[arc.pin] = (max(best[0], arrival), max(best[1], slew))
        assert by_pin["A1"][0] < by_pin["A2"][0], "s must arrive before n5 here"
        assert by_pin["A1"][1] > by_pin["A2"][1], "s must carry the slower slew here"
        assert state.arrivals["n6"][edge] == pytest.approx(max(value[0] for value in by_pin.values()))
        assert state.slews["n6"][edge] == pytest.approx(by_pin["A1"][1])
