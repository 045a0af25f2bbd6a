FRACTION_BITS = 24


def _signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def fields(table):
    return table & 0xF, _signed(table >> 4, 8), _signed(table >> 12, 8), _signed(table >> 20, 8)


def pump_code(count, nint, nfrac, table, count_nint=None):
    """icp[3:0] by the pump code rule, from the long count, the channel and ICP_TABLE.

    count_nint is the ratio that the count was taken at, where it differs from the
    channel's; the band's frequency is then count * count_nint.
    """
    base, slope_offset, slope_band, curve = fields(table)
    measured = count * (nint if count_nint is None else count_nint)
    offset = (128 * ((nint << FRACTION_BITS) + nfrac) - (measured << FRACTION_BITS)) >> FRACTION_BITS
    band = measured - 3072
    total = base * 4096 + 64 * (slope_offset * offset + slope_band * band) + curve * offset * offset
    return min(max((total + 2048) >> 12, 0), 15)


def offset(count, nint, nfrac, count_nint=None):
    measured = count * (nint if count_nint is None else count_nint)
    return (128 * ((nint << FRACTION_BITS) + nfrac) - (measured << FRACTION_BITS)) >> FRACTION_BITS
