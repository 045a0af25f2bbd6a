import atexit
import os
import resource
import sys
import time
from pathlib import Path

FILE = "bench_time.txt"


def used():
    """CPU seconds of this process and of every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


OWNER = "INVAR_SPUR_BENCH_TIMED"


def start():
    """Write the bench's wall and CPU time into its run folder when it exits, whatever its outcome.

    A bench script that another bench runs (the noise estimate under the model bench) only
    prints its time, because the outer bench's file counts it already and would otherwise
    share the folder with it.
    """
    began = time.monotonic()
    outer = OWNER in os.environ
    os.environ[OWNER] = "1"

    def record():
        wall, cpu = time.monotonic() - began, used()
        print(f"bench time: {wall:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr, flush=True)
        folder = os.environ.get("SIGNOFF_DIR")
        if folder and Path(folder).is_dir() and not outer:
            (Path(folder) / FILE).write_text(f"wall_s = {wall:.1f}\ncpu_s = {cpu:.1f}\n")

    atexit.register(record)


def read(path):
    """Wall and CPU seconds from a bench's time file; a missing or garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no time recorded")
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
    if set(found) != {"wall_s", "cpu_s"} or min(found.values()) < 0:
        raise ValueError(f"{path}: expected wall_s and cpu_s, found {sorted(found)}")
    return found["wall_s"], found["cpu_s"]


def table(out):
    """One row a bench run under signoff's out folder (each run folder holds its command.log), and the totals.

    A run with no time file (a bench that signoff stopped, or one that crashed before exit)
    is listed as not recorded and counts in neither total.
    """
    out = Path(out)
    runs = sorted(log.parent for log in out.rglob("command.log"))
    if not runs:
        raise ValueError(f"{out}: no bench runs")
    rows, wall, cpu, missing = [], 0.0, 0.0, 0
    for folder in runs:
        name = str(folder.relative_to(out))
        try:
            run_wall, run_cpu = read(folder / FILE)
        except ValueError:
            if (folder / FILE).exists():
                raise
            rows.append(f"{name:60s} {'not recorded':>10s}")
            missing += 1
            continue
        rows.append(f"{name:60s} {run_wall:10.0f} {run_cpu:10.0f}")
        wall += run_wall
        cpu += run_cpu
    header = f"{'run':60s} {'wall s':>10s} {'CPU s':>10s}"
    footer = f"{'total of ' + str(len(runs) - missing) + ' runs':60s} {wall:10.0f} {cpu:10.0f}"
    return "\n".join([header, *rows, footer] + ([f"{missing} runs recorded no time"] if missing else []))


if __name__ == "__main__":
    try:
        for out in sys.argv[1:]:
            print(table(out))
    except ValueError as failure:
        print(f"bench times: {failure}", file=sys.stderr)
        sys.exit(1)
    if len(sys.argv) < 2:
        print("usage: bench_time.py OUT_FOLDER...", file=sys.stderr)
        sys.exit(2)
