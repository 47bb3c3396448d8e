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
    """One delay arc: measured in one side state of a table, or written as the kit lists it."""
    cell: str
    related: str
    output: str
    timing_type: str | None
    timing_sense: str
    when: str | None
    table: str = ""
    built: bool = True
    reason: str = ""
    state: str = ""
    sources: list = field(default_factory=list)
    sdf_cond: str | None = None

    @property
    def label(self):
        return f"{self.related}-{self.output}"

    @property
    def key(self):
        """Name of a measured arc: the label, and its side state where a table has several."""
        return f"{self.label}@{self.state}" if self.state else self.label

    @property
    def name(self):
        """Name of a written arc: the label, and its condition where the kit gives one."""
        return f"{self.label} when {self.when}" if self.when else self.label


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
    instances: dict = field(default_factory=dict)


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
        tables += flop_tables(cell, skeleton, outputs, arcs)
    elif getattr(skeleton, "latch", None):
        tables += latch_tables(cell, skeleton, outputs, arcs)
    elif getattr(skeleton, "statetable", None):
        tables += gate_tables(cell, skeleton, outputs, arcs)
    else:
        for output in outputs.values():
            for timing in output.timing:
                arcs.append(kit_arc(cell, output.name, timing))
        for arc in arcs:
            if (arc.timing_type or "combinational") != "combinational":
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
            measured(arc, table)
            tables.append(table)

    # name the ports of each instance; a deck with two instances renames their moving pins
    for table in tables:
        table.fields["cell"] = cell
        for instance, renamed in table.instances.items():
            table.fields[f"ports_{instance}"] = " ".join(renamed.get(port, port) for port in ports)
        if not table.instances:
            table.fields["ports"] = " ".join(ports)
    return Cell(cell, skeleton, ports, arcs, tables, inputs)


def kit_arc(cell, output, timing):
    """A written arc as the kit lists it; sources are set once its tables are laid out.

    A kit arc without a timing_type keeps None, which Liberty reads as combinational.
    """
    return Arc(cell, timing.related_pin, output, timing.timing_type, timing.timing_sense, timing.when,
               sdf_cond=getattr(timing, "sdf_cond", None))


def measured(arc, table):
    """Make a written arc its own measured arc in a table of one side state."""
    arc.table = table.name
    arc.sources = [(table.name, arc.key)]
    if arc not in table.arcs:
        table.arcs.append(arc)


def pin_of(function, what, cell):
    """The one pin of an active-low or active-high control function, and its inactive level."""
    text = (function or "").replace('"', "").strip()
    match = re.fullmatch(r"(!?)\(?\s*(\w+)\s*\)?", text)
    if not match:
        raise CatalogueError(f"{cell}: the {what} {function!r} is not a single pin")
    return match.group(2), 1 if match.group(1) else 0


def clear_pulse(cell, attributes):
    """Source of a clear pulse at the start of the deck, or none."""
    if "clear" not in attributes:
        return ""
    pin, inactive = pin_of(attributes["clear"], "clear", cell)
    if inactive != 1:
        raise CatalogueError(f"{cell}: the deck pulses an active-low clear, and {attributes['clear']!r} is active high")
    return f"Vclear {pin} 0 pwl(0 0 {{tclear}} 0 {{tclear+dramp}} {{vdd}})"


def held(pin, level):
    return f"V{pin} {pin} 0 {{vdd}}" if level else f"V{pin} {pin} 0 0"


def state_outputs(cell, variables, outputs):
    """The output of the true state variable and that of the inverted one, which may be absent."""
    true = [name for name, pin in outputs.items() if (pin.function or "").replace('"', "") == variables[0]]
    false = [name for name, pin in outputs.items() if (pin.function or "").replace('"', "") == variables[1]]
    if len(true) != 1 or len(false) > 1:
        raise CatalogueError(f"{cell}: expected one output of {variables[0]} and at most one of {variables[1]}")
    return true[0], false[0] if false else None


def data_states(cell, skeleton, next_state):
    """Side states of a flip-flop's data: the captured pin, the levels held, and the pin driven opposite."""
    text = next_state.replace('"', "").strip()
    if re.fullmatch(r"\w+", text):
        return [("", text, {}, None)]

    # a scan flip-flop: each level of the scan enable captures one data pin
    kinds = {pin.name: pin.nextstate_type for pin in skeleton.pins if pin.direction == "input"}
    selectors = [name for name, kind in kinds.items() if kind == "scan_enable"]
    data = [name for name, kind in kinds.items() if kind in ("data", "scan_in")]
    if len(selectors) != 1 or len(data) != 2:
        raise CatalogueError(f"{cell}: next_state {next_state!r} needs one scan_enable pin and a data and a "
                             f"scan_in pin (found {kinds})")
    selector = selectors[0]
    states = []
    for level in (0, 1):
        captured = [pin for pin in data
                    if all(evaluate(text, {selector: level, pin: value, **{other: 1 - value for other in data
                                                                          if other != pin}}) == bool(value)
                           for value in (0, 1))]
        if len(captured) != 1:
            raise CatalogueError(f"{cell}: with {selector}={level} next_state {next_state!r} captures {captured}")
        other = next(pin for pin in data if pin != captured[0])
        states.append((f"{selector}={level}", captured[0], {selector: level}, other))
    return states


def state_holds(state):
    """Levels of a state text such as "SCE=1"."""
    return {name: int(level) for name, level in (part.split("=") for part in state.split(",") if part)}


def sources_of(arc, candidates, cell):
    """Measured arcs whose side state the written arc's condition allows: all of them without a condition."""
    chosen = []
    for candidate in candidates:
        if arc.when and not evaluate(arc.when, state_holds(candidate.state)):
            continue
        chosen.append((candidate.table, candidate.key))
    if not chosen:
        raise CatalogueError(f"{cell}: no measured state satisfies the condition {arc.when!r} of {arc.label}")
    return chosen


def flop_tables(cell, skeleton, outputs, arcs):
    """Clock-to-output tables of a flip-flop, one for each data state; asynchronous arcs wait for their deck."""
    variables = skeleton.ff["names"]
    attributes = skeleton.ff["attributes"]
    clock_pins = [pin.name for pin in skeleton.pins if pin.clock]
    if len(clock_pins) != 1:
        raise CatalogueError(f"{cell}: expected one clock pin, found {clock_pins}")
    clock = clock_pins[0]
    if "clear" not in attributes:
        raise CatalogueError(f"{cell}: the clock deck sets the state with a clear pulse, and the ff has no clear")
    pulse = clear_pulse(cell, attributes)
    preset = []
    if "preset" in attributes:
        pin, inactive = pin_of(attributes["preset"], "preset", cell)
        preset = [held(pin, inactive)]
    true, false = state_outputs(cell, variables, outputs)

    # lay out one table for each data state
    tables, candidates = [], []
    states = data_states(cell, skeleton, attributes["next_state"])
    for state, data, levels, opposite in states:
        name = f"{cell}.clock_arc.{clock}" + (f"@{state}" if state else "")
        holds = preset + [held(pin, level) for pin, level in levels.items()]
        if opposite:
            holds.append(f"V{opposite} {opposite} 0 pwl(0 {{vdd}} {{tdata1}} {{vdd}} {{tdata1+dramp}} 0 "
                         f"{{tdata2}} 0 {{tdata2+dramp}} {{vdd}})")
        loads = f"Cq {true} 0 {{load}}" + (f"\nCqn {false} 0 {{load}}" if false else "")
        pins = {"clock": clock, "true": true, "false": false, "state": f"@{state}" if state else ""}
        table = Table(cell, "clock_arc", name, pins,
                      {"clock": clock, "data": data, "clear": pin_of(attributes["clear"], "clear", cell)[0],
                       "loads": loads, "holds": "\n".join(holds) or "* none"})
        if state:
            for output in [true] + ([false] if false else []):
                table.arcs.append(Arc(cell, clock, output, "rising_edge", "non_unate", None, table=name,
                                      state=state))
        tables.append(table)
        candidates += table.arcs

    # written arcs: clock arcs from their states, the others wait for the async_arc deck
    for output in outputs.values():
        for timing in output.timing:
            arc = kit_arc(cell, output.name, timing)
            if arc.timing_type == "rising_edge" and arc.related == clock:
                if len(states) == 1:
                    if arc.when:
                        raise CatalogueError(f"{cell}: {arc.label} has a condition {arc.when!r} and one data state")
                    measured(arc, tables[0])
                else:
                    arc.sources = sources_of(arc, [c for c in candidates if c.output == arc.output], cell)
            else:
                arc.built = False
                arc.reason = f"{arc.timing_type} arcs from {arc.related} need the async_arc deck"
            arcs.append(arc)
    return tables


def latch_tables(cell, skeleton, outputs, arcs):
    """Data-to-output table with the enable open, and enable-to-output table; asynchronous arcs wait."""
    variables = skeleton.latch["names"]
    attributes = skeleton.latch["attributes"]
    enable, closed = pin_of(attributes.get("enable"), "enable", cell)
    data = (attributes.get("data_in") or "").replace('"', "").strip()
    if not re.fullmatch(r"\w+", data):
        raise CatalogueError(f"{cell}: the latch's data_in {attributes.get('data_in')!r} is not a single pin")
    true, false = state_outputs(cell, variables, outputs)
    if false:
        raise CatalogueError(f"{cell}: the latch decks measure one output, and {false} is a second")
    # hold the clear and preset inactive: with the enable open at the start the latch stores nothing, and
    # closing it stores the data level before the measured edges
    inactive = []
    for name in ("clear", "preset"):
        if name in attributes:
            pin, level = pin_of(attributes[name], name, cell)
            inactive.append(held(pin, level))
    open_level = "{vdd}" if closed == 0 else "0"
    closed_level = "0" if closed == 0 else "{vdd}"
    common = {"output": true}

    transparent = Table(cell, "transparent_arc", f"{cell}.transparent_arc.{data}", {"data": data, **common},
                        {"data": data, "output": true,
                         "holds": "\n".join([f"Venable {enable} 0 {open_level}"] + inactive)},
                        instances={"rise": {data: f"{data}_r", true: f"{true}_r"},
                                   "fall": {data: f"{data}_f", true: f"{true}_f"}})
    gate = Table(cell, "enable_arc", f"{cell}.enable_arc.{enable}",
                 {"enable": enable, "opening": "rise" if closed == 0 else "fall", "data": data, **common},
                 {"enable": enable, "data": data, "output": true, "open": open_level, "closed": closed_level,
                  "holds": "\n".join(inactive) or "* none"})
    edge = "rising_edge" if closed == 0 else "falling_edge"
    for output in outputs.values():
        for timing in output.timing:
            arc = kit_arc(cell, output.name, timing)
            if arc.related == data and (arc.timing_type or "combinational") == "combinational" and not arc.when:
                measured(arc, transparent)
            elif arc.related == enable and arc.timing_type == edge and not arc.when:
                measured(arc, gate)
            else:
                arc.built = False
                arc.reason = f"{arc.timing_type} arcs from {arc.related} need the async_arc deck"
            arcs.append(arc)
    return [transparent, gate]


def gate_tables(cell, skeleton, outputs, arcs):
    """Clock-to-gated-clock table of an integrated clock gate with its enable asserted."""
    pins = {pin.name: pin for pin in skeleton.pins}
    flagged = {flag: [name for name, pin in pins.items() if getattr(pin, flag, False)]
               for flag in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin",
                            "clock_gate_test_pin")}
    if any(len(flagged[flag]) != 1 for flag in ("clock_gate_clock_pin", "clock_gate_enable_pin",
                                                "clock_gate_out_pin")):
        raise CatalogueError(f"{cell}: a clock gate needs one clock, one enable and one output pin (found {flagged})")
    clock = flagged["clock_gate_clock_pin"][0]
    enable = flagged["clock_gate_enable_pin"][0]
    output = flagged["clock_gate_out_pin"][0]
    holds = [held(enable, 1)] + [held(pin, 0) for pin in flagged["clock_gate_test_pin"]]
    table = Table(cell, "gate_arc", f"{cell}.gate_arc.{clock}", {"clock": clock, "gate": enable, "output": output},
                  {"clock": clock, "output": output, "holds": "\n".join(holds)})
    for pin in outputs.values():
        for timing in pin.timing:
            arc = kit_arc(cell, pin.name, timing)
            if arc.related == clock and pin.name == output and (arc.timing_type or "combinational") == "combinational" \
                    and arc.timing_sense == "positive_unate" and not arc.when:
                measured(arc, table)
            else:
                arc.built = False
                arc.reason = f"{arc.timing_type} arcs from {arc.related} to {pin.name} have no deck"
            arcs.append(arc)
    return [table]
