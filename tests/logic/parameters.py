import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from model.filter import Filter

CODES = 16
POINTS = 5
FILTER_KEYS = ("c1", "r1", "c2", "r3", "c3", "line")
PUMP_KEYS = ("up_a", "down_a", "fast_ratio", "reset_s", "intercept_s", "common_mode_charge_c")
TOP_KEYS = ("corner", "reference_hz", "bands", "control_capacitance_f", "common_mode_gain_hz_per_v",
            "pump", "filter", "filter_fast", "divider_delay_s", "icp_table")


class ParameterError(ValueError):
    pass


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} = {value!r} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{name} = {value!r} must be positive")
    return float(value)


def _numbers(values, name, length, positive=False):
    if not isinstance(values, list) or len(values) != length:
        raise ParameterError(f"{name} must be a list of {length} numbers")
    return [_number(value, f"{name}[{index}]", positive) for index, value in enumerate(values)]


def _keys(mapping, keys, name):
    if not isinstance(mapping, dict):
        raise ParameterError(f"{name} is not an object")
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise ParameterError(f"{name} lacks {', '.join(missing)}")


def _filter(values, name):
    _keys(values, FILTER_KEYS, name)
    try:
        return Filter.from_mapping({key: _number(values[key], f"{name}.{key}") for key in FILTER_KEYS})
    except ValueError as error:
        raise ParameterError(f"{name}: {error}") from error


@dataclass(frozen=True)
class Band:
    controls: numpy.ndarray
    frequencies: numpy.ndarray

    def frequency(self, control):
        """Interpolated tuning curve, continued with the end slopes beyond the table."""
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


def _bands(bands):
    if not isinstance(bands, list) or len(bands) != 4:
        raise ParameterError("bands must list four bands")
    curves = []
    for index, band in enumerate(bands):
        _keys(band, ("band", "controls_v", "frequencies_hz"), f"bands[{index}]")
        if band["band"] != index:
            raise ParameterError(f"bands[{index}] is band {band['band']!r}")
        controls = numpy.array(_numbers(band["controls_v"], f"bands[{index}].controls_v", POINTS))
        frequencies = numpy.array(_numbers(band["frequencies_hz"], f"bands[{index}].frequencies_hz", POINTS, True))
        if numpy.any(numpy.diff(controls) <= 0):
            raise ParameterError(f"bands[{index}].controls_v must rise")
        if controls[0] > -0.8 + 1e-9 or controls[-1] < 0.8 - 1e-9:
            raise ParameterError(f"bands[{index}].controls_v must span -0.8 to 0.8 V")
        if numpy.any(numpy.diff(frequencies) <= 0):
            raise ParameterError(f"bands[{index}].frequencies_hz must rise with the control")
        curves.append(Band(controls, frequencies))
    return tuple(curves)


def parse(data):
    _keys(data, TOP_KEYS, "parameters")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError("corner must be a name")
    reference = _number(data["reference_hz"], "reference_hz", positive=True)
    curves = _bands(data["bands"])

    pump = data["pump"]
    _keys(pump, PUMP_KEYS, "pump")
    up = _numbers(pump["up_a"], "pump.up_a", CODES, positive=True)
    down = _numbers(pump["down_a"], "pump.down_a", CODES, positive=True)

    table = data["icp_table"]
    if isinstance(table, bool) or not isinstance(table, int) or not 0 <= table < 1 << 28:
        raise ParameterError(f"icp_table = {table!r} must be an integer of 28 bits")

    return Parameters(
        corner=data["corner"],
        reference=reference,
        bands=curves,
        control_capacitance=_number(data["control_capacitance_f"], "control_capacitance_f", positive=True),
        common_mode_gain=_number(data["common_mode_gain_hz_per_v"], "common_mode_gain_hz_per_v"),
        up=tuple(up),
        down=tuple(down),
        fast_ratio=_number(pump["fast_ratio"], "pump.fast_ratio", positive=True),
        reset_time=_number(pump["reset_s"], "pump.reset_s", positive=True),
        intercept=_number(pump["intercept_s"], "pump.intercept_s"),
        common_mode_charge=_number(pump["common_mode_charge_c"], "pump.common_mode_charge_c"),
        filter=_filter(data["filter"], "filter"),
        filter_fast=_filter(data["filter_fast"], "filter_fast"),
        divider_delay=_number(data["divider_delay_s"], "divider_delay_s"),
        icp_table=table,
    )


def _load(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error


def read(path):
    return parse(_load(path))


def with_bands(parameters, path):
    """The parameters with the four tuning curves of a bands file ({corner, bands}) in place of their own."""
    data = _load(path)
    _keys(data, ("corner", "bands"), "bands file")
    return replace(parameters, bands=_bands(data["bands"]))
