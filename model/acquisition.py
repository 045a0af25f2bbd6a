import math

import numpy

from model.loop import Network

ZERO, PUMP, OSCILLATOR = 0, 1, 2
LINE_SWING = 0.8


def _network(network_filter):
    capacitance = network_filter.capacitances()
    return Network(-network_filter.conductances() / capacitance[:, None]), capacitance[PUMP]


class Acquisition:
    """Event-driven loop around the logic: tri-state detector, pump, filter, banded oscillator
    and a divider whose ratio comes from the logic's p.

    The filter is solved exactly between events. The oscillator's tuning curve is linearised
    at the start of each step, which is exact while the control is still. Times are seconds
    from the start of the run.
    """

    def __init__(self, parameters, phase=0.0, dead=False):
        if not 0.0 <= phase < 1.0:
            raise ValueError(f"divider phase {phase!r} must lie in [0, 1)")
        self.parameters = parameters
        self.phase = phase
        self.dead = dead
        self.normal = _network(parameters.filter)
        self.fast = _network(parameters.filter_fast)

        self.time = 0.0
        self.voltages = numpy.zeros(3)
        self.cycles = 0.0
        self.counted = 0.0
        self.target = None
        self.started = False
        self.offset = 0.0

        self.band = 0
        self.code = 0
        self.fast_lock = False
        self.preset = True
        self.oscillator_on = False
        self.divider_on = False
        self.detector_on = False

        self.up = self.down = False
        self.reset_at = math.inf

    # logic outputs
    def set_controls(self, band, code, fast_lock, preset, oscillator_on, divider_on, detector_on, ratio):
        if divider_on and not self.divider_on:
            # first start at the chosen phase, every restart aligned to this reference edge
            self.counted = self.phase * ratio if not self.started else 0.0
            self.target = ratio
            self.started = True
        if not divider_on:
            self.counted = 0.0
            self.target = None
        self.band, self.code, self.fast_lock = band, code, fast_lock
        self.preset, self.oscillator_on = preset, oscillator_on
        self.divider_on, self.detector_on = divider_on, detector_on
        if preset or not detector_on:
            self.voltages[:] = 0.0
            self.up = self.down = False
            self.reset_at = math.inf

    def set_ratio(self, ratio):
        self.target = ratio

    # oscillator
    def frequency(self, voltages=None):
        if self.dead or not self.oscillator_on:
            return 0.0
        control = (self.voltages if voltages is None else voltages)[OSCILLATOR]
        return self.parameters.bands[self.band].frequency(control) + self.offset

    def _gain(self):
        if self.dead or not self.oscillator_on:
            return 0.0
        return self.parameters.bands[self.band].slope(self.voltages[OSCILLATOR])

    # pump and filter
    def _current(self):
        if self.preset or not self.detector_on:
            return 0.0
        scale = self.parameters.fast_ratio if self.fast_lock else 1.0
        return scale * (self.parameters.up[self.code] * self.up - self.parameters.down[self.code] * self.down)

    def _step(self, span):
        network, capacitance = self.fast if self.fast_lock else self.normal
        drive = numpy.zeros(3)
        drive[PUMP] = self._current() / capacitance
        voltages, integral = network.advance(self.voltages, drive, span)
        start = self.voltages[OSCILLATOR]
        cycles = self.frequency() * span + self._gain() * (integral[OSCILLATOR] - start * span)
        return voltages, cycles

    def _count_time(self, span, remaining):
        """Time within span at which the divider's count completes, by safeguarded Newton."""
        low, high = 0.0, span
        frequency = max(self.frequency(), 1.0)
        time = min(max(remaining / frequency, low), high)
        for _ in range(60):
            voltages, cycles = self._step(time)
            miss = cycles - remaining
            if abs(miss) < 1e-9:
                break
            if miss > 0:
                high = time
            else:
                low = time
            time -= miss / max(self.frequency(voltages), 1.0)
            if not low < time < high:
                time = (low + high) / 2
        return time

    def advance(self, limit):
        """Run to limit, or stop early where the divider's count completes; True at a completion."""
        while self.time < limit:
            horizon = min(limit, self.reset_at)
            span = horizon - self.time
            voltages, cycles = self._step(span)
            completed = False
            if self.divider_on and self.target is not None and self.counted + cycles >= self.target:
                span = self._count_time(span, self.target - self.counted)
                voltages, cycles = self._step(span)
                completed = True

            # a line that reaches its rail holds there
            voltages[PUMP] = min(max(voltages[PUMP], -LINE_SWING), LINE_SWING)
            self.voltages = voltages
            self.cycles += cycles
            self.time += span
            if completed:
                self.counted = 0.0
                self.target = None
                return True
            self.counted += cycles
            if self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = math.inf
        return False

    def disturb(self, offset):
        """Add a frequency offset in hertz to the oscillator, as a supply or substrate upset would."""
        self.offset = offset

    # detector inputs
    def reference_edge(self):
        if self.preset or not self.detector_on or self.up:
            return
        self.up = True
        self._pair()

    def divider_edge(self):
        if self.preset or not self.detector_on or self.down:
            return
        self.down = True
        self._pair()

    def _pair(self):
        if self.up and self.down:
            self.reset_at = self.time + self.parameters.reset_time
