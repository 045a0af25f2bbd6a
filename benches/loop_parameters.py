import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import characterise  # noqa: E402
import spice  # noqa: E402
from model import parameters as reader  # noqa: E402

REFERENCE = 125e6
CODES = reader.CODES
BANDS = reader.BANDS
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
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


def assembled(corner, bands, currents, pulses, network, network_fast, icp_table):
    """The parameters file's mapping from characterise's band, pump and filter figures.

    The control port's capacitance and the divider delay are the medians over every
    tuning point, and the common-mode gain is the largest of the bands that measured it.
    """
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    gains = [band.common_mode_gain for band in bands if math.isfinite(band.common_mode_gain)]
    if not gains:
        raise ParameterError("no band has a measured common-mode gain")
    common = max(gains, key=abs)

    def half_circuit(network):
        return {"c1": network.c1, "r1": network.r1, "c2": network.c2, "r3": network.r3, "c3": network.c3,
                "line": getattr(network, "line", 0.0)}

    return checked({
        "corner": corner,
        "reference_hz": REFERENCE,
        "bands": [{"band": band.band, "controls_v": list(band.controls), "frequencies_hz": list(band.frequencies)} for band in bands],
        "control_capacitance_f": port,
        "common_mode_gain_hz_per_v": float(common),
        "pump": {"up_a": list(currents.up), "down_a": list(currents.down), "fast_ratio": currents.fast_ratio,
                 "reset_s": pulses.reset, "intercept_s": pulses.intercept, "common_mode_charge_c": pulses.common_mode_charge},
        "filter": half_circuit(network),
        "filter_fast": half_circuit(network_fast),
        "divider_delay_s": float(numpy.median([band.divider_delay for band in bands])),
        "icp_table": icp_table,
    })


def measure(folder, corner, icp_table, workers=2):
    """Every block figure of the parameters file from the corner's transistors, through characterise."""
    # the divider delay's run, the longest, starts first in the tuning runs' pool
    bands = characterise.oscillator(folder, workers=workers, divider=False, common_bands=(characterise.BANDS[-1],),
                                    also=[characterise.divider_delay_job(folder)])
    divider_delay = characterise.read_divider_delay(folder)
    bands = tuple(dataclasses.replace(band, divider_delay=divider_delay) for band in bands)
    currents = characterise.pump_currents(folder)
    delay = characterise.reference_delay(folder)
    pulses = characterise.pump_gain(folder, delay, workers=workers)
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    network = characterise.filter_network(folder, port)
    network_fast = characterise.filter_network(folder, port, fast=True)
    centre = (currents.up[pulses.code] + currents.down[pulses.code]) / 2
    characterise.log(f"pump code {pulses.code}: {pulses.gain * 1e6:.0f} uA from the pulse runs against {centre * 1e6:.0f} uA held on")
    return assembled(corner, bands, currents, pulses, network, network_fast, icp_table)
