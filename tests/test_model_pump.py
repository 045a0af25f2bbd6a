import copy
import json
from pathlib import Path

import numpy
import pytest

from model import parameters, pump
from model.filter import Filter
from model.loop import LINE_RANGE, Loop, State, simulate

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters_model.json"
PERIOD = 8e-9


def test_measured_charge_known_answers_in_both_orders():
    stronger_up = pump.measured(420e-6, 400e-6, intercept=2e-12)
    assert stronger_up(1e-9) == pytest.approx(420e-6 * 1e-9 - 410e-6 * 2e-12)
    assert stronger_up(-1e-9) == pytest.approx(-400e-6 * 1e-9 - 410e-6 * 2e-12)
    stronger_down = pump.measured(400e-6, 420e-6, intercept=-2e-12)
    assert stronger_down(1e-9) == pytest.approx(400e-6 * 1e-9 + 410e-6 * 2e-12)
    assert stronger_down(-1e-9) == pytest.approx(-420e-6 * 1e-9 + 410e-6 * 2e-12)


@pytest.mark.parametrize("up, down, intercept", [(420e-6, 400e-6, 5e-12), (400e-6, 420e-6, 5e-12),
                                                 (420e-6, 400e-6, -5e-12), (400e-6, 420e-6, -5e-12)])
def test_measured_pump_settles_where_its_charge_is_zero(up, down, intercept):
    average = (up + down) / 2
    expected = intercept * average / (up if intercept > 0 else down)
    loop = Loop(pump_current=average, charge=pump.measured(up, down, intercept), limits=None)
    error = simulate(loop, 1200).error
    assert error[-64:].mean() == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("arguments", [(0.0, 400e-6), (400e-6, -1e-6), (float("nan"), 400e-6), (400e-6, None),
                                       (400e-6, 400e-6, float("inf"))])
def test_measured_pump_rejects_garbled_input(arguments):
    with pytest.raises(ValueError):
        pump.measured(*arguments)


def sensed_loop(control, **settings):
    network = Filter.from_drawn(103.8e-12, 9.0e3, 3.0e-12, 4.0e3, 3.1e-12, line=0.1e-12, sense=500e3)
    return Loop(pump_current=331e-6, vco_gain=125e6, ratio=24.0, filter=network, center=3.0e9 - 125e6 * control,
                limits=None, **settings)


@pytest.mark.parametrize("control", [0.4, -0.4])
def test_sense_load_sets_a_static_phase_offset(control):
    # each cycle the pump replaces what 250 kohm a line draws at the control: 4 uS x 0.4 V x 8 ns / 331 uA
    expected = 4e-6 * control * PERIOD / 331e-6
    response = simulate(sensed_loop(control), 1500, initial=State(voltages=(control,) * 3))
    assert response.error[-64:].mean() == pytest.approx(expected, rel=0.01)


def common_shift(control, gain=0.0):
    settings = dict(common_feedback=50e-6, common_gain=gain)
    response = simulate(sensed_loop(control, **settings), 1500, initial=State(voltages=(control,) * 3))
    still = simulate(sensed_loop(0.0, **settings), 1500)
    return response, response.common[-1] - still.common[-1]


@pytest.mark.parametrize("control", [0.4, -0.4])
def test_common_mode_falls_with_the_size_of_the_phase_offset(control):
    # the longer pulse sinks 331 uA x 38.7 ps more a cycle, half from each line, against 50 uS a line
    response, shift = common_shift(control)
    offset = response.error[-64:].mean()
    expected = -331e-6 * abs(offset) / (2 * PERIOD * 50e-6)
    assert expected == pytest.approx(-0.016, rel=0.01)
    assert shift[1] == pytest.approx(expected, rel=0.03)


def test_common_mode_gain_moves_the_differential_control():
    control = 0.4
    plain, shift = common_shift(control)
    pushed, _ = common_shift(control, gain=10e6)
    # a falling common mode slows a positive-gain oscillator, so the differential control rises
    moved = pushed.control[-1, 2] - plain.control[-1, 2]
    assert moved == pytest.approx(-10e6 * shift[1] / 125e6, rel=0.01)
    assert moved > 0


@pytest.mark.parametrize("slope, scale", [(2 * 331e-6, 2.0), (331e-6, 1.0), (0.0, 0.0), (-331e-6, -1.0)])
def test_common_mode_curve_sets_the_common_mode_shift(slope, scale):
    # the curve's charge above the lock figure replaces the held current per second of error
    control = 0.4
    plain, shift = common_shift(control)
    curve = pump.Curve((-1e-9, 0.0, 1e-9), (slope * 1e-9, 0.0, slope * 1e-9))
    settings = dict(common_feedback=50e-6, common_curve=curve)
    response = simulate(sensed_loop(control, **settings), 1500, initial=State(voltages=(control,) * 3))
    still = simulate(sensed_loop(0.0, **settings), 1500)
    moved = response.common[-1] - still.common[-1]
    assert moved[1] == pytest.approx(scale * shift[1], abs=0.01 * abs(shift[1]))


def test_without_common_feedback_there_is_no_common_state():
    assert simulate(Loop(), 10).common is None


@pytest.mark.parametrize("name, bad", [("common_feedback", 0.0), ("common_feedback", -1e-6),
                                       ("common_gain", float("nan")), ("common_charge", -1e-15),
                                       ("common_curve", lambda error: 0.0), ("charge", lambda error: 331e-6 * error)])
def test_loop_rejects_garbled_common_mode(name, bad):
    with pytest.raises(ValueError):
        Loop(**{name: bad})


def case():
    return json.loads(CASE.read_text())


def linear(data):
    data["bands"][1]["frequencies_hz"] = [2900e6 + 125e6 * control for control in data["bands"][1]["controls_v"]]
    return data


def test_loop_from_parameters_known_answer():
    loop = parameters.loop(linear(case()), 2950e6, 1, 8)
    assert loop.vco_gain == pytest.approx(125e6, rel=1e-9)
    assert loop.center == pytest.approx(2900e6, rel=1e-9)
    assert loop.ratio == pytest.approx(23.6)
    assert loop.pump_current == pytest.approx(27 * 12.5e-6)
    assert loop.charge(1e-9) == pytest.approx(27 * 12.5e-6 * 1.01 * 1e-9 + 27 * 12.5e-6 * 2e-12)
    assert loop.charge(-1e-9) == pytest.approx(-27 * 12.5e-6 * 0.99 * 1e-9 + 27 * 12.5e-6 * 2e-12)
    assert loop.filter.r1 == pytest.approx(4.5e3)
    assert loop.filter.sense == pytest.approx(2 / 502e3)
    assert loop.delay == pytest.approx(400e-12)
    assert loop.common_gain == pytest.approx(8e6)


def test_loop_from_parameters_in_fast_lock():
    loop = parameters.loop(CASE, 2950e6, 1, 8, fast=True)
    assert loop.pump_current == pytest.approx(4 * 27 * 12.5e-6)
    assert loop.filter.r1 == pytest.approx(case()["filter_fast"]["r1"])
    assert loop.common_charge == pytest.approx(4 * 2 * 331e-6 * 175e-12)


def test_loop_from_parameters_file_and_mapping_agree():
    assert parameters.loop(CASE, 3000e6, 2, 5).vco_gain == parameters.loop(case(), 3000e6, 2, 5).vco_gain


def removed(path):
    data = case()
    *parents, last = path
    target = data
    for key in parents:
        target = target[key]
    del target[last]
    return data


@pytest.mark.parametrize("path", [(key,) for key in parameters.KEYS] + [("pump", key) for key in parameters.PUMP_KEYS]
                         + [("filter", key) for key in parameters.FILTER_KEYS] + [("bands", 1, "frequencies_hz"),
                                                                                   ("bands", 1, "common_mode_gains_hz_per_v")])
def test_loop_from_parameters_fails_on_a_missing_key(path):
    with pytest.raises(ValueError):
        parameters.loop(removed(path), 3000e6, 2, 5)


@pytest.mark.parametrize("path, bad", [(("reference_hz",), float("nan")), (("divider_delay_s",), float("inf")),
                                       (("pump", "up_a", 3), float("nan")), (("filter", "c1"), "104p"),
                                       (("pump", "reset_s"), None), (("bands", 0, "frequencies_hz", 2), 3.2e9),
                                       (("pump", "down_a"), [1e-4] * 15), (("corner",), ""),
                                       (("icp_table",), 1 << 28), (("filter_fast", "r3"), 0.0),
                                       (("pump", "curve_code"), 16), (("pump", "curve_code"), 8.0),
                                       (("pump", "curve_errors_s"), [7e-10, 0.0, -7e-10]),
                                       (("pump", "curve_errors_s"), [-7e-10, 0.0, 0.0]),
                                       (("pump", "curve_errors_s"), [-7e-10, 7e-10]),
                                       (("pump", "curve_errors_s", 1), float("nan")),
                                       (("pump", "curve_charges_c"), [-2e-13, 1e-15]),
                                       (("pump", "curve_charges_c"), [1e-13, 1e-13, 1e-13]),
                                       (("pump", "curve_charges_c"), [-1e-13, 1e-13, -1e-13]),
                                       (("pump", "curve_common_charges_c"), [2e-13, 0.0, 2e-13, 0.0]),
                                       (("pump", "curve_common_charges_c", 0), "2e-13"),
                                       (("bands", 2, "common_mode_gains_hz_per_v"), [8e6] * 4),
                                       (("bands", 2, "common_mode_gains_hz_per_v", 1), float("inf"))])
def test_loop_from_parameters_fails_on_a_garbled_value(path, bad):
    data = case()
    target = data
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = bad
    with pytest.raises(ValueError):
        parameters.loop(data, 3000e6, 2, 5)


def test_loop_from_parameters_fails_on_nan_in_the_file(tmp_path):
    text = CASE.read_text().replace('"reset_s": 1.75e-10', '"reset_s": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        parameters.loop(path, 3000e6, 2, 5)


def test_loop_from_parameters_fails_on_a_truncated_or_missing_file(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text(CASE.read_text()[:500])
    with pytest.raises(ValueError):
        parameters.loop(path, 3000e6, 2, 5)
    with pytest.raises(ValueError):
        parameters.loop(tmp_path / "absent.json", 3000e6, 2, 5)


@pytest.mark.parametrize("frequency, band, code", [(3000e6, 4, 5), (3000e6, 2, 16), (3000e6, 2, -1), (3300e6, 2, 5),
                                                   (float("nan"), 2, 5), (3000e6, 2, 5.0)])
def test_loop_from_parameters_fails_on_a_channel_it_cannot_build(frequency, band, code):
    with pytest.raises(ValueError):
        parameters.loop(CASE, frequency, band, code)


def test_parameters_do_not_share_state_between_calls():
    data = case()
    before = copy.deepcopy(data)
    parameters.loop(data, 3000e6, 2, 5)
    assert data == before
    assert numpy.isfinite(parameters.loop(data, 3000e6, 2, 5).pump_current)


def test_common_mode_stays_inside_the_line_limits_during_acquisition():
    # 100 MHz off, long pulses sink far more than 50 uS a line returns
    held = simulate(Loop(common_feedback=50e-6), 300, detune=100e6)
    floor = LINE_RANGE[0] - 0.9 + numpy.abs(held.control[:, 1]) / 2
    assert numpy.all(held.common[:, 0] >= floor - 1e-12)
    assert numpy.min(held.common[:, 0] - floor) < 1e-12
    free = simulate(Loop(common_feedback=50e-6, limits=None), 300, detune=100e6)
    below = free.common[:, 0] - (LINE_RANGE[0] - 0.9 + numpy.abs(free.control[:, 1]) / 2)
    assert numpy.min(below) < -0.1


# one reader for the file's layout, the model and the acquisition model

def case_data():
    return json.loads(CASE.read_text())


def test_one_reading_serves_every_form():
    data = case_data()
    tidy = parameters.layout(data)
    model_form = parameters.checked(data)
    acquisition = parameters.acquisition(data)
    assert tidy["pump"]["up_a"][8] == model_form["pump"]["up_a"][8] == acquisition.up[8] == data["pump"]["up_a"][8]
    assert model_form["filter"] == acquisition.filter == Filter(**data["filter"])
    assert list(model_form["bands"][2][1]) == tidy["bands"][2]["frequencies_hz"] == list(acquisition.bands[2].frequencies)


def test_a_single_band_serves_the_model_but_not_the_file_or_the_logic():
    data = case_data()
    data["bands"] = [data["bands"][2]]
    assert sorted(parameters.checked(data)["bands"]) == [2]
    with pytest.raises(parameters.ParameterError):
        parameters.layout(data)
    with pytest.raises(parameters.ParameterError):
        parameters.acquisition(data)


@pytest.mark.parametrize("change", ["unknown key", "repeated band", "negative current", "short controls"])
def test_garbled_layout_fails_every_form(change):
    data = case_data()
    if change == "unknown key":
        data["pump"]["spare"] = 1.0
    elif change == "repeated band":
        data["bands"][1]["band"] = 0
    elif change == "negative current":
        data["pump"]["down_a"][3] = -1e-4
    else:
        data["bands"][0]["controls_v"] = data["bands"][0]["controls_v"][:4]
    for reader in (parameters.layout, parameters.checked, parameters.acquisition):
        with pytest.raises(parameters.ParameterError):
            reader(copy.deepcopy(data))


# pump curve

CURVE = pump.Curve((-700e-12, -100e-12, 0.0, 50e-12, 400e-12), (-240e-15, -40e-15, 10e-15, 35e-15, 150e-15))


def test_curve_is_straight_between_its_points_in_either_direction():
    # 40 fC over 100 ps below zero, 50 fC over 100 ps from -100 to 0 ps
    assert CURVE(-50e-12) == pytest.approx(-15e-15)
    assert CURVE(25e-12) == pytest.approx(22.5e-15)
    assert CURVE(50e-12) == pytest.approx(35e-15)
    assert CURVE(numpy.array([-100e-12, 0.0, 400e-12])) == pytest.approx([-40e-15, 10e-15, 150e-15])


def test_curve_continues_with_its_end_slopes():
    # 200 fC over 600 ps below, 115 fC over 350 ps above
    assert CURVE(-1000e-12) == pytest.approx(-240e-15 - 300e-12 * 200e-15 / 600e-12)
    assert CURVE(1000e-12) == pytest.approx(150e-15 + 600e-12 * 115e-15 / 350e-12)


def test_curve_zero_and_gain_known_answers():
    assert CURVE.zero == pytest.approx(-20e-12)
    assert CURVE.gain(-20e-12) == pytest.approx(500e-6)
    assert CURVE.gain(-300e-12) == pytest.approx(200e-15 / 600e-12)
    assert CURVE.gain(200e-12) == pytest.approx(115e-15 / 350e-12)
    # beyond either end the end segment's slope, at a point the segment above it
    assert CURVE.gain(-2e-9) == CURVE.gain(-300e-12)
    assert CURVE.gain(2e-9) == CURVE.gain(200e-12)
    assert CURVE.gain(0.0) == pytest.approx(500e-6)
    assert CURVE.gain(numpy.array([-20e-12, 200e-12])) == pytest.approx([500e-6, 115e-15 / 350e-12])


def test_curve_zero_beyond_its_points_from_the_end_slope():
    assert pump.Curve((100e-12, 200e-12), (10e-15, 30e-15)).zero == pytest.approx(50e-12)
    assert pump.Curve((-200e-12, -100e-12), (-30e-15, -10e-15)).zero == pytest.approx(-50e-12)
    assert pump.Curve((-100e-12, 0.0, 100e-12), (-30e-15, 0.0, 40e-15)).zero == 0.0


@pytest.mark.parametrize("charges", [(10e-15, 30e-15, 20e-15), (-10e-15, 10e-15, -10e-15), (10e-15, 10e-15, 10e-15)])
def test_curve_without_one_zero_fails(charges):
    with pytest.raises(pump.CurveError):
        pump.Curve((-100e-12, 0.0, 100e-12), charges).zero


def test_curve_mean_gain_known_answer_in_either_order():
    errors = [-50e-12, -30e-12, 10e-12, 300e-12]
    expected = (500e-6 + 500e-6 + 500e-6 + 115e-15 / 350e-12) / 4
    assert CURVE.mean_gain(errors) == pytest.approx(expected)
    assert CURVE.mean_gain(errors[::-1]) == pytest.approx(expected)
    assert CURVE.mean_gain(numpy.array([errors, errors])) == pytest.approx(expected)
    with pytest.raises(pump.CurveError):
        CURVE.mean_gain([])
    with pytest.raises(pump.CurveError):
        CURVE.mean_gain([0.0, float("nan")])


def test_curve_scaling_keeps_its_zero_and_scales_its_gain():
    doubled = CURVE.scaled(2.0)
    assert doubled.zero == pytest.approx(CURVE.zero)
    assert doubled.gain(0.0) == pytest.approx(2 * CURVE.gain(0.0))
    assert doubled(-1e-9) == pytest.approx(2 * CURVE(-1e-9))
    for bad in (0.0, -1.0, float("nan"), True):
        with pytest.raises(pump.CurveError):
            CURVE.scaled(bad)


@pytest.mark.parametrize("errors, charges", [((0.0,), (0.0,)), ((0.0, 1e-12), (0.0,)), ((1e-12, 0.0), (0.0, 1.0)),
                                             ((0.0, 0.0, 1e-12), (0.0, 1.0, 2.0)), ((0.0, float("nan")), (0.0, 1.0)),
                                             ((0.0, 1e-12), (0.0, None)), ("ab", (0.0, 1.0))])
def test_garbled_curve_fails(errors, charges):
    with pytest.raises(pump.CurveError):
        pump.Curve(errors, charges)


def test_bent_curve_has_the_up_and_down_slopes_and_the_offset():
    curve = pump.measured(420e-6, 400e-6, intercept=2e-12)
    assert curve.gain(1e-12) == pytest.approx(420e-6) and curve.gain(-1e-12) == pytest.approx(400e-6)
    assert curve(0.0) == pytest.approx(-410e-6 * 2e-12)
    assert curve.zero == pytest.approx(410e-6 * 2e-12 / 420e-6)


def test_overlap_currents_known_answers():
    # the held 300 uA has flowed for the error: the overlap adds the curve's excess over the reset
    assert pump.overlap_current(CURVE, 300e-6, 100e-12, 50e-12) == pytest.approx((35e-15 - 15e-15) / 100e-12)
    assert pump.overlap_current(CURVE, 300e-6, 100e-12, -100e-12) == pytest.approx((-40e-15 + 30e-15) / 100e-12)
    common = pump.Curve((-1e-9, 0.0, 1e-9), (500e-15, 0.0, 400e-15))
    # the lock figure plus the curve, less what the held current sank for the error, either sign
    assert pump.common_overlap_current(common, 300e-6, 100e-12, 120e-15, 100e-12) == \
        pytest.approx((120e-15 + 40e-15 - 30e-15) / 100e-12)
    assert pump.common_overlap_current(common, 300e-6, 100e-12, 120e-15, -100e-12) == \
        pytest.approx((120e-15 + 50e-15 - 30e-15) / 100e-12)
    assert pump.common_overlap_current(None, 300e-6, 100e-12, 120e-15, -100e-12) == pytest.approx(120e-15 / 100e-12)


# the pump of a code from the file's figures

def curve_case():
    data = case()
    data["pump"].update(curve_code=8, curve_errors_s=list(CURVE.errors), curve_charges_c=list(CURVE.charges),
                        curve_common_charges_c=[200e-15, 40e-15, 0.0, 20e-15, 130e-15])
    return data


@pytest.mark.parametrize("code, fast", [(8, False), (3, False), (12, False), (8, True), (3, True)])
def test_pump_at_a_code_scales_the_curves_by_the_held_currents(code, fast):
    data = curve_case()
    figures = parameters.pump_layout(data["pump"])
    held = [(up + down) / 2 for up, down in zip(figures["up_a"], figures["down_a"])]
    scale = (4.0 if fast else 1.0) * held[code] / held[8]
    settings = parameters.pump_at(figures, code, fast)
    assert settings.current == pytest.approx((4.0 if fast else 1.0) * held[code])
    assert settings.charge.gain(0.0) == pytest.approx(scale * 500e-6)
    assert settings.charge.zero == pytest.approx(-20e-12)
    assert settings.common(400e-12) == pytest.approx(scale * 130e-15)
    assert settings.lock_charge == pytest.approx((4.0 if fast else 1.0) * figures["common_mode_charge_c"])
    loop = parameters.loop(data, 2950e6, 1, code, fast=fast)
    assert loop.charge == settings.charge and loop.common_curve == settings.common
    assert loop.pump_current == pytest.approx(settings.current)


def test_pump_curve_measured_at_another_code_scales_the_other_way():
    data = curve_case()
    data["pump"]["curve_code"] = 12
    figures = parameters.pump_layout(data["pump"])
    held = [(up + down) / 2 for up, down in zip(figures["up_a"], figures["down_a"])]
    assert parameters.pump_at(figures, 8).charge.gain(0.0) == pytest.approx(500e-6 * held[8] / held[12])
    assert held[8] < held[12]


def test_loop_takes_the_bands_common_mode_gain_at_its_control():
    data = linear(case())
    data["bands"][1]["common_mode_gains_hz_per_v"] = [-2e6, -4e6, -10e6, -20e6, -40e6]
    # 2950 MHz sits at +0.4 V on the straight band 1, 2980 MHz at +0.64 V
    assert parameters.loop(data, 2950e6, 1, 8).common_gain == pytest.approx(-20e6)
    assert parameters.loop(data, 2980e6, 1, 8).common_gain == pytest.approx(-20e6 - 0.6 * 20e6)
    assert parameters.loop(data, 2900e6, 1, 8).common_gain == pytest.approx(-10e6)


@pytest.mark.parametrize("control, expected", [(0.4, -16.5e6), (-0.4, -6e6), (0.6, -19.75e6), (-1.0, -2e6), (1.0, -23e6)])
def test_common_gain_between_tuning_controls_is_linear_and_held_beyond(control, expected):
    assert parameters.common_gain_at((-0.8, 0.0, 0.8), (-2e6, -10e6, -23e6), control) == pytest.approx(expected)
