# Transform menus and their choice

import time
from dataclasses import replace

import numpy as np

from .space import Transform
from .surrogates import HybridModel, ResponseModel, _checked_inputs, choose_method

# Members of the hybrid, each with its own chosen transform
HYBRID_MEMBERS = ("kriging", "rbf", "mars")

# Menus of each shift and of the slew-less-load axis; the first entry of each is where the search starts
DEFAULT_MENU = {
    "slew_load_axis": (0.0, 1.0),
    "delay_scale_ps": (20.0, 100.0),
    "load_shift_ff": (0.0, 2.0, 4.0, 8.0),
    "slew_shift_ps": (0.0, 20.0, 100.0),
    "supply_shift_v": (0.45, 0.3, 0.6),
}

# Order in which the axes are searched; the extra axis goes first, so the shifts are chosen with it in place
SEARCH_ORDER = ("slew_load_axis", "delay_scale_ps", "load_shift_ff", "slew_shift_ps", "supply_shift_v")

# Menu entries that a study may leave out, and what they then hold
OPTIONAL_MENU = {"slew_load_axis": (0.0,)}

# Methods that never take the slew-less-load axis. RBF's linear tail is singular on a column that is a
# sum of two others.
NO_EXTRA_AXIS = ("rbf",)

# Candidates stop their one optimizer start at this relative change of the likelihood, which halves
# their iterations at a thousand points; the winner's refit runs to scipy's default
SEARCH_TOLERANCE = 1e-5

# Random restarts of the winner's refit. None is drawn, because on the eight sg13g2_nand2_1 responses at
# 880 points three restarts never moved the optimum that the search's start reached, and took 37 to 56 %
# of each Kriging fit.
REFIT_RESTARTS = 0


# Menu search of Kriging: candidates on a seeded subset of this many training points, and the best
# carried ones scored again on every point with their subset kernels; "full" fits and scores every
# candidate on every point. A 140-point subset chose a transform that missed the write bound on the
# sg13g2_nand2_1 A-Y cell_rise (3.91 %), so 200 is used.
SEARCH_DEFAULTS = {"mode": "subset", "points": 200, "carried": 3}
SEARCH_MODES = ("subset", "full")

# Methods whose menu search may run on a subset; Kriging took 594 s of the 668 s of the nand2 fitting work
SUBSET_METHODS = ("kriging",)

# Axes that the subset search still searches on every point. On a 200-point subset the sg13g2_nand2_1 A-Y
# cell_rise took the 20 ps delay scale, whose best candidate scored 0.45 on every point against 0.235 at
# 100 ps, and missed the write bound at 3.91 %.
EVERY_POINT_AXES = ("slew_load_axis", "delay_scale_ps")


class MenuError(ValueError):
    pass


def search_settings(settings):
    """The menu search of a study's method settings, the defaults where it names none."""
    search = {**SEARCH_DEFAULTS, **((settings or {}).get("search") or {})}
    if set(search) != set(SEARCH_DEFAULTS):
        raise MenuError(f"the menu search may set only {', '.join(SEARCH_DEFAULTS)}")
    if search["mode"] not in SEARCH_MODES:
        raise MenuError(f"the menu search mode must be {' or '.join(SEARCH_MODES)}, got {search['mode']!r}")
    for key in ("points", "carried"):
        value = search[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MenuError(f"the menu search's {key} must be a positive whole number, got {value!r}")
    return search


def check_menu(menu):
    """A menu as a dict of tuples, with every key present once and every entry a valid transform."""
    if not isinstance(menu, dict):
        raise MenuError(f"a transform menu is a table of lists, got {type(menu).__name__}")
    unknown = set(menu) - set(SEARCH_ORDER)
    if unknown:
        raise MenuError(f"unknown transform menu keys {sorted(unknown)}; known: {', '.join(SEARCH_ORDER)}")
    menu = {**OPTIONAL_MENU, **menu}
    missing = set(SEARCH_ORDER) - set(menu)
    if missing:
        raise MenuError(f"the transform menu lacks {', '.join(sorted(missing))}")
    checked = {}
    for key in SEARCH_ORDER:
        values = menu[key]
        if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
            raise MenuError(f"transform menu {key} must be a list of numbers, got {values!r}")
        values = list(values)
        if not values:
            raise MenuError(f"transform menu {key} is empty")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise MenuError(f"transform menu {key} holds something that is not a number: {values}")
        if len(set(values)) != len(values):
            raise MenuError(f"transform menu {key} lists a value twice: {values}")

        # build each entry once so that an impossible shift fails here, not in the middle of a fit
        for value in values:
            try:
                Transform(**{key: float(value)})
            except ValueError as error:
                raise MenuError(f"transform menu {key}: {error}") from None
        checked[key] = tuple(float(value) for value in values)
    return checked


def menu_size(menu, kind):
    """Number of candidates a search tries at most."""
    keys = [key for key in SEARCH_ORDER if kind == "delay" or key != "delay_scale_ps"]
    return 1 + sum(len(menu[key]) - 1 for key in keys)


def choose_transform(X, y, kind, method, menu, folds=5, seed=0, settings=None):
    """Search the menu one axis at a time by cross-validation on the training points.

    Each candidate is fitted with one optimizer start at a loose stopping tolerance, and its folds reuse
    that fit's kernel. The search starts from the first entry of every menu, tries each entry of one
    axis with the others held at their best so far, keeps the lowest score (the earlier entry on a
    tie) and moves on. Under the subset search Kriging searches the extra axis and the delay scale on
    every point and the shifts on a seeded subset of the training points, and its best few candidates
    are scored again on every point with their subset kernels held.
    Returns the chosen transform, its model on every point (a one-start fit, or the subset kernel held)
    and the candidates tried, in order, each as (transform, score, worst, points).
    """
    X, y = _checked_inputs(X, y)
    menu = check_menu(menu)
    if method in NO_EXTRA_AXIS:
        menu["slew_load_axis"] = OPTIONAL_MENU["slew_load_axis"]
    search = search_settings(settings)
    if not searches_subset(method, len(y), settings):
        best, models, tried = _coordinate_search(X, y, kind, method, menu, folds, seed, settings)
        return best, models[best], [(transform, *scores, len(y)) for transform, scores in tried.items()]

    # search the extra axis and the delay scale on every point
    first = {key: (values if key in EVERY_POINT_AXES else values[:1]) for key, values in menu.items()}
    start, _, tried = _coordinate_search(X, y, kind, method, first, folds, seed, settings)
    record = [(transform, *scores, len(y)) for transform, scores in tried.items()]

    # search the shifts on a seeded subset, from that choice
    rows = np.sort(np.random.default_rng(seed).choice(len(y), size=search["points"], replace=False))
    shifts = {key: ((getattr(start, key),) if key in EVERY_POINT_AXES else values) for key, values in menu.items()}
    _, models, tried = _coordinate_search(X[rows], y[rows], kind, method, shifts, folds, seed, settings,
                                          keep=search["carried"])
    record += [(transform, *scores, len(rows)) for transform, scores in tried.items()]

    # score the leading candidates on every point with their subset kernels
    carried = sorted(models, key=lambda transform: tried[transform][0])
    best, best_score, best_model = None, np.inf, None
    for transform in carried:
        candidate = _on_every_point(X, y, kind, method, transform, seed, settings, models[transform])
        score, worst = _cv_score(X, y, kind, method, candidate, folds, seed)
        record.append((transform, score, worst, len(y)))
        if score < best_score:
            best, best_score, best_model = transform, score, candidate
    return best, best_model, record


def searches_subset(method, count, settings):
    """Whether a method's menu is searched on a subset of a table of count training points."""
    search = search_settings(settings)
    return method in SUBSET_METHODS and search["mode"] == "subset" and count > search["points"]


def _candidate(X, y, kind, method, transform, seed, settings):
    """A one-start fit at the search tolerance."""
    model = ResponseModel(method, kind, seed=seed, transform=transform, restarts=0, tolerance=SEARCH_TOLERANCE,
                          settings=settings)
    return model.fit(X, y)


def _on_every_point(X, y, kind, method, transform, seed, settings, subset_model):
    """A subset candidate's kernel on every point, one factorisation and no search.

    Where that kernel is singular on every point, as a noise term at its floor can be once the points
    lie closer than in the subset, the candidate gets a one-start fit of its own instead.
    """
    try:
        return subset_model.refit_frozen(X, y)
    except np.linalg.LinAlgError:
        return _candidate(X, y, kind, method, transform, seed, settings)


def _cv_score(X, y, kind, method, candidate, folds, seed):
    choice = choose_method(X, y, kind, None, methods=(method,), folds=folds, seed=seed, fitted={method: candidate})
    return choice.scores[method], choice.worst[method]


def _coordinate_search(X, y, kind, method, menu, folds, seed, settings, keep=1):
    """One axis at a time from the first entries; the scores of every candidate tried and the models of the
    keep best."""
    keys = [key for key in SEARCH_ORDER if kind == "delay" or key != "delay_scale_ps"]
    tried, models = {}, {}

    def score(transform):
        if transform not in tried:
            candidate = _candidate(X, y, kind, method, transform, seed, settings)
            tried[transform] = _cv_score(X, y, kind, method, candidate, folds, seed)
            models[transform] = candidate

            # keep only the leading models, by score and then by the order tried
            for dropped in sorted(models, key=lambda key: tried[key][0])[keep:]:
                del models[dropped]
        return tried[transform][0]

    best = Transform(**{key: values[0] for key, values in menu.items()})
    best_score = score(best)
    for key in keys:
        for value in menu[key]:
            trial = replace(best, **{key: value})
            trial_score = score(trial)
            if trial_score < best_score:
                best, best_score = trial, trial_score
    return best, models, tried


def fit_with_menu(X, y, kind, methods, menu, seed=0, folds=5, restarts=REFIT_RESTARTS, settings=None):
    """Choose a transform for each method, refit each winner, weigh the hybrid's members,
    then choose the method.

    Returns the fitted models by method, the method choice and a record of the search for each method.
    """
    X, y = _checked_inputs(X, y)
    models, record = {}, {}
    for method in [method for method in methods if method != "hybrid"]:
        start = time.perf_counter()
        transform, first, tried = choose_transform(X, y, kind, method, menu, folds=folds, seed=seed,
                                                   settings=settings)
        searched = time.perf_counter()

        # Refit Kriging on every point from its search kernel, to the default tolerance after a full search
        # and to the search tolerance after a subset search, whose refit starts from a kernel of fewer
        # points and took longer than the search itself. The others have no optimizer.
        if method == "kriging":
            tolerance = SEARCH_TOLERANCE if searches_subset(method, len(y), settings) else None
            models[method] = ResponseModel(method, kind, seed=seed, transform=transform, restarts=restarts,
                                           tolerance=tolerance, settings=settings).fit(X, y, start=first)
        else:
            models[method] = first
        record[method] = {
            "transform": transform.as_dict(),
            "describe": models[method].describe(),
            "candidates": [{"transform": candidate.as_dict(), "score": score, "worst": worst, "points": points}
                           for candidate, score, worst, points in tried],
            "search_s": round(searched - start, 3),
            "refit_s": round(time.perf_counter() - searched, 3),
        }

    # weigh the members on out-of-fold predictions
    if "hybrid" in methods:
        missing = [member for member in HYBRID_MEMBERS if member not in models]
        if missing:
            raise MenuError(f"the hybrid needs {', '.join(missing)} among the methods")
        start = time.perf_counter()
        hybrid = HybridModel({member: models[member] for member in HYBRID_MEMBERS}, kind, seed=seed,
                             dimension=X.shape[1]).fit(X, y)
        models["hybrid"] = hybrid
        record["hybrid"] = {"transform": None, "describe": hybrid.describe(), "weights": hybrid.weights,
                            "candidates": [], "search_s": round(time.perf_counter() - start, 3), "refit_s": 0.0}
    order = tuple(method for method in methods)
    choice = choose_method(X, y, kind, None, methods=order, folds=folds, seed=seed, fitted=models,
                           settings=settings)
    return models, choice, record

