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


def test_without_common_feedback_there_is_no_common_state():
    assert simulate(Loop(), 10).common is None


@pytest.mark.parametrize("name, bad", [("common_feedback", 0.0), ("common_feedback", -1e-6),
                                       ("common_gain", float("nan")), ("common_charge", -1e-15)])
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
                         + [("filter", key) for key in parameters.FILTER_KEYS] + [("bands", 1, "frequencies_hz")])
def test_loop_from_parameters_fails_on_a_missing_key(path):
    with pytest.raises(ValueError):
        parameters.loop(removed(path), 3000e6, 2, 5)


@pytest.mark.parametrize("path, bad", [(("reference_hz",), float("nan")), (("divider_delay_s",), float("inf")),
                                       (("pump", "up_a", 3), float("nan")), (("filter", "c1"), "104p"),
                                       (("pump", "reset_s"), None), (("bands", 0, "frequencies_hz", 2), 3.2e9),
                                       (("pump", "down_a"), [1e-4] * 15), (("corner",), ""),
                                       (("icp_table",), 1 << 28), (("filter_fast", "r3"), 0.0)])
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
