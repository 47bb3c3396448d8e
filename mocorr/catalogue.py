# Cell descriptions: pins, arcs and side states

import itertools
import re
from dataclasses import dataclass, field

from . import kit as kitmod
from . import kitlib


class CatalogueError(Exception):
    pass


@dataclass
class Arc:
    """One delay arc and the deck that measures it."""
    cell: str
    related: str
    output: str
    timing_type: str
    timing_sense: str
    when: str | None
    table: str = ""
    built: bool = True
    reason: str = ""

    @property
    def label(self):
        return f"{self.related}-{self.output}"


@dataclass
class Table:
    """Samples of one deck kind on one cell, shared by the arcs it measures."""
    cell: str
    kind: str
    name: str
    pins: dict
    fields: dict
    sense: str = ""
    arcs: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    skeleton: object
    ports: list
    arcs: list
    tables: list
    inputs: list


def evaluate(function, values):
    """Value of a Liberty function for a dict of pin levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'*&+|^()]|\S", function.replace('"', ""))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    # operands, then ! and postfix ', then ^, then AND (* & or side by side), then OR (+ |)
    def operand():
        token = peek()
        if token is None:
            raise CatalogueError(f"function {function!r} ends early")
        if token == "!":
            take()
            value = not operand()
        elif token == "(":
            take()
            value = either()
            if take_or_none() != ")":
                raise CatalogueError(f"function {function!r} misses a closing parenthesis")
        elif token in ("0", "1"):
            take()
            value = token == "1"
        elif re.match(r"[A-Za-z_]", token):
            take()
            if token not in values:
                raise CatalogueError(f"function {function!r} names {token}, which has no level")
            value = bool(values[token])
        else:
            raise CatalogueError(f"function {function!r} has an unexpected token {token!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def take_or_none():
        return take() if peek() is not None else None

    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value = value != operand()
        return value

    def both():
        value = exclusive()
        while peek() is not None and (peek() in ("*", "&", "(", "!", "0", "1") or re.match(r"[A-Za-z_]", peek())):
            if peek() in ("*", "&"):
                take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value = both() or value
        return value

    result = either()
    if peek() is not None:
        raise CatalogueError(f"function {function!r} has an unexpected token {peek()!r}")
    return result


def side_states(function, related, inputs):
    """Levels of the other inputs under which the output follows the related input."""
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(function, {**state, related: 0})
        high = evaluate(function, {**state, related: 1})
        if low != high:
            states.append(state)
    return states


def describe(kit, cell, liberty_path=None):
    """Read one cell's functional groups from the kit and lay out its decks."""
    kit.check_cells([cell])
    path = liberty_path or kit.liberty_for("tt", 1.2, 25.0)
    skeleton = kitlib.read_cell(path, cell)
    _, ports = kitmod.subcircuit(kit, cell)
    inputs = [pin.name for pin in skeleton.pins if pin.direction == "input"]
    outputs = {pin.name: pin for pin in skeleton.pins if pin.direction == "output"}
    arcs, tables = [], []

    if skeleton.ff:
        tables.append(flop_table(cell, skeleton, outputs, arcs))
    else:
        for output in outputs.values():
            for timing in output.timing:
                arcs.append(Arc(cell, timing.related_pin, output.name, timing.timing_type,
                                timing.timing_sense, timing.when))
        for arc in arcs:
            if arc.timing_type != "combinational":
                arc.built, arc.reason = False, f"{arc.timing_type} arcs of combinational cells are not built yet"
                continue
            states = side_states(outputs[arc.output].function, arc.related, inputs)
            if len(states) != 1:
                arc.built = False
                arc.reason = (f"{len(states)} side states; picking the slowest of several is not built yet")
                continue
            name = f"{cell}.comb_arc.{arc.related}"
            sides = "\n".join(f"V{pin} {pin} 0 {{vdd}}" if level else f"V{pin} {pin} 0 0"
                              for pin, level in states[0].items())
            table = Table(cell, "comb_arc", name, {"input": arc.related, "output": arc.output},
                          {"input": arc.related, "output": arc.output, "sides": sides or "* none"},
                          sense=arc.timing_sense, arcs=[arc])
            arc.table = name
            tables.append(table)

    for table in tables:
        table.fields.update({"cell": cell, "ports": " ".join(ports)})
    return Cell(cell, skeleton, ports, arcs, tables, inputs)


def flop_table(cell, skeleton, outputs, arcs):
    """The clock-to-output table of a flip-flop with a clear; other arcs wait for their decks."""
    variables = skeleton.ff["names"]
    attributes = skeleton.ff["attributes"]
    clock_pins = [pin.name for pin in skeleton.pins if pin.clock]
    if len(clock_pins) != 1:
        raise CatalogueError(f"{cell}: expected one clock pin, found {clock_pins}")
    clock = clock_pins[0]
    clear = attributes.get("clear", "")
    data = attributes.get("next_state", "")
    if not re.fullmatch(r"!?\(?\s*\w+\s*\)?", clear.replace('"', "")) or not re.fullmatch(r"\w+", data):
        raise CatalogueError(f"{cell}: the clock deck needs a single clear pin and a single data pin "
                             f"(clear {clear!r}, next_state {data!r})")
    clear_pin = re.sub(r"[!()\s\"]", "", clear)
    true = [name for name, pin in outputs.items() if (pin.function or "").replace('"', "") == variables[0]]
    false = [name for name, pin in outputs.items() if (pin.function or "").replace('"', "") == variables[1]]
    if len(true) != 1 or len(false) != 1:
        raise CatalogueError(f"{cell}: expected one output of {variables[0]} and one of {variables[1]}")
    name = f"{cell}.clock_arc.{clock}"
    table = Table(cell, "clock_arc", name, {"clock": clock, "true": true[0], "false": false[0]},
                  {"clock": clock, "data": data, "clear": clear_pin,
                   "loads": f"Cq {true[0]} 0 {{load}}\nCqn {false[0]} 0 {{load}}"})
    for output in outputs.values():
        for timing in output.timing:
            arc = Arc(cell, timing.related_pin, output.name, timing.timing_type, timing.timing_sense,
                      timing.when)
            if timing.timing_type == "rising_edge" and timing.related_pin == clock and not timing.when:
                arc.table = name
                table.arcs.append(arc)
            else:
                arc.built = False
                arc.reason = f"{timing.timing_type} arcs from {timing.related_pin} need the async_arc deck"
            arcs.append(arc)
    return table
