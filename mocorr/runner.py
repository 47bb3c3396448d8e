# Batch ngspice runs, rejection, reruns and the result cache

import hashlib
import json
import math
import os
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

from joblib import Parallel, delayed
from joblib.externals.loky import reusable_executor

from . import decks
from .progress import reporter

BATCH_SIZE = 20
STOP_POLLS = 200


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

    # give one supply for the deck, and leave a quiet one to the template's default
    supplies = {sample.supply for sample in samples}
    if len(supplies) > 1:
        raise RunError(f"the samples of one {job.kind} deck carry {len(supplies)} different supplies")
    if supplies and supplies != {decks.QUIET_SUPPLY}:
        fields["supply"] = supplies.pop()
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


def batch_size(count, workers, largest=BATCH_SIZE):
    """Samples a batch deck, at most largest and few enough to give every worker a deck."""
    return max(1, min(largest, math.ceil(count / max(workers, 1))))


def run_jobs(jobs, kit, cache, workers=1, progress=None):
    """Run the samples that the cache lacks of several (job, folder) pairs on one pool, in batches that
    give every worker a deck; values and failures of each job, in order."""
    outcomes, missing, keys = [], [], {}
    for number, (job, _) in enumerate(jobs):
        results, lacking = {}, []
        for sample in job.samples:
            key = cache.key(job, sample)
            hit = cache.get(key)
            if hit is None:
                keys[number, sample.index] = key
                lacking.append(sample)
            else:
                results[sample.index] = hit
        outcomes.append((results, []))
        missing.append(lacking)

    # split every job's missing samples into batches of one size
    size = batch_size(sum(len(lacking) for lacking in missing), workers)
    batches = [(number, lacking[start:start + size], Path(jobs[number][1]) / f"batch-{start // size:03d}")
               for number, lacking in enumerate(missing) for start in range(0, len(lacking), size)]
    total, done = sum(len(lacking) for lacking in missing), 0
    if progress and not batches:
        progress(0, 0)
    if batches:
        runs = Parallel(n_jobs=workers, backend="loky", return_as="generator")(
            delayed(run_batch)(jobs[number][0], samples, folder, kit) for number, samples, folder in batches)
        for (number, _, _), (accepted, failed) in zip(batches, runs):
            for index, values in accepted.items():
                cache.put(keys[number, index], values)
                outcomes[number][0][index] = values
            outcomes[number][1].extend(failed)
            done += len(accepted) + len(failed)
            if progress:
                progress(done, total)
    return outcomes


def read_processes():
    """Parent and state of every process, from /proc; empty where there is no /proc."""
    processes = {}
    try:
        names = os.listdir("/proc")
    except OSError:
        return processes
    for name in names:
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as handle:
                text = handle.read()
        except OSError:
            continue

        # split after the command name, which may hold spaces and parentheses
        fields = text.rpartition(")")[2].split()
        if len(fields) > 1:
            processes[int(name)] = (int(fields[1]), fields[0])
    return processes


def send(pid, number):
    try:
        os.kill(pid, number)
    except (ProcessLookupError, PermissionError):
        pass


def halt_runs():
    """Stop the children of this process, such as the loky workers, and kill the ngspice runs below them.

    Return the stopped children for end_workers(), which continues the ones it does not end, such as
    loky's resource tracker."""
    own = os.getpid()
    level = [pid for pid, (parent, _) in read_processes().items() if parent == own]
    halted, below = list(level), []
    while level:
        # stop a whole level before reading the next, so that no worker starts another run meanwhile
        for pid in level:
            send(pid, signal.SIGSTOP)
        for poll in range(STOP_POLLS):
            processes = read_processes()
            if all(processes.get(pid, (0, "X"))[1] in "TtZX" for pid in level):
                break
            time.sleep(0.005)
        parents = set(level)
        level = [pid for pid, (parent, _) in processes.items() if parent in parents]
        below.extend(level)

    # kill the deepest first
    for pid in reversed(below):
        send(pid, signal.SIGKILL)
    return halted


def end_workers(halted=()):
    """Shut down loky's reusable executor with its workers killed, then continue the halted children left."""
    try:
        # read loky's executor directly, because get_reusable_executor() starts a new executor and a
        # resource tracker when none is running
        executor = reusable_executor._executor
        if executor is not None:
            executor.shutdown(wait=True, kill_workers=True)
    finally:
        own = os.getpid()
        processes = read_processes()
        for pid in halted:
            if pid in processes and processes[pid][0] == own:
                send(pid, signal.SIGCONT)


# keep the old name for callers
print_progress = reporter
