# Learning curves of training budgets

import pytest

from mocorr import cli, runner
from mocorr.curve import CurveError, check_budgets, curve_report, write_curve
from support import stand_in, stand_in_study

STUDY = stand_in_study("curve", 24, 8)


@pytest.mark.parametrize("budgets, message", [
    ([100, 200], "at least three budgets"),
    ([100, 200, 200], "listed twice"),
    ([100, 0, 300], "positive whole numbers"),
    ([100, 200.5, 300], "positive whole numbers"),
])
def test_bad_budgets(budgets, message):
    print(f"checking budgets {budgets} fail")
    with pytest.raises(CurveError, match=message):
        check_budgets(budgets)


def test_budgets_sorted():
    print("budgets are taken smallest first")
    assert check_budgets([600, 200, 400]) == [200, 400, 600]


def record(points, group, worst_pct, ratio):
    return {"response": "cell/A-Y.cell_rise", "points": points, "method": "kriging", "chosen": True,
            "group": group, "worst_pct": worst_pct, "mean_pct": worst_pct / 4, "worst_ratio": ratio,
            "verdict": "pass" if ratio <= 1 else "miss", "transform": "log(load + 2 fF)", "seconds": 12.0}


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

    # a curve needs the study's held-out groups, which the run above simulated
    assert cli.main(["curve", "--study", str(study), "--build", str(build), "--budgets", "12", "18", "24"]) == 0
    report = (build / "curve" / "curve" / "report.md").read_text()
    with capsys.disabled():
        print("checking a learning curve of three budgets on the stand-in simulator")
    rows = [line for line in report.splitlines() if line.startswith("| sg13g2_nand2_1/")]
    assert len(rows) == 3 * 8
    assert {line.split(" | ")[1] for line in rows} == {"36", "42", "48"}
    assert "| spread | condition:typ_1p20V_25C |" in report
