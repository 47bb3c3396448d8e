# Input pin capacitance by state

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import catalogue, decks, runner

CONTROL_ATTRIBUTES = ("clear", "preset")
OUTPUT_LOAD = "1f"


class CapacitanceError(Exception):
    pass


class Row(NamedTuple):
    """Capacitance of one pin in one state of the other inputs, in fF."""
    state: dict
    rise: float
    fall: float


@dataclass
class Summary:
    """Written figures of one pin over its acting states, in fF."""
    capacitance: float
    rise: float
    fall: float
    rise_range: tuple | None
    fall_range: tuple | None


def every_state(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def state_text(state):
    return ", ".join(f"{pin}={level}" for pin, level in state.items()) or "no other input"


def other_inputs(cell, pin):
    if pin not in cell.inputs:
        raise CapacitanceError(f"{cell.name}: {pin} is not an input pin (inputs: {', '.join(cell.inputs)})")
    return [name for name in cell.inputs if name != pin]


def storage_attributes(cell):
    """Attributes of the cell's ff or latch group, none for a statetable, or None for a combinational cell."""
    for kind in ("ff", "latch"):
        group = getattr(cell.skeleton, kind, None)
        if group:
            return group["attributes"]
    if getattr(cell.skeleton, "statetable", None):
        return {}
    return None


def inactive_controls(cell, attributes):
    """Asynchronous control pins, and every set of their levels that leaves clear and preset off."""
    functions = [attributes[name] for name in CONTROL_ATTRIBUTES if name in attributes]
    controls = []
    for function in functions:
        for name in re.findall(r"[A-Za-z_]\w*", function.replace('"', "")):
            if name not in cell.inputs:
                raise CapacitanceError(f"{cell.name}: asynchronous control {function!r} names {name}, "
                                       f"which is not an input")
            if name not in controls:
                controls.append(name)

    # keep the control levels at which no clear or preset function is asserted
    inactive = []
    for state in every_state(controls):
        try:
            asserted = [catalogue.evaluate(function, state) for function in functions]
        except catalogue.CatalogueError as error:
            raise CapacitanceError(f"{cell.name}: asynchronous control can't be read: {error}") from error
        if not any(asserted):
            inactive.append(state)
    if not inactive:
        raise CapacitanceError(f"{cell.name}: no level of {', '.join(controls)} leaves clear and preset "
                               f"inactive")
    return controls, inactive


def acting_states(cell, pin):
    """Levels of the other inputs in which toggling the pin acts on the cell."""
    others = other_inputs(cell, pin)
    states = every_state(others)
    attributes = storage_attributes(cell)

    # sequential cell: asynchronous controls held inactive, except for a control pin itself
    if attributes is not None:
        controls, inactive = inactive_controls(cell, attributes)
        if pin in controls:
            return states
        return [state for state in states
                if {name: state[name] for name in controls} in inactive]

    # combinational cell: states in which the pin toggles any output
    found = []
    for output in (p for p in cell.skeleton.pins if p.direction == "output"):
        if not output.function:
            raise CapacitanceError(f"{cell.name}: output {output.name} has no function")
        try:
            found += catalogue.side_states(output.function, pin, cell.inputs)
        except catalogue.CatalogueError as error:
            raise CapacitanceError(f"{cell.name}: output {output.name} function can't be read: "
                                   f"{error}") from error
    acting = [state for state in states if state in found]
    if not acting:
        raise CapacitanceError(f"{cell.name}: pin {pin} toggles no output in any state of "
                               f"{', '.join(others)}")
    return acting


def check_states(cell, pin, states):
    others = other_inputs(cell, pin)
    if not states:
        raise CapacitanceError(f"{cell.name} pin {pin}: no state to measure")
    seen = []
    for state in states:
        if not isinstance(state, dict) or set(state) != set(others):
            raise CapacitanceError(f"{cell.name} pin {pin}: state {state!r} does not set exactly "
                                   f"{', '.join(others) or 'no pin'}")
        if any(level not in (0, 1) for level in state.values()):
            raise CapacitanceError(f"{cell.name} pin {pin}: state {state!r} has a level other than 0 or 1")
        if state in seen:
            raise CapacitanceError(f"{cell.name} pin {pin}: state {state_text(state)} is given twice")
        seen.append(state)
    return others


def side_sources(others):
    """Sources of the other inputs at parameter levels, so that one deck can hold several states."""
    if not others:
        return "* none"
    return "\n".join([".param " + " ".join(f"level_{name}=0" for name in others)] +
                     [f"V{name} {name} 0 {{level_{name}}}" for name in others])


def pin_jobs(build, cell, pin_states, process, vdd, temp, slew_ps=100.0):
    """One pin_cap job for each pin, with a sample for each of its given states, and the others by pin."""
    others = {pin: check_states(cell, pin, states) for pin, states in pin_states.items()}
    netlist = Path(build) / "netlists" / f"{cell.name}.sp"
    if not netlist.is_file():
        raise CapacitanceError(f"no cell netlist {netlist}; prepare it before measuring")
    outputs = [p.name for p in cell.skeleton.pins if p.direction == "output"]
    loads = "\n".join(f"C{name} {name} 0 {OUTPUT_LOAD}" for name in outputs)

    # build one job per pin with a sample per state; the side sources follow the cell's pin order
    # whatever the order of the state's keys, so that the cache key does not change with it
    jobs = {}
    for pin, states in pin_states.items():
        samples = []
        for index, state in enumerate(states):
            sample = decks.pin_cap_sample(index, vdd, temp, pin, slew_ps)

            # a high side takes the sample's supply value, which alterparam prints to the same six digits
            sample.params.update({f"level_{name}": vdd if state[name] else 0.0 for name in others[pin]})
            samples.append(sample)
        jobs[pin] = runner.Job("pin_cap", {"corner": process, "cell": cell.name, "ports": " ".join(cell.ports),
                                           "input": pin, "sides": side_sources(others[pin]), "loads": loads},
                               netlist, samples)
    return jobs, others


def warm(kit, cache, build, cell_states, process, vdd, temp, slew_ps=100.0, workers=1):
    """Run the capacitance samples of several cells that the cache lacks on one pool, so that no worker idles
    while a small cell is measured. A sample that fails is left out of the cache, and measure_pins runs it
    again and reports it."""
    jobs = []
    for cell, pin_states in cell_states:
        by_pin, _ = pin_jobs(build, cell, pin_states, process, vdd, temp, slew_ps)
        jobs += [(job, Path(build) / "runs" / process / f"{cell.name}.pin_cap.{pin}")
                 for pin, job in by_pin.items()]
    progress = runner.print_progress(f"capacitance at {vdd:g} V, {temp:g} C")
    outcomes = runner.run_jobs(jobs, kit, cache, workers, progress)
    return sum(len(failures) for _, failures in outcomes)


def measure_pins(kit, cache, build, cell, pin_states, process, vdd, temp, slew_ps=100.0, workers=1):
    """Charge over swing of each pin in each of its given states, the runs of every pin on one pool."""
    build = Path(build)
    jobs, others = pin_jobs(build, cell, pin_states, process, vdd, temp, slew_ps)

    # run every pin's missing states on the pool, which reruns each rejected sample alone once
    pins = list(jobs)
    outcomes = runner.run_jobs([(jobs[pin], build / "runs" / process / f"{cell.name}.pin_cap.{pin}")
                                for pin in pins], kit, cache, workers)
    values = {(pin, index): result for pin, (results, _) in zip(pins, outcomes)
              for index, result in results.items()}
    failures = {(pin, failure.index): failure for pin, (_, failed) in zip(pins, outcomes) for failure in failed}

    # read charge over swing, refusing a failed run
    measured = {}
    for pin, states in pin_states.items():
        rows = []
        for index, state in enumerate(states):
            where = f"{cell.name} pin {pin} at {vdd:g} V, {temp:g} C, {process}, {state_text(state)}"
            if (pin, index) not in values:
                failure = failures.get((pin, index))
                reason = f"{failure.reason}\n{failure.log_tail}".strip() if failure else "no result"
                raise CapacitanceError(f"{where}: capacitance run failed: {reason}")
            rise = -values[pin, index][f"{pin}.rise_charge"] / vdd * 1e15
            fall = values[pin, index][f"{pin}.fall_charge"] / vdd * 1e15
            if rise <= 0 or fall <= 0:
                raise CapacitanceError(f"{where}: charge over swing is not positive (rise {rise:.6g} fF, "
                                       f"fall {fall:.6g} fF)")
            rows.append(Row({name: state[name] for name in others[pin]}, rise, fall))
        measured[pin] = rows
    return measured


def measure_states(kit, cache, build, cell, pin, process, vdd, temp, states, slew_ps=100.0, workers=1):
    """Charge over swing of one pin in each given state."""
    return measure_pins(kit, cache, build, cell, {pin: states}, process, vdd, temp, slew_ps, workers)[pin]


def spread(values):
    """Least and greatest value, or None when they read the same to six digits."""
    if len(values) < 2:
        return None
    low, high = min(values), max(values)
    if f"{low:.6g}" == f"{high:.6g}":
        return None
    return low, high


def acting_rows(rows, acting):
    if not acting:
        raise CapacitanceError("no acting state, so no capacitance can be written")
    chosen = []
    for state in acting:
        if acting.count(state) > 1:
            raise CapacitanceError(f"acting state {state_text(state)} is listed twice")
        found = [row for row in rows if row[0] == state]
        if not found:
            raise CapacitanceError(f"acting state {state_text(state)} has no measured row")
        if len(found) > 1:
            raise CapacitanceError(f"state {state_text(state)} is measured twice")
        chosen.append(found[0])
    return chosen


def summarise(rows, acting):
    """Mean and spread of the rise and fall capacitance over the acting states."""
    chosen = acting_rows(rows, acting)
    rises = [row[1] for row in chosen]
    falls = [row[2] for row in chosen]
    rise = sum(rises) / len(rises)
    fall = sum(falls) / len(falls)
    return Summary((rise + fall) / 2, rise, fall, spread(rises), spread(falls))


def state_table(cell_name, pin, rows, acting):
    """Markdown table of a pin's capacitance in every measured state."""
    acting_rows(rows, acting)
    pins = list(rows[0][0]) if rows else []
    heading = [*pins] if pins else ["other inputs"]
    lines = [f"{cell_name} pin {pin}, charge over swing by state:", "",
             "| " + " | ".join(heading + ["rise (fF)", "fall (fF)", "acts"]) + " |",
             "|" + "---|" * (len(heading) + 3)]
    for state, rise, fall in rows:
        levels = [str(state[name]) for name in pins] if pins else ["none"]
        acts = "yes" if state in acting else "no"
        lines.append("| " + " | ".join(levels + [f"{rise:.4g}", f"{fall:.4g}", acts]) + " |")
    return "\n".join(lines) + "\n"
