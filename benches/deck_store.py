import contextlib
import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "deck_store"
FORMAT = "1"
# Outputs above 2 MB a deck are not kept: the decks that several benches share write under
# 1 MB, and the long runs would swell the build that signoff copies for each fault.
LARGEST_OUTPUT = 2 * 2**20

INCLUDE = re.compile(r'(?i)^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?\s*(\S*)\s*$')
OUTPUT = re.compile(r"(?i)^\s*(wrdata|write|wrs2p)\s+(\S+)")
# A deck that reads any file except by .include or .lib, or that runs another program,
# has inputs that its key would not hold, so it is always simulated.
UNKEPT = re.compile(r"(?i)\bfile\s*=|filesource|d_cosim|\bvvp\b|^\s*(load|source|shell|codemodel|pre_osdi|osdi|cd|"
                    r"wrnodev|fprint)\b|^\s*write\s*$|>\s*\S")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class StoreError(RuntimeError):
    pass


def joined(text):
    """Lines with '+' continuations joined, blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        elif line.strip():
            lines.append(line.rstrip())
    return lines


def instance_cell(line):
    """The subcircuit that an X line instantiates: its last word before the parameters."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise StoreError(f"instance line names no subcircuit: {line!r}")
    return words[-1].lower()


def parse(text):
    """A netlist's top-level lines and its subcircuits by lower-case name."""
    top, cells = [], {}
    current = None
    for line in joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise StoreError(f"subcircuit opens inside another or has no name: {line!r}")
            current = (words[1].lower(), [line])
        elif head == ".ends":
            if current is None:
                raise StoreError(f".ends without .subckt: {line!r}")
            current[1].append(line)
            cells[current[0]] = current[1]
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise StoreError(f"subcircuit {current[0]} has no .ends")
    return top, cells


def digest(*parts):
    hasher = hashlib.sha256()
    for part in parts:
        hasher.update(part.encode() if isinstance(part, str) else part)
        hasher.update(b"\0")
    return hasher.hexdigest()


@functools.lru_cache(maxsize=1)
def simulator():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    return done.stdout + done.stderr


@functools.lru_cache(maxsize=64)
def _file_text(path, stamp):
    return Path(path).read_text(errors="replace")


def file_text(path):
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"included file {path} is missing")
    status = path.stat()
    return _file_text(str(path), (status.st_mtime_ns, status.st_size))


def gather(text, folder, top, cells, files, depth=0):
    """Top-level lines and subcircuits of a deck and of every file that it includes, as found."""
    if depth > 8:
        raise StoreError("includes nest deeper than 8")
    for line in parse(text)[0] if depth else joined(text):
        match = INCLUDE.match(line)
        if match:
            path = Path(match[2])
            path = path if path.is_absolute() else Path(folder) / path
            files.append(f"{match[1].lower()} {match[3]}")
            if match[1].lower() == "lib":
                # the kit's corner libraries are fixed files of the installed kit; their name and section key them
                if KIT not in path.resolve().parents:
                    raise StoreError(f"library {path} lies outside the kit")
                files.append(f"{path} {match[3]}")
                continue
            gather(file_text(path), path.parent, top, cells, files, depth + 1)
        elif not line.lstrip().startswith("*"):
            top.append(line)
    if depth:
        for name, lines in parse(text)[1].items():
            cells.setdefault(name, lines)
    else:
        for name, lines in parse(text)[1].items():
            cells[name] = lines


def reached(top, cells):
    """Names of the subcircuits that the top-level lines use, directly or through others."""
    pending = [instance_cell(line) for line in top if line.lstrip()[:1].lower() == "x"]
    found = set()
    while pending:
        name = pending.pop()
        if name in found or name not in cells:
            continue
        found.add(name)
        pending += [instance_cell(line) for line in cells[name][1:-1] if line.lstrip()[:1].lower() == "x"]
    return found


def key(text, folder):
    """The deck's key over all that its result depends on, or None when the deck may not be kept.

    The key holds the deck's own lines, the top-level lines of every file it includes, and
    only the subcircuits that it reaches, so a change to a cell that the deck does not use
    leaves its key alone. Comments at the top level are left out, since signoff's netlist
    opens with the bench's name.
    """
    lines = joined(text)
    if any(UNKEPT.search(line) for line in lines if not line.lstrip().startswith("*")):
        return None
    top, cells, files = [], {}, []
    try:
        gather(text, folder, top, cells, files)
        body = [line for line in top if not INCLUDE.match(line)]
        used = sorted(reached(body, cells))
    except StoreError:
        return None
    initial = [initialisation(path) for path in initialisations(folder)]
    return digest(FORMAT, simulator(), *initial, *files, *body, *("\n".join(cells[name]) for name in used))


def initialisations(folder):
    """The start-up files that ngspice reads for a deck in the folder: signoff's, the folder's and the home folder's."""
    places = [Path(os.environ["SPICE_USERINIT_DIR"])] if os.environ.get("SPICE_USERINIT_DIR") else []
    places += [Path(folder), Path.home()]
    return [place / ".spiceinit" for place in places if (place / ".spiceinit").is_file()]


def initialisation(path):
    """A start-up file's lines less the source path, which names the project's root and differs in a fault's copy.

    The source path only finds files that a deck includes by a relative name, and the key
    already requires every such file beside the deck.
    """
    return "\n".join(line for line in Path(path).read_text(errors="replace").splitlines()
                     if not line.strip().lower().startswith("setcs sourcepath"))


def outputs(text):
    """Files that the deck writes, as named in it."""
    return [match[2] for match in (OUTPUT.match(line) for line in joined(text)) if match]


@contextlib.contextmanager
def claimed(name, store=None):
    """Hold the key's lock, so that a second bench with the same deck waits and then reads the first's result."""
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{name}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield store / name
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def file_digest(path):
    return digest(Path(path).read_bytes())


def restore(entry, name, folder):
    """The kept log, with the kept outputs copied into the folder; None when the entry is missing or damaged."""
    entry = Path(entry)
    try:
        manifest = json.loads((entry / "manifest.json").read_text())
        log = (entry / "log").read_text()
        if manifest.get("format") != FORMAT or digest(log) != manifest["log"]:
            return None
        for index, (written, expected) in enumerate(manifest["outputs"]):
            if file_digest(entry / f"output{index}") != expected:
                return None
        for index, (written, _) in enumerate(manifest["outputs"]):
            target = Path(written) if Path(written).is_absolute() else Path(folder) / written
            shutil.copyfile(entry / f"output{index}", target)
    except (OSError, ValueError, KeyError, TypeError):
        return None
    (Path(folder) / f"{name}.log").write_text(log)
    return log


def keep(entry, text, folder, log):
    """Keep a passed run's log and outputs under its key; a run with a missing or oversized output is not kept."""
    entry = Path(entry)
    written = outputs(text)
    paths = [Path(item) if Path(item).is_absolute() else Path(folder) / item for item in written]
    if not all(path.is_file() for path in paths) or sum(path.stat().st_size for path in paths) > LARGEST_OUTPUT:
        return False
    staging = Path(tempfile.mkdtemp(prefix=entry.name + ".", dir=entry.parent))
    try:
        for index, path in enumerate(paths):
            shutil.copyfile(path, staging / f"output{index}")
        (staging / "log").write_text(log)
        manifest = {"format": FORMAT, "log": digest(log),
                    "outputs": [[item, file_digest(staging / f"output{index}")] for index, item in enumerate(written)]}
        (staging / "manifest.json").write_text(json.dumps(manifest))
        if entry.exists():
            shutil.rmtree(entry)
        os.rename(staging, entry)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return True
