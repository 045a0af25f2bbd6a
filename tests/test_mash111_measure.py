import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))

import mash111_measure as measure  # noqa: E402

FINISH = "tests/rtl/mash111_bench.sv:98: $finish called at 50250 (1ps)"


def shaped_noise(order, length=1 << 16, seed=7):
    noise = numpy.random.default_rng(seed).uniform(-0.5, 0.5, length)
    for _ in range(order):
        noise = numpy.diff(noise, prepend=0.0)
    return noise


# bench output
def test_parse_reads_cycle_lines():
    data = measure.parse("0 8 0 0\n1 7 1 0\n2 9 1 1\n" + FINISH + "\n", 3)
    assert list(data["p"]) == [8, 7, 9]
    assert list(data["acknowledge"]) == [0, 1, 1]
    assert list(data["run"]) == [0, 0, 1]


@pytest.mark.parametrize("text", [
    "0 8 0 0\n1 x 1 0\n",
    "0 8 0 0\n1 7 1 0\nunknown output at 55000 ps\n",
    "0 8 0 0\n",
    "0 8 0 0\n2 7 1 0\n",
    "",
])
def test_parse_fails_on_garbled_or_missing_lines(text):
    with pytest.raises(measure.BenchError):
        measure.parse(text, 2)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(measure.BenchError):
        measure.run_bench(tmp_path / "absent.vvp", 16)


def test_model_fails_on_a_load_it_was_not_given():
    acknowledge = numpy.array([0, 1, 1, 0, 1, 1])
    with pytest.raises(measure.BenchError):
        measure.model(acknowledge, numpy.zeros(6, dtype=int), [(23, 1)])


def test_model_holds_nint_until_run():
    acknowledge = numpy.array([0, 0, 1] + [1] * 13)
    run = numpy.zeros(16, dtype=int)
    p = measure.model(acknowledge, run, [(21, 0x123456)])
    assert list(p[:7]) == [8] * 7
    assert set(p[7:]) == {21 - 16}


# spectrum slope
@pytest.mark.parametrize("order, slope", [(1, 20.0), (2, 40.0), (3, 60.0)])
def test_slope_of_shaped_white_noise(order, slope):
    assert measure.slope_db_per_decade(shaped_noise(order), 4e-3, 4e-2) == pytest.approx(slope, abs=1.5)


def test_slope_sign_follows_the_spectrum():
    integrated = numpy.cumsum(numpy.random.default_rng(3).uniform(-0.5, 0.5, 1 << 16))
    assert measure.slope_db_per_decade(integrated, 4e-3, 4e-2) == pytest.approx(-20.0, abs=1.5)


@pytest.mark.parametrize("sequence", [numpy.zeros(100), numpy.full(1 << 14, numpy.nan), numpy.zeros((2, 1 << 14))])
def test_spectrum_refuses_short_or_garbled_input(sequence):
    with pytest.raises(ValueError):
        measure.spectrum(sequence)


def test_slope_refuses_a_band_without_bins():
    with pytest.raises(ValueError):
        measure.slope_db_per_decade(shaped_noise(3), 1e-4, 2e-4)


# tones
def test_tone_above_shaped_noise_is_found():
    noise = shaped_noise(3)
    tone = 1e-4 * numpy.sin(2 * numpy.pi * 0.01 * numpy.arange(len(noise)))
    assert measure.tone_excess_db(noise + tone, 4e-3, 4e-2) > 15.0
    assert measure.tone_excess_db(noise, 4e-3, 4e-2) < 6.0


def test_dither_bits_are_balanced_and_start_from_zero():
    bits = measure.lfsr_bits((1 << 17) - 1)
    assert list(bits[:16]) == [0] * 16 and bits[16] == 1
    assert bits.sum() == (1 << 16) - 1
    assert numpy.array_equal(measure.lfsr_bits((1 << 17) + 99)[-100:], bits[:100])
