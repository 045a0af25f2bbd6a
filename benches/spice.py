import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|measure\s+\S+\s+failed|\bfailed!")
FALLBACK = re.compile(r"(?i)transient op started|transient operation point converge|source stepping failed")


SHARE = 2


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set in the environment; every bench runs inside signoff."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset") from None


def deck(title, body, includes=()):
    """A deck that loads the corner's models and the cells under test ahead of the body."""
    here = corner()
    lines = [title, f'.include "{here["header"]}"', f'.include "{here["netlist"]}"']
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(name, text, folder=None):
    """Run one deck in the corner's folder (or the one given) and return its log; any ngspice error raises."""
    folder = Path(folder) if folder is not None else corner()["folder"]
    (folder / f"{name}.sp").write_text(text)
    return simulate(name, folder)


def cores():
    """Cores that this process may run on."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(jobs, share=SHARE):
    """Worker pool for a bench: its jobs, at most its share of the cores, at least one.

    signoff runs several benches side by side, so a bench takes half the cores at most and
    the slots below hold the whole machine to one ngspice run a core. A pool larger than a
    quarter costs nothing while the machine is full, because its runs wait for slots, and
    shortens the fault runs, which signoff starts on two cores each at the end.
    """
    return max(1, min(int(jobs), cores() // share))


WAITING = threading.Lock()


@contextlib.contextmanager
def slot(folder=None):
    """One of the machine's ngspice slots, one a core, held for the length of a run.

    The slots are lock files that every bench and every signoff configuration on the
    machine take in turn, so that benches run side by side never start more simulations
    than there are cores. A lock is released by the kernel when its holder exits. One
    thread of a process waits for a slot at a time, so that a bench that runs its decks
    one after another waits no longer than one with a full pool.
    """
    folder = Path(folder or os.environ.get("INVAR_SPUR_SLOTS", "/tmp/invar_spur_slots"))
    folder.mkdir(parents=True, exist_ok=True)
    with WAITING:
        handle, index = _free_slot(folder)
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def _free_slot(folder):
    while True:
        for index in range(cores()):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle, index
        time.sleep(0.2)


RUN_TIMES = "run_times.txt"
RUN_TIMES_LOCK = threading.Lock()


def ngspice(path, folder):
    """Run ngspice on one deck in a slot, and add its wall and CPU seconds to the folder's run_times.txt."""
    with slot():
        began = time.monotonic()
        with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=err, text=True)
            # wait4 rather than wait, because only it gives this child's own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            err.seek(0)
            done = subprocess.CompletedProcess(process.args, process.returncode, out.read(), err.read())
    wall, cpu = time.monotonic() - began, usage.ru_utime + usage.ru_stime
    with RUN_TIMES_LOCK, open(Path(folder) / RUN_TIMES, "a") as record:
        record.write(f"{Path(path).stem} {wall:.1f} {cpu:.1f}\n")
    return done


def simulate(name, folder):
    done = ngspice(f"{name}.sp", folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    fallback = operating_point_fallback(log)
    if fallback:
        raise SimulationError(f"{name}: no operating point, ngspice fell back to '{fallback}'")
    return log


def operating_point_fallback(log):
    """The first line of a log that shows ngspice's transient operating-point fallback, or None.

    When gmin and source stepping both fail, ngspice starts a transient from zero with
    ramped sources and takes its end as the operating point. That state is not the
    circuit's own, so a run that used it gives no figure. Gmin and source stepping that
    complete are ordinary ways to the operating point and pass.
    """
    for line in log.splitlines():
        if FALLBACK.search(line):
            return line.strip()
    return None


def measures(log):
    """Every 'name = number' line of an ngspice log, as floats."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def table(path, columns):
    """A wrdata file as one array a column; wrdata repeats the time column before each vector."""
    import numpy

    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path.name}: no data written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name}: {data.shape[1]} columns, expected {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def stepped(attempt, steps, note=None):
    """attempt(step) at each largest time step in turn until one passes; only a solver stop on a
    time step too small moves on to the next, and note(step, finer) is called when it does.

    ngspice words a failed transient operating point "Transient op failed, timestep too
    small", but the largest step plays no part in it, so that failure is raised at once.
    """
    steps = tuple(steps)
    if not steps:
        raise SimulationError("no time step to run at")
    for step, finer in zip(steps, steps[1:]):
        try:
            return attempt(step)
        except SimulationError as failure:
            text = str(failure).lower()
            if "timestep too small" not in text or "op failed" in text:
                raise
            if note is not None:
                note(step, finer)
    return attempt(steps[-1])


COSIM_REVERSAL = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$")


def run_cosim(name, text, reversals=0, folder=None):
    """Run a deck with a d_cosim instance; returns its log and the count of time reversals.

    When the analog solver rejects a step after Icarus has taken an input edge, the
    shim reports a time reversal and applies the repeated edge at its own later time.
    Such lines are counted up to the bound given, and the caller checks the ratio
    sequence that the run saw; more of them, and every other error, raise.
    """
    folder = Path(folder) if folder is not None else corner()["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = ngspice(path.name, folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = log.splitlines()
    count = sum(1 for line in lines if COSIM_REVERSAL.match(line.strip()))
    bad = [line for line in lines if FAILURE.search(line) and not COSIM_REVERSAL.match(line.strip())]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    fallback = operating_point_fallback(log)
    if fallback:
        raise SimulationError(f"{name}: no operating point, ngspice fell back to '{fallback}'")
    if count > reversals:
        raise SimulationError(f"{name}: {count} co-simulation time reversals, more than the {reversals} allowed")
    return log, count
