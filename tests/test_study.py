# Study configuration checks

import re
import subprocess
from dataclasses import replace

import pytest

from mocorr import study as studymod
from mocorr.study import StudyError
from mocorr.transforms import DEFAULT_MENU

BASE = """\
name = "check"
seed = 5
processes = ["tt"]
cells = ["sg13g2_nand2_1"]
methods = ["kriging", "rbf"]
workers = 1

[quiet]
train = {train}
faces = 32
spread = {spread}

[[condition]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[condition]]
name = "edge"
process = "{process}"
vdd = {vdd}
temp = {temp}
"""


def write(tmp_path, train="20", spread="10", process="tt", vdd="1.2", temp="25", extra="", drop=None):
    text = extra + BASE.format(train=train, spread=spread, process=process, vdd=vdd, temp=temp)
    if drop:
        text = re.sub(rf"^{drop} = .*\n", "", text, count=1, flags=re.M)
    path = tmp_path / "check.toml"
    path.write_text(text)
    return path


SEQUENTIAL = ["sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"]


@pytest.mark.parametrize("name, train, faces, spread, groups, unseen, corners, cells", [
    ("ci", {"clock_arc": 200, "comb_arc": 560}, 64, 100,
     ["spread", "spread-2", "spread-3", "spread-7"], ["spread-3", "spread-7"], ["corner-2"],
     ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]),
    ("daily", {"clock_arc": 300, "comb_arc": 1000, "transparent_arc": 300, "enable_arc": 300, "gate_arc": 700},
     48, 200, ["spread", "spread-2", "spread-3", "spread-8"], ["spread-8"], ["corner", "corner-2", "corner-3"],
     ["sg13g2_dfrbp_1", "sg13g2_nand2_1"] + SEQUENTIAL),
])
def test_shipped_studies(name, train, faces, spread, groups, unseen, corners, cells):
    print(f"loading the shipped study {name}")
    loaded = studymod.load(name)
    assert loaded.name == name
    assert (loaded.train, loaded.faces, loaded.spread) == (train, faces, spread)
    assert loaded.edges == ({"clock_arc": 32, "comb_arc": 256, "enable_arc": 64, "gate_arc": 32} if name == "daily"
                            else {"clock_arc": 32, "comb_arc": 256})
    assert loaded.spread_names == groups and loaded.unseen_spread == unseen
    assert loaded.corner_names == corners and loaded.group_status(corners[-1]) == "unseen"
    assert loaded.menu == DEFAULT_MENU
    assert loaded.optimization == "random-cd"
    assert loaded.processes == ["tt"]
    assert loaded.cells == cells
    assert [condition.name for condition in loaded.conditions] == ["typ_1p20V_25C", "typ_1p13V_47C"]
    assert loaded.conditions[1].vdd == 1.13 and loaded.conditions[1].temp == 47.0
    assert not any(condition.extrapolated for condition in loaded.conditions)
    assert loaded.worker_count >= 1


def test_good_file(tmp_path):
    print("loading a study file by path")
    loaded = studymod.load(write(tmp_path))
    assert loaded.name == "check" and loaded.seed == 5 and loaded.workers == 1
    assert loaded.path == tmp_path / "check.toml"


@pytest.mark.parametrize("name", ["cache", "signoff", "my study", "../ci", "-x", "", "7"])
def test_study_name_must_name_a_folder(tmp_path, name):
    print(f"checking the study name {name!r}, which names its build folder")
    path = write(tmp_path)
    path.write_text(path.read_text().replace('name = "check"', f'name = "{name}"', 1))
    if name == "7":
        assert studymod.load(path).name == "7"
        return
    with pytest.raises(StudyError, match="because the study builds under a folder of that name"):
        studymod.load(path)


def test_unknown_name_and_missing_file(tmp_path):
    print("checking that an unknown study name and a missing file fail")
    with pytest.raises(StudyError, match="no shipped study named 'nokit'"):
        studymod.load("nokit")
    with pytest.raises(StudyError, match="does not exist"):
        studymod.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    print("checking that a garbled TOML file fails with its path")
    path = tmp_path / "check.toml"
    path.write_text('name = "check"\nseed = \n')
    with pytest.raises(StudyError, match="check.toml"):
        studymod.load(path)


def test_unknown_key(tmp_path):
    print("checking that an unknown key fails by name")
    with pytest.raises(StudyError, match=r"unknown keys \['colour'\]"):
        studymod.load(write(tmp_path, extra='colour = "blue"\n'))


@pytest.mark.parametrize("key", ["name", "seed", "processes", "cells", "methods"])
def test_missing_key(tmp_path, key):
    print(f"checking that a study without {key} fails")
    with pytest.raises(StudyError, match=f"{key} is missing"):
        studymod.load(write(tmp_path, drop=key))


def test_missing_quiet_count(tmp_path):
    print("checking that [quiet] without spread fails")
    with pytest.raises(StudyError, match=r"\[quiet\] needs \['faces', 'spread', 'train'\]"):
        studymod.load(write(tmp_path, drop="spread"))


def test_train_by_kind(tmp_path):
    print("a training count for each deck kind, and one for every table")
    loaded = studymod.load(write(tmp_path, train="{ clock_arc = 30, comb_arc = 70 }"))
    assert (loaded.train_count("clock_arc"), loaded.train_count("comb_arc")) == (30, 70)
    loaded = studymod.load(write(tmp_path, train="40"))
    assert (loaded.train_count("clock_arc"), loaded.train_count("comb_arc")) == (40, 40)
    assert loaded.spread_names == ["spread"]


def test_train_of_a_missing_kind(tmp_path):
    print("checking that a kind without a training count fails when asked for")
    loaded = studymod.load(write(tmp_path, train="{ comb_arc = 70 }"))
    with pytest.raises(StudyError, match="sets no training count for clock_arc tables"):
        loaded.train_count("clock_arc")


@pytest.mark.parametrize("train, message", [
    ("{ nokind = 30 }", r"unknown deck kinds \['nokind'\]"),
    ("{}", "unknown deck kinds"),
    ("{ comb_arc = 0 }", "positive whole numbers"),
])
def test_bad_train_table(tmp_path, train, message):
    print(f"checking that train = {train} fails")
    with pytest.raises(StudyError, match=message):
        studymod.load(write(tmp_path, train=train))


@pytest.mark.parametrize("groups, names", [(1, ["spread"]), (3, ["spread", "spread-2", "spread-3"])])
def test_spread_groups(tmp_path, groups, names):
    print(f"{groups} spread groups are named {names}")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = 32\nspread_groups = {groups}"))
    assert studymod.load(path).spread_names == names


@pytest.mark.parametrize("groups", ["0", "1.5", "true"])
def test_bad_spread_groups(tmp_path, groups):
    print(f"checking that spread_groups = {groups} fails")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = 32\nspread_groups = {groups}"))
    with pytest.raises(StudyError, match="spread_groups must be a positive whole number"):
        studymod.load(path)


def with_groups(tmp_path, groups, seen=None):
    """The check study with its own spread_groups and, when given, seen lines."""
    path = write(tmp_path)
    lines = f"faces = 32\nspread_groups = {groups}" + (f"\nseen = {seen}" if seen is not None else "")
    path.write_text(path.read_text().replace("faces = 32", lines))
    return path


@pytest.mark.parametrize("groups, names", [
    ('["spread"]', ["spread"]),
    ('["spread", "spread-2", "spread-3", "spread-7"]', ["spread", "spread-2", "spread-3", "spread-7"]),
    ('["spread-12", "spread"]', ["spread-12", "spread"]),
    ('["spread-2"]', ["spread-2"]),
])
def test_spread_group_list(tmp_path, groups, names):
    print(f"spread_groups = {groups} names {names} in study order")
    loaded = studymod.load(with_groups(tmp_path, groups))
    assert loaded.spread_names == names
    assert loaded.seen == [] and loaded.unseen_spread == names


def test_count_form_is_unchanged(tmp_path):
    print("a count of 3 and the list of the same three names give the same groups, and no group is seen")
    counted = studymod.load(with_groups(tmp_path, "3"))
    listed = studymod.load(with_groups(tmp_path, '["spread", "spread-2", "spread-3"]'))
    assert counted.spread_groups == 3
    assert counted.spread_names == listed.spread_names == ["spread", "spread-2", "spread-3"]
    assert counted.seen == [] and counted.group_status("spread") == "unseen"


@pytest.mark.parametrize("groups, message", [
    ('["spread-1"]', "spread group 'spread-1' must be spread or spread-N"),
    ('["spread-x"]', "spread group 'spread-x' must be spread or spread-N"),
    ('["sprd"]', "spread group 'sprd' must be spread or spread-N"),
    ('["spread-02"]', "spread group 'spread-02' must be spread or spread-N"),
    ('["spread-0"]', "spread group 'spread-0' must be spread or spread-N"),
    ('["spread", 2]', "spread group 2 must be spread or spread-N"),
    ('["spread", "spread-2", "spread"]', "a spread group is listed twice"),
    ("[]", "spread_groups is an empty list"),
    ('"spread"', "spread_groups must be a positive whole number or a list of group names, got 'spread'"),
    ("{ spread = 1 }", "spread_groups must be a positive whole number or a list"),
])
def test_bad_spread_group_list(tmp_path, groups, message):
    print(f"checking that spread_groups = {groups} fails with the file named")
    with pytest.raises(StudyError, match=rf"check\.toml: \[quiet\] {re.escape(message)}"):
        studymod.load(with_groups(tmp_path, groups))


def test_seen_groups(tmp_path):
    print("seen names spread and condition groups, and the others stay unseen")
    loaded = studymod.load(with_groups(tmp_path, '["spread", "spread-2", "spread-5"]',
                                       '["spread-2", "condition:edge"]'))
    assert loaded.seen == ["spread-2", "condition:edge"]
    assert loaded.unseen_spread == ["spread", "spread-5"]
    assert [loaded.group_status(name) for name in ("spread", "spread-2", "spread-5")] == ["unseen", "seen", "unseen"]
    assert loaded.group_status("condition:edge") == "seen"
    assert loaded.group_status("condition:typ_1p20V_25C") == "unseen"
    with pytest.raises(StudyError, match="study check has no judging group 'spread-3'"):
        loaded.group_status("spread-3")
    with pytest.raises(StudyError, match="no judging group 'condition:nokit'"):
        loaded.group_status("condition:nokit")


@pytest.mark.parametrize("seen, message", [
    ('["spread-3"]', r"seen names \['spread-3'\], which are not judging groups of the study"),
    ('["condition:cool"]', r"seen names \['condition:cool'\]"),
    ('["typ_1p20V_25C"]', r"seen names \['typ_1p20V_25C'\]"),
    ('["spread-2", "spread-2"]', "a group is listed twice in seen"),
    ('"spread"', "seen must be a list of names of judging groups"),
    ('["spread", 2]', "seen must be a list of names of judging groups"),
])
def test_bad_seen(tmp_path, seen, message):
    print(f"checking that seen = {seen} fails with the file named")
    with pytest.raises(StudyError, match=rf"check\.toml: \[quiet\] {message}"):
        studymod.load(with_groups(tmp_path, "2", seen))


@pytest.mark.parametrize("groups, seen, unseen", [
    ("2", '["spread"]', ["spread-2"]),
    ("2", '["spread-2"]', ["spread"]),
    ('["spread", "spread-4"]', '["spread-4", "condition:edge"]', ["spread"]),
])
def test_one_unseen_spread_group_is_enough(tmp_path, groups, seen, unseen):
    print(f"spread_groups = {groups} with seen = {seen} keeps {unseen} unseen and loads")
    assert studymod.load(with_groups(tmp_path, groups, seen)).unseen_spread == unseen


@pytest.mark.parametrize("groups, seen, remedy", [
    ("2", '["spread", "spread-2"]', "spread-3"),
    ("2", '["spread-2", "spread", "condition:edge"]', "spread-3"),
    ("1", '["spread"]', "spread-2"),
    ('["spread-7", "spread"]', '["spread", "spread-7"]', "spread-8"),
])
def test_every_spread_group_seen_fails(tmp_path, groups, seen, remedy):
    print(f"checking that spread_groups = {groups} with seen = {seen} fails and names {remedy} as the remedy")
    with pytest.raises(StudyError, match=rf"check\.toml: \[quiet\] every spread group is seen; at least one spread "
                                         rf"group must stay unseen, so add a new group with a seed of its own, "
                                         rf"such as {remedy}"):
        studymod.load(with_groups(tmp_path, groups, seen))


def test_shipped_seen_groups():
    print("checking the ci study's seen groups leave spread-3 and spread-7 unseen, and daily's spread-8")
    ci = studymod.load("ci")
    assert ci.seen == ["spread", "spread-2", "condition:typ_1p20V_25C", "condition:typ_1p13V_47C"]
    assert ci.unseen_spread == ["spread-3", "spread-7"]
    assert [ci.group_status(name) for name in ci.spread_names] == ["seen", "seen", "unseen", "unseen"]
    daily = studymod.load("daily")
    assert [daily.group_status(name) for name in daily.spread_names] == ["seen", "seen", "seen", "unseen"]
    assert all(daily.group_status(name) == "seen" for name in daily.condition_groups)


MENU = """
[transforms]
delay_scale_ps = [20, 100]
load_shift_ff = {load}
slew_shift_ps = [0, 20]
supply_shift_v = [0.45]
"""


def test_transform_menu(tmp_path):
    print("a study's own transform menu")
    path = write(tmp_path)
    path.write_text(path.read_text() + MENU.format(load="[0, 4]"))
    menu = studymod.load(path).menu
    assert menu["load_shift_ff"] == (0.0, 4.0) and menu["supply_shift_v"] == (0.45,)
    assert studymod.load(write(tmp_path)).menu == DEFAULT_MENU


@pytest.mark.parametrize("load, message", [
    ("[]", "load_shift_ff is empty"),
    ("[0, 0]", "lists a value twice"),
    ("[-1]", "log\\(load \\+ c\\) undefined"),
    ('["a"]', "not a number"),
])
def test_bad_transform_menu(tmp_path, load, message):
    print(f"checking that load_shift_ff = {load} fails")
    path = write(tmp_path)
    path.write_text(path.read_text() + MENU.format(load=load))
    with pytest.raises(StudyError, match=message):
        studymod.load(path)


def test_unknown_transform_key(tmp_path):
    print("checking that an unknown transform menu key fails")
    path = write(tmp_path)
    path.write_text(path.read_text() + MENU.format(load="[0]") + "nokey_ps = [1]\n")
    with pytest.raises(StudyError, match=r"unknown transform menu keys \['nokey_ps'\]"):
        studymod.load(path)


def test_missing_condition(tmp_path):
    print("checking that a study without written conditions fails")
    path = tmp_path / "check.toml"
    path.write_text(BASE.split("[[condition]]")[0].format(train=20, spread=10))
    with pytest.raises(StudyError, match="condition is missing"):
        studymod.load(path)


def test_condition_with_missing_field(tmp_path):
    print("checking that a condition without a temperature fails")
    with pytest.raises(StudyError, match=r"needs exactly \['name', 'process', 'temp', 'vdd'\]"):
        studymod.load(write(tmp_path, drop="temp"))


@pytest.mark.parametrize("vdd", [0.80, 1.65])
def test_supply_at_range_ends(tmp_path, vdd):
    print(f"a condition at {vdd} V lies inside the written range")
    loaded = studymod.load(write(tmp_path, vdd=vdd))
    assert loaded.conditions[1].vdd == vdd


@pytest.mark.parametrize("vdd", [0.79, 1.66])
def test_supply_outside_range(tmp_path, vdd):
    print(f"checking that a condition at {vdd} V fails")
    with pytest.raises(StudyError, match=f"condition edge supply {vdd:g} V lies outside the written range "
                                         r"0.8 to 1.65 V"):
        studymod.load(write(tmp_path, vdd=vdd))


@pytest.mark.parametrize("temp, extrapolated", [(-40, False), (125, False), (-49.5, True), (134.5, True)])
def test_temperature_inside_box(tmp_path, temp, extrapolated):
    print(f"a condition at {temp} C loads, extrapolated {extrapolated}")
    loaded = studymod.load(write(tmp_path, temp=temp))
    assert loaded.conditions[1].extrapolated is extrapolated


@pytest.mark.parametrize("temp", [-50.5, 135.5])
def test_temperature_outside_box(tmp_path, temp):
    print(f"checking that a condition at {temp} C fails")
    with pytest.raises(StudyError, match=f"temperature {temp:g} C lies outside the training box"):
        studymod.load(write(tmp_path, temp=temp))


def test_condition_at_other_process(tmp_path):
    print("checking that a condition at a process the study does not run fails")
    with pytest.raises(StudyError, match="edge is at ss, which the study does not characterise"):
        studymod.load(write(tmp_path, process="ss"))


def test_unknown_process(tmp_path):
    print("checking that an unknown process corner fails")
    path = write(tmp_path)
    path.write_text(path.read_text().replace('processes = ["tt"]', 'processes = ["tt", "nokit"]'))
    with pytest.raises(StudyError, match="unknown process corner 'nokit'"):
        studymod.load(path)


@pytest.mark.parametrize("train, spread", [("0", "10"), ("20", "-1"), ("2.5", "10"), ('"20"', "10")])
def test_bad_sample_count(tmp_path, train, spread):
    print(f"checking that train = {train}, spread = {spread} fails")
    with pytest.raises(StudyError, match="sample counts must be positive whole numbers"):
        studymod.load(write(tmp_path, train=train, spread=spread))


def test_boolean_sample_count(tmp_path):
    print("checking that train = true fails")
    with pytest.raises(StudyError, match="sample counts"):
        studymod.load(write(tmp_path, train="true"))


def test_run_identity():
    print("run identity: name, date and a hash of the configuration")
    loaded = studymod.load("ci")
    identity = studymod.run_identity(loaded, today="20260102")
    print(f"  {identity}")
    assert re.fullmatch(r"ci-20260102-[0-9a-f]{6}", identity)
    assert studymod.run_identity(loaded, today="20260102") == identity
    assert re.fullmatch(r"ci-\d{8}-[0-9a-f]{6}", studymod.run_identity(loaded))

    # any change to the configuration text changes the hash
    changed = replace(loaded, text=loaded.text.replace("spread = 100", "spread = 101"))
    assert changed.text != loaded.text
    other = studymod.run_identity(changed, today="20260102")
    print(f"  after a change: {other}")
    assert other != identity and other.startswith("ci-20260102-")


@pytest.mark.parametrize("faces", ["30", "-4", "true", "4.0"])
def test_bad_face_count(tmp_path, faces):
    print(f"checking that faces = {faces} fails")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = {faces}"))
    with pytest.raises(StudyError, match="faces must be a whole number of fours"):
        studymod.load(path)


EVERY_KIND = ("clock_arc", "comb_arc", "transparent_arc", "enable_arc", "gate_arc")


@pytest.mark.parametrize("edges, expected", [("32", {kind: 32 for kind in EVERY_KIND}),
                                             ("{ comb_arc = 32 }", {"comb_arc": 32}), ("0", {}), ("4", None)])
def test_edge_counts(tmp_path, edges, expected):
    print(f"checking edges = {edges}")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = 32\nedges = {edges}"))
    loaded = studymod.load(path)
    expected = {kind: 4 for kind in EVERY_KIND} if expected is None else expected
    assert loaded.edges == expected
    for kind in ("clock_arc", "comb_arc"):
        assert loaded.full_budget(kind) == 20 + 16 + 32 + expected.get(kind, 0)


@pytest.mark.parametrize("edges", ["30", "-4", "true", "4.0", "{ nokind = 4 }", "{ comb_arc = 6 }"])
def test_bad_edge_count(tmp_path, edges):
    print(f"checking that edges = {edges} fails")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = 32\nedges = {edges}"))
    with pytest.raises(StudyError, match="edges"):
        studymod.load(path)


@pytest.mark.parametrize("value, fails", [('"random-cd"', False), ('"none"', False), ('"lloyd"', True)])
def test_design_optimization(tmp_path, value, fails):
    print(f"optimization = {value}")
    path = write(tmp_path)
    path.write_text(path.read_text().replace("faces = 32", f"faces = 32\noptimization = {value}"))
    if fails:
        with pytest.raises(StudyError, match="optimization 'lloyd' is not one of none, random-cd"):
            studymod.load(path)
        return
    assert studymod.load(path).optimization == value.strip('"')
    assert studymod.load(write(tmp_path)).optimization == "none"


def test_commit_marks_uncommitted_changes(tmp_path):
    print("checking the run's commit carries a digest of uncommitted changes, one for each change")
    git = ["git", "-c", "user.name=mocorr", "-c", "user.email=mocorr@invalid", "-c", "commit.gpgsign=false"]
    subprocess.run([*git, "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "deck.sp").write_text("* deck\n")
    subprocess.run([*git, "add", "deck.sp"], cwd=tmp_path, check=True)
    subprocess.run([*git, "commit", "-qm", "first"], cwd=tmp_path, check=True)
    clean = studymod.commit(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{8}", clean)

    # two different edits give two different marks, and undoing them gives the clean commit
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    first = studymod.commit(tmp_path)
    (tmp_path / "deck.sp").write_text("* other deck\n")
    second = studymod.commit(tmp_path)
    print(f"  clean {clean}, edited {first} and {second}")
    assert first.startswith(clean + "+") and second.startswith(clean + "+") and first != second
    (tmp_path / "deck.sp").write_text("* deck\n")
    assert studymod.commit(tmp_path) == clean


def test_commit_outside_git(tmp_path):
    print("checking a folder outside git gives nogit")
    assert studymod.commit(tmp_path) == "nogit"


def write_tables(tmp_path, tables, methods=None):
    """A study file with tables appended after its conditions, where TOML lets them stand."""
    path = write(tmp_path)
    text = path.read_text()
    if methods is not None:
        text = text.replace('methods = ["kriging", "rbf"]', f"methods = {methods}")
    path.write_text(text + "\n" + tables)
    return path


def test_shipped_method_and_sampler_settings():
    print("checking the shipped studies fit every method, and that daily alone compares both samplers")
    ci, daily = studymod.load("ci"), studymod.load("daily")
    for loaded in (ci, daily):
        assert loaded.methods == ["kriging", "rbf", "mars", "mars-friedman", "hybrid"]
        assert loaded.mars == {"pairs": 9, "least_improvement": 1e-4, "knots": 40}
        assert loaded.written_sampler == "latin-hypercube"
    assert ci.samplers_of("sg13g2_dfrbp_1.clock_arc.CLK") == ["latin-hypercube"]
    assert ci.samplers_of("sg13g2_nand2_1.comb_arc.A") == ["latin-hypercube"]
    assert daily.samplers_of("sg13g2_dfrbp_1.clock_arc.CLK") == ["latin-hypercube", "lola-voronoi"]
    assert daily.samplers_of("sg13g2_nand2_1.comb_arc.A") == ["latin-hypercube", "lola-voronoi"]
    assert daily.samplers_of("sg13g2_dlhq_1.transparent_arc.D") == ["latin-hypercube"]
    assert daily.budgets_of("comb_arc") == [330, 660, 1320]


@pytest.mark.parametrize("methods, message", [
    ('["kriging", "nokit"]', "unknown methods"),
    ('["kriging", "kriging"]', "listed twice"),
    ('["kriging", "rbf", "hybrid"]', "the hybrid weighs kriging, rbf, mars"),
    ("[]", "non-empty list"),
])
def test_bad_methods(tmp_path, methods, message):
    print(f"checking methods {methods} fail")
    with pytest.raises(StudyError, match=message):
        studymod.load(write_tables(tmp_path, "", methods))


@pytest.mark.parametrize("table, fails", [
    ("pairs = 9", False), ("pairs = 10", True), ("pairs = 1", False), ("pairs = 0", True), ("pairs = 2.5", True),
    ("knots = 1", False), ("knots = 0", True), ("least_improvement = 0", False),
    ("least_improvement = 0.999", False), ("least_improvement = 1", True), ("least_improvement = -1e-9", True),
    ("terms = 9", True),
])
def test_mars_settings_at_their_limits(tmp_path, table, fails):
    print(f"checking [mars] {table} {'fails' if fails else 'loads'}")
    path = write_tables(tmp_path, f"[mars]\n{table}\n")
    if fails:
        with pytest.raises(StudyError, match=r"\[mars\]"):
            studymod.load(path)
    else:
        key, value = table.split(" = ")
        assert studymod.load(path).mars[key] == pytest.approx(float(value))


@pytest.mark.parametrize("table, expected", [
    ("", {"mode": "subset", "points": 200, "carried": 3}),
    ('mode = "full"', {"mode": "full", "points": 200, "carried": 3}),
    ("points = 1\ncarried = 1", {"mode": "subset", "points": 1, "carried": 1}),
    ('mode = "nokit"', None), ("points = 0", None), ("carried = 0", None), ("carried = 1.5", None),
    ("subset = 200", None),
])
def test_search_settings_of_a_study(tmp_path, table, expected):
    print(f"checking [search] {table!r} {'fails' if expected is None else 'loads'}")
    path = write_tables(tmp_path, f"[search]\n{table}\n")
    if expected is None:
        with pytest.raises(StudyError, match=r"\[search\]"):
            studymod.load(path)
        return
    loaded = studymod.load(path)
    assert loaded.search == expected and loaded.fit_settings["search"] == expected


CURVE = "[curve]\nbudgets = {{ comb_arc = {budgets} }}\n"
ADAPTIVE = '[sampling]\nadaptive_tables = ["sg13g2_nand2_1.comb_arc.A"]\ninitial = 8\n'


@pytest.mark.parametrize("budgets, fails", [
    # the full design is 20 + 16 corners + 32 faces = 68 runs, and the least is 16 + 32 + 1 = 49
    ("[49, 60]", False), ("[48, 60]", True), ("[49, 67]", False), ("[49, 68]", True), ("[60, 50]", True),
    ("[55]", True), ("[50, 50, 60]", True),
])
def test_curve_budgets_at_their_limits(tmp_path, budgets, fails):
    print(f"checking curve budgets {budgets} {'fail' if fails else 'load'}")
    path = write_tables(tmp_path, ADAPTIVE + CURVE.format(budgets=budgets))
    if fails:
        with pytest.raises(StudyError, match=r"\[curve\] budgets"):
            studymod.load(path)
    else:
        loaded = studymod.load(path)
        assert loaded.budgets_of("comb_arc")[-1] == 68
        assert loaded.samplers_of("sg13g2_nand2_1.comb_arc.A") == ["latin-hypercube", "lola-voronoi"]


@pytest.mark.parametrize("sampling, message", [
    ('written = "nokit"', "written must be one of"),
    ('written = "lola-voronoi"\nadaptive_tables = ["sg13g2_nand2_1.comb_arc.A"]', 'needs adaptive_tables = "all"'),
    ('adaptive_tables = ["sg13g2_inv_1.comb_arc.A"]', "is not CELL.KIND.PIN of a cell of the study"),
    ('adaptive_tables = ["sg13g2_nand2_1.droop.A"]', "is not CELL.KIND.PIN"),
    ('adaptive_tables = "some"', 'must be "all" or a list'),
    ("batch = 0", "batch must be a whole number of at least 1"),
    ("initial = -1", "initial must be a whole number of at least 0"),
    ("monte_carlo = 0", "monte_carlo must be"),
    ("colour = 1", r"\[sampling\] may set only"),
])
def test_bad_sampling(tmp_path, sampling, message):
    print(f"checking [sampling] {sampling!r} fails")
    first = "" if "initial" in sampling else "initial = 8\n"
    with pytest.raises(StudyError, match=message):
        studymod.load(write_tables(tmp_path, f"[sampling]\n{first}{sampling}\n" + CURVE.format(budgets="[49, 60]")))


def test_adaptive_table_needs_a_curve(tmp_path):
    print("checking a table that both samplers design needs lower budgets of its kind")
    with pytest.raises(StudyError, match="must give the comb_arc tables"):
        studymod.load(write_tables(tmp_path, ADAPTIVE))
    with pytest.raises(StudyError, match="must give the clock_arc tables"):
        studymod.load(write_tables(tmp_path, '[sampling]\nadaptive_tables = "all"\ninitial = 8\n' +
                                   CURVE.format(budgets="[49, 60]")))


@pytest.mark.parametrize("initial, fails", [(52, False), (53, True)])
def test_full_design_holds_the_first_adaptive_design(tmp_path, initial, fails):
    print(f"checking a first LOLA-Voronoi design of 16 + {initial} runs against a full design of 68")
    path = write_tables(tmp_path, ADAPTIVE.replace("initial = 8", f"initial = {initial}"))
    if fails:
        with pytest.raises(StudyError, match="smaller than the first LOLA-Voronoi design of 69 runs"):
            studymod.load(path)
    else:
        with pytest.raises(StudyError, match="must give the comb_arc tables"):
            studymod.load(path)
