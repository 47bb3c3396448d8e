# Supply droop in the sequential decks

import hashlib
import math
from dataclasses import replace
from pathlib import Path

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod
from mocorr.decks import DeckError, DroopPoint
from test_second_deck import read_measures, run_check_deck

CASES = Path(__file__).parent / "cases"
SECOND_DECK = CASES / "check_droop_clock.sp"

# Points of the physics checks: slew (ps), load (fF), supply (V), temperature (C). At the fast corner of the box
# the droop timeline is wider than the quiet one.
POINT = (100.0, 20.0, 1.2, 25.0)
FAST = (18.6, 1.0, 1.70, 135.0)

# Droop of the second deck: depth and share
SECOND_DROOP = (0.08, 0.4)
SECOND_TOLERANCE = 0.005

# A droop run at depth 0, or with its dips after the output's 50 % crossing, against the quiet run. The flat
# dips' breakpoints move the time steps: delays moved by at most 0.030 %, and slews by at most 0.079 % except
# in the four listed misses.
SAME_DELAY = 0.0005
SAME_SLEW = 0.001


def breakpoint_miss(figures):
    return pytest.mark.xfail(strict=True, reason=(
        f"{figures} at depth 0; the flat dips' breakpoints move the time steps, and the deck's reltol of 1e-4 "
        f"leaves slews this far from converged"))


# Point, depth and share of each droop sample of the flip-flop batch
FLOP_DROOPS = [(POINT, 0.0, 0.4), (POINT, 0.05, 0.4), (POINT, 0.08, 0.4), (POINT, 0.10, 0.4), (POINT, 0.08, 1.1),
               (POINT, 0.08, -0.5), (POINT, 0.0, -0.5), (FAST, 0.0, 0.4)]

# Point, depth and share of the latch and clock-gate batches
OTHER_DROOPS = [(POINT, 0.0, 0.4), (POINT, 0.08, 0.4), (POINT, 0.0, -0.5), (FAST, 0.0, 0.4)]

TRAN_DEFAULT = "reltol=1e-4 trtol=1 chgtol=1e-16"

# SHA-256 of two-sample quiet decks before the supply became a field, with the default transient options
QUIET_DIGESTS = {
    "clock_arc": "5d9f09680c639080445006361c6f34a0ea7c719dcebfa0b6ccbeb782e9700171",
    "enable_arc": "712e88f3be3d99a08e78953d5a3c17ea5196c059186bd1242f9b28f473d65ba6",
    "gate_arc": "7f614aa5e8c5cd27237f5e8c2fed8e5e98b46a8d1f04802793bbae12843f0ec7",
}

# Deck fields, pins and netlist name of one table of each kind
KINDS = {
    "clock_arc": ({"clock": "CLK", "data": "D", "clear": "RESET_B", "loads": "Cq Q 0 {load}\nCqn Q_N 0 {load}",
                   "holds": "* none", "cell": "sg13g2_dfrbp_1", "ports": "Q Q_N CLK D RESET_B VDD VSS",
                   "corner": "tt"},
                  {"clock": "CLK", "true": "Q", "false": "Q_N", "state": ""}, "sg13g2_dfrbp_1.sp"),
    "enable_arc": ({"enable": "GATE", "data": "D", "output": "Q", "open": "{vdd}", "closed": "0",
                    "holds": "* none", "cell": "sg13g2_dlhq_1", "ports": "Q D GATE VDD VSS", "corner": "tt"},
                   {"enable": "GATE", "opening": "rise", "data": "D", "output": "Q"}, "sg13g2_dlhq_1.sp"),
    "gate_arc": ({"clock": "CLK", "output": "GCLK", "holds": "VGATE GATE 0 {vdd}\nVSCE SCE 0 0",
                  "cell": "sg13g2_slgcp_1", "ports": "GCLK CLK GATE SCE VDD VSS", "corner": "tt"},
                 {"clock": "CLK", "gate": "GATE", "output": "GCLK"}, "sg13g2_slgcp_1.sp"),
}

# Quiet delays (ps) of the true output's rising and falling edges at box corners, measured with the product decks
CORNER_DELAYS = {
    "clock_arc": [((18.6, 1.0, 1.70, 135.0), 106.2, 98.3), ((18.6, 300.0, 1.70, 135.0), 661.7, 586.3),
                  ((2507.4, 300.0, 0.75, -50.0), 5203.7, 5385.3)],
    "enable_arc": [((18.6, 1.0, 1.70, 135.0), 90.2, 94.6), ((18.6, 300.0, 1.70, 135.0), 650.2, 586.1),
                   ((2507.4, 300.0, 0.75, -50.0), 4994.9, 5268.1)],
    "gate_arc": [((18.6, 1.0, 1.70, -50.0), 38.2, 34.1), ((18.6, 300.0, 1.70, 135.0), 607.5, 527.8),
                 ((2507.4, 300.0, 0.75, -50.0), 4751.4, 4758.1)],
}

# Tables of the physics checks and the arc label of their true output
TABLES = {
    "clock_arc": ("sg13g2_dfrbp_1", "sg13g2_dfrbp_1.clock_arc.CLK", "CLK-Q"),
    "enable_arc": ("sg13g2_dlhq_1", "sg13g2_dlhq_1.enable_arc.GATE", "GATE-Q"),
    "gate_arc": ("sg13g2_slgcp_1", "sg13g2_slgcp_1.gate_arc.CLK", "CLK-GCLK"),
}

# Second-deck measurement and the runner response it checks
SECOND_PAIRS = {"q_rise_delay": "CLK-Q.cell_rise", "q_rise_slew": "CLK-Q.rise_transition",
                "q_fall_delay": "CLK-Q.cell_fall", "q_fall_slew": "CLK-Q.fall_transition"}


def droop_sample(kind="clock_arc", depth=0.05, share=0.4, rise_ps=262.5, fall_ps=237.1, point=POINT, pins=None):
    droop = DroopPoint(depth, share, rise_ps, fall_ps)
    return decks.SAMPLE_BUILDERS[kind](7, *point, pins or KINDS[kind][1], droop=droop)


def quiet_job(kind, samples):
    fields, _, netlist = KINDS[kind]
    return runner.Job(kind, fields, Path(netlist), samples)


def good_line(sample, offsets=None):
    """A result line of a sound run, in seconds and volts, with each dip where it was planned unless told."""
    values = {"tlast": sample.stop_ps * 1e-12, "tused": sample.temp}
    for measure in sample.measures:
        values[measure.name] = 50e-12
        if measure.response in sample.placements:
            offset = (offsets or {}).get(measure.response, sample.placements[measure.response])
            values[measure.name] = (offset + decks.DROOP_DOWN_PS / 2) * 1e-12
    for name, expected, _ in sample.checks:
        values[name] = expected
    return values


def judge(sample, values):
    line = f"MOCORR sample={sample.index} " + " ".join(f"{key}={value!r}" for key, value in values.items())
    return decks.parse_output(line, [sample])[0]


def difference(value, reference):
    return value / reference - 1


# Droop points

def test_depth_limit():
    print("checking a depth of 0.10 is taken and 0.1001 and -0.001 are refused")
    assert DroopPoint(0.10, 0.4, 262.5, 237.1).depth == 0.10
    assert DroopPoint(0.0, 0.4, 262.5, 237.1).depth == 0.0
    with pytest.raises(DeckError, match="depth 0.1001 lies outside 0 to 0.1"):
        DroopPoint(0.1001, 0.4, 262.5, 237.1)
    with pytest.raises(DeckError, match="depth -0.001 lies outside"):
        DroopPoint(-0.001, 0.4, 262.5, 237.1)


@pytest.mark.parametrize("name, value", [
    ("share", math.nan),
    ("share", "0.4x"),
    ("share", None),
    ("share", True),
    ("depth", math.nan),
    ("rise_ps", math.inf),
    ("fall_ps", "237"),
])
def test_garbled_droop(name, value):
    print(f"checking a droop point with {name} = {value!r} is refused")
    fields = {"depth": 0.05, "share": 0.4, "rise_ps": 262.5, "fall_ps": 237.1, name: value}
    with pytest.raises(DeckError, match=f"droop {name} is .*not a finite number"):
        DroopPoint(**fields)


@pytest.mark.parametrize("rise_ps, fall_ps", [(0.0, 237.1), (262.5, -1.0)])
def test_delay_not_positive(rise_ps, fall_ps):
    print(f"checking quiet delays {rise_ps} and {fall_ps} ps are refused")
    with pytest.raises(DeckError, match="not positive"):
        DroopPoint(0.05, 0.4, rise_ps, fall_ps)


def test_not_a_droop_point():
    print("checking a builder refuses a droop that is not a DroopPoint")
    with pytest.raises(DeckError, match="not a DroopPoint"):
        decks.clock_arc_sample(0, *POINT, KINDS["clock_arc"][1], droop=(0.05, 0.4, 262.5, 237.1))


# Rendering

@pytest.mark.parametrize("kind", list(KINDS))
def test_quiet_rendering_unchanged(kind, tmp_path):
    print(f"checking the quiet {kind} deck renders as from the template with the fixed supply line put back")
    fields, pins, _ = KINDS[kind]
    fields = dict(fields, netlist="cell.sp", samples="* no samples")
    text = decks.template(kind)
    assert text.count("{supply}") == 1
    old = tmp_path / f"{kind}.sp"
    old.write_text(text.replace("{supply}", "Vdd VDD 0 {vdd}"))
    assert decks.render(kind, fields) == decks.render(str(old), fields)
    assert decks.render(kind, fields) == decks.render(kind, dict(fields, supply=decks.QUIET_SUPPLY))


@pytest.mark.parametrize("kind", list(KINDS))
def test_quiet_deck_digest(kind, monkeypatch):
    print(f"checking the quiet {kind} deck text, which keys the result cache, is unchanged")
    monkeypatch.setattr(decks, "TRAN_OPTIONS", TRAN_DEFAULT)
    pins = KINDS[kind][1]
    samples = [decks.SAMPLE_BUILDERS[kind](index, *point, pins)
               for index, point in enumerate([(100.0, 20.0, 1.2, 25.0), (2507.4, 300.0, 0.75, -50.0)])]
    text = runner.deck_text(quiet_job(kind, samples), samples)
    assert hashlib.sha256(text.encode()).hexdigest() == QUIET_DIGESTS[kind]


def test_droop_supply_text():
    print("checking the droop supply declares its parameters and dips twice, 100 ps down and 200 ps up")
    assert decks.DROOP_SUPPLY.splitlines()[0] == ".param depth=0 tdip1=1n tdip2=2n"
    for number in (1, 2):
        assert (f"{{tdip{number}}} {{vdd}} {{tdip{number}+1e-10}} {{vdd*(1-depth)}} {{tdip{number}+3e-10}} {{vdd}}"
                in decks.DROOP_SUPPLY)
    sample = droop_sample()
    text = runner.deck_text(quiet_job("clock_arc", [sample]), [sample])
    assert decks.DROOP_SUPPLY in text and "Vdd VDD 0 {vdd}\n" not in text


def test_mixed_supplies_refused():
    print("checking one deck refuses samples with different supplies, in both orders")
    quiet = decks.clock_arc_sample(0, *POINT, KINDS["clock_arc"][1])
    drooped = droop_sample()
    for samples in ([quiet, drooped], [drooped, quiet]):
        with pytest.raises(runner.RunError, match="2 different supplies"):
            runner.deck_text(quiet_job("clock_arc", samples), samples)


def test_droop_on_quiet_template():
    print("checking a droop supply on a template without a supply field fails by name")
    sample = replace(decks.comb_arc_sample(0, *POINT, {"input": "A", "output": "Y"}, "negative_unate"),
                     supply=decks.DROOP_SUPPLY)
    job = runner.Job("comb_arc", {"corner": "tt", "input": "A", "output": "Y", "sides": "VB B 0 {vdd}",
                                  "ports": "Y A B VDD VSS", "cell": "sg13g2_nand2_1"}, Path("nand.sp"), [sample])
    with pytest.raises(DeckError, match=r"no field \{supply\}"):
        runner.deck_text(job, [sample])


def test_cache_key_of_supply(tmp_path):
    print("checking the cache key follows the supply text and the droop parameters")
    netlist = tmp_path / "sg13g2_dfrbp_1.sp"
    netlist.write_text("* stand-in netlist\n")
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    fields = KINDS["clock_arc"][0]
    quiet = decks.clock_arc_sample(0, *POINT, KINDS["clock_arc"][1])
    drooped = droop_sample()
    keys = {cache.key(runner.Job("clock_arc", fields, netlist, [sample]), sample)
            for sample in (quiet, drooped, droop_sample(depth=0.06), droop_sample(share=0.5),
                           replace(drooped, supply=decks.DROOP_SUPPLY.replace("3e-10", "4e-10")))}
    assert len(keys) == 5


# Placement

def test_droop_params():
    print("checking a droop sample's onsets, depth and supply")
    sample = droop_sample()
    ramp = sample.params["ramp"] * 1e12
    assert sample.supply == decks.DROOP_SUPPLY
    assert sample.params["depth"] == 0.05
    assert sample.params["tdip1"] == pytest.approx((sample.params["tclock1"] * 1e12 + ramp / 2 + 0.4 * 262.5) * 1e-12)
    assert sample.params["tdip2"] == pytest.approx((sample.params["tclock2"] * 1e12 + ramp / 2 + 0.4 * 237.1) * 1e-12)
    assert sample.placements == {"CLK-Q.offset_rise": pytest.approx(105.0), "CLK-Q.offset_fall": pytest.approx(94.84)}
    assert [measure.name for measure in sample.measures[-2:]] == ["dip1", "dip2"]
    assert "targ v(VDD) val=1.17 fall=1" in sample.measures[-2].command
    assert "targ v(VDD) val=1.17 fall=2" in sample.measures[-1].command


def test_level_check_before_dip():
    print("checking a state check that a dip would cover moves to the dip's onset, and stays put otherwise")
    early = droop_sample(share=-0.5)
    onset2, clock2 = early.params["tdip2"] * 1e12, early.params["tclock2"] * 1e12
    assert onset2 < clock2
    commands = {measure.name: measure.command for measure in early.measures}
    assert commands["q_mid"].endswith(f"at={onset2:.6g}p") and commands["q_n_mid"].endswith(f"at={onset2:.6g}p")
    late = droop_sample(share=0.4)
    commands = {measure.name: measure.command for measure in late.measures}
    assert commands["q_mid"].endswith(f"at={late.params['tclock2'] * 1e12:.6g}p")


def test_depth_zero_measures_no_placement():
    print("checking a droop sample at depth 0 keeps the droop supply and measures no placement")
    sample = droop_sample(depth=0.0)
    quiet = decks.clock_arc_sample(7, *POINT, KINDS["clock_arc"][1])
    assert sample.supply == decks.DROOP_SUPPLY and sample.params["depth"] == 0.0
    assert sample.placements == {}
    assert [measure.name for measure in sample.measures] == [measure.name for measure in quiet.measures]


def test_labels_with_state():
    print("checking the offsets carry the arc label with its state")
    pins = dict(KINDS["clock_arc"][1], state="@SCE=1")
    sample = droop_sample(pins=pins)
    assert set(sample.placements) == {"CLK-Q@SCE=1.offset_rise", "CLK-Q@SCE=1.offset_fall"}
    assert set(droop_sample("enable_arc").placements) == {"GATE-Q.offset_rise", "GATE-Q.offset_fall"}
    assert set(droop_sample("gate_arc").placements) == {"CLK-GCLK.offset_rise", "CLK-GCLK.offset_fall"}


def clearances(kind, sample):
    """Quiet rail (ps) between each dip and the input events and stop around it."""
    times = {key: value * 1e12 for key, value in sample.params.items() if key.startswith("t") or "ramp" in key}
    onset1, onset2 = times["tdip1"], times["tdip2"]
    end1, end2 = onset1 + decks.DROOP_CLEAR_PS, onset2 + decks.DROOP_CLEAR_PS
    found = {"dip 1 to dip 2": onset2 - end1, "dip 2 to stop": sample.stop_ps - end2}
    if kind == "gate_arc":
        found.update({"start to dip 1": onset1, "dip 1 to clock fall": times["tclockfall"] - end1})
    else:
        found.update({"data 1 to dip 1": onset1 - times["tdata1"] - times["dramp"],
                      "dip 1 to data 2": times["tdata2"] - end1,
                      "data 2 to dip 2": onset2 - times["tdata2"] - times["dramp"]})
    return found


@pytest.mark.parametrize("kind", list(KINDS))
def test_box_timeline_room(kind):
    print(f"checking {kind} keeps both dips one dip length clear of the events over the box's shares")
    for point, rise, fall in CORNER_DELAYS[kind]:
        for share in (decks.DROOP_SHARE_LOW, decks.DROOP_SHARE_HIGH):
            sample = droop_sample(kind, 0.1, share, rise, fall, point)
            found = clearances(kind, sample)
            name = min(found, key=found.get)
            print(f"  {point} share {share:+g}: least clearance {found[name]:.0f} ps ({name}), stop "
                  f"{sample.stop_ps:.0f} ps")
            assert found[name] >= decks.DROOP_CLEAR_PS - 1e-6


def test_refused_placements():
    print("checking placements past the events are refused, and the share at each bound is taken")
    sample = decks.clock_arc_sample(0, *POINT, KINDS["clock_arc"][1])
    ramp = sample.params["ramp"] * 1e12
    clock1 = sample.params["tclock1"] * 1e12
    data1_end = (sample.params["tdata1"] + sample.params["dramp"]) * 1e12
    data2 = sample.params["tdata2"] * 1e12

    # dip 1 against the first data event and the second
    early = (data1_end - clock1 - ramp / 2) / 262.5
    late = (data2 - clock1 - ramp / 2 - decks.DROOP_DOWN_PS - decks.DROOP_UP_PS) / 262.5
    droop_sample(share=early + 1e-6)
    droop_sample(share=late - 1e-6, fall_ps=10.0)
    with pytest.raises(DeckError, match="dip 1 at share .* starts at .* before the input event that ends at 550 ps"):
        droop_sample(share=early - 1e-6)
    with pytest.raises(DeckError, match=f"dip 1 at share .* ends at .* after the input event or stop at {data2:.6g} ps"):
        droop_sample(share=late + 1e-6, fall_ps=10.0)

    # dip 2 against the stop
    stop = sample.stop_ps
    clock2 = sample.params["tclock2"] * 1e12
    last = (stop - clock2 - ramp / 2 - decks.DROOP_DOWN_PS - decks.DROOP_UP_PS) / 237.1
    droop_sample(share=last - 1e-6, rise_ps=10.0)
    with pytest.raises(DeckError, match=f"dip 2 at share .* after the input event or stop at {stop:.6g} ps"):
        droop_sample(share=last + 1e-6, rise_ps=10.0)

    # an onset before time 0, and a first dip over the second
    with pytest.raises(DeckError, match="dip 1 at share -20 starts at .* ps, not after 0"):
        droop_sample(share=-20)
    with pytest.raises(DeckError, match="dip 1 at share -0.6 ends at .* not before dip 2 starts"):
        droop_sample("gate_arc", 0.05, -0.6, 100.0, 20000.0)


# Judging the placement

def test_placement_within_one_step():
    print("checking a measured offset just inside one step of the plan is taken, and just past it rejected, "
          "on either side")
    sample = droop_sample()
    step = sample.step_ps
    for response, planned in sample.placements.items():
        for sign in (1, -1):
            inside = judge(sample, good_line(sample, {response: planned + sign * 0.99 * step}))
            assert inside.accepted, inside.reason
            assert inside.values[response] == pytest.approx(planned + sign * 0.99 * step)
            outside = judge(sample, good_line(sample, {response: planned + sign * 1.01 * step}))
            assert not outside.accepted
            assert f"{response} is" in outside.reason and f"planned {planned:.6g} ps" in outside.reason
            print(f"  {response}: {outside.reason}")


def test_negative_offset_taken():
    print("checking a dip ahead of the edge gives a negative offset, which is not rejected as a delay")
    sample = droop_sample(share=-0.5)
    outcome = judge(sample, good_line(sample))
    assert outcome.accepted, outcome.reason
    assert outcome.values["CLK-Q.offset_rise"] == pytest.approx(-131.25)
    assert outcome.values["CLK-Q.offset_fall"] == pytest.approx(-118.55)


def test_missing_placement_rejected():
    print("checking a missing or failed placement measurement is rejected")
    sample = droop_sample()
    values = good_line(sample)
    del values["dip2"]
    outcome = judge(sample, values)
    assert not outcome.accepted and "dip2 missing or failed" in outcome.reason
    outcome = judge(sample, dict(good_line(sample), dip1="failed"))
    assert not outcome.accepted and "dip1 missing or failed" in outcome.reason

    # a plan with no measurement behind it
    sample.placements["CLK-Q@SCE=1.offset_rise"] = 10.0
    outcome = judge(sample, good_line(sample))
    assert not outcome.accepted and "CLK-Q@SCE=1.offset_rise has no placement measurement" in outcome.reason


# Runs of the product's deck

@pytest.fixture(scope="module")
def kit():
    return kitmod.find_kit()


def run_kind(kit, kind, droops, folder):
    """One batch of quiet samples, then one batch of droop samples placed from their delays; the quiet values
    by point and the droop sample and values by (point, depth, share)."""
    cell, name, label = TABLES[kind]
    table = [table for table in catalogue.describe(kit, cell).tables if table.name == name][0]
    netlist, _ = kitmod.prepare_netlist(kit, cell, folder / "netlists")
    points = sorted({point for point, _, _ in droops})
    samples = [decks.SAMPLE_BUILDERS[kind](number, *point, table.pins) for number, point in enumerate(points)]
    print(f"running {len(samples)} quiet {kind} samples of {cell}")
    job = runner.Job(kind, dict(table.fields, corner="tt"), netlist, samples)
    accepted, failures = runner.run_batch(job, samples, folder / "quiet", kit)
    assert not failures, failures[0].reason
    quiet = {point: accepted[number] for number, point in enumerate(points)}

    # place each dip from the quiet delays of its own point
    samples = []
    for number, (point, depth, share) in enumerate(droops):
        rise, fall = quiet[point][f"{label}.cell_rise"], quiet[point][f"{label}.cell_fall"]
        samples.append(decks.SAMPLE_BUILDERS[kind](number, *point, table.pins,
                                                   droop=DroopPoint(depth, share, rise, fall)))
    print(f"running {len(samples)} droop samples of {cell}")
    job = runner.Job(kind, dict(table.fields, corner="tt"), netlist, samples)
    drooped, failures = runner.run_batch(job, samples, folder / "droop", kit)
    assert not failures, failures[0].reason
    return quiet, {droop: (sample, drooped[sample.index]) for droop, sample in zip(droops, samples)}


@pytest.fixture(scope="module")
def flop(kit, tmp_path_factory):
    return run_kind(kit, "clock_arc", FLOP_DROOPS, tmp_path_factory.mktemp("flop"))


@pytest.fixture(scope="module")
def others(kit, tmp_path_factory):
    return {kind: run_kind(kit, kind, OTHER_DROOPS, tmp_path_factory.mktemp(kind))
            for kind in ("enable_arc", "gate_arc")}


def check_placement(label, quiet, runs):
    for (point, depth, share), (sample, values) in runs.items():
        if depth == 0:
            assert f"{label}.offset_rise" not in values
            continue
        for edge in ("rise", "fall"):
            response = f"{label}.offset_{edge}"
            measured, planned = values[response], sample.placements[response]
            assert planned == pytest.approx(share * quiet[point][f"{label}.cell_{edge}"])
            print(f"  depth {depth:.2f} share {share:+.2f} {edge}: dip {measured:9.4f} ps after the edge, planned "
                  f"{planned:9.4f} ps, {measured - planned:+.4f} ps apart (step {sample.step_ps:.4g} ps)")
            assert abs(measured - planned) <= sample.step_ps


def test_flop_placement(flop):
    print("checking each dip of sg13g2_dfrbp_1 lies at share times the quiet delay, on both edges")
    check_placement("CLK-Q", *flop)


@pytest.mark.parametrize("kind", ["enable_arc", "gate_arc"])
def test_other_placement(others, kind):
    print(f"checking each dip of the {kind} of {TABLES[kind][0]} lies at share times the quiet delay")
    check_placement(TABLES[kind][2], *others[kind])


def compare_same(quiet, values, responses, what):
    """Responses past their tolerance (delays SAME_DELAY, slews SAME_SLEW), with the figures printed."""
    misses = []
    for response in responses:
        change = difference(values[response], quiet[response])
        tolerance = SAME_DELAY if ".cell_" in response else SAME_SLEW
        print(f"  {what}: {response:24s} quiet {quiet[response]:9.5g} ps  droop {values[response]:9.5g} ps  "
              f"{100 * change:+.4f} % (within {100 * tolerance:g} %)")
        if abs(change) > tolerance:
            misses.append(f"{response} {100 * change:+.4f} %")
    return misses


@pytest.mark.parametrize("kind, point, share", [
    ("clock_arc", POINT, 0.4),
    ("clock_arc", POINT, -0.5),
    ("clock_arc", FAST, 0.4),
    pytest.param("enable_arc", POINT, 0.4, marks=breakpoint_miss(
        "sg13g2_dlhq_1 GATE-Q fall_transition moves by +0.121 % (68.140 against 68.058 ps)")),
    pytest.param("enable_arc", POINT, -0.5, marks=breakpoint_miss(
        "sg13g2_dlhq_1 GATE-Q rise_transition moves by -0.286 % (88.655 against 88.910 ps) and fall_transition "
        "by +0.134 %")),
    pytest.param("enable_arc", FAST, 0.4, marks=breakpoint_miss(
        "sg13g2_dlhq_1 GATE-Q rise_transition moves by +0.165 % (12.612 against 12.591 ps)")),
    ("gate_arc", POINT, 0.4),
    pytest.param("gate_arc", POINT, -0.5, marks=breakpoint_miss(
        "sg13g2_slgcp_1 CLK-GCLK rise_transition moves by -0.258 % (91.063 against 91.299 ps)")),
    ("gate_arc", FAST, 0.4),
])
def test_depth_zero_is_quiet(flop, others, kind, point, share):
    print(f"checking the {kind} droop run at depth 0 and share {share} equals the quiet run at {point}, delays "
          f"within {100 * SAME_DELAY:g} % and slews within {100 * SAME_SLEW:g} %")
    quiet, runs = flop if kind == "clock_arc" else others[kind]
    sample, values = runs[point, 0.0, share]
    quiet_sample = decks.SAMPLE_BUILDERS[kind](0, *point, KINDS[kind][1])
    print(f"  droop stop {sample.stop_ps:.6g} ps against quiet {quiet_sample.stop_ps:.6g} ps")
    misses = compare_same(quiet[point], values, sorted(quiet[point]), "depth 0")
    assert not misses, ", ".join(misses)


def test_dip_after_edge(flop):
    print("checking dips that start after Q's 50 % crossing (share 1.1) leave both delays at the quiet delays")
    quiet, runs = flop
    _, values = runs[POINT, 0.08, 1.1]
    misses = compare_same(quiet[POINT], values, ["CLK-Q.cell_rise", "CLK-Q.cell_fall"], "share 1.1")
    assert not misses, ", ".join(misses)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deeper_dip_slower(flop, edge):
    print(f"checking deeper dips over Q's {edge} edge (share 0.4) give longer delays")
    quiet, runs = flop
    response = f"CLK-Q.cell_{edge}"
    delays = [quiet[POINT][response]] + [runs[POINT, depth, 0.4][1][response] for depth in (0.05, 0.10)]
    print(f"  {response}: quiet {delays[0]:.5g} ps, depth 5 % {delays[1]:.5g} ps, depth 10 % {delays[2]:.5g} ps")
    assert delays[0] < delays[1] < delays[2]


# Second deck

def test_against_second_deck(kit, flop, tmp_path):
    depth, share = SECOND_DROOP
    print(f"comparing the droop sample at depth {depth}, share {share} with the second deck, within "
          f"{100 * SECOND_TOLERANCE:g} %")
    log = run_check_deck(kit, SECOND_DECK, tmp_path / "second")
    second = read_measures(log, list(SECOND_PAIRS) + ["quiet_rise_delay", "quiet_fall_delay", "dip_rise_offset",
                                                      "dip_fall_offset"])
    temps = {key: value * 1e-12 for key, value in read_measures(log, ["quiet_temp", "droop_temp"]).items()}
    assert temps == {"quiet_temp": pytest.approx(25.0), "droop_temp": pytest.approx(25.0)}

    # the second deck places its own dips from its own quiet run
    for edge in ("rise", "fall"):
        offset = second[f"dip_{edge}_offset"] - decks.DROOP_DOWN_PS / 2
        print(f"  second deck {edge}: quiet delay {second[f'quiet_{edge}_delay']:.5g} ps, dip {offset:.4f} ps "
              f"after the edge")
        assert offset == pytest.approx(share * second[f"quiet_{edge}_delay"], abs=0.05)

    _, values = flop[1][(POINT, *SECOND_DROOP)]
    for name, response in SECOND_PAIRS.items():
        print(f"  {response:24s} runner {values[response]:9.5g} ps  second deck {second[name]:9.5g} ps  "
              f"{100 * difference(values[response], second[name]):+.3f} %")
    for name, response in SECOND_PAIRS.items():
        assert abs(difference(values[response], second[name])) <= SECOND_TOLERANCE
