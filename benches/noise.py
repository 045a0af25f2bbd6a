import contextlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import characterise  # noqa: E402
import loop_parameters  # noqa: E402
from operating import node_voltages  # noqa: E402
from spice import SimulationError, corner, deck, run, table, workers  # noqa: E402
from vco_deck import EQUIVALENT_DIVIDER  # noqa: E402

from model import noise as shaping  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PARAMETERS = ROOT / "tests" / "cases" / "noise_parameters_tt.json"
FIGURES = "phase_noise.json"

# kicked transient
STEPS_PER_CYCLE = 200
PHASES = 24
CHECKS = 8
KICK = 4e-15
KICK_HALF_WIDTH = 4e-12
# the first kick waits for the amplitude control, which settles about 25 ns after start-up
FIRST_KICK = 30e-9
CYCLES_BETWEEN = 9
SETTLE = 1.2e-9
GUARD = 0.1e-9
HARMONICS = 6
BACKGROUND_ORDER = 3
LINEARITY = 0.1

# tail step at the end of the kicked transient
TAIL_STEP = 300e-6
TAIL_EDGE = 50e-12
STEP_BASELINE = 6e-9
STEP_RECORD = 20e-9

# bias points over one cycle for the noise decks
BIAS_POINTS = 16
TRANSFER_AT = 1e5
TAIL_OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 5e7)

# held vreg for the pushing
PUSH_STEP = 0.01
PUSH_STOP = 40e-9
PUSH_WINDOW = 10e-9


class MeasureError(ValueError):
    pass


def spectrum_at(frequency, density, at):
    """A noise density read at one frequency on log axes."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("noise frequencies must be positive and rising")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise MeasureError("noise density holds a value that is not positive and finite")
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if numpy.any(at < frequency[0] * (1 - 1e-9)) or numpy.any(at > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"noise asked outside the sweep of {frequency[0]:g} to {frequency[-1]:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(density)))


# zero crossings and the impulse sensitivity

def crossings(time_s, signal):
    """Times of every zero crossing by linear interpolation, and +1 or -1 for rising or falling."""
    time_s = numpy.asarray(time_s, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time_s.shape != signal.shape or time_s.size < 3 or not numpy.all(numpy.isfinite(signal)):
        raise MeasureError("waveform is empty, garbled or of unequal columns")
    if numpy.any(numpy.diff(time_s) <= 0):
        raise MeasureError("waveform time does not rise")
    below = signal < 0
    index = numpy.flatnonzero(below[:-1] != below[1:])
    left, right = signal[index], signal[index + 1]
    times = time_s[index] - left * (time_s[index + 1] - time_s[index]) / (right - left)
    return times, numpy.where(right > left, 1, -1)


def phase_shifts(time_s, signal, kicks):
    """Phase of each kick within the cycle (from the rising crossing, radians) and the phase
    shift that it leaves (radians, positive for earlier crossings), from one kicked run.

    The crossings from SETTLE after the previous kick to the kick and from SETTLE after the kick
    to the next are fitted together with a cubic in the crossing count, one offset of the
    falling crossings and a step at the kick. The cubic takes up the slow wander of the
    regulated oscillator (up to 0.2 ps over tens of nanoseconds at tt), which a straight line
    would leave in the step.
    """
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or numpy.any(numpy.diff(kicks) <= 0):
        raise MeasureError("kick times must be a rising list of at least two")
    times, direction = crossings(time_s, signal)
    if times.size < 4:
        raise MeasureError("too few crossings in the kicked run")
    index = numpy.arange(times.size, dtype=float)
    half_period = float(numpy.median(numpy.diff(times)))
    spacing = kicks[1] - kicks[0]
    starts = numpy.insert(kicks, 0, kicks[0] - spacing) + SETTLE
    ends = numpy.append(kicks, kicks[-1] + spacing) - GUARD

    phases, shifts = [], []
    for k, kick in enumerate(kicks):
        before = (times > starts[k]) & (times < ends[k])
        after = (times > starts[k + 1]) & (times < ends[k + 1])
        if before.sum() < 4 or after.sum() < 4:
            raise MeasureError(f"too few crossings around the kick at {kick * 1e9:.3f} ns")
        window = before | after
        count = index[window]
        centred = count - count.mean()
        design = numpy.stack([centred**n for n in range(BACKGROUND_ORDER + 1)]
                             + [(direction[window] < 0).astype(float), after[window].astype(float)], axis=1)
        coefficients, *_ = numpy.linalg.lstsq(design, times[window], rcond=None)
        if abs(coefficients[1] - half_period) > 0.05 * half_period:
            raise MeasureError(f"the crossings around the kick at {kick * 1e9:.3f} ns do not follow one period")
        shifts.append(-math.pi * coefficients[-1] / half_period)
        rising = times[(direction > 0) & (times <= kick)]
        if rising.size == 0:
            raise MeasureError(f"no rising crossing before the kick at {kick * 1e9:.3f} ns")
        phases.append(math.pi * (kick - rising[-1]) / half_period % (2 * math.pi))
    return numpy.array(phases), numpy.array(shifts)


def step_response(time_s, signal, step_at, current, baseline):
    """Frequency shift of a current step into the tail, as the one-pole response that fits the
    crossings after the step best.

    The crossings from step_at - baseline to the step set the period, and each later crossing's
    delay against that line is fitted with dc t + (initial - dc) (1 - exp(-p t)) / p, in cycles
    of the free period, for p on a bounded logarithmic grid. Returns the shift just after the
    step and once settled (Hz/A) and p (rad/s); an amplitude control shows as a settled shift
    smaller than the initial one.
    """
    if not (math.isfinite(current) and current != 0):
        raise MeasureError("the tail step must be a finite, nonzero current")
    times, direction = crossings(time_s, signal)
    rising = times[direction > 0]
    base = rising[(rising > step_at - baseline) & (rising < step_at)]
    later = rising[rising > step_at]
    if base.size < 6 or later.size < 20:
        raise MeasureError(f"{base.size} crossings before and {later.size} after the tail step, too few")
    line = numpy.polyfit(numpy.arange(base.size), base, 1)
    period = line[0]
    count = numpy.arange(base.size, base.size + later.size)
    delay = later - numpy.polyval(line, count)
    elapsed = later - step_at
    best = None
    for pole in numpy.logspace(math.log10(2 * math.pi * 1e5), math.log10(2 * math.pi * 5e9), 400):
        rise = (1 - numpy.exp(-pole * elapsed)) / pole
        design = numpy.stack([elapsed - rise, rise], axis=1)
        coefficients, *_ = numpy.linalg.lstsq(design, -delay / period, rcond=None)
        miss = float(numpy.sum((design @ coefficients + delay / period) ** 2))
        if best is None or miss < best[0]:
            best = (miss, coefficients, pole)
    _, (settled, initial), pole = best
    scale = numpy.max(numpy.abs(delay))
    if not numpy.all(numpy.isfinite(delay)) or scale == 0 or math.sqrt(best[0] / delay.size) * period > 0.2 * scale:
        raise MeasureError("the crossings after the tail step do not follow a one-pole response")
    return initial / current, settled / current, float(pole)


def pushing_transfer(offsets, initial, settled, pole):
    """Magnitude of the tail's pushing in rad/s per A at each offset, from the one-pole fit."""
    omega = 2 * math.pi * numpy.asarray(offsets, dtype=float)
    return 2 * math.pi * numpy.sqrt((settled**2 + (omega * initial / pole) ** 2) / (1 + (omega / pole) ** 2))


def window_frequency(time_s, signal, start, end):
    """Mean frequency over the whole cycles between two times."""
    times, direction = crossings(time_s, signal)
    rising = times[(direction > 0) & (times > start) & (times < end)]
    if rising.size < 9:
        raise MeasureError(f"{rising.size} rising crossings from {start * 1e9:.2f} to {end * 1e9:.2f} ns, at least 9 needed")
    return (rising.size - 1) / (rising[-1] - rising[0])


def fourier(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases; returns a callable."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"a series of {harmonics} harmonics needs at least {2 * harmonics + 2} finite samples")

    def basis(x):
        x = numpy.atleast_1d(numpy.asarray(x, dtype=float))
        columns = [numpy.ones_like(x)]
        for n in range(1, harmonics + 1):
            columns += [numpy.cos(n * x), numpy.sin(n * x)]
        return numpy.stack(columns, axis=1)

    coefficients, *_ = numpy.linalg.lstsq(basis(phases), values, rcond=None)
    return lambda x: basis(x) @ coefficients


def sensitivity(phases, shifts, charge):
    """Impulse sensitivity in rad/C as a Fourier series, with its rms and mean over a cycle."""
    series = fourier(phases, numpy.asarray(shifts) / charge)
    cycle = numpy.linspace(0, 2 * math.pi, 720, endpoint=False)
    values = series(cycle)
    return series, float(numpy.sqrt(numpy.mean(values**2))), float(numpy.mean(values))


def linearity(series, phases, shifts, charge):
    """Largest miss of the larger kicks against the series, as a fraction of its largest shift."""
    predicted = series(phases) * charge
    scale = numpy.max(numpy.abs(series(numpy.linspace(0, 2 * math.pi, 720)))) * charge
    return float(numpy.max(numpy.abs(numpy.asarray(shifts) - predicted)) / scale)


# oscillator decks

def oscillator_surroundings(band, control, regulator):
    """Bandgap, bias, regulator or a held vreg, control lines, band bits, coil, oscillator and its loads."""
    here = corner()
    high, low = 0.9 + control / 2, 0.9 - control / 2
    return f"""
vdda vdda 0 {here['vdd']}
ven en 0 {here['vddl']}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias
{regulator}

* control lines through 100 ohm, as the filter's outputs would hold them
vcp cp 0 {high}
vcn cn 0 {low}
xrcp cp ctrl_p 0 rppd w=1u l=0.13u
xrcn cn ctrl_n 0 rppd w=1u l=0.13u

vb0 band0 0 {here['vddl'] * (band & 1)}
vb1 band1 0 {here['vddl'] * (band >> 1)}

xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n vco
{EQUIVALENT_DIVIDER}
* output buffer into the 100 ohm load, 150 fF of pad a side
xbuf vdda 0 obuf_p obuf_n bufref out_p out_n outbuf
xpadp out_p 0 cparasitic c=150f
xpadn out_n 0 cparasitic c=150f
xload out_p out_n Rparasitic r=100 tc1=0

* the other reference outputs into diodes
xc2cref c2cref c2cref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrxref rxref rxref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfdref pfdref pfdref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcpref cpref cpref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
"""


REGULATOR = "xldo vdda 0 en vbg vreg ldo"


def seeds(folder, band, control):
    """Node voltages that start the regulated oscillator's operating point, which fails from zero.

    The oscillator's come from a deck with vreg held at 1.4 V, the regulator's from the same
    deck with the regulator into a resistor that draws the oscillator's current.
    """
    regulator = "vhold vreg 0 1.4\nxldo vdda 0 en vbg vreg_free ldo\nrfree vreg_free 0 280"
    body = oscillator_surroundings(band, control, regulator) + "\n.control\nop\nprint all\n.endc\n"
    voltages = node_voltages(run("noise_seed", deck("* noise seed", body), folder))
    if "vreg_free" not in voltages:
        raise SimulationError("noise_seed: no operating point printed")
    voltages["vreg"] = voltages.pop("vreg_free")
    for fixed in ["vdda", "en", "cp", "cn", "band0", "band1"]:
        voltages.pop(fixed, None)
    return "\n".join(f".nodeset v({name})={value}" for name, value in voltages.items())


def kick_schedule(period):
    """Kick times and charges: one kick a phase step over a cycle, then the larger check kicks."""
    times, charges = [], []
    moment = FIRST_KICK
    for _ in range(PHASES):
        times.append(moment)
        charges.append(KICK)
        moment += CYCLES_BETWEEN * period + period / PHASES
    for _ in range(CHECKS):
        times.append(moment)
        charges.append(2 * KICK)
        moment += CYCLES_BETWEEN * period + period * (PHASES // CHECKS) / PHASES
    return numpy.array(times), numpy.array(charges), moment


def kick_source(times, charges):
    points = ["0 0"]
    for moment, charge in zip(times, charges):
        peak = charge / KICK_HALF_WIDTH
        points += [f"{moment - KICK_HALF_WIDTH:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_HALF_WIDTH:.6e} 0"]
    return "ikick 0 tank_p pwl(" + " ".join(points) + ")"


def step_time(kicks):
    """Time of the tail step, a baseline after the last kick has settled."""
    return float(kicks[-1]) + SETTLE + STEP_BASELINE


def kicked_transient(folder, band, control, frequency, seed):
    """One run of the regulated oscillator: its kicks, then a step of the tail current.

    The kicked run is its own reference (see phase_shifts), and the step after the kicks
    gives the tail's pushing with the amplitude control closed, so the run starts up once.
    """
    period = 1 / frequency
    times, charges, _ = kick_schedule(period)
    step_at = step_time(times)
    stop = step_at + STEP_RECORD
    step = period / STEPS_PER_CYCLE
    body = oscillator_surroundings(band, control, REGULATOR) + f"""
* start-up kick through 20 fF, gone after 150 ps
vstart start 0 pulse(0 1 100p 50p 50p 1 2)
xstart start tank_p cparasitic c=20f
{kick_source(times, charges)}
itail xvco.emitter 0 pwl(0 0 {step_at:.6e} 0 {step_at + TAIL_EDGE:.6e} {TAIL_STEP:.6e})
{seed}
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata noise_kicks.dat v(tank_p) v(tank_n) v(xvco.base_p) v(xvco.base_n) v(vreg) v(xvco.peak)
.endc
"""
    run("noise_kicks", deck("* oscillator kicked for its impulse sensitivity, then its tail stepped", body), folder)
    return table(Path(folder) / "noise_kicks.dat", 6), times, charges, step_at


def bias_points(columns, before):
    """Node voltages at evenly spaced phases of the last whole cycle ending before a time."""
    time_s, tank_p, tank_n, base_p, base_n, vreg, peak = columns
    times, direction = crossings(time_s, tank_p - tank_n)
    rising = times[(direction > 0) & (times < before)]
    if rising.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, end = rising[-2], rising[-1]
    phases = numpy.arange(BIAS_POINTS) * 2 * math.pi / BIAS_POINTS
    moments = start + phases / (2 * math.pi) * (end - start)
    cycle = (time_s >= start) & (time_s <= end)
    held_peak = float(numpy.mean(peak[cycle]))
    points = []
    for phase, moment in zip(phases, moments):
        values = [float(numpy.interp(moment, time_s, column)) for column in (tank_p, tank_n, base_p, base_n, vreg)]
        points.append({"phase": float(phase), "tank_p": values[0], "tank_n": values[1], "base_p": values[2],
                       "base_n": values[3], "vreg": values[4], "peak": held_peak})
    return points, 1 / (end - start)


AMPLITUDE_CONTROL = {"xqpeakp", "xqpeakn", "xqpeaksink", "xrpeakdeg", "xcpeak", "xrshift", "xqshiftsink", "xrshiftdeg",
                     "xqreplica", "xqreplicasink", "xrreplicadeg", "xqaacsink", "xraacdeg", "xmaacmirror", "xmaactail",
                     "xmpeakside", "xmreplicaside", "xmaacdiode", "xmbleedcopy", "xmbleeddiode", "xmbleed", "xmsteal"}
# these groups reach the phase through the tail current at low offsets
TAIL_GROUPS = ("tail and bias", "amplitude control")


def device_group(name):
    """The oscillator's noise group of one ngspice noise generator, from its instance path."""
    parts = name.split(".")
    top = parts[1] if len(parts) > 1 else name
    inner = parts[2] if len(parts) > 2 else ""
    if top in ("xbandgap", "xbias"):
        return "tail and bias"
    if top == "xcoil":
        return "coil"
    if top != "xvco":
        return "followers and loads"
    if inner in ("xq1", "xq2"):
        return "core pair"
    if inner in ("xrb1", "xrb2", "xcc1", "xcc2"):
        return "base feeds"
    if inner in ("xqtail", "xrtail", "xqref", "xrref", "xrfilt", "xcfilt", "xrcore", "xccore", "xwemitter"):
        return "tail and bias"
    if inner in AMPLITUDE_CONTROL:
        return "amplitude control"
    if inner == "xmtap":
        return "varactors"
    if inner.startswith(("xv", "xrv", "xcv", "xl", "xd")):
        return "varactors"
    if inner.startswith(("xsw", "xrb0", "xrb1", "xcb", "xi", "xcfix")):
        return "bank"
    return "followers and loads"


def generators(log):
    """Total output noise density squared and that of each generator, from 'print all' after a
    one-point noise analysis. A generator's parts (name_ib, name_thermal) are left out, since
    the generator's own line already holds their sum."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*onoise_(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2]) ** 2
    if "spectrum" not in found:
        raise MeasureError("no output noise printed")
    total = found.pop("spectrum")
    names = set(found)
    own = {name: value for name, value in found.items()
           if not any(name[:i] in names for i, letter in enumerate(name) if letter == "_")}
    if not own or not math.isfinite(total) or total <= 0 or abs(sum(own.values()) - total) > 0.01 * total:
        raise MeasureError("the noise generators do not add up to the output noise")
    return total, own


def held_point(band, control, point, weight_p, weight_n):
    """The oscillator's surroundings with vreg, the tank, the core bases and the amplitude
    detector held at one bias point of the cycle, and v(rate) the two tank nodes' currents
    weighted by their impulse sensitivity."""
    regulator = f"vreg vreg 0 {point['vreg']:.6f}"
    return oscillator_surroundings(band, control, regulator) + f"""
vtank_p tank_p 0 dc {point['tank_p']:.6f}
vtank_n tank_n 0 dc {point['tank_n']:.6f}
* the bases are held only at DC, through 1 H, so that their feeds and couplings stay in the noise
vbase_p base_p_hold 0 dc {point['base_p']:.6f}
vbase_n base_n_hold 0 dc {point['base_n']:.6f}
lbase_p base_p_hold xvco.base_p 1
lbase_n base_n_hold xvco.base_n 1
* the amplitude detector's output is held the same way at its mean over the cycle
vpeak peak_hold 0 dc {point['peak']:.6f}
lpeak peak_hold xvco.peak 1
hrate_p rate_half 0 vtank_p {weight_p:.6e}
hrate_n rate rate_half vtank_n {weight_n:.6e}
* a probe of the tail current, for its transfer at low frequency
iprobe xvco.emitter 0 dc 0 ac 1"""


def frozen_noise(folder, band, control, points, weights, carrier, name="noise_bias"):
    """Density of phase rate at the carrier, rad^2/s^2/Hz, at each bias point of the cycle, in all
    and by group of devices, and the transfer from the tail current to the phase rate at low
    frequency, as (total, groups, transfer) a point.

    The tank and the core bases are held at the point's voltages, and the currents that the
    rest of the circuit sends into the two tank nodes are weighted by the impulse sensitivity
    of each node. vreg is held noiseless at its value there, because the regulator's own noise
    is counted apart through the pushing. One deck takes every point in turn, its held
    sources and weights altered between the analyses, because the models' loading costs
    most of a single point's run.
    """
    if not points or len(points) != len(weights):
        raise MeasureError(f"{len(points)} bias points against {len(weights)} weights")
    lines = []
    for k, (point, (weight_p, weight_n)) in enumerate(zip(points, weights)):
        lines += [f"alter vtank_p dc = {point['tank_p']:.6f}", f"alter vtank_n dc = {point['tank_n']:.6f}",
                  f"alter vbase_p dc = {point['base_p']:.6f}", f"alter vbase_n dc = {point['base_n']:.6f}",
                  f"alter vpeak dc = {point['peak']:.6f}", f"alter vreg dc = {point['vreg']:.6f}",
                  f"alter hrate_p gain = {weight_p:.6e}", f"alter hrate_n gain = {weight_n:.6e}",
                  f"noise v(rate) iprobe lin 1 {carrier:.6e} {carrier:.6e} 1", f"echo carrier_block_{k:02d}", "print all",
                  f"ac lin 1 {TRANSFER_AT:.6e} {TRANSFER_AT:.6e}", f"let transfer_real_{k:02d} = real(v(rate))",
                  f"let transfer_imag_{k:02d} = imag(v(rate))", f"echo transfer_block_{k:02d}",
                  f"print transfer_real_{k:02d} transfer_imag_{k:02d}", f"echo point_end_{k:02d}"]
    body = held_point(band, control, points[0], *weights[0]) + "\n.control\n" + "\n".join(lines) + "\n.endc\n"
    log = run(name, deck(f"* oscillator noise at {len(points)} phases of the cycle", body), folder)
    return [point_noise(log, k, name) for k in range(len(points))]


def point_noise(log, k, name="noise_bias"):
    """(total, groups, transfer) of bias point k from the log of frozen_noise."""
    markers = (f"carrier_block_{k:02d}", f"transfer_block_{k:02d}", f"point_end_{k:02d}")
    if any(log.count(marker) != 1 for marker in markers):
        raise MeasureError(f"{name}: the analyses of bias point {k} did not all print")
    carrier_part = log.split(markers[0], 1)[1].split(markers[1], 1)[0]
    transfer_part = log.split(markers[1], 1)[1].split(markers[2], 1)[0]
    try:
        total, own = generators(carrier_part)
        values = measured(transfer_part, [f"transfer_real_{k:02d}", f"transfer_imag_{k:02d}"])
    except ValueError as failure:
        raise MeasureError(f"{name}, bias point {k}: {failure}") from None
    groups = {}
    for generator, value in own.items():
        group = device_group(generator)
        groups[group] = groups.get(group, 0.0) + value
    return total, groups, complex(values[f"transfer_real_{k:02d}"], values[f"transfer_imag_{k:02d}"])


def measured(log, names):
    """Named 'name = number' lines of a log, each required once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not printed")
    return found


def vreg_pushing(folder, band, control, vreg, pool=None):
    """Pushing from vreg in Hz/V, from two runs with vreg held PUSH_STEP below and above its value.

    The oscillator's frequency still drifts by several kHz/ns from 30 to 40 ns while the
    amplitude control settles, much the same in both runs, so the two are compared over the
    same window rather than across a step in one run.
    """
    runs = pushing_runs(folder, band, control, vreg, pool)
    return pushing_of([run.result() for run in runs])


def pushing_runs(folder, band, control, vreg, pool=None):
    cases = (("noise_push_low", vreg - PUSH_STEP), ("noise_push_high", vreg + PUSH_STEP))
    with pool_or_own(pool, len(cases)) as runs:
        return [runs.submit(FIRST, held_frequency, folder, band, control, name, level) for name, level in cases]


def pushing_of(frequencies):
    low, high = frequencies
    return (high - low) / (2 * PUSH_STEP)


def held_frequency(folder, band, control, name, level):
    """The oscillator's frequency over the last PUSH_WINDOW of a run with vreg held at a level."""
    body = oscillator_surroundings(band, control, f"vreg vreg 0 {level:.6f}") + f"""
vstart start 0 pulse(0 1 100p 50p 50p 1 2)
xstart start tank_p cparasitic c=20f
.control
tran 2p {PUSH_STOP:.4e} 0 2p
wrdata {name}.dat v(tank_p) v(tank_n)
.endc
"""
    run(name, deck("* oscillator with vreg held", body), folder)
    time_s, tank_p, tank_n = table(Path(folder) / f"{name}.dat", 2)
    return window_frequency(time_s, tank_p - tank_n, PUSH_STOP - PUSH_WINDOW, PUSH_STOP)


def regulator_noise(folder, band, control, seed):
    """Output noise of the regulator and bandgap at vreg, V^2/Hz, loaded by the oscillator at rest."""
    body = oscillator_surroundings(band, control, REGULATOR) + f"""
{seed}
* input of the noise analysis only
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0
.control
noise v(vreg) vinput dec 10 1e3 1e9
setplot noise1
wrdata noise_regulator.dat onoise_spectrum
.endc
"""
    run("noise_regulator", deck("* regulator and bandgap noise at vreg", body), folder)
    frequency, density = table(Path(folder) / "noise_regulator.dat", 1)
    return frequency, density**2


# pump, filter and reference receiver decks

def code_lines(code):
    here = corner()
    return "\n".join(f"vicp{bit} icp{bit} 0 {here['vddl'] * (code >> bit & 1)}" for bit in range(4))


def detector_levels(folder):
    """High and low levels of the detector's outputs, the pump's input levels.

    The detector's flip-flops have no defined state at an operating point, so a reference edge
    without a divider edge sets up and holds it there.
    """
    here = corner()
    high, low = here["vdd"] - 0.1, here["vdd"] - 0.5
    body = f"""
vdda vdda 0 {here['vdd']}
ven en 0 {here['vddl']}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg vcoref bufref divref c2cref rxref pfdref cpref bias
vref_p ref_p 0 pulse({low} {high} 1n 50p 50p 10n 20n)
vref_n ref_n 0 pulse({high} {low} 1n 50p 50p 10n 20n)
vdiv_p div_p 0 {low}
vdiv_n div_n 0 {high}
xpfd vdda 0 ref_p ref_n div_p div_n pfdref up_p up_n dn_p dn_n pfd
.control
tran 5p 4n
meas tran up_one find v(up_p) at=3.9n
meas tran up_other find v(up_n) at=3.9n
.endc
"""
    log = run("noise_levels", deck("* detector output levels", body), folder)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(up_one|up_other)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match[1]] = float(match[2])
    if len(values) != 2:
        raise SimulationError("noise_levels: the detector's output levels were not measured")
    high, low = max(values.values()), min(values.values())
    if high - low < 0.1:
        raise SimulationError(f"noise_levels: up swings only {high - low:.3f} V after a reference edge")
    return high, low


def pump_noise(folder, code, levels, state, name):
    """Differential and common-mode output current noise of the pump, A^2/Hz, with its lines
    held at 0.9 V. The common mode is the mean of the two lines' currents."""
    here = corner()
    high, low = levels
    up = (high, low) if state in ("on",) else (low, high)
    body = f"""
vdda vdda 0 {here['vdd']}
ven en 0 {here['vddl']}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg vcoref bufref divref c2cref rxref pfdref iref_cp bias
* detector outputs held at their levels through resistors like the detector's loads
vup_p up_p_source 0 {up[0]}
vup_n up_n_source 0 {up[1]}
vdn_p dn_p_source 0 {up[0]}
vdn_n dn_n_source 0 {up[1]}
xrup_p up_p_source up_p 0 rppd w=1u l=7.7u
xrup_n up_n_source up_n 0 rppd w=1u l=7.7u
xrdn_p dn_p_source dn_p 0 rppd w=1u l=7.7u
xrdn_n dn_n_source dn_n 0 rppd w=1u l=7.7u
{code_lines(code)}
vfl fl 0 0
vpre pre 0 0
xcpump vdda 0 up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp ctrl_p ctrl_n cpump
vctrl_p ctrl_p 0 0.9 ac 1
vctrl_n ctrl_n 0 0.9 ac 1
hdiff_p difference_half 0 vctrl_p 1
hdiff_n difference difference_half vctrl_n -1
hcommon_p common_half 0 vctrl_p 0.5
hcommon_n common common_half vctrl_n 0.5
.control
noise v(difference) vctrl_n dec 10 1e3 1e9
setplot noise1
wrdata {name}.dat onoise_spectrum
noise v(common) vctrl_n dec 10 1e3 1e9
setplot noise3
wrdata {name}_common.dat onoise_spectrum
ac dec 10 1e3 1e9
let admittance_real = real(v(common))
let admittance_imag = imag(v(common))
wrdata {name}_admittance.dat admittance_real admittance_imag
.endc
"""
    run(name, deck(f"* pump output noise, {state}", body), folder)
    frequency, density = table(Path(folder) / f"{name}.dat", 1)
    common_frequency, common = table(Path(folder) / f"{name}_common.dat", 1)
    admittance_frequency, real, imaginary = table(Path(folder) / f"{name}_admittance.dat", 2)
    for other in (common_frequency, admittance_frequency):
        if other.shape != frequency.shape or not numpy.allclose(other, frequency, rtol=1e-6):
            raise MeasureError(f"{name}: the common-mode sweeps differ from the differential one")
    return frequency, density**2, common**2, real + 1j * imaginary


def pump_noise_after(levels, folder, code, state):
    """pump_noise once the run of the detector's levels, queued ahead of this one, has given them."""
    return pump_noise(folder, code, levels.result(), state, f"noise_pump_{state}")


def common_mode_voltage(frequency, current_psd, admittance, capacitance, at):
    """Common-mode voltage noise of the control lines, V^2/Hz at the offsets given, from the
    pump's common-mode current noise with its lines held and its common-mode output admittance
    (current out per volt on both lines), into the capacitance of one line."""
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not numpy.all(numpy.isfinite(admittance)):
        raise MeasureError("the common-mode admittance is garbled or of another sweep")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"line capacitance {capacitance!r} must be positive")
    current = spectrum_at(frequency, current_psd, at)
    logarithm = numpy.log(frequency)
    where = numpy.log(at)
    load = numpy.interp(where, logarithm, admittance.real) + 1j * numpy.interp(where, logarithm, admittance.imag)
    return current / numpy.abs(2j * math.pi * numpy.asarray(at) * capacitance - load) ** 2


def filter_noise(folder, band, control):
    """Open-loop differential noise at the oscillator's control from the filter, V^2/Hz.

    The pump nodes get their DC (the channel's control about 0.9 V) through 1 Gohm, noiseless so
    that only the filter and the oscillator's control port are measured. The pump's off-state
    noise is counted with the pump.
    """
    here = corner()
    body = f"""
vdda vdda 0 {here['vdd']}
ven en 0 {here['vddl']}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias
vreg vreg 0 1.4
vhold_p hold_p 0 {0.9 + control / 2:.6f} ac 1
vhold_n hold_n 0 {0.9 - control / 2:.6f}
rhold_p hold_p pump_p 1g noisy=0
rhold_n hold_n pump_n 1g noisy=0
vfl fl 0 0
xlpf vdda 0 fl ctrl_p ctrl_n pump_p pump_n lpf
vb0 band0 0 {here['vddl'] * (band & 1)}
vb1 band1 0 {here['vddl'] * (band >> 1)}
xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n vco
vrebias rebias 0 1.3
xrodp odiv_p rebias 0 rppd w=1u l=18u
xrodn odiv_n rebias 0 rppd w=1u l=18u
xrobp obuf_p rebias 0 rppd w=1u l=18u
xrobn obuf_n rebias 0 rppd w=1u l=18u
.control
noise v(ctrl_p, ctrl_n) vhold_p dec 10 1e3 1e9
setplot noise1
wrdata noise_filter.dat onoise_spectrum
.endc
"""
    run("noise_filter", deck("* filter noise at the oscillator's control", body), folder)
    frequency, density = table(Path(folder) / "noise_filter.dat", 1)
    return frequency, density**2


def receiver_jitter(folder):
    """RMS timing noise of one reference edge at the receiver's output, seconds.

    The output noise is integrated at the receiver's switching point (refclk at the
    threshold found by a DC sweep) and divided by the output slope of a real edge.
    """
    here = corner()
    loads = f"""
vdda vdda 0 {here['vdd']}
ven en 0 {here['vddl']}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg vcoref bufref divref c2cref iref_rx pfdref cpref bias
xrefrx vdda 0 refclk iref_rx ref_p ref_n refrx
* The detector's input level shifts load the receiver. The whole detector has no operating
* point with its clock input balanced, so its flip-flops are left out of these decks.
xshift_p ref_p clock_p 0 rppd w=0.5u l=21u
xshift_n ref_n clock_n 0 rppd w=0.5u l=21u
xcshift_p ref_p clock_p cap_cmim w=10u l=10u
xcshift_n ref_n clock_n cap_cmim w=10u l=10u
xsink_p clock_p pfdref 0 0 sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsink_n clock_n pfdref 0 0 sg13_lv_nmos w=2u l=1u m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpfdref pfdref pfdref 0 0 sg13_lv_nmos w=2u l=1u m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xclock_p clock_p 0 cparasitic c=20f
xclock_n clock_n 0 cparasitic c=20f
xwire_p ref_p 0 cparasitic c=20f
xwire_n ref_n 0 cparasitic c=20f
"""
    sweep = loads + f"""
vrefclk refclk 0 0.6
.control
dc vrefclk 0.2 {here['vddl'] - 0.2:.3f} 1m
meas dc threshold when v(ref_p)=v(ref_n)
.endc
"""
    log = run("noise_receiver_threshold", deck("* receiver threshold", sweep), folder)
    match = re.search(r"^\s*threshold\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SimulationError("noise_receiver_threshold: no threshold measured")
    threshold = float(match[1])

    held = loads + f"""
vrefclk refclk 0 {threshold:.6f} ac 1
.control
noise v(ref_p, ref_n) vrefclk dec 20 1e4 2e11
print onoise_total
.endc
"""
    log = run("noise_receiver", deck("* receiver noise at its threshold", held), folder)
    match = re.search(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SimulationError("noise_receiver: no integrated noise printed")
    rms = float(match[1])

    # a 1.2 V edge of 100 ps through 50 ohm, as the reference pin delivers it
    edge = loads + f"""
vsource source 0 pulse(0 {here['vddl']} 1n 100p 100p 3.9n 8n)
rsource source refclk 50
.control
tran 1p 3n 0 1p
wrdata noise_receiver_edge.dat v(ref_p) v(ref_n)
.endc
"""
    run("noise_receiver_edge", deck("* receiver edge", edge), folder)
    time_s, ref_p, ref_n = table(Path(folder) / "noise_receiver_edge.dat", 2)
    return rms / edge_slope(time_s, ref_p - ref_n), rms, threshold


def edge_slope(time_s, signal):
    """Slope in V/s at the first zero crossing after the start, from a line over the nearest samples."""
    times, direction = crossings(time_s, signal)
    if times.size == 0:
        raise MeasureError("the edge never crosses zero")
    at = times[0]
    near = numpy.flatnonzero(numpy.abs(numpy.asarray(time_s) - at) <= 3e-12)
    if near.size < 3:
        raise MeasureError("too few samples at the crossing for a slope")
    slope = numpy.polyfit(numpy.asarray(time_s)[near], numpy.asarray(signal)[near], 1)[0]
    return abs(slope)


def tail_reference(transfers):
    """Index of the bias point with the largest tail transfer, and the transfer averaged over the
    cycle with its sign, which is the DC term of the tail's effective ISF."""
    transfers = numpy.asarray(transfers, dtype=complex)
    if transfers.size == 0 or not numpy.all(numpy.isfinite(transfers)):
        raise MeasureError("no finite tail transfer at the bias points")
    best = int(numpy.argmax(numpy.abs(transfers)))
    if abs(transfers[best]) == 0:
        raise MeasureError("the tail current does not reach the phase at any bias point")
    return best, complex(numpy.mean(transfers))


def tail_noise(folder, band, control, point, weight_p, weight_n):
    """Low-frequency noise current of the tail groups (tail, its reference, bias, bandgap and the
    amplitude control), A^2/Hz at TAIL_OFFSETS, referred to the tail current through its
    transfer at one bias point."""
    analyses = []
    for k, offset in enumerate(TAIL_OFFSETS):
        analyses += [f"noise v(rate) iprobe lin 1 {offset:.6e} {offset:.6e} 1", f"echo noise_block_{k}", "print all",
                     f"ac lin 1 {offset:.6e} {offset:.6e}", f"let transfer_{k} = mag(v(rate))", f"print transfer_{k}"]
    body = held_point(band, control, point, weight_p, weight_n) + """
.control
""" + "\n".join(analyses) + "\n.endc\n"
    log = run("noise_tail", deck(f"* tail noise at phase {point['phase']:.3f}", body), folder)
    blocks = log.split("noise_block_")[1:]
    if len(blocks) != len(TAIL_OFFSETS):
        raise MeasureError(f"noise_tail: {len(blocks)} of {len(TAIL_OFFSETS)} analyses printed")
    densities = []
    for k, block in enumerate(blocks):
        _, own = generators(block)
        transfer = measured(block, [f"transfer_{k}"])[f"transfer_{k}"]
        if transfer <= 0:
            raise MeasureError(f"noise_tail: no transfer from the tail at {TAIL_OFFSETS[k]:g} Hz")
        densities.append(sum(value for name, value in own.items() if device_group(name) in TAIL_GROUPS) / transfer**2)
    return numpy.array(TAIL_OFFSETS), numpy.array(densities)


# the estimate

# ranks in the bench's pool: the oscillator's chain first, the short decks after the rest
FIRST, LAST = 0, 3


@contextlib.contextmanager
def pool_or_own(pool, jobs):
    """The pool given, or a pool of the estimate's own for the jobs, closed on leaving."""
    if pool is not None:
        yield pool
        return
    with characterise.Pool(workers(jobs)) as own:
        yield own


def oscillator(folder, band, control, frequency, log, pool=None):
    """The oscillator's impulse sensitivity, phase-rate noise at its bias points, tail noise and pushings.

    The pushing runs from vreg start as soon as the kicked run gives its mean, beside the
    bias points.
    """
    seed = seeds(folder, band, control)
    columns, times, charges, step_at = kicked_transient(folder, band, control, frequency, seed)
    return oscillator_figures(folder, band, control, log, pool, seed, columns, times, charges, step_at)


def seeded_kicks(folder, band, control, frequency):
    """The start and the kicked run in one job, so that no other run of the pool comes between them."""
    seed = seeds(folder, band, control)
    return (seed, *kicked_transient(folder, band, control, frequency, seed))


def oscillator_figures(folder, band, control, log, pool, seed, columns, times, charges, step_at):
    phases, shifts = phase_shifts(columns[0], columns[1] - columns[2], times[times < step_at])
    main = charges == KICK
    series, rms, mean = sensitivity(phases[main], shifts[main], KICK)
    miss = linearity(series, phases[~main], shifts[~main], 2 * KICK)
    log(f"impulse sensitivity of tank_p: rms {rms:.4g} rad/C, mean {mean:.4g} rad/C over {main.sum()} kicks of "
        f"{KICK * 1e15:.0f} fC; {(~main).sum()} kicks of {2 * KICK * 1e15:.0f} fC miss the series by {miss * 100:.1f} %")
    if miss > LINEARITY:
        raise MeasureError(f"kicks are not linear: the larger kicks miss by {miss * 100:.1f} %")

    points, carrier = bias_points(columns, FIRST_KICK - 0.05e-9)
    vreg = float(numpy.mean([p["vreg"] for p in points]))
    log(f"oscillator {carrier / 1e9:.4f} GHz, vreg {vreg:.4f} V at the bias points")
    weights = [(float(series(point["phase"])[0]), float(series(point["phase"] + math.pi)[0])) for point in points]

    with pool_or_own(pool, len(points)) as runs:
        pushes = pushing_runs(folder, band, control, vreg, runs)
        found = runs.submit(FIRST, frozen_noise, folder, band, control, points, weights, carrier).result()
        rates, groups, transfers = [], {}, []
        for total, parts, transfer in found:
            rates.append(total)
            transfers.append(transfer)
            for group, value in parts.items():
                groups[group] = groups.get(group, 0.0) + value / len(points)
        rate = float(numpy.mean(rates))

        # low-frequency tail noise, through the tail's pushing
        best, mean_transfer = tail_reference(transfers)
        offsets, tail = runs.submit(FIRST, tail_noise, folder, band, control, points[best], *weights[best]).result()
        pushing = pushing_of([run.result() for run in pushes])
    initial, settled, pole = step_response(columns[0], columns[1] - columns[2], step_at, TAIL_STEP, STEP_BASELINE)
    log(f"tail noise {math.sqrt(tail[0]) * 1e12:.1f} pA/rtHz at {offsets[0] / 1e3:.0f} kHz and "
        f"{math.sqrt(tail[-1]) * 1e12:.1f} pA/rtHz at {offsets[-1] / 1e6:.0f} MHz; tail pushing {initial / 1e9:.3f} MHz/mA "
        f"just after a {TAIL_STEP * 1e6:.0f} uA step and {settled / 1e9:.3f} MHz/mA settled, pole {pole / 2 / math.pi / 1e6:.2f} MHz "
        f"({2 * math.pi * abs(initial):.4g} rad/s/A, against {abs(mean_transfer):.4g} from the cycle average of the transfer)")
    return {"rate_psd": rate, "rates": rates, "groups": groups, "tail_offsets": offsets, "tail_psd": tail,
            "tail_pushing": (initial, settled, pole), "carrier": carrier, "vreg": vreg, "isf_rms": rms, "isf_mean": mean,
            "linearity": miss, "seed": seed, "phases": phases.tolist(), "shifts": shifts.tolist(),
            "charges": charges.tolist(), "pushing": pushing}


def measure(folder, band, control, code, pool=None, log=None, frequency=shaping.CHANNEL):
    """Every simulation of the estimate for the channel in a band at a control and pump code, in the pool given.

    The oscillator's chain (seed, kicked run, bias points, tail and pushings) takes rank
    FIRST, and the pump, filter, regulator and receiver decks, which no other run waits
    for, rank LAST. Returns the figures that combine turns into the estimate.
    """
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = Path(folder)
    started = time.monotonic()
    with pool_or_own(pool, 4) as runs:
        levels = runs.submit(LAST, detector_levels, folder)
        receiver = runs.submit(LAST, receiver_jitter, folder)
        filtered = runs.submit(LAST, filter_noise, folder, band, control)
        pumps = [runs.submit(LAST, pump_noise_after, levels, folder, code, state) for state in ("on", "off")]
        seed, *kicked = runs.submit(FIRST, seeded_kicks, folder, band, control, frequency).result()
        regulator = runs.submit(LAST, regulator_noise, folder, band, control, seed)
        found = oscillator_figures(folder, band, control, log, runs, seed, *kicked)
        return {"band": band, "control_v": control, "code": code, "started": started, "oscillator": found,
                "regulator": regulator.result(), "pump_on": pumps[0].result(), "pump_off": pumps[1].result(),
                "filter": filtered.result(), "receiver": receiver.result()}


def combine(parameters, measured, folder, log=None):
    """Integrated jitter in ps and the phase noise of each source on the offset grid, from the runs of measure.

    Returns (jitter_ps, {source: dBc/Hz}, details); every figure is an estimate from simulated
    sensitivities and device noise, not a noise simulation of the loop. The runs must be of
    the band, control and code that the parameters give the channel.
    """
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = Path(folder)
    parameters = loop_parameters.checked(parameters)
    loop, point = shaping.loop_at(parameters)
    ran = (measured["band"], measured["control_v"], measured["code"])
    if ran != (point["band"], point["control_v"], point["code"]):
        raise MeasureError(f"the noise runs are of band {ran[0]} at {ran[1]:+.4f} V and code {ran[2]}, the parameters put the "
                           f"channel in band {point['band']} at {point['control_v']:+.4f} V and code {point['code']}")
    offsets = shaping.grid()
    log(f"channel {shaping.CHANNEL / 1e9:.3f} GHz: band {point['band']}, control {point['control_v']:+.3f} V, "
        f"Kvco {point['vco_gain_hz_per_v'] / 1e6:.1f} MHz/V, code {point['code']}, Icp {point['pump_current_a'] * 1e6:.1f} uA")

    # oscillator
    found = measured["oscillator"]
    upconverted = shaping.upconverted(offsets, pushing_transfer(offsets, *found["tail_pushing"]),
                                      spectrum_at(found["tail_offsets"], found["tail_psd"], offsets))
    free = shaping.total({"white": shaping.free_running(offsets, found["rate_psd"]), "tail": upconverted})
    at_megahertz = float(numpy.interp(math.log(1e6), numpy.log(offsets), free))
    log(f"free-running oscillator L(1 MHz) {at_megahertz:.2f} dBc/Hz, of which the tail's low-frequency noise "
        f"{float(numpy.interp(math.log(1e6), numpy.log(offsets), upconverted)):.2f} dBc/Hz")
    by_group = {group: float(shaping.free_running(numpy.array([1e6]), value)[0]) for group, value in found["groups"].items()}
    for group, value in sorted(by_group.items(), key=lambda item: -item[1]):
        log(f"  {group}: {value:.2f} dBc/Hz at 1 MHz")

    # regulator and bandgap through the pushing
    pushing = found["pushing"]
    frequency, density = measured["regulator"]
    log(f"pushing from vreg {pushing / 1e6:.2f} MHz/V; vreg noise {math.sqrt(spectrum_at(frequency, density, 1e6)[0]) * 1e9:.1f} nV/rtHz at 1 MHz")
    supply = shaping.control_source(loop, offsets, spectrum_at(frequency, density, offsets), gain=pushing)

    # pump, on for the reset pulse of each cycle and off for the rest
    frequency, on, on_common, _ = measured["pump_on"]
    _, off, off_common, admittance = measured["pump_off"]
    duty = parameters["pump"]["reset_s"] * parameters["reference_hz"]
    current = duty * spectrum_at(frequency, on, offsets) + (1 - duty) * spectrum_at(frequency, off, offsets)
    log(f"pump noise at 1 MHz: {math.sqrt(spectrum_at(frequency, on, 1e6)[0]) * 1e12:.2f} pA/rtHz on, "
        f"{math.sqrt(spectrum_at(frequency, off, 1e6)[0]) * 1e12:.2f} pA/rtHz off, on {duty * 100:.2f} % of the cycle")
    pump = shaping.pump_source(loop, offsets, current)

    # common mode of the lines, held by the pump's feedback against both capacitors of a line
    line = parameters["filter"]["c2"] + parameters["filter"]["c3"]
    common = duty * on_common + (1 - duty) * off_common
    common_voltage = common_mode_voltage(frequency, common, admittance, line, offsets)
    common_gain = abs(parameters["common_mode_gain_hz_per_v"])
    log(f"common-mode current noise at 1 MHz {math.sqrt(spectrum_at(frequency, common, 1e6)[0]) * 1e12:.1f} pA/rtHz, "
        f"feedback {-admittance[0].real * 1e6:.1f} uS, line {line * 1e12:.2f} pF, voltage "
        f"{math.sqrt(common_mode_voltage(frequency, common, admittance, line, numpy.array([1e6]))[0]) * 1e9:.0f} nV/rtHz, "
        f"common-mode gain {common_gain / 1e6:.1f} MHz/V")
    common_mode = shaping.control_source(loop, offsets, common_voltage, gain=common_gain)

    # filter
    frequency, density = measured["filter"]
    resistors = shaping.control_source(loop, offsets, spectrum_at(frequency, density, offsets))

    # reference receiver, one edge a reference cycle
    edge, rms, threshold = measured["receiver"]
    log(f"receiver: {rms * 1e3:.3f} mV rms at its {threshold:.3f} V threshold, {edge * 1e15:.1f} fs a reference edge")
    receiver = shaping.timing_source(loop, offsets, numpy.full(offsets.size, 2 * edge**2 / parameters["reference_hz"]))

    spectra = {
        "oscillator": shaping.oscillator_source(loop, offsets, free),
        "modulator": shaping.modulator_source(loop, offsets),
        "pump": pump,
        "filter": resistors,
        "receiver": receiver,
        "regulator": supply,
        "common_mode": common_mode,
    }
    carrier = shaping.CHANNEL
    by_source = {name: shaping.jitter_ps(offsets, values, carrier) for name, values in spectra.items()}
    spectra["total"] = shaping.total({name: values for name, values in spectra.items()})
    result = shaping.jitter_ps(offsets, spectra["total"], carrier)
    wall = time.monotonic() - measured["started"]
    details = {"corner": parameters["corner"], "channel_hz": carrier, "loop": point, "free_running_1mhz_dbc": at_megahertz,
               "free_running_1mhz_by_group_dbc": by_group,
               "tail_upconverted_1mhz_dbc": float(numpy.interp(math.log(1e6), numpy.log(offsets), upconverted)),
               "tail_pushing_hz_per_a": {"initial": found["tail_pushing"][0], "settled": found["tail_pushing"][1],
                                         "pole_rad_per_s": found["tail_pushing"][2]},
               "tail_offsets_hz": list(TAIL_OFFSETS), "tail_psd_a2_per_hz": numpy.asarray(found["tail_psd"]).tolist(),
               "pushing_hz_per_v": pushing, "receiver_edge_s": edge, "jitter_ps": result, "by_source_ps": by_source,
               "wall_s": wall, "isf_rms": found["isf_rms"], "isf_mean": found["isf_mean"], "linearity": found["linearity"],
               "rates": found["rates"], "oscillator_hz": found["carrier"]}
    figures = {"offsets_hz": offsets.tolist(), "free_running_dbc": free.tolist(),
               "sources_dbc": {name: numpy.asarray(values).tolist() for name, values in spectra.items()}, **details}
    (folder / FIGURES).write_text(json.dumps(figures, indent=1) + "\n")
    return result, spectra, details


def jitter(parameters, folder, log=None):
    """Integrated jitter in ps and the phase noise of each source, from the parameters' channel; see combine."""
    parameters = loop_parameters.checked(parameters)
    _, point = shaping.loop_at(parameters)
    measured = measure(folder, point["band"], point["control_v"], point["code"], log=log)
    return combine(parameters, measured, folder, log)


def jitter_ps(parameters_path, folder):
    """Jitter in ps for the model bench, from its parameters file."""
    result, _, _ = jitter(loop_parameters.read(parameters_path), folder)
    return result


def main():
    here = corner()
    path = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("NOISE_PARAMETERS", DEFAULT_PARAMETERS))
    parameters = loop_parameters.read(path)
    if parameters["corner"] != here["name"]:
        raise MeasureError(f"{path.name} holds parameters of corner {parameters['corner']}, not {here['name']}")
    result, spectra, details = jitter(parameters, here["folder"])
    print(f"noise figures are estimates from the model with simulated sensitivities and device noise, from {path.name}",
          file=sys.stderr)
    for name, value in details["by_source_ps"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"oscillator_l1mhz_dbc = {details['free_running_1mhz_dbc']:.2f}")
    print(f"noise_wall_s = {details['wall_s']:.0f}")
    print(f"jitter_ps = {result:.4f}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (SimulationError, MeasureError, loop_parameters.ParameterError, ValueError, OSError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
