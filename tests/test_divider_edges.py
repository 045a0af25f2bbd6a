import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_crossings_of_a_sine():
    time = numpy.linspace(0, 3e-9, 3001)
    value = numpy.sin(2 * numpy.pi * 1e9 * time)
    rising = divider.crossings(time, value, 0.0)
    falling = divider.crossings(time, value, 0.0, rising=False)
    assert numpy.allclose(rising, [1e-9, 2e-9], atol=1e-13)
    assert numpy.allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_counts_of_an_exact_ratio():
    inputs = numpy.arange(0.0, 100.0)
    outputs = numpy.arange(0.5, 100.0, 20.0)
    counts = divider.cycle_counts(inputs, outputs)
    assert list(counts) == [20, 20, 20, 20]
    assert divider.ratio_errors(counts, 20) == 0
    assert divider.ratio_errors(counts, 21) == 4


def test_slipped_edge_is_counted():
    inputs = numpy.arange(0.0, 100.0)
    outputs = numpy.array([0.5, 20.5, 41.5, 60.5, 80.5])
    counts = divider.cycle_counts(inputs, outputs)
    assert list(counts) == [20, 21, 19, 20]
    assert divider.ratio_errors(counts, 20) == 2


def test_extra_output_edge_is_counted():
    inputs = numpy.arange(0.0, 100.0)
    outputs = numpy.array([0.5, 20.5, 30.2, 40.5, 60.5])
    assert divider.ratio_errors(divider.cycle_counts(inputs, outputs), 20) == 20


def test_alternating_ratios_in_either_phase():
    assert divider.ratio_errors([20, 27, 20, 27], (20, 27)) == 0
    assert divider.ratio_errors([27, 20, 27, 20], (20, 27)) == 0
    assert divider.ratio_errors([20, 20, 20, 20], (20, 27)) == 14


def test_missing_edges_fail():
    with pytest.raises(divider.MeasurementError):
        divider.cycle_counts(numpy.arange(10.0), [3.5])
    with pytest.raises(divider.MeasurementError):
        divider.cycle_counts([], [1.5, 4.5])
    with pytest.raises(divider.MeasurementError):
        divider.ratio_errors([], 20)


def test_garbled_waveforms_fail():
    time = numpy.linspace(0, 1, 10)
    with pytest.raises(divider.MeasurementError):
        divider.crossings(time, numpy.full(10, numpy.nan), 0.5)
    with pytest.raises(divider.MeasurementError):
        divider.crossings(time, numpy.zeros(9), 0.5)
    with pytest.raises(divider.MeasurementError):
        divider.crossings(time[::-1], time, 0.5)


def test_read_waves():
    waves = divider.read_waves(CASES / "divider_waves.dat", ["input", "clock"], start=0.5e-9)
    assert waves["time"][0] == pytest.approx(0.5e-9)
    assert numpy.allclose(divider.crossings(waves["time"], waves["input"], 0.0), [1e-9], atol=2e-12)
    with pytest.raises(divider.MeasurementError):
        divider.read_waves(CASES / "divider_waves_garbled.dat", ["input", "clock"])
    with pytest.raises(divider.MeasurementError):
        divider.read_waves(CASES / "divider_waves.dat", ["input"])
    with pytest.raises(divider.MeasurementError):
        divider.read_waves(CASES / "divider_absent.dat", ["input", "clock"])
