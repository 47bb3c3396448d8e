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
# The supply is scaled as log(vdd - 0.45 V), near the devices' threshold, which straightens the steep
# rise of delay at low supply; 5-fold cross-validation on training points preferred it to a linear axis.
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
    """An input box with a transform for each axis, mapped to the unit cube."""

    def __init__(self, axes=QUIET):
        self.axes = tuple(axes)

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
        return np.column_stack([axis.to_unit(points[:, i]) for i, axis in enumerate(self.axes)])

    def from_unit(self, unit):
        unit = np.atleast_2d(np.asarray(unit, dtype=float))
        return np.column_stack([axis.from_unit(unit[:, i]) for i, axis in enumerate(self.axes)])

    def corners(self):
        # every combination of low and high ends, exactly
        return np.array(list(itertools.product(*[(axis.low, axis.high) for axis in self.axes])))

    def contains(self, points):
        unit = self.to_unit(points)
        return np.all((unit >= -1e-9) & (unit <= 1 + 1e-9), axis=1)


# Response scales: delays may be negative on slow inputs, so they use asinh(delay / 20 ps), which is
# logarithmic above about 40 ps and linear through zero; cross-validation preferred 20 ps to 1 ps.
DELAY_SCALE_PS = 20.0


def response_forward(kind, values):
    values = np.asarray(values, dtype=float)
    if kind == "delay":
        return np.arcsinh(values / DELAY_SCALE_PS)
    if kind == "slew":
        if np.any(values <= 0):
            raise ValueError("a slew must be positive to be fitted on a log scale")
        return np.log(values)
    if kind == "linear":
        return values
    raise ValueError(f"unknown response kind {kind!r}")


def response_inverse(kind, values):
    values = np.asarray(values, dtype=float)
    if kind == "delay":
        return np.sinh(values) * DELAY_SCALE_PS
    if kind == "slew":
        return np.exp(values)
    if kind == "linear":
        return values
    raise ValueError(f"unknown response kind {kind!r}")
