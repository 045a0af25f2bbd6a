import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from checks import Checks
from pump_code_reference import offset, pump_code

ROOT = Path(__file__).resolve().parents[2]
VECTORS = ROOT / "tests" / "cases" / "icp_code_vectors.txt"
SEED = 20261220

# codes are applied only within this offset (half band step, centre limit and end reach are 8 bits)
APPLIED = 255


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.refclk.value = 1
        await Timer(4, unit="ns")
        dut.refclk.value = 0
        await Timer(4, unit="ns")


async def apply(dut, count, nint, nfrac, table, count_nint=None):
    dut.count.value = count
    dut.count_nint.value = nint if count_nint is None else count_nint
    dut.nint.value = nint
    dut.nfrac.value = nfrac
    dut.table_word.value = table
    await Timer(1, unit="ns")
    await clock(dut, 1)
    ready_early = int(dut.ready.value)
    await clock(dut, 5)
    return ready_early, int(dut.ready.value), int(dut.code.value), dut.offset.value.to_signed()


def vectors():
    generator = random.Random(SEED)
    rows = []
    # corners of every field
    for count in (0, 1, 96, 127, 128, 129, 160, 1023):
        for nint in (19, 24, 27):
            for nfrac in (0, 1, 0x1FFFF, 0x20000, 0x800000, 0xFFFFFF):
                rows.append((count, nint, nfrac, 0x80FE_FF8 & 0x0FFFFFFF))
    for table in (0x0000000, 0x000000F, 0x7F7F7F0, 0x8080800, 0xFFFFFFF, 0x0100018, 0xFF0010F):
        rows.append((120, 24, 0x654321, table))
        rows.append((136, 23, 0x0ABCDE, table))
    # random channels around lock and anywhere
    for _ in range(400):
        nint = generator.randint(19, 27)
        count = 128 + generator.randint(-12, 12) if generator.random() < 0.8 else generator.randint(0, 1023)
        rows.append((count, nint, generator.randrange(1 << 24), generator.randrange(1 << 28)))
    return rows


def shared_vectors():
    """(count, nint, nfrac, table, e, g, code) rows of the model's vector file, or None
    where it is missing. The table is hexadecimal, the rest decimal."""
    if not VECTORS.exists():
        return None
    rows = []
    for line in VECTORS.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 7:
            raise ValueError(f"vector line {line!r} does not hold 7 fields")
        count, nint, nfrac, table, e, g, code = fields
        rows.append((int(count), int(nint), int(nfrac), int(table, 16), int(e), int(g), int(code)))
    return rows


@cocotb.test()
async def pump_code_vectors(dut):
    checks = Checks("pump_code_vectors")
    dut.rst_n.value = 0
    dut.refclk.value = 0
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    misses = []
    late = []
    applied = 0
    for row in vectors():
        ready_early, ready, code, measured_offset = await apply(dut, *row)
        if not ready or ready_early:
            late.append(row)
        within = abs(offset(*row[:3])) <= APPLIED
        applied += within
        if (within and code != pump_code(*row)) or measured_offset != offset(*row[:3]):
            misses.append((row, code, pump_code(*row), measured_offset))
    checks.check("offset on every vector, code on every applied one, by the rule", not misses, misses[:3])
    checks.check("enough vectors within the applied offset", applied >= 200, applied)
    checks.check("ready only once the pipeline holds the inputs", not late, late[:3])

    # counted at one ratio, channel at the next
    generator = random.Random(SEED + 1)
    misses = []
    for _ in range(100):
        nint = generator.randint(20, 27)
        count = (128 * nint) // (nint - 1) + generator.randint(-8, 8)
        row = (count, nint, generator.randrange(1 << 24), generator.randrange(1 << 28), nint - 1)
        ready_early, ready, code, measured_offset = await apply(dut, *row)
        within = abs(offset(row[0], row[1], row[2], row[4])) <= APPLIED
        if (within and code != pump_code(*row)) or measured_offset != offset(row[0], row[1], row[2], row[4]):
            misses.append((row, code, pump_code(*row), measured_offset))
    checks.check("code and offset with the count at another ratio", not misses, misses[:3])
    checks.finish()


@cocotb.test()
async def pump_code_shared_vectors(dut):
    checks = Checks("pump_code_shared_vectors")
    rows = shared_vectors()
    if not checks.check("model's vector file present", rows is not None and len(rows) > 0, VECTORS):
        checks.finish()
    dut.rst_n.value = 0
    dut.refclk.value = 0
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    misses = []
    applied = 0
    for row in rows:
        ready_early, ready, code, measured_offset = await apply(dut, *row[:4])
        within = abs(row[4]) <= APPLIED
        applied += within
        if measured_offset != row[4] or not ready or (within and code != row[6]):
            misses.append((row, code, measured_offset))
    checks.check("offset on every vector, code on every applied one, as the model's", not misses, misses[:3])
    checks.check("most of the model's vectors within the applied offset", applied >= len(rows) // 2,
                 f"{applied} of {len(rows)}")
    checks.finish()
