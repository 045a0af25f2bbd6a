import json
import os

import cocotb

import measure
from model import parameters as loop_parameters
from harness import Harness, channel_frequency

CTRL, NINT, NFRAC, ICP_TABLE = range(4)
RUNS = json.loads(os.environ.get("LOCK_TIME_RUNS", "[]"))
LONGEST = 20e-6
FIRST_LOOK = 6e-6
LOOK_STEP = 0.5e-6
# the run goes on this long past lock and settling, to show that both hold
HOLD = 1.5e-6
# an undecided run reports its frequency error over its last microseconds
SPREAD = 4e-6


def record_result(row):
    with open(os.environ["LOCK_TIME_RESULTS"], "a") as stream:
        stream.write(json.dumps(row) + "\n")


@cocotb.test()
@cocotb.parametrize(run=RUNS)
async def lock_time(dut, run):
    nint, nfrac, phase = run
    values = loop_parameters.read_acquisition(os.environ["LOGIC_PARAMETERS"])
    for name in ("rst_n", "en", "reg_we", "reg_addr", "reg_wdata", "refclk", "clk_div"):
        getattr(dut, name).value = 0
    harness = Harness(dut, values, phase=phase)
    trace = os.environ.get("LOCK_TIME_TRACE")
    if trace:
        harness.trace = []
    frequency = channel_frequency(values, nint, nfrac)
    row = {"nint": nint, "nfrac": nfrac, "phase": phase}

    task = cocotb.start_soon(harness.run(1.0))
    await harness.cycles(4)
    dut.rst_n.value = 1
    await harness.cycles(2)
    if await harness.read(ICP_TABLE) != values.icp_table:
        await harness.write(ICP_TABLE, values.icp_table)
    await harness.write(NINT, nint)
    await harness.write(NFRAC, nfrac)
    await harness.cycles(1)
    dut.en.value = 1
    enable = harness.edges * harness.period

    # look every half microsecond once settling is possible
    look = enable + FIRST_LOOK
    decided = False
    while look <= enable + LONGEST and not decided:
        await harness.until(look)
        record = harness.record()
        decided = measure.held(record["time"], record["phase"], record["lock"], frequency, HOLD)
        look += LOOK_STEP
    harness.end = 0.0
    await task

    record = harness.record()
    asserted = measure.lock_asserted_time(record["time"], record["lock"])
    settled = measure.settled_time(record["time"], record["phase"], frequency)
    row["asserted_us"] = None if asserted is None else 1e6 * (asserted - enable)
    row["settled_us"] = None if settled is None else 1e6 * (settled - enable)

    # A run that ends without holding both for HOLD is undecided, even where the
    # frequency happens to dip inside the tolerance in its last windows.
    if not decided:
        row["error"] = f"lock and settling not held for {HOLD * 1e6:g} us within {LONGEST * 1e6:g} us"
    else:
        try:
            row["lock_us"] = 1e6 * measure.lock_time(record["time"], record["phase"], record["lock"],
                                                     frequency, enable)
        except measure.MeasureError as error:
            row["error"] = str(error)
    if "error" in row:
        end = float(record["time"][-1])
        rms, peak = measure.frequency_spread(record["time"], record["phase"], frequency, end - SPREAD)
        row.update(ppm_rms=1e6 * rms, ppm_peak=1e6 * peak, spread_from_us=round(1e6 * (end - SPREAD - enable), 3),
                   spread_to_us=round(1e6 * (end - enable), 3))
    row["band"] = int(record["band"][-1])
    row["icp"] = int(record["icp"][-1])
    row["state"] = int(dut.control.state.value)
    row["count"] = int(dut.search.count.value)
    record_result(row)
    if trace:
        with open(trace, "a") as stream:
            stream.write(json.dumps({"run": run, "columns": ["time", "state", "zero", "pump", "oscillator",
                                                             "frequency", "cycles"], "rows": harness.trace}) + "\n")
    assert "error" not in row, row["error"]
