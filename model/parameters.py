import json
import math
from pathlib import Path

import numpy

from model import pump
from model.filter import Filter
from model.loop import Loop

KEYS = ("corner", "reference_hz", "bands", "control_capacitance_f", "common_mode_gain_hz_per_v", "pump", "filter",
        "filter_fast", "divider_delay_s", "icp_table")
PUMP_KEYS = ("up_a", "down_a", "fast_ratio", "reset_s", "intercept_s", "common_mode_charge_c")
FILTER_KEYS = ("c1", "r1", "c2", "r3", "c3", "line")
BAND_KEYS = ("band", "controls_v", "frequencies_hz")
CODES = 16
POINTS = 5
# cpump's sense resistors, 251 kohm from each line to the sense node
SENSE = 502e3
# common-mode feedback transconductance a line, an estimate until the pump bench reports it
COMMON_FEEDBACK = 50e-6


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"loop parameters: {name} = {value!r} is not a finite number")
    return float(value)


def _numbers(values, name, count):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"loop parameters: {name} must be a list of {count} numbers")
    return [_number(value, f"{name}[{k}]") for k, value in enumerate(values)]


def _mapping(values, keys, name):
    if not isinstance(values, dict):
        raise ValueError(f"loop parameters: {name} is not a mapping")
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"loop parameters: {name} is missing {missing}")
    return values


def checked(parameters):
    """The loop parameters with every key present and every number finite, as plain values."""
    _mapping(parameters, KEYS, "file")
    result = {"corner": parameters["corner"]}
    if not isinstance(result["corner"], str) or not result["corner"]:
        raise ValueError("loop parameters: corner is not a name")
    for key in ("reference_hz", "control_capacitance_f", "common_mode_gain_hz_per_v", "divider_delay_s"):
        result[key] = _number(parameters[key], key)

    bands = parameters["bands"]
    if not isinstance(bands, list) or not bands:
        raise ValueError("loop parameters: bands is not a list of bands")
    result["bands"] = {}
    for index, band in enumerate(bands):
        _mapping(band, BAND_KEYS, f"bands[{index}]")
        number = band["band"]
        if isinstance(number, bool) or not isinstance(number, int) or number in result["bands"]:
            raise ValueError(f"loop parameters: bands[{index}].band = {number!r} is not a new band number")
        controls = numpy.array(_numbers(band["controls_v"], f"bands[{index}].controls_v", POINTS))
        frequencies = numpy.array(_numbers(band["frequencies_hz"], f"bands[{index}].frequencies_hz", POINTS))
        if numpy.any(numpy.diff(controls) <= 0) or numpy.any(numpy.diff(frequencies) <= 0):
            raise ValueError(f"loop parameters: band {number} does not rise with its control")
        result["bands"][number] = (controls, frequencies)

    values = _mapping(parameters["pump"], PUMP_KEYS, "pump")
    result["pump"] = {"up_a": _numbers(values["up_a"], "pump.up_a", CODES),
                      "down_a": _numbers(values["down_a"], "pump.down_a", CODES)}
    for key in PUMP_KEYS[2:]:
        result["pump"][key] = _number(values[key], f"pump.{key}")
    for key in ("filter", "filter_fast"):
        values = _mapping(parameters[key], FILTER_KEYS, key)
        result[key] = Filter(**{name: _number(values[name], f"{key}.{name}") for name in FILTER_KEYS})

    table = parameters["icp_table"]
    if isinstance(table, bool) or not isinstance(table, int) or not 0 <= table < 1 << 28:
        raise ValueError(f"loop parameters: icp_table = {table!r} is not a 28-bit register value")
    result["icp_table"] = table
    return result


def read(path):
    """The loop parameters file of a corner, checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"loop parameters: cannot read {path}: {error}") from None
    try:
        # json accepts NaN and Infinity, which the check below refuses
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"loop parameters: {Path(path).name} is not JSON: {error}") from None
    return checked(data)


def lock_point(controls, frequencies, frequency):
    """Control voltage and Kvco where a band's cubic through its tuning points reaches a frequency."""
    fit = numpy.polyfit(controls, frequencies, 3)
    shifted = fit.copy()
    shifted[-1] -= frequency
    roots = numpy.roots(shifted)
    inside = roots[(abs(roots.imag) < 1e-6) & (roots.real >= controls[0]) & (roots.real <= controls[-1])].real
    if inside.size != 1:
        raise ValueError(f"band reaches {frequency / 1e6:.3f} MHz at {inside.size} controls inside its tuning span")
    control = float(inside[0])
    return control, float(numpy.polyval(numpy.polyder(fit), control))


def loop(parameters, frequency, band, code, fast=False, sense=SENSE, common_feedback=COMMON_FEEDBACK):
    """Loop of one channel (its oscillator frequency in hertz) in a band at a pump code, built
    from the loop parameters file (a path or a mapping).

    The pump is the code's measured up and down currents with the measured intercept, and the
    oscillator the tangent of the band's curve at the channel. The sense load goes across the
    filter's pump pair.
    """
    values = read(parameters) if isinstance(parameters, (str, Path)) else checked(parameters)
    if band not in values["bands"]:
        raise ValueError(f"loop parameters hold no band {band!r}")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"pump code {code!r} is not 0 to {CODES - 1}")
    frequency = _number(frequency, "frequency")

    control, gain = lock_point(*values["bands"][band], frequency)
    settings = values["pump"]
    scale = settings["fast_ratio"] if fast else 1.0
    up, down = scale * settings["up_a"][code], scale * settings["down_a"][code]
    network = values["filter_fast" if fast else "filter"]
    network = Filter(**{**{name: getattr(network, name) for name in FILTER_KEYS}, "sense": 2 / sense})
    reference = values["reference_hz"]
    return Loop(reference=reference, pump_current=(up + down) / 2, reset_time=settings["reset_s"], vco_gain=gain,
                ratio=frequency / reference, filter=network, center=frequency - gain * control,
                charge=pump.measured(up, down, settings["intercept_s"]), delay=values["divider_delay_s"],
                common_feedback=common_feedback, common_gain=values["common_mode_gain_hz_per_v"],
                common_charge=scale * settings["common_mode_charge_c"])
