import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump  # noqa: E402
import spice  # noqa: E402
from pump import MeasurementError  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "cpump.sp"
PERIOD = pump.PERIOD
# Largest time step of the detector's minimum-pulse run. At tt the pulse was 164.1 ps at 5 ps,
# 163.9 at 10 and 163.2 at 20, for 83, 39 and 22 s of CPU.
DETECTOR_STEP = 10e-12
# the drawn pump's row takes the ripple through these oscillator gains
KVCO = 150e6
KCOMMON = 10e6
# the oscillator's control port, each line, as measured at the vco bench at tt
CONTROL_PORT = 2.9e-12
EDGE = 40e-12
FIRST_EDGE = pump.START + 0.1e-9
DETECTOR_CYCLES = 3
PILOT_CYCLES = 12
MEASURE_CYCLES = pump.MEASURE_CYCLES
# The lock runs stop here, and run again for MEASURE_CYCLES when they have not settled or are not
# in lock by then. From a 64-cycle run at tt cut at 32 cycles, the spur moved by 0.003 dB at either
# end (-76.425 against -76.428 dBc), and the common mode drifted 0.63 mV over the tone window.
LOCK_CYCLES = 32
TONE_CYCLES = pump.TONE_CYCLES
PILOTS = (0.0, 40e-12)
CENTRE_CODE = pump.CENTRE_CODE


def require(*cells):
    """Fail unless the netlist or a file that the header includes defines every cell."""
    here = spice.corner()
    header = here["header"].read_text()
    texts = [here["netlist"].read_text(), header]
    texts += [Path(path).read_text() for path in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', header) if Path(path).is_file()]
    missing = [cell for cell in cells if not any(re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text) for text in texts)]
    if missing:
        raise spice.SimulationError(f"no subcircuit {', '.join(missing)} in the netlist or the header's files")


def pulse_pair(width, lead):
    """Start and width of the up and down pulses, as (up_start, up_width, down_start, down_width) from the first edge.

    Both pulses end together, as the detector's reset ends them, so the leading one is wider by lead.
    A positive lead has up ahead of down."""
    if not (math.isfinite(width) and math.isfinite(lead)) or width <= EDGE:
        raise MeasurementError(f"no pulse of {width} s can be drawn with {EDGE} s edges")
    if lead >= 0:
        return 0.0, width + lead, lead, width
    return -lead, width, 0.0, width - lead


def end_spur(time, ctrl_p, ctrl_n, cycles=TONE_CYCLES):
    """Spur from the 125 MHz ripple of the two lines through the row's differential and common-mode gains."""
    ctrl_p, ctrl_n = numpy.asarray(ctrl_p, dtype=float), numpy.asarray(ctrl_n, dtype=float)
    if ctrl_p.shape != ctrl_n.shape:
        raise MeasurementError("the two lines differ in length")
    differential = abs(pump.tone(time, ctrl_p - ctrl_n, pump.REFERENCE_HZ, cycles))
    common = abs(pump.tone(time, (ctrl_p + ctrl_n) / 2, pump.REFERENCE_HZ, cycles))
    return pump.spur_dbc(differential, common, KVCO, KCOMMON), differential, common


def supplies(here):
    """The pump bench's supplies, enable, bandgap and bias, with the receiver's reference output to vdda."""
    return pump.references(here).replace(" iref_rx ", " vdda ")


def pump_and_filter(here):
    bits, fl, pre = pump.logic()
    return f"""
* pump, drawn filter and the oscillator's control port
xcpump vdda 0 up_p up_n dn_p dn_n {bits} {fl} {pre} iref_cp pump_out_p pump_out_n cpump
vprobe_p pump_out_p pump_p 0
vprobe_n pump_out_n pump_n 0
xlpf vdda 0 {fl} ctrl_p ctrl_n pump_p pump_n lpf
xcontrol_p ctrl_p 0 cparasitic c={CONTROL_PORT:.4g}
xcontrol_n ctrl_n 0 cparasitic c={CONTROL_PORT:.4g}
"""


def cml_pulses(here, width, lead):
    """up and dn at CML levels through 50 ohm, with 40 ps edges, every reference cycle."""
    vdd = here["vdd"]
    up_start, up_width, down_start, down_width = pulse_pair(width, lead)
    lines = ["* up and dn through 50 ohm"]
    for name, start, span in (("up", up_start, up_width), ("dn", down_start, down_width)):
        at, flat = FIRST_EDGE + start, span - EDGE
        lines += [f"v{name}_p {name}_source_p 0 pulse({vdd - 0.3} {vdd} {at:.6g} {EDGE:g} {EDGE:g} {flat:.6g} {PERIOD:g})",
                  f"v{name}_n {name}_source_n 0 pulse({vdd} {vdd - 0.3} {at:.6g} {EDGE:g} {EDGE:g} {flat:.6g} {PERIOD:g})",
                  f"r{name}_p {name}_source_p {name}_p 50", f"r{name}_n {name}_source_n {name}_n 50"]
    return "\n".join(lines) + "\n"


def detector_pulse(here):
    """The detector's minimum pulse at this corner: ref and div rise together, and the detector drives the pump."""
    vdd = here["vdd"]
    high = PERIOD / 2 - EDGE
    body = supplies(here) + pump.clear(here) + f"""
* ref and div at CML levels through 50 ohm, rising together
vref_p ref_source_p 0 pulse({vdd - 0.3} {vdd} {FIRST_EDGE} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})
vref_n ref_source_n 0 pulse({vdd} {vdd - 0.3} {FIRST_EDGE} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})
vdiv_p div_source_p 0 pulse({vdd - 0.3} {vdd} {FIRST_EDGE} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})
vdiv_n div_source_n 0 pulse({vdd} {vdd - 0.3} {FIRST_EDGE} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})
rref_p ref_source_p ref_p 50
rref_n ref_source_n ref_n 50
rdiv_p div_source_p div_p 50
rdiv_n div_source_n div_n 50
xpfd vdda_pfd 0 ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n pfd
""" + pump_and_filter(here) + f"""
* lines held at the centre, so that only the detector and the pump's inputs move
vline_p ctrl_p 0 0.9
vline_n ctrl_n 0 0.9
.ic v(xlpf.c1_p)=0.9 v(xlpf.c1_n)=0.9
.control
tran {DETECTOR_STEP} {FIRST_EDGE + DETECTOR_CYCLES * PERIOD}
wrdata detector.txt v(up_p)-v(up_n) v(dn_p)-v(dn_n)
.endc
"""
    spice.run("detector", spice.deck("* detector minimum pulse into the pump", body))
    time, up_wave, down_wave = spice.table(here["folder"] / "detector.txt", 2)
    last = time >= FIRST_EDGE + (DETECTOR_CYCLES - 1) * PERIOD - 0.5e-9
    return pump.minimum_pulse(pump.pulses(time[last], up_wave[last]), pump.pulses(time[last], down_wave[last]))


OPERATING_POINT = ".control\nop\nprint all\n.endc\n"


def schematic_deck(title, body):
    """A deck of the body with the pump's schematic in place of the netlist under test."""
    here = spice.corner()
    lines = [title, f'.include "{here["header"]}"', f'.include "{SCHEMATIC}"', body.strip(), OPERATING_POINT, ".end", ""]
    return "\n".join(lines)


def known_nodes(voltages):
    """Node sets for the nodes of a schematic operating point that the netlist under test also has."""
    names = set(re.findall(r"[a-z_][a-z0-9_]*", spice.corner()["netlist"].read_text().lower()))
    kept = {node: value for node, value in voltages.items()
            if "#" not in node and node not in ("vdda", "vddl", "0", "hold_p", "hold_n")
            and (not node.startswith("xcpump.") or node.split(".", 1)[1] in names)}
    if not kept:
        raise MeasurementError("the schematic's operating point shares no node with the netlist")
    return " ".join(f"v({node})={value:.6g}" for node, value in sorted(kept.items()))


def seed(here, high, low, name):
    """Node sets from the operating point with up and dn held off and the lines held at their start."""
    body = supplies(here) + pump.held_switches(here["vdd"]) + "\n" + pump_and_filter(here) + f"""
* lines held at the start
vhold_p hold_p 0 {high}
vhold_n hold_n 0 {low}
rhold_p hold_p ctrl_p 1
rhold_n hold_n ctrl_n 1
"""
    # ngspice finds no operating point of the extracted pump at ff_cold from its own start, and the
    # failed attempt cost about 370 s of CPU there, so at every corner the schematic pump's operating
    # point, whose nets carry the same names, is the node set of the netlist's
    guess = pump.node_voltages(spice.run(f"{name}_seed_schematic", schematic_deck("* pump alone seed, schematic", body)))
    log = spice.run(f"{name}_seed_guided", spice.deck("* pump alone seed from the schematic's",
                                                      body + f".nodeset {known_nodes(guess)}\n" + OPERATING_POINT))
    voltages = pump.node_voltages(log)
    skip = ("vdda", "vddl", "0", "hold_p", "hold_n")
    return " ".join(f"v({node})={value:.6g}" for node, value in sorted(voltages.items())
                    if node not in skip and "#" not in node and not node.startswith(("up_", "dn_")))


def lock(here, side, width, lead, cycles, name):
    """The pump alone near one end of the control range, driven by the pulse pair of the given lead."""
    high, low = 0.9 + side * pump.CONTROL_SPAN / 2, 0.9 - side * pump.CONTROL_SPAN / 2
    start = supplies(here) + cml_pulses(here, width, lead) + pump_and_filter(here) + f"""
* C1 charged to the end of the range, everything else from the seed
.ic v(xlpf.c1_p)={high} v(xlpf.c1_n)={low}
.nodeset {seed(here, high, low, name)}
"""

    def text(step):
        return spice.deck(f"* pump alone {name}", start + f"""
.control
tran {step} {FIRST_EDGE - 0.1e-9 + cycles * PERIOD}
wrdata {name}.txt v(ctrl_p) v(ctrl_n) v(up_p)-v(up_n) v(dn_p)-v(dn_n) i(vprobe_p) i(vprobe_n)
.endc
""")

    pump.run_stepped(name, text)
    columns = spice.table(here["folder"] / f"{name}.txt", 6)
    pump.check_start(columns, high, low, name)
    return columns


def currents(here):
    """Up and down current at the centre code with both lines at 0.9 V, from operating points."""
    vdd = here["vdd"]
    bits, fl, pre = pump.logic()
    lines = [".control"]
    for state, up, down in (("off", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
        lines += [f"alter vup_p dc={vdd if up else vdd - 0.3}", f"alter vup_n dc={vdd - 0.3 if up else vdd}",
                  f"alter vdn_p dc={vdd if down else vdd - 0.3}", f"alter vdn_n dc={vdd - 0.3 if down else vdd}",
                  "op", f"echo \"state {state} {CENTRE_CODE} 0 0.9\"", "print vline_p#branch vline_n#branch"]
    body = supplies(here) + pump.held_switches(vdd) + f"""
xcpump vdda 0 up_p up_n dn_p dn_n {bits} {fl} {pre} iref_cp line_p line_n cpump
vline_p line_p 0 0.9
vline_n line_n 0 0.9
""" + "\n".join(lines + [".endc"])
    found = pump.line_currents(spice.run("currents", spice.deck("* pump alone currents", body)))
    return found[CENTRE_CODE, 0, 0.9]


def main():
    here = spice.corner()
    require("bandgap", "bias", "pfd", "cpump", "lpf")

    with ThreadPoolExecutor(max_workers=spice.workers(2 * len(PILOTS))) as pool:
        currents_job = pool.submit(currents, here)
        width = detector_pulse(here)
        print(f"detector minimum pulse into the pump: {width * 1e12:.1f} ps", file=sys.stderr)

        pilot_jobs = {(side, lead): pool.submit(lock, here, side, width, lead, PILOT_CYCLES, f"pilot_{side:+d}_{number}")
                      for side in (1, -1) for number, lead in enumerate(PILOTS)}
        leads = {}
        for side in (1, -1):
            points = []
            for lead in PILOTS:
                time, *_, current_p, current_n = pilot_jobs[side, lead].result()
                points.append((lead, pump.charge_per_cycle(time, current_p - current_n, TONE_CYCLES)))
            leads[side] = pump.zero_crossing(*points)
        up, down = currents_job.result()

        def lock_run(side, cycles, name):
            return lock(here, side, width, leads[side], cycles, name)

        lock_jobs = {side: pool.submit(pump.sample_lock, partial(lock_run, side), (up + down) / 2, f"lock_{side:+d}",
                                       LOCK_CYCLES, MEASURE_CYCLES) for side in (1, -1)}
        locks = {side: job.result() for side, job in lock_jobs.items()}

    icp = (up + down) / 2
    spurs, differentials, commons = [], [], []
    for side in (1, -1):
        time, ctrl_p, ctrl_n, up_wave, down_wave, current_p, current_n = locks[side]
        drift, steady = pump.settled(time, (ctrl_p + ctrl_n) / 2, TONE_CYCLES)
        if not steady:
            raise MeasurementError(f"end {side:+d}: the common mode moved {drift * 1e3:.2f} mV over the tone window")
        residual = pump.charge_per_cycle(time, current_p - current_n, TONE_CYCLES) / icp
        if abs(residual) > pump.LOCK_ERROR:
            raise MeasurementError(f"end {side:+d}: net charge a cycle is {residual * 1e12:+.1f} ps of Icp, so the run is not in lock")
        spur, differential, common = end_spur(time, ctrl_p, ctrl_n)
        spurs.append(spur)
        differentials.append(differential)
        commons.append(common)
        print(f"end {side:+d}: lead {leads[side] * 1e12:+.1f} ps, ctrl {ctrl_p[-1]:.3f} / {ctrl_n[-1]:.3f} V, common mode moved "
              f"{drift * 1e3:.2f} mV, net charge {residual * 1e12:+.2f} ps of Icp, ripple {differential * 1e6:.1f} uV "
              f"differential and {common * 1e6:.1f} uV common, spur {spur:.1f} dBc", file=sys.stderr)

    print(f"ref_spur_dbc = {pump.worst(spurs):.2f}")
    print(f"reset_ps = {width * 1e12:.1f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"icp_mismatch_pct = {(up - down) / icp * 100:.2f}")
    print(f"pulse_charge_fc = {icp * width * 1e15:.2f}")
    print(f"lock_lead_high_ps = {leads[1] * 1e12:.2f}")
    print(f"lock_lead_low_ps = {leads[-1] * 1e12:.2f}")
    print(f"ripple_differential_uv = {max(differentials) * 1e6:.2f}")
    print(f"ripple_common_uv = {max(commons) * 1e6:.2f}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, MeasurementError) as failure:
        print(f"pump_alone bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
