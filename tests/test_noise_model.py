import json
import math
from pathlib import Path

import numpy
import pytest

from model import noise
from model.filter import Filter
from model.loop import Loop, modulator_jitter

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 3e9
BOLTZMANN_300 = 1.380649e-23 * 300


def flat_jitter_ps(level, low=1e4, high=50e6, carrier=CARRIER):
    return 1e12 * math.sqrt(2 * 10 ** (level / 10) * (high - low)) / (2 * math.pi * carrier)


def test_flat_phase_noise_known_answer():
    offsets = noise.grid()
    assert noise.jitter_ps(offsets, numpy.full(offsets.size, -120.0), CARRIER) == pytest.approx(flat_jitter_ps(-120), rel=1e-6)
    assert flat_jitter_ps(-120) == pytest.approx(0.5305, abs=1e-4)


def test_falling_phase_noise_known_answer():
    # L = A / f^2 integrates to A (1 / f1 - 1 / f2)
    offsets = noise.grid(61)
    level = -100 - 20 * numpy.log10(offsets / 1e6)
    area = 1e-10 * 1e12 * (1 / 1e4 - 1 / 50e6)
    expected = 1e12 * math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert noise.jitter_ps(offsets, level, CARRIER) == pytest.approx(expected, rel=1e-4)


def test_twice_the_power_is_root_two_the_jitter():
    offsets = noise.grid()
    level = -110 - 10 * numpy.log10(1 + offsets / 1e6)
    one = noise.jitter_ps(offsets, level, CARRIER)
    two = noise.jitter_ps(offsets, level + 10 * math.log10(2), CARRIER)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)
    assert noise.jitter_ps(offsets, level, 2 * CARRIER) == pytest.approx(one / 2, rel=1e-9)


@pytest.mark.parametrize("offsets, level", [
    (numpy.logspace(5, 8, 31), numpy.full(31, -120.0)),
    (numpy.logspace(4, 7, 31), numpy.full(31, -120.0)),
    (noise.grid(31), numpy.append(numpy.full(30, -120.0), numpy.nan)),
    (noise.grid(31), numpy.full(30, -120.0)),
    (noise.grid(31)[::-1], numpy.full(31, -120.0)),
    ([], []),
])
def test_garbled_or_short_spectra_fail(offsets, level):
    with pytest.raises(ValueError):
        noise.jitter_ps(offsets, level, CARRIER)


def test_total_adds_power_and_rejects_a_bad_source():
    offsets = noise.grid(11)
    first = numpy.full(offsets.size, -120.0)
    assert noise.total({"a": first, "b": first}) == pytest.approx(first + 10 * math.log10(2))
    assert noise.total({"a": first, "b": first - 100}) == pytest.approx(first, abs=1e-9)
    with pytest.raises(ValueError):
        noise.total({})
    with pytest.raises(ValueError):
        noise.total({"a": first, "b": numpy.full(offsets.size, numpy.nan)})


def wide_loop(current=300e-6):
    drawn = Filter(c1=208e-12, r1=4200.0, c2=5.6e-12, r3=4860.0, c3=2.75e-12, line=5e-14)
    return Loop(reference=125e6, pump_current=current, vco_gain=125e6, ratio=24.0, filter=drawn, delay=0.4e-9)


def test_in_band_timing_noise_reaches_the_output():
    loop = wide_loop()
    timing = 1e-30
    level = noise.timing_source(loop, numpy.array([1e4]), numpy.array([timing]))[0]
    expected = 10 * math.log10((2 * math.pi * CARRIER) ** 2 * timing / 2)
    assert level == pytest.approx(expected, abs=0.05)


def test_pump_noise_scales_with_the_pump_current():
    loop = wide_loop()
    offsets = numpy.array([1e4])
    current = numpy.array([1e-22])
    level = noise.pump_source(loop, offsets, current)[0]
    expected = 10 * math.log10((2 * math.pi * CARRIER) ** 2 * 1e-22 * (8e-9 / 300e-6) ** 2 / 2)
    assert level == pytest.approx(expected, abs=0.05)
    doubled = noise.pump_source(wide_loop(600e-6), offsets, current)[0]
    assert level - doubled == pytest.approx(20 * math.log10(2), abs=0.05)


def test_control_noise_outside_the_loop_is_free_running():
    loop = wide_loop()
    offsets = numpy.array([40e6])
    level = noise.control_source(loop, offsets, numpy.array([1e-16]))[0]
    expected = 10 * math.log10(125e6**2 * 1e-16 / 40e6**2 / 2)
    assert level == pytest.approx(expected, abs=0.3)
    pushed = noise.control_source(loop, offsets, numpy.array([1e-16]), gain=250e6)[0]
    assert pushed - level == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_loop_suppresses_the_oscillator_in_band_only():
    loop = wide_loop()
    offsets = numpy.array([1e4, 50e6])
    free = numpy.array([-60.0, -140.0])
    shaped = noise.oscillator_source(loop, offsets, free)
    assert shaped[0] < -100
    assert shaped[1] == pytest.approx(-140.0, abs=0.3)


def test_modulator_noise_in_band():
    loop = wide_loop()
    offsets = numpy.array([1e4, 2e4])
    level = noise.modulator_source(loop, offsets)
    expected = 10 * math.log10((2 * math.pi) ** 2 / (12 * 125e6) * (2 * math.sin(math.pi * 1e4 / 125e6)) ** 4)
    assert level[0] == pytest.approx(expected, abs=0.05)
    assert level[1] - level[0] == pytest.approx(40 * math.log10(2), abs=0.1)
    offsets = noise.grid()
    level = noise.modulator_source(loop, offsets)
    assert noise.jitter_seconds(offsets, level, 3e9) == pytest.approx(modulator_jitter(loop), rel=2e-3)
    offsets = numpy.array([1e4, 2e4])
    level = noise.modulator_source(loop, offsets)
    second = noise.modulator_source(loop, offsets, order=2)
    assert level[0] - second[0] == pytest.approx(20 * math.log10(2 * math.sin(math.pi * 1e4 / 125e6)), abs=1e-6)


def test_free_running_form_matches_a_tank_of_known_loss():
    # an LC tank of 1 kohm with sin(x) / (C V) as sensitivity gives kT / (R C^2 V^2 dw^2)
    resistance, capacitance, amplitude = 1e3, 1e-12, 0.5
    rate = 0.5 / (capacitance * amplitude) ** 2 * 4 * BOLTZMANN_300 / resistance
    level = noise.free_running(numpy.array([1e6]), rate)[0]
    expected = 10 * math.log10(BOLTZMANN_300 / (resistance * capacitance**2 * amplitude**2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError):
        noise.free_running(numpy.array([1e6]), math.nan)
    with pytest.raises(ValueError):
        noise.free_running(numpy.array([1e6]), -1.0)


def test_upconverted_tail_noise_known_answer():
    offsets = numpy.array([1e5, 1e6])
    level = noise.upconverted(offsets, 1e10, numpy.array([1e-20, 1e-21]))
    assert level[1] == pytest.approx(10 * math.log10(1e20 * 1e-21 / (2 * math.pi * 1e6) ** 2 / 2), abs=1e-9)
    assert level[0] - level[1] == pytest.approx(30.0, abs=1e-9)
    assert noise.upconverted(offsets, 2e10, numpy.array([1e-20, 1e-21]))[0] - level[0] == pytest.approx(20 * math.log10(2))
    with pytest.raises(ValueError):
        noise.upconverted(offsets, math.nan, numpy.array([1e-20, 1e-21]))
    with pytest.raises(ValueError):
        noise.upconverted(offsets, 1e10, numpy.array([1e-20, numpy.nan]))


def test_upconverted_with_a_transfer_for_each_offset():
    offsets = numpy.array([1e5, 1e6])
    current = numpy.array([1e-20, 1e-21])
    level = noise.upconverted(offsets, numpy.array([1e10, 4e10]), current)
    assert level[0] == pytest.approx(noise.upconverted(offsets, 1e10, current)[0], abs=1e-9)
    assert level[1] == pytest.approx(noise.upconverted(offsets, 4e10, current)[1], abs=1e-9)
    swapped = noise.upconverted(offsets, numpy.array([4e10, 1e10]), current)
    assert swapped[0] - level[0] == pytest.approx(20 * math.log10(4), abs=1e-9)
    with pytest.raises(ValueError):
        noise.upconverted(offsets, numpy.array([1e10, 0.0]), current)


def straight_band(band, zero, gain):
    controls = [-0.8, -0.4, 0.0, 0.4, 0.8]
    return {"band": band, "controls_v": controls, "frequencies_hz": [zero + gain * c for c in controls]}


def test_tuning_point_of_a_straight_band():
    parameters = {"bands": [straight_band(0, 2.9e9, 120e6), straight_band(1, 3.02e9, 130e6)]}
    band, control, gain, zero = noise.tuning_point(parameters, 3.0e9)
    assert (band, zero) == (1, 3.02e9)
    assert control == pytest.approx(-20e6 / 130e6, abs=1e-6)
    assert gain == pytest.approx(130e6, rel=1e-9)
    band, control, _, _ = noise.tuning_point(parameters, 2.95e9)
    assert band == 0 and control == pytest.approx(50e6 / 120e6, abs=1e-6)
    with pytest.raises(ValueError):
        noise.tuning_point({"bands": [straight_band(0, 2.5e9, 100e6)]}, 3.0e9)


def test_loop_at_the_default_parameters():
    parameters = json.loads((CASES / "noise_parameters_tt.json").read_text())
    loop, point = noise.loop_at(parameters)
    assert point["band"] == 2
    assert 0 <= point["code"] <= 15
    assert loop.pump_current == pytest.approx(parameters["pump"]["up_a"][point["code"]])
    assert loop.ratio == pytest.approx(24.0)
    broken = dict(parameters)
    del broken["filter"]
    with pytest.raises(KeyError):
        noise.loop_at(broken)


@pytest.mark.parametrize("centres, expected", [({1: 2.95e9, 2: 3.02e9}, 2), ({2: 3.04e9, 1: 2.99e9}, 1),
                                               ({1: 2.90e9, 2: 2.98e9}, None), ({0: 2.85e9, 2: 3.05e9}, None),
                                               ({1: 2.90e9, 2: 2.98e9, 3: 3.01e9}, 3)])
def test_nearest_centre_decides_only_between_adjacent_centres(centres, expected):
    assert noise.nearest_centre(centres, 3.0e9) == expected


def test_nearest_centre_of_every_band_takes_the_nearest_whatever_the_channel():
    assert noise.nearest_centre({0: 2.85e9, 1: 2.90e9, 2: 2.98e9, 3: 3.09e9}, 3.0e9, every=True) == 2
    assert noise.nearest_centre({0: 2.85e9, 1: 2.90e9}, 3.0e9, every=True) == 1
    with pytest.raises(ValueError):
        noise.nearest_centre({}, 3.0e9)


def test_channel_code_and_band_control_agree_with_loop_at():
    parameters = json.loads((CASES / "noise_parameters_tt.json").read_text())
    _, point = noise.loop_at(parameters)
    band = parameters["bands"][point["band"]]
    control, gain, zero = noise.band_control(point["band"], band["controls_v"], band["frequencies_hz"], noise.CHANNEL)
    assert (control, gain) == (point["control_v"], point["vco_gain_hz_per_v"])
    assert noise.channel_code(zero, noise.CHANNEL, parameters["reference_hz"], parameters["icp_table"]) == (point["count"], point["code"])
    # twice the long count's band centre moves the count by a factor of two
    count, _ = noise.channel_code(2 * zero, noise.CHANNEL, parameters["reference_hz"], parameters["icp_table"])
    assert abs(count - 2 * point["count"]) <= 1
