import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402


def square(high, low, periods, step=1e-3):
    time = numpy.arange(0.0, periods * (high + low), step)
    value = numpy.where(numpy.mod(time + 0.5 * low, high + low) >= low, 1.2, 0.0)
    return time, value


def test_high_and_low_times():
    time, value = square(2.0, 3.0, 4)
    high, low = divider.pulse_widths(time, value, 0.6)
    assert numpy.allclose(high, 2.0, atol=2e-3)
    assert numpy.allclose(low, 3.0, atol=2e-3)


def test_constant_clock_fails():
    with pytest.raises(divider.MeasurementError):
        divider.pulse_widths(numpy.linspace(0, 1, 100), numpy.full(100, 1.2), 0.6)


def test_worst_in_both_orders():
    assert divider.worst([1.6, 1.2, 2.0]) == 1.2
    assert divider.worst([2.0, 1.2, 1.6]) == 1.2
    assert divider.worst([0.2, 0.3], max) == 0.3
    assert divider.worst([0.3, 0.2], max) == 0.3
    with pytest.raises(divider.MeasurementError):
        divider.worst([])


def test_margin_to_the_next_read():
    launches = [0.0, 10.0, 20.0]
    settles = [0.5, 10.5, 20.5]
    reads = [-1.0, 4.0, 14.0, 24.0]
    assert numpy.allclose(divider.launch_margins(launches, settles, reads), [3.5, 3.5, 3.5])


def test_late_settle_gives_a_negative_margin():
    launches = [0.0, 10.0]
    settles = [0.5, 14.5]
    reads = [4.0, 14.0]
    assert numpy.allclose(divider.launch_margins(launches, settles, reads), [3.5, -0.5])


def test_unchanged_p_fails():
    with pytest.raises(divider.MeasurementError):
        divider.launch_margins([0.0, 10.0], [0.5], [4.0, 14.0])
    with pytest.raises(divider.MeasurementError):
        divider.launch_margins([0.0, 10.0], [], [4.0, 14.0])
    with pytest.raises(divider.MeasurementError):
        divider.launch_margins([0.0], [0.5], [])


def test_settle_uses_the_far_rail():
    time = numpy.linspace(0.0, 4.0, 4001)
    value = numpy.interp(time, [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.2, 1.2, 0.0, 0.0])
    settles = divider.settle_times(time, value, 0.12, 1.08)
    assert numpy.allclose(settles, [0.9, 2.9], atol=2e-3)


def test_hold_from_the_open_read():
    launches = [10.0, 30.0]
    starts = [8.0, 28.0]
    ends = [9.0, 29.0]
    departures = [10.4, 30.4]
    assert numpy.allclose(divider.hold_margins(launches, departures, starts, ends), [1.4, 1.4])


def test_read_still_open_at_launch_gives_a_negative_hold():
    launches = [10.0, 30.0]
    starts = [8.0, 28.0]
    ends = [11.0, 31.0]
    departures = [10.4, 30.4]
    assert numpy.allclose(divider.hold_margins(launches, departures, starts, ends), [-0.6, -0.6])


def test_hold_without_a_change_fails():
    with pytest.raises(divider.MeasurementError):
        divider.hold_margins([10.0], [], [8.0], [9.0])
    with pytest.raises(divider.MeasurementError):
        divider.hold_margins([10.0], [10.4], [], [])


def test_departure_uses_the_near_rail():
    time = numpy.linspace(0.0, 4.0, 4001)
    value = numpy.interp(time, [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.2, 1.2, 0.0, 0.0])
    departures = divider.departure_times(time, value, 0.12, 1.08)
    assert numpy.allclose(departures, [0.1, 2.1], atol=2e-3)
