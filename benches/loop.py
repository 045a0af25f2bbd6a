import argparse
import concurrent.futures
import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import operating  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from characterise import (  # noqa: E402
    BEHAVIOURAL, COMMON, PERIOD, REFERENCE, ROOT, STANDARD_CELLS, log, logic_levels, reference_loads, replace_instances,
    supplies, top_body)

MODULATOR = ROOT / "build/rtl/loop_cosim.vvp"

NINT = 24
NFRAC = 1677722
RATIO = NINT + NFRAC / 2**24
STEP = 300e-12
PREROLL = 16
WINDOW = 256
LOCK_CYCLES = 64
RUN_CYCLES = WINDOW + 16
COMPARED_FROM = 1
TEN_CYCLES = 10
LOCKED_STEP = 200e-12
SIGN_THRESHOLD = 30e-12
ALIGNMENTS = (-1, 0, 1)
SIGNED_CYCLES = 8
OFFSET_LIMIT = 3e-12
SETTLED_LIMIT = 10e-12
LAGS = 8
# The shim applies an edge late by less than one time step after a reversal, and the
# ratio sequence is checked against the modulator's bounds and between the two runs.
# A settling run at tt showed 1.5 reversals a reference cycle; four are let pass.
REVERSALS = 4 * RUN_CYCLES
TRANSISTOR_PROBE = 16e-9
# A 100 ps largest step instead of 50 ps cut a settling run's steps by a fifth. The same pair
# of settling runs at tt moved the phase error from 4.133 to 4.124 ps, the model error from
# 3.744 to 3.725 % and the step response over the lock window from -6.01 to -5.98 ps; the
# whole bench then gave 4.156 ps and 3.7 % at tt, and 8.958 ps at ss_hot (8.96 at 50 ps).
# At 200 ps, and at 100 ps with trtol raised for the event-driven devices, the detector's
# flip-flops stopped the solver.
SETTLING_LARGEST = 100e-12
# A settling run that the solver stops in a detector flip-flop at 100 ps runs again at 50 ps.
# With the detector's 330 ps minimum pulse, the unstepped run at tt stopped at 1.16 us in the
# reference flip-flop's master.
SETTLING_RETRY = 50e-12
# The divider's start state at ff_cold gives an edge at 0.46 ns, before the tank has grown,
# so the transistor runs pair the reference with divider edges from 2 ns on.
FIRST_EDGE_AFTER = 2e-9


def control_ic(control, nodes=("pump", "ctrl")):
    """Initial conditions that put ctrl_p - ctrl_n at control about the common mode on both filter pairs."""
    values = []
    for node in nodes:
        values.append(f"v({node}_p)={COMMON + control / 2:.5f}")
        values.append(f"v({node}_n)={COMMON - control / 2:.5f}")
    return ".ic " + " ".join(values)


def presets(band, code):
    return {**characterise.code_levels(code), "band0": band & 1, "band1": band >> 1 & 1}


def modulator_vvp():
    if not MODULATOR.exists():
        raise spice.SimulationError(f"{MODULATOR.relative_to(ROOT)} is missing; run make rtl")
    return MODULATOR


def modulator_arguments():
    """The channel, loaded and running from the first divider edge by the wrapper's pre-roll."""
    return f'sim_args=["{modulator_vvp()}" "+nint={NINT}" "+nfrac={NFRAC}" "+preroll={PREROLL}"]'


def modulator_cosim():
    """The RTL modulator through d_cosim, clocked by clk_div and driving p through kit buffers."""
    return f"""
* modulator in d_cosim
* Reset is pulsed in the first nanosecond, before the first divider edge.
vreset reset_level 0 pwl(0 {{vddl}} 10p {{vddl}} 20p 0 1n 0 1.01n {{vddl}})
asense [clk_div reset_level] [clk_div_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={{vddl / 2}} in_high={{vddl / 2}} rise_delay=1e-12 fall_delay=1e-12
aone one_d high
.model high d_pullup load=0
amodulator [clk_div_d rst_n_d one_d one_d] [p3_d p2_d p1_d p0_d acknowledge_d] modulator
.model modulator d_cosim simulation="ivlng" delay=1e-12
+ {modulator_arguments()}
* Outputs still undefined at the operating point are driven low, because p at
* mid-rail through the buffers leaves the divider without an operating point.
aoutput [p3_d p2_d p1_d p0_d] [p3_level p2_level p1_level p0_level] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vddl}} out_undef=0 input_load=1e-15 t_rise=50e-12 t_fall=50e-12
"""


def detector_nodeset():
    return characterise.detector_nodeset()


@dataclass(frozen=True)
class Blocks:
    """What the loop bench measures of the blocks at the corner before it closes the loop."""

    band: characterise.Band
    code: int
    currents: characterise.PumpCurrents
    pump: characterise.PumpGain
    network: object
    network_fast: object
    port: float
    path_delay: float
    transistor_first: float


def pump_code(band, currents, network):
    """Pump code for the bench's channel: the project's rule from the long count where model.code holds it,
    otherwise the code whose model bandwidth lies nearest the middle of the window with the margin kept."""
    try:
        from model import code as rule
    except ImportError:
        rule = None
    if rule is not None:
        count = int(math.floor(band.frequency(0.0) / NINT * 128 / REFERENCE))
        return int(rule.pump_code(count, NINT, NFRAC, rule.ICP_TABLE_RESET))
    from model.loop import Loop, bandwidth, phase_margin

    control = band.control(RATIO * REFERENCE)
    scores = []
    for code in range(len(currents.up)):
        current = (currents.up[code] + currents.down[code]) / 2
        loop = Loop(reference=REFERENCE, pump_current=current, vco_gain=band.gain(control), ratio=RATIO, filter=network)
        if phase_margin(loop) >= 60:
            scores.append((abs(bandwidth(loop) - 2.0e6), code))
    if not scores:
        raise spice.SimulationError("no pump code keeps 60 degrees of margin in the model")
    return min(scores)[1]


def nearest_band(centres, target, bands=characterise.BANDS):
    """The band nearest the target among the measured centres, or the next band to measure when that is not yet known.

    The bands' centres must fall or rise steadily with the band's number. Then a target
    between two measured neighbours, or beyond the last band, has its nearest band among
    those measured; otherwise the next band outward toward the target is returned to
    measure.
    """
    numbers = sorted(centres)
    if len(numbers) < 2:
        raise spice.SimulationError("the band's choice needs two measured bands")
    frequencies = [centres[number] for number in numbers]
    steps = numpy.diff(frequencies)
    if numpy.any(numpy.diff(numbers) != 1) or not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise spice.SimulationError("the measured bands are not neighbours with centres in a steady order: "
                                    + ", ".join(f"band {n} {f / 1e6:.1f} MHz" for n, f in zip(numbers, frequencies)))
    rising = steps[0] > 0
    lowest, highest = (numbers[0], numbers[-1]) if rising else (numbers[-1], numbers[0])
    outward = None
    if target < min(frequencies):
        outward = lowest - 1 if rising else lowest + 1
    elif target > max(frequencies):
        outward = highest + 1 if rising else highest - 1
    if outward is not None and outward in bands:
        return None, outward
    return min(numbers, key=lambda number: abs(centres[number] - target)), None


def tuning_points(folder, points):
    """Oscillator runs at (band, control, common) with the divider's stand-in as load, side by side."""
    return characterise.run_tuning(folder, points, False, spice.workers(len(points)))


def fitted_band(number, measured):
    """A band's tuning from its points at the preset common mode, and its common-mode gain at zero control."""
    points = {control: point for (band, control, common), point in measured.items() if band == number and common == COMMON}
    controls = tuple(sorted(points))
    if controls != tuple(sorted(characterise.CONTROLS)):
        raise spice.SimulationError(f"band {number}: tuning points at {controls}, {characterise.CONTROLS} needed")
    shifted = measured.get((number, 0.0, COMMON + characterise.COMMON_STEP))
    if shifted is None:
        raise spice.SimulationError(f"band {number}: no common-mode point")
    frequencies = numpy.array([points[control].frequency for control in controls])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise spice.SimulationError(f"band {number}: frequency does not rise with ctrl_p - ctrl_n "
                                    + ", ".join(f"{f / 1e6:.1f}" for f in frequencies))
    band = characterise.Band(band=number, controls=tuple(float(c) for c in controls), frequencies=tuple(float(f) for f in frequencies),
                             capacitances=tuple(points[control].capacitance for control in controls), divider_delay=math.nan,
                             common_mode_gain=(shifted.frequency - points[0.0].frequency) / characterise.COMMON_STEP)
    log(f"band {number}: " + ", ".join(f"{c:+.1f} V {f / 1e6:.1f} MHz" for c, f in zip(band.controls, band.frequencies))
        + f"; port {min(band.capacitances) * 1e12:.2f} to {max(band.capacitances) * 1e12:.2f} pF a line"
        + f", divider delay nan ps, common mode {band.common_mode_gain / 1e6:+.1f} MHz/V")
    return band


def channel_band(runs, folder):
    """The band nearest the channel at zero control, fitted over the whole control range with the divider's stand-in as load.

    The two middle bands' centres are measured first and a third only when the channel
    lies beyond both, rather than all four. A centre is a whole tuning point, control
    step and all, so the chosen band's centre is the zero-control point of its fit.
    """
    target = RATIO * REFERENCE
    middle = characterise.BANDS[len(characterise.BANDS) // 2 - 1 : len(characterise.BANDS) // 2 + 1]
    measured = timed(runs, "band centres", len(middle) * characterise.OSCILLATOR_STOP,
                     lambda: tuning_points(folder, [(band, 0.0, COMMON) for band in middle]))

    def centres():
        return {band: point.frequency for (band, control, common), point in measured.items() if control == 0.0 and common == COMMON}

    nearest, further = nearest_band(centres(), target)
    while further is not None:
        measured.update(timed(runs, "band centres", characterise.OSCILLATOR_STOP,
                              lambda: tuning_points(folder, [(further, 0.0, COMMON)])))
        nearest, further = nearest_band(centres(), target)
    log("oscillator at zero control: " + ", ".join(f"band {band} {frequency / 1e6:.1f} MHz" for band, frequency in sorted(centres().items())))
    rest = [(nearest, control, COMMON) for control in characterise.CONTROLS if control != 0.0]
    rest.append((nearest, 0.0, COMMON + characterise.COMMON_STEP))
    measured.update(timed(runs, "oscillator fit", len(rest) * characterise.OSCILLATOR_STOP, lambda: tuning_points(folder, rest)))
    return characterise.choose_band((fitted_band(nearest, measured),), target)


def measure_blocks(runs, folder):
    """Band, pump, filter with the oscillator's port, and reference path at the corner.

    The pump currents and the reference path run beside the band's fit, and the pump gain
    beside the transistor start, because neither needs the other's result. The pump gain
    is read only by the model, so it is left running for the caller to collect.
    """
    target = RATIO * REFERENCE
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(2))
    currents_run = pool.submit(timed, runs, "pump currents", 0.0, lambda: characterise.pump_currents(folder))
    path_run = pool.submit(timed, runs, "reference path", 6e-9, lambda: characterise.reference_delay(folder))
    band = channel_band(runs, folder)
    control = band.control(target)
    port = band.capacitance(control)
    log(f"channel {target / 1e6:.3f} MHz in band {band.band} at {control:+.3f} V, Kvco {band.gain(control) / 1e6:.1f} MHz/V, "
        f"control port {port * 1e12:.2f} pF a line, divider delay {band.divider_delay * 1e12:.0f} ps")
    network = timed(runs, "filter", 0.0, lambda: characterise.filter_network(folder, port))
    network_fast = characterise.filter_network(folder, port, fast=True)
    currents = currents_run.result()
    code = pump_code(band, currents, network)
    log(f"pump code {code}")
    path_delay = path_run.result()
    pump = pool.submit(timed, runs, "pump gain", 2 * (characterise.PUMP_START + characterise.PUMP_CYCLES * PERIOD),
                       lambda: characterise.pump_gain(folder, path_delay, code, workers=spice.workers(2)))
    pool.shutdown(wait=False)
    blocks = Blocks(band=band, code=code, currents=currents, pump=None, network=network, network_fast=network_fast, port=port,
                    path_delay=path_delay, transistor_first=math.nan)
    first, delay = timed(runs, "transistor start", TRANSISTOR_PROBE, lambda: transistor_probe(folder, blocks))
    log(f"divider delay {delay * 1e12:.0f} ps from the oscillator's edge to the divider's output, whole IP")
    return dataclasses.replace(blocks, band=dataclasses.replace(band, divider_delay=delay), transistor_first=first), pump


def behavioural_oscillator(band, port):
    controls = " ".join(f"control{k}={c:.4f}" for k, c in enumerate(band.controls))
    frequencies = " ".join(f"frequency{k}={f:.6e}" for k, f in enumerate(band.frequencies))
    return (f"xoscillator vdda 0 ctrl_p ctrl_n div_p div_n vco_divider_behavioural {controls} {frequencies} "
            f"divider_delay={band.divider_delay:.4e} c3={port:.4e} common_gain={band.common_mode_gain:.4e}")


def settling_deck(blocks, control, delay, stop, outputs, behavioural=(), largest=SETTLING_LARGEST, start=None):
    """Transistor detector, pump, filter and references, with the fitted oscillator and divider.

    Blocks named in behavioural are swapped for their stand-ins of the same ports. start
    replaces the detector's guessed reset state where the deck has no operating point.
    """
    # cml2cmos is left out as well: its clock is made inside the stand-in, and its
    # input followers stopped the solver on edges of the stand-in's ideal driver.
    body = replace_instances(top_body(), {"xldo", "xcoil", "xvco", "xoutbuf", "xmmd", "xcml2cmos"}, [
        "* oscillator and divider, behavioural and fitted at the corner",
        behavioural_oscillator(blocks.band, blocks.port),
        '.model modulator d_cosim simulation="ivlng" delay=1e-12',
        f"+ {modulator_arguments()}",
        reference_loads(("vco", "buf", "div", "c2c")),
    ])
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][1:] in behavioural:
            line = line + "_behavioural"
        lines.append(line)
    # The detector's flip-flops stop the solver every few tens of cycles at 20 to 50 ps
    # steps under the default reltol; 1e-4 carried them through the settling run.
    return f"""
.include "{STANDARD_CELLS}"
.include "{BEHAVIOURAL / 'blocks.sp'}"
.options method=trap reltol=1e-4
{supplies()}
{characterise.reference_source(delay)}
{logic_levels(presets(blocks.band.band, blocks.code))}
{chr(10).join(lines)}
{control_ic(control)}
{start if start is not None else "" if "pfd" in behavioural else detector_nodeset()}
.control
set num_threads=1
tran 10p {stop:.4e} 0 {largest:.3e}
wrdata {outputs}.txt v(ref_p)-v(ref_n) v(div_p)-v(div_n) v(ctrl_p)-v(ctrl_n) v(pump_p)-v(pump_n) v(xoscillator.ratio)
.endc
"""


TRANSISTOR_SEEDS = {}
# Where the whole held circuit has no operating point, the part without the divider and the
# detector is solved, and the divider and then the detector start from their own power-up.
# The detector's flip-flops had no operating point at ss_hot with both inputs driven.
TRANSISTOR_PARTS = ((frozenset({"xmmd", "xcml2cmos"}), frozenset({"xpfd"})),)
HELD_MODULATOR = """
* modulator outputs held low for the operating point alone
""" + "\n".join(f"vheld_{name} {name}_level 0 0" for name in ("p0", "p1", "p2", "p3"))


def transistor_circuit(blocks, delay, modulator):
    # A 1 Tohm shunt on every node, 1 pA a volt, lets the whole IP's operating point converge
    # at ss_hot, where the receiver and the divider together stopped Newton's iteration.
    return f"""
.include "{STANDARD_CELLS}"
.include "{characterise.DIVIDER}"
.options method=trap itl1=400 rshunt=1e12
{supplies()}
{characterise.reference_source(delay)}
{logic_levels(presets(blocks.band.band, blocks.code))}
{top_body()}
rload out_p out_n 100
{modulator}
xbuffer_p0 p0 p0_level vddl 0 sg13g2_buf_1
xbuffer_p1 p1 p1_level vddl 0 sg13g2_buf_1
xbuffer_p2 p2 p2_level vddl 0 sg13g2_buf_1
xbuffer_p3 p3 p3_level vddl 0 sg13g2_buf_1
"""


def detector_reset():
    """Both detector flip-flops, master and slave, in their reset state.

    The held operating point leaves each flip-flop at its balance point, from which one
    resolved high at tt and held the pump on until the second divider edge, which put
    0.3 V on the pump lines.
    """
    high = spice.corner()["vdd"]
    low = high - 0.3
    state = {}
    for flop in ("ref", "div"):
        state.update({f"xpfd.q_{flop}_p": low, f"xpfd.q_{flop}_n": high,
                      f"xpfd.xff_{flop}.master_p": low, f"xpfd.xff_{flop}.master_n": high})
    return state


def held_lines(control):
    """Sources that hold the filter's lines at the run's start, for the held operating point alone.

    The deck's .ic holds the lines there while it finds its own operating point, so the
    seed is solved the same way rather than with the lines at their own point (near 0.26 V).
    """
    lines = ["* filter lines held at the start for the seed alone"]
    for node in ("pump", "ctrl"):
        lines.append(f"vhold_{node}_p {node}_p 0 {COMMON + control / 2:.5f}")
        lines.append(f"vhold_{node}_n {node}_n 0 {COMMON - control / 2:.5f}")
    return "\n".join(lines) + "\n"


def transistor_deck(blocks, control, delay, stop, outputs, whole=True):
    """The whole transistor IP with the modulator in d_cosim, the buffer into 100 ohm.

    The operating point is seeded from the same circuit with the modulator's outputs held
    low and the regulator held (benches/operating.py); the lines then start at control
    from their .ic. Where that circuit has no operating point (ss_hot, ff_cold) every node
    starts from an .ic instead: the circuit less the divider and the detector with the lines
    held, then the divider and the detector each from its own power-up. The held circuit's
    solve stops after gmin stepping, by which it converged at tt; its source stepping and
    transient operating point took about 420 s to fail at ss_hot. The block-wise start at
    tt as well gave a first divider edge at 7.5 ns and ten cycles whose error less the
    modulator's phase grew from +329 to +449 ps, so tt keeps its own operating point.
    Without whole the deck starts block-wise whatever the held circuit does.
    """
    folder = spice.corner()["folder"]
    # the reference source is low at the operating point whatever its delay, so one seed serves every run
    key = (str(folder), blocks.band.band, blocks.code, round(control, 6), whole)
    if key not in TRANSISTOR_SEEDS:
        # The lines are left free in the whole held circuit, which found no operating point at ss_hot
        # or ff_cold with them held, and are held at the start only in the part of the block-wise
        # start. The shunt is the deck's and the part's alone: with it the whole held circuit found
        # none at tt.
        held = transistor_circuit(blocks, delay, HELD_MODULATOR).replace(" rshunt=1e12", "")
        lines = {f"{node}_{side}": COMMON + sign * control / 2 for node in ("pump", "ctrl") for side, sign in (("p", 1), ("n", -1))}
        TRANSISTOR_SEEDS[key] = operating.seed(outputs, held, folder, characterise.reference_values(folder),
                                               TRANSISTOR_PARTS, lines, characterise.OUTPUTS, characterise.TOGGLED,
                                               stepping=False, whole=whole)
    seed = TRANSISTOR_SEEDS[key]
    return f"""
{transistor_circuit(blocks, delay, modulator_cosim())}
{control_ic(control)}
{seed}
.control
set num_threads=1
tran 6.7p {stop:.4e} 0 6.7p
wrdata {outputs}.txt v(ref_p)-v(ref_n) v(div_p)-v(div_n) v(ctrl_p)-v(ctrl_n) v(pump_p)-v(pump_n) v(tank_p)-v(tank_n)
.endc
"""


def loop_errors(path, columns, after=0.0):
    """Reference edges, PFD timing errors and the differential control and pump voltages at the detector.

    Divider edges before after are left out.
    """
    data = spice.table(path, columns)
    moment = data[0]
    reference = waveform.crossings(moment, data[1], 0.0, "rise")
    divider = waveform.crossings(moment, data[2], 0.0, "rise")
    divider = divider[divider >= after]
    if reference.size == 0:
        raise waveform.WaveformError("no reference edges")
    skip = int(numpy.count_nonzero(divider < reference[0] - PERIOD / 2))
    at, errors = waveform.timing_errors(reference, divider, skip)
    return {"time": moment, "control": data[3], "pump": data[4], "reference": at, "errors": errors,
            "divider": divider[skip : skip + at.size + 1], "extra": data[5] if len(data) > 5 else None}


def start_state(result, network, first=1):
    """Differential zero-node, pump and control voltages half a period before reference edge first.

    The comparison starts after the first detector reset, because the detector's flip-flops
    leave the operating point in either state and a held output moves the lines until the
    first reference edge. The zero node is not probed: it follows the pump node through
    R1 into C1 from rest, which is integrated here with the fitted half-circuit values.
    """
    start = result["reference"][first] - PERIOD / 2
    moment, pump = result["time"], result["pump"]
    inside = moment <= start
    rate = 1 / (network.r1 * network.c1)
    zero = pump[0]
    for k in range(1, int(numpy.count_nonzero(inside))):
        decay = math.exp(-rate * (moment[k] - moment[k - 1]))
        zero = pump[k - 1] + (zero - pump[k - 1]) * decay
    control = float(numpy.interp(start, moment, result["control"]))
    return float(zero), float(numpy.interp(start, moment, pump)), control


def model_parameters(blocks):
    """The bench's block figures in the form of the loop parameters file, for the model's own constructor.

    The bench measures its pump by a lead and a lag at its code alone, so the model's charge
    curve is the code's held up and down currents bent at zero error with the measured
    intercept, and its common-mode charge grows by the held current per second of error. Its
    band's common-mode gain is measured at zero control alone and stands for every control.
    """
    from model import code as rule
    from model import pump

    def half_circuit(network):
        return {"c1": network.c1, "r1": network.r1, "c2": network.c2, "r3": network.r3, "c3": network.c3, "line": network.line}

    band, code = blocks.band, blocks.code
    up, down = blocks.currents.up[code], blocks.currents.down[code]
    curve = pump.measured(up, down, blocks.pump.intercept)
    return {
        "corner": spice.corner()["name"],
        "reference_hz": REFERENCE,
        "bands": [{"band": band.band, "controls_v": list(band.controls), "frequencies_hz": list(band.frequencies),
                   "common_mode_gains_hz_per_v": [band.common_mode_gain] * len(band.controls)}],
        "control_capacitance_f": blocks.port,
        "common_mode_gain_hz_per_v": band.common_mode_gain,
        "pump": {"up_a": list(blocks.currents.up), "down_a": list(blocks.currents.down), "fast_ratio": blocks.currents.fast_ratio,
                 "reset_s": blocks.pump.reset, "intercept_s": blocks.pump.intercept,
                 "common_mode_charge_c": blocks.pump.common_mode_charge, "curve_code": code,
                 "curve_errors_s": list(curve.errors), "curve_charges_c": list(curve.charges),
                 "curve_common_charges_c": [(up + down) / 2 * abs(error) for error in curve.errors]},
        "filter": half_circuit(blocks.network),
        "filter_fast": half_circuit(blocks.network_fast),
        "divider_delay_s": band.divider_delay,
        "icp_table": rule.ICP_TABLE_RESET,
    }


def model_loop(blocks):
    """The sampled model of the bench's channel, built by the model's constructor from the bench's measured blocks."""
    from model import parameters

    loop = parameters.loop(model_parameters(blocks), RATIO * REFERENCE, blocks.band.band, blocks.code)
    log(f"model: Icp {loop.pump_current * 1e6:.0f} uA (up {blocks.currents.up[blocks.code] * 1e6:.1f}, down "
        f"{blocks.currents.down[blocks.code] * 1e6:.1f}), intercept {blocks.pump.intercept * 1e12:+.1f} ps, minimum pulse "
        f"{blocks.pump.reset * 1e12:.0f} ps, Kvco {loop.vco_gain / 1e6:.1f} MHz/V, centre {loop.free_running / 1e6:.1f} MHz, "
        f"C3 {blocks.network.c3 * 1e12:.2f} pF (half circuit)")
    return loop


def model_errors(loop, errors, counts, state):
    """The sampled model from the run's own start, fed the run's own ratio sequence.

    counts[0] is the count that ends at the first divider edge of errors, and counts[k]
    the one from that edge's k-th successor's predecessor to it.
    """
    from model.loop import State, simulate

    counts = numpy.asarray(counts, dtype=float)
    sequence = numpy.concatenate([counts, numpy.full(len(errors), counts[-1])])
    response = simulate(loop, len(errors), ratios=sequence, initial=State(voltages=state, phase=errors[0]))
    return response.error


def timed(runs, name, simulated, action):
    started = time.monotonic()
    value = action()
    wall = time.monotonic() - started
    runs.append((name, simulated, wall))
    log(f"{name}: {simulated * 1e6:.3f} us simulated in {wall:.0f} s")
    return value


def record(runs, folder, total):
    lines = [f"{name.replace(' ', '_')} {simulated * 1e6:.4f} {wall:.1f}" for name, simulated, wall in runs]
    lines.append(f"whole_bench 0 {total:.1f}")
    (folder / "durations.txt").write_text("run simulated_us wall_s\n" + "\n".join(lines) + "\n")


SETTLING_STARTS = {}


def settling_seed(blocks, control, behavioural):
    """The settling deck's start from its held operating point (benches/operating.py).

    At ss_hot the deck's receiver and detector have no operating point from the guessed
    reset state alone. Where the held circuit has none either, the part without the
    detector is solved with the lines held at the start, and the detector starts from its
    own power-up.
    """
    folder = spice.corner()["folder"]
    text = settling_deck(blocks, control, 1e-6, 1e-9, "settling_seed", behavioural, start="")
    circuit = "\n".join(line for line in text[: text.index(".control")].splitlines() if not line.startswith(".ic "))
    lines = {f"{node}_{side}": COMMON + sign * control / 2 for node in ("pump", "ctrl") for side, sign in (("p", 1), ("n", -1))}
    return operating.seed("settling_seed", circuit, folder, characterise.reference_values(folder), characterise.DETECTOR_PARTS,
                          lines, characterise.OUTPUTS, characterise.TOGGLED)


def first_divider_edge(runs, folder, blocks, control, behavioural):
    """The settling deck's first divider edge; where its operating point fails, the deck starts from settling_seed instead."""
    probe = 12e-9

    # the same bound on co-simulation time reversals as the settling runs, four a reference cycle
    def attempt(start, largest):
        return spice.run_cosim("settling_start", spice.deck(
            "settling start", settling_deck(blocks, control, 1e-6, probe, "settling_start", behavioural,
                                            largest=largest, start=start)),
            4 * math.ceil(probe / PERIOD), folder=folder)

    # At ss_hot the solver stopped this run at 0.30 ns in the reference flip-flop's master at
    # 100 ps, from the guessed reset state and from the held operating point alike.
    def run(start):
        def note(step, finer):
            log(f"settling start: the solver gave up at a {step * 1e12:g} ps largest step, so the run goes again at "
                f"{finer * 1e12:g} ps")

        return spice.stepped(lambda largest: attempt(start, largest), (SETTLING_LARGEST, SETTLING_RETRY), note)

    try:
        timed(runs, "settling start", probe, lambda: run(None))
    except spice.SimulationError as failure:
        if "op failed" not in str(failure).lower() and "no operating point" not in str(failure).lower():
            raise
        log(f"settling start: {failure}; starting from the held operating point")
        SETTLING_STARTS[str(folder)] = settling_seed(blocks, control, behavioural)
        timed(runs, "settling start", probe, lambda: run(SETTLING_STARTS[str(folder)]))
    return characterise.first_crossing(folder / "settling_start.txt", 2, 5, 2e-9)


def settling_runs(runs, folder, blocks, behavioural=()):
    """The settling run with the reference stepped ahead of the first divider edge, and the same run without the step."""
    control = blocks.band.control(RATIO * REFERENCE)
    first = first_divider_edge(runs, folder, blocks, control, behavioural)
    stop = first + (RUN_CYCLES + 0.6) * PERIOD
    delays = {"settling": first - STEP - blocks.path_delay, "unstepped": first - blocks.path_delay}

    def settling(name):
        def attempt(largest):
            return timed(runs, f"{name} run", stop, lambda: spice.run_cosim(name, spice.deck(
                f"{name} run", settling_deck(blocks, control, delays[name], stop, name, behavioural, largest=largest,
                                             start=SETTLING_STARTS.get(str(folder)))), REVERSALS, folder=folder))

        def note(step, finer):
            log(f"{name} run: the solver gave up at a {step * 1e12:g} ps largest step, so the run goes again at "
                f"{finer * 1e12:g} ps")

        return spice.stepped(attempt, (SETTLING_LARGEST, SETTLING_RETRY), note)

    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(len(delays))) as pool:
        done = dict(zip(delays, pool.map(settling, delays)))
    results = {}
    for name in delays:
        log(f"{name} run: {done[name][1]} co-simulation time reversals")
        result = loop_errors(folder / f"{name}.txt", 5)
        result["ratios"] = waveform.sampled_ratios(result["time"], result["extra"], result["divider"])
        check_span(result, blocks.band)
        results[name] = result
    return results


def check_span(result, band):
    """Fail when the control leaves the span over which the oscillator was fitted."""
    low, high = float(numpy.min(result["control"])), float(numpy.max(result["control"]))
    if low < band.controls[0] or high > band.controls[-1]:
        raise spice.SimulationError(f"control ran from {low:+.3f} to {high:+.3f} V, outside the fitted "
                                    f"{band.controls[0]:+.2f} to {band.controls[-1]:+.2f} V")


def check_ratios(stepped, unstepped, cycles, ratio=RATIO, bound=4.0):
    """The ratio sequence that the runs saw: legal values, the channel's mean, and the same in both runs.

    A MASH 1-1-1 keeps the running sum of its ratio less the channel within a few units, so
    an edge lost or repeated by the co-simulation shows as a drift of the sum.
    """
    stepped = numpy.asarray(stepped[:cycles])
    unstepped = numpy.asarray(unstepped[:cycles])
    if stepped.size < cycles or unstepped.size < cycles:
        raise waveform.WaveformError(f"ratio sequences of {stepped.size} and {unstepped.size} cycles, {cycles} needed")
    if numpy.any(stepped != unstepped):
        first = int(numpy.flatnonzero(stepped != unstepped)[0])
        raise waveform.WaveformError(f"the two settling runs saw different ratios from cycle {first}")
    if numpy.any(stepped < 20) or numpy.any(stepped > 28):
        raise waveform.WaveformError("a ratio lies outside 20 to 28")
    if len(set(stepped.tolist())) < 2:
        raise waveform.WaveformError("the modulator never moved the ratio")
    running = numpy.cumsum(stepped - ratio)
    if numpy.ptp(running) > bound:
        raise waveform.WaveformError(f"running sum of the ratio less the channel spans {numpy.ptp(running):.2f}, more than {bound}")


def responses(stepped, unstepped, cycles=WINDOW, first=COMPARED_FROM):
    """Cycle-by-cycle step response with the modulator's own contribution removed, over the window."""
    stepped = numpy.asarray(stepped, dtype=float)[first : first + cycles]
    unstepped = numpy.asarray(unstepped, dtype=float)[first : first + cycles]
    if stepped.size < cycles or unstepped.size < cycles:
        raise waveform.WaveformError(f"window of {cycles} cycles, runs of {stepped.size} and {unstepped.size}")
    return stepped - unstepped


def best_lag(transistor, model, lags=LAGS):
    """Lag in cycles at which the normalised cross-correlation of two responses peaks; positive when the model lags."""
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size <= 2 * lags:
        raise waveform.WaveformError("responses too short or of unequal length for the alignment check")
    if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(model))):
        raise waveform.WaveformError("a response is not finite")
    scores = []
    for lag in range(-lags, lags + 1):
        if lag >= 0:
            first, second = transistor[: transistor.size - lag], model[lag:]
        else:
            first, second = transistor[-lag:], model[: model.size + lag]
        norm = math.sqrt(float(numpy.dot(first, first)) * float(numpy.dot(second, second)))
        scores.append(float(numpy.dot(first, second)) / norm if norm > 0 else 0.0)
    if not any(score > 0 for score in scores):
        raise waveform.WaveformError("the responses never correlate")
    return int(numpy.argmax(scores)) - lags


def settled_offset(transistor, model, cycles=LOCK_CYCLES):
    """Difference of the mean timing errors of model and transistors over the last cycles."""
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if transistor.size < cycles or model.size < cycles:
        raise waveform.WaveformError(f"fewer than {cycles} cycles to read the settled offset")
    return float(numpy.mean(model[-cycles:]) - numpy.mean(transistor[-cycles:]))


def phase_error_ps(offset):
    """The lock figure: the magnitude of the settled offset between model and transistors, in ps."""
    if not math.isfinite(offset):
        raise waveform.WaveformError(f"settled offset {offset} is not finite")
    return abs(offset) * 1e12


def lock_window(errors, response, cycles=LOCK_CYCLES, limit=SETTLED_LIMIT):
    """Check that the run has not slipped and that the step response has died out in the lock window."""
    slips = waveform.slipped_cycles(errors, PERIOD)
    if slips:
        raise waveform.WaveformError(f"{slips} slipped cycles in the settling run")
    response = numpy.asarray(response, dtype=float)
    if response.size < cycles:
        raise waveform.WaveformError(f"fewer than {cycles} cycles in the lock window")
    rest = float(numpy.mean(response[-cycles:]))
    if abs(rest) > limit:
        raise waveform.WaveformError(f"the step response still averages {rest * 1e12:.1f} ps over the lock window")
    return rest


# folders whose whole-IP decks start block-wise, because the held circuit's node sets left the
# deck without an operating point
BLOCKWISE = set()


def run_transistor(name, title, folder, deck, reversals=0):
    """A whole-IP deck, deck(whole) its text. Where the deck finds no operating point from the held
    circuit's node sets it runs again from the block-wise start, and the folder's later decks
    start so too. At ss_hot the held circuit converged by gmin stepping with the 330 ps
    detector, and the deck's own operating point from its node sets then failed."""
    if str(folder) in BLOCKWISE:
        return spice.run_cosim(name, spice.deck(title, deck(False)), reversals, folder=folder)
    try:
        return spice.run_cosim(name, spice.deck(title, deck(True)), reversals, folder=folder)
    except spice.SimulationError as failure:
        if "op failed" not in str(failure).lower() and "no operating point" not in str(failure).lower():
            raise
        log(f"{name}: no operating point from the held circuit's node sets, so every node starts from its part")
        BLOCKWISE.add(str(folder))
        return spice.run_cosim(name, spice.deck(title, deck(False)), reversals, folder=folder)


def transistor_probe(folder, blocks):
    """The whole transistor IP without the reference: its first divider edge, and the divider's delay from the oscillator's edge."""
    control = blocks.band.control(RATIO * REFERENCE)
    run_transistor("transistor_start", "transistor start", folder,
                   lambda whole: transistor_deck(blocks, control, 1e-6, TRANSISTOR_PROBE, "transistor_start", whole))
    data = spice.table(folder / "transistor_start.txt", 5)
    divider = waveform.crossings(data[0], data[2], 0.0, "rise")
    tank = waveform.crossings(data[0], data[5], 0.0, "rise")
    divider = divider[divider > FIRST_EDGE_AFTER]
    if divider.size == 0:
        raise spice.SimulationError(f"the transistor IP gave no divider edge after {FIRST_EDGE_AFTER * 1e9:.0f} ns")
    return float(divider[0]), characterise.divider_delay(tank, divider)


def transistor_cycles(runs, folder, blocks):
    """Ten reference cycles of the transistor IP started in lock on the fractional channel, the reference leading.

    The wrapper's pre-roll loads the channel and starts the modulator before the first
    divider edge. A first run without the reference finds that edge. The divider's first
    edge comes from its own start while the tank still grows, not from a tank edge, so its
    first count is a part of a cycle (25.67 at tt) and the second edge meets the reference
    about 700 ps late; the run takes one cycle more, drops the first, and the ten cycles
    show the loop taking out that error. Placed against the second edge instead, the
    reference met the oscillator's amplitude settling (about 45 ns) and the error grew.
    Divider edges before FIRST_EDGE_AFTER are not paired with the reference, as in the
    first run.
    """
    control = blocks.band.control(RATIO * REFERENCE)
    first = blocks.transistor_first
    delay = first - LOCKED_STEP - blocks.path_delay
    stop = first + (TEN_CYCLES + 1.6) * PERIOD
    _, reversals = timed(runs, "transistor cycles", stop, lambda: run_transistor(
        "transistor", "transistor cycles", folder, lambda whole: transistor_deck(blocks, control, delay, stop, "transistor", whole),
        TEN_CYCLES))
    log(f"transistor cycles: {reversals} co-simulation time reversals")
    result = without_first_cycle(loop_errors(folder / "transistor.txt", 5, FIRST_EDGE_AFTER))
    tank = waveform.crossings(result["time"], result["extra"], 0.0, "rise")
    return result, waveform.ratios(tank, result["divider"])


def without_first_cycle(result):
    if result["errors"].size < 2:
        raise waveform.WaveformError("the transistor run holds fewer than two reference cycles")
    return {**result, "reference": result["reference"][1:], "errors": result["errors"][1:], "divider": result["divider"][1:]}


def correction_signs(result, threshold=SIGN_THRESHOLD):
    """Cycles whose timing error is checked, and those whose pump-node step has the wrong sign for it."""
    checked = wrong = 0
    for edge, error in zip(result["reference"], result["errors"]):
        if abs(error) < threshold:
            continue
        before = numpy.interp(edge - 0.5e-9, result["time"], result["pump"])
        after = numpy.interp(edge + abs(error) + 0.5e-9, result["time"], result["pump"])
        checked += 1
        if (after - before) * error <= 0:
            wrong += 1
    return checked, wrong


def corrected_errors(errors, counts, frequency, ratio=RATIO):
    """Timing errors less the modulator's own phase, the sum of each count's excess over the channel."""
    errors = numpy.asarray(errors, dtype=float)
    counts = numpy.asarray(counts, dtype=float)
    if counts.size < errors.size - 1:
        raise waveform.WaveformError(f"{counts.size} counts for {errors.size} timing errors")
    phase = numpy.concatenate([[0.0], numpy.cumsum(counts[: errors.size - 1] - ratio)]) / frequency
    return errors - phase


def count_mismatch(counts, expected, shifts=ALIGNMENTS):
    """Counts that differ from the settling run's ratios at the best of the allowed alignments, and that alignment.

    The transistor divider and the stand-in reach their first paired edge after different
    numbers of modulator clocks, so the two sequences may be offset by one edge.
    """
    counts = numpy.asarray(counts)
    expected = numpy.asarray(expected)
    best = (counts.size, 0)
    for shift in shifts:
        if shift >= 0:
            first, second = counts[shift:], expected[: counts.size - shift]
        else:
            first, second = counts[: counts.size + shift], expected[-shift : counts.size]
        if second.size == first.size and first.size >= counts.size - 1:
            best = min(best, (int(numpy.count_nonzero(first != second)), shift), key=lambda item: (item[0], abs(item[1])))
    return best


def check_cycles(result, counts, expected, frequency):
    """The ten transistor cycles: enough counts, two ratios at least, the settling run's counts, signs, and a falling error."""
    counts = numpy.asarray(counts)
    if counts.size < TEN_CYCLES:
        raise waveform.WaveformError(f"the transistor run gave {counts.size} counts, {TEN_CYCLES} needed")
    counts = counts[:TEN_CYCLES]
    if len(set(counts.tolist())) < 2:
        raise waveform.WaveformError(f"the transistor run saw one ratio only ({counts[0]})")
    count_errors, shift = count_mismatch(counts, expected)
    checked, wrong = correction_signs(result)
    if checked < SIGNED_CYCLES:
        raise waveform.WaveformError(f"{checked} cycles above {SIGN_THRESHOLD * 1e12:.0f} ps to check the correction's sign, "
                                     f"{SIGNED_CYCLES} needed")
    corrected = corrected_errors(result["errors"][: TEN_CYCLES + 1], counts, frequency)
    early, late = float(numpy.mean(corrected[:3])), float(numpy.mean(corrected[-3:]))
    falling = abs(late) < abs(early)
    return {"counts": counts, "count_errors": count_errors, "shift": shift, "checked": checked, "wrong": wrong,
            "early": early, "late": late, "falling": falling}


def two_run(runs, folder):
    """Settling runs with the fitted oscillator and divider, and beside them ten cycles on transistors alone in lock."""
    modulator_vvp()
    blocks, pump = measure_blocks(runs, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        settled = pool.submit(settling_runs, runs, folder, blocks, ())
        transistor = pool.submit(transistor_cycles, runs, folder, blocks)
        results = settled.result()
        cycles, cycle_counts = transistor.result()
    return dataclasses.replace(blocks, pump=pump.result()), results, (cycles, cycle_counts)


def behavioural_loop(runs, folder):
    """Receiver, detector and pump behavioural, filter and references on transistors, for loop development."""
    modulator_vvp()
    behavioural = ("refrx", "pfd", "cpump")
    band = channel_band(runs, folder)
    port = band.capacitance(band.control(RATIO * REFERENCE))
    currents = characterise.PumpCurrents(up=tuple((19 + k) * 12.5e-6 for k in range(16)),
                                         down=tuple((19 + k) * 12.5e-6 for k in range(16)), fast_ratio=4.0)
    network = characterise.filter_network(folder, port)
    network_fast = characterise.filter_network(folder, port, fast=True)
    code = pump_code(band, currents, network)
    path_delay = characterise.reference_delay(folder, behavioural)
    pump = characterise.PumpGain(code=code, gain=currents.up[code], intercept=0.0, reset=175e-12, common_mode_charge=0.0,
                                 lead_charge=0.0, lag_charge=0.0)
    blocks = Blocks(band=band, code=code, currents=currents, pump=pump, network=network, network_fast=network_fast, port=port,
                    path_delay=path_delay, transistor_first=math.nan)
    blocks = dataclasses.replace(blocks, band=dataclasses.replace(band, divider_delay=transistor_probe(folder, blocks)[1]))
    return blocks, settling_runs(runs, folder, blocks, behavioural)


def compare(blocks, results):
    """Model against the settling runs: agreement over the window, settled offset and alignment."""
    stepped, unstepped = results["settling"], results["unstepped"]
    check_ratios(stepped["ratios"], unstepped["ratios"], COMPARED_FROM + WINDOW)
    loop = model_loop(blocks)
    cycles = min(stepped["errors"].size, unstepped["errors"].size) - COMPARED_FROM
    if cycles < WINDOW:
        raise waveform.WaveformError(f"the settling runs hold {cycles} compared cycles, {WINDOW} needed")
    modelled = {}
    for name, result in results.items():
        state = start_state(result, blocks.network, COMPARED_FROM)
        # the first count is the one that ends at the first compared divider edge
        modelled[name] = model_errors(loop, result["errors"][COMPARED_FROM:], result["ratios"][COMPARED_FROM - 1 :], state)
    transistor = responses(stepped["errors"], unstepped["errors"])
    model = responses(modelled["settling"], modelled["unstepped"], first=0)
    return {"transistor": transistor, "model": model, "modelled": modelled["settling"],
            "offset": settled_offset(stepped["errors"][COMPARED_FROM:], modelled["settling"]),
            "lag": best_lag(transistor, model), "error_pct": waveform.model_error_pct(transistor, model),
            "rest": lock_window(stepped["errors"], transistor)}


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--behavioural", action="store_true", help="receiver, detector and pump behavioural, for loop development")
    arguments = parser.parse_args()

    folder = spice.corner()["folder"]
    runs = []
    started = time.monotonic()
    try:
        closed_loop(arguments, folder, runs, started)
    finally:
        record(runs, folder, time.monotonic() - started)


def closed_loop(arguments, folder, runs, started):
    failures = []
    if arguments.behavioural:
        blocks, results = behavioural_loop(runs, folder)
        source = "behavioural loop"
    else:
        blocks, results, (cycles, cycle_counts) = two_run(runs, folder)
        source = "settling run"
        frequency = RATIO * REFERENCE
        checked_cycles = check_cycles(cycles, cycle_counts, results["settling"]["ratios"], frequency)
        wall = sum(wall for name, _, wall in runs if name == "transistor cycles")
        simulated = sum(simulated for name, simulated, _ in runs if name == "transistor cycles")
        log(f"transistor cycles: {wall / simulated * RUN_CYCLES * PERIOD / 60:.0f} minutes a {RUN_CYCLES}-cycle transistor run at this rate")
        log(f"transistor cycles: ratios {' '.join(map(str, checked_cycles['counts']))}, {checked_cycles['count_errors']} differ from the settling run's "
            f"{' '.join(map(str, results['settling']['ratios'][:TEN_CYCLES + 1]))} at an offset of {checked_cycles['shift']} edges")
        log(f"transistor cycles: timing error {' '.join(f'{e * 1e12:.0f}' for e in cycles['errors'])} ps; "
            f"{checked_cycles['checked']} cycles sign-checked, {checked_cycles['wrong']} corrections of the wrong sign; "
            f"error less the modulator's phase {checked_cycles['early'] * 1e12:+.0f} ps early, {checked_cycles['late'] * 1e12:+.0f} ps late")
        print(f"transistor_count_errors = {checked_cycles['count_errors']}")
        print(f"transistor_sign_errors = {checked_cycles['wrong']}")
        print(f"transistor_signed_cycles = {checked_cycles['checked']}")
        if checked_cycles["count_errors"] or checked_cycles["wrong"]:
            failures.append("the transistor cycles do not show the settling run's counts with corrections of the right sign")
        if not checked_cycles["falling"]:
            failures.append("the transistor cycles' timing error does not fall")

    compared = compare(blocks, results)
    stepped = results["settling"]
    total = time.monotonic() - started
    numpy.savez(folder / "lock.npz", time=stepped["time"], control=stepped["control"], reference=stepped["reference"],
                errors=stepped["errors"], model=numpy.concatenate([stepped["errors"][:COMPARED_FROM], compared["modelled"]]),
                transistor_response=compared["transistor"], model_response=compared["model"], counts=stepped["ratios"],
                source=source, corner=spice.corner()["name"])
    log(f"loop bench: {total:.0f} s wall in all")
    log(f"settled offset of model less {source} {compared['offset'] * 1e12:+.2f} ps, cross-correlation peak at lag {compared['lag']}, "
        f"step response {compared['rest'] * 1e12:+.2f} ps over the lock window, agreement {compared['error_pct']:.1f} %")
    disagreements = []
    if abs(compared["offset"]) > OFFSET_LIMIT:
        disagreements.append(f"the model settles {compared['offset'] * 1e12:+.1f} ps from the {source}, "
                             f"more than {OFFSET_LIMIT * 1e12:.0f} ps")
    if compared["lag"] != 0:
        disagreements.append(f"the model's response is shifted by {compared['lag']} cycles from the {source}'s")
    if arguments.behavioural:
        print(f"behavioural_phase_error_ps = {waveform.phase_error_ps(stepped['errors'], LOCK_CYCLES):.3f}")
        print(f"behavioural_model_error_pct = {compared['error_pct']:.3f}")
        return
    for failure in failures + disagreements:
        log(failure)
    if failures:
        log("no lock or agreement figure is given")
        sys.exit(1)
    # A designed static offset is judged against the model's prediction on the same blocks,
    # so the lock figure is the settled offset's magnitude, not the run's own mean error.
    log(f"{source}: mean timing error {waveform.phase_error_ps(stepped['errors'], LOCK_CYCLES):+.3f} ps over the last "
        f"{LOCK_CYCLES} cycles, model {waveform.phase_error_ps(compared['modelled'], LOCK_CYCLES):+.3f} ps")
    log(f"phase_error_ps is the magnitude of the model less the {source} (schematic, behavioural oscillator and divider)")
    print(f"phase_error_ps = {phase_error_ps(compared['offset']):.3f}")
    if disagreements:
        log("model_error_pct is not given, because the offset or alignment check failed")
        return
    log(f"model_error_pct comes from the {source} against the model of the same start and ratios")
    print(f"model_error_pct = {compared['error_pct']:.3f}")

if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, ValueError, ImportError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
