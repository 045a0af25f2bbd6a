import math
from dataclasses import dataclass, field

import numpy

# the half span of the three points that carry a curve bent at zero error; any span gives
# the same curve, since it is continued with its end slopes
BEND_SPAN = 1e-9


class CurveError(ValueError):
    pass


def _values(values, name):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise CurveError(f"curve {name} {values!r} is not a list of numbers")
    tidy = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating, numpy.integer)) \
                or not math.isfinite(value):
            raise CurveError(f"curve {name} hold {value!r}, which is not a finite number")
        tidy.append(float(value))
    return tuple(tidy)


@dataclass(frozen=True)
class Curve:
    """Charge a cycle against the detector's timing error, straight between its points and
    continued with its end slopes. errors rise; charges hold one value an error."""

    errors: tuple
    charges: tuple
    points: numpy.ndarray = field(init=False, repr=False, compare=False)
    slopes: numpy.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        errors, charges = _values(self.errors, "errors"), _values(self.charges, "charges")
        if len(errors) < 2 or len(errors) != len(charges):
            raise CurveError(f"a curve needs two or more points, one charge an error ({len(errors)} errors, "
                             f"{len(charges)} charges)")
        if any(second <= first for first, second in zip(errors, errors[1:])):
            raise CurveError("curve errors do not rise")
        object.__setattr__(self, "errors", errors)
        object.__setattr__(self, "charges", charges)
        object.__setattr__(self, "points", numpy.array([errors, charges]))
        object.__setattr__(self, "slopes", numpy.diff(charges) / numpy.diff(errors))

    def _segment(self, error):
        index = numpy.searchsorted(self.points[0], error, side="right") - 1
        return numpy.clip(index, 0, len(self.errors) - 2)

    def __call__(self, error):
        """Charge at an error (a number or an array)."""
        value = numpy.asarray(error, dtype=float)
        index = self._segment(value)
        charge = self.points[1][index] + self.slopes[index] * (value - self.points[0][index])
        return float(charge) if charge.ndim == 0 else charge

    def gain(self, error):
        """Incremental gain, the slope of the segment that holds the error; at a point, the segment above it."""
        gain = self.slopes[self._segment(numpy.asarray(error, dtype=float))]
        return float(gain) if numpy.ndim(gain) == 0 else gain

    def mean_gain(self, errors):
        """Incremental gain averaged over a run's timing errors."""
        errors = numpy.asarray(errors, dtype=float)
        if errors.size == 0 or not numpy.all(numpy.isfinite(errors)):
            raise CurveError("the gain is averaged over no errors or over one that is not a number")
        return float(numpy.mean(self.gain(errors.ravel())))

    @property
    def zero(self):
        """The one error at which the charge is zero; a curve that never crosses zero, or crosses it again, raises."""
        errors, charges = self.points
        found = []
        # the first segment continued downwards and the last upwards
        if self.slopes[0] != 0 and charges[0] / self.slopes[0] > 0:
            found.append(errors[0] - charges[0] / self.slopes[0])
        for k in range(len(errors) - 1):
            if charges[k] == 0:
                found.append(errors[k])
            elif charges[k] * charges[k + 1] < 0:
                found.append(errors[k] - charges[k] / self.slopes[k])
        if charges[-1] == 0:
            found.append(errors[-1])
        elif self.slopes[-1] != 0 and charges[-1] / self.slopes[-1] < 0:
            found.append(errors[-1] - charges[-1] / self.slopes[-1])
        if len(found) != 1:
            raise CurveError(f"the charge crosses zero {len(found)} times, not once")
        return float(found[0])

    def scaled(self, factor):
        """The curve of a pump whose currents are factor times these."""
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise CurveError(f"curve scale {factor!r} is not a positive number")
        return Curve(self.errors, tuple(factor * charge for charge in self.charges))


def bent(up, down, offset=0.0):
    """Charge of slope up for a leading reference and down for a lagging one, offset at zero error."""
    return Curve((-BEND_SPAN, 0.0, BEND_SPAN), (offset - down * BEND_SPAN, offset, offset + up * BEND_SPAN))


def ideal(pump_current):
    """Net differential charge a cycle against PFD timing error, equal currents."""
    return bent(pump_current, pump_current)


def mismatched(pump_current, reset_time, imbalance=0.0, offset=0.0):
    """Charge of a pump whose up current exceeds its down current by imbalance (a fraction).

    Both currents flow for the minimum pulse every cycle, so the imbalance acts on the
    reset time even in lock. offset is a fixed differential charge a cycle, the share of
    the common-mode charge that the common-mode feedback returns unequally to the lines.
    """
    for name, value in (("pump_current", pump_current), ("reset_time", reset_time),
                        ("imbalance", imbalance), ("offset", offset)):
        if not math.isfinite(value):
            raise ValueError(f"pump {name} = {value!r} is not a number")
    if pump_current <= 0 or reset_time <= 0 or abs(imbalance) >= 2:
        raise ValueError("pump current and reset time must be positive and the imbalance below 2")

    up = pump_current * (1 + imbalance / 2)
    down = pump_current * (1 - imbalance / 2)
    # up * (reset + lead) - down * (reset + lag), one line each side of zero
    return bent(up, down, (up - down) * reset_time + offset)


def measured(up, down, intercept=0.0):
    """Charge of a pump from its held currents: the up and down currents of the code and the
    intercept of lead and lag charges (the timing error of zero net charge).

    The slope is the up current for a leading reference and the down current for a
    lagging one, so a mismatch bends the curve at zero error. The minimum pulse's
    mismatch charge and any injected charge are inside the measured intercept, and
    are not added again.
    """
    for name, value in (("up", up), ("down", down), ("intercept", intercept)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"pump {name} = {value!r} is not a number")
    if up <= 0 or down <= 0:
        raise ValueError("pump up and down currents must be positive")

    return bent(up, down, -(up + down) / 2 * intercept)


def overlap_current(charge, current, reset, error):
    """Differential current while both detector outputs are high, which brings the cycle's
    charge to the curve's: the held current has flowed for the error already."""
    return (charge(error) - current * error) / reset


def common_overlap_current(common, current, reset, lock_charge, error):
    """Current sunk from both lines together while both detector outputs are high.

    The held current has been sunk for the error already, and the cycle's whole charge is
    the lock figure plus the common-mode curve at the error. Without a curve the overlap
    sinks the lock figure alone, so the common-mode charge then grows by the held current
    per second of error.
    """
    if common is None:
        return lock_charge / reset
    return (lock_charge + common(error) - current * abs(error)) / reset
