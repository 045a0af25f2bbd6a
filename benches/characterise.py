import concurrent.futures
import functools
import heapq
import itertools
import math
import os
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import operating  # noqa: E402
import spice  # noqa: E402
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
DIVIDER = ROOT / "circuits" / "mmd.sp"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
COMMON = 0.9
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
BANDS = (0, 1, 2, 3)
CODES = tuple(range(16))
CENTRE_CODE = 8
WORKERS = 2

# oscillator runs: the lines leave the preset common mode, wait for the varactor feeds, then
# the frequency window, then a small step for the port's charge
CONTROL_RAMP = (0.5e-9, 1.5e-9)
# The amplitude control still rings in the window: an 80 ns run of band 3 at +0.8 V, tt, reads
# 3268.2 MHz and 2.43 pF a line here, and 3273.7 MHz at 72 to 76 ns with 2.38 pF after a late step.
OSCILLATOR_START = 32e-9
OSCILLATOR_STEP_AT = 36.4e-9
OSCILLATOR_STOP = 40e-9
CONTROL_STEP = 0.04
COMMON_STEP = 0.1
# controls at which a band's tuning runs again with the common mode raised, as the spurs bench
# takes them; the gain between them is taken straight
COMMON_CONTROLS = (-0.8, 0.0, 0.8)
CHARGE_BEFORE = (35.2e-9, 36.3e-9)
CHARGE_AFTER = (38.0e-9, 40.0e-9)
FIXED_RATIO = 24

PUMP_OFFSET = 200e-12
# The pump's common-mode return settles over about five cycles from the held start (its
# mirror's gate smooths the pulses), so the runs read three cycles after six. At ss_hot the
# common-mode charge a cycle moved by 0.1 fC from the sixth cycle to the eighth.
PUMP_CYCLES = 9
PUMP_START = 4e-9
PUMP_SETTLED = 6
# a run whose common-mode charge a cycle still moves this much over the read cycles fails
PUMP_DRIFT = 1e-15

# charge curve: lags of the divider edge out to the modulator's span, the lead and lag runs
# among them, then fine lags about the zero that they give
CURVE_COARSE = (-700e-12, -400e-12, -PUMP_OFFSET, -130e-12, 130e-12, PUMP_OFFSET, 400e-12, 700e-12)
CURVE_FINE = tuple(k * 16e-12 for k in range(-6, 7))
# a fine lag this close to a coarse one is left out
CURVE_APART = 8e-12
# the curve must hold this many points within CURVE_NEAR of its zero, and reach CURVE_SPAN either side
CURVE_NEAR = 100e-12
CURVE_NEAR_POINTS = 10
CURVE_SPAN = 600e-12

# filter fit: bounds of the half-circuit values, far outside any drawn filter
FIT_BOUNDS = {"c1": (10e-12, 2e-9), "r1": (100.0, 200e3), "c2": (0.1e-12, 100e-12), "r3": (100.0, 200e3), "c3": (0.1e-12, 100e-12)}
# the fit must match within 2 % up to ten times the crossover and 5 % up to half the reference
FIT_TOLERANCE = 0.02
FIT_TOLERANCE_HIGH = 0.05
FIT_CORNER = 25e6


def log(text):
    print(text, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class TuningPoint:
    band: int
    control: float
    common: float
    frequency: float
    capacitance: float
    divider_delay: float


@dataclass(frozen=True)
class Band:
    """Tuning of one band over ctrl_p - ctrl_n, with the control port's capacitance a line, and
    the common-mode gain at zero control and at each control where measured."""

    band: int
    controls: tuple
    frequencies: tuple
    capacitances: tuple
    divider_delay: float
    common_mode_gain: float
    common_mode_gains: tuple = ()

    def _inside(self, control):
        if not self.controls[0] <= control <= self.controls[-1]:
            raise spice.SimulationError(f"control {control:+.3f} V leaves band {self.band}'s fitted span "
                                        f"{self.controls[0]:+.2f} to {self.controls[-1]:+.2f} V")

    def frequency(self, control):
        self._inside(control)
        return float(numpy.interp(control, self.controls, self.frequencies))

    def capacitance(self, control):
        self._inside(control)
        return float(numpy.interp(control, self.controls, self.capacitances))

    def gain(self, control):
        """Slope of the tuning segment that holds the control, hertz a volt."""
        self._inside(control)
        upper = int(numpy.clip(numpy.searchsorted(self.controls, control), 1, len(self.controls) - 1))
        return (self.frequencies[upper] - self.frequencies[upper - 1]) / (self.controls[upper] - self.controls[upper - 1])

    def control(self, frequency):
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise spice.SimulationError(f"{frequency / 1e6:.1f} MHz lies outside band {self.band} "
                                        f"({self.frequencies[0] / 1e6:.1f} to {self.frequencies[-1] / 1e6:.1f} MHz)")
        return float(numpy.interp(frequency, self.frequencies, self.controls))


@dataclass(frozen=True)
class PumpCurrents:
    """Differential current with up alone and with down alone held on, by code, and the fast-lock ratio."""

    up: tuple
    down: tuple
    fast_ratio: float


@dataclass(frozen=True)
class PumpCurve:
    """Receiver, detector and pump at one code: net differential charge and charge drawn from
    both lines together a cycle (whole-cycle integrals) against the timing error at the
    detector's inputs. The common-mode charges are referred to their value at the zero of
    the differential charge, and gain is the incremental gain there."""

    code: int
    errors: tuple
    charges: tuple
    common_charges: tuple
    zero: float
    gain: float


@dataclass(frozen=True)
class PumpGain:
    """Receiver, detector and pump at one code, from a lead and a lag of the divider edge.

    gain is charge a cycle per second of timing error, intercept the timing error of zero
    net charge, reset the detector's minimum pulse, and common_mode_charge the charge drawn
    from the two lines together a cycle beyond the common-mode feedback's steady current.
    """

    code: int
    gain: float
    intercept: float
    reset: float
    common_mode_charge: float
    lead_charge: float
    lag_charge: float


def run_decks(jobs, folder, workers=WORKERS):
    """Run (name, text) decks, each ngspice on one thread, workers at a time; a text may be a function that makes it."""
    def one(job):
        name, text = job
        return spice.run(name, text() if callable(text) else text, folder=folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


class Pool:
    """A bench's runs, workers at a time: the lowest rank first, and in the order submitted within a rank.

    Only runs go into the pool. Whatever waits on a run's result waits outside it, so that
    no worker waits on a run queued behind it. Leaving the pool on an error cancels the
    runs that have not started and waits for those that have.
    """

    def __init__(self, workers):
        self.workers = max(1, int(workers))
        self.queue = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.threads = []
        self.closed = False

    def submit(self, rank, function, *arguments):
        future = concurrent.futures.Future()
        with self.condition:
            if self.closed:
                raise spice.SimulationError("the bench's pool is closed")
            heapq.heappush(self.queue, (rank, next(self.order), future, function, arguments))
            if len(self.threads) < self.workers:
                thread = threading.Thread(target=self._work, daemon=True)
                self.threads.append(thread)
                thread.start()
            self.condition.notify()
        return future

    def _work(self):
        while True:
            with self.condition:
                while not self.queue and not self.closed:
                    self.condition.wait()
                if not self.queue:
                    return
                _, _, future, function, arguments = heapq.heappop(self.queue)
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*arguments))
            except BaseException as failure:
                future.set_exception(failure)

    def close(self, cancel=False):
        with self.condition:
            self.closed = True
            if cancel:
                for item in self.queue:
                    item[2].cancel()
                self.queue.clear()
            self.condition.notify_all()
        for thread in self.threads:
            thread.join()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(cancel=kind is not None)
        return False


def supplies():
    return "vdda vdda 0 {vdd}\nvddl vddl 0 {vddl}\n"


def logic_levels(levels):
    """Constant logic inputs, each from a kit inverter on vddl."""
    lines = ["* static logic inputs from kit inverters"]
    for name, value in levels.items():
        source = "0" if value else "vddl"
        lines.append(f"x{name}_tie {name} {source} vddl 0 sg13g2_inv_1")
    return "\n".join(lines)


def code_levels(code, fast=False):
    bits = {f"icp{k}": code >> k & 1 for k in range(4)}
    return {"en": 1, **bits, "fl": int(fast), "pre": 0}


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


def reference_loads(names):
    """Diodes like those at the blocks' inputs for bias outputs that a deck leaves unused."""
    lines = ["* unused reference currents into diodes like those of the blocks they feed"]
    for name in names:
        lines.append(f"xdiode_{name} iref_{name} iref_{name} 0 0 sg13_lv_nmos w=2u l=1u m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u")
    return "\n".join(lines)


def detector_nodeset():
    """Both detector flip-flops guessed in their reset state for the operating point.

    A holding latch also balances with both outputs equal; forcing the state with .ic
    instead stopped the solver at the first time point.
    """
    high = spice.corner()["vdd"]
    low = high - 0.3
    nodes = [f"v(xpfd.q_{side}_p)={low:.3f} v(xpfd.q_{side}_n)={high:.3f}" for side in ("ref", "div")]
    return ".nodeset " + " ".join(nodes)


NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
SEEDS = {}
# The detector's flip-flops find no operating point with the receiver driving them at ss_hot,
# and the divider's latches none at ff_cold, so decks that hold them are started from a part
# without each and the group's own power-up (benches/operating.py).
DETECTOR_PARTS = (frozenset({"xpfd"}), frozenset({"xrefrx"}))
DIVIDER_PARTS = (frozenset({"xmmd", "xcml2cmos"}),)
# the nets that each of those blocks sets, the divider's AC-coupled input among them
OUTPUTS = {"xmmd": ("div_p", "div_n", "odiv_p", "odiv_n"), "xcml2cmos": ("clk_div",), "xpfd": ("up_p", "up_n", "dn_p", "dn_n"),
           "xrefrx": ("ref_p", "ref_n")}
# The detector starts from its own power-up with one edge on each input, so that both
# flip-flops set and its reset clears them, because a power-up alone does not ensure that
# it starts in reset.
TOGGLED = {"xpfd": (("ref_p", "ref_n"), ("div_p", "div_n"))}
SEED_LOCK = threading.Lock()


def reference_values(folder):
    """The bandgap, bias and regulator's own operating point, the regulator loaded near the oscillator's current.

    The held operating points of the decks start from these voltages and hold vreg at this value.
    """
    key = str(folder)
    with SEED_LOCK:
        if key not in SEEDS:
            text = f"""
{supplies()}
{logic_levels({"en": 1})}
xbandgap vdda 0 en vbg bandgap
xldo vdda 0 en vbg vreg ldo
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
{reference_loads(("vco", "buf", "div", "c2c", "rx", "pfd", "cp"))}
* resistive load near the oscillator core's current
xload vreg 0 0 rppd w=4u l=1.8u
.include "{STANDARD_CELLS}"
.control
set num_threads=1
op
print all
.endc
"""
            log_text = spice.run("reference_seed", spice.deck("reference seed", text), folder=folder)
            found = {}
            for line in log_text.splitlines():
                match = NODE.match(line)
                # iref_vco feeds an npn diode in the oscillator, unlike the seed's load, and misled Newton at ff_cold
                if match and (match[1] in ("vbg", "vreg") or match[1].startswith(("xbandgap.", "xldo.", "xbias.", "iref_"))) \
                        and match[1] != "iref_vco" \
                        and not match[1].endswith((".t", ".s1")) and ".n." not in match[1] and ".q." not in match[1]:
                    found[match[1]] = float(match[2])
            if "vreg" not in found or "vbg" not in found:
                raise spice.SimulationError("the reference seed printed no vbg or vreg")
            SEEDS[key] = found
        return dict(SEEDS[key])


STARTS = {}
HELD_LINE = re.compile(r"(?m)^(vctrl_[pn] ctrl_[pn] 0) pwl\(0 ([-+0-9.eE]+) [^)]*\)$")


def held_start(folder, held, name, make):
    """The start of a held circuit, solved once a folder by make(name, held) and shared by every deck that holds to it."""
    with SEED_LOCK:
        names = [entry["name"] for (place, _), entry in STARTS.items() if place == str(folder)]
        entry = STARTS.get((str(folder), held))
        if entry is None:
            shared = name if name not in names else f"{name}_{len(names)}"
            entry = STARTS[(str(folder), held)] = {"name": shared, "lock": threading.Lock(), "text": None}
    with entry["lock"]:
        if entry["text"] is None:
            entry["text"] = make(entry["name"], held)
    return entry["text"]


def oscillator_start(name, band, circuit, folder, divider):
    """An oscillator deck with its start, which every deck of a band in a folder shares.

    The lines' sources hold the preset common mode at the operating point whatever the
    tuning point, so the held circuit is the same for each control of a band and is solved
    once, with the lines as sources at that level. A deck with the transistor divider
    starts from its parts' power-up at every corner (divider_start).
    """
    folder = spice.corner()["folder"] if folder is None else folder
    held, count = HELD_LINE.subn(r"\1 \2", circuit)
    if count != 2:
        raise spice.SimulationError(f"{name}: {count} control line sources of the expected form, not 2")

    def make(shared, text):
        if divider:
            return divider_start(shared, text, folder)
        return operating.seed(shared, text, folder, reference_values(folder), (), (), OUTPUTS, TOGGLED)

    return f"{circuit}\n{held_start(folder, held, name if divider else f'oscillator_b{band}', make)}"


def divider_start(name, circuit, folder):
    """Initial conditions on every node of a deck with the transistor divider, from the circuit without the divider and its power-up.

    The held circuit with the divider has no operating point at ss_hot and ff_cold, and
    ngspice spends about 180 s of CPU there before it gives up, so the deck takes the
    start that benches/operating.py falls back to at every corner, without that attempt.
    """
    references = reference_values(folder)
    if operating.REGULATOR.search(circuit) is None:
        raise spice.SimulationError(f"{name}: the circuit has no regulator to hold")
    held = operating.held_regulator(circuit, references["vreg"])
    chosen = operating.block_start(name, held, folder, references, DIVIDER_PARTS, OUTPUTS, {}, TOGGLED)
    chosen.update({key: value for key, value in references.items() if key.startswith("xldo.")})
    chosen["vreg"] = references["vreg"]
    sources = operating.source_nets(held)
    kept = {key: value for key, value in chosen.items()
            if not key.endswith(".t") and not key.startswith("vhold_") and key not in sources}
    missing = sorted(set().union(*operating.instance_nets(held).values()) - {"0"} - sources - set(kept))
    if missing:
        raise spice.SimulationError(f"{name}: no initial condition for {', '.join(missing[:8])}")
    return operating.nodeset(kept, ".ic")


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


def top_wire(net):
    """Wire capacitance that the top places on a net."""
    for line in top_body().splitlines():
        words = line.split()
        values = [word[2:] for word in words[1:] if word.startswith("c=")]
        if words and words[0] == f"xwire_{net}" and values:
            return spice_value(values[0])
    raise spice.SimulationError(f"the top has no wire load on {net}")


def spice_value(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def oscillator_deck(name, band, control, common=COMMON, code=CENTRE_CODE, folder=None, divider=True, step=True):
    """The IP's oscillator, regulator, divider and buffer at a fixed ratio, loop blocks left out.

    The operating point is the power-up state, both lines at the filter's preset common
    mode. The lines then ramp to the point and wait 30 ns, because each varactor's far
    plate follows a control step through its coupling capacitor and returns to its tap
    through 19 kohm with a time constant near 10 ns (3 MHz off at 8 ns, 0.3 MHz at 32 ns
    in band 0 at -0.8 V, tt). After the frequency window both lines step apart by
    CONTROL_STEP, and the charge that their sources deliver gives the port's capacitance a
    line; without step the run ends with the frequency window.
    """
    bits = [(FIXED_RATIO - 16) >> k & 1 for k in range(4)]
    levels = {**code_levels(code), "band0": band & 1, "band1": band >> 1 & 1, **{f"p{k}": bits[k] for k in range(4)}}
    ramp = OSCILLATOR_STEP_AT + 100e-12
    stop = OSCILLATOR_STOP if step else OSCILLATOR_STEP_AT

    def line(sign):
        level = common + sign * control / 2
        held = f"pwl(0 {COMMON:.5f} {CONTROL_RAMP[0]:.4e} {COMMON:.5f} {CONTROL_RAMP[1]:.4e} {level:.5f}"
        if not step:
            return held + ")"
        return f"{held} {OSCILLATOR_STEP_AT:.4e} {level:.5f} {ramp:.4e} {level + sign * CONTROL_STEP / 2:.5f})"

    removed = {"xrefrx", "xpfd", "xcpump", "xlpf"} | (set() if divider else {"xmmd", "xcml2cmos"})
    load = [] if divider else [equivalent_divider(), reference_loads(("c2c",))]
    body = replace_instances(top_body(), removed, load + [
        reference_loads(("rx", "pfd", "cp")),
        f"vctrl_p ctrl_p 0 {line(1)}",
        f"vctrl_n ctrl_n 0 {line(-1)}",
    ])
    # With the real divider at ss_hot and ff_cold the held circuit finds no operating point, so
    # the deck then starts from initial conditions on every node, the divider's from its own
    # power-up (benches/operating.py). A 1 Tohm shunt on every node (1 pA a volt) lets the deck
    # converge from the seed.
    circuit = f"""
.include "{STANDARD_CELLS}"
.include "{DIVIDER}"
.options method=trap itl1=400{" rshunt=1e12" if divider else ""}
{supplies()}
{logic_levels(levels)}
{body}
rload out_p out_n 100
"""
    return f"""
{oscillator_start(name, band, circuit, folder, divider)}
.control
set num_threads=1
tran 6.7p {stop:.4e} 0 6.7p
wrdata {name}.txt v(tank_p)-v(tank_n) {"v(div_p)-v(div_n)" if divider else "v(odiv_p)-v(odiv_n)"} i(vctrl_p) i(vctrl_n)
.endc
"""


def oscillator_text(name, band, control, common, folder, divider, step=True):
    return spice.deck(f"oscillator band {band} control {control:+.2f} common {common:.2f}",
                      oscillator_deck(name, band, control, common, folder=folder, divider=divider, step=step))


def equivalent_divider():
    """The oscillator bench's stand-in for the divider's first cell, of kit devices, on the bias block's divider current.

    With the transistor divider in place the oscillator's operating point is not found at
    some corners, so the tuning runs of the loop bench load odiv with this stand-in, which
    the oscillator bench rates within 0.1 MHz of the first cell, and take the divider's
    delay from the whole IP.
    """
    from vco_deck import EQUIVALENT_DIVIDER

    return EQUIVALENT_DIVIDER.replace("divref", "iref_div")


def oscillator_frequency(moment, tank, start, stop):
    """Oscillator frequency between start and stop, from the rising zero crossings of the tank."""
    edges = waveform.crossings(moment, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise spice.SimulationError(f"the oscillator gave {edges.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def port_capacitance(moment, current_p, current_n, step, before=CHARGE_BEFORE, after=CHARGE_AFTER):
    """Capacitance a line of the control port for the differential step, from the charge its sources deliver.

    The charge is averaged over each window, which holds several oscillator cycles, so
    the varactors' ripple current drops out.
    """
    moment, current_p = waveform._checked(moment, current_p)
    _, current_n = waveform._checked(moment, current_n)
    if moment[0] > before[0] or moment[-1] < after[1]:
        raise spice.SimulationError("the run does not cover both charge windows")
    delivered = -(current_p - current_n)
    charge = numpy.concatenate([[0.0], numpy.cumsum((delivered[1:] + delivered[:-1]) / 2 * numpy.diff(moment))])

    def mean(window):
        inside = (moment >= window[0]) & (moment <= window[1])
        if numpy.count_nonzero(inside) < 10:
            raise spice.SimulationError("too few points in a charge window")
        return numpy.trapezoid(charge[inside], moment[inside]) / (moment[inside][-1] - moment[inside][0])

    capacitance = (mean(after) - mean(before)) / step
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise spice.SimulationError(f"control port capacitance {capacitance!r} F is not positive")
    return float(capacitance)


def divider_delay(tank_edges, divider_edges):
    """Median delay from the last oscillator rising edge to each divider rising edge.

    It is read within one oscillator cycle, as the divider bench reads its delay.
    """
    tank_edges = numpy.asarray(tank_edges, dtype=float)
    delays = []
    for edge in numpy.asarray(divider_edges, dtype=float):
        before = tank_edges[tank_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise spice.SimulationError("no divider edge to time against the oscillator")
    return float(numpy.median(delays))


def tuning_point(path, band, control, common=COMMON, divider=True, step=True):
    """One oscillator run's frequency, port capacitance and divider delay; a run without the step has no capacitance."""
    moment, tank, divider_output, current_p, current_n = spice.table(path, 4)
    frequency = oscillator_frequency(moment, tank, OSCILLATOR_START, OSCILLATOR_STEP_AT - 0.2e-9)
    capacitance = port_capacitance(moment, current_p, current_n, CONTROL_STEP) if step else math.nan
    if not divider:
        return TuningPoint(band, control, common, frequency, capacitance, math.nan)
    tank_edges = waveform.crossings(moment, tank, 0.0, "rise")
    divider_edges = waveform.crossings(moment, divider_output, 0.0, "rise")
    divider_edges = divider_edges[divider_edges > OSCILLATOR_START / 2]
    if divider_edges.size >= 2:
        counts = numpy.diff(waveform.oscillator_phase(tank_edges, divider_edges))
        if numpy.any(numpy.abs(counts - FIXED_RATIO) > 0.25):
            raise spice.SimulationError(f"{Path(path).name}: divider counts {numpy.round(counts, 2)} at ratio {FIXED_RATIO}")
    delay = divider_delay(tank_edges, divider_edges)
    return TuningPoint(band, control, common, frequency, capacitance, delay)


def oscillator(folder, bands=BANDS, controls=CONTROLS, workers=WORKERS, divider=True, common_bands=None, also=(),
               common_controls=None):
    """Tuning, port capacitance, divider delay and common-mode gain of the named bands at the corner.

    Without the transistor divider the odiv load is its stand-in and the divider delay is
    not a number, to be measured elsewhere. common_bands names the bands whose common-mode
    gain is measured, every band where it is not given, and common_controls the controls
    at which it is, every control where it is not given. also holds other (name, text)
    jobs for the same pool, which start first.
    """
    if 0.0 not in controls:
        raise spice.SimulationError("the common-mode gain needs the zero-control point")
    common_bands = tuple(bands) if common_bands is None else tuple(band for band in bands if band in common_bands)
    points = tuning_points(bands, controls, common_bands, common_controls)
    return band_figures(run_tuning(folder, points, divider, workers, also), bands, controls, common_bands)


def tuning_points(bands, controls, common_bands, common_controls=None):
    """(band, control, common) of every run of the tuning: each control of each band, then each
    common control (every control where none are given, and zero control always) of the common
    bands with the common mode raised."""
    common_controls = controls if common_controls is None else [control for control in controls
                                                                 if control in common_controls or control == 0.0]
    return [(band, control, COMMON) for band in bands for control in controls] + [
        (band, control, COMMON + COMMON_STEP) for band in common_bands for control in common_controls]


def band_figures(measured, bands, controls, common_bands):
    """Each band's figures from its tuning points, the common-mode gain from the raised common mode.

    The gain changes sign and grows several times over a band's control range (-37.6 MHz/V
    at +0.66 V in band 3 at tt and -4.9 MHz/V at -0.66 V, pump bench), so a band raised
    at every control carries the gain of each; common_mode_gain is the zero-control figure.
    """
    frequencies = {band: numpy.array([measured[(band, control, COMMON)].frequency for control in controls]) for band in bands}
    for band in bands:
        if numpy.any(numpy.diff(frequencies[band]) <= 0):
            raise spice.SimulationError(f"band {band}: frequency does not rise with ctrl_p - ctrl_n "
                                        + ", ".join(f"{f / 1e6:.1f}" for f in frequencies[band]))
    result = []
    for band in bands:
        tuned = {control: measured[(band, control, COMMON)] for control in controls}
        raised = {control: measured[(band, control, COMMON + COMMON_STEP)] for control in controls
                  if band in common_bands and (band, control, COMMON + COMMON_STEP) in measured}
        gains = {control: (point.frequency - tuned[control].frequency) / COMMON_STEP for control, point in raised.items()}
        if band in common_bands and 0.0 not in gains:
            raise spice.SimulationError(f"band {band}: no raised common mode at zero control")
        every = ()
        if gains and min(gains) <= controls[0] and max(gains) >= controls[-1]:
            # a control between the raised runs takes the gain straight between its neighbours
            raised_controls = sorted(gains)
            every = tuple(float(numpy.interp(control, raised_controls, [gains[c] for c in raised_controls])) for control in controls)
        result.append(Band(band=band, controls=tuple(float(c) for c in controls), frequencies=tuple(float(f) for f in frequencies[band]),
                           capacitances=tuple(point.capacitance for point in tuned.values()),
                           divider_delay=float(numpy.median([point.divider_delay for point in tuned.values()])),
                           common_mode_gain=gains.get(0.0, math.nan), common_mode_gains=every))
        common = ("common mode " + ", ".join(f"{gain / 1e6:+.1f} MHz/V at {control:+.1f} V" for control, gain in sorted(gains.items()))
                  if gains else "common mode not measured")
        log(f"band {band}: " + ", ".join(f"{c:+.1f} V {f / 1e6:.1f} MHz" for c, f in zip(controls, frequencies[band]))
            + f"; port {min(result[-1].capacitances) * 1e12:.2f} to {max(result[-1].capacitances) * 1e12:.2f} pF a line"
            + f", divider delay {result[-1].divider_delay * 1e12:.0f} ps, {common}")
    return tuple(result)


def tuning_name(band, control, common):
    return f"oscillator_b{band}_{'cm' if common != COMMON else ''}{round(control * 1000):+d}mv"


def tuning_run(folder, point, divider=False):
    """One tuning point (band, control, common) from its oscillator run; a raised common mode needs no step."""
    name = tuning_name(*point)
    step = point[2] == COMMON
    spice.run(name, oscillator_text(name, *point, folder, divider, step), folder=folder)
    return tuning_point(Path(folder) / f"{name}.txt", *point, divider=divider, step=step)


def run_tuning(folder, points, divider, workers, also=()):
    """Tuning points (band, control, common) from their oscillator runs, after the other jobs given; a raised common mode needs no step."""
    jobs = [(tuning_name(*point), functools.partial(oscillator_text, tuning_name(*point), *point, folder, divider, point[2] == COMMON))
            for point in points]
    run_decks(list(also) + jobs, folder, workers)
    return {point: tuning_point(Path(folder) / f"{tuning_name(*point)}.txt", *point, divider=divider, step=point[2] == COMMON)
            for point in points}


def divider_delay_job(folder, band=1):
    """The divider delay's run as a (name, text) job, for a pool that runs it beside the tuning runs."""
    name = f"divider_delay_b{band}"
    return name, functools.partial(oscillator_text, name, band, 0.0, COMMON, folder, True, False)


def divider_delay_run(folder, band=1):
    """The divider delay's run and its figure, as one job of a bench's pool."""
    name, text = divider_delay_job(folder, band)
    spice.run(name, text(), folder=folder)
    return read_divider_delay(folder, band)


def read_divider_delay(folder, band=1):
    """The divider's delay from the oscillator's edge to its output, from the run of divider_delay_job."""
    name = f"divider_delay_b{band}"
    point = tuning_point(Path(folder) / f"{name}.txt", band, 0.0, step=False)
    if not math.isfinite(point.divider_delay) or point.divider_delay <= 0:
        raise spice.SimulationError(f"{name}: divider delay {point.divider_delay!r} is not a positive number")
    log(f"divider delay {point.divider_delay * 1e12:.0f} ps in band {band} at zero control")
    return point.divider_delay


def divider_delay_point(folder, band=1):
    """The divider's delay from the oscillator's edge to its output, from one deck with the transistor divider.

    The tuning runs load odiv with the divider's stand-in, which the oscillator bench rates
    within 0.1 MHz of the first cell and which runs faster, so the delay comes from this run.
    """
    run_decks([divider_delay_job(folder, band)], folder, 1)
    return read_divider_delay(folder, band)


def band_centres(folder, bands=BANDS, workers=WORKERS, divider=True):
    """Frequency of each band at zero control, for the choice of a channel's band."""
    names = [f"centre_b{band}" for band in bands]
    jobs = [(name, functools.partial(oscillator_text, name, band, 0.0, COMMON, folder, divider, False)) for name, band in zip(names, bands)]
    run_decks(jobs, folder, workers)
    centres = {band: tuning_point(Path(folder) / f"{name}.txt", band, 0.0, divider=divider, step=False).frequency
               for name, band in zip(names, bands)}
    log("oscillator at zero control: " + ", ".join(f"band {band} {frequency / 1e6:.1f} MHz" for band, frequency in centres.items()))
    return centres


def choose_band(bands, frequency):
    """The band that holds the frequency farthest from either end of its span."""
    inside = [(min(frequency - band.frequencies[0], band.frequencies[-1] - frequency), band) for band in bands
              if band.frequencies[0] < frequency < band.frequencies[-1]]
    if not inside:
        raise spice.SimulationError(f"no fitted band holds {frequency / 1e6:.1f} MHz")
    return max(inside, key=lambda item: item[0])[1]


def pump_currents_deck(codes):
    """Pump with the lines held at the common mode, each code with up alone and down alone on, then fast-lock at the centre code."""
    high = spice.corner()["vdd"]
    low = high - 0.3
    logic = spice.corner()["vddl"]
    lines = [".control", "set num_threads=1"]

    def setting(code, fast):
        levels = code_levels(code, fast)
        return [f"alter vset_{name} dc = {0.0 if value else logic:.3f}" for name, value in levels.items() if name.startswith(("icp", "fl"))]

    def both(label):
        return [f"alter vup_p dc = {high}", f"alter vup_n dc = {low}", f"alter vdn_p dc = {low}", f"alter vdn_n dc = {high}", "op",
                "let up = i(vpump_p) - i(vpump_n)", f'echo "up_{label} = $&up"',
                f"alter vup_p dc = {low}", f"alter vup_n dc = {high}", f"alter vdn_p dc = {high}", f"alter vdn_n dc = {low}", "op",
                "let down = i(vpump_n) - i(vpump_p)", f'echo "down_{label} = $&down"']

    for code in codes:
        lines += setting(code, False) + both(f"code{code}")
    lines += setting(CENTRE_CODE, True) + both("fast")
    lines += [".endc"]
    inputs = []
    for name, value in code_levels(0).items():
        inputs.append(f"vset_{name} set_{name} 0 {0.0 if value else logic:.3f}")
        inputs.append(f"x{name}_tie {name} set_{name} vddl 0 sg13g2_inv_1")
    return f"""
.include "{STANDARD_CELLS}"
.options method=trap
{supplies()}
* logic inputs from kit inverters, set by their input sources
{chr(10).join(inputs)}
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
xcpump vdda 0 up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp pump_p pump_n cpump
{reference_loads(("vco", "buf", "div", "c2c", "rx", "pfd"))}
vpump_p pump_p 0 {COMMON}
vpump_n pump_n 0 {COMMON}
vup_p up_p 0 {low}
vup_n up_n 0 {high}
vdn_p dn_p 0 {low}
vdn_n dn_n 0 {high}
{chr(10).join(lines)}
"""


def read_pump_currents(log, codes):
    figures = spice.measures(log)
    try:
        up = tuple(figures[f"up_code{code}"] for code in codes)
        down = tuple(figures[f"down_code{code}"] for code in codes)
        fast = (figures["up_fast"] + figures["down_fast"]) / (figures[f"up_code{CENTRE_CODE}"] + figures[f"down_code{CENTRE_CODE}"])
    except KeyError as missing:
        raise spice.SimulationError(f"pump current {missing} was not printed") from None
    values = numpy.array(up + down + (fast,))
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise spice.SimulationError("a pump current is not a positive number")
    if numpy.any(numpy.diff(up) <= 0) or numpy.any(numpy.diff(down) <= 0):
        raise spice.SimulationError("pump current does not rise with the code")
    return PumpCurrents(up=up, down=down, fast_ratio=float(fast))


def pump_currents(folder, codes=CODES):
    if CENTRE_CODE not in codes:
        raise spice.SimulationError(f"the fast-lock ratio is read at code {CENTRE_CODE}, which is not among the codes")
    text = spice.run("pump_currents", spice.deck("pump currents", pump_currents_deck(codes)), folder=folder)
    currents = read_pump_currents(text, codes)
    log(f"pump: up {currents.up[0] * 1e6:.1f} to {currents.up[-1] * 1e6:.1f} uA, down {currents.down[0] * 1e6:.1f} to "
        f"{currents.down[-1] * 1e6:.1f} uA over codes {codes[0]} to {codes[-1]}, fast-lock {currents.fast_ratio:.2f} times")
    return currents


def divider_source(name, path_delay, lag, first, second):
    """A CML divider output from first to second at each edge: one edge with the reference at the detector, then each lag later.

    The detector's flip-flops may leave the operating point in any state, and a tri-state
    detector keeps whatever pairing of edges its first cycles give it: from its down output
    set, a reference edge more than its reset time ahead of the divider edge clears it and
    the divider edge then sets it for a whole cycle. The first edge pair at the detector
    is less than its reset time apart, so that the pair clears any state, and the lag
    starts from the next cycle.
    """
    high = PERIOD / 2 - 40e-12
    points = [(0.0, first)]
    for k in range(PUMP_CYCLES + 1):
        edge = PUMP_START + path_delay + (k * PERIOD + lag if k else 0.0)
        points += [(edge, first), (edge + 40e-12, second), (edge + 40e-12 + high, second), (edge + 80e-12 + high, first)]
    return f"{name} pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"


HELD_DIVIDER = re.compile(r"(?m)^(vdiv_[pn] div_source_[pn] 0) pwl\(0\.000000e\+00 ([-+0-9.eE]+) [^)]*\)$")


def pump_gain_deck(name, path_delay, lag, code, largest=20e-12):
    """Receiver, detector and pump with the lines held at the common mode, the divider edge lag behind the reference edge at the detector.

    path_delay is the reference path's delay from its source to the detector, which the
    divider's source edges add to their lag.
    """
    if not abs(lag) < PERIOD / 2 - 80e-12:
        raise spice.SimulationError(f"{name}: a divider lag of {lag * 1e12:+.0f} ps leaves no room in the reference cycle")
    here = spice.corner()
    high, low = here["vdd"], here["vdd"] - 0.3
    stop = PUMP_START + PUMP_CYCLES * PERIOD
    circuit = f"""
.include "{STANDARD_CELLS}"
.options method=trap reltol=1e-4
{supplies()}
{logic_levels(code_levels(code))}
{reference_source(PUMP_START)}
* divider output at CML levels through 200 ohm
{divider_source("vdiv_p div_source_p 0", path_delay, lag, low, high)}
{divider_source("vdiv_n div_source_n 0", path_delay, lag, high, low)}
rdiv_p div_source_p div_p 200
rdiv_n div_source_n div_n 200
xbandgap vdda 0 en vbg bandgap
xbias vdda 0 vbg iref_vco iref_buf iref_div iref_c2c iref_rx iref_pfd iref_cp bias
{reference_loads(("vco", "buf", "div", "c2c"))}
xrefrx vdda 0 refclk iref_rx ref_p ref_n refrx
xpfd vdda 0 ref_p ref_n div_p div_n iref_pfd up_p up_n dn_p dn_n pfd
xcpump vdda 0 up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref_cp pump_p pump_n cpump
xwire_up_p up_p 0 cparasitic c=20f
xwire_up_n up_n 0 cparasitic c=20f
xwire_dn_p dn_p 0 cparasitic c=20f
xwire_dn_n dn_n 0 cparasitic c=20f
vpump_p pump_p 0 {COMMON}
vpump_n pump_n 0 {COMMON}
"""
    return f"""
{circuit}
{pump_start(name, code, circuit)}
.control
set num_threads=1
tran 10p {stop:.4e} 0 {largest:.2e}
let drawn = i(vpump_p) - i(vpump_n)
let common = -i(vpump_p) - i(vpump_n)
wrdata {name}.txt drawn common v(up_p)-v(up_n) v(dn_p)-v(dn_n) v(ref_p)-v(ref_n) v(div_p)-v(div_n)
.endc
"""


def pump_start(name, code, circuit):
    """The start of a pump deck, which every lag at a code in a folder shares: the divider's sources hold their first level."""
    folder = spice.corner()["folder"]
    held, count = HELD_DIVIDER.subn(r"\1 \2", circuit)
    if count != 2:
        raise spice.SimulationError(f"{name}: {count} divider sources of the expected form, not 2")

    def make(shared, text):
        return operating.seed(shared, text, folder, reference_values(folder), DETECTOR_PARTS, (), OUTPUTS, TOGGLED)

    return held_start(folder, held, f"pump_code{code}", make)


def pump_gain_text(name, path_delay, lag, code, largest=20e-12):
    return spice.deck(name.replace("_", " "), pump_gain_deck(name, path_delay, lag, code, largest))


def pump_deck_run(folder, name, path_delay, lag, code):
    """One pump deck; a run that the solver stops on a pulse edge is run again at 5 ps steps.

    At ff_cold a steering transistor stopped one run mid-pulse at 20 ps steps, and the
    smaller steps carry it through. Each such run is logged.
    """
    def note(step, finer):
        log(f"{name}: the solver stopped at {step * 1e12:g} ps steps; run again at {finer * 1e12:g} ps")

    return spice.stepped(lambda step: spice.run(name, pump_gain_text(name, path_delay, lag, code, step), folder=folder),
                         (20e-12, 5e-12), note)


def cycle_windows(cycles=PUMP_CYCLES, settled=PUMP_SETTLED):
    """Reference cycles counted after the first ones, each from a quarter period before its edge."""
    return [(PUMP_START + k * PERIOD - PERIOD / 4, PUMP_START + (k + 1) * PERIOD - PERIOD / 4) for k in range(settled, cycles)]


def pump_charge(moment, drawn, windows):
    """Mean differential charge a reference cycle over the windows, positive for up."""
    moment, drawn = waveform._checked(moment, drawn)
    if moment[-1] < windows[-1][1]:
        raise spice.SimulationError("the run ends before the last counted cycle")
    charges = []
    for start, stop in windows:
        inside = (moment >= start) & (moment <= stop)
        charges.append(numpy.trapezoid(drawn[inside], moment[inside]))
    return float(numpy.mean(charges))


def common_mode_charge(moment, common, windows):
    """Charge drawn from both lines together a cycle above the quiet current between pulses."""
    moment, common = waveform._checked(moment, common)
    if moment[-1] < windows[-1][1]:
        raise spice.SimulationError("the run ends before the last counted cycle")
    charges = []
    for start, stop in windows:
        inside = (moment >= start) & (moment <= stop)
        quiet = numpy.median(common[inside])
        charges.append(numpy.trapezoid(common[inside] - quiet, moment[inside]))
    return float(numpy.mean(charges))


def detector_error(moment, reference, divider, windows):
    """Mean timing error at the detector's inputs, divider crossing less reference crossing, over the windows."""
    reference_edges = waveform.crossings(moment, reference, 0.0, "rise")
    divider_edges = waveform.crossings(moment, divider, 0.0, "rise")
    errors = []
    for start, stop in windows:
        first = reference_edges[(reference_edges >= start) & (reference_edges < stop)]
        second = divider_edges[(divider_edges >= start) & (divider_edges < stop)]
        if first.size != 1 or second.size != 1:
            raise spice.SimulationError(f"{first.size} reference and {second.size} divider edges in a reference cycle")
        errors.append(second[0] - first[0])
    return float(numpy.mean(errors))


def pulse_width(moment, signal, windows):
    """Mean width of the positive pulses of a differential detector output inside the windows."""
    rises = waveform.crossings(moment, signal, 0.0, "rise")
    falls = waveform.crossings(moment, signal, 0.0, "fall")
    widths = []
    for start, stop in windows:
        rise = rises[(rises >= start) & (rises < stop)]
        if rise.size != 1:
            raise spice.SimulationError(f"{rise.size} detector pulses in a reference cycle")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise spice.SimulationError("a detector pulse does not end")
        widths.append(fall[0] - rise[0])
    return float(numpy.mean(widths))


def pump_gain(folder, path_delay, code=CENTRE_CODE, workers=WORKERS):
    """Charge a cycle per second of timing error, intercept, minimum pulse and common-mode charge at a lead and a lag."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: pump_deck_run(folder, *job), pump_gain_jobs(path_delay, code)))
    return read_pump_gain(folder, code)


def pump_gain_jobs(path_delay, code=CENTRE_CODE):
    """(name, path delay, lag, code) of the lead and the lag run of pump_gain."""
    return [("pump_lead", path_delay, PUMP_OFFSET, code), ("pump_lag", path_delay, -PUMP_OFFSET, code)]


def read_pump_gain(folder, code=CENTRE_CODE):
    """The figures of pump_gain from its lead and lag runs."""
    windows = cycle_windows()
    lead = spice.table(Path(folder) / "pump_lead.txt", 6)
    lag = spice.table(Path(folder) / "pump_lag.txt", 6)
    lead_charge, lag_charge = pump_charge(lead[0], lead[1], windows), pump_charge(lag[0], lag[1], windows)
    # the timing errors are read at the detector's inputs, as the loop bench reads them
    lead_error, lag_error = detector_error(lead[0], lead[5], lead[6], windows), detector_error(lag[0], lag[5], lag[6], windows)
    if not lead_error - lag_error > PUMP_OFFSET:
        raise spice.SimulationError(f"lead and lag runs differ by {(lead_error - lag_error) * 1e12:.0f} ps at the detector, "
                                    f"against {2 * PUMP_OFFSET * 1e12:.0f} ps set")
    gain = (lead_charge - lag_charge) / (lead_error - lag_error)
    if not gain > 0:
        raise spice.SimulationError(f"pump charge does not rise with the reference lead ({lead_charge:.3e} C, {lag_charge:.3e} C)")
    intercept = lead_error - lead_charge / gain
    # the lagging side's pulse is the minimum pulse: down when the reference leads, up when it lags
    reset = (pulse_width(lead[0], lead[4], windows) + pulse_width(lag[0], lag[3], windows)) / 2
    common = (common_mode_charge(lead[0], lead[2], windows) + common_mode_charge(lag[0], lag[2], windows)) / 2
    result = PumpGain(code=code, gain=gain, intercept=intercept, reset=reset, common_mode_charge=common,
                      lead_charge=lead_charge, lag_charge=lag_charge)
    log(f"pump code {code}: {lead_charge * 1e15:.1f} fC a cycle at {lead_error * 1e12:+.0f} ps, {lag_charge * 1e15:.1f} fC "
        f"at {lag_error * 1e12:+.0f} ps, {gain * 1e6:.0f} uA effective, intercept {intercept * 1e12:+.1f} ps, minimum pulse {reset * 1e12:.0f} ps, "
        f"common-mode charge {common * 1e15:.1f} fC a cycle")
    return result


def curve_name(lag):
    """The run of a lag: the lead and lag runs of pump_gain by their own names."""
    if lag == PUMP_OFFSET:
        return "pump_lead"
    if lag == -PUMP_OFFSET:
        return "pump_lag"
    return f"pump_curve_{'p' if lag >= 0 else 'm'}{abs(round(lag * 1e12)):03d}ps"


def curve_jobs(path_delay, lags, code=CENTRE_CODE):
    """(name, path delay, lag, code) of the charge curve's runs at the lags."""
    return [(curve_name(lag), path_delay, lag, code) for lag in lags]


def curve_run(folder, name, path_delay, lag, code):
    """One run of the charge curve and its point."""
    pump_deck_run(folder, name, path_delay, lag, code)
    return curve_point(folder, name)


def curve_point(folder, name):
    """Timing error at the detector's inputs, and net differential and common-mode charge a cycle, of one run."""
    windows = cycle_windows()
    data = spice.table(Path(folder) / f"{name}.txt", 6)
    return (detector_error(data[0], data[5], data[6], windows), pump_charge(data[0], data[1], windows),
            settled_charge(data[0], data[2], windows, name))


def settled_charge(moment, current, windows, name, limit=PUMP_DRIFT):
    """Mean charge a cycle over the windows; a charge that moves more than limit from the first window to the last fails."""
    first, last = pump_charge(moment, current, windows[:1]), pump_charge(moment, current, windows[-1:])
    if abs(last - first) > limit:
        raise spice.SimulationError(f"{name}: the charge a cycle moves {(last - first) * 1e15:+.2f} fC over the read cycles, "
                                    f"more than {limit * 1e15:.1f} fC: the run has not settled")
    return pump_charge(moment, current, windows)


def _ordered(points):
    """Lags, errors, charges and common-mode charges in order of lag; errors and charges must rise with the lag."""
    from model import pump

    lags = sorted(points)
    errors, charges, commons = (numpy.array([points[lag][k] for lag in lags]) for k in range(3))
    if numpy.any(numpy.diff(errors) <= 0):
        raise spice.SimulationError("the timing error at the detector does not rise with the divider's lag: "
                                    + ", ".join(f"{lag * 1e12:+.0f}:{error * 1e12:+.1f}" for lag, error in zip(lags, errors)) + " ps")
    if numpy.any(numpy.diff(charges) <= 0):
        raise spice.SimulationError("the pump's charge does not rise with the timing error: "
                                    + ", ".join(f"{error * 1e12:+.1f}:{charge * 1e15:+.2f}" for error, charge in zip(errors, charges))
                                    + " ps:fC")
    try:
        zero = pump.Curve(errors, charges).zero
    except pump.CurveError as error:
        raise spice.SimulationError(f"pump charge curve: {error}") from None
    return numpy.array(lags), errors, charges, commons, zero


def fine_lags(points):
    """Lags about the zero of the coarse runs' curve (points: lag to error, charge and common-mode charge),
    whole picoseconds, less those next to a coarse lag."""
    lags, errors, _, _, zero = _ordered(points)
    centre = round(float(numpy.interp(zero, errors, lags)) * 1e12) * 1e-12
    return [centre + step for step in CURVE_FINE if numpy.all(numpy.abs(lags - (centre + step)) >= CURVE_APART)]


def assembled_curve(points, code):
    """The charge curve from its runs (points: lag to error, charge and common-mode charge); too few
    points near its zero or a span short of CURVE_SPAN either side raises."""
    from model import pump

    _, errors, charges, commons, zero = _ordered(points)
    near = int(numpy.count_nonzero(numpy.abs(errors - zero) <= CURVE_NEAR))
    if near < CURVE_NEAR_POINTS:
        raise spice.SimulationError(f"the charge curve holds {near} points within {CURVE_NEAR * 1e12:.0f} ps of its zero, "
                                    f"not {CURVE_NEAR_POINTS}")
    if errors[0] > zero - CURVE_SPAN or errors[-1] < zero + CURVE_SPAN:
        raise spice.SimulationError(f"the charge curve spans {(errors[0] - zero) * 1e12:+.0f} to {(errors[-1] - zero) * 1e12:+.0f} ps "
                                    f"about its zero, not {CURVE_SPAN * 1e12:.0f} ps either side")
    common = commons - pump.Curve(errors, commons)(zero)
    gain = pump.Curve(errors, charges).gain(zero)
    result = PumpCurve(code=code, errors=tuple(map(float, errors)), charges=tuple(map(float, charges)),
                       common_charges=tuple(map(float, common)), zero=zero, gain=gain)
    log(f"pump code {code} charge curve, error ps: differential fC, common-mode fC from the zero's: "
        + ", ".join(f"{e * 1e12:+.1f}: {q * 1e15:+.2f}, {c * 1e15:+.2f}" for e, q, c in zip(errors, charges, common)))
    log(f"pump code {code}: curve zero {zero * 1e12:+.2f} ps, incremental gain {gain * 1e6:.0f} uA there, "
        f"{near} points within {CURVE_NEAR * 1e12:.0f} ps of it")
    return result


def pump_curve(folder, path_delay, code=CENTRE_CODE, workers=WORKERS):
    """The charge curve at a code: the coarse runs, then the fine runs about their zero."""
    def run(lags):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            return dict(zip(lags, pool.map(lambda job: curve_run(folder, *job), curve_jobs(path_delay, lags, code))))

    points = run(CURVE_COARSE)
    points.update(run(fine_lags(points)))
    return assembled_curve(points, code)


def filter_deck(name, capacitance, fast=False):
    """Filter with the top's wire loads and the measured control port, a floating AC current into its pump pair.

    The port is a capacitor of the value measured on the oscillator at the corner, the
    stand-in for the oscillator in this deck. The sweep ends at half the reference, which
    bounds what the sampled loop sees; above it the split R3 with its switch junctions
    departs from a single pole by a few per cent.
    """
    pump_wire, control_wire = top_wire("pump_p"), top_wire("ctrl_p")
    return f"""
.options method=trap
{supplies()}
{logic_levels({"fl": int(fast)})}
xlpf vdda 0 fl ctrl_p ctrl_n pump_p pump_n lpf
xwire_pump_p pump_p 0 cparasitic c={pump_wire:.4e}
xwire_pump_n pump_n 0 cparasitic c={pump_wire:.4e}
xwire_ctrl_p ctrl_p 0 cparasitic c={control_wire:.4e}
xwire_ctrl_n ctrl_n 0 cparasitic c={control_wire:.4e}
* oscillator control port as measured
cport_p ctrl_p 0 {capacitance:.5e}
cport_n ctrl_n 0 {capacitance:.5e}
iinject pump_n pump_p dc 0 ac 1
rhold_p pump_p common 1e9
rhold_n pump_n common 1e9
vcommon common 0 {COMMON}
.include "{STANDARD_CELLS}"
.control
set num_threads=1
ac dec 8 1e4 {REFERENCE / 2:.4e}
wrdata {name}.txt v(pump_p)-v(pump_n) v(ctrl_p)-v(ctrl_n)
.endc
"""


def fit_filter(path):
    """Half-circuit filter values fitted to the measured differential impedances.

    A floating unit current drives the drawn network, whose half circuit sees half the
    differential voltage per ampere. The fit is bounded in log space, and a fit that fails,
    leaves a value that is not finite, or misses the measurement by more than its tolerance
    raises SimulationError.
    """
    from scipy.optimize import least_squares

    from model.filter import Filter

    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path.name}: no data written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise spice.SimulationError(f"{path.name}: unreadable ({failure})") from None
    if data.shape[1] != 6 or data.shape[0] < 8:
        raise spice.SimulationError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, expected 6 columns")
    if not numpy.all(numpy.isfinite(data)):
        raise spice.SimulationError(f"{path.name}: a value is not finite")
    frequency = data[:, 0]
    pump = (data[:, 1] + 1j * data[:, 2]) / 2
    oscillator = (data[:, 4] + 1j * data[:, 5]) / 2
    if numpy.any(frequency <= 0) or numpy.any(numpy.abs(pump) == 0) or numpy.any(numpy.abs(oscillator) == 0):
        raise spice.SimulationError(f"{path.name}: a frequency or impedance is zero")
    s = 2j * math.pi * frequency
    names = ("c1", "r1", "c2", "r3", "c3")
    low = numpy.log([FIT_BOUNDS[name][0] for name in names])
    high = numpy.log([FIT_BOUNDS[name][1] for name in names])

    def impedances(values):
        c1, r1, c2, r3, c3 = numpy.exp(values)
        zero = 1 / (r1 + 1 / (s * c1))
        pole = 1 / (r3 + 1 / (s * c3))
        node = 1 / (s * c2 + zero + pole)
        return node, node / (1 + s * r3 * c3)

    def residual(values):
        node, far = impedances(values)
        return numpy.concatenate([numpy.log(node / pump).view(float), numpy.log(far / oscillator).view(float)])

    # starts: the lowest point's capacitance split across the three capacitors, resistors spread
    total = float(numpy.median(1 / (numpy.abs(pump[:3]) * numpy.abs(s[:3]))))
    starts = [numpy.log([0.9 * total, r1, 0.05 * total, r3, 0.05 * total]) for r1 in (1e3, 1e4) for r3 in (1e3, 1e4)]
    best = None
    for start in starts:
        start = numpy.clip(start, low + 1e-9, high - 1e-9)
        try:
            with numpy.errstate(all="raise"):
                fit = least_squares(residual, start, bounds=(low, high), x_scale=1.0, max_nfev=2000)
        except (ValueError, FloatingPointError, ZeroDivisionError, numpy.linalg.LinAlgError):
            continue
        if fit.success and numpy.all(numpy.isfinite(fit.x)) and (best is None or fit.cost < best.cost):
            best = fit
    if best is None:
        raise spice.SimulationError(f"{path.name}: the filter fit found no finite solution")
    node, far = impedances(best.x)
    miss = numpy.maximum(numpy.abs(node / pump - 1), numpy.abs(far / oscillator - 1))
    allowed = numpy.where(frequency <= FIT_CORNER, FIT_TOLERANCE, FIT_TOLERANCE_HIGH)
    if not numpy.all(miss <= allowed):
        worst = int(numpy.argmax(miss / allowed))
        raise spice.SimulationError(f"filter fit misses the measured impedance by {100 * miss[worst]:.1f} % "
                                    f"at {frequency[worst] / 1e6:.2f} MHz")
    values = dict(zip(names, (float(value) for value in numpy.exp(best.x))))
    if not all(math.isfinite(value) for value in values.values()):
        raise spice.SimulationError("the filter fit gave a value that is not finite")
    return Filter(**values)


def filter_network(folder, capacitance, fast=False):
    """The filter's half circuit at the corner, loaded by the oscillator's measured control port."""
    name = "filter_fast" if fast else "filter"
    spice.run(name, spice.deck("filter impedance" + (" in fast-lock" if fast else ""), filter_deck(name, capacitance, fast)), folder=folder)
    network = fit_filter(Path(folder) / f"{name}.txt")
    # the fitted c3 holds the port and the lines' own wire capacitance beyond R3
    if not capacitance <= network.c3 <= 1.25 * capacitance + 0.5e-12:
        raise spice.SimulationError(f"fitted C3 {network.c3 * 1e12:.2f} pF does not match the measured port {capacitance * 1e12:.2f} pF")
    log(f"filter{' in fast-lock' if fast else ''} (half circuit): C1 {network.c1 * 1e12:.1f} pF, R1 {network.r1:.0f} ohm, "
        f"C2 {network.c2 * 1e12:.2f} pF, R3 {network.r3:.0f} ohm, C3 {network.c3 * 1e12:.2f} pF for a {capacitance * 1e12:.2f} pF port")
    return network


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


def reference_delay(folder, behavioural=()):
    """Time from the start of the reference source's edge to the reference crossing at the detector."""
    spice.run("reference", spice.deck("reference path", reference_path_deck(behavioural)), folder=folder)
    delay = first_crossing(Path(folder) / "reference.txt", 1, 1, 0.0) - 2e-9
    log(f"reference path: {delay * 1e12:.0f} ps from source to detector")
    return delay
