# Accuracy check against the pending list

import json

import pytest

from mocorr.cli import accuracy_check
from mocorr.flow import Flow, FlowError
from mocorr.pending import PendingError
from mocorr.study import load

PASSING = "accuracy:sg13g2_nand2_1/A-Y/tt"
MISSING = "accuracy:sg13g2_nand2_1/B-Y/tt"


def arc(cell, label, passes, worst, cool=None):
    # judge the arc on one spread group, one corner group and at two conditions; cool sets the 1.2 V verdict alone
    cool = passes if cool is None else cool

    def word(passes):
        return "pass" if passes else "miss"
    groups = {"spread": {"passes": passes or cool, "verdict": word(passes or cool), "worst": worst},
              "corner": {"passes": passes or cool, "verdict": word(passes or cool), "worst": worst},
              "condition:typ_1p20V_25C": {"passes": cool, "verdict": word(cool), "worst": worst},
              "condition:typ_1p13V_47C": {"passes": passes, "verdict": word(passes), "worst": worst}}
    responses = {f"{label}.cell_rise": {name: {"verdict": group["verdict"], "figure": worst}
                                        for name, group in groups.items()}}
    return {"passes": passes, "verdict": word(passes), "worst": worst, "cell": cell, "arc": label, "process": "tt",
            "groups": groups, "responses": responses, "conditions": ["typ_1p20V_25C", "typ_1p13V_47C"]}


@pytest.fixture
def flow(tmp_path):
    # write the verdicts of two arcs, one passing and one missing
    folder = tmp_path / "build" / "evaluate"
    folder.mkdir(parents=True)
    summary = {"identity": "ci-20260102-000000", "arcs": {
        PASSING: arc("sg13g2_nand2_1", "A-Y", True, "worst 1.20 % (0.80 ps)"),
        MISSING: arc("sg13g2_nand2_1", "B-Y", False, "worst 7.40 % (4.10 ps)"),
    }, "droop": {}, "droop_judged": True}
    (folder / "verdicts.json").write_text(json.dumps(summary, indent=2))
    return Flow(load("ci"), tmp_path / "build")


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{row}\n" for row in rows))
    return path


def written(flow, cells, condition="typ_1p20V_25C", stage="write stage", verdict="pass", fits=None):
    folder = flow.build / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"library": f"{condition}.lib", "run": "ci-20260102-000000", "written_by": stage, "cells": cells,
             "left_out": {}, "arcs": {f"{cell}/{label}": {"verdict": verdict, "figure": "worst 1.00 %"}
                                      for cell in cells for label in ("A-Y", "B-Y")}, "fits": fits or {}}
    (folder / "written.json").write_text(json.dumps({"study": "ci", "libraries": {condition: entry}}))


def test_unlisted_miss(flow, tmp_path):
    print("an unlisted miss is a problem")
    problems = accuracy_check(flow, pending(tmp_path))
    print(f"  {problems}")
    assert len(problems) == 1
    assert problems[0].startswith(MISSING) and "has no pending row" in problems[0]


def test_listed_miss(flow, tmp_path):
    print("a listed miss is no problem")
    assert accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound")) == []


def test_listed_arc_that_passes(flow, tmp_path):
    print("a listed arc that passes is a problem")
    problems = accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound",
                                            f"{PASSING}   stale row"))
    print(f"  {problems}")
    assert problems == [f"line 3: {PASSING} is listed, but the arc passes: remove the row"]


def test_written_cell_that_misses(flow, tmp_path):
    print("a written cell whose arc misses is a problem, even when the miss is listed")
    written(flow, ["sg13g2_nand2_1"])
    problems = accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound"))
    print(f"  {problems}")
    assert len(problems) == 1
    assert problems[0].startswith(f"{MISSING} is written into typ_1p20V_25C.lib but does not pass")


@pytest.mark.parametrize("condition, problems", [("typ_1p20V_25C", 0), ("typ_1p13V_47C", 1)])
def test_written_where_it_passes(tmp_path, condition, problems):
    print(f"an arc that passes at 1.2 V and misses at 1.13 V, written at {condition}")
    folder = tmp_path / "build" / "evaluate"
    folder.mkdir(parents=True)
    summary = {"identity": "ci-20260102-000000", "arcs": {
        MISSING: arc("sg13g2_nand2_1", "B-Y", False, "worst 4.10 % (4.10 ps)", cool=True)}, "droop": {},
        "droop_judged": True}
    (folder / "verdicts.json").write_text(json.dumps(summary, indent=2))
    flow = Flow(load("ci"), tmp_path / "build")
    written(flow, ["sg13g2_nand2_1"], condition)
    found = accuracy_check(flow, pending(tmp_path, f"{MISSING}   misses at 1.13 V"))
    print(f"  {found}")
    assert len(found) == problems
    if problems:
        assert found[0].startswith(f"{MISSING} is written into {condition}.lib but does not pass")


@pytest.mark.parametrize("verdict, spread, corner, problems", [
    ("pass", True, True, 0), ("miss", True, True, 1), ("pass", False, True, 1), ("pass", True, False, 1)])
def test_requested_library(tmp_path, verdict, spread, corner, problems):
    print(f"a library of mocorr liberty recorded as {verdict}, spread groups {'pass' if spread else 'miss'} and "
          f"corner groups {'pass' if corner else 'miss'} now")
    folder = tmp_path / "build" / "evaluate"
    folder.mkdir(parents=True)
    entry = arc("sg13g2_nand2_1", "A-Y", True, "worst 1.20 % (0.80 ps)")
    entry["groups"]["spread"]["passes"] = spread
    entry["groups"]["corner"]["passes"] = corner
    summary = {"identity": "ci-20260102-000000", "arcs": {PASSING: entry}, "droop": {}, "droop_judged": True}
    (folder / "verdicts.json").write_text(json.dumps(summary, indent=2))
    flow = Flow(load("ci"), tmp_path / "build")
    written(flow, ["sg13g2_nand2_1"], "tt_1p55V_m20C", "mocorr liberty", verdict)
    found = accuracy_check(flow, pending(tmp_path))
    print(f"  {found}")
    assert len(found) == problems
    if problems:
        assert found[0].startswith(f"{PASSING} is written into tt_1p55V_m20C.lib but does not pass")


@pytest.mark.parametrize("now, problems", [("key-1", 0), ("key-2", 1), (None, 1)])
def test_library_from_changed_fits(flow, tmp_path, now, problems):
    print(f"a library written from fit key-1, whose fit now has key {now}")
    table = "sg13g2_nand2_1.comb_arc.A"
    folder = flow.model_folder("tt", table)
    folder.mkdir(parents=True)
    (folder / "A-Y.cell_rise.choice.json").write_text(json.dumps({"winner": "kriging", "methods": {},
                                                                  "fit_key": now}))
    written(flow, ["sg13g2_dfrbp_1"], fits={f"tt/{table}/A-Y.cell_rise": "key-1"})
    found = accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound"))
    print(f"  {found}")
    assert len(found) == problems
    if problems:
        assert found[0].startswith("typ_1p20V_25C.lib was written from fits that have changed since, 1 responses")


def test_library_from_removed_fit(flow, tmp_path):
    print("a library whose fit was removed can't be checked, so the check fails")
    written(flow, ["sg13g2_dfrbp_1"], fits={"tt/sg13g2_nand2_1.comb_arc.A/A-Y.cell_rise": "key-1"})
    with pytest.raises(FlowError, match="run the fit stage first"):
        accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound"))


def test_written_other_cell(flow, tmp_path):
    print("a written cell without misses is no problem")
    written(flow, ["sg13g2_dfrbp_1"])
    assert accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound")) == []


@pytest.mark.parametrize("row", ["accuracy:sg13g2_nand2_1/*/tt", "accuracy",
                                 "mocorr:arcs:sg13g2_nand2_1/tt/delay/A-Y", "mocorr:reference:tt"])
def test_gate_row(flow, tmp_path, row):
    print(f"the gate row {row} is a problem")
    problems = accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound",
                                            f"{row}   waiting for the next fit"))
    print(f"  {problems}")
    assert len(problems) == 1
    assert problems[0].startswith(f"line 3: {row} stands for")


def test_rows_of_other_arcs_ignored(flow, tmp_path):
    print("a row of an arc this run did not evaluate is left alone")
    rows = [f"{MISSING}   B input still outside the bound",
            "accuracy:sg13g2_nand2_1/A-Y/ss   slow corner not run by this study"]
    assert accuracy_check(flow, pending(tmp_path, *rows)) == []


def test_missing_pending_list(flow, tmp_path):
    print("checking that a missing pending list fails")
    with pytest.raises(PendingError, match="no pending list"):
        accuracy_check(flow, tmp_path / "absent")


def test_garbled_inputs(flow, tmp_path):
    print("checking that garbled verdicts and a garbled written list fail")
    rows = pending(tmp_path, f"{MISSING}   B input still outside the bound")
    written_path = flow.build / "lib" / "written.json"
    written_path.parent.mkdir(parents=True)
    written_path.write_text('{"typ_1p20V_25C": ["sg13g2_nand2_1"')
    with pytest.raises(FlowError, match="can't be read"):
        accuracy_check(flow, rows)

    # a list of an older Mocorr, by condition alone
    written_path.write_text('{"typ_1p20V_25C": ["sg13g2_nand2_1"]}')
    with pytest.raises(FlowError, match="older Mocorr"):
        accuracy_check(flow, rows)
    (flow.evaluate_folder / "verdicts.json").write_text('{"arcs": {')
    with pytest.raises(FlowError, match="verdicts.json"):
        accuracy_check(flow, rows)


def test_verdict_without_passes(flow, tmp_path):
    print("checking that a verdict without its passes field fails naming the file")
    path = flow.evaluate_folder / "verdicts.json"
    summary = json.loads(path.read_text())
    del summary["arcs"][MISSING]["passes"]
    path.write_text(json.dumps(summary))
    with pytest.raises(FlowError, match="verdicts.json"):
        accuracy_check(flow, pending(tmp_path, f"{MISSING}   B input still outside the bound"))


def test_missing_verdicts(tmp_path):
    print("checking that a build without verdicts fails")
    with pytest.raises(FlowError, match="run the evaluate stage first"):
        accuracy_check(Flow(load("ci"), tmp_path / "empty"), pending(tmp_path))


@pytest.mark.parametrize("state, problems", [("pass", 0), ("miss", 1)])
def test_requested_library_of_a_state(tmp_path, state, problems):
    print(f"a measured state of sg13g2_sdfbbp_1 in a library of mocorr liberty, recorded as {state}")
    key = "accuracy:sg13g2_sdfbbp_1/CLK-Q@SCE=1/tt"
    folder = tmp_path / "build" / "evaluate"
    folder.mkdir(parents=True)
    summary = {"identity": "ci-20260102-000000",
               "arcs": {key: arc("sg13g2_sdfbbp_1", "CLK-Q@SCE=1", True, "worst 0.60 % (18.13 ps)")},
               "droop": {}, "droop_judged": True}
    (folder / "verdicts.json").write_text(json.dumps(summary, indent=2))
    flow = Flow(load("ci"), tmp_path / "build")

    # the written arcs carry their kit names, the measured state its own
    folder = flow.build / "lib"
    folder.mkdir(parents=True)
    entry = {"library": "tt_1p55V_m20C.lib", "run": "ci-20260102-000000", "written_by": "mocorr liberty",
             "cells": ["sg13g2_sdfbbp_1"], "left_out": {}, "fits": {},
             "arcs": {f"sg13g2_sdfbbp_1/{name}": {"verdict": "pass", "figure": "worst 0.60 %"}
                      for name in ("CLK-Q", "CLK-Q when SCE")},
             "states": {"sg13g2_sdfbbp_1/CLK-Q@SCE=1": {"verdict": state, "figure": "worst 0.60 %"}}}
    (folder / "written.json").write_text(json.dumps({"study": "ci", "libraries": {"tt_1p55V_m20C": entry}}))
    found = accuracy_check(flow, pending(tmp_path))
    print(f"  {found}")
    assert len(found) == problems


DROOP_MISS = "accuracy:droop:ci:sg13g2_dfrbp_1/CLK-Q.rise_transition/tt"
DROOP_PASS = "accuracy:droop:ci:sg13g2_dfrbp_1/CLK-Q.cell_rise/tt"


def droop_flow(flow, judged=True):
    # add one claimed and one missing droop model to the verdicts, and a droop family to the study
    path = flow.evaluate_folder / "verdicts.json"
    summary = json.loads(path.read_text())
    summary["droop"] = {DROOP_PASS: {"passes": True, "verdict": "pass", "worst": "worst 4.24 %"},
                        DROOP_MISS: {"passes": False, "verdict": "fail", "worst": "worst 9.45 %"}}
    summary["droop_judged"] = judged
    path.write_text(json.dumps(summary))
    flow.study.droop = {"train": {"clock_arc": 320}, "groups": {"droop": "spread-3"}, "seen": [], "curve": [],
                        "curve_table": None}
    return flow


def test_droop_miss_unlisted(flow, tmp_path):
    print("a droop model that misses without a pending row is a problem")
    problems = accuracy_check(droop_flow(flow), pending(tmp_path, f"{MISSING}   B input still outside the bound"))
    print(f"  {problems}")
    assert len(problems) == 1 and problems[0].startswith(DROOP_MISS) and "has no pending row" in problems[0]


def test_droop_miss_listed(flow, tmp_path):
    print("a listed droop miss is no problem, and a listed droop model that passes is one")
    rows = [f"{MISSING}   B input still outside the bound", f"{DROOP_MISS}   slew under a droop"]
    assert accuracy_check(droop_flow(flow), pending(tmp_path, *rows)) == []
    problems = accuracy_check(flow, pending(tmp_path, *rows, f"{DROOP_PASS}   stale row"))
    print(f"  {problems}")
    assert problems == [f"line 4: {DROOP_PASS} is listed, but the arc passes: remove the row"]


def test_droop_rows_of_another_study_ignored(flow, tmp_path):
    print("a droop row of a model this run did not judge is left alone")
    rows = [f"{MISSING}   B input still outside the bound", f"{DROOP_MISS}   slew under a droop",
            "accuracy:droop:daily:sg13g2_dlhq_1/GATE-Q.cell_rise/tt   daily only"]
    assert accuracy_check(droop_flow(flow), pending(tmp_path, *rows)) == []


def test_droop_not_judged(flow, tmp_path):
    print("a study with a droop family whose verdicts lack it fails")
    rows = [f"{MISSING}   B input still outside the bound", f"{DROOP_MISS}   slew under a droop"]
    problems = accuracy_check(droop_flow(flow, judged=False), pending(tmp_path, *rows))
    print(f"  {problems}")
    assert any("the droop family was not judged" in problem for problem in problems)

    # a study without a droop family needs no judged droop family
    flow.study.droop = None
    assert accuracy_check(flow, pending(tmp_path, *rows)) == []
