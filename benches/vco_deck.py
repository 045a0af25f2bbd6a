import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SimulationError, corner, deck, run, table  # noqa: E402
from ldo import node_voltages  # noqa: E402
from vco_measure import MeasureError, amplitude, frequency, peak_to_peak, step_capacitance  # noqa: E402

STEP = "6p"
RETRY_FIRST = "1p"
# the oscillator's amplitude control and the regulator settle about 25 ns after start-up
SETTLE = 24e-9
STOP = 30e-9

# The control step for the port capacitance comes after the frequency window, and its charge is
# read from 32 ns, because the swing still drifts by 1 % before that and moves the pins' charge.
CONTROL_STEP = 0.1
CONTROL_SETTLE = 32e-9
CONTROL_STEP_AT = 40e-9
CONTROL_STOP = 48e-9

EQUIVALENT_DIVIDER = """
* divider stand-in of kit devices, an rppd rebias and an npn13G2 pair at 1.5 mA, which loads odiv as
* the first mmd_cell does within 0.1 MHz and runs in a third of the time
xdivtop vdda divbias 0 rppd w=1u l=6.15u
xdivbottom divbias 0 0 rppd w=1u l=16.4u
xdivcap divbias 0 cap_cmim w=36.5u l=36.5u
xdivrp odiv_p divbias 0 rppd w=0.5u l=3.6u
xdivrn odiv_n divbias 0 rppd w=0.5u l=3.6u
xdivq1 divcp odiv_p divemitter 0 npn13G2 Nx=2
xdivq2 divcn odiv_n divemitter 0 npn13G2 Nx=2
xdivload1 vdda divcp 0 rppd w=2u l=1.3u
xdivload2 vdda divcn 0 rppd w=2u l=1.3u
xdivtail divemitter 0 0 rppd w=2u l=1.8u
xdivref divref divref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
"""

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
    """The IP's own supply chain: enable, bandgap, bias and regulator from the analog supply."""
    require("bandgap", "ldo", "bias")
    here = corner()
    return f"""
* supply, enable through the driver's 50 ohm, bandgap, bias and regulator
vdda vdda 0 {supply}
venable enable_source 0 {here['vddl']}
renable enable_source en 50
xbandgap vdda 0 en vbg bandgap
xldo vdda 0 en vbg vreg ldo
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias
* reference inputs of the blocks that are not in this bench
xc2cref c2cref c2cref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrxref rxref rxref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpfdref pfdref pfdref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcpref cpref cpref 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
"""


SEEDS = {}


def nodeset(voltages):
    return ".nodeset " + " ".join(f"v({name})={value:.6f}" for name, value in sorted(voltages.items()))


def seed(supply):
    """The bandgap, bias and regulator's operating point into a resistive load about the oscillator's current."""
    if supply not in SEEDS:
        text = references(supply) + "\nxseedload vreg 0 0 rppd w=2u l=2.4u\n.control\nop\nprint all\n.endc\n"
        voltages = node_voltages(run(f"seed_{supply:.2f}", deck("* oscillator references seed", text)))
        SEEDS[supply] = {name: value for name, value in voltages.items()
                         if name in ("vbg", "vreg") or name.startswith(("xbandgap.", "xldo.", "xbias."))}
    return SEEDS[supply]


def surroundings(band, control_p, control_n):
    here = corner()
    return f"""
* control lines through 100 ohm, metered at the oscillator's pins
vcp cp 0 {control_p}
vcn cn 0 {control_n}
xrcp cp ctrl_line_p 0 rppd w=1u l=0.13u
xrcn cn ctrl_line_n 0 rppd w=1u l=0.13u
xccp ctrl_line_p 0 cap_cmim w=20u l=20u
xccn ctrl_line_n 0 cap_cmim w=20u l=20u
vmeter_p ctrl_line_p ctrl_p 0
vmeter_n ctrl_line_n ctrl_n 0

* band bits from 1.2 V CMOS
vb0 band0 0 {here['vddl'] * (band & 1)}
vb1 band1 0 {here['vddl'] * (band >> 1)}

* start-up kick through 20 fF, gone after 150 ps
vkick kick 0 pulse(0 1 100p 50p 50p 1 2)
xkick kick tank_p cparasitic c=20f

xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n vco
{EQUIVALENT_DIVIDER}
* output buffer into the off-chip 100 ohm load, with pad and ESD capacitance estimated at 150 fF a side
xbuf vdda 0 obuf_p obuf_n bufref out_p out_n outbuf
xpadp out_p 0 cparasitic c=150f
xpadn out_n 0 cparasitic c=150f
xload out_p out_n Rparasitic r=100 tc1=0
"""


def control_step(differential):
    """The differential control step, taken inward from the upper end so that both lines stay within 0.5 to 1.3 V."""
    return -CONTROL_STEP if differential > 0 else CONTROL_STEP


def body(name, band, differential, common, supply, step, stop, probes, first):
    """The transient deck, seeded in two steps: the references alone, then the whole deck with vreg held
    at the seed's value, because Newton's iteration on the whole deck fails from zero at some corners."""
    high, low = common + differential / 2, common - differential / 2
    if step:
        delta = control_step(differential) / 2
        at = CONTROL_STEP_AT
        control_p = f"pwl(0 {high} {at} {high} {at + 50e-12} {high + delta})"
        control_n = f"pwl(0 {low} {at} {low} {at + 50e-12} {low - delta})"
    else:
        control_p, control_n = high, low
    circuit = surroundings(band, control_p, control_n)
    references_seed = seed(supply)
    held = references(supply).replace("xldo vdda 0 en vbg vreg ldo", f"vhold vreg 0 {references_seed['vreg']:.6f}")
    held += nodeset({key: value for key, value in references_seed.items() if not key.startswith("xldo.")})
    held += circuit + ".control\nop\nprint all\n.endc\n"
    voltages = node_voltages(run(f"{name}_seed", deck(f"* oscillator {name} seed", held)))
    voltages = {key: value for key, value in voltages.items() if "#" not in key and not key.startswith(("cp", "cn", "kick", "band"))}
    voltages.update({key: value for key, value in references_seed.items() if key.startswith("xldo.")})
    return f"""
{references(supply)}
{nodeset(voltages)}
{circuit}
.control
tran {first} {stop:g} 0 {STEP}
wrdata {name}.dat {probes}
.endc
"""


def transient(name, band, differential, common=0.9, stop=STOP, probes="v(tank_p) v(tank_n)", supply=None, step=False):
    """Run one oscillator transient and return its columns."""
    supply = corner()["vdd"] if supply is None else supply
    arguments = (name, band, differential, common, supply, step, stop, probes)
    try:
        run(name, deck(f"* oscillator {name}", body(*arguments, STEP)))
    except SimulationError as error:
        # From a few operating points the PSP varactors stop the first time step at 60 fs; a second
        # run with a 1 ps first step clears it and gives the same frequency within 0.01 %.
        if "timestep too small" not in str(error).lower():
            raise
        run(name, deck(f"* oscillator {name}", body(*arguments, RETRY_FIRST)))
    return table(corner()["folder"] / f"{name}.dat", len(probes.split()))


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
