# Evaluate stage: judging, reports, histograms and verdicts

import json
import shutil

import numpy as np

from .. import droop
from .. import evaluate as judging
from .. import sampling
from ..records import INPUTS, TABLE_GROUPS, FlowError, condition_record, load_model, read_choice, read_results
from ..study import LATIN_HYPERCUBE, LOLA_VORONOI, SEEN, UNSEEN
from ..verdicts import arc_summary, arc_word_at, column_status, names_text


def evaluate(flow, cells):
    # build beside the last good evaluation and replace it only when every table is judged
    study = flow.study
    folder = flow.evaluate_folder
    scratch = folder.with_name(folder.name + ".new")
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    verdicts, chosen, summary = [], [], {"identity": flow.identity, "arcs": {}, "conditions": {}, "groups": {}}
    errors, transforms = {}, {}
    for condition in study.conditions:
        summary["conditions"][condition.name] = condition_record(condition)
    for process in study.processes:
        groups = study.table_groups + [f"condition:{condition.name}" for condition in study.conditions
                                       if condition.process == process]
        summary["groups"].update({group: study.group_status(group) for group in groups})
        for cell in cells:
            for table in cell.tables:
                rows, failures = read_results(flow, process, table.name)
                for arc in table.arcs:
                    arc_verdicts = []
                    for response in [f"{arc.key}.{group}" for group in TABLE_GROUPS]:
                        for sampler in study.samplers_of(table.name):
                            folder_of = flow.model_folder(process, table.name, sampler)
                            choice = read_choice(folder_of, response)
                            written = sampler == study.written_sampler
                            for method in study.methods:
                                model = load_model(folder_of / f"{response}.{method}.joblib")
                                transforms[(f"{cell.name}/{response}", method, sampler)] = model.describe()
                                for group in groups:
                                    verdict, relative = judge_group(model, cell.name, response, method, group,
                                                                    rows, failures, table.name, sampler)
                                    verdicts.append(verdict)
                                    errors.setdefault((method, sampler), []).extend(relative)
                                    if written and method == choice["winner"]:
                                        chosen.append(verdict)
                                        arc_verdicts.append(verdict)
                    key = f"accuracy:{cell.name}/{arc.key}/{process}"
                    summary["arcs"][key] = arc_summary(cell.name, arc.key, process, arc_verdicts,
                                                       summary["groups"])
    judging.write_error_table(verdicts, scratch / "errors.csv")
    judging.write_error_table(chosen, scratch / "chosen.csv")

    # judge the droop family on its own groups, apart from the quiet verdicts that decide what is written
    summary["droop"], droop_verdicts, droop_chosen, droop_errors, offsets = droop.evaluate(flow, cells)
    summary["droop_judged"] = not study.written_only
    text = report(flow, verdicts, chosen, summary, transforms)
    text += "\n".join(droop.report_lines(study, summary["droop"], droop_verdicts, droop_chosen, offsets))
    (scratch / "report.md").write_text(text + ("\n" if summary["droop"] else ""))
    (scratch / "verdicts.json").write_text(json.dumps(summary, indent=2))
    print_histograms(flow, errors, chosen, scratch)
    if droop_verdicts:
        judging.write_error_table(droop_verdicts, scratch / "droop-errors.csv")
        print_droop_histograms(flow, droop_errors, droop_chosen, scratch)

    # swap the new folder in
    if folder.exists():
        shutil.rmtree(folder)
    scratch.rename(folder)
    return summary


def judge_group(model, cell_name, response, method, group, rows, failures, table_name, sampler=LATIN_HYPERCUBE):
    """Verdict of one response on one judging group, and the relative error of each point."""
    subset = [row for row in rows if row["group"] == group]
    failed = sum(1 for failure in failures if failure["group"] == group)
    if not subset:
        raise FlowError(f"{table_name}: judging group {group} has no accepted samples ({failed} failed, "
                        f"none simulated otherwise)")
    X = np.array([[float(row[key]) for key in INPUTS] for row in subset])
    truth = np.array([float(row[response]) for row in subset])
    predicted = model.predict(X)
    verdict = judging.judge(f"{cell_name}/{response}", method, group, predicted, truth, failed, sampler)
    return verdict, judging.point_errors(predicted, truth).rel


def status_text(study):
    """Which judging groups served a decision and which are held out."""
    groups = study.table_groups + study.condition_groups
    seen = [name for name in groups if study.group_status(name) == SEEN]
    unseen = [name for name in groups if study.group_status(name) == UNSEEN]
    if not seen:
        return "No judging group served a decision, so every group is unseen and held out."
    text = (f"The seen {names_text(seen, 'group')} served a decision, such as a training count, a transform "
            f"menu or a repair, and still {'gates' if len(seen) == 1 else 'gate'} every fit.")
    if not unseen:
        return text + " No group is unseen, so none is held out."
    return text + f" Only the unseen {names_text(unseen, 'group')} {'is' if len(unseen) == 1 else 'are'} held out."


def report(flow, verdicts, chosen, summary, transforms):
    """Short report of the worst error of every response and method on each judging group."""
    study = flow.study
    chosen_keys = {(verdict.response, verdict.method, verdict.sampler) for verdict in chosen}
    spread_names = study.spread_names
    table_groups = study.table_groups
    table = {}
    for verdict in verdicts:
        entry = table.setdefault((verdict.response, verdict.method, verdict.sampler), {})
        entry[verdict.group] = verdict

    # head each group column with its status
    headers = [f"{name} ({study.group_status(name)})" for name in table_groups]
    condition = "condition"
    if study.condition_groups:
        condition += f" ({column_status({name: study.group_status(name) for name in study.condition_groups})})"
    lines = [f"# Accuracy of run {flow.identity} on its judging groups", "",
             f"Generated by `mocorr evaluate` (mocorr/stages/evaluate.py) from study `{study.name}`. "
             f"Each figure is the worst relative error over the points of one judging group and, in "
             f"brackets, the largest error in ps, which may lie at another point. The spread groups "
             f"{names_text(spread_names)} hold {study.spread} uniform points over the box each, drawn from "
             f"seeds of their own. The corner {names_text(study.corner_names, 'group')} "
             f"{'holds' if len(study.corner_names) == 1 else 'hold'} the table corners, last-interval "
             f"midpoints and corner-cell centres of the kit grid at each of {sampling.CORNER_CONDITIONS} "
             f"supplies and temperatures drawn uniformly inside the written range from "
             f"{'a seed' if len(study.corner_names) == 1 else 'seeds'} of "
             f"{'its' if len(study.corner_names) == 1 else 'their'} own for each table. The condition "
             f"column is the worst over the same points of every written condition. "
             f"{status_text(study)} A response passes only when it passes every group, seen and unseen. The method "
             f"marked chosen won 5-fold cross-validation on the training points of the written sampler "
             f"({study.written_sampler}), each method over its own transform menu, and is the one "
             f"gated and written; the others, and every method of another sampler, are reported without a "
             f"verdict. The verdict words pass, miss and fail are those of the Mocorr user guide, "
             f"section Accuracy.", "",
             "| response | method | sampler | transform | " + " | ".join(headers) +
             f" | {condition} | failed | verdict |",
             "|---|---|---|---|" + "---|" * len(table_groups) + "---|---|---|"]
    for (response, method, sampler), groups in table.items():
        mark = "chosen" if (response, method, sampler) in chosen_keys else "reported"
        verdict = "-"
        if mark == "chosen":
            verdict = judging.combined_word(group.label for group in groups.values())
        cells = []
        for name in table_groups:
            group = groups.get(name)
            cells.append(f"{group.worst_rel * 100:.2f} % ({group.worst_abs_ps:.2f} ps)" if group else "-")
        conditions = [group for name, group in groups.items() if name.startswith("condition:")]
        if conditions:
            worst = max(conditions, key=lambda group: group.worst_rel)
            cells.append(f"{worst.worst_rel * 100:.2f} % "
                         f"({max(group.worst_abs_ps for group in conditions):.2f} ps)")
        else:
            cells.append("-")
        failed = sum(group.failed for group in groups.values())
        transform = transforms.get((response, method, sampler), "-")
        lines.append(f"| {response} | {method} ({mark}) | {sampler} | {transform} | " + " | ".join(cells) +
                     f" | {failed} | {verdict} |")

    # give each arc's verdict overall and at each written condition
    names = list(summary["conditions"])
    lines += ["", "| " + " | ".join(["arc", "process", "verdict"] + [f"at {name}" for name in names] +
                                   ["worst of the chosen method"]) + " |",
              "|" + "---|" * (4 + len(names))]
    for arc in summary["arcs"].values():
        at = [arc_word_at(arc, name) if name in arc["conditions"] else "-" for name in names]
        columns = [f"{arc['cell']} {arc['arc']}", arc["process"], arc["verdict"], *at, arc["worst"]]
        lines.append("| " + " | ".join(columns) + " |")
    return "\n".join(lines) + "\n"


def print_histograms(flow, errors, chosen, folder):
    """Error bins of every method under every sampler, in the terminal and as a PNG file."""
    judged = {sampler for _, sampler in errors}
    samplers = [name for name in (LATIN_HYPERCUBE, LOLA_VORONOI) if name in judged]
    for sampler in samplers:
        for method in flow.study.methods:
            flow.say(judging.histogram_text(np.array(errors[(method, sampler)]),
                                            f"relative error on the judging groups, {method}, {sampler}"))
    judging.histogram_png({key: np.array(values) for key, values in errors.items()}, flow.study.methods,
                          samplers, folder / "histogram.png", f"error on the judging groups, {flow.identity}")
    flow.say(judging.markdown_table(chosen))


def print_droop_histograms(flow, errors, chosen, folder):
    """Error bins of every droop method, in the terminal and as a PNG file."""
    for method in flow.study.methods:
        flow.say(judging.histogram_text(np.array(errors[(method, LATIN_HYPERCUBE)]),
                                        f"relative error on the droop groups, {method}, {LATIN_HYPERCUBE}"))
    judging.histogram_png({key: np.array(values) for key, values in errors.items()}, flow.study.methods,
                          [LATIN_HYPERCUBE], folder / "droop-histogram.png",
                          f"droop family error on the droop groups, {flow.identity}")
    flow.say(judging.markdown_table(chosen))
