"""Simulate, fit and hold-out check every arc of a cell at one corner."""

import itertools
import pickle
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import ageing, deck, drift, holdout, kit, ngspice, sampling
from .surrogate import TARGETS, ArcSurrogate

BUILD = Path("build")
AGEING = Path("tests/cases/ageing.toml")
PROFILE = Path("tests/cases/library_profile.toml")
# An arc stops training once its worst validation score (a point against its limit, a pair's
# drift against its bound) is at most half, or at the cap of training and validation points.
STOP_SHARE = 0.5
CAP_POINTS = 700


class CharacterisationError(Exception):
    pass


@dataclass
class CellResult:
    cell: str
    corner: str
    arcs: list
    boxes: list
    surrogates: list
    points: pd.DataFrame
    capacitance: dict      # pin -> (rise pF, fall pF)
    seconds: float
    cached: bool
    failed: list = field(default_factory=list)
    aged: dict = field(default_factory=dict)   # stress time (s) -> mean shift per device (V)
    history: dict = field(default_factory=dict)  # arc -> one entry per round
    capped: dict = field(default_factory=dict)   # arc -> worst validation share at the cap, over the limit
    sessions: int = 0
    longest: float = 0.0   # s of the longest ngspice session


def capacitance_states(cell):
    """Every side state of every input, for the mean charge over swing."""
    states = []
    names = [pin.name for pin in cell.inputs]
    for pin in names:
        others = [other for other in names if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            states.append((pin, dict(zip(others, levels))))
    return states


def cell_grid(cell, arcs):
    """The kit's index grid of the cell's timing tables, which must agree over its arcs."""
    grids = {(tuple(group.index_1), tuple(group.index_2))
             for pin in cell.outputs for group in pin.timing}
    if len(grids) != 1:
        raise CharacterisationError(f"{cell.name}: its kit tables use {len(grids)} different grids")
    index_1, index_2 = grids.pop()
    return np.array(index_1), np.array(index_2)


def point_frame(points, values, arcs, devices):
    rows = []
    for point, value in zip(points, values):
        row = {"arc": arcs[point.arc].name, "kind": point.kind, "round": point.round, "pair": point.pair,
               "link": point.link, "slew": point.slew, "load": point.load}
        for device, shift in zip(devices, point.dvth):
            row[f"dvth_{device.name}"] = shift
        # a delay may be negative (slow input, early output); -1 marks a failed measure
        good = (value is not ngspice.FAILED and all(number > -0.5 for number in value[:2])
                and all(number > 0 for number in value[2:]))
        for target, number in zip(TARGETS, value if good else (np.nan,) * len(TARGETS)):
            row[target] = number * 1e9 if good else np.nan
        row["status"] = "ok" if good else "failed"
        rows.append(row)
    return pd.DataFrame(rows)


def cell_drives(subckt, cell, arcs, corner, header, index_1, index_2, build=BUILD):
    """Each arc's own output resistance per edge, from a fast ramp into the cell's largest load.

    The 20 to 80 % output slew of an RC edge is RC·ln((1 − lower)/(1 − upper)). The result
    sizes the time step and the time limit of the main session only, never a table value.
    """
    zero = (0.0,) * len(subckt.devices)
    slew, load = float(index_1[0]), float(index_2[-1])
    points = [deck.Point(number, slew, load, zero, "drive") for number in range(len(arcs))]
    text = deck.arc_bench(subckt, cell, arcs, points, corner, header, drives=[deck.PROBE_DRIVE] * len(arcs))
    folder = build / "runs" / corner / f"{cell.name}.drive"
    values, _, _ = ngspice.run(text, folder, len(points), 4, build / "cache")
    thresholds = deck.thresholds_of(header)
    spread = np.log((1 - thresholds["slew_lower"]) / (1 - thresholds["slew_upper"]))
    drives = []
    for arc, value in zip(arcs, values):
        if value is ngspice.FAILED or min(value[2:]) <= 0:
            raise CharacterisationError(f"{arc.name} {corner}: the drive probe failed")
        rise, fall = (slew_s / (spread * load * 1e-12) for slew_s in value[2:])
        drives.append(deck.Drive(rise, fall))
    return drives


@dataclass
class Session:
    """The ngspice sessions of one cell, with their cost and a progress count."""
    subckt: object
    cell: object
    arcs: list
    corner: str
    header: object
    drives: list
    folder: Path
    cache: Path
    progress: object = None
    seconds: float = 0.0
    longest: float = 0.0
    cached: bool = True
    sessions: int = 0
    done: int = 0
    planned: int = 0
    round: int = 0
    started: float = field(default_factory=time.monotonic)

    def report(self, kind, **values):
        if self.progress is not None:
            self.progress({"kind": kind, "cell": self.cell.name, "round": self.round, "done": self.done,
                           "planned": self.planned, "elapsed": time.monotonic() - self.started, **values})

    def run(self, points, capacitance_pins=()):
        text = deck.arc_bench(self.subckt, self.cell, self.arcs, points, self.corner, self.header,
                              drives=self.drives, capacitance_pins=capacitance_pins)
        count = len(points) + len(capacitance_pins)
        extra, base = {}, self.done
        if self.progress is not None:
            extra["on_point"] = lambda seen: self._seen(base + seen)
        values, seconds, cached = ngspice.run(text, self.folder, count, 4, self.cache, **extra)
        self.seconds += seconds
        self.longest = max(self.longest, seconds)
        self.cached &= cached
        self.sessions += 1
        self.done = base + count
        return values

    def _seen(self, done):
        self.done = done
        self.report("point")


def validation_share(surrogate, rows, values_ns):
    """Each validation point's worst error over the four targets, as a share of its limit."""
    predicted_ps = surrogate.predict(rows) * 1e3
    measured_ps = np.asarray(values_ns, dtype=float) * 1e3
    return (np.abs(predicted_ps - measured_ps) / holdout.limit_ps(measured_ps)).max(axis=1)


def drift_shares(surrogate, validation, columns):
    """Each validation pair's worst drift error over the four targets, as a share of its bound,
    with the link, slew, load and shifts of its aged point; a pair that lacks a point fails."""
    linked = validation[validation.link >= 0]
    shares, aged_rows = [], []
    for link, pair in linked.groupby("link"):
        shifted = (pair[columns[2:]] != 0).any(axis=1).to_numpy()
        if len(pair) != 2 or shifted.sum() != 1:
            raise CharacterisationError(f"validation pair {link} holds {len(pair)} points, {shifted.sum()} shifted")
        ordered = pair.iloc[[int(np.argmax(shifted)), int(np.argmin(shifted))]]
        predicted_ps = surrogate.predict(ordered[columns].to_numpy()) * 1e3
        measured_ps = ordered[list(TARGETS)].to_numpy() * 1e3
        simulated = measured_ps[0] - measured_ps[1]
        error = np.abs((predicted_ps[0] - predicted_ps[1]) - simulated)
        shares.append(float((error / drift.drift_bound(simulated, measured_ps[0])).max()))
        aged_rows.append(ordered.iloc[0][columns].to_numpy(dtype=float))
    return np.array(shares), aged_rows


def stop_reason(worst, count, per_round, stop_share=STOP_SHARE, cap=CAP_POINTS):
    """Why an arc stops training after a round, or None while it goes on.

    worst is the worst validation score as a share of its limit or bound, count the training and
    validation points of the arc, and per_round the points that one more round adds.
    """
    if not np.isfinite(worst) or worst < 0 or count < 0:
        raise CharacterisationError(f"a round scored {worst} at {count} points")
    if worst <= stop_share:
        return "met"
    if count + per_round > cap:
        return "cap"
    return None


def fit_cell(cell_name, corner, build=BUILD, ageing_path=AGEING, profile_path=PROFILE, progress=None):
    """Train every arc of a cell in rounds, fit it, and keep its hold-out points for the gate.

    Every round fits each arc still training, scores a validation set of its own seed (points
    against their limit, aged pairs against the drift bound), and stops the arc once the worst
    score is at most half, or when the next round would pass the cap. Otherwise points are drawn
    near the worst validation points and the worst pair, and the validation set joins training.
    All arcs of a round share one session, and the hold-out runs in one of its own at the end.
    """
    subckt = kit.read_subcircuit(cell_name)
    cell = kit.read_cell(cell_name, corner)
    header = kit.read_header(corner)
    arcs = kit.arcs_of(cell)
    index_1, index_2 = cell_grid(cell, arcs)
    model = ageing.read_ageing(ageing_path)
    profile = ageing.read_profile(profile_path)
    ranges = ageing.shift_box(model, subckt.devices, profile.supply, max(profile.times), corner, build)
    aged = ageing.aged_states(model, profile, subckt, corner, build)
    states = [aged[time] for time in sorted(aged)]
    boxes = [sampling.box_for(index_1, index_2, subckt.devices, ranges) for _ in arcs]
    drives = cell_drives(subckt, cell, arcs, corner, header, index_1, index_2, build)
    session = Session(subckt, cell, arcs, corner, header, drives, build / "runs" / corner / cell_name,
                      build / "cache", progress)

    # round 0: the fixed points, the first validation set and the pin charges
    points, checks = [], []
    for number, box in enumerate(boxes):
        points.extend(sampling.initial_points(number, box, index_1, index_2, number, states))
        points.extend(validation_set(number, box, 1, index_1, index_2, states))
        checks.extend(sampling.check_points(number, box, index_1, index_2, number, states))
    pins = capacitance_states(cell)
    per_round = points_per_round(states)
    session.planned = len(points) + len(pins) + len(checks) + sum(
        CAP_POINTS - count for count in training_counts(points, arcs))
    values = session.run(points, pins)
    charges = values[len(points):]
    frame = point_frame(points, values[:len(points)], arcs, subckt.devices)
    session.report("round", worst=None, active=len(arcs))

    columns = ["slew", "load", *[f"dvth_{device.name}" for device in subckt.devices]]
    surrogates = [None] * len(arcs)
    history = {arc.name: [] for arc in arcs}
    capped = {}
    active = list(range(len(arcs)))
    round_number = 1
    while active:
        session.round = round_number
        new_points, worst_share = [], None
        for number in list(active):
            arc = arcs[number]
            rows = frame[frame.arc == arc.name]
            training = rows[rows.kind.isin(sampling.TRAINING_KINDS) & ~((rows.kind == "valid")
                                                                        & (rows["round"] >= round_number))]
            validation = rows[(rows.kind == "valid") & (rows["round"] == round_number)]
            if (training.status != "ok").any() or (validation.status != "ok").any():
                # a failed point refuses the fit of this arc, and its cell is left out
                history[arc.name].append({"round": round_number, "training": len(training),
                                          "validation": len(validation), "worst": None, "stop": "failed"})
                surrogates[number] = None
                active.remove(number)
                continue
            surrogate = ArcSurrogate(boxes[number]).fit(
                training[columns].to_numpy(), training[list(TARGETS)].to_numpy(),
                kernels=surrogates[number].kernels if surrogates[number] is not None else None)
            shares = validation_share(surrogate, validation[columns].to_numpy(), validation[list(TARGETS)].to_numpy())
            pair_shares, pair_points = drift_shares(surrogate, validation, columns)
            worst = float(max(shares.max(), pair_shares.max(initial=0.0)))
            worst_share = worst if worst_share is None else max(worst_share, worst)
            entry = {"round": round_number, "training": len(training), "validation": len(validation),
                     "worst": worst, "drift": float(pair_shares.max(initial=0.0)), "stop": None}
            history[arc.name].append(entry)
            entry["stop"] = stop_reason(worst, len(training) + len(validation), per_round)
            if entry["stop"]:
                if entry["stop"] == "cap" and worst > 1.0:
                    capped[arc.name] = worst
                # the last validation set joins training under the held kernels
                final = pd.concat([training, validation])
                surrogates[number] = ArcSurrogate(boxes[number]).fit(
                    final[columns].to_numpy(), final[list(TARGETS)].to_numpy(), kernels=surrogate.kernels)
                active.remove(number)
                continue
            surrogates[number] = surrogate
            order = np.argsort(-shares)[:sampling.NEAR_CENTRES]
            new_points.extend(sampling.near_points(number, boxes[number], validation[columns].to_numpy()[order],
                                                   round_number, number))
            # the pair whose drift is worst gets points of its own at its aged state
            if pair_shares.size and pair_shares.max() > STOP_SHARE:
                aged_row = pair_points[int(np.argmax(pair_shares))]
                new_points.extend(sampling.near_pairs(number, boxes[number], aged_row[0], aged_row[1],
                                                      tuple(aged_row[2:]), round_number, number))
            new_points.extend(validation_set(number, boxes[number], round_number + 1, index_1, index_2, states))
        counts = training_counts([], arcs, frame)
        session.planned = session.done + len(new_points) + len(checks) + sum(
            max(CAP_POINTS - counts[n] - per_round, 0) for n in active)
        session.report("round", worst=worst_share, active=len(active))
        if not new_points:
            break
        values = session.run(new_points)
        frame = pd.concat([frame, point_frame(new_points, values, arcs, subckt.devices)], ignore_index=True)
        round_number += 1

    # the hold-out, in a session of its own after every round
    session.round = round_number
    session.planned = session.done + len(checks)
    values = session.run(checks)
    frame = pd.concat([frame, point_frame(checks, values, arcs, subckt.devices)], ignore_index=True)
    session.report("done", rounds=round_number)

    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    grouped = {}
    for (pin, _), value in zip(pins, charges):
        if value is ngspice.FAILED:
            raise CharacterisationError(f"{cell_name} {corner}: capacitance run of {pin} failed")
        grouped.setdefault(pin, []).append((abs(value[0]) / vdd * 1e12, abs(value[1]) / vdd * 1e12))
    capacitance = {pin: tuple(np.mean(np.array(list_), axis=0)) for pin, list_ in grouped.items()}

    failed = frame[frame.status != "ok"]
    result = CellResult(cell_name, corner, arcs, boxes, surrogates, frame, capacitance, session.seconds,
                        session.cached, failed=list(zip(failed.arc, failed.index)), aged=aged,
                        history=history, capped=capped, sessions=session.sessions, longest=session.longest)
    out = build / "models" / corner
    out.mkdir(parents=True, exist_ok=True)
    frame.to_csv(out / f"{cell_name}.points.csv", index=False)
    with open(out / f"{cell_name}.pkl", "wb") as handle:
        pickle.dump(result, handle)
    return result


def validation_set(number, box, round_number, index_1, index_2, states):
    return sampling.validation_points(number, box, round_number, number, sampling.slow_box(box, index_1, index_2),
                                      states)


def training_counts(points, arcs, frame=None):
    """Training and validation points of each arc, from a point list and a point frame."""
    counts = [0] * len(arcs)
    for point in points:
        if point.kind in sampling.TRAINING_KINDS:
            counts[point.arc] += 1
    if frame is not None:
        sizes = frame[frame.kind.isin(sampling.TRAINING_KINDS)].groupby("arc").size()
        for number, arc in enumerate(arcs):
            counts[number] += int(sizes.get(arc.name, 0))
    return counts


def points_per_round(states):
    """The most that one more round adds to an arc."""
    return (sampling.NEAR_CENTRES * sampling.NEAR_EACH + 2 * sampling.NEAR_EACH + sampling.VALID_COUNT
            + 2 * sampling.VALID_PAIRS * len(states))


def shift_columns(frame):
    return [column for column in frame.columns if column.startswith("dvth_")]


def load_result(cell_name, corner, build=BUILD):
    path = build / "models" / corner / f"{cell_name}.pkl"
    if not path.is_file():
        raise CharacterisationError(f"no fitted model of {cell_name} at {corner}; run aldrift build first")
    with open(path, "rb") as handle:
        return pickle.load(handle)
