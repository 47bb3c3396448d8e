# Droop family through the stages, with a stand-in simulator

import json

import pytest

from mocorr import droop, runner
from mocorr.flow import Flow, FlowError
from mocorr.kit import find_kit
from mocorr.study import load

from support import DroopStandIn, stand_in_study

# The quiet design holds 24 + 16 + 8 = 48 training points of the flop's clock table
STUDY = stand_in_study("droopflow", "{ clock_arc = 24 }", 12, ["spread", "spread-2"], ["spread"],
                       cell="sg13g2_dfrbp_1").replace('methods = ["rbf"]', 'methods = ["rbf", "mars"]')

DROOP = """
[droop]
train = { clock_arc = BUDGET }
groups = { droop = "spread", droop-2 = "spread-2" }
seen = ["droop"]
"""


def make_flow(tmp_path, budget=None):
    text = STUDY + (DROOP.replace("BUDGET", str(budget)) if budget else "")
    path = tmp_path / "droopflow.toml"
    path.write_text(text)
    return Flow(load(path), tmp_path / "build", find_kit(), say=lambda text: None,
                cache_folder=tmp_path / "cache")


def build(flow, stages=("plan", "simulate", "fit")):
    cells = flow.catalogue()
    for stage in stages:
        getattr(flow, stage)(cells)
    return cells


def quiet_files(flow):
    """Bytes of every quiet plan, result and fit record."""
    paths = [*flow.build.glob("plan/tt/*.csv"), *flow.build.glob("results/tt/*.csv"),
             *flow.build.glob("models/latin-hypercube/tt/*/*.choice.json")]
    return {str(path.relative_to(flow.build)): path.read_bytes() for path in paths
            if f".{droop.FAMILY}." not in path.name}


def test_quiet_family_unmoved(tmp_path, monkeypatch):
    print("the quiet family is the same with and without the droop family, and every quiet fit is reused")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    quiet = make_flow(tmp_path)
    build(quiet)
    before = quiet_files(quiet)
    print(f"  quiet build: {len(before)} files")

    # build again with a droop budget past the quiet count of 48 (24, 16 corners and 8 faces)
    drooped = make_flow(tmp_path, budget=64)
    said = []
    drooped.say = said.append
    build(drooped)
    after = quiet_files(drooped)
    reused = [line for line in said if "reused, training rows" in line]
    print(f"  droop build: {len(after)} quiet files, {len(reused)} quiet fits reused")
    assert after == before
    assert len(reused) == 8
    assert (droop.model_folder(drooped, "tt", "sg13g2_dfrbp_1.clock_arc.CLK") / "CLK-Q.cell_rise.choice.json").is_file()

    # find no Q_N response in the droop family
    rows, _ = droop.read_droop_results(drooped, "tt", "sg13g2_dfrbp_1.clock_arc.CLK")
    train = [row for row in rows if row["group"] == "train"]
    print(f"  {len(train)} droop training rows, {sum(row['source'].startswith('place:') for row in train)} placed")
    assert len(train) == 64 and sum(row["source"].startswith("place:") for row in train) == 64 - 48
    assert not any(name.startswith("CLK-Q_N") for name in droop.droop_responses(drooped.catalogue()[0].tables[0]))


def test_verdicts_and_report(tmp_path, monkeypatch):
    print("the evaluate stage judges the droop family on its groups and reports it")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    flow = make_flow(tmp_path, budget=40)
    build(flow, ("plan", "simulate", "fit", "evaluate"))
    summary = json.loads((flow.evaluate_folder / "verdicts.json").read_text())
    keys = [f"accuracy:droop:droopflow:sg13g2_dfrbp_1/CLK-Q.{group}/tt"
            for group in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    assert sorted(summary["droop"]) == sorted(keys)
    entry = summary["droop"][keys[0]]
    print(f"  {keys[0]}: {entry['verdict']}, {entry['worst']}")
    assert summary["droop_judged"] is True
    assert set(entry["groups"]) == {"droop", "droop-2"}
    assert entry["groups"]["droop"]["status"] == "seen" and entry["groups"]["droop-2"]["status"] == "unseen"
    assert not set(keys) & set(summary["arcs"])
    report = (flow.evaluate_folder / "report.md").read_text()
    assert "## Droop family" in report and "droop-2 (unseen)" in report
    assert (flow.evaluate_folder / "droop-histogram.png").is_file()


def test_rejected_quiet_sample_fails_its_droop_point(tmp_path, monkeypatch):
    print("a point whose quiet sample was rejected gets no droop run and counts as a failed sample")
    monkeypatch.setattr(runner, "run_job", DroopStandIn(rejected={0}))
    flow = make_flow(tmp_path, budget=64)
    build(flow, ("plan", "simulate"))
    with droop.failure_path(flow, "tt", "sg13g2_dfrbp_1.clock_arc.CLK").open() as handle:
        lines = handle.read().splitlines()
    print(f"  {lines[1]}")
    assert len(lines) == 2 and "place:0" in lines[1] and "was rejected, so the dip has no placement" in lines[1]
    rows, _ = droop.read_droop_results(flow, "tt", "sg13g2_dfrbp_1.clock_arc.CLK")
    assert sum(row["group"] == "train" for row in rows) == 63

    # stop when a second rejection takes the group past 2 %
    monkeypatch.setattr(runner, "run_job", DroopStandIn(rejected={0, 1}))
    with pytest.raises(FlowError, match="2 of 64 train samples failed"):
        flow.simulate(flow.catalogue())


def test_droop_fit_needs_the_quiet_fit(tmp_path, monkeypatch):
    print("a droop fit without the quiet fit of its response is refused")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    flow = make_flow(tmp_path, budget=40)
    cells = build(flow, ("plan", "simulate"))
    with pytest.raises(FlowError, match="no quiet fit"):
        droop.fit(flow, cells)


def test_unplaceable_point_refused_alone(tmp_path, monkeypatch):
    print("a point whose dips can't be placed is refused with its reason, and the others are built")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    flow = make_flow(tmp_path, budget=40)
    cells = build(flow, ("plan", "simulate"))
    table = cells[0].tables[0]
    design = droop.read_design(droop.plan_path(flow, "tt", table.name))[:3]
    quiet = droop.quiet_values(flow, "tt", table.name)

    # give the first point a quiet rise delay of zero, which no dip can be placed from
    first = design[0][2]
    quiet[first] = {**quiet[first], "CLK-Q.cell_rise": 0.0}
    built, refused, _ = droop.droop_samples(table, design, quiet)
    print(f"  built {len(built)}, refused {refused}")
    assert [sample.index for sample in built] == [index for index, *_ in design[1:]]
    assert list(refused) == [design[0][0]] and "can't be placed" in refused[design[0][0]]
