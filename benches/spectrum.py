import math

import numpy

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
PADDING = 4


class SpectrumError(ValueError):
    pass


def dither_bits(cycles):
    """The modulator's dither source, x^17 + x^14 + 1 in XNOR form from zero, one bit a cycle."""
    state = 0
    bits = numpy.zeros(cycles, dtype=numpy.int64)
    for n in range(cycles):
        bits[n] = state >> 16 & 1
        state = (state << 1 & 0x1FFFF) | (~(state >> 16 ^ state >> 13) & 1)
    return bits


def mash111(nfrac, cycles, dither=True):
    """Offsets from nint of a MASH 1-1-1 with whole accumulators, -3 to +4, one a divider cycle.

    Each accumulator adds the residue that the one before held a cycle earlier, and the
    carries are combined as z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, as in the RTL.
    """
    if isinstance(nfrac, bool) or not isinstance(nfrac, (int, numpy.integer)) or not 0 <= nfrac < MODULUS:
        raise SpectrumError(f"fraction {nfrac!r} is not a 24-bit word")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise SpectrumError(f"cycles = {cycles!r} must be a positive integer")
    bits = dither_bits(cycles) if dither else numpy.zeros(cycles, dtype=numpy.int64)
    first = second = third = 0
    carries = numpy.zeros((cycles + 2, 3), dtype=numpy.int64)
    for n in range(cycles):
        total1 = first + int(nfrac) + int(bits[n])
        total2 = second + first
        total3 = third + second
        carries[n + 2] = (total1 >> FRACTION_BITS, total2 >> FRACTION_BITS, total3 >> FRACTION_BITS)
        first, second, third = total1 & (MODULUS - 1), total2 & (MODULUS - 1), total3 & (MODULUS - 1)
    c1, c2, c3 = carries[:, 0], carries[:, 1], carries[:, 2]
    now = slice(2, None)
    once = slice(1, -1)
    twice = slice(0, -2)
    return c1[twice] + c2[once] - c2[twice] + c3[now] - 2 * c3[once] + c3[twice]


def oscillator_phase(ratios, errors, ratio, reference):
    """Oscillator phase in radians at each divider edge, less the carrier's.

    Divider edge k closes the oscillator cycles of ratios[0..k] and comes errors[k]
    after reference edge k, so the oscillator's excess phase there is the running sum of
    ratio less the channel's ratio, less the carrier's cycles in the timing error.
    """
    ratios = numpy.asarray(ratios, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if ratios.ndim != 1 or ratios.shape != errors.shape or ratios.size < 2:
        raise SpectrumError("ratios and timing errors must be one-dimensional and of equal length")
    if not (numpy.all(numpy.isfinite(ratios)) and numpy.all(numpy.isfinite(errors))):
        raise SpectrumError("ratios or timing errors hold a value that is not a number")
    for name, value in (("ratio", ratio), ("reference", reference)):
        if not math.isfinite(value) or value <= 0:
            raise SpectrumError(f"{name} {value!r} is not a positive number")
    cycles = numpy.cumsum(ratios - ratio)
    return 2 * math.pi * (cycles - ratio * reference * errors)


def window(points):
    """Four-term Blackman-Harris window; sidelobes below -92 dB, main lobe four bins each side."""
    n = numpy.arange(points)
    terms = (0.35875, 0.48829, 0.14128, 0.01168)
    return sum((-1) ** k * a * numpy.cos(2 * math.pi * k * n / points) for k, a in enumerate(terms))


def phase_tones(phase, rate):
    """Frequencies and peak amplitudes (radians) of a phase sequence sampled at rate.

    The sequence loses its straight-line fit, is windowed and padded four times, and each
    bin reads as the peak amplitude of a tone at that frequency. Noise in a bin reads the
    same way, so the largest bin bounds the largest tone from above.
    """
    phase = numpy.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 256 or not numpy.all(numpy.isfinite(phase)):
        raise SpectrumError("a phase sequence must be finite, one-dimensional and at least 256 long")
    if not math.isfinite(rate) or rate <= 0:
        raise SpectrumError(f"sample rate {rate!r} is not a positive number")
    index = numpy.arange(phase.size)
    phase = phase - numpy.polyval(numpy.polyfit(index, phase, 1), index)
    weights = window(phase.size)
    spectrum = numpy.fft.rfft(phase * weights, PADDING * phase.size)
    return numpy.fft.rfftfreq(PADDING * phase.size, 1 / rate), 2 * numpy.abs(spectrum) / numpy.sum(weights)


def largest_tone(phase, rate, low, high=None):
    """Frequency and level in dBc of the largest tone of a phase sequence between low and high.

    A phase tone of peak amplitude A radians puts each sideband at A / 2 of the carrier.
    low must lie at least eight bins above zero, so that the line fit's residue and the
    window's main lobe around zero stay out.
    """
    frequency, amplitude = phase_tones(phase, rate)
    high = rate / 2 if high is None else high
    resolution = rate / len(phase)
    if not (math.isfinite(low) and math.isfinite(high)) or low < 8 * resolution or high <= low or high > rate / 2:
        raise SpectrumError(f"band {low!r} to {high!r} Hz does not fit a {len(phase)}-point record at {rate:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    peak = int(numpy.argmax(numpy.where(inside, amplitude, -1.0)))
    if amplitude[peak] <= 0:
        raise SpectrumError("the phase sequence holds no tone at all")
    return float(frequency[peak]), 20 * math.log10(amplitude[peak] / 2)
