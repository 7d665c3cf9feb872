"""Gate-driven stages of the fanout cases against transistor-level ngspice, fresh at tt."""

import math
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path
from string import Template

import pytest

from aldrift import calculator, kit, ngspice
from aldrift import design as design_reader
from aldrift import sdc as sdc_reader
from design_runs import BUILD, CASES
from lone_deck import driver_points

FANOUT = CASES / "fanout"
DECK = FANOUT / "fanout.sp"
RECEIVERS = {"fan1": 1, "fan4": 4}
EDGES = ("rise", "fall")
STEP_PS = 0.2
EDGE_START_PS = 100.0
EDGE_SPACING_PS = 1400.0
SETTLE_PS = 1400.0
MEASURES = ("u0_rise", "u0_fall", "n_slew_rise", "n_slew_fall", "path_rise", "path_fall", "u1_rise", "u1_fall")

STAGE_PCT, STAGE_FLOOR_PS = 5.0, 2.0
PATH_PCT = 10.0


class _AtTemplate(Template):
    delimiter = "@"


# scoring

def scored(values, references, pct, floor_ps=0.0):
    """Per edge: (calculated ps, simulated ps, error %, share of the limit used)."""
    rows = {}
    for edge in EDGES:
        if edge not in values or edge not in references:
            raise ValueError(f"no {edge} value to score (calculated {values}, simulated {references})")
        value, reference = values[edge], references[edge]
        if value is None or not math.isfinite(value) or not math.isfinite(reference) or reference == 0:
            raise ValueError(f"{edge}: cannot score calculated {value} against simulated {reference}")
        limit = max(abs(reference) * pct / 100.0, floor_ps)
        rows[edge] = (value, reference, 100.0 * (value - reference) / reference, abs(value - reference) / limit)
    return rows


def worst_edge(rows):
    return max(rows, key=lambda edge: rows[edge][3])


def describe(rows):
    return "; ".join(f"{edge} {value:.2f} ps against {reference:.2f} ps ({error:+.2f} %)"
                     for edge, (value, reference, error, _) in rows.items())


# ngspice

def parse_measures(text, names):
    """Named .meas results (s) from ngspice's output; a missing or unreadable one is an error."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        if name in names:
            found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise ngspice.SimulationError(f"measure {name}: expected one result, found {found.get(name, [])}")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise ngspice.SimulationError(f"measure {name}: unreadable value {found[name][0]!r}") from None
        if not math.isfinite(values[name]):
            raise ngspice.SimulationError(f"measure {name}: value {found[name][0]!r}")
    return values


def deck_text(receivers, slew_ns, load_pf):
    # our driver waveform, whose 20-80 % part takes slew_ns, as the arc bench drives its inputs
    fall_start = EDGE_START_PS + EDGE_SPACING_PS
    points = [(0.0, 0.0)] + driver_points("rise", slew_ns, EDGE_START_PS) + driver_points("fall", slew_ns, fall_start)
    lines = []
    for number in range(1, receivers + 1):
        lines += [f"xu{number} y{number} n vdd vdd vdd vss sg13g2_nand3_1", f"cy{number} y{number} 0 {load_pf:.6g}p"]
    return _AtTemplate(DECK.read_text()).substitute(
        netlist=kit.spice_netlist(), input=" ".join(f"{time:.9g}p {volts:.6g}" for time, volts in points),
        receivers="* ports Y A B C VDD VSS, with B and C high\n" + "\n".join(lines),
        step=f"{STEP_PS:g}p", stop=f"{points[-1][0] + SETTLE_PS:.6g}p")


def simulate(name, folder):
    """ngspice delays and slews (ps) of a fanout case, at the SDC's input slew and output load."""
    constraints = calculated(name)["constraints"]
    slew = constraints.input_transitions["a"]
    assert slew["rise"] == slew["fall"], f"{name}: the deck takes one input slew, the SDC gives {slew}"
    loads = {constraints.loads[f"y{number}"] for number in range(1, RECEIVERS[name] + 1)}
    assert len(loads) == 1, f"{name}: the deck takes one output load, the SDC gives {loads}"

    folder = ngspice.prepare_folder(Path(folder) / name)
    (folder / "fanout.sp").write_text(deck_text(RECEIVERS[name], slew["rise"], loads.pop()))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "fanout.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"{name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}"
    values = parse_measures(result.stdout, MEASURES)
    return {key: value * 1e12 for key, value in values.items()}


# calculator

@lru_cache(maxsize=None)
def calculated(name):
    """The calculator's delays and slews (ps) of a fanout case at zero shift."""
    design = design_reader.read_design(FANOUT / f"{name}.v", BUILD / "lib" / "tt" / "aldrift_tt.lib", top=name)
    constraints = sdc_reader.read_sdc(FANOUT / f"{name}.sdc", design.ports, design.pins())
    library = calculator.load_library([instance.cell for instance in design.instances.values()], "tt", BUILD)
    state = calculator.calculate(design, constraints, library, calculator.zero_shifts(design, library))

    # the deck's receivers must be the design's
    receivers = sorted(load[1] for load in design.nets["n"].loads if load[0] == "instance")
    assert receivers == [f"u{number}" for number in range(1, RECEIVERS[name] + 1)], receivers
    arcs = [index for index, arc in enumerate(library["sg13g2_nand3_1"].arcs)
            if arc.pin == "A" and state.enabled[("u1", index)]]
    assert len(arcs) == 1, f"{name}: u1 has {len(arcs)} enabled arcs from A"

    figures = {"constraints": constraints}
    for edge in EDGES:
        figures[f"u0_{edge}"] = state.arrivals["n"][edge] * 1e3
        figures[f"n_slew_{edge}"] = state.slews["n"][edge] * 1e3
        figures[f"path_{edge}"] = state.arrivals["y1"][edge] * 1e3
        figures[f"u1_{edge}"] = state.delays[("u1", arcs[0])][edge][0] * 1e3
    return figures


def pair(figures, prefix):
    return {edge: figures[f"{prefix}_{edge}"] for edge in EDGES}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # both sides are found here, so a crash is a setup error and never counts as the expected miss
    folder = tmp_path_factory.mktemp("fanout")
    return {name: (calculated(name), simulate(name, folder)) for name in RECEIVERS}


# fanout cases

def test_fan4_driver_and_path(figures):
    # design review row 47: a pin load with the receiver's whole Miller charge made u0 22 % slow here
    calc, spice = figures["fan4"]
    driver = scored(pair(calc, "u0"), pair(spice, "u0"), STAGE_PCT, STAGE_FLOOR_PS)
    path = scored(pair(calc, "path"), pair(spice, "path"), PATH_PCT)
    assert driver[worst_edge(driver)][3] <= 1, f"fan4 u0: {describe(driver)}"
    assert path[worst_edge(path)][3] <= 1, f"fan4 a->y1: {describe(path)}"


def test_fan1_gate_driven_stage(figures):
    # design review row 48: on the straight ramp this stage was -6.3 % rising and -11.5 % falling
    calc, spice = figures["fan1"]
    stage = scored(pair(calc, "u1"), pair(spice, "u1"), STAGE_PCT, STAGE_FLOOR_PS)
    assert stage[worst_edge(stage)][3] <= 1, f"fan1 u1: {describe(stage)}"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "u0 of fan1 into one nand3_1 A pin with Liberty loads: rise 71.16 ps against ngspice's 67.35 ps (+5.7 %)"))
def test_fan1_driver(figures):
    calc, spice = figures["fan1"]
    driver = scored(pair(calc, "u0"), pair(spice, "u0"), STAGE_PCT, STAGE_FLOOR_PS)
    assert driver[worst_edge(driver)][3] <= 1, f"fan1 u0: {describe(driver)}"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "u1 of fan4 behind a net whose slew the calculator takes 11 to 20 % short: 64.01 and 90.32 ps against "
    "ngspice's 68.62 and 95.82 ps (-6.7 % rise, -5.7 % fall)"))
def test_fan4_gate_driven_stage(figures):
    calc, spice = figures["fan4"]
    stage = scored(pair(calc, "u1"), pair(spice, "u1"), STAGE_PCT, STAGE_FLOOR_PS)
    assert stage[worst_edge(stage)][3] <= 1, f"fan4 u1: {describe(stage)}"


# net slews, held to a stage's own limit
def test_fan1_net_slew(figures):
    calc, spice = figures["fan1"]
    slew = scored(pair(calc, "n_slew"), pair(spice, "n_slew"), STAGE_PCT, STAGE_FLOOR_PS)
    assert slew[worst_edge(slew)][3] <= 1, f"fan1 n: {describe(slew)}"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the net n of fan4 into four nand3_1 A pins: the calculator's slew is 90.82 and 95.40 ps against "
    "ngspice's 102.47 and 119.66 ps (-11.4 % rise, -20.3 % fall), since a lumped Liberty load carries "
    "none of the receivers' Miller charge"))
def test_fan4_net_slew(figures):
    calc, spice = figures["fan4"]
    slew = scored(pair(calc, "n_slew"), pair(spice, "n_slew"), STAGE_PCT, STAGE_FLOOR_PS)
    assert slew[worst_edge(slew)][3] <= 1, f"fan4 n: {describe(slew)}"


# scoring checks

def test_scored_limits():
    # 5 % above the 2 ps floor, the floor below it, 10 % with no floor
    assert scored({"rise": 104.99, "fall": 95.01}, {"rise": 100.0, "fall": 100.0}, 5, 2)["rise"][3] <= 1
    assert scored({"rise": 105.01, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}, 5, 2)["rise"][3] > 1
    assert scored({"rise": 100.0, "fall": 94.99}, {"rise": 100.0, "fall": 100.0}, 5, 2)["fall"][3] > 1
    assert scored({"rise": 21.99, "fall": 18.01}, {"rise": 20.0, "fall": 20.0}, 5, 2)["fall"][3] <= 1
    assert scored({"rise": 22.01, "fall": 20.0}, {"rise": 20.0, "fall": 20.0}, 5, 2)["rise"][3] > 1
    assert scored({"rise": 109.99, "fall": 90.01}, {"rise": 100.0, "fall": 100.0}, 10)["fall"][3] <= 1
    assert scored({"rise": 110.01, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}, 10)["rise"][3] > 1
    assert scored({"rise": 100.0, "fall": 89.99}, {"rise": 100.0, "fall": 100.0}, 10)["fall"][3] > 1
    assert scored({"rise": 90.0, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}, 5)["rise"][2] == pytest.approx(-10.0)


def test_worst_edge_in_both_orders():
    reference = {"rise": 100.0, "fall": 100.0}
    assert worst_edge(scored({"rise": 104.0, "fall": 92.0}, reference, 5, 2)) == "fall"
    assert worst_edge(scored({"rise": 92.0, "fall": 104.0}, reference, 5, 2)) == "rise"


@pytest.mark.parametrize("calculated_values, simulated_values", [
    ({"rise": 100.0}, {"rise": 100.0, "fall": 100.0}),
    ({"rise": 100.0, "fall": 100.0}, {"fall": 100.0}),
    ({"rise": None, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}),
    ({"rise": 100.0, "fall": math.nan}, {"rise": 100.0, "fall": 100.0}),
    ({"rise": 100.0, "fall": 100.0}, {"rise": 0.0, "fall": 100.0}),
], ids=["no calculated fall", "no simulated rise", "no arrival", "nan", "zero reference"])
def test_scored_refuses_missing_values(calculated_values, simulated_values):
    with pytest.raises(ValueError):
        scored(calculated_values, simulated_values, 5, 2)


def test_deck_edges_and_receivers():
    text = deck_text(4, 0.045, 0.0036)
    rise, fall = driver_points("rise", 0.045, EDGE_START_PS), driver_points("fall", 0.045, 1500.0)
    assert text.count(f"{rise[0][0]:.9g}p 0 ") == 1 and f"{fall[0][0]:.9g}p 1.2 " in text
    assert rise[-1][0] < fall[0][0] and fall[-1][1] == 0
    assert text.count("sg13g2_nand3_1\n") == 4 and "cy4 y4 0 0.0036p" in text and "@" not in text


def test_parse_measures():
    text = "u1_rise             =  4.79200e-11 targ=  2.1e-10 trig=  1.6e-10\nu1_fall = 7.517e-11 targ= 1 trig= 1\n"
    assert parse_measures(text, ("u1_rise", "u1_fall")) == {"u1_rise": 4.792e-11, "u1_fall": 7.517e-11}


@pytest.mark.parametrize("text", [
    "u1_rise = 4.792e-11\n",
    "u1_rise = 4.792e-11\nu1_fall = failed\n",
    "u1_rise = 4.792e-11\nu1_fall = nan\n",
    "u1_rise = 4.792e-11\nu1_fall = 7.5e-11\nu1_fall = 7.6e-11\n",
    "",
], ids=["missing", "garbled", "not finite", "twice", "empty"])
def test_parse_measures_refuses(text):
    with pytest.raises(ngspice.SimulationError):
        parse_measures(text, ("u1_rise", "u1_fall"))
