# Mocorr command line

import argparse
import signal
import sys
import threading
import time
from pathlib import Path

from . import pending, runner
from .study import load

STAGES = ("catalogue", "plan", "simulate", "fit", "evaluate", "write", "study")
BUILD_HELP = "root of the build folders; a study builds in BUILD/STUDY and shares BUILD/cache"
STUDY_HELP = "shipped study name or a TOML path (default: daily)"
REPORTS_HELP = "folder of the study report study-RUN.md (default: BUILD/STUDY/reports)"
WRITTEN_ONLY_HELP = ("only the written sampler's designs, fits and verdicts, which the library needs; the sampler "
                     "comparison and so the study stage are left out")


class Stopped(BaseException):
    """SIGINT or SIGTERM arrived; a BaseException, so that no handler of Exception in the flow takes it."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


class SignalStop:
    """Raise Stopped in the main thread on the first SIGINT or SIGTERM, once armed."""

    def __init__(self):
        self.number = None
        self.armed = False
        self.halted = []
        self.previous = {}
        if threading.current_thread() is threading.main_thread():
            for number in (signal.SIGINT, signal.SIGTERM):
                self.previous[number] = signal.signal(number, self.handle)

    def handle(self, number, frame):
        # ignore a second signal, so that a second Ctrl-C does not break off the clean-up
        if self.number is not None:
            return
        self.number = number
        self.halted = runner.halt_runs()
        if self.armed:
            raise Stopped(number)

    def arm(self):
        # raise now for a signal that came while the flow was being imported
        self.armed = True
        if self.number is not None:
            raise Stopped(self.number)

    def restore(self):
        self.armed = False
        for number, handler in self.previous.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)


def stopped(stop, number, where, cache):
    """End the workers and their ngspice runs, say what was kept and return the exit code of the signal."""
    stop.number = number
    runner.end_workers(stop.halted or runner.halt_runs())
    if sys.stdout.isatty():
        print(flush=True)
    print(f"mocorr: stopped by {signal.Signals(number).name} {where}. {cache} keeps every finished ngspice run, "
          f"so a rerun starts where this one stopped, and every file finished before the stop is kept.",
          file=sys.stderr, flush=True)
    return 128 + number


def accuracy_check(flow, pending_path):
    """Compare the run's misses with the pending list; return the problems."""
    from .stages.write import LIBERTY_COMMAND, changed_fits, read_written
    from .verdicts import arc_passes_at, read_verdicts, table_groups_of
    summary = read_verdicts(flow.evaluate_folder / "verdicts.json")
    misses = {key: arc["worst"] for key, arc in summary["arcs"].items() if not arc["passes"]}
    for key, arc in summary["arcs"].items():
        if not arc["passes"]:
            print(f"  {arc['verdict']} {key}: {arc['worst']}")
    for key, arc in summary["arcs"].items():
        if arc["passes"]:
            print(f"  pass {key}: {arc['worst']}")

    # gate the droop family by the same rule; its verdicts decide nothing that is written
    droop = summary.get("droop", {})
    for key, entry in droop.items():
        print(f"  {entry['verdict']} {key}: {entry['worst']}")
    misses.update({key: entry["worst"] for key, entry in droop.items() if not entry["passes"]})
    rows = pending.read_pending(pending_path)
    rows = [row for row in rows if not row.key.startswith("accuracy:") or row.key in summary["arcs"]
            or row.key in droop or pending.is_gate(row.key)]
    unjudged = []
    if flow.study.droop is not None and not summary.get("droop_judged"):
        unjudged.append("the droop family was not judged, because the evaluate stage ran with --written-only; "
                        "run it without")

    # an arc written at a condition must pass there
    written = []
    for condition, entry in read_written(flow.written_path).items():
        cells = set(entry["cells"])
        for key, arc in summary["arcs"].items():
            if arc["cell"] not in cells:
                continue
            if entry["written_by"] != LIBERTY_COMMAND:
                passes = arc_passes_at(arc, condition)
            else:
                # a requested condition was judged when written; its spread and corner groups must still pass
                # a measured state of an arc taken over several states is recorded under its own name
                name = f"{arc['cell']}/{arc['arc']}"
                recorded = entry.get("states", {}).get(name, entry["arcs"].get(name, {})).get("verdict")
                passes = recorded == "pass" and all(group["passes"] for group in table_groups_of(arc).values())
            if not passes:
                written.append(f"{key} is written into {entry['library']} but does not pass at {condition} "
                               f"({arc['worst']})")
        print(f"  {entry['library']} of run {entry['run']} ({entry['written_by']}): {', '.join(entry['cells'])}")

        # a library must come from the fits that stand now
        changed = changed_fits(flow, entry)
        if changed:
            written.append(f"{entry['library']} was written from fits that have changed since, {len(changed)} "
                           f"responses such as {changed[0]}; write it again")
    return pending.compare_misses(misses, rows) + written + unjudged


def signoff_compare(flow, cells, report):
    """Print each point's own and signoff's ngspice figure; fail past the simulator's share."""
    from .compare import SIMULATOR_SHARE, compare_signoff
    from .stages.write import WRITE_STAGE, read_written
    written = {cell for entry in read_written(flow.written_path).values() if entry["written_by"] == WRITE_STAGE
               for cell in entry["cells"]}
    if not written:
        raise ValueError(f"{flow.written_path} holds no cell of the write stage; run the write stage first")
    rows = compare_signoff(flow, [cell for cell in cells if cell.name in written], report)
    worst = 0.0
    for cell, corner, label, group, slew, load, own, theirs, difference in rows:
        worst = max(worst, abs(difference))
        mark = "ok" if abs(difference) <= SIMULATOR_SHARE else "over"
        print(f"  {mark:4} {cell} {corner} {label} {group} at slew {slew:g} ps, load {load:g} fF: "
              f"own {own:.2f} ps, signoff {theirs:.2f} ps, {difference * 100:+.2f} %")
    verdict = "PASS" if worst <= SIMULATOR_SHARE else "FAIL"
    print(f"signoff-compare: {verdict}, {len(rows)} points, worst {worst * 100:.2f} % "
          f"(the simulator's share is {SIMULATOR_SHARE * 100:g} %)")
    return 0 if verdict == "PASS" else 1


def closing_summary(flow, stages, seconds):
    """Name what the stages made: the report, the histograms and each library written."""
    print(f"mocorr: {' and '.join(stages) if len(stages) < 3 else 'every stage'} of run {flow.identity} "
          f"done in {seconds:.1f} s, {flow.new_runs} new ngspice runs")
    if "evaluate" in stages:
        print(f"  accuracy report: {flow.evaluate_folder / 'report.md'}")
        print(f"  histograms: {flow.evaluate_folder / 'histogram.png'}, error tables "
              f"{flow.evaluate_folder / 'errors.csv'}")
    if flow.study_report:
        print(f"  study report: {flow.study_report}, learning curves and histograms in {flow.build / 'study'}")
    if "write" in stages:
        from .stages.write import read_written
        libraries = read_written(flow.written_path)
        for name, entry in libraries.items():
            left = f", left out {', '.join(entry['left_out'])}" if entry["left_out"] else ""
            print(f"  library: {flow.lib_folder / entry['library']} ({entry['written_by']}, run {entry['run']}), "
                  f"{len(entry['cells'])} cells{left}")
        for condition in flow.study.conditions:
            if condition.name not in libraries:
                print(f"  library: none at {condition.name}, because no cell passed there")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mocorr", description="Surrogate characterisation of standard cells")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES + ("run",):
        command = commands.add_parser(name, help=f"the {name} stage" if name != "run" else "every stage")
        command.add_argument("--study", default="daily", help=STUDY_HELP)
        command.add_argument("--build", default="build", help=BUILD_HELP)
        command.add_argument("--cells", nargs="+", help="only these cells of the study")
        if name in ("simulate", "fit", "evaluate", "run"):
            command.add_argument("--written-only", action="store_true", help=WRITTEN_ONLY_HELP)
        if name in ("study", "run"):
            command.add_argument("--reports", default=None, help=REPORTS_HELP)
    check = commands.add_parser("accuracy", help="compare the misses on judging groups with signoff/pending")
    check.add_argument("--study", default="daily", help=STUDY_HELP)
    check.add_argument("--build", default="build", help=BUILD_HELP)
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--cells", nargs="+", help="only these cells of the study")
    compare = commands.add_parser("signoff-compare", help="compare one point of each written arc with signoff's ngspice")
    compare.add_argument("--study", default="daily", help=STUDY_HELP)
    compare.add_argument("--build", default="build", help=BUILD_HELP)
    compare.add_argument("--cells", nargs="+", help="only these cells of the study")
    compare.add_argument("--report", default="build/signoff/mocorr/report.json")
    request = commands.add_parser("liberty", help="write Liberty at a supply and temperature from an existing fit")
    request.add_argument("--vdd", type=float, required=True, help="supply in V")
    request.add_argument("--temp", type=float, required=True, help="temperature in C")
    request.add_argument("--process", default="tt", help="process corner")
    request.add_argument("--name", help="condition and library name (default like tt_1p55V_m20C)")
    request.add_argument("--kit", default=None, help="process kit (this release: ihp-sg13g2)")
    request.add_argument("--study", default="daily", help=STUDY_HELP)
    request.add_argument("--build", default="build", help=BUILD_HELP)
    request.add_argument("--cells", nargs="+", help="only these cells of the study")
    curve = commands.add_parser("curve", help="learning curve of training budgets on the study's judging groups")
    curve.add_argument("--family", choices=("quiet", "droop"), default="quiet",
                       help="the quiet family's tables, or the droop family's [droop] curve_table under both "
                            "samplers (default: quiet)")
    curve.add_argument("--budgets", type=int, nargs="+",
                       help="Latin hypercube points a table, or corner-line points with --axis edges; droop runs "
                            "with --family droop (default there: the study's [droop] curve)")
    curve.add_argument("--axis", choices=("train", "edges"), default="train",
                       help="vary the Latin hypercube count (train) or the corner-line count (edges)")
    curve.add_argument("--kinds", nargs="+", help="only tables of these deck kinds (clock_arc, comb_arc, "
                                                  "transparent_arc, enable_arc, gate_arc)")
    curve.add_argument("--study", default="daily", help=STUDY_HELP)
    curve.add_argument("--build", default="build", help=BUILD_HELP)
    curve.add_argument("--cells", nargs="+", help="only these cells of the study")
    arguments = parser.parse_args(argv)
    if arguments.command == "curve" and arguments.family == "quiet" and not arguments.budgets:
        curve.error("the quiet family's curve needs --budgets")
    if arguments.command == "curve" and arguments.family == "droop" and (arguments.axis != "train" or arguments.kinds):
        curve.error("--axis and --kinds apply to the quiet family's curve only")
    stop = SignalStop()
    where = f"in mocorr {arguments.command}"

    from .flow import Flow, FlowError
    from .kit import KitError, find_kit
    from .study import StudyError, requested
    try:
        stop.arm()
        study = load(arguments.study)
        if arguments.cells:
            unknown = set(arguments.cells) - set(study.cells)
            if unknown:
                raise StudyError(f"cells {sorted(unknown)} are not in the study {study.name}")
            study.cells = [cell for cell in study.cells if cell in arguments.cells]
        study.written_only = getattr(arguments, "written_only", False)
        kit = find_kit(pdk=getattr(arguments, "kit", None))
        condition = None
        if arguments.command == "liberty":
            condition = requested(arguments.process, arguments.vdd, arguments.temp, arguments.name,
                                  study.processes)
        root = Path(arguments.build)
        flow = Flow(study, root / study.name, kit, cache_folder=root / "cache")
        print(f"mocorr: run {flow.identity}, study {study.name} in {flow.build}, {study.worker_count} workers")
        if arguments.command == "accuracy":
            problems = accuracy_check(flow, Path(arguments.pending))
            for problem in problems:
                print(f"  problem: {problem}")
            print(f"accuracy: {'FAIL' if problems else 'PASS'} ({len(problems)} problems)")
            return 1 if problems else 0
        cells = flow.catalogue()
        if arguments.command == "signoff-compare":
            return signoff_compare(flow, cells, arguments.report)
        if arguments.command == "curve" and arguments.family == "droop":
            from .droop_curve import curve_budgets, droop_curve, write_droop_curve
            start = time.time()
            records = droop_curve(flow, cells, arguments.budgets or curve_budgets(study))
            report = write_droop_curve(records, flow.build / "curve" / "droop", flow.identity, study)
            print(f"mocorr: droop curve done in {time.time() - start:.1f} s, {flow.new_runs} new ngspice runs, "
                  f"report {report}")
            return 0
        if arguments.command == "curve":
            from .curve import learning_curve, write_curve
            start = time.time()
            records = learning_curve(flow, cells, arguments.budgets, arguments.kinds, arguments.axis)
            report = write_curve(records, flow.build / "curve", flow.identity, study.name)
            print(f"mocorr: curve done in {time.time() - start:.1f} s, {flow.new_runs} new ngspice runs, "
                  f"report {report}")
            return 0
        if arguments.command == "liberty":
            start = time.time()
            mark = " (extrapolated temperature)" if condition.extrapolated else ""
            print(f"mocorr: liberty {condition.name}: {condition.process}, {condition.vdd:g} V, "
                  f"{condition.temp:g} C{mark}")
            wrote = flow.liberty(cells, condition)
            print(f"mocorr: liberty done in {time.time() - start:.1f} s, {flow.new_runs} new ngspice runs")
            if wrote:
                print(f"  library: {flow.lib_folder / (condition.name + '.lib')}, report "
                      f"{flow.lib_folder / (condition.name + '.md')}")
            return 0 if wrote else 1
        stages = STAGES if arguments.command == "run" else (arguments.command,)
        begin = time.time()
        for stage in stages:
            start = time.time()
            where = f"in the {stage} stage"
            print(f"mocorr: {stage}")
            if stage == "study":
                from .claims import compared_tables, study_stage
                from .droop_curve import curve_applies
                if arguments.command == "run" and not compared_tables(flow, cells) and \
                        curve_applies(study, cells) is None:
                    print("mocorr: study skipped, no selected table is designed by both samplers and no [droop] "
                          "curve is on one")
                    continue
                reports = flow.build / "reports" if arguments.reports is None else Path(arguments.reports)
                flow.study_report = study_stage(flow, cells, reports)
            elif stage != "catalogue":
                getattr(flow, stage)(cells)
            print(f"mocorr: {stage} done in {time.time() - start:.1f} s")
        closing_summary(flow, stages, time.time() - begin)
        return 0
    except (FlowError, KitError, StudyError, pending.PendingError, FileNotFoundError, ValueError) as error:
        # ClaimsError, MarsError, HybridError and AdaptiveError are ValueErrors too
        print(f"mocorr: error: {error}", file=sys.stderr)
        return 2
    except (Stopped, KeyboardInterrupt) as error:
        return stopped(stop, getattr(error, "number", signal.SIGINT), where, Path(arguments.build) / "cache")
    finally:
        stop.restore()


if __name__ == "__main__":
    sys.exit(main())
