import copy
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

FIT_NAME = "oscillator_fit.json"
FIT_KEYS = ("corner", "temperature_c", "bands")
BAND_KEYS = ("band", "controls_v", "frequencies_hz", "capacitances_f", "common_mode_gain_hz_per_v")
BANDS = 4
CONTROLS = (-0.8, -0.4, 0.0, 0.4, 0.8)
WORKERS = int(os.environ.get("BENCH_THREADS", "1"))
COMMON = 0.9
LINE_RANGE = (0.5, 1.3)
CHANNEL_STEP = 0.1e6
TEMPERATURE_STEP = 1.0
TEMPERATURE_RESOLUTION = 0.01
MOST_SLIPS = 8


class DriftError(ValueError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"{name} = {value!r} is not a finite number")
    return float(value)


def checked_fit(fit):
    """An oscillator fit with every band, control point and number in place."""
    if not isinstance(fit, dict) or set(fit) != set(FIT_KEYS):
        raise DriftError(f"an oscillator fit must hold exactly {', '.join(FIT_KEYS)}")
    if not isinstance(fit["corner"], str) or not fit["corner"]:
        raise DriftError("the fit's corner is not a name")
    temperature = _number(fit["temperature_c"], "temperature_c")
    bands = fit["bands"]
    if not isinstance(bands, list) or [item.get("band") if isinstance(item, dict) else None for item in bands] != list(range(BANDS)):
        raise DriftError(f"the fit must list bands 0 to {BANDS - 1} in order")
    tidy = []
    for item in bands:
        if set(item) != set(BAND_KEYS):
            raise DriftError(f"band {item['band']} must hold exactly {', '.join(BAND_KEYS)}")
        values = {}
        for key in ("controls_v", "frequencies_hz", "capacitances_f"):
            if not isinstance(item[key], list) or len(item[key]) != len(CONTROLS):
                raise DriftError(f"band {item['band']} {key} must hold {len(CONTROLS)} numbers")
            values[key] = [_number(value, f"band {item['band']} {key}") for value in item[key]]
        if values["controls_v"] != list(CONTROLS):
            raise DriftError(f"band {item['band']} was not fitted at {CONTROLS} V")
        if any(b <= a for a, b in zip(values["frequencies_hz"], values["frequencies_hz"][1:])):
            raise DriftError(f"band {item['band']} does not rise with the control")
        if min(values["frequencies_hz"]) <= 0 or min(values["capacitances_f"]) <= 0:
            raise DriftError(f"band {item['band']} holds a frequency or capacitance that is not positive")
        tidy.append({"band": item["band"], **values,
                     "common_mode_gain_hz_per_v": _number(item["common_mode_gain_hz_per_v"], f"band {item['band']} common mode gain")})
    return {"corner": fit["corner"], "temperature_c": temperature, "bands": tidy}


def read_fit(path):
    try:
        return checked_fit(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as failure:
        raise DriftError(f"{path}: {failure}") from None


def fit():
    """Fit the oscillator at signoff's corner with the model bench's characterisation and write it to the run folder."""
    import characterise
    import spice

    here = spice.corner()
    started = time.monotonic()
    bands = characterise.oscillator(here["folder"], controls=CONTROLS, workers=WORKERS, divider=False, common_controls=(0.0,))
    result = checked_fit({
        "corner": here["name"],
        "temperature_c": here["temp"],
        "bands": [{"band": band.band, "controls_v": list(band.controls), "frequencies_hz": list(band.frequencies),
                   "capacitances_f": list(band.capacitances), "common_mode_gain_hz_per_v": band.common_mode_gain}
                  for band in bands],
    })
    path = Path(here["folder"]) / FIT_NAME
    path.write_text(json.dumps(result, indent=1) + "\n")
    log(f"oscillator fitted at {here['name']} ({here['temp']:.0f} C) in {time.monotonic() - started:.0f} s, written to {path}")
    log("the fit is from the schematic, oscillator loaded by the divider's stand-in")
    for band in result["bands"]:
        print(f"b{band['band']}_low_mhz = {band['frequencies_hz'][0] / 1e6:.3f}")
        print(f"b{band['band']}_high_mhz = {band['frequencies_hz'][-1] / 1e6:.3f}")


class Oscillator:
    """The oscillator at any temperature between its two fits, interpolated linearly in temperature.

    A line leaves its range before the control leaves the fitted span where the common
    mode sits off centre, so the usable span is the narrower of the two.
    """

    def __init__(self, cold, hot, common=COMMON):
        cold, hot = checked_fit(cold), checked_fit(hot)
        if not cold["temperature_c"] < hot["temperature_c"]:
            raise DriftError(f"the cold fit ({cold['temperature_c']:.0f} C) is not colder than the hot fit ({hot['temperature_c']:.0f} C)")
        common = _number(common, "common mode")
        half = min(LINE_RANGE[1] - common, common - LINE_RANGE[0])
        if half <= 0:
            raise DriftError(f"common mode {common} V leaves no line inside {LINE_RANGE[0]} to {LINE_RANGE[1]} V")
        self.controls = numpy.array(CONTROLS)
        self.limits = (max(CONTROLS[0], -2 * half), min(CONTROLS[-1], 2 * half))
        self.temperatures = (cold["temperature_c"], hot["temperature_c"])
        self.corners = (cold["corner"], hot["corner"])
        self.cold = numpy.array([band["frequencies_hz"] for band in cold["bands"]])
        self.hot = numpy.array([band["frequencies_hz"] for band in hot["bands"]])
        self.cached = {}

    def frequencies(self, band, temperature):
        low, high = self.temperatures
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise DriftError(f"{temperature:.2f} C lies outside the fits' {low:.0f} to {high:.0f} C")
        weight = (temperature - low) / (high - low)
        return self.cold[band] + weight * (self.hot[band] - self.cold[band])

    def centres(self, temperature):
        zero = CONTROLS.index(0.0)
        return [float(self.frequencies(band, temperature)[zero]) for band in range(BANDS)]

    def ends(self, band, temperature):
        """Frequencies of the band at the ends of the usable span."""
        key = (band, temperature)
        if key not in self.cached:
            self.cached[key] = self._ends(band, temperature)
        return self.cached[key]

    def _ends(self, band, temperature):
        frequencies = self.frequencies(band, temperature)
        values = []
        for limit in self.limits:
            if limit in CONTROLS:
                values.append(float(frequencies[CONTROLS.index(limit)]))
            else:
                from scipy.interpolate import PchipInterpolator

                values.append(float(PchipInterpolator(self.controls, frequencies)(limit)))
        return tuple(values)

    def holds(self, band, temperature, frequency):
        low, high = self.ends(band, temperature)
        return low <= frequency <= high

    def control(self, band, temperature, frequency):
        """Settled differential control of the band at the channel, or None outside the usable span."""
        import channels

        if not self.holds(band, temperature, frequency):
            return None
        return channels.settled_control(self.controls, self.frequencies(band, temperature), frequency)

    def margin(self, band, temperature, frequency):
        """Control left to the nearer end of the usable span (volts), and that end, or None outside it."""
        control = self.control(band, temperature, frequency)
        if control is None:
            return None
        low, high = self.limits
        return (control - low, low) if control - low < high - control else (high - control, high)


@dataclass
class Setting:
    """What the logic commits after a search: band, long count and pump code."""

    band: int
    count: object
    code: object = None
    failure: str = ""


@dataclass
class Segment:
    """One stretch of a ramp in one band, ended by the ramp's end or by a loss of lock."""

    direction: str
    band: int
    start: float
    stop: float
    least: object = None
    least_at: float = math.nan
    least_end: float = math.nan
    lost_at: object = None
    relock: object = None


@dataclass
class Route:
    channel: object
    calibration: Setting
    segments: list = field(default_factory=list)
    failure: str = ""

    @property
    def slips(self):
        return sum(1 for segment in self.segments if segment.lost_at is not None)


def search(oscillator, channel, temperature, half_step, reach, table):
    """Every setting that the logic's band search can commit for the channel at a temperature."""
    import channels
    from model import code

    found = []
    for band, count in channels.band_search(channel, oscillator.centres(temperature), half_step, reach):
        if count is None:
            found.append(Setting(band, None, failure=f"band search fails at {temperature:.2f} C"))
        elif not oscillator.holds(band, temperature, channel.frequency):
            found.append(Setting(band, count, code.code(count, channel.nint, channel.nfrac, table),
                                 failure=f"the search ends in band {band}, which does not reach the channel at {temperature:.2f} C"))
        else:
            found.append(Setting(band, count, code.code(count, channel.nint, channel.nfrac, table)))
    return found


def ramp_legs(oscillator):
    cold, hot = oscillator.temperatures
    return (("up", cold, hot), ("down", hot, cold))


def _grid(start, stop, step=TEMPERATURE_STEP):
    count = max(1, math.ceil(abs(stop - start) / step - 1e-9))
    return [start + (stop - start) * k / count for k in range(count + 1)]


def _loss(oscillator, band, frequency, held, lost):
    """Temperature between a held and a lost one where the band stops holding the channel."""
    while abs(lost - held) > TEMPERATURE_RESOLUTION:
        middle = (held + lost) / 2
        if oscillator.holds(band, middle, frequency):
            held = middle
        else:
            lost = middle
    return lost


def _segment(oscillator, band, frequency, direction, start, stop, margins):
    """Ramp one band from start toward stop until the ramp ends or the band stops holding the channel."""
    segment = Segment(direction, band, start, stop)
    previous = None
    for temperature in _grid(start, stop):
        if not oscillator.holds(band, temperature, frequency):
            segment.lost_at = temperature if previous is None else _loss(oscillator, band, frequency, previous, temperature)
            segment.stop = segment.lost_at
            break
        if margins:
            left, end = oscillator.margin(band, temperature, frequency)
            if segment.least is None or left < segment.least:
                segment.least, segment.least_at, segment.least_end = left, temperature, end
        previous = temperature
    return segment


def follow(oscillator, channel, setting, half_step, reach, table, margins=True):
    """Every route that the channel can take from a calibration at the cold end through the ramp up and back.

    A lost lock is followed by a new search at the temperature of the loss, as the
    sequencer does with relock enabled, and each setting that search can commit starts a
    route of its own. A route ends without lock where the search fails or ends in a band
    that does not reach the channel.
    """
    finished = []
    pending = [(Route(channel, setting), setting.band, 0, oscillator.temperatures[0])]
    while pending:
        route, band, leg, start = pending.pop(0)
        legs = ramp_legs(oscillator)
        if leg == len(legs):
            finished.append(route)
            continue
        direction, _, stop = legs[leg]
        segment = _segment(oscillator, band, channel.frequency, direction, start, stop, margins)
        route.segments.append(segment)
        if segment.lost_at is None:
            pending.append((route, band, leg + 1, stop))
            continue
        if route.slips > MOST_SLIPS:
            route.failure = f"more than {MOST_SLIPS} slips"
            finished.append(route)
            continue
        settings = search(oscillator, channel, segment.lost_at, half_step, reach, table)
        for k, relock in enumerate(settings):
            branch = route if k == len(settings) - 1 else copy.deepcopy(route)
            branch.segments[-1].relock = relock
            if relock.failure:
                branch.failure = relock.failure
                finished.append(branch)
            else:
                pending.append((branch, relock.band, leg, segment.lost_at))
    return finished


def channel_grid(step=CHANNEL_STEP):
    import channels

    count = round((channels.HIGHEST - channels.LOWEST) / step)
    return [channels.inside(channels.Channel.at(channels.LOWEST + k * step)) for k in range(count + 1)]


def edge_channels(oscillator, calibrations):
    """For each band and each of its edges, the calibrated (channel, setting) nearest that edge at the cold end.

    calibrations is a list of (channel, setting) over every search outcome.
    """
    cold = oscillator.temperatures[0]
    chosen = {}
    for channel, setting in calibrations:
        if setting.failure:
            continue
        low, high = oscillator.ends(setting.band, cold)
        for side, distance in (("low", channel.frequency - low), ("high", high - channel.frequency)):
            key = (setting.band, side)
            if key not in chosen or distance < chosen[key][0]:
                chosen[key] = (distance, channel, setting)
    return {key: (channel, setting, distance) for key, (distance, channel, setting) in sorted(chosen.items())}


def calibrate(oscillator, channel_list, half_step, reach, table):
    cold = oscillator.temperatures[0]
    return [(channel, setting) for channel in channel_list
            for setting in search(oscillator, channel, cold, half_step, reach, table)]


def route_key(route):
    return tuple((segment.direction, segment.band, segment.lost_at, None if segment.relock is None else segment.relock.band)
                 for segment in route.segments) + (route.failure,)


def describe_setting(setting, oscillator, channel, temperature):
    control = oscillator.control(setting.band, temperature, channel.frequency)
    text = f"band {setting.band} (count {setting.count}, code {setting.code}"
    return text + (f", control {control:+.3f} V)" if control is not None else ")")


def describe(oscillator, route):
    channel = route.channel
    cold = oscillator.temperatures[0]
    lines = [f"{channel.frequency / 1e6:.3f} MHz (N {channel.nint} + {channel.nfrac} / 2^24), calibrated at {cold:.0f} C in "
             + describe_setting(route.calibration, oscillator, channel, cold)]
    for segment in route.segments:
        text = f"  {segment.direction:4s} {segment.start:7.2f} to {segment.stop:7.2f} C in band {segment.band}: "
        if segment.least is not None:
            text += f"least margin {segment.least * 1e3:.0f} mV to {segment.least_end:+.2f} V at {segment.least_at:.0f} C"
        if segment.lost_at is None:
            text += ", lock holds"
        else:
            text += f"{', ' if segment.least is not None else ''}lock lost at {segment.lost_at:.2f} C; relock: "
            relock = segment.relock
            text += relock.failure if relock.failure else describe_setting(relock, oscillator, channel, segment.lost_at)
        lines.append(text)
    if route.failure:
        lines.append(f"  lock stays low: {route.failure}")
    return "\n".join(lines)


def straight_line_miss(oscillator, middle):
    """Largest miss of the line between the two fits against a fit between them, in hertz, by band."""
    low, high = oscillator.temperatures
    if not low < middle["temperature_c"] < high:
        raise DriftError(f"the middle fit ({middle['temperature_c']:.0f} C) does not lie between {low:.0f} and {high:.0f} C")
    return [float(numpy.max(numpy.abs(oscillator.frequencies(band, middle["temperature_c"]) - numpy.array(item["frequencies_hz"]))))
            for band, item in enumerate(middle["bands"])]


def ramp(cold_path, hot_path, common=COMMON, step=CHANNEL_STEP, middle=None):
    import model_bench

    started = time.monotonic()
    oscillator = Oscillator(read_fit(cold_path), read_fit(hot_path), common)
    table = model_bench.reset_table()
    half_step = model_bench.register_reset("HALF_STEP_RESET")
    reach = model_bench.register_reset("END_REACH_RESET")
    cold, hot = oscillator.temperatures
    print(f"oscillator fits {oscillator.corners[0]} ({cold:.0f} C) and {oscillator.corners[1]} ({hot:.0f} C) from the schematic, "
          f"interpolated linearly in temperature; usable control {oscillator.limits[0]:+.2f} to {oscillator.limits[1]:+.2f} V "
          f"with the lines' common mode at {common:.3f} V")
    for band in range(BANDS):
        low_cold, high_cold = oscillator.ends(band, cold)
        low_hot, high_hot = oscillator.ends(band, hot)
        print(f"band {band}: {low_cold / 1e6:.1f} to {high_cold / 1e6:.1f} MHz at {cold:.0f} C, "
              f"{low_hot / 1e6:.1f} to {high_hot / 1e6:.1f} MHz at {hot:.0f} C")
    if middle is not None:
        middle = read_fit(middle)
        misses = straight_line_miss(oscillator, middle)
        print(f"straight line against the {middle['corner']} fit at {middle['temperature_c']:.0f} C: "
              + ", ".join(f"band {band} {miss / 1e6:.2f} MHz" for band, miss in enumerate(misses)) + " at most")
    print(f"search with half band step {half_step} counts, end reach {reach} counts, ICP_TABLE {table:#010x}; "
          f"ramp {cold:.0f} to {hot:.0f} C and back, quasi-static in {TEMPERATURE_STEP:.0f} C steps")

    # every channel of the grid through the whole ramp
    grid = channel_grid(step)
    calibrations = calibrate(oscillator, grid, half_step, reach, table)
    uncalibrated = [(channel, setting) for channel, setting in calibrations if setting.failure]
    routes = [follow(oscillator, channel, setting, half_step, reach, table, margins=False)
              for channel, setting in calibrations if not setting.failure]
    slipped = [found for found in routes if any(route.slips for route in found)]
    unlocked = [found for found in routes if any(route.failure for route in found)]
    print(f"survey: {len(grid)} channels {step / 1e6:.1f} MHz apart, {len(calibrations)} search outcomes at {cold:.0f} C, "
          f"{len(uncalibrated)} without a band, {len(slipped)} that lose lock in the ramp, {len(unlocked)} that end without lock")
    for channel, setting in uncalibrated:
        print(f"  no calibration: {channel.frequency / 1e6:.3f} MHz: {setting.failure}")
    losses = [(segment.lost_at, route.channel) for found in slipped for route in found for segment in route.segments
              if segment.lost_at is not None]
    if losses:
        frequencies = sorted({channel.frequency for _, channel in losses})
        first_loss, first_channel = min(losses, key=lambda item: (item[0], item[1].frequency))
        print(f"  losses of lock on {len(frequencies)} channels from {frequencies[0] / 1e6:.3f} to {frequencies[-1] / 1e6:.3f} MHz; "
              f"first at {first_loss:.2f} C on {first_channel.frequency / 1e6:.3f} MHz")
    for found in unlocked:
        for route in found:
            if route.failure:
                print(f"  without lock: {route.channel.frequency / 1e6:.3f} MHz: {route.failure}")

    # the channels nearest each band edge, with their control margins
    print("channels nearest each band edge at the calibration:")
    studied = []
    for (band, side), (channel, setting, distance) in edge_channels(oscillator, calibrations).items():
        print(f"band {band} {side} edge, {distance / 1e6:.2f} MHz inside:")
        found = follow(oscillator, channel, setting, half_step, reach, table)
        studied += found
        # routes that differ only in the counts of their searches are printed once
        groups = {}
        for route in found:
            groups.setdefault(route_key(route), []).append(route)
        for group in groups.values():
            print(describe(oscillator, group[0]) + (f"\n  ({len(group)} of {len(found)} routes of the searches' outcomes)" if len(found) > 1 else ""))

    held = [segment.least for route in studied for segment in route.segments if segment.lost_at is None and segment.least is not None]
    print(f"outcomes_surveyed = {len(calibrations)}")
    print(f"outcomes_slipped = {len(slipped)}")
    print(f"outcomes_unlocked = {len(unlocked) + len(uncalibrated)}")
    if held:
        print(f"edge_least_margin_mv = {min(held) * 1e3:.1f}")
    if losses:
        print(f"first_loss_c = {first_loss:.2f}")
    if middle is not None:
        print(f"line_miss_mhz = {max(misses) / 1e6:.3f}")
    print(f"the figures are from the loop's settled control on the schematic's oscillator fits, quasi-static; "
          f"{time.monotonic() - started:.0f} s")
    return 1 if unlocked or uncalibrated else 0


def main(arguments):
    import argparse

    parser = argparse.ArgumentParser(prog="drift.py")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("fit", help="fit the oscillator at signoff's corner")
    ramping = steps.add_parser("ramp", help="calibrate at the cold fit's temperature and ramp to the hot fit's and back")
    ramping.add_argument("cold")
    ramping.add_argument("hot")
    ramping.add_argument("--middle", help="a fit between the two, to check the straight line against")
    ramping.add_argument("--common", type=float, default=COMMON, help="the lines' common mode in volts")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as stop:
        raise DriftError(f"usage: drift.py fit | drift.py ramp COLD_FIT HOT_FIT [--middle FIT] [--common V] ({stop})") from None
    if options.step == "fit":
        fit()
        return 0
    return ramp(options.cold, options.hot, options.common, middle=options.middle)


if __name__ == "__main__":
    import channels
    import spice

    try:
        sys.exit(main(sys.argv[1:]))
    except (DriftError, channels.ChannelError, spice.SimulationError, ValueError, OSError) as failure:
        print(f"drift: {failure}", file=sys.stderr)
        sys.exit(1)
