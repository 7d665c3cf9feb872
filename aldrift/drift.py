"""Drift gate: aged minus fresh timing of the surrogate and of the written libraries against ngspice."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import liberty
from .sampling import BoxError
from .surrogate import TARGETS

DRIFT_SHARE = 0.25
DRIFT_FLOOR_PS = 0.3
VALUE_SHARE = 0.001

# Shifts, slews and loads come back from CSV text, so points are matched within a tolerance
# rather than bit for bit.
MATCH_RTOL = 1e-9
MATCH_ATOL = 1e-15
# the written Liberty index holds six significant digits
INDEX_RTOL = 1e-5


class DriftError(Exception):
    pass


@dataclass
class Drift:
    arc: str
    target: str
    pair: int
    aged_ps: float
    simulated_ps: float
    modelled_ps: float
    error_ps: float
    bound_ps: float
    passed: bool


@dataclass
class LibraryDrift:
    group: str
    aged_corner: str
    target: str
    slew: float
    load: float
    aged_ps: float
    simulated_ps: float
    modelled_ps: float
    error_ps: float
    bound_ps: float
    passed: bool


def drift_bound(simulated_ps, aged_ps):
    """Largest allowed error of a modelled drift (ps), at an aged value aged_ps."""
    simulated_ps = np.abs(np.asarray(simulated_ps, dtype=float))
    aged_ps = np.abs(np.asarray(aged_ps, dtype=float))
    return np.maximum(np.maximum(DRIFT_SHARE * simulated_ps, DRIFT_FLOOR_PS), VALUE_SHARE * aged_ps)


def _worst(simulated_ps, modelled_ps, aged_ps):
    """Index, error and bound of the entry that uses the largest share of its bound."""
    simulated_ps = np.asarray(simulated_ps, dtype=float)
    modelled_ps = np.asarray(modelled_ps, dtype=float)
    aged_ps = np.asarray(aged_ps, dtype=float)
    values = (simulated_ps, modelled_ps, aged_ps)
    if simulated_ps.size == 0 or not all(np.all(np.isfinite(value)) for value in values):
        raise DriftError("no drift to compare, or a drift that is not a number")
    errors = np.abs(modelled_ps - simulated_ps)
    bounds = drift_bound(simulated_ps, aged_ps)
    index = int(np.argmax(errors / bounds))
    return index, float(errors[index]), float(bounds[index])


def _shift_columns(frame):
    return [column for column in frame.columns if column.startswith("dvth_")]


def _near(values, target):
    return np.isclose(np.asarray(values, dtype=float), np.asarray(target, dtype=float),
                      rtol=MATCH_RTOL, atol=MATCH_ATOL)


def _at_state(frame, columns, state):
    state = np.asarray(state, dtype=float)
    if state.shape != (len(columns),):
        raise DriftError(f"a shift vector of {state.size} devices against {len(columns)} shift columns")
    return np.all(_near(frame[columns].to_numpy(dtype=float), state), axis=1)


def _measured(rows, where):
    """Targets (ns) of points that must all have run."""
    failed = rows[rows.status != "ok"]
    if not failed.empty:
        raise DriftError(f"{where}: points {list(failed.index)} failed in ngspice")
    values = rows[list(TARGETS)].to_numpy(dtype=float)
    if not np.all(np.isfinite(values)):
        raise DriftError(f"{where}: a point marked ok has no measurement")
    return values


# surrogate drift

def _pairs(name, own, columns, states):
    """Aged hold-out points and their fresh twins, both ordered by pair."""
    stray = own[(own.pair != -1) & ~own.kind.isin(["holdout", "twin"])]
    if not stray.empty:
        raise DriftError(f"{name}: rows {list(stray.index)} of kind {sorted(set(stray.kind))} carry a pair number")

    held = own[own.kind == "holdout"]
    at_state = np.zeros(len(held), dtype=bool)
    for state in states:
        at_state |= _at_state(held, columns, state)
    lost = held[at_state & (held.pair.to_numpy() == -1)]
    if not lost.empty:
        raise DriftError(f"{name}: hold-out points {list(lost.index)} at a written aged state have no twin")
    aged = held[held.pair >= 0]
    elsewhere = held[(held.pair.to_numpy() >= 0) & ~at_state]
    if not elsewhere.empty:
        raise DriftError(f"{name}: paired hold-out points {list(elsewhere.index)} are at no written aged state")

    twins = own[own.kind == "twin"]
    if (twins.pair < 0).any():
        raise DriftError(f"{name}: twins {list(twins.index[twins.pair < 0])} have no aged partner")
    for label, rows in (("hold-out points", aged), ("twins", twins)):
        shared = rows[rows.pair.duplicated(keep=False)]
        if not shared.empty:
            raise DriftError(f"{name}: {label} {list(shared.index)} share pair numbers {sorted(set(shared.pair))}")
    alone = sorted(set(aged.pair) - set(twins.pair))
    if alone:
        raise DriftError(f"{name}: aged hold-out points of pairs {alone} have no twin")
    widowed = sorted(set(twins.pair) - set(aged.pair))
    if widowed:
        raise DriftError(f"{name}: twins of pairs {widowed} have no aged partner")
    if aged.empty:
        raise DriftError(f"{name}: no aged hold-out pairs")

    aged = aged.sort_values("pair")
    twins = twins.sort_values("pair")
    shifted = twins[(twins[columns] != 0).any(axis=1)]
    if not shifted.empty:
        raise DriftError(f"{name}: twins {list(shifted.index)} carry a shift")
    for axis in ("slew", "load"):
        moved = ~_near(twins[axis].to_numpy(), aged[axis].to_numpy())
        if moved.any():
            raise DriftError(f"{name}: twins of pairs {list(twins.pair[moved])} differ from their partners in {axis}")
    return aged, twins


def surrogate_drift(result, frame):
    """Worst drift error of every arc and target of a fitted cell over its aged hold-out pairs."""
    if "pair" not in frame.columns:
        raise DriftError("the point file has no pair column")
    if not np.issubdtype(frame.pair.dtype, np.integer):
        raise DriftError("the pair column holds values that are not whole numbers")
    if len(result.arcs) != len(result.surrogates):
        raise DriftError(f"{len(result.arcs)} arcs against {len(result.surrogates)} surrogates")
    columns = _shift_columns(frame)
    inputs = ["slew", "load", *columns]
    states = list(result.aged.values())
    rows = []
    for arc, surrogate in zip(result.arcs, result.surrogates):
        aged, twins = _pairs(arc.name, frame[frame.arc == arc.name], columns, states)
        if surrogate is None:
            raise DriftError(f"{arc.name}: no surrogate")
        measured_aged = _measured(aged, arc.name) * 1e3
        measured_fresh = _measured(twins, arc.name) * 1e3
        try:
            predicted_aged = np.asarray(surrogate.predict(aged[inputs].to_numpy(dtype=float)), dtype=float) * 1e3
            predicted_fresh = np.asarray(surrogate.predict(twins[inputs].to_numpy(dtype=float)), dtype=float) * 1e3
        except BoxError as error:
            raise DriftError(f"{arc.name}: {error}") from error
        if predicted_aged.shape != measured_aged.shape or predicted_fresh.shape != measured_fresh.shape:
            raise DriftError(f"{arc.name}: the surrogate returned {predicted_aged.shape} values for "
                             f"{measured_aged.shape}")

        simulated = measured_aged - measured_fresh
        modelled = predicted_aged - predicted_fresh
        pairs = aged.pair.to_numpy()
        for column, target in enumerate(TARGETS):
            try:
                index, error, bound = _worst(simulated[:, column], modelled[:, column], measured_aged[:, column])
            except DriftError as problem:
                raise DriftError(f"{arc.name} {target}: {problem}") from problem
            rows.append(Drift(arc.name, target, int(pairs[index]), float(measured_aged[index, column]),
                              float(simulated[index, column]), float(modelled[index, column]),
                              error, bound, error <= bound))
    return rows


# library drift

def _text(value):
    return None if value is None else str(value).strip().strip('"')


def _same_when(first, second):
    if first is None or second is None:
        return first is None and second is None
    return "".join(first.split()) == "".join(second.split())


def _library_cell(path, cell_name):
    """The cell group of a written library, which must give times in ns."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"library {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DriftError(f"library {path} cannot be read: {error}") from error
    if _text(library["time_unit"]) != "1ns":
        raise DriftError(f"library {path}: time_unit is {_text(library['time_unit'])}, not 1ns")
    found = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell_name]
    if len(found) != 1:
        raise DriftError(f"library {path} holds {len(found)} cells named {cell_name}")
    return found[0], path


def _library_group(written, pin_name, group, name):
    cell, path = written
    pins = [pin for pin in cell.get_groups("pin") if _text(pin.args[0]) == pin_name]
    if len(pins) != 1:
        raise DriftError(f"library {path}: {len(pins)} output pins {pin_name}")
    found = [timing for timing in pins[0].get_groups("timing")
             if _text(timing["related_pin"]) == group.related_pin and _same_when(_text(timing["when"]), group.when)]
    if len(found) != 1:
        raise DriftError(f"library {path}: {len(found)} timing groups {name}")
    return found[0]


def _position(index, value, where):
    close = np.flatnonzero(np.isclose(index, value, rtol=INDEX_RTOL, atol=0.0))
    if close.size == 0:
        raise DriftError(f"{where}: the index has no entry at {value:g}")
    return int(close[np.argmin(np.abs(index[close] - value))])


def _table_entries(written, pin_name, group, name, corners):
    """(corners, targets) entries in ns of one written timing group."""
    timing = _library_group(written, pin_name, group, name)
    entries = np.empty((len(corners), len(TARGETS)))
    for column, target in enumerate(TARGETS):
        where = f"library {written[1]} {name} {target}"
        tables = timing.get_groups(target)
        if len(tables) != 1:
            raise DriftError(f"{where}: {len(tables)} tables")
        try:
            index_1 = np.asarray(tables[0].get_array("index_1"), dtype=float).ravel()
            index_2 = np.asarray(tables[0].get_array("index_2"), dtype=float).ravel()
            values = np.asarray(tables[0].get_array("values"), dtype=float)
        except (TypeError, ValueError) as error:
            raise DriftError(f"{where}: an index or the values cannot be read ({error})") from error
        if values.shape != (len(index_1), len(index_2)):
            raise DriftError(f"{where}: values of shape {values.shape} for indices of {len(index_1)} and {len(index_2)}")
        for row, (slew, load) in enumerate(corners):
            entries[row, column] = values[_position(index_1, slew, where), _position(index_2, load, where)]
    if not np.all(np.isfinite(entries)):
        raise DriftError(f"library {written[1]} {name}: a corner entry is not a number")
    return entries


def _slowest_measured(frame, columns, arc_names, kind, state, corners, where):
    """(corners, targets) in ns, the greatest over the arcs of the measured point of each corner."""
    at_state = _at_state(frame, columns, state)
    slowest = np.full((len(corners), len(TARGETS)), -np.inf)
    for arc_name in arc_names:
        own = (frame.arc == arc_name).to_numpy() & (frame.kind == kind).to_numpy() & at_state
        for row, (slew, load) in enumerate(corners):
            points = frame[own & _near(frame.slew.to_numpy(), slew) & _near(frame.load.to_numpy(), load)]
            label = f"{arc_name} {where} {kind} point at slew {slew:g} ns, load {load:g} pF"
            if len(points) != 1:
                raise DriftError(f"{label}: {len(points)} in the point file, one expected")
            slowest[row] = np.maximum(slowest[row], _measured(points, label)[0])
    return slowest


def _trained_points(frame, columns, arc_name, state, group):
    """Slew and load of every kit grid point that training ran at an aged state, the four grid
    corners always among them."""
    own = (frame.arc == arc_name).to_numpy() & (frame.kind == "corner").to_numpy() & _at_state(frame, columns, state)
    index_1, index_2 = np.asarray(group.index_1, dtype=float), np.asarray(group.index_2, dtype=float)
    found = {(float(index_1[np.argmin(np.abs(index_1 - slew))]), float(index_2[np.argmin(np.abs(index_2 - load))]))
             for slew, load in zip(frame.slew.to_numpy()[own], frame.load.to_numpy()[own])
             if _near(index_1, slew).any() and _near(index_2, load).any()}
    corners = {(float(slew), float(load)) for slew in (index_1[0], index_1[-1]) for load in (index_2[0], index_2[-1])}
    return sorted(found | corners)


def group_name(pin, group):
    name = f"{group.related_pin}->{pin.name}"
    return f"{name} when {group.when}" if group.when else name


def library_drift(result, frame, cell, fresh_lib, aged_libs):
    """Worst drift error over the kit grid points that training ran at each aged state, for every
    timing group, target and aged library of a cell; aged_libs maps an aged corner to (path, shift vector)."""
    if not aged_libs:
        raise DriftError(f"{cell.name}: no aged library to compare")
    columns = _shift_columns(frame)
    fresh = _library_cell(fresh_lib, cell.name)
    aged = {corner: (_library_cell(path, cell.name), state) for corner, (path, state) in aged_libs.items()}
    try:
        groups = liberty.timing_groups(result, cell)
    except liberty.LibertyError as error:
        raise DriftError(str(error)) from error

    rows = []
    for pin, group, numbers in groups:
        name = group_name(pin, group)
        arc_names = [result.arcs[number].name for number in numbers]
        for corner, (written, state) in aged.items():
            corners = _trained_points(frame, columns, arc_names[0], state, group)
            fresh_entries = _table_entries(fresh, pin.name, group, name, corners)
            fresh_measured = _slowest_measured(frame, columns, arc_names, "grid", np.zeros(len(columns)),
                                               corners, "fresh")
            aged_entries = _table_entries(written, pin.name, group, name, corners)
            aged_measured = _slowest_measured(frame, columns, arc_names, "corner", state, corners, corner)
            simulated = (aged_measured - fresh_measured) * 1e3
            modelled = (aged_entries - fresh_entries) * 1e3
            for column, target in enumerate(TARGETS):
                index, error, bound = _worst(simulated[:, column], modelled[:, column],
                                             aged_measured[:, column] * 1e3)
                slew, load = corners[index]
                rows.append(LibraryDrift(name, corner, target, slew, load,
                                         float(aged_measured[index, column] * 1e3), float(simulated[index, column]),
                                         float(modelled[index, column]), error, bound, error <= bound))
                # The aged entry itself against its own training run, with the drift term left out,
                # because a library written at a neighbouring stress time is off by only a sixth
                # of the drift, which the drift bound lets through.
                measured = aged_measured[:, column] * 1e3
                errors = np.abs(aged_entries[:, column] * 1e3 - measured)
                bounds = drift_bound(np.zeros_like(measured), measured)
                index = int(np.argmax(errors / bounds))
                slew, load = corners[index]
                rows.append(LibraryDrift(name, corner, f"{target} value", slew, load, float(measured[index]),
                                         float(measured[index]), float(aged_entries[index, column] * 1e3),
                                         float(errors[index]), float(bounds[index]),
                                         bool(errors[index] <= bounds[index])))
    return rows
