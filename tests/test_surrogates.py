# Surrogate model and model choice checks

import time

import numpy as np

from mocorr.space import response_forward
import pytest
from scipy.stats import qmc

from mocorr.evaluate import judge
from mocorr.space import Axis, Space, response_forward
from mocorr.surrogates import METHODS, RBF, Kriging, ResponseModel, choose_method, score_ratios
from support import Flat

SPACE = Space()

# Slow inputs and light loads, where delays turn negative
SLOW_SPACE = Space((Axis("slew_ps", 1000.0, 2507.4, log=True), Axis("load_ff", 1.0, 3.0, log=True), Axis("vdd", 1.1, 1.3), Axis("temp", -50.0, 135.0)))


def delay_ps(points):
    slew, load, vdd, temp = np.asarray(points).T
    return 9.0 * slew**0.25 * load**0.6 * vdd**-1.5 * (1 + 0.0015 * (temp - 25.0))


def negative_delay_ps(points):
    slew, load, vdd, temp = np.asarray(points).T
    return 4.0 * load**0.8 - 0.012 * slew * (1.2 / vdd) * (1 + 0.001 * (temp - 25.0))


def samples(space, count, seed):
    return space.from_unit(qmc.LatinHypercube(d=space.dimension, seed=seed).random(count))


def held_out(space, count, seed):
    return space.from_unit(np.random.default_rng(seed).random((count, space.dimension)))


@pytest.fixture(scope="module")
def training():
    points = samples(SPACE, 176, seed=1)
    return points, delay_ps(points)


@pytest.fixture(scope="module")
def kriging_model(training):
    points, values = training
    start = time.perf_counter()
    model = ResponseModel("kriging", "delay", SPACE).fit(points, values)
    print(f"Kriging fit on {len(values)} points took {time.perf_counter() - start:.1f} s")
    return model


@pytest.mark.parametrize("method", ["kriging", pytest.param("rbf", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: on the log(vdd - 0.45 V) supply axis and the asinh(d / 20 ps) scale, "
                        "RBF's worst error on this synthetic delay is 6.7 %"))])
def test_fit_smooth_delay(method, training, kriging_model):
    print(f"checking {method} predicts 60 held-out points of a smooth delay within a few %")
    points, values = training
    model = kriging_model if method == "kriging" else ResponseModel("rbf", "delay", SPACE).fit(points, values)
    test_points = held_out(SPACE, 60, seed=7)
    verdict = judge("delay", method, "held-out", model.predict(test_points), delay_ps(test_points))
    print(f"  worst {verdict.worst_rel * 100:.2f} %, mean {verdict.mean_rel * 100:.3f} %")
    assert verdict.worst_rel < 0.05
    assert verdict.mean_rel < 0.01


def test_frozen_kriging(training, kriging_model):
    print("checking a frozen Kriging copy keeps the kernel and refits without a search")
    points, values = training
    fitted = kriging_model.model
    copy = fitted.frozen()
    assert copy.regressor is None
    assert copy.kernel == fitted.regressor.kernel_

    unit = SPACE.to_unit(points)
    start = time.perf_counter()
    copy.fit(unit, response_forward("delay", values))
    print(f"  frozen refit took {time.perf_counter() - start:.3f} s")
    assert copy.regressor.optimizer is None
    assert copy.regressor.kernel_ == fitted.regressor.kernel_
    test_unit = SPACE.to_unit(held_out(SPACE, 20, seed=3))
    assert np.allclose(copy.predict(test_unit), fitted.predict(test_unit), rtol=1e-6, atol=1e-6)

    with pytest.raises(RuntimeError):
        Kriging().frozen()


def test_negative_delays():
    print("checking negative delays are fitted on the asinh scale and judged by the 2 ps floor")
    points = samples(SLOW_SPACE, 176, seed=1)
    values = negative_delay_ps(points)
    assert values.max() < 0
    model = ResponseModel("kriging", "delay", SLOW_SPACE).fit(points, values)
    test_points = held_out(SLOW_SPACE, 60, seed=7)
    verdict = judge("delay", "kriging", "held-out", model.predict(test_points), negative_delay_ps(test_points))
    print(f"  worst {verdict.worst_abs_ps:.2f} ps at {verdict.worst_truth:.2f} ps")
    assert verdict.passes
    assert verdict.worst_abs_ps < 2.0

    with pytest.raises(ValueError):
        ResponseModel("rbf", "slew", SLOW_SPACE).fit(points, values)


@pytest.mark.parametrize("methods", [("rbf", "flat"), ("flat", "rbf")])
def test_choice_picks_better(methods, training, monkeypatch):
    print(f"checking choose_method picks rbf over a flat model, methods {methods}")
    monkeypatch.setitem(METHODS, "flat", lambda seed, *options: Flat())
    points, values = training
    choice = choose_method(points, values, "delay", SPACE, methods=methods)
    print(f"  scores {choice.scores}")
    assert choice.winner == "rbf"
    assert set(choice.scores) == set(choice.worst) == {"rbf", "flat"}
    assert choice.scores["rbf"] < choice.scores["flat"]
    for method in methods:
        assert choice.worst[method] >= choice.scores[method]


@pytest.mark.parametrize("methods", [("rbf", "twin"), ("twin", "rbf")])
def test_choice_tie_goes_to_first(methods, training, monkeypatch):
    print(f"checking a tie goes to the first of {methods}")
    monkeypatch.setitem(METHODS, "twin", lambda seed, *options: RBF())
    points, values = training
    choice = choose_method(points, values, "delay", SPACE, methods=methods)
    assert choice.scores["rbf"] == choice.scores["twin"]
    assert choice.winner == methods[0]


def test_choice_bad_input(training):
    print("checking choose_method refuses NaN, too few points and an empty method list")
    points, values = training
    garbled = values.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        choose_method(points, garbled, "delay", SPACE, methods=("rbf",))
    with pytest.raises(ValueError):
        choose_method(points[:4], values[:4], "delay", SPACE, methods=("rbf",))
    with pytest.raises(ValueError):
        choose_method(points, values, "delay", SPACE, methods=())
    with pytest.raises(ValueError):
        choose_method(points, values, "delay", SPACE, methods=("rbf", "rbf"))


def test_score_ratios_both_orders():
    print("checking the score and worst ratio with unequal ratios in both orders")
    for ratios in ([1.0, 3.0], [3.0, 1.0]):
        score, worst = score_ratios(ratios)
        assert score == pytest.approx(np.sqrt(5.0))
        assert worst == 3.0
    with pytest.raises(ValueError):
        score_ratios([1.0, np.nan])


def test_save_and_load(tmp_path, training):
    print("checking a model saved with joblib predicts the same after loading")
    points, values = training
    model = ResponseModel("rbf", "delay", SPACE).fit(points, values)
    path = model.save(tmp_path / "delay.joblib")
    loaded = ResponseModel.load(path)
    test_points = held_out(SPACE, 10, seed=5)
    assert np.array_equal(loaded.predict(test_points), model.predict(test_points))


def test_load_failures(tmp_path):
    print("checking a missing or garbled model file fails")
    with pytest.raises(FileNotFoundError):
        ResponseModel.load(tmp_path / "missing.joblib")
    garbled = tmp_path / "garbled.joblib"
    garbled.write_bytes(b"not a model")
    with pytest.raises(ValueError, match="can't be read"):
        ResponseModel.load(garbled)


def test_model_misuse(tmp_path, training):
    print("checking unknown names, unfitted use and NaN responses fail")
    points, values = training
    with pytest.raises(ValueError):
        ResponseModel("nomethod", "delay", SPACE)
    with pytest.raises(ValueError):
        ResponseModel("rbf", "nokind", SPACE)
    with pytest.raises(RuntimeError):
        ResponseModel("rbf", "delay", SPACE).predict(points[:2])
    with pytest.raises(RuntimeError):
        ResponseModel("rbf", "delay", SPACE).save(tmp_path / "unfitted.joblib")
    garbled = values.copy()
    garbled[0] = np.nan
    with pytest.raises(ValueError):
        ResponseModel("rbf", "delay", SPACE).fit(points, garbled)
    with pytest.raises(ValueError):
        ResponseModel("rbf", "delay", SPACE).fit(points[:, :3], values)
