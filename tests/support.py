# Shared test helpers

import numpy as np

from mocorr import runner
from mocorr.liberty import bilinear
from mocorr.space import Transform

# Kit delay grid of sg13g2_stdcell, in ps and fF
KIT_SLEW = np.array([18.6, 96.6, 174.0, 329.4, 640.8, 1263.0, 2507.4])
KIT_LOAD = np.array([1.0, 23.4, 39.0, 64.8, 108.0, 180.0, 300.0])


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


def stand_in_study(name, train, spread, spread_groups=1):
    """A study of sg13g2_nand2_1 with RBF alone and one transform, for the stand-in simulator."""
    return f"""\
name = "{name}"
seed = 11
processes = ["tt"]
cells = ["sg13g2_nand2_1"]
methods = ["rbf"]
workers = 1

[quiet]
train = {train}
faces = 8
spread = {spread}
spread_groups = {spread_groups}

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


def every_method_study(name, spread_groups=1):
    """The stand-in study with every method, both samplers on the A table and two lower budgets; TOML lets
    the tables follow its conditions."""
    return stand_in_study(name, 40, 12, spread_groups).replace(
        'methods = ["rbf"]', 'methods = ["kriging", "rbf", "mars", "mars-friedman", "hybrid"]') + """
[mars]
pairs = 3

[sampling]
adaptive_tables = ["sg13g2_nand2_1.comb_arc.A"]
initial = 16
batch = 8

[curve]
budgets = { comb_arc = [40, 52] }
"""
