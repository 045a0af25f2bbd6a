import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
PROGRAM = "build/rtl/loop_cosim.vvp"
NINT, NFRAC = 23, 4194304
PERIOD = 8
RELEASE = 20.04e-9


@pytest.fixture(scope="module")
def program():
    subprocess.run(["make", "-s", PROGRAM], cwd=ROOT, check=True)
    return ROOT / PROGRAM


def simulate(deck, folder):
    # When vvp cannot open the program, ngspice 45 either hangs without using
    # the processor or runs on with idle outputs and exits 0.
    program = re.search(r'sim_args=\["([^"]+)"', deck.read_text())[1]
    assert (folder / program).exists(), f"{program} is missing"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "unable to open" not in log.lower(), log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    data = numpy.loadtxt(folder / "cosim_smoke.txt", ndmin=2)
    assert data.shape[1] == 12
    return data[:, 0], data[:, 1], [data[:, 2 * k + 3] for k in range(5)]


def codes(time, clock, bits):
    """p and the acknowledge 3 ns after each rising clock edge, and the times at which p moves."""
    rises = time[1:][(clock[:-1] < 0.6) & (clock[1:] >= 0.6)]
    levels = numpy.array([bit > 0.6 for bit in bits], dtype=int)
    weights = numpy.array([8, 4, 2, 1, 0])
    value = weights @ levels
    sample = numpy.searchsorted(time, rises + 3e-9)
    moves = time[1:][numpy.diff(value) != 0]
    return rises, value[sample], levels[4][sample], moves


def check(time, clock, bits, preroll=False):
    rises, p, acknowledge, moves = codes(time, clock, bits)
    assert len(rises) >= 80

    # p settles within 0.3 ns of each rising clk_div edge and moves at most once a cycle
    reset = int(numpy.searchsorted(rises, RELEASE))
    moves = moves[moves > rises[reset]]
    since = moves - rises[numpy.searchsorted(rises, moves, side="right") - 1]
    assert numpy.all(since < 0.3e-9)
    cycle = numpy.searchsorted(rises, moves, side="right")
    assert len(numpy.unique(cycle)) == len(cycle)

    # held at the reset ratio until the channel is acknowledged, then modulated
    first = int(numpy.argmax(acknowledge == 1))
    if preroll:
        assert first == reset
        running = p[reset:]
    else:
        assert 0 < first < 8 and numpy.all(p[:first + 1] == 24 - 16)
        running = p[first + 16:]
    running = running[:len(running) // PERIOD * PERIOD]
    assert len(running) >= 4 * PERIOD
    assert running.sum() * (1 << 24) == len(running) * ((NINT - 16) * (1 << 24) + NFRAC)
    assert numpy.count_nonzero(numpy.diff(running)) > len(running) // 2


def test_cosimulation_runs_in_ngspice(program, tmp_path):
    # the deck names the program relative to the project root
    deck = tmp_path / "cosim_smoke.sp"
    text = DECK.read_text()
    assert f'"{PROGRAM}"' in text
    deck.write_text(text.replace("build/rtl/cosim_smoke.txt", "cosim_smoke.txt"))
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    shutil.copy(program, tmp_path / PROGRAM)
    check(*simulate(deck, tmp_path))


def test_program_path_is_taken_from_the_run_folder(program, tmp_path):
    deck = tmp_path / "cosim_smoke.sp"
    text = DECK.read_text().replace("build/rtl/cosim_smoke.txt", "cosim_smoke.txt")
    deck.write_text(text.replace(f'"{PROGRAM}"', '"loop_cosim.vvp"'))
    shutil.copy(program, tmp_path / "loop_cosim.vvp")
    check(*simulate(deck, tmp_path))


def test_missing_program_fails(tmp_path):
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(DECK.read_text().replace("build/rtl/cosim_smoke.txt", "cosim_smoke.txt"))
    with pytest.raises(AssertionError, match="is missing"):
        simulate(deck, tmp_path)


def test_preroll_starts_the_modulator_before_the_first_edge(program, tmp_path):
    deck = tmp_path / "cosim_smoke.sp"
    text = DECK.read_text().replace("build/rtl/cosim_smoke.txt", "cosim_smoke.txt")
    preroll = text.replace(f'"+nfrac={NFRAC}"]', f'"+nfrac={NFRAC}" "+preroll=16"]')
    assert preroll != text
    deck.write_text(preroll)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    shutil.copy(program, tmp_path / PROGRAM)
    check(*simulate(deck, tmp_path), preroll=True)
