"""Sample points of each arc: Latin hypercube, the kit grid at zero shift, and the hold-out set."""

from dataclasses import dataclass

import numpy as np
from scipy.stats import qmc

from .deck import Point

TRAIN_SEED = 20261
HOLDOUT_SEED = 90417
SLOW_SEED = 31337
TRAIN_COUNT = 640
SLOW_COUNT = 160
HOLDOUT_COUNT = 40
AGED_SEED = 52711
AGED_HOLDOUT_COUNT = 4
# Slew and load are sampled on log(slew + 5 ps) and log(load + 1 fF), so that the box reaches an
# ideal edge and a bare output port, which an SDC with no transition or load gives.
SLEW_OFFSET = 0.005
LOAD_OFFSET = 0.001


class BoxError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    """The fitted range of one arc: slew (ns) and load (pF) on shifted log axes, shifts (V) linear."""
    slew: tuple
    load: tuple
    devices: tuple   # device names
    dvth: tuple      # (low, high) per device

    @property
    def dimensions(self):
        return 2 + len(self.devices)

    def check(self, slew, load, dvth):
        """Raise BoxError naming the first coordinate outside the box."""
        if not self.slew[0] <= slew <= self.slew[1]:
            raise BoxError(f"input slew {slew:.6g} ns outside the fitted box {self.slew}")
        if not self.load[0] <= load <= self.load[1]:
            raise BoxError(f"load {load:.6g} pF outside the fitted box {self.load}")
        if len(dvth) != len(self.devices):
            raise BoxError(f"{len(dvth)} shifts given for {len(self.devices)} devices")
        for name, value, (low, high) in zip(self.devices, dvth, self.dvth):
            if not low <= value <= high:
                raise BoxError(f"device {name}: shift {value * 1e3:.4g} mV outside the fitted box "
                               f"{low * 1e3:.4g} to {high * 1e3:.4g} mV")

    def scale(self, rows):
        """Map rows of (slew, load, dvth...) into the unit cube, log axes for slew and load."""
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        unit = np.empty_like(rows)
        unit[:, 0] = _to_unit(rows[:, 0], self.slew, SLEW_OFFSET)
        unit[:, 1] = _to_unit(rows[:, 1], self.load, LOAD_OFFSET)
        for column, (low, high) in enumerate(self.dvth, start=2):
            unit[:, column] = (rows[:, column] - low) / (high - low)
        return unit

    def unscale(self, unit):
        unit = np.atleast_2d(np.asarray(unit, dtype=float))
        rows = np.empty_like(unit)
        rows[:, 0] = _from_unit(unit[:, 0], self.slew, SLEW_OFFSET)
        rows[:, 1] = _from_unit(unit[:, 1], self.load, LOAD_OFFSET)
        for column, (low, high) in enumerate(self.dvth, start=2):
            rows[:, column] = low + (high - low) * unit[:, column]
        return rows


def _to_unit(values, span, offset):
    low, high = span[0] + offset, span[1] + offset
    return np.log((values + offset) / low) / np.log(high / low)


def _from_unit(unit, span, offset):
    low, high = span[0] + offset, span[1] + offset
    # the end points come back exactly, so that a corner sample is never outside the box
    return np.clip(low * (high / low) ** unit - offset, span[0], span[1])


def box_for(index_1, index_2, devices, ranges):
    """Slew and load run from zero to the kit's last index; ranges holds one (low, high) shift in V
    per device, from the ageing engine's box."""
    if len(ranges) != len(devices):
        raise BoxError(f"{len(ranges)} shift ranges for {len(devices)} devices")
    for device, (low, high) in zip(devices, ranges):
        if not low < 0 < high:
            raise BoxError(f"device {device.name}: shift range {low} to {high} V does not hold zero inside")
    return Box((0.0, float(index_1[-1])), (0.0, float(index_2[-1])),
               tuple(device.name for device in devices), tuple((float(low), float(high)) for low, high in ranges))


def hypercube(box, count, seed):
    sampler = qmc.LatinHypercube(d=box.dimensions, seed=seed)
    return box.unscale(sampler.random(count))


def between(index):
    """Midpoints of every interval of an index, the last one included."""
    index = np.asarray(index, dtype=float)
    return (index[:-1] + index[1:]) / 2


def arc_points(arc_index, box, index_1, index_2, salt=0, aged=()):
    """Training and hold-out points of one arc; aged holds the shift vector of each written aged state."""
    devices = len(box.devices)
    zero = (0.0,) * devices
    points = []
    for row in hypercube(box, TRAIN_COUNT, TRAIN_SEED + salt):
        points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in row[2:]), "train"))
    # A slow ramp into a light load gives the smallest delay beside the longest crossing time,
    # so the fit needs its densest sampling there.
    slow = Box((float(index_1[-3]), box.slew[1]), (box.load[0], float(index_2[1])), box.devices, box.dvth)
    for row in hypercube(slow, SLOW_COUNT, SLOW_SEED + salt):
        points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in row[2:]), "train"))
    for slew in index_1:
        for load in index_2:
            points.append(Point(arc_index, float(slew), float(load), zero, "grid"))
    # the ideal edge and the bare output below the grid, at zero shift
    for slew in (0.0, *index_1):
        points.append(Point(arc_index, float(slew), 0.0, zero, "train"))
    for load in index_2:
        points.append(Point(arc_index, 0.0, float(load), zero, "train"))
    # the slew and load corners of every aged state that a library is written at
    corners = [(float(slew), float(load)) for slew in (index_1[0], index_1[-1]) for load in (index_2[0], index_2[-1])]
    for state in aged:
        box.check(box.slew[0], box.load[0], state)
        for slew, load in corners:
            points.append(Point(arc_index, slew, load, tuple(float(v) for v in state), "train"))
    for row in hypercube(box, HOLDOUT_COUNT, HOLDOUT_SEED + salt):
        points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in row[2:]), "holdout"))
    # fresh points between grid lines: the diagonal of interval midpoints, and the far corners
    slews, loads = between(index_1), between(index_2)
    pairs = {(i, i) for i in range(min(len(slews), len(loads)))}
    pairs |= {(len(slews) - 1, 0), (0, len(loads) - 1), (len(slews) - 1, len(loads) - 1)}
    for i, j in sorted(pairs):
        points.append(Point(arc_index, float(slews[i]), float(loads[j]), zero, "holdout"))
    # unseen slews and loads at each aged state
    plane = Box(box.slew, box.load, (), ())
    for number, state in enumerate(aged):
        for row in hypercube(plane, AGED_HOLDOUT_COUNT, AGED_SEED + 100 * salt + number):
            points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in state), "holdout"))
    return points
