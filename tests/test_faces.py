# Face points and the supply axis

import numpy as np
import pytest

from mocorr import sampling
from mocorr.space import QUIET, Space

SPACE = Space()

# Axis and end of each block of face_design, in order
FACES = [(0, "low"), (0, "high"), (1, "low"), (1, "high")]


def test_face_design_ends():
    print("face design: 32 points, 8 on each slew and load face, pinned exactly at the box end")
    points = sampling.face_design(SPACE, 32, 5)
    assert points.shape == (32, 4)
    for number, (axis, end) in enumerate(FACES):
        block = points[number * 8:(number + 1) * 8]
        fixed = getattr(QUIET[axis], end)
        print(f"  {QUIET[axis].name} at the {end} end, {fixed}")
        assert np.all(block[:, axis] == fixed)

        # keep every free coordinate strictly inside the box
        unit = SPACE.to_unit(block)
        free = [index for index in range(SPACE.dimension) if index != axis]
        assert np.all((unit[:, free] > 0) & (unit[:, free] < 1))
    assert np.all(SPACE.contains(points))


def test_face_design_strata():
    print("face design: the free axes of each face are a Latin hypercube of 8 points")
    unit = SPACE.to_unit(sampling.face_design(SPACE, 32, 5))
    for number, (axis, _) in enumerate(FACES):
        block = unit[number * 8:(number + 1) * 8]
        for index in range(SPACE.dimension):
            if index != axis:
                assert sorted(np.floor(block[:, index] * 8).astype(int)) == list(range(8))


def test_face_design_repeats():
    print("face design: the same seed repeats, another seed differs")
    np.testing.assert_array_equal(sampling.face_design(SPACE, 16, 9), sampling.face_design(SPACE, 16, 9))
    assert not np.array_equal(sampling.face_design(SPACE, 16, 9), sampling.face_design(SPACE, 16, 10))


@pytest.mark.parametrize("count, good", [(28, True), (29, False), (30, False), (31, False), (32, True),
                                         (33, False), (2, False)])
def test_face_count(count, good):
    print(f"face design of {count} points, expecting {'success' if good else 'a failure'}")
    if good:
        assert sampling.face_design(SPACE, count, 3).shape == (count, 4)
    else:
        with pytest.raises(ValueError, match="fours"):
            sampling.face_design(SPACE, count, 3)


def test_training_design_with_faces():
    print("training design: 16 corners, then the Latin hypercube, then the face points")
    seed = sampling.table_seed(20261219, "tt/sg13g2_nand2_1.comb_arc.A", "train")
    design = sampling.training_design(SPACE, 40, seed, 24)
    assert design.shape == (16 + 40 + 24, 4)
    np.testing.assert_array_equal(design[:16], SPACE.corners())
    np.testing.assert_array_equal(design[16:56], sampling.latin_hypercube(SPACE, 40, seed))
    np.testing.assert_array_equal(design[56:], sampling.face_design(SPACE, 24, seed + 1))

    # compare with the design without faces
    np.testing.assert_array_equal(design[:56], sampling.training_design(SPACE, 40, seed))
    np.testing.assert_array_equal(sampling.training_design(SPACE, 40, seed, 0),
                                  sampling.training_design(SPACE, 40, seed))

    print("  checking a face count that is not a multiple of four fails")
    with pytest.raises(ValueError, match="fours"):
        sampling.training_design(SPACE, 40, seed, 6)


# Supply axis

SUPPLY = QUIET[2]


def test_supply_ends_exact():
    print("supply axis: 0.75 V maps to 0 and 1.70 V to 1 exactly")
    unit = SUPPLY.to_unit([0.75, 1.70])
    assert unit[0] == 0.0
    assert unit[1] == 1.0


def test_supply_is_shifted_log():
    # the geometric mean of 0.30 V and 1.25 V above the shift lies halfway
    middle = 0.45 + np.sqrt(0.30 * 1.25)
    print(f"supply axis: {middle:.6f} V lies at 0.5 on log(vdd - 0.45)")
    assert SUPPLY.to_unit(middle) == pytest.approx(0.5, abs=1e-12)
    assert SUPPLY.to_unit(1.2) == pytest.approx(np.log(0.75 / 0.30) / np.log(1.25 / 0.30), abs=1e-12)


def test_supply_round_trip():
    print("supply axis: from_unit undoes to_unit across and beyond the box")
    volts = np.array([0.75, 0.80, 1.08, 1.13, 1.20, 1.65, 1.70, 0.46, 2.0])
    np.testing.assert_allclose(SUPPLY.from_unit(SUPPLY.to_unit(volts)), volts, rtol=1e-12)
    unit = np.array([0.0, 0.25, 0.5, 1.0])
    np.testing.assert_allclose(SUPPLY.to_unit(SUPPLY.from_unit(unit)), unit, atol=1e-12)
    points = np.array([[100.0, 10.0, 1.2, 25.0], [2507.4, 300.0, 0.75, 135.0]])
    np.testing.assert_allclose(SPACE.from_unit(SPACE.to_unit(points)), points, rtol=1e-12)


@pytest.mark.parametrize("vdd", [0.45, 0.4499, 0.0, -1.0])
def test_supply_at_shift_fails(vdd):
    print(f"supply axis: {vdd} V, at or below the 0.45 V shift, fails")
    with pytest.raises(ValueError, match="above 0.45"):
        SUPPLY.to_unit(vdd)
    with pytest.raises(ValueError, match="above 0.45"):
        SPACE.to_unit([[100.0, 10.0, vdd, 25.0]])


def test_supply_just_above_shift():
    print("supply axis: 0.4501 V, just above the shift, maps below the box")
    unit = float(SUPPLY.to_unit(0.4501)[()])
    assert np.isfinite(unit) and unit < 0
    assert not SPACE.contains([[100.0, 10.0, 0.4501, 25.0]])[0]
