# Packaging of mocorr

import fnmatch
import shutil
import subprocess
import sys
import tomllib
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shipped_files():
    """Files under mocorr/ that a wheel must hold, by package."""
    shipped = {}
    for path in sorted((ROOT / "mocorr").rglob("*")):
        if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc":
            package = ".".join(path.parent.relative_to(ROOT).parts)
            shipped.setdefault(package, []).append(path)
    return shipped


def test_every_folder_is_declared():
    print("checking pyproject.toml declares every folder of mocorr and its data files")
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    shipped = shipped_files()
    assert {"mocorr", "mocorr.decks", "mocorr.stages", "mocorr.studies"} <= set(shipped)
    for package, paths in shipped.items():
        assert package in setuptools["packages"], f"{package} is not in the packages of pyproject.toml"
        patterns = setuptools.get("package-data", {}).get(package, [])
        for path in paths:
            if path.suffix != ".py":
                assert any(fnmatch.fnmatch(path.name, pattern) for pattern in patterns), \
                    f"{path.relative_to(ROOT)} matches no package-data pattern of {package}"


def test_wheel_holds_studies_and_decks(tmp_path):
    # fail when the venv's setuptools cannot build a wheel, rather than skip
    found = subprocess.run([sys.executable, "-c", "import setuptools.command.bdist_wheel, setuptools; "
                            "print(setuptools.__version__)"], capture_output=True, text=True)
    assert found.returncode == 0, (f"the venv at {sys.prefix} has no setuptools that builds wheels; "
                                   f"install the test extra: pip install -e '.[test]'\n{found.stderr}")
    print(f"building a wheel with setuptools {found.stdout.strip()} from a copy of the sources")

    # copy the sources, so that the build leaves nothing in the project
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "mocorr", source / "mocorr", ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))

    # build without isolation, from the venv's own setuptools
    build = subprocess.run([sys.executable, "-m", "pip", "wheel", str(source), "--no-build-isolation",
                            "--no-deps", "-w", str(tmp_path / "wheel")],
                           capture_output=True, text=True)
    output = build.stdout + build.stderr
    assert build.returncode == 0, output
    warnings = [line for line in output.splitlines() if "warning" in line.lower()]
    assert warnings == [], "\n".join(warnings)

    # compare the wheel with the shipped files
    wheels = list((tmp_path / "wheel").glob("mocorr-*.whl"))
    assert len(wheels) == 1, wheels
    names = set(zipfile.ZipFile(wheels[0]).namelist())
    expected = [path.relative_to(ROOT).as_posix() for paths in shipped_files().values() for path in paths]
    studies = [name for name in expected if fnmatch.fnmatch(name, "mocorr/studies/*.toml")]
    decks = [name for name in expected if fnmatch.fnmatch(name, "mocorr/decks/*.sp")]
    print(f"  {wheels[0].name}: {len(studies)} studies, {len(decks)} decks, {len(expected)} files in all")
    assert studies and decks
    assert sorted(set(expected) - names) == []
