# Liberty content of a cell

import copy

from . import liberty

PIN_STATE_FIELDS = ("internal_node", "state_function", *liberty.CLOCK_GATE_PINS)


def written_arcs(cell):
    """Arcs of a cell that the flow builds and so can write."""
    return [arc for arc in cell.arcs if arc.built]


def unbuilt_arcs(cell):
    # Liberty takes an arc without timing_type as combinational
    return [f"{cell.name} {arc.label} ({arc.timing_type or 'combinational'})" for arc in cell.arcs if not arc.built]


def timing_arc(arc, tables):
    return liberty.TimingArc(arc.related, arc.timing_type, arc.timing_sense, arc.when,
                             getattr(arc, "sdf_cond", None), tables)


def cell_spec(cell, timings, capacitance, max_load_ff):
    """Pins with their functions, capacitances and timing arcs, and the cell's state groups.

    timings maps an output pin to its TimingArc list, capacitance an input pin to its measured summary.
    Internal pins carry only their internal node.
    """
    skeleton = cell.skeleton
    pins = []
    for pin in skeleton.pins:
        spec = liberty.PinSpec(pin.name, pin.direction, pin.function, pin.clock, pin.nextstate_type)
        for name in PIN_STATE_FIELDS:
            setattr(spec, name, getattr(pin, name))
        if pin.direction == "input":
            summary = capacitance[pin.name]
            spec.capacitance_ff = summary.capacitance
            spec.rise_capacitance_ff, spec.fall_capacitance_ff = summary.rise, summary.fall
            spec.rise_capacitance_range_ff = summary.rise_range
            spec.fall_capacitance_range_ff = summary.fall_range
        elif pin.direction != "internal":
            spec.max_capacitance_ff = max_load_ff
            spec.timing = timings.get(pin.name, [])
        pins.append(spec)

    # Copy the state groups, so edits to the written cell leave the catalogue's skeleton alone
    return liberty.CellSpec(
        cell.name, skeleton.area, skeleton.footprint, copy.deepcopy(skeleton.ff), pins,
        attributes=dict(skeleton.attributes),
        latch=copy.deepcopy(skeleton.latch),
        statetable=copy.deepcopy(skeleton.statetable),
        test_cell=copy.deepcopy(skeleton.test_cell),
    )
