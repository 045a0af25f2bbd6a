import dataclasses
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402
from model import fast, parameters, pump  # noqa: E402
from model import loop as event  # noqa: E402
from model.loop import Loop, State  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters_model.json"
PICO = 1e-12


def case_loop(**changes):
    # band 1 at code 8: measured up and down currents, intercept, common mode and line limits
    return dataclasses.replace(parameters.loop(CASE, 2950e6, 1, 8), **changes)


def worst_gap(first, second):
    return float(numpy.max(numpy.abs(numpy.asarray(first) - numpy.asarray(second))))


# step responses against the event model

@pytest.mark.parametrize("step", [dict(lead=300e-12), dict(lead=-300e-12), dict(detune=3e6), dict(detune=-3e6)])
@pytest.mark.parametrize("build", [Loop, case_loop])
def test_step_response_agrees_with_the_event_model(step, build):
    loop = build()
    reference = event.simulate(loop, 300, **step)
    response = fast.simulate([loop], 300, **step)
    assert worst_gap(response.error[0], reference.error) < 0.1 * PICO
    assert worst_gap(response.control[0], reference.control) < 1e-6
    if reference.common is not None:
        assert worst_gap(response.common[0], reference.common) < 1e-6


def test_a_step_that_the_models_disagree_on_would_be_seen():
    reference = event.simulate(case_loop(), 300, lead=300e-12)
    response = fast.simulate([case_loop()], 300, lead=310e-12)
    assert worst_gap(response.error[0], reference.error) > 5 * PICO


def test_channels_in_one_call_match_each_alone_in_either_order():
    first = case_loop()
    second = dataclasses.replace(parameters.loop(CASE, 3010e6, 2, 3))
    leads = [250e-12, -150e-12]
    both = fast.simulate([first, second], 200, lead=leads)
    swapped = fast.simulate([second, first], 200, lead=leads[::-1])
    alone = [fast.simulate([loop], 200, lead=lead).error[0] for loop, lead in zip((first, second), leads)]
    # the Newton steps stop when every channel of a call is within the tolerance
    assert worst_gap(both.error, alone) < 1e-15
    assert worst_gap(swapped.error[::-1], alone) < 1e-15
    assert worst_gap(alone[0], alone[1]) > 10 * PICO


def test_pump_node_held_at_its_limit_agrees_with_the_event_model():
    # lines 40 mV either side of their common mode hold the pump node through a 1 ns step
    loop = case_loop(limits=(0.88, 0.92), center=None)
    reference = event.simulate(loop, 200, lead=1e-9)
    unlimited = event.simulate(dataclasses.replace(loop, limits=None), 200, lead=1e-9)
    response = fast.simulate([loop], 200, lead=1e-9)
    assert worst_gap(reference.error, unlimited.error) > 100 * PICO
    assert worst_gap(response.error[0], reference.error) < 0.1 * PICO
    assert worst_gap(response.control[0], reference.control) < 1e-6


def test_fast_lock_switch_agrees_with_the_event_model():
    normal = parameters.loop(CASE, 2950e6, 1, 8)
    quick = parameters.loop(CASE, 2950e6, 1, 8, fast=True)
    start = State(voltages=(0.02, 0.02, 0.02), phase=200e-12)
    reference = event.acquisition(normal, quick, 40, 200, initial=start)
    response = fast.simulate([normal], 200, initial=start, fast_loops=[quick], fast_cycles=40)
    assert worst_gap(response.error[0], reference.error) < 0.1 * PICO
    never = fast.simulate([normal], 200, initial=start)
    assert worst_gap(never.error[0], reference.error) > 5 * PICO


# the pump's gain 1.6 times its held current within 50 ps of zero and 1.05 times beyond,
# and a common-mode charge that grows by about the held current per second of error
BENT = pump.Curve((-700e-12, -150e-12, -50e-12, 0.0, 50e-12, 150e-12, 700e-12),
                  (-250e-15, -65e-15, -30e-15, -3e-15, 24e-15, 60e-15, 245e-15))
COMMON = pump.Curve((-700e-12, -150e-12, 0.0, 150e-12, 700e-12), (230e-15, 48e-15, 0.0, 52e-15, 240e-15))


def bent_loop(**changes):
    return case_loop(**{"charge": BENT, "common_curve": COMMON, "common_gain": -30e6, **changes})


@pytest.mark.parametrize("build", [case_loop, bent_loop])
def test_ratio_sequence_agrees_with_the_event_model(build):
    loop = build(ratio=23.6)
    ratios = 23 + spectrum.mash111(1 << 23 | 1 << 21, 400)
    reference = event.simulate(loop, 300, ratios=ratios)
    response = fast.simulate([loop], 300, ratios=ratios)
    assert worst_gap(response.error[0], reference.error) < 0.1 * PICO
    assert worst_gap(response.common[0], reference.common) < 1e-6


# a bent charge curve and a common-mode curve against the event model

@pytest.mark.parametrize("step", [dict(lead=300e-12), dict(lead=-40e-12), dict(detune=3e6), dict(detune=-1e6)])
def test_bent_curve_and_common_mode_curve_agree_with_the_event_model(step):
    loop = bent_loop()
    reference = event.simulate(loop, 300, **step)
    response = fast.simulate([loop], 300, **step)
    assert worst_gap(response.error[0], reference.error) < 0.1 * PICO
    assert worst_gap(response.common[0], reference.common) < 1e-6
    # the curve and the common-mode curve each move the response
    plain = event.simulate(case_loop(common_gain=-30e6), 300, **step)
    flat = event.simulate(bent_loop(common_curve=COMMON.scaled(1e-3)), 300, **step)
    assert worst_gap(plain.error, reference.error) > 1 * PICO
    assert worst_gap(flat.common, reference.common) > 1e-3


def test_curves_of_unequal_lengths_in_one_call_match_each_alone_in_either_order():
    first, second = bent_loop(), case_loop()
    both = fast.simulate([first, second], 200, lead=250e-12)
    swapped = fast.simulate([second, first], 200, lead=250e-12)
    alone = [fast.simulate([loop], 200, lead=250e-12).error[0] for loop in (first, second)]
    assert worst_gap(both.error, alone) < 1e-15
    assert worst_gap(swapped.error[::-1], alone) < 1e-15
    assert worst_gap(alone[0], alone[1]) > 1 * PICO


def test_padded_curves_keep_their_values_beyond_their_points():
    curves = fast.Curves([BENT, COMMON, pump.ideal(300e-6)])
    errors = numpy.array([-2e-9, 100e-12, 1.5e-9])
    assert curves(errors) == pytest.approx([BENT(-2e-9), COMMON(100e-12), 300e-6 * 1.5e-9])


# a spur against the event model

def spur(simulate, loop, nfrac, settle=256, cycles=4096):
    ratios = 23 + spectrum.mash111(nfrac, settle + cycles + 8)
    error = simulate(loop, settle + cycles, ratios)
    phase = spectrum.oscillator_phase(ratios[settle:settle + cycles], error[settle:], loop.ratio, loop.reference)
    return spectrum.largest_tone(phase, loop.reference, 300e3)


def test_fractional_spur_with_mismatch_agrees_with_the_event_model():
    # 23.5 + 2^-7: the mismatch folds the modulator's noise into a tone at 977 kHz
    nfrac = (1 << 23) + (1 << 17)

    def channel(mismatch):
        return case_loop(ratio=23 + nfrac / 2**24, center=None, common_gain=0.0, pump_current=380e-6,
                         charge=pump.measured(380e-6 * (1 + mismatch / 2), 380e-6 * (1 - mismatch / 2)))

    def quick(item, cycles, ratios):
        return fast.simulate([item], cycles, ratios=ratios).error[0]

    tone, level = spur(lambda item, cycles, ratios: event.simulate(item, cycles, ratios=ratios).error, channel(0.1), nfrac)
    fast_tone, fast_level = spur(quick, channel(0.1), nfrac)
    _, matched_level = spur(quick, channel(0.0), nfrac)
    assert fast_tone == tone == pytest.approx(976.5625e3)
    assert abs(fast_level - level) < 0.5
    assert matched_level < level - 6


# range and garbled input

def test_a_pulse_beyond_its_window_is_out_of_range():
    with pytest.raises(fast.RangeError):
        fast.simulate([case_loop()], 20, initial=State(phase=3.9e-9))


def test_a_charge_that_is_not_a_curve_is_refused():
    with pytest.raises(ValueError, match="Curve"):
        case_loop(charge=lambda error: 380e-6 * error)


@pytest.mark.parametrize("arguments", [
    dict(cycles=0), dict(cycles=2.5), dict(cycles=True),
    dict(lead=math.nan), dict(lead=[1e-12, 2e-12, 3e-12]), dict(lead=4e-9),
    dict(detune=math.inf), dict(ratios=[24.0] * 5), dict(ratios=[[24.0] * 20] * 3),
    dict(ratios=[24.0] * 19 + [math.nan]), dict(ratios=[24.0] * 19 + [-1.0]),
    dict(initial=[State(), State(), State()]), dict(initial=[State(), None]), dict(initial=State(voltages=(0.0, math.nan, 0.0))),
    dict(initial=State(voltages=(0.0, 0.0))), dict(initial=State(phase=math.inf)),
    dict(initial=State(common=(0.0, 0.0, 0.0))),
    dict(fast_loops=[Loop()], fast_cycles=5), dict(fast_loops=[Loop(), Loop()], fast_cycles=-1),
    dict(fast_loops=[Loop(), Loop()], fast_cycles=2.5), dict(fast_loops=[Loop(), Loop()], fast_cycles=30),
    dict(fast_loops=[Loop(ratio=25.0), Loop()], fast_cycles=3),
])
def test_garbled_input_raises(arguments):
    settings = {"cycles": 20, **arguments}
    with pytest.raises(ValueError):
        fast.simulate([Loop(), Loop()], **settings)


@pytest.mark.parametrize("loops", [[], [None], [Loop(), "loop"], Loop()])
def test_loops_that_are_not_loops_raise(loops):
    with pytest.raises((ValueError, TypeError)):
        fast.simulate(loops, 10)


def test_cycles_a_second_counts_every_channel():
    assert fast.cycles_per_second(129, 9216, 2.0) == pytest.approx(129 * 9216 / 2.0)
    for seconds in (0.0, -1.0, math.nan):
        with pytest.raises(ValueError):
            fast.cycles_per_second(129, 9216, seconds)
