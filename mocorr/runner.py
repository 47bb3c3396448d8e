# Batch ngspice runs, rejection, reruns and the result cache

import hashlib
import json
import os
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from joblib import Parallel, delayed

from . import decks
from .progress import reporter

BATCH_SIZE = 20


class RunError(Exception):
    pass


@dataclass
class Job:
    """Samples of one table, with the deck fields they share."""
    kind: str
    fields: dict
    netlist: Path
    samples: list


@dataclass
class Failure:
    index: int
    reason: str
    log_tail: str


def environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["PDK"] = "ihp-sg13g2"
    return env


def deck_text(job, samples):
    fields = dict(job.fields)
    fields["netlist"] = job.netlist.name
    fields["samples"] = "\n\n".join(sample.control() for sample in samples)
    return decks.render(job.kind, fields)


def run_deck(text, folder, kit, netlist):
    """Run one deck in its own folder with the kit's .spiceinit beside it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist, folder / netlist.name)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(),
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    return log


class Cache:
    """Accepted sample results, keyed by the deck and everything it reads."""

    def __init__(self, folder, inputs_digest):
        self.folder = Path(folder)
        self.inputs_digest = inputs_digest
        self.misses = 0

    def key(self, job, sample):
        digest = hashlib.sha256()
        digest.update(self.inputs_digest.encode())
        digest.update(job.netlist.read_bytes())
        # key on the sample's deck alone, so that renumbering a table keeps its results
        digest.update(deck_text(job, [replace(sample, index=0)]).encode())
        return digest.hexdigest()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            self.misses += 1
            return None
        return json.loads(path.read_text())

    def put(self, key, values):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(values, sort_keys=True))
        temporary.replace(path)


def run_batch(job, samples, folder, kit):
    """Run samples in one deck; rerun each rejected one alone, once."""
    log = run_deck(deck_text(job, samples), folder, kit, job.netlist)
    outcomes = decks.parse_output(log, samples)
    accepted, failures = {}, []
    for sample, outcome in zip(samples, outcomes):
        if outcome.accepted:
            accepted[sample.index] = outcome.values
            continue
        alone = Path(folder) / f"rerun-{sample.index}"
        rerun_log = run_deck(deck_text(job, [sample]), alone, kit, job.netlist)
        second = decks.parse_output(rerun_log, [sample])[0]
        if second.accepted:
            accepted[sample.index] = second.values
        else:
            # keep the simulator's own complaint ahead of the measurement errors that follow it
            lines = rerun_log.splitlines()
            first = [line for line in lines if "too small" in line.lower() or "abort" in line.lower()]
            rest = [line for line in lines if "rror" in line and line not in first]
            tail = "\n".join(first + rest)[:600]
            failures.append(Failure(sample.index, f"{outcome.reason}; rerun alone: {second.reason}", tail))
    return accepted, failures


def run_job(job, folder, kit, cache, workers=1, progress=None, batch_size=BATCH_SIZE):
    """Run every sample of a job that the cache does not hold; return values and failures."""
    results, missing = {}, []
    keys = {}
    for sample in job.samples:
        keys[sample.index] = cache.key(job, sample)
        hit = cache.get(keys[sample.index])
        if hit is None:
            missing.append(sample)
        else:
            results[sample.index] = hit
    batches = [missing[start:start + batch_size] for start in range(0, len(missing), batch_size)]
    failures = []
    if not batches and progress:
        progress(0, 0)
    if batches:
        runs = Parallel(n_jobs=workers, backend="loky", return_as="generator")(
            delayed(run_batch)(job, batch, Path(folder) / f"batch-{number:03d}", kit)
            for number, batch in enumerate(batches))
        done = 0
        for accepted, failed in runs:
            for index, values in accepted.items():
                cache.put(keys[index], values)
                results[index] = values
            failures.extend(failed)
            done += len(accepted) + len(failed)
            if progress:
                progress(done, len(missing))
    return results, failures


# keep the old name for callers
print_progress = reporter
