# Defaults of the command line

from pathlib import Path

import pytest

from mocorr import claims, cli
from support import stand_in_study

COMMANDS = cli.STAGES + ("run", "accuracy", "signoff-compare", "liberty", "curve")


def say(capsys, text):
    with capsys.disabled():
        print(text)


def help_text(capsys, command):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    return " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("command", COMMANDS)
def test_study_help_names_the_default(capsys, command):
    say(capsys, f"checking that mocorr {command} --help names the default study")
    text = help_text(capsys, command)
    assert "--study STUDY shipped study name or a TOML path (default: daily)" in text


@pytest.mark.parametrize("command", ["study", "run"])
def test_reports_help_names_the_build_folder(capsys, command):
    say(capsys, f"checking that mocorr {command} --help names the default report folder")
    assert "(default: BUILD/STUDY/reports)" in help_text(capsys, command)


@pytest.mark.parametrize("options, expected", [
    ([], "daily"),
    (["--study", "ci"], "ci"),
])
def test_liberty_loads_the_default_study(monkeypatch, capsys, options, expected):
    say(capsys, f"checking that mocorr liberty {' '.join(options) or 'without --study'} loads {expected}")
    loaded = []

    # stop at the study, so that nothing is built
    def load(name):
        loaded.append(name)
        raise ValueError(f"stand-in load of {name}")

    monkeypatch.setattr(cli, "load", load)
    assert cli.main(["liberty", "--vdd", "1.2", "--temp", "25", *options]) == 2
    assert loaded == [expected]
    assert capsys.readouterr().err == f"mocorr: error: stand-in load of {expected}\n"


@pytest.fixture
def study_stage(tmp_path, monkeypatch):
    """Run the study stage alone with a stand-in that records the report folder it was given."""
    study = tmp_path / "defaults.toml"
    study.write_text(stand_in_study("defaults", 30, 10))
    build = tmp_path / "build"
    given = []

    def record(flow, cells, reports):
        given.append(Path(reports))
        return Path(reports) / f"study-{flow.identity}.md"

    monkeypatch.setattr(claims, "study_stage", record)

    def run(*options):
        code = cli.main(["study", "--study", str(study), "--build", str(build), *options])
        return code, given

    return run, build


def test_report_goes_under_the_build_folder(study_stage, capsys):
    say(capsys, "checking that the study report goes under BUILD/STUDY/reports without --reports")
    run, build = study_stage
    code, given = run()
    out = capsys.readouterr().out
    assert code == 0
    assert given == [build / "defaults" / "reports"]
    assert f"study report: {build / 'defaults' / 'reports' / 'study-defaults-'}" in out


def test_reports_names_another_folder(study_stage, tmp_path):
    print("checking that --reports names the folder of the study report")
    run, build = study_stage
    code, given = run("--reports", str(tmp_path / "elsewhere"))
    assert code == 0
    assert given == [tmp_path / "elsewhere"]


def test_reports_without_a_folder_fails(study_stage, capsys):
    say(capsys, "checking that --reports without a folder fails")
    run, build = study_stage
    with pytest.raises(SystemExit) as stop:
        run("--reports")
    assert stop.value.code == 2
    assert "--reports: expected one argument" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("nostudy", "no shipped study named 'nostudy'"),
    ("missing.toml", "missing.toml does not exist"),
])
def test_unknown_study_fails(capsys, tmp_path, name, message):
    say(capsys, f"checking that the study {name} fails with one error line")
    code = cli.main(["study", "--study", str(tmp_path / name) if name.endswith(".toml") else name,
                     "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith("mocorr: error: ") and error.count("\n") == 1 and message in error
    assert not (tmp_path / "build").exists()
