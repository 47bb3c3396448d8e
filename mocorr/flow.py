# Flow stages from catalogue to Liberty

import csv
import json
import math
import re
import shutil
import time
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from . import capacitance, catalogue, decks, evaluate, kitlib, liberty, runner, sampling
from . import kit as kitmod
from .space import WRITTEN_TEMP, Space, Transform
from .study import run_identity
from .surrogates import ResponseModel
from .transforms import fit_with_menu

INPUTS = ["slew_ps", "load_ff", "vdd", "temp"]
GROUPS = ("train", "spread", "condition")
TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CAP_SLEW_PS = 100.0


class FlowError(Exception):
    pass


class Flow:
    """Every stage of one study, reading and writing under the build folder."""

    def __init__(self, study, build="build", kit=None, say=print):
        self.study = study
        self.build = Path(build)
        self.kit = kit or kitmod.find_kit()
        self.space = Space()
        self.say = say
        self.identity = run_identity(study)
        self._cache = None

    # paths
    def plan_path(self, process, table):
        return self.build / "plan" / process / f"{table}.csv"

    def result_path(self, process, table):
        return self.build / "results" / process / f"{table}.csv"

    def failure_path(self, process, table):
        return self.build / "results" / process / f"{table}.failures.csv"

    def model_folder(self, process, table):
        return self.build / "models" / process / table

    @property
    def evaluate_folder(self):
        return self.build / "evaluate"

    # catalogue
    def catalogue(self):
        self.kit.check_cells(self.study.cells)
        cells = []
        for name in self.study.cells:
            kitmod.prepare_netlist(self.kit, name, self.build / "netlists")
            cells.append(catalogue.describe(self.kit, name))
        return cells

    def grid(self, condition):
        header = kitlib.read_header(self.kit.liberty_for(condition.process, condition.vdd, condition.temp))
        return kitlib.grid(header, DELAY_TEMPLATE)

    def condition_points(self, condition):
        index_1, index_2 = self.grid(condition)
        return sampling.condition_design(index_1, index_2, condition.vdd, condition.temp)

    # plan
    def plan(self, cells):
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    self.write_plan(process, table)

    def write_plan(self, process, table):
        name = f"{process}/{table.name}"
        train = sampling.training_design(self.space, self.study.train_count(table.kind),
                                         sampling.table_seed(self.study.seed, name, "train"), self.study.faces,
                                         self.study.optimization)
        rows = [("train", point) for point in train]

        # draw each spread group from its own seed; the first keeps the seed of earlier runs
        for group in self.study.spread_names:
            spread = sampling.spread_design(self.space, self.study.spread,
                                            sampling.table_seed(self.study.seed, name, group))
            rows += [(group, point) for point in spread]

        # judge every written condition, an extrapolated one too, on its own points
        for condition in self.study.conditions:
            if condition.process != process:
                continue
            rows += [(f"condition:{condition.name}", point) for point in self.condition_points(condition)]
        path = self.plan_path(process, table.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["index", "group"] + INPUTS)
            for index, (group, point) in enumerate(rows):
                writer.writerow([index, group] + [f"{value:.9g}" for value in point])

    def read_plan(self, process, table):
        path = self.plan_path(process, table)
        if not path.is_file():
            raise FlowError(f"no sample table {path}; run the plan stage first")
        with path.open() as handle:
            return [(int(row["index"]), row["group"], [float(row[key]) for key in INPUTS])
                    for row in csv.DictReader(handle)]

    # simulate
    def job(self, process, cell, table, samples):
        fields = dict(table.fields)
        fields["corner"] = process
        netlist = self.build / "netlists" / f"{cell.name}.sp"
        return runner.Job(table.kind, fields, netlist, samples)

    def samples(self, table, plan):
        built = []
        for index, _, (slew, load, vdd, temp) in plan:
            if table.kind == "clock_arc":
                built.append(decks.clock_arc_sample(index, slew, load, vdd, temp, table.pins))
            elif table.kind == "comb_arc":
                built.append(decks.comb_arc_sample(index, slew, load, vdd, temp, table.pins, table.sense))
            else:
                raise FlowError(f"no sample builder for deck kind {table.kind}")
        return built

    def cache(self):
        if self._cache is None:
            inputs = [self.kit.models, *sorted(self.kit.models.parent.glob("sg13g2_moslv*.lib")),
                      self.kit.spiceinit, *self.kit.osdi]
            self._cache = runner.Cache(self.build / "cache", kitmod.file_digest(inputs) + kitmod.ngspice_version())
        return self._cache

    def run(self, job, folder, cache, workers=1, progress=None):
        return runner.run_job(job, folder, self.kit, cache, workers, progress)

    @property
    def new_runs(self):
        """Samples that ngspice had to run since this flow was made, because the cache lacked them."""
        return self._cache.misses if self._cache is not None else 0

    def simulate(self, cells):
        cache = self.cache()
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    plan = self.read_plan(process, table.name)
                    job = self.job(process, cell, table, self.samples(table, plan))
                    folder = self.build / "runs" / process / table.name
                    results, failures = self.run(job, folder, cache, self.study.worker_count,
                                                 runner.print_progress(table.name))
                    self.write_results(process, table, plan, results, failures)

    def write_results(self, process, table, plan, results, failures):
        responses = sorted({key for values in results.values() for key in values})
        path = self.result_path(process, table.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["index", "group"] + INPUTS + responses)
            for index, group, point in plan:
                if index in results:
                    writer.writerow([index, group] + [f"{v:.9g}" for v in point] +
                                    [f"{results[index][key]:.9g}" for key in responses])
        with self.failure_path(process, table.name).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["index", "group", "reason", "log"])
            groups = {index: group for index, group, _ in plan}
            for failure in failures:
                writer.writerow([failure.index, groups[failure.index], failure.reason, failure.log_tail])

        # stop when too many samples of one group fail
        for group in {group.split(":")[0] for _, group, _ in plan}:
            total = sum(1 for _, g, _ in plan if g.split(":")[0] == group)
            failed = sum(1 for f in failures if groups[f.index].split(":")[0] == group)
            self.say(f"  {table.name} {group}: {total - failed} of {total} samples accepted")
            check_failure_share(table.name, group, failed, total)

    def read_results(self, process, table):
        path = self.result_path(process, table)
        if not path.is_file():
            raise FlowError(f"no results {path}; run the simulate stage first")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        failures = []
        with self.failure_path(process, table).open() as handle:
            failures = list(csv.DictReader(handle))
        return rows, failures

    # fit
    def responses(self, table):
        names = []
        for arc in table.arcs:
            for group in TABLE_GROUPS:
                names.append(f"{arc.label}.{group}")
        return names

    def fit(self, cells):
        tasks = []
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    rows, _ = self.read_results(process, table.name)
                    train = [row for row in rows if row["group"] == "train"]
                    X = np.array([[float(row[key]) for key in INPUTS] for row in train])
                    for response in self.responses(table):
                        y = np.array([float(row[response]) for row in train])
                        tasks.append((process, table.name, response, X, y))

        # start the largest fits first, so that no worker is left with one at the end
        tasks.sort(key=lambda task: -len(task[4]))
        self.say(f"  fitting {len(tasks)} responses with {', '.join(self.study.methods)}, "
                 f"each over its transform menu")
        start = time.perf_counter()
        done = Parallel(n_jobs=self.study.worker_count, backend="loky", return_as="generator")(
            delayed(fit_response)(self.model_folder(process, table), response, X, y, self.study.methods,
                                  self.study.seed, self.study.menu)
            for process, table, response, X, y in tasks)
        busy = 0.0
        for (process, table, response, X, _), choice in zip(tasks, done):
            scores = ", ".join(f"{method} {score:.3f}" for method, score in choice["scores"].items())
            winner = choice["methods"][choice["winner"]]
            seconds = sum(entry["search_s"] + entry["refit_s"] for entry in choice["methods"].values())
            busy += seconds
            self.say(f"  {process} {table} {response}: chose {choice['winner']} (CV score {scores}), "
                     f"{transform_text(winner['transform'], response)}, {len(X)} points, {seconds:.1f} s")
        self.say(f"  fitting took {time.perf_counter() - start:.1f} s on {self.study.worker_count} workers, "
                 f"{busy:.1f} s of work")

    def model(self, process, table, response, method=None):
        folder = self.model_folder(process, table)
        if method is None:
            method = self.choice(process, table, response)["winner"]
        return load_model(folder / f"{response}.{method}.joblib")

    # evaluate
    def evaluate(self, cells):
        # build beside the last good evaluation and replace it only when every table is judged
        folder = self.evaluate_folder
        scratch = folder.with_name(folder.name + ".new")
        if scratch.exists():
            shutil.rmtree(scratch)
        scratch.mkdir(parents=True)
        verdicts, chosen, summary = [], [], {"identity": self.identity, "arcs": {}, "conditions": {}}
        errors, transforms = {}, {}
        for condition in self.study.conditions:
            summary["conditions"][condition.name] = condition_record(condition)
        for process in self.study.processes:
            groups = self.study.spread_names + [f"condition:{condition.name}" for condition in self.study.conditions
                                                if condition.process == process]
            for cell in cells:
                for table in cell.tables:
                    rows, failures = self.read_results(process, table.name)
                    for arc in table.arcs:
                        arc_verdicts = []
                        for response in [f"{arc.label}.{group}" for group in TABLE_GROUPS]:
                            choice = self.choice(process, table.name, response)
                            for method in self.study.methods:
                                model = self.model(process, table.name, response, method)
                                transforms[(f"{cell.name}/{response}", method)] = model.transform.text(model.kind)
                                for group in groups:
                                    verdict, relative = judge_group(model, cell.name, response, method, group,
                                                                    rows, failures, table.name)
                                    verdicts.append(verdict)
                                    errors.setdefault(method, []).extend(relative)
                                    if method == choice["winner"]:
                                        chosen.append(verdict)
                                        arc_verdicts.append(verdict)
                        key = f"accuracy:{cell.name}/{arc.label}/{process}"
                        summary["arcs"][key] = arc_summary(cell.name, arc.label, process, arc_verdicts)
        evaluate.write_error_table(verdicts, scratch / "errors.csv")
        evaluate.write_error_table(chosen, scratch / "chosen.csv")
        (scratch / "report.md").write_text(self.report(verdicts, chosen, summary, transforms))
        (scratch / "verdicts.json").write_text(json.dumps(summary, indent=2))
        self.print_histograms(errors, chosen, scratch)

        # swap the new folder in
        if folder.exists():
            shutil.rmtree(folder)
        scratch.rename(folder)
        return summary

    def choice(self, process, table, response):
        path = self.model_folder(process, table) / f"{response}.choice.json"
        if not path.is_file():
            raise FlowError(f"no model choice {path}; run the fit stage first")
        try:
            record = json.loads(path.read_text())
            record["winner"], record["methods"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise FlowError(f"{path} can't be read ({error}); run the fit stage again") from error
        return record

    def report(self, verdicts, chosen, summary, transforms):
        """Short report of the worst held-out error of every response and method."""
        chosen_keys = {(verdict.response, verdict.method) for verdict in chosen}
        spread_names = self.study.spread_names
        table = {}
        for verdict in verdicts:
            entry = table.setdefault((verdict.response, verdict.method), {})
            entry[verdict.group] = verdict
        spread_text = " and ".join(f"`{name}`" for name in spread_names)
        lines = [f"# Held-out accuracy of run {self.identity}", "",
                 f"Generated by `mocorr evaluate` (mocorr/flow.py) from study `{self.study.name}`. "
                 f"Each figure is the worst relative error over the held-out points of one group and, in "
                 f"brackets, the largest error in ps, which may lie at another point. The spread groups "
                 f"{spread_text} hold {self.study.spread} uniform points over the box each, drawn from "
                 f"seeds of their own. The condition column is the worst over the table corners, "
                 f"last-interval midpoints and corner-cell centres of every written condition. The method "
                 f"marked chosen won 5-fold cross-validation on training points, each method over its own "
                 f"transform menu, and is the one gated and written; the other is reported without a "
                 f"verdict.", "",
                 "| response | method | transform | " + " | ".join(spread_names) + " | condition | failed | verdict |",
                 "|---|---|---|" + "---|" * len(spread_names) + "---|---|---|"]
        for (response, method), groups in table.items():
            mark = "chosen" if (response, method) in chosen_keys else "reported"
            verdict = "-"
            if mark == "chosen":
                verdict = ("writable" if all(g.writable for g in groups.values()) else
                           "pass" if all(g.passes for g in groups.values()) else "fail")
            cells = []
            for name in spread_names:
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
            transform = transforms.get((response, method), "-")
            lines.append(f"| {response} | {method} ({mark}) | {transform} | " + " | ".join(cells) +
                         f" | {failed} | {verdict} |")
        # give each arc's verdict overall and at each written condition
        names = list(summary["conditions"])
        lines += ["", "| " + " | ".join(["arc", "process", "verdict"] + [f"at {name}" for name in names] +
                                       ["worst of the chosen method"]) + " |",
                  "|" + "---|" * (4 + len(names))]
        for arc in summary["arcs"].values():
            at = [("pass" if arc_passes_at(arc, name) else "miss") if name in arc["conditions"] else "-"
                  for name in names]
            columns = [f"{arc['cell']} {arc['arc']}", arc["process"], "pass" if arc["passes"] else "miss", *at,
                       arc["worst"]]
            lines.append("| " + " | ".join(columns) + " |")
        return "\n".join(lines) + "\n"

    def print_histograms(self, by_method, chosen, folder):
        for method, errors in by_method.items():
            self.say(evaluate.histogram_text(np.array(errors), f"held-out relative error, {method}, "
                                                               f"Latin hypercube"))
        evaluate.histogram_png({method: np.array(errors) for method, errors in by_method.items()},
                               folder / "histogram.png", f"held-out error, {self.identity}")
        self.say(evaluate.markdown_table(chosen))

    # write
    def verdicts(self):
        path = self.evaluate_folder / "verdicts.json"
        if not path.is_file():
            raise FlowError(f"no verdicts {path}; run the evaluate stage first")
        try:
            summary = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"{path} can't be read: {error}") from error
        arcs = summary.get("arcs") if isinstance(summary, dict) else None
        if not isinstance(arcs, dict):
            raise FlowError(f"{path} has no arcs")
        for key, arc in arcs.items():
            missing = {"passes", "worst", "cell", "arc", "process"} - set(arc)
            if missing:
                raise FlowError(f"{path}: arc {key} lacks {', '.join(sorted(missing))}")
        return summary

    def check_judged(self, summary, condition):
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

    def write(self, cells):
        summary = self.verdicts()
        cache = self.cache()

        # judge and refine every condition before any file is touched
        results = []
        for condition in self.study.conditions:
            self.check_judged(summary, condition)

            def verdict_at(cell_name, arc, condition=condition):
                entry = summary["arcs"].get(f"accuracy:{cell_name}/{arc.label}/{condition.process}")
                if entry is None:
                    return False, "was not evaluated"
                groups = {name: value for name, value in entry["groups"].items()
                          if name.startswith("spread") or name == f"condition:{condition.name}"}
                return arc_passes_at(entry, condition.name), groups_text(groups)
            results.append((condition, self.condition_library(cells, condition, verdict_at, cache)))

        # write the libraries and their reports, then the list
        out = self.build / "lib"
        out.mkdir(parents=True, exist_ok=True)
        written = {}
        for condition, library in results:
            if self.write_condition(out, condition, library, judged_by=f"the evaluate stage of run "
                                                                      f"{summary.get('identity', '?')}"):
                written[condition.name] = [spec.name for spec in library["specs"]]
        (out / "written.json").write_text(json.dumps(written, indent=2))
        return written

    def liberty(self, cells, condition):
        """Judge an existing fit at one condition on its own points and write the arcs that pass there."""
        for other in self.study.conditions:
            if other.name == condition.name and condition_record(other) != condition_record(condition):
                raise FlowError(f"{condition.name} is a condition of study {self.study.name} at "
                                f"{other.process}, {other.vdd:g} V, {other.temp:g} C; choose another --name")
        summary = self.verdicts()
        cache = self.cache()
        before = self.new_runs
        group = f"condition:{condition.name}"
        points = self.condition_points(condition)
        judged = {}
        for cell in cells:
            for table in cell.tables:
                plan = [(index, group, point) for index, point in enumerate(points)]
                job = self.job(condition.process, cell, table, self.samples(table, plan))
                folder = self.build / "runs" / condition.process / f"{table.name}.{condition.name}"
                results, failures = self.run(job, folder, cache, self.study.worker_count,
                                             runner.print_progress(f"{table.name} at {condition.name}"))
                rows = [{"group": group, **dict(zip(INPUTS, map(str, point))),
                         **{key: str(value) for key, value in results[index].items()}}
                        for index, _, point in plan if index in results]
                failed = [{"group": group} for _ in failures]
                for failure in failures:
                    self.say(f"  {table.name} sample {failure.index} failed: {failure.reason}")
                for arc in table.arcs:
                    verdicts = []
                    for response in [f"{arc.label}.{name}" for name in TABLE_GROUPS]:
                        winner = self.choice(condition.process, table.name, response)["winner"]
                        model = self.model(condition.process, table.name, response, winner)
                        verdict, _ = judge_group(model, cell.name, response, winner, group, rows, failed,
                                                 table.name)
                        verdicts.append(verdict)
                    judged[(cell.name, arc.label)] = verdicts

        def verdict_at(cell_name, arc):
            entry = summary["arcs"].get(f"accuracy:{cell_name}/{arc.label}/{condition.process}")
            verdicts = judged.get((cell_name, arc.label))
            if entry is None or verdicts is None:
                return False, "was not evaluated"
            groups = {name: value for name, value in entry["groups"].items() if name.startswith("spread")}
            groups[group] = {"passes": evaluate.arc_passes(verdicts), "worst": worst_text(verdicts),
                             "short": short_text(verdicts)}
            return all(value["passes"] for value in groups.values()), groups_text(groups)

        library = self.condition_library(cells, condition, verdict_at, cache)
        judged_by = (f"mocorr liberty on {len(points)} points a table at this condition and the spread "
                     f"groups of run {summary.get('identity', '?')}, {self.new_runs - before} new ngspice runs")
        wrote = self.write_condition(self.build / "lib", condition, library, judged_by)
        self.say(f"  {condition.name}: {self.new_runs - before} new ngspice runs")
        return wrote

    def condition_library(self, cells, condition, verdict_at, cache):
        """Cells of one condition whose arcs all pass there, refined into tables; the rest with reasons."""
        header = kitlib.read_header(self.kit.liberty_for(condition.process, condition.vdd, condition.temp))
        index_1, index_2 = kitlib.grid(header, DELAY_TEMPLATE)
        library = {"header": header, "specs": [], "left_out": [], "arcs": [], "tables": [], "capacitance": []}
        for cell in cells:
            spec, reason = self.cell_spec(cell, condition, verdict_at, index_1, index_2, cache, library)
            if spec is None:
                self.say(f"  {condition.name}: {cell.name} left out: {reason}")
                library["left_out"].append((cell.name, reason))
                continue
            library["specs"].append(spec)
        return library

    def write_condition(self, out, condition, library, judged_by):
        """Write one condition's library and its report; an empty library removes an older file."""
        path = out / f"{condition.name}.lib"
        report = out / f"{condition.name}.md"
        if not library["specs"]:
            for stale in (path, report):
                if stale.exists():
                    stale.unlink()
            self.say(f"  {condition.name}: no cell passed, so no library is written")
            return False
        comments = [f"run {self.identity}", f"study {self.study.name}, process {condition.process}",
                    f"arcs judged by {judged_by}"]
        comments += [f"left out: {name}: {reason}" for name, reason in library["left_out"]]
        liberty.write_library(path, library["header"], liberty.Condition(
            condition.name, 1, condition.vdd, condition.temp, condition.extrapolated), library["specs"], comments)
        report.write_text(self.condition_report(condition, library, judged_by))
        self.say(f"  wrote {path} with {len(library['specs'])} cells, report {report}")
        return True

    def condition_report(self, condition, library, judged_by):
        lines = [f"# Liberty at {condition.name} from run {self.identity}", "",
                 f"Generated by Mocorr (mocorr/flow.py) from study `{self.study.name}`: process "
                 f"{condition.process}, {condition.vdd:g} V, {condition.temp:g} C. Arcs were judged by "
                 f"{judged_by}; an arc is written when every spread group and this condition's own group "
                 f"pass."]
        if condition.extrapolated:
            lines += ["", f"The temperature lies outside the characterised range of {WRITTEN_TEMP[0]:g} C to "
                          f"{WRITTEN_TEMP[1]:g} C. This library is an extrapolation, and no accuracy figure is "
                          f"claimed for it; the figures below were measured and are shown for reference."]
        lines += ["", "| cell | arc | verdict | worst at this condition |", "|---|---|---|---|"]
        lines += [f"| {cell} | {arc} | {verdict} | {worst} |" for cell, arc, verdict, worst in library["arcs"]]
        if library["left_out"]:
            lines += ["", "| cell left out | reason |", "|---|---|"]
            lines += [f"| {name} | {reason} |" for name, reason in library["left_out"]]
        if library["tables"]:
            lines += ["", "| cell | arc | table | slew points | load points |", "|---|---|---|---|---|"]
            lines += [f"| {cell} | {arc} | {group} | {slews} | {loads} |"
                      for cell, arc, group, slews, loads in library["tables"]]
        for block in library["capacitance"]:
            lines += ["", block]
        return "\n".join(lines) + "\n"

    def cell_spec(self, cell, condition, verdict_at, index_1, index_2, cache, library):
        arcs = [arc for arc in cell.arcs if arc.built]
        misses = []
        for arc in arcs:
            passes, text = verdict_at(cell.name, arc)
            library["arcs"].append((cell.name, arc.label, "pass" if passes else "miss", text))
            if not passes:
                misses.append(f"{arc.label} {text}")
        if misses:
            return None, "; ".join(misses)

        # refine each table of each arc from its chosen model
        timings, sizes = {}, []
        for arc in arcs:
            tables = []
            for group in TABLE_GROUPS:
                model = self.model(condition.process, arc.table, f"{arc.label}.{group}")

                def predict(slew, load, model=model):
                    slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
                    points = np.column_stack([slew.ravel(), load.ravel(), np.full(slew.size, condition.vdd),
                                              np.full(slew.size, condition.temp)])
                    return model.predict(points).reshape(slew.shape)
                try:
                    axis_1, axis_2, values = liberty.refine_table(predict, index_1, index_2, group=group)
                except liberty.RefinementMiss as miss:
                    return None, f"{arc.label} {group} table: {miss}"
                tables.append(liberty.Table(group, axis_1, axis_2, values))
                sizes.append((cell.name, arc.label, group, len(axis_1), len(axis_2)))
            timings.setdefault(arc.output, []).append(liberty.TimingArc(
                arc.related, arc.timing_type, arc.timing_sense, arc.when, None, tables))
        library["tables"] += sizes

        # measure input capacitance at this condition, in the states where each pin acts
        measured, tables = self.pin_capacitance(cell, condition, cache)
        library["capacitance"] += tables
        pins = []
        for pin in cell.skeleton.pins:
            spec = liberty.PinSpec(pin.name, pin.direction, pin.function, pin.clock, pin.nextstate_type)
            if pin.direction == "input":
                summary = measured[pin.name]
                spec.capacitance_ff = summary.capacitance
                spec.rise_capacitance_ff, spec.fall_capacitance_ff = summary.rise, summary.fall
                spec.rise_capacitance_range_ff = summary.rise_range
                spec.fall_capacitance_range_ff = summary.fall_range
            else:
                spec.max_capacitance_ff = self.space.axes[1].high
                spec.timing = timings.get(pin.name, [])
            pins.append(spec)
        skeleton = cell.skeleton
        return liberty.CellSpec(cell.name, skeleton.area, skeleton.footprint, skeleton.ff, pins), ""

    def compare_signoff(self, cells, report_path):
        """Simulate one grid point of each written arc with the project's decks and compare with signoff."""
        try:
            report = json.loads(Path(report_path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FlowError(f"the sign-off report {report_path} can't be read: {error}") from error
        conditions = {condition.name: condition for condition in self.study.conditions}
        points = signoff_points(report, {cell.name for cell in cells}, set(conditions))
        if not points:
            raise FlowError(f"{report_path} holds no delay or slew item of the written cells")
        cache, rows = self.cache(), []
        for (cell_name, corner, label, group), (slew, load, values) in sorted(points.items()):
            cell = next(cell for cell in cells if cell.name == cell_name)
            table = next(table for table in cell.tables if any(arc.label == label for arc in table.arcs))
            condition = conditions[corner]
            sample = self.samples(table, [(0, "check", (slew, load, condition.vdd, condition.temp))])[0]
            job = self.job(condition.process, cell, table, [sample])
            folder = self.build / "runs" / condition.process / f"{table.name}.signoff"
            results, failures = self.run(job, folder, cache)
            if failures:
                raise FlowError(f"{cell_name} {label} at slew {slew} ps, load {load} fF: {failures[0].reason}")
            own = results[0][f"{label}.{group}"]
            theirs = values[0]
            difference = (own - theirs) / theirs
            rows.append((cell_name, corner, label, group, slew, load, own, theirs, difference))
        return rows

    def pin_capacitance(self, cell, condition, cache):
        """Charge over swing of every input in every state of the others, summed up over the acting states."""
        result, tables = {}, []
        for pin in cell.inputs:
            states = capacitance.every_state(capacitance.other_inputs(cell, pin))
            acting = capacitance.acting_states(cell, pin)
            try:
                rows = capacitance.measure_states(self.kit, cache, self.build, cell, pin, condition.process,
                                                  condition.vdd, condition.temp, states, CAP_SLEW_PS)
                summary = capacitance.summarise(rows, acting)
            except capacitance.CapacitanceError as error:
                raise FlowError(str(error)) from None
            result[pin] = summary
            tables.append(capacitance.state_table(cell.name, pin, rows, acting))
            self.say(f"  {condition.name} {cell.name} {pin}: rise {summary.rise:.4g} fF, fall {summary.fall:.4g} fF "
                     f"over {len(acting)} of {len(states)} states")
        return result, tables

SIMULATOR_SHARE = 0.01
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^-/]+)-(?P<output>[^/]+)/"
                  r"(?P<edge>rise|fall)$")
POINT = re.compile(r"at slew (?P<slew>[\d.]+) ps \(a straight ramp\), load (?P<load>[\d.]+) fF")


def signoff_points(report, cells, corners):
    """Grid-point delay and slew items of signoff's report, one for each arc, edge and kind."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError) as error:
        raise FlowError("the sign-off report has no arcs items") from error
    if not isinstance(items, list):
        raise FlowError("the sign-off report's arcs items are not a list")
    points = {}
    for item in items:
        if not isinstance(item, dict):
            raise FlowError(f"a sign-off arcs item is not a mapping: {item!r}")
        match = ITEM.match(str(item.get("name", "")))
        if not match or match["cell"] not in cells or match["corner"] not in corners:
            continue
        point = POINT.search(str(item.get("text", "")))
        values = item.get("ngspice_ps")
        if not point or not values:
            raise FlowError(f"sign-off item {item['name']} gives no point or no ngspice_ps")

        # read the point and signoff's figures, refusing anything that is not a finite, non-zero number
        try:
            slew, load = float(point["slew"]), float(point["load"])
            figures = [float(value) for value in values]
        except (TypeError, ValueError) as error:
            raise FlowError(f"sign-off item {item['name']} has a garbled figure: {error}") from error
        if not all(math.isfinite(value) and value != 0 for value in [slew, load] + figures):
            raise FlowError(f"sign-off item {item['name']} has a zero or non-finite figure")
        group = (f"cell_{match['edge']}" if match["kind"] == "delay" else f"{match['edge']}_transition")
        key = (match["cell"], match["corner"], f"{match['related']}-{match['output']}", group)
        points.setdefault(key, (slew, load, figures))
    return points


def check_failure_share(table, group, failed, total, limit=0.02):
    """Stop the study when more than 2 % of one group's samples fail."""
    if total and failed / total > limit:
        raise FlowError(f"{table}: {failed} of {total} {group} samples failed, more than {limit:.0%}")


def response_kind(response):
    return "delay" if ".cell_" in response else "slew"


def fit_response(folder, response, X, y, methods, seed, menu):
    """Fit every method over the transform menu, choose one, and record the choice with the models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models, choice, search = fit_with_menu(X, y, response_kind(response), methods, menu, seed=seed)
    for method, model in models.items():
        model.save(folder / f"{response}.{method}.joblib")
    record = {"winner": choice.winner, "scores": choice.scores, "worst": choice.worst, "folds": choice.folds,
              "points": len(y), "methods": search}
    (folder / f"{response}.choice.json").write_text(json.dumps(record, indent=2))
    return record


def transform_text(transform, response):
    return Transform(**transform).text(response_kind(response))


def condition_record(condition):
    return {"process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
            "extrapolated": condition.extrapolated}


def groups_text(groups):
    """Worst figure of each held-out group, the spread groups first."""
    order = sorted(groups, key=lambda name: (not name.startswith("spread"), name))
    return "; ".join(f"{name} {'pass' if groups[name]['passes'] else 'miss'} "
                     f"{groups[name].get('short', groups[name]['worst'])}" for name in order)


def judge_group(model, cell_name, response, method, group, rows, failures, table_name):
    """Verdict of one response on one held-out group, and the relative error of each point."""
    subset = [row for row in rows if row["group"] == group]
    failed = sum(1 for failure in failures if failure["group"] == group)
    if not subset:
        raise FlowError(f"{table_name}: held-out group {group} has no accepted samples ({failed} failed, "
                        f"none simulated otherwise)")
    X = np.array([[float(row[key]) for key in INPUTS] for row in subset])
    truth = np.array([float(row[response]) for row in subset])
    predicted = model.predict(X)
    verdict = evaluate.judge(f"{cell_name}/{response}", method, group, predicted, truth, failed)
    return verdict, evaluate.point_errors(predicted, truth).rel


def arc_summary(cell_name, label, process, verdicts):
    """Verdict of an arc over all its held-out groups, and over each group alone."""
    by_group = {}
    for verdict in verdicts:
        by_group.setdefault(verdict.group, []).append(verdict)
    groups = {group: {"passes": evaluate.arc_passes(members), "worst": worst_text(members),
                      "short": short_text(members)} for group, members in by_group.items()}
    return {"passes": evaluate.arc_passes(verdicts), "worst": worst_text(verdicts),
            "cell": cell_name, "arc": label, "process": process, "groups": groups,
            "conditions": [group.split(":", 1)[1] for group in groups if group.startswith("condition:")]}


def arc_passes_at(arc, condition):
    """An arc passes at a condition when every spread group and that condition's group pass."""
    groups = arc.get("groups")
    if not isinstance(groups, dict) or f"condition:{condition}" not in groups:
        raise FlowError(f"{arc.get('cell')} {arc.get('arc')} was not judged at {condition}")
    spread = [entry for name, entry in groups.items() if name == "spread" or name.startswith("spread-")]
    if not spread:
        raise FlowError(f"{arc.get('cell')} {arc.get('arc')} has no spread verdict")
    return all(entry["passes"] for entry in spread) and groups[f"condition:{condition}"]["passes"]


def load_model(path):
    return ResponseModel.load(path)


def worst_verdict(verdicts):
    """The verdict with the most failed samples, then the largest error against the bound."""
    def ratio(verdict):
        bound = max(evaluate.SPEC_REL * abs(verdict.worst_truth), evaluate.SPEC_ABS_PS)
        return verdict.failed, abs(verdict.worst_pred - verdict.worst_truth) / bound
    return max(verdicts, key=ratio)


def worst_text(verdicts):
    worst = worst_verdict(verdicts)
    return (f"worst {worst.worst_rel * 100:.2f} %, largest error {worst.worst_abs_ps:.2f} ps, on "
            f"{worst.response} {worst.group}, {worst.failed} failed samples")


def short_text(verdicts):
    worst = worst_verdict(verdicts)
    failed = f", {worst.failed} failed" if worst.failed else ""
    return (f"{worst.worst_rel * 100:.2f} % ({worst.worst_abs_ps:.2f} ps) on "
            f"{worst.response.split('/')[-1]}{failed}")
