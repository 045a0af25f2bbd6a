import math
from dataclasses import dataclass, field, fields
from typing import Callable, Optional

import numpy

from model import pump
from model.filter import Filter

LINE_RANGE = (0.5, 1.3)
EVENTS_PER_CYCLE = 64


def default_filter():
    return Filter(c1=178e-12, r1=4.47e3, c2=5.1e-12, r3=3.3e3, c3=5e-12)


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units; vco_gain is in hertz per volt of ctrl_p - ctrl_n.

    center is the oscillator frequency with ctrl_p = ctrl_n (None puts it at ratio times
    reference). charge maps PFD timing error to net differential charge a cycle and is
    not scaled by pump_current (None is an ideal pump). limits bound each control line at
    the pump node, or None for an unbounded pump.
    """

    reference: float = 125e6
    pump_current: float = 400e-6
    reset_time: float = 175e-12
    vco_gain: float = 105e6
    ratio: float = 24.0
    filter: Filter = field(default_factory=default_filter)
    center: Optional[float] = None
    charge: Optional[Callable[[float], float]] = None
    limits: Optional[tuple] = LINE_RANGE
    common_mode: float = 0.9

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise ValueError(f"loop filter is {type(self.filter).__name__}, not Filter")
        if self.charge is not None and not callable(self.charge):
            raise ValueError("loop charge must be a function of timing error")
        for item in fields(self):
            if item.name in ("filter", "charge", "limits") or (item.name == "center" and self.center is None):
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop {item.name} = {value!r} must be a positive number")
        if self.limits is not None:
            low, high = self.limits
            if not low < self.common_mode < high:
                raise ValueError(f"common mode {self.common_mode} V lies outside the line limits {self.limits}")

    @property
    def period(self):
        return 1 / self.reference

    @property
    def free_running(self):
        return self.ratio * self.reference if self.center is None else self.center

    @property
    def swing(self):
        """Largest |ctrl_p - ctrl_n| that keeps both lines inside the limits."""
        if self.limits is None:
            return math.inf
        low, high = self.limits
        return 2 * min(high - self.common_mode, self.common_mode - low)

    def pump_charge(self, error):
        return (self.charge or pump.ideal(self.pump_current))(error)


def open_loop(loop, frequency):
    """Open-loop gain from PFD timing error back to divider timing, continuous-time."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return loop.pump_current * loop.filter.transimpedance(s) * loop.vco_gain / (loop.ratio * s)


def jitter_transfer(loop, frequency):
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _bisect_log(function, low, high, count=80):
    """Frequency between low and high where function changes from true to false."""
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    highest = loop.reference / 2
    if abs(open_loop(loop, highest)) >= 1:
        raise ValueError("open-loop gain stays above one up to half the reference")
    return _bisect_log(lambda f: abs(open_loop(loop, f)) >= 1, 1.0, highest)


def phase_margin(loop):
    return 180 + math.degrees(numpy.angle(open_loop(loop, crossover(loop))))


def bandwidth(loop):
    """-3 dB frequency of the jitter transfer, above any peaking."""
    grid = numpy.logspace(2, math.log10(loop.reference / 2), 4000)
    inside = numpy.abs(jitter_transfer(loop, grid)) ** 2 >= 0.5
    if not inside[0] or inside[-1]:
        raise ValueError("jitter transfer has no -3 dB point below half the reference")
    last = numpy.flatnonzero(inside)[-1]
    return _bisect_log(lambda f: abs(jitter_transfer(loop, f)) ** 2 >= 0.5, grid[last], grid[last + 1])


def _kernels(rates, time):
    """Integrals of exp(rate t) once and twice over [0, time], safe at zero rate."""
    x = rates * time
    small = numpy.abs(x) < 1e-4
    safe = numpy.where(small, 1.0, rates)
    once = numpy.where(small, time * (1 + x / 2 + x**2 / 6), numpy.expm1(x) / safe)
    twice = numpy.where(small, time**2 * (0.5 + x / 6 + x**2 / 24), (numpy.expm1(x) - x) / safe**2)
    return once, twice


class Network:
    """Exact solution of dv/dt = A v + drive on the filter nodes through A's eigenvectors."""

    def __init__(self, matrix):
        rates, vectors = numpy.linalg.eig(matrix)
        if numpy.iscomplexobj(rates):
            raise ValueError("filter network has complex natural frequencies")
        self.rates = rates
        self.vectors = vectors
        self.inverse = numpy.linalg.inv(vectors)

    def advance(self, voltages, drive, time):
        """Node voltages after time, and their integral over it."""
        start = self.inverse @ voltages
        forced = self.inverse @ drive
        once, twice = _kernels(self.rates, time)
        ends = start * numpy.exp(self.rates * time) + forced * once
        integral = start * once + forced * twice
        return self.vectors @ ends, self.vectors @ integral


@dataclass
class State:
    """Starting point: differential node voltages (zero node, pump node, oscillator node)
    and the time by which the first divider edge lags its reference edge.

    voltages None starts the filter at rest where the oscillator runs at ratio times
    reference.
    """

    voltages: Optional[tuple] = None
    phase: float = 0.0


@dataclass
class Response:
    """PFD timing error of each reference cycle in seconds, and the differential voltages of
    the zero, pump and oscillator nodes at the end of each cycle."""

    error: numpy.ndarray
    control: numpy.ndarray


PUMP, OSCILLATOR = 1, 2


class Sampled:
    """Event-driven loop: tri-state PFD, pulsed pump, exact filter, oscillator phase and divider.

    Each reference cycle is a window from half a period before its nominal edge to half a
    period after. The PFD timing error of a cycle is the time that only up is high minus
    the time that only down is high within the window, which in lock is the divider edge
    time less the reference edge time.
    """

    def __init__(self, loop, ratios, lead, detune, initial):
        self.loop = loop
        self.ratios = ratios
        self.lead = lead
        self.frequency = loop.free_running + detune

        capacitance = loop.filter.capacitances()
        matrix = -loop.filter.conductances() / capacitance[:, None]
        self.free = Network(matrix)
        clamped = matrix.copy()
        clamped[PUMP] = 0.0
        self.clamped = Network(clamped)
        self.pump_capacitance = capacitance[PUMP]

        rest = (loop.ratio * loop.reference - loop.free_running) / loop.vco_gain
        voltages = numpy.full(3, rest) if initial.voltages is None else numpy.array(initial.voltages, dtype=float)
        if voltages.shape != (3,) or not numpy.all(numpy.isfinite(voltages)):
            raise ValueError(f"initial voltages {initial.voltages!r} are not three numbers")
        if abs(voltages[PUMP]) > loop.swing:
            raise ValueError("initial pump-node voltage lies outside the line limits")

        self.time = -loop.period / 2
        self.voltages = voltages
        self.divider = 0
        self.cycles = self.ratios(0) - self._oscillator() * (loop.period / 2 + initial.phase)
        self.up = self.down = False
        self.up_time = self.down_time = 0.0
        self.reset_at = math.inf
        self.overlap = 0.0
        self.clamp = 0

    def _oscillator(self, voltages=None):
        control = self.voltages[OSCILLATOR] if voltages is None else voltages[OSCILLATOR]
        frequency = self.frequency + self.loop.vco_gain * control
        if frequency <= 0:
            raise ValueError("oscillator frequency fell to zero; the control ran away")
        return frequency

    def _current(self):
        if self.up and self.down:
            return self.overlap
        return self.loop.pump_current * (int(self.up) - int(self.down))

    def _mode(self, current):
        """Network and drive for the current; a pump driving a line into its limit holds it there."""
        direction = int(numpy.sign(current))
        if self.clamp and direction != self.clamp:
            self.clamp = 0
        swing = self.loop.swing
        if not self.clamp and direction and direction * self.voltages[PUMP] >= swing * (1 - 1e-12):
            self.clamp = direction
        if self.clamp:
            self.voltages[PUMP] = self.clamp * swing
            return self.clamped, numpy.zeros(3)
        drive = numpy.zeros(3)
        drive[PUMP] = current / self.pump_capacitance
        return self.free, drive

    def _phase(self, network, drive, time):
        voltages, integral = network.advance(self.voltages, drive, time)
        return voltages, self.cycles + self.frequency * time + self.loop.vco_gain * integral[OSCILLATOR]

    def _limit_time(self, network, drive, span, direction):
        """Time at which the pump node reaches its limit, found by bisection."""
        low, high = 0.0, span
        for _ in range(48):
            middle = (low + high) / 2
            voltages, _ = network.advance(self.voltages, drive, middle)
            if direction * voltages[PUMP] >= self.loop.swing:
                high = middle
            else:
                low = middle
        return high

    def _divider_time(self, network, drive, span, target):
        """Time at which the oscillator completes the divider's count, by safeguarded Newton."""
        low, high = 0.0, span
        time = min(max((target - self.cycles) / self._oscillator(), low), high)
        for _ in range(60):
            voltages, cycles = self._phase(network, drive, time)
            miss = cycles - target
            if abs(miss) < 1e-10:
                break
            if miss > 0:
                high = time
            else:
                low = time
            time -= miss / self._oscillator(voltages)
            if not low < time < high:
                time = (low + high) / 2
        return time

    def _advance(self, horizon):
        """Run to horizon, or to a divider edge or a line limit that comes first."""
        current = self._current()
        network, drive = self._mode(current)
        span = horizon - self.time
        event = "horizon"

        voltages, cycles = self._phase(network, drive, span)
        direction = int(numpy.sign(current))
        if network is self.free and direction and direction * voltages[PUMP] > self.loop.swing:
            span = self._limit_time(network, drive, span, direction)
            event = "limit"
            voltages, cycles = self._phase(network, drive, span)

        target = self.ratios(self.divider)
        if cycles >= target:
            span = self._divider_time(network, drive, span, target)
            event = "divider"
            voltages, cycles = self._phase(network, drive, span)

        self.on_time += span * (int(self.up) - int(self.down))
        self.time = horizon if event == "horizon" else self.time + span
        self.voltages = voltages
        self.cycles = cycles
        if event == "limit":
            self.clamp = direction
        if event == "divider":
            self.cycles -= target
            self.divider += 1
            self._divider_edge()

    def _divider_edge(self):
        if not self.down:
            self.down = True
            self.down_time = self.time
            self._pair()

    def _reference_edge(self):
        if not self.up:
            self.up = True
            self.up_time = self.time
            self._pair()

    def _pair(self):
        """Both detector outputs high: reset after the delay, with the pump's overlap charge."""
        if self.up and self.down:
            error = self.down_time - self.up_time
            reset = self.loop.reset_time
            self.reset_at = self.time + reset
            self.overlap = (self.loop.pump_charge(error) - self.loop.pump_current * error) / reset

    def cycle(self, index):
        period = self.loop.period
        edge = index * period - self.lead
        end = (index + 0.5) * period
        pending = True
        self.on_time = 0.0

        for _ in range(EVENTS_PER_CYCLE):
            if self.time >= end:
                return self.on_time
            horizon = min(edge if pending else math.inf, self.reset_at, end)
            self._advance(horizon)
            if pending and self.time >= edge:
                pending = False
                self._reference_edge()
            if self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = math.inf
        raise RuntimeError(f"reference cycle {index} took more than {EVENTS_PER_CYCLE} events")


def _ratio_source(loop, ratios, cycles):
    if ratios is None:
        return lambda k: loop.ratio
    sequence = numpy.asarray(ratios, dtype=float)
    if sequence.ndim != 1 or len(sequence) < cycles or not numpy.all(numpy.isfinite(sequence)) or numpy.any(sequence <= 0):
        raise ValueError(f"ratio sequence must hold at least {cycles} positive numbers")
    # edges beyond the sequence, only met while the oscillator runs fast, repeat its last ratio
    return lambda k: sequence[min(k, len(sequence) - 1)]


def simulate(loop, cycles, ratios=None, lead=0.0, detune=0.0, initial=None):
    """Sampled response with the reference advanced by lead and the oscillator moved by detune
    from cycle 0 on."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    if not math.isfinite(lead) or abs(lead) >= loop.period / 2 - loop.reset_time:
        raise ValueError(f"reference step {lead!r} s must lie within half a period less the reset time")
    if not math.isfinite(detune):
        raise ValueError(f"frequency step {detune!r} is not a number")

    model = Sampled(loop, _ratio_source(loop, ratios, cycles), lead, detune, initial or State())
    error = numpy.empty(cycles)
    control = numpy.empty((cycles, 3))
    for k in range(cycles):
        error[k] = model.cycle(k)
        control[k] = model.voltages
    return Response(error=error, control=control)


def phase_step(loop, step_s, cycles, ratios=None, initial=None):
    """PFD timing error a reference cycle after the reference moves ahead by step_s seconds."""
    return simulate(loop, cycles, ratios=ratios, lead=step_s, initial=initial).error


def frequency_step(loop, step_hz, cycles, ratios=None, initial=None):
    """PFD timing error a reference cycle after the oscillator moves by step_hz hertz."""
    return simulate(loop, cycles, ratios=ratios, detune=step_hz, initial=initial).error


def agreement(model, measured, step, average=8):
    """RMS difference of two timing-error trajectories, each averaged over blocks of
    average cycles, as a percentage of the step."""
    first = numpy.asarray(model, dtype=float)
    second = numpy.asarray(measured, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or len(first) < average:
        raise ValueError("trajectories must be one-dimensional, of equal length and at least one block long")
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise ValueError("trajectories hold a value that is not a number")
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"step {step!r} must be a nonzero number")
    blocks = len(first) // average
    difference = (first - second)[: blocks * average].reshape(blocks, average).mean(axis=1)
    return 100 * math.sqrt(numpy.mean(difference**2)) / abs(step)
