import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402

PERIOD = 8e-9


def square(edges_rise, stop, step=5e-12, rise=40e-12, low=0.0, high=1.0):
    """Sampled clock with linear edges of the given rise time, high for half a period."""
    time = numpy.arange(0.0, stop, step)
    value = numpy.full(time.size, low)
    for start in edges_rise:
        up = numpy.clip((time - start) / rise, 0, 1)
        down = numpy.clip((time - start - PERIOD / 2) / rise, 0, 1)
        value = value + (high - low) * (up - down)
    return time, value


def test_crossings_known_answer():
    time, value = square([1e-9, 9e-9], 16e-9)
    rising = waveform.crossings(time, value, 0.5, "rise")
    falling = waveform.crossings(time, value, 0.5, "fall")
    assert rising == pytest.approx([1.02e-9, 9.02e-9], abs=1e-15)
    assert falling == pytest.approx([5.02e-9, 13.02e-9], abs=1e-15)


def test_crossings_interpolate_between_samples():
    time = numpy.array([0.0, 1.0, 2.0])
    value = numpy.array([0.0, 0.0, 4.0])
    assert waveform.crossings(time, value, 1.0, "rise") == pytest.approx([1.25])
    assert waveform.crossings(time, value[::-1], 1.0, "fall") == pytest.approx([0.75])


def test_differential_crossings_sign():
    time = numpy.linspace(0, 1, 1001)
    positive = 0.9 + 0.2 * numpy.sin(2 * numpy.pi * 2 * time + 0.1)
    negative = 1.8 - positive
    rising = waveform.differential_crossings(time, positive, negative, "rise")
    swapped = waveform.differential_crossings(time, negative, positive, "rise")
    assert rising == pytest.approx([0.5 - 0.1 / (4 * numpy.pi), 1.0 - 0.1 / (4 * numpy.pi)], abs=1e-5)
    assert swapped == pytest.approx([0.25 - 0.1 / (4 * numpy.pi), 0.75 - 0.1 / (4 * numpy.pi)], abs=1e-5)


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ],
    ids=["empty", "short", "unordered", "nan"],
)
def test_crossings_garbled_waveform_fails(time, value):
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(time, value, 0.5)


def test_crossings_unknown_edge_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_timing_error_known_answer_and_sign():
    reference = numpy.arange(100) * PERIOD
    divider = reference + 30e-12
    _, errors = waveform.timing_errors(reference, divider)
    assert errors == pytest.approx(numpy.full(100, 30e-12))
    _, swapped = waveform.timing_errors(divider, reference)
    assert swapped == pytest.approx(numpy.full(100, -30e-12))


def test_timing_error_skips_divider_edges_by_count():
    reference = numpy.arange(10) * PERIOD
    divider = numpy.concatenate([[-5e-9, -3e-9], reference + 10e-12])
    _, errors = waveform.timing_errors(reference, divider, skip=2)
    assert errors == pytest.approx(numpy.full(10, 10e-12))


def test_slipped_cycle_is_seen_not_repaired():
    reference = numpy.arange(100) * PERIOD
    divider = numpy.delete(reference + 20e-12, 50)
    _, errors = waveform.timing_errors(reference, divider)
    assert errors[49] == pytest.approx(20e-12)
    assert errors[50] == pytest.approx(PERIOD + 20e-12)
    assert waveform.slipped_cycles(errors, PERIOD) == 1
    assert abs(waveform.phase_error_ps(errors)) > 1000


def test_missing_edges_fail():
    with pytest.raises(waveform.WaveformError):
        waveform.timing_errors([], [1.0])
    with pytest.raises(waveform.WaveformError):
        waveform.timing_errors([1.0, 2.0], [2.0, 1.0])
    with pytest.raises(waveform.WaveformError):
        waveform.timing_errors([1.0, 2.0], [1.0], skip=1)


def test_phase_error_uses_last_64_cycles():
    errors = numpy.concatenate([numpy.full(100, 300e-12), numpy.full(64, 12e-12)])
    assert waveform.phase_error_ps(errors) == pytest.approx(12.0)
    assert waveform.phase_error_ps(2 * errors) == pytest.approx(24.0)
    with pytest.raises(waveform.WaveformError):
        waveform.phase_error_ps(numpy.zeros(63))


def test_frequency_known_answer():
    nominal = 3.0e9
    offset = 1.5e3
    times = numpy.arange(200) * PERIOD
    phase = (nominal + offset) * times + 0.25
    assert waveform.frequency(phase, times, 0, times[-1], nominal) == pytest.approx(nominal + offset, abs=1e-3)
    assert waveform.frequency(phase, times, 0, times[-1], nominal + 2 * offset) == pytest.approx(nominal + offset, abs=1e-3)
    falling = -offset * times
    assert waveform.frequency(falling, times, 0, times[-1]) == pytest.approx(-offset, rel=1e-9)


def test_frequency_window_and_input_checks():
    times = numpy.arange(100) * PERIOD
    phase = numpy.where(times < 50 * PERIOD, 1e6 * times, 2e6 * times)
    assert waveform.frequency(phase, times, 60 * PERIOD, 99 * PERIOD) == pytest.approx(2e6)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(phase, times, 200 * PERIOD, 300 * PERIOD)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(phase[:-1], times, 0, times[-1])


def test_oscillator_phase_interpolates_edges():
    edges = numpy.arange(0, 100) / 3e9
    assert waveform.oscillator_phase(edges, [1 / 6e9, 10 / 3e9]) == pytest.approx([0.5, 10.0])
    with pytest.raises(waveform.WaveformError):
        waveform.oscillator_phase(edges, [200 / 3e9])


def test_averaged_groups():
    errors = numpy.arange(20, dtype=float)
    assert waveform.averaged(errors, 8) == pytest.approx([3.5, 11.5])
    with pytest.raises(waveform.WaveformError):
        waveform.averaged(errors[:7], 8)


def step_response(gain, cycles=192):
    """Second-order loop response to a 300 ps step, with the loop gain scaled."""
    k = numpy.arange(cycles)
    damping, natural = 0.7, 0.1 * numpy.sqrt(gain)
    decay = numpy.exp(-damping * natural * k)
    return 300e-12 * decay * numpy.cos(natural * numpy.sqrt(1 - damping**2) * k)


def test_model_error_known_answer():
    transistor = numpy.full(64, 100e-12)
    assert waveform.model_error_pct(transistor, transistor) == pytest.approx(0.0)
    assert waveform.model_error_pct(transistor, 0.9 * transistor) == pytest.approx(10.0)
    assert waveform.model_error_pct(transistor, 2 * transistor) == pytest.approx(100.0)


def test_model_with_twice_the_loop_gain_scores_above_limit():
    transistor = step_response(1.0)
    assert waveform.model_error_pct(transistor, step_response(1.1)) < 20
    assert waveform.model_error_pct(transistor, step_response(2.0)) > 20
    assert waveform.model_error_pct(step_response(2.0), transistor) > 20


def test_model_error_rejects_garbled_trajectories():
    with pytest.raises(waveform.WaveformError):
        waveform.model_error_pct(numpy.zeros(64), numpy.zeros(64))
    with pytest.raises(waveform.WaveformError):
        waveform.model_error_pct(numpy.ones(64), numpy.ones(56))
    with pytest.raises(waveform.WaveformError):
        waveform.model_error_pct(numpy.ones(64), numpy.full(64, numpy.nan))


def test_event_edges_reads_listing(tmp_path):
    listing = tmp_path / "clock.txt"
    listing.write_text("0.000000000e+00    0u\n1.0e-10    1s\n2.0e-10    0s\n3.0e-10    1s\n4.0e-10    0s\n")
    assert waveform.event_edges(listing, "rise") == pytest.approx([1e-10, 3e-10])
    assert waveform.event_edges(listing, "fall") == pytest.approx([2e-10, 4e-10])


@pytest.mark.parametrize(
    "text",
    ["", "0.0 0s\n", "1.0e-10 1s\n0.5e-10 0s\n2.0e-10 1s\n", "1.0e-10 1s\n2.0e-10 zz\n"],
    ids=["empty", "one event", "backwards", "garbled state"],
)
def test_event_edges_garbled_listing_fails(tmp_path, text):
    listing = tmp_path / "clock.txt"
    listing.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.event_edges(listing)


def test_event_edges_missing_listing_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.event_edges(tmp_path / "absent.txt")


def test_ratios_count_oscillator_cycles():
    oscillator = numpy.arange(200) / 3e9
    counts = [24, 20, 28, 23]
    divider = (numpy.cumsum([5] + counts) + 0.1) / 3e9
    assert list(waveform.ratios(oscillator, divider)) == counts
    assert list(waveform.ratios(oscillator, 2 * divider[:3])) != counts[:2]


def test_ratios_reject_half_cycle_jitter():
    oscillator = numpy.arange(200) / 3e9
    divider = numpy.array([5.1, 29.1, 49.6]) / 3e9
    with pytest.raises(waveform.WaveformError):
        waveform.ratios(oscillator, divider)


def test_sampled_ratios_known_answer():
    divider = numpy.array([1.0, 9.0, 17.0, 25.0]) * 1e-9
    time = numpy.linspace(0, 30e-9, 3001)
    ratio = numpy.where(time < 9.5e-9, 24.0, numpy.where(time < 17.5e-9, 20.0, 28.0))
    assert list(waveform.sampled_ratios(time, ratio, divider)) == [24, 20, 28]
    assert list(waveform.sampled_ratios(time, 2 * ratio, divider)) == [48, 40, 56]


def test_sampled_ratios_fail_between_codes_or_outside():
    time = numpy.linspace(0, 30e-9, 3001)
    with pytest.raises(waveform.WaveformError):
        waveform.sampled_ratios(time, numpy.full(time.size, 23.5), numpy.array([1.0, 9.0]) * 1e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.sampled_ratios(time, numpy.full(time.size, 24.0), numpy.array([1.0, 70.0]) * 1e-9)
