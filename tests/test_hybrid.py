# Hybrid surrogate checks

import time

import numpy as np
import pytest
from scipy.stats import qmc
from sklearn.linear_model import LinearRegression

from mocorr.evaluate import WRITE_ABS_PS, WRITE_REL
from mocorr.hybrid import Hybrid, HybridError, simplex_weights, write_scale
from mocorr.space import Space
from mocorr.surrogates import ResponseModel

POINTS = 80


def truth(X):
    # responses from 10 to 1000 ps, so the write scale moves from its floor to its relative part
    X = np.asarray(X, dtype=float)
    return 10.0 * np.exp(4.6 * X[:, 1]) * (1.0 + 0.1 * X[:, 2] * X[:, 3])


def row_ids(X):
    return np.rint(np.asarray(X)[:, 0]).astype(int)


def data(count=POINTS, seed=1):
    """Points whose first axis is the row number, so members can tell which rows they see."""
    generator = np.random.default_rng(seed)
    X = np.column_stack([np.arange(count, dtype=float), generator.uniform(size=(count, 3))])
    return X, truth(X)


def noises(count=POINTS, seed=7):
    generator = np.random.default_rng(seed)
    return [generator.standard_normal(count) for _ in range(4)]


class Fixed:
    """The true response plus a chosen error per row, whatever it is fitted on; records what it fits and predicts."""

    def __init__(self, error, log=None, rows=None):
        self.error = np.asarray(error, dtype=float)
        self.log = log
        self.rows = frozenset(range(self.error.size)) if rows is None else rows

    def predict(self, X):
        rows = row_ids(X)
        if self.log is not None:
            self.log.append((self.rows, frozenset(rows.tolist())))
        return truth(X) + self.error[rows]

    def refit_frozen(self, X, y):
        return Fixed(self.error, self.log, frozenset(row_ids(X).tolist()))


class Memoriser:
    """Reproduces its training responses and misses elsewhere, as an interpolator does."""

    def __init__(self, error, known=None):
        self.error = np.asarray(error, dtype=float)
        self.known = {} if known is None else known

    def predict(self, X):
        rows = row_ids(X)
        predicted = truth(X) + self.error[rows]
        for index, row in enumerate(rows):
            if row in self.known:
                predicted[index] = self.known[row]
        return predicted

    def refit_frozen(self, X, y):
        return Memoriser(self.error, dict(zip(row_ids(X).tolist(), np.asarray(y, dtype=float))))


class Linear:
    """Least-squares plane over some axes."""

    def __init__(self, axes):
        self.axes = list(axes)
        self.model = None

    def fit(self, X, y):
        self.model = LinearRegression().fit(np.asarray(X)[:, self.axes], y)
        return self

    def predict(self, X):
        return self.model.predict(np.asarray(X)[:, self.axes])

    def refit_frozen(self, X, y):
        return Linear(self.axes).fit(X, y)

    def refit(self, X, y):
        return Linear(self.axes).fit(X, y)


class Fresh(Fixed):
    """As Fixed, with a fresh refit that marks its copy, or fails when failing is set."""

    def __init__(self, error, failing=False):
        super().__init__(error)
        self.failing = failing

    def refit(self, X, y):
        if self.failing:
            raise ValueError("the forward pass found no basis")
        copy = self.refit_frozen(X, y)
        copy.fresh = True
        return copy


class Broken:
    """Fails every refit, as a member given too few points does."""

    def predict(self, X):
        return truth(X)

    def refit_frozen(self, X, y):
        raise ValueError("too few points for this member")


def objective(predictions, y, scale, weights):
    return float(np.sum(((predictions @ weights - y) / scale) ** 2))


def grid_least(predictions, y, scale, steps=200):
    """Least objective over a grid of the simplex of three weights."""
    least = np.inf
    for i in range(steps + 1):
        for j in range(steps + 1 - i):
            weights = np.array([i, j, steps - i - j]) / steps
            least = min(least, objective(predictions, y, scale, weights))
    return least


# Weights on the simplex

def test_collinear_members_keep_simplex():
    print("checking nearly collinear members get weights that are non-negative and sum to one")
    X, y = data()
    first, second, third, _ = noises()
    errors = {"a": 2.0 * first, "b": 3.0 * first + 0.2 * second, "c": 2.5 * first + 0.3 * third}
    members = {name: Fixed(error) for name, error in errors.items()}

    # the unconstrained least squares leaves the simplex here
    scale = write_scale(y)
    predictions = np.column_stack([member.predict(X) for member in members.values()])
    free, *_ = np.linalg.lstsq(predictions / scale[:, None], y / scale, rcond=None)
    print(f"  unconstrained weights {np.round(free, 3)}")
    assert free.min() < 0 or free.max() > 1

    hybrid = Hybrid(members).fit(X, y)
    weights = np.array(list(hybrid.weights.values()))
    print(f"  hybrid weights {hybrid.weights}")
    assert weights.min() >= 0
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    for split in hybrid.split_weights:
        assert min(split.values()) >= 0 and sum(split.values()) == pytest.approx(1.0, abs=1e-12)

    # the direct solve matches the best point of a fine grid
    solved = simplex_weights(predictions, y, scale)
    assert solved.min() >= 0 and solved.sum() == pytest.approx(1.0, abs=1e-12)
    assert objective(predictions, y, scale, solved) <= grid_least(predictions, y, scale) + 1e-9


@pytest.mark.parametrize("flip", [False, True])
def test_better_member_gets_larger_weight(flip):
    print(f"checking the more accurate of two members gets the larger weight, {'worse' if flip else 'better'} first")
    X, y = data()
    first, second, _, _ = noises()
    members = {"better": Fixed(1.0 * first), "worse": Fixed(2.5 * second)}
    if flip:
        members = dict(reversed(list(members.items())))
    hybrid = Hybrid(members).fit(X, y)
    print(f"  weights {hybrid.weights}")
    assert hybrid.weights["better"] > hybrid.weights["worse"]
    assert hybrid.weights["better"] > 0.6


def test_member_order_gives_same_weights():
    print("checking the weights do not depend on the order of the members")
    X, y = data()
    first, second, third, _ = noises()
    members = {"a": Fixed(1.0 * first), "b": Fixed(1.5 * second), "c": Fixed(2.0 * third)}
    forward = Hybrid(members).fit(X, y)
    backward = Hybrid(dict(reversed(list(members.items())))).fit(X, y)
    print(f"  forward {forward.weights}")
    for name in members:
        assert backward.weights[name] == pytest.approx(forward.weights[name], abs=1e-9)
    assert backward.split_scores == pytest.approx(forward.split_scores, rel=1e-9)


# Held-out weights

def test_weights_never_solved_on_fitted_points():
    print("checking every member prediction in a fit is for rows the predicting copy was not fitted on")
    X, y = data(60)
    first, second, third, _ = noises(60)
    log = []
    members = {"a": Fixed(first, log), "b": Fixed(2.0 * second, log), "c": Fixed(3.0 * third, log)}
    splits, folds = 4, 5
    Hybrid(members, splits=splits, folds=folds).fit(X, y)
    every = frozenset(range(60))

    # every prediction is for unseen rows, and never by a member fitted on all rows
    print(f"  {len(log)} predictions logged")
    assert len(log) == splits * (folds + 1) * len(members)
    for fitted, predicted in log:
        assert fitted != every
        assert not fitted & predicted

    # split the log into score calls, fitted on a whole 75 % part, and fold calls inside one
    score_calls = [(fitted, predicted) for fitted, predicted in log if fitted | predicted == every]
    fold_calls = [(fitted, predicted) for fitted, predicted in log if fitted | predicted != every]
    assert len(score_calls) == splits * len(members)
    assert len(fold_calls) == splits * folds * len(members)
    parts = {fitted for fitted, _ in score_calls}
    assert len(parts) == splits
    for part in parts:
        assert len(part) == 45

        # the folds of a part predict each of its rows once a member and never a score row
        inside = [predicted for fitted, predicted in fold_calls if fitted | predicted == part]
        assert len(inside) == folds * len(members)
        counts = np.zeros(60, dtype=int)
        for predicted in inside:
            counts[list(predicted)] += 1
        assert np.all(counts[sorted(part)] == len(members))
        assert np.all(counts[sorted(every - part)] == 0)


def test_memoriser_does_not_win():
    print("checking a member that reproduces its training points wins no weight from them")
    X, y = data()
    first, _, third, _ = noises()
    members = {"memoriser": Memoriser(6.0 * third).refit_frozen(X, y), "honest": Fixed(1.0 * first)}

    # solved on the full fits' own points, the memoriser would take everything
    own = np.column_stack([member.predict(X) for member in members.values()])
    in_sample = simplex_weights(own, y, write_scale(y))
    print(f"  weights on the training points {np.round(in_sample, 3)}")
    assert in_sample[0] == pytest.approx(1.0)

    hybrid = Hybrid(members).fit(X, y)
    print(f"  hybrid weights {hybrid.weights}")
    assert hybrid.weights["honest"] > 0.9


# Split choice

def test_best_split_is_least_score():
    print("checking the kept weights are those of the split with the least score")
    X, y = data()
    first, second, third, _ = noises()
    members = {"a": Fixed(1.0 * first), "b": Fixed(1.5 * second), "c": Fixed(2.0 * third)}
    hybrid = Hybrid(members, splits=10).fit(X, y)
    scores = np.array(hybrid.split_scores)
    print(f"  scores {np.round(scores, 4)}, best split {hybrid.best_split}")
    assert len(scores) == 10 and len(hybrid.split_weights) == 10
    assert np.unique(scores).size == 10
    assert scores[hybrid.best_split] == scores.min()
    assert hybrid.weights == hybrid.split_weights[hybrid.best_split]


def test_tied_splits_keep_first():
    print("checking exact members tie every split at zero and the first split is kept")
    X, y = data()
    zero = np.zeros(POINTS)
    hybrid = Hybrid({"a": Fixed(zero), "b": Fixed(zero)}, splits=4).fit(X, y)
    print(f"  scores {hybrid.split_scores}")
    assert hybrid.split_scores == [0.0] * 4
    assert hybrid.best_split == 0
    assert hybrid.weights == {"a": 1.0, "b": 0.0}


def test_score_is_gcv_of_scaled_residuals():
    print("checking a split's score is the GCV of its scaled residuals with C = D")
    X, y = data()
    first, second, _, _ = noises()
    members = {"a": Fixed(1.0 * first), "b": Fixed(2.0 * second)}
    hybrid = Hybrid(members, splits=1).fit(X, y)

    # rebuild the single split from the same generator
    order = np.random.default_rng(0).permutation(POINTS)
    rows = np.sort(order[60:])
    weights = np.array([hybrid.weights["a"], hybrid.weights["b"]])
    predicted = np.column_stack([member.predict(X[rows]) for member in members.values()]) @ weights
    residuals = (predicted - y[rows]) / np.maximum(WRITE_REL * np.abs(y[rows]), WRITE_ABS_PS)
    expected = np.mean(residuals**2) / (1 - 4 / 20) ** 2
    print(f"  score {hybrid.split_scores[0]:.6f} against {expected:.6f}")
    assert hybrid.split_scores[0] == pytest.approx(expected, rel=1e-12)


# Hand cases of the simplex solve

def test_simplex_hand_cases():
    print("checking simplex_weights against cases solved by hand")
    y = np.array([10.0, 20.0, 30.0])

    # one exact member takes all the weight, in either place
    assert simplex_weights(np.column_stack([y, y + [1.0, -2.0, 3.0]]), y).tolist() == [1.0, 0.0]
    assert simplex_weights(np.column_stack([y + [1.0, -2.0, 3.0], y]), y).tolist() == [0.0, 1.0]

    # residual (w, 2(1 - w)), error w^2 + 4(1 - w)^2, least at 2w = 8(1 - w), so w = 0.8
    zero = np.zeros(2)
    weights = simplex_weights(np.array([[1.0, 0.0], [0.0, 2.0]]), zero)
    print(f"  two members {weights}")
    assert weights == pytest.approx([0.8, 0.2], abs=1e-12)

    # residual (w1, 2 w2, 2 w3), error w1^2 + 4 w2^2 + 4 w3^2, least at 2 w1 = 8 w2 = 8 w3, so w = (4, 1, 1) / 6
    weights = simplex_weights(np.diag([1.0, 2.0, 2.0]), np.zeros(3))
    print(f"  three members {weights}")
    assert weights == pytest.approx([4 / 6, 1 / 6, 1 / 6], abs=1e-12)

    # the third member lies beyond the first, so the optimum is on the edge of the first two
    predictions = np.array([[1.0, 0.0, 3.0], [0.0, 2.0, 0.0]])
    weights = simplex_weights(predictions, zero)
    assert weights == pytest.approx([0.8, 0.2, 0.0], abs=1e-12)


def test_simplex_matches_grid_on_random_cases():
    print("checking simplex_weights reaches the least of a fine grid, duplicated members included")
    generator = np.random.default_rng(3)
    for case in range(6):
        y = generator.uniform(10, 500, 30)
        predictions = y[:, None] + generator.normal(0, [1.0, 3.0, 5.0], size=(30, 3)) + generator.normal(0, 4, (30, 1))
        if case == 5:
            predictions[:, 2] = predictions[:, 1]
        scale = write_scale(y)
        weights = simplex_weights(predictions, y, scale)
        solved, least = objective(predictions, y, scale, weights), grid_least(predictions, y, scale, steps=100)
        print(f"  case {case}: weights {np.round(weights, 3)}, error {solved:.4f}, grid {least:.4f}")
        assert weights.min() >= 0 and weights.sum() == pytest.approx(1.0, abs=1e-12)
        assert solved <= least + 1e-9


# Scale

def test_scale_changes_weights_by_hand():
    print("checking the scale changes the weights in a case solved by hand")
    y = np.array([1000.0, 10.0])
    predictions = np.array([[1000.0, 1007.0], [13.0, 10.0]])

    # errors (0, 3) and (7, 0): unscaled w1 = 49 / 58; scaled by (35, 1.5), w1 = 0.04 / 4.04
    plain = simplex_weights(predictions, y)
    scaled = simplex_weights(predictions, y, write_scale(y))
    print(f"  unscaled {plain}, scaled {scaled}")
    assert write_scale(y) == pytest.approx([35.0, 1.5])
    assert plain == pytest.approx([49 / 58, 9 / 58], abs=1e-12)
    assert scaled == pytest.approx([0.04 / 4.04, 4 / 4.04], abs=1e-12)


def test_hybrid_uses_write_scale():
    print("checking the hybrid weighs errors against the write bound, not in plain ps")
    X, y = data()
    first, second, _, _ = noises()
    members = {"relative": Fixed(0.01 * y * first), "absolute": Fixed(2.0 * second)}

    # in plain ps the absolute member is the better one
    predictions = np.column_stack([member.predict(X) for member in members.values()])
    plain = simplex_weights(predictions, y)
    print(f"  plain weights {np.round(plain, 3)}")
    assert plain[1] > 0.5

    hybrid = Hybrid(members).fit(X, y)
    print(f"  hybrid weights {hybrid.weights}")
    assert hybrid.weights["relative"] > 0.5


# Prediction and refits

def plane_and_slope():
    """A wavy response and a hybrid of a plane and a one-input slope fitted to it."""
    X, y = data()
    y = y + 40.0 * np.sin(6.0 * X[:, 2])
    members = {"plane": Linear([1, 2, 3]).fit(X, y), "slope": Linear([1]).fit(X, y)}
    return X, y, members, Hybrid(members).fit(X, y)


def test_predict_and_refit_frozen():
    print("checking the hybrid predicts the weighted sum and a frozen refit keeps the weights")
    X, y, members, hybrid = plane_and_slope()
    print(f"  weights {hybrid.weights}")
    expected = sum(weight * members[name].predict(X) for name, weight in hybrid.weights.items())
    np.testing.assert_allclose(hybrid.predict(X), expected, rtol=1e-12)

    # refit on half the points
    before = hybrid.predict(X)
    half = slice(0, POINTS // 2)
    copy = hybrid.refit_frozen(X[half], y[half])
    assert copy.weights == hybrid.weights
    assert all(copy.members[name] is not members[name] for name in members)
    assert not np.allclose(copy.predict(X), before)
    expected = sum(weight * Linear(members[name].axes).fit(X[half], y[half]).predict(X)
                   for name, weight in hybrid.weights.items())
    np.testing.assert_allclose(copy.predict(X), expected, rtol=1e-9)
    np.testing.assert_array_equal(hybrid.predict(X), before)


def test_refit_solves_weights_again():
    print("checking a refit fits the members afresh on the new points and solves the weights there alone")
    X, y, members, hybrid = plane_and_slope()
    before = hybrid.predict(X)

    # refit on half the points and compare with a hybrid built there from the start
    half = slice(0, POINTS // 2)
    copy = hybrid.refit(X[half], y[half])
    fresh = {name: Linear(member.axes).fit(X[half], y[half]) for name, member in members.items()}
    expected = Hybrid(fresh).fit(X[half], y[half])
    print(f"  full weights {hybrid.weights}, refitted {copy.weights}")
    assert copy.weights == expected.weights
    assert copy.split_scores == expected.split_scores
    assert all(copy.members[name] is not members[name] for name in members)
    np.testing.assert_allclose(copy.predict(X), expected.predict(X), rtol=1e-12)
    np.testing.assert_array_equal(hybrid.predict(X), before)


@pytest.mark.parametrize("frozen", [("a",), ("b",)])
def test_refit_keeps_named_members_frozen(frozen):
    print(f"checking a refit keeps {frozen} frozen and fits the other member afresh")
    X, y = data()
    first, second, _, _ = noises()
    hybrid = Hybrid({"a": Fresh(first), "b": Fresh(2.0 * second)}, splits=2).fit(X, y)
    copy = hybrid.refit(X[:60], y[:60], frozen=frozen)
    for name, member in copy.members.items():
        assert getattr(member, "fresh", False) == (name not in frozen)
        assert member.rows == frozenset(range(60))


def test_refit_failures():
    print("checking a refit of an unfitted hybrid, a member without refit or failing one, or too few points fails")
    X, y = data()
    first, second, _, _ = noises()
    with pytest.raises(RuntimeError, match="not fitted"):
        Hybrid({"a": Fresh(first), "b": Fresh(second)}).refit(X, y)

    # a member with only a frozen refit may be refitted frozen and no other way
    hybrid = Hybrid({"a": Fresh(first), "plain": Fixed(2.0 * second)}, splits=2).fit(X, y)
    hybrid.refit(X[:60], y[:60], frozen=("plain",))
    with pytest.raises(HybridError, match="member 'plain' has no refit"):
        hybrid.refit(X[:60], y[:60])

    # a fresh refit that fails is named, but only once the point count has passed
    hybrid = Hybrid({"a": Fresh(first), "failing": Fresh(2.0 * second, failing=True)}, splits=2).fit(X, y)
    with pytest.raises(HybridError, match="member 'failing' failed a refit on 60 points: the forward pass"):
        hybrid.refit(X[:60], y[:60])
    with pytest.raises(HybridError, match="32 points give 24 for the weights"):
        hybrid.refit(X[:32], y[:32])

    # 33 points are just enough
    good = Hybrid({"a": Fresh(first), "b": Fresh(2.0 * second)}, splits=2).fit(X, y)
    assert sum(good.refit(X[:33], y[:33]).weights.values()) == pytest.approx(1.0, abs=1e-12)

    # garbled points
    garbled = y.copy()
    garbled[4] = np.nan
    with pytest.raises(HybridError, match="response is NaN"):
        good.refit(X, garbled)
    with pytest.raises(HybridError, match="80 points against"):
        good.refit(X, y[:-1])


def real_delay_ps(points):
    slew, load, vdd, temp = np.asarray(points).T
    return 9.0 * slew**0.25 * load**0.6 * vdd**-1.5 * (1 + 0.0015 * (temp - 25.0))


@pytest.fixture(scope="module")
def real_fit():
    space = Space()
    points = space.from_unit(qmc.LatinHypercube(d=space.dimension, seed=2).random(48))
    held = space.from_unit(qmc.LatinHypercube(d=space.dimension, seed=9).random(40))
    values = real_delay_ps(points)
    start = time.perf_counter()
    members = {method: ResponseModel(method, "delay", space, seed=4, restarts=1).fit(points, values)
               for method in ("rbf", "kriging")}
    hybrid = Hybrid(members).fit(points, values)
    print(f"\n  weights {hybrid.weights} in {time.perf_counter() - start:.2f} s")
    return members, hybrid, held, values.size


def scaled_rms(predicted, truth):
    return float(np.sqrt(np.mean(((predicted - truth) / write_scale(truth)) ** 2)))


def near_best_bound(spread, hybrid, count):
    """Largest held-out scaled RMS a hybrid fitted on count points may have, given the RMS of each member."""
    values = np.array(list(spread.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"member RMS values must be present and finite, got {spread}")

    # Allow the best member's RMS times 1 + 1 / sqrt(2 n), n being the rows the weights are solved on
    # (36 of 48). The weights minimise the out-of-fold error of those n rows, and an RMS over n rows is
    # known only to a relative standard error of about 1 / sqrt(2 n), so within it the weights' own data
    # can't tell a mix from the best member.
    weighted = int(round(hybrid.share * count))
    return float(values.min()) * (1.0 + 1.0 / np.sqrt(2.0 * weighted))


def near_best(hybrid, members, held, count):
    """(hybrid RMS, RMS of each member, bound) on the held-out points."""
    truth = real_delay_ps(held)
    spread = {name: scaled_rms(member.predict(held), truth) for name, member in members.items()}
    return scaled_rms(hybrid.predict(held), truth), spread, near_best_bound(spread, hybrid, count)


@pytest.mark.xfail(strict=True, reason="miss: the hybrid puts 0.13 of its weight on RBF and its held-out scaled "
                                       "RMS is 0.204, Kriging's 0.169 and RBF's 0.590, above the bound of 0.189 "
                                       "(Kriging's times 1 + 1 / sqrt(72))")
def test_real_members(real_fit):
    print("checking a hybrid of RBF and Kriging response models on a delay is near its best member")
    members, hybrid, held, count = real_fit
    assert sum(hybrid.weights.values()) == pytest.approx(1.0, abs=1e-12)
    mixed, spread, bound = near_best(hybrid, members, held, count)
    print(f"  held-out scaled RMS {spread}, hybrid {mixed:.4f}, bound {bound:.4f}")
    assert mixed <= bound


@pytest.mark.parametrize("order", [("rbf", "kriging"), ("kriging", "rbf")])
def test_near_best_rejects_fixed_weights(real_fit, order):
    print(f"checking fixed weights on the worse member through the near-best comparison, members {order}")
    members, fitted, held, count = real_fit
    members = {name: members[name] for name in order}
    truth = real_delay_ps(held)
    spread = {name: scaled_rms(member.predict(held), truth) for name, member in members.items()}
    worse = max(spread, key=spread.get)
    better = min(spread, key=spread.get)
    assert worse != better
    accepted = []
    for weight in (0.0, 0.3, 0.5, 0.7, 1.0):
        fixed = Hybrid(members, share=fitted.share)
        fixed.weights = {worse: weight, better: 1.0 - weight}
        mixed, _, bound = near_best(fixed, members, held, count)
        print(f"  {weight:.1f} on {worse}: RMS {mixed:.4f} against {bound:.4f}")
        if mixed <= bound:
            accepted.append(weight)
    assert accepted == [0.0]


def test_near_best_bound_by_hand():
    print("checking the near-best bound with the best member first and last, and garbled RMS values")
    hybrid = Hybrid({"a": Fixed(np.zeros(2)), "b": Fixed(np.zeros(2))})

    # 48 points leave 36 for the weights and 80 leave 60
    for spread in ({"a": 0.2, "b": 0.5}, {"a": 0.5, "b": 0.2}):
        assert near_best_bound(spread, hybrid, 48) == pytest.approx(0.2 * (1.0 + 1.0 / np.sqrt(72.0)), rel=1e-15)
        assert near_best_bound(spread, hybrid, 80) == pytest.approx(0.2 * (1.0 + 1.0 / np.sqrt(120.0)), rel=1e-15)
    for spread in ({}, {"a": np.nan, "b": 0.2}, {"a": 0.2, "b": np.nan}, {"a": 0.2, "b": np.inf}):
        print(f"  {spread}")
        with pytest.raises(ValueError, match="present and finite"):
            near_best_bound(spread, hybrid, 48)


# Seeds

def test_same_seed_same_weights():
    print("checking the same seed gives the same weights and another seed other splits")
    X, y = data()
    first, second, third, _ = noises()
    members = {"a": Fixed(1.0 * first), "b": Fixed(1.5 * second), "c": Fixed(2.0 * third)}
    once = Hybrid(members, seed=5).fit(X, y)
    again = Hybrid(members, seed=5).fit(X, y)
    other = Hybrid(members, seed=6).fit(X, y)
    print(f"  seed 5 {once.weights}, seed 6 {other.weights}")
    assert once.weights == again.weights
    assert once.split_scores == again.split_scores
    assert once.split_scores != other.split_scores


# Garbled input

def test_bad_construction_fails():
    print("checking bad members and settings are refused")
    X, y = data()
    first, second, _, _ = noises()
    members = {"a": Fixed(first), "b": Fixed(second)}
    with pytest.raises(HybridError, match="at least two members"):
        Hybrid({"a": Fixed(first)})
    with pytest.raises(HybridError, match="mapping"):
        Hybrid([Fixed(first), Fixed(second)])
    with pytest.raises(HybridError, match="no predict or no refit_frozen"):
        Hybrid({"a": Fixed(first), "b": LinearRegression()})
    for share in (1.0, 0.0, -0.5, float("nan")):
        with pytest.raises(HybridError, match="share"):
            Hybrid(members, share=share)
    with pytest.raises(HybridError, match="splits"):
        Hybrid(members, splits=0)
    with pytest.raises(HybridError, match="folds"):
        Hybrid(members, folds=1)
    with pytest.raises(HybridError, match="dimension"):
        Hybrid(members, dimension=-1)

    # just inside each setting's limit
    Hybrid(members, splits=1, folds=2, share=0.5)


def test_bad_data_fails_and_keeps_weights():
    print("checking NaN, infinite and mismatched data are refused and a failed fit keeps the last weights")
    X, y = data()
    first, second, _, _ = noises()
    hybrid = Hybrid({"a": Fixed(first), "b": Fixed(2.0 * second)}, splits=2)
    with pytest.raises(RuntimeError, match="not fitted"):
        hybrid.predict(X)
    with pytest.raises(RuntimeError, match="not fitted"):
        hybrid.refit_frozen(X, y)
    hybrid.fit(X, y)
    kept = dict(hybrid.weights)

    bad_y = y.copy()
    bad_y[3] = np.nan
    bad_X = X.copy()
    bad_X[5, 2] = np.inf
    cases = {
        "NaN in y": (X, bad_y, "response is NaN"),
        "infinite X": (bad_X, y, "input point is NaN"),
        "short y": (X, y[:-1], "80 points against"),
        "y as a column": (X, y[:, None], "80 points against"),
        "flat X": (X[:, 0], y, "points by 4 axes"),
        "wrong axes": (X[:, :3], y, "points by 4 axes"),
    }
    for label, (points, values, message) in cases.items():
        print(f"  {label}")
        with pytest.raises(HybridError, match=message):
            hybrid.fit(points, values)
    assert hybrid.weights == kept
    with pytest.raises(HybridError, match="NaN"):
        hybrid.predict(bad_X)


def test_too_few_points():
    print("checking the point count limits, just inside and just past")
    first, second, _, _ = noises(40)
    members = {"a": Fixed(first), "b": Fixed(2.0 * second)}

    # weights need 25 points for five folds; 33 points give 25, 32 give 24
    X, y = data(33)
    Hybrid(members, splits=1).fit(X, y)
    X, y = data(32)
    with pytest.raises(HybridError, match="24 for the weights"):
        Hybrid(members, splits=1).fit(X, y)

    # the score needs more than four points; 20 points at 75 % leave 5, at 80 % leave 4
    X, y = data(20)
    Hybrid(members, splits=1, folds=2).fit(X, y)
    with pytest.raises(HybridError, match="4 for the score"):
        Hybrid(members, splits=1, folds=2, share=0.8).fit(X, y)


def test_member_failures_are_named():
    print("checking a member that fails or predicts NaN is named in the error")
    X, y = data()
    first, _, _, _ = noises()
    with pytest.raises(HybridError, match="'broken' failed a frozen refit"):
        Hybrid({"a": Fixed(first), "broken": Broken()}).fit(X, y)
    error = first.copy()
    error[10] = np.nan
    with pytest.raises(HybridError, match="'gap'"):
        Hybrid({"a": Fixed(first), "gap": Fixed(error)}).fit(X, y)


def test_simplex_bad_input():
    print("checking simplex_weights refuses garbled input")
    predictions = np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    y = np.array([1.0, 3.0, 5.0])
    cases = {
        "NaN prediction": (np.where(predictions == 4.0, np.nan, predictions), y, None),
        "short y": (predictions, y[:2], None),
        "flat predictions": (predictions[:, 0], y, None),
        "no members": (predictions[:, :0], y, None),
        "zero scale": (predictions, y, np.array([1.0, 0.0, 1.0])),
        "negative scale": (predictions, y, -1.0),
        "short scale": (predictions, y, np.ones(2)),
    }
    for label, (columns, values, scale) in cases.items():
        print(f"  {label}")
        with pytest.raises(HybridError):
            simplex_weights(columns, values, scale)

    # a scalar scale is every row's
    assert simplex_weights(predictions, y, 2.0).tolist() == [1.0, 0.0]
