# Shared test helpers

import numpy as np

from mocorr.liberty import bilinear

# Kit delay grid of sg13g2_stdcell, in ps and fF
KIT_SLEW = np.array([18.6, 96.6, 174.0, 329.4, 640.8, 1263.0, 2507.4])
KIT_LOAD = np.array([1.0, 23.4, 39.0, 64.8, 108.0, 180.0, 300.0])


def ratio_to_limit(index_1, index_2, values, func, slew, load, rel=0.005, floor_ps=0.2):
    exact = func(slew, load)
    error = np.abs(bilinear(index_1, index_2, values, slew, load) - exact)
    return error / np.maximum(rel * np.abs(exact), floor_ps)


class Flat:
    """Predicts the training mean everywhere, a clearly worse method."""

    def fit(self, X_unit, y):
        self.mean = float(np.mean(y))
        return self

    def predict(self, X_unit):
        return np.full(len(X_unit), self.mean)
