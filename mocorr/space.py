# Input space and transforms

import itertools
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Axis:
    """One input; a log axis is scaled as log(value - shift)."""
    name: str
    low: float
    high: float
    log: bool = False
    shift: float = 0.0

    def to_unit(self, values):
        values = np.asarray(values, dtype=float)
        if self.log:
            if np.any(values - self.shift <= 0):
                raise ValueError(f"{self.name}: a logarithmic axis needs values above {self.shift}")
            low, high = np.log(self.low - self.shift), np.log(self.high - self.shift)
            return (np.log(values - self.shift) - low) / (high - low)
        return (values - self.low) / (self.high - self.low)

    def from_unit(self, unit):
        unit = np.asarray(unit, dtype=float)
        if self.log:
            low, high = np.log(self.low - self.shift), np.log(self.high - self.shift)
            return np.exp(low + unit * (high - low)) + self.shift
        return self.low + unit * (self.high - self.low)


# Quiet family: slew (ps), load (fF), supply (V), temperature (C)
# Designs are drawn on these axes. The supply is scaled as log(vdd - 0.45 V), near the devices'
# threshold, which places more points where delay rises steeply at low supply.
QUIET = (
    Axis("slew_ps", 18.6, 2507.4, log=True),
    Axis("load_ff", 1.0, 300.0, log=True),
    Axis("vdd", 0.75, 1.70, log=True, shift=0.45),
    Axis("temp", -50.0, 135.0),
)

# Written conditions must lie inside these
WRITTEN_VDD = (0.80, 1.65)
WRITTEN_TEMP = (-40.0, 125.0)


class Space:
    """An input box with a transform for each axis, mapped to the unit cube.

    A derived axis (i, j) is appended to the unit columns as (u_i - u_j + 1) / 2, so that a kernel can give the
    direction between two inputs a length scale of its own.
    """

    def __init__(self, axes=QUIET, derived=()):
        self.axes = tuple(axes)
        self.derived = tuple(derived)
        for pair in self.derived:
            if len(pair) != 2 or not all(0 <= index < len(self.axes) for index in pair) or pair[0] == pair[1]:
                raise ValueError(f"a derived axis needs two different input columns, got {pair}")

    @property
    def names(self):
        return [axis.name for axis in self.axes]

    @property
    def dimension(self):
        return len(self.axes)

    def to_unit(self, points):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        if points.shape[1] != self.dimension:
            raise ValueError(f"expected {self.dimension} columns ({', '.join(self.names)}), got {points.shape[1]}")
        unit = np.column_stack([axis.to_unit(points[:, i]) for i, axis in enumerate(self.axes)])

        # append the derived axes
        if self.derived:
            unit = np.column_stack([unit] + [(unit[:, i] - unit[:, j] + 1) / 2 for i, j in self.derived])
        return unit

    def from_unit(self, unit):
        unit = np.atleast_2d(np.asarray(unit, dtype=float))
        return np.column_stack([axis.from_unit(unit[:, i]) for i, axis in enumerate(self.axes)])

    def corners(self):
        # every combination of low and high ends, exactly
        return np.array(list(itertools.product(*[(axis.low, axis.high) for axis in self.axes])))

    def contains(self, points):
        unit = self.to_unit(points)
        return np.all((unit >= -1e-9) & (unit <= 1 + 1e-9), axis=1)


# Response scales: delays may be negative on slow inputs, so they use asinh(delay / s), which is
# logarithmic above a few s and linear through zero. The scale s of each response comes from its
# transform menu; 20 ps is the first-slice value.
DELAY_SCALE_PS = 20.0


def response_forward(kind, values, scale_ps=DELAY_SCALE_PS):
    values = np.asarray(values, dtype=float)
    if kind == "delay":
        return np.arcsinh(values / scale_ps)
    if kind == "slew":
        if np.any(values <= 0):
            raise ValueError("a slew must be positive to be fitted on a log scale")
        return np.log(values)
    if kind == "linear":
        return values
    raise ValueError(f"unknown response kind {kind!r}")


def response_inverse(kind, values, scale_ps=DELAY_SCALE_PS):
    values = np.asarray(values, dtype=float)
    if kind == "delay":
        return np.sinh(values) * scale_ps
    if kind == "slew":
        return np.exp(values)
    if kind == "linear":
        return values
    raise ValueError(f"unknown response kind {kind!r}")


@dataclass(frozen=True)
class Transform:
    """Shifts of the fitting axes and the delay scale of one response.

    Slew is fitted as log(slew + a), load as log(load + c), supply as log(vdd - v) and a delay as
    asinh(delay / s); temperature stays linear. With slew_load_axis 1 the difference of the slew and load
    axes is a fifth axis, along which an output's slew bends where the input slew overtakes the output's
    own.
    """
    slew_shift_ps: float = 0.0
    load_shift_ff: float = 0.0
    supply_shift_v: float = 0.45
    delay_scale_ps: float = DELAY_SCALE_PS
    slew_load_axis: float = 0.0

    def __post_init__(self):
        values = [self.slew_shift_ps, self.load_shift_ff, self.supply_shift_v, self.delay_scale_ps,
                  self.slew_load_axis]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)
                   for value in values):
            raise ValueError(f"transform values must be finite numbers, got {values}")
        slew, load, vdd = QUIET[0], QUIET[1], QUIET[2]
        if slew.low + self.slew_shift_ps <= 0:
            raise ValueError(f"slew shift {self.slew_shift_ps} ps leaves log(slew + a) undefined at {slew.low} ps")
        if load.low + self.load_shift_ff <= 0:
            raise ValueError(f"load shift {self.load_shift_ff} fF leaves log(load + c) undefined at {load.low} fF")
        if vdd.low - self.supply_shift_v <= 0:
            raise ValueError(f"supply shift {self.supply_shift_v} V leaves log(vdd - v) undefined at {vdd.low} V")
        if self.delay_scale_ps <= 0:
            raise ValueError(f"delay scale {self.delay_scale_ps} ps must be positive")
        if self.slew_load_axis not in (0, 1):
            raise ValueError(f"slew_load_axis {self.slew_load_axis} must be 0 (left out) or 1 (added)")

    def space(self):
        slew, load, vdd, temp = QUIET
        return Space((
            Axis(slew.name, slew.low, slew.high, log=True, shift=-float(self.slew_shift_ps)),
            Axis(load.name, load.low, load.high, log=True, shift=-float(self.load_shift_ff)),
            Axis(vdd.name, vdd.low, vdd.high, log=True, shift=float(self.supply_shift_v)),
            temp,
        ), derived=((0, 1),) if self.slew_load_axis else ())

    def text(self, kind):
        parts = [f"log(slew + {self.slew_shift_ps:g} ps)", f"log(load + {self.load_shift_ff:g} fF)",
                 f"log(vdd - {self.supply_shift_v:g} V)"]
        if self.slew_load_axis:
            parts.append("slew less load axis")
        if kind == "delay":
            parts.append(f"asinh(d / {self.delay_scale_ps:g} ps)")
        elif kind == "slew":
            parts.append("log(slew)")
        return ", ".join(parts)

    def as_dict(self):
        return {"slew_shift_ps": self.slew_shift_ps, "load_shift_ff": self.load_shift_ff,
                "supply_shift_v": self.supply_shift_v, "delay_scale_ps": self.delay_scale_ps,
                "slew_load_axis": self.slew_load_axis}
