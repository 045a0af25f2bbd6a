import dataclasses
import json
import math
from pathlib import Path

import numpy
import pytest

from model import code as rule
from model import window
from model.loop import acquisition, settling_time

CONTROLS = numpy.array(window.CONTROLS)
CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters_model.json"


@pytest.fixture(scope="module")
def corners():
    return window.first_corners()


@pytest.fixture(scope="module")
def windows(corners):
    network = window.drawn_filter()
    return [window.gain_window(corner, network) for corner in corners]


def test_window_edges_are_where_a_row_binds(corners, windows):
    network = window.drawn_filter()
    low, high = windows[0]
    band, _ = window.figures(corners[0], low, network)
    assert band == pytest.approx(1.6e6, rel=1e-3)
    band, margin = window.figures(corners[0], high, network)
    assert band == pytest.approx(2.4e6, rel=1e-3) or margin == pytest.approx(62.0, abs=0.01)
    assert not window.passes(corners[0], 0.99 * low, network)
    assert not window.passes(corners[0], 1.01 * high, network)


def test_window_is_wider_than_the_spread_it_must_hold(windows):
    for low, high in windows:
        assert high / low > 1.35


def test_reset_table_keeps_every_channel_inside_its_window(corners, windows):
    points = window.channel_points(corners)
    table = rule.Table.from_value(rule.ICP_TABLE_RESET)
    slack = window.slack(points, table, windows)
    assert numpy.all(slack > 0.09)
    assert set(numpy.unique(points.corner)) == {0, 1, 2}
    assert numpy.any(points.e < 0) and numpy.any(points.e > 0) and numpy.any(points.g < 0) and numpy.any(points.g > 0)


def test_slack_picks_the_worst_point_in_either_order():
    def points(order):
        values = dict(corner=[0, 0], band=[0, 0], ratio=[24.0, 24.0], count=[128, 128], nint=[24, 24], nfrac=[0, 0],
                      e=[0, 0], g=[0, 0], vco_gain=[125e6, 150e6], control=[0.0, 0.0])
        return window.Points(**{name: numpy.array(value[::order]) for name, value in values.items()})

    table = rule.Table(8, 0, 0, 0)
    gains = (27 * 12.5e-6) * numpy.array([125e6, 150e6]) / 24
    limits = [(0.9 * gains[0], 1.05 * gains[0])]
    for order in (1, -1):
        slack = window.slack(points(order), table, limits)
        assert slack.min() == pytest.approx(math.log(1.05 * gains[0] / gains[1]))
        assert slack.max() == pytest.approx(math.log(1.05))


def test_lock_point_of_a_straight_curve():
    control, gain = window.lock_point(window.curve_fit(2900e6 + 125e6 * CONTROLS), 2950e6)
    assert control == pytest.approx(0.4)
    assert gain == pytest.approx(125e6)


def test_lock_point_outside_the_curve_fails():
    with pytest.raises(ValueError):
        window.lock_point(window.curve_fit(2900e6 + 125e6 * CONTROLS), 3100e6)


def test_no_channel_inside_a_band_fails():
    far = window.Corner("tt", 1.0, 1.0, tuple(tuple(2000e6 + 125e6 * CONTROLS) for _ in range(4)))
    with pytest.raises(ValueError):
        window.channel_points([far])


def test_unknown_form_fails(corners):
    with pytest.raises(ValueError):
        window.corner_loop(corners[0], 1800.0, window.drawn_filter(), form="held")


def test_shifted_tuning_scales_frequency_and_gain():
    row = tuple(2900e6 + 125e6 * CONTROLS)
    moved = numpy.array(window.shifted_tuning((row,), 1.04)[0])
    assert moved[2] == pytest.approx(1.04 * 2900e6)
    assert (moved[-1] - moved[0]) / 1.6 == pytest.approx(1.04**3 * 125e6)


def test_fast_lock_settles_within_the_budget_at_ss_hot(corners):
    # 80 MHz from the band's preset frequency, fast-lock held 5 us, at the ss_hot filter
    corner = corners[1]
    normal = window.corner_loop(corner, 1850.0, window.drawn_filter())
    fast = window.corner_loop(corner, 1850.0, window.drawn_filter(fast=True), fast=True)
    settings = dict(center=3.0e9 - 80e6, limits=(0.5, 1.3))
    normal, fast = (dataclasses.replace(loop, **settings) for loop in (normal, fast))
    response = acquisition(normal, fast, 625, 1250, initial=window.rest())
    assert settling_time(response.error, normal.period) < 5.0e-6


def test_settling_time_known_answer():
    period = 8e-9
    index = numpy.arange(600)
    # 10 ppm until cycle 200, then still; the reference fits a line to each 125-cycle window
    error = numpy.where(index < 200, 1e-5 * period * index, 1e-5 * period * 200)
    slopes = [numpy.polyfit(index[k:k + 125], error[k:k + 125], 1)[0] / period for k in range(600 - 124)]
    last = max(k for k, slope in enumerate(slopes) if abs(slope) > 1e-6)
    assert settling_time(error, period) == pytest.approx((last + 1 + 62) * period)
    assert 200 * period < settling_time(error, period) < 262 * period
    assert settling_time(-error, period) == settling_time(error, period)
    with pytest.raises(ValueError):
        settling_time(1e-5 * period * index, period)
    with pytest.raises(ValueError):
        settling_time(error[:100], period)
    with pytest.raises(ValueError):
        settling_time(numpy.where(index == 300, numpy.nan, error), period)


def test_corners_from_a_parameters_file():
    (corner,) = window.corners_from_files([CASE])
    assert corner.name == "tt" and corner.rc == 1.0
    assert corner.tuning == window.FIRST_TUNING


@pytest.mark.parametrize("change", [{"corner": "slow_warm"}, {"bands": "none"}])
def test_corners_from_a_garbled_file_fail(tmp_path, change):
    data = {**json.loads(CASE.read_text()), **change}
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        window.corners_from_files([path])
