# Latch, statetable and test_cell round trips

import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mocorr import content, kitlib
from mocorr.kitlib import KitLibertyError
from mocorr.liberty import Condition, Provenance, Table, statetable_row, write_library

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "state_groups_good.lib"
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

KIT_CELLS = ["sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1",
             "sg13g2_dfrbp_1", "sg13g2_nand2_1"]
CELL_ATTRIBUTES = ("cell_footprint", "clock_gating_integrated_cell", "dont_touch", "dont_use")
PIN_ATTRIBUTES = ("direction", "function", "state_function", "internal_node", "clock", "nextstate_type",
                  "clock_gate_out_pin", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin")
ARC_ATTRIBUTES = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")
PLACED_GROUPS = ("statetable", "pin", "ff", "latch", "test_cell")

TYPICAL = Condition("typ_1p20V_25C", 1, 1.2, 25.0)
PROVENANCE = Provenance("Mocorr 0.1.0", "ci-20261220-2d9026", "ci", "ihp-sg13g2 stdcell Liberty 0.1.4",
                        "2026-12-20", "ci-20261220-2d9026")


DEMO_CELLS = ["demo_clock_gate", "demo_latch", "demo_scan_flop"]
ROUND_TRIPS = [(KIT_LIB, name) for name in KIT_CELLS] + [(GOOD, name) for name in DEMO_CELLS]


@pytest.fixture(scope="module")
def sources():
    """The kit Liberty and the demo cells, parsed once."""
    if not KIT_LIB.is_file():
        pytest.fail(f"kit Liberty {KIT_LIB} is missing, so the state groups cannot be checked")
    print("parsing the kit Liberty")
    return {KIT_LIB: parse_liberty(KIT_LIB.read_text()), GOOD: parse_liberty(GOOD.read_text())}


# Written cells

def made_up_table():
    return Table("cell_rise", np.array([20.0, 200.0]), np.array([1.0, 30.0]), np.array([[12.0, 40.0], [30.0, 65.0]]))


def written_spec(skeleton):
    """The cell as the write stage builds it, with one made-up table an arc and made-up input capacitances."""
    cell = SimpleNamespace(name=skeleton.name, skeleton=skeleton)
    timings = {}
    for pin in skeleton.pins:
        for arc in pin.timing:
            source = SimpleNamespace(related=arc.related_pin, timing_type=arc.timing_type,
                                     timing_sense=arc.timing_sense, when=arc.when, sdf_cond=arc.sdf_cond)
            timings.setdefault(pin.name, []).append(content.timing_arc(source, [made_up_table()]))
    capacitance = {pin.name: SimpleNamespace(capacitance=2.0, rise=None, fall=None, rise_range=None, fall_range=None)
                   for pin in skeleton.pins if pin.direction == "input"}
    return content.cell_spec(cell, timings, capacitance, 300.0)


def write(path, cells):
    write_library(path, kitlib.read_header(KIT_LIB), TYPICAL, cells, ["Run: state group test"], PROVENANCE)
    return path.read_text()


def cell_group(library, name):
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == name]
    assert len(found) == 1, f"cell {name}: found {len(found)}"
    return found[0]


# Functional content of a parsed cell

def text(value):
    if value is None:
        return None
    return str(getattr(value, "value", value))


def attributes_of(group):
    return {attribute.name: text(attribute.value) for attribute in group.attributes}


def storage(parent, kind):
    found = parent.get_groups(kind)
    assert len(found) <= 1, f"{len(found)} {kind} groups"
    if not found:
        return None
    return [text(argument) for argument in found[0].args], attributes_of(found[0])


def statetable(cell):
    found = cell.get_groups("statetable")
    if not found:
        return None
    inputs, internal = (text(argument).split() for argument in found[0].args)
    joined = re.sub(r"\\\s*\n", " ", text(found[0]["table"]))
    return inputs, internal, [row.split() for row in joined.split(",")]


def scan_content(cell):
    found = cell.get_groups("test_cell")
    if not found:
        return None
    pins = {text(pin.args[0]): attributes_of(pin) for pin in found[0].get_groups("pin")}
    return pins, storage(found[0], "ff")


def pins_of(cell):
    return {text(pin.args[0]): {name: text(pin.get(name)) for name in PIN_ATTRIBUTES}
            for pin in cell.get_groups("pin")}


def arcs_of(cell):
    return {text(pin.args[0]): [[text(arc.get(name)) for name in ARC_ATTRIBUTES] for arc in pin.get_groups("timing")]
            for pin in cell.get_groups("pin") if text(pin["direction"]) in ("output", "inout")}


def placed(cell):
    return [group.group_name for group in cell.groups if group.group_name in PLACED_GROUPS]


# Round trips

@pytest.mark.parametrize("source, name", ROUND_TRIPS, ids=[name for _, name in ROUND_TRIPS])
def test_round_trip(tmp_path, sources, source, name):
    print(f"reading {name} from {source.name}, writing it and reading it back")
    spec = written_spec(kitlib.read_cell(source, name))
    library = parse_liberty(write(tmp_path / "out.lib", [spec]))
    kit, written = cell_group(sources[source], name), cell_group(library, name)

    print("  checking the cell attributes and the group places")
    assert [(item.name, text(item.value)) for item in written.attributes if item.name in CELL_ATTRIBUTES] == \
        [(item.name, text(item.value)) for item in kit.attributes if item.name in CELL_ATTRIBUTES]
    assert placed(written) == placed(kit)

    print("  checking ff, latch, statetable and test_cell")
    assert storage(written, "ff") == storage(kit, "ff")
    assert storage(written, "latch") == storage(kit, "latch")
    assert statetable(written) == statetable(kit)
    assert scan_content(written) == scan_content(kit)

    print("  checking the pins and the timing groups of the outputs")
    assert pins_of(written) == pins_of(kit)
    assert arcs_of(written) == arcs_of(kit)
    for pin in written.get_groups("pin"):
        if text(pin["direction"]) == "input":
            assert pin.get_groups("timing") == []
        if text(pin["direction"]) == "internal":
            assert attributes_of(pin) == {"direction": "internal", "internal_node": text(pin.args[0])}
            assert pin.groups == []


def test_kit_groups_are_present(sources):
    print("checking that the kit cells under test hold every state group and attribute between them")
    cells = {name: cell_group(sources[KIT_LIB], name) for name in KIT_CELLS}
    for kind in ("ff", "latch", "statetable", "test_cell"):
        assert any(cell.get_groups(kind) for cell in cells.values()), kind
    for name in ("clock_gating_integrated_cell", "dont_touch", "dont_use"):
        assert any(name in cell for cell in cells.values()), name
    pins = [pin for cell in cells.values() for pin in pins_of(cell).values()]
    for name in PIN_ATTRIBUTES:
        assert any(pin[name] is not None for pin in pins), name
    assert any(arc[4] for cell in cells.values() for arcs in arcs_of(cell).values() for arc in arcs)
    assert any(arc[1] is None for cell in cells.values() for arcs in arcs_of(cell).values() for arc in arcs)


def test_slgcp_content():
    print("reading sg13g2_slgcp_1 into the cell skeleton")
    cell = kitlib.read_cell(KIT_LIB, "sg13g2_slgcp_1")
    assert cell.attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol",
                               "dont_touch": "true", "dont_use": "true"}
    assert cell.statetable == {"inputs": ["CLK", "GATE", "SCE"], "internal": ["int_GATE"],
                               "table": ["L L L : - : L", "L L H : - : H", "L H L : - : H",
                                         "L H H : - : H", "H - - : - : N"]}
    assert cell.ff is None and cell.latch is None and cell.test_cell is None
    pins = {pin.name: pin for pin in cell.pins}
    assert (pins["int_GATE"].direction, pins["int_GATE"].internal_node) == ("internal", "int_GATE")
    assert pins["GCLK"].state_function == "CLK * int_GATE" and pins["GCLK"].clock_gate_out_pin
    assert pins["CLK"].clock and pins["CLK"].clock_gate_clock_pin
    assert pins["GATE"].clock_gate_enable_pin and pins["SCE"].clock_gate_test_pin
    assert not pins["GATE"].clock_gate_test_pin and not pins["SCE"].clock_gate_enable_pin
    arc = pins["GCLK"].timing[0]
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("CLK", None, "positive_unate")


def test_latch_and_test_cell_content():
    print("reading sg13g2_dllrq_1 and sg13g2_sdfbbp_1 into cell skeletons")
    latch = kitlib.read_cell(KIT_LIB, "sg13g2_dllrq_1")
    assert latch.latch == {"names": ("IQ", "IQN"),
                           "attributes": {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}}
    assert latch.ff is None and latch.attributes == {}

    flop = kitlib.read_cell(KIT_LIB, "sg13g2_sdfbbp_1")
    assert flop.attributes == {"dont_touch": "true", "dont_use": "true"}
    assert flop.ff["attributes"]["next_state"] == "(SCE*SCD)+(!SCE*D)"
    assert flop.test_cell["ff"]["attributes"]["next_state"] == "D"
    assert flop.test_cell["pins"][0] == {"name": "Q", "direction": "output", "function": "IQ",
                                         "signal_type": "test_scan_out"}
    assert flop.test_cell["pins"][2] == {"name": "CLK", "direction": "input", "function": None, "signal_type": None}
    arcs = flop.pins[0].timing
    assert (arcs[0].when, arcs[0].sdf_cond) == ("SCE", "SCE == 1'b1")
    assert (arcs[1].when, arcs[1].sdf_cond) == (None, None)


# Arc without timing_type

@pytest.mark.parametrize("source, name", [(GOOD, "demo_clock_gate"), (KIT_LIB, "sg13g2_slgcp_1")])
def test_arc_without_timing_type_round_trips(tmp_path, source, name):
    print(f"writing {name}, whose CLK to GCLK arc has no timing_type")
    spec = written_spec(kitlib.read_cell(source, name))
    written = write(tmp_path / "out.lib", [spec])
    block = written[written.index("    pin (GCLK) {"):]
    block = block[:block.index("\n    }\n")]
    assert "related_pin : \"CLK\";" in block and "timing_type" not in block
    arcs = cell_group(parse_liberty(written), name).get_groups("pin")[1].get_groups("timing")
    assert len(arcs) == 1 and "timing_type" not in arcs[0] and text(arcs[0]["related_pin"]) == "CLK"


def test_timing_type_stays_when_given(tmp_path):
    print("writing demo_latch, whose arcs both name a timing_type")
    written = write(tmp_path / "out.lib", [written_spec(kitlib.read_cell(GOOD, "demo_latch"))])
    assert "timing_type : combinational;" in written and "timing_type : rising_edge;" in written


# Garbled statetables

@pytest.mark.parametrize("case, message", [
    ("statetable_no_colon.lib", "row 2: row 'L H - : H' has 1 colons, a statetable row needs two"),
    ("statetable_columns.lib", "row 2: row 'L H H : - : H' has 3 input columns, the statetable has 2 (CLK GATE)"),
])
def test_garbled_statetable_case_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(KitLibertyError, match=re.escape(message)) as error:
        kitlib.read_cell(CASES / case, "demo_clock_gate")
    assert "cell demo_clock_gate statetable (CLK GATE : int_GATE): garbled table" in str(error.value)


def edited(tmp_path, old, new):
    source = GOOD.read_text()
    assert source.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(source.replace(old, new))
    return path


ROWS = 'table : "L L : - : L,\\\n               L H : - : H,\\\n               H - : - : N";'


@pytest.mark.parametrize("new, message", [
    ("L H : - : H : L", "has 3 colons"),
    ("L : - : H", "has 1 input columns, the statetable has 2"),
    ("L H : - - : H", "has 2 current state columns, the statetable has 1"),
    ("L H : - : H H", "has 2 next state columns, the statetable has 1"),
    ("L H : : H", "has 0 current state columns"),
    ("L Z : - : H", "holds Z among its input columns"),
    ("L H : - : R", "holds R among its next state columns"),
    ("L H : N : H", "holds N among its current state columns"),
    ("L N : - : H", "holds N among its input columns"),
    ("L H/L : - : H", "holds H/L among its input columns"),
])
def test_garbled_row_fails(tmp_path, new, message):
    print(f"reading a statetable whose second row is {new!r}")
    path = edited(tmp_path, "L H : - : H", new)
    with pytest.raises(KitLibertyError, match=re.escape(message)):
        kitlib.read_cell(path, "demo_clock_gate")


@pytest.mark.parametrize("new, message", [
    ('table : "";', "the table is empty"),
    ('table : "   ";', "the table is empty"),
    ('table : "L L : - : L,\\\n H - : - : N,";', "row 3 is empty"),
    ('table : "L L : - : L,, H - : - : N";', "row 2 is empty"),
    ("", "table is missing"),
])
def test_empty_table_fails(tmp_path, new, message):
    print(f"reading a statetable with table text {new!r}")
    with pytest.raises(KitLibertyError, match=re.escape(message)):
        kitlib.read_cell(edited(tmp_path, ROWS, new), "demo_clock_gate")


@pytest.mark.parametrize("old, new, message", [
    ('("CLK GATE", "int_GATE")', '("CLK GATE")', "needs two arguments"),
    ('("CLK GATE", "int_GATE")', '("", "int_GATE")', "names no input or no internal node"),
    ('("CLK GATE", "int_GATE")', '("CLK EN", "int_GATE")', "inputs EN are neither pins nor internal nodes"),
    ('("CLK GATE", "int_GATE")', '("CLK GATE", "int_GATE IQ")', "has 1 current state columns, the statetable has 2"),
    ('internal_node : "int_GATE";', 'internal_node : "int_LATCH";', "int_LATCH' is not an internal node"),
    ('direction : internal;\n      internal_node : "int_GATE";', "direction : internal;",
     "an internal pin needs its internal_node"),
    ("clock_gate_clock_pin : true;", "clock_gate_clock_pin : yes;", "clock_gate_clock_pin is 'yes'"),
    ("dont_use : true;", "dont_use : maybe;", "dont_use is 'maybe', not true or false"),
    ('clock_gate_out_pin : true;\n      direction : output;', "clock_gate_out_pin : true;\n      direction : input;",
     "only an output pin can have a state_function"),
    ("clock_gate_enable_pin : true;", "clock_gate_out_pin : true;", "clock_gate_out_pin belongs on an output pin"),
    ('data_in : "D";', "", "data_in is missing"),
    ('enable : "EN";', 'enable : "EN";\n      enable_also : "D";', "latch: holds enable_also"),
    ("latch (IQ,IQN)", "latch (IQ)", "needs two state variables"),
    ("signal_type : test_scan_in;", "signal_type : test_scan_in;\n        test_output_only : true;",
     "test_cell pin SI: holds test_output_only"),
    ('next_state : "D";', "", "test_cell ff: next_state is missing"),
    ("      pin (SE) {\n        direction : input;\n        signal_type",
     "      pin (SX) {\n        direction : input;\n        signal_type", "test_cell: pin SX is not a pin of the cell"),
    ("test_cell () {", "test_cell (demo) {", "takes no arguments"),
])
def test_garbled_state_content_fails(tmp_path, old, new, message):
    print(f"reading the demo cells with {old!r} made {new!r}")
    path = edited(tmp_path, old, new)
    with pytest.raises(KitLibertyError, match=re.escape(message)):
        for name in ("demo_clock_gate", "demo_latch", "demo_scan_flop"):
            kitlib.read_cell(path, name)


def test_second_state_group_fails(tmp_path):
    print("reading a cell with two latch groups")
    latch = '    latch (IQ,IQN) {\n      data_in : "D";\n      enable : "EN";\n    }\n'
    path = edited(tmp_path, latch, latch + latch)
    with pytest.raises(KitLibertyError, match="holds 2 latch groups"):
        kitlib.read_cell(path, "demo_latch")


@pytest.mark.parametrize("row, normal", [
    ("R F - H L : - : N", "R F - H L : - : N"),
    ("  L   H R F -:L:X ", "L H R F - : L : X"),
    ("H L - - - : H : -", "H L - - - : H : -"),
])
def test_statetable_alphabet(row, normal):
    print(f"reading the row {row!r}")
    assert statetable_row(row, ["A", "B", "C", "D", "E"], ["IQ"]) == normal


# Checks of the writer

def clock_gate():
    return written_spec(kitlib.read_cell(GOOD, "demo_clock_gate"))


def scan_flop():
    return written_spec(kitlib.read_cell(GOOD, "demo_scan_flop"))


def pin(cell, name):
    return next(item for item in cell.pins if item.name == name)


def set_row(cell, row):
    cell.statetable["table"][1] = row


def set_internal_cap(cell):
    pin(cell, "int_GATE").capacitance_ff = 1.0


def set_internal_timing(cell):
    pin(cell, "int_GATE").timing = list(pin(cell, "GCLK").timing)


def set_stray_node(cell):
    pin(cell, "int_GATE").internal_node = "int_LATCH"


def set_unknown_attribute(cell):
    cell.attributes["is_filler_cell"] = "true"


def set_sdf_cond(cell):
    pin(cell, "GCLK").timing[0].sdf_cond = 'CLK == "1"'


def set_timing_type(cell):
    pin(cell, "GCLK").timing[0].timing_type = "rising edge"


def set_latch_name(cell):
    cell.latch = {"names": ('IQ"', "IQN"), "attributes": {"enable": "CLK", "data_in": "GATE"}}


def set_latch_without_data(cell):
    cell.latch = {"names": ("IQ", "IQN"), "attributes": {"enable": "CLK"}}


def set_gate_name(cell):
    cell.attributes["clock_gating_integrated_cell"] = "latch posedge"


def set_state_function_on_input(cell):
    pin(cell, "GATE").state_function = "CLK"


def set_enable_on_output(cell):
    pin(cell, "GCLK").clock_gate_enable_pin = True


def set_test_pin(cell):
    cell.test_cell["pins"][3]["name"] = "SX"


def set_signal_type(cell):
    cell.test_cell["pins"][3]["signal_type"] = "test scan in"


def set_test_direction(cell):
    cell.test_cell["pins"][1]["direction"] = "output"


def set_preset_level(cell):
    cell.test_cell["ff"]["attributes"]["clear_preset_var1"] = "Q"


@pytest.mark.parametrize("build, breaker, message", [
    (clock_gate, lambda cell: set_row(cell, "L H : - : Q"), "holds Q among its next state columns"),
    (clock_gate, lambda cell: set_row(cell, 'L H : - : "'), "holds \" among its next state columns"),
    (clock_gate, lambda cell: set_row(cell, "L H : - : H,"), "holds H, among its next state columns"),
    (clock_gate, lambda cell: set_row(cell, "L H : - : H, H H : - : H"), "has 4 colons"),
    (clock_gate, lambda cell: set_row(cell, "L H - : H"), "has 1 colons"),
    (clock_gate, lambda cell: set_row(cell, "L H H : - : H"), "has 3 input columns"),
    (clock_gate, lambda cell: cell.statetable.update(table=[]), "the table must be a non-empty list of rows"),
    (clock_gate, lambda cell: cell.statetable.update(inputs=["CLK", "GATE\""]), "is not a plain Liberty name"),
    (clock_gate, set_internal_cap, "an internal pin carries only its internal_node, not capacitance_ff"),
    (clock_gate, set_internal_timing, "an internal pin carries only its internal_node, not timing"),
    (clock_gate, set_stray_node, "internal_node 'int_LATCH' is not an internal node"),
    (clock_gate, set_unknown_attribute, "unknown cell attributes ['is_filler_cell']"),
    (clock_gate, set_gate_name, "clock_gating_integrated_cell 'latch posedge' is not a plain Liberty name"),
    (clock_gate, set_sdf_cond, "sdf_cond 'CLK == \"1\"' holds \", which would end its Liberty string"),
    (clock_gate, set_timing_type, "timing_type 'rising edge' is not a plain Liberty name"),
    (clock_gate, set_latch_name, "latch state variable 'IQ\"' is not a plain Liberty name"),
    (clock_gate, set_latch_without_data, "latch: data_in missing"),
    (clock_gate, set_state_function_on_input, "only an output pin can have a state_function"),
    (clock_gate, set_enable_on_output, "clock_gate_enable_pin belongs on an input pin"),
    (scan_flop, set_test_pin, "test_cell: pin SX is not a pin of the cell"),
    (scan_flop, set_signal_type, "signal_type 'test scan in' is not a plain Liberty name"),
    (scan_flop, set_test_direction, "test_cell: pin CLK is 'output', the cell has it 'input'"),
    (scan_flop, set_preset_level, "clear_preset_var1 is 'Q'"),
])
def test_bad_state_content_writes_nothing(tmp_path, build, breaker, message):
    path = tmp_path / "out.lib"
    good = write(path, [clock_gate(), scan_flop()])
    cell = build()
    breaker(cell)
    print(f"writing {cell.name} broken so that it fails with: {message}")
    cells = [cell, scan_flop()] if cell.name == "demo_clock_gate" else [clock_gate(), cell]
    with pytest.raises(ValueError, match=re.escape(message)):
        write(path, cells)
    assert path.read_text() == good


def test_skeleton_is_left_alone():
    print("editing a written cell and checking the skeleton it came from")
    skeleton = kitlib.read_cell(GOOD, "demo_scan_flop")
    spec = written_spec(skeleton)
    spec.ff["attributes"]["next_state"] = "SI"
    spec.test_cell["pins"][0]["signal_type"] = None
    assert skeleton.ff["attributes"]["next_state"] == "(SE*SI)+(!SE*D)"
    assert skeleton.test_cell["pins"][0]["signal_type"] == "test_scan_out"


# Catalogue cells of today

@pytest.mark.parametrize("name", ["sg13g2_dfrbp_1", "sg13g2_nand2_1"])
def test_catalogue_cell_spec(name):
    from mocorr import catalogue, kit

    print(f"building the written content of {name} from its catalogue cell")
    cell = catalogue.describe(kit.find_kit(), name)
    timings = {}
    for arc in content.written_arcs(cell):
        timings.setdefault(arc.output, []).append(content.timing_arc(arc, [made_up_table()]))
    capacitance = {pin: SimpleNamespace(capacitance=2.0, rise=2.1, fall=1.9, rise_range=None, fall_range=None)
                   for pin in cell.inputs}
    spec = content.cell_spec(cell, timings, capacitance, 300.0)
    assert spec.ff == cell.skeleton.ff and spec.attributes == {} and spec.latch is None
    assert spec.statetable is None and spec.test_cell is None
    for written in spec.pins:
        assert written.internal_node is None and written.state_function is None
        for arc in written.timing:
            assert arc.sdf_cond == getattr(next(item for item in cell.arcs if item.related == arc.related_pin
                                                and item.output == written.name), "sdf_cond", None)
