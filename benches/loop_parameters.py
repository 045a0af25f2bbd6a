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

REFERENCE = 125e6
CODES = 16
BANDS = 4
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
FILTER_KEYS = ("c1", "r1", "c2", "r3", "c3", "line")
PUMP_KEYS = ("up_a", "down_a", "fast_ratio", "reset_s", "intercept_s", "common_mode_charge_c")
KEYS = ("corner", "reference_hz", "bands", "control_capacitance_f", "common_mode_gain_hz_per_v", "pump",
        "filter", "filter_fast", "divider_delay_s", "icp_table")
FILE_NAME = "loop_parameters.json"


class ParameterError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _numbers(values, name, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"{name} must hold {count} numbers")
    return [_number(value, f"{name}[{k}]") for k, value in enumerate(values)]


def _network(values, name):
    if not isinstance(values, dict) or set(values) != set(FILTER_KEYS):
        raise ParameterError(f"{name} must hold exactly {', '.join(FILTER_KEYS)}")
    checked = {key: _number(values[key], f"{name}.{key}") for key in FILTER_KEYS}
    if any(checked[key] <= 0 for key in FILTER_KEYS if key != "line") or checked["line"] < 0:
        raise ParameterError(f"{name} holds a value that is not positive")
    return checked


def checked(parameters):
    """The loop parameters in the shared file's layout, each key present and every number finite."""
    if not isinstance(parameters, dict):
        raise ParameterError("loop parameters must be a mapping")
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise ParameterError(f"loop parameters missing {missing}, unknown {extra}")
    if not isinstance(parameters["corner"], str) or not parameters["corner"]:
        raise ParameterError("corner must be a name")

    bands = parameters["bands"]
    if not isinstance(bands, list) or [item.get("band") if isinstance(item, dict) else None for item in bands] != list(range(BANDS)):
        raise ParameterError(f"bands must list bands 0 to {BANDS - 1} in order")
    tidy_bands = []
    for item in bands:
        if set(item) != {"band", "controls_v", "frequencies_hz"}:
            raise ParameterError(f"band {item['band']} must hold band, controls_v and frequencies_hz")
        controls = _numbers(item["controls_v"], f"band {item['band']} controls_v", len(CONTROLS))
        frequencies = _numbers(item["frequencies_hz"], f"band {item['band']} frequencies_hz", len(CONTROLS))
        if any(b <= a for a, b in zip(controls, controls[1:])) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise ParameterError(f"band {item['band']} tuning does not rise with the control")
        tidy_bands.append({"band": item["band"], "controls_v": controls, "frequencies_hz": frequencies})

    pump = parameters["pump"]
    if not isinstance(pump, dict) or set(pump) != set(PUMP_KEYS):
        raise ParameterError(f"pump must hold exactly {', '.join(PUMP_KEYS)}")
    tidy_pump = {"up_a": _numbers(pump["up_a"], "pump up_a", CODES), "down_a": _numbers(pump["down_a"], "pump down_a", CODES)}
    for key in PUMP_KEYS[2:]:
        tidy_pump[key] = _number(pump[key], f"pump {key}")
    if min(tidy_pump["up_a"] + tidy_pump["down_a"]) <= 0 or tidy_pump["fast_ratio"] <= 0 or tidy_pump["reset_s"] <= 0:
        raise ParameterError("pump currents, fast ratio and reset time must be positive")

    icp_table = parameters["icp_table"]
    if isinstance(icp_table, bool) or not isinstance(icp_table, int) or not 0 <= icp_table < 1 << 28:
        raise ParameterError(f"icp_table = {icp_table!r} is not a 28-bit word")
    tidy = {
        "corner": parameters["corner"],
        "reference_hz": _number(parameters["reference_hz"], "reference_hz"),
        "bands": tidy_bands,
        "control_capacitance_f": _number(parameters["control_capacitance_f"], "control_capacitance_f"),
        "common_mode_gain_hz_per_v": _number(parameters["common_mode_gain_hz_per_v"], "common_mode_gain_hz_per_v"),
        "pump": tidy_pump,
        "filter": _network(parameters["filter"], "filter"),
        "filter_fast": _network(parameters["filter_fast"], "filter_fast"),
        "divider_delay_s": _number(parameters["divider_delay_s"], "divider_delay_s"),
        "icp_table": icp_table,
    }
    if tidy["reference_hz"] <= 0 or tidy["control_capacitance_f"] <= 0:
        raise ParameterError("reference and control capacitance must be positive")
    return tidy


def write(folder, parameters):
    path = Path(folder) / FILE_NAME
    path.write_text(json.dumps(checked(parameters), indent=1) + "\n")
    return path


def read(path):
    try:
        return checked(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as failure:
        raise ParameterError(f"{path}: {failure}") from None


def tuning(parameters):
    """{band: (controls, frequencies)} from the parameters' bands."""
    return {item["band"]: (numpy.array(item["controls_v"]), numpy.array(item["frequencies_hz"])) for item in parameters["bands"]}


def assembled(corner, bands, currents, pulses, network, network_fast, icp_table):
    """The parameters file's mapping from characterise's band, pump and filter figures.

    The control port's capacitance and the divider delay are the medians over every
    tuning point, and the common-mode gain is that of the band with the largest.
    """
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    common = max((band.common_mode_gain for band in bands), key=abs)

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
    bands = characterise.oscillator(folder, workers=workers, divider=False)
    divider_delay = characterise.divider_delay_point(folder)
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
