import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import measure  # noqa: E402
from model import parameters as loop_parameters  # noqa: E402
from pump_code_reference import offset, pump_code  # noqa: E402

CASES = ROOT / "tests" / "cases"
REFERENCE = 125e6
CHANNEL = 3.0e9


def edges(duration):
    return numpy.arange(int(round(duration * REFERENCE))) / REFERENCE


# frequency from the phase slope
@pytest.mark.parametrize("error", [2e-6, -2e-6, 0.5e-6])
def test_frequency_error_is_the_phase_slope(error):
    times = edges(3e-6)
    centres, measured = measure.frequency_error(times, CHANNEL * (1 + error) * times, CHANNEL)
    assert len(centres) == len(times) - 125
    assert numpy.allclose(measured, error, rtol=1e-6, atol=1e-12)


def test_frequency_error_ignores_a_constant_phase():
    times = edges(2e-6)
    centres, measured = measure.frequency_error(times, CHANNEL * times + 1234.5, CHANNEL)
    assert numpy.all(numpy.abs(measured) < 1e-12)


def test_settled_time_is_the_first_centre_after_the_last_miss():
    times = edges(5e-6)
    step = 2e-6
    # 3 ppm fast until the step, exact after it
    phases = CHANNEL * times + CHANNEL * 3e-6 * numpy.minimum(times, step)
    settled = measure.settled_time(times, phases, CHANNEL)
    # a window that ends before the step reads 3 ppm, one that starts after it reads zero
    assert step - 0.5e-6 < settled < step + 0.5e-6


def test_settled_time_is_none_when_the_end_is_out():
    times = edges(3e-6)
    assert measure.settled_time(times, CHANNEL * (1 + 2e-6) * times, CHANNEL) is None


# lock asserted
def test_lock_asserted_time_is_after_the_last_low():
    times = edges(8 / REFERENCE)
    lock = numpy.array([0, 0, 1, 1, 0, 1, 1, 1])
    assert measure.lock_asserted_time(times, lock) == pytest.approx(5 / REFERENCE)
    assert measure.lock_asserted_time(times, numpy.array([0, 1, 1, 1, 1, 1, 1, 0])) is None


@pytest.mark.parametrize("lock_at, step", [(1.0e-6, 2.0e-6), (3.5e-6, 0.5e-6)])
def test_lock_time_is_the_later_of_lock_and_settling(lock_at, step):
    times = edges(6e-6)
    phases = CHANNEL * times + CHANNEL * 3e-6 * numpy.minimum(times, step)
    lock = (times >= lock_at).astype(int)
    settled = measure.settled_time(times, phases, CHANNEL)
    expected = max(lock_at, settled) - 0.2e-6
    assert measure.lock_time(times, phases, lock, CHANNEL, 0.2e-6) == pytest.approx(expected, abs=1 / REFERENCE)


# held to the end
def test_held_needs_lock_and_settling_for_the_hold():
    times = edges(6e-6)
    phases = CHANNEL * times + CHANNEL * 3e-6 * numpy.minimum(times, 2e-6)
    lock = (times >= 1e-6).astype(int)
    assert measure.held(times, phases, lock, CHANNEL, 1.5e-6)
    assert not measure.held(times, phases, lock, CHANNEL, 4e-6)


def test_held_is_false_for_a_late_dip_or_a_late_drop():
    times = edges(6e-6)
    # 3 ppm fast until 5 us, so only the last windows read inside the tolerance
    late = CHANNEL * times + CHANNEL * 3e-6 * numpy.minimum(times, 5e-6)
    lock = numpy.ones(len(times), dtype=int)
    assert not measure.held(times, late, lock, CHANNEL, 1.5e-6)
    early = CHANNEL * times + CHANNEL * 3e-6 * numpy.minimum(times, 1e-6)
    assert measure.held(times, early, lock, CHANNEL, 1.5e-6)
    lock[-3:] = 0
    assert not measure.held(times, early, lock, CHANNEL, 1.5e-6)


# garbled inputs
def test_measure_rejects_bad_records():
    times = edges(2e-6)
    phases = CHANNEL * times
    with pytest.raises(measure.MeasureError):
        measure.frequency_error(times[::-1], phases, CHANNEL)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error(times, numpy.where(times > 1e-6, numpy.nan, phases), CHANNEL)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error(times[:100], phases[:100], CHANNEL)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error(times, phases[:-1], CHANNEL)
    with pytest.raises(measure.MeasureError):
        measure.lock_asserted_time(times, numpy.full(len(times) - 1, 1))
    with pytest.raises(measure.MeasureError):
        measure.lock_asserted_time(times, numpy.full(len(times), 2))
    with pytest.raises(measure.MeasureError):
        measure.lock_time(times, phases, numpy.zeros(len(times), dtype=int), CHANNEL, 0.0)


# frequency error over a run's last microseconds
def test_frequency_spread_known_answer():
    times = edges(6e-6)
    # 2 ppm fast up to 3 us, then a 1 ppm slope that turns to -3 ppm at 4.5 us
    slope = numpy.where(times < 3e-6, 2e-6, numpy.where(times < 4.5e-6, 1e-6, -3e-6))
    phases = CHANNEL * (times + numpy.concatenate([[0.0], numpy.cumsum(slope[:-1] * numpy.diff(times))]))
    rms, peak = measure.frequency_spread(times, phases, CHANNEL, 5.2e-6)
    assert rms == pytest.approx(3e-6, rel=1e-3) and peak == pytest.approx(3e-6, rel=1e-3)
    rms, peak = measure.frequency_spread(times, phases, CHANNEL, 3.6e-6)
    assert peak == pytest.approx(3e-6, rel=1e-3)
    assert 1e-6 < rms < 3e-6


def test_frequency_spread_fails_beyond_the_last_window_or_on_garbled_input():
    times = edges(3e-6)
    phases = CHANNEL * times
    with pytest.raises(measure.MeasureError):
        measure.frequency_spread(times, phases, CHANNEL, 2.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_spread(times, numpy.where(times > 1e-6, numpy.nan, phases), CHANNEL, 1e-6)


# loop parameters
def test_default_parameters_read():
    values = loop_parameters.read_acquisition(CASES / "loop_parameters_default.json")
    assert values.reference == 125e6
    assert [round(band.centre / 1e6, 1) for band in values.bands] == [2837.0, 2930.0, 3034.0, 3149.0]
    assert values.bands[1].frequency(-0.2) == pytest.approx(2907.4e6)
    assert values.bands[1].slope(0.6) == pytest.approx(105.5e6)
    assert values.up[7] == pytest.approx(325e-6)


@pytest.mark.parametrize("name", ["loop_parameters_missing.json", "loop_parameters_nan.json",
                                  "loop_parameters_truncated.json", "no_such_file.json"])
def test_bad_parameters_fail(name):
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.read_acquisition(CASES / name)


def test_parameters_reject_a_band_out_of_order():
    data = json.loads((CASES / "loop_parameters_default.json").read_text())
    data["bands"][1]["band"] = 2
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.acquisition(data)
    data = json.loads((CASES / "loop_parameters_default.json").read_text())
    data["bands"][0]["frequencies_hz"].reverse()
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.acquisition(data)


def test_bands_file_replaces_only_the_bands():
    values = loop_parameters.read_acquisition(CASES / "loop_parameters_default.json")
    hot = loop_parameters.with_bands(values, CASES / "bands_ss_hot.json")
    cold = loop_parameters.with_bands(values, CASES / "bands_ff_cold.json")
    assert [round(band.centre / 1e6, 1) for band in hot.bands] == [2719.2, 2809.0, 2910.0, 3021.1]
    assert [round(band.centre / 1e6, 1) for band in cold.bands] == [2985.7, 3080.2, 3185.2, 3299.6]
    assert hot.filter == values.filter and hot.up == values.up and cold.icp_table == values.icp_table


def test_garbled_bands_file_fails(tmp_path):
    values = loop_parameters.read_acquisition(CASES / "loop_parameters_default.json")
    text = (CASES / "bands_ss_hot.json").read_text()
    data = json.loads(text)
    three = dict(data, bands=data["bands"][:3])
    nameless = {"bands": data["bands"]}
    cases = {"truncated.json": text[:len(text) // 2], "three.json": json.dumps(three),
             "nameless.json": json.dumps(nameless)}
    for name, content in cases.items():
        (tmp_path / name).write_text(content)
    for name in [*cases, "no_such_file.json"]:
        with pytest.raises(loop_parameters.ParameterError):
            loop_parameters.with_bands(values, tmp_path / name)


# pump code rule
def test_pump_code_known_answers():
    base_only = 8
    assert pump_code(128, 24, 0, base_only) == 8
    # offset 48 counts at s_offset -1: 8 - 48 / 64 = 7.25 rounds to 7
    assert pump_code(126, 24, 0, base_only | 0xFF << 4) == 7
    # band 3072 + 24 at s_band -2: 8 - 48 / 64 gives 7, with the offset -24 at s_offset -1 it is 8 - 24 / 64 = 7.625, so 8
    assert pump_code(129, 24, 0, base_only | 0xFE << 12) == 7
    assert pump_code(129, 24, 0, base_only | 0xFF << 4 | 0xFE << 12) == 8
    # clamped at both ends
    assert pump_code(120, 24, 0, 15 | 0x7F << 4) == 15
    assert pump_code(136, 24, 0, 0 | 0x7F << 4) == 0
    # curve: offset 24 squared is 576, times 8 over 4096 is 1.125
    assert pump_code(127, 24, 0, 8 | 0x08 << 20) == 9


def test_offset_carries_the_fraction_and_floors():
    # nfrac 2^23 is half a ratio, 64 counts of 125 MHz / 128
    assert offset(128, 24, 1 << 23) == 64
    assert offset(128, 24, (1 << 23) - 1) == 63
    assert offset(129, 24, 0) == -24
    assert offset(129, 24, 1) == -24
    assert offset(128, 24, 1) == 0
    # counted at 23, channel at 24
    assert offset(133, 24, 0, count_nint=23) == 128 * 24 - 133 * 23


def test_reference_agrees_with_the_model_rule():
    import random

    from model import code as model_code

    generator = random.Random(7)
    for _ in range(2000):
        nint = generator.randint(19, 27)
        row = (generator.randint(0, 1023), nint, generator.randrange(1 << 24), generator.randrange(1 << 28))
        assert pump_code(*row) == model_code.code(*row), row
    assert model_code.ICP_TABLE_RESET == json.loads((CASES / "loop_parameters_default.json").read_text())["icp_table"]
