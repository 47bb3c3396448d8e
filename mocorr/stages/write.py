# Write stage: Liberty of the study's conditions and of requested ones

import datetime
import json
from importlib import metadata
from pathlib import Path

import numpy as np

from .. import capacitance, content, evaluate, kitlib, liberty, runner
from ..records import INPUTS, TABLE_GROUPS, FlowError, condition_record, load_model, read_choice, read_record
from ..space import WRITTEN_TEMP
from ..verdicts import (arc_word_at, blame_text, group_summary, groups_text, is_table_group, judged_at,
                        names_text, read_verdicts, response_figures, table_groups_of)
from .evaluate import judge_group
from .plan import DELAY_TEMPLATE, condition_points
from .simulate import job, samples

CAP_SLEW_PS = 100.0
WRITE_STAGE = "write stage"
LIBERTY_COMMAND = "mocorr liberty"
WRITTEN_FIELDS = {"library", "run", "written_by", "cells", "left_out", "arcs", "fits"}


def write(flow, cells):
    summary = read_verdicts(flow.evaluate_folder / "verdicts.json")

    # judge and refine every condition before any file is touched
    results = []
    for condition in flow.study.conditions:
        check_judged(summary, condition)

        def state_verdict(cell_name, key, condition=condition):
            entry = summary["arcs"].get(f"accuracy:{cell_name}/{key}/{condition.process}")
            if entry is None:
                return "fail", "was not evaluated"
            groups = judged_at(entry, condition.name)
            word = arc_word_at(entry, condition.name)
            return word, groups_text(groups) if word == "pass" else blame_text(entry["responses"], groups)
        results.append((condition, condition_library(flow, cells, condition, sources_verdict(state_verdict))))

    # write the libraries and their reports, then the list
    written = renewed_written(flow)
    judged_by = f"the evaluate stage of run {summary.get('identity', '?')} on {table_groups_text(flow.study)}"
    try:
        for condition, library in results:
            if write_condition(flow, condition, library, judged_by):
                written[condition.name] = written_entry(flow, condition, library, WRITE_STAGE)
            else:
                written.pop(condition.name, None)

        # remove the write stage's libraries of conditions that the study no longer holds
        current = {condition.name for condition in flow.study.conditions}
        for name, entry in list(written.items()):
            if entry["written_by"] == WRITE_STAGE and name not in current:
                remove_library(flow.lib_folder, name)
                del written[name]
                flow.say(f"  removed {name}.lib: the study no longer writes that condition")
    finally:
        save_written(flow, written)
    return {name: entry["cells"] for name, entry in written.items() if entry["written_by"] == WRITE_STAGE}


def liberty_at(flow, cells, condition):
    """Judge an existing fit at one condition on its own points and write the arcs that pass there."""
    for other in flow.study.conditions:
        if other.name == condition.name and condition_record(other) != condition_record(condition):
            raise FlowError(f"{condition.name} is a condition of study {flow.study.name} at "
                            f"{other.process}, {other.vdd:g} V, {other.temp:g} C; choose another --name")
    summary = read_verdicts(flow.evaluate_folder / "verdicts.json")
    written = renewed_written(flow)
    before = flow.new_runs
    group = f"condition:{condition.name}"
    points = condition_points(flow, condition)
    judged = {}

    # run the dozen points of every table on one pool, because a table's points fill one batch deck
    plan = [(index, group, point) for index, point in enumerate(points)]
    tables = [(cell, table) for cell in cells for table in cell.tables]
    outcomes = runner.run_jobs([(job(flow, condition.process, cell, table, samples(table, plan)),
                                 flow.build / "runs" / condition.process / f"{table.name}.{condition.name}")
                                for cell, table in tables], flow.kit, flow.cache(), flow.study.worker_count,
                               runner.print_progress(f"judging points at {condition.name}"))
    for (cell, table), (results, failures) in zip(tables, outcomes):
        rows = [{"group": group, **dict(zip(INPUTS, map(str, point))),
                 **{key: str(value) for key, value in results[index].items()}}
                for index, _, point in plan if index in results]
        failed = [{"group": group} for _ in failures]
        for failure in failures:
            flow.say(f"  {table.name} sample {failure.index} failed: {failure.reason}")
        folder = flow.model_folder(condition.process, table.name)
        for arc in table.arcs:
            verdicts = []
            for response in [f"{arc.key}.{name}" for name in TABLE_GROUPS]:
                winner = read_choice(folder, response)["winner"]
                model = load_model(folder / f"{response}.{winner}.joblib")
                verdict, _ = judge_group(model, cell.name, response, winner, group, rows, failed, table.name)
                verdicts.append(verdict)
            judged[(cell.name, arc.key)] = verdicts

    def state_verdict(cell_name, key):
        entry = summary["arcs"].get(f"accuracy:{cell_name}/{key}/{condition.process}")
        verdicts = judged.get((cell_name, key))
        if entry is None or verdicts is None:
            return "fail", "was not evaluated"
        groups = {**table_groups_of(entry), group: group_summary(verdicts)}
        responses = response_figures(verdicts)
        for response, by_group in entry["responses"].items():
            responses.setdefault(response, {}).update(
                {name: value for name, value in by_group.items() if is_table_group(name)})
        word = evaluate.combined_word(value["verdict"] for value in groups.values())
        return word, groups_text(groups) if word == "pass" else blame_text(responses, groups)

    library = condition_library(flow, cells, condition, sources_verdict(state_verdict))
    library["states"] = {f"{cell_name}/{key}": dict(zip(("verdict", "figure"), state_verdict(cell_name, key)))
                         for cell_name, key in judged}
    judged_by = (f"mocorr liberty on {len(points)} points a table at this condition and "
                 f"{table_groups_text(flow.study)} of run {summary.get('identity', '?')}, "
                 f"{flow.new_runs - before} new ngspice runs")
    wrote = write_condition(flow, condition, library, judged_by)
    if wrote:
        written[condition.name] = written_entry(flow, condition, library, LIBERTY_COMMAND)
    else:
        written.pop(condition.name, None)
    save_written(flow, written)
    flow.say(f"  {condition.name}: {flow.new_runs - before} new ngspice runs")
    return wrote


def table_groups_text(study):
    """The spread and corner groups that judge every table, in words."""
    return (f"the spread {names_text(study.spread_names, 'group')} and the corner "
            f"{names_text(study.corner_names, 'group')}")


def sources_verdict(state_verdict):
    """Verdict of a written arc from those of the measured states it is built from."""
    def verdict_at(cell_name, arc):
        found = [(key, *state_verdict(cell_name, key)) for _, key in arc.sources]
        if not found:
            return "fail", "has no measured state"
        word = evaluate.combined_word(word for _, word, _ in found)
        if len(found) == 1:
            return word, found[0][2]
        return word, "; ".join(f"{key}: {text}" for key, _, text in found)
    return verdict_at


def check_judged(summary, condition):
    """Refuse a condition that the evaluate stage of this build did not judge on its own points."""
    judged = summary.get("conditions", {}).get(condition.name)
    if judged != condition_record(condition):
        seen = (f"it judged {condition.name} at {judged['vdd']} V, {judged['temp']} C, {judged['process']}"
                if isinstance(judged, dict) and {"vdd", "temp", "process"} <= set(judged)
                else f"it judged {', '.join(summary.get('conditions', {})) or 'no condition'}")
        raise FlowError(f"condition {condition.name} ({condition.process}, {condition.vdd} V, "
                        f"{condition.temp} C) was not judged by the evaluate stage of this build ({seen}); "
                        f"run the plan, simulate and evaluate stages of this study first, or write it "
                        f"with mocorr liberty")


def condition_library(flow, cells, condition, verdict_at):
    """Cells of one condition whose arcs all pass there, refined into tables; the rest with reasons."""
    header = kitlib.read_header(flow.kit.liberty_for(condition.process, condition.vdd, condition.temp))
    index_1, index_2 = kitlib.grid(header, DELAY_TEMPLATE)
    library = {"header": header, "specs": [], "left_out": [], "arcs": [], "tables": [], "capacitance": [],
               "fits": {}, "unbuilt": []}

    # run the capacitance states of every cell that passes here on one pool
    passing = [cell for cell in cells
               if all(verdict_at(cell.name, arc)[0] == "pass" for arc in content.written_arcs(cell))]
    try:
        capacitance.warm(flow.kit, flow.cache(), flow.build, [(cell, pin_states(cell)) for cell in passing],
                         condition.process, condition.vdd, condition.temp, CAP_SLEW_PS, flow.study.worker_count)
    except capacitance.CapacitanceError as error:
        raise FlowError(str(error)) from None
    for cell in cells:
        spec, reason = cell_library(flow, cell, condition, verdict_at, index_1, index_2, library)
        if spec is None:
            flow.say(f"  {condition.name}: {cell.name} left out: {reason}")
            library["left_out"].append((cell.name, reason))
            continue
        library["specs"].append(spec)
        library["unbuilt"] += content.unbuilt_arcs(cell)
    return library


def cell_library(flow, cell, condition, verdict_at, index_1, index_2, library):
    """The cell's Liberty content at one condition when every built arc passes there, else a reason."""
    arcs = content.written_arcs(cell)
    misses = []
    for arc in arcs:
        word, text = verdict_at(cell.name, arc)
        library["arcs"].append((cell.name, arc.name, word, text))
        if word != "pass":
            misses.append(f"{arc.name} {word} ({text})")
    if misses:
        return None, "; ".join(misses)

    # refine each table of each arc from its chosen models, the greatest over the arc's states
    timings, sizes, fits = {}, [], {}
    for arc in arcs:
        tables = []
        for group in TABLE_GROUPS:
            models = []
            for table_name, key in arc.sources:
                folder = flow.model_folder(condition.process, table_name)
                response = f"{key}.{group}"
                choice = read_choice(folder, response)
                models.append(load_model(folder / f"{response}.{choice['winner']}.joblib"))
                fits[f"{condition.process}/{table_name}/{response}"] = choice.get("fit_key")

            def predict(slew, load, models=models):
                slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
                points = np.column_stack([slew.ravel(), load.ravel(), np.full(slew.size, condition.vdd),
                                          np.full(slew.size, condition.temp)])
                return greatest([model.predict(points) for model in models]).reshape(slew.shape)
            try:
                axis_1, axis_2, values = liberty.refine_table(predict, index_1, index_2, group=group)
            except liberty.RefinementMiss as miss:
                return None, f"{arc.name} {group} table: {miss}"
            tables.append(liberty.Table(group, axis_1, axis_2, values))
            sizes.append((cell.name, arc.name, group, len(axis_1), len(axis_2)))
        timings.setdefault(arc.output, []).append(content.timing_arc(arc, tables))
    library["tables"] += sizes
    library["fits"].update(fits)

    # measure input capacitance at this condition, in the states where each pin acts
    measured, tables = pin_capacitance(flow, cell, condition, flow.cache(), flow.study.worker_count)
    library["capacitance"] += tables
    return content.cell_spec(cell, timings, measured, flow.space.axes[1].high), ""


def greatest(predictions):
    """Pointwise greatest of the states' predictions, so a table taken over several states has no step."""
    if not predictions:
        raise FlowError("an arc without a measured state has no table")
    return np.max(np.vstack([np.asarray(values, float).ravel() for values in predictions]), axis=0)


def pin_states(cell):
    """Every state of the other inputs, for each input of a cell."""
    return {pin: capacitance.every_state(capacitance.other_inputs(cell, pin)) for pin in cell.inputs}


def pin_capacitance(flow, cell, condition, cache, workers=1):
    """Charge over swing of every input in every state of the others, summed up over the acting states."""
    states = pin_states(cell)
    acting = {pin: capacitance.acting_states(cell, pin) for pin in cell.inputs}

    # run every pin's states on one pool
    try:
        measured = capacitance.measure_pins(flow.kit, cache, flow.build, cell, states, condition.process,
                                            condition.vdd, condition.temp, CAP_SLEW_PS, workers)
        summaries = {pin: capacitance.summarise(measured[pin], acting[pin]) for pin in cell.inputs}
    except capacitance.CapacitanceError as error:
        raise FlowError(str(error)) from None

    tables = []
    for pin in cell.inputs:
        summary = summaries[pin]
        tables.append(capacitance.state_table(cell.name, pin, measured[pin], acting[pin]))
        flow.say(f"  {condition.name} {cell.name} {pin}: rise {summary.rise:.4g} fF, fall {summary.fall:.4g} fF "
                 f"over {len(acting[pin])} of {len(states[pin])} states")
    return summaries, tables


def write_condition(flow, condition, library, judged_by):
    """Write one condition's library and its report; an empty library removes an older file."""
    out = flow.lib_folder
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{condition.name}.lib"
    report = out / f"{condition.name}.md"
    if not library["specs"]:
        remove_library(out, condition.name)
        flow.say(f"  {condition.name}: no cell passed, so no library is written")
        return False
    comments = [f"process {condition.process}, arcs judged by {judged_by}"]
    comments += [f"left out: {name}: {reason}" for name, reason in library["left_out"]]
    comments += [f"arc not built yet, so not written: {arc}" for arc in library["unbuilt"]]
    liberty.write_library(path, library["header"], liberty.Condition(
        condition.name, 1, condition.vdd, condition.temp, condition.extrapolated), library["specs"], comments,
        provenance(flow, library["header"]))
    report.write_text(condition_report(flow, condition, library, judged_by))
    flow.say(f"  wrote {path} with {len(library['specs'])} cells, report {report}")
    return True


def provenance(flow, header):
    """Generator, run, study and kit of a written library."""
    revision = getattr(header, "revision", None) or "unknown"
    kit = (f"{flow.kit.name}, stdcell Liberty revision {revision}, device models sha256 "
           f"{flow.kit_digest()[:12]}")
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return liberty.Provenance(generator=f"Mocorr {metadata.version('mocorr')}", run=flow.identity,
                              study=flow.study.name, kit=kit, date=today, revision=flow.identity)


def condition_report(flow, condition, library, judged_by):
    lines = [f"# Liberty at {condition.name} from run {flow.identity}", "",
             f"Generated by Mocorr (mocorr/stages/write.py) from study `{flow.study.name}`: process "
             f"{condition.process}, {condition.vdd:g} V, {condition.temp:g} C. Arcs were judged by "
             f"{judged_by}; an arc is written when every spread group, every corner group and this "
             f"condition's own group pass."]
    verdict_column = "verdict"
    if condition.extrapolated:
        # keep the measured words, but say in every row that they claim nothing here
        verdict_column = "measured word, no accuracy claimed"
        lines += ["", f"The temperature lies outside the characterised range of {WRITTEN_TEMP[0]:g} C to "
                      f"{WRITTEN_TEMP[1]:g} C. This library is an extrapolation, and no accuracy figure is "
                      f"claimed for it. The words and figures below were measured on this condition's own "
                      f"points and the spread and corner groups, and are shown for reference only."]
    lines += ["", f"| cell | arc | {verdict_column} | worst at this condition |", "|---|---|---|---|"]
    for cell, arc, verdict, worst in library["arcs"]:
        word = f"{verdict} (extrapolated, not claimed)" if condition.extrapolated else verdict
        lines.append(f"| {cell} | {arc} | {word} | {worst} |")
    if library["left_out"]:
        lines += ["", "| cell left out | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in library["left_out"]]
    if library["unbuilt"]:
        lines += ["", f"Arcs of the written cells that are not built yet, and so not written: "
                      f"{', '.join(library['unbuilt'])}."]
    if library["tables"]:
        lines += ["", "| cell | arc | table | slew points | load points |", "|---|---|---|---|---|"]
        lines += [f"| {cell} | {arc} | {group} | {slews} | {loads} |"
                  for cell, arc, group, slews, loads in library["tables"]]
    for block in library["capacitance"]:
        lines += ["", block]
    return "\n".join(lines) + "\n"


def written_entry(flow, condition, library, stage):
    return {"library": f"{condition.name}.lib", "run": flow.identity, "written_by": stage,
            "process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
            "cells": [spec.name for spec in library["specs"]],
            "left_out": {name: reason for name, reason in library["left_out"]},
            "arcs": {f"{cell}/{arc}": {"verdict": word, "figure": text}
                     for cell, arc, word, text in library["arcs"]},
            "states": library.get("states", {}),
            "fits": library["fits"]}


def read_written(path):
    """The written list of a study: each library by condition, with its run, stage, cells and verdicts."""
    path = Path(path)
    if not path.is_file():
        return {}
    _, libraries = read_record(path, "libraries", "; it may come from an older Mocorr, so run the write stage again")
    for name, entry in libraries.items():
        fields = set(entry) if isinstance(entry, dict) else set()
        missing = WRITTEN_FIELDS - fields
        if missing:
            raise FlowError(f"{path}: library {name} lacks {', '.join(sorted(missing))}")
        if entry["written_by"] not in (WRITE_STAGE, LIBERTY_COMMAND):
            raise FlowError(f"{path}: library {name} was written by an unknown stage {entry['written_by']!r}")
    return libraries


def renewed_written(flow):
    """The written list, or a new one when the old can't be read; the libraries stay on disk."""
    try:
        return read_written(flow.written_path)
    except FlowError as error:
        flow.say(f"  starting a new written list, because {error}; libraries that only the old list "
                 f"named stay in {flow.lib_folder} unlisted")
        return {}


def save_written(flow, written):
    flow.lib_folder.mkdir(parents=True, exist_ok=True)
    record = {"study": flow.study.name, "libraries": dict(sorted(written.items()))}
    temporary = flow.written_path.with_suffix(".tmp")
    temporary.write_text(json.dumps(record, indent=2))
    temporary.replace(flow.written_path)


def remove_library(folder, name):
    for stale in (Path(folder) / f"{name}.lib", Path(folder) / f"{name}.md"):
        if stale.exists():
            stale.unlink()


def changed_fits(flow, entry):
    """Responses of a written library whose fit has changed since it was written."""
    changed = []
    for key, recorded in entry["fits"].items():
        process, table, response = key.split("/", 2)
        if recorded is None or read_choice(flow.model_folder(process, table), response).get("fit_key") != recorded:
            changed.append(f"{table} {response}")
    return changed
