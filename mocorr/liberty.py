# Liberty tables and writer

import datetime
import math
import numbers
import os
import re
import tempfile
from collections import Counter
from dataclasses import dataclass, field, fields

import numpy as np

from mocorr.space import WRITTEN_TEMP, WRITTEN_VDD

DELAY_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_VARIABLES = ["input_net_transition", "total_output_net_capacitance"]
PIN_DIRECTIONS = ("input", "output", "inout", "internal")
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
LATCH_ATTRIBUTES = ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
CELL_ATTRIBUTES = ("clock_gating_integrated_cell", "dont_touch", "dont_use")
CLOCK_GATE_PINS = {"clock_gate_out_pin": "output", "clock_gate_clock_pin": "input",
                   "clock_gate_enable_pin": "input", "clock_gate_test_pin": "input"}
TEST_PIN_KEYS = ("name", "direction", "function", "signal_type")
CLEAR_PRESET_LEVELS = ("L", "H", "N", "T", "X")

# Symbols of each statetable section: inputs, current internal state, next internal state
STATETABLE_SYMBOLS = ({"L", "H", "-", "R", "F"}, {"L", "H", "-"}, {"L", "H", "-", "N", "X"})
NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CAP_UNIT_PATTERN = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*,?\s*([A-Za-z]+)\s*$")
QUARTERS = np.array([0.0, 0.25, 0.5, 0.75])
ISO_DATE_PATTERN = re.compile(r"^[0-9]{4}-[0-9]{2}-[0-9]{2}$")
MARK_HARMS = {'"': "end its Liberty string", "*/": "end the comment block",
              "\\": "escape the closing quote of its Liberty string"}

# CLK to Q cell_rise of sg13g2_dfrbp_1 with Q_N unloaded, in % over both outputs loaded, at 50 ps, 5 fF,
# 1.2 V and 25 C, as measured by tests/test_output_load.py
OPEN_OUTPUT_SHIFT_PCT = 3.4


@dataclass
class Table:
    group: str
    index_1_ps: object
    index_2_ff: object
    values_ps: object


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str | None
    timing_sense: str
    when: str | None = None
    sdf_cond: str | None = None
    tables: list = field(default_factory=list)


@dataclass
class PinSpec:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    nextstate_type: str | None = None
    capacitance_ff: float | None = None
    rise_capacitance_ff: float | None = None
    fall_capacitance_ff: float | None = None
    max_capacitance_ff: float | None = None
    max_transition_ps: float | None = None
    timing: list = field(default_factory=list)
    rise_capacitance_range_ff: tuple | None = None
    fall_capacitance_range_ff: tuple | None = None
    internal_node: str | None = None
    state_function: str | None = None
    clock_gate_out_pin: bool = False
    clock_gate_clock_pin: bool = False
    clock_gate_enable_pin: bool = False
    clock_gate_test_pin: bool = False


@dataclass
class CellSpec:
    name: str
    area: float
    footprint: str | None = None
    ff: dict | None = None
    pins: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    latch: dict | None = None
    statetable: dict | None = None
    test_cell: dict | None = None


@dataclass
class Condition:
    name: str
    process: float
    vdd: float
    temp: float
    extrapolated: bool = False


@dataclass
class Provenance:
    generator: str
    run: str
    study: str
    kit: str
    date: str
    revision: str


class RefinementMiss(Exception):
    """A table that needs more points on an axis than refine_table allows."""

    def __init__(self, group, axis, error_ps, error_pct, max_points):
        self.group = group
        self.axis = axis
        self.error_ps = error_ps
        self.error_pct = error_pct
        self.max_points = max_points
        super().__init__(
            f"{group or 'table'}: {axis} needs more than {max_points} points, "
            f"worst remaining interpolation error {error_ps:.4g} ps ({error_pct:.4g} %)"
        )


# Interpolation

def _axis(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise ValueError(f"{name} must be a list of at least two values, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} contains NaN or inf: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _locate(index, x):
    # Clamp the interval, not the fraction, so points outside the grid extrapolate
    position = np.clip(np.searchsorted(index, x, side="right") - 1, 0, index.size - 2)
    low = index[position]
    return position, (x - low) / (index[position + 1] - low)


def bilinear(index_1, index_2, values, x1, x2):
    index_1 = _axis(index_1, "index_1")
    index_2 = _axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"values have shape {values.shape}, the indices need ({index_1.size}, {index_2.size})")

    x1, x2 = np.broadcast_arrays(np.asarray(x1, dtype=float), np.asarray(x2, dtype=float))
    i, t = _locate(index_1, x1)
    j, u = _locate(index_2, x2)
    result = ((1 - t) * (1 - u) * values[i, j] + t * (1 - u) * values[i + 1, j]
              + (1 - t) * u * values[i, j + 1] + t * u * values[i + 1, j + 1])
    return float(result) if result.ndim == 0 else result


# Table refinement

def _evaluate(func, slew, load, group):
    result = np.asarray(func(slew, load), dtype=float)
    if result.shape != slew.shape:
        raise ValueError(f"{group or 'table'}: the model returned shape {result.shape} for {slew.shape} points")
    if not np.all(np.isfinite(result)):
        raise ValueError(f"{group or 'table'}: the model returned NaN or inf")
    return result


def _midpoints(index):
    return 0.5 * (index[:-1] + index[1:])


def _lattice(index):
    # Quarter points of every interval, then the last grid value. Fraction 0 gives the grid values exactly.
    steps = np.diff(index)
    points = index[:-1, None] + QUARTERS[None, :] * steps[:, None]
    return np.append(points.ravel(), index[-1])


def _excess(error, reference, rel, floor_ps):
    tolerance = np.maximum(rel * np.abs(reference), floor_ps)
    magnitude = np.abs(error)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(tolerance > 0, magnitude / tolerance, np.where(magnitude > 0, np.inf, 0.0))
    return ratio


def _needs(func, index_1, index_2, rel, floor_ps, group):
    """Grid values and the excess ratio for every interval of both axes, over the quarter lattice."""
    slew, load = np.meshgrid(_lattice(index_1), _lattice(index_2), indexing="ij")
    exact = _evaluate(func, slew, load, group)
    values = exact[0::4, 0::4].copy()
    error = bilinear(index_1, index_2, values, slew, load) - exact
    ratio = _excess(error, exact, rel, floor_ps)

    # Place each lattice point in its cell
    count_1, count_2 = exact.shape
    position_1 = np.arange(count_1)
    low_1 = 4 * np.minimum(position_1 // 4, index_1.size - 2)
    fraction_1 = (position_1 - low_1) / 4.0
    on_line_1 = position_1 % 4 == 0
    on_line_2 = np.arange(count_2) % 4 == 0

    # The error inside a cell is the axis 2 error along the two slew grid lines, interpolated in slew,
    # plus an axis 1 remainder. Only the larger term takes the blame, and only past half the limit,
    # so a curve in slew alone never splits the load axis and one bend is never split twice.
    term_2 = (1 - fraction_1)[:, None] * error[low_1] + fraction_1[:, None] * error[low_1 + 4]
    term_1 = error - term_2
    half_limit = 0.5 * np.maximum(rel * np.abs(exact), floor_ps)
    inside = ~on_line_1[:, None] & ~on_line_2[None, :] & (ratio > 1)
    blame_1 = inside & (np.abs(term_1) > half_limit) & (np.abs(term_1) >= np.abs(term_2))
    blame_2 = inside & (np.abs(term_2) > half_limit) & (np.abs(term_2) > np.abs(term_1))

    # Points on a load grid line blame the slew axis, points on a slew grid line the load axis
    blame_1 |= ~on_line_1[:, None] & on_line_2[None, :]
    blame_2 |= on_line_1[:, None] & ~on_line_2[None, :]
    mask_1 = np.where(blame_1, ratio, 0.0)
    mask_2 = np.where(blame_2, ratio, 0.0)

    # Worst ratio of each interval; the last lattice row and column lie on grid lines and blame nothing there
    along_1 = mask_1.max(axis=1)[:-1].reshape(index_1.size - 1, 4).max(axis=1)
    along_2 = mask_2.max(axis=0)[:-1].reshape(index_2.size - 1, 4).max(axis=1)

    # Worst point for the report
    def worst(mask_ratio):
        where = np.unravel_index(np.argmax(mask_ratio), mask_ratio.shape)
        magnitude = abs(error[where])
        reference = abs(exact[where])
        percent = 100.0 * magnitude / reference if reference > 0 else math.inf
        return magnitude, percent

    return values, ((along_1, worst(mask_1)), (along_2, worst(mask_2)))


def refine_table(func, index_1_ps, index_2_ff, rel=0.005, floor_ps=0.2, max_points=32, group=None):
    axes = [_axis(index_1_ps, "index_1"), _axis(index_2_ff, "index_2")]
    names = ("index_1 (slew)", "index_2 (load)")
    for axis, name in zip(axes, names):
        if axis.size > max_points:
            raise ValueError(f"{group or 'table'}: {name} starts with {axis.size} points, more than {max_points}")
    if rel < 0 or floor_ps < 0:
        raise ValueError("rel and floor_ps must not be negative")

    while True:
        values, needs = _needs(func, axes[0], axes[1], rel, floor_ps, group)
        if all(np.all(ratio <= 1) for ratio, _ in needs):
            return axes[0], axes[1], values

        # Insert midpoints, worst intervals first when room runs out
        for number, (ratio, (error_ps, error_pct)) in enumerate(needs):
            flagged = np.flatnonzero(ratio > 1)
            if flagged.size == 0:
                continue
            room = max_points - axes[number].size
            if room <= 0:
                raise RefinementMiss(group, names[number], error_ps, error_pct, max_points)
            chosen = flagged[np.argsort(-ratio[flagged], kind="stable")][:room]
            added = _midpoints(axes[number])[chosen]
            axes[number] = np.sort(np.concatenate([axes[number], added]))


# Functional content

def _plain_name(value, where):
    if not isinstance(value, str) or not NAME_PATTERN.match(value):
        raise ValueError(f"{where} {value!r} is not a plain Liberty name")
    return value


def _safe_text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{where} must be a non-empty text, got {value!r}")
    for mark, harm in MARK_HARMS.items():
        if mark in value:
            raise ValueError(f"{where} {value!r} holds {mark}, which would {harm}")
    if not (value.isascii() and value.isprintable()):
        raise ValueError(f"{where} {value!r} holds a line break or a character that is not printable ASCII")
    return value


def statetable_row(row, inputs, internal):
    """One statetable row with single spaces between symbols, or ValueError when it is garbled."""
    text = " ".join(str(row).split())
    sections = [section.split() for section in str(row).split(":")]
    if len(sections) != 3:
        raise ValueError(f"row {text!r} has {len(sections) - 1} colons, a statetable row needs two "
                         f"(inputs : current state : next state)")
    widths = (len(inputs), len(internal), len(internal))
    names = ("input", "current state", "next state")
    for symbols, width, name, allowed in zip(sections, widths, names, STATETABLE_SYMBOLS):
        if len(symbols) != width:
            raise ValueError(f"row {text!r} has {len(symbols)} {name} columns, the statetable has {width} "
                             f"({' '.join(inputs if name == 'input' else internal)})")
        odd = [symbol for symbol in symbols if symbol not in allowed]
        if odd:
            raise ValueError(f"row {text!r} holds {' '.join(odd)} among its {name} columns, which take only "
                             f"{' '.join(sorted(allowed))}")
    return " : ".join(" ".join(symbols) for symbols in sections)


def statetable_rows(text, inputs, internal):
    """Rows of a statetable's table text as Liberty writes it, each with single spaces."""
    # Drop the line continuations, then split the rows at commas
    joined = re.sub(r"\\[ \t]*\r?\n", " ", str(text))
    if not joined.strip():
        raise ValueError("the table is empty")
    rows = []
    for number, row in enumerate(joined.split(","), start=1):
        if not row.strip():
            raise ValueError(f"row {number} is empty")
        try:
            rows.append(statetable_row(row, inputs, internal))
        except ValueError as error:
            raise ValueError(f"row {number}: {error}") from None
    return rows


def _check_storage(group, kind, known, required, where):
    where = f"{where} {kind}"
    if not isinstance(group, dict) or set(group) != {"names", "attributes"}:
        raise ValueError(f"{where} must be a dict of names and attributes, got {group!r}")
    names = tuple(group["names"])
    if len(names) != 2:
        raise ValueError(f"{where} needs two state variables, got {names}")
    for name in names:
        _plain_name(name, f"{where} state variable")
    if names[0] == names[1]:
        raise ValueError(f"{where} names the state variable {names[0]} twice")
    attributes = group["attributes"]
    unknown = [name for name in attributes if name not in known]
    if unknown:
        raise ValueError(f"{where}: unknown attributes {unknown}, expected some of {', '.join(known)}")
    missing = [name for name in required if name not in attributes]
    if missing:
        raise ValueError(f"{where}: {' and '.join(missing)} missing")
    for name, value in attributes.items():
        _safe_text(value, f"{where} {name}")
        if name.startswith("clear_preset_var") and value not in CLEAR_PRESET_LEVELS:
            raise ValueError(f"{where} {name} is {value!r}, not one of {' '.join(CLEAR_PRESET_LEVELS)}")


def _check_statetable(table, pin_names, where):
    where = f"{where} statetable"
    if not isinstance(table, dict) or set(table) != {"inputs", "internal", "table"}:
        raise ValueError(f"{where} must be a dict of inputs, internal and table, got {table!r}")
    inputs, internal = list(table["inputs"]), list(table["internal"])
    for kind, names in (("input", inputs), ("internal", internal)):
        if not names:
            raise ValueError(f"{where} has no {kind} nodes")
        for name in names:
            _plain_name(name, f"{where} {kind} node")
    repeated = sorted({name for name in inputs + internal if (inputs + internal).count(name) > 1})
    if repeated:
        raise ValueError(f"{where} names {', '.join(repeated)} more than once")
    strangers = [name for name in inputs if name not in pin_names and name not in internal]
    if strangers:
        raise ValueError(f"{where}: inputs {', '.join(strangers)} are neither pins nor internal nodes")
    rows = table["table"]
    if isinstance(rows, str) or not rows:
        raise ValueError(f"{where}: the table must be a non-empty list of rows, got {rows!r}")
    for number, row in enumerate(rows, start=1):
        if not isinstance(row, str):
            raise ValueError(f"{where} row {number} is not a text ({row!r})")
        try:
            statetable_row(row, inputs, internal)
        except ValueError as error:
            raise ValueError(f"{where} row {number}: {error}") from None


def _check_test_cell(test_cell, pins, where):
    where = f"{where} test_cell"
    if not isinstance(test_cell, dict) or set(test_cell) != {"pins", "ff"}:
        raise ValueError(f"{where} must be a dict of pins and ff, got {test_cell!r}")
    if not test_cell["pins"]:
        raise ValueError(f"{where} has no pins")
    seen = set()
    for pin in test_cell["pins"]:
        if not isinstance(pin, dict) or not {"name", "direction"} <= set(pin) <= set(TEST_PIN_KEYS):
            raise ValueError(f"{where}: pin {pin!r} must be a dict of {', '.join(TEST_PIN_KEYS)}")
        name = _plain_name(pin["name"], f"{where} pin")
        if name in seen:
            raise ValueError(f"{where}: pin {name} is given twice")
        seen.add(name)
        if name not in pins or pins[name].direction == "internal":
            raise ValueError(f"{where}: pin {name} is not a pin of the cell")
        if pin["direction"] != pins[name].direction:
            raise ValueError(f"{where}: pin {name} is {pin['direction']!r}, the cell has it {pins[name].direction!r}")
        if pin.get("function") is not None:
            _safe_text(pin["function"], f"{where} pin {name} function")
        if pin.get("signal_type") is not None:
            _plain_name(pin["signal_type"], f"{where} pin {name} signal_type")
    if test_cell["ff"] is not None:
        _check_storage(test_cell["ff"], "ff", FF_ATTRIBUTES, ("clocked_on", "next_state"), where)


def _check_pin_content(pin, cell, where):
    driven = pin.direction in ("output", "inout")
    if pin.direction not in PIN_DIRECTIONS:
        raise ValueError(f"{where}: direction {pin.direction!r} is not one of {', '.join(PIN_DIRECTIONS)}")
    for name in ("function", "state_function", "nextstate_type"):
        if getattr(pin, name) is not None:
            _safe_text(getattr(pin, name), f"{where} {name}")
    if pin.state_function is not None and not driven:
        raise ValueError(f"{where}: only an output pin can have a state_function")
    if pin.direction == "internal" and pin.internal_node is None:
        raise ValueError(f"{where}: an internal pin needs its internal_node")
    if pin.internal_node is not None:
        if pin.direction == "input":
            raise ValueError(f"{where}: an input pin cannot have an internal_node")
        internal = cell.statetable["internal"] if cell.statetable else []
        if pin.internal_node not in internal:
            raise ValueError(f"{where}: internal_node {pin.internal_node!r} is not an internal node of the "
                             f"cell's statetable ({', '.join(internal) or 'none'})")
    for name, direction in CLOCK_GATE_PINS.items():
        flag = getattr(pin, name)
        if not isinstance(flag, bool):
            raise ValueError(f"{where}: {name} must be True or False, got {flag!r}")
        if flag and pin.direction != direction:
            raise ValueError(f"{where}: {name} belongs on an {direction} pin, not an {pin.direction} pin")


def check_cell_content(cell):
    """Refuse functional content that would break the written file or contradict itself."""
    where = f"cell {cell.name}"
    _plain_name(cell.name, "cell name")
    for pin in cell.pins:
        _plain_name(pin.name, f"{where} pin name")
    pins = {pin.name: pin for pin in cell.pins}
    if cell.footprint is not None:
        _safe_text(cell.footprint, f"{where} cell_footprint")

    unknown = [name for name in cell.attributes if name not in CELL_ATTRIBUTES]
    if unknown:
        raise ValueError(f"{where}: unknown cell attributes {unknown}, expected some of {', '.join(CELL_ATTRIBUTES)}")
    for name, value in cell.attributes.items():
        if name == "clock_gating_integrated_cell":
            _plain_name(value, f"{where} {name}")
        elif value not in ("true", "false"):
            raise ValueError(f"{where} {name} is {value!r}, not true or false")

    if cell.ff is not None:
        _check_storage(cell.ff, "ff", FF_ATTRIBUTES, ("clocked_on", "next_state"), where)
    if cell.latch is not None:
        _check_storage(cell.latch, "latch", LATCH_ATTRIBUTES, ("enable", "data_in"), where)
    if cell.statetable is not None:
        _check_statetable(cell.statetable, pins, where)
    if cell.test_cell is not None:
        _check_test_cell(cell.test_cell, pins, where)
    for pin in cell.pins:
        _check_pin_content(pin, cell, f"{where} pin {pin.name}")


# Writer

def _number(value):
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def _number_list(values):
    return ", ".join(_number(value) for value in values)


def _quoted(text):
    return '"' + str(text) + '"'


def _finite_positive(value, what):
    if value is None:
        return None
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, got {value}")
    return value


def _capacitance_range(pair, what):
    if pair is None:
        return None
    if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2:
        raise ValueError(f"{what} must be a (low, high) pair in fF, got {pair!r}")
    if any(isinstance(value, bool) or not isinstance(value, numbers.Real) for value in pair):
        raise ValueError(f"{what} must hold two numbers, got {pair!r}")
    low, high = (float(value) for value in pair)
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise ValueError(f"{what} must hold two finite positive numbers, got ({low}, {high})")
    if low > high:
        raise ValueError(f"{what} runs from {low} fF down to {high} fF, low must not exceed high")
    return low, high


def _checked_table(table, where):
    if table.group not in DELAY_GROUPS:
        raise ValueError(f"{where}: unknown table group {table.group!r}, expected one of {', '.join(DELAY_GROUPS)}")
    where = f"{where} {table.group}"
    index_1 = _axis(table.index_1_ps, f"{where} index_1")
    index_2 = _axis(table.index_2_ff, f"{where} index_2")
    try:
        values = np.asarray(table.values_ps, dtype=float)
    except ValueError as error:
        raise ValueError(f"{where}: values are not a rectangular table ({error})") from None
    if values.shape != (index_1.size, index_2.size):
        raise ValueError(f"{where}: values have shape {values.shape}, the indices need ({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: values contain NaN or inf")
    return index_1, index_2, values


def _index_text(values, scale, where):
    # Rounding to six digits can merge close points, which Liberty readers reject
    text = _number_list(np.asarray(values) / scale)
    printed = np.array([float(item) for item in text.split(", ")])
    if np.any(np.diff(printed) <= 0):
        raise ValueError(f"{where}: points closer than six significant digits ({text})")
    return text


def _delay_template(header):
    found = [name for name, template in header.templates.items()
             if template.kind == "lu_table_template" and list(template.variables) == DELAY_VARIABLES]
    if len(found) != 1:
        raise ValueError(f"the header must hold exactly one lu_table_template over "
                         f"{' and '.join(DELAY_VARIABLES)}, found {found or 'none'}")
    return found[0]


def _check_condition(condition):
    if not NAME_PATTERN.match(str(condition.name)):
        raise ValueError(f"condition name {condition.name!r} is not a plain Liberty name")
    for what in ("process", "vdd", "temp"):
        value = getattr(condition, what)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"condition {condition.name}: {what} must be a finite number, got {value!r}")
    if not WRITTEN_VDD[0] <= condition.vdd <= WRITTEN_VDD[1]:
        raise ValueError(f"condition {condition.name}: supply {condition.vdd} V lies outside "
                         f"{WRITTEN_VDD[0]} V to {WRITTEN_VDD[1]} V")
    outside = not WRITTEN_TEMP[0] <= condition.temp <= WRITTEN_TEMP[1]
    if outside != bool(condition.extrapolated):
        state = "outside" if outside else "inside"
        raise ValueError(f"condition {condition.name}: temperature {condition.temp} C lies {state} "
                         f"{WRITTEN_TEMP[0]:g} C to {WRITTEN_TEMP[1]:g} C but extrapolated is {condition.extrapolated}")


def _check_provenance(provenance):
    if not isinstance(provenance, Provenance):
        raise ValueError(f"provenance must be a Provenance, got {type(provenance).__name__}")
    for item in fields(Provenance):
        value = getattr(provenance, item.name)
        where = f"provenance {item.name}"
        if not isinstance(value, str) or not value.strip():
            raise ValueError(f"{where} must be a non-empty text, got {value!r}")
        if value.splitlines() != [value]:
            raise ValueError(f"{where} {value!r} holds a line break")
        for mark, harm in MARK_HARMS.items():
            if mark in value:
                raise ValueError(f"{where} {value!r} holds {mark}, which would {harm}")
        if not (value.isascii() and value.isprintable()):
            raise ValueError(f"{where} {value!r} holds a character that is not printable ASCII")
    if not ISO_DATE_PATTERN.match(provenance.date):
        raise ValueError(f"provenance date {provenance.date!r} is not an ISO date YYYY-MM-DD")
    try:
        datetime.date.fromisoformat(provenance.date)
    except ValueError as error:
        raise ValueError(f"provenance date {provenance.date!r} is not a real date ({error})") from None


class _Written:
    """Delay grids and input pin capacitances as printed, in order of first appearance."""

    def __init__(self):
        self.grids = {}
        self.sizes = Counter()
        self.input_caps = []

    def template_name(self, index_1, index_2):
        key = (_number_list(index_1), _number_list(index_2))
        if key not in self.grids:
            size = f"{len(index_1)}x{len(index_2)}"
            self.sizes[size] += 1
            count = self.sizes[size]
            self.grids[key] = f"delay_template_{size}" + (f"_{count}" if count > 1 else "")
        return self.grids[key]

    def input_cap(self, value):
        self.input_caps.append(float(_number(value)))

    def limits(self):
        # Compare the printed values, so each limit reads exactly as the largest index it follows
        if not self.grids:
            raise ValueError("no cell carries a delay table, so the library has no grid for its "
                             "templates and default limits")
        if not self.input_caps:
            raise ValueError("no input pin carries a capacitance, so default_input_pin_cap has no value")
        slews = [float(index_1.split(", ")[-1]) for index_1, _ in self.grids]
        loads = [float(index_2.split(", ")[-1]) for _, index_2 in self.grids]
        largest_cap = max(self.input_caps)
        return {
            "default_inout_pin_cap": largest_cap,
            "default_input_pin_cap": largest_cap,
            "default_max_capacitance": max(loads),
            "default_max_transition": max(slews),
            "default_output_pin_cap": 0,
        }


def _header_lines(header, condition, provenance, written):
    units = header.units
    voltage_scale = header.voltage_scale_v
    match = CAP_UNIT_PATTERN.match(units["capacitive_load_unit"])
    if not match:
        raise ValueError(f"capacitive_load_unit {units['capacitive_load_unit']!r} is not 'number,unit'")
    number, unit = match.groups()
    comment = (f"Generated by {provenance.generator} from run {provenance.run} of study {provenance.study} "
               f"on {provenance.kit}")
    lines = [
        f"library (mocorr_{condition.name}) {{",
        f"  comment : {_quoted(comment)};",
        f"  date : {_quoted(provenance.date)};",
        f"  revision : {_quoted(provenance.revision)};",
        f"  delay_model : {header.delay_model};",
        f"  capacitive_load_unit ({number},{unit});",
    ]
    for name in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        lines.append(f"  {name} : {_quoted(units[name])};")

    # Limits, thresholds and nominal values in the kit's alphabetical order
    attributes = dict(header.thresholds)
    attributes.update(written.limits())
    attributes["nom_process"] = 1
    attributes["nom_temperature"] = condition.temp
    attributes["nom_voltage"] = condition.vdd / voltage_scale
    for name in sorted(attributes):
        lines.append(f"  {name} : {_number(attributes[name])};")

    lines += [
        f"  voltage_map (VDD, {_number(condition.vdd / voltage_scale)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({condition.name}) {{",
        f"    process : {_number(condition.process)};",
        f"    temperature : {_number(condition.temp)};",
        f"    voltage : {_number(condition.vdd / voltage_scale)};",
        "  }",
        f"  default_operating_conditions : {condition.name};",
    ]

    for (index_1, index_2), template_name in written.grids.items():
        lines.append(f"  lu_table_template ({template_name}) {{")
        for number, variable in enumerate(DELAY_VARIABLES, start=1):
            lines.append(f"    variable_{number} : {variable};")
        lines += [f'    index_1 ("{index_1}");', f'    index_2 ("{index_2}");', "  }"]
    return lines


def _table_lines(table, written, header, where):
    index_1, index_2, values = _checked_table(table, where)
    where = f"{where} {table.group}"
    scale = header.time_scale_ps
    template_name = written.template_name(index_1 / scale, index_2 / header.cap_scale_ff)
    lines = [
        f"        {table.group} ({template_name}) {{",
        f'          index_1 ("{_index_text(index_1, scale, where + " index_1")}");',
        f'          index_2 ("{_index_text(index_2, header.cap_scale_ff, where + " index_2")}");',
        "          values ( \\",
    ]
    for row_number, row in enumerate(values / scale):
        ending = ", \\" if row_number < len(values) - 1 else " \\"
        lines.append(f'            "{_number_list(row)}"{ending}')
    lines += ["          );", "        }"]
    return lines


def _internal_pin_lines(pin, where):
    carried = [name for name in ("function", "state_function", "nextstate_type", "capacitance_ff",
                                 "rise_capacitance_ff", "fall_capacitance_ff", "max_capacitance_ff",
                                 "max_transition_ps", "rise_capacitance_range_ff", "fall_capacitance_range_ff")
               if getattr(pin, name) is not None]
    carried += [name for name in ("clock", "timing", *CLOCK_GATE_PINS) if getattr(pin, name)]
    if carried:
        raise ValueError(f"{where}: an internal pin carries only its internal_node, not {', '.join(carried)}")
    return [
        f"    pin ({pin.name}) {{",
        f"      direction : {_quoted(pin.direction)};",
        f"      internal_node : {_quoted(pin.internal_node)};",
        "    }",
    ]


def _pin_lines(pin, cell, pin_names, written, header):
    where = f"cell {cell.name} pin {pin.name}"
    if pin.direction == "internal":
        return _internal_pin_lines(pin, where)
    driven = pin.direction in ("output", "inout")
    loading = pin.direction in ("input", "inout")
    if loading and pin.capacitance_ff is None:
        raise ValueError(f"{where}: an input pin needs its capacitance")
    if pin.timing and not driven:
        raise ValueError(f"{where}: an input pin cannot carry delay tables")
    if pin.function is not None and not driven:
        raise ValueError(f"{where}: an input pin cannot have a function")
    range_names = ("rise_capacitance_range", "fall_capacitance_range")
    if not loading and any(getattr(pin, name + "_ff") is not None for name in range_names):
        raise ValueError(f"{where}: an output pin cannot carry a capacitance range")
    ranges = {name: _capacitance_range(getattr(pin, name + "_ff"), f"{where} {name}") for name in range_names}

    cap_scale = header.cap_scale_ff
    lines = [
        f"    pin ({pin.name}) {{",
        f"      direction : {_quoted(pin.direction)};",
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
    ]
    if pin.clock:
        lines.append("      clock : true;")
    for name in CLOCK_GATE_PINS:
        if getattr(pin, name):
            lines.append(f"      {name} : true;")
    if pin.function is not None:
        lines.append(f"      function : {_quoted(pin.function)};")
    if pin.state_function is not None:
        lines.append(f"      state_function : {_quoted(pin.state_function)};")
    if pin.internal_node is not None:
        lines.append(f"      internal_node : {_quoted(pin.internal_node)};")
    if pin.nextstate_type is not None:
        lines.append(f"      nextstate_type : {_quoted(pin.nextstate_type)};")
    max_transition = _finite_positive(pin.max_transition_ps, f"{where} max_transition")
    if max_transition is not None:
        lines.append(f"      max_transition : {_number(max_transition / header.time_scale_ps)};")
    if loading:
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = _finite_positive(getattr(pin, attribute + "_ff"), f"{where} {attribute}")
            if value is not None:
                lines.append(f"      {attribute} : {_number(value / cap_scale)};")
                written.input_cap(value / cap_scale)
        for attribute, pair in ranges.items():
            if pair is not None:
                lines.append(f"      {attribute} ({_number_list(np.asarray(pair) / cap_scale)});")
                written.input_cap(pair[1] / cap_scale)
    max_capacitance = _finite_positive(pin.max_capacitance_ff, f"{where} max_capacitance")
    if max_capacitance is not None:
        lines.append(f"      max_capacitance : {_number(max_capacitance / cap_scale)};")

    for arc in pin.timing:
        arc_where = f"{where} arc from {arc.related_pin}"
        if arc.related_pin not in pin_names:
            raise ValueError(f"{arc_where}: related pin {arc.related_pin!r} is not a pin of the cell")
        # An arc without timing_type is combinational to a Liberty reader, so none is written
        if arc.timing_type is not None:
            _plain_name(arc.timing_type, f"{arc_where}: timing_type")
        _plain_name(arc.timing_sense, f"{arc_where}: timing_sense")
        for kind in ("when", "sdf_cond"):
            if getattr(arc, kind) is not None:
                _safe_text(getattr(arc, kind), f"{arc_where}: {kind}")
        if not arc.tables:
            raise ValueError(f"{arc_where} ({arc.timing_type}): the arc has no tables")
        groups = [table.group for table in arc.tables]
        unknown = [group for group in groups if group not in DELAY_GROUPS]
        if unknown:
            raise ValueError(f"{arc_where}: unknown table groups {unknown}, expected {', '.join(DELAY_GROUPS)}")
        if len(set(groups)) != len(groups):
            raise ValueError(f"{arc_where} ({arc.timing_type}): repeated table groups {groups}")
        lines += [
            "      timing () {",
            f"        related_pin : {_quoted(arc.related_pin)};",
            f"        timing_sense : {arc.timing_sense};",
        ]
        if arc.timing_type is not None:
            lines.append(f"        timing_type : {arc.timing_type};")
        if arc.when is not None:
            lines.append(f"        when : {_quoted(arc.when)};")
        if arc.sdf_cond is not None:
            lines.append(f"        sdf_cond : {_quoted(arc.sdf_cond)};")
        for table in sorted(arc.tables, key=lambda table: DELAY_GROUPS.index(table.group)):
            lines += _table_lines(table, written, header, arc_where)
        lines.append("      }")
    lines.append("    }")
    return lines


def _storage_lines(kind, group, indent):
    state, inverted = group["names"]
    lines = [f"{indent}{kind} ({state},{inverted}) {{"]
    for name, value in group["attributes"].items():
        lines.append(f"{indent}  {name} : {_quoted(value)};")
    lines.append(f"{indent}}}")
    return lines


def _statetable_lines(table):
    inputs, internal = table["inputs"], table["internal"]
    rows = [statetable_row(row, inputs, internal) for row in table["table"]]
    lines = [f"    statetable ({_quoted(' '.join(inputs))}, {_quoted(' '.join(internal))}) {{"]

    # One row a line, joined by line continuations inside the one string
    start = '      table : "'
    for number, row in enumerate(rows):
        lead = start if number == 0 else " " * len(start)
        ending = ",\\" if number < len(rows) - 1 else '";'
        lines.append(f"{lead}{row}{ending}")
    lines.append("    }")
    return lines


def _test_cell_lines(test_cell):
    lines = ["    test_cell () {"]
    for pin in test_cell["pins"]:
        lines += [f"      pin ({pin['name']}) {{", f"        direction : {_quoted(pin['direction'])};"]
        if pin.get("function") is not None:
            lines.append(f"        function : {_quoted(pin['function'])};")
        if pin.get("signal_type") is not None:
            lines.append(f"        signal_type : {pin['signal_type']};")
        lines.append("      }")
    if test_cell["ff"] is not None:
        lines += _storage_lines("ff", test_cell["ff"], "      ")
    lines.append("    }")
    return lines


def _cell_lines(cell, written, header):
    if not cell.pins:
        raise ValueError(f"cell {cell.name} has no pins")
    pin_names = [pin.name for pin in cell.pins]
    if len(set(pin_names)) != len(pin_names):
        raise ValueError(f"cell {cell.name}: repeated pin names {pin_names}")
    area = _finite_positive(cell.area, f"cell {cell.name} area")
    check_cell_content(cell)

    # Cell attributes and groups in the kit's places
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(area)};"]
    if cell.footprint is not None:
        lines.append(f"    cell_footprint : {_quoted(cell.footprint)};")
    for name, value in cell.attributes.items():
        text = _quoted(value) if name == "clock_gating_integrated_cell" else value
        lines.append(f"    {name} : {text};")
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};", "    }"]
    if cell.statetable is not None:
        lines += _statetable_lines(cell.statetable)
    for pin in cell.pins:
        lines += _pin_lines(pin, cell, pin_names, written, header)
    if cell.ff is not None:
        lines += _storage_lines("ff", cell.ff, "    ")
    if cell.latch is not None:
        lines += _storage_lines("latch", cell.latch, "    ")
    if cell.test_cell is not None:
        lines += _test_cell_lines(cell.test_cell)
    lines.append("  }")
    return lines


def _drives_both_states(cell):
    """A flip-flop with an output of its state and one of the inverted state."""
    if cell.ff is None:
        return False
    functions = {(pin.function or "").replace('"', "").strip() for pin in cell.pins if pin.direction == "output"}
    return all(name in functions for name in cell.ff["names"])


def write_library(path, header, condition, cells, comment_lines, provenance):
    _check_provenance(provenance)
    if header.delay_model != "table_lookup":
        raise ValueError(f"delay_model {header.delay_model!r} is not table_lookup")
    _check_condition(condition)
    if not cells:
        raise ValueError("a library needs at least one cell")
    cell_names = [cell.name for cell in cells]
    if len(set(cell_names)) != len(cell_names):
        raise ValueError(f"repeated cell names {cell_names}")
    _delay_template(header)

    # Comment block
    notes = [f"{item.name.capitalize()}: {getattr(provenance, item.name)}" for item in fields(Provenance)]
    notes += list(comment_lines)
    loaded = [cell.name for cell in cells if _drives_both_states(cell)]
    if loaded:
        notes.append(f"Every output of {', '.join(loaded)} carried the table load during characterisation, so "
                     f"each output's tables assume the other output loaded alike.")
        notes.append(f"With Q_N unloaded, CLK to Q cell_rise of sg13g2_dfrbp_1 is {OPEN_OUTPUT_SHIFT_PCT:g} % "
                     f"larger at 50 ps, 5 fF, 1.2 V and 25 C.")
    if condition.extrapolated:
        notes.append(f"The temperature of {condition.temp:g} C lies outside the characterised range of "
                     f"{WRITTEN_TEMP[0]:g} C to {WRITTEN_TEMP[1]:g} C and no accuracy figure is claimed.")
    for note in notes:
        if (note and note.splitlines() != [note]) or "*/" in note:
            raise ValueError(f"comment line {note!r} holds a line break or '*/'")
    lines = ["/*"]
    lines += [f" {note}" for note in notes]
    lines += ["*/", ""]

    # Write the cells first, since the header follows their grids and pins
    written = _Written()
    cell_lines = []
    for cell in cells:
        cell_lines += _cell_lines(cell, written, header)
    lines += _header_lines(header, condition, provenance, written)
    lines += cell_lines
    lines.append("}")
    text = "\n".join(lines) + "\n"

    # Write beside the target, then rename
    path = os.fspath(path)
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=directory, prefix=".mocorr_", suffix=".lib.tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
