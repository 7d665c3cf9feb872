"""The hold-out gate: surrogate against direct ngspice runs of points the fit never saw."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .surrogate import TARGETS

LIMIT_PCT = 5.0
LIMIT_PS = 2.0


class HoldoutError(Exception):
    pass


@dataclass
class Worst:
    arc: str
    target: str
    point: int
    measured_ps: float
    predicted_ps: float
    error_ps: float
    error_pct: float
    limit_ps: float

    @property
    def passed(self):
        return self.error_ps <= self.limit_ps


def limit_ps(measured_ps, pct=LIMIT_PCT, floor_ps=LIMIT_PS):
    """5 % or 2 ps, whichever is larger."""
    return np.maximum(np.abs(measured_ps) * pct / 100.0, floor_ps)


def worst_error(arc, target, points, measured_ps, predicted_ps):
    """The point whose error uses the largest share of its limit."""
    measured_ps = np.asarray(measured_ps, dtype=float)
    predicted_ps = np.asarray(predicted_ps, dtype=float)
    if measured_ps.size == 0 or measured_ps.shape != predicted_ps.shape:
        raise HoldoutError(f"{arc} {target}: no hold-out points, or unequal counts")
    if not (np.all(np.isfinite(measured_ps)) and np.all(np.isfinite(predicted_ps))):
        raise HoldoutError(f"{arc} {target}: a hold-out point has no measurement")
    # a delay can be negative inside the box (a slow ramp into no load), so every error is
    # taken against the magnitude of its measurement
    errors = np.abs(predicted_ps - measured_ps)
    limits = limit_ps(measured_ps)
    index = int(np.argmax(errors / limits))
    return Worst(arc, target, int(points[index]), float(measured_ps[index]), float(predicted_ps[index]),
                 float(errors[index]), percent(errors[index], measured_ps[index]), float(limits[index]))


def percent(error, measured):
    return float(100.0 * error / abs(measured)) if measured != 0 else float("inf")


REQUIRED = ("arc", "kind", "slew", "load", "status", *TARGETS)


def read_points(path):
    """A point file written by the build; a missing, short or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise HoldoutError(f"measurement file {path} is missing")
    try:
        frame = pd.read_csv(path)
    except Exception as error:
        raise HoldoutError(f"measurement file {path} cannot be read: {error}") from error
    missing = [column for column in REQUIRED if column not in frame.columns]
    if missing:
        raise HoldoutError(f"measurement file {path} lacks columns {missing}")
    if frame.empty:
        raise HoldoutError(f"measurement file {path} holds no points")
    numeric = ["slew", "load", *TARGETS, *[c for c in frame.columns if c.startswith("dvth_")]]
    for column in numeric:
        if not pd.api.types.is_numeric_dtype(frame[column]):
            raise HoldoutError(f"measurement file {path}: column {column} is not numeric")
    return frame


def aged_mask(frame):
    """Points with a shift on any device."""
    columns = [c for c in frame.columns if c.startswith("dvth_")]
    return (frame[columns] != 0).any(axis=1)


def state_mask(frame, states):
    """Points at one of the given shift vectors (the written aged states)."""
    columns = [c for c in frame.columns if c.startswith("dvth_")]
    values = frame[columns].to_numpy()
    mask = np.zeros(len(frame), dtype=bool)
    for state in states:
        mask |= np.all(values == np.asarray(state, dtype=float), axis=1)
    return pd.Series(mask, index=frame.index)


def check_cell(result, frame, mask=None):
    """Worst hold-out error of every arc and target of a fitted cell, over the points that mask keeps."""
    columns = ["slew", "load", *[c for c in frame.columns if c.startswith("dvth_")]]
    rows = []
    for arc, surrogate in zip(result.arcs, result.surrogates):
        held = frame[(frame.arc == arc.name) & (frame.kind == "holdout")]
        if mask is not None:
            held = held[mask.loc[held.index]]
        if held.empty:
            raise HoldoutError(f"{arc.name}: no hold-out points")
        if (held.status != "ok").any():
            failed = list(held.index[held.status != "ok"])
            raise HoldoutError(f"{arc.name}: hold-out points {failed} failed in ngspice")
        if surrogate is None:
            raise HoldoutError(f"{arc.name}: no surrogate (a training point failed)")
        predicted = surrogate.predict(held[columns].to_numpy()) * 1e3
        for column, target in enumerate(TARGETS):
            rows.append(worst_error(arc.name, target, held.index.to_numpy(),
                                    held[target].to_numpy() * 1e3, predicted[:, column]))
    return rows


def shares(result, frame):
    """Every hold-out point's error as a share of its limit, with whether the point carries a shift.

    Returns a frame of arc, target, point, aged and share, one row per point and target.
    """
    columns = ["slew", "load", *[c for c in frame.columns if c.startswith("dvth_")]]
    shifted = aged_mask(frame)
    parts = []
    for arc, surrogate in zip(result.arcs, result.surrogates):
        held = frame[(frame.arc == arc.name) & (frame.kind == "holdout")]
        if held.empty:
            raise HoldoutError(f"{arc.name}: no hold-out points")
        if (held.status != "ok").any():
            raise HoldoutError(f"{arc.name}: hold-out points {list(held.index[held.status != 'ok'])} failed in ngspice")
        if surrogate is None:
            raise HoldoutError(f"{arc.name}: no surrogate (a training point failed)")
        predicted = surrogate.predict(held[columns].to_numpy()) * 1e3
        for column, target in enumerate(TARGETS):
            measured = held[target].to_numpy(dtype=float) * 1e3
            if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted[:, column]))):
                raise HoldoutError(f"{arc.name} {target}: a hold-out point has no measurement")
            parts.append(pd.DataFrame({"arc": arc.name, "target": target, "point": held.index.to_numpy(),
                                       "aged": shifted.loc[held.index].to_numpy(),
                                       "share": np.abs(predicted[:, column] - measured) / limit_ps(measured)}))
    if not parts:
        raise HoldoutError(f"{result.cell}: no arcs to score")
    return pd.concat(parts, ignore_index=True)


SPEEDUP_SLEW = 0.0966
SPEEDUP_LOAD = 0.0234
SPEEDUP_SHIFT = 0.050
SPEEDUP_ALLOWED_PS = 0.1


def speedups(result, subckt):
    """Arcs that the surrogate makes faster when one conducting device is weakened by 50 mV.

    A device whose fitted box ends below 50 mV (every device of buf_8, at 26 to 48 mV) is weakened
    to the top of its box instead, since the surrogate is never asked outside it.
    """
    from . import kit

    names = [device.name for device in subckt.devices]
    if len(result.boxes) != len(result.arcs):
        raise HoldoutError(f"{result.cell}: {len(result.boxes)} fitted boxes for {len(result.arcs)} arcs")
    found = []
    for arc, surrogate, box in zip(result.arcs, result.surrogates, result.boxes):
        if surrogate is None:
            raise HoldoutError(f"{arc.name}: no surrogate")
        fresh = surrogate.predict([[SPEEDUP_SLEW, SPEEDUP_LOAD, *([0.0] * len(names))]])[0]
        for edge, column in (("rise", 0), ("fall", 1)):
            for device in kit.conducting_devices(subckt, arc, edge):
                shift = min(SPEEDUP_SHIFT, box.dvth[names.index(device.name)][1])
                if shift <= 0:
                    raise HoldoutError(f"{arc.name}: the fitted box of {device.name} holds no positive shift")
                shifts = [shift if name == device.name else 0.0 for name in names]
                aged = surrogate.predict([[SPEEDUP_SLEW, SPEEDUP_LOAD, *shifts]])[0]
                change_ps = (aged[column] - fresh[column]) * 1e3
                if change_ps < -SPEEDUP_ALLOWED_PS:
                    found.append(f"{arc.name} {edge}: +{shift * 1e3:.1f} mV on {device.name} speeds it up by "
                                 f"{-change_ps:.3f} ps")
    return found
