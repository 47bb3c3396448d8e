# Droop design on the quiet design

import re

import numpy as np
import pytest

from mocorr import droop, sampling
from mocorr.space import QUIET, Space, Transform
from mocorr.study import StudyError, load

CI_DROOP = """
[droop]
train = { clock_arc = 80 }
groups = { droop = "spread-3", droop-2 = "spread-7" }
seen = ["droop"]
"""


def ci_study(tmp_path, droop_text=CI_DROOP, name="ci.toml"):
    # take the shipped ci study and put another [droop] table in place of its own
    text = re.sub(r"(?ms)^\[droop\]\n.*?(?=^\[)", "", load("ci").text + "\n[end]\n").replace("\n[end]\n", "")
    path = tmp_path / name
    path.write_text(text + droop_text)
    return load(path)


def quiet_plan(count=60, spread=20):
    """A quiet plan of count training points and two spread groups of distinct points."""
    space = Space()
    rng = np.random.default_rng(3)
    rows = [(index, "train", point) for index, point in enumerate(space.from_unit(rng.random((count, 4))))]
    for group in ("spread-3", "spread-7"):
        rows += [(len(rows) + number, group, point)
                 for number, point in enumerate(space.from_unit(rng.random((spread, 4))))]
    return rows


class Table:
    name = "sg13g2_dfrbp_1.clock_arc.CLK"
    kind = "clock_arc"


def test_subset_of_the_quiet_training_points(tmp_path):
    print("a budget up to the quiet count takes a seeded subset of the quiet training points")
    study = ci_study(tmp_path)
    plan = quiet_plan()
    rows = droop.training_rows(study, Space(), "tt", Table, plan, 40)
    sources = [source for _, source, _, _ in rows]
    print(f"  {len(rows)} rows, first sources {sources[:4]}")
    assert len(rows) == 40 and len(set(sources)) == 40
    assert all(source.startswith("quiet:") for source in sources)
    quiet = {f"quiet:{index}": point for index, group, point in plan if group == "train"}
    for _, source, point, _ in rows:
        assert np.array_equal(point, quiet[source])

    # nest the smaller budget in the larger one
    larger = droop.training_rows(study, Space(), "tt", Table, plan, 50)
    assert [source for _, source, _, _ in larger][:40] == sources


def test_depth_and_share_from_a_latin_hypercube(tmp_path):
    print("each point gets a depth and a share from a Latin hypercube of its own")
    study = ci_study(tmp_path)
    rows = droop.training_rows(study, Space(), "tt", Table, quiet_plan(), 40)
    depth = np.array([values[0] for _, _, _, values in rows])
    share = np.array([values[1] for _, _, _, values in rows])
    print(f"  depth {depth.min():.4f} to {depth.max():.4f}, share {share.min():.3f} to {share.max():.3f}")
    assert depth.min() >= 0 and depth.max() <= 0.10
    assert share.min() >= -0.5 and share.max() <= 1.5

    # find one point in each of the 40 strata of each axis
    for values, axis in ((depth, droop.DEPTH), (share, droop.SHARE)):
        strata = np.floor(axis.to_unit(values) * 40).astype(int)
        assert sorted(strata) == list(range(40))


def test_larger_budget_adds_placement_points(tmp_path):
    print("a budget past the quiet count adds points that get a quiet run for placement only")
    study = ci_study(tmp_path)
    rows = droop.training_rows(study, Space(), "tt", Table, quiet_plan(count=60), 70)
    sources = [source for _, source, _, _ in rows]
    quiet = [source for source in sources if source.startswith("quiet:")]
    extra = [source for source in sources if source.startswith("place:")]
    print(f"  {len(quiet)} quiet, {len(extra)} placement points")
    assert len(quiet) == 60 and extra == [f"place:{number}" for number in range(10)]
    points = np.array([point for _, source, point, _ in rows if source.startswith("place:")])
    assert Space().contains(points).all()


def test_judging_points_on_their_spread_group(tmp_path):
    print("each droop group takes its spread group's points with a uniform depth and share of its own")
    study = ci_study(tmp_path)
    plan = quiet_plan()
    rows = droop.judging_rows(study, "tt", Table, plan)
    by_group = {}
    for group, source, point, values in rows:
        by_group.setdefault(group, []).append((source, point, values))
    spread = {group: [f"quiet:{index}" for index, member, _ in plan if member == name]
              for group, name in (("droop", "spread-3"), ("droop-2", "spread-7"))}
    for group, members in by_group.items():
        print(f"  {group}: {len(members)} points on {study.droop_groups[group]}")
        assert [source for source, _, _ in members] == spread[group]
    first = np.array([values for _, _, values in by_group["droop"]])
    second = np.array([values for _, _, values in by_group["droop-2"]])
    assert not np.allclose(first, second)
    assert first[:, 0].min() >= 0 and first[:, 0].max() <= 0.10


def test_renaming_one_group_moves_only_it(tmp_path):
    print("a group's depths and shares come from a seed of its own")
    first = droop.judging_rows(ci_study(tmp_path), "tt", Table, quiet_plan())
    other = ci_study(tmp_path, CI_DROOP.replace('droop-2 = "spread-7"', 'droop-5 = "spread-7"')
                     .replace('seen = ["droop"]', 'seen = ["droop"]'), "other.toml")
    second = droop.judging_rows(other, "tt", Table, quiet_plan())
    kept = [values for group, _, _, values in first if group == "droop"]
    again = [values for group, _, _, values in second if group == "droop"]
    moved = [values for group, _, _, values in second if group == "droop-5"]
    assert kept == again
    assert moved != [values for group, _, _, values in first if group == "droop-2"]


@pytest.mark.parametrize("text, message", [
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { drop = "spread-3" }\n', "must be droop or droop-N"),
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { droop = "spread-9" }\n', "not a spread group"),
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { droop = "spread-3" }\nseen = ["droop"]\n', "every droop group"),
    ('[droop]\ntrain = { comb_arc = 80 }\ngroups = { droop = "spread-3" }\n', "by deck kind"),
    ('[droop]\ntrain = { clock_arc = 31 }\ngroups = { droop = "spread-3" }\n', "at least 32"),
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { droop = "spread-3" }\ncurve = [160, 320]\n', "go together"),
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { droop = "spread-3" }\ncurve = [320, 160]\n'
     'curve_table = "sg13g2_dfrbp_1.clock_arc.CLK"\n', "rising"),
    ('[droop]\ntrain = { clock_arc = 80 }\n', "needs train and groups"),
    ('[droop]\ntrain = { clock_arc = 80 }\ngroups = { droop = "spread-3" }\nseen = ["droop-4"]\n', "not droop groups"),
])
def test_bad_droop_tables(tmp_path, text, message):
    print(f"a bad [droop] table is refused: {message}")
    with pytest.raises(StudyError, match=message):
        ci_study(tmp_path, "\n" + text)


def test_count_limits(tmp_path):
    print("a count of 32 is taken and no droop family is built under --written-only")
    study = ci_study(tmp_path, "\n[droop]\ntrain = { clock_arc = 32 }\ngroups = { droop = \"spread-3\" }\n")
    assert study.droop_count("clock_arc") == 32 and study.droop_count("comb_arc") == 0
    study.written_only = True
    assert study.droop_count("clock_arc") == 0


def test_six_input_space():
    print("the droop transform appends depth and share as linear axes")
    transform = droop.DroopTransform(slew_shift_ps=20.0, load_shift_ff=4.0, slew_load_axis=1.0)
    space = transform.space()
    point = [[100.0, 10.0, 1.2, 25.0, 0.10, -0.5], [100.0, 10.0, 1.2, 25.0, 0.0, 1.5]]
    unit = space.to_unit(point)
    quiet = Transform(slew_shift_ps=20.0, load_shift_ff=4.0, slew_load_axis=1.0).space().to_unit(
        [row[:4] for row in point])
    print(f"  unit columns {unit.shape[1]}: {unit[0].round(3)}")
    assert unit.shape == (2, 7)
    assert np.allclose(unit[:, :4], quiet[:, :4]) and np.allclose(unit[:, 6], quiet[:, 4])
    assert unit[0, 4] == 1.0 and unit[0, 5] == 0.0 and unit[1, 4] == 0.0 and unit[1, 5] == 1.0
    assert "depth and share linear" in transform.text("delay")


def test_six_input_term_budget():
    print("MARS takes 2D + 1 pairs with D = 6")
    settings = droop.droop_settings({"mars": {"pairs": 2 * len(QUIET) + 1, "knots": 40}, "search": {}})
    assert settings["mars"]["pairs"] == 13


def test_seeds_differ_by_purpose():
    print("the order, the extra points and the droop inputs draw from seeds of their own")
    seeds = {purpose: sampling.table_seed(1, "tt/T", purpose) for purpose in
             ("droop/order", "droop/extra", "droop/train", "droop", "droop-2")}
    assert len(set(seeds.values())) == len(seeds)
