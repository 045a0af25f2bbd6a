import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import channels  # noqa: E402
import characterise  # noqa: E402
import loop_parameters  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REGISTERS = ROOT / "rtl" / "regs.sv"
# the oscillator's tuning decks are the characterisation's largest set of jobs
CHARACTERISATION_JOBS = 20
SETTLE_CYCLES = 1024
ANALYSIS_CYCLES = 8192
# tones from 200 kHz up: 13 bins of 15.3 kHz above zero, and below the 244 kHz
# tones of the channels nearest an integer and one half
LOWEST_TONE = 200e3
# the integer channel, whose detector error rests at the pump curve's zero with dither_en low
INTEGER_CHANNEL = channels.Channel(24, 0)
# the ways that the loop rows read the pump's gain
SOURCES = {
    "held": "(a) the held current",
    "averaged": "(b) the curve's incremental gain averaged over the outcome's fast-model run",
    "zero": f"(c) the curve's incremental gain at its zero on {INTEGER_CHANNEL.frequency / 1e6:.0f} MHz with dither_en low",
}


def log(text):
    print(text, file=sys.stderr, flush=True)


def register_reset(name, path=REGISTERS):
    """A reset value that the register block declares as a localparam, so that the model searches as the logic does."""
    text = Path(path).read_text()
    found = re.findall(rf"localparam\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*{name}\s*=\s*(\d+)'([dh])([0-9a-fA-F_]+)\s*;", text)
    if len(found) != 1:
        raise channels.ChannelError(f"{Path(path).name} declares {name} {len(found)} times, not once")
    _, _, base, digits = found[0]
    return int(digits.replace("_", ""), 10 if base == "d" else 16)


def pump_code(count, channel, table):
    from model import code

    return code.code(count, channel.nint, channel.nfrac, table)


def reset_table():
    """ICP_TABLE as the register block resets it, checked against the model's value where it names one."""
    from model import code

    table = register_reset("ICP_TABLE_RESET")
    named = getattr(code, "ICP_TABLE_RESET", table)
    if named != table:
        raise channels.ChannelError(f"the register block resets ICP_TABLE to {table:#010x}, the model to {named:#010x}")
    return table


@dataclass(frozen=True)
class Outcome:
    """One way that a channel's band search can end, and the loop it leaves."""

    channel: channels.Channel
    band: int
    count: object
    code: object = None
    control: float = math.nan
    gain: float = math.nan
    current: float = math.nan
    bandwidth: float = math.nan
    margin: float = math.nan
    failure: str = ""
    loop: object = field(default=None, compare=False)


def model_loop(parameters, channel, band, code):
    """The model's own loop for a channel in a band at a code, with its settled control and Kvco."""
    from model import parameters as constructor

    controls, frequencies = loop_parameters.tuning(parameters)[band]
    control, gain = constructor.lock_point(controls, frequencies, channel.frequency)
    return constructor.loop(parameters, channel.frequency, band, code), control, gain


def outcomes(parameters, channel, half_step, table, build=model_loop, reach=None):
    """Bandwidth and phase margin of every band and count that the search can leave the channel with.

    reach is the end bands' reach, the register block's reset value where it is not given.
    """
    from model.loop import bandwidth, phase_margin

    if reach is None:
        reach = register_reset("END_REACH_RESET")
    tuning = loop_parameters.tuning(parameters)
    centres = [float(frequencies[list(controls).index(0.0)]) for controls, frequencies in (tuning[band] for band in sorted(tuning))]
    found = []
    for band, count in channels.band_search(channel, centres, half_step, reach):
        if count is None:
            found.append(Outcome(channel, band, None, failure="band search fails"))
            continue
        code = pump_code(count, channel, table)
        controls, frequencies = tuning[band]
        if not frequencies[0] <= channel.frequency <= frequencies[-1]:
            found.append(Outcome(channel, band, count, code, failure=f"band {band} does not reach it"))
            continue
        loop, control, gain = build(parameters, channel, band, code)
        found.append(Outcome(channel, band, count, code, control, gain, loop.pump_current, bandwidth(loop),
                             phase_margin(loop), loop=loop))
    return found


def survey(parameters, half_step, table, channel_list=None, build=model_loop, reach=None):
    """Every outcome over the test channels of the parameters' bands."""
    if reach is None:
        reach = register_reset("END_REACH_RESET")
    if channel_list is None:
        channel_list = channels.channel_set(channels.band_edges(loop_parameters.tuning(parameters)))
    return [item for channel in channel_list for item in outcomes(parameters, channel, half_step, table, build, reach)]


def extremes(found):
    """The outcomes of least and greatest bandwidth and least margin; any failed outcome raises."""
    failed = [item for item in found if item.failure]
    if failed:
        raise channels.ChannelError(f"{len(failed)} of {len(found)} search outcomes leave no loop, first "
                                    f"{failed[0].channel.frequency / 1e6:.3f} MHz: {failed[0].failure}")
    if not found:
        raise channels.ChannelError("no channel was evaluated")
    for item in found:
        if not (math.isfinite(item.bandwidth) and math.isfinite(item.margin)):
            raise channels.ChannelError(f"{item.channel.frequency / 1e6:.3f} MHz gives no finite bandwidth or margin")
    return (min(found, key=lambda item: item.bandwidth), max(found, key=lambda item: item.bandwidth),
            min(found, key=lambda item: item.margin))


def distinct(found):
    """One outcome for each channel, band and code, in the order found."""
    seen = set()
    kept = []
    for item in found:
        key = (item.channel, item.band, item.code)
        if key not in seen:
            seen.add(key)
            kept.append(item)
    return kept


def tones(parameters, found, cycles=ANALYSIS_CYCLES, settle=SETTLE_CYCLES, lowest=LOWEST_TONE):
    """Frequency and level of the largest tone of the oscillator's phase for each outcome,
    every outcome in one run of the fast sampled model from its settled control, the
    model's reference cycles a second over the run, and each outcome's timing errors
    after the settling cycles."""
    from model import fast
    from model.loop import State

    if not found:
        raise channels.ChannelError("no outcome to simulate")
    total = settle + cycles
    ratios = numpy.array([item.channel.nint + spectrum.mash111(item.channel.nfrac, total) for item in found])
    starts = [State(voltages=(item.control,) * 3) for item in found]
    began = time.monotonic()
    response = fast.simulate([item.loop for item in found], total, ratios=ratios, initial=starts)
    rate = fast.cycles_per_second(len(found), total, time.monotonic() - began)
    reference = parameters["reference_hz"]
    found_tones = []
    for item, row, error in zip(found, ratios, response.error):
        phase = spectrum.oscillator_phase(row[settle:total], error[settle:], item.channel.ratio, reference)
        found_tones.append(spectrum.largest_tone(phase, reference, lowest))
    return found_tones, rate, response.error[:, settle:]


@dataclass(frozen=True)
class Figure:
    """Bandwidth and phase margin of an outcome's loop with the pump's gain read one way (SOURCES)."""

    source: str
    outcome: Outcome
    current: float
    bandwidth: float
    margin: float


def gain_figure(source, item, current):
    """The outcome's loop figures with the pump's gain in place of its held current."""
    from model.loop import bandwidth, phase_margin

    if not (math.isfinite(current) and current > 0):
        raise channels.ChannelError(f"{describe(item)}: pump gain {current!r} A is not positive")
    loop = dataclasses.replace(item.loop, pump_current=current)
    return Figure(source, item, current, bandwidth(loop), phase_margin(loop))


def held_figures(found):
    """(a) each outcome at its held current."""
    return [Figure("held", item, item.current, item.bandwidth, item.margin) for item in found]


def averaged_figures(simulated, errors):
    """(b) each outcome at the mean of its curve's incremental gain over the timing errors of its own run."""
    if len(simulated) != len(errors):
        raise channels.ChannelError(f"{len(errors)} runs for {len(simulated)} outcomes")
    return [gain_figure("averaged", item, item.loop.curve.mean_gain(row)) for item, row in zip(simulated, errors)]


def zero_figures(found):
    """(c) each outcome at its curve's incremental gain at the curve's zero, where a constant
    modulator output leaves the detector's error."""
    return [gain_figure("zero", item, item.loop.curve.gain(item.loop.curve.zero)) for item in found]


def worst_figures(figures):
    """The figures of least and greatest bandwidth and least margin; a missing or garbled figure raises."""
    if not figures:
        raise channels.ChannelError("no loop figure was evaluated")
    for item in figures:
        if item.source not in SOURCES:
            raise channels.ChannelError(f"loop figure of unknown source {item.source!r}")
        if not (math.isfinite(item.bandwidth) and math.isfinite(item.margin)):
            raise channels.ChannelError(f"{describe(item.outcome)} gives no finite bandwidth or margin ({item.source})")
    return (min(figures, key=lambda item: item.bandwidth), max(figures, key=lambda item: item.bandwidth),
            min(figures, key=lambda item: item.margin))


def write_table(path, found):
    lines = ["frequency_mhz nint nfrac band count code control_v kvco_mhz_per_v icp_ua bandwidth_mhz margin_deg failure"]
    for item in found:
        lines.append(f"{item.channel.frequency / 1e6:.6f} {item.channel.nint} {item.channel.nfrac} {item.band} {item.count} "
                     f"{item.code} {item.control:+.4f} {item.gain / 1e6:.2f} {item.current * 1e6:.1f} "
                     f"{item.bandwidth / 1e6:.4f} {item.margin:.2f} {item.failure.replace(' ', '_') or '-'}")
    Path(path).write_text("\n".join(lines) + "\n")


def describe(item):
    return (f"{item.channel.frequency / 1e6:.3f} MHz (N {item.channel.nint} + {item.channel.nfrac} / 2^24, band {item.band}, "
            f"count {item.count}, code {item.code}, control {item.control:+.3f} V, Kvco {item.gain / 1e6:.1f} MHz/V)")


def lock_figure(script, arguments):
    """The lock time that the lock-time script prints, and its undecided runs.

    Where any run is undecided the script prints no lock_us and exits 1; that gives None
    and the undecided runs' lines. Any other failure, or a count of undecided runs that
    its lines do not match, raises.
    """
    script = Path(script)
    done = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    pairs = [(key.strip(), value.strip()) for key, value in (line.split("=", 1) for line in done.stdout.splitlines() if "=" in line)]
    counts = [value for key, value in pairs if key == "undecided"]
    runs = [value for key, value in pairs if key == "undecided_run"]
    if len(counts) != 1 or not counts[0].isdigit() or int(counts[0]) != len(runs):
        raise spice.SimulationError(f"{script.name} exited with {done.returncode} and printed {len(counts)} undecided "
                                    f"counts for {len(runs)} undecided runs")
    if runs:
        if done.returncode == 0 or any(key == "lock_us" for key, _ in pairs):
            raise spice.SimulationError(f"{script.name} gave a lock time beside {len(runs)} undecided runs")
        return None, runs
    if done.returncode != 0:
        raise spice.SimulationError(f"{script.name} exited with {done.returncode}")
    return _number(script, pairs, "lock_us"), []


def _number(script, pairs, name):
    values = [value for key, value in pairs if key == name]
    if len(values) != 1:
        raise spice.SimulationError(f"{Path(script).name} printed {name} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise spice.SimulationError(f"{Path(script).name} printed {name} = {values[0]!r}") from None
    if not math.isfinite(value):
        raise spice.SimulationError(f"{Path(script).name} printed {name} = {value}")
    return value


class NoiseStart:
    """The noise estimate's runs, started in the bench's pool as soon as the channel's band is tuned."""

    def __init__(self, folder, pool, table):
        self.folder, self.pool, self.table = folder, pool, table
        self.measured = concurrent.futures.Future()

    def __call__(self, band, controls, frequencies, centres):
        from model import noise as shaping

        control, _, zero = shaping.band_control(band, controls, frequencies, shaping.CHANNEL)
        _, code = shaping.channel_code(zero, shaping.CHANNEL, loop_parameters.REFERENCE, self.table)
        log(f"noise runs start in band {band} at {control:+.4f} V, pump code {code}, from the centres of bands "
            + ", ".join(map(str, sorted(centres))))
        threading.Thread(target=self._measure, args=(band, control, code), daemon=True).start()

    def _measure(self, band, control, code):
        import noise

        try:
            self.measured.set_result(noise.measure(self.folder, band, control, code, self.pool, log))
        except BaseException as failure:
            self.measured.set_exception(failure)

    def jitter_ps(self, parameters):
        import noise

        result, _, _ = noise.combine(parameters, self.measured.result(), self.folder, log)
        return result


def report_figures(figures):
    """Log each source's extremes and which source gave each row's figure."""
    narrow, wide, least = worst_figures(figures)
    for source, words in SOURCES.items():
        own = [item for item in figures if item.source == source]
        low, high, margin = worst_figures(own)
        log(f"{words}: {low.bandwidth / 1e6:.4f} MHz least on {describe(low.outcome)} at {low.current * 1e6:.1f} uA; "
            f"{high.bandwidth / 1e6:.4f} MHz greatest on {describe(high.outcome)} at {high.current * 1e6:.1f} uA; "
            f"{margin.margin:.3f} degrees least on {describe(margin.outcome)} at {margin.current * 1e6:.1f} uA")
    for name, item in (("bw_min_mhz", narrow), ("bw_max_mhz", wide), ("pm_min_deg", least)):
        log(f"{name} comes from {SOURCES[item.source]}")


def main():
    here = spice.corner()
    folder = here["folder"]
    started = time.monotonic()
    table = reset_table()
    half_step = register_reset("HALF_STEP_RESET")
    reach = register_reset("END_REACH_RESET")

    with characterise.Pool(spice.workers(CHARACTERISATION_JOBS)) as pool:
        from model import noise as shaping

        estimate = NoiseStart(folder, pool, table) if here["name"] == "tt" else None
        channel = (shaping.CHANNEL, estimate) if estimate else None
        parameters = loop_parameters.measure(folder, here["name"], table, pool, channel)
        path = loop_parameters.write(folder, parameters)
        measured = time.monotonic() - started
        log(f"block figures in {measured:.0f} s, written to {path.name}")

        found = survey(parameters, half_step, table, reach=reach)
        write_table(folder / "channels.txt", found)
        failed = [item for item in found if item.failure]
        if failed:
            locked = [item for item in found if not item.failure]
            if locked:
                narrow, wide, least = extremes(locked)
                log(f"without the failed outcomes: {narrow.bandwidth / 1e6:.3f} to {wide.bandwidth / 1e6:.3f} MHz, "
                    f"{least.margin:.2f} degrees least; no figure is printed")
            for item in failed:
                log(f"no loop: {describe(item)}: {item.failure}")
        extremes(found)
        log(f"{len(found)} search outcomes over {len({item.channel for item in found})} channels, "
            f"half band step {half_step} counts, end reach {reach} counts, ICP_TABLE {table:#010x}")

        # the lock-time runs in Icarus go beside the noise runs still in the pool
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
            lock = side.submit(lock_figure, ROOT / "benches" / "lock_time.py", ["--parameters", path, "--out", folder / "lock_time"])

            # the survey's outcomes in the fast sampled model: the largest tone of each on these blocks
            simulated = distinct(found)
            found_tones, rate, errors = tones(parameters, simulated)
            level, item = max(((level, item) for (_, level), item in zip(found_tones, simulated)), key=lambda pair: pair[0])
            log(f"fast model: {len(simulated)} outcomes of {SETTLE_CYCLES + ANALYSIS_CYCLES} reference cycles at "
                f"{rate:.0f} reference cycles a second")
            log(f"largest tone on these blocks (no mismatch sample): {level:.2f} dBc on {describe(item)}")

            integer = outcomes(parameters, INTEGER_CHANNEL, half_step, table, reach=reach)
            extremes(integer)
            figures = held_figures(found) + averaged_figures(simulated, errors) + zero_figures(integer)
            report_figures(figures)
            narrow, wide, least = worst_figures(figures)
            log("bandwidth and phase margin are from the model, on the schematic's block figures at this corner")
            print(f"bw_min_mhz = {narrow.bandwidth / 1e6:.4f}")
            print(f"bw_max_mhz = {wide.bandwidth / 1e6:.4f}")
            print(f"pm_min_deg = {least.margin:.3f}")
            print(f"bw_min_channel_mhz = {narrow.outcome.channel.frequency / 1e6:.3f}")
            print(f"bw_max_channel_mhz = {wide.outcome.channel.frequency / 1e6:.3f}")
            print(f"pm_min_channel_mhz = {least.outcome.channel.frequency / 1e6:.3f}")
            print(f"model_cycles_per_s = {rate:.0f}", flush=True)

            jitter_ps = estimate.jitter_ps(parameters) if estimate else None
            if jitter_ps is not None:
                log("jitter_ps is an estimate from the model with simulated device noise, not a noise simulation of the loop")
                print(f"jitter_ps = {jitter_ps:.4f}", flush=True)
            lock_us, undecided = lock.result()
    if undecided:
        log(f"lock_us is not printed: {len(undecided)} lock-time runs never held lock and 1 ppm within the run")
        for line in undecided:
            log(f"undecided: {line}")
    else:
        log("lock_us is from the model with the logic's band search, on the schematic's block figures")
        print(f"lock_us = {lock_us:.4f}", flush=True)
    log(f"model bench: {time.monotonic() - started:.0f} s wall in all")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (spice.SimulationError, channels.ChannelError, loop_parameters.ParameterError, ValueError,
            ImportError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
