# Flow stages from catalogue to Liberty

import csv
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from . import catalogue, decks, evaluate, kitlib, liberty, runner, sampling
from . import kit as kitmod
from .space import Space
from .study import run_identity
from .surrogates import ResponseModel, choose_method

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

    # plan
    def plan(self, cells):
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    self.write_plan(process, table)

    def write_plan(self, process, table):
        name = f"{process}/{table.name}"
        train = sampling.training_design(self.space, self.study.train,
                                         sampling.table_seed(self.study.seed, name, "train"), self.study.faces)
        spread = sampling.spread_design(self.space, self.study.spread,
                                        sampling.table_seed(self.study.seed, name, "spread"))
        rows = [("train", point) for point in train] + [("spread", point) for point in spread]
        for condition in self.study.conditions:
            if condition.process != process or condition.extrapolated:
                continue
            index_1, index_2 = self.grid(condition)
            for point in sampling.condition_design(index_1, index_2, condition.vdd, condition.temp):
                rows.append((f"condition:{condition.name}", point))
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
        inputs = [self.kit.models, *sorted(self.kit.models.parent.glob("sg13g2_moslv*.lib")),
                  self.kit.spiceinit, *self.kit.osdi]
        return runner.Cache(self.build / "cache", kitmod.file_digest(inputs) + kitmod.ngspice_version())

    def simulate(self, cells):
        cache = self.cache()
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    plan = self.read_plan(process, table.name)
                    job = self.job(process, cell, table, self.samples(table, plan))
                    folder = self.build / "runs" / process / table.name
                    results, failures = runner.run_job(job, folder, self.kit, cache, self.study.worker_count,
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
        self.say(f"  fitting {len(tasks)} responses with {', '.join(self.study.methods)}")
        done = Parallel(n_jobs=self.study.worker_count, backend="loky")(
            delayed(fit_response)(self.model_folder(process, table), response, X, y, self.study.methods,
                                  self.study.seed)
            for process, table, response, X, y in tasks)
        for (process, table, response, _, _), choice in zip(tasks, done):
            scores = ", ".join(f"{method} {score:.3f}" for method, score in choice["scores"].items())
            self.say(f"  {process} {table} {response}: chose {choice['winner']} (CV score {scores})")

    def model(self, process, table, response, method=None):
        folder = self.model_folder(process, table)
        if method is None:
            method = json.loads((folder / f"{response}.choice.json").read_text())["winner"]
        return load_model(folder / f"{response}.{method}.joblib")

    # evaluate
    def evaluate(self, cells):
        folder = self.evaluate_folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        verdicts, chosen, summary = [], [], {"identity": self.identity, "arcs": {}}
        errors = {}
        for process in self.study.processes:
            for cell in cells:
                for table in cell.tables:
                    rows, failures = self.read_results(process, table.name)
                    held = [row for row in rows if row["group"] != "train"]
                    for arc in table.arcs:
                        arc_verdicts = []
                        for response in [f"{arc.label}.{group}" for group in TABLE_GROUPS]:
                            winner = json.loads((self.model_folder(process, table.name) /
                                                 f"{response}.choice.json").read_text())["winner"]
                            for method in self.study.methods:
                                model = self.model(process, table.name, response, method)
                                for group in ("spread", "condition"):
                                    subset = [row for row in held if row["group"].split(":")[0] == group]
                                    failed = sum(1 for f in failures if f["group"].split(":")[0] == group)
                                    X = np.array([[float(row[key]) for key in INPUTS] for row in subset])
                                    truth = np.array([float(row[response]) for row in subset])
                                    predicted = model.predict(X)
                                    verdict = evaluate.judge(f"{cell.name}/{response}", method, group,
                                                             predicted, truth, failed)
                                    verdicts.append(verdict)
                                    errors.setdefault(method, []).extend(
                                        evaluate.point_errors(predicted, truth).rel)
                                    if method == winner:
                                        chosen.append(verdict)
                                        arc_verdicts.append(verdict)
                        key = f"accuracy:{cell.name}/{arc.label}/{process}"
                        summary["arcs"][key] = {
                            "passes": evaluate.arc_passes(arc_verdicts),
                            "worst": worst_text(arc_verdicts),
                            "cell": cell.name, "arc": arc.label, "process": process,
                        }
        evaluate.write_error_table(verdicts, folder / "errors.csv")
        evaluate.write_error_table(chosen, folder / "chosen.csv")
        (folder / "report.md").write_text(self.report(verdicts, chosen, summary))
        (folder / "verdicts.json").write_text(json.dumps(summary, indent=2))
        self.print_histograms(errors, chosen)
        return summary

    def report(self, verdicts, chosen, summary):
        """Short report of the worst held-out error of every response and method."""
        chosen_keys = {(verdict.response, verdict.method) for verdict in chosen}
        table = {}
        for verdict in verdicts:
            entry = table.setdefault((verdict.response, verdict.method), {})
            entry[verdict.group] = verdict
        lines = [f"# Held-out accuracy of run {self.identity}", "",
                 f"Generated by `mocorr evaluate` (mocorr/flow.py) from study `{self.study.name}`. "
                 f"Each figure is the worst relative error over the held-out points of one group and, in brackets, "
                 f"the largest error in ps, which may lie at another point: `spread` "
                 f"({self.study.spread} uniform points over the box) and `condition` (table corners, "
                 f"last-interval midpoints and corner-cell centres at each written condition). The method "
                 f"marked chosen won 5-fold cross-validation on training points and is the one gated and "
                 f"written; the other is reported without a verdict.", "",
                 "| response | method | spread worst | condition worst | failed | verdict |",
                 "|---|---|---|---|---|---|"]
        for (response, method), groups in table.items():
            spread, condition = groups.get("spread"), groups.get("condition")
            mark = "chosen" if (response, method) in chosen_keys else "reported"
            verdict = "-"
            if mark == "chosen":
                verdict = ("writable" if all(g.writable for g in groups.values()) else
                           "pass" if all(g.passes for g in groups.values()) else "fail")
            cells = []
            for group in (spread, condition):
                cells.append(f"{group.worst_rel * 100:.2f} % ({group.worst_abs_ps:.2f} ps)" if group else "-")
            failed = sum(group.failed for group in groups.values())
            lines.append(f"| {response} | {method} ({mark}) | {cells[0]} | {cells[1]} | {failed} | {verdict} |")
        lines += ["", "| arc | process | verdict | worst of the chosen method |", "|---|---|---|---|"]
        for arc in summary["arcs"].values():
            lines.append(f"| {arc['cell']} {arc['arc']} | {arc['process']} | "
                         f"{'pass' if arc['passes'] else 'miss'} | {arc['worst']} |")
        return "\n".join(lines) + "\n"

    def print_histograms(self, by_method, chosen):
        for method, errors in by_method.items():
            self.say(evaluate.histogram_text(np.array(errors), f"held-out relative error, {method}, "
                                                               f"Latin hypercube"))
        evaluate.histogram_png({method: np.array(errors) for method, errors in by_method.items()},
                               self.evaluate_folder / "histogram.png", f"held-out error, {self.identity}")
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

    def write(self, cells):
        summary = self.verdicts()
        cache = self.cache()
        written = {}
        out = self.build / "lib"
        out.mkdir(parents=True, exist_ok=True)
        for condition in self.study.conditions:
            header = kitlib.read_header(self.kit.liberty_for(condition.process, condition.vdd, condition.temp))
            index_1, index_2 = kitlib.grid(header, DELAY_TEMPLATE)
            specs = []
            for cell in cells:
                spec, reason = self.cell_spec(cell, condition, summary, index_1, index_2, cache)
                if spec is None:
                    self.say(f"  {condition.name}: {cell.name} left out: {reason}")
                    continue
                specs.append(spec)
                written.setdefault(condition.name, []).append(cell.name)
            path = out / f"{condition.name}.lib"
            if path.exists():
                path.unlink()
            if not specs:
                self.say(f"  {condition.name}: no cell passed, so no library is written")
                continue
            comments = [f"run {self.identity}", f"study {self.study.name}, process {condition.process}"]
            liberty.write_library(path, header, liberty.Condition(
                condition.name, 1, condition.vdd, condition.temp, condition.extrapolated), specs, comments)
            self.say(f"  wrote {path} with {len(specs)} cells")
        (self.build / "lib" / "written.json").write_text(json.dumps(written, indent=2))
        return written

    def cell_spec(self, cell, condition, summary, index_1, index_2, cache):
        arcs = [arc for arc in cell.arcs if arc.built]
        for arc in arcs:
            verdict = summary["arcs"].get(f"accuracy:{cell.name}/{arc.label}/{condition.process}")
            if verdict is None:
                return None, f"{arc.label} was not evaluated"
            if not verdict["passes"]:
                return None, f"{arc.label} misses: {verdict['worst']}"

        # refine each table of each arc from its chosen model
        timings = {}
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
            timings.setdefault(arc.output, []).append(liberty.TimingArc(
                arc.related, arc.timing_type, arc.timing_sense, arc.when, None, tables))

        # measure input capacitance at this condition
        capacitance = self.pin_capacitance(cell, condition, cache)
        pins = []
        for pin in cell.skeleton.pins:
            spec = liberty.PinSpec(pin.name, pin.direction, pin.function, pin.clock, pin.nextstate_type)
            if pin.direction == "input":
                rise, fall = capacitance[pin.name]
                spec.rise_capacitance_ff, spec.fall_capacitance_ff = rise, fall
                spec.capacitance_ff = (rise + fall) / 2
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
            results, failures = runner.run_job(job, folder, self.kit, cache, 1)
            if failures:
                raise FlowError(f"{cell_name} {label} at slew {slew} ps, load {load} fF: {failures[0].reason}")
            own = results[0][f"{label}.{group}"]
            theirs = values[0]
            difference = (own - theirs) / theirs
            rows.append((cell_name, corner, label, group, slew, load, own, theirs, difference))
        return rows

    def pin_capacitance(self, cell, condition, cache):
        """Mean charge over swing across the other inputs' states, rising and falling."""
        result = {}
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            states = [dict(zip(others, levels)) for levels in np.ndindex(*([2] * len(others)))]
            samples = [decks.pin_cap_sample(index, condition.vdd, condition.temp, pin, CAP_SLEW_PS)
                       for index in range(len(states))]
            rises, falls = [], []
            for sample, state in zip(samples, states):
                sides = "\n".join(f"V{name} {name} 0 {{vdd}}" if level else f"V{name} {name} 0 0"
                                  for name, level in state.items()) or "* none"
                outputs = [p.name for p in cell.skeleton.pins if p.direction == "output"]
                loads = "\n".join(f"C{name} {name} 0 1f" for name in outputs)
                job = runner.Job("pin_cap", {"corner": condition.process, "cell": cell.name,
                                             "ports": " ".join(cell.ports), "input": pin, "sides": sides,
                                             "loads": loads},
                                 self.build / "netlists" / f"{cell.name}.sp", [sample])
                folder = self.build / "runs" / condition.process / f"{cell.name}.pin_cap.{pin}.{sample.index}"
                values, failures = runner.run_job(job, folder, self.kit, cache, 1)
                if failures or sample.index not in values:
                    reason = failures[0].reason if failures else "no result"
                    raise FlowError(f"{cell.name} pin {pin} capacitance run failed: {reason}")
                rises.append(-values[sample.index][f"{pin}.rise_charge"] / condition.vdd * 1e15)
                falls.append(values[sample.index][f"{pin}.fall_charge"] / condition.vdd * 1e15)
            result[pin] = (float(np.mean(rises)), float(np.mean(falls)))
            self.say(f"  {condition.name} {cell.name} {pin}: rise {result[pin][0]:.4g} fF, "
                     f"fall {result[pin][1]:.4g} fF")
        return result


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


def fit_response(folder, response, X, y, methods, seed):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kind = "delay" if ".cell_" in response else "slew"
    space = Space()
    # fit on every training point, then score each method by folds that keep its kernel
    models = {method: ResponseModel(method, kind, space, seed).fit(X, y) for method in methods}
    choice = choose_method(X, y, kind, space, methods=methods, seed=seed, fitted=models)
    for method, model in models.items():
        model.save(folder / f"{response}.{method}.joblib")
    record = {"winner": choice.winner, "scores": choice.scores, "worst": choice.worst, "folds": choice.folds}
    (folder / f"{response}.choice.json").write_text(json.dumps(record, indent=2))
    return record


def load_model(path):
    return ResponseModel.load(path)


def worst_text(verdicts):
    def ratio(verdict):
        bound = max(evaluate.SPEC_REL * abs(verdict.worst_truth), evaluate.SPEC_ABS_PS)
        return verdict.failed, abs(verdict.worst_pred - verdict.worst_truth) / bound
    worst = max(verdicts, key=ratio)
    return (f"worst {worst.worst_rel * 100:.2f} %, largest error {worst.worst_abs_ps:.2f} ps, on "
            f"{worst.response} {worst.group}, {worst.failed} failed samples")
