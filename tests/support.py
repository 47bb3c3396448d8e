# Shared test helpers

import csv
import json
from pathlib import Path

import numpy as np

from mocorr import runner
from mocorr.hybrid import Hybrid
from mocorr.liberty import bilinear
from mocorr.mars import MARS
from mocorr.space import Transform
from mocorr.surrogates import RBF, HybridModel, Kriging, ResponseModel

# Kit delay grid of sg13g2_stdcell, in ps and fF
KIT_SLEW = np.array([18.6, 96.6, 174.0, 329.4, 640.8, 1263.0, 2507.4])
KIT_LOAD = np.array([1.0, 23.4, 39.0, 64.8, 108.0, 180.0, 300.0])

INPUTS = ["slew_ps", "load_ff", "vdd", "temp"]

# The stand-in studies' menus hold one transform, the default, so a fit outside a response model is mapped
# back with it
STUDY_SPACE = Transform().space()


def ratio_to_limit(index_1, index_2, values, func, slew, load, rel=0.005, floor_ps=0.2):
    exact = func(slew, load)
    error = np.abs(bilinear(index_1, index_2, values, slew, load) - exact)
    return error / np.maximum(rel * np.abs(exact), floor_ps)


def check_off_grid(func, index_1, index_2, values, seed):
    generator = np.random.default_rng(seed)

    # draw points over the whole table
    slew = generator.uniform(index_1[0], index_1[-1], 20000)
    load = generator.uniform(index_2[0], index_2[-1], 20000)
    whole = ratio_to_limit(index_1, index_2, values, func, slew, load).max()

    # draw points in the last interval of both axes
    slew = generator.uniform(index_1[-2], index_1[-1], 2000)
    load = generator.uniform(index_2[-2], index_2[-1], 2000)
    last = ratio_to_limit(index_1, index_2, values, func, slew, load).max()
    print(f"  worst ratio to the limit {whole:.3f} over the table, {last:.3f} in the last interval of both axes")
    assert whole <= 1
    assert last <= 1


class Flat:
    """Predicts the training mean everywhere, a clearly worse method."""

    def fit(self, X_unit, y):
        self.mean = float(np.mean(y))
        return self

    def predict(self, X_unit):
        return np.full(len(X_unit), self.mean)


def stand_in(job, samples, folder, kit, fail=False):
    """A stand-in for runner.run_batch: responses that are planes on the fitting scales, which RBF's
    linear tail fits exactly, and pin charges of 2 fF rising and 2.1 fF falling."""
    accepted, failures = {}, []
    space = Transform().space()
    for sample in samples:
        if fail:
            failures.append(runner.Failure(sample.index, "stand-in failure", ""))
            continue
        if job.kind == "pin_cap":
            pin = job.fields["input"]
            vdd = sample.params["vdd"]
            accepted[sample.index] = {f"{pin}.rise_charge": -2e-15 * vdd, f"{pin}.fall_charge": 2.1e-15 * vdd}
            continue
        slew = sample.params["ramp"] * 1e12 * 0.6
        load = sample.params["load"] * 1e15
        unit = space.to_unit([[slew, load, sample.params["vdd"], sample.temp]])[0]
        delay = 20.0 * np.sinh(1.0 + 0.5 * unit[0] + 0.8 * unit[1] - 0.6 * unit[2] + 0.1 * unit[3])
        transition = np.exp(3.0 + 0.4 * unit[0] + 0.9 * unit[1] - 0.5 * unit[2] + 0.05 * unit[3])
        label = f"{job.fields['input']}-{job.fields['output']}"
        accepted[sample.index] = {f"{label}.cell_rise": delay, f"{label}.cell_fall": 1.1 * delay,
                                  f"{label}.rise_transition": transition, f"{label}.fall_transition": 0.9 * transition}
    return accepted, failures


def bent(job, samples, folder, kit):
    """The stand-in simulator with a bend along the load axis, so that no method is exact."""
    accepted, failures = stand_in(job, samples, folder, kit)
    space = Transform().space()
    for sample in samples:
        if sample.index not in accepted or job.kind == "pin_cap":
            continue
        unit = space.to_unit([[sample.params["ramp"] * 0.6e12, sample.params["load"] * 1e15,
                               sample.params["vdd"], sample.temp]])[0]
        factor = 1.0 + 0.3 * max(0.0, unit[1] - 0.6) + 0.05 * unit[0] * unit[2]
        accepted[sample.index] = {key: value * factor for key, value in accepted[sample.index].items()}
    return accepted, failures


def stand_in_study(name, train, spread, spread_groups=1, seen=(), cell="sg13g2_nand2_1"):
    """A study of one cell, sg13g2_nand2_1 unless told, with RBF alone and one transform, for the stand-in
    simulator. spread_groups is a count or a list of group names."""
    seen_line = f"seen = {json.dumps(list(seen))}\n" if seen else ""
    return f"""\
name = "{name}"
seed = 11
processes = ["tt"]
cells = ["{cell}"]
methods = ["rbf"]
workers = 1

[quiet]
train = {train}
faces = 8
spread = {spread}
spread_groups = {json.dumps(spread_groups)}
{seen_line}
[transforms]
delay_scale_ps = [20]
load_shift_ff = [0]
slew_shift_ps = [0]
supply_shift_v = [0.45]

[[condition]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""


def every_method_study(name, spread_groups=1, seen=()):
    """The stand-in study with every method, both samplers and two lower budgets on the one table of
    sg13g2_inv_1; TOML lets the tables follow its conditions."""
    return stand_in_study(name, 40, 12, spread_groups, seen, cell="sg13g2_inv_1").replace(
        'methods = ["rbf"]', 'methods = ["kriging", "rbf", "mars", "mars-friedman", "hybrid"]') + """
[mars]
pairs = 3
""" + both_samplers("sg13g2_inv_1.comb_arc.A")


def both_samplers(table):
    """Both samplers on one table of the stand-in study, with two lower budgets of its learning curve."""
    return f"""
[sampling]
adaptive_tables = ["{table}"]
initial = 16
batch = 8

[curve]
budgets = {{ comb_arc = [44, 52] }}
"""


# Both samplers on the A table of the stand-in study's sg13g2_nand2_1
BOTH_SAMPLERS = both_samplers("sg13g2_nand2_1.comb_arc.A")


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


class DroopStandIn:
    """A stand-in for runner.run_job: smooth responses of the quiet inputs, with a bump that grows with the
    depth of a droop, and a log of the sample indices of each run folder."""

    def __init__(self, rejected=()):
        self.space = Transform().space()
        self.jobs = []
        self.rejected = set(rejected)

    def __call__(self, job, folder, kit, cache, workers=1, progress=None, batch_size=None):
        accepted, failures = {}, []
        self.jobs.append((Path(folder).name, [(sample.index, "depth" in sample.params) for sample in job.samples]))
        for sample in job.samples:
            if Path(folder).name.endswith("-place") and sample.index in self.rejected:
                failures.append(runner.Failure(sample.index, "stand-in rejection", ""))
                continue
            slew = sample.params["ramp"] * 1e12 * 0.6
            unit = self.space.to_unit([[slew, sample.params["load"] * 1e15, sample.params["vdd"], sample.temp]])[0]
            delay = 20.0 * np.sinh(2.0 + 0.5 * unit[0] + 0.8 * unit[1] - 0.6 * unit[2] + 0.1 * unit[3])
            slope = np.exp(3.0 + 0.4 * unit[0] + 0.9 * unit[1] - 0.5 * unit[2])
            depth = sample.params.get("depth", 0.0)
            bump = 1.0 + 0.8 * depth + 20.0 * depth ** 2
            values = {}
            for measure_ in sample.measures:
                if not measure_.response:
                    continue
                base = delay if ".cell_" in measure_.response else slope
                values[measure_.response] = base * bump * (1.1 if "fall" in measure_.response else 1.0)
            accepted[sample.index] = values
        return accepted, failures

    def folders(self, name):
        """Sample indices of every job in one run folder, and whether each was drooped."""
        return [pair for folder, pairs in self.jobs if folder == name for pair in pairs]
