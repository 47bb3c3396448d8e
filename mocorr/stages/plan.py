# Plan stage: training, spread, corner and condition designs

import csv
import functools

from .. import kitlib, sampling
from ..records import INPUTS, replacing

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


def grid(flow, condition):
    """The kit's delay index grid at a condition, in ps and fF."""
    return kit_grid(flow.kit.liberty_for(condition.process, condition.vdd, condition.temp))


@functools.lru_cache(maxsize=None)
def kit_grid(path):
    # read each kit Liberty once, because the corner groups ask for its grid at many conditions
    slews, loads = kitlib.grid(kitlib.read_header(path), DELAY_TEMPLATE)
    return tuple(slews), tuple(loads)


def corner_points(flow, process, seed):
    """A corner group of one table: a condition group's points at each condition drawn from the seed."""
    return sampling.corner_design(lambda vdd, temp: kit_grid(flow.kit.liberty_for(process, vdd, temp)), seed)


def condition_points(flow, condition):
    index_1, index_2 = grid(flow, condition)
    return sampling.condition_design(index_1, index_2, condition.vdd, condition.temp)


def plan(flow, cells):
    for process in flow.study.processes:
        for cell in cells:
            for table in cell.tables:
                write_plan(flow, process, table)


def write_plan(flow, process, table):
    study = flow.study
    name = f"{process}/{table.name}"
    train = sampling.training_design(flow.space, study.train_count(table.kind),
                                     sampling.table_seed(study.seed, name, "train"), study.faces,
                                     study.optimization, study.edge_count(table.kind))
    rows = [("train", point) for point in train]

    # draw each spread group from its own seed; the first keeps the seed of earlier runs
    for group in study.spread_names:
        spread = sampling.spread_design(flow.space, study.spread, sampling.table_seed(study.seed, name, group))
        rows += [(group, point) for point in spread]

    # draw the conditions of each corner group from its own seed, and put a condition group's points at each
    for group in study.corner_names:
        rows += [(group, point) for point in corner_points(flow, process, sampling.table_seed(study.seed, name, group))]

    # judge every written condition, an extrapolated one too, on its own points
    for condition in study.conditions:
        if condition.process != process:
            continue
        rows += [(f"condition:{condition.name}", point) for point in condition_points(flow, condition)]
    path = flow.plan_path(process, table.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group"] + INPUTS)
        for index, (group, point) in enumerate(rows):
            writer.writerow([index, group] + [f"{value:.9g}" for value in point])
