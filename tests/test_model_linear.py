import dataclasses
import math

import numpy
import pytest

from model.filter import Filter, design
from model.loop import Loop, bandwidth, crossover, open_loop, phase_margin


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
    assert crossover(loop) == pytest.approx(expected_crossover, rel=1e-4)
    assert phase_margin(loop) == pytest.approx(expected_margin, abs=0.05)
    assert bandwidth(loop) == pytest.approx(expected_bandwidth, rel=1e-4)


def test_default_loop_figures():
    # the C3 branch loads the pump node, so the plan's 1.15 MHz and 62 degrees come out lower
    figures = reference_figures(Loop())
    assert figures[0] == pytest.approx(1.122e6, rel=0.005)
    assert figures[1] == pytest.approx(57.0, abs=0.3)
    assert figures[2] == pytest.approx(1.889e6, rel=0.005)


def test_unloaded_extra_pole_gives_plan_figures():
    light = dataclasses.replace(Loop().filter, r3=3.3e6, c3=5e-15)
    loop = Loop(filter=light)
    assert crossover(loop) == pytest.approx(1.20e6, rel=0.01)
    assert phase_margin(loop) == pytest.approx(64.0, abs=0.5)
    assert bandwidth(loop) == pytest.approx(1.92e6, rel=0.01)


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
    assert crossover(Loop(filter=values)) == pytest.approx(1.2e6, rel=1e-4)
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
    values = Loop().filter
    drawn = values.drawn()
    assert drawn["c1"] == pytest.approx(89e-12)
    assert drawn["r1"] == pytest.approx(8.94e3)
    assert Filter.from_drawn(**drawn) == values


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
