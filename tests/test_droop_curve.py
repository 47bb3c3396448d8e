# Droop learning curve and the study stage's droop claims, with a stand-in simulator

import copy
import csv
import json
import math
import re
from types import SimpleNamespace

import pytest

from mocorr import cli, droop, runner
from mocorr.claims import ClaimsError, DroopStudy, claims_lines, study_stage
from mocorr.curve import CurveError
from mocorr.droop_curve import (check_budgets, check_records, curve_applies, curve_report, judging_groups,
                                lola_runs, measure, pool_unseen)
from mocorr.flow import Flow, FlowError
from mocorr.kit import find_kit
from mocorr.study import load

from support import DroopStandIn

TABLE = "sg13g2_dfrbp_1.clock_arc.CLK"
METHODS = ["rbf", "mars"]
BUDGETS = [72, 80, 88]
RESPONSES = [f"sg13g2_dfrbp_1/CLK-Q.{name}" for name in ("cell_rise", "rise_transition", "cell_fall",
                                                         "fall_transition")]

# The quiet design holds 24 + 16 + 8 = 48 training points, so every budget adds placement points, and
# LOLA-Voronoi starts from the 64 corners of the six-input box and 8 Latin hypercube points
STUDY = """\
name = "droopcurve"
seed = 7
processes = ["tt"]
cells = ["sg13g2_dfrbp_1"]
methods = ["rbf", "mars"]
workers = 1

[quiet]
train = { clock_arc = 24 }
faces = 8
spread = 12
spread_groups = ["spread", "spread-2"]
corner_groups = ["corner"]

[mars]
pairs = 3

[sampling]
initial = 8
batch = 8

[transforms]
delay_scale_ps = [20]
load_shift_ff = [0]
slew_shift_ps = [0]
supply_shift_v = [0.45]

[droop]
train = { clock_arc = 40 }
groups = { droop = "spread-2", droop-2 = "spread" }
seen = ["droop-2"]
CURVE
[[condition]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""

CURVE = f'curve = {BUDGETS}\ncurve_table = "{TABLE}"\n'


def write_study(folder, curve=CURVE):
    path = folder / "droopcurve.toml"
    path.write_text(STUDY.replace("CURVE\n", curve))
    return path


def make_flow(path, build, say=print):
    return Flow(load(path), build / "droopcurve", find_kit(), say=say, cache_folder=build / "cache")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The stand-in study built to its fits, and one droop curve measured on it."""
    folder = tmp_path_factory.mktemp("droopcurve")
    path = write_study(folder)
    build = folder / "build"
    stand_in = DroopStandIn()
    print("\nbuilding the stand-in droop study and measuring its curve at 72, 80 and 88 runs")
    with pytest.MonkeyPatch.context() as patcher:
        patcher.setattr(runner, "run_job", stand_in)
        flow = make_flow(path, build)
        cells = flow.catalogue()
        for stage in ("plan", "simulate", "fit"):
            getattr(flow, stage)(cells)
        stand_in.jobs.clear()
        records, errors = measure(flow, cells, BUDGETS)
    return SimpleNamespace(path=path, build=build, flow=flow, cells=cells, records=records, errors=errors,
                           stand_in=stand_in)


def test_records_complete(built):
    print("every method, sampler, budget and droop group has one record, each group with its status")
    records = built.records
    keys = {(row["response"], row["method"], row["sampler"], row["budget"], row["group"]) for row in records}
    expected = {(response, method, sampler, budget, group) for response in RESPONSES for method in METHODS
                for sampler in ("latin-hypercube", "lola-voronoi") for budget in BUDGETS
                for group in ("droop", "droop-2")}
    print(f"  {len(records)} records")
    assert len(records) == len(expected) and keys == expected
    assert {(row["group"], row["status"]) for row in records} == {("droop", "unseen"), ("droop-2", "seen")}
    assert all(row["held"] == 12 and row["failed"] == 0 for row in records)

    # cost the Latin hypercube one transient a quiet point and two a placed one, LOLA-Voronoi two a point
    for budget in BUDGETS:
        costs = {sampler: {row["transients"] for row in records if row["sampler"] == sampler
                           and row["budget"] == budget} for sampler in ("latin-hypercube", "lola-voronoi")}
        assert costs == {"latin-hypercube": {budget + budget - 48}, "lola-voronoi": {2 * budget}}

    # choose one method for each fit
    for response in RESPONSES:
        for budget in BUDGETS:
            chosen = {row["method"] for row in records if row["response"] == response and row["budget"] == budget
                      and row["sampler"] == "lola-voronoi" and row["chosen"]}
            assert len(chosen) == 1


def test_figures_match_the_point_errors(built):
    print("a record's worst and mean are those of its point errors")
    for row in built.records[:: 17]:
        values = built.errors[("tt", row["response"], row["method"], row["sampler"], row["budget"], row["group"])]
        assert row["worst_pct"] == pytest.approx(values.max() * 100)
        assert row["mean_pct"] == pytest.approx(values.mean() * 100)


def test_lola_points_each_run_a_placement(built):
    print("every LOLA-Voronoi point runs a quiet placement sample and then a drooped one, in its own folders")
    placed = built.stand_in.folders(f"{TABLE}.droop-lola-voronoi-place")
    drooped = built.stand_in.folders(f"{TABLE}.droop-lola-voronoi")
    print(f"  {len(placed)} placement and {len(drooped)} drooped samples")
    assert sorted(index for index, _ in placed) == list(range(88))
    assert sorted(index for index, _ in drooped) == list(range(88))
    assert not any(depth for _, depth in placed) and all(depth for _, depth in drooped)

    # the design file holds every point with its placement source
    with (built.flow.build / "results" / "tt" / f"{TABLE}.droop.lola-voronoi.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["source"] for row in rows] == [f"place:{index}" for index in range(88)]
    assert {row["round"] for row in rows} == {"0", "1", "2"}

    # a Latin hypercube budget places only its points past the quiet design
    extra = built.stand_in.folders(f"{TABLE}.droop-curve-80-place")
    assert sorted(index for index, _ in extra) == list(range(80 - 48))


def test_rejected_lola_placement(built, tmp_path, monkeypatch):
    print("a LOLA-Voronoi point whose placement run is rejected is left out, and a third rejection stops it")
    flow = make_flow(built.path, tmp_path / "build", say=lambda text: None)
    cell = built.cells[0]
    monkeypatch.setattr(runner, "run_job", DroopStandIn(rejected={5}))
    taken = lola_runs(flow, "tt", cell, cell.tables[0], 80)
    print(f"  {sum(run.results is None for run in taken)} of {len(taken)} points rejected")
    assert [run.index for run in taken if run.results is None] == [5]
    with (flow.build / "results" / "tt" / f"{TABLE}.droop.lola-voronoi.failures.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["index"] for row in rows] == ["5"] and "was rejected, so the dip has no placement" in rows[0]["reason"]

    # stop when the rejections pass 2 % of the points
    monkeypatch.setattr(runner, "run_job", DroopStandIn(rejected={5, 70}))
    with pytest.raises(FlowError, match="2 of 80 train samples failed"):
        lola_runs(flow, "tt", cell, cell.tables[0], 80)


def test_curve_command_and_report(built, monkeypatch, capsys):
    print("mocorr curve --family droop writes the report, CSV and JSON with the groups and their status")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    assert cli.main(["curve", "--family", "droop", "--study", str(built.path), "--build", str(built.build)]) == 0
    out = capsys.readouterr().out
    assert "fitting 0 of 24 responses" in out
    folder = built.build / "droopcurve" / "curve" / "droop"
    report = (folder / "report.md").read_text()
    with capsys.disabled():
        print("\n".join(report.splitlines()[:3]))
    assert re.search(r"^# Droop learning curve of run droopcurve-\S+$", report, re.MULTILINE)
    assert "`droop` (unseen, on the points of `spread-2`) and `droop-2` (seen, on the points of `spread`)" in report
    assert "| method | sampler | runs | points | transients | droop (unseen) | droop-2 (seen) |" in report
    rows = [line for line in report.splitlines() if re.match(r"^\| (rbf|mars)", line)]
    assert len(rows) == 4 * 2 * 2 * 3
    assert sum("(chosen)" in line for line in rows) == 4 * 2 * 3
    assert len(json.loads((folder / "curve.json").read_text())) == len(built.records)
    with (folder / "curve.csv").open() as handle:
        assert {row["status"] for row in csv.DictReader(handle)} == {"seen", "unseen"}


def record(group, status, worst, mean, held, method="rbf", chosen=True, sampler="latin-hypercube", budget=72):
    return {"process": "tt", "cell": "c", "table": "t", "response": "c/Q.cell_rise", "method": method,
            "chosen": chosen, "group": group, "status": status, "sampler": sampler, "budget": budget, "points": budget,
            "transients": budget, "held": held, "failed": 0, "worst_pct": worst, "mean_pct": mean,
            "worst_ratio": worst / 5, "outside": int(worst > 5)}


def grid(groups):
    """Records of two methods, both samplers and two budgets on the given (group, status, worst, mean, held)."""
    return [record(group, status, worst * (budget / 72), mean, held, method, method == "rbf", sampler, budget)
            for method in ("rbf", "mars") for sampler in ("latin-hypercube", "lola-voronoi") for budget in (72, 80)
            for group, status, worst, mean, held in groups]


@pytest.mark.parametrize("order", [1, -1])
def test_pooling_takes_unseen_groups_only(order):
    print(f"the claims pool the unseen droop groups only, whatever their order ({order})")
    groups = [("droop", "unseen", 1.0, 0.5, 10), ("droop-3", "unseen", 3.0, 1.0, 30),
              ("droop-2", "seen", 40.0, 20.0, 12)][::order]
    pooled, unseen, seen = pool_unseen(grid(groups))
    first = next(row for row in pooled if row["sampler"] == "latin-hypercube" and row["budget"] == 72
                 and row["method"] == "rbf")
    print(f"  pooled worst {first['worst_pct']:.2f} %, mean {first['mean_pct']:.3f} %, {first['held']} points")
    assert sorted(unseen) == ["droop", "droop-3"] and seen == ["droop-2"]
    assert first["worst_pct"] == pytest.approx(3.0) and first["held"] == 40
    assert first["mean_pct"] == pytest.approx((0.5 * 10 + 1.0 * 30) / 40)
    assert len(pooled) == 2 * 2 * 2

    # refuse records without an unseen group
    with pytest.raises(CurveError, match="no unseen droop group"):
        pool_unseen(grid([("droop-2", "seen", 1.0, 0.5, 10)]))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(3), "no figure for"),
    (lambda rows: rows[0].pop("worst_pct"), "lacks worst_pct"),
    (lambda rows: rows[0].update(worst_pct=float("nan")), "worst_pct is nan"),
    (lambda rows: rows[0].update(worst_pct="1.2"), "worst_pct is '1.2'"),
    (lambda rows: rows[0].update(held=0), "no judging point"),
    (lambda rows: rows[0].update(held=2.5), "held is 2.5"),
    (lambda rows: rows[0].update(status="maybe"), "status 'maybe'"),
    (lambda rows: rows[0].update(status="seen"), "both seen and unseen"),
    (lambda rows: rows[0].update(sampler="grid"), "sampler 'grid'"),
    (lambda rows: rows[0].update(chosen=False), "0 chosen methods"),
    (lambda rows: rows.append(dict(rows[0])), "recorded twice"),
])
def test_garbled_records_fail(change, message):
    print(f"a missing or garbled record fails: {message}")
    rows = grid([("droop", "unseen", 1.0, 0.5, 10), ("droop-2", "seen", 2.0, 1.0, 12)])
    check_records(rows)
    change(rows)
    with pytest.raises(CurveError, match=re.escape(message)):
        check_records(rows)
    with pytest.raises(CurveError):
        curve_report(rows, "run", SimpleNamespace(name="s", droop_groups={}))


def test_missing_group_fails(built, monkeypatch):
    print("a droop group without accepted samples in the build stops the curve with its name")
    rows, failures = droop.read_droop_results(built.flow, "tt", TABLE)
    kept = [row for row in rows if row["group"] != "droop-2"]
    monkeypatch.setattr(droop, "read_droop_results", lambda flow, process, table: (kept, failures))
    table = built.cells[0].tables[0]
    with pytest.raises(CurveError, match="droop group droop-2 has no accepted samples"):
        judging_groups(built.flow, "tt", table)

    # a row that lacks a response is refused as well
    garbled = copy.deepcopy(rows)
    del garbled[-1]["CLK-Q.cell_rise"]
    monkeypatch.setattr(droop, "read_droop_results", lambda flow, process, table: (garbled, failures))
    with pytest.raises(CurveError, match="lacks a number"):
        judging_groups(built.flow, "tt", table)


@pytest.mark.parametrize("budgets, message", [
    ([80], "at least 2 budgets"),
    ([31, 80], "at least 32"),
    ([72, 80, 72], "listed twice"),
    ([71, 80], "smaller than LOLA-Voronoi's first design of 72 points"),
])
def test_bad_budgets(budgets, message):
    print(f"budgets {budgets} are refused")
    with pytest.raises(CurveError, match=message):
        check_budgets(budgets, 72)
    assert check_budgets([88, 72], 72) == [72, 88]


def test_study_stage_on_the_droop_curve(built, monkeypatch, capsys):
    print("the study stage runs on the droop curve alone and gives the claims at D = 6")
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    reports = built.build / "reports"
    assert cli.main(["study", "--study", str(built.path), "--build", str(built.build), "--reports",
                     str(reports)]) == 0
    out = capsys.readouterr().out
    report = next(reports.glob("study-droopcurve-*.md")).read_text()
    claim = next(line for line in report.splitlines() if "(Observation 6)" in line)
    with capsys.disabled():
        print(f"  {claim[:400]}")
    assert "not measured at D = 4" not in report and "not built yet" not in report
    assert re.search(r"latin-hypercube, D = 6: least worst error by rbf \d, mars \d of 4 responses; worst error of "
                     r"MARS over the better of Kriging and RBF: mars median \d+\.\d\d \(from \d+\.\d\d to \d+\.\d\d\)"
                     r"; D = 4 is not measured in this run\.", claim)
    assert "lola-voronoi, D = 6:" in claim and "pooled over the unseen droop group `droop`." in claim
    assert "(Observation 2, on the droop family at D = 6)" in report
    assert "(Observation 1, on the droop family at D = 6)" in report
    assert "unseen droop group `droop` (12 points), pooled" in report
    assert "The seen droop group `droop-2` served a decision and is left out of the claims" in report

    # find every method under both samplers at every budget
    figure = r"\d+\.\d\d\*? \(\d+\.\d\d\)"
    for method in METHODS:
        for sampler in ("latin-hypercube", "lola-voronoi"):
            assert re.search(rf"^\| {method} \| {sampler} \| {figure} \| {figure} \| {figure} \|$", report, re.MULTILINE)
            assert f"droop family, unseen droop groups pooled, relative error at the full budget, {method}, " \
                   f"{sampler}" in out
    folder = built.build / "droopcurve" / "study"
    for name in ("droop-histogram.png", "droop-learning-worst.png", "droop-learning-mean.png"):
        assert (folder / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    # pool the unseen group alone in the study's CSV
    with (folder / "droop-curve.csv").open() as handle:
        pooled = list(csv.DictReader(handle))
    assert {row["groups"] for row in pooled} == {"droop"} and len(pooled) == 4 * 2 * 2 * 3
    unseen = {(row["response"], row["method"], row["sampler"], row["budget"]): row["worst_pct"]
              for row in built.records if row["group"] == "droop"}
    for row in pooled:
        assert math.isclose(float(row["worst_pct"]), unseen[(row["response"], row["method"], row["sampler"],
                                                             int(row["budget"]))], rel_tol=1e-12)


def claim_rows(response, worst, budgets=(72, 80)):
    """Records of both samplers whose worst error at every budget is the method's figure."""
    return [{"response": response, "method": method, "sampler": sampler, "budget": budget, "worst_pct": value,
             "mean_pct": value / 4, "chosen": method == "rbf"}
            for sampler in ("latin-hypercube", "lola-voronoi") for budget in budgets for method, value in worst.items()]


@pytest.mark.parametrize("droop_worst, wins, ratio", [
    ({"kriging": 2.0, "rbf": 4.0, "mars": 1.0}, "kriging 0, rbf 0, mars 1", "0.50"),
    ({"kriging": 4.0, "rbf": 2.0, "mars": 3.0}, "kriging 0, rbf 1, mars 0", "1.50"),
])
def test_high_dimension_claim_beside_low(droop_worst, wins, ratio):
    print(f"the claim at D = 6 gives the wins and MARS over the better of Kriging and RBF beside D = 4: {wins}")
    methods = ["kriging", "rbf", "mars"]
    quiet = claim_rows("c/A-Y.cell_rise", {"kriging": 1.0, "rbf": 2.0, "mars": 3.0}, (100, 200))
    study = DroopStudy(claim_rows("c/CLK-Q.cell_rise", droop_worst), [], {}, ["c/CLK-Q.cell_rise"], [72, 80],
                       ["droop"], ["droop-2"], ["t at tt"])
    lines = claims_lines(quiet, ["c/A-Y.cell_rise"], methods, study)
    claim = next(line for line in lines if "(Observation 6)" in line)
    print(f"  {claim}")
    assert "full budget of 80 runs, pooled over the unseen droop group `droop`." in claim
    for sampler in ("latin-hypercube", "lola-voronoi"):
        assert (f"{sampler}, D = 6: least worst error by {wins} of 1 responses; worst error of MARS over the better "
                f"of Kriging and RBF: mars median {ratio} (from {ratio} to {ratio}), against mars median 3.00 (from "
                f"3.00 to 3.00) at D = 4 (the rows of Observation 4)") in claim
    assert sum("(Observation 4)" in line for line in lines) == 2
    assert sum("on the droop family at D = 6)" in line for line in lines) == 2


def test_study_without_a_droop_curve(tmp_path, monkeypatch, capsys):
    print("a study without [droop] curve leaves the study stage as it was")
    path = write_study(tmp_path, curve="")
    flow = make_flow(path, tmp_path / "build", say=lambda text: None)
    cells = flow.catalogue()
    assert curve_applies(flow.study, cells) is None
    with pytest.raises(ClaimsError, match="no table of the selected cells is designed by both samplers"):
        study_stage(flow, cells, tmp_path / "reports")

    # keep the claim's line that says D = 6 is not measured
    rows = [{"response": "c/A-Y.cell_rise", "method": "rbf", "sampler": sampler, "budget": budget,
             "worst_pct": 4.0 - budget / 100, "mean_pct": 1.0, "chosen": True}
            for sampler in ("latin-hypercube", "lola-voronoi") for budget in (100, 200)]
    claims = "\n".join(claims_lines(rows, ["c/A-Y.cell_rise"], ["rbf"]))
    assert "(Observation 6) | not measured at D = 4." in claims and "D = 6" not in claims

    # refuse the droop curve
    monkeypatch.setattr(runner, "run_job", DroopStandIn())
    assert cli.main(["curve", "--family", "droop", "--study", str(path), "--build", str(tmp_path / "build")]) == 2
    assert "sets no [droop] curve" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    (["--family", "droop", "--axis", "edges"], "quiet family's curve only"),
    (["--family", "droop", "--kinds", "clock_arc"], "quiet family's curve only"),
    ([], "needs --budgets"),
])
def test_curve_options_refused(tmp_path, options, message, capsys):
    print(f"mocorr curve {' '.join(options)} is refused: {message}")
    with pytest.raises(SystemExit) as stop:
        cli.main(["curve", "--study", str(write_study(tmp_path)), *options])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
