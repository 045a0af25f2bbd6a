import math

import numpy
import pytest

import characterise
from model.filter import Filter
from spice import SimulationError

FILTER_FREQUENCIES = numpy.logspace(4, math.log10(62.5e6), 31)


def band(controls=(-0.8, -0.4, 0.0, 0.4, 0.8), frequencies=(2950e6, 2990e6, 3020e6, 3050e6, 3080e6), number=2):
    return characterise.Band(band=number, controls=controls, frequencies=frequencies, capacitances=(2.4e-12, 2.5e-12, 2.6e-12, 2.7e-12, 2.8e-12),
                             divider_delay=140e-12, common_mode_gain=5e6)


def test_oscillator_frequency_known_answer():
    time = numpy.arange(0, 20e-9, 5e-12)
    tank = numpy.sin(2 * math.pi * 3.05e9 * time + 0.3)
    assert characterise.oscillator_frequency(time, tank, 8e-9, 20e-9) == pytest.approx(3.05e9, rel=1e-4)
    assert characterise.oscillator_frequency(time, tank, 8e-9, 20e-9) != pytest.approx(2 * 3.05e9, rel=0.1)


def test_oscillator_frequency_dead_oscillator_fails():
    time = numpy.arange(0, 20e-9, 5e-12)
    with pytest.raises(SimulationError):
        characterise.oscillator_frequency(time, numpy.full(time.size, 1e-3), 8e-9, 20e-9)


def port_run(capacitance, ripple=20e-6):
    """Source currents of the two lines for the bench's differential step into a known capacitance."""
    time = numpy.arange(0, characterise.OSCILLATOR_STOP + 4e-12, 2e-12)
    start = characterise.OSCILLATOR_STEP_AT
    slope = numpy.where((time >= start) & (time < start + 100e-12), characterise.CONTROL_STEP / 2 / 100e-12, 0.0)
    noise = ripple * numpy.sin(2 * math.pi * 6e9 * time)
    # a source that raises its line delivers current, which ngspice reports as negative
    return time, -capacitance * slope + noise, capacitance * slope + noise


def test_port_capacitance_known_answer():
    time, positive, negative = port_run(2.6e-12)
    assert characterise.port_capacitance(time, positive, negative, characterise.CONTROL_STEP) == pytest.approx(2.6e-12, rel=0.02)
    time, positive, negative = port_run(1.3e-12)
    assert characterise.port_capacitance(time, positive, negative, characterise.CONTROL_STEP) == pytest.approx(1.3e-12, rel=0.02)


def test_port_capacitance_swapped_lines_fail():
    time, positive, negative = port_run(2.6e-12)
    with pytest.raises(SimulationError):
        characterise.port_capacitance(time, negative, positive, characterise.CONTROL_STEP)


def test_port_capacitance_short_run_fails():
    time, positive, negative = port_run(2.6e-12)
    inside = time < characterise.CHARGE_AFTER[0]
    with pytest.raises(SimulationError):
        characterise.port_capacitance(time[inside], positive[inside], negative[inside], characterise.CONTROL_STEP)


def test_divider_delay_known_answer():
    tank = numpy.arange(100) / 3e9
    divider = tank[[24, 48, 72]] + 140e-12
    assert characterise.divider_delay(tank, divider) == pytest.approx(140e-12)
    with pytest.raises(SimulationError):
        characterise.divider_delay(tank, [tank[0] - 1e-9])


def test_band_interpolates_and_inverts():
    fitted = band()
    assert fitted.frequency(0.2) == pytest.approx(3035e6)
    assert fitted.control(3035e6) == pytest.approx(0.2)
    assert fitted.gain(0.2) == pytest.approx(75e6)
    assert fitted.gain(-0.6) == pytest.approx(100e6)
    assert fitted.capacitance(0.2) == pytest.approx(2.65e-12)


@pytest.mark.parametrize("control", [-0.81, 0.85])
def test_band_control_outside_the_fitted_span_fails(control):
    with pytest.raises(SimulationError):
        band().frequency(control)


def test_band_frequency_outside_the_band_fails():
    with pytest.raises(SimulationError):
        band().control(3100e6)


def test_choose_band_takes_most_margin_in_either_order():
    low = band(frequencies=(2900e6, 2940e6, 2970e6, 3000e6, 3030e6), number=1)
    high = band(frequencies=(3000e6, 3040e6, 3070e6, 3100e6, 3130e6), number=2)
    assert characterise.choose_band((low, high), 3025e6).band == 2
    assert characterise.choose_band((high, low), 3025e6).band == 2
    assert characterise.choose_band((high, low), 3005e6).band == 1
    with pytest.raises(SimulationError):
        characterise.choose_band((low, high), 3200e6)


def pump_log(up, down, fast=3.9):
    lines = [f"up_code{code} = {value:.6e}" for code, value in enumerate(up)]
    lines += [f"down_code{code} = {value:.6e}" for code, value in enumerate(down)]
    lines += [f"up_fast = {fast * up[characterise.CENTRE_CODE]:.6e}", f"down_fast = {fast * down[characterise.CENTRE_CODE]:.6e}"]
    return "\n".join(lines)


def test_pump_currents_read_by_code():
    up = [(19 + code) * 12.5e-6 for code in range(16)]
    down = [(19 + code) * 12.4e-6 for code in range(16)]
    currents = characterise.read_pump_currents(pump_log(up, down), characterise.CODES)
    assert currents.up[3] == pytest.approx(275e-6) and currents.down[3] == pytest.approx(272.8e-6)
    assert currents.fast_ratio == pytest.approx(3.9)


def test_pump_currents_missing_or_falling_fail():
    up = [(19 + code) * 12.5e-6 for code in range(16)]
    text = pump_log(up, up).replace("down_code7 =", "down_code77 =")
    with pytest.raises(SimulationError):
        characterise.read_pump_currents(text, characterise.CODES)
    with pytest.raises(SimulationError):
        characterise.read_pump_currents(pump_log(up[::-1], up), characterise.CODES)


def test_pump_charge_known_answer_and_sign():
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][1] + 1e-9, 10e-12)
    assert characterise.pump_charge(time, numpy.full(time.size, 1e-6), windows) == pytest.approx(1e-6 * characterise.PERIOD, rel=1e-3)
    assert characterise.pump_charge(time, numpy.full(time.size, -2e-6), windows) == pytest.approx(-2e-6 * characterise.PERIOD, rel=1e-3)


def test_settled_charge_known_answer_and_drift():
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][1] + 1e-9, 10e-12)
    # a current that settled long before the read cycles
    settled = -2e-6 + 1e-6 * numpy.exp(-time / 4e-9)
    charge = characterise.settled_charge(time, settled, windows, "settled")
    assert charge == pytest.approx(-2e-6 * characterise.PERIOD, rel=1e-3)
    # one that still moves 2 fC a cycle: 0.25 uA over the read cycles
    drifting = -2e-6 + 0.25e-6 * time / characterise.PERIOD
    with pytest.raises(SimulationError, match="has not settled"):
        characterise.settled_charge(time, drifting, windows, "drifting")
    with pytest.raises(SimulationError, match="has not settled"):
        characterise.settled_charge(time, -drifting, windows, "drifting")


def test_pump_charge_short_run_fails():
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][0], 10e-12)
    with pytest.raises(SimulationError):
        characterise.pump_charge(time, numpy.full(time.size, 1e-6), windows)


def pulses(widths, level=0.3):
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][1] + 1e-9, 2e-12)
    signal = numpy.full(time.size, -level)
    for (start, _), width in zip(windows, widths):
        edge = start + characterise.PERIOD / 4
        signal[(time >= edge) & (time < edge + width)] = level
    return time, signal, windows


def test_pulse_width_and_common_mode_charge_known_answer():
    time, signal, windows = pulses([150e-12] * 4)
    assert characterise.pulse_width(time, signal, windows) == pytest.approx(150e-12, abs=3e-12)
    current = numpy.where(signal > 0, 800e-6, 0.0) + 10e-6
    assert characterise.common_mode_charge(time, current, windows) == pytest.approx(800e-6 * 150e-12, rel=0.03)


def test_common_mode_charge_short_run_fails():
    time, signal, windows = pulses([150e-12] * 4)
    inside = time < windows[-1][0]
    current = numpy.where(signal > 0, 800e-6, 0.0)
    with pytest.raises(SimulationError):
        characterise.common_mode_charge(time[inside], current[inside], windows)


def test_pulse_width_two_pulses_in_a_cycle_fail():
    time, signal, windows = pulses([150e-12] * 4)
    start = windows[1][0] + 0.7 * characterise.PERIOD
    signal[(time >= start) & (time < start + 100e-12)] = 0.3
    with pytest.raises(SimulationError):
        characterise.pulse_width(time, signal, windows)


def filter_listing(path, network, scale=1.0):
    """An ngspice AC listing of the drawn network under a floating 1 A source."""
    s = 2j * math.pi * FILTER_FREQUENCIES
    zero = 1 / (network.r1 + 1 / (s * network.c1))
    pole = 1 / (network.r3 + 1 / (s * network.c3))
    node = scale * 2 / (s * network.c2 + zero + pole)
    far = node / (1 + s * network.r3 * network.c3)
    data = numpy.column_stack([FILTER_FREQUENCIES, node.real, node.imag, FILTER_FREQUENCIES, far.real, far.imag])
    numpy.savetxt(path, data)


def test_filter_fit_recovers_values(tmp_path):
    truth = Filter(c1=208e-12, r1=4.2e3, c2=5.7e-12, r3=4.86e3, c3=2.8e-12)
    filter_listing(tmp_path / "filter.txt", truth)
    fitted = characterise.fit_filter(tmp_path / "filter.txt")
    for name in ("c1", "r1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01)


def test_filter_fit_sees_a_doubled_capacitor(tmp_path):
    truth = Filter(c1=208e-12, r1=4.2e3, c2=5.7e-12, r3=4.86e3, c3=5.6e-12)
    filter_listing(tmp_path / "filter.txt", truth)
    assert characterise.fit_filter(tmp_path / "filter.txt").c3 == pytest.approx(5.6e-12, rel=0.01)


def test_filter_fit_rejects_a_network_it_cannot_match(tmp_path):
    path = tmp_path / "filter.txt"
    flat = numpy.full(FILTER_FREQUENCIES.size, 1e3)
    numpy.savetxt(path, numpy.column_stack([FILTER_FREQUENCIES, flat, flat, FILTER_FREQUENCIES, flat, -flat]))
    with pytest.raises(SimulationError):
        characterise.fit_filter(path)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "nan " * 6 + "\n" + "1 " * 6 + "\n"])
def test_filter_fit_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "filter.txt"
    path.write_text(text * 10)
    with pytest.raises(SimulationError):
        characterise.fit_filter(path)


def test_filter_fit_missing_listing_fails(tmp_path):
    with pytest.raises(SimulationError):
        characterise.fit_filter(tmp_path / "absent.txt")


def test_top_wire_reads_the_top_netlist():
    assert characterise.top_wire("ctrl_p") == pytest.approx(50e-15)
    with pytest.raises(SimulationError):
        characterise.top_wire("nonet")


def test_top_body_swaps_blocks_by_instance():
    body = characterise.top_body()
    assert " vssa " not in body
    removed = characterise.replace_instances(body, {"xvco", "xmmd"}, ["xoscillator a b c"])
    names = [line.split()[0] for line in removed.splitlines() if line.split()]
    assert "xvco" not in names and "xmmd" not in names and "xpfd" in names
    assert names[-1] == "xoscillator"


def test_detector_error_known_answer_and_sign():
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][1] + 1e-9, 2e-12)
    edges = numpy.array([start + characterise.PERIOD / 4 for start, _ in windows])

    def clock(at):
        value = numpy.full(time.size, -0.3)
        for edge in at:
            value[(time >= edge) & (time < edge + characterise.PERIOD / 2)] = 0.3
        return value

    assert characterise.detector_error(time, clock(edges), clock(edges + 120e-12), windows) == pytest.approx(120e-12, abs=3e-12)
    assert characterise.detector_error(time, clock(edges + 120e-12), clock(edges), windows) == pytest.approx(-120e-12, abs=3e-12)
    with pytest.raises(SimulationError):
        characterise.detector_error(time, clock(edges), clock(edges[:-1]), windows)


def synthetic_tuning(spans, gains, turn=0.0):
    """A run_tuning stand-in: each band tunes linearly over its span, and a raised common mode moves it by its gain,
    which changes by turn a volt of control."""
    asked = []

    def run_tuning(folder, points, divider, workers, also=()):
        asked.append(list(points))
        found = {}
        for band, control, common in points:
            gain = gains[band] + turn * control
            frequency = 2.85e9 + 0.1e9 * band + spans[band] * control / 1.6 + gain * (common - characterise.COMMON)
            found[(band, control, common)] = characterise.TuningPoint(band, control, common, frequency, 2.6e-12, math.nan)
        return found

    return run_tuning, asked


SPANS, GAINS = {0: 166e6, 1: 182e6, 2: 201e6, 3: 222e6}, {0: -6e6, 1: -6.5e6, 2: -7e6, 3: -7.7e6}


def test_oscillator_measures_the_common_mode_at_every_control_of_the_chosen_band(monkeypatch):
    run_tuning, asked = synthetic_tuning(SPANS, GAINS, turn=-20e6)
    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    bands = characterise.oscillator("unused", common_bands=(3,))
    assert len(asked) == 1
    raised = characterise.COMMON + characterise.COMMON_STEP
    assert [point for point in asked[0] if point[2] != characterise.COMMON] == [(3, control, raised) for control in characterise.CONTROLS]
    # -7.7 MHz/V at zero control, -20 MHz/V more a volt: +8.3 at -0.8 V, -23.7 at +0.8 V
    assert bands[3].common_mode_gains == pytest.approx([-7.7e6 - 20e6 * control for control in characterise.CONTROLS])
    assert bands[3].common_mode_gains[0] > 0 > bands[3].common_mode_gains[-1]
    assert bands[3].common_mode_gain == pytest.approx(-7.7e6)
    assert all(math.isnan(band.common_mode_gain) and band.common_mode_gains == () for band in bands[:3])
    assert bands[0].frequencies[-1] - bands[0].frequencies[0] == pytest.approx(166e6)


def test_oscillator_measures_every_band_at_every_control_by_default(monkeypatch):
    run_tuning, asked = synthetic_tuning(SPANS, GAINS, turn=5e6)
    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    bands = characterise.oscillator("unused")
    assert len(asked) == 1 and len(asked[0]) == 2 * 4 * len(characterise.CONTROLS)
    assert [band.common_mode_gain for band in bands] == pytest.approx([-6e6, -6.5e6, -7e6, -7.7e6])
    for band in bands:
        assert band.common_mode_gains == pytest.approx([GAINS[band.band] + 5e6 * control for control in characterise.CONTROLS])


def test_tuning_names_tell_the_raised_common_mode_and_the_control_apart():
    raised = characterise.COMMON + characterise.COMMON_STEP
    names = {characterise.tuning_name(band, control, common) for band in (0, 3) for control in characterise.CONTROLS
             for common in (characterise.COMMON, raised)}
    assert len(names) == 2 * 2 * len(characterise.CONTROLS)
    assert characterise.tuning_name(3, -0.4, raised) == "oscillator_b3_cm-400mv"
    assert characterise.tuning_name(3, -0.4, characterise.COMMON) == "oscillator_b3_-400mv"


def test_tuning_point_without_the_step_has_no_capacitance(tmp_path):
    time = numpy.arange(0, characterise.OSCILLATOR_STEP_AT, 5e-12)
    tank = numpy.sin(2 * math.pi * 3.05e9 * time)
    columns = [time, tank, time, numpy.sin(2 * math.pi * 0.127e9 * time), time, numpy.zeros(time.size), time, numpy.zeros(time.size)]
    numpy.savetxt(tmp_path / "run.txt", numpy.column_stack(columns))
    point = characterise.tuning_point(tmp_path / "run.txt", 3, 0.0, characterise.COMMON + characterise.COMMON_STEP, divider=False, step=False)
    assert point.frequency == pytest.approx(3.05e9, rel=1e-4)
    assert math.isnan(point.capacitance)
    with pytest.raises(SimulationError):
        characterise.tuning_point(tmp_path / "run.txt", 3, 0.0, divider=False)


def test_oscillator_starts_the_other_jobs_first(monkeypatch):
    asked = []
    monkeypatch.setattr(characterise, "run_decks", lambda jobs, folder, workers: asked.extend(name for name, _ in jobs))
    monkeypatch.setattr(characterise, "tuning_point", lambda path, band, control, common, divider=True, step=True:
                        characterise.TuningPoint(band, control, common, 2.85e9 + 0.1e9 * band + (1 + 0.1 * band) * 1e8 * control + 1e6 * common,
                                                 2.6e-12 if step else math.nan, math.nan))
    bands = characterise.oscillator("unused", divider=False, common_bands=(3,), also=[("divider_delay_b1", "text")])
    assert asked[0] == "divider_delay_b1" and len(asked) == 1 + 20 + 5
    assert asked[-1] == "oscillator_b3_cm+800mv"
    assert bands[3].common_mode_gain == pytest.approx(1e6) and math.isnan(bands[2].common_mode_gain)


def test_divider_delay_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "tuning_point", lambda path, band, control, step: characterise.TuningPoint(
        band, control, characterise.COMMON, 2.9e9, math.nan, math.nan))
    with pytest.raises(SimulationError):
        characterise.read_divider_delay(tmp_path)
    monkeypatch.setattr(characterise, "tuning_point", lambda path, band, control, step: characterise.TuningPoint(
        band, control, characterise.COMMON, 2.9e9, math.nan, 139e-12))
    assert characterise.read_divider_delay(tmp_path) == 139e-12


# the bench's pool

def test_pool_runs_the_lowest_rank_first_in_submission_order():
    import threading

    ran = []
    gate = threading.Event()
    with characterise.Pool(1) as pool:
        pool.submit(0, gate.wait)
        futures = [pool.submit(rank, ran.append, name) for rank, name in ((2, "late"), (0, "first"), (1, "middle"), (0, "second"))]
        gate.set()
        for future in futures:
            future.result()
    assert ran == ["first", "second", "middle", "late"]


def test_pool_gives_a_run_its_error_and_cancels_the_queue_on_leaving():
    import threading

    def broken():
        raise SimulationError("oscillator_b0_+0mv: ngspice failed")

    gate, hold = threading.Event(), threading.Event()
    with pytest.raises(SimulationError, match="ngspice failed"):
        with characterise.Pool(1) as pool:
            pool.submit(0, gate.wait)
            failed = pool.submit(0, broken)
            pool.submit(0, hold.wait, 0.5)
            waiting = pool.submit(1, lambda: "never")
            gate.set()
            failed.result()
    assert waiting.cancelled()
    with pytest.raises(SimulationError, match="closed"):
        pool.submit(0, lambda: None)


# the oscillator decks' start

def oscillator_circuit(control, band_bits="band0 0"):
    level = 0.9 + control / 2
    return (f"xband {band_bits}\nvctrl_p ctrl_p 0 pwl(0 0.90000 5.0000e-10 0.90000 1.5000e-09 {level:.5f})\n"
            f"vctrl_n ctrl_n 0 pwl(0 0.90000 5.0000e-10 0.90000 1.5000e-09 {1.8 - level:.5f})\nxldo vdda 0 en vbg vreg ldo\n")


def test_every_control_of_a_band_shares_one_start(monkeypatch, tmp_path):
    solved = []
    monkeypatch.setattr(characterise, "STARTS", {})
    monkeypatch.setattr(characterise, "reference_values", lambda folder: {"vreg": 1.4})
    monkeypatch.setattr(characterise.operating, "seed", lambda name, held, *rest: solved.append((name, held)) or f".nodeset {name}")
    texts = [characterise.oscillator_start(f"oscillator_b0_{k}", 0, oscillator_circuit(control), tmp_path, False)
             for k, control in enumerate((-0.8, 0.0, 0.8))]
    other = characterise.oscillator_start("oscillator_b1_+0mv", 1, oscillator_circuit(0.0, "band0 vddl"), tmp_path, False)
    assert [name for name, _ in solved] == ["oscillator_b0", "oscillator_b1"]
    assert all(text.endswith("\n.nodeset oscillator_b0") and "pwl(" in text for text in texts)
    assert other.endswith(".nodeset oscillator_b1")
    # the held circuit holds both lines at the preset common mode
    assert "vctrl_p ctrl_p 0 0.90000\nvctrl_n ctrl_n 0 0.90000" in solved[0][1]
    with pytest.raises(SimulationError, match="control line sources"):
        characterise.oscillator_start("oscillator_b2_+0mv", 2, "vctrl_p ctrl_p 0 0.9\n", tmp_path, False)


def test_a_deck_with_the_divider_starts_from_its_parts_at_every_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "STARTS", {})
    monkeypatch.setattr(characterise, "reference_values", lambda folder: {"vreg": 1.4, "xldo.n1": 1.1, "vbg": 1.2})
    monkeypatch.setattr(characterise.operating, "seed", lambda *arguments: pytest.fail("the held operating point was tried"))
    asked = []

    def block_start(name, circuit, folder, references, parts, outputs, starts, toggled):
        asked.append((name, parts))
        assert "vhold_regulator vreg 0 1.400000" in circuit
        return {"band0": 0.0, "ctrl_p": 0.9, "xband.t": 30.0, "vhold_x": 1.0, "en": 1.2, "vdda": 1.8, "vbg": 1.2}

    monkeypatch.setattr(characterise.operating, "block_start", block_start)
    text = characterise.oscillator_start("divider_delay_b1", 1, oscillator_circuit(0.0, "band0 en vdda"), tmp_path, True)
    assert asked == [("divider_delay_b1", characterise.DIVIDER_PARTS)]
    card = text[text.index("\n.ic ") + 1:]
    assert "v(vreg)=1.400000" in card and "v(xldo.n1)=1.100000" in card and "v(band0)=0.000000" in card
    assert "ctrl_p" not in card and "xband.t" not in card and "vhold_x" not in card
    # a net of the deck that the start leaves without a value fails
    monkeypatch.setattr(characterise, "STARTS", {})
    monkeypatch.setattr(characterise.operating, "block_start", lambda *arguments: {"band0": 0.0})
    with pytest.raises(SimulationError, match="no initial condition for .*en"):
        characterise.oscillator_start("divider_delay_b1", 1, oscillator_circuit(0.0, "band0 en vdda"), tmp_path, True)


# pump decks

CORNER = {"name": "tt", "vdd": 1.8, "vddl": 1.2, "folder": None}


def pwl_points(line):
    values = [float(word) for word in line[line.index("pwl(") + 4:line.index(")")].split()]
    return numpy.array(values[0::2]), numpy.array(values[1::2])


@pytest.mark.parametrize("lag", [300e-12, -700e-12, 700e-12])
def test_divider_source_puts_its_first_edge_with_the_reference_and_the_rest_at_the_lag(lag):
    times, levels = pwl_points(characterise.divider_source("vdiv_p div_source_p 0", 500e-12, lag, 1.5, 1.8))
    assert numpy.all(numpy.diff(times) >= 0)
    rises = times[1:][(levels[1:] == 1.8) & (levels[:-1] == 1.5)] - 40e-12
    expected = [characterise.PUMP_START + 500e-12] + [characterise.PUMP_START + k * characterise.PERIOD + 500e-12 + lag
                                                      for k in range(1, characterise.PUMP_CYCLES + 1)]
    assert rises == pytest.approx(expected, abs=1e-15)
    # the complementary line falls where this one rises
    times_n, levels_n = pwl_points(characterise.divider_source("vdiv_n div_source_n 0", 500e-12, lag, 1.8, 1.5))
    falls = times_n[1:][(levels_n[1:] == 1.5) & (levels_n[:-1] == 1.8)] - 40e-12
    assert falls == pytest.approx(expected, abs=1e-15)


def test_pump_deck_refuses_a_lag_that_leaves_no_room(monkeypatch):
    monkeypatch.setattr(characterise.spice, "corner", lambda: CORNER)
    with pytest.raises(SimulationError):
        characterise.pump_gain_deck("pump_curve", 500e-12, characterise.PERIOD / 2, 8)


def test_pump_decks_of_a_code_share_one_start(monkeypatch, tmp_path):
    solved = []
    monkeypatch.setattr(characterise.spice, "corner", lambda: {**CORNER, "folder": tmp_path})
    monkeypatch.setattr(characterise, "STARTS", {})
    monkeypatch.setattr(characterise, "reference_values", lambda folder: {"vreg": 1.4})
    monkeypatch.setattr(characterise.operating, "seed", lambda name, held, *rest: solved.append((name, held)) or f".nodeset {name}")
    texts = [characterise.pump_gain_deck(f"pump_{k}", 500e-12, lag, 8) for k, lag in enumerate((-700e-12, 0.0, 700e-12))]
    other = characterise.pump_gain_deck("pump_other", 500e-12, 100e-12, 3)
    assert [name for name, _ in solved] == ["pump_code8", "pump_code3"]
    assert all(".nodeset pump_code8" in text for text in texts) and ".nodeset pump_code3" in other
    # the held circuit holds the divider's sources at their first level
    assert "vdiv_p div_source_p 0 1.5000\n" in solved[0][1] and "vdiv_n div_source_n 0 1.8000\n" in solved[0][1]
    assert all("vdiv_p div_source_p 0 pwl(" in text for text in texts)


# charge curve

ZERO_ERROR = 1e-12
PATH_OFFSET = 56e-12


def bent_point(lag):
    """Error lag + 56 ps; 500 uA a second of error within 50 ps of zero at +1 ps and 335 uA beyond; common 335 uA a second less 40 fC."""
    error = lag + PATH_OFFSET
    distance = error - ZERO_ERROR
    near = numpy.clip(distance, -50e-12, 50e-12)
    charge = 500e-6 * near + 335e-6 * (distance - near)
    return error, charge, 335e-6 * abs(distance) - 40e-15


def test_curve_names_keep_the_lead_and_lag_runs_and_tell_every_lag_apart():
    names = [name for name, _, _, _ in characterise.curve_jobs(500e-12, characterise.CURVE_COARSE)]
    assert "pump_lead" in names and "pump_lag" in names
    assert characterise.PUMP_OFFSET in characterise.CURVE_COARSE and -characterise.PUMP_OFFSET in characterise.CURVE_COARSE
    lags = characterise.CURVE_COARSE + tuple(-55e-12 + step for step in characterise.CURVE_FINE)
    assert len({characterise.curve_name(lag) for lag in lags}) == len(lags)
    assert characterise.curve_name(-130e-12) == "pump_curve_m130ps" and characterise.curve_name(130e-12) == "pump_curve_p130ps"


def test_fine_lags_sit_about_the_coarse_zero_apart_from_the_coarse_lags():
    coarse = {lag: bent_point(lag) for lag in characterise.CURVE_COARSE}
    fine = characterise.fine_lags(coarse)
    true_lag = ZERO_ERROR - PATH_OFFSET
    assert len(fine) >= 10
    centre = fine[len(fine) // 2]
    assert abs(numpy.median(fine) - true_lag) < 20e-12 and abs(centre - true_lag) < 30e-12
    assert all(min(abs(lag - other) for other in characterise.CURVE_COARSE) >= characterise.CURVE_APART for lag in fine)
    assert all(abs(round(lag * 1e12) - lag * 1e12) < 1e-6 for lag in fine)


def test_assembled_curve_known_answer():
    points = {lag: bent_point(lag) for lag in characterise.CURVE_COARSE}
    points.update({lag: bent_point(lag) for lag in characterise.fine_lags(points)})
    curve = characterise.assembled_curve(points, 8)
    assert curve.code == 8
    assert curve.zero == pytest.approx(ZERO_ERROR, abs=0.01e-12)
    assert curve.gain == pytest.approx(500e-6, rel=1e-6)
    assert list(curve.errors) == sorted(curve.errors) and len(curve.errors) == len(points)
    # common-mode charge referred to its value at the zero, read straight between the points either side
    sink = [335e-6 * abs(error - ZERO_ERROR) for error in curve.errors]
    at_zero = numpy.interp(ZERO_ERROR, curve.errors, sink)
    assert 0 < at_zero < 335e-6 * 16e-12
    assert curve.common_charges == pytest.approx([value - at_zero for value in sink], abs=1e-20)
    assert numpy.interp(curve.zero, curve.errors, curve.common_charges) == pytest.approx(0.0, abs=1e-20)
    assert curve.charges[0] == pytest.approx(bent_point(-700e-12)[1])


def test_assembled_curve_in_either_order_of_its_points():
    points = {lag: bent_point(lag) for lag in characterise.CURVE_COARSE}
    points.update({lag: bent_point(lag) for lag in characterise.fine_lags(points)})
    backwards = dict(reversed(list(points.items())))
    assert characterise.assembled_curve(backwards, 8) == characterise.assembled_curve(points, 8)


def test_curve_with_too_few_points_near_zero_or_a_short_span_fails():
    coarse = {lag: bent_point(lag) for lag in characterise.CURVE_COARSE}
    with pytest.raises(SimulationError, match="within"):
        characterise.assembled_curve(coarse, 8)
    whole = dict(coarse)
    whole.update({lag: bent_point(lag) for lag in characterise.fine_lags(coarse)})
    short = {lag: point for lag, point in whole.items() if abs(lag) < 500e-12}
    with pytest.raises(SimulationError, match="spans"):
        characterise.assembled_curve(short, 8)


def test_curve_whose_errors_or_charges_do_not_rise_fails():
    points = {lag: bent_point(lag) for lag in characterise.CURVE_COARSE}
    swapped = dict(points)
    swapped[700e-12], swapped[400e-12] = points[400e-12], points[700e-12]
    with pytest.raises(SimulationError, match="does not rise with the divider"):
        characterise.fine_lags(swapped)
    # a detector that pairs the far lead with the next divider edge reads a whole-cycle down pulse
    wrapped = dict(points)
    wrapped[700e-12] = (points[700e-12][0], -2.4e-12, points[700e-12][2])
    with pytest.raises(SimulationError, match="charge does not rise"):
        characterise.fine_lags(wrapped)


def write_run(path, reference_edges, divider_edges, current, quiet):
    """A pump run's wrdata listing: the up pulse from each reference edge to its divider edge, and both lines' sink."""
    windows = characterise.cycle_windows()
    time = numpy.arange(0, windows[-1][1] + 1e-9, 1e-12)
    drawn = numpy.zeros(time.size)
    for first, second in zip(reference_edges, divider_edges):
        drawn[(time >= min(first, second)) & (time < max(first, second))] = current if second > first else -current

    def clock(edges):
        value = numpy.full(time.size, -0.3)
        for edge in edges:
            value[(time >= edge) & (time < edge + characterise.PERIOD / 2)] = 0.3
        return value

    columns = [drawn, numpy.abs(drawn) + quiet, numpy.zeros(time.size), numpy.zeros(time.size), clock(reference_edges),
               clock(divider_edges)]
    numpy.savetxt(path, numpy.column_stack([value for column in columns for value in (time, column)]))


@pytest.mark.parametrize("lag", [120e-12, -250e-12])
def test_curve_point_known_answer_and_sign(tmp_path, lag):
    edges = numpy.array([characterise.PUMP_START + k * characterise.PERIOD for k in range(characterise.PUMP_CYCLES + 1)])
    write_run(tmp_path / "pump_curve_x.txt", edges, edges + lag, 335e-6, 10e-6)
    error, charge, common = characterise.curve_point(tmp_path, "pump_curve_x")
    assert error == pytest.approx(lag, abs=1.5e-12)
    assert charge == pytest.approx(335e-6 * lag, rel=0.02)
    assert common == pytest.approx(335e-6 * abs(lag) + 10e-6 * characterise.PERIOD, rel=0.01)


def test_pump_curve_runs_the_coarse_lags_then_the_fine_ones(monkeypatch):
    asked = []

    def curve_run(folder, name, path_delay, lag, code):
        asked.append((name, path_delay, lag, code))
        return bent_point(lag)

    monkeypatch.setattr(characterise, "curve_run", curve_run)
    curve = characterise.pump_curve("unused", 480e-12, code=8, workers=2)
    coarse = len(characterise.CURVE_COARSE)
    assert sorted(lag for _, _, lag, _ in asked[:coarse]) == sorted(characterise.CURVE_COARSE)
    assert all(path == 480e-12 and code == 8 for _, path, _, code in asked)
    assert len(asked) > coarse + 9 and len(curve.errors) == len(asked)
    assert curve.zero == pytest.approx(ZERO_ERROR, abs=0.01e-12)


def test_oscillator_raises_the_common_mode_at_zero_control_alone_where_asked(monkeypatch):
    run_tuning, asked = synthetic_tuning(SPANS, GAINS, turn=5e6)
    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    bands = characterise.oscillator("unused", common_controls=(0.0,))
    raised = characterise.COMMON + characterise.COMMON_STEP
    assert [point for point in asked[0] if point[2] == raised] == [(band, 0.0, raised) for band in range(4)]
    assert [band.common_mode_gain for band in bands] == pytest.approx([-6e6, -6.5e6, -7e6, -7.7e6])
    assert all(band.common_mode_gains == () for band in bands)


def test_oscillator_takes_the_common_mode_gain_straight_between_its_raised_controls(monkeypatch):
    run_tuning, asked = synthetic_tuning(SPANS, GAINS, turn=-20e6)
    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    bands = characterise.oscillator("unused", common_controls=characterise.COMMON_CONTROLS)
    raised = characterise.COMMON + characterise.COMMON_STEP
    assert [point for point in asked[0] if point[2] == raised] == [
        (band, control, raised) for band in range(4) for control in characterise.COMMON_CONTROLS]
    # -20 MHz/V more a volt is straight, so the controls between the raised runs read it exactly
    for band in bands:
        assert band.common_mode_gains == pytest.approx([GAINS[band.band] - 20e6 * control for control in characterise.CONTROLS])


def test_oscillator_without_the_end_controls_raised_gives_no_gain_at_each_control(monkeypatch):
    run_tuning, _ = synthetic_tuning(SPANS, GAINS, turn=-20e6)
    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    bands = characterise.oscillator("unused", common_controls=(0.0, 0.8))
    assert all(band.common_mode_gains == () for band in bands)


def test_band_figures_without_the_zero_control_common_mode_fail():
    run_tuning, _ = synthetic_tuning(SPANS, GAINS)
    raised = characterise.COMMON + characterise.COMMON_STEP
    points = [point for point in characterise.tuning_points(range(4), characterise.CONTROLS, (3,)) if point != (3, 0.0, raised)]
    with pytest.raises(SimulationError, match="zero control"):
        characterise.band_figures(run_tuning("unused", points, False, 1), range(4), characterise.CONTROLS, (3,))
