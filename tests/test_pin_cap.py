# Pin capacitance as charge over swing

import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from mocorr import catalogue, decks, runner
from mocorr import kit as kitmod
from mocorr.stages.write import CAP_SLEW_PS, pin_capacitance

CAP_CELL = Path(__file__).parent / "cases" / "check_cap_cell.sp"
EXPECTED_FF = 7.0
TOLERANCE = 0.01
CEILING_FF = 10.0
VDD, TEMP = 1.2, 25.0


def capacitance_ff(values, pin, vdd):
    """Rise and fall capacitance in fF; the source delivers charge on the rising edge, so it is negative."""
    for edge in ("rise", "fall"):
        if f"{pin}.{edge}_charge" not in values:
            raise KeyError(f"no {edge} charge of pin {pin} in {sorted(values)}")
    return (-values[f"{pin}.rise_charge"] / vdd * 1e15, values[f"{pin}.fall_charge"] / vdd * 1e15)


def agrees(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


def plausible(capacitance):
    return 0.0 < capacitance < CEILING_FF


def measure(kit, netlist, cell, ports, pin, sides, loads, folder):
    sample = decks.pin_cap_sample(0, VDD, TEMP, pin, CAP_SLEW_PS)
    fields = {"corner": "tt", "cell": cell, "ports": " ".join(ports), "input": pin, "sides": sides,
              "loads": loads}
    job = runner.Job("pin_cap", fields, netlist, [sample])
    accepted, failures = runner.run_batch(job, [sample], folder, kit)
    assert not failures, failures[0].reason
    return capacitance_ff(accepted[0], pin, VDD)


# Helpers and limits

def test_capacitance_sign():
    print("checking charge over swing keeps the sign of each edge")
    rise, fall = capacitance_ff({"A.rise_charge": -8.4e-15, "A.fall_charge": 6.0e-15}, "A", 1.2)
    assert rise == pytest.approx(7.0)
    assert fall == pytest.approx(5.0)


def test_capacitance_missing_charge():
    print("checking a missing charge is an error")
    with pytest.raises(KeyError, match="no fall charge of pin A"):
        capacitance_ff({"A.rise_charge": -8.4e-15}, "A", 1.2)
    with pytest.raises(KeyError, match="no rise charge of pin A"):
        capacitance_ff({"A.fall_charge": 8.4e-15}, "A", 1.2)


def test_tolerance():
    print("checking 1 % agreement just inside and just outside, in both orders")
    assert agrees(7.069, 7.0)
    assert agrees(7.0, 7.069)
    assert not agrees(7.071, 7.0)
    assert not agrees(7.0, 7.071)
    assert agrees(6.931, 7.0)
    assert not agrees(6.929, 7.0)


def test_plausible_limits():
    print("checking the 0 to 10 fF range just inside and just outside")
    assert plausible(0.001)
    assert not plausible(0.0)
    assert not plausible(-0.001)
    assert plausible(9.999)
    assert not plausible(10.001)


def test_missing_netlist(tmp_path):
    print("checking a missing cell netlist stops the run")
    kit = kitmod.find_kit()
    with pytest.raises(FileNotFoundError, match="nocell.sp"):
        measure(kit, tmp_path / "nocell.sp", "nocell", ["Y", "A", "VDD", "VSS"], "A", "* none",
                "CY Y 0 1f", tmp_path / "run")


# Two plain capacitors

def test_cap_cell(tmp_path):
    kit = kitmod.find_kit()
    print(f"5 fF to ground and 2 fF to the supply on pin A at {VDD} V, {TEMP} C")
    rise, fall = measure(kit, CAP_CELL, "check_cap_cell", ["Y", "A", "VDD", "VSS"], "A", "* none",
                         "CY Y 0 1f", tmp_path / "direct")
    print(f"  deck: rise {rise:.5g} fF, fall {fall:.5g} fF")
    assert agrees(rise, EXPECTED_FF), f"rise capacitance {rise:.5g} fF is not {EXPECTED_FF} fF within 1 %"
    assert agrees(fall, EXPECTED_FF), f"fall capacitance {fall:.5g} fF is not {EXPECTED_FF} fF within 1 %"

    # run the flow's own pin capacitance stage on the same cell
    (tmp_path / "netlists").mkdir()
    shutil.copy(CAP_CELL, tmp_path / "netlists" / "check_cap_cell.sp")
    # describe Y as a buffer of A, so that A acts in the one state there is
    flow = SimpleNamespace(build=tmp_path, kit=kit, say=print)
    cell = SimpleNamespace(name="check_cap_cell", inputs=["A"], ports=["Y", "A", "VDD", "VSS"],
                           skeleton=SimpleNamespace(ff=None, pins=[
                               SimpleNamespace(name="A", direction="input", function=None),
                               SimpleNamespace(name="Y", direction="output", function="A")]))
    condition = SimpleNamespace(name="tt_1p20V_25C", process="tt", vdd=VDD, temp=TEMP)
    cache = runner.Cache(tmp_path / "cache", "check_cap_cell")
    measured, tables = pin_capacitance(flow, cell, condition, cache)
    rise, fall = measured["A"].rise, measured["A"].fall
    print(f"  flow: rise {rise:.5g} fF, fall {fall:.5g} fF")
    print(tables[0])
    assert measured["A"].rise_range is None and "| none |" in tables[0]
    assert agrees(rise, EXPECTED_FF), f"flow rise capacitance {rise:.5g} fF is not {EXPECTED_FF} fF within 1 %"
    assert agrees(fall, EXPECTED_FF), f"flow fall capacitance {fall:.5g} fF is not {EXPECTED_FF} fF within 1 %"


# A kit cell in both side states

def test_nand2_pin_a(tmp_path):
    kit = kitmod.find_kit()
    cell = catalogue.describe(kit, "sg13g2_nand2_1")
    netlist, _ = kitmod.prepare_netlist(kit, cell.name, tmp_path / "netlists")
    print(f"sg13g2_nand2_1 pin A at {VDD} V, {TEMP} C")
    for level, source in (("high", "VB B 0 {vdd}"), ("low", "VB B 0 0")):
        rise, fall = measure(kit, netlist, cell.name, cell.ports, "A", source, "CY Y 0 1f",
                             tmp_path / f"b_{level}")
        print(f"  B {level}: rise {rise:.4g} fF, fall {fall:.4g} fF")
        assert plausible(rise) and plausible(fall), f"B {level}: capacitance outside 0 to {CEILING_FF} fF"
