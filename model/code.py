import random
import sys
from dataclasses import dataclass

REFERENCE = 125e6
FRACTION_BITS = 24
COUNT_CYCLES = 128
UNIT = REFERENCE / COUNT_CYCLES
CENTRE = 3072
NINT_RANGE = (19, 27)
CODES = 16
STEP_CURRENT = 12.5e-6
OFFSET_STEPS = 19
FAST_RATIO = 4
# base 7, s_offset 1, s_band -1, s_curve 2: the fit of model.window to the first drawn tuning curves
ICP_TABLE_RESET = 0x002FF017


def _signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} = {value!r} must be an integer from {low} to {high}")
    return value


@dataclass(frozen=True)
class Table:
    """The fields of ICP_TABLE: base[3:0] unsigned, s_offset[11:4], s_band[19:12] and
    s_curve[27:20] signed, [31:28] zero."""

    base: int
    s_offset: int
    s_band: int
    s_curve: int

    def __post_init__(self):
        _integer("base", self.base, 0, 15)
        for name in ("s_offset", "s_band", "s_curve"):
            _integer(name, getattr(self, name), -128, 127)

    @property
    def value(self):
        return (self.base | (self.s_offset & 0xFF) << 4 | (self.s_band & 0xFF) << 12
                | (self.s_curve & 0xFF) << 20)

    @classmethod
    def from_value(cls, value):
        _integer("ICP_TABLE", value, 0, (1 << 32) - 1)
        if value >> 28:
            raise ValueError(f"ICP_TABLE 0x{value:08x} has bits set in [31:28]")
        return cls(base=value & 0xF, s_offset=_signed(value >> 4, 8), s_band=_signed(value >> 12, 8),
                   s_curve=_signed(value >> 20, 8))


def terms(count, nint, nfrac):
    """Channel offset e from the band's measured frequency and that frequency's offset g
    from 3.0 GHz, both in units of 125 MHz / 128."""
    _integer("COUNT", count, 0, (1 << 16) - 1)
    _integer("NINT", nint, *NINT_RANGE)
    _integer("NFRAC", nfrac, 0, (1 << FRACTION_BITS) - 1)
    # Python's >> on a negative integer is the arithmetic shift of the register rule
    e = (COUNT_CYCLES * ((nint << FRACTION_BITS) + nfrac) - (count * nint << FRACTION_BITS)) >> FRACTION_BITS
    g = count * nint - CENTRE
    return e, g


def accumulate(table, e, g):
    return table.base * 4096 + 64 * (table.s_offset * e + table.s_band * g) + table.s_curve * e * e


def code(count, nint, nfrac, table):
    """Pump scale code icp[3:0] for a channel, bit-exact with the logic."""
    if isinstance(table, int) and not isinstance(table, bool):
        table = Table.from_value(table)
    if not isinstance(table, Table):
        raise ValueError(f"table {table!r} is neither an ICP_TABLE value nor a Table")
    e, g = terms(count, nint, nfrac)
    return min(max((accumulate(table, e, g) + 2048) >> 12, 0), CODES - 1)


pump_code = code


def pump_current(icp, fast=False):
    """Nominal pump current of a code in amperes."""
    _integer("icp", icp, 0, CODES - 1)
    return (OFFSET_STEPS + icp) * STEP_CURRENT * (FAST_RATIO if fast else 1)


def vectors(seed=1):
    """Known cases of the rule as (COUNT, NINT, NFRAC, ICP_TABLE, e, g, code) rows: channels
    across the range with the reset table, rounding and clamping edges, and random tables."""
    rows = []
    reset = Table.from_value(ICP_TABLE_RESET)

    # channels with the reset table, both long-count readings
    for channel in range(2925, 3076, 10):
        ratio = channel * 1e6 / REFERENCE
        nint = int(ratio)
        nfrac = round((ratio - nint) * 2**FRACTION_BITS)
        for offset in (-60e6, -20e6, 0.0, 35e6, 70e6):
            reading = COUNT_CYCLES * (channel * 1e6 - offset) / (nint * REFERENCE)
            for count in sorted({int(reading), int(reading) + 1}):
                rows.append((count, nint, nfrac, reset))

    # rounding at half a code either way, and both clamps
    half = 2**FRACTION_BITS // COUNT_CYCLES
    rows += [(128, 24, half, Table(1, -32, 0, 0)), (128, 24, half, Table(1, -33, 0, 0)),
             (128, 24, 0, Table(0, 0, 0, 0)), (100, 24, 0, Table(0, 0, 127, 0)),
             (123, 24, 0, reset), (160, 24, 0, Table(15, 0, 127, 0)), (131, 23, 1, reset),
             (128, 24, 2**23, reset), (0, 19, 0, Table(8, 127, 127, 127)), (255, 27, 2**24 - 1, Table(8, -128, -128, -128))]

    # random tables and counts
    generator = random.Random(seed)
    for _ in range(120):
        table = Table(generator.randrange(16), generator.randrange(-128, 128), generator.randrange(-128, 128),
                      generator.randrange(-128, 128))
        nint = generator.randrange(NINT_RANGE[0], NINT_RANGE[1] + 1)
        rows.append((generator.randrange(100, 170), nint, generator.randrange(2**FRACTION_BITS), table))

    result = []
    for count, nint, nfrac, table in rows:
        e, g = terms(count, nint, nfrac)
        row = (count, nint, nfrac, table.value, e, g, code(count, nint, nfrac, table))
        if row not in result:
            result.append(row)
    return result


def write_vectors(path, seed=1):
    lines = ["# count nint nfrac icp_table e g code, decimal except icp_table in hexadecimal"]
    lines += [f"{count} {nint} {nfrac} {table:08x} {e} {g} {icp}" for count, nint, nfrac, table, e, g, icp in vectors(seed)]
    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_vectors(sys.argv[1])
