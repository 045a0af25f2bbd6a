import math

import numpy
import pytest

import spectrum
import spurs
from channels import Channel
from spectrum import SpectrumError

RATE = 125e6
POINTS = 16384
RESOLUTION = RATE / POINTS


def tone(amplitude, frequency, points=POINTS, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * frequency / RATE * numpy.arange(points) + phase)


# spectral estimate

@pytest.mark.parametrize("bins", [40.0, 40.37, 40.5, 611.25])
def test_known_tone_reads_its_level_between_bins(bins):
    frequency = bins * RESOLUTION
    found, level = spectrum.largest_tone(tone(0.02, frequency), RATE, 100e3)
    # 0.02 rad peak puts each sideband at 0.01 of the carrier, -40 dBc
    assert level == pytest.approx(-40.0, abs=0.1)
    assert found == pytest.approx(frequency, abs=RESOLUTION / 2)


def test_doubled_tone_reads_six_decibels_higher():
    _, single = spectrum.largest_tone(tone(0.01, 1e6), RATE, 100e3)
    _, double = spectrum.largest_tone(tone(0.02, 1e6), RATE, 100e3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_larger_tone_wins_in_either_order():
    first = tone(0.02, 300e3) + tone(0.005, 2e6, phase=1.0)
    second = tone(0.005, 300e3) + tone(0.02, 2e6, phase=1.0)
    assert spectrum.largest_tone(first, RATE, 100e3)[0] == pytest.approx(300e3, abs=RESOLUTION)
    assert spectrum.largest_tone(second, RATE, 100e3)[0] == pytest.approx(2e6, abs=RESOLUTION)


def test_tones_below_the_band_and_a_drift_are_left_out():
    drift = 0.5 * numpy.arange(POINTS) / POINTS
    phase = tone(0.1, 30e3) + tone(0.002, 500e3) + drift
    found, level = spectrum.largest_tone(phase, RATE, 100e3)
    assert found == pytest.approx(500e3, abs=RESOLUTION)
    assert level == pytest.approx(20 * math.log10(0.001), abs=0.3)


def test_weak_tone_stands_over_white_noise():
    noise = numpy.random.default_rng(7).normal(0, 1e-3, POINTS)
    found, level = spectrum.largest_tone(tone(0.01, 4.2e6) + noise, RATE, 100e3)
    assert found == pytest.approx(4.2e6, abs=RESOLUTION)
    assert level == pytest.approx(-46.0, abs=0.3)


@pytest.mark.parametrize("phase", [numpy.full(POINTS, math.nan), numpy.zeros(100), numpy.zeros((2, POINTS))])
def test_garbled_phase_fails(phase):
    with pytest.raises(SpectrumError):
        spectrum.largest_tone(phase, RATE, 100e3)


def test_a_band_the_record_cannot_resolve_fails():
    with pytest.raises(SpectrumError):
        spectrum.largest_tone(tone(0.01, 1e6, points=1024), RATE, 100e3)
    with pytest.raises(SpectrumError):
        spectrum.largest_tone(tone(0.01, 1e6), RATE, 1e6, 70e6)


# modulator

def test_modulator_averages_to_its_fraction_within_its_range():
    nfrac = 5 * (1 << 20) + 12345
    offsets = spectrum.mash111(nfrac, 1 << 14)
    assert offsets.min() >= -3 and offsets.max() <= 4
    assert numpy.mean(offsets[16:]) == pytest.approx(nfrac / 2**24, abs=2e-3)
    assert len(set(offsets.tolist())) >= 5


def test_modulator_holds_an_integer_channel_without_dither():
    assert numpy.all(spectrum.mash111(0, 4096, dither=False) == 0)
    assert numpy.any(spectrum.mash111(0, 4096, dither=True) != 0)


@pytest.mark.parametrize("nfrac", [-1, 1 << 24, 0.5, True])
def test_modulator_rejects_a_fraction_outside_its_word(nfrac):
    with pytest.raises(SpectrumError):
        spectrum.mash111(nfrac, 100)


# oscillator phase

def test_late_divider_edge_is_a_lagging_oscillator():
    ratios = numpy.full(1000, 24.0)
    errors = numpy.full(1000, 10e-12)
    phase = spectrum.oscillator_phase(ratios, errors, 24.0, RATE)
    # 10 ps late at 3 GHz is 0.03 cycle behind
    assert phase == pytest.approx(numpy.full(1000, -2 * math.pi * 0.03), rel=1e-9)


def test_phase_follows_the_ratio_sequence():
    ratios = numpy.array([24.0, 25.0, 23.0, 24.0])
    phase = spectrum.oscillator_phase(ratios, numpy.zeros(4), 24.0, RATE)
    assert phase / (2 * math.pi) == pytest.approx([0.0, 1.0, 0.0, 0.0])


def test_phase_fails_on_unequal_or_garbled_inputs():
    with pytest.raises(SpectrumError):
        spectrum.oscillator_phase(numpy.full(10, 24.0), numpy.zeros(9), 24.0, RATE)
    with pytest.raises(SpectrumError):
        spectrum.oscillator_phase(numpy.array([24.0, math.inf]), numpy.zeros(2), 24.0, RATE)
    with pytest.raises(SpectrumError):
        spectrum.oscillator_phase(numpy.full(10, 24.0), numpy.zeros(10), 24.0, -RATE)


# worst channel

def spur(frequency, level):
    return spurs.Spur(Channel.at(frequency), 1, 8, 200e3, level)


def test_worst_spur_in_either_order():
    low, high = spur(2.93e9, -61.0), spur(3.0e9, -48.5)
    assert spurs.worst([low, high]) is high
    assert spurs.worst([high, low]) is high


def test_worst_spur_fails_on_missing_or_garbled_levels():
    with pytest.raises(SpectrumError):
        spurs.worst([])
    with pytest.raises(SpectrumError):
        spurs.worst([spur(2.93e9, -61.0), spur(3.0e9, math.nan)])


# sampled model

def mismatched_case(mismatch, common_gain=0.0):
    import json
    from pathlib import Path

    import loop_parameters
    from model import pump

    parameters = loop_parameters.read(Path(__file__).resolve().parent / "cases" / "model_parameters.json")
    parameters = json.loads(json.dumps(parameters))
    up, down = 337.5e-6 * (1 + mismatch / 2), 337.5e-6 * (1 - mismatch / 2)
    parameters["pump"]["up_a"] = [up] * 16
    parameters["pump"]["down_a"] = [down] * 16
    curve = pump.measured(up, down)
    parameters["pump"]["curve_errors_s"] = list(curve.errors)
    parameters["pump"]["curve_charges_c"] = list(curve.charges)
    parameters["pump"]["curve_common_charges_c"] = [337.5e-6 * abs(error) for error in curve.errors]
    for band in parameters["bands"]:
        band["common_mode_gains_hz_per_v"] = [common_gain] * len(band["controls_v"])
    return parameters


def case_spur(monkeypatch, mismatch, common_gain=0.0):
    import model_bench

    monkeypatch.setattr(model_bench, "pump_code", lambda count, channel, table: 8)
    # 23.5 + 2^-7 sits 11 MHz from the case's band 1 centre
    channel = Channel(23, (1 << 23) + (1 << 17))
    parameters = mismatched_case(mismatch, common_gain)
    outcome = model_bench.outcomes(parameters, channel, 55, 0)[0]
    return spurs.channel_spur(parameters, outcome, cycles=4096, settle=512, lowest=300e3)


def test_fractional_spur_grows_with_the_pump_mismatch(monkeypatch):
    none, half, full = (case_spur(monkeypatch, mismatch) for mismatch in (0.0, 0.05, 0.1))
    assert full[0] == pytest.approx(half[0], abs=2 * RATE / 4096)
    assert full[1] - half[1] == pytest.approx(6.0, abs=1.0)
    assert none[1] < half[1] - 6


def test_fractional_spur_grows_with_the_common_mode_gain(monkeypatch):
    # the common-mode charge follows the pulse width, so its ripple moves the oscillator by the common-mode gain
    half, full, other = (case_spur(monkeypatch, 0.0, gain) for gain in (-3e6, -6e6, 6e6))
    assert full[1] - half[1] == pytest.approx(6.0, abs=1.0)
    assert other[1] == pytest.approx(full[1], abs=1.0)


# the spurs bench's lighter figures through the model's constructor

def light_parameters(gains=(-4e6, -8e6, -36e6)):
    import json
    from pathlib import Path

    data = json.loads((Path(__file__).resolve().parent / "cases" / "model_parameters.json").read_text())
    controls = (-0.8, 0.0, 0.8)
    bands = [{"band": band, "controls_v": list(controls), "frequencies_hz": [2.85e9 + 0.1e9 * band + 125e6 * c for c in controls],
              "common_mode_gains_hz_per_v": list(gains)} for band in range(4)]
    return {"reference_hz": data["reference_hz"], "bands": bands, "divider_delay_s": data["divider_delay_s"],
            "pump": data["pump"], "filter": data["filter"]}


def test_light_loop_takes_the_bands_common_mode_gain_and_the_scaled_curve():
    from model import parameters as constructor

    parameters = spurs.checked(light_parameters())
    # 3000 MHz sits at +0.4 V on the straight band 1
    loop, control, gain = spurs.light_loop(parameters, Channel.at(3.0e9), 1, 5)
    assert control == pytest.approx(0.4, abs=1e-6) and gain == pytest.approx(125e6, rel=1e-3)
    assert loop.common_gain == pytest.approx(-22e6, rel=1e-3)
    assert loop.limits is None
    settings = constructor.pump_at(parameters["pump"], 5)
    assert loop.charge == settings.charge and loop.common_curve == settings.common
    assert loop.pump_current == pytest.approx(settings.current) and settings.current < parameters["pump"]["up_a"][8]


@pytest.mark.parametrize("gains", [(1e6, math.nan, 2e6), (1e6, 2e6), (1e6, 2e6, 3e6, 4e6, 5e6)])
def test_garbled_common_gains_fail(gains):
    with pytest.raises(ValueError):
        spurs.checked(light_parameters(gains))


def test_missing_curve_fails():
    parameters = light_parameters()
    del parameters["pump"]["curve_common_charges_c"]
    with pytest.raises(ValueError):
        spurs.checked(parameters)
