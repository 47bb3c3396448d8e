# Delays of slow input ramps on a combinational cell

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod

CELL = "sg13g2_nand2_1"
SLEW_PS, LOAD_FF, VDD, TEMP = 2507.0, 1.0, 1.2, 25.0
SUPPLIES = (0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.7)
HOT, COLD = 125.0, -50.0

COMB_PINS = {"input": "A", "output": "Y"}
FLOP_PINS = {"clock": "CLK", "true": "Q", "false": "Q_N"}


def result_fields(sample, **override):
    """A result line of the sample as ngspice would echo it, with chosen values replaced."""
    fields = {"tlast": f"{sample.stop_ps * 1e-12:.6e}", "tused": f"{sample.temp:.6g}"}
    for measure in sample.measures:
        fields[measure.name] = "1e-10"
    for name, expected, _ in sample.checks:
        fields[name] = f"{expected:.6g}"
    fields.update(override)
    return fields


# Acceptance of signed delays

def test_negative_comb_delay_accepted():
    print("checking a negative delay of a combinational arc is accepted")
    sample = decks.comb_arc_sample(0, SLEW_PS, LOAD_FF, VDD, TEMP, COMB_PINS, "negative_unate")
    outcome = decks.judge_sample(sample, result_fields(sample, d2="-1e-14"))
    assert outcome.accepted, outcome.reason
    assert outcome.values["A-Y.cell_rise"] < 0


def test_negative_comb_slew_rejected():
    print("checking a negative slew of a combinational arc is rejected")
    sample = decks.comb_arc_sample(0, SLEW_PS, LOAD_FF, VDD, TEMP, COMB_PINS, "negative_unate")
    outcome = decks.judge_sample(sample, result_fields(sample, s2="-1e-14"))
    assert not outcome.accepted
    assert "rise_transition" in outcome.reason


def test_missing_crossing_rejected():
    print("checking a delay whose crossing was not found is rejected")
    sample = decks.comb_arc_sample(0, SLEW_PS, LOAD_FF, VDD, TEMP, COMB_PINS, "negative_unate")
    outcome = decks.judge_sample(sample, result_fields(sample, d1="failed"))
    assert not outcome.accepted
    assert "d1" in outcome.reason
    fields = result_fields(sample)
    del fields["d2"]
    assert not decks.judge_sample(sample, fields).accepted


def test_negative_clock_delay_rejected():
    print("checking a negative clock-to-output delay is rejected")
    sample = decks.clock_arc_sample(0, 100.0, LOAD_FF, VDD, TEMP, FLOP_PINS)
    outcome = decks.judge_sample(sample, result_fields(sample, q_d1="-1e-14"))
    assert not outcome.accepted
    assert "CLK-Q.cell_rise" in outcome.reason


# A slow ramp through ngspice

def run_points(tmp_path, points, name):
    kit = kitmod.find_kit()
    cell = catalogue.describe(kit, CELL)
    table = next(table for table in cell.tables if table.pins["input"] == "A")
    netlist, _ = kitmod.prepare_netlist(kit, CELL, tmp_path / "netlists")
    samples = [decks.comb_arc_sample(index, SLEW_PS, LOAD_FF, vdd, temp, table.pins, table.sense)
               for index, (vdd, temp) in enumerate(points)]
    job = runner.Job("comb_arc", dict(table.fields, corner="tt"), netlist, samples)
    accepted, failures = runner.run_batch(job, samples, tmp_path / name, kit)
    assert not failures, "; ".join(f"sample {failure.index}: {failure.reason}" for failure in failures)
    return [accepted[index] for index in range(len(points))]


def test_slow_ramp(tmp_path):
    print(f"{CELL} A to Y with B high: slew {SLEW_PS} ps, load {LOAD_FF} fF, {VDD} V, {TEMP} C")
    values = run_points(tmp_path, [(VDD, TEMP)], "point")[0]
    for response, value in values.items():
        print(f"  {response:20s} {value:9.4g} ps")
    if values["A-Y.cell_rise"] < 0 or values["A-Y.cell_fall"] < 0:
        print("  a negative delay was measured and the sample was accepted")
        return

    # look along the supply at the slow, light end for the sign of the delay
    print("  both delays are positive here; searching the supply range at the same slew and load")
    points = [(vdd, TEMP) for vdd in SUPPLIES] + [(SUPPLIES[-1], COLD), (SUPPLIES[-1], HOT)]
    for (vdd, temp), found in zip(points, run_points(tmp_path, points, "search")):
        rise, fall = found["A-Y.cell_rise"], found["A-Y.cell_fall"]
        sign = "negative" if rise < 0 or fall < 0 else "positive"
        print(f"  {vdd:5.2f} V {temp:5.0f} C: cell_rise {rise:8.4g} ps, cell_fall {fall:8.4g} ps, {sign}")
