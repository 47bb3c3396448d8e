# Cell catalogue checks

import itertools

import pytest

from mocorr import catalogue
from mocorr.catalogue import CatalogueError, evaluate, side_states
from mocorr.kit import KitError, find_kit


def table_of(function, pins, reference):
    # compare a function with a Python reference on every input combination
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        assert evaluate(function, values) == bool(reference(**values)), f"{function} at {values}"


# Liberty functions

@pytest.mark.parametrize("function, pins, reference", [
    ("!A", "A", lambda A: not A),
    ("A'", "A", lambda A: not A),
    ("A*B", "AB", lambda A, B: A and B),
    ("A&B", "AB", lambda A, B: A and B),
    ("A+B", "AB", lambda A, B: A or B),
    ("A|B", "AB", lambda A, B: A or B),
    ("A^B", "AB", lambda A, B: A != B),
    ("!(A^B)", "AB", lambda A, B: A == B),
    ("A B", "AB", lambda A, B: A and B),
    ("A'B", "AB", lambda A, B: not A and B),
    ("A !B", "AB", lambda A, B: A and not B),
    ("A(B+C)", "ABC", lambda A, B, C: A and (B or C)),
    ("(A+B)(B+C)", "ABC", lambda A, B, C: (A or B) and (B or C)),
    ("!(A*B)", "AB", lambda A, B: not (A and B)),
    ("!((A1*A2)+B1)", ["A1", "A2", "B1"], lambda A1, A2, B1: not ((A1 and A2) or B1)),
    ('"(!S*A0)+(S*A1)"', ["S", "A0", "A1"], lambda S, A0, A1: A1 if S else A0),
    ("A+B*C", "ABC", lambda A, B, C: A or (B and C)),
])
def test_evaluate(function, pins, reference):
    print(f"evaluating {function} on every input combination")
    table_of(function, list(pins), reference)


def test_evaluate_unknown_pin():
    print("checking that a pin without a level fails by name")
    with pytest.raises(CatalogueError, match="names C"):
        evaluate("A*C", {"A": 1, "B": 0})


@pytest.mark.parametrize("function", ["A+", "A*(B", "A)(B", "A % B", ""])
def test_evaluate_garbled(function):
    print(f"checking that the garbled function {function!r} fails")
    with pytest.raises(CatalogueError):
        evaluate(function, {"A": 1, "B": 0})


def test_evaluate_three_input_xor():
    print("evaluating A^B^C")
    table_of("A^B^C", "ABC", lambda A, B, C: (A + B + C) % 2 == 1)


def test_evaluate_inverted_xor_operand():
    print("evaluating A^!B")
    table_of("A^!B", "AB", lambda A, B: A == B)


def test_evaluate_postfix_on_group():
    print("evaluating (A+B)'")
    table_of("(A+B)'", "AB", lambda A, B: not (A or B))


def test_evaluate_constants():
    print("evaluating the constants 1 and 0")
    assert evaluate("1", {}) is True
    assert evaluate("0", {}) is False


# Side states

def test_side_states_nand2():
    print("side states of a NAND2: the other input high only")
    assert side_states("!(A*B)", "A", ["A", "B"]) == [{"B": 1}]
    assert side_states("!(A*B)", "B", ["A", "B"]) == [{"A": 1}]


def test_side_states_and_or():
    print("side states of an and-or function, one and several")
    function = "((A1*A2)+(B1*B2))"
    pins = ["A1", "A2", "B1", "B2"]
    states = side_states(function, "A1", pins)
    assert states == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1},
                      {"A2": 1, "B1": 1, "B2": 0}]
    assert side_states("!((A1*A2)+B1)", "A1", ["A1", "A2", "B1"]) == [{"A2": 1, "B1": 0}]
    assert side_states("!((A1*A2)+B1)", "B1", ["A1", "A2", "B1"]) == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_side_states_unrelated_input():
    print("an input the function does not depend on has no side state")
    assert side_states("A*B", "C", ["A", "B", "C"]) == []


# Cell descriptions

def test_describe_flip_flop():
    print("describing sg13g2_dfrbp_1")
    cell = catalogue.describe(find_kit(), "sg13g2_dfrbp_1")
    assert cell.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert sorted(cell.inputs) == ["CLK", "D", "RESET_B"]

    # one clock table holding both outputs
    assert len(cell.tables) == 1
    table = cell.tables[0]
    print(f"table {table.name}, arcs {[arc.label for arc in table.arcs]}")
    assert table.kind == "clock_arc"
    assert table.name == "sg13g2_dfrbp_1.clock_arc.CLK"
    assert table.pins == {"clock": "CLK", "true": "Q", "false": "Q_N", "state": ""}
    assert table.fields["data"] == "D" and table.fields["clear"] == "RESET_B"
    assert table.fields["ports"] == "Q Q_N CLK D RESET_B VDD VSS"
    assert sorted(arc.label for arc in table.arcs) == ["CLK-Q", "CLK-Q_N"]

    # built and unbuilt arcs
    built = sorted(arc.label for arc in cell.arcs if arc.built)
    assert built == ["CLK-Q", "CLK-Q_N"]
    for arc in cell.arcs:
        if arc.built:
            assert arc.table == table.name and arc.timing_type == "rising_edge"
        else:
            print(f"  {arc.label} not built: {arc.reason}")
            assert arc.related == "RESET_B"
            assert arc.table == ""
            assert "RESET_B" in arc.reason and "async_arc" in arc.reason
    assert sum(not arc.built for arc in cell.arcs) == 2


def test_describe_nand2():
    print("describing sg13g2_nand2_1")
    cell = catalogue.describe(find_kit(), "sg13g2_nand2_1")
    assert [table.name for table in cell.tables] == ["sg13g2_nand2_1.comb_arc.A", "sg13g2_nand2_1.comb_arc.B"]
    for table, other in zip(cell.tables, ("B", "A")):
        related = table.pins["input"]
        print(f"  table {table.name}: side source {table.fields['sides']!r}")
        assert table.kind == "comb_arc"
        assert table.pins == {"input": related, "output": "Y"}
        assert table.sense == "negative_unate"
        assert table.fields["sides"] == f"V{other} {other} 0 {{vdd}}"
        assert table.fields["ports"] == "Y A B VDD VSS"
        assert [arc.label for arc in table.arcs] == [f"{related}-Y"]
        assert table.arcs[0].built and table.arcs[0].table == table.name


def test_describe_several_side_states():
    print("describing sg13g2_a21oi_1: the B1 arc has three side states and is not built")
    cell = catalogue.describe(find_kit(), "sg13g2_a21oi_1")
    arcs = {arc.label: arc for arc in cell.arcs}
    assert arcs["B1-Y"].built is False
    assert arcs["B1-Y"].reason.startswith("3 side states")
    assert arcs["A1-Y"].built and arcs["A2-Y"].built
    assert sorted(table.name for table in cell.tables) == [
        "sg13g2_a21oi_1.comb_arc.A1", "sg13g2_a21oi_1.comb_arc.A2"]


def test_describe_unknown_cell():
    print("checking that an unknown cell is refused by name")
    with pytest.raises(KitError, match="sg13g2_nokit_9"):
        catalogue.describe(find_kit(), "sg13g2_nokit_9")


# Sequential cells of the kit beyond sg13g2_dfrbp_1

def test_describe_flop_without_inverted_output():
    print("describing sg13g2_dfrbpq_2: one clock table with Q alone")
    cell = catalogue.describe(find_kit(), "sg13g2_dfrbpq_2")
    assert [table.name for table in cell.tables] == ["sg13g2_dfrbpq_2.clock_arc.CLK"]
    table = cell.tables[0]
    assert table.pins == {"clock": "CLK", "true": "Q", "false": None, "state": ""}
    assert table.fields["loads"] == "Cq Q 0 {load}"
    assert [arc.key for arc in table.arcs] == ["CLK-Q"]
    assert {arc.label: arc.built for arc in cell.arcs} == {"CLK-Q": True, "RESET_B-Q": False}


def test_describe_scan_flop():
    print("describing sg13g2_sdfbbp_1: a table for each level of SCE, each data pin driven against the other")
    cell = catalogue.describe(find_kit(), "sg13g2_sdfbbp_1")
    tables = {table.name: table for table in cell.tables}
    assert sorted(tables) == ["sg13g2_sdfbbp_1.clock_arc.CLK@SCE=0", "sg13g2_sdfbbp_1.clock_arc.CLK@SCE=1"]
    low, high = tables["sg13g2_sdfbbp_1.clock_arc.CLK@SCE=0"], tables["sg13g2_sdfbbp_1.clock_arc.CLK@SCE=1"]
    assert low.fields["data"] == "D" and high.fields["data"] == "SCD"
    print(f"  holds with SCE high:\n{high.fields['holds']}")
    assert "VSET_B SET_B 0 {vdd}" in high.fields["holds"].splitlines()
    assert "VSCE SCE 0 {vdd}" in high.fields["holds"].splitlines()
    assert high.fields["holds"].splitlines()[-1].startswith("VD D 0 pwl(0 {vdd} {tdata1} {vdd}")
    assert low.fields["holds"].splitlines()[-1].startswith("VSCD SCD 0 pwl(0 {vdd} {tdata1} {vdd}")
    assert [arc.key for arc in high.arcs] == ["CLK-Q@SCE=1", "CLK-Q_N@SCE=1"]

    # the when arc comes from its own state, the default arc from both
    written = {arc.name: arc for arc in cell.arcs if arc.built}
    assert sorted(written) == ["CLK-Q", "CLK-Q when SCE", "CLK-Q_N", "CLK-Q_N when SCE"]
    assert written["CLK-Q when SCE"].sources == [(high.name, "CLK-Q@SCE=1")]
    assert written["CLK-Q when SCE"].sdf_cond == "SCE == 1'b1"
    assert written["CLK-Q"].sources == [(low.name, "CLK-Q@SCE=0"), (high.name, "CLK-Q@SCE=1")]
    assert written["CLK-Q_N"].sources == [(low.name, "CLK-Q_N@SCE=0"), (high.name, "CLK-Q_N@SCE=1")]
    unbuilt = sorted(arc.label for arc in cell.arcs if not arc.built)
    assert unbuilt == ["RESET_B-Q", "RESET_B-Q_N", "SET_B-Q", "SET_B-Q_N"]


def test_describe_latch_high_enable():
    print("describing sg13g2_dlhq_1: data through the open latch, and the opening edge of GATE")
    cell = catalogue.describe(find_kit(), "sg13g2_dlhq_1")
    transparent, enable = cell.tables
    assert (transparent.kind, enable.kind) == ("transparent_arc", "enable_arc")
    assert transparent.fields["holds"] == "Venable GATE 0 {vdd}"
    assert enable.pins["opening"] == "rise"
    assert (enable.fields["open"], enable.fields["closed"]) == ("{vdd}", "0")
    arcs = {arc.label: arc for arc in cell.arcs}
    assert arcs["D-Q"].built and arcs["D-Q"].table == transparent.name
    assert arcs["GATE-Q"].built and arcs["GATE-Q"].timing_type == "rising_edge"


def test_describe_latch_low_enable_with_clear():
    print("describing sg13g2_dllrq_1: GATE_N opens falling, RESET_B is held high, its arcs wait")
    cell = catalogue.describe(find_kit(), "sg13g2_dllrq_1")
    transparent, enable = cell.tables
    assert enable.pins["opening"] == "fall"
    assert (enable.fields["open"], enable.fields["closed"]) == ("0", "{vdd}")
    assert transparent.fields["holds"].splitlines() == ["Venable GATE_N 0 0", "VRESET_B RESET_B 0 {vdd}"]
    assert enable.fields["holds"] == "VRESET_B RESET_B 0 {vdd}"
    built = sorted(arc.name for arc in cell.arcs if arc.built)
    assert built == ["D-Q", "GATE_N-Q"]
    assert sorted(arc.timing_type for arc in cell.arcs if not arc.built) == ["clear", "preset"]


def test_describe_clock_gate():
    print("describing sg13g2_slgcp_1: CLK to GCLK with GATE latched and SCE low")
    cell = catalogue.describe(find_kit(), "sg13g2_slgcp_1")
    (table,) = cell.tables
    assert table.name == "sg13g2_slgcp_1.gate_arc.CLK"
    assert table.pins == {"clock": "CLK", "gate": "GATE", "output": "GCLK"}
    assert table.fields["holds"].splitlines() == ["VGATE GATE 0 {vdd}", "VSCE SCE 0 0"]
    (arc,) = cell.arcs
    assert arc.built and arc.timing_type is None and arc.timing_sense == "positive_unate"


# Refusals of sequential functions the decks can't drive

@pytest.mark.parametrize("function, error", [("RESET_B*SET_B", "not a single pin"), ("", "not a single pin")])
def test_control_not_a_single_pin(function, error):
    print(f"checking that the control {function!r} is refused")
    with pytest.raises(catalogue.CatalogueError, match=error):
        catalogue.pin_of(function, "clear", "sg13g2_nokit_1")


def test_active_high_clear_refused():
    print("checking that an active-high clear, which the deck can't pulse, is refused")
    with pytest.raises(catalogue.CatalogueError, match="active high"):
        catalogue.clear_pulse("sg13g2_nokit_1", {"clear": "RESET"})


def test_scan_state_needs_scan_pins():
    print("checking that a next_state over two pins without scan pin types is refused")
    skeleton = catalogue.describe(find_kit(), "sg13g2_sdfbbp_1").skeleton
    for pin in skeleton.pins:
        if pin.name == "SCE":
            pin.nextstate_type = None
    with pytest.raises(catalogue.CatalogueError, match="scan_enable"):
        catalogue.data_states("sg13g2_sdfbbp_1", skeleton, "(SCE*SCD)+(!SCE*D)")


def test_scan_state_capturing_no_pin_refused():
    print("checking that a next_state which captures neither data pin at one SCE level is refused")
    skeleton = catalogue.describe(find_kit(), "sg13g2_sdfbbp_1").skeleton
    with pytest.raises(catalogue.CatalogueError, match=r"SCE=0 next_state .* captures \[\]"):
        catalogue.data_states("sg13g2_sdfbbp_1", skeleton, "SCE*SCD")
