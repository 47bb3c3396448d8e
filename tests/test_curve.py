# Learning curves of training budgets

import pytest

from mocorr import cli, runner
from mocorr.curve import CurveError, check_budgets, curve_report, write_curve
from support import stand_in, stand_in_study

STUDY = stand_in_study("curve", 24, 8)


@pytest.mark.parametrize("budgets, message", [
    ([100, 200], "at least 3 budgets"),
    ([100, 200, 200], "listed twice"),
    ([100, 0, 300], "whole numbers of at least 1"),
    ([100, 200.5, 300], "whole numbers of at least 1"),
])
def test_bad_budgets(budgets, message):
    print(f"checking budgets {budgets} fail")
    with pytest.raises(CurveError, match=message):
        check_budgets(budgets)


def test_budgets_sorted():
    print("budgets are taken smallest first")
    assert check_budgets([600, 200, 400]) == [200, 400, 600]


def record(points, group, worst_pct, ratio, status="unseen"):
    return {"response": "cell/A-Y.cell_rise", "points": points, "method": "kriging", "chosen": True,
            "group": group, "status": status, "worst_pct": worst_pct, "mean_pct": worst_pct / 4,
            "worst_ratio": ratio, "verdict": "pass" if ratio <= 1 else "miss", "transform": "log(load + 2 fF)",
            "seconds": 12.0}


def test_report_marks_misses_and_gaps():
    print("the report marks a figure past the write bound and a group a budget lacks")
    records = [record(280, "spread", 4.0, 1.14), record(280, "condition:cool", 1.0, 0.3),
               record(480, "spread", 3.4, 0.97)]
    lines = curve_report(records, "curve-20260102-000000", "curve").splitlines()
    for line in lines[-2:]:
        print(f"  {line}")
    assert lines[-2] == ("| cell/A-Y.cell_rise | 280 | kriging | log(load + 2 fF) | 4.00 %* (1.00 %) | "
                         "1.00 % (0.25 %) | 12 |")
    assert lines[-1] == "| cell/A-Y.cell_rise | 480 | kriging | log(load + 2 fF) | 3.40 % (0.85 %) | - | 12 |"


@pytest.mark.parametrize("spread, condition", [("seen", "unseen"), ("unseen", "seen")])
def test_report_marks_seen_groups(spread, condition):
    print(f"the report heads spread as {spread} and the condition group as {condition}")
    records = [record(280, "spread", 4.0, 1.14, spread), record(280, "condition:cool", 1.0, 0.3, condition),
               record(480, "spread", 3.4, 0.97, spread)]
    lines = curve_report(records, "curve-20260102-000000", "curve").splitlines()
    header = next(line for line in lines if line.startswith("| response |"))
    print(f"  {header}")
    assert header == (f"| response | points | method | transform | spread ({spread}) | condition:cool ({condition}) | "
                      f"fit s |")
    assert "only the groups marked unseen are held out" in lines[2]


@pytest.mark.parametrize("change, message", [
    ("missing", "status None is not seen or unseen"),
    ("garbled", "status 'held' is not seen or unseen"),
    ("both", "group spread is both seen and unseen"),
])
def test_report_refuses_a_missing_or_garbled_status(change, message):
    print(f"checking a learning-curve record with a {change} status fails")
    records = [record(280, "spread", 4.0, 1.14), record(480, "spread", 3.4, 0.97)]
    if change == "missing":
        del records[1]["status"]
    elif change == "garbled":
        records[1]["status"] = "held"
    else:
        records[1]["status"] = "seen"
    with pytest.raises(CurveError, match=message):
        curve_report(records, "curve-20260102-000000", "curve")


def test_empty_curve_fails(tmp_path):
    print("checking an empty learning curve is not written")
    with pytest.raises(CurveError, match="no learning-curve records"):
        write_curve([], tmp_path, "curve-20260102-000000", "curve")


def test_curve_on_stand_in(tmp_path, monkeypatch, capsys):
    study = tmp_path / "curve.toml"
    study.write_text(STUDY)
    build = tmp_path / "build"
    monkeypatch.setattr(runner, "run_batch", stand_in)
    assert cli.main(["run", "--study", str(study), "--build", str(build)]) == 0

    # a curve needs the study's judging groups, which the run above simulated
    assert cli.main(["curve", "--study", str(study), "--build", str(build), "--budgets", "12", "18", "24"]) == 0
    report = (build / "curve" / "curve" / "report.md").read_text()
    with capsys.disabled():
        print("checking a learning curve of three budgets on the stand-in simulator")
    rows = [line for line in report.splitlines() if line.startswith("| sg13g2_nand2_1/")]
    assert len(rows) == 3 * 8
    assert {line.split(" | ")[1] for line in rows} == {"36", "42", "48"}
    assert "| spread (unseen) | corner (unseen) | condition:typ_1p20V_25C (unseen) |" in report


def test_edge_curve_on_stand_in(tmp_path, monkeypatch, capsys):
    study = tmp_path / "curve.toml"
    study.write_text(STUDY)
    build = tmp_path / "build"
    monkeypatch.setattr(runner, "run_batch", stand_in)
    assert cli.main(["run", "--study", str(study), "--build", str(build)]) == 0

    # vary the corner-line points beside the study's 24 hypercube points, 16 box corners and 8 face points
    assert cli.main(["curve", "--study", str(study), "--build", str(build), "--axis", "edges",
                     "--budgets", "0", "8", "16"]) == 0
    report = (build / "curve" / "curve" / "report.md").read_text()
    with capsys.disabled():
        print("checking a learning curve of three corner-line counts on the stand-in simulator")
    rows = [line for line in report.splitlines() if line.startswith("| sg13g2_nand2_1/")]
    assert len(rows) == 3 * 8
    assert {line.split(" | ")[1] for line in rows} == {"48", "56", "64"}
    assert "the budgets vary the corner-line points" in report


@pytest.mark.parametrize("axis, budgets, message", [
    ("edges", ["4", "6", "8"], "come in fours"),
    ("edges", ["-4", "4", "8"], "whole numbers of at least 0"),
    ("faces", ["4", "8", "12"], "invalid choice"),
])
def test_bad_edge_curve(tmp_path, axis, budgets, message, capsys):
    print(f"checking a curve on axis {axis} with budgets {budgets} fails before any run")
    study = tmp_path / "curve.toml"
    study.write_text(STUDY)
    if axis == "faces":
        with pytest.raises(SystemExit):
            cli.main(["curve", "--study", str(study), "--axis", axis, "--budgets", *budgets])
        assert message in capsys.readouterr().err
        return
    assert cli.main(["curve", "--study", str(study), "--build", str(tmp_path / "build"), "--axis", axis,
                     "--budgets", *budgets]) != 0
    assert message in capsys.readouterr().err


def test_records_of_two_axes_are_refused():
    print("checking a report refuses records that mix the two curve axes")
    records = [dict(record(280, "spread", 4.0, 1.14), axis="train"), dict(record(296, "spread", 3.4, 0.97),
                                                                           axis="edges")]
    with pytest.raises(CurveError, match="not one of"):
        curve_report(records, "curve-20260102-000000", "curve")
