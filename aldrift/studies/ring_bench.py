"""Transistor-level ngspice runs of a ring: period per shift sample, and stage figures from waveforms."""

import hashlib
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import deck, kit, ngspice

SETTLING = 3
MEASURED = 5
# Stop time in expected periods. The first stage's input first rises within a stage delay of the
# release and the first cycle runs about 2 % long, so the ninth rising crossing comes near 8.05
# periods. Ten leave room for a ring a fifth slower than the calculator expects.
STOP_PERIODS = 10
# allowance per ngspice session for one sample, in seconds per time step
SECONDS_PER_STEP = 0.01
# Monte Carlo chips
CHIP_STEP_S = 10e-12
# A chip's stop time comes from the ring's stage count alone, so that its deck never depends on the
# fitted surrogate: STOP_PERIODS periods of a ring whose every edge takes 64 ps, the mean edge of the
# fresh transistor-level ring (1409 ps over 22 edges). A chip can run 24 % slower than that before
# its ninth rising crossing falls past the stop and the run fails.
CHIP_EDGE_S = 64e-12
# A period or stage sum from waveforms that misses the measured period by more than this means
# stale or mispaired crossings. The stage delays add up to the period exactly where the input and
# output thresholds are equal.
CONSISTENCY = 0.01e-12
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RingBenchError(Exception):
    pass


@dataclass(frozen=True)
class StageFigures:
    """Averages over the measured cycles, in seconds; rise and fall name the output edge."""
    instance: str
    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float


@dataclass(frozen=True)
class RingResult:
    period: float            # s
    window: tuple            # s, the 4th and 9th rising crossings that bound the measured cycles
    stages: tuple = ()       # StageFigures in ring order, from a waveform run only
    waveforms: Path = None   # the ring nets' wrdata file, from a waveform run only


def stop_time(expected_period):
    return STOP_PERIODS * expected_period


def chip_stop_time(ring):
    return stop_time(2 * len(ring.stages) * CHIP_EDGE_S)


# deck

def _net(name):
    if not NET_NAME.fullmatch(name):
        raise RingBenchError(f"net {name!r} is not a plain SPICE node name")
    return name


def _instance_nets(design, instance, subckt):
    """Instance nets in subcircuit port order, with tied pins on the supplies."""
    nets = []
    for port in subckt.ports:
        if port.upper() in SUPPLIES:
            nets.append(SUPPLIES[port.upper()])
            continue
        if port not in instance.pins:
            raise RingBenchError(f"{instance.name} leaves {subckt.name} pin {port} unconnected")
        net = instance.pins[port]
        driver = design.nets[net].driver
        if driver[0] == "constant":
            nets.append("vdd" if driver[1] else "vss")
        else:
            nets.append(_net(net))
    return nets


def _start_levels(ring, vdd):
    """Ring net levels at release: each stage's output follows its input, except the last stage's."""
    first = ring.stages[0].input
    levels = {first: 0.0}
    for stage in ring.stages[:-1]:
        high = levels[stage.input] > 0
        levels[stage.output] = vdd if high != stage.inverting else 0.0
    return levels


def _check_sample(ring, subckts, index, sample):
    names = [stage.instance for stage in ring.stages]
    missing = sorted(set(names) - set(sample))
    unknown = sorted(set(sample) - set(names))
    if missing or unknown:
        raise RingBenchError(f"sample {index}: instances missing {missing}, not in the ring {unknown}")
    for stage in ring.stages:
        shifts = np.asarray(sample[stage.instance], dtype=float)
        count = len(subckts[stage.cell].devices)
        if shifts.shape != (count,):
            raise RingBenchError(f"sample {index}: {stage.instance} has {shifts.size} shifts "
                                 f"for {count} devices of {stage.cell}")
        if not np.all(np.isfinite(shifts)):
            raise RingBenchError(f"sample {index}: {stage.instance} has a shift that is not finite")


def ring_deck(ring, samples, corner, step_s, stop_s, waveforms=False):
    """One ngspice session over a list of samples, each {instance: shifts in V, netlist order}.

    A sample prints `POINT k` with the 4th and 9th rising crossings of the first stage's input at
    the input threshold, each as whole picoseconds and a fraction, or -1e12 where one was not
    reached. With waveforms, each sample also writes its ring nets to ring_<k>.data in the run
    folder.
    """
    conditions = kit.CORNER_CONDITIONS[corner]
    vdd = conditions["vdd"]
    threshold = deck.thresholds_of(kit.read_header(corner))["input"] * vdd
    design = ring.design
    stage_names = {stage.instance for stage in ring.stages}
    if set(design.instances) != stage_names:
        raise RingBenchError(f"instances outside the ring: {sorted(set(design.instances) - stage_names)}")
    subckts = {stage.cell: kit.read_subcircuit(stage.cell) for stage in ring.stages}
    ring_nets = [_net(stage.output) for stage in ring.stages]
    tap = ring.stages[0].input

    # circuit
    instances = []
    for stage in ring.stages:
        nets = _instance_nets(design, design.instances[stage.instance], subckts[stage.cell])
        instances.append(f"x{stage.instance} {' '.join(nets)} {deck.aged_name(stage.cell)}")
    loads = []
    for port, load in sorted(ring.constraints.loads.items()):
        net = _net(design.port_nets[port])
        loads.append(f"cload_{port} {net} 0 {load * 1e-12:.6g}")
    levels = _start_levels(ring, vdd)

    # samples
    lines = []
    for index, sample in enumerate(samples):
        _check_sample(ring, subckts, index, sample)
        lines.append(f"* sample {index}")
        for stage in ring.stages:
            for device, shift in zip(subckts[stage.cell].devices, sample[stage.instance]):
                lines.append(f"alter v.x{stage.instance}.{deck.source_name(device).lower()} dc = "
                             f"{deck.source_value(device, float(shift)):.9g}")
        lines += [
            f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}",
            "let first = -1",
            "let last = -1",
            f"meas tran first when v({tap})={threshold:.6g} rise={SETTLING + 1}",
            f"meas tran last when v({tap})={threshold:.6g} rise={SETTLING + MEASURED + 1}",
        ]
        # echo prints six digits, so each time goes out in whole picoseconds and a fraction
        for name in ("first", "last"):
            lines += [f"let {name}_whole = floor({name} * 1e12)", f"let {name}_part = {name} * 1e12 - {name}_whole"]
        if waveforms:
            lines.append(f"wrdata ring_{index}.data {' '.join(f'v({net})' for net in ring_nets)}")
        lines += [f"echo POINT {index} $&first_whole $&first_part $&last_whole $&last_part", "destroy all"]

    return deck.template("ring_bench.sp").substitute(
        design=design.name, corner=corner, section=conditions["section"], temp=f"{conditions['temp']:g}",
        vdd=f"{vdd:g}", subcircuits="\n\n".join(deck.aged_subcircuit(subckt) for subckt in subckts.values()),
        instances="\n".join(instances), loads="\n".join(loads),
        levels=" ".join(f"v({net})={levels[net]:g}" for net in ring_nets),
        setup="set wr_singlescale\nset wr_vecnames" if waveforms else "",
        samples="\n".join(lines))


# waveforms

def crossings(time, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated linearly."""
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_of(rising_crossings, name="the ring"):
    """Period from the rising crossings at the input threshold: 5 cycles after 3 settling ones."""
    last = SETTLING + MEASURED
    if len(rising_crossings) <= last:
        raise RingBenchError(f"{name}: {len(rising_crossings)} rising crossings, "
                             f"the period needs {last + 1}")
    return (rising_crossings[last] - rising_crossings[SETTLING]) / MEASURED


def _first_after(times, start, end):
    inside = times[(times > start) & (times < end)]
    return inside[0] if inside.size else None


def _last_before(times, start, end):
    inside = times[(times > start) & (times <= end)]
    return inside[-1] if inside.size else None


def _edge_figures(time, wave_in, wave_out, edge_in, edge_out, window, levels, name):
    """Mean delay and output slew of one edge over the input crossings inside the window."""
    rising_in = edge_in == "rise"
    rising_out = edge_out == "rise"
    inputs = crossings(time, wave_in, levels["input"], rising_in)
    inputs_back = crossings(time, wave_in, levels["input"], not rising_in)
    outputs = crossings(time, wave_out, levels["output"], rising_out)
    outputs_back = crossings(time, wave_out, levels["output"], not rising_out)
    first, second = (levels["slew_lower"], levels["slew_upper"]) if rising_out else \
        (levels["slew_upper"], levels["slew_lower"])
    starts = crossings(time, wave_out, first, rising_out)
    ends = crossings(time, wave_out, second, rising_out)

    measured = inputs[(inputs >= window[0]) & (inputs < window[1])]
    if len(measured) != MEASURED:
        raise RingBenchError(f"{name}: {len(measured)} {edge_in} input crossings in the measured cycles, "
                             f"not {MEASURED}")
    delays, slews = [], []
    for crossing in measured:
        # the output edge must come before the input turns back
        turn = _first_after(inputs_back, crossing, np.inf)
        output = _first_after(outputs, crossing, np.inf if turn is None else turn)
        if output is None:
            raise RingBenchError(f"{name}: no {edge_out} output crossing pairs with the {edge_in} input "
                                 f"crossing at {crossing:.6g} s")
        before = _last_before(outputs_back, -np.inf, output)
        after = _first_after(outputs_back, output, np.inf)
        start = _last_before(starts, -np.inf if before is None else before, output)
        end = _first_after(ends, output, np.inf if after is None else after)
        if start is None or end is None:
            raise RingBenchError(f"{name}: the {edge_out} output edge at {output:.6g} s has no slew "
                                 "crossings of its own")
        delays.append(output - crossing)
        slews.append(end - start)
    return float(np.mean(delays)), float(np.mean(slews))


def read_waveforms(path, nets):
    """Time and one column per ring net from a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise RingBenchError(f"waveform file {path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RingBenchError(f"waveform file {path} is garbled: {error}") from error
    expected = ["time"] + [f"v({net})" for net in nets]
    if [name.lower() for name in names] != [name.lower() for name in expected]:
        raise RingBenchError(f"waveform file {path} holds {names}, not {expected}")
    if table.shape[1] != len(expected) or table.shape[0] < 2:
        raise RingBenchError(f"waveform file {path} has a table of shape {table.shape}")
    return table[:, 0], {net: table[:, column + 1] for column, net in enumerate(nets)}


def stage_figures(ring, time, waves, levels, name="the ring"):
    """Delay and slew of every stage over the measured cycles of the first stage's input."""
    tap = crossings(time, waves[ring.stages[0].input], levels["input"], True)
    period_of(tap, name)
    window = (tap[SETTLING], tap[SETTLING + MEASURED])
    figures = []
    for stage in ring.stages:
        label = f"{name} stage {stage.instance}"
        by_output = {}
        for edge_in in ("rise", "fall"):
            edge_out = ("fall" if edge_in == "rise" else "rise") if stage.inverting else edge_in
            by_output[edge_out] = _edge_figures(time, waves[stage.input], waves[stage.output], edge_in, edge_out,
                                                window, levels, label)
        figures.append(StageFigures(stage.instance, by_output["rise"][0], by_output["fall"][0],
                                    by_output["rise"][1], by_output["fall"][1]))
    return tuple(figures)


# runs

def _window(values, index, stop_s):
    if values is ngspice.FAILED:
        raise RingBenchError(f"sample {index}: ngspice printed no result")
    first_whole, first_part, last_whole, last_part = values
    first = (first_whole + first_part) * 1e-12 if first_whole >= 0 else -1.0
    last = (last_whole + last_part) * 1e-12 if last_whole >= 0 else -1.0
    if first < 0:
        raise RingBenchError(f"sample {index}: the ring did not reach rising crossing {SETTLING + 1} "
                             f"by {stop_s:.6g} s")
    if last < 0:
        raise RingBenchError(f"sample {index}: rising crossing {SETTLING + MEASURED + 1} was not reached "
                             f"by the stop time {stop_s:.6g} s")
    return first, last


def _session(ring, samples, indices, corner, build, step_s, stop_s, waveforms):
    text = ring_deck(ring, [samples[index] for index in indices], corner, step_s, stop_s, waveforms)
    return _run_deck(ring, text, indices, corner, build, step_s, stop_s, waveforms)


def _run_deck(ring, text, indices, corner, build, step_s, stop_s, waveforms, cached=True):
    key = ngspice.cache_key(text)
    folder = Path(build) / "runs" / corner / f"ring_{key[:16]}"
    # Waveforms live in the run folder, so a waveform run keeps its cache beside them and runs
    # again when a cached result has lost its files.
    cache = (folder if waveforms else Path(build) / "cache") if cached else None
    files = [folder / f"ring_{number}.data" for number in range(len(indices))]
    if waveforms and not all(path.is_file() for path in files):
        (folder / f"{key}.json").unlink(missing_ok=True)
    allowance = max(ngspice.SESSION_START_S, SECONDS_PER_STEP * stop_s / step_s)
    values, seconds, cached = ngspice.run(text, folder, len(indices), 4, cache, timeout_per_point=allowance)

    results = []
    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    levels = {label: fraction * vdd for label, fraction in deck.thresholds_of(kit.read_header(corner)).items()}
    nets = [stage.output for stage in ring.stages]
    for number, index in enumerate(indices):
        window = _window(values[number], index, stop_s)
        period = (window[1] - window[0]) / MEASURED
        stages, recorded = (), None
        if waveforms:
            recorded = files[number]
            name = f"sample {index}"
            time, waves = read_waveforms(files[number], nets)
            tap = crossings(time, waves[ring.stages[0].input], levels["input"], True)
            if abs(period_of(tap, name) - period) > CONSISTENCY:
                raise RingBenchError(f"{name}: the waveform in {folder} gives a period of "
                                     f"{period_of(tap, name):.6g} s against {period:.6g} s measured")
            stages = stage_figures(ring, time, waves, levels, name)
            total = sum(figure.rise_delay + figure.fall_delay for figure in stages)
            if levels["input"] == levels["output"] and abs(total - period) > CONSISTENCY:
                raise RingBenchError(f"{name}: the stage delays add up to {total:.6g} s, "
                                     f"not the period {period:.6g} s")
        results.append(RingResult(period, window, stages, recorded))
    return results, seconds, cached


def run_ring(ring, samples, corner, build, step_s, stop_s, jobs=1, waveforms=False, timing=None):
    """One RingResult per sample in order, from `jobs` ngspice sessions run side by side.

    timing, if a list, receives (samples, seconds, cached) for every session.
    """
    if not samples:
        raise RingBenchError("no samples to run")
    subckts = {stage.cell: kit.read_subcircuit(stage.cell) for stage in ring.stages}
    for index, sample in enumerate(samples):
        _check_sample(ring, subckts, index, sample)
    groups = [list(group) for group in np.array_split(np.arange(len(samples)), max(1, int(jobs))) if len(group)]
    with ThreadPoolExecutor(len(groups)) as pool:
        sessions = list(pool.map(
            lambda group: _session(ring, samples, group, corner, build, step_s, stop_s, waveforms), groups))
    results = []
    for group, (values, seconds, cached) in zip(groups, sessions):
        results.extend(values)
        if timing is not None:
            timing.append((len(group), seconds, cached))
    return results


def chip_deck(ring, sample, corner):
    """The deck of one Monte Carlo chip, at the chip step and stop time."""
    return ring_deck(ring, [sample], corner, CHIP_STEP_S, chip_stop_time(ring))


def deck_sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


def run_chips(ring, samples, corner, build, jobs=1, timing=None):
    """(deck SHA-256, RingResult) per sample in order, each chip in an ngspice session of its own.

    No result is read from or written to the cache, so every period comes from a run made here.
    timing, if a list, receives (1, seconds, False) for every chip.
    """
    if not samples:
        raise RingBenchError("no samples to run")
    subckts = {stage.cell: kit.read_subcircuit(stage.cell) for stage in ring.stages}
    for index, sample in enumerate(samples):
        _check_sample(ring, subckts, index, sample)
    stop_s = chip_stop_time(ring)

    def chip(index):
        text = chip_deck(ring, samples[index], corner)
        try:
            (result,), seconds, _ = _run_deck(ring, text, [index], corner, build, CHIP_STEP_S, stop_s, False,
                                              cached=False)
        except ngspice.SimulationError as error:
            raise RingBenchError(f"sample {index}: {error}") from error
        return deck_sha256(text), result, seconds

    with ThreadPoolExecutor(max(1, min(int(jobs), len(samples)))) as pool:
        runs = list(pool.map(chip, range(len(samples))))
    if timing is not None:
        timing.extend((1, seconds, False) for _, _, seconds in runs)
    return [(digest, result) for digest, result, _ in runs]
