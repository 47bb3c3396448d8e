# Held-out rows and the fits

from collections import Counter

import numpy as np
import pytest
from scipy.spatial import cKDTree

from mocorr.mars import MARS
from mocorr.space import Space, Transform
from mocorr.surrogates import ResponseModel
from support import STUDY_SPACE, FitSpy, PlanError, read_plans

# Rows closer than this on the unit scale of the input box are one row. The plan and the results
# both keep 9 digits, so a row read from either is the same number, and the round trip through a
# fitting scale moves it by about 1e-15.
SAME_ROW = 1e-9


def held_out_in_fits(fits, plan):
    """Every (fit label, table, index, group) where a held-out plan row is among a fit's training rows."""
    if not fits:
        raise AssertionError("no fit was seen, so no training rows can be checked")
    held = [(table, index, group) for table, index, group, _ in plan if group != "train"]
    tree = cKDTree(Space().to_unit([point for _, _, group, point in plan if group != "train"]))

    # query the rows of every fit at once, each row tagged with the fit that holds it
    owners = np.repeat(np.arange(len(fits)), [len(rows) for _, rows in fits])
    stacked = np.vstack([rows for _, rows in fits])
    distances, nearest = tree.query(Space().to_unit(stacked), distance_upper_bound=SAME_ROW)
    matched = np.isfinite(distances)
    pairs = sorted(set(zip(owners[matched].tolist(), nearest[matched].tolist())))
    return [(fits[owner][0], *held[position]) for owner, position in pairs]


def distinct_rows(rows):
    """Rows without exact repeats, because the fits of a study share most of their rows."""
    rows = np.ascontiguousarray(rows, dtype=float)
    keys = rows.view(np.dtype((np.void, rows.itemsize * rows.shape[1]))).ravel()
    return np.unique(keys).view(float).reshape(-1, rows.shape[1])


def train_rows_unseen(fits, plan):
    """Training plan rows (table, index) that no fit saw."""
    seen = cKDTree(Space().to_unit(distinct_rows(np.vstack([rows for _, rows in fits]))))
    unseen = []
    for table, index, group, point in plan:
        if group != "train":
            continue
        distance, _ = seen.query(Space().to_unit([point])[0], distance_upper_bound=SAME_ROW)
        if not np.isfinite(distance):
            unseen.append((table, index))
    return unseen


def test_no_held_out_row_reaches_a_fit(study_run):
    print("checking that no row of a judging group, seen or unseen, reaches any fit of a whole study")
    spy, plan = study_run.spy, study_run.plan
    groups = sorted({group for _, _, group, _ in plan})
    tables = sorted({table for table, *_ in plan})
    labels = dict(Counter(label for label, _ in spy.fits))
    print(f"  plans {tables}, groups {groups}, {sum(group != 'train' for _, _, group, _ in plan)} held-out rows")
    print(f"  {len(spy.fits)} fits seen: {labels}; {spy.outside} outside a response model")
    assert any(group.startswith("spread") for group in groups)
    assert study_run.seen and set(study_run.seen) <= set(groups)
    assert any(group.startswith("condition:") for group in groups)
    assert {"Kriging", "RBF", "MARS", "Hybrid"} <= set(labels)

    # every training row reaches some fit, so the rows are mapped back right
    assert train_rows_unseen(spy.fits, plan) == []

    found = held_out_in_fits(spy.fits, plan)
    for label, table, index, group in found[:10]:
        print(f"  held-out row {table} {index} ({group}) reached {label}")
    assert not found, f"{len(found)} held-out rows reached a fit"


def test_added_held_out_row_is_reported(study_run):
    print("checking one held-out row added to a recorded training set is reported")
    spy, plan = study_run.spy, study_run.plan
    label, rows = next((label, rows) for label, rows in spy.fits if label == "RBF")
    held = [entry for entry in plan if entry[2] != "train"]
    for table, index, group, point in (held[0], held[-1]):
        print(f"  adding {table} {index} ({group}) to an RBF fit of {len(rows)} rows")
        found = held_out_in_fits([(label, rows), (label, np.vstack([rows[:5], [point], rows[5:]]))], plan)
        assert found == [(label, table, index, group)]


def test_spied_fit_with_held_out_row_is_reported(monkeypatch):
    print("checking a spied fit on one held-out row is reported, from physical and from unit inputs")
    plan = [("tt/table", 0, "train", [50.0, 10.0, 1.2, 25.0]), ("tt/table", 1, "spread", [700.0, 90.0, 1.4, 80.0]),
            ("tt/table", 2, "condition:typ_1p20V_25C", [96.6, 23.4, 1.2, 25.0])]
    generator = np.random.default_rng(5)
    train = Space().from_unit(generator.random((30, 4)))
    spy = FitSpy()
    spy.install(monkeypatch)

    # a response model scales its inputs with a shifted transform before RBF sees them
    X = np.vstack([train, plan[1][3]])
    ResponseModel("rbf", "slew", transform=Transform(load_shift_ff=4.0, slew_shift_ps=20.0)).fit(X, 10.0 + X[:, 0])
    assert [label for label, _ in spy.fits] == ["ResponseModel.fit", "RBF"]
    assert held_out_in_fits(spy.fits, plan) == [("ResponseModel.fit", "tt/table", 1, "spread"),
                                                 ("RBF", "tt/table", 1, "spread")]

    # MARS fitted alone on unit inputs of the study's transform
    spy.fits.clear()
    X = np.vstack([train, plan[2][3]])
    MARS(max_pairs=2).fit(STUDY_SPACE.to_unit(X), X[:, 1])
    assert spy.outside == 1
    assert held_out_in_fits(spy.fits, plan) == [("MARS", "tt/table", 2, "condition:typ_1p20V_25C")]


def test_row_match_limit():
    print("checking a row moved by round-off is the same row and one moved by 1e-8 of the box is not")
    plan = [("tt/table", 0, "train", [50.0, 10.0, 1.2, 25.0]), ("tt/table", 1, "spread", [700.0, 90.0, 1.4, 80.0])]
    unit = Space().to_unit([plan[1][3]])
    for shift, expected in ((1e-12, 1), (1e-8, 0)):
        moved = Space().from_unit(unit + shift)
        found = held_out_in_fits([("RBF", moved)], plan)
        print(f"  moved by {shift:g}: {len(found)} reported")
        assert len(found) == expected


def test_distinct_rows():
    print("checking a repeated row is kept once and a row one step of round-off away is kept apart")
    row = [50.0, 10.0, 1.2, 25.0]
    near = [50.0, 10.0, 1.2, float(np.nextafter(25.0, 26.0))]
    found = distinct_rows(np.array([row, near, row, row]))
    assert sorted(map(tuple, found.tolist())) == [tuple(row), tuple(near)]


def test_no_fit_fails():
    print("checking a run with no fit seen fails the check")
    plan = [("tt/table", 0, "train", [50.0, 10.0, 1.2, 25.0]), ("tt/table", 1, "spread", [700.0, 90.0, 1.4, 80.0])]
    with pytest.raises(AssertionError, match="no fit was seen"):
        held_out_in_fits([], plan)


def write_plan(path, header, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header] + lines) + "\n")


def test_garbled_plan_fails(tmp_path):
    print("checking a missing, short, garbled or train-only plan fails")
    header = "index,group,slew_ps,load_ff,vdd,temp"
    good = ["0,train,50,10,1.2,25", "1,spread,700,90,1.4,80"]
    cases = {
        "no plan": (None, None, "no plan CSV"),
        "no vdd column": ("index,group,slew_ps,load_ff,temp", ["0,train,50,10,25", "1,spread,700,90,80"],
                          "lacks the columns"),
        "text input": (header, ["0,train,50,ten,1.2,25", good[1]], "not a number"),
        "short row": (header, ["0,train,50,10,1.2", good[1]], "not a number"),
        "NaN input": (header, [good[0], "1,spread,700,nan,1.4,80"], "NaN or infinite"),
        "no group": (header, [good[0], "1,,700,90,1.4,80"], "no group"),
        "train only": (header, [good[0]], "no held-out row"),
    }
    for number, (label, (columns, lines, message)) in enumerate(cases.items()):
        print(f"  {label}")
        folder = tmp_path / str(number)
        folder.mkdir()
        if columns is not None:
            write_plan(folder / "tt" / "table.csv", columns, lines)
        with pytest.raises(PlanError, match=message):
            read_plans(folder)

    # the good plan reads
    write_plan(tmp_path / "good" / "tt" / "table.csv", header, good)
    assert [group for _, _, group, _ in read_plans(tmp_path / "good")] == ["train", "spread"]
