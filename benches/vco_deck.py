import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import FOLDER, fill, probes as written  # noqa: E402
from spice import SimulationError, corner, table  # noqa: E402
from ldo import node_voltages  # noqa: E402
from vco_measure import MeasureError, amplitude, frequency, peak_to_peak, step_capacitance  # noqa: E402

# first time step; the maximum step, 6 ps, is fixed in the decks
STEP = 6e-12
RETRY_FIRST = 1e-12
# the oscillator's amplitude control and the regulator settle about 25 ns after start-up
SETTLE = 24e-9
STOP = 30e-9

# The control step for the port capacitance comes after the frequency window, and its charge is
# read from 32 ns, because the swing still drifts by 1 % before that and moves the pins' charge.
CONTROL_STEP = 0.1
CONTROL_SETTLE = 32e-9
CONTROL_STEP_AT = 40e-9
CONTROL_STOP = 48e-9

# the divider stand-in, for the benches that build their own oscillator decks
EQUIVALENT_DIVIDER = "\n" + (FOLDER / "equivalent_divider.sp").read_text()
# the decks that write each set of probes, without and with the control step
TRANSIENTS = {False: ("oscillator_frequency", "oscillator_end_point", "oscillator_swing"), True: ("oscillator_control_step",)}

# the thin-oxide devices of the oscillator, as (gate, channel) pairs of its inner nets
OXIDE = [(f"xvco.gp{k}{side}", "ctrl_p") for k in range(1, 5) for side in "pn"]
OXIDE += [("ctrl_n", f"xvco.sn{k}{side}") for k in range(1, 5) for side in "pn"]
OXIDE += [(f"xvco.switch{k}", f"xvco.bank{k}{side}") for k in range(2) for side in "pn"]


def require(*cells):
    """Fail unless the corner's netlist holds every named cell."""
    text = corner()["netlist"].read_text()
    for cell in cells:
        if re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text) is None:
            raise SimulationError(f"the netlist has no {cell}, so the bench cannot build the oscillator's surroundings")


def references(supply):
    """The IP's own supply chain: enable, bandgap, bias and regulator from the analog supply, as the decks'
    fragment, which takes the supply from the parameter supply."""
    require("bandgap", "ldo", "bias")
    return (FOLDER / "oscillator_references.sp").read_text()


SEEDS = {}
SEED_LOCK = threading.Lock()


def nodeset(voltages):
    return ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in sorted(voltages.items()))


def seed(supply):
    """The bandgap, bias and regulator's operating point into a resistive load about the oscillator's current.

    Runs in a pool share one seed a supply, so the first caller solves it while the others wait.
    """
    with SEED_LOCK:
        return dict(_seed(supply))


def _seed(supply):
    if supply not in SEEDS:
        references(supply)
        voltages = node_voltages(fill("oscillator_seed", f"seed_{supply:.2f}", {"supply": supply})[0])
        SEEDS[supply] = {name: value for name, value in voltages.items()
                         if name in ("vbg", "vreg") or name.startswith(("xbandgap.", "xldo.", "xbias."))}
    return SEEDS[supply]


def control_step(differential):
    """The differential control step, taken inward from the upper end so that both lines stay within 0.5 to 1.3 V."""
    return -CONTROL_STEP if differential > 0 else CONTROL_STEP


def held(name, band, differential, common, supply):
    """The whole deck's operating point, seeded in two steps: the references alone, then the whole deck with
    vreg held at the seed's value, because Newton's iteration on the whole deck fails from zero at some corners."""
    references_seed = seed(supply)
    parameters = {"supply": supply, "hold": float(f"{references_seed['vreg']:.6f}"), "band": band, "common": common,
                  "differential": differential}
    start = sorted((key, value) for key, value in references_seed.items() if not key.startswith("xldo."))
    voltages = node_voltages(fill("oscillator_held", f"{name}_seed", parameters, nodeset=start)[0])
    voltages = {key: value for key, value in voltages.items() if "#" not in key and not key.startswith(("cp", "cn", "kick", "band"))}
    voltages.update({key: value for key, value in references_seed.items() if key.startswith("xldo.")})
    return voltages


def transient_deck(probes, step):
    """The oscillator deck that writes these probes, with or without the control step."""
    for deck in TRANSIENTS[bool(step)]:
        if written(deck)[1] == probes.split():
            return deck
    raise SimulationError(f"no oscillator deck writes {probes}{' and steps the control' if step else ''}")


def transient(name, band, differential, common=0.9, stop=STOP, probes="v(tank_p) v(tank_n)", supply=None, step=False):
    """Run one oscillator transient and return its columns."""
    supply = corner()["vdd"] if supply is None else supply
    deck = transient_deck(probes, step)
    start = sorted(held(name, band, differential, common, supply).items())
    parameters = {"supply": supply, "band": band, "common": common, "differential": differential, "first": STEP, "stop": stop}
    if step:
        parameters.update(control_step=control_step(differential), step_at=CONTROL_STEP_AT)
    try:
        folder = fill(deck, name, parameters, nodeset=start)[1]
    except SimulationError as error:
        # From a few operating points the PSP varactors stop the first time step at 60 fs; a second
        # run with a 1 ps first step clears it and gives the same frequency within 0.01 %.
        if "timestep too small" not in str(error).lower():
            raise
        folder = fill(deck, name, dict(parameters, first=RETRY_FIRST), nodeset=start)[1]
    return table(folder / written(deck)[0], len(probes.split()))


def tank_frequency(name, band, differential, common=0.9, supply=None, stop=STOP):
    time, tank_p, tank_n = transient(name, band, differential, common, stop=stop, supply=supply)
    try:
        return frequency(time, tank_p - tank_n, start=SETTLE)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def end_point(name, band, differential, step=False):
    """Frequency, tank and divider-input amplitude a side, the highest thin-oxide stress, and with step the
    capacitance that each control pin shows, at one control point."""
    probes = ["v(tank_p)", "v(tank_n)", "v(odiv_p)", "v(odiv_n)", "i(vmeter_p)", "i(vmeter_n)"]
    probes += [f"v({gate},{channel})" for gate, channel in OXIDE]
    stop = CONTROL_STOP if step else STOP
    columns = transient(name, band, differential, stop=stop, probes=" ".join(probes), step=step)
    time, tank_p, tank_n, odiv_p, odiv_n, current_p, current_n = columns[:7]
    window = time <= STOP
    try:
        result = {
            "frequency": frequency(time[window], (tank_p - tank_n)[window], start=SETTLE),
            "tank": amplitude(time[window], (tank_p - tank_n)[window], start=SETTLE),
            "divider": amplitude(time[window], (odiv_p - odiv_n)[window], start=SETTLE),
            "oxide": max(float(abs(column[time >= SETTLE]).max()) for column in columns[7:]),
        }
        if step:
            delta = control_step(differential) / 2
            result["capacitance_p"] = step_capacitance(time, current_p, CONTROL_SETTLE, CONTROL_STEP_AT, delta)
            result["capacitance_n"] = step_capacitance(time, current_n, CONTROL_SETTLE, CONTROL_STEP_AT, -delta)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    return result


def output_swing(name, band, differential):
    time, tank_p, tank_n, out_p, out_n = transient(name, band, differential, probes="v(tank_p) v(tank_n) v(out_p) v(out_n)")
    try:
        return frequency(time, tank_p - tank_n, start=SETTLE), peak_to_peak(time, out_p - out_n, start=SETTLE)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
