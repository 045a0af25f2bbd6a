import concurrent.futures
import dataclasses
import json
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import spice  # noqa: E402
from model import noise as shaping  # noqa: E402
from model import parameters as reader  # noqa: E402

REFERENCE = 125e6
CODES = reader.CODES
BANDS = reader.BANDS
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
# the bands whose centres are measured first for the channel's band
MIDDLE = characterise.BANDS[1:3]
FILTER_KEYS = reader.FILTER_KEYS
PUMP_KEYS = reader.PUMP_KEYS
KEYS = reader.KEYS
FILE_NAME = "loop_parameters.json"
ParameterError = reader.ParameterError
tuning = reader.tuning


def checked(parameters):
    """The loop parameters in the shared file's layout, each key present and every number finite."""
    return reader.layout(parameters)


def write(folder, parameters):
    path = Path(folder) / FILE_NAME
    path.write_text(json.dumps(checked(parameters), indent=1) + "\n")
    return path


def read(path):
    return reader.read_layout(path)


def assembled(corner, bands, currents, pulses, curve, network, network_fast, icp_table):
    """The parameters file's mapping from characterise's band, pump, charge curve and filter figures.

    The control port's capacitance and the divider delay are the medians over every
    tuning point. Each band carries its common-mode gain at each control, and the file's
    one figure is the largest of the bands' at zero control.
    """
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    missing = [band.band for band in bands if len(band.common_mode_gains) != len(band.controls)]
    if missing:
        raise ParameterError(f"bands {missing} have no common-mode gain at each control")
    common = max((band.common_mode_gain for band in bands), key=abs)

    def half_circuit(network):
        return {"c1": network.c1, "r1": network.r1, "c2": network.c2, "r3": network.r3, "c3": network.c3,
                "line": getattr(network, "line", 0.0)}

    return checked({
        "corner": corner,
        "reference_hz": REFERENCE,
        "bands": [{"band": band.band, "controls_v": list(band.controls), "frequencies_hz": list(band.frequencies),
                   "common_mode_gains_hz_per_v": list(band.common_mode_gains)} for band in bands],
        "control_capacitance_f": port,
        "common_mode_gain_hz_per_v": float(common),
        "pump": {"up_a": list(currents.up), "down_a": list(currents.down), "fast_ratio": currents.fast_ratio,
                 "reset_s": pulses.reset, "intercept_s": pulses.intercept, "common_mode_charge_c": pulses.common_mode_charge,
                 "curve_code": curve.code, "curve_errors_s": list(curve.errors), "curve_charges_c": list(curve.charges),
                 "curve_common_charges_c": list(curve.common_charges)},
        "filter": half_circuit(network),
        "filter_fast": half_circuit(network_fast),
        "divider_delay_s": float(numpy.median([band.divider_delay for band in bands])),
        "icp_table": icp_table,
    })


# ranks in the bench's pool: the channel's band, the charge curve's fine runs and the runs
# that wait on them, then the other centres, the divider's long run and the charge curve's
# coarse runs, then the rest
FIRST, EARLY, LATER = 0, 1, 2


def measure(folder, corner, icp_table, pool, channel=None):
    """Every block figure of the parameters file from the corner's transistors, through characterise, in the bench's pool.

    channel, where given, is (frequency, started): as soon as the band nearest the frequency
    at zero control has all its tuning points, started(band, controls, frequencies, centres)
    is called, and the other tuning runs queue behind the runs of rank FIRST that it submits.
    """
    bands, controls = characterise.BANDS, characterise.CONTROLS
    runs = {}
    lock = threading.Lock()
    chosen = {}
    decided = threading.Event()

    def tune(point, rank):
        with lock:
            if point not in runs:
                runs[point] = pool.submit(rank, characterise.tuning_run, folder, point)
            return runs[point]

    def centre_run(band):
        return runs[(band, 0.0, characterise.COMMON)]

    def choose(_):
        # This runs in the worker that ends a centre's run, before it takes its next run, so
        # that the channel's band is queued ahead of the runs of lower rank.
        with lock:
            if decided.is_set():
                return
            done = {band: centre_run(band).result().frequency for band in bands
                    if (band, 0.0, characterise.COMMON) in runs and centre_run(band).done() and centre_run(band).exception() is None}
            known = {band: done[band] for band in MIDDLE if band in done}
            nearest = shaping.nearest_centre(known, channel[0]) if len(known) == len(MIDDLE) else None
            if nearest is None and len(done) == len(bands):
                known = done
                nearest = shaping.nearest_centre(known, channel[0], every=True)
            if nearest is None:
                return
            chosen.update(band=nearest, centres=known)
        for control in controls:
            tune((nearest, control, characterise.COMMON), FIRST)
        decided.set()

    # the pool's first worker starts with the first run submitted, so the middle centres go first
    for band in sorted(bands, key=lambda band: band not in MIDDLE):
        tune((band, 0.0, characterise.COMMON), FIRST if band in MIDDLE or channel is None else EARLY)
        if channel is not None:
            centre_run(band).add_done_callback(choose)
    divider = pool.submit(EARLY, characterise.divider_delay_run, folder)
    currents = pool.submit(LATER, characterise.pump_currents, folder)
    delay = pool.submit(LATER, characterise.reference_delay, folder)
    if channel is not None:
        while not decided.wait(1.0):
            for band in bands:
                if centre_run(band).done():
                    centre_run(band).result()
        nearest = chosen["band"]
        points = [runs[(nearest, control, characterise.COMMON)].result() for control in controls]
        channel[1](nearest, controls, [point.frequency for point in points], chosen["centres"])
    for point in characterise.tuning_points(bands, controls, bands, characterise.COMMON_CONTROLS):
        tune(point, LATER)
    path_delay = delay.result()

    def curve_runs(lags, rank):
        return {lag: pool.submit(rank, characterise.curve_run, folder, *job)
                for lag, job in zip(lags, characterise.curve_jobs(path_delay, lags))}

    coarse = curve_runs(characterise.CURVE_COARSE, EARLY)
    fine = concurrent.futures.Future()

    def refine(_):
        # This runs in the worker that ends the last coarse run, so that the fine runs queue at once.
        with lock:
            if fine.done() or not all(run.done() for run in coarse.values()):
                return
            try:
                fine.set_result(curve_runs(characterise.fine_lags({lag: run.result() for lag, run in coarse.items()}), FIRST))
            except BaseException as failure:
                fine.set_exception(failure)

    for run in coarse.values():
        run.add_done_callback(refine)
    measured = {point: run.result() for point, run in list(runs.items())}
    bands = characterise.band_figures(measured, bands, controls, bands)
    divider_delay = divider.result()
    bands = tuple(dataclasses.replace(band, divider_delay=divider_delay) for band in bands)
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    networks = [pool.submit(FIRST, characterise.filter_network, folder, port, fast) for fast in (False, True)]
    points = {lag: run.result() for lag, run in {**coarse, **fine.result()}.items()}
    curve = characterise.assembled_curve(points, characterise.CENTRE_CODE)
    pulses = characterise.read_pump_gain(folder)
    currents = currents.result()
    network, network_fast = (run.result() for run in networks)
    centre = (currents.up[pulses.code] + currents.down[pulses.code]) / 2
    characterise.log(f"pump code {pulses.code}: {pulses.gain * 1e6:.0f} uA from the lead and lag runs, {curve.gain * 1e6:.0f} uA "
                     f"at the curve's zero, against {centre * 1e6:.0f} uA held on")
    return assembled(corner, bands, currents, pulses, curve, network, network_fast, icp_table)
