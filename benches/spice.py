import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|measure\s+\S+\s+failed|\bfailed!")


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


def run(name, text):
    """Run one deck in the corner's folder and return its log; any ngspice error raises."""
    folder = corner()["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    return log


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


COSIM_REVERSAL = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$")


def run_cosim(name, text):
    """Run a deck with a d_cosim instance; returns its log and the count of time reversals.

    When the analog solver rejects a step after Icarus has taken an input edge, the
    shim reports a time reversal and applies the repeated edge at its own later time.
    Such lines are counted, not failed, and every other error still raises.
    """
    folder = corner()["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = log.splitlines()
    reversals = sum(1 for line in lines if COSIM_REVERSAL.match(line.strip()))
    bad = [line for line in lines if FAILURE.search(line) and not COSIM_REVERSAL.match(line.strip())]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)})")
    return log, reversals
