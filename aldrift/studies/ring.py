"""Ring oscillator frequency against stress time, at the mean shifts and over a seeded Monte Carlo."""

import csv
import io
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ageing, calculator
from .. import design as design_reader
from .. import sdc as sdc_reader
from ..calculator import CalculatorError

CASE = Path("tests/cases/ring")
RING_CASE = {"verilog": CASE / "ring.v", "sdc": CASE / "ring.sdc", "profile": CASE / "profile.toml", "top": "ring"}
CSV_COLUMNS = ("time_s", "frequency_MHz", "drift_pct", "mc_mean_MHz", "mc_sigma_MHz", "mc_drift_mean_pct",
               "mc_drift_sigma_pct", "samples_held", "samples_drawn", "outside_box")


class RingError(CalculatorError):
    pass


@dataclass(frozen=True)
class Stage:
    """One ring stage: the instance, its one enabled arc, and the ring nets it joins."""
    instance: str
    cell: str
    arc_index: int
    arc: str
    input: str
    output: str
    inverting: bool


@dataclass
class Ring:
    design: object
    constraints: object
    library: dict
    stages: list
    probabilities: dict
    pin_constants: dict
    profile: object
    model: object
    corner: str
    build: Path
    stresses: dict = field(default_factory=dict)   # stress time -> instance -> DeviceStress list

    @property
    def instances(self):
        """Instances in name order, the order of the Monte Carlo's device columns."""
        return sorted(self.design.instances)


@dataclass
class BoxMiss:
    sample: int
    instance: str
    device: str
    shift: float     # V
    low: float
    high: float


@dataclass
class Spread:
    """Frequency statistics over the samples inside the fitted box."""
    time: float
    frequencies: np.ndarray       # Hz, one per sample held
    held: list                    # sample indices held
    misses: list                  # BoxMiss, every device outside the box of every sample left out
    samples: int                  # samples drawn

    @property
    def count(self):
        return len(self.held)

    @property
    def mean(self):
        if self.count < 2:
            raise RingError(f"{self.count} of {self.samples} samples inside the fitted box; no spread")
        return float(np.mean(self.frequencies))

    @property
    def sigma(self):
        if self.count < 2:
            raise RingError(f"{self.count} of {self.samples} samples inside the fitted box; no spread")
        return float(np.std(self.frequencies, ddof=1))

    @property
    def missed_samples(self):
        return sorted({miss.sample for miss in self.misses})


# ring structure

def ring_stages(design, library, pin_constants):
    """Stages of the one loop of a design in ring order, from the stage of the first instance name.

    Each stage must have exactly one enabled arc from a ring net to the next ring net, and the
    inversions around the loop must be odd, since an even ring only latches.
    """
    loops = [group for group, looped in calculator.evaluation_order(design) if looped]
    if len(loops) != 1:
        raise RingError(f"a ring needs exactly one loop, the design has {len(loops)}")
    members = set(loops[0])

    stages = {}
    for name in members:
        instance = design.instances[name]
        timing = library[instance.cell]
        arcs = [(index, arc) for index, arc in enumerate(timing.arcs)
                if calculator._enabled(arc, instance, pin_constants)
                and design.nets[instance.pins[arc.pin]].driver[0] == "instance"
                and design.nets[instance.pins[arc.pin]].driver[1] in members]
        if len(arcs) != 1:
            raise RingError(f"ring stage {name} ({instance.cell}) has {len(arcs)} enabled arcs from the ring, not one")
        index, arc = arcs[0]
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise RingError(f"ring stage {name} arc {arc.name} is {arc.sense}; a ring stage must be unate")
        stages[name] = Stage(name, instance.cell, index, arc.name, instance.pins[arc.pin], instance.pins[arc.output],
                             arc.sense == "negative_unate")

    by_input = {}
    for stage in stages.values():
        by_input.setdefault(stage.input, []).append(stage)
    order = [stages[min(stages)]]
    while len(order) < len(stages):
        following = by_input.get(order[-1].output, [])
        if len(following) != 1:
            raise RingError(f"ring net {order[-1].output} feeds {len(following)} ring stages, not one")
        if following[0] in order:
            raise RingError(f"the loop closes after {len(order)} of {len(stages)} stages")
        order.append(following[0])
    if stages[min(stages)] not in by_input.get(order[-1].output, []):
        raise RingError(f"ring net {order[-1].output} does not close the loop")

    inversions = sum(stage.inverting for stage in order)
    if inversions % 2 == 0:
        raise RingError(f"the ring of {len(order)} stages has {inversions} inversions, an even number, "
                        "so it does not oscillate")
    return order


def read_ring(verilog, sdc, profile_path, ageing_path, corner, build, top=None):
    """The ring, its constants and probabilities, and the device stresses of every profile time."""
    build = Path(build)
    profile = ageing.read_profile(profile_path)
    model = ageing.read_ageing(ageing_path)
    design = design_reader.read_design(verilog, build / "lib" / corner / f"aldrift_{corner}.lib", top=top)
    constraints = sdc_reader.read_sdc(sdc, design.ports, design.pins())
    library = calculator.load_library([instance.cell for instance in design.instances.values()], corner, build)
    constants, pin_constants = calculator.propagate_constants(design, constraints, library)
    stages = ring_stages(design, library, pin_constants)
    probabilities = calculator.net_probabilities(design, constants, pin_constants, profile, library)
    ring = Ring(design, constraints, library, stages, probabilities, pin_constants, profile, model, corner, build)
    for time in profile.times:
        ring.stresses[time] = calculator.instance_stresses(design, library, probabilities, pin_constants, model,
                                                           profile, time, corner, build)
    return ring


# period

def stage_delays(ring, state):
    """(rise, fall) delay in ns of every stage, in ring order."""
    return [(state.delays[(stage.instance, stage.arc_index)]["rise"][0],
             state.delays[(stage.instance, stage.arc_index)]["fall"][0]) for stage in ring.stages]


def period(ring, state):
    """Ring period in ns: every stage output rises and falls once per period."""
    return sum(rise + fall for rise, fall in stage_delays(ring, state))


def mean_shifts(ring, time):
    return {name: ageing.mean_shifts(devices) for name, devices in ring.stresses[time].items()}


def at_shifts(ring, shifts):
    """Calculator state and period (ns) at one shift vector, or one shift array, per instance."""
    state = calculator.calculate(ring.design, ring.constraints, ring.library, shifts)
    return state, period(ring, state)


# Monte Carlo

def histories(ring, samples=None, seed=None):
    """Shift draws of every device at every profile time, the same chips at every time.

    Returns {time: {instance: (samples, devices)}}. One draw covers the devices of every instance
    in name order, each in netlist order.
    """
    samples = ring.profile.samples if samples is None else samples
    seed = ring.profile.seed if seed is None else seed
    stresses = {time: [stress for name in ring.instances for stress in ring.stresses[time][name]]
                for time in ring.profile.times}
    tables = ageing.draw_history(stresses, samples, seed)
    result = {}
    for time, table in tables.items():
        result[time], start = {}, 0
        for name in ring.instances:
            count = len(ring.stresses[time][name])
            result[time][name] = table[:, start:start + count]
            start += count
    return result


def draws(ring, time, samples=None, seed=None):
    """Shift draws of every device at one profile time, (samples, devices) per instance."""
    if time not in ring.stresses:
        raise RingError(f"stress time {time:g} s is not a time of the ring's profile")
    return histories(ring, samples, seed)[time]


def cell_box(timing):
    """Per device (low, high): the shifts that every arc of a cell was fitted over."""
    boxes = [model.box for model in timing.models]
    return [(max(box.dvth[index][0] for box in boxes), min(box.dvth[index][1] for box in boxes))
            for index in range(len(boxes[0].devices))]


def box_misses(ring, sample_draws):
    """Every device draw outside its cell's fitted box, by sample."""
    misses = []
    for name in ring.instances:
        timing = ring.library[ring.design.instances[name].cell]
        devices = [device.name for device in timing.subckt.devices]
        for sample, row in enumerate(sample_draws[name]):
            for device, value, (low, high) in zip(devices, row, cell_box(timing)):
                if not low <= value <= high:
                    misses.append(BoxMiss(sample, name, device, float(value), low, high))
    return sorted(misses, key=lambda miss: (miss.sample, miss.instance, miss.device))


def spread(ring, time, sample_draws=None):
    """Frequency over the Monte Carlo samples of a stress time; samples outside the box are listed."""
    sample_draws = draws(ring, time) if sample_draws is None else sample_draws
    samples = len(next(iter(sample_draws.values())))
    misses = box_misses(ring, sample_draws)
    missed = {miss.sample for miss in misses}
    held = [sample for sample in range(samples) if sample not in missed]
    if not held:
        return Spread(time, np.array([]), held, misses, samples)
    _, periods = at_shifts(ring, {name: values[held] for name, values in sample_draws.items()})
    return Spread(time, 1e9 / np.asarray(periods), held, misses, samples)


# study

@dataclass
class RingPoint:
    time: float
    frequency: float       # Hz at the mean shifts
    drift_pct: float
    spread: Spread
    sample_drift: np.ndarray = None   # % per sample held here and fresh, the same chips

    @property
    def drift_mean(self):
        return float(np.mean(self.sample_drift))

    @property
    def drift_sigma(self):
        if len(self.sample_drift) < 2:
            raise RingError(f"{len(self.sample_drift)} samples held both fresh and at {self.time:g} s; no spread")
        return float(np.std(self.sample_drift, ddof=1))


def sample_drift(fresh, aged):
    """Frequency drift in % of every sample that both spreads hold, the same chip fresh and aged."""
    both = sorted(set(fresh.held) & set(aged.held))
    before = dict(zip(fresh.held, fresh.frequencies))
    after = dict(zip(aged.held, aged.frequencies))
    return np.array([(after[sample] / before[sample] - 1) * 100 for sample in both])


def study(ring):
    """Frequency at the mean shifts, its Monte Carlo spread and each chip's drift at every profile time."""
    if 0.0 not in ring.profile.times:
        raise RingError("the ring profile needs stress time 0, the fresh reference of the drift")
    chips = histories(ring)
    fresh = 1e9 / at_shifts(ring, mean_shifts(ring, 0.0))[1]
    spreads = {time: spread(ring, time, chips[time]) for time in ring.profile.times}
    points = []
    for time in ring.profile.times:
        frequency = 1e9 / at_shifts(ring, mean_shifts(ring, time))[1]
        points.append(RingPoint(time, frequency, (frequency / fresh - 1) * 100, spreads[time],
                                sample_drift(spreads[0.0], spreads[time])))
    return points


def csv_text(points, command="aldrift ring"):
    buffer = io.StringIO()
    buffer.write(f"# written by {command} from the fitted models of the build; do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for point in points:
        held = point.spread.count >= 2
        paired = point.sample_drift is not None and len(point.sample_drift) >= 2
        writer.writerow([f"{point.time:.6g}", f"{point.frequency / 1e6:.3f}", f"{point.drift_pct:.4f}",
                         f"{point.spread.mean / 1e6:.3f}" if held else "",
                         f"{point.spread.sigma / 1e6:.4f}" if held else "",
                         f"{point.drift_mean:.4f}" if paired else "", f"{point.drift_sigma:.4f}" if paired else "",
                         point.spread.count, point.spread.samples,
                         " ".join(str(sample) for sample in point.spread.missed_samples)])
    return buffer.getvalue()


def plot(points, path):
    """Frequency and each chip's drift, with their one-sigma bands, against stress time on a log axis."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    aged = [point for point in points if point.time > 0]
    fresh = [point for point in points if point.time == 0]
    times = np.array([point.time for point in aged])
    mean = np.array([point.spread.mean for point in aged]) / 1e6
    sigma = np.array([point.spread.sigma for point in aged]) / 1e6
    drift = np.array([point.drift_mean for point in aged])
    drift_sigma = np.array([point.drift_sigma for point in aged])
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    upper.fill_between(times, mean - sigma, mean + sigma, alpha=0.3, label="Monte Carlo ±1 sigma")
    upper.plot(times, mean, marker=".", label="Monte Carlo mean")
    upper.plot(times, [point.frequency / 1e6 for point in aged], linestyle="--", label="at the mean shifts")
    if fresh:
        upper.axhline(fresh[0].frequency / 1e6, color="grey", linewidth=0.8, label="fresh")
    upper.set_ylabel("ring frequency (MHz)")
    upper.legend()
    lower.fill_between(times, drift - drift_sigma, drift + drift_sigma, alpha=0.3, label="±1 sigma over the chips")
    lower.plot(times, drift, marker=".", label="mean drift of a chip")
    lower.plot(times, [point.drift_pct for point in aged], linestyle="--", label="at the mean shifts")
    lower.set_xscale("log")
    lower.set_xlabel("stress time (s)")
    lower.set_ylabel("frequency drift (%)")
    lower.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def run(case, ageing_path, corner, build, csv_path, plot_path, command="aldrift ring"):
    started = clock.monotonic()
    ring = read_ring(case["verilog"], case["sdc"], case["profile"], ageing_path, corner, build, case.get("top"))
    points = study(ring)
    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    Path(csv_path).write_text(csv_text(points, command))
    plot(points, plot_path)
    return ring, points, clock.monotonic() - started
