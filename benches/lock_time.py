import argparse
import concurrent.futures
import json
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "tests" / "logic"):
    sys.path.insert(0, str(folder))
import channels  # noqa: E402
import spice  # noqa: E402
from model import parameters as loop_parameters  # noqa: E402
import runner  # noqa: E402

PHASES = (0.0, 1 / 3, 2 / 3)
# channels within 1.2 MHz of the integer channel 3000 MHz (NINT, NFRAC), 0.24, 0.6 and 1.19 MHz
# either side, where the modulator's output stays near one ratio for long stretches
NEAR_INTEGER = ((23, 16617497), (23, 16696685), (23, 16744467), (24, 32749), (24, 80531), (24, 159719))


def test_runs(values, phases=PHASES):
    """The 64 test channels of the parameters' bands and the channels near 3000 MHz, each at every phase."""
    edges = [(float(band.frequencies[0]), float(band.frequencies[-1])) for band in values.bands]
    chosen = sorted(set(channels.channel_set(edges)) | {channels.Channel(*pair) for pair in NEAR_INTEGER})
    return [[channel.nint, channel.nfrac, phase] for channel in chosen for phase in phases]


def decided(row):
    return "lock_us" in row and isinstance(row["lock_us"], (int, float)) and math.isfinite(row["lock_us"])


def worst(rows, expected):
    """The run of largest lock time, None where any run is undecided, and the undecided runs;
    a missing run, or an undecided one without its frequency error, raises."""
    if len(rows) != expected:
        raise ValueError(f"{len(rows)} of {expected} runs reported")
    undecided = [row for row in rows if not decided(row)]
    for row in undecided:
        spread = [row.get(key) for key in ("ppm_rms", "ppm_peak", "spread_from_us", "spread_to_us")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in spread):
            raise ValueError(f"an undecided run reports no frequency error over its last microseconds: {row}")
    slowest = None if undecided else max(rows, key=lambda row: row["lock_us"])
    return slowest, undecided


def parts(runs, count):
    """The runs dealt into count parts of nearly equal size, in order within each."""
    count = max(1, min(int(count), len(runs)))
    return [runs[k::count] for k in range(count)]


def run_parts(parameters, runs, out, count):
    """Each part of the runs in its own simulation and folder, side by side; the results file of each part."""
    def one(item):
        number, part = item
        results = out / f"runs_{number}.jsonl"
        if results.exists():
            results.unlink()
        environment = {"LOGIC_PARAMETERS": str(Path(parameters).resolve()),
                       "LOCK_TIME_RESULTS": str(results), "LOCK_TIME_RUNS": json.dumps(part)}
        runner.run("test_lock_time", "invar_spur_logic", out / f"sim_{number}", environment, log_file=out / f"sim_{number}.log")
        return results

    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(one, enumerate(parts(runs, count))))


def main():
    options = argparse.ArgumentParser(description="lock time of the logic around the loop model")
    options.add_argument("--parameters", required=True, help="loop parameters file (JSON)")
    options.add_argument("--out", default=str(ROOT / "build" / "logic" / "lock_time"))
    arguments = options.parse_args()

    values = loop_parameters.read_acquisition(arguments.parameters)
    runs = test_runs(values)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()
    rows = []
    for part in run_parts(arguments.parameters, runs, out, spice.workers(len(runs))):
        rows += [json.loads(line) for line in part.read_text().splitlines()] if part.exists() else []
    for row in rows:
        figure = f"{row['lock_us']:.3f} us" if "lock_us" in row else row.get("error")
        print(f"channel {channel_mhz(values, row):.4f} MHz phase {row['phase']:.2f}: {figure}, band {row['band']}, icp {row['icp']}")
    slowest, undecided = worst(rows, len(runs))
    print(f"runs = {len(rows)} on the {values.corner} parameters in {time.time() - start:.0f} s")
    print(f"undecided = {len(undecided)}")
    for row in undecided:
        print(f"undecided_run = {channel_mhz(values, row):.4f} MHz phase {row['phase']:.2f}: {row['ppm_rms']:.3f} ppm rms, "
              f"{row['ppm_peak']:.3f} ppm peak from {row['spread_from_us']:g} to {row['spread_to_us']:g} us after en")
    if slowest is None:
        print(f"lock time not measured: {len(undecided)} of {len(rows)} runs never held lock and 1 ppm", file=sys.stderr)
        return 1
    print(f"worst channel = {channel_mhz(values, slowest):.4f} MHz at phase {slowest['phase']:.2f}")
    print(f"lock_us = {slowest['lock_us']:.3f}")
    return 0


def channel_mhz(values, row):
    return values.reference * (row["nint"] + row["nfrac"] / 2**24) / 1e6


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.RunError, loop_parameters.ParameterError, channels.ChannelError, OSError, ValueError) as error:
        print(f"lock time cannot be measured: {error}", file=sys.stderr)
        sys.exit(1)
