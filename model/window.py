import dataclasses
import itertools
import math
from dataclasses import dataclass

import numpy

from model import code as rule
from model.filter import Filter
from model.loop import LINE_RANGE, Loop, State, bandwidth, phase_margin

REFERENCE = 125e6
CHANNEL_RANGE = (2.925e9, 3.075e9)
EDGE_GUARD = 30e6
BANDWIDTH_ROW = (1.5e6, 2.5e6)
MARGIN_ROW = 60.0
SPARE_BANDWIDTH = 0.1e6
SPARE_MARGIN = 2.0
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
FORMS = ("exact", "hold")

# drawn values at tt, with the wire loads and switch junctions in LINE and PORT_WIRE
DRAWN = {"c1": 103.8e-12, "r1": 9.0e3, "c2": 3.0e-12, "r3": 4.0e3}
PORT = 2.9e-12
PORT_WIRE = 0.2e-12
LINE = 0.1e-12
# fast-lock switch resistance a line at mid-range, from an AC run of the filter alone at tt
SWITCH = 250.0

# first drawn tuning figures at tt (vco bench, schematic), read from its tuning plot
FIRST_TUNING = (
    (2753e6, 2796e6, 2838e6, 2886e6, 2925e6),
    (2838e6, 2885e6, 2930e6, 2984e6, 3026e6),
    (2932e6, 2985e6, 3034e6, 3094e6, 3140e6),
    (3036e6, 3093e6, 3149e6, 3216e6, 3264e6),
)


def drawn_filter(port=PORT, fast=False, switch=SWITCH):
    """Half circuit of the drawn filter at tt with the oscillator's port capacitance a line."""
    r1, r3 = DRAWN["r1"], DRAWN["r3"]
    if fast:
        r1, r3 = r1 / 2 + 2 * switch, r3 / 2 + switch
    return Filter.from_drawn(DRAWN["c1"], r1, DRAWN["c2"], r3, port + PORT_WIRE, line=LINE)


@dataclass(frozen=True)
class Corner:
    """A corner of the window: the resistor and capacitor factors of the filter and the
    oscillator's tuning curves (frequency at CONTROLS, a row for each band)."""

    name: str
    resistance: float
    capacitance: float
    tuning: tuple

    @property
    def rc(self):
        return self.resistance * self.capacitance


def shifted_tuning(tuning, scale, shift=0.0):
    """Tuning curves of a corner from those at tt: the tank frequency scaled, the gain by the
    cube of the scale (fixed capacitance moves, varactor does not), the curve moved by shift volts."""
    controls = numpy.array(CONTROLS)
    rows = []
    for row in tuning:
        fit = numpy.polyfit(controls, numpy.array(row) / 1e6, 3)
        centre = numpy.polyval(fit, 0.0)
        moved = numpy.polyval(fit, controls - shift) - centre
        rows.append(tuple(1e6 * (scale * centre + scale**3 * moved)))
    return tuple(rows)


# resistor and capacitor factors of the filter, from AC runs of lpf alone at each corner
FACTORS = {"tt": (1.0, 1.0), "ss_hot": (1.122, 1.10), "ff_cold": (0.891, 0.90)}


def corners_from_files(paths):
    """Corners with the tuning curves of loop parameters files, one a corner."""
    from model import parameters

    corners = []
    for path in paths:
        values = parameters.read(path)
        if values["corner"] not in FACTORS:
            raise ValueError(f"{path}: corner {values['corner']!r} has no filter factors")
        bands = values["bands"]
        if sorted(bands) != list(range(len(bands))):
            raise ValueError(f"{path}: bands are not numbered from 0")
        for controls, _ in bands.values():
            if not numpy.allclose(controls, CONTROLS):
                raise ValueError(f"{path}: tuning points are not at {CONTROLS} V")
        corners.append(Corner(values["corner"], *FACTORS[values["corner"]],
                              tuple(tuple(bands[band][1]) for band in sorted(bands))))
    return tuple(corners)


def first_corners():
    """The three corners with the first drawn tuning figures. ss_hot and ff_cold are
    derived from tt by the band movement of the range rows (3121 and 2877 MHz), until the
    vco bench supplies their own tables."""
    return (
        Corner("tt", *FACTORS["tt"], FIRST_TUNING),
        Corner("ss_hot", *FACTORS["ss_hot"], shifted_tuning(FIRST_TUNING, 3121 / 3264, 0.05)),
        Corner("ff_cold", *FACTORS["ff_cold"], shifted_tuning(FIRST_TUNING, 2877 / 2753, -0.05)),
    )


def corner_loop(corner, gain, network, ratio=24.0, fast=False, form="exact"):
    """Loop at a corner with loop gain Icp Kvco / N; Icp follows 1 / R, so Icp R1 holds.

    form "exact" is the sampled loop; "hold" is the continuous loop behind half a
    reference period, the cruder and more pessimistic reading of the sampling delay.
    """
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {FORMS}")
    current = gain * ratio / 125e6 * (rule.FAST_RATIO if fast else 1)
    return Loop(reference=REFERENCE, pump_current=current / corner.resistance, vco_gain=125e6, ratio=ratio,
                filter=network.scaled(corner.resistance, corner.capacitance), limits=None,
                delay=0.0 if form == "exact" else 0.5 / REFERENCE)


def figures(corner, gain, network, fast=False, form="exact"):
    loop = corner_loop(corner, gain, network, fast=fast, form=form)
    sampled = form == "exact"
    return bandwidth(loop, sampled), phase_margin(loop, sampled)


def passes(corner, gain, network, spare=True, form="exact"):
    low, high = BANDWIDTH_ROW
    margin = MARGIN_ROW
    if spare:
        low, high, margin = low + SPARE_BANDWIDTH, high - SPARE_BANDWIDTH, margin + SPARE_MARGIN
    try:
        band, phase = figures(corner, gain, network, form=form)
    except ValueError:
        # a gain with no crossover or no -3 dB point is outside the window
        return False
    return low <= band <= high and phase >= margin


def gain_window(corner, network, spare=True, form="exact", count=24):
    """Lowest and highest loop gain Icp Kvco / N (A Hz/V) that meet both rows at a corner."""
    grid = numpy.geomspace(600.0, 5000.0, 60)
    inside = numpy.array([passes(corner, gain, network, spare, form) for gain in grid])
    if not inside.any():
        raise ValueError(f"no loop gain meets both rows at {corner.name}")
    found = numpy.flatnonzero(inside)
    if found[-1] - found[0] + 1 != found.size:
        raise ValueError(f"the gains that meet both rows at {corner.name} are not one interval")
    if found[0] == 0 or found[-1] == grid.size - 1:
        raise ValueError(f"the gain window at {corner.name} reaches the end of the search grid")

    def edge(outside, within):
        for _ in range(count):
            middle = math.sqrt(outside * within)
            if passes(corner, middle, network, spare, form):
                within = middle
            else:
                outside = middle
        return within

    return edge(grid[found[0] - 1], grid[found[0]]), edge(grid[found[-1] + 1], grid[found[-1]])


def curve_fit(row):
    return numpy.polyfit(numpy.array(CONTROLS), numpy.array(row), 3)


def lock_point(fit, frequency):
    """Control voltage and Kvco where a band's curve reaches a frequency."""
    shifted = fit.copy()
    shifted[-1] -= frequency
    roots = numpy.roots(shifted)
    real = roots[(abs(roots.imag) < 1e-9) & (abs(roots.real) <= 1.0)].real
    if real.size != 1:
        raise ValueError(f"band curve reaches {frequency / 1e6:.3f} MHz at {real.size} controls")
    control = float(real[0])
    return control, float(numpy.polyval(numpy.polyder(fit), control))


@dataclass(frozen=True)
class Points:
    """Every channel a band can hold at a corner, with both long-count readings."""

    corner: numpy.ndarray
    band: numpy.ndarray
    ratio: numpy.ndarray
    count: numpy.ndarray
    nint: numpy.ndarray
    nfrac: numpy.ndarray
    e: numpy.ndarray
    g: numpy.ndarray
    vco_gain: numpy.ndarray
    control: numpy.ndarray


def channel_points(corners, step=0.5e6):
    rows = []
    channels = numpy.arange(CHANNEL_RANGE[0], CHANNEL_RANGE[1] + step / 2, step)
    for index, corner in enumerate(corners):
        for band, row in enumerate(corner.tuning):
            fit = curve_fit(row)
            low, high = min(row) + EDGE_GUARD, max(row) - EDGE_GUARD
            centre = float(numpy.polyval(fit, 0.0))
            for frequency in channels[(channels >= low) & (channels <= high)]:
                ratio = frequency / REFERENCE
                nint = int(math.floor(ratio))
                nfrac = int(round((ratio - nint) * 2**rule.FRACTION_BITS))
                if nfrac == 2**rule.FRACTION_BITS:
                    nint, nfrac = nint + 1, 0
                control, gain = lock_point(fit, frequency)
                reading = rule.COUNT_CYCLES * centre / (nint * REFERENCE)
                for count in sorted({math.floor(reading), math.ceil(reading)}):
                    e, g = rule.terms(count, nint, nfrac)
                    rows.append((index, band, (nint + nfrac / 2**rule.FRACTION_BITS), count, nint, nfrac, e, g, gain,
                                 control))
    if not rows:
        raise ValueError("no channel lies inside any band")
    columns = numpy.array(rows, dtype=float).T
    integer = {"corner", "band", "count", "nint", "nfrac", "e", "g"}
    names = [field.name for field in dataclasses.fields(Points)]
    return Points(**{name: columns[k].astype(numpy.int64) if name in integer else columns[k]
                     for k, name in enumerate(names)})


def codes(points, table):
    acc = (table.base * 4096 + 64 * (table.s_offset * points.e + table.s_band * points.g)
           + table.s_curve * points.e * points.e)
    return numpy.clip((acc + 2048) >> 12, 0, rule.CODES - 1)


def loop_gains(points, icp):
    return (rule.OFFSET_STEPS + icp) * rule.STEP_CURRENT * points.vco_gain / points.ratio


def slack(points, table, windows):
    """Smallest log distance of each point's loop gain inside its corner's window."""
    gain = numpy.log(loop_gains(points, codes(points, table)))
    low = numpy.log(numpy.array([windows[k][0] for k in range(len(windows))]))[points.corner]
    high = numpy.log(numpy.array([windows[k][1] for k in range(len(windows))]))[points.corner]
    return numpy.minimum(gain - low, high - gain)


def choose_table(points, windows, span=12):
    """ICP_TABLE fields that keep the worst point deepest inside its window."""
    low = numpy.log(numpy.array([w[0] for w in windows]))[points.corner]
    high = numpy.log(numpy.array([w[1] for w in windows]))[points.corner]
    best = None
    e, g = points.e, points.g
    square = e * e
    for s_offset, s_band, s_curve in itertools.product(range(-span, span + 1), repeat=3):
        partial = 64 * (s_offset * e + s_band * g) + s_curve * square
        for base in range(rule.CODES):
            icp = numpy.clip((base * 4096 + partial + 2048) >> 12, 0, rule.CODES - 1)
            gain = numpy.log(loop_gains(points, icp))
            worst = float(numpy.min(numpy.minimum(gain - low, high - gain)))
            if best is None or worst > best[0]:
                best = (worst, rule.Table(base, s_offset, s_band, s_curve))
    return best[1], best[0]


def rest():
    """The preset: both lines at the common mode, so no differential voltage on any node."""
    return State(voltages=(0.0, 0.0, 0.0))


def summary(corners, network, table, fast_network=None):
    """Figures of the window at each corner for a pump code table: the gains that the rule
    gives, bandwidth and margin at the lowest and highest of them (where both rows bind,
    because the margin peaks inside the window), fast-lock's margin and the modulator's jitter."""
    from model.loop import crossover, modulator_jitter

    fast_network = fast_network or drawn_filter(fast=True)
    points = channel_points(corners)
    gains = loop_gains(points, codes(points, table))
    rows = []
    for index, corner in enumerate(corners):
        inside = points.corner == index
        if not inside.any():
            raise ValueError(f"no channel lies inside a band at {corner.name}")
        low, high = gain_window(corner, network)
        extremes = (float(gains[inside].min()), float(gains[inside].max()))
        normal = [figures(corner, gain, network) for gain in extremes]
        held = [figures(corner, gain, network, form="hold") for gain in extremes]
        fast = [figures(corner, gain, fast_network, fast=True) for gain in extremes]
        loops = [corner_loop(corner, gain, network) for gain in extremes]
        cost = [phase_margin(loop, False) - phase_margin(loop) for loop in loops]
        rows.append({
            "corner": corner.name, "rc": corner.rc, "window": (low, high), "gains": extremes,
            "codes": (int(codes(points, table)[inside].min()), int(codes(points, table)[inside].max())),
            "bandwidth": (min(item[0] for item in normal), max(item[0] for item in normal)),
            "margin": min(item[1] for item in normal),
            "held_bandwidth": (min(item[0] for item in held), max(item[0] for item in held)),
            "held_margin": min(item[1] for item in held),
            "fast_bandwidth": max(item[0] for item in fast), "fast_margin": min(item[1] for item in fast),
            "crossover": max(crossover(loop) for loop in loops), "sampling_cost": max(cost),
            "jitter": max(modulator_jitter(loop) for loop in loops),
            "slack": float(slack(points, table, [gain_window(c, network) for c in corners])[inside].min()),
        })
    return rows


def settling(corner, offset, fast_cycles, gain=1850.0, sense=None, common_feedback=None, common_gain=0.0,
             cycles=2000):
    """Settling time to 1 ppm from the preset, with the channel offset hertz from the band's
    frequency at zero control, fast-lock held fast_cycles reference cycles, an ideal pump,
    and a sense resistance across the pair (None for none)."""
    from model.loop import acquisition, settling_time

    settings = dict(center=3.0e9 - offset, limits=LINE_RANGE, common_feedback=common_feedback, common_gain=common_gain)
    loops = []
    for network, fast in ((drawn_filter(), False), (drawn_filter(fast=True), True)):
        if sense is not None:
            network = dataclasses.replace(network, sense=2 / sense)
        loops.append(dataclasses.replace(corner_loop(corner, gain, network, fast=fast), **settings))
    response = acquisition(loops[0], loops[1], fast_cycles, cycles, initial=rest())
    return settling_time(response.error, loops[0].period)


def main(paths):
    """Fit ICP_TABLE to the tuning curves of loop parameters files (the first drawn curves
    without any) and print it with the distance of the worst channel to its window."""
    corners = corners_from_files(paths) if paths else first_corners()
    network = drawn_filter()
    windows = [gain_window(corner, network) for corner in corners]
    table, worst = choose_table(channel_points(corners), windows)
    print(f"ICP_TABLE 0x{table.value:08x} (base {table.base}, s_offset {table.s_offset}, s_band {table.s_band}, "
          f"s_curve {table.s_curve}); every channel's gain can move {100 * (1 - math.exp(-worst)):.1f} % "
          "either way inside its window")
    return table


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
