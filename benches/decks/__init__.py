import re
import shutil
from pathlib import Path

from spice import SimulationError, corner, run

FOLDER = Path(__file__).resolve().parent
INCLUDE = re.compile(r'(?im)^\s*\.include\s+"?([^"\s]+)"?\s*$')
DECLARED = re.compile(r"(?im)^\*\s*parameters:\s*(.*)$")
WRITTEN = re.compile(r"(?im)^\s*wrdata\s+(\S+)\s+(.*)$")
# signoff writes these two into every run folder of a command bench
CORNER_FILES = ("header.spice", "cells.spice")


def text(deck):
    """The deck file's text; a missing deck fails the bench."""
    path = FOLDER / f"{deck}.sp"
    if not path.is_file():
        raise SimulationError(f"deck {deck} is missing: no {path}")
    return path.read_text()


def includes(deck_text):
    return INCLUDE.findall(deck_text)


def declared(deck):
    """The parameters that the deck's comment says its parameters file sets, in order."""
    found = DECLARED.findall(text(deck))
    return [word for line in found for word in line.split()]


def probes(deck):
    """Output file and vectors of the deck's first wrdata line."""
    match = WRITTEN.search(text(deck))
    if match is None:
        raise SimulationError(f"deck {deck} writes no data")
    return match[1], match[2].split()


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimulationError(f"parameter value {value!r} is not a number")
    return repr(value)


def fill(deck, name, parameters=None, nodeset=None):
    """Run the deck file as NAME in its own folder under the corner's, with its parameters and nodeset files
    written beside it; returns the log and the folder.

    The deck takes numbers only from DECK.param and a starting point only from DECK.nodeset, so the
    folder can be run again by hand with ngspice -b NAME.sp.
    """
    parameters = dict(parameters or {})
    deck_text = text(deck)
    wanted = declared(deck)
    missing = [key for key in wanted if key not in parameters]
    unknown = [key for key in parameters if key not in wanted]
    if missing or unknown:
        raise SimulationError(f"deck {deck}: parameters {missing} not set, {unknown} not declared")
    named = includes(deck_text)
    if bool(wanted) != (f"{deck}.param" in named):
        raise SimulationError(f"deck {deck}: declared parameters and the include of {deck}.param disagree")
    if (nodeset is not None) != (f"{deck}.nodeset" in named):
        raise SimulationError(f"deck {deck}: a nodeset is {'given' if nodeset is not None else 'missing'}, "
                              f"and the deck {'does not include' if nodeset is not None else 'includes'} {deck}.nodeset")

    here = corner()
    for file, given in zip(CORNER_FILES, (here["header"], here["netlist"])):
        if given != here["folder"] / file:
            raise SimulationError(f"the corner's {file} is {given}, not in the run folder {here['folder']}")
    folder = here["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    for file in CORNER_FILES:
        link = folder / file
        link.unlink(missing_ok=True)
        link.symlink_to(Path("..") / file)

    # fragments, and the fragments they include
    for file in reached(FOLDER, deck_text):
        if file.endswith(".sp") and (FOLDER / file).is_file():
            shutil.copyfile(FOLDER / file, folder / file)

    if wanted:
        lines = [f".param {key}={number(parameters[key])}" for key in wanted]
        (folder / f"{deck}.param").write_text("\n".join(lines) + "\n")
    if nodeset is not None:
        (folder / f"{deck}.nodeset").write_text(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in nodeset) + "\n")

    # ngspice looks for a missing include on its source path, which holds the project's root
    absent = [file for file in reached(folder, deck_text) if not (folder / file).exists()]
    if absent:
        raise SimulationError(f"deck {deck}: {', '.join(absent)} missing beside it in {folder}")
    return run(name, deck_text, folder), folder


def reached(folder, deck_text):
    """Every file that the deck includes, and that the fragments in the folder include."""
    found, pending = [], includes(deck_text)
    while pending:
        file = pending.pop(0)
        found.append(file)
        path = folder / file
        if path.suffix == ".sp" and path.is_file():
            pending += includes(path.read_text())
    return found
