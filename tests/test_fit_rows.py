# Held-out rows and the fits

import csv
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from scipy.spatial import cKDTree

import mocorr.cli
import mocorr.runner
import support
from mocorr.hybrid import Hybrid
from mocorr.mars import MARS
from mocorr.space import Space, Transform
from mocorr.surrogates import RBF, HybridModel, Kriging, ResponseModel

INPUTS = ["slew_ps", "load_ff", "vdd", "temp"]

# The study's menus hold one transform, the default, so a fit outside a response model is mapped back with it
STUDY_SPACE = Transform().space()

# Rows closer than this on the unit scale of the input box are one row. The plan and the results
# both keep 9 digits, so a row read from either is the same number, and the round trip through a
# fitting scale moves it by about 1e-15.
SAME_ROW = 1e-9

# Every method and both samplers on the A table, with two spread groups
STUDY = support.every_method_study("fitrows", spread_groups=2)


class PlanError(ValueError):
    pass


def read_plans(folder):
    """Rows (table, index, group, point) of every plan CSV under folder/PROCESS/TABLE.csv."""
    paths = sorted(Path(folder).glob("*/*.csv"))
    if not paths:
        raise PlanError(f"no plan CSV under {folder}")
    rows = []
    for path in paths:
        table = f"{path.parent.name}/{path.stem}"
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"index", "group", *INPUTS} - set(reader.fieldnames or [])
            if missing:
                raise PlanError(f"{path} lacks the columns {sorted(missing)}")
            for line, row in enumerate(reader, start=2):
                try:
                    index = int(row["index"])
                    point = [float(row[key]) for key in INPUTS]
                except (TypeError, ValueError):
                    raise PlanError(f"{path} line {line}: an index or input is not a number") from None
                if not np.all(np.isfinite(point)):
                    raise PlanError(f"{path} line {line}: an input is NaN or infinite")
                if not row["group"]:
                    raise PlanError(f"{path} line {line}: no group")
                rows.append((table, index, row["group"], point))
    if not any(group != "train" for _, _, group, _ in rows):
        raise PlanError(f"no held-out row in the plans under {folder}")
    return rows


def held_out_in_fits(fits, plan):
    """Every (fit label, table, index, group) where a held-out plan row is among a fit's training rows."""
    if not fits:
        raise AssertionError("no fit was seen, so no training rows can be checked")
    held = [(table, index, group) for table, index, group, _ in plan if group != "train"]
    tree = cKDTree(Space().to_unit([point for _, _, group, point in plan if group != "train"]))
    found = []
    for label, rows in fits:
        distances, nearest = tree.query(Space().to_unit(rows), distance_upper_bound=SAME_ROW)
        for position in sorted(set(nearest[np.isfinite(distances)].tolist())):
            found.append((label, *held[position]))
    return found


def train_rows_unseen(fits, plan):
    """Training plan rows (table, index) that no fit saw."""
    seen = cKDTree(Space().to_unit(np.vstack([rows for _, rows in fits])))
    unseen = []
    for table, index, group, point in plan:
        if group != "train":
            continue
        distance, _ = seen.query(Space().to_unit([point])[0], distance_upper_bound=SAME_ROW)
        if not np.isfinite(distance):
            unseen.append((table, index))
    return unseen


class FitSpy:
    """Records the training rows of every fit, on physical inputs."""

    def __init__(self):
        self.fits = []
        self.spaces = []
        self.outside = 0

    def install(self, patcher):
        for owner in (Kriging, RBF, MARS):
            patcher.setattr(owner, "fit", self.unit_fit(owner.fit, owner.__name__))
        for owner in (Hybrid, HybridModel):
            patcher.setattr(owner, "fit", self.physical_fit(owner.fit, owner.__name__))
        patcher.setattr(ResponseModel, "fit", self.scoped_fit(ResponseModel.fit, "ResponseModel.fit"))
        patcher.setattr(ResponseModel, "_refit", self.scoped_fit(ResponseModel._refit, "ResponseModel._refit"))

    def record(self, label, X):
        self.fits.append((label, np.atleast_2d(np.array(X, dtype=float))))

    def unit_fit(self, original, label):
        # map unit inputs back through the space of the response model that runs the fit
        def fit(model, X_unit, y, *args, **kwargs):
            if self.spaces:
                space = self.spaces[-1]
            else:
                space = STUDY_SPACE
                self.outside += 1
            self.record(label, space.from_unit(X_unit))
            return original(model, X_unit, y, *args, **kwargs)
        return fit

    def physical_fit(self, original, label):
        def fit(model, X_phys, y, *args, **kwargs):
            self.record(label, X_phys)
            return original(model, X_phys, y, *args, **kwargs)
        return fit

    def scoped_fit(self, original, label):
        def fit(model, X_phys, y, *args, **kwargs):
            self.record(label, X_phys)
            self.spaces.append(model.space)
            try:
                return original(model, X_phys, y, *args, **kwargs)
            finally:
                self.spaces.pop()
        return fit


@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fitrows")
    study = folder / "fitrows.toml"
    study.write_text(STUDY)
    build, reports = folder / "build", folder / "reports"
    spy = FitSpy()
    print("\nrunning every stage with five methods and both samplers on the stand-in simulator, fits spied")
    with pytest.MonkeyPatch.context() as patcher:
        patcher.setattr(mocorr.runner, "run_batch", support.stand_in)
        spy.install(patcher)
        status = mocorr.cli.main(["run", "--study", str(study), "--build", str(build), "--reports", str(reports)])
    assert status == 0
    return spy, read_plans(build / "fitrows" / "plan")


def test_no_held_out_row_reaches_a_fit(study_run):
    print("checking no spread or condition row of the plan reaches any fit of a whole study")
    spy, plan = study_run
    groups = sorted({group for _, _, group, _ in plan})
    tables = sorted({table for table, *_ in plan})
    labels = dict(Counter(label for label, _ in spy.fits))
    print(f"  plans {tables}, groups {groups}, {sum(group != 'train' for _, _, group, _ in plan)} held-out rows")
    print(f"  {len(spy.fits)} fits seen: {labels}; {spy.outside} outside a response model")
    assert any(group.startswith("spread") for group in groups)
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
    spy, plan = study_run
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
