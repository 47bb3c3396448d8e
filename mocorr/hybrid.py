# Hybrid surrogate

from collections.abc import Mapping
from itertools import combinations
from numbers import Integral, Real

import numpy as np
from sklearn.model_selection import KFold

from .evaluate import WRITE_ABS_PS, WRITE_REL

# A subset's weight this far below zero is rounding of a weight exactly at zero
NEGATIVE_TOLERANCE = 1e-9


class HybridError(ValueError):
    pass


def write_scale(y):
    return np.maximum(WRITE_REL * np.abs(np.asarray(y, dtype=float)), WRITE_ABS_PS)


def simplex_weights(predictions, y, scale=None):
    """Weights w, one per column of predictions (N x M), with w >= 0 and sum(w) = 1, that minimise
    sum(((predictions @ w - y) / scale) ** 2), solved exactly over every non-empty subset of the columns."""
    predictions = np.asarray(predictions, dtype=float)
    y = np.asarray(y, dtype=float)
    if predictions.ndim != 2 or predictions.shape[0] == 0 or predictions.shape[1] == 0:
        raise HybridError(f"predictions must be points by members, not of shape {predictions.shape}")
    if y.ndim != 1 or y.size != predictions.shape[0]:
        raise HybridError(f"{predictions.shape[0]} predicted points against {y.size} responses")
    if not (np.all(np.isfinite(predictions)) and np.all(np.isfinite(y))):
        raise HybridError("a prediction or a response is NaN or infinite")
    scale = np.ones_like(y) if scale is None else np.asarray(scale, dtype=float)
    if scale.ndim == 0:
        scale = np.full_like(y, scale)
    if scale.shape != y.shape:
        raise HybridError(f"{scale.size} scales against {y.size} responses")
    if not (np.all(np.isfinite(scale)) and np.all(scale > 0)):
        raise HybridError("a scale is zero, negative, NaN or infinite")

    # scale the rows
    columns = predictions / scale[:, None]
    target = y / scale
    count = columns.shape[1]

    # solve each subset, smallest first, and keep the least error
    best, best_error = None, np.inf
    for size in range(1, count + 1):
        for subset in combinations(range(count), size):
            chosen = columns[:, subset]

            # write the last weight as one minus the others, so the sum is exact and collinear members solve
            if size == 1:
                partial = np.ones(1)
            else:
                last = chosen[:, -1]
                free, *_ = np.linalg.lstsq(chosen[:, :-1] - last[:, None], target - last, rcond=None)
                partial = np.append(free, 1.0 - free.sum())
            if np.any(partial < -NEGATIVE_TOLERANCE):
                continue
            partial = np.clip(partial, 0.0, None)
            partial /= partial.sum()

            error = float(np.sum((chosen @ partial - target) ** 2))
            if error < best_error:
                best = np.zeros(count)
                best[list(subset)] = partial
                best_error = error
    return best


def _gcv(residuals, penalty):
    count = residuals.size
    return float(np.mean(residuals**2) / (1.0 - penalty / count) ** 2)


def _whole(value):
    return isinstance(value, Integral) and not isinstance(value, bool)


class Hybrid:
    """Weighted sum of fitted member surrogates, with weights on the simplex chosen over random splits."""

    def __init__(self, members, splits=10, share=0.75, folds=5, seed=0, dimension=4):
        if not isinstance(members, Mapping):
            raise HybridError("members must be a mapping of names to fitted models")
        if len(members) < 2:
            raise HybridError(f"a hybrid needs at least two members, got {len(members)}")
        for name, member in members.items():
            if not (callable(getattr(member, "predict", None)) and callable(getattr(member, "refit_frozen", None))):
                raise HybridError(f"member {name!r} has no predict or no refit_frozen")
        if not _whole(splits) or splits < 1:
            raise HybridError(f"splits must be a whole number of at least 1, got {splits!r}")
        if not isinstance(share, Real) or not 0.0 < share < 1.0:
            raise HybridError(f"share must lie strictly between 0 and 1, got {share!r}")
        if not _whole(folds) or folds < 2:
            raise HybridError(f"folds must be a whole number of at least 2, got {folds!r}")
        if not _whole(dimension) or dimension < 0:
            raise HybridError(f"dimension must be a whole number of at least 0, got {dimension!r}")
        self.members = dict(members)
        self.splits = splits
        self.share = float(share)
        self.folds = folds
        self.seed = seed
        self.dimension = dimension
        self.weights = None
        self.split_weights = None
        self.split_scores = None
        self.best_split = None

    def _checked(self, X, y=None):
        X = np.asarray(X, dtype=float)
        if X.ndim != 2 or X.shape[1] != self.dimension:
            raise HybridError(f"inputs must be points by {self.dimension} axes, not of shape {X.shape}")
        if not np.all(np.isfinite(X)):
            raise HybridError("an input point is NaN or infinite")
        if y is None:
            return X
        y = np.asarray(y, dtype=float)
        if y.ndim != 1 or y.size != X.shape[0]:
            raise HybridError(f"{X.shape[0]} points against responses of shape {y.shape}")
        if not np.all(np.isfinite(y)):
            raise HybridError("a response is NaN or infinite")
        return X, y

    def _parts(self, count):
        weighted = int(round(self.share * count))
        scored = count - weighted
        if weighted < self.folds**2 or scored <= self.dimension:
            raise HybridError(
                f"{count} points give {weighted} for the weights and {scored} for the score; the weights need at "
                f"least {self.folds**2} ({self.folds} a fold) and the score at least {self.dimension + 1}")
        return weighted

    def _member_predictions(self, models, X):
        columns = []
        for name, model in models.items():
            try:
                predicted = np.asarray(model.predict(X), dtype=float).ravel()
            except ValueError as error:
                raise HybridError(f"member {name!r} failed to predict: {error}") from error
            if predicted.size != X.shape[0] or not np.all(np.isfinite(predicted)):
                raise HybridError(f"member {name!r} gave {predicted.size} predictions for {X.shape[0]} points, "
                                  "or a NaN or infinite one")
            columns.append(predicted)
        return np.column_stack(columns)

    def _refitted(self, X, y):
        refits = {}
        for name, member in self.members.items():
            try:
                refits[name] = member.refit_frozen(X, y)
            except ValueError as error:
                raise HybridError(f"member {name!r} failed a frozen refit on {len(y)} points: {error}") from error
        return refits

    def fit(self, X, y):
        X, y = self._checked(X, y)
        weighted = self._parts(y.size)
        scale = write_scale(y)
        generator = np.random.default_rng(self.seed)
        folding = KFold(n_splits=self.folds, shuffle=True, random_state=self.seed)

        split_weights, split_scores = [], []
        for _ in range(self.splits):
            # draw the split
            order = generator.permutation(y.size)
            weight_rows, score_rows = np.sort(order[:weighted]), np.sort(order[weighted:])

            # predict each fold from the others, because Kriging and RBF reproduce their own training points
            # and would win the weights on them
            held_out = np.empty((weighted, len(self.members)))
            for train, held in folding.split(weight_rows):
                refits = self._refitted(X[weight_rows[train]], y[weight_rows[train]])
                held_out[held] = self._member_predictions(refits, X[weight_rows[held]])
            weights = simplex_weights(held_out, y[weight_rows], scale[weight_rows])

            # score the weighted prediction on the rest
            refits = self._refitted(X[weight_rows], y[weight_rows])
            predicted = self._member_predictions(refits, X[score_rows]) @ weights
            residuals = (predicted - y[score_rows]) / scale[score_rows]
            split_weights.append(dict(zip(self.members, map(float, weights))))
            split_scores.append(_gcv(residuals, self.dimension))

        # keep the lowest score, the earlier split on a tie
        best = int(np.argmin(split_scores))
        self.split_weights = split_weights
        self.split_scores = split_scores
        self.best_split = best
        self.weights = dict(split_weights[best])
        return self

    def predict(self, X):
        if self.weights is None:
            raise RuntimeError("the hybrid is not fitted")
        X = self._checked(X)
        return self._member_predictions(self.members, X) @ np.array([self.weights[name] for name in self.members])

    def refit_frozen(self, X, y):
        """A copy with every member refitted frozen on X, y and the weights kept."""
        if self.weights is None:
            raise RuntimeError("the hybrid is not fitted")
        X, y = self._checked(X, y)
        copy = Hybrid(self._refitted(X, y), self.splits, self.share, self.folds, self.seed, self.dimension)
        copy.weights = dict(self.weights)
        copy.split_weights = [dict(weights) for weights in self.split_weights]
        copy.split_scores = list(self.split_scores)
        copy.best_split = self.best_split
        return copy

    def refit(self, X, y, frozen=()):
        """A copy whose members are refitted on X, y and whose weights are solved again on X, y alone.

        Members named in frozen keep their hyperparameters (refit_frozen), the others are fitted afresh (refit).
        """
        if self.weights is None:
            raise RuntimeError("the hybrid is not fitted")
        X, y = self._checked(X, y)
        unknown = sorted(set(frozen) - set(self.members))
        if unknown:
            raise HybridError(f"no member named {', '.join(map(repr, unknown))} to refit frozen")

        # check the point count before the members' refits, which cost far more
        self._parts(y.size)

        # refit the members
        members = {}
        for name, member in self.members.items():
            refit = member.refit_frozen if name in frozen else getattr(member, "refit", None)
            if not callable(refit):
                raise HybridError(f"member {name!r} has no refit")
            try:
                members[name] = refit(X, y)
            except ValueError as error:
                raise HybridError(f"member {name!r} failed a refit on {y.size} points: {error}") from error

        # solve the weights again
        return Hybrid(members, self.splits, self.share, self.folds, self.seed, self.dimension).fit(X, y)
