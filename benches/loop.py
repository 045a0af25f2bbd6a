import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODULATOR = ROOT / "build/rtl/loop_cosim.vvp"

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
NINT = 24
NFRAC = 1677722
RATIO = NINT + NFRAC / 2**24
STEP = 300e-12
COMMON = 0.9
ICP_CODE = 4
SETTLE = 3.3e-6
TEN_CYCLES = 10
COMPARED_FROM = 1
LOCKED_STEP = 150e-12
CONTROLS = (-0.2, 0.0, 0.2)
BANDS = (0, 1, 2, 3)
PUMP_OFFSET = 200e-12
PUMP_CYCLES = 6
FILTER_FREQUENCIES = numpy.logspace(4, 8, 33)


def log(text):
    print(text, file=sys.stderr, flush=True)


def control_ic(control, nodes=("pump", "ctrl")):
    """Initial conditions that put ctrl_p - ctrl_n at control about the common mode on both filter pairs."""
    values = []
    for node in nodes:
        values.append(f"v({node}_p)={COMMON + control / 2:.5f}")
        values.append(f"v({node}_n)={COMMON - control / 2:.5f}")
    return ".ic " + " ".join(values)


def detector_nodeset():
    """Both detector flip-flops guessed in their reset state for the operating point.

    A holding latch also balances with both outputs equal; forcing the state with .ic
    instead stopped the solver at the first time point.
    """
    high = spice.corner()["vdd"]
    low = high - 0.3
    nodes = [f"v(xpfd.q_{side}_p)={low:.3f} v(xpfd.q_{side}_n)={high:.3f}" for side in ("ref", "div")]
    return ".nodeset " + " ".join(nodes)


def reference_source(delay):
    """Reference clock from a 50 ohm source with 40 ps edges, through two kit inverters on vddl."""
    high = PERIOD / 2 - 40e-12
    return f"""
* reference, 50 ohm source and kit inverters
vreference source 0 pulse(0 {{vddl}} {delay:.6e} 40p 40p {high:.6e} {PERIOD:.6e})
rreference source drive 50
xreference_first drive_bar drive vddl 0 sg13g2_inv_1
xreference_second refclk drive_bar vddl 0 sg13g2_inv_1
xwire_refclk refclk 0 cparasitic c=20f
"""


def logic_levels(levels):
    """Constant logic inputs, each from a kit inverter on vddl."""
    lines = ["* static logic inputs from kit inverters"]
    for name, value in levels.items():
        source = "0" if value else "vddl"
        lines.append(f"x{name}_tie {name} {source} vddl 0 sg13g2_inv_1")
    return "\n".join(lines)


def presets(band):
    icp = ICP_CODE
    return {"en": 1, "band0": band & 1, "band1": band >> 1 & 1,
            "icp0": icp & 1, "icp1": icp >> 1 & 1, "icp2": icp >> 2 & 1, "icp3": icp >> 3 & 1, "fl": 0, "pre": 0}


def top_body():
    """Instance and wire-load lines of the analog top, flattened so that its nets are the deck's."""
    text = (ROOT / "circuits/invar_spur.sp").read_text()
    body = text[text.index("\n", text.index(".subckt invar_spur")) + 1 : text.index(".ends invar_spur")]
    return body.replace(" vssa ", " 0 ").replace(" vssa\n", " 0\n")


def replace_instances(body, removed, added):
    """The top's body without the named instances and the wire loads left on nets they alone used, with the given lines appended."""
    kept = [line for line in body.splitlines() if not line.split() or line.split()[0] not in removed]
    nets = set()
    for line in kept + added:
        words = line.split()
        if words and words[0].startswith("x") and not words[0].startswith("xwire_"):
            nets.update(words[1:])
    kept = [line for line in kept if not line.startswith("xwire_") or line.split()[1] in nets]
    return "\n".join(kept + added)


def reference_loads(names):
    """Diodes like those at the blocks' inputs for bias outputs that a deck leaves unused."""
    lines = ["* unused reference currents into diodes like those of the blocks they feed"]
    for name in names:
        lines.append(f"xdiode_{name} iref_{name} iref_{name} 0 0 sg13_lv_nmos w=2u l=1u m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u")
    return "\n".join(lines)


def supplies():
    return "vdda vdda 0 {vdd}\nvddl vddl 0 {vddl}\n"


def regulator_preset():
    """The regulator output preset to 1.4 V for the operating point.

    With the oscillator's varactor bias hung from vreg, the operating point of the
    regulator and oscillator together finds no solution from the default start.
    """
    return ".ic v(vreg)=1.4"


def modulator_vvp():
    if not MODULATOR.exists():
        raise spice.SimulationError(f"{MODULATOR.relative_to(ROOT)} is missing; run make rtl")
    return MODULATOR


def modulator_cosim():
    """The RTL modulator through d_cosim, clocked by clk_div and driving p through kit buffers."""
    modulator_vvp()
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
+ sim_args=["{MODULATOR}" "+nint={NINT}" "+nfrac={NFRAC}"]
* Outputs still undefined at the operating point are driven low, because p at
* mid-rail through the buffers leaves the divider without an operating point.
aoutput [p3_d p2_d p1_d p0_d] [p3_level p2_level p1_level p0_level] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vddl}} out_undef=0 input_load=1e-15 t_rise=50e-12 t_fall=50e-12
xbuffer_p0 p0 p0_level vddl 0 sg13g2_buf_1
xbuffer_p1 p1 p1_level vddl 0 sg13g2_buf_1
xbuffer_p2 p2 p2_level vddl 0 sg13g2_buf_1
xbuffer_p3 p3 p3_level vddl 0 sg13g2_buf_1
"""


def oscillator_deck(name, band, control, stop):
    """The IP's oscillator, regulator, divider and buffer at fixed control and ratio 24, loop blocks left out."""
    levels = {**presets(band), "p0": 0, "p1": 0, "p2": 0, "p3": 1}
    body = replace_instances(top_body(), {"xrefrx", "xpfd", "xcpump", "xlpf"}, [
        reference_loads(("rx", "pfd", "cp")),
        f"vctrl_p ctrl_p 0 {COMMON + control / 2:.5f}",
        f"vctrl_n ctrl_n 0 {COMMON - control / 2:.5f}",
    ])
    return f"""
.include "{STANDARD_CELLS}"
.include "{ROOT / 'circuits/mmd.sp'}"
.options method=trap
{supplies()}
{logic_levels(levels)}
{body}
rload out_p out_n 100
{regulator_preset()}
.control
set num_threads=1
tran 6.7p {stop:.4e} 0 6.7p
wrdata {name}.txt v(tank_p)-v(tank_n)
.endc
"""


def pump_deck():
    """Pump at its preset code with the lines held at the common mode, up alone then down alone."""
    levels = {"en": 1, "icp0": ICP_CODE & 1, "icp1": ICP_CODE >> 1 & 1, "icp2": ICP_CODE >> 2 & 1, "icp3": ICP_CODE >> 3 & 1, "fl": 0, "pre": 0}
    high = spice.corner()["vdd"]
    low = high - 0.3
    return f"""
.include "{STANDARD_CELLS}"
.options method=trap
{supplies()}
{logic_levels(levels)}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xcpump vdda 0 up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp pump_p pump_n cpump
{reference_loads(("vco", "buf", "div", "c2c", "rx", "pfd"))}
vpump_p pump_p 0 {COMMON}
vpump_n pump_n 0 {COMMON}
vup_p up_p 0 {high}
vup_n up_n 0 {low}
vdn_p dn_p 0 {low}
vdn_n dn_n 0 {high}
.control
set num_threads=1
op
let up = -i(vpump_n) + i(vpump_p)
echo "pump_up_a = $&up"
alter vup_p dc = {low}
alter vup_n dc = {high}
alter vdn_p dc = {high}
alter vdn_n dc = {low}
op
let down = -i(vpump_p) + i(vpump_n)
echo "pump_down_a = $&down"
.endc
"""


def pump_gain_deck(name, offset):
    """Receiver, detector and pump with the lines held at the common mode, the divider edge offset from the reference.

    offset is the divider edge's lag behind the reference edge at the detector, the reference path delay included.
    """
    here = spice.corner()
    high, low = here["vdd"], here["vdd"] - 0.3
    start = 4e-9
    edge = PERIOD / 2 - 40e-12
    levels = {"en": 1, "icp0": ICP_CODE & 1, "icp1": ICP_CODE >> 1 & 1, "icp2": ICP_CODE >> 2 & 1, "icp3": ICP_CODE >> 3 & 1, "fl": 0, "pre": 0}
    stop = start + PUMP_CYCLES * PERIOD
    return f"""
.include "{STANDARD_CELLS}"
.options method=trap reltol=1e-4
{supplies()}
{logic_levels(levels)}
{reference_source(start)}
* divider output at CML levels through 200 ohm, the edge moved by the offset
vdiv_p div_source_p 0 pulse({low} {high} {start + offset:.6e} 40p 40p {edge:.6e} {PERIOD:.6e})
vdiv_n div_source_n 0 pulse({high} {low} {start + offset:.6e} 40p 40p {edge:.6e} {PERIOD:.6e})
rdiv_p div_source_p div_p 200
rdiv_n div_source_n div_n 200
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
{reference_loads(("vco", "buf", "div", "c2c"))}
xrefrx vdda 0 refclk iref_rx ref_p ref_n refrx
xpfd vdda 0 ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n pfd
xcpump vdda 0 up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp pump_p pump_n cpump
vpump_p pump_p 0 {COMMON}
vpump_n pump_n 0 {COMMON}
{detector_nodeset()}
.control
set num_threads=1
tran 10p {stop:.4e} 0 20p
let drawn = i(vpump_p) - i(vpump_n)
wrdata {name}.txt drawn
.endc
"""


def pump_charge(path, cycles=PUMP_CYCLES, settled=2):
    """Mean differential charge a reference cycle over the cycles after the first ones, positive for up."""
    moment, drawn = spice.table(path, 1)
    start = 4e-9 + settled * PERIOD - PERIOD / 4
    stop = start + (cycles - settled) * PERIOD
    if moment[-1] < stop:
        raise spice.SimulationError(f"{Path(path).name}: run ends before the last counted cycle")
    inside = (moment >= start) & (moment <= stop)
    return float(numpy.trapezoid(drawn[inside], moment[inside]) / (cycles - settled))


def pump_gain(path_delay):
    """Charge a cycle per second of timing error, from the receiver, detector and pump at a lead and a lag."""
    folder = spice.corner()["folder"]
    jobs = [("pump_lead", spice.deck("pump lead", pump_gain_deck("pump_lead", path_delay + PUMP_OFFSET))),
            ("pump_lag", spice.deck("pump lag", pump_gain_deck("pump_lag", path_delay - PUMP_OFFSET)))]
    run_two(jobs)
    lead, lag = pump_charge(folder / "pump_lead.txt"), pump_charge(folder / "pump_lag.txt")
    gain = (lead - lag) / (2 * PUMP_OFFSET)
    if not gain > 0:
        raise spice.SimulationError(f"pump charge does not rise with the reference lead ({lead:.3e} C, {lag:.3e} C)")
    log(f"pump: {lead * 1e15:.1f} fC a cycle at {PUMP_OFFSET * 1e12:.0f} ps lead, {lag * 1e15:.1f} fC at the lag, "
        f"{gain * 1e6:.0f} uA effective")
    return gain


def filter_deck():
    """Filter alone, a floating AC current into its pump pair, both pairs read differentially."""
    return f"""
.options method=trap
{supplies()}
xfast fl 0 vddl 0 sg13g2_inv_1
xlpf vdda 0 fl ctrl_p ctrl_n pump_p pump_n lpf
iinject pump_n pump_p dc 0 ac 1
rhold_p pump_p common 1e9
rhold_n pump_n common 1e9
vcommon common 0 {COMMON}
.include "{STANDARD_CELLS}"
.control
set num_threads=1
ac dec 8 1e4 1e8
wrdata filter.txt v(pump_p)-v(pump_n) v(ctrl_p)-v(ctrl_n)
.endc
"""


def fit_filter(path):
    """Half-circuit filter values fitted to the measured differential impedances.

    A floating unit current drives the drawn network, whose half circuit sees half the
    differential voltage per ampere; the fit must match within 2 % everywhere.
    """
    from scipy.optimize import least_squares

    from model.filter import Filter

    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] < 6:
        raise spice.SimulationError(f"{Path(path).name}: {data.shape[1]} columns, expected 6")
    frequency = data[:, 0]
    pump = (data[:, 1] + 1j * data[:, 2]) / 2
    oscillator = (data[:, 4] + 1j * data[:, 5]) / 2
    s = 2j * math.pi * frequency
    start = numpy.log([178e-12, 4.47e3, 5.1e-12, 3.3e3, 5e-12])

    def impedances(values):
        network = Filter(*numpy.exp(values))
        zero = 1 / (network.r1 + 1 / (s * network.c1))
        pole = 1 / (network.r3 + 1 / (s * network.c3))
        node = 1 / (s * network.c2 + zero + pole)
        return network, node, node / (1 + s * network.r3 * network.c3)

    def residual(values):
        _, node, far = impedances(values)
        return numpy.concatenate([numpy.log(node / pump).view(float), numpy.log(far / oscillator).view(float)])

    fit = least_squares(residual, start, x_scale=1.0)
    network, node, far = impedances(fit.x)
    worst = max(numpy.max(numpy.abs(node / pump - 1)), numpy.max(numpy.abs(far / oscillator - 1)))
    if worst > 0.02:
        raise spice.SimulationError(f"filter fit misses the measured impedance by {100 * worst:.1f} %")
    return network


def oscillator_frequency(path, start):
    """Oscillator frequency after start-up, from the rising zero crossings of the tank."""
    moment, tank = spice.table(path, 1)
    edges = waveform.crossings(moment, tank, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 10:
        raise spice.SimulationError(f"{Path(path).name}: the oscillator gave {edges.size} edges after start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_two(jobs):
    """Run decks two at a time, each ngspice on one thread."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: spice.run(*job), jobs))


def fit_oscillator():
    """Band for the channel and its tuning table, from the transistor oscillator at the corner."""
    target = RATIO * REFERENCE
    stop, start = 14e-9, 6e-9
    folder = spice.corner()["folder"]

    jobs = [(f"band{band}", spice.deck(f"oscillator band {band}", oscillator_deck(f"band{band}", band, 0.0, stop))) for band in BANDS]
    run_two(jobs)
    centres = [oscillator_frequency(folder / f"band{band}.txt", start) for band in BANDS]
    band = int(numpy.argmin([abs(centre - target) for centre in centres]))
    log("oscillator at zero control: " + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in zip(BANDS, centres)))

    others = [control for control in CONTROLS if control != 0.0]
    names = [f"tune{k}" for k in range(len(others))]
    jobs = [(name, spice.deck(f"oscillator tuning {control}", oscillator_deck(name, band, control, stop))) for name, control in zip(names, others)]
    run_two(jobs)
    measured = dict(zip(others, (oscillator_frequency(folder / f"{name}.txt", start) for name in names)))
    measured[0.0] = centres[band]
    frequencies = numpy.array([measured[control] for control in CONTROLS])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise spice.SimulationError("oscillator frequency does not rise with ctrl_p - ctrl_n")
    if not frequencies[0] < target < frequencies[-1]:
        raise spice.SimulationError(f"channel {target / 1e6:.1f} MHz lies outside band {band} between {CONTROLS[0]} and {CONTROLS[-1]} V")
    log(f"band {band} tuning: " + ", ".join(f"{c:+.2f} V {f / 1e6:.1f} MHz" for c, f in zip(CONTROLS, frequencies)))
    return band, numpy.array(CONTROLS), frequencies


def settling_deck(table, band, control, delay, stop, outputs, behavioural=(), largest=50e-12):
    """Transistor detector, pump, filter and references, with the fitted oscillator and divider.

    Blocks named in behavioural are swapped for their stand-ins of the same ports.
    """
    frequencies = " ".join(f"frequency{k}={f:.6e}" for k, f in enumerate(table[1]))
    controls = " ".join(f"control{k}={c:.4f}" for k, c in enumerate(table[0]))
    # cml2cmos is left out as well: its clock is made inside the stand-in, and its
    # input followers stopped the solver on edges of the stand-in's ideal driver.
    body = replace_instances(top_body(), {"xldo", "xcoil", "xvco", "xoutbuf", "xmmd", "xcml2cmos"}, [
        "* oscillator and divider, behavioural and fitted at the corner",
        f"xoscillator vdda 0 ctrl_p ctrl_n div_p div_n vco_divider_behavioural {controls} {frequencies}",
        '.model modulator d_cosim simulation="ivlng" delay=1e-12',
        f'+ sim_args=["{MODULATOR}" "+nint={NINT}" "+nfrac={NFRAC}"]',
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
{reference_source(delay)}
{logic_levels(presets(band))}
{chr(10).join(lines)}
{control_ic(control)}
{"" if "pfd" in behavioural else detector_nodeset()}
.control
set num_threads=1
tran 10p {stop:.4e} 0 {largest:.3e}
wrdata {outputs}.txt v(ref_p)-v(ref_n) v(div_p)-v(div_n) v(ctrl_p)-v(ctrl_n) v(pump_p)-v(pump_n) v(xoscillator.ratio)
.endc
"""


def transistor_deck(band, control, delay, stop, outputs):
    """The whole transistor IP with the modulator in d_cosim, the buffer into 100 ohm."""
    return f"""
.include "{STANDARD_CELLS}"
.include "{ROOT / 'circuits/mmd.sp'}"
.options method=trap
{supplies()}
{reference_source(delay)}
{logic_levels({k: v for k, v in presets(band).items()})}
{top_body()}
rload out_p out_n 100
{modulator_cosim()}
{control_ic(control)}
{regulator_preset()}
{detector_nodeset()}
.control
set num_threads=1
tran 6.7p {stop:.4e} 0 6.7p
wrdata {outputs}.txt v(ref_p)-v(ref_n) v(div_p)-v(div_n) v(ctrl_p)-v(ctrl_n) v(pump_p)-v(pump_n) v(tank_p)-v(tank_n)
.endc
"""


def reference_path_deck(behavioural=()):
    """Reference source, kit inverters and receiver into the detector, for the path delay."""
    refrx = "refrx_behavioural" if "refrx" in behavioural else "refrx"
    pfd = "pfd_behavioural" if "pfd" in behavioural else "pfd"
    return f"""
.include "{STANDARD_CELLS}"
.include "{BEHAVIOURAL / 'blocks.sp'}"
.options method=trap
{supplies()}
{reference_source(2e-9)}
xbandgap vdda 0 vddl vbg bandgap
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xrefrx vdda 0 refclk iref_rx ref_p ref_n {refrx}
xpfd vdda 0 ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n {pfd}
{reference_loads(("vco", "buf", "div", "c2c", "cp"))}
vdiv_p div_p 0 {{vdd - 0.3}}
vdiv_n div_n 0 {{vdd}}
{"" if "pfd" in behavioural else detector_nodeset()}
xwire_ref_p ref_p 0 cparasitic c=20f
xwire_ref_n ref_n 0 cparasitic c=20f
.control
set num_threads=1
tran 5p 6n 0 5p
wrdata reference.txt v(ref_p)-v(ref_n)
.endc
"""


def first_crossing(path, column, columns, after):
    data = spice.table(path, columns)
    edges = waveform.crossings(data[0], data[column], 0.0, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise spice.SimulationError(f"{Path(path).name}: no rising edge after {after * 1e9:.1f} ns")
    return float(edges[0])


def loop_errors(path, columns):
    """Reference edges, PFD timing errors and the differential control and pump voltages at the detector."""
    data = spice.table(path, columns)
    moment = data[0]
    reference = waveform.crossings(moment, data[1], 0.0, "rise")
    divider = waveform.crossings(moment, data[2], 0.0, "rise")
    if reference.size == 0:
        raise waveform.WaveformError("no reference edges")
    skip = int(numpy.count_nonzero(divider < reference[0] - PERIOD / 2))
    at, errors = waveform.timing_errors(reference, divider, skip)
    return {"time": moment, "control": data[3], "pump": data[4], "reference": at, "errors": errors,
            "divider": divider[skip : skip + at.size + 1], "extra": data[5] if len(data) > 5 else None}


def start_state(result, network, first=1):
    """Differential zero-node, pump and control voltages half a period before reference edge first, and the settled control.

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
    settled = float(numpy.mean(result["control"][moment > moment[-1] - 64 * PERIOD]))
    return float(zero), float(numpy.interp(start, moment, pump)), control, settled


def model_errors(errors, counts, state, table, pump_current, network):
    """The sampled model from the run's own start: same ratio sequence, filter state and first error.

    The oscillator is the straight line through the two tuning points around the settled control.
    """
    from model.loop import Loop, State, simulate

    zero, pump, control, settled = state
    controls, frequencies = table
    upper = int(numpy.clip(numpy.searchsorted(controls, settled), 1, controls.size - 1))
    gain = (frequencies[upper] - frequencies[upper - 1]) / (controls[upper] - controls[upper - 1])
    centre = frequencies[upper] - gain * controls[upper]
    counts = numpy.asarray(counts, dtype=float)
    sequence = numpy.concatenate([[NINT], counts, numpy.full(len(errors), counts[-1])])
    loop = Loop(reference=REFERENCE, pump_current=pump_current, vco_gain=gain, ratio=RATIO, filter=network, center=centre)
    response = simulate(loop, len(errors), ratios=sequence, initial=State(voltages=(zero, pump, control), phase=errors[0]))
    log(f"model: Icp {pump_current * 1e6:.0f} uA, Kvco {gain / 1e6:.1f} MHz/V, centre {centre / 1e6:.1f} MHz, "
        f"C1 {network.c1 * 1e12:.0f} pF, R1 {network.r1:.0f} ohm (half circuit)")
    return response.error


def timed(runs, name, simulated, action):
    started = time.monotonic()
    value = action()
    wall = time.monotonic() - started
    runs.append((name, simulated, wall))
    log(f"{name}: {simulated * 1e6:.3f} us simulated in {wall:.0f} s")
    return value


def record(runs, folder):
    lines = [f"{name} {simulated * 1e6:.4f} {wall:.1f}" for name, simulated, wall in runs]
    (folder / "durations.txt").write_text("run simulated_us wall_s\n" + "\n".join(lines) + "\n")


def reference_delay(runs, folder, behavioural=()):
    """Time from the start of the reference source's edge to the reference crossing at the detector."""
    timed(runs, "reference path", 6e-9, lambda: spice.run("reference", spice.deck("reference path", reference_path_deck(behavioural))))
    return first_crossing(folder / "reference.txt", 1, 1, 0.0) - 2e-9


def settling_delay(runs, folder, table, band, path_delay, behavioural=()):
    """Reference delay that puts its first edge the step ahead of the first divider edge of the settling run."""
    control = channel_control(table)
    probe = 12e-9
    timed(runs, "settling start", probe, lambda: spice.run_cosim("settling_start", spice.deck(
        "settling start", settling_deck(table, band, control, 1e-6, probe, "settling_start", behavioural))))
    return first_crossing(folder / "settling_start.txt", 2, 5, 2e-9) - STEP - path_delay


def settling_run(runs, folder, table, band, delay, behavioural=()):
    """The settling run from the preset control with the reference stepped ahead of the first divider edge."""
    control = channel_control(table)

    def settling(largest):
        return spice.run_cosim("settling", spice.deck(
            "settling run", settling_deck(table, band, control, delay, SETTLE, "settling", behavioural, largest)))

    # A step of 50 ps now and then leaves the solver without a next point on a
    # switching edge; the run is then repeated once with 20 ps steps.
    try:
        _, reversals = timed(runs, "settling run", SETTLE, lambda: settling(50e-12))
    except spice.SimulationError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
        log(f"settling run repeated with 20 ps steps after: {failure}")
        _, reversals = timed(runs, "settling run", SETTLE, lambda: settling(20e-12))
    log(f"settling run: {reversals} co-simulation time reversals")
    result = loop_errors(folder / "settling.txt", 5)
    return result, waveform.sampled_ratios(result["time"], result["extra"], result["divider"])


def channel_control(table, frequency=None):
    """Differential control for a frequency (the channel by default) on the straight line through the tuning table."""
    controls, frequencies = table
    slope, offset = numpy.polyfit(controls, frequencies, 1)
    return float(((RATIO * REFERENCE if frequency is None else frequency) - offset) / slope)


def two_run(runs, folder):
    """Settling run with the fitted oscillator and divider, and beside it ten cycles on transistors alone in lock."""
    modulator_vvp()
    band, controls, frequencies = timed(runs, "oscillator fit", 6 * 14e-9, fit_oscillator)
    table = (controls, frequencies)

    pump_log = timed(runs, "pump current", 0.0, lambda: spice.run("pump", spice.deck("pump current", pump_deck())))
    figures = spice.measures(pump_log)
    log(f"pump: up {figures['pump_up_a'] * 1e6:.0f} uA, down {figures['pump_down_a'] * 1e6:.0f} uA held on")
    timed(runs, "filter", 0.0, lambda: spice.run("filter", spice.deck("filter impedance", filter_deck())))
    network = fit_filter(folder / "filter.txt")
    path_delay = reference_delay(runs, folder)
    pump_current = timed(runs, "pump gain", 2 * (4e-9 + PUMP_CYCLES * PERIOD), lambda: pump_gain(path_delay))

    def settling():
        delay = settling_delay(runs, folder, table, band, path_delay)
        return settling_run(runs, folder, table, band, delay)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(settling)
        transistor = pool.submit(transistor_cycles, runs, folder, band, table, path_delay)
        result, counts = settled.result()
        cycles = transistor.result()

    state = start_state(result, network, COMPARED_FROM)
    modelled = model_errors(result["errors"][COMPARED_FROM:], counts[COMPARED_FROM:], state, table, pump_current, network)
    return result, counts, modelled, cycles


def behavioural_loop(runs, folder):
    """Every loop block behavioural at the nominal values, for loop development."""
    from model.filter import Filter

    modulator_vvp()
    controls = numpy.array(CONTROLS)
    table = (controls, 3.0e9 + 105e6 * controls)
    behavioural = ("refrx", "pfd", "cpump", "lpf")
    path_delay = reference_delay(runs, folder, behavioural)
    delay = settling_delay(runs, folder, table, 1, path_delay, behavioural)
    result, counts = settling_run(runs, folder, table, 1, delay, behavioural)
    network = Filter.from_drawn(89e-12, 8.94e3, 2.55e-12, 3.3e3, 2.5e-12, line=1e-12)
    state = start_state(result, network, COMPARED_FROM)
    return result, counts, model_errors(result["errors"][COMPARED_FROM:], counts[COMPARED_FROM:], state, table, 400e-6, network)


def transistor_cycles(runs, folder, band, table, path_delay):
    """Ten reference cycles of the transistor IP started in lock at the integer ratio, the reference leading a little.

    The modulator holds the integer ratio until its channel load is acknowledged, so
    the control is set for that ratio. A first run without the reference finds the
    first divider edge.
    """
    control = channel_control(table, NINT * REFERENCE)
    probe = 16e-9
    timed(runs, "transistor start", probe, lambda: spice.run_cosim(
        "transistor_start", spice.deck("transistor start", transistor_deck(band, control, 1e-6, probe, "transistor_start"))))
    first = first_crossing(folder / "transistor_start.txt", 2, 5, 2e-9)
    delay = first - LOCKED_STEP - path_delay
    stop = first + (TEN_CYCLES + 0.6) * PERIOD
    _, reversals = timed(runs, "transistor cycles", stop, lambda: spice.run_cosim(
        "transistor", spice.deck("transistor cycles", transistor_deck(band, control, delay, stop, "transistor"))))
    log(f"transistor cycles: {reversals} co-simulation time reversals")
    result = loop_errors(folder / "transistor.txt", 5)
    tank = waveform.crossings(result["time"], result["extra"], 0.0, "rise")
    return result, waveform.ratios(tank, result["divider"])


def correction_signs(result, threshold=30e-12):
    """Cycles whose pump-node step after the detector pulse has the wrong sign for the timing error."""
    wrong = 0
    for edge, error in zip(result["reference"], result["errors"]):
        if abs(error) < threshold:
            continue
        before = numpy.interp(edge - 0.5e-9, result["time"], result["pump"])
        after = numpy.interp(edge + abs(error) + 0.5e-9, result["time"], result["pump"])
        if (after - before) * error <= 0:
            wrong += 1
    return wrong


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--behavioural", action="store_true", help="every loop block behavioural, for loop development")
    arguments = parser.parse_args()

    folder = spice.corner()["folder"]
    runs = []
    started = time.monotonic()
    supported = True
    if arguments.behavioural:
        result, counts, modelled = behavioural_loop(runs, folder)
        source = "behavioural loop"
    else:
        result, counts, modelled, (cycles, cycle_counts) = two_run(runs, folder)
        source = "settling run"
        count_errors = int(numpy.count_nonzero(cycle_counts != counts[: cycle_counts.size]))
        wall = sum(wall for name, _, wall in runs if name == "transistor cycles")
        simulated = sum(simulated for name, simulated, _ in runs if name == "transistor cycles")
        log(f"transistor cycles: {wall / simulated * SETTLE / 60:.0f} minutes a {SETTLE * 1e6:.1f} us transistor run at this rate")
        sign_errors = correction_signs(cycles)
        log(f"transistor cycles: ratios {' '.join(map(str, cycle_counts))}, {count_errors} differ from the settling run")
        log(f"transistor cycles: timing error {' '.join(f'{e * 1e12:.0f}' for e in cycles['errors'])} ps, "
            f"{sign_errors} corrections of the wrong sign")
        print(f"transistor_count_errors = {count_errors}")
        print(f"transistor_sign_errors = {sign_errors}")
        supported = count_errors == 0 and sign_errors == 0
    errors = result["errors"]
    record(runs, folder)
    numpy.savez(folder / "lock.npz", time=result["time"], control=result["control"], reference=result["reference"],
                errors=errors, model=numpy.concatenate([errors[:COMPARED_FROM], modelled]), counts=counts, source=source)
    log(f"loop bench: {time.monotonic() - started:.0f} s wall in all")
    if not supported:
        log("the transistor cycles do not support the settling run, so no lock figure is given")
        sys.exit(1)
    compared = errors[COMPARED_FROM:]
    difference = waveform.averaged(compared) - waveform.averaged(modelled)
    log(f"model against the {source}: RMS difference {numpy.sqrt(numpy.mean(difference**2)) * 1e12:.1f} ps, "
        f"{100 * numpy.sqrt(numpy.mean(difference**2)) / STEP:.1f} % of the step")
    log(f"phase_error_ps and model_error_pct come from the {source}")
    print(f"phase_error_ps = {waveform.phase_error_ps(errors):.3f}")
    print(f"model_error_pct = {waveform.model_error_pct(compared, modelled):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.WaveformError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
