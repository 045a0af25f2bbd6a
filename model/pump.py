import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Line:
    """Net differential charge a cycle against PFD timing error: slope up for a leading
    reference, slope down for a lagging one, and a fixed charge offset."""

    up: float
    down: float
    offset: float = 0.0

    def __call__(self, error):
        return (self.up * error if error > 0 else self.down * error) + self.offset


def ideal(pump_current):
    """Net differential charge a cycle against PFD timing error, equal currents."""
    return Line(pump_current, pump_current)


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
    return Line(up, down, (up - down) * reset_time + offset)


def measured(up, down, intercept=0.0):
    """Charge of a pump from its bench: the up and down currents of the code and the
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

    return Line(up, down, -(up + down) / 2 * intercept)

