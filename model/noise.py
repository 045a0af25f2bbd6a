import math

import numpy

from model import code as pump_code
from model.filter import Filter
from model.loop import Loop, continuous_open_loop, open_loop, quantization_density

LOW = 1e4
HIGH = 50e6
CHANNEL = 3.0e9
MODULATOR_ORDER = 3
COUNT_CYCLES = 128


def grid(count=241):
    """Offsets from 10 kHz to 50 MHz, evenly spaced on a log axis."""
    return numpy.logspace(math.log10(LOW), math.log10(HIGH), count)


def _finite(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a list of at least two numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def checked(offsets, phase_noise):
    """Offsets rising and positive, and one finite phase noise in dBc/Hz for each."""
    offsets = _finite(offsets, "offsets")
    phase_noise = _finite(phase_noise, "phase noise")
    if offsets.shape != phase_noise.shape:
        raise ValueError(f"{offsets.size} offsets against {phase_noise.size} phase-noise values")
    if offsets[0] <= 0 or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("offsets must be positive and rising")
    return offsets, phase_noise


def jitter_seconds(offsets, phase_noise, carrier, low=LOW, high=HIGH):
    """RMS jitter from single-sideband phase noise in dBc/Hz, both sidebands, over low to high.

    The phase noise is interpolated in dB on a log offset axis, and the power is integrated
    over log offset, which is exact for a straight line in dB.
    """
    offsets, phase_noise = checked(offsets, phase_noise)
    if not (math.isfinite(carrier) and carrier > 0):
        raise ValueError(f"carrier {carrier!r} must be a positive frequency")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    fine = numpy.logspace(math.log10(low), math.log10(high), 4001)
    level = numpy.interp(numpy.log(fine), numpy.log(offsets), phase_noise)
    density = 10 ** (level / 10) * fine
    power = numpy.sum((density[1:] + density[:-1]) / 2 * numpy.diff(numpy.log(fine)))
    return math.sqrt(2 * power) / (2 * math.pi * carrier)


def jitter_ps(offsets, phase_noise, carrier, low=LOW, high=HIGH):
    return 1e12 * jitter_seconds(offsets, phase_noise, carrier, low, high)


def total(spectra):
    """Power sum in dBc/Hz of sources given on one offset grid."""
    if not spectra:
        raise ValueError("no phase-noise source to add")
    stacked = numpy.array([_finite(values, f"source {name}") for name, values in spectra.items()])
    return 10 * numpy.log10(numpy.sum(10 ** (stacked / 10), axis=0))


def to_dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase spectrum in rad^2/Hz."""
    phase_psd = numpy.asarray(phase_psd, dtype=float)
    if numpy.any(~numpy.isfinite(phase_psd)) or numpy.any(phase_psd <= 0):
        raise ValueError("phase spectrum must be positive and finite")
    return 10 * numpy.log10(phase_psd / 2)


def tuning_point(parameters, frequency):
    """Band, control and local oscillator gain where the band search would put a channel.

    The band is the one whose zero-control frequency lies nearest the channel, and the gain is
    the slope of a cubic through the band's five tuning points.
    """
    bands = parameters["bands"]
    band = min(bands, key=lambda item: abs(numpy.interp(0.0, item["controls_v"], item["frequencies_hz"]) - frequency))
    control, gain, zero = band_control(band["band"], band["controls_v"], band["frequencies_hz"], frequency)
    return band["band"], control, gain, zero


def nearest_centre(centres, frequency, every=False):
    """The band whose zero-control frequency lies nearest the channel, from the centres measured so far, or None.

    Where the centres measured are of adjacent bands and hold the channel between them, no
    other band can lie nearer, because the centres rise with the band; every says that the
    centres hold every band, and the nearest is then taken whatever the channel.
    """
    if not centres:
        raise ValueError("no band centre to choose from")
    measured = sorted(centres)
    adjacent = measured == list(range(measured[0], measured[-1] + 1))
    inside = centres[measured[0]] <= frequency <= centres[measured[-1]]
    if not every and not (adjacent and inside):
        return None
    return min(measured, key=lambda band: abs(centres[band] - frequency))


def band_control(band, controls, frequencies, frequency):
    """Control and gain where one band reaches the channel, from a cubic through its tuning points, and its zero-control frequency."""
    controls = numpy.asarray(controls, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"channel {frequency:g} Hz lies outside band {band}")
    fit = numpy.polynomial.Polynomial.fit(controls, frequencies, 3)
    roots = [root.real for root in (fit - frequency).roots() if abs(root.imag) < 1e-9 and controls[0] <= root.real <= controls[-1]]
    if not roots:
        raise ValueError(f"no control in band {band} reaches {frequency:g} Hz")
    control = min(roots, key=abs)
    gain = float(fit.deriv()(control))
    if gain <= 0:
        raise ValueError(f"band {band} has no positive gain at {control:+.3f} V")
    zero = float(numpy.interp(0.0, controls, frequencies))
    return float(control), gain, zero


def channel_code(zero, frequency, reference, table):
    """The long count of the channel's band and the pump code that the logic's ICP_TABLE rule gives for it."""
    ratio = frequency / reference
    nint = int(math.floor(ratio))
    nfrac = int(round((ratio - nint) * 2**24))
    count = int(zero / nint * COUNT_CYCLES / reference)
    return count, pump_code.code(count, nint, nfrac, table)


def loop_at(parameters, frequency=CHANNEL):
    """The linear loop of one channel from the loop parameters, with the pump code that the
    logic's ICP_TABLE rule gives for it."""
    reference = parameters["reference_hz"]
    ratio = frequency / reference
    band, control, gain, zero = tuning_point(parameters, frequency)
    count, code = channel_code(zero, frequency, reference, parameters["icp_table"])
    current = (parameters["pump"]["up_a"][code] + parameters["pump"]["down_a"][code]) / 2
    loop = Loop(reference=reference, pump_current=current, reset_time=parameters["pump"]["reset_s"], vco_gain=gain,
                ratio=ratio, filter=Filter.from_mapping(parameters["filter"]), delay=parameters["divider_delay_s"])
    return loop, {"band": band, "control_v": control, "vco_gain_hz_per_v": gain, "count": count, "code": code,
                  "pump_current_a": current, "ratio": ratio}


def transfers(loop, offsets):
    """Jitter transfer (reference to output) and error transfer (oscillator to output) of the
    sampled loop with its delay."""
    gain = open_loop(loop, offsets)
    return continuous_open_loop(loop, offsets) / (1 + gain), 1 / (1 + gain)


def timing_source(loop, offsets, timing_psd):
    """Output phase noise of timing noise at the detector input, in s^2/Hz one-sided."""
    carrier = loop.ratio * loop.reference
    jitter, _ = transfers(loop, offsets)
    return to_dbc((2 * math.pi * carrier) ** 2 * numpy.asarray(timing_psd, dtype=float) * numpy.abs(jitter) ** 2)


def pump_source(loop, offsets, current_psd):
    """Output phase noise of differential pump current noise in A^2/Hz, averaged over the cycle."""
    return timing_source(loop, offsets, numpy.asarray(current_psd, dtype=float) * (loop.period / loop.pump_current) ** 2)


def control_source(loop, offsets, voltage_psd, gain=None):
    """Output phase noise of open-loop voltage noise at the oscillator's control (or of its supply
    with gain the pushing), in V^2/Hz."""
    gain = loop.vco_gain if gain is None else gain
    offsets = numpy.asarray(offsets, dtype=float)
    _, error = transfers(loop, offsets)
    return to_dbc(gain**2 * numpy.asarray(voltage_psd, dtype=float) / offsets**2 * numpy.abs(error) ** 2)


def oscillator_source(loop, offsets, free_running):
    """Output phase noise of the free-running oscillator's phase noise in dBc/Hz."""
    _, error = transfers(loop, offsets)
    return numpy.asarray(free_running, dtype=float) + 20 * numpy.log10(numpy.abs(error))


def modulator_source(loop, offsets, order=MODULATOR_ORDER):
    """Output phase noise of a MASH modulator's quantization, from the divider-phase density of
    model.loop."""
    offsets = numpy.asarray(offsets, dtype=float)
    jitter, _ = transfers(loop, offsets)
    return to_dbc((2 * math.pi) ** 2 * quantization_density(offsets, loop.period, order) * numpy.abs(jitter) ** 2)


def free_running(offsets, rate_psd):
    """Oscillator phase noise from the cycle-averaged spectrum of phase rate, rad^2/s^2/Hz, one
    value or one for each offset.

    This is the Hajimiri and Lee form, L = mean(Gamma_eff^2) S_i / (2 q_max^2 dw^2), with the
    impulse sensitivity already folded into the rate.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    rate_psd = numpy.broadcast_to(numpy.asarray(rate_psd, dtype=float), offsets.shape)
    if not numpy.all(numpy.isfinite(rate_psd)) or numpy.any(rate_psd <= 0):
        raise ValueError("phase-rate spectrum must be positive and finite")
    return to_dbc(rate_psd / (2 * math.pi * offsets) ** 2)


def upconverted(offsets, transfer, current_psd):
    """Oscillator phase noise of low-frequency current noise in A^2/Hz, which moves the phase rate
    by transfer (rad/s per A, one value or one for each offset)."""
    offsets = numpy.asarray(offsets, dtype=float)
    transfer = numpy.broadcast_to(numpy.asarray(transfer, dtype=float), offsets.shape)
    if not numpy.all(numpy.isfinite(transfer)) or numpy.any(transfer <= 0):
        raise ValueError("transfer must be positive and finite")
    return to_dbc(transfer**2 * numpy.asarray(current_psd, dtype=float) / (2 * math.pi * offsets) ** 2)
