# Corner groups: condition-group points at drawn supplies and temperatures

import csv
import json

import numpy as np
import pytest

import mocorr.cli
import mocorr.kit
import mocorr.runner
import support
from mocorr import sampling
from mocorr.evaluate import judge
from mocorr.records import INPUTS, FlowError
from mocorr.space import WRITTEN_TEMP, WRITTEN_VDD
from mocorr.stages import plan as plan_stage
from mocorr.study import StudyError, load
from mocorr.verdicts import arc_passes_at, arc_summary, table_groups_of

TABLE = "sg13g2_nand2_1.comb_arc.A"
SLEWS = [18.6, 40.0, 95.0, 300.0, 2507.4]
LOADS = [1.0, 3.0, 12.0, 60.0, 150.0, 300.0]


def corner_study(name, corner_groups=None, seen=()):
    """The stand-in study of sg13g2_nand2_1, with the corner groups given or the default one."""
    text = support.stand_in_study(name, 40, 12, ["spread", "spread-2"], seen)
    if corner_groups is not None:
        text = text.replace("[quiet]\n", f"[quiet]\ncorner_groups = {json.dumps(corner_groups)}\n")
    return text


def plan_rows(tmp_path, corner_groups=None):
    """Inputs of the plan rows of table A by group, after the plan stage alone."""
    path = tmp_path / "corners.toml"
    path.write_text(corner_study("corners", corner_groups))
    build = tmp_path / "build"
    assert mocorr.cli.main(["plan", "--study", str(path), "--build", str(build)]) == 0
    found = {}
    with (build / "corners" / "plan" / "tt" / f"{TABLE}.csv").open() as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["group"], []).append(tuple(float(row[key]) for key in INPUTS))
    return found


def written(value):
    # round a design value as the plan file writes it
    return float(f"{value:.9g}")


def test_corner_design_repeats_the_condition_points_at_each_drawn_condition():
    print("corner design: 12 condition points at each of 10 conditions drawn inside the written range")
    design = sampling.corner_design(lambda vdd, temp: (SLEWS, LOADS), seed=7)
    conditions = sampling.corner_conditions(7)
    assert design.shape == (12 * sampling.CORNER_CONDITIONS, 4)
    assert len(set(conditions)) == sampling.CORNER_CONDITIONS
    for number, (vdd, temp) in enumerate(conditions):
        assert WRITTEN_VDD[0] <= vdd <= WRITTEN_VDD[1] and WRITTEN_TEMP[0] <= temp <= WRITTEN_TEMP[1]
        block = design[12 * number:12 * (number + 1)]
        assert np.array_equal(block, sampling.condition_design(SLEWS, LOADS, vdd, temp))
    print(f"  first condition {conditions[0][0]:.3f} V, {conditions[0][1]:.1f} C")


def test_corner_conditions_fill_the_written_range():
    print("checking that 1000 drawn conditions reach near both ends of the written supply and temperature")
    vdd, temp = np.array(sampling.corner_conditions(3, 1000)).T
    assert vdd.min() < WRITTEN_VDD[0] + 0.01 and vdd.max() > WRITTEN_VDD[1] - 0.01
    assert temp.min() < WRITTEN_TEMP[0] + 1 and temp.max() > WRITTEN_TEMP[1] - 1


def test_plan_puts_corner_points_on_the_kit_grid(tmp_path):
    print("planning the stand-in study and checking the corner group against the kit grid")
    rows = plan_rows(tmp_path)
    corner = rows["corner"]
    assert len(corner) == 12 * sampling.CORNER_CONDITIONS
    slews, loads = plan_stage.kit_grid(mocorr.kit.find_kit().liberty_for("tt"))
    by_condition = {}
    for slew, load, vdd, temp in corner:
        by_condition.setdefault((vdd, temp), []).append((slew, load))
    assert len(by_condition) == sampling.CORNER_CONDITIONS
    for (vdd, temp), points in by_condition.items():
        expected = {(written(slew), written(load))
                    for slew, load, _, _ in sampling.condition_design(slews, loads, vdd, temp)}
        assert set(points) == expected, (vdd, temp)
        assert WRITTEN_VDD[0] <= vdd <= WRITTEN_VDD[1] and WRITTEN_TEMP[0] <= temp <= WRITTEN_TEMP[1]

    # the table corners themselves are among them, at every drawn condition
    for points in by_condition.values():
        for slew in (slews[0], slews[-1]):
            for load in (loads[0], loads[-1]):
                assert (written(slew), written(load)) in points
    print(f"  {len(by_condition)} conditions, grid {slews[0]} to {slews[-1]} ps and {loads[0]} to {loads[-1]} fF")


def test_a_corner_group_of_another_seed_differs(tmp_path):
    print("checking that corner-2 draws other conditions than corner, and that both keep the other groups")
    rows = plan_rows(tmp_path, ["corner", "corner-2"])
    first = {(vdd, temp) for _, _, vdd, temp in rows["corner"]}
    second = {(vdd, temp) for _, _, vdd, temp in rows["corner-2"]}
    assert len(first) == len(second) == sampling.CORNER_CONDITIONS
    assert not first & second
    (tmp_path / "alone").mkdir()
    alone = plan_rows(tmp_path / "alone", ["corner"])
    for group in ("train", "spread", "spread-2", "corner", "condition:typ_1p20V_25C"):
        assert alone[group] == rows[group], group


@pytest.mark.parametrize("groups, message", [
    ([], "non-empty list"),
    ("corner", "non-empty list"),
    (["corners"], "corner or corner-N"),
    (["corner-1"], "corner or corner-N"),
    (["corner", "corner"], "listed twice"),
])
def test_bad_corner_groups_are_refused(tmp_path, groups, message):
    print(f"checking that corner_groups = {groups!r} is refused")
    path = tmp_path / "bad.toml"
    path.write_text(corner_study("bad", groups))
    with pytest.raises(StudyError, match=message):
        load(path)


def test_every_corner_group_seen_is_refused(tmp_path):
    print("checking that a study whose corner groups are all seen is refused, and one unseen is enough")
    path = tmp_path / "seen.toml"
    path.write_text(corner_study("seen", ["corner"], seen=["corner"]))
    with pytest.raises(StudyError, match="every corner group is seen.*corner-2"):
        load(path)
    path.write_text(corner_study("seen", ["corner", "corner-2"], seen=["corner"]))
    study = load(path)
    assert study.group_status("corner") == "seen" and study.group_status("corner-2") == "unseen"
    assert study.table_groups == ["spread", "spread-2", "corner", "corner-2"]


def test_a_study_without_corner_groups_gets_one(tmp_path):
    print("checking that a study that names no corner group is judged on `corner`")
    path = tmp_path / "plain.toml"
    path.write_text(corner_study("plain"))
    assert load(path).corner_names == ["corner"]


def arc_with(corner_predicted):
    """Verdicts of one arc that passes its spread and condition groups, and the given corner prediction."""
    response = "sg13g2_nand2_1/A-Y.cell_rise"
    truth = [100.0, 200.0, 400.0]
    verdicts = [judge(response, "kriging", group, [101.0, 202.0, 404.0], truth)
                for group in ("spread", "spread-2", "condition:typ_1p20V_25C")]
    verdicts.append(judge(response, "kriging", "corner", corner_predicted, truth))
    statuses = {"spread": "seen", "spread-2": "unseen", "corner": "unseen", "condition:typ_1p20V_25C": "seen"}
    return arc_summary("sg13g2_nand2_1", "A-Y", "tt", verdicts, statuses)


@pytest.mark.parametrize("error, passes", [(0.034, True), (0.036, False), (0.06, False)])
def test_a_miss_at_one_corner_point_fails_the_arc_everywhere(error, passes):
    print(f"checking an arc whose one corner point is {error:.1%} off: it passes only under the write bound")
    arc = arc_with([100.0, 200.0, 400.0 * (1 + error)])
    assert arc["groups"]["corner"]["passes"] is passes
    assert arc["passes"] is passes
    assert arc_passes_at(arc, "typ_1p20V_25C") is passes
    assert "corner" in table_groups_of(arc)


def test_an_arc_without_a_corner_verdict_is_refused():
    print("checking that verdicts without a corner group are refused, not read as passing")
    arc = arc_with([100.0, 200.0, 400.0])
    del arc["groups"]["corner"]
    with pytest.raises(FlowError, match="no corner verdict"):
        table_groups_of(arc)
    with pytest.raises(FlowError, match="no corner verdict"):
        arc_passes_at(arc, "typ_1p20V_25C")


def corner_bump(job, samples, folder, kit):
    """The stand-in simulator with A-Y cell_rise 8 % slower at the slow-slew, small-load grid corner alone,
    at supplies and temperatures inside the written range other than 25 C, which only corner groups reach."""
    accepted, failures = support.stand_in(job, samples, folder, kit)
    slews, loads = plan_stage.kit_grid(kit.liberty_for("tt"))
    for sample in samples:
        values = accepted.get(sample.index)
        if values is None or "A-Y.cell_rise" not in values:
            continue
        slew, load = sample.params["ramp"] * 0.6e12, sample.params["load"] * 1e15
        vdd, temp = sample.params["vdd"], sample.temp
        if (abs(slew - slews[-1]) < 1e-3 and abs(load - loads[0]) < 1e-6 and abs(temp - 25.0) > 1e-6
                and WRITTEN_VDD[0] <= vdd <= WRITTEN_VDD[1]):
            values["A-Y.cell_rise"] *= 1.08
    return accepted, failures


def test_a_response_that_misses_only_at_corner_points_fails_the_build(tmp_path, monkeypatch, capsys):
    print("building the stand-in study with a bump at one grid corner that only the corner group sees")
    path = tmp_path / "bump.toml"
    path.write_text(corner_study("bump", ["corner"]))
    monkeypatch.setattr(mocorr.runner, "run_batch", corner_bump)
    build = tmp_path / "build"
    for name in ("plan", "simulate", "fit", "evaluate"):
        assert mocorr.cli.main([name, "--study", str(path), "--build", str(build)]) == 0
    summary = json.loads((build / "bump" / "evaluate" / "verdicts.json").read_text())
    arc = summary["arcs"]["accuracy:sg13g2_nand2_1/A-Y/tt"]
    print(f"  A-Y: {arc['worst']}")
    for group in ("spread", "spread-2", "condition:typ_1p20V_25C"):
        assert arc["responses"]["A-Y.cell_rise"][group]["verdict"] == "pass", group
    assert arc["responses"]["A-Y.cell_rise"]["corner"]["verdict"] != "pass"
    assert not arc["passes"]
    assert summary["arcs"]["accuracy:sg13g2_nand2_1/B-Y/tt"]["passes"]

    # the write stage leaves the cell out at the study's condition, naming the corner group
    assert mocorr.cli.main(["write", "--study", str(path), "--build", str(build)]) == 0
    report = capsys.readouterr().out
    assert "sg13g2_nand2_1 left out" in report and "corner (unseen)" in report


@pytest.mark.parametrize("name", ["ci", "daily"])
def test_shipped_studies_keep_an_unseen_corner_group(name):
    print(f"checking that the shipped {name} study judges every table on an unseen corner group")
    study = load(name)
    unseen = [group for group in study.corner_names if study.group_status(group) == "unseen"]
    print(f"  corner groups {study.corner_names}, unseen {unseen}")
    assert unseen
