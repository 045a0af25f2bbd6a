import math
from dataclasses import dataclass, field, fields
from typing import Callable, Optional

import numpy

from model import pump
from model.filter import Filter

LINE_RANGE = (0.5, 1.3)
EVENTS_PER_CYCLE = 64
PUMP, OSCILLATOR = 1, 2
ZERO_ALLOWED = {"delay", "common_charge"}
OPTIONAL = {"center", "common_feedback", "common_charge"}
CURVES = ("charge", "common_curve")


def default_filter():
    return Filter(c1=178e-12, r1=4.47e3, c2=5.1e-12, r3=3.3e3, c3=5e-12)


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units; vco_gain is in hertz per volt of ctrl_p - ctrl_n.

    center is the oscillator frequency with ctrl_p = ctrl_n (None puts it at ratio times
    reference). charge, a model.pump.Curve, maps PFD timing error to net differential
    charge a cycle and is not scaled by pump_current (None is an ideal pump). limits bound
    each control line at the pump node, or None for an unbounded pump. delay is the loop's
    own delay beyond the sampling (divider and detector).

    common_feedback, the common-mode feedback's transconductance a line, gives the model
    a common-mode state (None leaves it out): the pump sinks its current from the lines
    during each pulse, common_charge a cycle in lock (None for twice the pump current over
    the reset time) and common_curve(error) more (a Curve; None for the pump current per
    second of error), the feedback returns it, and the oscillator moves by common_gain
    hertz per volt of the lines' common mode at its port.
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
    delay: float = 0.0
    common_feedback: Optional[float] = None
    common_gain: float = 0.0
    common_charge: Optional[float] = None
    common_curve: Optional[pump.Curve] = None

    def __post_init__(self):
        if not isinstance(self.filter, Filter):
            raise ValueError(f"loop filter is {type(self.filter).__name__}, not Filter")
        for name in CURVES:
            if getattr(self, name) is not None and not isinstance(getattr(self, name), pump.Curve):
                raise ValueError(f"loop {name} must be a model.pump.Curve of timing error")
        for item in fields(self):
            if item.name in ("filter", "limits") + CURVES or (item.name in OPTIONAL and getattr(self, item.name) is None):
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"loop {item.name} = {value!r} is not a number")
            if item.name != "common_gain" and (value < 0 or (value == 0 and item.name not in ZERO_ALLOWED)):
                raise ValueError(f"loop {item.name} = {value!r} must be positive")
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

    @property
    def curve(self):
        """The pump's charge a cycle against timing error, ideal where none is given."""
        return self.charge or pump.ideal(self.pump_current)

    @property
    def lock_charge(self):
        """Charge sunk from both lines together a cycle in lock."""
        return 2 * self.pump_current * self.reset_time if self.common_charge is None else self.common_charge


def common_matrix(network, feedback):
    """State matrix and pump-node capacitance of a line's common mode: the pump node, fed back
    by the common-mode loop's transconductance a line, and R3 into the oscillator's port."""
    capacitance = numpy.array([network.c2 + network.line, network.c3])
    g3 = 1 / network.r3
    conductance = numpy.array([[g3 + feedback, -g3], [-g3, g3]])
    return -conductance / capacitance[:, None], capacitance[0]


def held_common(common, differential, low, high):
    """Common mode held where both lines stay inside low and high (from the lock common mode)."""
    half = abs(differential) / 2
    return numpy.clip(common, low + half, high - half)


def continuous_open_loop(loop, frequency):
    """Open-loop gain from PFD timing error back to divider timing, continuous-time."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return loop.pump_current * loop.filter.transimpedance(s) * loop.vco_gain * numpy.exp(-s * loop.delay) / (loop.ratio * s)


def _transition(loop):
    """State matrix over one reference period and the state just after one pump pulse.

    The states are the three filter nodes and the divider timing in seconds. A pulse of
    unit timing error puts the charge Icp on the pump node at once.
    """
    from scipy.linalg import expm

    capacitance = loop.filter.capacitances()
    matrix = numpy.zeros((4, 4))
    matrix[:3, :3] = -loop.filter.conductances() / capacitance[:, None]
    matrix[3, OSCILLATOR] = loop.vco_gain * loop.period / loop.ratio
    kick = numpy.zeros(4)
    kick[PUMP] = loop.pump_current / capacitance[PUMP]
    return expm(matrix * loop.period), kick


def _sampled_gain(loop):
    transition, kick = _transition(loop)
    start = transition @ kick

    def gain(frequency):
        frequency = numpy.asarray(frequency, dtype=float)
        z = numpy.exp(2j * math.pi * frequency.ravel() * loop.period)
        systems = z[:, None, None] * numpy.eye(4) - transition
        response = numpy.linalg.solve(systems, numpy.broadcast_to(start, (z.size, 4))[..., None])
        delay = numpy.exp(-2j * math.pi * frequency.ravel() * loop.delay)
        return (response[:, 3, 0] * delay).reshape(frequency.shape)

    return gain


def sampled_open_loop(loop, frequency):
    """Open-loop gain of the sampled loop: the pump charge of each reference edge, seen at
    the divider edges that follow.

    This is the exact z-domain loop at z = exp(j 2 pi f T), the sum of the continuous
    gain over every alias of f, so it carries whatever the sampling costs. With C2 and C3
    smoothing each pulse that is far less than the half period of a held pump.
    """
    return _sampled_gain(loop)(frequency)


def _gain_function(loop, sampled):
    return _sampled_gain(loop) if sampled else (lambda frequency: continuous_open_loop(loop, frequency))


def open_loop(loop, frequency, sampled=True):
    """Open-loop gain from PFD timing error back to divider timing; sampled unless asked."""
    return _gain_function(loop, sampled)(frequency)


def _transfer_function(loop, sampled):
    gain = _gain_function(loop, sampled)
    return lambda frequency: continuous_open_loop(loop, frequency) / (1 + gain(frequency))


def jitter_transfer(loop, frequency, sampled=True):
    """Oscillator phase per unit of reference phase (or of divider ratio noise, summed)."""
    return _transfer_function(loop, sampled)(frequency)


def _bisect_log(function, low, high, count=80):
    """Frequency between low and high where function changes from true to false."""
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop, sampled=True):
    gain = _gain_function(loop, sampled)
    highest = loop.reference / 2 * (1 - 1e-6)
    if abs(gain(highest)) >= 1:
        raise ValueError("open-loop gain stays above one up to half the reference")
    grid = numpy.logspace(3, math.log10(highest), 400)
    above = numpy.flatnonzero(numpy.abs(gain(grid)) >= 1)
    if above.size == 0:
        raise ValueError("open-loop gain stays below one above 1 kHz")
    last = above[-1]
    return _bisect_log(lambda f: abs(gain(f)) >= 1, grid[last], grid[last + 1], 50)


def phase_margin(loop, sampled=True):
    return 180 + math.degrees(numpy.angle(open_loop(loop, crossover(loop, sampled), sampled)))


def bandwidth(loop, sampled=True):
    """-3 dB frequency of the jitter transfer, above any peaking."""
    transfer = _transfer_function(loop, sampled)
    grid = numpy.logspace(2, math.log10(loop.reference / 2 * (1 - 1e-6)), 1000)
    inside = numpy.abs(transfer(grid)) ** 2 >= 0.5
    if not inside[0] or inside[-1]:
        raise ValueError("jitter transfer has no -3 dB point below half the reference")
    last = numpy.flatnonzero(inside)[-1]
    return _bisect_log(lambda f: abs(transfer(f)) ** 2 >= 0.5, grid[last], grid[last + 1], 50)


def quantization_density(frequency, period, order=3):
    """One-sided density of the divider's phase in squared oscillator cycles per hertz from
    a MASH modulator of an order: the last stage's error is uniform over one ratio step
    (1/12 squared steps, which the LSB dither makes true), shaped by (1 - 1/z)^order in the
    ratio and by one order less in the phase."""
    if isinstance(order, bool) or order not in (1, 2, 3, 4):
        raise ValueError(f"modulator order {order!r} is not 1 to 4")
    frequency = numpy.asarray(frequency, dtype=float)
    return 2 * period / 12 * (2 * numpy.sin(math.pi * frequency * period)) ** (2 * (order - 1))


def modulator_jitter(loop, low=10e3, high=50e6, order=3, count=4000):
    """RMS oscillator jitter in seconds from the modulator's quantization after the loop."""
    if not 0 < low < high <= loop.reference / 2:
        raise ValueError(f"jitter band {low!r} to {high!r} Hz is not inside half the reference")
    frequency = numpy.geomspace(low, high, count)
    density = quantization_density(frequency, loop.period, order) * numpy.abs(jitter_transfer(loop, frequency)) ** 2
    return math.sqrt(numpy.trapezoid(density, frequency)) / (loop.ratio * loop.reference)


class Network:
    """Exact solution of dv/dt = A v + drive on the filter nodes through A's eigenvectors."""

    def __init__(self, matrix):
        rates, vectors = numpy.linalg.eig(matrix)
        if numpy.iscomplexobj(rates):
            raise ValueError("filter network has complex natural frequencies")
        self.rates = rates
        self.rate_list = [float(rate) for rate in rates]
        self.vectors = vectors
        self.inverse = numpy.linalg.inv(vectors)

    def advance(self, voltages, drive, time):
        """Node voltages after time, and their integral over it."""
        # a loop over the few rates is several times faster than numpy on arrays this small
        start = self.inverse.dot(voltages)
        forced = self.inverse.dot(drive)
        ends = numpy.empty(start.size)
        integral = numpy.empty(start.size)
        for k, rate in enumerate(self.rate_list):
            x = rate * time
            if abs(x) < 1e-4:
                once = time * (1 + x / 2 + x * x / 6)
                twice = time * time * (0.5 + x / 6 + x * x / 24)
            else:
                grown = math.expm1(x)
                once = grown / rate
                twice = (grown - x) / (rate * rate)
            ends[k] = start[k] * (grown + 1 if abs(x) >= 1e-4 else math.exp(x)) + forced[k] * once
            integral[k] = start[k] * once + forced[k] * twice
        return self.vectors.dot(ends), self.vectors.dot(integral)


@dataclass
class State:
    """Starting point: differential node voltages (zero node, pump node, oscillator node)
    and the time by which the first divider edge lags its reference edge.

    voltages None starts the filter at rest where the oscillator runs at ratio times
    reference. common holds the common mode of the pump and oscillator nodes from its
    lock value (None for zero), and is used only with a common-mode state.
    """

    voltages: Optional[tuple] = None
    phase: float = 0.0
    common: Optional[tuple] = None


@dataclass
class Response:
    """PFD timing error of each reference cycle in seconds, and the differential voltages of
    the zero, pump and oscillator nodes at the end of each cycle; with a common-mode state,
    the lines' common mode at the pump and oscillator nodes as well (from its lock value)."""

    error: numpy.ndarray
    control: numpy.ndarray
    common: Optional[numpy.ndarray] = None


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

        self._networks(loop)
        self.common = numpy.zeros(2)

        rest = (loop.ratio * loop.reference - loop.free_running) / loop.vco_gain
        voltages = numpy.full(3, rest) if initial.voltages is None else numpy.array(initial.voltages, dtype=float)
        if voltages.shape != (3,) or not numpy.all(numpy.isfinite(voltages)):
            raise ValueError(f"initial voltages {initial.voltages!r} are not three numbers")
        if abs(voltages[PUMP]) > loop.swing:
            raise ValueError("initial pump-node voltage lies outside the line limits")

        if initial.common is not None:
            common = numpy.array(initial.common, dtype=float)
            if common.shape != (2,) or not numpy.all(numpy.isfinite(common)):
                raise ValueError(f"initial common mode {initial.common!r} is not two numbers")
            self.common = common

        self.time = -loop.period / 2
        self.voltages = voltages
        self.divider = 0
        self.cycles = self.ratios(0) - self._oscillator() * (loop.period / 2 + initial.phase)
        self.up = self.down = False
        self.up_time = self.down_time = 0.0
        self.reset_at = math.inf
        self.overlap = 0.0
        self.clamp = 0

    def _networks(self, loop):
        capacitance = loop.filter.capacitances()
        matrix = -loop.filter.conductances() / capacitance[:, None]
        self.free = Network(matrix)
        clamped = matrix.copy()
        clamped[PUMP] = 0.0
        self.clamped = Network(clamped)
        self.pump_capacitance = capacitance[PUMP]
        self._common_network(loop)

    def switch(self, loop):
        """Carry on with another pump and filter (fast-lock on or off) from the present state.

        The oscillator, reference, ratio and line limits stay; the filter must keep its
        node capacitances, because the node voltages carry over.
        """
        kept = ("reference", "vco_gain", "ratio", "center", "limits", "common_mode", "common_gain")
        changed = [name for name in kept if getattr(loop, name) != getattr(self.loop, name)]
        if changed:
            raise ValueError(f"a switched loop must keep {changed}")
        if not numpy.allclose(loop.filter.capacitances(), self.loop.filter.capacitances(), rtol=1e-9):
            raise ValueError("a switched filter must keep its node capacitances")
        if (loop.common_feedback is None) != (self.loop.common_feedback is None):
            raise ValueError("a switched loop must keep or lack the common-mode state as before")
        self.loop = loop
        self._networks(loop)

    def _common_network(self, loop):
        """A line's common mode: the pump node, fed back by the common-mode loop, and R3 into the port."""
        if loop.common_feedback is None:
            self.common_free = None
            return
        matrix, self.common_capacitance = common_matrix(loop.filter, loop.common_feedback)
        self.common_free = Network(matrix)
        self.common_hold = loop.lock_charge / (2 * loop.period)
        self.common_overlap = loop.lock_charge / loop.reset_time

    def _bounded(self, common, voltages):
        """Common mode held where both lines stay inside their limits.

        The feedback is linear, so during acquisition, when long pulses sink far more than
        it returns, the common mode would fall without end. It is held at the limit
        instead, and the oscillator's phase keeps what the span before the hold gave it.
        """
        if self.common_free is None or self.loop.limits is None:
            return common
        low, high = self.loop.limits
        return held_common(common, voltages[PUMP], low - self.loop.common_mode, high - self.loop.common_mode)

    def _common_drive(self):
        """Common-mode current a line: the feedback's hold current less half of what the pump sinks."""
        if self.common_free is None:
            return None
        if self.up and self.down:
            sink = self.common_overlap
        elif self.up or self.down:
            sink = self.loop.pump_current
        else:
            sink = 0.0
        drive = numpy.zeros(2)
        drive[0] = (self.common_hold - sink / 2) / self.common_capacitance
        return drive

    def _oscillator(self, voltages=None, common=None):
        control = self.voltages[OSCILLATOR] if voltages is None else voltages[OSCILLATOR]
        port = self.common[1] if common is None else common[1]
        frequency = self.frequency + self.loop.vco_gain * control + self.loop.common_gain * port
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

    def _phase(self, network, drive, time, common_drive=None):
        voltages, integral = network.advance(self.voltages, drive, time)
        cycles = self.cycles + self.frequency * time + self.loop.vco_gain * integral[OSCILLATOR]
        if common_drive is None:
            return voltages, self.common, cycles
        common, common_integral = self.common_free.advance(self.common, common_drive, time)
        return voltages, common, cycles + self.loop.common_gain * common_integral[1]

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

    def _divider_time(self, network, drive, span, target, common_drive):
        """Time at which the oscillator completes the divider's count, by safeguarded Newton."""
        low, high = 0.0, span
        time = min(max((target - self.cycles) / self._oscillator(), low), high)
        for _ in range(60):
            voltages, common, cycles = self._phase(network, drive, time, common_drive)
            miss = cycles - target
            if abs(miss) < 1e-10:
                break
            if miss > 0:
                high = time
            else:
                low = time
            time -= miss / self._oscillator(voltages, common)
            if not low < time < high:
                time = (low + high) / 2
        return time

    def _advance(self, horizon):
        """Run to horizon, or to a divider edge or a line limit that comes first."""
        current = self._current()
        network, drive = self._mode(current)
        common_drive = self._common_drive()
        span = horizon - self.time
        event = "horizon"

        voltages, common, cycles = self._phase(network, drive, span, common_drive)
        direction = int(numpy.sign(current))
        if network is self.free and direction and direction * voltages[PUMP] > self.loop.swing:
            span = self._limit_time(network, drive, span, direction)
            event = "limit"
            voltages, common, cycles = self._phase(network, drive, span, common_drive)

        target = self.ratios(self.divider)
        if cycles >= target:
            span = self._divider_time(network, drive, span, target, common_drive)
            event = "divider"
            voltages, common, cycles = self._phase(network, drive, span, common_drive)

        self.on_time += span * (int(self.up) - int(self.down))
        self.time = horizon if event == "horizon" else self.time + span
        self.voltages = voltages
        self.common = self._bounded(common, voltages)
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
            loop = self.loop
            self.reset_at = self.time + loop.reset_time
            self.overlap = pump.overlap_current(loop.curve, loop.pump_current, loop.reset_time, error)
            if self.common_free is not None:
                self.common_overlap = pump.common_overlap_current(loop.common_curve, loop.pump_current, loop.reset_time,
                                                                  loop.lock_charge, error)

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
    common = numpy.empty((cycles, 2))
    for k in range(cycles):
        error[k] = model.cycle(k)
        control[k] = model.voltages
        common[k] = model.common
    return Response(error=error, control=control, common=common if loop.common_feedback is not None else None)


def acquisition(loop, fast_loop, fast_cycles, cycles, ratios=None, initial=None):
    """Sampled response of an acquisition that runs fast_loop (fast-lock) for the first
    fast_cycles reference cycles and loop after them."""
    if isinstance(fast_cycles, bool) or not isinstance(fast_cycles, int) or not 0 <= fast_cycles <= cycles:
        raise ValueError(f"fast_cycles = {fast_cycles!r} must be an integer from 0 to the cycles")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    model = Sampled(fast_loop if fast_cycles else loop, _ratio_source(loop, ratios, cycles), 0.0, 0.0, initial or State())
    error = numpy.empty(cycles)
    control = numpy.empty((cycles, 3))
    for k in range(cycles):
        if k == fast_cycles and fast_cycles:
            model.switch(loop)
        error[k] = model.cycle(k)
        control[k] = model.voltages
    return Response(error=error, control=control)


def settling_time(error, period, window=125, limit=1e-6):
    """Time from the first cycle after which the oscillator's frequency stays within limit
    (a fraction), where frequency is the slope of a least-squares line through the timing
    error over window cycles centred on the time."""
    error = numpy.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 2 * window or not numpy.all(numpy.isfinite(error)):
        raise ValueError(f"timing errors must be at least {2 * window} finite numbers")
    index = numpy.arange(window) - (window - 1) / 2
    weights = index / numpy.sum(index**2)
    slopes = numpy.convolve(error, weights[::-1], mode="valid") / period
    outside = numpy.flatnonzero(numpy.abs(slopes) > limit)
    if outside.size and outside[-1] == slopes.size - 1:
        raise ValueError("the frequency is still outside the limit at the end of the run")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return (first + (window - 1) / 2) * period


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
