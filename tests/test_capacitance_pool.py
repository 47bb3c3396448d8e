# Pin capacitance runs on the worker pool

import os
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod
from mocorr.capacitance import CapacitanceError, every_state, measure_pins
from mocorr.runner import batch_size

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "check_cap_pair.sp"
RUNAWAY = CASES / "check_cap_runaway.sp"
NAND = "sg13g2_nand2_1"
VDD, TEMP = 1.454, 61.6

# Seconds a stand-in batch waits for a second worker before it gives up
MEETING_WAIT = 30.0


@pytest.fixture(scope="module")
def kit():
    return kitmod.find_kit()


def plain_cell(name, inputs):
    """A cell of plain capacitors whose one output is the AND of its inputs, so every pin acts."""
    pins = [SimpleNamespace(name=pin, direction="input", function=None) for pin in inputs]
    pins.append(SimpleNamespace(name="Y", direction="output", function="*".join(inputs)))
    return SimpleNamespace(name=name, inputs=list(inputs), ports=["Y", *inputs, "VDD", "VSS"],
                           skeleton=SimpleNamespace(ff=None, pins=pins))


def with_netlist(folder, source, name):
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / "netlists" / f"{name}.sp")


def sequential_figures(kit, netlist, cell, pin, state, folder):
    """Rise and fall in fF from the pin's own deck with literal side sources, as the write stage ran it
    before the pool: one state a job, one job after another."""
    others = [name for name in cell.inputs if name != pin]
    sides = "\n".join(f"V{name} {name} 0 {{vdd}}" if state[name] else f"V{name} {name} 0 0"
                      for name in others) or "* none"
    outputs = [p.name for p in cell.skeleton.pins if p.direction == "output"]
    fields = {"corner": "tt", "cell": cell.name, "ports": " ".join(cell.ports), "input": pin, "sides": sides,
              "loads": "\n".join(f"C{name} {name} 0 1f" for name in outputs)}
    sample = decks.pin_cap_sample(0, VDD, TEMP, pin, 100.0)
    accepted, failures = runner.run_batch(runner.Job("pin_cap", fields, netlist, [sample]), [sample], folder, kit)
    assert not failures, failures[0].reason
    return -accepted[0][f"{pin}.rise_charge"] / VDD * 1e15, accepted[0][f"{pin}.fall_charge"] / VDD * 1e15


def result_lines(folder):
    """Result lines of each batch deck's log, by deck, reruns left out."""
    return {str(log.parent.relative_to(folder)): log.read_text().count("MOCORR sample=")
            for log in sorted(Path(folder).rglob("batch-*/ngspice.log"))}


# Batch size

@pytest.mark.parametrize("count, workers, size", [
    (40, 2, 20), (41, 2, 20), (39, 2, 20), (38, 2, 19),
    (4, 2, 2), (5, 2, 3), (1, 6, 1), (0, 2, 1), (7, 1, 7), (21, 1, 20),
])
def test_batch_size(count, workers, size):
    print(f"checking {count} samples on {workers} workers go {size} a deck")
    assert batch_size(count, workers) == size


# Same figures as the sequential path

def test_pool_matches_sequential(kit, tmp_path):
    cell = catalogue.describe(kit, NAND)
    netlist, _ = kitmod.prepare_netlist(kit, NAND, tmp_path / "netlists")
    states = {pin: every_state([name for name in cell.inputs if name != pin]) for pin in cell.inputs}
    print(f"{NAND} pins {', '.join(cell.inputs)} in both states at {VDD} V, {TEMP} C: one deck a state in "
          f"turn, then batch decks on 2 workers")

    # run each state in its own deck, one after another
    start = time.time()
    sequential = {}
    for pin in cell.inputs:
        sequential[pin] = [sequential_figures(kit, netlist, cell, pin, state, tmp_path / "sequential" / f"{pin}{index}")
                           for index, state in enumerate(states[pin])]
    print(f"  sequential: {sum(map(len, states.values()))} decks in {time.time() - start:.1f} s")

    # run the same states on the pool
    start = time.time()
    cache = runner.Cache(tmp_path / "cache", "check")
    measured = measure_pins(kit, cache, tmp_path, cell, states, "tt", VDD, TEMP, 100.0, workers=2)
    decks_run = result_lines(tmp_path / "runs")
    print(f"  pool: {cache.misses} runs in {len(decks_run)} decks ({decks_run}) in {time.time() - start:.1f} s")
    assert cache.misses == 4
    assert sorted(decks_run.values()) == [2, 2], "the pool did not run two decks of two samples"

    for pin in cell.inputs:
        for (state, rise, fall), (old_rise, old_fall) in zip(measured[pin], sequential[pin]):
            print(f"  {pin} {state}: rise {rise:.6g} fF against {old_rise:.6g}, fall {fall:.6g} fF against "
                  f"{old_fall:.6g}")
            assert (rise, fall) == (old_rise, old_fall)

    # run it again from the cache
    shutil.rmtree(tmp_path / "runs")
    again = measure_pins(kit, cache, tmp_path, cell, states, "tt", VDD, TEMP, 100.0, workers=2)
    assert again == measured
    assert cache.misses == 4 and not (tmp_path / "runs").exists(), "the second pass ran what the cache held"


# More than one worker

def meeting(job, samples, folder, kit):
    """Stand-in batch run that signs in by process id and waits until a second process has signed in."""
    hall = Path(folder).parents[2] / "meeting"
    hall.mkdir(parents=True, exist_ok=True)
    (hall / str(os.getpid())).write_text("")
    deadline = time.monotonic() + MEETING_WAIT
    while len(list(hall.iterdir())) < 2 and time.monotonic() < deadline:
        time.sleep(0.05)
    pin = job.fields["input"]
    return {sample.index: {f"{pin}.rise_charge": -2e-15 * VDD, f"{pin}.fall_charge": 2e-15 * VDD}
            for sample in samples}, []


def test_pool_uses_two_workers(kit, tmp_path, monkeypatch):
    print("checking four stand-in batches on 2 workers run in two processes")
    cell = plain_cell("check_cap_pair", ["A", "B"])
    with_netlist(tmp_path, PAIR, cell.name)
    monkeypatch.setattr(runner, "run_batch", meeting)
    cache = runner.Cache(tmp_path / "cache", "check")
    states = {"A": [{"B": 0}, {"B": 1}], "B": [{"A": 0}, {"A": 1}]}
    start = time.time()
    measured = measure_pins(kit, cache, tmp_path, cell, states, "tt", VDD, TEMP, 100.0, workers=2)
    processes = sorted(path.name for path in (tmp_path / "runs" / "meeting").iterdir())
    print(f"  processes {', '.join(processes)} in {time.time() - start:.1f} s")
    assert len(processes) == 2 and str(os.getpid()) not in processes
    assert all(row.rise == pytest.approx(2.0) for rows in measured.values() for row in rows)


# Failing samples

def test_pool_reports_failure(kit, tmp_path):
    print("checking a sample that aborts inside a batch deck is reported as it is without the pool")
    cell = plain_cell("check_cap_runaway", ["A", "B", "C"])
    states = {"A": every_state(["B", "C"])}
    messages = {}
    for workers in (1, 2):
        folder = tmp_path / f"workers-{workers}"
        with_netlist(folder, RUNAWAY, cell.name)
        cache = runner.Cache(folder / "cache", "check")
        with pytest.raises(CapacitanceError) as caught:
            measure_pins(kit, cache, folder, cell, states, "tt", VDD, TEMP, 100.0, workers=workers)
        messages[workers] = str(caught.value)
        print(f"  {workers} worker{'s' if workers > 1 else ''}: {messages[workers].splitlines()[0]}")

        # keep the two good samples and nothing of the failed ones
        assert len(list((folder / "cache").rglob("*.json"))) == 2, "a failed sample left a cache entry"
    assert messages[1] == messages[2]
    assert "B=0, C=1: capacitance run failed: transient ended at" in messages[2]
    assert "rerun alone: transient ended at" in messages[2] and "Timestep too small" in messages[2]
    decks_run = result_lines(tmp_path / "workers-2" / "runs")
    print(f"  result lines by deck on 2 workers: {decks_run}")
    assert sorted(decks_run.values()) == [2, 2]
    reruns = sorted(path.name for path in (tmp_path / "workers-2" / "runs").rglob("rerun-*"))
    assert reruns == ["rerun-1", "rerun-3"]


def test_bad_pin_runs_nothing(kit, tmp_path):
    print("checking a garbled pin after a good one fails before any run")
    cell = plain_cell("check_cap_pair", ["A", "B"])
    with_netlist(tmp_path, PAIR, cell.name)
    cache = runner.Cache(tmp_path / "cache", "check")
    with pytest.raises(CapacitanceError, match="Y is not an input pin"):
        measure_pins(kit, cache, tmp_path, cell, {"A": [{"B": 1}], "Y": [{"A": 1, "B": 1}]}, "tt", VDD, TEMP,
                     100.0, workers=2)
    with pytest.raises(CapacitanceError, match="does not set exactly A"):
        measure_pins(kit, cache, tmp_path, cell, {"A": [{"B": 1}], "B": [{"C": 1}]}, "tt", VDD, TEMP,
                     100.0, workers=2)
    assert not (tmp_path / "runs").exists()
