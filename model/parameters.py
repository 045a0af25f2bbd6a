import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from model import pump
from model.filter import Filter
from model.loop import LINE_RANGE, Loop

KEYS = ("corner", "reference_hz", "bands", "control_capacitance_f", "common_mode_gain_hz_per_v", "pump", "filter",
        "filter_fast", "divider_delay_s", "icp_table")
PUMP_KEYS = ("up_a", "down_a", "fast_ratio", "reset_s", "intercept_s", "common_mode_charge_c", "curve_code",
             "curve_errors_s", "curve_charges_c", "curve_common_charges_c")
FILTER_KEYS = ("c1", "r1", "c2", "r3", "c3", "line")
BAND_KEYS = ("band", "controls_v", "frequencies_hz", "common_mode_gains_hz_per_v")
BANDS = 4
CODES = 16
POINTS = 5
# the fewest points of a pump curve that can bend at its zero
CURVE_POINTS = 3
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


def band_layout(item, name, points=POINTS, gains=True):
    """One band's tuning and, where gains, its common-mode gains at points controls, checked."""
    _mapping(item, BAND_KEYS if gains else BAND_KEYS[:3], name)
    number = item["band"]
    if isinstance(number, bool) or not isinstance(number, int):
        raise ParameterError(f"loop parameters: {name}.band = {number!r} is not a band number")
    controls = _numbers(item["controls_v"], f"band {number} controls_v", points)
    frequencies = _numbers(item["frequencies_hz"], f"band {number} frequencies_hz", points, positive=True)
    if any(b <= a for a, b in zip(controls, controls[1:])) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ParameterError(f"loop parameters: band {number} tuning does not rise with the control")
    tidy = {"band": number, "controls_v": controls, "frequencies_hz": frequencies}
    if gains:
        tidy["common_mode_gains_hz_per_v"] = _numbers(item["common_mode_gains_hz_per_v"],
                                                      f"band {number} common_mode_gains_hz_per_v", points)
    return tidy


def _bands(bands, complete, gains=True):
    if not isinstance(bands, list) or not bands:
        raise ParameterError("loop parameters: bands is not a list of bands")
    tidy = [band_layout(item, f"bands[{index}]", gains=gains) for index, item in enumerate(bands)]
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


def pump_layout(values):
    """The pump's figures in the file's layout, checked: the held currents of every code, the
    lock figures, and the charge curve (errors rising, a differential and a common-mode
    charge at each, one zero of the differential charge) with the code it was measured at."""
    _mapping(values, PUMP_KEYS, "pump")
    tidy = {"up_a": _numbers(values["up_a"], "pump.up_a", CODES, positive=True),
            "down_a": _numbers(values["down_a"], "pump.down_a", CODES, positive=True)}
    for key in ("fast_ratio", "reset_s", "intercept_s", "common_mode_charge_c"):
        tidy[key] = _number(values[key], f"pump.{key}", positive=key in ("fast_ratio", "reset_s"))
    code = values["curve_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ParameterError(f"loop parameters: pump.curve_code = {code!r} is not a code from 0 to {CODES - 1}")
    tidy["curve_code"] = code
    errors = values["curve_errors_s"]
    if not isinstance(errors, list) or len(errors) < CURVE_POINTS:
        raise ParameterError(f"loop parameters: pump.curve_errors_s must be a list of at least {CURVE_POINTS} numbers")
    for key in ("curve_errors_s", "curve_charges_c", "curve_common_charges_c"):
        tidy[key] = _numbers(values[key], f"pump.{key}", len(errors))
    try:
        pump.Curve(tidy["curve_errors_s"], tidy["curve_common_charges_c"])
        pump.Curve(tidy["curve_errors_s"], tidy["curve_charges_c"]).zero
    except pump.CurveError as error:
        raise ParameterError(f"loop parameters: pump curve: {error}") from None
    return tidy


def layout(parameters, complete=True):
    """The loop parameters in the file's own layout, every key present and no other, every
    number finite; complete asks for bands 0 to 3 in order, else any distinct bands."""
    _mapping(parameters, KEYS, "file")
    if not isinstance(parameters["corner"], str) or not parameters["corner"]:
        raise ParameterError("loop parameters: corner is not a name")
    tidy_pump = pump_layout(parameters["pump"])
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
    result["common_gains"] = {item["band"]: numpy.array(item["common_mode_gains_hz_per_v"]) for item in tidy["bands"]}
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


def common_gain_at(controls, gains, control):
    """A band's common-mode gain at a control, linear between its tuning controls and held beyond them."""
    return float(numpy.interp(control, controls, gains))


@dataclass(frozen=True)
class Band:
    """One band's tuning curve, straight between its points and continued with its end slopes,
    and its common-mode gain at each tuning control."""

    controls: numpy.ndarray
    frequencies: numpy.ndarray
    common_gains: numpy.ndarray

    def common_gain(self, control):
        return common_gain_at(self.controls, self.common_gains, control)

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
    """The loop parameters as the logic's acquisition model takes them; pump holds the pump's
    figures in the file's layout, for pump_at."""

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
    pump: dict
    filter: Filter
    filter_fast: Filter
    divider_delay: float
    icp_table: int


def _curves(bands, kept=None):
    """Bands from their layout, with the common-mode gains of the bands kept where given."""
    curves = []
    for index, item in enumerate(bands):
        controls = numpy.array(item["controls_v"])
        if controls[0] > -CONTROL_SPAN + 1e-9 or controls[-1] < CONTROL_SPAN - 1e-9:
            raise ParameterError(f"loop parameters: band {item['band']} controls_v must span "
                                 f"-{CONTROL_SPAN} to {CONTROL_SPAN} V")
        gains = numpy.array(item["common_mode_gains_hz_per_v"]) if kept is None else kept[index].common_gains
        curves.append(Band(controls, numpy.array(item["frequencies_hz"]), gains))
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
        common_mode_charge=settings["common_mode_charge_c"], pump=settings, filter=Filter(**tidy["filter"]),
        filter_fast=Filter(**tidy["filter_fast"]), divider_delay=tidy["divider_delay_s"], icp_table=tidy["icp_table"])


def read_acquisition(path):
    """The acquisition model's parameters from a loop parameters file."""
    return acquisition(_load(path))


def with_bands(parameters, path):
    """The acquisition parameters with the four tuning curves of a bands file ({corner,
    bands}, and its source) in place of their own; each band keeps its common-mode gains."""
    data = _load(path)
    if not isinstance(data, dict) or not {"corner", "bands"} <= set(data):
        raise ParameterError(f"loop parameters: {Path(path).name} is not a bands file of a corner and its bands")
    return replace(parameters, bands=_curves(_bands(data["bands"], complete=True, gains=False), parameters.bands))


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


@dataclass(frozen=True)
class Pump:
    """The pump at one code: held current, charge curve, common-mode curve, lock charge and minimum pulse."""

    current: float
    charge: pump.Curve
    common: pump.Curve
    lock_charge: float
    reset: float


def pump_at(values, code, fast=False):
    """The pump of a code from the file's pump figures (checked by pump_layout).

    The curves are scaled from the code they were measured at by the ratio of the two codes'
    held currents, and in fast-lock by fast_ratio; the lock charge by fast_ratio alone, as
    measured at the centre code.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"pump code {code!r} is not 0 to {CODES - 1}")
    held = [(up + down) / 2 for up, down in zip(values["up_a"], values["down_a"])]
    scale = values["fast_ratio"] if fast else 1.0
    ratio = scale * held[code] / held[values["curve_code"]]
    errors = values["curve_errors_s"]
    return Pump(current=scale * held[code], charge=pump.Curve(errors, values["curve_charges_c"]).scaled(ratio),
                common=pump.Curve(errors, values["curve_common_charges_c"]).scaled(ratio),
                lock_charge=scale * values["common_mode_charge_c"], reset=values["reset_s"])


def channel_loop(reference, pump_values, code, network, frequency, control, gain, delay, common_gain, fast=False,
                 sense=SENSE, common_feedback=COMMON_FEEDBACK, limits=LINE_RANGE):
    """Loop of one channel at its settled control and Kvco, from the pump's figures in the
    file's layout and a filter's half circuit; the sense load goes across the filter's pump pair."""
    settings = pump_at(pump_values, code, fast)
    network = Filter(**{**{name: getattr(network, name) for name in FILTER_KEYS}, "sense": 2 / sense})
    return Loop(reference=reference, pump_current=settings.current, reset_time=settings.reset, vco_gain=gain,
                ratio=frequency / reference, filter=network, center=frequency - gain * control, charge=settings.charge,
                delay=delay, common_feedback=common_feedback, common_gain=common_gain, common_charge=settings.lock_charge,
                common_curve=settings.common, limits=limits)


def loop(parameters, frequency, band, code, fast=False, sense=SENSE, common_feedback=COMMON_FEEDBACK):
    """Loop of one channel (its oscillator frequency in hertz) in a band at a pump code, built
    from the loop parameters file (a path or a mapping).

    The pump is the measured charge curve and common-mode curve scaled to the code, the
    oscillator the tangent of the band's curve at the channel, and its common-mode gain the
    band's at that control.
    """
    values = read(parameters) if isinstance(parameters, (str, Path)) else checked(parameters)
    if band not in values["bands"]:
        raise ValueError(f"loop parameters hold no band {band!r}")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"pump code {code!r} is not 0 to {CODES - 1}")
    frequency = _number(frequency, "frequency")

    controls, frequencies = values["bands"][band]
    control, gain = lock_point(controls, frequencies, frequency)
    network = values["filter_fast" if fast else "filter"]
    return channel_loop(values["reference_hz"], values["pump"], code, network, frequency, control, gain,
                        values["divider_delay_s"], common_gain_at(controls, values["common_gains"][band], control), fast,
                        sense, common_feedback)
