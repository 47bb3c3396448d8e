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

# Run the fit stage of a stand-in study once as it is and once after one changed line of each module
# named, with the package found first on sys.path; the key reads the sources at each fit
DRIVER = """\
import sys
from pathlib import Path
import mocorr
from mocorr import cli, runner
from support import stand_in
runner.run_batch = stand_in
study, build, *modules = sys.argv[1:]
fit = ["fit", "--study", study, "--build", build]
print("== unchanged", flush=True)
if cli.main(fit):
    sys.exit(1)
for name in modules:
    path = Path(mocorr.__file__).parent / name
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    lines[0] = lines[0].rstrip("\\n") + " (changed)\\n"
    path.write_text("".join(lines))
    print(f"== {name}", flush=True)
    status = cli.main(fit)
    path.write_text(text)
    if status:
        sys.exit(1)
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


def test_fit_key_covers_the_menu_search():
    print("checking that the full and the subset menu search give other fit keys")
    X, y = np.arange(12.0).reshape(6, 2), np.arange(6.0)
    keys = {mode: fit_stage.fit_key(X, y, ["kriging"], 1, {}, "delay",
                                    {"search": {"mode": mode, "points": 250, "carried": 3}})
            for mode in ("subset", "full")}
    assert keys["subset"] != keys["full"]


def test_fit_key_refuses_a_missing_module(tmp_path):
    print("checking a copy that lacks a fitting module can't give a key")
    copy = tmp_path / "mocorr"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "mars.py").unlink()
    with pytest.raises(FileNotFoundError):
        fit_stage.fit_key(np.ones((3, 2)), np.ones(3), ["rbf"], 1, {}, "delay", package=copy)


def fit_in_copy(root, study, build, modules):
    """Run the copy's fit stage unchanged and after a changed line of each module; the output of each run."""
    done = subprocess.run([sys.executable, "-c", DRIVER, str(study), str(build), *modules],
                          cwd=root, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": f"{root}:{TESTS}",
                                         "HOME": str(root), **pdk_environment()},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    parts = done.stdout.split("== ")[1:]
    return {part.split("\n", 1)[0]: part for part in parts}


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

    # an unchanged copy reuses every fit, and one changed line of each fitting module refits all eight
    runs = fit_in_copy(root, study, build, list(fit_stage.FIT_SOURCES))
    assert list(runs) == ["unchanged", *fit_stage.FIT_SOURCES]
    for name, out in runs.items():
        print(f"  {name}: " + next(line for line in out.splitlines() if "fitting took" in line).strip())
    assert "fitting 0 of 8 responses" in runs["unchanged"]
    for name in fit_stage.FIT_SOURCES:
        assert "fitting 8 of 8 responses" in runs[name] and "reused, training rows" not in runs[name], name
