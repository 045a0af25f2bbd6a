import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import channels  # noqa: E402


def error(nint, nfrac, count):
    """Long-count error in units of 125 MHz / 128, as the whole part and the fraction's 17 low bits."""
    return (128 - count) * nint + (nfrac >> 17), nfrac & 0x1FFFF


def outcomes(nint, nfrac, centres, half_step, reach):
    """Every (band, count) that the search can end on over its count phases, count None
    for a failed search, by the model bench's own search rule. centres are the band
    frequencies at zero control, band 0 lowest."""
    return set(channels.band_search(channels.Channel(nint, nfrac), centres, half_step, reach))
