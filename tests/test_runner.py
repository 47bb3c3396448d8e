# Batch runner, rerun and cache checks

from pathlib import Path

import pytest

from mocorr import decks, runner
from mocorr import kit as kitmod
from mocorr.records import FlowError
from mocorr.stages.simulate import check_failure_share

ABORT_DECK = Path(__file__).parent / "cases" / "flow_abort_arc.sp"

# Sample loads in fF, the middle one above the deck's 50 fF fault threshold
LOADS = {0: 10.0, 1: 100.0, 2: 20.0}
ABORTING = 1


def ngspice_logs(folder):
    return sorted(Path(folder).rglob("ngspice.log"))


def make_job(netlist, ports, indices):
    samples = [decks.comb_arc_sample(index, 100.0, LOADS[index], 1.2, 25.0, {"input": "A", "output": "Y"},
                                     "negative_unate") for index in indices]
    fields = {"corner": "tt", "cell": "sg13g2_inv_1", "ports": " ".join(ports), "input": "A",
              "output": "Y", "sides": "* none"}
    return runner.Job(str(ABORT_DECK), fields, netlist, samples)


@pytest.fixture(scope="module")
def first_run(tmp_path_factory):
    print("running three inverter samples, one of which aborts")
    build = tmp_path_factory.mktemp("build")
    kit = kitmod.find_kit()
    netlist, ports = kitmod.prepare_netlist(kit, "sg13g2_inv_1", build / "netlists")
    job = make_job(netlist, ports, sorted(LOADS))
    cache = runner.Cache(build / "cache", "inputs-digest")
    results, failures = runner.run_job(job, build / "runs" / "first", kit, cache, workers=1)
    for failure in failures:
        print(f"  sample {failure.index} failed: {failure.reason}")
    return {"build": build, "kit": kit, "netlist": netlist, "ports": ports, "job": job, "cache": cache,
            "results": results, "failures": failures, "folder": build / "runs" / "first"}


def test_abort_rejected_and_rerun(first_run):
    print("checking that the aborting sample is rejected, rerun alone once and reported")
    folder = first_run["folder"]
    batch = folder / "batch-000"
    log = (batch / "ngspice.log").read_text()
    assert "Timestep too small" in log
    assert log.count("MOCORR sample=") == 3

    # one rerun folder, for the aborting sample only
    assert sorted(path.name for path in batch.glob("rerun-*")) == [f"rerun-{ABORTING}"]
    rerun = batch / f"rerun-{ABORTING}"
    assert "Timestep too small" in (rerun / "ngspice.log").read_text()
    assert (rerun / "deck.sp").read_text().count("* sample ") == 1
    assert len(ngspice_logs(folder)) == 2

    # reported as a failure, left out of the results
    failures = first_run["failures"]
    assert [failure.index for failure in failures] == [ABORTING]
    assert "rerun alone:" in failures[0].reason
    assert failures[0].log_tail
    assert sorted(first_run["results"]) == [0, 2]


def test_good_samples_measured(first_run):
    print("checking that the good samples carry all four responses")
    results = first_run["results"]
    for index in (0, 2):
        assert set(results[index]) == {"A-Y.cell_fall", "A-Y.fall_transition", "A-Y.cell_rise",
                                       "A-Y.rise_transition"}
        assert all(value > 0 for value in results[index].values())
    assert results[2]["A-Y.cell_fall"] > results[0]["A-Y.cell_fall"]


def test_failure_log_names_abort(first_run):
    print("checking that the failure's log tail names the aborted transient")
    assert "Timestep too small" in first_run["failures"][0].log_tail


def test_cache_holds_good_samples_only(first_run):
    print("checking that only the accepted samples reach the cache")
    cache, job = first_run["cache"], first_run["job"]
    assert len(list(cache.folder.rglob("*.json"))) == 2
    assert not list(cache.folder.rglob("*.tmp"))
    for sample in job.samples:
        hit = cache.get(cache.key(job, sample))
        if sample.index == ABORTING:
            assert hit is None
        else:
            assert hit == pytest.approx(first_run["results"][sample.index])


def test_cache_key_follows_inputs(first_run):
    print("checking that the cache key changes with the sample, the deck fields and the inputs digest")
    cache, job = first_run["cache"], first_run["job"]
    key = cache.key(job, job.samples[0])
    assert key == cache.key(job, job.samples[0])
    assert key != cache.key(job, job.samples[2])
    other_corner = runner.Job(job.kind, {**job.fields, "corner": "ss"}, job.netlist, job.samples)
    assert key != cache.key(other_corner, job.samples[0])
    assert key != runner.Cache(cache.folder, "other-digest").key(job, job.samples[0])


def test_second_run_uses_cache(first_run):
    print("running the same job again: only the aborting sample reaches ngspice")
    folder = first_run["build"] / "runs" / "second"
    results, failures = runner.run_job(first_run["job"], folder, first_run["kit"], first_run["cache"], workers=1)
    assert results == first_run["results"]
    assert [failure.index for failure in failures] == [ABORTING]
    deck = (folder / "batch-000" / "deck.sp").read_text()
    assert deck.count("* sample ") == 1 and f"* sample {ABORTING}\n" in deck
    assert len(ngspice_logs(folder)) == 2
    assert not (folder / "batch-001").exists()


def test_cached_job_runs_nothing(first_run):
    print("running only the good samples again: no ngspice run at all, and one report of nothing to run")
    folder = first_run["build"] / "runs" / "third"
    job = make_job(first_run["netlist"], first_run["ports"], [0, 2])
    seen = []
    results, failures = runner.run_job(job, folder, first_run["kit"], first_run["cache"], workers=1,
                                       progress=lambda done, total: seen.append((done, total)))
    assert results == {index: first_run["results"][index] for index in (0, 2)}
    assert failures == []
    assert not folder.exists()
    assert seen == [(0, 0)]


def test_missing_netlist(first_run, tmp_path):
    print("checking that a job whose netlist is missing fails before any run")
    job = make_job(tmp_path / "absent.sp", first_run["ports"], [0])
    with pytest.raises(FileNotFoundError):
        runner.run_job(job, tmp_path / "runs", first_run["kit"], first_run["cache"], workers=1)


# Failure share of one group

@pytest.mark.parametrize("failed, total", [(2, 100), (0, 100), (0, 0), (1, 50)])
def test_failure_share_passes(failed, total):
    print(f"{failed} of {total} failed samples pass")
    check_failure_share("cell.comb_arc.A", "spread", failed, total)


@pytest.mark.parametrize("failed, total", [(3, 100), (2, 99), (1, 1)])
def test_failure_share_fails(failed, total):
    print(f"checking that {failed} of {total} failed samples stop the study")
    with pytest.raises(FlowError, match=f"cell.comb_arc.A: {failed} of {total} spread samples failed"):
        check_failure_share("cell.comb_arc.A", "spread", failed, total)


@pytest.mark.parametrize("size, batches", [(1, [1, 1, 1]), (2, [2, 1]), (3, [3]), (20, [3])])
def test_batch_size_of_a_job(first_run, tmp_path, monkeypatch, size, batches):
    print(f"checking three uncached samples in batches of at most {size}")
    seen = []

    def record(job, samples, folder, kit):
        seen.append(len(samples))
        return {sample.index: {"A-Y.cell_rise": 1.0} for sample in samples}, []
    monkeypatch.setattr(runner, "run_batch", record)
    cache = runner.Cache(tmp_path / "cache", "batch-digest")
    runner.run_job(first_run["job"], tmp_path / "runs", first_run["kit"], cache, workers=1, batch_size=size)
    assert seen == batches


# Several jobs on one pool

class DictCache:
    """A cache in memory, keyed by job kind and sample index."""

    def __init__(self, held=()):
        self.held = {key: {"delay": 1.0} for key in held}
        self.put_keys = []

    def key(self, job, sample):
        return f"{job.kind}:{sample.index}"

    def get(self, key):
        return self.held.get(key)

    def put(self, key, values):
        self.put_keys.append(key)
        self.held[key] = values


def test_run_jobs_keeps_each_job_apart(monkeypatch, tmp_path):
    print("checking that jobs on one pool get their own values, failures and batch folders, and that cached "
          "samples do not run")
    batches = []

    # accept every sample but index 2 of the second job
    def fake_batch(job, samples, folder, kit):
        batches.append((job.kind, [sample.index for sample in samples], Path(folder).relative_to(tmp_path)))
        accepted = {sample.index: {"delay": float(sample.index)} for sample in samples
                    if not (job.kind == "second" and sample.index == 2)}
        failed = [runner.Failure(2, "stand-in failure", "")] if job.kind == "second" and 2 in \
            [sample.index for sample in samples] else []
        return accepted, failed
    monkeypatch.setattr(runner, "run_batch", fake_batch)
    first = runner.Job("first", {}, Path("a.sp"), [decks.SampleDeck(index, {}, 25.0, 1000.0, 1.0) for index in range(3)])
    second = runner.Job("second", {}, Path("b.sp"), [decks.SampleDeck(index, {}, 25.0, 1000.0, 1.0) for index in range(4)])
    cache = DictCache(held=["first:0"])
    seen = []
    outcomes = runner.run_jobs([(first, tmp_path / "one"), (second, tmp_path / "two")], None, cache, 1,
                               lambda done, total: seen.append((done, total)))
    print(f"  batches {batches}, progress {seen}")
    assert batches == [("first", [1, 2], Path("one/batch-000")), ("second", [0, 1, 2, 3], Path("two/batch-000"))]
    assert outcomes[0] == ({0: {"delay": 1.0}, 1: {"delay": 1.0}, 2: {"delay": 2.0}}, [])
    assert set(outcomes[1][0]) == {0, 1, 3} and [failure.index for failure in outcomes[1][1]] == [2]
    assert "second:2" not in cache.put_keys and len(cache.put_keys) == 5
    assert seen[-1] == (6, 6)
