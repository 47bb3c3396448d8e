# Kit Liberty reader tests

import os
from pathlib import Path

import numpy as np
import pytest

from mocorr import kitlib
from mocorr.kitlib import KitLibertyError

CASES = Path(__file__).parent / "cases"
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
GOOD = CASES / "liberty_header_good.lib"


def kit_path():
    if not KIT_LIB.is_file():
        pytest.fail(f"kit Liberty {KIT_LIB} is missing, so the kit reader cannot be checked")
    return KIT_LIB


# Header of the kit

def test_kit_header():
    print(f"reading the header of {kit_path().name}")
    header = kitlib.read_header(kit_path())
    assert header.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.delay_model == "table_lookup"
    assert header.units["time_unit"] == "1ns"
    assert header.units["capacitive_load_unit"] == "1,pf"
    assert header.units["voltage_unit"] == "1V"
    assert header.time_scale_ps == 1000.0
    assert header.cap_scale_ff == 1000.0

    print("checking thresholds 50/20/80")
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header.thresholds["slew_derate_from_library"] == 1
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1, 1.2, 25)


def test_kit_delay_grid():
    header = kitlib.read_header(kit_path())
    template = header.templates["TIMING_DELAY_7x7ds1"]
    assert template.kind == "lu_table_template"
    slew, load = kitlib.grid(header, "TIMING_DELAY_7x7ds1")
    print(f"delay grid: slew {slew} ps, load {load} fF")
    assert slew.shape == (7,) and load.shape == (7,)
    assert slew[0] == pytest.approx(18.6) and slew[-1] == pytest.approx(2507.4)
    assert load[0] == pytest.approx(1.0) and load[-1] == pytest.approx(300.0)
    assert np.all(np.diff(slew) > 0) and np.all(np.diff(load) > 0)
    assert header.templates["POWER_7x7ds1"].kind == "power_lut_template"


def test_parse_is_cached():
    print("parsing the kit Liberty twice")
    assert kitlib._parse(kit_path()) is kitlib._parse(kit_path())


# Synthetic headers

def test_synthetic_header_units():
    header = kitlib.read_header(GOOD)
    print(f"synthetic header units {header.units}")
    assert header.time_scale_ps == 10.0
    assert header.cap_scale_ff == 1.0
    slew, load = kitlib.grid(header, "DEMO_DELAY_3x2")
    np.testing.assert_allclose(slew, [20.0, 200.0, 2000.0])
    np.testing.assert_allclose(load, [1.0, 50.0])


@pytest.mark.parametrize("case, item", [
    ("no_threshold", "slew_upper_threshold_pct_rise is missing"),
    ("bad_threshold", "input_threshold_pct_fall is not a number"),
    ("bad_unit", "time_unit '1fortnight'"),
    ("garbled", "garbled Liberty near line 14"),
])
def test_broken_header_fails(case, item):
    path = CASES / f"liberty_header_{case}.lib"
    print(f"reading {path.name}, expecting '{item}'")
    with pytest.raises(KitLibertyError) as caught:
        kitlib.read_header(path)
    assert item in str(caught.value)
    assert path.name in str(caught.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    print(f"reading {path}")
    with pytest.raises(KitLibertyError, match="absent.lib"):
        kitlib.read_header(path)


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, fails", [
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 100;", False),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 100.01;", True),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 0;", False),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : -0.01;", True),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;", True),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;", True),
    ("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 79.99;", False),
    ("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 80;", True),
])
def test_threshold_limits(tmp_path, old, new, fails):
    path = edited(tmp_path, old, new)
    print(f"header with '{new}' should {'fail' if fails else 'pass'}")
    if fails:
        with pytest.raises(KitLibertyError, match=new.split(" ")[0]):
            kitlib.read_header(path)
    else:
        kitlib.read_header(path)


@pytest.mark.parametrize("old, new", [
    ("  delay_model : table_lookup;\n", ""),
    ("  nom_temperature : 25;\n", ""),
    ('  voltage_unit : "1V";\n', ""),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,nf);"),
    ('current_unit : "1mA";', 'current_unit : "1mQ";'),
])
def test_header_item_missing_or_unknown(tmp_path, old, new):
    name = old.split()[0]
    print(f"header with {name} removed or changed")
    with pytest.raises(KitLibertyError, match=name):
        kitlib.read_header(edited(tmp_path, old, new))


@pytest.mark.parametrize("text, scale", [("1ns", 1000.0), ("10ps", 10.0), ("1ps", 1.0), ("100ps", 100.0)])
def test_time_units(text, scale):
    print(f"time unit {text}")
    assert kitlib.time_scale_ps(text) == scale


@pytest.mark.parametrize("text, scale", [("1,pf", 1000.0), ("1,ff", 1.0), ("1,PF", 1000.0)])
def test_cap_units(text, scale):
    print(f"capacitance unit {text}")
    assert kitlib.cap_scale_ff(text) == scale


@pytest.mark.parametrize("helper, text", [
    (kitlib.time_scale_ps, "1ms"), (kitlib.time_scale_ps, "ns"), (kitlib.time_scale_ps, "0ns"),
    (kitlib.cap_scale_ff, "1,nf"), (kitlib.cap_scale_ff, "pf"), (kitlib.voltage_scale_v, "1kV"),
])
def test_unknown_units_fail(helper, text):
    print(f"{helper.__name__}({text!r}) should fail")
    with pytest.raises(KitLibertyError):
        helper(text)


def test_grid_needs_a_delay_template():
    header = kitlib.read_header(GOOD)
    print("asking for a constraint template and for an absent one")
    with pytest.raises(KitLibertyError, match="DEMO_CONSTRAINT_2x2"):
        kitlib.grid(header, "DEMO_CONSTRAINT_2x2")
    with pytest.raises(KitLibertyError, match="NO_SUCH_TEMPLATE"):
        kitlib.grid(header, "NO_SUCH_TEMPLATE")


# Cells

def test_flop_skeleton():
    print("reading sg13g2_dfrbp_1")
    cell = kitlib.read_cell(kit_path(), "sg13g2_dfrbp_1")
    assert cell.area > 0
    assert cell.footprint == "dfrbp"
    assert cell.ff["names"] == ("IQ", "IQN")
    assert cell.ff["attributes"] == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}

    pins = {pin.name: pin for pin in cell.pins}
    assert set(pins) == {"Q", "Q_N", "CLK", "D", "RESET_B"}
    assert pins["CLK"].clock and pins["CLK"].direction == "input"
    assert not pins["D"].clock and pins["D"].nextstate_type == "data"
    assert pins["Q"].function == "IQ" and pins["Q_N"].function == "IQN"

    print("checking the arcs of Q")
    arcs = {arc.related_pin: arc for arc in pins["Q"].timing}
    assert (arcs["CLK"].timing_type, arcs["CLK"].timing_sense) == ("rising_edge", "non_unate")
    assert (arcs["RESET_B"].timing_type, arcs["RESET_B"].timing_sense) == ("clear", "positive_unate")
    assert pins["Q_N"].timing[1].timing_type == "preset"

    print("checking that no values were taken from the kit")
    for pin in cell.pins:
        assert pin.capacitance_ff is None and pin.max_capacitance_ff is None and pin.max_transition_ps is None
        for arc in pin.timing:
            assert arc.tables == []
    assert pins["CLK"].timing == [] and pins["D"].timing == []


def test_when_and_sdf_cond():
    print("reading sg13g2_a21o_1")
    cell = kitlib.read_cell(kit_path(), "sg13g2_a21o_1")
    output = cell.pins[0]
    assert output.name == "X" and output.direction == "output"
    first = output.timing[0]
    assert first.related_pin == "A1"
    assert first.when == "!B1"
    assert first.sdf_cond == "B1 == 1'b0"
    assert cell.ff is None


def test_absent_cell_fails():
    print("reading the made-up cell nokit_cell")
    with pytest.raises(KitLibertyError, match="nokit_cell"):
        kitlib.read_cell(kit_path(), "nokit_cell")


@pytest.mark.parametrize("cell, item", [
    ("sg13g2_ebufn_2", "three_state"),
    ("sg13g2_decap_4", "is_decap_cell"),
    ("sg13g2_tiehi", "driver_type"),
])
def test_unsupported_cell_fails(cell, item):
    print(f"reading {cell}, which holds {item}")
    with pytest.raises(KitLibertyError, match=item):
        kitlib.read_cell(kit_path(), cell)


@pytest.mark.parametrize("cell, group", [
    ("sg13g2_dlhq_1", "latch"),
    ("sg13g2_sdfrbp_1", "test_cell"),
    ("sg13g2_lgcp_1", "statetable"),
])
def test_state_group_cells_read(cell, group):
    print(f"reading {cell}, which holds a {group} group")
    spec = kitlib.read_cell(kit_path(), cell)
    assert getattr(spec, group) is not None


def test_arc_without_timing_type():
    print("reading demo_odd_buf, whose arc has no timing_type")
    arc = kitlib.read_cell(GOOD, "demo_odd_buf").pins[0].timing[0]
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("A", None, "positive_unate")
    cell = kitlib.read_cell(GOOD, "demo_buf")
    assert cell.pins[0].timing[0].timing_type == "combinational"
