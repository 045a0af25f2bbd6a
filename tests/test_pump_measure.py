import math
from pathlib import Path

import numpy
import pytest

import pump

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def ripple(amplitude, cycles=10, drift=0.0, points=4000):
    time = numpy.linspace(0, cycles * PERIOD, points * cycles // 10 + 1)
    return time, 0.9 + drift * time + amplitude * numpy.sin(2 * math.pi * time / PERIOD)


def pulse_train(width, start=1e-9, cycles=6, step=1e-12):
    time = numpy.arange(0, cycles * PERIOD, step)
    phase = (time - start) % PERIOD
    return time, numpy.where(phase < width, 0.3, -0.3)


def test_tone_reads_amplitude_over_drift():
    time, value = ripple(1e-3, drift=2e4)
    assert abs(pump.tone(time, value, 1 / PERIOD, 8)) == pytest.approx(1e-3, rel=0.01)


def test_tone_of_sawtooth_is_its_fundamental():
    time = numpy.linspace(0, 10 * PERIOD, 40001)
    value = 4e-3 * ((time / PERIOD) % 1.0)
    assert abs(pump.tone(time, value, 1 / PERIOD, 8)) == pytest.approx(4e-3 / math.pi, rel=0.01)


def test_known_ripple_gives_known_spur():
    time, value = ripple(1e-3)
    amplitude = abs(pump.tone(time, value, 1 / PERIOD, 8))
    # 1 mV at 100 MHz/V is 100 kHz of deviation at 125 MHz, index 8e-4, sideband -67.96 dBc
    assert pump.spur_dbc(amplitude, 0.0, 100e6, 50e6) == pytest.approx(-67.96, abs=0.5)


def test_spur_catches_factor_two():
    single = pump.spur_dbc(1e-3, 0.0, 100e6, 50e6)
    assert pump.spur_dbc(2e-3, 0.0, 100e6, 50e6) - single == pytest.approx(6.02, abs=0.05)
    assert pump.spur_dbc(1e-3, 0.0, 200e6, 50e6) - single == pytest.approx(6.02, abs=0.05)


def test_spur_adds_common_mode_path():
    alone = pump.spur_dbc(1e-3, 0.0, 100e6, 50e6)
    assert pump.spur_dbc(1e-3, 2e-3, 100e6, 50e6) == pytest.approx(alone + 6.02, abs=0.05)
    assert pump.spur_dbc(-1e-3, 2e-3, 100e6, -50e6) == pytest.approx(alone + 6.02, abs=0.05)


def test_pulse_width_and_swapped_polarity():
    time, value = pulse_train(170e-12)
    widths = pump.pulses(time, value)[:, 1]
    assert widths == pytest.approx(170e-12, abs=2e-12)
    inverted = pump.pulses(time, -value)[:, 1]
    assert inverted == pytest.approx(PERIOD - 170e-12, abs=2e-12)


def test_minimum_pulse_either_order():
    time, long_wave = pulse_train(230e-12, start=1.0e-9)
    _, short_wave = pulse_train(170e-12, start=1.06e-9)
    long_pulses, short_pulses = pump.pulses(time, long_wave), pump.pulses(time, short_wave)
    assert pump.minimum_pulse(long_pulses, short_pulses) == pytest.approx(170e-12, abs=2e-12)
    assert pump.minimum_pulse(short_pulses, long_pulses) == pytest.approx(170e-12, abs=2e-12)


def test_worst_either_order():
    assert pump.worst([-52.0, -47.5]) == -47.5
    assert pump.worst([-47.5, -52.0]) == -47.5


def test_zero_crossing_sign():
    assert pump.zero_crossing((0.0, -2.0), (40e-12, 2.0)) == pytest.approx(20e-12)
    assert pump.zero_crossing((0.0, 2.0), (40e-12, 6.0)) == pytest.approx(-20e-12)


def test_slope_over_ripple():
    time, value = ripple(1e-3, cycles=20, drift=3e4)
    assert pump.slope(time, value, 8, PERIOD) == pytest.approx(3e4, rel=0.01)


def test_frequency_of_known_wave():
    time = numpy.arange(0, 11e-9, 5e-12)
    wave = numpy.sin(2 * math.pi * 3.0e9 * time)
    assert pump.frequency(time, wave, 5e-9) == pytest.approx(3.0e9, rel=1e-4)


def test_line_currents_from_case():
    currents = pump.line_currents((CASES / "pump_current.log").read_text())
    assert sorted(currents) == [0.5, 0.9, 1.3]
    up, down = currents[0.9]
    assert up == pytest.approx(400e-6)
    assert down == pytest.approx(398e-6)


@pytest.mark.parametrize("name", ["pump_current_truncated.log", "pump_current_garbled.log"])
def test_line_currents_reject_broken_log(name):
    with pytest.raises(pump.MeasurementError):
        pump.line_currents((CASES / name).read_text())


def test_line_currents_reject_missing_log():
    with pytest.raises(FileNotFoundError):
        pump.line_currents((CASES / "pump_current_absent.log").read_text())


@pytest.mark.parametrize("call", [
    lambda: pump.tone([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], 125e6),
    lambda: pump.tone([0.0, 1e-9], [0.0], 125e6),
    lambda: pump.tone(numpy.linspace(0, 10e-9, 50), numpy.zeros(50), 125e6),
    lambda: pump.pulses([0.0, 2e-9, 1e-9], [0.3, -0.3, 0.3]),
    lambda: pump.pulses(numpy.linspace(0, 1e-8, 100), numpy.full(100, -0.3)),
    lambda: pump.spur_dbc(math.nan, 0.0, 100e6, 50e6),
    lambda: pump.spur_dbc(0.0, 0.0, 100e6, 50e6),
    lambda: pump.worst([]),
    lambda: pump.worst([-50.0, math.nan]),
    lambda: pump.frequency(numpy.linspace(0, 1e-9, 100), numpy.zeros(100), 0.0),
    lambda: pump.zero_crossing((0.0, 1.0), (40e-12, 1.0)),
])
def test_garbled_input_fails(call):
    with pytest.raises(pump.MeasurementError):
        call()
