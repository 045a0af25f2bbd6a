import math

import numpy
import pytest

import loop
import waveform
from model.filter import Filter

PERIOD = loop.PERIOD


def write_table(path, time, columns):
    data = numpy.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    numpy.savetxt(path, data)


def clock(time, edges, swing=0.3, rise=40e-12):
    """Differential CML clock, rising through zero at each edge and high for half a period."""
    value = numpy.full(time.size, -swing)
    for edge in edges:
        value += 2 * swing * numpy.clip((time - edge) / rise + 0.5, 0, 1)
        value -= 2 * swing * numpy.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
    return value


def detector_run(tmp_path, lag, early=()):
    time = numpy.arange(0, 40 * PERIOD, 5e-12)
    reference = 10e-9 + PERIOD * numpy.arange(37)
    divider = numpy.concatenate([list(early), reference + lag])
    path = tmp_path / "run.txt"
    write_table(path, time, [clock(time, reference), clock(time, divider), numpy.full(time.size, 0.1), numpy.full(time.size, 0.1)])
    return path


def test_loop_errors_known_lag_and_sign(tmp_path):
    leading = loop.loop_errors(detector_run(tmp_path, 120e-12), 4)
    assert leading["errors"] == pytest.approx(numpy.full(37, 120e-12), abs=0.2e-12)
    lagging = loop.loop_errors(detector_run(tmp_path, -80e-12), 4)
    assert lagging["errors"] == pytest.approx(numpy.full(37, -80e-12), abs=0.2e-12)


def test_loop_errors_skip_divider_edges_before_the_reference(tmp_path):
    result = loop.loop_errors(detector_run(tmp_path, 50e-12, early=[1e-9]), 4)
    assert result["errors"] == pytest.approx(numpy.full(37, 50e-12), abs=0.2e-12)


def test_loop_errors_missing_file_fails(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.loop_errors(tmp_path / "absent.txt", 4)


def test_loop_errors_wrong_columns_fail(tmp_path):
    path = detector_run(tmp_path, 0.0)
    with pytest.raises(loop.spice.SimulationError):
        loop.loop_errors(path, 5)


def test_oscillator_frequency_known_answer(tmp_path):
    time = numpy.arange(0, 20e-9, 5e-12)
    path = tmp_path / "tank.txt"
    write_table(path, time, [numpy.sin(2 * math.pi * 3.05e9 * time + 0.3)])
    assert loop.oscillator_frequency(path, 8e-9) == pytest.approx(3.05e9, rel=1e-4)
    assert loop.oscillator_frequency(path, 8e-9) != pytest.approx(2 * 3.05e9, rel=0.1)


def test_oscillator_frequency_dead_oscillator_fails(tmp_path):
    time = numpy.arange(0, 20e-9, 5e-12)
    path = tmp_path / "tank.txt"
    write_table(path, time, [numpy.full(time.size, 1e-3)])
    with pytest.raises(loop.spice.SimulationError):
        loop.oscillator_frequency(path, 8e-9)


def test_channel_control_on_the_tuning_line():
    table = (numpy.array([-0.2, 0.0, 0.2]), numpy.array([2990e6, 3020e6, 3050e6]))
    assert loop.channel_control(table, 3035e6) == pytest.approx(0.1)
    assert loop.channel_control(table, 3005e6) == pytest.approx(-0.1)


def filter_listing(path, network, scale=1.0):
    """An ngspice AC listing of the drawn network under a floating 1 A source."""
    frequency = loop.FILTER_FREQUENCIES
    s = 2j * math.pi * frequency
    zero = 1 / (network.r1 + 1 / (s * network.c1))
    pole = 1 / (network.r3 + 1 / (s * network.c3))
    node = scale * 2 / (s * network.c2 + zero + pole)
    far = node / (1 + s * network.r3 * network.c3)
    data = numpy.column_stack([frequency, node.real, node.imag, frequency, far.real, far.imag])
    numpy.savetxt(path, data)


def test_filter_fit_recovers_values(tmp_path):
    truth = Filter(c1=190e-12, r1=4.2e3, c2=6e-12, r3=3.0e3, c3=5.5e-12)
    filter_listing(tmp_path / "filter.txt", truth)
    fitted = loop.fit_filter(tmp_path / "filter.txt")
    for name in ("c1", "r1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01)


def test_filter_fit_reads_the_drawn_network_as_twice_the_half_circuit(tmp_path):
    truth = Filter.from_drawn(89e-12, 8.94e3, 2.55e-12, 3.3e3, 2.5e-12)
    filter_listing(tmp_path / "filter.txt", truth)
    fitted = loop.fit_filter(tmp_path / "filter.txt")
    assert fitted.c1 == pytest.approx(178e-12, rel=0.01)
    assert fitted.r1 == pytest.approx(4.47e3, rel=0.01)


def test_filter_fit_rejects_a_network_it_cannot_match(tmp_path):
    path = tmp_path / "filter.txt"
    frequency = loop.FILTER_FREQUENCIES
    flat = numpy.full(frequency.size, 1e3)
    numpy.savetxt(path, numpy.column_stack([frequency, flat, flat, frequency, flat, -flat]))
    with pytest.raises(loop.spice.SimulationError):
        loop.fit_filter(path)


def test_top_body_swaps_blocks_by_instance():
    body = loop.top_body()
    assert " vssa " not in body
    removed = loop.replace_instances(body, {"xvco", "xmmd"}, ["xoscillator a b c"])
    names = [line.split()[0] for line in removed.splitlines() if line.split()]
    assert "xvco" not in names and "xmmd" not in names and "xpfd" in names
    assert names[-1] == "xoscillator"


def test_sampled_ratio_sequence_feeds_model_at_the_right_edge():
    time = numpy.linspace(0, 50e-9, 5001)
    divider = numpy.array([4, 12, 20, 28, 36]) * 1e-9
    ratio = numpy.where(time < 12.5e-9, 24.0, 25.0)
    assert list(waveform.sampled_ratios(time, ratio, divider)) == [24, 25, 25, 25]


def test_start_state_integrates_the_zero_node_through_r1():
    network = Filter(c1=100e-12, r1=1e3, c2=5e-12, r3=3e3, c3=5e-12)
    time = numpy.linspace(0, 400e-9, 40001)
    pump = numpy.where(time > 0, 0.1, 0.0)
    result = {"time": time, "pump": pump, "control": numpy.full(time.size, 0.05),
              "reference": numpy.array([100e-9, 108e-9, 116e-9])}
    zero, start_pump, control, settled = loop.start_state(result, network, 1)
    elapsed = 108e-9 - PERIOD / 2
    assert zero == pytest.approx(0.1 * (1 - math.exp(-elapsed / 100e-9)), rel=1e-3)
    assert start_pump == pytest.approx(0.1)
    assert control == pytest.approx(0.05) and settled == pytest.approx(0.05)


def test_pump_charge_known_answer_and_sign(tmp_path):
    time = numpy.arange(0, 4e-9 + loop.PUMP_CYCLES * PERIOD, 10e-12)
    path = tmp_path / "pump.txt"
    write_table(path, time, [numpy.full(time.size, 1e-6)])
    assert loop.pump_charge(path) == pytest.approx(1e-6 * PERIOD, rel=1e-3)
    write_table(path, time, [numpy.full(time.size, -2e-6)])
    assert loop.pump_charge(path) == pytest.approx(-2e-6 * PERIOD, rel=1e-3)


def test_pump_charge_short_run_fails(tmp_path):
    time = numpy.arange(0, 20e-9, 10e-12)
    path = tmp_path / "pump.txt"
    write_table(path, time, [numpy.full(time.size, 1e-6)])
    with pytest.raises(loop.spice.SimulationError):
        loop.pump_charge(path)


def correction_run(step_sign):
    time = numpy.linspace(0, 40e-9, 40001)
    reference = numpy.array([10e-9, 18e-9, 26e-9])
    errors = numpy.array([100e-12, -100e-12, 5e-12])
    pump = numpy.zeros(time.size)
    for edge, error in zip(reference, errors):
        pump += step_sign * numpy.sign(error) * 0.01 * (time > edge)
    return {"time": time, "pump": pump, "reference": reference, "errors": errors}


def test_correction_signs_counts_wrong_steps_only_above_threshold():
    assert loop.correction_signs(correction_run(+1)) == 0
    assert loop.correction_signs(correction_run(-1)) == 2
