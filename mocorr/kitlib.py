# Kit Liberty reader

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from mocorr.liberty import (
    CELL_ATTRIBUTES, CLOCK_GATE_PINS, FF_ATTRIBUTES, LATCH_ATTRIBUTES, CellSpec, PinSpec, TimingArc,
    check_cell_content, statetable_rows,
)

UNIT_NAMES = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
              "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
CAP_UNITS_FF = {"ff": 1.0, "pf": 1e3}
VOLTAGE_UNITS_V = {"mV": 1e-3, "V": 1.0}
CURRENT_UNITS = ("nA", "uA", "mA", "A")
POWER_UNITS = ("fW", "pW", "nW", "uW", "mW", "W")
RESISTANCE_UNITS = ("ohm", "kohm", "Mohm")
STATE_GROUPS = ("ff", "latch", "statetable", "test_cell")

# Items a cell may hold. Power, the values Mocorr measures itself and sdf_edges are
# dropped on purpose, and anything else stops the read so no function is lost.
KNOWN_CELL_ATTRIBUTES = {"area", "cell_footprint", "cell_leakage_power", *CELL_ATTRIBUTES}
KNOWN_CELL_GROUPS = {"pin", "leakage_power", *STATE_GROUPS}
KNOWN_PIN_ATTRIBUTES = {
    "direction", "function", "clock", "nextstate_type", "capacitance", "rise_capacitance",
    "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range", "min_capacitance",
    "max_capacitance", "max_transition", "internal_node", "state_function", *CLOCK_GATE_PINS,
}
KNOWN_TEST_PIN_ATTRIBUTES = {"direction", "function", "signal_type"}
KNOWN_ARC_ATTRIBUTES = {"related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "sdf_edges"}

_UNIT_PATTERN = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*$")
_REVISION_PATTERN = re.compile(r"^\s*(?:\$Revision:\s*([0-9]+(?:\.[0-9]+)*)\s*\$|([0-9]+(?:\.[0-9]+)*))\s*$")
_CACHE = {}
_CACHE_SIZE = 8


class KitLibertyError(Exception):
    pass


@dataclass
class Template:
    kind: str
    variables: list
    indices: list


@dataclass
class Header:
    name: str
    units: dict
    thresholds: dict
    delay_model: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    templates: dict = field(default_factory=dict)
    path: str = ""
    revision: str | None = None

    @property
    def time_scale_ps(self):
        return time_scale_ps(self.units["time_unit"])

    @property
    def cap_scale_ff(self):
        return cap_scale_ff(self.units["capacitive_load_unit"])

    @property
    def voltage_scale_v(self):
        return voltage_scale_v(self.units["voltage_unit"])


# Units

def _split_unit(text, what):
    match = _UNIT_PATTERN.match(str(text).replace(",", ""))
    if not match or float(match.group(1)) <= 0:
        raise KitLibertyError(f"{what} {text!r} is not a number followed by a unit")
    return float(match.group(1)), match.group(2)


def time_scale_ps(unit):
    """Picoseconds per time unit, for text such as "1ns"."""
    number, name = _split_unit(unit, "time_unit")
    if name.lower() not in TIME_UNITS_PS:
        raise KitLibertyError(f"time_unit {unit!r} is not understood (known: {', '.join(TIME_UNITS_PS)})")
    return number * TIME_UNITS_PS[name.lower()]


def cap_scale_ff(unit):
    """Femtofarads per capacitance unit, for text such as "1,pf"."""
    number, name = _split_unit(unit, "capacitive_load_unit")
    if name.lower() not in CAP_UNITS_FF:
        raise KitLibertyError(f"capacitive_load_unit {unit!r} is not understood (known: {', '.join(CAP_UNITS_FF)})")
    return number * CAP_UNITS_FF[name.lower()]


def voltage_scale_v(unit):
    number, name = _split_unit(unit, "voltage_unit")
    if name not in VOLTAGE_UNITS_V:
        raise KitLibertyError(f"voltage_unit {unit!r} is not understood (known: {', '.join(VOLTAGE_UNITS_V)})")
    return number * VOLTAGE_UNITS_V[name]


def _check_unit(name, text):
    known = {"current_unit": CURRENT_UNITS, "leakage_power_unit": POWER_UNITS,
             "pulling_resistance_unit": RESISTANCE_UNITS}
    if name == "time_unit":
        time_scale_ps(text)
    elif name == "capacitive_load_unit":
        cap_scale_ff(text)
    elif name == "voltage_unit":
        voltage_scale_v(text)
    elif _split_unit(text, name)[1] not in known[name]:
        raise KitLibertyError(f"{name} {text!r} is not understood (known: {', '.join(known[name])})")


# Parsing

def _parse(path):
    path = os.fspath(path)
    try:
        status = os.stat(path)
    except OSError as error:
        raise KitLibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    key = (os.path.realpath(path), status.st_mtime_ns, status.st_size)
    if key not in _CACHE:
        with open(path) as stream:
            text = stream.read()
        try:
            library = parse_liberty(text)
        except Exception as error:
            # The parser counts lines from zero
            if hasattr(error, "line_num"):
                raise KitLibertyError(f"{path}: garbled Liberty near line {error.line_num + 1} "
                                      f"({error.e!r})") from None
            raise KitLibertyError(f"{path}: garbled Liberty ({error!r})") from None
        if library.group_name != "library" or not library.args:
            raise KitLibertyError(f"{path}: the top group is {library.group_name!r}, not a named library")
        if len(_CACHE) >= _CACHE_SIZE:
            _CACHE.pop(next(iter(_CACHE)))
        _CACHE[key] = library
    return _CACHE[key]


def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _single(group, name, where):
    values = group.get_attributes(name)
    if not values:
        raise KitLibertyError(f"{where}: {name} is missing")
    if len(values) > 1:
        raise KitLibertyError(f"{where}: {name} is given {len(values)} times")
    return values[0]


def _optional_text(group, name, where):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitLibertyError(f"{where}: {name} is given {len(values)} times")
    return _text(values[0]) if values else None


def _numeric(value, name, where):
    if isinstance(value, bool) or isinstance(value, list):
        raise KitLibertyError(f"{where}: {name} is not a number ({value!r})")
    try:
        number = float(_text(value))
    except ValueError:
        raise KitLibertyError(f"{where}: {name} is not a number ({_text(value)!r})") from None
    if not math.isfinite(number):
        raise KitLibertyError(f"{where}: {name} is not finite ({_text(value)!r})")
    return number


def _index(value, name, where):
    try:
        parts = [_text(item) for item in value]
        numbers = [float(item) for part in parts for item in part.split(",") if item.strip()]
    except (TypeError, ValueError):
        raise KitLibertyError(f"{where}: {name} is not a list of numbers ({value!r})") from None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise KitLibertyError(f"{where}: {name} is empty or not finite ({value!r})")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise KitLibertyError(f"{where}: {name} is not strictly increasing ({numbers})")
    return numbers


def _template(group, path):
    name = _text(group.args[0]) if group.args else ""
    where = f"{path}: {group.group_name} ({name})"
    variables, indices = [], []
    for number in (1, 2, 3):
        has_variable = bool(group.get_attributes(f"variable_{number}"))
        has_index = bool(group.get_attributes(f"index_{number}"))
        if not has_variable and not has_index:
            break
        variables.append(_text(_single(group, f"variable_{number}", where)))
        indices.append(_index(_single(group, f"index_{number}", where), f"index_{number}", where))
    if not variables:
        raise KitLibertyError(f"{where}: variable_1 and index_1 are missing")
    return name, Template(group.group_name, variables, indices)


# Header

def _revision(library, where):
    # Take the number from a version-control keyword such as "$Revision: 0.1.4 $", or a bare number
    text = _optional_text(library, "revision", where)
    if text is None:
        return None
    match = _REVISION_PATTERN.match(text)
    if not match:
        raise KitLibertyError(f"{where}: revision {text!r} is neither \"$Revision: N.N $\" nor a version "
                              f"number such as 0.1.4")
    return match.group(1) or match.group(2)


def read_header(path):
    library = _parse(path)
    path = os.fspath(path)
    where = f"{path}: library ({_text(library.args[0])})"

    units = {}
    for name in UNIT_NAMES:
        value = _single(library, name, where)
        if name == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2:
                raise KitLibertyError(f"{where}: capacitive_load_unit must be (number, unit), got {value!r}")
            text = f"{_text(value[0])},{_text(value[1])}"
        else:
            text = _text(value)
        try:
            _check_unit(name, text)
        except KitLibertyError as error:
            raise KitLibertyError(f"{where}: {error}") from None
        units[name] = text

    thresholds = {}
    for name in THRESHOLD_NAMES:
        number = _numeric(_single(library, name, where), name, where)
        if not 0 <= number <= 100:
            raise KitLibertyError(f"{where}: {name} is {number}, outside 0 to 100")
        thresholds[name] = number
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitLibertyError(f"{where}: slew_lower_threshold_pct_{edge} ({lower:g}) is not below "
                                  f"slew_upper_threshold_pct_{edge} ({upper:g})")
    derate = _numeric(_single(library, "slew_derate_from_library", where), "slew_derate_from_library", where)
    if not 0 < derate <= 1:
        raise KitLibertyError(f"{where}: slew_derate_from_library is {derate}, outside 0 to 1")
    thresholds["slew_derate_from_library"] = derate

    templates = {}
    for group in library.groups:
        if group.group_name in ("lu_table_template", "power_lut_template"):
            name, template = _template(group, path)
            if name in templates:
                raise KitLibertyError(f"{path}: template {name} is defined twice")
            templates[name] = template
    if not templates:
        raise KitLibertyError(f"{where}: no lu_table_template or power_lut_template groups")

    return Header(
        name=_text(library.args[0]),
        units=units,
        thresholds=thresholds,
        delay_model=_text(_single(library, "delay_model", where)),
        nom_process=_numeric(_single(library, "nom_process", where), "nom_process", where),
        nom_voltage=_numeric(_single(library, "nom_voltage", where), "nom_voltage", where),
        nom_temperature=_numeric(_single(library, "nom_temperature", where), "nom_temperature", where),
        templates=templates,
        path=path,
        revision=_revision(library, where),
    )


def grid(header, template_name):
    """Slew index in ps and load index in fF of a delay template."""
    where = f"{header.path or header.name}: template {template_name}"
    if template_name not in header.templates:
        raise KitLibertyError(f"{where} is not in the header (known: {', '.join(header.templates)})")
    template = header.templates[template_name]
    expected = ["input_net_transition", "total_output_net_capacitance"]
    if list(template.variables) != expected:
        raise KitLibertyError(f"{where} has variables {template.variables}, a delay grid needs {expected}")
    slew = np.array([float(f"{value * header.time_scale_ps:.12g}") for value in template.indices[0]])
    load = np.array([float(f"{value * header.cap_scale_ff:.12g}") for value in template.indices[1]])
    return slew, load


# Cells

def _check_known(group, allowed_attributes, allowed_groups, where):
    extra = [attribute.name for attribute in group.attributes if attribute.name not in allowed_attributes]
    extra += [f"{sub.group_name} group" for sub in group.groups if sub.group_name not in allowed_groups]
    if extra:
        raise KitLibertyError(f"{where}: holds {', '.join(sorted(set(extra)))}, which the cell skeleton cannot carry")


def _flag(group, name, where):
    value = _optional_text(group, name, where)
    if value not in (None, "true", "false"):
        raise KitLibertyError(f"{where}: {name} is {value!r}, not true or false")
    return value == "true"


def _arc(group, where):
    related = _text(_single(group, "related_pin", where + " timing"))
    where = f"{where} timing from {related}"
    extra = [attribute.name for attribute in group.attributes if attribute.name not in KNOWN_ARC_ATTRIBUTES]
    if extra:
        raise KitLibertyError(f"{where}: holds {', '.join(extra)}, which the cell skeleton cannot carry")

    # A Liberty reader takes an arc without timing_type as combinational; keep it absent
    return TimingArc(
        related_pin=related,
        timing_type=_optional_text(group, "timing_type", where),
        timing_sense=_text(_single(group, "timing_sense", where)),
        when=_optional_text(group, "when", where),
        sdf_cond=_optional_text(group, "sdf_cond", where),
    )


def _pin(group, where):
    if len(group.args) != 1:
        raise KitLibertyError(f"{where}: pin group with arguments {group.args} is not a single pin")
    name = _text(group.args[0])
    where = f"{where} pin {name}"
    _check_known(group, KNOWN_PIN_ATTRIBUTES, {"timing", "internal_power"}, where)
    direction = _text(_single(group, "direction", where))
    if direction not in ("input", "output", "inout", "internal"):
        raise KitLibertyError(f"{where}: direction {direction!r} is not input, output, inout or internal")
    timing = []
    if direction in ("output", "inout"):
        timing = [_arc(arc, where) for arc in group.get_groups("timing")]
    pin = PinSpec(
        name=name,
        direction=direction,
        function=_optional_text(group, "function", where),
        clock=_flag(group, "clock", where),
        nextstate_type=_optional_text(group, "nextstate_type", where),
        timing=timing,
        internal_node=_optional_text(group, "internal_node", where),
        state_function=_optional_text(group, "state_function", where),
    )
    for flag in CLOCK_GATE_PINS:
        setattr(pin, flag, _flag(group, flag, where))
    return pin


def _storage(group, known, required, where):
    where = f"{where} {group.group_name}"
    if len(group.args) != 2:
        raise KitLibertyError(f"{where}: needs two state variables, got {group.args}")
    _check_known(group, set(known), set(), where)
    attributes = {}
    for name in known:
        value = _optional_text(group, name, where)
        if value is not None:
            attributes[name] = value
    for name in required:
        if name not in attributes:
            raise KitLibertyError(f"{where}: {name} is missing")
    return {"names": (_text(group.args[0]), _text(group.args[1])), "attributes": attributes}


def _ff(group, where):
    return _storage(group, FF_ATTRIBUTES, ("clocked_on", "next_state"), where)


def _latch(group, where):
    return _storage(group, LATCH_ATTRIBUTES, ("enable", "data_in"), where)


def _statetable(group, where):
    where = f"{where} statetable"
    if len(group.args) != 2:
        raise KitLibertyError(f"{where}: needs two arguments, the input nodes and the internal nodes, "
                              f"got {group.args}")
    _check_known(group, {"table"}, set(), where)
    inputs, internal = (_text(argument).split() for argument in group.args)
    if not inputs or not internal:
        raise KitLibertyError(f"{where}: names no input or no internal node ({group.args})")
    try:
        rows = statetable_rows(_text(_single(group, "table", where)), inputs, internal)
    except ValueError as error:
        raise KitLibertyError(f"{where} ({' '.join(inputs)} : {' '.join(internal)}): garbled table, "
                              f"{error}") from None
    return {"inputs": inputs, "internal": internal, "table": rows}


def _test_pin(group, where):
    if len(group.args) != 1:
        raise KitLibertyError(f"{where}: pin group with arguments {group.args} is not a single pin")
    name = _text(group.args[0])
    where = f"{where} pin {name}"
    _check_known(group, KNOWN_TEST_PIN_ATTRIBUTES, set(), where)
    direction = _text(_single(group, "direction", where))
    if direction not in ("input", "output", "inout"):
        raise KitLibertyError(f"{where}: direction {direction!r} is not input, output or inout")
    return {"name": name, "direction": direction, "function": _optional_text(group, "function", where),
            "signal_type": _optional_text(group, "signal_type", where)}


def _test_cell(group, where):
    where = f"{where} test_cell"
    if group.args:
        raise KitLibertyError(f"{where}: takes no arguments, got {group.args}")
    _check_known(group, set(), {"pin", "ff"}, where)
    flops = group.get_groups("ff")
    if len(flops) > 1:
        raise KitLibertyError(f"{where}: holds {len(flops)} ff groups")
    return {"pins": [_test_pin(pin, where) for pin in group.get_groups("pin")],
            "ff": _ff(flops[0], where) if flops else None}


def read_cell(path, cell):
    library = _parse(path)
    path = os.fspath(path)
    found = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell]
    if not found:
        raise KitLibertyError(f"{path}: cell {cell} is not in the library")
    if len(found) > 1:
        raise KitLibertyError(f"{path}: cell {cell} is defined {len(found)} times")
    group = found[0]
    where = f"{path}: cell {cell}"
    _check_known(group, KNOWN_CELL_ATTRIBUTES, KNOWN_CELL_GROUPS, where)

    # Take each state group once at most
    readers = {"ff": _ff, "latch": _latch, "statetable": _statetable, "test_cell": _test_cell}
    state = {}
    for kind, reader in readers.items():
        found = group.get_groups(kind)
        if len(found) > 1:
            raise KitLibertyError(f"{where}: holds {len(found)} {kind} groups")
        state[kind] = reader(found[0], where) if found else None

    # Keep the cell attributes in kit order
    attributes = {}
    for attribute in group.attributes:
        if attribute.name in CELL_ATTRIBUTES:
            attributes[attribute.name] = _optional_text(group, attribute.name, where)

    area = _numeric(_single(group, "area", where), "area", where)
    if area <= 0:
        raise KitLibertyError(f"{where}: area is {area}, not positive")
    spec = CellSpec(
        name=cell,
        area=area,
        footprint=_optional_text(group, "cell_footprint", where),
        pins=[_pin(pin, where) for pin in group.get_groups("pin")],
        attributes=attributes,
        **state,
    )
    try:
        check_cell_content(spec)
    except ValueError as error:
        raise KitLibertyError(f"{path}: {error}") from None
    return spec
