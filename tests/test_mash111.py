import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))

import mash111_measure as measure  # noqa: E402

BENCH = ROOT / "build" / "rtl" / "mash111_bench.vvp"
MODULUS = measure.MODULUS

# cycles from the acknowledge (or the synchronised run) to the first ratio that carries the channel
LATENCY = 5

CHANNEL_2399 = (23, 16609444)
CHANNEL_2401 = (24, 167772)


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-s", "build/rtl/mash111_bench.vvp"], cwd=ROOT, check=True)
    return BENCH


def start_of_run(result):
    return int(numpy.argmax(result["run"] == 1)) + LATENCY


def period(nfrac):
    lowest = (nfrac & -nfrac).bit_length() - 1
    return 2 * MODULUS >> lowest


def phase_error(ratio, ideal):
    return numpy.cumsum(ratio - ideal)


def checked_run(bench, cycles, dither=0, **arguments):
    result = measure.run_bench(bench, cycles, dither=dither, **arguments)
    channels = [(arguments["nint"], arguments["nfrac"])]
    if "step_at" in arguments:
        channels.append((arguments["step_nint"], arguments["step_nfrac"]))
    reference = measure.model(result["acknowledge"], result["run"], channels, dither=bool(dither))
    mismatch = numpy.nonzero(reference != result["p"])[0]
    assert len(mismatch) == 0, f"p differs from the reference from cycle {mismatch[:1]}"
    return result


# mean over a full period
@pytest.mark.parametrize("nint, nfrac", [(23, 0x6AB000), (24, 0x2A5400)])
def test_mean_over_a_period_is_the_channel(bench, nint, nfrac):
    length = period(nfrac)
    result = checked_run(bench, length + 64, nint=nint, nfrac=nfrac)
    start = start_of_run(result) + 8
    ratio = result["p"][start:start + length] + 16
    assert len(ratio) == length
    assert int(ratio.sum()) * MODULUS == length * (nint * MODULUS + nfrac)


def test_mean_over_part_of_a_period_is_not_exact(bench):
    nint, nfrac = 23, 0x6AB000
    result = checked_run(bench, period(nfrac) + 64, nint=nint, nfrac=nfrac)
    start = start_of_run(result) + 8
    ratio = result["p"][start:start + period(nfrac) // 2 + 1] + 16
    assert int(ratio.sum()) * MODULUS != len(ratio) * (nint * MODULUS + nfrac)


# output range
@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("nint", [23, 24])
@pytest.mark.parametrize("nfrac", [1, 0x4D2A3F, 0x800000, 0xFFFFFF])
def test_ratio_stays_within_three_below_and_four_above(bench, nint, nfrac, dither):
    result = checked_run(bench, 4096, dither=dither, nint=nint, nfrac=nfrac)
    ratio = result["p"][start_of_run(result):] + 16
    assert ratio.min() >= nint - 3 and ratio.max() <= nint + 4
    assert ratio.min() >= 20 and ratio.max() <= 28
    if nfrac == 0x4D2A3F:
        assert ratio.min() == nint - 3 and ratio.max() == nint + 4


# noise shaping
@pytest.mark.parametrize("dither", [0, 1])
def test_quantisation_noise_rises_60_db_a_decade(bench, dither):
    nint, nfrac = 24, 0x4D2A3F
    result = checked_run(bench, 1 << 17, dither=dither, nint=nint, nfrac=nfrac)
    ratio = result["p"][start_of_run(result):] + 16
    noise = ratio - (nint + nfrac / MODULUS)
    assert measure.slope_db_per_decade(noise, 4e-3, 4e-2) == pytest.approx(60.0, abs=3.0)


# dither
def test_dither_keeps_the_mean(bench):
    nint, nfrac = 23, 0x4D2A3F
    cycles = 1 << 15
    result = checked_run(bench, cycles, dither=1, nint=nint, nfrac=nfrac)
    start = start_of_run(result)
    ratio = result["p"][start:] + 16
    dither = measure.lfsr_bits(cycles)[start - LATENCY:cycles - LATENCY]
    error = phase_error(ratio, nint + nfrac / MODULUS)
    assert numpy.max(numpy.abs(error - numpy.cumsum(dither) / MODULUS)) < 2.0
    assert abs(error[-1]) / len(ratio) < 2.0 ** -24 + 4.0 / len(ratio)


def test_dither_breaks_the_idle_tone_at_one_sixteenth(bench):
    nint, nfrac = 24, 0x100000
    excess = {}
    for dither in (0, 1):
        result = checked_run(bench, 1 << 16, dither=dither, nint=nint, nfrac=nfrac)
        ratio = result["p"][start_of_run(result):] + 16
        excess[dither] = measure.tone_excess_db(ratio - (nint + nfrac / MODULUS), 4e-3, 4e-2)
    assert excess[0] > 40.0
    assert excess[1] < 6.0


# channel load across an integer boundary
@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("first, second", [(CHANNEL_2399, CHANNEL_2401), (CHANNEL_2401, CHANNEL_2399)])
def test_integer_boundary_step_is_a_small_step(bench, first, second, dither):
    cycles = 3000
    result = checked_run(bench, cycles, dither=dither, nint=first[0], nfrac=first[1],
                         step_at=1000, step_nint=second[0], step_nfrac=second[1])
    rises = numpy.nonzero(numpy.diff(result["acknowledge"]) == 1)[0] + 1
    assert len(rises) == 2
    switch = rises[1] + LATENCY
    start = start_of_run(result)
    ratio = result["p"] + 16
    assert ratio[start:].min() >= 20 and ratio[start:].max() <= 28
    assert ratio[start:switch].min() >= first[0] - 3 and ratio[start:switch].max() <= first[0] + 4
    assert ratio[switch:].min() >= second[0] - 3 and ratio[switch:].max() <= second[0] + 4

    # one ratio wrong for one cycle moves the phase by a whole cycle
    ideal = numpy.where(numpy.arange(cycles) >= switch, second[0] + second[1] / MODULUS,
                        first[0] + first[1] / MODULUS)
    error = phase_error(ratio[start:], ideal[start:])
    assert numpy.max(numpy.abs(error)) < 2.0


# load while clk_div is stopped
def test_load_written_while_stopped_is_applied_at_start(bench):
    nint, nfrac = 23, 0x6AB000
    length = period(nfrac)
    result = checked_run(bench, length + 64, stopped=1, nint=nint, nfrac=nfrac)
    rises = numpy.nonzero(numpy.diff(result["acknowledge"]) == 1)[0] + 1
    assert len(rises) == 1 and rises[0] <= 3
    held = result["p"][:start_of_run(result)]
    assert set(held[:rises[0] + 1]) == {24 - 16}
    assert held[-1] == nint - 16
    start = start_of_run(result) + 8
    ratio = result["p"][start:start + length] + 16
    assert int(ratio.sum()) * MODULUS == length * (nint * MODULUS + nfrac)


# reset
def test_no_unknown_output_after_reset(bench):
    result = measure.run_bench(bench, 64, nint=23, nfrac=0x4D2A3F)
    assert result["p"][0] == 24 - 16


def test_reset_check_catches_an_unknown_output(tmp_path):
    design = (ROOT / "rtl" / "mash111.sv").read_text()
    bad = design.replace("            p <= 4'(RESET_NINT - 5'd16);", "            p <= 4'bx;")
    assert bad != design
    patched = tmp_path / "mash111.sv"
    patched.write_text("// deliberate test bug: p resets to an unknown value\n" + bad)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "synchroniser.sv"),
                    str(patched), str(ROOT / "tests" / "rtl" / "mash111_bench.sv")], check=True)
    with pytest.raises(measure.BenchError):
        measure.run_bench(program, 64, nint=23, nfrac=0x4D2A3F)
