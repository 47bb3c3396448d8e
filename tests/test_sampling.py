# Sample design checks

import itertools

import numpy as np
import pytest
from scipy.stats import qmc

from mocorr import sampling
from mocorr.sampling import edge_design, training_design
from mocorr.space import QUIET, Space

SLEWS = [18.6, 40.0, 95.0, 300.0, 2507.4]
LOADS = [1.0, 3.0, 12.0, 60.0, 150.0, 300.0]


def box_corners():
    return set(itertools.product(*[(axis.low, axis.high) for axis in QUIET]))


def test_training_design_size_and_corners():
    print("training design: 16 box corners ahead of 40 Latin hypercube points")
    space = Space()
    design = sampling.training_design(space, 40, sampling.table_seed(1, "tt/cell.comb_arc.A", "train"))
    assert design.shape == (16 + 40, 4)

    # find each corner once in the first 16 rows
    for corner in box_corners():
        distance = np.max(np.abs(design[:16] - corner) / np.abs(corner), axis=1)
        assert np.sum(distance < 1e-12) == 1, f"corner {corner}"

    # keep the rest inside the box, off its faces
    assert np.all(space.contains(design))
    rest = space.to_unit(design[16:])
    assert np.all((rest > 0) & (rest < 1))


def test_training_design_corners_exact():
    print("training design: the 16 corners equal the box ends exactly")
    design = sampling.training_design(Space(), 10, 7)
    assert set(map(tuple, design[:16].tolist())) == box_corners()


def test_latin_hypercube_strata():
    print("Latin hypercube: one point in each of the count strata on every axis")
    space = Space()
    count = 25
    unit = space.to_unit(sampling.latin_hypercube(space, count, 11))
    for column in unit.T:
        assert sorted(np.floor(column * count).astype(int)) == list(range(count))


def test_seeds_per_table():
    print("seeds: same table and purpose repeat, another table or purpose differs")
    space = Space()
    seed = sampling.table_seed(20261219, "tt/sg13g2_nand2_1.comb_arc.A", "train")
    assert seed == sampling.table_seed(20261219, "tt/sg13g2_nand2_1.comb_arc.A", "train")
    first = sampling.training_design(space, 30, seed)
    again = sampling.training_design(space, 30, seed)
    np.testing.assert_array_equal(first, again)

    other_table = sampling.table_seed(20261219, "tt/sg13g2_nand2_1.comb_arc.B", "train")
    other_purpose = sampling.table_seed(20261219, "tt/sg13g2_nand2_1.comb_arc.A", "spread")
    other_study = sampling.table_seed(20261220, "tt/sg13g2_nand2_1.comb_arc.A", "train")
    assert len({seed, other_table, other_purpose, other_study}) == 4
    other = sampling.training_design(space, 30, other_table)
    np.testing.assert_array_equal(first[:16], other[:16])
    assert not np.any(np.all(np.isclose(first[16:, None, :], other[None, 16:, :]), axis=2))


def test_spread_design():
    print("spread design: repeatable, inside the box, different from another seed")
    space = Space()
    first = sampling.spread_design(space, 50, 3)
    assert first.shape == (50, 4)
    assert np.all(space.contains(first))
    np.testing.assert_array_equal(first, sampling.spread_design(space, 50, 3))
    assert not np.allclose(first, sampling.spread_design(space, 50, 4))


def test_condition_design():
    print("condition design: 12 points at 1.13 V and 47 C on an uneven grid")
    design = sampling.condition_design(SLEWS, LOADS, 1.13, 47.0)
    assert design.shape == (12, 4)
    assert np.all(design[:, 2] == 1.13) and np.all(design[:, 3] == 47.0)
    points = {(slew, load) for slew, load in design[:, :2].tolist()}
    assert len(points) == 12

    # table corners
    for slew in (SLEWS[0], SLEWS[-1]):
        for load in (LOADS[0], LOADS[-1]):
            assert (slew, load) in points

    # last intervals on both axes, at the far edges
    last_slew = (SLEWS[-2] + SLEWS[-1]) / 2
    last_load = (LOADS[-2] + LOADS[-1]) / 2
    print(f"  last-interval midpoints: slew {last_slew} ps, load {last_load} fF")
    assert (last_slew, LOADS[0]) in points and (last_slew, LOADS[-1]) in points
    assert (SLEWS[0], last_load) in points and (SLEWS[-1], last_load) in points

    # centres of the corner cells
    first_slew = (SLEWS[0] + SLEWS[1]) / 2
    first_load = (LOADS[0] + LOADS[1]) / 2
    for slew in (first_slew, last_slew):
        for load in (first_load, last_load):
            assert (slew, load) in points


def test_condition_design_two_point_grid():
    print("condition design on a 2x2 grid: first and last intervals coincide")
    design = sampling.condition_design([10.0, 20.0], [1.0, 5.0], 1.2, 25.0)
    assert design.shape == (12, 4)
    assert (15.0, 3.0) in {tuple(point) for point in design[:, :2].tolist()}


@pytest.mark.parametrize("slews, loads", [([18.6], LOADS), (SLEWS, [300.0]), ([], LOADS)])
def test_condition_design_short_grid(slews, loads):
    print(f"checking that a grid of {len(slews)} by {len(loads)} points fails")
    with pytest.raises(ValueError, match="at least two points"):
        sampling.condition_design(slews, loads, 1.2, 25.0)


# Optimized Latin hypercube

def test_optimized_design_fills_holes():
    print("training design: the random-cd optimization lowers the centred discrepancy of the same draw")
    space = Space()
    seed = sampling.table_seed(1, "tt/cell.comb_arc.A", "train")
    plain = space.to_unit(sampling.latin_hypercube(space, 120, seed))
    optimized = space.to_unit(sampling.latin_hypercube(space, 120, seed, "random-cd"))
    before, after = qmc.discrepancy(plain), qmc.discrepancy(optimized)
    print(f"  centred discrepancy {before:.3g} plain, {after:.3g} optimized")
    assert after < before

    # keep one point in each of the 120 strata of every axis
    for axis in range(4):
        assert sorted(np.floor(optimized[:, axis] * 120).astype(int).tolist()) == list(range(120))

    # draw the same design again from the same seed
    again = space.to_unit(sampling.latin_hypercube(space, 120, seed, "random-cd"))
    np.testing.assert_array_equal(optimized, again)


def test_unknown_optimization():
    print("checking that an unknown Latin hypercube optimization fails")
    with pytest.raises(ValueError, match="unknown Latin hypercube optimization 'lloyd'"):
        sampling.training_design(Space(), 10, 7, optimization="lloyd")


def test_edge_design():
    print("edge points sit on the four slew-load edges, a quarter on each, with supply and temperature spread")
    space = Space()
    points = edge_design(space, 32, seed=4)
    slew, load = space.axes[0], space.axes[1]
    ends = {(s, l): 0 for s in (slew.low, slew.high) for l in (load.low, load.high)}
    for point in points:
        ends[(point[0], point[1])] += 1
    print(f"  points on each edge: {list(ends.values())}")
    assert list(ends.values()) == [8, 8, 8, 8]
    unit = space.to_unit(points)
    assert unit[:, 2].min() < 0.2 and unit[:, 2].max() > 0.8 and unit[:, 3].min() < 0.2 and unit[:, 3].max() > 0.8
    assert np.all(space.contains(points))

    # the design adds them after the corners, the hypercube and the faces
    design = training_design(space, 40, seed=4, faces=8, edges=32)
    assert design.shape == (16 + 40 + 8 + 32, 4)
    assert np.array_equal(design[-32:], edge_design(space, 32, seed=4 + 5))
    assert np.array_equal(training_design(space, 40, seed=4, faces=8)[:64], design[:64])
    with pytest.raises(ValueError, match="in fours"):
        edge_design(space, 30, seed=4)
