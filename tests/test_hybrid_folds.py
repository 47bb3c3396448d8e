# Hybrid cross-validation folds

import numpy as np
import pytest
from scipy.stats import qmc
from sklearn.model_selection import KFold

from mocorr import surrogates
from mocorr.hybrid import HybridError
from mocorr.space import Space
from mocorr.surrogates import HybridModel, ResponseModel, choose_method

SPACE = Space()
METHODS = ("kriging", "rbf", "mars", "hybrid")
MEMBERS = ("kriging", "rbf", "mars")
POINTS = 50
SEED = 0
KINK_PS = 600.0


def kinked_delay_ps(points):
    # a slew term that sets in at 600 ps, as when the input edge outlasts the intrinsic delay
    slew, load, vdd, temp = np.asarray(points).T
    base = 9.0 * slew**0.25 * (load + 3.0)**0.6 * vdd**-1.5 * (1 + 0.0015 * (temp - 25.0))
    return base + 0.3 * np.maximum(0.0, slew - KINK_PS) / vdd


@pytest.fixture(scope="module")
def kinked():
    print(f"\nfitting kriging, rbf, mars and their hybrid on {POINTS} points of a kinked delay")
    points = SPACE.from_unit(qmc.LatinHypercube(d=SPACE.dimension, seed=SEED).random(POINTS))
    values = kinked_delay_ps(points)
    fitted = {method: ResponseModel(method, "delay", SPACE, seed=SEED, restarts=0).fit(points, values)
              for method in MEMBERS}
    members = {method: fitted[method] for method in MEMBERS}
    fitted["hybrid"] = HybridModel(members, "delay", seed=SEED).fit(points, values)
    print(f"  full-data {fitted['hybrid'].describe()}")
    return points, values, fitted


def frozen_choice(points, values, methods, fitted, monkeypatch):
    # score the hybrid the old way, with its full-data weights and member hyperparameters in every fold
    with monkeypatch.context() as patch:
        patch.setattr(surrogates, "FROZEN_IN_FOLDS", ("kriging", "hybrid"))
        return choose_method(points, values, "delay", SPACE, methods=methods, seed=SEED, fitted=fitted)


def text(choice):
    return ", ".join(f"{method} {score:.3f}" for method, score in choice.scores.items())


# Choice on a natural case

@pytest.mark.parametrize("order", [METHODS, METHODS[::-1]], ids=["hybrid-last", "hybrid-first"])
def test_frozen_weights_win_and_fold_fitted_lose(order, kinked, monkeypatch):
    print(f"checking the frozen hybrid wins and the fold-fitted one loses, methods {order}")
    points, values, fitted = kinked
    frozen = frozen_choice(points, values, order, fitted, monkeypatch)
    fold = choose_method(points, values, "delay", SPACE, methods=order, seed=SEED, fitted=fitted)
    print(f"  frozen in folds: {frozen.winner} ({text(frozen)})")
    print(f"  fitted in folds: {fold.winner} ({text(fold)})")
    assert frozen.winner == "hybrid"
    assert fold.winner != "hybrid"
    assert fold.scores["hybrid"] > frozen.scores["hybrid"]

    # only the hybrid is scored differently
    for method in MEMBERS:
        assert fold.scores[method] == frozen.scores[method]


def test_fold_members_and_weights_fitted_again(kinked, monkeypatch):
    print("checking each fold refits the hybrid's members and solves its weights again")
    points, values, fitted = kinked
    full = fitted["hybrid"]
    copies = []
    original = HybridModel.refit

    def spy(self, X, y):
        copy = original(self, X, y)
        copies.append((len(y), copy))
        return copy

    def refuse(self, X, y):
        raise AssertionError("the hybrid's folds used refit_frozen")

    monkeypatch.setattr(HybridModel, "refit", spy)
    monkeypatch.setattr(HybridModel, "refit_frozen", refuse)
    choose_method(points, values, "delay", SPACE, methods=("hybrid",), seed=SEED, fitted=fitted)
    sizes = [len(train) for train, _ in KFold(n_splits=5, shuffle=True, random_state=SEED).split(points)]
    assert [size for size, _ in copies] == sizes

    # Kriging keeps its kernel, RBF and MARS are fitted afresh with their own transforms
    full_basis = full.members["mars"].model.basis
    for fold, (size, copy) in enumerate(copies, start=1):
        print(f"  fold {fold}, {size} points: {copy.describe()}")
        kriging, rbf, mars = (copy.members[method] for method in MEMBERS)
        assert kriging.model.regressor.kernel_ == full.members["kriging"].model.regressor.kernel_
        assert kriging.model.regressor.optimizer is None
        assert kriging.model.regressor.X_train_.shape[0] == size
        assert rbf.model.interpolator.y.shape[0] == size
        assert mars.model._fixed is None and mars.model.backward_gcv
        for method in MEMBERS:
            assert copy.members[method].transform == full.members[method].transform
            assert copy.members[method] is not full.members[method]
        assert sum(copy.weights.values()) == pytest.approx(1.0, abs=1e-12)
    assert any(copy.members["mars"].model.basis != full_basis for _, copy in copies)
    assert any(copy.weights != full.weights for _, copy in copies)


# Rows seen inside a fold

class Logged:
    """The true response plus a fixed error per row; logs the rows it was fitted on and those it predicts, and
    fails a fresh refit on fewer than fail_below points."""

    def __init__(self, method, error, log, rows=None, fail_below=0):
        self.method = method
        self.error = np.asarray(error, dtype=float)
        self.log = log
        self.rows = frozenset(range(self.error.size)) if rows is None else rows
        self.fail_below = fail_below

    def predict(self, X):
        rows = row_ids(X)
        self.log.append(("predict", self.method, self.rows, frozenset(rows.tolist())))
        return truth(X) + self.error[rows]

    def _copy(self, how, X):
        rows = frozenset(row_ids(X).tolist())
        self.log.append((how, self.method, self.rows, rows))
        if how == "refit" and len(rows) < self.fail_below:
            raise ValueError(f"{len(rows)} points are too few for this member")
        return Logged(self.method, self.error, self.log, rows, self.fail_below)

    def refit_frozen(self, X, y):
        return self._copy("frozen", X)

    def refit(self, X, y):
        return self._copy("refit", X)


class FrozenOnly(Logged):
    """A member that can only be refitted frozen."""

    refit = None


def row_ids(X):
    return np.rint(np.asarray(X)[:, 0]).astype(int)


def truth(X):
    X = np.asarray(X, dtype=float)
    return 10.0 * np.exp(4.6 * X[:, 1]) * (1.0 + 0.1 * X[:, 2] * X[:, 3])


def logged_case(count, seed=3, fail_below=0, kind=Logged):
    generator = np.random.default_rng(seed)
    X = np.column_stack([np.arange(count, dtype=float), generator.uniform(size=(count, 3))])
    errors = [scale * generator.standard_normal(count) for scale in (1.0, 2.0, 3.0)]
    log = []
    members = {method: Logged(method, error, log) for method, error in zip(MEMBERS[:2], errors)}
    members["mars"] = kind("mars", errors[2], log, fail_below=fail_below)
    model = HybridModel(members, "delay", seed=seed).fit(X, truth(X))
    log.clear()
    return X, truth(X), model, log


def test_fold_sees_only_its_training_rows():
    print("checking every fit and prediction inside a fold stays on its training rows until the last prediction")
    count, seed = 60, 3
    X, y, model, log = logged_case(count, seed)
    choose_method(X, y, "delay", None, methods=("hybrid",), seed=seed, fitted={"hybrid": model})
    every = frozenset(range(count))
    splits = list(KFold(n_splits=5, shuffle=True, random_state=seed).split(X))

    # cut the log where a member fitted on every row is refitted, three times a fold
    starts = [index for index, entry in enumerate(log) if entry[0] != "predict" and entry[2] == every]
    assert len(starts) == 3 * len(splits)
    bounds = starts[::3] + [len(log)]
    for fold, (train, test) in enumerate(splits):
        train, test = frozenset(train.tolist()), frozenset(test.tolist())
        entries = log[bounds[fold]:bounds[fold + 1]]
        print(f"  fold {fold + 1}: {len(entries)} fits and predictions")

        # Kriging keeps its hyperparameters, the others are fitted afresh
        assert [(how, method) for how, method, _, _ in entries[:3]] == [
            ("frozen", "kriging"), ("refit", "rbf"), ("refit", "mars")]
        assert all(rows == train for _, _, _, rows in entries[:3])

        # the weights are solved inside the training rows, with frozen refits as in a full fit
        inside = entries[3:-3]
        assert inside
        for how, _, fitted, rows in inside:
            assert how in ("frozen", "predict")
            assert fitted <= train and rows < train
            if how == "predict":
                assert not fitted & rows

        # the fold's own rows are predicted last, by the members fitted on the training rows
        assert [(how, fitted, rows) for how, _, fitted, rows in entries[-3:]] == [("predict", train, test)] * 3


# Failures inside a fold

def test_member_failing_in_a_fold_is_named():
    print("checking a member that fails its refit in a fold names the method, fold and member")
    X, y, model, _ = logged_case(60, fail_below=60)
    with pytest.raises(ValueError, match=r"cross-validation of hybrid, fold 1 of 5: member 'mars' failed a refit "
                                         r"on 48 points: 48 points are too few") as caught:
        choose_method(X, y, "delay", None, methods=("hybrid",), seed=3, fitted={"hybrid": model})
    print(f"  {caught.value}")


def test_member_without_refit_is_named():
    print("checking a member with no fresh refit is named when a fold needs one")
    X, y, model, _ = logged_case(60, kind=FrozenOnly)
    with pytest.raises(ValueError, match="fold 1 of 5: member 'mars' has no refit"):
        choose_method(X, y, "delay", None, methods=("hybrid",), seed=3, fitted={"hybrid": model})


def test_fold_point_limit():
    print("checking the fewest points whose every fold can solve the hybrid's weights, just inside and just past")

    # 42 points leave 33 or more a fold and 25 of them for the weights; 41 leave 32 in the first fold and 24
    X, y, model, _ = logged_case(42)
    choice = choose_method(X, y, "delay", None, methods=("hybrid",), seed=3, fitted={"hybrid": model})
    print(f"  42 points: score {choice.scores['hybrid']:.4f}")
    X, y, model, _ = logged_case(41)
    with pytest.raises(ValueError, match="hybrid, fold 1 of 5: 32 points give 24 for the weights"):
        choose_method(X, y, "delay", None, methods=("hybrid",), seed=3, fitted={"hybrid": model})


def test_refit_bad_input():
    print("checking a refit of an unfitted hybrid, on garbled points or with an unknown frozen member fails")
    X, y, model, _ = logged_case(60)
    with pytest.raises(RuntimeError, match="not fitted"):
        HybridModel(model.members, "delay").refit(X, y)
    garbled = y.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model.refit(X, garbled)
    with pytest.raises(ValueError, match="60 points against 59"):
        model.refit(X, y[:-1])
    with pytest.raises(HybridError, match="points by 4 axes"):
        model.refit(X[:, :3], y)
    with pytest.raises(HybridError, match="no member named 'mars-friedman'"):
        model.hybrid.refit(X, y, frozen=("kriging", "mars-friedman"))
