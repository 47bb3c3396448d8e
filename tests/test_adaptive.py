# LOLA-Voronoi design checks

import itertools

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr import adaptive
from mocorr.adaptive import AdaptiveError


def bend(unit):
    return np.abs(unit[:, 0] + unit[:, 1] - 1.0)[:, None] ** 0.5


def near_bend(unit, width=0.1):
    return int(np.sum(np.abs(unit[:, 0] + unit[:, 1] - 1.0) < width))


def plane(unit):
    return np.column_stack([unit @ np.arange(1.0, unit.shape[1] + 1), 3.0 - 2.0 * unit[:, 0]])


def test_box_corners_and_initial_design():
    print("initial design: 16 box corners, then the scipy Latin hypercube of the seed")
    corners = adaptive.box_corners(4)
    assert corners.shape == (16, 4)
    assert set(map(tuple, corners.tolist())) == set(itertools.product((0.0, 1.0), repeat=4))

    design = adaptive.initial_design(4, 20, 7)
    assert np.array_equal(design[:16], corners)
    assert np.array_equal(design[16:], qmc.LatinHypercube(d=4, seed=7).random(20))
    assert adaptive.initial_design(3, 0, 7).shape == (8, 3)

    # refuse a box without axes
    with pytest.raises(AdaptiveError, match="dimension must be at least 1"):
        adaptive.box_corners(0)


def test_bend_draws_more_points_than_latin_hypercube():
    design = adaptive.lola_voronoi(2, 120, 20, 8, 1, bend)
    hypercube = qmc.LatinHypercube(d=2, seed=1).random(120)
    adaptive_count, hypercube_count = near_bend(design.points), near_bend(hypercube)
    print(f"bend |x0 + x1 - 1| < 0.1: LOLA-Voronoi {adaptive_count} of 120 points, Latin hypercube {hypercube_count}")
    assert design.points.shape == (120, 2)
    assert adaptive_count > hypercube_count, (adaptive_count, hypercube_count)


def test_same_seed_same_design():
    print("designs: the same seed twice, then another seed")
    first = adaptive.lola_voronoi(4, 60, 12, 8, 5, plane, monte_carlo=40)
    second = adaptive.lola_voronoi(4, 60, 12, 8, 5, plane, monte_carlo=40)
    other = adaptive.lola_voronoi(4, 60, 12, 8, 6, plane, monte_carlo=40)
    assert np.array_equal(first.points, second.points)
    assert np.array_equal(first.values, second.values)
    assert np.array_equal(first.rounds, second.rounds)
    assert not np.array_equal(first.points, other.points)


def test_budget_at_and_past_the_initial_design():
    print("budget: one short of 2^D + initial fails, equal runs no batch, one more adds one point")
    with pytest.raises(AdaptiveError, match="budget 19 is smaller than the initial design of 20 points"):
        adaptive.lola_voronoi(2, 19, 16, 4, 1, bend)

    design = adaptive.lola_voronoi(2, 20, 16, 4, 1, bend)
    assert design.points.shape == (20, 2)
    assert np.array_equal(design.rounds, np.zeros(20))

    design = adaptive.lola_voronoi(2, 21, 16, 4, 1, bend)
    assert design.points.shape == (21, 2)
    assert design.rounds.tolist() == [0] * 20 + [1]


def test_rounds_and_last_batch_cut():
    print("rounds: 20 initial points, batches of 8, the last cut to 3; one progress line a round")
    lines = []
    design = adaptive.lola_voronoi(2, 39, 16, 8, 2, bend, say=lines.append)
    assert np.bincount(design.rounds).tolist() == [20, 8, 8, 3]
    assert design.values.shape == (39, 1)
    assert np.array_equal(design.values, bend(design.points))
    assert lines == ["round 0: 20 of 39 points, 20 added to the design",
                     "round 1: 28 of 39 points, 8 added to the design",
                     "round 2: 36 of 39 points, 8 added to the design",
                     "round 3: 39 of 39 points, 3 added to the design"]


def test_argument_errors():
    print("arguments: batch 0, initial -1, monte_carlo 0, a seed that is not whole and no callable fail; batch 1 runs")
    design = adaptive.lola_voronoi(2, 6, 0, 1, 1, bend, monte_carlo=1)
    assert design.rounds.tolist() == [0, 0, 0, 0, 1, 2]

    # refuse each argument just past its limit
    with pytest.raises(AdaptiveError, match="batch must be at least 1, not 0"):
        adaptive.lola_voronoi(2, 30, 4, 0, 1, bend)
    with pytest.raises(AdaptiveError, match="initial must be at least 0, not -1"):
        adaptive.lola_voronoi(2, 30, -1, 4, 1, bend)
    with pytest.raises(AdaptiveError, match="monte_carlo must be at least 1, not 0"):
        adaptive.lola_voronoi(2, 30, 4, 4, 1, bend, monte_carlo=0)
    with pytest.raises(AdaptiveError, match="seed must be a whole number"):
        adaptive.lola_voronoi(2, 30, 4, 4, 1.5, bend)
    with pytest.raises(AdaptiveError, match="simulate must be callable"):
        adaptive.lola_voronoi(2, 30, 4, 4, 1, None)
    with pytest.raises(AdaptiveError, match="unit box"):
        adaptive.next_batch(np.array([[0.2, 0.3], [1.2, 0.5], [0.4, 0.9]]), np.zeros(3), 1, 1)
    with pytest.raises(AdaptiveError, match="points 0 and 2 coincide"):
        adaptive.neighbourhoods(np.array([[0.2, 0.3], [0.5, 0.5], [0.2, 0.3]]))


def test_nonlinearity_linear_and_bend():
    print("nonlinearity: zero for a plane, largest next to the bend")
    points = adaptive.initial_design(2, 60, 3)
    assert np.all(adaptive.nonlinearity(points, plane(points)) == 0.0)

    score = adaptive.nonlinearity(points, bend(points))
    distance = np.abs(points[:, 0] + points[:, 1] - 1.0)
    print(f"  mean score {score[distance < 0.1].mean():.4f} within 0.1 of the bend, "
          f"{score[distance > 0.3].mean():.4f} beyond 0.3")
    assert score[np.argmin(distance)] > 0
    assert score[distance < 0.1].mean() > 3 * score[distance > 0.3].mean()


def test_columns_in_both_orders():
    print("columns: unequal columns in both orders give one score, the largest of the column shares")
    points = adaptive.initial_design(2, 40, 4)
    sharp = bend(points)[:, 0]
    mild = 5.0 + 0.01 * (points[:, 0] - 0.3) ** 2
    forward = adaptive.nonlinearity(points, np.column_stack([sharp, mild]))
    backward = adaptive.nonlinearity(points, np.column_stack([mild, sharp]))
    assert np.array_equal(forward, backward)

    # check the combination against each column alone
    alone = [adaptive.nonlinearity(points, column[:, None]) for column in (sharp, mild)]
    assert not np.allclose(alone[0], alone[1])
    assert np.allclose(forward, np.maximum(*alone))
    assert np.isclose(alone[0].sum(), 1.0) and np.isclose(alone[1].sum(), 1.0)

    # keep a plane column out of the combination
    with_plane = adaptive.nonlinearity(points, np.column_stack([plane(points)[:, 0], sharp]))
    assert np.allclose(with_plane, alone[0], rtol=1e-12, atol=0)


def test_voronoi_shares_by_hand():
    print("Voronoi shares: points at 0.1 and 0.9 on a line, five placed candidates")
    candidates = np.array([[0.05], [0.3], [0.48], [0.52], [0.95]])
    shares, farthest = adaptive.voronoi_shares(np.array([[0.1], [0.9]]), candidates)
    assert np.allclose(shares, [3 / 5, 2 / 5])
    assert farthest.tolist() == [2, 3]

    # swap the points
    shares, farthest = adaptive.voronoi_shares(np.array([[0.9], [0.1]]), candidates)
    assert np.allclose(shares, [2 / 5, 3 / 5])
    assert farthest.tolist() == [3, 2]

    # leave a point without candidates
    shares, farthest = adaptive.voronoi_shares(np.array([[0.1], [0.9], [0.5]]), np.array([[0.05], [0.95]]))
    assert np.allclose(shares, [0.5, 0.5, 0.0])
    assert farthest.tolist() == [0, 1, -1]


def test_first_new_point_in_largest_cell():
    print("next batch: with all scores zero, the first new point is the far candidate of the largest cell")
    points = np.vstack([adaptive.box_corners(2), [[0.2, 0.2], [0.3, 0.25], [0.25, 0.35], [0.8, 0.7]]])
    candidates = np.random.default_rng(9).random((50 * len(points), 2))
    shares, farthest = adaptive.voronoi_shares(points, candidates)
    batch = adaptive.next_batch(points, plane(points), 1, 9, monte_carlo=50)
    assert np.array_equal(batch[0], candidates[farthest[np.argmax(shares)]])

    # take the same points from the same ranking in another order
    order = np.arange(len(points))[::-1]
    batch = adaptive.next_batch(points, bend(points), 4, 9, monte_carlo=50)
    turned = adaptive.next_batch(points[order], bend(points)[order], 4, 9, monte_carlo=50)
    assert set(map(tuple, batch.tolist())) == set(map(tuple, turned.tolist()))


def test_batch_larger_than_design():
    print("next batch: 12 new points from 6 points, all different and off the design")
    points = np.vstack([adaptive.box_corners(2), [[0.3, 0.6], [0.7, 0.2]]])
    batch = adaptive.next_batch(points, bend(points), 12, 3, monte_carlo=100)
    assert batch.shape == (12, 2)
    assert len(np.unique(np.vstack([points, batch]), axis=0)) == 18
    assert np.all((batch >= 0) & (batch <= 1))


def test_neighbourhoods_spread_around():
    print("neighbourhoods: 2D neighbours on every side of an interior grid point, one each side on a line")
    grid = np.array(list(itertools.product(np.linspace(0, 1, 7), repeat=2)))
    centre = 24
    chosen = adaptive.neighbourhoods(grid)[centre]
    assert len(chosen) == 4
    offsets = grid[chosen] - grid[centre]
    assert np.allclose(np.sort(np.abs(offsets).sum(axis=1)), 1 / 6)
    assert np.allclose(offsets.sum(axis=0), 0)

    # place one neighbour each side of a line point, the more even pair by the paper's line ratio
    # (0.03 and -0.1 from it score 11.2, 0.02 and -0.1 score 11.1, 0.02 and 0.03 score 6.7)
    line = np.array([[0.5], [0.52], [0.53], [0.55], [0.4], [0.1], [0.9]])
    chosen = adaptive.neighbourhoods(line)[0]
    assert set(chosen.tolist()) == {2, 4}


def test_failed_rows_skipped_but_keep_cells():
    print("failed runs: left out of the scores and of every neighbourhood, but holding their cells")
    points = adaptive.initial_design(2, 30, 5)
    values = bend(points)
    values[20] = np.nan
    score = adaptive.nonlinearity(points, values)
    keep = np.arange(len(points)) != 20
    assert np.isnan(score[20])
    assert np.array_equal(score[keep], adaptive.nonlinearity(points[keep], values[keep]))

    # open a hole around a failed point
    ring = np.array([[0.5 + 0.3 * np.cos(angle), 0.5 + 0.3 * np.sin(angle)] for angle in np.arange(8) * np.pi / 4])
    points = np.vstack([adaptive.box_corners(2), ring, [[0.5, 0.5]]])
    values = bend(points)
    values[-1] = np.nan
    batch = adaptive.next_batch(points, values, 6, 2)
    nearest = np.argmin(np.linalg.norm(batch[:, None, :] - points[None, :, :], axis=2), axis=1)
    assert np.all(nearest != len(points) - 1)

    # see a new point fall into the hole when the failed point is dropped instead
    batch = adaptive.next_batch(points[:-1], values[:-1], 6, 2)
    assert np.min(np.linalg.norm(batch - 0.5, axis=1)) < 0.15


def test_bad_simulate_answers_fail():
    print("simulate: a wrong shape, text, a column too many in round 1 and all-NaN rounds fail")
    with pytest.raises(AdaptiveError, match=r"round 0: simulate returned shape \(19, 1\), expected 20 x K"):
        adaptive.lola_voronoi(2, 30, 16, 4, 1, lambda unit: bend(unit)[1:])
    with pytest.raises(AdaptiveError, match="not numbers"):
        adaptive.lola_voronoi(2, 30, 16, 4, 1, lambda unit: np.full((len(unit), 1), "x"))

    def widening(unit):
        return np.hstack([bend(unit)] * (1 if len(unit) == 20 else 2))

    with pytest.raises(AdaptiveError, match=r"round 1: simulate returned shape \(4, 2\), expected 4 x 1") as caught:
        adaptive.lola_voronoi(2, 30, 16, 4, 1, widening)
    assert caught.value.design.points.shape == (20, 2)

    # fail on a round whose runs all failed, keeping the rounds before it
    with pytest.raises(AdaptiveError, match="round 0: all 20 runs failed"):
        adaptive.lola_voronoi(2, 30, 16, 4, 1, lambda unit: np.full((len(unit), 2), np.nan))

    calls = []

    def breaking(unit):
        calls.append(len(unit))
        values = bend(unit)
        return np.full_like(values, np.nan) if len(calls) == 3 else values

    with pytest.raises(AdaptiveError, match="round 2: all 4 runs failed") as caught:
        adaptive.lola_voronoi(2, 40, 16, 4, 1, breaking)
    assert caught.value.design.points.shape == (24, 2)
    assert np.bincount(caught.value.design.rounds).tolist() == [20, 4]

    with pytest.raises(AdaptiveError, match="every value row is NaN"):
        adaptive.next_batch(adaptive.initial_design(2, 4, 1), np.full((8, 1), np.nan), 2, 1)
