import math
from pathlib import Path

import numpy
import pytest

import characterise
import loop
import power
import waveform
from spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
PINS = power.supply_pins(characterise.top_body())
VDD = 1.8
VDDL = 1.2


def averages_of(path):
    moment, _, currents = power.read_run(path, PINS)
    return {pin: power.average(moment, current, 0.0, 10e-9) for pin, current in currents.items()}


def test_every_block_has_its_supply_pins():
    assert len(PINS) == 14
    assert ("xvco", "vreg") in PINS and ("xcoil", "vreg") in PINS and ("xcml2cmos", "vddl") in PINS
    assert ("xldo", "vreg") not in PINS


def test_an_unknown_block_fails():
    with pytest.raises(power.PowerError, match="xextra"):
        power.supply_pins(characterise.top_body() + "\nxextra vdda 0 extra\n")


def test_sensed_circuit_moves_only_the_supply_pins():
    text, sources = power.sensed(characterise.top_body(), PINS)
    lines = text.splitlines()
    assert "xldo vdda_ldo 0 en vbg vreg ldo" in lines
    assert "xcml2cmos vdda_cml2cmos 0 vddl_cml2cmos div_p div_n iref_c2c clk_div cml2cmos" in lines
    assert "vsense_vco_vreg vreg vreg_vco 0" in lines
    assert len(sources) == len(PINS)
    assert "xwire_vreg vreg 0 cparasitic c=100f" in lines


def test_a_pin_missing_from_the_circuit_fails():
    body = characterise.top_body().replace("xlpf vdda ", "xlpf vddx ")
    with pytest.raises(power.PowerError, match="xlpf.vdda"):
        power.sensed(body, PINS)


def test_average_of_a_known_waveform():
    moment = numpy.linspace(0, 40e-9, 4001)
    # 1 mA with 3 mA pulses a quarter of each 8 ns period
    current = numpy.where((moment % 8e-9) < 2e-9, 3e-3, 1e-3)
    assert power.average(moment, current, 0.0, 40e-9) == pytest.approx(1.5e-3, rel=2e-3)
    ramp = 1e-3 * moment / 40e-9
    assert power.average(moment, ramp, 10e-9, 30e-9) == pytest.approx(0.5e-3, rel=1e-9)
    assert power.average(moment, ramp, 0.0, 10e-9) == pytest.approx(0.125e-3, rel=1e-9)


def test_a_window_the_run_does_not_reach_fails():
    moment = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(power.PowerError, match="short of the window"):
        power.average(moment, numpy.ones(moment.size), 2e-9, 102e-9)
    with pytest.raises(power.PowerError, match="empty"):
        power.average(moment, numpy.ones(moment.size), 5e-9, 5e-9)


def test_shares_of_a_known_run():
    # each pin ramps from its base current to twice it; bases are written beside each check
    shares = power.block_power(averages_of(CASES / "power_run.txt"), VDD, VDDL)
    # coil 3, vco vreg 1 and vco vdda 2 mA, all at vdda
    assert shares["vco"] * 1e3 == pytest.approx(1.5 * VDD * 6.0, rel=1e-4)
    # 6 mA into the regulator, 4 of them passed on to the oscillator
    assert shares["regulator"] * 1e3 == pytest.approx(1.5 * VDD * 2.0, rel=1e-4)
    assert shares["cml2cmos"] * 1e3 == pytest.approx(1.5 * (VDD * 0.4 + VDDL * 0.2), rel=1e-4)
    assert shares["divider"] * 1e3 == pytest.approx(1.5 * VDD * 5.0, rel=1e-4)
    assert sum(shares.values()) * 1e3 == pytest.approx(80.037, rel=1e-4)


def test_a_missing_source_column_fails():
    with pytest.raises(SimulationError, match="columns"):
        power.read_run(CASES / "power_run_missing.txt", PINS)


def test_no_run_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data"):
        power.read_run(tmp_path / "power.txt", PINS)


def test_a_block_giving_power_back_fails():
    currents = {("xldo", "vdda"): 1e-3, ("xvco", "vreg"): 3e-3}
    with pytest.raises(power.PowerError, match="regulator"):
        power.block_power(currents, VDD, VDDL)
    shares = power.block_power({("xvco", "vreg"): 3e-3, ("xldo", "vdda"): 3.2e-3}, VDD, VDDL)
    assert shares["regulator"] == pytest.approx(VDD * 0.2e-3)


def modulator_errors(counts, offset=0.0, drift=0.0):
    """Timing errors of a loop whose only error is the modulator's phase, plus an offset and a drift a cycle."""
    counts = numpy.asarray(counts, dtype=float)
    phase = numpy.concatenate([[0.0], numpy.cumsum(counts - loop.RATIO)]) / (loop.RATIO * loop.REFERENCE)
    return phase + offset + drift * numpy.arange(phase.size)


COUNTS = [24, 24, 23, 26, 22, 26, 23, 25, 23, 24, 25, 23]


def test_lock_holds_on_the_modulator_phase_alone():
    errors = modulator_errors(COUNTS, offset=10e-12)
    corrected = power.check_lock(errors, COUNTS, 0.0)
    assert numpy.allclose(corrected, 10e-12, atol=1e-15)
    # the raw errors swing by more than the bound, which the modulator's phase explains
    assert numpy.ptp(errors) > power.LOCK_BOUND


def test_a_drifting_loop_is_not_in_lock():
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(modulator_errors(COUNTS, drift=5e-12), COUNTS, 0.0)
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(modulator_errors(COUNTS, drift=-5e-12), COUNTS, 0.0)
    power.check_lock(modulator_errors(COUNTS, drift=-4e-12), COUNTS, 0.0)


def test_a_slip_or_a_wrong_count_fails():
    errors = modulator_errors(COUNTS)
    errors[6:] += loop.PERIOD
    with pytest.raises(power.PowerError, match="slipped"):
        power.check_lock(errors, COUNTS, 0.0)
    wrong = COUNTS[:5] + [29] + COUNTS[6:]
    with pytest.raises(power.PowerError, match="outside"):
        power.check_lock(modulator_errors(wrong), wrong, 0.0)
    with pytest.raises(power.PowerError, match="counts for"):
        power.check_lock(modulator_errors(COUNTS), COUNTS[:-1], 0.0)


def test_lock_is_judged_in_the_window_alone():
    # a 70 ps start transient that has died out by the window's first pair
    errors = modulator_errors(COUNTS)
    errors[1:4] += 70e-12
    power.check_lock(errors, COUNTS, 0.0, first=4)
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(errors, COUNTS, 0.0, first=3)
    # the modulator's phase before the window is still taken off
    corrected = power.check_lock(modulator_errors(COUNTS, offset=-20e-12), COUNTS, 0.0, first=6)
    assert corrected.size == len(COUNTS) + 1 - 6
    assert numpy.allclose(corrected, -20e-12, atol=1e-15)


def test_counts_the_wrong_way_round_break_lock():
    reversed_counts = COUNTS[::-1]
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(modulator_errors(COUNTS), reversed_counts, 0.0)


def band():
    controls = (-0.8, -0.4, 0.0, 0.4, 0.8)
    return characterise.Band(band=2, controls=controls, frequencies=tuple(3.0e9 + 125e6 * c for c in controls),
                             capacitances=(2.7e-12,) * 5, divider_delay=0.0, common_mode_gain=0.0)


@pytest.mark.parametrize("offset", [+17e6, -6e6])
def test_frequency_offset_from_the_band(offset):
    moment = numpy.arange(0, 16e-9, 2e-12)
    control = -0.27 + 0.01 * moment / 16e-9
    fitted = 3.0e9 + 125e6 * control + offset
    phase = 2 * numpy.pi * numpy.cumsum(fitted) * 2e-12
    tank = numpy.sin(phase)
    found = power.frequency_offset(moment, tank, control, band(), start=6e-9)
    assert found == pytest.approx(offset, abs=0.2e6)


def test_frequency_offset_needs_cycles():
    moment = numpy.arange(0, 7e-9, 2e-12)
    with pytest.raises(power.PowerError, match="oscillator edges"):
        power.frequency_offset(moment, numpy.sin(2 * numpy.pi * 3e9 * moment), numpy.zeros(moment.size), band(), start=6e-9)


def test_logic_figure():
    assert power.parse_logic("window_ns = 800.0\nlogic_power_mw = 0.8123\npower_seconds = 3\n") == pytest.approx(0.8123)
    for text in ("window_ns = 800.0\n", "logic_power_mw = 0.8\nlogic_power_mw = 0.9\n", "logic_power_mw = 0.0000\n",
                 "logic_power_mw = nan\n"):
        with pytest.raises(power.PowerError):
            power.parse_logic(text)


def test_detector_starts_reset(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    state = loop.detector_reset()
    assert len(state) == 8
    for flop in ("ref", "div"):
        assert state[f"xpfd.q_{flop}_p"] == pytest.approx(1.5)
        assert state[f"xpfd.q_{flop}_n"] == pytest.approx(1.8)
        assert state[f"xpfd.xff_{flop}.master_p"] < state[f"xpfd.xff_{flop}.master_n"]


def test_held_lines_match_the_start():
    held = loop.held_lines(-0.3).split("\n")
    assert "vhold_pump_p pump_p 0 0.75000" in held
    assert "vhold_ctrl_n ctrl_n 0 1.05000" in held
    assert loop.control_ic(-0.3) == (".ic v(pump_p)=0.75000 v(pump_n)=1.05000 v(ctrl_p)=0.75000 v(ctrl_n)=1.05000")


def clock(moment, edges, swing=0.3, rise=40e-12):
    """Differential CML clock, rising through zero at each edge and high for 3 ns."""
    value = numpy.full(moment.size, -swing)
    for edge in edges:
        value += 2 * swing * numpy.clip((moment - edge) / rise + 0.5, 0, 1)
        value -= 2 * swing * numpy.clip((moment - edge - 3e-9) / rise + 0.5, 0, 1)
    return value


def locked_signals(late=0.0):
    """A run whose divider follows COUNTS on a tank at the channel's frequency, the reference late by late."""
    frequency = loop.RATIO * loop.REFERENCE
    moment = numpy.arange(0, 112e-9, 4e-12)
    second = round(11.2e-9 * frequency)
    indices = [round(2.7e-9 * frequency), second] + list(second + numpy.cumsum(COUNTS))
    divider = numpy.array(indices) / frequency
    reference = divider[1] + late + loop.PERIOD * numpy.arange(-1, len(COUNTS) + 1)
    return moment, {"reference": clock(moment, reference), "divider": clock(moment, divider[divider < 110e-9]),
                    "tank": numpy.sin(2 * numpy.pi * frequency * moment)}, divider


def test_lock_errors_of_a_locked_run():
    moment, signals, divider = locked_signals()
    errors, counts, first = power.lock_errors(moment, signals, divider[5], divider[5] + 60e-9)
    assert list(counts) == COUNTS[: counts.size]
    assert first == 4
    corrected = power.check_lock(errors, counts, 0.0, first=first)
    assert numpy.allclose(corrected, 0.0, atol=1e-12)


def test_a_late_reference_shows_as_a_negative_error():
    moment, signals, divider = locked_signals(late=100e-12)
    errors, counts, first = power.lock_errors(moment, signals, divider[5], divider[5] + 60e-9)
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(errors, counts, 0.0, first=first)
    corrected = power.check_lock(errors, counts, 0.0, bound=1e-9, first=first)
    assert numpy.allclose(corrected, -100e-12, atol=1e-12)


# counts of the power run at tt from the second divider edge on
RUN_COUNTS = [24, 24, 23, 26, 22, 26, 23, 25, 23, 24, 25, 25, 22, 25, 24, 24, 25, 23]
# mash111's Icarus bench on the same channel gives -0.4000 cycles from the same place
RUN_PHASE_MEAN = -0.400


def test_modulator_phase_mean_of_the_channel():
    assert power.modulator_phase_mean(RUN_COUNTS) == pytest.approx(RUN_PHASE_MEAN, abs=0.005)
    assert power.modulator_phase_mean(RUN_COUNTS[:power.MATCHED_COUNTS]) == pytest.approx(RUN_PHASE_MEAN, abs=0.005)


def test_modulator_phase_mean_moves_with_the_first_count():
    # starting one count later takes that count's excess over the ratio off every phase
    later = power.modulator_phase_mean(RUN_COUNTS[1:])
    assert later - power.modulator_phase_mean(RUN_COUNTS) == pytest.approx(-(RUN_COUNTS[0] - loop.RATIO), abs=0.005)
    excess = RUN_COUNTS[3] - loop.RATIO
    assert power.modulator_phase_mean(RUN_COUNTS[4:]) - power.modulator_phase_mean(RUN_COUNTS[3:]) == pytest.approx(-excess, abs=0.005)


def test_modulator_phase_mean_of_an_integer_channel_is_zero():
    assert power.modulator_phase_mean([24] * 8, nfrac=0) == 0.0


def test_counts_outside_the_modulator_sequence_fail():
    with pytest.raises(power.PowerError, match="not the modulator's sequence"):
        power.modulator_phase_mean([24, 24, 23, 26, 29, 26])
    with pytest.raises(power.PowerError, match="not the modulator's sequence"):
        power.modulator_phase_mean(RUN_COUNTS[::-1])
    with pytest.raises(power.PowerError, match="needed"):
        power.modulator_phase_mean(RUN_COUNTS[:3])


def locked_run_errors(offset_ps):
    """Timing errors of a loop locked on the run's counts, plus an offset from the locked phase."""
    frequency = loop.RATIO * loop.REFERENCE
    return modulator_errors(RUN_COUNTS, offset=-RUN_PHASE_MEAN / frequency + offset_ps * 1e-12)


def test_lock_is_judged_about_the_locked_phase():
    deviation = power.check_lock(locked_run_errors(+8.0), RUN_COUNTS, RUN_PHASE_MEAN)
    assert numpy.allclose(deviation, 8e-12, atol=1e-15)
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(locked_run_errors(+60.0), RUN_COUNTS, RUN_PHASE_MEAN)
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(locked_run_errors(-60.0), RUN_COUNTS, RUN_PHASE_MEAN)


def test_a_start_at_the_phase_origin_is_not_the_locked_phase():
    # aligned at zero error on the second divider edge, the loop sits 133 ps from its lock
    with pytest.raises(power.PowerError, match="133 ps"):
        power.check_lock(modulator_errors(RUN_COUNTS), RUN_COUNTS, RUN_PHASE_MEAN)


def test_the_mean_phase_with_its_sign_swapped_fails():
    with pytest.raises(power.PowerError, match="not in lock"):
        power.check_lock(locked_run_errors(0.0), RUN_COUNTS, -RUN_PHASE_MEAN)
    with pytest.raises(power.PowerError, match="not a number"):
        power.check_lock(locked_run_errors(0.0), RUN_COUNTS, math.nan)


def source_points(text):
    body = text[text.index("pwl(") + 4 : text.index(")", text.index("pwl("))].replace("\n+", " ")
    values = [float(word) for word in body.split()]
    return numpy.array(values[0::2]), numpy.array(values[1::2])


def test_reference_source_rises_at_the_given_edges():
    edges = [2.5e-9, 11.1e-9, 19.1e-9]
    moment, level = source_points(power.reference_source(edges, 1.2))
    assert numpy.all(numpy.diff(moment) > 0)
    rises = waveform.crossings(moment, level, 0.6, "rise")
    falls = waveform.crossings(moment, level, 0.6, "fall")
    assert numpy.allclose(rises, numpy.array(edges) + 20e-12, atol=1e-15)
    assert numpy.allclose(falls - rises, loop.PERIOD / 2, atol=1e-15)
    assert level.max() == pytest.approx(1.2) and level[0] == 0.0


@pytest.mark.parametrize("edges", [[], [0.0, 8e-9], [1e-9, 3e-9], [9e-9, 1e-9]])
def test_reference_edges_too_close_or_out_of_order_fail(edges):
    with pytest.raises(power.PowerError):
        power.reference_source(edges, 1.2)


def test_the_stock_reference_is_swapped():
    stock = characterise.reference_source(power.PROBE_DELAY)
    assert power.with_reference(f"top\n{stock}\nbottom", "placed") == "top\nplaced\nbottom"
    with pytest.raises(power.PowerError):
        power.with_reference(f"top\n{characterise.reference_source(2e-9)}\nbottom", "placed")


def test_source_edges_stretch_the_first_period():
    edges = power.source_edges(1e-9, 10.5e-9, 30e-9)
    assert numpy.allclose(edges, [1e-9, 10.5e-9, 18.5e-9, 26.5e-9], atol=1e-15)
    with pytest.raises(power.PowerError):
        power.source_edges(10e-9, 10e-9, 30e-9)


def test_path_delays_of_the_first_and_later_edges():
    edges = numpy.array([1e-9, 10.5e-9, 18.5e-9, 26.5e-9])
    first, later = power.path_delays(edges + [522e-12, 500e-12, 501e-12, 502e-12], edges)
    assert first == pytest.approx(522e-12) and later == pytest.approx(501e-12)
    # the last source edge may fall after the run's end
    first, later = power.path_delays(edges[:3] + [490e-12, 510e-12, 512e-12], edges)
    assert first == pytest.approx(490e-12) and later == pytest.approx(511e-12)


def test_path_delays_with_a_missing_edge_fail():
    edges = numpy.array([1e-9, 10.5e-9, 18.5e-9, 26.5e-9])
    arrivals = edges + 500e-12
    with pytest.raises(power.PowerError, match="do not follow"):
        power.path_delays(numpy.delete(arrivals, 1), edges)
    with pytest.raises(power.PowerError, match="3 needed"):
        power.path_delays(arrivals[:2], edges)


# band choice and fit
class Tuning:
    """Stand-in for the oscillator runs: each band's frequency is its centre plus 125 MHz a volt, and every call is kept."""

    def __init__(self, centres, slope=125e6):
        self.centres = centres
        self.slope = slope
        self.calls = []

    def __call__(self, folder, points):
        self.calls.append(list(points))
        return {(band, control): characterise.TuningPoint(band, control, characterise.COMMON,
                                                          self.centres[band] + self.slope * control, 2.7e-12, math.nan)
                for band, control in points}


@pytest.mark.parametrize("centres, chosen, controls", [({1: 2942.4e6, 2: 3046.5e6}, 2, (-0.4, 0.0)),
                                                       ({1: 3000.0e6, 2: 3100.0e6}, 1, (0.0, 0.4)),
                                                       ({1: 2942.4e6, 2: 3070.0e6}, 2, (-0.8, -0.4, 0.0))])
def test_band_fit_runs_out_to_the_channel_and_skips_the_common_mode(monkeypatch, tmp_path, centres, chosen, controls):
    tuning = Tuning(centres)
    monkeypatch.setattr(power, "tuning_points", tuning)
    band = power.channel_band([], tmp_path)
    assert band.band == chosen
    assert tuning.calls[0] == [(1, 0.0), (2, 0.0)]
    assert tuning.calls[1:] == [[(chosen, control)] for control in sorted(controls, key=abs) if control != 0.0]
    assert band.controls == controls
    assert band.frequency(0.0) == centres[chosen]
    assert band.frequency(controls[0]) == pytest.approx(centres[chosen] + 125e6 * controls[0])
    assert band.control(loop.RATIO * characterise.REFERENCE) == pytest.approx((loop.RATIO * characterise.REFERENCE
                                                                                - centres[chosen]) / 125e6)
    with pytest.raises(SimulationError, match="fitted span"):
        band.frequency(controls[0] - 0.1 if controls[0] < 0 else controls[-1] + 0.1)


def test_a_band_that_does_not_reach_the_channel_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(power, "tuning_points", Tuning({1: 2900.0e6, 2: 3200.0e6}))
    with pytest.raises(power.PowerError, match="does not reach"):
        power.channel_band([], tmp_path)


def test_a_channel_beyond_both_centres_measures_the_next_band(monkeypatch, tmp_path):
    tuning = Tuning({1: 2850e6, 2: 2950e6, 3: 3030e6})
    monkeypatch.setattr(power, "tuning_points", tuning)
    band = power.channel_band([], tmp_path)
    assert tuning.calls[1] == [(3, 0.0)]
    assert band.band == 3


def test_a_band_that_does_not_rise_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(power, "tuning_points", Tuning({1: 2942.4e6, 2: 3046.5e6}, slope=-125e6))
    with pytest.raises(SimulationError, match="does not rise"):
        power.channel_band([], tmp_path)


def test_a_fit_without_the_centre_fails(tmp_path):
    with pytest.raises(power.PowerError, match="zero-control"):
        power.channel_band([], tmp_path, controls=(-0.8, -0.4, 0.4, 0.8))


def test_tuned_band_sorts_its_controls():
    points = {control: characterise.TuningPoint(2, control, characterise.COMMON, 3.0e9 + 125e6 * control, 2.5e-12 + control * 1e-13,
                                                math.nan) for control in (0.8, -0.8, 0.0, 0.4, -0.4)}
    band = power.tuned_band(2, points)
    assert band.controls == (-0.8, -0.4, 0.0, 0.4, 0.8)
    assert band.capacitances[0] < band.capacitances[-1]
    assert math.isnan(band.common_mode_gain)


def test_the_held_start_runs_once_for_each_held_circuit(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(power.operating, "seed", lambda name, held, *rest: calls.append(name) or f".nodeset from {name}")
    monkeypatch.setattr(power.characterise, "reference_values", lambda folder: {})
    monkeypatch.setattr(power, "SEEDS", {})
    assert power.held_seed("power_probe", "held at -0.27 V", tmp_path, ("pump_p",)) == ".nodeset from power_probe"
    assert power.held_seed("power_settle", "held at -0.27 V", tmp_path, ("pump_p",)) == ".nodeset from power_probe"
    assert power.held_seed("power", "held at -0.30 V", tmp_path, ("pump_p",)) == ".nodeset from power"
    assert calls == ["power_probe", "power"]


@pytest.mark.parametrize("held_control, held_line", [(-0.27, "0.76500"), (None, "0.74765")])
def test_power_deck_holds_its_seed_where_asked_and_starts_at_the_control(monkeypatch, tmp_path, held_control, held_line):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    held = []
    monkeypatch.setattr(power, "held_seed", lambda name, circuit, folder, fixed: held.append(circuit) or "* seed")
    monkeypatch.setattr(power.loop, "transistor_circuit", lambda blocks, delay, modulator: "* circuit\n")
    monkeypatch.setattr(power, "sensed", lambda circuit, pins: (circuit, []))
    deck = power.power_deck(None, -0.3047, None, 1e-9, "power", held_control=held_control)
    assert f"vhold_pump_p pump_p 0 {held_line}" in held[0].split("\n")
    assert ".ic v(pump_p)=0.74765 v(pump_n)=1.05235 v(ctrl_p)=0.74765 v(ctrl_n)=1.05235" in deck.split("\n")
