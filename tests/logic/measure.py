import numpy

WINDOW = 1e-6
TOLERANCE = 1e-6


class MeasureError(ValueError):
    pass


def _check(times, phases):
    times = numpy.asarray(times, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise MeasureError("times and phases must be one-dimensional and of equal length")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(phases))):
        raise MeasureError("times or phases hold a value that is not a number")
    if len(times) > 1 and numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("times do not increase")
    return times, phases


def frequency_error(times, phases, frequency, window=WINDOW):
    """Relative frequency error against the channel, as the least-squares slope of the
    oscillator's phase error over each window of reference edges, at each window's centre.

    phases are the oscillator's cycles at each reference edge.
    """
    times, phases = _check(times, phases)
    if not numpy.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"channel frequency {frequency!r} must be positive")
    step = numpy.median(numpy.diff(times)) if len(times) > 1 else 0.0
    points = int(round(window / step)) + 1 if step > 0 else 0
    if points < 3 or len(times) < points:
        raise MeasureError(f"{len(times)} reference edges do not fill a {window:g} s window")
    error = phases - frequency * times
    x = numpy.lib.stride_tricks.sliding_window_view(times, points)
    y = numpy.lib.stride_tricks.sliding_window_view(error, points)
    x = x - x.mean(axis=1, keepdims=True)
    y = y - y.mean(axis=1, keepdims=True)
    slope = (x * y).sum(axis=1) / (x * x).sum(axis=1)
    centres = times[points // 2: points // 2 + len(slope)]
    return centres, slope / frequency


def frequency_spread(times, phases, frequency, since, window=WINDOW):
    """RMS and peak magnitude of the frequency error, as fractions, over the windows centred at or after since."""
    centres, error = frequency_error(times, phases, frequency, window)
    inside = error[centres >= since]
    if inside.size == 0:
        raise MeasureError(f"no window is centred at or after {since:g} s")
    return float(numpy.sqrt(numpy.mean(inside**2))), float(numpy.max(numpy.abs(inside)))


def settled_time(times, phases, frequency, tolerance=TOLERANCE, window=WINDOW):
    """First window centre from which the frequency error stays within tolerance, or None."""
    centres, error = frequency_error(times, phases, frequency, window)
    outside = numpy.flatnonzero(numpy.abs(error) > tolerance)
    if len(outside) == 0:
        return float(centres[0])
    if outside[-1] == len(centres) - 1:
        return None
    return float(centres[outside[-1] + 1])


def lock_asserted_time(times, lock):
    """Reference edge from which lock stays high to the end of the run, or None."""
    times = numpy.asarray(times, dtype=float)
    lock = numpy.asarray(lock)
    if lock.shape != times.shape or len(times) == 0:
        raise MeasureError("lock and times must be of equal length")
    if not numpy.all((lock == 0) | (lock == 1)):
        raise MeasureError("lock holds a value other than 0 and 1")
    if lock[-1] != 1:
        return None
    low = numpy.flatnonzero(lock == 0)
    return float(times[0] if len(low) == 0 else times[low[-1] + 1])


def held(times, phases, lock, frequency, hold, tolerance=TOLERANCE, window=WINDOW):
    """True when lock is asserted and the frequency is within tolerance from at least hold
    before the last reference edge to the end of the run."""
    asserted = lock_asserted_time(times, lock)
    settled = settled_time(times, phases, frequency, tolerance, window)
    if asserted is None or settled is None:
        return False
    return max(asserted, settled) <= float(numpy.asarray(times)[-1]) - hold


def lock_time(times, phases, lock, frequency, enable_time, tolerance=TOLERANCE, window=WINDOW):
    """Time from enable until lock is asserted and the frequency is within tolerance, both
    for the rest of the run. A run that ends before either is raises MeasureError."""
    asserted = lock_asserted_time(times, lock)
    if asserted is None:
        raise MeasureError("lock is low at the end of the run")
    settled = settled_time(times, phases, frequency, tolerance, window)
    if settled is None:
        raise MeasureError("frequency is outside the tolerance at the end of the run")
    return max(asserted, settled) - enable_time
