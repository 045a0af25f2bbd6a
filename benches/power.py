import concurrent.futures
import dataclasses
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
import loop  # noqa: E402
import operating  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402
from characterise import PERIOD, REFERENCE, ROOT, log  # noqa: E402

WINDOW = 100e-9
PROBE = loop.TRANSISTOR_PROBE
# edges in the first 2 ns come from the operating point, not from a count
SETTLED_EDGES = 2e-9
# The oscillator's amplitude overshoots to 1.1 V and settles at 0.73 V about 45 ns
# after the start at tt, and its frequency moves 2 MHz with it, so the offset is
# read and the window starts after that.
SETTLED = 40e-9
SETTLE_STOP = 56e-9
WINDOW_AFTER = 48e-9
STOP = WINDOW_AFTER + PERIOD + WINDOW + 1e-9
LOCK_BOUND = 50e-12
# MASH 1-1-1 adds -3 to +4 to the integer part
COUNT_RANGE = (loop.NINT - 3, loop.NINT + 4)
REVERSALS = int(math.ceil(STOP / PERIOD)) + 1
WORKERS = 2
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


def power_deck(blocks, control, delay, stop, outputs):
    """The loop bench's transistor deck with the supply senses, seeded the same way.

    The seed comes from the held circuit without the senses: with them its operating
    point stopped at tt, and the nets they add are each one source from a supply.
    The held circuit also holds the lines at the start, which the deck's .ic sets.
    """
    folder = spice.corner()["folder"]
    pins = supply_pins(characterise.top_body())
    held = loop.transistor_circuit(blocks, delay, loop.HELD_MODULATOR) + loop.held_lines(control)
    circuit, sources = sensed(loop.transistor_circuit(blocks, delay, loop.modulator_cosim()), pins)
    lines = ("pump_p", "pump_n", "ctrl_p", "ctrl_n")
    state = loop.detector_reset()
    seed = operating.seed(outputs, held, folder, characterise.reference_values(folder), characterise.DETECTOR_PARTS,
                          lines + tuple(state))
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


def probe(runs, folder, blocks, control, delay, stop, name):
    """A short run of the whole IP, as time, the loop signals and the currents."""
    pins = supply_pins(characterise.top_body())
    loop.timed(runs, name.replace("_", " "), stop, lambda: spice.run_cosim(
        name, spice.deck(name.replace("_", " "), power_deck(blocks, control, delay, stop, name)), REVERSALS, folder=folder))
    return read_run(folder / f"{name}.txt", pins)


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


def check_lock(errors, counts, bound=LOCK_BOUND, first=0):
    """Timing errors less the modulator's own phase, which must stay within the bound from pair first on,
    with no slip and legal counts."""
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
    corrected = loop.corrected_errors(errors, counts, loop.RATIO * REFERENCE)[first:]
    worst = float(numpy.max(numpy.abs(corrected)))
    if worst > bound:
        raise PowerError(f"the timing error less the modulator's phase reaches {worst * 1e12:.0f} ps, "
                         f"more than {bound * 1e12:.0f} ps: the loop is not in lock over the window")
    return corrected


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
    """The routed logic's power in mW from the flow's power script, in a folder of this run's own."""
    if not FLOW_POWER.exists():
        raise PowerError(f"{FLOW_POWER.relative_to(ROOT)} is missing")
    out = folder / "logic_power"
    done = subprocess.run([sys.executable, str(FLOW_POWER), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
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


def lock_point(runs, folder):
    """Band, pump code and reference path as the loop bench finds them, and the lines' start on the whole IP."""
    target = loop.RATIO * REFERENCE
    band = loop.channel_band(runs, folder, WORKERS)
    control = band.control(target)
    port = band.capacitance(control)
    currents = loop.timed(runs, "pump currents", 0.0, lambda: characterise.pump_currents(folder))
    network = loop.timed(runs, "filter", 0.0, lambda: characterise.filter_network(folder, port))
    code = loop.pump_code(band, currents, network)
    path_delay = loop.timed(runs, "reference path", 6e-9, lambda: characterise.reference_delay(folder))
    # the pump's gain and curve and the fast-lock filter serve the model alone, and stay empty here
    measured = {"band": band, "code": code, "currents": currents, "network": network, "port": port, "path_delay": path_delay,
                "transistor_first": math.nan}
    blocks = loop.Blocks(**{field.name: measured.get(field.name) for field in dataclasses.fields(loop.Blocks)})
    log(f"channel {target / 1e6:.3f} MHz in band {band.band} at {control:+.3f} V from the band's fit, pump code {code}")
    moment, signals, _ = probe(runs, folder, blocks, control, 1e-6, PROBE, "power_probe")
    edges = divider_edges(moment, signals["divider"])
    # The first divider interval after the operating point is no modulator count, so the
    # reference meets the second divider edge.
    delay = edges[1] - PERIOD - blocks.path_delay
    if delay <= 0:
        raise PowerError(f"the second divider edge at {edges[1] * 1e9:.2f} ns comes too early for the reference")
    log(f"divider edges at {edges[0] * 1e9:.3f} and {edges[1] * 1e9:.3f} ns without the reference")
    # The whole IP's oscillator runs off the band's fit at the fitted control, so the lines
    # start where the closed loop at the fitted start finds the channel.
    moment, signals, _ = probe(runs, folder, blocks, control, delay, SETTLE_STOP, "power_settle")
    offset = frequency_offset(moment, signals["tank"], signals["control"], band)
    locked = band.control(target - offset)
    log(f"whole IP {offset / 1e6:+.2f} MHz from the band's fit after {SETTLED * 1e9:.0f} ns in closed loop; "
        f"lines start at {locked:+.4f} V")
    return blocks, locked, delay


def main():
    folder = spice.corner()["folder"]
    here = spice.corner()
    loop.modulator_vvp()
    runs = []
    started = time.monotonic()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            blocks, control, delay = lock_point(runs, folder)
            # the logic's OpenSTA run shares the second core with the transistor run
            logic = pool.submit(logic_power, folder)
            moment, signals, currents = probe(runs, folder, blocks, control, delay, STOP, "power")
            divider = divider_edges(moment, signals["divider"])
            later = divider[divider > WINDOW_AFTER]
            if later.size == 0:
                raise PowerError(f"no divider edge after {WINDOW_AFTER * 1e9:.0f} ns")
            start = float(later[0])
            end = start + WINDOW
            errors, counts, first = lock_errors(moment, signals, start, end)
            corrected = check_lock(errors, counts, first=first)
            log(f"lock over {start * 1e9:.2f} to {end * 1e9:.2f} ns: counts from the second divider edge "
                f"{' '.join(map(str, counts))}; timing error less the modulator's phase in the window "
                f"{' '.join(f'{value * 1e12:+.0f}' for value in corrected)} ps, within {LOCK_BOUND * 1e12:.0f} ps")
            averages = {pin: average(moment, current, start, end) for pin, current in currents.items()}
            for (instance, net), current in averages.items():
                log(f"{instance} {net}: {current * 1e3:.4f} mA")
            shares = block_power(averages, here["vdd"], here["vddl"])
            analog = sum(shares.values()) * 1e3
            for block in sorted(shares):
                print(f"power_{block}_mw = {shares[block] * 1e3:.4f}")
            print(f"analog_mw = {analog:.4f}")
            try:
                logic_mw = logic.result()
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
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, ValueError, ImportError, OSError) as failure:
        print(f"power: {failure}", file=sys.stderr)
        sys.exit(1)
