# Study of samplers and methods

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter, ScalarFormatter

from . import evaluate
from .droop_curve import curve_applies, measure, pool_unseen
from .records import INPUTS, load_model, read_results, response_kind, responses, training_rows
from .stages.fit import fit_tasks
from .stages.simulate import hypercube_runs
from .study import HYBRID_MEMBERS, LATIN_HYPERCUBE, LOLA_VORONOI, SAMPLERS
from .verdicts import names_text

# The study's own figures, quoted as the claims that this stage measures again; they are findings here,
# never pass marks
PAPER = "Enhanced Metamodeling Techniques for High-Dimensional IC Design Estimation Problems"


# Hybrid weights sum to one up to rounding
WEIGHT_SUM_TOLERANCE = 1e-6


class ClaimsError(ValueError):
    pass


def compared_tables(flow, cells):
    """Tables that both samplers design, by process."""
    return [(process, cell, table) for process in flow.study.processes for cell in cells for table in cell.tables
            if set(SAMPLERS) <= set(flow.study.samplers_of(table.name))]


def runs_to_reach(budgets, errors, target):
    """Runs at which a learning curve first reaches an error, log-linear between measured budgets.

    Returns (runs, kind): kind is "interpolated", "at most" when the first budget already reaches it, or
    "beyond" (runs None) when no measured budget does.
    """
    budgets = np.asarray(budgets, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if budgets.size < 2 or budgets.shape != errors.shape:
        raise ClaimsError(f"a learning curve needs two or more budgets with one error each, got {budgets.size} "
                          f"budgets and {errors.size} errors")
    if not (np.all(np.isfinite(errors)) and np.all(errors > 0) and np.isfinite(target) and target > 0):
        raise ClaimsError("learning-curve errors and the target must be positive and finite")
    if np.any(np.diff(budgets) <= 0) or budgets[0] <= 0:
        raise ClaimsError(f"budgets must rise from a positive count, got {budgets.tolist()}")

    # find the first budget at or below the target
    reached = np.nonzero(errors <= target)[0]
    if reached.size == 0:
        return None, "beyond"
    first = int(reached[0])
    if first == 0:
        return float(budgets[0]), "at most"

    # interpolate log error against log runs in the interval before it
    low, high = first - 1, first
    share = (math.log(errors[low]) - math.log(target)) / (math.log(errors[low]) - math.log(errors[high]))
    runs = math.exp(math.log(budgets[low]) + share * (math.log(budgets[high]) - math.log(budgets[low])))
    return runs, "interpolated"


def runs_saved(budgets, latin, adaptive):
    """Share of the full budget that the better sampler saves at the worse one's full-budget worst error.

    Positive when LOLA-Voronoi is better, negative when the Latin hypercube is. Returns (share, kind, text).
    """
    full = float(budgets[-1])
    if adaptive[-1] == latin[-1]:
        return 0.0, "equal", "both samplers end at the same worst error"
    if adaptive[-1] < latin[-1]:
        better, name, other, sign = adaptive, LOLA_VORONOI, LATIN_HYPERCUBE, 1.0
    else:
        better, name, other, sign = latin, LATIN_HYPERCUBE, LOLA_VORONOI, -1.0
    target = max(adaptive[-1], latin[-1])
    runs, kind = runs_to_reach(budgets, better, target)
    share = 1.0 - runs / full
    if kind == "at most":
        text = (f"{name} reaches {other}'s {target:.2f} % within its lowest budget of {runs:.0f} of {full:.0f} "
                f"runs, at least {share * 100:.0f} % fewer")
    else:
        text = f"{name} reaches {other}'s {target:.2f} % at about {runs:.0f} of {full:.0f} runs, {share * 100:.0f} % fewer"
    return sign * share, kind, text


def least_method(errors_by_method, methods):
    """The method of least error, the earlier listed on a tie."""
    missing = [method for method in methods if method not in errors_by_method]
    if missing or not methods:
        raise ClaimsError(f"no error for {', '.join(missing) or 'any method'}")
    best = methods[0]
    for method in methods[1:]:
        if errors_by_method[method] < errors_by_method[best]:
            best = method
    return best


def check_records(records, responses, methods, budgets_of):
    """Every response must have every method under every sampler at every budget, or nothing is drawn."""
    present = {(row["response"], row["method"], row["sampler"], row["budget"]) for row in records}
    for response, kind in responses:
        for sampler in SAMPLERS:
            for method in methods:
                for budget in budgets_of(kind):
                    if (response, method, sampler, budget) not in present:
                        raise ClaimsError(f"{response}: no figure for {method} under {sampler} at {budget} runs")


def unseen_rows(rows, study, table_name):
    """Result rows of the unseen spread groups, the only ones that the claims pool."""
    held = [row for row in rows if row["group"] in study.unseen_spread]
    if not held:
        raise ClaimsError(f"{table_name} has no rows of the unseen spread groups {', '.join(study.unseen_spread)}; "
                          f"run the simulate stage first")
    return held


def pooled_record(model, held_X, truth):
    """Point errors of one fit on the pooled points, and its worst, mean and outside figures."""
    errors = evaluate.point_errors(model.predict(held_X), truth)
    return errors, {"worst_pct": float(errors.rel.max() * 100), "mean_pct": float(errors.rel.mean() * 100),
                    "outside": int(np.sum(errors.spec_ratio > 1 + evaluate.TOLERANCE)), "held": len(truth)}


def study_stage(flow, cells, reports=Path("reports")):
    """Fit every method under both samplers at each budget of the compared tables and of the droop curve, and
    write the claims."""
    tables = compared_tables(flow, cells)
    droop_applies = curve_applies(flow.study, cells) is not None
    if not tables and not droop_applies:
        raise ClaimsError("no table of the selected cells is designed by both samplers, and the study's [droop] "
                          "curve is on none of them; set [sampling] adaptive_tables or [droop] curve")
    folder = flow.build / "study"
    folder.mkdir(parents=True, exist_ok=True)
    quiet = quiet_study(flow, tables, folder) if tables else None
    droop = droop_study(flow, cells) if droop_applies else None
    return write_study(flow, quiet, droop, folder, reports)


@dataclass
class QuietStudy:
    """Records of the compared quiet tables, with their point errors, hybrid weights and fit seconds."""
    records: list
    point_errors: dict
    responses: list
    weights: dict
    seconds: dict


@dataclass
class DroopStudy:
    """Records of the droop curve pooled over its unseen groups, and the point errors at its full budget."""
    records: list
    groups: list
    point_errors: dict
    responses: list
    budgets: list
    unseen: list
    seen: list
    tables: list


def quiet_study(flow, tables, folder):
    study = flow.study
    tasks, judged = [], []
    for process, cell, table in tables:
        rows, _ = read_results(flow, process, table.name)
        held = unseen_rows(rows, study, table.name)
        held_X = np.array([[float(row[key]) for key in INPUTS] for row in held])
        budgets = study.budgets_of(table.kind)
        adaptive = training_rows(flow, process, table.name, LOLA_VORONOI)
        for budget in budgets:
            for sampler in SAMPLERS:
                train = training_at(flow, process, cell, table, sampler, budget, adaptive)
                full = budget == budgets[-1]
                model_folder = (flow.model_folder(process, table.name, sampler) if full else
                                folder / "models" / f"{sampler}-{budget}" / process / table.name)
                X = np.array([[float(row[key]) for key in INPUTS] for row in train])
                for response in responses(table):
                    y = np.array([float(row[response]) for row in train])
                    tasks.append((model_folder, f"{process} {table.name} {sampler} at {budget} runs", response,
                                  X, y))
                    truth = np.array([float(row[response]) for row in held])
                    judged.append((process, cell.name, table.name, sampler, budget, full, len(train), response,
                                   response_kind(response), model_folder, held_X, truth))
    fit_tasks(flow, tasks)

    # judge every method of every fit on the pooled unseen spread groups
    records, point_errors, fits = [], {}, []
    for process, cell_name, table, sampler, budget, full, points, response, kind, model_folder, held_X, truth \
            in judged:
        path = model_folder / f"{response}.choice.json"
        choice = read_choice(path)
        fits.append((path, table, full, choice))
        for method in study.methods:
            model = load_model(model_folder / f"{response}.{method}.joblib")
            errors, figures = pooled_record(model, held_X, truth)
            records.append({"process": process, "cell": cell_name, "table": table,
                            "response": f"{cell_name}/{response}", "sampler": sampler, "budget": budget,
                            "points": points, "method": method, "chosen": method == choice["winner"], **figures})
            if full:
                point_errors.setdefault((method, sampler), []).extend(errors.rel.tolist())
    kinds = {table.name: table.kind for _, _, table in tables}
    compared = sorted({(row["response"], kinds[row["table"]]) for row in records})
    check_records(records, compared, study.methods, study.budgets_of)

    # read the hybrid weights and fit times that the fits recorded
    weights = hybrid_weights(fits) if "hybrid" in study.methods else None
    seconds = fit_seconds(fits, study.methods)
    return QuietStudy(records, point_errors, [name for name, _ in compared], weights, seconds)


def droop_study(flow, cells):
    """The droop family's curve under both samplers, pooled over its unseen droop groups."""
    study = flow.study
    groups, errors = measure(flow, cells, study.droop["curve"])
    pooled, unseen, seen = pool_unseen(groups)

    # name each response with its process when the study has several
    if len(study.processes) > 1:
        for row in pooled:
            row["response"] = f"{row['response']} at {row['process']}"
    responses = list(dict.fromkeys(row["response"] for row in pooled))
    budgets = sorted({row["budget"] for row in pooled})
    check_records(pooled, [(response, "droop") for response in responses], study.methods, lambda kind: budgets)

    # pool the unseen groups' point errors at the full budget
    point_errors = {}
    for (_, _, method, sampler, budget, group), values in errors.items():
        if budget == budgets[-1] and group in unseen:
            point_errors.setdefault((method, sampler), []).extend(np.asarray(values).tolist())
    tables = sorted({f"{row['table']} at {row['process']}" for row in pooled})
    return DroopStudy(pooled, groups, point_errors, responses, budgets, unseen, seen, tables)


def read_choice(path):
    """The method choice and fit record that the fit stage wrote beside the models."""
    try:
        choice = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ClaimsError(f"no fit record {path}; run the fit stage first") from None
    except (OSError, ValueError) as error:
        raise ClaimsError(f"{path} can't be read ({error}); run the fit stage again") from None
    if not isinstance(choice, dict) or "winner" not in choice or not isinstance(choice.get("methods"), dict):
        raise ClaimsError(f"{path} holds no method choice and no record of each method; run the fit stage again")
    return choice


def recorded_number(path, value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClaimsError(f"{path}: {name} is missing or not a finite number ({value!r})")
    return float(value)


def method_entry(path, choice, method):
    entry = choice["methods"].get(method)
    if not isinstance(entry, dict):
        raise ClaimsError(f"{path}: no fit record of {method}")
    return entry


def recorded_weights(path, choice):
    """Weight of each hybrid member, as the fit recorded it."""
    weights = method_entry(path, choice, "hybrid").get("weights")
    if not isinstance(weights, dict) or set(weights) != set(HYBRID_MEMBERS):
        raise ClaimsError(f"{path}: the hybrid weights of {', '.join(HYBRID_MEMBERS)} are not recorded "
                          f"(found {weights!r})")
    found = {}
    for member in HYBRID_MEMBERS:
        value = recorded_number(path, weights[member], f"the hybrid weight of {member}")
        if not 0.0 <= value <= 1.0:
            raise ClaimsError(f"{path}: the hybrid weight of {member} is {value}, outside 0 to 1")
        found[member] = value
    total = sum(found.values())
    if abs(total - 1.0) > WEIGHT_SUM_TOLERANCE:
        raise ClaimsError(f"{path}: the hybrid weights sum to {total!r}, not 1")
    return found


def recorded_seconds(path, choice, method):
    """Search and refit seconds of one method, as the fit recorded them."""
    entry = method_entry(path, choice, method)
    total = 0.0
    for key in ("search_s", "refit_s"):
        value = recorded_number(path, entry.get(key), f"{key} of {method}")
        if value < 0:
            raise ClaimsError(f"{path}: {key} of {method} is negative ({value})")
        total += value
    return total


def hybrid_weights(fits):
    """Weights of each member over every hybrid fit, at every budget under both samplers."""
    found = {member: [] for member in HYBRID_MEMBERS}
    for path, _, _, choice in fits:
        for member, weight in recorded_weights(path, choice).items():
            found[member].append(weight)
    return found


def fit_seconds(fits, methods):
    """Seconds of each method for one response at the full budget, by table."""
    found = {}
    for path, table, full, choice in fits:
        if full:
            for method in methods:
                found.setdefault(table, {}).setdefault(method, []).append(recorded_seconds(path, choice, method))
    return found


def training_at(flow, process, cell, table, sampler, budget, adaptive):
    """Accepted training rows of one sampler at one budget of runs."""
    study = flow.study
    if sampler == LOLA_VORONOI:
        # take the runs that the adaptive design made first, which is its design at that budget
        return [row for row in adaptive if int(row["index"]) < budget]
    if budget == study.full_budget(table.kind):
        return training_rows(flow, process, table.name, LATIN_HYPERCUBE)

    # draw a smaller hypercube from the table's own seed, with the corners, faces and edges
    count = budget - 2 ** flow.space.dimension - study.faces - study.edge_count(table.kind)
    runs = hypercube_runs(flow, process, cell, table, count, f"study-{budget}")
    return [{**dict(zip(INPUTS, map(str, point))), **{key: str(value) for key, value in values.items()}}
            for point, values in runs]


def chosen_curve(records, response, sampler, budgets):
    """Worst error of the chosen method at each budget."""
    by_budget = {row["budget"]: row["worst_pct"] for row in records
                 if row["response"] == response and row["sampler"] == sampler and row["chosen"]}
    return [by_budget[budget] for budget in budgets]


def method_curve(records, response, sampler, method, budgets, figure="worst_pct"):
    by_budget = {row["budget"]: row[figure] for row in records
                 if row["response"] == response and row["sampler"] == sampler and row["method"] == method}
    return [by_budget[budget] for budget in budgets]


def budgets_of_response(records, response):
    return sorted({row["budget"] for row in records if row["response"] == response})


def savings(records, responses, method=None):
    """Runs saved by LOLA-Voronoi for each response, for the chosen method or one method."""
    found = {}
    for response in responses:
        budgets = budgets_of_response(records, response)
        if method is None:
            latin = chosen_curve(records, response, LATIN_HYPERCUBE, budgets)
            adaptive = chosen_curve(records, response, LOLA_VORONOI, budgets)
        else:
            latin = method_curve(records, response, LATIN_HYPERCUBE, method, budgets)
            adaptive = method_curve(records, response, LOLA_VORONOI, method, budgets)
        found[response] = (budgets, latin, adaptive, *runs_saved(budgets, latin, adaptive))
    return found


def full_errors(records, response, sampler):
    """Worst error of every method at a response's full budget."""
    full = budgets_of_response(records, response)[-1]
    return {row["method"]: row["worst_pct"] for row in records
            if row["response"] == response and row["sampler"] == sampler and row["budget"] == full}


def ratio_text(values):
    values = sorted(values)
    if not values:
        return "-"
    return f"median {np.median(values):.2f} (from {values[0]:.2f} to {values[-1]:.2f})"


def method_claims(records, responses, methods, sampler):
    """Wins of each method at the full budget, and the ratios that the study's claims are about."""
    wins = {method: 0 for method in methods}
    mars_ratio = {name: [] for name in ("mars", "mars-friedman") if name in methods}
    hybrid_ratio = []
    for response in responses:
        errors = full_errors(records, response, sampler)
        wins[least_method(errors, methods)] += 1
        gaussian = [errors[name] for name in ("kriging", "rbf") if name in errors]
        for name in mars_ratio:
            if gaussian:
                mars_ratio[name].append(errors[name] / min(gaussian))
        members = [errors[name] for name in HYBRID_MEMBERS if name in errors]
        if "hybrid" in errors and len(members) == 3:
            hybrid_ratio.append(errors["hybrid"] / min(members))
    return wins, mars_ratio, hybrid_ratio


def curve_png(records, responses, methods, figure, path, title):
    """One panel a response: the figure of each method under each sampler against the runs."""
    columns = min(4, len(responses))
    rows = math.ceil(len(responses) / columns)
    canvas = Figure(figsize=(3.6 * columns, 2.9 * rows + 0.6))
    FigureCanvasAgg(canvas)
    grid = canvas.subplots(rows, columns, squeeze=False)
    colours = {method: f"C{number}" for number, method in enumerate(methods)}
    styles = {LATIN_HYPERCUBE: "-", LOLA_VORONOI: "--"}
    for number, response in enumerate(responses):
        axes = grid[number // columns][number % columns]
        budgets = budgets_of_response(records, response)
        for sampler in SAMPLERS:
            for method in methods:
                values = method_curve(records, response, sampler, method, budgets, figure)
                axes.plot(budgets, values, styles[sampler], color=colours[method], marker="o", markersize=3,
                          label=f"{method}, {sampler}")
        axes.set_yscale("log")
        axes.yaxis.set_major_formatter(ScalarFormatter())
        axes.yaxis.set_minor_formatter(NullFormatter())
        axes.set_title(response, fontsize=8)
        axes.set_xlabel("runs", fontsize=7)
        axes.set_ylabel(f"{'worst' if figure == 'worst_pct' else 'mean'} error, %", fontsize=7)
        axes.tick_params(labelsize=7)
    for number in range(len(responses), rows * columns):
        grid[number // columns][number % columns].set_visible(False)
    handles, labels = grid[0][0].get_legend_handles_labels()
    canvas.legend(handles, labels, loc="lower center", ncol=min(5, len(labels)), fontsize=7)
    canvas.suptitle(title, fontsize=9)
    canvas.tight_layout(rect=(0, 0.08, 1, 0.96))
    canvas.savefig(path, dpi=90)
    return Path(path)


def write_study(flow, quiet, droop, folder, reports):
    """Tables, figures and the report of the study stage, for the quiet tables and the droop curve that ran."""
    methods = list(flow.study.methods)
    figures = []
    if quiet is not None:
        figures += draw_part(flow, quiet.records, quiet.point_errors, quiet.responses, methods, folder, "",
                             "held-out")
    if droop is not None:
        figures += draw_part(flow, droop.records, droop.point_errors, droop.responses, methods, folder, "droop-",
                             "droop family, unseen droop groups pooled,")
        write_records(droop.groups, folder / "droop-groups.csv")
    text = study_report(flow, quiet, droop, methods, folder)
    (folder / "report.md").write_text(text)
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    target = reports / f"study-{flow.identity}.md"
    target.write_text(text)
    flow.say(f"  study report {target}, figures {', '.join(map(str, figures))}")
    return target


def write_records(records, path):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(records[0]))
        writer.writeheader()
        writer.writerows(records)


def draw_part(flow, records, point_errors, responses, methods, folder, prefix, what):
    """The records as CSV, the histograms at the full budget and the learning curves of one part of the study."""
    write_records(records, folder / f"{prefix}curve.csv")

    # draw the histograms and curves, refusing a grid with a hole
    for sampler in SAMPLERS:
        for method in methods:
            flow.say(evaluate.histogram_text(np.array(point_errors.get((method, sampler), [])),
                                             f"{what} relative error at the full budget, {method}, {sampler}"))
    paths = [folder / f"{prefix}{name}.png" for name in ("histogram", "learning-worst", "learning-mean")]
    evaluate.histogram_png({key: np.array(values) for key, values in point_errors.items()}, methods, list(SAMPLERS),
                           paths[0], f"{what} error at the full budget, {flow.identity}")
    curve_png(records, responses, methods, "worst_pct", paths[1], f"worst {what} error against runs, {flow.identity}")
    curve_png(records, responses, methods, "mean_pct", paths[2], f"mean {what} error against runs, {flow.identity}")
    return paths


def percent(value):
    """A whole percentage, never -0."""
    return f"{int(round(float(value)))} %"


def share_text(found):
    """Median and range of the runs saved over the responses, and how many of them are bounds."""
    if not found:
        return "-"
    values = sorted(share * 100 for share, _ in found)
    bounds = sum(1 for _, kind in found if kind == "at most")
    return (f"median {percent(np.median(values))} (from {percent(values[0])} to {percent(values[-1])}), {bounds} "
            f"of {len(values)} {'is a bound' if bounds == 1 else 'are bounds'} reached within the lowest budget")


def needs_text(share, kind):
    """Runs LOLA-Voronoi needs against the Latin hypercube, as a share of the full budget."""
    if kind == "equal":
        return "as many"
    amount = f"{percent(abs(share) * 100)} {'fewer' if share > 0 else 'more'}"
    return f"at least {amount}" if kind == "at most" else amount


def lower_error_text(records, responses):
    """How much lower LOLA-Voronoi's worst error is at the full budget, for the chosen method."""
    values = []
    for response in responses:
        budgets = budgets_of_response(records, response)
        latin = chosen_curve(records, response, LATIN_HYPERCUBE, budgets)[-1]
        adaptive = chosen_curve(records, response, LOLA_VORONOI, budgets)[-1]
        if not (latin > 0 and adaptive > 0):
            raise ClaimsError(f"{response}: a worst error at the full budget is not positive")
        values.append((1.0 - adaptive / latin) * 100)
    values.sort()
    lower = sum(1 for value in values if value > 0)
    return (f"for the chosen method of each of {len(values)} responses at the full budget, LOLA-Voronoi's worst "
            f"error is lower than the Latin hypercube's by median {percent(np.median(values))} (from "
            f"{percent(values[0])} to {percent(values[-1])}, negative: higher). It is lower on {lower} of "
            f"{len(values)}.")


def claims_lines(records, responses, methods, droop=None):
    """The claims of the study, each with what this run measured: the quiet family's at D = 4 where a quiet table
    is designed by both samplers, and the droop family's at D = 6 where its curve ran."""
    lines = ["## Claims", "", "| claim of the study | measured in this run |", "|---|---|"]
    if responses:
        lines += sampler_claims(records, responses, "")
        for sampler in SAMPLERS:
            wins, mars_ratio, hybrid_ratio = method_claims(records, responses, methods, sampler)
            lines.append(f"| at low dimension Kriging and RBF are up to 1.5 times more accurate than MARS "
                         f"(Observation 4) | {sampler}, full budget, D = 4: least worst error by {wins_text(wins)} of "
                         f"{len(responses)} responses; worst error of MARS over the better of Kriging and RBF: "
                         f"{mars_text(mars_ratio)} |")
            lines.append(f"| the hybrid lowers the worst error up to 3 times (Observation 9, and 1.5 times at low "
                         f"dimension in Observation 5) | {sampler}: worst error of the hybrid over its best member: "
                         f"{ratio_text(hybrid_ratio) if hybrid_ratio else 'hybrid not fitted'} |")
    if droop is None:
        lines.append("| \"MARS, in general, outperforms RBF and KG in high-d problems\" (Observation 6) | not "
                     "measured at D = 4. The quiet family has four inputs (slew, load, supply and temperature), and "
                     "the six-input droop family that would test this claim is not built yet (open item "
                     "scope:study-claims). |")
        return lines
    lines.append(f"| \"MARS, in general, outperforms RBF and KG in high-d problems\" (Observation 6) | "
                 f"{high_dimension_text(droop, methods, records, responses)} |")
    lines += sampler_claims(droop.records, droop.responses, ", on the droop family at D = 6")
    return lines


def sampler_claims(records, responses, where):
    """Rows of the runs saved and the error at equal runs."""
    chosen = savings(records, responses)
    found = [(entry[3], entry[4]) for entry in chosen.values()]
    better = sum(1 for share, _ in found if share > 0)
    return [f"| adaptive sampling needs up to 64 % fewer runs than a Latin hypercube for the same error "
            f"(Observation 2{where}) | for the chosen method of each of {len(found)} responses, the share of the "
            f"full budget that LOLA-Voronoi saves at the worse sampler's full-budget worst error (negative: the "
            f"Latin hypercube saves) is {share_text(found)}. LOLA-Voronoi is better on {better} of {len(found)}. |",
            f"| with equal runs, adaptive sampling lowers the worst error by up to 77 % (Observation 1{where}) | "
            f"{lower_error_text(records, responses)} |"]


def wins_text(wins):
    return ", ".join(f"{method} {count}" for method, count in wins.items())


def mars_text(mars_ratio):
    return "; ".join(f"{name} {ratio_text(values)}" for name, values in mars_ratio.items()) or "MARS not fitted"


def high_dimension_text(droop, methods, records, responses):
    """Wins of each method at D = 6 and MARS's worst error over the better of Kriging and RBF, beside D = 4."""
    parts = []
    for sampler in SAMPLERS:
        wins, mars_ratio, _ = method_claims(droop.records, droop.responses, methods, sampler)
        quiet = "; D = 4 is not measured in this run"
        if responses:
            low = method_claims(records, responses, methods, sampler)[1]
            quiet = f", against {mars_text(low)} at D = 4 (the rows of Observation 4)"
        parts.append(f"{sampler}, D = 6: least worst error by {wins_text(wins)} of {len(droop.responses)} "
                     f"responses; worst error of MARS over the better of Kriging and RBF: {mars_text(mars_ratio)}"
                     f"{quiet}")
    return (f"on the droop family of {', '.join(droop.tables)} (six inputs: slew, load, supply, temperature, droop "
            f"depth and share) at its full budget of {droop.budgets[-1]} runs, pooled over the unseen droop "
            f"{names_text(droop.unseen, 'group')}. " + ". ".join(parts) + ".")


def savings_lines(records, responses, methods, heading="## Runs saved for equal worst error"):
    """Runs saved for each response and, over the responses, for each method."""
    lines = [heading, "",
             "For the chosen method of each sampler, the runs at which the better sampler reaches the worse "
             "one's worst error at the full budget, log-linear between measured budgets, as a share of the full "
             "budget. A saving marked \"at least\" is a bound, because the better sampler was already there at "
             "the lowest budget.", "",
             "| response | Latin hypercube | LOLA-Voronoi | LOLA-Voronoi needs | finding |", "|---|---|---|---|---|"]
    for response, (budgets, latin, adaptive, share, kind, text) in savings(records, responses).items():
        lines.append(f"| {response} | {' / '.join(f'{value:.2f}' for value in latin)} % | "
                     f"{' / '.join(f'{value:.2f}' for value in adaptive)} % | {needs_text(share, kind)} | {text} |")
    lines += ["", "| method | LOLA-Voronoi saves, over the responses | better on |", "|---|---|---|"]
    for method in methods:
        found = [(entry[3], entry[4]) for entry in savings(records, responses, method).values()]
        lines.append(f"| {method} | {share_text(found)} | {sum(1 for share, _ in found if share > 0)} of "
                     f"{len(found)} |")
    return lines


def weights_lines(weights):
    """Median and least weight of each hybrid member."""
    lines = ["## Hybrid weights", ""]
    if weights is None:
        return lines + ["The study fits no hybrid."]
    count = len(next(iter(weights.values())))
    lines += [f"Weights of the hybrid's members over the {count} hybrid fits of the run (every budget, both "
              f"samplers), as each fit recorded them in `RESPONSE.choice.json`.", "",
              "| member | median | least |", "|---|---|---|"]
    for member, values in weights.items():
        lines.append(f"| {member} | {np.median(values):.2f} | {min(values):.2f} |")
    return lines


def seconds_lines(seconds, methods):
    """Median and largest fit time of each method at the full budget, by table."""
    tables = sorted(seconds)
    lines = ["## Fit time at the full budget", "",
             "Seconds that one response took to fit at the full budget, as the median and largest over the "
             "responses of a table under both samplers. A figure is `search_s` plus `refit_s` of the method in "
             "`RESPONSE.choice.json`, and the row of all methods adds every method of one fit. The hybrid's figure "
             "covers its weights alone, because its members are the kriging, rbf and mars fits. The seconds are "
             "wall-clock time in one worker, so they rise when other fits share the cores, and a reused fit keeps "
             "the seconds of the run that made it.", "",
             "| method | " + " | ".join(f"{table} ({len(seconds[table][methods[0]])} fits)" for table in tables) + " |",
             "|---|" + "---|" * len(tables)]
    rows = [(method, {table: seconds[table][method] for table in tables}) for method in methods]
    rows.append(("all methods", {table: [sum(figures) for figures in zip(*seconds[table].values())]
                                 for table in tables}))
    for name, by_table in rows:
        lines.append(f"| {name} | " + " | ".join(f"{np.median(by_table[table]):.1f} / {max(by_table[table]):.1f} s"
                                                for table in tables) + " |")
    return lines


def pooled_text(study, held):
    """The groups that the claims pool, and the seen ones that they leave out."""
    text = (f"judged on the unseen spread {names_text(study.unseen_spread, 'group')} "
            f"({', '.join(map(str, held))} points a table, pooled), which no fit, no adaptive step and no choice "
            f"saw.")
    if study.seen:
        text += (f" The seen {names_text(study.seen, 'group')} served a decision and "
                 f"{'is' if len(study.seen) == 1 else 'are'} left out of the claims.")
    return text


def study_report(flow, quiet, droop, methods, folder):
    study = flow.study
    lines = [f"# Samplers and methods of run {flow.identity}", ""]
    if quiet is not None:
        records, responses = quiet.records, quiet.responses
        tables = sorted({row["table"] for row in records})
        held = sorted({row["held"] for row in records})
        budgets = {table: sorted({row["budget"] for row in records if row["table"] == table}) for table in tables}
        budget_text = "; ".join(f"{table}: {', '.join(map(str, counts))}" for table, counts in budgets.items())
        lines += [f"Generated by `mocorr study` (mocorr/claims.py) from study `{study.name}`. It compares the Latin "
                  f"hypercube with LOLA-Voronoi at equal run counts on {len(tables)} table(s), at the budgets "
                  f"{budget_text} runs (the last is the table's full design). Every method ({', '.join(methods)}) is "
                  f"fitted over its transform menu at every budget and {pooled_text(study, held)} A figure is the "
                  f"worst relative error and, in brackets, the mean. The figures are findings of this run and are "
                  f"never pass marks. The claims quoted are those of the study \"{PAPER}\", Section V.", ""]
    else:
        records, responses = [], []
        lines += [f"Generated by `mocorr study` (mocorr/claims.py) from study `{study.name}`. No table of the "
                  f"selected cells is designed by both samplers, so the quiet family's claims at D = 4 are not "
                  f"measured in this run, and only the droop family's learning curve is (see the section Droop "
                  f"family). A figure is the worst relative error and, in brackets, the mean. The figures are "
                  f"findings of this run and are never pass marks. The claims quoted are those of the study "
                  f"\"{PAPER}\", Section V.", ""]
    lines += claims_lines(records, responses, methods, droop)
    if quiet is not None:
        lines += [""] + savings_lines(records, responses, methods)
        lines += ["", "## Methods at the full budget", ""] + full_budget_lines(records, responses, methods)
        lines += [""] + weights_lines(quiet.weights)
        lines += [""] + seconds_lines(quiet.seconds, methods)
        lines += ["", "## Learning curves", "",
                  f"Worst and (mean) relative error at each budget. The figures are drawn in "
                  f"`{folder / 'learning-worst.png'}` and `{folder / 'learning-mean.png'}`, and the error bins at "
                  f"the full budget in `{folder / 'histogram.png'}`. A mark * is the method that cross-validation "
                  f"on training points chose.", ""]
        lines += learning_lines(records, responses, methods)
    if droop is not None:
        lines += [""] + droop_lines(study, droop, methods, folder)
    return "\n".join(lines)


def full_budget_lines(records, responses, methods):
    """Worst error of every method at the full budget, and the least."""
    lines = ["| response | sampler | " + " | ".join(methods) + " | least |",
             "|---|---|" + "---|" * (len(methods) + 1)]
    for response in responses:
        for sampler in SAMPLERS:
            errors = full_errors(records, response, sampler)
            lines.append(f"| {response} | {sampler} | " + " | ".join(f"{errors[method]:.2f} %" for method in methods) +
                         f" | {least_method(errors, methods)} |")
    return lines


def learning_lines(records, responses, methods):
    """Worst and mean error of every method under both samplers at each budget, one table a response."""
    lines = []
    for response in responses:
        budgets = budgets_of_response(records, response)
        lines += [f"| {response} | sampler | " + " | ".join(f"{budget} runs" for budget in budgets) + " |",
                  "|---|---|" + "---|" * len(budgets)]
        for method in methods:
            for sampler in SAMPLERS:
                cells = []
                for budget in budgets:
                    row = next(row for row in records if row["response"] == response and row["method"] == method
                               and row["sampler"] == sampler and row["budget"] == budget)
                    mark = "*" if row["chosen"] else ""
                    cells.append(f"{row['worst_pct']:.2f}{mark} ({row['mean_pct']:.2f})")
                lines.append(f"| {method} | {sampler} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def droop_lines(study, droop, methods, folder):
    """The droop family's section: its groups, its methods at the full budget, runs saved and learning curves."""
    held = {}
    for row in droop.groups:
        held[row["group"]] = row["held"]
    transients = {}
    for row in droop.records:
        transients.setdefault(row["sampler"], {})[row["budget"]] = row["transients"]
    cost = "; ".join(f"{sampler} " + ", ".join(f"{transients[sampler][budget]} at {budget}"
                                               for budget in droop.budgets) for sampler in SAMPLERS)
    pooled = ", ".join(f"`{group}` ({held[group]} points)" for group in droop.unseen)
    text = (f"The droop family of {', '.join(droop.tables)} has six inputs (D = 6): slew, load, supply, "
            f"temperature, the droop depth and the dip's onset as a share of the point's own quiet delay. It is "
            f"fitted at {', '.join(map(str, droop.budgets))} runs under both samplers, every method with the "
            f"transform that the quiet fit of the same response chose, and judged on the unseen droop "
            f"{'group' if len(droop.unseen) == 1 else 'groups'} {pooled}, pooled, which no fit and no choice saw.")
    if droop.seen:
        text += (f" The seen droop {names_text(droop.seen, 'group')} served a decision and "
                 f"{'is' if len(droop.seen) == 1 else 'are'} left out of the claims; every group's figures are in "
                 f"`{folder / 'droop-groups.csv'}`.")
    text += (f" A run is one point of the design. A Latin hypercube point on a quiet training point costs one "
             f"drooped transient, and any other point, every LOLA-Voronoi point among them, also costs a quiet "
             f"transient for the dip's placement, so the designs cost these transients: {cost}. The figures are "
             f"drawn in `{folder / 'droop-learning-worst.png'}` and `{folder / 'droop-learning-mean.png'}`, and "
             f"the error bins at the full budget in `{folder / 'droop-histogram.png'}`.")
    lines = ["## Droop family", "", text, "",
             "### Methods at the full budget", ""] + full_budget_lines(droop.records, droop.responses, methods)
    lines += [""] + savings_lines(droop.records, droop.responses, methods, "### Runs saved for equal worst error")
    lines += ["", "### Learning curves", "",
              "Worst and (mean) relative error at each budget. A mark * is the method that cross-validation on "
              "training points chose.", ""]
    return lines + learning_lines(droop.records, droop.responses, methods)
