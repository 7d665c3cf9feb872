"""Where the calculator's ring stages part from the transistor-level ring: slew, fit, edge shape, load and history."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import calculator, characterise, deck, kit, ngspice
from . import ring_bench
from .. import design as design_reader
from . import ring as ring_study
from .. import sdc as sdc_reader

CORNER = "tt"
EDGES = ("rise", "fall")
# the step of the studies' ring runs at the mean shifts
RING_STEP_S = 2e-12
# the middle one of the five measured cycles is played back
PLAYED_CYCLE = ring_bench.MEASURED // 2
PLAYBACK_SPACING_S = 0.5e-12
LONE_STEP_S = 0.5e-12
POINTS_PER_LINE = 8
# Each part is one difference of neighbouring columns, so together they telescope to D - A and
# only rounding is left.
SUM_TOLERANCE_PS = 1e-9
PARTS = ("slew", "fit", "edge shape", "load", "history")
KINDS = ("own load", "next stage")
# lone runs of every stage and edge: (kind, whole input cycles played ahead of the edge)
RUNS = (("own load", 0), ("next stage", 0), ("next stage", 1))


class SplitError(Exception):
    pass


@dataclass(frozen=True)
class PlayedEdge:
    """One input edge of a stage as the ring drove it, from the middle of the level before it."""
    times: np.ndarray    # s from the start of the playback
    volts: np.ndarray
    crossing: float      # s from the start, at the input threshold
    slew: float          # s, 20 to 80 %
    delay: float         # s, the stage's delay in the ring on this cycle
    lead: int = 0        # whole cycles of the input played ahead of this edge


@dataclass(frozen=True)
class StageRow:
    """One output edge of one stage; delays in ps, slews in ps, load in fF."""
    instance: str
    cell: str
    edge: str
    calculator: float     # A, the calculator at its own settled slews
    surrogate: float      # S, the surrogate at the ring's input slew
    bench: float          # B, the arc bench at the ring's input slew and the calculator's load
    own_load: float       # C1, the ring's input edge played back into the calculator's load
    next_stage: float     # C2, the same edge into the next stage of the ring
    after_cycle: float    # C2 with the input's previous cycle played ahead of it
    ring: float           # D, the transistor-level ring over its measured cycles
    ring_slew: float
    calculator_slew: float
    load: float
    cycle: float          # the ring's delay on the played cycle alone

    @property
    def parts(self):
        return {"slew": self.surrogate - self.calculator, "fit": self.bench - self.surrogate,
                "edge shape": self.own_load - self.bench, "load": self.next_stage - self.own_load,
                "history": self.ring - self.next_stage}

    @property
    def total(self):
        return self.ring - self.calculator


@dataclass(frozen=True)
class NetSlew:
    """The 20 to 80 % slew of one ring net and edge in ps, under the conditions of StageRow's columns."""
    net: str
    driver: str
    edge: str
    calculator: float
    surrogate: float
    bench: float
    own_load: float
    next_stage: float
    ring: float

    @property
    def error_pct(self):
        return (self.calculator / self.ring - 1) * 100


@dataclass(frozen=True)
class Split:
    rows: tuple           # StageRow in ring order, rise before fall
    nets: tuple           # NetSlew in ring order
    period: float         # ps, the transistor-level ring's
    calculator_period: float   # ps
    ring_step: float      # s
    spacing: float        # s


# the ring at zero shifts

def fresh_ring(build, corner=CORNER, case=ring_study.RING_CASE):
    """The ring case read against a build's fresh Liberty and models, with no ageing."""
    build = Path(build)
    design = design_reader.read_design(case["verilog"], build / "lib" / corner / f"aldrift_{corner}.lib",
                                       top=case.get("top"))
    constraints = sdc_reader.read_sdc(case["sdc"], design.ports, design.pins())
    library = calculator.load_library([instance.cell for instance in design.instances.values()], corner, build)
    _, pin_constants = calculator.propagate_constants(design, constraints, library)
    stages = ring_study.ring_stages(design, library, pin_constants)
    return ring_study.Ring(design=design, constraints=constraints, library=library, stages=stages, probabilities={},
                           pin_constants=pin_constants, profile=None, model=None, corner=corner, build=build)


def levels_of(corner):
    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    return {label: share * vdd for label, share in deck.thresholds_of(kit.read_header(corner)).items()}


# recorded edges

def _opposite(edge):
    return "fall" if edge == "rise" else "rise"


def input_edge_of(stage, edge):
    return _opposite(edge) if stage.inverting else edge


def played_edge(time, wave_in, wave_out, edge_in, edge_out, window, levels, spacing, name, lead=0):
    """The input edge of the played cycle, resampled every `spacing` seconds.

    The playback runs from halfway between the input's previous opposite crossing and this one to
    halfway towards the next, so it starts and ends on a settled level. With a lead, it starts
    that many whole cycles earlier, so the stage reaches the edge with the ring's own history.
    """
    rising_in = edge_in == "rise"
    inputs = ring_bench.crossings(time, wave_in, levels["input"], rising_in)
    backs = ring_bench.crossings(time, wave_in, levels["input"], not rising_in)
    measured = np.flatnonzero((inputs >= window[0]) & (inputs < window[1]))
    if len(measured) != ring_bench.MEASURED:
        raise SplitError(f"{name}: {len(measured)} {edge_in} input edges recorded in the measured cycles, "
                         f"not {ring_bench.MEASURED}")
    if not 0 <= lead <= measured[PLAYED_CYCLE]:
        raise SplitError(f"{name}: {lead} cycles cannot be played ahead of the played edge")
    crossing = inputs[measured[PLAYED_CYCLE]]
    earliest = inputs[measured[PLAYED_CYCLE] - lead]
    before, after = backs[backs < earliest], backs[backs > crossing]
    if not before.size or not after.size:
        raise SplitError(f"{name}: the {edge_in} input edge at {earliest:.6g} s has no opposite edge on both sides")
    start, end = (before[-1] + earliest) / 2, (crossing + after[0]) / 2

    outputs = ring_bench.crossings(time, wave_out, levels["output"], edge_out == "rise")
    paired = outputs[(outputs > crossing) & (outputs < after[0])]
    if not paired.size:
        raise SplitError(f"{name}: no {edge_out} output edge follows the {edge_in} input edge at {crossing:.6g} s")

    grid = np.append(np.arange(start, end, spacing), end)
    volts = np.interp(grid, time, wave_in)
    first, second = (levels["slew_lower"], levels["slew_upper"]) if rising_in else \
        (levels["slew_upper"], levels["slew_lower"])
    starts = ring_bench.crossings(grid, volts, first, rising_in)
    ends = ring_bench.crossings(grid, volts, second, rising_in)
    starts, ends = starts[starts <= crossing], ends[ends >= crossing]
    if not starts.size or not ends.size:
        raise SplitError(f"{name}: the {edge_in} input edge at {crossing:.6g} s has no slew crossings of its own")
    return PlayedEdge(grid - start, volts, crossing - start, ends[0] - starts[-1], paired[0] - crossing, lead)


def recorded_edges(ring, path, levels, spacing=PLAYBACK_SPACING_S, lead=0):
    """{(instance, output edge): PlayedEdge} of every stage from a ring's waveform file."""
    nets = [stage.output for stage in ring.stages]
    time, waves = ring_bench.read_waveforms(path, nets)
    tap = ring_bench.crossings(time, waves[ring.stages[0].input], levels["input"], True)
    ring_bench.period_of(tap, str(path))
    window = (tap[ring_bench.SETTLING], tap[ring_bench.SETTLING + ring_bench.MEASURED])
    edges = {}
    for stage in ring.stages:
        for edge in EDGES:
            edge_in = input_edge_of(stage, edge)
            edges[(stage.instance, edge)] = played_edge(time, waves[stage.input], waves[stage.output], edge_in, edge,
                                                        window, levels, spacing,
                                                        f"{path} stage {stage.instance} {edge}", lead)
    return edges


# lone decks

def _pwl_lines(times, volts):
    pairs = [f"{time:.9g} {volt:.6g}" for time, volt in zip(times, volts)]
    return "\n".join("+ " + " ".join(pairs[start:start + POINTS_PER_LINE])
                     for start in range(0, len(pairs), POINTS_PER_LINE))


def lone_deck(ring, position, edge, played, state, kind, corner=CORNER, step=LONE_STEP_S):
    """One ring stage from its operating point, its input played back from an ideal source.

    "own load" puts the calculator's load on the output. "next stage" puts the ring's next stage
    there, side inputs tied as in the ring and its own output on the calculator's load of that
    net, with the ring's set_load where the output is a port. The deck prints `POINT 0 delay slew`.
    """
    if kind not in KINDS:
        raise SplitError(f"a lone deck is loaded by {' or '.join(KINDS)}, not {kind!r}")
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    levels = levels_of(corner)
    design = ring.design
    stage = ring.stages[position]
    receiver = ring.stages[(position + 1) % len(ring.stages)]
    members = [stage, receiver] if kind == "next stage" else [stage]
    subckts = {member.cell: kit.read_subcircuit(member.cell) for member in members}
    instances = []
    for member in members:
        nets = ring_bench._instance_nets(design, design.instances[member.instance], subckts[member.cell])
        instances.append(f"x{member.instance} {' '.join(nets)} {deck.aged_name(member.cell)}")

    output = ring_bench._net(stage.output)
    if kind == "own load":
        loads = [f"cload {output} 0 {state.loads[stage.output][edge] * 1e-12:.9g}"]
    else:
        receiver_edge = _opposite(edge) if receiver.inverting else edge
        loads = [f"cnext {ring_bench._net(receiver.output)} 0 "
                 f"{state.loads[receiver.output][receiver_edge] * 1e-12:.9g}"]
        for port, load in sorted(ring.constraints.loads.items()):
            if design.port_nets[port] == stage.output:
                loads.append(f"cload_{port} {output} 0 {load * 1e-12:.9g}")

    edge_in = input_edge_of(stage, edge)
    net_in = ring_bench._net(stage.input)
    if edge == "rise":
        stop = f"stop when v({output}) > {levels['slew_upper'] + deck.STOP_MARGIN * vdd:.6g}"
        first, second = levels["slew_lower"], levels["slew_upper"]
    else:
        stop = f"stop when v({output}) < {levels['slew_lower'] - deck.STOP_MARGIN * vdd:.6g}"
        first, second = levels["slew_upper"], levels["slew_lower"]
    run = [
        f"{stop} when time > {played.crossing + step:.6g}",
        f"tran {step:.6g} {played.times[-1]:.9g} 0 {step:.6g}",
        "let delay = -1",
        "let slew = -1",
        f"meas tran delay trig v({net_in}) val={levels['input']:.6g} {edge_in}={played.lead + 1} "
        f"targ v({output}) val={levels['output']:.6g} {edge}=last",
        f"meas tran slew trig v({output}) val={first:.6g} {edge}=last targ v({output}) val={second:.6g} {edge}=last",
        'set delay = "$&delay"',
        'set slew = "$&slew"',
        "echo POINT 0 $delay $slew",
    ]
    return deck.template("ring_split.sp").substitute(
        name=f"{stage.instance} {edge} {kind}", corner=corner, section=conditions["section"],
        temp=f"{conditions['temp']:g}", vdd=f"{vdd:g}",
        subcircuits="\n\n".join(deck.aged_subcircuit(subckt) for subckt in subckts.values()),
        input=net_in, points=_pwl_lines(played.times, played.volts), instances="\n".join(instances),
        loads="\n".join(loads), run="\n".join(run))


def measured(values, name):
    """(delay, slew) in s from a lone deck's one POINT line; a run that measured nothing raises."""
    if len(values) != 1 or values[0] is ngspice.FAILED:
        raise SplitError(f"{name}: ngspice printed no delay and slew")
    delay, slew = values[0]
    if delay == -1 or not math.isfinite(delay) or not slew > 0 or not math.isfinite(slew):
        raise SplitError(f"{name}: ngspice measured a delay of {delay} and a slew of {slew}")
    return delay, slew


def lone_run(text, name, work, corner=CORNER):
    folder = Path(work) / "runs" / corner / f"split_{name.replace(' ', '_')}"
    values, _, _ = ngspice.run(text, folder, 1, 2, Path(work) / "cache")
    return measured(values, name)


# arc bench

def bench_values(values, requests, name):
    """(delay, slew) in s of each (stage, edge, slew, load) from the arc bench's POINT lines."""
    if len(values) != len(requests):
        raise SplitError(f"{name}: {len(values)} results for {len(requests)} points")
    found = []
    for value, (stage, edge, _, _) in zip(values, requests):
        if value is ngspice.FAILED:
            raise SplitError(f"{name}: the arc bench printed no result for {stage.instance} {edge}")
        delay, slew = (value[0], value[2]) if edge == "rise" else (value[1], value[3])
        # a delay can be negative, and -1 marks a failed measure
        if delay < -0.5 or not math.isfinite(delay) or not slew > 0 or not math.isfinite(slew):
            raise SplitError(f"{name}: the arc bench measured no {edge} delay and slew for {stage.instance}")
        found.append((delay, slew))
    return found


def bench_run(ring, cell, requests, work, corner=CORNER):
    """Arc bench (delay, slew) in s of one cell's (stage, edge, slew ns, load pF), on the build's own deck."""
    timing = ring.library[cell]
    header = kit.read_header(corner)
    index_1, index_2 = characterise.cell_grid(timing.cell, timing.arcs)
    drives = characterise.cell_drives(timing.subckt, timing.cell, timing.arcs, corner, header, index_1, index_2,
                                      Path(work))
    zero = (0.0,) * len(timing.subckt.devices)
    points = [deck.Point(stage.arc_index, slew, load, zero, "split") for stage, _, slew, load in requests]
    text = deck.arc_bench(timing.subckt, timing.cell, timing.arcs, points, corner, header, drives=drives)
    values, _, _ = ngspice.run(text, Path(work) / "runs" / corner / f"{cell}.split", len(points), 4,
                               Path(work) / "cache")
    return bench_values(values, requests, f"{cell} arc bench")


# the split

def check_sums(rows):
    for row in rows:
        total = sum(row.parts.values())
        if abs(total - row.total) > SUM_TOLERANCE_PS:
            raise SplitError(f"{row.instance} {row.edge}: the parts add up to {total:.6f} ps, "
                             f"D - A is {row.total:.6f} ps")
    return rows


def split(ring, work, jobs=2, corner=CORNER, ring_step=RING_STEP_S, spacing=PLAYBACK_SPACING_S):
    """Every stage and output edge of the fresh ring, from the calculator's delay to the ring's."""
    zero = calculator.zero_shifts(ring.design, ring.library)
    state = calculator.calculate(ring.design, ring.constraints, ring.library, zero)
    calculator_period = ring_study.period(ring, state)

    # transistor-level ring
    stop = ring_bench.stop_time(calculator_period * 1e-9)
    result = ring_bench.run_ring(ring, [zero], corner, work, ring_step, stop, waveforms=True)[0]
    figures = {figure.instance: figure for figure in result.stages}
    played = {lead: recorded_edges(ring, result.waveforms, levels_of(corner), spacing, lead)
              for lead in sorted({lead for _, lead in RUNS})}

    def ring_figures(stage, edge):
        figure = figures[stage.instance]
        return (figure.rise_delay, figure.rise_slew) if edge == "rise" else (figure.fall_delay, figure.fall_slew)

    # conditions of every stage and edge
    cases = []
    for position, stage in enumerate(ring.stages):
        before = ring.stages[position - 1]
        for edge in EDGES:
            edge_in = input_edge_of(stage, edge)
            ring_slew = ring_figures(before, edge_in)[1] * 1e9
            cases.append((position, stage, edge, ring_slew, state.loads[stage.output][edge]))

    # lone decks and arc benches
    decks = [(lone_deck(ring, position, edge, played[lead][(stage.instance, edge)], state, kind, corner),
              f"{stage.instance} {edge} {kind}" + (f" lead {lead}" if lead else ""))
             for position, stage, edge, _, _ in cases for kind, lead in RUNS]
    by_cell = {}
    for _, stage, edge, slew, load in cases:
        by_cell.setdefault(stage.cell, []).append((stage, edge, slew, load))
    with ThreadPoolExecutor(max(1, int(jobs))) as pool:
        lone = pool.map(lambda item: lone_run(item[0], item[1], work, corner), decks)
        benches = {cell: pool.submit(bench_run, ring, cell, requests, work, corner)
                   for cell, requests in by_cell.items()}
        lone = iter(list(lone))
        bench = {cell: iter(future.result()) for cell, future in benches.items()}

    rows, nets = [], []
    for _, stage, edge, slew, load in cases:
        timing = ring.library[stage.cell]
        delays = state.delays[(stage.instance, stage.arc_index)]
        surrogate = timing.timing(stage.arc_index, slew, load, zero[stage.instance], edge)
        own, following, after_cycle = (next(lone) for _ in RUNS)
        bench_delay, bench_slew = next(bench[stage.cell])
        ring_delay, ring_slew = ring_figures(stage, edge)
        rows.append(StageRow(
            stage.instance, stage.cell, edge, delays[edge][0] * 1e3, surrogate[0] * 1e3, bench_delay * 1e12,
            own[0] * 1e12, following[0] * 1e12, after_cycle[0] * 1e12, ring_delay * 1e12, slew * 1e3,
            state.slews[stage.input][input_edge_of(stage, edge)] * 1e3, load * 1e3,
            played[0][(stage.instance, edge)].delay * 1e12))
        nets.append(NetSlew(stage.output, stage.instance, edge, state.slews[stage.output][edge] * 1e3,
                            surrogate[1] * 1e3, bench_slew * 1e12, own[1] * 1e12, following[1] * 1e12,
                            ring_slew * 1e12))
    return Split(tuple(check_sums(rows)), tuple(nets), result.period * 1e12, calculator_period * 1e3, ring_step,
                 spacing)


def study(build, work, jobs=2, corner=CORNER, case=ring_study.RING_CASE):
    """The split of the fresh ring of a build, with every ngspice run under work."""
    return split(fresh_ring(build, corner, case), work, jobs, corner)


# picks and report

def worst_net(nets):
    """The ring net and edge whose slew the calculator misses most, in %."""
    if not nets:
        raise SplitError("no net slews to compare")
    return max(nets, key=lambda net: abs(net.error_pct))


def largest_total(rows):
    """The stage edge whose D - A is the largest share of its D."""
    if not rows:
        raise SplitError("no stage rows")
    return max(rows, key=lambda row: abs(row.total / row.ring))


def part_totals(result):
    """Each part and D - A summed over every stage and edge, in ps."""
    totals = {part: sum(row.parts[part] for row in result.rows) for part in PARTS}
    totals["total"] = sum(row.total for row in result.rows)
    return totals


def _share(value, reference):
    return f"{value:+.2f} ({value / reference * 100:+.1f} %)"


def report_text(result):
    lines = ["## Ring stage split", "",
             "Every stage of the fresh ring at tt, each output edge apart, delays in ps from 50 % to 50 %. "
             "A is the calculator at its own settled slews, S the surrogate at the ring's input slew and the "
             "calculator's load, B the arc bench at that slew and load with our driver waveform, C1 the ring's "
             "own input edge played back into the calculator's load, C2 the same edge into the ring's next stage, "
             "and D the transistor-level ring over its five measured cycles. B, C1 and C2 start from the DC "
             "operating point. C2′ is C2 with the input's previous cycle played first, a check on the history "
             "part that takes no part in the sums. Each part is the difference of two neighbouring columns, in ps "
             "and in % of D, so the five add up to D − A.", "",
             "| stage | cell | edge | A | S | B | C1 | C2 | C2′ | D | slew S−A | fit B−S | edge shape C1−B | "
             "load C2−C1 | history D−C2 | D−A |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in result.rows:
        parts = " | ".join(_share(row.parts[part], row.ring) for part in PARTS)
        lines.append(f"| {row.instance} | {row.cell} | {row.edge} | {row.calculator:.2f} | {row.surrogate:.2f} | "
                     f"{row.bench:.2f} | {row.own_load:.2f} | {row.next_stage:.2f} | {row.after_cycle:.2f} | "
                     f"{row.ring:.2f} | {parts} | {_share(row.total, row.ring)} |")

    totals = part_totals(result)
    largest = largest_total(result.rows)
    cycle = max(abs(row.cycle - row.ring) for row in result.rows)
    replayed = max(result.rows, key=lambda row: abs(row.ring - row.after_cycle))
    lines += ["", f"Summed over the ring, with the ring's period of {result.period:.2f} ps and the calculator's of "
              f"{result.calculator_period:.2f} ps:", "",
              "| part | ps | % of the ring's period |", "| --- | --- | --- |"]
    for part, value in totals.items():
        name = "D − A" if part == "total" else part
        lines.append(f"| {name} | {value:+.2f} | {value / result.period * 100:+.2f} |")
    lines += ["", f"The largest share is at {largest.instance} {largest.edge} ({largest.cell}), "
              f"{largest.total:+.2f} ps or {largest.total / largest.ring * 100:+.1f} % of its D. C2′ lies within "
              f"{abs(replayed.ring - replayed.after_cycle):.3f} ps of D at every stage and edge "
              f"({replayed.instance} {replayed.edge} is the farthest). The ring ran at a "
              f"{result.ring_step * 1e12:g} ps step and was played back every {result.spacing * 1e12:g} ps from "
              f"the middle measured cycle, whose delays lie within {cycle:.3f} ps of the five-cycle D.", "",
              "Net slews in ps, 20 to 80 %, as each stage's output under the conditions of the columns above. "
              "The error is the calculator's settled slew against the ring's.", "",
              "| net | driver | edge | A | S | B | C1 | C2 | D | error A against D % |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for net in result.nets:
        lines.append(f"| {net.net} | {net.driver} | {net.edge} | {net.calculator:.2f} | {net.surrogate:.2f} | "
                     f"{net.bench:.2f} | {net.own_load:.2f} | {net.next_stage:.2f} | {net.ring:.2f} | "
                     f"{net.error_pct:+.2f} |")
    worst = worst_net(result.nets)
    lines += ["", f"The worst is {worst.net} {worst.edge}, {worst.error_pct:+.2f} %.", ""]
    return "\n".join(lines)
