# Pin capacitance by state

import copy
import re
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mocorr import catalogue, decks, runner, study
from mocorr import kit as kitmod
from mocorr.capacitance import (CapacitanceError, Row, acting_states, every_state, measure_states, spread,
                                state_table, summarise)
from mocorr.flow import Flow
from mocorr.stages import write as write_stage

AC_DECK = Path(__file__).parent / "cases" / "check_pin_cap_ac.sp"
PAIR = Path(__file__).parent / "cases" / "check_cap_pair.sp"
FLOP = "sg13g2_dfrbp_1"
NAND = "sg13g2_nand2_1"
CEILING_FF = 10.0

# Small-signal sweep frequency, far below every cell time constant
AC_FREQUENCY = 1e6

# Both decks count the charge that the pin's source delivers between the same two settled states, and
# the transistor models conserve charge, so a 100 ps ramp and a quasi-static sweep must give the same
# charge. What remains is the transient's integration error (reltol 1e-4), gate leakage over the 2 ns
# window and the sweep's quadrature error, which the test holds to 0.1 %. A 1 % tolerance leaves room
# for these and still fails a factor of 2. The argument needs every internal node to settle within the
# window, which a node left floating by an off transistor does not.
AC_TOLERANCE = 0.01
QUADRATURE_TOLERANCE = 0.001

CONDITIONS = ((1.2, 25.0), (1.13, 47.0))


@pytest.fixture(scope="module")
def kit():
    return kitmod.find_kit()


@pytest.fixture(scope="module")
def nand(kit):
    return catalogue.describe(kit, NAND)


@pytest.fixture(scope="module")
def flop(kit):
    return catalogue.describe(kit, FLOP)


@pytest.fixture(scope="module")
def build(kit, tmp_path_factory):
    """Build folder and cache shared by the kit-cell runs, so a state measured twice runs once."""
    folder = tmp_path_factory.mktemp("build")
    for name in (NAND, FLOP):
        kitmod.prepare_netlist(kit, name, folder / "netlists")
    return folder, runner.Cache(folder / "cache", "check")


def agrees(value, reference, tolerance=AC_TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


# Acting states

def test_acting_nand2(nand):
    print("sg13g2_nand2_1 pin A acts only with B high")
    assert acting_states(nand, "A") == [{"B": 1}]
    assert acting_states(nand, "B") == [{"A": 1}]


def test_acting_flop_data_and_clock(flop):
    print("sg13g2_dfrbp_1 D and CLK act with RESET_B high, the other pin at both levels")
    assert acting_states(flop, "D") == [{"CLK": 0, "RESET_B": 1}, {"CLK": 1, "RESET_B": 1}]
    assert acting_states(flop, "CLK") == [{"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}]


def test_acting_flop_reset(flop):
    print("sg13g2_dfrbp_1 RESET_B acts in all four states of CLK and D")
    assert acting_states(flop, "RESET_B") == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1},
                                              {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]


def test_acting_active_high_clear(flop):
    print("an active-high clear is inactive low")
    cell = copy.deepcopy(flop)
    cell.skeleton.ff["attributes"]["clear"] = "RESET_B"
    assert acting_states(cell, "D") == [{"CLK": 0, "RESET_B": 0}, {"CLK": 1, "RESET_B": 0}]


def test_acting_no_controls(flop):
    print("a flip-flop without clear or preset acts in every state")
    cell = copy.deepcopy(flop)
    del cell.skeleton.ff["attributes"]["clear"]
    assert acting_states(cell, "D") == [{"CLK": 0, "RESET_B": 0}, {"CLK": 0, "RESET_B": 1},
                                        {"CLK": 1, "RESET_B": 0}, {"CLK": 1, "RESET_B": 1}]


def test_acting_clear_and_preset(flop):
    print("with a clear and a preset, both must be inactive")
    cell = copy.deepcopy(flop)
    cell.skeleton.ff["attributes"]["preset"] = "!CLK"
    assert acting_states(cell, "D") == [{"CLK": 1, "RESET_B": 1}]
    assert acting_states(cell, "CLK") == [{"D": 0, "RESET_B": 0}, {"D": 0, "RESET_B": 1},
                                          {"D": 1, "RESET_B": 0}, {"D": 1, "RESET_B": 1}]


@pytest.mark.parametrize("pin", ["Y", "NOPIN", ""])
def test_acting_not_an_input(nand, pin):
    print(f"checking that pin {pin!r} of sg13g2_nand2_1 fails")
    with pytest.raises(CapacitanceError, match="is not an input pin"):
        acting_states(nand, pin)


def test_acting_flop_output(flop):
    print("checking that output Q of sg13g2_dfrbp_1 fails")
    with pytest.raises(CapacitanceError, match="Q is not an input pin"):
        acting_states(flop, "Q")


@pytest.mark.parametrize("function", ["!(A*", "A % B", "", "!(A*C)"])
def test_acting_garbled_function(nand, function):
    print(f"checking that the output function {function!r} fails")
    cell = copy.deepcopy(nand)
    next(pin for pin in cell.skeleton.pins if pin.name == "Y").function = function
    with pytest.raises(CapacitanceError, match="sg13g2_nand2_1: output Y"):
        acting_states(cell, "A")


@pytest.mark.parametrize("clear, message", [("!(RESET_B", "can't be read"),
                                            ("!RESET", "RESET, which is not an input"),
                                            ("RESET_B*!RESET_B+1", "no level of RESET_B")])
def test_acting_garbled_clear(flop, clear, message):
    print(f"checking that the clear {clear!r} fails")
    cell = copy.deepcopy(flop)
    cell.skeleton.ff["attributes"]["clear"] = clear
    with pytest.raises(CapacitanceError, match=message):
        acting_states(cell, "D")


def test_acting_nowhere(nand):
    print("checking that a pin which toggles no output fails")
    cell = copy.deepcopy(nand)
    next(pin for pin in cell.skeleton.pins if pin.name == "Y").function = "!B"
    with pytest.raises(CapacitanceError, match="pin A toggles no output"):
        acting_states(cell, "A")


# Summary over acting states

LOW, HIGH = {"B": 0}, {"B": 1}
STATES = every_state(["CLK", "RESET_B"])


def test_summary_unequal_both_orders():
    print("checking least and greatest do not depend on the row or acting order")
    rows = [Row(STATES[0], 1.0, 2.0), Row(STATES[1], 1.5, 1.0)]
    forward = summarise(rows, STATES[:2])
    backward = summarise(rows[::-1], STATES[1::-1])
    for summary in (forward, backward):
        assert summary.rise_range == (1.0, 1.5)
        assert summary.fall_range == (1.0, 2.0)
    assert forward == backward


def test_summary_hand_mean():
    print("checking the means over two acting states, leaving a third state out")
    rows = [Row(STATES[0], 1.0, 3.0), Row(STATES[1], 2.0, 5.0), Row(STATES[2], 100.0, 100.0)]
    summary = summarise(rows, [STATES[0], STATES[1]])
    # rise (1 + 2) / 2 = 1.5, fall (3 + 5) / 2 = 4, capacitance (1.5 + 4) / 2 = 2.75
    assert summary.rise == pytest.approx(1.5)
    assert summary.fall == pytest.approx(4.0)
    assert summary.capacitance == pytest.approx(2.75)
    assert summary.rise_range == (1.0, 2.0)
    assert summary.fall_range == (3.0, 5.0)


def test_summary_single_state():
    print("checking one acting state gives no range")
    summary = summarise([Row(LOW, 2.0, 2.2), Row(HIGH, 3.0, 3.4)], [HIGH])
    assert summary.rise_range is None and summary.fall_range is None
    assert summary.capacitance == pytest.approx(3.2)


def test_summary_six_digits():
    print("checking a spread within six digits is no range, and one just past it is")
    assert spread([1.0, 1.0000004]) is None
    assert spread([1.0000004, 1.0]) is None
    assert spread([1.0, 1.000006]) == (1.0, 1.000006)
    assert spread([1.000006, 1.0]) == (1.0, 1.000006)
    summary = summarise([Row(LOW, 2.0, 2.0), Row(HIGH, 2.0000004, 2.00001)], [LOW, HIGH])
    assert summary.rise_range is None
    assert summary.fall_range == (2.0, 2.00001)


def test_summary_empty_acting():
    print("checking an empty acting list fails")
    with pytest.raises(CapacitanceError, match="no acting state"):
        summarise([Row(LOW, 2.0, 2.0)], [])


def test_summary_missing_state():
    print("checking an acting state without a row fails")
    with pytest.raises(CapacitanceError, match="B=1 has no measured row"):
        summarise([Row(LOW, 2.0, 2.0)], [LOW, HIGH])


def test_summary_repeated_state():
    print("checking a state listed or measured twice fails")
    with pytest.raises(CapacitanceError, match="listed twice"):
        summarise([Row(LOW, 2.0, 2.0)], [LOW, LOW])
    with pytest.raises(CapacitanceError, match="measured twice"):
        summarise([Row(LOW, 2.0, 2.0), Row(LOW, 2.1, 2.1)], [LOW])


def test_state_table():
    print("checking the state table marks acting states")
    text = state_table(FLOP, "D", [Row(STATES[0], 0.9, 1.0), Row(STATES[1], 1.7, 1.71)], [STATES[1]])
    print(text)
    lines = text.splitlines()
    assert lines[2] == "| CLK | RESET_B | rise (fF) | fall (fF) | acts |"
    assert lines[4] == "| 0 | 0 | 0.9 | 1 | no |"
    assert lines[5] == "| 0 | 1 | 1.7 | 1.71 | yes |"
    with pytest.raises(CapacitanceError, match="no measured row"):
        state_table(FLOP, "D", [Row(STATES[0], 0.9, 1.0)], [STATES[1]])


# Measurement errors

def test_measure_bad_states(kit, nand, tmp_path):
    print("checking states that miss, add or garble a pin fail before any run")
    cache = runner.Cache(tmp_path / "cache", "check")
    for states, message in (([{}], "does not set exactly B"), ([{"B": 1, "C": 0}], "does not set exactly B"),
                            ([{"B": 2}], "other than 0 or 1"), ([HIGH, HIGH], "given twice"),
                            ([], "no state")):
        with pytest.raises(CapacitanceError, match=message):
            measure_states(kit, cache, tmp_path, nand, "A", "tt", 1.2, 25.0, states)
    with pytest.raises(CapacitanceError, match="not an input pin"):
        measure_states(kit, cache, tmp_path, nand, "Y", "tt", 1.2, 25.0, [HIGH])


def test_measure_missing_netlist(kit, nand, tmp_path):
    print("checking a missing cell netlist fails by name")
    cache = runner.Cache(tmp_path / "cache", "check")
    with pytest.raises(CapacitanceError, match="sg13g2_nand2_1.sp"):
        measure_states(kit, cache, tmp_path, nand, "A", "tt", 1.2, 25.0, [HIGH])


def test_measure_failed_run(kit, nand, tmp_path):
    print("checking a run that ngspice can't finish fails with its reason")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / f"{NAND}.sp").write_text(
        f".subckt {NAND} Y A B VDD VSS\nXN0 Y A VSS VSS nomodel w=1u l=130n\n.ends\n")
    cache = runner.Cache(tmp_path / "cache", "check")
    with pytest.raises(CapacitanceError, match=r"B=1: capacitance run failed: no result line"):
        measure_states(kit, cache, tmp_path, nand, "A", "tt", 1.2, 25.0, [HIGH])
    assert not list((tmp_path / "cache").rglob("*.json")), "a failed run left a cache entry"


def test_measure_shares_flow_cache(kit, tmp_path):
    print("two plain capacitors: the flow's pin capacitance stage, then measure_states on its cache")
    (tmp_path / "netlists").mkdir()
    shutil.copy(PAIR, tmp_path / "netlists" / PAIR.name)
    # describe Y as A and B, so that each pin acts with the other high
    cell = SimpleNamespace(name="check_cap_pair", inputs=["A", "B"], ports=["Y", "A", "B", "VDD", "VSS"],
                           skeleton=SimpleNamespace(ff=None, pins=[
                               SimpleNamespace(name="A", direction="input", function=None),
                               SimpleNamespace(name="B", direction="input", function=None),
                               SimpleNamespace(name="Y", direction="output", function="A*B")]))
    condition = SimpleNamespace(name="tt_1p20V_25C", process="tt", vdd=1.2, temp=25.0)
    cache = runner.Cache(tmp_path / "cache", "check")
    measured, _ = write_stage.pin_capacitance(Flow(study.load("ci"), tmp_path, kit), cell, condition, cache)

    # clear the run folders, so that any run measure_states makes shows
    shutil.rmtree(tmp_path / "runs")
    for pin, expected in (("A", 5.0), ("B", 2.0)):
        rows = measure_states(kit, cache, tmp_path, cell, pin, "tt", 1.2, 25.0,
                              every_state([name for name in cell.inputs if name != pin]))
        summary = summarise(rows, acting_states(cell, pin))
        print(f"  {pin}: rise {summary.rise:.5g} fF, fall {summary.fall:.5g} fF")
        assert (summary.rise, summary.fall) == pytest.approx((measured[pin].rise, measured[pin].fall), rel=1e-12)
        assert agrees(summary.rise, expected) and agrees(summary.fall, expected)
    assert not (tmp_path / "runs").exists(), "measure_states ran what the flow had cached"


# Second simulation: small-signal sweep against charge over swing

def read_sweep(log, supply, temp, steps):
    """Bias points and capacitance in F of the sweep; a short, garbled or warm sweep is an error."""
    used = re.findall(r"^CHECK tused=(\S+)", log, re.M)
    if len(used) != 1 or abs(float(used[0]) - temp) > 1e-3:
        raise ValueError(f"the sweep ran at {used} C, not {temp} C")
    points = re.findall(r"^CHECK bias=(\S*) cap=(\S*)", log, re.M)
    if len(points) != steps + 1:
        raise ValueError(f"the sweep gave {len(points)} points, not {steps + 1}")
    try:
        bias, cap = np.array(points, dtype=float).T
    except ValueError as error:
        raise ValueError(f"the sweep holds a garbled point: {error}") from error
    if abs(bias[0]) > 1e-9 or abs(bias[-1] - supply) > 1e-6 or np.any(np.diff(bias) <= 0):
        raise ValueError(f"the sweep runs from {bias[0]} V to {bias[-1]} V, not 0 V to {supply} V in order")
    return bias, cap


def charge_over_swing_ff(bias, cap, supply):
    """Trapezoid integral of capacitance over bias, divided by the swing."""
    charge = np.sum((cap[1:] + cap[:-1]) / 2 * np.diff(bias))
    return float(charge / supply * 1e15)


SWEEP_LOG = "CHECK tused=25\nCHECK bias=0 cap=2E-15\nCHECK bias=0.6 cap=4E-15\nCHECK bias=1.2 cap=2E-15\n"


def test_sweep_hand_integral():
    print("checking the trapezoid integral on three points")
    bias, cap = read_sweep(SWEEP_LOG, 1.2, 25.0, 2)
    # 0.6 * (2 + 4) / 2 + 0.6 * (4 + 2) / 2 = 3.6 fF V, over 1.2 V = 3 fF
    assert charge_over_swing_ff(bias, cap, 1.2) == pytest.approx(3.0)


@pytest.mark.parametrize("log, message", [
    (SWEEP_LOG.replace("tused=25", "tused=27"), "not 25.0 C"),
    (SWEEP_LOG.replace("CHECK bias=0.6 cap=4E-15\n", ""), "2 points, not 3"),
    (SWEEP_LOG.replace("cap=4E-15", "cap="), "garbled point"),
    (SWEEP_LOG.replace("bias=1.2", "bias=1.1"), "not 0 V to 1.2 V"),
    (SWEEP_LOG.replace("bias=0.6", "bias=1.3"), "not 0 V to 1.2 V"),
])
def test_sweep_bad_log(log, message):
    print(f"checking a bad sweep log fails ({message})")
    with pytest.raises(ValueError, match=re.escape(message)):
        read_sweep(log, 1.2, 25.0, 2)


def test_tolerance_limits():
    print("checking 1 % agreement just inside and just outside, in both orders, and a factor of 2")
    assert agrees(100.99, 100.0) and agrees(100.0, 100.99)
    assert not agrees(101.01, 100.0) and not agrees(100.0, 101.02)
    assert agrees(99.01, 100.0) and not agrees(98.99, 100.0)
    assert not agrees(200.0, 100.0) and not agrees(100.0, 200.0)


def source_lines(state):
    return "\n".join(f"V{pin} {pin} 0 {{vdd}}" if level else f"V{pin} {pin} 0 0"
                     for pin, level in state.items())


# Cell, pin, state compared, a state whose figures must stand apart from it, and bias steps. The
# flip-flop with reset asserted takes fewer steps, because every one of its operating points needs gmin
# stepping and its capacitance has no sharp peak.
FLOATING = ("with RESET_B low, the node between D's NMOS and the off RESET_B NMOS charges only below "
            "threshold and has not settled by the end of the rising window, so the rising charge falls "
            "about 8 % short of the quasi-static one")
SECOND = [
    pytest.param(NAND, "A", {"B": 1}, {"B": 0}, 240, id="nand2-A-B1"),
    pytest.param(FLOP, "D", {"CLK": 0, "RESET_B": 1}, {"CLK": 0, "RESET_B": 0}, 240, id="dfrbp-D-RESET_B1"),
    pytest.param(FLOP, "D", {"CLK": 0, "RESET_B": 0}, None, 48, id="dfrbp-D-RESET_B0",
                 marks=pytest.mark.xfail(strict=True, reason=FLOATING)),
]


@pytest.mark.parametrize("name, pin, state, other, steps", SECOND)
def test_small_signal_against_charge(kit, build, name, pin, state, other, steps, tmp_path):
    vdd, temp = 1.2, 25.0
    cell = catalogue.describe(kit, name)
    label = ", ".join(f"{key}={level}" for key, level in state.items())
    print(f"{name} pin {pin} with {label} at {vdd} V, {temp} C, tt: small-signal sweep against "
          f"charge over swing")
    folder, cache = build
    netlist = folder / "netlists" / f"{name}.sp"
    outputs = [p.name for p in cell.skeleton.pins if p.direction == "output"]

    # sweep the bias with the independent deck
    text = decks.render(str(AC_DECK), {
        "netlist": netlist.name, "supply": f"{vdd:g}", "temp": f"{temp:g}", "input": pin,
        "sides": source_lines(state), "loads": "\n".join(f"C{output} {output} 0 1f" for output in outputs),
        "ports": " ".join(cell.ports), "cell": name, "steps": steps, "frequency": f"{AC_FREQUENCY:g}"})
    log = runner.run_deck(text, tmp_path / "sweep", kit, netlist)
    bias, cap = read_sweep(log, vdd, temp, steps)
    sweep = charge_over_swing_ff(bias, cap, vdd)
    coarse = charge_over_swing_ff(bias[::2], cap[::2], vdd)
    print(f"  sweep: {sweep:.5g} fF over {steps + 1} points, {coarse:.5g} fF over half of them; "
          f"peak {cap.max() * 1e15:.4g} fF at {bias[cap.argmax()]:.3g} V")
    assert agrees(coarse, sweep, QUADRATURE_TOLERANCE), "the sweep is too coarse for its integral"

    # measure the same state, and the other one, with the flow's deck
    rows = measure_states(kit, cache, folder, cell, pin, "tt", vdd, temp, [state] + ([other] if other else []))
    _, rise, fall = rows[0]
    for edge, value in (("rise", rise), ("fall", fall)):
        print(f"  pin_cap {edge}: {value:.5g} fF, {100 * (value / sweep - 1):+.3f} % from the sweep")
    assert agrees(rise, sweep), f"rise {rise:.5g} fF is not within 1 % of the sweep's {sweep:.5g} fF"
    assert agrees(fall, sweep), f"fall {fall:.5g} fF is not within 1 % of the sweep's {sweep:.5g} fF"

    # make sure half, double or the other state would stand out
    figures = [rise / 2, rise * 2]
    if other:
        _, other_rise, other_fall = rows[1]
        print(f"  pin_cap in the other state: rise {other_rise:.4g} fF, fall {other_fall:.4g} fF")
        figures += [other_rise, other_fall]
    for value in figures:
        assert not agrees(value, sweep), f"{value:.5g} fF lies within 1 % of the sweep"


# Flip-flop by state

def range_text(pair):
    return "none" if pair is None else f"{pair[0]:.4g} to {pair[1]:.4g} fF"


def test_flop_states_report(kit, flop, build):
    start = time.time()
    folder, cache = build
    for vdd, temp in CONDITIONS:
        for pin in ("D", "CLK", "RESET_B"):
            others = [name for name in flop.inputs if name != pin]
            rows = measure_states(kit, cache, folder, flop, pin, "tt", vdd, temp, every_state(others),
                                  workers=2)
            acting = acting_states(flop, pin)
            summary = summarise(rows, acting)
            every = summarise(rows, [row.state for row in rows])
            print(f"\n{vdd:g} V, {temp:g} C, tt")
            print(state_table(FLOP, pin, rows, acting))
            print(f"  acting states: capacitance {summary.capacitance:.4g} fF, rise {summary.rise:.4g} fF, "
                  f"fall {summary.fall:.4g} fF, rise range {range_text(summary.rise_range)}, fall range "
                  f"{range_text(summary.fall_range)}")
            print(f"  every state: capacitance {every.capacitance:.4g} fF")
            assert len(rows) == 4
            for row in rows:
                assert 0 < row.rise < CEILING_FF and 0 < row.fall < CEILING_FF, row

            # D feeds a NAND with RESET_B, whose output holds while reset is asserted
            if pin == "D":
                held = summarise(rows, [row.state for row in rows if row.state["RESET_B"] == 0])
                assert held.capacitance < summary.capacitance, (
                    f"D draws no less charge with reset asserted ({held.capacitance:.4g} fF) than "
                    f"without ({summary.capacitance:.4g} fF)")
    print(f"  {time.time() - start:.1f} s")
