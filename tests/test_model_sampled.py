import dataclasses

import numpy
import pytest

from model import pump
from model.loop import LINE_RANGE, Loop, State, agreement, frequency_step, phase_step, simulate

STEP = 300e-12
PERIOD = 8e-9


def linear_step(loop, step, times):
    """Continuous-time PFD timing error after a reference step, from the residues of E(s)."""
    f = loop.filter
    zero = f.r1 * f.c1
    a0 = f.c1 + f.c2 + f.c3
    a1 = f.c2 * f.c3 * f.r3 + f.c1 * f.c3 * f.r3 + f.c1 * f.c2 * f.r1 + f.c1 * f.c3 * f.r1
    a2 = f.c1 * f.c2 * f.c3 * f.r1 * f.r3
    shunt = loop.ratio * numpy.array([a2, a1, a0, 0.0])
    numerator = step * shunt
    denominator = numpy.polyadd(numpy.polymul(shunt, [1.0, 0.0]),
                                loop.pump_current * loop.vco_gain * numpy.array([zero, 1.0]))
    poles = numpy.roots(denominator)
    residues = numpy.polyval(numerator, poles) / numpy.polyval(numpy.polyder(denominator), poles)
    return numpy.real(numpy.exp(numpy.outer(times, poles)) @ residues)


def settling_cycles(error, fraction=0.02):
    outside = numpy.flatnonzero(numpy.abs(error) > fraction * STEP)
    return outside[-1] + 1


def test_leading_reference_gives_positive_error_and_up_correction():
    response = simulate(Loop(), 20, lead=STEP)
    assert response.error[0] == pytest.approx(STEP, abs=1e-12)
    assert numpy.all(response.error[:10] > 0)
    assert numpy.all(numpy.diff(response.control[:10, 2]) > 0)
    assert response.control[0, 1] > 0


def test_lagging_reference_gives_negative_error_and_down_correction():
    response = simulate(Loop(), 20, lead=-STEP)
    assert response.error[0] == pytest.approx(-STEP, abs=1e-12)
    assert numpy.all(numpy.diff(response.control[:10, 2]) < 0)


def test_initial_phase_acts_as_a_step():
    direct = phase_step(Loop(), STEP, 100)
    preset = phase_step(Loop(), 0.0, 100, initial=State(phase=STEP))
    assert numpy.max(numpy.abs(direct - preset)) < 1e-3 * STEP


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_step_response_follows_linear_prediction(scale):
    loop = Loop(pump_current=400e-6 * scale)
    cycles = 400
    error = phase_step(loop, STEP, cycles)

    # the pump's on-time is counted at the reference edge, half a cycle after the average charge
    expected = linear_step(loop, STEP, (numpy.arange(cycles) + 0.5) * PERIOD)
    assert numpy.sqrt(numpy.mean((error - expected) ** 2)) < 0.01 * STEP
    assert settling_cycles(error) == pytest.approx(settling_cycles(expected), rel=0.03)
    assert settling_cycles(error, 0.05) == pytest.approx(settling_cycles(expected, 0.05), rel=0.03)


def test_doubled_or_halved_pump_current_is_visible():
    cycles = 64
    nominal = phase_step(Loop(), STEP, cycles)
    doubled = phase_step(Loop(pump_current=800e-6), STEP, cycles)
    halved = phase_step(Loop(pump_current=200e-6), STEP, cycles)
    assert agreement(nominal, doubled, STEP) > 20
    assert agreement(nominal, halved, STEP) > 20
    assert agreement(nominal, nominal, STEP) == 0


def test_fast_oscillator_gives_negative_error_and_settles():
    step = 2e6
    response = simulate(Loop(), 600, detune=step)
    assert response.error[1] == pytest.approx(-step / 3e9 * PERIOD, rel=0.01)
    assert abs(response.error[-64:].mean()) < 0.005 * numpy.max(numpy.abs(response.error))
    assert response.control[-1, 2] == pytest.approx(-step / 105e6, rel=1e-3)


def test_ratio_sequence_moves_the_lock_point():
    fraction = 0.01
    by_ratio = phase_step(Loop(), 0.0, 300, ratios=[24 + fraction] * 300)
    by_oscillator = frequency_step(Loop(), -fraction * 125e6, 300)
    assert numpy.max(numpy.abs(by_ratio - by_oscillator)) < 0.002 * numpy.max(numpy.abs(by_oscillator))


def test_alternating_ratio_reads_one_oscillator_period():
    ratios = numpy.where(numpy.arange(40) % 2, 23.0, 25.0)
    error = phase_step(Loop(), 0.0, 40, ratios=ratios)
    assert error[1] - error[0] == pytest.approx(-PERIOD / 24, rel=0.01)
    assert error[2] - error[1] == pytest.approx(PERIOD / 24, rel=0.01)


@pytest.mark.parametrize("imbalance", [0.02, -0.02])
def test_pump_mismatch_sets_static_phase_offset(imbalance):
    reset = 175e-12
    loop = Loop(charge=pump.mismatched(400e-6, reset, imbalance))
    error = phase_step(loop, 0.0, 800)
    expected = -imbalance * reset / (1 - abs(imbalance) / 2)
    assert error[-64:].mean() == pytest.approx(expected, rel=1e-3)


def test_zero_mismatch_matches_ideal_pump():
    ideal = phase_step(Loop(), STEP, 100)
    hooked = phase_step(Loop(charge=pump.mismatched(400e-6, 175e-12)), STEP, 100)
    assert numpy.max(numpy.abs(ideal - hooked)) < 1e-17


def test_line_limits_hold_the_pump_node():
    step = 100e6
    limited = simulate(Loop(), 600, detune=step)
    free = simulate(Loop(limits=None), 600, detune=step)
    swing = 2 * (LINE_RANGE[1] - 0.9)
    assert numpy.max(numpy.abs(limited.control[:, 1])) <= swing * (1 + 1e-9)
    assert numpy.max(numpy.abs(free.control[:, 1])) > swing
    assert abs(limited.error[-64:].mean()) > 1e-9
    assert abs(free.error[-64:].mean()) < 20e-12


def test_agreement_known_answer_in_both_orders():
    first = numpy.zeros(16)
    second = numpy.full(16, 30e-12)
    assert agreement(first, second, STEP) == pytest.approx(10.0)
    assert agreement(second, first, STEP) == pytest.approx(10.0)


def test_agreement_averages_eight_cycles():
    alternating = numpy.tile([30e-12, -30e-12], 8)
    assert agreement(alternating, numpy.zeros(16), STEP) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("second", [numpy.zeros(15), numpy.full(16, numpy.nan), numpy.zeros((2, 8))])
def test_agreement_rejects_garbled_trajectory(second):
    with pytest.raises(ValueError):
        agreement(numpy.zeros(16) if second.ndim == 1 else numpy.zeros((2, 8)), second, STEP)


@pytest.mark.parametrize("arguments", [{"cycles": 0}, {"cycles": 2.5}, {"lead": 4e-9}, {"lead": float("nan")},
                                       {"ratios": [24.0] * 5}, {"ratios": [24.0, -1.0] * 10},
                                       {"initial": State(voltages=(0.0, 0.0))}, {"initial": State(voltages=(0, 0.9, 0))}])
def test_simulate_rejects_garbled_input(arguments):
    settings = dict({"cycles": 10}, **arguments)
    with pytest.raises(ValueError):
        simulate(Loop(), **settings)
