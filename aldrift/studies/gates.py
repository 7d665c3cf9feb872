"""The ring, path and spread studies against transistor-level ngspice, judged by aldrift verify."""

import math
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ageing
from ..report import Miss
from . import path as path_study
from . import ring_bench, ring_reference, spread
from . import ring as ring_study
from .spread import Check

# the ring case and its transistor-level runs are at tt
CORNER = "tt"
FREQUENCY_PCT = 10.0
FREQUENCY_GOAL_PCT = 3.0
# The ring's relative sigma (sigma over mean) against the transistor-level Monte Carlo's on the
# same draws, within the 10 % the specification gives a stage sigma. The mean is judged by the
# frequency check, and a mean 8 % high alone would put the sigma in MHz 16 % high. The same draws
# cancel the 7 % sampling error of a sigma from 100 samples.
RING_SIGMA_PCT = 10.0
# The sigma of each chip's drift, fresh to ten years, against the transistor-level ring on the
# same chips. The drift is the difference of two runs, and at the Monte Carlo's step each period
# moves by up to 0.05 ps, 6 % of the drift sigma; the surrogate's own drift is held to a quarter
# of the simulated drift. A sigma of zero or of twice the reference misses 30 % by 70 %.
DRIFT_SIGMA_PCT = 30.0
SPREAD_INSTANCE = "s4"
MEAN_STEP_S = 2e-12
TIMES = {"fresh": 0.0, **{name: time for name, (process, time) in ageing.AGED_CORNERS.items() if process == "tt"}}
REPORT = "studies.md"


class StudyError(Exception):
    pass


def _positive(name, value):
    return spread.positive(name, value, StudyError)


def check_frequency(value, reference):
    """The calculator's ring frequency against ngspice's, within 10 %."""
    value, reference = _positive("calculator frequency", value), _positive("ngspice frequency", reference)
    return spread.within(value, reference, FREQUENCY_PCT)


def _sigma_check(name, sigma, reference, percent):
    sigma = float(sigma)
    if not math.isfinite(sigma) or sigma < 0:
        raise StudyError(f"calculator {name} {sigma} is not a finite, non-negative number")
    reference = _positive(f"ngspice {name}", reference)
    return spread.within(sigma, reference, percent)


def check_drift_sigma(sigma, reference):
    """The sigma of each chip's drift against the transistor-level one, within 30 %."""
    return _sigma_check("drift sigma", sigma, reference, DRIFT_SIGMA_PCT)


def check_ring_sigma(sigma, reference):
    """The calculator's relative ring frequency sigma against the transistor-level Monte Carlo's, within 10 %."""
    return _sigma_check("sigma", sigma, reference, RING_SIGMA_PCT)


@dataclass
class FrequencyRow:
    label: str
    time: float
    calculator: float          # Hz
    ngspice: float             # Hz
    check: Check
    stages: list = field(default_factory=list)   # (stage, calculator (rise, fall) ns, ngspice StageFigures)
    slews: list = field(default_factory=list)    # calculator (rise, fall) ns on each stage's output net

    @property
    def error_pct(self):
        return (self.calculator / self.ngspice - 1) * 100


@dataclass
class Sample:
    """Frequencies (Hz) of the chips that both Monte Carlos hold, fresh and aged, in sample order."""
    held: list
    calculator_fresh: np.ndarray
    calculator_aged: np.ndarray
    ngspice_fresh: np.ndarray
    ngspice_aged: np.ndarray

    @staticmethod
    def relative(values):
        return float(np.std(values, ddof=1) / np.mean(values))

    @staticmethod
    def drift(fresh, aged):
        return (aged / fresh - 1) * 100


@dataclass
class SigmaRow:
    time: float
    samples: int
    misses: list                # ring.BoxMiss at either time
    chips: Sample
    check: Check                # relative sigma of the aged frequency
    drift_check: Check          # sigma of each chip's drift in %
    calculator_s: float         # seconds of the surrogate Monte Carlo at both times
    reference: object           # ring_reference.Comparison, with the time of the sample run again

    @property
    def held(self):
        return self.chips.held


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
        slews = [(state.slews[stage.output]["rise"], state.slews[stage.output]["fall"]) for stage in ring.stages]
        rows.append(FrequencyRow(label, time, frequency, reference, check_frequency(frequency, reference), stages,
                                 slews))
    return rows


def sigma_row(ring, corner, build, jobs, reference=ring_reference.PATH):
    """The calculator's Monte Carlo against the committed transistor-level one on the same chips, fresh and aged.

    Every chip's deck must still hash to the reference's, and the fixed sample run again here must
    match its periods. The relative sigma of the aged frequency is then held to RING_SIGMA_PCT, and
    the sigma of each chip's drift to DRIFT_SIGMA_PCT.
    """
    comparison = ring_reference.check(ring, corner, build, jobs, reference)
    fresh_time, time = ring_reference.TIMES
    chips = ring_study.histories(ring)
    started = clock.monotonic()
    fresh = ring_study.spread(ring, fresh_time, chips[fresh_time])
    aged = ring_study.spread(ring, time, chips[time])
    calculator_s = clock.monotonic() - started
    held = sorted(set(fresh.held) & set(aged.held))
    if len(held) < 2:
        raise StudyError(f"{len(held)} of {aged.samples} chips inside the fitted box both fresh and aged")
    calculated = {fresh_time: dict(zip(fresh.held, fresh.frequencies)), time: dict(zip(aged.held, aged.frequencies))}
    measured = {when: np.array([1 / comparison.periods[(when, chip)] for chip in held]) for when in (fresh_time, time)}

    sample = Sample(held, np.array([calculated[fresh_time][chip] for chip in held]),
                    np.array([calculated[time][chip] for chip in held]), measured[fresh_time], measured[time])
    check = check_ring_sigma(Sample.relative(sample.calculator_aged), Sample.relative(sample.ngspice_aged))
    drift_check = check_drift_sigma(np.std(Sample.drift(sample.calculator_fresh, sample.calculator_aged), ddof=1),
                                    np.std(Sample.drift(sample.ngspice_fresh, sample.ngspice_aged), ddof=1))
    misses = sorted(fresh.misses + aged.misses, key=lambda miss: (miss.sample, miss.instance, miss.device))
    return SigmaRow(time, aged.samples, misses, sample, check, drift_check, calculator_s, comparison)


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
            found.append(f"ring sigma at ten years: {self.sigma.check.value * 100:.4f} % of the mean against "
                         f"ngspice's {self.sigma.check.reference * 100:.4f} %, bound {RING_SIGMA_PCT:g} %")
        if not self.sigma.drift_check.passed:
            found.append(f"ring drift sigma at ten years: {self.sigma.drift_check.value:.4f} % against ngspice's "
                         f"{self.sigma.drift_check.reference:.4f} %, bound {DRIFT_SIGMA_PCT:g} %")
        found += self.sigma.reference.problems
        for edge, figures in self.stage.edges.items():
            if not figures.against_ngspice.passed:
                found.append(f"spread {self.stage.instance} {edge}: sigma {figures.against_ngspice.value:.4f} ps "
                             f"against ngspice's {figures.against_ngspice.reference:.4f} ps")
            if not figures.against_linear.passed:
                found.append(f"spread {self.stage.instance} {edge}: sigma {figures.against_linear.value:.4f} ps "
                             f"against the linearised {figures.against_linear.reference:.4f} ps")
        return found

    @property
    def misses(self):
        """A row for misses.csv per failed check, in the order of problems."""
        found = [Miss("studies", "ring", "frequency", row.label, row.ngspice / 1e6, row.calculator / 1e6,
                      abs(row.calculator - row.ngspice) / 1e6, row.check.bound / 1e6, "MHz",
                      f"{row.error_pct:+.2f} %, limit {FREQUENCY_PCT:g} %")
                 for row in self.frequency if not row.check.passed]
        point = f"{self.sigma.time:.6g} s"
        for name, check, scale, unit in (("relative sigma", self.sigma.check, 100, "% of the mean"),
                                          ("chip drift sigma", self.sigma.drift_check, 1, "%")):
            if not check.passed:
                found.append(Miss("studies", "ring", name, point, check.reference * scale, check.value * scale,
                                  abs(check.value - check.reference) * scale, check.bound * scale, unit))
        comparison = self.sigma.reference
        if comparison.stale:
            found.append(Miss("studies", "ring reference", "deck hash", note=comparison.problems[0]))
        found += [Miss("studies", "ring reference", "period",
                       f"chip {row.reference.chip} at {row.reference.time:.6g} s", row.reference.period * 1e12,
                       row.period * 1e12, abs(row.difference) * 1e12, ring_reference.PERIOD_TOLERANCE_S * 1e12, "ps")
                  for row in comparison.rows if row.same_deck and not row.passed]
        for edge, figures in self.stage.edges.items():
            for against, check in (("ngspice", figures.against_ngspice), ("linearised", figures.against_linear)):
                if not check.passed:
                    found.append(Miss("studies", f"spread {self.stage.instance}", f"cell_{edge} sigma",
                                      f"against {against}", check.reference, check.value,
                                      abs(check.value - check.reference), check.bound, "ps"))
        return found


def read_case(corner, build, case=ring_study.RING_CASE, ageing_path=None):
    """The ring of the studies, refused when its profile lacks a time of the studies."""
    from .. import characterise

    subject = ring_study.read_ring(case["verilog"], case["sdc"], case["profile"], ageing_path or characterise.AGEING,
                                   corner, Path(build), case.get("top"))
    missing = [time for time in TIMES.values() if time not in subject.profile.times]
    if missing:
        raise StudyError(f"the ring profile lacks the stress times {missing}")
    return subject


def run(corner, build, jobs, case=ring_study.RING_CASE, ageing_path=None, reference=ring_reference.PATH):
    """Every study of a corner: ring frequency, ring sigma and the stage spread."""
    started = clock.monotonic()
    build = Path(build)
    subject = read_case(corner, build, case, ageing_path)
    rows = frequency_rows(subject, corner, build, jobs)
    sigma = sigma_row(subject, corner, build, jobs, reference)
    stage = spread.study(subject, SPREAD_INSTANCE, TIMES["tt_aged_10y"], corner, build)
    return Studies(rows, sigma, stage, clock.monotonic() - started)


def run_path(corner, build, jobs):
    """The six-cell path study, whose failures to run are study errors."""
    try:
        return path_study.study(corner, Path(build), jobs)
    except path_study.PathError as error:
        raise StudyError(f"path study: {error}") from error


def _mhz(value):
    return f"{value / 1e6:.3f}"


def _verdict(check):
    return "pass" if check.passed else "FAIL"


def report_text(studies, path, command):
    """reports/studies.md: the ring and the path against transistor-level ngspice, and the stage spread."""
    lines = ["# Ring, path and spread studies", "",
             f"Written by `{command}` from the fitted models of this build, the ring and spread studies in "
             f"{studies.seconds:.0f} s and the path in {path.seconds['total']:.0f} s. "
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

    lines += ["", "Fresh net slews in ps, 20 to 80 %, on each stage's output net, the calculator's against ngspice's "
              "(not judged):", "",
              "| net | rise calculator | rise ngspice | error % | fall calculator | fall ngspice | error % |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for (stage, _, measured), (rise, fall) in zip(fresh.stages, fresh.slews):
        errors = [(value * 1e-9 / reference - 1) * 100
                  for value, reference in ((rise, measured.rise_slew), (fall, measured.fall_slew))]
        lines.append(f"| {stage.output} | {rise * 1e3:.2f} | {measured.rise_slew * 1e12:.2f} | {errors[0]:+.2f} | "
                     f"{fall * 1e3:.2f} | {measured.fall_slew * 1e12:.2f} | {errors[1]:+.2f} |")

    sigma = studies.sigma
    chips = sigma.chips
    misses = ", ".join(f"sample {miss.sample} {miss.instance} {miss.device} {miss.shift * 1e3:.3f} mV"
                       for miss in sigma.misses) or "none"
    calculator_drift = Sample.drift(chips.calculator_fresh, chips.calculator_aged)
    ngspice_drift = Sample.drift(chips.ngspice_fresh, chips.ngspice_aged)
    lines += ["", "## Ring sigma", "",
              f"The Monte Carlo through the calculator against the transistor-level ring Monte Carlo of "
              f"{sigma.reference.path} (written by `make studies`), on the same chips "
              f"fresh and at {sigma.time:.6g} s. {len(sigma.held)} of {sigma.samples} chips lie inside the fitted "
              f"box at both times; outside: {misses}. The relative sigma of the aged frequency is held to "
              f"{RING_SIGMA_PCT:g} % of ngspice's, and the sigma of each chip's drift to {DRIFT_SIGMA_PCT:g} %. "
              "The transistor-level means carry the 0.17 % bias of the Monte Carlo's step and are not judged.", "",
              "| | fresh mean MHz | aged mean MHz | aged sigma MHz | aged sigma % of mean | chip drift mean % | "
              "chip drift sigma % |",
              "| --- | --- | --- | --- | --- | --- | --- |",
              f"| calculator | {_mhz(np.mean(chips.calculator_fresh))} | {_mhz(np.mean(chips.calculator_aged))} | "
              f"{np.std(chips.calculator_aged, ddof=1) / 1e6:.4f} | {sigma.check.value * 100:.4f} | "
              f"{np.mean(calculator_drift):+.4f} | {sigma.drift_check.value:.4f} |",
              f"| ngspice | {_mhz(np.mean(chips.ngspice_fresh))} | {_mhz(np.mean(chips.ngspice_aged))} | "
              f"{np.std(chips.ngspice_aged, ddof=1) / 1e6:.4f} | {sigma.check.reference * 100:.4f} | "
              f"{np.mean(ngspice_drift):+.4f} | {sigma.drift_check.reference:.4f} |", "",
              f"Relative sigma ratio {sigma.check.value / sigma.check.reference:.3f}, {_verdict(sigma.check)}. "
              f"Drift sigma ratio {sigma.drift_check.value / sigma.drift_check.reference:.3f}, "
              f"{_verdict(sigma.drift_check)}. The calculator's two Monte Carlos took {sigma.calculator_s:.1f} s in "
              "one process."]
    comparison = sigma.reference
    worst = comparison.worst
    sampled = sorted({row.reference.chip for row in comparison.rows})
    lines += ["", f"{comparison.decks - len(comparison.stale)} of {comparison.decks} chip decks hash as in the "
              f"reference. The chips {', '.join(map(str, sampled))} were run again at both times "
              f"({len(comparison.rows)} runs, {comparison.ngspice_s:.0f} s of ngspice, {comparison.wall_s:.0f} s on "
              f"{comparison.jobs} sessions side by side). Their periods differ from the reference by at most "
              f"{abs(worst.difference) * 1e12:.4f} ps (chip {worst.reference.chip} at {worst.reference.time:.6g} s) "
              f"against a limit of {ring_reference.PERIOD_TOLERANCE_S * 1e12:g} ps, "
              f"{'pass' if comparison.passed else 'FAIL'}."]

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
    lines += [""] + path_study.report_lines(path)
    problems = studies.problems + path.problems
    lines += ["", "## Verdict", "", "PASS" if not problems else "FAIL: " + "; ".join(problems), ""]
    return "\n".join(lines)


def verify(corner, build, jobs, reports, command, reference=ring_reference.PATH):
    """Run the studies of a corner and write their report. Returns the problems found and a row
    for misses.csv per failed check."""
    studies = run(corner, build, jobs, reference=reference)
    path = run_path(corner, build, jobs)
    Path(reports).mkdir(parents=True, exist_ok=True)
    (Path(reports) / REPORT).write_text(report_text(studies, path, command))
    return studies.problems + path.problems, studies.misses + path.misses
