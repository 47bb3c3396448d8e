# Transient step limit and run cost

import resource
import time

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod

CELL = "sg13g2_dfrbp_1"
LIMIT = 0.005
BATCH = 4
THREAD_RATIO = 1.25

# Corners of the box as slew (ps), load (fF), supply (V), temperature (C)
CORNERS = {
    "fastest": (18.6, 1.0, 1.70, -50.0),
    "slowest": (2507.0, 300.0, 0.75, -50.0),
}
RESPONSES = [f"CLK-{output}.{group}" for output in ("Q", "Q_N")
             for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]


def changes(coarse, fine, limit=LIMIT):
    """Relative change of every response and whether it stays below the limit."""
    rows = []
    for response in RESPONSES:
        if response not in coarse or response not in fine:
            raise KeyError(f"response {response} is missing from a run")
        change = abs(fine[response] - coarse[response]) / abs(coarse[response])
        rows.append((response, coarse[response], fine[response], change, change < limit))
    return rows


def flop_job(tmp_path):
    kit = kitmod.find_kit()
    table = catalogue.describe(kit, CELL).tables[0]
    netlist, _ = kitmod.prepare_netlist(kit, CELL, tmp_path / "netlists")
    return kit, table, dict(table.fields, corner="tt"), netlist


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(kit, fields, netlist, samples, folder):
    """Accepted values, wall time and ngspice processor time of one batch."""
    job = runner.Job("clock_arc", fields, netlist, samples)
    start, cpu_start = time.monotonic(), child_cpu_seconds()
    accepted, failures = runner.run_batch(job, samples, folder, kit)
    seconds, cpu_seconds = time.monotonic() - start, child_cpu_seconds() - cpu_start
    assert not failures, "; ".join(f"sample {failure.index}: {failure.reason}" for failure in failures)
    return accepted, seconds, cpu_seconds


# Limit of the relative change

def test_change_limit():
    print("checking a change just under 0.5 % passes and one just over fails")
    coarse = {response: 100.0 for response in RESPONSES}
    under = dict(coarse, **{RESPONSES[0]: 100.49})
    over = dict(coarse, **{RESPONSES[0]: 100.51})
    assert all(row[4] for row in changes(coarse, under))
    assert not changes(coarse, over)[0][4]
    assert not changes(over, coarse)[0][4]
    assert all(row[4] for row in changes(under, coarse))


def test_change_missing_response():
    print("checking a missing response fails")
    coarse = {response: 100.0 for response in RESPONSES}
    fine = dict(coarse)
    del fine["CLK-Q_N.fall_transition"]
    with pytest.raises(KeyError, match="Q_N.fall_transition"):
        changes(coarse, fine)
    with pytest.raises(KeyError, match="Q_N.fall_transition"):
        changes(fine, coarse)


# Halved step limit at both corners

@pytest.mark.parametrize("corner", CORNERS)
def test_halved_step(tmp_path, corner):
    slew, load, vdd, temp = CORNERS[corner]
    kit, table, fields, netlist = flop_job(tmp_path)
    coarse = decks.clock_arc_sample(0, slew, load, vdd, temp, table.pins, share=decks.STEP_EDGE_SHARE)
    fine = decks.clock_arc_sample(0, slew, load, vdd, temp, table.pins, share=decks.STEP_EDGE_SHARE / 2)

    # halve the limit directly where the step bounds keep the halved share from doing so
    if fine.step_ps > coarse.step_ps / 2:
        print(f"{corner}: share {decks.STEP_EDGE_SHARE / 2:g} gives {fine.step_ps:.4g} ps against "
              f"{coarse.step_ps:.4g} ps at share {decks.STEP_EDGE_SHARE:g}; "
              f"halving the limit to {coarse.step_ps / 2:.4g} ps")
        fine.step_ps = coarse.step_ps / 2

    print(f"{corner} corner: slew {slew} ps, load {load} fF, {vdd} V, {temp} C")
    coarse_values, coarse_seconds, coarse_cpu = run(kit, fields, netlist, [coarse], tmp_path / "coarse")
    fine_values, fine_seconds, fine_cpu = run(kit, fields, netlist, [fine], tmp_path / "fine")
    print(f"  step limit {coarse.step_ps:.4g} ps: {coarse_seconds:.2f} s alone ({coarse_cpu:.2f} s processor)")
    print(f"  step limit {fine.step_ps:.4g} ps: {fine_seconds:.2f} s alone ({fine_cpu:.2f} s processor)")

    # compare every response
    rows = changes(coarse_values[0], fine_values[0])
    for response, first, second, change, _ in rows:
        print(f"  {response:24s} {first:10.5g} ps {second:10.5g} ps  change {100 * change:.3f} %")
    assert all(row[4] for row in rows), f"{corner}: a response moved by 0.5 % or more when the step was halved"

    # time the same sample among several in one deck
    copies = [decks.clock_arc_sample(index, slew, load, vdd, temp, table.pins) for index in range(BATCH)]
    batch_values, batch_seconds, batch_cpu = run(kit, fields, netlist, copies, tmp_path / "batch")
    print(f"  batch of {BATCH}: {batch_seconds:.2f} s, {batch_seconds / BATCH:.2f} s per sample "
          f"({batch_cpu / BATCH:.2f} s processor)")
    for index in range(BATCH):
        assert all(row[4] for row in changes(coarse_values[0], batch_values[index])), (
            f"{corner}: copy {index} in a batch differs from the same sample run alone")


# Threads of one ngspice run

def test_one_thread(tmp_path):
    slew, load, vdd, temp = CORNERS["slowest"]
    kit, table, fields, netlist = flop_job(tmp_path)
    sample = decks.clock_arc_sample(0, slew, load, vdd, temp, table.pins)
    _, seconds, cpu_seconds = run(kit, fields, netlist, [sample], tmp_path / "threads")
    print(f"one sample: {seconds:.2f} s wall, {cpu_seconds:.2f} s processor, "
          f"ratio {cpu_seconds / seconds:.2f}")
    assert cpu_seconds < THREAD_RATIO * seconds, "ngspice kept more than one core busy"
