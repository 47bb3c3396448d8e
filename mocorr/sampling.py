# Training and judging designs

import hashlib

import numpy as np
from scipy.stats import qmc

from .space import WRITTEN_TEMP, WRITTEN_VDD

# Conditions of a corner group, each judged on a condition group's points
CORNER_CONDITIONS = 10


def table_seed(study_seed, table, purpose):
    """Seed of one table's design, so that adding a table changes no other."""
    digest = hashlib.sha256(f"{study_seed}/{table}/{purpose}".encode()).digest()
    return int.from_bytes(digest[:4], "little")


# Latin hypercube optimizations that scipy offers and a study may name
OPTIMIZATIONS = ("none", "random-cd")


def latin_hypercube(space, count, seed, optimization="none"):
    if optimization not in OPTIMIZATIONS:
        raise ValueError(f"unknown Latin hypercube optimization {optimization!r}; known: {', '.join(OPTIMIZATIONS)}")

    # draw unit samples, lowering their centred discrepancy when asked, which leaves fewer holes
    sampler = qmc.LatinHypercube(d=space.dimension, seed=seed,
                                 optimization=None if optimization == "none" else optimization)
    unit = sampler.random(count)

    # map to physical units
    return space.from_unit(unit)


# Slew and load ends of the four faces and of the four edges, as unit values by axis
FACES = ({0: 0.0}, {0: 1.0}, {1: 0.0}, {1: 1.0})
EDGES = ({0: 0.0, 1: 0.0}, {0: 0.0, 1: 1.0}, {0: 1.0, 1: 0.0}, {0: 1.0, 1: 1.0})


def pinned_design(space, count, seed, ends, what):
    """An equal block of points for each entry of ends, its axes pinned at those ends and the other axes
    from a Latin hypercube of the block's own seed."""
    if count % len(ends):
        raise ValueError(f"{what} points come in fours (one for each slew and load end), not {count}")
    size = count // len(ends)
    blocks = []
    for number, pinned in enumerate(ends):
        free = [index for index in range(space.dimension) if index not in pinned]
        unit = np.empty((size, space.dimension))
        unit[:, free] = qmc.LatinHypercube(d=len(free), seed=seed + number).random(size)
        for axis, end in pinned.items():
            unit[:, axis] = end
        blocks.append(unit)
    points = space.from_unit(np.vstack(blocks))

    # pin the ends exactly, because from_unit goes through a logarithm
    for number, pinned in enumerate(ends):
        rows = slice(number * size, (number + 1) * size)
        for axis, end in pinned.items():
            points[rows, axis] = space.axes[axis].low if end == 0.0 else space.axes[axis].high
    return points


def face_design(space, count, seed):
    """Points on the faces where slew or load sits at an end of its range, where table edges lie."""
    return pinned_design(space, count, seed, FACES, "face")


def edge_design(space, count, seed):
    """Points on the four edges where slew and load both sit at an end of their range, with supply and
    temperature from a Latin hypercube of their own on each edge."""
    return pinned_design(space, count, seed, EDGES, "edge")


def training_design(space, count, seed, faces=0, optimization="none", edges=0):
    """Latin hypercube with every corner of the box, points on the slew and load faces and points on the
    slew-load edges added."""
    parts = [space.corners(), latin_hypercube(space, count, seed, optimization)]
    if faces:
        parts.append(face_design(space, faces, seed + 1))
    if edges:
        parts.append(edge_design(space, edges, seed + 5))
    return np.vstack(parts)


def spread_design(space, count, seed):
    """Uniform random judging points, drawn once for every method."""
    rng = np.random.default_rng(seed)
    return space.from_unit(rng.random((count, space.dimension)))


def condition_design(index_1, index_2, vdd, temp):
    """Table corners, last-interval midpoints and corner-cell centres at one written condition."""
    slews, loads = np.asarray(index_1, float), np.asarray(index_2, float)
    if len(slews) < 2 or len(loads) < 2:
        raise ValueError("a table grid needs at least two points on each axis")
    low_s, high_s = slews[0], slews[-1]
    low_l, high_l = loads[0], loads[-1]
    first_s, last_s = (slews[0] + slews[1]) / 2, (slews[-2] + slews[-1]) / 2
    first_l, last_l = (loads[0] + loads[1]) / 2, (loads[-2] + loads[-1]) / 2
    points = [
        # corner entries
        (low_s, low_l), (low_s, high_l), (high_s, low_l), (high_s, high_l),
        # last intervals along each edge
        (last_s, low_l), (last_s, high_l), (low_s, last_l), (high_s, last_l),
        # centres of the four corner cells
        (first_s, first_l), (first_s, last_l), (last_s, first_l), (last_s, last_l),
    ]
    return np.array([(slew, load, vdd, temp) for slew, load in points])


def corner_conditions(seed, count=CORNER_CONDITIONS):
    """Supplies and temperatures drawn uniformly inside the written range from a corner group's own seed."""
    rng = np.random.default_rng(seed)
    vdd = rng.uniform(WRITTEN_VDD[0], WRITTEN_VDD[1], count)
    temp = rng.uniform(WRITTEN_TEMP[0], WRITTEN_TEMP[1], count)
    return list(zip(vdd.tolist(), temp.tolist()))


def corner_design(grids, seed, count=CORNER_CONDITIONS):
    """A condition group's points at each drawn condition; grids gives the kit grid of a condition."""
    return np.vstack([condition_design(*grids(vdd, temp), vdd, temp) for vdd, temp in corner_conditions(seed, count)])
