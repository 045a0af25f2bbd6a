import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SimulationError, corner, deck, run, table  # noqa: E402
from vco_measure import MeasureError, frequency, peak_to_peak  # noqa: E402

STEP = "6p"
SETTLE = 6e-9

EQUIVALENT_DIVIDER = """
* first divider cell stand-in until mmd_cell is listed: its rppd rebias to 1.3 V and an npn13G2 pair at 1.5 mA
xdivtop vdda divbias vssa rppd w=1u l=6.15u
xdivbottom divbias vssa vssa rppd w=1u l=16.4u
xdivcap divbias vssa cap_cmim w=36.5u l=36.5u
xdivrp odiv_p divbias vssa rppd w=0.5u l=3.6u
xdivrn odiv_n divbias vssa rppd w=0.5u l=3.6u
xdivq1 divcp odiv_p divemitter vssa npn13G2 Nx=2
xdivq2 divcn odiv_n divemitter vssa npn13G2 Nx=2
xdivload1 vdda divcp vssa rppd w=2u l=1.3u
xdivload2 vdda divcn vssa rppd w=2u l=1.3u
xdivtail divemitter vssa vssa rppd w=2u l=1.8u
"""

REAL_DIVIDER = """
* first divider cell, dividing by 2 with its modulus input held inactive
idiv vdda divref 100u
xmodtop vdda modin_n vssa rppd w=1u l=1.2u
xmodbottom modin_n vssa vssa rppd w=1u l=8.3u
xdiv vdda vssa odiv_p odiv_n vdda modin_n vssa divref divout_p divout_n modout_p modout_n mmd_cell
xwdop divout_p vssa cparasitic c=20f
xwdon divout_n vssa cparasitic c=20f
xwmop modout_p vssa cparasitic c=20f
xwmon modout_n vssa cparasitic c=20f
"""


def real_divider():
    """True when signoff lists mmd_cell for this bench, so its netlist holds the cell."""
    text = corner()["netlist"].read_text()
    return re.search(r"(?im)^\s*\.subckt\s+mmd_cell\b", text) is not None


def body(band, differential, common=0.9, stop="12n", probes="v(tank_p) v(tank_n)", name="wave", ramp=False):
    here = corner()
    high, low = common + differential / 2, common - differential / 2
    if ramp:
        high, low = f"pwl(0 {common} 300p {high})", f"pwl(0 {common} 300p {low})"
    return f"""
* supplies; vreg stands in for the regulator and iref for the bias block
vdda vdda 0 {here['vdd']}
vreg vreg 0 1.4
iref vdda iref 100u
ibuf vdda bufref 100u

* control lines through 100 ohm, so that a ramped start settles within 1 ns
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
{REAL_DIVIDER if real_divider() else EQUIVALENT_DIVIDER}
* output buffer into the off-chip 100 ohm load, with pad and ESD capacitance estimated at 150 fF a side
xbuf vdda 0 obuf_p obuf_n bufref out_p out_n outbuf
xpadp out_p 0 cparasitic c=150f
xpadn out_n 0 cparasitic c=150f
xload out_p out_n Rparasitic r=100 tc1=0

.control
tran {STEP} {stop} 0 {STEP}
wrdata {name}.dat {probes}
.endc
"""


def transient(name, band, differential, common=0.9, stop="12n", probes="v(tank_p) v(tank_n)"):
    """Run one oscillator transient and return its columns."""
    try:
        run(name, deck(f"* oscillator {name}", body(band, differential, common, stop, probes, name)))
    except SimulationError as error:
        # From a few operating points the PSP varactors stop the first time step; a second run that
        # starts at mid-range control and ramps to the point in 300 ps clears it.
        if "timestep too small" not in str(error).lower():
            raise
        run(name, deck(f"* oscillator {name}", body(band, differential, common, stop, probes, name, ramp=True)))
    return table(corner()["folder"] / f"{name}.dat", len(probes.split()))


def tank_frequency(name, band, differential, common=0.9):
    time, tank_p, tank_n = transient(name, band, differential, common)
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
