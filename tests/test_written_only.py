# Builds limited to the written sampler

import pytest

import mocorr.cli
import mocorr.runner
import support

STUDY = support.stand_in_study("written", 40, 12) + support.BOTH_SAMPLERS


@pytest.fixture
def study(tmp_path, monkeypatch):
    path = tmp_path / "written.toml"
    path.write_text(STUDY)
    monkeypatch.setattr(mocorr.runner, "run_batch", support.stand_in)
    return path, tmp_path / "build"


def stage(name, path, build, *extra):
    return mocorr.cli.main([name, "--study", str(path), "--build", str(build), *extra])


def test_written_only_stages(study, capsys):
    print("building the stand-in study stage by stage with --written-only")
    path, build = study
    for name in ("plan", "simulate", "fit", "evaluate", "write"):
        extra = ("--written-only",) if name in ("simulate", "fit", "evaluate") else ()
        assert stage(name, path, build, *extra) == 0
    folder = build / "written"

    # nothing of the other sampler is designed, fitted or judged
    assert not list((folder / "results").rglob("*lola-voronoi*"))
    assert not (folder / "models" / "lola-voronoi").exists()
    assert list((folder / "models" / "latin-hypercube").rglob("*.choice.json"))
    report = (folder / "evaluate" / "report.md").read_text()
    assert "| latin-hypercube |" in report and "lola-voronoi |" not in report
    assert (folder / "lib" / "typ_1p20V_25C.lib").is_file()

    # a full fit needs the other sampler's design, and says so
    capsys.readouterr()
    print("checking that fit without --written-only fails on the missing LOLA-Voronoi design")
    assert stage("fit", path, build) == 2
    assert "lola-voronoi" in capsys.readouterr().err.lower()


def test_written_only_run_skips_the_study_stage(study, capsys):
    print("checking that run --written-only builds the library and skips the study stage")
    path, build = study
    assert stage("run", path, build, "--written-only") == 0
    out = capsys.readouterr().out
    assert "study skipped, no selected table is designed by both samplers" in out
    assert (build / "written" / "lib" / "typ_1p20V_25C.lib").is_file()
    assert not (build / "written" / "study").exists()


@pytest.mark.parametrize("name", ["write", "study", "plan", "accuracy"])
def test_written_only_is_refused_where_it_means_nothing(study, name, capsys):
    print(f"checking that {name} --written-only is refused")
    path, build = study
    with pytest.raises(SystemExit) as stop:
        stage(name, path, build, "--written-only")
    assert stop.value.code == 2
    assert "--written-only" in capsys.readouterr().err
