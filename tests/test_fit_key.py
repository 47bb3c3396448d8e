# Fit key over the fitting code and the Python version

import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import mocorr
from mocorr.stages import fit as fit_stage
from support import stand_in_study

PACKAGE = Path(mocorr.__file__).resolve().parent
TESTS = Path(__file__).resolve().parent

# Run the fit stage of a stand-in study with the package found first on sys.path
DRIVER = """\
import sys
from mocorr import cli, runner
from support import stand_in
runner.run_batch = stand_in
sys.exit(cli.main(sys.argv[1:]))
"""


def package_imports(start):
    """Modules of the package that a module imports, directly or through others, as paths under it."""
    seen, todo = set(), [start]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        path = PACKAGE / name
        for node in ast.walk(ast.parse(path.read_text())):
            if not isinstance(node, ast.ImportFrom) or node.level == 0:
                continue
            base = path.parent
            for _ in range(node.level - 1):
                base = base.parent
            targets = [node.module] if node.module else [alias.name for alias in node.names]
            for target in targets:
                found = base.joinpath(*target.split(".")).with_suffix(".py")
                if found.is_file():
                    todo.append(found.relative_to(PACKAGE).as_posix())
    return seen


def test_fit_sources_cover_the_fitting_code():
    print("checking the fit key reads fit_response's module and every module that fit_with_menu imports")
    fitting = package_imports("transforms.py") | {"stages/fit.py"}
    print(f"  fitting modules: {', '.join(sorted(fitting))}")
    assert set(fit_stage.FIT_SOURCES) == fitting


def test_fit_key_covers_the_python_version(monkeypatch):
    print("checking another Python version gives another fit key")
    X, y = np.arange(12.0).reshape(6, 2), np.arange(6.0)
    before = fit_stage.fit_key(X, y, ["rbf"], 1, {}, "delay")
    monkeypatch.setattr(fit_stage.platform, "python_version", lambda: "3.99.0")
    assert fit_stage.fit_key(X, y, ["rbf"], 1, {}, "delay") != before


def test_fit_key_refuses_a_missing_module(tmp_path):
    print("checking a copy that lacks a fitting module can't give a key")
    copy = tmp_path / "mocorr"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "mars.py").unlink()
    with pytest.raises(FileNotFoundError):
        fit_stage.fit_key(np.ones((3, 2)), np.ones(3), ["rbf"], 1, {}, "delay", package=copy)


def fit_in_copy(root, study, build):
    """Run the fit stage of the copy on the stand-in study; return its output."""
    done = subprocess.run([sys.executable, "-c", DRIVER, "fit", "--study", str(study), "--build", str(build)],
                          cwd=root, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": f"{root}:{TESTS}",
                                         "HOME": str(root), **pdk_environment()},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def pdk_environment():
    return {key: os.environ[key] for key in ("PDK_ROOT", "PDK") if key in os.environ}


def test_changed_line_of_each_fitting_module_refits(tmp_path, monkeypatch):
    from mocorr import cli, runner
    from support import stand_in

    # build a stand-in study with this package, then copy the package beside it
    study = tmp_path / "key.toml"
    study.write_text(stand_in_study("key", 24, 6))
    build = tmp_path / "build"
    monkeypatch.setattr(runner, "run_batch", stand_in)
    print("building the stand-in study once")
    assert cli.main(["run", "--study", str(study), "--build", str(build)]) == 0
    root = tmp_path / "copy"
    shutil.copytree(PACKAGE, root / "mocorr", ignore=shutil.ignore_patterns("__pycache__"))

    # an unchanged copy reuses every fit
    out = fit_in_copy(root, study, build)
    print("  unchanged copy: " + next(line for line in out.splitlines() if "fitting took" in line).strip())
    assert "fitting 0 of 8 responses" in out

    # change one line of each fitting module in turn and see all eight responses fitted again
    for name in fit_stage.FIT_SOURCES:
        path = root / "mocorr" / name
        text = path.read_text()
        lines = text.splitlines(keepends=True)
        lines[0] = lines[0].rstrip("\n") + " (changed)\n"
        path.write_text("".join(lines))
        out = fit_in_copy(root, study, build)
        print(f"  {name} changed: " + next(line for line in out.splitlines() if "fitting took" in line).strip())
        assert "fitting 8 of 8 responses" in out and "reused, training rows" not in out
        path.write_text(text)

    # the restored copy fits again, because the last fits came from a changed module
    assert "fitting 8 of 8 responses" in fit_in_copy(root, study, build)
