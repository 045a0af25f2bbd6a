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


def test_runs(values, phases=PHASES):
    edges = [(float(band.frequencies[0]), float(band.frequencies[-1])) for band in values.bands]
    return [[channel.nint, channel.nfrac, phase] for channel in channels.channel_set(edges) for phase in phases]


def worst(rows, expected):
    """Largest lock time over every run; a run that is missing or undecided fails the lot."""
    if len(rows) != expected:
        raise ValueError(f"{len(rows)} of {expected} runs reported")
    undecided = [row for row in rows if "lock_us" not in row or not math.isfinite(row["lock_us"])]
    if undecided:
        raise ValueError(f"{len(undecided)} runs did not lock and settle, first {undecided[0]}")
    return max(rows, key=lambda row: row["lock_us"])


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
        frequency = values.reference * (row["nint"] + row["nfrac"] / 2**24)
        figure = f"{row['lock_us']:.3f} us" if "lock_us" in row else row.get("error")
        print(f"channel {frequency / 1e6:.4f} MHz phase {row['phase']:.2f}: {figure}, band {row['band']}, icp {row['icp']}")
    slowest = worst(rows, len(runs))
    frequency = values.reference * (slowest["nint"] + slowest["nfrac"] / 2**24)
    print(f"runs = {len(rows)} on the {values.corner} parameters in {time.time() - start:.0f} s")
    print(f"worst channel = {frequency / 1e6:.4f} MHz at phase {slowest['phase']:.2f}")
    print(f"lock_us = {slowest['lock_us']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, loop_parameters.ParameterError, channels.ChannelError, OSError, ValueError) as error:
        print(f"lock time cannot be measured: {error}", file=sys.stderr)
        sys.exit(1)
