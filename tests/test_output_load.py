# Clock to Q with Q_N unloaded, against a second deck

import re
from pathlib import Path

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod
from mocorr.liberty import OPEN_OUTPUT_SHIFT_PCT
from test_second_deck import agrees, read_measures, run_check_deck

CELL = "sg13g2_dfrbp_1"
DECK = Path(__file__).parent / "cases" / "check_output_load.sp"

# Point as slew (ps), load (fF), supply (V), temperature (C)
POINT = (50.0, 5.0, 1.2, 25.0)

# Largest gap between the two decks' shifts, in percentage points
LIMIT_POINTS = 0.5

# Runner response and the second deck's measurements with both outputs loaded and with Q_N open
EDGES = {
    "CLK-Q.cell_rise": ("q_rise_delay_loaded", "q_rise_delay_open"),
    "CLK-Q.cell_fall": ("q_fall_delay_loaded", "q_fall_delay_open"),
}
SLEWS = {
    "CLK-Q.rise_transition": ("q_rise_slew_loaded", "q_rise_slew_open"),
    "CLK-Q.fall_transition": ("q_fall_slew_loaded", "q_fall_slew_open"),
}


def load_pattern(pin):
    return re.compile(rf"^C\w* {re.escape(pin)} 0 \{{load\}}$", re.MULTILINE)


def unload(text, pin):
    """The rendered deck with the one load capacitor on PIN taken out."""
    pattern = load_pattern(pin)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} load lines on {pin}, not one")
    return pattern.sub(f"* {pin} unloaded", text)


def shift_pct(loaded, opened):
    return 100.0 * (opened / loaded - 1.0)


def shifts_agree(first, second, limit=LIMIT_POINTS):
    """Both shifts positive, since Q slows down with Q_N open, and within LIMIT points of each other."""
    return first > 0 and second > 0 and abs(first - second) <= limit


def project_values(log, sample):
    """Responses of one sample of the project's deck; a rejected sample is an error."""
    outcome = decks.parse_output(log, [sample])[0]
    if not outcome.accepted:
        raise ValueError(f"project deck: {outcome.reason}")
    return outcome.values


# Helpers

PINS = {"clock": "CLK", "true": "Q", "false": "Q_N", "state": ""}
LOADS = "Cq Q 0 {load}\nCqn Q_N 0 {load}\n"


def test_unload_q_n():
    print("checking that unloading Q_N keeps the load on Q")
    text = unload(LOADS, "Q_N")
    assert text == "Cq Q 0 {load}\n* Q_N unloaded\n"


def test_unload_q():
    print("checking that unloading Q keeps the load on Q_N")
    assert unload(LOADS, "Q") == "* Q unloaded\nCqn Q_N 0 {load}\n"


@pytest.mark.parametrize("text, count", [("Cq Q 0 {load}\n", 0), (LOADS + "Cextra Q_N 0 {load}\n", 2)])
def test_unload_needs_one_line(text, count):
    print(f"checking that {count} load lines on Q_N is an error")
    with pytest.raises(ValueError, match=f"holds {count} load lines on Q_N"):
        unload(text, "Q_N")


@pytest.mark.parametrize("first, second, expected", [
    (3.4, 2.91, True),
    (2.91, 3.4, True),
    (3.4, 2.89, False),
    (2.89, 3.4, False),
    (3.4, 1.7, False),
    (1.7, 3.4, False),
    (3.4, 0.02, False),
    (-3.4, -3.4, False),
    (3.4, -3.4, False),
])
def test_shift_limit(first, second, expected):
    print(f"shifts {first} % and {second} % should {'agree' if expected else 'differ'}")
    assert shifts_agree(first, second) is expected


def result_line(sample, replace=None):
    """An echo line of the project's deck that passes its checks, with one field replaced."""
    values = {"tlast": sample.stop_ps * 1e-12, "tused": sample.temp}
    expected = {name: level for name, level, _ in sample.checks}
    for measure in sample.measures:
        values[measure.name] = expected.get(measure.name, 1e-10)
    fields = {name: f"{value:g}" for name, value in values.items()}
    if replace:
        fields.update(replace)
    return "MOCORR sample=0 " + " ".join(f"{name}={value}" for name, value in fields.items())


def test_project_values():
    sample = decks.clock_arc_sample(0, *POINT, PINS)
    print("checking that a complete result line is read in ps")
    values = project_values(result_line(sample), sample)
    assert values["CLK-Q.cell_rise"] == pytest.approx(100.0)
    assert values["CLK-Q_N.fall_transition"] == pytest.approx(100.0)


@pytest.mark.parametrize("replace, message", [
    ({"q_d1": "failed"}, "measurement q_d1 missing or failed"),
    ({"q_n_s2": ""}, "measurement q_n_s2 missing or failed"),
    ({"q_d2": "-1e-10"}, "CLK-Q.cell_fall is -100 ps"),
])
def test_project_values_garbled(replace, message):
    sample = decks.clock_arc_sample(0, *POINT, PINS)
    print(f"checking that {replace} is an error")
    with pytest.raises(ValueError, match=message):
        project_values(result_line(sample, replace), sample)


def test_project_values_missing():
    sample = decks.clock_arc_sample(0, *POINT, PINS)
    print("checking that a log without a result line is an error")
    with pytest.raises(ValueError, match="no result line"):
        project_values("Error: simulation interrupted\n", sample)


def test_second_deck_garbled():
    names = [name for pair in EDGES.values() for name in pair]
    log = "\n".join(f"{name} = 2.0e-10 targ= 3.2e-09 trig= 3.0e-09" for name in names)
    print("checking that a missing or garbled second-deck measurement is an error")
    with pytest.raises(ValueError, match="q_fall_delay_open is missing"):
        read_measures(log.replace("q_fall_delay_open", "q_fall_delay_opened"), names)
    with pytest.raises(ValueError, match="q_rise_delay_open reads 'failed'"):
        read_measures(log.replace("q_rise_delay_open = 2.0e-10", "q_rise_delay_open = failed"), names)


# Both decks at one point

def test_output_load(tmp_path):
    kit = kitmod.find_kit()
    slew, load, vdd, temp = POINT
    print(f"second deck at slew {slew} ps, load {load} fF, {vdd} V, {temp} C, Q_N loaded and open")
    names = [name for pairs in (EDGES, SLEWS) for pair in pairs.values() for name in pair]
    second = read_measures(run_check_deck(kit, DECK, tmp_path / "second"), names)

    # render the product deck, which loads both outputs
    table = catalogue.describe(kit, CELL).tables[0]
    netlist, _ = kitmod.prepare_netlist(kit, CELL, tmp_path / "netlists")
    sample = decks.clock_arc_sample(0, slew, load, vdd, temp, table.pins)
    job = runner.Job("clock_arc", dict(table.fields, corner="tt"), netlist, [sample])
    text = runner.deck_text(job, [sample])
    for pin in ("Q", "Q_N"):
        assert len(load_pattern(pin).findall(text)) == 1, f"the product deck does not load {pin} once"

    # run it as it is and with Q_N open
    print("project deck with both outputs loaded")
    loaded = project_values(runner.run_deck(text, tmp_path / "loaded", kit, netlist), sample)
    print("project deck with Q_N unloaded")
    opened = project_values(runner.run_deck(unload(text, "Q_N"), tmp_path / "open", kit, netlist), sample)
    for response in sorted(loaded):
        print(f"  {response:24s} loaded {loaded[response]:8.3f} ps  open {opened[response]:8.3f} ps  "
              f"shift {shift_pct(loaded[response], opened[response]):+6.2f} %")

    # compare the shifts of both decks
    shifts = {}
    for response, (loaded_name, open_name) in {**EDGES, **SLEWS}.items():
        shifts[response] = (shift_pct(loaded[response], opened[response]),
                            shift_pct(second[loaded_name], second[open_name]))
        print(f"  {response:24s} second deck loaded {second[loaded_name]:8.3f} ps  open {second[open_name]:8.3f} "
              f"ps  shift {shifts[response][1]:+6.2f} % against {shifts[response][0]:+6.2f} %")
    for response, (loaded_name, _) in EDGES.items():
        first, other = shifts[response]
        assert shifts_agree(first, other), (
            f"{response}: the project deck shifts {first:+.2f} %, the second deck {other:+.2f} %")
        assert agrees(loaded[response], second[loaded_name]), (
            f"{response}: {loaded[response]:.3f} ps against {second[loaded_name]:.3f} ps in the second deck")
    for response in SLEWS:
        first, other = shifts[response]
        assert abs(first - other) <= LIMIT_POINTS, (
            f"{response}: the project deck shifts {first:+.2f} %, the second deck {other:+.2f} %")

    # the figure written into every library header
    rise = shifts["CLK-Q.cell_rise"][0]
    print(f"  header figure {OPEN_OUTPUT_SHIFT_PCT:g} % against {rise:+.2f} % measured")
    assert shifts_agree(OPEN_OUTPUT_SHIFT_PCT, rise)
