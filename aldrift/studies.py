"""The ring and spread studies against transistor-level ngspice, judged by aldrift verify."""

import math
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ageing, ring_bench, spread
from . import ring as ring_study
from .spread import Check

# the ring case and its transistor-level runs are at tt
CORNER = "tt"
FREQUENCY_PCT = 10.0
FREQUENCY_GOAL_PCT = 3.0
# The ring sigma against the transistor-level Monte Carlo on the same draws. Both come from
# per-device sensitivities of the same stages, so we hold them to the 30 % of the stage's
# linearised check. A sigma of zero or of twice the reference misses it by 70 %.
RING_SIGMA_PCT = 30.0
SPREAD_INSTANCE = "s4"
MEAN_STEP_S = 2e-12
MONTE_CARLO_STEP_S = 10e-12
TIMES = {"fresh": 0.0, **{name: time for name, (process, time) in ageing.AGED_CORNERS.items() if process == "tt"}}
REPORT = "studies.md"


class StudyError(Exception):
    pass


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} {value} is not a finite number above zero")
    return value


def check_frequency(value, reference):
    """The calculator's ring frequency against ngspice's, within 10 %."""
    value, reference = _positive("calculator frequency", value), _positive("ngspice frequency", reference)
    bound = reference * FREQUENCY_PCT / 100
    return Check(value, reference, bound, abs(value - reference) <= bound)


def check_ring_sigma(sigma, reference):
    """The calculator's ring frequency sigma against the transistor-level Monte Carlo's, within 30 %."""
    sigma = float(sigma)
    if not math.isfinite(sigma) or sigma < 0:
        raise StudyError(f"calculator sigma {sigma} is not a finite, non-negative number")
    reference = _positive("ngspice sigma", reference)
    bound = reference * RING_SIGMA_PCT / 100
    return Check(sigma, reference, bound, abs(sigma - reference) <= bound)


@dataclass
class FrequencyRow:
    label: str
    time: float
    calculator: float          # Hz
    ngspice: float             # Hz
    check: Check
    stages: list = field(default_factory=list)   # (stage, calculator (rise, fall) ns, ngspice StageFigures)

    @property
    def error_pct(self):
        return (self.calculator / self.ngspice - 1) * 100


@dataclass
class SigmaRow:
    time: float
    samples: int
    held: list
    misses: list
    calculator_mean: float     # Hz
    calculator_sigma: float
    ngspice_mean: float
    ngspice_sigma: float
    check: Check
    calculator_s: float        # seconds of the surrogate Monte Carlo
    ngspice_s: float           # seconds of ngspice summed over its sessions
    wall_s: float              # seconds of the transistor-level Monte Carlo on its jobs
    jobs: int


def _samples(draws, held):
    return [{name: tuple(values[sample]) for name, values in draws.items()} for sample in held]


def frequency_rows(ring, corner, build, jobs):
    """The calculator's ring at the mean shifts of each time against transistor-level ngspice."""
    rows = []
    calculated = {}
    for label, time in TIMES.items():
        state, period = ring_study.at_shifts(ring, ring_study.mean_shifts(ring, time))
        calculated[label] = (time, state, period)
    samples = [{name: tuple(values) for name, values in ring_study.mean_shifts(ring, time).items()}
               for time, _, _ in calculated.values()]
    stop = ring_bench.stop_time(max(period for _, _, period in calculated.values()) * 1e-9)
    results = ring_bench.run_ring(ring, samples, corner, build, MEAN_STEP_S, stop, jobs, waveforms=True)
    for (label, (time, state, period)), result in zip(calculated.items(), results):
        frequency, reference = 1e9 / period, 1 / result.period
        stages = list(zip(ring.stages, ring_study.stage_delays(ring, state), result.stages))
        rows.append(FrequencyRow(label, time, frequency, reference, check_frequency(frequency, reference), stages))
    return rows


def sigma_row(ring, corner, build, jobs, time=TIMES["tt_aged_10y"]):
    """Frequency sigma of the calculator's Monte Carlo against the transistor-level one, same draws."""
    draws = ring_study.draws(ring, time)
    started = clock.monotonic()
    calculated = ring_study.spread(ring, time, draws)
    calculator_s = clock.monotonic() - started
    if calculated.count < 2:
        raise StudyError(f"{calculated.count} of {calculated.samples} samples inside the fitted box")

    timing = []
    started = clock.monotonic()
    stop = ring_bench.stop_time(1 / calculated.frequencies.min())
    results = ring_bench.run_ring(ring, _samples(draws, calculated.held), corner, build, MONTE_CARLO_STEP_S, stop,
                                  jobs, timing=timing)
    wall = clock.monotonic() - started
    reference = np.array([1 / result.period for result in results])
    return SigmaRow(time, calculated.samples, calculated.held, calculated.misses, calculated.mean,
                    calculated.sigma, float(np.mean(reference)), float(np.std(reference, ddof=1)),
                    check_ring_sigma(calculated.sigma, float(np.std(reference, ddof=1))), calculator_s,
                    sum(seconds for _, seconds, _ in timing), wall, jobs)


@dataclass
class Studies:
    frequency: list
    sigma: SigmaRow
    stage: object              # spread.StageSpread
    seconds: float

    @property
    def problems(self):
        found = [f"ring frequency at {row.label}: {row.error_pct:+.2f} % against ngspice, limit {FREQUENCY_PCT:g} %"
                 for row in self.frequency if not row.check.passed]
        if not self.sigma.check.passed:
            found.append(f"ring sigma at ten years: {self.sigma.calculator_sigma / 1e6:.4f} MHz against ngspice's "
                         f"{self.sigma.ngspice_sigma / 1e6:.4f} MHz, bound {RING_SIGMA_PCT:g} %")
        for edge, figures in self.stage.edges.items():
            if not figures.against_ngspice.passed:
                found.append(f"spread {self.stage.instance} {edge}: sigma {figures.against_ngspice.value:.4f} ps "
                             f"against ngspice's {figures.against_ngspice.reference:.4f} ps")
            if not figures.against_linear.passed:
                found.append(f"spread {self.stage.instance} {edge}: sigma {figures.against_linear.value:.4f} ps "
                             f"against the linearised {figures.against_linear.reference:.4f} ps")
        return found


def run(corner, build, jobs, case=ring_study.RING_CASE, ageing_path=None):
    """Every study of a corner: ring frequency, ring sigma and the stage spread."""
    from . import characterise

    started = clock.monotonic()
    build = Path(build)
    subject = ring_study.read_ring(case["verilog"], case["sdc"], case["profile"], ageing_path or characterise.AGEING,
                                   corner, build, case.get("top"))
    missing = [time for time in TIMES.values() if time not in subject.profile.times]
    if missing:
        raise StudyError(f"the ring profile lacks the stress times {missing}")
    rows = frequency_rows(subject, corner, build, jobs)
    sigma = sigma_row(subject, corner, build, jobs)
    stage = spread.study(subject, SPREAD_INSTANCE, TIMES["tt_aged_10y"], corner, build)
    return Studies(rows, sigma, stage, clock.monotonic() - started)


def _mhz(value):
    return f"{value / 1e6:.3f}"


def _verdict(check):
    return "pass" if check.passed else "FAIL"


def report_text(studies, command):
    """reports/studies.md: the ring against transistor-level ngspice and the stage spread."""
    lines = ["# Ring and spread studies", "",
             f"Written by `{command}` from the fitted models of this build, in {studies.seconds:.0f} s. "
             "The transistor-level runs use the kit subcircuits with a source of each device's shift on its gate.",
             "", "## Ring frequency", "",
             f"The calculator's ring at each instance's mean shifts against the transistor-level ring, with the "
             f"specification's limit of {FREQUENCY_PCT:g} % and our goal of {FREQUENCY_GOAL_PCT:g} %.", "",
             "| corner | stress time s | calculator MHz | ngspice MHz | error % | limit |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in studies.frequency:
        lines.append(f"| {row.label} | {row.time:.6g} | {_mhz(row.calculator)} | {_mhz(row.ngspice)} | "
                     f"{row.error_pct:+.2f} | {_verdict(row.check)} |")
    fresh = studies.frequency[0]
    aged = studies.frequency[-1]
    drift = (aged.calculator / fresh.calculator - 1) * 100
    reference = (aged.ngspice / fresh.ngspice - 1) * 100
    lines += ["", f"From fresh to {aged.label} the calculator's frequency drifts by {drift:+.3f} % and ngspice's by "
              f"{reference:+.3f} %.", "",
              "Stage delays in ps, the calculator's at its settled slews and ngspice's averaged over the five "
              "measured cycles (rise and fall name the output edge):", "",
              f"| stage | cell | rise calculator | rise ngspice | fall calculator | fall ngspice | "
              f"{aged.label} rise calculator | {aged.label} rise ngspice | {aged.label} fall calculator | "
              f"{aged.label} fall ngspice |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for (stage, calculated, measured), (_, calculated_aged, measured_aged) in zip(fresh.stages, aged.stages):
        lines.append(f"| {stage.instance} | {stage.cell} | {calculated[0] * 1e3:.2f} | {measured.rise_delay * 1e12:.2f} | "
                     f"{calculated[1] * 1e3:.2f} | {measured.fall_delay * 1e12:.2f} | "
                     f"{calculated_aged[0] * 1e3:.2f} | {measured_aged.rise_delay * 1e12:.2f} | "
                     f"{calculated_aged[1] * 1e3:.2f} | {measured_aged.fall_delay * 1e12:.2f} |")

    sigma = studies.sigma
    misses = ", ".join(f"sample {miss.sample} {miss.instance} {miss.device} {miss.shift * 1e3:.3f} mV"
                       for miss in sigma.misses) or "none"
    lines += ["", "## Ring sigma", "",
              f"The Monte Carlo at {sigma.time:.6g} s through the calculator and through the transistor-level ring, "
              f"on the same draws. {len(sigma.held)} of {sigma.samples} samples lie inside the fitted box; outside: "
              f"{misses}. The bound is {RING_SIGMA_PCT:g} % of the ngspice sigma.", "",
              "| | mean MHz | sigma MHz |", "| --- | --- | --- |",
              f"| calculator | {_mhz(sigma.calculator_mean)} | {sigma.calculator_sigma / 1e6:.4f} |",
              f"| ngspice | {_mhz(sigma.ngspice_mean)} | {sigma.ngspice_sigma / 1e6:.4f} |", "",
              f"Sigma ratio {sigma.calculator_sigma / sigma.ngspice_sigma:.3f}, {_verdict(sigma.check)}. "
              f"The calculator's Monte Carlo took {sigma.calculator_s:.1f} s in one process. The transistor-level "
              f"one took {sigma.ngspice_s:.0f} s of ngspice, {sigma.wall_s:.0f} s on {sigma.jobs} sessions side by "
              f"side, {sigma.ngspice_s / sigma.calculator_s:.0f} times the calculator's time."]

    stage = studies.stage
    lines += ["", "## Stage spread", "",
              f"Stage {stage.instance} ({stage.arc}) at {stage.time:.6g} s, at its input slew and load in the ring at "
              f"the mean shifts. {len(stage.held)} of {stage.samples} samples are held (outside the box: "
              f"{' '.join(map(str, stage.missed_samples)) or 'none'}). A sigma from {len(stage.held)} samples "
              f"carries about {100 * stage.sampling_error:.0f} % sampling error of its own.", "",
              "| edge | slew ps | load fF | sigma surrogate ps | sigma ngspice ps | limit ps | "
              "sigma linearised ps | bound ps | verdict |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for edge in stage.edges.values():
        lines.append(f"| cell_{edge.edge} | {edge.condition.slew * 1e3:.2f} | {edge.condition.load * 1e3:.3f} | "
                     f"{edge.surrogate_sigma:.4f} | {edge.ngspice_sigma:.4f} | {edge.against_ngspice.bound:.3f} | "
                     f"{edge.linear_sigma:.4f} | {edge.against_linear.bound:.4f} | "
                     f"{'pass' if edge.passed else 'FAIL'} |")
    lines += ["", "Per-device slopes from ngspice at plus and minus one sigma, ps/mV:", "",
              "| device | sigma mV | " + " | ".join(f"cell_{edge} slope" for edge in stage.edges) + " |",
              "| --- | --- | " + " | ".join("---" for _ in stage.edges) + " |"]
    first = next(iter(stage.edges.values()))
    for index, name in enumerate(stage.devices):
        lines.append(f"| {name} | {math.sqrt(first.variances[index]):.3f} | "
                     + " | ".join(f"{edge.slopes[index]:.5f}" for edge in stage.edges.values()) + " |")
    problems = studies.problems
    lines += ["", "## Verdict", "", "PASS" if not problems else "FAIL: " + "; ".join(problems), ""]
    return "\n".join(lines)


def verify(corner, build, jobs, reports, command):
    """Run the studies of a corner, write their report and return the problems found."""
    studies = run(corner, build, jobs)
    Path(reports).mkdir(parents=True, exist_ok=True)
    (Path(reports) / REPORT).write_text(report_text(studies, command))
    return studies.problems
