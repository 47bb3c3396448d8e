# Simulate stage: runs, failures and LOLA-Voronoi rounds

import csv
import math

import numpy as np

from .. import adaptive, decks, runner, sampling
from ..records import INPUTS, FlowError, read_plan, replacing, response_kind, responses
from ..space import response_forward
from ..study import LOLA_VORONOI


def job(flow, process, cell, table, samples):
    fields = dict(table.fields)
    fields["corner"] = process
    netlist = flow.build / "netlists" / f"{cell.name}.sp"
    return runner.Job(table.kind, fields, netlist, samples)


def samples(table, plan):
    built = []
    for index, _, (slew, load, vdd, temp) in plan:
        if table.kind in decks.SAMPLE_BUILDERS:
            built.append(decks.SAMPLE_BUILDERS[table.kind](index, slew, load, vdd, temp, table.pins))
        elif table.kind == "comb_arc":
            built.append(decks.comb_arc_sample(index, slew, load, vdd, temp, table.pins, table.sense))
        else:
            raise FlowError(f"no sample builder for deck kind {table.kind}")
    return built


def run_plan(flow, process, cell, table, plan, folder, label=None, workers=None, batch_size=None):
    """Run the samples of a plan under one run folder; accepted rows by index, and failures."""
    progress = runner.print_progress(label) if label else None
    sized = {"batch_size": batch_size} if batch_size else {}
    return runner.run_job(job(flow, process, cell, table, samples(table, plan)), folder, flow.kit, flow.cache(),
                          workers or 1, progress, **sized)


def simulate(flow, cells):
    for process in flow.study.processes:
        for cell in cells:
            for table in cell.tables:
                plan = read_plan(flow.plan_path(process, table.name))
                results, failures = run_plan(flow, process, cell, table, plan,
                                             flow.build / "runs" / process / table.name, table.name,
                                             flow.study.worker_count)
                write_results(flow, process, table, plan, results, failures)
                if LOLA_VORONOI in flow.study.samplers_of(table.name):
                    adapt(flow, process, cell, table)


def adapt(flow, process, cell, table):
    """Build the LOLA-Voronoi design of one table, running ngspice on each batch it adds."""
    settings = flow.study.sampling
    workers = flow.study.worker_count
    budget = flow.study.full_budget(table.kind)
    names = responses(table)
    folder = flow.build / "runs" / process / f"{table.name}.{LOLA_VORONOI}"
    taken, failed, ran = [], [], [0]
    if settings["batch"] % workers:
        flow.say(f"  note: a LOLA-Voronoi batch of {settings['batch']} runs is not a multiple of "
                 f"{workers} workers, so some workers wait at the end of each batch")

    def simulate_batch(unit):
        # run one batch and return its responses on the fitting scale, NaN for a failed run
        points = flow.space.from_unit(unit)
        plan = [(len(taken) + number, "train", point) for number, point in enumerate(points)]
        before = flow.new_runs
        results, failures = run_plan(flow, process, cell, table, plan, folder, workers=workers,
                                     batch_size=max(1, math.ceil(len(plan) / workers)))
        ran[0] = flow.new_runs - before
        values = np.full((len(plan), len(names)), np.nan)
        for row, (index, _, point) in enumerate(plan):
            if index in results:
                values[row] = [float(response_forward(response_kind(name), results[index][name]))
                               for name in names]
            taken.append((index, point, results.get(index)))
        failed.extend(failures)
        return values

    def say(text):
        # name the ngspice runs of the round, because a cached round adds points without running any
        flow.say(f"  {table.name} {LOLA_VORONOI}: {text}" +
                 (f" ({ran[0]} ngspice runs, the rest from the cache)" if text.startswith("round") else ""))

    seed = sampling.table_seed(flow.study.seed, f"{process}/{table.name}", LOLA_VORONOI)
    flow.say(f"  {table.name}: {LOLA_VORONOI} design of {budget} runs, {2 ** flow.space.dimension} corners "
             f"and {settings['initial']} Latin hypercube points first, then batches of {settings['batch']}")
    design = adaptive.lola_voronoi(flow.space.dimension, budget, settings["initial"], settings["batch"], seed,
                                   simulate_batch, monte_carlo=settings["monte_carlo"], say=say)
    write_adaptive(flow, process, table, taken, design.rounds, failed, names)


def write_adaptive(flow, process, table, taken, rounds, failures, names):
    path = flow.adaptive_path(process, table.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", "round"] + INPUTS + names)
        for (index, point, values), number in zip(taken, rounds):
            if values is not None:
                writer.writerow([index, "train", int(number)] + [f"{v:.9g}" for v in point] +
                                [f"{values[key]:.9g}" for key in names])
    failure_path = path.with_suffix(".failures.csv")
    with replacing(failure_path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", "round", "reason", "log"])
        order = {index: number for (index, _, _), number in zip(taken, rounds)}
        for failure in failures:
            writer.writerow([failure.index, "train", int(order[failure.index]), failure.reason, failure.log_tail])
    flow.say(f"  {table.name} {LOLA_VORONOI}: {len(taken) - len(failures)} of {len(taken)} samples accepted")
    check_failure_share(f"{table.name} {LOLA_VORONOI}", "train", len(failures), len(taken))


def hypercube_runs(flow, process, cell, table, count, label, edges=None):
    """Accepted runs of a Latin hypercube of `count` points from the table's own seed, with corners, faces and
    edges, the study's edge count unless another is given."""
    study = flow.study
    design = sampling.training_design(flow.space, count,
                                      sampling.table_seed(study.seed, f"{process}/{table.name}", "train"),
                                      study.faces, study.optimization,
                                      study.edge_count(table.kind) if edges is None else edges)
    plan = [(index, "train", point) for index, point in enumerate(design)]
    results, failures = run_plan(flow, process, cell, table, plan,
                                 flow.build / "runs" / process / f"{table.name}.{label}", f"{table.name} {label}",
                                 study.worker_count)
    if len(failures) > 0.02 * len(plan):
        raise FlowError(f"{table.name} {label}: {len(failures)} of {len(plan)} samples failed")
    return [(point, results[index]) for index, _, point in plan if index in results]


def write_results(flow, process, table, plan, results, failures):
    names = sorted({key for values in results.values() for key in values})
    path = flow.result_path(process, table.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group"] + INPUTS + names)
        for index, group, point in plan:
            if index in results:
                writer.writerow([index, group] + [f"{v:.9g}" for v in point] +
                                [f"{results[index][key]:.9g}" for key in names])
    with replacing(flow.failure_path(process, table.name)) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", "reason", "log"])
        groups = {index: group for index, group, _ in plan}
        for failure in failures:
            writer.writerow([failure.index, groups[failure.index], failure.reason, failure.log_tail])

    # stop when too many samples of one group fail
    for group in sorted({group.split(":")[0] for _, group, _ in plan}):
        total = sum(1 for _, g, _ in plan if g.split(":")[0] == group)
        failed = sum(1 for f in failures if groups[f.index].split(":")[0] == group)
        flow.say(f"  {table.name} {group}: {total - failed} of {total} samples accepted")
        check_failure_share(table.name, group, failed, total)


def check_failure_share(table, group, failed, total, limit=0.02):
    """Stop the study when more than 2 % of one group's samples fail."""
    if total and failed / total > limit:
        raise FlowError(f"{table}: {failed} of {total} {group} samples failed, more than {limit:.0%}")
