# Fit stage: fit tasks, the fit key and reuse

import hashlib
import json
import platform
import time
from importlib import metadata
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from ..records import INPUTS, FlowError, response_kind, responses, training_rows
from ..transforms import fit_with_menu

# Modules whose source alters a fit, relative to the package, and the libraries that compute it
FIT_SOURCES = ("stages/fit.py", "transforms.py", "surrogates.py", "hybrid.py", "mars.py", "space.py",
               "evaluate.py", "blas.py")
FIT_LIBRARIES = ("numpy", "scipy", "scikit-learn", "joblib")
PACKAGE = Path(__file__).resolve().parent.parent


def fit(flow, cells):
    tasks = []
    for process in flow.study.processes:
        for cell in cells:
            for table in cell.tables:
                for sampler in flow.study.samplers_of(table.name):
                    train = training_rows(flow, process, table.name, sampler)
                    X = np.array([[float(row[key]) for key in INPUTS] for row in train])
                    for response in responses(table):
                        y = np.array([float(row[response]) for row in train])
                        tasks.append((flow.model_folder(process, table.name, sampler),
                                      f"{process} {table.name} {sampler}", response, X, y))
    fit_tasks(flow, tasks)


def fit_tasks(flow, tasks):
    """Fit each (folder, label, response, X, y), reusing a fit whose inputs are unchanged."""
    study = flow.study
    fresh, reused = [], 0
    for folder, label, response, X, y in tasks:
        key = fit_key(X, y, study.methods, study.seed, study.menu, response_kind(response), study.fit_settings)
        if reusable(folder, response, study.methods, key):
            reused += 1
            flow.say(f"  {label} {response}: reused, training rows, methods, menu and fitting code unchanged")
        else:
            fresh.append((folder, label, response, X, y, key))

    # start the largest fits first, so that no worker is left with one at the end
    fresh.sort(key=lambda task: -len(task[4]))
    flow.say(f"  fitting {len(fresh)} of {len(tasks)} responses with {', '.join(study.methods)}, "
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
        flow.say(f"  [{number}/{len(fresh)}] {label} {response}: chose {choice['winner']} "
                 f"(CV score {scores}), {winner['describe']}, {len(X)} points, {seconds:.1f} s")
    flow.say(f"  fitting took {time.perf_counter() - start:.1f} s on {study.worker_count} workers, "
             f"{busy:.1f} s of work; {len(fresh)} fitted, {reused} reused")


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


def fit_key(X, y, methods, seed, menu, kind, settings=None, package=PACKAGE):
    """Digest of everything a fit depends on: training rows, methods, seed, menu, settings, fitting code,
    libraries and the Python version."""
    X = np.ascontiguousarray(X, dtype=float)
    y = np.ascontiguousarray(y, dtype=float)
    if X.ndim != 2 or y.shape != (X.shape[0],):
        raise FlowError(f"training rows of shape {X.shape} do not match {y.shape} responses")
    digest = hashlib.sha256()
    digest.update(repr(X.shape).encode())
    digest.update(X.tobytes())
    digest.update(y.tobytes())
    record = {"methods": list(methods), "seed": int(seed), "menu": menu, "kind": kind, "settings": settings,
              "libraries": {name: metadata.version(name) for name in FIT_LIBRARIES},
              "python": f"{platform.python_implementation()} {platform.python_version()}"}
    digest.update(json.dumps(record, sort_keys=True, default=str).encode())
    for name in FIT_SOURCES:
        digest.update(name.encode())
        digest.update((Path(package) / name).read_bytes())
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
