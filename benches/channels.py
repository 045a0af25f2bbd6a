import math
from dataclasses import dataclass

import numpy

REFERENCE = 125e6
FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
LOWEST = 2.925e9
HIGHEST = 3.075e9
COUNT = 64
EDGE_INSET = 5e6
CONTROL_RANGE = (-0.8, 0.8)
SHORT_WINDOW = 32
LONG_WINDOW = 128
BANDS = 4

# Fractions 2^-9 and 2^-7 from an integer put the modulator's tones at 244 kHz and
# 977 kHz, and 2^-10 and 2^-7 from one half at twice those, inside the loop's band.
SPECIAL = (
    (24, 0),
    (24, 1 << 15),
    (23, MODULUS - (1 << 15)),
    (24, 1 << 17),
    (23, MODULUS - (1 << 17)),
    (23, (1 << 23) + (1 << 14)),
    (24, (1 << 23) - (1 << 14)),
    (24, (1 << 23) + (1 << 17)),
)


class ChannelError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Channel:
    nint: int
    nfrac: int

    def __post_init__(self):
        for name in ("nint", "nfrac"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
                raise ChannelError(f"channel {name} = {value!r} is not an integer")
        if not 19 <= self.nint <= 27 or not 0 <= self.nfrac < MODULUS:
            raise ChannelError(f"channel {self.nint} + {self.nfrac} / 2^24 is outside the registers' range")

    @property
    def ratio(self):
        return self.nint + self.nfrac / MODULUS

    @property
    def frequency(self):
        return self.ratio * REFERENCE

    @property
    def fraction(self):
        return self.nfrac / MODULUS

    @classmethod
    def at(cls, frequency):
        if not math.isfinite(frequency) or frequency <= 0:
            raise ChannelError(f"channel frequency {frequency!r} is not a positive number")
        steps = round(frequency / REFERENCE * MODULUS)
        return cls(steps >> FRACTION_BITS, steps & (MODULUS - 1))


def band_edges(tuning):
    """Lowest and highest frequency of each band, from {band: (controls, frequencies)}."""
    edges = []
    for band in sorted(tuning):
        controls, frequencies = checked_curve(*tuning[band])
        if controls[0] > CONTROL_RANGE[0] + 1e-9 or controls[-1] < CONTROL_RANGE[1] - 1e-9:
            raise ChannelError(f"band {band} tuning does not reach both ends of the control range")
        edges.append((float(frequencies[0]), float(frequencies[-1])))
    return edges


def inside(channel):
    """The channel, moved by one fraction step where rounding put it just outside the range."""
    steps = channel.nint * MODULUS + channel.nfrac
    if channel.frequency < LOWEST:
        steps += 1
    elif channel.frequency > HIGHEST:
        steps -= 1
    return Channel(steps >> FRACTION_BITS, steps & (MODULUS - 1))


def channel_set(edges=()):
    """The 64 test channels for bands with the given (lowest, highest) edges.

    The channels start evenly spread over the range. Each channel of SPECIAL, and each
    channel 5 MHz inside a band edge that lies in the range, then takes the place of the
    nearest evenly spread channel not yet taken.
    """
    grid = numpy.linspace(LOWEST, HIGHEST, COUNT)
    chosen = [inside(Channel.at(frequency)) for frequency in grid]
    taken = numpy.zeros(COUNT, dtype=bool)

    wanted = [Channel(*pair) for pair in SPECIAL]
    for low, high in edges:
        if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
            raise ChannelError(f"band edges {low!r} and {high!r} are not an ascending pair")
        for frequency in (low + EDGE_INSET, high - EDGE_INSET):
            if LOWEST <= frequency <= HIGHEST:
                wanted.append(inside(Channel.at(frequency)))

    for channel in wanted:
        distance = numpy.where(taken, numpy.inf, numpy.abs(grid - channel.frequency))
        index = int(numpy.argmin(distance))
        if not math.isfinite(distance[index]):
            raise ChannelError("more special channels than test channels")
        chosen[index] = channel
        taken[index] = True

    chosen = sorted(set(chosen))
    if len(chosen) != COUNT:
        raise ChannelError(f"{len(chosen)} distinct test channels, not {COUNT}")
    return chosen


def _counts(frequency, nint, window):
    """Divider edges that a window of reference cycles can hold, over every window phase."""
    edges = frequency / nint * window / REFERENCE
    low = math.floor(edges)
    return (low,) if edges == low else (low, low + 1)


def _error(channel, count, window):
    """Target less measurement in units of 125 MHz / 128, as a whole part and the fraction's 17 low bits."""
    scaled = count * (LONG_WINDOW // window)
    return (LONG_WINDOW - scaled) * channel.nint + (channel.nfrac >> 17), channel.nfrac & 0x1FFFF


def band_search(channel, centres, half_step, reach):
    """Every (band, count) that the band search can end on, over the phases of its count windows.

    centres are the band frequencies at zero differential control, band 0 lowest. Two
    short trials set band[1] then band[0], each going up unless the target lies more than
    half_step below the count. One long count in that band ends the search when it lies
    within half_step of the target; otherwise the band moves toward the target by the
    error rounded to whole bands (half_step is half a band) and counts once more. A target
    beyond half_step below band 0's count or above band 3's is kept in that band when its
    error lies within reach. A recount whose error has changed sign puts the target
    between the two bands, and the nearer of the two counts is kept; an error beyond
    half_step on the same side after that, or a move beyond the end bands, is a failed
    search, given as count None.
    """
    centres = [float(value) for value in centres]
    if len(centres) != BANDS or not all(math.isfinite(value) and value > 0 for value in centres):
        raise ChannelError(f"band centres {centres!r} are not {BANDS} positive numbers")
    if any(second <= first for first, second in zip(centres, centres[1:])):
        raise ChannelError("band centres do not rise with the band code")
    if isinstance(half_step, bool) or not isinstance(half_step, int) or not 0 < half_step < 256:
        raise ChannelError(f"half band step {half_step!r} must be a whole count from 1 to 255")
    if isinstance(reach, bool) or not isinstance(reach, int) or not 0 <= reach < 256:
        raise ChannelError(f"end reach {reach!r} must be a whole count from 0 to 255")

    def upward(count, window):
        error, fraction = _error(channel, count, window)
        return error > -half_step or (error == -half_step and fraction != 0)

    def outside(count):
        error, fraction = _error(channel, count, LONG_WINDOW)
        if error > half_step or (error == half_step and fraction != 0):
            return 3 if error >= 5 * half_step else 2 if error >= 3 * half_step else 1
        if error < -half_step:
            return -(3 if -error > 5 * half_step else 2 if -error > 3 * half_step else 1)
        return 0

    def held(band, moves, count):
        error, fraction = _error(channel, count, LONG_WINDOW)
        if moves > 0 and band == BANDS - 1:
            return not (error > reach or (error == reach and fraction != 0))
        if moves < 0 and band == 0:
            return not error < -reach
        return False

    outcomes = set()
    for first in _counts(centres[2], channel.nint, SHORT_WINDOW):
        upper = int(upward(first, SHORT_WINDOW))
        for second in _counts(centres[2 * upper + 1], channel.nint, SHORT_WINDOW):
            band = 2 * upper + int(upward(second, SHORT_WINDOW))
            for count in _counts(centres[band], channel.nint, LONG_WINDOW):
                moves = outside(count)
                if moves == 0 or held(band, moves, count):
                    outcomes.add((band, count))
                elif not 0 <= band + moves < BANDS:
                    outcomes.add((band, None))
                else:
                    moved = band + moves
                    for recount in _counts(centres[moved], channel.nint, LONG_WINDOW):
                        again = outside(recount)
                        if again == 0 or held(moved, again, recount):
                            outcomes.add((moved, recount))
                        elif (again > 0) != (moves > 0):
                            # between the two bands: the nearer one, the new one on a tie
                            first = abs(_error(channel, count, LONG_WINDOW)[0])
                            second = abs(_error(channel, recount, LONG_WINDOW)[0])
                            outcomes.add((band, count) if first < second else (moved, recount))
                        else:
                            outcomes.add((moved, None))
    return sorted(outcomes, key=lambda item: (item[0], -1 if item[1] is None else item[1]))


def checked_curve(controls, frequencies):
    controls = numpy.asarray(controls, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape or controls.size < 3:
        raise ChannelError("a tuning curve needs at least three (control, frequency) points")
    if not (numpy.all(numpy.isfinite(controls)) and numpy.all(numpy.isfinite(frequencies))):
        raise ChannelError("a tuning curve holds a value that is not a number")
    if numpy.any(numpy.diff(controls) <= 0) or numpy.any(numpy.diff(frequencies) <= 0):
        raise ChannelError("a tuning curve must rise with the control")
    return controls, frequencies


def settled_control(controls, frequencies, target):
    """Differential control at which the band runs at target, on a monotone cubic through the points."""
    from scipy.interpolate import PchipInterpolator

    controls, frequencies = checked_curve(controls, frequencies)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ChannelError(f"{target / 1e6:.3f} MHz lies outside the band's {frequencies[0] / 1e6:.1f} "
                           f"to {frequencies[-1] / 1e6:.1f} MHz")
    curve = PchipInterpolator(controls, frequencies)
    low, high = controls[0], controls[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain_at(controls, frequencies, control):
    """Slope of the monotone cubic through the tuning points, in hertz per volt."""
    from scipy.interpolate import PchipInterpolator

    controls, frequencies = checked_curve(controls, frequencies)
    if not controls[0] <= control <= controls[-1]:
        raise ChannelError(f"control {control:+.3f} V lies outside the tuned span")
    return float(PchipInterpolator(controls, frequencies).derivative()(control))
