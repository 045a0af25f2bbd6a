import numpy


class WaveformError(ValueError):
    pass


def _checked(time, value=None):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError("waveform has fewer than two points")
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) < 0):
        raise WaveformError("time is not finite and ascending")
    if value is None:
        return time
    value = numpy.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise WaveformError(f"{value.size} values against {time.size} time points")
    if not numpy.all(numpy.isfinite(value)):
        raise WaveformError("waveform holds a value that is not finite")
    return time, value


def crossings(time, value, threshold, edge="rise"):
    """Times at which the waveform crosses the threshold on the chosen edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= threshold
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    fraction = (threshold - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def differential_crossings(time, positive, negative, edge="rise"):
    """Zero crossings of positive - negative; a rise is positive going above negative."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    return crossings(time, positive - negative, 0.0, edge)


def timing_errors(reference, divider, skip=0):
    """PFD timing error of each reference cycle, divider edge minus reference edge.

    Edges are paired by count: the k-th divider edge after the first skipped ones
    meets the k-th reference edge, so a slipped cycle shows as a jump of one
    period and is never re-paired. Positive means the reference leads.
    """
    reference = numpy.asarray(reference, dtype=float)
    divider = numpy.asarray(divider, dtype=float)
    for name, edges in (("reference", reference), ("divider", divider)):
        if edges.ndim != 1 or edges.size == 0:
            raise WaveformError(f"no {name} edges")
        if not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
            raise WaveformError(f"{name} edges are not finite and ascending")
    divider = divider[skip:]
    count = min(reference.size, divider.size)
    if count == 0:
        raise WaveformError("no edge pairs")
    return reference[:count], divider[:count] - reference[:count]


def slipped_cycles(errors, period):
    """Count of cycle-to-cycle jumps in the timing error larger than half a reference period."""
    errors = numpy.asarray(errors, dtype=float)
    if period <= 0:
        raise WaveformError("period must be positive")
    return int(numpy.count_nonzero(numpy.abs(numpy.diff(errors)) > period / 2))


def phase_error_ps(errors, cycles=64):
    """Mean PFD timing error over the last cycles, in picoseconds."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise WaveformError(f"{errors.size} reference cycles, {cycles} needed")
    if not numpy.all(numpy.isfinite(errors[-cycles:])):
        raise WaveformError("timing error is not finite")
    return float(numpy.mean(errors[-cycles:]) * 1e12)


def oscillator_phase(edges, times):
    """Oscillator phase in cycles at the given times, interpolated between its rising edges."""
    edges = numpy.asarray(edges, dtype=float)
    times = numpy.asarray(times, dtype=float)
    if edges.size < 2 or numpy.any(numpy.diff(edges) <= 0):
        raise WaveformError("oscillator edges are too few or not ascending")
    if times.size and (times.min() < edges[0] or times.max() > edges[-1]):
        raise WaveformError("times lie outside the oscillator edges")
    return numpy.interp(times, edges, numpy.arange(edges.size, dtype=float))


def frequency(phase, times, start, stop, nominal=0.0):
    """Frequency as the slope of a least-squares line through the phase error in a window.

    phase is in cycles at each time (a reference edge); nominal is the channel
    frequency taken off before the fit, so that the fit sees the phase error.
    """
    phase = numpy.asarray(phase, dtype=float)
    times = numpy.asarray(times, dtype=float)
    if phase.shape != times.shape:
        raise WaveformError("phase and times differ in length")
    inside = (times >= start) & (times <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise WaveformError("fewer than three reference edges in the window")
    error = phase[inside] - nominal * times[inside]
    if not numpy.all(numpy.isfinite(error)):
        raise WaveformError("phase is not finite")
    slope = numpy.polyfit(times[inside] - times[inside].mean(), error, 1)[0]
    return float(nominal + slope)


def averaged(errors, cycles=8):
    """Means over consecutive groups of reference cycles; a partial last group is dropped."""
    errors = numpy.asarray(errors, dtype=float)
    groups = errors.size // cycles
    if groups == 0:
        raise WaveformError(f"fewer than {cycles} reference cycles")
    return errors[: groups * cycles].reshape(groups, cycles).mean(axis=1)


def model_error_pct(transistor, model, cycles=8):
    """RMS difference of two timing-error trajectories, each averaged over cycles, against the RMS of the first."""
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if transistor.shape != model.shape:
        raise WaveformError(f"trajectories of {transistor.size} and {model.size} cycles")
    if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(model))):
        raise WaveformError("trajectory is not finite")
    reference = averaged(transistor, cycles)
    difference = reference - averaged(model, cycles)
    scale = numpy.sqrt(numpy.mean(reference**2))
    if scale == 0:
        raise WaveformError("transistor trajectory is zero")
    return float(100 * numpy.sqrt(numpy.mean(difference**2)) / scale)


def event_edges(path, edge="rise"):
    """Transition times of a digital node from an ngspice eprint listing (time, then state such as 1s)."""
    from pathlib import Path

    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path.name}: no event listing")
    times, states = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or not fields[0][:1].isdigit():
            continue
        try:
            moment = float(fields[0])
        except ValueError:
            raise WaveformError(f"{path.name}: unreadable line {line.strip()!r}") from None
        if fields[1][:1] not in "01uU":
            raise WaveformError(f"{path.name}: unreadable state in {line.strip()!r}")
        times.append(moment)
        states.append(fields[1][0])
    if len(times) < 2:
        raise WaveformError(f"{path.name}: fewer than two events")
    times = numpy.array(times)
    if numpy.any(numpy.diff(times) < 0):
        raise WaveformError(f"{path.name}: event times go backwards")
    wanted = "1" if edge == "rise" else "0"
    return numpy.array([t for t, s, before in zip(times[1:], states[1:], states[:-1]) if s == wanted and before != wanted])


def ratios(oscillator, divider, tolerance=0.25):
    """Oscillator cycles between consecutive divider edges, from the interpolated oscillator phase.

    A count that lies further than tolerance from a whole number means a garbled
    edge list or a divider delay that moved by a large part of a cycle, and fails.
    """
    divider = numpy.asarray(divider, dtype=float)
    phase = oscillator_phase(oscillator, divider)
    counts = numpy.diff(phase)
    whole = numpy.rint(counts)
    worst = numpy.max(numpy.abs(counts - whole)) if counts.size else 0.0
    if worst > tolerance:
        raise WaveformError(f"divider count is {worst:.2f} cycles from a whole number")
    return whole.astype(int)


def sampled_ratios(time, ratio, divider, tolerance=0.1):
    """Division ratio of each divider cycle, read from a ratio waveform halfway between its edges."""
    time, ratio = _checked(time, ratio)
    divider = numpy.asarray(divider, dtype=float)
    if divider.size < 2:
        raise WaveformError("fewer than two divider edges")
    middle = (divider[1:] + divider[:-1]) / 2
    if middle[0] < time[0] or middle[-1] > time[-1]:
        raise WaveformError("divider edges lie outside the ratio waveform")
    values = numpy.interp(middle, time, ratio)
    whole = numpy.rint(values)
    if numpy.max(numpy.abs(values - whole)) > tolerance:
        raise WaveformError("ratio waveform is not a whole number between divider edges")
    return whole.astype(int)
