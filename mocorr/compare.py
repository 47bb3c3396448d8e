# Comparison with signoff's ngspice

import json
import math
import re
from pathlib import Path

from .records import FlowError
from .stages.simulate import run_plan

SIMULATOR_SHARE = 0.01
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^-/]+)-(?P<output>[^/]+)/"
                  r"(?P<edge>rise|fall)$")
POINT = re.compile(r"at slew (?P<slew>[\d.]+) ps \(a straight ramp\), load (?P<load>[\d.]+) fF")


def compare_signoff(flow, cells, report_path):
    """Simulate one grid point of each written arc with the project's decks and compare with signoff."""
    try:
        report = json.loads(Path(report_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"the sign-off report {report_path} can't be read: {error}") from error
    conditions = {condition.name: condition for condition in flow.study.conditions}
    points = signoff_points(report, {cell.name for cell in cells}, set(conditions))
    if not points:
        raise FlowError(f"{report_path} holds no delay or slew item of the written cells")
    rows = []
    for (cell_name, corner, label, group), (slew, load, values) in sorted(points.items()):
        cell = next(cell for cell in cells if cell.name == cell_name)
        table, arc = next((table, arc) for table in cell.tables for arc in table.arcs if arc.label == label)
        condition = conditions[corner]
        plan = [(0, "check", (slew, load, condition.vdd, condition.temp))]
        results, failures = run_plan(flow, condition.process, cell, table, plan,
                                     flow.build / "runs" / condition.process / f"{table.name}.signoff")
        if failures:
            raise FlowError(f"{cell_name} {label} at slew {slew} ps, load {load} fF: {failures[0].reason}")
        own = results[0][f"{arc.key}.{group}"]
        theirs = values[0]
        difference = (own - theirs) / theirs
        rows.append((cell_name, corner, label, group, slew, load, own, theirs, difference))
    return rows


def signoff_points(report, cells, corners):
    """Grid-point delay and slew items of signoff's report, one for each arc, edge and kind."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError) as error:
        raise FlowError("the sign-off report has no arcs items") from error
    if not isinstance(items, list):
        raise FlowError("the sign-off report's arcs items are not a list")
    points = {}
    for item in items:
        if not isinstance(item, dict):
            raise FlowError(f"a sign-off arcs item is not a mapping: {item!r}")
        match = ITEM.match(str(item.get("name", "")))
        if not match or match["cell"] not in cells or match["corner"] not in corners:
            continue
        point = POINT.search(str(item.get("text", "")))
        values = item.get("ngspice_ps")
        if not point or not values:
            raise FlowError(f"sign-off item {item['name']} gives no point or no ngspice_ps")

        # read the point and signoff's figures, refusing anything that is not a finite, non-zero number
        try:
            slew, load = float(point["slew"]), float(point["load"])
            figures = [float(value) for value in values]
        except (TypeError, ValueError) as error:
            raise FlowError(f"sign-off item {item['name']} has a garbled figure: {error}") from error
        if not all(math.isfinite(value) and value != 0 for value in [slew, load] + figures):
            raise FlowError(f"sign-off item {item['name']} has a zero or non-finite figure")
        group = (f"cell_{match['edge']}" if match["kind"] == "delay" else f"{match['edge']}_transition")
        key = (match["cell"], match["corner"], f"{match['related']}-{match['output']}", group)
        points.setdefault(key, (slew, load, figures))
    return points
