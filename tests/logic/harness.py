import math

import numpy
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.acquisition import Acquisition

CLOCK_HIGH = 3e-9
PICO = 1e-12


def channel_frequency(parameters, nint, nfrac):
    return parameters.reference * (nint + nfrac / 2**24)


class Harness:
    """Drives refclk and clk_div of invar_spur_logic from the loop model and feeds the model
    the logic's outputs. Times are seconds from the harness's start, where refclk rises
    first, and refclk rises at every whole reference period after it."""

    def __init__(self, dut, parameters, phase=0.0, dead=False):
        self.dut = dut
        self.parameters = parameters
        self.model = Acquisition(parameters, phase=phase, dead=dead)
        self.period = 1 / parameters.reference
        self.origin = None
        self.now = 0
        self.edges = 0
        self.end = math.inf
        self.upsets = []
        self.pending = []
        self.clock_fall = math.inf
        self.next_rise = 0.0
        self.next_fall = self.period / 2
        self.edge_pending = False
        self.controls = None

        # one row a reference edge
        self.times = []
        self.phases = []
        self.lock = []
        self.band = []
        self.icp = []
        self.fl = []
        self.pre = []
        self.divider_edges = 0

        # a test may set a list here to keep the sequencer state and the model's lines
        self.trace = None

    # register port
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.refclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.refclk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.refclk)
        dut.reg_addr.value = address
        await RisingEdge(dut.refclk)
        await RisingEdge(dut.refclk)
        return int(dut.reg_rdata.value)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.refclk)

    async def until(self, time):
        while self.now * PICO < time:
            await RisingEdge(self.dut.refclk)

    def disturb(self, start, duration, offset):
        """Move the oscillator by offset hertz from start for duration seconds."""
        self.upsets.extend([(start, offset), (start + duration, 0.0)])
        self.upsets.sort()

    # logic outputs into the model
    def _read_controls(self):
        dut = self.dut
        controls = (int(dut.band.value), int(dut.icp.value), int(dut.fl.value), int(dut.pre.value),
                    int(dut.oscillator_en.value), int(dut.divider_en.value), int(dut.detector_en.value))
        if controls != self.controls:
            self.controls = controls
            ratio = 16 + int(self.dut.p.value)
            self.model.set_controls(controls[0], controls[1], bool(controls[2]), bool(controls[3]),
                                    bool(controls[4]), bool(controls[5]), bool(controls[6]), ratio)

    async def run(self, end):
        """Event loop to time end in seconds; a later call carries on from there."""
        dut = self.dut
        model = self.model
        self.end = end
        if self.origin is None:
            self.origin = int(get_sim_time("ps"))

        while True:
            times = [self.next_rise, self.next_fall, self.clock_fall]
            if self.pending:
                times.append(self.pending[0])
            event = min(times)
            if event > self.end:
                break

            # model up to the event, catching divider counts on the way
            while model.advance(event):
                self.pending.append(model.time + self.parameters.divider_delay)
                self.divider_edges += 1
                event = min(event, self.pending[0])

            while self.upsets and self.upsets[0][0] <= event:
                model.disturb(self.upsets.pop(0)[1])

            # two events in one picosecond go a picosecond apart, since the
            # read-only phase of the first allows no writes
            stamp = max(round(event / PICO), self.now + 1)
            await Timer(stamp - self.now, unit="ps")
            self.check_time(stamp)
            self.now = stamp

            rise = event >= self.next_rise
            if rise:
                dut.refclk.value = 1
                model.reference_edge()
                self.times.append(self.next_rise)
                self.phases.append(model.cycles)
                self.edges += 1
                self.next_rise = self.edges * self.period
            elif event >= self.next_fall:
                dut.refclk.value = 0
                self.next_fall = self.next_rise + self.period / 2
            if self.pending and event >= self.pending[0]:
                self.pending.pop(0)
                if model.divider_on:
                    dut.clk_div.value = 1
                    model.divider_edge()
                    self.edge_pending = True
                    self.clock_fall = event + CLOCK_HIGH
            elif event >= self.clock_fall:
                dut.clk_div.value = 0
                self.clock_fall = math.inf

            await ReadOnly()
            if self.edge_pending:
                self.edge_pending = False
                model.set_ratio(16 + int(dut.p.value))
            if rise:
                self._read_controls()
                self.lock.append(int(dut.lock.value))
                self.band.append(self.controls[0])
                self.icp.append(self.controls[1])
                self.fl.append(self.controls[2])
                self.pre.append(self.controls[3])
                if self.trace is not None:
                    self.trace.append([self.next_rise - self.period, int(dut.control.state.value),
                                       *map(float, model.voltages), model.frequency(), model.cycles])
        await Timer(1, unit="ps")
        self.now += 1
        self.end = math.inf

    def check_time(self, stamp):
        if int(get_sim_time("ps")) != self.origin + stamp:
            raise RuntimeError("simulator time left the harness's schedule")

    def record(self):
        """One row a reference edge; an edge whose outputs are not read yet is left out."""
        rows = min(len(self.times), len(self.lock))
        return {
            "time": numpy.array(self.times[:rows]),
            "phase": numpy.array(self.phases[:rows]),
            "lock": numpy.array(self.lock[:rows], dtype=int),
            "band": numpy.array(self.band[:rows], dtype=int),
            "icp": numpy.array(self.icp[:rows], dtype=int),
            "fl": numpy.array(self.fl[:rows], dtype=int),
            "pre": numpy.array(self.pre[:rows], dtype=int),
        }
