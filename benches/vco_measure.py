import math

import numpy

CONTROL_SPAN = 1.6


class MeasureError(ValueError):
    pass


def rising_crossings(time, signal, start=0.0):
    """Times where the signal rises through zero after start, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    keep = time >= start
    time, signal = time[keep], signal[keep]
    edges = numpy.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[edges] - signal[edges] * (time[edges + 1] - time[edges]) / (signal[edges + 1] - signal[edges])


def frequency(time, signal, start=0.0, cycles=8):
    """Mean frequency over whole cycles after start; fewer than the given cycles is a failure."""
    edges = rising_crossings(time, signal, start)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start:g} s, at least {cycles + 1} needed")
    periods = numpy.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise MeasureError("period varies by more than half, the waveform is not a settled oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peak_to_peak(time, signal, start=0.0, cycles=8):
    """Mean of each cycle's maximum less the mean of each cycle's minimum, cycle by rising crossing."""
    edges = rising_crossings(time, signal, start)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start:g} s, at least {cycles + 1} needed")
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    highs, lows = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        if inside.sum() < 4:
            raise MeasureError("fewer than 4 samples in a cycle")
        highs.append(signal[inside].max())
        lows.append(signal[inside].min())
    return float(numpy.mean(highs) - numpy.mean(lows))


def tuning_figures(curves):
    """Band figures from {band: [(control, frequency), ...]} in hertz and volts of ctrl_p - ctrl_n."""
    if sorted(curves) != list(range(len(curves))) or len(curves) < 2:
        raise MeasureError("bands must be numbered from 0 with at least two of them")
    figures = {}
    spans, lows, highs, means, spreads = [], [], [], [], []
    for band in range(len(curves)):
        points = sorted(curves[band])
        controls = numpy.array([point[0] for point in points])
        values = numpy.array([point[1] for point in points])
        if len(points) < 3 or not numpy.all(numpy.isfinite(values)):
            raise MeasureError(f"band {band} has fewer than three measured points")
        slopes = numpy.diff(values) / numpy.diff(controls)
        if numpy.any(slopes <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with ctrl_p - ctrl_n")
        mean = (values[-1] - values[0]) / (controls[-1] - controls[0])
        lows.append(values[0])
        highs.append(values[-1])
        spans.append(values[-1] - values[0])
        means.append(mean)
        spreads.append(100 * numpy.max(numpy.abs(slopes - mean)) / mean)
        figures[f"span_band{band}_mhz"] = spans[-1] / 1e6
        figures[f"kvco_band{band}_mhz_per_v"] = mean / 1e6
        figures[f"kvco_spread_band{band}_pct"] = spreads[-1]
    overlaps, shares = [], []
    for band in range(len(curves) - 1):
        if lows[band + 1] <= lows[band]:
            raise MeasureError(f"band {band + 1} does not start above band {band}")
        overlaps.append(highs[band] - lows[band + 1])
        shares.append(100 * overlaps[-1] / min(spans[band], spans[band + 1]))
    figures["fmin_mhz"] = min(lows) / 1e6
    figures["fmax_mhz"] = max(highs) / 1e6
    figures["overlap_pct"] = min(shares)
    figures["overlap_mhz"] = min(overlaps) / 1e6
    figures["kvco_mhz_per_v"] = float(numpy.mean(means)) / 1e6
    figures["kvco_spread_pct"] = max(spreads)
    figures["kvco_band_ratio"] = max(means) / min(means)
    return figures


def common_mode_gain(pairs):
    """Worst frequency change per volt of common-mode control from [(step volts, low hertz, high hertz), ...]."""
    if not pairs:
        raise MeasureError("no common-mode points")
    gains = []
    for step, low, high in pairs:
        if not (step > 0 and math.isfinite(low) and math.isfinite(high)):
            raise MeasureError("common-mode point without a positive step and two frequencies")
        gains.append((high - low) / step)
    return max(gains, key=abs) / 1e6


def pushing(points):
    """Frequency change per volt of supply, in MHz/V, between the lowest and highest of [(volts, hertz), ...]."""
    points = sorted(points)
    if len(points) < 2 or not all(math.isfinite(volts) and math.isfinite(hertz) and hertz > 0 for volts, hertz in points):
        raise MeasureError("pushing needs two finite supply points")
    (low, low_hertz), (high, high_hertz) = points[0], points[-1]
    if high - low <= 0:
        raise MeasureError("pushing needs two different supplies")
    return (high_hertz - low_hertz) / (high - low) / 1e6


def amplitude(time, difference, start=0.0):
    """Peak amplitude a side of a balanced pair, from the peak-to-peak of its difference."""
    return peak_to_peak(time, difference, start) / 4


def window_mean(time, value, first, last):
    """Time-weighted mean of a sampled value between two times."""
    inside = (time >= first) & (time <= last)
    if inside.sum() < 20:
        raise MeasureError(f"fewer than 20 samples between {first:g} and {last:g} s")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_capacitance(time, current, start, at, step):
    """Capacitance of a port from the charge it takes after a voltage step at a given time.

    The charge is the running integral of the pin current less its mean before the step, averaged over
    the settled second half of the record after the step and less its average before the step, so that
    the oscillator's ripple on the pin cancels over whole cycles."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 3:
        raise MeasureError("current record is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise MeasureError("current record holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step must be finite and not zero")
    if not time[0] <= start < at < time[-1]:
        raise MeasureError("the step lies outside the record")
    leakage = window_mean(time, current, start, at)
    charge = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1] - 2 * leakage) / 2)])
    before = window_mean(time, charge, start, at)
    after = window_mean(time, charge, at + (time[-1] - at) / 2, time[-1])
    return (after - before) / step
