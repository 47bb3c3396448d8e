# Training and held-out designs

import hashlib

import numpy as np
from scipy.stats import qmc


def table_seed(study_seed, table, purpose):
    """Seed of one table's design, so that adding a table changes no other."""
    digest = hashlib.sha256(f"{study_seed}/{table}/{purpose}".encode()).digest()
    return int.from_bytes(digest[:4], "little")


def latin_hypercube(space, count, seed):
    # draw unit samples
    sampler = qmc.LatinHypercube(d=space.dimension, seed=seed)
    unit = sampler.random(count)

    # map to physical units
    return space.from_unit(unit)


def training_design(space, count, seed):
    """Latin hypercube with every corner of the box added."""
    return np.vstack([space.corners(), latin_hypercube(space, count, seed)])


def spread_design(space, count, seed):
    """Uniform random held-out points, drawn once for every method."""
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
