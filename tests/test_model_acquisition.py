import json
from pathlib import Path

import numpy
import pytest

from model import acquisition, parameters, pump

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters_default.json"
# the pump's gain 1.6 times the held current within 50 ps of +4 ps and 1.05 times beyond
HELD = 337.5e-6
ERRORS = (-700e-12, -46e-12, 4e-12, 54e-12, 700e-12)
CHARGES = (-1.6 * HELD * 50e-12 - 1.05 * HELD * 654e-12, -1.6 * HELD * 50e-12, 0.0, 1.6 * HELD * 50e-12,
           1.6 * HELD * 50e-12 + 1.05 * HELD * 646e-12)
COMMONS = (230e-15, 20e-15, 0.0, 22e-15, 240e-15)


def values(feedback_free=False):
    data = json.loads(CASE.read_text())
    data["pump"].update(curve_code=8, curve_errors_s=list(ERRORS), curve_charges_c=list(CHARGES),
                        curve_common_charges_c=list(COMMONS))
    for band in data["bands"]:
        band["common_mode_gains_hz_per_v"] = [-4e6, -8e6, -12e6, -20e6, -36e6]
    return parameters.acquisition(data)


def pulse(model, error, code=8, fast=False, after=2e-9):
    """One detector pair error apart from rest, run on to after past the later edge."""
    model.set_controls(1, code, fast, False, True, False, True, 24)
    first, second = (model.reference_edge, model.divider_edge) if error >= 0 else (model.divider_edge, model.reference_edge)
    first()
    model.advance(abs(error))
    second()
    model.advance(abs(error) + after)
    return model


def differential_charge(model):
    network = model.parameters.filter_fast if model.fast_lock else model.parameters.filter
    return float(network.capacitances() @ model.voltages)


@pytest.mark.parametrize("error", [30e-12, -30e-12, 200e-12, -500e-12])
@pytest.mark.parametrize("code, fast", [(8, False), (3, False), (8, True)])
def test_a_detector_pair_delivers_the_curves_charge_scaled_to_the_code(error, code, fast):
    model = pulse(acquisition.Acquisition(values()), error, code, fast)
    settings = model.pump()
    held = parameters.pump_at(model.parameters.pump, 8)
    scale = settings.current / held.current
    assert scale == pytest.approx((4.0 if fast else 1.0) * (19 + code) / 27)
    expected = scale * pump.Curve(ERRORS, CHARGES)(error)
    assert differential_charge(model) == pytest.approx(expected, rel=1e-6)
    # the held current alone would miss the bend by far more than the tolerance
    assert abs(settings.current * error - expected) > 1e-3 * abs(expected)


def test_a_detector_pair_sinks_the_lock_charge_and_the_common_mode_curve(monkeypatch):
    # without the feedback's conductance the lines keep what the pump sinks, less what the hold current returns
    monkeypatch.setattr(acquisition, "COMMON_FEEDBACK", 1e-15)
    error, after = 120e-12, 1e-9
    model = pulse(acquisition.Acquisition(values()), error, after=after)
    network = model.parameters.filter
    settings = model.pump()
    line = (network.c2 + network.line) * model.common[0] + network.c3 * model.common[1]
    spent = error + after
    expected = settings.lock_charge * model.parameters.reference / 2 * spent - (settings.lock_charge + settings.common(error)) / 2
    assert line == pytest.approx(expected, rel=1e-6)
    assert settings.common(error) == pytest.approx(pump.Curve(ERRORS, COMMONS)(error))


def test_frequency_takes_the_bands_common_mode_gain_at_the_control():
    model = acquisition.Acquisition(values())
    model.set_controls(1, 8, False, False, True, False, True, 24)
    model.voltages[:] = 0.4
    model.common[:] = (0.0, -0.05)
    band = model.parameters.bands[1]
    assert model.frequency() == pytest.approx(band.frequency(0.4) + (-20e6) * (-0.05))
    model.voltages[:] = 0.6
    assert model.frequency() == pytest.approx(band.frequency(0.6) + (-28e6) * (-0.05))


def test_preset_holds_the_common_mode_at_its_lock_value():
    model = pulse(acquisition.Acquisition(values()), 300e-12)
    assert numpy.any(model.common != 0)
    model.set_controls(1, 8, False, True, True, False, True, 24)
    model.advance(model.time + 50e-9)
    assert numpy.all(model.common == 0) and numpy.all(model.voltages == 0)
