# Liberty at a requested condition, on a stand-in simulator

import json

import pytest

from mocorr import cli, runner
from support import stand_in, stand_in_study

STUDY = stand_in_study("request", 30, 10, 2)


@pytest.fixture
def built(tmp_path, monkeypatch):
    study = tmp_path / "request.toml"
    study.write_text(STUDY)
    build = tmp_path / "build"
    monkeypatch.setattr(runner, "run_batch", stand_in)
    print("building the stand-in study")
    assert cli.main(["run", "--study", str(study), "--build", str(build)]) == 0
    return study, build


def request(study, build, *options):
    return cli.main(["liberty", "--study", str(study), "--build", str(build), *options])


def test_written_at_requested_condition(built, capsys):
    study, build = built
    capsys.readouterr()
    assert request(study, build, "--vdd", "1.55", "--temp", "-20") == 0
    out = capsys.readouterr().out
    with capsys.disabled():
        print("checking a library at 1.55 V and -20 C from the existing fit")
        print("\n".join(f"  {line}" for line in out.splitlines() if "runs" in line or "wrote" in line))
    library = build / "request" / "lib" / "tt_1p55V_m20C.lib"
    report = (build / "request" / "lib" / "tt_1p55V_m20C.md").read_text()
    text = library.read_text()
    assert "voltage : 1.55;" in text and "temperature : -20;" in text and "cell (sg13g2_nand2_1)" in text

    # two tables of twelve condition points and two pins of two states each were new
    assert "28 new ngspice runs" in out
    assert "condition:tt_1p55V_m20C pass" in report and "extrapolation" not in report
    assert "A-Y" in report and "B-Y" in report

    # a second request runs nothing new
    assert request(study, build, "--vdd", "1.55", "--temp", "-20") == 0
    assert "0 new ngspice runs" in capsys.readouterr().out


@pytest.mark.parametrize("temp", ["-45", "130"])
def test_extrapolated_temperature_is_marked(built, capsys, temp):
    study, build = built
    assert request(study, build, "--vdd", "1.0", "--temp", temp, "--name", "edge") == 0
    with capsys.disabled():
        print(f"checking a library at {temp} C is marked as an extrapolation")
    text = (build / "request" / "lib" / "edge.lib").read_text()
    report = (build / "request" / "lib" / "edge.md").read_text()
    assert "lies outside the characterised range of -40 C to 125 C" in text
    assert "This library is an extrapolation" in report

    # every arc row says that its measured word claims nothing
    rows = [line for line in report.splitlines() if line.count(" | ") == 3 and "judged" not in line]
    arcs = [line for line in rows if line.startswith(("| sg13g2_nand2_1 | A-Y |", "| sg13g2_nand2_1 | B-Y |"))]
    print("\n".join(f"  {line}" for line in arcs))
    assert len(arcs) == 2
    assert all(" | pass (extrapolated, not claimed) | " in line for line in arcs)
    assert "| cell | arc | measured word, no accuracy claimed | worst at this condition |" in report


@pytest.mark.parametrize("options, message", [
    (["--vdd", "1.66", "--temp", "25"], "supply 1.66 V lies outside the written range 0.8 to 1.65 V"),
    (["--vdd", "0.79", "--temp", "25"], "supply 0.79 V lies outside the written range"),
    (["--vdd", "1.2", "--temp", "135.5"], "outside the training box"),
    (["--vdd", "1.2", "--temp", "25", "--kit", "nokit"], "kit 'nokit' is not supported"),
    (["--vdd", "1.2", "--temp", "25", "--process", "ss"], "which the study does not characterise"),
    (["--vdd", "1.3", "--temp", "25", "--name", "typ_1p20V_25C"], "choose another --name"),
])
def test_bad_request_writes_nothing(built, capsys, options, message):
    study, build = built
    before = sorted(path.name for path in (build / "request" / "lib").iterdir())
    capsys.readouterr()
    assert request(study, build, *options) == 2
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"checking {' '.join(options)} fails: {error.strip()}")
    assert message in error
    assert sorted(path.name for path in (build / "request" / "lib").iterdir()) == before


def test_failed_run_keeps_last_good_library(built, capsys, monkeypatch):
    study, build = built
    assert request(study, build, "--vdd", "1.4", "--temp", "60", "--name", "warm") == 0
    library, report = build / "request" / "lib" / "warm.lib", build / "request" / "lib" / "warm.md"
    kept = library.read_text(), report.read_text()

    # fail every new sample, at a supply whose points the cache lacks
    monkeypatch.setattr(runner, "run_batch", lambda *arguments: stand_in(*arguments, fail=True))
    capsys.readouterr()
    assert request(study, build, "--vdd", "1.45", "--temp", "60", "--name", "warm") == 2
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"checking a failed request keeps the last good library: {error.strip()}")
    assert "no accepted samples" in error
    assert (library.read_text(), report.read_text()) == kept


def test_failed_evaluation_keeps_last_good_report(built, capsys):
    study, build = built
    report = build / "request" / "evaluate" / "report.md"
    kept = report.read_text()
    verdicts = json.loads((build / "request" / "evaluate" / "verdicts.json").read_text())

    # remove one model, so that the next evaluation fails part way
    next((build / "request" / "models").rglob("A-Y.cell_rise.rbf.joblib")).unlink()
    capsys.readouterr()
    assert cli.main(["evaluate", "--study", str(study), "--build", str(build)]) == 2
    error = capsys.readouterr().err
    with capsys.disabled():
        print("checking a failed evaluation keeps the last good report and verdicts")
    assert "no surrogate model file at " in error and error.rstrip().endswith("A-Y.cell_rise.rbf.joblib")
    assert report.read_text() == kept
    assert json.loads((build / "request" / "evaluate" / "verdicts.json").read_text()) == verdicts


def test_write_refuses_an_unjudged_condition(built, capsys, tmp_path):
    study, build = built
    other = tmp_path / "other.toml"
    other.write_text(STUDY.replace("vdd = 1.2\ntemp = 25", "vdd = 0.95\ntemp = 70"))
    old = (build / "request" / "lib" / "typ_1p20V_25C.lib").read_text()
    capsys.readouterr()
    assert cli.main(["write", "--study", str(other), "--build", str(build)]) == 2
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"checking the write stage refuses a condition it did not judge: {error.strip()[:120]}")
    assert "was not judged by the evaluate stage" in error
    assert (build / "request" / "lib" / "typ_1p20V_25C.lib").read_text() == old
