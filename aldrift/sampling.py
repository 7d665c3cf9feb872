"""Sample points of each arc: Latin hypercube, the kit grid at zero shift, and the hold-out set."""

from dataclasses import dataclass

import numpy as np
from scipy.stats import qmc

from .deck import Point

# Seeds of the round-based training, and of a hold-out that no earlier build has used
SEED_SEED = 40813
VALID_SEED = 57119
NEAR_SEED = 83621
# The hold-out seeds were drawn after the counts and sets below had been chosen. Those choices
# were made while reading the misses of an earlier hold-out (seeds 61843 and 74219).
HOLDOUT_SEED = 40127
AGED_SEED = 93241
SEED_COUNT = 60
FACE_SEED = 36607
FACE_COUNT = 30
SLOW_SEED = 29179
SLOW_COUNT = 40
VALID_COUNT = 40
VALID_SLOW_COUNT = 15
# validation pairs: points at each written aged state, each with a fresh twin
VALID_PAIRS = 3
HOLDOUT_COUNT = 40
AGED_HOLDOUT_COUNT = 4
# the validation points whose error uses most of its limit, each with a few points near it
AGED_GRID_STEP = 2
NEAR_CENTRES = 5
NEAR_EACH = 4
NEAR_SPREAD = 0.1
TRAINING_KINDS = ("grid", "edge", "corner", "seed", "valid", "near")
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
            # the edges come back exactly, so that a point drawn on the edge is inside the box
            rows[:, column] = np.clip(low + (high - low) * unit[:, column], low, high)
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


def _point(arc_index, row, kind, round_number=0, pair=-1):
    return Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in row[2:]), kind, round_number, pair)


def grid_corners(index_1, index_2):
    return [(float(slew), float(load)) for slew in (index_1[0], index_1[-1]) for load in (index_2[0], index_2[-1])]


def aged_grid(index_1, index_2, step=AGED_GRID_STEP):
    """Every step-th index of both axes, the last one always included."""
    rows = list(range(0, len(index_1), step)) + [len(index_1) - 1]
    columns = list(range(0, len(index_2), step)) + [len(index_2) - 1]
    return [(float(index_1[i]), float(index_2[j])) for i in sorted(set(rows)) for j in sorted(set(columns))]


def initial_points(arc_index, box, index_1, index_2, salt=0, aged=()):
    """Round 0 of an arc: the points that carry the most, and a small hypercube."""
    zero = (0.0,) * len(box.devices)
    points = [Point(arc_index, float(slew), float(load), zero, "grid") for slew in index_1 for load in index_2]
    # the ideal edge and the bare output below the grid, at zero shift
    for slew in (0.0, *index_1):
        points.append(Point(arc_index, float(slew), 0.0, zero, "edge"))
    for load in index_2:
        points.append(Point(arc_index, 0.0, float(load), zero, "edge"))
    # The aged states lie on a line from zero shift, so the kit grid at the last of them and
    # every other grid line at the others hold the drift between the grid lines.
    for number, state in enumerate(aged):
        box.check(box.slew[0], box.load[0], state)
        plane = aged_grid(index_1, index_2, 1 if number == len(aged) - 1 else AGED_GRID_STEP)
        for slew, load in plane:
            points.append(Point(arc_index, slew, load, tuple(float(v) for v in state), "corner"))
    points.extend(_point(arc_index, row, "seed") for row in hypercube(box, SEED_COUNT, SEED_SEED + salt))
    # A bare output gives the smallest values beside the tightest limit, and a Gaussian process is
    # weakest at the edge of its box, so the face of zero load has points of its own.
    face = Box(box.slew, (box.load[0], box.load[0]), box.devices, box.dvth)
    points.extend(_point(arc_index, row, "seed") for row in hypercube(face, FACE_COUNT, FACE_SEED + salt))
    # A slow ramp into a light load gives the smallest delay beside the longest crossing time,
    # so the fit needs its densest sampling there.
    if SLOW_COUNT:
        points.extend(_point(arc_index, row, "seed")
                      for row in hypercube(slow_box(box, index_1, index_2), SLOW_COUNT, SLOW_SEED + salt))
    return points


def slow_box(box, index_1, index_2):
    """Slews from the third-last grid slew up and loads up to the second grid load."""
    return Box((float(index_1[-3]), box.slew[1]), (box.load[0], float(index_2[1])), box.devices, box.dvth)


def validation_points(arc_index, box, round_number, salt=0, slow=None, aged=()):
    """A hypercube of its own seed for each round, scored before it joins training, with part of
    it in the slow box where one is given, and pairs of points at each aged state and their
    fresh twins, linked by number, which score the drift."""
    seed = VALID_SEED + 1000 * salt + round_number
    points = [_point(arc_index, row, "valid", round_number)
              for row in hypercube(box, VALID_COUNT - (VALID_SLOW_COUNT if slow else 0), seed)]
    if slow:
        points.extend(_point(arc_index, row, "valid", round_number)
                      for row in hypercube(slow, VALID_SLOW_COUNT, seed + 500))
    plane = Box(box.slew, box.load, (), ())
    zero = (0.0,) * len(box.devices)
    for number, state in enumerate(aged):
        for count, row in enumerate(hypercube(plane, VALID_PAIRS, seed + 700 + number)):
            link = 100 * number + count
            points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in state),
                                "valid", round_number, link=link))
            points.append(Point(arc_index, float(row[0]), float(row[1]), zero, "valid", round_number, link=link))
    return points


def near_pairs(arc_index, box, slew, load, state, round_number, salt=0):
    """Points at one aged state around a slew and load, each with its fresh twin."""
    rng = np.random.default_rng(NEAR_SEED + 1000 * salt + round_number + 500)
    plane = Box(box.slew, box.load, (), ())
    centre = plane.scale([[slew, load]])[0]
    drawn = plane.unscale(np.clip(centre + rng.normal(0.0, NEAR_SPREAD, (NEAR_EACH, 2)), 0.0, 1.0))
    zero = (0.0,) * len(box.devices)
    points = []
    for row in drawn:
        points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in state), "near",
                            round_number))
        points.append(Point(arc_index, float(row[0]), float(row[1]), zero, "near", round_number))
    return points


def near_points(arc_index, box, centres, round_number, salt=0):
    """Points drawn around the given points (rows of slew, load, shifts) in the unit cube."""
    rng = np.random.default_rng(NEAR_SEED + 1000 * salt + round_number)
    unit = box.scale(centres) if len(centres) else np.empty((0, box.dimensions))
    points = []
    for centre in unit:
        drawn = np.clip(centre + rng.normal(0.0, NEAR_SPREAD, (NEAR_EACH, box.dimensions)), 0.0, 1.0)
        points.extend(_point(arc_index, row, "near", round_number) for row in box.unscale(drawn))
    return points


def check_points(arc_index, box, index_1, index_2, salt=0, aged=()):
    """Hold-out points of an arc, which no round and no fit ever sees.

    Each hold-out point at an aged state has a fresh twin at the same slew and load, so that
    the drift (aged minus fresh) can be checked as well as the value.
    """
    zero = (0.0,) * len(box.devices)
    points = [_point(arc_index, row, "holdout") for row in hypercube(box, HOLDOUT_COUNT, HOLDOUT_SEED + salt)]
    # fresh points between grid lines: the diagonal of interval midpoints, and the far corners
    slews, loads = between(index_1), between(index_2)
    pairs = {(i, i) for i in range(min(len(slews), len(loads)))}
    pairs |= {(len(slews) - 1, 0), (0, len(loads) - 1), (len(slews) - 1, len(loads) - 1)}
    for i, j in sorted(pairs):
        points.append(Point(arc_index, float(slews[i]), float(loads[j]), zero, "holdout"))
    # unseen slews and loads at each aged state, each with its fresh twin
    plane = Box(box.slew, box.load, (), ())
    pair = 0
    for number, state in enumerate(aged):
        box.check(box.slew[0], box.load[0], state)
        for row in hypercube(plane, AGED_HOLDOUT_COUNT, AGED_SEED + 100 * salt + number):
            points.append(Point(arc_index, float(row[0]), float(row[1]), tuple(float(v) for v in state),
                                "holdout", 0, pair))
            points.append(Point(arc_index, float(row[0]), float(row[1]), zero, "twin", 0, pair))
            pair += 1
    return points


def arc_points(arc_index, box, index_1, index_2, salt=0, aged=()):
    """Round 0 and the hold-out of one arc, as a build starts them."""
    return (initial_points(arc_index, box, index_1, index_2, salt, aged)
            + validation_points(arc_index, box, 1, salt, slow_box(box, index_1, index_2), aged)
            + check_points(arc_index, box, index_1, index_2, salt, aged))
