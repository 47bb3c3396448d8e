# Deck rendering and result judging checks

import pytest

from mocorr import decks
from mocorr.decks import DeckError

COMB_FIELDS = {"corner": "tt", "netlist": "sg13g2_nand2_1.sp", "input": "A", "output": "Y",
               "sides": "VB B 0 {vdd}", "ports": "Y A B VDD VSS", "cell": "sg13g2_nand2_1",
               "samples": "* no samples"}
FLOP_PINS = {"clock": "CLK", "true": "Q", "false": "Q_N"}
NAND_PINS = {"input": "A", "output": "Y"}


def comb_sample(index=3):
    return decks.comb_arc_sample(index, 100.0, 10.0, 1.2, 25.0, NAND_PINS, "negative_unate")


def flop_sample(index=4):
    return decks.clock_arc_sample(index, 100.0, 10.0, 1.2, 25.0, FLOP_PINS)


def good_values(sample):
    # fill in what a sound run prints, in seconds and volts
    values = {"tlast": sample.stop_ps * 1e-12, "tused": sample.temp}
    for measure in sample.measures:
        values[measure.name] = 50e-12
    for name, expected, _ in sample.checks:
        values[name] = expected
    return values


def result_line(sample, values):
    return f"MOCORR sample={sample.index} " + " ".join(f"{key}={value}" for key, value in values.items())


def judge(sample, **changes):
    values = good_values(sample)
    values.update(changes)
    log = "\n".join(["Circuit: * input-to-output arc", result_line(sample, values), "ngspice-45 done"])
    return decks.parse_output(log, [sample])[0]


# Rendering

def test_render_keeps_spice_parameters():
    print("rendering comb_arc: fields filled, SPICE parameters in braces left alone")
    text = decks.render("comb_arc", COMB_FIELDS)
    assert ".lib cornerMOSlv.lib mos_tt" in text
    assert "Xdut Y A B VDD VSS sg13g2_nand2_1" in text
    assert "Vdd VDD 0 {vdd}" in text
    assert "VB B 0 {vdd}" in text
    assert "{tedge1+ramp}" in text and "Cload Y 0 {load}" in text
    for field in COMB_FIELDS:
        assert "{" + field + "}" not in text


def test_render_unknown_field():
    print("checking that a field the template lacks fails by name")
    with pytest.raises(DeckError, match=r"no field \{nokit\}"):
        decks.render("comb_arc", {**COMB_FIELDS, "nokit": "1"})


def test_unknown_template(tmp_path):
    print("checking that an unknown template and a missing template file fail")
    with pytest.raises(DeckError, match="no deck template nokit_arc"):
        decks.render("nokit_arc", {})
    with pytest.raises(DeckError, match="no deck template"):
        decks.template(str(tmp_path / "absent.sp"))


def test_template_by_path(tmp_path):
    print("reading a template from a path ending in .sp")
    path = tmp_path / "flow_own.sp"
    path.write_text("* own deck\nR1 {input} 0 1k\n.end\n")
    assert decks.render(str(path), {"input": "A"}) == "* own deck\nR1 A 0 1k\n.end\n"


def test_render_unfilled_field():
    print("checking that a template field left unfilled fails")
    fields = dict(COMB_FIELDS)
    del fields["corner"]
    with pytest.raises(DeckError, match="corner"):
        decks.render("comb_arc", fields)


# Sample decks

def test_clock_arc_sample():
    print("clock_arc sample: eight timing measurements and four state checks")
    sample = flop_sample()
    responses = {measure.name: measure.response for measure in sample.measures}
    assert responses == {
        "q_d1": "CLK-Q.cell_rise", "q_s1": "CLK-Q.rise_transition",
        "q_d2": "CLK-Q.cell_fall", "q_s2": "CLK-Q.fall_transition",
        "q_mid": "", "q_end": "",
        "q_n_d1": "CLK-Q_N.cell_fall", "q_n_s1": "CLK-Q_N.fall_transition",
        "q_n_d2": "CLK-Q_N.cell_rise", "q_n_s2": "CLK-Q_N.rise_transition",
        "q_n_mid": "", "q_n_end": "",
    }
    assert sample.checks == [("q_mid", 1.2, 1.2), ("q_end", 0.0, 1.2),
                             ("q_n_mid", 0.0, 1.2), ("q_n_end", 1.2, 1.2)]
    assert not sample.signed_delays

    # edges in order, all before the stop time
    params = sample.params
    times = [params[key] for key in ("tclear", "tdata1", "tclock1", "tclockfall", "tdata2", "tclock2")]
    assert times == sorted(times) and times[-1] * 1e12 < sample.stop_ps
    assert params["ramp"] == pytest.approx(100e-12 / 0.6)
    assert params["load"] == pytest.approx(10e-15)

    # control block
    control = sample.control()
    print(control.splitlines()[0])
    assert control.startswith("* sample 4\ndestroy all\n")
    assert "alterparam vdd=1.2" in control and "option temp=25" in control
    assert "meas tran q_d1 trig v(CLK) val=0.6" in control and "targ v(Q) val=0.6" in control
    assert control.splitlines()[-1].startswith("echo MOCORR sample=4 tlast=$&tlast tused=$&tused q_d1=$&q_d1")
    assert control.index("reset") < control.index("option temp")


def test_comb_arc_sample():
    print("comb_arc sample: four timing measurements, two state checks, signed delays")
    sample = comb_sample()
    responses = {measure.name: measure.response for measure in sample.measures}
    assert responses == {"d1": "A-Y.cell_fall", "s1": "A-Y.fall_transition",
                         "d2": "A-Y.cell_rise", "s2": "A-Y.rise_transition",
                         "out_mid": "", "out_end": ""}
    assert sample.checks == [("out_mid", 0.0, 1.2), ("out_end", 1.2, 1.2)]
    assert sample.signed_delays
    assert sample.params["tedge2"] * 1e12 < sample.stop_ps

    rising = decks.comb_arc_sample(0, 100.0, 10.0, 1.2, 25.0, {"input": "A", "output": "X"},
                                   "positive_unate")
    assert rising.measures[0].response == "A-X.cell_rise"
    assert rising.checks == [("out_mid", 1.2, 1.2), ("out_end", 0.0, 1.2)]


def test_step_limit():
    print("step limit: floor, ceiling and a value between")
    assert decks.step_limit_ps(0.06, 1.0, 1.2) == decks.STEP_FLOOR_PS
    assert decks.step_limit_ps(0.33, 1.0, 1.2) == pytest.approx(1.1)
    assert decks.step_limit_ps(0.9, 1.0, 1.2) == pytest.approx(3.0)
    assert decks.step_limit_ps(18.6, 1.0, 1.2) == pytest.approx(16.0)
    assert decks.step_limit_ps(2507.4, 49.0, 1.2) == pytest.approx(100.0)
    assert decks.step_limit_ps(2507.4, 300.0, 0.75) == decks.STEP_CEILING_PS
    assert decks.step_limit_ps(2507.4, 11.4, 1.2) == pytest.approx(99.2)
    assert decks.step_limit_ps(2507.4, 11.6, 1.2) == decks.STEP_CEILING_PS


# Judging result lines

def test_accepted_line():
    print("judging a sound result line")
    for sample in (comb_sample(), flop_sample()):
        outcome = judge(sample)
        assert outcome.accepted, outcome.reason
        assert set(outcome.values) == {m.response for m in sample.measures if m.response}
        assert all(value == pytest.approx(50.0) for value in outcome.values.values())


def test_lines_matched_by_index():
    print("judging two samples whose lines arrive in the other order")
    first, second = comb_sample(1), comb_sample(2)
    log = "\n".join([result_line(second, good_values(second) | {"d1": 70e-12}),
                     result_line(first, good_values(first) | {"d1": 30e-12})])
    outcomes = decks.parse_output(log, [first, second])
    assert [outcome.index for outcome in outcomes] == [1, 2]
    assert outcomes[0].values["A-Y.cell_fall"] == pytest.approx(30.0)
    assert outcomes[1].values["A-Y.cell_fall"] == pytest.approx(70.0)


def test_missing_line():
    print("checking that a sample without a result line is rejected")
    sample = comb_sample(3)
    other = comb_sample(5)
    outcome = decks.parse_output(result_line(other, good_values(other)), [sample])[0]
    assert not outcome.accepted and "no result line" in outcome.reason
    assert decks.parse_output("", [sample])[0].reason.startswith("no result line")


@pytest.mark.parametrize("text", ["", "nan", "inf", "1.0e-9x"])
def test_failed_measurement(text):
    print(f"checking that d2={text!r} is rejected")
    outcome = judge(comb_sample(), d2=text)
    assert not outcome.accepted
    assert "measurement d2" in outcome.reason


def test_dropped_measurement():
    print("checking that a line without the s1 field is rejected")
    sample = comb_sample()
    values = good_values(sample)
    del values["s1"]
    outcome = decks.parse_output(result_line(sample, values), [sample])[0]
    assert not outcome.accepted and "measurement s1 missing" in outcome.reason


def test_short_transient():
    print("transient end: just past the tolerance rejected, just inside accepted")
    sample = comb_sample()
    stop = sample.stop_ps * 1e-12
    outcome = judge(sample, tlast=stop * (1 - 1.5e-5))
    assert not outcome.accepted and "short of" in outcome.reason
    print(f"  {outcome.reason}")
    assert judge(sample, tlast=stop * (1 - 0.5e-5)).accepted
    assert judge(sample, tlast=stop * 0.5).reason.startswith("transient ended")


def test_aborted_transient_reason():
    print("checking that an aborted transient is reported by its end time")
    sample = comb_sample()
    changes = {measure.name: "" for measure in sample.measures}
    outcome = judge(sample, tlast=sample.stop_ps * 0.4e-12, **changes)
    assert outcome.reason.startswith("transient ended")


def test_wrong_temperature():
    print("temperature: 2 mC off rejected, 0.5 mC off accepted")
    sample = flop_sample()
    outcome = judge(sample, tused=25.002)
    assert not outcome.accepted and "ran at 25" in outcome.reason
    assert not judge(sample, tused=24.998).accepted
    assert not judge(sample, tused=27).accepted
    assert judge(sample, tused=25.0005).accepted


def test_state_checks():
    print("stored states: just outside 10 % of the rail rejected, just inside accepted")
    sample = flop_sample()
    outcome = judge(sample, q_mid=1.2 - 0.121)
    assert not outcome.accepted and "q_mid" in outcome.reason and "10 %" in outcome.reason
    assert judge(sample, q_mid=1.2 - 0.119).accepted
    assert not judge(sample, q_end=0.121).accepted
    assert judge(sample, q_end=0.119).accepted
    assert not judge(sample, q_n_mid=-0.121).accepted
    assert judge(sample, q_n_end=1.2 + 0.119).accepted
    assert not judge(sample, q_n_end=1.2 + 0.121).accepted


@pytest.mark.parametrize("name, value", [("q_d1", 0.0), ("q_d2", -1e-12), ("q_n_s1", 0.0), ("q_s2", -5e-12)])
def test_flop_rejects_non_positive(name, value):
    print(f"flip-flop: {name}={value} is rejected")
    outcome = judge(flop_sample(), **{name: value})
    assert not outcome.accepted and "zero or negative" in outcome.reason


def test_comb_signed_delays():
    print("combinational: a negative delay is accepted, a negative or zero slew is not")
    sample = comb_sample()
    outcome = judge(sample, d2=-12e-12)
    assert outcome.accepted, outcome.reason
    assert outcome.values["A-Y.cell_rise"] == pytest.approx(-12.0)
    assert judge(sample, d1=0.0).accepted
    outcome = judge(sample, s1=-3e-12)
    assert not outcome.accepted and "A-Y.fall_transition" in outcome.reason
    assert not judge(sample, s2=0.0).accepted


def test_garbled_line():
    print("checking that a garbled result line is rejected")
    sample = comb_sample()
    log = f"MOCORR sample={sample.index} tlast=2e-9 tused=25 d1==5 s1 d2"
    assert not decks.parse_output(log, [sample])[0].accepted
