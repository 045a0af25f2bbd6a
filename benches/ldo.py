import math
import re
import sys

import numpy

from decks import fill
from spice import SimulationError, corner, measures, table

FREQUENCY = 1e6
TOLERANCE = 0.01
RAMP = 20e-6
NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def checked(*columns):
    """Columns as float arrays of one length, each finite and non-empty."""
    arrays = [numpy.asarray(column, dtype=float) for column in columns]
    if not arrays[0].size or any(array.shape != arrays[0].shape for array in arrays):
        raise ValueError("empty or unequal columns")
    if not all(numpy.isfinite(array).all() for array in arrays):
        raise ValueError("columns hold a value that is not finite")
    return arrays


def value_at(frequency, value, at):
    """The value at one frequency, interpolated on a log frequency axis."""
    frequency, value = checked(frequency, value)
    if (numpy.diff(frequency) <= 0).any() or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(numpy.interp(math.log(at), numpy.log(frequency), value))


def rejection_db(frequency, magnitude, at=FREQUENCY):
    """Rejection in dB (positive when the output moves less than the supply) from |vreg/vdda|, read in dB on a log axis."""
    frequency, magnitude = checked(frequency, magnitude)
    if (magnitude <= 0).any():
        raise ValueError("transfer magnitude must be positive")
    return value_at(frequency, -20 * numpy.log10(magnitude), at)


def dropout(supply, output, reference, tolerance=TOLERANCE):
    """Lowest supply reached from the top of the sweep with the output still within tolerance of reference."""
    supply, output = checked(supply, output)
    order = numpy.argsort(-supply, kind="stable")
    supply, output = supply[order], output[order]
    inside = numpy.abs(output - reference) <= tolerance * abs(reference)
    if not inside[0]:
        raise ValueError("output is off its value at the top of the sweep")
    last = len(inside) if inside.all() else int(numpy.argmin(inside))
    return float(supply[last - 1])


def settling_time(time, value, start, tolerance=TOLERANCE, final=None):
    """Time from start until value enters the band about its final value and stays there."""
    time, value = checked(time, value)
    if (numpy.diff(time) <= 0).any():
        raise ValueError("time must rise")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    final = value[-1] if final is None else final
    outside = numpy.abs(value - final) > tolerance * abs(final)
    outside &= time >= start
    if outside[-1]:
        raise ValueError("value ends outside the band")
    if not outside.any():
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])
    edge = abs(value[last] - final) - tolerance * abs(final)
    after = abs(value[last + 1] - final) - tolerance * abs(final)
    crossing = time[last] + (time[last + 1] - time[last]) * edge / (edge - after)
    return float(crossing - start)


def smoothed(time, value, width):
    """Value averaged over a sliding window of the given width, on a uniform grid of width / 20."""
    time, value = checked(time, value)
    if (numpy.diff(time) <= 0).any():
        raise ValueError("time must rise")
    if not 0 < width < time[-1] - time[0]:
        raise ValueError("the window must be positive and shorter than the record")
    step = width / 20
    grid = numpy.arange(time[0], time[-1], step)
    uniform = numpy.interp(grid, time, value)
    kernel = numpy.ones(20) / 20
    return grid[19:], numpy.convolve(uniform, kernel, mode="valid")


def oscillation_time(time, difference, start, fraction=0.9, last=10):
    """Time from start until every later cycle swings at least the fraction of the final swing.

    Cycles run between rising zero crossings of the difference, and the final swing is the mean
    peak-to-peak of the last cycles."""
    time, difference = checked(time, difference)
    if (numpy.diff(time) <= 0).any():
        raise ValueError("time must rise")
    edges = numpy.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    edges = edges[time[edges] >= start]
    if len(edges) < 2 * last:
        raise ValueError(f"{len(edges)} cycles after the start, at least {2 * last} needed")
    swings = numpy.array([numpy.ptp(difference[first:after + 1]) for first, after in zip(edges[:-1], edges[1:])])
    final = swings[-last:].mean()
    if final <= 0:
        raise ValueError("the oscillation has no swing")
    fifth = max(len(swings) // 5, 1)
    if abs(swings[-fifth:].mean() - swings[-2 * fifth:-fifth].mean()) > 0.02 * final:
        raise ValueError("the swing still moves in the last fifth of the record")
    short = numpy.nonzero(swings < fraction * final)[0]
    settled = 0 if not len(short) else int(short[-1]) + 1
    return float(time[edges[settled]] - start)


def node_voltages(log):
    """Every plain node voltage that 'print all' wrote after an operating point."""
    found = {}
    for line in log.splitlines():
        match = NODE.match(line)
        if match and not match[1].startswith(("n.", "q.")) and not match[1].endswith((".t", ".s1")):
            found[match[1]] = float(match[2])
    if not found:
        raise SimulationError("operating point printed no node voltages")
    return found


def seed_voltages():
    """Operating points that seed the full deck's Newton iteration, which fails from zero at some corners.

    The oscillator's nodes come from a deck with vreg held by a source, the regulator's from a deck
    with the oscillator's stand-in load."""
    voltages = node_voltages(fill("ldo_seed_oscillator", "ldo_seed_oscillator")[0])
    regulator = node_voltages(fill("ldo_seed_regulator", "ldo_seed_regulator")[0])
    voltages.update({name: value for name, value in regulator.items() if name.startswith("xldo.")})
    for fixed in ["supply", "enable_source", "en", "control", "rebias"]:
        voltages.pop(fixed, None)
    return voltages


def small_signal(seed):
    """Rejection, noise and operating point with the oscillator as load."""
    return fill("ldo_small_signal", "ldo_small_signal", nodeset=list(seed.items()))[0]


def enable_with_oscillator():
    """Enable edge through bandgap, bias and regulator into the oscillating tank, band 2 at mid control."""
    folder = fill("ldo_oscillator", "ldo_oscillator")[1]
    return folder / "ldo_oscillator.txt"


def large_signal():
    """Enable edge into bandgap and regulator, supply sweeps at 4 and 8 mA, and a slow supply ramp with enable held high."""
    enable = fill("ldo_enable", "ldo_enable")[1]
    fill("ldo_dropout", "ldo_dropout")
    fill("ldo_dropout_full", "ldo_dropout_full")
    ramp = fill("ldo_ramp", "ldo_ramp")[1]
    return enable / "ldo_enable.txt", ramp / "ldo_ramp.txt"


def startup():
    """The enable run into the oscillating tank, apart from the regulator's own figures because it takes
    about ten minutes at a corner."""
    here = corner()
    time, enable, vreg, tank_p, tank_n = table(enable_with_oscillator(), 4)
    edge = time[numpy.argmax(enable > here["vddl"] / 2)]
    filtered_time, filtered_vreg = smoothed(time, vreg, 1e-9)
    final = float(filtered_vreg[filtered_time >= time[-1] - 50e-9].mean())
    figures = {
        "startup_oscillator_us": settling_time(filtered_time, filtered_vreg, edge, final=final) * 1e6,
        "oscillation_us": oscillation_time(time, tank_p - tank_n, edge) * 1e6,
        "vreg_oscillating_v": final,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    here = corner()
    folder = here["folder"]
    seed = seed_voltages()
    values = measures(small_signal(seed))

    frequency, magnitude = table(folder / "ldo_small_signal" / "ldo_ac.txt", 1)
    noise_frequency, noise = table(folder / "ldo_small_signal" / "ldo_noise.txt", 1)
    enable_file, ramp_file = large_signal()
    ramp_time, ramp_vreg, ramp_vbg = table(ramp_file, 2)
    compliance = measures(fill("ldo_compliance", "ldo_compliance")[0])
    supply, output = table(folder / "ldo_dropout" / "ldo_dc.txt", 1)
    supply_full, output_full = table(folder / "ldo_dropout_full" / "ldo_dc_full.txt", 1)
    time, enable, vreg, vbg = table(enable_file, 3)

    current = {name: values[f"op_{name}"] for name in ["bandgap", "bias", "ldo", "load", "vco"]}
    delivered = sum(values[f"op_iref_{name}"] for name in ["vco", "buf", "div", "c2c", "rx", "pfd", "cp"])
    edge = time[numpy.argmax(enable > here["vddl"] / 2)]

    figures = {
        "psrr_db": rejection_db(frequency, magnitude),
        "vreg_v": values["op_vreg"],
        "vbg_v": values["op_vbg"],
        "dropout_v": dropout(supply, output, output[0]),
        "dropout_full_v": dropout(supply_full, output_full, output_full[0]),
        "noise_nv": value_at(noise_frequency, noise, FREQUENCY) * 1e9,
        "startup_us": settling_time(time, vreg, edge, final=values["op_vreg"]) * 1e6,
        "vreg_peak_v": float(vreg.max()),
        "bandgap_ua": current["bandgap"] * 1e6,
        "bias_ua": (current["bias"] - delivered) * 1e6,
        "ldo_ua": (current["ldo"] - current["load"]) * 1e6,
        "iref_ua": values["op_iref_vco"] * 1e6,
        "load_ma": current["load"] * 1e3,
        "vbg_ramp_us": settling_time(ramp_time, ramp_vbg, RAMP, final=values["op_vbg"]) * 1e6,
        "vreg_ramp_us": settling_time(ramp_time, ramp_vreg, RAMP, final=values["op_vreg"]) * 1e6,
        "iref_low_ua": compliance["iref_low"] * 1e6,
        "iref_high_ua": compliance["iref_high"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        startup() if sys.argv[1:] == ["startup"] else main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"ldo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
