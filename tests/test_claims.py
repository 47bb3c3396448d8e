# Study stage: runs saved, method wins and the learning-curve figures

import csv
import json
import math
import re

import numpy as np
import pytest

from mocorr import cli, runner
from mocorr.claims import (ClaimsError, check_records, claims_lines, curve_png, fit_seconds, hybrid_weights,
                           least_method, method_claims, needs_text, read_choice, recorded_seconds, recorded_weights,
                           runs_saved, runs_to_reach, savings_lines, seconds_lines, share_text, weights_lines)
from support import bent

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


def curve_rows(response, latin, adaptive):
    """Records of one response whose chosen method, kriging, follows the given curves."""
    found = []
    for sampler, curve in (("latin-hypercube", latin), ("lola-voronoi", adaptive)):
        for budget, worst in zip(BUDGETS, curve):
            found.append({"response": response, "method": "kriging", "sampler": sampler, "budget": budget,
                          "worst_pct": worst, "mean_pct": worst / 4, "chosen": True})
    return found


def test_bound_and_interpolated_savings_in_the_report():
    print("checking the medians count the bounds and the response table marks the bound")
    # cell/A-Y.cell_rise: LOLA-Voronoi reaches 2 % between 200 runs (2.5 %) and 400 runs (1 %)
    # cell/A-Y.cell_fall: LOLA-Voronoi is below 3 % at its first budget, a bound of 75 %
    records = curve_rows("cell/A-Y.cell_rise", [8.0, 4.0, 2.0], [4.0, 2.5, 1.0]) + \
        curve_rows("cell/A-Y.cell_fall", [8.0, 4.0, 3.0], [2.5, 2.0, 1.0])
    responses = ["cell/A-Y.cell_fall", "cell/A-Y.cell_rise"]
    interpolated = 1 - 200 * 2 ** (math.log(2.5 / 2) / math.log(2.5)) / 400
    expected = (f"median {round((interpolated * 100 + 75) / 2)} % (from {round(interpolated * 100)} % to 75 %), "
                f"1 of 2 is a bound reached within the lowest budget")
    print(f"  expecting {expected}")

    lines = savings_lines(records, responses, ["kriging"])
    print("\n".join(lines))
    assert any(line.startswith("| cell/A-Y.cell_fall |") and "| at least 75 % fewer |" in line for line in lines)
    assert any(line.startswith("| cell/A-Y.cell_rise |") and f"| {round(interpolated * 100)} % fewer |" in line
               for line in lines)
    assert f"| kriging | {expected} | 2 of 2 |" in lines
    claims = "\n".join(claims_lines(records, responses, ["kriging"]))
    assert f"is {expected}. LOLA-Voronoi is better on 2 of 2." in claims


def test_bounds_in_both_orders():
    print("checking a bound reads the same way whichever sampler is better")
    assert needs_text(0.75, "at most") == "at least 75 % fewer"
    assert needs_text(-0.75, "at most") == "at least 75 % more"
    assert needs_text(0.16, "interpolated") == "16 % fewer"
    assert needs_text(-0.16, "interpolated") == "16 % more"
    assert needs_text(0.0, "equal") == "as many"

    # the Latin hypercube reaches the bound here
    records = curve_rows("cell/A-Y.cell_rise", [2.5, 2.0, 1.0], [8.0, 4.0, 3.0]) + \
        curve_rows("cell/A-Y.cell_fall", [2.5, 2.0, 1.0], [8.0, 4.0, 3.0])
    lines = savings_lines(records, ["cell/A-Y.cell_fall", "cell/A-Y.cell_rise"], ["kriging"])
    assert "| kriging | median -75 % (from -75 % to -75 %), 2 of 2 are bounds reached within the lowest budget | " \
           "0 of 2 |" in lines
    assert share_text([(0.5, "interpolated"), (0.0, "equal")]) == \
        "median 25 % (from 0 % to 50 %), 0 of 2 are bounds reached within the lowest budget"
    assert share_text([]) == "-"


def test_claims_cover_high_dimension_and_equal_runs():
    print("checking the claims table has the high-dimension row and the error at equal runs in both orders")
    records = curve_rows("cell/A-Y.cell_rise", [8.0, 4.0, 2.0], [4.0, 2.0, 1.0]) + \
        curve_rows("cell/A-Y.cell_fall", [4.0, 2.0, 1.0], [8.0, 4.0, 2.0])
    claims = "\n".join(claims_lines(records, ["cell/A-Y.cell_fall", "cell/A-Y.cell_rise"], ["kriging"]))
    assert "| \"MARS, in general, outperforms RBF and KG in high-d problems\" (Observation 6) | not measured at " \
           "D = 4." in claims
    assert "scope:study-claims" in claims and "(slew, load, supply and temperature)" in claims
    assert "lower than the Latin hypercube's by median -25 % (from -100 % to 50 %, negative: higher). It is lower " \
           "on 1 of 2." in claims


def choice_record(weights=None, seconds=None):
    weights = weights or {"kriging": 0.7, "rbf": 0.2, "mars": 0.1}
    seconds = seconds or {}
    methods = {}
    for method in ("kriging", "rbf", "mars", "hybrid"):
        search, refit = seconds.get(method, (2.0, 0.5))
        methods[method] = {"search_s": search, "refit_s": refit}
    methods["hybrid"]["weights"] = weights
    return {"winner": "kriging", "methods": methods}


def test_read_choice_refuses_a_missing_or_garbled_record(tmp_path):
    print("checking a missing or garbled choice.json stops the stage with its name")
    path = tmp_path / "A-Y.cell_rise.choice.json"
    with pytest.raises(ClaimsError, match="no fit record .*A-Y.cell_rise.choice.json"):
        read_choice(path)
    for garbled in ("{\"winner\": \"kriging\", \"meth", "[1, 2]", json.dumps({"winner": "kriging"}),
                    json.dumps({"winner": "kriging", "methods": [1]})):
        path.write_text(garbled)
        with pytest.raises(ClaimsError, match="A-Y.cell_rise.choice.json"):
            read_choice(path)
    path.write_text(json.dumps(choice_record()))
    assert read_choice(path)["winner"] == "kriging"


@pytest.mark.parametrize("weights, message", [
    (None, "not recorded"),
    ({"kriging": 0.7, "rbf": 0.3}, "not recorded"),
    ({"kriging": 0.7, "rbf": 0.2, "mars": 0.1, "mars-friedman": 0.0}, "not recorded"),
    ({"kriging": float("nan"), "rbf": 0.2, "mars": 0.1}, "weight of kriging is missing or not a finite number"),
    ({"kriging": "0.7", "rbf": 0.2, "mars": 0.1}, "weight of kriging is missing or not a finite number"),
    ({"kriging": True, "rbf": 0.0, "mars": 0.0}, "weight of kriging is missing or not a finite number"),
    ({"kriging": 1.0 + 1e-9, "rbf": 0.0, "mars": 0.0}, "outside 0 to 1"),
    ({"kriging": 1.0, "rbf": -1e-9, "mars": 0.0}, "outside 0 to 1"),
    ({"kriging": 0.5, "rbf": 0.25, "mars": 0.25 + 2e-6}, "sum to"),
    ({"kriging": 0.5, "rbf": 0.25, "mars": 0.25 - 2e-6}, "sum to"),
])
def test_recorded_weights_refuse_a_missing_or_garbled_figure(weights, message):
    print(f"checking hybrid weights {weights} fail")
    choice = choice_record()
    if weights is None:
        del choice["methods"]["hybrid"]["weights"]
    else:
        choice["methods"]["hybrid"]["weights"] = weights
    with pytest.raises(ClaimsError, match=f"fit.json: .*{message}"):
        recorded_weights("fit.json", choice)


def test_recorded_weights_at_the_limits():
    print("checking weights at 0 and 1 and a sum just inside its rounding pass")
    assert recorded_weights("fit.json", choice_record({"kriging": 1.0, "rbf": 0.0, "mars": 0.0}))["kriging"] == 1.0
    found = recorded_weights("fit.json", choice_record({"kriging": 0.5, "rbf": 0.25, "mars": 0.25 + 5e-7}))
    assert found["mars"] == pytest.approx(0.25 + 5e-7)
    choice = choice_record()
    del choice["methods"]["hybrid"]
    with pytest.raises(ClaimsError, match="fit.json: no fit record of hybrid"):
        recorded_weights("fit.json", choice)


@pytest.mark.parametrize("entry, message", [
    ({"refit_s": 0.5}, "search_s of rbf is missing"),
    ({"search_s": 2.0, "refit_s": None}, "refit_s of rbf is missing"),
    ({"search_s": "2.0", "refit_s": 0.5}, "search_s of rbf is missing or not a finite number"),
    ({"search_s": float("inf"), "refit_s": 0.5}, "search_s of rbf is missing or not a finite number"),
    ({"search_s": 2.0, "refit_s": -0.001}, "refit_s of rbf is negative"),
    ([2.0, 0.5], "no fit record of rbf"),
])
def test_recorded_seconds_refuse_a_missing_or_garbled_figure(entry, message):
    print(f"checking fit seconds {entry} fail")
    choice = choice_record()
    choice["methods"]["rbf"] = entry
    with pytest.raises(ClaimsError, match=f"fit.json: {message}"):
        recorded_seconds("fit.json", choice, "rbf")


def test_recorded_seconds_at_zero():
    print("checking a recorded zero is a figure, and the seconds add up")
    assert recorded_seconds("fit.json", choice_record(seconds={"rbf": (0.0, 0.0)}), "rbf") == 0.0
    assert recorded_seconds("fit.json", choice_record(seconds={"rbf": (2.25, 0.5)}), "rbf") == 2.75


@pytest.mark.parametrize("order", [1, -1])
def test_weights_and_seconds_in_both_orders(order):
    print(f"checking the median, least and largest do not depend on the order of the fits ({order})")
    kriging = [0.9, 0.2, 0.5][::order]
    fits = [(f"{number}.choice.json", "table.A", True,
             choice_record({"kriging": weight, "rbf": 1.0 - weight, "mars": 0.0},
                           {"kriging": (seconds, 1.0)}))
            for number, (weight, seconds) in enumerate(zip(kriging, [3.0, 9.0, 1.0][::order]))]

    # a lower budget counts for the weights, not for the seconds
    fits.append(("low.choice.json", "table.A", False,
                 choice_record({"kriging": 0.6, "rbf": 0.4, "mars": 0.0}, {"kriging": (99.0, 0.0)})))
    weights = hybrid_weights(fits)
    lines = weights_lines(weights)
    print("\n".join(lines))
    assert "over the 4 hybrid fits" in lines[2]
    assert "| kriging | 0.55 | 0.20 |" in lines and "| rbf | 0.45 | 0.10 |" in lines
    assert "| mars | 0.00 | 0.00 |" in lines

    seconds = fit_seconds(fits, ["kriging", "rbf", "mars", "hybrid"])
    lines = seconds_lines(seconds, ["kriging", "rbf", "mars", "hybrid"])
    print("\n".join(lines))
    assert "| method | table.A (3 fits) |" in lines
    assert "| kriging | 4.0 / 10.0 s |" in lines and "| hybrid | 2.5 / 2.5 s |" in lines
    assert "| all methods | 11.5 / 17.5 s |" in lines

    # a missing figure stops the stage with its file
    del fits[1][3]["methods"]["mars"]["refit_s"]
    with pytest.raises(ClaimsError, match="1.choice.json: refit_s of mars is missing"):
        fit_seconds(fits, ["kriging", "rbf", "mars", "hybrid"])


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


def test_study_stage_on_stand_in(study_run, monkeypatch, capsys):
    with capsys.disabled():
        print("checking the study report and files of the shared stand-in run, spread seen")
    study, build, reports, output = study_run.study, study_run.build, study_run.reports, study_run.output
    assert study_run.status == 0

    # check the adaptive design has the full budget in run order
    with (build / "claims" / "results" / "tt" / "sg13g2_inv_1.comb_arc.A.lola-voronoi.csv").open() as handle:
        design = list(csv.DictReader(handle))
    assert [int(row["index"]) for row in design] == list(range(64))
    assert {row["round"] for row in design} == {"0", "1", "2", "3", "4"}
    assert "sg13g2_inv_1.comb_arc.A lola-voronoi: round 4" in output

    # check the report covers every method under both samplers at three budgets
    report = next(reports.glob("study-claims-*.md")).read_text()
    with capsys.disabled():
        print("\n".join(line for line in report.splitlines() if line.startswith("| adaptive")))
    for method in ("kriging", "rbf", "mars", "mars-friedman", "hybrid"):
        for sampler in ("latin-hypercube", "lola-voronoi"):
            assert f"| {method} | {sampler} |" in report
    assert "| sg13g2_inv_1/A-Y.cell_rise | sampler | 44 runs | 52 runs | 64 runs |" in report
    assert ("judged on the unseen spread group `spread-2` (12 points a table, pooled), which no fit, no adaptive "
            "step and no choice saw. The seen group `spread` served a decision and is left out of the "
            "claims.") in report
    for name in ("learning-worst.png", "learning-mean.png", "histogram.png", "curve.csv"):
        assert (build / "claims" / "study" / name).is_file()

    # recompute one saving and one least method from curve.csv
    with (build / "claims" / "study" / "curve.csv").open() as handle:
        curve = list(csv.DictReader(handle))
    assert {row["held"] for row in curve} == {"12"}
    with capsys.disabled():
        print("recomputing a saving, a least method and the kriging weights from the study's files")
        check_saving_from_curve(curve, report, "sg13g2_inv_1/A-Y.cell_rise")
        check_least_from_curve(curve, report, "sg13g2_inv_1/A-Y.cell_fall", "lola-voronoi")
        check_weights_from_records(build / "claims", report)

    # check the bounds, the high-dimension row, the weights and the fit times
    assert re.search(r"is median -?\d+ % \(from -?\d+ % to -?\d+ %\), \d of 4 (is a bound|are bounds) reached "
                     r"within the lowest budget\. LOLA-Voronoi is better on \d of 4\.", report)
    assert "| \"MARS, in general, outperforms RBF and KG in high-d problems\" (Observation 6) | not measured" in report
    assert "over the 24 hybrid fits of the run" in report
    assert "| method | sg13g2_inv_1.comb_arc.A (8 fits) |" in report
    for method in ("kriging", "rbf", "mars", "mars-friedman", "hybrid", "all methods"):
        assert re.search(rf"^\| {method} \| \d+\.\d / \d+\.\d s \|$", report, re.MULTILINE)

    # check the evaluate stage judged both samplers and drew every panel
    errors = (build / "claims" / "evaluate" / "errors.csv").read_text()
    assert ",hybrid,lola-voronoi,spread," in errors and ",mars-friedman,latin-hypercube,spread," in errors
    assert ",hybrid,lola-voronoi,spread-2," in errors
    assert "relative error on the judging groups, mars, lola-voronoi" in output

    # a second run reuses every fit and runs no ngspice
    monkeypatch.setattr(runner, "run_batch", bent)
    assert cli.main(["run", "--study", str(study), "--build", str(build), "--reports", str(reports)]) == 0
    again = capsys.readouterr().out
    assert " 0 new ngspice runs" in again and "fitting 0 of" in again


def section(report, heading):
    """Lines of one section of the report."""
    lines = report.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(heading)))
    end = next((number for number in range(start + 1, len(lines)) if lines[number].startswith("## ")), len(lines))
    return lines[start:end]


def check_saving_from_curve(curve, report, response):
    """Log-linear saving of the chosen method, worked out from the CSV rows alone."""
    chosen = {}
    for row in curve:
        if row["response"] == response and row["chosen"] == "True":
            chosen.setdefault(row["sampler"], {})[int(row["budget"])] = float(row["worst_pct"])
    budgets = sorted(chosen["latin-hypercube"])
    latin = [chosen["latin-hypercube"][budget] for budget in budgets]
    adaptive = [chosen["lola-voronoi"][budget] for budget in budgets]
    target = max(latin[-1], adaptive[-1])
    better, sign = (adaptive, 1) if adaptive[-1] < latin[-1] else (latin, -1)
    first = next(number for number, error in enumerate(better) if error <= target)
    if first == 0:
        runs = budgets[0]
    else:
        low, high = first - 1, first
        fraction = math.log(better[low] / target) / math.log(better[low] / better[high])
        runs = budgets[low] * (budgets[high] / budgets[low]) ** fraction
    saving = sign * (1 - runs / budgets[-1]) * 100
    print(f"  {response}: curves {latin} and {adaptive}, LOLA-Voronoi saves {saving:.2f} % by the CSV")

    line = next(line for line in section(report, "## Runs saved") if line.startswith(f"| {response} | "))
    printed = line.split(" | ")[3]
    print(f"  report: {printed}")
    if latin[-1] == adaptive[-1]:
        assert printed == "as many"
        return
    match = re.fullmatch(r"(at least )?(\d+) % (fewer|more)", printed)
    assert match, printed
    assert bool(match.group(1)) == (first == 0)
    assert match.group(3) == ("fewer" if saving > 0 else "more")
    assert abs(int(match.group(2)) - abs(saving)) <= 0.5


def check_least_from_curve(curve, report, response, sampler):
    """Method of least worst error at the full budget, by a plain min over the CSV rows."""
    full = max(int(row["budget"]) for row in curve if row["response"] == response)
    errors = {row["method"]: float(row["worst_pct"]) for row in curve
              if row["response"] == response and row["sampler"] == sampler and int(row["budget"]) == full}
    least = min(errors, key=errors.get)
    print(f"  {response} {sampler} at {full} runs: least {least} by the CSV, {errors}")
    line = next(line for line in section(report, "## Methods at the full budget")
                if line.startswith(f"| {response} | {sampler} | "))
    assert line.endswith(f" | {least} |"), line


def check_weights_from_records(build, report):
    """Median and least kriging weight over the hybrid fits of table A, read from their choice.json."""
    paths = sorted(build.glob("models/*/tt/sg13g2_inv_1.comb_arc.A/*.choice.json")) + \
        sorted(build.glob("study/models/*/tt/sg13g2_inv_1.comb_arc.A/*.choice.json"))
    weights = [json.loads(path.read_text())["methods"]["hybrid"]["weights"]["kriging"] for path in paths]
    print(f"  kriging weights of {len(weights)} hybrid fits: median {np.median(weights):.3f}, least {min(weights):.3f}")
    assert len(weights) == 24
    assert f"| kriging | {np.median(weights):.2f} | {min(weights):.2f} |" in report
