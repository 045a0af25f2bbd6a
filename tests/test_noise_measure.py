import math
from pathlib import Path

import numpy
import pytest

import noise
from spice import SimulationError, table

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 3.0e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY
THERMAL = 4 * 1.380649e-23 * 300 * 10e3


def waveforms(shift_of, stop=None, step=PERIOD / 200, wander=0.0):
    """A sine whose phase steps by shift_of(phase) at each kick, on a slow wander of the given
    peak (seconds) like that of the regulated oscillator."""
    kicks, charges, end = noise.kick_schedule(PERIOD)
    stop = end if stop is None else stop
    time_s = numpy.arange(0, stop, step)
    phase = OMEGA * wander * numpy.sin(2 * math.pi * time_s / 80e-9)
    expected = []
    for kick in kicks:
        within = (OMEGA * kick + float(numpy.interp(kick, time_s, phase))) % (2 * math.pi)
        jump = shift_of(within)
        phase += numpy.where(time_s >= kick, jump, 0.0)
        expected.append((within, jump))
    return time_s, numpy.sin(OMEGA * time_s + phase), kicks, numpy.array(expected)


def test_phase_shifts_known_answer():
    time_s, kicked, kicks, expected = waveforms(lambda x: 2e-3 * math.cos(x) + 0.5e-3)
    phases, shifts = noise.phase_shifts(time_s, kicked, kicks)
    assert numpy.allclose(numpy.angle(numpy.exp(1j * (phases - expected[:, 0]))), 0, atol=5e-3)
    assert numpy.allclose(shifts, expected[:, 1], atol=2e-6)


def test_phase_shifts_see_through_a_slow_wander():
    time_s, kicked, kicks, expected = waveforms(lambda x: 2e-3 * math.cos(x), wander=0.3e-12)
    _, shifts = noise.phase_shifts(time_s, kicked, kicks)
    assert numpy.allclose(shifts, expected[:, 1], atol=2e-5)


def test_phase_shift_sign_follows_the_crossings():
    time_s, kicked, kicks, _ = waveforms(lambda x: 1e-3)
    _, shifts = noise.phase_shifts(time_s, kicked, kicks)
    assert numpy.all(shifts > 0.99e-3) and numpy.all(shifts < 1.01e-3)
    time_s, kicked, kicks, _ = waveforms(lambda x: -1e-3)
    _, later = noise.phase_shifts(time_s, kicked, kicks)
    assert numpy.allclose(later, -shifts, atol=2e-6)


def test_phase_shifts_reject_garbled_or_short_runs():
    time_s, kicked, kicks, _ = waveforms(lambda x: 1e-3)
    garbled = kicked.copy()
    garbled[100] = numpy.nan
    with pytest.raises(noise.MeasureError):
        noise.phase_shifts(time_s, garbled, kicks)
    with pytest.raises(noise.MeasureError):
        noise.phase_shifts(time_s[:1000], kicked[:1000], kicks)
    with pytest.raises(noise.MeasureError):
        noise.phase_shifts(time_s, kicked, kicks[::-1])


def stepped(initial, settled, pole, current=noise.TAIL_STEP, step_at=20e-9, stop=40e-9):
    """A sine whose frequency moves by current (settled + (initial - settled) exp(-pole t)) after a step."""
    time_s = numpy.arange(0, stop, PERIOD / 200)
    elapsed = numpy.clip(time_s - step_at, 0, None)
    cycles = FREQUENCY * time_s + current * (settled * elapsed + (initial - settled) * (1 - numpy.exp(-pole * elapsed)) / pole)
    return time_s, numpy.sin(2 * math.pi * cycles), step_at


@pytest.mark.parametrize("initial, settled, pole", [(-4e9, -1e9, 2 * math.pi * 20e6), (-1e9, -4e9, 2 * math.pi * 20e6),
                                                    (2e9, -0.5e9, 2 * math.pi * 5e6)])
def test_step_response_known_answer(initial, settled, pole):
    time_s, signal, step_at = stepped(initial, settled, pole)
    found = noise.step_response(time_s, signal, step_at, noise.TAIL_STEP, noise.STEP_BASELINE)
    assert found[0] == pytest.approx(initial, rel=0.02)
    assert found[1] == pytest.approx(settled, rel=0.05)
    assert found[2] == pytest.approx(pole, rel=0.05)


def test_step_response_follows_the_sign_of_the_step():
    time_s, signal, step_at = stepped(-4e9, -1e9, 2 * math.pi * 20e6)
    initial, settled, _ = noise.step_response(time_s, signal, step_at, -noise.TAIL_STEP, noise.STEP_BASELINE)
    assert initial == pytest.approx(4e9, rel=0.02) and settled == pytest.approx(1e9, rel=0.05)


def test_step_response_rejects_short_or_garbled_runs():
    time_s, signal, step_at = stepped(-4e9, -1e9, 2 * math.pi * 20e6)
    with pytest.raises(noise.MeasureError):
        noise.step_response(time_s, signal, 39e-9, noise.TAIL_STEP, noise.STEP_BASELINE)
    with pytest.raises(noise.MeasureError):
        noise.step_response(time_s, signal, step_at, 0.0, noise.STEP_BASELINE)
    garbled = signal.copy()
    garbled[-500] = numpy.inf
    with pytest.raises(noise.MeasureError):
        noise.step_response(time_s, garbled, step_at, noise.TAIL_STEP, noise.STEP_BASELINE)


def test_pushing_transfer_runs_from_settled_to_initial():
    pole = 2 * math.pi * 10e6
    transfer = noise.pushing_transfer(numpy.array([1.0, 10e6, 1e11]), -4e9, -1e9, pole)
    assert transfer[0] == pytest.approx(2 * math.pi * 1e9, rel=1e-6)
    assert transfer[1] == pytest.approx(2 * math.pi * math.sqrt((1e18 + 16e18) / 2), rel=1e-6)
    assert transfer[2] == pytest.approx(2 * math.pi * 4e9, rel=1e-4)


def test_window_frequency_known_answer():
    time_s = numpy.arange(0, 10e-9, PERIOD / 100)
    signal = numpy.sin(OMEGA * time_s)
    assert noise.window_frequency(time_s, signal, 1e-9, 9e-9) == pytest.approx(FREQUENCY, rel=1e-6)
    doubled = numpy.sin(2 * OMEGA * time_s)
    assert noise.window_frequency(time_s, doubled, 1e-9, 9e-9) == pytest.approx(2 * FREQUENCY, rel=1e-6)
    with pytest.raises(noise.MeasureError):
        noise.window_frequency(time_s, signal, 1e-9, 2e-9)


def test_sensitivity_of_a_known_series():
    phases = numpy.linspace(0, 2 * math.pi, 24, endpoint=False)
    charge = 4e-15
    shifts = charge * (3e11 * numpy.cos(phases - 0.4) + 2e10)
    series, rms, mean = noise.sensitivity(phases, shifts, charge)
    assert rms == pytest.approx(math.sqrt(3e11**2 / 2 + 2e10**2), rel=1e-6)
    assert mean == pytest.approx(2e10, rel=1e-6)
    assert series(0.4)[0] == pytest.approx(3.2e11, rel=1e-6)
    _, rms_doubled, _ = noise.sensitivity(phases, shifts, charge / 2)
    assert rms_doubled == pytest.approx(2 * rms, rel=1e-9)


def test_linearity_measures_the_miss_of_larger_kicks():
    phases = numpy.linspace(0, 2 * math.pi, 24, endpoint=False)
    charge = 4e-15
    series, _, _ = noise.sensitivity(phases, charge * 3e11 * numpy.cos(phases), charge)
    checks = phases[::3]
    exact = 2 * charge * 3e11 * numpy.cos(checks)
    assert noise.linearity(series, checks, exact, 2 * charge) == pytest.approx(0.0, abs=1e-9)
    compressed = exact.copy()
    compressed[2] *= 0.8
    assert noise.linearity(series, checks, compressed, 2 * charge) == pytest.approx(0.2 * abs(math.cos(checks[2])), rel=1e-6)
    with pytest.raises(noise.MeasureError):
        noise.sensitivity(phases[:10], numpy.zeros(10), charge)


def test_kick_source_carries_the_charge():
    kicks, charges, _ = noise.kick_schedule(PERIOD)
    assert kicks.size == noise.PHASES + noise.CHECKS
    assert numpy.count_nonzero(charges == 2 * noise.KICK) == noise.CHECKS
    line = noise.kick_source(kicks[:1], charges[:1])
    values = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
    time_s, current = numpy.array(values[0::2]), numpy.array(values[1::2])
    assert numpy.trapezoid(current, time_s) == pytest.approx(noise.KICK, rel=1e-6)
    assert noise.step_time(kicks) > kicks[-1] + noise.SETTLE + 4e-9


def test_spectrum_from_a_noise_file():
    frequency, density = table(CASES / "noise_spectrum.dat", 1)
    power = density**2
    assert noise.spectrum_at(frequency, power, 1e6)[0] == pytest.approx(THERMAL * 1.1, rel=1e-3)
    assert noise.spectrum_at(frequency, power, 1e8)[0] == pytest.approx(THERMAL * 1.001, rel=1e-3)
    with pytest.raises(noise.MeasureError):
        noise.spectrum_at(frequency, power, 1e10)


def test_garbled_or_truncated_noise_files_fail():
    frequency, density = table(CASES / "noise_spectrum_garbled.dat", 1)
    with pytest.raises(noise.MeasureError):
        noise.spectrum_at(frequency, density**2, 1e6)
    with pytest.raises((SimulationError, ValueError)):
        table(CASES / "noise_spectrum_truncated.dat", 1)
    with pytest.raises(SimulationError):
        table(CASES / "noise_spectrum_missing.dat", 1)


def test_edge_slope_known_answer():
    time_s = numpy.arange(0, 200e-12, 1e-12)
    rising = 4e9 * (time_s - 120.5e-12)
    assert noise.edge_slope(time_s, rising) == pytest.approx(4e9, rel=1e-9)
    assert noise.edge_slope(time_s, -2 * rising) == pytest.approx(8e9, rel=1e-9)
    with pytest.raises(noise.MeasureError):
        noise.edge_slope(time_s, rising + 10)


def test_bias_points_follow_one_cycle():
    time_s = numpy.arange(0, 10e-9, PERIOD / 400)
    tank_p = 1.4 + 0.3 * numpy.sin(OMEGA * time_s)
    tank_n = 1.4 - 0.3 * numpy.sin(OMEGA * time_s)
    flat = numpy.full(time_s.size, 1.4)
    peak = 1.0 + 0.01 * numpy.sin(OMEGA * time_s)
    points, frequency = noise.bias_points([time_s, tank_p, tank_n, flat, flat, flat, peak], 8e-9)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert len(points) == noise.BIAS_POINTS
    quarter = points[noise.BIAS_POINTS // 4]
    assert quarter["tank_p"] == pytest.approx(1.7, abs=1e-4)
    assert quarter["tank_n"] == pytest.approx(1.1, abs=1e-4)
    assert quarter["peak"] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(noise.MeasureError):
        noise.bias_points([time_s, tank_p, tank_n, flat, flat, flat, peak], 0.2e-9)


def test_generators_add_up_and_group():
    total, own = noise.generators((CASES / "noise_generators.log").read_text())
    assert total == pytest.approx(25.0)
    assert own == pytest.approx({"q.xvco.xq1.qnpn13g2": 9.0, "r.xcoil.rn": 16.0})
    assert noise.device_group("q.xvco.xq1.qnpn13g2") == "core pair"
    assert noise.device_group("n.xvco.xrb1.nr1") == "base feeds"
    assert noise.device_group("n.xvco.xrb1p.nr1") == "bank"
    assert noise.device_group("r.xcoil.rn") == "coil"
    assert noise.device_group("q.xvco.xqtail.qnpn13g2") == "tail and bias"
    assert noise.device_group("n.xbias.xmvco.nsg13_hv_pmos") == "tail and bias"
    assert noise.device_group("n.xvco.xvp4p.nsg13_lv_nmos") == "varactors"
    assert noise.device_group("n.xvco.xmsteal.nsg13_lv_nmos") == "amplitude control"
    assert noise.device_group("n.xvco.xrcore.nr1") == "tail and bias"


@pytest.mark.parametrize("name", ["noise_generators_garbled.log", "noise_generators_truncated.log"])
def test_generators_that_do_not_add_up_fail(name):
    with pytest.raises(noise.MeasureError):
        noise.generators((CASES / name).read_text())


def test_tail_reference_in_either_order():
    best, mean = noise.tail_reference([3e11, -1e11 + 1e6j])
    assert best == 0 and mean == pytest.approx(1e11 + 0.5e6j)
    best, mean = noise.tail_reference([-1e11, 3e11])
    assert best == 1 and mean == pytest.approx(1e11)
    for transfers in ([], [1e11, numpy.nan], [0.0, 0.0]):
        with pytest.raises(noise.MeasureError):
            noise.tail_reference(transfers)


def test_measured_lines_are_required():
    log = "transfer_real = 1.5e+11\ntransfer_imag = -2.0e+06\nother = 3\n"
    assert noise.measured(log, ["transfer_real", "transfer_imag"]) == {"transfer_real": 1.5e11, "transfer_imag": -2e6}
    with pytest.raises(noise.MeasureError):
        noise.measured("transfer_real = 1.5e+11\n", ["transfer_real", "transfer_imag"])
    with pytest.raises(noise.MeasureError):
        noise.measured("transfer_real = nan\ntransfer_imag = 0\n", ["transfer_real", "transfer_imag"])



def test_common_mode_voltage_known_answer():
    frequency = numpy.logspace(3, 9, 61)
    current = numpy.full(frequency.size, 1e-22)
    capacitance = 5e-12
    held = noise.common_mode_voltage(frequency, current, numpy.full(frequency.size, -50e-6 + 0j), capacitance,
                                     numpy.array([1e3, 1e6]))
    assert held[0] == pytest.approx(1e-22 / (50e-6**2 + (2 * math.pi * 1e3 * capacitance) ** 2), rel=1e-6)
    free = noise.common_mode_voltage(frequency, current, numpy.zeros(frequency.size, dtype=complex), capacitance,
                                     numpy.array([1e6]))
    assert free[0] == pytest.approx(1e-22 / (2 * math.pi * 1e6 * capacitance) ** 2, rel=1e-6)
    assert held[1] < free[0]
    doubled = noise.common_mode_voltage(frequency, current, numpy.zeros(frequency.size, dtype=complex), 2 * capacitance,
                                        numpy.array([1e6]))
    assert doubled[0] == pytest.approx(free[0] / 4, rel=1e-6)


def test_common_mode_voltage_rejects_garbled_input():
    frequency = numpy.logspace(3, 9, 61)
    current = numpy.full(frequency.size, 1e-22)
    admittance = numpy.full(frequency.size, -50e-6 + 0j)
    with pytest.raises(noise.MeasureError):
        noise.common_mode_voltage(frequency, current, admittance[:-1], 5e-12, numpy.array([1e6]))
    broken = admittance.copy()
    broken[3] = numpy.nan
    with pytest.raises(noise.MeasureError):
        noise.common_mode_voltage(frequency, current, broken, 5e-12, numpy.array([1e6]))
    with pytest.raises(noise.MeasureError):
        noise.common_mode_voltage(frequency, current, admittance, 0.0, numpy.array([1e6]))


def bias_log(k, total=2.0, core=1.0, coil=math.sqrt(3.0), real=1.5, imag=-0.5):
    return (f"carrier_block_{k:02d}\nonoise_spectrum = {total}\nonoise_n.xvco.xq1 = {core}\nonoise_n.xvco.xq1_ib = 0.9\n"
            f"onoise_r.xcoil.xr1 = {coil}\ntransfer_block_{k:02d}\ntransfer_real_{k:02d} = {real}\n"
            f"transfer_imag_{k:02d} = {imag}\npoint_end_{k:02d}\n")


def test_point_noise_reads_each_point_of_the_one_deck():
    log = bias_log(0) + bias_log(1, total=math.sqrt(8.0), core=2.0, coil=2.0, real=-3.0, imag=0.25)
    total, groups, transfer = noise.point_noise(log, 0)
    assert total == pytest.approx(4.0) and transfer == complex(1.5, -0.5)
    assert groups == pytest.approx({"core pair": 1.0, "coil": 3.0})
    total, groups, transfer = noise.point_noise(log, 1)
    assert total == pytest.approx(8.0) and transfer == complex(-3.0, 0.25)
    assert groups == pytest.approx({"core pair": 4.0, "coil": 4.0})


def test_point_noise_of_a_missing_or_garbled_point_fails():
    with pytest.raises(noise.MeasureError, match="bias point 2"):
        noise.point_noise(bias_log(0) + bias_log(1), 2)
    with pytest.raises(noise.MeasureError, match="bias point 0"):
        noise.point_noise(bias_log(0, total=5.0), 0)
    with pytest.raises(noise.MeasureError, match="bias point 0"):
        noise.point_noise(bias_log(0).replace("transfer_imag_00 = -0.5\n", ""), 0)
    with pytest.raises(noise.MeasureError, match="bias point 0"):
        noise.point_noise(bias_log(0) + bias_log(0), 0)


def test_combine_refuses_runs_of_another_band_control_or_code(tmp_path):
    import json

    from model import noise as shaping

    parameters = json.loads((CASES / "noise_parameters_tt.json").read_text())
    _, point = shaping.loop_at(parameters)
    ran = {"band": point["band"], "control_v": point["control_v"], "code": point["code"]}
    for changed in ({"band": point["band"] - 1}, {"control_v": point["control_v"] + 1e-6}, {"code": point["code"] + 1}):
        with pytest.raises(noise.MeasureError, match="the parameters put the channel"):
            noise.combine(parameters, {**ran, **changed}, tmp_path, lambda text: None)
