# Study folders, fit reuse and the written list, on a stand-in simulator

import csv
import json
import re
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mocorr import cli, runner
from mocorr.stages.fit import fit_key, reusable
from mocorr.transforms import DEFAULT_MENU
from support import stand_in, stand_in_study

FIRST = stand_in_study("first", 30, 10)
SECOND = stand_in_study("second", 30, 10)


def build_study(tmp_path, text, *stages):
    name = re.search(r'name = "(\w+)"', text)[1]
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    for stage in stages or ("run",):
        assert cli.main([stage, "--study", str(path), "--build", str(tmp_path / "build")]) == 0
    return path


@pytest.fixture
def simulated(monkeypatch):
    monkeypatch.setattr(runner, "run_batch", stand_in)


def test_two_studies_keep_their_libraries(tmp_path, simulated, capsys):
    build_study(tmp_path, FIRST)
    first = tmp_path / "build" / "first" / "lib" / "typ_1p20V_25C.lib"
    kept = first.read_text()
    capsys.readouterr()
    build_study(tmp_path, SECOND)
    out = capsys.readouterr().out
    with capsys.disabled():
        print("checking a second study builds beside the first and leaves its library alone")
    second = tmp_path / "build" / "second" / "lib" / "typ_1p20V_25C.lib"
    assert first.read_text() == kept
    assert 'study first' in kept and 'study second' in second.read_text()

    # both share the cache and draw the same points, so the second study runs nothing new
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["cache", "first", "second"]
    assert re.search(r"every stage of run second-\S+ done in [\d.]+ s, 0 new ngspice runs", out)

    # each written list names its own study, library and run
    for name in ("first", "second"):
        record = json.loads((tmp_path / "build" / name / "lib" / "written.json").read_text())
        entry = record["libraries"]["typ_1p20V_25C"]
        print(f"  {name}: {entry['library']} of run {entry['run']} by the {entry['written_by']}")
        assert record["study"] == name and entry["run"].startswith(f"{name}-")
        assert entry["cells"] == ["sg13g2_nand2_1"] and entry["written_by"] == "write stage"


def test_closing_summary_names_outputs(tmp_path, simulated, capsys):
    build_study(tmp_path, FIRST)
    out = capsys.readouterr().out
    tail = out[out.index("mocorr: every stage of run"):]
    with capsys.disabled():
        print("checking the run ends naming its report, histograms and library")
        print("\n".join(f"  {line}" for line in tail.splitlines()))
    folder = tmp_path / "build" / "first"
    assert f"accuracy report: {folder / 'evaluate' / 'report.md'}" in tail
    assert f"histograms: {folder / 'evaluate' / 'histogram.png'}" in tail
    assert f"library: {folder / 'lib' / 'typ_1p20V_25C.lib'} (write stage, run first-" in tail


def fit_log(tmp_path, capsys):
    capsys.readouterr()
    build_study(tmp_path, FIRST, "fit")
    return capsys.readouterr().out


def test_unchanged_run_refits_nothing(tmp_path, simulated, capsys):
    build_study(tmp_path, FIRST)
    out = fit_log(tmp_path, capsys)
    with capsys.disabled():
        print("checking a second fit of unchanged rows reuses every response")
    assert "fitting 0 of 8 responses" in out and "8 reused" in out
    assert out.count("reused, training rows, methods, menu and fitting code unchanged") == 8


@pytest.mark.parametrize("column, refitted", [
    ("slew_ps", ["A-Y.cell_fall", "A-Y.cell_rise", "A-Y.fall_transition", "A-Y.rise_transition"]),
    ("A-Y.cell_rise", ["A-Y.cell_rise"])])
def test_changed_row_refits_its_table(tmp_path, simulated, capsys, column, refitted):
    build_study(tmp_path, FIRST)

    # change one value of the first training row of the A table
    path = next((tmp_path / "build" / "first" / "results").rglob("sg13g2_nand2_1.comb_arc.A.csv"))
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    first = next(row for row in rows if row["group"] == "train")
    first[column] = f"{float(first[column]) * 1.001:.9g}"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    out = fit_log(tmp_path, capsys)
    fitted = sorted(line.split(": chose")[0].split()[-1] for line in out.splitlines() if ": chose " in line)
    with capsys.disabled():
        print(f"checking a changed {column} refits {', '.join(fitted)} alone")
    assert fitted == refitted
    assert out.count("reused, training rows, methods, menu and fitting code unchanged") == 8 - len(refitted)

    # the library of the old fit no longer stands until it is written again
    listed = tmp_path / "pending"
    listed.write_text("# open items\n")
    study = ["--study", str(tmp_path / "first.toml"), "--build", str(tmp_path / "build")]
    assert cli.main(["accuracy", *study, "--pending", str(listed)]) == 1
    assert "typ_1p20V_25C.lib was written from fits that have changed since" in capsys.readouterr().out
    assert cli.main(["evaluate", *study]) == 0 and cli.main(["write", *study]) == 0
    assert cli.main(["accuracy", *study, "--pending", str(listed)]) == 0


def test_fit_key_follows_every_input():
    print("checking the fit key changes with rows, methods, seed, menu and kind, and only with them")
    X = np.arange(12.0).reshape(3, 4)
    y = np.array([1.0, 2.0, 3.0])
    base = fit_key(X, y, ["rbf"], 11, DEFAULT_MENU, "delay")
    assert fit_key(X.copy(), y.copy(), ["rbf"], 11, dict(DEFAULT_MENU), "delay") == base
    other_row = X.copy()
    other_row[1, 2] += 1e-9
    menu = {**DEFAULT_MENU, "load_shift_ff": [0]}
    changed = [fit_key(other_row, y, ["rbf"], 11, DEFAULT_MENU, "delay"),
               fit_key(X, y[::-1].copy(), ["rbf"], 11, DEFAULT_MENU, "delay"),
               fit_key(X, y, ["rbf", "kriging"], 11, DEFAULT_MENU, "delay"),
               fit_key(X, y, ["kriging", "rbf"], 11, DEFAULT_MENU, "delay"),
               fit_key(X, y, ["rbf"], 12, DEFAULT_MENU, "delay"),
               fit_key(X, y, ["rbf"], 11, menu, "delay"),
               fit_key(X, y, ["rbf"], 11, DEFAULT_MENU, "slew")]
    assert base not in changed and len(set(changed)) == len(changed)


def test_fit_key_refuses_mismatched_rows():
    print("checking rows and responses of different lengths are refused")
    with pytest.raises(Exception, match="do not match"):
        fit_key(np.zeros((3, 4)), np.zeros(2), ["rbf"], 11, DEFAULT_MENU, "delay")


@pytest.mark.parametrize("damage", ["no choice", "garbled choice", "other key", "missing model"])
def test_damaged_fit_is_not_reused(tmp_path, damage):
    print(f"checking a fit with {damage} is fitted again")
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "A-Y.cell_rise.rbf.joblib").write_text("model")
    choice = {"winner": "rbf", "fit_key": "abc"}
    (folder / "A-Y.cell_rise.choice.json").write_text(json.dumps(choice))
    assert reusable(folder, "A-Y.cell_rise", ["rbf"], "abc")
    if damage == "no choice":
        (folder / "A-Y.cell_rise.choice.json").unlink()
    elif damage == "garbled choice":
        (folder / "A-Y.cell_rise.choice.json").write_text('{"winner": ')
    elif damage == "missing model":
        (folder / "A-Y.cell_rise.rbf.joblib").unlink()
    assert not reusable(folder, "A-Y.cell_rise", ["rbf"], "other" if damage == "other key" else "abc")


# A study with a flip-flop that passes and a NAND whose B input misses

TWO_CELLS = FIRST.replace('name = "first"', 'name = "mixed"').replace(
    'cells = ["sg13g2_nand2_1"]', 'cells = ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]')


def rippled(job, samples, folder, kit, fail=False):
    """The stand-in, with the clock arc answered for both outputs and a ripple on the B input's fall delay."""
    if job.kind == "clock_arc":
        accepted = {}
        for output in ("Q", "Q_N"):
            fields = {**job.fields, "input": job.fields["clock"], "output": output}
            values, _ = stand_in(replace(job, fields=fields), samples, folder, kit)
            for index, responses in values.items():
                accepted.setdefault(index, {}).update(responses)
        return accepted, []
    accepted, failures = stand_in(job, samples, folder, kit, fail)
    if job.kind == "comb_arc" and job.fields["input"] == "B":
        for sample in samples:
            ripple = 1.0 + 0.3 * np.sin(sample.params["load"] * 1e15)
            accepted[sample.index]["B-Y.cell_fall"] *= ripple
    return accepted, failures


def test_header_names_left_out_cells(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "run_batch", rippled)
    build_study(tmp_path, TWO_CELLS)
    out = capsys.readouterr().out
    path = tmp_path / "build" / "mixed" / "lib" / "typ_1p20V_25C.lib"
    text = path.read_text()
    library = parse_liberty(text)
    comment = str(library["comment"])
    with capsys.disabled():
        print("checking the written header names the run, the kit and the left-out NAND with its figure")
        print(f"  comment {comment}")
        print("\n".join(f"  {line}" for line in out.splitlines() if "left out" in line))

    # run, study and kit in the comment attribute, the left-out cell with its figure in the block
    record = json.loads((tmp_path / "build" / "mixed" / "lib" / "written.json").read_text())
    entry = record["libraries"]["typ_1p20V_25C"]
    assert entry["run"] in comment and "study mixed" in comment and "ihp-sg13g2" in comment
    assert re.search(r"stdcell Liberty revision \S+", comment)
    assert str(library["revision"]).strip('"') == entry["run"]
    assert re.fullmatch(r'"?\d{4}-\d{2}-\d{2}"?', str(library["date"]))
    block = text[:text.index("*/")]
    left = [line for line in block.splitlines() if "left out: sg13g2_nand2_1" in line]
    assert len(left) == 1
    assert re.search(r"B-Y (miss|fail) \(B-Y\.cell_fall (miss|fail) \d+\.\d+ % \(\d+\.\d+ ps\)", left[0])
    assert "A-Y" not in left[0]
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["sg13g2_dfrbp_1"]
    assert entry["left_out"]["sg13g2_nand2_1"] in left[0]
    assert " arc not built yet, so not written: sg13g2_dfrbp_1 RESET_B-Q (clear)" in block.splitlines()

    # the write log names the same arc and response
    assert f"typ_1p20V_25C: sg13g2_nand2_1 left out: {entry['left_out']['sg13g2_nand2_1']}" in out


def test_dropped_condition_is_removed(tmp_path, simulated, capsys):
    path = build_study(tmp_path, FIRST)
    study = ["--study", str(path), "--build", str(tmp_path / "build")]
    assert cli.main(["liberty", *study, "--vdd", "1.55", "--temp", "-20"]) == 0

    # rename the study's condition and run it again
    path.write_text(FIRST.replace('name = "typ_1p20V_25C"', 'name = "cool"'))
    capsys.readouterr()
    assert cli.main(["run", *study]) == 0
    out = capsys.readouterr().out
    lib = tmp_path / "build" / "first" / "lib"
    names = sorted(item.name for item in lib.iterdir())
    with capsys.disabled():
        print(f"checking a dropped condition's library goes and a requested one stays: {', '.join(names)}")
    assert "removed typ_1p20V_25C.lib: the study no longer writes that condition" in out
    assert names == ["cool.lib", "cool.md", "tt_1p55V_m20C.lib", "tt_1p55V_m20C.md", "written.json"]
    libraries = json.loads((lib / "written.json").read_text())["libraries"]
    assert {name: entry["written_by"] for name, entry in libraries.items()} == {
        "cool": "write stage", "tt_1p55V_m20C": "mocorr liberty"}
    assert f"library: {lib / 'tt_1p55V_m20C.lib'} (mocorr liberty, run first-" in out


@pytest.mark.parametrize("old", ['{"typ_1p20V_25C": ["sg13g2_nand2_1"]}', '{"libraries": {'])
def test_writer_renews_an_unreadable_list(tmp_path, simulated, capsys, old):
    path = build_study(tmp_path, FIRST)
    study = ["--study", str(path), "--build", str(tmp_path / "build")]
    listed = tmp_path / "build" / "first" / "lib" / "written.json"
    listed.write_text(old)
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")

    # the accuracy check can't judge the list, while the write stage starts it anew
    capsys.readouterr()
    assert cli.main(["accuracy", *study, "--pending", str(pending)]) == 2
    assert "written.json" in capsys.readouterr().err
    assert cli.main(["write", *study]) == 0
    out = capsys.readouterr().out
    with capsys.disabled():
        print(f"checking the write stage renews the list {old}")
        print("\n".join(f"  {line.strip()}" for line in out.splitlines() if "new written list" in line))
    assert "starting a new written list" in out
    assert json.loads(listed.read_text())["libraries"]["typ_1p20V_25C"]["written_by"] == "write stage"
    assert cli.main(["accuracy", *study, "--pending", str(pending)]) == 0
