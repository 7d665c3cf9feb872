"""The input edge shape at two sg13g2_nand3_1 A points: a ramp, a gate chain, its playback and our driver waveform."""

import itertools
import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from aldrift import kit, ngspice, waveform
from lone_deck import run_edge
from test_gate_driven import parse_measures

CELL = "sg13g2_nand3_1"
PIN = "A"
SIDES = {"B": 1, "C": 1}
CASES = Path(__file__).parent / "cases" / "edge_shape"
VDD = 1.2
START_PS = 20.0
STEP_PS = 0.05
# the capacitor search runs at a coarse step, which moves A's slew by about 1e-5
SEARCH_STEP_PS = 1.0
PLAYBACK_SPACING_PS = 0.5
# runs stop once the output is this far through its swing, past the last threshold
DONE_SHARE = 0.9
BOUND_PS = 3000.0

# (slew ns, load pF), both on the kit's grid
POINTS = ((0.174, 0.039), (0.3294, 0.0648))
# output edge and the input edge that makes it
OUTPUT_EDGES = {"rise": "fall", "fall": "rise"}
SOURCES = ("ramp", "chain", "playback", "table row")

SLEW_TOLERANCE = 1e-3
SEARCH_TOLERANCE = 2e-4
SEARCH_ROUNDS = 8
PLAYBACK_LIMIT_PS = 0.1
TABLE_ROW_LIMIT_PCT = 2.0


class _AtTemplate(Template):
    delimiter = "@"


# ngspice

def control(input_edge, output_edge, step_ps, bound_ps, record):
    """The control block: the run, delay, output transition and A's own 20 to 80 % time."""
    low, middle, high = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
    if output_edge == "rise":
        done = f"v(y) > {DONE_SHARE * VDD:.6g}"
        transition = f"trig v(y) val={low:g} rise=last targ v(y) val={high:g} rise=last"
    else:
        done = f"v(y) < {(1 - DONE_SHARE) * VDD:.6g}"
        transition = f"trig v(y) val={high:g} fall=last targ v(y) val={low:g} fall=last"
    if input_edge == "rise":
        pin_slew = f"trig v(a) val={low:g} rise=last targ v(a) val={high:g} rise=last"
    else:
        pin_slew = f"trig v(a) val={high:g} fall=last targ v(a) val={low:g} fall=last"
    lines = [
        f"stop when {done}",
        f"tran {step_ps:g}p {bound_ps:.9g}p 0 {step_ps:g}p",
        f"meas tran delay trig v(a) val={middle:g} {input_edge}=1 targ v(y) val={middle:g} {output_edge}=last",
        f"meas tran transition {transition}",
        f"meas tran pin_slew {pin_slew}",
    ]
    if record:
        lines += ["set wr_singlescale", "set wr_vecnames", "wrdata a.data v(a)"]
    return "\n".join(lines)


def pwl(points):
    return " ".join(f"{time:.9g}p {volts:.9g}" for time, volts in points)


def simulate(deck, folder, fields):
    """Delay, transition and A's slew (ps) of one deck, run in its own folder."""
    text = _AtTemplate((CASES / deck).read_text()).substitute(netlist=kit.spice_netlist(), **fields)
    folder = ngspice.prepare_folder(folder)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    values = parse_measures(result.stdout, ("delay", "transition", "pin_slew"))
    return {name: value * 1e12 for name, value in values.items()}


def levels(input_edge):
    return (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)


def run_source(points, output_edge, load_pf, folder):
    """nand3_1 A from an ideal PWL source of (ps, V) points."""
    control_text = control(OUTPUT_EDGES[output_edge], output_edge, STEP_PS, points[-1][0] + BOUND_PS, False)
    return simulate("source.sp", folder, {"points": pwl(points), "load": f"{load_pf:.9g}p",
                                          "control": control_text})


def run_chain(slew_ns, output_edge, load_pf, pin_load_pf, folder, step_ps=STEP_PS, record=False):
    """nand3_1 A driven by two sg13g2_inv_1 from a straight ramp of slew_ns."""
    input_edge = OUTPUT_EDGES[output_edge]
    points = ramp_points(slew_ns, input_edge)
    control_text = control(input_edge, output_edge, step_ps, points[-1][0] + BOUND_PS, record)
    return simulate("chain.sp", folder, {"points": pwl(points), "load": f"{load_pf:.9g}p",
                                         "pin_load": f"{pin_load_pf:.9g}p", "control": control_text})


def ramp_points(slew_ns, input_edge):
    first, last = levels(input_edge)
    return [(0.0, first), (START_PS, first), (START_PS + slew_ns * 1e3 / 0.6, last)]


def playback_points(time, volts, spacing_ps=PLAYBACK_SPACING_PS):
    """PWL points (ps, V) of a recorded waveform, resampled every spacing_ps and at its last sample."""
    time = np.asarray(time, dtype=float) * 1e12
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or len(time) < 2:
        raise ValueError(f"a record of {time.shape} times and {volts.shape} voltages")
    if time[0] != 0 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(volts)):
        raise ValueError("a record must start at 0, rise in time and hold finite voltages")
    grid = np.append(np.arange(0.0, time[-1], spacing_ps), time[-1])
    return list(zip(grid, np.interp(grid, time, volts)))


# chain capacitor

def search_pin_load(measure, slew_ns, guess_pf, receiver_pf):
    """The capacitor on A (pF) at which measure(load) in ns meets slew_ns within SEARCH_TOLERANCE."""
    loads, slews = [], []
    load = guess_pf
    for _ in range(SEARCH_ROUNDS):
        got = measure(load)
        if abs(got / slew_ns - 1) <= SEARCH_TOLERANCE:
            return load
        loads.append(load)
        slews.append(got)
        if len(loads) == 1:
            # first step taken as A's slew growing with the capacitor plus the receiver's own
            load = (load + receiver_pf) * slew_ns / got - receiver_pf
        else:
            slope = (slews[-1] - slews[-2]) / (loads[-1] - loads[-2])
            if not slope > 0:
                raise ValueError(f"A's slew does not grow with its capacitor: {list(zip(loads, slews))}")
            load = loads[-1] + (slew_ns - slews[-1]) / slope
        if load < 0:
            raise ValueError(f"{slew_ns} ns needs a negative capacitor on A: {list(zip(loads, slews))}")
    raise ValueError(f"no capacitor on A met {slew_ns} ns in {SEARCH_ROUNDS} runs: {list(zip(loads, slews))}")


# kit

def kit_value(table_name, slew_ns, load_pf):
    """A value (ps) of the kit's shipped table at a point exactly on its grid."""
    groups = [group for group in kit.read_cell(CELL).outputs[0].timing if group.related_pin == PIN]
    if len(groups) != 1:
        raise kit.KitError(f"{CELL} has {len(groups)} timing groups from {PIN}")
    group = groups[0]
    rows = np.flatnonzero(group.index_1 == slew_ns)
    columns = np.flatnonzero(group.index_2 == load_pf)
    if len(rows) != 1 or len(columns) != 1:
        raise kit.KitError(f"{slew_ns} ns and {load_pf} pF are not on the kit's grid of {CELL} {PIN}")
    return float(group.tables[table_name][rows[0], columns[0]]) * 1e3


# checks

def _finite(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"cannot compare {values}")


def within_ps(value, reference, limit_ps):
    _finite(value, reference, limit_ps)
    return abs(value - reference) <= limit_ps


def within_pct(value, reference, limit_pct):
    _finite(value, reference, limit_pct)
    if reference <= 0:
        raise ValueError(f"cannot take a percentage of {reference}")
    return abs(value - reference) <= reference * limit_pct / 100


def faster(value, reference):
    _finite(value, reference)
    return value < reference


def error_pct(value, reference):
    return 100 * (value - reference) / reference


# measurement

def measure_point(slew_ns, load_pf, output_edge, folder):
    """(delay, transition) in ps of every source and of the kit, with the chain's capacitor and A slew."""
    input_edge = OUTPUT_EDGES[output_edge]
    figures = {"ramp": run_source(ramp_points(slew_ns, input_edge), output_edge, load_pf, folder / "ramp")}

    table = waveform.table("tt")
    receiver_pf = kit.read_cell(CELL).pins[PIN].capacitance
    guess_pf = table.loads[input_edge][table.row(slew_ns)] - receiver_pf
    search = folder / "search"
    runs = itertools.count()

    def measure(pin_load):
        values = run_chain(slew_ns, output_edge, load_pf, pin_load, search / f"run{next(runs)}", SEARCH_STEP_PS)
        return values["pin_slew"] / 1e3

    pin_load = search_pin_load(measure, slew_ns, guess_pf, receiver_pf)
    chain = run_chain(slew_ns, output_edge, load_pf, pin_load, folder / "chain", record=True)
    if abs(chain["pin_slew"] / (slew_ns * 1e3) - 1) > SLEW_TOLERANCE:
        raise ValueError(f"the chain's A takes {chain['pin_slew']:.4f} ps from 20 to 80 % against {slew_ns} ns")
    figures["chain"] = dict(chain, pin_load=pin_load)

    time, volts = waveform.read_record(folder / "chain" / "a.data")
    figures["playback"] = run_source(playback_points(time, volts), output_edge, load_pf, folder / "playback")

    row = run_edge(CELL, PIN, SIDES, input_edge, output_edge, slew_ns, load_pf, folder / "table_row",
                   step_ps=STEP_PS, needs=("delay", "slew"))
    figures["table row"] = {"delay": row["delay"] * 1e12, "transition": row["slew"] * 1e12}

    figures["kit"] = {"delay": kit_value(f"cell_{output_edge}", slew_ns, load_pf),
                      "transition": kit_value(f"{output_edge}_transition", slew_ns, load_pf)}
    return figures


def point_table(slew_ns, load_pf, figures):
    columns = [(f"cell_{edge}", edge, "delay") for edge in OUTPUT_EDGES]
    columns += [(f"{edge}_transition", edge, "transition") for edge in OUTPUT_EDGES]
    lines = [f"{CELL} {PIN} with B and C high, {slew_ns * 1e3:g} ps into {load_pf * 1e3:g} fF "
             f"(ps, and % against the kit)",
             f"{'':10}" + "".join(f"{name:>24}" for name, _, _ in columns)]
    for source in (*SOURCES, "kit"):
        cells = []
        for _, edge, quantity in columns:
            value = figures[edge][source][quantity]
            reference = figures[edge]["kit"][quantity]
            note = "" if source == "kit" else f"{error_pct(value, reference):+.2f} %"
            cells.append(f"{value:>13.3f} {note:>10}")
        lines.append(f"{source:10}" + "".join(cells))
    for edge in OUTPUT_EDGES:
        sources = figures[edge]
        chain = sources["chain"]
        delays = {source: sources[source]["delay"] for source in SOURCES}
        lines.append(f"cell_{edge} against the chain: playback {delays['playback'] - delays['chain']:+.4f} ps, "
                     f"table row {error_pct(delays['table row'], delays['chain']):+.3f} %, "
                     f"ramp {error_pct(delays['ramp'], delays['chain']):+.2f} %")
        lines.append(f"cell_{edge} chain capacitor {chain['pin_load'] * 1e3:.4f} fF, A from 20 to 80 % in "
                     + ", ".join(f"{sources[source]['pin_slew']:.3f} ps ({source})"
                                 for source in ("ramp", "chain", "playback")))
    return "\n".join(lines)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # a failed run or search is a setup error here, so it never passes as a measured miss
    folder = tmp_path_factory.mktemp("edge_shape")
    measured = {}
    for slew_ns, load_pf in POINTS:
        point = {edge: measure_point(slew_ns, load_pf, edge, folder / f"{slew_ns:g}_{load_pf:g}_{edge}")
                 for edge in OUTPUT_EDGES}
        print("\n" + point_table(slew_ns, load_pf, point))
        measured[(slew_ns, load_pf)] = point
    return measured


ARC_CASES = [pytest.param(point, edge, id=f"{point[0]:g}ns-{point[1]:g}pF-cell_{edge}")
            for point in POINTS for edge in OUTPUT_EDGES]


# claims

@pytest.mark.parametrize("point, edge", ARC_CASES)
def test_playback_delay_matches_chain(figures, point, edge):
    playback, chain = figures[point][edge]["playback"]["delay"], figures[point][edge]["chain"]["delay"]
    assert within_ps(playback, chain, PLAYBACK_LIMIT_PS), (
        f"playback {playback:.4f} ps against the chain's {chain:.4f} ps ({playback - chain:+.4f} ps)")


@pytest.mark.parametrize("point, edge", ARC_CASES)
def test_table_row_delay_near_chain(figures, point, edge):
    row, chain = figures[point][edge]["table row"]["delay"], figures[point][edge]["chain"]["delay"]
    assert within_pct(row, chain, TABLE_ROW_LIMIT_PCT), (
        f"table row {row:.3f} ps against the chain's {chain:.3f} ps ({error_pct(row, chain):+.2f} %)")


@pytest.mark.parametrize("point, edge", ARC_CASES)
def test_ramp_faster_than_chain(figures, point, edge):
    ramp, chain = figures[point][edge]["ramp"]["delay"], figures[point][edge]["chain"]["delay"]
    assert faster(ramp, chain), (
        f"ramp {ramp:.3f} ps against the chain's {chain:.3f} ps ({error_pct(ramp, chain):+.2f} %)")


# check limits

def test_within_ps_limit():
    assert within_ps(100.0999, 100.0, 0.1) and within_ps(99.9001, 100.0, 0.1)
    assert not within_ps(100.1001, 100.0, 0.1) and not within_ps(99.8999, 100.0, 0.1)


def test_within_pct_limit():
    assert within_pct(101.99, 100.0, 2.0) and within_pct(98.01, 100.0, 2.0)
    assert not within_pct(102.01, 100.0, 2.0) and not within_pct(97.99, 100.0, 2.0)


def test_faster_both_orders():
    assert faster(99.0, 100.0)
    assert not faster(100.0, 99.0)
    assert not faster(100.0, 100.0)


@pytest.mark.parametrize("check, values", [
    (within_ps, (float("nan"), 100.0, 0.1)), (within_pct, (100.0, None, 2.0)),
    (within_pct, (100.0, 0.0, 2.0)), (faster, (float("inf"), 100.0))])
def test_checks_refuse_garbled_figures(check, values):
    with pytest.raises(ValueError):
        check(*values)


# measurement parts

def test_parse_measures_refuses_missing_and_garbled():
    good = "delay               =  3.498350e-10 targ=  7.2e-10 trig=  3.7e-10\n"
    assert parse_measures(good, ("delay",)) == {"delay": 3.498350e-10}
    with pytest.raises(ngspice.SimulationError, match="expected one"):
        parse_measures(good, ("delay", "transition"))
    with pytest.raises(ngspice.SimulationError, match="expected one"):
        parse_measures(good + good, ("delay",))
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        parse_measures("delay = failed\n", ("delay",))
    with pytest.raises(ngspice.SimulationError, match="value"):
        parse_measures("delay = nan\n", ("delay",))


def test_playback_points_follow_the_record():
    points = playback_points([0.0, 1e-12, 2.25e-12], [0.0, 0.6, 1.2], spacing_ps=0.5)
    assert [time for time, _ in points] == [0.0, 0.5, 1.0, 1.5, 2.0, 2.25]
    assert points[1][1] == pytest.approx(0.3) and points[-1][1] == 1.2
    with pytest.raises(ValueError):
        playback_points([0.0, 2e-12, 1e-12], [0.0, 0.6, 1.2])
    with pytest.raises(ValueError):
        playback_points([0.0, 1e-12], [0.0, float("nan")])
    with pytest.raises(ValueError):
        playback_points([0.0], [0.0])


def test_search_meets_a_linear_slew():
    load = search_pin_load(lambda load: 4.0 * (load + 0.003), 0.174, 0.05, 0.003)
    assert 4.0 * (load + 0.003) == pytest.approx(0.174, rel=SEARCH_TOLERANCE)


def test_search_tolerance():
    inside = 0.174 * (1 + 0.99 * SEARCH_TOLERANCE)
    assert search_pin_load(lambda load: inside, 0.174, 0.05, 0.003) == 0.05
    # just past the tolerance a flat slew takes a second run, which then fails
    outside = 0.174 * (1 - 1.01 * SEARCH_TOLERANCE)
    with pytest.raises(ValueError, match="does not grow"):
        search_pin_load(lambda load: outside, 0.174, 0.05, 0.003)


def test_search_fails_below_zero():
    with pytest.raises(ValueError, match="negative"):
        search_pin_load(lambda load: 0.5 + load, 0.174, 0.05, 0.003)


def test_search_fails_after_its_rounds():
    # a step in the slew at the target, which no capacitor meets
    with pytest.raises(ValueError, match=f"in {SEARCH_ROUNDS} runs"):
        search_pin_load(lambda load: load + (0.01 if load > 0.174 else -0.01), 0.174, 0.1, 0.0)


def test_kit_value_off_the_grid_fails():
    assert kit_value("cell_rise", 0.174, 0.039) == pytest.approx(216.295)
    with pytest.raises(kit.KitError):
        kit_value("cell_rise", 0.174, 0.0389)
