import copy
from pathlib import Path

import pytest

import drift
from channels import Channel
from drift import DriftError, Oscillator

CASES = Path(__file__).resolve().parent / "cases"
HALF_STEP = 55
REACH = 92
TABLE = 0x002FF017


def fits():
    """Linear bands of 110 MHz/V centred 2850 + 105 b MHz at -40 C, all 60 MHz lower at 125 C."""
    return drift.read_fit(CASES / "drift_fit_cold.json"), drift.read_fit(CASES / "drift_fit_hot.json")


def shifted(fit, shift, band=None, slope=None):
    result = copy.deepcopy(fit)
    for item in result["bands"]:
        if band is None or item["band"] == band:
            centre = item["frequencies_hz"][2]
            gain = slope if slope is not None else (item["frequencies_hz"][-1] - item["frequencies_hz"][0]) / 1.6
            item["frequencies_hz"] = [centre + shift + gain * control for control in item["controls_v"]]
    return result


def routes(cold, hot, frequency):
    oscillator = Oscillator(cold, hot)
    channel = Channel.at(frequency)
    settings = drift.search(oscillator, channel, -40.0, HALF_STEP, REACH, TABLE)
    assert settings and not any(setting.failure for setting in settings)
    return oscillator, [route for setting in settings for route in drift.follow(oscillator, channel, setting, HALF_STEP, REACH, TABLE)]


# oscillator between the fits

def test_oscillator_interpolates_linearly_in_temperature():
    oscillator = Oscillator(*fits())
    assert oscillator.frequencies(1, -40.0)[2] == pytest.approx(2955e6)
    assert oscillator.frequencies(1, 125.0)[2] == pytest.approx(2895e6)
    assert oscillator.frequencies(1, 42.5)[2] == pytest.approx(2925e6)
    assert oscillator.ends(1, -40.0) == pytest.approx((2867e6, 3043e6))
    with pytest.raises(DriftError):
        oscillator.frequencies(1, 126.0)


def test_settled_control_and_margin_at_a_known_point():
    oscillator = Oscillator(*fits())
    assert oscillator.control(1, -40.0, 2977e6) == pytest.approx(0.2, abs=1e-6)
    left, end = oscillator.margin(1, -40.0, 2977e6)
    assert left == pytest.approx(0.6, abs=1e-6) and end == 0.8
    left, end = oscillator.margin(1, -40.0, 2933e6)
    assert left == pytest.approx(0.6, abs=1e-6) and end == -0.8
    assert oscillator.margin(1, -40.0, 3050e6) is None


def test_off_centre_common_mode_narrows_the_span_at_the_line_limit():
    oscillator = Oscillator(*fits(), common=0.95)
    # the line above the common mode reaches 1.3 V at 0.7 V of control either way
    assert oscillator.limits == pytest.approx((-0.7, 0.7))
    assert oscillator.ends(1, -40.0) == pytest.approx((2955e6 - 0.7 * 110e6, 2955e6 + 0.7 * 110e6), rel=1e-6)
    with pytest.raises(DriftError):
        Oscillator(*fits(), common=1.4)


# ramps

def test_band_that_falls_past_its_top_loses_lock_on_the_way_up_and_relocks_above():
    # band 1's top falls from 3043 MHz by 60 MHz over 165 C: it reaches 2990 MHz at 105.75 C
    oscillator, found = routes(*fits(), 2990e6)
    for route in found:
        assert route.calibration.band == 1
        first = route.segments[0]
        assert first.direction == "up" and first.lost_at == pytest.approx(105.75, abs=0.02)
        assert first.relock.band == 2 and not first.relock.failure
        assert oscillator.control(2, first.lost_at, 2990e6) == pytest.approx((2990 - 3007) / 110, abs=2e-3)
        assert route.slips == 1 and not route.failure
        assert [segment.lost_at for segment in route.segments[1:]] == [None, None]


def test_band_that_rises_past_its_bottom_loses_lock_on_the_way_up_and_relocks_below():
    cold, _ = fits()
    oscillator, found = routes(cold, shifted(fits()[1], 120e6), 2920e6)
    for route in found:
        first = route.segments[0]
        assert route.calibration.band == 1
        assert first.lost_at == pytest.approx(105.75, abs=0.02)
        assert first.relock.band == 0
        assert oscillator.control(0, first.lost_at, 2920e6) == pytest.approx((2920 - 2903) / 110, abs=2e-3)


def test_loss_on_the_way_down_after_a_relock_is_found():
    # band 2 at 60 MHz/V spans 3012 to 3108 MHz at -40 C, so after the relock at 105.75 C it
    # loses 2990 MHz again at 20.5 C on the way down, where the search can end in band 2 or 1
    cold, hot = fits()
    cold, hot = shifted(cold, 0.0, band=2, slope=60e6), shifted(hot, 0.0, band=2, slope=60e6)
    _, found = routes(cold, hot, 2990e6)
    for route in found:
        down = [segment for segment in route.segments if segment.direction == "down"]
        assert down[0].band == 2 and down[0].lost_at == pytest.approx(20.5, abs=0.02)
        assert route.slips == 2
    assert {route.segments[2].relock.band for route in found} == {1, 2}
    assert all("does not reach" in route.failure for route in found if route.segments[2].relock.band == 2)
    assert all(not route.failure and route.segments[3].lost_at is None for route in found if route.segments[2].relock.band == 1)


def test_least_margin_is_taken_where_it_is_least_in_either_order():
    cold, hot = fits()
    hot = shifted(cold, -25e6)
    hot["corner"], hot["temperature_c"] = "tt_hot", 125.0
    # 2935 MHz: -0.182 V at -40 C, +0.045 V at 125 C, least at the cold end
    _, found = routes(cold, hot, 2935e6)
    up = found[0].segments[0]
    assert up.lost_at is None and up.least == pytest.approx(0.8 - 20 / 110, abs=2e-3) and up.least_at == -40.0 and up.least_end == -0.8
    # 2975 MHz: +0.182 V at -40 C, +0.409 V at 125 C, least at the hot end
    _, found = routes(cold, hot, 2975e6)
    up = found[0].segments[0]
    assert up.least == pytest.approx(0.8 - 45 / 110, abs=2e-3) and up.least_at == 125.0 and up.least_end == 0.8


def test_edge_channels_pick_the_nearest_in_either_order():
    oscillator = Oscillator(*fits())
    calibrations = drift.calibrate(oscillator, [Channel.at(f) for f in (2990e6, 3005e6, 2920e6, 2905e6)], HALF_STEP, REACH, TABLE)
    for ordered in (calibrations, calibrations[::-1]):
        chosen = drift.edge_channels(oscillator, ordered)
        channel, setting, distance = chosen[(1, "high")]
        assert setting.band == 1 and channel.frequency == pytest.approx(3005e6, abs=10) and distance == pytest.approx(38e6, abs=10)
        channel, setting, distance = chosen[(1, "low")]
        assert channel.frequency == pytest.approx(2905e6, abs=10) and distance == pytest.approx(38e6, abs=10)


# broken fits

@pytest.mark.parametrize("name", ["drift_fit_truncated.json", "drift_fit_nan.json", "drift_fit_missing_band.json", "drift_fit_absent.json"])
def test_garbled_or_missing_fit_fails(name):
    with pytest.raises(DriftError):
        drift.read_fit(CASES / name)


def test_fit_that_falls_with_the_control_fails():
    cold, _ = fits()
    cold["bands"][1]["frequencies_hz"][3] = cold["bands"][1]["frequencies_hz"][1]
    with pytest.raises(DriftError):
        drift.checked_fit(cold)


def test_fits_in_the_wrong_order_fail():
    cold, hot = fits()
    with pytest.raises(DriftError):
        Oscillator(hot, cold)


def test_ramp_of_garbled_fit_fails():
    with pytest.raises(DriftError):
        drift.main(["ramp", str(CASES / "drift_fit_nan.json"), str(CASES / "drift_fit_hot.json")])


def test_ramp_of_known_fits_reports_the_loss(capsys):
    status = drift.ramp(CASES / "drift_fit_cold.json", CASES / "drift_fit_hot.json", step=1e6)
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line and line.split(" = ")[0].isidentifier())
    assert int(figures["outcomes_slipped"]) > 0
    assert -40 < float(figures["first_loss_c"]) < 125
    assert status == (1 if int(figures["outcomes_unlocked"]) else 0)
    assert "survey: 151 channels" in printed


def test_straight_line_miss_against_a_middle_fit():
    cold, hot = fits()
    middle = shifted(cold, -30e6)
    middle["corner"], middle["temperature_c"] = "tt_room", 42.5
    middle["bands"][2]["frequencies_hz"][4] += 2e6
    misses = drift.straight_line_miss(Oscillator(cold, hot), middle)
    assert misses == pytest.approx([0.0, 0.0, 2e6, 0.0], abs=1.0)
    middle["temperature_c"] = 130.0
    with pytest.raises(DriftError):
        drift.straight_line_miss(Oscillator(cold, hot), middle)


def test_unknown_step_fails():
    with pytest.raises(DriftError):
        drift.main(["sweep"])

