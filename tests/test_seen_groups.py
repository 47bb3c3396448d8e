# Seen and unseen judging groups

import csv
import json

import numpy as np
import pytest

from mocorr import cli, runner
from mocorr.claims import ClaimsError, pooled_record, pooled_text, savings_lines, unseen_rows
from mocorr.evaluate import judge
from mocorr.records import FlowError, INPUTS
from mocorr.stages import evaluate as evaluate_stage
from mocorr.study import load
from mocorr.verdicts import arc_summary, blame_text, column_status, groups_text
from support import stand_in, stand_in_study
from test_signoff_points import flow  # noqa: F401, the evaluate report's fixture

TABLE = "sg13g2_nand2_1.comb_arc.A"


def study_file(tmp_path, groups, seen=(), name="seen"):
    path = tmp_path / f"{name}.toml"
    path.write_text(stand_in_study(name, 24, 8, groups, seen))
    return path


def plan_points(tmp_path, groups, build):
    """Inputs of every plan row of table A by group, after the plan stage alone."""
    path = study_file(tmp_path, groups)
    assert cli.main(["plan", "--study", str(path), "--build", str(build)]) == 0
    found = {}
    with (build / "seen" / "plan" / "tt" / f"{TABLE}.csv").open() as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["group"], []).append([row[key] for key in INPUTS])
    return found


def test_list_form_keeps_the_points_of_each_group(tmp_path):
    print("checking spread and spread-2 draw the same points from a count and from a list of names")
    counted = plan_points(tmp_path, 3, tmp_path / "counted")
    listed = plan_points(tmp_path, ["spread", "spread-2", "spread-7"], tmp_path / "listed")
    print(f"  count form {sorted(counted)}, list form {sorted(listed)}")
    assert sorted(counted) == ["condition:typ_1p20V_25C", "corner", "spread", "spread-2", "spread-3", "train"]
    assert sorted(listed) == ["condition:typ_1p20V_25C", "corner", "spread", "spread-2", "spread-7", "train"]
    for group in ("train", "spread", "spread-2", "condition:typ_1p20V_25C"):
        assert listed[group] == counted[group], group
    assert len(listed["spread-7"]) == len(counted["spread-3"]) == 8
    assert listed["spread-7"] != counted["spread-3"]


def header(lines):
    return next(line for line in lines if line.startswith("| response |"))


def report_lines(flow):  # noqa: F811
    rise = "sg13g2_dfrbp_1/CLK-Q.cell_rise"
    verdicts = [judge(rise, "kriging", group, [101.0, 200.0], [100.0, 200.0])
                for group in flow.study.spread_names + flow.study.condition_groups]
    summary = {"arcs": {}, "conditions": {condition.name: {} for condition in flow.study.conditions}}
    return evaluate_stage.report(flow, verdicts, verdicts, summary, {}).splitlines()


def test_report_of_the_shipped_ci_study(flow):  # noqa: F811
    print("checking the ci report marks spread and spread-2 seen, spread-3, spread-7 and corner-2 unseen and the "
          "conditions seen")
    lines = report_lines(flow)
    print(f"  {header(lines)}")
    assert header(lines) == ("| response | method | sampler | transform | spread (seen) | spread-2 (seen) | "
                             "spread-3 (unseen) | spread-7 (unseen) | corner-2 (unseen) | condition (seen) | "
                             "failed | verdict |")
    opening = lines[2]
    print(f"  {opening}")
    assert ("The seen groups `spread`, `spread-2`, `condition:typ_1p20V_25C` and `condition:typ_1p13V_47C` "
            "served a decision, such as a training count, a transform menu or a repair, and still gate every fit. "
            "Only the unseen groups `spread-3`, `spread-7` and `corner-2` are held out. A response passes only when it "
            "passes every group, seen and unseen.") in opening
    assert opening.count("held out") == 1 and "no fit saw" not in opening


@pytest.mark.parametrize("seen, condition, held", [
    (["condition:typ_1p20V_25C"], "mixed",
     "`spread`, `spread-2`, `spread-3`, `spread-7`, `corner-2` and `condition:typ_1p13V_47C` are"),
    (["condition:typ_1p13V_47C"], "mixed",
     "`spread`, `spread-2`, `spread-3`, `spread-7`, `corner-2` and `condition:typ_1p20V_25C` are"),
    (["condition:typ_1p13V_47C", "condition:typ_1p20V_25C"], "seen",
     "`spread`, `spread-2`, `spread-3`, `spread-7` and `corner-2` are"),
    ([], "unseen", None),
])
def test_report_condition_column(flow, seen, condition, held):  # noqa: F811
    print(f"checking the condition column reads {condition} with seen = {seen}")
    flow.study.seen = list(seen)
    lines = report_lines(flow)
    assert (f"| spread (unseen) | spread-2 (unseen) | spread-3 (unseen) | spread-7 (unseen) | corner-2 (unseen) | "
            f"condition ({condition}) |") in header(lines)
    if held is None:
        assert "No judging group served a decision, so every group is unseen and held out." in lines[2]
    else:
        assert f"Only the unseen groups {held} held out." in lines[2]


def test_report_with_no_unseen_group(flow):  # noqa: F811
    print("checking a report whose every group is seen calls none held out")
    flow.study.spread_groups = 2
    flow.study.corner_groups = ["corner"]
    flow.study.seen = flow.study.seen + ["corner"]
    lines = report_lines(flow)
    assert "| spread (seen) | spread-2 (seen) | corner (seen) | condition (seen) |" in header(lines)
    assert "No group is unseen, so none is held out." in lines[2]


@pytest.mark.parametrize("statuses, column", [
    (("seen", "seen"), "seen"), (("unseen", "unseen"), "unseen"), (("seen", "unseen"), "mixed"),
    (("unseen", "seen"), "mixed"), (("seen",), "seen"),
])
def test_column_status(statuses, column):
    print(f"checking condition groups {statuses} give a {column} column")
    assert column_status({f"condition:c{number}": status for number, status in enumerate(statuses)}) == column


def arc(first, second, statuses):
    """An arc judged on spread and spread-2 with the given predictions of a 100 ps point."""
    verdicts = [judge("cell/A-Y.cell_rise", "kriging", "spread", [first], [100.0]),
                judge("cell/A-Y.cell_rise", "kriging", "spread-2", [second], [100.0])]
    return arc_summary("cell", "A-Y", "tt", verdicts, statuses)


@pytest.mark.parametrize("first, second", [(106.0, 101.0), (101.0, 106.0)])
def test_seen_group_still_gates_the_arc(first, second):
    print(f"checking an arc fails when either group fails, seen or unseen ({first} and {second} ps)")
    for statuses in ({"spread": "seen", "spread-2": "unseen"}, {"spread": "unseen", "spread-2": "seen"}):
        summary = arc(first, second, statuses)
        assert not summary["passes"] and summary["verdict"] == "fail"
        assert {name: entry["status"] for name, entry in summary["groups"].items()} == statuses


def test_texts_carry_the_status():
    print("checking the group and blame texts append each group's status, and a bare name without one")
    summary = arc(101.0, 106.0, {"spread": "seen", "spread-2": "unseen"})
    text = groups_text(summary["groups"])
    print(f"  {text}")
    assert text.startswith("spread (seen) pass 1.00 % (1.00 ps) on A-Y.cell_rise; spread-2 (unseen) fail 6.00 %")
    blame = blame_text(summary["responses"], summary["groups"])
    print(f"  {blame}")
    assert blame == "A-Y.cell_rise fail 6.00 % (6.00 ps) on spread-2 (unseen)"
    bare = arc(101.0, 106.0, None)
    assert "status" not in bare["groups"]["spread"]
    assert blame_text(bare["responses"], bare["groups"]) == "A-Y.cell_rise fail 6.00 % (6.00 ps) on spread-2"


@pytest.mark.parametrize("statuses, message", [
    ({"spread": "seen"}, r"no seen or unseen status for \['spread-2'\]"),
    ({"spread": "seen", "spread-2": "held"}, "spread-2 has the status 'held', not seen or unseen"),
])
def test_missing_or_garbled_status_fails(statuses, message):
    print(f"checking statuses {statuses} fail")
    with pytest.raises(FlowError, match=message):
        arc(101.0, 106.0, statuses)
    groups = arc(101.0, 106.0, {"spread": "seen", "spread-2": "unseen"})["groups"]
    groups["spread"]["status"] = "maybe"
    with pytest.raises(FlowError, match="spread has the status 'maybe'"):
        groups_text(groups)
    with pytest.raises(FlowError, match="needs at least one status"):
        column_status({})
    with pytest.raises(FlowError, match="condition:b has the status None"):
        column_status({"condition:a": "seen", "condition:b": None})


class Offset:
    """Predicts 100 ps plus 10 ps at slews above 300 ps and plus the given figure below."""

    def __init__(self, low):
        self.low = low

    def predict(self, X):
        return 100.0 + np.where(X[:, 0] > 300.0, 10.0, self.low)


def result_rows(order):
    """Two spread groups of a 100 ps response, spread at 500 ps slew and spread-2 at 50 ps."""
    rows = {"spread": [{"group": "spread", "slew_ps": "500", "load_ff": "10", "vdd": "1.2", "temp": "25",
                        "A-Y.cell_rise": "100"}] * 3,
            "spread-2": [{"group": "spread-2", "slew_ps": "50", "load_ff": "10", "vdd": "1.2", "temp": "25",
                          "A-Y.cell_rise": "100"}] * 3}
    return [row for group in order for row in rows[group]]


@pytest.mark.parametrize("order", [("spread", "spread-2"), ("spread-2", "spread")])
@pytest.mark.parametrize("seen, unseen_worst", [("spread", [4.0, 2.0, 1.0]), ("spread-2", [10.0, 10.0, 10.0])])
def test_claims_pool_only_unseen_groups(tmp_path, order, seen, unseen_worst):
    print(f"checking the claims leave out {seen}, rows in the order {order}")
    study = load(study_file(tmp_path, ["spread", "spread-2"], [seen]))
    held = unseen_rows(result_rows(order), study, TABLE)
    assert {row["group"] for row in held} == set(study.unseen_spread) == {"spread", "spread-2"} - {seen}
    held_X = np.array([[float(row[key]) for key in INPUTS] for row in held])
    truth = np.array([float(row["A-Y.cell_rise"]) for row in held])

    # build the curves of both samplers from the pooled figures
    records = []
    for sampler, lows in (("latin-hypercube", [8.0, 4.0, 2.0]), ("lola-voronoi", [4.0, 2.0, 1.0])):
        for budget, low in zip([100, 200, 400], lows):
            _, figures = pooled_record(Offset(low), held_X, truth)
            assert figures["held"] == 3
            records.append({"response": "cell/A-Y.cell_rise", "method": "kriging", "sampler": sampler,
                            "budget": budget, "chosen": True, **figures})
    line = next(line for line in savings_lines(records, ["cell/A-Y.cell_rise"], ["kriging"])
                if line.startswith("| cell/A-Y.cell_rise |"))
    print(f"  {line}")
    adaptive = line.split(" | ")[2]
    assert adaptive == " / ".join(f"{value:.2f}" for value in unseen_worst) + " %"
    if seen == "spread":
        assert "10.00" not in line


def test_claims_text_names_the_pooled_and_left_out_groups(tmp_path):
    print("checking the claims name the unseen groups they pool and the seen ones they leave out")
    study = load(study_file(tmp_path, ["spread", "spread-2", "spread-4"], ["spread", "condition:typ_1p20V_25C"]))
    text = pooled_text(study, [24])
    print(f"  {text}")
    assert text == ("judged on the unseen spread groups `spread-2` and `spread-4` (24 points a table, pooled), which "
                    "no fit, no adaptive step and no choice saw. The seen groups `spread` and "
                    "`condition:typ_1p20V_25C` served a decision and are left out of the claims.")
    plain = load(study_file(tmp_path, 1, (), "plain"))
    assert pooled_text(plain, [8]) == ("judged on the unseen spread group `spread` (8 points a table, pooled), "
                                       "which no fit, no adaptive step and no choice saw.")


def test_claims_refuse_a_table_without_unseen_rows(tmp_path):
    print("checking a table whose results hold only seen spread rows stops the claims")
    study = load(study_file(tmp_path, ["spread", "spread-2"], ["spread"]))
    with pytest.raises(ClaimsError, match=f"{TABLE} has no rows of the unseen spread groups spread-2"):
        unseen_rows(result_rows(["spread"]), study, TABLE)


def test_stand_in_run_records_the_status(tmp_path, monkeypatch, capsys):
    path = study_file(tmp_path, ["spread", "spread-3"], ["spread", "condition:typ_1p20V_25C"])
    build = tmp_path / "build"
    monkeypatch.setattr(runner, "run_batch", stand_in)
    with capsys.disabled():
        print("running the stand-in study with spread seen and spread-3 unseen")
    assert cli.main(["run", "--study", str(path), "--build", str(build)]) == 0
    folder = build / "seen"

    # check the verdicts, the report header and the library report
    summary = json.loads((folder / "evaluate" / "verdicts.json").read_text())
    assert summary["groups"] == {"spread": "seen", "spread-3": "unseen", "corner": "unseen",
                                 "condition:typ_1p20V_25C": "seen"}
    for entry in summary["arcs"].values():
        assert {name: group["status"] for name, group in entry["groups"].items()} == summary["groups"]
    report = (folder / "evaluate" / "report.md").read_text()
    assert "| spread (seen) | spread-3 (unseen) | corner (unseen) | condition (seen) | failed | verdict |" in report
    assert "Only the unseen groups `spread-3` and `corner` are held out." in report
    library = (folder / "lib" / "typ_1p20V_25C.md").read_text()
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in library.splitlines() if "(seen)" in line)[:600])
    assert "spread (seen) pass" in library and "spread-3 (unseen) pass" in library
    assert "corner (unseen) pass" in library
