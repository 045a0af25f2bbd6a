import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
RATIOS = (16, 20, 24, 28, 31)
PERIODS = 4
SETTLE_NS = 20.0
# the test resistor at tt and 27 C, where the bias block gives exactly 100 uA
RESISTOR_TYPICAL = 3007.18
AVERAGE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s+from=")


class MeasurementError(ValueError):
    pass


def checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    return time, value


def crossings(time, value, level, rising=True):
    """Interpolated instants where value passes level in one direction."""
    time, value = checked(time, value)
    above = value >= level
    index = numpy.where(above[1:] & ~above[:-1])[0] if rising else numpy.where(~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_counts(input_edges, output_edges):
    """Input edges counted in each output period, from one output edge to the next."""
    input_edges = numpy.asarray(input_edges, dtype=float)
    output_edges = numpy.asarray(output_edges, dtype=float)
    if input_edges.size == 0:
        raise MeasurementError("no input edge")
    output_edges = output_edges[(output_edges > input_edges[0]) & (output_edges < input_edges[-1])]
    if output_edges.size < 2:
        raise MeasurementError(f"{output_edges.size} output edges among the input edges, at least two needed")
    after = numpy.searchsorted(input_edges, output_edges, side="right")
    return numpy.diff(after)


def ratio_errors(counts, expected):
    """Input edges off over all periods; expected is one ratio or a repeating sequence of ratios."""
    counts = numpy.asarray(counts, dtype=int)
    if counts.size == 0:
        raise MeasurementError("no output period counted")
    pattern = numpy.atleast_1d(numpy.asarray(expected, dtype=int))
    best = None
    for shift in range(pattern.size):
        wanted = numpy.resize(numpy.roll(pattern, -shift), counts.size)
        off = int(numpy.abs(counts - wanted).sum())
        best = off if best is None else min(best, off)
    return best


def pulse_widths(time, value, level):
    """High and low times of every complete pulse, in the units of time."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if rises.size < 2 or falls.size < 2:
        raise MeasurementError("fewer than two complete periods")
    high = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    low = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return numpy.array(high), numpy.array(low)


def launch_margins(launches, settles, reads):
    """For each launch, the time from the settling of p to the first read after that launch."""
    launches = numpy.asarray(launches, dtype=float)
    settles = numpy.asarray(settles, dtype=float)
    reads = numpy.asarray(reads, dtype=float)
    margins = []
    for launch in launches:
        settled = settles[settles > launch]
        read = reads[reads > launch]
        if read.size == 0:
            break
        if settled.size == 0 or (launches > launch).any() and settled[0] > launches[launches > launch][0]:
            raise MeasurementError(f"p did not change after the launch at {launch:.4g}")
        margins.append(read[0] - settled[0])
    if not margins:
        raise MeasurementError("no launch is followed by a read")
    return numpy.array(margins)


def hold_margins(launches, departures, read_starts, read_ends):
    """For each launch, the time from the end of the read that was open or last before it to the first change of p."""
    launches = numpy.asarray(launches, dtype=float)
    departures = numpy.asarray(departures, dtype=float)
    read_starts = numpy.asarray(read_starts, dtype=float)
    read_ends = numpy.asarray(read_ends, dtype=float)
    margins = []
    for launch in launches:
        started = read_starts[read_starts < launch]
        if started.size == 0:
            continue
        ended = read_ends[read_ends > started[-1]]
        departed = departures[departures > launch]
        if ended.size == 0 or departed.size == 0:
            raise MeasurementError(f"no read end or no change of p after the launch at {launch:.4g}")
        margins.append(departed[0] - ended[0])
    if not margins:
        raise MeasurementError("no launch follows a read")
    return numpy.array(margins)


def departure_times(time, value, low, high):
    """Instants where a logic signal leaves the rail band that it sat in."""
    return numpy.sort(numpy.concatenate([crossings(time, value, low, rising=True), crossings(time, value, high, rising=False)]))


def settle_times(time, value, low, high):
    """Instants where a logic signal reaches the rail band that it is heading for."""
    return numpy.sort(numpy.concatenate([crossings(time, value, high, rising=True), crossings(time, value, low, rising=False)]))


def worst(values, pick=min):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("nothing to pick the worst from")
    return pick(values)


def read_waves(path, names, start=0.0):
    """A wrdata file written with wr_singlescale, as named columns from start on."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasurementError(f"{path.name}: no data written")
    try:
        columns = numpy.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise MeasurementError(f"{path.name}: {garbled}") from None
    if columns.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path.name}: {columns.shape[1]} columns, expected {len(names) + 1}")
    keep = columns[:, 0] >= start
    if keep.sum() < 3:
        raise MeasurementError(f"{path.name}: no data after {start:.4g} s")
    waves = dict(zip(["time"] + list(names), columns[keep].T))
    checked(waves["time"], waves[names[0]])
    return waves


def netlist(frequency, bits, toggle, current):
    """Deck body: source, coupling, mmd, cml2cmos and their loads; p from kit flip-flops when toggle is set."""
    step = 1 / (50 * frequency)
    lines = [
        f'.include "{ROOT / "circuits" / "mmd.sp"}"',
        f'.include "{STANDARD_CELLS}"',
        "* supplies ramp up in 1 ns from a zero state, because Newton does not find the balanced",
        "* operating point of sixteen latches at every corner",
        "vdda_mmd vdda_mmd 0 pwl(0 0 1n {vdd})",
        "vdda_c2c vdda_c2c 0 pwl(0 0 1n {vdd})",
        "vddl_c2c vddl_c2c 0 pwl(0 0 1n {vddl})",
        "vdda vdda 0 pwl(0 0 1n {vdd})",
        "vddl vddl 0 pwl(0 0 1n {vddl})",
        "* references from the bias block",
        f"iref_mmd vdda iref_mmd {current:.5g}",
        f"iref_c2c vdda iref_c2c {current:.5g}",
        f"iref_load vdda iref_load {current:.5g}",
        "* oscillator followers: 0.3 V peak a side through 50 ohm and the coupling capacitor",
        f"vsource_p source_p 0 sin(0 0.3 {frequency})",
        f"vsource_n source_n 0 sin(0 -0.3 {frequency})",
        "rsource_p source_p coupled_p 50",
        "rsource_n source_n coupled_n 50",
        "xcouple_p coupled_p in_p cap_cmim w=13u l=13u",
        "xcouple_n coupled_n in_n cap_cmim w=13u l=13u",
        "xwire_in_p in_p 0 cparasitic c=20f",
        "xwire_in_n in_n 0 cparasitic c=20f",
        "xmmd vdda_mmd 0 in_p in_n p0 p1 p2 p3 iref_mmd div_p div_n mmd",
        "xc2c vdda_c2c 0 vddl_c2c div_p div_n iref_c2c clk_div cml2cmos",
        "* detector with its reference held high, 20 fF of wire a line",
        "xpfd vdda 0 vdda reference_n div_p div_n iref_load up_p up_n dn_p dn_n pfd",
        "xreference_n vdda reference_n 0 rppd w=0.5u l=11.5u",
        "xwire_p div_p 0 cparasitic c=20f",
        "xwire_n div_n 0 cparasitic c=20f",
        "* modulator: one kit flip-flop a bit on clk_div, 20 fF of wire a bit",
    ]
    for bit in range(4):
        lines.append(f"xwire_p{bit} p{bit} 0 cparasitic c=20f")
        if toggle:
            # a bit that starts high is taken from Q_N, which reset sets
            pins = f"p{bit} next{bit} clk_div next{bit}" if bits[bit] == 0 else f"next{bit} p{bit} clk_div p{bit}"
            lines.append(f"xflop{bit} {pins} reset_b vddl 0 sg13g2_dfrbp_1")
        else:
            lines.append(f"vp{bit} p{bit} 0 {{vddl*{bits[bit]}}}")
    if not toggle:
        lines.append("* clock load of the modulator's first flip-flops")
        for bit in range(4):
            lines.append(f"xflop{bit} held{bit} next{bit} clk_div next{bit} reset_b vddl 0 sg13g2_dfrbp_1")
    lines.append("vreset reset_b 0 pwl(0 0 2n 0 2.05n {vddl})")
    lines.append(f".tran {step:.4g} {{stop}} 0 {step:.4g} uic")
    return "\n".join(lines)


def averages(log):
    """The 'name = value from= ... to= ...' lines that an averaging measure prints."""
    found = {}
    for line in log.splitlines():
        match = AVERAGE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    for name in ("mmd_current", "c2c_current", "c2c_logic_current"):
        if name not in found:
            raise MeasurementError(f"the log holds no average {name}")
    return found


def reference_current():
    """100 uA scaled as the bias block's vbg over an rppd resistor scales at this corner."""
    body = "\n".join([
        "vtest test 0 1",
        "xtest test 0 0 rppd w=2u l=23u",
        ".control",
        "op",
        "let resistance = -1 / i(vtest)",
        "print resistance",
        ".endc",
    ])
    found = spice.measures(spice.run("reference", spice.deck("divider reference", body)))
    if "resistance" not in found or not found["resistance"] > 0:
        raise MeasurementError("the reference resistor was not measured")
    return 100e-6 * RESISTOR_TYPICAL / found["resistance"]


def simulate(name, frequency, bits, toggle, periods, ratio, current):
    stop = SETTLE_NS * 1e-9 + (periods + 1.5) * ratio / frequency
    probes = "v(in_p) v(in_n) v(div_p) v(div_n) v(clk_div) v(p0) v(p1) v(p2) v(p3)"
    probes += " v(xmmd.modout0_p) v(xmmd.modout0_n) v(xmmd.modout1_p) v(xmmd.modout1_n)"
    probes += " v(xmmd.modout2_p) v(xmmd.modout2_n) v(xmmd.modout3_p) v(xmmd.modout3_n)"
    folder = spice.corner()["folder"]
    data = folder / f"{name}.dat"
    control = "\n".join([
        ".control",
        "run",
        f"meas tran mmd_current avg i(vdda_mmd) from={SETTLE_NS}n to={stop}",
        f"meas tran c2c_current avg i(vdda_c2c) from={SETTLE_NS}n to={stop}",
        f"meas tran c2c_logic_current avg i(vddl_c2c) from={SETTLE_NS}n to={stop}",
        "set wr_singlescale",
        f"wrdata {data} {probes}",
        ".endc",
    ])
    body = netlist(frequency, bits, toggle, current).replace("{stop}", f"{stop:.6g}") + "\n" + control
    log = spice.run(name, spice.deck(f"divider {name}", body))
    currents = averages(log)
    names = ["in_p", "in_n", "div_p", "div_n", "clk_div", "p0", "p1", "p2", "p3",
             "m0p", "m0n", "m1p", "m1n", "m2p", "m2n", "m3p", "m3n"]
    return read_waves(data, names, SETTLE_NS * 1e-9), currents


def edges(wave, vddl):
    time = wave["time"]
    inputs = crossings(time, wave["in_p"] - wave["in_n"], 0.0)
    outputs = crossings(time, wave["div_p"] - wave["div_n"], 0.0)
    clocks = crossings(time, wave["clk_div"], vddl / 2)
    return inputs, outputs, clocks


def main():
    here = spice.corner()
    frequency = 3.3e9 if here["name"] == "ff_cold" else 3.075e9
    vddl = here["vddl"]
    current = reference_current()
    errors = 0
    high, low, delay_div, delay_clock, mmd_current, c2c_current = [], [], [], [], [], []

    with ThreadPoolExecutor(max_workers=spice.workers(len(RATIOS) + 1)) as pool:
        fixed = {}
        for ratio in RATIOS:
            bits = [(ratio - 16) >> bit & 1 for bit in range(4)]
            fixed[ratio] = pool.submit(simulate, f"ratio{ratio}", frequency, bits, False, PERIODS, ratio, current)
        # p launched on clk_div at ratio 20, alternating with 27 so that every bit moves
        launched = pool.submit(simulate, "launch", frequency, [0, 0, 1, 0], True, 6, 24, current)

        # fixed ratios
        for ratio in RATIOS:
            wave, currents = fixed[ratio].result()
            inputs, outputs, clocks = edges(wave, vddl)
            errors += ratio_errors(cycle_counts(inputs, outputs), ratio)
            errors += ratio_errors(cycle_counts(inputs, clocks), ratio)
            widths = pulse_widths(wave["time"], wave["clk_div"], vddl / 2)
            high += list(widths[0])
            low += list(widths[1])
            for output in outputs:
                before = inputs[inputs < output]
                later = clocks[clocks > output]
                if before.size and later.size:
                    delay_div.append(output - before[-1])
                    delay_clock.append(later[0] - before[-1])
            mmd_current.append(-currents["mmd_current"])
            c2c_current.append(-currents["c2c_current"] - currents["c2c_logic_current"])

        # launch window
        wave, _ = launched.result()
    inputs, outputs, clocks = edges(wave, vddl)
    errors += ratio_errors(cycle_counts(inputs, outputs), (20, 27))
    setups, holds = [], []
    for bit in range(4):
        time, value = wave["time"], wave[f"p{bit}"]
        window = wave[f"m{bit}p"] - wave[f"m{bit}n"]
        starts = crossings(time, window, 0.0)
        ends = crossings(time, window, 0.0, rising=False)
        setups += list(launch_margins(clocks[:-1], settle_times(time, value, 0.1 * vddl, 0.9 * vddl), starts))
        holds += list(hold_margins(clocks[:-1], departure_times(time, value, 0.1 * vddl, 0.9 * vddl), starts, ends))

    print(f"ratio_errors = {errors}")
    print(f"high_ns = {worst(high) * 1e9:.4f}")
    print(f"low_ns = {worst(low) * 1e9:.4f}")
    print(f"p_margin_ns = {worst(setups) * 1e9:.4f}")
    print(f"p_hold_ns = {worst(holds) * 1e9:.4f}")
    print(f"delay_div_ns = {worst(delay_div, max) * 1e9:.4f}")
    print(f"delay_clk_ns = {worst(delay_clock, max) * 1e9:.4f}")
    print(f"mmd_ma = {worst(mmd_current, max) * 1e3:.4f}")
    print(f"cml2cmos_ma = {worst(c2c_current, max) * 1e3:.4f}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, MeasurementError) as failure:
        print(f"divider bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
