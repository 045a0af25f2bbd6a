import math
from pathlib import Path

import numpy
import pytest

import pump

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def ripple(amplitude, cycles=10, drift=0.0, points=4000):
    time = numpy.linspace(0, cycles * PERIOD, points * cycles // 10 + 1)
    return time, 0.9 + drift * time + amplitude * numpy.sin(2 * math.pi * time / PERIOD)


def pulse_train(width, start=1e-9, cycles=6, step=1e-12):
    time = numpy.arange(0, cycles * PERIOD, step)
    phase = (time - start) % PERIOD
    return time, numpy.where(phase < width, 0.3, -0.3)


def test_tone_reads_amplitude_over_drift():
    time, value = ripple(1e-3, drift=2e4)
    assert abs(pump.tone(time, value, 1 / PERIOD, 8)) == pytest.approx(1e-3, rel=0.01)


def test_tone_of_sawtooth_is_its_fundamental():
    time = numpy.linspace(0, 10 * PERIOD, 40001)
    value = 4e-3 * ((time / PERIOD) % 1.0)
    assert abs(pump.tone(time, value, 1 / PERIOD, 8)) == pytest.approx(4e-3 / math.pi, rel=0.01)


def test_known_ripple_gives_known_spur():
    time, value = ripple(1e-3)
    amplitude = abs(pump.tone(time, value, 1 / PERIOD, 8))
    # 1 mV at 100 MHz/V is 100 kHz of deviation at 125 MHz, index 8e-4, sideband -67.96 dBc
    assert pump.spur_dbc(amplitude, 0.0, 100e6, 50e6) == pytest.approx(-67.96, abs=0.5)


def test_spur_catches_factor_two():
    single = pump.spur_dbc(1e-3, 0.0, 100e6, 50e6)
    assert pump.spur_dbc(2e-3, 0.0, 100e6, 50e6) - single == pytest.approx(6.02, abs=0.05)
    assert pump.spur_dbc(1e-3, 0.0, 200e6, 50e6) - single == pytest.approx(6.02, abs=0.05)


def test_spur_adds_common_mode_path():
    alone = pump.spur_dbc(1e-3, 0.0, 100e6, 50e6)
    assert pump.spur_dbc(1e-3, 2e-3, 100e6, 50e6) == pytest.approx(alone + 6.02, abs=0.05)
    assert pump.spur_dbc(-1e-3, 2e-3, 100e6, -50e6) == pytest.approx(alone + 6.02, abs=0.05)


def test_pulse_width_and_swapped_polarity():
    time, value = pulse_train(170e-12)
    widths = pump.pulses(time, value)[:, 1]
    assert widths == pytest.approx(170e-12, abs=2e-12)
    inverted = pump.pulses(time, -value)[:, 1]
    assert inverted == pytest.approx(PERIOD - 170e-12, abs=2e-12)


def test_minimum_pulse_either_order():
    time, long_wave = pulse_train(230e-12, start=1.0e-9)
    _, short_wave = pulse_train(170e-12, start=1.06e-9)
    long_pulses, short_pulses = pump.pulses(time, long_wave), pump.pulses(time, short_wave)
    assert pump.minimum_pulse(long_pulses, short_pulses) == pytest.approx(170e-12, abs=2e-12)
    assert pump.minimum_pulse(short_pulses, long_pulses) == pytest.approx(170e-12, abs=2e-12)


def test_worst_either_order():
    assert pump.worst([-52.0, -47.5]) == -47.5
    assert pump.worst([-47.5, -52.0]) == -47.5


def test_zero_crossing_sign():
    assert pump.zero_crossing((0.0, -2.0), (40e-12, 2.0)) == pytest.approx(20e-12)
    assert pump.zero_crossing((0.0, 2.0), (40e-12, 6.0)) == pytest.approx(-20e-12)


def test_line_currents_from_case():
    currents = pump.line_currents((CASES / "pump_current.log").read_text())
    assert sorted(currents) == [(0, 0, 0.9), (8, 0, 0.5), (8, 0, 0.9), (8, 0, 1.3)]
    up, down = currents[8, 0, 0.9]
    assert up == pytest.approx(330e-6)
    assert down == pytest.approx(326e-6)
    assert currents[0, 0, 0.9] == pytest.approx((238e-6, 236e-6))


def test_line_currents_count_the_return_into_the_other_line():
    # each pulse sinks from one line and puts half of its current back into both
    currents = pump.line_currents((CASES / "pump_current_return.log").read_text())
    up, down = currents[8, 0, 0.9]
    assert up == pytest.approx(330e-6)
    assert down == pytest.approx(326e-6)
    assert currents[0, 0, 0.9] == pytest.approx((238e-6, 236e-6))


@pytest.mark.parametrize("name", ["pump_current_truncated.log", "pump_current_garbled.log"])
def test_line_currents_reject_broken_log(name):
    with pytest.raises(pump.MeasurementError):
        pump.line_currents((CASES / name).read_text())


def test_line_currents_reject_missing_log():
    with pytest.raises(FileNotFoundError):
        pump.line_currents((CASES / "pump_current_absent.log").read_text())


@pytest.mark.parametrize("call", [
    lambda: pump.tone([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], 125e6),
    lambda: pump.tone([0.0, 1e-9], [0.0], 125e6),
    lambda: pump.tone(numpy.linspace(0, 10e-9, 50), numpy.zeros(50), 125e6),
    lambda: pump.pulses([0.0, 2e-9, 1e-9], [0.3, -0.3, 0.3]),
    lambda: pump.pulses(numpy.linspace(0, 1e-8, 100), numpy.full(100, -0.3)),
    lambda: pump.spur_dbc(math.nan, 0.0, 100e6, 50e6),
    lambda: pump.spur_dbc(0.0, 0.0, 100e6, 50e6),
    lambda: pump.worst([]),
    lambda: pump.worst([-50.0, math.nan]),
    lambda: pump.zero_crossing((0.0, 1.0), (40e-12, 1.0)),
    lambda: pump.step_size([250e-6]),
    lambda: pump.step_size([250e-6, 240e-6, 260e-6]),
    lambda: pump.step_size([250e-6, math.nan]),
    lambda: pump.charge_line([(40e-12, 1e-14)]),
    lambda: pump.charge_line([(40e-12, 1e-14), (40e-12, 2e-14)]),
    lambda: pump.charge_line([(40e-12, 1e-14), (80e-12, 1e-14)]),
    lambda: pump.charge_per_cycle(numpy.linspace(0, 2 * PERIOD, 100), numpy.zeros(100), 3),
    lambda: pump.settled(numpy.linspace(0, 2 * PERIOD, 100), numpy.zeros(100), 3),
    lambda: pump.oxide_stress([("m1", "d", "g", "s")], {"d": 0.5, "g": 1.2}),
    lambda: pump.oxide_stress([("m1", "d", "g", "s")], {"d": 0.5, "g": math.nan, "s": 0.0}),
    lambda: pump.oxide_stress([], {}),
    lambda: pump.node_voltages("v(a) = 1.2x\n"),
])
def test_garbled_input_fails(call):
    with pytest.raises(pump.MeasurementError):
        call()


def test_step_size_of_known_scale():
    means = [(19 + code) * 12.5e-6 for code in range(16)]
    step, smallest, largest = pump.step_size(means)
    assert smallest == pytest.approx(1 / 33, rel=1e-6)
    assert largest == pytest.approx(1 / 19, rel=1e-6)
    assert step == pytest.approx(numpy.mean([1 / (19 + code) for code in range(15)]), rel=1e-6)
    assert pump.step_size([237.5e-6 * 1.04 ** code for code in range(16)])[0] == pytest.approx(0.04)
    assert pump.step_size([237.5e-6 * 1.08 ** code for code in range(16)])[0] == pytest.approx(0.08)


def test_charge_per_cycle_of_pulses():
    # 330 uA for 100 ps in each 8 ns cycle is 33 fC a cycle
    time = numpy.arange(0, 10 * PERIOD, 1e-12)
    current = numpy.where((time % PERIOD) < 100e-12, 330e-6, 0.0)
    assert pump.charge_per_cycle(time, current, 6) == pytest.approx(33e-15, rel=0.02)
    assert pump.charge_per_cycle(time, -current, 6) == pytest.approx(-33e-15, rel=0.02)


def test_charge_line_gain_and_intercept_either_order():
    # 330 uA of gain with zero charge at 12 ps
    points = [(offset, 330e-6 * (offset - 12e-12)) for offset in (40e-12, 80e-12)]
    for ordered in (points, points[::-1]):
        gain, intercept = pump.charge_line(ordered)
        assert gain == pytest.approx(330e-6, rel=1e-6)
        assert intercept == pytest.approx(12e-12, abs=1e-15)
    gain, intercept = pump.charge_line([(offset, -charge) for offset, charge in points])
    assert gain == pytest.approx(-330e-6, rel=1e-6)


def test_settled_catches_drift():
    time, value = ripple(1e-3, cycles=10)
    drift, steady = pump.settled(time, value, 6)
    assert abs(drift) < 1e-5 and steady
    time, value = ripple(1e-3, cycles=10, drift=1e6)
    drift, steady = pump.settled(time, value, 6)
    assert drift == pytest.approx(1e6 * 5 * PERIOD, rel=0.02) and not steady
    drift, steady = pump.settled(time, 1.8 - value, 6)
    assert drift == pytest.approx(-1e6 * 5 * PERIOD, rel=0.02) and not steady


def test_start_checks():
    time = numpy.linspace(0, PERIOD, 100)
    low_pulse = numpy.full(100, -0.3)
    good = [time, numpy.full(100, 1.28), numpy.full(100, 0.52), low_pulse, low_pulse]
    pump.check_start(good, 1.28, 0.52, "good")
    with pytest.raises(pump.MeasurementError):
        pump.check_start(good, 0.52, 1.28, "swapped")
    with pytest.raises(pump.MeasurementError):
        pump.check_start([time, good[1], good[2], -low_pulse, low_pulse], 1.28, 0.52, "set")
    leaving = good[1].copy()
    leaving[50] = 1.35
    with pytest.raises(pump.MeasurementError):
        pump.check_start([time, leaving, good[2], low_pulse, low_pulse], 1.28, 0.52, "leaving")


NETLIST = """
.subckt inner a b vssa
xm1 a b vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer vdda vssa in out
xm2 out in vdda vdda sg13_lv_pmos w=1u l=0.13u
xm3 out in vssa vssa sg13_hv_nmos w=1u l=0.45u
xsub middle in vssa inner
.ends outer
"""


def test_thin_oxide_devices_are_flattened():
    devices = pump.thin_oxide_devices(NETLIST, "xtop", "outer", ["vdda", "0", "input", "output"])
    assert sorted(devices) == [("xtop.xm2", "output", "input", "vdda"), ("xtop.xsub.xm1", "xtop.middle", "input", "0")]
    with pytest.raises(pump.MeasurementError):
        pump.thin_oxide_devices(NETLIST, "xtop", "outer", ["vdda", "0", "input"])
    with pytest.raises(pump.MeasurementError):
        pump.thin_oxide_devices(NETLIST, "xtop", "missing", [])


def test_oxide_stress_picks_the_worst_in_either_order():
    devices = [("m1", "d1", "g1", "s1"), ("m2", "d2", "g2", "s2")]
    voltages = pump.node_voltages("v(d1) = 0.5\nv(g1) = 1.8\ns1 = 0.0\nd2 = 1.0\ng2 = 1.2\ns2 = 0.2\n")
    assert pump.oxide_stress(devices, voltages) == ("m1", pytest.approx(1.8))
    assert pump.oxide_stress(devices[::-1], voltages) == ("m1", pytest.approx(1.8))
    voltages["g1"] = 0.0
    assert pump.oxide_stress(devices, voltages) == ("m2", pytest.approx(1.0))


def test_sample_seed_from_signoff():
    assert pump.sample_seed({"SIGNOFF_SEED": ""}) is None
    assert pump.sample_seed({"SIGNOFF_SEED": "3"}) == 3
    for broken in ({"SIGNOFF_SEED": "three"}, {"SIGNOFF_SEED": "1.5"}, {}):
        with pytest.raises(pump.spice.SimulationError):
            pump.sample_seed(broken)


def test_sample_keeps_the_centre_current_alone():
    full = pump.current_cases()
    assert len(full) == 21 and len(set(full)) == 21
    assert pump.current_cases(full=False) == [(pump.CENTRE_CODE, 0, 0.9)]


def test_oscillator_gain_of_known_points():
    # 30 MHz over 0.2 V differential, 0.5 MHz over 50 mV common mode
    kvco, kcommon, at = pump.oscillator_gain([3.0e9, 2.97e9, 3.0005e9])
    assert kvco == pytest.approx(150e6, rel=1e-6)
    assert kcommon == pytest.approx(10e6, rel=1e-6)
    assert at == 3.0e9
    kvco, kcommon, _ = pump.oscillator_gain([2.97e9, 3.0e9, 2.9695e9])
    assert kvco == pytest.approx(150e6, rel=1e-6)
    assert kcommon == pytest.approx(-10e6, rel=1e-6)


@pytest.mark.parametrize("found", [[3.0e9, 2.97e9], [3.0e9, math.nan, 3.0e9], [3.0e9, 2.97e9, 0.0]])
def test_oscillator_gain_rejects_missing_points(found):
    with pytest.raises(pump.MeasurementError):
        pump.oscillator_gain(found)


def lock_columns(drift=0.0, width=10e-12, icp=330e-6, cycles=10):
    time = numpy.arange(0, cycles * PERIOD, 1e-12)
    common = 0.9 + drift * time + 1e-4 * numpy.sin(2 * math.pi * time / PERIOD)
    # a net charge of width at Icp, spread over the first nanosecond of each cycle
    net = numpy.where((time % PERIOD) < 1e-9, icp * width / 1e-9, 0.0)
    quiet = numpy.full(time.size, -0.3)
    return [time, common + 0.2, common - 0.2, quiet, quiet, net, numpy.zeros(time.size)]


def test_lock_state_reads_drift_and_net_charge():
    drift, residual, good = pump.lock_state(lock_columns(), 330e-6)
    assert abs(drift) < 1e-5 and residual == pytest.approx(10e-12, rel=0.05) and good
    drift, residual, good = pump.lock_state(lock_columns(drift=1e6), 330e-6)
    assert drift == pytest.approx(5 * PERIOD * 1e6, rel=0.02) and not good
    drift, residual, good = pump.lock_state(lock_columns(width=30e-12), 330e-6)
    assert residual == pytest.approx(30e-12, rel=0.05) and not good


@pytest.mark.parametrize("first, runs", [({}, [(24, "lock_+1")]),
                                         ({"drift": 1e6}, [(24, "lock_+1"), (64, "lock_+1_long")]),
                                         ({"width": 30e-12}, [(24, "lock_+1"), (64, "lock_+1_long")])])
def test_sample_lock_runs_again_only_when_unsettled(first, runs):
    made = []

    def run(cycles, name):
        made.append((cycles, name))
        return lock_columns(**(first if len(made) == 1 else {}))

    columns = pump.sample_lock(run, 330e-6, "lock_+1", cycles=24, longest=64)
    assert made == runs
    assert pump.lock_state(columns, 330e-6)[2]


def test_run_stepped_moves_to_the_fine_step_only_on_a_small_time_step(monkeypatch):
    ran = []

    def fake(name, text):
        ran.append(text)
        if len(ran) == 1:
            raise pump.spice.SimulationError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 2.3e-09)")
        return "log"

    monkeypatch.setattr(pump.spice, "run", fake)
    assert pump.run_stepped("lock", lambda step: f"tran {step:g}") == "log"
    assert ran == [f"tran {pump.STEP:g}", f"tran {pump.FINE_STEP:g}"]

    ran.clear()
    assert pump.run_stepped("lock", lambda step: f"tran {step:g}", steps=(20e-12, 10e-12, 5e-12)) == "log"
    assert ran == ["tran 2e-11", "tran 1e-11"]


def test_run_stepped_raises_other_failures_at_once(monkeypatch):
    ran = []

    def fake(name, text):
        ran.append(text)
        raise pump.spice.SimulationError(f"{name}: ngspice failed (Error: no such model)")

    monkeypatch.setattr(pump.spice, "run", fake)
    with pytest.raises(pump.spice.SimulationError, match="no such model"):
        pump.run_stepped("lock", lambda step: f"tran {step:g}")
    assert len(ran) == 1


def test_run_stepped_fails_when_the_fine_step_fails(monkeypatch):
    def fake(name, text):
        raise pump.spice.SimulationError(f"{name}: ngspice failed (Timestep too small)")

    monkeypatch.setattr(pump.spice, "run", fake)
    with pytest.raises(pump.spice.SimulationError):
        pump.run_stepped("lock", lambda step: f"tran {step:g}")


def alternating_charges(charges, cycles=8, first=2e-9):
    # 330 uA for the width that gives each cycle's charge, the charges taken in turn from the first edge
    time = numpy.arange(0, first + cycles * PERIOD + 0.5e-12, 1e-12)
    cycle = numpy.floor((time - first) / PERIOD).astype(int)
    width = numpy.array([charges[k % len(charges)] / 330e-6 for k in range(cycles + 1)])
    inside = (cycle >= 0) & ((time - first) % PERIOD < width[numpy.clip(cycle, 0, cycles)])
    return time, numpy.where(inside, 330e-6, 0.0)


def test_phase_charges_of_alternating_pulses_either_order():
    time, current = alternating_charges([33e-15, 66e-15])
    assert pump.phase_charges(time, current, 6, 2) == pytest.approx([33e-15, 66e-15], rel=0.03)
    time, current = alternating_charges([66e-15, 33e-15])
    assert pump.phase_charges(time, current, 6, 2) == pytest.approx([66e-15, 33e-15], rel=0.03)
    assert pump.phase_charges(time, -current, 6, 2) == pytest.approx([-66e-15, -33e-15], rel=0.03)


def test_phase_charges_of_four_phases():
    charges = [20e-15, 40e-15, 60e-15, 80e-15]
    time, current = alternating_charges(charges, cycles=14)
    assert pump.phase_charges(time, current, 12, 4) == pytest.approx(charges, rel=0.03)


@pytest.mark.parametrize("call", [
    lambda time, current: pump.phase_charges(time, current, 6, 4),
    lambda time, current: pump.phase_charges(time, current, 10, 2),
    lambda time, current: pump.phase_charges(time[:-100], current[:-100], 6, 2),
    lambda time, current: pump.phase_charges(time, numpy.where(time > 30e-9, math.nan, current), 6, 2),
    lambda time, current: pump.phase_charges(time[::-1], current, 6, 2),
])
def test_phase_charges_reject_what_cannot_be_shared(call):
    with pytest.raises(pump.MeasurementError):
        call(*alternating_charges([33e-15, 66e-15]))


def test_divider_edges_take_the_offsets_in_turn():
    corners = pump.divider_edges((0.0, 40e-12), 3)
    rising = [time for (time, high), (_, later) in zip(corners, corners[1:]) if not high and later]
    assert rising == pytest.approx([2e-9, 2e-9 + PERIOD + 40e-12, 2e-9 + 2 * PERIOD, 2e-9 + 3 * PERIOD + 40e-12], abs=1e-16)
    times = [time for time, _ in corners]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the swapped order moves the other cycles
    rising = [time for (time, high), (_, later) in zip(pump.divider_edges((40e-12, 0.0), 1), pump.divider_edges((40e-12, 0.0), 1)[1:])
              if not high and later]
    assert rising == pytest.approx([2e-9 + 40e-12, 2e-9 + PERIOD], abs=1e-16)
    with pytest.raises(pump.MeasurementError):
        pump.divider_edges((0.0, 3e-9), 3)
    with pytest.raises(pump.MeasurementError):
        pump.divider_edges((), 3)


def test_clocks_keep_the_pulse_for_one_offset():
    here = {"vdd": 1.8, "vddl": 1.2}
    assert "pulse(1.5 1.8 2.1e-09 " in pump.clocks(here, 100e-12)
    text = pump.clocks(here, (0.0, 40e-12), 2)
    assert "pwl(" in text and "2.040000000e-09 1.8" in text and "1.004000000e-08 1.5" in text
