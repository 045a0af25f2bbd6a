import re
import subprocess
from pathlib import Path

import numpy

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
RESET_NINT = 24
LINE = re.compile(r"^(\d+) (\d+) ([01]) ([01])$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$")


class BenchError(RuntimeError):
    pass


def parse(text, cycles):
    """Cycle lines of the modulator bench as arrays; anything else in the output fails."""
    rows = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            rows.append([int(field) for field in match.groups()])
        elif not FINISH.match(line):
            raise BenchError(f"unexpected bench output: {line!r}")
    if len(rows) != cycles:
        raise BenchError(f"{len(rows)} cycles printed, expected {cycles}")
    data = numpy.array(rows, dtype=numpy.int64)
    if not numpy.array_equal(data[:, 0], numpy.arange(cycles)):
        raise BenchError("cycle numbers out of order")
    return {"p": data[:, 1], "acknowledge": data[:, 2], "run": data[:, 3]}


def run_bench(program, cycles, **arguments):
    """Run the compiled Icarus bench with plusargs and return its cycle arrays."""
    program = Path(program)
    if not program.exists():
        raise BenchError(f"{program} is not built")
    plusargs = [f"+{name}={value}" for name, value in arguments.items()]
    done = subprocess.run(["vvp", "-n", str(program), f"+cycles={cycles}", *plusargs],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"vvp exit {done.returncode}: {done.stdout[-400:]}")
    return parse(done.stdout, cycles)


def lfsr_bits(cycles):
    """The dither bit seen by the first accumulator in each cycle after reset."""
    state = 0
    bits = numpy.zeros(cycles, dtype=numpy.int64)
    for n in range(cycles):
        state = ((state << 1) & 0x1FFFF) | (~((state >> 16) ^ (state >> 13)) & 1)
        bits[n] = (state >> 16) & 1
    return bits


def model(acknowledge, run, channels, dither=False):
    """Reference of mash111 driven by the acknowledge and run seen in the bench.

    The reference holds each accumulator whole. The design splits them into
    halves a cycle apart, which delays the carries by one cycle and changes
    nothing else, so the reference's p is compared one cycle later.
    channels lists the (nint, nfrac) of each load in order. Returns p for each cycle.
    """
    cycles = len(acknowledge)
    dither_bits = lfsr_bits(cycles) if dither else numpy.zeros(cycles, dtype=numpy.int64)
    pending = list(channels)
    nint, nfrac = RESET_NINT, 0
    sums = [0, 0, 0]
    carries = [0, 0, 0]
    delays = [[0, 0], [0, 0], [0, 0]]
    nint_delay = [RESET_NINT] * 3
    previous_acknowledge, previous_run = 0, 0
    previous_dither = 0
    p = numpy.zeros(cycles, dtype=numpy.int64)
    output = RESET_NINT - 16
    for n in range(cycles):
        offset = (carries[2] - 2 * delays[2][0] + delays[2][1]
                  + delays[1][0] - delays[1][1] + delays[0][1])
        output = (nint_delay[2] + offset - 16) & 15

        # accumulators
        new_delays = [[carries[k], delays[k][0]] for k in range(3)]
        if previous_run:
            total1 = sums[0] + nfrac + previous_dither
            total2 = sums[1] + sums[0]
            total3 = sums[2] + sums[1]
            totals = [total1, total2, total3]
            carries = [total >> FRACTION_BITS for total in totals]
            sums = [total & (MODULUS - 1) for total in totals]
        else:
            sums, carries = [0, 0, 0], [0, 0, 0]
        delays = new_delays
        nint_delay = [nint, nint_delay[0], nint_delay[1]]

        # channel load
        if acknowledge[n] and not previous_acknowledge:
            if not pending:
                raise BenchError(f"unexpected load at cycle {n}")
            nint, nfrac = pending.pop(0)
        previous_acknowledge = acknowledge[n]
        previous_run = run[n]
        previous_dither = dither_bits[n]
        p[n] = output
    if pending:
        raise BenchError(f"{len(pending)} loads never acknowledged")
    return numpy.concatenate(([RESET_NINT - 16], p[:-1]))


def spectrum(sequence, segment=4096, beta=20.0):
    """One-sided power spectral density (per unit of cycle frequency) by averaged Kaiser periodograms.

    The Kaiser window's sidelobes sit below -150 dB, so the leakage of the
    shaped noise at high frequency stays below the third-order floor at low frequency.
    """
    sequence = numpy.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 2 * segment or not numpy.all(numpy.isfinite(sequence)):
        raise ValueError("sequence must be finite, one-dimensional and at least two segments long")
    window = numpy.kaiser(segment, beta)
    scale = 1.0 / numpy.sum(window ** 2)
    starts = range(0, len(sequence) - segment + 1, segment // 2)
    power = numpy.zeros(segment // 2 + 1)
    for start in starts:
        piece = sequence[start:start + segment]
        piece = piece - numpy.mean(piece)
        power += numpy.abs(numpy.fft.rfft(piece * window)) ** 2
    power *= 2.0 * scale / len(starts)
    frequency = numpy.fft.rfftfreq(segment)
    return frequency, power


def band(frequency, power, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 bins between {low} and {high}")
    if numpy.any(power[inside] <= 0):
        raise ValueError("empty bins in the band")
    return numpy.log10(frequency[inside]), 10 * numpy.log10(power[inside])


def slope_db_per_decade(sequence, low, high, segment=4096):
    """Least-squares slope of the spectrum in dB per decade between two cycle frequencies."""
    decades, level = band(*spectrum(sequence, segment), low, high)
    return numpy.polyfit(decades, level, 1)[0]


def tone_excess_db(sequence, low, high, segment=4096):
    """Highest bin above a straight-line fit of the spectrum between two cycle frequencies, in dB."""
    decades, level = band(*spectrum(sequence, segment), low, high)
    fit = numpy.polyval(numpy.polyfit(decades, level, 1), decades)
    return numpy.max(level - fit)
