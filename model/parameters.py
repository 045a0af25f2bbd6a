import json
import math
from dataclasses import dataclass, replace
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
BANDS = 4
CODES = 16
POINTS = 5
CONTROL_SPAN = 0.8
# cpump's sense resistors, 251 kohm from each line to the sense node
SENSE = 502e3
# common-mode feedback transconductance a line, an estimate until the pump bench reports it
COMMON_FEEDBACK = 50e-6


class ParameterError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"loop parameters: {name} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"loop parameters: {name} = {value!r} must be positive")
    return float(value)


def _numbers(values, name, count, positive=False):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParameterError(f"loop parameters: {name} must be a list of {count} numbers")
    return [_number(value, f"{name}[{k}]", positive) for k, value in enumerate(values)]


def _mapping(values, keys, name):
    if not isinstance(values, dict):
        raise ParameterError(f"loop parameters: {name} is not a mapping")
    missing = [key for key in keys if key not in values]
    unknown = [key for key in values if key not in keys]
    if missing or unknown:
        raise ParameterError(f"loop parameters: {name} is missing {missing}, unknown {unknown}")
    return values


def _band(item, index):
    _mapping(item, BAND_KEYS, f"bands[{index}]")
    number = item["band"]
    if isinstance(number, bool) or not isinstance(number, int):
        raise ParameterError(f"loop parameters: bands[{index}].band = {number!r} is not a band number")
    controls = _numbers(item["controls_v"], f"band {number} controls_v", POINTS)
    frequencies = _numbers(item["frequencies_hz"], f"band {number} frequencies_hz", POINTS, positive=True)
    if any(b <= a for a, b in zip(controls, controls[1:])) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ParameterError(f"loop parameters: band {number} tuning does not rise with the control")
    return {"band": number, "controls_v": controls, "frequencies_hz": frequencies}


def _bands(bands, complete):
    if not isinstance(bands, list) or not bands:
        raise ParameterError("loop parameters: bands is not a list of bands")
    tidy = [_band(item, index) for index, item in enumerate(bands)]
    numbers = [item["band"] for item in tidy]
    if complete and numbers != list(range(BANDS)):
        raise ParameterError(f"loop parameters: bands must list bands 0 to {BANDS - 1} in order, not {numbers}")
    if len(set(numbers)) != len(numbers):
        raise ParameterError(f"loop parameters: bands {numbers} repeat a band")
    return tidy


def _network(values, name):
    _mapping(values, FILTER_KEYS, name)
    tidy = {key: _number(values[key], f"{name}.{key}") for key in FILTER_KEYS}
    try:
        Filter(**tidy)
    except ValueError as error:
        raise ParameterError(f"loop parameters: {name}: {error}") from None
    return tidy


def layout(parameters, complete=True):
    """The loop parameters in the file's own layout, every key present and no other, every
    number finite; complete asks for bands 0 to 3 in order, else any distinct bands."""
    _mapping(parameters, KEYS, "file")
    if not isinstance(parameters["corner"], str) or not parameters["corner"]:
        raise ParameterError("loop parameters: corner is not a name")
    values = _mapping(parameters["pump"], PUMP_KEYS, "pump")
    tidy_pump = {"up_a": _numbers(values["up_a"], "pump.up_a", CODES, positive=True),
                 "down_a": _numbers(values["down_a"], "pump.down_a", CODES, positive=True)}
    for key in PUMP_KEYS[2:]:
        tidy_pump[key] = _number(values[key], f"pump.{key}", positive=key in ("fast_ratio", "reset_s"))
    table = parameters["icp_table"]
    if isinstance(table, bool) or not isinstance(table, int) or not 0 <= table < 1 << 28:
        raise ParameterError(f"loop parameters: icp_table = {table!r} is not a 28-bit register value")
    return {
        "corner": parameters["corner"],
        "reference_hz": _number(parameters["reference_hz"], "reference_hz", positive=True),
        "bands": _bands(parameters["bands"], complete),
        "control_capacitance_f": _number(parameters["control_capacitance_f"], "control_capacitance_f", positive=True),
        "common_mode_gain_hz_per_v": _number(parameters["common_mode_gain_hz_per_v"], "common_mode_gain_hz_per_v"),
        "pump": tidy_pump,
        "filter": _network(parameters["filter"], "filter"),
        "filter_fast": _network(parameters["filter_fast"], "filter_fast"),
        "divider_delay_s": _number(parameters["divider_delay_s"], "divider_delay_s"),
        "icp_table": table,
    }


def _load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"loop parameters: cannot read {path}: {error}") from None
    try:
        # json accepts NaN and Infinity, which the checks refuse
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"loop parameters: {Path(path).name} is not JSON: {error}") from None


def read_layout(path, complete=True):
    """The loop parameters file of a corner in its own layout, checked."""
    return layout(_load(path), complete)


def checked(parameters):
    """The loop parameters checked, with the bands as {band: (controls, frequencies)} and the
    networks as Filter."""
    tidy = layout(parameters, complete=False)
    result = {key: tidy[key] for key in ("corner", "reference_hz", "control_capacitance_f",
                                         "common_mode_gain_hz_per_v", "divider_delay_s", "icp_table")}
    result["bands"] = {item["band"]: (numpy.array(item["controls_v"]), numpy.array(item["frequencies_hz"]))
                       for item in tidy["bands"]}
    result["pump"] = dict(tidy["pump"])
    result["filter"] = Filter(**tidy["filter"])
    result["filter_fast"] = Filter(**tidy["filter_fast"])
    return result


def read(path):
    """The loop parameters file of a corner, checked."""
    return checked(_load(path))


def tuning(parameters):
    """{band: (controls, frequencies)} from parameters in the file's layout."""
    return {item["band"]: (numpy.array(item["controls_v"]), numpy.array(item["frequencies_hz"]))
            for item in parameters["bands"]}


@dataclass(frozen=True)
class Band:
    """One band's tuning curve, straight between its points and continued with its end slopes."""

    controls: numpy.ndarray
    frequencies: numpy.ndarray

    def frequency(self, control):
        return float(numpy.interp(control, self.controls, self.frequencies)
                     + (control < self.controls[0]) * self.slope(self.controls[0]) * (control - self.controls[0])
                     + (control > self.controls[-1]) * self.slope(self.controls[-1]) * (control - self.controls[-1]))

    def slope(self, control):
        index = int(numpy.clip(numpy.searchsorted(self.controls, control) - 1, 0, len(self.controls) - 2))
        return float((self.frequencies[index + 1] - self.frequencies[index])
                     / (self.controls[index + 1] - self.controls[index]))

    @property
    def centre(self):
        return float(numpy.interp(0.0, self.controls, self.frequencies))


@dataclass(frozen=True)
class Parameters:
    """The loop parameters as the logic's acquisition model takes them."""

    corner: str
    reference: float
    bands: tuple
    control_capacitance: float
    common_mode_gain: float
    up: tuple
    down: tuple
    fast_ratio: float
    reset_time: float
    intercept: float
    common_mode_charge: float
    filter: Filter
    filter_fast: Filter
    divider_delay: float
    icp_table: int


def _curves(bands):
    curves = []
    for item in bands:
        controls = numpy.array(item["controls_v"])
        if controls[0] > -CONTROL_SPAN + 1e-9 or controls[-1] < CONTROL_SPAN - 1e-9:
            raise ParameterError(f"loop parameters: band {item['band']} controls_v must span "
                                 f"-{CONTROL_SPAN} to {CONTROL_SPAN} V")
        curves.append(Band(controls, numpy.array(item["frequencies_hz"])))
    return tuple(curves)


def acquisition(parameters):
    """Parameters for the logic's acquisition model from a mapping in the file's layout."""
    tidy = layout(parameters)
    settings = tidy["pump"]
    return Parameters(
        corner=tidy["corner"], reference=tidy["reference_hz"], bands=_curves(tidy["bands"]),
        control_capacitance=tidy["control_capacitance_f"], common_mode_gain=tidy["common_mode_gain_hz_per_v"],
        up=tuple(settings["up_a"]), down=tuple(settings["down_a"]), fast_ratio=settings["fast_ratio"],
        reset_time=settings["reset_s"], intercept=settings["intercept_s"],
        common_mode_charge=settings["common_mode_charge_c"], filter=Filter(**tidy["filter"]),
        filter_fast=Filter(**tidy["filter_fast"]), divider_delay=tidy["divider_delay_s"], icp_table=tidy["icp_table"])


def read_acquisition(path):
    """The acquisition model's parameters from a loop parameters file."""
    return acquisition(_load(path))


def with_bands(parameters, path):
    """The acquisition parameters with the four tuning curves of a bands file ({corner,
    bands}, and its source) in place of their own."""
    data = _load(path)
    if not isinstance(data, dict) or not {"corner", "bands"} <= set(data):
        raise ParameterError(f"loop parameters: {Path(path).name} is not a bands file of a corner and its bands")
    return replace(parameters, bands=_curves(_bands(data["bands"], complete=True)))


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
