# Droop family

import csv
import hashlib
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from . import decks, runner, sampling
from . import evaluate as judging
from .records import INPUTS, TABLE_GROUPS, FlowError, read_plan, read_results, replacing, response_kind
from .space import Axis, Space, Transform
from .stages.fit import fit_key
from .study import DROOP_KINDS, LATIN_HYPERCUBE, SEEN
from .surrogates import HybridModel, ResponseModel, choose_method
from .transforms import HYBRID_MEMBERS

# Droop inputs: depth as a share of the DC supply, and the dip's onset after the related edge's 50 % crossing
# as a share of the point's own quiet delay of the same output edge
DEPTH = Axis("depth", 0.0, 0.10)
SHARE = Axis("share", -0.5, 1.5)
DROOP_AXES = (DEPTH, SHARE)
DROOP_INPUTS = INPUTS + [axis.name for axis in DROOP_AXES]

# Columns of a droop design and of its results beside the inputs
SOURCE = "source"
QUIET_DELAYS = ("quiet_rise_ps", "quiet_fall_ps")
TRAIN = "train"

# Quiet inputs of the extra points of a budget larger than the quiet training design
PLACE = "place"

# Folder of the droop family's models beside the samplers' folders
FAMILY = "droop"


@dataclass(frozen=True)
class DroopTransform(Transform):
    """A quiet transform with depth and share appended as linear axes."""

    def space(self):
        quiet = super().space()
        return Space(quiet.axes + DROOP_AXES, derived=quiet.derived)

    def text(self, kind):
        return super().text(kind) + ", depth and share linear"


def tables_of(study, cells):
    """Tables of the selected cells that carry a droop family, by process."""
    return [(process, cell, table) for process in study.processes for cell in cells for table in cell.tables
            if table.kind in DROOP_KINDS and study.droop_count(table.kind)]


def droop_arc(table):
    """The measured arc of the output whose edges place the dips: Q of a flip-flop, the latch or gate output."""
    output = table.pins["true"] if table.kind == "clock_arc" else table.pins["output"]
    arcs = [arc for arc in table.arcs if arc.output == output]
    if len(arcs) != 1:
        raise FlowError(f"{table.name}: expected one measured arc to {output}, found {len(arcs)}")
    return arcs[0]


def droop_responses(table):
    """Delay and slew of both edges of the droop arc; Q_N is not modelled under droop."""
    arc = droop_arc(table)
    return [f"{arc.key}.{group}" for group in TABLE_GROUPS]


# Paths of the build folder
def plan_path(flow, process, table):
    return flow.build / "plan" / process / f"{table}.{FAMILY}.csv"


def result_path(flow, process, table):
    return flow.build / "results" / process / f"{table}.{FAMILY}.csv"


def failure_path(flow, process, table):
    return flow.build / "results" / process / f"{table}.{FAMILY}.failures.csv"


def model_folder(flow, process, table):
    return flow.build / "models" / FAMILY / process / table


# Design
def droop_unit(count, seed, optimization):
    """Depths and shares of a Latin hypercube of its own."""
    return sampling.latin_hypercube(Space(DROOP_AXES), count, seed, optimization)


def training_rows(study, space, process, table, quiet_plan, budget):
    """Droop training points of a budget: a seeded subset of the quiet training points, and for a budget past
    the quiet count, extra points of a Latin hypercube of their own that get a quiet run for placement only."""
    name = f"{process}/{table.name}"
    quiet = [(index, point) for index, group, point in quiet_plan if group == TRAIN]
    if not quiet:
        raise FlowError(f"{table.name}: the quiet plan has no training points to build the droop design on")
    order = np.random.default_rng(sampling.table_seed(study.seed, name, "droop/order")).permutation(len(quiet))
    rows = [(f"quiet:{quiet[number][0]}", quiet[number][1]) for number in order[:budget]]
    extra = budget - len(quiet)
    if extra > 0:
        points = sampling.latin_hypercube(space, extra, sampling.table_seed(study.seed, name, "droop/extra"),
                                          study.optimization)
        rows += [(f"{PLACE}:{number}", point) for number, point in enumerate(points)]
    droop = droop_unit(budget, sampling.table_seed(study.seed, name, "droop/train"), study.optimization)
    return [(TRAIN, source, point, tuple(values)) for (source, point), values in zip(rows, droop)]


def judging_rows(study, process, table, quiet_plan):
    """Points of each droop group: its spread group's quiet points, each with a uniform depth and share."""
    name = f"{process}/{table.name}"
    rows = []
    for group, spread in study.droop_groups.items():
        members = [(index, point) for index, member, point in quiet_plan if member == spread]
        if not members:
            raise FlowError(f"{table.name}: droop group {group} takes the points of {spread}, which the quiet plan "
                            f"lacks; run the plan stage again")
        unit = np.random.default_rng(sampling.table_seed(study.seed, name, group)).random((len(members),
                                                                                          len(DROOP_AXES)))
        droop = Space(DROOP_AXES).from_unit(unit)
        rows += [(group, f"quiet:{index}", point, tuple(values)) for (index, point), values in zip(members, droop)]
    return rows


def write_plan(flow, process, table):
    """The droop design of one table, written beside its quiet plan."""
    quiet_plan = read_plan(flow.plan_path(process, table.name))
    rows = (training_rows(flow.study, flow.space, process, table, quiet_plan, flow.study.droop_count(table.kind)) +
            judging_rows(flow.study, process, table, quiet_plan))
    write_design(plan_path(flow, process, table.name), rows)


def write_design(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", SOURCE] + DROOP_INPUTS)
        for index, (group, source, point, droop) in enumerate(rows):
            writer.writerow([index, group, source] + [f"{value:.9g}" for value in list(point) + list(droop)])


def read_design(path):
    """Droop samples as (index, group, source, quiet inputs, depth and share)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no droop design {path}; run the plan stage first")
    with path.open() as handle:
        return [(int(row["index"]), row["group"], row[SOURCE], [float(row[key]) for key in INPUTS],
                 tuple(float(row[axis.name]) for axis in DROOP_AXES)) for row in csv.DictReader(handle)]


# Runs
def quiet_delays(values, arc):
    """Quiet delays of the droop arc's rising and falling output edges, which place the two dips."""
    return values[f"{arc.key}.cell_rise"], values[f"{arc.key}.cell_fall"]


def quiet_values(flow, process, table):
    """Accepted quiet responses of one table by source, which place the dips of its points."""
    rows, _ = read_results(flow, process, table)
    return {f"quiet:{row['index']}": {key: float(value) for key, value in row.items()
                                      if key not in ("index", "group") + tuple(INPUTS)} for row in rows}


def placement_runs(flow, process, cell, table, design, folder, label, batch_size=None):
    """Quiet runs of the extra points, for placement only; accepted values by source."""
    from .stages.simulate import run_plan
    extra = [(int(source.split(":")[1]), "place", point) for _, _, source, point, _ in design
             if source.startswith(f"{PLACE}:")]
    if not extra:
        return {}
    results, _ = run_plan(flow, process, cell, table, extra, folder, label, flow.study.worker_count, batch_size)
    return {f"{PLACE}:{index}": values for index, values in results.items()}


def droop_samples(table, design, quiet):
    """Drooped samples of every design point whose quiet sample was accepted, and the reasons of the others."""
    arc = droop_arc(table)
    builder = decks.SAMPLE_BUILDERS[table.kind]
    built, refused, delays = [], {}, {}
    for index, _, source, (slew, load, vdd, temp), (depth, share) in design:
        values = quiet.get(source)
        if values is None:
            refused[index] = f"its quiet sample ({source}) was rejected, so the dip has no placement"
            continue
        delays[index] = quiet_delays(values, arc)

        # refuse one point whose dips can't be placed, with its reason, and go on with the others
        try:
            point = decks.DroopPoint(depth=depth, share=share, rise_ps=delays[index][0], fall_ps=delays[index][1])
            built.append(builder(index, slew, load, vdd, temp, table.pins, droop=point))
        except decks.DeckError as error:
            refused[index] = f"its dips can't be placed: {error}"
    return built, refused, delays


def simulate_table(flow, process, cell, table):
    """Run the drooped transients of one table, placing each dip from the point's quiet sample."""
    from .stages.simulate import check_failure_share, job
    design = read_design(plan_path(flow, process, table.name))
    quiet = quiet_values(flow, process, table.name)
    folder = flow.build / "runs" / process / f"{table.name}.{FAMILY}"
    quiet.update(placement_runs(flow, process, cell, table, design, folder.with_name(folder.name + "-place"),
                                f"{table.name} {FAMILY} placement"))
    samples, refused, delays = droop_samples(table, design, quiet)
    results, failures = runner.run_job(job(flow, process, cell, table, samples), folder, flow.kit, flow.cache(),
                                       flow.study.worker_count, runner.print_progress(f"{table.name} {FAMILY}"))
    reasons = {**{failure.index: (failure.reason, failure.log_tail) for failure in failures},
               **{index: (reason, "") for index, reason in refused.items()}}
    write_results(flow, process, table, design, results, reasons, delays)

    # stop when too many samples of one group fail
    groups = {index: group for index, group, *_ in design}
    for group in dict.fromkeys(groups.values()):
        total = sum(1 for member in groups.values() if member == group)
        failed = sum(1 for index in reasons if groups[index] == group)
        flow.say(f"  {table.name} {FAMILY} {group}: {total - failed} of {total} samples accepted")
        check_failure_share(f"{table.name} {FAMILY}", group, failed, total)


def write_results(flow, process, table, design, results, reasons, delays):
    names = sorted({key for values in results.values() for key in values})
    path = result_path(flow, process, table.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with replacing(path) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", SOURCE] + DROOP_INPUTS + list(QUIET_DELAYS) + names)
        for index, group, source, point, droop in design:
            if index in results:
                numbers = list(point) + list(droop) + list(delays[index]) + [results[index][key] for key in names]
                writer.writerow([index, group, source] + [f"{value:.9g}" for value in numbers])
    with replacing(failure_path(flow, process, table.name)) as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", "group", "reason", "log"])
        groups = {index: group for index, group, *_ in design}
        for index, (reason, log) in sorted(reasons.items()):
            writer.writerow([index, groups[index], reason, log])


def read_droop_results(flow, process, table):
    path = result_path(flow, process, table)
    if not path.is_file():
        raise FlowError(f"no droop results {path}; run the simulate stage first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not failure_path(flow, process, table).is_file():
        raise FlowError(f"no droop failure table {failure_path(flow, process, table)}; run the simulate stage again")
    with failure_path(flow, process, table).open() as handle:
        failures = list(csv.DictReader(handle))
    return rows, failures


def inputs_of(rows):
    return np.array([[float(row[key]) for key in DROOP_INPUTS] for row in rows])


# Fits
def droop_settings(settings):
    """Method settings of the six-input fits: the MARS term budget grows to 2D + 1 pairs with D = 6."""
    mars = dict(settings["mars"])
    mars["pairs"] += 2 * len(DROOP_AXES)
    return {**settings, "mars": mars}


def quiet_transforms(flow, process, table, response, methods):
    """Each method's transform of the quiet fit of the same response, which chose it on quiet training points."""
    path = flow.model_folder(process, table, LATIN_HYPERCUBE) / f"{response}.choice.json"
    if not path.is_file():
        raise FlowError(f"no quiet fit {path} to take the droop family's transforms from; run the fit stage")
    record = json.loads(path.read_text())
    transforms = {}
    for method in methods:
        if method == "hybrid":
            continue
        entry = record.get("methods", {}).get(method, {})
        if not isinstance(entry.get("transform"), dict):
            raise FlowError(f"{path} records no transform of {method}; run the fit stage again")
        transforms[method] = entry["transform"]
    return transforms


def droop_key(X, y, methods, seed, transforms, kind, settings):
    """The fit key of the quiet family over the droop inputs, with this module's source."""
    digest = hashlib.sha256(fit_key(X, y, methods, seed, {"quiet transforms": transforms}, kind,
                                    settings).encode())
    digest.update(Path(__file__).read_bytes())
    return digest.hexdigest()


def fit_droop_response(folder, response, X, y, methods, seed, transforms, key, settings):
    """Fit every method with its quiet transform, weigh the hybrid and choose by 5-fold cross-validation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kind = response_kind(response)
    models, record = {}, {}
    for method in [method for method in methods if method != "hybrid"]:
        start = time.perf_counter()
        transform = DroopTransform(**transforms[method])
        models[method] = ResponseModel(method, kind, seed=seed, transform=transform, restarts=0,
                                       settings=settings).fit(X, y)
        record[method] = {"transform": transform.as_dict(), "describe": models[method].describe(),
                          "candidates": [], "search_s": 0.0, "refit_s": round(time.perf_counter() - start, 3)}
    if "hybrid" in methods:
        start = time.perf_counter()
        models["hybrid"] = HybridModel({member: models[member] for member in HYBRID_MEMBERS}, kind, seed=seed,
                                       dimension=X.shape[1]).fit(X, y)
        record["hybrid"] = {"transform": None, "describe": models["hybrid"].describe(),
                            "weights": models["hybrid"].weights, "candidates": [],
                            "search_s": round(time.perf_counter() - start, 3), "refit_s": 0.0}
    choice = choose_method(X, y, kind, None, methods=tuple(methods), folds=5, seed=seed, fitted=models,
                           settings=settings)
    for method, model in models.items():
        model.save(folder / f"{response}.{method}.joblib")
    entry = {"winner": choice.winner, "scores": choice.scores, "worst": choice.worst, "folds": choice.folds,
             "points": len(y), "methods": record, "fit_key": key, "family": FAMILY}
    (folder / f"{response}.choice.json").write_text(json.dumps(entry, indent=2))
    return entry


def reusable(folder, response, methods, key):
    path = Path(folder) / f"{response}.choice.json"
    try:
        record = json.loads(path.read_text()) if path.is_file() else None
    except json.JSONDecodeError:
        return False
    if not isinstance(record, dict) or record.get("fit_key") != key or record.get("winner") not in methods:
        return False
    return all((Path(folder) / f"{response}.{method}.joblib").is_file() for method in methods)


def fit_tasks(flow, tasks):
    """Fit each (folder, label, response, X, y, transforms), reusing a fit whose key is unchanged."""
    study = flow.study
    settings = droop_settings(study.fit_settings)
    fresh, reused = [], 0
    for folder, label, response, X, y, transforms in tasks:
        key = droop_key(X, y, study.methods, study.seed, transforms, response_kind(response), settings)
        if reusable(folder, response, study.methods, key):
            reused += 1
        else:
            fresh.append((folder, label, response, X, y, transforms, key))
    fresh.sort(key=lambda task: -len(task[4]))
    flow.say(f"  {FAMILY} family: fitting {len(fresh)} of {len(tasks)} responses with {', '.join(study.methods)} on "
             f"six inputs, each method with its quiet transform; {reused} reused")
    start = time.perf_counter()
    done = Parallel(n_jobs=study.worker_count, backend="loky", return_as="generator")(
        delayed(fit_droop_response)(folder, response, X, y, study.methods, study.seed, transforms, key, settings)
        for folder, label, response, X, y, transforms, key in fresh) if fresh else []
    for number, ((folder, label, response, X, *_), choice) in enumerate(zip(fresh, done), start=1):
        seconds = sum(entry["search_s"] + entry["refit_s"] for entry in choice["methods"].values())
        flow.say(f"  [{number}/{len(fresh)}] {label} {response}: chose {choice['winner']} (CV score "
                 f"{', '.join(f'{m} {s:.3f}' for m, s in choice['scores'].items())}), {len(X)} points, "
                 f"{seconds:.1f} s")
    flow.say(f"  {FAMILY} family: fitting took {time.perf_counter() - start:.1f} s; {len(fresh)} fitted, "
             f"{reused} reused")


def fit(flow, cells):
    tasks = []
    for process, cell, table in tables_of(flow.study, cells):
        rows, _ = read_droop_results(flow, process, table.name)
        train = [row for row in rows if row["group"] == TRAIN]
        X = inputs_of(train)
        for response in droop_responses(table):
            y = np.array([float(row[response]) for row in train])
            tasks.append((model_folder(flow, process, table.name), f"{process} {table.name} {FAMILY}", response,
                          X, y, quiet_transforms(flow, process, table.name, response, flow.study.methods)))
    if tasks:
        fit_tasks(flow, tasks)


# Verdicts
def group_verdict(verdicts):
    passes = all(verdict.passes for verdict in verdicts)
    worst = max(verdicts, key=lambda verdict: (verdict.failed, spec_ratio(verdict)))
    failed = f", {worst.failed} failed samples" if worst.failed else ""
    return {"passes": passes, "verdict": "pass" if passes else "fail",
            "worst": f"worst {worst.worst_rel * 100:.2f} %, largest error {worst.worst_abs_ps:.2f} ps, on "
                     f"{worst.response} {worst.group}{failed}"}


def spec_ratio(verdict):
    bound = max(judging.SPEC_REL * abs(verdict.worst_truth), judging.SPEC_ABS_PS)
    return abs(verdict.worst_pred - verdict.worst_truth) / bound


def model_key(study_name, cell_name, response, process):
    """Pending-list key of one droop model, such as accuracy:droop:ci:sg13g2_dfrbp_1/CLK-Q.cell_rise/tt.

    The key names the study, because the ci and daily studies fit the same table from designs of their own, so
    one study's model can pass where the other's misses."""
    return f"accuracy:{FAMILY}:{study_name}:{cell_name}/{response}/{process}"


def evaluate(flow, cells):
    """Judge every method of every droop response on the droop groups; the chosen method's verdicts gate."""
    study = flow.study
    summary, verdicts, chosen, errors, offsets = {}, [], [], {}, {}
    for process, cell, table in tables_of(study, cells):
        rows, failures = read_droop_results(flow, process, table.name)
        folder = model_folder(flow, process, table.name)
        arc = droop_arc(table)
        arc_verdicts = []
        for response in droop_responses(table):
            path = folder / f"{response}.choice.json"
            if not path.is_file():
                raise FlowError(f"no droop fit {path}; run the fit stage first")
            winner = json.loads(path.read_text())["winner"]
            for method in study.methods:
                model = ResponseModel.load(folder / f"{response}.{method}.joblib")
                for group in study.droop_groups:
                    members = [row for row in rows if row["group"] == group]
                    failed = sum(1 for failure in failures if failure["group"] == group)
                    if not members:
                        raise FlowError(f"{table.name}: droop group {group} has no accepted samples ({failed} "
                                        f"failed)")
                    truth = np.array([float(row[response]) for row in members])
                    predicted = model.predict(inputs_of(members))
                    verdict = judging.judge(f"{cell.name}/{response}", method, group, predicted, truth, failed)
                    verdicts.append(verdict)
                    errors.setdefault((method, LATIN_HYPERCUBE), []).extend(
                        judging.point_errors(predicted, truth).rel.tolist())
                    if method == winner:
                        chosen.append(verdict)
                        arc_verdicts.append(verdict)
        for group in study.droop_groups:
            for edge, column in (("rise", f"{arc.key}.offset_rise"), ("fall", f"{arc.key}.offset_fall")):
                values = [float(row[column]) for row in rows if row["group"] == group and column in row]
                if values:
                    offsets.setdefault((f"{cell.name}/{arc.key}", edge), []).extend(values)

        # claim each response's model alone, so that a missing slew leaves its delay claimed
        for response in droop_responses(table):
            judged = [verdict for verdict in arc_verdicts if verdict.response == f"{cell.name}/{response}"]
            entry = group_verdict(judged)
            entry.update({"cell": cell.name, "arc": arc.key, "response": response, "process": process,
                          "groups": {verdict.group: {**group_verdict([verdict]),
                                                     "status": study.droop_status(verdict.group)}
                                     for verdict in judged}})
            summary[model_key(study.name, cell.name, response, process)] = entry
    return summary, verdicts, chosen, errors, offsets


def status_text(study):
    seen = [name for name in study.droop_groups if study.droop_status(name) == SEEN]
    unseen = [name for name in study.droop_groups if name not in seen]
    text = f"The unseen droop {'group' if len(unseen) == 1 else 'groups'} {', '.join(f'`{n}`' for n in unseen)} " \
           f"served no decision."
    if seen:
        text += (f" The seen {'group' if len(seen) == 1 else 'groups'} {', '.join(f'`{n}`' for n in seen)} "
                 f"served the choice of the training count and still gate every fit.")
    return text


def report_lines(study, summary, verdicts, chosen, offsets):
    """The droop family's section of the accuracy report."""
    if not summary:
        return []
    groups = list(study.droop_groups)
    chosen_keys = {(verdict.response, verdict.method) for verdict in chosen}
    counts = ", ".join(f"{kind} {count}" for kind, count in study.droop["train"].items())
    lines = ["", "## Droop family", "",
             f"Each response of the droop family is the quiet response under a triangular dip of the cell's own "
             f"supply, 100 ps down and 200 ps back up, of depth 0 to 10 % of the DC supply, whose onset lies at a "
             f"share of -0.5 to 1.5 times the point's own quiet delay of the same output edge after the 50 % "
             f"crossing of the related edge. It has six inputs (slew, load, supply, temperature, depth and share) "
             f"and is not written to Liberty. The training points are a seeded subset of the quiet training "
             f"points, or all of them and extra points with a quiet run of their own for placement, each with a "
             f"depth and share from a Latin hypercube of its own ({counts} points a table). Each droop group "
             f"takes the points of one spread group ("
             + ", ".join(f"`{name}` on `{spread}`" for name, spread in study.droop_groups.items()) +
             f"), each with a uniform depth and share from a seed of its own. {status_text(study)} A droop "
             f"model is claimed when every point of every droop group lies within 5 % or 2 ps and no sample "
             f"failed; a model that misses is not claimed and stands in the pending list.", "",
             "| response | method | " + " | ".join(f"{name} ({study.droop_status(name)})" for name in groups) +
             " | failed | verdict |",
             "|---|---|" + "---|" * len(groups) + "---|---|"]
    table = {}
    for verdict in verdicts:
        table.setdefault((verdict.response, verdict.method), {})[verdict.group] = verdict
    for (response, method), by_group in table.items():
        mark = "chosen" if (response, method) in chosen_keys else "reported"
        word = "-"
        if mark == "chosen":
            word = "pass" if all(verdict.passes for verdict in by_group.values()) else "fail"
        cells = [f"{by_group[name].worst_rel * 100:.2f} % ({by_group[name].worst_abs_ps:.2f} ps)" for name in groups]
        failed = sum(verdict.failed for verdict in by_group.values())
        lines.append(f"| {response} | {method} ({mark}) | " + " | ".join(cells) + f" | {failed} | {word} |")
    lines += ["", "| droop model | claimed | worst of the chosen method |", "|---|---|---|"]
    for entry in summary.values():
        lines.append(f"| {entry['cell']} {entry['response']} {entry['process']} | "
                     f"{'yes' if entry['passes'] else 'no'} | {entry['worst']} |")
    if offsets:
        lines += ["", "The dips' measured onsets after the related edge's 50 % crossing, over the droop groups:", "",
                  "| arc | output edge | earliest | latest |", "|---|---|---|---|"]
        for (arc, edge), values in sorted(offsets.items()):
            lines.append(f"| {arc} | {edge} | {min(values):.1f} ps | {max(values):.1f} ps |")
    return lines
