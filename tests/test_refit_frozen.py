# Frozen refits and the model choice that reuses them

import time

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr.surrogates import METHODS, ResponseModel, choose_method
from mocorr.space import Space, Transform
from support import Flat

SPACE = Space()
POINTS = 60


def delay_ps(points):
    slew, load, vdd, temp = np.asarray(points).T
    return 9.0 * slew**0.25 * load**0.6 * vdd**-1.5 * (1 + 0.0015 * (temp - 25.0))


def samples(count, seed):
    return SPACE.from_unit(qmc.LatinHypercube(d=SPACE.dimension, seed=seed).random(count))


@pytest.fixture(scope="module")
def training():
    points = samples(POINTS, seed=2)
    return points, delay_ps(points)


@pytest.fixture(scope="module")
def fitted(training):
    points, values = training
    models = {}
    for method in ("kriging", "rbf"):
        start = time.perf_counter()
        models[method] = ResponseModel(method, "delay", SPACE, seed=4).fit(points, values)
        print(f"{method} fit on {POINTS} points took {time.perf_counter() - start:.2f} s")
    return models


@pytest.mark.parametrize("method", ["kriging", "rbf"])
def test_same_points_same_prediction(method, training, fitted):
    print(f"checking a frozen {method} refit on the training points predicts as the original")
    points, values = training
    copy = fitted[method].refit_frozen(points, values)
    assert copy is not fitted[method] and copy.model is not fitted[method].model
    assert (copy.method, copy.kind, copy.seed) == (method, "delay", 4)
    held = samples(40, seed=9)
    difference = np.abs(copy.predict(held) - fitted[method].predict(held))
    print(f"  largest difference {difference.max():.2e} ps")
    assert difference.max() <= 1e-6


def test_other_points_keep_kernel(training, fitted):
    print("checking a frozen Kriging refit on other points keeps the kernel and leaves the original alone")
    points, values = training
    original = fitted["kriging"]
    held = samples(40, seed=9)
    before = original.predict(held)

    subset = np.arange(POINTS) % 5 != 0
    start = time.perf_counter()
    copy = original.refit_frozen(points[subset], values[subset])
    print(f"  refit on {subset.sum()} points took {time.perf_counter() - start:.3f} s")
    assert copy.model.regressor.optimizer is None
    assert copy.model.regressor.kernel_ == original.model.regressor.kernel_
    assert copy.model.regressor.X_train_.shape[0] == subset.sum()

    # the copy predicts differently, the original as before
    assert not np.allclose(copy.predict(held), before, rtol=1e-9, atol=0)
    np.testing.assert_array_equal(original.predict(held), before)


def test_mars_refit_draws_new_basis(training):
    print("checking a MARS refit draws its own basis with the model's settings and transform, and a frozen one does not")
    points, values = training
    settings = {"mars": {"pairs": 4, "least_improvement": 1e-4, "knots": 20}}
    transform = Transform(load_shift_ff=4.0)
    original = ResponseModel("mars", "delay", seed=4, transform=transform, settings=settings).fit(points, values)
    subset = np.arange(POINTS) % 5 != 0
    fresh = original.refit(points[subset], values[subset])
    frozen = original.refit_frozen(points[subset], values[subset])
    print(f"  {len(original.model.basis)} terms on every point, {len(fresh.model.basis)} refitted on {subset.sum()}")
    for copy in (fresh, frozen):
        assert copy.transform == transform and copy.settings == settings
        assert (copy.model.max_pairs, copy.model.knots) == (4, 20)
    assert fresh.model._fixed is None and fresh.model.backward_gcv
    assert fresh.model.basis != original.model.basis
    assert frozen.model.basis == original.model.basis and frozen.model.backward_gcv == []


def test_refit_bad_input(training, fitted):
    print("checking a refit of an unfitted model or on garbled points fails")
    points, values = training
    with pytest.raises(RuntimeError):
        ResponseModel("kriging", "delay", SPACE).refit_frozen(points, values)
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        fitted["kriging"].refit_frozen(points, garbled)
    with pytest.raises(ValueError):
        fitted["kriging"].refit_frozen(points, values[:-1])
    with pytest.raises(ValueError):
        fitted["rbf"].refit_frozen(points[:, :3], values)


@pytest.mark.parametrize("methods", [("kriging", "flat"), ("flat", "kriging")])
def test_choice_with_fitted(methods, training, fitted, monkeypatch):
    print(f"checking choose_method picks the same winner with and without fitted models, methods {methods}")
    monkeypatch.setitem(METHODS, "flat", lambda seed, *options: Flat())
    points, values = training
    models = {method: fitted[method] if method in fitted else
              ResponseModel(method, "delay", SPACE, seed=4).fit(points, values) for method in methods}
    plain = choose_method(points, values, "delay", SPACE, methods=methods, seed=4)
    reused = choose_method(points, values, "delay", SPACE, methods=methods, seed=4, fitted=models)
    print(f"  without fitted models {plain.scores}, with them {reused.scores}")
    assert plain.winner == reused.winner == "kriging"
    for choice in (plain, reused):
        assert choice.scores["kriging"] < choice.scores["flat"]

    # the flat model has no kernel, so its folds are the same either way
    assert reused.scores["flat"] == plain.scores["flat"]


@pytest.mark.parametrize("methods", [("rbf", "flat"), ("flat", "rbf")])
def test_choice_partly_fitted(methods, training, fitted, monkeypatch):
    print(f"checking fitted models for only some methods, methods {methods}")
    monkeypatch.setitem(METHODS, "flat", lambda seed, *options: Flat())
    points, values = training
    plain = choose_method(points, values, "delay", SPACE, methods=methods, seed=4)
    reused = choose_method(points, values, "delay", SPACE, methods=methods, seed=4, fitted={"rbf": fitted["rbf"]})
    assert plain.winner == reused.winner == "rbf"
    assert reused.scores == pytest.approx(plain.scores, rel=1e-9)
