# Sequential deck kinds against second decks

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod
from mocorr.space import QUIET
from test_second_deck import agrees, read_measures, run_check_deck

CASES = Path(__file__).parent / "cases"
TOLERANCE = 0.005

# Slowest corner of the quiet box: slew (ps), load (fF), supply (V), temperature (C)
SLOWEST = (QUIET[0].high, QUIET[1].high, QUIET[2].low, QUIET[3].low)


@dataclass
class Check:
    """A second deck, the table it checks and its point as slew (ps), load (fF), supply (V), temperature (C)."""
    cell: str
    table: str
    deck: str
    point: tuple
    pairs: dict
    levels: dict


def edge_pairs(prefix, label):
    return {f"{prefix}_rise_delay": f"{label}.cell_rise", f"{prefix}_rise_slew": f"{label}.rise_transition",
            f"{prefix}_fall_delay": f"{label}.cell_fall", f"{prefix}_fall_slew": f"{label}.fall_transition"}


# Second-deck measurements with the runner responses they check, and levels as a share of the supply
CHECKS = {
    "dfrbpq-clock": Check("sg13g2_dfrbpq_2", "sg13g2_dfrbpq_2.clock_arc.CLK", "check_dfrbpq_clock.sp",
                          (150.0, 25.0, 1.1, 40.0), edge_pairs("q", "CLK-Q"),
                          {"q_zero": 0, "q_one": 1, "q_last": 0}),
    "scan-clock": Check("sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1.clock_arc.CLK@SCE=1", "check_scan_clock.sp",
                        (220.0, 12.0, 1.3, 0.0),
                        {**edge_pairs("q", "CLK-Q@SCE=1"), **edge_pairs("qn", "CLK-Q_N@SCE=1")},
                        {"q_zero": 0, "q_one": 1, "q_last": 0, "qn_one": 1, "qn_zero": 0, "qn_last": 1}),
    "transparent": Check("sg13g2_dlhq_1", "sg13g2_dlhq_1.transparent_arc.D", "check_transparent.sp",
                         (90.0, 35.0, 1.0, 70.0), edge_pairs("q", "D-Q"),
                         {"q_zero": 0, "q_one": 1, "qf_one": 1, "qf_zero": 0}),
    "enable": Check("sg13g2_dllrq_1", "sg13g2_dllrq_1.enable_arc.GATE_N", "check_enable.sp",
                    (300.0, 8.0, 1.25, -10.0), edge_pairs("q", "GATE_N-Q"),
                    {"q_zero": 0, "q_one": 1, "q_last": 0}),
    "gate": Check("sg13g2_slgcp_1", "sg13g2_slgcp_1.gate_arc.CLK", "check_gate.sp",
                  (120.0, 40.0, 0.95, 85.0), edge_pairs("g", "CLK-GCLK"),
                  {"g_zero": 0, "g_one": 1, "g_last": 0}),
}

# Comparisons that miss, with the figures measured
MISSES = {}

# Tables whose settling is checked at the slowest corner
SETTLED = [("sg13g2_dfrbpq_2", "sg13g2_dfrbpq_2.clock_arc.CLK"),
           ("sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1.clock_arc.CLK@SCE=1"),
           ("sg13g2_dlhq_1", "sg13g2_dlhq_1.transparent_arc.D"),
           ("sg13g2_dlhq_1", "sg13g2_dlhq_1.enable_arc.GATE"),
           ("sg13g2_dllrq_1", "sg13g2_dllrq_1.transparent_arc.D"),
           ("sg13g2_dllrq_1", "sg13g2_dllrq_1.enable_arc.GATE_N"),
           ("sg13g2_slgcp_1", "sg13g2_slgcp_1.gate_arc.CLK")]



@pytest.fixture(scope="module")
def kit():
    return kitmod.find_kit()


@lru_cache(maxsize=None)
def described(kit, cell):
    return catalogue.describe(kit, cell)


def table_of(kit, cell, name):
    tables = [table for table in described(kit, cell).tables if table.name == name]
    assert len(tables) == 1, f"{cell} has no table {name}"
    return tables[0]


def run_product(kit, cell, table, point, folder, fields=None, margin_scale=1.0):
    """One sample of the product's deck through the runner; its result line is read from the batch log."""
    slew, load, vdd, temp = point
    netlist, _ = kitmod.prepare_netlist(kit, cell, folder / "netlists")
    sample = decks.SAMPLE_BUILDERS[table.kind](0, slew, load, vdd, temp, table.pins, margin_scale=margin_scale)
    job = runner.Job(table.kind, dict(fields or table.fields, corner="tt"), netlist, [sample])
    accepted, failures = runner.run_batch(job, [sample], folder / "runner", kit)
    line = result_line((folder / "runner" / "ngspice.log").read_text(), sample.index)
    return sample, accepted.get(sample.index), failures, line


def result_line(log, index):
    """Fields of one sample's result line, as text."""
    for raw in log.splitlines():
        match = decks.LINE.match(raw.strip())
        if match and int(match.group(1)) == index:
            return dict(decks.FIELD.findall(match.group(2)))
    raise ValueError(f"no result line for sample {index}")


def volts(line, name):
    try:
        return float(line[name])
    except (KeyError, ValueError) as error:
        raise ValueError(f"level {name} reads {line.get(name)!r}, not a number") from error


def difference(value, reference):
    return 100 * (value / reference - 1)


def swap_line(text, start, replacement):
    """Replace the one line of TEXT that begins with START."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"expected one line starting {start!r} in {text!r}"
    lines[found[0]] = replacement
    return "\n".join(lines)


@pytest.fixture(scope="module")
def compared(kit, tmp_path_factory):
    """Both decks of each check, run once and shared by the tests that read them."""
    done = {}

    def get(name):
        if name not in done:
            check = CHECKS[name]
            folder = tmp_path_factory.mktemp(name)
            log = run_check_deck(kit, CASES / check.deck, folder / "second", check.cell)
            second = read_measures(log, list(check.pairs))
            levels = {key: value * 1e-12 for key, value in read_measures(log, list(check.levels)).items()}
            table = table_of(kit, check.cell, check.table)
            sample, first, failures, line = run_product(kit, check.cell, table, check.point, folder / "product")
            done[name] = (second, levels, first, failures, line)
        return done[name]
    return get


# Tolerance and readers

def test_tolerance():
    print("checking 0.5 % agreement just inside and just outside, in both orders")
    assert TOLERANCE == 0.005
    assert agrees(100.49, 100.0, TOLERANCE) and agrees(100.0, 100.49, TOLERANCE)
    assert agrees(99.51, 100.0, TOLERANCE) and agrees(100.0, 99.51, TOLERANCE)
    assert not agrees(100.51, 100.0, TOLERANCE) and not agrees(100.0, 100.51, TOLERANCE)
    assert not agrees(99.49, 100.0, TOLERANCE) and not agrees(100.0, 99.49, TOLERANCE)


LINE_LOG = "MOCORR sample=3 tlast=1e-08 tused=25 q_d1= q_mid=1.2 q_end=garbled\n"


def test_result_line():
    print("checking a result line is read by sample, and a missing line, level or garbled level fails")
    line = result_line(LINE_LOG, 3)
    assert volts(line, "q_mid") == pytest.approx(1.2)
    with pytest.raises(ValueError, match="no result line for sample 4"):
        result_line(LINE_LOG, 4)
    with pytest.raises(ValueError, match="q_d1 reads '', not a number"):
        volts(line, "q_d1")
    with pytest.raises(ValueError, match="q_end reads 'garbled'"):
        volts(line, "q_end")
    with pytest.raises(ValueError, match="q_before reads None"):
        volts(line, "q_before")


def test_missing_second_deck(kit, tmp_path):
    print("checking a missing second deck is an error")
    with pytest.raises(FileNotFoundError, match="nodeck.sp is missing"):
        run_check_deck(kit, tmp_path / "nodeck.sp", tmp_path / "run", "sg13g2_dlhq_1")


@pytest.mark.parametrize("name", list(CHECKS))
def test_deck_point(name):
    check = CHECKS[name]
    slew, load, vdd, temp = check.point
    print(f"checking {check.deck} runs at {slew} ps, {load} fF, {vdd} V, {temp} C")
    text = (CASES / check.deck).read_text()
    params = dict(re.findall(r"(\w+)=([-\d.]+)p?f?", next(line for line in text.splitlines()
                                                           if line.startswith(".param"))))
    assert float(params["supply"]) == pytest.approx(vdd)
    assert float(params["edge"]) == pytest.approx(slew / 0.6, rel=1e-5)
    assert float(params["cload"]) == pytest.approx(load)
    assert re.search(rf"^\.temp {temp:g}$", text, re.M), f"{check.deck} does not set .temp {temp:g}"
    assert f".include {check.cell}.sp" in text


# Runner against the second decks

COMPARED = [pytest.param(name, measure, id=f"{name}-{measure}",
                         marks=[pytest.mark.xfail(strict=True, reason=MISSES[name, measure])]
                         if (name, measure) in MISSES else [])
            for name, check in CHECKS.items() for measure in check.pairs]


@pytest.mark.parametrize("name, measure", COMPARED)
def test_against_second_deck(compared, name, measure):
    check = CHECKS[name]
    response = check.pairs[measure]
    print(f"checking {response} of {check.table} against {measure} of {check.deck} at {check.point}")
    second, _, first, failures, _ = compared(name)
    assert not failures, failures[0].reason
    print(f"  runner {first[response]:9.6g} ps  second deck {second[measure]:9.6g} ps  "
          f"difference {difference(first[response], second[measure]):+.3f} %")
    assert agrees(first[response], second[measure], TOLERANCE), f"{response} differs by more than 0.5 %"


@pytest.mark.parametrize("name", list(CHECKS))
def test_second_deck_levels(compared, name):
    check = CHECKS[name]
    vdd = check.point[2]
    print(f"checking the stored levels of {check.deck}")
    _, levels, _, _, _ = compared(name)
    for level, share in check.levels.items():
        print(f"  {level:8s} {levels[level]:.4g} V, expected {share * vdd:.4g} V")
        assert abs(levels[level] - share * vdd) <= 0.1 * vdd, f"{level} is not at its rail"


# Latch held closed

def test_closed_latch(kit, tmp_path):
    cell = "sg13g2_dlhq_1"
    check = CHECKS["transparent"]
    vdd = check.point[2]
    table = table_of(kit, cell, "sg13g2_dlhq_1.transparent_arc.D")
    enable = table_of(kit, cell, "sg13g2_dlhq_1.enable_arc.GATE")
    pin, closed = enable.pins["enable"], enable.fields["closed"]
    print(f"checking {table.name} with {pin} held at {closed} gives no edge and a rejection with its reason")

    # hold the enable closed in place of opening it
    holds = swap_line(table.fields["holds"], f"Venable {pin} ", f"Venable {pin} 0 {closed}")
    sample, first, failures, line = run_product(kit, cell, table, check.point, tmp_path,
                                                dict(table.fields, holds=holds))
    assert first is None and len(failures) == 1
    reason = failures[0].reason
    print(f"  rejected: {reason}")
    # a closed latch keeps whatever level it holds, so either a level check or the first delay names the miss
    named = (r"(measurement q_r_d missing or failed \(''\)|"
             r"q_[rf]_(before|end) is \S+ V, not within 10 % of the rail)")
    assert re.match(named, reason), reason
    assert re.search(rf"rerun alone: {named}", reason), reason

    # check that no edge was measured and each output stayed on one rail
    for name in ("q_r_d", "q_r_s", "q_f_d", "q_f_s"):
        assert line[name] == "", f"{name} found an output edge ({line[name]})"
    for instance in ("q_r", "q_f"):
        levels = [volts(line, f"{instance}_{name}") for name in ("before", "end")]
        print(f"  output {instance} {levels} V")
        assert max(levels) - min(levels) <= 0.1 * vdd


# Scan enable

def test_scan_captures_scd(compared):
    check = CHECKS["scan-clock"]
    vdd = check.point[2]
    print(f"checking {check.table} is accepted and its levels follow SCD, not D")
    _, _, first, failures, line = compared("scan-clock")
    assert not failures, failures[0].reason
    expected = {"q_mid": vdd, "q_end": 0.0, "q_n_mid": 0.0, "q_n_end": vdd}
    for name, level in expected.items():
        print(f"  {name:8s} {volts(line, name):.4g} V, SCD gives {level:.4g} V")
        assert abs(volts(line, name) - level) <= 0.1 * vdd


@pytest.fixture(scope="module")
def scan_enable_low(kit, tmp_path_factory):
    """The SCE=1 sample with SCE held low."""
    check = CHECKS["scan-clock"]
    table = table_of(kit, check.cell, check.table)
    holds = swap_line(table.fields["holds"], "VSCE SCE ", "VSCE SCE 0 0")
    return run_product(kit, check.cell, table, check.point, tmp_path_factory.mktemp("scan-enable-low"),
                       dict(table.fields, holds=holds))


def test_scan_enable_low_follows_d(scan_enable_low):
    vdd = CHECKS["scan-clock"].point[2]
    print("checking the SCE=1 sample with SCE held low is rejected and its levels follow D")
    sample, first, failures, line = scan_enable_low
    assert first is None and len(failures) == 1
    print(f"  rejected: {failures[0].reason}")
    expected = {"q_mid": 0.0, "q_end": vdd, "q_n_mid": vdd, "q_n_end": 0.0}
    for name, level in expected.items():
        print(f"  {name:8s} {volts(line, name):.4g} V, D gives {level:.4g} V")
        assert abs(volts(line, name) - level) <= 0.1 * vdd

    # apply the sample's own level checks to the result line
    missed = [name for name, rail, supply in sample.checks if abs(volts(line, name) - rail) > 0.1 * supply]
    print(f"  level checks missed: {missed}")
    assert set(missed) == set(expected)


def test_scan_enable_low_reason(scan_enable_low):
    print("checking the SCE=1 sample with SCE held low is rejected by the level check")
    _, _, failures, _ = scan_enable_low
    assert len(failures) == 1
    reason = failures[0].reason
    print(f"  rejected: {reason}")
    assert re.match(r"q_(n_)?(mid|end) is \S+ V, not within 10 % of the rail", reason), reason


# Settling at the slowest corner

@pytest.mark.parametrize("cell, name", [pytest.param(cell, name, id=name) for cell, name in SETTLED])
def test_settling(kit, tmp_path, cell, name):
    print(f"checking {name} at {SLOWEST} with margin_scale 1 and 2")
    table = table_of(kit, cell, name)
    results = {}
    for scale in (1.0, 2.0):
        _, values, failures, _ = run_product(kit, cell, table, SLOWEST, tmp_path / f"scale-{scale:g}",
                                             margin_scale=scale)
        assert not failures, failures[0].reason
        results[scale] = values
    delays = [response for response in results[1.0] if ".cell_" in response]
    assert delays
    for response in delays:
        short, long = results[1.0][response], results[2.0][response]
        print(f"  {response:28s} margin 1 {short:9.6g} ps  margin 2 {long:9.6g} ps  "
              f"difference {difference(short, long):+.3f} %")
    for response in delays:
        assert agrees(results[1.0][response], results[2.0][response], TOLERANCE), (
            f"{response} moves by more than 0.5 % when the margin doubles")
