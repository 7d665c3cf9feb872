"""The six-cell path: OpenSTA on the calculator's SDF against the same chain in transistor-level ngspice."""

import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ageing, calculator, deck, kit, ngspice, opensta, sdf, waveform
from ..report import Miss
from . import derate, ring_bench, spread
from .spread import Check

CORNER = "tt"
CASE = Path("tests/cases/path")
PATH_CASE = {"verilog": CASE / "path.v", "sdc": CASE / "path.sdc", "profile": CASE / "profile.toml", "top": "path",
             "start": "in", "end": "out"}
SCRIPT = Path("tcl/path_checks.tcl")
DERATE_SCRIPT = Path("tcl/path_derate.tcl")
DERATE_LABEL = "tt_aged_10y"
TIMES = {"fresh": 0.0, **{name: time for name, (process, time) in ageing.AGED_CORNERS.items() if process == CORNER}}
EDGES = ("rise", "fall")
LIMIT_PCT = 10.0
GOAL_PCT = 3.0
# A stage delay that OpenSTA reports must be the calculator's own for that state. The SDF holds
# each value to 0.001 ps and report_checks prints 0.001 ps.
ANNOTATION_PS = 0.01
# Maximum time step of the transistor-level runs. Against a 0.0625 ps step, 2 ps moved the fresh
# path delay by 0.04 ps and 4 ps by 0.17 ps; a test holds it to a step four times finer.
STEP_S = 2e-12
# A run stops once the output is this far past its last slew threshold. One whose output never
# gets there ends after WINDOW_S and fails for want of a crossing.
STOP_MARGIN = 0.05
WINDOW_S = 5e-9
# allowance per ngspice session, in seconds per time step of a run's window
SECONDS_PER_STEP = 0.01
# The path delay printed by ngspice's meas and the one from the written waveforms must agree.
CONSISTENCY_S = 0.01e-12
STA_TIMEOUT_S = 120
NODE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell of the chain in the one state that the side inputs leave it."""
    instance: str
    cell: str
    pin: str
    output: str
    arc_index: int
    arc: str
    sense: str
    net_in: str
    net_out: str

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class Subject:
    """The calculator's run of the path at every stress time, and the chain it found."""
    run: object          # calculator.DesignRun
    stages: list
    start: str           # input port
    end: str             # output port
    corner: str
    case: dict

    def edges(self, input_edge):
        """The edge on every path net, from the input port's on."""
        edges = [input_edge]
        for stage in self.stages:
            edges.append(stage.output_edge(edges[-1]))
        return edges

    @property
    def nets(self):
        return [self.stages[0].net_in] + [stage.net_out for stage in self.stages]


# chain

def path_stages(design, library, state, start, end):
    """The cells from an input port to an output port, each net feeding exactly one pin."""
    if design.ports.get(start) != "input" or design.ports.get(end) != "output":
        raise PathError(f"{start} must be an input port and {end} an output port of {design.name}")
    net, last = design.port_nets[start], design.port_nets[end]
    stages, seen = [], set()
    while net != last:
        pins = [load for load in design.nets[net].loads if load[0] == "instance"]
        if len(pins) != 1:
            raise PathError(f"net {net} feeds {len(pins)} cell pins; the path needs exactly one")
        _, name, pin = pins[0]
        if name in seen:
            raise PathError(f"the path from {start} meets {name} twice")
        seen.add(name)
        instance = design.instances[name]
        timing = library[instance.cell]
        enabled = [index for index, arc in enumerate(timing.arcs) if arc.pin == pin and state.enabled[(name, index)]]
        if len(enabled) != 1:
            raise PathError(f"{name} {pin} is left in {len(enabled)} side states; the side inputs must fix one")
        arc = timing.arcs[enabled[0]]
        output = instance.pins[arc.output]
        stages.append(Stage(name, instance.cell, pin, arc.output, enabled[0], arc.name, arc.sense, net, output))
        net = output
    if not stages:
        raise PathError(f"no cell between {start} and {end}")
    return stages


def read_subject(case=PATH_CASE, ageing_path=None, corner=CORNER, build=Path("build")):
    """The calculator on the path at the mean shifts of every stress time of its profile."""
    from .. import characterise

    run = calculator.run_design(case["verilog"], case["sdc"], case["profile"], ageing_path or characterise.AGEING,
                                corner, Path(build), top=case["top"])
    missing = [time for time in TIMES.values() if time not in run.states]
    if missing:
        raise PathError(f"the path profile lacks the stress times {missing}")
    stages = path_stages(run.design, run.library, run.states[0.0], case["start"], case["end"])
    for time, state in run.states.items():
        if path_stages(run.design, run.library, state, case["start"], case["end"]) != stages:
            raise PathError(f"the path's side states differ at {time:.6g} s")
    return Subject(run, stages, case["start"], case["end"], corner, case)


def write_sdfs(subject, folder):
    """One SDF per stress time of the study, {time: path}."""
    run = subject.run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for time in TIMES.values():
        path = folder / calculator.sdf_name(run.design.name, time)
        path.write_text(sdf.sdf_text(run.design, run.library, run.states[time], subject.corner))
        paths[time] = path
    return paths


# OpenSTA

@dataclass(frozen=True)
class StaStage:
    instance: str
    pin: str
    cell: str
    edge: str
    delay: float         # ns


@dataclass(frozen=True)
class StaPath:
    edge: str            # at the input port
    start_time: float    # ns
    arrival: float       # ns
    stages: tuple

    @property
    def delay(self):
        return self.arrival - self.start_time


SYMBOLS = {"^": "rise", "v": "fall"}
NUMBER = r"(-?\d+\.\d+)"
ROW = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+([\^v])\s+input external delay\s*$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$")
RULE = re.compile(r"^\s*-{10,}\s*$")
ANNOTATION = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)


def parse_path(block, start, end, edge):
    """One report_checks path from an input port to an output port, in ns; anything unread fails."""
    if not re.search(rf"^Startpoint: {re.escape(start)} \(input port\)\s*$", block, re.M):
        raise PathError(f"report_checks {edge}: no startpoint {start} (input port)")
    if not re.search(rf"^Endpoint: {re.escape(end)} \(output port\)\s*$", block, re.M):
        raise PathError(f"report_checks {edge}: no endpoint {end} (output port)")
    lines = block.splitlines()
    rules = [number for number, line in enumerate(lines) if RULE.match(line)]
    if len(rules) < 2:
        raise PathError(f"report_checks {edge}: no path table")
    rows, arrival = [], None
    for line in lines[rules[0] + 1:rules[1]]:
        if not line.strip():
            continue
        if arrival is not None:
            raise PathError(f"report_checks {edge}: line after the data arrival time: {line!r}")
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1))
            continue
        if EXTERNAL.match(line):
            continue
        found = ROW.match(line)
        if not found:
            raise PathError(f"report_checks {edge}: unparsed line {line!r}")
        delay, time, symbol, pin, cell = found.groups()
        rows.append((float(delay), float(time), SYMBOLS[symbol], pin, cell))
    if arrival is None:
        raise PathError(f"report_checks {edge}: no data arrival time")
    if len(rows) < 3 or rows[0][3] != start or rows[-1][3] != end:
        raise PathError(f"report_checks {edge}: the path must run from port {start} to port {end}")
    if rows[0][2] != edge:
        raise PathError(f"report_checks {edge}: the path starts with a {rows[0][2]} edge")
    if abs(rows[-1][1] - arrival) > 1e-6:
        raise PathError(f"report_checks {edge}: the data arrival time {arrival} is not the endpoint's {rows[-1][1]}")
    stages = []
    for delay, _, row_edge, pin, cell in rows[1:-1]:
        if "/" not in pin:
            raise PathError(f"report_checks {edge}: {pin} is neither the start, the end nor a cell pin")
        instance, name = pin.rsplit("/", 1)
        stages.append(StaStage(instance, name, cell, row_edge, delay))
    return StaPath(edge, rows[0][1], arrival, tuple(stages))


def parse_output(text, start, end):
    """({edge: StaPath}, (total, annotated, unannotated cell arcs)) from path_checks.tcl."""
    sections = {}
    for block in re.split(r"^== ", text, flags=re.M)[1:]:
        title, _, body = block.partition("\n")
        sections[title.strip()] = body
    if "annotation" not in sections:
        raise PathError("OpenSTA printed no annotation section")
    found = ANNOTATION.search(sections["annotation"])
    if not found:
        raise PathError("OpenSTA printed no cell arc count")
    annotation = tuple(int(number) for number in found.groups())
    paths = {}
    for edge in EDGES:
        if f"path {edge}" not in sections:
            raise PathError(f"OpenSTA printed no path for a {edge} input")
        paths[edge] = parse_path(sections[f"path {edge}"], start, end, edge)
    return paths, annotation


def sta_output(subject, liberty, sdf_path, script=SCRIPT, variable="ALDRIFT_SDF", label="SDF"):
    """What path_checks.tcl prints for one SDF; a failed run, a warning or an error raises.

    path_derate.tcl takes a derate file in place of the SDF.
    """
    liberty, sdf_path, script = Path(liberty), Path(sdf_path), Path(script)
    for name, path in (("Liberty", liberty), (label, sdf_path), ("OpenSTA script", script)):
        if not path.is_file():
            raise PathError(f"{name} {path} not found")
    case = subject.case
    environment = dict(ALDRIFT_LIBERTY=str(liberty), ALDRIFT_VERILOG=str(case["verilog"]),
                       ALDRIFT_TOP=case["top"], ALDRIFT_SDC=str(case["sdc"]), ALDRIFT_FROM=subject.start,
                       ALDRIFT_TO=subject.end, **{variable: str(sdf_path)})
    try:
        output = opensta.run(script, f"on {sdf_path}", STA_TIMEOUT_S, environment)
    except opensta.OpenStaError as error:
        raise PathError(str(error)) from None
    return output


def read_sta(subject, output, name="OpenSTA"):
    """{edge: StaPath} from path_checks.tcl's output, every arc annotated and the path through the chain."""
    paths, (total, annotated, unannotated) = parse_output(output, subject.start, subject.end)
    if total == 0 or annotated != total or unannotated:
        raise PathError(f"{name}: {annotated} of {total} cell arcs annotated, {unannotated} not")
    for edge, path in paths.items():
        expected = [(stage.instance, stage.output, edge_out)
                    for stage, edge_out in zip(subject.stages, subject.edges(edge)[1:])]
        reported = [(stage.instance, stage.pin, stage.edge) for stage in path.stages]
        if reported != expected:
            raise PathError(f"{name} {edge}: OpenSTA times the path through {reported}, not {expected}")
    return paths


def run_sta(subject, liberty, sdf_path):
    """OpenSTA's path from the start port to the end port on one SDF, read with no warning."""
    return read_sta(subject, sta_output(subject, liberty, sdf_path), str(sdf_path))


def write_derate(subject, time, folder):
    """The derate file of the path at one stress time, each instance at its own operating point.

    Returns the path and {instance: derate.InstanceFactors}.
    """
    run = subject.run
    factors = derate.state_factors(run.design, run.library, run.states[TIMES["fresh"]], run.states[time])
    path = Path(folder) / derate.tcl_name(run.design.name, time)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(derate.tcl_text(derate.instance_lines(factors), "aldrift verify (the path study)",
                                     derate.DESIGN_NOTE))
    return path, factors


def read_derated(subject, output, name="OpenSTA"):
    """({edge: StaPath} on the Liberty alone, {edge: StaPath} with the derate file) from path_derate.tcl."""
    sections = {}
    for block in re.split(r"^== ", output, flags=re.M)[1:]:
        title, _, body = block.partition("\n")
        sections[title.strip()] = body
    found = {}
    for title in ("path", "derated path"):
        paths = {}
        for edge in EDGES:
            if f"{title} {edge}" not in sections:
                raise PathError(f"{name} printed no {title} for a {edge} input")
            paths[edge] = parse_path(sections[f"{title} {edge}"], subject.start, subject.end, edge)
            expected = [(stage.instance, stage.output, edge_out)
                        for stage, edge_out in zip(subject.stages, subject.edges(edge)[1:])]
            reported = [(stage.instance, stage.pin, stage.edge) for stage in paths[edge].stages]
            if reported != expected:
                raise PathError(f"{name} {title} {edge}: OpenSTA times the path through {reported}, not {expected}")
        found[title] = paths
    return found["path"], found["derated path"]


def run_derated(subject, liberty, derate_path):
    output = sta_output(subject, liberty, derate_path, DERATE_SCRIPT, "ALDRIFT_DERATE", "derate file")
    return read_derated(subject, output, str(derate_path))


# transistor-level bench

@dataclass(frozen=True)
class BenchRun:
    label: str
    time: float
    edge: str            # at the input port


@dataclass(frozen=True)
class NetFigures:
    crossing: float      # s, at the input or output threshold
    slew: float          # s, 20 to 80 %


def _node(name):
    if not NODE.fullmatch(name):
        raise PathError(f"net {name!r} is not a plain SPICE node name")
    return name


def _pwl(times, volts):
    return "[ " + " ".join(f"{time:.9g} {volt:.6g}" for time, volt in zip(times, volts)) + " ]"


def _instance_nodes(subject, instance, subckt):
    """Instance nodes in subcircuit port order, a constant from a port or tie on its rail."""
    design, state = subject.run.design, subject.run.states[0.0]
    nodes = []
    for port in subckt.ports:
        if port.upper() in ring_bench.SUPPLIES:
            nodes.append(ring_bench.SUPPLIES[port.upper()])
            continue
        if port not in instance.pins:
            raise PathError(f"{instance.name} leaves {subckt.name} pin {port} unconnected")
        net = instance.pins[port]
        if net in state.constants and design.nets[net].driver[0] != "instance":
            nodes.append("vdd" if state.constants[net] else "vss")
        else:
            nodes.append(_node(net))
    return nodes


def bench_runs():
    return [BenchRun(label, time, edge) for label, time in TIMES.items() for edge in EDGES]


def bench_deck(subject, runs, step_s=STEP_S, driver=None):
    """One ngspice session over runs, each an input edge from the DC operating point of its first level.

    Every instance holds its own mean shifts at the run's stress time. Run k writes the path nets
    to path_<k>.data in the run folder and prints `POINT k` with the path delay at the input and
    output thresholds, as whole picoseconds and a fraction, or -1e12 where it was not measured.
    """
    run, corner = subject.run, subject.corner
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    thresholds = deck.thresholds_of(kit.read_header(corner))
    driver = driver or waveform.table(corner)
    count = len(driver.shares["rise"])
    if len(driver.shares["fall"]) != count:
        raise PathError("the rising and falling driver waveforms must have as many points, so that alter fits")
    design = run.design
    start = _node(design.port_nets[subject.start])
    for port, direction in design.ports.items():
        if direction == "input" and port != subject.start and design.port_nets[port] not in run.states[0.0].constants:
            raise PathError(f"input port {port} is neither the path input nor held by set_case_analysis")
    subckts = {instance.cell: kit.read_subcircuit(instance.cell) for instance in design.instances.values()}

    # circuit
    instances = [f"x{name} {' '.join(_instance_nodes(subject, instance, subckts[instance.cell]))} "
                 f"{deck.aged_name(instance.cell)}" for name, instance in design.instances.items()]
    loads = [f"cload_{port} {_node(design.port_nets[port])} 0 {load * 1e-12:.6g}"
             for port, load in sorted(run.constraints.loads.items())]
    source = f"v_{start} {start} 0 pwl(" + " ".join(f"{index * 1e-12:.9g} 0" for index in range(count)) + ")"

    # runs
    nets = [_node(net) for net in subject.nets]
    end = nets[-1]
    level_in, level_out = thresholds["input"] * vdd, thresholds["output"] * vdd
    lines = []
    for index, bench in enumerate(runs):
        if bench.time not in run.stresses:
            raise PathError(f"run {index}: no stress time {bench.time:.6g} s in the calculator's run")
        lines.append(f"* run {index}: {bench.label}, {bench.edge} input")
        for name, instance in design.instances.items():
            shifts = ageing.mean_shifts(run.stresses[bench.time][name])
            for device, shift in zip(subckts[instance.cell].devices, shifts):
                lines.append(f"alter v.x{name}.{deck.source_name(device).lower()} dc = "
                             f"{deck.source_value(device, float(shift)):.9g}")
        slew = run.constraints.input_transitions.get(subject.start, {}).get(bench.edge, 0.0)
        levels = (0.0, vdd) if bench.edge == "rise" else (vdd, 0.0)
        edge = deck.input_edge_of(driver, *levels, slew, thresholds["input"])
        edge_out = subject.edges(bench.edge)[-1]
        if edge_out == "rise":
            stop = f"stop when v({end}) > {(thresholds['slew_upper'] + STOP_MARGIN) * vdd:.6g}"
        else:
            stop = f"stop when v({end}) < {(thresholds['slew_lower'] - STOP_MARGIN) * vdd:.6g}"
        lines += [
            f"alter @v_{start}[pwl] = {_pwl(deck.EDGE_START + edge.times, edge.volts)}",
            f"{stop} when time > {edge.crossing:.6g}",
            f"tran {step_s:.6g} {deck.EDGE_START + edge.duration + WINDOW_S:.6g} 0 {step_s:.6g}",
            f"wrdata path_{index}.data {' '.join(f'v({net})' for net in nets)}",
            "let delay = -1",
            f"meas tran delay trig v({start}) val={level_in:.6g} {bench.edge}=1 "
            f"targ v({end}) val={level_out:.6g} {edge_out}=1",
            # echo prints six digits, so the delay goes out in whole picoseconds and a fraction
            "let delay_whole = floor(delay * 1e12)",
            "let delay_part = delay * 1e12 - delay_whole",
            f"echo POINT {index} $&delay_whole $&delay_part",
            "delete all",
            "destroy all",
        ]

    return deck.template("path_bench.sp").substitute(
        design=design.name, corner=corner, section=conditions["section"], temp=f"{conditions['temp']:g}",
        vdd=f"{vdd:g}", subcircuits="\n\n".join(deck.aged_subcircuit(subckt) for subckt in subckts.values()),
        source=source, instances="\n".join(instances), loads="\n".join(loads), runs="\n".join(lines))


def net_figures(time, wave, edge, levels, name):
    """Threshold crossing and 20 to 80 % time of a net that must switch once, in one direction."""
    rising = edge == "rise"
    forward = ring_bench.crossings(time, wave, levels["threshold"], rising)
    backward = ring_bench.crossings(time, wave, levels["threshold"], not rising)
    if len(forward) != 1 or len(backward):
        raise PathError(f"net {name} crosses its threshold {len(forward)} times {edge} and {len(backward)} times "
                        "the other way; it must switch exactly once")
    first, second = (levels["slew_lower"], levels["slew_upper"]) if rising else \
        (levels["slew_upper"], levels["slew_lower"])
    starts = ring_bench.crossings(time, wave, first, rising)
    ends = ring_bench.crossings(time, wave, second, rising)
    starts, ends = starts[starts <= forward[0]], ends[ends >= forward[0]]
    if not starts.size or not ends.size:
        raise PathError(f"net {name}: the {edge} edge has no slew crossings of its own")
    return NetFigures(float(forward[0]), float(ends[0] - starts[-1]))


def read_run(subject, bench, path, measured, corner):
    """Every path net's figures from one run's waveform file, checked against ngspice's own delay."""
    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    thresholds = deck.thresholds_of(kit.read_header(corner))
    if thresholds["input"] != thresholds["output"]:
        raise PathError("the stage delays add up to the path delay only with equal input and output thresholds")
    levels = {"threshold": thresholds["input"] * vdd, "slew_lower": thresholds["slew_lower"] * vdd,
              "slew_upper": thresholds["slew_upper"] * vdd}
    try:
        time, waves = ring_bench.read_waveforms(path, subject.nets)
    except ring_bench.RingBenchError as error:
        raise PathError(str(error)) from error
    figures = {net: net_figures(time, waves[net], edge, levels, f"{net} ({bench.label}, {bench.edge} input)")
               for net, edge in zip(subject.nets, subject.edges(bench.edge))}
    delay = figures[subject.nets[-1]].crossing - figures[subject.nets[0]].crossing
    if abs(delay - measured) > CONSISTENCY_S:
        raise PathError(f"{bench.label} {bench.edge}: the waveform in {path.parent} gives a path delay of "
                        f"{delay:.6g} s against {measured:.6g} s measured")
    return figures


def measured_delay(values, index):
    if values is ngspice.FAILED:
        raise PathError(f"run {index}: ngspice printed no result")
    whole, part = values
    if whole < 0:
        raise PathError(f"run {index}: the path output did not switch")
    return (whole + part) * 1e-12


def _session(subject, runs, build, step_s, driver):
    text = bench_deck(subject, runs, step_s, driver)
    key = ngspice.cache_key(text)
    folder = Path(build) / "runs" / subject.corner / f"path_{key[:16]}"
    # the waveforms live in the run folder, so the result is cached beside them
    files = [folder / f"path_{index}.data" for index in range(len(runs))]
    if not all(path.is_file() for path in files):
        (folder / f"{key}.json").unlink(missing_ok=True)
    allowance = max(ngspice.SESSION_START_S, SECONDS_PER_STEP * WINDOW_S / step_s)
    values, seconds, cached = ngspice.run(text, folder, len(runs), 2, folder, timeout_per_point=allowance)
    results = [read_run(subject, bench, path, measured_delay(value, index), subject.corner)
               for index, (bench, path, value) in enumerate(zip(runs, files, values))]
    return results, seconds, cached


def run_bench(subject, runs, build, jobs=1, step_s=STEP_S, driver=None):
    """{net: NetFigures} per run in order, from `jobs` sessions side by side.

    Also returns the ngspice seconds summed over the sessions, their count and whether every one
    came from the cache.
    """
    if not runs:
        raise PathError("no runs")
    groups = [list(group) for group in np.array_split(np.arange(len(runs)), max(1, int(jobs))) if len(group)]
    with ThreadPoolExecutor(len(groups)) as pool:
        sessions = list(pool.map(
            lambda group: _session(subject, [runs[index] for index in group], build, step_s, driver), groups))
    results, seconds = [], 0.0
    for figures, session_s, _ in sessions:
        results.extend(figures)
        seconds += session_s
    return results, seconds, len(groups), all(cached for _, _, cached in sessions)


# checks

def check_path(value, reference):
    """OpenSTA's path delay against ngspice's, within 10 % of ngspice's."""
    value = spread.positive("OpenSTA path delay", value, PathError)
    reference = spread.positive("ngspice path delay", reference, PathError)
    return spread.within(value, reference, LIMIT_PCT)


def check_annotation(reported, calculated):
    """A stage delay in OpenSTA against the calculator's own, within ANNOTATION_PS."""
    reported, calculated = float(reported), float(calculated)
    if not (math.isfinite(reported) and math.isfinite(calculated)):
        raise PathError(f"stage delay {reported} or {calculated} ps is not finite")
    return Check(reported, calculated, ANNOTATION_PS, abs(reported - calculated) <= ANNOTATION_PS)


def worst(rows):
    """The row of the largest error in magnitude, the first of equals."""
    if not rows:
        raise PathError("no rows to take the worst of")
    return max(rows, key=lambda row: abs(row.error_pct))


@dataclass
class StageRow:
    stage: Stage
    edge_in: str
    edge_out: str
    opensta: float                 # ps
    calculator: float              # ps
    ngspice: float                 # ps
    calculator_slew: float         # ps, on the stage's output net
    ngspice_slew: float            # ps
    annotation: Check

    @property
    def error_pct(self):
        return (self.opensta / self.ngspice - 1) * 100


@dataclass
class PathRow:
    label: str
    time: float
    edge: str                      # at the input port
    opensta: float                 # ps
    ngspice: float                 # ps
    check: Check
    stages: list = field(default_factory=list)

    @property
    def error_pct(self):
        return (self.opensta / self.ngspice - 1) * 100


@dataclass
class DerateRow:
    """The path at one stress time, OpenSTA on the fresh Liberty with the derate file, beside the SDF and ngspice."""
    time: float
    edge: str                      # at the input port
    liberty: float                 # ps, the fresh Liberty alone
    derated: float                 # ps, the fresh Liberty with the derate file
    sdf: float                     # ps, the fresh Liberty with the SDF of that time
    ngspice: float                 # ps
    sdf_fresh: float               # ps, the fresh Liberty with the fresh SDF
    ngspice_fresh: float           # ps

    def drifts(self):
        """(derate, SDF, ngspice) drift in ps, each against its own fresh figure."""
        return (self.derated - self.liberty, self.sdf - self.sdf_fresh, self.ngspice - self.ngspice_fresh)

    def drifts_pct(self):
        return ((self.derated / self.liberty - 1) * 100, (self.sdf / self.sdf_fresh - 1) * 100,
                (self.ngspice / self.ngspice_fresh - 1) * 100)


def derate_rows(rows, plain, derated, time):
    """A DerateRow per input edge, from the path rows and OpenSTA's paths without and with the derate file."""
    fresh = {row.edge: row for row in rows if row.time == TIMES["fresh"]}
    found = []
    for row in rows:
        if row.time != time:
            continue
        if row.edge not in fresh:
            raise PathError(f"no fresh path row for a {row.edge} input")
        found.append(DerateRow(time, row.edge, plain[row.edge].delay * 1e3, derated[row.edge].delay * 1e3,
                               row.opensta, row.ngspice, fresh[row.edge].opensta, fresh[row.edge].ngspice))
    if len(found) != len(EDGES):
        raise PathError(f"{len(found)} path rows at {time:.6g} s, one per input edge expected")
    return found


@dataclass
class PathStudy:
    rows: list
    stages: list
    step_s: float
    slew: dict                     # ns at the input port, by edge
    load: float                    # pF on the output port
    sdfs: dict                     # stress time -> written SDF
    sessions: int                  # ngspice sessions side by side
    cached: bool                   # the transistor-level results came from the run folders' cache
    seconds: dict = field(default_factory=dict)
    derate: list = field(default_factory=list)     # DerateRow per input edge, a report figure only
    factors: dict = field(default_factory=dict)    # instance -> derate.InstanceFactors of the derate file

    @property
    def problems(self):
        found = [f"path at {row.label}, {row.edge} input: OpenSTA {row.opensta:.2f} ps against ngspice's "
                 f"{row.ngspice:.2f} ps ({row.error_pct:+.2f} %), limit {LIMIT_PCT:g} %"
                 for row in self.rows if not row.check.passed]
        found += [f"path at {row.label}, {row.edge} input: OpenSTA times {stage.stage.instance} at "
                  f"{stage.opensta:.3f} ps, the calculator at {stage.calculator:.3f} ps"
                  for row in self.rows for stage in row.stages if not stage.annotation.passed]
        return found

    @property
    def misses(self):
        """A row for misses.csv per failed check, in the order of problems."""
        found = [Miss("studies", "path", f"{row.edge} input", row.label, row.ngspice, row.opensta,
                      abs(row.opensta - row.ngspice), row.check.bound, "ps",
                      f"{row.error_pct:+.2f} %, limit {LIMIT_PCT:g} %")
                 for row in self.rows if not row.check.passed]
        found += [Miss("studies", f"path {stage.stage.instance}", "SDF annotation", f"{row.label} {row.edge} input",
                       stage.calculator, stage.opensta, abs(stage.opensta - stage.calculator), ANNOTATION_PS, "ps",
                       "OpenSTA's stage delay against the calculator's own")
                  for row in self.rows for stage in row.stages if not stage.annotation.passed]
        return found


def path_rows(subject, paths, figures):
    """A PathRow per run from OpenSTA's paths {time: {edge: StaPath}} and the bench's {net: NetFigures}."""
    rows = []
    for bench, nets in zip(bench_runs(), figures):
        state = subject.run.states[bench.time]
        found = paths[bench.time][bench.edge]
        edges = subject.edges(bench.edge)
        stages = []
        for stage, reported, edge_in, edge_out in zip(subject.stages, found.stages, edges, edges[1:]):
            calculated = state.delays[(stage.instance, stage.arc_index)][edge_out][0] * 1e3
            measured = (nets[stage.net_out].crossing - nets[stage.net_in].crossing) * 1e12
            opensta = reported.delay * 1e3
            stages.append(StageRow(stage, edge_in, edge_out, opensta, calculated, measured,
                                   state.slews[stage.net_out][edge_out] * 1e3, nets[stage.net_out].slew * 1e12,
                                   check_annotation(opensta, calculated)))
        opensta = found.delay * 1e3
        measured = (nets[subject.nets[-1]].crossing - nets[subject.nets[0]].crossing) * 1e12
        rows.append(PathRow(bench.label, bench.time, bench.edge, opensta, measured, check_path(opensta, measured),
                            stages))
    return rows


def study(corner=CORNER, build=Path("build"), jobs=1, case=PATH_CASE, ageing_path=None, step_s=STEP_S):
    """The path timed by OpenSTA on the written SDF at every time and input edge, against ngspice."""
    started = clock.monotonic()
    build = Path(build)
    subject = read_subject(case, ageing_path, corner, build)
    sdfs = write_sdfs(subject, build / "path" / "sdf")
    calculated = clock.monotonic()

    liberty = build / "lib" / corner / f"aldrift_{corner}.lib"
    paths = {time: run_sta(subject, liberty, path) for time, path in sdfs.items()}
    derate_path, factors = write_derate(subject, TIMES[DERATE_LABEL], build / "path" / "derate")
    plain, derated = run_derated(subject, liberty, derate_path)
    timed = clock.monotonic()

    figures, ngspice_s, sessions, cached = run_bench(subject, bench_runs(), build, jobs, step_s)
    simulated = clock.monotonic()

    rows = path_rows(subject, paths, figures)
    constraints = subject.run.constraints
    seconds = {"calculator": calculated - started, "opensta": timed - calculated, "bench": simulated - timed,
               "ngspice": ngspice_s, "total": clock.monotonic() - started}
    return PathStudy(rows, subject.stages, step_s, constraints.input_transitions.get(subject.start, {}),
                     constraints.loads.get(subject.end, 0.0), sdfs, sessions, cached, seconds,
                     derate_rows(rows, plain, derated, TIMES[DERATE_LABEL]), factors)


# report

def _verdict(check):
    return "pass" if check.passed else "FAIL"


def _goal(error_pct):
    return "met" if abs(error_pct) <= GOAL_PCT else "missed"


def report_lines(result):
    """The six-cell path section of reports/studies.md."""
    stages = result.stages
    chain = ", ".join(f"{stage.instance} {stage.cell} {stage.pin}" for stage in stages)
    slews = " and ".join(f"{result.slew[edge] * 1e3:g} ps {edge}" for edge in EDGES if edge in result.slew)
    seconds = result.seconds
    lines = ["## Six-cell path", "",
             f"The chain {chain} drives {result.load * 1e3:g} fF, its side inputs held by set_case_analysis. OpenSTA "
             f"times it on the fresh Liberty with the SDF that the calculator writes at each stress time "
             f"(report_checks from the input port to the output port). The transistor-level chain has its side "
             f"inputs on the rails, each instance at its own mean shifts, and our driver waveform at the input "
             f"({slews} from 20 to 80 %), each edge from the DC operating point of its first level, at a maximum "
             f"step of {result.step_s * 1e12:g} ps. Delays are taken at 50 %. The limit is the specification's "
             f"{LIMIT_PCT:g} % and our goal {GOAL_PCT:g} %.", "",
             "| corner | stress time s | path input | OpenSTA ps | ngspice ps | error % | goal | limit |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in result.rows:
        lines.append(f"| {row.label} | {row.time:.6g} | {row.edge} | {row.opensta:.2f} | {row.ngspice:.2f} | "
                     f"{row.error_pct:+.2f} | {_goal(row.error_pct)} | {_verdict(row.check)} |")
    extreme = worst(result.rows)
    lines += ["", f"The largest error is {extreme.error_pct:+.2f} % at {extreme.label} with a {extreme.edge} input.",
              "", "Stage errors in %, OpenSTA's stage delay (the SDF entry it took) against ngspice's, from the "
              "stage input's crossing to the stage output's:", "",
              "| stage | cell | arc | " + " | ".join(f"{row.label} {row.edge}" for row in result.rows) + " |",
              "| --- | --- | --- | " + " | ".join("---" for _ in result.rows) + " |"]
    for index, stage in enumerate(stages):
        lines.append(f"| {stage.instance} | {stage.cell} | {stage.arc.split(':', 1)[1]} | "
                     + " | ".join(f"{row.stages[index].error_pct:+.2f}" for row in result.rows) + " |")
    fresh = [row for row in result.rows if row.time == 0.0]
    lines += ["", "Fresh stage delays and output slews in ps (rise and fall name the path input's edge; slews are "
              "20 to 80 % and not judged):", "",
              "| stage | input edge | OpenSTA delay | ngspice delay | error % | calculator slew | ngspice slew | "
              "slew error % |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in fresh:
        for stage in row.stages:
            lines.append(f"| {stage.stage.instance} | {row.edge} ({stage.edge_in} to {stage.edge_out}) | "
                         f"{stage.opensta:.2f} | {stage.ngspice:.2f} | {stage.error_pct:+.2f} | "
                         f"{stage.calculator_slew:.2f} | {stage.ngspice_slew:.2f} | "
                         f"{(stage.calculator_slew / stage.ngspice_slew - 1) * 100:+.2f} |")
    if result.derate:
        lines += ["", f"The derate file at {result.derate[0].time:.6g} s gives each instance a late and an early "
                  "factor per output edge, the greatest and least aged over fresh delay of its enabled arcs that "
                  "end in that edge, from the calculator's own timing at the instance's operating point. OpenSTA's "
                  "-rise and -fall select the edge at the arc's input, so the factor of a rising output is written "
                  "on the -fall line of an inverting arc.", "",
                  "| instance | enabled arcs | rising output late | early | line | falling output late | early | "
                  "line |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        for name, found in sorted(result.factors.items()):
            arcs = ", ".join(dict.fromkeys(ratio.arc.split(":", 1)[1] for ratio in found.ratios))
            cells = []
            for edge in EDGES:
                if edge not in found.output:
                    cells += ["none", "none", "none"]
                    continue
                starts = sorted({ratio.input_edge for ratio in found.ratios if ratio.edge == edge})
                cells += [f"{found.output[edge].late.value:.4f}", f"{found.output[edge].early.value:.4f}",
                          " ".join(f"-{start}" for start in starts)]
            lines.append(f"| {name} | {arcs} | " + " | ".join(cells) + " |")
        lines += ["", "OpenSTA times the path on the fresh Liberty alone and with that file, without an SDF (a report "
                  "figure, not judged):", "",
                  "| path input | Liberty alone ps | Liberty with derate ps | SDF fresh ps | SDF ps | "
                  "ngspice fresh ps | ngspice ps |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for row in result.derate:
            lines.append(f"| {row.edge} | {row.liberty:.2f} | {row.derated:.2f} | {row.sdf_fresh:.2f} | "
                         f"{row.sdf:.2f} | {row.ngspice_fresh:.2f} | {row.ngspice:.2f} |")
        lines += ["", "The fresh Liberty alone is not the fresh SDF (its tables hold the slowest side state), so "
                  "drift is compared with drift. Each is the aged figure less its own fresh one: the derated path "
                  "less the Liberty alone, the aged SDF less the fresh SDF, and ngspice aged less fresh.", "",
                  "| path input | derate drift ps | SDF drift ps | ngspice drift ps | derate drift % | "
                  "SDF drift % | ngspice drift % |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for row in result.derate:
            lines.append(f"| {row.edge} | " + " | ".join(f"{value:.2f}" for value in row.drifts()) + " | "
                         + " | ".join(f"{value:+.2f}" for value in row.drifts_pct()) + " |")
    mismatches = sum(not stage.annotation.passed for row in result.rows for stage in row.stages)
    lines += ["", f"Every stage delay that OpenSTA reports is held to the calculator's own within "
              f"{ANNOTATION_PS:g} ps; {mismatches} of {sum(len(row.stages) for row in result.rows)} differ. "
              f"The study took {seconds['total']:.1f} s: {seconds['calculator']:.1f} s for the calculator and its "
              f"SDF, {seconds['opensta']:.1f} s for OpenSTA and {seconds['bench']:.1f} s for the transistor-level "
              f"runs ({seconds['ngspice']:.1f} s of ngspice in {result.sessions} sessions side by side"
              f"{', read from the cache of an earlier run' if result.cached else ''})."]
    return lines
