import math

import numpy
import pytest

import loop
import waveform
from model.filter import Filter
from spice import SimulationError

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


def test_loop_errors_leave_out_divider_edges_before_after(tmp_path):
    # an edge 4 ns before the first reference is paired with it unless it lies before after
    path = detector_run(tmp_path, 50e-12, early=[6.01e-9])
    assert loop.loop_errors(path, 4)["errors"][0] == pytest.approx(-3.99e-9, abs=1e-12)
    result = loop.loop_errors(path, 4, after=8e-9)
    assert result["errors"] == pytest.approx(numpy.full(37, 50e-12), abs=0.2e-12)
    assert result["divider"][0] == pytest.approx(10.05e-9, abs=1e-12)


def test_loop_errors_missing_file_fails(tmp_path):
    with pytest.raises(loop.spice.SimulationError):
        loop.loop_errors(tmp_path / "absent.txt", 4)


def test_loop_errors_wrong_columns_fail(tmp_path):
    path = detector_run(tmp_path, 0.0)
    with pytest.raises(loop.spice.SimulationError):
        loop.loop_errors(path, 5)


def test_start_state_integrates_the_zero_node_through_r1():
    network = Filter(c1=100e-12, r1=1e3, c2=5e-12, r3=3e3, c3=5e-12)
    time = numpy.linspace(0, 400e-9, 40001)
    pump = numpy.where(time > 0, 0.1, 0.0)
    result = {"time": time, "pump": pump, "control": numpy.full(time.size, 0.05),
              "reference": numpy.array([100e-9, 108e-9, 116e-9])}
    zero, start_pump, control = loop.start_state(result, network, 1)
    elapsed = 108e-9 - PERIOD / 2
    assert zero == pytest.approx(0.1 * (1 - math.exp(-elapsed / 100e-9)), rel=1e-3)
    assert start_pump == pytest.approx(0.1)
    assert control == pytest.approx(0.05)


def mash(cycles, fraction=loop.NFRAC / 2**24, integer=loop.NINT):
    """Ratios of a MASH 1-1-1 without pipeline, for sequences with the modulator's bounds."""
    first = second = third = 0.0
    last_second = last_third = previous_third = 0
    ratios = []
    for _ in range(cycles):
        first += fraction
        carry_first = int(first >= 1)
        first -= carry_first
        second += first
        carry_second = int(second >= 1)
        second -= carry_second
        third += second
        carry_third = int(third >= 1)
        third -= carry_third
        ratios.append(integer + carry_first + carry_second - last_second + carry_third - 2 * last_third + previous_third)
        last_second, previous_third, last_third = carry_second, last_third, carry_third
    return numpy.array(ratios)


def test_check_ratios_passes_a_modulator_sequence():
    sequence = mash(300)
    loop.check_ratios(sequence, sequence.copy(), 257)


def test_check_ratios_fails_on_runs_that_differ_or_a_lost_edge():
    sequence = mash(300)
    other = sequence.copy()
    other[40] += 1
    other[41] -= 1
    with pytest.raises(waveform.WaveformError):
        loop.check_ratios(sequence, other, 257)
    repeated = numpy.insert(sequence, 30, sequence[30])[:300]
    lost = numpy.delete(sequence, range(30, 60, 3))
    for broken in (repeated, lost):
        drifted = numpy.concatenate([broken, numpy.full(60, 25)])
        with pytest.raises(waveform.WaveformError):
            loop.check_ratios(drifted, drifted.copy(), 257)


def test_check_ratios_fails_on_one_ratio_or_a_short_run():
    with pytest.raises(waveform.WaveformError):
        loop.check_ratios(numpy.full(300, 24), numpy.full(300, 24), 257)
    with pytest.raises(waveform.WaveformError):
        loop.check_ratios(mash(100), mash(100), 257)


def test_responses_remove_the_modulator():
    modulator = 80e-12 * numpy.sin(numpy.arange(300))
    step = 300e-12 * numpy.exp(-numpy.arange(300) / 30)
    response = loop.responses(modulator + step, modulator)
    assert response == pytest.approx(step[1:257], abs=1e-18)
    with pytest.raises(waveform.WaveformError):
        loop.responses(step[:100], step[:100])


def decaying(shift=0, cycles=256):
    index = numpy.arange(cycles) - shift
    return numpy.where(index >= 0, 300e-12 * numpy.exp(-numpy.clip(index, 0, None) / 20) * numpy.cos(index / 8), 0.0)


@pytest.mark.parametrize("shift", [0, 1, -1, 3])
def test_best_lag_finds_the_shift_in_either_direction(shift):
    assert loop.best_lag(decaying(0), decaying(shift)) == shift


def test_best_lag_rejects_garbled_responses():
    with pytest.raises(waveform.WaveformError):
        loop.best_lag(decaying(0), decaying(0)[:100])
    broken = decaying(0)
    broken[5] = numpy.nan
    with pytest.raises(waveform.WaveformError):
        loop.best_lag(decaying(0), broken)


def test_settled_offset_known_answer_in_both_orders():
    transistor = numpy.concatenate([numpy.full(100, 50e-12), numpy.full(64, -9e-12)])
    model = numpy.concatenate([numpy.full(100, 20e-12), numpy.full(64, -1e-12)])
    assert loop.settled_offset(transistor, model) == pytest.approx(8e-12)
    assert loop.settled_offset(model, transistor) == pytest.approx(-8e-12)
    with pytest.raises(waveform.WaveformError):
        loop.settled_offset(transistor[:10], model[:10])


def test_phase_error_is_the_settled_offset_of_either_sign():
    transistor = numpy.concatenate([numpy.full(100, 50e-12), numpy.full(64, -30e-12)])
    model = numpy.concatenate([numpy.full(100, 20e-12), numpy.full(64, 25e-12)])
    assert loop.phase_error_ps(loop.settled_offset(transistor, model)) == pytest.approx(55.0)
    assert loop.phase_error_ps(loop.settled_offset(model, transistor)) == pytest.approx(55.0)
    assert loop.phase_error_ps(-4.1e-12) == pytest.approx(4.1)
    with pytest.raises(waveform.WaveformError):
        loop.phase_error_ps(math.nan)


def test_lock_window_passes_a_settled_run():
    response = decaying(0)
    assert abs(loop.lock_window(response, response)) < 1e-12


def test_lock_window_fails_on_a_slip_or_an_unsettled_response():
    response = decaying(0)
    slipped = response.copy()
    slipped[200:] += PERIOD
    with pytest.raises(waveform.WaveformError):
        loop.lock_window(slipped, response)
    with pytest.raises(waveform.WaveformError):
        loop.lock_window(response, response + 20e-12)


def correction_run(step_sign, errors=None):
    count = 11
    time = numpy.linspace(0, (count + 2) * PERIOD, 20001)
    reference = PERIOD * (1 + numpy.arange(count))
    errors = numpy.array([100e-12, -100e-12, 5e-12] + [60e-12] * (count - 3)) if errors is None else numpy.asarray(errors)
    pump = numpy.zeros(time.size)
    for edge, error in zip(reference, errors):
        if abs(error) > 1e-12:
            pump += step_sign * numpy.sign(error) * 0.01 * (time > edge)
    return {"time": time, "pump": pump, "reference": reference, "errors": errors}


def test_correction_signs_counts_wrong_steps_only_above_threshold():
    assert loop.correction_signs(correction_run(+1)) == (10, 0)
    assert loop.correction_signs(correction_run(-1)) == (10, 10)


def test_corrected_errors_take_off_the_modulator_phase():
    frequency = loop.RATIO * loop.REFERENCE
    counts = numpy.array([25, 23, 24, 24, 25, 24, 23, 24, 24, 25])
    loop_part = numpy.linspace(200e-12, 100e-12, 11)
    modulator = numpy.concatenate([[0.0], numpy.cumsum(counts - loop.RATIO)]) / frequency
    assert loop.corrected_errors(loop_part + modulator, counts, frequency) == pytest.approx(loop_part, abs=1e-18)


def cycles_case(errors, counts):
    return correction_run(+1, errors), numpy.asarray(counts)


def test_check_cycles_passes_falling_corrected_errors():
    frequency = loop.RATIO * loop.REFERENCE
    counts = numpy.array([25, 23, 24, 24, 25, 24, 23, 24, 24, 25])
    modulator = numpy.concatenate([[0.0], numpy.cumsum(counts - loop.RATIO)]) / frequency
    errors = numpy.linspace(200e-12, 90e-12, 11) + modulator
    result, counts = cycles_case(errors, counts)
    checked_cycles = loop.check_cycles(result, counts, counts, frequency)
    assert checked_cycles["falling"] and checked_cycles["count_errors"] == 0 and checked_cycles["checked"] >= 8 and checked_cycles["wrong"] == 0
    other = counts.copy()
    other[4] = 24
    assert loop.check_cycles(result, counts, other, frequency)["count_errors"] == 1


def test_check_cycles_sees_a_growing_error():
    frequency = loop.RATIO * loop.REFERENCE
    counts = numpy.array([25, 23, 24, 24, 25, 24, 23, 24, 24, 25])
    modulator = numpy.concatenate([[0.0], numpy.cumsum(counts - loop.RATIO)]) / frequency
    result, counts = cycles_case(numpy.linspace(90e-12, 200e-12, 11) + modulator, counts)
    assert not loop.check_cycles(result, counts, counts, frequency)["falling"]


def test_check_cycles_fails_with_too_few_edges():
    counts = numpy.array([25, 23, 24, 24, 25])
    result, counts = cycles_case(numpy.full(6, 100e-12), counts)
    with pytest.raises(waveform.WaveformError):
        loop.check_cycles(result, counts, counts, loop.RATIO * loop.REFERENCE)


def test_check_cycles_fails_with_errors_under_the_threshold():
    counts = numpy.array([25, 23, 24, 24, 25, 24, 23, 24, 24, 25])
    result, counts = cycles_case(numpy.full(11, 10e-12), counts)
    with pytest.raises(waveform.WaveformError):
        loop.check_cycles(result, counts, counts, loop.RATIO * loop.REFERENCE)


def test_check_cycles_fails_on_one_ratio():
    counts = numpy.full(10, 24)
    result, counts = cycles_case(numpy.linspace(200e-12, 90e-12, 11), counts)
    with pytest.raises(waveform.WaveformError):
        loop.check_cycles(result, counts, counts, loop.RATIO * loop.REFERENCE)


def test_check_span_fails_outside_the_fitted_controls():
    import characterise

    band = characterise.Band(band=2, controls=(-0.8, -0.4, 0.0, 0.4, 0.8), frequencies=(2.95e9, 2.99e9, 3.02e9, 3.05e9, 3.08e9),
                             capacitances=(2.6e-12,) * 5, divider_delay=140e-12, common_mode_gain=0.0)
    time = numpy.linspace(0, 1e-6, 101)
    loop.check_span({"control": numpy.linspace(0.1, 0.7, 101), "time": time}, band)
    with pytest.raises(SimulationError):
        loop.check_span({"control": numpy.linspace(0.1, 0.85, 101), "time": time}, band)


def test_count_mismatch_finds_a_one_edge_offset_in_either_direction():
    expected = mash(40)[5:]
    assert loop.count_mismatch(expected[:10], expected) == (0, 0)
    assert loop.count_mismatch(numpy.concatenate([[25], expected[:9]]), expected) == (0, 1)
    assert loop.count_mismatch(expected[1:11], expected) == (0, -1)
    broken = expected[:10].copy()
    broken[4] += 1
    assert loop.count_mismatch(broken, expected)[0] >= 1
    assert loop.count_mismatch(numpy.full(10, 24), expected)[0] >= 3


def test_first_cycle_is_dropped_from_every_edge_list():
    result = {"time": numpy.arange(4.0), "reference": numpy.array([1.0, 2.0, 3.0]), "errors": numpy.array([5.0, 6.0, 7.0]),
              "divider": numpy.array([0.9, 1.9, 2.9, 3.9])}
    trimmed = loop.without_first_cycle(result)
    assert trimmed["reference"].tolist() == [2.0, 3.0]
    assert trimmed["errors"].tolist() == [6.0, 7.0]
    assert trimmed["divider"].tolist() == [1.9, 2.9, 3.9]
    assert trimmed["time"] is result["time"]


def test_first_cycle_needs_two_cycles():
    result = {"reference": numpy.array([1.0]), "errors": numpy.array([5.0]), "divider": numpy.array([0.9, 1.9])}
    with pytest.raises(loop.waveform.WaveformError):
        loop.without_first_cycle(result)


@pytest.mark.parametrize("order", (+1, -1))
def test_nearest_band_from_two_neighbours_or_the_next_outward(order):
    # bands 80 MHz apart, rising or falling with the band's number
    centre = {band: 3000e6 + order * (band - 1.5) * 80e6 for band in range(4)}
    middle = {1: centre[1], 2: centre[2]}
    assert loop.nearest_band(middle, 3012.5e6) == (2 if order > 0 else 1, None)
    assert loop.nearest_band(middle, 2985e6) == (1 if order > 0 else 2, None)
    assert loop.nearest_band(middle, 3090e6) == (None, 3 if order > 0 else 0)
    assert loop.nearest_band(middle, 2900e6) == (None, 0 if order > 0 else 3)
    outer = {**middle, 3 if order > 0 else 0: centre[3 if order > 0 else 0]}
    assert loop.nearest_band(outer, 3090e6) == (3 if order > 0 else 0, None)
    assert loop.nearest_band(outer, 3300e6) == (3 if order > 0 else 0, None)


def test_nearest_band_fails_on_bands_out_of_order_or_too_few():
    with pytest.raises(SimulationError):
        loop.nearest_band({1: 3000e6, 2: 3000e6}, 3012.5e6)
    with pytest.raises(SimulationError):
        loop.nearest_band({0: 2900e6, 1: 3000e6, 2: 2950e6}, 3012.5e6)
    with pytest.raises(SimulationError):
        loop.nearest_band({1: 3000e6, 3: 3100e6}, 3012.5e6)
    with pytest.raises(SimulationError):
        loop.nearest_band({1: 3000e6}, 3012.5e6)


def tuning(band, frequencies, common_mode_gain, capacitance=2.5e-12):
    """Tuning points as the oscillator runs give them: five controls and a common-mode point."""
    from characterise import COMMON, COMMON_STEP, CONTROLS, TuningPoint

    points = {(band, c, COMMON): TuningPoint(band, c, COMMON, f, capacitance + c * 1e-13, math.nan)
              for c, f in zip(CONTROLS, frequencies)}
    centre = frequencies[CONTROLS.index(0.0)]
    points[(band, 0.0, COMMON + COMMON_STEP)] = TuningPoint(band, 0.0, COMMON + COMMON_STEP,
                                                            centre + common_mode_gain * COMMON_STEP, math.nan, math.nan)
    return points


@pytest.mark.parametrize("gain", (-7.1e6, +2.0e6))
def test_fitted_band_takes_the_centre_as_its_zero_point_and_the_common_mode_gain_of_either_sign(gain):
    frequencies = (2943.5e6, 2996.1e6, 3046.5e6, 3102.3e6, 3144.4e6)
    # another band's points beside it are left out
    measured = {**tuning(2, frequencies, gain), **tuning(1, tuple(f - 100e6 for f in frequencies), 0.0)}
    band = loop.fitted_band(2, measured)
    assert band.band == 2 and band.frequencies == frequencies and band.controls == (-0.8, -0.4, 0.0, 0.4, 0.8)
    assert band.common_mode_gain == pytest.approx(gain, rel=1e-6)
    assert band.capacitance(0.4) == pytest.approx(2.54e-12) and math.isnan(band.divider_delay)
    assert band.frequency(0.0) == 3046.5e6 and band.control(3012.5e6) == pytest.approx(-0.27, abs=0.01)


def test_fitted_band_fails_on_a_missing_point_or_a_falling_tuning():
    from characterise import COMMON, COMMON_STEP

    frequencies = (2943.5e6, 2996.1e6, 3046.5e6, 3102.3e6, 3144.4e6)
    measured = tuning(2, frequencies, -7.1e6)
    for missing in ((2, 0.4, COMMON), (2, 0.0, COMMON), (2, 0.0, COMMON + COMMON_STEP)):
        with pytest.raises(SimulationError):
            loop.fitted_band(2, {key: point for key, point in measured.items() if key != missing})
    with pytest.raises(SimulationError, match="does not rise"):
        loop.fitted_band(2, tuning(2, (2943.5e6, 3046.5e6, 2996.1e6, 3102.3e6, 3144.4e6), -7.1e6))
    with pytest.raises(SimulationError):
        loop.fitted_band(3, measured)


@pytest.mark.parametrize("offset, chosen", ((0.0, 2), (-90e6, 3)))
def test_channel_band_runs_each_point_once_and_fits_the_centre(monkeypatch, tmp_path, offset, chosen):
    import characterise

    # band centres 100 MHz apart, the channel in band 2 or, with every band 90 MHz low, in band 3
    def point(band, control, common):
        frequency = 2846.5e6 + 100e6 * band + 125e6 * control + offset + (common - characterise.COMMON) * -40e6
        return characterise.TuningPoint(band, control, common, frequency, 2.5e-12, math.nan)

    calls = []

    def run_tuning(folder, points, divider, workers, also=()):
        calls.append(list(points))
        assert divider is False and 1 <= workers <= len(points)
        return {key: point(*key) for key in points}

    monkeypatch.setattr(characterise, "run_tuning", run_tuning)
    band = loop.channel_band([], tmp_path)
    common = characterise.COMMON
    zero = [[(1, 0.0, common), (2, 0.0, common)]] + ([[(3, 0.0, common)]] if chosen == 3 else [])
    assert calls[:-1] == zero
    assert calls[-1] == [(chosen, c, common) for c in (-0.8, -0.4, 0.4, 0.8)] + [(chosen, 0.0, common + characterise.COMMON_STEP)]
    assert band.band == chosen and band.frequency(0.0) == point(chosen, 0.0, common).frequency
    assert band.common_mode_gain == pytest.approx(-40e6)


def scripted_runs(monkeypatch, failures):
    """Patch the co-simulation runner: the first runs raise the given failures in turn, the rest
    pass; returns the list of deck texts run."""
    ran = []

    def run_cosim(name, text, reversals=0, folder=None):
        ran.append(text)
        if len(ran) <= len(failures):
            raise SimulationError(f"{name}: ngspice failed ({failures[len(ran) - 1]})")
        return "log", 0

    monkeypatch.setattr(loop.spice, "run_cosim", run_cosim)
    monkeypatch.setattr(loop.spice, "deck", lambda title, body: body)
    return ran


SOLVER_STOP = "doAnalyses: TRAN:  Timestep too small; time = 3.02848e-10"


def test_a_whole_ip_deck_without_an_operating_point_runs_again_block_wise(monkeypatch, tmp_path):
    loop.BLOCKWISE.clear()
    made = []
    ran = scripted_runs(monkeypatch, ["Error: Transient op failed, timestep too small"])

    def deck(whole):
        made.append(whole)
        return f"deck {whole}"

    assert loop.run_transistor("start", "start", tmp_path, deck) == ("log", 0)
    assert made == [True, False] and ran == ["deck True", "deck False"]
    # the folder's later decks start block-wise at once
    assert loop.run_transistor("cycles", "cycles", tmp_path, deck) == ("log", 0)
    assert made[-1] is False and len(made) == 3
    loop.BLOCKWISE.clear()


def test_a_whole_ip_deck_failing_otherwise_raises_at_once(monkeypatch, tmp_path):
    loop.BLOCKWISE.clear()
    ran = scripted_runs(monkeypatch, ["Error: no such model"] * 2)
    with pytest.raises(SimulationError, match="no such model"):
        loop.run_transistor("start", "start", tmp_path, lambda whole: f"deck {whole}")
    assert ran == ["deck True"] and not loop.BLOCKWISE


def test_the_settling_start_runs_again_at_the_finer_step_after_a_solver_stop(monkeypatch, tmp_path):
    ran = scripted_runs(monkeypatch, [SOLVER_STOP])
    monkeypatch.setattr(loop, "settling_deck", lambda *args, largest, start: f"largest {largest:.0e} start {start}")
    monkeypatch.setattr(loop.characterise, "first_crossing", lambda *args: 1.5e-9)
    runs = []
    assert loop.first_divider_edge(runs, tmp_path, None, 0.0, ()) == 1.5e-9
    assert ran == ["largest 1e-10 start None", "largest 5e-11 start None"]
    assert [run[0] for run in runs] == ["settling start"]


def test_the_settling_start_fails_on_a_second_solver_stop(monkeypatch, tmp_path):
    ran = scripted_runs(monkeypatch, [SOLVER_STOP] * 2)
    monkeypatch.setattr(loop, "settling_deck", lambda *args, largest, start: f"largest {largest:.0e}")
    with pytest.raises(SimulationError, match="Timestep too small"):
        loop.first_divider_edge([], tmp_path, None, 0.0, ())
    assert ran == ["largest 1e-10", "largest 5e-11"]


def test_the_settling_start_takes_the_held_start_where_no_operating_point_is_found(monkeypatch, tmp_path):
    ran = scripted_runs(monkeypatch, ["Error: Transient op failed, timestep too small"])
    monkeypatch.setattr(loop, "settling_deck", lambda *args, largest, start: f"largest {largest:.0e} start {start}")
    monkeypatch.setattr(loop, "settling_seed", lambda *args: "held")
    monkeypatch.setattr(loop.characterise, "first_crossing", lambda *args: 1.5e-9)
    assert loop.first_divider_edge([], tmp_path, None, 0.0, ()) == 1.5e-9
    # an operating-point failure is no solver stop at a step, so it goes to the held start at once
    assert ran == ["largest 1e-10 start None", "largest 1e-10 start held"]
    assert loop.SETTLING_STARTS.pop(str(tmp_path)) == "held"
