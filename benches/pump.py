import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
KVCO_PLANNED = 105e6
KCM_PLANNED = 50e6
CONTROL_SPAN = 0.8
STEP = 5e-12
PILOT_CYCLES = 12
MEASURE_CYCLES = 16
TONE_CYCLES = 6


class MeasurementError(ValueError):
    pass


def _waveform(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or value.shape != time.shape:
        raise MeasurementError("waveform is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time is not ascending")
    return time, value


def tone(time, value, frequency, cycles=None):
    """Complex peak amplitude at frequency over the last whole cycles, after removing a linear drift."""
    time, value = _waveform(time, value)
    available = int(math.floor((time[-1] - time[0]) * frequency + 1e-9))
    cycles = available if cycles is None else cycles
    if cycles < 2 or cycles > available:
        raise MeasurementError(f"{available} whole cycles in the waveform, {cycles} wanted")
    points = 400 * cycles
    grid = time[-1] - cycles / frequency + numpy.arange(points) / (400 * frequency)
    sampled = numpy.interp(grid, time, value)
    # Take the drift from the means of the first and last cycles, because a fitted line
    # would also remove part of a sawtooth's fundamental.
    first, last = sampled[:400].mean(), sampled[-400:].mean()
    sampled = sampled - (last - first) / (cycles - 1) * frequency * (grid - grid[0])
    return 2 * numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * grid))


def spur_dbc(differential, common, kvco, kcommon, frequency=REFERENCE_HZ):
    """Sideband of the frequency modulation by ripple peak amplitudes (V) through gains (Hz/V).

    The two paths are added in magnitude, which is the worst of their unknown phases.
    """
    for name, number in (("differential", differential), ("common", common), ("kvco", kvco), ("kcommon", kcommon)):
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
    deviation = abs(kvco * differential) + abs(kcommon * common)
    if deviation <= 0:
        raise MeasurementError("no frequency deviation, so no spur can be given")
    return 20 * math.log10(deviation / frequency / 2)


def pulses(time, value):
    """Start and width of each whole positive pulse of a differential signal."""
    time, value = _waveform(time, value)
    above = value > 0
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    starts = [k for k in range(len(edges) - 1) if rising[k] and not rising[k + 1]]
    if not starts:
        raise MeasurementError("no whole pulse in the waveform")
    return numpy.array([(edges[k], edges[k + 1] - edges[k]) for k in starts])


def minimum_pulse(up, down, period=PERIOD):
    """Mean over cycles of the shorter of the up and down pulses that start in the same cycle."""
    widths = []
    for start, width in up:
        match = [other for begin, other in down if abs(begin - start) < period / 2]
        if match:
            widths.append(min(width, match[0]))
    if not widths:
        raise MeasurementError("no up pulse has a down pulse in its cycle")
    return float(numpy.mean(widths))


def worst(values):
    """Highest of the figures, for spurs in dBc."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite figure to pick from")
    return max(values)


def zero_crossing(first, second):
    """Offset at which a slope that is linear in offset crosses zero, from two (offset, slope) points."""
    (offset_a, slope_a), (offset_b, slope_b) = first, second
    if slope_a == slope_b:
        raise MeasurementError("the slope does not move with the offset")
    return offset_a - slope_a * (offset_b - offset_a) / (slope_b - slope_a)


def slope(time, value, cycles, period=PERIOD):
    """Least-squares slope over the last cycles, sampled once a cycle to step over the ripple."""
    time, value = _waveform(time, value)
    samples = time[-1] - period * numpy.arange(cycles + 1)[::-1]
    if samples[0] < time[0]:
        raise MeasurementError("waveform is shorter than the cycles asked for")
    return float(numpy.polyfit(samples, numpy.interp(samples, time, value), 1)[0])


def frequency(time, value, start):
    """Mean frequency over the whole cycles after start, from rising zero crossings."""
    time, value = _waveform(time, value)
    keep = time >= start
    time, value = time[keep], value[keep]
    above = value > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(index) < 9:
        raise MeasurementError(f"{len(index)} rising crossings after {start:g} s, at least 9 needed")
    edges = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    periods = numpy.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise MeasurementError("the oscillation has not settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def references(here, outputs=("rx", "pfd", "cp")):
    """Supplies, and the bias block's currents made in the bench."""
    copies = "".join(f"f{output} vdda iref_{output} vsense 1\n" for output in outputs)
    return f"""
* supplies
vdda vdda 0 {here["vdd"]}
vddl vddl 0 {here["vddl"]}

* reference currents
* The bias block is replaced by its law, 1.2 V over 12 kohm of the filter's resistor
* kind, copied into each input, so that resistor spread cancels as it will on chip.
vbandgap bandgap 0 1.2
vsense bandgap sense 0
xreference sense 0 0 rppd w=1u l=46u
""" + copies


def logic(icp_code=4, fl=0, pre=0):
    bits = " ".join("vddl" if icp_code >> k & 1 else "0" for k in range(4))
    return bits, "vddl" if fl else "0", "vddl" if pre else "0"


def clocks(here, offset):
    """Reference at 1.2 V CMOS and divider at CML levels, both through 50 ohm with 40 ps edges."""
    vdd, vddl = here["vdd"], here["vddl"]
    high = PERIOD / 2 - 40e-12
    start = 2e-9
    return f"""
* reference clock through 50 ohm
vrefclk refclk_source 0 pulse(0 {vddl} {start} 40p 40p {high} {PERIOD})
rrefclk refclk_source refclk 50

* divider output at CML levels through 50 ohm, its edge moved by the offset
vdiv_p div_source_p 0 pulse({vdd - 0.3} {vdd} {start + offset} 40p 40p {high} {PERIOD})
vdiv_n div_source_n 0 pulse({vdd} {vdd - 0.3} {start + offset} 40p 40p {high} {PERIOD})
rdiv_p div_source_p div_p 50
rdiv_n div_source_n div_n 50
"""


def oscillator(vreg):
    """Oscillator and coil with the divider and buffer inputs as loads, vreg standing in for the regulator."""
    return f"""
* oscillator
vreg vreg 0 {vreg}
vband0 band0 0 0
vband1 band1 0 0
xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref_vco odiv_p odiv_n obuf_p obuf_n vco
""" + LOADS


def control_load():
    """The oscillator's control inputs as an equivalent, because a running oscillator would cost 20 minutes a corner."""
    return """
* equivalent of the oscillator's control inputs, six varactors behind 0.4 pF couplings a line
xcontrol_load_p ctrl_p 0 cap_cmim w=30u l=30u
xcontrol_load_n ctrl_n 0 cap_cmim w=30u l=30u
"""


LOADS = """
* divider and buffer inputs as their rppd rebias to 1.3 V and an npn13G2 pair
xload_top vdda load_bias 0 rppd w=1u l=6.15u
xload_bottom load_bias 0 0 rppd w=1u l=16.4u
xload_cap load_bias 0 cap_cmim w=36.5u l=36.5u
xdiv_rebias_p odiv_p load_bias 0 rppd w=0.5u l=3.6u
xdiv_rebias_n odiv_n load_bias 0 rppd w=0.5u l=3.6u
xdiv_pair_p div_load_p odiv_p div_emitter 0 npn13G2 Nx=2
xdiv_pair_n div_load_n odiv_n div_emitter 0 npn13G2 Nx=2
xdiv_load_p vdda div_load_p 0 rppd w=2u l=1.3u
xdiv_load_n vdda div_load_n 0 rppd w=2u l=1.3u
xdiv_tail div_emitter 0 0 rppd w=2u l=1.8u
xbuf_rebias_p obuf_p load_bias 0 rppd w=0.5u l=3.6u
xbuf_rebias_n obuf_n load_bias 0 rppd w=0.5u l=3.6u
xbuf_pair_p buf_load_p obuf_p buf_emitter 0 npn13G2 Nx=8
xbuf_pair_n buf_load_n obuf_n buf_emitter 0 npn13G2 Nx=8
xbuf_load_p vdda buf_load_p 0 rppd w=4u l=1.3u
xbuf_load_n vdda buf_load_n 0 rppd w=4u l=1.3u
xbuf_tail buf_emitter 0 0 rppd w=8u l=1.8u
"""


def listed(cell):
    """True when signoff lists the cell for this bench, so that its netlist holds it."""
    text = spice.corner()["netlist"].read_text()
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text) is not None


def oscillator_gain(here, side):
    """Differential and common-mode gain of the oscillator near one end of the control range."""
    points = [(0.8, 0.9), (0.6, 0.9), (0.8, 0.95)]
    found = []
    for number, (differential, common) in enumerate(points):
        high, low = common + side * differential / 2, common - side * differential / 2
        body = references(here, ("vco",)) + oscillator(1.4) + f"""
* control lines moved from the common mode, which the oscillator starts from more easily,
* and held through the filter's output resistance
vcontrol_p control_p 0 pwl(0 {common} 300p {high})
vcontrol_n control_n 0 pwl(0 {common} 300p {low})
xcontrol_p control_p ctrl_p 0 rppd w=1u l=6.2u
xcontrol_n control_n ctrl_n 0 rppd w=1u l=6.2u
xcontrol_cap_p ctrl_p 0 cap_cmim w=20u l=20u
xcontrol_cap_n ctrl_n 0 cap_cmim w=20u l=20u

* start-up kick through 20 fF
vkick kick 0 pulse(0 1 100p 50p 50p 1 2)
xkick kick tank_p cparasitic c=20f
.control
tran 6p 11n
wrdata oscillator_{side:+d}_{number}.txt v(tank_p)-v(tank_n)
.endc
"""
        name = f"oscillator_{side:+d}_{number}"
        spice.run(name, spice.deck(f"* oscillator gain {name}", body))
        time, wave = spice.table(here["folder"] / f"{name}.txt", 1)
        found.append(frequency(time, wave, 5e-9))
    kvco = abs(found[0] - found[1]) / 0.2
    kcommon = abs(found[2] - found[0]) / 0.05
    return kvco, kcommon, found[0]


def pump_current(here, icp_code=4, fast=0, levels=(0.5, 0.9, 1.3)):
    """Up and dn current at each line level by DC operating points."""
    bits, fl, pre = logic(icp_code, fast)
    vdd = here["vdd"]
    body = references(here, ("cp",)) + f"""
* up and dn held by CML levels through 50 ohm
vup_p up_source_p 0 {vdd - 0.3}
vup_n up_source_n 0 {vdd}
vdn_p dn_source_p 0 {vdd - 0.3}
vdn_n dn_source_n 0 {vdd}
rup_p up_source_p up_p 50
rup_n up_source_n up_n 50
rdn_p dn_source_p dn_p 50
rdn_n dn_source_n dn_n 50
xcpump vdda 0 up_p up_n dn_p dn_n {bits} {fl} {pre} iref_cp line_p line_n cpump
vline_p line_p 0 0.9
vline_n line_n 0 0.9
.control
foreach level {" ".join(str(level) for level in levels)}
  alter vline_p dc=$level
  alter vline_n dc=$level
  op
  echo "state off $level"
  print vline_p#branch vline_n#branch
  alter vup_p dc={vdd}
  alter vup_n dc={vdd - 0.3}
  op
  echo "state up $level"
  print vline_p#branch vline_n#branch
  alter vup_p dc={vdd - 0.3}
  alter vup_n dc={vdd}
  alter vdn_p dc={vdd}
  alter vdn_n dc={vdd - 0.3}
  op
  echo "state dn $level"
  print vline_p#branch vline_n#branch
  alter vdn_p dc={vdd - 0.3}
  alter vdn_n dc={vdd}
end
.endc
"""
    name = f"current_{icp_code}_{fast}"
    return line_currents(spice.run(name, spice.deck(f"* pump current {name}", body)))


def preset_resistance(here):
    """Resistance between the lines while pre is high, from 0.1 V across them."""
    bits, fl, pre = logic(pre=1)
    body = references(here, ("cp",)) + f"""
* up and dn inactive
vup_p up_p 0 {here["vdd"] - 0.3}
vup_n up_n 0 {here["vdd"]}
vdn_p dn_p 0 {here["vdd"] - 0.3}
vdn_n dn_n 0 {here["vdd"]}
xcpump vdda 0 up_p up_n dn_p dn_n {bits} {fl} {pre} iref_cp line_p line_n cpump
vline_p line_p 0 0.95
vline_n line_n 0 0.85
.control
op
print vline_n#branch
.endc
"""
    found = re.findall(r"^vline_n#branch = (\S+)", spice.run("preset", spice.deck("* pump preset", body)), re.M)
    if len(found) != 1:
        raise spice.SimulationError("preset: no line current printed")
    return 0.1 / abs(float(found[0]))


def line_currents(log):
    """Up and dn current at each line level from the operating points that the current deck prints."""
    found = {}
    pattern = r"^state (\w+) (\S+)\s+vline_p#branch = (\S+)\s+vline_n#branch = (\S+)"
    for state, level, line_p, line_n in re.findall(pattern, log, re.M):
        try:
            found[state, float(level)] = (float(line_p), float(line_n))
        except ValueError:
            raise MeasurementError(f"unreadable current at {state} {level}") from None
    levels = sorted({level for _, level in found})
    if not levels or any((state, level) not in found for state in ("off", "up", "dn") for level in levels):
        raise MeasurementError(f"{len(found)} operating points, not three for each line level")
    currents = {}
    for level in levels:
        off_p, off_n = found["off", level]
        currents[level] = (off_n - found["up", level][1], off_p - found["dn", level][0])
    return currents


def clear(here):
    """Node sets for the detector with both flip-flops clear, so that no pulse starts the run."""
    high, low = here["vdd"], here["vdd"] - 0.25
    levels = {"q_p": low, "q_n": high, "master_p": high, "master_n": low}
    sets = [f"v(xpfd.xff_{side}.{node})={level}" for side in ("ref", "div") for node, level in levels.items()]
    return " ".join(sets + [f"v(xpfd.reset_p)={low}", f"v(xpfd.reset_n)={high}"])


def lock(here, side, offset, cycles, name):
    """Detector, pump and filter in lock near one end of the control range, offset as the divider's delay."""
    bits, fl, pre = logic()
    high, low = 0.9 + side * CONTROL_SPAN / 2, 0.9 - side * CONTROL_SPAN / 2
    body = references(here) + clocks(here, offset) + f"""
* blocks
xrefrx vdda 0 refclk iref_rx ref_p ref_n refrx
xpfd vdda 0 ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n pfd
xcpump vdda 0 up_p up_n dn_p dn_n {bits} {fl} {pre} iref_cp pump_out_p pump_out_n cpump
vprobe_p pump_out_p pump_p 0
vprobe_n pump_out_n pump_n 0
xlpf vdda 0 {fl} ctrl_p ctrl_n pump_p pump_n lpf
""" + control_load() + f"""
* C1 charged to the end of the range, and both flip-flops starting clear
.ic v(xlpf.c1_p)={high} v(xlpf.c1_n)={low}
.nodeset {clear(here)}
.control
tran {STEP} {2e-9 + cycles * PERIOD}
wrdata {name}.txt v(ctrl_p) v(ctrl_n) v(up_p)-v(up_n) v(dn_p)-v(dn_n) i(vprobe_p)+i(vprobe_n)
.endc
"""
    spice.run(name, spice.deck(f"* pump in lock {name}", body))
    return spice.table(here["folder"] / f"{name}.txt", 5)


def main():
    here = spice.corner()

    gains = {side: (KVCO_PLANNED, KCM_PLANNED) for side in (1, -1)}
    if listed("vco") and listed("coil"):
        for side in gains:
            kvco, kcommon, centre = oscillator_gain(here, side)
            gains[side] = (kvco, kcommon)
            print(f"oscillator at end {side:+d}: {centre / 1e6:.1f} MHz, Kvco {kvco / 1e6:.1f} MHz/V, "
                  f"common-mode gain {kcommon / 1e6:.1f} MHz/V", file=sys.stderr)
    else:
        print("vco and coil are not listed: planned gains 105 MHz/V and 50 MHz/V common mode are used",
              file=sys.stderr)

    currents = pump_current(here)
    up, down = currents[0.9]
    icp = (up + down) / 2
    spread = max(abs(value / reference - 1) for pair in currents.values() for value, reference in zip(pair, (up, down)))

    lowest = sum(pump_current(here, 0, levels=(0.9,))[0.9]) / 2
    highest = sum(pump_current(here, 7, levels=(0.9,))[0.9]) / 2
    fast = sum(pump_current(here, 4, 1, levels=(0.9,))[0.9]) / 2
    print(f"scale codes 0 to 7: {lowest * 1e6:.1f} to {highest * 1e6:.1f} uA, fast-lock {fast * 1e6:.1f} uA, "
          f"preset {preset_resistance(here):.0f} ohm between the lines", file=sys.stderr)

    spurs, commons, resets, feedback = [], [], [], []
    for side in (1, -1):
        pilots = []
        for number, offset in enumerate((0.0, 40e-12)):
            name = f"pilot_{side:+d}_{number}"
            time, ctrl_p, ctrl_n, *_ = lock(here, side, offset, PILOT_CYCLES, name)
            pilots.append((offset, slope(time, ctrl_p - ctrl_n, TONE_CYCLES)))
        offset = zero_crossing(*pilots)

        name = f"lock_{side:+d}"
        time, ctrl_p, ctrl_n, up_wave, down_wave, line_current = lock(here, side, offset, MEASURE_CYCLES, name)
        window = time >= time[-1] - TONE_CYCLES * PERIOD
        differential = abs(tone(time, ctrl_p - ctrl_n, REFERENCE_HZ, TONE_CYCLES))
        common = abs(tone(time, (ctrl_p + ctrl_n) / 2, REFERENCE_HZ, TONE_CYCLES))
        kvco, kcommon = gains[side]
        spurs.append(spur_dbc(differential, common, kvco, kcommon))
        commons.append(common)
        resets.append(minimum_pulse(pulses(time[window], up_wave[window]), pulses(time[window], down_wave[window])))
        feedback.append(float(numpy.median(line_current[window])))
        print(f"end {side:+d}: offset {offset * 1e12:.1f} ps, ctrl {ctrl_p[-1]:.3f} / {ctrl_n[-1]:.3f} V, "
              f"ripple {differential * 1e6:.1f} uV differential, {common * 1e6:.1f} uV common, "
              f"spur {spurs[-1]:.1f} dBc", file=sys.stderr)

    print(f"ref_spur_dbc = {worst(spurs):.2f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"icp_mismatch_pct = {(up - down) / icp * 100:.2f}")
    print(f"icp_range_pct = {spread * 100:.2f}")
    print(f"icp_step_pct = {(highest / lowest - 1) / 7 * 100 * lowest / icp:.2f}")
    print(f"icp_fast_ratio = {fast / icp:.3f}")
    print(f"reset_ps = {max(resets) * 1e12:.1f}")
    print(f"cm_ripple_mv = {max(commons) * 1e3:.3f}")
    print(f"cm_current_ua = {max(feedback) * 1e6:.1f}")


if __name__ == "__main__":
    main()
