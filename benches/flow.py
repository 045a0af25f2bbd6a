import argparse
import concurrent.futures
import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "invar_spur_logic" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "invar_spur_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "invar_spur_logic" / "base"
# The flow bench and the power bench share one build, so the lock lies outside the
# folders that a build empties.
LOCK = ROOT / "build" / "flow.lock"
# digests of the sources as a build read them, written when it completes
STAMP = RESULTS / "sources.sha256"
LIBERTY = {
    "slow": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def one_figure(text, name, pattern=r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"):
    found = re.findall(rf"^{name} = ({pattern})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} values in the report")
    return float(found[0])


def parse_timing(text):
    """Worst setup and hold slack (ns) and unrouted nets from one corner's timing report."""
    setup = one_figure(text, "setup_slack_ns")
    hold = one_figure(text, "hold_slack_ns")
    unrouted = one_figure(text, "unrouted_nets", r"\d+")
    # OpenSTA gives a huge slack when no path is constrained at all
    for slack in (setup, hold):
        if abs(slack) > 100.0:
            raise FlowError(f"slack {slack} ns: no constrained path")
    # check_setup, the SDC's names and the SPEF's nets all warn this way
    problems = re.findall(r"^(?:Warning|\[WARNING).*$", text, re.MULTILINE)
    if problems:
        raise FlowError("; ".join(problems))
    return setup, hold, int(unrouted)


def worst_slack(setup, hold):
    """The figure of a corner is the worse of its setup and hold slack."""
    return min(setup, hold)


def parse_route_violations(log, report):
    """DRC violations after the last detailed routing iteration, agreed by its log and report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route report lists {listed} violations, its log {count}")
    if count == 0 and report.strip():
        raise FlowError("route report is not empty with no violations")
    return count


def parse_first_iteration_violations(log):
    """Violations after the first iteration of the first detailed routing, which set how long the router takes."""
    first = re.search(r"Start 0th optimization iteration\.\n(?:.*\n)*?\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not first:
        raise FlowError("route log gives no count after the first iteration")
    return int(first.group(1))


def parse_route_runs(log):
    """Detailed routing runs in the route log; each antenna repair after the first routes the whole block again."""
    runs = len(re.findall(r"^\[INFO DRT-0194\] Start detail routing\.", log, re.MULTILINE))
    if runs == 0:
        raise FlowError("route log shows no detailed routing")
    return runs


def parse_antenna_violations(text):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not nets:
        raise FlowError("antenna check gives no count")
    return int(nets[-1])


def flow_inputs():
    config = (ROOT / "flow" / "config.mk").read_text()
    sources = re.findall(r"\b(\w+\.sv)\b", config)
    if not sources:
        raise FlowError("flow/config.mk lists no sources")
    # the locked run's bench and the power script read the build and do not shape it
    shaping = [path for path in sorted((ROOT / "flow").glob("*.*")) if path.name not in ("power.py", "locked_bench.sv")]
    return [ROOT / "rtl" / name for name in sources] + shaping


def built_outputs():
    return [RESULTS / "6_final.odb", RESULTS / "6_final.spef", RESULTS / "6_final.v"]


def digests(inputs):
    """One line for each input, its SHA-256 and path, in the order given."""
    return "".join(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path}\n" for path in inputs)


def stamped(inputs, outputs, stamp):
    """Every output exists and the stamp holds the inputs' digests as they are now."""
    if not inputs:
        raise FlowError("the flow has no inputs to compare its build with")
    stamp = Path(stamp)
    return stamp.exists() and all(path.exists() for path in outputs) and stamp.read_text() == digests(inputs)


@contextlib.contextmanager
def shared_build(lock=LOCK, inputs=flow_inputs, outputs=built_outputs, build=None, stamp=STAMP):
    """The routed logic, built first where it is missing or was built from other sources, and held against a rebuild while in use.

    The first caller builds under an exclusive lock and a second waits for it, then finds
    the build up to date. Both keep a shared lock while they read the results. Yields
    whether this call built the flow.
    A build is matched to its sources by their digests, not by file times, because a
    source edited while the flow runs is newer than the synthesis that read it and
    older than the results.
    """
    build = run_flow if build is None else build
    lock = Path(lock)
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        made = False
        if not stamped(inputs(), outputs(), stamp):
            before = digests(inputs())
            Path(stamp).unlink(missing_ok=True)
            build()
            made = True
            missing = [str(path) for path in outputs() if not path.exists()]
            if missing:
                raise FlowError(f"the flow ran, but {', '.join(missing)} is missing")
            if digests(inputs()) != before:
                raise FlowError("a source of the flow changed while it ran, so the build matches neither version")
            Path(stamp).write_text(before)
        fcntl.flock(handle, fcntl.LOCK_SH)
        yield made


def run_flow():
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    with open(WORK / "flow.log", "w") as log:
        status = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise FlowError(f"the flow failed, see {WORK / 'flow.log'}")


def run_timing(corner):
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(RESULTS),
                       FLOW_LIBERTY=f"{os.environ['FLOW_HOME']}/{LIBERTY[corner]}",
                       FLOW_SDC=str(ROOT / "flow" / "invar_spur_logic.sdc"))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                          str(ROOT / "flow" / "timing.tcl")],
                         cwd=WORK, env=environment, capture_output=True, text=True)
    log = WORK / f"timing_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[?ERROR", run.stdout + run.stderr, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see {log}")
    return run.stdout


def time_corners(corners=tuple(LIBERTY), run=None):
    """Setup and hold slack and unrouted nets of each corner, from sessions run side by side."""
    run = run_timing if run is None else run
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers(len(corners))) as pool:
        reports = list(pool.map(run, corners))
    return {corner: parse_timing(report) for corner, report in zip(corners, reports)}


def main():
    options = argparse.ArgumentParser(description="stock ORFS flow of the logic, its violations and slack")
    options.add_argument("--reuse", action="store_true",
                         help="read the last build if it is newer than every source and flow file, and never build")
    arguments = options.parse_args()
    started = time.monotonic()

    with contextlib.ExitStack() as stack:
        if arguments.reuse:
            if not stamped(flow_inputs(), built_outputs(), STAMP):
                raise FlowError("the built flow is missing or was built from other sources")
        else:
            made = stack.enter_context(shared_build())
            print(f"flow: {'built' if made else 'up to date, reused'}", file=sys.stderr)
        flow_seconds = time.monotonic() - started

        route_violations = parse_route_violations((LOGS / "5_2_route.log").read_text(),
                                                  (REPORTS / "5_route_drc.rpt").read_text())
        antenna_violations = parse_antenna_violations((LOGS / "5_2_route.log").read_text())
        route_runs = parse_route_runs((LOGS / "5_2_route.log").read_text())
        first_violations = parse_first_iteration_violations((LOGS / "5_2_route.log").read_text())

        slack = {}
        unrouted = {}
        for corner, (setup, hold, unrouted[corner]) in time_corners().items():
            print(f"setup_{corner}_ns = {setup:.4f}")
            print(f"hold_{corner}_ns = {hold:.4f}")
            slack[corner] = worst_slack(setup, hold)
    if unrouted["slow"] != unrouted["fast"]:
        raise FlowError("the two corners count different unrouted nets")

    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    print(f"unrouted_nets = {unrouted['slow']}")
    print(f"flow_seconds = {flow_seconds:.0f}")
    print(f"route_runs = {route_runs}")
    print(f"route_first_iteration_violations = {first_violations}")
    # routing DRC, antenna and unrouted nets
    print(f"violations = {route_violations + antenna_violations + unrouted['slow']}")
    # worst of setup and hold at each corner
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    import bench_time

    bench_time.start()
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
