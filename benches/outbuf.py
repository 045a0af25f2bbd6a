import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from vco_deck import output_swing  # noqa: E402
from spice import SimulationError  # noqa: E402
from vco_measure import MeasureError  # noqa: E402

# the two middle bands at mid control sit within about 100 MHz of 3 GHz at every corner
POINTS = ((1, 0.0), (2, 0.0))


def main():
    swings = []
    for band, control in POINTS:
        value, swing = output_swing(f"swing_band{band}", band, control)
        print(f"band {band} at {value / 1e6:.1f} MHz: {swing * 1e3:.1f} mV peak-to-peak differential")
        swings.append(swing)
    print(f"swing_mvppd = {min(swings) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
