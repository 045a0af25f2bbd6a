import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_curve  # noqa: E402

GAIN = 330e-6
FINE = [k * 16e-12 for k in range(-6, 7)]
LAGS = sorted(set(FINE) | {-1e-9, -700e-12, -400e-12, -200e-12, 200e-12, 400e-12, 700e-12, 1e-9})


def points(charge, offset=0.0, lags=LAGS):
    """lag to (error, charge, common-mode charge), the error offset from the lag as the detector's paths leave it."""
    return {lag: (lag + offset, charge(lag + offset), 0.0) for lag in lags}


def steeper_near_zero(error, zero=0.0, ratio=1.1, span=100e-12):
    inside = max(-span, min(span, error - zero))
    return GAIN * (ratio * inside + (error - zero - inside))


def test_straight_curve_has_no_bend():
    zero, near, wide = pump_curve.bend(points(lambda error: GAIN * (error - 10e-12), offset=56e-12))
    assert zero == pytest.approx(10e-12, abs=1e-15)
    assert near == pytest.approx(GAIN, rel=1e-9)
    assert wide == pytest.approx(GAIN, rel=1e-9)


def test_steeper_zero_reads_its_gain_and_the_chord():
    zero, near, wide = pump_curve.bend(points(steeper_near_zero))
    assert near == pytest.approx(1.1 * GAIN, rel=1e-9)
    # the chord between the +-1 ns points holds the 100 ps either side at 1.1 times
    assert wide == pytest.approx(GAIN * (1.1 * 100 + 900) / 1000, rel=1e-9)
    assert near / wide - 1 == pytest.approx(1.1 / 1.01 - 1, rel=1e-6)


def test_flatter_zero_bends_the_other_way():
    _, near, wide = pump_curve.bend(points(lambda error: steeper_near_zero(error, ratio=0.5)))
    assert near == pytest.approx(0.5 * GAIN, rel=1e-9)
    assert near / wide - 1 < -0.4


def test_zero_off_centre_is_found():
    zero, near, _ = pump_curve.bend(points(lambda error: steeper_near_zero(error, zero=-20e-12)))
    assert zero == pytest.approx(-20e-12, abs=1e-15)
    assert near == pytest.approx(1.1 * GAIN, rel=1e-9)


def test_a_curve_that_falls_with_the_lag_fails():
    with pytest.raises(pump_curve.CurveError, match="rise"):
        pump_curve.bend(points(lambda error: -GAIN * error))


def test_a_missing_far_point_fails():
    with pytest.raises(pump_curve.CurveError, match="no point"):
        pump_curve.bend(points(lambda error: GAIN * error, lags=[lag for lag in LAGS if lag != 1e-9]))


def test_too_few_points_near_the_zero_fail():
    with pytest.raises(pump_curve.CurveError, match="within 50 ps"):
        pump_curve.bend(points(lambda error: GAIN * error, lags=[-1e-9, -32e-12, 0.0, 32e-12, 1e-9]))


def test_a_curve_that_never_crosses_zero_fails():
    with pytest.raises(pump_curve.CurveError, match="cross"):
        pump_curve.bend(points(lambda error: GAIN * (error + 2e-9)))


def test_a_point_that_is_not_a_number_fails():
    garbled = points(lambda error: GAIN * error)
    garbled[0.0] = (0.0, math.nan, 0.0)
    with pytest.raises(pump_curve.CurveError, match="not a number"):
        pump_curve.bend(garbled)


def test_fine_lags_sit_about_the_chord_zero_in_lag():
    far = points(lambda error: GAIN * (error - 10e-12), offset=56e-12, lags=[-1e-9, 1e-9])
    lags = pump_curve.fine_lags(far)
    # the zero at +10 ps of error is at -46 ps of lag
    assert lags[3] == pytest.approx(-46e-12, abs=1e-15)
    assert [round((b - a) * 1e12) for a, b in zip(lags, lags[1:])] == [16] * 6


def test_fine_lags_of_falling_far_points_fail():
    with pytest.raises(pump_curve.CurveError, match="far points"):
        pump_curve.fine_lags(points(lambda error: -GAIN * error, lags=[-1e-9, 1e-9]))
