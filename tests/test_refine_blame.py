# Refinement blame of cell-centre errors

import numpy as np
import pytest

from mocorr.liberty import bilinear, refine_table
from support import KIT_LOAD, KIT_SLEW, check_off_grid, ratio_to_limit



def corner_values(func):
    return func(KIT_SLEW[[0, 0, -1, -1]], KIT_LOAD[[0, -1, 0, -1]])


# Curvature along one axis only (the slew-load term is bilinear and adds no error)
def slew_bend(slew, load):
    return 25 + 1.8 * load + 0.03 * slew + 3 * np.sqrt(slew) + 0.002 * slew * load


def load_bend(slew, load):
    return 25 + 0.05 * slew + 1.2 * load + 9 * np.sqrt(load + 2) + 0.002 * slew * load


def product_bend(slew, load):
    return (8 + 0.02 * slew + 0.4 * np.sqrt(slew)) * (1 + 0.04 * load + 0.2 * np.sqrt(load + 5))


def test_slew_bend_adds_no_load_points():
    corners = corner_values(slew_bend)
    print(f"refining a delay bent in slew only, corners {np.round(corners, 2)} ps")
    assert len(set(np.round(corners, 6))) == 4
    index_1, index_2, values = refine_table(slew_bend, KIT_SLEW, KIT_LOAD, group="cell_rise")
    print(f"  {len(index_1)} slew points, {len(index_2)} load points")
    assert len(index_1) > len(KIT_SLEW)
    np.testing.assert_array_equal(index_2, KIT_LOAD)
    check_off_grid(slew_bend, index_1, index_2, values, seed=11)


def test_load_bend_adds_no_slew_points():
    corners = corner_values(load_bend)
    print(f"refining a delay bent in load only, corners {np.round(corners, 2)} ps")
    assert len(set(np.round(corners, 6))) == 4
    index_1, index_2, values = refine_table(load_bend, KIT_SLEW, KIT_LOAD, group="cell_fall")
    print(f"  {len(index_1)} slew points, {len(index_2)} load points")
    assert len(index_2) > len(KIT_LOAD)
    np.testing.assert_array_equal(index_1, KIT_SLEW)
    check_off_grid(load_bend, index_1, index_2, values, seed=12)


def test_product_bend_converges():
    corners = corner_values(product_bend)
    print(f"refining a product bent in both axes, corners {np.round(corners, 2)} ps")
    assert len(set(np.round(corners, 6))) == 4
    index_1, index_2, values = refine_table(product_bend, KIT_SLEW, KIT_LOAD, group="cell_rise")
    print(f"  {len(index_1)} slew points, {len(index_2)} load points")
    assert len(index_1) > len(KIT_SLEW) and len(index_2) > len(KIT_LOAD)
    assert len(index_1) <= 32 and len(index_2) <= 32
    assert set(KIT_SLEW) <= set(index_1) and set(KIT_LOAD) <= set(index_2)
    check_off_grid(product_bend, index_1, index_2, values, seed=13)


def product_steep(slew, load):
    return (8 + 0.02 * slew + 0.3 * np.sqrt(slew)) * (1 + 0.04 * load + 0.3 * np.sqrt(load + 5))


@pytest.mark.xfail(strict=True, reason="refine_table checks the limit on the quarter lattice of each cell "
                                       "only; in the cell of slew 96.6 to 174 ps and load 180 to 300 fF this "
                                       "product is 0.984 times the limit at the centre and 1.0034 times it at "
                                       "0.45 of the slew interval and 0.425 of the load interval, off the lattice")
def test_product_off_centre():
    print("refining a steeper product and checking a dense grid over every cell")
    index_1, index_2, values = refine_table(product_steep, KIT_SLEW, KIT_LOAD, group="cell_rise")
    worst = 0.0
    for slew_low, slew_high in zip(index_1[:-1], index_1[1:]):
        for load_low, load_high in zip(index_2[:-1], index_2[1:]):
            slew, load = np.meshgrid(np.linspace(slew_low, slew_high, 41), np.linspace(load_low, load_high, 41),
                                     indexing="ij")
            worst = max(worst, ratio_to_limit(index_1, index_2, values, product_steep, slew, load).max())
    print(f"  worst ratio to the limit {worst:.4f}")
    assert worst <= 1


# Bumps at the slew and load midpoints of a 0..100 cell. The tilt makes every corner differ and adds
# no interpolation error.
def bumps(slew_ps, load_ps):
    def func(slew, load):
        return (500 + 2 * slew + 3 * load + slew_ps * slew * (100 - slew) / 2500
                + load_ps * load * (100 - load) / 2500)
    return func


@pytest.mark.parametrize("slew_ps, load_ps, split", [
    (0.6, 0.5, "slew"),
    (0.5, 0.6, "load"),
    (0.5005, 0.5, "slew"),
    (0.5, 0.5005, "load"),
    (0.55, 0.55, "slew"),
    (0.4995, 0.5, "none"),
    (0.5, 0.4995, "none"),
    (0.9, 0.05, "none"),
    (0.05, 0.9, "none"),
])
def test_centre_blame(slew_ps, load_ps, split):
    # Each edge midpoint is within the 1 ps floor, so only the centre (slew_ps + load_ps) can fail
    print(f"bumps of {slew_ps} ps in slew and {load_ps} ps in load, expecting a split of {split}")
    func = bumps(slew_ps, load_ps)
    assert len(set(func(np.array([0.0, 0.0, 100.0, 100.0]), np.array([0.0, 100.0, 0.0, 100.0])))) == 4
    index_1, index_2, _ = refine_table(func, [0.0, 100.0], [0.0, 100.0], rel=0.0, floor_ps=1.0)
    print(f"  slew {index_1.tolist()}, load {index_2.tolist()}")
    assert list(index_1) == ([0.0, 50.0, 100.0] if split == "slew" else [0.0, 100.0])
    assert list(index_2) == ([0.0, 50.0, 100.0] if split == "load" else [0.0, 100.0])


# A slew bump of slew_ps at a quarter of a 0..100 cell and nothing at its middle, and a load bump of
# load_ps at the middle of the load axis, scaled by 1 + tilt * slew / 100 so the two slew edges differ.
# On the quarter lattice only the point at a quarter in slew and half in load can fail.
def quarter_bumps(slew_ps, load_ps, tilt):
    def func(slew, load):
        slew_bump = slew * (100 - slew) * (50 - slew) / 46875
        load_bump = load * (100 - load) / 2500 * (1 + tilt * slew / 100)
        return 500 + 2 * slew + 3 * load + slew_ps * slew_bump + load_ps * load_bump
    return func


@pytest.mark.parametrize("slew_ps, load_ps, tilt, split", [
    (0.6, 0.5, 0.0, "slew"),
    (0.5, 0.6, 0.0, "load"),
    (0.5005, 0.5, 0.0, "slew"),
    (0.5, 0.5005, 0.0, "load"),
    (0.505, 0.505, 0.0, "slew"),
    (0.4995, 0.5, 0.0, "none"),
    (0.5, 0.4995, 0.0, "none"),
    (0.9, 0.05, 0.0, "none"),
    (0.5, 0.48, 1.0, "load"),
    (0.55, 0.4, 1.0, "slew"),
])
def test_quarter_blame(slew_ps, load_ps, tilt, split):
    # With tilt 1 the load error at a quarter in slew is 1.25 load_ps, so (0.55, 0.4) blames slew,
    # where the mean of the two edges (1.5 load_ps) would blame load
    print(f"bumps of {slew_ps} ps at a quarter in slew and {load_ps} ps in load (tilt {tilt}), expecting {split}")
    func = quarter_bumps(slew_ps, load_ps, tilt)
    assert len(set(func(np.array([0.0, 0.0, 100.0, 100.0]), np.array([0.0, 100.0, 0.0, 100.0])))) == 4
    index_1, index_2, _ = refine_table(func, [0.0, 100.0], [0.0, 100.0], rel=0.0, floor_ps=1.0)
    print(f"  slew {index_1.tolist()}, load {index_2.tolist()}")
    if split == "slew":
        assert 50.0 in index_1 and list(index_2) == [0.0, 100.0]
    elif split == "load":
        assert 50.0 in index_2 and list(index_1) == [0.0, 100.0]
    else:
        assert list(index_1) == [0.0, 100.0] and list(index_2) == [0.0, 100.0]


def test_garbled_midpoint_fails():
    # NaN between grid points only, so the grid itself evaluates cleanly
    def func(slew, load):
        inside = np.isin(slew, KIT_SLEW)
        return np.where(inside, slew_bend(slew, load), np.nan)

    print("checking a model that gives NaN between grid points fails")
    with pytest.raises(ValueError, match="NaN"):
        refine_table(func, KIT_SLEW, KIT_LOAD, group="cell_rise")
