# Transform menus and their choice

import time
from dataclasses import replace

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


class MenuError(ValueError):
    pass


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
    tie) and moves on.
    Returns the chosen transform, its one-start model and the scores of every candidate tried, in order.
    """
    X, y = _checked_inputs(X, y)
    menu = check_menu(menu)
    if method in NO_EXTRA_AXIS:
        menu["slew_load_axis"] = OPTIONAL_MENU["slew_load_axis"]
    keys = [key for key in SEARCH_ORDER if kind == "delay" or key != "delay_scale_ps"]
    tried, models = {}, {}

    def score(transform):
        if transform not in tried:
            candidate = ResponseModel(method, kind, seed=seed, transform=transform, restarts=0,
                                      tolerance=SEARCH_TOLERANCE, settings=settings).fit(X, y)
            choice = choose_method(X, y, kind, None, methods=(method,), folds=folds, seed=seed,
                                   fitted={method: candidate})
            tried[transform] = (choice.scores[method], choice.worst[method])
            models[transform] = candidate
        return tried[transform][0]

    best = Transform(**{key: values[0] for key, values in menu.items()})
    best_score = score(best)
    for key in keys:
        for value in menu[key]:
            trial = replace(best, **{key: value})
            trial_score = score(trial)
            if trial_score < best_score:
                best, best_score = trial, trial_score

            # keep only the leading candidate's model
            for transform in list(models):
                if transform != best:
                    del models[transform]
    return best, models[best], [(transform, scores[0], scores[1]) for transform, scores in tried.items()]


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

        # refit Kriging from its one-start optimum to the default tolerance; the others have no optimizer
        if method == "kriging":
            models[method] = ResponseModel(method, kind, seed=seed, transform=transform, restarts=restarts,
                                           settings=settings).fit(X, y, start=first)
        else:
            models[method] = first
        record[method] = {
            "transform": transform.as_dict(),
            "describe": models[method].describe(),
            "candidates": [{"transform": candidate.as_dict(), "score": score, "worst": worst}
                           for candidate, score, worst in tried],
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

