"""Simulate, fit and hold-out check every arc of a cell at one corner."""

import itertools
import pickle
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import ageing, deck, kit, ngspice, sampling
from .surrogate import TARGETS, ArcSurrogate

BUILD = Path("build")
AGEING = Path("tests/cases/ageing.toml")
PROFILE = Path("tests/cases/library_profile.toml")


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
        row = {"arc": arcs[point.arc].name, "kind": point.kind, "slew": point.slew, "load": point.load}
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


def simulate_cell(cell_name, corner, build=BUILD, ageing_path=AGEING, profile_path=PROFILE):
    subckt = kit.read_subcircuit(cell_name)
    cell = kit.read_cell(cell_name, corner)
    header = kit.read_header(corner)
    arcs = kit.arcs_of(cell)
    index_1, index_2 = cell_grid(cell, arcs)
    model = ageing.read_ageing(ageing_path)
    profile = ageing.read_profile(profile_path)
    ranges = ageing.shift_box(model, subckt.devices, profile.supply, max(profile.times), corner, build)
    aged = ageing.aged_states(model, profile, subckt, corner, build)
    boxes, points = [], []
    for number, arc in enumerate(arcs):
        box = sampling.box_for(index_1, index_2, subckt.devices, ranges)
        boxes.append(box)
        points.extend(sampling.arc_points(number, box, index_1, index_2, salt=number,
                                          aged=[aged[time] for time in sorted(aged)]))
    drives = cell_drives(subckt, cell, arcs, corner, header, index_1, index_2, build)
    states = capacitance_states(cell)
    text = deck.arc_bench(subckt, cell, arcs, points, corner, header, drives=drives, capacitance_pins=states)
    folder = build / "runs" / corner / cell_name
    values, seconds, cached = ngspice.run(text, folder, len(points) + len(states), 4, build / "cache")

    frame = point_frame(points, values[:len(points)], arcs, subckt.devices)
    vdd = kit.CORNER_CONDITIONS[corner]["vdd"]
    charges = {}
    for (pin, _), value in zip(states, values[len(points):]):
        if value is ngspice.FAILED:
            raise CharacterisationError(f"{cell_name} {corner}: capacitance run of {pin} failed")
        charges.setdefault(pin, []).append((abs(value[0]) / vdd * 1e12, abs(value[1]) / vdd * 1e12))
    capacitance = {pin: tuple(np.mean(np.array(list_), axis=0)) for pin, list_ in charges.items()}
    return cell, subckt, arcs, boxes, frame, capacitance, seconds, cached, aged


def shift_columns(frame):
    return [column for column in frame.columns if column.startswith("dvth_")]


def fit_cell(cell_name, corner, build=BUILD, ageing_path=AGEING, profile_path=PROFILE):
    cell, subckt, arcs, boxes, frame, capacitance, seconds, cached, aged = simulate_cell(
        cell_name, corner, build, ageing_path, profile_path)
    failed = frame[frame.status != "ok"]
    result = CellResult(cell_name, corner, arcs, boxes, [], frame, capacitance, seconds, cached,
                        failed=list(zip(failed.arc, failed.index)), aged=aged)
    columns = ["slew", "load", *shift_columns(frame)]
    for arc, box in zip(arcs, boxes):
        training = frame[(frame.arc == arc.name) & frame.kind.isin(["train", "grid"])]
        if (training.status != "ok").any():
            # a failed training point refuses the fit for this arc
            result.surrogates.append(None)
            continue
        surrogate = ArcSurrogate(box).fit(training[columns].to_numpy(), training[list(TARGETS)].to_numpy())
        result.surrogates.append(surrogate)

    out = build / "models" / corner
    out.mkdir(parents=True, exist_ok=True)
    frame.to_csv(build / "models" / corner / f"{cell_name}.points.csv", index=False)
    with open(out / f"{cell_name}.pkl", "wb") as handle:
        pickle.dump(result, handle)
    return result


def load_result(cell_name, corner, build=BUILD):
    path = build / "models" / corner / f"{cell_name}.pkl"
    if not path.is_file():
        raise CharacterisationError(f"no fitted model of {cell_name} at {corner}; run aldrift build first")
    with open(path, "rb") as handle:
        return pickle.load(handle)
