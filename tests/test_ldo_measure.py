import math
from pathlib import Path

import numpy
import pytest

import ldo
from spice import SimulationError, table

CASES = Path(__file__).resolve().parent / "cases"


def single_pole(frequency, floor=0.01, corner=10e6):
    """|vreg/vdda| of a regulator whose rejection is flat up to corner and falls by 20 dB a decade after it."""
    return floor * numpy.abs(1 + 1j * frequency / corner)


def test_rejection_known_answer():
    frequency = numpy.logspace(4, 8, 161)
    assert ldo.rejection_db(frequency, numpy.full(frequency.size, 0.01)) == pytest.approx(40.0, abs=1e-9)
    assert ldo.rejection_db(frequency, single_pole(frequency, corner=1e6)) == pytest.approx(40 - 10 * math.log10(2), abs=0.01)


def test_rejection_catches_factor_two_and_sign():
    frequency = numpy.logspace(4, 8, 161)
    one = ldo.rejection_db(frequency, single_pole(frequency))
    two = ldo.rejection_db(frequency, 2 * single_pole(frequency))
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.01)
    assert one > 0
    assert ldo.rejection_db(frequency, numpy.full(frequency.size, 3.0)) < 0


def test_rejection_reads_the_asked_frequency():
    frequency = numpy.logspace(4, 8, 161)
    rising = frequency / 1e8
    assert ldo.rejection_db(frequency, rising, at=1e6) == pytest.approx(40.0, abs=1e-6)
    assert ldo.rejection_db(frequency, rising, at=2e6) == pytest.approx(40 - 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize(
    "frequency, magnitude",
    [
        ([], []),
        ([1e4, 1e6, 1e8], [0.01, float("nan"), 0.01]),
        ([1e4, 1e5], [0.01, 0.01]),
        ([1e8, 1e6, 1e4], [0.01, 0.01, 0.01]),
        ([1e4, 1e6, 1e8], [0.01, 0.0, 0.01]),
        ([1e4, 1e6], [0.01, 0.01, 0.01]),
    ],
)
def test_rejection_refuses_garbled_input(frequency, magnitude):
    with pytest.raises(ValueError):
        ldo.rejection_db(frequency, magnitude)


def sweep(step=0.01, drop=0.2):
    """A regulator that holds 1.4 V until its supply falls within drop of it."""
    supply = numpy.round(numpy.arange(1.71, 1.195, -step), 6)
    return supply, numpy.minimum(1.4, supply - drop)


def test_dropout_known_answer():
    supply, output = sweep()
    assert ldo.dropout(supply, output, 1.4) == pytest.approx(1.59)
    supply, output = sweep(drop=0.3)
    assert ldo.dropout(supply, output, 1.4) == pytest.approx(1.69)


def test_dropout_same_in_either_sweep_order():
    supply, output = sweep()
    assert ldo.dropout(supply[::-1], output[::-1], 1.4) == ldo.dropout(supply, output, 1.4)


def test_dropout_stops_at_first_departure():
    supply, output = sweep()
    output = output.copy()
    output[supply < 1.40] = 1.4
    assert ldo.dropout(supply, output, 1.4) == pytest.approx(1.59)


def test_dropout_refuses_garbled_input():
    supply, output = sweep()
    with pytest.raises(ValueError):
        ldo.dropout(supply, output, 1.5)
    with pytest.raises(ValueError):
        ldo.dropout([], [], 1.4)
    output = output.copy()
    output[3] = float("nan")
    with pytest.raises(ValueError):
        ldo.dropout(supply, output, 1.4)


def exponential(tau, start=0.1e-6, stop=3e-6, step=1e-9, final=1.4):
    time = numpy.arange(0.0, stop, step)
    value = numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))
    return time, value


def test_settling_known_answer():
    time, value = exponential(0.1e-6)
    assert ldo.settling_time(time, value, 0.1e-6) == pytest.approx(0.1e-6 * math.log(100), rel=1e-3)


def test_settling_catches_factor_two():
    time, value = exponential(0.1e-6)
    slow_time, slow = exponential(0.2e-6)
    ratio = ldo.settling_time(slow_time, slow, 0.1e-6) / ldo.settling_time(time, value, 0.1e-6)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_settling_from_above_and_after_ringing():
    time, value = exponential(0.1e-6)
    falling = 2.8 - value
    assert ldo.settling_time(time, falling, 0.1e-6, final=1.4) == pytest.approx(0.1e-6 * math.log(100), rel=1e-3)
    ringing = value.copy()
    ringing[(time > 1.0e-6) & (time < 1.2e-6)] = 1.5
    assert ldo.settling_time(time, ringing, 0.1e-6) == pytest.approx(1.1e-6, abs=2e-9)


def test_settling_uses_the_given_final_value():
    time, value = exponential(0.1e-6)
    with pytest.raises(ValueError):
        ldo.settling_time(time, value, 0.1e-6, final=1.5)


def test_settling_refuses_garbled_input():
    time, value = exponential(0.1e-6)
    with pytest.raises(ValueError):
        ldo.settling_time(time[::-1], value, 0.1e-6)
    with pytest.raises(ValueError):
        ldo.settling_time(time, value, 5e-6)
    with pytest.raises(ValueError):
        ldo.settling_time(time[:10], value, 0.1e-6)


def test_node_voltages_reads_print_all():
    log = "vbg = 1.2130e+00\nxldo.pass_gate = 9.7e-01\nn.xldo.xmpass.nsg13_hv_pmos#bi = 1.8\nop_vreg = 1.4\n"
    found = ldo.node_voltages(log)
    assert found["vbg"] == pytest.approx(1.213)
    assert found["xldo.pass_gate"] == pytest.approx(0.97)
    assert not any(name.startswith("n.") for name in found)
    with pytest.raises(SimulationError):
        ldo.node_voltages("Error: no such vector\n")


def test_garbled_table_fails():
    with pytest.raises((SimulationError, ValueError)):
        table(CASES / "ldo_ac_garbled.txt", 1)
    with pytest.raises(SimulationError):
        table(CASES / "ldo_ac_missing.txt", 1)


def growing_oscillation(rise, start=0.2e-6, stop=1.2e-6, hertz=3e9, step=20e-12, swing=0.8):
    """A differential tank voltage that starts at start and grows to its swing with a time constant."""
    time = numpy.arange(0.0, stop, step)
    envelope = numpy.where(time < start, 1e-4, swing / 2 * (1 - numpy.exp(-(time - start) / rise)) + 1e-4)
    return time, envelope * numpy.sin(2 * math.pi * hertz * time + 0.4)


def test_oscillation_time_known_answer():
    time, difference = growing_oscillation(50e-9)
    expected = 0.2e-6 + 50e-9 * math.log(10) - 0.1e-6
    assert ldo.oscillation_time(time, difference, 0.1e-6) == pytest.approx(expected, abs=1e-9)


def test_oscillation_time_catches_factor_two():
    time, difference = growing_oscillation(50e-9, start=0.1e-6)
    slow_time, slow = growing_oscillation(100e-9, start=0.1e-6)
    ratio = ldo.oscillation_time(slow_time, slow, 0.1e-6) / ldo.oscillation_time(time, difference, 0.1e-6)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_oscillation_time_refuses_a_dead_or_garbled_tank():
    time = numpy.arange(0.0, 1.2e-6, 20e-12)
    with pytest.raises(ValueError):
        ldo.oscillation_time(time, numpy.full(time.size, 1e-3), 0.1e-6)
    time, difference = growing_oscillation(50e-9)
    difference[500] = float("nan")
    with pytest.raises(ValueError):
        ldo.oscillation_time(time, difference, 0.1e-6)
    with pytest.raises(ValueError):
        ldo.oscillation_time(time, growing_oscillation(2e-6)[1], 0.1e-6)


def test_smoothed_removes_ripple_and_keeps_the_level():
    time = numpy.arange(0.0, 100e-9, 5e-12)
    value = 1.4 + 0.02 * numpy.sin(2 * math.pi * 6e9 * time)
    grid, average = ldo.smoothed(time, value, 1e-9)
    assert numpy.abs(average - 1.4).max() < 1e-3
    grid, average = ldo.smoothed(time, 2 * value, 1e-9)
    assert average.mean() == pytest.approx(2.8, rel=1e-3)


def test_smoothed_refuses_a_window_longer_than_the_record():
    time = numpy.arange(0.0, 10e-9, 5e-12)
    with pytest.raises(ValueError):
        ldo.smoothed(time, numpy.ones(time.size), 20e-9)
