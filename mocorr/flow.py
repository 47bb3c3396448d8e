# Flow stages from catalogue to Liberty

import csv
import datetime
import hashlib
import json
import math
import re
import shutil
import time
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from . import adaptive, capacitance, catalogue, decks, evaluate, kitlib, liberty, runner, sampling
from . import kit as kitmod
from .space import WRITTEN_TEMP, Space, response_forward
from .study import LATIN_HYPERCUBE, LOLA_VORONOI, run_identity
from .surrogates import ResponseModel
from .transforms import fit_with_menu

INPUTS = ["slew_ps", "load_ff", "vdd", "temp"]
GROUPS = ("train", "spread", "condition")
TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CAP_SLEW_PS = 100.0
WRITE_STAGE = "write stage"
LIBERTY_COMMAND = "mocorr liberty"


class FlowError(Exception):
    pass


class Flow:
    """Every stage of one study, reading and writing under the build folder."""

    def __init__(self, study, build="build", kit=None, say=print, cache_folder=None):
        self.study = study
        self.build = Path(build)
        self.cache_folder = Path(cache_folder) if cache_folder is not None else self.build / "cache"
        self.kit = kit or kitmod.find_kit()
        self.space = Space()
        self.say = say
        self.identity = run_identity(study)
        self.study_report = None
        self._cache = None

    # paths
    def plan_path(self, process, table):
        return self.build / "plan" / process / f"{table}.csv"

    def result_path(self, process, table):
        return self.build / "results" / process / f"{table}.csv"

    def failure_path(self, process, table):
        return self.build / "results" / process / f"{table}.failures.csv"

    def adaptive_path(self, process, table):
        return self.build / "results" / process / f"{table}.{LOLA_VORONOI}.csv"

    def model_folder(self, process, table, sampler=None):
        return self.build / "models" / (sampler or self.study.written_sampler) / process / table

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

        # refuse an adaptive table that no selected cell has
        tables = {table.name for cell in cells for table in cell.tables}
        named = self.study.sampling["adaptive_tables"] if self.study.sampling else []
        for name in named if isinstance(named, list) else []:
            if name.split(".")[0] in self.study.cells and name not in tables:
                raise FlowError(f"[sampling] adaptive_tables names {name}, which is not a table of "
                                f"{name.split('.')[0]}; its tables are "
                                f"{', '.join(sorted(t for t in tables if t.startswith(name.split('.')[0])))}")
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
            self._cache = runner.Cache(self.cache_folder, self.kit_digest() + kitmod.ngspice_version())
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
                    if LOLA_VORONOI in self.study.samplers_of(table.name):
                        self.adapt(process, cell, table, cache)

    def adapt(self, process, cell, table, cache):
        """Build the LOLA-Voronoi design of one table, running ngspice on each batch it adds."""
        settings = self.study.sampling
        workers = self.study.worker_count
        budget = self.study.full_budget(table.kind)
        responses = self.responses(table)
        folder = self.build / "runs" / process / f"{table.name}.{LOLA_VORONOI}"
        taken, failed = [], []
        if settings["batch"] % workers:
            self.say(f"  note: a LOLA-Voronoi batch of {settings['batch']} runs is not a multiple of "
                     f"{workers} workers, so some workers wait at the end of each batch")

        def simulate(unit):
            # run one batch and return its responses on the fitting scale, NaN for a failed run
            points = self.space.from_unit(unit)
            plan = [(len(taken) + number, "train", point) for number, point in enumerate(points)]
            job = self.job(process, cell, table, self.samples(table, plan))
            results, failures = runner.run_job(job, folder, self.kit, cache, workers,
                                               batch_size=max(1, math.ceil(len(plan) / workers)))
            values = np.full((len(plan), len(responses)), np.nan)
            for row, (index, _, point) in enumerate(plan):
                if index in results:
                    values[row] = [float(response_forward(response_kind(name), results[index][name]))
                                   for name in responses]
                taken.append((index, point, results.get(index)))
            failed.extend(failures)
            return values

        seed = sampling.table_seed(self.study.seed, f"{process}/{table.name}", LOLA_VORONOI)
        self.say(f"  {table.name}: {LOLA_VORONOI} design of {budget} runs, {2 ** self.space.dimension} corners "
                 f"and {settings['initial']} Latin hypercube points first, then batches of {settings['batch']}")
        design = adaptive.lola_voronoi(self.space.dimension, budget, settings["initial"], settings["batch"], seed,
                                       simulate, monte_carlo=settings["monte_carlo"],
                                       say=lambda text: self.say(f"  {table.name} {LOLA_VORONOI}: {text}"))
        self.write_adaptive(process, table, taken, design.rounds, failed, responses)

    def write_adaptive(self, process, table, taken, rounds, failures, responses):
        path = self.adaptive_path(process, table.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["index", "group", "round"] + INPUTS + responses)
            for (index, point, values), number in zip(taken, rounds):
                if values is not None:
                    writer.writerow([index, "train", int(number)] + [f"{v:.9g}" for v in point] +
                                    [f"{values[key]:.9g}" for key in responses])
        failure_path = path.with_suffix(".failures.csv")
        with failure_path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["index", "group", "round", "reason", "log"])
            order = {index: number for (index, _, _), number in zip(taken, rounds)}
            for failure in failures:
                writer.writerow([failure.index, "train", int(order[failure.index]), failure.reason,
                                 failure.log_tail])
        self.say(f"  {table.name} {LOLA_VORONOI}: {len(taken) - len(failures)} of {len(taken)} samples accepted")
        check_failure_share(f"{table.name} {LOLA_VORONOI}", "train", len(failures), len(taken))

    def hypercube_runs(self, process, cell, table, count, label):
        """Accepted runs of a Latin hypercube of `count` points from the table's own seed, with corners and faces."""
        study = self.study
        design = sampling.training_design(self.space, count,
                                          sampling.table_seed(study.seed, f"{process}/{table.name}", "train"),
                                          study.faces, study.optimization)
        plan = [(index, "train", point) for index, point in enumerate(design)]
        job = self.job(process, cell, table, self.samples(table, plan))
        results, failures = self.run(job, self.build / "runs" / process / f"{table.name}.{label}", self.cache(),
                                     study.worker_count, runner.print_progress(f"{table.name} {label}"))
        if len(failures) > 0.02 * len(plan):
            raise FlowError(f"{table.name} {label}: {len(failures)} of {len(plan)} samples failed")
        return [(point, results[index]) for index, _, point in plan if index in results]

    def training_rows(self, process, table, sampler):
        """Accepted training rows of one table under one sampler, in run order."""
        if sampler == LATIN_HYPERCUBE:
            rows, _ = self.read_results(process, table)
            return [row for row in rows if row["group"] == "train"]
        path = self.adaptive_path(process, table)
        if not path.is_file():
            raise FlowError(f"no {sampler} design {path}; run the simulate stage first")
        with path.open() as handle:
            return list(csv.DictReader(handle))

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
                    for sampler in self.study.samplers_of(table.name):
                        train = self.training_rows(process, table.name, sampler)
                        X = np.array([[float(row[key]) for key in INPUTS] for row in train])
                        for response in self.responses(table):
                            y = np.array([float(row[response]) for row in train])
                            tasks.append((self.model_folder(process, table.name, sampler),
                                          f"{process} {table.name} {sampler}", response, X, y))
        self.fit_tasks(tasks)

    def fit_tasks(self, tasks):
        """Fit each (folder, label, response, X, y), reusing a fit whose inputs are unchanged."""
        study = self.study
        fresh, reused = [], 0
        for folder, label, response, X, y in tasks:
            key = fit_key(X, y, study.methods, study.seed, study.menu, response_kind(response), study.fit_settings)
            if reusable(folder, response, study.methods, key):
                reused += 1
                self.say(f"  {label} {response}: reused, training rows, methods and menu unchanged")
            else:
                fresh.append((folder, label, response, X, y, key))

        # start the largest fits first, so that no worker is left with one at the end
        fresh.sort(key=lambda task: -len(task[4]))
        self.say(f"  fitting {len(fresh)} of {len(tasks)} responses with {', '.join(study.methods)}, "
                 f"each over its transform menu; {reused} reused")
        start = time.perf_counter()
        done = []
        if fresh:
            done = Parallel(n_jobs=study.worker_count, backend="loky", return_as="generator")(
                delayed(fit_response)(folder, response, X, y, study.methods, study.seed, study.menu, key,
                                      study.fit_settings)
                for folder, label, response, X, y, key in fresh)
        busy = 0.0
        for number, ((folder, label, response, X, *_), choice) in enumerate(zip(fresh, done), start=1):
            scores = ", ".join(f"{method} {score:.3f}" for method, score in choice["scores"].items())
            winner = choice["methods"][choice["winner"]]
            seconds = sum(entry["search_s"] + entry["refit_s"] for entry in choice["methods"].values())
            busy += seconds
            self.say(f"  [{number}/{len(fresh)}] {label} {response}: chose {choice['winner']} "
                     f"(CV score {scores}), {winner['describe']}, {len(X)} points, {seconds:.1f} s")
        self.say(f"  fitting took {time.perf_counter() - start:.1f} s on {study.worker_count} workers, "
                 f"{busy:.1f} s of work; {len(fresh)} fitted, {reused} reused")

    def model(self, process, table, response, method=None, sampler=None):
        folder = self.model_folder(process, table, sampler)
        if method is None:
            method = self.choice(process, table, response, sampler)["winner"]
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
                            for sampler in self.study.samplers_of(table.name):
                                choice = self.choice(process, table.name, response, sampler)
                                written = sampler == self.study.written_sampler
                                for method in self.study.methods:
                                    model = self.model(process, table.name, response, method, sampler)
                                    transforms[(f"{cell.name}/{response}", method, sampler)] = model.describe()
                                    for group in groups:
                                        verdict, relative = judge_group(model, cell.name, response, method,
                                                                        group, rows, failures, table.name,
                                                                        sampler)
                                        verdicts.append(verdict)
                                        errors.setdefault((method, sampler), []).extend(relative)
                                        if written and method == choice["winner"]:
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

    def choice(self, process, table, response, sampler=None):
        path = self.model_folder(process, table, sampler) / f"{response}.choice.json"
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
        chosen_keys = {(verdict.response, verdict.method, verdict.sampler) for verdict in chosen}
        spread_names = self.study.spread_names
        table = {}
        for verdict in verdicts:
            entry = table.setdefault((verdict.response, verdict.method, verdict.sampler), {})
            entry[verdict.group] = verdict
        spread_text = " and ".join(f"`{name}`" for name in spread_names)
        lines = [f"# Held-out accuracy of run {self.identity}", "",
                 f"Generated by `mocorr evaluate` (mocorr/flow.py) from study `{self.study.name}`. "
                 f"Each figure is the worst relative error over the held-out points of one group and, in "
                 f"brackets, the largest error in ps, which may lie at another point. The spread groups "
                 f"{spread_text} hold {self.study.spread} uniform points over the box each, drawn from "
                 f"seeds of their own. The condition column is the worst over the table corners, "
                 f"last-interval midpoints and corner-cell centres of every written condition. The method "
                 f"marked chosen won 5-fold cross-validation on the training points of the written sampler "
                 f"({self.study.written_sampler}), each method over its own transform menu, and is the one "
                 f"gated and written; the others, and every method of another sampler, are reported without a "
                 f"verdict. The verdict words pass, miss and fail are those of the Mocorr user guide, "
                 f"section Accuracy.", "",
                 "| response | method | sampler | transform | " + " | ".join(spread_names) +
                 " | condition | failed | verdict |",
                 "|---|---|---|---|" + "---|" * len(spread_names) + "---|---|---|"]
        for (response, method, sampler), groups in table.items():
            mark = "chosen" if (response, method, sampler) in chosen_keys else "reported"
            verdict = "-"
            if mark == "chosen":
                verdict = evaluate.combined_word(group.label for group in groups.values())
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

    def print_histograms(self, errors, chosen, folder):
        """Error bins of every method under every sampler, in the terminal and as a PNG file."""
        judged = {sampler for _, sampler in errors}
        samplers = [name for name in (LATIN_HYPERCUBE, LOLA_VORONOI) if name in judged]
        for sampler in samplers:
            for method in self.study.methods:
                self.say(evaluate.histogram_text(np.array(errors[(method, sampler)]),
                                                 f"held-out relative error, {method}, {sampler}"))
        evaluate.histogram_png({key: np.array(values) for key, values in errors.items()}, self.study.methods,
                               samplers, folder / "histogram.png", f"held-out error, {self.identity}")
        self.say(evaluate.markdown_table(chosen))

    # write
    def verdicts(self):
        path = self.evaluate_folder / "verdicts.json"
        if not path.is_file():
            raise FlowError(f"no verdicts {path}; run the evaluate stage first")
        summary, arcs = read_record(path, "arcs", "")
        for key, arc in arcs.items():
            missing = {"passes", "verdict", "worst", "cell", "arc", "process", "groups", "responses"} - set(arc)
            if missing:
                raise FlowError(f"{path}: arc {key} lacks {', '.join(sorted(missing))}; run the evaluate stage "
                                f"again")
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
                    return "fail", "was not evaluated"
                groups = judged_at(entry, condition.name)
                word = arc_word_at(entry, condition.name)
                return word, groups_text(groups) if word == "pass" else blame_text(entry["responses"], groups)
            results.append((condition, self.condition_library(cells, condition, verdict_at, cache)))

        # write the libraries and their reports, then the list
        written = self.read_written(renew=True)
        judged_by = f"the evaluate stage of run {summary.get('identity', '?')}"
        try:
            for condition, library in results:
                if self.write_condition(self.lib_folder, condition, library, judged_by):
                    written[condition.name] = self.written_entry(condition, library, WRITE_STAGE)
                else:
                    written.pop(condition.name, None)

            # remove the write stage's libraries of conditions that the study no longer holds
            current = {condition.name for condition in self.study.conditions}
            for name, entry in list(written.items()):
                if entry["written_by"] == WRITE_STAGE and name not in current:
                    remove_library(self.lib_folder, name)
                    del written[name]
                    self.say(f"  removed {name}.lib: the study no longer writes that condition")
        finally:
            self.save_written(written)
        return {name: entry["cells"] for name, entry in written.items() if entry["written_by"] == WRITE_STAGE}

    @property
    def lib_folder(self):
        return self.build / "lib"

    @property
    def written_path(self):
        return self.lib_folder / "written.json"

    def read_written(self, renew=False):
        """Libraries of this study on disk, by condition, with the run and stage that wrote each."""
        try:
            return read_written(self.written_path)
        except FlowError as error:
            if not renew:
                raise

            # start a new list rather than stop a writer on one it can't read; the libraries stay on disk
            self.say(f"  starting a new written list, because {error}; libraries that only the old list "
                     f"named stay in {self.lib_folder} unlisted")
            return {}

    def save_written(self, written):
        self.lib_folder.mkdir(parents=True, exist_ok=True)
        record = {"study": self.study.name, "libraries": dict(sorted(written.items()))}
        temporary = self.written_path.with_suffix(".tmp")
        temporary.write_text(json.dumps(record, indent=2))
        temporary.replace(self.written_path)

    def written_entry(self, condition, library, stage):
        return {"library": f"{condition.name}.lib", "run": self.identity, "written_by": stage,
                "process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
                "cells": [spec.name for spec in library["specs"]],
                "left_out": {name: reason for name, reason in library["left_out"]},
                "arcs": {f"{cell}/{arc}": {"verdict": word, "figure": text}
                         for cell, arc, word, text in library["arcs"]},
                "fits": library["fits"]}

    def liberty(self, cells, condition):
        """Judge an existing fit at one condition on its own points and write the arcs that pass there."""
        for other in self.study.conditions:
            if other.name == condition.name and condition_record(other) != condition_record(condition):
                raise FlowError(f"{condition.name} is a condition of study {self.study.name} at "
                                f"{other.process}, {other.vdd:g} V, {other.temp:g} C; choose another --name")
        summary = self.verdicts()
        written = self.read_written(renew=True)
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
                return "fail", "was not evaluated"
            groups = {**spread_of(entry), group: group_summary(verdicts)}
            responses = response_figures(verdicts)
            for response, by_group in entry["responses"].items():
                responses.setdefault(response, {}).update(
                    {name: value for name, value in by_group.items() if name.startswith("spread")})
            word = evaluate.combined_word(value["verdict"] for value in groups.values())
            return word, groups_text(groups) if word == "pass" else blame_text(responses, groups)

        library = self.condition_library(cells, condition, verdict_at, cache)
        judged_by = (f"mocorr liberty on {len(points)} points a table at this condition and the spread "
                     f"groups of run {summary.get('identity', '?')}, {self.new_runs - before} new ngspice runs")
        wrote = self.write_condition(self.lib_folder, condition, library, judged_by)
        if wrote:
            written[condition.name] = self.written_entry(condition, library, LIBERTY_COMMAND)
        else:
            written.pop(condition.name, None)
        self.save_written(written)
        self.say(f"  {condition.name}: {self.new_runs - before} new ngspice runs")
        return wrote

    def condition_library(self, cells, condition, verdict_at, cache):
        """Cells of one condition whose arcs all pass there, refined into tables; the rest with reasons."""
        header = kitlib.read_header(self.kit.liberty_for(condition.process, condition.vdd, condition.temp))
        index_1, index_2 = kitlib.grid(header, DELAY_TEMPLATE)
        library = {"header": header, "specs": [], "left_out": [], "arcs": [], "tables": [], "capacitance": [],
                   "fits": {}, "unbuilt": []}
        for cell in cells:
            spec, reason = self.cell_spec(cell, condition, verdict_at, index_1, index_2, cache, library)
            if spec is None:
                self.say(f"  {condition.name}: {cell.name} left out: {reason}")
                library["left_out"].append((cell.name, reason))
                continue
            library["specs"].append(spec)
            library["unbuilt"] += [f"{cell.name} {arc.label} ({arc.timing_type})" for arc in cell.arcs
                                   if not arc.built]
        return library

    def write_condition(self, out, condition, library, judged_by):
        """Write one condition's library and its report; an empty library removes an older file."""
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"{condition.name}.lib"
        report = out / f"{condition.name}.md"
        if not library["specs"]:
            remove_library(out, condition.name)
            self.say(f"  {condition.name}: no cell passed, so no library is written")
            return False
        comments = [f"process {condition.process}, arcs judged by {judged_by}"]
        comments += [f"left out: {name}: {reason}" for name, reason in library["left_out"]]
        comments += [f"arc not built yet, so not written: {arc}" for arc in library["unbuilt"]]
        liberty.write_library(path, library["header"], liberty.Condition(
            condition.name, 1, condition.vdd, condition.temp, condition.extrapolated), library["specs"], comments,
            self.provenance(library["header"]))
        report.write_text(self.condition_report(condition, library, judged_by))
        self.say(f"  wrote {path} with {len(library['specs'])} cells, report {report}")
        return True

    def provenance(self, header):
        """Generator, run, study and kit of a written library."""
        from importlib import metadata
        revision = getattr(header, "revision", None) or "unknown"
        kit = (f"{self.kit.name}, stdcell Liberty revision {revision}, device models sha256 "
               f"{self.kit_digest()[:12]}")
        today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        return liberty.Provenance(generator=f"Mocorr {metadata.version('mocorr')}", run=self.identity,
                                  study=self.study.name, kit=kit, date=today, revision=self.identity)

    def kit_digest(self):
        inputs = [self.kit.models, *sorted(self.kit.models.parent.glob("sg13g2_moslv*.lib")),
                  self.kit.spiceinit, *self.kit.osdi]
        return kitmod.file_digest(inputs)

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

    def cell_spec(self, cell, condition, verdict_at, index_1, index_2, cache, library):
        arcs = [arc for arc in cell.arcs if arc.built]
        misses = []
        for arc in arcs:
            word, text = verdict_at(cell.name, arc)
            library["arcs"].append((cell.name, arc.label, word, text))
            if word != "pass":
                misses.append(f"{arc.label} {word} ({text})")
        if misses:
            return None, "; ".join(misses)

        # refine each table of each arc from its chosen model
        timings, sizes, fits = {}, [], {}
        for arc in arcs:
            tables = []
            for group in TABLE_GROUPS:
                model = self.model(condition.process, arc.table, f"{arc.label}.{group}")
                fits[f"{condition.process}/{arc.table}/{arc.label}.{group}"] = self.choice(
                    condition.process, arc.table, f"{arc.label}.{group}").get("fit_key")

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
        library["fits"].update(fits)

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


def read_record(path, key, hint):
    """A JSON file holding a mapping under one key, and that mapping."""
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} can't be read: {error}") from error
    mapping = record.get(key) if isinstance(record, dict) else None
    if not isinstance(mapping, dict):
        raise FlowError(f"{path} has no {key}{hint}")
    return record, mapping


def read_written(path):
    """The written list of a study: each library by condition, with its run, stage, cells and verdicts."""
    path = Path(path)
    if not path.is_file():
        return {}
    _, libraries = read_record(path, "libraries", "; it may come from an older Mocorr, so run the write stage again")
    for name, entry in libraries.items():
        fields = set(entry) if isinstance(entry, dict) else set()
        missing = {"library", "run", "written_by", "cells", "left_out", "arcs", "fits"} - fields
        if missing:
            raise FlowError(f"{path}: library {name} lacks {', '.join(sorted(missing))}")
        if entry["written_by"] not in (WRITE_STAGE, LIBERTY_COMMAND):
            raise FlowError(f"{path}: library {name} was written by an unknown stage {entry['written_by']!r}")
    return libraries


def remove_library(folder, name):
    for stale in (Path(folder) / f"{name}.lib", Path(folder) / f"{name}.md"):
        if stale.exists():
            stale.unlink()


def changed_fits(flow, entry):
    """Responses of a written library whose fit has changed since it was written."""
    changed = []
    for key, recorded in entry["fits"].items():
        process, table, response = key.split("/", 2)
        if recorded is None or flow.choice(process, table, response).get("fit_key") != recorded:
            changed.append(f"{table} {response}")
    return changed


def check_failure_share(table, group, failed, total, limit=0.02):
    """Stop the study when more than 2 % of one group's samples fail."""
    if total and failed / total > limit:
        raise FlowError(f"{table}: {failed} of {total} {group} samples failed, more than {limit:.0%}")


def response_kind(response):
    return "delay" if ".cell_" in response else "slew"


def fit_response(folder, response, X, y, methods, seed, menu, key=None, settings=None):
    """Fit every method over the transform menu, choose one, and record the choice with the models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models, choice, search = fit_with_menu(X, y, response_kind(response), methods, menu, seed=seed,
                                           settings=settings)
    for method, model in models.items():
        model.save(folder / f"{response}.{method}.joblib")
    record = {"winner": choice.winner, "scores": choice.scores, "worst": choice.worst, "folds": choice.folds,
              "points": len(y), "methods": search, "fit_key": key}
    (folder / f"{response}.choice.json").write_text(json.dumps(record, indent=2))
    return record


# Sources whose change alters a fit, and the libraries that compute it
FIT_SOURCES = ("surrogates.py", "transforms.py", "space.py", "mars.py", "hybrid.py")
FIT_LIBRARIES = ("numpy", "scipy", "scikit-learn", "joblib")


def fit_key(X, y, methods, seed, menu, kind, settings=None):
    """Digest of everything a fit depends on: training rows, methods, seed, menu, settings, fitting code and
    libraries."""
    from importlib import metadata
    X = np.ascontiguousarray(X, dtype=float)
    y = np.ascontiguousarray(y, dtype=float)
    if X.ndim != 2 or y.shape != (X.shape[0],):
        raise FlowError(f"training rows of shape {X.shape} do not match {y.shape} responses")
    digest = hashlib.sha256()
    digest.update(repr(X.shape).encode())
    digest.update(X.tobytes())
    digest.update(y.tobytes())
    record = {"methods": list(methods), "seed": int(seed), "menu": menu, "kind": kind, "settings": settings,
              "libraries": {name: metadata.version(name) for name in FIT_LIBRARIES}}
    digest.update(json.dumps(record, sort_keys=True, default=str).encode())
    for name in FIT_SOURCES:
        digest.update((Path(__file__).parent / name).read_bytes())
    return digest.hexdigest()


def reusable(folder, response, methods, key):
    """A fit can stand when its recorded key matches and every method's model is on disk."""
    path = Path(folder) / f"{response}.choice.json"
    if not path.is_file():
        return False
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError:
        return False
    if not isinstance(record, dict) or record.get("fit_key") != key or record.get("winner") not in methods:
        return False
    return all((Path(folder) / f"{response}.{method}.joblib").is_file() for method in methods)


def condition_record(condition):
    return {"process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
            "extrapolated": condition.extrapolated}


def group_order(names):
    return sorted(names, key=lambda name: (not name.startswith("spread"), name))


def groups_text(groups):
    """Worst figure of each held-out group, the spread groups first."""
    return "; ".join(f"{name} {groups[name]['verdict']} {groups[name].get('short', groups[name]['worst'])}"
                     for name in group_order(groups))


def blame_text(responses, groups):
    """Every response that keeps an arc out on the given groups, with its word and worst figure there."""
    blamed = []
    for response, by_group in responses.items():
        judged = {name: entry for name, entry in by_group.items() if name in groups}
        if not judged:
            continue
        word = evaluate.combined_word(entry["verdict"] for entry in judged.values())
        if word == "pass":
            continue
        worst = [name for name in group_order(judged) if judged[name]["verdict"] == word]
        figures = ", ".join(f"{judged[name]['figure']} on {name}" for name in worst)
        blamed.append(f"{response} {word} {figures}")
    return "; ".join(blamed)


def response_figures(verdicts):
    """Word and worst figure of each response on each held-out group."""
    responses = {}
    for verdict in verdicts:
        failed = f", {verdict.failed} failed" if verdict.failed else ""
        responses.setdefault(verdict.response.split("/")[-1], {})[verdict.group] = {
            "verdict": verdict.label, "figure": f"{verdict.worst_rel * 100:.2f} % ({verdict.worst_abs_ps:.2f} ps)"
                                                f"{failed}"}
    return responses


def judge_group(model, cell_name, response, method, group, rows, failures, table_name,
                sampler="latin-hypercube"):
    """Verdict of one response on one held-out group, and the relative error of each point."""
    subset = [row for row in rows if row["group"] == group]
    failed = sum(1 for failure in failures if failure["group"] == group)
    if not subset:
        raise FlowError(f"{table_name}: held-out group {group} has no accepted samples ({failed} failed, "
                        f"none simulated otherwise)")
    X = np.array([[float(row[key]) for key in INPUTS] for row in subset])
    truth = np.array([float(row[response]) for row in subset])
    predicted = model.predict(X)
    verdict = evaluate.judge(f"{cell_name}/{response}", method, group, predicted, truth, failed, sampler)
    return verdict, evaluate.point_errors(predicted, truth).rel


def arc_summary(cell_name, label, process, verdicts):
    """Verdict of an arc over all its held-out groups, and over each group alone."""
    by_group = {}
    for verdict in verdicts:
        by_group.setdefault(verdict.group, []).append(verdict)
    groups = {group: group_summary(members) for group, members in by_group.items()}
    return {"passes": evaluate.arc_passes(verdicts), "verdict": evaluate.combined_word(v.label for v in verdicts),
            "worst": worst_text(verdicts), "cell": cell_name, "arc": label, "process": process, "groups": groups,
            "responses": response_figures(verdicts),
            "conditions": [group.split(":", 1)[1] for group in groups if group.startswith("condition:")]}


def group_summary(verdicts):
    return {"passes": evaluate.arc_passes(verdicts), "verdict": evaluate.combined_word(v.label for v in verdicts),
            "worst": worst_text(verdicts), "short": short_text(verdicts)}


def spread_of(arc):
    """The spread groups of an arc, which decide it at every condition."""
    groups = arc.get("groups")
    spread = {name: entry for name, entry in (groups if isinstance(groups, dict) else {}).items()
              if name == "spread" or name.startswith("spread-")}
    if not spread:
        raise FlowError(f"{arc.get('cell')} {arc.get('arc')} has no spread verdict")
    return spread


def judged_at(arc, condition):
    """The spread groups and the condition's own group of an arc, which decide it there."""
    groups = arc.get("groups")
    if not isinstance(groups, dict) or f"condition:{condition}" not in groups:
        raise FlowError(f"{arc.get('cell')} {arc.get('arc')} was not judged at {condition}")
    return {**spread_of(arc), f"condition:{condition}": groups[f"condition:{condition}"]}


def arc_passes_at(arc, condition):
    """An arc passes at a condition when every spread group and that condition's group pass."""
    return all(entry["passes"] for entry in judged_at(arc, condition).values())


def arc_word_at(arc, condition):
    return evaluate.combined_word(entry["verdict"] for entry in judged_at(arc, condition).values())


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
