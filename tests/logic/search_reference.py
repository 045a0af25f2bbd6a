import math

SHORT_WINDOW = 32
LONG_WINDOW = 128
BANDS = 4


def counts(frequency, nint, window, reference=125e6):
    """Divider edges that a window of reference cycles can hold, over every window phase."""
    edges = frequency / nint * window / reference
    low = math.floor(edges)
    return (low,) if edges == low else (low, low + 1)


def error(nint, nfrac, count, window):
    """Target less measurement in units of 125 MHz / 128: whole part and fraction bits."""
    scaled = count * (LONG_WINDOW // window)
    return (LONG_WINDOW - scaled) * nint + (nfrac >> 17), nfrac & 0x1FFFF


def outcomes(nint, nfrac, centres, half_step):
    """Every (band, count) that the search can end on over its count phases; count None
    for a failed search. centres are the band frequencies at zero control, band 0 lowest."""

    def upward(count):
        whole, fraction = error(nint, nfrac, count, SHORT_WINDOW)
        return whole > -half_step or (whole == -half_step and fraction != 0)

    def moves(whole, fraction):
        if whole > half_step or (whole == half_step and fraction != 0):
            return 3 if whole >= 5 * half_step else 2 if whole >= 3 * half_step else 1
        if whole < -half_step:
            return -(3 if -whole > 5 * half_step else 2 if -whole > 3 * half_step else 1)
        return 0

    found = set()
    for first in counts(centres[2], nint, SHORT_WINDOW):
        upper = int(upward(first))
        for second in counts(centres[2 * upper + 1], nint, SHORT_WINDOW):
            band = 2 * upper + int(upward(second))
            for count in counts(centres[band], nint, LONG_WINDOW):
                whole, fraction = error(nint, nfrac, count, LONG_WINDOW)
                step = moves(whole, fraction)
                if step == 0:
                    found.add((band, count))
                    continue
                if not 0 <= band + step < BANDS:
                    found.add((band, None))
                    continue
                moved = band + step
                for recount in counts(centres[moved], nint, LONG_WINDOW):
                    again, again_fraction = error(nint, nfrac, recount, LONG_WINDOW)
                    second_step = moves(again, again_fraction)
                    if second_step == 0:
                        found.add((moved, recount))
                    elif (second_step > 0) != (step > 0):
                        # between the two bands: the nearer one, the new one on a tie
                        found.add((band, count) if abs(whole) < abs(again) else (moved, recount))
                    else:
                        found.add((moved, None))
    return found
