"""Stage-delay sigma of one ring stage: the surrogate against ngspice on the same draws, and a linearised sigma."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import characterise, deck, kit, ngspice
from . import ring as ring_study

EDGES = ("rise", "fall")
LIMIT_PS = 1.0
LIMIT_PCT = 10.0
LINEAR_PCT = 30.0


class SpreadError(Exception):
    pass


# checks

@dataclass(frozen=True)
class Check:
    value: float       # ps
    reference: float   # ps
    bound: float       # ps
    passed: bool

    @property
    def margin(self):
        """ps left under the bound; negative on a miss."""
        return self.bound - abs(self.value - self.reference)


def within(value, reference, percent):
    """A value against its reference, within percent of the reference."""
    bound = reference * percent / 100
    return Check(value, reference, bound, abs(value - reference) <= bound)


def positive(name, value, error):
    """value as a float, or error naming it when it is not finite and above zero."""
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise error(f"{name} {value} is not a finite number above zero")
    return value


def _sigma(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise SpreadError(f"{name} sigma {value} ps is not a finite, non-negative number")
    return value


def check_ngspice(sigma, reference):
    """The surrogate sigma against the ngspice Monte Carlo sigma: 1 ps or 10 %, whichever is larger."""
    sigma, reference = _sigma("surrogate", sigma), _sigma("ngspice", reference)
    bound = max(LIMIT_PS, reference * LIMIT_PCT / 100)
    return Check(sigma, reference, bound, abs(sigma - reference) <= bound)


def check_linear(sigma, linear):
    """The surrogate sigma against the linearised sigma, within 30 %."""
    sigma, linear = _sigma("surrogate", sigma), _sigma("linearised", linear)
    # a zero reference leaves a zero bound, which no sigma can be judged against
    if linear == 0:
        raise SpreadError("linearised sigma is zero, so the check has no bound")
    return within(sigma, linear, LINEAR_PCT)


# statistics

def sample_sigma(values):
    """Sample standard deviation (ddof=1) of finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SpreadError(f"a sigma needs at least two values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SpreadError(f"{int(np.sum(~np.isfinite(values)))} of {values.size} values are not finite")
    return float(np.std(values, ddof=1))


def linear_sigma(slopes, variances):
    """sqrt(sum(slope² · variance)) in ps, from slopes in ps/mV and variances in mV²."""
    slopes = np.asarray(slopes, dtype=float)
    variances = np.asarray(variances, dtype=float)
    if slopes.ndim != 1 or slopes.size == 0 or slopes.shape != variances.shape:
        raise SpreadError(f"{slopes.shape} slopes against {variances.shape} variances")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(variances))):
        raise SpreadError("a slope or variance is not finite")
    if np.any(variances < 0):
        raise SpreadError("a variance is negative")
    return float(np.sqrt(np.sum(slopes ** 2 * variances)))


def sampling_error(count):
    """Relative standard error of a sample sigma from count normal values."""
    if count < 2:
        raise SpreadError(f"{count} samples carry no sigma")
    return 1 / math.sqrt(2 * (count - 1))


def check_draws(draws, devices):
    """(samples, devices) shifts in V, finite and with at least one sample."""
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 2 or draws.shape[0] == 0:
        raise SpreadError(f"draws of shape {draws.shape} hold no (samples, devices) table")
    if draws.shape[1] != devices:
        raise SpreadError(f"draws hold {draws.shape[1]} devices, the cell has {devices}")
    bad = sorted({int(row) for row in np.nonzero(~np.isfinite(draws))[0]})
    if bad:
        raise SpreadError(f"samples {bad} hold a draw that is not finite")
    return draws


# stage condition

@dataclass(frozen=True)
class Condition:
    edge: str      # output edge
    slew: float    # ns, input slew of the input edge that gives this output edge
    load: float    # pF


def find_stage(ring, instance):
    for stage in ring.stages:
        if stage.instance == instance:
            return stage
    raise SpreadError(f"{instance} is not a stage of the ring")


def stage_conditions(ring, stage, mean):
    """Input slew and load of each output edge of a stage, with every instance at its mean shifts."""
    state, _ = ring_study.at_shifts(ring, mean)
    arc = ring.library[stage.cell].arcs[stage.arc_index]
    return {edge: Condition(edge, float(state.slews[stage.input][deck.input_edge(arc.sense, edge)]),
                            float(state.loads[stage.output][edge]))
            for edge in EDGES}


# ngspice points

def spread_points(arc_index, conditions, mean, draws, sigmas):
    """One session's points and, per edge, where its centre, samples and ±sigma pairs lie.

    Each edge has its own input slew and load, so every draw is simulated once per edge and
    only that edge's delay is read from it.
    """
    points, layout = [], {}
    for edge in EDGES:
        condition = conditions[edge]
        start = len(points)

        def add(shifts, kind):
            points.append(deck.Point(arc_index, condition.slew, condition.load,
                                     tuple(float(value) for value in shifts), kind))

        add(mean, "centre")
        for row in draws:
            add(row, "spread")
        for device, sigma in enumerate(sigmas):
            for sign in (1, -1):
                shifted = np.array(mean, dtype=float)
                shifted[device] += sign * sigma
                add(shifted, "slope")
        layout[edge] = (start, start + 1, start + 1 + len(draws))
    return points, layout


def simulate(timing, corner, points, build, folder):
    """cell_rise and cell_fall (ps) of every point from one arc bench session."""
    header = kit.read_header(corner)
    index_1, index_2 = characterise.cell_grid(timing.cell, timing.arcs)
    drives = characterise.cell_drives(timing.subckt, timing.cell, timing.arcs, corner, header, index_1, index_2,
                                      build)
    text = deck.arc_bench(timing.subckt, timing.cell, timing.arcs, points, corner, header, drives=drives)
    values, seconds, cached = ngspice.run(text, folder, len(points), 4, build / "cache")
    frame = characterise.point_frame(points, values, timing.arcs, timing.subckt.devices)
    failed = list(frame.index[frame.status != "ok"])
    if failed:
        raise SpreadError(f"ngspice points {failed} of {folder} failed")
    return {"rise": frame.cell_rise.to_numpy() * 1e3, "fall": frame.cell_fall.to_numpy() * 1e3}, seconds, cached


# study

@dataclass
class EdgeSpread:
    edge: str
    condition: Condition
    surrogate: np.ndarray          # ps per held sample
    ngspice: np.ndarray            # ps per held sample
    centre: tuple                  # (surrogate, ngspice) ps at the mean shifts
    slopes: np.ndarray             # ps/mV per device, ngspice at mean ± one sigma
    surrogate_slopes: np.ndarray   # ps/mV per device, the surrogate at the same shifts
    variances: np.ndarray          # mV² per device, over the held draws
    surrogate_sigma: float
    ngspice_sigma: float
    linear_sigma: float
    against_ngspice: Check
    against_linear: Check
    held: int

    @property
    def passed(self):
        return self.against_ngspice.passed and self.against_linear.passed


@dataclass
class StageSpread:
    instance: str
    cell: str
    arc: str
    time: float
    corner: str
    devices: list
    samples: int                    # drawn
    held: list                      # sample indices inside the fitted box
    misses: list                    # ring.BoxMiss of this instance
    edges: dict = field(default_factory=dict)
    seconds: float = 0.0            # ngspice
    cached: bool = False

    @property
    def missed_samples(self):
        return sorted({miss.sample for miss in self.misses})

    @property
    def sampling_error(self):
        return sampling_error(len(self.held))

    @property
    def passed(self):
        return all(edge.passed for edge in self.edges.values())


def study(ring, instance, time, corner, build, samples=None, sample_draws=None):
    """Stage-delay sigma of one ring stage at a stress time, per output edge, with both checks.

    sample_draws, like ring.draws gives it, replaces the profile's seeded draws.
    """
    build = Path(build)
    if corner != ring.corner:
        raise SpreadError(f"the ring was read at corner {ring.corner}, not {corner}")
    if time not in ring.stresses:
        raise SpreadError(f"stress time {time:g} s is not a time of the ring's profile")
    stage = find_stage(ring, instance)
    timing = ring.library[stage.cell]
    devices = [device.name for device in timing.subckt.devices]

    # draws, and the samples inside the box
    sample_draws = ring_study.draws(ring, time, samples) if sample_draws is None else sample_draws
    if instance not in sample_draws:
        raise SpreadError(f"the draws hold no instance {instance}")
    draws = check_draws(sample_draws[instance], len(devices))
    misses = [miss for miss in ring_study.box_misses(ring, sample_draws) if miss.instance == instance]
    missed = {miss.sample for miss in misses}
    held = [sample for sample in range(len(draws)) if sample not in missed]
    if len(held) < 2:
        raise SpreadError(f"{len(held)} of {len(draws)} samples of {instance} inside the fitted box; no sigma")
    kept = draws[held]
    sigmas = np.std(kept, axis=0, ddof=1)
    if np.any(sigmas == 0):
        raise SpreadError(f"devices {[d for d, s in zip(devices, sigmas) if s == 0]} have no spread in the draws")

    # condition at the mean shifts
    means = ring_study.mean_shifts(ring, time)
    mean = np.array(means[instance], dtype=float)
    conditions = stage_conditions(ring, stage, means)

    # one ngspice session for both edges
    points, layout = spread_points(stage.arc_index, conditions, mean, kept, sigmas)
    folder = build / "runs" / corner / f"{stage.cell}.spread.{instance}"
    delays, seconds, cached = simulate(timing, corner, points, build, folder)

    result = StageSpread(instance, stage.cell, stage.arc, time, corner, devices, len(draws), held, misses,
                         seconds=seconds, cached=cached)
    variances = (sigmas * 1e3) ** 2
    for edge in EDGES:
        condition = conditions[edge]
        centre, first, pairs = layout[edge]
        measured = delays[edge]
        simulated = measured[first:first + len(kept)]
        plus = measured[pairs:pairs + 2 * len(devices):2]
        minus = measured[pairs + 1:pairs + 2 * len(devices):2]
        slopes = (plus - minus) / (2 * sigmas * 1e3)

        def surrogate(shifts):
            return timing.timing(stage.arc_index, condition.slew, condition.load, shifts, edge)[0] * 1e3

        predicted = surrogate(kept)
        steps = np.diag(sigmas)
        surrogate_slopes = (surrogate(mean + steps) - surrogate(mean - steps)) / (2 * sigmas * 1e3)

        surrogate_sigma = sample_sigma(predicted)
        ngspice_sigma = sample_sigma(simulated)
        linear = linear_sigma(slopes, variances)
        result.edges[edge] = EdgeSpread(
            edge, condition, predicted, simulated, (float(surrogate(mean[None, :])[0]), float(measured[centre])),
            slopes, surrogate_slopes, variances, surrogate_sigma, ngspice_sigma, linear,
            check_ngspice(surrogate_sigma, ngspice_sigma), check_linear(surrogate_sigma, linear), len(held))
    return result


def summary(result):
    """Plain-text table of a StageSpread."""
    lines = [f"{result.instance} ({result.arc}) at {result.time:.6g} s, {result.corner}: "
             f"{len(result.held)} of {result.samples} samples held, outside the box: "
             f"{' '.join(map(str, result.missed_samples)) or 'none'}",
             f"a sigma from {len(result.held)} samples carries about {100 * result.sampling_error:.1f} % "
             f"sampling error of its own",
             f"ngspice {result.seconds:.1f} s{' (cached)' if result.cached else ''}"]
    for edge in result.edges.values():
        ngspice_check, linear_check = edge.against_ngspice, edge.against_linear
        lines += [
            f"cell_{edge.edge}: slew {edge.condition.slew * 1e3:.2f} ps, load {edge.condition.load * 1e3:.3f} fF, "
            f"delay at the mean {edge.centre[0]:.3f} ps (surrogate) {edge.centre[1]:.3f} ps (ngspice)",
            f"  sigma {edge.surrogate_sigma:.4f} ps surrogate, {edge.ngspice_sigma:.4f} ps ngspice, "
            f"{edge.linear_sigma:.4f} ps linearised",
            f"  against ngspice: bound {ngspice_check.bound:.4f} ps, margin {ngspice_check.margin:.4f} ps, "
            f"{'pass' if ngspice_check.passed else 'FAIL'}",
            f"  against linearised: bound {linear_check.bound:.4f} ps, margin {linear_check.margin:.4f} ps, "
            f"{'pass' if linear_check.passed else 'FAIL'}",
            "  device  sigma_mV  slope_ps/mV  surrogate_ps/mV"]
        for name, variance, slope, model in zip(result.devices, edge.variances, edge.slopes, edge.surrogate_slopes):
            lines.append(f"  {name:6s}  {math.sqrt(variance):8.3f}  {slope:11.5f}  {model:15.5f}")
    return "\n".join(lines)
