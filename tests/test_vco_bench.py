import math
from pathlib import Path

import numpy
import pytest

from spice import SimulationError, table
from vco_measure import (MeasureError, amplitude, common_mode_gain, frequency, peak_to_peak, pushing, rising_crossings,
                         step_capacitance, tuning_figures)

CASES = Path(__file__).resolve().parent / "cases"


def sine(hertz, amplitude=0.3, offset=0.0, stop=12e-9, steps=50, phase=0.7):
    time = numpy.arange(0.0, stop, 1 / (hertz * steps))
    return time, offset + amplitude * numpy.sin(2 * math.pi * hertz * time + phase)


def line(low, high, controls=(-0.8, -0.4, 0.0, 0.4, 0.8)):
    return [(control, low + (high - low) * (control + 0.8) / 1.6) for control in controls]


def test_frequency_of_known_sine():
    time, value = sine(3.0e9)
    assert frequency(time, value, start=6e-9) == pytest.approx(3.0e9, rel=2e-4)
    time, value = sine(1.5e9)
    assert frequency(time, value, start=6e-9) == pytest.approx(1.5e9, rel=2e-4)


def test_rising_crossings_take_rising_edges_only():
    time, value = sine(1e9, phase=0.0, stop=3.5e-9, steps=1000)
    assert rising_crossings(time, value) == pytest.approx([1e-9, 2e-9, 3e-9], abs=2e-13)
    assert rising_crossings(time, -value) == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=2e-13)


def test_peak_to_peak_of_known_sine():
    time, value = sine(3.0e9, amplitude=0.25, offset=1.1)
    assert peak_to_peak(time, value - 1.1, start=6e-9) == pytest.approx(0.5, rel=5e-3)


def test_tuning_figures_known_bands():
    curves = {0: line(2700e6, 2880e6), 1: line(2800e6, 2990e6), 2: line(2900e6, 3110e6), 3: line(3000e6, 3240e6)}
    figures = tuning_figures(curves)
    assert figures["fmin_mhz"] == pytest.approx(2700)
    assert figures["fmax_mhz"] == pytest.approx(3240)
    assert figures["overlap_mhz"] == pytest.approx(80)
    assert figures["overlap_pct"] == pytest.approx(100 * 80 / 180)
    assert figures["kvco_band0_mhz_per_v"] == pytest.approx(112.5)
    assert figures["kvco_spread_pct"] == pytest.approx(0, abs=1e-9)


def test_kvco_spread_of_a_bent_curve():
    points = [(-0.8, 2700e6), (-0.4, 2730e6), (0.0, 2780e6), (0.4, 2830e6), (0.8, 2860e6)]
    curves = {0: points, 1: line(2780e6, 2950e6)}
    figures = tuning_figures(curves)
    assert figures["kvco_band0_mhz_per_v"] == pytest.approx(100)
    assert figures["kvco_spread_band0_pct"] == pytest.approx(25)


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_least_overlap_in_both_orders(order):
    small = {0: line(2700e6, 2880e6), 1: line(2860e6, 3040e6), 2: line(2900e6, 3100e6)}
    large = {0: line(2700e6, 2880e6), 1: line(2740e6, 2920e6), 2: line(2900e6, 3100e6)}
    curves = small if order == "narrow first" else large
    figures = tuning_figures(curves)
    assert figures["overlap_mhz"] == pytest.approx(20)
    assert figures["overlap_pct"] == pytest.approx(100 * 20 / 180)


@pytest.mark.parametrize("pairs, worst", [
    ([(0.2, 3000e6, 3001e6), (0.2, 3000e6, 2996e6)], -20.0),
    ([(0.2, 3000e6, 2996e6), (0.2, 3000e6, 3001e6)], -20.0),
    ([(0.2, 3000e6, 3003e6), (0.2, 3000e6, 2999e6)], 15.0),
])
def test_common_mode_gain_worst_with_sign(pairs, worst):
    assert common_mode_gain(pairs) == pytest.approx(worst)


def test_swapped_control_sign_fails():
    falling = [(control, value) for control, value in zip([0.8, 0.4, 0.0, -0.4, -0.8], [v for _, v in line(2700e6, 2880e6)])]
    with pytest.raises(MeasureError, match="does not rise"):
        tuning_figures({0: falling, 1: line(2800e6, 2990e6)})


def test_bands_out_of_order_fail():
    with pytest.raises(MeasureError, match="does not start above"):
        tuning_figures({0: line(2800e6, 2990e6), 1: line(2700e6, 2880e6)})


@pytest.mark.parametrize("curves", [
    {},
    {0: line(2700e6, 2880e6)},
    {0: line(2700e6, 2880e6), 2: line(2800e6, 2990e6)},
    {0: line(2700e6, 2880e6)[:2], 1: line(2800e6, 2990e6)},
    {0: [(c, math.nan) for c, _ in line(2700e6, 2880e6)], 1: line(2800e6, 2990e6)},
])
def test_missing_bands_or_points_fail(curves):
    with pytest.raises(MeasureError):
        tuning_figures(curves)


def test_missing_common_mode_points_fail():
    with pytest.raises(MeasureError):
        common_mode_gain([])
    with pytest.raises(MeasureError):
        common_mode_gain([(0.2, 3000e6, math.nan)])


def test_dead_oscillator_fails():
    time = numpy.arange(0.0, 12e-9, 6e-12)
    with pytest.raises(MeasureError, match="crossings"):
        frequency(time, numpy.full(time.size, 1e-3), start=6e-9)
    with pytest.raises(MeasureError, match="crossings"):
        peak_to_peak(time, numpy.full(time.size, 1e-3), start=6e-9)


def test_unsettled_waveform_fails():
    time, value = sine(3.0e9)
    value = numpy.where(time < 9e-9, value, numpy.sin(2 * math.pi * 1.0e9 * time))
    with pytest.raises(MeasureError, match="not a settled"):
        frequency(time, value, start=6e-9)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-12, 2e-12], [0.1, -0.1]),
    ([0.0, 1e-12, 1e-12, 2e-12], [0.1, -0.1, 0.1, -0.1]),
    ([0.0, 1e-12, 2e-12, 3e-12], [0.1, math.nan, 0.1, -0.1]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        frequency(time, value)


def test_truncated_wave_file_fails():
    with pytest.raises((SimulationError, ValueError)):
        table(CASES / "vco_truncated_wave.dat", 2)
    with pytest.raises(SimulationError):
        table(CASES / "vco_missing_wave.dat", 2)


def test_amplitude_a_side_of_known_pair():
    time, value = sine(3.0e9, amplitude=0.25)
    assert amplitude(time, 2 * value, start=6e-9) == pytest.approx(0.25, rel=5e-3)
    time, value = sine(3.0e9, amplitude=0.125)
    assert amplitude(time, 2 * value, start=6e-9) == pytest.approx(0.125, rel=5e-3)


def charging(capacitance, step, at=10e-9, stop=16e-9, ripple=0.4e-3, tau=0.2e-9):
    """Pin current of a capacitance charged through a resistance by a step, with ripple at twice 3 GHz."""
    time = numpy.arange(0.0, stop, 1e-12)
    current = ripple * numpy.sin(2 * math.pi * 6e9 * time + 0.3)
    after = time >= at
    current[after] += capacitance * step / tau * numpy.exp(-(time[after] - at) / tau)
    return time, current


@pytest.mark.parametrize("capacitance", [2.8e-12, 5.6e-12])
@pytest.mark.parametrize("step", [0.0125, -0.0125])
def test_step_capacitance_known_answer(capacitance, step):
    time, current = charging(capacitance, step)
    assert step_capacitance(time, current, 5e-9, 10e-9, step) == pytest.approx(capacitance, rel=0.02)


def test_step_capacitance_sign_follows_the_step():
    time, current = charging(2.8e-12, 0.0125)
    assert step_capacitance(time, current, 5e-9, 10e-9, -0.0125) == pytest.approx(-2.8e-12, rel=0.02)


def test_step_capacitance_ignores_steady_leakage():
    time, current = charging(2.8e-12, 0.0125)
    assert step_capacitance(time, current + 2e-6, 5e-9, 10e-9, 0.0125) == pytest.approx(2.8e-12, rel=0.02)


@pytest.mark.parametrize("time, current, start, at, step", [
    ([], [], 5e-9, 10e-9, 0.01),
    (numpy.arange(0, 16e-9, 1e-12), numpy.full(16000, math.nan), 5e-9, 10e-9, 0.01),
    (numpy.arange(0, 16e-9, 1e-12), numpy.zeros(16000), 5e-9, 20e-9, 0.01),
    (numpy.arange(0, 16e-9, 1e-12), numpy.zeros(16000), 5e-9, 10e-9, 0.0),
    (numpy.arange(0, 16e-9, 1e-12), numpy.zeros(15999), 5e-9, 10e-9, 0.01),
])
def test_step_capacitance_refuses_garbled_input(time, current, start, at, step):
    with pytest.raises(MeasureError):
        step_capacitance(time, current, start, at, step)


@pytest.mark.parametrize("points", [
    [(1.71, 3000.0e6), (1.89, 3000.9e6)],
    [(1.89, 3000.9e6), (1.71, 3000.0e6)],
])
def test_pushing_known_answer_in_both_orders(points):
    assert pushing(points) == pytest.approx(5.0)


def test_pushing_sign():
    assert pushing([(1.71, 3000.9e6), (1.89, 3000.0e6)]) == pytest.approx(-5.0)


@pytest.mark.parametrize("points", [[], [(1.8, 3e9)], [(1.8, 3e9), (1.8, 3.1e9)], [(1.71, 3e9), (1.89, math.nan)]])
def test_pushing_refuses_missing_points(points):
    with pytest.raises(MeasureError):
        pushing(points)


def test_band_to_band_kvco_ratio():
    curves = {0: line(2700e6, 2860e6), 1: line(2800e6, 3040e6)}
    assert tuning_figures(curves)["kvco_band_ratio"] == pytest.approx(1.5)


def test_bench_refuses_a_netlist_without_the_regulator(monkeypatch, tmp_path):
    import vco_deck

    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_NETLIST": str(CASES / "vco_netlist_without_ldo.spice")}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError, match="no ldo"):
        vco_deck.references(1.8)


def test_middle_centre_comes_from_its_control_step_run(monkeypatch, capsys):
    import vco

    simulated = []

    def hertz(band, differential, common=0.9, supply=1.8):
        return 2700e6 + 100e6 * band + 120e6 * differential + 10e6 * (common - 0.9) + 5e6 * (supply - 1.8)

    def tank_frequency(name, band, differential, common=0.9, supply=None, stop=None):
        simulated.append(name)
        return hertz(band, differential, common, 1.8 if supply is None else supply)

    def end_point(name, band, differential, step=False):
        simulated.append(name)
        # the step run reads 0.3 MHz high, so that its frequency can be told from the curve's
        shift = 0.3e6 if name.endswith("_step") else 0.0
        result = {"frequency": hertz(band, differential) + shift, "tank": 0.35, "divider": 0.31, "oxide": 1.0}
        if step:
            result.update(capacitance_p=2.4e-12, capacitance_n=2.5e-12)
        return result

    monkeypatch.setattr(vco, "tank_frequency", tank_frequency)
    monkeypatch.setattr(vco, "end_point", end_point)
    vco.main()
    out = capsys.readouterr().out
    assert f"band 2 control +0.0 V: {(hertz(2, 0.0) + 0.3e6) / 1e6:.1f} MHz" in out
    assert "band2_+0.0" not in simulated and "band2_+0.0_step" in simulated
    assert len(simulated) == len(set(simulated)) == 4 * 5 + 4 + 2
