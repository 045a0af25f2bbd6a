import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import channels  # noqa: E402
import characterise  # noqa: E402
import loop_parameters  # noqa: E402
import model_bench  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402

TUNING_CONTROLS = (-0.8, 0.0, 0.8)
SETTLE_CYCLES = model_bench.SETTLE_CYCLES
ANALYSIS_CYCLES = model_bench.ANALYSIS_CYCLES
LOWEST_TONE = model_bench.LOWEST_TONE


def log(text):
    print(text, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Spur:
    channel: channels.Channel
    band: int
    code: int
    frequency: float
    level: float


def light_loop(parameters, channel, band, code):
    """The model's loop of a channel from the spurs bench's lighter figures.

    The bench tunes each band at three controls, fewer than the parameters file holds,
    so the control and Kvco come from the monotone cubic through them, and the loop is
    built by the model's own constructor from there.
    """
    from model import parameters as constructor
    from model.filter import Filter

    controls, frequencies = loop_parameters.tuning(parameters)[band]
    control = channels.settled_control(controls, frequencies, channel.frequency)
    gain = channels.gain_at(controls, frequencies, control)
    item = next(item for item in parameters["bands"] if item["band"] == band)
    common_gain = constructor.common_gain_at(item["controls_v"], item["common_mode_gains_hz_per_v"], control)
    loop = constructor.channel_loop(parameters["reference_hz"], parameters["pump"], code, Filter(**parameters["filter"]),
                                    channel.frequency, control, gain, parameters["divider_delay_s"], common_gain, limits=None)
    return loop, control, gain


def channel_spur(parameters, outcome, cycles=ANALYSIS_CYCLES, settle=SETTLE_CYCLES, lowest=LOWEST_TONE):
    """Frequency and level of the largest tone of the oscillator's phase on one channel, from the sampled model."""
    found, _, _ = model_bench.tones(parameters, [outcome], cycles, settle, lowest)
    return found[0]


def worst(spurs):
    """The spur of highest level; a missing or non-finite level raises."""
    if not spurs:
        raise spectrum.SpectrumError("no spur was measured")
    for item in spurs:
        if not math.isfinite(item.level):
            raise spectrum.SpectrumError(f"{item.channel.frequency / 1e6:.3f} MHz gives no finite spur level")
    return max(spurs, key=lambda item: item.level)


def survey(parameters, half_step, table, channel_list=None, cycles=ANALYSIS_CYCLES):
    """The largest tone of every channel, over each band and code that its search can leave,
    and the fast model's reference cycles a second."""
    found = model_bench.survey(parameters, half_step, table, channel_list, light_loop)
    model_bench.extremes(found)
    simulated = model_bench.distinct(found)
    found_tones, rate, _ = model_bench.tones(parameters, simulated, cycles)
    spurs = [Spur(item.channel, item.band, item.code, frequency, level)
             for item, (frequency, level) in zip(simulated, found_tones)]
    return spurs, rate


def block_figures(folder):
    """Tuning, common-mode gains, pump and filter of this sample, through the model bench's own characterisation.

    The bands are tuned at three controls on the divider's stand-in, with the common-mode
    gain at each, and one deck with the transistor divider gives its delay, as the model
    bench does with five. The pump's charge curve comes from the model bench's runs.
    """
    bands = characterise.oscillator(folder, controls=TUNING_CONTROLS, workers=spice.workers(8 * len(TUNING_CONTROLS)),
                                    divider=False)
    delay_divider = characterise.divider_delay_point(folder)
    currents = characterise.pump_currents(folder)
    delay = characterise.reference_delay(folder)
    curve = characterise.pump_curve(folder, delay, workers=spice.workers(len(characterise.CURVE_COARSE)))
    pulses = characterise.read_pump_gain(folder)
    port = float(numpy.median([value for band in bands for value in band.capacitances]))
    network = characterise.filter_network(folder, port)
    parameters = {
        "reference_hz": loop_parameters.REFERENCE,
        "bands": [{"band": band.band, "controls_v": list(band.controls), "frequencies_hz": list(band.frequencies),
                   "common_mode_gains_hz_per_v": list(band.common_mode_gains)} for band in bands],
        "divider_delay_s": delay_divider,
        "pump": {"up_a": list(currents.up), "down_a": list(currents.down), "fast_ratio": currents.fast_ratio,
                 "reset_s": pulses.reset, "intercept_s": pulses.intercept, "common_mode_charge_c": pulses.common_mode_charge,
                 "curve_code": curve.code, "curve_errors_s": list(curve.errors), "curve_charges_c": list(curve.charges),
                 "curve_common_charges_c": list(curve.common_charges)},
        "filter": {"c1": network.c1, "r1": network.r1, "c2": network.c2, "r3": network.r3, "c3": network.c3, "line": 0.0},
    }
    return checked(parameters)


def checked(parameters):
    """The spurs bench's figures with its bands and pump checked as the parameters file's are, at three controls a band."""
    from model import parameters as constructor

    tidy = dict(parameters)
    tidy["bands"] = [constructor.band_layout(item, f"bands[{index}]", points=len(TUNING_CONTROLS))
                     for index, item in enumerate(parameters["bands"])]
    tidy["pump"] = constructor.pump_layout(parameters["pump"])
    return tidy


def main():
    here = spice.corner()
    folder = here["folder"]
    started = time.monotonic()
    table = model_bench.reset_table()
    half_step = model_bench.register_reset("HALF_STEP_RESET")

    parameters = block_figures(folder)
    (folder / "spurs_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    pump = parameters["pump"]
    mismatch = [(up - down) / ((up + down) / 2) for up, down in zip(pump["up_a"], pump["down_a"])]
    log(f"up/down mismatch {100 * min(mismatch):+.2f} to {100 * max(mismatch):+.2f} % over the codes, "
        f"intercept {pump['intercept_s'] * 1e12:+.1f} ps, common-mode charge {pump['common_mode_charge_c'] * 1e15:.1f} fC a cycle "
        f"in lock")
    log(f"block figures in {time.monotonic() - started:.0f} s")

    spurs, rate = survey(parameters, half_step, table)
    log(f"fast model: {len(spurs)} outcomes of {SETTLE_CYCLES + ANALYSIS_CYCLES} reference cycles at "
        f"{rate:.0f} reference cycles a second")
    lines = ["frequency_mhz nint nfrac band code tone_khz level_dbc"]
    lines += [f"{item.channel.frequency / 1e6:.6f} {item.channel.nint} {item.channel.nfrac} {item.band} {item.code} "
              f"{item.frequency / 1e3:.1f} {item.level:.2f}" for item in spurs]
    (folder / "spurs.txt").write_text("\n".join(lines) + "\n")
    largest = worst(spurs)
    log(f"worst fractional spur: {largest.level:.2f} dBc at {largest.frequency / 1e3:.1f} kHz offset on "
        f"{largest.channel.frequency / 1e6:.3f} MHz (band {largest.band}, code {largest.code})")
    log(f"from the sampled model over {ANALYSIS_CYCLES} reference cycles a channel, on this sample's pump and the "
        f"schematic's block figures; the largest bin above {LOWEST_TONE / 1e3:.0f} kHz reads as the tone")
    print(f"frac_spur_dbc = {largest.level:.3f}")
    print(f"frac_spur_channel_mhz = {largest.channel.frequency / 1e6:.3f}")
    print(f"model_cycles_per_s = {rate:.0f}")
    log(f"spurs bench: {time.monotonic() - started:.0f} s wall in all")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, channels.ChannelError, loop_parameters.ParameterError, spectrum.SpectrumError,
            ValueError, ImportError, OSError) as failure:
        print(f"spurs: {failure}", file=sys.stderr)
        sys.exit(1)
