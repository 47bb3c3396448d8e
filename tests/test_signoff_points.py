# Sign-off points and flow stage checks

import json
from types import SimpleNamespace

import pytest

from mocorr import cli
from mocorr import kit as kitmod
from mocorr.evaluate import judge
from mocorr import compare
from mocorr.compare import signoff_points
from mocorr.flow import Flow, FlowError
from mocorr.records import condition_record
from mocorr.stages import evaluate as evaluate_stage
from mocorr.study import load

CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"
CELLS = {CELL}
CORNERS = {CORNER, "typ_1p13V_47C"}


def item(name, slew=329.4, load=1.0, values=(278.88, 278.88), cell=CELL, corner=CORNER):
    return {"name": f"{cell}/{corner}/{name}", "status": "pass",
            "text": f"the table gives 292.2 ps at slew {slew} ps (a straight ramp), load {load} fF; "
                    f"ngspice {values[0]:.1f} ps",
            "ngspice_ps": list(values)}


def report(*items):
    return {"checks": {"arcs": {"status": "pass", "items": list(items)}}}


# Four grid items, each at its own slew (ps) and load (fF) with its own ngspice values (ps)
GRID = {
    ("delay", "rise"): (329.4, 1.0, [278.88, 278.88]),
    ("delay", "fall"): (640.8, 23.4, [301.5, 301.6]),
    ("slew", "rise"): (96.6, 39.0, [61.2, 61.2]),
    ("slew", "fall"): (1263.0, 64.8, [47.3, 47.4]),
}
GROUPS = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}


def grid_item(kind, edge):
    slew, load, values = GRID[(kind, edge)]
    return item(f"{kind}/CLK-Q/{edge}", slew, load, values)


@pytest.mark.parametrize("order", [
    [("delay", "rise"), ("delay", "fall"), ("slew", "rise"), ("slew", "fall")],
    [("slew", "fall"), ("slew", "rise"), ("delay", "fall"), ("delay", "rise")],
])
def test_groups(order):
    print(f"checking each item maps to its table group, items in the order {order}")
    points = signoff_points(report(*[grid_item(*key) for key in order]), CELLS, CORNERS)
    assert len(points) == 4
    for kind, edge in order:
        key = (CELL, CORNER, "CLK-Q", GROUPS[(kind, edge)])
        print(f"  {kind}/{edge} -> {key[3]}")
        assert points[key] == GRID[(kind, edge)]


def test_point_read():
    print("checking the slew, load and ngspice figures are read as numbers")
    points = signoff_points(report(grid_item("delay", "fall")), CELLS, CORNERS)
    assert points == {(CELL, CORNER, "CLK-Q", "cell_fall"): (640.8, 23.4, [301.5, 301.6])}


def test_skipped_items():
    print("checking between items, other kinds, other cells and other corners are skipped")
    skipped = [
        item("delay/CLK-Q/rise/between", 57.6, 17.8, (214.49, 214.49)),
        item("slew/CLK-Q/fall/between", 57.6, 17.8, (30.1, 30.1)),
        item("delay/CLK-Q/rise", 18.6, 300.0, (999.0, 999.0), cell="sg13g2_dfrbp_2"),
        item("delay/CLK-Q/rise", 18.6, 300.0, (999.0, 999.0), corner="slow_1p08V_125C"),
        item("delay/A-Y/fall", 18.6, 300.0, (999.0, 999.0), cell="sg13g2_inv_1"),
        {"name": f"{CELL}/{CORNER}/capacitance/CLK", "status": "pass", "text": "capacitance is 3.7 fF"},
        {"name": f"{CELL}/{CORNER}/delay/CLK-Q/rise/between", "text": "no point here"},
    ]
    points = signoff_points(report(*skipped, grid_item("delay", "rise")), CELLS, CORNERS)
    assert points == {(CELL, CORNER, "CLK-Q", "cell_rise"): GRID[("delay", "rise")]}

    print("  checking a report of skipped items only gives no points")
    assert signoff_points(report(*skipped), CELLS, CORNERS) == {}


@pytest.mark.parametrize("first", [0, 1])
def test_first_item_wins(first):
    repeats = [item("delay/CLK-Q/rise", 329.4, 1.0, (278.88, 278.88)),
               item("delay/CLK-Q/rise", 1263.0, 180.0, (812.5, 812.5))]
    ordered = [repeats[first], repeats[1 - first]]
    print(f"checking the first of two items of one key wins, first at slew {(329.4, 1263.0)[first]} ps")
    points = signoff_points(report(*ordered), CELLS, CORNERS)
    chosen = points[(CELL, CORNER, "CLK-Q", "cell_rise")]
    assert chosen == ((329.4, 1.0, [278.88, 278.88]) if first == 0 else (1263.0, 180.0, [812.5, 812.5]))


@pytest.mark.parametrize("bad", [
    {},
    {"checks": {}},
    {"checks": {"arcs": {"status": "pass"}}},
    {"checks": None},
    [],
])
def test_report_without_arcs(bad):
    print(f"checking a report without arcs items fails: {bad}")
    with pytest.raises(FlowError, match="no arcs items"):
        signoff_points(bad, CELLS, CORNERS)


@pytest.mark.parametrize("change", ["no text", "no point", "garbled slew", "no ngspice_ps", "empty ngspice_ps"])
def test_item_without_point_or_values(change):
    print(f"checking an item with {change} fails")
    bad = grid_item("slew", "rise")
    if change == "no text":
        del bad["text"]
    elif change == "no point":
        bad["text"] = "the table gives 61 ps; ngspice 61.2 ps"
    elif change == "garbled slew":
        bad["text"] = bad["text"].replace("slew 96.6 ps", "slew n/a ps")
    elif change == "no ngspice_ps":
        del bad["ngspice_ps"]
    else:
        bad["ngspice_ps"] = []
    with pytest.raises(FlowError, match=f"{CELL}/{CORNER}/slew/CLK-Q/rise"):
        signoff_points(report(grid_item("delay", "rise"), bad), CELLS, CORNERS)


@pytest.mark.parametrize("garbled", ["text value", "bare number", "malformed slew", "items not a list",
                                     "item not a mapping"])
def test_garbled_values(garbled):
    print(f"checking a report with a garbled {garbled} fails with FlowError")
    bad = item("delay/CLK-Q/rise")
    if garbled == "text value":
        bad["ngspice_ps"] = ["n/a", 278.88]
        garbled_report = report(bad)
    elif garbled == "bare number":
        bad["ngspice_ps"] = 278.88
        garbled_report = report(bad)
    elif garbled == "malformed slew":
        bad["text"] = bad["text"].replace("slew 329.4 ps", "slew 329.4.1 ps")
        garbled_report = report(bad)
    elif garbled == "items not a list":
        garbled_report = {"checks": {"arcs": {"items": None}}}
    else:
        garbled_report = report(grid_item("delay", "rise"), "sg13g2_dfrbp_1/typ_1p20V_25C/delay/CLK-Q/fall")
    with pytest.raises(FlowError):
        signoff_points(garbled_report, CELLS, CORNERS)


# Verdict of the compare command

def written_list(cells, stage="write stage"):
    entry = {"library": f"{CORNER}.lib", "run": "ci-20260102-000000", "written_by": stage, "cells": cells,
             "left_out": {}, "arcs": {}, "fits": {}}
    return {"study": "ci", "libraries": {CORNER: entry}}


def compare_flow(tmp_path, monkeypatch, rows, written=None):
    lib = tmp_path / "lib"
    lib.mkdir(exist_ok=True)
    path = lib / "written.json"
    if written is not None:
        path.write_text(json.dumps(written))
    seen = {}

    def compare_signoff(flow, cells, report_path):
        seen["cells"] = [cell.name for cell in cells]
        return rows

    monkeypatch.setattr(compare, "compare_signoff", compare_signoff)
    return SimpleNamespace(build=tmp_path, written_path=path), seen


def row(difference, group="cell_rise"):
    return (CELL, CORNER, "CLK-Q", group, 329.4, 1.0, 278.88 * (1 + difference), 278.88, difference)


@pytest.mark.parametrize("differences, verdict", [
    ((0.0099, -0.0101), 1),
    ((-0.0101, 0.0099), 1),
    ((0.0101, -0.002), 1),
    ((0.0099, -0.005), 0),
    ((-0.005, -0.0099), 0),
    ((0.01, -0.01), 0),
])
def test_compare_verdict(tmp_path, monkeypatch, capsys, differences, verdict):
    flow, seen = compare_flow(tmp_path, monkeypatch, [row(differences[0]), row(differences[1], "fall_transition")],
                              written_list([CELL]))
    cells = [SimpleNamespace(name=CELL), SimpleNamespace(name="sg13g2_nand2_1")]
    assert cli.signoff_compare(flow, cells, "report.json") == verdict
    out = capsys.readouterr().out
    worst = max(abs(value) for value in differences)
    with capsys.disabled():
        print(f"checking differences {differences} give {'FAIL' if verdict else 'PASS'}")
    assert f"worst {worst * 100:.2f} %" in out
    assert ("signoff-compare: FAIL" if verdict else "signoff-compare: PASS") in out
    assert out.count("  over ") == sum(abs(value) > 0.01 for value in differences)
    assert seen["cells"] == [CELL]


def test_compare_needs_written(tmp_path, monkeypatch):
    print("checking the compare command fails without written.json or with a garbled one")
    flow, _ = compare_flow(tmp_path, monkeypatch, [row(0.0)])
    with pytest.raises(ValueError, match="run the write stage first"):
        cli.signoff_compare(flow, [SimpleNamespace(name=CELL)], "report.json")
    (tmp_path / "lib" / "written.json").write_text("{garbled")
    with pytest.raises(FlowError, match="can't be read"):
        cli.signoff_compare(flow, [SimpleNamespace(name=CELL)], "report.json")


def test_compare_skips_requested_libraries(tmp_path, monkeypatch):
    print("checking the compare command needs a library of the write stage, not one of mocorr liberty")
    flow, _ = compare_flow(tmp_path, monkeypatch, [row(0.0)], written_list([CELL], "mocorr liberty"))
    with pytest.raises(ValueError, match="holds no cell of the write stage"):
        cli.signoff_compare(flow, [SimpleNamespace(name=CELL)], "report.json")


@pytest.mark.parametrize("written", [[CELL], {CORNER: 5}, {"libraries": {CORNER: [CELL]}},
                                     {"libraries": {CORNER: {**written_list([CELL])["libraries"][CORNER],
                                                             "written_by": "by hand"}}}])
def test_compare_written_wrong_shape(tmp_path, monkeypatch, written):
    print(f"checking written.json holding {written} fails")
    flow, _ = compare_flow(tmp_path, monkeypatch, [row(0.0)], written)
    with pytest.raises(FlowError, match="written.json"):
        cli.signoff_compare(flow, [SimpleNamespace(name=CELL)], "report.json")


def test_unknown_cell_option(capsys):
    with capsys.disabled():
        print("checking --cells with a cell outside the study fails before any stage runs")
    assert cli.main(["catalogue", "--study", "ci", "--cells", CELL, "sg13g2_nocell_1"]) == 2
    error = capsys.readouterr().err
    assert "sg13g2_nocell_1" in error and "not in the study ci" in error


def test_cells_option_narrows(tmp_path, capsys):
    with capsys.disabled():
        print("checking --cells runs the catalogue stage on the named cell only")
    assert cli.main(["catalogue", "--study", "ci", "--build", str(tmp_path), "--cells", "sg13g2_nand2_1"]) == 0
    assert "mocorr: catalogue done" in capsys.readouterr().out
    assert sorted(path.name for path in (tmp_path / "ci" / "netlists").iterdir()) == ["sg13g2_nand2_1.sp"]


# Flow stages on the kit

@pytest.fixture
def flow(tmp_path):
    study = load("ci")
    return Flow(study, tmp_path / "build", kitmod.find_kit(), say=lambda text: print(text))


def test_compare_report_problems(flow, tmp_path):
    print("checking compare_signoff fails on a garbled report and on one without items of the written cells")
    cells = [SimpleNamespace(name=CELL)]
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": ')
    with pytest.raises(FlowError, match="can't be read"):
        compare.compare_signoff(flow, cells, garbled)
    with pytest.raises(FlowError, match="can't be read"):
        compare.compare_signoff(flow, cells, tmp_path / "noreport.json")
    other = tmp_path / "other.json"
    other.write_text(json.dumps(report(item("delay/CLK-Q/rise", cell="sg13g2_dfrbp_2"))))
    with pytest.raises(FlowError, match="no delay or slew item"):
        compare.compare_signoff(flow, cells, other)


def judged(flow, arcs):
    """Verdicts of the evaluate stage at the study's own conditions."""
    return {"identity": "ci-20260102-000000", "arcs": arcs,
            "conditions": {condition.name: condition_record(condition) for condition in flow.study.conditions}}


def inverter_arc(flow, passes):
    word = "pass" if passes else "fail"
    groups = {"spread": {"passes": passes, "verdict": word,
                         "worst": "worst 6.10 % (2.40 ps) on sg13g2_inv_1/A-Y.cell_rise spread"},
              "spread-2": {"passes": True, "verdict": "pass", "worst": "worst 1.10 % (0.40 ps)"},
              "corner": {"passes": True, "verdict": "pass", "worst": "worst 1.30 % (0.50 ps)"}}
    for condition in flow.study.conditions:
        groups[f"condition:{condition.name}"] = {"passes": True, "verdict": "pass", "worst": "worst 0.50 % (0.20 ps)"}
    responses = {"A-Y.cell_rise": {name: {"verdict": group["verdict"], "figure": "6.10 % (2.40 ps)"}
                                   for name, group in groups.items()},
                 "A-Y.cell_fall": {name: {"verdict": "pass", "figure": "0.50 % (0.20 ps)"} for name in groups}}
    return {"passes": passes, "verdict": word, "worst": groups["spread"]["worst"], "cell": "sg13g2_inv_1",
            "arc": "A-Y", "process": "tt", "groups": groups, "responses": responses,
            "conditions": [c.name for c in flow.study.conditions]}


def test_write_leaves_out_and_removes_stale(flow, capsys):
    key = "accuracy:sg13g2_inv_1/A-Y/tt"
    evaluate = flow.evaluate_folder
    evaluate.mkdir(parents=True)
    (evaluate / "verdicts.json").write_text(json.dumps(judged(flow, {key: inverter_arc(flow, False)})))
    stale = flow.build / "lib" / f"{CORNER}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {}\n")
    stale.with_suffix(".md").write_text("# stale report\n")
    (flow.build / "lib" / "written.json").write_text(json.dumps(written_list(["sg13g2_inv_1"])))

    # one cell misses, the other was never evaluated
    def arc(label, built):
        return SimpleNamespace(built=built, label=label, name=label, sources=[("table", label)] if built else [])
    cells = [SimpleNamespace(name="sg13g2_inv_1", arcs=[arc("A-Y", True)]),
             SimpleNamespace(name="sg13g2_nand2_1", arcs=[arc("A-Y", True), arc("B-Y", False)])]
    written = flow.write(cells)
    out = capsys.readouterr().out
    with capsys.disabled():
        print("checking the write stage leaves out missing cells and removes the stale library")
        print("\n".join(f"  {line.strip()}" for line in out.splitlines()))
    assert written == {}
    assert not stale.exists() and not stale.with_suffix(".md").exists()
    assert json.loads((flow.build / "lib" / "written.json").read_text()) == {"study": "ci", "libraries": {}}
    assert sorted(path.name for path in (flow.build / "lib").iterdir()) == ["written.json"]
    for condition in flow.study.conditions:
        assert (f"{condition.name}: sg13g2_inv_1 left out: A-Y fail (A-Y.cell_rise fail 6.10 % (2.40 ps) on "
                f"spread)") in out
        assert f"{condition.name}: sg13g2_nand2_1 left out: A-Y fail (was not evaluated)" in out
        assert f"{condition.name}: no cell passed, so no library is written" in out


@pytest.mark.parametrize("change", ["missing", "other supply", "other process"])
def test_write_needs_a_judged_condition(flow, change):
    print(f"checking the write stage refuses a condition the evaluate stage did not judge ({change})")
    summary = judged(flow, {"accuracy:sg13g2_inv_1/A-Y/tt": inverter_arc(flow, True)})
    if change == "missing":
        del summary["conditions"][CORNER]
    elif change == "other supply":
        summary["conditions"][CORNER]["vdd"] = 0.95
    else:
        summary["conditions"][CORNER]["process"] = "ss"
    flow.evaluate_folder.mkdir(parents=True)
    (flow.evaluate_folder / "verdicts.json").write_text(json.dumps(summary))
    old = flow.build / "lib" / f"{CORNER}.lib"
    old.parent.mkdir(parents=True)
    old.write_text("library (old) {}\n")
    with pytest.raises(FlowError, match=f"condition {CORNER} .* was not judged by the evaluate stage"):
        flow.write([SimpleNamespace(name="sg13g2_inv_1", arcs=[SimpleNamespace(built=True, label="A-Y")])])
    assert old.read_text() == "library (old) {}\n"


def test_write_needs_verdicts(flow):
    print("checking the write stage fails without verdicts and keeps the old library")
    stale = flow.build / "lib" / f"{CORNER}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {}\n")
    with pytest.raises(FlowError, match="run the evaluate stage first"):
        flow.write([])
    assert stale.exists()


def test_report_table(flow):
    print("checking the evaluate report marks the chosen method and its verdict, and '-' for a missing group")
    rise, fall, slew = f"{CELL}/CLK-Q.cell_rise", f"{CELL}/CLK-Q.cell_fall", f"{CELL}/CLK-Q.rise_transition"
    cool = "condition:typ_1p20V_25C"
    verdicts = [
        judge(rise, "kriging", "spread", [101.0, 200.0], [100.0, 200.0]),
        judge(rise, "kriging", cool, [300.0, 50.0], [300.0, 49.5]),
        judge(rise, "kriging", "corner", [102.0, 200.0], [100.0, 200.0]),
        judge(rise, "rbf", "spread", [110.0, 200.0], [100.0, 200.0]),
        judge(fall, "rbf", "spread", [100.0, 204.0], [100.0, 200.0]),
        judge(fall, "rbf", cool, [100.0, 90.0], [100.0, 100.0]),
        judge(fall, "kriging", cool, [100.0, 100.0], [100.0, 100.0], failed=1),
        judge(slew, "kriging", "spread", [104.0, 60.0], [100.0, 60.0]),
    ]
    chosen = [verdicts[0], verdicts[1], verdicts[2], verdicts[4], verdicts[5], verdicts[7]]
    clock = {"passes": False, "verdict": "fail", "worst": "worst 10.00 % (10.00 ps)", "cell": CELL, "arc": "CLK-Q",
             "process": "tt", "groups": {"spread": {"passes": True, "verdict": "pass", "worst": "-"},
                                         "corner": {"passes": True, "verdict": "pass", "worst": "-"},
                                         cool: {"passes": False, "verdict": "fail", "worst": "-"}},
             "conditions": ["typ_1p20V_25C"]}
    nand = {"passes": True, "verdict": "pass", "worst": "worst 1.00 % (1.00 ps)", "cell": "sg13g2_nand2_1",
            "arc": "A-Y", "process": "tt", "groups": {"spread": {"passes": True, "verdict": "pass", "worst": "-"}},
            "conditions": []}
    summary = {"arcs": {f"accuracy:{CELL}/CLK-Q/tt": clock, "accuracy:sg13g2_nand2_1/A-Y/tt": nand},
               "conditions": {"typ_1p20V_25C": {}}}
    transforms = {(rise, "kriging", "latin-hypercube"): "log(load + 4 fF)"}
    flow.study.spread_groups = 2
    flow.study.corner_groups = ["corner"]
    lines = evaluate_stage.report(flow, verdicts, chosen, summary, transforms).splitlines()
    for line in lines:
        if line.startswith("| sg13g2") or line.startswith("| arc"):
            print(f"  {line}")
    lhs = "latin-hypercube"
    assert (f"| {rise} | kriging (chosen) | {lhs} | log(load + 4 fF) | 1.00 % (1.00 ps) | - | 2.00 % (2.00 ps) | "
            f"1.01 % (0.50 ps) | 0 | pass |") in lines
    assert f"| {rise} | rbf (reported) | {lhs} | - | 10.00 % (10.00 ps) | - | - | - | 0 | - |" in lines
    assert f"| {fall} | rbf (chosen) | {lhs} | - | 2.00 % (4.00 ps) | - | - | 10.00 % (10.00 ps) | 0 | fail |" in lines
    assert f"| {fall} | kriging (reported) | {lhs} | - | - | - | - | 0.00 % (0.00 ps) | 1 | - |" in lines
    assert f"| {slew} | kriging (chosen) | {lhs} | - | 4.00 % (4.00 ps) | - | - | - | 0 | miss |" in lines
    assert "| arc | process | verdict | at typ_1p20V_25C | worst of the chosen method |" in lines
    assert f"| {CELL} CLK-Q | tt | fail | fail | worst 10.00 % (10.00 ps) |" in lines
    assert "| sg13g2_nand2_1 A-Y | tt | pass | - | worst 1.00 % (1.00 ps) |" in lines
