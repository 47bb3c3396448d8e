# Transform menus and their choice by cross-validation

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr.space import Space, Transform, response_forward, response_inverse
from mocorr.surrogates import ResponseModel
from mocorr import surrogates, transforms
from mocorr.surrogates import bounded_descent
from mocorr.transforms import (DEFAULT_MENU, REFIT_RESTARTS, SEARCH_TOLERANCE, MenuError, check_menu, choose_transform,
                               fit_with_menu, menu_size, search_settings)

POINTS = 80


def design(count, seed):
    return Space().from_unit(qmc.LatinHypercube(d=4, seed=seed).random(count))


def shifted_slew(points, shift_ff=4.0):
    # log of the response is linear in log(load + shift), so only that shift makes it a plane
    slew, load, vdd, temp = np.asarray(points).T
    return np.exp(1.0 + 0.3 * np.log(slew) + 0.8 * np.log(load + shift_ff) - 0.9 * np.log(vdd - 0.45)
                  + 0.002 * temp)


def menu(**changes):
    base = {"delay_scale_ps": [20.0], "load_shift_ff": [0.0], "slew_shift_ps": [0.0], "supply_shift_v": [0.45]}
    base.update(changes)
    return base


# Choice by cross-validation

@pytest.mark.parametrize("loads", [[0, 2, 4, 8], [8, 4, 2, 0], [4, 0], [0, 4]])
def test_known_load_shift_is_chosen(loads):
    print(f"a response that is a plane in log(load + 4 fF), load menu {loads}")
    points = design(POINTS, seed=3)
    chosen, _, tried = choose_transform(points, shifted_slew(points), "slew", "rbf", menu(load_shift_ff=loads))
    for transform, score, worst, _ in tried:
        print(f"  load shift {transform.load_shift_ff:g} fF: CV score {score:.4f}, worst {worst:.3f}")
    assert chosen.load_shift_ff == 4.0
    assert len(tried) == len(loads)


def test_search_goes_one_axis_at_a_time():
    print("the search tries each axis with the others at their best so far")
    points = design(POINTS, seed=3)
    _, _, tried = choose_transform(points, shifted_slew(points), "slew", "rbf",
                                   menu(load_shift_ff=[0, 4], slew_shift_ps=[0, 20], supply_shift_v=[0.45, 0.6],
                                        delay_scale_ps=[20, 100]))
    order = [(t.load_shift_ff, t.slew_shift_ps, t.supply_shift_v) for t, *_ in tried]
    print(f"  tried {order}")

    # a slew has no delay scale, so three axes of two entries give four candidates
    assert order == [(0, 0, 0.45), (4, 0, 0.45), (4, 20, 0.45), (4, 0, 0.6)]
    assert menu_size(check_menu(menu(load_shift_ff=[0, 4], slew_shift_ps=[0, 20], supply_shift_v=[0.45, 0.6],
                                     delay_scale_ps=[20, 100])), "slew") == 4
    assert menu_size(check_menu(DEFAULT_MENU), "delay") == 10


def test_tie_keeps_the_earlier_entry():
    print("a delay scale cannot matter to a slew, so the first entry stays")
    points = design(POINTS, seed=3)
    chosen, _, tried = choose_transform(points, shifted_slew(points), "slew", "rbf", menu(delay_scale_ps=[100, 20]))
    assert chosen.delay_scale_ps == 100 and len(tried) == 1


def test_kriging_candidates_start_once():
    print("Kriging candidates take one optimizer start at the loose tolerance, the winner one start from the "
          "candidate's optimum at the default tolerance")
    points = design(60, seed=5)
    values = shifted_slew(points)
    models, choice, record = fit_with_menu(points, values, "slew", ["kriging", "rbf"], menu(load_shift_ff=[0, 4]))
    entry = record["kriging"]
    print(f"  kriging chose {entry['transform']}, search {entry['search_s']} s, refit {entry['refit_s']} s")
    assert entry["transform"]["load_shift_ff"] == 4.0
    assert [candidate["transform"]["load_shift_ff"] for candidate in entry["candidates"]] == [0.0, 4.0]
    assert models["kriging"].restarts == REFIT_RESTARTS == 0 and models["kriging"].model.restarts == 0
    assert models["kriging"].tolerance is None
    assert models["kriging"].transform.load_shift_ff == 4.0
    assert choice.winner in ("kriging", "rbf") and set(choice.scores) == {"kriging", "rbf"}

    # the refit is no worse than the loose candidate that it starts from, by likelihood
    candidate = ResponseModel("kriging", "slew", transform=models["kriging"].transform, restarts=0,
                              tolerance=SEARCH_TOLERANCE).fit(points, values)
    full = models["kriging"].model.regressor.log_marginal_likelihood_value_
    one = candidate.model.regressor.log_marginal_likelihood_value_
    print(f"  log marginal likelihood: loose candidate {one:.3f}, refit {full:.3f}")
    assert full >= one - 1e-6


# Menus

@pytest.mark.parametrize("broken, message", [
    ({"load_shift_ff": []}, "load_shift_ff is empty"),
    ({"nokey_ff": [1]}, r"unknown transform menu keys \['nokey_ff'\]"),
    ({"slew_shift_ps": "0"}, "must be a list of numbers"),
    ({"supply_shift_v": [0.75]}, r"log\(vdd - v\) undefined"),
    ({"supply_shift_v": [0.749]}, None),
    ({"delay_scale_ps": [0]}, "must be positive"),
    ({"load_shift_ff": [True]}, "not a number"),
    ({"slew_shift_ps": [-18.6]}, r"log\(slew \+ a\) undefined"),
    ({"slew_shift_ps": [-18.5]}, None),
])
def test_menu_limits(broken, message):
    print(f"menu change {broken}")
    if message is None:
        check_menu(menu(**broken))
        return
    with pytest.raises(MenuError, match=message):
        check_menu(menu(**broken))


def test_missing_menu_key():
    print("checking that a menu without a supply shift fails")
    incomplete = menu()
    del incomplete["supply_shift_v"]
    with pytest.raises(MenuError, match="lacks supply_shift_v"):
        check_menu(incomplete)
    with pytest.raises(MenuError, match="table of lists"):
        check_menu([0, 4])


# Transforms

def test_transform_axes():
    print("a transform maps the box corners onto the unit cube and its delays through asinh(d / s)")
    transform = Transform(20.0, 4.0, 0.6, 100.0)
    corners = Space().corners()
    unit = transform.space().to_unit(corners)
    assert np.allclose(np.sort(np.unique(np.round(unit, 12))), [0.0, 1.0])

    # log(load + 4) puts 1 fF at 0 and 300 fF at 1, and 10 fF at log(14/5)/log(304/5)
    load = transform.space().axes[1].to_unit([10.0])[0]
    assert load == pytest.approx(np.log(14 / 5) / np.log(304 / 5), rel=1e-12)
    values = np.array([-30.0, 0.0, 45.0, 4000.0])
    assert np.allclose(response_forward("delay", values, 100.0), np.arcsinh(values / 100.0))
    assert np.allclose(response_inverse("delay", response_forward("delay", values, 100.0), 100.0), values)
    print(f"  {transform.text('delay')}")
    assert transform.text("delay").endswith("asinh(d / 100 ps)")


@pytest.mark.parametrize("fields, message", [
    ({"supply_shift_v": 0.75}, "supply shift"),
    ({"load_shift_ff": -1.0}, "load shift"),
    ({"delay_scale_ps": -5.0}, "delay scale"),
    ({"slew_shift_ps": float("nan")}, "finite"),
])
def test_bad_transform(fields, message):
    print(f"checking that a transform with {fields} fails")
    with pytest.raises(ValueError, match=message):
        Transform(**fields)


def test_candidates_stop_early(monkeypatch):
    print("a one-start candidate at the search tolerance takes fewer likelihood evaluations than a full one")
    points = design(120, seed=8)
    values = shifted_slew(points, shift_ff=2.0) * (1 + 0.05 * np.sin(points[:, 0] / 300.0))
    counts = {}
    for tolerance in (None, SEARCH_TOLERANCE):
        calls = []

        # count the optimizer's evaluations of the likelihood it minimizes
        def counting(objective, initial, bounds, tolerance=None):
            def counted(theta):
                calls.append(theta)
                return objective(theta)
            return bounded_descent(counted, initial, bounds, tolerance)
        monkeypatch.setattr(surrogates, "bounded_descent", counting)
        model = ResponseModel("kriging", "slew", transform=Transform(), restarts=0, tolerance=tolerance)
        model.fit(points, values)
        counts[tolerance] = len(calls)
        print(f"  tolerance {tolerance}: {len(calls)} evaluations, log likelihood "
              f"{model.model.regressor.log_marginal_likelihood_value_:.3f}")
    assert counts[SEARCH_TOLERANCE] < counts[None]


# The slew-less-load axis

def kinked_slew(points):
    # the output slew follows the larger of a load-driven and an input-driven slew, with a sharp bend between
    slew, load, vdd, temp = np.asarray(points).T
    driven = np.log(3.0 * load / (vdd - 0.45))
    followed = np.log(0.25 * slew)
    return np.exp(np.logaddexp(8 * driven, 8 * followed) / 8)


def test_slew_load_axis_columns():
    print("the slew-less-load axis is (u_slew - u_load + 1) / 2 of the transformed unit columns")
    points = np.array([[2507.4, 1.0, 1.2, 25.0], [18.6, 300.0, 1.2, 25.0], [18.6, 1.0, 0.75, -50.0],
                       [150.0, 20.0, 0.9, 60.0]])
    plain = Transform(20.0, 4.0, 0.6, 100.0).space().to_unit(points)
    extra = Transform(20.0, 4.0, 0.6, 100.0, slew_load_axis=1).space().to_unit(points)
    assert plain.shape == (4, 4) and extra.shape == (4, 5)
    assert np.array_equal(extra[:, :4], plain)
    assert np.allclose(extra[:, 4], (plain[:, 0] - plain[:, 1] + 1) / 2)
    assert extra[0, 4] == pytest.approx(1.0) and extra[1, 4] == pytest.approx(0.0)
    assert extra[2, 4] == pytest.approx(0.5)
    print(f"  {Transform(slew_load_axis=1).text('slew')}")
    assert "slew less load axis" in Transform(slew_load_axis=1).text("slew")
    assert "slew less load axis" not in Transform().text("slew")


@pytest.mark.parametrize("pair", [(0, 0), (0, 4), (1,)])
def test_bad_derived_axis(pair):
    print(f"checking that a derived axis {pair} fails")
    with pytest.raises(ValueError, match="derived axis"):
        Space(derived=(pair,))


@pytest.mark.parametrize("value, message", [(0.5, "must be 0"), (2, "must be 0"), (-1, "must be 0"),
                                            (True, "finite numbers"), (1, None), (0, None)])
def test_slew_load_axis_values(value, message):
    print(f"slew_load_axis {value!r}")
    if message is None:
        Transform(slew_load_axis=value)
        check_menu(menu(slew_load_axis=[value]))
        return
    with pytest.raises(ValueError, match=message):
        Transform(slew_load_axis=value)
    with pytest.raises(MenuError):
        check_menu(menu(slew_load_axis=[value]))


def test_menu_without_the_axis():
    print("a menu that leaves the slew-less-load axis out never adds it")
    checked = check_menu(menu())
    assert checked["slew_load_axis"] == (0.0,)
    assert check_menu(menu(slew_load_axis=[0, 1]))["slew_load_axis"] == (0.0, 1.0)
    assert menu_size(checked, "slew") == 1


def test_kinked_slew_takes_the_axis():
    print("a slew that bends along the slew-less-load direction takes the extra axis by cross-validation")
    points = design(POINTS, seed=3)
    chosen, _, tried = choose_transform(points, kinked_slew(points), "slew", "kriging",
                                        menu(slew_load_axis=[0, 1]))
    for transform, score, worst, _ in tried:
        print(f"  slew_load_axis {transform.slew_load_axis:g}: CV score {score:.4f}, worst {worst:.3f}")
    scores = {transform.slew_load_axis: score for transform, score, *_ in tried}
    assert chosen.slew_load_axis == 1 and scores[1] < scores[0]

    # RBF never takes the axis, because its linear tail would be singular
    chosen, _, tried = choose_transform(points, kinked_slew(points), "slew", "rbf", menu(slew_load_axis=[0, 1]))
    assert chosen.slew_load_axis == 0 and len(tried) == 1


# Subset search of the Kriging menu

def subset_settings(points, carried, mode="subset"):
    return {"search": {"mode": mode, "points": points, "carried": carried}}


def test_subset_search_finds_the_known_shift():
    print("the subset search of Kriging picks the one load shift that makes a slew a plane, and scores its "
          "carried candidates on every point")
    points = design(160, seed=6)
    loads = [0, 2, 4, 8]
    chosen, model, tried = choose_transform(points, shifted_slew(points), "slew", "kriging",
                                            menu(load_shift_ff=loads), settings=subset_settings(60, 2))
    for transform, score, worst, count in tried:
        print(f"  load shift {transform.load_shift_ff:g} fF on {count} points: CV score {score:.4f}")
    assert chosen.load_shift_ff == 4.0 and model.transform == chosen
    assert [count for *_, count in tried] == [160] + [60] * len(loads) + [160] * 2
    carried = [transform.load_shift_ff for transform, *_, count in tried[-2:]]
    assert 4.0 in carried and len(set(carried)) == 2


def test_delay_scale_and_axis_are_searched_on_every_point():
    print("the subset search tries the extra axis and the delay scale on every point, and the shifts on the "
          "subset from their choice")
    points = design(120, seed=6)
    values = shifted_slew(points)
    chosen, _, tried = choose_transform(points, values, "delay", "kriging",
                                        menu(slew_load_axis=[0, 1], delay_scale_ps=[20, 100], load_shift_ff=[0, 4]),
                                        settings=subset_settings(50, 1))
    for transform, score, worst, count in tried:
        print(f"  axis {transform.slew_load_axis:g}, scale {transform.delay_scale_ps:g} ps, load shift "
              f"{transform.load_shift_ff:g} fF on {count} points: CV score {score:.4f}")
    first = [(t.slew_load_axis, t.delay_scale_ps, t.load_shift_ff) for t, *_ in tried[:3]]
    axis = first[2][0]
    assert [count for *_, count in tried] == [120, 120, 120, 50, 50, 120]
    assert first == [(0, 20, 0), (1, 20, 0), (axis, 100, 0)]

    # the subset candidates keep the axis and the scale chosen on every point
    subset = [transform for transform, *_, count in tried if count == 50]
    assert {(t.slew_load_axis, t.delay_scale_ps) for t in subset} == {(chosen.slew_load_axis, chosen.delay_scale_ps)}


def test_full_search_stays_available():
    print("the full search scores every candidate on every point, and a table no larger than the subset is "
          "searched in full")
    points = design(90, seed=6)
    values = shifted_slew(points)
    for settings in (subset_settings(60, 2, mode="full"), subset_settings(90, 2), subset_settings(120, 2)):
        chosen, _, tried = choose_transform(points, values, "slew", "kriging", menu(load_shift_ff=[0, 4]),
                                            settings=settings)
        print(f"  {settings['search']}: {[(t.load_shift_ff, count) for t, *_, count in tried]}")
        assert [count for *_, count in tried] == [90, 90] and chosen.load_shift_ff == 4.0

    # RBF is searched in full under the subset setting too
    _, _, tried = choose_transform(points, values, "slew", "rbf", menu(load_shift_ff=[0, 4]),
                                   settings=subset_settings(60, 2))
    assert [count for *_, count in tried] == [90, 90]


def test_subset_winner_is_fitted_on_every_point():
    print("after a subset search the Kriging winner is fitted once on every point at the search tolerance; "
          "after a full search at the default tolerance")
    points = design(90, seed=6)
    values = shifted_slew(points)
    for settings, tolerance in ((subset_settings(60, 2), SEARCH_TOLERANCE),
                                (subset_settings(60, 2, mode="full"), None)):
        models, _, record = fit_with_menu(points, values, "slew", ["kriging"], menu(load_shift_ff=[0, 4]),
                                          settings=settings)
        model = models["kriging"]
        print(f"  {settings['search']['mode']}: tolerance {model.tolerance}, "
              f"{len(model.model.regressor.X_train_)} training points, chose {record['kriging']['describe']}")
        assert model.tolerance == tolerance and model.model.tolerance == tolerance
        assert len(model.model.regressor.X_train_) == 90 and model.transform.load_shift_ff == 4.0


@pytest.mark.parametrize("order", [(2.0, 1.0), (1.0, 2.0)])
def test_carried_winner_is_the_least_full_score(monkeypatch, order):
    print(f"of two carried candidates the one with the lower full-data score wins, scores {order}")
    points = design(80, seed=6)
    values = shifted_slew(points)
    real = transforms._cv_score

    # give the two full-data scores in the order of the case, and the subset scores as they come
    def scored(X, y, kind, method, candidate, folds, seed):
        score, worst = real(X, y, kind, method, candidate, folds, seed)
        if len(y) == len(values):
            return order[0] if candidate.transform.load_shift_ff == 0.0 else order[1], worst
        return score, worst
    monkeypatch.setattr(transforms, "_cv_score", scored)
    chosen, _, tried = choose_transform(points, values, "slew", "kriging", menu(load_shift_ff=[0, 4]),
                                        settings=subset_settings(40, 2))
    expected = 4.0 if order[0] > order[1] else 0.0
    print(f"  chose load shift {chosen.load_shift_ff:g} fF")
    assert chosen.load_shift_ff == expected


@pytest.mark.parametrize("search, message", [
    ({"mode": "fast"}, "subset or full"),
    ({"points": 0}, "points must be a positive"),
    ({"points": True}, "points must be a positive"),
    ({"carried": 0}, "carried must be a positive"),
    ({"carried": 2.5}, "carried must be a positive"),
    ({"subset": 200}, "may set only"),
    ({"points": 1, "carried": 1}, None),
])
def test_search_settings_limits(search, message):
    print(f"menu search settings {search}")
    if message is None:
        assert search_settings({"search": search})["points"] == 1
        return
    with pytest.raises(MenuError, match=message):
        search_settings({"search": search})
