# Surrogate models of cell responses

import functools
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np
from scipy.interpolate import RBFInterpolator
from scipy.optimize import minimize
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from sklearn.model_selection import KFold

from .blas import one_thread
from .evaluate import WRITE_ABS_PS, WRITE_REL, bound_ratio
from .hybrid import Hybrid
from .mars import MARS
from .space import Transform, response_forward, response_inverse

MARS_DEFAULTS = {"pairs": 9, "least_improvement": 1e-4, "knots": 40}


def _checked_inputs(X, y=None):
    X = np.atleast_2d(np.asarray(X, dtype=float))
    if not np.all(np.isfinite(X)):
        raise ValueError("an input point is NaN or infinite")
    if y is None:
        return X
    y = np.asarray(y, dtype=float).ravel()
    if y.size != X.shape[0]:
        raise ValueError(f"{X.shape[0]} points against {y.size} responses")
    if not np.all(np.isfinite(y)):
        raise ValueError("a response is NaN or infinite")
    return X, y


def bounded_descent(objective, initial, bounds, tolerance=None):
    """L-BFGS-B on the negative log marginal likelihood, stopping at a relative change of tolerance."""
    options = {} if tolerance is None else {"ftol": tolerance}
    result = minimize(objective, initial, method="L-BFGS-B", jac=True, bounds=bounds, options=options)
    return result.x, result.fun


class Kriging:
    """Gaussian process with an anisotropic Matern 5/2 kernel and a small noise term."""

    def __init__(self, restarts=3, random_state=0, start=None, tolerance=None):
        self.restarts = restarts
        self.random_state = random_state
        self.start = start
        self.tolerance = tolerance
        self.kernel = None
        self.regressor = None

    def _default_kernel(self, dimension):
        return ConstantKernel(1.0, (1e-3, 1e5)) * Matern(
            length_scale=np.ones(dimension), length_scale_bounds=(1e-2, 1e3), nu=2.5
        ) + WhiteKernel(noise_level=1e-6, noise_level_bounds=(1e-10, 1e-2))

    def fit(self, X_unit, y):
        X_unit, y = _checked_inputs(X_unit, y)
        frozen = self.kernel is not None
        initial = self.start if self.start is not None else self._default_kernel(X_unit.shape[1])
        self.regressor = GaussianProcessRegressor(
            kernel=self.kernel if frozen else initial,
            optimizer=None if frozen else functools.partial(bounded_descent, tolerance=self.tolerance),
            normalize_y=True,
            n_restarts_optimizer=0 if frozen else self.restarts,
            random_state=self.random_state,
        )

        # Silence the optimizer's convergence warnings, because clean simulations drive the noise term
        # to its floor. Keep BLAS on one thread, because threads made 176-point fits three times slower
        # on a loaded machine.
        with warnings.catch_warnings(), one_thread():
            warnings.simplefilter("ignore", ConvergenceWarning)
            self.regressor.fit(X_unit, y)
        return self

    def predict(self, X_unit):
        if self.regressor is None:
            raise RuntimeError("the Kriging model is not fitted")
        return self.regressor.predict(_checked_inputs(X_unit))

    def frozen(self):
        # Keep the fitted hyperparameters, so a refit is one factorisation and no search
        if self.regressor is None:
            raise RuntimeError("fit the Kriging model before freezing its kernel")
        copy = Kriging(restarts=0, random_state=self.random_state)
        copy.kernel = self.regressor.kernel_
        return copy


class RBF:
    """Thin-plate spline radial basis interpolation with a linear tail."""

    def __init__(self, smoothing=0.0):
        self.smoothing = smoothing
        self.interpolator = None

    def fit(self, X_unit, y):
        X_unit, y = _checked_inputs(X_unit, y)
        self.interpolator = RBFInterpolator(X_unit, y, kernel="thin_plate_spline", degree=1, smoothing=self.smoothing)
        return self

    def predict(self, X_unit):
        if self.interpolator is None:
            raise RuntimeError("the RBF model is not fitted")
        return self.interpolator(_checked_inputs(X_unit))


def _kriging(seed, restarts=3, start=None, tolerance=None, settings=None):
    return Kriging(restarts=restarts, random_state=seed, start=start, tolerance=tolerance)


def _rbf(seed, restarts=3, start=None, tolerance=None, settings=None):
    return RBF()


def _mars(penalty):
    def build(seed, restarts=3, start=None, tolerance=None, settings=None):
        options = {**MARS_DEFAULTS, **((settings or {}).get("mars") or {})}
        return MARS(max_pairs=options["pairs"], least_improvement=options["least_improvement"], penalty=penalty,
                    knots=options["knots"])
    return build


# Factories by method name; each takes the seed, the optimizer restarts, a fitted model to start
# from, the optimizer's stopping tolerance and the study's method settings, and returns an unfitted model
METHODS = {"kriging": _kriging, "rbf": _rbf, "mars": _mars("dimension"), "mars-friedman": _mars("friedman")}

# Methods whose cross-validation folds reuse the full fit's hyperparameters, because a fresh search
# costs seconds; the others refit from scratch in every fold. The hybrid refits its members by the same
# rule and solves its weights again in every fold.
FROZEN_IN_FOLDS = ("kriging",)


class ResponseModel:
    """One response over physical inputs, fitted on the transformed scale of its kind."""

    def __init__(self, method, kind, space=None, seed=0, transform=None, restarts=3, tolerance=None, settings=None):
        if method not in METHODS:
            raise ValueError(f"unknown surrogate method {method!r}; known: {', '.join(METHODS)}")
        response_forward(kind, [1.0])
        if space is not None and transform is not None:
            raise ValueError("give a space or a transform, not both")
        self.method = method
        self.kind = kind
        self.transform = transform if transform is not None else Transform()
        self.space = space if space is not None else self.transform.space()
        self.seed = seed
        self.restarts = restarts
        self.tolerance = tolerance
        self.settings = settings
        self.model = None

    @property
    def scale_ps(self):
        return self.transform.delay_scale_ps

    def describe(self):
        return self.transform.text(self.kind)

    def fit(self, X_phys, y_phys, start=None):
        """Fit on physical points; a fitted model of the same method may give the optimizer's first start."""
        X_phys, y_phys = _checked_inputs(X_phys, y_phys)
        initial = None
        if start is not None:
            if start.method != self.method or start.model is None:
                raise ValueError(f"a {self.method} fit can't start from an unfitted or {start.method} model")
            initial = getattr(start.model, "regressor", None)
            initial = initial.kernel_ if initial is not None else None
        model = METHODS[self.method](self.seed, self.restarts, initial, self.tolerance, self.settings)
        model.fit(self.space.to_unit(X_phys), response_forward(self.kind, y_phys, self.scale_ps))
        self.model = model
        return self

    def predict(self, X_phys):
        if self.model is None:
            raise RuntimeError(f"the {self.method} model of this {self.kind} response is not fitted")
        unit = self.space.to_unit(_checked_inputs(X_phys))
        return response_inverse(self.kind, self.model.predict(unit), self.scale_ps)

    def refit_frozen(self, X_phys, y_phys):
        """A copy fitted on other points with this model's hyperparameters (a Kriging kernel, a MARS basis)."""
        if self.model is None:
            raise RuntimeError(f"the {self.method} model of this {self.kind} response is not fitted")
        return self._refit(X_phys, y_phys, self.model.frozen() if hasattr(self.model, "frozen") else None)

    def refit(self, X_phys, y_phys):
        """A copy fitted afresh on other points, with this model's transform and settings."""
        return self._refit(X_phys, y_phys, None)

    def _refit(self, X_phys, y_phys, model):
        copy = ResponseModel(self.method, self.kind, self.space, self.seed, restarts=self.restarts,
                             settings=self.settings)
        copy.transform = self.transform
        X_phys, y_phys = _checked_inputs(X_phys, y_phys)
        if model is None:
            model = METHODS[self.method](self.seed, self.restarts, None, None, self.settings)
        model.fit(self.space.to_unit(X_phys), response_forward(self.kind, y_phys, self.scale_ps))
        copy.model = model
        return copy

    def save(self, path):
        if self.model is None:
            raise RuntimeError("an unfitted model can't be saved")
        joblib.dump(self, path)
        return Path(path)

    @staticmethod
    def load(path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no surrogate model file at {path}")
        try:
            loaded = joblib.load(path)
        except Exception as error:
            raise ValueError(f"{path} can't be read as a surrogate model: {error}") from error
        if isinstance(loaded, HybridModel) and loaded.hybrid is not None:
            return loaded
        if not isinstance(loaded, ResponseModel) or loaded.model is None:
            raise ValueError(f"{path} holds no fitted surrogate model")
        if not isinstance(getattr(loaded, "transform", None), Transform):
            raise ValueError(f"{path} was fitted without a recorded transform; run the fit stage again")
        return loaded


class HybridModel:
    """Weighted sum of fitted member models, with weights from out-of-fold predictions."""

    method = "hybrid"

    def __init__(self, members, kind, seed=0, dimension=4):
        self.members = dict(members)
        self.kind = kind
        self.seed = seed
        self.dimension = dimension
        self.hybrid = None

    def fit(self, X_phys, y_phys):
        X_phys, y_phys = _checked_inputs(X_phys, y_phys)
        self.hybrid = Hybrid(self.members, seed=self.seed, dimension=self.dimension).fit(X_phys, y_phys)
        return self

    @property
    def weights(self):
        if self.hybrid is None:
            raise RuntimeError("the hybrid is not fitted")
        return self.hybrid.weights

    def describe(self):
        return "weights " + ", ".join(f"{name} {weight:.2f}" for name, weight in self.weights.items())

    def predict(self, X_phys):
        if self.hybrid is None:
            raise RuntimeError(f"the hybrid model of this {self.kind} response is not fitted")
        return self.hybrid.predict(_checked_inputs(X_phys))

    def refit_frozen(self, X_phys, y_phys):
        """A copy whose members are refitted frozen on other points, with the weights kept."""
        if self.hybrid is None:
            raise RuntimeError(f"the hybrid model of this {self.kind} response is not fitted")
        copy = HybridModel({}, self.kind, self.seed, self.dimension)
        copy.hybrid = self.hybrid.refit_frozen(*_checked_inputs(X_phys, y_phys))
        copy.members = dict(copy.hybrid.members)
        return copy

    def refit(self, X_phys, y_phys):
        """A copy with its members refitted on other points and its weights solved again there alone.

        Members of a method in FROZEN_IN_FOLDS keep their hyperparameters, so they are scored as that method is.
        """
        if self.hybrid is None:
            raise RuntimeError(f"the hybrid model of this {self.kind} response is not fitted")
        frozen = [name for name, member in self.members.items() if member.method in FROZEN_IN_FOLDS]
        copy = HybridModel({}, self.kind, self.seed, self.dimension)
        copy.hybrid = self.hybrid.refit(*_checked_inputs(X_phys, y_phys), frozen=frozen)
        copy.members = dict(copy.hybrid.members)
        return copy

    def save(self, path):
        if self.hybrid is None:
            raise RuntimeError("an unfitted model can't be saved")
        joblib.dump(self, path)
        return Path(path)


@dataclass(frozen=True)
class Choice:
    winner: str
    scores: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    folds: int = 5
    seed: int = 0


def score_ratios(ratios):
    ratios = np.asarray(ratios, dtype=float).ravel()
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("cross-validation ratios must be present and finite")
    return float(np.sqrt(np.mean(ratios**2))), float(np.max(ratios))


def choose_method(X, y, kind, space, methods=("kriging", "rbf"), folds=5, seed=0, fitted=None, settings=None):
    """Cross-validate each method on the training points; with fitted models, Kriging's folds reuse its kernel
    and the hybrid's folds refit its members and solve its weights again."""
    X, y = _checked_inputs(X, y)
    methods = tuple(methods)
    if not methods:
        raise ValueError("no surrogate methods to choose from")
    if len(set(methods)) != len(methods):
        raise ValueError(f"a method is listed twice in {methods}")
    if y.size < folds:
        raise ValueError(f"{y.size} training points are too few for {folds}-fold cross-validation")

    # split once so every method sees the same folds
    splits = list(KFold(n_splits=folds, shuffle=True, random_state=seed).split(X))

    scores, worst = {}, {}
    for method in methods:
        predicted = np.empty_like(y)
        for number, (train, test) in enumerate(splits, start=1):
            try:
                if fitted and method in fitted:
                    model = (fitted[method].refit_frozen(X[train], y[train]) if method in FROZEN_IN_FOLDS else
                             fitted[method].refit(X[train], y[train]))
                else:
                    model = ResponseModel(method, kind, space, seed, settings=settings).fit(X[train], y[train])
                predicted[test] = model.predict(X[test])
            except ValueError as error:
                raise ValueError(f"cross-validation of {method}, fold {number} of {folds}: {error}") from error
        try:
            ratios = bound_ratio(predicted, y, WRITE_REL, WRITE_ABS_PS)
        except ValueError as error:
            raise ValueError(f"cross-validation of {method}: {error}") from None
        scores[method], worst[method] = score_ratios(ratios)

    # pick the lowest score, the earlier method on a tie
    winner = methods[0]
    for method in methods[1:]:
        if scores[method] < scores[winner]:
            winner = method
    return Choice(winner=winner, scores=scores, worst=worst, folds=folds, seed=seed)
