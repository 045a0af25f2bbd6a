import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import FAILURE, SimulationError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIBRARIES = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
)
MODULES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TEMPERATURE = 27
COMMAND = "make tables (python3 sizing/sweep.py)"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_A_NUMBER = re.compile(r"\bnan\b", re.IGNORECASE)

# mos sweep set-up
MOS = {
    "nmos_lv": {"model": "sg13_lv_nmos", "sign": 1, "vds": 0.6, "vgs_top": 1.2, "lengths": (0.13, 0.26, 0.52)},
    "pmos_lv": {"model": "sg13_lv_pmos", "sign": -1, "vds": 0.6, "vgs_top": 1.2, "lengths": (0.13, 0.26, 0.52)},
    "nmos_hv": {"model": "sg13_hv_nmos", "sign": 1, "vds": 1.2, "vgs_top": 3.0, "lengths": (0.45, 0.9, 1.8)},
    "pmos_hv": {"model": "sg13_hv_pmos", "sign": -1, "vds": 1.2, "vgs_top": 3.0, "lengths": (0.4, 0.8, 1.6)},
}
MOS_WIDTH = 10.0
MOS_FINGERS = 4
MOS_STEP = 0.01
GM_ID = tuple(range(5, 26))
PROBE_FREQUENCY = 1e6

# npn sweep set-up
NPN_VCE = 1.0
NPN_EMITTER_LENGTH = 0.9
NPN_CURRENTS_MA = (0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6,
                   0.7, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.5, 3.0)
H21_LEVEL = 5.0

# cml gate set-up
VDDA = 1.8
CML_SWING = 0.3
CML_WIRE = 20e-15
CML_TAILS_MA = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0)
RPPD_SHEET = 260.0
RPPD_CONTACT = 35e-6
RPPD_WIDTH_GROWTH = 0.006


def spiceinit(folder):
    """Start-up file that loads the kit's compact models and holds ngspice to one thread."""
    lines = ["set num_threads=1"] + [f"osdi '{KIT / 'osdi' / name}'" for name in MODULES]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(title):
    lines = [title] + [f".lib {KIT / 'models' / name} {section}" for name, section in LIBRARIES]
    return "\n".join(lines + [f".temp {TEMPERATURE}"])


def simulate(folder, name, text):
    """Run one deck in the sweep folder and return its log; any ngspice failure raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line) or NOT_A_NUMBER.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    return log


def rows(log, tag, width):
    """Every line of a log that begins with tag, as an array of width numbers a row.

    A tagged line that does not hold exactly width numbers raises, and so does a log
    without any tagged line, so that a truncated or garbled run is never read as data.
    """
    found = []
    for number, line in enumerate(log.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        values = fields[1:]
        if len(values) != width or not all(re.fullmatch(NUMBER, value) for value in values):
            raise SimulationError(f"line {number}: garbled '{tag}' row: {line.strip()}")
        found.append([float(value) for value in values])
    if not found:
        raise SimulationError(f"no '{tag}' rows in the log")
    data = numpy.array(found)
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"'{tag}' rows hold a value that is not finite")
    return data


def interpolate(x, y, targets, logarithmic=False):
    """y at each target of x by linear (or log-y) interpolation; None outside the samples."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise SimulationError("interpolation needs two or more matching samples")
    order = numpy.argsort(x)
    x, y = x[order], y[order]
    if numpy.any(numpy.diff(x) <= 0):
        raise SimulationError("interpolation needs distinct samples")
    if logarithmic:
        if numpy.any(y <= 0):
            raise SimulationError("log interpolation of a value that is not positive")
        y = numpy.log(y)
    result = []
    for target in targets:
        if target < x[0] or target > x[-1]:
            result.append(None)
            continue
        value = float(numpy.interp(target, x, y))
        result.append(math.exp(value) if logarithmic else value)
    return result


def inversion_branch(gm_id):
    """First index of the run at the top of the bias sweep over which gm/ID falls steadily.

    Walk down from the highest bias while gm/ID keeps rising: the long-channel hv devices
    show a second, leakage-made rise of gm/ID below about 0.2 V that is not inversion.
    """
    gm_id = numpy.asarray(gm_id, dtype=float)
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if gm_id.size - start < 3:
        raise SimulationError("gm/ID does not fall with bias at the top of the sweep")
    return start


def peak(x, y):
    """The x at which y is largest, with that y."""
    index = int(numpy.argmax(y))
    return float(x[index]), float(y[index])


def unity_extrapolation(frequency, h21, level=H21_LEVEL):
    """fT as level times the frequency at which |h21| falls through level."""
    frequency = numpy.asarray(frequency, dtype=float)
    h21 = numpy.asarray(h21, dtype=float)
    below = numpy.nonzero(h21 <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise SimulationError(f"|h21| does not fall through {level} inside the sweep")
    k = below[0]
    fraction = math.log(h21[k - 1] / level) / math.log(h21[k - 1] / h21[k])
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return level * crossing


def write_table(path, note, columns, data):
    """A csv whose first line says how it was made; None is written as an empty field."""
    def cell(value, digits):
        return "" if value is None else f"{value:.{digits}g}"

    lines = [f"# generated by sizing/sweep.py with {COMMAND}; {note}"]
    lines.append(",".join(name for name, _ in columns))
    for row in data:
        lines.append(",".join(cell(value, digits) for value, (_, digits) in zip(row, columns)))
    path.write_text("\n".join(lines) + "\n")


def mos_deck(device, length):
    setup = MOS[device]
    sign = setup["sign"]
    steps = int(round(setup["vgs_top"] / MOS_STEP))
    biases = " ".join(f"{sign * k * MOS_STEP:.4f}" for k in range(1, steps + 1))
    angular_frequency = 2 * math.pi * PROBE_FREQUENCY
    return f"""{header(f"{device} l={length}u")}
vd d 0 dc {sign * setup['vds']} ac 0
vg g 0 dc 0 ac 1
xm d g 0 0 {setup['model']} w={MOS_WIDTH}u l={length}u ng={MOS_FINGERS}
.control
foreach bias {biases}
  alter vg dc = $bias
  alter vg acmag = 1
  alter vd acmag = 0
  op
  let drain = abs(i(vd))
  set drain = "$&drain"
  ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
  let gm = real(-i(vd))
  let cgg = imag(-i(vg)) / {angular_frequency:.6e}
  set gm = "$&gm"
  set cgg = "$&cgg"
  alter vg acmag = 0
  alter vd acmag = 1
  ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
  let gds = real(-i(vd))
  echo point $bias $drain $gm $cgg $&gds
  destroy all
end
.endc
.end
"""


def mos_table(device, logs):
    """Rows at each gm/ID of GM_ID: per length vgs, ID/W, fT and gm/gds."""
    columns = [("gm_id_per_v", 3)]
    per_length = []
    for length, log in zip(MOS[device]["lengths"], logs):
        bias, drain, gm, cgg, gds = rows(log, "point", 5).T
        if numpy.any(drain <= 0) or numpy.any(cgg <= 0) or numpy.any(gds <= 0):
            raise SimulationError(f"{device} l={length}u: current, Cgg or gds not positive")
        efficiency = gm / drain
        start = inversion_branch(efficiency)
        part = slice(start, None)
        x = efficiency[part]
        density = drain[part] / MOS_WIDTH * 1e6
        transit = gm[part] / (2 * math.pi * cgg[part]) / 1e9
        per_length.append([
            interpolate(x, abs(bias[part]), GM_ID),
            interpolate(x, density, GM_ID, logarithmic=True),
            interpolate(x, transit, GM_ID, logarithmic=True),
            interpolate(x, gm[part] / gds[part], GM_ID, logarithmic=True),
        ])
        tag = f"{length:g}".replace(".", "p")
        columns += [(f"vgs_v_l{tag}", 3), (f"id_w_ua_um_l{tag}", 3), (f"ft_ghz_l{tag}", 3), (f"gm_gds_l{tag}", 3)]
    data = []
    for index, target in enumerate(GM_ID):
        row = [float(target)]
        for block in per_length:
            row += [series[index] for series in block]
        data.append(row)
    return columns, data


def npn_dc_deck():
    biases = " ".join(f"{0.60 + 0.002 * k:.3f}" for k in range(201))
    return f"""{header("npn13G2 gummel")}
vc c 0 dc {NPN_VCE}
vb b 0 dc 0.7
xq c b 0 0 npn13G2 Nx=1
.control
foreach bias {biases}
  alter vb dc = $bias
  op
  let collector = -i(vc)
  let base = -i(vb)
  echo gummel $bias $&collector $&base
  destroy all
end
.endc
.end
"""


def npn_bias(log):
    """Vbe for each collector current of NPN_CURRENTS_MA, from the Gummel sweep."""
    vbe, collector, base = rows(log, "gummel", 3).T
    if numpy.any(collector <= 0) or numpy.any(numpy.diff(collector) <= 0):
        raise SimulationError("collector current does not rise with Vbe")
    targets = [current * 1e-3 for current in NPN_CURRENTS_MA]
    bias = interpolate(numpy.log(collector), vbe, numpy.log(targets))
    if any(value is None for value in bias):
        raise SimulationError("the Gummel sweep does not span the collector currents")
    return bias


def npn_ac_deck(biases):
    listed = " ".join(f"{value:.5f}" for value in biases)
    return f"""{header("npn13G2 current gain")}
vc c 0 dc {NPN_VCE} ac 0
vb b 0 dc 0.7 ac 1
xq c b 0 0 npn13G2 Nx=1
.control
foreach bias {listed}
  alter vb dc = $bias
  op
  let collector = -i(vc)
  let base = -i(vb)
  set collector = "$&collector"
  set base = "$&base"
  ac dec 20 1e6 1e12
  let h21 = abs(i(vc) / i(vb))
  echo bias $bias $collector $base
  echo gain $bias $&h21
  destroy all
end
ac dec 20 1e6 1e12
let hertz = real(frequency)
echo frequency $&hertz
.endc
.end
"""


def npn_table(log):
    frequency = rows(log, "frequency", 121)[0]
    bias = rows(log, "bias", 3)
    gain = rows(log, "gain", 122)
    if len(bias) != len(NPN_CURRENTS_MA) or len(gain) != len(bias):
        raise SimulationError("npn current-gain run is incomplete")
    data = []
    for (vbe, collector, base), line in zip(bias, gain):
        if line[0] != vbe:
            raise SimulationError(f"current gain at {line[0]} V listed against bias {vbe} V")
        transit = unity_extrapolation(frequency, line[1:]) / 1e9
        milliamps = collector * 1e3
        data.append([milliamps, milliamps / NPN_EMITTER_LENGTH, vbe, collector / base, transit])
    columns = [("ic_ma", 3), ("ic_ma_per_um", 3), ("vbe_v", 4), ("beta", 3), ("ft_ghz", 3)]
    return columns, data


def rppd_geometry(resistance, tail):
    """Width and length of an rppd load of the given resistance.

    Width grows with the tail (1, 2 or 4 um) so that the 35 ohm um contact term stays
    a small part of the low-value loads; length then follows from the sheet resistance.
    """
    width = 1.0 if tail <= 1.0e-3 else 2.0 if tail <= 2.0e-3 else 4.0
    contact = 2 * RPPD_CONTACT / (width * 1e-6)
    if resistance <= contact * 1.5:
        raise SimulationError(f"rppd of {resistance:.0f} ohm is mostly contact at {width} um width")
    length = (resistance - contact) * (width + RPPD_WIDTH_GROWTH) / RPPD_SHEET
    return width, length


def pair_size(tail, peak_current):
    """Emitters of each pair device, so that the full tail stays at or below peak fT."""
    return max(1, math.ceil(tail / peak_current - 1e-9))


def cml_gate_subcircuit():
    return """.subckt cml_gate in_p in_n out_p out_n vdda vssa reference pair=1 rw=1u rl=1u
* pair emitters keep the full tail at or below the peak-fT current
xqp out_n in_p emitter vssa npn13G2 Nx=pair
xqn out_p in_n emitter vssa npn13G2 Nx=pair
* loads of swing / tail, wider at high tails to dilute the contact resistance
xrp vdda out_n vssa rppd w=rw l=rl
xrn vdda out_p vssa rppd w=rw l=rl
* tail mirrored 1:1 from the reference diode
xqt emitter reference vssa vssa npn13G2 Nx=pair
.ends cml_gate
"""


def clock_wave(high, low, period, cycles, delay=0.2e-9, edge=40e-12):
    """PWL clock that starts at the midpoint and toggles every half period.

    A balanced start keeps the pairs from opening at full Vbe in the first operating-point
    iteration, where VBIC's self-heating node otherwise reports a NaN temperature and
    ngspice falls back to gmin stepping.
    """
    points = [(0.0, (high + low) / 2)]
    level = (high + low) / 2
    for half in range(2 * cycles):
        start = delay + half * period / 2
        target = high if half % 2 == 0 else low
        points += [(start, level), (start + edge, target)]
        level = target
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def cml_deck(tail, pair, width, length):
    period = 2e-9
    return f"""{header(f"cml gate tail={tail * 1e3:g}mA")}
{cml_gate_subcircuit()}
vdda vdda 0 dc {VDDA}
* reference currents stand in for the iref lines of bias, one diode per gate
iref1 vdda reference1 dc {tail}
xd1 reference1 reference1 0 0 npn13G2 Nx={pair}
iref2 vdda reference2 dc {tail}
xd2 reference2 reference2 0 0 npn13G2 Nx={pair}
iref3 vdda reference3 dc {tail}
xd3 reference3 reference3 0 0 npn13G2 Nx={pair}
iref4 vdda reference4 dc {tail}
xd4 reference4 reference4 0 0 npn13G2 Nx={pair}
* clock at cml levels with 40 ps edges through 50 ohm
vsp source_p 0 {clock_wave(VDDA, VDDA - CML_SWING, period, 3)}
vsn source_n 0 {clock_wave(VDDA - CML_SWING, VDDA, period, 3)}
rsp source_p a_p 50
rsn source_n a_n 50
* shaping gate, gate under test, its fan-out and that gate's own load
x1 a_p a_n b_p b_n vdda 0 reference1 cml_gate pair={pair} rw={width:.4f}u rl={length:.4f}u
x2 b_p b_n c_p c_n vdda 0 reference2 cml_gate pair={pair} rw={width:.4f}u rl={length:.4f}u
x3 c_p c_n d_p d_n vdda 0 reference3 cml_gate pair={pair} rw={width:.4f}u rl={length:.4f}u
x4 d_p d_n e_p e_n vdda 0 reference4 cml_gate pair={pair} rw={width:.4f}u rl={length:.4f}u
* wire on every line
xwire_b_p b_p 0 cparasitic c={CML_WIRE:.3e}
xwire_b_n b_n 0 cparasitic c={CML_WIRE:.3e}
xwire_c_p c_p 0 cparasitic c={CML_WIRE:.3e}
xwire_c_n c_n 0 cparasitic c={CML_WIRE:.3e}
xwire_d_p d_p 0 cparasitic c={CML_WIRE:.3e}
xwire_d_n d_n 0 cparasitic c={CML_WIRE:.3e}
.options method=trap
.control
tran 0.5p {3 * period + 0.2e-9:.4e} 0 0.5p
meas tran rise_in when v(b_p)=v(b_n) rise=1 td={period:.4e}
meas tran rise_out when v(c_p)=v(c_n) rise=1 td={period:.4e}
meas tran fall_in when v(b_p)=v(b_n) fall=1 td={1.5 * period:.4e}
meas tran fall_out when v(c_p)=v(c_n) fall=1 td={1.5 * period:.4e}
meas tran low avg v(c_p) from={1.8 * period:.4e} to={2 * period + 0.2e-9:.4e}
meas tran high avg v(c_p) from={2.3 * period + 0.2e-9:.4e} to={2.5 * period + 0.2e-9:.4e}
let slope = v(c_p) - v(c_n)
meas tran edge_start when slope={-0.6 * CML_SWING} rise=1 td={period:.4e}
meas tran edge_end when slope={0.6 * CML_SWING} rise=1 td={period:.4e}
echo gate {tail:.4e} $&rise_in $&rise_out $&fall_in $&fall_out $&high $&low $&edge_start $&edge_end
.endc
.end
"""


def cml_row(log, tail, pair, width, length):
    ((current, rise_in, rise_out, fall_in, fall_out, high, low, edge_start, edge_end),) = rows(log, "gate", 9)
    if abs(current - tail) > 1e-6 * tail:
        raise SimulationError("cml run answered for another tail current")
    rise = rise_out - rise_in
    fall = fall_out - fall_in
    if rise <= 0 or fall <= 0 or edge_end <= edge_start:
        raise SimulationError(f"cml gate at {tail * 1e3:g} mA: delay or edge not positive")
    delay = (rise + fall) / 2 * 1e12
    transition = (edge_end - edge_start) * 1e12
    return [tail * 1e3, pair, CML_SWING / tail, width, length, (high - low) * 1e3, delay, transition]


def sweep(build, out, only=None):
    build.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(build)
    bias_note = f"typical corner (mos_tt, hbt_typ, res_typ, cap_typ), {TEMPERATURE} C"
    done = []

    for device, setup in MOS.items():
        if only and device not in only:
            continue
        logs = [simulate(build, f"{device}_l{length:g}", mos_deck(device, length)) for length in setup["lengths"]]
        columns, data = mos_table(device, logs)
        note = (f"{bias_note}; {setup['model']} w={MOS_WIDTH:g}u ng={MOS_FINGERS}, |vds|={setup['vds']} V, "
                f"vsb=0; fT = gm / (2 pi Cgg) at {PROBE_FREQUENCY / 1e6:g} MHz")
        write_table(out / f"{device}.csv", note, columns, data)
        done.append(device)

    if not only or "npn" in only or "cml" in only:
        gummel = simulate(build, "npn_gummel", npn_dc_deck())
        log = simulate(build, "npn_gain", npn_ac_deck(npn_bias(gummel)))
        columns, data = npn_table(log)
        note = (f"{bias_note}; npn13G2 Nx=1 ({NPN_EMITTER_LENGTH} um emitter), vce={NPN_VCE} V, self-heating on; "
                f"fT = {H21_LEVEL:g} x f at |h21| = {H21_LEVEL:g}")
        write_table(out / "npn.csv", note, columns, data)
        done.append("npn")

    if not only or "cml" in only:
        currents = [row[0] * 1e-3 for row in data]
        peak_current, _ = peak(currents, [row[4] for row in data])
        table = []
        for tail in CML_TAILS_MA:
            tail = tail * 1e-3
            pair = pair_size(tail, peak_current)
            width, length = rppd_geometry(CML_SWING / tail, tail)
            log = simulate(build, f"cml_{tail * 1e3:g}ma", cml_deck(tail, pair, width, length))
            table.append(cml_row(log, tail, pair, width, length))
        columns = [("tail_ma", 3), ("pair_nx", 2), ("load_ohm", 4), ("load_w_um", 3), ("load_l_um", 3),
                   ("swing_mv", 3), ("delay_ps", 3), ("edge_ps", 3)]
        note = (f"{bias_note}; vdda={VDDA} V, npn13G2 pair and 1:1 mirrored tail, rppd loads for "
                f"{CML_SWING * 1e3:g} mV, fan-out of one gate plus {CML_WIRE * 1e15:g} fF a line")
        write_table(out / "cml_gate.csv", note, columns, table)
        done.append("cml")
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing tables from ngspice sweeps at the typical corner.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "sizing")
    parser.add_argument("--only", nargs="*", choices=list(MOS) + ["npn", "cml"])
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        done = sweep(arguments.build, arguments.out, arguments.only)
    except SimulationError as failure:
        print(f"sweep failed: {failure}", file=sys.stderr)
        return 1
    print(f"tables {' '.join(done)} written in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
