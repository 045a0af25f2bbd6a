import math
from dataclasses import dataclass
from typing import Optional

import numpy

from model.loop import OSCILLATOR, PUMP, Loop, State, common_matrix

# state columns: zero node, pump node, oscillator node, then the lines' common mode at
# the pump node and at the oscillator's port
COMMON, PORT = 3, 4
STATES = 5
NEWTON_STEPS = 3
LIMIT_STEPS = 48
# cycles of the divider's count, a third of a femtosecond at 3 GHz; the miss is kept in
# the count, so it moves one edge and never adds up
TOLERANCE = 1e-6


class RangeError(ValueError):
    """A cycle that leaves one pulse a reference cycle, each inside its own window."""


@dataclass(frozen=True)
class Response:
    """As model.loop.Response, with one row a channel: error (channels, cycles), control
    (channels, cycles, 3), common (channels, cycles, 2) or None."""

    error: numpy.ndarray
    control: numpy.ndarray
    common: Optional[numpy.ndarray] = None


def _basis(matrix):
    rates, vectors = numpy.linalg.eig(matrix)
    if numpy.iscomplexobj(rates):
        if numpy.max(numpy.abs(rates.imag)) > 1e-9 * numpy.max(numpy.abs(rates)):
            raise ValueError("filter network has complex natural frequencies")
        rates, vectors = rates.real, vectors.real
    return rates, vectors


def _block(first, second):
    size = first.shape[-1] + second.shape[-1]
    whole = numpy.zeros(first.shape[:-2] + (size, size))
    whole[..., :3, :3] = first
    whole[..., 3:, 3:] = second
    return whole


class Stack:
    """Loops of many channels as arrays, each network in its eigenvector basis, free and
    with the pump node held at a line limit."""

    def __init__(self, loops, detune, lead):
        self.loops = tuple(loops)
        count = len(self.loops)

        def column(values):
            return numpy.array(values, dtype=float)

        self.period = column([loop.period for loop in self.loops])
        self.current = column([loop.pump_current for loop in self.loops])
        self.reset = column([loop.reset_time for loop in self.loops])
        self.vco_gain = column([loop.vco_gain for loop in self.loops])
        self.frequency = column([loop.free_running for loop in self.loops]) + detune
        self.swing = column([loop.swing for loop in self.loops])
        self.limited = bool(numpy.isfinite(self.swing).any())
        self.common = numpy.array([loop.common_feedback is not None for loop in self.loops])
        self.curve = Curves([loop.curve for loop in self.loops])
        followed = [loop.common_curve is not None for loop in self.loops]
        self.common_curve = Curves([loop.common_curve for loop in self.loops]) if any(followed) else None
        self.followed = numpy.array(followed)

        # a channel without a common-mode state or line limits has bounds that never act
        low = numpy.full(count, -1e300)
        high = numpy.full(count, 1e300)
        hold = numpy.zeros(count)
        overlap = numpy.zeros(count)
        lock = numpy.zeros(count)
        filters = numpy.empty((count, 3, 3))
        commons = numpy.empty((count, 2, 2))
        pump_capacitance = numpy.empty(count)
        common_capacitance = numpy.ones(count)
        common_gain = numpy.zeros(count)
        for n, loop in enumerate(self.loops):
            capacitance = loop.filter.capacitances()
            filters[n] = -loop.filter.conductances() / capacitance[:, None]
            pump_capacitance[n] = capacitance[PUMP]
            if loop.common_feedback is None:
                # a common mode that nothing drives and nothing reads
                commons[n] = -numpy.eye(2) / loop.period
                continue
            commons[n], common_capacitance[n] = common_matrix(loop.filter, loop.common_feedback)
            common_gain[n] = loop.common_gain
            lock[n] = loop.lock_charge
            hold[n] = loop.lock_charge / (2 * loop.period)
            overlap[n] = loop.lock_charge / loop.reset_time
            if loop.limits is not None:
                low[n] = loop.limits[0] - loop.common_mode
                high[n] = loop.limits[1] - loop.common_mode
        self.hold, self.overlap, self.lock, self.low, self.high = hold, overlap, lock, low, high
        self.common_gain = common_gain

        clamped = filters.copy()
        clamped[:, PUMP] = 0.0
        self.free = self._network(filters, commons, pump_capacitance, common_capacitance, common_gain, drive=True)
        self.clamped = self._network(clamped, commons, pump_capacitance, common_capacitance, common_gain, drive=False)
        self.to_free = self.free.inverse @ self.clamped.vectors
        self.limit_rows = self.free.vectors[:, [PUMP, COMMON, PORT], :]
        self.pump_row = self.free.vectors[:, PUMP, :]
        self.rest_force = self.hold[:, None] * self.free.common_column

        # spans that every cycle repeats: the reference edge's wait and the reset
        self.half = self.period / 2
        self.lead = lead
        self.late = self.half + lead - self.reset
        self.idle = self._step(self.half - lead, self.hold[:, None] * self.free.common_column)
        self.reset_step = self._step(self.reset, numpy.zeros_like(self.free.rates), forced=False)

    def _step(self, span, force, forced=True):
        """Transition over a fixed span under a fixed common-mode force, with its share of the
        end state and of the cycles folded in where forced."""
        free = self.free
        x = free.rates * span[:, None]
        grown = numpy.expm1(x)
        once = numpy.where(free.small, span[:, None] * (1 + x / 2 + x * x / 6), grown * free.reciprocal)
        twice = numpy.where(free.small, span[:, None] ** 2 * (0.5 + x / 6 + x * x / 24),
                            (grown - x) * free.reciprocal_squared)
        cycles = self.frequency * span
        if forced:
            cycles = cycles + numpy.sum(free.weight * force * twice, axis=1)
            force = force * once
        return Step(grown + 1, once, twice, force, cycles)

    def _network(self, filters, commons, pump_capacitance, common_capacitance, common_gain, drive):
        filter_rates, filter_vectors = _basis(filters)
        common_rates, common_vectors = _basis(commons)
        rates = numpy.concatenate([filter_rates, common_rates], axis=1)
        vectors = _block(filter_vectors, common_vectors)
        inverse = numpy.linalg.inv(vectors)
        pump_column = inverse[:, :, PUMP] / pump_capacitance[:, None] if drive else numpy.zeros_like(rates)
        common_column = inverse[:, :, COMMON] / common_capacitance[:, None]
        weight = self.vco_gain[:, None] * vectors[:, OSCILLATOR, :] + common_gain[:, None] * vectors[:, PORT, :]
        # rates too slow to tell from zero over a period take the series
        small = numpy.abs(rates * self.period[:, None]) < 1e-6
        reciprocal = 1 / numpy.where(small, 1.0, rates)
        return Network(rates, vectors, inverse, pump_column, common_column, weight, small, bool(small.any()),
                       reciprocal, reciprocal * reciprocal)

    def charge(self, error):
        return self.curve(error)

    def common_sink(self, error):
        """Current sunk from both lines together while both detector outputs are high, as
        model.pump.common_overlap_current gives it for each channel."""
        if self.common_curve is None:
            return self.overlap
        followed = (self.lock + self.common_curve(error) - self.current * numpy.abs(error)) / self.reset
        return numpy.where(self.followed & self.common, followed, self.overlap)


class Curves:
    """Piecewise-linear curves of many channels, one a row, each continued with its end slopes.

    Rows are padded to the longest curve with points along their last slope, which leaves
    each curve as it was. A channel without a curve has a row of zeros.
    """

    def __init__(self, curves):
        size = max(len(curve.errors) for curve in curves if curve is not None)
        self.errors = numpy.zeros((len(curves), size))
        self.charges = numpy.zeros((len(curves), size))
        for n, curve in enumerate(curves):
            if curve is None:
                self.errors[n] = numpy.arange(size)
                continue
            errors, charges = curve.points
            extra = numpy.arange(1, size - len(errors) + 1)
            self.errors[n] = numpy.concatenate([errors, errors[-1] + extra])
            self.charges[n] = numpy.concatenate([charges, charges[-1] + curve.slopes[-1] * extra])
        self.slopes = numpy.diff(self.charges, axis=1) / numpy.diff(self.errors, axis=1)
        self.rows = numpy.arange(len(curves))

    def __call__(self, error):
        index = numpy.clip(numpy.count_nonzero(self.errors <= error[:, None], axis=1) - 1, 0, self.errors.shape[1] - 2)
        return self.charges[self.rows, index] + self.slopes[self.rows, index] * (error - self.errors[self.rows, index])


@dataclass(frozen=True)
class Network:
    rates: numpy.ndarray
    vectors: numpy.ndarray
    inverse: numpy.ndarray
    pump_column: numpy.ndarray
    common_column: numpy.ndarray
    weight: numpy.ndarray
    small: numpy.ndarray
    any_small: bool
    reciprocal: numpy.ndarray
    reciprocal_squared: numpy.ndarray


@dataclass(frozen=True)
class Step:
    grown: numpy.ndarray
    once: numpy.ndarray
    twice: numpy.ndarray
    force: numpy.ndarray
    cycles: numpy.ndarray


class Span:
    """Closed-form evolution from one start under one force: the cycles and frequency at
    any span, then the state at the last span asked for."""

    def __init__(self, network, frequency, start, force):
        self.network = network
        self.frequency = frequency
        self.start = start
        self.force = force
        self.weighted_start = network.weight * start
        self.weighted_force = network.weight * force
        self.reached = frequency + self.weighted_start.sum(axis=1)

    def __call__(self, span):
        network = self.network
        x = network.rates * span[:, None]
        grown = numpy.expm1(x)
        if network.any_small:
            once = numpy.where(network.small, span[:, None] * (1 + x / 2 + x * x / 6), grown * network.reciprocal)
            twice = numpy.where(network.small, span[:, None] ** 2 * (0.5 + x / 6 + x * x / 24),
                                (grown - x) * network.reciprocal_squared)
        else:
            once = grown * network.reciprocal
            twice = (grown - x) * network.reciprocal_squared
        self.grown, self.once = grown, once
        cycles = self.frequency * span + numpy.einsum("ni,ni->n", self.weighted_start, once) \
            + numpy.einsum("ni,ni->n", self.weighted_force, twice)
        rate = self.reached + numpy.einsum("ni,ni->n", self.weighted_start, grown) \
            + numpy.einsum("ni,ni->n", self.weighted_force, once)
        return cycles, rate

    def state(self):
        return self.start * (self.grown + 1) + self.force * self.once


def _advance(network, frequency, start, force, span, state=True):
    """State (free coordinates) a span after start, the oscillator cycles over the span and
    the frequency at its end."""
    evolution = Span(network, frequency, start, force)
    cycles, rate = evolution(span)
    return evolution.state() if state else None, cycles, rate


class Segment:
    """Evolution of every channel's state, in the free network's eigenvector coordinates,
    from a start under a constant pump current and common-mode sink. With limits (longest
    given), the pump node is held from where it reaches its limit within longest, found as
    the event model finds it."""

    def __init__(self, stack, start, current, sink, longest=None):
        self.stack = stack
        self.start = start
        free = stack.free
        self.force = current[:, None] * free.pump_column + (stack.hold - sink / 2)[:, None] * free.common_column
        self.limit = None
        self.plain = Span(free, stack.frequency, start, self.force)
        if longest is None:
            return
        direction = numpy.sign(current)
        held = (direction != 0) & (direction * _pump(stack, start) >= stack.swing * (1 - 1e-12))
        end, _, _ = self._free(longest)
        reaching = ~held & (direction != 0) & (direction * _pump(stack, end) > stack.swing)
        if not (held.any() or reaching.any()):
            return
        limit = numpy.full(len(current), numpy.inf)
        limit[held] = 0.0
        if reaching.any():
            low = numpy.zeros(len(current))
            high = numpy.where(reaching, longest, 0.0)
            for _ in range(LIMIT_STEPS):
                middle = (low + high) / 2
                beyond = direction * _pump(stack, self._free(middle)[0]) >= stack.swing
                high = numpy.where(reaching & beyond, middle, high)
                low = numpy.where(reaching & ~beyond, middle, low)
            limit[reaching] = high[reaching]
        self.limit = limit
        clamp = numpy.isfinite(limit)
        middle, cycles, _ = self._free(numpy.where(clamp, limit, 0.0))
        physical = numpy.einsum("nij,nj->ni", free.vectors, middle)
        physical[clamp, PUMP] = direction[clamp] * stack.swing[clamp]
        clamped = stack.clamped
        self.middle = numpy.einsum("nij,nj->ni", clamped.inverse, _clipped(stack, physical))
        self.middle_cycles = cycles
        self.clamped_force = current[:, None] * clamped.pump_column \
            + (stack.hold - sink / 2)[:, None] * clamped.common_column

    def _free(self, span, state=True):
        return _advance(self.stack.free, self.stack.frequency, self.start, self.force, span, state)

    def phase(self, span):
        """Oscillator cycles and frequency a span after the start."""
        if self.limit is None:
            return self.plain(span)
        self.last = self.at(span)
        return self.last[1:]

    def state(self):
        """State (free coordinates) at the last span that phase was given."""
        return self.plain.state() if self.limit is None else self.last[0]

    def at(self, span, state=True):
        """States (free coordinates), oscillator cycles and frequency a span after the start."""
        if self.limit is None:
            return self._free(span, state)
        stack = self.stack
        before = span <= self.limit
        first = self._free(numpy.where(before, span, 0.0))
        held, cycles, frequency = _advance(stack.clamped, stack.frequency, self.middle, self.clamped_force,
                                           numpy.where(before, 0.0, span - numpy.where(before, 0.0, self.limit)))
        held = numpy.einsum("nij,nj->ni", stack.to_free, held)
        return (numpy.where(before[:, None], first[0], held), numpy.where(before, first[1], self.middle_cycles + cycles),
                numpy.where(before, first[2], frequency))


def _pump(stack, state):
    return numpy.einsum("ni,ni->n", stack.pump_row, state)


def _clipped(stack, physical):
    half = numpy.abs(physical[:, PUMP]) / 2
    physical[:, COMMON:] = numpy.clip(physical[:, COMMON:], (stack.low + half)[:, None], (stack.high - half)[:, None])
    return physical


def bounded(stack, state, rows=None):
    """The common mode held where both lines stay inside their limits, as the event model holds it."""
    if not stack.limited:
        return state
    if rows is None:
        rows = numpy.einsum("nij,nj->ni", stack.limit_rows, state)
    half = numpy.abs(rows[:, 0]) / 2
    low = (stack.low + half)[:, None]
    high = (stack.high - half)[:, None]
    common = rows[:, 1:]
    if not ((common < low) | (common > high)).any():
        return state
    moved = numpy.clip(common, low, high) - common
    return state + numpy.einsum("nij,nj->ni", stack.free.inverse[:, :, COMMON:], moved)


def _settled(stack, start, end, current):
    """The end state bounded, or None where a driven pump node starts at its limit or ends
    beyond it, so that the span needs the event model's limit."""
    if not stack.limited:
        return end
    rows = numpy.einsum("nij,nj->ni", stack.limit_rows, end)
    direction = numpy.sign(current)
    if ((direction != 0) & ((direction * _pump(stack, start) >= stack.swing * (1 - 1e-12))
                            | (direction * rows[:, 0] > stack.swing))).any():
        return None
    return bounded(stack, end, rows)


def _divider_time(segment, remaining, longest, frequency):
    """Span from the segment's start at which the oscillator completes the remaining count,
    by at most a fixed number of Newton steps from the start's frequency."""
    # the first guess takes the frequency's first two derivatives at the start, so that
    # the first Newton step is mostly the check alone
    plain = segment.plain
    rates = segment.stack.free.rates
    slope = numpy.einsum("ni,ni->n", plain.weighted_start, rates) + plain.weighted_force.sum(axis=1)
    bend = numpy.einsum("ni,ni->n", plain.weighted_start * rates + plain.weighted_force, rates)
    span = remaining / frequency
    span = numpy.clip(span - (slope / 2 + bend * span / 6) * span * span / frequency, 0.0, longest)
    for _ in range(NEWTON_STEPS):
        cycles, frequency = segment.phase(span)
        miss = cycles - remaining
        if (numpy.abs(miss) <= TOLERANCE).all():
            return span, segment.state(), cycles
        if (frequency <= 0).any():
            raise ValueError("oscillator frequency fell to zero; the control ran away")
        span = numpy.clip(span - miss / frequency, 0.0, longest)
    if numpy.any((span >= longest) & (miss < 0)):
        raise RangeError(f"{numpy.count_nonzero((span >= longest) & (miss < 0))} channels have no divider edge "
                         "before the next window")
    raise RuntimeError(f"divider edge not found within {TOLERANCE} cycles after {NEWTON_STEPS} Newton steps "
                       f"(worst {numpy.max(numpy.abs(miss)):.3g})")


def _pulse(stack, start, current, sink, longest, remaining=None, span=None):
    """A driven span, to a divider edge (remaining cycles) or for a known span: the plain
    evolution, and the event model's limit wherever a pump node reaches one."""
    frequency = stack.frequency + numpy.einsum("ni,ni->n", stack.free.weight, start)
    segment = Segment(stack, start, current, sink)
    if remaining is not None:
        span, end, cycles = _divider_time(segment, remaining, longest, frequency)
    else:
        end, cycles, _ = segment.at(span)
    settled = _settled(stack, start, end, current)
    if settled is not None:
        return span, settled, cycles
    segment = Segment(stack, start, current, sink, longest)
    if remaining is not None:
        span, end, cycles = _divider_time(segment, remaining, longest, frequency)
    else:
        end, cycles, _ = segment.at(span)
    return span, bounded(stack, end), cycles


def _cycle(stack, state, cycles, target):
    """One reference cycle of every channel from its window's start: the pulse, the reset
    overlap and the rest of the window, each in closed form."""
    lead = stack.lead
    if (cycles >= target).any():
        raise RangeError("a divider edge fell before its reference window")

    # free running to the reference edge
    idle = stack.idle
    at_edge = bounded(stack, state * idle.grown + idle.force)
    edge_cycles = idle.cycles + numpy.einsum("ni,ni->n", stack.free.weight * state, idle.once)
    early = cycles + edge_cycles >= target
    any_early = bool(early.any())

    # the first edge to the divider edge: idle for an early divider, up for a late one
    if any_early:
        longest = numpy.where(early, stack.half - lead, stack.late)
        source = numpy.where(early[:, None], state, at_edge)
        counted = numpy.where(early, cycles, cycles + edge_cycles)
        current = numpy.where(early, 0.0, stack.current)
    else:
        longest, source, counted, current = stack.late, at_edge, cycles + edge_cycles, stack.current
    span, divided, run = _pulse(stack, source, current, current, longest, remaining=target - counted)
    counted = counted + run - target
    error = numpy.where(early, span - longest, span) if any_early else span

    # down from an early divider edge to the reference edge
    paired = divided
    if any_early:
        lag = numpy.where(early, -error, 0.0)
        _, paired, run = _pulse(stack, divided, -stack.current * early, stack.current * early, lag, span=lag)
        counted = counted + run

    # both outputs high for the reset time
    overlap = (stack.charge(error) - stack.current * error) / stack.reset
    sink = stack.common_sink(error)
    reset = stack.reset_step
    force = overlap[:, None] * stack.free.pump_column + (stack.hold - sink / 2)[:, None] * stack.free.common_column
    after = _settled(stack, paired, paired * reset.grown + force * reset.once, overlap)
    if after is None:
        _, after, run = _pulse(stack, paired, overlap, sink, stack.reset, span=stack.reset)
    else:
        run = reset.cycles + numpy.einsum("ni,ni->n", stack.free.weight, paired * reset.once + force * reset.twice)
    counted = counted + run

    rest = stack.half + lead - numpy.maximum(error, 0.0) - stack.reset
    if (rest < 0).any():
        raise RangeError("a pulse runs past its reference window")
    final, run, frequency = _advance(stack.free, stack.frequency, after, stack.rest_force, rest)
    if (frequency <= 0).any():
        raise ValueError("oscillator frequency fell to zero; the control ran away")
    return bounded(stack, final), counted + run, error


def _ratios(ratios, count, cycles, loops):
    if ratios is None:
        return numpy.repeat(numpy.array([[loop.ratio] for loop in loops]), cycles, axis=1)
    sequence = numpy.asarray(ratios, dtype=float)
    if sequence.ndim == 1:
        sequence = numpy.broadcast_to(sequence, (count, sequence.size))
    if sequence.ndim != 2 or sequence.shape[0] != count or sequence.shape[1] < cycles:
        raise ValueError(f"ratio sequences must be {count} rows of at least {cycles} numbers")
    if not numpy.isfinite(sequence).all() or (sequence <= 0).any():
        raise ValueError("ratio sequences must hold positive numbers only")
    return sequence[:, :cycles]


def _column(value, count, name):
    values = numpy.broadcast_to(numpy.asarray(value, dtype=float), (count,)) if numpy.ndim(value) <= 1 else None
    if values is None or not numpy.isfinite(values).all():
        raise ValueError(f"{name} {value!r} is not one finite number or one a channel")
    return numpy.array(values)


def _start(loops, initial, ratios, stack):
    count = len(loops)
    if initial is None:
        initial = [State()] * count
    elif isinstance(initial, State):
        initial = [initial] * count
    if len(initial) != count or not all(isinstance(item, State) for item in initial):
        raise ValueError(f"initial must be one State or one a channel for {count} channels")
    state = numpy.zeros((count, STATES))
    phase = numpy.empty(count)
    for n, (loop, item) in enumerate(zip(loops, initial)):
        rest = (loop.ratio * loop.reference - loop.free_running) / loop.vco_gain
        voltages = numpy.full(3, rest) if item.voltages is None else numpy.array(item.voltages, dtype=float)
        if voltages.shape != (3,) or not numpy.isfinite(voltages).all():
            raise ValueError(f"initial voltages {item.voltages!r} are not three numbers")
        if abs(voltages[PUMP]) > loop.swing:
            raise ValueError("initial pump-node voltage lies outside the line limits")
        state[n, :3] = voltages
        if item.common is not None:
            common = numpy.array(item.common, dtype=float)
            if common.shape != (2,) or not numpy.isfinite(common).all():
                raise ValueError(f"initial common mode {item.common!r} is not two numbers")
            if loop.common_feedback is not None:
                state[n, COMMON:] = common
        if not math.isfinite(item.phase):
            raise ValueError(f"initial phase {item.phase!r} is not a number")
        phase[n] = item.phase
    frequency = stack.frequency + stack.vco_gain * state[:, OSCILLATOR] + stack.common_gain * state[:, PORT]
    if (frequency <= 0).any():
        raise ValueError("oscillator frequency at the start is not positive")
    cycles = ratios[:, 0] - frequency * (stack.period / 2 + phase)
    return numpy.einsum("nij,nj->ni", stack.free.inverse, state), cycles


def _checked_loops(loops):
    loops = tuple(loops)
    if not loops or not all(isinstance(loop, Loop) for loop in loops):
        raise ValueError("the fast model needs one or more Loop a channel")
    return loops


def _switchable(first, second):
    kept = ("reference", "vco_gain", "ratio", "center", "limits", "common_mode", "common_gain")
    changed = [name for name in kept if getattr(first, name) != getattr(second, name)]
    if changed:
        raise ValueError(f"a switched loop must keep {changed}")
    if not numpy.allclose(first.filter.capacitances(), second.filter.capacitances(), rtol=1e-9):
        raise ValueError("a switched filter must keep its node capacitances")
    if (first.common_feedback is None) != (second.common_feedback is None):
        raise ValueError("a switched loop must keep or lack the common-mode state as before")


def simulate(loops, cycles, ratios=None, lead=0.0, detune=0.0, initial=None, fast_loops=None, fast_cycles=0):
    """Sampled response of many channels at once, cycle for cycle as model.loop.simulate.

    loops holds one Loop a channel; ratios None (each loop's ratio), one sequence for
    all or one row a channel; lead and detune one number or one a channel; initial one
    State or one a channel. fast_loops, one a channel, run the first fast_cycles (one
    number or one a channel) before each loop takes over, as model.loop.acquisition.

    Each cycle must hold one detector pulse inside its window, the reference window from
    half a period before the reference edge to half a period after; a cycle that does not
    raises RangeError, and the event model in model.loop is the one to use there.
    """
    loops = _checked_loops(loops)
    count = len(loops)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    lead = _column(lead, count, "lead")
    detune = _column(detune, count, "detune")
    sequence = _ratios(ratios, count, cycles, loops)
    periods = numpy.array([loop.period for loop in loops])
    resets = numpy.array([loop.reset_time for loop in loops])
    if (numpy.abs(lead) >= periods / 2 - resets).any():
        raise ValueError("reference step must lie within half a period less the reset time")

    switches = numpy.zeros(count, dtype=int)
    if fast_loops is not None:
        fast_loops = _checked_loops(fast_loops)
        if len(fast_loops) != count:
            raise ValueError(f"{len(fast_loops)} fast loops for {count} channels")
        switches = numpy.broadcast_to(numpy.asarray(fast_cycles), (count,)).copy()
        if switches.dtype.kind not in "iu" or (switches < 0).any() or (switches > cycles).any():
            raise ValueError(f"fast_cycles {fast_cycles!r} must be whole numbers from 0 to the cycles")
        for fast, loop in zip(fast_loops, loops):
            _switchable(fast, loop)

    def stack_at(k):
        chosen = [fast if k < switch else loop for fast, loop, switch in
                  zip(fast_loops or loops, loops, switches)]
        return Stack(chosen, detune, lead)

    stack = stack_at(0)
    state, counted = _start(loops, initial, sequence, stack)
    changes = set(int(value) for value in switches if value > 0)

    # states stay in each stretch's eigenvector coordinates until the stretch ends
    error = numpy.empty((count, cycles))
    states = numpy.empty((count, cycles, STATES))
    physical = numpy.empty((count, cycles, STATES))
    begun = 0
    for k in range(cycles):
        if k in changes:
            physical[:, begun:k] = numpy.einsum("nij,nkj->nki", stack.free.vectors, states[:, begun:k])
            stack = stack_at(k)
            state = numpy.einsum("nij,nj->ni", stack.free.inverse, physical[:, k - 1])
            begun = k
        state, counted, error[:, k] = _cycle(stack, state, counted, sequence[:, k])
        states[:, k] = state
    physical[:, begun:] = numpy.einsum("nij,nkj->nki", stack.free.vectors, states[:, begun:])
    control, common = physical[:, :, :3], physical[:, :, COMMON:]
    return Response(error=error, control=control, common=common if all(stack.common) else None)


def cycles_per_second(channels, cycles, seconds):
    """Reference cycles a second of wall time over every channel of a run."""
    if not seconds > 0:
        raise ValueError(f"run time {seconds!r} s is not positive")
    return channels * cycles / seconds
