import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = ROOT / "build" / "rtl" / "mash111_long"
MODULUS = 1 << 24
FIGURE = re.compile(r"^(\w+) = (\d+)$")


@pytest.fixture(scope="module")
def program():
    subprocess.run(["make", "-s", "build/rtl/mash111_long"], cwd=ROOT, check=True, capture_output=True)
    return PROGRAM


def long_run(program, nint, nfrac, dither, cycles):
    done = subprocess.run([str(program), str(nint), str(nfrac), str(dither), str(cycles)],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output: {line!r}"
        figures[match[1]] = int(match[2])
    assert set(figures) == {"cycles", "ratio_sum", "dither_sum", "ratio_min", "ratio_max"}
    assert figures["cycles"] == cycles
    return figures


# Odd fractions repeat after 2^25 cycles, too long for Icarus.
def test_mean_over_the_longest_period_is_the_channel(program):
    nint, nfrac, cycles = 23, 0x4D2A3F, 2 * MODULUS
    figures = long_run(program, nint, nfrac, 0, cycles)
    assert figures["ratio_sum"] * MODULUS == cycles * (nint * MODULUS + nfrac)
    assert figures["ratio_min"] == 20 and figures["ratio_max"] == 27


def test_dither_adds_its_own_bits_and_nothing_else(program):
    nint, nfrac, cycles = 24, 0x4D2A3F, 4 * MODULUS
    figures = long_run(program, nint, nfrac, 1, cycles)
    error = figures["ratio_sum"] * MODULUS - cycles * (nint * MODULUS + nfrac)
    assert abs(error - figures["dither_sum"]) < 4 * MODULUS
    assert abs(figures["dither_sum"] - cycles // 2) < 4 * cycles ** 0.5
    assert figures["ratio_min"] == 21 and figures["ratio_max"] == 28
