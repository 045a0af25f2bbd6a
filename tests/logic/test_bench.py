import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import measure
from model import parameters as loop_parameters
from checks import Checks
from harness import Harness, channel_frequency
from pump_code_reference import offset as channel_offset
from pump_code_reference import pump_code
from search_reference import error as search_error
from search_reference import outcomes as search_outcomes

ROOT = Path(__file__).resolve().parents[2]

PARAMETERS = os.environ.get("LOGIC_PARAMETERS", str(ROOT / "tests" / "cases" / "loop_parameters_default.json"))
CTRL, NINT, NFRAC, ICP_TABLE, LOCK_CFG, TIMING, STATUS, COUNT = range(8)
OUTPUTS = ("reg_rdata", "supply_en", "oscillator_en", "divider_en", "detector_en", "band", "icp", "fl", "pre",
           "p", "lock")
HALF_STEP = 55
END_REACH = 92
CASES = ROOT / "tests" / "cases"
FAILED, SLIPPED = 8, 9
UPSET_HZ = 100e6
UPSET_S = 0.4e-6


def status(word):
    return {"lock": word & 1, "cal_done": word >> 1 & 1, "cal_fail": word >> 2 & 1,
            "load_pending": word >> 3 & 1, "band": word >> 4 & 3, "icp": word >> 6 & 15,
            "state": word >> 10 & 15, "err_range": word >> 14 & 1}


def frequency_of(nint, nfrac, values):
    return channel_frequency(values, nint, nfrac)


def channel_at(frequency, values):
    steps = round(frequency / values.reference * 2**24)
    return steps >> 24, steps & (2**24 - 1)


def setup(dut, phase=0.0, dead=False, bands=None):
    values = loop_parameters.read_acquisition(PARAMETERS)
    if bands is not None:
        values = loop_parameters.with_bands(values, CASES / f"bands_{bands}.json")
    for name in ("rst_n", "en", "reg_we", "reg_addr", "reg_wdata", "refclk", "clk_div"):
        getattr(dut, name).value = 0
    return Harness(dut, values, phase=phase, dead=dead), values


async def begin(harness, end, channel=None, control=None):
    """Reset, optional CTRL and channel writes with en low, then en; the time of en."""
    task = cocotb.start_soon(harness.run(end))
    await harness.cycles(4)
    harness.dut.rst_n.value = 1
    await harness.cycles(2)
    if control is not None:
        await harness.write(CTRL, control)
    if channel is not None:
        await harness.write(NINT, channel[0])
        await harness.write(NFRAC, channel[1])
    await harness.cycles(1)
    harness.dut.en.value = 1
    return task, harness.edges * harness.period


async def wait_for_lock(harness, deadline):
    while not int(harness.dut.lock.value) and harness.now * 1e-12 < deadline:
        await harness.cycles(8)
    return bool(int(harness.dut.lock.value))


async def stop(harness, task):
    harness.end = 0.0
    await task


def final_error(record, frequency):
    centres, error = measure.frequency_error(record["time"], record["phase"], frequency)
    return float(error[-1])


def check_locked_on(checks, record, frequency, label=""):
    checks.check(f"lock high at the end{label}", record["lock"][-1] == 1)
    error = final_error(record, frequency)
    checks.check(f"frequency within 1 ppm at the end{label}", abs(error) <= 1e-6, f"{error * 1e6:.3f} ppm")


# reset
@cocotb.test()
async def reset_outputs_known(dut):
    checks = Checks("reset_outputs_known")
    harness, values = setup(dut)
    await Timer(1, unit="ns")

    # Icarus 13's $isunknown and a whole-vector test both misread a concatenation,
    # so each output is tested on its own
    for name in OUTPUTS:
        checks.check(f"{name} known in reset", getattr(dut, name).value.is_resolvable, getattr(dut, name).value)

    task = cocotb.start_soon(harness.run(2e-6))
    await harness.cycles(3)
    for name in OUTPUTS:
        checks.check(f"{name} known with clocks in reset", getattr(dut, name).value.is_resolvable)
    dut.rst_n.value = 1
    for cycle in range(8):
        await harness.cycles(1)
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                checks.check(f"{name} known after reset", False, f"cycle {cycle}")
    checks.check("outputs off with en low", int(dut.supply_en.value) == 0 and int(dut.oscillator_en.value) == 0
                 and int(dut.pre.value) == 1 and int(dut.lock.value) == 0 and int(dut.fl.value) == 0)
    checks.check("p holds ratio 24 after reset", int(dut.p.value) == 8, dut.p.value)

    expected = {CTRL: 0x70, NINT: 24, NFRAC: 0, ICP_TABLE: values.icp_table,
                LOCK_CFG: END_REACH << 20 | HALF_STEP << 12 | 1 << 8 | 60,
                TIMING: HALF_STEP << 22 | 500 << 12 | 4 << 8 | 125, COUNT: 0}
    for address, value in expected.items():
        read = await harness.read(address)
        checks.check(f"register {address} reset value", read == value, f"{read:#x} against {value:#x}")

    # range error
    await harness.write(NINT, 28)
    word = status(await harness.read(STATUS))
    checks.check("NINT 28 sets err_range", word["err_range"] == 1)
    checks.check("NINT 28 is ignored", await harness.read(NINT) == 24)
    await harness.write(NINT, 19)
    checks.check("NINT 19 clears err_range", status(await harness.read(STATUS))["err_range"] == 0)
    checks.check("NINT 19 is taken", await harness.read(NINT) == 19)
    await task
    checks.finish()


# calibrations that cannot succeed
async def failed_calibration(dut, case, channel, dead=False):
    checks = Checks(case)
    harness, values = setup(dut, dead=dead)
    task, enable = await begin(harness, 1.0, channel)
    await harness.until(6e-6)
    word = status(await harness.read(STATUS))
    await stop(harness, task)
    record = harness.record()
    checks.check("cal_fail set", word["cal_fail"] == 1, word)
    checks.check("cal_done clear", word["cal_done"] == 0, word)
    checks.check("state is the failed state", word["state"] == FAILED, word)
    checks.check("lock low throughout", not record["lock"].any())
    checks.check("preset held at the end", record["pre"][-1] == 1)
    checks.finish()


@cocotb.test()
async def target_above_every_band(dut):
    await failed_calibration(dut, "target_above_every_band", (27, 0))


@cocotb.test()
async def target_below_every_band(dut):
    await failed_calibration(dut, "target_below_every_band", (21, 0x99999A))


@cocotb.test()
async def dead_oscillator(dut):
    await failed_calibration(dut, "dead_oscillator", (24, 0), dead=True)


# band edges and overlap centres over the count window's phase
SWEEP_FREQUENCIES = (2925.0e6, 2937.0e6, 2975.0e6, 2982.0e6, 3000.0e6, 3020.9e6, 3041.0e6, 3075.0e6)
SWEEP_PHASES = (0.0, 0.25, 0.5, 0.75)


@cocotb.test()
@cocotb.parametrize(frequency=SWEEP_FREQUENCIES, phase=SWEEP_PHASES)
async def band_search_sweep(dut, frequency, phase):
    case = f"band_search_{frequency / 1e6:.1f}MHz_phase_{phase:.2f}"
    checks = Checks(case)
    harness, values = setup(dut, phase=phase)
    nint, nfrac = channel_at(frequency, values)
    task, enable = await begin(harness, 1.0, (nint, nfrac))
    await harness.until(enable + 4.3e-6)
    word = status(await harness.read(STATUS))
    count = await harness.read(COUNT)
    await stop(harness, task)
    checks.check("cal_done", word["cal_done"] == 1 and word["cal_fail"] == 0, word)

    centres = [band.centre for band in values.bands]
    outcomes = search_outcomes(nint, nfrac, centres, HALF_STEP, END_REACH)
    checks.check("band and count are a search outcome", (word["band"], count) in outcomes,
                 f"{(word['band'], count)} not in {outcomes}")
    band = values.bands[word["band"]]
    inside = min(frequency - band.frequencies[0], band.frequencies[-1] - frequency)
    checks.check("channel 30 MHz inside the chosen band", inside >= 30e6, f"{inside / 1e6:.1f} MHz")
    code = pump_code(count, nint, nfrac, values.icp_table)
    checks.check("pump code by the rule", word["icp"] == code, f"{word['icp']} against {code}")
    checks.finish()


# end bands at the corners, the count window swept
# Each channel is kept at every window phase (3075 and 2925 MHz), kept or failed by
# its count (3100 and 2895 MHz), or failed at every phase (3140 and 2865 MHz).
END_CHANNELS = (("ss_hot", 3075.0e6), ("ss_hot", 3100.0e6), ("ss_hot", 3140.0e6),
                ("ff_cold", 2925.0e6), ("ff_cold", 2895.0e6), ("ff_cold", 2865.0e6))


@cocotb.test()
@cocotb.parametrize(end=END_CHANNELS, phase=SWEEP_PHASES)
async def end_band_reach(dut, end, phase):
    corner, frequency = end
    checks = Checks(f"end_band_{corner}_{frequency / 1e6:.1f}MHz_phase_{phase:.2f}")
    harness, values = setup(dut, phase=phase, bands=corner)
    nint, nfrac = channel_at(frequency, values)
    task, enable = await begin(harness, 1.0, (nint, nfrac))
    await harness.until(enable + 4.3e-6)
    word = status(await harness.read(STATUS))
    count = await harness.read(COUNT)
    end_band = 3 if corner == "ss_hot" else 0
    checks.check("search ends", word["cal_done"] != word["cal_fail"], word)
    checks.check(f"band {end_band}", word["band"] == end_band, word)

    # kept exactly when the error of the count that the logic took lies within the reach
    whole, fraction = search_error(nint, nfrac, count)
    beyond = whole > END_REACH or (whole == END_REACH and fraction != 0) if end_band == 3 else whole < -END_REACH
    checks.check("kept within the reach, failed beyond it", word["cal_fail"] == int(beyond),
                 f"error {whole}, cal_fail {word['cal_fail']}")
    outcomes = search_outcomes(nint, nfrac, [band.centre for band in values.bands], HALF_STEP, END_REACH)
    ending = (word["band"], None if word["cal_fail"] else count)
    checks.check("band and count are a search outcome", ending in outcomes, f"{ending} not in {outcomes}")

    if beyond:
        await harness.until(enable + 6e-6)
        await stop(harness, task)
        record = harness.record()
        checks.check("state is the failed state", int(dut.control.state.value) == FAILED, dut.control.state.value)
        checks.check("lock low throughout", not record["lock"].any())
        checks.check("preset held at the end", record["pre"][-1] == 1)
    else:
        code = pump_code(count, nint, nfrac, values.icp_table)
        checks.check("pump code by the rule", word["icp"] == code, f"{word['icp']} against {code}")
        await harness.until(enable + 16e-6)
        await stop(harness, task)
        check_locked_on(checks, harness.record(), frequency)
    checks.finish()


# channel writes with en low
@cocotb.test()
async def writes_with_enable_low(dut):
    checks = Checks("writes_with_enable_low")
    harness, values = setup(dut, phase=0.6)
    task = cocotb.start_soon(harness.run(15e-6))
    await harness.cycles(4)
    dut.rst_n.value = 1
    await harness.cycles(2)
    await harness.write(NINT, 25)
    await harness.write(NINT, 23)
    await harness.write(NFRAC, 0x123456)
    await harness.write(NFRAC, 0xABCDEF)
    word = status(await harness.read(STATUS))
    checks.check("load pending while the divider is stopped", word["load_pending"] == 1, word)
    dut.en.value = 1
    await task
    record = harness.record()
    checks.check("modulator holds the last channel",
                 (int(dut.modulator.channel_nint.value), int(dut.modulator.channel_nfrac.value)) == (23, 0xABCDEF))
    check_locked_on(checks, record, frequency_of(23, 0xABCDEF, values))
    checks.finish()


# locked channel changes
async def locked_change(dut, case, first, second, settle=6e-6, control=None, bands=None):
    checks = Checks(case)
    harness, values = setup(dut, phase=0.35, bands=bands)
    task, enable = await begin(harness, 1.0, first, control)
    locked = await wait_for_lock(harness, enable + 12e-6)
    checks.check("first channel locks", locked)
    band_before = int(dut.band.value)
    icp_before = int(dut.icp.value)
    harness.counted = (int(dut.search.count.value), int(dut.search.count_nint.value))
    step = len(harness.times)
    await harness.write(NINT, second[0])
    await harness.write(NFRAC, second[1])
    await harness.until(harness.now * 1e-12 + settle)
    await stop(harness, task)
    return checks, harness, values, step, band_before, icp_before


@cocotb.test()
async def integer_boundary_step(dut):
    first, second = (23, 0xFD70A4), (24, 0x028F5C)
    checks, harness, values, step, band_before, icp_before = await locked_change(
        dut, "integer_boundary_step", first, second)
    record = harness.record()
    checks.check("lock held across the step", record["lock"][step:].all())
    count, count_nint = int(dut.search.count.value), int(dut.search.count_nint.value)
    code = pump_code(count, *second, values.icp_table, count_nint)
    checks.check("pump code of the new channel", record["icp"][-1] == code, f"{record['icp'][-1]} against {code}")
    check_locked_on(checks, record, frequency_of(*second, values))
    checks.finish()


@cocotb.test()
async def band_end_to_end(dut):
    values = loop_parameters.read_acquisition(PARAMETERS)
    first, second = channel_at(2985e6, values), channel_at(3075e6, values)
    # 2985 MHz also lies within band 1, so band 2 is set by override to hold both ends in one band
    checks, harness, values, step, band_before, icp_before = await locked_change(
        dut, "band_end_to_end", first, second, settle=8e-6, control=0x70 | 1 << 1 | 2 << 2)
    record = harness.record()
    count, count_nint = harness.counted
    old = pump_code(count, *first, values.icp_table, count_nint)
    new = pump_code(count, *second, values.icp_table, count_nint)
    changes = record["icp"][step:][record["icp"][step:] != icp_before]
    applied = int(changes[0]) if len(changes) else icp_before
    checks.check("pump code of the first channel by the rule", icp_before == old, f"{icp_before} against {old}")
    checks.check("the rule gives the two ends different codes", old != new, f"{old} and {new}")
    checks.check("pump code applied at the load by the rule", applied == new, f"{applied} against {new}")
    checks.check("band 2 throughout", band_before == 2 and record["band"][-1] == 2,
                 f"{band_before} to {record['band'][-1]}")
    check_locked_on(checks, record, frequency_of(*second, values))
    checks.finish()


@cocotb.test()
async def channel_beyond_band(dut):
    values = loop_parameters.read_acquisition(PARAMETERS)
    first, second = channel_at(2950e6, values), channel_at(3060e6, values)
    checks, harness, values, step, band_before, icp_before = await locked_change(
        dut, "channel_beyond_band", first, second, settle=9e-6)
    record = harness.record()
    nint, nfrac = second
    count, count_nint = int(dut.search.count.value), int(dut.search.count_nint.value)
    within = abs(channel_offset(count, nint, nfrac, count_nint)) <= HALF_STEP
    checks.check("searched again", record["pre"][step:].any())
    checks.check("new band", record["band"][-1] != band_before, f"{band_before} to {record['band'][-1]}")
    checks.check("channel within the half step of the new count", within)
    check_locked_on(checks, record, frequency_of(*second, values))
    checks.finish()


@cocotb.test()
async def end_band_commit(dut):
    values = loop_parameters.with_bands(loop_parameters.read_acquisition(PARAMETERS), CASES / "bands_ss_hot.json")
    first, second, third = channel_at(3040e6, values), channel_at(3085e6, values), channel_at(3140e6, values)
    checks, harness, values, step, band_before, icp_before = await locked_change(
        dut, "end_band_commit", first, second, settle=8e-6, bands="ss_hot")
    record = harness.record()
    count, count_nint = int(dut.search.count.value), int(dut.search.count_nint.value)
    offset = channel_offset(count, *second, count_nint)
    checks.check("band 3 before the change", band_before == 3, band_before)
    checks.check("offset beyond the centre limit and within the reach", HALF_STEP < offset <= END_REACH, offset)
    checks.check("no new search", not record["pre"][step:].any())
    code = pump_code(count, *second, values.icp_table, count_nint)
    checks.check("pump code of the new channel", record["icp"][-1] == code, f"{record['icp'][-1]} against {code}")
    check_locked_on(checks, record, frequency_of(*second, values))

    # beyond the reach: a new search, which fails
    task = cocotb.start_soon(harness.run(1.0))
    await harness.write(NINT, third[0])
    await harness.write(NFRAC, third[1])
    await harness.until(harness.now * 1e-12 + 6e-6)
    word = status(await harness.read(STATUS))
    await stop(harness, task)
    record = harness.record()
    checks.check("cal_fail beyond the reach", word["cal_fail"] == 1 and word["state"] == FAILED, word)
    checks.check("preset held and lock low at the end", record["pre"][-1] == 1 and record["lock"][-1] == 0)
    checks.finish()


# slips
async def slipped(dut, case, relock):
    checks = Checks(case)
    harness, values = setup(dut, phase=0.1)
    channel = (24, 0x2A5400)
    task = cocotb.start_soon(harness.run(1.0))
    await harness.cycles(4)
    dut.rst_n.value = 1
    await harness.cycles(2)
    if not relock:
        await harness.write(CTRL, 0x50)
    await harness.write(NINT, channel[0])
    await harness.write(NFRAC, channel[1])
    dut.en.value = 1
    enable = harness.edges * harness.period
    checks.check("locks before the slip", await wait_for_lock(harness, enable + 12e-6))
    kick = len(harness.times)
    harness.disturb(harness.now * 1e-12 + 0.1e-6, UPSET_S, UPSET_HZ)
    await harness.until(harness.now * 1e-12 + 3e-6)
    if not relock:
        record = harness.record()
        checks.check("lock dropped and stays low", not record["lock"][kick + 40:].any())
        checks.check("slipped state", int(dut.control.state.value) == SLIPPED, dut.control.state.value)
        await harness.write(CTRL, 0x51)
    await harness.until(harness.now * 1e-12 + 9e-6)
    await stop(harness, task)
    record = harness.record()
    checks.check("lock dropped after the slip", not record["lock"][kick:].all())
    checks.check("searched again", record["pre"][kick:].any())
    check_locked_on(checks, record, frequency_of(*channel, values))
    checks.finish()


@cocotb.test()
async def relock_after_slip(dut):
    await slipped(dut, "relock_after_slip", relock=True)


@cocotb.test()
async def slip_without_relock(dut):
    await slipped(dut, "slip_without_relock", relock=False)


# channel committed while the search runs
@cocotb.test()
async def commit_during_search(dut):
    checks = Checks("commit_during_search")
    harness, values = setup(dut, phase=0.2)
    first, second = channel_at(2940e6, values), channel_at(3050e6, values)
    task, enable = await begin(harness, 1.0, first)
    await harness.until(enable + 2.0e-6)
    checks.check("search running at the write", int(dut.control.state.value) == 3, dut.control.state.value)
    await harness.write(NINT, second[0])
    await harness.write(NFRAC, second[1])
    await harness.until(enable + 16e-6)
    await stop(harness, task)
    record = harness.record()
    checks.check("modulator holds the second channel",
                 (int(dut.modulator.channel_nint.value), int(dut.modulator.channel_nfrac.value)) == second)
    count, count_nint = int(dut.search.count.value), int(dut.search.count_nint.value)
    checks.check("last count taken on the second channel", count_nint == second[0]
                 and abs(channel_offset(count, *second, count_nint)) <= HALF_STEP + second[0])
    check_locked_on(checks, record, frequency_of(*second, values))
    checks.finish()
