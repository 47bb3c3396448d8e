# LOLA-Voronoi sequential design

import itertools
from dataclasses import dataclass

import numpy as np
from scipy.spatial import cKDTree
from scipy.stats import qmc

# Column scores below this share of the column's largest magnitude count as zero. A linear
# column leaves rounding residuals, which the division by the column sum would lift to full weight.
FLAT = 1e-9

# Relative rise a neighbourhood swap must give, so that rounding cannot make two sets swap forever
RISE = 1e-12


class AdaptiveError(ValueError):
    """Bad arguments or runs for the sequential design."""


@dataclass
class Design:
    """Unit points in run order, their responses (NaN rows for failed runs) and the round of each."""
    points: np.ndarray
    values: np.ndarray
    rounds: np.ndarray


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise AdaptiveError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise AdaptiveError(f"{name} must be at least {least}, not {value}")
    return int(value)


def _unit_points(points, name="points"):
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise AdaptiveError(f"{name} are not numbers: {error}") from None
    if points.ndim != 2 or points.shape[0] < 1 or points.shape[1] < 1:
        raise AdaptiveError(f"{name} must be a non-empty table of rows by dimensions, not shape {points.shape}")
    if not np.all(np.isfinite(points)):
        raise AdaptiveError(f"{name} hold a value that is not finite")
    if np.any((points < 0) | (points > 1)):
        raise AdaptiveError(f"{name} must lie in the unit box [0, 1]^{points.shape[1]}")
    return points


def _values(values, count):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise AdaptiveError(f"values are not numbers: {error}") from None
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != count or values.shape[1] < 1:
        raise AdaptiveError(f"values must have {count} rows and at least one column, not shape {values.shape}")
    if np.any(np.isinf(values)):
        raise AdaptiveError("values hold an infinity; mark a failed run with a NaN row instead")
    return values


def _check_distinct(points):
    if len(points) < 2:
        return
    distance, index = cKDTree(points).query(points, k=2)
    same = np.flatnonzero(distance[:, 1] == 0)
    if len(same):
        first = same[0]
        other = index[first, 1] if index[first, 1] != first else index[first, 0]
        raise AdaptiveError(f"points {first} and {other} coincide")


def box_corners(dimension):
    """Every corner of the unit box, 2^D rows of zeros and ones."""
    dimension = _whole("dimension", dimension, 1)
    return np.array(list(itertools.product((0.0, 1.0), repeat=dimension)))


def initial_design(dimension, count, seed):
    """The box corners, then a Latin hypercube of `count` points."""
    dimension = _whole("dimension", dimension, 1)
    count = _whole("initial count", count, 0)
    seed = _whole("seed", seed, 0)
    hypercube = qmc.LatinHypercube(d=dimension, seed=seed).random(count) if count else np.empty((0, dimension))
    return np.vstack([box_corners(dimension), hypercube])


def _cross_polytope_score(distance, pair):
    """Neighbourhood score R / C with R = A / (sqrt(2) C), for sets given by their distances."""
    cohesion = distance.mean(axis=-1)
    adhesion = pair.min(axis=-1).mean(axis=-1)
    return adhesion / (np.sqrt(2.0) * cohesion**2)


def _line_neighbourhoods(offsets, nearest):
    """Best pair of neighbours on a line, tried exhaustively, with the paper's ratio for one dimension."""
    rows = np.arange(len(offsets))
    pairs = np.array(list(itertools.combinations(range(offsets.shape[1]), 2)))
    first = offsets[:, pairs[:, 0], 0]
    second = offsets[:, pairs[:, 1], 0]
    ratio = 1.0 - np.abs(first + second) / (np.abs(first) + np.abs(second) + np.abs(first - second))
    score = ratio / ((np.abs(first) + np.abs(second)) / 2.0)

    # keep the nearest pair on ties
    best = np.argmax(score, axis=1)
    return nearest[rows[:, None], pairs[best]]


def _greedy_neighbourhoods(offsets, nearest, size):
    """Swap the nearest points for further candidates while the neighbourhood score rises."""
    count, pool, _ = offsets.shape
    distance = np.linalg.norm(offsets, axis=2)
    pair = np.linalg.norm(offsets[:, :, None, :] - offsets[:, None, :, :], axis=3)
    pair[:, np.arange(pool), np.arange(pool)] = np.inf
    chosen = np.tile(np.arange(size), (count, 1))
    slot = np.arange(size)

    # score the starting sets
    rows = np.arange(count)
    inner = pair[rows[:, None, None], chosen[:, :, None], chosen[:, None, :]]
    score = _cross_polytope_score(distance[rows[:, None], chosen], inner)

    # take the best swap of each point until no swap raises its score
    active = rows
    for _ in range(size * (pool - size)):
        if not len(active):
            break
        sets = chosen[active]
        near = distance[active[:, None], sets]
        inner = pair[active[:, None, None], sets[:, :, None], sets[:, None, :]]

        # find each member's nearest and second nearest fellow, to drop one member at a time
        closest = np.argmin(inner, axis=2)
        ordered = np.sort(inner, axis=2)
        without = np.where(closest[:, :, None] == slot[None, None, :], ordered[:, :, 1:2], ordered[:, :, 0:1])

        # find each candidate's nearest and second nearest member likewise
        outer = pair[active[:, None, None], np.arange(pool)[None, :, None], sets[:, None, :]]
        outer_closest = np.argmin(outer, axis=2)
        outer_ordered = np.sort(outer, axis=2)
        entering = np.where(outer_closest[:, :, None] == slot[None, None, :],
                            outer_ordered[:, :, 1:2], outer_ordered[:, :, 0:1])

        # score every swap of member s for candidate c as [point, s, c]
        staying = np.minimum(np.transpose(without, (0, 2, 1))[:, :, None, :], outer[:, None, :, :])
        staying[:, slot, :, slot] = 0.0
        adhesion = (staying.sum(axis=3) + np.transpose(entering, (0, 2, 1))) / size
        cohesion = (near.sum(axis=1)[:, None, None] - near[:, :, None] + distance[active][:, None, :]) / size
        trial = adhesion / (np.sqrt(2.0) * cohesion**2)
        member = np.zeros((len(active), pool), dtype=bool)
        member[np.arange(len(active))[:, None], sets] = True
        trial[np.broadcast_to(member[:, None, :], trial.shape)] = -np.inf

        # apply the swaps that raise the score
        flat = trial.reshape(len(active), -1)
        best = np.argmax(flat, axis=1)
        gain = flat[np.arange(len(active)), best]
        better = gain > score[active] * (1.0 + RISE)
        moved = active[better]
        chosen[moved, best[better] // pool] = best[better] % pool
        score[moved] = gain[better]
        active = moved
    return nearest[rows[:, None], chosen]


def neighbourhoods(points, size=None):
    """Indices of each point's LOLA neighbours, close to it and spread around it."""
    points = _unit_points(points)
    count, dimension = points.shape
    size = 2 * dimension if size is None else _whole("neighbourhood size", size, 2)
    if count < 2:
        raise AdaptiveError(f"a neighbourhood needs at least 2 points, not {count}")
    _check_distinct(points)

    # gather the nearest points as the pool of candidates, without the point itself
    size = min(size, count - 1)
    pool = min(4 * size, count - 1)
    _, nearest = cKDTree(points).query(points, k=pool + 1)
    nearest = nearest[:, 1:]
    offsets = points[nearest] - points[:, None, :]
    if pool == size:
        return nearest
    if dimension == 1 and size == 2:
        return _line_neighbourhoods(offsets, nearest)

    # Pick the set by greedy swaps, an approximation of the paper's neighbourhood choice:
    # the search over every set of 2D points costs too much at a thousand points.
    return _greedy_neighbourhoods(offsets, nearest, size)


def _column_scores(points, values):
    """LOLA nonlinearity of each point in each column, for points that all have values."""
    if len(points) < 2:
        return np.zeros(values.shape)
    neighbours = neighbourhoods(points)

    # fit each point's gradient to its neighbours by least squares
    offsets = points[neighbours] - points[:, None, :]
    rises = values[neighbours] - values[:, None, :]
    gradient = np.linalg.pinv(offsets) @ rises

    # sum what the plane leaves over
    scores = np.abs(rises - offsets @ gradient).sum(axis=1)
    scale = np.abs(values).max(axis=0)
    scores[scores <= FLAT * neighbours.shape[1] * scale] = 0.0
    return scores


def nonlinearity(points, values):
    """LOLA score of every point, each column divided by its sum, largest over the columns; NaN for failed rows."""
    points = _unit_points(points)
    values = _values(values, len(points))
    valid = ~np.any(np.isnan(values), axis=1)
    if not np.any(valid):
        raise AdaptiveError("every value row is NaN; there is nothing to score")

    # divide each column by its sum, leaving an all-zero column at zero
    scores = _column_scores(points[valid], values[valid])
    totals = scores.sum(axis=0)
    shares = np.divide(scores, totals, out=np.zeros_like(scores), where=totals > 0)
    combined = np.full(len(points), np.nan)
    combined[valid] = shares.max(axis=1)
    return combined


def _cells(points, candidates):
    """Owner of each candidate, and the candidates sorted by owner, farthest first, then by index."""
    distance, owner = cKDTree(points).query(candidates)
    order = np.lexsort((np.arange(len(candidates)), -distance, owner))
    starts = np.searchsorted(owner[order], np.arange(len(points) + 1))
    return owner, distance, order, starts


def voronoi_shares(points, candidates):
    """Share of the candidates nearest each point, and each point's farthest candidate (-1 for none)."""
    points = _unit_points(points)
    candidates = _unit_points(candidates, "candidates")
    if candidates.shape[1] != points.shape[1]:
        raise AdaptiveError(f"candidates have {candidates.shape[1]} dimensions, points {points.shape[1]}")
    owner, _, order, starts = _cells(points, candidates)
    shares = np.bincount(owner, minlength=len(points)) / len(candidates)
    farthest = np.where(starts[1:] > starts[:-1], order[np.minimum(starts[:-1], len(order) - 1)], -1)
    return shares, farthest


def next_batch(points, values, count, seed, monte_carlo=100):
    """`count` new unit points, at the far ends of the cells of the points of highest hybrid score."""
    points = _unit_points(points)
    values = _values(values, len(points))
    count = _whole("batch count", count, 1)
    seed = _whole("seed", seed, 0)
    monte_carlo = _whole("monte_carlo", monte_carlo, 1)
    _check_distinct(points)

    # estimate cell volumes from uniform candidates
    candidates = np.random.default_rng(seed).random((monte_carlo * len(points), points.shape[1]))
    owner, distance, order, starts = _cells(points, candidates)
    volume = np.bincount(owner, minlength=len(points)) / len(candidates)

    # add the nonlinearity share to the volume; failed points are not ranked
    error = nonlinearity(points, values)
    valid = np.flatnonzero(~np.isnan(error))
    total = error[valid].sum()
    hybrid = volume[valid] + (error[valid] / total if total > 0 else 0.0)
    ranked = valid[np.lexsort((valid, -hybrid))]

    # take the farthest candidate of each ranked cell; candidates on a point are never taken
    taken = []
    placed = {}
    used = np.zeros(len(candidates), dtype=bool)
    used[distance == 0] = True
    for point in ranked:
        cell = order[starts[point]:starts[point + 1]]
        cell = cell[~used[cell]]
        if len(cell):
            used[cell[0]] = True
            taken.append(cell[0])
            placed[point] = [cell[0]]
            if len(taken) == count:
                break

    # When the batch outgrows the ranked cells, go round the ranking again and put each
    # further point where it is farthest from the cell's point and the new points in it.
    while len(taken) < count:
        before = len(taken)
        for point in ranked:
            cell = order[starts[point]:starts[point + 1]]
            cell = cell[~used[cell]]
            if not len(cell):
                continue
            anchors = np.vstack([points[point], candidates[placed.get(point, [])]])
            spacing = np.linalg.norm(candidates[cell][:, None, :] - anchors[None, :, :], axis=2).min(axis=1)
            pick = cell[np.argmax(spacing)]
            used[pick] = True
            taken.append(pick)
            placed.setdefault(point, []).append(pick)
            if len(taken) == count:
                break
        if len(taken) == before:
            raise AdaptiveError(f"only {len(taken)} of {count} new points could be placed; raise monte_carlo")

    # refuse repeats of a drawn value, which a uniform draw almost never gives
    batch = candidates[np.array(taken)]
    if len(np.unique(batch, axis=0)) != len(batch):
        raise AdaptiveError("two new points of one batch coincide; draw again with another seed")
    return batch


def _run(simulate, points, columns, number):
    try:
        values = np.asarray(simulate(points), dtype=float)
    except (TypeError, ValueError) as error:
        raise AdaptiveError(f"round {number}: simulate returned values that are not numbers: {error}") from None
    if values.ndim != 2 or values.shape[0] != len(points) or values.shape[1] < 1 \
            or (columns is not None and values.shape[1] != columns):
        expected = f"{len(points)} x {columns}" if columns is not None else f"{len(points)} x K"
        raise AdaptiveError(f"round {number}: simulate returned shape {values.shape}, expected {expected}")
    if np.any(np.isinf(values)):
        raise AdaptiveError(f"round {number}: simulate returned an infinity; mark a failed run with a NaN row")
    return values


def lola_voronoi(dimension, budget, initial, batch, seed, simulate, monte_carlo=100, say=None):
    """Run the initial design, then add LOLA-Voronoi batches until `budget` points are taken."""
    dimension = _whole("dimension", dimension, 1)
    initial = _whole("initial", initial, 0)
    batch = _whole("batch", batch, 1)
    seed = _whole("seed", seed, 0)
    monte_carlo = _whole("monte_carlo", monte_carlo, 1)
    start = 2**dimension + initial
    budget = _whole("budget", budget, 1)
    if budget < start:
        raise AdaptiveError(f"budget {budget} is smaller than the initial design of {start} points "
                            f"({2**dimension} corners and {initial} Latin hypercube points)")
    if not callable(simulate):
        raise AdaptiveError("simulate must be callable")

    points = initial_design(dimension, initial, seed)
    rounds = np.zeros(len(points), dtype=int)
    values = None
    number = 0
    new = points
    while True:
        # run the new points, keeping what was run if the answer is bad
        try:
            answer = _run(simulate, new, None if values is None else values.shape[1], number)
            if np.all(np.isnan(answer).any(axis=1)):
                raise AdaptiveError(f"round {number}: all {len(new)} runs failed (every value row is NaN)")
        except AdaptiveError as error:
            done = len(points) - len(new)
            error.design = Design(points[:done], values if values is not None else np.empty((0, 0)), rounds[:done])
            raise
        values = answer if values is None else np.vstack([values, answer])
        if say is not None:
            failed = int(np.isnan(answer).any(axis=1).sum())
            say(f"round {number}: {len(points)} of {budget} points, {len(new)} added to the design"
                + (f", {failed} failed" if failed else ""))
        if len(points) >= budget:
            return Design(points, values, rounds)

        # draw the next batch, cut to fit the budget
        number += 1
        new = next_batch(points, values, min(batch, budget - len(points)), seed + number, monte_carlo)
        points = np.vstack([points, new])
        rounds = np.concatenate([rounds, np.full(len(new), number)])
