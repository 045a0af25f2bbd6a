import math
import re
import sys

import numpy

from spice import SimulationError, corner, deck, run, measures, table

FREQUENCY = 1e6
TOLERANCE = 0.01
RAMP = 20e-6
# the enable run with the oscillator as load resolves each cycle with about 17 steps, which is enough
# to see the swing build up, and ends 1 us after the enable edge
OSCILLATOR_STOP = 1.1e-6
NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


STAND_IN = """
* the oscillating core would need picosecond steps and its operating point fails in a supply sweep,
* so 310 ohm (4.5 mA at 1.4 V) and 3 pF stand in for it; an npn sink in its place finds no operating
* point at ff_cold
xbandgap supply 0 en vbg bandgap
xbias supply 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xbuf_diode iref_buf iref_buf 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdiv_diode iref_div iref_div 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xc2c_diode iref_c2c iref_c2c 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrx_diode iref_rx iref_rx 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfd_diode iref_pfd iref_pfd 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcp_diode iref_cp iref_cp 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xldo supply 0 en vbg vreg ldo
xload_diode iref_vco iref_vco 0 0 npn13G2 Nx=1 selft=0
xload vreg 0 0 rppd w=2u l=2.4u
xload_capacitor vreg 0 cap_cmim w=45u l=45u
"""

COMPLIANCE = """
* two outputs held at the ends of their compliance range, the rest into diodes
vsupply supply 0 {vdd}
venable en 0 {vddl}
xbandgap supply 0 en vbg bandgap
xbias supply 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
vlow iref_vco 0 0.4
vhigh iref_buf 0 {vdd-0.4}
xdiv_diode iref_div iref_div 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xc2c_diode iref_c2c iref_c2c 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrx_diode iref_rx iref_rx 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfd_diode iref_pfd iref_pfd 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcp_diode iref_cp iref_cp 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.control
op
let iref_low = i(vlow)
let iref_high = i(vhigh)
print iref_low iref_high
.endc
"""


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


def blocks(regulator):
    """Supply, enable, bandgap, bias with stand-in input diodes, and the oscillator loading vreg."""
    iref = ["iref_vco", "iref_buf", "iref_div", "iref_c2c", "iref_rx", "iref_pfd", "iref_cp"]
    lines = [
        "vsupply supply 0 {vdd} ac 1",
        "venable enable_source 0 {vddl}",
        "renable enable_source en 50",
        "vmeter_bandgap supply vdda_bandgap 0",
        "vmeter_bias supply vdda_bias 0",
        "vmeter_ldo supply vdda_ldo 0",
        "vmeter_vco supply vdda_vco 0",
        "xbandgap vdda_bandgap 0 en vbg bandgap",
        "xbias vdda_bias 0 vbg " + " ".join(f"{name}_out" for name in iref) + " bias",
    ]

    # reference currents
    for name in iref:
        lines.append(f"vmeter_{name} {name}_out {name} 0")
    lines.append("* the other blocks' input diodes, until they are connected here")
    for name in iref[1:]:
        lines.append(f"x{name}_diode {name} {name} 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u")

    # regulator or its stand-in source
    lines.append(regulator)
    lines.append("vmeter_load vreg vreg_load 0")

    # oscillator at its bias point, control at mid-range, band 0, outputs rebiased at their loads
    lines += [
        "xcoil tank_p tank_n vreg_load 0 coil",
        "xvco vreg_load vdda_vco 0 tank_p tank_n ctrl_p ctrl_n 0 0 iref_vco divider_p divider_n buffer_p buffer_n vco",
        "vcontrol control 0 0.9",
        "xcontrol_p control ctrl_p 0 rppd w=1u l=18u",
        "xcontrol_n control ctrl_n 0 rppd w=1u l=18u",
        "vrebias rebias 0 1.3",
    ]
    for output in ["divider_p", "divider_n", "buffer_p", "buffer_n"]:
        lines.append(f"x{output}_load {output} rebias 0 rppd w=1u l=18u")
        lines.append(f"x{output}_wire {output} 0 cparasitic c=50f")
    return "\n".join(lines)


def seed_voltages():
    """Operating points that seed the full deck's Newton iteration, which fails from zero at some corners.

    The oscillator's nodes come from a deck with vreg held by a source, the regulator's from a deck
    with the oscillator's stand-in load."""
    body = blocks("vhold vreg 0 1.4") + "\n.control\nop\nprint all\n.endc\n"
    voltages = node_voltages(run("ldo_seed_oscillator", deck("* ldo seed oscillator", body)))
    body = STAND_IN + "vsupply supply 0 {vdd}\nvenable en 0 {vddl}\n.control\nop\nprint all\n.endc\n"
    regulator = node_voltages(run("ldo_seed_regulator", deck("* ldo seed regulator", body)))
    voltages.update({name: value for name, value in regulator.items() if name.startswith("xldo.")})
    for fixed in ["supply", "enable_source", "en", "control", "rebias"]:
        voltages.pop(fixed, None)
    return voltages


def small_signal(seed):
    """Rejection, noise and operating point with the oscillator as load."""
    here = corner()
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in seed.items())
    folder = here["folder"]
    control = f"""
.control
op
let op_vbg = v(vbg)
let op_vreg = v(vreg)
let op_bandgap = i(vmeter_bandgap)
let op_bias = i(vmeter_bias)
let op_ldo = i(vmeter_ldo)
let op_load = i(vmeter_load)
let op_vco = i(vmeter_vco)
let op_iref_vco = i(vmeter_iref_vco)
let op_iref_buf = i(vmeter_iref_buf)
let op_iref_div = i(vmeter_iref_div)
let op_iref_c2c = i(vmeter_iref_c2c)
let op_iref_rx = i(vmeter_iref_rx)
let op_iref_pfd = i(vmeter_iref_pfd)
let op_iref_cp = i(vmeter_iref_cp)
print op_vbg op_vreg op_bandgap op_bias op_ldo op_load op_vco op_iref_vco op_iref_buf op_iref_div op_iref_c2c op_iref_rx op_iref_pfd op_iref_cp
ac dec 40 10k 100meg
wrdata {folder}/ldo_ac.txt vm(vreg)
noise v(vreg) vsupply dec 40 100k 10meg
setplot noise1
wrdata {folder}/ldo_noise.txt onoise_spectrum
.endc
"""
    body = blocks("xldo vdda_ldo 0 en vbg vreg ldo") + "\n" + nodeset + "\n" + control
    log = run("ldo_small_signal", deck("* ldo small signal", body))
    return log


def enable_with_oscillator():
    """Enable edge through bandgap, bias and regulator into the oscillating tank, band 2 at mid control."""
    folder = corner()["folder"]
    body = blocks("xldo vdda_ldo 0 en vbg vreg ldo").replace(
        "venable enable_source 0 {vddl}", "venable enable_source 0 pulse(0 {vddl} 100n 40p 40p 10u 20u)")
    body = body.replace(" 0 0 iref_vco divider_p", " 0 {vddl} iref_vco divider_p")
    body += f"""
* The deck is symmetric and its devices are silent, so from 150 ns a seeded random source of 10 mV
* steps through 20 fF stands in for the noise that starts the tank once it has its supply and tail.
vkick kick 0 dc 0 trrandom(2 20p 150n 10m 0)
xkick kick tank_p cparasitic c=20f
.control
tran 20p {OSCILLATOR_STOP:g} 0 20p
wrdata {folder}/ldo_oscillator.txt v(en) v(vreg) v(tank_p) v(tank_n)
.endc
"""
    run("ldo_oscillator", deck("* ldo enable into the oscillator", body))
    return folder / "ldo_oscillator.txt"


def large_signal():
    """Enable edge into bandgap and regulator, supply sweeps at 4 and 8 mA, and a slow supply ramp with enable held high."""
    here = corner()
    folder = here["folder"]
    enable = f"""
vsupply supply 0 {{vdd}}
venable enable_source 0 pulse(0 {{vddl}} 100n 40p 40p 10u 20u)
renable enable_source en 50
.control
tran 0.2n 2.1u 0 1n
wrdata {folder}/ldo_enable.txt v(en) v(vreg) v(vbg)
.endc
"""
    ramp = f"""
vsupply supply 0 pwl(0 0 20u {{vdd}})
venable enable_source 0 pwl(0 0 20u {{vddl}})
renable enable_source en 50
.control
tran 5n 120u 0 20n
wrdata {folder}/ldo_ramp.txt v(vreg) v(vbg)
.endc
"""
    sweep = f"""
vsupply supply 0 {{vdd}}
venable en 0 {{vddl}}
.control
dc vsupply {here["vdd"]} 1.2 -0.005
wrdata {folder}/ldo_dc.txt v(vreg)
.endc
"""
    # a resistor carries the second 4 mA, because a second npn sink fails the sweep's operating point at ff_cold
    full = sweep.replace(f"{folder}/ldo_dc.txt", f"{folder}/ldo_dc_full.txt").replace(".control", "xextra vreg 0 0 rppd w=10u l=13u\n.control")
    run("ldo_enable", deck("* ldo enable", STAND_IN + enable))
    run("ldo_dropout", deck("* ldo dropout", STAND_IN + sweep))
    run("ldo_dropout_full", deck("* ldo dropout full", STAND_IN + full))
    run("ldo_ramp", deck("* ldo ramp", STAND_IN + ramp))
    return folder / "ldo_enable.txt", folder / "ldo_ramp.txt"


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

    frequency, magnitude = table(folder / "ldo_ac.txt", 1)
    noise_frequency, noise = table(folder / "ldo_noise.txt", 1)
    enable_file, ramp_file = large_signal()
    ramp_time, ramp_vreg, ramp_vbg = table(ramp_file, 2)
    compliance = measures(run("ldo_compliance", deck("* ldo compliance", COMPLIANCE)))
    supply, output = table(folder / "ldo_dc.txt", 1)
    supply_full, output_full = table(folder / "ldo_dc_full.txt", 1)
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
    try:
        startup() if sys.argv[1:] == ["startup"] else main()
    except (SimulationError, ValueError, KeyError) as failure:
        print(f"ldo bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
