import dataclasses
import math

import numpy
import pytest

from model.filter import Filter, design
from model.loop import (Loop, bandwidth, continuous_open_loop, crossover, jitter_transfer, modulator_jitter, open_loop,
                        phase_margin, quantization_density, sampled_open_loop, simulate)


def coefficients(loop):
    """Z(s) = (1 + s T1) / (s (A0 + A1 s + A2 s^2)) of the third-order passive filter."""
    f = loop.filter
    c2 = f.c2 + f.line
    zero = f.r1 * f.c1
    a0 = f.c1 + c2 + f.c3
    a1 = c2 * f.c3 * f.r3 + f.c1 * f.c3 * f.r3 + f.c1 * c2 * f.r1 + f.c1 * f.c3 * f.r1
    a2 = f.c1 * c2 * f.c3 * f.r1 * f.r3
    return zero, numpy.array([a2, a1, a0])


def gain_polynomials(loop):
    """Open loop G = P / Q as polynomials in s, highest power first."""
    zero, denominator = coefficients(loop)
    numerator = loop.pump_current * loop.vco_gain * numpy.array([zero, 1.0])
    return numerator, loop.ratio * numpy.polymul(denominator, [1.0, 0.0, 0.0])


def squared_magnitude(polynomial):
    """|p(j w)|^2 as a polynomial in w^2."""
    mirrored = polynomial * (-1.0) ** numpy.arange(len(polynomial) - 1, -1, -1)
    product = numpy.polymul(polynomial, mirrored)[::-1]
    even = product[::2] * (-1.0) ** numpy.arange(len(product[::2]))
    return even[::-1]


def largest_positive_root(polynomial):
    roots = numpy.roots(polynomial)
    real = roots[(abs(roots.imag) < 1e-9 * abs(roots)) & (roots.real > 0)].real
    return real.max()


def reference_figures(loop):
    """Crossover, margin and -3 dB bandwidth from the polynomials alone."""
    numerator, denominator = gain_polynomials(loop)
    unity = numpy.polysub(squared_magnitude(numerator), squared_magnitude(denominator))
    omega = math.sqrt(largest_positive_root(unity))
    s = 1j * omega
    margin = 180 + math.degrees(numpy.angle(numpy.polyval(numerator, s) / numpy.polyval(denominator, s)))

    closed = numpy.polyadd(numerator, denominator)
    half_power = numpy.polysub(squared_magnitude(closed), 2 * squared_magnitude(numerator))
    band = math.sqrt(largest_positive_root(half_power))
    return omega / (2 * math.pi), margin, band / (2 * math.pi)


def test_default_loop_matches_polynomial_figures():
    loop = Loop()
    expected_crossover, expected_margin, expected_bandwidth = reference_figures(loop)
    assert crossover(loop, sampled=False) == pytest.approx(expected_crossover, rel=1e-4)
    assert phase_margin(loop, sampled=False) == pytest.approx(expected_margin, abs=0.05)
    assert bandwidth(loop, sampled=False) == pytest.approx(expected_bandwidth, rel=1e-4)


def test_default_loop_figures():
    # the C3 branch loads the pump node, so the plan's 1.15 MHz and 62 degrees come out lower
    figures = reference_figures(Loop())
    assert figures[0] == pytest.approx(1.122e6, rel=0.005)
    assert figures[1] == pytest.approx(57.0, abs=0.3)
    assert figures[2] == pytest.approx(1.889e6, rel=0.005)


def test_unloaded_extra_pole_gives_plan_figures():
    light = dataclasses.replace(Loop().filter, r3=3.3e6, c3=5e-15)
    loop = Loop(filter=light)
    assert crossover(loop, sampled=False) == pytest.approx(1.20e6, rel=0.01)
    assert phase_margin(loop, sampled=False) == pytest.approx(64.0, abs=0.5)
    assert bandwidth(loop, sampled=False) == pytest.approx(1.92e6, rel=0.01)


def test_transimpedance_against_coefficients():
    loop = Loop(filter=dataclasses.replace(Loop().filter, line=2e-12))
    zero, denominator = coefficients(loop)
    for frequency in (1e4, 3e5, 1.2e6, 2e7):
        s = 2j * math.pi * frequency
        expected = (1 + s * zero) / (s * numpy.polyval(denominator, s))
        assert loop.filter.transimpedance(s) == pytest.approx(expected, rel=1e-9)


def test_open_loop_gain_scales_with_pump_current():
    loop = Loop()
    doubled = dataclasses.replace(loop, pump_current=2 * loop.pump_current)
    assert abs(open_loop(doubled, 1e6) / open_loop(loop, 1e6)) == pytest.approx(2.0, rel=1e-12)
    assert crossover(doubled) / crossover(loop) > 1.6
    assert phase_margin(doubled) != pytest.approx(phase_margin(loop), abs=3)


def test_design_places_crossover_zero_and_poles():
    omega = 2 * math.pi * 1.2e6
    values = design(1.2e6, 400e-6, 105e6, 24, c3=1.25e-12)
    assert crossover(Loop(filter=values), sampled=False) == pytest.approx(1.2e6, rel=1e-4)
    assert values.r1 * values.c1 == pytest.approx(6 / omega, rel=1e-9)
    assert values.r1 * values.c1 * values.c2 / (values.c1 + values.c2) == pytest.approx(1 / (6 * omega), rel=1e-9)
    assert values.r3 * values.c3 == pytest.approx(1 / (8 * omega), rel=1e-9)


def test_design_near_plan_values():
    values = design(1.2e6, 400e-6, 105e6, 24)
    assert values.c1 == pytest.approx(178e-12, rel=0.1)
    assert values.r1 == pytest.approx(4.47e3, rel=0.1)
    assert values.c2 == pytest.approx(5.1e-12, rel=0.1)
    assert values.r3 == pytest.approx(3.3e3, rel=0.01)


def test_drawn_values_round_trip():
    values = dataclasses.replace(Loop().filter, sense=4e-6)
    drawn = values.drawn()
    assert drawn["c1"] == pytest.approx(89e-12)
    assert drawn["r1"] == pytest.approx(8.94e3)
    assert drawn["c2"] == pytest.approx(5.1e-12)
    assert drawn["sense"] == pytest.approx(500e3)
    assert Filter.from_drawn(**drawn) == values


def test_drawn_filter_known_answer():
    # floating C1 and R1 and the sense load across the pair, C2, R3 and C3 in each line
    half = Filter.from_drawn(104e-12, 9.0e3, 3.0e-12, 4.0e3, 2.9e-12, line=0.1e-12, sense=500e3)
    assert (half.c1, half.r1, half.c2, half.r3, half.c3, half.line) == (208e-12, 4.5e3, 3.0e-12, 4.0e3, 2.9e-12, 0.1e-12)
    assert half.sense == pytest.approx(4e-6)


def drawn_transimpedance(s, c1, r1, c2, r3, c3, sense):
    """ctrl_p - ctrl_n per ampere into pump_p alone, from the nodal equations of both lines.

    Nodes: pump_p, pump_n, the middle of R1 C1 (zero), ctrl_p, ctrl_n.
    """
    matrix = numpy.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance

    def ground(a, admittance):
        matrix[a, a] += admittance

    branch(0, 2, 1 / r1)
    branch(2, 1, s * c1)
    branch(0, 1, 1 / sense)
    ground(0, s * c2)
    ground(1, s * c2)
    branch(0, 3, 1 / r3)
    branch(1, 4, 1 / r3)
    ground(3, s * c3)
    ground(4, s * c3)
    voltages = numpy.linalg.solve(matrix, numpy.array([1, 0, 0, 0, 0], dtype=complex))
    return voltages[3] - voltages[4]


@pytest.mark.parametrize("frequency", [1e4, 2e5, 2e6, 2e7])
def test_half_circuit_matches_both_lines_of_the_drawn_filter(frequency):
    drawn = dict(c1=104e-12, r1=9.0e3, c2=3.0e-12, r3=4.0e3, c3=2.9e-12, sense=500e3)
    s = 2j * math.pi * frequency
    half = Filter.from_drawn(**drawn)
    assert half.transimpedance(s) == pytest.approx(drawn_transimpedance(s, **drawn), rel=1e-9)


def test_sense_load_sets_the_low_frequency_impedance():
    half = Filter.from_drawn(104e-12, 9.0e3, 3.0e-12, 4.0e3, 2.9e-12, sense=500e3)
    assert abs(half.transimpedance(2j * math.pi * 1.0)) == pytest.approx(250e3, rel=1e-3)
    assert abs(Filter.from_drawn(104e-12, 9.0e3, 3.0e-12, 4.0e3, 2.9e-12).transimpedance(2j * math.pi * 1.0)) > 1e8


@pytest.mark.parametrize("sense", [0.0, -1.0, float("nan"), "500k"])
def test_drawn_filter_rejects_garbled_sense(sense):
    with pytest.raises((ValueError, TypeError)):
        Filter.from_drawn(104e-12, 9.0e3, 3.0e-12, 4.0e3, 2.9e-12, sense=sense)


def redesigned():
    network = Filter.from_drawn(103.8e-12, 9.0e3, 3.0e-12, 4.0e3, 3.1e-12, line=0.1e-12)
    return Loop(pump_current=331e-6, vco_gain=125e6, ratio=24.0, filter=network, limits=None)


def test_sampled_gain_is_the_sum_over_aliases():
    loop = redesigned()
    for frequency in (3e5, 1.5e6, 2e7):
        aliases = frequency + loop.reference * numpy.arange(-400, 401)
        expected = numpy.sum(continuous_open_loop(loop, aliases))
        assert sampled_open_loop(loop, frequency) == pytest.approx(expected, rel=1e-4)


def test_sampled_gain_matches_the_event_model_and_a_held_pump_does_not():
    # a small cosine on the ratio: the error's amplitude against the divider phase it moves is |1 / (1 + G)|
    loop = redesigned()
    frequency = crossover(loop)
    cycles, amplitude, first = 3000, 0.02, 1000
    index = numpy.arange(cycles)
    angle = 2 * math.pi * frequency * index * loop.period
    error = simulate(loop, cycles, ratios=24 + amplitude * numpy.cos(angle)).error
    basis = numpy.column_stack([numpy.cos(angle), numpy.sin(angle), numpy.ones(cycles)])[first:]
    fit = numpy.linalg.lstsq(basis, error[first:], rcond=None)[0]
    drive = amplitude / (24 * loop.reference) / abs(numpy.exp(1j * angle[1]) - 1)
    measured = math.hypot(fit[0], fit[1]) / drive
    held = dataclasses.replace(loop, delay=loop.period / 2)
    assert measured == pytest.approx(1 / abs(1 + open_loop(loop, frequency)), rel=2e-3)
    assert abs(measured * abs(1 + open_loop(held, frequency, sampled=False)) - 1) > 0.01


def test_sampling_costs_little_margin_and_half_a_period_costs_its_phase():
    loop = redesigned()
    frequency = crossover(loop)
    assert abs(phase_margin(loop) - phase_margin(loop, sampled=False)) < 0.1
    held = dataclasses.replace(loop, delay=loop.period / 2)
    cost = phase_margin(loop, sampled=False) - phase_margin(held, sampled=False)
    assert cost == pytest.approx(180 * crossover(held, sampled=False) * loop.period, rel=0.02)
    assert 1.0 < cost < 3.0 and frequency > 1e6


@pytest.mark.parametrize("order, steps", [(1, 1), (2, 2), (3, 6), (4, 20)])
def test_quantization_density_integrates_to_the_shaped_variance(order, steps):
    # the phase is shaped by (1 - 1/z)^(order - 1), whose squared coefficients sum to steps
    period = 8e-9
    frequency = numpy.linspace(0, 0.5 / period, 200001)
    total = numpy.trapezoid(quantization_density(frequency, period, order), frequency)
    assert total == pytest.approx(steps / 12, rel=1e-6)


def test_modulator_jitter_of_the_first_filter():
    # the first drawn filter with C3, 404 uA and 125 MHz/V, which the plan gives as 0.64 ps at 2.7 pF
    first = Filter.from_drawn(104e-12, 8.4e3, 5.6e-12, 4.86e3, 2.9e-12)
    jitter = modulator_jitter(Loop(pump_current=404e-6, vco_gain=125e6, ratio=24.0, filter=first))
    assert jitter == pytest.approx(0.674e-12, rel=0.01)


def test_modulator_jitter_grows_with_bandwidth():
    narrow = modulator_jitter(redesigned())
    wide = modulator_jitter(dataclasses.replace(redesigned(), pump_current=2 * 331e-6))
    assert wide > 1.2 * narrow


@pytest.mark.parametrize("arguments", [{"order": 0}, {"order": 5}, {"order": True}, {"low": 0.0}, {"high": 70e6},
                                       {"low": 1e6, "high": 1e5}])
def test_modulator_jitter_rejects_garbled_input(arguments):
    with pytest.raises(ValueError):
        modulator_jitter(redesigned(), **arguments)


def test_jitter_transfer_is_one_at_low_frequency():
    assert abs(jitter_transfer(redesigned(), 1e3)) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("bad", [-1e-12, 0.0, float("nan"), "5p", None])
def test_filter_rejects_garbled_capacitance(bad):
    with pytest.raises(ValueError):
        dataclasses.replace(Loop().filter, c2=bad)


def test_filter_rejects_negative_ground_capacitance():
    with pytest.raises(ValueError):
        dataclasses.replace(Loop().filter, line=-1e-15)


def test_filter_rejects_missing_component():
    values = dataclasses.asdict(Loop().filter)
    del values["r3"]
    with pytest.raises(ValueError):
        Filter.from_mapping(values)
    with pytest.raises(TypeError):
        Filter(**values)


def test_filter_rejects_unknown_component():
    values = dict(dataclasses.asdict(Loop().filter), r4=1e3)
    with pytest.raises(ValueError):
        Filter.from_mapping(values)


@pytest.mark.parametrize("name,bad", [("pump_current", -400e-6), ("vco_gain", 0.0), ("ratio", float("inf")),
                                      ("reset_time", None), ("filter", None), ("limits", (1.0, 1.3))])
def test_loop_rejects_garbled_parameter(name, bad):
    with pytest.raises((ValueError, TypeError)):
        dataclasses.replace(Loop(), **{name: bad})


def test_design_rejects_garbled_input():
    with pytest.raises(ValueError):
        design(-1.2e6, 400e-6, 105e6, 24)
    with pytest.raises(ValueError):
        design(1.2e6, 400e-6, 105e6, 24, c3=0.0)


def test_scaled_filter_moves_resistors_and_drawn_capacitors_only():
    half = Filter.from_drawn(104e-12, 9.0e3, 3.0e-12, 4.0e3, 2.9e-12, line=0.1e-12, sense=500e3)
    corner = half.scaled(resistance=1.1, capacitance=0.9)
    assert (corner.r1, corner.r3) == pytest.approx((1.1 * 4.5e3, 1.1 * 4.0e3))
    assert (corner.c1, corner.c2) == pytest.approx((0.9 * 208e-12, 0.9 * 3.0e-12))
    assert (corner.c3, corner.line, corner.sense) == (half.c3, half.line, half.sense)
