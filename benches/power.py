import concurrent.futures
import dataclasses
import functools
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import flow  # noqa: E402
import loop  # noqa: E402
import operating  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from characterise import PERIOD, REFERENCE, ROOT, log  # noqa: E402

# Six reference cycles: the tt run of the last clean-clone CI read 61.060 mW over 100 ns and
# 61.086 mW over the first 48 ns of the same run (lock deviation 37.50 ps in both), against 90 mW.
WINDOW = 48e-9
PROBE = loop.TRANSISTOR_PROBE
# the probe's reference source starts after the probe ends
PROBE_DELAY = 1e-6
# edges in the first 2 ns come from the operating point, not from a count
SETTLED_EDGES = 2e-9
# The oscillator's amplitude overshoots to 1.1 V and settles at 0.73 V about 45 ns after
# the start at tt, and its frequency against the band's fit rises from +1.8 to +4.3 MHz
# with it, so the offset is read after that.
SETTLED = 56e-9
SETTLE_STOP = 80e-9
# reference cycles from the second divider edge to the window
SETTLE_CYCLES = 5
LOCK_BOUND = 50e-12
# MASH 1-1-1 adds -3 to +4 to the integer part
COUNT_RANGE = (loop.NINT - 3, loop.NINT + 4)
# the modulator's mean phase is taken over 2048 cycles (16 us) from the counts' place, far longer than the loop's response
PHASE_HORIZON = 2048
PHASE_SEARCH = 512
MATCHED_COUNTS = 5
PHASE_SPREAD = 2e-12
EDGE = 40e-12
# later reference edges must keep one path delay from the source to the detector
PATH_SPREAD = 10e-12
FLOW_POWER = ROOT / "flow" / "power.py"
LOGIC_FIGURE = re.compile(r"^logic_power_mw = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# the share that each instance of the top is counted in
BLOCKS = {
    "xbandgap": "bandgap",
    "xbias": "bias",
    "xldo": "regulator",
    "xcoil": "vco",
    "xvco": "vco",
    "xoutbuf": "outbuf",
    "xmmd": "divider",
    "xcml2cmos": "cml2cmos",
    "xrefrx": "refrx",
    "xpfd": "pfd",
    "xcpump": "pump",
    "xlpf": "filter",
}
SUPPLIES = ("vdda", "vddl", "vreg")
REGULATOR = "xldo"
SIGNALS = ("v(ref_p)-v(ref_n)", "v(div_p)-v(div_n)", "v(ctrl_p)-v(ctrl_n)", "v(pump_p)-v(pump_n)", "v(tank_p)-v(tank_n)")
# a share below this means a sense the wrong way round, not a rounding error
NEGATIVE_LIMIT = -1e-5


class PowerError(ValueError):
    pass


def supply_pins(body):
    """(instance, net) of each supply pin of the top's blocks; the regulator's output is not a supply."""
    pins = []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or words[0].startswith("xwire_"):
            continue
        if words[0] not in BLOCKS:
            raise PowerError(f"the top's instance {words[0]} is counted in no share")
        for net in words[1:-1]:
            if net in SUPPLIES and not (words[0] == REGULATOR and net == "vreg"):
                pins.append((words[0], net))
    missing = sorted(set(BLOCKS) - {instance for instance, _ in pins})
    if missing:
        raise PowerError(f"no supply pin found on {', '.join(missing)}")
    return pins


def source_name(instance, net):
    return f"vsense_{instance[1:]}_{net}"


def sensed(circuit, pins):
    """The circuit with a 0 V source in series with each listed supply pin, and the names of those sources."""
    wanted = set(pins)
    found = set()
    lines = []
    for line in circuit.splitlines():
        words = line.split()
        if words and any(words[0] == instance for instance, _ in pins):
            nets = []
            for net in words[1:-1]:
                if (words[0], net) in wanted:
                    found.add((words[0], net))
                    net = f"{net}_{words[0][1:]}"
                nets.append(net)
            line = " ".join([words[0], *nets, words[-1]])
        lines.append(line)
    if found != wanted:
        missing = ", ".join(f"{instance}.{net}" for instance, net in sorted(wanted - found))
        raise PowerError(f"the circuit has no pin {missing}")
    lines.append("* supply current senses")
    lines += [f"{source_name(instance, net)} {net} {net}_{instance[1:]} 0" for instance, net in pins]
    return "\n".join(lines), [source_name(instance, net) for instance, net in pins]


def reference_source(edges, level):
    """The loop bench's reference (50 ohm source, 40 ps edges, two kit inverters) rising at the given times.

    Each pulse is high for half a period. The first period may be longer than the rest,
    which lets the first reference edge meet the divider's first edge and the second meet
    the divider's second edge at the locked phase.
    """
    edges = numpy.asarray(edges, dtype=float)
    high = PERIOD / 2 - EDGE
    if edges.size == 0 or edges[0] <= 0 or numpy.any(numpy.diff(edges) < high + 3 * EDGE):
        raise PowerError("the reference edges must be positive and at least half a period apart")
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, level), (edge + EDGE + high, level), (edge + 2 * EDGE + high, 0.0)]
    pairs = [f"{moment:.6e} {value:.4f}" for moment, value in points]
    rows = "\n+ ".join(" ".join(pairs[k : k + 4]) for k in range(0, len(pairs), 4))
    return f"""
* reference, 50 ohm source and kit inverters
vreference source 0 pwl(
+ {rows})
rreference source drive 50
xreference_first drive_bar drive vddl 0 sg13g2_inv_1
xreference_second refclk drive_bar vddl 0 sg13g2_inv_1
xwire_refclk refclk 0 cparasitic c=20f
"""


def with_reference(circuit, reference):
    """The loop bench's circuit with its reference source swapped for the given one."""
    stock = characterise.reference_source(PROBE_DELAY)
    if circuit.count(stock) != 1:
        raise PowerError("the loop bench's circuit holds no reference source of the expected form")
    return circuit.replace(stock, reference)


def power_deck(blocks, control, reference, stop, outputs, held_control=None):
    """The loop bench's transistor deck with the supply senses and the given reference, seeded the same way.

    The seed comes from the held circuit without the senses: with them its operating
    point stopped at tt, and the nets they add are each one source from a supply.
    The held circuit holds the lines at held_control (the start where not given), and the
    deck's .ic sets them at the start. reference is None for no reference edge within the run.
    """
    folder = spice.corner()["folder"]
    pins = supply_pins(characterise.top_body())
    held = loop.transistor_circuit(blocks, PROBE_DELAY, loop.HELD_MODULATOR) + loop.held_lines(
        control if held_control is None else held_control)
    circuit, sources = sensed(loop.transistor_circuit(blocks, PROBE_DELAY, loop.modulator_cosim()), pins)
    if reference is not None:
        circuit = with_reference(circuit, reference)
    lines = ("pump_p", "pump_n", "ctrl_p", "ctrl_n")
    state = loop.detector_reset()
    seed = held_seed(outputs, held, folder, lines + tuple(state))
    probes = " ".join(SIGNALS + tuple(f"i({source})" for source in sources))
    return f"""
{circuit}
{loop.control_ic(control)}
{seed}
.nodeset {" ".join(f"v({node})={value:.3f}" for node, value in state.items())}
.control
set num_threads=1
tran 6.7p {stop:.4e} 0 6.7p
wrdata {outputs}.txt {probes}
.endc
"""


SEEDS = {}


def held_seed(name, held, folder, fixed):
    """The held circuit's start, run once for each held circuit: the probe and the settling run hold the same one."""
    key = (str(folder), held, tuple(fixed))
    if key not in SEEDS:
        SEEDS[key] = operating.seed(name, held, folder, characterise.reference_values(folder), characterise.DETECTOR_PARTS, fixed)
    return SEEDS[key]


def read_run(path, pins):
    """Time, the five loop signals and each sense's current by pin, from a run's wrdata file."""
    data = spice.table(path, len(SIGNALS) + len(pins))
    signals = dict(zip(("reference", "divider", "control", "pump", "tank"), data[1 : len(SIGNALS) + 1]))
    currents = dict(zip(pins, data[len(SIGNALS) + 1 :]))
    return data[0], signals, currents


def average(moment, value, start, end):
    """Time average of a sampled waveform over [start, end], by the trapezoid rule."""
    moment, value = waveform._checked(moment, value)
    if not end > start:
        raise PowerError("the window is empty")
    if start < moment[0] or end > moment[-1]:
        raise PowerError(f"the run spans {moment[0] * 1e9:.2f} to {moment[-1] * 1e9:.2f} ns, "
                         f"short of the window {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    inside = (moment > start) & (moment < end)
    points = numpy.concatenate([[start], moment[inside], [end]])
    values = numpy.interp(points, moment, value)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (end - start))


def divider_edges(moment, divider):
    edges = waveform.crossings(moment, divider, 0.0, "rise")
    edges = edges[edges > SETTLED_EDGES]
    if edges.size < 2:
        raise PowerError(f"{edges.size} divider edges after {SETTLED_EDGES * 1e9:.0f} ns, 2 needed")
    return edges


def frequency_offset(moment, tank, control, band, start=SETTLED):
    """Mean of the oscillator's cycle frequency less the band's fitted frequency at the control of that cycle."""
    edges = waveform.crossings(moment, tank, 0.0, "rise")
    edges = edges[edges > start]
    if edges.size < 8:
        raise PowerError(f"{edges.size} oscillator edges after {start * 1e9:.0f} ns, 8 needed")
    middle = (edges[1:] + edges[:-1]) / 2
    fitted = numpy.array([band.frequency(value) for value in numpy.interp(middle, moment, control)])
    return float(numpy.mean(1 / numpy.diff(edges) - fitted))


def probe(runs, folder, blocks, control, edges, stop, name, held_control=None):
    """A run of the whole IP, as time, the loop signals and the currents; edges are the reference source's, or None."""
    pins = supply_pins(characterise.top_body())
    reference = None if edges is None else reference_source(edges, spice.corner()["vddl"])
    reversals = int(math.ceil(stop / PERIOD)) + 1
    loop.timed(runs, name.replace("_", " "), stop, lambda: spice.run_cosim(
        name, spice.deck(name.replace("_", " "), power_deck(blocks, control, reference, stop, name, held_control)),
        reversals, folder=folder))
    return read_run(folder / f"{name}.txt", pins)


def source_edges(first, second, stop):
    """The reference source's edges: first, then second and a period apart until stop."""
    if not second > first:
        raise PowerError("the second reference edge must follow the first")
    return [first] + list(second + PERIOD * numpy.arange(int(math.floor((stop - second) / PERIOD)) + 1))


def path_delays(arrivals, edges):
    """Delay from the reference source to the detector of the first edge, and the mean of the later ones.

    The first edge leaves the receiver from rest and comes later than the rest (23 ps at tt).
    """
    arrivals = numpy.asarray(arrivals, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    count = min(arrivals.size, edges.size)
    if count < 3:
        raise PowerError(f"{arrivals.size} reference edges at the detector, 3 needed")
    delays = arrivals[:count] - edges[:count]
    if numpy.any(delays <= 0) or numpy.any(delays > PERIOD / 2) or numpy.ptp(delays[1:]) > PATH_SPREAD:
        raise PowerError("the reference edges at the detector do not follow the source's edges")
    return float(delays[0]), float(numpy.mean(delays[1:]))


def modulator_phase_mean(counts, nfrac=loop.NFRAC, nint=loop.NINT, horizon=PHASE_HORIZON):
    """Mean of the modulator's phase, in oscillator cycles, over the horizon from the first count on.

    The phase is the running sum of each count's excess over the channel's ratio, zero at
    the first count's start, as the lock check takes it off. Its mean is read from the
    modulator's own sequence at the place where the counts sit, and every place that
    matches must give the same mean.
    """
    counts = numpy.asarray(counts, dtype=int)
    if counts.size < MATCHED_COUNTS:
        raise PowerError(f"{counts.size} counts to place the modulator's sequence, {MATCHED_COUNTS} needed")
    ratio = nint + nfrac / spectrum.MODULUS
    sequence = nint + spectrum.mash111(nfrac, PHASE_SEARCH + horizon + counts.size, dither=False)
    means = []
    for start in range(PHASE_SEARCH):
        if numpy.array_equal(sequence[start : start + counts.size], counts):
            phase = numpy.concatenate([[0.0], numpy.cumsum(sequence[start : start + horizon - 1] - ratio)])
            means.append(float(numpy.mean(phase)))
    if not means:
        raise PowerError(f"the counts {' '.join(map(str, counts))} are not the modulator's sequence")
    frequency = ratio * REFERENCE
    if (max(means) - min(means)) / frequency > PHASE_SPREAD:
        raise PowerError("the counts match places of the modulator's sequence with different mean phases")
    return means[0]


def lock_errors(moment, signals, start, end):
    """Timing errors at the detector, divider edge less reference edge, from the second divider edge to the window's end,
    the counts between those divider edges, and the index of the first pair in the window.

    The modulator's phase is summed from the second divider edge, its first count, so
    pairs before the window are kept.
    """
    reference = waveform.crossings(moment, signals["reference"], 0.0, "rise")
    divider = divider_edges(moment, signals["divider"])
    if reference.size == 0:
        raise PowerError("no reference edges")
    skip = int(numpy.count_nonzero(divider < reference[0] - PERIOD / 2))
    _, errors = waveform.timing_errors(reference, divider, skip)
    paired = divider[skip : skip + errors.size]
    kept = (paired >= divider[1] - 1e-12) & (paired <= end)
    inside = paired[kept] >= start - 1e-12
    if numpy.count_nonzero(inside) < 2:
        raise PowerError("fewer than two detector cycles in the window")
    tank = waveform.crossings(moment, signals["tank"], 0.0, "rise")
    counts = waveform.ratios(tank, paired[kept])
    return errors[kept], counts, int(numpy.argmax(inside))


def check_lock(errors, counts, phase_mean, bound=LOCK_BOUND, first=0):
    """Timing errors less the modulator's phase about its mean, which must stay within the bound from pair first on,
    with no slip and legal counts.

    In lock the pump's charge balances, so the timing error averages zero, and the error less
    the modulator's phase sits at minus that phase's mean (phase_mean, in oscillator cycles).
    """
    errors = numpy.asarray(errors, dtype=float)
    counts = numpy.asarray(counts)
    slips = waveform.slipped_cycles(errors[first:], PERIOD)
    if slips:
        raise PowerError(f"{slips} slipped cycles in the window")
    if counts.size != errors.size - 1:
        raise PowerError(f"{counts.size} counts for {errors.size} timing errors")
    outside = counts[(counts < COUNT_RANGE[0]) | (counts > COUNT_RANGE[1])]
    if outside.size:
        raise PowerError(f"count {outside[0]} lies outside the modulator's {COUNT_RANGE[0]} to {COUNT_RANGE[1]}")
    if not math.isfinite(phase_mean):
        raise PowerError("the modulator's mean phase is not a number")
    frequency = loop.RATIO * REFERENCE
    deviation = loop.corrected_errors(errors, counts, frequency)[first:] + phase_mean / frequency
    worst = float(numpy.max(numpy.abs(deviation)))
    if worst > bound:
        raise PowerError(f"the timing error less the modulator's phase lies {worst * 1e12:.0f} ps from the locked phase, "
                         f"more than {bound * 1e12:.0f} ps: the loop is not in lock over the window")
    return deviation


def block_power(currents, vdd, vddl):
    """Each share's power in W from the average current of each supply pin.

    The oscillator's core draws through the regulator, so its vreg current is charged
    at vdda and taken off the regulator's share, which keeps the regulator's quiescent
    current alone.
    """
    power = {}
    for (instance, net), current in currents.items():
        block = BLOCKS[instance]
        if net == "vdda":
            power[block] = power.get(block, 0.0) + vdd * current
        elif net == "vddl":
            power[block] = power.get(block, 0.0) + vddl * current
        elif net == "vreg":
            power[block] = power.get(block, 0.0) + vdd * current
            power[BLOCKS[REGULATOR]] = power.get(BLOCKS[REGULATOR], 0.0) - vdd * current
        else:
            raise PowerError(f"{net} is not a supply")
    for block, value in power.items():
        if value < NEGATIVE_LIMIT:
            raise PowerError(f"{block} gives {value * 1e3:.3f} mW back to its supply")
    return power


def logic_power(folder):
    """The routed logic's power in mW from the flow's power script, in a folder of this run's own.

    The flow is built first where it is older than its sources, under the lock that the
    flow bench shares, so two benches never build it at once.
    """
    if not FLOW_POWER.exists():
        raise PowerError(f"{FLOW_POWER.relative_to(ROOT)} is missing")
    out = folder / "logic_power"
    try:
        with flow.shared_build() as made:
            log(f"logic flow {'built' if made else 'up to date, reused'}")
            done = subprocess.run([sys.executable, str(FLOW_POWER), "--out", str(out)], cwd=ROOT, capture_output=True,
                                  text=True)
    except flow.FlowError as failure:
        raise PowerError(f"the logic's flow failed: {failure}") from None
    (folder / "logic_power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise PowerError(f"the flow's power script failed: {reason}")
    return parse_logic(done.stdout)


def parse_logic(text):
    found = LOGIC_FIGURE.findall(text)
    if len(found) != 1:
        raise PowerError(f"the flow's power script printed {len(found)} logic_power_mw lines")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise PowerError(f"logic_power_mw = {found[0]} is no power")
    return value


def tuning_points(folder, points):
    """The oscillator with the divider's stand-in at each (band, control), side by side."""
    names = [f"oscillator_b{band}_{round(control * 1000):+d}mv" for band, control in points]
    jobs = [(name, functools.partial(characterise.oscillator_text, name, band, control, characterise.COMMON, folder, False))
            for name, (band, control) in zip(names, points)]
    characterise.run_decks(jobs, folder, spice.workers(len(jobs)))
    return {point: characterise.tuning_point(folder / f"{name}.txt", *point, divider=False) for name, point in zip(names, points)}


def tuned_band(band, points):
    """A band's tuning from its points by control; the common-mode gain and the divider delay serve the model alone."""
    controls = tuple(sorted(points))
    frequencies = numpy.array([points[control].frequency for control in controls])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise spice.SimulationError(f"band {band}: frequency does not rise with ctrl_p - ctrl_n "
                                    + ", ".join(f"{f / 1e6:.1f}" for f in frequencies))
    return characterise.Band(band=band, controls=tuple(float(c) for c in controls),
                             frequencies=tuple(float(f) for f in frequencies),
                             capacitances=tuple(points[control].capacitance for control in controls),
                             divider_delay=math.nan, common_mode_gain=math.nan)


def channel_band(runs, folder, controls=characterise.CONTROLS):
    """The band nearest the channel at zero control, fitted from its centre out to the first point past the channel.

    The loop bench's choice, with the divider's stand-in as load. The lock point, the port
    and the offset read in the settling run all lie in the segment that holds the channel,
    which the points beyond it do not move, and a control outside the measured points
    raises; the common-mode point, which only the model uses, is not run.
    """
    target = loop.RATIO * REFERENCE
    if 0.0 not in controls:
        raise PowerError("the band's fit needs the zero-control point, which is its centre")
    middle = characterise.BANDS[len(characterise.BANDS) // 2 - 1 : len(characterise.BANDS) // 2 + 1]
    measured = loop.timed(runs, "band centres", len(middle) * characterise.OSCILLATOR_STOP,
                          lambda: tuning_points(folder, [(band, 0.0) for band in middle]))
    nearest, further = loop.nearest_band({band: point.frequency for (band, _), point in measured.items()}, target)
    while further is not None:
        measured.update(loop.timed(runs, "band centres", characterise.OSCILLATOR_STOP,
                                   lambda: tuning_points(folder, [(further, 0.0)])))
        nearest, further = loop.nearest_band({band: point.frequency for (band, _), point in measured.items()}, target)
    log("oscillator at zero control: " + ", ".join(f"band {band} {point.frequency / 1e6:.1f} MHz"
                                                  for (band, _), point in sorted(measured.items())))
    below = target < measured[(nearest, 0.0)].frequency
    side = sorted((control for control in controls if (control < 0.0) == below and control != 0.0), key=abs)
    points = {0.0: measured[(nearest, 0.0)]}
    for control in side:
        points.update({found: point for (_, found), point in loop.timed(
            runs, "oscillator fit", characterise.OSCILLATOR_STOP, lambda: tuning_points(folder, [(nearest, control)])).items()})
        band = tuned_band(nearest, points)
        if (points[control].frequency < target) == below:
            break
    else:
        raise PowerError(f"band {nearest} does not reach {target / 1e6:.1f} MHz within its control range")
    log(f"band {nearest}: " + ", ".join(f"{c:+.1f} V {f / 1e6:.1f} MHz" for c, f in zip(band.controls, band.frequencies))
        + f"; port {min(band.capacitances) * 1e12:.2f} to {max(band.capacitances) * 1e12:.2f} pF a line")
    return characterise.choose_band((band,), target)


def lock_point(runs, folder):
    """Blocks, the probe's control, the lines' lock point, the reference's edges and the run's end on the whole IP."""
    target = loop.RATIO * REFERENCE
    # the pump and the reference path do not depend on the band, so they run beside its fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        pumped = pool.submit(loop.timed, runs, "pump currents", 0.0, lambda: characterise.pump_currents(folder))
        delayed = pool.submit(loop.timed, runs, "reference path", 6e-9, lambda: characterise.reference_delay(folder))
        band = channel_band(runs, folder)
        currents = pumped.result()
        path_delay = delayed.result()
    control = band.control(target)
    port = band.capacitance(control)
    network = loop.timed(runs, "filter", 0.0, lambda: characterise.filter_network(folder, port))
    code = loop.pump_code(band, currents, network)
    # the pump's gain and curve and the fast-lock filter serve the model alone, and stay empty here
    measured = {"band": band, "code": code, "currents": currents, "network": network, "port": port, "path_delay": path_delay,
                "transistor_first": math.nan}
    blocks = loop.Blocks(**{field.name: measured.get(field.name) for field in dataclasses.fields(loop.Blocks)})
    log(f"channel {target / 1e6:.3f} MHz in band {band.band} at {control:+.3f} V from the band's fit, pump code {code}")

    # divider edges without the reference
    moment, signals, _ = probe(runs, folder, blocks, control, None, PROBE, "power_probe")
    edges = divider_edges(moment, signals["divider"])
    log(f"divider edges at {edges[0] * 1e9:.3f} and {edges[1] * 1e9:.3f} ns without the reference")

    # The divider's first edge comes from its own start while the tank grows, so its first
    # interval is no modulator count (25.7 oscillator cycles at tt). The reference's first
    # period is stretched to match, and each divider edge meets a reference edge.
    settle_edges = source_edges(edges[0] - path_delay, edges[1] - path_delay, SETTLE_STOP)
    moment, signals, _ = probe(runs, folder, blocks, control, settle_edges, SETTLE_STOP, "power_settle")
    offset = frequency_offset(moment, signals["tank"], signals["control"], band)
    first_delay, steady_delay = path_delays(waveform.crossings(moment, signals["reference"], 0.0, "rise"), settle_edges)
    divider = divider_edges(moment, signals["divider"])
    tank = waveform.crossings(moment, signals["tank"], 0.0, "rise")
    counts = waveform.ratios(tank, divider[1:])
    phase_mean = modulator_phase_mean(counts)
    locked = band.control(target - offset)
    log(f"whole IP {offset / 1e6:+.2f} MHz from the band's fit after {SETTLED * 1e9:.0f} ns; lines start at {locked:+.4f} V")
    log(f"reference path {first_delay * 1e12:.0f} ps for the first edge and {steady_delay * 1e12:.0f} ps for the rest; "
        f"counts from the second divider edge {' '.join(map(str, counts))}, modulator's mean phase "
        f"{phase_mean / target * 1e12:+.1f} ps")

    # The lines start at the lock point, where the oscillator runs offset slower than in the
    # probe, so the divider's first interval is that much longer.
    second = divider[0] + (divider[1] - divider[0]) * (1 + offset / target)
    stop = second + (SETTLE_CYCLES + 1) * PERIOD + WINDOW + 1e-9
    locked_edges = source_edges(divider[0] - first_delay, second + phase_mean / target - steady_delay, stop)
    return blocks, control, locked, locked_edges, stop


def main():
    folder = spice.corner()["folder"]
    here = spice.corner()
    loop.modulator_vvp()
    runs = []
    started = time.monotonic()
    try:
        # The power run starts from the probe's held operating point with its lines moved to the
        # lock point by the deck's .ic. At tt the held circuit had no operating point with the
        # lines 35 mV further apart, and the start from its parts stopped the solver at once.
        blocks, probed, control, edges, stop = lock_point(runs, folder)
        moment, signals, currents = probe(runs, folder, blocks, control, edges, stop, "power", held_control=probed)
        divider = divider_edges(moment, signals["divider"])
        if divider.size < SETTLE_CYCLES + 2:
            raise PowerError(f"{divider.size} divider edges in the power run")
        start = float(divider[1 + SETTLE_CYCLES])
        end = start + WINDOW
        errors, counts, first = lock_errors(moment, signals, start, end)
        phase_mean = modulator_phase_mean(counts)
        deviation = check_lock(errors, counts, phase_mean, first=first)
        log(f"lock over {start * 1e9:.2f} to {end * 1e9:.2f} ns: counts from the second divider edge "
            f"{' '.join(map(str, counts))}; timing error less the modulator's phase, about the locked phase "
            f"({-phase_mean / (loop.RATIO * REFERENCE) * 1e12:+.1f} ps), in the window "
            f"{' '.join(f'{value * 1e12:+.0f}' for value in deviation)} ps, within {LOCK_BOUND * 1e12:.0f} ps")
        averages = {pin: average(moment, current, start, end) for pin, current in currents.items()}
        for (instance, net), current in averages.items():
            log(f"{instance} {net}: {current * 1e3:.4f} mA")
        shares = block_power(averages, here["vdd"], here["vddl"])
        analog = sum(shares.values()) * 1e3
        for block in sorted(shares):
            print(f"power_{block}_mw = {shares[block] * 1e3:.4f}")
        print(f"analog_mw = {analog:.4f}")
        print(f"lock_deviation_ps = {float(numpy.max(numpy.abs(deviation))) * 1e12:.2f}")
        try:
            logic_mw = loop.timed(runs, "logic power", 0.0, lambda: logic_power(folder))
        except (PowerError, OSError) as failure:
            log(f"the logic's power is missing, so no total is given: {failure}")
            sys.exit(1)
        print(f"power_logic_mw = {logic_mw:.4f}")
        print(f"total_mw = {analog + logic_mw:.4f}")
        log(f"total_mw is the whole transistor IP at {here['name']} in lock (schematic blocks as the netlist gives them) "
            f"plus the routed logic from OpenSTA at the typical library")
    finally:
        loop.record(runs, folder, time.monotonic() - started)


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, spectrum.SpectrumError, ValueError, ImportError, OSError) as failure:
        print(f"power: {failure}", file=sys.stderr)
        sys.exit(1)
