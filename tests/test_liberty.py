# Liberty writer and table refinement tests

import copy
import dataclasses
import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mocorr import kitlib
from mocorr.liberty import (
    OPEN_OUTPUT_SHIFT_PCT, CellSpec, Condition, PinSpec, Provenance, RefinementMiss, Table, TimingArc, bilinear,
    refine_table, write_library,
)
from support import KIT_LOAD, KIT_SLEW, check_off_grid, ratio_to_limit

CASES = Path(__file__).parent / "cases"
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

# Bilinear interpolation

INDEX_1 = [10.0, 20.0, 40.0]
INDEX_2 = [1.0, 4.0, 10.0]
VALUES = [[1.0, 3.0, 7.0],
          [2.0, 6.0, 11.0],
          [5.0, 8.0, 20.0]]


@pytest.mark.parametrize("x1, x2, expected, where", [
    (30.0, 8.0, 38.0 / 3.0, "last interval of both axes"),
    (12.0, 2.0, 2.0, "first interval of both axes"),
    (30.0, 2.0, 14.0 / 3.0, "last interval of axis 1, first of axis 2"),
    (12.0, 8.0, 6.4, "first interval of axis 1, last of axis 2"),
    (50.0, 16.0, 40.0, "beyond the high end of both axes"),
    (5.0, 0.0, 1.0 / 6.0, "below the low end of both axes"),
    (40.0, 10.0, 20.0, "the far corner"),
    (20.0, 4.0, 6.0, "an inner grid point"),
])
def test_bilinear_by_hand(x1, x2, expected, where):
    print(f"bilinear at ({x1}, {x2}), {where}")
    assert bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12)


def test_bilinear_vectorised():
    print("bilinear on arrays")
    result = bilinear(INDEX_1, INDEX_2, VALUES, np.array([30.0, 12.0]), np.array([8.0, 2.0]))
    np.testing.assert_allclose(result, [38.0 / 3.0, 2.0])


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([10.0, 20.0, 20.0], INDEX_2, VALUES, "strictly increasing"),
    ([10.0, 30.0, 20.0], INDEX_2, VALUES, "strictly increasing"),
    ([10.0, np.nan, 40.0], INDEX_2, VALUES, "NaN"),
    ([10.0], [1.0], [[1.0]], "at least two"),
    (INDEX_1, INDEX_2, [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]], "shape"),
])
def test_bilinear_rejects_bad_tables(index_1, index_2, values, message):
    print(f"bilinear on a bad table ({message})")
    with pytest.raises(ValueError, match=message):
        bilinear(index_1, index_2, values, 15.0, 2.0)


# Table refinement

def smooth_delay(slew, load):
    return 15 + 2.1 * load + 0.12 * slew + 0.0015 * slew * load - 1.5e-5 * slew ** 2 + 6 * np.sqrt(load + 4)


def test_refinement_converges():
    corners = smooth_delay(KIT_SLEW[[0, 0, -1, -1]], KIT_LOAD[[0, -1, 0, -1]])
    print(f"refining a smooth delay with corners {np.round(corners, 2)} ps")
    assert len(set(np.round(corners, 6))) == 4
    index_1, index_2, values = refine_table(smooth_delay, KIT_SLEW, KIT_LOAD, group="cell_rise")
    print(f"  {len(index_1)} x {len(index_2)} points")
    assert set(KIT_SLEW) <= set(index_1) and set(KIT_LOAD) <= set(index_2)
    assert len(index_1) <= 32 and len(index_2) <= 32
    np.testing.assert_allclose(values, smooth_delay(*np.meshgrid(index_1, index_2, indexing="ij")))

    print("  checking random points off the grid in both axes")
    generator = np.random.default_rng(7)
    slew = generator.uniform(index_1[0], index_1[-1], 20000)
    load = generator.uniform(index_2[0], index_2[-1], 20000)
    assert ratio_to_limit(index_1, index_2, values, smooth_delay, slew, load).max() <= 1

    print("  checking the last interval of both axes")
    slew = generator.uniform(index_1[-2], index_1[-1], 2000)
    load = generator.uniform(index_2[-2], index_2[-1], 2000)
    assert ratio_to_limit(index_1, index_2, values, smooth_delay, slew, load).max() <= 1


def bent_delay(slew, load):
    return 30 + 1.5 * load + 0.05 * slew + 3.75 * np.logaddexp(0, (slew - 800) / 15) + 0.001 * slew * load


def test_sharp_bend_gets_points():
    print("refining a delay that bends sharply at 800 ps")
    index_1, index_2, values = refine_table(bent_delay, KIT_SLEW, KIT_LOAD, group="cell_fall")
    added = sorted(set(index_1) - set(KIT_SLEW))
    print(f"  added slew points {np.round(added, 1)}")
    assert len(added) >= 4
    assert all(640.8 < point < 1263.0 for point in added)
    generator = np.random.default_rng(8)
    slew = generator.uniform(640.8, 1263.0, 20000)
    load = generator.uniform(index_2[0], index_2[-1], 20000)
    assert ratio_to_limit(index_1, index_2, values, bent_delay, slew, load).max() <= 1


# Soft kinks at three quarters of the last interval of each axis. With checks at edge midpoints and
# cell centres only, neither last interval was split and random points reached 1.22 times the limit.
def late_bends(slew, load):
    return (20 + 0.04 * slew + 1.1 * load + 0.0008 * slew * load
            + 0.045 * np.logaddexp(0, (slew - 2196.3) / 15) + 0.135 * np.logaddexp(0, (load - 270.0) / 1.5))


def test_quarter_points_catch_off_centre_bends():
    corners = late_bends(KIT_SLEW[[0, 0, -1, -1]], KIT_LOAD[[0, -1, 0, -1]])
    print(f"refining a delay with bends at three quarters of the last intervals, corners {np.round(corners, 2)} ps")
    assert len(set(np.round(corners, 6))) == 4
    index_1, index_2, values = refine_table(late_bends, KIT_SLEW, KIT_LOAD, group="cell_rise")
    print(f"  {len(index_1)} x {len(index_2)} points, slew {np.round(index_1, 1).tolist()}, "
          f"load {np.round(index_2, 1).tolist()}")
    assert set(KIT_SLEW) <= set(index_1) and set(KIT_LOAD) <= set(index_2)
    assert np.any((index_1 > KIT_SLEW[-2]) & (index_1 < KIT_SLEW[-1]))
    assert np.any((index_2 > KIT_LOAD[-2]) & (index_2 < KIT_LOAD[-1]))

    check_off_grid(late_bends, index_1, index_2, values, seed=17)


def falling_curvature(x):
    # Second derivative from 0.4 at 0 down to 0.34 at 100, so each interval of 6.25 needs a split
    # (midpoint error 1.67 to 1.95 ps) and the last one needs it least
    return 1000 + 0.2 * x ** 2 - 1e-4 * x ** 3


@pytest.mark.parametrize("axis", [1, 2])
def test_default_limit_of_32_points(axis):
    sixteenths = np.linspace(0.0, 100.0, 17)
    wide = [0.0, 100.0]
    grids = (sixteenths, wide) if axis == 1 else (wide, sixteenths)

    def needs_33(slew, load):
        return falling_curvature(slew if axis == 1 else load)

    def needs_32(slew, load):
        return falling_curvature(np.minimum(slew if axis == 1 else load, 93.75))

    print(f"axis {axis}: a curve that needs all 16 intervals split, 33 points")
    with pytest.raises(RefinementMiss) as caught:
        refine_table(needs_33, *grids, rel=0.0, floor_ps=1.0, group="cell_fall")
    miss = caught.value
    print(f"  {miss}")

    # Quarter points of the last interval, the one left unsplit
    low, high = 93.75, 100.0
    points = low + np.array([0.25, 0.5, 0.75]) * (high - low)
    line = falling_curvature(low) + (falling_curvature(high) - falling_curvature(low)) * (points - low) / (high - low)
    errors = np.abs(line - falling_curvature(points))
    worst = np.argmax(errors)
    assert miss.group == "cell_fall" and miss.max_points == 32
    assert miss.axis.startswith(f"index_{axis}")
    assert miss.error_ps == pytest.approx(errors[worst], rel=1e-9)
    assert miss.error_pct == pytest.approx(100 * errors[worst] / falling_curvature(points[worst]), rel=1e-9)
    assert "32 points" in str(miss) and f"{miss.error_ps:.4g} ps" in str(miss)

    index_1, index_2, _ = refine_table(needs_33, *grids, rel=0.0, floor_ps=1.0, max_points=33)
    print(f"  with room for 33: {len(index_1)} x {len(index_2)} points")
    assert (len(index_1), len(index_2)) == ((33, 2) if axis == 1 else (2, 33))

    print(f"axis {axis}: the same curve, straight in the last interval, fits in exactly 32 points")
    index_1, index_2, values = refine_table(needs_32, *grids, rel=0.0, floor_ps=1.0, group="cell_fall")
    print(f"  {len(index_1)} x {len(index_2)} points")
    assert (len(index_1), len(index_2)) == ((32, 2) if axis == 1 else (2, 32))
    generator = np.random.default_rng(19)
    slew, load = generator.uniform(0.0, 100.0, (2, 20000))
    error = np.abs(bilinear(index_1, index_2, values, slew, load) - needs_32(slew, load))
    print(f"  worst error at random points {error.max():.3f} ps against a 1 ps floor")
    assert error.max() <= 1.0


@pytest.mark.parametrize("axis", [1, 2])
def test_too_many_points(axis):
    # 0.05 x^2 on 0..100 needs intervals of 6.25 to meet a 1 ps floor, so 17 points
    def curved(slew, load):
        return 0.05 * (slew if axis == 1 else load) ** 2

    print(f"refining a curve on axis {axis} that needs 17 points")
    grid = [0.0, 100.0]
    with pytest.raises(RefinementMiss) as caught:
        refine_table(curved, grid, grid, rel=0.0, floor_ps=1.0, max_points=16, group="cell_rise")
    miss = caught.value
    print(f"  {miss}")
    assert miss.group == "cell_rise"
    assert miss.axis.startswith(f"index_{axis}")
    assert miss.error_ps > 1.0

    index_1, index_2, _ = refine_table(curved, grid, grid, rel=0.0, floor_ps=1.0, max_points=17)
    refined = index_1 if axis == 1 else index_2
    other = index_2 if axis == 1 else index_1
    assert len(refined) == 17 and len(other) == 2


def quadratic_bump(error_ps, offset_ps, axis):
    # Midpoint error of exactly error_ps on a 0..100 interval, nothing on the other axis
    def func(slew, load):
        x = slew if axis == 1 else load
        return offset_ps + error_ps * x * (100 - x) / 2500
    return func


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("ratio, splits", [(0.00501, True), (0.00499, False)])
def test_relative_limit(axis, ratio, splits):
    # The midpoint value is offset + error, so error = ratio * offset / (1 - ratio)
    offset = 1000.0
    error = ratio * offset / (1 - ratio)
    print(f"axis {axis}: midpoint error {100 * ratio:.3f} % of the value, expecting a split: {splits}")
    index_1, index_2, _ = refine_table(quadratic_bump(error, offset, axis), [0.0, 100.0], [0.0, 100.0])
    refined = index_1 if axis == 1 else index_2
    other = index_2 if axis == 1 else index_1
    assert list(refined) == ([0.0, 50.0, 100.0] if splits else [0.0, 100.0])
    assert list(other) == [0.0, 100.0]


@pytest.mark.parametrize("error, splits", [(0.2005, True), (0.1995, False)])
def test_floor_limit(error, splits):
    print(f"midpoint error {error} ps on a value near zero, expecting a split: {splits}")
    index_1, _, _ = refine_table(quadratic_bump(error, 0.0, 1), [0.0, 100.0], [0.0, 100.0])
    assert list(index_1) == ([0.0, 50.0, 100.0] if splits else [0.0, 100.0])


def crossing_delay(slew, load):
    return 40 + 0.8 * load - 0.06 * slew + 4e-6 * slew ** 2


def test_zero_crossing_needs_the_floor():
    values = crossing_delay(*np.meshgrid(KIT_SLEW, KIT_LOAD, indexing="ij"))
    print(f"refining a delay from {values.min():.1f} ps to {values.max():.1f} ps")
    assert values.min() < 0 < values.max()
    index_1, index_2, values = refine_table(crossing_delay, KIT_SLEW, KIT_LOAD, group="cell_rise")
    print(f"  with the floor: {len(index_1)} x {len(index_2)} points")
    assert len(index_1) <= 12 and len(index_2) == len(KIT_LOAD)
    generator = np.random.default_rng(9)
    slew = generator.uniform(index_1[0], index_1[-1], 20000)
    load = generator.uniform(index_2[0], index_2[-1], 20000)
    assert ratio_to_limit(index_1, index_2, values, crossing_delay, slew, load).max() <= 1

    print("  without the floor the refinement must run out of points")
    with pytest.raises(RefinementMiss):
        refine_table(crossing_delay, KIT_SLEW, KIT_LOAD, floor_ps=0.0, group="cell_rise")


def two_bumps(left_ps, right_ps, axis):
    # Midpoint errors of left_ps on 0..100 and right_ps on 100..200
    def func(slew, load):
        x = slew if axis == 1 else load
        left = np.where(x < 100, x * (100 - x), 0.0) * left_ps / 2500
        right = np.where(x > 100, (x - 100) * (200 - x), 0.0) * right_ps / 2500
        return 500 + left + right
    return func


@pytest.mark.parametrize("axis", [1, 2])
@pytest.mark.parametrize("left, right", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_interval_first(axis, left, right):
    grid = [0.0, 100.0, 200.0]
    print(f"axis {axis}: errors {left} and {right} ps with no room left")
    with pytest.raises(RefinementMiss) as caught:
        refine_table(two_bumps(left, right, axis), grid, grid, rel=0.0, floor_ps=1.0, max_points=3)
    assert caught.value.error_ps == pytest.approx(max(left, right))
    assert caught.value.error_pct == pytest.approx(100 * max(left, right) / (500 + max(left, right)))

    print(f"axis {axis}: errors {left} and {right} ps with room for one point")
    with pytest.raises(RefinementMiss) as caught:
        refine_table(two_bumps(left, right, axis), grid, grid, rel=0.0, floor_ps=1.0, max_points=4)
    assert caught.value.error_ps == pytest.approx(min(left, right))


@pytest.mark.parametrize("func, grid, message", [
    (lambda slew, load: slew * np.nan, KIT_SLEW, "NaN"),
    (lambda slew, load: np.zeros(3), KIT_SLEW, "shape"),
    (smooth_delay, np.linspace(10, 2000, 33), "more than 32"),
    (smooth_delay, KIT_SLEW[::-1], "strictly increasing"),
])
def test_refinement_rejects_bad_input(func, grid, message):
    print(f"refining with bad input ({message})")
    with pytest.raises(ValueError, match=message):
        refine_table(func, grid, KIT_LOAD, group="cell_rise")


# Writer

SLEW = np.array([18.6, 50.0, 200.0, 900.0, 2507.4])
LOAD = np.array([1.0, 12.5, 80.0, 300.0])
GROUP_OFFSETS = {"cell_rise": 0.0, "rise_transition": 7.0, "cell_fall": 19.0, "fall_transition": 31.0}


def table(group, scale=1.0):
    slew, load = np.meshgrid(SLEW, LOAD, indexing="ij")
    values = scale * (10 + 0.07 * slew + 1.3 * load + 0.0002 * slew * load) + GROUP_OFFSETS[group]
    return Table(group, SLEW.copy(), LOAD.copy(), values)


def demo_cells():
    flop = CellSpec(
        name="demo_flop", area=40.5, footprint="flop",
        ff={"names": ("IQ", "IQN"), "attributes": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}},
        pins=[
            PinSpec("Q", "output", function="IQ", max_capacitance_ff=300.0, timing=[
                TimingArc("CLK", "rising_edge", "non_unate",
                          tables=[table(group) for group in ("fall_transition", "cell_fall", "rise_transition", "cell_rise")]),
                TimingArc("RESET_B", "clear", "positive_unate",
                          tables=[table("cell_fall", 1.5), table("fall_transition", 1.5)]),
            ]),
            PinSpec("CLK", "input", clock=True, capacitance_ff=2.5, rise_capacitance_ff=2.6,
                    fall_capacitance_ff=2.4, max_transition_ps=2507.4),
            PinSpec("D", "input", nextstate_type="data", capacitance_ff=1.5),
            PinSpec("RESET_B", "input", capacitance_ff=5.125),
        ],
    )
    gate = CellSpec(
        name="demo_nand", area=7.25, footprint="nand2",
        pins=[
            PinSpec("Y", "output", function="!(A&B)", max_capacitance_ff=300.0, timing=[
                TimingArc("A", "combinational", "negative_unate", when="B", sdf_cond="B == 1'b1",
                          tables=[table(group, 0.5) for group in GROUP_OFFSETS]),
            ]),
            PinSpec("A", "input", capacitance_ff=3.0),
            PinSpec("B", "input", capacitance_ff=3.25),
        ],
    )
    return [flop, gate]


TYPICAL = Condition("typ_1p20V_25C", 1, 1.2, 25.0)
KIT_TEXT = "ihp-sg13g2, stdcell Liberty revision 0.1.4, device models sha256 1a2b3c4d5e6f"
PROVENANCE = Provenance("Mocorr 0.1.0", "ci-20261220-2d9026", "ci", KIT_TEXT, "2026-12-20", "ci-20261220-2d9026")


def kit_header():
    if not KIT_LIB.is_file():
        pytest.fail(f"kit Liberty {KIT_LIB} is missing, so the writer cannot be checked")
    return kitlib.read_header(KIT_LIB)


def group_of(parent, kind, name):
    found = [group for group in parent.get_groups(kind) if str(group.args[0]).strip('"') == name]
    assert len(found) == 1, f"{kind} {name}: found {len(found)}"
    return found[0]


def text_of(value):
    return getattr(value, "value", value)


@pytest.mark.parametrize("header_source", ["kit", "synthetic"])
def test_round_trip(tmp_path, header_source):
    header = kit_header() if header_source == "kit" else kitlib.read_header(CASES / "liberty_header_good.lib")
    path = tmp_path / "out.lib"
    cells = demo_cells()
    print(f"writing with the {header_source} header ({header.units['time_unit']}, {header.units['capacitive_load_unit']})")
    write_library(path, header, TYPICAL, cells, ["Run: round trip test"], PROVENANCE)

    text = path.read_text()
    assert text.startswith("/*\n Generator: Mocorr 0.1.0\n")
    assert "\n Revision: ci-20261220-2d9026\n Run: round trip test\n*/" in text
    assert "outside the characterised" not in text
    library = parse_liberty(text)
    time_scale, cap_scale = header.time_scale_ps, header.cap_scale_ff

    print("  checking the library header")
    assert library.args[0] == "mocorr_typ_1p20V_25C"
    assert library["delay_model"] == "table_lookup"
    assert text_of(library["time_unit"]) == header.units["time_unit"]
    assert [str(item) for item in library["capacitive_load_unit"]] == header.units["capacitive_load_unit"].split(",")
    for name, value in header.thresholds.items():
        assert float(library[name]) == value
    assert (library["nom_process"], library["nom_voltage"], library["nom_temperature"]) == (1, 1.2, 25)
    assert [list(item) for item in library.get_attributes("voltage_map")] == [["VDD", 1.2], ["VSS", 0]]
    conditions = group_of(library, "operating_conditions", "typ_1p20V_25C")
    assert (conditions["process"], conditions["temperature"], conditions["voltage"]) == (1, 25, 1.2)
    assert library["default_operating_conditions"] == "typ_1p20V_25C"
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == ["delay_template_5x4"]

    for cell in cells:
        print(f"  checking cell {cell.name}")
        written = group_of(library, "cell", cell.name)
        assert written["area"] == cell.area
        assert {text_of(pg["voltage_name"]): pg["pg_type"] for pg in written.get_groups("pg_pin")} == \
            {"VDD": "primary_power", "VSS": "primary_ground"}
        if cell.ff:
            flop = written.get_group("ff")
            assert tuple(flop.args) == cell.ff["names"]
            assert {attribute.name: text_of(attribute.value) for attribute in flop.attributes} == cell.ff["attributes"]
        for pin in cell.pins:
            written_pin = group_of(written, "pin", pin.name)
            assert text_of(written_pin["direction"]) == pin.direction
            assert written_pin["related_power_pin"] == "VDD" and written_pin["related_ground_pin"] == "VSS"
            assert (written_pin["clock"] == "true") == pin.clock
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                expected = getattr(pin, attribute + "_ff")
                if expected is None:
                    assert attribute not in written_pin
                else:
                    assert written_pin[attribute] * cap_scale == pytest.approx(expected, rel=1e-6)
            if pin.max_transition_ps is not None:
                assert written_pin["max_transition"] * time_scale == pytest.approx(pin.max_transition_ps, rel=1e-6)

            arcs = written_pin.get_groups("timing")
            assert len(arcs) == len(pin.timing)
            for arc, written_arc in zip(pin.timing, arcs):
                assert text_of(written_arc["related_pin"]) == arc.related_pin
                assert written_arc["timing_type"] == arc.timing_type
                assert written_arc["timing_sense"] == arc.timing_sense
                assert text_of(written_arc.get("when")) == arc.when
                assert text_of(written_arc.get("sdf_cond")) == arc.sdf_cond
                order = [group.group_name for group in written_arc.groups]
                assert order == [name for name in GROUP_OFFSETS if name in {t.group for t in arc.tables}]
                for expected in arc.tables:
                    written_table = written_arc.get_group(expected.group)
                    np.testing.assert_allclose(written_table.get_array("index_1")[0] * time_scale,
                                               expected.index_1_ps, rtol=1e-6)
                    np.testing.assert_allclose(written_table.get_array("index_2")[0] * cap_scale,
                                               expected.index_2_ff, rtol=1e-6)
                    np.testing.assert_allclose(written_table.get_array("values") * time_scale,
                                               expected.values_ps, rtol=1e-5)


def test_extrapolated_condition_is_noted(tmp_path):
    path = tmp_path / "hot.lib"
    print("writing a 130 C library")
    write_library(path, kit_header(), Condition("hot_1p20V_130C", 1, 1.2, 130.0, extrapolated=True),
                  demo_cells(), ["Run: extrapolation test"], PROVENANCE)
    text = path.read_text()
    comment = text.split("*/")[0]
    assert "130 C lies outside the characterised range of -40 C to 125 C" in comment
    assert "no accuracy figure is claimed" in comment
    assert parse_liberty(text).args[0] == "mocorr_hot_1p20V_130C"


def two_output_flop():
    flop = demo_cells()[0]
    clock_arc = flop.pins[0].timing[0]
    flop.name = "demo_flop_qn"
    flop.pins.insert(1, PinSpec("Q_N", "output", function="IQN", max_capacitance_ff=300.0, timing=[
        dataclasses.replace(clock_arc, tables=[table(group, 1.1) for group in GROUP_OFFSETS])]))
    return flop


@pytest.mark.parametrize("with_inverted", [True, False])
def test_output_load_note(tmp_path, with_inverted):
    cells = demo_cells() + ([two_output_flop()] if with_inverted else [])
    path = tmp_path / "out.lib"
    print(f"writing {', '.join(cell.name for cell in cells)}")
    write_library(path, kit_header(), TYPICAL, cells, ["Run: output load test"], PROVENANCE)
    text = path.read_text()
    comment = text.split("*/")[0]
    notes = [line for line in comment.splitlines() if "table load" in line or "Q_N unloaded" in line]
    for note in notes:
        print(f"  {note.strip()}")

    # name only the flop that drives Q_N
    if with_inverted:
        assert notes == [" Every output of demo_flop_qn carried the table load during characterisation, so each "
                         "output's tables assume the other output loaded alike.",
                         f" With Q_N unloaded, CLK to Q cell_rise of sg13g2_dfrbp_1 is {OPEN_OUTPUT_SHIFT_PCT:g} % "
                         "larger at 50 ps, 5 fF, 1.2 V and 25 C."]
        assert group_of(group_of(parse_liberty(text), "cell", "demo_flop_qn"), "pin", "Q_N")
    else:
        assert notes == []


def break_nan(cells):
    cells[0].pins[0].timing[0].tables[1].values_ps[2, 1] = np.nan


def break_inf(cells):
    cells[1].pins[0].timing[0].tables[0].values_ps[0, 0] = np.inf


def break_shape(cells):
    cells[0].pins[0].timing[1].tables[0].values_ps = np.ones((4, 5))


def break_index(cells):
    cells[1].pins[0].timing[0].tables[2].index_2_ff = np.array([1.0, 80.0, 12.5, 300.0])


def break_close_index(cells):
    cells[1].pins[0].timing[0].tables[2].index_1_ps = np.array([18.6, 50.0, 50.0000001, 900.0, 2507.4])


def break_pins(cells):
    cells[1].pins = []


def break_capacitance(cells):
    cells[0].pins[2].capacitance_ff = None


def break_related_pin(cells):
    cells[1].pins[0].timing[0].related_pin = "C"


def break_group(cells):
    cells[1].pins[0].timing[0].tables[0].group = "cell_rize"


def break_repeat(cells):
    arc = cells[0].pins[0].timing[1]
    arc.tables.append(copy.deepcopy(arc.tables[0]))


def break_input_function(cells):
    cells[1].pins[1].function = "A"


def break_sense(cells):
    cells[1].pins[0].timing[0].timing_sense = None


@pytest.mark.parametrize("breaker, message", [
    (break_nan, "NaN or inf"),
    (break_inf, "NaN or inf"),
    (break_shape, "shape"),
    (break_index, "strictly increasing"),
    (break_close_index, "six significant digits"),
    (break_pins, "no pins"),
    (break_capacitance, "capacitance"),
    (break_related_pin, "related pin 'C'"),
    (break_group, "cell_rize"),
    (break_repeat, "repeated table groups"),
    (break_input_function, "cannot have a function"),
    (break_sense, "timing_sense None"),
])
def test_bad_cells_write_nothing(tmp_path, breaker, message):
    cells = demo_cells()
    breaker(cells)
    path = tmp_path / "out.lib"
    print(f"writing after {breaker.__name__}, expecting '{message}'")
    with pytest.raises(ValueError, match=message):
        write_library(path, kit_header(), TYPICAL, cells, ["Run: failure test"], PROVENANCE)
    assert os.listdir(tmp_path) == []


def test_failed_write_keeps_old_file(tmp_path):
    path = tmp_path / "out.lib"
    write_library(path, kit_header(), TYPICAL, demo_cells(), ["Run: first"], PROVENANCE)
    before = path.read_text()
    cells = demo_cells()
    break_nan(cells)
    print("a failed write over an existing file must leave it as it was")
    with pytest.raises(ValueError):
        write_library(path, kit_header(), TYPICAL, cells, ["Run: second"], PROVENANCE)
    assert path.read_text() == before
    assert os.listdir(tmp_path) == ["out.lib"]


# Capacitance ranges

def cells_with_ranges():
    cells = demo_cells()
    clock, data = cells[0].pins[1], cells[0].pins[2]
    clock.rise_capacitance_range_ff = (2.4125, 2.7875)
    clock.fall_capacitance_range_ff = (2.2, 2.65)
    data.rise_capacitance_range_ff = (1.5, 1.5)
    return cells


@pytest.mark.parametrize("header_source", ["kit", "synthetic"])
def test_capacitance_ranges_round_trip(tmp_path, header_source):
    header = kit_header() if header_source == "kit" else kitlib.read_header(CASES / "liberty_header_good.lib")
    path = tmp_path / "out.lib"
    cells = cells_with_ranges()
    print(f"writing capacitance ranges with the {header_source} header ({header.units['capacitive_load_unit']})")
    write_library(path, header, TYPICAL, cells, ["Run: range test"], PROVENANCE)
    text = path.read_text()
    library = parse_liberty(text)
    written = group_of(library, "cell", "demo_flop")

    for pin in cells[0].pins:
        written_pin = group_of(written, "pin", pin.name)
        for attribute in ("rise_capacitance_range", "fall_capacitance_range"):
            expected = getattr(pin, attribute + "_ff")
            print(f"  pin {pin.name} {attribute}: expecting {expected}")
            if expected is None:
                assert attribute not in written_pin
            else:
                pair = [float(value) * header.cap_scale_ff for value in written_pin[attribute]]
                assert pair == pytest.approx(list(expected), rel=1e-6)

    print("  checking the ranges follow the capacitance attributes")
    clock_lines = text[text.index("pin (CLK)"):text.index("pin (D)")].splitlines()
    names = [line.split()[0] for line in clock_lines if line.endswith(";")]
    assert names[-5:] == ["capacitance", "rise_capacitance", "fall_capacitance",
                          "rise_capacitance_range", "fall_capacitance_range"]


@pytest.mark.parametrize("attribute, pair, message", [
    ("rise_capacitance_range_ff", (2.6, 2.5), "low must not exceed high"),
    ("fall_capacitance_range_ff", (2.5, 2.4999), "low must not exceed high"),
    ("rise_capacitance_range_ff", (float("nan"), 2.5), "finite positive"),
    ("fall_capacitance_range_ff", (2.4, float("inf")), "finite positive"),
    ("rise_capacitance_range_ff", (-0.1, 2.5), "finite positive"),
    ("fall_capacitance_range_ff", (0.0, 2.5), "finite positive"),
    ("rise_capacitance_range_ff", (2.5,), "pair"),
    ("fall_capacitance_range_ff", (2.4, 2.5, 2.6), "pair"),
    ("rise_capacitance_range_ff", "2.4, 2.6", "pair"),
    ("fall_capacitance_range_ff", (None, 2.5), "two numbers"),
    ("rise_capacitance_range_ff", (True, 2.5), "two numbers"),
])
def test_bad_capacitance_range_keeps_old_file(tmp_path, attribute, pair, message):
    path = tmp_path / "out.lib"
    write_library(path, kit_header(), TYPICAL, cells_with_ranges(), ["Run: first"], PROVENANCE)
    before = path.read_text()
    cells = cells_with_ranges()
    setattr(cells[0].pins[1], attribute, pair)
    print(f"CLK {attribute} = {pair!r}, expecting '{message}'")
    with pytest.raises(ValueError, match=message) as caught:
        write_library(path, kit_header(), TYPICAL, cells, ["Run: second"], PROVENANCE)
    print(f"  {caught.value}")
    assert "demo_flop pin CLK" in str(caught.value)
    assert path.read_text() == before
    assert os.listdir(tmp_path) == ["out.lib"]


@pytest.mark.parametrize("attribute", ["rise_capacitance_range_ff", "fall_capacitance_range_ff"])
def test_range_on_output_pin_fails(tmp_path, attribute):
    path = tmp_path / "out.lib"
    write_library(path, kit_header(), TYPICAL, demo_cells(), ["Run: first"], PROVENANCE)
    before = path.read_text()
    cells = demo_cells()
    setattr(cells[1].pins[0], attribute, (2.4, 2.6))
    print(f"output pin Y with {attribute}, expecting a refusal")
    with pytest.raises(ValueError, match="demo_nand pin Y: an output pin cannot carry a capacitance range"):
        write_library(path, kit_header(), TYPICAL, cells, ["Run: second"], PROVENANCE)
    assert path.read_text() == before
    assert os.listdir(tmp_path) == ["out.lib"]


@pytest.mark.parametrize("vdd, temp, extrapolated, fails", [
    (0.80, 25.0, False, False),
    (0.7999, 25.0, False, True),
    (1.65, 25.0, False, False),
    (1.6501, 25.0, False, True),
    (1.2, 125.0, False, False),
    (1.2, 125.01, False, True),
    (1.2, 125.01, True, False),
    (1.2, 125.0, True, True),
    (1.2, -40.0, False, False),
    (1.2, -40.01, False, True),
    (1.2, -40.01, True, False),
])
def test_condition_limits(tmp_path, vdd, temp, extrapolated, fails):
    condition = Condition("corner", 1, vdd, temp, extrapolated)
    path = tmp_path / "out.lib"
    print(f"condition {vdd} V, {temp} C, extrapolated {extrapolated}, expecting failure: {fails}")
    if fails:
        with pytest.raises(ValueError, match="corner"):
            write_library(path, kit_header(), condition, demo_cells(), ["Run: limit test"], PROVENANCE)
        assert not path.exists()
    else:
        write_library(path, kit_header(), condition, demo_cells(), ["Run: limit test"], PROVENANCE)
        assert parse_liberty(path.read_text())["nom_voltage"] == pytest.approx(vdd)


@pytest.mark.parametrize("name", ["bad name", "1corner", ""])
def test_condition_name(tmp_path, name):
    print(f"condition name {name!r}")
    with pytest.raises(ValueError, match="plain Liberty name"):
        write_library(tmp_path / "out.lib", kit_header(), Condition(name, 1, 1.2, 25.0), demo_cells(), [], PROVENANCE)


def test_comment_cannot_close_the_block(tmp_path):
    print("a comment line holding */ must fail")
    with pytest.raises(ValueError, match="comment line"):
        write_library(tmp_path / "out.lib", kit_header(), TYPICAL, demo_cells(), ["Run: a */ b"], PROVENANCE)
    assert os.listdir(tmp_path) == []


def test_unknown_header_unit_writes_nothing(tmp_path):
    header = copy.deepcopy(kit_header())
    header.units["time_unit"] = "1fortnight"
    print("writing with a header whose time unit is unknown")
    with pytest.raises(kitlib.KitLibertyError, match="1fortnight"):
        write_library(tmp_path / "out.lib", header, TYPICAL, demo_cells(), ["Run: unit test"], PROVENANCE)
    assert os.listdir(tmp_path) == []


# Provenance

LEFT_OUT = ["left out: sg13g2_nokit_a: cell_rise worst 3.1 % against 2 %",
            "left out: sg13g2_nokit_b: fall_transition worst 0.41 ps against 0.2 ps"]


def test_provenance_in_header(tmp_path):
    path = tmp_path / "out.lib"
    print("writing a library with provenance and two left-out cells")
    write_library(path, kit_header(), TYPICAL, demo_cells(), LEFT_OUT, PROVENANCE)
    text = path.read_text()
    library = parse_liberty(text)

    comment = text_of(library["comment"])
    print(f"  comment : {comment}")
    assert comment == f"Generated by Mocorr 0.1.0 from run ci-20261220-2d9026 of study ci on {KIT_TEXT}"
    assert text_of(library["date"]) == "2026-12-20"
    assert text_of(library["revision"]) == "ci-20261220-2d9026"
    lines = text.splitlines()
    opening = lines.index("library (mocorr_typ_1p20V_25C) {")
    assert [line.split()[0] for line in lines[opening + 1:opening + 4]] == ["comment", "date", "revision"]

    print("  checking the comment block")
    block = lines[1:lines.index("*/")]
    assert block == [" Generator: Mocorr 0.1.0", " Run: ci-20261220-2d9026", " Study: ci", f" Kit: {KIT_TEXT}",
                     " Date: 2026-12-20", " Revision: ci-20261220-2d9026"] + [f" {line}" for line in LEFT_OUT]


@pytest.mark.parametrize("name, value, message", [
    ("run", "", "run must be a non-empty text"),
    ("run", "  ", "run must be a non-empty text"),
    ("run", None, "run must be a non-empty text"),
    ("kit", 'ihp-sg13g2 "typ"', "kit .* holds \""),
    ("kit", "ihp-sg13g2\\typ", "escape the closing quote"),
    ("generator", "Mocorr */ 0.1.0", "end the comment block"),
    ("study", "ci\nday", "study .* holds a line break"),
    ("revision", "ci-1\r", "revision .* holds a line break"),
    ("study", "ci\tday", "printable ASCII"),
    ("date", "2026-13-40", "not a real date"),
    ("date", "2026-02-29", "not a real date"),
    ("date", "20261220", "not an ISO date"),
    ("date", "2026-12-20T00:00", "not an ISO date"),
])
def test_bad_provenance_keeps_old_file(tmp_path, name, value, message):
    path = tmp_path / "out.lib"
    write_library(path, kit_header(), TYPICAL, demo_cells(), ["Run: first"], PROVENANCE)
    before = path.read_text()
    print(f"provenance {name} = {value!r}, expecting '{message}'")
    with pytest.raises(ValueError, match=message) as caught:
        write_library(path, kit_header(), TYPICAL, demo_cells(), ["Run: second"],
                      dataclasses.replace(PROVENANCE, **{name: value}))
    print(f"  {caught.value}")
    assert path.read_text() == before
    assert os.listdir(tmp_path) == ["out.lib"]


def test_leap_day_is_a_date(tmp_path):
    print("date 2028-02-29 must be accepted")
    path = write_library(tmp_path / "out.lib", kit_header(), TYPICAL, demo_cells(), [],
                         dataclasses.replace(PROVENANCE, date="2028-02-29"))
    assert text_of(parse_liberty(Path(path).read_text())["date"]) == "2028-02-29"


# Templates and default limits

def grid_table(group, slew, load):
    slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
    mesh_slew, mesh_load = np.meshgrid(slew, load, indexing="ij")
    return Table(group, slew, load, 10 + 0.07 * mesh_slew + 1.3 * mesh_load + GROUP_OFFSETS[group])


def gate_cell(name, grids, caps=(3.0, 3.25)):
    """A nand2 with its four tables on the given (slew, load) grids, in group order."""
    return CellSpec(name=name, area=7.25, pins=[
        PinSpec("Y", "output", function="!(A&B)", timing=[
            TimingArc("A", "combinational", "negative_unate",
                      tables=[grid_table(group, *grid) for group, grid in zip(GROUP_OFFSETS, grids)]),
        ]),
        PinSpec("A", "input", capacitance_ff=caps[0]),
        PinSpec("B", "input", capacitance_ff=caps[1]),
    ])


NEAR_SLEW = SLEW + np.array([1e-7, 0.0, 0.0, 0.0, 0.0])
OTHER_SLEW = np.array([18.6, 60.0, 200.0, 900.0, 2507.4])
SHORT_LOAD = np.array([1.0, 23.4, 300.0])


def mixed_grid_cells():
    """Three grids, two of them 5 by 4, and a fourth that prints the same as the first."""
    return demo_cells() + [gate_cell("demo_mixed", [(SLEW, LOAD), (OTHER_SLEW, LOAD),
                                                    (KIT_SLEW, SHORT_LOAD), (NEAR_SLEW, LOAD)])]


def tables_of(library):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                for table in arc.groups:
                    yield f"{cell.args[0]}/{pin.args[0]}/{table.group_name}", table


@pytest.mark.parametrize("header_source", ["kit", "synthetic"])
def test_template_per_grid(tmp_path, header_source):
    header = kit_header() if header_source == "kit" else kitlib.read_header(CASES / "liberty_header_good.lib")
    path = tmp_path / "out.lib"
    print(f"writing tables on three grids with the {header_source} header")
    write_library(path, header, TYPICAL, mixed_grid_cells(), [], PROVENANCE)
    library = parse_liberty(path.read_text())

    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    print(f"  templates {list(templates)}")
    assert list(templates) == ["delay_template_5x4", "delay_template_5x4_2", "delay_template_7x3"]
    for template in templates.values():
        assert [template["variable_1"], template["variable_2"]] == ["input_net_transition",
                                                                   "total_output_net_capacitance"]

    used = set()
    for where, table in tables_of(library):
        name = table.args[0]
        index_1, index_2 = table.get_array("index_1")[0], table.get_array("index_2")[0]
        assert re.fullmatch(rf"delay_template_{len(index_1)}x{len(index_2)}(_[0-9]+)?", name), where
        np.testing.assert_array_equal(templates[name].get_array("index_1")[0], index_1, err_msg=where)
        np.testing.assert_array_equal(templates[name].get_array("index_2")[0], index_2, err_msg=where)
        used.add(name)
    assert used == set(templates)
    mixed = dict(tables_of(library))
    assert mixed["demo_mixed/Y/rise_transition"].args[0] == "delay_template_5x4_2"
    assert mixed["demo_mixed/Y/fall_transition"].args[0] == "delay_template_5x4"


WIDE_SLEW = (np.array([10.0, 500.0, 3000.0]), np.array([1.0, 200.0]))
WIDE_LOAD = (np.array([10.0, 2000.0]), np.array([1.0, 100.0, 500.0]))
NARROW = (np.array([20.0, 1000.0]), np.array([2.0, 150.0]))


@pytest.mark.parametrize("order", ["slew first", "load first"])
def test_default_limits_follow_tables(tmp_path, order):
    wide_slew = gate_cell("demo_wide_slew", [NARROW, WIDE_SLEW, NARROW, NARROW])
    wide_load = gate_cell("demo_wide_load", [NARROW, NARROW, WIDE_LOAD, NARROW])
    cells = [wide_slew, wide_load] if order == "slew first" else [wide_load, wide_slew]
    path = tmp_path / "out.lib"
    print(f"largest slew 3000 ps and largest load 500 fF in different cells, {order}")
    write_library(path, kit_header(), TYPICAL, cells, [], PROVENANCE)
    library = parse_liberty(path.read_text())
    print(f"  default_max_transition {library['default_max_transition']}, "
          f"default_max_capacitance {library['default_max_capacitance']}")
    assert library["default_max_transition"] == 3.0
    assert library["default_max_capacitance"] == 0.5
    assert max(table.get_array("index_1")[0][-1] for _, table in tables_of(library)) == 3.0
    assert max(table.get_array("index_2")[0][-1] for _, table in tables_of(library)) == 0.5
    assert library["default_output_pin_cap"] == 0


@pytest.mark.parametrize("order", ["first", "second"])
@pytest.mark.parametrize("wide_range, largest", [(None, 4.75), ((3.4, 5.5), 5.5)])
def test_default_input_pin_cap(tmp_path, order, wide_range, largest):
    high = gate_cell("demo_high", [NARROW] * 4, caps=(2.0, 4.75))
    low = gate_cell("demo_low", [NARROW] * 4, caps=(3.5, 1.25))
    low.pins[1].rise_capacitance_ff = 3.6
    low.pins[2].rise_capacitance_range_ff = wide_range
    cells = [high, low] if order == "first" else [low, high]
    path = tmp_path / "out.lib"
    print(f"input caps 2, 4.75, 3.5 (rise 3.6), 1.25 fF, range {wide_range}, demo_high {order}")
    write_library(path, kit_header(), TYPICAL, cells, [], PROVENANCE)
    library = parse_liberty(path.read_text())
    print(f"  default_input_pin_cap {library['default_input_pin_cap']}")
    assert library["default_input_pin_cap"] * 1000 == pytest.approx(largest, rel=1e-9)
    assert library["default_inout_pin_cap"] == library["default_input_pin_cap"]


def test_library_without_tables_fails(tmp_path):
    cell = CellSpec(name="demo_tie", area=3.5, pins=[PinSpec("H", "output", function="1")])
    print("writing a library whose only cell has no delay table")
    with pytest.raises(ValueError, match="no cell carries a delay table"):
        write_library(tmp_path / "out.lib", kit_header(), TYPICAL, [cell], [], PROVENANCE)
    assert os.listdir(tmp_path) == []


def test_library_without_input_caps_fails(tmp_path):
    cell = CellSpec(name="demo_odd", area=3.5, pins=[
        PinSpec("Y", "output", function="1"),
        PinSpec("X", "output", function="1", timing=[
            TimingArc("Y", "combinational", "positive_unate", tables=[grid_table("cell_rise", *NARROW)])]),
    ])
    print("writing a library whose only table is timed from an output pin")
    with pytest.raises(ValueError, match="no input pin carries a capacitance"):
        write_library(tmp_path / "out.lib", kit_header(), TYPICAL, [cell], [], PROVENANCE)
    assert os.listdir(tmp_path) == []


def test_header_order_follows_the_kit(tmp_path):
    path = tmp_path / "out.lib"
    print("checking the header attributes stand in alphabetical order after the units")
    write_library(path, kit_header(), TYPICAL, demo_cells(), [], PROVENANCE)
    lines = path.read_text().splitlines()
    start = lines.index('  voltage_unit : "1V";') + 1
    names = [line.split()[0] for line in lines[start:lines.index("  voltage_map (VDD, 1.2);")]]
    assert names == sorted(names)
    assert {"default_inout_pin_cap", "default_input_pin_cap", "default_max_capacitance",
            "default_max_transition", "default_output_pin_cap", "nom_voltage"} <= set(names)


# Kit revision

@pytest.mark.parametrize("case, revision", [("revision", "2.10.3"), ("good", None)])
def test_kit_revision(case, revision):
    path = CASES / f"liberty_header_{case}.lib"
    print(f"reading the revision of {path.name}")
    assert kitlib.read_header(path).revision == revision


def test_revision_of_the_kit():
    print("reading the revision of the kit Liberty")
    assert kit_header().revision == "0.1.4"


@pytest.mark.parametrize("text, revision", [
    ('"$Revision: 0.1.4 $"', "0.1.4"),
    ('"0.1.4"', "0.1.4"),
    ('"$Revision: 0.1.4"', None),
    ('"$Revision: $"', None),
    ('""', None),
    ('"0.1.4 draft"', None),
])
def test_revision_text(tmp_path, text, revision):
    path = tmp_path / "edited.lib"
    path.write_text((CASES / "liberty_header_good.lib").read_text().replace(
        "library (demo_header) {\n", f"library (demo_header) {{\n  revision : {text};\n"))
    print(f"revision : {text} should give {revision or 'an error'}")
    if revision is None:
        with pytest.raises(kitlib.KitLibertyError, match="revision"):
            kitlib.read_header(path)
    else:
        assert kitlib.read_header(path).revision == revision


def test_garbled_revision_fails():
    path = CASES / "liberty_header_bad_revision.lib"
    print(f"reading {path.name}")
    with pytest.raises(kitlib.KitLibertyError) as caught:
        kitlib.read_header(path)
    print(f"  {caught.value}")
    assert "revision '$Revision: draft $'" in str(caught.value) and path.name in str(caught.value)
