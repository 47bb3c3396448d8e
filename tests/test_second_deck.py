# Clock-to-output figures against a second deck

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod

CELL = "sg13g2_dfrbp_1"
DECK = Path(__file__).parent / "cases" / "check_clock_to_q.sp"
TOLERANCE = 0.01

# Point of the second deck as slew (ps), load (fF), supply (V), temperature (C)
POINT = (100.0, 20.0, 1.2, 25.0)

# Second-deck measurement and the runner response it checks
PAIRS = {
    "q_rise_delay": "CLK-Q.cell_rise",
    "q_rise_slew": "CLK-Q.rise_transition",
    "q_fall_delay": "CLK-Q.cell_fall",
    "q_fall_slew": "CLK-Q.fall_transition",
    "qn_rise_delay": "CLK-Q_N.cell_rise",
    "qn_rise_slew": "CLK-Q_N.rise_transition",
    "qn_fall_delay": "CLK-Q_N.cell_fall",
    "qn_fall_slew": "CLK-Q_N.fall_transition",
}

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_measures(log, names):
    """Values in ps of the named .meas results; a failed or garbled one is an error."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"measurement {name} is missing from the ngspice log")
        try:
            values[name] = float(found[name]) * 1e12
        except ValueError as error:
            raise ValueError(f"measurement {name} reads {found[name]!r}, not a number") from error
    return values


def agrees(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


def run_check_deck(kit, deck, folder, cell=CELL):
    """Run a plain deck in FOLDER beside the cell netlist and the kit's .spiceinit."""
    if not deck.is_file():
        raise FileNotFoundError(f"second deck {deck} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    kitmod.prepare_netlist(kit, cell, folder)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    return log


# Reading the second deck's log

LOG = """\
  Measurements for Transient Analysis

q_rise_delay        =  2.625317e-10 targ=  3.345865e-09 trig=  3.083333e-09
q_rise_slew         =  8.895744e-11 targ=  3.396432e-09 trig=  3.307474e-09
"""


def test_read_measures():
    print("checking .meas lines are read in ps")
    values = read_measures(LOG, ["q_rise_delay", "q_rise_slew"])
    assert values["q_rise_delay"] == pytest.approx(262.5317)
    assert values["q_rise_slew"] == pytest.approx(88.95744)


def test_read_measures_missing():
    print("checking a failed measurement, which ngspice leaves out, is an error")
    with pytest.raises(ValueError, match="q_fall_delay is missing"):
        read_measures(LOG, ["q_rise_delay", "q_fall_delay"])


def test_read_measures_garbled():
    print("checking a garbled value is an error")
    with pytest.raises(ValueError, match="q_rise_slew reads 'failed'"):
        read_measures(LOG.replace("8.895744e-11", "failed"), ["q_rise_slew"])


def test_missing_deck(tmp_path):
    print("checking a missing second deck is an error")
    with pytest.raises(FileNotFoundError, match="nodeck.sp is missing"):
        run_check_deck(None, tmp_path / "nodeck.sp", tmp_path / "run")


def test_tolerance():
    print("checking 1 % agreement just inside and just outside, in both orders")
    assert agrees(100.99, 100.0)
    assert agrees(100.0, 100.99)
    assert not agrees(101.02, 100.0)
    assert not agrees(100.0, 101.02)


# Runner against the second deck

def test_second_deck(tmp_path):
    kit = kitmod.find_kit()
    slew, load, vdd, temp = POINT
    print(f"second deck at slew {slew} ps, load {load} fF, {vdd} V, {temp} C")
    second = read_measures(run_check_deck(kit, DECK, tmp_path / "second"), list(PAIRS))

    # run the same point through the project's deck
    table = catalogue.describe(kit, CELL).tables[0]
    netlist, _ = kitmod.prepare_netlist(kit, CELL, tmp_path / "netlists")
    sample = decks.clock_arc_sample(0, slew, load, vdd, temp, table.pins)
    job = runner.Job("clock_arc", dict(table.fields, corner="tt"), netlist, [sample])
    accepted, failures = runner.run_batch(job, [sample], tmp_path / "runner", kit)
    assert not failures, failures[0].reason
    first = accepted[0]

    # compare every pair
    for name, response in PAIRS.items():
        print(f"  {response:24s} runner {first[response]:9.5g} ps  second deck {second[name]:9.5g} ps  "
              f"difference {100 * (first[response] / second[name] - 1):+.3f} %")
    for name, response in PAIRS.items():
        assert agrees(first[response], second[name]), f"{response} differs from {name} by more than 1 %"

    # make sure a swapped edge or output would stand out
    for name in PAIRS:
        output, edge, kind = name.split("_")
        other_edge = {"rise": "fall", "fall": "rise"}[edge]
        other_output = {"q": "qn", "qn": "q"}[output]
        for swapped in (f"{output}_{other_edge}_{kind}", f"{other_output}_{edge}_{kind}"):
            assert not agrees(second[swapped], second[name]), (
                f"{swapped} and {name} lie within 1 %, so the comparison cannot tell them apart")
