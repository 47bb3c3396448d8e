# Study stage: runs saved, method wins and the learning-curve figures

import csv
import math

import numpy as np
import pytest

from mocorr import cli, runner
from mocorr.claims import (ClaimsError, check_records, curve_png, least_method, method_claims, runs_saved,
                           runs_to_reach)
from mocorr.space import Transform
from support import stand_in, stand_in_study

BUDGETS = [100, 200, 400]


def test_runs_to_reach_in_the_last_interval():
    print("checking the log-linear interpolation off the budgets, in the last interval")
    # error 8, 4, 2 % halves with each doubling, so error = 800 / runs and 3 % is reached at 800 / 3 runs
    runs, kind = runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 3.0)
    assert kind == "interpolated"
    assert runs == pytest.approx(800 / 3, rel=1e-12)

    # in the first interval, with an uneven curve: 10 % at 100 runs and 2.5 % at 200 runs give
    # error = 10 * (runs / 100) ** -2, so 5 % is reached at 100 * sqrt(2) runs
    runs, kind = runs_to_reach(BUDGETS, [10.0, 2.5, 2.0], 5.0)
    assert runs == pytest.approx(100 * math.sqrt(2), rel=1e-12)


def test_runs_to_reach_at_the_limits():
    print("checking a target at a budget, just past the last budget and before the first")
    assert runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 4.0) == (pytest.approx(200.0), "interpolated")
    assert runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 2.0) == (pytest.approx(400.0), "interpolated")
    assert runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 1.999) == (None, "beyond")
    assert runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 8.0) == (100.0, "at most")
    assert runs_to_reach(BUDGETS, [8.0, 4.0, 2.0], 7.999)[1] == "interpolated"


def test_runs_to_reach_first_crossing_of_a_bumpy_curve():
    print("checking a curve that rises again is read at its first crossing")
    runs, _ = runs_to_reach(BUDGETS, [6.0, 3.0, 4.0], 3.5)
    assert 100 < runs < 200


@pytest.mark.parametrize("budgets, errors, target, message", [
    ([100, 200, 400], [8.0, 0.0, 2.0], 3.0, "positive and finite"),
    ([100, 200, 400], [8.0, np.nan, 2.0], 3.0, "positive and finite"),
    ([100, 200, 400], [8.0, 4.0, 2.0], -1.0, "positive and finite"),
    ([100, 100, 400], [8.0, 4.0, 2.0], 3.0, "must rise"),
    ([100, 200], [8.0, 4.0, 2.0], 3.0, "one error each"),
    ([100], [8.0], 3.0, "two or more budgets"),
])
def test_runs_to_reach_refuses_garbled_curves(budgets, errors, target, message):
    print(f"checking {budgets} {errors} at {target} fails")
    with pytest.raises(ClaimsError, match=message):
        runs_to_reach(budgets, errors, target)


def test_runs_saved_in_both_orders():
    print("checking the saving has the sign of the better sampler, whichever it is")
    # LOLA-Voronoi ends at 1 %, the Latin hypercube at 2 %; LOLA-Voronoi reaches 2 % at 200 of 400 runs
    share, kind, text = runs_saved(BUDGETS, [8.0, 4.0, 2.0], [4.0, 2.0, 1.0])
    print(f"  {text}")
    assert share == pytest.approx(0.5)
    assert "lola-voronoi reaches latin-hypercube's 2.00 %" in text
    share, kind, text = runs_saved(BUDGETS, [4.0, 2.0, 1.0], [8.0, 4.0, 2.0])
    assert share == pytest.approx(-0.5)
    assert text.startswith("latin-hypercube reaches lola-voronoi's 2.00 %")
    assert runs_saved(BUDGETS, [4.0, 2.0, 1.0], [5.0, 3.0, 1.0])[:2] == (0.0, "equal")


def test_runs_saved_bound_when_the_first_budget_reaches():
    print("checking a saving is a bound when the better sampler is there at its first budget")
    share, kind, text = runs_saved(BUDGETS, [8.0, 4.0, 3.0], [2.5, 2.0, 1.0])
    assert kind == "at most" and share == pytest.approx(0.75)
    assert "at least 75 % fewer" in text


def test_least_method_in_both_orders():
    print("checking the least error wins in either order, and the earlier method on a tie")
    assert least_method({"kriging": 1.2, "rbf": 3.4}, ["kriging", "rbf"]) == "kriging"
    assert least_method({"kriging": 3.4, "rbf": 1.2}, ["kriging", "rbf"]) == "rbf"
    assert least_method({"kriging": 3.4, "rbf": 1.2}, ["rbf", "kriging"]) == "rbf"
    assert least_method({"kriging": 2.0, "rbf": 2.0}, ["rbf", "kriging"]) == "rbf"
    with pytest.raises(ClaimsError, match="no error for mars"):
        least_method({"kriging": 2.0}, ["kriging", "mars"])


def rows(response="cell/A-Y.cell_rise", methods=("kriging", "rbf", "mars", "hybrid"), worst=None):
    worst = worst or {"kriging": 1.0, "rbf": 2.0, "mars": 3.0, "hybrid": 0.5}
    found = []
    for sampler in ("latin-hypercube", "lola-voronoi"):
        for budget in BUDGETS:
            for method in methods:
                found.append({"response": response, "method": method, "sampler": sampler, "budget": budget,
                              "worst_pct": worst[method] * 400 / budget, "mean_pct": worst[method] * 100 / budget,
                              "chosen": method == "kriging"})
    return found


def test_method_claims_ratios():
    print("checking the wins and the ratios of MARS and the hybrid to the best of the others")
    wins, mars, hybrid = method_claims(rows(), ["cell/A-Y.cell_rise"], ["kriging", "rbf", "mars", "hybrid"],
                                       "latin-hypercube")
    assert wins == {"kriging": 0, "rbf": 0, "mars": 0, "hybrid": 1}
    assert mars["mars"] == [pytest.approx(3.0)]
    assert hybrid == [pytest.approx(0.5)]


def test_check_records_refuses_a_hole():
    print("checking a missing method, sampler or budget stops the figures")
    records = rows()
    check_records(records, [("cell/A-Y.cell_rise", "clock_arc")], ["kriging", "rbf", "mars", "hybrid"],
                  lambda kind: BUDGETS)
    for drop in ({"method": "mars"}, {"sampler": "lola-voronoi"}, {"budget": 200}):
        kept = [row for row in records if not all(row[key] == value for key, value in drop.items())]
        with pytest.raises(ClaimsError, match="no figure for"):
            check_records(kept, [("cell/A-Y.cell_rise", "clock_arc")], ["kriging", "rbf", "mars", "hybrid"],
                          lambda kind: BUDGETS)


def test_curve_png(tmp_path):
    print("checking the learning-curve figure is written")
    path = curve_png(rows() + rows("cell/A-Y.cell_fall"), ["cell/A-Y.cell_rise", "cell/A-Y.cell_fall"],
                     ["kriging", "rbf", "mars", "hybrid"], "worst_pct", tmp_path / "curve.png", "worst")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def bent(job, samples, folder, kit):
    """The stand-in simulator with a bend along the load axis, so that no method is exact."""
    accepted, failures = stand_in(job, samples, folder, kit)
    space = Transform().space()
    for sample in samples:
        if sample.index not in accepted or job.kind == "pin_cap":
            continue
        unit = space.to_unit([[sample.params["ramp"] * 0.6e12, sample.params["load"] * 1e15,
                               sample.params["vdd"], sample.temp]])[0]
        factor = 1.0 + 0.3 * max(0.0, unit[1] - 0.6) + 0.05 * unit[0] * unit[2]
        accepted[sample.index] = {key: value * factor for key, value in accepted[sample.index].items()}
    return accepted, failures


# The stand-in study with every method, both samplers on the A table and lower budgets; TOML lets the
# tables follow its conditions
STUDY = stand_in_study("claims", 40, 12).replace('methods = ["rbf"]', 'methods = ["kriging", "rbf", "mars", '
                                                                        '"mars-friedman", "hybrid"]') + """
[mars]
pairs = 3

[sampling]
adaptive_tables = ["sg13g2_nand2_1.comb_arc.A"]
initial = 16
batch = 8

[curve]
budgets = { comb_arc = [40, 52] }
"""


def test_study_stage_on_stand_in(tmp_path, monkeypatch, capsys):
    study = tmp_path / "claims.toml"
    study.write_text(STUDY)
    build, reports = tmp_path / "build", tmp_path / "reports"
    monkeypatch.setattr(runner, "run_batch", bent)
    with capsys.disabled():
        print("running every stage with both samplers and five methods on the stand-in simulator")
    assert cli.main(["run", "--study", str(study), "--build", str(build), "--reports", str(reports)]) == 0
    output = capsys.readouterr().out

    # check the adaptive design has the full budget in run order
    with (build / "claims" / "results" / "tt" / "sg13g2_nand2_1.comb_arc.A.lola-voronoi.csv").open() as handle:
        design = list(csv.DictReader(handle))
    assert [int(row["index"]) for row in design] == list(range(64))
    assert {row["round"] for row in design} == {"0", "1", "2", "3", "4"}
    assert "sg13g2_nand2_1.comb_arc.A lola-voronoi: round 4" in output

    # check the report covers every method under both samplers at three budgets
    report = next(reports.glob("study-claims-*.md")).read_text()
    with capsys.disabled():
        print("\n".join(line for line in report.splitlines() if line.startswith("| adaptive")))
    for method in ("kriging", "rbf", "mars", "mars-friedman", "hybrid"):
        for sampler in ("latin-hypercube", "lola-voronoi"):
            assert f"| {method} | {sampler} |" in report
    assert "| sg13g2_nand2_1/A-Y.cell_rise | sampler | 40 runs | 52 runs | 64 runs |" in report
    for name in ("learning-worst.png", "learning-mean.png", "histogram.png", "curve.csv"):
        assert (build / "claims" / "study" / name).is_file()

    # check the evaluate stage judged both samplers and drew every panel
    errors = (build / "claims" / "evaluate" / "errors.csv").read_text()
    assert ",hybrid,lola-voronoi,spread," in errors and ",mars-friedman,latin-hypercube,spread," in errors
    assert "held-out relative error, mars, lola-voronoi" in output

    # a second run reuses every fit and runs no ngspice
    assert cli.main(["run", "--study", str(study), "--build", str(build), "--reports", str(reports)]) == 0
    again = capsys.readouterr().out
    assert " 0 new ngspice runs" in again and "fitting 0 of" in again
