# Mocorr command line

import argparse
import json
import sys
import time
from pathlib import Path

from . import pending
from .study import load

STAGES = ("catalogue", "plan", "simulate", "fit", "evaluate", "write")


def accuracy_check(flow, pending_path):
    """Compare the run's misses with the pending list; return the problems."""
    summary = flow.verdicts()
    misses = {key: arc["worst"] for key, arc in summary["arcs"].items() if not arc["passes"]}
    for key, text in misses.items():
        print(f"  miss {key}: {text}")
    for key, arc in summary["arcs"].items():
        if arc["passes"]:
            print(f"  pass {key}: {arc['worst']}")
    rows = pending.read_pending(pending_path)
    rows = [row for row in rows if not row.key.startswith("accuracy:") or row.key in summary["arcs"]
            or pending.is_gate(row.key)]
    written_path = flow.build / "lib" / "written.json"
    written = []
    if written_path.is_file():
        try:
            cells = {cell for names in json.loads(written_path.read_text()).values() for cell in names}
        except (json.JSONDecodeError, AttributeError, TypeError) as error:
            raise ValueError(f"{written_path} can't be read: {error}") from error
        written = [key for key, arc in summary["arcs"].items() if arc["cell"] in cells]
    return pending.compare_misses(misses, rows, written)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mocorr", description="Surrogate characterisation of standard cells")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES + ("run",):
        command = commands.add_parser(name, help=f"the {name} stage" if name != "run" else "every stage")
        command.add_argument("--study", default="daily", help="shipped study name or a TOML path")
        command.add_argument("--build", default="build", help="build folder")
        command.add_argument("--cells", nargs="+", help="only these cells of the study")
    check = commands.add_parser("accuracy", help="compare held-out misses with signoff/pending")
    check.add_argument("--study", default="daily")
    check.add_argument("--build", default="build")
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--cells", nargs="+", help="only these cells of the study")
    arguments = parser.parse_args(argv)

    from .flow import Flow, FlowError
    from .kit import KitError
    from .study import StudyError
    try:
        study = load(arguments.study)
        if arguments.cells:
            unknown = set(arguments.cells) - set(study.cells)
            if unknown:
                raise StudyError(f"cells {sorted(unknown)} are not in the study {study.name}")
            study.cells = [cell for cell in study.cells if cell in arguments.cells]
        flow = Flow(study, arguments.build)
        print(f"mocorr: run {flow.identity}, study {study.name}, {study.worker_count} workers")
        if arguments.command == "accuracy":
            problems = accuracy_check(flow, Path(arguments.pending))
            for problem in problems:
                print(f"  problem: {problem}")
            print(f"accuracy: {'FAIL' if problems else 'PASS'} ({len(problems)} problems)")
            return 1 if problems else 0
        stages = STAGES if arguments.command == "run" else (arguments.command,)
        cells = flow.catalogue()
        for stage in stages:
            start = time.time()
            print(f"mocorr: {stage}")
            if stage != "catalogue":
                getattr(flow, stage)(cells)
            print(f"mocorr: {stage} done in {time.time() - start:.1f} s")
        return 0
    except (FlowError, KitError, StudyError, pending.PendingError, FileNotFoundError, ValueError) as error:
        print(f"mocorr: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
