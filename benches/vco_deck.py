import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SimulationError, corner, deck, run, table  # noqa: E402
from vco_measure import MeasureError, frequency, peak_to_peak  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEP = "6p"
RETRY_FIRST = "1p"
SETTLE = 5e-9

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
"""

REAL_DIVIDER = """
* divider at ratio 16; its first cell and the input rebias of mmd load odiv
xdiv vdda 0 odiv_p odiv_n 0 0 0 0 divref div_p div_n mmd
xwdp div_p 0 cparasitic c=20f
xwdn div_n 0 cparasitic c=20f
"""


def real_divider():
    """The divider's deck lines; the bench must list mmd_cell so that the netlist holds the cell."""
    text = corner()["netlist"].read_text()
    if re.search(r"(?im)^\s*\.subckt\s+mmd_cell\b", text) is None:
        raise SimulationError("the netlist has no mmd_cell, so the divider cannot load the oscillator")
    return REAL_DIVIDER


def body(band, differential, common=0.9, stop="10n", probes="v(tank_p) v(tank_n)", name="wave", first=STEP, divider=False):
    here = corner()
    high, low = common + differential / 2, common - differential / 2
    return f"""
* supplies and references; vreg stands in for the regulator and vbg for the bandgap
vdda vdda 0 {here['vdd']}
vreg vreg 0 1.4
vvbg vbg 0 1.2
xbias vdda 0 vbg iref bufref divref c2cref rxref pfdref cpref bias

* control lines through 100 ohm
vcp cp 0 {high}
vcn cn 0 {low}
xrcp cp ctrl_p 0 rppd w=1u l=0.13u
xrcn cn ctrl_n 0 rppd w=1u l=0.13u
xccp ctrl_p 0 cap_cmim w=20u l=20u
xccn ctrl_n 0 cap_cmim w=20u l=20u

* band bits from 1.2 V CMOS
vb0 band0 0 {here['vddl'] * (band & 1)}
vb1 band1 0 {here['vddl'] * (band >> 1)}

* start-up kick through 20 fF, gone after 150 ps
vkick kick 0 pulse(0 1 100p 50p 50p 1 2)
xkick kick tank_p cparasitic c=20f

xcoil tank_p tank_n vreg 0 coil
xvco vreg vdda 0 tank_p tank_n ctrl_p ctrl_n band0 band1 iref odiv_p odiv_n obuf_p obuf_n vco
{real_divider() if divider else EQUIVALENT_DIVIDER}
* output buffer into the off-chip 100 ohm load, with pad and ESD capacitance estimated at 150 fF a side
xbuf vdda 0 obuf_p obuf_n bufref out_p out_n outbuf
xpadp out_p 0 cparasitic c=150f
xpadn out_n 0 cparasitic c=150f
xload out_p out_n Rparasitic r=100 tc1=0

.control
tran {first} {stop} 0 {STEP}
wrdata {name}.dat {probes}
.endc
"""


def transient(name, band, differential, common=0.9, stop="10n", probes="v(tank_p) v(tank_n)", divider=False):
    """Run one oscillator transient and return its columns."""
    includes = [ROOT / "circuits" / "mmd.sp"] if divider else []
    try:
        run(name, deck(f"* oscillator {name}", body(band, differential, common, stop, probes, name, divider=divider), includes))
    except SimulationError as error:
        # From a few operating points the PSP varactors stop the first time step at 60 fs; a second
        # run with a 1 ps first step clears it and gives the same frequency within 0.01 %.
        if "timestep too small" not in str(error).lower():
            raise
        run(name, deck(f"* oscillator {name}", body(band, differential, common, stop, probes, name, RETRY_FIRST, divider), includes))
    return table(corner()["folder"] / f"{name}.dat", len(probes.split()))


def tank_frequency(name, band, differential, common=0.9, divider=False):
    time, tank_p, tank_n = transient(name, band, differential, common, divider=divider)
    try:
        return frequency(time, tank_p - tank_n, start=SETTLE)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def output_swing(name, band, differential):
    time, tank_p, tank_n, out_p, out_n = transient(name, band, differential, probes="v(tank_p) v(tank_n) v(out_p) v(out_n)")
    try:
        return frequency(time, tank_p - tank_n, start=SETTLE), peak_to_peak(time, out_p - out_n, start=SETTLE)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
