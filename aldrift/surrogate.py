"""Delay and slew surrogate of one arc: a Gaussian process per target, fitted in logarithm.

A delay is fitted as the log of its output crossing time measured from the start of the input
ramp (delay plus half the ramp). That time is always positive, while the delay itself nears
zero or goes negative for a slow input into a small load, where its logarithm was badly behaved.
"""

import warnings

import numpy as np
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from .deck import ramp_seconds

TARGETS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FIT_SEED = 7
HYPER_COUNT = 300


class FitError(Exception):
    pass


class ArcSurrogate:
    def __init__(self, box):
        self.box = box
        self.models = {}

    def fit(self, rows, values, kernels=None):
        """rows: (slew ns, load pF, dvth V...); values: (n, 4) in ns, every one measured.

        Without kernels each target's kernel is tuned on a seeded subset of the rows. With the
        kernels of an earlier fit they are held, and the model is only conditioned on the rows.
        """
        rows = np.asarray(rows, dtype=float)
        values = np.asarray(values, dtype=float)
        if rows.shape[0] != values.shape[0] or values.shape[1] != len(TARGETS):
            raise FitError("rows and values do not match")
        if not np.all(np.isfinite(values)):
            raise FitError("the sample set holds failed points; refusing to fit")
        for row in rows:
            self.box.check(row[0], row[1], row[2:])
        unit = self.box.scale(rows)
        dimensions = unit.shape[1]
        offsets = ramp_offsets(rows[:, 0])
        crossing = values + offsets
        if np.any(crossing <= 0):
            raise FitError("an output crossing before the input ramp started")
        for column, target in enumerate(TARGETS):
            target_values = np.log(crossing[:, column])
            if kernels is None:
                kernel = (ConstantKernel(1.0, (1e-3, 1e3))
                          * Matern(length_scale=np.full(dimensions, 1.0), length_scale_bounds=(1e-2, 1e3), nu=2.5)
                          + WhiteKernel(1e-6, (1e-10, 1e-3)))
                subset = np.random.default_rng(FIT_SEED).permutation(len(unit))[:HYPER_COUNT]
                tuning = GaussianProcessRegressor(kernel, normalize_y=True, n_restarts_optimizer=0,
                                                  random_state=FIT_SEED)
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", ConvergenceWarning)
                    tuning.fit(unit[subset], target_values[subset])
                held = tuning.kernel_
            else:
                held = kernels[target]
            model = GaussianProcessRegressor(held, normalize_y=True, optimizer=None)
            model.fit(unit, target_values)
            self.models[target] = model
        return self

    @property
    def kernels(self):
        return {target: model.kernel_ for target, model in self.models.items()}

    def predict(self, rows, targets=TARGETS):
        """Values in ns for rows inside the box; a row outside raises BoxError."""
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        for row in rows:
            self.box.check(row[0], row[1], row[2:])
        unit = self.box.scale(rows)
        offsets = ramp_offsets(rows[:, 0])
        return np.column_stack([np.exp(self.models[target].predict(unit)) - offsets[:, TARGETS.index(target)]
                                for target in targets])


def ramp_offsets(slews):
    """Half the input ramp for the two delays, nothing for the two slews (ns)."""
    half = ramp_seconds(slews) * 1e9 / 2
    zero = np.zeros_like(half)
    return np.column_stack([half, half, zero, zero])
