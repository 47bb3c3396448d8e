# MARS fits, scores and input checks

import pickle
import re
import time

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr.mars import MARS, MIN_SUPPORT, PENALTIES, MarsError, _basis, candidate_knots, complexity, gcv


def unit_points(count, dimension, seed):
    return qmc.LatinHypercube(d=dimension, seed=seed).random(count)


def hinge(values, knot):
    return np.maximum(0.0, values - knot)


def knotted(term, variable):
    """Knot of the factor on `variable` in a term string, or None."""
    match = re.search(rf"h\(x{variable}-([0-9.e+-]+)\)|h\(([0-9.e+-]+)-x{variable}\)", term)
    if match is None:
        return None
    return float(match.group(1) or match.group(2))


def held_out_rms(model, function, dimension, seed=99):
    points = np.random.default_rng(seed).random((500, dimension))
    return float(np.sqrt(np.mean((model.predict(points) - function(points)) ** 2)))


def hinge_case():
    X = unit_points(200, 4, seed=3)

    def function(points):
        return 2.0 * hinge(points[:, 0], 0.37) + 0.5 * points[:, 1]

    # Take one training spacing as the widest gap between neighbouring x0 values, at most 2/200 for a Latin hypercube
    spacing = float(np.diff(np.sort(X[:, 0])).max())
    return X, function, spacing


def test_recovers_hinge():
    print("checking the x0 knots and held-out error of y = 2 h(x0-0.37) + 0.5 x1 on 200 points in 4-D")
    X, function, spacing = hinge_case()
    model = MARS(knots=200).fit(X, function(X))
    knots = [knotted(term, 0) for term in model.terms if "*" not in term and knotted(term, 0) is not None]
    nearest = min(knots, key=lambda knot: abs(knot - 0.37))
    error = held_out_rms(model, function, 4)
    print(f"  all knots: x0 knots {sorted(set(knots))}, spacing {spacing:.4f}, held-out rms {error:.2e}")
    assert abs(nearest - 0.37) <= spacing
    assert error < 5e-3

    # Allow one gap of the default 40-knot grid
    grid_spacing = float(np.diff(candidate_knots(X[:, 0], 40)).max())
    model = MARS().fit(X, function(X))
    knots = [knotted(term, 0) for term in model.terms if "*" not in term and knotted(term, 0) is not None]
    nearest = min(knots, key=lambda knot: abs(knot - 0.37))
    error = held_out_rms(model, function, 4)
    print(f"  40 knots: nearest x0 knot {nearest}, grid spacing {grid_spacing:.4f}, held-out rms {error:.2e}")
    assert abs(nearest - 0.37) <= grid_spacing
    assert error < 2e-2


@pytest.mark.xfail(strict=True, reason="listed miss: the first pair sees 0.5 x1 as noise and puts its x0 knot "
                                       "at 0.3868, 0.017 from 0.37, before later pairs refine the kink")
def test_first_pair_finds_hinge_knot():
    print("checking the first pair alone puts its x0 knot within one training spacing of 0.37")
    X, function, spacing = hinge_case()
    model = MARS(knots=200).fit(X, function(X))
    knot = knotted(model.forward_terms[1], 0)
    print(f"  first term {model.forward_terms[1]}, spacing {spacing:.4f}")
    assert knot is not None and abs(knot - 0.37) <= spacing


def test_hinge_alone_first_knot():
    print("checking the first pair on y = 2 h(x0-0.37) alone lands within one training spacing of 0.37")
    X, _, spacing = hinge_case()
    model = MARS(knots=200).fit(X, 2.0 * hinge(X[:, 0], 0.37))
    knot = knotted(model.forward_terms[1], 0)
    print(f"  first term {model.forward_terms[1]}, spacing {spacing:.4f}")
    assert knot is not None and abs(knot - 0.37) <= spacing


def reference_forward(X, y, pairs, knots):
    """RSS history and terms of a greedy forward pass by one least-squares solve per candidate, each candidate
    holding the columns of its pair that are nonzero on at least MIN_SUPPORT points."""

    def column(term):
        values = np.ones(X.shape[0])
        for variable, knot, sign in term:
            values = values * np.maximum(0.0, sign * (X[:, variable] - knot))
        return values

    def rss(terms):
        basis = np.column_stack([column(term) for term in terms])
        residual = y - basis @ np.linalg.lstsq(basis, y, rcond=None)[0]
        return float(residual @ residual)

    terms = [()]
    history = [rss(terms)]
    for _ in range(pairs):
        best = None
        for parent in [term for term in terms if len(term) <= 1]:
            for variable in range(X.shape[1]):
                if parent and parent[0][0] == variable:
                    continue
                for knot in candidate_knots(X[:, variable], knots):
                    pair = [term for term in (parent + ((variable, knot, 1),), parent + ((variable, knot, -1),))
                            if np.count_nonzero(column(term)) >= MIN_SUPPORT]
                    if not pair:
                        continue
                    value = rss(terms + pair)
                    if best is None or value < best[0]:
                        best = (value, pair)

        # Keep only the columns that raise the rank
        for term in best[1]:
            basis = np.column_stack([column(each) for each in terms + [term]])
            if np.linalg.matrix_rank(basis) == len(terms) + 1:
                terms = terms + [term]
        history.append(best[0])
    return history, terms


def text(term):
    return "*".join(f"h(x{variable}-{knot:.6g})" if sign > 0 else f"h({knot:.6g}-x{variable})"
                    for variable, knot, sign in term) or "1"


@pytest.mark.parametrize("seed, dimension", [(43, 3), (1, 2), (9, 4)])
def test_forward_pass_matches_direct_solves(seed, dimension):
    print(f"checking the projected scores against one least-squares solve per candidate, seed {seed}, {dimension}-D")
    X = unit_points(70, dimension, seed=seed)
    y = np.sin(4.0 * X[:, 0]) * X[:, 1] + 0.3 * X[:, -1] ** 2
    model = MARS(max_pairs=5, least_improvement=0.0, knots=7).fit(X, y)
    history, terms = reference_forward(X, y, 5, 7)
    print(f"  forward rss {np.round(model.forward_rss, 6)} against {np.round(history, 6)}")
    assert np.allclose(model.forward_rss, history, rtol=1e-9, atol=0.0)
    assert model.forward_terms == [text(term) for term in terms]


@pytest.mark.parametrize("strong, weak", [(0, 1), (1, 0)])
def test_first_pair_follows_larger_effect(strong, weak):
    print(f"checking the first pair goes to x{strong}, which holds the larger hinge")
    X = unit_points(200, 4, seed=5)
    y = 2.0 * hinge(X[:, strong], 0.37) + 0.3 * hinge(X[:, weak], 0.6)
    model = MARS(knots=200).fit(X, y)
    print(f"  forward terms {model.forward_terms[:3]}")
    assert knotted(model.forward_terms[1], strong) is not None
    assert knotted(model.forward_terms[1], weak) is None


def test_recovers_product():
    print("checking y = 4 h(x0-0.4) h(0.6-x2) + 0.5 x1 gives a product of x0 and x2")
    X = unit_points(300, 4, seed=7)

    def function(points):
        return 4.0 * hinge(points[:, 0], 0.4) * hinge(0.6, points[:, 2]) + 0.5 * points[:, 1]

    model = MARS().fit(X, function(X))
    products = [term for term in model.terms if "*" in term]
    print(f"  terms {model.terms}")
    assert any(knotted(term, 0) is not None and knotted(term, 2) is not None for term in products)
    error = held_out_rms(model, function, 4)
    spread = float(np.std(function(np.random.default_rng(99).random((500, 4)))))
    print(f"  held-out rms error {error:.2e} against a spread of {spread:.2e}")
    assert error < 0.05 * spread


def test_gcv_by_hand():
    print("checking gcv against a hand calculation and at its limits")

    # sum r^2 = 0.01 + 0.04 + 0.09 + 0.01 = 0.15; (1/4)(0.15) = 0.0375; (1 - 2/4)^2 = 0.25; 0.0375 / 0.25 = 0.15
    assert gcv([0.1, -0.2, 0.3, -0.1], 2) == pytest.approx(0.15, rel=1e-12)

    # (1/4)(0.15) / (1 - 3.5/4)^2 = 0.0375 / 0.015625 = 2.4
    assert gcv([0.1, -0.2, 0.3, -0.1], 3.5) == pytest.approx(2.4, rel=1e-12)
    for residuals, value in (([0.1, -0.2, 0.3, -0.1], 4), ([], 0), ([0.1, np.nan, 0.3], 1), ([0.1, np.inf, 0.3], 1),
                             ([0.1, 0.2, 0.3], np.nan), ([0.1, 0.2, 0.3], -1)):
        with pytest.raises(MarsError):
            gcv(residuals, value)


def test_complexity():
    print("checking the dimension penalty stays at D and the Friedman penalty grows as M + 1.5 (M - 1)")
    for terms in (1, 5, 19):
        assert complexity(terms, 4, "dimension") == 4
    assert complexity(5, 4, "friedman") == pytest.approx(11.0)
    assert complexity(19, 4, "friedman") == pytest.approx(46.0)
    assert complexity(1, 4, "friedman") == pytest.approx(1.0)
    with pytest.raises(MarsError, match="penalty"):
        complexity(3, 4, "nokit")
    with pytest.raises(MarsError):
        complexity(0, 4, "dimension")
    with pytest.raises(MarsError):
        complexity(3, 0, "friedman")


def noisy_linear(count, seed):
    X = unit_points(count, 4, seed=seed)
    noise = np.random.default_rng(seed).normal(0.0, 0.05, count)
    return X, 1.0 + 0.8 * X[:, 0] - 0.3 * X[:, 2] + noise


def test_friedman_drops_what_adds_too_little():
    print("checking the Friedman penalty prunes noise pairs and scores the kept model below the full one")
    X, y = noisy_linear(150, seed=11)
    loose = MARS(max_pairs=9, least_improvement=0.0, penalty="friedman").fit(X, y)
    full = MARS(max_pairs=9, least_improvement=0.0, penalty="dimension").fit(X, y)
    print(f"  forward {len(loose.forward_terms)} terms, kept {len(loose.terms)}, pruned {len(loose.pruned)}")
    assert loose.forward_terms == full.forward_terms
    assert loose.pruned and len(loose.terms) + len(loose.pruned) == len(loose.forward_terms)

    # Score the full forward model under the Friedman penalty from the dimension fit, which keeps it whole
    assert full.terms == full.forward_terms and full.pruned == []
    residuals = y - full.predict(X)
    full_score = gcv(residuals, complexity(len(full.terms), 4, "friedman"))
    print(f"  kept score {loose.gcv_score:.5e}, full score {full_score:.5e}")
    assert loose.backward_gcv[0] == pytest.approx(full_score, rel=1e-9)
    assert loose.gcv_score < full_score
    assert loose.gcv_score == pytest.approx(min(loose.backward_gcv), rel=1e-9)


def test_dimension_scores_only_the_residual():
    print("checking the dimension penalty scores equal residuals equally whatever the term count")
    residuals = np.random.default_rng(2).normal(0.0, 0.1, 60)
    scores = [gcv(residuals, complexity(terms, 4, "dimension")) for terms in (1, 3, 11, 19)]
    assert max(scores) == min(scores)

    # Removing a term raises the RSS, so the score never falls along the backward pass
    X, y = noisy_linear(150, seed=11)
    model = MARS(max_pairs=9, least_improvement=0.0, penalty="dimension").fit(X, y)
    steps = np.diff(model.backward_gcv)
    print(f"  backward scores from {model.backward_gcv[0]:.4e} to {model.backward_gcv[-1]:.4e}")
    assert np.all(steps >= -1e-12 * model.backward_gcv[0])


@pytest.mark.parametrize("penalty", PENALTIES)
def test_pairs_that_add_nothing_are_dropped(penalty):
    print(f"checking {penalty} drops pairs that only meet noise no input can explain")
    # Put each point in twice with opposite noise, so after the exact first pair the residual is
    # orthogonal to every function of the inputs
    X = np.repeat(unit_points(80, 4, seed=13), 2, axis=0)
    noise = np.tile([0.05, -0.05], 80)
    knot = float(np.sort(X[:, 0])[81])
    y = 2.0 * hinge(X[:, 0], knot) + 0.5 * X[:, 0] + noise
    model = MARS(max_pairs=4, least_improvement=0.0, penalty=penalty, knots=200).fit(X, y)
    print(f"  forward {len(model.forward_terms)} terms, kept {model.terms}")
    assert len(model.forward_terms) > 3
    assert len(model.terms) == 3 and model.pruned
    assert all(knotted(term, 0) == pytest.approx(knot, abs=1e-6) for term in model.terms[1:])


def test_constant_response():
    print("checking a constant response gives the constant model")
    X = unit_points(50, 4, seed=17)
    model = MARS().fit(X, np.full(50, 3.25))
    assert model.terms == ["1"] and model.forward_rss == [0.0]
    assert np.allclose(model.predict(unit_points(20, 4, seed=18)), 3.25)


def test_input_without_inner_values():
    print("checking an input with two values offers no knots and the other inputs still fit")
    X = unit_points(80, 3, seed=59)
    X[:, 1] = np.where(X[:, 1] < 0.5, 0.0, 1.0)
    y = 2.0 * hinge(X[:, 0], 0.5) + X[:, 1]
    assert candidate_knots(X[:, 1], 40).size == 0
    model = MARS().fit(X, y)
    print(f"  terms {model.terms}")
    assert all("x1" not in term for term in model.forward_terms)
    assert any(knotted(term, 0) is not None for term in model.terms)


@pytest.mark.xfail(strict=True, reason="listed miss: knots leave out each input's smallest and largest value, "
                                       "so an input with two levels never enters the model")
def test_two_level_input_is_fitted():
    print("checking the step on a two-level input is fitted")
    X = unit_points(80, 3, seed=59)
    X[:, 1] = np.where(X[:, 1] < 0.5, 0.0, 1.0)
    y = 2.0 * hinge(X[:, 0], 0.5) + X[:, 1]
    model = MARS().fit(X, y)
    error = float(np.sqrt(np.mean((model.predict(X) - y) ** 2)))
    print(f"  training rms error {error:.3f} against a step of 1")
    assert error < 0.1


def test_frozen_refit():
    print("checking a frozen refit keeps the basis and only re-solves the coefficients")
    X = unit_points(300, 4, seed=19)

    def function(points):
        return np.log(1.0 + 3.0 * points[:, 0]) * (0.5 + points[:, 1]) + 0.2 * points[:, 2]

    original = MARS().fit(X, function(X))
    held = unit_points(100, 4, seed=20)
    same = original.frozen().fit(X, function(X))
    difference = np.abs(same.predict(held) - original.predict(held)).max()
    print(f"  same points: largest difference {difference:.2e}")
    assert difference <= 1e-10
    assert same.terms == original.terms

    other_points = unit_points(200, 4, seed=21)
    before = original.coefficients.copy()
    other = original.frozen().fit(other_points, function(other_points))
    print(f"  other points: terms kept {other.terms == original.terms}, rms {held_out_rms(other, function, 4):.2e}")
    assert other.terms == original.terms
    assert not np.allclose(other.coefficients, original.coefficients)
    assert np.array_equal(original.coefficients, before)
    assert held_out_rms(other, function, 4) < 0.05
    with pytest.raises(MarsError, match="inputs"):
        original.frozen().fit(other_points[:, :3], function(other_points))
    with pytest.raises(RuntimeError):
        MARS().frozen()


def test_every_column_has_support():
    print(f"checking that no fitted column is nonzero on fewer than {MIN_SUPPORT} training points")
    X = unit_points(120, 4, seed=5)
    y = np.sinh(3.0 * X[:, 0]) + 4.0 * np.maximum(0.0, 0.03 - X[:, 2]) * 50.0 + X[:, 1] * X[:, 3]
    model = MARS().fit(X, y)
    counts = np.count_nonzero(_basis(X, model.basis), axis=0)
    print(f"  {len(model.basis)} terms, least support {counts.min()} points")
    assert counts.min() >= MIN_SUPPORT


@pytest.mark.parametrize("inside, kept", [(MIN_SUPPORT - 1, False), (MIN_SUPPORT, True)])
def test_frozen_refit_drops_thin_columns(inside, kept):
    print(f"checking a frozen refit on points of which {inside} lie under a column: coefficient kept {kept}")
    X = unit_points(300, 2, seed=8)
    X[:40, 0] = np.linspace(0.0, 0.09, 40)
    y = 2.0 * np.maximum(0.0, 0.1 - X[:, 0]) + X[:, 1]
    model = MARS(max_pairs=2).fit(X, y)
    thin = [index for index, term in enumerate(model.basis) if len(term) == 1 and term[0][::2] == (0, -1)]
    assert thin, model.terms

    # refit on a subset that keeps only `inside` points under the lower hinge
    knot = model.basis[thin[0]][0][1]
    under = np.flatnonzero(X[:, 0] < knot)
    rows = np.concatenate([under[:inside], np.flatnonzero(X[:, 0] >= knot)])
    refit = model.frozen().fit(X[rows], y[rows] + np.random.default_rng(1).normal(0.0, 1e-3, rows.size))
    coefficient = refit.coefficients[thin[0]]
    print(f"  knot {knot:.4f}, {under.size} points under it in the fit, coefficient {coefficient:.3g} after the refit")
    assert bool(coefficient != 0.0) is kept
    assert np.all(np.isfinite(refit.predict(X)))
    assert np.abs(refit.predict(X) - y).max() < (0.25 if kept else 0.5)


def test_garbled_input_fails():
    print("checking garbled input fails with a clear error")
    X = unit_points(60, 4, seed=23)
    y = X.sum(axis=1)
    cases = {
        "NaN in X": (np.where(np.arange(240).reshape(60, 4) == 7, np.nan, X), y),
        "infinite X": (np.where(np.arange(240).reshape(60, 4) == 9, np.inf, X), y),
        "NaN in y": (X, np.where(np.arange(60) == 5, np.nan, y)),
        "1-D X": (X[:, 0], y),
        "3-D X": (X[None], y),
        "shape mismatch": (X, y[:-1]),
        "2-D y": (X, y[:, None]),
        "text in X": (np.array([["a"] * 4] * 60), y),
        "too few points": (X[:19], y[:19]),
    }
    for name, (points, values) in cases.items():
        with pytest.raises(MarsError) as error:
            MARS().fit(points, values)
        print(f"  {name}: {error.value}")
    for settings in ({"penalty": "nokit"}, {"max_pairs": 0}, {"knots": 0}, {"least_improvement": -1e-6},
                     {"least_improvement": np.nan}, {"max_pairs": 2.5}):
        with pytest.raises(MarsError):
            MARS(**settings)
    with pytest.raises(RuntimeError):
        MARS().predict(X)
    model = MARS().fit(X, y)
    with pytest.raises(MarsError):
        model.predict(np.where(np.arange(240).reshape(60, 4) == 3, np.nan, X))
    with pytest.raises(MarsError):
        model.predict(X[:, :3])


def test_point_count_limits():
    print("checking the point count just past each limit")
    for pairs in (1, 3, 9):
        # Set D low enough that the pair limit is the binding one
        limit = 2 * pairs + 1
        X = unit_points(limit + 1, 2, seed=29)
        y = X[:, 0] + X[:, 1] ** 2
        with pytest.raises(MarsError, match="too few"):
            MARS(max_pairs=pairs).fit(X[:limit], y[:limit])
        model = MARS(max_pairs=pairs).fit(X, y)
        print(f"  {pairs} pairs: {limit} points fail, {limit + 1} fit with {len(model.terms)} terms")

    # Take one pair, so N > 3 is met and N > D = 6 binds
    X = unit_points(7, 6, seed=31)
    y = X.sum(axis=1)
    with pytest.raises(MarsError, match="inputs"):
        MARS(max_pairs=1).fit(X[:6], y[:6])
    MARS(max_pairs=1).fit(X, y)
    print("  6 inputs: 6 points fail, 7 fit")


def test_setting_limits():
    print("checking each setting just past its limit fails and at its limit fits")
    X = unit_points(40, 4, seed=47)
    y = X[:, 0] * X[:, 1] + X[:, 2]
    for bad, good in (({"max_pairs": 0}, {"max_pairs": 1}), ({"knots": 0}, {"knots": 1}),
                      ({"least_improvement": -1e-12}, {"least_improvement": 0.0})):
        with pytest.raises(MarsError):
            MARS(**bad)
        model = MARS(**good).fit(X, y)
        print(f"  {bad} fails, {good} fits with {len(model.terms)} terms")

    # Take the middle rank of the 38 inner values as the one knot
    inner = np.unique(X[:, 0])[1:-1]
    assert candidate_knots(X[:, 0], 1).tolist() == [inner[19]]
    model = MARS(knots=1).fit(X, y)
    found = {knotted(term, 0) for term in model.terms} - {None}
    print(f"  one knot: x0 knots {found} against {inner[19]:.6g}")
    assert found and all(knot == pytest.approx(inner[19], abs=1e-6) for knot in found)


def test_pickled_model_predicts_alike():
    print("checking a pickled and restored model predicts as the original")
    X = unit_points(120, 4, seed=53)
    model = MARS().fit(X, X[:, 0] ** 2 + X[:, 3])
    restored = pickle.loads(pickle.dumps(model))
    held = unit_points(30, 4, seed=54)
    assert np.array_equal(restored.predict(held), model.predict(held))


@pytest.mark.parametrize("pairs", [1, 3, 6])
def test_forward_pass_stops_at_max_pairs(pairs):
    print(f"checking the forward pass stops at {pairs} pairs on noise")
    X = unit_points(200, 4, seed=37)
    y = np.random.default_rng(37).normal(0.0, 1.0, 200)
    model = MARS(max_pairs=pairs, least_improvement=0.0).fit(X, y)
    print(f"  {len(model.forward_rss) - 1} pairs, {len(model.forward_terms)} terms")
    assert len(model.forward_rss) - 1 == pairs
    assert len(model.forward_terms) <= 2 * pairs + 1
    assert np.all(np.diff(model.forward_rss) <= 0)


def smooth(points):
    return np.log(1.0 + points[:, 0]) * (0.3 + points[:, 1]) + np.sin(2.0 * points[:, 2]) + 0.2 * points[:, 3]


@pytest.mark.parametrize("count", [300, 1000])
def test_default_fit_accuracy_and_time(count):
    print(f"checking the held-out error of default fits on a smooth 4-D function, {count} points, and timing them")
    X = unit_points(count, 4, seed=41)
    y = smooth(X)
    MARS().fit(X, y)
    times = []
    for _ in range(5):
        start = time.perf_counter()
        model = MARS().fit(X, y)
        times.append(time.perf_counter() - start)
    spread = float(np.std(smooth(np.random.default_rng(99).random((500, 4)))))
    error = held_out_rms(model, smooth, 4)
    print(f"  {count} points: median {1e3 * np.median(times):.1f} ms, {len(model.terms)} terms, "
          f"held-out rms {error:.2e} ({100 * error / spread:.2f} % of the spread)")

    # Hold the error to 5 % of the spread, as for the product; a fit stopped at six pairs misses it
    assert error < 0.05 * spread
    short = MARS(max_pairs=6).fit(X, y)
    short_error = held_out_rms(short, smooth, 4)
    print(f"  six pairs: {len(short.terms)} terms, held-out rms {100 * short_error / spread:.2f} % of the spread")
    assert short_error >= 0.05 * spread
