# Learning curves of training budgets

import csv
import json
import time

import numpy as np
from joblib import Parallel, delayed

from . import evaluate
from .records import INPUTS, read_results, response_kind, responses
from .stages.simulate import hypercube_runs
from .transforms import fit_with_menu
from .verdicts import STATUSES, group_order


class CurveError(ValueError):
    pass


def check_budgets(budgets, least=1, count=3):
    """`count` or more distinct whole budgets of at least `least`, smallest first."""
    budgets = list(budgets)
    if len(budgets) < count:
        raise CurveError(f"a learning curve needs at least {count} budgets, got {budgets}")
    if any(isinstance(budget, bool) or not isinstance(budget, int) or budget < least for budget in budgets):
        raise CurveError(f"budgets must be whole numbers of at least {least}, got {budgets}")
    if len(set(budgets)) != len(budgets):
        raise CurveError(f"a budget is listed twice in {budgets}")
    return sorted(budgets)


def fit_and_judge(response, kind, X, y, held, methods, menu, seed, settings=None):
    """Fit one response at one budget and judge every method on every judging group."""
    start = time.perf_counter()
    models, choice, search = fit_with_menu(X, y, kind, methods, menu, seed=seed, settings=settings)
    seconds = time.perf_counter() - start
    rows = []
    for method, model in models.items():
        for group, (points, truth) in held.items():
            verdict = evaluate.judge(response, method, group, model.predict(points), truth)
            ratio = evaluate.bound_ratio(model.predict(points), truth, evaluate.WRITE_REL, evaluate.WRITE_ABS_PS)
            rows.append({"response": response, "method": method, "chosen": method == choice.winner,
                         "group": group, "worst_pct": verdict.worst_rel * 100, "mean_pct": verdict.mean_rel * 100,
                         "worst_ratio": float(ratio.max()), "verdict": verdict.label,
                         "transform": model.describe(), "seconds": seconds})
    return rows


# Counts that a learning curve may vary: the Latin hypercube points, or the corner-line (edge) points
AXES = ("train", "edges")


def learning_curve(flow, cells, budgets, kinds=None, axis="train"):
    """Fit every response of the chosen tables at each budget and judge it on the study's judging groups.
    A budget counts Latin hypercube points, or corner-line points beside the study's hypercube when the axis
    is edges."""
    if axis not in AXES:
        raise CurveError(f"a learning curve varies {' or '.join(AXES)}, not {axis!r}")
    # let a corner-line curve start from none
    budgets = check_budgets(budgets, 0 if axis == "edges" else 1)
    if axis == "edges" and any(budget % 4 for budget in budgets):
        raise CurveError(f"corner-line points come in fours, one for each slew and load corner, got {budgets}")
    study = flow.study
    tasks, statuses = [], {}
    for process in study.processes:
        for cell in cells:
            for table in cell.tables:
                if kinds and table.kind not in kinds:
                    continue

                # read the study's judging groups, which every budget shares
                rows, _ = read_results(flow, process, table.name)
                held_rows = {}
                for row in rows:
                    if row["group"] != "train":
                        held_rows.setdefault(row["group"], []).append(row)
                if not held_rows:
                    raise CurveError(f"{table.name} has no judging rows; run the study's simulate stage first")
                statuses.update({group: study.group_status(group) for group in held_rows})
                for budget in budgets:
                    if axis == "edges":
                        runs = hypercube_runs(flow, process, cell, table, study.train_count(table.kind),
                                              f"curve-edges-{budget}", edges=budget)
                    else:
                        runs = hypercube_runs(flow, process, cell, table, budget, f"curve-{budget}")
                    X = np.array([point for point, _ in runs])
                    for response in responses(table):
                        y = np.array([values[response] for _, values in runs])
                        held = {group: (np.array([[float(row[key]) for key in INPUTS] for row in members]),
                                        np.array([float(row[response]) for row in members]))
                                for group, members in held_rows.items()}
                        tasks.append((process, cell.name, table.name, budget, len(runs), response,
                                      response_kind(response), X, y, held))

    # fit the largest budgets first
    tasks.sort(key=lambda task: -task[4])
    flow.say(f"  fitting {len(tasks)} responses at budgets {', '.join(map(str, budgets))}")
    done = Parallel(n_jobs=study.worker_count, backend="loky", return_as="generator")(
        delayed(fit_and_judge)(response, kind, X, y, held, study.methods, study.menu, study.seed,
                               study.fit_settings)
        for _, _, _, _, _, response, kind, X, y, held in tasks)
    records = []
    for (process, cell_name, table, budget, points, response, *_), rows in zip(tasks, done):
        for row in rows:
            row.update({"process": process, "cell": cell_name, "table": table, "axis": axis, "budget": budget,
                        "points": points, "response": f"{cell_name}/{response}", "status": statuses[row["group"]]})
            records.append(row)
        chosen = [row for row in rows if row["chosen"]]
        worst = max(chosen, key=lambda row: row["worst_ratio"])
        flow.say(f"  {cell_name}/{response} at {points} points: worst {worst['worst_pct']:.2f} % "
                 f"({worst['worst_ratio']:.2f} of the write bound) on {worst['group']}")
    return records


def write_curve(records, folder, identity, study_name):
    folder.mkdir(parents=True, exist_ok=True)
    if not records:
        raise CurveError("no learning-curve records to write")
    columns = ["process", "cell", "table", "axis", "budget", "points", "response", "method", "chosen", "group", "status",
               "worst_pct", "mean_pct", "worst_ratio", "verdict", "transform", "seconds"]
    with (folder / "curve.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(records)
    (folder / "report.md").write_text(curve_report(records, identity, study_name))
    (folder / "curve.json").write_text(json.dumps(records, indent=1))
    return folder / "report.md"


def group_statuses(records):
    """The seen or unseen status of every group of the records, one for each group."""
    found = {}
    for row in records:
        status = row.get("status")
        if status not in STATUSES:
            raise CurveError(f"{row.get('response')} on {row.get('group')}: status {status!r} is not seen or unseen")
        if found.setdefault(row["group"], status) != status:
            raise CurveError(f"group {row['group']} is both seen and unseen in the learning-curve records")
    return found


def varied(records):
    """Which count the budgets of the records vary, in words."""
    axes = {row.get("axis", "train") for row in records}
    if len(axes) != 1 or not axes <= set(AXES):
        raise CurveError(f"learning-curve records vary {sorted(map(str, axes))}, not one of {', '.join(AXES)}")
    if axes == {"edges"}:
        return ("the budgets vary the corner-line points (edges, on the four slew and load corners of the grid), "
                "the other counts being the study's")
    return "the budgets vary the Latin hypercube points, the other counts being the study's"


def curve_report(records, identity, study_name):
    statuses = group_statuses(records)
    groups = group_order(statuses)
    lines = [f"# Learning curve of run {identity}", "",
             f"Generated by `mocorr curve` (mocorr/curve.py) from study `{study_name}`. Each row is one "
             f"response at one training budget (Latin hypercube points plus the 16 box corners, the face "
             f"points and the edge points that the study sets); {varied(records)}. It is fitted by the method and transforms that cross-validation on its training points "
             f"chose. Each cell gives the worst and, in brackets, the mean relative error on one judging "
             f"group; a figure marked * is outside the write bound of 3.5 % or 1.5 ps. A group marked seen "
             f"served a decision, such as a training count, and only the groups marked unseen are held out.", "",
             "| response | points | method | transform | " +
             " | ".join(f"{group} ({statuses[group]})" for group in groups) + " | fit s |",
             "|---|---|---|---|" + "---|" * len(groups) + "---|"]
    chosen = [row for row in records if row["chosen"]]
    keyed = {}
    for row in chosen:
        keyed.setdefault((row["response"], row["points"]), {})[row["group"]] = row
    for (response, points), by_group in sorted(keyed.items()):
        first = next(iter(by_group.values()))
        cells = []
        for group in groups:
            row = by_group.get(group)
            if row is None:
                cells.append("-")
                continue
            mark = "*" if row["worst_ratio"] > 1 + evaluate.TOLERANCE else ""
            cells.append(f"{row['worst_pct']:.2f} %{mark} ({row['mean_pct']:.2f} %)")
        lines.append(f"| {response} | {points} | {first['method']} | {first['transform']} | " + " | ".join(cells) +
                     f" | {first['seconds']:.0f} |")
    return "\n".join(lines) + "\n"
