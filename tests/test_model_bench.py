import dataclasses
import json
import math
import time
from pathlib import Path

import numpy
import pytest

import channels
import loop_parameters
import model_bench
from channels import Channel, ChannelError

CASES = Path(__file__).resolve().parent / "cases"
STEP = (channels.HIGHEST - channels.LOWEST) / (channels.COUNT - 1)
CENTRES = (2.85e9, 2.95e9, 3.05e9, 3.15e9)
REACH = 92


# test channels

def test_channel_set_spans_the_range_evenly():
    found = channels.channel_set()
    frequencies = numpy.array([channel.frequency for channel in found])
    assert len(found) == 64 and len(set(found)) == 64
    assert numpy.all(numpy.diff(frequencies) > 0)
    assert frequencies[0] == pytest.approx(2.925e9, abs=8) and frequencies[-1] == pytest.approx(3.075e9, abs=8)
    assert frequencies[0] >= channels.LOWEST and frequencies[-1] <= channels.HIGHEST
    assert numpy.max(numpy.diff(frequencies)) < 3.2 * STEP


def test_channel_set_holds_fractions_near_zero_and_one_half():
    fractions = numpy.array([channel.fraction for channel in channels.channel_set()])
    near_zero = numpy.minimum(fractions, 1 - fractions)
    assert numpy.count_nonzero(near_zero < 2**-6) >= 4
    assert numpy.any(fractions == 0)
    assert numpy.any((fractions > 0.5) & (fractions < 0.5 + 2**-6))
    assert numpy.any((fractions < 0.5) & (fractions > 0.5 - 2**-6))


def test_channel_set_puts_a_channel_five_megahertz_inside_each_edge_in_range():
    edges = [(2.80e9, 2.98e9), (2.90e9, 3.08e9), (3.01e9, 3.20e9), (3.10e9, 3.30e9)]
    frequencies = [channel.frequency for channel in channels.channel_set(edges)]
    for inside in (2.975e9, 2.905e9, 3.075e9, 3.015e9):
        if channels.LOWEST <= inside <= channels.HIGHEST:
            assert min(abs(frequency - inside) for frequency in frequencies) < 10
    # 2.905 GHz lies below the range, so no channel stands there
    assert min(frequencies) >= channels.LOWEST - 1
    assert len(frequencies) == 64


@pytest.mark.parametrize("edges", [[(3.0e9, 2.9e9)], [(math.nan, 3.0e9)], [(2.9e9, 2.9e9)]])
def test_channel_set_rejects_garbled_edges(edges):
    with pytest.raises(ChannelError):
        channels.channel_set(edges)


def test_channel_rounds_to_the_fraction_step():
    channel = Channel.at(3.0125e9)
    assert (channel.nint, channel.nfrac) == (24, 1677722)
    assert channel.frequency == pytest.approx(3.0125e9, abs=4)
    with pytest.raises(ChannelError):
        Channel(24, 1 << 24)
    with pytest.raises(ChannelError):
        Channel.at(math.nan)


# band search

def test_band_search_ends_in_the_band_that_holds_the_channel():
    # 3.05 GHz sits on band 2's centre: 128 cycles hold 130.13 divider edges at ratio 24
    assert channels.band_search(Channel.at(3.05e9), CENTRES, 55, REACH) == [(2, 130), (2, 131)]


def test_band_search_moves_after_a_short_trial_that_reads_a_band_high():
    # at 2.93 GHz the short counts read 2965 or 3058 MHz by window phase, so a trial
    # can end in band 2, whose long count is 105 units low, and the move lands in band 1
    found = channels.band_search(Channel.at(2.93e9), CENTRES, 55, REACH)
    assert {band for band, _ in found} == {1}
    assert all(count in (131, 132) for _, count in found)


def test_band_search_fails_where_the_target_lies_beyond_every_band():
    # the highest band runs 200 MHz under 3.0 GHz, so the move and its recount stay low
    found = channels.band_search(Channel.at(3.0e9), (2.5e9, 2.6e9, 2.7e9, 2.8e9), 55, REACH)
    assert any(count is None for _, count in found)


def test_band_search_keeps_the_nearer_band_when_the_recount_crosses_the_target():
    # 3.0 GHz lies 125 MHz from both neighbours: the first long count reads low, the
    # recount one band up reads high, and the logic keeps the nearer of the two
    found = channels.band_search(Channel.at(3.0e9), (2.625e9, 2.875e9, 3.125e9, 3.375e9), 55, REACH)
    assert all(count is not None for _, count in found)
    assert {band for band, _ in found} <= {1, 2}
    nearer = channels.band_search(Channel.at(3.01e9), (2.625e9, 2.875e9, 3.125e9, 3.375e9), 55, REACH)
    assert (2, None) not in nearer and any(band == 2 for band, _ in nearer)


@pytest.mark.parametrize("centres", [CENTRES[::-1], CENTRES[:3], (2.85e9, math.nan, 3.05e9, 3.15e9)])
def test_band_search_rejects_garbled_centres(centres):
    with pytest.raises(ChannelError):
        channels.band_search(Channel.at(3.0e9), centres, 55, REACH)


def test_band_search_rejects_a_half_step_out_of_its_field():
    with pytest.raises(ChannelError):
        channels.band_search(Channel.at(3.0e9), CENTRES, 300, REACH)


@pytest.mark.parametrize("reach", [256, -1, 9.5, None, True])
def test_band_search_rejects_a_reach_out_of_its_field(reach):
    with pytest.raises(ChannelError):
        channels.band_search(Channel.at(3.0e9), CENTRES, 55, reach)


# The end bands' centres give whole long counts, 128 at ratio 24 for band 3 and 133 at
# ratio 23 for band 0, so a channel sets its error exactly: 2^17 of NFRAC is one unit.
TOP = (2.7e9, 2.8e9, 2.9e9, 3.0e9)
BOTTOM = (133 * 23 * 125e6 / 128, 3.1e9, 3.2e9, 3.3e9)


@pytest.mark.parametrize("nfrac, expected", [
    (56 << 17, [(3, 128)]),
    (REACH << 17, [(3, 128)]),
    ((REACH << 17) + 1, [(3, None)]),
    ((REACH + 1) << 17, [(3, None)]),
])
def test_band_three_holds_a_target_above_it_out_to_the_reach(nfrac, expected):
    assert channels.band_search(Channel(24, nfrac), TOP, 55, REACH) == expected


@pytest.mark.parametrize("nfrac, expected", [
    ((133 - 128) * 23 - 56 << 17, [(0, 133)]),
    ((133 - 128) * 23 - REACH << 17, [(0, 133)]),
    (((133 - 128) * 23 - REACH << 17) - 1, [(0, None)]),
    ((133 - 128) * 23 - REACH - 1 << 17, [(0, None)]),
])
def test_band_zero_holds_a_target_below_it_out_to_the_reach(nfrac, expected):
    assert channels.band_search(Channel(23, nfrac), BOTTOM, 55, REACH) == expected


def test_a_reach_below_the_half_step_fails_every_target_beyond_an_end_band():
    assert channels.band_search(Channel(24, 56 << 17), TOP, 55, 0) == [(3, None)]
    assert channels.band_search(Channel(23, (133 - 128) * 23 - 56 << 17), BOTTOM, 55, 0) == [(0, None)]


def test_the_reach_leaves_the_middle_bands_alone():
    for channel in channels.channel_set():
        assert channels.band_search(channel, CENTRES, 55, 0) == channels.band_search(channel, CENTRES, 55, 255)


@pytest.mark.parametrize("centres, frequency, expected", [
    ((2.76e9, 2.86e9, 2.96e9, 3.07e9), 3.0e9, [(2, 126), (2, 127), (3, 130)]),
    ((2.93e9, 3.04e9, 3.14e9, 3.24e9), 3.0e9, [(0, 126), (1, 129), (1, 130)]),
])
def test_a_target_on_the_inner_side_of_an_end_band_still_moves(centres, frequency, expected):
    # a long count that reads band 3 high, or band 0 low, moves one band inward
    for reach in (0, REACH, 255):
        assert channels.band_search(Channel.at(frequency), centres, 55, reach) == expected


# tuning curve

def test_settled_control_and_gain_on_a_straight_band():
    controls = [-0.8, -0.4, 0.0, 0.4, 0.8]
    frequencies = [3.0e9 + 100e6 * control for control in controls]
    control = channels.settled_control(controls, frequencies, 3.02e9)
    assert control == pytest.approx(0.2, abs=1e-6)
    assert channels.gain_at(controls, frequencies, control) == pytest.approx(100e6, rel=1e-6)


def test_gain_follows_a_curved_band():
    controls = numpy.array([-0.8, -0.4, 0.0, 0.4, 0.8])
    frequencies = 3.0e9 + 100e6 * controls + 25e6 * controls**2
    # slope 100 + 50 v MHz/V: 60 at -0.8 V, 140 at +0.8 V
    assert channels.gain_at(controls, frequencies, 0.8) == pytest.approx(140e6, rel=0.03)
    assert channels.gain_at(controls, frequencies, -0.8) == pytest.approx(60e6, rel=0.05)


def test_settled_control_fails_outside_the_band_and_on_a_falling_curve():
    controls = [-0.8, -0.4, 0.0, 0.4, 0.8]
    with pytest.raises(ChannelError):
        channels.settled_control(controls, [3.0e9 + 100e6 * c for c in controls], 3.1e9)
    with pytest.raises(ChannelError):
        channels.settled_control(controls, [3.0e9 - 100e6 * c for c in controls], 3.0e9)


# parameters file

def test_parameters_file_round_trips(tmp_path):
    parameters = loop_parameters.read(CASES / "model_parameters.json")
    path = loop_parameters.write(tmp_path, parameters)
    assert json.loads(path.read_text()) == parameters
    assert parameters["pump"]["up_a"][8] == pytest.approx(27 * 12.5e-6 * 1.01)


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_nan.json", "model_parameters_truncated.json",
                                  "no_such_file.json"])
def test_parameters_file_fails_on_garbled_input(name):
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.read(CASES / name)


def test_parameters_writer_refuses_short_or_falling_tables(tmp_path):
    parameters = loop_parameters.read(CASES / "model_parameters.json")
    short = json.loads(json.dumps(parameters))
    short["pump"]["up_a"] = short["pump"]["up_a"][:15]
    falling = json.loads(json.dumps(parameters))
    falling["bands"][1]["frequencies_hz"] = falling["bands"][1]["frequencies_hz"][::-1]
    for bad in (short, falling):
        with pytest.raises(loop_parameters.ParameterError):
            loop_parameters.write(tmp_path, bad)
    assert not (tmp_path / loop_parameters.FILE_NAME).exists()


# register reset values

def test_end_reach_reset_is_read_from_the_register_block():
    assert model_bench.register_reset("END_REACH_RESET") == REACH


def test_register_reset_reads_the_declared_value(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("    localparam logic [7:0]  HALF_STEP_RESET     = 8'd55;\n    localparam logic [31:0] ICP_TABLE_RESET = 32'h000F_EFF8;\n")
    assert model_bench.register_reset("HALF_STEP_RESET", path) == 55
    assert model_bench.register_reset("ICP_TABLE_RESET", path) == 0x000FEFF8
    with pytest.raises(ChannelError):
        model_bench.register_reset("TRIAL_WAIT_RESET", path)


# channel evaluation

def fixed_code(code):
    return lambda count, channel, table: code


def test_outcome_matches_the_loop_built_by_hand(monkeypatch):
    from model.filter import Filter
    from model.loop import Loop, bandwidth, phase_margin

    monkeypatch.setattr(model_bench, "pump_code", fixed_code(8))
    parameters = loop_parameters.read(CASES / "model_parameters.json")
    channel = Channel.at(3.05e9)
    found = model_bench.outcomes(parameters, channel, 55, 0)
    assert {item.band for item in found} == {2}
    item = found[0]
    # band 2 runs 3.05 GHz at zero control, where the case's slope is 115 MHz/V
    assert item.control == pytest.approx(0.0, abs=1e-6)
    assert item.gain == pytest.approx(115e6, rel=0.01)
    assert item.current == pytest.approx(27 * 12.5e-6)
    # the model adds the pump's sense load and the divider delay, worth a few percent here
    loop = Loop(pump_current=27 * 12.5e-6, vco_gain=115e6, ratio=channel.ratio, filter=Filter(**parameters["filter"]))
    assert item.bandwidth == pytest.approx(bandwidth(loop), rel=0.05)
    assert item.margin == pytest.approx(phase_margin(loop), abs=2.0)


def test_doubled_pump_current_widens_the_bandwidth(monkeypatch):
    parameters = loop_parameters.read(CASES / "model_parameters.json")
    channel = Channel.at(3.05e9)
    monkeypatch.setattr(model_bench, "pump_code", fixed_code(0))
    low = model_bench.outcomes(parameters, channel, 55, 0)[0]
    doubled = json.loads(json.dumps(parameters))
    doubled["pump"]["up_a"][0] *= 2
    doubled["pump"]["down_a"][0] *= 2
    high = model_bench.outcomes(doubled, channel, 55, 0)[0]
    assert 1.4 < high.bandwidth / low.bandwidth < 2.2


def outcome(frequency, bandwidth, margin, failure=""):
    return model_bench.Outcome(Channel.at(frequency), 1, 130, 8, 0.0, 1e8, 3e-4, bandwidth, margin, failure)


def test_extremes_pick_the_worst_in_either_order():
    first = outcome(2.93e9, 1.6e6, 61.0)
    second = outcome(3.07e9, 2.3e6, 63.0)
    third = outcome(3.00e9, 1.9e6, 60.5)
    for order in ([first, second, third], [third, second, first]):
        narrow, wide, least = model_bench.extremes(order)
        assert (narrow, wide, least) == (first, second, third)


def test_extremes_fail_on_a_failed_or_missing_outcome():
    with pytest.raises(ChannelError):
        model_bench.extremes([outcome(2.93e9, 1.6e6, 61.0), outcome(3.0e9, math.nan, math.nan, "band search fails")])
    with pytest.raises(ChannelError):
        model_bench.extremes([])
    with pytest.raises(ChannelError):
        model_bench.extremes([outcome(2.93e9, math.nan, 61.0)])


# figures of other benches

@pytest.mark.parametrize("output, code, expected", [
    ("undecided = 0\nlock_us = 7.25\n", 0, (7.25, [])),
    ("settled\nundecided = 0\nlock_us = 9.5\nother = 1\n", 0, (9.5, [])),
    ("undecided = 2\nundecided_run = 3000.2440 MHz phase 0.00: 8.1 ppm rms\nundecided_run = 3001.1900 MHz phase 0.33: 7.1 ppm rms\n",
     1, (None, ["3000.2440 MHz phase 0.00: 8.1 ppm rms", "3001.1900 MHz phase 0.33: 7.1 ppm rms"])),
    ("undecided = 0\nlock_us = 7.25\n", 1, None),
    ("lock_us = 7.25\n", 0, None),
    ("", 0, None),
    ("undecided = 0\nlock_us = nan\n", 0, None),
    ("undecided = 0\nlock_us = seven\n", 0, None),
    ("undecided = 0\nlock_us = 7\nlock_us = 8\n", 0, None),
    ("undecided = 2\nundecided_run = a\n", 1, None),
    ("undecided = 1\nundecided_run = a\n", 0, None),
    ("undecided = 1\nundecided_run = a\nlock_us = 7.25\n", 1, None),
    ("undecided = 0\nundecided = 0\nlock_us = 7.25\n", 0, None),
    ("undecided = one\nundecided_run = a\n", 1, None),
])
def test_lock_figure_of_the_lock_time_script(tmp_path, output, code, expected):
    script = tmp_path / "bench.py"
    script.write_text(f"import sys\nsys.stdout.write({output!r})\nsys.exit({code})\n")
    if expected is None:
        with pytest.raises(model_bench.spice.SimulationError):
            model_bench.lock_figure(script, [tmp_path / "parameters.json"])
    else:
        assert model_bench.lock_figure(script, [tmp_path / "parameters.json"]) == expected


def test_lock_figure_of_a_missing_script_fails(tmp_path):
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.lock_figure(tmp_path / "absent.py", [])


# assembling the file from block figures

def block_figures(common_gains):
    from types import SimpleNamespace

    from model.filter import Filter

    bands = []
    controls = (-0.8, -0.4, 0.0, 0.4, 0.8)
    for band, common in enumerate(common_gains):
        gains = () if math.isnan(common) else tuple(common * (1 + control) for control in controls)
        bands.append(SimpleNamespace(band=band, controls=controls, frequencies=tuple(2.85e9 + 0.1e9 * band + 1.15e8 * c for c in controls),
                                     capacitances=(2.6e-12, 2.7e-12, 2.8e-12, 2.9e-12, 3.0e-12), divider_delay=40e-12 + band * 1e-12,
                                     common_mode_gain=common, common_mode_gains=gains))
    currents = SimpleNamespace(up=tuple((19 + c) * 12.5e-6 for c in range(16)), down=tuple((19 + c) * 12.4e-6 for c in range(16)),
                               fast_ratio=3.9)
    pulses = SimpleNamespace(reset=170e-12, intercept=-20e-12, common_mode_charge=110e-15)
    network = Filter(c1=208e-12, r1=4.5e3, c2=3.1e-12, r3=4.0e3, c3=3.0e-12)
    return bands, currents, pulses, network


def measured_curve():
    import characterise

    return characterise.PumpCurve(code=8, errors=(-700e-12, -50e-12, 0.0, 50e-12, 700e-12),
                                  charges=(-240e-15, -27e-15, -2e-15, 23e-15, 250e-15),
                                  common_charges=(230e-15, 16e-15, 0.0, 18e-15, 236e-15), zero=4e-12, gain=500e-6)


@pytest.mark.parametrize("gains, largest", [((2e6, -7e6, 5e6, 1e6), -7e6), ((1e6, 5e6, -7e6, 2e6), -7e6), ((-1e6, 8e6, -7e6, 2e6), 8e6)])
def test_assembled_file_takes_medians_the_curve_and_the_largest_common_mode_gain(gains, largest):
    bands, currents, pulses, network = block_figures(gains)
    parameters = loop_parameters.assembled("tt", bands, currents, pulses, measured_curve(), network, network, 0x000FEFF8)
    assert parameters["common_mode_gain_hz_per_v"] == largest
    assert parameters["bands"][1]["common_mode_gains_hz_per_v"] == pytest.approx([gains[1] * (1 + c) for c in bands[1].controls])
    assert parameters["control_capacitance_f"] == pytest.approx(2.8e-12)
    assert parameters["divider_delay_s"] == pytest.approx(41.5e-12)
    assert parameters["pump"]["down_a"][15] == pytest.approx(34 * 12.4e-6)
    assert parameters["pump"]["intercept_s"] == -20e-12
    assert parameters["pump"]["curve_code"] == 8
    assert parameters["pump"]["curve_charges_c"] == list(measured_curve().charges)
    assert parameters["pump"]["curve_common_charges_c"][3] == 18e-15
    assert parameters["filter"]["r1"] == 4.5e3 and parameters["filter"]["line"] == 0.0


@pytest.mark.parametrize("gains", [(math.nan, math.nan, -6e6, -7e6), (math.nan,) * 4, (1e6, 2e6, 3e6, math.nan)])
def test_assembled_file_refuses_bands_without_a_common_mode_gain_at_each_control(gains):
    bands, currents, pulses, network = block_figures(gains)
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.assembled("tt", bands, currents, pulses, measured_curve(), network, network, 0x000FEFF8)


def test_assembled_file_refuses_a_missing_band_figure_or_a_garbled_curve():
    bands, currents, pulses, network = block_figures((1e6, 2e6, 3e6, 4e6))
    curve = measured_curve()
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.assembled("tt", bands[:3], currents, pulses, curve, network, network, 0x000FEFF8)
    for garbled in (dataclasses.replace(curve, charges=curve.charges[:4]), dataclasses.replace(curve, errors=curve.errors[::-1]),
                    dataclasses.replace(curve, code=16)):
        with pytest.raises(loop_parameters.ParameterError):
            loop_parameters.assembled("tt", bands, currents, pulses, garbled, network, network, 0x000FEFF8)
    currents.up = currents.up[:15]
    with pytest.raises(loop_parameters.ParameterError):
        loop_parameters.assembled("tt", bands, currents, pulses, curve, network, network, 0x000FEFF8)


# tones of the survey's outcomes in the fast model

def survey_outcomes(monkeypatch, frequencies):
    monkeypatch.setattr(model_bench, "pump_code", fixed_code(8))
    parameters = loop_parameters.read(CASES / "model_parameters.json")
    return parameters, [model_bench.outcomes(parameters, Channel.at(value), 55, 0)[0] for value in frequencies]


def test_distinct_keeps_the_first_of_each_channel_band_and_code():
    first, second = outcome(3.0e9, 2e6, 60), outcome(3.1e9, 2e6, 60)
    again = outcome(3.0e9, 1e6, 50)
    assert model_bench.distinct([first, second, again]) == [first, second]
    assert model_bench.distinct([again, second, first]) == [again, second]


def test_tones_of_two_outcomes_match_each_alone_in_either_order(monkeypatch):
    parameters, found = survey_outcomes(monkeypatch, (2.93848e9, 3.00024e9))
    settings = dict(cycles=8192, settle=256, lowest=150e3)
    both, rate, errors = model_bench.tones(parameters, found, **settings)
    swapped, _, _ = model_bench.tones(parameters, found[::-1], **settings)
    alone = [model_bench.tones(parameters, [item], **settings)[0][0] for item in found]
    assert rate > 0 and errors.shape == (2, 8192)
    # the Newton steps stop when every channel of a run is within the tolerance
    for pair, single in zip(both, alone):
        assert pair[0] == single[0] and pair[1] == pytest.approx(single[1], abs=1e-3)
    assert numpy.array(swapped[::-1]) == pytest.approx(numpy.array(both), abs=1e-3)
    assert both[0][0] != both[1][0]


def test_tones_fail_without_outcomes_or_with_a_garbled_loop(monkeypatch):
    parameters, found = survey_outcomes(monkeypatch, (3.00024e9,))
    with pytest.raises(ChannelError):
        model_bench.tones(parameters, [])
    broken = model_bench.Outcome(found[0].channel, found[0].band, found[0].count, found[0].code, found[0].control,
                                 found[0].gain, found[0].current, found[0].bandwidth, found[0].margin, loop=None)
    with pytest.raises(ValueError):
        model_bench.tones(parameters, [broken], cycles=4096, settle=256, lowest=150e3)


def stand_in_point(lag):
    """A charge curve point: error lag + 56 ps, 500 uA a second of error within 50 ps of +1 ps and 335 uA beyond."""
    error = lag + 56e-12
    near = min(max(error - 1e-12, -50e-12), 50e-12)
    return error, 500e-6 * near + 335e-6 * (error - 1e-12 - near), 335e-6 * abs(error - 1e-12) - 40e-15


def stand_in_blocks(monkeypatch, centres=CENTRES, slopes=(100e6, 105e6, 110e6, 115e6), gains=(-6e6, -6.5e6, -7e6, -7.7e6)):
    """Stand-ins for characterise's runs: straight bands, the top one tuning farthest, and every run kept in the order
    that the pool starts it."""
    from types import SimpleNamespace

    import characterise

    _, currents, pulses, network = block_figures((math.nan,) * 4)
    started = []

    def tuning_run(folder, point):
        band, control, common = point
        started.append(point)
        time.sleep(0.01)
        shifted = (gains[band] + 10e6 * control) * (common - characterise.COMMON)
        return characterise.TuningPoint(band, control, common, centres[band] + slopes[band] * control + shifted, 2.6e-12 + band * 1e-13,
                                        math.nan)

    def named(name, value):
        def run(*arguments):
            started.append(name)
            return value
        return run

    monkeypatch.setattr(characterise, "tuning_run", tuning_run)
    monkeypatch.setattr(characterise, "divider_delay_run", named("divider", 150e-12))
    monkeypatch.setattr(characterise, "pump_currents", named("currents", currents))
    monkeypatch.setattr(characterise, "reference_delay", named("reference", 300e-12))
    monkeypatch.setattr(characterise, "curve_run", lambda folder, name, path_delay, lag, code:
                        started.append((name, path_delay + lag)) or stand_in_point(lag))
    monkeypatch.setattr(characterise, "read_pump_gain", lambda folder: SimpleNamespace(code=8, gain=300e-6, **vars(pulses)))
    monkeypatch.setattr(characterise, "filter_network", lambda folder, port, fast=False: started.append(("filter", port, fast)) or network)
    return started


def test_measure_asks_every_band_for_its_common_mode_gain_at_its_raised_controls(monkeypatch):
    import characterise

    started = stand_in_blocks(monkeypatch)
    with characterise.Pool(1) as pool:
        parameters = loop_parameters.measure("unused", "ss_hot", 0x000FEFF8, pool)
    raised = characterise.COMMON + characterise.COMMON_STEP
    shifted = [item for item in started if isinstance(item, tuple) and isinstance(item[0], int) and item[2] == raised]
    assert sorted(shifted) == sorted((band, control, raised) for band in range(4) for control in characterise.COMMON_CONTROLS)
    assert parameters["common_mode_gain_hz_per_v"] == pytest.approx(-7.7e6)
    assert parameters["bands"][2]["common_mode_gains_hz_per_v"] == pytest.approx([-7e6 + 10e6 * c for c in characterise.CONTROLS])
    # the charge curve's coarse runs, the lead and lag among them, then its fine runs about the zero
    curve = [item for item in started if isinstance(item, tuple) and str(item[0]).startswith("pump_")]
    assert len(curve) == len(parameters["pump"]["curve_errors_s"]) > len(characterise.CURVE_COARSE) + 9
    assert parameters["pump"]["curve_code"] == characterise.CENTRE_CODE
    assert loop_parameters.reader.pump_at(parameters["pump"], 8).charge.zero == pytest.approx(1e-12, abs=0.01e-12)
    assert parameters["divider_delay_s"] == 150e-12
    assert parameters["bands"][1]["frequencies_hz"][3] == pytest.approx(CENTRES[1] + 0.4 * 105e6)
    # the centres first, then the divider's run, then the rest; the pump's pulse runs at the path delay
    assert started[:5] == [(band, 0.0, characterise.COMMON) for band in (1, 2, 0, 3)] + ["divider"]
    assert ("pump_lead", pytest.approx(300e-12 + characterise.PUMP_OFFSET)) in started
    assert ("pump_lag", pytest.approx(300e-12 - characterise.PUMP_OFFSET)) in started
    filters = [k for k, item in enumerate(started) if isinstance(item, tuple) and item[0] == "filter"]
    tuned = [k for k, item in enumerate(started) if isinstance(item, tuple) and isinstance(item[0], int)]
    assert [started[k] for k in filters] == [("filter", pytest.approx(2.75e-12), False), ("filter", pytest.approx(2.75e-12), True)]
    assert min(filters) > max(tuned)


@pytest.mark.parametrize("centres, nearest, first", [(CENTRES, 1, (1, 2)), ((2.80e9, 2.88e9, 2.96e9, 3.03e9), 3, (1, 2, 0, 3))])
def test_measure_tunes_the_channels_band_first_and_starts_the_channel_there(monkeypatch, centres, nearest, first):
    import characterise

    started = stand_in_blocks(monkeypatch, centres=centres)
    calls = []

    def begin(band, controls, frequencies, known):
        calls.append((band, tuple(controls), tuple(frequencies), dict(known), len(started)))

    with characterise.Pool(1) as pool:
        loop_parameters.measure("unused", "tt", 0x000FEFF8, pool, (3.0e9, begin))
    assert len(calls) == 1
    band, controls, frequencies, known, count = calls[0]
    assert band == nearest and controls == characterise.CONTROLS
    assert frequencies == pytest.approx(tuple(centres[nearest] + (100e6 + 5e6 * nearest) * control for control in controls))
    assert sorted(known) == sorted(first)
    # the centres and the channel's band ran before the start, and no other band's tuning
    ran = [item for item in started[:count] if isinstance(item, tuple) and isinstance(item[0], int)]
    assert all(point[1] == 0.0 for point in ran if point[0] != nearest)
    assert {point[1] for point in ran if point[0] == nearest} == set(characterise.CONTROLS)
    # the channel's band queues ahead of the outer centres once the middle ones decide it
    if len(first) == 2:
        order = [item for item in started if isinstance(item, tuple) and isinstance(item[0], int)]
        assert order[:7] == [(1, 0.0, characterise.COMMON), (2, 0.0, characterise.COMMON)] + [
            (nearest, control, characterise.COMMON) for control in characterise.CONTROLS if control != 0.0] + [
            (0, 0.0, characterise.COMMON)]


def test_a_failed_run_fails_the_measure_and_cancels_the_rest(monkeypatch):
    import characterise
    import spice

    started = stand_in_blocks(monkeypatch)

    def broken(folder, point):
        started.append(point)
        raise spice.SimulationError("oscillator_b2_+0mv: ngspice failed")

    monkeypatch.setattr(characterise, "tuning_run", broken)
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        with characterise.Pool(1) as pool:
            loop_parameters.measure("unused", "tt", 0x000FEFF8, pool, (3.0e9, lambda *arguments: None))
    assert len(started) < 10


# bandwidth and margin rows: held current, the curve's gain averaged over a run, the gain at its zero

def bent_outcomes(monkeypatch, frequencies=(2.93848e9, 3.0e9)):
    """Outcomes whose loops carry a curve of 1.6 times the held current within 50 ps of +4 ps and 1.05 times beyond."""
    parameters, found = survey_outcomes(monkeypatch, frequencies)
    held = found[0].current
    errors = (-700e-12, -46e-12, 4e-12, 54e-12, 700e-12)
    charges = [0.0] * 5
    charges[1], charges[3] = -1.6 * held * 50e-12, 1.6 * held * 50e-12
    charges[0] = charges[1] - 1.05 * held * (700e-12 - 46e-12)
    charges[4] = charges[3] + 1.05 * held * (700e-12 - 54e-12)
    from model import pump

    curve = pump.Curve(errors, charges)
    bent = [dataclasses.replace(item, loop=dataclasses.replace(item.loop, charge=curve)) for item in found]
    return parameters, bent, held


def test_averaged_gain_known_answer(monkeypatch):
    _, found, held = bent_outcomes(monkeypatch)
    # three errors near zero and one beyond: (3 x 1.6 + 1.05) / 4 of the held current
    errors = numpy.array([[0.0, 10e-12, -30e-12, 300e-12], [-300e-12, 400e-12, -500e-12, 600e-12]])
    first, second = model_bench.averaged_figures(found, errors)
    assert first.current == pytest.approx(held * (3 * 1.6 + 1.05) / 4)
    assert second.current == pytest.approx(held * 1.05)
    assert first.source == second.source == "averaged"
    assert first.bandwidth > second.bandwidth > found[1].bandwidth
    with pytest.raises(ChannelError):
        model_bench.averaged_figures(found, errors[:1])


def test_gain_at_the_zero_known_answer(monkeypatch):
    _, found, held = bent_outcomes(monkeypatch)
    figures = model_bench.zero_figures(found)
    assert [item.current for item in figures] == pytest.approx([1.6 * held] * 2)
    assert all(item.source == "zero" for item in figures)
    # a larger gain widens the loop
    assert figures[0].bandwidth > found[0].bandwidth


def test_doubled_gain_figure_widens_the_bandwidth_and_a_bad_gain_fails(monkeypatch):
    _, found, held = bent_outcomes(monkeypatch)
    single = model_bench.gain_figure("zero", found[0], held)
    double = model_bench.gain_figure("zero", found[0], 2 * held)
    assert single.bandwidth == pytest.approx(found[0].bandwidth, rel=1e-9)
    assert 1.4 < double.bandwidth / single.bandwidth < 2.2
    for bad in (0.0, -held, math.nan):
        with pytest.raises(ChannelError):
            model_bench.gain_figure("zero", found[0], bad)


def figure_row(source, frequency, bandwidth, margin):
    return model_bench.Figure(source, outcome(frequency, bandwidth, margin), 3e-4, bandwidth, margin)


def test_worst_figures_pick_each_extreme_from_any_source_in_either_order():
    held = figure_row("held", 2.93e9, 1.6e6, 64.0)
    averaged = figure_row("averaged", 3.0e9, 2.9e6, 61.0)
    zero = figure_row("zero", 3.0e9, 3.3e6, 59.5)
    other = figure_row("held", 3.07e9, 1.9e6, 66.0)
    for order in ([held, averaged, zero, other], [other, zero, averaged, held]):
        narrow, wide, least = model_bench.worst_figures(order)
        assert (narrow, wide, least) == (held, zero, zero)
    narrow, wide, least = model_bench.worst_figures([averaged, held, other])
    assert (narrow.source, wide.source, least.source) == ("held", "averaged", "averaged")


def test_worst_figures_fail_on_a_missing_or_garbled_figure():
    with pytest.raises(ChannelError):
        model_bench.worst_figures([])
    with pytest.raises(ChannelError):
        model_bench.worst_figures([figure_row("held", 2.93e9, 1.6e6, 64.0), figure_row("zero", 3.0e9, math.nan, 60.0)])
    with pytest.raises(ChannelError):
        model_bench.worst_figures([figure_row("guessed", 2.93e9, 1.6e6, 64.0)])


def test_held_figures_keep_each_outcomes_own_figures():
    first, second = outcome(2.93e9, 1.6e6, 61.0), outcome(3.07e9, 2.3e6, 63.0)
    figures = model_bench.held_figures([first, second])
    assert [(item.source, item.bandwidth, item.margin, item.outcome) for item in figures] == [
        ("held", 1.6e6, 61.0, first), ("held", 2.3e6, 63.0, second)]
