import math

import numpy

from model import pump
from model.loop import Network, common_matrix, held_common
from model.parameters import COMMON_FEEDBACK, pump_at

ZERO, PUMP, OSCILLATOR = 0, 1, 2
LINE_SWING = 0.8
# the common mode's states: the pump node and the oscillator's port
COMMON_PUMP, COMMON_PORT = 0, 1


def _network(network_filter):
    capacitance = network_filter.capacitances()
    common, common_capacitance = common_matrix(network_filter, COMMON_FEEDBACK)
    return Network(-network_filter.conductances() / capacitance[:, None]), capacitance[PUMP], Network(common), \
        common_capacitance


class Acquisition:
    """Event-driven loop around the logic: tri-state detector, pump, filter, banded oscillator
    and a divider whose ratio comes from the logic's p.

    The filter and the lines' common mode are solved exactly between events. The pump
    carries the held current of its code while one detector output is high, and while both
    are high the current that brings the cycle's charge to the measured charge curve, and
    the common-mode charge to the lock figure plus the common-mode curve, both scaled to
    the code. The oscillator's tuning curve and common-mode gain are linearised at the start
    of each step, which is exact while the control is still. Times are seconds from the
    start of the run.
    """

    def __init__(self, parameters, phase=0.0, dead=False):
        if not 0.0 <= phase < 1.0:
            raise ValueError(f"divider phase {phase!r} must lie in [0, 1)")
        self.parameters = parameters
        self.phase = phase
        self.dead = dead
        self.normal = _network(parameters.filter)
        self.fast = _network(parameters.filter_fast)
        self.pumps = {}

        self.time = 0.0
        self.voltages = numpy.zeros(3)
        self.common = numpy.zeros(2)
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
        self.up_time = self.down_time = 0.0
        self.reset_at = math.inf
        self.overlap = 0.0
        self.common_overlap = 0.0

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
            self.common[:] = 0.0
            self.up = self.down = False
            self.reset_at = math.inf

    def set_ratio(self, ratio):
        self.target = ratio

    # oscillator
    def frequency(self, voltages=None, common=None):
        if self.dead or not self.oscillator_on:
            return 0.0
        band = self.parameters.bands[self.band]
        control = (self.voltages if voltages is None else voltages)[OSCILLATOR]
        port = (self.common if common is None else common)[COMMON_PORT]
        return band.frequency(control) + band.common_gain(control) * port + self.offset

    def _gains(self):
        if self.dead or not self.oscillator_on:
            return 0.0, 0.0
        band = self.parameters.bands[self.band]
        control = self.voltages[OSCILLATOR]
        return band.slope(control), band.common_gain(control)

    # pump and filter
    def pump(self):
        """The pump at the present code, scaled in fast-lock."""
        key = (self.code, self.fast_lock)
        if key not in self.pumps:
            self.pumps[key] = pump_at(self.parameters.pump, *key)
        return self.pumps[key]

    def _active(self):
        return not self.preset and self.detector_on

    def _currents(self):
        """Differential current into the pump node and current sunk from both lines together."""
        if not self._active():
            return 0.0, 0.0
        if self.up and self.down:
            return self.overlap, self.common_overlap
        if self.up or self.down:
            current = self.pump().current
            return current * (int(self.up) - int(self.down)), current
        return 0.0, 0.0

    def _step(self, span):
        network, capacitance, common_network, common_capacitance = self.fast if self.fast_lock else self.normal
        current, sink = self._currents()
        drive = numpy.zeros(3)
        drive[PUMP] = current / capacitance
        voltages, integral = network.advance(self.voltages, drive, span)
        gain, common_gain = self._gains()
        cycles = self.frequency() * span + gain * (integral[OSCILLATOR] - self.voltages[OSCILLATOR] * span)
        if not self._active():
            return voltages, self.common.copy(), cycles
        common_drive = numpy.zeros(2)
        hold = self.pump().lock_charge / (2 / self.parameters.reference)
        common_drive[COMMON_PUMP] = (hold - sink / 2) / common_capacitance
        common, common_integral = common_network.advance(self.common, common_drive, span)
        cycles += common_gain * (common_integral[COMMON_PORT] - self.common[COMMON_PORT] * span)
        return voltages, common, cycles

    def _count_time(self, span, remaining):
        """Time within span at which the divider's count completes, by safeguarded Newton."""
        low, high = 0.0, span
        frequency = max(self.frequency(), 1.0)
        time = min(max(remaining / frequency, low), high)
        for _ in range(60):
            voltages, common, cycles = self._step(time)
            miss = cycles - remaining
            if abs(miss) < 1e-9:
                break
            if miss > 0:
                high = time
            else:
                low = time
            time -= miss / max(self.frequency(voltages, common), 1.0)
            if not low < time < high:
                time = (low + high) / 2
        return time

    def advance(self, limit):
        """Run to limit, or stop early where the divider's count completes; True at a completion."""
        while self.time < limit:
            horizon = min(limit, self.reset_at)
            span = horizon - self.time
            voltages, common, cycles = self._step(span)
            completed = False
            if self.divider_on and self.target is not None and self.counted + cycles >= self.target:
                span = self._count_time(span, self.target - self.counted)
                voltages, common, cycles = self._step(span)
                completed = True

            # a line that reaches its rail holds there, and the common mode keeps both inside
            voltages[PUMP] = min(max(voltages[PUMP], -LINE_SWING), LINE_SWING)
            self.voltages = voltages
            self.common = held_common(common, voltages[PUMP], -LINE_SWING / 2, LINE_SWING / 2)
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
        self.up_time = self.time
        self._pair()

    def divider_edge(self):
        if self.preset or not self.detector_on or self.down:
            return
        self.down = True
        self.down_time = self.time
        self._pair()

    def _pair(self):
        if self.up and self.down:
            settings = self.pump()
            error = self.down_time - self.up_time
            self.reset_at = self.time + settings.reset
            self.overlap = pump.overlap_current(settings.charge, settings.current, settings.reset, error)
            self.common_overlap = pump.common_overlap_current(settings.common, settings.current, settings.reset,
                                                              settings.lock_charge, error)
