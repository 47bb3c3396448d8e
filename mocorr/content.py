# Liberty content of a cell

from . import liberty


def written_arcs(cell):
    """Arcs of a cell that the flow builds and so can write."""
    return [arc for arc in cell.arcs if arc.built]


def unbuilt_arcs(cell):
    return [f"{cell.name} {arc.label} ({arc.timing_type})" for arc in cell.arcs if not arc.built]


def timing_arc(arc, tables):
    return liberty.TimingArc(arc.related, arc.timing_type, arc.timing_sense, arc.when, None, tables)


def cell_spec(cell, timings, capacitance, max_load_ff):
    """Pins with their functions, capacitances and timing arcs, and the cell's state group.

    timings maps an output pin to its TimingArc list, capacitance an input pin to its measured summary.
    """
    pins = []
    for pin in cell.skeleton.pins:
        spec = liberty.PinSpec(pin.name, pin.direction, pin.function, pin.clock, pin.nextstate_type)
        if pin.direction == "input":
            summary = capacitance[pin.name]
            spec.capacitance_ff = summary.capacitance
            spec.rise_capacitance_ff, spec.fall_capacitance_ff = summary.rise, summary.fall
            spec.rise_capacitance_range_ff = summary.rise_range
            spec.fall_capacitance_range_ff = summary.fall_range
        else:
            spec.max_capacitance_ff = max_load_ff
            spec.timing = timings.get(pin.name, [])
        pins.append(spec)
    skeleton = cell.skeleton
    return liberty.CellSpec(cell.name, skeleton.area, skeleton.footprint, skeleton.ff, pins)
