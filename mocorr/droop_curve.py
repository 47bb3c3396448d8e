# Learning curve of the droop family

import csv
import json
import math
from dataclasses import dataclass

import numpy as np

from . import adaptive, droop, runner, sampling
from . import evaluate as judging
from .curve import CurveError, group_statuses
from .curve import check_budgets as check_counts
from .records import INPUTS, read_choice, read_plan, replacing, response_kind
from .space import Space, response_forward
from .stages.simulate import check_failure_share, job
from .study import LATIN_HYPERCUBE, LOLA_VORONOI, SAMPLERS, UNSEEN
from .surrogates import ResponseModel

# Inputs of the droop family: the four quiet ones and depth and share
DIMENSION = len(INPUTS) + len(droop.DROOP_AXES)

# Least budget of a droop curve, as the study file sets it
LEAST_BUDGET = 32

# Fields of a record of one method on one droop group
FIELDS = ("process", "cell", "table", "response", "method", "chosen", "group", "status", "sampler", "budget",
          "points", "transients", "held", "failed", "worst_pct", "mean_pct", "worst_ratio", "outside")
COUNTS = ("budget", "points", "transients", "held", "failed", "outside")
FIGURES = ("worst_pct", "mean_pct", "worst_ratio")

# Fields that the groups of one fit share
SHARED = ("process", "cell", "table", "response", "method", "chosen", "sampler", "budget", "points", "transients")


@dataclass
class DroopRun:
    """One training point of a droop design, its round and its accepted responses (None when rejected)."""
    index: int
    point: list
    values: tuple
    results: dict
    round: int = 0


def curve_applies(study, cells):
    """The (cell, table) of the study's droop curve when the selected cells hold it and the droop family is built."""
    if study.droop is None or not study.droop["curve"] or study.written_only:
        return None
    for cell in cells:
        for table in cell.tables:
            if table.name == study.droop["curve_table"]:
                return cell, table
    return None


def curve_table(study, cells):
    if study.droop is None or not study.droop["curve"]:
        raise CurveError(f"study {study.name} sets no [droop] curve and curve_table")
    if study.written_only:
        raise CurveError("the droop family is not built under --written-only, so it has no learning curve")
    found = curve_applies(study, cells)
    if found is None:
        raise CurveError(f"[droop] curve_table {study.droop['curve_table']} is not a table of the selected cells")
    return found


def curve_budgets(study):
    if study.droop is None or not study.droop["curve"]:
        raise CurveError(f"study {study.name} sets no [droop] curve; give --budgets or set it")
    return list(study.droop["curve"])


def check_budgets(budgets, start):
    """Two or more distinct whole budgets, the least at or past LOLA-Voronoi's first design, smallest first."""
    budgets = check_counts(budgets, LEAST_BUDGET, count=2)
    if budgets[0] < start:
        raise CurveError(f"the least droop budget {budgets[0]} is smaller than LOLA-Voronoi's first design of "
                         f"{start} points ({2 ** DIMENSION} corners of the six-input box and the [sampling] initial "
                         f"points), whose first points are box corners alone; raise it or lower initial")
    return budgets


# Runs
def run_design(flow, process, cell, table, design, quiet, folder, label=None):
    """Quiet runs for the placement of every place: source under folder-place, then the drooped runs under folder;
    accepted values and the reason of every rejected sample, by design index."""
    workers = flow.study.worker_count

    # run the quiet transients that place the dips of points outside the quiet design
    extra = sum(1 for _, _, source, _, _ in design if source.startswith(f"{droop.PLACE}:"))
    placed = droop.placement_runs(flow, process, cell, table, design, folder.with_name(folder.name + "-place"),
                                  f"{label} placement" if label else None, runner.batch_size(extra, workers))

    # run the drooped transients of every point whose quiet sample was accepted
    samples, refused, _ = droop.droop_samples(table, design, {**quiet, **placed})
    progress = runner.print_progress(label) if label else None
    results, failures = runner.run_job(job(flow, process, cell, table, samples), folder, flow.kit, flow.cache(),
                                       workers, progress, batch_size=runner.batch_size(len(samples), workers))
    reasons = {**{failure.index: failure.reason for failure in failures}, **refused}
    return results, reasons


def hypercube_runs(flow, process, cell, table, quiet_plan, quiet, budget):
    """The droop design of the plan stage at one budget, run; its runs and its transients."""
    rows = droop.training_rows(flow.study, flow.space, process, table, quiet_plan, budget)
    design = [(index, group, source, list(point), tuple(values))
              for index, (group, source, point, values) in enumerate(rows)]
    label = f"{table.name} {droop.FAMILY} curve {LATIN_HYPERCUBE} {budget}"
    folder = flow.build / "runs" / process / f"{table.name}.{droop.FAMILY}-curve-{budget}"
    results, reasons = run_design(flow, process, cell, table, design, quiet, folder, label)
    check_failure_share(label, droop.TRAIN, len(reasons), len(design))
    runs = [DroopRun(index, point, values, results.get(index)) for index, _, _, point, values in design]
    placements = sum(1 for _, _, source, _, _ in design if source.startswith(f"{droop.PLACE}:"))
    return runs, budget + placements


def lola_runs(flow, process, cell, table, budget):
    """LOLA-Voronoi's sequential design on the six inputs up to budget points, each run for placement and then
    drooped."""
    study = flow.study
    settings = study.sampling
    names = droop.droop_responses(table)
    depth_share = Space(droop.DROOP_AXES)
    folder = flow.build / "runs" / process / f"{table.name}.{droop.FAMILY}-{LOLA_VORONOI}"
    taken, reasons = [], {}

    def simulate_batch(unit):
        # map the quiet columns and the droop columns, and run each point twice
        points = flow.space.from_unit(unit[:, :len(INPUTS)])
        values = depth_share.from_unit(unit[:, len(INPUTS):])
        first = len(taken)
        design = [(first + number, droop.TRAIN, f"{droop.PLACE}:{first + number}", list(point), tuple(pair))
                  for number, (point, pair) in enumerate(zip(points, values))]
        results, rejected = run_design(flow, process, cell, table, design, {}, folder)
        reasons.update(rejected)
        answer = np.full((len(design), len(names)), np.nan)
        for row, (index, _, _, point, pair) in enumerate(design):
            if index in results:
                answer[row] = [float(response_forward(response_kind(name), results[index][name])) for name in names]
            taken.append(DroopRun(index, point, pair, results.get(index)))
        return answer

    def say(text):
        flow.say(f"  {table.name} {droop.FAMILY} {LOLA_VORONOI}: {text}")

    seed = sampling.table_seed(study.seed, f"{process}/{table.name}", f"{droop.FAMILY}/{LOLA_VORONOI}")
    flow.say(f"  {table.name} {droop.FAMILY}: {LOLA_VORONOI} design of {budget} points on six inputs, "
             f"{2 ** DIMENSION} corners and {settings['initial']} Latin hypercube points first, then batches of "
             f"{settings['batch']}; each point runs a quiet transient for placement and then a drooped one")
    design = adaptive.lola_voronoi(DIMENSION, budget, settings["initial"], settings["batch"], seed, simulate_batch,
                                   monte_carlo=settings["monte_carlo"], say=say)
    for run, number in zip(taken, design.rounds):
        run.round = int(number)
    write_lola(flow, process, table, taken, reasons, names)
    check_failure_share(f"{table.name} {droop.FAMILY} {LOLA_VORONOI}", droop.TRAIN, len(reasons), len(taken))
    return taken


def lola_path(flow, process, table):
    return flow.build / "results" / process / f"{table}.{droop.FAMILY}.{LOLA_VORONOI}.csv"


def write_lola(flow, process, table, taken, reasons, names):
    path = lola_path(flow, process, table.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "round", droop.SOURCE] + droop.DROOP_INPUTS + names)
        for run in taken:
            if run.results is not None:
                numbers = list(run.point) + list(run.values) + [run.results[name] for name in names]
                writer.writerow([run.index, run.round, f"{droop.PLACE}:{run.index}"] +
                                [f"{value:.9g}" for value in numbers])
    with replacing(path.with_suffix(".failures.csv")) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "round", "reason"])
        rounds = {run.index: run.round for run in taken}
        for index, reason in sorted(reasons.items()):
            writer.writerow([index, rounds[index], reason])
    flow.say(f"  {table.name} {droop.FAMILY} {LOLA_VORONOI}: {len(taken) - len(reasons)} of {len(taken)} points "
             f"accepted, {path}")


# Judging groups
def judging_groups(flow, process, table):
    """Inputs, responses and failed count of every droop group of the build."""
    rows, failures = droop.read_droop_results(flow, process, table.name)
    path = droop.result_path(flow, process, table.name)
    groups = {}
    for group in flow.study.droop_groups:
        members = [row for row in rows if row["group"] == group]
        failed = sum(1 for failure in failures if failure["group"] == group)
        if not members:
            raise CurveError(f"{table.name}: droop group {group} has no accepted samples in {path} ({failed} "
                             f"failed); run the plan and simulate stages of the study")
        try:
            truth = {response: np.array([float(row[response]) for row in members])
                     for response in droop.droop_responses(table)}
            X = droop.inputs_of(members)
        except (KeyError, TypeError, ValueError) as error:
            raise CurveError(f"{path}: a row of droop group {group} lacks a number ({error}); run the simulate "
                             f"stage again") from None
        groups[group] = (X, truth, failed)
    return groups


# Fits and figures
def measure(flow, cells, budgets):
    """Records of every method, sampler, budget and droop group of the curve table, and the relative error of each
    judging point by (process, response, method, sampler, budget, group)."""
    study = flow.study
    cell, table = curve_table(study, cells)
    budgets = check_budgets(budgets, 2 ** DIMENSION + study.sampling["initial"])
    responses = droop.droop_responses(table)
    tasks, judged = [], []
    for process in study.processes:
        groups = judging_groups(flow, process, table)
        transforms = {response: droop.quiet_transforms(flow, process, table.name, response, study.methods)
                      for response in responses}

        # run the Latin hypercube's designs and the one LOLA-Voronoi design
        quiet_plan = read_plan(flow.plan_path(process, table.name))
        quiet = droop.quiet_values(flow, process, table.name)
        designs = {}
        for budget in budgets:
            designs[(LATIN_HYPERCUBE, budget)] = hypercube_runs(flow, process, cell, table, quiet_plan, quiet,
                                                                budget)
        taken = lola_runs(flow, process, cell, table, budgets[-1])
        for budget in budgets:
            # take the points that the adaptive design ran first, which is its design at that budget
            designs[(LOLA_VORONOI, budget)] = ([run for run in taken if run.index < budget], 2 * budget)

        # gather the fits of each design
        for (sampler, budget), (runs, transients) in designs.items():
            accepted = [run for run in runs if run.results is not None]
            X = np.array([list(run.point) + list(run.values) for run in accepted])
            folder = flow.build / "study" / droop.FAMILY / f"{sampler}-{budget}" / process / table.name
            for response in responses:
                y = np.array([run.results[response] for run in accepted])
                tasks.append((folder, f"{process} {table.name} {droop.FAMILY} {sampler} at {budget} runs", response,
                              X, y, transforms[response]))
                judged.append((process, sampler, budget, len(accepted), transients, response, folder, groups))
    droop.fit_tasks(flow, tasks)

    # judge every method of every fit on every droop group
    records, errors = [], {}
    for process, sampler, budget, points, transients, response, folder, groups in judged:
        winner = read_choice(folder, response)["winner"]
        name = f"{cell.name}/{response}"
        for method in study.methods:
            model = ResponseModel.load(folder / f"{response}.{method}.joblib")
            for group, (X, truth, failed) in groups.items():
                found = judging.point_errors(model.predict(X), truth[response])
                errors[(process, name, method, sampler, budget, group)] = found.rel
                records.append({"process": process, "cell": cell.name, "table": table.name, "response": name,
                                "method": method, "chosen": method == winner, "group": group,
                                "status": study.droop_status(group), "sampler": sampler, "budget": budget,
                                "points": points, "transients": transients, "held": len(found.rel),
                                "failed": failed, "worst_pct": float(found.rel.max() * 100),
                                "mean_pct": float(found.rel.mean() * 100),
                                "worst_ratio": float(found.spec_ratio.max()),
                                "outside": int(np.sum(found.spec_ratio > 1 + judging.TOLERANCE))})
        chosen = [row for row in records[-len(study.methods) * len(groups):] if row["chosen"]]
        worst = max(chosen, key=lambda row: row["worst_ratio"])
        flow.say(f"  {name} {droop.FAMILY} {sampler} at {budget} runs ({points} points): {winner} worst "
                 f"{worst['worst_pct']:.2f} % ({worst['worst_ratio']:.2f} of the 5 % or 2 ps bound) on "
                 f"{worst['group']}")
    check_records(records)
    return records, errors


def droop_curve(flow, cells, budgets):
    """Fit every method of the droop family's curve table at each budget under both samplers and judge it on
    every droop group; one record for each response, method, sampler, budget and group."""
    return measure(flow, cells, budgets)[0]


# Checks of the records
def check_records(records):
    """Refuse a record with a missing or garbled field, and a response without a figure for every method, sampler,
    budget and group."""
    if not records:
        raise CurveError("no droop learning-curve records")
    for row in records:
        missing = [name for name in FIELDS if name not in row]
        if missing:
            raise CurveError(f"a droop curve record of {row.get('response')} on {row.get('group')} lacks "
                             f"{', '.join(missing)}")
        where = f"{row['response']} {row['method']} {row['sampler']} at {row['budget']} runs on {row['group']}"
        if row["sampler"] not in SAMPLERS:
            raise CurveError(f"{where}: sampler {row['sampler']!r} is not one of {', '.join(SAMPLERS)}")
        if not isinstance(row["chosen"], bool):
            raise CurveError(f"{where}: chosen is {row['chosen']!r}, not true or false")
        for name in COUNTS:
            value = row[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
                raise CurveError(f"{where}: {name} is {value!r}, not a whole number")
        for name in FIGURES:
            value = row[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise CurveError(f"{where}: {name} is {value!r}, not a finite figure of at least 0")
        if row["held"] == 0:
            raise CurveError(f"{where}: no judging point")
    statuses = group_statuses(records)

    # find a hole in the grid of each response
    seen = {}
    for row in records:
        key = (row["process"], row["response"], row["method"], row["sampler"], row["budget"], row["group"])
        if key in seen:
            raise CurveError(f"{row['response']} {row['method']} {row['sampler']} at {row['budget']} runs on "
                             f"{row['group']} is recorded twice")
        seen[key] = row
    for process, response in sorted({(row["process"], row["response"]) for row in records}):
        rows = [row for row in records if row["process"] == process and row["response"] == response]
        methods = sorted({row["method"] for row in rows})
        budgets = sorted({row["budget"] for row in rows})
        for sampler in SAMPLERS:
            for budget in budgets:
                for group in statuses:
                    found = [seen.get((process, response, method, sampler, budget, group)) for method in methods]
                    lacking = [method for method, row in zip(methods, found) if row is None]
                    if lacking:
                        raise CurveError(f"{response}: no figure for {', '.join(lacking)} under {sampler} at "
                                         f"{budget} runs on {group}")
                    chosen = [row["method"] for row in found if row["chosen"]]
                    if len(chosen) != 1:
                        raise CurveError(f"{response} under {sampler} at {budget} runs on {group}: "
                                         f"{len(chosen)} chosen methods, not one")
    return statuses


def pool_unseen(records):
    """One record for each response, method, sampler and budget over the pooled unseen droop groups: the worst
    error of any of their points, the mean over all of them, and their sums; with the unseen and seen groups."""
    statuses = check_records(records)
    unseen = [group for group, status in statuses.items() if status == UNSEEN]
    if not unseen:
        raise CurveError(f"no unseen droop group among {', '.join(statuses)}; the claims pool unseen groups only")
    members = {}
    for row in records:
        if row["group"] in unseen:
            key = (row["process"], row["response"], row["method"], row["sampler"], row["budget"])
            members.setdefault(key, []).append(row)
    pooled = []
    for rows in members.values():
        held = sum(row["held"] for row in rows)
        pooled.append({**{name: rows[0][name] for name in SHARED}, "groups": " ".join(row["group"] for row in rows),
                       "held": held, "failed": sum(row["failed"] for row in rows),
                       "outside": sum(row["outside"] for row in rows),
                       "worst_pct": max(row["worst_pct"] for row in rows),
                       "worst_ratio": max(row["worst_ratio"] for row in rows),
                       "mean_pct": sum(row["mean_pct"] * row["held"] for row in rows) / held})
    return pooled, unseen, [group for group in statuses if group not in unseen]


# Curve report
def write_droop_curve(records, folder, identity, study):
    """The droop curve's records as CSV and JSON, and its report."""
    check_records(records)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "curve.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(records)
    (folder / "curve.json").write_text(json.dumps(records, indent=1))
    (folder / "report.md").write_text(curve_report(records, identity, study))
    return folder / "report.md"


def groups_sentence(statuses, spreads):
    """The droop groups with their status and the spread group each takes its points from."""
    parts = []
    for group, status in statuses.items():
        spread = f", on the points of `{spreads[group]}`" if group in spreads else ""
        parts.append(f"`{group}` ({status}{spread})")
    text = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    return f"{'group' if len(parts) == 1 else 'groups'} {text}"


def curve_report(records, identity, study):
    statuses = check_records(records)
    groups = list(statuses)
    tables = sorted({(row["process"], row["table"]) for row in records})
    budgets = sorted({row["budget"] for row in records})
    lines = [f"# Droop learning curve of run {identity}", "",
             f"Generated by `mocorr curve --family droop` (mocorr/droop_curve.py) from study `{study.name}`, on "
             f"{', '.join(f'{table} at {process}' for process, table in tables)} at {', '.join(map(str, budgets))} "
             f"design points under both samplers. The Latin hypercube's design at a budget is the droop design of "
             f"the plan stage at that count: a seeded subset of the quiet training points, and past the quiet "
             f"count extra points that run a quiet transient for the dip's placement. LOLA-Voronoi's design at a "
             f"budget is the first points of one sequential design on the six inputs, and every one of its points "
             f"runs a quiet transient for placement and then a drooped one, so it never joins a quiet fit. The "
             f"transients column counts both kinds. Every method is fitted with the transform that the quiet fit "
             f"of the same response chose, and is judged on the droop {groups_sentence(statuses, study.droop_groups)}."
             f" A seen group served a decision, and only the unseen groups are held out.",
             "",
             "Each cell gives the worst and, in brackets, the mean relative error on one droop group. A figure "
             "marked * has points outside 5 % or 2 ps, and the method that cross-validation on the training points "
             "chose at that budget and sampler is marked chosen.", ""]
    for process, response in dict.fromkeys((row["process"], row["response"]) for row in records):
        rows = [row for row in records if row["process"] == process and row["response"] == response]
        keyed = {}
        for row in rows:
            keyed.setdefault((row["method"], row["sampler"], row["budget"]), {})[row["group"]] = row
        lines += [f"## {response} at {process}", "",
                  "| method | sampler | runs | points | transients | " +
                  " | ".join(f"{group} ({statuses[group]})" for group in groups) + " |",
                  "|---|---|---|---|---|" + "---|" * len(groups)]
        methods = list(dict.fromkeys(row["method"] for row in rows))
        for method in methods:
            for sampler in SAMPLERS:
                for budget in budgets:
                    by_group = keyed[(method, sampler, budget)]
                    first = by_group[groups[0]]
                    mark = " (chosen)" if first["chosen"] else ""
                    cells = []
                    for group in groups:
                        row = by_group[group]
                        outside = "*" if row["outside"] else ""
                        failed = f", {row['failed']} failed" if row["failed"] else ""
                        cells.append(f"{row['worst_pct']:.2f} %{outside} ({row['mean_pct']:.2f} %){failed}")
                    lines.append(f"| {method}{mark} | {sampler} | {budget} | {first['points']} | "
                                 f"{first['transients']} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)
